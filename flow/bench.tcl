# Times the routed sar_logic in OpenSTA at one Liberty corner, with the routed parasitics and the
# flow's SDC (which holds the 5% derate), and lists every path end that the slacks come from.
# Environment: SAR_CORNER (slow or fast), SAR_LIBERTY, SAR_NETLIST, SAR_SPEF, SAR_SDC, SAR_REPORT.

set ::clock_tree_built 1
read_liberty $::env(SAR_LIBERTY)
read_verilog $::env(SAR_NETLIST)
link_design sar_logic
source $::env(SAR_SDC)
# the parasitics after the SDC's loads, so that they are timed with them
read_spef $::env(SAR_SPEF)

proc clock_name {clock} {
  expr {$clock eq "" || $clock eq "NULL" ? "-" : [get_name $clock]}
}

set report [open $::env(SAR_REPORT) w]
foreach {kind delay} {setup max hold min} {
  # every endpoint, then at each the paths from each of its startpoints
  # (the endpoints first: a search frees the path ends of the one before)
  set endpoints {}
  foreach end [find_timing_paths -path_delay $delay -group_path_count 10000 -endpoint_path_count 1] {
    lappend endpoints [get_property $end endpoint]
  }
  if {![llength $endpoints]} { error "no $kind path at $::env(SAR_CORNER)" }
  foreach endpoint $endpoints {
    foreach path [find_timing_paths -path_delay $delay -to $endpoint \
                    -group_path_count 100 -endpoint_path_count 100] {
      # one line a path: kind, slack, startpoint, its clock, endpoint, its clock
      puts $report [format "%s %.4f %s %s %s %s" $kind [get_property $path slack] \
                      [get_full_name [get_property $path startpoint]] \
                      [clock_name [get_property $path startpoint_clock]] \
                      [get_full_name [get_property $path endpoint]] \
                      [clock_name [get_property $path endpoint_clock]]]
    }
  }
}
close $report

# the worst paths in full, for the log
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

# Times the routed sar_logic in OpenSTA at one Liberty corner, with the routed parasitics and the
# flow's SDC (which holds the 5% derate), and lists every path end that the slacks come from.
# Environment: SAR_CORNER (slow or fast), SAR_LIBERTY, SAR_NETLIST, SAR_SPEF, SAR_SDC, SAR_REPORT,
# SAR_TIMEOUT_REPORT.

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

# STEP through a pointer flop, its timeout gate and the set gate to a timed-out bit's UP, with the
# derate, against 0.95 of the clock generator's copy of that path (flow/replica.tcl); the pointer
# flops' outputs are taken as a clock, since pointer[11] clocks the code register and DONE
foreach clock [all_clocks] { delete_clock $clock }
set step_flops [get_cells -of_objects [get_pins -of_objects [get_nets STEP] -filter "direction == input"]]
create_clock -name step_only -period 100 [get_ports STEP]
create_generated_clock -name pointer -source [get_ports STEP] -divide_by 1 \
  [get_pins -of_objects $step_flops -filter "direction == output"]
set_propagated_clock [all_clocks]
set_case_analysis 0 [get_ports VALID]
set timeout_arrival 0.0
foreach path_end [find_timing_paths -unconstrained -path_delay max -group_path_count 1000 -endpoint_path_count 1 \
                    -rise_from [get_clocks pointer] -rise_to [get_ports {UP[*]}]] {
  set arrival [get_property [lindex [get_property $path_end points] end] arrival]
  if {$arrival > $timeout_arrival} { set timeout_arrival $arrival }
}
if {$timeout_arrival <= 0.0} { error "no path from STEP to UP at $::env(SAR_CORNER)" }
set timeout_report [open $::env(SAR_TIMEOUT_REPORT) w]
puts $timeout_report [format "timeout %.4f %.4f" $timeout_arrival [expr {0.95 * $replica_timeout}]]
close $timeout_report
report_checks -unconstrained -path_delay max -from [get_clocks pointer] -rise_to [get_ports {UP[*]}] -format full_clock_expanded -digits 3

# Delays of the clock generator's copies of the logic's paths at the slow or fast Liberty corner:
# VALID to the copy's latch output, and STEP to it through the sequencer flop and the timeout gate.
# The settling window starts when a copy switches, so these are what the window allows the logic
# from VALID to UP and DN and from STEP to a timed-out bit's UP. REPLICA_CORNER is slow or fast;
# writes build/logic/replica_CORNER.tcl.

set folder $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corner $::env(REPLICA_CORNER)
set liberty [dict get {slow ss_n40C_1v60 fast ff_100C_1v95} $corner]
set handle [open build/logic/replica_$corner.tcl w]

read_liberty $folder/sky130_fd_sc_hd__$liberty.lib
read_verilog flow/replica_copy.v
link_design replica_copy

# VALID and STEP as the logic sees them: driven by the comparator's and the clock generator's stages,
# VALID loaded by the logic's 21 set gates and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports VALID]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports STEP]
set_load 0.060 [get_ports VALID]
set_load 0.030 [get_ports STEP]
set_load 0 [get_ports MARGIN]
set_case_analysis 1 [get_ports {ENABLE RESTART_N}]
# the latch's loop is timed from its set side, as in the logic (flow/sar_logic.sdc)
set_disable_timing -from A -to Y [get_cells clear_side]

# VALID reaches the latch as a clock through the set gate, STEP as data through the sequencer flop
proc arrival {clock_port} {
  create_clock -name start -period 100 [get_ports $clock_port]
  set_propagated_clock [all_clocks]
  set worst 0.0
  foreach path_end [find_timing_paths -unconstrained -path_delay max -group_path_count 100 \
                      -rise_from [get_clocks start] -rise_to [get_ports MARGIN]] {
    set worst [expr {max($worst, [get_property [lindex [get_property $path_end points] end] arrival])}]
  }
  foreach clock [all_clocks] { delete_clock $clock }
  return $worst
}

# a decision: the timeout input low
set_case_analysis 0 [get_ports TIMED]
set updn [arrival VALID]
unset_case_analysis [get_ports TIMED]

# a timeout: VALID low, the timeout latched, the sequencer's step
set_case_analysis 0 [get_ports VALID]
set_case_analysis 1 [get_ports TIMED]
set timeout [arrival STEP]

foreach {name value} [list updn $updn timeout $timeout] {
  if {$value <= 0.0} { error "no path to the replica's latch output for $name at $liberty" }
}
puts "replica copy at $liberty: VALID to latch output [format %.4f $updn] ns, STEP to latch output [format %.4f $timeout] ns"
puts $handle [format "set replica_updn %.4f" $updn]
puts $handle [format "set replica_timeout %.4f" $timeout]
close $handle

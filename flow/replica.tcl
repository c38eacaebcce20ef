# Delay of the clock generator's copy of the logic path, from VALID to its latch output, at the slow
# and fast Liberty corners: the settling window starts when this copy switches, so it is what the
# window allows the logic from VALID to UP and DN. REPLICA_CORNER is slow or fast; writes
# build/logic/replica_CORNER.tcl.

set folder $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corner $::env(REPLICA_CORNER)
set liberty [dict get {slow ss_n40C_1v60 fast ff_100C_1v95} $corner]
set handle [open build/logic/replica_$corner.tcl w]

read_liberty $folder/sky130_fd_sc_hd__$liberty.lib
read_verilog flow/replica_copy.v
link_design replica_copy

# the comparison's own set path: the timeout input low, the enable high, the latch out of reset
set_case_analysis 1 [get_ports {ENABLE RESTART_N}]
set_case_analysis 0 [get_ports TIMED]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports VALID]
set_load 0 [get_ports DECIDED]
create_clock -name valid -period 100 [get_ports VALID]
set_propagated_clock [all_clocks]

set arrival 0.0
foreach path_end [find_timing_paths -unconstrained -path_delay max -to [get_ports DECIDED]] {
  set arrival [get_property [lindex [get_property $path_end points] end] arrival]
}
if {$arrival <= 0.0} { error "no path from VALID to the replica's latch output at $liberty" }
puts "replica copy, VALID to latch output at $liberty: [format %.4f $arrival] ns"
puts $handle [format "set replica_updn %.4f" $arrival]
close $handle

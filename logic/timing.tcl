# the decision latches are cleared through their reset pins, so time those arcs too (set before the graph is built)
set sta_preset_clear_arcs_enabled 1

set corner $::env(LIBERTY_CORNER)
set folder $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_liberty $folder/sky130_fd_sc_hd__$corner.lib
read_verilog $::env(ROUTED)/6_final.v
link_design sar_logic
# each decision latch's loop is timed from its set side, as in the SDC, before the tool breaks the
# loop at an arc of its own choosing
set_disable_timing -from A -to Y [get_cells *_latch.clear_side]

# the ports as flow/sar_logic.sdc has them, with no derate: the comparator's output stages drive
# VALID, OUTP and OUTN, the bit's switch drivers load UP and DN
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports VALID]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {OUTP OUTN}]
set_load 0.010 [all_outputs]
set_load 0.035 [get_ports {UP[*] DN[*]}]
# the routed parasitics after the loads
read_spef $::env(ROUTED)/6_final.spef

proc worst_arrival {args} {
  set worst 0.0
  foreach path_end [find_timing_paths -unconstrained -path_delay max -group_path_count 1000 -endpoint_path_count 1 {*}$args] {
    set arrival [get_property [lindex [get_property $path_end points] end] arrival]
    if {$arrival > $worst} { set worst $arrival }
  }
  if {$worst <= 0.0} { error "no path for $args" }
  return $worst
}

proc clear_constraints {} {
  foreach clock [all_clocks] { delete_clock $clock }
}

set step_flops [get_cells -of_objects [get_pins -of_objects [get_nets STEP] -filter "direction == input"]]
set step_outputs [get_pins -of_objects $step_flops -filter "direction == output"]
set decisions [get_ports {UP[*] DN[*]}]

# sequencer outputs as data, where a falling UP or DN is the clear that the last step starts
create_clock -name step -period 100 [get_ports STEP]
set_propagated_clock [all_clocks]
# the tool breaks each latch's loop at the set side's B arc whatever else is disabled, so the clear
# is timed to that pin and its last arc taken as the set side's A arc on the decision path below,
# the same cell into the same load
set clear_at_latch [worst_arrival -from [get_clocks step] -rise_to [get_pins *_latch.set_side/B]]
set delay(step_last) [worst_arrival -from [get_clocks step] -to [get_ports LAST]]
clear_constraints

# decision through the latch gate
create_clock -name valid -period 100 [get_ports VALID]
set_propagated_clock [all_clocks]
set delay(valid_updn) [worst_arrival -rise_from [get_clocks valid] -rise_to $decisions]
set set_side_arc 0.0
foreach path_end [find_timing_paths -unconstrained -path_delay max -group_path_count 100 -endpoint_path_count 1 \
                    -rise_from [get_clocks valid] -rise_to $decisions] {
  set points [get_property $path_end points]
  set arc [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points end-2] arrival]}]
  if {$arc > $set_side_arc} { set set_side_arc $arc }
}
if {$set_side_arc <= 0.0} { error "no set side arc on the decision paths" }
set delay(step_clear) [expr {$clear_at_latch + $set_side_arc}]
clear_constraints

# asynchronous paths from CLKS and RST_N
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [get_ports {CLKS RST_N}]
set delay(clks_done) [worst_arrival -from [get_ports CLKS] -to [get_ports DONE]]
set delay(clks_last) [worst_arrival -from [get_ports CLKS] -to [get_ports LAST]]
set delay(clks_clear) [worst_arrival -from [get_ports CLKS] -to $decisions]
set delay(reset) [worst_arrival -from [get_ports RST_N] -to [all_outputs]]
clear_constraints

# sequencer outputs as a clock, as pointer[11] clocks the code register and the DONE flop
create_clock -name step -period 100 [get_ports STEP]
create_generated_clock -name pointer -source [get_ports STEP] -divide_by 1 $step_outputs
set_propagated_clock [all_clocks]
set_case_analysis 0 [get_ports VALID]
set delay(step_up) [worst_arrival -rise_from [get_clocks pointer] -rise_to [get_ports {UP[*]}]]
set delay(step_code) [worst_arrival -from [get_clocks pointer] -to [get_ports {D[*]}]]
set delay(step_done) [worst_arrival -from [get_clocks pointer] -to [get_ports DONE]]

set handle [open build/logic/delays_$corner.txt w]
foreach name {valid_updn step_up step_done step_code step_clear step_last clks_done clks_last clks_clear reset} {
  puts $handle [format "%s %.4f" $name $delay($name)]
}
close $handle

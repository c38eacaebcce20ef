# the decision latches are cleared through their reset pins, so time those arcs too (set before the graph is built)
set sta_preset_clear_arcs_enabled 1

set corner $::env(LIBERTY_CORNER)
set folder $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_liberty $folder/sky130_fd_sc_hd__$corner.lib
read_verilog build/logic/sar_logic.syn.v
link_design sar_logic

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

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
set delay(step_clear) [worst_arrival -from [get_clocks step] -fall_to $decisions]
set delay(step_last) [worst_arrival -from [get_clocks step] -to [get_ports LAST]]
clear_constraints

# decision through the latch gate
create_clock -name valid -period 100 [get_ports VALID]
set_propagated_clock [all_clocks]
set delay(valid_updn) [worst_arrival -from [get_clocks valid] -to $decisions]
clear_constraints

# asynchronous paths from CLKS and RST_N
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [get_ports {CLKS RST_N}]
set delay(clks_done) [worst_arrival -from [get_ports CLKS] -to [get_ports DONE]]
set delay(clks_last) [worst_arrival -from [get_ports CLKS] -to [get_ports LAST]]
set delay(clks_clear) [worst_arrival -from [get_ports CLKS] -to $decisions]
set delay(reset) [worst_arrival -from [get_ports RST_N] -to [all_outputs]]
clear_constraints

# sequencer outputs as a clock, so the latch gates that they drive are timed
create_clock -name step -period 100 [get_ports STEP]
create_generated_clock -name pointer -source [get_ports STEP] -divide_by 1 $step_outputs
set_propagated_clock [all_clocks]
set_case_analysis 0 [get_ports VALID]
set delay(step_up) [worst_arrival -from [get_clocks pointer] -to [get_ports {UP[*]}]]
set delay(step_code) [worst_arrival -from [get_clocks pointer] -to [get_ports {D[*]}]]
set delay(step_done) [worst_arrival -from [get_clocks pointer] -to [get_ports DONE]]

set handle [open build/logic/delays_$corner.txt w]
foreach name {valid_updn step_up step_done step_code step_clear step_last clks_done clks_last clks_clear reset} {
  puts $handle [format "%s %.4f" $name $delay($name)]
}
close $handle

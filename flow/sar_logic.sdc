# sar_logic is self-timed: no clock period binds it. These constraints come from the architecture's
# conversion-timing table. The ORFS flow reads them with both Liberty corners loaded (the slow
# column); the flow bench reads them with one corner loaded and SAR_CORNER set to slow or fast.
# Times in ns.

# the conversion-timing table, columns ss -40 C, ss 85 C, tt, ff 85 C
set table(decision) {1.5 1.3 0.8 0.5}   ;# comparator decision at 1 LSB
set table(switch)   {0.8 0.8 0.5 0.3}   ;# VALID to UP or DN at the switch gate
set table(settle)   {1.5 1.5 1.0 0.7}   ;# 96C step settled
set table(loop)     {1.0 1.0 0.6 0.5}   ;# VALID high: CLKC falls, the comparator resets, then STEP
set table(cycle)    {4.8 4.6 2.9 2.0}   ;# one cycle: decision, switch, settle and loop
# the comparator's outputs settle ahead of its VALID by its o22ai (ngspice, outputs loaded by buf_2)
set table(ahead)    {0.12 0.10 0.07 0.05}
set code_ahead 0.1                      ;# D settled before DONE rises
# the gates of the largest bit's switch drivers on both sides (the P side's VREF nand2 of 8 and its
# nor4 of 2, the N side's VSS nand2 and nor4) and about 6 fF of wire, in pF
set switch_driver_load 0.035

# slow: ss -40 C, the column of the ss_n40C_1v60 Liberty; fast: ff 85 C, that of ff_100C_1v95
set sar_corner [expr {[info exists ::env(SAR_CORNER)] ? $::env(SAR_CORNER) : "slow"}]
set column [dict get {slow 0 fast 3} $sar_corner]
foreach name [array names table] { set at($name) [lindex $table($name) $column] }
if {abs($at(cycle) - $at(decision) - $at(switch) - $at(settle) - $at(loop)) > 1e-6} {
  error "sar_logic.sdc: the cycle is not the sum of its shares"
}

# least spacing of the two clocks: STEP rises once VALID has fallen, and VALID next rises after a
# settling window, at least the 96C step's settling, and a decision
set step_to_valid [expr {$at(settle) + $at(decision)}]
# VALID stays high for the comparator's reset and the loop before the next STEP
set valid_to_step $at(loop)
set period [expr {$step_to_valid + $valid_to_step}]
# The clock generator starts the settling window when its copy of the logic path has switched
# (flow/replica_copy.v, timed by flow/replica.tcl at this corner), so the logic may take as long
# from VALID to UP and DN as that copy does. The copy can run 5% fast on the same die. The path
# from STEP to a timed-out bit's UP enters its latch at the gate, a clock pin, so these clocks do not
# time it: the flow bench times it against the copy of that path (flow/bench.tcl).
source $::env(SAR_REPLICA_DIR)/replica_$sar_corner.tcl
set valid_updn [expr {0.95 * $replica_updn}]

# the latches are cleared through their reset pins at the last step: time those arcs
set ::sta_preset_clear_arcs_enabled 1

# STEP drives the one-hot pointer from the clock generator's own buffer, with no tree: the clock is
# created only once the tree builder has run, so that it finds no clock to build on
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name step -period $period -waveform [list 0 $at(settle)] [get_ports STEP]

  # VALID sets the decision latches through gates that the pointer and the comparator outputs
  # qualify; it falls no later than STEP rises, so the gating checks at those gates ask the pointer
  # to settle before VALID rises and to move only after VALID has fallen. Only its rise sets a
  # latch: as VALID falls the latch holds, through the loop that these clocks do not see
  create_clock -name valid -period $period -waveform [list $step_to_valid $period] [get_ports VALID]

  # pointer[11]: the register of STEP whose output clocks the DONE flop, through any buffers
  set registers {}
  foreach cell [all_registers -clock step -cells] { lappend registers [get_full_name $cell] }
  set pin [get_pins done_delay.flop/CLK]
  set last_flop {}
  for {set hop 0} {$hop < 8 && $last_flop eq ""} {incr hop} {
    set cell [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]]
    if {[lsearch -exact $registers [get_full_name $cell]] >= 0} {
      set last_flop $cell
    } else {
      set pin [get_pins -of_objects $cell -filter "direction == input"]
    }
  }
  if {$last_flop eq ""} { error "sar_logic.sdc: no register of STEP clocks DONE" }
  set last_pin [get_pins -of_objects $last_flop -filter "direction == output"]
  # pointer[11] clocks the code register and the DONE flop at the last step; created after the tree
  # too, as the tree builder stops on a clock generated at a register's own output
  create_generated_clock -name last -source [get_ports STEP] -divide_by 1 $last_pin
  # DONE is the strobe of D: a clock at the port, from the flop and the kept chain
  create_generated_clock -name done -source $last_pin -divide_by 1 [get_ports DONE]
  set_propagated_clock [all_clocks]
  # pointer[11] falls only when CLKS rises and resets the sequencer, never at a STEP edge
  set_false_path -fall_from [get_clocks last]
  # the last step clears the latches from LAST's own register, and the clear must reach the code
  # register after pointer[11] has clocked it (hold); its next sample is a conversion later (no setup)
  set_false_path -setup -from [get_clocks last] -to [get_clocks last]
  set_false_path -setup -from [get_cells stop_flop.flop] -to [get_clocks last]

  set_false_path -fall_from [get_clocks valid]

  # VALID to UP and DN, within what the settling window leaves the logic
  set_max_delay $valid_updn -rise_from [get_clocks valid] -rise_to [get_ports {UP[*] DN[*]}]
  # the last step's LAST stops the clock generator before the window after it ends, and that
  # window is at least the 96C step's settling
  set_max_delay $at(settle) -from [get_clocks step] -rise_to [get_ports LAST]

  # D against its strobe: settled code_ahead before the DONE edge of the same step, not the next one
  set_output_delay $code_ahead -max -clock done [get_ports {D[*]}]
  set_output_delay 0 -min -clock done [get_ports {D[*]}]
  set_multicycle_path 0 -setup -to [get_ports {D[*]}]

  # a DN latch sets at comparison 10 at the latest, and the code register samples two steps later,
  # at pointer[11]; the last decision's latch feeds it from the step before (single cycle)
  set dn_latches [get_pins *dn_latch.set_side/Y]
  if {[llength $dn_latches] != 10} { error "sar_logic.sdc: not ten DN latches" }
  set_multicycle_path 2 -setup -through $dn_latches -to [get_clocks last]
  set_multicycle_path 1 -hold -through $dn_latches -to [get_clocks last]

  # the comparator outputs settle a little before VALID rises and hold until the next decision
  set_input_delay [expr {$step_to_valid - $at(ahead)}] -clock step [get_ports {OUTP OUTN}]
}

# each decision latch is two cross-coupled nand2: its loop is timed from the set side, and the arc
# from Q back into the clear side is left out (the logic bench checks that the latch holds). A set
# latch holds as its set input returns high, so no path goes on through that edge, and the pointer
# and the comparator outputs only qualify VALID at the set gates (their gating checks stay)
set_disable_timing -from A -to Y [get_cells *_latch.clear_side]
set_false_path -rise_through [get_pins *_latch.set_side/A]
set_false_path -through [get_pins {*_gate.gate/A1 *_gate.gate/A2}] -through [get_pins *_gate.gate/Y]

# the logic's ports: the comparator's output stages drive VALID, OUTP and OUTN, the clock generator's
# STEP buffer drives STEP, kit buffers the other inputs; the bit's switch driver loads UP and DN, and
# the macro's edge the other outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports VALID]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {OUTP OUTN}]
set_load 0.010 [all_outputs]
set_load $switch_driver_load [get_ports {UP[*] DN[*]}]
# a slew bound, so that the repair before the tree sizes the weak gates that fan pointer[11] out
set_max_transition 0.5 [current_design]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the delay chain that lets D settle ahead of DONE. VALID and STEP are driven by the analog blocks'
# own stages, LAST's flop drives the clock generator, one strong gate clears the latches, each set
# gate drives its latch and each latch UP or DN to the switch drivers, so no buffer goes on those
# nets, as the clock generator's copy has none. The set gates, timeout gates
# and latches themselves stay free, since the resizer cannot buffer a net with a kept load (the
# clear net needs buffers), and the flow bench checks that they reach the routed netlist as the copy
# has them
if {[llength [info commands set_dont_touch]]} {
  set_dont_touch [get_cells {done_delay.delay*}]
  set_dont_touch [get_nets {VALID STEP LAST UP[*] DN[*]}]
  set_dont_touch [get_nets -of_objects [get_pins clear_drive.gate/Y]]
  set_dont_touch [get_nets -of_objects [get_pins *_latch.set_side/A]]
}

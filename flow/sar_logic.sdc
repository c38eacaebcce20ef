# sar_logic is self-timed: no clock period binds it. These constraints come from the architecture's
# conversion-timing table. The ORFS flow reads them with both Liberty corners loaded (the slow
# column); the flow bench reads them with one corner loaded and SAR_CORNER set to slow or fast.
# Times in ns.

# the conversion-timing table, columns ss -40 C, ss 85 C, tt, ff 85 C
set table(decision) {1.5 1.3 0.8 0.5}   ;# comparator decision at 1 LSB
set table(switch)   {0.8 0.8 0.5 0.3}   ;# VALID to UP or DN at the switch gate
set table(settle)   {1.5 1.5 1.0 0.7}   ;# 96C step settled
set table(loop)     {0.4 0.4 0.3 0.2}   ;# comparator reset and loop
set table(cycle)    {4.2 4.0 2.6 1.7}   ;# one cycle: decision, switch, settle and loop
# the comparator's outputs settle ahead of its VALID by its o22ai (ngspice, outputs loaded by buf_2)
set table(ahead)    {0.12 0.10 0.07 0.05}
set code_ahead 0.1                      ;# D settled before DONE rises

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
# from VALID to UP and DN as that copy does. The copy can run 5% fast on the same die.
source $::env(SAR_REPLICA_DIR)/replica_$sar_corner.tcl
set valid_updn [expr {0.95 * $replica_updn}]

# the latches are cleared through their reset pins at the last step: time those arcs
set ::sta_preset_clear_arcs_enabled 1

# STEP clocks the one-hot pointer
create_clock -name step -period $period -waveform [list 0 $at(settle)] [get_ports STEP]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  # VALID sets the decision latches through gates that the pointer and the comparator outputs
  # qualify; it falls no later than STEP rises, so the gating checks at those gates ask the pointer
  # to settle before VALID rises and to move only after VALID has fallen. Created once the tree of
  # STEP is built: the tree builder would balance VALID's gated nets and add to their latency.
  create_clock -name valid -period $period -waveform [list $step_to_valid $period] [get_ports VALID]

  # pointer[11]: the one register of STEP whose clock starts the paths to the port LAST
  set starts [get_full_name [get_cells -of_objects [get_fanin -to [get_ports LAST] -flat -startpoints_only]]]
  set last_flop {}
  foreach cell [all_registers -clock step -cells] {
    if {[lsearch -exact $starts [get_full_name $cell]] >= 0} { lappend last_flop $cell }
  }
  if {[llength $last_flop] != 1} { error "sar_logic.sdc: no single register of STEP drives LAST" }
  set last_pin [get_pins -of_objects $last_flop -filter "direction == output"]
  # pointer[11] clocks the code register and the DONE flop at the last step; created after the tree
  # too, as the tree builder stops on a clock generated at a register's own output
  create_generated_clock -name last -source [get_ports STEP] -divide_by 1 $last_pin
  # DONE is the strobe of D: a clock at the port, from the flop and the kept chain
  create_generated_clock -name done -source $last_pin -divide_by 1 [get_ports DONE]
  set_propagated_clock [all_clocks]
  # pointer[11] falls only when CLKS rises and resets the sequencer, never at a STEP edge
  set_false_path -fall_from [get_clocks last]
  # from pointer[11] to the registers it clocks there is only the latches' clear, which must reach
  # the code register after it samples (hold); its next sample is a conversion later (no setup)
  set_false_path -setup -from [get_clocks last] -to [get_clocks last]

  # VALID to UP and DN, within what the settling window leaves the logic
  set_max_delay $valid_updn -from [get_clocks valid] -to [get_ports {UP[*] DN[*]}]

  # D against its strobe: settled code_ahead before the DONE edge of the same step, not the next one
  set_output_delay $code_ahead -max -clock done [get_ports {D[*]}]
  set_output_delay 0 -min -clock done [get_ports {D[*]}]
  set_multicycle_path 0 -setup -to [get_ports {D[*]}]

  # a DN latch sets at comparison 10 at the latest, and the code register samples two steps later,
  # at pointer[11]; the last decision's latch feeds it from the step before (single cycle)
  set dn_latches [get_cells *dn_latch.latch]
  if {[llength $dn_latches] != 10} { error "sar_logic.sdc: not ten DN latches" }
  set_multicycle_path 2 -setup -from $dn_latches -to [get_clocks last]
  set_multicycle_path 1 -hold -from $dn_latches -to [get_clocks last]
}

# the comparator outputs settle a little before VALID rises and hold until the next decision
set_input_delay [expr {$step_to_valid - $at(ahead)}] -clock step [get_ports {OUTP OUTN}]

# the logic's ports: kit buffers drive the inputs, a bit buffer or the macro's edge loads the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
# a slew bound, so that the repair before the tree sizes the weak gates that fan VALID and pointer[11] out
set_max_transition 0.5 [current_design]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the delay chain that lets D settle ahead of DONE
if {[llength [info commands set_dont_touch]]} {
  set_dont_touch [get_cells {done_delay.delay*}]
}

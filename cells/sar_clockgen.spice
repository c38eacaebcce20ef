.subckt sar_clockgen CLKS VALID LAST RST_N VREF CLKC STEP VDD VSS

* start delay, lets the bootstrap switch open before the first comparison
xstart1 CLKS VSS VSS VDD VDD clks1 sky130_fd_sc_hd__buf_1
xstart2 clks1 VSS VSS VDD VDD clks2 sky130_fd_sc_hd__buf_1
xstart3 clks2 VSS VSS VDD VDD clks_late sky130_fd_sc_hd__buf_1

* loop enable
xreset RST_N VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_1
xenable CLKS clks_late LAST reset VSS VSS VDD VDD enable sky130_fd_sc_hd__nor4_1
xenable_n enable VSS VSS VDD VDD enable_n sky130_fd_sc_hd__inv_1

* request: a decision or the timeout
xrequest VALID timeout VSS VSS VDD VDD request sky130_fd_sc_hd__or2_1

* holds CLKC high until the replica below has been precharged, so that busy passes from the request
* to the replica without a gap
xhold request VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_1

* the copies of the logic path are held clear while a comparison waits for its request
xrequest_n request VSS VSS VDD VDD request_n sky130_fd_sc_hd__inv_1
xrestart CLKC request_n VSS VSS VDD VDD restart_n sky130_fd_sc_hd__nand2_1

* copy of the logic's path to a bit's switch drivers, from a decision or from the step after a
* timeout: the sequencer flop, the timeout gate, the set gate and the latch of sar_logic, the latch
* loaded as the logic's is (flow/replica_copy.v holds the same cells for static timing)
xtimed VDD timeout restart_n VSS VSS VDD VDD timed sky130_fd_sc_hd__dlrtp_1
* the flop takes the latched timeout, so that it switches only in a comparison that timed out
xstepped STEP timed restart_n VSS VSS VDD VDD stepped sky130_fd_sc_hd__dfrtp_1
* the pointer flop drives the next flop and its bit's qualifier too; two loaded gates more than the
* logic's path from STEP: a timed-out bit starts to switch later than a decided one, and with one
* gate its window at ff was 0.96 ns, which left 0.64 LSB of the 96C step
xpointer_load1 stepped VSS VSS VDD VDD pointer1 sky130_fd_sc_hd__inv_2
xpointer_load2 stepped VSS VSS VDD VDD pointer2 sky130_fd_sc_hd__inv_2
xstep_margin stepped VSS VSS VDD VDD step_margin sky130_fd_sc_hd__buf_1
xstep_margin_load step_margin VSS VSS VDD VDD step_margin_loaded sky130_fd_sc_hd__inv_2
xstep_margin2 step_margin VSS VSS VDD VDD step_margin2 sky130_fd_sc_hd__buf_1
xstep_margin2_load step_margin2 VSS VSS VDD VDD step_margin2_loaded sky130_fd_sc_hd__inv_2
xtimed_step VSS timed step_margin2 VSS VSS VDD VDD timed_set sky130_fd_sc_hd__and3b_1
xset enable enable VALID timed_set VSS VSS VDD VDD set_n sky130_fd_sc_hd__a31oi_1
xlatch_set set_n held VSS VSS VDD VDD decided sky130_fd_sc_hd__nand2_4
xlatch_clear decided restart_n VSS VSS VDD VDD held sky130_fd_sc_hd__nand2_1
* the logic's latch drives its adder and timeout gate, about 12 fF, and the largest bit's switch
* drivers on both sides, about 30 fF
xadder1 decided VSS VSS VDD VDD adder1 sky130_fd_sc_hd__inv_2
xadder2 decided VSS VSS VDD VDD adder2 sky130_fd_sc_hd__inv_2
xadder3 decided VSS VSS VDD VDD adder3 sky130_fd_sc_hd__inv_2
xdriver1 decided VSS VSS VDD VDD driver1 sky130_fd_sc_hd__inv_8
xdriver2 decided VSS VSS VDD VDD driver2 sky130_fd_sc_hd__inv_6
* one loaded gate more than the logic's path, so that 0.95 of the copy covers 1.05 of that path
xmargin decided VSS VSS VDD VDD margin sky130_fd_sc_hd__buf_1
xmargin_load margin VSS VSS VDD VDD margin_out sky130_fd_sc_hd__inv_4

* replica switch on once the request has fallen, and always while the loop is stopped
xgo margin enable_n VSS VSS VDD VDD go_n sky130_fd_sc_hd__nor2_1
xgate request VSS VSS VDD VDD gate_copy sky130_fd_sc_hd__buf_1
xprecharge gate_copy VSS VSS VDD VDD precharge_n sky130_fd_sc_hd__inv_1
xdrive1 go_n gate_copy VSS VSS VDD VDD drive1 sky130_fd_sc_hd__nor2_1

* the copy's own reference, filtered from VREF: drawn straight from VREF, its 30 fC a comparison
* dipped the array's reference by about 1 mV through the source's 20 ohm just as the comparison
* started. 2.5 ns, 6 mV of ripple, 2 mV below VREF on average
XRCOPY VREF vref_copy VSS sky130_fd_pr__res_high_po w=1.41 l=1 $ about 500 ohm
XCCOPY VSS vref_copy VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=22 $ gate as decoupling, about 5 pF

* settling replica, precharged by the request and released by the copy of the bit
XPPRE1 sink precharge_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge, well ahead of the replica
XNSW1 sink drive1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ vss switch copy
XCS1_0 sink VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS1_1 sink VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS1_2 sink VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsense1 sink VSS VSS VDD VDD sensed1 sky130_fd_sc_hd__inv_1
xdrive2 sensed1 VSS VSS VDD VDD drive2 sky130_fd_sc_hd__inv_1
XPSW2 source drive2 vref_copy vref_copy sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ vref switch copy, well on its source
XNPRE2 source drive2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharge, well ahead of the replica
XCS2_0 source VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS2_1 source VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* sensed on the copy's supply, so it trips at half of it and draws nothing while source rests there
XPSENSE2 settled source vref_copy vref_copy sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNSENSE2 settled source VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbusy hold settled VSS VSS VDD VDD busy sky130_fd_sc_hd__or2_1

* comparator clock and sequencer step
xclock busy enable_n VSS VSS VDD VDD clock_n sky130_fd_sc_hd__nor2_1
xclock_buf clock_n VSS VSS VDD VDD CLKC sky130_fd_sc_hd__buf_4
xbusy_n busy VSS VSS VDD VDD busy_n sky130_fd_sc_hd__inv_1
xstep busy_n request VSS VSS VDD VDD step_n sky130_fd_sc_hd__nor2_1
xstep_buf step_n VSS VSS VDD VDD STEP sky130_fd_sc_hd__buf_2

* timeout line, cleared within one gate when CLKC falls
xtimeout1 CLKC CLKC VSS VSS VDD VDD late1 sky130_fd_sc_hd__and2_0
xtimeout2 CLKC late1 VSS VSS VDD VDD late2 sky130_fd_sc_hd__and2_0
xtimeout3 CLKC late2 VSS VSS VDD VDD late3 sky130_fd_sc_hd__and2_0
xtimeout4 CLKC late3 VSS VSS VDD VDD late4 sky130_fd_sc_hd__and2_0
xtimeout5 CLKC late4 VSS VSS VDD VDD late5 sky130_fd_sc_hd__and2_0
xtimeout6 CLKC late5 VSS VSS VDD VDD late6 sky130_fd_sc_hd__and2_0
xtimeout7 CLKC late6 VSS VSS VDD VDD late7 sky130_fd_sc_hd__and2_0
xtimeout8 CLKC late7 VSS VSS VDD VDD late8 sky130_fd_sc_hd__and2_0
xtimeout9 CLKC late8 VSS VSS VDD VDD late9 sky130_fd_sc_hd__and2_0
xtimeout10 CLKC late9 VSS VSS VDD VDD late10 sky130_fd_sc_hd__and2_0
xtimeout11 CLKC late10 VSS VSS VDD VDD late11 sky130_fd_sc_hd__and2_0
xtimeout12 CLKC late11 VSS VSS VDD VDD late12 sky130_fd_sc_hd__and2_0
xtimeout13 CLKC late12 VSS VSS VDD VDD late13 sky130_fd_sc_hd__and2_0
xtimeout14 CLKC late13 VSS VSS VDD VDD timeout sky130_fd_sc_hd__and2_0

.ends sar_clockgen

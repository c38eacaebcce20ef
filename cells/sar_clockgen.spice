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

* holds CLKC low from the request until the replicas below have been reset, so that busy passes to
* them without a gap, and until the vss switch copy has settled
xhold request sink VSS VSS VDD VDD hold sky130_fd_sc_hd__or2_1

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

* the replica starts as soon as the copy has switched, with VALID still high, and always runs while
* the loop is stopped. Started once the request had fallen, every window also held the comparator's
* reset and VALID's fall, all kit gates, and came to 4.3 ns at ss -40 c against 1.8 ns at ff
xgo margin enable_n VSS VSS VDD VDD go_n sky130_fd_sc_hd__nor2_1
xgo_n go_n VSS VSS VDD VDD go sky130_fd_sc_hd__inv_1
xgate request VSS VSS VDD VDD gate_copy sky130_fd_sc_hd__buf_1

* copy of the bank's break-before-make driver of B3 (vcm switch off, then the vref and vss switches
* on), loaded by the gates of B3's switches. The bank's own gates slow less from ff to ss -40 c than
* kit gates do, as the array does; with a nor2_1 in their place the bits turned on up to 0.14 ns
* after the copy
XGMCOPY margin enable_n pon_copy VSS gm_copy VDD VSS sar_clockgen_nor4 n=1
XMOFFCOPY gm_copy moff_copy VDD VSS sar_clockgen_inv n=1
XGPCOPY moff_copy go gp_copy VDD VSS sar_clockgen_nand2 n=1
XPONCOPY gp_copy pon_copy VDD VSS sar_clockgen_inv n=1
XGNBCOPY moff_copy go gnb_copy VDD VSS sar_clockgen_nand2 n=1
XGNCOPY gnb_copy gn_copy VDD VSS sar_clockgen_inv n=1
XPGATE vref_copy gp_copy vref_copy vref_copy sky130_fd_pr__pfet_01v8_lvt w=7.9 l=0.35 nf=2 ad=2.291 as=2.291 pd=16.96 ps=16.96 $ B3's vref switch gate
XNGATE VSS gn_copy VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ B3's vss switch gate
XMGATE VSS gm_copy VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ B3's vcm switch gate
CWGPCOPY gp_copy VSS 2.4f
CWGMCOPY gm_copy VSS 2.4f
CWGNCOPY gn_copy VSS 2.2f

* the copy's own reference, filtered from VREF: drawn straight from VREF, its 30 fC a comparison
* dipped the array's reference by about 1 mV through the source's 20 ohm just as the comparison
* started. 2.5 ns, 6 mV of ripple, 2 mV below VREF on average
XRCOPY VREF vref_copy VSS sky130_fd_pr__res_high_po w=1.41 l=1 $ about 500 ohm
XCCOPY VSS vref_copy VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=22 $ gate as decoupling, about 5 pF

* settling replicas, reset while the request is high and the copy has not switched; CLKC rises once
* both have settled. The vref switch copy into three units sets the window at ff and ss -40 c
XPSW2 source gp_copy vref_copy vref_copy sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ vref switch copy, well on its source
XNPRE2 source gp_copy discharge VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPRE3 discharge gate_copy VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS2_0 source VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS2_1 source VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS2_2 source VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* the vss switch copy sets it at ss 85 c, where that switch is slowest; long, so that it does not at
* ss -40 c
XNSW sink gn_copy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPRE1 sink gn_copy charge VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPRE2 charge request_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS1_0 sink VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS1_1 sink VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS1_2 sink VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* sensed a little over half of VDD, so the copy charges closer to VREF where the supply is high and
* the kit gates around it are fast: 2 um of pmos in place of 1 um add 0.06 ns to the window at ff and
* 0.03 ns at ss -40 c, where a fourth unit adds 0.15 and 0.34 ns
XPSENSE settled source VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XNSENSE settled source VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* comparator clock, three gates from the replica to CLKC. VALID drops CLKC itself, and STEP is given
* as soon as VALID falls: the logic's LAST follows STEP by a flop, and must stop the loop before the
* window after the last comparison ends
xvalid_n VALID VSS VSS VDD VDD valid_n sky130_fd_sc_hd__inv_1
xbusy hold settled VSS VSS VDD VDD busy_n sky130_fd_sc_hd__nor2_1
xclock busy_n valid_n enable VSS VSS VDD VDD clock_n sky130_fd_sc_hd__nand3_2
xclock_buf clock_n VSS VSS VDD VDD CLKC sky130_fd_sc_hd__inv_4

* sequencer step
xstep busy_n timeout VALID VSS VSS VDD VDD step_n sky130_fd_sc_hd__nor3_1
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

* the bank's driver gates, as cells/sar_dac_switches.spice writes them

.subckt sar_clockgen_nor4 A B C D Y VDD VSS n=1
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XND Y D VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XPA pa A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
XPB pb B pa VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
XPC pc C pb VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
XPD Y D pc VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
.ends sar_clockgen_nor4

.subckt sar_clockgen_inv A Y VDD VSS n=1
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
.ends sar_clockgen_inv

.subckt sar_clockgen_nand2 A B Y VDD VSS n=1
XNA Y A mid VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
.ends sar_clockgen_nand2

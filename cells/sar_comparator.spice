.subckt sar_comparator INP INN CLKC OUTP OUTN VALID VDD VSS
* sizes from sizing/size_comparator.py

* clock
xclock CLKC VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_4

* tail, 0.25 V drop at evaluation start keeps the pair in saturation at ss -40 c
XTAIL tail reset VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* input pair, lvt for 0.18 V of overdrive at a 0.6 V common mode, ss -40 c
* each well rides on the tail to avoid body effect, about 16 fF of input capacitance
XINP xp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XINN xn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* integration capacitors, 20 fF a side, which set the noise at ff 85 c and the integration time
XCXP xp VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCXN xn VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* latch, the decision goes to the side whose x node rises first
XCROSSP latchp latchn xn VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCROSSN latchn latchp xp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* narrow, so the outputs rise with the common mode no faster than the pmos pair separates them
XHOLDP latchp latchn VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XHOLDN latchn latchp VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* reset to ground
XRESETXP xp reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRESETXN xn reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRESETP latchp reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRESETN latchn reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch, holds the decision while the latch resets
xsetp latchp VSS VSS VDD VDD setp_n sky130_fd_sc_hd__inv_1
xsetn latchn VSS VSS VDD VDD setn_n sky130_fd_sc_hd__inv_1
xoutp setp_n OUTN VSS VSS VDD VDD OUTP sky130_fd_sc_hd__nand2_1
xoutn setn_n OUTP VSS VSS VDD VDD OUTN sky130_fd_sc_hd__nand2_1

* valid only once the opposite output has fallen, so both outputs are settled when it rises
xvalid setp_n OUTN setn_n OUTP VSS VSS VDD VDD VALID sky130_fd_sc_hd__o22ai_1

* wire loads
CWXP xp VSS 1f
CWXN xn VSS 1f
CWLATCHP latchp VSS 1.5f
CWLATCHN latchn VSS 1.5f
CWRESET reset VSS 3f
.ends sar_comparator

.subckt sar_bootstrap VIN VOUT CLKS VDD VSS
* sizes from sizing/size_switches.py: the switch takes half of the 530 ohm tracking budget left
* after the source and the vcm switches, at 1.2 V input and ss -40 c

* hold-phase inverter
XINVN CLKB CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVP CLKB CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling switch, lvt for the body effect at 1.2 V input, hold leakage 0.03 LSB at ff 85 c
* its gate reaches VIN + VDD against the grounded body while the channel is on, so the oxide sees only VGS
XSW VOUT GATE VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bootstrap capacitor, 7.3 times the gate and top-node load for a boost of 0.88 VDD
XCB CTOP CBOT sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XIN CBOT GATE VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIS CBOT CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHG CTOP GATE VDD CTOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top to gate, half the switch width for a 0.1 ns turn-on; its well rides on CTOP
XTG GATE TGATE CTOP CTOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGN TGATE CLKS CBOT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTGP TGATE CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate pull-down, cascoded by VDD so that no device sees more than VDD from drain to source
* the cascode drain junction reaches VIN + VDD against the body
XCAS GATE VDD PULL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFF PULL CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, the CTOP one includes the floating n-well
CWGATE GATE VSS 5f
CWCTOP CTOP VSS 5f
CWCBOT CBOT VSS 3f
CWCLKB CLKB VSS 1f
.ends sar_bootstrap

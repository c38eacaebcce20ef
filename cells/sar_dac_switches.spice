.subckt sar_dac_switches B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF VCM VDD VSS
* switch widths follow the capacitor weight with a 0.42 um floor, from sizing/size_switches.py; below
* the 96C bit the VREF and VSS switches are widened by the bit's extracted bottom-plate load (to VSS
* and to the other bits' plates) over its units, against the 96C bit's, so every bit settles as fast.
* vref (pfet_01v8_lvt) 0.57 um and vss (nfet_01v8) 0.075 um a unit settle the 96C step in 0.7 ns at ff 85 c,
* which binds over the 1.5 ns at ss. vcm (nfet_01v8_lvt) 0.167 um a unit trades against the vref width.
* the vref switch well sits at VREF, and its gate swings to VDD, which holds it off with margin.
* never let a bottom plate reach VREF + 0.5 V or VSS - 0.5 V, or the vref drain or vss drain junction conducts.
* break-before-make: GP and GN wait for MOFF, and GM waits for PON and GN to fall. The gates are
* written out below as transistors with fingers, each of the library strength that the script picks.
* nand2 strength follows the vref gate load, the later MOFF input sits on the pin nearest the output;
* MOFF is half the nand2 strength, as it drives that nand2 and the GN nand2 (at a quarter, the 96C bit
* settled 70 ps later at ss -40 C, 1.62 V, over its 1.5 ns budget).

* B9, 160 units
XP9 B9 GP9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=91.2 l=0.35 nf=19 ad=26.448 as=26.448 pd=193.42 ps=193.42
XN9 B9 GN9 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XM9 B9 GM9 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=26.75 l=0.15 nf=9 ad=7.7575 as=7.7575 pd=58.72 ps=58.72
XGM9 UP9 DN9 PON9 GN9 GM9 VDD VSS sar_dac_switches_nor4 n=2
XMOFF9 GM9 MOFF9 VDD VSS sar_dac_switches_inv n=4
XGP9 MOFF9 UP9 GP9 VDD VSS sar_dac_switches_nand2 n=8
XPON9 GP9 PON9 VDD VSS sar_dac_switches_inv n=1
XGNB9 MOFF9 DN9 GNB9 VDD VSS sar_dac_switches_nand2 n=1
XGN9 GNB9 GN9 VDD VSS sar_dac_switches_inv n=2
CWGP9 GP9 VSS 5.2f
CWGN9 GN9 VSS 5.2f
CWGM9 GM9 VSS 5.2f

* B8, 128 units
XP8 B8 GP8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=73 l=0.35 nf=15 ad=21.17 as=21.17 pd=154.7 ps=154.7
XN8 B8 GN8 VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=2.784 as=2.784 pd=21.52 ps=21.52
XM8 B8 GM8 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=21.4 l=0.15 nf=8 ad=6.206 as=6.206 pd=47.44 ps=47.44
XGM8 UP8 DN8 PON8 GN8 GM8 VDD VSS sar_dac_switches_nor4 n=2
XMOFF8 GM8 MOFF8 VDD VSS sar_dac_switches_inv n=4
XGP8 MOFF8 UP8 GP8 VDD VSS sar_dac_switches_nand2 n=8
XPON8 GP8 PON8 VDD VSS sar_dac_switches_inv n=1
XGNB8 MOFF8 DN8 GNB8 VDD VSS sar_dac_switches_nand2 n=1
XGN8 GNB8 GN8 VDD VSS sar_dac_switches_inv n=2
CWGP8 GP8 VSS 4.6f
CWGN8 GN8 VSS 4.6f
CWGM8 GM8 VSS 4.6f

* B7, 96 units
XP7 B7 GP7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=54.75 l=0.35 nf=11 ad=15.8775 as=15.8775 pd=115.88 ps=115.88
XN7 B7 GN7 VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=3 ad=2.088 as=2.088 pd=16.14 ps=16.14
XM7 B7 GM7 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=16.05 l=0.15 nf=6 ad=4.6545 as=4.6545 pd=35.58 ps=35.58
XGM7 UP7 DN7 PON7 GN7 GM7 VDD VSS sar_dac_switches_nor4 n=2
XMOFF7 GM7 MOFF7 VDD VSS sar_dac_switches_inv n=4
XGP7 MOFF7 UP7 GP7 VDD VSS sar_dac_switches_nand2 n=8
XPON7 GP7 PON7 VDD VSS sar_dac_switches_inv n=1
XGNB7 MOFF7 DN7 GNB7 VDD VSS sar_dac_switches_nand2 n=1
XGN7 GNB7 GN7 VDD VSS sar_dac_switches_inv n=2
CWGP7 GP7 VSS 3.9f
CWGN7 GN7 VSS 3.9f
CWGM7 GM7 VSS 3.9f

* B6, 64 units
XP6 B6 GP6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=40.2 l=0.35 nf=9 ad=11.658 as=11.658 pd=85.62 ps=85.62
XN6 B6 GN6 VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=2 ad=1.537 as=1.537 pd=11.76 ps=11.76
XM6 B6 GM6 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=10.7 l=0.15 nf=4 ad=3.103 as=3.103 pd=23.72 ps=23.72
XGM6 UP6 DN6 PON6 GN6 GM6 VDD VSS sar_dac_switches_nor4 n=1
XMOFF6 GM6 MOFF6 VDD VSS sar_dac_switches_inv n=2
XGP6 MOFF6 UP6 GP6 VDD VSS sar_dac_switches_nand2 n=4
XPON6 GP6 PON6 VDD VSS sar_dac_switches_inv n=1
XGNB6 MOFF6 DN6 GNB6 VDD VSS sar_dac_switches_nand2 n=1
XGN6 GNB6 GN6 VDD VSS sar_dac_switches_inv n=1
CWGP6 GP6 VSS 3.3f
CWGN6 GN6 VSS 3.3f
CWGM6 GM6 VSS 3.3f

* B5, 32 units
XP5 B5 GP5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=5 ad=6.96 as=6.96 pd=50.9 ps=50.9
XN5 B5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.928 as=0.928 pd=7.56 ps=7.56
XM5 B5 GM5 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5.35 l=0.15 nf=2 ad=1.5515 as=1.5515 pd=11.86 ps=11.86
XGM5 UP5 DN5 PON5 GN5 GM5 VDD VSS sar_dac_switches_nor4 n=1
XMOFF5 GM5 MOFF5 VDD VSS sar_dac_switches_inv n=1
XGP5 MOFF5 UP5 GP5 VDD VSS sar_dac_switches_nand2 n=2
XPON5 GP5 PON5 VDD VSS sar_dac_switches_inv n=1
XGNB5 MOFF5 DN5 GNB5 VDD VSS sar_dac_switches_nand2 n=1
XGN5 GNB5 GN5 VDD VSS sar_dac_switches_inv n=1
CWGP5 GP5 VSS 2.6f
CWGN5 GN5 VSS 2.6f
CWGM5 GM5 VSS 2.6f

* B4, 16 units
XP4 B4 GP4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=15.05 l=0.35 nf=4 ad=4.3645 as=4.3645 pd=32.42 ps=32.42
XN4 B4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 B4 GM4 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
XGM4 UP4 DN4 PON4 GN4 GM4 VDD VSS sar_dac_switches_nor4 n=1
XMOFF4 GM4 MOFF4 VDD VSS sar_dac_switches_inv n=1
XGP4 MOFF4 UP4 GP4 VDD VSS sar_dac_switches_nand2 n=2
XPON4 GP4 PON4 VDD VSS sar_dac_switches_inv n=1
XGNB4 MOFF4 DN4 GNB4 VDD VSS sar_dac_switches_nand2 n=1
XGN4 GNB4 GN4 VDD VSS sar_dac_switches_inv n=1
CWGP4 GP4 VSS 2.3f
CWGN4 GN4 VSS 2.3f
CWGM4 GM4 VSS 2.3f

* B3, 8 units
XP3 B3 GP3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=7.9 l=0.35 nf=2 ad=2.291 as=2.291 pd=16.96 ps=16.96
XN3 B3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM3 B3 GM3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XGM3 UP3 DN3 PON3 GN3 GM3 VDD VSS sar_dac_switches_nor4 n=1
XMOFF3 GM3 MOFF3 VDD VSS sar_dac_switches_inv n=1
XGP3 MOFF3 UP3 GP3 VDD VSS sar_dac_switches_nand2 n=1
XPON3 GP3 PON3 VDD VSS sar_dac_switches_inv n=1
XGNB3 MOFF3 DN3 GNB3 VDD VSS sar_dac_switches_nand2 n=1
XGN3 GNB3 GN3 VDD VSS sar_dac_switches_inv n=1
CWGP3 GP3 VSS 2.2f
CWGN3 GN3 VSS 2.2f
CWGM3 GM3 VSS 2.2f

* B2, 4 units
XP2 B2 GP2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35 nf=1 ad=1.1455 as=1.1455 pd=8.48 ps=8.48
XN2 B2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XM2 B2 GM2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XGM2 UP2 DN2 PON2 GN2 GM2 VDD VSS sar_dac_switches_nor4 n=1
XMOFF2 GM2 MOFF2 VDD VSS sar_dac_switches_inv n=1
XGP2 MOFF2 UP2 GP2 VDD VSS sar_dac_switches_nand2 n=1
XPON2 GP2 PON2 VDD VSS sar_dac_switches_inv n=1
XGNB2 MOFF2 DN2 GNB2 VDD VSS sar_dac_switches_nand2 n=1
XGN2 GNB2 GN2 VDD VSS sar_dac_switches_inv n=1
CWGP2 GP2 VSS 2.1f
CWGN2 GN2 VSS 2.1f
CWGM2 GM2 VSS 2.1f

* B1, 2 units
XP1 B1 GP1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.35 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN1 B1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1 B1 GM1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGM1 UP1 DN1 PON1 GN1 GM1 VDD VSS sar_dac_switches_nor4 n=1
XMOFF1 GM1 MOFF1 VDD VSS sar_dac_switches_inv n=1
XGP1 MOFF1 UP1 GP1 VDD VSS sar_dac_switches_nand2 n=1
XPON1 GP1 PON1 VDD VSS sar_dac_switches_inv n=1
XGNB1 MOFF1 DN1 GNB1 VDD VSS sar_dac_switches_nand2 n=1
XGN1 GNB1 GN1 VDD VSS sar_dac_switches_inv n=1
CWGP1 GP1 VSS 2.0f
CWGN1 GN1 VSS 2.0f
CWGM1 GM1 VSS 2.0f

* B0, 1 units
XP0 B0 GP0 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1.45 l=0.35 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XN0 B0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0 B0 GM0 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGM0 UP0 DN0 PON0 GN0 GM0 VDD VSS sar_dac_switches_nor4 n=1
XMOFF0 GM0 MOFF0 VDD VSS sar_dac_switches_inv n=1
XGP0 MOFF0 UP0 GP0 VDD VSS sar_dac_switches_nand2 n=1
XPON0 GP0 PON0 VDD VSS sar_dac_switches_inv n=1
XGNB0 MOFF0 DN0 GNB0 VDD VSS sar_dac_switches_nand2 n=1
XGN0 GNB0 GN0 VDD VSS sar_dac_switches_inv n=1
CWGP0 GP0 VSS 2.0f
CWGN0 GN0 VSS 2.0f
CWGM0 GM0 VSS 2.0f

.ends sar_dac_switches

* driver gates of the switches, as transistors with n fingers a device. Each finger is the unit of the
* sky130_fd_sc_hd library (nfet_01v8 0.65 um, pfet_01v8_hvt 1 um, both 0.15 um long), so a gate of
* n fingers drives as the library gate of strength n that sizing/size_switches.py picks, and stays
* four to eight devices where the library cell writes every finger out.
* diffusion: 0.29 um a side of each finger, as in the switches above.

.subckt sar_dac_switches_inv A Y VDD VSS n=1
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
.ends sar_dac_switches_inv

* A is the late input: its nfet sits next to the output, so the stack node is already low when it arrives
.subckt sar_dac_switches_nand2 A B Y VDD VSS n=1
XNA Y A mid VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
.ends sar_dac_switches_nand2

* pfet stack from VDD: A, B, C, D; the late inputs (PON, GN) go on C and D, next to the output
.subckt sar_dac_switches_nor4 A B C D Y VDD VSS n=1
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XND Y D VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*n} l=0.15 nf={n} ad={0.29*0.65*n} as={0.29*0.65*n} pd={1.3*n+0.58*n} ps={1.3*n+0.58*n}
XPA pa A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
XPB pb B pa VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
XPC pc C pb VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
XPD Y D pc VDD sky130_fd_pr__pfet_01v8_hvt w={1.0*n} l=0.15 nf={n} ad={0.29*n} as={0.29*n} pd={2.0*n+0.58*n} ps={2.0*n+0.58*n}
.ends sar_dac_switches_nor4

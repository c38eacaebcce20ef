DAC switch turn-on delays of one bank against the clock generator's copy of the bit driver

* supplies, VREF and VCM through their 20 ohm
vdd vdd 0 {vdd}
vref_source vref_ideal 0 1.2
rvref vref_ideal vref 20
vcm_source vcm_ideal 0 0.6
rvcm vcm_ideal vcm 20
vtop top 0 0.6

* each bit's pins from a kit buffer, UP edges from 1 ns and DN edges from 21 ns, 2 ns apart
vup9 up9_in 0 pulse(0 {vdd} 1n 100p 100p 1n 100n)
xup9 up9_in 0 0 vdd vdd up9 sky130_fd_sc_hd__buf_4
vup8 up8_in 0 pulse(0 {vdd} 3n 100p 100p 1n 100n)
xup8 up8_in 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_4
vup7 up7_in 0 pulse(0 {vdd} 5n 100p 100p 1n 100n)
xup7 up7_in 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_4
vup6 up6_in 0 pulse(0 {vdd} 7n 100p 100p 1n 100n)
xup6 up6_in 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_4
vup5 up5_in 0 pulse(0 {vdd} 9n 100p 100p 1n 100n)
xup5 up5_in 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_4
vup4 up4_in 0 pulse(0 {vdd} 11n 100p 100p 1n 100n)
xup4 up4_in 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_4
vup3 up3_in 0 pulse(0 {vdd} 13n 100p 100p 1n 100n)
xup3 up3_in 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_4
vup2 up2_in 0 pulse(0 {vdd} 15n 100p 100p 1n 100n)
xup2 up2_in 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_4
vup1 up1_in 0 pulse(0 {vdd} 17n 100p 100p 1n 100n)
xup1 up1_in 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_4
vup0 up0_in 0 pulse(0 {vdd} 19n 100p 100p 1n 100n)
xup0 up0_in 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_4
vdn9 dn9_in 0 pulse(0 {vdd} 21n 100p 100p 1n 100n)
xdn9 dn9_in 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_4
vdn8 dn8_in 0 pulse(0 {vdd} 23n 100p 100p 1n 100n)
xdn8 dn8_in 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_4
vdn7 dn7_in 0 pulse(0 {vdd} 25n 100p 100p 1n 100n)
xdn7 dn7_in 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_4
vdn6 dn6_in 0 pulse(0 {vdd} 27n 100p 100p 1n 100n)
xdn6 dn6_in 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_4
vdn5 dn5_in 0 pulse(0 {vdd} 29n 100p 100p 1n 100n)
xdn5 dn5_in 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_4
vdn4 dn4_in 0 pulse(0 {vdd} 31n 100p 100p 1n 100n)
xdn4 dn4_in 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_4
vdn3 dn3_in 0 pulse(0 {vdd} 33n 100p 100p 1n 100n)
xdn3 dn3_in 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_4
vdn2 dn2_in 0 pulse(0 {vdd} 35n 100p 100p 1n 100n)
xdn2 dn2_in 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_4
vdn1 dn1_in 0 pulse(0 {vdd} 37n 100p 100p 1n 100n)
xdn1 dn1_in 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_4
vdn0 dn0_in 0 pulse(0 {vdd} 39n 100p 100p 1n 100n)
xdn0 dn0_in 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_4

* bit lines on their bits' capacitance, about 9.7 fF a unit
cb9 b9 top 1552.0f
cb8 b8 top 1241.6f
cb7 b7 top 931.2f
cb6 b6 top 620.8f
cb5 b5 top 310.4f
cb4 b4 top 155.2f
cb3 b3 top 77.6f
cb2 b2 top 38.8f
cb1 b1 top 19.4f
cb0 b0 top 9.7f

xdut b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vcm vdd 0 sar_dac_switches

* the clock generator's copy of the bit driver, as sar_clockgen holds it: the request falls at 41 ns
* and releases the replica, the decision sets the latch at 42 ns
vrequest request_in 0 pulse({vdd} 0 41n 100p 100p 10n 100n)
xrequest request_in 0 0 vdd vdd request sky130_fd_sc_hd__buf_1
vrestart restart_in 0 pulse(0 {vdd} 0.5n 100p 100p 100n 200n)
xrestart restart_in 0 0 vdd vdd restart_n sky130_fd_sc_hd__buf_1
vset set_in 0 pulse({vdd} 0 42n 100p 100p 10n 100n)
xset set_in 0 0 vdd vdd set_n sky130_fd_sc_hd__buf_1
xlatch_set set_n held 0 0 vdd vdd decided sky130_fd_sc_hd__nand2_4
xlatch_clear decided restart_n 0 0 vdd vdd held sky130_fd_sc_hd__nand2_1
xadder1 decided 0 0 vdd vdd adder1 sky130_fd_sc_hd__inv_2
xadder2 decided 0 0 vdd vdd adder2 sky130_fd_sc_hd__inv_2
xadder3 decided 0 0 vdd vdd adder3 sky130_fd_sc_hd__inv_2
xdriver1 decided 0 0 vdd vdd driver1 sky130_fd_sc_hd__inv_8
xdriver2 decided 0 0 vdd vdd driver2 sky130_fd_sc_hd__inv_6
xmargin decided 0 0 vdd vdd margin sky130_fd_sc_hd__buf_1
xmargin_load margin 0 0 vdd vdd margin_out sky130_fd_sc_hd__inv_4
xgo margin 0 0 0 vdd vdd go_n sky130_fd_sc_hd__nor2_1
xgate request 0 0 vdd vdd gate_copy sky130_fd_sc_hd__buf_1
xprecharge gate_copy 0 0 vdd vdd precharge_n sky130_fd_sc_hd__inv_1
xdrive1 go_n gate_copy 0 0 vdd vdd drive1 sky130_fd_sc_hd__nor2_1
xrcopy vref vref_copy 0 sky130_fd_pr__res_high_po w=1.41 l=1
xccopy 0 vref_copy 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 m=22
xppre1 sink precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsw1 sink drive1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs1_0 sink 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs1_1 sink 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs1_2 sink 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsense1 sink 0 0 vdd vdd sensed1 sky130_fd_sc_hd__inv_1
xdrive2 sensed1 0 0 vdd vdd drive2 sky130_fd_sc_hd__inv_1
xpsw2 source drive2 vref_copy vref_copy sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnpre2 source drive2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs2_0 source 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs2_1 source 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xpsense2 settled source vref_copy vref_copy sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsense2 settled source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(vdd) v(decided) v(margin) v(sink) v(drive2) v(source)
.save v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.save v(up9) v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0)
.save v(dn9) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)

.control
tran 20p 45n
let valid = 1
let supply = v(vdd)
let half = supply[0] / 2
let sink_mark = 0.9 * supply[0]

* the copy: from the decision and from the margin gate's output to the sink 10% down, and the
* vref side from drive2 to the source 10% up
let copy_s = -1
meas tran copy_s trig v(decided) val=half rise=1 td=41n targ v(sink) val=sink_mark fall=1 td=41n
let copy_gate_s = -1
meas tran copy_gate_s trig v(margin) val=half rise=1 td=41n targ v(sink) val=sink_mark fall=1 td=41n
let copy_vref_s = -1
meas tran copy_vref_s trig v(drive2) val=half fall=1 td=41n targ v(source) val=0.12 rise=1 td=41n
let copy_ns = copy_s * 1e9
if copy_s <= 0
  let valid = 0
end
let copy_gate_ns = copy_gate_s * 1e9
if copy_gate_s <= 0
  let valid = 0
end
let copy_vref_ns = copy_vref_s * 1e9
if copy_vref_s <= 0
  let valid = 0
end
echo "copy_ns = $&copy_ns"
echo "copy_gate_ns = $&copy_gate_ns"
echo "copy_vref_ns = $&copy_vref_ns"

* each bit from its pin to 10% of its 0.6 V step, toward VREF on UP and toward VSS on DN
let worst = -1
let worst_gate = -1
let up9_s = -1
meas tran up9_s trig v(up9) val=half rise=1 td=0.5n targ v(b9) val=0.66 rise=1 td=0.5n
let dn9_s = -1
meas tran dn9_s trig v(dn9) val=half rise=1 td=20.5n targ v(b9) val=0.54 fall=1 td=20.5n
let up9_ns = up9_s * 1e9
if up9_s <= 0
  let valid = 0
end
echo "up9_ns = $&up9_ns"
let worst = max(worst, up9_ns - copy_ns)
let worst_gate = max(worst_gate, up9_ns - copy_gate_ns)
let dn9_ns = dn9_s * 1e9
if dn9_s <= 0
  let valid = 0
end
echo "dn9_ns = $&dn9_ns"
let worst = max(worst, dn9_ns - copy_ns)
let worst_gate = max(worst_gate, dn9_ns - copy_gate_ns)
let up8_s = -1
meas tran up8_s trig v(up8) val=half rise=1 td=2.5n targ v(b8) val=0.66 rise=1 td=2.5n
let dn8_s = -1
meas tran dn8_s trig v(dn8) val=half rise=1 td=22.5n targ v(b8) val=0.54 fall=1 td=22.5n
let up8_ns = up8_s * 1e9
if up8_s <= 0
  let valid = 0
end
echo "up8_ns = $&up8_ns"
let worst = max(worst, up8_ns - copy_ns)
let worst_gate = max(worst_gate, up8_ns - copy_gate_ns)
let dn8_ns = dn8_s * 1e9
if dn8_s <= 0
  let valid = 0
end
echo "dn8_ns = $&dn8_ns"
let worst = max(worst, dn8_ns - copy_ns)
let worst_gate = max(worst_gate, dn8_ns - copy_gate_ns)
let up7_s = -1
meas tran up7_s trig v(up7) val=half rise=1 td=4.5n targ v(b7) val=0.66 rise=1 td=4.5n
let dn7_s = -1
meas tran dn7_s trig v(dn7) val=half rise=1 td=24.5n targ v(b7) val=0.54 fall=1 td=24.5n
let up7_ns = up7_s * 1e9
if up7_s <= 0
  let valid = 0
end
echo "up7_ns = $&up7_ns"
let worst = max(worst, up7_ns - copy_ns)
let worst_gate = max(worst_gate, up7_ns - copy_gate_ns)
let dn7_ns = dn7_s * 1e9
if dn7_s <= 0
  let valid = 0
end
echo "dn7_ns = $&dn7_ns"
let worst = max(worst, dn7_ns - copy_ns)
let worst_gate = max(worst_gate, dn7_ns - copy_gate_ns)
let up6_s = -1
meas tran up6_s trig v(up6) val=half rise=1 td=6.5n targ v(b6) val=0.66 rise=1 td=6.5n
let dn6_s = -1
meas tran dn6_s trig v(dn6) val=half rise=1 td=26.5n targ v(b6) val=0.54 fall=1 td=26.5n
let up6_ns = up6_s * 1e9
if up6_s <= 0
  let valid = 0
end
echo "up6_ns = $&up6_ns"
let worst = max(worst, up6_ns - copy_ns)
let worst_gate = max(worst_gate, up6_ns - copy_gate_ns)
let dn6_ns = dn6_s * 1e9
if dn6_s <= 0
  let valid = 0
end
echo "dn6_ns = $&dn6_ns"
let worst = max(worst, dn6_ns - copy_ns)
let worst_gate = max(worst_gate, dn6_ns - copy_gate_ns)
let up5_s = -1
meas tran up5_s trig v(up5) val=half rise=1 td=8.5n targ v(b5) val=0.66 rise=1 td=8.5n
let dn5_s = -1
meas tran dn5_s trig v(dn5) val=half rise=1 td=28.5n targ v(b5) val=0.54 fall=1 td=28.5n
let up5_ns = up5_s * 1e9
if up5_s <= 0
  let valid = 0
end
echo "up5_ns = $&up5_ns"
let worst = max(worst, up5_ns - copy_ns)
let worst_gate = max(worst_gate, up5_ns - copy_gate_ns)
let dn5_ns = dn5_s * 1e9
if dn5_s <= 0
  let valid = 0
end
echo "dn5_ns = $&dn5_ns"
let worst = max(worst, dn5_ns - copy_ns)
let worst_gate = max(worst_gate, dn5_ns - copy_gate_ns)
let up4_s = -1
meas tran up4_s trig v(up4) val=half rise=1 td=10.5n targ v(b4) val=0.66 rise=1 td=10.5n
let dn4_s = -1
meas tran dn4_s trig v(dn4) val=half rise=1 td=30.5n targ v(b4) val=0.54 fall=1 td=30.5n
let up4_ns = up4_s * 1e9
if up4_s <= 0
  let valid = 0
end
echo "up4_ns = $&up4_ns"
let worst = max(worst, up4_ns - copy_ns)
let worst_gate = max(worst_gate, up4_ns - copy_gate_ns)
let dn4_ns = dn4_s * 1e9
if dn4_s <= 0
  let valid = 0
end
echo "dn4_ns = $&dn4_ns"
let worst = max(worst, dn4_ns - copy_ns)
let worst_gate = max(worst_gate, dn4_ns - copy_gate_ns)
let up3_s = -1
meas tran up3_s trig v(up3) val=half rise=1 td=12.5n targ v(b3) val=0.66 rise=1 td=12.5n
let dn3_s = -1
meas tran dn3_s trig v(dn3) val=half rise=1 td=32.5n targ v(b3) val=0.54 fall=1 td=32.5n
let up3_ns = up3_s * 1e9
if up3_s <= 0
  let valid = 0
end
echo "up3_ns = $&up3_ns"
let worst = max(worst, up3_ns - copy_ns)
let worst_gate = max(worst_gate, up3_ns - copy_gate_ns)
let dn3_ns = dn3_s * 1e9
if dn3_s <= 0
  let valid = 0
end
echo "dn3_ns = $&dn3_ns"
let worst = max(worst, dn3_ns - copy_ns)
let worst_gate = max(worst_gate, dn3_ns - copy_gate_ns)
let up2_s = -1
meas tran up2_s trig v(up2) val=half rise=1 td=14.5n targ v(b2) val=0.66 rise=1 td=14.5n
let dn2_s = -1
meas tran dn2_s trig v(dn2) val=half rise=1 td=34.5n targ v(b2) val=0.54 fall=1 td=34.5n
let up2_ns = up2_s * 1e9
if up2_s <= 0
  let valid = 0
end
echo "up2_ns = $&up2_ns"
let worst = max(worst, up2_ns - copy_ns)
let worst_gate = max(worst_gate, up2_ns - copy_gate_ns)
let dn2_ns = dn2_s * 1e9
if dn2_s <= 0
  let valid = 0
end
echo "dn2_ns = $&dn2_ns"
let worst = max(worst, dn2_ns - copy_ns)
let worst_gate = max(worst_gate, dn2_ns - copy_gate_ns)
let up1_s = -1
meas tran up1_s trig v(up1) val=half rise=1 td=16.5n targ v(b1) val=0.66 rise=1 td=16.5n
let dn1_s = -1
meas tran dn1_s trig v(dn1) val=half rise=1 td=36.5n targ v(b1) val=0.54 fall=1 td=36.5n
let up1_ns = up1_s * 1e9
if up1_s <= 0
  let valid = 0
end
echo "up1_ns = $&up1_ns"
let worst = max(worst, up1_ns - copy_ns)
let worst_gate = max(worst_gate, up1_ns - copy_gate_ns)
let dn1_ns = dn1_s * 1e9
if dn1_s <= 0
  let valid = 0
end
echo "dn1_ns = $&dn1_ns"
let worst = max(worst, dn1_ns - copy_ns)
let worst_gate = max(worst_gate, dn1_ns - copy_gate_ns)
let up0_s = -1
meas tran up0_s trig v(up0) val=half rise=1 td=18.5n targ v(b0) val=0.66 rise=1 td=18.5n
let dn0_s = -1
meas tran dn0_s trig v(dn0) val=half rise=1 td=38.5n targ v(b0) val=0.54 fall=1 td=38.5n
let up0_ns = up0_s * 1e9
if up0_s <= 0
  let valid = 0
end
echo "up0_ns = $&up0_ns"
let worst = max(worst, up0_ns - copy_ns)
let worst_gate = max(worst_gate, up0_ns - copy_gate_ns)
let dn0_ns = dn0_s * 1e9
if dn0_s <= 0
  let valid = 0
end
echo "dn0_ns = $&dn0_ns"
let worst = max(worst, dn0_ns - copy_ns)
let worst_gate = max(worst_gate, dn0_ns - copy_gate_ns)

echo "after_margin_gate_ns = $&worst_gate"
* a measure that found nothing leaves its -1, and then no figure is printed
if valid = 1
  echo "switch_turn_on = $&worst"
else
  echo "error: a delay was not measured"
end
.endc
.end

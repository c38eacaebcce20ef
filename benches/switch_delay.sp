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

* the clock generator's copy of the bit driver, as sar_clockgen holds it, with the driver gates of its
* file: the request discharges the replica until 41 ns, the decision sets the latch at 42 ns
.include $ROOT/cells/sar_clockgen.spice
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
xgo_n go_n 0 0 vdd vdd go sky130_fd_sc_hd__inv_1
xgate request 0 0 vdd vdd gate_copy sky130_fd_sc_hd__buf_1
xgmcopy margin 0 pon_copy 0 gm_copy vdd 0 sar_clockgen_nor4 n=1
xmoffcopy gm_copy moff_copy vdd 0 sar_clockgen_inv n=1
xgpcopy moff_copy go gp_copy vdd 0 sar_clockgen_nand2 n=1
xponcopy gp_copy pon_copy vdd 0 sar_clockgen_inv n=1
xgnbcopy moff_copy go gnb_copy vdd 0 sar_clockgen_nand2 n=1
xgncopy gnb_copy gn_copy vdd 0 sar_clockgen_inv n=1
xpgate vref_copy gp_copy vref_copy vref_copy sky130_fd_pr__pfet_01v8_lvt w=7.9 l=0.35 nf=2 ad=2.291 as=2.291 pd=16.96 ps=16.96
xngate 0 gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmgate 0 gm_copy 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
cwgpcopy gp_copy 0 2.4f
cwgmcopy gm_copy 0 2.4f
cwgncopy gn_copy 0 2.2f
xrcopy vref vref_copy 0 sky130_fd_pr__res_high_po w=1.41 l=1
xccopy 0 vref_copy 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 m=22
xpsw2 source gp_copy vref_copy vref_copy sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnpre2 source gp_copy discharge 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpre3 discharge gate_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs2_0 source 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs2_1 source 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs2_2 source 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xnsw sink gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs1_0 sink 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs1_1 sink 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs1_2 sink 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xpsense settled source vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xnsense settled source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.save v(vdd) v(decided) v(margin) v(gp_copy) v(source)
.save v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.save v(up9) v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0)
.save v(dn9) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)

.control
tran 20p 45n
let valid = 1
let supply = v(vdd)
let half = supply[0] / 2

* the copy: from the decision and from the margin gate's output to the source 10% up, and its vref
* switch alone from its gate to the same point
let source_mark = 0.12
let copy_s = -1
meas tran copy_s trig v(decided) val=half rise=1 td=41n targ v(source) val=source_mark rise=1 td=41n
let copy_gate_s = -1
meas tran copy_gate_s trig v(margin) val=half rise=1 td=41n targ v(source) val=source_mark rise=1 td=41n
let copy_vref_s = -1
meas tran copy_vref_s trig v(gp_copy) val=half fall=1 td=41n targ v(source) val=source_mark rise=1 td=41n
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

* each bit from its pin to 10% of its 0.6 V step, toward VREF on UP and toward VSS on DN; bit k's
* UP rises at 1 + 2 (9 - k) ns and its DN 20 ns later
let worst = -1
let worst_gate = -1
foreach bit 9 8 7 6 5 4 3 2 1 0
  let after_up = (0.5 + 2 * (9 - $bit)) * 1e-9
  let after_dn = after_up + 20e-9
  let up_s = -1
  meas tran up_s trig v(up$bit) val=half rise=1 td=$&after_up targ v(b$bit) val=0.66 rise=1 td=$&after_up
  let dn_s = -1
  meas tran dn_s trig v(dn$bit) val=half rise=1 td=$&after_dn targ v(b$bit) val=0.54 fall=1 td=$&after_dn
  if up_s <= 0 | dn_s <= 0
    let valid = 0
  end
  let up_ns = up_s * 1e9
  let dn_ns = dn_s * 1e9
  echo "up{$bit}_ns = $&up_ns"
  echo "dn{$bit}_ns = $&dn_ns"
  let worst = max(worst, max(up_ns, dn_ns) - copy_ns)
  let worst_gate = max(worst_gate, max(up_ns, dn_ns) - copy_gate_ns)
end

echo "after_margin_gate_ns = $&worst_gate"
* a measure that found nothing leaves its -1, and then no figure is printed
if valid = 1
  echo "switch_turn_on = $&worst"
else
  echo "error: a delay was not measured"
end
.endc
.end

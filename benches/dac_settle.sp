DAC settling of the 96C and 64C steps, both sides, after the two largest bits have been decided
* Both sides switch at once through the shared 20 ohm of VREF and VCM, and every other bit's
* switches load the top plates as in a conversion: B9 and B8 sit at VREF and VSS before the
* 96C bit (B7) moves from VCM, so its step is the converter's fourth comparison, and B6 then moves
* the other way, as at the fifth. The figures are the times to 0.5 LSB of the differential.

VDD vdd 0 {vdd}

* references through 20 ohm
VREF vref_source 0 1.2
RREF vref_source vref 20
VCM vcm_source 0 0.6
RCM vcm_source vcm 20

* top plates sampled at 0.6 V, then left floating
VIN in_source 0 0.6
RINP in_source vinp 50
RINN in_source vinn 50
VCLKS clks_source 0 PWL(0 0 1n 0 1.2n {vdd} 20n {vdd} 20.2n 0)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
* the core's estimated wires between blocks not yet drawn (cells/sar_adc_core.spice): TOP to the
* sampler and comparator, and each bit line from its switch to the array
CWTOPP topp 0 20f
CWTOPN topn 0 20f
CWBP9 p_b9 0 4f
CWBP8 p_b8 0 4f
CWBP7 p_b7 0 4f
CWBP6 p_b6 0 4f
CWBP5 p_b5 0 4f
CWBP4 p_b4 0 4f
CWBP3 p_b3 0 4f
CWBP2 p_b2 0 4f
CWBP1 p_b1 0 4f
CWBP0 p_b0 0 4f
CWBN9 n_b9 0 4f
CWBN8 n_b8 0 4f
CWBN7 n_b7 0 4f
CWBN6 n_b6 0 4f
CWBN5 n_b5 0 4f
CWBN4 n_b4 0 4f
CWBN3 n_b3 0 4f
CWBN2 n_b2 0 4f
CWBN1 n_b1 0 4f
CWBN0 n_b0 0 4f

xsample_p vinp topp clks vdd 0 sar_bootstrap
xsample_n vinn topn clks vdd 0 sar_bootstrap

* arrays with their termination units at vcm
xdac_p topp p_b9 p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 vcm 0 sar_cdac
xdac_n topn n_b9 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 vcm 0 sar_cdac

* comparator load, held in reset
xclkc low 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xcompare topp topn clkc outp outn valid vdd 0 sar_comparator

* B9 up and B8 down at 22 ns, B7 up at 30 ns (96C), B6 down at 45 ns (64C); the n side mirrors
VLOW low 0 0
VUP9 p_up9_source 0 PWL(0 0 22n 0 22.1n {vdd})
VUP8 p_dn8_source 0 PWL(0 0 22n 0 22.1n {vdd})
VUP7 p_up7_source 0 PWL(0 0 30n 0 30.1n {vdd})
VUP6 p_dn6_source 0 PWL(0 0 45n 0 45.1n {vdd})
VP_DN9 p_dn9_source 0 0
VP_UP8 p_up8_source 0 0
VP_DN7 p_dn7_source 0 0
VP_UP6 p_up6_source 0 0
VN_DN9 n_dn9_source 0 PWL(0 0 22n 0 22.1n {vdd})
VN_UP8 n_up8_source 0 PWL(0 0 22n 0 22.1n {vdd})
VN_DN7 n_dn7_source 0 PWL(0 0 30n 0 30.1n {vdd})
VN_UP6 n_up6_source 0 PWL(0 0 45n 0 45.1n {vdd})
VN_UP9 n_up9_source 0 0
VN_DN8 n_dn8_source 0 0
VN_UP7 n_up7_source 0 0
VN_DN6 n_dn6_source 0 0
xp_up9 p_up9_source 0 0 vdd vdd p_up9 sky130_fd_sc_hd__buf_2
xp_up8 p_up8_source 0 0 vdd vdd p_up8 sky130_fd_sc_hd__buf_2
xp_up7 p_up7_source 0 0 vdd vdd p_up7 sky130_fd_sc_hd__buf_2
xp_up6 p_up6_source 0 0 vdd vdd p_up6 sky130_fd_sc_hd__buf_2
xp_up5 low 0 0 vdd vdd p_up5 sky130_fd_sc_hd__buf_2
xp_up4 low 0 0 vdd vdd p_up4 sky130_fd_sc_hd__buf_2
xp_up3 low 0 0 vdd vdd p_up3 sky130_fd_sc_hd__buf_2
xp_up2 low 0 0 vdd vdd p_up2 sky130_fd_sc_hd__buf_2
xp_up1 low 0 0 vdd vdd p_up1 sky130_fd_sc_hd__buf_2
xp_up0 low 0 0 vdd vdd p_up0 sky130_fd_sc_hd__buf_2
xp_dn9 p_dn9_source 0 0 vdd vdd p_dn9 sky130_fd_sc_hd__buf_2
xp_dn8 p_dn8_source 0 0 vdd vdd p_dn8 sky130_fd_sc_hd__buf_2
xp_dn7 p_dn7_source 0 0 vdd vdd p_dn7 sky130_fd_sc_hd__buf_2
xp_dn6 p_dn6_source 0 0 vdd vdd p_dn6 sky130_fd_sc_hd__buf_2
xp_dn5 low 0 0 vdd vdd p_dn5 sky130_fd_sc_hd__buf_2
xp_dn4 low 0 0 vdd vdd p_dn4 sky130_fd_sc_hd__buf_2
xp_dn3 low 0 0 vdd vdd p_dn3 sky130_fd_sc_hd__buf_2
xp_dn2 low 0 0 vdd vdd p_dn2 sky130_fd_sc_hd__buf_2
xp_dn1 low 0 0 vdd vdd p_dn1 sky130_fd_sc_hd__buf_2
xp_dn0 low 0 0 vdd vdd p_dn0 sky130_fd_sc_hd__buf_2
xn_up9 n_up9_source 0 0 vdd vdd n_up9 sky130_fd_sc_hd__buf_2
xn_up8 n_up8_source 0 0 vdd vdd n_up8 sky130_fd_sc_hd__buf_2
xn_up7 n_up7_source 0 0 vdd vdd n_up7 sky130_fd_sc_hd__buf_2
xn_up6 n_up6_source 0 0 vdd vdd n_up6 sky130_fd_sc_hd__buf_2
xn_up5 low 0 0 vdd vdd n_up5 sky130_fd_sc_hd__buf_2
xn_up4 low 0 0 vdd vdd n_up4 sky130_fd_sc_hd__buf_2
xn_up3 low 0 0 vdd vdd n_up3 sky130_fd_sc_hd__buf_2
xn_up2 low 0 0 vdd vdd n_up2 sky130_fd_sc_hd__buf_2
xn_up1 low 0 0 vdd vdd n_up1 sky130_fd_sc_hd__buf_2
xn_up0 low 0 0 vdd vdd n_up0 sky130_fd_sc_hd__buf_2
xn_dn9 n_dn9_source 0 0 vdd vdd n_dn9 sky130_fd_sc_hd__buf_2
xn_dn8 n_dn8_source 0 0 vdd vdd n_dn8 sky130_fd_sc_hd__buf_2
xn_dn7 n_dn7_source 0 0 vdd vdd n_dn7 sky130_fd_sc_hd__buf_2
xn_dn6 n_dn6_source 0 0 vdd vdd n_dn6 sky130_fd_sc_hd__buf_2
xn_dn5 low 0 0 vdd vdd n_dn5 sky130_fd_sc_hd__buf_2
xn_dn4 low 0 0 vdd vdd n_dn4 sky130_fd_sc_hd__buf_2
xn_dn3 low 0 0 vdd vdd n_dn3 sky130_fd_sc_hd__buf_2
xn_dn2 low 0 0 vdd vdd n_dn2 sky130_fd_sc_hd__buf_2
xn_dn1 low 0 0 vdd vdd n_dn1 sky130_fd_sc_hd__buf_2
xn_dn0 low 0 0 vdd vdd n_dn0 sky130_fd_sc_hd__buf_2
xswitch_p p_b9 p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_up9 p_up8 p_up7 p_up6 p_up5 p_up4 p_up3 p_up2 p_up1 p_up0 p_dn9 p_dn8 p_dn7 p_dn6 p_dn5 p_dn4 p_dn3 p_dn2 p_dn1 p_dn0 vref vcm vdd 0 sar_dac_switches
xswitch_n n_b9 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_up9 n_up8 n_up7 n_up6 n_up5 n_up4 n_up3 n_up2 n_up1 n_up0 n_dn9 n_dn8 n_dn7 n_dn6 n_dn5 n_dn4 n_dn3 n_dn2 n_dn1 n_dn0 vref vcm vdd 0 sar_dac_switches

* a 1.17 mV band on a 220 mV step needs tight tolerances
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save v(vdd) v(topp) v(topn) v(p_up7) v(p_dn6)
* steps up to 20 ps: a 5 ps bound moved settle_ns by 0.2 ps in three times the CPU time
tran 5p 60n 0 20p
let half = v(vdd)[0] / 2
let band = 2.4 / 1024 / 2
let top = v(topp) - v(topn)

let step7_time = -1
let step6_time = -1
* the top plates' differential can be of either sign, so the unset mark is out of its range
let final7 = 99
let final6 = 99
let settled7 = -1
let settled6 = -1
meas tran step7_time when v(p_up7)=$&half rise=1 from=29n to=35n
meas tran step6_time when v(p_dn6)=$&half rise=1 from=44n to=50n
meas tran final7 avg top from=43n to=44.5n
meas tran final6 avg top from=58n to=59.5n
let error7 = abs(top - final7)
let error6 = abs(top - final6)
meas tran settled7 when error7=$&band cross=last from=30n to=44.5n
meas tran settled6 when error6=$&band cross=last from=45n to=59.5n

if step7_time < 0 or step6_time < 0 or final7 = 99 or final6 = 99 or settled7 < 0 or settled6 < 0
  echo "error: a dac_settle measurement failed"
else
  let settle_ns = (settled7 - step7_time) * 1e9
  let settle_64c_ns = (settled6 - step6_time) * 1e9
  echo "settle_ns = $&settle_ns"
  echo "settle_64c_ns = $&settle_64c_ns"
end
.endc
.end

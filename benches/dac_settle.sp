DAC settling of the 96C bit to VREF and to VSS, one side

VDD vdd 0 {vdd}

* references through 20 ohm
VREF vref_source 0 1.2
RREF vref_source vref 20
VCM vcm_source 0 0.6
RCM vcm_source vcm 20

* top plate sampled at 0.6 V, then left floating
VIN in_source 0 0.6
RIN in_source vin 50
VCLKS clks_source 0 PWL(0 0 1n 0 1.2n {vdd} 20n {vdd} 20.2n 0)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
xsample vin top clks vdd 0 sar_bootstrap

* array with its termination unit at vcm
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vcm 0 sar_cdac

* comparator load, held in reset with its other input at vcm
xclkc low 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xcompare top vcm clkc outp outn valid vdd 0 sar_comparator

* B7 to VREF at 25 ns, back to VCM at 40 ns, to VSS at 55 ns
VUP up_source 0 PWL(0 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0)
VDN dn_source 0 PWL(0 0 55n 0 55.1n {vdd})
VLOW low 0 0
xup7 up_source 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xdn7 dn_source 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xup9 low 0 0 vdd vdd up9 sky130_fd_sc_hd__buf_2
xup8 low 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xup6 low 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_2
xup5 low 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_2
xup4 low 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_2
xup3 low 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_2
xup2 low 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_2
xup1 low 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_2
xup0 low 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_2
xdn9 low 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_2
xdn8 low 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xdn6 low 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xdn5 low 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xdn4 low 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xdn3 low 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xdn2 low 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xdn1 low 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xdn0 low 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
xswitch b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vcm vdd 0 sar_dac_switches

* a 0.59 mV band on a 110 mV step needs tight tolerances
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save v(vdd) v(top) v(up7) v(dn7) v(b7)
tran 5p 70n
let half = v(vdd)[0] / 2
let band = 2.4 / 1024 / 4

let up_time = -1
let dn_time = -1
let ref_final = -1
let vss_final = -1
let ref_settled = -1
let vss_settled = -1
meas tran up_time when v(up7)=$&half rise=1 from=24n to=30n
meas tran dn_time when v(dn7)=$&half rise=1 from=54n to=60n
meas tran ref_final avg v(top) from=38n to=39.5n
meas tran vss_final avg v(top) from=68n to=69.5n
let ref_error = abs(v(top) - ref_final)
let vss_error = abs(v(top) - vss_final)
meas tran ref_settled when ref_error=$&band cross=last from=25n to=39.5n
meas tran vss_settled when vss_error=$&band cross=last from=55n to=69.5n

if up_time < 0 or dn_time < 0 or ref_final < 0 or vss_final < 0 or ref_settled < 0 or vss_settled < 0
  echo "error: a dac_settle measurement failed"
else
  let settle_vref_ns = (ref_settled - up_time) * 1e9
  let settle_vss_ns = (vss_settled - dn_time) * 1e9
  let settle_ns = settle_vref_ns
  if settle_vss_ns > settle_ns
    let settle_ns = settle_vss_ns
  end
  echo "settle_vref_ns = $&settle_vref_ns"
  echo "settle_vss_ns = $&settle_vss_ns"
  echo "settle_ns = $&settle_ns"
end
.endc
.end

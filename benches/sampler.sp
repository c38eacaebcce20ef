Sampled-value error after a full-scale step tracked for 25 ns
.param low=0.03 high=1.17

* references, clock, sampling switches and comparator load of one front end
.subckt tracking_core inp_source inn_source clks_source topp topn vref vcm vdd
RINP inp_source vinp 50
RINN inn_source vinn 50

VREF vref_source 0 1.2
RREF vref_source vref 20
VCM vcm_source 0 0.6
RCM vcm_source vcm 20

xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
xsample_p vinp topp clks vdd 0 sar_bootstrap
xsample_n vinn topn clks vdd 0 sar_bootstrap

* comparator held in reset
VLOW low 0 0
xclkc low 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xcompare topp topn clkc outp outn valid vdd 0 sar_comparator
* the core's estimated wire of TOP to the sampler and comparator (cells/sar_adc_core.spice)
CWTOPP topp 0 20f
CWTOPN topn 0 20f
.ends tracking_core

* front end with its bottom plates held at vcm by the dac switches
.subckt switched_front inp_source inn_source clks_source vdd
xcore inp_source inn_source clks_source topp topn vref vcm vdd tracking_core

* the core's estimated wire of each bit line from its switch to the array (cells/sar_adc_core.spice)
CWBP9 bp9 0 4f
CWBP8 bp8 0 4f
CWBP7 bp7 0 4f
CWBP6 bp6 0 4f
CWBP5 bp5 0 4f
CWBP4 bp4 0 4f
CWBP3 bp3 0 4f
CWBP2 bp2 0 4f
CWBP1 bp1 0 4f
CWBP0 bp0 0 4f
CWBN9 bn9 0 4f
CWBN8 bn8 0 4f
CWBN7 bn7 0 4f
CWBN6 bn6 0 4f
CWBN5 bn5 0 4f
CWBN4 bn4 0 4f
CWBN3 bn3 0 4f
CWBN2 bn2 0 4f
CWBN1 bn1 0 4f
CWBN0 bn0 0 4f

xdac_p topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm 0 sar_cdac
xdac_n topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 sar_cdac

* bit controls held low
VLOW low 0 0
xup9 low 0 0 vdd vdd up9 sky130_fd_sc_hd__buf_2
xup8 low 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xup7 low 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xup6 low 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_2
xup5 low 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_2
xup4 low 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_2
xup3 low 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_2
xup2 low 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_2
xup1 low 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_2
xup0 low 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_2
xdn9 low 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_2
xdn8 low 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xdn7 low 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xdn6 low 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xdn5 low 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xdn4 low 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xdn3 low 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xdn2 low 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xdn1 low 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xdn0 low 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
xswitch_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vcm vdd 0 sar_dac_switches
xswitch_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 vref vcm vdd 0 sar_dac_switches
.ends switched_front

* the same front end with its bottom plates tied to vcm
.subckt direct_front inp_source inn_source clks_source vdd
xcore inp_source inn_source clks_source topp topn vref vcm vdd tracking_core
xdac_p topp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar_cdac
xdac_n topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar_cdac
.ends direct_front

VDD vdd 0 {vdd}

* -95% of full scale is held first, then the input steps to +95% at the second CLKS rising edge
VCLKS clks_source 0 PWL(0 0 2n 0 2.2n {vdd} 27n {vdd} 27.2n 0 40n 0 40.2n {vdd} 65n {vdd} 65.2n 0)
VSTEPP step_inp 0 PWL(0 {low} 40n {low} 41n {high})
VSTEPN step_inn 0 PWL(0 {high} 40n {high} 41n {low})
xstep step_inp step_inn clks_source vdd switched_front

* input at its final value throughout, so its held value is the ideal one
VFINALP final_inp 0 {high}
VFINALN final_inn 0 {low}
xfinal final_inp final_inn clks_source vdd switched_front

* stepped like xstep, without the vcm switches
xdirect step_inp step_inn clks_source vdd direct_front

* sub-mV differences between the copies need tight tolerances
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save v(vdd) v(xstep.topp) v(xstep.topn) v(xfinal.topp) v(xfinal.topn) v(xdirect.topp) v(xdirect.topn)
save v(xfinal.xcore.clks)
* steps up to 100 ps: a 10 ps bound gave the same figures in 2.6 times the CPU time
tran 10p 70n 0 100p

let half = v(vdd)[0] / 2
let lsb = 2.4 / 1024
let step_diff = v(xstep.topp) - v(xstep.topn)
let final_diff = v(xfinal.topp) - v(xfinal.topn)
let direct_diff = v(xdirect.topp) - v(xdirect.topn)
let step_error = abs(step_diff - final_diff)
let direct_error = abs(direct_diff - final_diff)

* held values
let hold_edge = -1
let step_held = -10
let final_held = -10
meas tran hold_edge when v(xfinal.xcore.clks)=$&half fall=1 from=60n to=67n
let hold_start = 67e-9
if hold_edge > 0
  let hold_start = hold_edge + 1.5e-9
end
meas tran step_held avg step_diff from=$&hold_start to=69.5n
meas tran final_held avg final_diff from=$&hold_start to=69.5n

* time constants from the decay of each stepped copy against xfinal
let step_early = -1
let step_late = -1
let direct_early = -1
let direct_late = -1
meas tran step_early find step_error at=50n
meas tran step_late find step_error at=56n
meas tran direct_early find direct_error at=50n
meas tran direct_late find direct_error at=56n

* the vcm share is the part of the time constant that xdirect lacks. It is taken this way
* because device probes such as @m.xfinal...[gds] work only with --schematic.
if hold_edge < 0 or step_held < -5 or final_held < -5 or step_late <= 0 or direct_late <= 0 or step_early <= step_late or direct_early <= direct_late
  echo "error: a sampler measurement failed"
else
  let error_lsb = abs(step_held - final_held) / lsb
  let tau_ps = 6000 / ln(step_early / step_late)
  let tau_direct_ps = 6000 / ln(direct_early / direct_late)
  let vcm_share = 1 - tau_direct_ps / tau_ps
  echo "error_lsb = $&error_lsb"
  echo "tau_ps = $&tau_ps"
  echo "tau_direct_ps = $&tau_direct_ps"
  echo "vcm_share = $&vcm_share"
end
.endc
.end

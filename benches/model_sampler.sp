Tracking time constant and pedestal of one side across the input range, for the real-number model
* A step, centred on the level of each run, is tracked from t_step until CLKS falls at t_fall,
* after which the top plate holds its sample.

.param vcm=0.6 vref=1.2 step=10m t_step=3n t_fall=25n

* the arrays come first, so that their mismatch draws are the same in every deck
xdac_p top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vcm 0 sar_cdac

VDD vdd 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref 20
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 20

* the level, altered for each run, and the step centred on it
VLEVEL level 0 dc {vcm}
VSTEP source level PWL(0 {-step/2} {t_step} {-step/2} {t_step+20p} {step/2})
RIN source vin 50
* gives the top plate its DC level at the operating point, in hold; afterwards 10 pA for each
* mV across it, which moves the held value by 5 nV in 2.5 ns
ROP top source 1e8

* hold at the operating point (bootstrap capacitor charged), tracking, then sampling
VCLKS clks_source 0 PWL(0 0 0.2n 0 0.3n {vdd} {t_fall} {vdd} {t_fall+0.1n} 0)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
* the core's estimated wires between blocks not yet drawn (cells/sar_adc_core.spice): TOP to the
* sampler and comparator
CWTOP top 0 20f

xsample vin top clks vdd 0 sar_bootstrap

* bottom plates held at VCM by the DAC switches, every UP and DN low
VLOW low 0 0
xswitch b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 low low low low low low low low low low low low low low low low low low low low vref vcm vdd 0 sar_dac_switches

* comparator load in reset, its other input at VCM
VOTHER other 0 {vcm}
xclkc low 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xcompare top other clkc outp outn valid vdd 0 sar_comparator

.control
set wr_singlescale
set wr_vecnames

alter vlevel dc = 0.03
tran 0.2n 28n
wrdata sampler_0.txt v(source) v(top) v(clks)

alter vlevel dc = 0.315
tran 0.2n 28n
wrdata sampler_1.txt v(source) v(top) v(clks)

alter vlevel dc = 0.6
tran 0.2n 28n
wrdata sampler_2.txt v(source) v(top) v(clks)

alter vlevel dc = 0.885
tran 0.2n 28n
wrdata sampler_3.txt v(source) v(top) v(clks)

alter vlevel dc = 1.17
tran 0.2n 28n
wrdata sampler_4.txt v(source) v(top) v(clks)
.endc
.end

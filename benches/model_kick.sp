Comparator reset kick left on the arrays' top plates, for the real-number model
* The top plates are sampled through the bootstrap switches at vcm +- input/2 until CLKS falls at
* t_fall, with every bit held at VCM by its switch bank. CLKC rises at t_clock and falls t_high later,
* as after a decision, and the deck is run once with each sign of the input.

.param vcm=0.6 vref=1.2 lsb=0.00234375 input=16 t_fall=0.5n t_clock=1n t_high=2n t_end=4.5n
* .control cannot read .param values, so the ones it needs are copied into vectors
.csparam vcm={vcm}
.csparam lsb={lsb}
.csparam input={input}
.csparam t_end={t_end}

* both arrays first and then the comparator, as in the core, so that a mismatch sample draws the
* same comparator as the converter's
xdac_p topp p_b9 p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 vcm 0 sar_cdac
xdac_n topn n_b9 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 vcm 0 sar_cdac
xdut topp topn clkc outp outn valid vdd 0 sar_comparator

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

VDD vdd 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref 20
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 20

* the input through 50 ohm; the 1 Gohm only gives the top plates a DC level for the operating point
VINP inp_source 0 {vcm + input * lsb / 2}
RINP inp_source vinp 50
ROPP topp inp_source 1e9
VINN inn_source 0 {vcm - input * lsb / 2}
RINN inn_source vinn 50
ROPN topn inn_source 1e9

* CLKS: hold at the operating point (bootstrap capacitors charged), tracking, then sampling
VCLKS clks_source 0 PWL(0 0 0.1n 0 0.2n {vdd} {t_fall} {vdd} {t_fall+0.1n} 0)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
xsample_p vinp topp clks vdd 0 sar_bootstrap
xsample_n vinn topn clks vdd 0 sar_bootstrap

* every bit at VCM: UP and DN held low through kit buffers
VLOW low 0 0
xlow low 0 0 vdd vdd held sky130_fd_sc_hd__buf_2
xswitch_p p_b9 p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 held held held held held held held held held held held held held held held held held held held held vref vcm vdd 0 sar_dac_switches
xswitch_n n_b9 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 held held held held held held held held held held held held held held held held held held held held vref vcm vdd 0 sar_dac_switches

* clock through a kit buffer, and the comparator's next stage as in benches/model_comparator.sp
vclock clocksource 0 pwl(0 0 {t_clock} 0 {t_clock + 100p} {vdd} {t_clock + t_high} {vdd} {t_clock + t_high + 100p} 0)
xdrive clocksource 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_2
xloadv valid 0 0 vdd vdd loadv sky130_fd_sc_hd__buf_2

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 10p $&t_end
wrdata kick_p.txt v(topp) v(topn) v(clkc) v(outp) v(outn)
let vp = vcm - input * lsb / 2
let vn = vcm + input * lsb / 2
alter vinp dc = vp
alter vinn dc = vn
tran 10p $&t_end
wrdata kick_n.txt v(topp) v(topn) v(clkc) v(outp) v(outn)
.endc
.end

Top-plate step over bottom-plate step of each side's array as built, for the real-number model
* The top plates are sampled at VCM when CLKS falls at t_fall. Every UP of side p then switches
* at t_p and every UP of side n at t_n, and each side must have settled before the next switch
* (t_n for side p, t_end for side n).

.param vcm=0.6 vref=1.2 t_fall=2.5n t_p=4.5n t_n=10.5n t_end=16.5n
* .control cannot read .param values, so the ones it needs are copied into vectors
.csparam t_end={t_end}

* the arrays come first, so that their mismatch draws are the same in every deck
xdac_p topp p_b9 p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 vcm 0 sar_cdac
xdac_n topn n_b9 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 vcm 0 sar_cdac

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

* a DC input at VCM on both sides through 50 ohm; the 1 Gohm only gives the top plates a DC
* level for the operating point, in hold (under 1 uV of drift in the 6 ns after a 0.58 V step)
VINP inp_source 0 {vcm}
RINP inp_source vinp 50
ROPP topp inp_source 1e9
VINN inn_source 0 {vcm}
RINN inn_source vinn 50
ROPN topn inn_source 1e9

* CLKS: hold at the operating point (bootstrap capacitors charged), tracking, then sampling
VCLKS clks_source 0 PWL(0 0 0.2n 0 0.3n {vdd} {t_fall} {vdd} {t_fall+0.1n} 0)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
xsample_p vinp topp clks vdd 0 sar_bootstrap
xsample_n vinn topn clks vdd 0 sar_bootstrap

* every UP of one side at once through kit buffers, DN held low
VUPP up_p_source 0 PWL(0 0 {t_p} 0 {t_p+0.1n} {vdd})
VUPN up_n_source 0 PWL(0 0 {t_n} 0 {t_n+0.1n} {vdd})
VLOW low 0 0
xp_up9 up_p_source 0 0 vdd vdd p_up9 sky130_fd_sc_hd__buf_2
xp_up8 up_p_source 0 0 vdd vdd p_up8 sky130_fd_sc_hd__buf_2
xp_up7 up_p_source 0 0 vdd vdd p_up7 sky130_fd_sc_hd__buf_2
xp_up6 up_p_source 0 0 vdd vdd p_up6 sky130_fd_sc_hd__buf_2
xp_up5 up_p_source 0 0 vdd vdd p_up5 sky130_fd_sc_hd__buf_2
xp_up4 up_p_source 0 0 vdd vdd p_up4 sky130_fd_sc_hd__buf_2
xp_up3 up_p_source 0 0 vdd vdd p_up3 sky130_fd_sc_hd__buf_2
xp_up2 up_p_source 0 0 vdd vdd p_up2 sky130_fd_sc_hd__buf_2
xp_up1 up_p_source 0 0 vdd vdd p_up1 sky130_fd_sc_hd__buf_2
xp_up0 up_p_source 0 0 vdd vdd p_up0 sky130_fd_sc_hd__buf_2
xp_dn9 low 0 0 vdd vdd p_dn9 sky130_fd_sc_hd__buf_2
xp_dn8 low 0 0 vdd vdd p_dn8 sky130_fd_sc_hd__buf_2
xp_dn7 low 0 0 vdd vdd p_dn7 sky130_fd_sc_hd__buf_2
xp_dn6 low 0 0 vdd vdd p_dn6 sky130_fd_sc_hd__buf_2
xp_dn5 low 0 0 vdd vdd p_dn5 sky130_fd_sc_hd__buf_2
xp_dn4 low 0 0 vdd vdd p_dn4 sky130_fd_sc_hd__buf_2
xp_dn3 low 0 0 vdd vdd p_dn3 sky130_fd_sc_hd__buf_2
xp_dn2 low 0 0 vdd vdd p_dn2 sky130_fd_sc_hd__buf_2
xp_dn1 low 0 0 vdd vdd p_dn1 sky130_fd_sc_hd__buf_2
xp_dn0 low 0 0 vdd vdd p_dn0 sky130_fd_sc_hd__buf_2
xswitch_p p_b9 p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_up9 p_up8 p_up7 p_up6 p_up5 p_up4 p_up3 p_up2 p_up1 p_up0 p_dn9 p_dn8 p_dn7 p_dn6 p_dn5 p_dn4 p_dn3 p_dn2 p_dn1 p_dn0 vref vcm vdd 0 sar_dac_switches
xn_up9 up_n_source 0 0 vdd vdd n_up9 sky130_fd_sc_hd__buf_2
xn_up8 up_n_source 0 0 vdd vdd n_up8 sky130_fd_sc_hd__buf_2
xn_up7 up_n_source 0 0 vdd vdd n_up7 sky130_fd_sc_hd__buf_2
xn_up6 up_n_source 0 0 vdd vdd n_up6 sky130_fd_sc_hd__buf_2
xn_up5 up_n_source 0 0 vdd vdd n_up5 sky130_fd_sc_hd__buf_2
xn_up4 up_n_source 0 0 vdd vdd n_up4 sky130_fd_sc_hd__buf_2
xn_up3 up_n_source 0 0 vdd vdd n_up3 sky130_fd_sc_hd__buf_2
xn_up2 up_n_source 0 0 vdd vdd n_up2 sky130_fd_sc_hd__buf_2
xn_up1 up_n_source 0 0 vdd vdd n_up1 sky130_fd_sc_hd__buf_2
xn_up0 up_n_source 0 0 vdd vdd n_up0 sky130_fd_sc_hd__buf_2
xn_dn9 low 0 0 vdd vdd n_dn9 sky130_fd_sc_hd__buf_2
xn_dn8 low 0 0 vdd vdd n_dn8 sky130_fd_sc_hd__buf_2
xn_dn7 low 0 0 vdd vdd n_dn7 sky130_fd_sc_hd__buf_2
xn_dn6 low 0 0 vdd vdd n_dn6 sky130_fd_sc_hd__buf_2
xn_dn5 low 0 0 vdd vdd n_dn5 sky130_fd_sc_hd__buf_2
xn_dn4 low 0 0 vdd vdd n_dn4 sky130_fd_sc_hd__buf_2
xn_dn3 low 0 0 vdd vdd n_dn3 sky130_fd_sc_hd__buf_2
xn_dn2 low 0 0 vdd vdd n_dn2 sky130_fd_sc_hd__buf_2
xn_dn1 low 0 0 vdd vdd n_dn1 sky130_fd_sc_hd__buf_2
xn_dn0 low 0 0 vdd vdd n_dn0 sky130_fd_sc_hd__buf_2
xswitch_n n_b9 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_up9 n_up8 n_up7 n_up6 n_up5 n_up4 n_up3 n_up2 n_up1 n_up0 n_dn9 n_dn8 n_dn7 n_dn6 n_dn5 n_dn4 n_dn3 n_dn2 n_dn1 n_dn0 vref vcm vdd 0 sar_dac_switches

* comparator held in reset, with its output buffers as in the core
xclkc low 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xcompare topp topn clkc outp_raw outn_raw valid_raw vdd 0 sar_comparator
xoutp outp_raw 0 0 vdd vdd outp sky130_fd_sc_hd__buf_2
xoutn outn_raw 0 0 vdd vdd outn sky130_fd_sc_hd__buf_2
xvalid valid_raw 0 0 vdd vdd valid sky130_fd_sc_hd__buf_2

* tight absolute tolerances for uV on the top plates; reltol=1e-5 gave the same gain to 1e-8
* at twice the time
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&t_end
wrdata charge_sharing.txt v(clks) v(topp) v(topn) v(p_b9) v(p_b0) v(n_b9) v(n_b0) v(up_p_source) v(up_n_source)
.endc
.end

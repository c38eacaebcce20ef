Whole converter on a zero input at a common mode near the supply, where comparisons time out
* Both sides sample the same level, 0.3 V below the supply, where the comparator's pmos pair is
* nearly off, so comparisons end at the timeout. Each timed-out bit switches from STEP, later than
* a decided bit, and the top plates' residue at the next comparison shows the settling window
* after a timeout (figures from benches/timeout_residue_post.py). The run is kept apart from clock_timeout, whose sweep needs a
* 10 ps step, because the two in one deck took over 7 CPU minutes a corner.
.include $ROOT/cells/sar_adc_core.spice
.include $ROOT/build/logic/sar_logic_cosim.spice

VDD vdd 0 {vdd}

* zero differential input through 50 ohm
VIN in_source 0 {vdd - 0.3}
RINP in_source vinp 50
RINN in_source vinn 50

* references through 20 ohm
VREF vref_source 0 1.2
RREF vref_source vref 20
VCM vcm_source 0 0.6
RCM vcm_source vcm 20

* bootstrap charged while CLKS is low, sampled from 3 ns to 15 ns, read out when CLKS rises at 105 ns
VCLKS clks_source 0 PWL(0 0 3n 0 3.2n {vdd} 15n {vdd} 15.2n 0 105n 0 105.2n {vdd})
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
VRST rst_source 0 PWL(0 0 2n 0 2.2n {vdd})
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

xcore vinp vinn vref vcm clks rst_n last up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 step valid outp outn vdd vdd vdd vdd 0 sar_adc_core
xlogic clks rst_n step valid outp outn up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done last vdd 0 sar_logic_cosim

* the converter decks' largest step, which the comparator's regeneration needs
.tran 20p 110n 0 50p
.options klu
.control
* ngspice lowers the case of the d_cosim file name, so the compiled logic is linked in under a lower-case one
shell ln -sf $ROOT/build/logic/sar_logic_cosim.vvp sar_logic_cosim.vvp
save v(vdd) v(clks) v(done) v(step) v(valid) v(xcore.clkc) v(xcore.topp) v(xcore.topn) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(up9) v(dn9) v(up8) v(dn8) v(up7) v(dn7) v(up6) v(dn6) v(up5) v(dn5) v(up4) v(dn4) v(up3) v(dn3) v(up2) v(dn2) v(up1) v(dn1) v(up0) v(dn0)
run
let half = mean(v(vdd)) / 2
let code = (v(d9) gt half) * 512 + (v(d8) gt half) * 256 + (v(d7) gt half) * 128 + (v(d6) gt half) * 64 + (v(d5) gt half) * 32 + (v(d4) gt half) * 16 + (v(d3) gt half) * 8 + (v(d2) gt half) * 4 + (v(d1) gt half) * 2 + (v(d0) gt half) * 1
let switches = (v(up9) gt half) * 524288 + (v(up8) gt half) * 262144 + (v(up7) gt half) * 131072 + (v(up6) gt half) * 65536 + (v(up5) gt half) * 32768 + (v(up4) gt half) * 16384 + (v(up3) gt half) * 8192 + (v(up2) gt half) * 4096 + (v(up1) gt half) * 2048 + (v(up0) gt half) * 1024 + (v(dn9) gt half) * 512 + (v(dn8) gt half) * 256 + (v(dn7) gt half) * 128 + (v(dn6) gt half) * 64 + (v(dn5) gt half) * 32 + (v(dn4) gt half) * 16 + (v(dn3) gt half) * 8 + (v(dn2) gt half) * 4 + (v(dn1) gt half) * 2 + (v(dn0) gt half) * 1
let top = v(xcore.topp) - v(xcore.topn)
wrdata timeout_residue.txt v(vdd) v(clks) v(done) v(step) v(valid) v(xcore.clkc) code switches top
.endc
.end

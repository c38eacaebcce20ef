Comparator and clock generator with the decision time swept across the timeout
* The comparator's input common mode ramps slowly up towards the supply, so that its pmos pair
* carries ever less current and each decision comes later than the one before, until the timeout
* ends the comparisons. The ramp is set from the supply, so that it crosses the timeout at every
* corner, and the loop runs free with DONE low. Each comparison must end in exactly one STEP,
* given only once VALID is low, with no VALID pulse after it (figures from benches/timeout_post.py).
* Two copies decide opposite ways, so both outputs of the comparator are driven through the race,
* and the second ramp lags the first by half a comparison's step in common mode.

.param ramp_start=5n ramp_end=115n

.subckt loop vdd vref params: dv=1m lag=0
* common mode from 0.9 V to 0.3 V below the supply, about 15 mV a comparison, so that the sweep
* reaches the timeout also at ff with a 1.62 V supply, where the pair is fastest against it
vinp inp 0 pwl(0 {vdd - 0.9 + dv / 2} {ramp_start + lag} {vdd - 0.9 + dv / 2} {ramp_end + lag} {vdd - 0.3 + dv / 2})
vinn inn 0 pwl(0 {vdd - 0.9 - dv / 2} {ramp_start + lag} {vdd - 0.9 - dv / 2} {ramp_end + lag} {vdd - 0.3 - dv / 2})
vlow low 0 0
* CLKS falls at 5 ns and stays low, reset released before it
vclks clks_source 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
vrst rst_source 0 pwl(0 0 2n 0 2.2n {vdd})
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xcompare inp inn clkc outp outn valid vdd 0 sar_comparator
xclock clks valid low rst_n vref clkc step vdd 0 sar_clockgen
* the logic's input gates as loads
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__inv_1
xloadv valid 0 0 vdd vdd loadv sky130_fd_sc_hd__inv_1
xloads step 0 0 vdd vdd loads sky130_fd_sc_hd__inv_1
.ends loop

VDD vdd 0 {vdd}
VREF vref_source 0 1.2
RREF vref_source vref 20

x1 vdd vref loop dv=1m lag=0
x2 vdd vref loop dv=-1m lag=1.35n

.tran 10p 120n
.control
save v(vdd) v(x1.clkc) v(x1.step) v(x1.valid) v(x2.clkc) v(x2.step) v(x2.valid)
run
wrdata clock_timeout.txt v(vdd) v(x1.clkc) v(x1.step) v(x1.valid) v(x2.clkc) v(x2.step) v(x2.valid)
.endc
.end

Start delay and timeout of sar_clockgen alone with no VALID, for the real-number model
.param vcm=0.6 vref=1.2

* the arrays, the comparator with its buffers and then the clock generator, in the core's order, so
* that a mismatch sample draws the same devices as the converter's; the arrays are shorted
xdac_p 0 0 0 0 0 0 0 0 0 0 0 0 0 sar_cdac
xdac_n 0 0 0 0 0 0 0 0 0 0 0 0 0 sar_cdac

* CLKC loaded by the comparator, as in the core, deciding on a 10 mV input; STEP by a logic input
VCP cinp 0 {vcm+5m}
VCN cinn 0 {vcm-5m}
xcompare cinp cinn clkc outp_raw outn_raw valid_raw vdd 0 sar_comparator
xoutp outp_raw 0 0 vdd vdd outp sky130_fd_sc_hd__buf_2
xoutn outn_raw 0 0 vdd vdd outn sky130_fd_sc_hd__buf_2
xvalid valid_raw 0 0 vdd vdd valid sky130_fd_sc_hd__buf_2
xclock clks low low rst_n vref clkc step vdd 0 sar_clockgen
xloads step 0 0 vdd vdd loads sky130_fd_sc_hd__inv_1

VDD vdd 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref 20

* CLKS falls at 1 ns and stays low; reset released, LAST and VALID low
VCLKS clks_source 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
VRST rst_n 0 {vdd}
VLOW low 0 0

.control
set wr_singlescale
set wr_vecnames
tran 20p 8n
wrdata clock.txt v(clks) v(clkc) v(step)
.endc
.end

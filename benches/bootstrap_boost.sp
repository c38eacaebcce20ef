Bootstrap switch gate drive while tracking a 1.2 V input

* input through the source's 50 ohm, clock from a kit buffer, the array as the load
vvdd vdd 0 {vdd}
vsource source 0 pwl(0 0 1n 0 2n 1.2)
rsource source vin 50
vclock clock 0 pulse(0 {vdd} 10n 200p 200p 25n 50n)
xclks clock 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
xdut vin vout clks vdd 0 sar_bootstrap
cload vout 0 5.9p

.control
save v(vdd) v(clks) v(xdut.gate) v(vin)
tran 10p 40n
wrdata boost_waves.txt v(vdd) v(clks) v(xdut.gate) v(vin)
.endc
.end

Bit and termination capacitance of both extracted arrays, for the real-number model
.param vcm=0.6

* the arrays come first, so that their mismatch draws are the same in every deck
xdac_p top_p p_b9 p_b8 p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_bt p_vss sar_cdac
xdac_n top_n n_b9 n_b8 n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_bt n_vss sar_cdac

* each top plate driven, every other port held at ground through its own ammeter
vtop_p top_p 0 dc {vcm} ac 1
vp_b9 p_b9 0 0
vp_b8 p_b8 0 0
vp_b7 p_b7 0 0
vp_b6 p_b6 0 0
vp_b5 p_b5 0 0
vp_b4 p_b4 0 0
vp_b3 p_b3 0 0
vp_b2 p_b2 0 0
vp_b1 p_b1 0 0
vp_b0 p_b0 0 0
vp_bt p_bt 0 0
vp_vss p_vss 0 0

vtop_n top_n 0 dc {vcm} ac 1
vn_b9 n_b9 0 0
vn_b8 n_b8 0 0
vn_b7 n_b7 0 0
vn_b6 n_b6 0 0
vn_b5 n_b5 0 0
vn_b4 n_b4 0 0
vn_b3 n_b3 0 0
vn_b2 n_b2 0 0
vn_b1 n_b1 0 0
vn_b0 n_b0 0 0
vn_bt n_bt 0 0
vn_vss n_vss 0 0

.control
set numdgt=12
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* capacitances in fF, printed as result_NAME for model/params.py
let result_c_p_b9 = 1e15 * abs(imag(i(vp_b9))) / omega
print result_c_p_b9
let result_c_p_b8 = 1e15 * abs(imag(i(vp_b8))) / omega
print result_c_p_b8
let result_c_p_b7 = 1e15 * abs(imag(i(vp_b7))) / omega
print result_c_p_b7
let result_c_p_b6 = 1e15 * abs(imag(i(vp_b6))) / omega
print result_c_p_b6
let result_c_p_b5 = 1e15 * abs(imag(i(vp_b5))) / omega
print result_c_p_b5
let result_c_p_b4 = 1e15 * abs(imag(i(vp_b4))) / omega
print result_c_p_b4
let result_c_p_b3 = 1e15 * abs(imag(i(vp_b3))) / omega
print result_c_p_b3
let result_c_p_b2 = 1e15 * abs(imag(i(vp_b2))) / omega
print result_c_p_b2
let result_c_p_b1 = 1e15 * abs(imag(i(vp_b1))) / omega
print result_c_p_b1
let result_c_p_b0 = 1e15 * abs(imag(i(vp_b0))) / omega
print result_c_p_b0
let result_c_p_bt = 1e15 * abs(imag(i(vp_bt))) / omega
print result_c_p_bt
let result_c_p_vss = 1e15 * abs(imag(i(vp_vss))) / omega
print result_c_p_vss
let result_c_p_top = 1e15 * abs(imag(i(vtop_p))) / omega
print result_c_p_top

let result_c_n_b9 = 1e15 * abs(imag(i(vn_b9))) / omega
print result_c_n_b9
let result_c_n_b8 = 1e15 * abs(imag(i(vn_b8))) / omega
print result_c_n_b8
let result_c_n_b7 = 1e15 * abs(imag(i(vn_b7))) / omega
print result_c_n_b7
let result_c_n_b6 = 1e15 * abs(imag(i(vn_b6))) / omega
print result_c_n_b6
let result_c_n_b5 = 1e15 * abs(imag(i(vn_b5))) / omega
print result_c_n_b5
let result_c_n_b4 = 1e15 * abs(imag(i(vn_b4))) / omega
print result_c_n_b4
let result_c_n_b3 = 1e15 * abs(imag(i(vn_b3))) / omega
print result_c_n_b3
let result_c_n_b2 = 1e15 * abs(imag(i(vn_b2))) / omega
print result_c_n_b2
let result_c_n_b1 = 1e15 * abs(imag(i(vn_b1))) / omega
print result_c_n_b1
let result_c_n_b0 = 1e15 * abs(imag(i(vn_b0))) / omega
print result_c_n_b0
let result_c_n_bt = 1e15 * abs(imag(i(vn_bt))) / omega
print result_c_n_bt
let result_c_n_vss = 1e15 * abs(imag(i(vn_vss))) / omega
print result_c_n_vss
let result_c_n_top = 1e15 * abs(imag(i(vtop_n))) / omega
print result_c_n_top
.endc
.end

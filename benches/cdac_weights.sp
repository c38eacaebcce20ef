CDAC weights and top-plate parasitic of one side's array

* top plate driven, every other port held at ground through its own ammeter
vtop top 0 dc 0.6 ac 1
vb9 b9 0 0
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbt bt 0 0
vvss vss 0 0
xdut top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt vss sar_cdac

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_b9 = abs(imag(i(vb9))) / omega
let c_b8 = abs(imag(i(vb8))) / omega
let c_b7 = abs(imag(i(vb7))) / omega
let c_b6 = abs(imag(i(vb6))) / omega
let c_b5 = abs(imag(i(vb5))) / omega
let c_b4 = abs(imag(i(vb4))) / omega
let c_b3 = abs(imag(i(vb3))) / omega
let c_b2 = abs(imag(i(vb2))) / omega
let c_b1 = abs(imag(i(vb1))) / omega
let c_b0 = abs(imag(i(vb0))) / omega
let c_bt = abs(imag(i(vbt))) / omega
let c_top = abs(imag(i(vtop))) / omega
let c_array = c_b9 + c_b8 + c_b7 + c_b6 + c_b5 + c_b4 + c_b3 + c_b2 + c_b1 + c_b0 + c_bt
let parasitic = 100 * (c_top - c_array) / c_top

* weights in LSB, one unit being 2 LSB and the array 1024
let worst = 0
let w_b9 = 1024 * c_b9 / c_array
let e_b9 = w_b9 - 320
echo "weight_b9_lsb = $&w_b9"
echo "error_b9_lsb = $&e_b9"
if abs(e_b9) > worst
  let worst = abs(e_b9)
end
let w_b8 = 1024 * c_b8 / c_array
let e_b8 = w_b8 - 256
echo "weight_b8_lsb = $&w_b8"
echo "error_b8_lsb = $&e_b8"
if abs(e_b8) > worst
  let worst = abs(e_b8)
end
let w_b7 = 1024 * c_b7 / c_array
let e_b7 = w_b7 - 192
echo "weight_b7_lsb = $&w_b7"
echo "error_b7_lsb = $&e_b7"
if abs(e_b7) > worst
  let worst = abs(e_b7)
end
let w_b6 = 1024 * c_b6 / c_array
let e_b6 = w_b6 - 128
echo "weight_b6_lsb = $&w_b6"
echo "error_b6_lsb = $&e_b6"
if abs(e_b6) > worst
  let worst = abs(e_b6)
end
let w_b5 = 1024 * c_b5 / c_array
let e_b5 = w_b5 - 64
echo "weight_b5_lsb = $&w_b5"
echo "error_b5_lsb = $&e_b5"
if abs(e_b5) > worst
  let worst = abs(e_b5)
end
let w_b4 = 1024 * c_b4 / c_array
let e_b4 = w_b4 - 32
echo "weight_b4_lsb = $&w_b4"
echo "error_b4_lsb = $&e_b4"
if abs(e_b4) > worst
  let worst = abs(e_b4)
end
let w_b3 = 1024 * c_b3 / c_array
let e_b3 = w_b3 - 16
echo "weight_b3_lsb = $&w_b3"
echo "error_b3_lsb = $&e_b3"
if abs(e_b3) > worst
  let worst = abs(e_b3)
end
let w_b2 = 1024 * c_b2 / c_array
let e_b2 = w_b2 - 8
echo "weight_b2_lsb = $&w_b2"
echo "error_b2_lsb = $&e_b2"
if abs(e_b2) > worst
  let worst = abs(e_b2)
end
let w_b1 = 1024 * c_b1 / c_array
let e_b1 = w_b1 - 4
echo "weight_b1_lsb = $&w_b1"
echo "error_b1_lsb = $&e_b1"
if abs(e_b1) > worst
  let worst = abs(e_b1)
end
let w_b0 = 1024 * c_b0 / c_array
let e_b0 = w_b0 - 2
echo "weight_b0_lsb = $&w_b0"
echo "error_b0_lsb = $&e_b0"
if abs(e_b0) > worst
  let worst = abs(e_b0)
end
let w_bt = 1024 * c_bt / c_array
let e_bt = w_bt - 2
echo "weight_bt_lsb = $&w_bt"
echo "error_bt_lsb = $&e_bt"
if abs(e_bt) > worst
  let worst = abs(e_bt)
end
let c_array_ff = c_array * 1e15
echo "array_ff = $&c_array_ff"
echo "top_parasitic_pct = $&parasitic"
echo "weight_error_lsb = $&worst"
.endc
.end

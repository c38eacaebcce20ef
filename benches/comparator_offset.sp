Comparator offset of the extracted sar_comparator by bisection

.param vcm=0.6 bracket=12.8m bisections=9 trial_end=6n
.csparam vcm={vcm}
.csparam bracket={bracket}
.csparam bisections={bisections}
.csparam trial_end={trial_end}
.csparam supply={vdd}

xdut inp inn clkc outp outn valid vdd 0 sar_comparator
vsupply vdd 0 {vdd}

* each input from its DC level through the array's tracking resistance into 5.9 pF
vinp levelp 0 dc {vcm}
vinn leveln 0 dc {vcm}
rsourcep levelp inp 530
rsourcen leveln inn 530
carrayp inp 0 5.9p
carrayn inn 0 5.9p

* clock through a kit buffer, CLKC rising at about 0.3 ns
vclock clocksource 0 dc 0 pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
rclock clocksource clockdrive 50
xdrive clockdrive 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2

* next stage
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__inv_1
xloadv valid 0 0 vdd vdd loadv sky130_fd_sc_hd__inv_1

.control
set numdgt=12
let step = 2 * bracket / 2^bisections
let high = 2^(bisections - 1)
let low = -high
let index = 0
let k = 0
let trial = 0
let vp = 0
let vn = 0
let broken = 0

* the two ends first, which must decide opposite ways, then the halvings
while index < bisections + 2
  if index = 0
    let k = low
  end
  if index = 1
    let k = high
  end
  if index > 1
    let k = (low + high) / 2
  end
  let trial = (k + 0.5) * step
  let vp = vcm + trial / 2
  let vn = vcm - trial / 2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 10p $&trial_end
  let last = length(v(outp)) - 1
  let level_p = v(outp)[last]
  let level_n = v(outn)[last]
  let level_v = v(valid)[last]
  echo "trial $&index $&k $&level_p $&level_n $&level_v"
  let spread = abs(level_p - level_n)
  if spread < 0.8 * supply | level_v < 0.5 * supply
    let broken = 1
  end
  if index = 0 & level_p > level_n
    let broken = 1
  end
  if index = 1 & level_p < level_n
    let broken = 1
  end
  if index > 1
    if level_p > level_n
      let high = k
    else
      let low = k
    end
  end
  let index = index + 1
end

* a bracket that does not hold or an undecided trial voids the figure
if broken = 0
  let offset = 1e3 * (low + high + 1) * step / 2
  let offset_abs = abs(offset)
  let resolution = 1e3 * step
  echo "offset_signed_mv = $&offset"
  echo "resolution_mv = $&resolution"
  echo "offset_mv = $&offset_abs"
else
  echo "comparator_offset: no decision or bracket broken"
end
.endc
.end

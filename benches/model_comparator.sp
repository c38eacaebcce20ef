Comparator offset, decision times and noise estimate, for the real-number model
* The offset is found by bisection inside +-bracket, one comparison a run ending at trial_end. The
* trials lie on a grid of 2 bracket / 2^bisections, counted in whole steps so that the log holds
* them exactly, and are shifted by half a step so that none is exactly zero, where a comparator
* without mismatch is balanced. Decision times follow at 16 and 1 lsb either side of the offset.

.param vcm=0.6 lsb=0.00234375 warm=10m bracket=40m bisections=11 trial_end=6n
* .control cannot read .param values, so the ones it needs are copied into vectors
.csparam vcm={vcm}
.csparam lsb={lsb}
.csparam warm={warm}
.csparam bracket={bracket}
.csparam bisections={bisections}
.csparam trial_end={trial_end}

* both arrays first and then the comparator, as in the core, so that a mismatch sample draws the
* same comparator as the converter's; the arrays are shorted and carry no signal
xdac_p 0 0 0 0 0 0 0 0 0 0 0 0 0 sar_cdac
xdac_n 0 0 0 0 0 0 0 0 0 0 0 0 0 sar_cdac
xdut inp inn clkc outp outn valid vddcmp 0 sar_comparator

* supplies
vsupply vdd 0 {vdd}
vsense vdd vddcmp 0

* array-like sources as in benches/comparator.sp: a DC level, altered for each comparison, and
* in series its sequence less vcm, a warm-up comparison then 1 lsb of alternating sign, which
* drives the first run (tint) and is then set to zero
vinp levelp 0 dc {vcm}
vinn leveln 0 dc {vcm}
vseqp sourcep levelp pwl(0 {-warm/2} 5n {-warm/2} 6n {lsb/2} 13n {lsb/2} 14n {-lsb/2}
+ 21n {-lsb/2} 22n {lsb/2} 29n {lsb/2} 30n {-lsb/2})
vseqn sourcen leveln pwl(0 {warm/2} 5n {warm/2} 6n {-lsb/2} 13n {-lsb/2} 14n {lsb/2}
+ 21n {lsb/2} 22n {-lsb/2} 29n {-lsb/2} 30n {lsb/2})
rsourcep sourcep arrayp 100
rsourcen sourcen arrayn 100
carrayp arrayp 0 5p
carrayn arrayn 0 5p
vprobe arrayp inp dc 0 ac 1
vbalance arrayn inn dc 0 ac 0

* clock as in benches/comparator.sp for the first run, then one comparison a run: reset at the
* operating point, CLKC up at 0.3 ns
vclock clocksource 0 dc 0 pulse(0 {vdd} 1.9n 200p 200p 2.3n 8n)
rclock clocksource clockdrive 50
xdrive clockdrive 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2

* next stage
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_2
xloadv valid 0 0 vdd vdd loadv sky130_fd_sc_hd__buf_2

* integration-phase hold, open in the transient, as in benches/comparator.sp
* .noise sees the pair's drain noise with its drains held at their reset level, as at the start of evaluation.
* noise_mv is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient,
* so the density is integrated up to 1/(2 tint), tint running from the tail switch turning on until the latch outputs leave ground.
rholdp xdut.xp 0 1e12 noisy=0
rholdn xdut.xn 0 1e12 noisy=0

.options klu=0

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
* every vector that outlives a run is made here, before the first, so that it lives in the
* constant plot: one first made after a run belongs to that run's plot and is lost at the next
let supply = 0
let half = 0
let tint = -1
let step = 0
let low = 0
let high = 0
let index = 0
let k = 0
let ksum = 0
let trial = 0
let vp = 0
let vn = 0
let centre = 0

* tint exactly as benches/comparator.sp takes it: the +1 lsb comparison after the warm-up
tran 5p 14n
let supply = v(vdd)[0]
let half = supply/2
let latchsum = v(xdut.latchp) + v(xdut.latchn)
let xmean = (v(xdut.xp) + v(xdut.xn))/2
let xslope = deriv(xmean)
let start = 9n
let tail_on = -1
let latch_on = -1
let slope = -1
let level = -1
meas tran tail_on when v(xdut.reset)=$&half fall=1 td=$&start
meas tran latch_on when latchsum=0.2 rise=1 td=$&tail_on
meas tran slope max xslope from=$&tail_on to=$&latch_on
meas tran level find xmean at=$&latch_on
if tail_on > 0 & latch_on > 0 & slope > 0 & level > 0
  let tint = level/slope
  let result_tint_ns = 1e9*tint
  print result_tint_ns
end

* from here on the inputs are DC and each run is one comparison
alter @vseqp[pwl] = [ 0 0 1 0 ]
alter @vseqn[pwl] = [ 0 0 1 0 ]
alter @vclock[pulse] = [ 0 $&supply 0.3n 200p 200p 20n 40n ]

* bisection: the two ends, then the halvings
let step = 2 * bracket / 2^bisections
let high = 2^(bisections - 1)
let low = -high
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
  if index > 1
    if level_p > level_n
      let high = k
    else
      let low = k
    end
  end
  let index = index + 1
end
let ksum = low + high
let result_ksum = ksum
print result_ksum
let centre = (ksum + 1) * step / 2

* decision times at 16 and 1 lsb either side of the offset
let vp = vcm + (centre + 16 * lsb) / 2
let vn = vcm - (centre + 16 * lsb) / 2
alter vinp dc = vp
alter vinn dc = vn
tran 5p $&trial_end
wrdata comparator_p16.txt v(clkc) v(valid) v(outp) v(outn)
let vp = vcm + (centre - 16 * lsb) / 2
let vn = vcm - (centre - 16 * lsb) / 2
alter vinp dc = vp
alter vinn dc = vn
tran 5p $&trial_end
wrdata comparator_n16.txt v(clkc) v(valid) v(outp) v(outn)
let vp = vcm + (centre + lsb) / 2
let vn = vcm - (centre + lsb) / 2
alter vinp dc = vp
alter vinn dc = vn
tran 5p $&trial_end
wrdata comparator_p1.txt v(clkc) v(valid) v(outp) v(outn)
let vp = vcm + (centre - lsb) / 2
let vn = vcm - (centre - lsb) / 2
alter vinp dc = vp
alter vinn dc = vn
tran 5p $&trial_end
wrdata comparator_n1.txt v(clkc) v(valid) v(outp) v(outn)

* noise at the start of evaluation, as benches/comparator.sp: its inputs' levels at t = 0
let vp = vcm - warm / 2
let vn = vcm + warm / 2
alter vinp dc = vp
alter vinn dc = vn
let band = 1/(2*tint)
set band = "$&band"
set integration = "$&tint"
set supply = "$&supply"
alter vclock dc = $supply
alter rholdp = 10
alter rholdn = 10
save all
noise v(xdut.xp,xdut.xn) vprobe dec 20 1k $band
let noise_mv = 1e3*inoise_total
let result_noise_mv = noise_mv
print result_noise_mv

* the pair alone, which must show in the total
alter @vbalance[acmag] = 1
alter @vbalance[acphase] = 180
ac lin 1 10meg 10meg
let gm_pair = abs(v(xdut.xp)-v(xdut.xn))/10/abs(v(inp)-v(inn))
let noise_pair_mv = 1e3*sqrt(4*1.380649e-23*($temp+273.15)/(gm_pair*$integration))
let result_noise_pair_mv = noise_pair_mv
print result_noise_pair_mv
.endc
.end

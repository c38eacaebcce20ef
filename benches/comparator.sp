sar_comparator noise and decision time at 1 lsb
.param vcm=0.6 lsb=2.34m warm=10m

* supplies
vsupply vdd 0 {vdd}
vsense vdd vddcmp 0

* array-like sources, a warm-up comparison then 1 lsb of alternating sign
vinp sourcep 0 pwl(0 {vcm-warm/2} 5n {vcm-warm/2} 6n {vcm+lsb/2} 13n {vcm+lsb/2} 14n {vcm-lsb/2}
+ 21n {vcm-lsb/2} 22n {vcm+lsb/2} 29n {vcm+lsb/2} 30n {vcm-lsb/2})
vinn sourcen 0 pwl(0 {vcm+warm/2} 5n {vcm+warm/2} 6n {vcm-lsb/2} 13n {vcm-lsb/2} 14n {vcm+lsb/2}
+ 21n {vcm+lsb/2} 22n {vcm-lsb/2} 29n {vcm-lsb/2} 30n {vcm+lsb/2})
rsourcep sourcep arrayp 100
rsourcen sourcen arrayn 100
carrayp arrayp 0 5p
carrayn arrayn 0 5p
vprobe arrayp inp dc 0 ac 1
vbalance arrayn inn dc 0 ac 0

* clock, high for the 2.5 ns timeout
vclock clocksource 0 dc 0 pulse(0 {vdd} 1.9n 200p 200p 2.3n 8n)
rclock clocksource clockdrive 50
xdrive clockdrive 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2

xdut inp inn clkc outp outn valid vddcmp 0 sar_comparator

* next stage
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_2
xloadv valid 0 0 vdd vdd loadv sky130_fd_sc_hd__buf_2

* integration-phase hold, open in the transient
* .noise sees the pair's drain noise with its drains held at their reset level, as at the start of evaluation.
* noise_mv is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient,
* so the density is integrated up to 1/(2 tint), tint running from the tail switch turning on until the latch outputs leave ground.
rholdp xdut.xp 0 1e12 noisy=0
rholdn xdut.xn 0 1e12 noisy=0

.options klu=0

.control
save v(clkc) v(valid) v(outp) v(outn) v(vdd) i(vsense) v(xdut.reset) v(xdut.xp) v(xdut.xn) v(xdut.latchp) v(xdut.latchn)
tran 5p 42n
let supply = v(vdd)[0]
let half = supply/2
let latchsum = v(xdut.latchp) + v(xdut.latchn)
let xmean = (v(xdut.xp) + v(xdut.xn))/2
let xslope = deriv(xmean)

* four comparisons, positive first
let expect = 1
let start = 9n
let failed = 0
let errors = 0
let decision_pos = 0
let decision_neg = 0
let reset_worst = 0
let tint = -1
repeat 4
  let rise_clock = -1
  let fall_clock = -1
  let rise_valid = -1
  let fall_valid = -1
  meas tran rise_clock when v(clkc)=$&half rise=1 td=$&start
  meas tran fall_clock when v(clkc)=$&half fall=1 td=$&start
  meas tran rise_valid when v(valid)=$&half rise=1 td=$&start
  meas tran fall_valid when v(valid)=$&half fall=1 td=$&start
  if rise_clock < 0 | fall_clock < 0 | rise_valid < 0 | fall_valid < 0
    let failed = failed + 1
  end
  if tint < 0
    let tail_on = -1
    let latch_on = -1
    let slope = -1
    let level = -1
    meas tran tail_on when v(xdut.reset)=$&half fall=1 td=$&start
    meas tran latch_on when latchsum=0.2 rise=1 td=$&tail_on
    meas tran slope max xslope from=$&tail_on to=$&latch_on
    meas tran level find xmean at=$&latch_on
    if tail_on < 0 | latch_on < 0 | slope <= 0 | level <= 0
      let failed = failed + 1
    end
    let tint = level/slope
  end
  let decision = rise_valid - rise_clock
  let reset = fall_valid - fall_clock
  if rise_valid > fall_clock | fall_valid < fall_clock
    let errors = errors + 1
  end
  let sample = fall_clock - 0.1n
  let level_p = -1
  let level_n = -1
  meas tran level_p find v(outp) at=$&sample
  meas tran level_n find v(outn) at=$&sample
  if expect > 0
    if level_p < half | level_n > half
      let errors = errors + 1
    end
    if decision > decision_pos
      let decision_pos = decision
    end
  else
    if level_p > half | level_n < half
      let errors = errors + 1
    end
    if decision > decision_neg
      let decision_neg = decision
    end
  end
  if reset > reset_worst
    let reset_worst = reset
  end
  let expect = -expect
  let start = start + 8n
end

* comparator supply over comparisons 1 to 4, scaled to 11 in 100 ns
let charge = -1
meas tran charge integ i(vsense) from=8n to=40n
let power_uw = supply*charge/4*11/100n*1e6

if failed = 0 & tint > 0 & charge > 0
  let decision_ns = 1e9*decision_pos
  if decision_neg > decision_pos
    let decision_ns = 1e9*decision_neg
  end
  let decision_pos_ns = 1e9*decision_pos
  let decision_neg_ns = 1e9*decision_neg
  let reset_ns = 1e9*reset_worst
  let tint_ns = 1e9*tint
  echo "decision_ns = $&decision_ns"
  echo "decision_pos_ns = $&decision_pos_ns"
  echo "decision_neg_ns = $&decision_neg_ns"
  echo "sign_errors = $&errors"
  echo "reset_ns = $&reset_ns"
  echo "tint_ns = $&tint_ns"
  echo "power_uw = $&power_uw"
end

* noise at the start of evaluation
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
set noise = "$&noise_mv"

* pair transconductance, differential input capacitance at evaluation start
alter @vbalance[acmag] = 1
alter @vbalance[acphase] = 180
ac lin 1 10meg 10meg
let gm_pair = abs(v(xdut.xp)-v(xdut.xn))/10/abs(v(inp)-v(inn))
let input_eval_ff = 1e15*abs(imag(i(vprobe)/v(inp)))/(2*pi*10meg)
let noise_pair_mv = 1e3*sqrt(4*1.380649e-23*($temp+273.15)/(gm_pair*$integration))
echo "noise_pair_mv = $&noise_pair_mv"
echo "input_eval_ff = $&input_eval_ff"

* the pair alone must show in the total, or some device has lost its noise
if $noise > 0.5*noise_pair_mv
  echo "noise_mv = $noise"
end
alter vclock dc = 0
alter rholdp = 1e12
alter rholdn = 1e12
ac lin 1 10meg 10meg
let input_reset_ff = 1e15*abs(imag(i(vprobe)/v(inp)))/(2*pi*10meg)
echo "input_reset_ff = $&input_reset_ff"
.endc
.end

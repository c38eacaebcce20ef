#!/usr/bin/env python3
"""Writes benches/converter.sp, benches/converter_20m.sp and benches/power.sp, the whole converter on the
DC set, and benches/timeout_residue.sp, the whole converter where its comparisons time out; with --reference, the converter and power decks at a 10 ps largest step and their configuration
under build/reference."""
import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sar import measure  # noqa: E402

COMMON_MODE = 0.6
FIRST_RISE_NS = 5.0
EDGE_NS = 1.0
CLOCK_EDGE_NS = 0.2
# largest time step while the converter decides. The comparator's regeneration grows from a
# differential far below the common mode that ngspice's error control watches, so the step must be
# short enough to follow it: against 10 ps, 50 ps moved decisions by at most 15 ps and the codes not
# at all, and 0.2 ns lost decisions (doc/failures.rst). The posts fail a run that took a longer step
# in a conversion (measure.DECISION_STEP).
PACED_STEP_NS = 0.04
# largest step of the whole run, which only tracking and the time after DONE reach. It stays under
# the latency that d_cosim adds to each logic output (LATENCY_NS in logic/cosim.py), or an output
# that changes in a long idle step, as DONE does after CLKS rises, falls in the past of the step
IDLE_STEP_NS = 0.2
# the power deck runs the logic as transistors, with no d_cosim latency to keep under
POWER_IDLE_STEP_NS = 0.5
# the last part of tracking, which the sample keeps, is paced too (about 1.6 tracking time constants)
PACED_TRACKING_NS = 5.0
REFERENCE_STEP_NS = 0.01
BITS = range(9, -1, -1)
# KLU solves the same matrices as ngspice's default sparse solver, about 15% faster on this deck,
# with the same codes and decision times within 0.03 ns. The d_cosim device's own time-step control
# is left at ngspice's (xtrtol 1): a looser one moved the end of conversion by 0.8 ns (xtrtol 3)
# to 1.2 ns (xtrtol 7) against a 10 ps step, where the 50 ps step is 0.15 ns off (doc/failures.rst).
SOLVER = """* KLU: the same solution as the default sparse solver, in less time
.options klu
"""
# ngspice merges breakpoints closer than 10 times its least step, which it sets at 1e-11 of the
# largest step. At 10 ps that leaves a CLKS edge and an input corner set for the same instant,
# a rounding apart, as two breakpoints, and the step after them collapses (timestep too small at
# 805 ns at tt and 482 ns at ss -40 C). The reference decks take breakpoints within 1e-18 s as one.
REFERENCE_SOLVER = SOLVER + """* breakpoints a rounding apart taken as one
.options minbreak=1e-18
"""
# ngspice keeps one largest step for a whole transient (a resumed run takes it again from the
# .tran line), and a breakpoint cuts the step after it to a tenth, so neither a stop and resume
# loop nor a PWL of breakpoints every 50 ps can cap the step in a window (doc/failures.rst). Four
# sources isolated from the circuit, one frequency in four phases on 1 fF each, hold the step in a
# window through their truncation error instead. Their steps are even because the phases cover each
# other's zero crossings; one phase alone, or two, let the step lock onto a multiple of the period.
# The step held is the period divided by PACER_PERIOD_STEPS at the deck's trtol: XSPICE lowers trtol
# to 1 in the converter decks, and the power deck keeps 7. A window opens with a PWL corner, which
# brings the step down before the sources start, and closes as DONE rises or at the next CLKS rise.
PACER_PERIOD_STEPS = {1: 6.8, 7: 3.0}
FAST_SOLVER = SOLVER + """* device bypass: a device whose voltages moved by less than the tolerances keeps its last currents
.options bypass=1
"""


def input_pwl(levels, period_ns, sign):
    points = [(0.0, COMMON_MODE + sign * levels[0] / 2)]
    for number, level in enumerate(levels[1:], start=1):
        start = FIRST_RISE_NS + number * period_ns
        points.append((start, points[-1][1]))
        points.append((start + EDGE_NS, COMMON_MODE + sign * level / 2))
    return " ".join(f"{time:g}n {value:.6f}" for time, value in points)


def pacer(count, period_ns, high_ns, trtol):
    corners = ["0 0"]
    for number in range(count):
        opening = FIRST_RISE_NS + number * period_ns + high_ns - PACED_TRACKING_NS
        closing = FIRST_RISE_NS + (number + 1) * period_ns
        corners += [f"{opening:g}n 0", f"{opening + CLOCK_EDGE_NS:g}n 1", f"{closing:g}n 1", f"{closing + CLOCK_EDGE_NS:g}n 0"]
    frequency = 1 / (PACER_PERIOD_STEPS[trtol] * PACED_STEP_NS * 1e-9)
    sources = "\n".join(f"Bpace{phase} pace{phase} 0 V = v(pace_gate) * sin({2 * math.pi * frequency:.6g} * time + {phase * math.pi / 4:.6f})\n"
                        f"Cpace{phase} pace{phase} 0 1f" for phase in range(4))
    return f"""* time-step pacer, isolated from the circuit: {PACED_STEP_NS * 1e3:g} ps steps from the end of tracking until DONE
Vpace_window pace_window 0 PWL({" ".join(corners)})
Bpace_gate pace_gate 0 V = v(pace_window) * (1 - v(done) / {{vdd}})
{sources}
"""


def core_and_logic():
    """The converter core and the co-simulated logic, as every whole-converter deck on one supply has them."""
    up = " ".join(f"up{bit}" for bit in BITS)
    dn = " ".join(f"dn{bit}" for bit in BITS)
    data = " ".join(f"d{bit}" for bit in BITS)
    return f"""xcore vinp vinn vref vcm clks rst_n last {up} {dn} step valid outp outn vdd vdd vdd vdd 0 sar_adc_core
xlogic clks rst_n step valid outp outn {up} {dn} {data} done last vdd 0 sar_logic_cosim
"""


def readout(file_name):
    """The control block that runs the deck and writes the code, the switches and the top plates for the posts."""
    code = " + ".join(f"(v(d{bit}) gt half) * {2**bit}" for bit in BITS)
    switches = " + ".join(
        [f"(v(up{bit}) gt half) * {2**(bit + 10)}" for bit in BITS] + [f"(v(dn{bit}) gt half) * {2**bit}" for bit in BITS])
    saves = " ".join(["v(vdd) v(clks) v(done) v(step) v(valid) v(xcore.clkc) v(xcore.topp) v(xcore.topn)"]
                     + [f"v(d{bit})" for bit in BITS] + [f"v(up{bit}) v(dn{bit})" for bit in BITS])
    return f""".control
* ngspice lowers the case of the d_cosim file name, so the compiled logic is linked in under a lower-case one
shell ln -sf $ROOT/build/logic/sar_logic_cosim.vvp sar_logic_cosim.vvp
save {saves}
run
let half = mean(v(vdd)) / 2
let code = {code}
let switches = {switches}
let top = v(xcore.topp) - v(xcore.topn)
wrdata {file_name} v(vdd) v(clks) v(done) v(step) v(valid) v(xcore.clkc) code switches top
.endc
.end
"""


def deck(title, period_ns, high_ns, max_step_ns=IDLE_STEP_NS, solver=FAST_SOLVER, paced=True):
    levels = [0.0] + list(measure.dc_inputs())
    stop_ns = FIRST_RISE_NS + len(levels) * period_ns + 5.0
    return f"""{title}
* generated by benches/gen_converter.py, do not edit
.include $ROOT/cells/sar_adc_core.spice
.include $ROOT/build/logic/sar_logic_cosim.spice

VDD vdd 0 {{vdd}}

* the core ahead of every other device, so that a mismatch sample draws the same arrays, comparator
* and clock generator as the model's block decks
{core_and_logic()}
* inputs through 50 ohm, a warm-up level then the DC set
VINP inp_source 0 PWL({input_pwl(levels, period_ns, +1)})
RINP inp_source vinp 50
VINN inn_source 0 PWL({input_pwl(levels, period_ns, -1)})
RINN inn_source vinn 50

* references through 20 ohm
VREF vref_source 0 1.2
RREF vref_source vref 20
VCM vcm_source 0 0.6
RCM vcm_source vcm 20

* sample clock through a kit buffer, reset released before the first falling edge
VCLKS clks_source 0 PULSE(0 {{vdd}} {FIRST_RISE_NS}n {CLOCK_EDGE_NS}n {CLOCK_EDGE_NS}n {high_ns - CLOCK_EDGE_NS:g}n {period_ns:g}n)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
VRST rst_source 0 PWL(0 0 2n 0 2.2n {{vdd}})
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

{pacer(len(levels), period_ns, high_ns, trtol=1) if paced else ""}.tran 20p {stop_ns:g}n 0 {max_step_ns:g}n
{solver}{readout("converter.txt")}"""


def timeout_deck():
    """Both sides on one level near the supply, where the comparisons end at the timeout."""
    return f"""Whole converter on a zero input at a common mode near the supply, where comparisons time out
* generated by benches/gen_converter.py, do not edit
* Both sides sample the same level, 0.3 V below the supply, where the comparator's pmos pair is
* nearly off, so comparisons end at the timeout. Each timed-out bit switches from STEP, later than
* a decided bit, and the top plates' residue at the next comparison shows the settling window
* after a timeout (figures from benches/timeout_residue_post.py). The run is kept apart from clock_timeout, whose sweep needs a
* 10 ps step, because the two in one deck took over 7 CPU minutes a corner.
.include $ROOT/cells/sar_adc_core.spice
.include $ROOT/build/logic/sar_logic_cosim.spice

VDD vdd 0 {{vdd}}

* zero differential input through 50 ohm
VIN in_source 0 {{vdd - 0.3}}
RINP in_source vinp 50
RINN in_source vinn 50

* references through 20 ohm
VREF vref_source 0 1.2
RREF vref_source vref 20
VCM vcm_source 0 0.6
RCM vcm_source vcm 20

* bootstrap charged while CLKS is low, sampled from 3 ns to 15 ns, read out when CLKS rises at 105 ns
VCLKS clks_source 0 PWL(0 0 3n 0 3.2n {{vdd}} 15n {{vdd}} 15.2n 0 105n 0 105.2n {{vdd}})
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
VRST rst_source 0 PWL(0 0 2n 0 2.2n {{vdd}})
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

{core_and_logic()}
* the converter decks' largest step, which the comparator's regeneration needs
.tran 20p 110n 0 50p
{SOLVER}{readout("timeout_residue.txt")}"""


def power_deck(period_ns=100.0, high_ns=25.0, max_step_ns=POWER_IDLE_STEP_NS, solver=FAST_SOLVER, paced=True):
    levels = [0.0] + [share * measure.FULL_SCALE / 2 for share in (-0.75, -0.25, 0.25, 0.75)]
    start_ns = FIRST_RISE_NS + period_ns
    stop_ns = FIRST_RISE_NS + len(levels) * period_ns
    up = " ".join(f"up{bit}" for bit in BITS)
    dn = " ".join(f"dn{bit}" for bit in BITS)
    data = " ".join(f"d{bit}" for bit in BITS)
    supplies = ("sample", "switch", "compare", "clock", "logic")
    sources = "\n".join(f"VDD_{name.upper()} vdd_{name} 0 {{vdd}}" for name in supplies)
    window = f"from={start_ns:g}n to={stop_ns:g}n"
    shares = "\n".join(f"meas tran i_{name} avg i(VDD_{name.upper()}) {window}" for name in supplies)
    prints = "\n".join(f"let p_{name} = -i_{name} * v(vdd)[0] * 1e6\necho \"{name}_uw = $&p_{name}\"" for name in supplies)
    saves = " ".join([f"vdd_{name}#branch" for name in supplies]
                     + ["vref#branch vcm#branch v(vdd) v(clks) v(done) v(step) v(valid) v(xcore.clkc)"]
                     + [f"v(d{bit})" for bit in BITS] + [f"v(up{bit}) v(dn{bit})" for bit in BITS])
    switches = " + ".join(
        [f"(v(up{bit}) gt half) * {2**(bit + 10)}" for bit in BITS] + [f"(v(dn{bit}) gt half) * {2**bit}" for bit in BITS])
    codes = "\n".join(
        f"meas tran code{number} find code at={FIRST_RISE_NS + (number + 1) * period_ns - 1:g}n" for number in range(1, len(levels)))
    code = " + ".join(f"(v(d{bit}) gt half) * {2**bit}" for bit in BITS)
    return f"""SAR ADC power at 10 MS/s with the routed logic as kit transistors
* generated by benches/gen_converter.py, do not edit
.include $ROOT/cells/sar_adc_core.spice
.include $ROOT/build/logic/sar_logic_gates.spice

VDD vdd 0 {{vdd}}
{sources}

* inputs through 50 ohm, a warm-up level then four levels across the range
VINP inp_source 0 PWL({input_pwl(levels, period_ns, +1)})
RINP inp_source vinp 50
VINN inn_source 0 PWL({input_pwl(levels, period_ns, -1)})
RINN inn_source vinn 50

* references through 20 ohm
VREF vref_source 0 1.2
RREF vref_source vref 20
VCM vcm_source 0 0.6
RCM vcm_source vcm 20

* sample clock and reset through kit buffers on the bench supply
VCLKS clks_source 0 PULSE(0 {{vdd}} {FIRST_RISE_NS}n {CLOCK_EDGE_NS}n {CLOCK_EDGE_NS}n {high_ns - CLOCK_EDGE_NS:g}n {period_ns:g}n)
xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4
VRST rst_source 0 PWL(0 0 2n 0 2.2n {{vdd}})
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

xcore vinp vinn vref vcm clks rst_n last {up} {dn} step valid outp outn vdd_sample vdd_switch vdd_compare vdd_clock 0 sar_adc_core
xlogic clks rst_n step valid outp outn {up} {dn} {data} done last vdd_logic 0 sar_logic_gates

{pacer(len(levels), period_ns, high_ns, trtol=7) if paced else ""}.tran 20p {stop_ns + 2.0:g}n 0 {max_step_ns:g}n
{solver}.control
save {saves}
run
{shares}
let vref_abs = abs(i(VREF))
let vcm_abs = abs(i(VCM))
meas tran i_vref avg vref_abs {window}
meas tran i_vcm avg vcm_abs {window}
{prints}
let p_references = (1.2 * i_vref + 0.6 * i_vcm) * 1e6
echo "references_uw = $&p_references"
let p_total = p_sample + p_switch + p_compare + p_clock + p_logic + p_references
echo "power_uw = $&p_total"
let half = v(vdd)[0] / 2
let code = {code}
{codes}
echo "codes at -75, -25, 25 and 75 percent: $&code1 $&code2 $&code3 $&code4"
let switches = {switches}
wrdata power_waves.txt v(vdd) v(clks) v(done) v(step) v(valid) v(xcore.clkc) code switches
.endc
.end
"""


# the 10 ps runs take 25 to 45 CPU minutes, over signoff's 30 minute default under load
REFERENCE_CONFIG = """include = "signoff/sar_adc.toml"

[[bench]]
name = "converter_reference"
deck = "{folder}/converter.sp"
post = "python3 benches/converter_post.py"
minutes = 120

[[bench]]
name = "power_reference"
deck = "{folder}/power.sp"
post = "python3 benches/power_post.py"
minutes = 120
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reference", action="store_true",
                        help=f"decks at a {REFERENCE_STEP_NS * 1e3:g} ps largest step, with their configuration")
    parser.add_argument("--out", default="build/reference", help="folder for the reference decks, from the project's root")
    arguments = parser.parse_args()
    root = pathlib.Path(__file__).resolve().parents[1]
    if arguments.reference:
        folder = root / arguments.out
        folder.mkdir(parents=True, exist_ok=True)
        step = REFERENCE_STEP_NS
        (folder / "converter.sp").write_text(
            deck("SAR ADC converter on the DC set at 10 MS/s, reference step", 100.0, 25.0, max_step_ns=step,
                 solver=REFERENCE_SOLVER, paced=False))
        (folder / "power.sp").write_text(power_deck(max_step_ns=step, solver=REFERENCE_SOLVER, paced=False))
        (folder / "reference.toml").write_text(REFERENCE_CONFIG.format(folder=arguments.out))
        return
    here = root / "benches"
    (here / "converter.sp").write_text(deck("SAR ADC converter on the DC set at 10 MS/s", 100.0, 25.0))
    (here / "converter_20m.sp").write_text(deck("SAR ADC converter on the DC set at 20 MS/s", 50.0, 12.5))
    (here / "power.sp").write_text(power_deck())
    (here / "timeout_residue.sp").write_text(timeout_deck())


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Block simulations at one corner or mismatch sample that give the real-number model its
parameters, written as one JSON file with the deck that gave each value."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

VREF = 1.2
VCM = 0.6
LSB = 2.4 / 1024
UNITS = [160, 128, 96, 64, 32, 16, 8, 4, 2, 1]
BITS = [f"b{bit}" for bit in range(9, -1, -1)]
SIDES = ["p", "n"]

# sampler: five DC levels, a 10 mV step centred on each
LEVELS = [0.03, 0.315, 0.6, 0.885, 1.17]
SAMPLER_STEP = 10e-3
SAMPLER_T_STEP = 3e-9
SAMPLER_T_FALL = 25e-9
SAMPLER_T_END = 28e-9

# comparator: bisection bracket and steps (80 mV / 2**11 = 0.039 mV)
BRACKET = 40e-3
BISECTIONS = 11
RESOLUTION = 0.05e-3
TRIAL_END = 6e-9

# charge sharing: CLKS falls at 2.5 ns, the p side moves at 4.5 ns, the n side at 10.5 ns
SHARE_T_FALL = 2.5e-9
SHARE_T_P = 4.5e-9
SHARE_T_N = 10.5e-9
SHARE_T_END = 16.5e-9
SETTLED_V = 20e-6


class ParamsError(Exception):
    """A deck, a measure or a value that cannot give a parameter."""


# fits and measures, each on plain vectors (tests/test_params.py)


def vector(name, values):
    """A one-dimensional finite float vector, or ParamsError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParamsError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise ParamsError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{name}: NaN or infinite values")
    return array


def number(name, value):
    """A finite float, or ParamsError (a failed measure comes as None, a string or NaN)."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ParamsError(f"{name}: measure failed ({value!r})") from None
    if not math.isfinite(result):
        raise ParamsError(f"{name}: measure failed ({value!r})")
    return result


def check_range(name, value, low, high):
    """value if low <= value <= high, else ParamsError."""
    value = number(name, value)
    if not low <= value <= high:
        raise ParamsError(f"{name} = {value:.6g} is out of its plausible range [{low:g}, {high:g}]")
    return value


def crossing(t, y, level, rising=True, after=None):
    """First time after `after` at which y crosses level upwards (rising) or downwards, linearly
    interpolated; ParamsError if it never does."""
    t = vector("time", t)
    y = vector("signal", y)
    if t.size != y.size:
        raise ParamsError("time and signal differ in length")
    level = number("level", level)
    start = -np.inf if after is None else number("after", after)
    above = y > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[t[hits + 1] > start]
    for index in hits:
        t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
        at = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        if at > start:
            return float(at)
    raise ParamsError(f"no {'rising' if rising else 'falling'} crossing of {level:g}"
                      + ("" if after is None else f" after {start:g}"))


def time_constant(t, error, step, high=0.7, low=0.05, min_points=5):
    """tau of an error that decays as step * exp(-t / tau): a straight line through ln(error)
    over the samples after the error's peak that lie between high * step and low * step."""
    t = vector("time", t)
    error = vector("error", error)
    step = number("step", step)
    if t.size != error.size:
        raise ParamsError("time and error differ in length")
    if step <= 0 or not 0 < low < high <= 1:
        raise ParamsError("time_constant: step must be positive and 0 < low < high <= 1")
    peak = int(np.argmax(error))
    if error[peak] < high * step:
        raise ParamsError(f"time_constant: the error never reaches {high:g} of the {step:g} step")
    window = np.arange(t.size) > peak
    window &= (error <= high * step) & (error >= low * step)
    if np.count_nonzero(window) < min_points:
        raise ParamsError(f"time_constant: {np.count_nonzero(window)} samples in the window, "
                          f"{min_points} needed")
    times = t[window]
    logs = np.log(error[window])
    slope, intercept = np.polyfit(times, logs, 1)
    if not slope < 0:
        raise ParamsError("time_constant: the error does not decay")
    spread = np.max(np.abs(logs - (intercept + slope * times)))
    if spread > 0.05:
        raise ParamsError(f"time_constant: not one exponential (ln residue {spread:.3f})")
    return float(-1 / slope)


def quadratic(x, y):
    """[c0, c1, c2] of y = c0 + c1 x + c2 x^2, least squares over three or more distinct x."""
    x = vector("x", x)
    y = vector("y", y)
    if x.size != y.size:
        raise ParamsError("quadratic: x and y differ in length")
    if np.unique(x).size < 3:
        raise ParamsError("quadratic: fewer than three distinct x")
    c2, c1, c0 = np.polyfit(x, y, 2)
    return [float(c0), float(c1), float(c2)]


def regeneration_tau(t_small, t_large, ratio):
    """tau of t = t0 + tau ln(V1 / V) from the decision time t_small at V1 and t_large at
    ratio * V1."""
    t_small = number("decision time at the small input", t_small)
    t_large = number("decision time at the large input", t_large)
    ratio = number("input ratio", ratio)
    if ratio <= 1:
        raise ParamsError("regeneration_tau: the ratio must exceed 1")
    tau = (t_small - t_large) / math.log(ratio)
    if not tau > 0:
        raise ParamsError("regeneration_tau: the larger input decided no sooner than the smaller")
    return tau


def offset_from_trials(inputs, decided_high):
    """(offset, width): the middle and the width of the bracket between the largest input that
    decided low and the smallest that decided high. ParamsError when the trials hold no such
    bracket or contradict each other (a low decision above a high one)."""
    inputs = vector("trial inputs", inputs)
    decided = np.asarray(decided_high)
    if decided.shape != inputs.shape:
        raise ParamsError("offset_from_trials: inputs and decisions differ in length")
    if decided.dtype != bool:
        raise ParamsError("offset_from_trials: decisions must be True or False")
    if decided.all() or not decided.any():
        raise ParamsError("offset_from_trials: every trial decided the same way, no bracket")
    low = inputs[~decided].max()
    high = inputs[decided].min()
    if low >= high:
        raise ParamsError(f"offset_from_trials: an input of {low:g} decided low above one of "
                          f"{high:g} that decided high")
    return float((low + high) / 2), float(high - low)


# reading what ngspice wrote


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ParamsError(f"{path.name}: empty")
    header = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise ParamsError(f"{path.name}: garbled") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ParamsError(f"{path.name}: garbled")
    columns = {}
    for name in names:
        if name not in header:
            raise ParamsError(f"{path.name}: no vector {name}")
        columns[name] = vector(f"{path.name} {name}", data[:, header.index(name)])
    columns["time"] = vector(f"{path.name} time", data[:, header.index("time")])
    return columns


def result(name, expression):
    """Control lines that print a value for read_results, at twelve digits (set numdgt=12)."""
    return [f"let result_{name} = {expression}", f"print result_{name}"]


def read_results(log, names):
    """Values that a deck printed as 'result_NAME = VALUE'."""
    found = {}
    for match in re.finditer(r"^result_(\w+) = (\S+)\s*$", log, re.MULTILINE):
        found[match.group(1)] = match.group(2)
    return {name: number(name, found.get(name)) for name in names}


# decks


# ngspice draws each capacitor's mismatch in instance order, so every deck that holds the arrays
# places them first and the weights, charge-sharing and sampler decks see the same sample
ARRAYS_FIRST = "* the arrays come first, so that their mismatch draws are the same in every deck"


def deck_start(title, env):
    return f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"


def ports(prefix):
    return " ".join(f"{prefix}{bit}" for bit in BITS)


def weights_deck(env):
    lines = [deck_start("weights: bit and termination capacitance of each side's extracted array", env),
             ARRAYS_FIRST]
    for side in SIDES:
        lines.append(f"xdac_{side} top_{side} {ports(side + '_')} {side}_bt {side}_vss sar_cdac")
    for side in SIDES:
        lines.append(f"vtop_{side} top_{side} 0 dc {VCM} ac 1")
        for port in BITS + ["bt", "vss"]:
            lines.append(f"v{side}_{port} {side}_{port} 0 0")
    lines += [".control", "set numdgt=12", "ac lin 1 1meg 1meg", "let omega = 2 * pi * 1e6"]
    for side in SIDES:
        for port in BITS + ["bt", "vss"]:
            lines += result(f"c_{side}_{port}", f"1e15 * abs(imag(i(v{side}_{port}))) / omega")
        lines += result(f"c_{side}_top", f"1e15 * abs(imag(i(vtop_{side}))) / omega")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def buffers(source, prefix, names, cell="sky130_fd_sc_hd__buf_2"):
    return [f"x{prefix}{name} {source} 0 0 vdd vdd {prefix}{name} {cell}" for name in names]


def charge_sharing_deck(env):
    vdd = env["vdd"]
    ns = 1e9
    lines = [deck_start("charge_sharing: top-plate step over bottom-plate step of each side as built",
                        env), ARRAYS_FIRST]
    for side in SIDES:
        lines.append(f"xdac_{side} top{side} {ports(side + '_')} vcm 0 sar_cdac")
    lines += [
        "",
        f"VDD vdd 0 {vdd}",
        f"VREF vref_source 0 {VREF}",
        "RREF vref_source vref 20",
        f"VCM vcm_source 0 {VCM}",
        "RCM vcm_source vcm 20",
        "",
        "* a DC input at VCM on both sides through 50 ohm; the 1 Gohm only gives the top plates a DC",
        "* level for the operating point, in hold (under 1 uV of drift in the 6 ns after a 0.58 V step)",
    ]
    for side in SIDES:
        lines += [f"VIN{side.upper()} in{side}_source 0 {VCM}",
                  f"RIN{side.upper()} in{side}_source vin{side} 50",
                  f"ROP{side.upper()} top{side} in{side}_source 1e9"]
    lines += [
        "",
        "* CLKS: hold at the operating point (bootstrap capacitors charged), tracking, then sampling",
        f"VCLKS clks_source 0 PWL(0 0 0.2n 0 0.3n {vdd} {SHARE_T_FALL*ns:g}n {vdd} "
        f"{SHARE_T_FALL*ns+0.1:g}n 0)",
        "xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4",
        "xsample_p vinp topp clks vdd 0 sar_bootstrap",
        "xsample_n vinn topn clks vdd 0 sar_bootstrap",
        "",
        "* every UP of one side at once through kit buffers, DN held low",
        f"VUPP up_p_source 0 PWL(0 0 {SHARE_T_P*ns:g}n 0 {SHARE_T_P*ns+0.1:g}n {vdd})",
        f"VUPN up_n_source 0 PWL(0 0 {SHARE_T_N*ns:g}n 0 {SHARE_T_N*ns+0.1:g}n {vdd})",
        "VLOW low 0 0",
    ]
    for side in SIDES:
        lines += buffers(f"up_{side}_source", f"{side}_up", [str(b) for b in range(9, -1, -1)])
        lines += buffers("low", f"{side}_dn", [str(b) for b in range(9, -1, -1)])
        ups = " ".join(f"{side}_up{b}" for b in range(9, -1, -1))
        dns = " ".join(f"{side}_dn{b}" for b in range(9, -1, -1))
        lines.append(f"xswitch_{side} {ports(side + '_')} {ups} {dns} vref vcm vdd 0 sar_dac_switches")
    lines += [
        "",
        "* comparator held in reset, with its output buffers as in the core",
        "xclkc low 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2",
        "xcompare topp topn clkc outp_raw outn_raw valid_raw vdd 0 sar_comparator",
        "xoutp outp_raw 0 0 vdd vdd outp sky130_fd_sc_hd__buf_2",
        "xoutn outn_raw 0 0 vdd vdd outn sky130_fd_sc_hd__buf_2",
        "xvalid valid_raw 0 0 vdd vdd valid sky130_fd_sc_hd__buf_2",
        "",
        "* tight absolute tolerances for uV on the top plates; reltol=1e-5 gave the same gain to 1e-8",
        "* at twice the time",
        ".options reltol=1e-4 vntol=1e-7 abstol=1e-13",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {SHARE_T_END*ns:g}n",
        "wrdata charge_sharing.txt v(clks) v(topp) v(topn) v(p_b9) v(p_b0) v(n_b9) v(n_b0) "
        "v(up_p_source) v(up_n_source)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sampler_deck(env):
    vdd = env["vdd"]
    ns = 1e9
    half = SAMPLER_STEP / 2
    lines = [deck_start("sampler: tracking time constant and pedestal of one side at five levels", env),
             ARRAYS_FIRST]
    lines += [
        f"xdac_p top {ports('')} vcm 0 sar_cdac",
        "",
        f"VDD vdd 0 {vdd}",
        f"VREF vref_source 0 {VREF}",
        "RREF vref_source vref 20",
        f"VCM vcm_source 0 {VCM}",
        "RCM vcm_source vcm 20",
        "",
        f"* the level, altered for each run, and a {SAMPLER_STEP*1e3:g} mV step centred on it",
        f"VLEVEL level 0 dc {VCM}",
        f"VSTEP source level PWL(0 {-half} {SAMPLER_T_STEP*ns:g}n {-half} "
        f"{SAMPLER_T_STEP*ns+0.02:g}n {half})",
        "RIN source vin 50",
        "* gives the top plate its DC level at the operating point, in hold; afterwards 10 pA for each",
        "* mV across it, which moves the held value by 5 nV in 2.5 ns",
        "ROP top source 1e8",
        "",
        "* hold at the operating point (bootstrap capacitor charged), tracking, then sampling",
        f"VCLKS clks_source 0 PWL(0 0 0.2n 0 0.3n {vdd} {SAMPLER_T_FALL*ns:g}n {vdd} "
        f"{SAMPLER_T_FALL*ns+0.1:g}n 0)",
        "xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4",
        "xsample vin top clks vdd 0 sar_bootstrap",
        "",
        "* bottom plates held at VCM by the DAC switches, every UP and DN low",
        "VLOW low 0 0",
        f"xswitch {ports('')} {' '.join(['low'] * 20)} vref vcm vdd 0 sar_dac_switches",
        "",
        "* comparator load in reset, its other input at VCM",
        f"VOTHER other 0 {VCM}",
        "xclkc low 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2",
        "xcompare top other clkc outp outn valid vdd 0 sar_comparator",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, level in enumerate(LEVELS):
        lines += [
            f"alter vlevel dc = {level}",
            f"tran 0.2n {SAMPLER_T_END*ns:g}n",
            f"wrdata sampler_{index}.txt v(source) v(top) v(clks)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(env):
    vdd = env["vdd"]
    ns = 1e9
    lines = [deck_start("comparator: offset, decision times and noise estimate", env)]
    lines += [
        "* no array here: the comparator draws its own mismatch",
        f".param vcm={VCM} lsb={LSB} warm=10m",
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "vsense vdd vddcmp 0",
        "",
        "* array-like sources as in benches/comparator.sp: a DC level, altered for each comparison, and",
        "* in series its sequence less vcm, a warm-up comparison then 1 lsb of alternating sign, which",
        "* drives the first run (tint) and is then set to zero",
        "vinp levelp 0 dc {vcm}",
        "vinn leveln 0 dc {vcm}",
        "vseqp sourcep levelp pwl(0 {-warm/2} 5n {-warm/2} 6n {lsb/2} 13n {lsb/2} 14n {-lsb/2}",
        "+ 21n {-lsb/2} 22n {lsb/2} 29n {lsb/2} 30n {-lsb/2})",
        "vseqn sourcen leveln pwl(0 {warm/2} 5n {warm/2} 6n {-lsb/2} 13n {-lsb/2} 14n {lsb/2}",
        "+ 21n {lsb/2} 22n {-lsb/2} 29n {-lsb/2} 30n {lsb/2})",
        "rsourcep sourcep arrayp 100",
        "rsourcen sourcen arrayn 100",
        "carrayp arrayp 0 5p",
        "carrayn arrayn 0 5p",
        "vprobe arrayp inp dc 0 ac 1",
        "vbalance arrayn inn dc 0 ac 0",
        "",
        "* clock as in benches/comparator.sp for the first run, then one comparison a run: reset at the",
        "* operating point, CLKC up at 0.3 ns",
        "vclock clocksource 0 dc 0 pulse(0 {vdd} 1.9n 200p 200p 2.3n 8n)",
        "rclock clocksource clockdrive 50",
        "xdrive clockdrive 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2",
        "",
        "xdut inp inn clkc outp outn valid vddcmp 0 sar_comparator",
        "",
        "* next stage",
        "xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_2",
        "xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_2",
        "xloadv valid 0 0 vdd vdd loadv sky130_fd_sc_hd__buf_2",
        "",
        "* integration-phase hold, open in the transient, as in benches/comparator.sp",
        "* .noise sees the pair's drain noise with its drains held at their reset level, as at the start of evaluation.",
        "* noise_mv is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient,",
        "* so the density is integrated up to 1/(2 tint), tint running from the tail switch turning on until the latch outputs leave ground.",
        "rholdp xdut.xp 0 1e12 noisy=0",
        "rholdn xdut.xn 0 1e12 noisy=0",
        "",
        ".options klu=0",
        "",
        ".control",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "* every vector that outlives a run is made here, before the first, so that it lives in the",
        "* constant plot: one first made after a run belongs to that run's plot and is lost at the next",
        f"let vcm = {VCM}",
        "let supply = 0",
        "let half = 0",
        "let tint = -1",
        "let step = 0",
        "let low = 0",
        "let high = 0",
        "let k = 0",
        "let ksum = 0",
        "let trial = 0",
        "let vp = 0",
        "let vn = 0",
        "let centre = 0",
        "",
        "* tint exactly as benches/comparator.sp takes it: the +1 lsb comparison after the warm-up",
        "tran 5p 14n",
        "let supply = v(vdd)[0]",
        "let half = supply/2",
        "let latchsum = v(xdut.latchp) + v(xdut.latchn)",
        "let xmean = (v(xdut.xp) + v(xdut.xn))/2",
        "let xslope = deriv(xmean)",
        "let start = 9n",
        "let tail_on = -1",
        "let latch_on = -1",
        "let slope = -1",
        "let level = -1",
        "meas tran tail_on when v(xdut.reset)=$&half fall=1 td=$&start",
        "meas tran latch_on when latchsum=0.2 rise=1 td=$&tail_on",
        "meas tran slope max xslope from=$&tail_on to=$&latch_on",
        "meas tran level find xmean at=$&latch_on",
        "if tail_on > 0 & latch_on > 0 & slope > 0 & level > 0",
        "  let tint = level/slope",
        "  let result_tint_ns = 1e9*tint",
        "  print result_tint_ns",
        "end",
        "",
        "* from here on the inputs are DC and each run is one comparison",
        "alter @vseqp[pwl] = [ 0 0 1 0 ]",
        "alter @vseqn[pwl] = [ 0 0 1 0 ]",
        f"alter @vclock[pulse] = [ 0 {vdd} 0.3n 200p 200p 20n 40n ]",
        "",
        f"* bisection of the differential input on a grid of {2 * BRACKET * 1e3:g} mV / 2^{BISECTIONS}, counted in",
        "* whole steps so that the log holds them exactly and shifted by half a step so that no trial",
        "* is exactly zero, where a comparator without mismatch is balanced: the ends, then the halvings",
        f"let step = {2 * BRACKET} / {2 ** BISECTIONS}",
        f"let low = {-2 ** (BISECTIONS - 1)}",
        f"let high = {2 ** (BISECTIONS - 1)}",
    ]
    trials = ["low", "high"] + ["mid"] * BISECTIONS
    for index, kind in enumerate(trials):
        lines.append("let k = (low + high) / 2" if kind == "mid" else f"let k = {kind}")
        lines += [
            "let trial = (k + 0.5) * step",
            "let vp = vcm + trial / 2",
            "let vn = vcm - trial / 2",
            "alter vinp dc = vp",
            "alter vinn dc = vn",
            f"tran 10p {TRIAL_END*ns:g}n",
            "let last = length(v(outp)) - 1",
            "let level_p = v(outp)[last]",
            "let level_n = v(outn)[last]",
            "let level_v = v(valid)[last]",
            f'echo "trial {index} $&k $&level_p $&level_n $&level_v"',
        ]
        if kind == "mid":
            lines += [
                "if level_p > level_n",
                "  let high = k",
                "else",
                "  let low = k",
                "end",
            ]
    lines += [
        "let ksum = low + high",
        "let result_ksum = ksum",
        "print result_ksum",
        "let centre = (ksum + 1) * step / 2",
        "",
        "* decision times at 16 and 1 lsb either side of the offset",
    ]
    for name, multiple in [("p16", 16), ("n16", -16), ("p1", 1), ("n1", -1)]:
        sign = "+" if multiple > 0 else "-"
        lines += [
            f"let vp = vcm + (centre {sign} {abs(multiple) * LSB}) / 2",
            f"let vn = vcm - (centre {sign} {abs(multiple) * LSB}) / 2",
            "alter vinp dc = vp",
            "alter vinn dc = vn",
            f"tran 5p {TRIAL_END*ns:g}n",
            f"wrdata comparator_{name}.txt v(clkc) v(valid) v(outp) v(outn)",
        ]
    lines += [
        "",
        "* noise at the start of evaluation, as benches/comparator.sp: its inputs' levels at t = 0",
        f"alter vinp dc = {VCM - 5e-3:.6g}",
        f"alter vinn dc = {VCM + 5e-3:.6g}",
        "let band = 1/(2*tint)",
        'set band = "$&band"',
        'set integration = "$&tint"',
        'set supply = "$&supply"',
        "alter vclock dc = $supply",
        "alter rholdp = 10",
        "alter rholdn = 10",
        "save all",
        "noise v(xdut.xp,xdut.xn) vprobe dec 20 1k $band",
        "let noise_mv = 1e3*inoise_total",
        "let result_noise_mv = noise_mv",
        "print result_noise_mv",
        "",
        "* the pair alone, which must show in the total",
        "alter @vbalance[acmag] = 1",
        "alter @vbalance[acphase] = 180",
        "ac lin 1 10meg 10meg",
        "let gm_pair = abs(v(xdut.xp)-v(xdut.xn))/10/abs(v(inp)-v(inn))",
        "let noise_pair_mv = 1e3*sqrt(4*1.380649e-23*($temp+273.15)/(gm_pair*$integration))",
        "let result_noise_pair_mv = noise_pair_mv",
        "print result_noise_pair_mv",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def clock_deck(env):
    vdd = env["vdd"]
    lines = [deck_start("clock: start delay and timeout of sar_clockgen alone, no VALID", env)]
    lines += [
        "* no array here",
        f"VDD vdd 0 {vdd}",
        f"VREF vref_source 0 {VREF}",
        "RREF vref_source vref 20",
        "",
        "* CLKS falls at 1 ns and stays low; reset released, LAST and VALID low",
        f"VCLKS clks_source 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
        "xclks clks_source 0 0 vdd vdd clks sky130_fd_sc_hd__buf_4",
        f"VRST rst_n 0 {vdd}",
        "VLOW low 0 0",
        "xclock clks low low rst_n vref clkc step vdd 0 sar_clockgen",
        "",
        "* CLKC loaded by the comparator, as in the core, deciding on a 10 mV input; STEP by a logic input",
        f"VCP cinp 0 {VCM + 5e-3}",
        f"VCN cinn 0 {VCM - 5e-3}",
        "xcompare cinp cinn clkc outp_raw outn_raw valid_raw vdd 0 sar_comparator",
        "xoutp outp_raw 0 0 vdd vdd outp sky130_fd_sc_hd__buf_2",
        "xoutn outn_raw 0 0 vdd vdd outn sky130_fd_sc_hd__buf_2",
        "xvalid valid_raw 0 0 vdd vdd valid sky130_fd_sc_hd__buf_2",
        "xloads step 0 0 vdd vdd loads sky130_fd_sc_hd__inv_1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 20p 8n",
        "wrdata clock.txt v(clks) v(clkc) v(step)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# running


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR_LINE = re.compile(r"^(.*\berror\b.*|.*aborted.*|.*[Tt]imestep too small.*|.*singular matrix.*)$",
                        re.IGNORECASE | re.MULTILINE)


class Runner:
    """Runs decks one at a time in one folder, with the folder's own .spiceinit, and keeps each
    deck's CPU time; a deck fails on a non-zero exit, an error line in its log or a missing output."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu = {}

    def run(self, name, text, outputs=()):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            try:
                code = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                      stdin=subprocess.DEVNULL, stdout=handle,
                                      stderr=subprocess.STDOUT).returncode
            except OSError as error:
                raise ParamsError(f"deck {name}: ngspice did not start ({error})") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = log.read_text(errors="replace")
        if code != 0:
            raise ParamsError(f"deck {name}: ngspice exited with {code} (see {log})")
        errors = ERROR_LINE.findall(text)
        if errors:
            raise ParamsError(f"deck {name}: {errors[0].strip()} (see {log})")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise ParamsError(f"deck {name}: {output} not written (see {log})")
        return text


# the parameters from each deck


def measure_weights(runner, env):
    log = runner.run("weights", weights_deck(env))
    names = [f"c_{side}_{port}" for side in SIDES for port in BITS + ["bt", "vss", "top"]]
    values = read_results(log, names)
    sides = {}
    for side in SIDES:
        caps = [values[f"c_{side}_{bit}"] for bit in BITS]
        termination = values[f"c_{side}_bt"]
        unit = (sum(caps) + termination) / (sum(UNITS) + 1)
        check_range(f"sides.{side} unit capacitance (fF)", unit, 6.0, 13.0)
        for bit, units, cap in zip(BITS, UNITS, caps):
            check_range(f"sides.{side}.bit_caps_ff {bit} in units", cap / unit, 0.75 * units, 1.25 * units)
        check_range(f"sides.{side}.termination_ff in units", termination / unit, 0.75, 1.25)
        sides[side] = {"bit_caps_ff": caps, "termination_ff": termination,
                       "top_ff": values[f"c_{side}_top"], "vss_ff": values[f"c_{side}_vss"]}
    return sides


def measure_charge_sharing(runner, env, weights):
    runner.run("charge_sharing", charge_sharing_deck(env), ["charge_sharing.txt"])
    table = read_table(runner.folder / "charge_sharing.txt",
                       ["v(clks)", "v(topp)", "v(topn)", "v(p_b9)", "v(p_b0)", "v(n_b9)", "v(n_b0)",
                        "v(up_p_source)", "v(up_n_source)"])
    t = table["time"]
    half = env["vdd"] / 2
    fall = crossing(t, table["v(clks)"], half, rising=False, after=1e-9)
    if not SHARE_T_FALL < fall < SHARE_T_P - 1.5e-9:
        raise ParamsError(f"charge_sharing: CLKS fell at {fall * 1e9:.3f} ns, not before the switch")
    results = {}
    for side, switch, end in (("p", SHARE_T_P, SHARE_T_N), ("n", SHARE_T_N, SHARE_T_END)):
        edge = crossing(t, table[f"v(up_{side}_source)"], half, rising=True)
        if abs(edge - switch - 0.05e-9) > 0.1e-9:
            raise ParamsError(f"charge_sharing: side {side}'s UP source rose at {edge * 1e9:.3f} ns")

        def mean(name, start, stop):
            if start < t[0] or stop > t[-1]:
                raise ParamsError(f"charge_sharing: the run does not cover {name}'s window")
            return float(np.mean(np.interp(np.linspace(start, stop, 21), t, table[name])))

        steps = {}
        for node in (f"v(top{side})", f"v({side}_b9)", f"v({side}_b0)"):
            before = mean(node, edge - 0.9e-9, edge - 0.1e-9)
            steps[node] = mean(node, end - 0.6e-9, end - 0.1e-9) - before
            # the top plate and B9 must be still; B0, one unit through the smallest VREF switch,
            # may trail by a few hundred uV at ss -40 C, 1/512 of which reaches the top plate
            if node.endswith("b0)"):
                continue
            moved = mean(node, end - 0.6e-9, end - 0.1e-9) - mean(node, end - 1.2e-9, end - 0.7e-9)
            drift = mean(node, edge - 0.5e-9, edge - 0.1e-9) - mean(node, edge - 0.9e-9, edge - 0.5e-9)
            if abs(moved) > SETTLED_V:
                raise ParamsError(f"charge_sharing: {node} still moves by {abs(moved) * 1e6:.1f} uV "
                                  f"at the end of side {side}'s window")
            if abs(drift) > SETTLED_V:
                raise ParamsError(f"charge_sharing: {node} moves by {abs(drift) * 1e6:.1f} uV before "
                                  f"side {side} switches")
        bottom = steps[f"v({side}_b9)"]
        trail = bottom - steps[f"v({side}_b0)"]
        if abs(trail) > 2e-3:
            raise ParamsError(f"charge_sharing: side {side}'s B0 moved {trail * 1e3:.2f} mV less than B9")
        check_range(f"charge_sharing: side {side} bottom-plate step (V)", bottom, 0.5, 0.7)
        gain = check_range(f"sides.{side}.gain", steps[f"v(top{side})"] / bottom, 0.90, 0.999)
        bits = sum(weights[side]["bit_caps_ff"])
        load = bits / gain - bits - weights[side]["termination_ff"]
        results[side] = {"gain": gain,
                         "top_load_ff": check_range(f"sides.{side}.top_load_ff", load, 1.0, 1000.0),
                         "bottom_step_v": bottom, "top_step_v": steps[f"v(top{side})"],
                         "b0_trail_v": trail}
    return results


def measure_sampler(runner, env):
    outputs = [f"sampler_{index}.txt" for index in range(len(LEVELS))]
    runner.run("sampler", sampler_deck(env), outputs)
    half = env["vdd"] / 2
    rows = []
    for index, level in enumerate(LEVELS):
        table = read_table(runner.folder / outputs[index], ["v(source)", "v(top)", "v(clks)"])
        t = table["time"]
        source = table["v(source)"]
        top = table["v(top)"]
        if abs(source[-1] - (level + SAMPLER_STEP / 2)) > 1e-6:
            raise ParamsError(f"sampler: run {index} did not hold the level {level} V")
        fall = crossing(t, table["v(clks)"], half, rising=False, after=SAMPLER_T_STEP)
        track = (t > SAMPLER_T_STEP) & (t < fall - 0.2e-9)
        tau = time_constant(t[track], (source - top)[track], SAMPLER_STEP)
        residue = SAMPLER_STEP * math.exp(-(fall - SAMPLER_T_STEP) / tau)
        if residue > 10e-6:
            raise ParamsError(f"sampler: at {level} V the step is not settled at the CLKS fall "
                              f"(tau {tau * 1e9:.2f} ns)")
        window = np.linspace(fall + 1.5e-9, fall + 2.5e-9, 21)
        if window[-1] > t[-1]:
            raise ParamsError("sampler: the run ends before the held value is read")
        held = np.interp(window, t, top)
        if np.ptp(held) > SETTLED_V:
            raise ParamsError(f"sampler: at {level} V the held top plate still moves")
        pedestal = float(np.mean(held)) - source[-1]
        rows.append((level, check_range(f"sampler: tau at {level} V (ns)", tau * 1e9, 0.2, 10.0),
                     check_range(f"sampler: pedestal at {level} V (mV)", pedestal * 1e3, -20.0, 20.0)))
    levels = np.array([row[0] for row in rows])
    tau_fit = quadratic(levels - VCM, [row[1] for row in rows])
    pedestal_fit = quadratic(levels + SAMPLER_STEP / 2 - VCM, [row[2] for row in rows])
    return {"tau_ns": tau_fit, "pedestal_mv": pedestal_fit, "points": rows}


def measure_comparator(runner, env):
    names = ["p16", "n16", "n1", "p1"]
    outputs = [f"comparator_{name}.txt" for name in names]
    log = runner.run("comparator", comparator_deck(env), outputs)
    vdd = env["vdd"]
    trials = []
    for match in re.finditer(r"^trial (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        trial = (number("comparator trial input", match.group(2)) + 0.5) * 2 * BRACKET / 2 ** BISECTIONS
        level_p, level_n, level_v = (number("comparator trial output", match.group(k)) for k in (3, 4, 5))
        if level_v < 0.5 * vdd or min(level_p, level_n) > 0.1 * vdd or max(level_p, level_n) < 0.9 * vdd:
            raise ParamsError(f"comparator: no decision at {trial * 1e3:.4f} mV within "
                              f"{TRIAL_END * 1e9:g} ns")
        trials.append((trial, level_p > level_n))
    if len(trials) != BISECTIONS + 2:
        raise ParamsError(f"comparator: {len(trials)} bisection trials logged, {BISECTIONS + 2} expected")
    if trials[0][1] or not trials[1][1]:
        raise ParamsError(f"comparator: the offset lies outside +-{BRACKET * 1e3:g} mV")
    offset, width = offset_from_trials([row[0] for row in trials], [row[1] for row in trials])
    if width > RESOLUTION:
        raise ParamsError(f"comparator: the offset's bracket is {width * 1e3:.3f} mV wide")
    results = read_results(log, ["ksum", "tint_ns", "noise_mv", "noise_pair_mv"])
    if abs((results["ksum"] + 1) / 2 * 2 * BRACKET / 2 ** BISECTIONS - offset) > 1e-12:
        raise ParamsError("comparator: the deck's centre differs from the trials' bracket")
    half = vdd / 2
    times = {}
    for name, output in zip(names, outputs):
        table = read_table(runner.folder / output, ["v(clkc)", "v(valid)", "v(outp)", "v(outn)"])
        t = table["time"]
        rise = crossing(t, table["v(clkc)"], half, rising=True)
        valid = crossing(t, table["v(valid)"], half, rising=True, after=rise)
        high = table["v(outp)"][-1] > table["v(outn)"][-1]
        if high != name.startswith("p"):
            raise ParamsError(f"comparator: the {name} comparison decided the wrong way")
        times[name] = valid - rise
    t1 = (times["p1"] + times["n1"]) / 2
    t16 = (times["p16"] + times["n16"]) / 2
    tau = regeneration_tau(t1, t16, 16)
    if not results["noise_mv"] > 0.5 * results["noise_pair_mv"]:
        raise ParamsError(f"comparator: .noise gives {results['noise_mv']:.3g} mV, under half of the "
                          f"pair's own {results['noise_pair_mv']:.3g} mV: a device has lost its noise")
    return {
        "offset_mv": check_range("comparator.offset_mv", offset * 1e3, -BRACKET * 1e3, BRACKET * 1e3),
        "noise_mv": check_range("comparator.noise_mv", results["noise_mv"], 0.05, 3.0),
        "decision_1lsb_ns": check_range("comparator.decision_1lsb_ns", t1 * 1e9, 0.1, 5.0),
        "regeneration_tau_ns": check_range("comparator.regeneration_tau_ns", tau * 1e9, 0.005, 1.0),
        "times_ns": {name: value * 1e9 for name, value in times.items()},
        "tint_ns": check_range("comparator tint (ns)", results["tint_ns"], 0.01, 5.0),
        "bracket_mv": width * 1e3,
        "trials": len(trials),
    }


def measure_clock(runner, env):
    runner.run("clock", clock_deck(env), ["clock.txt"])
    table = read_table(runner.folder / "clock.txt", ["v(clks)", "v(clkc)", "v(step)"])
    t = table["time"]
    half = env["vdd"] / 2
    fall = crossing(t, table["v(clks)"], half, rising=False)
    if crossing_or_none(t, table["v(clkc)"], half, True, None, fall) is not None:
        raise ParamsError("clock: CLKC rose while CLKS was high")
    clkc = crossing(t, table["v(clkc)"], half, rising=True, after=fall)
    if crossing_or_none(t, table["v(step)"], half, True, fall, clkc) is not None:
        raise ParamsError("clock: STEP rose before the first CLKC")
    step = crossing(t, table["v(step)"], half, rising=True, after=clkc)
    return {"start_ns": check_range("clock.start_ns", (clkc - fall) * 1e9, 0.1, 5.0),
            "timeout_ns": check_range("clock.timeout_ns", (step - clkc) * 1e9, 0.5, 8.0)}


def crossing_or_none(t, y, level, rising, after, before):
    try:
        at = crossing(t, y, level, rising=rising, after=after)
    except ParamsError:
        return None
    return at if at < before else None




def environment():
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise ParamsError(f"{key} is not set: run this as a signoff command bench")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "params"
    for path in (header, netlist):
        if not path.is_file():
            raise ParamsError(f"{path} does not exist")
    # the decks need no $ROOT; if signoff's files hold one, it is substituted into local copies
    root = str(Path.cwd().resolve())
    folder.mkdir(parents=True, exist_ok=True)
    for key, path in (("header", header), ("netlist", netlist)):
        text = path.read_text()
        if "$ROOT" in text:
            local = folder / f"{key}.spice"
            local.write_text(text.replace("$ROOT", root))
            path = local
        env[key] = str(path)
    header_text = Path(env["header"]).read_text()
    seeds = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", header_text, re.MULTILINE | re.IGNORECASE)
    if len(seeds) != 1:
        raise ParamsError("the header sets no single .option seed")
    seed = int(seeds[0])
    if os.environ.get("SIGNOFF_SEED") and number("SIGNOFF_SEED", os.environ["SIGNOFF_SEED"]) != seed:
        raise ParamsError("SIGNOFF_SEED differs from the header's seed")
    vdds = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    vdd = number("SIGNOFF_VDD", os.environ["SIGNOFF_VDD"])
    if len(vdds) != 1 or abs(number("the header's vdd", vdds[0]) - vdd) > 1e-9:
        raise ParamsError("the header's .param vdd differs from SIGNOFF_VDD")
    mismatch = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", header_text, re.MULTILINE | re.IGNORECASE)
    temp = number("SIGNOFF_TEMP", os.environ["SIGNOFF_TEMP"])
    env.update(corner=os.environ["SIGNOFF_CORNER"], vdd=vdd, temp=int(temp) if temp == int(temp) else temp,
               seed=seed, mismatch=bool(mismatch and int(mismatch[0])), folder=folder)
    return env


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="the JSON file to write")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        env = environment()
        runner = Runner(env["folder"])
        weights = measure_weights(runner, env)
        sharing = measure_charge_sharing(runner, env, weights)
        comparator = measure_comparator(runner, env)
        sampler = measure_sampler(runner, env)
        clock = measure_clock(runner, env)
    except ParamsError as error:
        print(f"params: error: {error}", file=sys.stderr)
        return 1

    sides = {side: {"bit_caps_ff": weights[side]["bit_caps_ff"],
                    "termination_ff": weights[side]["termination_ff"],
                    "top_load_ff": sharing[side]["top_load_ff"],
                    "gain": sharing[side]["gain"]} for side in SIDES}
    sources = {}
    for side in SIDES:
        sources[f"sides.{side}.bit_caps_ff"] = "weights"
        sources[f"sides.{side}.termination_ff"] = "weights"
        sources[f"sides.{side}.top_load_ff"] = "charge_sharing"
        sources[f"sides.{side}.gain"] = "charge_sharing"
    for key in ("offset_mv", "noise_mv", "decision_1lsb_ns", "regeneration_tau_ns"):
        sources[f"comparator.{key}"] = "comparator"
    for key in ("tau_ns", "pedestal_mv"):
        sources[f"sampler.{key}"] = "sampler"
    for key in ("start_ns", "timeout_ns"):
        sources[f"clock.{key}"] = "clock"
    params = {
        "corner": env["corner"], "temp_c": env["temp"], "vdd": env["vdd"], "vref": VREF, "vcm": VCM,
        "seed": env["seed"],
        "sides": sides,
        "comparator": {key: comparator[key] for key in
                       ("offset_mv", "noise_mv", "decision_1lsb_ns", "regeneration_tau_ns")},
        "sampler": {"tau_ns": sampler["tau_ns"], "pedestal_mv": sampler["pedestal_mv"]},
        "clock": clock,
        "sources": sources,
    }
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(params, indent=1) + "\n")

    # a readable account beside the decks, and the CPU time of each
    lines = [f"params: {env['corner']}, seed {env['seed']}, mismatch {'on' if env['mismatch'] else 'off'}"]
    for side in SIDES:
        lines.append(f"params: side {side}: bits {' '.join(f'{c:.2f}' for c in sides[side]['bit_caps_ff'])} fF, "
                     f"termination {sides[side]['termination_ff']:.3f} fF, top to VSS {weights[side]['vss_ff']:.1f} fF, "
                     f"top to all {weights[side]['top_ff']:.1f} fF (weights)")
        lines.append(f"params: side {side}: gain {sides[side]['gain']:.5f} (top {sharing[side]['top_step_v']:.5f} V "
                     f"over bottom {sharing[side]['bottom_step_v']:.5f} V, B0 short by "
                     f"{sharing[side]['b0_trail_v'] * 1e6:.0f} uV), top load "
                     f"{sides[side]['top_load_ff']:.2f} fF (charge_sharing)")
    lines.append(f"params: comparator offset {comparator['offset_mv']:.4f} mV (bracket "
                 f"{comparator['bracket_mv']:.4f} mV), noise {comparator['noise_mv']:.4f} mV, decision "
                 f"{comparator['decision_1lsb_ns']:.4f} ns, tau {comparator['regeneration_tau_ns']:.4f} ns, "
                 f"tint {comparator['tint_ns']:.4f} ns, decisions "
                 + " ".join(f"{k} {v:.4f}" for k, v in comparator["times_ns"].items()) + " ns (comparator)")
    for level, tau, pedestal in sampler["points"]:
        lines.append(f"params: sampler at {level:.3f} V: tau {tau:.4f} ns, pedestal {pedestal:.4f} mV (sampler)")
    lines.append(f"params: clock start {clock['start_ns']:.4f} ns, timeout {clock['timeout_ns']:.4f} ns (clock)")
    lines.append("params: CPU s " + ", ".join(f"{k} {v:.1f}" for k, v in runner.cpu.items())
                 + f", total {sum(runner.cpu.values()):.1f}; wall {time.time() - started:.1f} s")
    lines.append(f"params: wrote {out}")
    (env["folder"] / "params.log").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

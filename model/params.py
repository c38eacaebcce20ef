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
from decimal import Decimal
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sar.measure import LSB  # noqa: E402

DECKS = ["weights", "charge_sharing", "sampler", "comparator", "kick", "clock"]
UNITS = [160, 128, 96, 64, 32, 16, 8, 4, 2, 1]
BITS = [f"b{bit}" for bit in range(9, -1, -1)]
SIDES = ["p", "n"]

# finest offset bracket that the comparator's bisection may leave
RESOLUTION = 0.05e-3

# largest top-plate or held-value movement still counted as settled
SETTLED_V = 20e-6

# the reset kick is read this long after CLKC falls, under the least time that the loop leaves
# between a CLKC fall and the next rise (about 1.7 ns at ff)
KICK_READ = 1e-9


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


def read_results(log, names):
    """Values that a deck printed as 'result_NAME = VALUE'."""
    found = {}
    for match in re.finditer(r"^result_(\w+) = (\S+)\s*$", log, re.MULTILINE):
        found[match.group(1)] = match.group(2)
    return {name: number(name, found.get(name)) for name in names}


# the block decks


# the sampler deck's level for each run
LEVEL_LINE = r"^\s*alter\s+vlevel\s+dc\s*=(.*)$"

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(name, text):
    """A plain SPICE number with an optional scale factor (25n, 10m, 1meg), or ParamsError. The
    scale shifts the decimal exponent, so that 25n reads exactly as 25e-9."""
    match = NUMBER.fullmatch(text.strip()) if isinstance(text, str) else None
    if match is None:
        raise ParamsError(f"{name}: {text!r} is not a plain number")
    mantissa, scale = match.groups()
    return float(Decimal(mantissa).scaleb(SCALES[scale.lower()] if scale else 0))


def bench_text(name):
    path = ROOT / "benches" / f"model_{name}.sp"
    if not path.is_file():
        raise ParamsError(f"{path} does not exist")
    return path.read_text()


def with_header(text, header, netlist):
    """A plain deck with the corner's header and netlist included after its title line, as signoff
    runs one, and $ROOT substituted."""
    first, _, body = text.partition("\n")
    return f"{first}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}"


def deck(name, env):
    """benches/model_NAME.sp through the corner's header and netlist."""
    return with_header(bench_text(name), env["header"], env["netlist"])


def title(text):
    return text.partition("\n")[0]


def deck_parameters(text):
    """The .param assignments of a deck by lower-case name, as written."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"\.param\s", line, re.IGNORECASE):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]*)", line[len(".param"):]):
            if name.lower() in found:
                raise ParamsError(f"'{title(text)}' sets {name} twice")
            found[name.lower()] = value
    return found


def deck_parameter(text, name):
    """The number that a deck's .param lines give name, or ParamsError."""
    value = deck_parameters(text).get(name.lower())
    if value is None:
        raise ParamsError(f"'{title(text)}' sets no .param {name}")
    return spice_number(f".param {name}", value)


def deck_numbers(text, pattern, name):
    """The numbers caught by the one group of pattern, line by line in deck order, or ParamsError
    when no line matches."""
    values = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not values:
        raise ParamsError(f"'{title(text)}' gives no {name}")
    return [spice_number(name, value) for value in values]


def references():
    """vref and vcm of the model, which every block deck that sets them must set alike."""
    found = {"vref": set(), "vcm": set()}
    for name in DECKS:
        text = bench_text(name)
        settings = deck_parameters(text)
        for key in found:
            if key in settings:
                found[key].add(deck_parameter(text, key))
    for key, values in found.items():
        if len(values) != 1:
            raise ParamsError(f"the block decks set {key} to {sorted(values) or 'nothing'}, one value needed")
    return found["vref"].pop(), found["vcm"].pop()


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
    log = runner.run("weights", deck("weights", env))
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
    text = deck("charge_sharing", env)
    t_fall, t_p, t_n, t_end = (deck_parameter(text, name) for name in ("t_fall", "t_p", "t_n", "t_end"))
    runner.run("charge_sharing", text, ["charge_sharing.txt"])
    table = read_table(runner.folder / "charge_sharing.txt",
                       ["v(clks)", "v(topp)", "v(topn)", "v(p_b9)", "v(p_b0)", "v(n_b9)", "v(n_b0)",
                        "v(up_p_source)", "v(up_n_source)"])
    t = table["time"]
    half = env["vdd"] / 2
    fall = crossing(t, table["v(clks)"], half, rising=False, after=1e-9)
    if not t_fall < fall < t_p - 1.5e-9:
        raise ParamsError(f"charge_sharing: CLKS fell at {fall * 1e9:.3f} ns, not before the switch")
    results = {}
    for side, switch, end in (("p", t_p, t_n), ("n", t_n, t_end)):
        edge = crossing(t, table[f"v(up_{side}_source)"], half, rising=True)
        if not switch < edge < switch + 0.15e-9:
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
    text = deck("sampler", env)
    levels = deck_numbers(text, LEVEL_LINE, "sampler level")
    step, t_step, vcm = (deck_parameter(text, name) for name in ("step", "t_step", "vcm"))
    outputs = [f"sampler_{index}.txt" for index in range(len(levels))]
    runner.run("sampler", text, outputs)
    half = env["vdd"] / 2
    rows = []
    for index, level in enumerate(levels):
        table = read_table(runner.folder / outputs[index], ["v(source)", "v(top)", "v(clks)"])
        t = table["time"]
        source = table["v(source)"]
        top = table["v(top)"]
        if abs(source[-1] - (level + step / 2)) > 1e-6:
            raise ParamsError(f"sampler: run {index} did not hold the level {level} V")
        fall = crossing(t, table["v(clks)"], half, rising=False, after=t_step)
        track = (t > t_step) & (t < fall - 0.2e-9)
        tau = time_constant(t[track], (source - top)[track], step)
        residue = step * math.exp(-(fall - t_step) / tau)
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
    levels = np.array(levels)
    tau_fit = quadratic(levels - vcm, [row[1] for row in rows])
    pedestal_fit = quadratic(levels + step / 2 - vcm, [row[2] for row in rows])
    return {"tau_ns": tau_fit, "pedestal_mv": pedestal_fit, "points": rows}


def measure_comparator(runner, env):
    names = ["p16", "n16", "n1", "p1"]
    outputs = [f"comparator_{name}.txt" for name in names]
    text = deck("comparator", env)
    bracket, bisections, trial_end = (deck_parameter(text, name) for name in ("bracket", "bisections", "trial_end"))
    if bisections != int(bisections) or bisections < 1:
        raise ParamsError(f"comparator: .param bisections = {bisections:g} is not a positive whole number")
    bisections = int(bisections)
    log = runner.run("comparator", text, outputs)
    vdd = env["vdd"]
    trials = []
    for match in re.finditer(r"^trial (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        trial = (number("comparator trial input", match.group(2)) + 0.5) * 2 * bracket / 2 ** bisections
        level_p, level_n, level_v = (number("comparator trial output", match.group(k)) for k in (3, 4, 5))
        if level_v < 0.5 * vdd or min(level_p, level_n) > 0.1 * vdd or max(level_p, level_n) < 0.9 * vdd:
            raise ParamsError(f"comparator: no decision at {trial * 1e3:.4f} mV within "
                              f"{trial_end * 1e9:g} ns")
        trials.append((trial, level_p > level_n))
    if len(trials) != bisections + 2:
        raise ParamsError(f"comparator: {len(trials)} bisection trials logged, {bisections + 2} expected")
    if trials[0][1] or not trials[1][1]:
        raise ParamsError(f"comparator: the offset lies outside +-{bracket * 1e3:g} mV")
    offset, width = offset_from_trials([row[0] for row in trials], [row[1] for row in trials])
    if width > RESOLUTION:
        raise ParamsError(f"comparator: the offset's bracket is {width * 1e3:.3f} mV wide")
    results = read_results(log, ["ksum", "tint_ns", "noise_mv", "noise_pair_mv"])
    if abs((results["ksum"] + 1) / 2 * 2 * bracket / 2 ** bisections - offset) > 1e-12:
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
        "offset_mv": check_range("comparator.offset_mv", offset * 1e3, -bracket * 1e3, bracket * 1e3),
        "noise_mv": check_range("comparator.noise_mv", results["noise_mv"], 0.05, 3.0),
        "decision_1lsb_ns": check_range("comparator.decision_1lsb_ns", t1 * 1e9, 0.1, 5.0),
        "regeneration_tau_ns": check_range("comparator.regeneration_tau_ns", tau * 1e9, 0.005, 1.0),
        "times_ns": {name: value * 1e9 for name, value in times.items()},
        "tint_ns": check_range("comparator tint (ns)", results["tint_ns"], 0.01, 5.0),
        "bracket_mv": width * 1e3,
        "trials": len(trials),
    }


def reset_kick(tables, vdd, input_v):
    """Differential and common-mode shift of the top plates from just before CLKC rises to
    KICK_READ after it falls, from one comparison of each sign (tables "p" and "n", each with time,
    v(topp), v(topn), v(clkc), v(outp), v(outn)). The differential is in LSB, positive toward the
    decision just made, and the common mode in mV."""
    half = vdd / 2
    shifts = {}
    for sign, name in ((1, "p"), (-1, "n")):
        table = tables[name]
        t = table["time"]
        rise = crossing(t, table["v(clkc)"], half, rising=True)
        fall = crossing(t, table["v(clkc)"], half, rising=False, after=rise)
        if fall + KICK_READ > t[-1]:
            raise ParamsError(f"kick: the {name} run ends before {KICK_READ * 1e9:g} ns after CLKC falls")
        if (table["v(outp)"][-1] > table["v(outn)"][-1]) != (sign > 0):
            raise ParamsError(f"kick: the {name} comparison decided the wrong way")
        before, after = np.interp([rise - 50e-12, fall + KICK_READ], t, table["v(topp)"] - table["v(topn)"])
        if abs(before - sign * input_v) > 0.05 * input_v:
            raise ParamsError(f"kick: the {name} run held {before * 1e3:.3f} mV, not {sign * input_v * 1e3:.3f} mV")
        common = np.interp([rise - 50e-12, fall + KICK_READ], t, (table["v(topp)"] + table["v(topn)"]) / 2)
        shifts[name] = (after - before, common[1] - common[0])
    return {"kick_lsb": (shifts["p"][0] - shifts["n"][0]) / 2 / LSB,
            "kick_cm_mv": (shifts["p"][1] + shifts["n"][1]) / 2 * 1e3}


def measure_kick(runner, env):
    text = deck("kick", env)
    if abs(deck_parameter(text, "lsb") - LSB) > 1e-12:
        raise ParamsError(f"kick: the deck's lsb differs from the converter's {LSB:g} V")
    input_v = deck_parameter(text, "input") * LSB
    runner.run("kick", text, ["kick_p.txt", "kick_n.txt"])
    names = ["v(topp)", "v(topn)", "v(clkc)", "v(outp)", "v(outn)"]
    tables = {name: read_table(runner.folder / f"kick_{name}.txt", names) for name in ("p", "n")}
    kick = reset_kick(tables, env["vdd"], input_v)
    return {"kick_lsb": check_range("comparator.kick_lsb", kick["kick_lsb"], -2.0, 2.0),
            "kick_cm_mv": check_range("comparator.kick_cm_mv", kick["kick_cm_mv"], -50.0, 50.0)}


def measure_clock(runner, env):
    runner.run("clock", deck("clock", env), ["clock.txt"])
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
        vref, vcm = references()
        runner = Runner(env["folder"])
        weights = measure_weights(runner, env)
        sharing = measure_charge_sharing(runner, env, weights)
        comparator = measure_comparator(runner, env)
        comparator.update(measure_kick(runner, env))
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
        sources[f"sides.{side}.bit_caps_ff"] = "benches/model_weights.sp"
        sources[f"sides.{side}.termination_ff"] = "benches/model_weights.sp"
        sources[f"sides.{side}.top_load_ff"] = "benches/model_charge_sharing.sp"
        sources[f"sides.{side}.gain"] = "benches/model_charge_sharing.sp"
    for key in ("offset_mv", "noise_mv", "decision_1lsb_ns", "regeneration_tau_ns"):
        sources[f"comparator.{key}"] = "benches/model_comparator.sp"
    for key in ("kick_lsb", "kick_cm_mv"):
        sources[f"comparator.{key}"] = "benches/model_kick.sp"
    for key in ("tau_ns", "pedestal_mv"):
        sources[f"sampler.{key}"] = "benches/model_sampler.sp"
    for key in ("start_ns", "timeout_ns"):
        sources[f"clock.{key}"] = "benches/model_clock.sp"
    params = {
        "corner": env["corner"], "temp_c": env["temp"], "vdd": env["vdd"], "vref": vref, "vcm": vcm,
        "seed": env["seed"],
        "sides": sides,
        "comparator": {key: comparator[key] for key in
                       ("offset_mv", "noise_mv", "decision_1lsb_ns", "regeneration_tau_ns", "kick_lsb",
                        "kick_cm_mv")},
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
    lines.append(f"params: reset kick {comparator['kick_lsb']:.4f} LSB toward the decision and "
                 f"{comparator['kick_cm_mv']:.3f} mV of common mode, {KICK_READ * 1e9:g} ns after CLKC falls (kick)")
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

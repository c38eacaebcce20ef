"""Runs model/sar_adc_model.sv in Icarus on a list of differential inputs."""
import json
import math
import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "tb_model.sv", ROOT / "model" / "sar_adc_model.sv", ROOT / "rtl" / "sar_logic.sv"]
FULL_SCALE = 2.4
LSB = FULL_SCALE / 1024
RATE_HZ = 10e6
BITS = 11


def parameter_lines(params):
    """The model's parameter file, in the order that sar_analog_model reads it."""
    sides = params["sides"]
    comparator = params["comparator"]
    sampler = params["sampler"]
    timing = params["timing"]
    residue = params["residue_fraction"]
    if len(residue) != 11:
        raise ValueError(f"expected 11 residue fractions, got {len(residue)}")
    if timing["valid_to_step_ns"] < timing["valid_width_ns"] or timing["step_to_clock_ns"] < 0.3:
        raise ValueError(f"loop timing out of order: {timing}")
    lines = [("vref", params["vref"]), ("vcm", params["vcm"]), ("temp_c", params["temp_c"])]
    for side in ("p", "n"):
        caps = sides[side]["bit_caps_ff"]
        if len(caps) != 10:
            raise ValueError(f"side {side}: expected 10 bit capacitances, got {len(caps)}")
        lines += [(f"cap_{side}{9 - index}", value) for index, value in enumerate(caps)]
        lines += [(f"termination_{side}", sides[side]["termination_ff"]), (f"load_{side}", sides[side]["top_load_ff"])]
    lines += [("offset", comparator["offset_mv"]), ("noise_rms", comparator["noise_mv"]),
              ("decision_1lsb", comparator["decision_1lsb_ns"]),
              ("regeneration_tau", comparator["regeneration_tau_ns"]), ("kick", comparator["kick_lsb"]),
              ("timeout", params["clock"]["timeout_ns"])]
    lines += [(f"tau{index}", value) for index, value in enumerate(sampler["tau_ns"])]
    lines += [(f"pedestal{index}", value) for index, value in enumerate(sampler["pedestal_mv"])]
    lines += [("start_delay", params["clock"]["start_ns"]), ("valid_width", timing["valid_width_ns"]),
              ("valid_to_step", timing["valid_to_step_ns"]), ("step_to_clock", timing["step_to_clock_ns"])]
    lines += [(f"residue{index + 1}", value) for index, value in enumerate(residue)]
    lines += [("residue_after_timeout", params["residue_after_timeout"])]
    for name, value in lines:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"parameter {name} is not a finite number: {value!r}")
    return "".join(f"{name} {value:.9g}\n" for name, value in lines)


def compile_model(work):
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    compiled = work / "tb_model.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_model", "-o", str(compiled), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return compiled


def convert(params, inputs, work, name, noise=True, seed=1):
    """Codes for inputs (rows of vinp, vinn, slopep, slopen in V and V/ns): an array of codes
    (-1 where DONE did not rise), of raw decisions r1..r11 and of timeouts, one row a conversion."""
    work = pathlib.Path(work)
    compiled = work / "tb_model.vvp"
    if not compiled.exists():
        compile_model(work)
    (work / f"{name}.params").write_text(parameter_lines(params))
    np.savetxt(work / f"{name}.inputs", np.asarray(inputs, dtype=float), fmt="%.12g")
    command = ["vvp", "-n", str(compiled), f"+params={work / name}.params", f"+inputs={work / name}.inputs",
               f"+codes={work / name}.codes", f"+seed={seed}"] + ([] if noise else ["+noiseless"])
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the model failed on {name}:\n{result.stdout}{result.stderr}")
    return read_codes(work / f"{name}.codes", len(inputs))


def read_codes(path, count):
    codes, raw, timed_out = [], [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or len(fields[1]) != BITS or len(fields[2]) != BITS:
            raise ValueError(f"{path}:{number}: unreadable line '{line}'")
        codes.append(int(fields[0]))
        raw.append([int(bit) for bit in fields[1]])
        timed_out.append([int(bit) for bit in fields[2]])
    if len(codes) != count:
        raise ValueError(f"{path}: {len(codes)} conversions for {count} inputs")
    return np.array(codes), np.array(raw), np.array(timed_out)


def differential_inputs(values, vcm, slopes=None):
    """Rows for differential inputs about vcm, each side taking half."""
    values = np.asarray(values, dtype=float)
    slopes = np.zeros_like(values) if slopes is None else np.asarray(slopes, dtype=float)
    return np.column_stack([vcm + values / 2, vcm - values / 2, slopes / 2, -slopes / 2])


def sine_inputs(count, cycles, dbfs, vcm):
    """A coherent sine of cycles periods in count samples at dbfs of the 2.4 V differential full scale."""
    amplitude = FULL_SCALE / 2 * 10 ** (dbfs / 20)
    omega = 2 * math.pi * cycles / count * RATE_HZ * 1e-9
    phase = 2 * math.pi * cycles * np.arange(count) / count
    return differential_inputs(amplitude * np.sin(phase), vcm, amplitude * omega * np.cos(phase))


def ramp_inputs(step_lsb, vcm, span_lsb=516):
    """A rising ramp in steps of step_lsb from -span_lsb to +span_lsb LSB."""
    values = np.arange(-span_lsb, span_lsb + step_lsb / 2, step_lsb) * LSB
    return differential_inputs(values, vcm), values / LSB


def load_params(path):
    return json.loads(pathlib.Path(path).read_text())

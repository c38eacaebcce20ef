#!/usr/bin/env python3
"""The real-number model at one corner or mismatch sample: block decks for its parameters, then a
sine near Nyquist, a noiseless ramp in eighth-LSB steps and the DC set. The converter bench
(benches/converter_bench.py) runs it on the residues, loop timing and codes of its own transistor
run; run alone (model_mismatch) it takes the block decks only, with a settled DAC."""
import json
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import linearity, run_model, spectrum  # noqa: E402
from model.params import SPICEINIT  # noqa: E402
from sar import measure  # noqa: E402

SINE_POINTS = 4096
SINE_DBFS = -0.5
NYQUIST_FRACTION = 0.4975
RAMP_STEP_LSB = 0.125
MODEL_SEED = 20261225
# loop timing where no whole-converter run gives it (model_mismatch), from the typical column of the
# conversion-timing table (reset and loop, VALID to UP or DN, 96C step settled); only timeouts depend on it
TABLE_TIMING = {"valid_width_ns": 0.3, "valid_to_step_ns": 0.5, "step_to_clock_ns": 1.0}


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "" and name != "SIGNOFF_SEED":
        raise SystemExit(f"{name} is not set: run this script as a signoff command bench")
    return value


def block_parameters(folder):
    out = folder / "blocks.json"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "params.py"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "blocks.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"block simulations failed:\n{result.stdout}{result.stderr}")
    return json.loads(out.read_text())


def transistor_parameters(time, waves, records):
    """Residue fractions per comparison, the residue after a timeout and the loop timing, from the
    DC set on transistors."""
    residue = measure.comparison_fractions([measure.residue_fractions(time, waves, record) for record in records])
    cycles = [cycle for record in records for cycle in measure.loop_timing(time, waves, record)]
    if not cycles:
        raise SystemExit("no comparison with VALID and STEP in the transistor run")
    timing = {f"{name}_ns": float(np.median([cycle[name] for cycle in cycles])) * 1e9
              for name in ("valid_width", "valid_to_step", "step_to_clock")}
    # the DC set meets few timeouts or none, too few for a fraction of their own
    timeouts = sum(len(measure.timeout_residues(time, waves, record)) for record in records)
    residue_after_timeout = max(residue)
    notes = [f"{timeouts} timeouts in the DC set: the residue after a timeout is taken as the largest fraction"]
    codes = [record["code"] for record in records]
    return residue, residue_after_timeout, timing, codes, notes


def reversal_figures(codes):
    valid = codes[codes >= 0]
    if len(valid) != len(codes):
        raise SystemExit(f"{len(codes) - len(valid)} ramp conversions gave no code")
    return linearity.reversals(valid)


def print_parameters(params, sources, log):
    rows = []
    for side in ("p", "n"):
        values = params["sides"][side]
        rows.append((f"sides.{side}.bit_caps_ff", " ".join(f"{value:.2f}" for value in values["bit_caps_ff"])))
        for name in ("termination_ff", "top_load_ff", "gain"):
            rows.append((f"sides.{side}.{name}", f"{values[name]:.5g}"))
    for group in ("comparator", "sampler", "clock", "timing"):
        for name, value in params[group].items():
            text = " ".join(f"{item:.4g}" for item in value) if isinstance(value, list) else f"{value:.4g}"
            rows.append((f"{group}.{name}", text))
    rows.append(("residue_fraction", " ".join(f"{value:.4f}" for value in params["residue_fraction"])))
    rows.append(("residue_after_timeout", f"{params['residue_after_timeout']:.4f}"))
    log.append("parameter  value  source")
    for name, text in rows:
        source = sources.get(name) or sources.get(name.rsplit(".", 1)[0]) or "?"
        log.append(f"{name}  {text}  {source}")
    missing = [name for name, _ in rows if (sources.get(name) or sources.get(name.rsplit(".", 1)[0])) is None]
    if missing:
        raise SystemExit(f"no source for {', '.join(missing)}")


def run(folder, transistor=None):
    """Block decks, then the model; transistor is (time, waves, DC set records) of the converter
    run at this corner and sample, or None for the block decks alone with a settled DAC."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    params = block_parameters(folder)
    sources = dict(params.get("sources", {}))
    log = []
    if transistor is None:
        params["residue_fraction"] = [0.0] * len(measure.WEIGHTS)
        params["residue_after_timeout"] = 0.0
        params["timing"] = dict(TABLE_TIMING)
        sources["residue_fraction"] = sources["residue_after_timeout"] = "none: settled DAC (no whole-converter run)"
        sources["timing"] = "conversion-timing table, typical column (no whole-converter run)"
        transistor_codes = None
    else:
        residue, after, timing, transistor_codes, notes = transistor_parameters(*transistor)
        params["residue_fraction"] = residue
        params["residue_after_timeout"] = after
        params["timing"] = timing
        sources["residue_fraction"] = sources["residue_after_timeout"] = "benches/converter.sp (this run, DC set)"
        sources["timing"] = "benches/converter.sp (this run, DC set)"
        log += notes
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    print_parameters(params, sources, log)

    work = folder / "model"
    run_model.compile_model(work)
    vcm = params["vcm"]
    seed = MODEL_SEED + int(os.environ.get("SIGNOFF_SEED") or 0)

    # sine near Nyquist, noise on
    cycles = spectrum.pick_cycles(SINE_POINTS, NYQUIST_FRACTION)
    codes, _, timed_out = run_model.convert(params, run_model.sine_inputs(SINE_POINTS, cycles, SINE_DBFS, vcm),
                                            work, "sine", noise=True, seed=seed)
    if np.any(codes < 0):
        raise SystemExit(f"{int(np.sum(codes < 0))} sine conversions gave no code")
    dynamic = spectrum.analyse(codes, cycles)
    log.append(f"sine: {SINE_POINTS} points, bin {cycles} ({cycles / SINE_POINTS * 10:.4f} MHz at 10 MS/s), "
               f"{dynamic['signal_dbfs']:.2f} dBFS, {int(timed_out.sum())} timeouts, "
               f"SNR {dynamic['snr_db']:.2f} dB, THD {dynamic['thd_db']:.2f} dBc")

    # ramp, noise off
    ramp, ramp_lsb = run_model.ramp_inputs(RAMP_STEP_LSB, vcm)
    ramp_codes, _, _ = run_model.convert(params, ramp, work, "ramp", noise=False, seed=seed)
    reversed_codes = reversal_figures(ramp_codes)
    log.append(f"ramp: {len(ramp_lsb)} points from {ramp_lsb[0]:.1f} to {ramp_lsb[-1]:.1f} LSB in {RAMP_STEP_LSB} LSB steps")

    # DC set, noise off
    dc_values = measure.dc_inputs()
    dc_codes, _, _ = run_model.convert(params, run_model.differential_inputs(dc_values, vcm), work, "dc",
                                       noise=False, seed=seed)
    log.append("dc set: input_mv  model_code  transistor_code")
    for index, value in enumerate(dc_values):
        other = "-" if transistor_codes is None else transistor_codes[index]
        log.append(f"  {value * 1e3:8.1f}  {dc_codes[index]:4d}  {other}")

    print("\n".join(log))
    print(f"sndr_db = {dynamic['sndr_db']:.2f}")
    print(f"sfdr_db = {dynamic['sfdr_db']:.2f}")
    print(f"reversals = {reversed_codes['count']}")
    print(f"widest_reversal_lsb = {reversed_codes['widest_lsb']}")
    if transistor_codes is not None:
        if any(code is None for code in transistor_codes) or np.any(dc_codes < 0):
            raise SystemExit("a conversion of the DC set gave no code, so the agreement can't be judged")
        print(f"agreement_lsb = {int(np.max(np.abs(dc_codes - np.array(transistor_codes))))}")


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    environment("SIGNOFF_HEADER")
    environment("SIGNOFF_NETLIST")
    run(folder)


if __name__ == "__main__":
    main()

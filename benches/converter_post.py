#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sar import measure  # noqa: E402


def nanoseconds(value):
    return "-" if value is None else f"{value * 1e9:.2f}"


def report(time, waves):
    """Prints the converter's tables and figures from its waveforms and returns the DC set's
    records; SystemExit when a figure can't be computed."""
    try:
        records = measure.conversions(time, waves)
        dc_set = measure.dc_set(records)
        step = measure.largest_decision_step(time, records)
    except ValueError as error:
        raise SystemExit(str(error))
    print(f"decision_step_ps = {step * 1e12:.1f}")
    try:
        measure.check_decision_step(step)
    except ValueError as error:
        raise SystemExit(str(error))
    inputs = measure.dc_inputs()

    print("conversion  input_mv  code  done_ns  code_lag_ns  margin_ns  moves_high  worst_decision_ns  worst_valid_to_switch_ns  least_window_ns")
    for number, (record, value) in enumerate(zip(dc_set, inputs), start=1):
        cycles = measure.cycle_timing(time, waves, record)
        decisions = [cycle["decision"] for cycle in cycles if cycle["decision"] is not None]
        to_switch = [cycle["to_switch"] for cycle in cycles if cycle["to_switch"] is not None]
        windows = [cycle["settle_window"] for cycle in cycles if cycle["settle_window"] is not None]
        done = None if record["done"] is None else record["done"] - record["start"]
        print(f"{number:10d}  {value * 1e3:8.1f}  {record['code'] if record['code'] is not None else '-':>4}  "
              f"{nanoseconds(done):>7}  {nanoseconds(record['code_lag']):>11}  {nanoseconds(record['margin']):>9}  {record['moves_high']:10d}  "
              f"{nanoseconds(max(decisions) if decisions else None):>17}  "
              f"{nanoseconds(max(to_switch) if to_switch else None):>24}  "
              f"{nanoseconds(min(windows) if windows else None):>15}")

    print("conversion  comparison  decision_ns  valid_to_switch_ns  window_ns")
    for number, record in enumerate(dc_set, start=1):
        for index, cycle in enumerate(measure.cycle_timing(time, waves, record), start=1):
            print(f"{number:10d}  {index:10d}  {nanoseconds(cycle['decision']):>11}  "
                  f"{nanoseconds(cycle['to_switch']):>18}  {nanoseconds(cycle['settle_window']):>9}")

    residues = [measure.residues(time, waves, record) for record in dc_set]
    print("comparison  median_residue_lsb  worst_residue_lsb  worst_conversion")
    for index in range(len(measure.WEIGHTS)):
        column = [(values[index], number) for number, values in enumerate(residues, start=1)
                  if index < len(values) and values[index] is not None]
        if not column:
            print(f"{index + 1:10d}  {'-':>18}  {'-':>17}  {'-':>16}")
            continue
        worst, where = max(column)
        median = float(np.median([value for value, _ in column]))
        print(f"{index + 1:10d}  {median:18.3f}  {worst:17.3f}  {where:16d}")

    # the warm-up conversion is a zero input, whose comparisons can time out where the residue returns to zero
    warm_up = records[0]
    try:
        zero_timeouts = measure.timeouts(time, waves, warm_up)
    except ValueError as error:
        raise SystemExit(f"zero input: {error}")
    print(f"zero_input_timeouts = {zero_timeouts}")
    print(f"zero_input_margin_ns = {measure.end_margin([warm_up]) * 1e9:.3f}")

    codes = [record["code"] for record in dc_set]
    errors = measure.function_errors(dc_set)
    lags = [record["code_lag"] for record in dc_set if record["code_lag"] is not None]
    if lags:
        print(f"code_lag_ns = {max(lags) * 1e9:.3f}")
    print(f"end_margin_ns = {measure.end_margin(dc_set) * 1e9:.3f}")
    print(f"function_errors = {errors}")

    missing = []
    if any(code is None for code in codes):
        missing.append("fit_error_lsb: a conversion gave no code")
    else:
        print(f"fit_error_lsb = {measure.fit_error(inputs / measure.LSB, codes):.3f}")
    for name, figure in (("residue_lsb", lambda: measure.worst_residue(residues)),
                         ("code_ahead_ns", lambda: measure.code_ahead(dc_set) * 1e9)):
        try:
            print(f"{name} = {figure():.3f}")
        except ValueError as error:
            missing.append(f"{name}: {error}")
    if missing:
        raise SystemExit("not computed: " + "; ".join(missing))
    return dc_set


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = measure.load(folder / "converter.txt", measure.CONVERTER_COLUMNS)
    except (OSError, ValueError) as error:
        raise SystemExit(str(error))
    report(time, waves)


if __name__ == "__main__":
    main()

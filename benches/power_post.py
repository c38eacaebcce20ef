#!/usr/bin/env python3
"""Decisions and VALID widths of the power bench, whose logic runs as kit transistors."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sar import measure  # noqa: E402

LEVELS = 4


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = measure.load(folder / "power_waves.txt")
    records = measure.conversions(time, waves)
    if len(records) < LEVELS + 1:
        raise SystemExit(f"only {len(records)} conversions in the run, expected a warm-up and {LEVELS}")
    levels = records[1:LEVELS + 1]
    step = measure.largest_decision_step(time, records)
    print(f"decision_step_ps = {step * 1e12:.1f}")
    try:
        measure.check_decision_step(step)
    except ValueError as error:
        raise SystemExit(str(error))
    widths = [width for record in levels for width in measure.valid_widths(time, waves, record)]
    if not widths:
        raise SystemExit("no VALID pulse in the run")
    print("conversion  code  valid_pulses  narrowest_valid_ns")
    for number, record in enumerate(levels, start=1):
        own = measure.valid_widths(time, waves, record)
        narrowest = f"{min(own) * 1e9:.3f}" if own else "-"
        print(f"{number:10d}  {record['code'] if record['code'] is not None else '-':>4}  {len(own):12d}  {narrowest:>18}")
    print(f"valid_min_ns = {min(widths) * 1e9:.3f}")
    print(f"lost_decisions = {measure.lost_decisions(time, waves, levels)}")
    print(f"function_errors = {measure.function_errors(levels)}")


if __name__ == "__main__":
    main()

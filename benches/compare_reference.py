#!/usr/bin/env python3
"""A converter run against its reference at a 10 ps largest step (gen_converter.py --reference)."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sar import measure  # noqa: E402


def dc_set(path):
    path = pathlib.Path(path)
    if path.is_dir():
        path = path / "converter.txt"
    time, waves = measure.load(path, measure.CONVERTER_COLUMNS)
    return measure.dc_set(measure.conversions(time, waves))


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("fast", help="run folder or converter.txt of the deck under test")
    parser.add_argument("reference", help="run folder or converter.txt of the reference deck")
    arguments = parser.parse_args(arguments)
    try:
        fast = dc_set(arguments.fast)
        reference = dc_set(arguments.reference)
        figures = measure.agreement(fast, reference)
    except (OSError, ValueError) as error:
        print(f"agreement not computed: {error}")
        return 1

    print("conversion  code  reference_code  done_ns  reference_done_ns  done_difference_ns")
    for number, (one, other) in enumerate(zip(fast, reference), start=1):
        start = other["start"]
        print(f"{number:10d}  {one['code']:4d}  {other['code']:14d}  {(one['done'] - start) * 1e9:7.3f}  "
              f"{(other['done'] - start) * 1e9:17.3f}  {(one['done'] - other['done']) * 1e9:18.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}  (at most {measure.AGREEMENT_BOUNDS[name]:g})")

    failures = measure.agreement_failures(figures)
    if failures:
        print("agreement: FAIL on " + ", ".join(failures))
        return 1
    print("agreement: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())

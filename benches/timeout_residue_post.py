#!/usr/bin/env python3
"""Figures of the timeout_residue bench: the top plates' residue at the comparison after each
comparison that timed out, in a zero-input conversion, and the worst of them from comparison 4."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sar import measure  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = measure.load(folder / "timeout_residue.txt", measure.CONVERTER_COLUMNS)
    records = measure.conversions(time, waves)
    if len(records) != 1 or records[0]["done"] is None:
        raise SystemExit(f"expected one conversion ending in DONE, found {len(records)}")
    record = records[0]
    cycles = measure.cycle_timing(time, waves, record)
    after = measure.timeout_residues(time, waves, record)
    if not after:
        raise SystemExit("no comparison timed out: the zero input was decided")

    print("comparison  decision_ns  window_ns")
    for number, cycle in enumerate(cycles, start=1):
        decision = f"{cycle['decision'] * 1e9:.3f}" if cycle["decision"] is not None else "timeout"
        window = f"{cycle['settle_window'] * 1e9:.3f}" if cycle["settle_window"] is not None else "-"
        print(f"{number:10d}  {decision:>11}  {window:>9}")
    print("timed_out  residue_at_next_lsb")
    for number, value in after:
        print(f"{number:9d}  {value:19.3f}")
    print(f"code = {record['code']}")
    print(f"timeouts = {sum(1 for cycle in cycles if cycle['decision'] is None)}")
    # from comparison 4 on no redundancy is left, as in the converter's residue row
    late = [value for number, value in after if number + 1 >= 4]
    if not late:
        raise SystemExit("no comparison from the fourth on followed a timeout")
    print(f"residue_lsb = {max(late):.3f}")


if __name__ == "__main__":
    main()

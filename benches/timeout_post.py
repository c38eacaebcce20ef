#!/usr/bin/env python3
"""Figures of the clock_timeout bench: comparisons, timeouts, decisions near the timeout and
faults, where a fault is a comparison that does not end in exactly one STEP given with VALID low."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sar import measure  # noqa: E402

COPIES = ("decides up", "decides down")
# a decision counts as near the timeout when VALID rose less than this before a timed-out
# comparison's CLKC fell: the request path from VALID to CLKC takes about half of it at tt
NEAR_NS = 1.0


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = measure.load_pairs(folder / "clock_timeout.txt", 1 + 3 * len(COPIES))
    supply = waves[0]
    per_copy = []
    for index, name in enumerate(COPIES):
        clkc, step, valid = waves[1 + 3 * index:4 + 3 * index]
        per_copy.append((name, measure.comparison_steps(time, supply, clkc, step, valid)))
    timed_out = [record["high_ns"] for _, records in per_copy for record in records
                 if record["decision_ns"] is None and record["high_ns"] is not None]
    if not timed_out:
        raise SystemExit("no comparison timed out: the sweep does not reach the timeout")
    timeout_ns = min(timed_out)
    print("copy          comparisons  decisions  timeouts  near_timeout  latest_decision_ns  faults")
    totals = {"comparisons": 0, "timeouts": 0, "near": 0, "faults": 0}
    latest = 0.0
    for name, records in per_copy:
        decisions = [record["decision_ns"] for record in records if record["decision_ns"] is not None]
        near = sum(1 for value in decisions if value > timeout_ns - NEAR_NS)
        faults = sum(1 for record in records if record["fault"])
        own_latest = max(decisions) if decisions else 0.0
        latest = max(latest, own_latest)
        print(f"{name:12s}  {len(records):11d}  {len(decisions):9d}  {len(records) - len(decisions):8d}"
              f"  {near:12d}  {own_latest:18.3f}  {faults:6d}")
        totals["comparisons"] += len(records)
        totals["timeouts"] += len(records) - len(decisions)
        totals["near"] += near
        totals["faults"] += faults
    print("comparison  start_ns  decision_ns  clkc_high_ns  steps  valid_at_step  late_valid")
    for name, records in per_copy:
        for record in records:
            decision = f"{record['decision_ns']:.3f}" if record["decision_ns"] is not None else "timeout"
            high = f"{record['high_ns']:.3f}" if record["high_ns"] is not None else "-"
            print(f"{name:12s}  {record['start'] * 1e9:8.3f}  {decision:>11}  {high:>12}  {record['steps']:5d}"
                  f"  {record['valid_at_step']:13d}  {record['late_valid']:10d}")
    print(f"comparisons = {totals['comparisons']}")
    print(f"timeout_clkc_high_ns = {timeout_ns:.3f}")
    print(f"latest_decision_ns = {latest:.3f}")
    print(f"timeouts = {totals['timeouts']}")
    print(f"decisions_near_timeout = {totals['near']}")
    print(f"step_faults = {totals['faults']}")


if __name__ == "__main__":
    main()

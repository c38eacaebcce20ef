#!/usr/bin/env python3
"""Full-code DNL and INL of the model, noise off, at each corner whose converter bench folder holds
its params.json (make linearity, after a signoff run)."""
import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import linearity, run_model  # noqa: E402

STEP_LSB = 1 / 16


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="the converter bench's folder of a signoff run, one folder a corner")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "linearity")
    args = parser.parse_args()
    corners = sorted(path.parent for path in args.runs.glob("*/params.json"))
    if not corners:
        raise SystemExit(f"no params.json under {args.runs}: run the converter bench first")
    args.out.mkdir(parents=True, exist_ok=True)

    print("corner  dnl_min  dnl_max  inl_min  inl_max  missing_codes  reversals")
    for folder in corners:
        params = json.loads((folder / "params.json").read_text())
        inputs, values = run_model.ramp_inputs(STEP_LSB, params["vcm"])
        codes, _, _ = run_model.convert(params, inputs, args.out / folder.name, "ramp", noise=False)
        if np.any(codes < 0):
            raise SystemExit(f"{folder.name}: {int(np.sum(codes < 0))} conversions gave no code")
        result = linearity.ramp_linearity(values, codes)
        turned = linearity.reversals(codes)
        np.savetxt(args.out / f"{folder.name}.csv", np.column_stack([np.arange(1024), result["dnl"], result["inl"]]),
                   fmt="%.4f", delimiter=",", header="code,dnl_lsb,inl_lsb", comments="")
        print(f"{folder.name}  {result['dnl_min']:7.3f}  {result['dnl_max']:7.3f}  {result['inl_min']:7.3f}  "
              f"{result['inl_max']:7.3f}  {len(result['missing_codes']):13d}  {turned['count']:9d}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Gate-to-source voltage of the bootstrap switch over VDD, in the middle of its first tracking phase."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sar import measure  # noqa: E402


def mid_tracking(time, clks, vdd):
    """Halfway between the first CLKS rising edge and the falling edge after it."""
    rises = measure.crossings(time, clks, vdd / 2, True)
    if len(rises) == 0:
        raise ValueError("CLKS never rises")
    falls = measure.crossings(time, clks, vdd / 2, False)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise ValueError("CLKS does not fall after it rises")
    return (rises[0] + falls[0]) / 2


def boost(time, supply, clks, gate, source):
    vdd = float(np.median(supply))
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply of {vdd} V")
    middle = mid_tracking(time, clks, vdd)
    drive = np.interp(middle, time, gate - source)
    return drive / vdd


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (supply, clks, gate, source) = measure.load_pairs(folder / "boost_waves.txt", 4)
        figure = boost(time, supply, clks, gate, source)
    except (OSError, ValueError) as error:
        raise SystemExit(str(error))
    if not np.isfinite(figure):
        raise SystemExit("gate drive is not a number")
    print(f"gate_source_vdd = {figure:.4f}")


if __name__ == "__main__":
    main()

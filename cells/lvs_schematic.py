#!/usr/bin/env python3
"""Writes build/lvs/CELL.spice, the schematic that LVS compares with a drawn block: cells/CELL.spice
without its estimated wire loads (the CW capacitors), which the drawing replaces with its own."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def without_wires(text):
    lines = [line for line in text.splitlines() if not line.upper().startswith("CW")]
    return "\n".join(lines) + "\n"


def main(cells):
    if not cells:
        raise SystemExit("usage: lvs_schematic.py CELL ...")
    out = ROOT / "build" / "lvs"
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        source = ROOT / "cells" / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"{source} does not exist")
        (out / f"{cell}.spice").write_text(f"* written by cells/lvs_schematic.py from cells/{cell}.spice, do not edit\n"
                                           + without_wires(source.read_text()))


if __name__ == "__main__":
    main(sys.argv[1:])

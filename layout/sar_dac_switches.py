#!/usr/bin/env python3
"""Draws one side's bank of DAC switches (sar_dac_switches) and prints its bit lines' resistance against the switches."""
import os
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import sar_cdac  # noqa: E402
from sar_cdac import Drawing, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4  # noqa: E402

BITS = ["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0"]
KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

NWELL, DIFF, TAP, POLY, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# rows and channel, um
CELL_Y = 1.0
ROW_H = 2.72
LEVEL_Y = 4.4
LEVEL_PITCH = 0.46
LEVELS = ["UP", "DN", "PON", "GNB", "MOFF", "GN", "GM", "GP"]
LANE = {"GP": 0.35, "GM": 1.15, "GN": 1.95}
LANE_W = 0.4
B_LINE_X = 2.6
STRAP = {"N": 2.0, "M": 2.0, "P": 2.4}
SD = 0.29
STRIPE = 0.26
DRAIN_BAR = 0.64
MARGIN = 1.2
RATIO_MAX = 0.03

B_W = {"B9": 3.4, "B8": 3.0, "B7": 2.4, "B6": 1.8, "B5": 1.2}
FAN_W = {"B9": 4.0, "B8": 3.2, "B7": 2.6, "B6": 2.0, "B5": 1.4}
NARROW = 0.8
FAN_SPACE = 0.5

# mcon access point of each pin in the kit cells, cell coordinates
ACCESS = {
    "inv_1": {"A": (0.485, 1.195), "Y": (0.93, 1.9)},
    "inv_2": {"A": (0.27, 1.2), "Y": (0.69, 1.9)},
    "inv_4": {"A": (0.6, 1.2), "Y": (1.57, 2.0)},
    "nand2_1": {"A": (1.11, 1.2), "B": (0.26, 1.19), "Y": (0.7, 1.9)},
    "nand2_2": {"A": (1.1, 1.2), "B": (0.3, 1.2), "Y": (1.52, 2.0)},
    "nand2_4": {"A": (3.0, 1.2), "B": (0.5, 1.2), "Y": (1.52, 2.0)},
    "nand2_8": {"A": (5.0, 1.175), "B": (1.0, 1.185), "Y": (1.52, 2.0)},
    "nor4_1": {"A": (2.085, 1.2), "B": (1.575, 1.9), "C": (1.16, 2.0), "D": (0.17, 1.0), "Y": (0.59, 1.16)},
    "nor4_2": {"A": (0.5, 1.18), "B": (1.5, 1.18), "C": (2.5, 1.18), "D": (3.5, 1.18), "Y": (4.35, 1.18)},
}
WIDTH = {"inv_1": 1.38, "inv_2": 1.38, "inv_4": 2.3, "nand2_1": 1.38, "nand2_2": 2.3, "nand2_4": 4.14,
         "nand2_8": 7.36, "nor4_1": 2.3, "nor4_2": 4.6, "tapvpwrvgnd_1": 0.46, "fill_4": 1.84}


class Bank(Drawing):
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        self.shapes.append((layer, snap(x0), snap(y0), snap(x0) + snap(x1 - x0), snap(y0) + snap(y1 - y0)))

    def port(self, name, layer, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        self.labels.append((name, LABEL[layer], (x0 + x1) / 2, (y0 + y1) / 2))


def schematic():
    """Switch sizes and driver strengths of every bit, from the netlist."""
    text = (ROOT / "cells/sar_dac_switches.spice").read_text()
    switches = {}
    for kind, bit, w, l, nf in re.findall(r"^X([PNM])(\d) B\d \S+ \S+ \S+ \S+ w=(\S+) l=(\S+) nf=(\d+)", text, re.M):
        switches.setdefault(f"B{bit}", {})[kind] = (float(w), float(l), int(nf))
    gates = {}
    for name, bit, kind, n in re.findall(r"^X(GM|MOFF|GP|PON|GNB|GN)(\d) .* sar_dac_switches_(\w+) n=(\d+)", text, re.M):
        gates.setdefault(f"B{bit}", {})[name] = f"{kind}_{n}"
    return switches, gates


def snap(value):
    return round(value / 0.005) * 0.005


def line(drawing, x0, y0, x1, y1):
    """A bit line piece on met3 with met4 over it, stitched by via3."""
    drawing.box(MET3, x0, y0, x1, y1)
    drawing.box(MET4, x0, y0, x1, y1)
    drawing.cuts(VIA3, x0, y0, x1, y1, 0.2, 0.2, 0.1)


def stack(drawing, x, y):
    """Via stack from met1 up to met3 at one point."""
    drawing.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    drawing.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    drawing.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    drawing.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box(MET3, x - LANE_W / 2, y - LANE_W / 2, x + LANE_W / 2, y + LANE_W / 2)


def device(drawing, lane, y0, w, l, nf, kind, strap_top):
    """A switch of nf fingers: diffusion from lane + 0.415, gate bar above it with its contact on the lane,
    sources down into the strap, drains up to a met2 bar. Returns the drain bar and the gate contact."""
    finger = snap(w / nf)
    x0 = lane + 0.415
    pitch = l + SD
    length = nf * pitch + SD
    drawing.box(DIFF, x0, y0, x0 + length, y0 + finger)
    implant = PSDM if kind == "P" else NSDM
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + finger + 0.125)
    if kind in ("P", "M"):
        drawing.box(LVTN, x0 - 0.18, y0 - 0.18, x0 + length + 0.18, y0 + finger + 0.18)

    # gates and their bar
    bar0 = y0 + finger + 0.1
    bar1 = bar0 + 0.33
    for i in range(nf):
        gx = x0 + SD + i * pitch
        drawing.box(POLY, gx, y0 - 0.13, gx + l, bar1)
    drawing.box(POLY, lane - 0.165, bar0, x0 + nf * pitch, bar1)
    cy = (bar0 + bar1) / 2
    drawing.box(LICON, lane - 0.085, cy - 0.085, lane + 0.085, cy + 0.085)
    drawing.box(NPC, lane - 0.185, cy - 0.185, lane + 0.185, cy + 0.185)
    drawing.box(LI, lane - 0.165, cy - 0.165, lane + 0.165, cy + 0.165)
    drawing.box(MCON, lane - 0.085, cy - 0.085, lane + 0.085, cy + 0.085)
    stack(drawing, lane, cy)

    # sources and drains
    count = max(1, int((finger - 0.25) / 0.34) + 1)
    span = 0.34 * count - 0.17
    first = snap(y0 + (finger - span) / 2)
    mcons = max(1, int((span + 0.16 - 0.17) / 0.36) + 1)
    mcon0 = snap(first - 0.08 + (span + 0.16 - (0.36 * mcons - 0.19)) / 2)
    bar_y0 = y0 + finger + 0.6
    bar_y1 = bar_y0 + DRAIN_BAR
    drains = []
    for k in range(nf + 1):
        cx = x0 + k * pitch + SD / 2
        for j in range(count):
            drawing.box(LICON, cx - 0.085, first + 0.34 * j, cx + 0.085, first + 0.34 * j + 0.17)
        drawing.box(LI, cx - 0.085, first - 0.08, cx + 0.165, first + span + 0.08)
        for j in range(mcons):
            drawing.box(MCON, cx - 0.085, mcon0 + 0.36 * j, cx + 0.085, mcon0 + 0.36 * j + 0.17)
        low, high = mcon0 - 0.06, mcon0 + 0.36 * (mcons - 1) + 0.23
        if k % 2 == 0:
            drawing.box(MET1, cx - STRIPE / 2, strap_top - 0.1, cx + STRIPE / 2, high)
        else:
            drawing.box(MET1, cx - STRIPE / 2, low, cx + STRIPE / 2, bar_y1)
            for j in range(2):
                y = bar_y0 + 0.085 + 0.32 * j
                drawing.box(VIA1, cx - 0.075, y, cx + 0.075, y + 0.15)
            drains.append(cx)
    return (min(drains) - 0.13, max(drains) + 0.13, bar_y0, bar_y1), (lane, cy), finger


def tap_strip(drawing, x0, x1, y, kind):
    """A tap along a strap's lower edge, contacted up to the strap's met1."""
    drawing.box(TAP, x0, y, x1, y + 0.41)
    drawing.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    drawing.cuts(LICON, x0, y, x1, y + 0.41, 0.17, 0.17, 0.12)
    drawing.box(LI, x0 + 0.04, y + 0.04, x1 - 0.04, y + 0.37)
    drawing.cuts(MCON, x0 + 0.04, y + 0.04, x1 - 0.04, y + 0.37, 0.17, 0.19, 0.08)


def kit_cells():
    library = gdstk.read_gds(str(KIT_GDS))
    return {cell.name.split("__")[1]: cell for cell in library.cells if cell.name.startswith("sky130_fd_sc_hd__")}


def build():
    switches, gates = schematic()
    drawing = Bank()
    sheet, via = sar_cdac.kit_resistance()
    placed = []

    # columns: a tap and a fill under the gate lanes, then the six gates
    order = [("GP", "nand2gp"), ("PON", "invpon"), ("GM", "nor4"), ("MOFF", "invmoff"), ("GNB", "nand2gn"), ("GN", "invgn")]
    columns = {}
    x = 0.0
    for bit in BITS:
        strength = gates[bit]
        start = x
        placed.append(("tapvpwrvgnd_1", x))
        placed.append(("fill_4", x + 0.46))
        x += 2.3
        cells = {}
        for net, role in order:
            name = strength[net]
            cells[role] = (name, x)
            placed.append((name, x))
            x += WIDTH[name]
        columns[bit] = {"x": start, "end": x, "cells": cells}
    bank_x0, bank_x1 = -MARGIN, x + MARGIN

    # driver nets: (cell role, pin) in each column
    nets = {
        "UP": [("nor4", "A"), ("nand2gp", "B")],
        "DN": [("nor4", "B"), ("nand2gn", "B")],
        "PON": [("invpon", "Y"), ("nor4", "C")],
        "GN": [("invgn", "Y"), ("nor4", "D")],
        "GM": [("nor4", "Y"), ("invmoff", "A")],
        "MOFF": [("invmoff", "Y"), ("nand2gp", "A"), ("nand2gn", "A")],
        "GP": [("nand2gp", "Y"), ("invpon", "A")],
        "GNB": [("nand2gn", "Y"), ("invgn", "A")],
    }
    for bit, column in columns.items():
        for net, pins in nets.items():
            level = LEVEL_Y + LEVEL_PITCH * LEVELS.index(net)
            xs = []
            for role, pin in pins:
                name, cell_x = column["cells"][role]
                px, py = ACCESS[name][pin]
                px, py = snap(cell_x + px), snap(CELL_Y + py)
                drawing.box(MCON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
                drawing.box(MET1, px - 0.13, py - 0.16, px + 0.13, py + 0.16)
                drawing.box(VIA1, px - 0.075, py - 0.075, px + 0.075, py + 0.075)
                bottom = py - 0.16
                if net in ("UP", "DN") and role.startswith("nand2"):
                    bottom = 0.0
                    drawing.port(net + bit[1:], MET2, px - 0.13, 0.0, px + 0.13, 0.5)
                drawing.box(MET2, px - 0.13, bottom, px + 0.13, level + 0.16)
                drawing.box(VIA1, px - 0.075, level - 0.075, px + 0.075, level + 0.075)
                xs.append(px)
            if net in LANE:
                lane = column["x"] + LANE[net]
                stack(drawing, lane, level)
                xs.append(lane)
            drawing.box(MET1, min(xs) - 0.16, level - 0.13, max(xs) + 0.16, level + 0.13)

    # switch rows: VSS, VCM, VREF from the drivers up
    row_y = LEVEL_Y + LEVEL_PITCH * (len(LEVELS) - 1) + 0.8
    gate_of = {"N": "GN", "M": "GM", "P": "GP"}
    supply_of = {"N": "VSS", "M": "VCM", "P": "VREF"}
    drain_bars = {bit: {} for bit in BITS}
    fingers = {bit: {} for bit in BITS}
    straps = {}
    for kind in ("N", "M", "P"):
        strap_top = row_y + STRAP[kind]
        y0 = strap_top + 0.5
        tallest = 0.0
        for bit in BITS:
            w, l, nf = switches[bit][kind]
            lane = columns[bit]["x"] + LANE[gate_of[kind]]
            bar, (gx, gy), finger = device(drawing, lane, y0, w, l, nf, kind, strap_top)
            drain_bars[bit][kind] = bar
            fingers[bit][kind] = (finger, nf)
            tallest = max(tallest, finger)
            level = LEVEL_Y + LEVEL_PITCH * LEVELS.index(gate_of[kind])
            drawing.box(MET3, gx - LANE_W / 2, level, gx + LANE_W / 2, gy)
        for layer in (MET1, MET2):
            drawing.box(layer, bank_x0, row_y, bank_x1, strap_top)
        drawing.cuts(VIA1, bank_x0, row_y + 0.6, bank_x1, strap_top, 0.15, 0.17, 0.085)
        if kind != "M":
            tap_strip(drawing, bank_x0 + 0.2, bank_x1 - 0.2, row_y + 0.1, "n" if kind == "P" else "p")
        drawing.port(supply_of[kind], MET2, bank_x0, row_y, bank_x0 + 0.8, strap_top)
        straps[kind] = (row_y, strap_top)
        top = y0 + tallest + 0.6 + DRAIN_BAR
        if kind == "P":
            drawing.box(NWELL, bank_x0, row_y - 0.1, bank_x1, y0 + tallest + 0.6)
        row_y = top + 0.8

    # bit lines down each column, each fanning out from the array's bit pin above
    array, _, _ = sar_cdac.build()
    x_min = min(shape[1] for shape in array.shapes)
    pins = {}
    for name, layer, px, py in array.labels:
        if name in BITS:
            width = sar_cdac.TAP_W.get(name, 0.6)
            pins[name] = (px - x_min - width / 2, px - x_min + width / 2)

    lines = {}
    for bit in BITS:
        column = columns[bit]
        width = B_W.get(bit, NARROW)
        x0 = column["x"] + B_LINE_X
        pin0, pin1 = pins[bit]
        if x0 <= pin0 and pin0 + width <= column["end"] - 0.5:
            x0 = pin0
        lines[bit] = (x0, x0 + width)
    left = [bit for bit in BITS if lines[bit][0] < pins[bit][0]]
    right = [bit for bit in reversed(BITS) if lines[bit][0] > pins[bit][0]]
    fan_height = max(sum(FAN_W.get(bit, NARROW) + FAN_SPACE for bit in side) for side in (left, right))
    y_top = row_y + fan_height + 1.5
    level_of = {}
    for side in (left, right):
        y = y_top - 1.2
        for bit in side:
            level_of[bit] = (y - FAN_W.get(bit, NARROW), y)
            y -= FAN_W.get(bit, NARROW) + FAN_SPACE

    fan_bottom = min(low for low, _ in level_of.values())
    stacked = sheet[3] * sheet[4] / (sheet[3] + sheet[4])
    resistance = {}
    for bit in BITS:
        pin0, pin1 = pins[bit]
        x0, x1 = lines[bit]
        drawing.box(MET2, pin0, y_top - 1.0, pin1, y_top)
        drawing.port(bit, MET2, pin0, y_top - 0.5, pin1, y_top)
        pin_vias = drawing.cuts(VIA2, pin0, y_top - 1.0, pin1, y_top, 0.2, 0.2, 0.085)
        share = via[2] / pin_vias
        if bit in level_of:
            low, high = level_of[bit]
            line(drawing, pin0, high, pin1, y_top)
            line(drawing, min(x0, pin0), low, max(x1, pin1), high)
            share += stacked * (y_top - (low + high) / 2) / (pin1 - pin0)
            share += stacked * abs((x0 + x1) / 2 - (pin0 + pin1) / 2) / (high - low)
            line_top = low
        else:
            line(drawing, pin0, fan_bottom, pin1, y_top)
            line_top = fan_bottom
            share += stacked * (y_top - fan_bottom) / (pin1 - pin0)
        bottom = drain_bars[bit]["N"][2]
        line(drawing, x0, bottom, x1, line_top)
        resistance[bit] = {}
        for kind in ("P", "M", "N"):
            bar0, bar1, bar_y0, bar_y1 = drain_bars[bit][kind]
            drawing.box(MET2, min(bar0, x0), bar_y0, max(bar1, x1), bar_y1)
            cuts = drawing.cuts(VIA2, x0, bar_y0, x1, bar_y1, 0.2, 0.2, 0.085)
            along = stacked * (line_top - (bar_y0 + bar_y1) / 2) / (x1 - x0)
            resistance[bit][kind] = share + along + via[2] / cuts

    # supplies: VGND joins the VSS strap beside the first column, VPWR is VDD
    rail = CELL_Y
    for y in (rail, rail + ROW_H):
        drawing.box(MET1, bank_x0, y - 0.24, 0.0, y + 0.24)
        drawing.box(MET1, x, y - 0.24, bank_x1, y + 0.24)
    drawing.port("VDD", MET1, bank_x0, rail + ROW_H - 0.24, bank_x0 + 0.8, rail + ROW_H + 0.24)
    drawing.box(MET2, bank_x0 + 0.1, rail - 0.24, bank_x0 + 0.7, straps["N"][1])
    drawing.cuts(VIA1, bank_x0 + 0.1, rail - 0.24, bank_x0 + 0.7, rail + 0.24, 0.15, 0.17, 0.085)

    return drawing, placed, resistance, straps, columns, y_top, fingers, (bank_x0, bank_x1)


def write(drawing, placed, path):
    library = gdstk.Library()
    top = library.new_cell("sar_dac_switches")
    kit = kit_cells()
    used = {}
    for name, x in placed:
        cell = kit[name]
        if name not in used:
            used[name] = cell
            for dependency in cell.dependencies(True):
                used.setdefault(dependency.name, dependency)
        top.add(gdstk.Reference(cell, (round(x, 3), CELL_Y)))
    for cell in used.values():
        library.add(cell)
    for (layer, datatype), x0, y0, x1, y1 in drawing.shapes:
        top.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)), layer=layer, datatype=datatype))
    for name, (layer, texttype), x, y in drawing.labels:
        top.add(gdstk.Label(name, (round(x, 3), round(y, 3)), layer=layer, texttype=texttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    return x1 - x0, y1 - y0


def main():
    drawing, placed, resistance, straps, columns, y_top, fingers, bank = build()
    width, height = write(drawing, placed, ROOT / "build/gds/sar_dac_switches.gds")
    print(f"sar_dac_switches: {width:.2f} x {height:.2f} um")

    switches = sar_cdac.switch_resistance()
    print(f"{'bit':4} {'fingers P/M/N':>14} {'line ohm':>9} {'switch ohm':>16} {'ratio':>7}")
    failed = False
    for bit in BITS:
        worst = max(("P", "M", "N"), key=lambda kind: resistance[bit][kind] / switches[bit][
            {"P": "vref", "M": "vcm", "N": "vss"}[kind]])
        ohm = switches[bit][{"P": "vref", "M": "vcm", "N": "vss"}[worst]]
        ratio = resistance[bit][worst] / ohm
        failed |= ratio >= RATIO_MAX
        counts = "/".join(str(fingers[bit][kind][1]) for kind in ("P", "M", "N"))
        print(f"{bit:4} {counts:>14} {resistance[bit][worst]:9.3f} {ohm:11.1f} {worst:>4} {100 * ratio:6.2f}%")
    if failed:
        print(f"error: a bit line exceeds {100 * RATIO_MAX:.0f}% of its switch's on-resistance")
        sys.exit(1)


if __name__ == "__main__":
    main()

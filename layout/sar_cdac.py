#!/usr/bin/env python3
"""Draws one side's CDAC array (sar_cdac) and prints its bit tracks' resistance against the switches."""
import math
import os
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import kit  # noqa: E402

BITS = ["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BT"]
UNITS = {"B9": 160, "B8": 128, "B7": 96, "B6": 64, "B5": 32, "B4": 16, "B3": 8, "B2": 4, "B1": 2,
         "B0": 1, "BT": 1}
COLUMNS = 16
ROWS = 32

# unit and pitches, um
CAP = 2.0
# A redundant bit whose weight is above its correction weight makes the code fall by one where its
# comparison changes, so B9 (extracted at 320.1 LSB) has two units drawn smaller, about 1.7 fF or
# 0.35 LSB less, which keeps it below 320 under mismatch. Two units of a pair about the centre.
TRIM_UNITS = {"B9": 2}
TRIM_CAP = 1.9
PLATE = 0.14
TAB = 0.6
ROW_PITCH = 3.5
PAIR_GAP = 1.5
CLEAR = 1.4
TRACK_SPACE = 0.3
BUS_SPACE = 0.4
BUS_CLEAR = 1.3

TRACK_W = {"B9": 1.6, "B8": 1.3, "B7": 1.0, "B6": 0.9, "B5": 0.6}
BUS_W = {"B9": 3.2, "B8": 2.6, "B7": 2.0, "B6": 1.4, "B5": 0.8}
TAP_W = {"B9": 3.0, "B8": 2.4, "B7": 2.4, "B6": 1.6, "B5": 1.2}
NARROW = 0.4
STUB_W = 0.32
RATIO_MAX = 0.03

TAP, PSDM, LICON, LI, MCON = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5, CAPM = (
    (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44))
LABEL = {MET2: (69, 5), MET3: (70, 5), MET5: (72, 5)}
PIN = {MET2: (69, 16), MET3: (70, 16), MET5: (72, 16)}


def hilbert(order, index):
    x = y = 0
    size = 1
    while size < order:
        rx = 1 & (index // 2)
        ry = 1 & (index ^ rx)
        if ry == 0:
            if rx == 1:
                x, y = size - 1 - x, size - 1 - y
            x, y = y, x
        x += size * rx
        y += size * ry
        index //= 4
        size *= 2
    return x, y


def deal(positions, counts):
    """Positions to classes in a weighted round robin, exactly counts[name] each."""
    total = sum(counts.values())
    taken = {name: 0 for name in counts}
    result = {}
    for step, position in enumerate(positions):
        name = max(counts, key=lambda item: (counts[item] * (step + 1) / total - taken[item], counts[item]))
        taken[name] += 1
        result[position] = name
    assert taken == counts
    return result


def placement():
    """Bit of every active position, point-symmetric about the centre."""
    # B0 and BT take the two central positions. The other bits are dealt out in pairs of positions
    # symmetric about the centre: first along the edge of the lower half, in proportion to their
    # weights, so every bit has its share of units beside the dummies, then along a hilbert curve
    # over the rest of the lower half.
    pairs = {"B9": 80, "B8": 64, "B7": 48, "B6": 32, "B5": 16, "B4": 8, "B3": 4, "B2": 2, "B1": 1}
    centre = (COLUMNS // 2 - 1, ROWS // 2 - 1)
    edge = ([(0, row) for row in range(ROWS // 2 - 1, 0, -1)] + [(column, 0) for column in range(COLUMNS)]
            + [(COLUMNS - 1, row) for row in range(1, ROWS // 2)])
    shares = {name: count * len(edge) / sum(pairs.values()) for name, count in pairs.items()}
    quota = {name: int(share) for name, share in shares.items()}
    for name in sorted(shares, key=lambda item: quota[item] - shares[item])[:len(edge) - sum(quota.values())]:
        quota[name] += 1
    rest = {name: pairs[name] - quota[name] for name in pairs}
    inner = [hilbert(COLUMNS, step) for step in range(COLUMNS * COLUMNS)]
    inner = [position for position in inner if position not in edge and position != centre]

    grid = {centre: "B0", (COLUMNS - 1 - centre[0], ROWS - 1 - centre[1]): "BT"}
    dealt = deal(edge, {name: count for name, count in quota.items() if count})
    dealt.update(deal(inner, {name: count for name, count in rest.items() if count}))
    for (column, row), name in dealt.items():
        grid[(column, row)] = name
        grid[(COLUMNS - 1 - column, ROWS - 1 - row)] = name
    return grid


def trimmed(grid):
    """Positions of the smaller units: for each trimmed bit, the pairs of its units nearest the centre."""
    middle = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    chosen = set()
    for bit, count in TRIM_UNITS.items():
        positions = sorted((position for position, name in grid.items() if name == bit),
                           key=lambda item: ((item[0] - middle[0]) ** 2 + (item[1] - middle[1]) ** 2, item))
        for position in positions:
            if len([item for item in chosen if grid[item] == bit]) >= count:
                break
            chosen |= {position, (COLUMNS - 1 - position[0], ROWS - 1 - position[1])}
    return chosen


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """An array of square cuts inside a rectangle, kept margin from its edges."""
        count_x = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
        count_y = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
        start_x = (x0 + x1 - count_x * size - (count_x - 1) * space) / 2
        start_y = (y0 + y1 - count_y * size - (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return count_x * count_y

    def port(self, name, layer, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        self.labels.append((name, LABEL[layer], (x0 + x1) / 2, (y0 + y1) / 2))


def track_width(bit):
    return TRACK_W.get(bit, NARROW)


def unit(drawing, x, y, tab_right, dummy, size=CAP):
    """One MIM unit, capm at (x, y); returns the centre of its bottom plate's via stack."""
    inset = (CAP - size) / 2
    drawing.box(CAPM, x + inset, y + inset, x + CAP - inset, y + CAP - inset)
    tab_x = x + CAP + TAB if tab_right else x - TAB
    drawing.box(MET3, x - PLATE, y - PLATE, x + CAP + PLATE, y + CAP + PLATE)
    drawing.box(MET3, tab_x, y - PLATE, x + CAP / 2, y + CAP + PLATE)
    for i in range(3):
        for j in range(3):
            drawing.box(VIA3, x + 0.5 + 0.4 * i, y + 0.5 + 0.4 * j, x + 0.7 + 0.4 * i, y + 0.7 + 0.4 * j)
    via_x = x + CAP + 0.4 if tab_right else x - 0.4
    if dummy:
        # both plates on VSS: the top plate's met4 reaches down to the tab
        drawing.box(MET4, min(x + 0.4, via_x - 0.2), y + 0.4, max(x + 1.6, via_x + 0.2), y + 1.6)
        drawing.box(VIA3, via_x - 0.1, y + 0.9, via_x + 0.1, y + 1.1)
        return None
    via_y = y + 1.6 if tab_right else y + 0.4
    drawing.box(VIA2, via_x - 0.1, via_y - 0.1, via_x + 0.1, via_y + 0.1)
    drawing.box(MET2, via_x - 0.185, via_y - 0.185, via_x + 0.185, via_y + 0.185)
    drawing.box(VIA1, via_x - 0.075, via_y - 0.075, via_x + 0.075, via_y + 0.075)
    return via_x, via_y


def substrate_tap(drawing, x, y):
    """A p-tap at (x, y) stacked up to met3, so the substrate under the array is VSS."""
    drawing.box(TAP, x - 0.305, y - 0.305, x + 0.305, y + 0.305)
    drawing.box(PSDM, x - 0.43, y - 0.43, x + 0.43, y + 0.43)
    for layer in (LI, MET1, MET2):
        drawing.box(layer, x - 0.305, y - 0.305, x + 0.305, y + 0.305)
    for layer, half in ((LICON, 0.085), (MCON, 0.085), (VIA1, 0.075), (VIA2, 0.1)):
        drawing.box(layer, x - half, y - half, x + half, y + half)


def kit_resistance():
    """Sheet and via resistances (ohm) from the kit's Magic technology file."""
    text = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech").read_text()
    sheet = {}
    for layer in (1, 2, 3, 4, 5):
        sheet[layer] = int(re.search(rf"resist \(allm{layer}\)/metal{layer}\s+(\d+)", text).group(1)) / 1000
    via = {name: int(re.search(rf"contact {name}\s+(\d+)", text).group(1)) / 1000 for name in ("m2c", "m3c")}
    return sheet, {1: via["m2c"], 2: via["m3c"]}


def line_length(loads, tap):
    """Effective length of a line tapped at one point: each segment counts by the square of its downstream load."""
    total = 0.0
    for side in (1, -1):
        beyond = sorted((side * (position - tap), load) for position, load in loads if side * (position - tap) > 0)
        remaining = sum(load for _, load in beyond)
        last = 0.0
        for distance, load in beyond:
            total += (distance - last) * remaining ** 2
            remaining -= load
            last = distance
    return total


def switch_resistance(corner="tt_1v80_25c"):
    """On-resistance of each bit's VREF, VSS and VCM switch, from their lines in the switch netlist."""
    netlist = (ROOT / "cells/sar_dac_switches.spice").read_text()
    lines = ["vdd vdd 0 {vdd}", "vref vref 0 1.2", "vcm vcm 0 0.6"]
    bias = {"P": ("vref", "0", "vref vref"), "N": ("0", "vdd", "0 0"), "M": ("vcm", "vdd", "vcm 0")}
    measured = []
    for match in re.finditer(r"^X([PNM])(\d) B\d \S+ \S+ \S+ (sky130_fd_pr__\S+ .*)$", netlist, re.M):
        kind, bit, device = match.groups()
        source, gate, tail = bias[kind]
        name = f"{kind.lower()}{bit}"
        lines.append(f"v{name} {source} d{name} 0.01" if kind == "P" else f"v{name} d{name} {source} 0.01")
        lines.append(f"X{name} d{name} {gate} {tail} {device}")
        measured.append(name)
    lines += [".control", "op"]
    for name in measured:
        lines += [f"let r{name} = 0.01 / abs(i(v{name}))", f'echo "r{name} = $&r{name}"']
    lines += [".endc", ".end"]
    values, _ = kit.run(kit.header(corner) + "\n".join(lines) + "\n")
    result = {}
    for name in measured:
        bit = f"B{name[1:]}"
        result.setdefault(bit, {})[{"p": "vref", "n": "vss", "m": "vcm"}[name[0]]] = values[f"r{name}"]
    return result


def build():
    grid = placement()
    drawing = Drawing()
    sheet, via = kit_resistance()

    # channels: one between the two columns of each pair, each as wide as the fullest one
    channel_bits = []
    for pair in range(COLUMNS // 2):
        present = {grid[(column, row)] for column in (2 * pair, 2 * pair + 1) for row in range(ROWS)}
        channel_bits.append([bit for bit in BITS if bit in present])
    content = max(sum(track_width(bit) for bit in bits) + TRACK_SPACE * (len(bits) - 1) for bits in channel_bits)
    channel = 2 * CLEAR + 2 * 0.2 + content
    pair_pitch = 2 * CAP + channel + PAIR_GAP
    first = TAB + CAP + PAIR_GAP
    column_x = {}
    for pair in range(COLUMNS // 2):
        column_x[2 * pair] = first + pair * pair_pitch
        column_x[2 * pair + 1] = first + pair * pair_pitch + CAP + channel
    column_x[-1] = first - PAIR_GAP - CAP
    column_x[COLUMNS] = column_x[COLUMNS - 1] + CAP + PAIR_GAP
    tab_right = {column: column % 2 == 0 for column in column_x}
    tab_right[-1] = False

    def row_y(row):
        return row * ROW_PITCH

    # units, with the ring of dummies
    stacks = {}
    smaller = trimmed(grid)
    for column in column_x:
        for row in range(-1, ROWS + 1):
            dummy = column in (-1, COLUMNS) or row in (-1, ROWS)
            size = TRIM_CAP if (column, row) in smaller else CAP
            stack = unit(drawing, column_x[column], row_y(row), tab_right[column], dummy, size)
            if stack:
                stacks[(column, row)] = stack

    # vss: dummy plates joined along the ring, shields over the channels
    columns = sorted(column_x)
    for row in (-1, ROWS):
        for left, right in zip(columns, columns[1:]):
            drawing.box(MET3, column_x[left], row_y(row) - PLATE, column_x[right] + CAP, row_y(row) + CAP + PLATE)
    for column in (-1, COLUMNS):
        x = column_x[column]
        drawing.box(MET3, x - PLATE, row_y(-1), x + CAP + PLATE, row_y(ROWS) + CAP)
        for row in range(-1, ROWS, 4):
            substrate_tap(drawing, x + CAP / 2, row_y(row) + CAP + (ROW_PITCH - CAP) / 2)
    for pair in range(COLUMNS // 2):
        x0 = column_x[2 * pair] + CAP + CLEAR
        x1 = column_x[2 * pair + 1] - CLEAR
        drawing.box(MET3, x0, row_y(-1) + CAP, x1, row_y(ROWS))

    # top plates: a met4 strap down each column, joined on met5 over the top dummy row
    via4_y = row_y(ROWS - 1) + CAP + 0.5
    for column in range(COLUMNS):
        x = column_x[column]
        drawing.box(MET4, x + 0.4, row_y(-1) + CAP, x + 1.6, row_y(ROWS))
        drawing.box(VIA4, x + 0.6, via4_y, x + 1.4, via4_y + 0.8)
    top_y0 = via4_y - 0.31
    top_y1 = row_y(ROWS) + CAP + PLATE
    drawing.box(MET5, column_x[0] + 0.29, top_y0, column_x[COLUMNS - 1] + 1.71, top_y1)
    drawing.port("TOP", MET5, column_x[0] + 0.29, top_y0, column_x[COLUMNS - 1] + 1.71, top_y1)
    x = column_x[-1]
    drawing.port("VSS", MET3, x - PLATE, row_y(ROWS // 2), x + CAP + PLATE, row_y(ROWS // 2) + CAP)

    # buses below the array, the heaviest bit lowest, nearest the switches
    bus_y = {}
    y = row_y(-1) - PLATE - BUS_CLEAR
    for bit in reversed(BITS):
        width = BUS_W.get(bit, NARROW + 0.2)
        bus_y[bit] = (y - width, y)
        y -= width + BUS_SPACE
    edge_y = y - 0.6

    # channel tracks on met2 under the shields, one per bit present, with a met1 stub from each unit
    feeds = {bit: [] for bit in BITS}
    edges = {bit: [] for bit in BITS}
    leaf = {bit: 0.0 for bit in BITS}
    channel_share = {bit: 0.0 for bit in BITS}
    for pair, bits in enumerate(channel_bits):
        left = column_x[2 * pair] + CAP + CLEAR + 0.2
        right = column_x[2 * pair + 1] - CLEAR - 0.2
        offset = 0.0
        for bit in bits:
            width = track_width(bit)
            if pair < COLUMNS // 4:
                x0 = left + offset
            else:
                x0 = right - offset - width
            offset += width + TRACK_SPACE
            x1 = x0 + width
            centre = (x0 + x1) / 2
            members = [stacks[(column, row)] for column in (2 * pair, 2 * pair + 1) for row in range(ROWS)
                       if grid[(column, row)] == bit]
            top = max(stack[1] for stack in members) + 0.2
            low, high = bus_y[bit]
            drawing.box(MET2, x0, low, x1, top)
            count = drawing.cuts(VIA2, x0, low, x1, high, 0.2, 0.2, 0.085)
            for stack_x, stack_y in members:
                drawing.box(MET1, stack_x, stack_y - STUB_W / 2, centre, stack_y + STUB_W / 2)
                for end in (stack_x, centre):
                    drawing.box(MET1, end - 0.16, stack_y - 0.16, end + 0.16, stack_y + 0.16)
                drawing.box(VIA1, centre - 0.075, stack_y - 0.075, centre + 0.075, stack_y + 0.075)
                stub = sheet[1] * abs(centre - stack_x) / STUB_W + 2 * via[1] + via[2]
                leaf[bit] += stub / UNITS[bit] ** 2
            loads = [(stack_y, 1 / UNITS[bit]) for _, stack_y in members]
            channel_share[bit] += sheet[2] / width * line_length(loads, (low + high) / 2)
            channel_share[bit] += via[2] / count * (len(members) / UNITS[bit]) ** 2
            feeds[bit].append((centre, len(members) / UNITS[bit]))
            edges[bit] += [x0, x1]

    # taps to the bottom edge in bit order, in the free spaces under the middle column pairs
    taps = {}
    spaces = [(column_x[2 * pair + 1] - CLEAR + 0.3, column_x[2 * pair + 2] + CAP + CLEAR - 0.3)
              for pair in (COLUMNS // 4 - 1, COLUMNS // 4, COLUMNS // 4 + 1)]
    space = 0
    x = spaces[0][0]
    for bit in BITS:
        width = TAP_W.get(bit, 0.6)
        if x + width > spaces[space][1]:
            space += 1
            x = spaces[space][0]
        taps[bit] = (x, x + width)
        x += width + BUS_SPACE

    bus_share = {}
    tap_share = {}
    for bit in BITS:
        low, high = bus_y[bit]
        tap_x0, tap_x1 = taps[bit]
        positions = edges[bit] + [tap_x0, tap_x1]
        drawing.box(MET3, min(positions) - 0.3, low, max(positions) + 0.3, high)
        drawing.box(MET2, tap_x0, edge_y, tap_x1, high)
        count = drawing.cuts(VIA2, tap_x0, low, tap_x1, high, 0.2, 0.2, 0.085)
        drawing.port(bit, MET2, tap_x0, edge_y, tap_x1, edge_y + 0.5)
        bus_share[bit] = sheet[3] / (high - low) * line_length(feeds[bit], (tap_x0 + tap_x1) / 2)
        tap_share[bit] = sheet[2] * (low - edge_y) / (tap_x1 - tap_x0) + via[2] / count

    tracks = {bit: leaf[bit] + channel_share[bit] + bus_share[bit] + tap_share[bit] for bit in BITS}
    return drawing, grid, tracks


def write(drawing, path):
    x_min = min(shape[1] for shape in drawing.shapes)
    y_min = min(shape[2] for shape in drawing.shapes)
    library = gdstk.Library()
    cell = library.new_cell("sar_cdac")
    for (layer, datatype), x0, y0, x1, y1 in drawing.shapes:
        cell.add(gdstk.rectangle((round(x0 - x_min, 3), round(y0 - y_min, 3)),
                                 (round(x1 - x_min, 3), round(y1 - y_min, 3)), layer=layer, datatype=datatype))
    for name, (layer, texttype), x, y in drawing.labels:
        cell.add(gdstk.Label(name, (round(x - x_min, 3), round(y - y_min, 3)), layer=layer, texttype=texttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def main():
    drawing, grid, tracks = build()
    width, height = write(drawing, ROOT / "build/gds/sar_cdac.gds")
    print(f"sar_cdac: {width:.2f} x {height:.2f} um, {len(grid)} units and {18 * 34 - len(grid)} dummies")

    switches = switch_resistance()
    print(f"{'bit':4} {'units':>5} {'track ohm':>10} {'switch ohm':>16} {'ratio':>7}")
    failed = False
    for bit in BITS:
        if bit == "BT":
            print(f"{bit:4} {UNITS[bit]:5d} {tracks[bit]:10.3f} {'(to VCM)':>16}")
            continue
        kind, ohm = min(switches[bit].items(), key=lambda item: item[1])
        ratio = tracks[bit] / ohm
        failed |= ratio >= RATIO_MAX
        print(f"{bit:4} {UNITS[bit]:5d} {tracks[bit]:10.3f} {ohm:11.1f} {kind:>4} {100 * ratio:6.2f}%")
    if failed:
        print(f"error: a track exceeds {100 * RATIO_MAX:.0f}% of its switch's on-resistance")
        sys.exit(1)


if __name__ == "__main__":
    main()

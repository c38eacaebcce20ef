#!/usr/bin/env python3
"""Sizes the bootstrapped sampling switch and the DAC bottom-plate switches from kit tables."""
import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CORNERS = ["tt_1v80_25c", "ss_1v62_m40c", "ss_1v62_85c", "ff_1v98_85c"]
TRACK_CORNER = "ss_1v62_m40c"
LEAK_CORNER = "ff_1v98_85c"

VREF = 1.2
VCM = 0.6
LSB = 2.4 / 1024
WEIGHTS = [160, 128, 96, 64, 32, 16, 8, 4, 2, 1]
UNITS = sum(WEIGHTS) + 1
STEP_UNITS = 96
BOTTOM_WIRE_FF = (4.0, 0.6)
# each bit's bottom plate in the extracted array at tt beside its own units (fF): to VSS, and to the
# other bits' plates, which a switching bit drives while they are held; B9 first. The 96C bit was
# sized with its real load (the settling deck runs the extracted array), so each other bit's VREF and
# VSS switches are widened by its load over its units, against the 96C bit's, where that is larger
EXTRACTED_BOTTOM_FF = [(355.8, 295.0), (266.2, 351.7), (210.2, 312.5), (167.4, 276.4), (108.5, 213.9),
                       (80.8, 158.9), (51.7, 77.9), (24.9, 39.7), (11.9, 39.0), (7.6, 19.4)]
TOP_LOAD_FF = 80.0 + 30.0

# tracking: plan budget and the sampled_error row
SOURCE_OHM = 50.0
TRACK_BUDGET_OHM = 530.0
SIDE_PF = 5.9
TRACK_NS = 25.0
TURN_ON_NS = 1.0
VCM_SHARE_MAX = 0.2

# 96C step: settle to 0.5 LSB of the converter (1/192 of the step), driver included
SETTLE_NS = {"tt_1v80_25c": 1.0, "ss_1v62_m40c": 1.5, "ss_1v62_85c": 1.5, "ff_1v98_85c": 0.7}
DRIVER_NS = {"tt_1v80_25c": 0.25, "ss_1v62_m40c": 0.40, "ss_1v62_85c": 0.35, "ff_1v98_85c": 0.15}
SUPPLY_OHM = 20.0
DRIVE_F = {"nand2": 35e-15, "inv": 10e-15, "nor4": 20e-15}
SETTLE_RATIO = 192.0

# lengths, table width and floors
L_VREF = 0.35
L_VSS = 0.15
L_VCM = 0.15
L_SWITCH = 0.15
TABLE_W = 10.0
MIN_W = {"vref": 0.42, "vss": 0.42, "vcm": 0.42}
FINGER_MAX = {"vref": 5.0, "vss": 3.0, "vcm": 3.0}

# bootstrap
BOOST_RATIO = 0.88
# the switch leaves its linear region early in a full-scale step, so it gets half of what the budget leaves
SWITCH_MARGIN = 2.0
NYQUIST_HZ = 5e6
AMPLITUDE = 0.6
HOLD_NS = 75.0
MIM_FF_PER_UM2 = 2.0
GATE_WIRE_F = 5e-15
WELL_F = 5e-15
HELPER_F_PER_UM = 1.5e-15

# the ss and ff model sections keep the MIM nominal, so the cap corner is applied here (2.23 against 2.0 fF/um2)
CAP_FACTOR = {"tt_1v80_25c": 1.0, "ss_1v62_m40c": 1.115, "ss_1v62_85c": 1.115, "ff_1v98_85c": 0.89}


def table_deck(corner):
    boost = kit.CORNERS[corner][1] * BOOST_RATIO
    lines = [
        "* switch tables",
        "vdd vdd 0 {vdd}",
        "vref vref 0 1.2",
        "vcm vcm 0 0.6",
        "vdp vref dp 0",
        kit.mos_line("p", "dp", "0", "vref", "vref", "pfet_01v8_lvt", TABLE_W, L_VREF),
        "vdn dn 0 0",
        kit.mos_line("n", "dn", "vdd", "0", "0", "nfet_01v8", TABLE_W, L_VSS),
        "vdm dm vcm 0.01",
        kit.mos_line("m", "dm", "vdd", "vcm", "0", "nfet_01v8_lvt", TABLE_W, L_VCM),
        "vin in 0 0",
        f"vboost gb in {boost}",
        "vdb1 db1 in 0.01",
        "vdb2 db2 in 0.01",
        kit.mos_line("s1", "db1", "gb", "in", "0", "nfet_01v8", TABLE_W, L_SWITCH),
        kit.mos_line("s2", "db2", "gb", "in", "0", "nfet_01v8_lvt", TABLE_W, L_SWITCH),
        "vlk1 dl1 0 1.2",
        "vlk2 dl2 0 1.2",
        kit.mos_line("k1", "dl1", "0", "0", "0", "nfet_01v8", TABLE_W, L_SWITCH),
        kit.mos_line("k2", "dl2", "0", "0", "0", "nfet_01v8_lvt", TABLE_W, L_SWITCH),
        "vac top 0 0 ac 1",
        "XC top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
        ".control",
        "set wr_singlescale",
        "op",
        "print i(vlk1) i(vlk2)",
        "let lk1 = abs(i(vlk1))",
        "let lk2 = abs(i(vlk2))",
        'echo "leak_nfet = $&lk1"',
        'echo "leak_lvt = $&lk2"',
        "let cgp = abs(@m.xp.msky130_fd_pr__pfet_01v8_lvt[cgg])",
        "let cgn = abs(@m.xn.msky130_fd_pr__nfet_01v8[cgg])",
        "let cgm = abs(@m.xm.msky130_fd_pr__nfet_01v8_lvt[cgg])",
        "let cgs1 = abs(@m.xs1.msky130_fd_pr__nfet_01v8[cgg])",
        "let cgs2 = abs(@m.xs2.msky130_fd_pr__nfet_01v8_lvt[cgg])",
        'echo "cgg_vref = $&cgp"',
        'echo "cgg_vss = $&cgn"',
        'echo "cgg_vcm = $&cgm"',
        'echo "cgg_nfet = $&cgs1"',
        'echo "cgg_lvt = $&cgs2"',
        "let ron_vcm = 0.01 / abs(i(vdm))",
        'echo "ron_vcm = $&ron_vcm"',
        "dc vdp 0.0005 0.6 0.0005",
        "wrdata vref.txt abs(i(vdp))",
        "dc vdn 0.0005 0.6 0.0005",
        "wrdata vss.txt abs(i(vdn))",
        "dc vin 0 1.2 0.02",
        "wrdata switch.txt abs(i(vdb1)) abs(i(vdb2))",
        "ac lin 1 1meg 1meg",
        "let cunit = abs(i(vac)) / (2 * pi * 1e6)",
        'echo "unit_c = $&cunit"',
        ".endc",
        ".end",
    ]
    return kit.header(corner) + "\n".join(lines) + "\n"


def corner_tables(corner):
    with tempfile.TemporaryDirectory() as folder:
        values, _ = kit.run(table_deck(corner), keep=folder)
        vref = np.loadtxt(os.path.join(folder, "vref.txt"))
        vss = np.loadtxt(os.path.join(folder, "vss.txt"))
        switch = np.loadtxt(os.path.join(folder, "switch.txt"))
    return {
        "values": values,
        "vref": (vref[:, 0], vref[:, 1]),
        "vss": (vss[:, 0], vss[:, 1]),
        "switch": (switch[:, 0], switch[:, 1], switch[:, 2]),
    }


def crossing_integral(sweep, ratio):
    """Integral of dV/I from the settled band up to the full step, per table width."""
    volts, amps = sweep
    low = volts[-1] / ratio
    keep = volts >= low
    return float(np.trapezoid(1.0 / amps[keep], volts[keep]))


def array_caps(unit_c):
    bottom_wire = sum(BOTTOM_WIRE_FF[0] + BOTTOM_WIRE_FF[1] * weight for weight in WEIGHTS) * 1e-15
    array = UNITS * unit_c
    step = STEP_UNITS * unit_c
    rest = array - step + TOP_LOAD_FF * 1e-15
    return array, step, rest, bottom_wire


def settle_time(width, integral, step_c, rest_c, tau_vcm_step, driver):
    series = step_c * rest_c / (step_c + rest_c)
    move = series * integral * TABLE_W / width
    extra = math.log(SETTLE_RATIO) * (SUPPLY_OHM * series + tau_vcm_step)
    return driver + move + extra


def required_width(integral, step_c, rest_c, tau_vcm_step, budget):
    series = step_c * rest_c / (step_c + rest_c)
    left = budget - math.log(SETTLE_RATIO) * (SUPPLY_OHM * series + tau_vcm_step)
    if left <= 0:
        return math.inf
    return series * integral * TABLE_W / left


def strength(load, per_unit, sizes):
    for size in sizes:
        if load / size <= per_unit:
            return size
    return sizes[-1]


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def fingers(width, finger_max):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    return count


def load_factors(unit_c):
    """Each bit's extracted bottom-plate load over its units, against the 96C bit's, at least 1."""
    ratios = [(weight * unit_c + (to_vss + to_bits) * 1e-15) / (weight * unit_c)
              for weight, (to_vss, to_bits) in zip(WEIGHTS, EXTRACTED_BOTTOM_FF)]
    step = ratios[WEIGHTS.index(STEP_UNITS)]
    return [max(1.0, ratio / step) for ratio in ratios]


def bit_widths(per_unit, kind, factors):
    rows = []
    for weight, factor in zip(WEIGHTS, factors):
        # the VCM switches keep their widths: each bit's track is held under 3% of its VCM switch
        width = max(MIN_W[kind], per_unit * weight * (factor if kind != "vcm" else 1.0))
        width = round_up(width, 0.01 if width < 1 else 0.05)
        count = fingers(width, FINGER_MAX[kind])
        rows.append((round(width, 2), count))
    return rows


def main():
    tables = {corner: corner_tables(corner) for corner in CORNERS}
    unit = {corner: tables[corner]["values"]["unit_c"] * CAP_FACTOR[corner] for corner in CORNERS}

    # array seen by the switches
    print("unit capacitor (fF): " + ", ".join(f"{c} {unit[c] * 1e15:.2f}" for c in CORNERS))
    caps = {corner: array_caps(unit[corner]) for corner in CORNERS}

    # vcm switch: trade its width against the vref switch, tracking share capped
    vcm_rho = {c: tables[c]["values"]["ron_vcm"] * TABLE_W for c in CORNERS}
    vref_integral = {c: crossing_integral(tables[c]["vref"], SETTLE_RATIO) for c in CORNERS}
    vss_integral = {c: crossing_integral(tables[c]["vss"], SETTLE_RATIO) for c in CORNERS}
    gate_area = {"vref": L_VREF, "vcm": L_VCM}
    best = None
    track_array = caps[TRACK_CORNER][0]
    min_vcm_total = vcm_rho[TRACK_CORNER] / (VCM_SHARE_MAX * TRACK_BUDGET_OHM)
    for vcm_total in np.arange(math.ceil(min_vcm_total), 200.0, 1.0):
        vref_unit = 0.0
        for corner in CORNERS:
            array, step, rest, _ = caps[corner]
            tau_vcm = vcm_rho[corner] / vcm_total * array
            width = required_width(vref_integral[corner], step, rest, tau_vcm * step / array,
                                   (SETTLE_NS[corner] - DRIVER_NS[corner]) * 1e-9)
            vref_unit = max(vref_unit, width / STEP_UNITS)
        cost = gate_area["vref"] * vref_unit * UNITS + gate_area["vcm"] * vcm_total
        if best is None or cost < best[0]:
            best = (cost, vcm_total, vref_unit)
    _, vcm_total, _ = best
    vcm_unit = round_up(vcm_total / UNITS, 0.001)
    vcm_total = vcm_unit * UNITS

    print("\nDAC switches, 96C step to 1/192 (ns), per corner")
    print(f"{'corner':14} {'vref W96':>9} {'vss W96':>9} {'tau_vcm':>8}")
    need = {"vref": {}, "vss": {}}
    for corner in CORNERS:
        array, step, rest, _ = caps[corner]
        tau_vcm = vcm_rho[corner] / vcm_total * array
        budget = (SETTLE_NS[corner] - DRIVER_NS[corner]) * 1e-9
        need["vref"][corner] = required_width(vref_integral[corner], step, rest, tau_vcm * step / array, budget)
        need["vss"][corner] = required_width(vss_integral[corner], step, rest, tau_vcm * step / array, budget)
        print(f"{corner:14} {need['vref'][corner]:9.1f} {need['vss'][corner]:9.1f} {tau_vcm * 1e9:8.3f}")
    worst = {kind: max(CORNERS, key=lambda c: need[kind][c]) for kind in need}
    vref_unit = round_up(need["vref"][worst["vref"]] / STEP_UNITS, 0.01)
    vss_unit = round_up(need["vss"][worst["vss"]] / STEP_UNITS, 0.005)
    print(f"vref switch worst at {worst['vref']}, {vref_unit:.3f} um a unit")
    print(f"vss switch worst at {worst['vss']}, {vss_unit:.3f} um a unit")
    print(f"vcm switch {vcm_unit:.3f} um a unit, {vcm_total:.1f} um in all")

    print("\npredicted 96C settling (ns)")
    for corner in CORNERS:
        array, step, rest, _ = caps[corner]
        tau_vcm = vcm_rho[corner] / vcm_total * array
        ref = settle_time(vref_unit * STEP_UNITS, vref_integral[corner], step, rest, tau_vcm * step / array,
                          DRIVER_NS[corner] * 1e-9)
        low = settle_time(vss_unit * STEP_UNITS, vss_integral[corner], step, rest, tau_vcm * step / array,
                          DRIVER_NS[corner] * 1e-9)
        print(f"{corner:14} vref {ref * 1e9:5.2f}  vss {low * 1e9:5.2f}  budget {SETTLE_NS[corner]:.1f}")
    # bit table
    print("\nper bit: width um (fingers)")
    print(f"{'bit':4} {'units':>5} {'vref':>12} {'vss':>11} {'vcm':>11}")
    factors = load_factors(unit["tt_1v80_25c"])
    print("load factors, B9 to B0: " + " ".join(f"{factor:.2f}" for factor in factors))
    rows = {kind: bit_widths(per, kind, factors) for kind, per in
            (("vref", vref_unit), ("vss", vss_unit), ("vcm", vcm_unit))}
    for index, weight in enumerate(WEIGHTS):
        cells = [f"{rows[k][index][0]:7.2f} ({rows[k][index][1]:2d})" for k in ("vref", "vss", "vcm")]
        print(f"B{9 - index:<3} {weight:5d} {cells[0]:>12} {cells[1]:>11} {cells[2]:>11}")
    gate = {kind: tables[TRACK_CORNER]["values"][f"cgg_{kind}"] / TABLE_W for kind in rows}

    # driver gates: smallest library strength whose load per unit of drive stays under a limit; the
    # cell writes each gate out as transistors with that many fingers of the library's unit
    print("\ndrivers, gate and fingers (GN follows a nand2 of 1)")
    for index, weight in enumerate(WEIGHTS):
        loads = {kind: rows[kind][index][0] * gate[kind] for kind in rows}
        nand = strength(loads["vref"] + 2e-15, DRIVE_F["nand2"], (1, 2, 4, 8))
        cells = [
            ("GP", f"nand2 {nand}"),
            ("GM", f"nor4 {strength(loads['vcm'] + 8e-15, DRIVE_F['nor4'], (1, 2, 4))}"),
            ("MOFF", f"inv {max(1, nand // 2)}"),
            ("GN", f"inv {strength(loads['vss'] + 4e-15, DRIVE_F['inv'], (1, 2, 4))}"),
        ]
        text = "  ".join(f"{net} {cell:8}" for net, cell in cells)
        load_text = ", ".join(f"{k} {loads[k] * 1e15:.0f}" for k in ("vref", "vss", "vcm"))
        print(f"B{9 - index:<3} {text}  gate loads fF: {load_text}")

    bootstrap(tables, caps, vcm_rho[TRACK_CORNER] / vcm_total)


def bootstrap(tables, caps, vcm_ohm):
    track = tables[TRACK_CORNER]
    volts, nfet_amps, lvt_amps = track["switch"]
    settle_ratio = VREF / (0.5 * LSB / 2)
    tau_max = (TRACK_NS - TURN_ON_NS) * 1e-9 / math.log(settle_ratio)
    total_ohm = min(TRACK_BUDGET_OHM, tau_max / (SIDE_PF * 1e-12))
    switch_ohm = (total_ohm - SOURCE_OHM - vcm_ohm) / SWITCH_MARGIN
    print(f"\ntracking at {TRACK_CORNER}: tau <= {tau_max * 1e9:.2f} ns, {total_ohm:.0f} ohm in all, "
          f"vcm switches {vcm_ohm:.0f} ohm, switch {switch_ohm:.0f} ohm at the worst input")

    leak = tables[LEAK_CORNER]
    hold_c = caps[LEAK_CORNER][0]
    choice = None
    for model, amps, leak_amps in (("nfet_01v8", nfet_amps, leak["values"]["leak_nfet"]),
                                   ("nfet_01v8_lvt", lvt_amps, leak["values"]["leak_lvt"])):
        rho = 0.01 / amps * TABLE_W
        width = round_up(float(rho.max()) / switch_ohm, 0.5)
        droop = leak_amps / TABLE_W * width * HOLD_NS * 1e-9 / hold_c / LSB
        fit = np.polyfit(volts - VCM, rho / width, 2)
        hd3 = SIDE_PF * 1e-12 * fit[0] * AMPLITUDE ** 2 * 2 * math.pi * NYQUIST_HZ / 4
        print(f"{model:14} W {width:5.1f} um, R {rho.min() / width:4.0f} to {rho.max() / width:4.0f} ohm, "
              f"hd3 {20 * math.log10(abs(hd3)):6.1f} dBc, hold droop {droop:.3f} LSB at {LEAK_CORNER}")
        if droop < 0.1 and (choice is None or width < choice[1]):
            choice = (model, width)
    model, width = choice
    count = fingers(width, 5.0)
    print(f"sampling switch {model} W {width:.1f} um in {count} fingers, L {L_SWITCH}")

    # helpers scale with the switch, floors for the rest
    input_w = round_up(width / 4, 0.5)
    top_w = round_up(width / 2, 0.5)
    pull_w = round_up(width / 2, 0.5)
    helpers = [
        ("input to capacitor bottom, nfet_01v8_lvt", input_w),
        ("capacitor top to gate, pfet_01v8", top_w),
        ("gate pull-down and its cascode, nfet_01v8", pull_w),
        ("capacitor top charge, pfet_01v8", 1.0),
        ("capacitor bottom discharge, nfet_01v8", 1.0),
        ("top-to-gate device gate, nfet_01v8 and pfet_01v8", 0.5),
        ("hold-phase inverter, nfet and pfet_01v8", 1.0),
    ]
    for name, value in helpers:
        print(f"  {name}: W {value:.1f} um")

    # bootstrap capacitor against everything hanging on the gate and capacitor top nodes
    cgg = track["values"]["cgg_nfet" if model == "nfet_01v8" else "cgg_lvt"] / TABLE_W
    gate_c = cgg * (width + input_w) + HELPER_F_PER_UM * (top_w + pull_w + 1.0) + GATE_WIRE_F + WELL_F
    boot_c = BOOST_RATIO / (1 - BOOST_RATIO) * gate_c
    side = round_up(math.sqrt(boot_c * 1e15 / MIM_FF_PER_UM2) - 0.15, 0.5)
    actual = MIM_FF_PER_UM2 * (side + 0.15) ** 2
    print(f"gate and top nodes {gate_c * 1e15:.0f} fF; bootstrap MIM {side:.1f} x {side:.1f} um, "
          f"{actual:.0f} fF nominal")

if __name__ == "__main__":
    main()

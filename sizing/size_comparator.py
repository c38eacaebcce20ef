"""Sizes of sar_comparator from gm/ID tables and the evaluation-start bias point."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CORNERS = ["tt_1v80_25c", "ss_1v62_m40c", "ss_1v62_85c", "ff_1v98_85c"]
VCM = 0.6
LSB = 2.34e-3
NOISE_AIM = 0.66e-3
NOISE_LIMIT = 0.7e-3
INPUT_BUDGET = 40e-15
POWER_AIM = 50e-6
RATE = 11 / 100e-9
DECISION = {"tt_1v80_25c": 0.8e-9, "ss_1v62_m40c": 1.5e-9, "ss_1v62_85c": 1.3e-9, "ff_1v98_85c": 0.5e-9}
BOLTZMANN = 1.380649e-23
GAMMA = 1.0
WIRE = 1e-15
X_CAP_SIDE = 3.0
X_CAP = 2e-15 * (X_CAP_SIDE + 0.15) ** 2

L_INPUT = 0.35
L_MIN = 0.15
FINGERS = 2
INPUT_WIDTHS = [8, 10, 12, 14, 16]
TAIL_RATIOS = [0.5, 2 / 3, 1.0]
INTEGRATION_SHARE = 0.3

CROSS_P = 3.0
CROSS_N = 0.7
RESET_X = 0.5
RESET_LATCH = 1.0


def temperature(corner):
    return kit.CORNERS[corner][2] + 273.15


def device(name, model):
    return f"@m.x{name}.msky130_fd_pr__{model}"


def evaluation_start(corner, candidates):
    """Tail switch on, pair gates at VCM, X nodes held at their reset level (0 V), one copy per candidate."""
    vdd = kit.CORNERS[corner][1]
    lines = ["* evaluation start", f"vdd vdd 0 {vdd}", f"vcm cm 0 {VCM}"]
    prints = []
    for index, (w_in, w_tail) in enumerate(candidates):
        tail, x = f"t{index}", f"x{index}"
        lines += [
            kit.mos_line(f"tail{index}", tail, "0", "vdd", "vdd", "pfet_01v8", w_tail, L_MIN, FINGERS),
            kit.mos_line(f"in{index}", x, "cm", tail, tail, "pfet_01v8_lvt", w_in, L_INPUT, FINGERS),
            kit.mos_line(f"cross{index}", "0", "0", x, "vdd", "pfet_01v8", CROSS_P, L_MIN),
            kit.mos_line(f"reset{index}", x, "0", "0", "0", "nfet_01v8", RESET_X, L_MIN),
            f"vx{index} {x} 0 0",
        ]
        pair = device(f"in{index}", "pfet_01v8_lvt")
        cross = device(f"cross{index}", "pfet_01v8")
        reset = device(f"reset{index}", "nfet_01v8")
        prints += [f"echo \"tail{index} = $&v({tail})\"",
                   f"let id{index} = abs({pair}[id])", f"echo \"id{index} = $&id{index}\"",
                   f"let gm{index} = {pair}[gm]", f"echo \"gm{index} = $&gm{index}\"",
                   f"let cgg{index} = abs({pair}[cgg])", f"echo \"cgg{index} = $&cgg{index}\"",
                   f"let cx{index} = abs({pair}[capbd]) + abs({pair}[cdd]) + abs({cross}[capbs]) + abs({cross}[css])"
                   f" + abs({reset}[capbd]) + abs({reset}[cdd])",
                   f"echo \"cx{index} = $&cx{index}\""]
    lines += [".control", "op"] + prints + [".endc", ".end"]
    figures, _ = kit.run(kit.header(corner) + "\n".join(lines) + "\n")
    return [{key: figures[f"{key}{index}"] for key in ("tail", "id", "gm", "cgg", "cx")}
            for index in range(len(candidates))]


def turn_on(corner):
    """X level at which the cross-coupled pfet_01v8 (body at VDD) starts to conduct."""
    vdd = kit.CORNERS[corner][1]
    level = 0.7
    for _ in range(3):
        table = kit.gmid_table("pfet_01v8", corner, L_MIN, w=CROSS_P, vds=0.1, vsb=vdd - level)
        level = float(np.median(table["vth"]))
    return level


def main():
    # pair device at a 0.6 V common mode, slow and cold
    corner = "ss_1v62_m40c"
    vdd = kit.CORNERS[corner][1]
    vsg = vdd - 0.25 - VCM
    print(f"pair at {corner}, VSG {vsg:.2f} V (tail drop 0.25 V, common mode {VCM} V)")
    for model in ("pfet_01v8", "pfet_01v8_lvt"):
        table = kit.gmid_table(model, corner, L_INPUT, w=6.0, vds=0.8)
        vth = float(np.interp(vsg, table["vgs"], table["vth"]))
        gm_id = float(np.interp(vsg, table["vgs"], table["gm_id"]))
        print(f"  {model:14s} |Vth| {vth:.3f} V  overdrive {vsg - vth:+.3f} V  gm/ID {gm_id:.1f} /V")
    print("  pfet_01v8_lvt for the pair, in its own n-well tied to the tail to avoid body effect")

    # bias, noise and integration time of every candidate
    candidates = [(w, round(w * ratio * 2) / 2) for w in INPUT_WIDTHS for ratio in TAIL_RATIOS]
    levels = {corner: turn_on(corner) for corner in CORNERS}
    results = {corner: evaluation_start(corner, candidates) for corner in CORNERS}
    print("\ncross-coupled pmos turn-on level (X node): "
          + ", ".join(f"{corner} {levels[corner]:.2f} V" for corner in CORNERS))
    print(f"\n{'w_in':>5} {'w_tail':>6} {'corner':>13} {'V_tail':>6} {'I_side':>7} {'gm/ID':>5} {'C_X':>6} "
          f"{'t_int':>6} {'noise':>6} {'C_in':>6}")
    chosen = None
    for index, (w_in, w_tail) in enumerate(candidates):
        worst_noise, fits = 0.0, True
        for corner in CORNERS:
            point = results[corner][index]
            c_x = point["cx"] + WIRE + X_CAP
            t_int = c_x * levels[corner] / point["id"]
            noise = math.sqrt(4 * BOLTZMANN * temperature(corner) * GAMMA / (point["gm"] * t_int))
            point.update(c_x=c_x, t_int=t_int, noise=noise)
            worst_noise = max(worst_noise, noise)
            fits &= t_int <= INTEGRATION_SHARE * DECISION[corner] and point["cgg"] < INPUT_BUDGET
            print(f"{w_in:5.1f} {w_tail:6.1f} {corner:>13} {point['tail']:6.3f} {point['id'] * 1e6:5.0f}uA "
                  f"{point['gm'] / point['id']:5.2f} {c_x * 1e15:4.1f}fF {t_int * 1e12:4.0f}ps "
                  f"{noise * 1e3:4.2f}mV {point['cgg'] * 1e15:4.1f}fF")
        fits &= worst_noise <= NOISE_AIM * 1.05
        if fits and chosen is None:
            chosen = index
    if chosen is None:
        raise SystemExit("no candidate meets the noise aim, the integration share and the input budget")
    w_in, w_tail = candidates[chosen]
    print(f"\nfirst candidate inside the noise aim ({NOISE_AIM * 1e3:.2f} mV, gamma {GAMMA}), "
          f"integration within {INTEGRATION_SHARE:.0%} of the decision budget and C_in under "
          f"{INPUT_BUDGET * 1e15:.0f} fF: pair {w_in} um, tail {w_tail} um")

    # latch regeneration at the balanced point
    print("\nlatch regeneration, cross pair at VDD/2")
    for corner in CORNERS:
        vdd = kit.CORNERS[corner][1]
        nmos = kit.gmid_table("nfet_01v8", corner, L_MIN, w=CROSS_N, vds=vdd / 2)
        pmos = kit.gmid_table("pfet_01v8", corner, L_MIN, w=CROSS_P, vds=vdd / 2)
        gm = float(np.interp(vdd / 2, nmos["vgs"], nmos["gm"]) + np.interp(vdd / 2, pmos["vgs"], pmos["gm"]))
        load = float(np.interp(vdd / 2, nmos["vgs"], nmos["id"] / nmos["ft"] * nmos["gm"] / nmos["id"]) / (2 * np.pi))
        load += float(np.interp(vdd / 2, pmos["vgs"], pmos["gm"] / pmos["ft"])) / (2 * np.pi)
        load += 2.3e-15 + 1.5e-15
        point = results[corner][chosen]
        start = point["gm"] * LSB * point["t_int"] / point["c_x"]
        tau = load / gm
        regeneration = tau * math.log(vdd / 2 / start)
        print(f"  {corner}: tau {tau * 1e12:.0f} ps, {LSB * 1e3:.2f} mV gives {start * 1e3:.1f} mV at the X nodes, "
              f"regeneration {regeneration * 1e12:.0f} ps, with integration "
              f"{(regeneration + point['t_int']) * 1e12:.0f} ps of {DECISION[corner] * 1e12:.0f} ps")
    print(f"  cross pmos {CROSS_P} um, cross nmos {CROSS_N} um: a wider nmos loads the latch outputs and holds them "
          "down against the rising common mode")

    # reset
    corner = "ss_1v62_m40c"
    vdd = kit.CORNERS[corner][1]
    point = results[corner][chosen]
    for name, width, load in (("X nodes", RESET_X, point["c_x"]), ("latch outputs", RESET_LATCH, 12e-15)):
        resistance = kit.on_resistance("nfet_01v8", corner, width, L_MIN, vgs=vdd)
        print(f"reset of the {name}: {width} um, {resistance / 1e3:.1f} kohm into {load * 1e15:.0f} fF, "
              f"tau {resistance * load * 1e12:.0f} ps at {corner}")

    # energy
    point = results["tt_1v80_25c"][chosen]
    vdd = kit.CORNERS["tt_1v80_25c"][1]
    switched = 2 * point["c_x"] + 2 * 12e-15 + 20e-15 + 25e-15
    print(f"\nenergy at tt: about {switched * 1e15:.0f} fF switched a comparison (X nodes, latch, clock, logic), "
          f"{switched * vdd ** 2 * RATE * 1e6:.0f} uW at 11 comparisons in 100 ns (aim {POWER_AIM * 1e6:.0f} uW)")

    print(f"\nx-node capacitors: cap_mim_m3_1 {X_CAP_SIDE} um a side, {X_CAP * 1e15:.0f} fF, which sets the integration "
          "time and with it the noise, since the noise power goes as 1/(gm/ID C_X V_turn-on) whatever the pair width")
    print("\nsizes")
    print(f"  tail        pfet_01v8     w={w_tail} l={L_MIN} nf={FINGERS}")
    print(f"  pair        pfet_01v8_lvt w={w_in} l={L_INPUT} nf={FINGERS}")
    print(f"  cross pmos  pfet_01v8     w={CROSS_P} l={L_MIN}")
    print(f"  cross nmos  nfet_01v8     w={CROSS_N} l={L_MIN}")
    print(f"  reset X     nfet_01v8     w={RESET_X} l={L_MIN}")
    print(f"  reset latch nfet_01v8     w={RESET_LATCH} l={L_MIN}")
    print("  clock       sky130_fd_sc_hd__inv_4, sr latch nand2_2 after inv_1, valid o22ai_1")


if __name__ == "__main__":
    main()

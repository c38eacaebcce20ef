"""ngspice runs on the SKY130 kit for sizing scripts."""
import os
import re
import subprocess
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"

CORNERS = {
    "tt_1v80_25c": ("tt", 1.80, 25, "typical", "typical"),
    "ss_1v62_m40c": ("ss", 1.62, -40, "high", "high"),
    "ss_1v62_85c": ("ss", 1.62, 85, "high", "high"),
    "ff_1v98_85c": ("ff", 1.98, 85, "low", "low"),
    "ss_1v98_m40c": ("ss", 1.98, -40, "high", "high"),
    "ff_1v62_85c": ("ff", 1.62, 85, "low", "low"),
}

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    rescap = f"res_{res}__cap_{cap}"
    return "\n".join([
        f"* sizing run at {corner}",
        f".lib {COMBINED}/sky130.lib.spice {process}",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".options klu=0",
    ]) + "\n"


def run(deck, keep=None):
    """Run one deck in batch mode and return its 'name = value' lines as floats."""
    with tempfile.TemporaryDirectory() as scratch:
        folder = keep or scratch
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        if done.returncode != 0 or "rror" in log.replace("errors=0", ""):
            raise RuntimeError(f"ngspice failed on {path}:\n{log[-3000:]}")
        return {name: float(value) for name, value in MEASURE.findall(log)}, folder


def mos_line(name, drain, gate, source, bulk, model, w, l, nf=1):
    # junctions as the kit's layout would draw them: 0.29 um diffusion ends
    finger = w / nf
    area = 0.29 * finger
    perimeter = 2 * (finger + 0.29)
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={w:.3f} l={l:.3f} nf={nf} "
            f"ad={area * nf:.4f} as={area * nf:.4f} pd={perimeter * nf:.3f} ps={perimeter * nf:.3f}")


def gmid_table(model, corner, l, w=5.0, vds=0.9, vsb=0.0, points=91):
    """gm/ID, ID/W, gm/Cgg and gds of one device against |VGS| at fixed |VDS|."""
    pmos = model.startswith("pfet")
    sign = -1 if pmos else 1
    vdd = CORNERS[corner][1]
    inner = f"m.xd.msky130_fd_pr__{model}"
    deck = header(corner) + "\n".join([
        "* gm/id sweep",
        mos_line("d", "d", "g", "s", "b", model, w, l),
        f"vd d 0 {sign * (vds + vsb)}",
        "vg g 0 0",
        f"vs s 0 {sign * vsb}",
        "vb b 0 0",
        ".control",
        "set wr_singlescale",
        f"save @{inner}[id] @{inner}[gm] @{inner}[gds] @{inner}[cgg] @{inner}[vth]",
        f"dc vg 0 {sign * vdd} {sign * vdd / (points - 1)}",
        f"wrdata table.txt abs(@{inner}[id]) @{inner}[gm] @{inner}[gds] abs(@{inner}[cgg]) abs(@{inner}[vth])",
        ".endc",
        ".end",
    ]) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        run(deck, keep=folder)
        data = np.loadtxt(os.path.join(folder, "table.txt"))
    vgs = np.abs(data[:, 0]) - vsb
    current = data[:, 1]
    return {
        "vgs": vgs,
        "id": current,
        "id_w": current / w,
        "gm_id": data[:, 2] / np.maximum(current, 1e-15),
        "gm": data[:, 2],
        "gds": data[:, 3],
        "ft": data[:, 2] / (2 * np.pi * np.maximum(data[:, 4], 1e-18)),
        "vth": data[:, 5],
    }


def at_gm_id(table, target, key):
    """Value of a table column where gm/ID equals target, on the strong-inversion side of the peak."""
    gm_id = table["gm_id"]
    peak = int(np.argmax(gm_id))
    falling = gm_id[peak:]
    if target > falling[0] or target < falling[-1]:
        raise ValueError(f"gm/ID {target} outside the table ({falling[-1]:.1f} to {falling[0]:.1f})")
    return float(np.interp(target, falling[::-1], table[key][peak:][::-1]))


def on_resistance(model, corner, w, l, vgs, vds=0.05, vsb=0.0):
    """Small-signal channel resistance of a switch at a gate drive."""
    table = gmid_table(model, corner, l, w=w, vds=vds, vsb=vsb)
    current = float(np.interp(vgs, table["vgs"], table["id"]))
    return vds / current


STDCELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def cell_delays(cells, corner, load_ff=5.0):
    """Rise and fall delays (50% to 50%) of single-input kit cells, each driving load_ff, from a real edge."""
    lines = [header(corner), f".include {STDCELLS}", "* cell delays", "vdd vdd 0 {vdd}",
             "vin src 0 pulse(0 {vdd} 1n 200p 200p 4n 10n)",
             "xdrv src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2"]
    for index, cell in enumerate(cells):
        lines.append(f"x{index} in 0 0 vdd vdd out{index} sky130_fd_sc_hd__{cell}")
        lines.append(f"cl{index} out{index} 0 {load_ff}f")
    lines += [".control", "run"]
    for index, cell in enumerate(cells):
        lines.append(f"meas tran r{index} trig v(in) val={{vdd/2}} rise=1 targ v(out{index}) val={{vdd/2}} cross=1")
        lines.append(f"meas tran f{index} trig v(in) val={{vdd/2}} fall=1 targ v(out{index}) val={{vdd/2}} cross=2")
    lines += [".endc", ".tran 5p 12n", ".end"]
    values, _ = run("\n".join(lines).replace("{vdd/2}", f"{CORNERS[corner][1] / 2}") + "\n")
    return {cell: (values[f"r{index}"], values[f"f{index}"]) for index, cell in enumerate(cells)}

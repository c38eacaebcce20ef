#!/usr/bin/env python3
"""Writes the datasheet's plots from a signoff run of signoff/sar_adc.toml and from make linearity."""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import spectrum  # noqa: E402

CORNERS = {"tt_1v80_25c": "tt 1.80 V 25 C", "ss_1v62_m40c": "ss 1.62 V -40 C", "ss_1v62_85c": "ss 1.62 V 85 C",
           "ff_1v98_85c": "ff 1.98 V 85 C"}
SIZE = (6.4, 3.6)
DPI = 90


def table(text, header):
    """Rows of a whitespace table in a post log, from its header line to the next non-numeric line."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split() == header), None)
    if start is None:
        raise SystemExit(f"no table with header {' '.join(header)}")
    rows = []
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) != len(header) or not re.match(r"^\d+$", fields[0]):
            break
        rows.append(fields)
    return rows


def post_log(runs, corner):
    path = runs / "converter" / corner / "command.log"
    if not path.exists():
        raise SystemExit(f"missing {path}: run make check first")
    return path.read_text()


def dc_codes(runs, out):
    figure, (codes_axis, error_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, label in CORNERS.items():
        rows = table(post_log(runs, corner), ["conversion", "input_mv", "code", "done_ns", "code_lag_ns", "margin_ns",
                                              "moves_high", "worst_decision_ns", "worst_valid_to_switch_ns",
                                              "least_window_ns"])
        inputs = np.array([float(row[1]) for row in rows])
        codes = np.array([float(row[2]) for row in rows])
        slope, offset = np.polyfit(inputs, codes, 1)
        codes_axis.plot(inputs, codes, "o", markersize=3, label=label)
        error_axis.plot(inputs, codes - (slope * inputs + offset), "o-", markersize=3, label=label)
    codes_axis.plot([-1200, 1200], [-0.5, 1023.5], "k:", linewidth=0.8)
    codes_axis.set(xlabel="differential input (mV)", ylabel="code", title="DC codes")
    error_axis.set(xlabel="differential input (mV)", ylabel="code - best-fit line (LSB)", title="distance from the fit")
    error_axis.axhline(0, color="k", linewidth=0.5)
    error_axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "dc_codes.png")


def model_spectrum(runs, corner, out):
    path = runs / "converter" / corner / "model" / "sine.codes"
    if not path.exists():
        raise SystemExit(f"missing {path}: run make check first")
    codes = np.array([int(line.split()[0]) for line in path.read_text().splitlines()])
    cycles = spectrum.pick_cycles(len(codes), 0.4975)
    figures = spectrum.analyse(codes, cycles)
    # a coherent record needs no window
    power = 2 * np.abs(np.fft.rfft(codes - codes.mean())) ** 2 / len(codes) ** 2
    full_scale = 2 ** 18 / 2
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-20))
    frequency = np.arange(len(level)) / len(codes) * 10
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(frequency, level, linewidth=0.6)
    axis.set(xlabel="frequency (MHz)", ylabel="power (dBFS)", ylim=(-130, 5), xlim=(0, 5),
             title=f"model, {CORNERS[corner]}: {len(codes)} points, {cycles / len(codes) * 10:.3f} MHz")
    axis.text(0.3, -20, f"SNDR {figures['sndr_db']:.1f} dB\nSFDR {figures['sfdr_db']:.1f} dB", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")


def linearity_plot(folder, out):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), dpi=DPI, sharex=True)
    found = False
    for corner, label in CORNERS.items():
        path = folder / f"{corner}.csv"
        if not path.exists():
            continue
        found = True
        data = np.genfromtxt(path, delimiter=",", names=True)
        dnl_axis.plot(data["code"], data["dnl_lsb"], linewidth=0.5, label=label)
        inl_axis.plot(data["code"], data["inl_lsb"], linewidth=0.5, label=label)
    if not found:
        raise SystemExit(f"no linearity under {folder}: run make linearity first")
    dnl_axis.set(ylabel="DNL (LSB)", title="model, noise off, 1/16 LSB ramp")
    inl_axis.set(xlabel="code", ylabel="INL (LSB)")
    inl_axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "linearity.png")


def cycle_timing(runs, out):
    names = ("decision", "VALID to switch", "window")
    medians = {}
    for corner in CORNERS:
        rows = table(post_log(runs, corner), ["conversion", "comparison", "decision_ns", "valid_to_switch_ns", "window_ns"])
        values = []
        for column in (2, 3, 4):
            numbers = [float(row[column]) for row in rows if row[column] != "-"]
            values.append(float(np.median(numbers)))
        medians[corner] = values
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    positions = np.arange(len(CORNERS))
    for index, name in enumerate(names):
        axis.bar(positions + (index - 1) * 0.25, [medians[corner][index] for corner in CORNERS], 0.25, label=name)
    axis.set_xticks(positions, [CORNERS[corner] for corner in CORNERS], fontsize=7)
    axis.set(ylabel="median over the DC set (ns)", title="one comparison, transistors with the extracted array")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "cycle_timing.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "signoff" / "sar_adc" / "spec")
    parser.add_argument("--linearity", type=pathlib.Path, default=ROOT / "build" / "linearity")
    parser.add_argument("--spectrum-corner", default="ss_1v62_85c")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()
    dc_codes(args.runs, args.out)
    model_spectrum(args.runs, args.spectrum_corner, args.out)
    linearity_plot(args.linearity, args.out)
    cycle_timing(args.runs, args.out)


if __name__ == "__main__":
    main()

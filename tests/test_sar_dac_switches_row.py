"""Known-answer tests of the switch_turn_on measurement in benches/switch_delay.sp."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/switch_delay.sp"
BITS = list(range(9, -1, -1))
VDD = 1.8


def ramp(name, edge, start, stop, width=0.1e-9):
    return f"v{name} {name} 0 pwl(0 {start} {edge - width / 2:.4e} {start} {edge + width / 2:.4e} {stop} 60n {stop})"


def step(name, cross, start, stop):
    # linear over 1 ns, so it is 10% of the way at 0.1 ns
    begin = cross - 0.1e-9
    return f"v{name} {name} 0 pwl(0 {start} {begin:.4e} {start} {begin + 1e-9:.4e} {stop} 60n {stop})"


def deck(up, dn, copy, drop_bit=None):
    lines = ["known answers", f"vvdd vdd 0 {VDD}"]
    for index, bit in enumerate(BITS):
        up_edge = (1 + 2 * index) * 1e-9
        dn_edge = (21 + 2 * index) * 1e-9
        lines.append(ramp(f"up{bit}", up_edge, 0, VDD))
        lines.append(ramp(f"dn{bit}", dn_edge, 0, VDD))
        if bit == drop_bit:
            lines.append(f"vb{bit} b{bit} 0 0.6")
            continue
        lines.append(f"vb{bit} b{bit} 0 pwl(0 0.6 {up_edge + up[bit] - 0.1e-9:.4e} 0.6 {up_edge + up[bit] + 0.9e-9:.4e} 1.2 "
                     f"{up_edge + 1.2e-9:.4e} 1.2 {up_edge + 1.6e-9:.4e} 0.6 {dn_edge + dn[bit] - 0.1e-9:.4e} 0.6 "
                     f"{dn_edge + dn[bit] + 0.9e-9:.4e} 0 {dn_edge + 1.2e-9:.4e} 0 {dn_edge + 1.6e-9:.4e} 0.6)")
    lines.append(ramp("decided", 42e-9, 0, VDD))
    lines.append(ramp("margin", 42.1e-9, 0, VDD))
    lines.append(ramp("gp_copy", 42e-9 + copy - 0.1e-9, VDD, 0))
    lines.append(step("source", 42e-9 + copy, 0, 1.2))
    control = DECK.read_text()
    control = control[control.index("\n.save"):]
    return "\n".join(lines) + "\n" + control


def run(text, folder):
    path = folder / "run.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    return values, log


def delays():
    up = {bit: 0.2e-9 for bit in BITS}
    dn = {bit: 0.25e-9 for bit in BITS}
    return up, dn


def test_known_answer(tmp_path):
    up, dn = delays()
    up[1] = 0.45e-9
    dn[3] = 0.35e-9
    values, log = run(deck(up, dn, 0.3e-9), tmp_path)
    assert values["copy_ns"] == pytest.approx(0.3, abs=0.01), log[-2000:]
    assert values["up1_ns"] == pytest.approx(0.45, abs=0.01)
    assert values["dn3_ns"] == pytest.approx(0.35, abs=0.01)
    assert values["switch_turn_on"] == pytest.approx(0.15, abs=0.01)


def test_down_direction_counts(tmp_path):
    up, dn = delays()
    dn[0] = 0.5e-9
    values, _ = run(deck(up, dn, 0.3e-9), tmp_path)
    assert values["switch_turn_on"] == pytest.approx(0.2, abs=0.01)


def test_all_fast_is_negative(tmp_path):
    up, dn = delays()
    values, _ = run(deck(up, dn, 0.3e-9), tmp_path)
    assert values["switch_turn_on"] == pytest.approx(-0.05, abs=0.01)


def test_missing_step_gives_no_figure(tmp_path):
    up, dn = delays()
    values, log = run(deck(up, dn, 0.3e-9, drop_bit=4), tmp_path)
    assert "switch_turn_on" not in values, log[-2000:]


def instances(text, tied=()):
    """Instance lines by lower-case name, with the supply names and end-of-line comments normalised
    and the nets in tied taken as ground."""
    names = {"vss": "0", "vdd": "vdd", "vref": "vref", **{net: "0" for net in tied}}
    found = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0].lower() in "xc":
            found[fields[0].lower()] = [names.get(field.lower(), field.lower()).replace("sar_clockgen_", "sar_dac_switches_")
                                        for field in fields[1:]]
    return found


def test_the_deck_copy_is_the_clock_generators():
    deck = DECK.read_text()
    copy = instances(deck[deck.index("* the clock generator's copy"):deck.index("\n.save")])
    # the loop is enabled throughout, so the deck ties enable_n low
    clockgen = instances((ROOT / "cells/sar_clockgen.spice").read_text(), tied=("enable_n",))
    # the bench drives the request, restart and set nets through buffers of its own
    shared = sorted(set(copy) - {"xrequest", "xrestart", "xset"})
    assert len(shared) >= 20
    for name in shared:
        assert copy[name] == clockgen.get(name), name


def gate_bodies(text, prefix):
    return {name: body.replace(prefix, "") for name, body in
            re.findall(rf"^\.subckt {prefix}(\w+)(.*?)^\.ends", text, re.S | re.M)}


def test_the_clock_generators_driver_gates_are_the_banks():
    bank = gate_bodies((ROOT / "cells/sar_dac_switches.spice").read_text(), "sar_dac_switches_")
    copy = gate_bodies((ROOT / "cells/sar_clockgen.spice").read_text(), "sar_clockgen_")
    assert sorted(copy) == ["inv", "nand2", "nor4"]
    for name, body in copy.items():
        assert body == bank[name], name

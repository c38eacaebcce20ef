"""The comparator_offset deck's bisection, run on the comparator's schematic at tt with a known
offset source in series with INP: it must find that offset with its sign, and print no figure when
the comparator never decides."""
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
HEADER = f""".lib {PDK}/libs.tech/combined/sky130.lib.spice tt
.include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/cells/sar_comparator.spice
.param vdd=1.8
.temp 25
"""

def run_deck(tmp_path, offset_mv, clock_edge="0.2n"):
    """What the deck prints with offset_mv taken off INP by a source ahead of it, the clock first rising at clock_edge."""
    deck = (ROOT / "benches" / "comparator_offset.sp").read_text()
    title, _, body = deck.partition("\n")
    body = body.replace("xdut inp inn", "voffset inp inp_shifted dc {}m\nxdut inp_shifted inn".format(offset_mv), 1)
    body = body.replace("pulse(0 {vdd} 0.2n", f"pulse(0 {{vdd}} {clock_edge}", 1)
    assert "voffset" in body and clock_edge in body
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "run.sp").write_text(f"{title}\n{HEADER}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    return float(found[-1]) if found else None


@pytest.mark.parametrize("offset_mv", [0.7, -0.4])
def test_offset_found_with_its_sign(tmp_path, offset_mv):
    text = run_deck(tmp_path, offset_mv)
    # the source takes offset_mv off INP, so the comparator turns that much higher on the input
    assert figure(text, "offset_signed_mv") == pytest.approx(offset_mv, abs=0.1)
    assert figure(text, "offset_mv") == pytest.approx(abs(offset_mv), abs=0.1)


def test_no_figure_without_a_decision(tmp_path):
    # the clock rises after each trial has ended, so no trial decides
    text = run_deck(tmp_path, 0.0, clock_edge="7n")
    assert figure(text, "offset_mv") is None
    assert "no decision or bracket broken" in text

"""The clock generator's copy of the logic's paths (cells/sar_clockgen.spice), the copy that static timing
reads for the flow's bounds (flow/replica_copy.v) and the cells that the RTL gives the logic's paths
must hold the same cells and the same loads on the latch output."""

import collections
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_sc_hd__"


def spice_copy():
    text = (ROOT / "cells/sar_clockgen.spice").read_text()
    section = text[text.index("* copy of the logic's path"):text.index("* settling replica")]
    cells = {}
    for line in section.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1].startswith(KIT):
            cells[fields[0]] = (fields[-1][len(KIT):], fields[1:-1])
    names = ("xstepped", "xstep_margin", "xstep_margin2", "xtimed_step", "xset", "xlatch_set", "xlatch_clear", "xmargin")
    path = [cells[name][0] for name in names]
    output = cells["xlatch_set"][1][-1]
    loads = collections.Counter(cell for name, (cell, nets) in cells.items() if output in nets[:-5])
    inner = {cells[name][1][-1] for name in names}
    every = collections.Counter(cell for name, (cell, nets) in cells.items()
                                if name in names or inner & set(nets[:-5]))
    return path, loads, every


def verilog_copy():
    text = (ROOT / "flow/replica_copy.v").read_text()
    cells = {name: (cell, connections) for cell, name, connections in
             re.findall(KIT + r"(\w+)\s+(\w+)\s*\((.*?)\);", text, re.S)}
    path = [cells[name][0] for name in ("stepped_flop", "step_margin", "step_margin2", "timeout_gate", "set_gate", "set_side", "clear_side", "margin")]
    loads = collections.Counter(cell for cell, connections in cells.values()
                                if re.search(r"\.(A|B|A_N|B1|A1|A2|A3|C|D)\(decided\)", connections))
    every = collections.Counter(cell for cell, connections in cells.values())
    return path, loads, every


def rtl_cells():
    text = (ROOT / "rtl/sar_logic.sv").read_text()
    found = {}
    for module in ("sar_timeout_gate", "sar_set_gate", "sar_set_latch"):
        body = text[text.index(f"module {module}"):]
        body = body[:body.index("endmodule")]
        found[module] = re.findall(KIT + r"(\w+)", body.split("`else")[0])
    return found


def test_both_copies_hold_the_same_path():
    assert spice_copy()[0] == verilog_copy()[0]


def test_both_copies_load_the_latch_alike():
    spice_loads, verilog_loads = spice_copy()[1], verilog_copy()[1]
    assert sum(spice_loads.values()) >= 5
    assert spice_loads == verilog_loads


def test_the_copies_hold_the_logic_cells():
    path = verilog_copy()[0]
    rtl = rtl_cells()
    assert path[3:7] == rtl["sar_timeout_gate"] + rtl["sar_set_gate"] + rtl["sar_set_latch"]


def test_both_copies_hold_the_same_cells():
    assert spice_copy()[2] == verilog_copy()[2]

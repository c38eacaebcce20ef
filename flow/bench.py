#!/usr/bin/env python3
"""Route violations and the slow and fast setup and hold slacks of the routed sar_logic that make build
leaves in build/flow; the flow itself never runs here."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "build/flow"
RESULTS = FLOW / "results/sky130hd/sar_logic/base"
REPORTS = FLOW / "reports/sky130hd/sar_logic/base"
LOGS = FLOW / "logs/sky130hd/sar_logic/base"
LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}


def need(path):
    if not path.is_file():
        raise SystemExit(f"flow bench: missing {path} (run `make build`)")
    return path


def route_violations():
    drc = need(REPORTS / "5_route_drc.rpt").read_text()
    shorts = len(re.findall(r"^\s*violation type:", drc, re.M))
    antennas = re.findall(r"Found (\d+) net violations", need(LOGS / "5_2_route.log").read_text())
    if not antennas:
        raise SystemExit("flow bench: no antenna check in the route log")
    print(f"route: {shorts} DRC violations in {REPORTS / '5_route_drc.rpt'}, "
          f"{antennas[-1]} antenna nets in {LOGS / '5_2_route.log'}")
    return shorts + int(antennas[-1])


def copy_cells():
    """The set gate, timeout gate and the latch's two sides in the clock generator's copy (flow/replica_copy.v)."""
    copy = need(ROOT / "flow/replica_copy.v").read_text()
    cells = {name: cell for cell, name in re.findall(r"(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(", copy)}
    try:
        return cells["set_gate"], cells["timeout_gate"], cells["set_side"], cells["clear_side"]
    except KeyError as missing:
        raise SystemExit(f"flow bench: flow/replica_copy.v has no {missing}")


def kept_cells():
    """The kit cells that the RTL instantiates must reach the routed netlist: the 21 set gates and
    decision latches (two nand2 each) and the 10 timeout gates as the clock generator's copy holds
    them, and the DONE flop and its chain of four buf_1, which the SDC keeps from the resizer."""
    netlist = need(RESULTS / "6_final.v").read_text()
    cells = dict((name, cell) for cell, name in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\(", netlist, re.M))
    set_gate, timeout_gate, set_side, clear_side = copy_cells()
    kinds = {"latch.set_side": (set_side, 21), "latch.clear_side": (clear_side, 21), "_gate.gate": (set_gate, 21),
             "timeout_gate.gate": (timeout_gate, 10)}
    for suffix, (cell, count) in kinds.items():
        found = [name for name in cells if name.endswith(suffix) and not (suffix == "_gate.gate" and "timeout" in name)]
        wrong = sorted(name for name in found if cells[name] != cell)
        if len(found) != count or wrong:
            raise SystemExit(f"flow bench: the routed netlist has {len(found)} cells *{suffix} where {count} {cell} "
                             f"were due, and {len(wrong)} of another kind ({', '.join(wrong[:3])})")
    # each set gate drives its latch's set side with no buffer between, as in the copy
    for name in [name for name in cells if name.endswith("latch.set_side")]:
        gate = name.replace("_latch.set_side", "_gate.gate")
        driven = re.search(rf"\\?{re.escape(gate)}\s*\((.*?)\);", netlist, re.S)
        fed = re.search(rf"\\?{re.escape(name)}\s*\((.*?)\);", netlist, re.S)
        output = driven and re.search(r"\.Y\(([^()]*)\)", driven.group(1))
        input_a = fed and re.search(r"\.A\(([^()]*)\)", fed.group(1))
        if not (output and input_a and output.group(1).strip() == input_a.group(1).strip()):
            raise SystemExit(f"flow bench: {gate} does not drive {name} directly in the routed netlist")
    chain = [cells.get(f"done_delay.delay{index}") for index in range(1, 5)]
    if chain != ["sky130_fd_sc_hd__buf_1"] * 4 or "__dfrtp_" not in cells.get("done_delay.flop", ""):
        raise SystemExit("flow bench: the routed netlist lost the DONE flop or its chain")
    print(f"kept: 21 {set_gate} set gates, 10 {timeout_gate} timeout gates and 21 latches of {set_side} and {clear_side} "
          "as the copy holds them, the DONE flop (dfrtp) and its chain of four buf_1")


def time_corner(corner, work):
    report = work / f"ends_{corner}.txt"
    timeout_report = work / f"timeout_{corner}.txt"
    log = work / f"sta_{corner}.log"
    env = dict(os.environ, SAR_CORNER=corner, SAR_LIBERTY=str(need(LIBERTY / CORNERS[corner])),
               SAR_NETLIST=str(need(RESULTS / "6_final.v")), SAR_SPEF=str(need(RESULTS / "6_final.spef")),
               SAR_SDC=str(need(ROOT / "flow/sar_logic.sdc")), SAR_REPORT=str(report),
               SAR_TIMEOUT_REPORT=str(timeout_report),
               SAR_REPLICA_DIR=str(ROOT / "build/logic"))
    need(ROOT / f"build/logic/replica_{corner}.tcl")
    for old in (report, timeout_report):
        if old.exists():
            old.unlink()
    with open(log, "w") as handle:
        status = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "flow/bench.tcl")], env=env,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status or re.search(r"^Error", text, re.M) or not report.exists() or not timeout_report.exists():
        raise SystemExit(f"flow bench: OpenSTA failed at the {corner} corner, see {log}")
    # the worst path of each startpoint and endpoint pair
    pairs = {"setup": {}, "hold": {}}
    for line in report.read_text().splitlines():
        kind, slack, start, start_clock, end, end_clock = line.split()
        key = (start, start_clock, end, end_clock)
        pairs[kind][key] = min(float(slack), pairs[kind].get(key, float("inf")))
    ends = {kind: [(slack, *key) for key, slack in found.items()] for kind, found in pairs.items()}
    for kind, items in ends.items():
        if not items:
            raise SystemExit(f"flow bench: no {kind} path at the {corner} corner, see {log}")
        # the figure is the worst of these path ends; each is listed, worst first
        print(f"{kind}_slack_{corner}_ns is the worst of {len(items)} paths (slack ns, startpoint [clock], endpoint [clock]):")
        for slack, start, start_clock, end, end_clock in sorted(items):
            print(f"  {slack:8.4f}  {start} [{start_clock}]  ->  {end} [{end_clock}]")
    fields = timeout_report.read_text().split()
    if len(fields) != 3 or fields[0] != "timeout":
        raise SystemExit(f"flow bench: unreadable {timeout_report}")
    arrival, allowed = float(fields[1]), float(fields[2])
    print(f"timeout path at the {corner} corner: STEP to a timed-out bit's UP {arrival:.4f} ns with the derate, "
          f"0.95 of the clock generator's copy {allowed:.4f} ns")
    return min(ends["setup"])[0], min(ends["hold"])[0], allowed - arrival


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow_bench"))
    work.mkdir(parents=True, exist_ok=True)
    for path in [REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log", RESULTS / "6_final.v", RESULTS / "6_final.spef",
                 ROOT / "flow/sar_logic.sdc", *(LIBERTY / name for name in CORNERS.values())]:
        need(path)
    kept_cells()
    figures = {"route_violations": route_violations()}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"], \
            figures[f"timeout_copy_slack_{corner}_ns"] = time_corner(corner, work)
    for name in ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "timeout_copy_slack_slow_ns", "timeout_copy_slack_fast_ns"]:
        value = figures[name]
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())

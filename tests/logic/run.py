#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.run_model import load_params, parameter_lines  # noqa: E402

BENCH = ROOT / "tests" / "logic" / "tb_sar_logic.sv"
MODEL = ROOT / "model" / "sar_adc_model.sv"
PARAMS = ROOT / "tests" / "cases" / "logic_bench_params.json"
SEED = 1
RTL = ROOT / "rtl" / "sar_logic.sv"
NETLIST = ROOT / "build" / "logic" / "sar_logic.syn.v"
# the netlist that the ORFS flow routed (flow/run.sh)
ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "sar_logic" / "base" / "6_final.v"
RESULTS = ("failures", "unknown_outputs")


def sources(netlist, unit_delay):
    if netlist == "rtl":
        return [], [RTL]
    gates = ROUTED if netlist == "routed" else NETLIST
    if not gates.exists():
        sys.exit(f"{gates} is missing, run 'make logic' first")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    models = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    defines = ["-DFUNCTIONAL", f"-DUNIT_DELAY=#{unit_delay}"]
    return defines, [gates, models / "primitives.v", models / "sky130_fd_sc_hd.v"]


def main():
    parser = argparse.ArgumentParser(description="Run the sar_logic testbench in Icarus Verilog.")
    parser.add_argument("--netlist", choices=("rtl", "gates", "routed"), default="rtl")
    parser.add_argument("--work", type=Path, help="run folder (default build/logic/tb_NETLIST)")
    # the kit's cells put this delay on every flop and latch and none on gates
    parser.add_argument("--unit-delay", default="0.3", help="cell delay in ns for the gate netlist (default 0.3)")
    args = parser.parse_args()

    work = (args.work or ROOT / "build" / "logic" / f"tb_{args.netlist}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    defines, files = sources(args.netlist, args.unit_delay)

    params = work / "logic_bench.params"
    params.write_text(parameter_lines(load_params(PARAMS)))

    compiled = work / "tb_sar_logic.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_sar_logic", *defines, "-o", str(compiled), str(BENCH), str(MODEL),
               *map(str, files)]
    if subprocess.run(command, cwd=work).returncode != 0:
        sys.exit("iverilog failed")

    # noiseless, so that the timeouts fall where the bench aims them; the model still needs a seed
    plusargs = [f"+params={params}", f"+seed={SEED}", "+noiseless"]
    run = subprocess.run(["vvp", "-n", str(compiled), *plusargs], cwd=work, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"vvp exited with {run.returncode}")

    missing = [name for name in RESULTS if not re.search(rf"^{name} = \d+$", run.stdout, re.MULTILINE)]
    if missing:
        sys.exit(f"no result line for {', '.join(missing)}")


if __name__ == "__main__":
    main()

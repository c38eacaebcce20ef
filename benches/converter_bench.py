#!/usr/bin/env python3
"""Command bench of the whole converter: benches/converter.sp through this corner's header and
netlist, the converter's figures from its waveforms, then the real-number model on that same run."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import converter_post  # noqa: E402
from model import bench as model_bench  # noqa: E402
from model.params import ParamsError, Runner, with_header  # noqa: E402
from sar import measure  # noqa: E402

DECK = ROOT / "benches" / "converter.sp"
# the files that the deck includes beside signoff's netlist, which name kit cells of their own
INCLUDED = [ROOT / "cells" / "sar_adc_core.spice", ROOT / "build" / "logic" / "sar_logic_cosim.spice"]
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def check_kit_cells(netlist):
    """Every kit cell that the deck and its includes name must come with signoff's netlist, extracted
    from its layout (signoff/sar_adc.toml lists them), so that none falls back to the kit's plain
    netlist, which has no junction areas."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise SystemExit(f"converter: missing {path}")
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)", path.read_text(), re.M | re.I)}
    named = set()
    for source in [DECK, *INCLUDED]:
        if not source.is_file():
            raise SystemExit(f"converter: missing {source}")
        named |= {name.lower() for name in KIT_CELL.findall(source.read_text())}
    if missing := sorted(named - defined):
        raise SystemExit(f"converter: signoff's netlist lacks the kit cells {', '.join(missing)}; list them in the bench's cell")


def converter_deck(header, netlist):
    return with_header(DECK.read_text(), header, netlist)


def main():
    folder = pathlib.Path(model_bench.environment("SIGNOFF_DIR"))
    header = model_bench.environment("SIGNOFF_HEADER")
    netlist = model_bench.environment("SIGNOFF_NETLIST")

    runner = Runner(folder / "converter")
    try:
        check_kit_cells(netlist)
        runner.run("converter", converter_deck(header, netlist), outputs=("converter.txt",))
        time, waves = measure.load(runner.folder / "converter.txt", measure.CONVERTER_COLUMNS)
    except (ParamsError, ValueError) as error:
        raise SystemExit(f"converter: {error}")
    print(f"converter_cpu_s = {runner.cpu['converter']:.0f}")
    dc_set = converter_post.report(time, waves)
    sys.stdout.flush()

    model_bench.run(folder, transistor=(time, waves, dc_set))


if __name__ == "__main__":
    main()

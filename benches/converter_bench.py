#!/usr/bin/env python3
"""Command bench of the whole converter: benches/converter.sp through this corner's header and
netlist, the converter's figures from its waveforms, then the real-number model on that same run."""
import os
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


def kit_cells(netlist, folder):
    """The kit cells that the deck's own includes name and signoff's netlist, which holds only the
    listed blocks' kit cells, lacks: their definitions from the kit, in the run folder."""
    defined = set(re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)", pathlib.Path(netlist).read_text(), re.M | re.I))
    named = set()
    for path in [DECK, *INCLUDED]:
        if not path.is_file():
            raise SystemExit(f"converter: missing {path}")
        named |= set(KIT_CELL.findall(path.read_text()))
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    library = kit.read_text()
    blocks = []
    for cell in sorted(named - defined):
        found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b.*?$", library, re.M | re.S | re.I)
        if not found:
            raise SystemExit(f"converter: {cell} is not in {kit}")
        blocks.append(found.group(0))
    path = folder / "kit_cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("* kit cells of the core and the logic's bridges, from the kit's netlist\n" + "\n".join(blocks) + "\n")
    return path


def converter_deck(header, netlist, cells):
    title, _, body = with_header(DECK.read_text(), header, netlist).partition("\n")
    return f"{title}\n.include {cells}\n{body}"


def main():
    folder = pathlib.Path(model_bench.environment("SIGNOFF_DIR"))
    header = model_bench.environment("SIGNOFF_HEADER")
    netlist = model_bench.environment("SIGNOFF_NETLIST")

    runner = Runner(folder / "converter")
    try:
        cells = kit_cells(netlist, runner.folder)
        runner.run("converter", converter_deck(header, netlist, cells), outputs=("converter.txt",))
        time, waves = measure.load(runner.folder / "converter.txt", measure.CONVERTER_COLUMNS)
    except (ParamsError, ValueError) as error:
        raise SystemExit(f"converter: {error}")
    print(f"converter_cpu_s = {runner.cpu['converter']:.0f}")
    dc_set = converter_post.report(time, waves)
    sys.stdout.flush()

    model_bench.run(folder, transistor=(time, waves, dc_set))


if __name__ == "__main__":
    main()

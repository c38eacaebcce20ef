#!/usr/bin/env python3
"""Command bench of the whole converter: benches/converter.sp through this corner's header and
netlist, the converter's figures from its waveforms, then the real-number model on that same run."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import converter_post  # noqa: E402
from model import bench as model_bench  # noqa: E402
from model.params import ParamsError, Runner, with_header  # noqa: E402
from sar import measure  # noqa: E402

DECK = ROOT / "benches" / "converter.sp"


def converter_deck(header, netlist):
    return with_header(DECK.read_text(), header, netlist)


def main():
    folder = pathlib.Path(model_bench.environment("SIGNOFF_DIR"))
    header = model_bench.environment("SIGNOFF_HEADER")
    netlist = model_bench.environment("SIGNOFF_NETLIST")

    runner = Runner(folder / "converter")
    try:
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

"""Every kit cell that a bench of signoff/sar_adc.toml simulates is taken from its extracted layout,
and the command benches list the kit cells inside the blocks that they list."""
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
BUILT = [ROOT / "build/logic/sar_logic_cosim.spice", ROOT / "build/logic/sar_logic_gates.spice"]


def configuration():
    return tomllib.loads((ROOT / "signoff/sar_adc.toml").read_text())


def named(paths):
    found = set()
    for path in paths:
        assert path.is_file(), f"missing {path}"
        found |= set(KIT_CELL.findall(path.read_text()))
    return found


def test_every_kit_cell_is_extracted():
    used = named(sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp")) + BUILT)
    extracted = {cell["name"] for cell in configuration().get("cell", []) if cell.get("parasitics") == "c"}
    assert used, "no kit cell found"
    assert sorted(used - extracted) == []


def test_command_benches_list_the_kit_cells_inside_their_blocks():
    benches = {bench["name"]: bench for bench in configuration()["bench"]}
    decks = [ROOT / "benches/converter.sp", ROOT / "cells/sar_adc_core.spice", BUILT[0]]
    decks += sorted((ROOT / "benches").glob("model_*.sp"))
    for name in ("converter", "model_mismatch"):
        listed = benches[name]["cell"]
        blocks = [ROOT / f"cells/{cell}.spice" for cell in listed if not KIT_CELL.fullmatch(cell)]
        assert sorted(named(blocks + decks) - set(listed)) == [], name

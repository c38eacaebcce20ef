import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def converter_bench():
    spec = importlib.util.spec_from_file_location("converter_bench", ROOT / "benches" / "converter_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deck_is_the_committed_deck_behind_the_header_and_netlist():
    committed = (ROOT / "benches" / "converter.sp").read_text().splitlines()
    deck = converter_bench().converter_deck("/h/header.spice", "/n/cells.spice", "/k/kit_cells.spice").splitlines()
    assert deck[0] == committed[0]
    assert deck[1:4] == [".include /k/kit_cells.spice", ".include /h/header.spice", ".include /n/cells.spice"]
    assert len(deck) == len(committed) + 3
    assert not any("$ROOT" in line for line in deck)
    assert f".include {ROOT}/cells/sar_adc_core.spice" in deck
    assert [line.replace(str(ROOT), "$ROOT") for line in deck[4:]] == committed[1:]


def test_kit_cells_fill_in_only_what_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X\n.ends\n")
    written = converter_bench().kit_cells(netlist, tmp_path / "run").read_text()
    defined = [line.split()[1] for line in written.splitlines() if line.lower().startswith(".subckt")]
    assert "sky130_fd_sc_hd__buf_4" in defined
    assert "sky130_fd_sc_hd__buf_8" not in defined
    assert len(defined) == len(set(defined))
    assert written.lower().count(".ends") == len(defined)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        converter_bench().main()

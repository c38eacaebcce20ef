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
    deck = converter_bench().converter_deck("/h/header.spice", "/n/cells.spice").splitlines()
    assert deck[0] == committed[0]
    assert deck[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert len(deck) == len(committed) + 2
    assert not any("$ROOT" in line for line in deck)
    assert f".include {ROOT}/cells/sar_adc_core.spice" in deck
    assert [line.replace(str(ROOT), "$ROOT") for line in deck[3:]] == committed[1:]


def kit_netlist(path, cells):
    path.write_text("".join(f".subckt sky130_fd_sc_hd__{cell} A VGND VNB VPB VPWR X\n.ends\n" for cell in cells))
    return path


def test_kit_cells_pass_when_the_netlist_holds_every_one(tmp_path):
    cells = ["buf_2", "buf_4", "buf_8", "inv_1", "inv_2", "inv_4", "inv_8"]
    converter_bench().check_kit_cells(kit_netlist(tmp_path / "cells.spice", cells))


def test_kit_cells_missing_from_the_netlist_fail(tmp_path):
    netlist = kit_netlist(tmp_path / "cells.spice", ["buf_2", "buf_8", "inv_1", "inv_2", "inv_4", "inv_8"])
    with pytest.raises(SystemExit, match="sky130_fd_sc_hd__buf_4"):
        converter_bench().check_kit_cells(netlist)


def test_kit_cells_without_a_netlist_fail(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        converter_bench().check_kit_cells(tmp_path / "absent.spice")


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        converter_bench().main()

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


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        converter_bench().main()

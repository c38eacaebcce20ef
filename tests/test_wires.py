"""The block decks that stand for part of the core carry the core's estimated wires between blocks."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def wires(path):
    """Estimated wire capacitors of a netlist, by kind (TOP or bit line), as a set of values."""
    found = {"top": set(), "bit": set()}
    for name, value in re.findall(r"^(CW\w+)\s+\S+\s+\S+\s+(\S+)\s*$", path.read_text(), re.M):
        if name.upper().startswith("CWTOP"):
            found["top"].add(value)
        elif re.match(r"CWB[PN]?\d", name, re.I):
            found["bit"].add(value)
    return found


CORE = wires(ROOT / "cells/sar_adc_core.spice")


def test_core_has_one_estimate_a_kind():
    assert len(CORE["top"]) == 1 and len(CORE["bit"]) == 1


@pytest.mark.parametrize("deck, kinds", [("sampler", ("top", "bit")), ("dac_settle", ("top", "bit")),
                                         ("model_charge_sharing", ("top", "bit")), ("model_sampler", ("top",)),
                                         ("model_kick", ("top", "bit"))])
def test_block_decks_carry_the_core_wires(deck, kinds):
    found = wires(ROOT / "benches" / f"{deck}.sp")
    for kind in kinds:
        assert found[kind] == CORE[kind]

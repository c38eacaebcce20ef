import numpy as np
import pytest

from model import linearity

BITS = 10
TOP = 2**BITS - 1
LSB = 2.4 / 2**BITS


def ideal_transitions(offset=0.0, gain=1.0):
    """Transition into each code 1..TOP of a quantiser centred on mid-scale."""
    return offset + gain * LSB * (np.arange(1, TOP + 1) - 2 ** (BITS - 1))


def ramp(transitions, points=200001):
    inputs = np.linspace(transitions[0] - 3 * LSB, transitions[-1] + 3 * LSB, points)
    return inputs, np.searchsorted(transitions, inputs, side="right")


def test_ideal_quantiser():
    transitions = ideal_transitions(offset=0.3 * LSB, gain=1.03)
    result = linearity.ramp_linearity(*ramp(transitions))
    assert result["lsb"] == pytest.approx(1.03 * LSB, rel=1e-3)
    assert np.nanmax(np.abs(result["dnl"])) < 0.01
    assert np.nanmax(np.abs(result["inl"])) < 0.01
    assert result["missing_codes"] == []
    assert np.isnan(result["dnl"][0]) and np.isnan(result["dnl"][TOP])


@pytest.mark.parametrize("shift, wide, narrow", [(0.5, 300, 301), (-0.5, 301, 300)])
def test_widened_code(shift, wide, narrow):
    transitions = ideal_transitions()
    # the transition into code 301 is entry 300
    transitions[300] += shift * LSB
    result = linearity.ramp_linearity(*ramp(transitions))
    assert result["dnl"][wide] == pytest.approx(0.5, abs=0.01)
    assert result["dnl"][narrow] == pytest.approx(-0.5, abs=0.01)
    assert result["dnl_max"] == pytest.approx(0.5, abs=0.01)
    assert result["dnl_min"] == pytest.approx(-0.5, abs=0.01)
    assert result["inl"][301] == pytest.approx(shift, abs=0.01)
    assert result["inl_max"] == pytest.approx(max(shift, 0.0), abs=0.01)
    assert result["inl_min"] == pytest.approx(min(shift, 0.0), abs=0.01)
    assert np.count_nonzero(np.abs(result["dnl"]) > 0.01) == 2


def test_missing_code():
    transitions = ideal_transitions()
    transitions[499] = transitions[500]
    result = linearity.ramp_linearity(*ramp(transitions))
    assert result["missing_codes"] == [500]
    assert result["dnl"][500] == pytest.approx(-1.0, abs=0.01)
    assert result["dnl"][499] == pytest.approx(1.0, abs=0.01)
    assert result["dnl_min"] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("codes, count, widest", [
    ([0, 1, 2, 5, 3, 4, 6, 7, 7, 6, 8], 2, 2),
    ([0, 1, 1, 0, 2, 3, 6, 3, 7, 8, 9], 2, 3),
    ([0, 0, 1, 2, 2, 3], 0, 0),
])
def test_reversals(codes, count, widest):
    assert linearity.reversals(codes) == {"count": count, "widest_lsb": widest}


def garbled(kind):
    inputs, codes = ramp(ideal_transitions(), points=20001)
    inputs = inputs.copy()
    codes = codes.astype(float)
    if kind == "falling":
        inputs[[100, 101]] = inputs[[101, 100]]
    elif kind == "flat":
        inputs[101] = inputs[100]
    elif kind == "length":
        codes = codes[:-1]
    elif kind == "empty":
        inputs, codes = [], []
    elif kind == "over":
        codes[-1] = TOP + 1
    elif kind == "under":
        codes[0] = -1
    elif kind == "fraction":
        codes[500] += 0.5
    elif kind == "nan_input":
        inputs[500] = np.nan
    elif kind == "nan_code":
        codes[500] = np.nan
    elif kind == "short_ramp":
        inputs, codes = inputs[:10000], codes[:10000]
    return inputs, codes


@pytest.mark.parametrize("kind", ["falling", "flat", "length", "empty", "over", "under", "fraction",
                                  "nan_input", "nan_code", "short_ramp"])
def test_garbled_ramp_refused(kind):
    with pytest.raises(ValueError):
        linearity.ramp_linearity(*garbled(kind))


@pytest.mark.parametrize("codes", [[], [0, 1, TOP + 1], [0, -1], [0, 1.5], [0, np.nan]])
def test_garbled_reversals_refused(codes):
    with pytest.raises(ValueError):
        linearity.reversals(codes)

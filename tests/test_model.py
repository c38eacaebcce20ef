"""The real-number model in Icarus on inputs of known answer: where the mid-scale code turns with a
comparator offset."""
import copy
import json
import pathlib

import numpy as np
import pytest

from model import run_model

ROOT = pathlib.Path(__file__).resolve().parents[1]
NOMINAL = json.loads((ROOT / "tests" / "cases" / "model_params_nominal.json").read_text())
LSB_MV = 2400 / 1024


def mid_scale_turn(tmp_path, offset_mv, name):
    """Input in LSB at which the noiseless model's code first reaches 512, on a ramp in
    1/8-LSB steps across zero."""
    params = copy.deepcopy(NOMINAL)
    params["comparator"]["offset_mv"] = offset_mv
    steps = np.arange(-12, 12.0625, 0.125)
    codes, _, _ = run_model.convert(params, run_model.differential_inputs(steps * run_model.LSB, params["vcm"]),
                                    tmp_path, name, noise=False)
    assert np.all(codes >= 0)
    return float(steps[np.argmax(codes >= 512)])


def test_ideal_model_turns_at_zero(tmp_path):
    assert mid_scale_turn(tmp_path, 0.0, "zero") == pytest.approx(0.0, abs=0.13)


@pytest.mark.parametrize("offset_lsb", [4.0, -4.0, 1.5, -6.0])
def test_offset_moves_the_turn_to_the_offset(tmp_path, offset_lsb):
    # the comparator decides high above its offset, so the code turns where the input equals it
    turn = mid_scale_turn(tmp_path, offset_lsb * LSB_MV, "offset")
    assert turn == pytest.approx(offset_lsb, abs=0.13)


def test_model_refuses_a_garbled_parameter(tmp_path):
    params = copy.deepcopy(NOMINAL)
    params["comparator"]["offset_mv"] = float("nan")
    with pytest.raises(ValueError):
        run_model.convert(params, run_model.differential_inputs([0.0], params["vcm"]), tmp_path, "nan", noise=False)


def second_decision_turn(tmp_path, kick_lsb, steps, name):
    """Input in LSB at which the noiseless model's second raw decision changes on a rising ramp of
    positive inputs, where the first decision is 1."""
    params = copy.deepcopy(NOMINAL)
    params["comparator"]["kick_lsb"] = kick_lsb
    codes, raw, _ = run_model.convert(params, run_model.differential_inputs(steps * run_model.LSB, params["vcm"]),
                                      tmp_path, name, noise=False)
    assert np.all(codes >= 0) and np.all(raw[:, 0] == 1)
    flipped = np.flatnonzero(np.diff(raw[:, 1]) != 0)
    assert len(flipped) == 1
    return float(steps[flipped[0] + 1])


@pytest.mark.parametrize("kick_lsb", [3.0, -5.0])
def test_reset_kick_moves_the_next_decision_toward_the_last(tmp_path, kick_lsb):
    # after a decision of 1 the kick pushes the next comparison's input up by kick_lsb, so its
    # threshold on the input moves down by as much
    plain = second_decision_turn(tmp_path, 0.0, np.arange(100.0, 400.0, 1.0), "plain")
    steps = np.arange(plain - 10.0, plain + 10.0, 0.125)
    turn = second_decision_turn(tmp_path, kick_lsb, steps, "kicked")
    assert turn - second_decision_turn(tmp_path, 0.0, steps, "fine") == pytest.approx(-kick_lsb, abs=0.2)

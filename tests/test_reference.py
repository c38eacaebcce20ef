import importlib.util
import pathlib

import numpy as np
import pytest

from sar import measure

VDD = 1.8
PERIOD = 100e-9
HIGH = 25e-9
DONE_DELAY = 30e-9
SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "compare_reference.py"


def compare_reference():
    spec = importlib.util.spec_from_file_location("compare_reference", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ideal_codes():
    """Codes on a straight line through the DC set, so that their fit error is zero."""
    return [26 + 64 * number for number in range(measure.DC_COUNT)]


def records(codes=None, late=None):
    """The DC set as conversions() gives it: one code and one DONE rise per conversion."""
    codes = ideal_codes() if codes is None else codes
    late = late or {}
    result = []
    for number, code in enumerate(codes):
        start = (number + 1) * PERIOD + 5e-9 + HIGH
        result.append({"start": start, "done": start + DONE_DELAY + late.get(number, 0.0), "code": code})
    return result


def write_run(path, codes=None, late=None, step=0.1e-9):
    """A converter.txt as the deck writes it: a warm-up conversion, then the DC set."""
    codes = [512] + (ideal_codes() if codes is None else codes)
    late = late or {}
    time = np.arange(0.0, (len(codes) + 1.5) * PERIOD, step)
    clks = np.zeros_like(time)
    done = np.zeros_like(time)
    code = np.zeros_like(time)
    for number in range(len(codes) + 1):
        rise = number * PERIOD + 5e-9
        fall = rise + HIGH
        clks += np.where((time >= rise) & (time < fall), VDD, 0.0)
        if number < len(codes):
            finish = fall + DONE_DELAY + late.get(number - 1, 0.0)
            done += np.where((time >= finish) & (time < rise + PERIOD), VDD, 0.0)
            code = np.where(time >= finish, codes[number], code)
    zero = np.zeros_like(time)
    columns = [np.full_like(time, VDD), clks, done, zero, zero, zero, code, zero, zero]
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]), fmt="%.6g")
    return path


def test_agreement_known_answer():
    fast = records()
    assert measure.agreement(fast, records()) == pytest.approx({"code_lsb": 0.0, "fit_lsb": 0.0, "done_ns": 0.0})
    codes = ideal_codes()
    codes[5] += 1
    figures = measure.agreement(records(codes, late={9: 0.15e-9}), records())
    assert figures["code_lsb"] == 1.0
    assert figures["done_ns"] == pytest.approx(0.15)
    # the sixth of sixteen points on a line, lifted by 1, stands 1 - 1/16 - 6.25/340 from the new line
    assert figures["fit_lsb"] == pytest.approx(0.919, abs=0.001)
    assert measure.agreement_failures(figures) == ["fit_lsb"]


@pytest.mark.parametrize("fault", ["code", "done"])
def test_agreement_fails_either_way_round(fault):
    codes = ideal_codes()
    late = {}
    if fault == "code":
        codes[6] += 2
    else:
        late = {7: 0.3e-9}
    faulty = records(codes, late)
    for fast, reference in ((faulty, records()), (records(), faulty)):
        failures = measure.agreement_failures(measure.agreement(fast, reference))
        # a code 2 LSB off moves the fit error too
        assert failures == (["code_lsb", "fit_lsb"] if fault == "code" else ["done_ns"])


def test_agreement_needs_every_done_and_matching_runs():
    missing = records()
    missing[3]["done"] = None
    missing[3]["code"] = None
    for fast, reference in ((missing, records()), (records(), missing)):
        with pytest.raises(ValueError):
            measure.agreement(fast, reference)
    with pytest.raises(ValueError):
        measure.agreement(records()[:-1], records())


@pytest.mark.parametrize("figures", [{}, {"code_lsb": 0.0, "fit_lsb": float("nan"), "done_ns": 0.0},
                                     {"code_lsb": 0.0, "fit_lsb": None, "done_ns": 0.0}])
def test_agreement_failures_fail_what_is_not_a_figure(figures):
    assert measure.agreement_failures(figures)


def test_script_passes_matching_runs(tmp_path, capsys):
    script = compare_reference()
    fast = write_run(tmp_path / "fast.txt", late={4: 0.1e-9})
    (tmp_path / "reference").mkdir()
    write_run(tmp_path / "reference" / "converter.txt")
    assert script.main([str(fast), str(tmp_path / "reference")]) == 0
    printed = capsys.readouterr().out
    assert "agreement: pass" in printed
    assert "done_ns = 0.100" in printed


@pytest.mark.parametrize("fault", ["code", "done"])
def test_script_fails_a_fault_in_either_run(tmp_path, fault):
    script = compare_reference()
    codes = ideal_codes()
    if fault == "code":
        codes[2] -= 2
        codes[12] -= 2
    good = write_run(tmp_path / "good.txt")
    bad = write_run(tmp_path / "bad.txt", codes=codes, late={11: 0.3e-9} if fault == "done" else None)
    assert script.main([str(bad), str(good)]) == 1
    assert script.main([str(good), str(bad)]) == 1


def test_script_fails_missing_or_garbled_input(tmp_path, capsys):
    script = compare_reference()
    good = write_run(tmp_path / "good.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("1.8", "x", 3))
    short = tmp_path / "short.txt"
    short.write_text("\n".join(good.read_text().splitlines()[:8000]))
    for other in (tmp_path / "missing.txt", tmp_path, garbled, short):
        assert script.main([str(other), str(good)]) == 1
        assert script.main([str(good), str(other)]) == 1
    assert "agreement: pass" not in capsys.readouterr().out

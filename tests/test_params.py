"""The fits and measures of model/params.py on signals of known answer, and their refusals."""

import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("params", ROOT / "model" / "params.py")
params = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(params)
ParamsError = params.ParamsError


# ---------------------------------------------------------------------------- time constant

def step_response(tau, step=10e-3, t_step=3e-9, end=25e-9):
    """The error of a tracked 10 mV step on an uneven time grid, as ngspice writes it."""
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([np.linspace(0, end, 120), rng.uniform(0, end, 40)]))
    error = np.where(t < t_step, 0.0, step * np.exp(-(t - t_step) / tau))
    return t, error


@pytest.mark.parametrize("tau", [0.8e-9, 1.5e-9, 2.7e-9])
def test_time_constant_of_a_known_exponential(tau):
    t, error = step_response(tau)
    assert params.time_constant(t, error, 10e-3) == pytest.approx(tau, rel=1e-3)


def test_time_constant_tells_a_factor_of_two():
    t, error = step_response(1.5e-9)
    t2, error2 = step_response(3.0e-9)
    assert params.time_constant(t2, error2, 10e-3) / params.time_constant(t, error, 10e-3) == pytest.approx(2, rel=1e-3)


def test_time_constant_with_an_offset_start_and_a_small_disturbance():
    t, error = step_response(1.5e-9)
    error = error - 60e-6 * np.exp(-t / 1.5e-9)
    assert params.time_constant(t, error, 10e-3) == pytest.approx(1.5e-9, rel=0.01)


def test_time_constant_refuses_a_swapped_sign():
    t, error = step_response(1.5e-9)
    with pytest.raises(ParamsError):
        params.time_constant(t, -error, 10e-3)


def test_time_constant_refuses_a_growing_error():
    t = np.linspace(0, 10e-9, 200)
    error = 0.5e-3 * np.exp(t / 3e-9)
    with pytest.raises(ParamsError):
        params.time_constant(t, error, 10e-3)


def test_time_constant_refuses_two_exponentials():
    t = np.linspace(0, 30e-9, 600)
    error = 5e-3 * np.exp(-t / 0.3e-9) + 5e-3 * np.exp(-t / 5e-9)
    with pytest.raises(ParamsError, match="one exponential"):
        params.time_constant(t, error, 10e-3)


def test_time_constant_refuses_too_few_samples():
    # one sample a nanosecond gives four in the window from 70% down to 5% of a 1.5 ns decay
    t = np.arange(0, 25e-9, 1e-9)
    error = np.where(t < 3e-9, 0.0, 10e-3 * np.exp(-(t - 3e-9) / 1.5e-9))
    with pytest.raises(ParamsError, match="samples"):
        params.time_constant(t, error, 10e-3)


@pytest.mark.parametrize("t, error", [([], []), ([0, 1e-9, 2e-9], [1e-2, float("nan"), 1e-3]),
                                      ([0, 1e-9], [1e-2]), (None, None), (["a", "b"], [1, 2])])
def test_time_constant_refuses_missing_or_garbled_vectors(t, error):
    with pytest.raises(ParamsError):
        params.time_constant(t, error, 10e-3)


# ---------------------------------------------------------------------------- quadratic

def test_quadratic_of_a_known_quadratic():
    x = np.array([0.03, 0.315, 0.6, 0.885, 1.17]) - 0.6
    y = -0.98 - 0.157 * x + 0.198 * x ** 2
    assert params.quadratic(x, y) == pytest.approx([-0.98, -0.157, 0.198], abs=1e-12)


def test_quadratic_keeps_each_sign_and_order():
    x = np.linspace(-0.57, 0.57, 5)
    c0, c1, c2 = params.quadratic(x, 1.5 + 0.13 * x - 0.02 * x ** 2)
    assert (c0, c1, c2) == pytest.approx((1.5, 0.13, -0.02), abs=1e-12)
    assert params.quadratic(x, 1.5 - 0.13 * x)[1] == pytest.approx(-0.13)


def test_quadratic_least_squares_over_noise():
    rng = np.random.default_rng(2)
    x = np.linspace(-0.6, 0.6, 41)
    y = 2 + 0.5 * x + 0.3 * x ** 2 + rng.normal(0, 1e-4, x.size)
    assert params.quadratic(x, y) == pytest.approx([2, 0.5, 0.3], abs=2e-3)


@pytest.mark.parametrize("x, y", [([], []), ([0.1, 0.2], [1, 2]), ([0.1, 0.1, 0.2, 0.2], [1, 1, 2, 2]),
                                  ([0, 0.1, 0.2], [1, float("nan"), 3]), ([0, 0.1, 0.2], [1, 2]),
                                  ([0, 0.1, "x"], [1, 2, 3])])
def test_quadratic_refuses_missing_or_garbled_points(x, y):
    with pytest.raises(ParamsError):
        params.quadratic(x, y)


# ---------------------------------------------------------------------------- regeneration

def test_regeneration_tau_from_two_known_points():
    t0, tau = 0.76e-9, 0.09e-9
    at = lambda volts: t0 + tau * math.log(2.34e-3 / volts)
    assert params.regeneration_tau(at(2.34e-3), at(16 * 2.34e-3), 16) == pytest.approx(tau, rel=1e-12)


def test_regeneration_tau_tells_the_ratio():
    # the same two times read as 1 and 4 LSB give a tau twice as long
    assert params.regeneration_tau(1.0e-9, 0.8e-9, 4) == pytest.approx(
        2 * params.regeneration_tau(1.0e-9, 0.8e-9, 16))


@pytest.mark.parametrize("small, large, ratio", [(0.5e-9, 0.7e-9, 16), (0.7e-9, 0.7e-9, 16),
                                                 (0.7e-9, 0.5e-9, 1), (0.7e-9, 0.5e-9, 0.5),
                                                 (float("nan"), 0.5e-9, 16), (None, 0.5e-9, 16),
                                                 ("failed", 0.5e-9, 16)])
def test_regeneration_tau_refuses_swapped_or_failed_times(small, large, ratio):
    with pytest.raises(ParamsError):
        params.regeneration_tau(small, large, ratio)


# ---------------------------------------------------------------------------- crossing

def test_crossing_of_known_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    y = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert params.crossing(t, y, 0.9) == pytest.approx(1.5)
    assert params.crossing(t, y, 0.9, rising=False) == pytest.approx(3.5)
    assert params.crossing(t, y, 0.9, after=2.0) == pytest.approx(5.5)
    assert params.crossing(t, y, 0.45) == pytest.approx(1.25)


def test_crossing_refuses_a_missing_edge():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ParamsError):
        params.crossing(t, np.zeros(11), 0.9)
    with pytest.raises(ParamsError):
        params.crossing(t, np.linspace(0, 1.8, 11), 0.9, rising=False)
    with pytest.raises(ParamsError):
        params.crossing(t, np.linspace(0, 1.8, 11), 0.9, after=0.8)


@pytest.mark.parametrize("t, y", [([], []), ([0, 1, 2], [0, float("nan"), 1.8]), ([0, 1], [0, 1, 2])])
def test_crossing_refuses_missing_or_garbled_vectors(t, y):
    with pytest.raises(ParamsError):
        params.crossing(t, y, 0.9)


# ---------------------------------------------------------------------------- offset bisection

def bisect(offset, bracket=40e-3, steps=11):
    """The deck's bisection in Python: whole steps shifted by half a step, the ends first."""
    step = 2 * bracket / 2 ** steps
    low, high = -2 ** (steps - 1), 2 ** (steps - 1)
    inputs, decided = [], []
    for k in [low, high]:
        inputs.append((k + 0.5) * step)
        decided.append((k + 0.5) * step > offset)
    for _ in range(steps):
        k = (low + high) // 2
        trial = (k + 0.5) * step
        inputs.append(trial)
        decided.append(trial > offset)
        if trial > offset:
            high = k
        else:
            low = k
    return inputs, decided, (low + high + 1) * step / 2


@pytest.mark.parametrize("offset", [3.21e-3, -13.87e-3, 0.0, 1e-6, 39.9e-3])
def test_offset_of_a_known_crossing(offset):
    inputs, decided, centre = bisect(offset)
    found, width = params.offset_from_trials(inputs, decided)
    assert found == pytest.approx(centre, abs=1e-15)
    assert abs(found - offset) <= width / 2
    assert width <= 0.05e-3


def test_offset_keeps_its_sign():
    inputs, decided, _ = bisect(5e-3)
    assert params.offset_from_trials(inputs, decided)[0] == pytest.approx(5e-3, abs=0.03e-3)
    inputs, decided, _ = bisect(-5e-3)
    assert params.offset_from_trials(inputs, decided)[0] == pytest.approx(-5e-3, abs=0.03e-3)


@pytest.mark.parametrize("inputs, decided", [
    ([], []),
    ([-1e-3, 1e-3], [True, True]),
    ([-1e-3, 1e-3], [False, False]),
    ([-1e-3, 0.0, 1e-3], [False, True, False]),
    ([-1e-3, 1e-3], [1, 0]),
    ([-1e-3, float("nan")], [False, True]),
    ([-1e-3, 1e-3], [False]),
])
def test_offset_refuses_contradictions_and_garbage(inputs, decided):
    with pytest.raises(ParamsError):
        params.offset_from_trials(inputs, np.array(decided))


# ---------------------------------------------------------------------------- reading ngspice

def test_read_results_takes_printed_values():
    log = "noise\nresult_noise_mv = 3.572060000000e-01\nresult_ksum = -3.000000000000e+00\n"
    assert params.read_results(log, ["noise_mv", "ksum"]) == {"noise_mv": pytest.approx(0.357206), "ksum": -3}


@pytest.mark.parametrize("log", ["", "result_noise_mv = nan\n", "result_noise_mv = $&noise_mv\n",
                                 "result_other = 1\n"])
def test_read_results_refuses_a_failed_measure(log):
    with pytest.raises(ParamsError):
        params.read_results(log, ["noise_mv"])


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time  v(a)  v(b)\n 0.0 1.0 2.0\n 1e-9 1.5 2.5\n 2e-9 1.6 2.6\n")
    table = params.read_table(path, ["v(a)"])
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert table["v(a)"] == pytest.approx([1.0, 1.5, 1.6])
    with pytest.raises(ParamsError):
        params.read_table(path, ["v(c)"])
    with pytest.raises(ParamsError):
        params.read_table(tmp_path / "missing.txt", ["v(a)"])
    path.write_text(" time  v(a)\n 0.0 1.0\n 1e-9 nan\n 2e-9 1.6\n")
    with pytest.raises(ParamsError):
        params.read_table(path, ["v(a)"])
    path.write_text(" time  v(a)\n 0.0 1.0\n 1e-9\n 2e-9 1.6\n")
    with pytest.raises(ParamsError):
        params.read_table(path, ["v(a)"])
    path.write_text(" time  v(a)\n")
    with pytest.raises(ParamsError):
        params.read_table(path, ["v(a)"])


def test_check_range():
    assert params.check_range("gain", 0.974, 0.9, 0.999) == 0.974
    for value in (0.5, 1.2, float("nan"), None):
        with pytest.raises(ParamsError):
            params.check_range("gain", value, 0.9, 0.999)


# ---------------------------------------------------------------------------- decks and running

ENV = {"header": "/h/header.spice", "netlist": "/n/cells.spice", "vdd": 1.8}


@pytest.mark.parametrize("name", params.DECKS)
def test_decks_include_the_header_and_netlist_and_put_the_arrays_first(name):
    text = params.deck(name, ENV)
    bench = (ROOT / "benches" / f"model_{name}.sp").read_text()
    title, _, body = bench.partition("\n")
    assert text == f"{title}\n.include /h/header.spice\n.include /n/cells.spice\n{body}"
    assert "$ROOT" not in text
    assert not any(line.lower().startswith((".include", ".lib")) for line in body.splitlines())
    instances = [line for line in text.splitlines() if line[:1].lower() == "x"]
    arrays = [line for line in instances if line.endswith(" sar_cdac")]
    assert instances[:len(arrays)] == arrays


def test_deck_substitutes_root(monkeypatch):
    monkeypatch.setattr(params, "bench_text", lambda name: "title\n.include $ROOT/cells/extra.spice\n.end\n")
    text = params.deck("weights", ENV)
    assert f".include {params.ROOT}/cells/extra.spice" in text.splitlines()
    assert text.splitlines()[:3] == ["title", ".include /h/header.spice", ".include /n/cells.spice"]


def test_comparator_noise_is_the_bench_estimate():
    bench = (ROOT / "benches" / "comparator.sp").read_text().splitlines()
    deck = params.deck("comparator", ENV).splitlines()
    for line in ["noise v(xdut.xp,xdut.xn) vprobe dec 20 1k $band", "let band = 1/(2*tint)",
                 "let noise_mv = 1e3*inoise_total", "alter rholdp = 10", "alter vclock dc = $supply",
                 "let tint = level/slope", "rholdp xdut.xp 0 1e12 noisy=0"]:
        assert line in [item.strip() for item in bench]
        assert line in [item.strip() for item in deck]
    for line in bench:
        if "estimate" in line or line.startswith(("meas tran tail_on", "meas tran latch_on", "meas tran slope",
                                                  "meas tran level find")):
            assert line in deck


# ---------------------------------------------------------------------------- numbers in the decks

@pytest.mark.parametrize("text, value", [("25n", 25e-9), ("10m", 10e-3), ("1.2", 1.2), ("0.00234375", 0.00234375),
                                         ("16.5n", 16.5e-9), ("1MEG", 1e6), ("2k", 2e3), ("-5m", -5e-3),
                                         ("3e-9", 3e-9), (".5p", 0.5e-12), ("11", 11)])
def test_spice_number_reads_scale_factors_exactly(text, value):
    assert params.spice_number("x", text) == value


@pytest.mark.parametrize("text", ["", "n", "25x", "25ns", "{vdd}", "1.2.3", "1e", None])
def test_spice_number_refuses_a_garbled_value(text):
    with pytest.raises(ParamsError):
        params.spice_number("x", text)


DECK = """sampler
.param vcm=0.6 step=10m
.param t_step = 3n t_fall=25n
.csparam t_fall={t_fall}
.control
alter vlevel dc = 0.03
alter vlevel dc = 1.17
.endc
"""


def test_deck_parameter_reads_a_known_value():
    assert params.deck_parameter(DECK, "t_fall") == 25e-9
    assert params.deck_parameter(DECK, "step") == 10e-3
    assert params.deck_parameter(DECK, "t_step") == 3e-9
    assert params.deck_parameter(DECK, "VCM") == 0.6
    assert params.deck_numbers(DECK, params.LEVEL_LINE, "level") == [0.03, 1.17]


@pytest.mark.parametrize("text", [DECK.replace("step=10m", "step=10x"), DECK.replace("step=10m", "step={vdd/2}"),
                                  DECK.replace("step=10m", "step="), DECK.replace("step=10m", ""),
                                  DECK.replace(".param vcm", "* .param vcm"), DECK + ".param step=20m\n"])
def test_deck_parameter_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(ParamsError):
        params.deck_parameter(text, "step")


def test_deck_numbers_refuses_a_missing_or_garbled_value():
    with pytest.raises(ParamsError):
        params.deck_numbers(DECK, r"^alter vother dc = (\S*)$", "level")
    for garbled in ("1.17.1", "1.17 ; top", ""):
        with pytest.raises(ParamsError):
            params.deck_numbers(DECK.replace("1.17", garbled), params.LEVEL_LINE, "level")


def test_the_decks_hold_what_the_measures_read():
    sampler = params.bench_text("sampler")
    levels = params.deck_numbers(sampler, params.LEVEL_LINE, "level")
    vcm = params.deck_parameter(sampler, "vcm")
    assert len(levels) >= 3 and levels == sorted(levels)
    assert levels[0] < vcm < levels[-1]
    sharing = params.bench_text("charge_sharing")
    times = [params.deck_parameter(sharing, name) for name in ("t_fall", "t_p", "t_n", "t_end")]
    assert times == sorted(times)
    comparator = params.bench_text("comparator")
    bracket = params.deck_parameter(comparator, "bracket")
    bisections = params.deck_parameter(comparator, "bisections")
    assert bisections == int(bisections)
    assert 2 * bracket / 2 ** bisections <= params.RESOLUTION
    assert params.deck_parameter(comparator, "trial_end") > 0
    kick = params.bench_text("kick")
    times = [params.deck_parameter(kick, name) for name in ("t_fall", "t_clock", "t_high", "t_end")]
    assert times[0] < times[1] and times[1] + times[2] + params.KICK_READ < times[3]
    assert params.references()[1] == vcm


def test_references_refuse_decks_that_disagree(monkeypatch):
    texts = {name: params.bench_text(name) for name in params.DECKS}
    texts["clock"] = texts["clock"].replace("vcm=0.6", "vcm=0.65")
    monkeypatch.setattr(params, "bench_text", texts.__getitem__)
    with pytest.raises(ParamsError, match="vcm"):
        params.references()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_runner_writes_its_spiceinit_and_stops_on_a_failed_deck(tmp_path):
    runner = params.Runner(tmp_path / "params")
    lines = (tmp_path / "params" / ".spiceinit").read_text().splitlines()
    assert {"set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"} <= set(lines)
    good = "good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"threads $num_threads\"\n.endc\n.end\n"
    assert "threads 1" in runner.run("good", good)
    with pytest.raises(ParamsError, match="deck bad"):
        runner.run("bad", "bad\nv1 a 0 1\nr1 a 0 1k\nxmissing a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ParamsError, match="not written"):
        runner.run("quiet", good, ["quiet.txt"])


def test_main_refuses_to_run_outside_a_bench(monkeypatch, tmp_path, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert params.main(["--out", str(tmp_path / "params.json")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not (tmp_path / "params.json").exists()


# ---------------------------------------------------------------------------- reset kick

def kick_table(sign, kick_lsb, cm_mv, rise=1.0e-9, fall=4.0e-9, end=6.0e-9, input_v=16 * params.LSB, vdd=1.8):
    """One comparison of the kick deck: the held input, a decision toward its sign and, once CLKC
    has fallen, kick_lsb toward that decision and cm_mv of common mode that decay for 0.2 ns to what
    stays."""
    t = np.linspace(0, end, 1201)
    clkc = np.where((t > rise) & (t < fall), vdd, 0.0)
    left = np.where(t > fall, 1 - 0.5 * np.exp(-(t - fall) / 0.2e-9), 0.0)
    diff = sign * input_v + sign * kick_lsb * params.LSB * left
    common = 0.6 + cm_mv * 1e-3 * left
    decided = np.where(t > rise + 0.5e-9, vdd, 0.0)
    return {"time": t, "v(topp)": common + diff / 2, "v(topn)": common - diff / 2, "v(clkc)": clkc,
            "v(outp)": decided if sign > 0 else 0 * t, "v(outn)": 0 * t if sign > 0 else decided}


def test_reset_kick_known_answer():
    # read KICK_READ after CLKC falls, where the test's decay has not quite ended
    left = 1 - 0.5 * np.exp(-params.KICK_READ / 0.2e-9)
    tables = {"p": kick_table(1, 0.3, 2.0), "n": kick_table(-1, 0.3, 2.0)}
    kick = params.reset_kick(tables, 1.8, 16 * params.LSB)
    assert kick["kick_lsb"] == pytest.approx(0.3 * left, abs=1e-4)
    assert kick["kick_cm_mv"] == pytest.approx(2.0 * left, abs=1e-4)
    # a kick away from the decision keeps its sign
    tables = {"p": kick_table(1, -0.2, -1.0), "n": kick_table(-1, -0.2, -1.0)}
    kick = params.reset_kick(tables, 1.8, 16 * params.LSB)
    assert kick["kick_lsb"] == pytest.approx(-0.2 * left, abs=1e-4)
    assert kick["kick_cm_mv"] == pytest.approx(-1.0 * left, abs=1e-4)


def test_reset_kick_takes_the_mean_of_unequal_sides():
    # an asymmetry that is the same for both signs is no kick toward the decision
    p, n = kick_table(1, 0.5, 0.0), kick_table(-1, 0.1, 0.0)
    assert params.reset_kick({"p": p, "n": n}, 1.8, 16 * params.LSB)["kick_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert params.reset_kick({"p": kick_table(1, 0.1, 0.0), "n": kick_table(-1, 0.5, 0.0)}, 1.8,
                             16 * params.LSB)["kick_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_reset_kick_refuses_swapped_runs_and_short_or_missing_data():
    with pytest.raises(ParamsError):
        params.reset_kick({"p": kick_table(-1, 0.3, 0.0), "n": kick_table(1, 0.3, 0.0)}, 1.8, 16 * params.LSB)
    with pytest.raises(ParamsError):
        params.reset_kick({"p": kick_table(1, 0.3, 0.0, end=4.5e-9), "n": kick_table(-1, 0.3, 0.0)}, 1.8,
                          16 * params.LSB)
    with pytest.raises(ParamsError):
        params.reset_kick({"p": kick_table(1, 0.3, 0.0), "n": kick_table(-1, 0.3, 0.0)}, 1.8, 8 * params.LSB)
    flat = kick_table(1, 0.3, 0.0)
    flat["v(clkc)"] = 0 * flat["time"]
    with pytest.raises(ParamsError):
        params.reset_kick({"p": flat, "n": kick_table(-1, 0.3, 0.0)}, 1.8, 16 * params.LSB)

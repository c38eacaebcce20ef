import numpy as np
import pytest

from sar import measure

VDD = 1.8
PERIOD = 100e-9
HIGH = 25e-9


def square(time, rise, fall):
    return np.where((time >= rise) & (time < fall), VDD, 0.0)


def waveforms(conversions, done_delay=40e-9, late=(), moves_high=(), step=0.1e-9):
    """A CLKS train with one DONE pulse and one code per conversion, as the deck writes them."""
    end = (len(conversions) + 1) * PERIOD
    time = np.arange(0.0, end, step)
    clks = np.zeros_like(time)
    done = np.zeros_like(time)
    code = np.zeros_like(time)
    switches = np.zeros_like(time)
    for number, value in enumerate(conversions):
        rise = number * PERIOD + 5e-9
        fall = rise + HIGH
        clks += square(time, rise, fall)
        delay = done_delay + (PERIOD if number in late else 0.0)
        finish = fall + delay
        done += square(time, finish, rise + PERIOD)
        code = np.where(time >= finish, value, code)
        switches += square(time, fall + 2e-9, finish)
        if number in moves_high:
            switches += square(time, rise + PERIOD + 3e-9, rise + PERIOD + 4e-9)
    waves = {"supply": np.full_like(time, VDD), "clks": clks, "done": done, "step": clks * 0, "valid": clks * 0,
             "clkc": clks * 0, "code": code, "switches": switches}
    return time, waves


def test_correction_weights():
    assert measure.correct([1] * 11) == 1023
    assert measure.correct([0] * 11) == 0
    assert measure.correct([1] + [0] * 10) == 320
    assert measure.correct([0] * 10 + [1]) == 1
    assert measure.correct([0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0]) == 448


@pytest.mark.parametrize("raw", [[1] * 10, [1] * 12, [2] + [0] * 10, None])
def test_correction_rejects_garbled_bits(raw):
    with pytest.raises((ValueError, TypeError)):
        measure.correct(raw)


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 10, 1001)
    signal = square(time, 2.0, 7.0)
    rising = measure.crossings(time, signal, VDD / 2, rising=True)
    falling = measure.crossings(time, signal, VDD / 2, rising=False)
    assert rising == pytest.approx([1.995], abs=0.01)
    assert falling == pytest.approx([6.995], abs=0.01)


def test_dc_inputs_span():
    inputs = measure.dc_inputs()
    assert len(inputs) == 16
    assert inputs[0] == pytest.approx(-1.14)
    assert inputs[-1] == pytest.approx(1.14)
    assert np.all(np.diff(inputs) > 0)


def test_fit_error_known_answer():
    inputs = np.arange(16.0)
    codes = 3.0 * inputs + 7.0
    assert measure.fit_error(inputs, codes) == pytest.approx(0.0, abs=1e-9)
    bent = codes.copy()
    bent[8] += 2.0
    # one point lifted by 2 pulls the line up by 2/16 there, so its distance is 2 - 2/16 - a slope share
    error = measure.fit_error(inputs, bent)
    assert 1.7 < error < 1.9


def test_fit_error_needs_matching_codes():
    with pytest.raises(ValueError):
        measure.fit_error([0.0, 1.0, 2.0], [1, 2])
    with pytest.raises(ValueError):
        measure.fit_error([0.0, 1.0], [1, 2])


def test_conversion_records_and_margin():
    time, waves = waveforms([100, 200, 300], done_delay=40e-9)
    records = measure.conversions(time, waves)
    assert [record["code"] for record in records] == [100, 200]
    # done 40 ns after CLKS falls, next rise 75 ns after the fall
    assert records[0]["margin"] == pytest.approx(35e-9, abs=0.3e-9)
    assert measure.function_errors(records) == 0
    assert measure.end_margin(records) == pytest.approx(35e-9, abs=0.3e-9)


def test_end_margin_takes_the_smallest_in_either_order():
    first = {"margin": 30e-9}
    second = {"margin": 12e-9}
    assert measure.end_margin([first, second]) == pytest.approx(12e-9)
    assert measure.end_margin([second, first]) == pytest.approx(12e-9)
    assert measure.end_margin([first, {"margin": None}]) == 0.0


def test_function_errors_count_each_fault():
    good = {"code": 10, "moves_high": 0}
    assert measure.function_errors([good, {"code": 20, "moves_high": 0}]) == 0
    assert measure.function_errors([{"code": 20, "moves_high": 0}, good]) == 1
    assert measure.function_errors([good, {"code": None, "moves_high": 0}]) == 1
    assert measure.function_errors([good, {"code": 30, "moves_high": 2}]) == 1


def test_late_done_and_moves_while_high_are_seen():
    time, waves = waveforms([100, 200, 300, 400], late=(1,), moves_high=(2,))
    records = measure.conversions(time, waves)
    assert records[1]["code"] is None
    assert records[2]["moves_high"] == 2
    assert measure.function_errors(records) == 2


def test_load_rejects_garbled_files(tmp_path):
    missing = tmp_path / "missing.txt"
    with pytest.raises(OSError):
        measure.load(missing)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        measure.load(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 x 2\n")
    with pytest.raises(ValueError):
        measure.load(garbled)


def test_unset_bits_known_words():
    all_up = (2**10 - 1) << 10
    assert measure.unset_bits(all_up) == 0
    assert measure.unset_bits(2**10 - 1) == 0
    # bit 9 up, bit 3 down, the rest at VCM
    assert measure.unset_bits((1 << 19) | (1 << 3)) == 8
    # bit 4 driven both ways, every other bit down
    assert measure.unset_bits((1 << 14) | (2**10 - 1)) == 1
    assert measure.unset_bits(0) == 10


@pytest.mark.parametrize("word", [-1, 2**20, float("nan")])
def test_unset_bits_rejects_garbled_words(word):
    with pytest.raises(ValueError):
        measure.unset_bits(word)


def test_lost_decisions_read_before_done():
    time, waves = waveforms([100, 700])
    # the fake switch word holds 1 (bit 0 down, bits 1..9 at VCM) until DONE, then clears
    records = measure.conversions(time, waves)
    assert measure.lost_decisions(time, waves, records) == 9 * len(records)
    waves["switches"] = np.where(waves["switches"] > 0, 2**10 - 1, 0.0)
    assert measure.lost_decisions(time, waves, records) == 0


def test_lost_decisions_count_a_missed_done():
    time, waves = waveforms([100, 700, 900, 950], late=(1,))
    waves["switches"] = np.where(waves["switches"] > 0, (2**10 - 1) << 10, 0.0)
    records = measure.conversions(time, waves)
    assert [record["done"] is None for record in records] == [False, True, False]
    assert measure.lost_decisions(time, waves, records) == 10


def test_valid_widths_measure_each_pulse():
    time, waves = waveforms([100, 200])
    start = 5e-9 + HIGH
    waves["valid"] = square(time, start + 3e-9, start + 3.4e-9) + square(time, start + 6e-9, start + 7e-9)
    record = measure.conversions(time, waves)[0]
    widths = measure.valid_widths(time, waves, record)
    assert widths == pytest.approx([0.4e-9, 1.0e-9], abs=0.02e-9)

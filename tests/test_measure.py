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


def last_steps(time, waves, records, ahead=1.3e-9):
    """A STEP pulse a little ahead of each DONE, as the last step that clears the DAC."""
    for record in records:
        if record["done"] is not None:
            waves["step"] = waves["step"] + square(time, record["done"] - ahead, record["done"] - ahead + 0.3e-9)


def test_lost_decisions_read_before_the_last_step():
    time, waves = waveforms([100, 700])
    # the fake switch word holds 1 (bit 0 down, bits 1..9 at VCM) until DONE, then clears
    records = measure.conversions(time, waves)
    last_steps(time, waves, records)
    assert measure.lost_decisions(time, waves, records) == 9 * len(records)
    waves["switches"] = np.where(waves["switches"] > 0, 2**10 - 1, 0.0)
    assert measure.lost_decisions(time, waves, records) == 0
    # cleared by the last step, 1 ns before DONE: read at DONE every bit would count
    for record in records:
        waves["switches"] = np.where((time > record["done"] - 1.0e-9) & (time < record["done"]), 0.0, waves["switches"])
    assert measure.lost_decisions(time, waves, records) == 0


def test_lost_decisions_count_a_missed_done():
    time, waves = waveforms([100, 700, 900, 950], late=(1,))
    waves["switches"] = np.where(waves["switches"] > 0, (2**10 - 1) << 10, 0.0)
    records = measure.conversions(time, waves)
    last_steps(time, waves, records)
    assert [record["done"] is None for record in records] == [False, True, False]
    assert measure.lost_decisions(time, waves, records) == 10


def test_lost_decisions_need_a_step_before_done():
    time, waves = waveforms([100, 700])
    records = measure.conversions(time, waves)
    with pytest.raises(ValueError):
        measure.lost_decisions(time, waves, records)


def test_valid_widths_measure_each_pulse():
    time, waves = waveforms([100, 200])
    start = 5e-9 + HIGH
    waves["valid"] = square(time, start + 3e-9, start + 3.4e-9) + square(time, start + 6e-9, start + 7e-9)
    record = measure.conversions(time, waves)[0]
    widths = measure.valid_widths(time, waves, record)
    assert widths == pytest.approx([0.4e-9, 1.0e-9], abs=0.02e-9)


NS = 1e-9


def comparison_train(valid_delays, extra_steps=(), step_with_valid=(), late_valid=(), timeout=1.4):
    """CLKC every 3 ns, high until VALID plus 0.4 ns or until the timeout, VALID low 0.2 ns after
    CLKC falls, one STEP 0.3 ns after that, and the faults asked for, per comparison."""
    time = np.arange(0.0, (len(valid_delays) + 1) * 3 * NS, 0.005 * NS)
    clkc = np.zeros_like(time)
    step = np.zeros_like(time)
    valid = np.zeros_like(time)
    for number, delay in enumerate(valid_delays):
        start = (number + 0.5) * 3 * NS
        fall = start + (delay + 0.4 if delay is not None else timeout) * NS
        clkc += square(time, start, fall)
        if delay is not None:
            valid += square(time, start + delay * NS, fall + 0.2 * NS)
        step_at = fall + (0.5 if number not in step_with_valid else 0.1) * NS
        step += square(time, step_at, step_at + 0.6 * NS)
        if number in extra_steps:
            step += square(time, step_at + 0.8 * NS, step_at + 0.9 * NS)
        if number in late_valid:
            valid += square(time, step_at + 0.2 * NS, step_at + 0.3 * NS)
    clkc += square(time, (len(valid_delays) + 0.5) * 3 * NS, time[-1] + 1)
    return time, np.full_like(time, VDD), clkc, step, valid


def test_comparison_steps_known_answer():
    records = measure.comparison_steps(*comparison_train([0.7, None, 1.2]))
    assert [record["decision_ns"] for record in records] == pytest.approx([0.7, None, 1.2], abs=0.01)
    assert [record["high_ns"] for record in records] == pytest.approx([1.1, 1.4, 1.6], abs=0.01)
    assert [record["steps"] for record in records] == [1, 1, 1]
    assert not any(record["fault"] for record in records)


@pytest.mark.parametrize("faulty", [0, 2])
def test_comparison_steps_find_each_fault_in_either_place(faulty):
    delays = [0.7, None, 1.2]
    for fault in ({"extra_steps": (faulty,)}, {"step_with_valid": (faulty,)}, {"late_valid": (faulty,)}):
        records = measure.comparison_steps(*comparison_train(delays, **fault))
        assert [record["fault"] for record in records] == [number == faulty for number in range(3)]
    records = measure.comparison_steps(*comparison_train(delays, late_valid=(faulty,)))
    # a VALID pulse after the STEP is not the comparison's decision
    assert records[faulty]["decision_ns"] == pytest.approx(delays[faulty], abs=0.01)
    assert records[faulty]["late_valid"] == 1
    records = measure.comparison_steps(*comparison_train(delays, step_with_valid=(faulty,)))
    assert records[faulty]["valid_at_step"] == 1


def test_comparison_steps_see_a_missing_step():
    time, supply, clkc, step, valid = comparison_train([0.7, 0.8])
    step[time < 4.4 * NS] = 0.0
    records = measure.comparison_steps(time, supply, clkc, step, valid)
    assert [record["steps"] for record in records] == [0, 1]
    assert [record["fault"] for record in records] == [True, False]


def test_load_pairs_rejects_garbled_files(tmp_path):
    with pytest.raises(OSError):
        measure.load_pairs(tmp_path / "missing.txt", 2)
    rows = "\n".join(f"{k} 1.8 {k} 0" for k in range(20))
    good = tmp_path / "good.txt"
    good.write_text(rows)
    time, columns = measure.load_pairs(good, 2)
    assert len(columns) == 2 and columns[0][0] == 1.8
    with pytest.raises(ValueError):
        measure.load_pairs(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(rows.replace("1.8", "x", 1))
    with pytest.raises(ValueError):
        measure.load_pairs(garbled, 2)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join(f"{20 - k} 1.8 {k} 0" for k in range(20)))
    with pytest.raises(ValueError):
        measure.load_pairs(backwards, 2)


def test_code_is_read_after_a_late_load_and_its_lag_kept():
    time, waves = waveforms([100, 200, 300, 400])
    records = measure.conversions(time, waves)[:3]
    assert [record["code_lag"] for record in records] == pytest.approx([0.0, 0.0, 0.0], abs=0.2e-9)
    # the code loads 0.8 ns after DONE rises in the second conversion and 0.3 ns before it in the third
    done = [record["done"] for record in records]
    waves["code"] = np.where(time >= done[1] + 0.8e-9, 200, np.where(time >= done[0], 100, 0.0))
    waves["code"] = np.where(time >= done[2] - 0.3e-9, 300, waves["code"])
    records = measure.conversions(time, waves)[:3]
    assert [record["code"] for record in records] == [100, 200, 300]
    assert [record["code_lag"] for record in records] == pytest.approx([0.0, 0.8e-9, -0.3e-9], abs=0.15e-9)
    # a load later than the read is not taken, and the earlier code is what is read
    waves["code"] = np.where(time >= done[1] + 3e-9, 250, waves["code"])
    assert measure.conversions(time, waves)[1]["code"] == 200


def test_cycle_timing_known_answer():
    """Three comparisons 3 ns apart: decisions after 0.7, none (a timeout) and 0.9 ns, switches set
    0.5 ns after each VALID, and the clear after the last comparison."""
    time, waves = waveforms([100, 200])
    record = measure.conversions(time, waves)[0]
    start = record["start"]
    clocks = [start + 1e-9, start + 4e-9, start + 7e-9]
    waves["clkc"] = sum(square(time, clock, clock + 1.5e-9) for clock in clocks)
    waves["valid"] = square(time, clocks[0] + 0.7e-9, clocks[0] + 1.2e-9) + square(time, clocks[2] + 0.9e-9, clocks[2] + 1.4e-9)
    word = np.where(time >= clocks[0] + 1.2e-9, 512.0, 0.0)
    word = np.where(time >= clocks[1] + 1.8e-9, 768.0, word)  # the timed-out bit set at its STEP
    word = np.where(time >= clocks[2] + 1.4e-9, 772.0, word)
    word = np.where(time >= clocks[2] + 2.5e-9, 0.0, word)  # the clear
    waves["switches"] = word
    cycles = measure.cycle_timing(time, waves, record)
    assert [cycle["decision"] for cycle in cycles] == pytest.approx([0.7e-9, None, 0.9e-9], abs=0.06e-9)
    assert [cycle["to_switch"] for cycle in cycles] == pytest.approx([0.5e-9, None, 0.5e-9], abs=0.06e-9)
    # each window runs from the last switch set before the next comparison, the timeout's too
    assert [cycle["settle_window"] for cycle in cycles] == pytest.approx([1.8e-9, 1.2e-9, None], abs=0.06e-9)


def test_timeouts_count_comparisons_without_valid():
    steps = [100.0, 60.0, 40.0, 20.0, 10.0, 5.0, 2.0, 1.0, 1.0, 1.0, 0.0]
    time, waves, record = residue_train(steps)
    clocks = [record["start"] + 1e-9 + 3e-9 * number for number in range(11)]
    waves["valid"] = sum(square(time, clocks[number] + 0.5e-9, clocks[number] + 0.7e-9) for number in range(11)
                         if number not in (0, 4))
    assert measure.timeouts(time, waves, record) == 2
    waves["valid"] = sum(square(time, clock + 0.5e-9, clock + 0.7e-9) for clock in clocks)
    assert measure.timeouts(time, waves, record) == 0


def test_timeouts_need_a_comparison():
    time, waves, record = residue_train([0.0] * 11)
    waves["clkc"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        measure.timeouts(time, waves, record)


def residue_train(steps_lsb, tau=0.3e-9, window=1.0e-9, delay=0.0):
    """Eleven comparisons 3 ns apart in the first conversion: after comparison k the switch word
    changes a window before the next CLKC rise and, delay later, the top plates move by
    steps_lsb[k] LSB with time constant tau, so that rise finds exp(-(window - delay) / tau) of the
    step left."""
    time, waves = waveforms([100, 200], step=0.01e-9)
    record = measure.conversions(time, waves)[0]
    clocks = [record["start"] + 1e-9 + 3e-9 * number for number in range(11)]
    moves = [clock - window for clock in clocks[1:]] + [clocks[-1] + 2e-9]
    waves["clkc"] = sum(square(time, clock, clock + 1e-9) for clock in clocks)
    waves["switches"] = sum(np.where(time >= move, 1.0, 0.0) for move in moves)
    top = np.zeros_like(time)
    for move, size in zip(moves, steps_lsb):
        top += np.where(time >= move + delay, size * measure.LSB * (1 - np.exp(-(time - move - delay) / tau)), 0.0)
    waves["top"] = top
    return time, waves, record


def test_residues_known_answer():
    steps = [100.0, 60.0, 40.0, 20.0, 10.0, 5.0, 2.0, 1.0, 1.0, 1.0, 0.0]
    time, waves, record = residue_train(steps)
    values = measure.residues(time, waves, record)
    assert len(values) == 11
    # the first rise follows no move; each later one leaves exp(-1 / 0.3) of the step before it
    left = np.exp(-1.0 / 0.3)
    expected = [0.0] + [size * left for size in steps[:10]]
    assert values == pytest.approx(expected, abs=0.02)
    # a step twice as large leaves twice the residue
    doubled = measure.residues(*residue_train([2 * size for size in steps]))
    assert doubled[4] == pytest.approx(2 * values[4], rel=0.02)


def test_residues_are_read_before_the_next_move_not_after():
    time, waves, record = residue_train([100.0] * 10 + [0.0], window=2.0e-9)
    values = measure.residues(time, waves, record)
    # with the settled value read after the next move, the residue would be near 100 LSB
    assert max(values) < 1.0
    assert values[5] == pytest.approx(100.0 * np.exp(-2.0 / 0.3), abs=0.02)


def test_worst_residue_from_comparison_four_in_either_order():
    early = [0.0, 9.0, 8.0, 0.2, 0.3, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0]
    late = [0.0, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.7]
    assert measure.worst_residue([early, late]) == pytest.approx(0.7)
    assert measure.worst_residue([late, early]) == pytest.approx(0.7)
    assert measure.worst_residue([early]) == pytest.approx(0.3)


@pytest.mark.parametrize("values", [[], [[0.1] * 10], [[0.1] * 10 + [None]]])
def test_worst_residue_rejects_missing_comparisons(values):
    with pytest.raises(ValueError):
        measure.worst_residue(values)


def test_code_ahead_takes_the_smallest_in_either_order():
    early = {"done": 1.0, "code_lag": -0.6e-9}
    close = {"done": 2.0, "code_lag": -0.2e-9}
    after = {"done": 3.0, "code_lag": 0.3e-9}
    assert measure.code_ahead([early, close]) == pytest.approx(0.2e-9)
    assert measure.code_ahead([close, early]) == pytest.approx(0.2e-9)
    # D settling after DONE is a negative time ahead
    assert measure.code_ahead([early, after]) == pytest.approx(-0.3e-9)
    assert measure.code_ahead([early, {"done": 4.0, "code_lag": None}]) == pytest.approx(0.6e-9)
    with pytest.raises(ValueError):
        measure.code_ahead([early, {"done": None, "code_lag": None}])
    with pytest.raises(ValueError):
        measure.code_ahead([{"done": 1.0, "code_lag": None}])


def test_timeout_residues_read_the_comparison_after_each_timeout():
    steps = [100.0, 60.0, 40.0, 20.0, 10.0, 5.0, 2.0, 1.0, 1.0, 1.0, 0.0]
    time, waves, record = residue_train(steps)
    clocks = [record["start"] + 1e-9 + 3e-9 * number for number in range(11)]
    # every comparison decides 0.5 ns after its rise except the first and the fifth
    decided = [number for number in range(11) if number not in (0, 4)]
    waves["valid"] = sum(square(time, clocks[number] + 0.5e-9, clocks[number] + 0.7e-9) for number in decided)
    left = np.exp(-1.0 / 0.3)
    after = measure.timeout_residues(time, waves, record)
    assert [number for number, _ in after] == [1, 5]
    assert [value for _, value in after] == pytest.approx([100.0 * left, 10.0 * left], abs=0.02)
    # with no timeout there is nothing to report
    waves["valid"] = sum(square(time, clock + 0.5e-9, clock + 0.7e-9) for clock in clocks)
    assert measure.timeout_residues(time, waves, record) == []


def test_settled_value_of_a_known_exponential_either_way():
    t = np.linspace(0, 3e-9, 301)
    for final, step in ((0.012, 0.004), (-0.012, -0.004)):
        top = final - step * np.exp(-t / 0.3e-9)
        assert measure.settled_value(t, top, 0.5e-9, 1.5e-9) == pytest.approx(final, abs=1e-7)
        # read early, the tail is further from its end and the extrapolation still finds it
        assert measure.settled_value(t, top, 0.1e-9, 1.0e-9) == pytest.approx(final, abs=1e-6)


def test_settled_value_of_a_flat_a_turning_and_a_drifting_tail():
    t = np.linspace(0, 3e-9, 301)
    assert measure.settled_value(t, np.full_like(t, 0.3), 1e-9, 2e-9) == pytest.approx(0.3)
    # a tail that turns back has no exponential to extrapolate
    bump = np.exp(-((t - 1.75e-9) / 0.2e-9) ** 2)
    assert measure.settled_value(t, bump, 1e-9, 2e-9) == pytest.approx(float(np.interp(2e-9, t, bump)))
    # an even drift, 0.25 of its rise in the last quarter of the tail, is taken at the largest ratio
    ratio = measure.SETTLING_RATIO
    drift = 0.1 * t / 3e-9
    late = 0.1 * 0.25e-9 / 3e-9
    assert measure.settled_value(t, drift, 1e-9, 2e-9) == pytest.approx(0.1 * 2 / 3 + late * ratio / (1 - ratio))


def test_settled_value_refuses_a_tail_inside_the_reset():
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(ValueError):
        measure.settled_value(t, np.zeros_like(t), 1.0e-9, 1.05e-9)


def test_residues_ignore_the_reset_kick_of_the_next_comparison():
    """Each decision's reset kicks the top plates by 1 LSB (0.2 ns) as VALID falls, and the next
    switch change comes inside that kick, where a settled value read just before it would be 0.4 LSB
    off; the window's tail after the kick gives the residue that the step leaves."""
    window = 2.1e-9
    steps = [100.0, 60.0, 40.0, 20.0, 10.0, 5.0, 2.0, 1.0, 1.0, 1.0, 0.0]
    time, waves, record = residue_train(steps, window=window)
    clocks = [record["start"] + 1e-9 + 3e-9 * number for number in range(11)]
    falls = [clock + 0.7e-9 for clock in clocks]
    waves["valid"] = sum(square(time, clock + 0.5e-9, fall) for clock, fall in zip(clocks, falls))
    kick = sum(np.where(time >= fall, measure.LSB * np.exp(-(time - fall) / 0.2e-9), 0.0) for fall in falls)
    waves["top"] = waves["top"] + kick
    values = measure.residues(time, waves, record)
    expected = [size * np.exp(-window / 0.3e-9) for size in steps[:10]]
    assert values[1:] == pytest.approx(expected, abs=0.05)
    assert max(values[3:]) < 0.2


def test_residues_fail_where_the_reset_reaches_the_clock():
    time, waves, record = residue_train([100.0] * 10 + [0.0])
    clocks = [record["start"] + 1e-9 + 3e-9 * number for number in range(11)]
    # VALID falls 50 ps before the next rise, so no tail is left after the reset
    waves["valid"] = sum(square(time, clock + 0.5e-9, clock + 3e-9 - 0.05e-9 - measure.RESET_SETTLE)
                         for clock in clocks)
    with pytest.raises(ValueError):
        measure.residues(time, waves, record)


def test_largest_decision_step_reads_only_conversions():
    time, waves = waveforms([100, 200, 300])
    records = measure.conversions(time, waves)
    assert measure.largest_decision_step(time, records) == pytest.approx(0.1e-9)
    # a coarse stretch in tracking counts not, one after a missed DONE does, up to the next rise
    coarse = np.concatenate([time[time < 10e-9], time[(time >= 10e-9) & (time < 20e-9)][::20], time[time >= 20e-9]])
    coarse_waves = {name: np.interp(coarse, time, wave) for name, wave in waves.items()}
    assert measure.largest_decision_step(coarse, measure.conversions(coarse, coarse_waves)) == pytest.approx(0.1e-9)
    late = records[0]["done"] + 1e-9
    sparse = np.concatenate([time[time < late], time[(time >= late) & (time < late + 5e-9)][::30], time[time >= late + 5e-9]])
    sparse_records = measure.conversions(sparse, {name: np.interp(sparse, time, wave) for name, wave in waves.items()})
    assert measure.largest_decision_step(sparse, sparse_records) == pytest.approx(0.1e-9)
    sparse_records[0]["done"] = None
    assert measure.largest_decision_step(sparse, sparse_records) == pytest.approx(3e-9, rel=0.05)
    with pytest.raises(ValueError):
        measure.largest_decision_step(time, [])


@pytest.mark.parametrize("step, passes", [(40e-12, True), (50e-12 * (1 + 1e-9), True), (51e-12, False), (float("nan"), False)])
def test_check_decision_step(step, passes):
    if passes:
        measure.check_decision_step(step)
    else:
        with pytest.raises(ValueError):
            measure.check_decision_step(step)


def test_residue_fractions_known_answer_for_either_sign():
    steps = [100.0, -60.0, 40.0, -20.0, 10.0, 5.0, -2.0, 2.0, 1.5, 1.5, 0.0]
    time, waves, record = residue_train(steps)
    fractions = measure.residue_fractions(time, waves, record, least_step_lsb=1.0)
    assert len(fractions) == 11
    assert fractions[0] is None
    # each rise leaves exp(-1 / 0.3) of its step, whatever the step's sign
    left = np.exp(-1.0 / 0.3)
    assert fractions[1:] == pytest.approx([left] * 10, abs=0.005)
    # a longer window leaves less
    longer = measure.residue_fractions(*residue_train(steps, window=2.0e-9))
    assert longer[3] == pytest.approx(np.exp(-2.0 / 0.3), abs=0.002)


def test_residue_fractions_skip_steps_under_the_least():
    steps = [100.0, 0.5, 40.0, 3.0, 5.0] + [10.0] * 5 + [0.0]
    fractions = measure.residue_fractions(*residue_train(steps))
    assert fractions[2] is None and fractions[4] is None
    assert fractions[3] is not None and fractions[5] is not None
    assert measure.residue_fractions(*residue_train(steps), least_step_lsb=1.0)[4] is not None


def test_comparison_fractions_median_and_carry():
    lists = [[None, 0.02, 0.10, None], [None, 0.04, None, None], [None, 0.03, 0.30, None]]
    assert measure.comparison_fractions(lists, count=5) == pytest.approx([0.0, 0.03, 0.20, 0.20, 0.20])
    # the carry takes the comparison before, not the largest or the first
    lists = [[None, 0.30, 0.01, None], [None, 0.30, 0.03, None]]
    assert measure.comparison_fractions(lists, count=4) == pytest.approx([0.0, 0.30, 0.02, 0.02])
    assert measure.comparison_fractions([], count=3) == [0.0, 0.0, 0.0]


def test_loop_timing_known_answer():
    time, waves = waveforms([100, 200], step=0.01e-9)
    record = measure.conversions(time, waves)[0]
    clocks = [record["start"] + 1e-9 + 3e-9 * number for number in range(4)]
    waves["clkc"] = sum(square(time, clock, clock + 0.8e-9) for clock in clocks)
    # comparison 2 times out: no VALID, its STEP at 2.5 ns
    decided = [0, 2]
    waves["valid"] = sum(square(time, clocks[k] + 0.8e-9, clocks[k] + 1.4e-9) for k in decided)
    waves["step"] = (sum(square(time, clocks[k] + 1.6e-9, clocks[k] + 1.9e-9) for k in decided)
                     + square(time, clocks[1] + 2.5e-9, clocks[1] + 2.8e-9))
    cycles = measure.loop_timing(time, waves, record)
    assert len(cycles) == 2
    for cycle in cycles:
        assert cycle["valid_width"] == pytest.approx(0.6e-9, abs=0.02e-9)
        assert cycle["valid_to_step"] == pytest.approx(0.8e-9, abs=0.02e-9)
        assert cycle["step_to_clock"] == pytest.approx(1.4e-9, abs=0.02e-9)


def test_residues_of_a_step_that_arrives_after_the_rise():
    # the switch word changes 0.2 ns before each rise, but the plates only start to move 0.3 ns
    # after it: the window's tail is flat, and the whole step is still to come at the rise
    steps = [100.0, -60.0, 40.0, -20.0, 10.0, 5.0, -2.0, 2.0, 1.5, 1.5, 0.0]
    found = measure.residues(*residue_train(steps, tau=0.1e-9, window=0.2e-9, delay=0.3e-9))
    assert found[1:] == pytest.approx([abs(step) for step in steps[:10]], rel=0.02)
    # a step that has arrived and settled is read as before, and a step that has arrived in part
    # keeps the part that is left
    assert max(measure.residues(*residue_train(steps, tau=0.1e-9, window=1.5e-9, delay=0.3e-9))) < 0.01
    part = measure.residues(*residue_train(steps, tau=0.1e-9, window=0.5e-9, delay=0.3e-9))
    assert part[1] == pytest.approx(100.0 * np.exp(-2.0), rel=0.05)

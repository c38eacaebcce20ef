"""Figures of the converter benches, from the waveforms that the deck writes."""
import numpy as np

FULL_SCALE = 2.4
BITS = 10
DC_COUNT = 16
LSB = FULL_SCALE / 2**BITS
WEIGHTS = (320, 256, 192, 128, 64, 32, 16, 8, 4, 2, 1)
# D is read this long after DONE rises; the logic loads D on the same edge that raises DONE, and
# static timing puts D up to about 0.5 ns (tt) and 1.1 ns (ss, -40 C) behind DONE
CODE_READ = 2e-9
COLUMNS = ("supply", "clks", "done", "step", "valid", "clkc", "code", "switches")
# the converter deck adds the top plates' differential
CONVERTER_COLUMNS = COLUMNS + ("top",)
# the comparator's reset kicks the top plates as CLKC falls; its nodes have settled this long after
# VALID falls, and the window's tail from there on is what a settled value is extrapolated from
RESET_SETTLE = 0.1e-9
# a tail shorter than this holds too little of the settling to extrapolate
LEAST_TAIL = 0.1e-9
# largest ratio of the tail's last quarter to the quarter before it that the extrapolation takes as
# an exponential (a time constant of twice the quarter); a slower tail is drift more than settling,
# and is counted as settling at that time constant
SETTLING_RATIO = 0.6
# a window's settled value further than this from where the plates stand once the comparator has
# reset after its rise means that the window's step had not arrived at the rise
STEP_ARRIVED = 1.0 * LSB
# the extrapolated settled value is good to about 0.1 LSB, so a fraction of a smaller step than this
# is mostly that error
READABLE_STEP_LSB = 4.0
# largest time step that the comparator's decisions allow (doc/failures.rst)
DECISION_STEP = 50e-12


def dc_inputs(count=DC_COUNT, span=0.95):
    """Differential inputs of the DC set, ascending, across +-span of full scale."""
    return np.linspace(-span * FULL_SCALE / 2, span * FULL_SCALE / 2, count)


def correct(raw):
    """Corrected code from the eleven raw decisions r1..r11."""
    if len(raw) != len(WEIGHTS) or any(bit not in (0, 1) for bit in raw):
        raise ValueError(f"expected eleven raw bits of 0 or 1, got {raw!r}")
    return sum(weight * bit for weight, bit in zip(WEIGHTS, raw))


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level, in one direction."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def changes(time, word):
    """Times at which an integer-valued word changes."""
    word = np.rint(word)
    index = np.nonzero(word[1:] != word[:-1])[0]
    return time[index + 1]


def load(path, columns=COLUMNS):
    """Waveforms written by the deck: time, then the columns, pairs as wrdata writes them."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * len(columns)} columns of waveform data, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not ascending")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def conversions(time, waves):
    """One record per conversion, from a CLKS falling edge through the high phase that follows."""
    half = float(np.median(waves["supply"])) / 2
    starts = crossings(time, waves["clks"], half, rising=False)
    rises = crossings(time, waves["clks"], half, rising=True)
    done_rises = crossings(time, waves["done"], half, rising=True)
    switch_changes = changes(time, waves["switches"])
    code_changes = changes(time, waves["code"])
    records = []
    for number, start in enumerate(starts):
        later = rises[rises > start]
        if len(later) == 0:
            break
        end = later[0]
        following = starts[number + 1] if number + 1 < len(starts) else time[-1]
        done = done_rises[(done_rises > start) & (done_rises < end)]
        moved = switch_changes[(switch_changes > start) & (switch_changes < end)]
        record = {
            "start": start,
            "next_rise": end,
            "done": None,
            "code": None,
            "margin": None,
            "code_lag": None,
            "moves_high": int(np.count_nonzero((switch_changes >= end) & (switch_changes < following))),
        }
        if len(done):
            record["done"] = done[0]
            record["code"] = int(round(float(np.interp(done[0] + CODE_READ, time, waves["code"]))))
            loads = code_changes[(code_changes > start) & (code_changes <= done[0] + CODE_READ)]
            if len(loads):
                record["code_lag"] = loads[-1] - done[0]
            finish = max([done[0], *moved, *loads])
            record["margin"] = end - finish
        records.append(record)
    return records


def largest_decision_step(time, records):
    """Largest time step from a CLKS falling edge to DONE rising, or to the next CLKS rise where
    DONE is missed, over the conversions. The waveforms must hold every time point of the run."""
    if not records:
        raise ValueError("no conversion to judge")
    steps = np.diff(time)
    largest = 0.0
    for record in records:
        end = record["done"] if record["done"] is not None else record["next_rise"]
        inside = (time[1:] > record["start"]) & (time[:-1] < end)
        if np.any(inside):
            largest = max(largest, float(np.max(steps[inside])))
    return largest


def check_decision_step(step):
    """A run whose conversions took a step over DECISION_STEP does not resolve its decisions; a
    step at the limit within rounding passes."""
    if not step <= DECISION_STEP * (1 + 1e-6):
        raise ValueError(f"a time step of {step * 1e12:.1f} ps in a conversion, over the {DECISION_STEP * 1e12:g} ps "
                         "that the comparator needs: the run does not resolve its decisions")


def fit_error(inputs, codes):
    """Largest distance of a code from the least-squares line through the codes against the input."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) != len(codes) or len(codes) < 3:
        raise ValueError("need at least three codes, one for each input")
    slope, offset = np.polyfit(inputs, codes, 1)
    return float(np.max(np.abs(codes - (slope * inputs + offset))))


def function_errors(records):
    """Conversions that miss DONE before CLKS rises, move UP or DN while CLKS is high, or give a code below the previous one."""
    errors = 0
    previous = None
    for record in records:
        late = record["code"] is None
        falling = not late and previous is not None and record["code"] < previous
        if late or falling or record["moves_high"]:
            errors += 1
        if not late:
            previous = record["code"]
    return errors


def end_margin(records):
    """Smallest time from the end of a conversion to the next CLKS rising edge, counting a missed DONE as no margin."""
    margins = [record["margin"] for record in records]
    if not margins:
        raise ValueError("no conversion to judge")
    return min(0.0 if margin is None else margin for margin in margins)


def increases(time, word):
    """Times at which an integer-valued word goes up, as when a set-only latch sets."""
    word = np.rint(word)
    index = np.nonzero(word[1:] > word[:-1])[0]
    return time[index + 1]


def cycle_timing(time, waves, record):
    """Decision time, VALID to the switch that it sets, and the settling window before the next
    comparison, for each comparison of one conversion. Only switches that set count, so the clear
    after DONE is not taken for a decision. A timeout has no decision and no VALID to switch time,
    but its window runs from the switch that the timeout sets; the last comparison sets no switch."""
    half = float(np.median(waves["supply"])) / 2
    window = (time >= record["start"]) & (time <= record["next_rise"])
    t = time[window]
    clkc_rises = crossings(t, waves["clkc"][window], half, rising=True)
    valid_rises = crossings(t, waves["valid"][window], half, rising=True)
    sets = increases(t, waves["switches"][window])
    cycles = []
    for number, clock in enumerate(clkc_rises):
        next_clock = clkc_rises[number + 1] if number + 1 < len(clkc_rises) else None
        limit = next_clock if next_clock is not None else t[-1]
        valid = valid_rises[(valid_rises > clock) & (valid_rises < limit)]
        moved = sets[(sets > clock) & (sets < limit)]
        after_valid = moved[moved > valid[0]] if len(valid) else moved[:0]
        cycles.append({
            "decision": valid[0] - clock if len(valid) else None,
            "to_switch": after_valid[0] - valid[0] if len(after_valid) else None,
            "settle_window": next_clock - moved[-1] if len(moved) and next_clock is not None else None,
        })
    return cycles


def timeouts(time, waves, record):
    """Comparisons of one conversion that ended with no VALID; a conversion with no comparison is an error."""
    cycles = cycle_timing(time, waves, record)
    if not cycles:
        raise ValueError("no comparison in the conversion")
    return sum(1 for cycle in cycles if cycle["decision"] is None)


def top_plates(time, waves, record):
    """Time, top plates' differential, CLKC rises and switch changes within one conversion."""
    half = float(np.median(waves["supply"])) / 2
    window = (time >= record["start"]) & (time <= record["next_rise"])
    t = time[window]
    return t, waves["top"][window], crossings(t, waves["clkc"][window], half, rising=True), \
        changes(t, waves["switches"][window])


def settled_value(t, top, start, end):
    """Value that the top plates settle to, extrapolated from the last half of their tail between
    start and end as a single exponential through three points a quarter tail apart; the first half
    is left to the switch drivers' delay and the faster settling. A tail that does not move, or turns
    back, gives its last point, and one slower than SETTLING_RATIO is taken at that ratio."""
    if end - start < LEAST_TAIL:
        raise ValueError(f"a settling tail of {(end - start) * 1e12:.0f} ps, under the {LEAST_TAIL * 1e12:.0f} ps that the "
                         "extrapolation needs: the comparator's reset reaches into the window")
    first, middle, last = np.interp([(start + end) / 2, (start + 3 * end) / 4, end], t, top)
    early, late = middle - first, last - middle
    if early == 0 or late / early <= 0:
        return float(last)
    ratio = min(late / early, SETTLING_RATIO)
    return float(last + late * ratio / (1 - ratio))


def settled_values(time, waves, record):
    """For each CLKC rise of one conversion: the value that the top plates settle to in the window
    before it, with the comparator in reset, from the window's tail after the later of the last
    switch change and the comparator's reset (RESET_SETTLE after VALID falls), and the top plates'
    value at the rise itself. Where the plates, once the comparator has reset after the rise and
    before the next switch change, stand more than STEP_ARRIVED from that value, the window's step
    had not yet arrived at the rise, and the value that they reached there is taken."""
    half = float(np.median(waves["supply"])) / 2
    t, top, clkc_rises, moves = top_plates(time, waves, record)
    window = (time >= record["start"]) & (time <= record["next_rise"])
    valid_falls = crossings(t, waves["valid"][window], half, rising=False)
    clkc_falls = crossings(t, waves["clkc"][window], half, rising=False)
    values = []
    for index, clock in enumerate(clkc_rises):
        before = [record["start"]]
        before += list(moves[moves < clock][-1:])
        before += [fall + RESET_SETTLE for fall in valid_falls[valid_falls < clock][-1:]]
        settled = settled_value(t, top, max(before), clock)
        following = clkc_rises[index + 1] if index + 1 < len(clkc_rises) else t[-1]
        resets = list(clkc_falls[(clkc_falls > clock) & (clkc_falls < following)][:1])
        resets += list(valid_falls[(valid_falls > clock) & (valid_falls < following)][:1])
        later_moves = moves[moves > clock]
        until = (min(later_moves[0], following) if len(later_moves) else following) - 20e-12
        if resets and max(resets) + RESET_SETTLE < until:
            late = float(np.interp(until, t, top))
            if abs(late - settled) > STEP_ARRIVED:
                settled = late
        values.append((settled, float(np.interp(clock, t, top))))
    return values


def residues(time, waves, record):
    """Top plates' differential at each CLKC rise of one conversion against the value that they
    settle to in the window before it (settled_values), in LSB; the comparison that meets a residue
    is the one that the rise starts."""
    return [abs(now - settled) / LSB for settled, now in settled_values(time, waves, record)]


def worst_residue(residue_lists, first=4):
    """Largest residue from comparison `first` on, over conversions; a conversion with fewer than
    eleven comparisons, or a residue that could not be read, is an error."""
    worst = None
    for number, values in enumerate(residue_lists, start=1):
        if len(values) != len(WEIGHTS):
            raise ValueError(f"conversion {number} has {len(values)} comparisons, expected {len(WEIGHTS)}")
        judged = values[first - 1:]
        if any(value is None for value in judged):
            raise ValueError(f"conversion {number} has a comparison with no switch change after it")
        worst = max(judged) if worst is None else max(worst, *judged)
    if worst is None:
        raise ValueError("no conversion to judge")
    return worst


def timeout_residues(time, waves, record):
    """Residue at the comparison after each comparison of one conversion that timed out, as
    (number of the timed-out comparison, residue in LSB); a timeout at the last comparison has no
    comparison after it and is left out."""
    cycles = cycle_timing(time, waves, record)
    values = residues(time, waves, record)
    if len(values) != len(cycles):
        raise ValueError("the comparisons and their residues do not match")
    after = []
    for number, cycle in enumerate(cycles[:-1], start=1):
        if cycle["decision"] is None:
            if values[number] is None:
                raise ValueError(f"comparison {number + 1} has no switch change after it")
            after.append((number, values[number]))
    return after


def code_ahead(records):
    """Smallest time by which the code's last change comes before DONE rises, over conversions that
    loaded a new code; a conversion with no DONE is an error."""
    aheads = []
    for number, record in enumerate(records, start=1):
        if record["done"] is None:
            raise ValueError(f"conversion {number} has no DONE")
        if record["code_lag"] is not None:
            aheads.append(-record["code_lag"])
    if not aheads:
        raise ValueError("no conversion loaded a new code")
    return min(aheads)


def unset_bits(switches):
    """Bits of a switch word, UP of bit k at 2**(k + 10) and DN at 2**k, that hold neither or both of UP and DN."""
    word = int(round(float(switches)))
    if word < 0 or word >= 2**(2 * BITS):
        raise ValueError(f"switch word {word} is out of range")
    up, dn = word >> BITS, word & (2**BITS - 1)
    return bin((~(up ^ dn)) & (2**BITS - 1)).count("1")


def lost_decisions(time, waves, records, before_step=50e-12):
    """Bits left at VCM or driven both ways just before the last STEP ahead of DONE, the step that
    clears the DAC and later raises DONE, over all conversions; a missed DONE counts all ten."""
    half = float(np.median(waves["supply"])) / 2
    steps = crossings(time, waves["step"], half, rising=True)
    lost = 0
    for number, record in enumerate(records, start=1):
        if record["done"] is None:
            lost += BITS
            continue
        last = steps[(steps > record["start"]) & (steps < record["done"])]
        if not len(last):
            raise ValueError(f"conversion {number} has no STEP before DONE")
        lost += unset_bits(np.interp(last[-1] - before_step, time, waves["switches"]))
    return lost


def valid_widths(time, waves, record):
    """Widths of the VALID pulses that start within one conversion."""
    half = float(np.median(waves["supply"])) / 2
    rises = crossings(time, waves["valid"], half, rising=True)
    falls = crossings(time, waves["valid"], half, rising=False)
    widths = []
    for rise in rises[(rises > record["start"]) & (rises < record["next_rise"])]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return widths


def load_pairs(path, count):
    """Time and count signals from a file that wrdata wrote as count (time, value) pairs."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * count} columns of waveform data, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not ascending")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def comparison_steps(time, supply, clkc, step, valid):
    """One record per comparison, from a CLKC rise to the next: when VALID rose, how many STEP
    pulses began, whether a STEP began with VALID high or a VALID pulse began after the STEP.
    A comparison is a fault unless it ends in exactly one STEP, given with VALID low, and no
    VALID pulse follows that STEP before the next comparison."""
    half = float(np.median(supply)) / 2
    starts = crossings(time, clkc, half, rising=True)
    ends = crossings(time, clkc, half, rising=False)
    valid_rises = crossings(time, valid, half, rising=True)
    step_rises = crossings(time, step, half, rising=True)
    records = []
    for start, following in zip(starts[:-1], starts[1:]):
        falls = ends[(ends > start) & (ends < following)]
        rises = valid_rises[(valid_rises > start) & (valid_rises < following)]
        steps = step_rises[(step_rises > start) & (step_rises < following)]
        valid_at_step = [float(np.interp(moment, time, valid)) > half for moment in steps]
        late_valid = int(np.sum(rises > steps[0])) if len(steps) else 0
        before = rises[rises < steps[0]] if len(steps) else rises
        records.append({
            "start": start,
            "high_ns": (falls[0] - start) * 1e9 if len(falls) else None,
            "decision_ns": (before[0] - start) * 1e9 if len(before) else None,
            "steps": len(steps),
            "valid_at_step": int(sum(valid_at_step)),
            "late_valid": late_valid,
            "fault": len(steps) != 1 or any(valid_at_step) or late_valid > 0 or not len(falls),
        })
    return records


# a fast deck agrees with its reference run when no difference exceeds these
AGREEMENT_BOUNDS = {"code_lsb": 1.0, "fit_lsb": 0.05, "done_ns": 0.2}


def dc_set(records, count=DC_COUNT):
    """The conversions of the DC set, after the warm-up conversion."""
    if len(records) < count + 1:
        raise ValueError(f"only {len(records)} conversions in the run, expected a warm-up and {count}")
    return records[1:count + 1]


def agreement(fast, reference):
    """Largest differences between two runs of the DC set, conversion by conversion: the code in LSB,
    the fit error in LSB and the DONE rise in ns. Runs of different lengths, or a conversion with no
    DONE in either run, are an error."""
    if len(fast) != len(reference) or len(fast) < 3:
        raise ValueError(f"runs of {len(fast)} and {len(reference)} conversions can't be compared")
    for number, (one, other) in enumerate(zip(fast, reference), start=1):
        for name, record in (("fast", one), ("reference", other)):
            if record["done"] is None or record["code"] is None:
                raise ValueError(f"conversion {number} has no DONE in the {name} run")
    inputs = dc_inputs(len(fast)) / LSB
    fast_codes = [record["code"] for record in fast]
    reference_codes = [record["code"] for record in reference]
    return {
        "code_lsb": float(max(abs(one - other) for one, other in zip(fast_codes, reference_codes))),
        "fit_lsb": abs(fit_error(inputs, fast_codes) - fit_error(inputs, reference_codes)),
        "done_ns": max(abs(one["done"] - other["done"]) for one, other in zip(fast, reference)) * 1e9,
    }


def agreement_failures(figures, bounds=AGREEMENT_BOUNDS):
    """Names of the figures that exceed their bound; a figure that is missing or not a number fails."""
    failures = []
    for name, bound in bounds.items():
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not value <= bound:
            failures.append(name)
    return failures


def residue_fractions(time, waves, record, least_step_lsb=READABLE_STEP_LSB):
    """Part of the step into each comparison still unsettled at its CLKC rise: the top plates'
    distance from their settled value (as in residues) over the step from the previous window's
    settled value, positive while the plates are still on their way. The first comparison follows
    no step, and a step under least_step_lsb gives no fraction (None)."""
    fractions = []
    previous = None
    for settled, now in settled_values(time, waves, record):
        if previous is None or abs(settled - previous) < least_step_lsb * LSB:
            fractions.append(None)
        else:
            fractions.append((settled - now) / (settled - previous))
        previous = settled
    return fractions


def comparison_fractions(fraction_lists, count=len(WEIGHTS)):
    """One residue fraction a comparison from the residue_fractions of several conversions: the
    median of those that were read. A comparison with none (the first, and the last ones, whose steps
    are all under READABLE_STEP_LSB) takes the one before it, since the bits' switches scale with
    their capacitors; the first takes zero."""
    result = []
    for index in range(count):
        values = [values[index] for values in fraction_lists if index < len(values) and values[index] is not None]
        if values:
            result.append(float(np.median(values)))
        else:
            result.append(result[-1] if result else 0.0)
    return result


def loop_timing(time, waves, record):
    """For each comparison of one conversion that VALID ended: how long VALID stayed high, when the
    STEP after it rose and when the next CLKC rose, each from the VALID rise; a comparison with no
    VALID, no STEP after it or no next CLKC rise is left out."""
    half = float(np.median(waves["supply"])) / 2
    window = (time >= record["start"]) & (time <= record["next_rise"])
    t = time[window]
    clkc_rises = crossings(t, waves["clkc"][window], half, rising=True)
    valid_rises = crossings(t, waves["valid"][window], half, rising=True)
    valid_falls = crossings(t, waves["valid"][window], half, rising=False)
    step_rises = crossings(t, waves["step"][window], half, rising=True)
    cycles = []
    for clock, following in zip(clkc_rises[:-1], clkc_rises[1:]):
        valid = valid_rises[(valid_rises > clock) & (valid_rises < following)]
        if not len(valid):
            continue
        fall = valid_falls[valid_falls > valid[0]]
        step = step_rises[(step_rises > valid[0]) & (step_rises < following)]
        if not len(fall) or not len(step):
            continue
        cycles.append({"valid_width": fall[0] - valid[0], "valid_to_step": step[0] - valid[0],
                       "step_to_clock": following - step[0]})
    return cycles

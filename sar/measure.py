"""Figures of the converter benches, from the waveforms that the deck writes."""
import numpy as np

FULL_SCALE = 2.4
BITS = 10
LSB = FULL_SCALE / 2**BITS
WEIGHTS = (320, 256, 192, 128, 64, 32, 16, 8, 4, 2, 1)
COLUMNS = ("supply", "clks", "done", "step", "valid", "clkc", "code", "switches")


def dc_inputs(count=16, span=0.95):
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


def load(path):
    """Waveforms written by the deck: time, then the COLUMNS, pairs as wrdata writes them."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns of waveform data, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not ascending")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def conversions(time, waves):
    """One record per conversion, from a CLKS falling edge through the high phase that follows."""
    half = float(np.median(waves["supply"])) / 2
    starts = crossings(time, waves["clks"], half, rising=False)
    rises = crossings(time, waves["clks"], half, rising=True)
    done_rises = crossings(time, waves["done"], half, rising=True)
    switch_changes = changes(time, waves["switches"])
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
            "moves_high": int(np.count_nonzero((switch_changes >= end) & (switch_changes < following))),
        }
        if len(done):
            record["done"] = done[0]
            record["code"] = int(round(float(np.interp(done[0] + 0.2e-9, time, waves["code"]))))
            finish = max(done[0], moved.max()) if len(moved) else done[0]
            record["margin"] = end - finish
        records.append(record)
    return records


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


def cycle_timing(time, waves, record):
    """Decision time, VALID to switch change, and settling window of each comparison in one conversion."""
    half = float(np.median(waves["supply"])) / 2
    window = (time >= record["start"]) & (time <= record["next_rise"])
    t = time[window]
    clkc_rises = crossings(t, waves["clkc"][window], half, rising=True)
    valid_rises = crossings(t, waves["valid"][window], half, rising=True)
    switch_changes = changes(t, waves["switches"][window])
    cycles = []
    for number, clock in enumerate(clkc_rises):
        valid = valid_rises[valid_rises > clock]
        if len(valid) == 0:
            break
        next_clock = clkc_rises[number + 1] if number + 1 < len(clkc_rises) else None
        if next_clock is not None and valid[0] > next_clock:
            cycles.append({"decision": None, "to_switch": None, "settle_window": None})
            continue
        moved = switch_changes[(switch_changes > valid[0]) & ((switch_changes < next_clock) if next_clock else True)]
        cycles.append({
            "decision": valid[0] - clock,
            "to_switch": moved[0] - valid[0] if len(moved) else None,
            "settle_window": next_clock - moved[-1] if len(moved) and next_clock is not None else None,
        })
    return cycles


def unset_bits(switches):
    """Bits of a switch word, UP of bit k at 2**(k + 10) and DN at 2**k, that hold neither or both of UP and DN."""
    word = int(round(float(switches)))
    if word < 0 or word >= 2**(2 * BITS):
        raise ValueError(f"switch word {word} is out of range")
    up, dn = word >> BITS, word & (2**BITS - 1)
    return bin((~(up ^ dn)) & (2**BITS - 1)).count("1")


def lost_decisions(time, waves, records, lead=50e-12):
    """Bits left at VCM or driven both ways just before DONE rises, over all conversions; a missed DONE counts all ten."""
    lost = 0
    for record in records:
        if record["done"] is None:
            lost += BITS
            continue
        lost += unset_bits(np.interp(record["done"] - lead, time, waves["switches"]))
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

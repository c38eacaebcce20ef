import math

import numpy as np
import pytest

from model import spectrum

BITS = 10
N = 4096
CYCLES = 2011
HALF_SCALE = 2 ** (BITS - 1)


def quantise(values):
    return np.clip(np.round(values), 0, 2**BITS - 1).astype(int)


def decibels(level):
    return 10 ** (level / 20)


def test_pick_cycles_near_nyquist():
    assert spectrum.pick_cycles(N, 0.491) == CYCLES
    assert spectrum.pick_cycles(N, 0.5) == 2047
    assert spectrum.pick_cycles(1000, 0.1) == 99


def test_ideal_quantiser():
    amplitude = decibels(-0.5)
    sine = spectrum.coherent_sine(N, CYCLES, amplitude)
    codes = quantise(sine)
    error = codes - sine
    signal = (amplitude * HALF_SCALE) ** 2 / 2
    expected = 10 * math.log10(signal / np.var(error))

    result = spectrum.analyse(codes, CYCLES)
    assert result["signal_bin"] == CYCLES
    assert result["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert result["sndr_db"] == pytest.approx(6.02 * BITS + 1.76 - 0.5, abs=0.5)
    assert result["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)
    assert result["snr_db"] >= result["sndr_db"]
    assert result["sfdr_db"] > result["sndr_db"]


def noisy_codes(sigma, cycles=CYCLES, n=N):
    noise = np.random.default_rng(1).standard_normal(n)
    return quantise(spectrum.coherent_sine(n, cycles, decibels(-1)) + sigma * noise)


def test_gaussian_noise():
    n = 16384
    cycles = spectrum.pick_cycles(n, 0.11)
    sigma = 4.0
    signal = (decibels(-1) * HALF_SCALE) ** 2 / 2
    # rounding a signal this noisy adds an error power of 1/12 LSB squared
    expected = 10 * math.log10(signal / (sigma**2 + 1 / 12))
    result = spectrum.analyse(noisy_codes(sigma, cycles, n), cycles)
    assert result["snr_db"] == pytest.approx(expected, abs=0.2)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.2)


def test_double_noise_power_costs_three_db():
    single = spectrum.analyse(noisy_codes(4.0), CYCLES)["snr_db"]
    double = spectrum.analyse(noisy_codes(4.0 * math.sqrt(2)), CYCLES)["snr_db"]
    assert single - double == pytest.approx(10 * math.log10((2 * 16 + 1 / 12) / (16 + 1 / 12)), abs=0.1)
    assert single - double == pytest.approx(3.0, abs=0.1)


def distorted_codes(second_dbc, third_dbc):
    # a 12-bit record keeps the quantiser's own spurs well below a -60 dBc harmonic
    bits = 12
    amplitude = decibels(-1)
    fundamental = spectrum.coherent_sine(N, CYCLES, amplitude, bits=bits, offset=0.0)
    second = spectrum.coherent_sine(N, 2 * CYCLES, amplitude * decibels(second_dbc), bits=bits, offset=0.0)
    third = spectrum.coherent_sine(N, 3 * CYCLES, amplitude * decibels(third_dbc), bits=bits, offset=0.0)
    return np.round(2 ** (bits - 1) - 0.5 + fundamental + second + third).astype(int)


def test_folded_harmonics():
    # 2 * 2011 and 3 * 2011 fold to bins 74 and 1937
    assert spectrum.folded_bin(2, CYCLES, N) == 74
    assert spectrum.folded_bin(3, CYCLES, N) == 1937

    codes = distorted_codes(-66, -60)
    result = spectrum.analyse(codes, CYCLES, bits=12)
    assert result["signal_dbfs"] == pytest.approx(-1.0, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.2)
    assert result["thd_db"] == pytest.approx(10 * math.log10(10**-6.6 + 10**-6.0), abs=0.2)
    only_second = spectrum.analyse(codes, CYCLES, bits=12, harmonics=1)
    assert only_second["thd_db"] == pytest.approx(-66.0, abs=0.2)

    clean = spectrum.analyse(distorted_codes(-200, -200), CYCLES, bits=12)
    assert result["snr_db"] == pytest.approx(clean["snr_db"], abs=0.2)
    combined = -10 * math.log10(10 ** (-clean["snr_db"] / 10) + 10 ** (result["thd_db"] / 10))
    assert result["sndr_db"] == pytest.approx(combined, abs=0.1)


def test_wrong_signal_bin_refused():
    codes = quantise(spectrum.coherent_sine(N, CYCLES, decibels(-1)))
    with pytest.raises(ValueError, match="largest bin"):
        spectrum.analyse(codes, 2013)


@pytest.mark.parametrize("cycles", [2010, 1024, 0, 2048, 2049, 2011.0])
def test_bad_cycles_refused(cycles):
    codes = quantise(spectrum.coherent_sine(N, CYCLES, decibels(-1)))
    with pytest.raises(ValueError):
        spectrum.analyse(codes, cycles)


def test_non_coherent_record_refused():
    # an even count on an even record holds every phase twice
    codes = quantise(spectrum.coherent_sine(N, 2010, decibels(-1)))
    with pytest.raises(ValueError, match="shares a factor"):
        spectrum.analyse(codes, 2010)


def garbled(kind):
    codes = quantise(spectrum.coherent_sine(N, CYCLES, decibels(-1))).astype(float)
    if kind == "empty":
        return []
    if kind == "short":
        return quantise(spectrum.coherent_sine(63, 31, decibels(-1)))
    if kind == "over":
        codes[7] = 2**BITS
    elif kind == "under":
        codes[7] = -1
    elif kind == "fraction":
        codes[7] += 0.5
    elif kind == "nan":
        codes[7] = np.nan
    elif kind == "text":
        return [str(code) for code in codes]
    elif kind == "matrix":
        return codes.reshape(64, -1)
    return codes


@pytest.mark.parametrize("kind", ["empty", "short", "over", "under", "fraction", "nan", "text", "matrix"])
def test_garbled_record_refused(kind):
    cycles = 31 if kind == "short" else CYCLES
    with pytest.raises(ValueError):
        spectrum.analyse(garbled(kind), cycles)

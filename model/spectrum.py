"""Dynamic figures of a coherent record of output codes."""
import math

import numpy as np

SHORTEST = 64


def integer_codes(codes, bits):
    """Codes as a 1-D integer array, refusing anything but whole numbers from 0 to 2**bits - 1."""
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"expected a non-empty 1-D sequence of codes, got shape {array.shape}")
    if array.dtype.kind not in "iuf":
        raise ValueError(f"expected numeric codes, got {array.dtype}")
    if array.dtype.kind == "f":
        if np.any(np.isnan(array)):
            raise ValueError("the codes contain NaN")
        if np.any(array != np.round(array)):
            raise ValueError("the codes are not whole numbers")
    if array.min() < 0 or array.max() > 2**bits - 1:
        raise ValueError(f"codes run from {array.min()} to {array.max()}, outside 0 to {2**bits - 1}")
    return array.astype(np.int64)


def coherent_sine(n, cycles, amplitude_fraction, bits=10, offset=None):
    """n samples of a sine with cycles whole periods, in codes. The amplitude is a fraction of
    2**(bits - 1), and the sine is centred on offset, by default mid-scale (2**(bits - 1) - 0.5)."""
    centre = 2 ** (bits - 1) - 0.5 if offset is None else offset
    phase = 2 * np.pi * cycles * np.arange(n) / n
    return centre + amplitude_fraction * 2 ** (bits - 1) * np.sin(phase)


def pick_cycles(n, target_fraction_of_fs):
    """Cycle count coprime with n (odd when n is a power of 2) nearest target_fraction_of_fs * n,
    within 1 to n/2 - 1. Ties go to the lower count."""
    target = target_fraction_of_fs * n
    candidates = [cycles for cycles in range(1, (n + 1) // 2) if math.gcd(cycles, n) == 1]
    if not candidates:
        raise ValueError(f"no cycle count below n/2 is coprime with n = {n}")
    return min(candidates, key=lambda cycles: (abs(cycles - target), cycles))


def folded_bin(harmonic, cycles, n):
    """Bin of a harmonic of the signal in bin cycles, aliased into 0 to n/2."""
    place = harmonic * cycles % n
    return n - place if 2 * place > n else place


def decibels(numerator, denominator):
    if denominator == 0:
        return math.inf
    return 10 * math.log10(numerator / denominator)


def analyse(codes, cycles, bits=10, harmonics=9):
    """SNDR, SFDR, SNR and THD of a coherent record with its signal in bin cycles, and the
    signal's power against a full-scale sine of amplitude 2**(bits - 1). THD is in dBc (negative),
    the others are positive dB."""
    codes = integer_codes(codes, bits)
    n = len(codes)
    if n < SHORTEST:
        raise ValueError(f"a record of {n} points is shorter than {SHORTEST}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise ValueError(f"cycles must be a whole number, got {cycles!r}")
    if not (1 <= cycles and 2 * cycles < n):
        raise ValueError(f"cycles = {cycles} is outside 1 to n/2 - 1 for n = {n}")
    if math.gcd(int(cycles), n) != 1:
        raise ValueError(f"cycles = {cycles} shares a factor with n = {n}, so the record does not hold "
                         "every phase of the signal")
    if harmonics < 1:
        raise ValueError(f"at least one harmonic is needed for THD, got {harmonics}")

    # mean-square power per bin, dc removed
    spectrum = np.fft.rfft(codes - codes.mean())
    power = 2 * np.abs(spectrum) ** 2 / n**2
    power[0] = 0.0
    if n % 2 == 0:
        power[-1] /= 2

    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise ValueError(f"the largest bin is {largest}, not the signal bin {cycles}: wrong bin or a "
                         "record that is not coherent")

    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    harmonic_bins = sorted({folded_bin(harmonic, cycles, n) for harmonic in range(2, harmonics + 2)} - {0, cycles})
    distortion = rest[harmonic_bins].sum()
    noise = rest.copy()
    noise[harmonic_bins] = 0.0
    full_scale = 2 ** (2 * (bits - 1)) / 2

    return {
        "sndr_db": decibels(signal, rest.sum()),
        "sfdr_db": decibels(signal, rest.max()),
        "snr_db": decibels(signal, noise.sum()),
        "thd_db": -decibels(signal, distortion),
        "signal_bin": int(cycles),
        "signal_dbfs": decibels(signal, full_scale),
    }

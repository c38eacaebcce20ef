"""Static linearity of a converter from its codes along a fine input ramp."""
import numpy as np

from .spectrum import integer_codes


def ramp_linearity(inputs, codes, bits=10):
    """Transition levels, DNL and end-point INL from the codes of a rising ramp.

    The transition into code k is placed halfway between the first input at which the code reaches
    k or more and the input before it, so a missing code has zero width. dnl[k] is the width error
    of code k and inl[k] the error of the transition into code k, in LSB of the end-point fit. The
    end codes have no width and code 0 has no transition, so those entries are NaN."""
    inputs = np.asarray(inputs, dtype=float)
    codes = integer_codes(codes, bits)
    if inputs.ndim != 1 or len(inputs) != len(codes):
        raise ValueError(f"expected one input for each of the {len(codes)} codes, got shape {inputs.shape}")
    if np.any(np.isnan(inputs)):
        raise ValueError("the inputs contain NaN")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the inputs must rise strictly along the ramp")
    top = 2**bits - 1
    if codes[0] != 0 or codes.max() != top:
        raise ValueError(f"the ramp must start at code 0 and reach code {top}, "
                         f"got {codes[0]} at the start and {codes.max()} at most")

    # first sample that reaches each code 1..top
    reached = np.maximum.accumulate(codes)
    first = np.searchsorted(reached, np.arange(1, top + 1), side="left")
    transitions = (inputs[first - 1] + inputs[first]) / 2

    lsb = (transitions[-1] - transitions[0]) / (top - 1)
    ideal = transitions[0] + lsb * np.arange(top)

    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = np.diff(transitions) / lsb - 1
    inl = np.full(top + 1, np.nan)
    inl[1:] = (transitions - ideal) / lsb

    present = np.zeros(top + 1, dtype=bool)
    present[codes] = True
    return {
        "transitions": transitions,
        "lsb": float(lsb),
        "dnl": dnl,
        "inl": inl,
        "dnl_max": float(np.nanmax(dnl)),
        "dnl_min": float(np.nanmin(dnl)),
        "inl_max": float(np.nanmax(inl)),
        "inl_min": float(np.nanmin(inl)),
        "missing_codes": [int(code) for code in np.nonzero(~present)[0]],
    }


def reversals(codes, bits=10):
    """Falls of the code along a rising input: how many, and the largest in codes."""
    codes = integer_codes(codes, bits)
    drops = codes[:-1] - codes[1:]
    drops = drops[drops > 0]
    return {"count": int(len(drops)), "widest_lsb": int(drops.max()) if len(drops) else 0}

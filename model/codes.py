import numpy as np

TOP = 64  # highest fine code
FRACTION_BITS = 20  # residue width in the logic


def sigma_delta(y, cycles, top=TOP):
    """Fine codes of the logic's first-order sigma-delta for a held filter output y (fine LSB).

    The residue starts at zero and keeps FRACTION_BITS bits, as in the logic. Between the
    top code and the next the carry is dropped, since there is no code above the top.
    """
    if not np.isfinite(y) or not 0 <= y < top + 1:
        raise ValueError("filter output %r outside 0..%d" % (y, top + 1))
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive integer")
    scale = 1 << FRACTION_BITS
    whole = int(np.floor(y))
    part = int(np.floor((y - whole) * scale))
    residue = 0
    codes = []
    for _ in range(int(cycles)):
        total = residue + part
        carry = 1 if total >= scale and whole < top else 0
        residue = total % scale
        codes.append(whole + carry)
    return codes


def lock_sequence(preset, period=8, top=TOP):
    """One period of the fine code in lock around a fractional code.

    The fraction of preset is rounded to a multiple of 1/period and kept between 1 and
    period - 1 of them, so the sequence repeats exactly every period cycles and always
    moves one line.
    """
    if not np.isfinite(preset) or not 0 <= preset < top:
        raise ValueError("preset %r outside 0..%d" % (preset, top))
    whole = int(np.floor(preset))
    steps = int(np.clip(round((preset - whole) * period), 1, period - 1))
    return sigma_delta(whole + steps / period, period, top)

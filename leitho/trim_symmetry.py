"""Trim steps read over a short and a long window"""

import math


def word_of(code):
    """Eight-bit trim word of a signed code: bit 7 is the sign, and a set sign is negative V_CAL."""
    if not -127 <= code <= 127 or code != int(code):
        raise ValueError(f"a trim code must be a whole number from -127 to 127, not {code}")
    return int(code) if code >= 0 else 128 - int(code)


def steps(readings, span):
    """Reading falls for +span codes from zero and for zero from -span, in C.

    readings maps signed codes to readings in C; a positive V_CAL lowers the reading, so both
    steps are positive for a working trim.
    """
    missing = [code for code in (-span, 0, span) if code not in readings]
    if missing:
        raise ValueError(f"no reading at code {missing[0]}")
    plus = readings[0] - readings[span]
    minus = readings[-span] - readings[0]
    if plus <= 0 or minus <= 0:
        raise ValueError(f"the steps of {span} codes are {plus:.4f} and {minus:.4f} C, not both positive")
    return plus, minus


def step_spread(readings, span):
    """Least and largest fall of the reading over span codes, for every start code read."""
    falls = [readings[code] - readings[code + span] for code in sorted(readings) if code + span in readings]
    if not falls:
        raise ValueError(f"no two readings {span} codes apart")
    return min(falls), max(falls)


def window_error(short, long):
    """RMS and worst, with its sign, of the short window's reading less the long one's at each code."""
    codes = sorted(short)
    if not codes or sorted(long) != codes:
        raise ValueError("the short and long readings must be taken at the same codes")
    errors = [short[code] - long[code] for code in codes]
    worst = errors[0]
    for error in errors[1:]:
        if abs(error) > abs(worst):
            worst = error
    return math.sqrt(sum(error * error for error in errors) / len(errors)), worst


def step_ratios(zero, plus, minus):
    """Step from -span to zero over the step from zero to +span, at each temperature read.

    zero, plus and minus are the readings at codes 0, +span and -span, in the same order of
    temperature.
    """
    if not zero or not len(zero) == len(plus) == len(minus):
        raise ValueError("the readings at 0, +span and -span must be equally many and not empty")
    ratios = []
    for at_zero, at_plus, at_minus in zip(zero, plus, minus):
        rise, fall = at_zero - at_plus, at_minus - at_zero
        if rise <= 0 or fall <= 0:
            raise ValueError(f"a step is not positive: {rise:.4f} and {fall:.4f} C")
        ratios.append(fall / rise)
    return ratios

"""Comparator offset tolerance"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from leitho import fit, loop
from leitho.measure import sinc2_mean

ERROR_LIMIT_C = 0.1
CLOCKS = 256

# x1 may pass its swing target by 20%. x2 may reach 0.15 V, where OTA2 keeps 42 dB at fast_hot
# (ota2_ac at swing -0.15) and the loop reads within 0.05 C of an ideal OTA2 down to 40 dB.
SWING_LIMIT = (1.2 * loop.TARGET_SWING[0], 0.15)


@dataclass(frozen=True)
class Effect:
    error_c: float          # worst reading shift from the offset-free reading, either sign
    swing: np.ndarray       # largest output excursion of each integrator about vcm


def reading_grid(alpha, a, b, temp_range=fit.RANGE, step=0.005):
    """Inputs at every mu that the reading fit maps into the temperature range, at the largest full scale."""
    if not (math.isfinite(a) and math.isfinite(b)) or a <= 0:
        raise ValueError(f"the reading fit needs a positive, finite A and a finite B, not {a}, {b}")
    mu_low, mu_high = sorted((temp - b) / a for temp in temp_range)
    if not 0 < mu_low < mu_high < 1:
        raise ValueError(f"the range maps to mu {mu_low:.4f} to {mu_high:.4f}, outside 0 to 1")
    return loop.input_grid(alpha, mu_low, mu_high, step)


def offset_effect(caps, grid, a, offset, exchange_inputs, clocks=CLOCKS):
    """Worst reading shift in C over the grid, and the integrator swings, for one comparator offset.

    The shift is taken against the same input read with no offset, so that it is the offset's own
    error and leaves out the quantisation of the reading, which is there without it.
    """
    if len(grid) == 0:
        raise ValueError("the input grid is empty")
    if not math.isfinite(offset):
        raise ValueError(f"the offset {offset} is not a number")
    if not (math.isfinite(a) and a > 0):
        raise ValueError(f"the reading slope A must be positive, not {a}")
    ideal = loop.Errors(exchange_inputs=exchange_inputs)
    errors = loop.Errors(comparator_offset=offset, exchange_inputs=exchange_inputs)
    worst = 0.0
    swing = np.zeros(2)
    for inputs in grid:
        reference = sinc2_mean(loop.run(inputs, caps, clocks, ideal))
        bits, outputs = loop.run(inputs, caps, clocks, errors, trace=True)
        worst = max(worst, abs(sinc2_mean(bits) - reference) * a)
        swing = np.maximum(swing, np.abs(outputs).max(axis=0))
    return Effect(worst, swing)


def holds(caps, grid, a, offset, exchange_inputs, limit_c=ERROR_LIMIT_C, swing_limit=None):
    """True when an offset of either sign keeps the reading shift and both swings within bounds."""
    if swing_limit is None:
        swing_limit = np.array(SWING_LIMIT)
    for sign in (1.0, -1.0):
        effect = offset_effect(caps, grid, a, sign * offset, exchange_inputs)
        if effect.error_c > limit_c or np.any(effect.swing > swing_limit):
            return False
    return True


def largest_passing(judge, step, ceiling):
    """Largest multiple of step for which judge holds at it and at every smaller multiple.

    The scan stops at the first failure, because the bitstream makes the error jump rather than
    grow, and a pass beyond a failure does not make that offset safe.
    """
    if not (step > 0 and ceiling > step):
        raise ValueError(f"the scan needs 0 < step < ceiling, not step {step} and ceiling {ceiling}")
    count = int(round(ceiling / step))
    for k in range(1, count + 1):
        if not judge(k * step):
            return (k - 1) * step
    raise ValueError(f"every offset up to the ceiling of {ceiling:g} V holds, so no limit was found")


def largest_offset(caps, grid, a, exchange_inputs, step=1e-4, ceiling=0.1, limit_c=ERROR_LIMIT_C):
    """Largest comparator offset in V that the loop tolerates."""
    return largest_passing(lambda offset: holds(caps, grid, a, offset, exchange_inputs, limit_c), step, ceiling)


def sigma_bound_mv(tolerance, places=1):
    """A third of the tolerance in mV, rounded down."""
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"the tolerance must be positive, not {tolerance}")
    scale = 10 ** places
    return math.floor(tolerance * 1e3 / 3 * scale + 1e-9) / scale


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.tolerance")
    parser.add_argument("--step", type=float, default=1e-4, help="offset step of the scan in V")
    parser.add_argument("--fit", default=None, help="reading fit file (default: the package's own)")
    args = parser.parse_args(argv)

    try:
        caps = loop.load_capacitors()
        a, b = fit.load_fit(args.fit) if args.fit else fit.load_fit()
        grid = reading_grid(caps.alpha, a, b)
    except (OSError, ValueError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    swing_limit = np.array(SWING_LIMIT)
    print(f"reading {len(grid)} inputs over {fit.RANGE[0]:g} to {fit.RANGE[1]:g} C, {CLOCKS} clocks each, "
          f"A = {a:.1f} C", flush=True)
    print(f"bounds: {ERROR_LIMIT_C} C of reading shift, swings within {swing_limit[0]:.3f} V and "
          f"{swing_limit[1]:.3f} V", flush=True)

    results = {}
    for exchange in (True, False):
        label = "exchanged" if exchange else "inverted"
        print(f"scanning the offset in {1e3 * args.step:g} mV steps, comparator {label} at the chop", flush=True)
        tolerance = largest_offset(caps, grid, a, exchange, args.step)
        failing = tolerance + args.step
        results[exchange] = tolerance
        for sign in (1.0, -1.0):
            effect = offset_effect(caps, grid, a, sign * failing, exchange)
            print(f"  at {1e3 * sign * failing:+.1f} mV: shift {effect.error_c:.4f} C, "
                  f"swings {effect.swing[0]:.4f} V and {effect.swing[1]:.4f} V", flush=True)

    print(f"offset_tolerance_exchanged_mv = {1e3 * results[True]:.1f}")
    print(f"offset_tolerance_inverted_mv = {1e3 * results[False]:.1f}")
    print(f"offset_sigma_bound_mv = {sigma_bound_mv(results[True]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Product measurements"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


def sinc2_window(length):
    """Triangular window over a record of 2M bits, two M-point boxcars convolved, summing to 1.

    Bit n is the branch selected in clock n, clock 0 being the first after the reset clock, and the
    chop falls before clock M. The convolution has 2M - 1 points. It weighs bits 0 to 2M - 2, so its
    peak is the last clock before the chop and the last bit carries no weight. This placement
    cancels most of OTA1's offset when Cint1 is near (alpha + 2)/2 units. One clock later, the peak
    would leave about 0.1 C per mV of that offset.
    """
    if length < 2 or length % 2:
        raise ValueError(f"a sinc2 window needs an even record of at least 2 bits, not {length}")
    half = length // 2
    triangle = np.convolve(np.ones(half), np.ones(half))
    return np.concatenate((triangle, [0.0])) / triangle.sum()


def sinc2_mean(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("the bitstream is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the bitstream holds values other than 0 and 1")
    return float(np.dot(sinc2_window(bits.size), bits))


def dc_mu(vbe, dvbe, alpha):
    """Bitstream mean that the charge balance of alpha*dVBE against VBE predicts, at trim word zero."""
    if vbe <= 0 or dvbe <= 0 or alpha <= 0:
        raise ValueError(f"a DC prediction needs positive VBE, dVBE and alpha, not {vbe}, {dvbe}, {alpha}")
    return alpha * dvbe / (alpha * dvbe + vbe)


def reading(mu, a, b):
    return a * mu + b


def reading_error(mu, a, b, temp):
    return reading(mu, a, b) - temp


def _check_trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("time and value need the same length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("the trace holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, y


def _between(t, y, index, level):
    return t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def crossing_time(t, y, level, edge="rise", after=-math.inf):
    """First time after a given time at which y crosses level in the given direction."""
    t, y = _check_trace(t, y)
    if edge == "rise":
        hits = (y[:-1] < level) & (y[1:] >= level)
    elif edge == "fall":
        hits = (y[:-1] > level) & (y[1:] <= level)
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    hits &= t[1:] > after
    found = np.nonzero(hits)[0]
    if found.size == 0:
        raise ValueError(f"the trace never crosses {level} on a {edge} edge")
    return float(_between(t, y, found[0], level))


def settling_time(t, y, final, tol):
    """Time after which y stays within tol * |final| of final."""
    t, y = _check_trace(t, y)
    if final == 0 or tol <= 0:
        raise ValueError("settling needs a non-zero final value and a positive tolerance")
    band = tol * abs(final)
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == len(t) - 1:
        raise ValueError(f"the trace never settles within {band:g} of {final:g}")

    # enter the band between the last sample outside it and the next one
    edge = final + band if y[last] > final else final - band
    return float(_between(t, y, last, edge))


def read_columns(path, count):
    """Numeric columns of a wrdata file, with an optional header line."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if lines and not _numeric(lines[0].split()):
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != count or not _numeric(fields):
            raise ValueError(f"{path}: data line {number} is not {count} numbers: {line.strip()!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path} has fewer than 2 data lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a number")
    return data.T


def phase2_steps(t, x, bs, period, first, clocks, threshold):
    """Decision and change of an integrator output over phi2, for each clock.

    Clock k starts at k*period with phi1 in its first half. The output is read just before the end
    of each phase and the decision in the middle of phi2.
    """
    t, x = _check_trace(t, x)
    _, bs = _check_trace(t, bs)
    guard = 0.02 * period
    steps = []
    for k in range(first, first + clocks):
        start = k * period
        if start + period - guard > t[-1]:
            raise ValueError(f"clock {k} runs past the end of the trace")
        before = np.interp(start + period / 2 - guard, t, x)
        after = np.interp(start + period - guard, t, x)
        decision = 1 if np.interp(start + 0.75 * period, t, bs) > threshold else 0
        steps.append((decision, float(after - before)))
    return steps


def trim_gain(steps_plus, steps_minus, vbe, vcal):
    """Measured over expected V_CAL charge, from the BS = 1 steps at codes +N and -N.

    Each BS = 1 step is c1*(VBE + V_CAL) with its sign, so the difference over the sum of the two codes'
    mean steps is V_CAL/VBE whatever c1 and the chop state are. The result is 1 for a trim that works,
    -1 for swapped calibration nodes and near 0 where the trim has no effect.
    """
    if vbe <= 0 or vcal == 0:
        raise ValueError("trim gain needs a positive VBE and a non-zero V_CAL")
    means = []
    for steps in (steps_plus, steps_minus):
        ones = [delta for decision, delta in steps if decision == 1]
        if not ones:
            raise ValueError("a run has no clock with BS = 1")
        means.append(sum(ones) / len(ones))
    total = means[0] + means[1]
    if total == 0:
        raise ValueError("the BS = 1 steps cancel, so the trim gain is undefined")
    return ((means[0] - means[1]) / total) * (vbe / vcal)


def decisions(t, bs, period, first, clocks, threshold):
    """BS read in the middle of phi2 of each clock, as 0 or 1."""
    t, bs = _check_trace(t, bs)
    times = (np.arange(first, first + clocks) + 0.75) * period
    if times[-1] > t[-1] or times[0] < t[0]:
        raise ValueError(f"clocks {first} to {first + clocks - 1} run past the trace")
    return [1 if level > threshold else 0 for level in np.interp(times, t, bs)]


def level_changes(t, y, level):
    """Every crossing of level, as its interpolated time and the new state (1 above, 0 below)."""
    t, y = _check_trace(t, y)
    above = y > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    return [(float(_between(t, y, index, level)), int(above[index + 1])) for index in found]


def register_faults(name, t, y, level, period, rise_clock, start):
    """What a register output did wrong after start: it must be low there and rise exactly once,
    within the first tenth of clock rise_clock, or never when rise_clock is None."""
    t, y = _check_trace(t, y)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"{name}: the check starts at {start:g} s, outside the trace")
    changes = [(time, state) for time, state in level_changes(t, y, level) if time > start]
    faults = []
    if np.interp(start, t, y) > level:
        faults.append(f"{name} is high at {start * 1e6:.4f} us")
    expected = []
    if rise_clock is not None:
        opens = rise_clock * period
        if opens + 0.1 * period > t[-1]:
            raise ValueError(f"{name}: clock {rise_clock} runs past the end of the trace")
        expected = [(opens, opens + 0.1 * period)]
    if len(changes) != len(expected) or any(state != 1 or not lo <= time <= hi
                                            for (time, state), (lo, hi) in zip(changes, expected)):
        listed = ", ".join(f"{'rise' if state else 'fall'} at {time * 1e6:.4f} us" for time, state in changes[:6])
        if len(changes) > 6:
            listed += f" and {len(changes) - 6} more changes"
        wanted = f"one rise in clock {rise_clock}" if expected else "no change"
        faults.append(f"{name} gave {listed or 'no change'} where {wanted} was due")
    return faults


def decision_faults(t, q, level, period, window=0.1):
    """Clocks in which the SR latch changed more than once, or after the first window of the clock."""
    counts = {}
    faults = []
    for time, _ in level_changes(t, q, level):
        clock = int(time // period)
        counts[clock] = counts.get(clock, 0) + 1
        if time - clock * period > window * period:
            faults.append(f"the decision changed at {time * 1e6:.4f} us, late in clock {clock}")
    faults += [f"the decision changed {count} times in clock {clock}" for clock, count in sorted(counts.items())
               if count > 1]
    return faults


def mean_current(t, current, start, stop):
    """Mean of a current (or any trace) over a window, by the trapezoid rule on the simulator's own steps."""
    t, current = _check_trace(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"the window {start} to {stop} is not inside the trace")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def _numeric(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def loop_gain(frequency, gain):
    """DC gain in dB and phase margin in degrees of a loop gain L(f).

    The phase is unwrapped from the lowest frequency. Phase margin is 180 plus the phase where |L|
    passes 1, the lowest if it passes more than once.
    """
    order = np.argsort(frequency)
    frequency = np.asarray(frequency, dtype=float)[order]
    gain = np.asarray(gain)[order]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and distinct")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if crossings.size == 0:
        raise ValueError("the loop gain never crosses 0 dB")
    margins = []
    for index in crossings:
        # interpolate the phase linearly in dB between the two points
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        margins.append(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))
    return float(magnitude[0]), float(min(margins))


def loop_gain_file(path):
    frequency, real, imaginary = read_columns(path, 3)
    return loop_gain(frequency, real + 1j * imaginary)


def read_bits(path):
    text = Path(path).read_text().split()
    if not text:
        raise ValueError(f"{path} holds no bits")
    if any(word not in ("0", "1") for word in text):
        raise ValueError(f"{path} holds a word other than 0 or 1")
    return np.array([int(word) for word in text])


def _label(path, taken):
    stem = "".join(character if character.isalnum() else "_" for character in Path(path).stem)
    label = stem
    count = 2
    while label in taken:
        label = f"{stem}_{count}"
        count += 1
    taken.add(label)
    return label


def held_faults(name, t, y, level, high, start):
    """A static register output must stay at its state from start to the end of the trace."""
    t, y = _check_trace(t, y)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"{name}: the check starts at {start:g} s, outside the trace")
    faults = []
    if (np.interp(start, t, y) > level) != high:
        faults.append(f"{name} is {'low' if high else 'high'} at {start * 1e6:.4f} us")
    changes = [time for time, _ in level_changes(t, y, level) if time > start]
    if changes:
        faults.append(f"{name} changed at {changes[0] * 1e6:.4f} us" +
                      (f" and {len(changes) - 1} more times" if len(changes) > 1 else ""))
    return faults


def trim_step_faults(t, sequences, chops, level, period):
    """Upsets in the trim_step deck's four sensors, each with CHOP held low or high from the start.

    RESET_N is registered in clock 1. CHOP is registered before the reading, and the exchange takes
    chop_r from the end of clock 1's edges, so both hold still after those.
    """
    faults = []
    for run, ((chop_r, rst_b, swap, q), high) in enumerate(zip(sequences, chops), start=1):
        found = register_faults("rst_b", t, rst_b, level, period, 1, 0.1 * period)
        found += held_faults("chop_r", t, chop_r, level, high, 0.1 * period)
        found += held_faults("swap", t, swap, level, high, 1.1 * period)
        found += decision_faults(t, q, level, period)
        faults += [f"run {run}: {fault}" for fault in found]
    return faults


def print_trim_steps(path, period, clocks):
    """Trim gain at codes +127 and -127, with CHOP low (runs 1, 2) and high (runs 3, 4)."""
    columns = read_columns(path, 31)
    t = columns[0]
    vdd = float(np.mean(columns[14]))
    sequences = [columns[15 + 4 * run:19 + 4 * run] for run in range(4)]
    faults = trim_step_faults(t, sequences, (False, False, True, True), vdd / 2, period)
    if faults:
        raise ValueError(f"{path}: the run is void, because " + "; ".join(faults))
    x1 = columns[1:5]
    bs = columns[5:9]

    # average over time, since the simulator's steps crowd at the edges where the sampling dips the nodes
    window = (period, (clocks + 1) * period)
    vbe = mean_current(t, columns[9], *window)
    vcal = mean_current(t, columns[10] - columns[11], *window)
    vcal_minus = mean_current(t, columns[12] - columns[13], *window)
    if vcal <= 0 or vcal_minus >= 0:
        raise ValueError(f"{path}: V_CAL is {vcal:.4g} V at +127 and {vcal_minus:.4g} V at -127")
    steps = [phase2_steps(t, x1[k], bs[k], period, 1, clocks, vdd / 2) for k in range(4)]
    low, high = trim_gain(steps[0], steps[1], vbe, vcal), trim_gain(steps[2], steps[3], vbe, vcal)
    print(f"vcal_mv = {1e3 * vcal:.3f}")
    print(f"vcal_minus_mv = {1e3 * vcal_minus:.3f}")
    print(f"trim_gain_chop0 = {low:.4f}")
    print(f"trim_gain_chop1 = {high:.4f}")

    # Each clock's offset charge adds to the BS = 1 steps in one chop state and takes from them in the
    # other, so it moves the two gains apart, and their mean is free of it to first order.
    print(f"trim_gain_both = {(low + high) / 2:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    sinc2 = commands.add_parser("sinc2", help="sinc2 mean of a bitstream file (0 and 1 words)")
    sinc2.add_argument("bits")

    read = commands.add_parser("reading", help="reading and error of a bitstream file")
    read.add_argument("bits")
    read.add_argument("--temp", type=float, required=True, help="die temperature in C")
    read.add_argument("--fit", default=None, help="reading fit file (default: the package's own)")

    cross = commands.add_parser("crossing", help="crossing time of a two-column trace")
    cross.add_argument("trace")
    cross.add_argument("--level", type=float, required=True)
    cross.add_argument("--edge", choices=("rise", "fall"), default="rise")
    cross.add_argument("--after", type=float, default=-math.inf)
    cross.add_argument("--name", default="crossing_s")
    cross.add_argument("--scale", type=float, default=1.0, help="factor on the printed time")

    settle = commands.add_parser("settling", help="settling time of a two-column trace")
    settle.add_argument("trace")
    settle.add_argument("--final", type=float, required=True)
    settle.add_argument("--tol", type=float, required=True)
    settle.add_argument("--name", default="settle_s")
    settle.add_argument("--scale", type=float, default=1.0, help="factor on the printed time")

    loop = commands.add_parser("loopgain", help="DC gain and phase margin, worst of the files")
    loop.add_argument("files", nargs="+")

    trim = commands.add_parser("trimstep", help="trim gain in both chop states from the trim_step deck")
    trim.add_argument("trace")
    trim.add_argument("--period", type=float, default=1e-6)
    trim.add_argument("--clocks", type=int, default=7)

    args = parser.parse_args(argv)
    try:
        if args.command == "sinc2":
            print(f"mu = {sinc2_mean(read_bits(args.bits)):.6f}")
        elif args.command == "reading":
            from leitho import fit
            a, b = fit.load_fit(args.fit) if args.fit else fit.load_fit()
            mu = sinc2_mean(read_bits(args.bits))
            print(f"mu = {mu:.6f}")
            print(f"reading_c = {reading(mu, a, b):.4f}")
            print(f"error_c = {reading_error(mu, a, b, args.temp):.4f}")
        elif args.command == "crossing":
            t, y = read_columns(args.trace, 2)
            print(f"{args.name} = {args.scale * crossing_time(t, y, args.level, args.edge, args.after):.6g}")
        elif args.command == "settling":
            t, y = read_columns(args.trace, 2)
            print(f"{args.name} = {args.scale * settling_time(t, y, args.final, args.tol):.6g}")
        elif args.command == "loopgain":
            figures = []
            taken = set()
            for path in args.files:
                gain_db, margin = loop_gain_file(path)
                label = _label(path, taken)
                print(f"gain_db_{label} = {gain_db:.3f}")
                print(f"phase_margin_deg_{label} = {margin:.3f}")
                figures.append((gain_db, margin))
            print(f"gain_db = {min(gain for gain, _ in figures):.3f}")
            print(f"phase_margin_deg = {min(margin for _, margin in figures):.3f}")
        elif args.command == "trimstep":
            print_trim_steps(args.trace, args.period, args.clocks)
    except (OSError, ValueError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

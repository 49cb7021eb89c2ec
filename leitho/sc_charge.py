"""Phase-edge charge on the second integrator"""

import math

import numpy as np

from leitho import blocks, measure

PHASE_LINES = ("phi1", "phi1_b", "phi2", "phi2_b", "phi1a", "phi1a_b", "phi2a", "phi2a_b")
NODES = ("vg2", "out2")

# C2s is 6 units of about 40 fF, so a slope outside half or twice that is a broken run
C2S_RANGE = (120e-15, 480e-15)

# vg2 may leave its level by this much within a window, V
HOLD = 1e-4


def period_window(clock, period):
    """One whole period from the middle of phi1 of a clock to the middle of phi1 of the next.

    Both ends fall where every line has settled, and each of the four phase edges falls inside
    exactly once, so a network that moves no net charge reads zero.
    """
    return (clock + 0.25) * period, (clock + 1.25) * period


def edge_faults(t, lines, level, start, stop):
    """Phase lines that do not rise exactly once and fall exactly once between start and stop."""
    faults = []
    for name, trace in lines.items():
        changes = [state for time, state in measure.level_changes(t, trace, level) if start < time < stop]
        if sorted(changes) != [0, 1]:
            faults.append(f"{name} changed {len(changes)} times between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return faults


def window_charge(t, vg2, out2, capacitance, start, stop):
    """Charge that the network moved into vg2 between start and stop, read on the integrating capacitor.

    Every charge into vg2 flows on through the capacitor to out2, so it is the capacitance times the
    change of vg2 less out2.
    """
    if not capacitance > 0:
        raise ValueError(f"the integrating capacitance must be positive, not {capacitance}")
    t, vg2 = measure._check_trace(t, vg2)
    _, out2 = measure._check_trace(t, out2)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"the window {start} to {stop} s is not inside the trace")
    across = vg2 - out2
    return float(capacitance * (np.interp(stop, t, across) - np.interp(start, t, across)))


def read_run(path):
    """Time, vg2, out2 and the phase lines from the bench's wrdata file."""
    names = ("time",) + tuple(f"v({node})" for node in NODES + PHASE_LINES)
    table = blocks.read_table(path, names)
    lines = {line: table[f"v({line})"] for line in PHASE_LINES}
    return table["time"], table["v(vg2)"], table["v(out2)"], lines


def clock_charges(t, vg2, out2, lines, capacitance, level, period, clocks, target):
    """Net charge into vg2 over each listed clock's period, with every phase edge and vg2's hold checked."""
    charges = []
    for clock in clocks:
        start, stop = period_window(clock, period)
        if not (t[0] <= start and stop <= t[-1]):
            raise ValueError(f"clock {clock} runs past the trace, which ends at {t[-1] * 1e6:.3f} us")
        faults = edge_faults(t, lines, level, start, stop)
        if faults:
            raise ValueError("the phases did not run: " + "; ".join(faults))
        inside = (t >= start) & (t <= stop)
        worst = float(np.max(np.abs(vg2[inside] - target))) if inside.any() else math.inf
        if not worst <= HOLD:
            raise ValueError(f"vg2 left {target:g} V by {worst:.3g} V in clock {clock}, so it was not held")
        charges.append(window_charge(t, vg2, out2, capacitance, start, stop))
    return charges


def settled(charges, tolerance):
    """The last of consecutive clock charges, once the last two agree within tolerance (C)."""
    if len(charges) < 2:
        raise ValueError("periodic steady state needs at least two clocks")
    if not all(math.isfinite(charge) for charge in charges):
        raise ValueError(f"a clock charge is not a number: {charges}")
    if abs(charges[-1] - charges[-2]) > tolerance:
        raise ValueError(f"the last two clocks moved {charges[-2]:.4e} and {charges[-1]:.4e} C, "
                         f"more than {tolerance:.1e} C apart, so the run has not settled")
    return charges[-1]


def equivalent_offset(held, shifted, shift):
    """OTA2 offset that moves the same charge as the edges, and C2s, from two clock charges.

    held is the charge into vg2 with vg2 at vcm, shifted the charge with vg2 held shift above vcm,
    as an OTA2 offset of shift would hold it. An offset draws C2s per volt of it out of vg2 each
    clock, so the edges' charge reads as held / slope, positive for an offset that lifts vg2.
    """
    if not all(math.isfinite(value) for value in (held, shifted, shift)) or shift == 0:
        raise ValueError(f"an offset needs finite charges and a non-zero shift, not {held}, {shifted}, {shift}")
    slope = (shifted - held) / shift
    c2s = -slope
    if not C2S_RANGE[0] <= c2s <= C2S_RANGE[1]:
        raise ValueError(f"the shift of vg2 drew {c2s * 1e15:.2f} fF per volt out of vg2, outside "
                         f"{C2S_RANGE[0] * 1e15:g} to {C2S_RANGE[1] * 1e15:g} fF, so the run is broken")
    return held / slope, c2s


def offset_from_run(path, capacitance, vdd, vcm, period, held_clocks, shifted_clocks, shift, tolerance):
    """Equivalent OTA2 offset (V), C2s (F) and both settled charges (C) of one run of the bench."""
    t, vg2, out2, lines = read_run(path)
    level = vdd / 2
    held = settled(clock_charges(t, vg2, out2, lines, capacitance, level, period, held_clocks, vcm), tolerance)
    shifted = settled(clock_charges(t, vg2, out2, lines, capacitance, level, period, shifted_clocks,
                                    vcm + shift), tolerance)
    offset, c2s = equivalent_offset(held, shifted, shift)
    return offset, c2s, held, shifted

"""Behavioural modulator loop"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leitho import scnet
from leitho.kit import ROOT

COEFFICIENTS = ROOT / "leitho" / "coefficients.toml"
CU = 40e-15


@dataclass(frozen=True)
class Capacitors:
    alpha: float         # C_PTAT / Cu
    cint1: float         # Cint1 / Cu
    c2: float            # C2s / Cint2
    sum_ratio: float     # Ca1 / Ca2

    @property
    def c1(self):
        return 1.0 / self.cint1

    @property
    def input_total(self):
        # every input capacitor joins the virtual ground in every phi2
        return self.alpha + 2.0


@dataclass(frozen=True)
class Errors:
    ota1_offset: float = 0.0          # V, input-referred
    ota1_gain: float = math.inf
    ota2_offset: float = 0.0
    ota2_gain: float = math.inf
    comparator_offset: float = 0.0    # V, at the CIFF sum
    sum_offset: float = 0.0           # V, a threshold tied to the sum node (kickback, reset charge)
    plate_swap: bool = True           # off only to show what the swap is for
    exchange_inputs: bool = False     # chop the comparator at its inputs, not after its outputs


@dataclass(frozen=True)
class Inputs:
    vbe: float
    dvbe: float
    vcal: float = 0.0

    def mu(self, alpha):
        return alpha * self.dvbe / (alpha * self.dvbe + self.vbe + self.vcal)


@dataclass
class State:
    x1: float = 0.0     # voltage across Cint1
    x2: float = 0.0     # voltage across Cint2
    bs: int = 0         # decision held for the next clock


def decide(total, chopped, errors):
    """Branch for the next clock from the CIFF sum about vcm.

    After the chop boundary the loop runs on negated states. With the inputs exchanged, the
    comparator's own offset is negated with them and stays in step with the loop. A threshold tied
    to the sum node never is.
    """
    if errors.exchange_inputs and chopped:
        return int(-(total - errors.sum_offset) > errors.comparator_offset)
    return int(total - errors.sum_offset > errors.comparator_offset) ^ int(chopped)


def reset_state(caps, errors):
    """Cleared integrators and the decision that the reset clock leaves on them."""
    return State(0.0, 0.0, decide(ciff_sum(0.0, 0.0, caps, errors), False, errors))


def random_start(seed, spread=0.2):
    """Integrator states and a held decision drawn from a seeded generator."""
    generator = np.random.default_rng(seed)
    x1, x2 = generator.uniform(-spread, spread, 2)
    return State(float(x1), float(x2), int(generator.integers(2)))


def output(x, gain, offset):
    """OTA output about vcm for a voltage x across its integrating capacitor."""
    settle = 1.0 if math.isinf(gain) else gain / (gain + 1.0)
    return settle * (x + offset)


def integrate(x, charge, input_ratio, gain, offset):
    """One phi2 of a switched-capacitor integrator.

    charge is the signal charge over the integrating capacitor (V), and input_ratio the capacitance
    that joins the virtual ground in phi2 over the integrating capacitor. The virtual ground sits at
    offset - output/gain, and the input capacitors take their charge at that voltage.
    """
    settle = 1.0 if math.isinf(gain) else gain / (gain + 1.0)
    leak = 0.0 if math.isinf(gain) else input_ratio / (gain + 1.0)
    return (x + charge + input_ratio * settle * offset) / (1.0 + leak)


def clock(state, inputs, chopped, caps, errors):
    """States after phi2 of one clock, for the decision held in state.bs."""
    polarity = -1.0 if chopped else 1.0

    # sample integrator 1 onto C2s in phi1
    sample = output(state.x1, errors.ota1_gain, errors.ota1_offset)

    # move the selected branch in phi2: PTAT when BS = 0, VBE and CAL when BS = 1
    bs = state.bs
    charge = (1 - bs) * caps.alpha * inputs.dvbe - bs * (inputs.vbe + inputs.vcal)
    x1 = integrate(state.x1, polarity * caps.c1 * charge, caps.c1 * caps.input_total,
                   errors.ota1_gain, errors.ota1_offset)
    x2 = integrate(state.x2, caps.c2 * sample, caps.c2, errors.ota2_gain, errors.ota2_offset)
    return x1, x2


def ciff_sum(x1, x2, caps, errors):
    """Passive sum of both integrator outputs at the end of phi2, about vcm."""
    out1 = output(x1, errors.ota1_gain, errors.ota1_offset)
    out2 = output(x2, errors.ota2_gain, errors.ota2_offset)
    return (caps.sum_ratio * out1 + out2) / (caps.sum_ratio + 1.0)


def run(inputs, caps, clocks=256, errors=Errors(), start=None, trace=False):
    """Bitstream of one reading, clock 0 being the first clock after the reset clock.

    The chop boundary is at clock clocks/2. There the integrating capacitors swap plates, every
    signal charge changes sign while the offset charge does not, and decisions made from then on
    are inverted. The decision held across the boundary is used as it stands, so BS always equals
    the selected branch.
    """
    begin = start if start is not None else reset_state(caps, errors)
    state = State(begin.x1, begin.x2, begin.bs)
    boundary = clocks // 2
    bits = np.zeros(clocks, dtype=np.int8)
    outputs = np.zeros((clocks, 2))
    chopped = False

    for n in range(clocks):
        # swap the integrating capacitors' plates at the chop boundary
        if n == boundary:
            chopped = True
            if errors.plate_swap:
                state.x1, state.x2 = -state.x1, -state.x2

        bits[n] = state.bs
        state.x1, state.x2 = clock(state, inputs, chopped, caps, errors)

        state.bs = decide(ciff_sum(state.x1, state.x2, caps, errors), chopped, errors)
        if trace:
            outputs[n] = (output(state.x1, errors.ota1_gain, errors.ota1_offset),
                          output(state.x2, errors.ota2_gain, errors.ota2_offset))

    return (bits, outputs) if trace else bits


def error_transfer(caps, inputs, clocks=8):
    """Response of the linearised loop to one unit quantiser error at clock 0.

    The comparator is replaced by a gain that makes the decision equal a1*x1 + a2*x2 in units of the
    full-scale charge step, with a1 = Ca1/Ca2 / c2 and a2 = 1/c2 read from the capacitors.
    """
    full_scale = caps.c1 * (caps.alpha * inputs.dvbe + inputs.vbe + inputs.vcal)
    gain = (caps.sum_ratio + 1.0) / (caps.c2 * full_scale)
    still = Inputs(vbe=inputs.vbe + inputs.vcal + caps.alpha * inputs.dvbe, dvbe=0.0)
    ideal = Errors()

    state = State()
    response = []
    for n in range(clocks):
        x1, x2 = clock(state, still, False, caps, ideal)
        decision = gain * ciff_sum(x1, x2, caps, ideal) + (1.0 if n == 0 else 0.0)
        response.append(decision)
        state = State(x1, x2, decision)
    return np.array(response)


def state_ranges(caps, grid, clocks, errors=Errors()):
    """Lowest and highest output of each integrator about vcm over a grid of inputs."""
    low = np.full(2, np.inf)
    high = np.full(2, -np.inf)
    for inputs in grid:
        _, outputs = run(inputs, caps, clocks, errors, trace=True)
        low = np.minimum(low, outputs.min(axis=0))
        high = np.maximum(high, outputs.max(axis=0))
    return low, high


def input_grid(alpha, mu_low=0.3, mu_high=0.65, step=0.005, ptat_max=0.8, reference_max=0.85):
    """Every mu of the range at the largest full scale that alpha*dVBE and VBE + V_CAL allow."""
    grid = []
    for mu in np.arange(mu_low, mu_high + step / 2, step):
        full_scale = min(ptat_max / mu, reference_max / (1 - mu))
        grid.append(Inputs(vbe=(1 - mu) * full_scale, dvbe=mu * full_scale / alpha))
    return grid


# output swings about vcm where the folded-cascode OTA keeps its gain at 105 C
TARGET_SWING = (0.15, 0.05)
SAMPLING_RATIOS = (1.0, 1 / 2, 1 / 3, 1 / 4)


def choose_capacitors(alpha, clocks=8192):
    """Capacitor ratios for a1 = 2 and a2*c2 = 1 that hold x1 and x2 within TARGET_SWING.

    With ideal integrators the bitstream depends on a1/(a2*c2) alone, so one run at c1 = c2 = 1 gives
    swings that scale with c1 and c1*c2. Cint1 starts at (alpha + 2)/2 units, where OTA1's offset
    cancels in the sinc2 window, and grows until x1 fits.
    """
    grid = input_grid(alpha)
    low, high = state_ranges(Capacitors(alpha, 1.0, 1.0, 2.0), grid, clocks)
    unit_swing = np.maximum(-low, high)

    cint1 = max(1, round((alpha + 2) / 2))
    while unit_swing[0] / cint1 > TARGET_SWING[0]:
        cint1 += 1
    fitting = [ratio for ratio in SAMPLING_RATIOS if unit_swing[1] * ratio / cint1 <= TARGET_SWING[1]]
    if not fitting:
        raise ValueError("no sampling ratio holds integrator 2 within the target swing")
    c2 = fitting[0]
    return Capacitors(alpha, float(cint1), c2, 2 * c2)


def load_capacitors(path=COEFFICIENTS):
    with open(path, "rb") as file:
        table = tomllib.load(file)
    return Capacitors(table["alpha"], table["cint1_over_cu"], table["c2s_over_cint2"], table["ca1_over_ca2"])


def _pair(values):
    return f"[{values[0]:.4f}, {values[1]:.4f}]"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.loop")
    parser.add_argument("--alpha", type=float, default=scnet.alpha())
    parser.add_argument("--clocks", type=int, default=8192)
    parser.add_argument("--out", type=Path, default=COEFFICIENTS)
    args = parser.parse_args(argv)

    print(f"checking the noise transfer of a1 = 2, a2*c2 = 1 at alpha = {args.alpha}", flush=True)
    probe = Capacitors(args.alpha, 1.0, 1.0, 2.0)
    response = error_transfer(probe, Inputs(vbe=0.7, dvbe=0.6 / args.alpha), clocks=6)
    if not np.allclose(response, [1, -2, 1, 0, 0, 0], atol=1e-9):
        raise SystemExit(f"the error transfer is {response}, not (1 - 1/z)^2")

    print(f"choosing capacitor ratios over mu 0.3 to 0.65, {args.clocks} clocks a point", flush=True)
    caps = choose_capacitors(args.alpha, args.clocks)
    grid = input_grid(args.alpha)
    low, high = state_ranges(caps, grid, args.clocks)

    # add offsets, finite gain and a random start, both signs
    print("checking the swing with offsets, 60 dB OTAs and random starts", flush=True)
    worst_low, worst_high = low.copy(), high.copy()
    for sign in (1, -1):
        errors = Errors(ota1_offset=sign * 2e-3, ota1_gain=1000, ota2_offset=-sign * 2e-3, ota2_gain=1000,
                        comparator_offset=sign * 5e-3)
        for index, inputs in enumerate(grid):
            start = random_start(index, spread=0.05)
            _, outputs = run(inputs, caps, args.clocks, errors, start=start, trace=True)
            worst_low = np.minimum(worst_low, outputs.min(axis=0))
            worst_high = np.maximum(worst_high, outputs.max(axis=0))

    lines = [
        f"# generated by python3 -m leitho.loop --alpha {args.alpha} --clocks {args.clocks}",
        f"alpha = {args.alpha}",
        f"cu_ff = {CU * 1e15:g}",
        f"cint1_over_cu = {caps.cint1:g}",
        f"c2s_over_cint2 = {caps.c2:g}",
        f"ca1_over_ca2 = {caps.sum_ratio:g}",
        "a1 = 2.0",
        "a2_c2 = 1.0",
        "error_transfer = [" + ", ".join(f"{value:g}" for value in response) + "]",
        "",
        "# outputs about vcm in V over mu 0.3 to 0.65 at the largest full scale, from reset and, with",
        "# errors, with OTA offsets of 2 mV, 60 dB OTAs, a 5 mV comparator offset and a 50 mV random start",
        "[ranges]",
        f"x1_ideal = {_pair((low[0], high[0]))}",
        f"x2_ideal = {_pair((low[1], high[1]))}",
        f"x1_with_errors = {_pair((worst_low[0], worst_high[0]))}",
        f"x2_with_errors = {_pair((worst_low[1], worst_high[1]))}",
    ]
    args.out.write_text("\n".join(lines) + "\n")
    for line in lines[2:]:
        if " = " in line:
            print(line)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

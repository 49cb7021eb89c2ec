"""Reading noise from .noise runs"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from leitho import fit, loop
from leitho.measure import sinc2_window

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CLOCKS = 256

# instance paths of the noise bench's parts
OTA1 = "xota1_"
NETWORK = "xsc_"
POLY_BODY = ("xbias_", ".rbody")

_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
_MOS_PARTS = {"id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb"}
_OTHER_PARTS = ("_thermal", "_1overf", "_ib", "_ic", "_rb", "_rc", "_re")


def window_gain(clocks=CLOCKS):
    """Square root of the sum of the squared sinc2 weights, the gain of the window on white noise."""
    return math.sqrt(float(np.sum(sinc2_window(clocks) ** 2)))


def reading_noise_c(clock_noise_mu, a, clocks=CLOCKS):
    """rms noise of one sinc2 reading in C, for a white noise of clock_noise_mu rms in each clock."""
    if not (math.isfinite(clock_noise_mu) and clock_noise_mu >= 0):
        raise ValueError(f"the noise a clock must be a number of at least 0, not {clock_noise_mu}")
    if not (math.isfinite(a) and a > 0):
        raise ValueError(f"the reading slope A must be positive, not {a}")
    return a * clock_noise_mu * window_gain(clocks)


def clock_noise_mu(charge_cu_v, full_scale):
    """Noise charge a clock, in Cu times 1 V, over the full-scale charge Cu*(alpha*dVBE + VBE)."""
    if not (math.isfinite(charge_cu_v) and charge_cu_v >= 0):
        raise ValueError(f"the noise charge must be a number of at least 0, not {charge_cu_v}")
    if not (math.isfinite(full_scale) and full_scale > 0):
        raise ValueError(f"the full scale must be positive, not {full_scale}")
    return charge_cu_v / full_scale


def read_listing(path):
    """Name and value of each 'name = value' line that ngspice's print wrote."""
    path = Path(path)
    values = {}
    for line in path.read_text().splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    if not values:
        raise ValueError(f"{path} holds no 'name = value' line")
    return values


def device_noise(values):
    """Integrated output noise of each device, and of its flicker part, from a noise2 listing.

    ngspice names a MOSFET's total onoise_total.m.PATH.MODEL and its parts PATH.MODEL.PART, and
    other devices onoise_total_LETTER.PATH with parts PATH_PART.
    """
    if "onoise_total" not in values:
        raise ValueError("the listing has no onoise_total")
    total = {}
    flicker = {}
    for name, value in values.items():
        if name.startswith("onoise_total."):
            fields = name.split(".")[2:]
            if fields and fields[-1] in _MOS_PARTS:
                if fields[-1] == "1overf":
                    flicker[".".join(fields[:-1])] = value
                continue
            total[".".join(fields)] = value
        elif name.startswith("onoise_total_"):
            rest = name[len("onoise_total_"):]
            part = next((suffix for suffix in _OTHER_PARTS if rest.endswith(suffix)), None)
            device = rest[1:].lstrip(".") if "." in rest else rest
            if part:
                if part == "_1overf":
                    flicker[device[:-len(part)]] = value
                continue
            total[device] = value
    if not total:
        raise ValueError("the listing names no device noise")
    bad = [name for part in (total, flicker) for name, value in part.items()
           if not (math.isfinite(value) and value >= 0)]
    if bad:
        raise ValueError(f"the noise of {', '.join(sorted(bad)[:3])} is negative or not a number")

    # the devices must add up to the total in power
    summed = math.sqrt(sum(value ** 2 for value in total.values()))
    if not math.isclose(summed, values["onoise_total"], rel_tol=1e-3):
        raise ValueError(f"the devices add up to {summed:.4g}, not the onoise_total of {values['onoise_total']:.4g}")
    return total, flicker


def part_noise(noise, prefix, suffix=""):
    """rms sum of the devices whose instance path starts with prefix and ends with suffix."""
    return math.sqrt(sum(value ** 2 for name, value in noise.items()
                         if name.startswith(prefix) and name.endswith(suffix)))


def check_noisy(noise, prefix, suffix, kind):
    """Fail when a part's devices make no noise, which a kit model can do in .noise."""
    if part_noise(noise, prefix, suffix) <= 0:
        raise ValueError(f"the {kind} ({prefix}*{suffix}) make no noise in .noise, so the estimate would be low")


def estimate(phase1, phase2_runs, full_scale, a, clocks=CLOCKS):
    """Figures of the reading noise from the phi1 listing and the phi2 listings (one per branch).

    The charge sampled in phi1 and the charge that Cint1 holds at the end of phi2 are taken as
    independent and white from clock to clock, and the worse phi2 branch is used. Flicker noise is
    counted as white too. The chopped window passes noise between about 0.3 and 30 kHz with more
    gain than white noise, so the flicker part, and the estimate with it, is low.
    """
    total1, flicker1 = device_noise(phase1)
    check_noisy(total1, NETWORK, "", "switches of the network")
    check_noisy(total1, *POLY_BODY, "poly resistors of the bias")
    phase2 = []
    for values in phase2_runs:
        total2, flicker2 = device_noise(values)
        check_noisy(total2, OTA1, "", "OTA1 devices")
        phase2.append((values["onoise_total"], total2, flicker2))
    if not phase2:
        raise ValueError("there is no phi2 listing")
    worst_total, total2, flicker2 = max(phase2, key=lambda run: run[0])

    def in_c(charge):
        return reading_noise_c(clock_noise_mu(charge, full_scale), a, clocks)

    ota1 = part_noise(total2, OTA1)
    other2 = math.sqrt(max(worst_total ** 2 - ota1 ** 2, 0.0))
    flicker = math.sqrt(sum(value ** 2 for value in flicker1.values()) + sum(value ** 2 for value in flicker2.values()))
    clock = math.hypot(phase1["onoise_total"], worst_total)
    return {
        "clock_mu_rms": clock_noise_mu(clock, full_scale),
        "phi1_c_rms": in_c(phase1["onoise_total"]),
        "phi1_switches_c_rms": in_c(part_noise(total1, NETWORK)),
        "phi2_ota1_c_rms": in_c(ota1),
        "phi2_other_c_rms": in_c(other2),
        "flicker_c_rms": in_c(flicker),
        "estimate_c_rms": in_c(clock),
    }


def ktc_c_rms(capacitance, cu, full_scale, a, temp_c, clocks=CLOCKS):
    """Reading noise of kT*C sampled once a clock, for comparison with the phi1 figure."""
    if not (capacitance > 0 and cu > 0 and temp_c > -KELVIN):
        raise ValueError("kT/C needs a positive capacitance, unit and absolute temperature")
    charge = math.sqrt(BOLTZMANN * (temp_c + KELVIN) * capacitance) / cu
    return reading_noise_c(clock_noise_mu(charge, full_scale), a, clocks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.noise")
    parser.add_argument("operating_point", help="print listing with vbe and dvbe in V")
    parser.add_argument("phase1", help="noise2 listing of the phi1 charge probe")
    parser.add_argument("phase2", nargs="+", help="noise2 listings of the phi2 charge probe, one per branch")
    parser.add_argument("--temp", type=float, default=None, help="die temperature in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--fit", default=None, help="reading fit file (default: the package's own)")
    args = parser.parse_args(argv)

    try:
        temp = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
        caps = loop.load_capacitors()
        a, _ = fit.load_fit(args.fit) if args.fit else fit.load_fit()
        point = read_listing(args.operating_point)
        vbe, dvbe = point["vbe"], point["dvbe"]
        if not (0 < dvbe < vbe):
            raise ValueError(f"{args.operating_point}: VBE {vbe} and dVBE {dvbe} are not a working core")
        for name, value in (("alpha", caps.alpha), ("cint1", caps.cint1)):
            if not math.isclose(point[name], value, rel_tol=1e-3):
                raise ValueError(f"the bench's probes take {name} = {point[name]:g}, the loop {value:g}")
        full_scale = caps.alpha * dvbe + vbe
        print(f"reading {len(args.phase2) + 1} noise listings, full scale {full_scale:.4f} V, A = {a:.1f} C",
              flush=True)
        figures = estimate(read_listing(args.phase1), [read_listing(path) for path in args.phase2], full_scale, a)
        figures["ktc_ideal_c_rms"] = ktc_c_rms(caps.input_total * loop.CU, loop.CU, full_scale, a, temp)
    except (OSError, ValueError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"noise_{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

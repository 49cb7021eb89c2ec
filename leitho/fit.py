"""Reading fit"""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leitho.kit import ROOT
from leitho.model_run import TRIM_TEMP

READING_FIT = ROOT / "leitho" / "reading_fit.toml"
RANGE = (-40.0, 105.0)
KELVIN = 273.15


@dataclass(frozen=True)
class Sweep:
    """DC temperature sweep of one corner, with V_CAL per trim code at each temperature."""
    temp: np.ndarray      # C
    vbe: np.ndarray       # V
    dvbe: np.ndarray      # V
    lsb: np.ndarray       # V per code

    def mu(self, alpha, code=0):
        charge = alpha * self.dvbe
        return charge / (charge + self.vbe + code * self.lsb)

    def at(self, temp):
        """The sweep interpolated at one temperature."""
        values = [float(np.interp(temp, self.temp, column)) for column in (self.vbe, self.dvbe, self.lsb)]
        return Sweep(np.array([float(temp)]), *(np.array([value]) for value in values))


def load_sweep(path):
    """Sweep from a CSV with temp_c, vbe_v, dvbe_v and either vcal_lsb_v or vcal_slope_v_per_k."""
    path = Path(path)
    table = np.genfromtxt(path, delimiter=",", names=True)
    names = table.dtype.names or ()
    missing = [name for name in ("temp_c", "vbe_v", "dvbe_v") if name not in names]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    if table.size < 2 or not all(np.all(np.isfinite(table[name])) for name in names):
        raise ValueError(f"{path} has fewer than 2 rows or a value that is not a number")
    table = np.sort(table, order="temp_c")
    temp = table["temp_c"]
    if np.any(np.diff(temp) <= 0):
        raise ValueError(f"{path} repeats a temperature")
    if temp[0] > RANGE[0] or temp[-1] < RANGE[1]:
        raise ValueError(f"{path} covers {temp[0]:g} to {temp[-1]:g} C, short of {RANGE[0]:g} to {RANGE[1]:g} C")

    if "vcal_lsb_v" in names:
        lsb = table["vcal_lsb_v"]
    elif "vcal_slope_v_per_k" in names:
        lsb = table["vcal_slope_v_per_k"] * (temp + KELVIN)
    else:
        raise ValueError(f"{path} has neither vcal_lsb_v nor vcal_slope_v_per_k")
    return Sweep(temp, table["vbe_v"], table["dvbe_v"], lsb)


def in_range(sweep):
    return (sweep.temp >= RANGE[0] - 1e-9) & (sweep.temp <= RANGE[1] + 1e-9)


def fit_reading(sweep, alpha):
    """A and B of T = A*mu + B by least squares over the specified range, at code zero."""
    inside = in_range(sweep)
    a, b = np.polyfit(sweep.mu(alpha)[inside], sweep.temp[inside], 1)
    return float(a), float(b)


@dataclass(frozen=True)
class Reading:
    """T = A*mu + B, plus a correction that vanishes at the trim temperature's mu.

    The correction is slope*(mu - mu_t) + curvature*(mu - mu_t)**2 with mu_t = (trim_c - B)/A, so
    the tester's target count for the trim is the same as with the linear reading.
    """
    a: float
    b: float
    alpha: float
    trim_c: float
    slope: float
    curvature: float

    @property
    def trim_mu(self):
        return (self.trim_c - self.b) / self.a

    def linear(self, mu):
        return self.a * np.asarray(mu, dtype=float) + self.b if np.ndim(mu) else self.a * float(mu) + self.b

    def corrected(self, mu):
        offset = (np.asarray(mu, dtype=float) if np.ndim(mu) else float(mu)) - self.trim_mu
        return self.linear(mu) + self.slope * offset + self.curvature * offset * offset


def load_reading(path=READING_FIT):
    """The product's reading, linear and corrected, from the reading fit."""
    path = Path(path)
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except tomllib.TOMLDecodeError as problem:
        raise ValueError(f"{path} is not TOML: {problem}") from None
    names = ("a_c", "b_c", "alpha", "trim_c", "slope_c", "curvature_c")
    try:
        values = [float(table[name]) for name in names]
    except KeyError as missing:
        raise ValueError(f"{path} has no {missing}") from None
    except (TypeError, ValueError):
        raise ValueError(f"{path} has a value that is not a number") from None
    if not all(np.isfinite(values)) or values[0] <= 0:
        raise ValueError(f"{path} has a value that is not finite, or A is not positive")
    return Reading(*values)


def load_fit(path=READING_FIT, with_alpha=False):
    path = Path(path)
    with open(path, "rb") as file:
        table = tomllib.load(file)
    names = ("a_c", "b_c", "alpha") if with_alpha else ("a_c", "b_c")
    try:
        return tuple(float(table[name]) for name in names)
    except KeyError as missing:
        raise ValueError(f"{path} has no {missing}") from None


def load_trimmed(path):
    """Trimmed sweep from a CSV with temp_c, mu and word, one trim word, covering the specified range."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or [field.strip() for field in lines[0].split(",")] != ["temp_c", "mu", "word"]:
        raise ValueError(f"{path}: the header is not temp_c,mu,word")
    if len(lines) < 5:
        raise ValueError(f"{path} has fewer than 4 rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split(",")]
        except ValueError:
            values = []
        if len(values) != 3 or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: line {number} is not 3 finite numbers")
        rows.append(values)
    temp, mu, word = np.array(sorted(rows)).T
    if np.unique(word).size != 1:
        raise ValueError(f"{path} holds more than one trim word")
    if np.any(np.diff(temp) <= 0):
        raise ValueError(f"{path} repeats a temperature")
    if temp[0] > RANGE[0] or temp[-1] < RANGE[1]:
        raise ValueError(f"{path} covers {temp[0]:g} to {temp[-1]:g} C, short of {RANGE[0]:g} to {RANGE[1]:g} C")
    inside = (temp >= RANGE[0] - 1e-9) & (temp <= RANGE[1] + 1e-9)
    return temp[inside], mu[inside]


def fit_curvature(reading, temp, mu):
    """Slope and curvature that cancel the trimmed error about the trim point, and the offset left out.

    The error A*mu + B - T is fitted with c0 + c1*x + c2*x**2, x = mu - mu_t. The offset c0 is the
    nominal part's own trim residual, so it is dropped, and the correction is -c1*x - c2*x**2.
    """
    temp = np.asarray(temp, dtype=float)
    mu = np.asarray(mu, dtype=float)
    offset = mu - reading.trim_mu
    error = reading.linear(mu) - temp
    design = np.column_stack((np.ones_like(offset), offset, offset * offset))
    (c0, c1, c2), _, rank, _ = np.linalg.lstsq(design, error, rcond=None)
    if rank < 3:
        raise ValueError("the trimmed sweep does not span enough distinct readings for a quadratic")
    return float(-c1), float(-c2), float(c0)


# A refit of A and B moves mu_t and the error curve, so the linear command writes the correction as
# zero and says so in this line, which the curvature command replaces with its own.
VOIDED = "# slope_c and curvature_c are zero, because a refit of A and B voids the correction"
CORRECTION = "# slope_c and curvature_c generated by python3 -m leitho.fit curvature"
CORRECTION_KEYS = ("slope_c", "curvature_c")


def correction_lines(note, slope, curvature):
    return [note, f"slope_c = {slope:.6f}", f"curvature_c = {curvature:.6f}"]


def rewrite_correction(path, note, slope, curvature):
    """The reading fit with its correction lines replaced and every other line kept."""
    kept = []
    for line in Path(path).read_text().splitlines():
        key = line.split("=")[0].strip()
        if key in CORRECTION_KEYS or line.startswith((VOIDED, CORRECTION)):
            continue
        kept.append(line)
    return "\n".join(kept + correction_lines(note, slope, curvature)) + "\n"


def linear_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.fit",
                                     epilog="python3 -m leitho.fit curvature SWEEP fits the correction instead")
    parser.add_argument("sweep", help="typical corner's DC temperature sweep (CSV)")
    parser.add_argument("--alpha", type=float, required=True)
    parser.add_argument("--out", type=Path, default=READING_FIT)
    args = parser.parse_args(argv)

    print(f"fitting the reading on {args.sweep} at alpha = {args.alpha}", flush=True)
    try:
        sweep = load_sweep(args.sweep)
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    a, b = fit_reading(sweep, args.alpha)
    inside = in_range(sweep)
    residual = a * sweep.mu(args.alpha)[inside] + b - sweep.temp[inside]
    worst = float(residual[np.argmax(np.abs(residual))])

    lines = [
        f"# generated by python3 -m leitho.fit {args.sweep} --alpha {args.alpha}",
        f"alpha = {args.alpha}",
        f"a_c = {a:.6f}",
        f"b_c = {b:.6f}",
        f"fit_range_c = [{RANGE[0]}, {RANGE[1]}]",
        f"worst_residual_c = {worst:.4f}",
        f"trim_c = {TRIM_TEMP}",
    ]
    lines += correction_lines(VOIDED, 0.0, 0.0)
    args.out.write_text("\n".join(lines) + "\n")
    print(f"a_c = {a:.6f}")
    print(f"b_c = {b:.6f}")
    print(f"worst_residual_c = {worst:.4f}")
    print("slope_c = 0 and curvature_c = 0 until python3 -m leitho.fit curvature is run again")
    print(f"wrote {args.out}")
    return 0


def curvature_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.fit curvature")
    parser.add_argument("sweep", help="typical corner's nominal trimmed sweep with temp_c, mu and word (CSV)")
    parser.add_argument("--fit", type=Path, default=READING_FIT, help="reading fit to correct in place")
    args = parser.parse_args(argv)

    print(f"fitting the correction of {args.fit} on {args.sweep}", flush=True)
    try:
        reading = load_reading(args.fit)
        temp, mu = load_trimmed(args.sweep)
        slope, curvature, offset = fit_curvature(reading, temp, mu)
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    corrected = Reading(reading.a, reading.b, reading.alpha, reading.trim_c, slope, curvature)
    linear_error = reading.linear(mu) - temp
    corrected_error = corrected.corrected(mu) - temp

    print(f"{temp.size} readings from {temp[0]:g} to {temp[-1]:g} C, mu_t = {reading.trim_mu:.6f}")
    print(f"trim_residual_c = {offset:.4f} (dropped)")
    print(f"slope_c = {slope:.6f}")
    print(f"curvature_c = {curvature:.6f}")
    print(f"worst_linear_error_c = {linear_error[np.argmax(np.abs(linear_error))]:.4f}")
    print(f"worst_corrected_error_c = {corrected_error[np.argmax(np.abs(corrected_error))]:.4f}")
    try:
        args.fit.write_text(rewrite_correction(args.fit, f"{CORRECTION} {args.sweep}", slope, curvature))
    except OSError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"wrote {args.fit}")
    return 0


def load_recorded(path, reading):
    """Corner, temperature and mu of every trimmed point of a recorded model_trim CSV.

    mu is recovered from the linear error after trim, which the CSV gives to 0.1 mC.
    """
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = [field.strip() for field in lines[0].split(",")]
    if not {"corner", "temp_c", "error_after_c"} <= set(header):
        raise ValueError(f"{path}: the header has no corner, temp_c or error_after_c")
    corners, temps, errors = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = dict(zip(header, (field.strip() for field in line.split(","))))
        try:
            temps.append(float(fields["temp_c"]))
            errors.append(float(fields["error_after_c"]))
        except (KeyError, ValueError):
            raise ValueError(f"{path}: line {number} has no number for temp_c or error_after_c") from None
        corners.append(fields["corner"])
    temp = np.array(temps)
    error = np.array(errors)
    if not np.all(np.isfinite(error)):
        raise ValueError(f"{path} has an error that is not finite")
    return np.array(corners), temp, (temp + error - reading.b) / reading.a


def minimax_correction(reading, temp, mu, slopes, curvatures):
    """The slope and curvature on the given grids whose worst trimmed error is least."""
    offset = mu - reading.trim_mu
    error = reading.linear(mu) - temp
    best = None
    for slope in slopes:
        for curvature in curvatures:
            worst = float(np.max(np.abs(error + slope * offset + curvature * offset * offset)))
            if best is None or worst < best[0]:
                best = (worst, float(slope), float(curvature))
    return best[1], best[2]


def compare_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.fit compare")
    parser.add_argument("curves", help="recorded trim sweeps, runs/model_trim.csv of make model-curves")
    parser.add_argument("--fit", type=Path, default=READING_FIT)
    args = parser.parse_args(argv)

    print(f"reading {args.curves} with the corrections of {args.fit} and two others", flush=True)
    try:
        reading = load_reading(args.fit)
        corner, temp, mu = load_recorded(args.curves, reading)
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    every_slope, every_curvature, _ = fit_curvature(reading, temp, mu)
    best_slope, best_curvature = minimax_correction(reading, temp, mu, np.linspace(-10, 10, 201),
                                                    np.linspace(-80, 40, 241))
    choices = [("linear", 0.0, 0.0), ("fit", reading.slope, reading.curvature),
               ("every_sweep", every_slope, every_curvature), ("minimax", best_slope, best_curvature)]
    for name, slope, curvature in choices:
        corrected = Reading(reading.a, reading.b, reading.alpha, reading.trim_c, slope, curvature)
        error = corrected.corrected(mu) - temp
        print(f"{name}: slope_c = {slope:.4f}, curvature_c = {curvature:.4f}")
        for place in dict.fromkeys(corner):
            inside = error[corner == place]
            print(f"  {place}: {inside.min():+.4f} to {inside.max():+.4f} C, worst {np.abs(inside).max():.4f} C")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] == "curvature":
        return curvature_main(argv[1:])
    if argv and argv[0] == "compare":
        return compare_main(argv[1:])
    return linear_main(argv)


if __name__ == "__main__":
    sys.exit(main())

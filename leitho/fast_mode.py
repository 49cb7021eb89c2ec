"""Fast-mode reading study"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from leitho import fit, measure
from leitho.kit import ROOT

SOURCES = [ROOT / "model" / "leitho_model.sv", ROOT / "model" / "sinc2_mean.sv", ROOT / "model" / "tb_fast_mode.sv"]
WINDOWS = {"fast": 64, "precise": 256, "long": 8192}
LOW, HIGH, STEP = -40.0, 105.0, 0.25

# a read temperature is printed with three decimals
TEMP_TOLERANCE = 5e-4


def counts_per_unit(clocks):
    """Steps of a sinc2 mean over a record of 2M clocks, per unit of mu: M squared."""
    if clocks < 2 or clocks % 2:
        raise ValueError(f"a sinc2 window needs an even record of at least 2 clocks, not {clocks}")
    return (clocks // 2) ** 2


def grid(low, high, step):
    if step <= 0 or high < low:
        raise ValueError(f"a sweep needs a positive step and high at least low, not {low}, {high}, {step}")
    count = int(round((high - low) / step)) + 1
    if abs(low + (count - 1) * step - high) > TEMP_TOLERANCE:
        raise ValueError(f"{high} C is not a whole number of {step} C steps from {low} C")
    return low + step * np.arange(count)


def parse(log, source="the model log"):
    """Readings of each window as (temp, mu) in the order read, fast and precise checked against their bits."""
    found = {name: [] for name in WINDOWS}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in WINDOWS:
            continue
        label = fields[0]
        values = dict(zip(fields[1::3], fields[3::3]))
        try:
            temp, clocks, mu = float(values["temp_c"]), int(values["clocks"]), float(values["mu"])
        except (KeyError, ValueError):
            raise ValueError(f"unreadable line in {source}: {line[:80]!r}") from None
        if clocks != WINDOWS[label]:
            raise ValueError(f"a {label} reading in {source} has {clocks} clocks, not {WINDOWS[label]}")
        if not (np.isfinite(mu) and 0.0 <= mu <= 1.0):
            raise ValueError(f"a {label} reading in {source} has mu {mu}, outside 0 to 1")

        # the model's sinc2 mean must be the project's sinc2 mean of the same bits
        if label != "long":
            bits = values.get("bits", "")
            if len(bits) != clocks or set(bits) - {"0", "1"}:
                raise ValueError(f"the {label} reading at {temp:.3f} C in {source} does not have {clocks} bits")
            if abs(measure.sinc2_mean([int(bit) for bit in bits]) - mu) > 1e-9:
                raise ValueError(f"the {label} reading at {temp:.3f} C in {source} has mu {mu}, "
                                 "not the sinc2 mean of its bits")
        found[label].append((temp, mu))
    return found


def table(found, temps):
    """Each window's mu at every temperature, in the order of temps; refuses a missing or extra reading."""
    temps = np.asarray(temps, dtype=float)
    means = {}
    for label in WINDOWS:
        readings = found.get(label, [])
        if len(readings) != temps.size:
            raise ValueError(f"{len(readings)} {label} readings for {temps.size} temperatures")
        read = np.array([temp for temp, _ in readings])
        if np.any(np.abs(read - temps) > TEMP_TOLERANCE):
            index = int(np.argmax(np.abs(read - temps)))
            raise ValueError(f"the {label} reading for {temps[index]:.3f} C was taken at {read[index]:.3f} C")
        means[label] = np.array([mu for _, mu in readings])
    return means


def worst(values):
    """Index of the value of largest magnitude, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the worst needs at least one value, every one a number")
    return int(np.argmax(np.abs(values)))


def drop(values):
    """Largest fall of a series below any earlier value, and the index where it falls furthest.

    Over a rising temperature this is the hysteresis that a threshold on the reading needs so
    that it is never released by a higher temperature. A series that never falls gives 0.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a drop needs at least 2 values, every one a number")
    falls = np.maximum.accumulate(values) - values
    index = int(np.argmax(falls))
    return float(falls[index]), index


def figures(means, temps, reading):
    """Resolution, error, departure from the long reading and largest drop of the fast and precise windows."""
    temps = np.asarray(temps, dtype=float)
    long_c = reading.corrected(means["long"])
    found = {"long_error_c": float((long_c - temps)[worst(long_c - temps)])}
    for label in ("fast", "precise"):
        scale = counts_per_unit(WINDOWS[label])
        lsb = reading.a / scale
        mu = means[label]
        value = reading.corrected(mu)
        error = value - temps
        less_long = (mu - means["long"]) * scale
        less_long_c = value - long_c
        fall_counts, fall_index = drop(mu * scale)
        fall_c, _ = drop(value)
        at = worst(error)
        at_long = worst(less_long)
        found.update({
            f"{label}_lsb_c": lsb,
            f"{label}_error_c": float(error[at]),
            f"{label}_error_counts": float(error[at] / lsb),
            f"{label}_error_at_c": float(temps[at]),
            f"{label}_less_long_counts": float(less_long[at_long]),
            f"{label}_less_long_c": float(less_long_c[worst(less_long_c)]),
            f"{label}_less_long_at_c": float(temps[at_long]),
            f"{label}_less_long_rms_counts": float(np.sqrt(np.mean(less_long ** 2))),
            f"{label}_drop_counts": fall_counts,
            f"{label}_drop_c": fall_c,
            f"{label}_drop_at_c": float(temps[fall_index]),
        })
    return found


def compile_bench(build, params):
    """The fast-mode testbench around the model, with a block parameter header."""
    params = Path(params)
    if not params.is_file() or "localparam real" not in params.read_text():
        raise ValueError(f"{params} is not a model parameter header")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ValueError("iverilog and vvp are not on PATH")
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise ValueError(f"missing model sources: {', '.join(missing)}")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(params, build / "model_params.svh")
    image = build / "tb_fast_mode.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-I", str(build), "-o", str(image), *map(str, SOURCES)],
                         capture_output=True, text=True)
    (build / "compile.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"the fast-mode testbench did not compile, see {build / 'compile.log'}")
    return image


def sweep(image, temps, step, jobs):
    """Every window's mu over temps, the sweep split into jobs pieces that run at once."""
    pieces = [piece for piece in np.array_split(np.asarray(temps, dtype=float), jobs) if piece.size]
    runs = []
    for number, piece in enumerate(pieces):
        log_path = Path(image).parent / f"sweep_{number}.log"
        log = open(log_path, "w")
        command = ["vvp", "-n", str(image), f"+low={piece[0]:.4f}", f"+high={piece[-1]:.4f}", f"+step={step:g}"]
        runs.append((subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL),
                     log, log_path))
    found = {name: [] for name in WINDOWS}
    for process, log, log_path in runs:
        process.wait()
        log.close()
        text = log_path.read_text()
        if process.returncode != 0 or "FATAL" in text.upper() or "$finish called" not in text:
            raise ValueError(f"the model run failed, see {log_path}")
        for label, readings in parse(text, log_path).items():
            found[label] += readings
    return table(found, temps)


def write_readings(path, temps, means):
    lines = ["temp_c," + ",".join(f"{label}_mu" for label in WINDOWS)]
    for index, temp in enumerate(temps):
        lines.append(f"{temp:.3f}," + ",".join(f"{means[label][index]:.10f}" for label in WINDOWS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_readings(path):
    """Temperatures and each window's mu from a file that write_readings wrote."""
    path = Path(path)
    columns = ("temp_c",) + tuple(f"{label}_mu" for label in WINDOWS)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != columns:
        raise ValueError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split(",")]
        except ValueError:
            values = []
        if len(values) != len(columns) or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: line {number} is not {len(columns)} numbers")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} has fewer than 2 temperatures")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: the temperatures do not rise")
    if np.any((data[:, 1:] < 0) | (data[:, 1:] > 1)):
        raise ValueError(f"{path} holds a mu outside 0 to 1")
    return data[:, 0], {label: data[:, index + 1] for index, label in enumerate(WINDOWS)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.fast_mode")
    parser.add_argument("params", type=Path, nargs="?", help="model parameter header, such as tests/cases/model_typical.svh")
    parser.add_argument("--readings", type=Path, help="take the readings from a readings.csv of an earlier sweep")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "fast_mode")
    parser.add_argument("--low", type=float, default=LOW)
    parser.add_argument("--high", type=float, default=HIGH)
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once, one core each")
    parser.add_argument("--record", type=Path, help="write the figures here too, headed by --commit")
    parser.add_argument("--commit", help="the commit that the record names")
    args = parser.parse_args(argv)
    if args.record and not args.commit:
        parser.error("--record needs --commit")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if (args.params is None) == (args.readings is None):
        parser.error("give either a parameter header or --readings")

    try:
        reading = fit.load_reading()
        if args.readings:
            print(f"taking the readings from {args.readings}", flush=True)
            temps, means = read_readings(args.readings)
            source = f"--readings {args.readings}"
        else:
            temps = grid(args.low, args.high, args.step)
            print(f"compiling the fast-mode testbench with {args.params}", flush=True)
            image = compile_bench(args.build, args.params)
            print(f"reading {temps[0]:g} to {temps[-1]:g} C in {args.step:g} C steps at word zero, "
                  f"{', '.join(str(clocks) for clocks in WINDOWS.values())} clocks, in {args.jobs} pieces", flush=True)
            means = sweep(image, temps, args.step, args.jobs)
            write_readings(args.build / "readings.csv", temps, means)
            print(f"wrote the readings to {args.build / 'readings.csv'}")
            source = str(args.params)
        found = figures(means, temps, reading)
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    lines = [f"temperatures = {temps.size}",
             f"reading_slope_c = {reading.slope:g}",
             f"reading_curvature_c = {reading.curvature:g}"]
    lines += [f"{name} = {value:.4f}" for name, value in found.items()]
    print("\n".join(lines))
    if args.record:
        step = float(np.median(np.diff(temps)))
        head = (f"# python3 -m leitho.fast_mode {source} of commit {args.commit}, "
                f"{temps[0]:g} to {temps[-1]:g} C in {step:g} C steps, trim word zero")
        args.record.write_text(head + "\n" + "\n".join(lines) + "\n")
        print(f"wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

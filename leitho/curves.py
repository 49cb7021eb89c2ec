"""Recorded curves"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from leitho import measure

RUN = re.compile(r"^(?P<corner>\w+?)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
HEADER = re.compile(r"^# (make [\w-]+) of commit ([0-9a-f]{7,40})$")

TRIM_BENCH = "model_trim"
TRIM_RUN_COLUMNS = ("temp_c", "error_before_c", "error_after_c", "error_after_corrected_c")
TRIM_COLUMNS = ("corner", "sample", "temp_c", "error_before_c", "error_after_c", "error_after_corrected_c", "word")
TRIM_ERRORS = ("error_before_c", "error_after_c", "error_after_corrected_c")

LOOP_BENCH = "ota1_ac"
LOOP_SETUPS = ("phi1", "phi2")
LOOP_COLUMNS = ("corner", "setup", "frequency_hz", "magnitude_db", "phase_deg")


def run_folders(out, bench, corners, samples):
    """Run folders of one bench by corner and sample, sample 0 being the run without mismatch.

    Every corner must have samples 1 to N when N is given. The run without mismatch is taken
    where signoff made one, and is required when no samples are asked for.
    """
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise ValueError(f"{base} does not exist, so {bench} has not run under {out}")
    found = {}
    for folder in sorted(base.iterdir()):
        match = RUN.match(folder.name)
        if folder.is_dir() and match:
            found[(match.group("corner"), int(match.group("sample") or 0))] = folder

    runs = []
    for corner in corners:
        wanted = range(1, samples + 1) if samples else [0]
        missing = [sample for sample in wanted if (corner, sample) not in found]
        if missing:
            names = ", ".join(f"{corner}_sample_{sample}" if sample else corner for sample in missing[:3])
            raise ValueError(f"{base} has no run {names}" + (" and more" if len(missing) > 3 else ""))
        taken = ([0] if (corner, 0) in found else []) + [sample for sample in wanted if sample]
        runs += [(corner, sample, found[(corner, sample)]) for sample in taken]
    return runs


def read_csv(path, columns):
    """Rows of a CSV file with exactly the given header, every field a number."""
    path = Path(path)
    lines = path.read_text().splitlines()
    rows = list(csv.reader(line for line in lines if line.strip()))
    if not rows or tuple(field.strip() for field in rows[0]) != tuple(columns):
        raise ValueError(f"{path}: the header is not {','.join(columns)}")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a field that is not a number: {','.join(row)}") from None
        if len(values) != len(columns) or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: line {number} is not {len(columns)} finite numbers")
        data.append(values)
    if not data:
        raise ValueError(f"{path} holds no data line")
    return np.array(data).T


def log_figure(log, name):
    """A figure that a bench printed exactly once as 'name = number'."""
    values = []
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise ValueError(f"{log} prints {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise ValueError(f"{log}: {name} = {values[0]} is not a number") from None


def bench_log(folder):
    for name in ("command.log", "run.log"):
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    raise ValueError(f"{folder} holds no command.log or run.log")


def trim_run(folder):
    """Temperature sweep, errors before trim, after it and after it with the corrected reading, and the trim word."""
    temp, before, after, corrected = read_csv(Path(folder) / "model_trim.csv", TRIM_RUN_COLUMNS)
    word = log_figure(bench_log(folder), "signed_word")
    if word != round(word) or not -127 <= word <= 127:
        raise ValueError(f"{folder}: the signed trim word {word:g} is not an integer from -127 to 127")
    return temp, before, after, corrected, int(word)


def collect_trim(out, corners, samples):
    rows = []
    for corner, sample, folder in run_folders(out, TRIM_BENCH, corners, samples):
        temp, before, after, corrected, word = trim_run(folder)
        for point in range(temp.size):
            rows.append((corner, sample, temp[point], before[point], after[point], corrected[point], word))
    return rows


def thin(frequency, most_per_decade):
    """Indices of a log-spaced sweep that keep at most the given points a decade, both ends kept."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("a sweep needs at least 2 positive, rising frequencies")
    step = 1.0 / most_per_decade
    kept = [0]
    for index in range(1, frequency.size - 1):
        if np.log10(frequency[index] / frequency[kept[-1]]) >= step * (1 - 1e-9):
            kept.append(index)

    # drop the point before the last where the two are closer than a step
    if len(kept) > 1 and np.log10(frequency[-1] / frequency[kept[-1]]) < step * (1 - 1e-9):
        kept.pop()
    kept.append(frequency.size - 1)
    return np.array(kept)


def loop_curve(path):
    """Frequency, magnitude in dB and phase in degrees, unwrapped from the lowest frequency."""
    frequency, real, imaginary = measure.read_columns(path, 3)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: the frequencies do not rise")
    gain = real + 1j * imaginary
    if np.any(gain == 0):
        raise ValueError(f"{path}: the loop gain is zero at some frequency")
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def collect_loop(out, corners, most_per_decade=40):
    rows = []
    for corner, _, folder in run_folders(out, LOOP_BENCH, corners, 0):
        for setup in LOOP_SETUPS:
            frequency, magnitude, phase = loop_curve(folder / f"loopgain_{setup}.txt")
            for index in thin(frequency, most_per_decade):
                rows.append((corner, setup, frequency[index], magnitude[index], phase[index]))
    return rows


def write_rows(path, title, commit, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# {title} of commit {commit}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{field:.6g}" if isinstance(field, float) else field for field in row])


def read_recorded(path, columns, names):
    """Run line and rows of a recorded CSV, with the named columns kept as text."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    match = HEADER.match(lines[0].strip()) if lines else None
    if not match:
        raise ValueError(f"{path}: the first line is not '# make TARGET of commit HASH'")
    table = list(csv.reader(line for line in lines[1:] if line.strip()))
    if not table or tuple(field.strip() for field in table[0]) != tuple(columns):
        raise ValueError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for number, row in enumerate(table[1:], start=3):
        if len(row) != len(columns):
            raise ValueError(f"{path}: line {number} has {len(row)} fields, not {len(columns)}")
        record = {}
        for column, field in zip(columns, row):
            if column in names:
                if not field.strip():
                    raise ValueError(f"{path}: line {number} has an empty {column}")
                record[column] = field.strip()
                continue
            try:
                record[column] = float(field)
            except ValueError:
                raise ValueError(f"{path}: line {number}, {column} = {field!r} is not a number") from None
            if not np.isfinite(record[column]):
                raise ValueError(f"{path}: line {number}, {column} is not finite")
        rows.append(record)
    if not rows:
        raise ValueError(f"{path} holds no data line")
    return f"`{match.group(1)}` of commit {match.group(2)}", rows


def trim_curves(path):
    """Run line and sweeps of runs/model_trim.csv, by corner and sample in temperature order."""
    run, rows = read_recorded(path, TRIM_COLUMNS, ("corner",))
    curves = {}
    for row in rows:
        if row["sample"] != round(row["sample"]) or row["sample"] < 0:
            raise ValueError(f"{path}: sample {row['sample']:g} is not a whole number")
        curves.setdefault((row["corner"], int(row["sample"])), []).append(row)
    sweeps = {}
    for key, points in curves.items():
        points.sort(key=lambda point: point["temp_c"])
        temps = [point["temp_c"] for point in points]
        if len(set(temps)) != len(temps) or len(temps) < 2:
            raise ValueError(f"{path}: {key[0]} sample {key[1]} needs 2 or more distinct temperatures")
        if len({point["word"] for point in points}) != 1:
            raise ValueError(f"{path}: {key[0]} sample {key[1]} has more than one trim word")
        sweeps[key] = {"temp_c": np.array(temps), "word": int(points[0]["word"])}
        sweeps[key].update({name: np.array([point[name] for point in points]) for name in TRIM_ERRORS})
    return run, sweeps


def worst(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def trim_summary(sweeps, corners):
    """Worst error before trim, after it and after it corrected at each corner, over its samples, and the sample count."""
    summary = {}
    for corner in corners:
        chosen = [sweep for (name, _), sweep in sweeps.items() if name == corner]
        if not chosen:
            raise ValueError(f"the trim curves have no run at {corner}")
        summary[corner] = {"runs": len(chosen)}
        summary[corner].update({name: worst(np.concatenate([sweep[name] for sweep in chosen])) for name in TRIM_ERRORS})
    return summary


def loop_curves(path):
    """Run line and curves of runs/ota1_loopgain.csv, by corner and setup."""
    run, rows = read_recorded(path, LOOP_COLUMNS, ("corner", "setup"))
    curves = {}
    for row in rows:
        if row["setup"] not in LOOP_SETUPS:
            raise ValueError(f"{path}: setup {row['setup']} is not one of {', '.join(LOOP_SETUPS)}")
        curves.setdefault((row["corner"], row["setup"]), []).append(row)
    result = {}
    for key, points in curves.items():
        frequency = np.array([point["frequency_hz"] for point in points])
        if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ValueError(f"{path}: {key[0]} {key[1]} needs 2 or more positive, rising frequencies")
        result[key] = {
            "frequency_hz": frequency,
            "magnitude_db": np.array([point["magnitude_db"] for point in points]),
            "phase_deg": np.array([point["phase_deg"] for point in points]),
        }
    return run, result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.curves")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("trim", "collect model_trim runs"), ("loopgain", "collect ota1_ac loop gains")):
        command = commands.add_parser(name, help=text)
        command.add_argument("out", type=Path, help="the --out folder of the signoff sim")
        command.add_argument("csv", type=Path, help="the recorded CSV to write")
        command.add_argument("--commit", required=True)
        command.add_argument("--corners", required=True, help="comma-separated corner names")
        if name == "trim":
            command.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if args.command == "trim":
            print(f"collecting {TRIM_BENCH} runs of {len(corners)} corners and {args.samples} samples")
            rows = collect_trim(args.out, corners, args.samples)
            write_rows(args.csv, "make model-curves", args.commit, TRIM_COLUMNS, rows)
        else:
            print(f"collecting {LOOP_BENCH} loop gains of {len(corners)} corners")
            rows = collect_loop(args.out, corners)
            write_rows(args.csv, "make loopgain", args.commit, LOOP_COLUMNS, rows)
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"wrote {len(rows)} points to {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Recorded study tables"""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("mu", "error_c", "idd_ua")
LINE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def read_figures(log, names=FIGURES):
    """The figures a bench printed as 'name = number', each exactly once."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{log} prints {match.group(1)} twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{log} prints no {', '.join(missing)}")
    return found


def sample_rows(folder, bench="sensor", corner="typical"):
    """Figures of each mismatch sample of one bench and corner, in seed order."""
    base = Path(folder) / "spec" / bench
    runs = sorted(base.glob(f"{corner}_sample_*"), key=lambda path: int(SAMPLE.search(path.name).group(1)))
    if not runs:
        raise ValueError(f"{base} holds no sample of {corner}")
    return [(int(SAMPLE.search(run.name).group(1)), read_figures(run / "command.log")) for run in runs]


def table(rows):
    lines = ["| seed | mu | error before trim (C) | supply current (uA) |", "|---|---|---|---|"]
    for seed, figures in rows:
        lines.append(f"| {seed} | {figures['mu']:.6f} | {figures['error_c']:+.3f} | {figures['idd_ua']:.2f} |")
    errors = [figures["error_c"] for _, figures in rows]
    spread = statistics.stdev(errors) if len(errors) > 1 else float("nan")
    lines += ["", f"error before trim: mean {statistics.fmean(errors):+.3f} C, sigma {spread:.3f} C, "
              f"from {min(errors):+.3f} to {max(errors):+.3f} C over {len(errors)} seeds"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.runs")
    parser.add_argument("folder", type=Path, help="the --out folder of a signoff sim with samples")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args(argv)
    try:
        print(table(sample_rows(args.folder, corner=args.corner)), end="")
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

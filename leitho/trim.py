"""Production trim on the model"""

import argparse
import subprocess
import sys
from pathlib import Path

from leitho import fit, model_run

RANGE = (-40.0, 105.0)


def parse_temp(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"TEMP must be a temperature in C, not {text!r}") from None
    if not RANGE[0] <= value <= RANGE[1]:
        raise ValueError(f"TEMP must lie from {RANGE[0]:g} to {RANGE[1]:g} C, not {text}")
    return value


def parse_target(text):
    if not text.strip().isdigit():
        raise ValueError(f"TARGET must be a whole number from 0 to {model_run.FULL_COUNT}, not {text!r}")
    value = int(text)
    if value > model_run.FULL_COUNT:
        raise ValueError(f"TARGET must be a whole number from 0 to {model_run.FULL_COUNT}, not {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.trim")
    parser.add_argument("--check", action="store_true", help="check TEMP and TARGET only")
    parser.add_argument("--model", type=Path, help="compiled model testbench (tb_model.vvp)")
    parser.add_argument("temp")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        temp = parse_temp(args.temp)
        target = parse_target(args.target)
    except ValueError as problem:
        print(f"make trim: {problem}", file=sys.stderr)
        return 2
    a, b = fit.load_fit()
    print(f"trimming at {temp:g} C toward count {target} (the reading fit puts {temp:g} C at "
          f"{model_run.target_code(temp, a, b)})", flush=True)
    if args.check:
        return 0
    if args.model is None or not args.model.exists():
        print(f"make trim: the compiled model {args.model} is missing", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(args.model), f"+target={target}", f"+trim_temp={temp}", "+count"],
                         capture_output=True, text=True)
    (args.model.parent / "make_trim.log").write_text(run.stdout + run.stderr)
    word, count = None, None
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["trim"]:
            word = int(dict(zip(fields[1::3], fields[3::3]))["word"])
        elif fields[:1] == ["count"]:
            count = int(dict(zip(fields[1::3], fields[3::3]))["count"])
    if run.returncode != 0 or word is None or count is None:
        print(f"make trim: the model run failed, see {args.model.parent / 'make_trim.log'}", file=sys.stderr)
        return 1
    print(f"trim word = {word} (0x{word:02x}, signed {model_run.signed_word(word)})")
    print(f"count = {count} of target {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

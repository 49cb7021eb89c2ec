"""Readings through the sensor logic on the model"""

import argparse
import subprocess
import sys
from pathlib import Path

from leitho import fit, model_run
from leitho.trim import parse_temp
from leitho.kit import ROOT

MODES = ("precise", "fast")
SOURCES = [ROOT / "rtl" / name for name in ("sensor_logic.sv", "trim_controller.sv", "temp_reader.sv")]
SOURCES += [ROOT / "model" / "leitho_model.sv", ROOT / "model" / "tb_read.sv"]


def parse_mode(text):
    if text not in MODES:
        raise ValueError(f"MODE must be precise or fast, not {text!r}")
    return text


def parse(log):
    """The trim word and the read lines of tb_read's log."""
    word, reads = None, []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] not in (["trim"], ["read"]):
            continue
        values = dict(zip(fields[1::3], fields[3::3]))
        try:
            if fields[0] == "trim":
                word = int(values["word"])
            else:
                reads.append((values["mode"], int(values["word"]), int(values["hot"])))
        except (KeyError, ValueError):
            raise ValueError(f"unreadable line in the model log: {line!r}") from None
    if word is None or not reads:
        raise ValueError("the model log has no trim word or no reading")
    return word, reads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.read")
    parser.add_argument("--check", action="store_true", help="check TEMP and MODE only")
    parser.add_argument("--params", type=Path, help="model_params.svh of the typical corner's block simulations")
    parser.add_argument("temp")
    parser.add_argument("mode")
    args = parser.parse_args(argv)
    try:
        temp = parse_temp(args.temp)
        mode = parse_mode(args.mode)
    except ValueError as problem:
        print(f"make read: {problem}", file=sys.stderr)
        return 2
    if args.check:
        return 0
    if args.params is None or not args.params.is_file():
        print(f"make read: the block parameters {args.params} are missing", file=sys.stderr)
        return 1

    reading = fit.load_reading()
    target = model_run.target_code(model_run.TRIM_TEMP, reading.a, reading.b)
    folder = args.params.parent
    image = folder / "tb_read.vvp"
    print(f"trimming the model at {model_run.TRIM_TEMP:g} C toward count {target}, then reading {mode} at {temp:g} C",
          flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_read", "-I", str(folder), "-I", str(ROOT / "rtl"),
                               "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    (folder / "tb_read_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(f"make read: the reader did not compile, see {folder / 'tb_read_compile.log'}", file=sys.stderr)
        return 1
    plusargs = [f"+target={target}", f"+temp={temp}"] + (["+fast"] if mode == "fast" else [])
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "make_read.log").write_text(log)
    try:
        if run.returncode != 0 or "$finish called" not in log:
            raise ValueError("the model run did not finish")
        word, reads = parse(log)
    except ValueError as problem:
        print(f"make read: {problem}, see {folder / 'make_read.log'}", file=sys.stderr)
        return 1
    print(f"trim word = {word} (signed {model_run.signed_word(word)})")
    for read_mode, value, hot in reads:
        print(f"{read_mode} word = {value} ({value / 16:.4f} C), hot = {hot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

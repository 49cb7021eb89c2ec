# Temperature reader logic bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import fit, model_run, reader_check, reader_fit  # noqa: E402

RTL = [ROOT / "rtl" / name for name in ("sensor_logic.sv", "trim_controller.sv", "temp_reader.sv")]
HEADER = ROOT / "rtl" / "reading_fit.svh"
TESTBENCH = ROOT / "rtl" / "tb"

# The reader runs on the real-number model with the typical corner's block parameters.
MODEL = ROOT / "model" / "leitho_model.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_typical.svh"

# model temperatures of the cases read at a fixed die temperature
HELD = {"precise -40": -40.0, "precise 27": 27.0, "precise 105": 105.0,
        "fast -40": -40.0, "fast 27": 27.0, "fast 105": 105.0}
CHATTER_CASE = "fast at threshold, hysteresis 0"


def stop(message):
    print(f"read_logic: {message}", flush=True)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if not path:
        stop(f"{name} is not on PATH; Icarus Verilog 12 or newer is needed")
    return path


def run_bench(work, name, top, sources, plusargs=()):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for source in sources:
        if not source.is_file():
            stop(f"{source} is missing")
    print(f"compiling the {name} bench", flush=True)
    image = work / f"{name}.vvp"
    command = [iverilog, "-g2012", "-s", top, "-o", str(image), "-I", str(ROOT / "rtl"), "-I", str(work)]
    compiled = subprocess.run(command + [str(s) for s in sources if s.suffix == ".sv"], capture_output=True, text=True)
    (work / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, end="")
        stop(f"the {name} bench did not compile")
    print(f"running the {name} bench", flush=True)
    try:
        run = subprocess.run([vvp, "-n", str(image), *plusargs], capture_output=True, text=True, cwd=work, timeout=900)
    except subprocess.TimeoutExpired:
        stop(f"the {name} bench ran past 900 s")
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0 or "$finish called" not in log:
        print(log[-2000:], end="")
        stop(f"the {name} bench exited with status {run.returncode} and no $finish")
    return run.stdout


def figure(log, name):
    lines = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(lines) != 1:
        stop(f"the bench printed {len(lines)} '{name} = N' lines in place of one")
    return int(lines[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "read_logic")
    work.mkdir(parents=True, exist_ok=True)
    version = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"using {version[0] if version else 'iverilog'}", flush=True)

    # the coefficients must be those of the reading fit
    try:
        reading = fit.load_reading()
        found = reader_fit.coefficients(reading)
    except (OSError, ValueError) as problem:
        stop(f"cannot take the reader's coefficients from the reading fit: {problem}")
    if not HEADER.is_file() or HEADER.read_text().splitlines()[1:] != reader_fit.header(found, "").splitlines()[1:]:
        stop(f"{HEADER.relative_to(ROOT)} is not what python3 -m leitho.reader_fit writes from the reading fit")
    target = model_run.target_code(model_run.TRIM_TEMP, reading.a, reading.b)
    print(f"reading fit: A {reading.a} C, B {reading.b} C, slope {reading.slope} C, curvature {reading.curvature} C; "
          f"trim target {target}", flush=True)

    shutil.copyfile(MODEL_PARAMS, work / "model_params.svh")
    log = run_bench(work, "read", "temp_reader_tb", RTL + [MODEL, TESTBENCH / "temp_reader_tb.sv"],
                    [f"+trim_target={target}"])
    print("\n".join(line for line in log.splitlines() if not line.startswith("word ")), flush=True)
    bench_failures = figure(log, "bench_failures")

    # check every word against the project's reading of the same bits
    try:
        records = [reader_check.parse_word(line) for line in log.splitlines() if line.startswith("word ")]
        restarts = [int(value) for value in re.findall(r"^reset clock = (\d+)$", log, re.MULTILINE)]
    except ValueError as problem:
        stop(str(problem))
    print(f"checking {len(records)} words", flush=True)
    problems = []
    for record in records:
        problems += reader_check.word_problems(record, reading)
    problems += reader_check.flag_problems(records, found.hysteresis_min, restarts)
    problems += reader_check.cadence_problems(records)
    missing = sorted(set(reader_check.KNOWN_COUNTS) - {record.case for record in records})
    missing += sorted(set(HELD) - {record.case for record in records})
    problems += [f"no word of the case {case}" for case in missing]
    chatter = [record for record in records if record.case == CHATTER_CASE]
    changes = reader_check.flag_changes(chatter)
    if not chatter or changes > 1:
        problems.append(f"{CHATTER_CASE}: the flag changed {changes} times in {len(chatter)} words")
    for problem in problems[:30]:
        print(f"FAIL: {problem}")

    # report the model's error in each mode at the held temperatures
    for mode in ("precise", "fast"):
        errors = [record.word / reader_fit.WORD_STEP - HELD[record.case] for record in records
                  if record.case in HELD and record.mode == mode and record.case.startswith(mode)]
        if errors:
            print(f"{mode}_model_error_c = {model_run.worst(errors):.4f}")
    for name, case in (("fast_set_c", "fast ramp up"), ("fast_clear_c", "fast ramp down")):
        switched = [record for before, record in zip(records, records[1:])
                    if record.case == case and before.case == case and before.hot != record.hot]
        if switched:
            print(f"{name} = {switched[0].temp:.2f}")
    print(f"chatter_flag_changes = {changes}")
    print(f"words_checked = {len(records)}")
    print(f"failures = {bench_failures + len(problems)}")

    reset_log = run_bench(work, "reset", "sensor_logic_reset_tb", RTL + [TESTBENCH / "sensor_logic_reset_tb.sv"])
    print(reset_log, end="", flush=True)
    figure(reset_log, "unknown_outputs")


if __name__ == "__main__":
    main()

# Trim controller logic bench

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_controller.sv"
TESTBENCH = ROOT / "rtl" / "tb"
READING_FIT = ROOT / "leitho" / "reading_fit.toml"

# The search runs on the real-number model with the typical corner's block parameters.
MODEL = ROOT / "model" / "leitho_model.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_typical.svh"

BENCHES = [
    ("search", "trim_controller_tb", [RTL, MODEL, MODEL_PARAMS, TESTBENCH / "trim_controller_tb.sv"], "failures"),
    ("reset", "trim_controller_reset_tb", [RTL, TESTBENCH / "trim_controller_reset_tb.sv"], "unknown_outputs"),
]


def stop(message):
    print(f"trim_logic: {message}", flush=True)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if not path:
        stop(f"{name} is not on PATH; Icarus Verilog 12 or newer is needed")
    return path


def reading_line():
    """A and B of the product's reading fit, for the tester's target codes."""
    try:
        fit = tomllib.loads(READING_FIT.read_text())
        return float(fit["a_c"]), float(fit["b_c"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as problem:
        stop(f"cannot read a_c and b_c from {READING_FIT}: {problem}")


def main():
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "trim_logic")
    work.mkdir(parents=True, exist_ok=True)
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"using {version[0] if version else iverilog}", flush=True)
    print(f"model: {MODEL.relative_to(ROOT)}", flush=True)
    a_c, b_c = reading_line()
    print(f"targets from the reading fit: A {a_c} C, B {b_c} C", flush=True)

    for name, top, sources, figure in BENCHES:
        for source in sources:
            if not source.is_file():
                stop(f"{source} is missing")

        # compile the bench
        print(f"compiling the {name} bench", flush=True)
        image = work / f"{name}.vvp"
        command = [iverilog, "-g2012", "-s", top, "-o", str(image)]
        if name == "search":
            shutil.copyfile(MODEL_PARAMS, work / "model_params.svh")
            command += [f"-P{top}.READING_A={a_c!r}", f"-P{top}.READING_B={b_c!r}", "-I", str(work)]
        compiled = subprocess.run(command + [str(s) for s in sources if s.suffix == ".sv"], capture_output=True, text=True)
        (work / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            print(compiled.stdout + compiled.stderr, end="")
            stop(f"the {name} bench did not compile")

        # run it and pass its lines on
        print(f"running the {name} bench", flush=True)
        run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=work, timeout=600)
        log = run.stdout + run.stderr
        (work / f"{name}.log").write_text(log)
        print(log, end="", flush=True)
        if run.returncode != 0:
            stop(f"the {name} bench exited with status {run.returncode}")

        # require exactly one figure line
        lines = re.findall(rf"^{figure} = (\d+)$", run.stdout, re.MULTILINE)
        if len(lines) != 1:
            stop(f"the {name} bench printed {len(lines)} '{figure} = N' lines in place of one")


if __name__ == "__main__":
    main()

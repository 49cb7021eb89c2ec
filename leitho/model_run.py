"""Model runs in Icarus Verilog"""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from leitho import blocks, model_params
from leitho.kit import ROOT

SOURCES = [ROOT / "model" / "leitho_model.sv", ROOT / "model" / "sinc2_mean.sv",
           ROOT / "rtl" / "trim_controller.sv", ROOT / "model" / "tb_model.sv"]
TRIM_TEMP = 30.0
FULL_COUNT = 8192


@dataclass(frozen=True)
class Reading:
    label: str
    temp: float
    word: int
    mu: float
    bits: str


def target_code(temp, a, b):
    """The tester's target count for a known temperature."""
    return round(FULL_COUNT * (temp - b) / a)


def signed_word(word):
    """Trim word as a signed code: bit 7 is the sign, and a set sign is negative V_CAL."""
    magnitude = word & 0x7F
    return -magnitude if word & 0x80 else magnitude


def code_margin(word):
    return 127 - (word & 0x7F)


def prepare(folder, header, netlist, vdd, corner_temp, name, note, report=print):
    """Block simulations, their fit, and a compiled model in folder/name."""
    folder = Path(folder)
    found = blocks.simulate(folder, header, netlist, vdd, corner_temp, name=name, report=report)
    params, residuals = model_params.fit(found)
    report("fit residuals: " + ", ".join(f"{key} {value * 1e6:.2f} uV" for key, value in residuals.items()))
    build = folder / name
    build.mkdir(exist_ok=True)
    (build / "model_params.svh").write_text(model_params.header(params, note))
    return compile_model(build), params


def compile_model(build):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ValueError("iverilog and vvp are not on PATH")
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise ValueError(f"missing model sources: {', '.join(missing)}")
    image = Path(build) / "tb_model.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-I", str(build), "-o", str(image), *map(str, SOURCES)],
                         capture_output=True, text=True)
    (Path(build) / "compile.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"the model did not compile, see {Path(build) / 'compile.log'}")
    return image


def simulate(image, plusargs, log_name):
    """Run the compiled testbench; returns the trim line's word (or None) and the readings."""
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log = run.stdout + run.stderr
    log_path = Path(image).parent / log_name
    log_path.write_text(log)
    if run.returncode != 0 or "FATAL" in log.upper() or "$finish called" not in log:
        raise ValueError(f"the model run failed, see {log_path}")
    return parse(log, log_path)


def parse(log, source="the model log"):
    word = None
    readings = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("trim", "reading", "after", "before"):
            continue
        values = dict(zip(fields[1::3], fields[3::3]))
        try:
            if fields[0] == "trim":
                word = int(values["word"])
            else:
                readings.append(Reading(fields[0], float(values["temp_c"]), int(values["word"]),
                                        float(values["mu"]), values["bits"]))
        except (KeyError, ValueError):
            raise ValueError(f"unreadable line in {source}: {line!r}") from None
    return word, readings


def worst(values):
    """The value of largest magnitude, with its sign; the first one on a tie."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best

"""SKY130 kit and ngspice runner"""

import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "leitho.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

LOG_ERRORS = re.compile(r"\berror\b|Transient op|Simulation interrupted", re.IGNORECASE)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set; point it at the folder that holds sky130A")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SystemExit(f"PDK_ROOT={root} has no sky130A/libs.tech/combined")
    return Path(root)


def corners(limits=LIMITS):
    with open(limits, "rb") as file:
        table = tomllib.load(file)
    found = {}
    for entry in table.get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "nom"), entry.get("cap", "nom"))
        found[corner.name] = corner
    if not found:
        raise ValueError(f"{limits} lists no corners")
    return found


def _number(value):
    return f"{value:g}"


def header(corner, seed=1):
    """Deck header for one corner, in the form that signoff writes."""
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    continuous = combined / "continuous"
    rescap_res = "typical" if corner.res == "nom" else corner.res
    rescap_cap = "typical" if corner.cap == "nom" else corner.cap
    rescap = combined / "rescap" / f"res_{rescap_res}__cap_{rescap_cap}"

    title = f"* run at {corner.process}, {_number(corner.vdd)} V, {_number(corner.temp)} C"
    if corner.res != "nom" or corner.cap != "nom":
        title += f", res {corner.res}, cap {corner.cap}"
    lines = [
        title,
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{corner.process}.spice",
        f".include {continuous}/parameters_res_{corner.res}.spice",
        f".include {continuous}/parameters_cap_{corner.cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{corner.process}.spice",
        f".include {combined}/corners/{corner.process}/specialized_cells.spice",
        f".include {rescap}.spice",
        f".include {rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {_number(corner.temp)}",
        f".param vdd={_number(corner.vdd)}",
    ]
    return "\n".join(lines) + "\n"


def with_mismatch(header_text, seed):
    """A signoff header with the kit's mismatch switched on and drawn from one given seed."""
    lines = header_text.splitlines()
    switches = [k for k, line in enumerate(lines) if line.replace(" ", "").startswith(".paramMC_MM_SWITCH=")]
    seeds = [k for k, line in enumerate(lines) if line.split()[:1] == [".option"] and "seed=" in line]
    if len(switches) != 1 or len(seeds) != 1:
        raise ValueError("the header needs exactly one MC_MM_SWITCH line and one seed option")
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    lines[seeds[0]] = f".option seed={int(seed)}"
    return "\n".join(lines) + "\n"


def seeded_header(header, folder):
    """The header with the mismatch drawn by LEITHO_SEED, written into folder, or the header as it
    is when no seed is given; returns its path and the seed."""
    seed = os.environ.get("LEITHO_SEED")
    if not seed:
        return Path(header), None
    try:
        seeded = with_mismatch(Path(header).read_text(), int(seed))
    except ValueError as problem:
        raise ValueError(f"LEITHO_SEED={seed}: {problem}") from None
    path = Path(folder) / "header_seeded.spice"
    path.write_text(seeded)
    return path, int(seed)


class SimulationError(RuntimeError):
    pass


def run_ngspice(folder, deck="run.sp"):
    """Run one deck in batch mode in its folder and return the log text."""
    folder = Path(folder)
    if not (folder / deck).is_file():
        raise SimulationError(f"{folder / deck} does not exist")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # keep the log beside the deck so that a failure can be read afterwards
    log_path = folder / (Path(deck).stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log = log_path.read_text(errors="replace")

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {folder / deck}; see {log_path}")
    bad = [line for line in log.splitlines() if LOG_ERRORS.search(line)]
    if bad:
        raise SimulationError(f"ngspice reported a problem in {folder / deck}: {bad[0].strip()}; see {log_path}")
    return log


def signoff_env(bench, name):
    """A variable that signoff sets for a command bench; the bench stops without it."""
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{bench}: {name} is not set; run this bench through signoff")
    return value

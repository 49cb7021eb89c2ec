# Core loading by the sampling capacitors, model against transistors

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from leitho import kit, measure, model_run  # noqa: E402
import sensor  # noqa: E402

CLOCKS = 12
FIRST = 2             # skip the clock after the reset, whose plates start from the reset's levels
EARLY = 3e-9          # read each phase this long before it ends
PROBES = ("xdut.ve1", "xdut.ve8")


def env(name):
    return kit.signoff_env("core_loading", name)


def sampled(clock_nodes):
    """dVBE that C_PTAT takes in each PTAT clock, and VBE that Cu takes in each VBE clock.

    clock_nodes maps a clock to (bs, ve1 at the end of phi1, ve8 at the end of phi1, ve1 at the end
    of phi2). With CHOP low, C_PTAT leaves ve8 at the end of phi1 and lands on ve1 at the end of
    phi2, and Cu leaves ve1 at the end of phi1.
    """
    ptat, vbe = {}, {}
    for clock, (bs, ve1_phi1, ve8_phi1, ve1_phi2) in clock_nodes.items():
        if clock < FIRST:
            continue
        if bs:
            vbe[clock] = ve1_phi1
        else:
            ptat[clock] = ve1_phi2 - ve8_phi1
    return ptat, vbe


def transistor_nodes(t, bs, ve1, ve8, vdd):
    nodes = {}
    for clock in range(1, CLOCKS + 1):
        end1 = (clock + 0.5) * sensor.PERIOD - EARLY
        end2 = (clock + 1.0) * sensor.PERIOD - EARLY
        if end2 > t[-1]:
            raise ValueError(f"the trace stops before clock {clock} ends")
        decision = int(np.interp((clock + 0.75) * sensor.PERIOD, t, bs) > vdd / 2)
        nodes[clock] = (decision, float(np.interp(end1, t, ve1)), float(np.interp(end1, t, ve8)),
                        float(np.interp(end2, t, ve1)))
    return nodes


def model_nodes(log):
    """The model's node trace: its end-of-phase values of ve1 and ve8."""
    phases = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "node":
            continue
        values = dict(zip(fields[1::3], fields[3::3]))
        try:
            phases[(int(values["clock"]), int(values["phase"]))] = (int(values["bs"]), float(values["ve1"]),
                                                                    float(values["ve8"]))
        except (KeyError, ValueError):
            raise ValueError(f"unreadable node line {line!r}") from None
    nodes = {}
    for clock in range(1, CLOCKS + 1):
        if (clock, 1) not in phases or (clock, 2) not in phases:
            raise ValueError(f"the model's trace has no clock {clock}")
        bs, ve1_phi1, ve8_phi1 = phases[(clock, 1)]
        nodes[clock] = (bs, ve1_phi1, ve8_phi1, phases[(clock, 2)][1])
    return nodes


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = Path(env("SIGNOFF_DIR"))
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")

    print(f"tracing the model's core nodes for {CLOCKS} clocks at {corner}")
    try:
        image, _ = model_run.prepare(folder, header, netlist, vdd, temp, "blocks",
                                     f"written by benches/core_loading.py from the block simulations of {corner}")
        run = subprocess.run(["vvp", "-n", str(image), f"+nodes={CLOCKS}", f"+temp={temp}"],
                             capture_output=True, text=True)
        (folder / "model_nodes.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ValueError(f"the model run failed, see {folder / 'model_nodes.log'}")
        model = model_nodes(run.stdout)
    except ValueError as problem:
        sys.exit(f"core_loading: {problem}")

    print(f"running the sensor on transistors for {CLOCKS} clocks")
    (folder / "loading.sp").write_text(sensor.deck(header, netlist, vdd, CLOCKS, PROBES, "loading"))
    run = subprocess.run(["ngspice", "-b", "loading.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "loading.log").write_text(log)
    if run.returncode != 0 or "Error" in log or "Transient op" in log:
        sys.exit(f"core_loading: ngspice failed, see {folder / 'loading.log'}")
    try:
        t, bs, _, ve1, ve8 = sensor.read_run(folder / "loading.txt", vdd, CLOCKS, extra=len(PROBES))
        transistors = transistor_nodes(t, bs, ve1, ve8, vdd)
    except ValueError as problem:
        sys.exit(f"core_loading: {problem}")

    model_ptat, model_vbe = sampled(model)
    ptat, vbe = sampled(transistors)
    if not ptat or not vbe:
        sys.exit("core_loading: the transistors chose only one branch after the first clock")
    model_dvbe = float(np.mean(list(model_ptat.values())))
    model_vbe_mean = float(np.mean(list(model_vbe.values())))
    dvbe_errors = [value - model_dvbe for value in ptat.values()]
    vbe_errors = [value - model_vbe_mean for value in vbe.values()]
    print(f"ptat_clocks = {len(ptat)}")
    print(f"vbe_clocks = {len(vbe)}")
    print(f"model_sampled_dvbe_mv = {model_dvbe * 1e3:.5f}")
    print(f"model_sampled_vbe_v = {model_vbe_mean:.6f}")
    print(f"sampled_dvbe_error_uv = {model_run.worst(dvbe_errors) * 1e6:.2f}")
    print(f"sampled_vbe_error_uv = {model_run.worst(vbe_errors) * 1e6:.2f}")


if __name__ == "__main__":
    main()

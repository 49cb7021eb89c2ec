# Sensor reading against the simulator's tolerance

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from leitho import fit, kit, measure  # noqa: E402
import sensor  # noqa: E402

CLOCKS = 256
COUNTS = 16384      # the 256-clock sinc2 mean steps in 1/16384
SETTINGS = {"chosen": (sensor.RELTOL, sensor.MAX_STEP), "tighter": (sensor.RELTOL / 4, sensor.MAX_STEP / 4)}


def env(name):
    return kit.signoff_env("sensor_settings", name)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    header = Path(env("SIGNOFF_HEADER"))
    netlist = env("SIGNOFF_NETLIST")

    # draw the review's mismatch samples by their own seed, outside signoff's numbering
    try:
        header, seed = kit.seeded_header(header, folder)
    except (OSError, ValueError) as problem:
        sys.exit(f"sensor_settings: {problem}")
    print(f"reading {CLOCKS} clocks at {env('SIGNOFF_CORNER')}, {vdd:g} V, seed {seed or 'none (no mismatch)'}, "
          "at " + " and at ".join(f"reltol {reltol:g} with a {step * 1e9:g} ns step limit"
                                  for reltol, step in SETTINGS.values()))

    # run both settings at once, one ngspice thread each
    runs = {}
    for label, (reltol, step) in SETTINGS.items():
        work = folder / label
        work.mkdir(exist_ok=True)
        (work / ".spiceinit").write_text(kit.SPICEINIT)
        (work / "sensor.sp").write_text(sensor.deck(header, netlist, vdd, CLOCKS, reltol=reltol, max_step=step))
        log = open(work / "sensor.log", "w")
        runs[label] = (subprocess.Popen(["ngspice", "-b", "sensor.sp"], cwd=work, stdout=log,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), log)
    cpu = {}
    for label, (process, log) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu[label] = usage.ru_utime + usage.ru_stime

    a, b = fit.load_fit()
    means = {}
    failed = []
    for label in SETTINGS:
        work = folder / label
        text = (work / "sensor.log").read_text(errors="replace")
        points = re.findall(r"Transient timepoints\s*=\s*(\d+)", text)
        if runs[label][0].returncode != 0 or "Error" in text or "Transient op" in text or len(points) != 1:
            failed.append(f"ngspice failed at {label}, see {work / 'sensor.log'}")
            continue
        try:
            t, bs, _ = sensor.read_run(work / "sensor.txt", vdd, CLOCKS)
            mu = measure.sinc2_mean(measure.decisions(t, bs, sensor.PERIOD, 1, CLOCKS, vdd / 2))
        except (OSError, ValueError) as problem:
            failed.append(f"{label}: {problem}")
            continue
        means[label] = mu
        print(f"mu_{label} = {mu:.6f}")
        print(f"counts_{label} = {mu * COUNTS:.0f}")
        print(f"reading_{label}_c = {measure.reading(mu, a, b):.4f}")
        print(f"points_{label} = {points[0]}")
        print(f"cpu_{label}_s = {cpu[label]:.0f}")
    if failed:
        sys.exit("sensor_settings: " + "; ".join(failed))
    print(f"shift_counts = {(means['tighter'] - means['chosen']) * COUNTS:.0f}")


if __name__ == "__main__":
    main()

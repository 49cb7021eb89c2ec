# Whole-sensor supply current, short run

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from leitho import kit, measure  # noqa: E402
import sensor  # noqa: E402

# Eight reading clocks with the chop in the middle cover every phase and both chop states, and
# the transient starts from the settled operating point, so a short run gives the mean current.
CLOCKS = 8


def env(name):
    return kit.signoff_env("supply_current", name)


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))

    print(f"writing a {CLOCKS}-clock sensor deck at {env('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    (folder / "supply.sp").write_text(sensor.deck(header, netlist, vdd, CLOCKS, name="supply"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "supply.log").write_text(log)
    if run.returncode != 0 or "Error" in log or "Transient op" in log or "interrupted" in log:
        sys.exit(f"supply_current: ngspice failed, see {folder / 'supply.log'}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime:.0f} s of CPU")

    # average over the reading clocks, after the reset clock
    try:
        t, _, isup = sensor.read_run(folder / "supply.txt", vdd, CLOCKS)
        idd = -measure.mean_current(t, isup, sensor.PERIOD, (CLOCKS + 1) * sensor.PERIOD)
    except (OSError, ValueError) as problem:
        sys.exit(f"supply_current: {problem}")
    print(f"idd_ua = {idd * 1e6:.3f}")


if __name__ == "__main__":
    main()

# Drawn C_PTAT/Cu against the schematic's

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import blocks, kit  # noqa: E402

SCHEMATIC = ROOT / "circuit" / "sc_network.spice"


def env(name):
    return kit.signoff_env("sc_ratio", name)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    readings = {}
    try:
        for name, source in (("extracted", netlist), ("schematic", str(SCHEMATIC))):
            print(f"measuring the moved charges of the {name} network at {vdd:g} V")
            log = blocks.run_session(folder, f"charge_{name}", blocks.capacitor_deck(header, source, vdd))
            readings[name] = blocks.read_capacitors(log)
        drawn, schematic, error = blocks.alpha_error(readings["extracted"], readings["schematic"])
    except ValueError as problem:
        sys.exit(f"sc_ratio: {problem}")
    for name, reading in readings.items():
        print(f"{name}: " + ", ".join(f"{group} {value * 1e15:.3f} fF" for group, value in reading.items()))
    print(f"alpha_drawn = {drawn:.6f}")
    print(f"alpha_schematic = {schematic:.6f}")
    print(f"alpha_error = {error:.6f}")


if __name__ == "__main__":
    main()

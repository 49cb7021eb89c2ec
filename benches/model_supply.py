# Model reading against supply

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import fit, kit, measure, model_run  # noqa: E402

SUPPLIES = (1.62, 1.98)
READ_TEMP = 27.0

# An 8,192-clock sinc2 window resolves mu to about 4/N^2 for this loop, far below the 0.01 C that
# the row needs, where the 256-clock window of a reading steps in about 0.04 C.
LONG_CLOCKS = 8192


def env(name):
    return kit.signoff_env("model_supply", name)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner_temp = float(env("SIGNOFF_TEMP"))
    try:
        a, b = fit.load_fit()
        images = {}
        for vdd in SUPPLIES:
            name = f"blocks_{vdd:g}v".replace(".", "p")
            images[vdd], _ = model_run.prepare(folder, header, netlist, vdd, corner_temp, name,
                                               f"written by benches/model_supply.py from the block simulations "
                                               f"of {corner} at {vdd:g} V")

        # trim on the low supply's blocks, then read at 27 C with the word held
        low, high = SUPPLIES
        target = model_run.target_code(model_run.TRIM_TEMP, a, b)
        print(f"trimming at {model_run.TRIM_TEMP:g} C with the {low:g} V blocks, "
              f"then reading {LONG_CLOCKS} clocks at {READ_TEMP:g} C")
        word, low_readings = model_run.simulate(images[low], [f"+target={target}", f"+trim_temp={model_run.TRIM_TEMP}",
                                                              f"+temp={READ_TEMP}", "+long"], "model_supply_low.log")
        if word is None:
            sys.exit("model_supply: the model log has no trim word")
        print(f"reading at {READ_TEMP:g} C with the {high:g} V blocks and word {word}")
        _, high_readings = model_run.simulate(images[high], [f"+word={word}", f"+temp={READ_TEMP}", "+long"],
                                              "model_supply_high.log")
    except ValueError as problem:
        sys.exit(f"model_supply: {problem}")
    if len(low_readings) != 1 or len(high_readings) != 1:
        sys.exit("model_supply: each supply must give exactly one reading")

    # check the model's window against the project's own sinc2 mean
    for label, found in (("low", low_readings[0]), ("high", high_readings[0])):
        if len(found.bits) != LONG_CLOCKS:
            sys.exit(f"model_supply: the {label} supply's reading has {len(found.bits)} bits, not {LONG_CLOCKS}")
        mu = measure.sinc2_mean([int(bit) for bit in found.bits])
        if abs(mu - found.mu) > 1e-9:
            sys.exit(f"model_supply: the model's sinc2 mean {found.mu} differs from {mu} on the same bits")

    reading_low = measure.reading(low_readings[0].mu, a, b)
    reading_high = measure.reading(high_readings[0].mu, a, b)
    print(f"word = {word}")
    print(f"mu_low = {low_readings[0].mu:.10f}")
    print(f"mu_high = {high_readings[0].mu:.10f}")
    print(f"reading_low_c = {reading_low:.4f}")
    print(f"reading_high_c = {reading_high:.4f}")
    print(f"shift_c = {reading_high - reading_low:.4f}")


if __name__ == "__main__":
    main()

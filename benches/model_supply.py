# Model reading against supply

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import fit, kit, measure, model_run  # noqa: E402

SUPPLIES = (1.62, 1.98)
READ_TEMP = 27.0

# A trimmed part can hold any word, so the shift is read with the trimmed word and with each end
# word, +127 (0x7f) and -127 (0xff), where the ladder's share of the reading is largest.
END_WORDS = {"plus127": 0x7F, "minus127": 0xFF}

# An 8,192-clock sinc2 window resolves mu to about 4/N^2 for this loop, far below the 0.01 C that
# the row needs, where the 256-clock window of a reading steps in about 0.04 C.
LONG_CLOCKS = 8192


def env(name):
    return kit.signoff_env("model_supply", name)


def long_mean(readings, label):
    """The one long reading of a run, checked against the project's own sinc2 mean of its bits."""
    if len(readings) != 1:
        sys.exit(f"model_supply: the {label} run gave {len(readings)} readings, not one")
    found = readings[0]
    if len(found.bits) != LONG_CLOCKS:
        sys.exit(f"model_supply: the {label} reading has {len(found.bits)} bits, not {LONG_CLOCKS}")
    mu = measure.sinc2_mean([int(bit) for bit in found.bits])
    if abs(mu - found.mu) > 1e-9:
        sys.exit(f"model_supply: the model's sinc2 mean {found.mu} differs from {mu} on the same bits ({label})")
    return found.mu


def main():
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner_temp = float(env("SIGNOFF_TEMP"))
    low, high = SUPPLIES
    means = {}
    try:
        a, b = fit.load_fit()
        images = {}
        for vdd in SUPPLIES:
            name = f"blocks_{vdd:g}v".replace(".", "p")
            images[vdd], _ = model_run.prepare(folder, header, netlist, vdd, corner_temp, name,
                                               f"written by benches/model_supply.py from the block simulations "
                                               f"of {corner} at {vdd:g} V")

        # trim on the low supply's blocks, then read at 27 C with the word held
        target = model_run.target_code(model_run.TRIM_TEMP, a, b)
        print(f"trimming at {model_run.TRIM_TEMP:g} C with the {low:g} V blocks, "
              f"then reading {LONG_CLOCKS} clocks at {READ_TEMP:g} C")
        word, readings = model_run.simulate(images[low], [f"+target={target}", f"+trim_temp={model_run.TRIM_TEMP}",
                                                          f"+temp={READ_TEMP}", "+long"], "model_supply_trimmed_low.log")
        if word is None:
            sys.exit("model_supply: the model log has no trim word")
        means["trimmed", low] = long_mean(readings, f"trimmed word at {low:g} V")
        words = {"trimmed": word, **END_WORDS}

        # read every word at each supply
        for label, held in words.items():
            for vdd in SUPPLIES:
                if (label, vdd) in means:
                    continue
                print(f"reading at {READ_TEMP:g} C with the {vdd:g} V blocks and word {held}")
                tag = f"{vdd:g}v".replace(".", "p")
                _, readings = model_run.simulate(images[vdd], [f"+word={held}", f"+temp={READ_TEMP}", "+long"],
                                                 f"model_supply_{label}_{tag}.log")
                means[label, vdd] = long_mean(readings, f"word {held} at {vdd:g} V")
    except ValueError as problem:
        sys.exit(f"model_supply: {problem}")

    print(f"word = {word}")
    print(f"signed_word = {model_run.signed_word(word)}")
    shifts = []
    for label, held in words.items():
        reading_low = measure.reading(means[label, low], a, b)
        reading_high = measure.reading(means[label, high], a, b)
        shifts.append(reading_high - reading_low)
        print(f"mu_{label}_low = {means[label, low]:.10f}")
        print(f"mu_{label}_high = {means[label, high]:.10f}")
        print(f"reading_{label}_low_c = {reading_low:.4f}")
        print(f"reading_{label}_high_c = {reading_high:.4f}")
        print(f"shift_{label}_c = {shifts[-1]:.4f}")
    print(f"shift_c = {model_run.worst(shifts):.4f}")


if __name__ == "__main__":
    main()

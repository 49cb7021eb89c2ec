# Trim steps about word zero

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import fit, kit, model_run, trim_symmetry  # noqa: E402

SPAN = 16       # the step that the transistor runs were read at
REACH = 24      # codes read on either side of zero
SWEEP = 0.01    # C between the temperatures of the sweep
NEAR = 50       # temperatures read on either side of the corner's


def env(name):
    return kit.signoff_env("trim_symmetry", name)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    temp = float(env("SIGNOFF_TEMP"))
    header = Path(env("SIGNOFF_HEADER"))

    # draw a mismatch sample by its own seed, as make settings does
    try:
        header, seed = kit.seeded_header(header, folder)
    except (OSError, ValueError) as problem:
        sys.exit(f"trim_symmetry: {problem}")
    reading = fit.load_reading()

    try:
        image, _ = model_run.prepare(folder, header, env("SIGNOFF_NETLIST"), float(env("SIGNOFF_VDD")), temp,
                                     "blocks", f"written by benches/trim_symmetry.py from the blocks of {corner}")
        print(f"reading codes -{REACH} to {REACH} at {temp:g} C over 256 and 8,192 clocks, seed {seed or 'none'}")
        windows = {"short": {}, "long": {}}
        for code in range(-REACH, REACH + 1):
            word = trim_symmetry.word_of(code)
            for label, extra in (("short", []), ("long", ["+long"])):
                _, found = model_run.simulate(image, [f"+word={word}", f"+temp={temp}", *extra], f"{label}_{word}.log")
                if len(found) != 1:
                    raise ValueError(f"the model gave {len(found)} readings at word {word}")
                windows[label][code] = reading.linear(found[0].mu)

        # steps of SPAN codes from zero, their spread over every start code, and the short window's error
        for label, clocks in (("short", 256), ("long", 8192)):
            plus, minus = trim_symmetry.steps(windows[label], SPAN)
            low, high = trim_symmetry.step_spread(windows[label], SPAN)
            tag = "" if label == "short" else "_long"
            print(f"step_plus{SPAN}{tag}_c = {plus:.4f}")
            print(f"step_minus{SPAN}{tag}_c = {minus:.4f}")
            print(f"step_ratio{tag} = {minus / plus:.4f}")
            print(f"step_least{tag}_c = {low:.4f}")
            print(f"step_most{tag}_c = {high:.4f}")
            print(f"{clocks} clocks: word zero less the midpoint of +-{SPAN} is "
                  f"{windows[label][0] - (windows[label][SPAN] + windows[label][-SPAN]) / 2:+.4f} C")
        rms, worst = trim_symmetry.window_error(windows["short"], windows["long"])
        print(f"window_error_rms_c = {rms:.4f}")
        print(f"window_error_worst_c = {worst:.4f}")

        # the same steps at every NEAR step of temperature about the corner's
        low, high = temp - NEAR * SWEEP, temp + NEAR * SWEEP
        print(f"reading codes 0 and +-{SPAN} from {low:.2f} to {high:.2f} C in {SWEEP:g} C steps")
        for label, extra in (("short", []), ("long", ["+sweep_long"])):
            found = {}
            for code in (SPAN, -SPAN):
                _, readings = model_run.simulate(
                    image, [f"+word={trim_symmetry.word_of(code)}", f"+low={low:.4f}", f"+high={high:.4f}",
                            f"+step={SWEEP:g}", *extra], f"sweep_{label}_{code}.log")
                found[code] = [reading.linear(r.mu) for r in readings if r.label == "after"]
                found[0] = [reading.linear(r.mu) for r in readings if r.label == "before"]
            if len(found[0]) != 2 * NEAR + 1:
                raise ValueError(f"the {label} sweep gave {len(found[0])} temperatures, not {2 * NEAR + 1}")
            ratios = trim_symmetry.step_ratios(found[0], found[SPAN], found[-SPAN])
            tag = "" if label == "short" else "_long"
            print(f"sweep_ratio_least{tag} = {min(ratios):.4f}")
            print(f"sweep_ratio_most{tag} = {max(ratios):.4f}")
    except ValueError as problem:
        sys.exit(f"trim_symmetry: {problem}")


if __name__ == "__main__":
    main()

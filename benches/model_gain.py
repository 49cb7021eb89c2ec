# Model reading against OTA gain

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import fit, gain_study, kit, measure, model_params, model_run  # noqa: E402


def env(name):
    return kit.signoff_env("model_gain", name)


def check_means(readings, label):
    """The model's sinc2 mean must be the project's sinc2 mean of the same bits."""
    for reading in readings:
        bits = [int(bit) for bit in reading.bits]
        if len(bits) != 256:
            sys.exit(f"model_gain: the {label} reading at {reading.temp} C has {len(bits)} bits, not 256")
        if abs(measure.sinc2_mean(bits) - reading.mu) > 1e-7:
            sys.exit(f"model_gain: the model's sinc2 mean {reading.mu} at {reading.temp} C is not that of its bits ({label})")


def main():
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    corner_temp = float(env("SIGNOFF_TEMP"))
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    temps = gain_study.read_temps(corner_temp)
    sweep = ["+word=0", f"+low={temps[0]:.2f}", f"+high={temps[-1]:.2f}", f"+step={gain_study.STEP:g}"]
    readings = {}
    try:
        a, b = fit.load_fit()
        _, params = model_run.prepare(folder, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                                      float(env("SIGNOFF_VDD")), corner_temp, "blocks",
                                      f"written by benches/model_gain.py from the block simulations of {corner}, seed {seed}")

        # read each case at word zero from its own parameter header
        for case, otas in gain_study.CASES.items():
            print(f"reading {case} at word 0 from {temps[0]:.2f} to {temps[-1]:.2f} C")
            build = folder / case
            build.mkdir(exist_ok=True)
            which = ", ".join(f"OTA{ota}" for ota in otas) or "neither OTA"
            note = f"written by benches/model_gain.py from the {corner} blocks, {gain_study.RAISE_DB:g} dB more gain on {which}"
            (build / "model_params.svh").write_text(model_params.header(gain_study.raised(params, otas), note))
            image = model_run.compile_model(build)
            _, found = model_run.simulate(image, sweep, f"model_gain_{case}.log")

            # The sweep reads every temperature twice at the held word, and the "before" copy is the untrimmed one.
            untrimmed = [r for r in found if r.label == "before"]
            check_means(untrimmed, case)
            readings[case] = gain_study.readings_at(untrimmed, temps, a, b)
    except ValueError as problem:
        sys.exit(f"model_gain: {problem}")

    print(f"each figure is the mean of {len(temps)} 256-clock readings at word 0, "
          f"{temps[0]:.2f} to {temps[-1]:.2f} C in {gain_study.STEP:g} C steps, and stderr is its standard error")
    for ota in (1, 2):
        print(f"ota{ota}_gain_db = {gain_study.gain_db(params, ota, corner_temp):.2f}")
    shifts = []
    for case, values in readings.items():
        print(f"reading_{case}_c = {values.mean():.4f}")
        if case == "fitted":
            continue
        mean, error = gain_study.shift(readings["fitted"], values)
        shifts.append(mean)
        print(f"{case}_shift_c = {mean:.4f}")
        print(f"{case}_shift_stderr_c = {error:.4f}")
    print(f"gain_shift_c = {model_run.worst(shifts):.4f}")


if __name__ == "__main__":
    main()

# Model production trim and temperature sweep

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import fit, kit, measure, model_run  # noqa: E402

SWEEP = ("-40", "105", "5")


def env(name):
    return kit.signoff_env("model_trim", name)


def check_means(readings):
    """The model's sinc2 mean must be the project's sinc2 mean of the same bits."""
    for reading in readings:
        bits = [int(bit) for bit in reading.bits]
        if abs(measure.sinc2_mean(bits) - reading.mu) > 1e-7:
            sys.exit(f"model_trim: the model's sinc2 mean {reading.mu} at {reading.temp} C is not that of its bits")


def main():
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    try:
        reading = fit.load_reading()
        a, b = reading.a, reading.b
        image, _ = model_run.prepare(folder, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                                     float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP")), "blocks",
                                     f"written by benches/model_trim.py from the block simulations of {corner}, seed {seed}")
        target = model_run.target_code(model_run.TRIM_TEMP, a, b)
        print(f"trimming at {model_run.TRIM_TEMP:g} C toward count {target}, then sweeping {SWEEP[0]} to {SWEEP[1]} C")
        word, readings = model_run.simulate(image, [f"+target={target}", f"+trim_temp={model_run.TRIM_TEMP}",
                                                    f"+low={SWEEP[0]}", f"+high={SWEEP[1]}", f"+step={SWEEP[2]}"],
                                            "model_trim.log")
    except ValueError as problem:
        sys.exit(f"model_trim: {problem}")
    if word is None:
        sys.exit("model_trim: the model log has no trim word")
    check_means(readings)

    after = {r.temp: measure.reading_error(r.mu, a, b, r.temp) for r in readings if r.label == "after"}
    corrected = {r.temp: reading.corrected(r.mu) - r.temp for r in readings if r.label == "after"}
    before = {r.temp: measure.reading_error(r.mu, a, b, r.temp) for r in readings if r.label == "before"}
    expected = int(SWEEP[1]) - int(SWEEP[0])
    if len(after) != expected // int(SWEEP[2]) + 1 or sorted(after) != sorted(before):
        sys.exit(f"model_trim: the sweep has {len(after)} and {len(before)} readings, not {expected // int(SWEEP[2]) + 1}")

    lines = ["temp_c,error_before_c,error_after_c,error_after_corrected_c"]
    lines += [f"{temp:g},{before[temp]:.4f},{after[temp]:.4f},{corrected[temp]:.4f}" for temp in sorted(after)]
    (folder / "model_trim.csv").write_text("\n".join(lines) + "\n")

    print(f"word = {word}")
    print(f"signed_word = {model_run.signed_word(word)}")
    print(f"error_before_c = {model_run.worst(before[t] for t in sorted(before)):.4f}")
    print(f"error_after_c = {model_run.worst(after[t] for t in sorted(after)):.4f}")
    print(f"error_after_corrected_c = {model_run.worst(corrected[t] for t in sorted(corrected)):.4f}")
    print(f"code_margin = {model_run.code_margin(word)}")


if __name__ == "__main__":
    main()

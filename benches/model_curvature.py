# Model trimmed sweep for the curvature fit

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leitho import fit, kit, measure, model_run  # noqa: E402

# 2.5 C steps give the quadratic 59 points, and each 8,192-clock reading resolves mu far below 0.01 C
SWEEP = ("-40", "105", "2.5")
LONG_CLOCKS = 8192


def env(name):
    return kit.signoff_env("model_curvature", name)


def check_means(readings):
    """Every reading is a long one, and the model's sinc2 mean is the project's mean of its bits."""
    for reading in readings:
        bits = [int(bit) for bit in reading.bits]
        if len(bits) != LONG_CLOCKS:
            sys.exit(f"model_curvature: the reading at {reading.temp} C has {len(bits)} bits, not {LONG_CLOCKS}")
        if abs(measure.sinc2_mean(bits) - reading.mu) > 1e-9:
            sys.exit(f"model_curvature: the model's sinc2 mean {reading.mu} at {reading.temp} C is not that of its bits")


def main():
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    try:
        reading = fit.load_reading()
        image, _ = model_run.prepare(folder, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                                     float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP")), "blocks",
                                     f"written by benches/model_curvature.py from the block simulations of {corner}, seed {seed}")
        target = model_run.target_code(model_run.TRIM_TEMP, reading.a, reading.b)
        print(f"trimming at {model_run.TRIM_TEMP:g} C toward count {target}, "
              f"then reading {LONG_CLOCKS} clocks from {SWEEP[0]} to {SWEEP[1]} C in {SWEEP[2]} C steps")
        word, readings = model_run.simulate(image, [f"+target={target}", f"+trim_temp={model_run.TRIM_TEMP}",
                                                    f"+low={SWEEP[0]}", f"+high={SWEEP[1]}", f"+step={SWEEP[2]}",
                                                    "+sweep_long"], "model_curvature.log")
    except ValueError as problem:
        sys.exit(f"model_curvature: {problem}")
    if word is None:
        sys.exit("model_curvature: the model log has no trim word")

    # keep the trimmed readings, each held at the trim word
    after = [r for r in readings if r.label == "after"]
    check_means(after)
    expected = round((float(SWEEP[1]) - float(SWEEP[0])) / float(SWEEP[2])) + 1
    if len(after) != expected or len({r.temp for r in after}) != expected:
        sys.exit(f"model_curvature: the sweep has {len(after)} distinct trimmed readings, not {expected}")
    if any(r.word != word for r in after):
        sys.exit(f"model_curvature: a trimmed reading is not at the trim word {word}")

    lines = ["temp_c,mu,word"]
    lines += [f"{r.temp:g},{r.mu:.10f},{r.word}" for r in sorted(after, key=lambda r: r.temp)]
    (folder / "model_curvature.csv").write_text("\n".join(lines) + "\n")

    errors = [reading.linear(r.mu) - r.temp for r in after]
    corrected = [reading.corrected(r.mu) - r.temp for r in after]
    print(f"wrote {len(after)} readings to {folder / 'model_curvature.csv'}")
    print(f"word = {word}")
    print(f"signed_word = {model_run.signed_word(word)}")
    print(f"error_after_c = {model_run.worst(errors):.4f}")
    print(f"error_after_corrected_c = {model_run.worst(corrected):.4f}")


if __name__ == "__main__":
    main()

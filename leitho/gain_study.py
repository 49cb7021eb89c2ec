"""OTA gain study on the model"""

import math

import numpy as np

from leitho import measure, model_params

# Each figure is the mean over 11 temperatures 0.01 C apart about the corner's own, because a
# single 256-clock reading steps by a count or two of 1/16384 for a change of a few mC.
STEP = 0.01
OFFSETS = tuple(round(STEP * k, 2) for k in range(-5, 6))
RAISE_DB = 20.0

# study cases: the OTAs whose gain is raised
CASES = {"fitted": (), "gain1": (1,), "gain2": (2,), "gain_both": (1, 2)}

# a read temperature is printed with three decimals
TEMP_TOLERANCE = 5e-4


def read_temps(center):
    return [center + offset for offset in OFFSETS]


def gain_db(params, ota, temp):
    """An OTA's fitted gain at one temperature, from its quadratic in dB."""
    try:
        c0, c1, c2 = (params[f"ota{ota}_gain_db_c{order}"] for order in range(3))
    except KeyError as missing:
        raise ValueError(f"the model parameters have no {missing}") from None
    delta = temp - model_params.REFERENCE
    return c0 + c1 * delta + c2 * delta ** 2


def raised(params, otas, step_db=RAISE_DB):
    """A copy of the parameters with each listed OTA's gain raised by step_db at every temperature."""
    moved = dict(params)
    for ota in otas:
        key = f"ota{ota}_gain_db_c0"
        if key not in moved:
            raise ValueError(f"the model parameters have no {key}")
        moved[key] += step_db
    return moved


def readings_at(readings, temps, a, b):
    """Readings in degC at trim word zero, in the order of temps; refuses a missing, extra or trimmed one."""
    if len(readings) != len(temps):
        raise ValueError(f"{len(readings)} readings for {len(temps)} temperatures")
    found = []
    for temp in temps:
        matches = [r for r in readings if abs(r.temp - temp) < TEMP_TOLERANCE]
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} readings at {temp:.3f} C, not one")
        reading = matches[0]
        if reading.word != 0:
            raise ValueError(f"the reading at {temp:.3f} C has word {reading.word}, not zero")
        if not 0.0 <= reading.mu <= 1.0:
            raise ValueError(f"the reading at {temp:.3f} C has mu {reading.mu}, outside 0 to 1")
        found.append(measure.reading(reading.mu, a, b))
    return np.array(found)


def shift(base, moved):
    """Mean shift of paired readings and its standard error."""
    base, moved = np.asarray(base, dtype=float), np.asarray(moved, dtype=float)
    if base.shape != moved.shape or base.ndim != 1 or base.size < 2:
        raise ValueError("a shift needs two equal sets of at least 2 readings")
    differences = moved - base
    if not np.all(np.isfinite(differences)):
        raise ValueError("a reading is not a number")
    return float(differences.mean()), float(differences.std(ddof=1) / math.sqrt(differences.size))

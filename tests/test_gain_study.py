"""OTA gain study helpers"""

import numpy as np
import pytest

from leitho import gain_study, model_params
from leitho.model_run import Reading

A, B = 687.233489, -285.322239


def known_params():
    return {"ota1_gain_db_c0": 60.0, "ota1_gain_db_c1": -0.05, "ota1_gain_db_c2": -1e-4,
            "ota2_gain_db_c0": 64.0, "ota2_gain_db_c1": -0.04, "ota2_gain_db_c2": 0.0}


def sweep(temps, mus, word=0):
    return [Reading("before", round(temp, 3), word, mu, "01") for temp, mu in zip(temps, mus)]


def test_gain_at_a_known_temperature():
    params = known_params()
    assert gain_study.gain_db(params, 1, 105.0) == pytest.approx(60.0 - 0.05 * 78 - 1e-4 * 78 ** 2)
    assert gain_study.gain_db(params, 2, -40.0) == pytest.approx(64.0 + 0.04 * 67)
    with pytest.raises(ValueError, match="ota3"):
        gain_study.gain_db(params, 3, 27.0)


def test_raised_moves_only_the_chosen_offsets_by_20_db():
    params = known_params()
    moved = gain_study.raised(params, (1,))
    assert gain_study.gain_db(moved, 1, 105.0) - gain_study.gain_db(params, 1, 105.0) == pytest.approx(20.0)
    assert gain_study.gain_db(moved, 2, 105.0) == gain_study.gain_db(params, 2, 105.0)
    assert params["ota1_gain_db_c0"] == 60.0
    both = gain_study.raised(params, (1, 2))
    assert "OTA2_GAIN_DB_C0 = 8.4" in model_params.header(both, "test")
    with pytest.raises(ValueError, match="ota2"):
        gain_study.raised({"ota1_gain_db_c0": 60.0}, (2,))


def test_read_temps_are_centred_and_evenly_spaced():
    temps = gain_study.read_temps(105.0)
    assert len(temps) == 11
    assert np.mean(temps) == pytest.approx(105.0)
    assert np.diff(temps) == pytest.approx(np.full(10, 0.01))


def test_readings_in_temperature_order():
    temps = gain_study.read_temps(-40.0)
    mus = np.linspace(0.35, 0.36, 11)
    found = gain_study.readings_at(sweep(temps, mus)[::-1], temps, A, B)
    assert found == pytest.approx(A * mus + B)


def test_readings_refuse_a_missing_extra_trimmed_or_garbled_reading():
    temps = gain_study.read_temps(27.0)
    readings = sweep(temps, np.full(11, 0.45))
    with pytest.raises(ValueError, match="10 readings"):
        gain_study.readings_at(readings[1:], temps, A, B)
    with pytest.raises(ValueError, match="0 readings at 26.950"):
        gain_study.readings_at(readings[1:] + readings[-1:], temps, A, B)
    with pytest.raises(ValueError, match="word 130"):
        gain_study.readings_at(sweep(temps, np.full(11, 0.45), word=130), temps, A, B)
    with pytest.raises(ValueError, match="mu"):
        gain_study.readings_at(sweep(temps, np.full(11, float("nan"))), temps, A, B)


def test_shift_of_known_readings():
    base = np.array([105.0, 105.1, 104.9, 105.0])
    moved = base + np.array([0.2, 0.3, 0.1, 0.2])
    mean, error = gain_study.shift(base, moved)
    assert mean == pytest.approx(0.2)
    assert error == pytest.approx(np.std([0.2, 0.3, 0.1, 0.2], ddof=1) / 2)
    assert gain_study.shift(moved, base)[0] == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        gain_study.shift(base, moved[:3])
    with pytest.raises(ValueError):
        gain_study.shift(base, moved + np.array([0, np.nan, 0, 0]))

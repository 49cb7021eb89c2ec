"""Fast-mode study and the sensor bench's options"""

import importlib.util

import numpy as np
import pytest

from leitho import fast_mode, fit, measure
from leitho.kit import ROOT

A, B = 687.233489, -285.322239
LINEAR = fit.Reading(A, B, 10.758, 30.0, 0.0, 0.0)


def load_sensor():
    spec = importlib.util.spec_from_file_location("sensor_bench", ROOT / "benches" / "sensor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def line(label, temp, clocks, bits=None, mu=None):
    if bits is not None and mu is None:
        mu = measure.sinc2_mean([int(bit) for bit in bits])
    text = f"{label} temp_c = {temp:.3f} clocks = {clocks} mu = {mu:.10f}"
    return text + (f" bits = {bits}" if bits is not None else "")


def known_log(temps):
    fast = "01" * 32
    precise = "0110" * 64
    lines = [line("prime", temps[0] - 0.25, 8192, mu=0.45)]
    for temp in temps:
        lines += [line("fast", temp, 64, fast), line("precise", temp, 256, precise), line("long", temp, 8192, mu=0.45)]
    return "\n".join(lines + ["model/tb_fast_mode.sv:81: $finish called at 1 (1ps)"]) + "\n"


def test_counts_per_unit():
    assert fast_mode.counts_per_unit(64) == 1024
    assert fast_mode.counts_per_unit(256) == 16384
    for bad in (0, 63):
        with pytest.raises(ValueError):
            fast_mode.counts_per_unit(bad)


def test_grid_of_the_study():
    temps = fast_mode.grid(-40.0, 105.0, 0.25)
    assert temps.size == 581
    assert temps[0] == -40.0 and temps[-1] == pytest.approx(105.0)
    with pytest.raises(ValueError):
        fast_mode.grid(-40.0, 105.1, 0.25)
    with pytest.raises(ValueError):
        fast_mode.grid(105.0, -40.0, 0.25)


def test_parse_reads_each_window_and_skips_the_prime():
    found = fast_mode.parse(known_log([27.0, 27.25]))
    assert [temp for temp, _ in found["fast"]] == [27.0, 27.25]
    assert found["fast"][0][1] == pytest.approx(0.5, abs=0.02)
    assert found["precise"][1][1] == pytest.approx(measure.sinc2_mean([0, 1, 1, 0] * 64))
    assert found["long"] == [(27.0, 0.45), (27.25, 0.45)]


def test_parse_refuses_garbled_lines():
    bits = "01" * 32
    for bad in (line("fast", 27.0, 64, bits, mu=0.2),            # mu is not that of the bits
                line("fast", 27.0, 256, "01" * 128),              # wrong window
                line("fast", 27.0, 64, bits[:-1] + "x", mu=0.5),  # not a bit
                line("precise", 27.0, 256, "01" * 127),           # short record
                line("long", 27.0, 8192, mu=1.5),                 # outside 0 to 1
                "long temp_c = 27.000 clocks = 8192 mu = high"):
        with pytest.raises(ValueError):
            fast_mode.parse(bad)


def test_table_keeps_the_order_and_refuses_a_missing_or_moved_reading():
    temps = [27.0, 27.25]
    found = fast_mode.parse(known_log(temps))
    means = fast_mode.table(found, temps)
    assert means["long"] == pytest.approx([0.45, 0.45])
    with pytest.raises(ValueError, match="1 fast readings"):
        fast_mode.table({**found, "fast": found["fast"][:1]}, temps)
    with pytest.raises(ValueError, match="27.500"):
        fast_mode.table(found, [27.0, 27.5])


def test_worst_keeps_the_first_largest_magnitude_in_either_order():
    assert fast_mode.worst([0.5, -1.2, 1.0]) == 1
    assert fast_mode.worst([1.0, -1.2, 0.5]) == 1
    assert fast_mode.worst([-0.2, 0.9]) == 1
    assert fast_mode.worst([0.9, -0.2]) == 0
    for bad in ([], [0.1, np.nan]):
        with pytest.raises(ValueError):
            fast_mode.worst(bad)


def test_drop_is_the_largest_fall_below_an_earlier_value():
    assert fast_mode.drop([0, 1, 3, 2, 4, 1, 5]) == (3.0, 5)
    assert fast_mode.drop([1, 2]) == (0.0, 0)
    assert fast_mode.drop([2, 1]) == (1.0, 1)
    assert fast_mode.drop([3, 2, 1]) == (2.0, 2)
    for bad in ([1.0], [1.0, np.inf]):
        with pytest.raises(ValueError):
            fast_mode.drop(bad)


def test_figures_of_known_readings():
    temps = np.array([20.0, 20.25, 20.5, 20.75])
    long_mu = (temps - B) / A + 0.1 / A
    fast_mu = long_mu + np.array([0.0, 1.5, -1.0, 0.25]) / 1024
    precise_mu = long_mu + np.array([0.5, 0.0, 0.0, -0.75]) / 16384
    found = fast_mode.figures({"fast": fast_mu, "precise": precise_mu, "long": long_mu}, temps, LINEAR)
    assert found["long_error_c"] == pytest.approx(0.1)
    assert found["fast_lsb_c"] == pytest.approx(A / 1024)
    assert found["fast_less_long_counts"] == pytest.approx(1.5)
    assert found["fast_less_long_c"] == pytest.approx(1.5 * A / 1024)
    assert found["fast_less_long_at_c"] == 20.25
    assert found["fast_error_c"] == pytest.approx(0.1 + 1.5 * A / 1024)
    assert found["fast_error_counts"] == pytest.approx(1.5 + 0.1 * 1024 / A)
    assert found["precise_less_long_counts"] == pytest.approx(-0.75)
    assert found["precise_less_long_at_c"] == 20.75

    # the fast reading falls from 1.5 counts over the long one to -1.0 while 0.25 C warmer
    assert found["fast_drop_counts"] == pytest.approx(2.5 - 0.25 * 1024 / A)
    assert found["fast_drop_c"] == pytest.approx(2.5 * A / 1024 - 0.25)
    assert found["fast_drop_at_c"] == 20.5
    assert found["precise_drop_counts"] == 0.0


def test_figures_use_the_corrected_reading():
    temps = np.array([100.0, 105.0])
    long_mu = (temps - B) / A
    means = {"fast": long_mu, "precise": long_mu, "long": long_mu}
    bent = fit.Reading(A, B, 10.758, 30.0, 20.0, 0.0)
    found = fast_mode.figures(means, temps, bent)
    assert found["long_error_c"] == pytest.approx(20.0 * (105.0 - 30.0) / A)
    assert found["fast_error_c"] == pytest.approx(20.0 * (105.0 - 30.0) / A)
    assert found["fast_less_long_counts"] == 0.0


def test_readings_file_round_trip_and_refusals(tmp_path):
    temps = np.array([27.0, 27.25])
    means = {"fast": np.array([0.5, 0.25]), "precise": np.array([0.4, 0.41]), "long": np.array([0.45, 0.46])}
    path = tmp_path / "readings.csv"
    fast_mode.write_readings(path, temps, means)
    read_temps, read_means = fast_mode.read_readings(path)
    assert read_temps == pytest.approx(temps)
    assert read_means["fast"] == pytest.approx([0.5, 0.25])
    assert read_means["long"] == pytest.approx([0.45, 0.46])
    good = path.read_text().splitlines()
    for bad, message in ((["temp_c,fast_mu,long_mu,precise_mu"] + good[1:], "header"),
                         (good[:2] + ["27.250,0.25,0.41"], "line 3"),
                         (good[:2] + ["27.250,0.25,high,0.46"], "line 3"),
                         (good[:2] + ["27.000,0.25,0.41,0.46"], "rise"),
                         (good[:2] + ["27.250,1.25,0.41,0.46"], "outside"),
                         (good[:2], "fewer")):
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(ValueError, match=message):
            fast_mode.read_readings(path)


def test_main_fails_on_a_missing_input(tmp_path, capsys):
    assert fast_mode.main(["--readings", str(tmp_path / "missing.csv")]) == 1
    assert "missing.csv" in capsys.readouterr().err
    for bad in ([], ["header.svh", "--readings", "readings.csv"], ["--readings", "x.csv", "--record", "out.txt"]):
        with pytest.raises(SystemExit):
            fast_mode.main(bad)

def test_compile_refuses_a_missing_or_garbled_header(tmp_path):
    with pytest.raises(ValueError, match="parameter header"):
        fast_mode.compile_bench(tmp_path / "build", tmp_path / "missing.svh")
    garbled = tmp_path / "garbled.svh"
    garbled.write_text("// no parameters\n")
    with pytest.raises(ValueError, match="parameter header"):
        fast_mode.compile_bench(tmp_path / "build", garbled)


def test_model_sweep_reads_every_window_near_the_long_reading(tmp_path):
    image = fast_mode.compile_bench(tmp_path, ROOT / "tests" / "cases" / "model_typical.svh")
    temps = fast_mode.grid(27.0, 27.25, 0.25)
    means = fast_mode.sweep(image, temps, 0.25, 2)
    assert (means["fast"] - means["long"]) * 1024 == pytest.approx([0.0, 0.0], abs=2.5)
    assert (means["precise"] - means["long"]) * 16384 == pytest.approx([0.0, 0.0], abs=2.5)
    assert A * means["long"] + B == pytest.approx(temps, abs=1.0)


def test_sensor_bench_clocks(monkeypatch):
    sensor = load_sensor()
    monkeypatch.delenv("LEITHO_CLOCKS", raising=False)
    assert sensor.arguments([]).clocks == 256
    assert sensor.arguments(["--clocks", "64"]).clocks == 64
    monkeypatch.setenv("LEITHO_CLOCKS", "16")
    assert sensor.arguments([]).clocks == 16
    assert sensor.arguments(["--clocks", "64"]).clocks == 64
    args = sensor.arguments(["--clocks", "64", "--reltol", "2.5e-5", "--max-step", "5e-9"])
    assert (args.reltol, args.max_step) == (2.5e-5, 5e-9)
    for bad in (["--clocks", "63"], ["--clocks", "2"], ["--clocks", "many"], ["--max-step", "1e-6"]):
        with pytest.raises(SystemExit):
            sensor.arguments(bad)
    monkeypatch.setenv("LEITHO_CLOCKS", "sixteen")
    with pytest.raises(SystemExit):
        sensor.arguments([])


def test_sensor_bench_word(monkeypatch):
    sensor = load_sensor()
    monkeypatch.delenv("LEITHO_WORD", raising=False)
    assert sensor.arguments([]).word == 0
    assert sensor.arguments(["--word", "144"]).word == 144
    monkeypatch.setenv("LEITHO_WORD", "16")
    assert sensor.arguments([]).word == 16
    for bad in (["--word", "256"], ["--word", "-1"], ["--word", "x"]):
        with pytest.raises(SystemExit):
            sensor.arguments(bad)
    monkeypatch.setenv("LEITHO_WORD", "word")
    with pytest.raises(SystemExit):
        sensor.arguments([])

    # word 144 is -16: bit 4 and the sign bit to vdd, the rest to ground
    text = sensor.deck("header.spice", "cells.spice", 1.8, 8, word=144)
    tied = {line.split()[1]: line.split()[2] for line in text.splitlines() if line.startswith("rtrim")}
    assert tied == {f"trim{k}": ("vdd" if k in (4, 7) else "0") for k in range(8)}

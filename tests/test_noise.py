"""Reading noise from .noise runs"""

import math

import numpy as np
import pytest

from leitho import noise
from leitho.measure import sinc2_window

A_C = 687.0


def listing(devices, flicker=None, total=None):
    """noise2 listing text in ngspice's naming, with resistors named r... or ....rbody and MOSFETs otherwise."""
    flicker = flicker or {}
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in devices.values()))
    lines = [f"onoise_total = {total:.9e}", f"inoise_total = {10 * total:.9e}"]
    for name, value in devices.items():
        if name.startswith("r") or name.endswith(".rbody"):
            label = name if name.startswith("r") else f"r.{name}"
            lines.append(f"onoise_total_{label} = {value:.9e}")
            lines.append(f"onoise_total_{label}_thermal = {value:.9e}")
        else:
            lines.append(f"onoise_total.m.{name}.msky130_fd_pr__nfet_01v8 = {value:.9e}")
            lines.append(f"onoise_total.m.{name}.msky130_fd_pr__nfet_01v8.id = {value:.9e}")
            lines.append(f"onoise_total.m.{name}.msky130_fd_pr__nfet_01v8.1overf = {flicker.get(name, 0.0):.9e}")
    return "\n".join(lines) + "\n"


def parse(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


PHASE1 = parse(listing({"xsc_1.xn_t1s": 6e-4, "xbias_1.xr.rbody": 2e-4, "rsup": 1e-5}))
PHASE2 = parse(listing({"xota1_2.x1": 3e-3, "xota1_2.x2": 3e-3, "xsc_2.xn_t1i": 4e-4}, {"xota1_2.x1": 2e-3}))


def test_white_noise_through_the_window():
    # 20,000 readings of white noise of 1e-3 mu a clock
    generator = np.random.default_rng(7)
    sigma = 1e-3
    samples = generator.normal(0.0, sigma, size=(20000, 256))
    measured = np.std(samples @ sinc2_window(256)) * A_C
    assert noise.reading_noise_c(sigma, A_C) == pytest.approx(measured, rel=0.03)


def test_window_gain_has_its_closed_form():
    half = 128
    assert noise.window_gain(256) == pytest.approx(math.sqrt((2 * half ** 2 + 1) / (3 * half ** 3)), rel=1e-12)


def test_charge_over_full_scale():
    assert noise.clock_noise_mu(1e-3, 1.25) == pytest.approx(8e-4)


def test_ktc_of_a_known_capacitor():
    # kT*C at 27 C on 510 fF is 4.595e-17 C rms, or 1.149e-3 of a 40 fF unit times 1 V
    charge = 1.149e-3
    expected = noise.reading_noise_c(noise.clock_noise_mu(charge, 1.29), A_C)
    assert noise.ktc_c_rms(510e-15, 40e-15, 1.29, A_C, 27.0) == pytest.approx(expected, rel=1e-3)


def test_devices_and_flicker_are_read():
    total, flicker = noise.device_noise(PHASE2)
    assert total["xota1_2.x1.msky130_fd_pr__nfet_01v8"] == pytest.approx(3e-3)
    assert flicker["xota1_2.x1.msky130_fd_pr__nfet_01v8"] == pytest.approx(2e-3)
    assert noise.part_noise(total, noise.OTA1) == pytest.approx(math.sqrt(2) * 3e-3)
    resistors, _ = noise.device_noise(PHASE1)
    assert noise.part_noise(resistors, *noise.POLY_BODY) == pytest.approx(2e-4)
    assert noise.part_noise(resistors, "rsup") == pytest.approx(1e-5)


def test_estimate_adds_both_phases():
    figures = noise.estimate(PHASE1, [PHASE2], 1.29, A_C)
    clock = math.hypot(PHASE1["onoise_total"], PHASE2["onoise_total"]) / 1.29
    assert figures["clock_mu_rms"] == pytest.approx(clock)
    assert figures["estimate_c_rms"] == pytest.approx(noise.reading_noise_c(clock, A_C))
    assert figures["phi2_ota1_c_rms"] == pytest.approx(noise.reading_noise_c(math.sqrt(2) * 3e-3 / 1.29, A_C))
    parts = math.hypot(figures["phi1_c_rms"], math.hypot(figures["phi2_ota1_c_rms"], figures["phi2_other_c_rms"]))
    assert parts == pytest.approx(figures["estimate_c_rms"])


def test_worse_phi2_branch_is_used_in_either_order():
    quieter = parse(listing({"xota1_2.x1": 1e-3, "xsc_2.xn_t1i": 4e-4}))
    forward = noise.estimate(PHASE1, [PHASE2, quieter], 1.29, A_C)
    backward = noise.estimate(PHASE1, [quieter, PHASE2], 1.29, A_C)
    assert forward == backward == noise.estimate(PHASE1, [PHASE2], 1.29, A_C)


@pytest.mark.parametrize("text", [
    "",
    "onoise_total = 1e-3\n",
    listing({"xota1_2.x1": 3e-3}).replace("onoise_total = ", "onoise_all = "),
    listing({"xota1_2.x1": 3e-3}, total=6e-3),
    listing({"xota1_2.x1": 3e-3, "xota1_2.x2": -1e-3}),
    listing({"xota1_2.x1": 3e-3}).replace("3.000000000e-03\nonoise_total.m.xota1_2.x1.msky130_fd_pr__nfet_01v8.id",
                                          "nan\nonoise_total.m.xota1_2.x1.msky130_fd_pr__nfet_01v8.id"),
    "onoise_total = 1e-3\nonoise_total_rsup = one\n",
])
def test_garbled_listing_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.device_noise(noise.read_listing(path))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_listing(tmp_path / "absent.txt")
    assert noise.main([str(tmp_path / "op.txt"), str(tmp_path / "a.txt"), str(tmp_path / "b.txt"), "--temp", "27"]) != 0


def test_silent_parts_fail():
    silent_switches = parse(listing({"xsc_1.xn_t1s": 0.0, "xbias_1.xr.rbody": 2e-4}))
    silent_ota = parse(listing({"xota1_2.x1": 0.0, "xsc_2.xn_t1i": 4e-4}))
    with pytest.raises(ValueError):
        noise.estimate(silent_switches, [PHASE2], 1.29, A_C)
    with pytest.raises(ValueError):
        noise.estimate(PHASE1, [silent_ota], 1.29, A_C)
    with pytest.raises(ValueError):
        noise.estimate(PHASE1, [], 1.29, A_C)


@pytest.mark.parametrize("call", [
    lambda: noise.reading_noise_c(math.nan, A_C),
    lambda: noise.reading_noise_c(1e-3, 0.0),
    lambda: noise.clock_noise_mu(-1e-3, 1.29),
    lambda: noise.clock_noise_mu(1e-3, 0.0),
])
def test_garbled_numbers_fail(call):
    with pytest.raises(ValueError):
        call()

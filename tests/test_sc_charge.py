"""Phase-edge charge on the second integrator"""

import numpy as np
import pytest

from leitho import sc_charge

PERIOD = 1e-6
VDD = 1.8
VCM = 0.6
SHIFT = 10e-3
CF = 1e-12
C2S = 240e-15
SETTLE = 6e-18

# phase line high times within a clock, as fractions of the period
HIGH = {"phi1": (0.02, 0.48), "phi1a": (0.01, 0.47), "phi2": (0.52, 0.98), "phi2a": (0.51, 0.97)}


def trace(offset=3e-3, clocks=7.3, stuck=None, vg2_level=VCM, wobble=0.0):
    """A run whose edges move what an OTA2 offset of offset would, one step at the rise of phi2."""
    t = np.arange(0.0, clocks * PERIOD, 1e-9)
    phase = (t / PERIOD) % 1.0
    lines = {}
    for name, (rise, fall) in HIGH.items():
        high = (phase > rise) & (phase < fall)
        lines[name] = np.where(high, VDD, 0.0)
        lines[name + "_b"] = VDD - lines[name]
    if stuck:
        lines[stuck] = np.full_like(t, VDD)

    # vg2 steps up at 4.75 us; each clock moves -C2s (offset + vg2 - vcm) into vg2 at 0.6 of the period
    vg2 = np.where(t < 4.75 * PERIOD, vg2_level, vg2_level + SHIFT)
    out2 = np.zeros_like(t)
    for clock in range(int(clocks) + 1):
        level = VCM if (clock + 0.6) * PERIOD < 4.75 * PERIOD else VCM + SHIFT
        charge = -C2S * (offset + level - VCM) + (wobble if clock == 3 else 0.0)
        out2 -= np.where(t >= (clock + 0.6) * PERIOD, charge / CF, 0.0)
    return t, vg2, out2, lines


def write(path, t, vg2, out2, lines):
    names = ["time", "v(vg2)", "v(out2)"] + [f"v({name})" for name in lines]
    data = np.column_stack([t, vg2, out2] + list(lines.values()))
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.12e")
    return path


def run(path):
    return sc_charge.offset_from_run(path, CF, VDD, VCM, PERIOD, (2, 3), (5, 6), SHIFT, SETTLE)


# charge over one period

def test_window_charge_reads_the_capacitor_with_its_sign():
    t = np.linspace(0.0, 1e-6, 101)
    vg2 = np.full_like(t, VCM)
    out2 = np.where(t > 0.5e-6, -1e-3, 0.0)
    assert sc_charge.window_charge(t, vg2, out2, CF, 0.25e-6, 0.75e-6) == pytest.approx(1e-15, rel=1e-9)
    assert sc_charge.window_charge(t, vg2, -out2, CF, 0.25e-6, 0.75e-6) == pytest.approx(-1e-15, rel=1e-9)


def test_window_holds_every_edge_once():
    t, vg2, out2, lines = trace()
    start, stop = sc_charge.period_window(2, PERIOD)
    assert (start, stop) == pytest.approx((2.25e-6, 3.25e-6))
    assert sc_charge.edge_faults(t, lines, VDD / 2, start, stop) == []


# equivalent offset

def test_offset_from_two_charges():
    offset, c2s = sc_charge.equivalent_offset(-C2S * 2e-3, -C2S * 12e-3, SHIFT)
    assert offset == pytest.approx(2e-3, rel=1e-9)
    assert c2s == pytest.approx(C2S, rel=1e-9)
    offset, _ = sc_charge.equivalent_offset(C2S * 2e-3, -C2S * 8e-3, SHIFT)
    assert offset == pytest.approx(-2e-3, rel=1e-9)


@pytest.mark.parametrize("held, shifted, shift", [(0.0, C2S * SHIFT, SHIFT), (0.0, -2.5 * C2S * SHIFT, SHIFT),
                                                  (0.0, -C2S * SHIFT, 0.0), (float("nan"), 0.0, SHIFT)])
def test_offset_refuses_a_broken_slope(held, shifted, shift):
    with pytest.raises(ValueError):
        sc_charge.equivalent_offset(held, shifted, shift)


# whole run

@pytest.mark.parametrize("offset", [3e-3, -1.5e-3])
def test_run_with_a_known_offset(tmp_path, offset):
    path = write(tmp_path / "sc_charge.txt", *trace(offset))
    found, c2s, held, shifted = run(path)
    assert found == pytest.approx(offset, rel=1e-6)
    assert c2s == pytest.approx(C2S, rel=1e-6)
    assert held == pytest.approx(-C2S * offset, rel=1e-6)


def test_run_with_a_stuck_phase_line_fails(tmp_path):
    path = write(tmp_path / "sc_charge.txt", *trace(stuck="phi2a_b"))
    with pytest.raises(ValueError, match="phases did not run"):
        run(path)


def test_unsettled_run_fails(tmp_path):
    path = write(tmp_path / "sc_charge.txt", *trace(wobble=5 * SETTLE))
    with pytest.raises(ValueError, match="not settled"):
        run(path)


def test_vg2_off_its_level_fails(tmp_path):
    path = write(tmp_path / "sc_charge.txt", *trace(vg2_level=0.138))
    with pytest.raises(ValueError, match="not held"):
        run(path)


def test_short_run_fails(tmp_path):
    path = write(tmp_path / "sc_charge.txt", *trace(clocks=6.0))
    with pytest.raises(ValueError, match="runs past"):
        run(path)


# missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        run(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "sc_charge.txt", *trace())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not numbers"):
        run(path)


def test_file_without_a_column_fails(tmp_path):
    t, vg2, out2, lines = trace()
    del lines["phi2a_b"]
    path = write(tmp_path / "sc_charge.txt", t, vg2, out2, lines)
    with pytest.raises(ValueError, match="no column"):
        run(path)

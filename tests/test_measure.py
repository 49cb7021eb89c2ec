"""Product measurements"""

import math

import numpy as np
import pytest

from leitho import measure


# sinc2 window

def test_sinc2_of_constant_streams():
    assert measure.sinc2_mean(np.ones(256, dtype=int)) == pytest.approx(1.0)
    assert measure.sinc2_mean(np.zeros(256, dtype=int)) == 0.0


def test_sinc2_weights_single_bits():
    def single(index):
        bits = np.zeros(256, dtype=int)
        bits[index] = 1
        return measure.sinc2_mean(bits)

    assert single(127) == pytest.approx(128 / 16384)
    assert single(128) == pytest.approx(127 / 16384)
    assert single(0) == pytest.approx(1 / 16384)
    assert single(254) == pytest.approx(1 / 16384)
    assert single(255) == 0.0


def test_sinc2_of_steps_in_both_orders():
    first_half = np.r_[np.ones(128, dtype=int), np.zeros(128, dtype=int)]
    assert measure.sinc2_mean(first_half) == pytest.approx(8256 / 16384)
    assert measure.sinc2_mean(first_half[::-1]) == pytest.approx(8128 / 16384)


def test_sinc2_of_a_pattern_with_a_known_mean():
    # one 1 in every 4 bits, where the triangle's phases average out to 1/4 within 1/M^2
    bits = np.tile([1, 0, 0, 0], 64)
    assert measure.sinc2_mean(bits) == pytest.approx(0.25, abs=1 / 128 ** 2 * 4)


@pytest.mark.parametrize("bits", [[], [1] * 255, [0, 1, 2, 0], [0, 1, -1, 0], [0.5, 0.5]])
def test_sinc2_refuses_bad_streams(bits):
    with pytest.raises(ValueError):
        measure.sinc2_mean(bits)


# reading

def test_reading_and_its_error():
    assert measure.reading(0.5, 680.0, -288.0) == pytest.approx(52.0)
    assert measure.reading_error(0.5, 680.0, -288.0, 50.0) == pytest.approx(2.0)
    assert measure.reading_error(0.5, 680.0, -288.0, 54.0) == pytest.approx(-2.0)


# crossing and settling

def test_crossing_by_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing_time(t, y, 0.25, "rise") == pytest.approx(0.25)
    assert measure.crossing_time(t, y, 0.25, "fall") == pytest.approx(1.75)
    assert measure.crossing_time(t, y, 0.25, "rise", after=1.0) == pytest.approx(2.25)


def test_crossing_fails_when_never_crossed():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.crossing_time(t, t, 2.0)
    with pytest.raises(ValueError):
        measure.crossing_time(t, t, 0.5, "fall")
    with pytest.raises(ValueError):
        measure.crossing_time(t, t, 0.5, "both")
    with pytest.raises(ValueError):
        measure.crossing_time(t, t[:-1], 0.5)
    with pytest.raises(ValueError):
        measure.crossing_time(t, np.where(t > 0.5, np.nan, t), 0.5)


def test_settling_of_a_first_order_step():
    t = np.linspace(0, 10e-6, 100001)
    y = 2.0 * (1 - np.exp(-t / 1e-6))
    assert measure.settling_time(t, y, 2.0, 0.01) == pytest.approx(1e-6 * math.log(100), rel=1e-4)


def test_settling_after_ringing():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.5, 0.98, 1.001, 1.0])
    assert measure.settling_time(t, y, 1.0, 0.01) == pytest.approx(2 + 0.01 / 0.021)
    assert measure.settling_time(t, -y, -1.0, 0.01) == pytest.approx(2 + 0.01 / 0.021)


def test_settling_fails_when_never_settled():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.settling_time(t, t, 0.5, 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t, t, 0.0, 0.01)


# loop gain

def _two_pole(dc_gain, first, second, frequency):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def _margin(dc_gain, first, second):
    """Phase margin of the two-pole loop, solved on a fine grid."""
    frequency = np.logspace(0, 10, 2000001)
    index = np.argmin(np.abs(np.abs(_two_pole(dc_gain, first, second, frequency)) - 1))
    return 180 - math.degrees(math.atan(frequency[index] / first) + math.atan(frequency[index] / second))


def _write(path, dc_gain, first, second):
    frequency = np.logspace(0, 9, 181)
    gain = _two_pole(dc_gain, first, second, frequency)
    rows = [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    path.write_text(" frequency        lg               lg\n" + "\n".join(rows) + "\n")
    return path


def test_loop_gain_of_a_two_pole_loop(tmp_path):
    gain_db, margin = measure.loop_gain_file(_write(tmp_path / "a.dat", 1000.0, 1e3, 2e6))
    assert gain_db == pytest.approx(60.0, abs=0.01)
    assert margin == pytest.approx(_margin(1000.0, 1e3, 2e6), abs=0.5)
    assert 60 < margin < 70


def test_loop_gain_picks_the_worst_file_in_either_order(tmp_path, capsys):
    good = _write(tmp_path / "phi1.dat", 3000.0, 1e3, 8e6)
    poor = _write(tmp_path / "phi2.dat", 1000.0, 1e3, 0.5e6)
    expected = _margin(1000.0, 1e3, 0.5e6)
    for files in ([good, poor], [poor, good]):
        assert measure.main(["loopgain"] + [str(path) for path in files]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["gain_db"]) == pytest.approx(60.0, abs=0.01)
        assert float(lines["phase_margin_deg"]) == pytest.approx(expected, abs=0.5)
        assert float(lines["gain_db_phi1"]) == pytest.approx(20 * math.log10(3000), abs=0.01)
        assert float(lines["phase_margin_deg_phi1"]) > float(lines["phase_margin_deg"]) + 20


def test_loop_gain_fails_without_a_crossing(tmp_path):
    with pytest.raises(ValueError):
        measure.loop_gain_file(_write(tmp_path / "low.dat", 0.5, 1e3, 2e6))


@pytest.mark.parametrize("text", [
    "",
    " frequency lg lg\n 1 2 3\n",
    " frequency lg lg\n 1 1000 0\n 10 100\n 100 1 0\n",
    " frequency lg lg\n 1 1000 0\n 10 abc 0\n 100 1 0\n",
    " frequency lg lg\n 1 1000 0\n 10 nan 0\n 100 0.1 0\n",
])
def test_loop_gain_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    assert measure.main(["loopgain", str(path)]) != 0


def test_loop_gain_refuses_a_missing_file(tmp_path):
    good = _write(tmp_path / "good.dat", 1000.0, 1e3, 2e6)
    assert measure.main(["loopgain", str(good), str(tmp_path / "absent.dat")]) != 0


# command line

def test_sinc2_command(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(["1"] * 128 + ["0"] * 128) + "\n")
    assert measure.main(["sinc2", str(path)]) == 0
    assert capsys.readouterr().out == f"mu = {8256 / 16384:.6f}\n"
    path.write_text("1 0 1 2\n")
    assert measure.main(["sinc2", str(path)]) != 0


def test_trace_commands(tmp_path, capsys):
    path = tmp_path / "trace.dat"
    t = np.linspace(0, 4e-9, 5)
    path.write_text(" time v(q)\n" + "\n".join(f"{a} {b}" for a, b in zip(t, [0, 0, 0.9, 1.8, 1.8])) + "\n")
    assert measure.main(["crossing", str(path), "--level", "0.9", "--scale", "1e9", "--name", "resolve_ns"]) == 0
    assert capsys.readouterr().out == "resolve_ns = 2\n"
    assert measure.main(["settling", str(path), "--final", "1.8", "--tol", "0.01"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(3e-9 - 0.018 / 0.9 * 1e-9)
    path.write_text(" time v(q)\n0 0\n1e-9\n")
    assert measure.main(["crossing", str(path), "--level", "0.9"]) != 0


def test_reading_command(tmp_path, capsys):
    bits = tmp_path / "bits.txt"
    bits.write_text(" ".join(["1", "0"] * 128))
    fit = tmp_path / "fit.toml"
    fit.write_text("# generated by hand for a test\na_c = 680.0\nb_c = -288.0\n")
    assert measure.main(["reading", str(bits), "--temp", "50", "--fit", str(fit)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    mu = float(lines["mu"])
    assert mu == pytest.approx(8192 / 16384)
    assert float(lines["reading_c"]) == pytest.approx(680 * mu - 288, abs=1e-3)
    assert float(lines["error_c"]) == pytest.approx(680 * mu - 338, abs=1e-3)

    fit.write_text("a_c = 680.0\n")
    assert measure.main(["reading", str(bits), "--temp", "50", "--fit", str(fit)]) != 0
    assert measure.main(["reading", str(bits), "--temp", "50", "--fit", str(tmp_path / "absent.toml")]) != 0


# trim step on the first integrator

def _trim_run(c1, vbe, vcal, sign, decisions, period=1e-6):
    """Trace of x1 and BS whose BS = 1 clocks step by sign*c1*(VBE + V_CAL) in phi2."""
    times, x, bs = [], [], []
    level = 0.0
    for k, decision in enumerate(decisions):
        start = k * period
        step = sign * c1 * ((vbe + vcal) if decision else -11 * 0.05)
        for frac, value in ((0.0, level), (0.5, level), (0.55, level + step), (0.999, level + step)):
            times.append(start + frac * period)
            x.append(value)
            bs.append(1.8 * decision)
        level += step
    return np.array(times), np.array(x), np.array(bs)


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_gain_is_one_for_a_working_trim(sign):
    decisions = [0, 1, 0, 1, 1, 0, 1, 0]
    plus = measure.phase2_steps(*_trim_run(0.11, 0.7, 0.06, sign, decisions), 1e-6, 1, 6, 0.9)
    minus = measure.phase2_steps(*_trim_run(0.11, 0.7, -0.06, sign, decisions), 1e-6, 1, 6, 0.9)
    assert measure.trim_gain(plus, minus, 0.7, 0.06) == pytest.approx(1.0, abs=1e-6)


def test_trim_gain_catches_swapped_nodes_and_a_halved_step():
    decisions = [0, 1, 0, 1, 1, 0, 1, 0]
    plus = measure.phase2_steps(*_trim_run(0.11, 0.7, -0.06, 1, decisions), 1e-6, 1, 6, 0.9)
    minus = measure.phase2_steps(*_trim_run(0.11, 0.7, 0.06, 1, decisions), 1e-6, 1, 6, 0.9)
    assert measure.trim_gain(plus, minus, 0.7, 0.06) == pytest.approx(-1.0, abs=1e-6)
    half_plus = measure.phase2_steps(*_trim_run(0.11, 0.7, 0.03, 1, decisions), 1e-6, 1, 6, 0.9)
    half_minus = measure.phase2_steps(*_trim_run(0.11, 0.7, -0.03, 1, decisions), 1e-6, 1, 6, 0.9)
    assert measure.trim_gain(half_plus, half_minus, 0.7, 0.06) == pytest.approx(0.5, abs=1e-6)


def test_phase2_steps_reads_decisions_and_steps():
    t, x, bs = _trim_run(0.1, 0.7, 0.0, 1, [1, 0, 1])
    steps = measure.phase2_steps(t, x, bs, 1e-6, 0, 3, 0.9)
    assert [decision for decision, _ in steps] == [1, 0, 1]
    assert steps[0][1] == pytest.approx(0.07, rel=1e-3)
    assert steps[1][1] == pytest.approx(-0.1 * 11 * 0.05, rel=1e-3)


def test_trim_gain_fails_without_bs_one_clocks_and_past_the_trace():
    t, x, bs = _trim_run(0.1, 0.7, 0.05, 1, [0, 0, 0])
    steps = measure.phase2_steps(t, x, bs, 1e-6, 0, 3, 0.9)
    with pytest.raises(ValueError):
        measure.trim_gain(steps, steps, 0.7, 0.05)
    with pytest.raises(ValueError):
        measure.phase2_steps(t, x, bs, 1e-6, 0, 5, 0.9)


def test_trimstep_cli_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "trim_step.txt"
    path.write_text("time a b\n0 1 2\n1e-6 1 x\n")
    assert measure.main(["trimstep", str(path)]) == 1
    assert measure.main(["trimstep", str(tmp_path / "missing.txt")]) == 1


# decisions and supply current of the sensor bench

def test_decisions_reads_bs_in_phi2_of_each_clock():
    period = 1e-6
    t = np.linspace(0, 5e-6, 5001)
    # BS changes at the start of each clock, so mid-phi2 sees that clock's value
    pattern = [0, 1, 1, 0, 1]
    bs = np.array([1.8 * pattern[min(int(x / period), 4)] for x in t])
    assert measure.decisions(t, bs, period, 0, 5, 0.9) == pattern
    assert measure.decisions(t, bs, period, 1, 3, 0.9) == [1, 1, 0]


def test_decisions_fails_past_the_trace():
    t = np.linspace(0, 2e-6, 11)
    with pytest.raises(ValueError):
        measure.decisions(t, np.zeros(11), 1e-6, 0, 3, 0.9)


def test_mean_current_of_a_known_waveform():
    t = np.linspace(0, 4e-6, 401)
    current = np.where(t < 2e-6, -10e-6, -30e-6)
    # half the window at 10 uA and half at 30 uA
    assert measure.mean_current(t, current, 1e-6, 3e-6) == pytest.approx(-20e-6, rel=2e-2)
    assert measure.mean_current(t, current, 0.0, 1e-6) == pytest.approx(-10e-6, rel=1e-9)


def test_mean_current_rejects_a_window_outside_the_trace():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.mean_current(t, np.zeros(11), 0.5e-6, 2e-6)


def test_dc_mu_known_balance():
    # 10 * 50 mV against 0.5 V of VBE balances at one half
    assert measure.dc_mu(0.5, 0.05, 10.0) == pytest.approx(0.5)
    assert measure.dc_mu(0.6, 0.05, 10.0) == pytest.approx(0.5 / 1.1)


def test_dc_mu_refuses_a_non_positive_input():
    for args in ((0.0, 0.05, 10.0), (0.6, -0.05, 10.0), (0.6, 0.05, 0.0)):
        with pytest.raises(ValueError):
            measure.dc_mu(*args)


def register_trace(edges, stop=4e-6, vdd=1.8):
    """A register output that starts low and toggles at each given time with a 0.2 ns edge."""
    times, levels, level = [0.0], [0.0], 0.0
    for edge in edges:
        times += [edge, edge + 0.2e-9]
        levels += [level, vdd - level]
        level = vdd - level
    times.append(stop)
    levels.append(level)
    return np.array(times), np.array(levels)


def test_level_changes_of_a_triangle():
    changes = measure.level_changes([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5)
    assert changes == [(pytest.approx(0.5), 1), (pytest.approx(1.5), 0)]


def test_register_that_rises_in_its_clock_passes():
    t, y = register_trace([1.007e-6])
    assert measure.register_faults("rst_b", t, y, 0.9, 1e-6, 1, 0.1e-6) == []
    t, y = register_trace([])
    assert measure.register_faults("swap", t, y, 0.9, 1e-6, None, 1.1e-6) == []


def test_register_upsets_are_found():
    period = 1e-6

    # a 1.3 ns pulse, a rise one clock late, a missing rise and a register that starts high
    glitch = register_trace([1.007e-6, 6.0057e-6, 6.0071e-6], stop=8e-6)
    late = register_trace([2.007e-6])
    assert len(measure.register_faults("rst_b", *glitch, 0.9, period, 1, 0.1e-6)) == 1
    assert "fall at 6.0058 us" in measure.register_faults("rst_b", *glitch, 0.9, period, 1, 0.1e-6)[0]
    assert len(measure.register_faults("chop_r", *late, 0.9, period, 1, 0.1e-6)) == 1
    assert len(measure.register_faults("chop_r", *register_trace([]), 0.9, period, 2, 0.1e-6)) == 1
    assert measure.register_faults("swap", *register_trace([0.5e-6]), 0.9, period, None, 1.1e-6) == [
        "swap is high at 1.1000 us"]
    assert measure.register_faults("swap", *register_trace([0.5e-6]), 0.9, period, None, 0.1e-6) == [
        "swap gave rise at 0.5001 us where no change was due"]


def test_register_check_refuses_a_garbled_trace():
    with pytest.raises(ValueError):
        measure.register_faults("rst_b", [0.0, 2e-6, 1e-6], [0.0, 1.8, 1.8], 0.9, 1e-6, 1, 0.1e-6)
    with pytest.raises(ValueError):
        measure.register_faults("chop_r", *register_trace([]), 0.9, 1e-6, 9, 0.1e-6)


def test_decisions_only_change_early_in_a_clock():
    t, q = register_trace([0.007e-6, 2.0072e-6, 3.0069e-6])
    assert measure.decision_faults(t, q, 0.9, 1e-6) == []
    t, q = register_trace([0.007e-6, 2.5e-6])
    assert measure.decision_faults(t, q, 0.9, 1e-6) == ["the decision changed at 2.5001 us, late in clock 2"]
    t, q = register_trace([0.007e-6, 2.007e-6, 2.009e-6])
    assert measure.decision_faults(t, q, 0.9, 1e-6) == ["the decision changed 2 times in clock 2"]


def test_held_register_passes_in_either_state_and_catches_a_flip():
    low = register_trace([])
    high = register_trace([0.005e-6])
    assert measure.held_faults("chop_r", *low, 0.9, False, 0.1e-6) == []
    assert measure.held_faults("chop_r", *high, 0.9, True, 0.1e-6) == []
    assert measure.held_faults("chop_r", *low, 0.9, True, 0.1e-6) == ["chop_r is low at 0.1000 us"]
    assert measure.held_faults("chop_r", *high, 0.9, False, 0.1e-6) == ["chop_r is high at 0.1000 us"]
    flipped = register_trace([0.005e-6, 2.0056e-6, 2.0069e-6])
    assert measure.held_faults("swap", *flipped, 0.9, True, 1.1e-6) == [
        "swap changed at 2.0057 us and 1 more times"]
    with pytest.raises(ValueError):
        measure.held_faults("swap", *low, 0.9, False, 5e-6)


def trim_step_runs(chops, rst_edges=(1.006e-6,), q_edges=((0.007e-6,),) * 4):
    """Sequence traces of the trim_step deck's four sensors on one time axis."""
    grid = np.linspace(0.0, 7e-6, 70001)

    def on_grid(edges):
        t, y = register_trace(list(edges), stop=7e-6)
        return np.interp(grid, t, y)

    runs = [[on_grid([0.005e-6] if chop else []), on_grid(rst_edges),
             on_grid([0.003e-6] if chop else []), on_grid(q)] for chop, q in zip(chops, q_edges)]
    return grid, runs


def test_trim_step_sequence_passes_and_names_the_upset_run():
    chops = (False, False, True, True)
    t, runs = trim_step_runs(chops)
    assert measure.trim_step_faults(t, runs, chops, 0.9, 1e-6) == []

    # the chop states given the other way round fail chop_r and swap in every run
    assert len(measure.trim_step_faults(t, runs, chops[::-1], 0.9, 1e-6)) == 8

    # a decision that changes twice in clock 3 of run 2
    _, glitched = trim_step_runs(chops, q_edges=((0.007e-6,), (0.007e-6, 3.0075e-6, 3.0077e-6),
                                                  (0.007e-6,), (0.007e-6,)))
    assert measure.trim_step_faults(t, glitched, chops, 0.9, 1e-6) == ["run 2: the decision changed 2 times in clock 3"]

    # a reset register that never rises
    _, stuck = trim_step_runs(chops, rst_edges=())
    assert len(measure.trim_step_faults(t, stuck, chops, 0.9, 1e-6)) == 4


def trim_step_file(path, offset=0.0, vbe=0.7, vcal=0.06, gain=0.1, clocks=7, period=1e-6):
    """A trim_step trace: four sensors at +-V_CAL with CHOP low and high, an offset step in every
    phi2, and time points crowded into the first 10 ns of each half clock, where VBE and V_CAL dip."""
    times = []
    for k in range(2 * clocks):
        start = k * period / 2
        times += list(start + np.linspace(0, 10e-9, 50, endpoint=False))
        times += list(start + np.linspace(10e-9, period / 2, 5, endpoint=False)) + [start + period / 2 - 1e-11]
    t = np.array(times + [clocks * period])
    decisions = [1, 0, 1, 1, 0, 1, 0]
    x1, bs = [], []
    for chop, sign in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
        level, trace, bits = 0.5, [], []
        for time in t:
            clock = min(int(time // period), clocks - 1)
            decision = decisions[clock]
            step = chop * gain * ((vbe + sign * vcal) if decision else -0.6) + offset
            in_phi2 = time - clock * period >= period / 2
            trace.append(0.5 + sum(chop * gain * ((vbe + sign * vcal) if d else -0.6) + offset
                                   for d in decisions[:clock]) + (step if in_phi2 else 0.0))
            bits.append(1.8 * decision)
        x1.append(trace)
        bs.append(bits)
    dip = np.array([0.2 if (time % (period / 2)) < 9.9e-9 else 1.0 for time in t])
    columns = [t, *x1, *bs, vbe * dip, vcal * dip, 0 * t, 0 * t, vcal * dip, 1.8 + 0 * t]
    rst = np.where(t > 1.005e-6, 1.8, 0.0)
    # the latch takes each decision 1 ns after its clock edge
    q = np.array([1.8 * decisions[max(0, int((time - 1e-9) // period))] for time in t])
    for chop in (0, 0, 1, 1):
        level = np.where(t > 0.005e-6, 1.8, 0.0) if chop else 0 * t
        columns += [level, rst, np.where(t > 0.003e-6, 1.8, 0.0) if chop else 0 * t, np.where(t > 0.5e-9, q, 0)]
    np.savetxt(path, np.array(columns).T)


def test_trimstep_reads_time_averaged_nodes_and_splits_an_offset(tmp_path, capsys):
    path = tmp_path / "trim_step.txt"
    trim_step_file(path)
    assert measure.main(["trimstep", str(path), "--clocks", "5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the dips take 2% of the time, so a plain mean over the crowded points would read V_CAL near 30 mV
    assert float(printed["vcal_mv"]) == pytest.approx(60 * (1 - 0.8 * 0.02), rel=1e-3)
    assert float(printed["trim_gain_chop0"]) == pytest.approx(1.0, abs=2e-3)
    assert float(printed["trim_gain_chop1"]) == pytest.approx(1.0, abs=2e-3)

    trim_step_file(path, offset=-0.005)
    assert measure.main(["trimstep", str(path), "--clocks", "5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low, high = float(printed["trim_gain_chop0"]), float(printed["trim_gain_chop1"])
    assert low > 1.05 and high < 0.95
    assert float(printed["trim_gain_both"]) == pytest.approx(1.0, abs=0.01)

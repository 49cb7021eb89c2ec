"""Flow report figures"""

from pathlib import Path

import pytest

from leitho import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# route DRC

def test_clean_route_has_no_violation():
    assert flow.route_drc_count(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_route_takes_the_last_iteration():
    # the excerpt passes through 302 violations before the final 0
    assert "= 302." in case("route_clean.log")
    assert flow.route_drc_count("", case("route_clean.log")) == 0


def test_route_counts_report_markers():
    log = case("route_clean.log").replace("violations = 0.", "violations = 4.")
    assert flow.route_drc_count(case("route_drc_four.rpt"), log) == 4


def test_route_takes_the_larger_count_in_both_orders():
    report = case("route_drc_four.rpt")
    more = case("route_clean.log").replace("violations = 0.", "violations = 6.")
    assert flow.route_drc_count(report, more) == 6
    assert flow.route_drc_count(report, case("route_clean.log")) == 4


def test_cut_route_report_fails():
    with pytest.raises(ValueError, match="violation types"):
        flow.route_drc_count(case("route_drc_cut.rpt"), case("route_clean.log"))
    with pytest.raises(ValueError, match="violation types"):
        flow.route_drc_count("route aborted\n", case("route_clean.log"))


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ValueError, match="Number of violations"):
        flow.route_drc_count("", log)
    garbled = case("route_clean.log").replace("violations = 0.", "violations = nan.")
    with pytest.raises(ValueError, match="not a count"):
        flow.route_drc_count("", garbled)


# antennas

def test_antenna_nets_are_read():
    assert flow.antenna_count(case("timing_slow.log")) == 0
    assert flow.antenna_count(case("timing_hold_first.log")) == 3


def test_missing_antenna_check_fails():
    with pytest.raises(ValueError, match="antenna"):
        flow.antenna_count(case("timing_slow.log").replace("ANT-0002", "ANT-0009"))


# slack

def test_slacks_of_a_routed_corner():
    assert flow.corner_slacks(case("timing_slow.log")) == (pytest.approx(476.9604), pytest.approx(0.6058))


def test_slacks_in_either_order_and_sign():
    setup, hold = flow.corner_slacks(case("timing_hold_first.log"))
    assert (setup, hold) == (pytest.approx(-0.3125), pytest.approx(1.25))
    assert min(setup, hold) == pytest.approx(-0.3125)


def test_main_prints_the_worst_of_each_corner(tmp_path, capsys):
    (tmp_path / "route.log").write_text(case("route_clean.log"))
    (tmp_path / "route.rpt").write_text("")
    arguments = ["--route-drc", str(tmp_path / "route.rpt"), "--route-log", str(tmp_path / "route.log"),
                 "--slow", str(CASES / "timing_slow.log"), "--fast", str(CASES / "timing_hold_first.log")]
    assert flow.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "violations = 3\n" in printed
    assert "slack_slow_ns = 0.6058\n" in printed
    assert "slack_fast_ns = -0.3125\n" in printed

    swapped = arguments[:4] + ["--slow", arguments[7], "--fast", arguments[5]]
    assert flow.main(swapped) == 0
    printed = capsys.readouterr().out
    assert "slack_slow_ns = -0.3125\n" in printed
    assert "slack_fast_ns = 0.6058\n" in printed


@pytest.mark.parametrize("change", [
    ("worst slack min 0.6058\n", ""),
    ("worst slack max 476.9604", "worst slack max INF"),
    ("worst slack max 476.9604", "worst slack max 476.96.04"),
    (" time 1ns", " time 1ps"),
    (" time 1ns\n", ""),
])
def test_garbled_timing_fails(change):
    with pytest.raises(ValueError):
        flow.corner_slacks(case("timing_slow.log").replace(*change))


def test_loose_constraints_fail():
    with pytest.raises(ValueError, match="port 'nothing' not found"):
        flow.corner_slacks(case("timing_loose.log"))
    without_unmatched_port = case("timing_loose.log").split("\n", 1)[1]
    with pytest.raises(ValueError, match="missing set_output_delay"):
        flow.corner_slacks(without_unmatched_port)


def test_repeated_slack_fails():
    text = case("timing_slow.log") + "worst slack min -2.0000\n"
    with pytest.raises(ValueError, match="twice"):
        flow.corner_slacks(text)


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    arguments = ["--route-drc", str(tmp_path / "absent.rpt"), "--route-log", str(CASES / "route_clean.log"),
                 "--slow", str(CASES / "timing_slow.log"), "--fast", str(CASES / "timing_slow.log")]
    assert flow.main(arguments) == 1
    assert "no file" in capsys.readouterr().err

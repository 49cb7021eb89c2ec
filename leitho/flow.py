"""Flow report figures"""

import argparse
import math
import re
import sys
from pathlib import Path

DRC_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_BOX = re.compile(r"^\s*bbox = \(.*\) - \(.*\) on Layer", re.MULTILINE)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
TIME_UNIT = re.compile(r"^\s*time 1(\S+)\s*$", re.MULTILINE)
LOOSE_TIMING = re.compile(r"^(Warning: There (?:is|are) .*|\[WARNING STA-\d+\].*)$", re.MULTILINE)


def _count(text, what):
    try:
        value = int(text)
    except ValueError:
        raise ValueError(f"{what} is not a count: {text!r}") from None
    if value < 0:
        raise ValueError(f"{what} is negative: {value}")
    return value


def route_drc_count(report, log):
    """Detailed-route violations, the larger of the marker report's and the router's last count."""
    markers = len(DRC_MARKER.findall(report))
    if report.strip() and (markers == 0 or len(DRC_BOX.findall(report)) != markers):
        raise ValueError("the route DRC report is not a list of violation types with their boxes")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ValueError("the route log has no 'Number of violations' line")
    return max(markers, _count(counts[-1], "the router's violation count"))


def antenna_count(log):
    """Nets that break the antenna rule, from the last check in a log."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise ValueError("the log has no antenna check ('Found N net violations')")
    return _count(counts[-1], "the antenna count")


def corner_slacks(log):
    """Worst setup and hold slack in ns of one corner's timing log."""
    # a name that matches nothing or an unconstrained path only warns, so refuse the log
    loose = LOOSE_TIMING.findall(log)
    if loose:
        raise ValueError(f"the constraints leave paths out: {loose[0]}")
    units = TIME_UNIT.findall(log)
    if units != ["ns"]:
        raise ValueError(f"the timing log must report its time unit once as 1ns, not {units}")
    slacks = {}
    for check, text in WORST_SLACK.findall(log):
        if check in slacks:
            raise ValueError(f"the timing log reports the worst {check} slack twice")
        try:
            slacks[check] = float(text)
        except ValueError:
            raise ValueError(f"the worst {check} slack is not a number: {text!r}") from None
        if not math.isfinite(slacks[check]):
            raise ValueError(f"the worst {check} slack is {text}, so no path of that kind is timed")
    for check in ("max", "min"):
        if check not in slacks:
            raise ValueError(f"the timing log has no 'worst slack {check}' line")
    return slacks["max"], slacks["min"]


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no file at {path}")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leitho.flow")
    parser.add_argument("--route-drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed route step's log")
    parser.add_argument("--slow", required=True, help="timing log of the slow corner")
    parser.add_argument("--fast", required=True, help="timing log of the fast corner")
    args = parser.parse_args(argv)

    try:
        route = route_drc_count(_read(args.route_drc), _read(args.route_log))
        timing = {corner: _read(path) for corner, path in (("slow", args.slow), ("fast", args.fast))}
        antennas = max(antenna_count(text) for text in timing.values())
        slacks = {corner: corner_slacks(text) for corner, text in timing.items()}
    except ValueError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"route_drc = {route}")
    print(f"antenna_nets = {antennas}")
    print(f"violations = {route + antennas}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

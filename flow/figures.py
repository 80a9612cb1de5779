# Controller flow figures

import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(ValueError):
    pass


def only_match(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"expected one {what}, found {len(matches)}")
    return matches[0]


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {word!r}")
    return value


def corner_slacks(text):
    """Corner name, worst setup slack and worst hold slack of one timing log."""
    corner = only_match(r"^timing: corner (\S+)\s*$", text, "corner line")

    # Refuse a run whose constraints leave paths untimed
    gaps = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if gaps:
        raise ReportError(f"{corner}: constraints incomplete: {gaps[0]}")

    setup = only_match(r"^worst slack max (\S+)\s*$", text, "setup slack")
    hold = only_match(r"^worst slack min (\S+)\s*$", text, "hold slack")
    return corner, number(setup, f"{corner} setup slack"), number(hold, f"{corner} hold slack")


def route_violations(log_text, report_text):
    """DRC violations left by the detailed router, from its log, checked against its report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise ReportError("the route log has no final violation count")
    count = int(counts[-1])

    # The router leaves its report empty when the layout is clean
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if report_text.strip() and listed == 0:
        raise ReportError("the route DRC report lists no violation in a form that can be read")
    if listed != count:
        raise ReportError(f"the route log counts {count} violations but its report lists {listed}")
    return count


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    nets = only_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, "antenna net count")
    only_match(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, "antenna pin count")
    return int(nets)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the controller flow's figures.")
    parser.add_argument("--timing", nargs="+", required=True, help="one timing log for each corner")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--antennas", required=True)
    args = parser.parse_args(argv)

    try:
        setups, holds = [], []
        for path in args.timing:
            corner, setup, hold = corner_slacks(read(path))
            print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
            setups.append(setup)
            holds.append(hold)
        drc = route_violations(read(args.route_log), read(args.drc_report))
        antennas = antenna_violations(read(args.antennas))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {drc} routing DRC violations, {antennas} antenna violations")
    print(f"setup_slack_ns = {min(setups):.3f}")
    print(f"hold_slack_ns = {min(holds):.3f}")
    print(f"violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Controller flow figures

import argparse
import itertools
import json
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


ANALOG_OUTPUTS = ["track", "cmp_en"] + [f"dac[{bit}]" for bit in range(8)] + [f"dac_n[{bit}]" for bit in range(8)]
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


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


def section(text, first, last, what):
    """The lines between two markers of the timing script."""
    found = re.search(rf"^timing: {first}\s*$(.*?)^timing: {last}\s*$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ReportError(f"the timing log has no {what}")
    return found[1]


def worst_path(text, first, last, slack, what):
    """Start and end point of the path with the least slack in one section, which must give that slack."""
    paths = re.findall(r"^Startpoint: (\S+).*?^Endpoint: (\S+).*?^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)",
                       section(text, first, last, what), re.MULTILINE | re.DOTALL)
    if not paths:
        raise ReportError(f"the {what} holds no path")
    start, end, least = min(((start, end, number(value, f"{what} slack")) for start, end, value in paths),
                            key=lambda path: path[2])
    if abs(least - slack) > 5e-4:
        raise ReportError(f"the {what} ends in {least:.3f} ns, not the worst slack {slack:.3f} ns")
    return start, end


def analog_delays(text):
    """Arrival of each analog output, from the clock port, in ns."""
    rows = re.findall(r"^(\S+) \(output\)\s+(\S+)\s+(\S+)\s+(\S+)", section(text, "analog outputs", "end",
                      "analog output report"), re.MULTILINE)
    delays = {name: number(arrival, f"{name} arrival") for name, _, arrival, _ in rows}
    missing = [name for name in ANALOG_OUTPUTS if name not in delays]
    if missing or len(rows) != len(ANALOG_OUTPUTS):
        raise ReportError(f"the analog output report lists {len(rows)} outputs, missing {missing}")
    return delays


def spice_number(word, what):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)s?", word.lower())
    if not found:
        raise ReportError(f"{what} is not a SPICE number: {word!r}")
    return number(found[1], what) * SPICE_SCALE[found[2]]


def deck_delay(text):
    """The controller's output delay in the top level's d_cosim model, in ns."""
    model = only_match(r"^\.model\s+obelisk_controller\s+d_cosim\((.*)\)\s*$", text, "controller model")
    delay = only_match(r"\bdelay\s*=\s*(\S+?)(?=[\s)]|$)", model, "controller delay")
    return spice_number(delay, "controller delay") * 1e9


def output_budget(text):
    """The SDC's budget from the clock edge to the analog outputs, in ns."""
    return number(only_match(r"^set analog_budget (\S+)\s*$", text, "analog budget"), "analog budget")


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


def design_area(text):
    """Cell area of the routed block, in um2."""
    return number(only_match(r"^Design area (\S+) um\^2 ", text, "design area"), "design area")


COPIES = 3


def registers(text):
    """Each register's name and centre from the register list, in um."""
    body = re.search(r"^registers: begin\s*$(.*?)^registers: end\s*$", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise ReportError("the register list is missing or cut short")
    places = {}
    for line in body[1].strip().splitlines():
        found = re.fullmatch(r"register: (\S+) (\S+) (\S+) (\S+)", line.strip())
        if not found:
            raise ReportError(f"unreadable register line: {line!r}")
        name = found[1].replace("\\", "")
        places[name] = (number(found[3], f"{name} x"), number(found[4], f"{name} y"))
    if not places:
        raise ReportError("the register list is empty")
    return places


def copy_groups(places):
    """The copies of each register bit, found by the copy index in the instance name."""
    groups = {}
    for name, place in places.items():
        found = re.fullmatch(r"copies\[(\d+)\]\.copy/(.+)", name)
        if not found:
            raise ReportError(f"register {name} belongs to no copy")
        groups.setdefault(found[2], {})[int(found[1])] = place
    for bit, copies in groups.items():
        if sorted(copies) != list(range(COPIES)):
            raise ReportError(f"register {bit} has copies {sorted(copies)}, not one in each of {COPIES}")
    return groups


def plain_registers(text):
    """Register bits of one copy, from the width of its state port in the RTL, which a plain
    controller holds once."""
    try:
        design = json.loads(text)
        ports = [module["ports"]["now"] for name, module in design["modules"].items()
                 if name.startswith("sar_controller_copy")]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"the copy's port list can't be read: {error}") from None
    if len(ports) != 1:
        raise ReportError(f"expected one copy module with a state port, found {len(ports)}")
    return len(ports[0]["bits"])


def closest_copies(groups):
    """The register bit whose two nearest copies are closest together, and their distance."""
    distances = [(math.dist(first, second), bit) for bit, copies in groups.items()
                 for first, second in itertools.combinations(copies.values(), 2)]
    distance, bit = min(distances)
    return bit, distance


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the controller flow's figures.")
    parser.add_argument("--timing", nargs="+", required=True, help="one timing log for each corner")
    parser.add_argument("--delay-corner", required=True, help="the corner whose output delays the benches use")
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--deck", required=True, help="the top level with the controller's d_cosim model")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--antennas", required=True)
    parser.add_argument("--registers", required=True, help="area and register list of the routed block")
    parser.add_argument("--copy-ports", required=True, help="the RTL's copy module as Yosys JSON")
    args = parser.parse_args(argv)

    try:
        setups, holds, delays = [], [], None
        for path in args.timing:
            text = read(path)
            corner, setup, hold = corner_slacks(text)
            setup_path = worst_path(text, "setup path", "hold path", setup, f"{corner} setup report")
            hold_path = worst_path(text, "hold path", "analog outputs", hold, f"{corner} hold report")
            print(f"flow: {corner}, setup slack {setup:.3f} ns from {setup_path[0]} to {setup_path[1]}")
            print(f"flow: {corner}, hold slack {hold:.3f} ns from {hold_path[0]} to {hold_path[1]}")
            setups.append(setup)
            holds.append(hold)
            if corner == args.delay_corner:
                delays = analog_delays(text)
        if delays is None:
            raise ReportError(f"no timing log of {args.delay_corner}")
        budget = output_budget(read(args.sdc))
        cosim = deck_delay(read(args.deck))
        drc = route_violations(read(args.route_log), read(args.drc_report))
        antennas = antenna_violations(read(args.antennas))
        register_text = read(args.registers)
        area = design_area(register_text)
        groups = copy_groups(registers(register_text))
        plain = plain_registers(read(args.copy_ports))
        if len(groups) != plain:
            raise ReportError(f"each copy holds {len(groups)} registers, but the RTL's copy has {plain} bits")
        closest_bit, closest = closest_copies(groups)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    slowest = max(delays, key=delays.get)
    print(f"flow: {args.delay_corner}, clock port to " + ", ".join(f"{name} {delays[name]:.3f}" for name in
                                                                      ANALOG_OUTPUTS) + " ns")
    print(f"flow: {drc} routing DRC violations, {antennas} antenna violations")
    print(f"flow: the benches delay the controller's outputs by {cosim:.3f} ns, against {delays[slowest]:.3f} ns "
          f"to {slowest} and the SDC's {budget:.3f} ns")
    print(f"flow: {COPIES * len(groups)} registers, {COPIES} copies of the plain controller's {plain}, "
          f"{area:.0f} um2 of cells")
    print(f"flow: the closest two copies of one register are those of {closest_bit}, {closest:.2f} um apart")
    print(f"setup_slack_ns = {min(setups):.3f}")
    print(f"hold_slack_ns = {min(holds):.3f}")
    print(f"violations = {drc + antennas}")
    print(f"analog_delay_ns = {delays[slowest]:.3f}")
    print(f"cosim_delay_ns = {cosim:.3f}")
    print(f"cosim_delay_margin_ns = {cosim - max(delays[slowest], budget):.3f}")
    print(f"registers = {COPIES * len(groups)}")
    print(f"plain_registers = {plain}")
    print(f"area_um2 = {area:.0f}")
    print(f"copy_distance_um = {closest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

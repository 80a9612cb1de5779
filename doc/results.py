#!/usr/bin/env python3
"""Write the results table of the README and the datasheet from sign-off reports"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results table: written by doc/results.py from report.json; do not edit by hand -->"
END = "<!-- end of results table -->"
TARGETS = ["README.md", "doc/datasheet.md"]
ITEM = re.compile(r"^(?P<figure>[-+0-9.eE]+)\s*(?P<unit>[^(]*?)\s*\((?P<limit>[^)]*)\) at (?P<corner>[\w-]+)(?P<rest>.*)$")


def rows(report, config):
    """One row per spec item of one configuration's report."""
    found = []
    spec = report["checks"].get("spec")
    if spec is None:
        raise ValueError(f"{config}: the report has no spec check")
    for check in ("drc", "lvs"):
        for item in report["checks"].get(check, {}).get("items", []):
            found.append((f"{check} of {item['name']}", item["text"], "", "", item["status"]))
    for item in spec["items"]:
        if item["name"] == "corners":
            continue
        match = ITEM.match(item["text"])
        if not match:
            raise ValueError(f"{config}: can't read the item {item['name']}: {item['text']}")
        figure = f"{match['figure']} {match['unit']}".strip()
        spread = re.search(r"(\d+) values from (\S+) to (\S+)", match["rest"])
        statistic = re.search(r"(sigma|mean|3sigma) of (\d+) samples", match["rest"])
        if statistic:
            corner = f"{match['corner']}, {statistic[1]} of {statistic[2]} samples"
        elif spread:
            corner = f"{match['corner']} (worst of {spread[1]})"
        else:
            corner = match["corner"]
        found.append((item["name"], figure, match["limit"], corner, item["status"]))
    return found


def table(reports, revision):
    lines = [START, "", f"Every figure below is from the CI run of revision {revision} (`.ci/run` on a clean clone). "
             "Each is the worst over the corners that its row runs at, named with the corner where it "
             "occurred. Rows of the logic, controller-upset and flow benches run once and show tt; the "
             "flow times its own Liberty corners.", "",
             "| Configuration | Row | Figure | Limit | Worst corner | Status |", "|---|---|---|---|---|---|"]
    for config, path in reports:
        report = json.loads(Path(path).read_text())
        for name, figure, limit, corner, status in rows(report, config):
            lines.append(f"| {config} | {name} | {figure} | {limit} | {corner} | {status} |")
        lines.append(f"| {config} | verdict | {report['verdict']} | | | |")
    lines += ["", END]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--revision", required=True)
    parser.add_argument("reports", nargs="+", help="CONFIG=path/to/report.json")
    options = parser.parse_args(arguments)
    try:
        reports = [entry.split("=", 1) for entry in options.reports]
        if any(len(entry) != 2 for entry in reports):
            raise ValueError("give each report as CONFIG=PATH")
        written = table(reports, options.revision)
        for target in TARGETS:
            text = (ROOT / target).read_text()
            if text.count(START) != 1 or text.count(END) != 1:
                raise ValueError(f"{target} does not hold the results table's markers once")
            head, rest = text.split(START)
            _, tail = rest.split(END)
            (ROOT / target).write_text(head + written + tail)
            print(f"results: table written into {target}")
    except (OSError, ValueError, KeyError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Run times of each bench in a signoff spec folder, for doc/cpu_times.md.

A run starts when signoff opens its log (run.log for a deck, command.log for a command), which it
does once the run has its core, and ends at the last file written in the run's folder. The folder
itself and the run's netlists are written earlier, while the run waits for a core, so they are not
counted. The start is the log's birth time, which the file system must keep.
"""

import argparse
import subprocess
import sys
from pathlib import Path


def run_span(folder):
    """(start, end) in seconds since the epoch of one run folder."""
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
    if len(logs) != 1:
        raise SystemExit(f"run_times: {folder} holds {len(logs)} of run.log and command.log, not one")
    born = int(subprocess.run(["stat", "-c", "%W", str(logs[0])], capture_output=True, text=True,
                              check=True).stdout)
    if born <= 0:
        raise SystemExit(f"run_times: the file system keeps no birth time for {logs[0]}")
    ends = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return float(born), max(ends)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", type=Path, help="a spec folder, such as build/signoff/obelisk/spec")
    options = parser.parse_args(arguments)
    spans = {}
    for bench in sorted(path for path in options.spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            spans[(bench.name, run.name)] = run_span(run)
    if not spans:
        raise SystemExit(f"run_times: {options.spec} holds no runs")
    first = min(start for start, _ in spans.values())
    last = max(end for _, end in spans.values())
    durations = {}
    for (bench, run), (start, end) in spans.items():
        durations.setdefault(bench, {})[run] = end - start
    print(f"spec runs from the first start to the last end: {last - first:.0f} s")
    print("bench | runs | tt (s) | slowest run (s) | sum of runs (s) | starts (s after the first)")
    for bench, runs in sorted(durations.items(), key=lambda item: -sum(item[1].values())):
        starts = sorted(spans[(bench, run)][0] - first for run in runs)
        slowest = max(runs, key=runs.get)
        tt = f"{runs['tt']:.0f}" if "tt" in runs else "-"
        print(f"{bench} | {len(runs)} | {tt} | {runs[slowest]:.0f} ({slowest}) | {sum(runs.values()):.0f} | "
              f"{starts[0]:.0f} to {starts[-1]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

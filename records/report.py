#!/usr/bin/env python3
"""Model records as Markdown, from the run folders of make linearity, make upset-rate and make
controller-upsets"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_low"]


class ReportError(Exception):
    """A run folder holds no finished run."""


def runs(folder, bench):
    """Each run of a bench under folder: (label, corner, sample, figures), nominal runs first."""
    found = []
    for log in sorted(Path(folder).glob(f"*/spec/{bench}/*/command.log")):
        name = log.parent.name
        corner, _, sample = name.partition("_sample_")
        figures = {}
        for line in log.read_text().split("\n"):
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
        found.append((log.parent.parent.parent.parent.name, corner, int(sample) if sample else 0, figures))
    if not found:
        raise ReportError(f"no runs of {bench} under {folder}")
    def order(run):
        corner = CORNER_ORDER.index(run[1]) if run[1] in CORNER_ORDER else len(CORNER_ORDER)
        return (corner, run[1], run[2])

    return sorted(found, key=order)


def complete(figures, names):
    """True when a run printed every figure; a failed run prints none and is listed as failed."""
    return all(name in figures for name in names)


def linearity(folder, revision):
    lines = [
        "# Linearity of the model",
        "",
        "The linearity below is that of the real-number model, with every parameter taken from the block",
        "runs at the corner (model/obelisk_adc_model.sv, benches/model/bench.py). It is measured by the",
        "ramp-histogram method of \"Built-In Self-Test Circuit for Total Ionizing Dose Radiation Effects",
        "in Analog-to-Digital Converters\" (Mikkola et al., section BIST Design Overview): a linear ramp from",
        "-1.02 to +1.02 of full scale is converted 20480 times at 2 MS/s, so each inner code is hit about",
        "78 times. A code's DNL is its hits over the mean hits of codes 1 to 254, less one, and INL is the",
        "running sum of DNL (end-point INL). Codes 0 and 255 also collect the overrange and are left out.",
        "",
        f"The runs are those of `make linearity` at revision {revision}: `signoff sim records/records.toml",
        "linearity` at tt, once nominal and once with four fixed-seed mismatch samples (seeds 1 to 4),",
        "whose capacitor and comparator mismatch reach the model through its parameters. The weights",
        "come from the arrays as extracted from their layout, wiring included.",
        "",
        "| Run | DNL max (LSB) | DNL min (LSB) | \\|INL\\| max (LSB) | Missing codes | Fewest hits | Frames with no word |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, corner, sample, figures in runs(folder, "linearity"):
        name = f"{corner}, mismatch seed {sample}" if sample else f"{corner}, nominal"
        if not complete(figures, ["dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "missing_codes", "fewest_hits",
                                  "no_words"]):
            lines.append(f"| {name} | the run failed and printed no figures (see its command.log) | | | | | |")
            continue
        lines.append(f"| {name} | {figures['dnl_max_lsb']:+.3f} | {figures['dnl_min_lsb']:+.3f} | "
                     f"{figures['inl_max_lsb']:.3f} | {figures['missing_codes']:.0f} | {figures['fewest_hits']:.0f} | "
                     f"{figures['no_words']:.0f} |")
    lines += [
        "",
        "This file is written by records/report.py from the run folders; the transfer curve with DNL and",
        "INL in doc/datasheet.md comes from the nominal run.",
    ]
    return "\n".join(lines) + "\n"


def upsets(folder, revision):
    lines = [
        "# False UPSET and lost words of the model",
        "",
        "With no strike, UPSET can still be set when the two comparators disagree on a residue that lies",
        "between their trip points and noise then makes the re-decision agree. A frame gives no word when",
        "more disagreements come than the six spare cycles can decide again. The rates below are those",
        "of the real-number model over a slow ramp across full scale (8192 frames, 32 a code), with each",
        "comparator's trip point from the model bench's search at the mid-scale word with the top plates",
        "floating after the sample (benches/model/trip.sp), and its input-referred noise estimated from",
        ".noise, all at the corner. The noise is an estimate, because ngspice's devices are silent in",
        "transient. Each corner runs nominal, where the trip points lie within a fraction of a millivolt,",
        "and with four fixed-seed mismatch samples (seeds 1 to 4), whose offset differences are those of",
        "real parts. The search expands the converter's blocks in the converter's order, so a sample's",
        "comparators are those that the converter draws with the same seed. The offset difference is",
        "that of the trip points at the top plates of the model.",
        "",
        f"The runs are those of `make upset-rate` at revision {revision}: `signoff sim records/records.toml",
        "upsets` at every corner.",
        "",
        "| Corner | Run | Offset difference A - B (mV) | False UPSET | Frames with no word | False UPSET rate |",
        "|---|---|---|---|---|---|",
    ]
    worst = None
    for label, corner, sample, figures in runs(folder, "upsets"):
        name = f"mismatch seed {sample}" if sample else "nominal"
        if not complete(figures, ["offset_difference_mv", "frames", "false_upsets", "no_words"]):
            lines.append(f"| {corner} | {name} | the run failed and printed no figures (see its command.log) | | | |")
            continue
        rate = figures["false_upsets"] / figures["frames"]
        if worst is None or rate > worst[0]:
            worst = (rate, corner, sample)
        lines.append(f"| {corner} | {name} | {figures['offset_difference_mv']:+.3f} | {figures['false_upsets']:.0f} of "
                     f"{figures['frames']:.0f} | {figures['no_words']:.0f} | {100 * rate:.1f} % |")
    if worst is None:
        raise ReportError("every upsets run failed")
    rate, corner, sample = worst
    lines += [
        "",
        f"The highest false UPSET rate is {100 * rate:.1f} % of frames, at {corner} "
        f"({'nominal' if not sample else f'mismatch seed {sample}'}).",
        "",
        "This file is written by records/report.py from the run folders.",
    ]
    return "\n".join(lines) + "\n"


REGISTER_LINE = re.compile(r"^upset: (\w+) +(\d+) injections, (\d+) wrong frames, (\d+) unrepaired$")


def controller(folder, revision):
    """The controller-upset bench's single and double flips, from its log."""
    path = Path(folder) / "upset_tb.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None
    figures = {}
    registers, doubles = [], []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = int(match[2])
        match = REGISTER_LINE.match(line.strip())
        if match:
            registers.append(match.groups())
        if line.startswith("double: "):
            fields = [field.strip() for field in line[len("double: "):].split(" | ")]
            if len(fields) != 5:
                raise ReportError(f"unreadable double flip line: {line!r}")
            doubles.append(fields)
    if not complete(figures, ["injections", "wrong_words", "unrepaired", "analog_output_changes"]):
        raise ReportError(f"{path} holds no finished run")
    if not registers or not doubles:
        raise ReportError(f"{path} lists no registers or no double flips")

    lines = [
        "# Upsets in the controller's registers",
        "",
        "Every register of the controller is held in three copies, and each copy loads the vote of the",
        "three copies' next states. The figures below come from the controller-upset bench",
        "(tests/logic/upset_tb.sv), which runs the real-number model with the controller RTL inside, an",
        "ideal parameter file and no noise. It powers the model up, lets it wake, idle and convert four",
        "frames, and flips one bit of one copy 5 ns after an edge, for every bit of every copy after every",
        "edge from the power-down release to the end of the third frame. Frame 1 catches strikes at the",
        "MSB and at bit 3 and takes a repeated disagreement as offset, and frame 2 runs out of spare cycles,",
        "through the model's strike inputs, so the re-decision registers are flipped while they hold",
        "live values. After each flip the run goes on to the end of the next frame and compares CODE,",
        "VALID and UPSET 1 ns and 12 ns after every edge with the unstruck run, and it checks two edges",
        "after the flip that the three copies agree. Power-down resets the model between injections.",
        "",
        f"The run is that of `make controller-upsets` at revision {revision}.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| injections | {figures['injections']} |",
        f"| frames with a differing CODE, VALID or UPSET (wrong_words) | {figures['wrong_words']} |",
        f"| injections after which the copies still differ two edges later (unrepaired) | {figures['unrepaired']} |",
        f"| looks at which TRACK, CMP_EN or the DAC word differ | {figures['analog_output_changes']} |",
        "",
        "| Register | Injections | Wrong frames | Unrepaired |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {count} | {wrong} | {unrepaired} |" for name, count, wrong, unrepaired in registers]
    lines += [
        "",
        "## Two copies in one cycle",
        "",
        "The vote can't mend two copies of one bit flipped in the same cycle, as by one ion track across two",
        "neighbouring copies. The bench flips copies 0 and 1 of a few registers once each and runs the",
        "scenario to its end. A close is listed where CODE, VALID or UPSET differ from the unstruck run,",
        "with the unstruck values after \"for\".",
        "",
        "| Register bit | Flipped | Closes that differ | Looks with differing pins | Copies two edges later |",
        "|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(fields) + " |" for fields in doubles]
    lines += [
        "",
        "This file is written by records/report.py from the bench's log.",
    ]
    return "\n".join(lines) + "\n"


RECORDS = {"linearity": linearity, "upsets": upsets, "controller": controller}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a model record from its run folders.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("folder")
    parser.add_argument("--revision", required=True)
    options = parser.parse_args(arguments)
    try:
        text = RECORDS[options.record](options.folder, options.revision)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

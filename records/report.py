#!/usr/bin/env python3
"""Model records as Markdown, from the run folders of make linearity, make upset-rate and make
controller-upsets"""

import argparse
import re
import sys
import textwrap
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


MAP_FIELDS = ["class", "net", "moment", "polarity", "charge_fc", "code", "error_lsb", "valid", "upset", "outcome",
              "n_um2", "p_um2", "well_um2", "well_source", "plate_mv", "settled_mv", "instances"]
MAP_ORDER = ["top plate", "top switch well", "bottom plate", "input switch well", "DAC driver well", "DAC line",
             "common mode", "comparator clock", "one comparator's clock", "latch output", "latch's other node",
             "clock phase"]
RUN_TIME = re.compile(r"^strike-map: (\w+) at (\w+) took (\d+) s, exit (\d+)$")


def strike_map(folder, revision):
    """The strike map's table, its unflagged cross-section and its runs, from the post logs of make strike-map."""
    folder = Path(folder)
    times = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text().splitlines():
            match = RUN_TIME.match(line.strip())
            if match:
                times[(match[1], match[2])] = (int(match[3]), int(match[4]))
    failed = [f"{bench} at {corner}" for (bench, corner), (_, status) in times.items() if status != 0]
    if failed:
        raise ReportError(f"runs that failed: {', '.join(failed)}")
    rows, runs_seen = {}, []
    for log in sorted(folder.glob("*/spec/*/*/post.log")):
        corner, bench, run = log.parent.name, log.parent.parent.name, log.parents[3].name
        figures, found = {}, []
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
            if line.startswith("map: "):
                fields = [field.strip() for field in line[len("map: "):].split(" | ")]
                if len(fields) != len(MAP_FIELDS) or fields[0] not in MAP_ORDER:
                    raise ReportError(f"{log}: unreadable map line: {line!r}")
                found.append(dict(zip(MAP_FIELDS, fields)))
        if "strikes" not in figures or len(found) != figures["strikes"]:
            raise ReportError(f"{log} holds no finished run")
        if (bench, corner) not in times:
            raise ReportError(f"no run time for {bench} at {corner} in {folder}")
        rows.setdefault(corner, []).extend(found)
        runs_seen.append((bench, corner, run, times[(bench, corner)][0]))
    if "tt" not in rows:
        raise ReportError(f"no strike-map run at tt under {folder}")
    if len(runs_seen) != len(times):
        raise ReportError(f"{len(times)} runs timed under {folder} and {len(runs_seen)} with a post log")
    for corner in rows:
        rows[corner].sort(key=lambda row: MAP_ORDER.index(row["class"]))

    def label(net):
        return net.removeprefix("xadc.")

    def area(row):
        return float(row["n_um2"]) + float(row["p_um2"]) + float(row["well_um2"])

    def table(corner):
        lines = [
            "| Class | Net | Moment | Polarity | Outcome | Code | Error (LSB) | TOPP - TOPN change, peak / left (mV) "
            "| n diffusion (um2) | p diffusion (um2) | Well (um2) |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in rows[corner]:
            well = {"none": "", "estimate": f"{row['well_um2']} (estimate)"}.get(row["well_source"], row["well_um2"])
            lines.append(f"| {row['class']} | {label(row['net'])} | {row['moment']} | {row['polarity']} | "
                         f"{row['outcome']} | {row['code']} | {row['error_lsb']} | {row['plate_mv']} / "
                         f"{row['settled_mv']} | {row['n_um2']} | {row['p_um2']} | {well} |")
        return lines

    def cross_section(corner):
        """Unflagged nets, each top plate with its own side's top-switch well, and the sums.

        The second sum counts every instance of each net's cell once, and a top-switch well once for
        each top plate that brought it in."""
        wells = {row["net"]: row for row in rows[corner] if row["class"] == "top switch well"}
        counted, weights = {}, {}
        for row in rows[corner]:
            if row["outcome"].split(",")[0] != "unflagged":
                continue
            counted[row["net"]] = row
            weights[row["net"]] = int(row["instances"])
            if row["class"] == "top plate":
                side = "xadc.xp.xtop.well" if row["net"] == "xadc.topp" else "xadc.xn.xtop.well"
                if side not in wells:
                    raise ReportError(f"no strike on {side} at {corner}, whose well counts with {row['net']}")
                counted[side] = wells[side]
                weights[side] = 1
        groups, every = set(), 0.0
        for net, row in counted.items():
            group = (row["class"], net.rsplit(".", 1)[-1]) if weights[net] > 1 else net
            if group not in groups:
                groups.add(group)
                every += area(row) * weights[net]
        return counted, sum(area(row) for row in counted.values()), every

    def classes(corner, outcome):
        found = {}
        for row in rows[corner]:
            if row["outcome"].split(",")[0] == outcome:
                nets = found.setdefault(row["class"], [])
                if label(row["net"]) not in nets:
                    nets.append(label(row["net"]))
        return "; ".join(f"{name} ({', '.join(nets)})" for name, nets in found.items()) or "none"

    counted, total, every = cross_section("tt")
    lines = [
        "# Strike map",
        "",
        "The two comparators of Obelisk-Twin catch a strike inside one of them: the pair disagrees, the bit",
        "is decided again in a spare cycle and UPSET is set with the word. A strike on a net that both",
        "comparators read, or on the parts that set up what they read, moves both alike, so the pair has",
        "nothing to disagree on. This record strikes each class of net of the analog macro once with",
        "100 fC (5 ps and 50 ps time constants) at the moment chosen as its worst, and gives the outcome,",
        "the code error and the diffusion and well area on the net, so that you can weigh the cross-section",
        "that gives a wrong word with no flag.",
        "",
        "## Stimulus",
        "",
        "Every frame converts the same input with START held high: vd = 210.9 mV, the middle of code 150.",
        "The input lies half an LSB from both edges of its code, the widest margin any input has, so the",
        "unstruck word does not rest on the comparators' offsets, noise or settling, and any wrong word is",
        "the strike's doing. It lies 22.5 LSB above the MSB transition and far from both ends of the range,",
        "so a shifted plate moves the code by its whole shift without clipping. The residues that the",
        "comparators see for bits 7 to 0 are +22.5, -41.5, -9.5, +6.5, -1.5, +2.5, +0.5 and -0.5 LSB at the",
        "pins (positive where the bit is 1), and one LSB at the pins is about 6.6 mV at the comparator.",
        "",
        "Frame 1 is left alone and every later frame takes one strike. Each strike source is triggered by",
        "the net that governs its moment: CLKC or the struck comparator's own clock for a decision, the",
        "clock pin's falling edge for the controller's read edge, and TOP_ENB, DRV_EN or TRACK in the",
        "sampling sequence. The trigger is delayed in the event domain, so a strike follows the comparator",
        "clock if its rising edge moves later in the cycle. Each strike's current returns through a 0 V",
        "source, and a run fails unless 100 fC (within 2 %) landed in the strike and in the whole run, the",
        "trigger's edge lies where the delay puts it, the struck net moves the strike's way and no further",
        "than junctions allow, and the net is a net of the simulated netlist.",
        "",
        "A strike on n diffusion or on an n-well collects electrons and draws charge from its net, and one on",
        "p diffusion collects holes and pushes charge into it. A net with both is struck in the polarity that",
        "moves it away from its level at that moment, and the top plates are struck both ways. Most strikes",
        "whose effect decays are timed in the decision with the smallest residue that they push against",
        "(bit 0 or bit 1, half an LSB), so that a disturbance of half an LSB at the comparator shows. The",
        "table gives the peak change of TOPP - TOPN within 1 ns of the strike against the unstruck frame,",
        "and the change left 0.5 ns before the clock edge that ends the strike's cycle. A transient peak of",
        "X mV can move any decision whose residue at the comparator is smaller, so at another input the",
        "same strike can give an error of up to about X / 6.6 LSB.",
        "",
        "A strike is caught when UPSET is set and the word is the unstruck one (or the frame gives no word",
        "and UPSET is set), harmless when the word is the unstruck one and UPSET is low, and unflagged when",
        "the word is wrong and UPSET is low. The diffusion is the sum of ad and as of every MOSFET terminal",
        "on the net, through every instance of the netlist that the run simulated (extracted cells as",
        "extracted), split into n and p. A well's area comes from its cell's layout log where the cell is",
        "drawn, and otherwise from the schematic's estimate. Nets are named below the macro's instance.",
        "",
        "## Map at tt",
        "",
    ]
    lines += table("tt")
    for corner in sorted(rows):
        if corner != "tt":
            lines += ["", f"## Top plates and top-switch wells at {corner}", ""]
            lines += table(corner)
    lines += ["", "## Unflagged cross-section", ""]
    if counted:
        lines += textwrap.wrap(
            f"At tt the nets whose strike gave a wrong word with no flag hold {total:.1f} um2 of diffusion and "
            f"well: {', '.join(label(net) for net in counted)}. A top plate counts its own side's top-switch "
            "well, because that well couples onto the plate. Counted over every instance of each of these nets "
            "in the macro (all the input switches' wells, for example), on the assumption that each behaves "
            f"like the one struck, the cross-section is {every:.1f} um2.", 100)
    else:
        lines.append("At tt no strike gave a wrong word with no flag.")
    for corner in sorted(rows):
        if corner != "tt":
            counted_, total_, _ = cross_section(corner)
            nets = ", ".join(label(net) for net in counted_) or "none"
            lines += [""] + textwrap.wrap(f"At {corner}, among the nets struck there, {total_:.1f} um2 gave a "
                                          f"wrong word with no flag ({nets}).", 100)
    lines += ["", "## What UPSET covers", ""]
    lines += textwrap.wrap(
        "UPSET can only flag a strike that makes the two comparators disagree. At tt it was set for the "
        f"strikes into these classes: {classes('tt', 'caught')}. These left the word as it was: "
        f"{classes('tt', 'harmless')}. These gave a wrong word with UPSET low: {classes('tt', 'unflagged')}. "
        "A word with VALID and UPSET high is therefore correct for the strikes that UPSET covers, and a "
        "word with UPSET low can still be wrong after a strike into a class of the last list.", 100)
    lines += [
        "",
        "## Runs",
        "",
        f"The runs are those of `make strike-map` at revision {revision}, each `signoff sim",
        "records/records.toml BENCH --corner CORNER` into its own folder, two at a time on one core each.",
        "",
        "| Bench | Corner | Folder | Run time (s) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {bench} | {corner} | build/records/strike_map/{run} | {seconds} |"
              for bench, corner, run, seconds in runs_seen]
    lines += [
        "",
        "This file is generated: `make strike-map` writes it through `records/report.py strike_map` from",
        "the runs' post logs.",
    ]
    return "\n".join(lines) + "\n"


def sigma(values):
    mean = sum(values) / len(values)
    return mean, (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def trip_spread(folder, revision):
    samples = [(sample, figures) for _, corner, sample, figures in runs(folder, "trip_spread") if sample]
    failed = [sample for sample, figures in samples if not complete(figures, ["trip_a_mv", "trip_b_mv"])]
    done = [(sample, figures) for sample, figures in samples if complete(figures, ["trip_a_mv", "trip_b_mv"])]
    if len(done) < 2:
        raise ReportError(f"fewer than two finished samples of trip_spread under {folder}")
    trip_a = [figures["trip_a_mv"] for _, figures in done]
    trip_b = [figures["trip_b_mv"] for _, figures in done]
    apart = [a - b for a, b in zip(trip_a, trip_b)]
    lines = [
        "# Trip points in the converter",
        "",
        "Each comparator's trip point is the input vd at the pins at which it flips in the MSB decision,",
        "with the top plates floating after a sample as in a conversion, on the second of two decisions a",
        "cycle apart (benches/model/trip.sp). It is searched in the converter's own netlist, so each",
        "mismatch sample draws the values that the converter draws.",
        "",
        f"The runs are those of `make trip-spread` at revision {revision}: `signoff sim records/records.toml",
        f"trip_spread --corner tt --samples {len(samples)}`, fixed seeds 1 to {len(samples)}, with the core,",
        "the arrays and the front end extracted.",
        "",
        "| Sample | A (mV) | B (mV) | A - B (mV) |",
        "|---|---|---|---|",
    ]
    for (sample, figures), difference in zip(done, apart):
        lines.append(f"| {sample} | {figures['trip_a_mv']:+.3f} | {figures['trip_b_mv']:+.3f} | {difference:+.3f} |")
    for sample in failed:
        lines.append(f"| {sample} | the run failed and printed no figures (see its command.log) | | |")
    rows = [("A", trip_a), ("B", trip_b), ("A - B", apart)]
    lines += ["", "| Trip point | Mean (mV) | Sigma (mV) | Lowest (mV) | Highest (mV) |", "|---|---|---|---|---|"]
    for name, values in rows:
        mean, spread = sigma(values)
        lines.append(f"| {name} | {mean:+.3f} | {spread:.3f} | {min(values):+.3f} | {max(values):+.3f} |")
    lines += [
        "",
        "All figures are at the pins. This file is generated: `make trip-spread` writes it through",
        "`records/report.py trip_spread` from the runs' command logs.",
    ]
    return "\n".join(lines) + "\n"


def settling(folder, revision):
    found = {}
    for bench in ("settling", "settling_fine"):
        for _, corner, _, figures in runs(folder, bench):
            found[(bench, corner)] = figures
    corners = [corner for corner in CORNER_ORDER if ("settling", corner) in found or ("settling_fine", corner) in found]
    lines = [
        "# DAC settling at the tolerance of CI and at reltol 1e-5",
        "",
        "The settling bench (benches/settling.py) converts +1.13 V, -1.13 V and half an LSB over",
        "mid-scale twice, once with the bit clock as the converter sees it and once with every high half",
        "cycle held 30 ns longer, and compares the top-plate difference at each comparator clock rise.",
        "Its figure is the worst error, in LSB at the comparator, over every trial after the MSB of the",
        "two full-scale frames and the MSB trial of the mid-scale frame.",
        "",
        f"The runs are those of `make settling-record` at revision {revision}: the settling bench of",
        "signoff/obelisk.toml at the kit's tolerance, as CI runs it, and the same bench with reltol 1e-5",
        "(settling_fine in records/records.toml), at every corner.",
        "",
        "| Corner | Error, CI tolerance (LSB) | Error, reltol 1e-5 (LSB) | MSB at mid-scale, CI tolerance (LSB) | MSB at mid-scale, reltol 1e-5 (LSB) |",
        "|---|---|---|---|---|",
    ]
    names = ["settle_error_lsb", "msb_mid_error_lsb"]

    def shown(bench, corner, name):
        figures = found.get((bench, corner))
        if figures is None:
            return "not run"
        if not complete(figures, names):
            return "failed (see its command.log)"
        return f"{figures[name]:.4f}"

    for corner in corners:
        lines.append(f"| {corner} | {shown('settling', corner, names[0])} | {shown('settling_fine', corner, names[0])} | "
                     f"{shown('settling', corner, names[1])} | {shown('settling_fine', corner, names[1])} |")
    lines += [
        "",
        "The limit is 0.02 LSB at the comparator. This file is generated: `make settling-record` writes",
        "it through `records/report.py settling` from the runs' command logs.",
    ]
    return "\n".join(lines) + "\n"


RECORDS = {"linearity": linearity, "upsets": upsets, "controller": controller, "strike_map": strike_map,
           "trip_spread": trip_spread, "settling": settling}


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

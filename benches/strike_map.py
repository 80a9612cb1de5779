#!/usr/bin/env python3
"""Strike map of the ADC's nets from a transient run"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import words  # noqa: E402
from words import RunError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 31.25e-9
FRAME_CYCLES = 16

# Each strike is 100 fC with 5 ps and 50 ps time constants, as in the comparator strike benches.
STRIKE_CHARGE = words.STRIKE_CHARGE
CHARGE_TOLERANCE = words.CHARGE_TOLERANCE
ONSET_CURRENT = words.ONSET_CURRENT

# The strike starts about 30 ps after its trigger's edge and delay, behind two bridges and a 20 ps ramp.
TRIGGER_SLACK = 0.1e-9

# A net of the circuit moves at least 1 mV under 100 fC (VCM, with about 10 pF, moves about 10 mV),
# and junctions hold it within a diode drop of the rails. A node that the netlist does not hold
# takes the charge on no capacitance at all.
MOVED_V = 1e-3
BEFORE = 0.05e-9
DURING = 1e-9

# Plate disturbance: the largest change of TOPP - TOPN within 1 ns of the strike against the unstruck
# frame, and the change that remains 0.5 ns before the clock edge that ends the strike's cycle (or
# 1 ns after the strike, if later), when the drivers have taken the bottom plates back. The
# controller's outputs follow an edge by 4 ns, so the trial is the same in both frames at either,
# unless the strike clocked the controller itself.
PLATE_WINDOW = 1e-9
SETTLED_BEFORE_READ = 0.5e-9

CLASSES = [
    (r"xadc\.top[pn]", "top plate"),
    (r"xadc\.x[pn]\.xtop\.well", "top switch well"),
    (r"xadc\.x[pn]\.[x0-9.]*xsw\.well", "input switch well"),
    (r"xadc\.x[pn]\.[x0-9.]*xdrv\.well", "DAC driver well"),
    (r"xadc\.x[pn]\.b[0-7d]", "bottom plate"),
    (r"xadc\.dacn?[0-7]", "DAC line"),
    (r"xadc\.vcm", "common mode"),
    (r"xadc\.clkc", "comparator clock"),
    (r"xadc\.xcmp\.clk[ab]", "one comparator's clock"),
    (r"xadc\.d[ab]", "latch output"),
    (r"xadc\.xcmp\.qb[ab]", "latch's other node"),
    (r"xadc\.(top_enb?|in_enb?|drv_enb?|clk_int)", "clock phase"),
]


def net_class(net):
    for pattern, name in CLASSES:
        if re.fullmatch(pattern, net):
            return name
    raise RunError(f"{net} belongs to no class of the strike map")


@dataclass
class Strike:
    source: str
    trigger: str
    net: str
    sense: str
    lag: float
    active: int
    sign: int
    window: tuple


def spice_lines(path):
    """Lines of a netlist in lower case, continuations joined and comments dropped."""
    try:
        text = path.read_text().lower()
    except OSError as error:
        raise RunError(f"can't read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip())
    if not match:
        raise RunError(f"'{text}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale.get(match[2], 1)


def read_plan(deck):
    """Strike sources of the composed deck, with their struck nets and 0 V return sources."""
    lines = spice_lines(deck)
    senses = {}
    for line in lines:
        fields = line.split()
        if fields[0].startswith("vsense") and len(fields) >= 4 and fields[2] == "0":
            senses[fields[1]] = fields[0]
    plan = []
    for line in lines:
        fields = line.split()
        if not fields[0].startswith("x") or "strike_map_pulse" not in fields:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if fields[3] not in senses:
            raise RunError(f"strike {fields[0]} returns through {fields[3]}, which no 0 V source ties to ground")
        try:
            plan.append(Strike(senses[fields[3]], fields[1], fields[2], fields[3], number(values["lag"]),
                               int(values["active"]), int(values["sign"]),
                               (number(values["from"]), number(values["to"]))))
        except KeyError as error:
            raise RunError(f"strike {fields[0]} lacks its parameter {error}") from None
    if not plan:
        raise RunError(f"{deck} holds no strike_map_pulse")
    return plan


def diffusion(folder):
    """Diffusion on every net of the simulated netlist, in um2 split into n and p, and the owner of each net.

    Every MOSFET terminal adds its ad (drain) or as (source) to its net, through every instance from
    the deck's top level down, with the cells as the run simulated them. The body of a pfet marks an
    n-well. The strike sources are left out, so that a net they name exists only if the circuit has it."""
    subckts, top = {}, []
    pending = [folder / "run.sp"]
    while pending:
        body = top
        for line in spice_lines(pending.pop()):
            fields = line.split()
            if fields[0] == ".include":
                path = folder / fields[1].strip("'\"")
                if path.parent == folder and path.exists():
                    pending.append(path)
            elif fields[0] == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                defaults = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
                body = []
                subckts[fields[1]] = (ports, defaults, body)
            elif fields[0] == ".ends":
                body = top
            elif fields[0][0] == "x":
                body.append(fields)

    areas, owners, wells = {}, {}, set()

    def expand(lines, nets, params, prefix, cell):
        def net(name):
            if name == "0":
                return name
            if name not in nets:
                nets[name] = prefix + name
                owners.setdefault(prefix + name, cell)
            return nets[name]

        def value(text):
            text = text.strip("{}'")
            for name in sorted(params, key=len, reverse=True):
                text = re.sub(rf"\b{name}\b", f"({params[name]})", text)
            try:
                return number(text)
            except RunError:
                return eval(text, {"__builtins__": {}})

        for fields in lines:
            nodes = [field for field in fields[1:] if "=" not in field]
            given = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            model, nodes = nodes[-1], nodes[:-1]
            if model == "strike_map_pulse":
                continue
            if model in subckts:
                ports, defaults, body = subckts[model]
                inner = {name: value(text) for name, text in {**defaults, **given}.items()}
                expand(body, dict(zip(ports, (net(node) for node in nodes))), inner, f"{prefix}{fields[0]}.", model)
            elif re.search(r"__[np]fet", model):
                kind = "p" if "pfet" in model else "n"
                count = value(given.get("m", given.get("mult", "1")))
                for node, key in ((nodes[0], "ad"), (nodes[2], "as")):
                    sums = areas.setdefault(net(node), {"n": 0.0, "p": 0.0})
                    sums[kind] += count * value(given.get(key, "0"))
                if kind == "p":
                    wells.add(net(nodes[3]))

    expand(top, {"0": "0"}, {}, "", None)
    return areas, owners, wells


def well_area(cell, logs):
    """A steered well's area from its cell's layout log, or else the schematic's estimate."""
    log = logs / f"{cell}.log"
    if log.exists():
        lines = [line.strip() for line in log.read_text().splitlines() if line.startswith(f"{cell}:")]
        for line in sorted(lines, key=lambda line: "steered" not in line):
            match = re.search(r"well.*?([0-9]+(?:\.[0-9]+)?) um2", line)
            if match:
                print(f"strike_map: {cell}'s well from {log}: {line}")
                return float(match[1]), "layout"
    schematic = ROOT / "spice" / f"{cell}.spice"
    for line in schematic.read_text().splitlines():
        match = re.search(r"n-well.*about ([0-9.]+) um by ([0-9.]+) um", line)
        if match:
            print(f"strike_map: {cell}'s well estimated in {schematic}: {line.strip()}")
            return float(match[1]) * float(match[2]), "estimate"
    raise RunError(f"no well area for {cell}: {log} prints none and {schematic} gives no estimate")


def charge(times, current, low, high):
    """Integral of a strike current, exponential between two points where its magnitude falls.

    The strike decays with 50 ps, and in a quiet stretch the steps grow past that, where the
    trapezoidal rule adds about 1.5 % to the charge. On the rise the trapezoidal rule is kept."""
    total = 0.0
    inside = [index for index in range(len(times)) if low < times[index] < high]
    points = [(low, words.value_at(times, current, low))]
    points += [(times[index], current[index]) for index in inside]
    points.append((high, words.value_at(times, current, high)))
    for (start, first), (end, second) in zip(points, points[1:]):
        if first * second > 0 and abs(second) < abs(first):
            total += (end - start) * (first - second) / math.log(first / second)
        else:
            total += (end - start) * (first + second) / 2
    return total


def off_time_word(table, frame, vdd):
    """A word that VALID brings at another edge than the frame's own end, as (cycles off, word, upset)."""
    times = table["time"]
    end = frame.sample + 14 * PERIOD
    for rise in words.crossings(times, table["v(valid)"], vdd / 2, True):
        if frame.sample + 2 * PERIOD < rise < frame.sample + 15.5 * PERIOD:
            middle = rise + PERIOD / 2
            word = sum((words.value_at(times, table[f"v(code{bit})"], middle) > vdd / 2) << bit
                       for bit in range(words.BITS))
            return round((rise - end) / PERIOD), word, words.value_at(times, table["v(upset)"], middle) > vdd / 2
    return None


@dataclass
class Result:
    strike: Strike
    frame: int
    cycle: int
    onset: float
    delay: float
    moment: str
    charge: float
    before_v: float
    during_v: float
    plate_mv: float
    settled_mv: float
    word: int
    valid: bool
    upset: bool
    outcome: str
    error: str


def judge(strike, nodes, table, seen, vdd):
    times = nodes["time"]
    current = [strike.sign * value for value in nodes[f"i({strike.source})"]]

    # find the strike's one onset and the charge that landed
    low, high = strike.window
    onsets = [max(times[index - 1], times[index] - words.rise_time_to(current[index]))
              for index in range(1, len(times))
              if low < times[index] < high and current[index - 1] < ONSET_CURRENT <= current[index]]
    if len(onsets) != 1:
        raise RunError(f"{strike.source}: {len(onsets)} strike currents on {strike.net} in its window, "
                       f"one expected")
    onset = onsets[0]
    landed = charge(times, current, onset - 0.1e-9, onset + 3e-9)
    total = charge(times, current, times[0], times[-1])
    for amount, where in ((landed, "in the strike"), (total, "in the whole run")):
        if abs(amount / STRIKE_CHARGE - 1) > CHARGE_TOLERANCE:
            raise RunError(f"{strike.source}: {amount * 1e15:.2f} fC on {strike.net} {where}, "
                           f"{STRIKE_CHARGE * 1e15:.0f} fC expected")

    # check that the trigger's edge timed it
    rising = strike.active == 1
    edges = words.crossings(times, nodes[f"v({strike.trigger})"], vdd / 2, rising)
    near = [edge for edge in edges if abs(onset - strike.lag - edge) < TRIGGER_SLACK]
    if len(near) != 1:
        raise RunError(f"{strike.source}: {strike.trigger} has no {'rising' if rising else 'falling'} edge "
                       f"{strike.lag * 1e9:g} ns before the strike at {onset * 1e9:.3f} ns")
    delay = onset - near[0]

    # check that the net is live: it moves the strike's way, and no further than junctions allow
    voltage = nodes[f"v({strike.net})"]
    before = words.value_at(times, voltage, onset - BEFORE)
    span = [words.value_at(times, voltage, onset + step * DURING / 100) for step in range(101)]
    during = min(span) if strike.sign > 0 else max(span)
    moved = strike.sign * (before - during)
    if moved < MOVED_V or not -vdd < during < 2 * vdd:
        raise RunError(f"{strike.source}: {strike.net} went from {before:.4f} V to {during:.4f} V, so the strike "
                       f"did not land on a net of the circuit")

    # place the strike in its frame and cycle
    pin_rises = words.crossings(times, nodes["v(clk)"], vdd / 2, True)
    placed = None
    for number_, frame in enumerate(seen, 1):
        start = max([edge for edge in pin_rises if edge < frame.sample], default=None)
        if start is not None and 0 <= math.floor((onset - start) / PERIOD) + 2 < FRAME_CYCLES:
            placed = (number_, frame, start, math.floor((onset - start) / PERIOD) + 2)
    if placed is None or placed[0] == 1:
        raise RunError(f"{strike.source}: the strike at {onset * 1e9:.3f} ns lies in no struck frame")
    number_, frame, start, cycle = placed
    moment = describe(nodes, onset, frame, start, cycle, vdd)
    if strike.trigger != "xadc.clkc":
        moment += f" ({delay * 1e9:.2f} ns after {strike.trigger.rsplit('.', 1)[-1].upper()} " \
                  f"{'rises' if strike.active else 'falls'})"

    # compare the plates with the unstruck frame
    shift = round((frame.sample - seen[0].sample) / PERIOD) * PERIOD
    difference = [nodes["v(xadc.topp)"][index] - nodes["v(xadc.topn)"][index] for index in range(len(times))]

    def change(moment_):
        return words.value_at(times, difference, moment_) - words.value_at(times, difference, moment_ - shift)

    plate = max((change(onset + step * PLATE_WINDOW / 100) for step in range(101)), key=abs)
    reads = [edge for edge in words.crossings(times, nodes["v(clk)"], vdd / 2, True) if edge > onset]
    if not reads:
        raise RunError(f"{strike.source}: no read edge after the strike")
    settled = change(max(reads[0] - SETTLED_BEFORE_READ, onset + PLATE_WINDOW))

    # judge the word
    reference = seen[0]
    word, upset, valid, note = frame.word, frame.upset, frame.word is not None, ""
    if word is None:
        late = off_time_word(table, frame, vdd)
        if late:
            cycles, word, upset = late
            valid = True
            note = f", VALID {abs(cycles)} cycle{'s' if abs(cycles) > 1 else ''} {'early' if cycles < 0 else 'late'}"
    if note:
        settled = math.nan
    if word is None:
        outcome = "caught" if upset else "lost without a flag"
        error = "no word"
    else:
        error = f"{abs(word - reference.word)}"
        if upset:
            outcome = "caught" if word == reference.word else "flagged, wrong word"
        else:
            outcome = "harmless" if word == reference.word and not note else "unflagged"
    return Result(strike, number_, cycle, onset, delay, moment, landed, before, during, plate * 1e3, settled * 1e3,
                  word, valid, upset, outcome + note, error)


def describe(nodes, onset, frame, start, cycle, vdd):
    """The strike's moment against the sample, the decision or the controller's read edge."""
    times = nodes["time"]
    opens = [edge for edge in words.crossings(times, nodes["v(xadc.top_en)"], vdd / 2, False)
             if onset < edge < frame.sample + 1e-9]
    if opens:
        return f"tracking, {(opens[0] - onset) * 1e9:.2f} ns before the top switches open"
    what = f"bit {9 - cycle}" if cycle <= 9 else "spare"
    reads = [edge for edge in words.crossings(times, nodes["v(clk)"], vdd / 2, True) if edge > onset]
    if reads and reads[0] - onset < 2e-9:
        return f"cycle {cycle} ({what}), {(reads[0] - onset) * 1e9:.2f} ns before the clock edge that reads it"
    cycle_start = start + (cycle - 2) * PERIOD
    rises = [edge for edge in words.crossings(times, nodes["v(xadc.clkc)"], vdd / 2, True)
             if cycle_start < edge < cycle_start + PERIOD]
    if not rises:
        return f"cycle {cycle} ({what}), {(onset - cycle_start) * 1e9:.2f} ns into the cycle"
    offset = onset - rises[0]
    return f"cycle {cycle} ({what}), {abs(offset) * 1e9:.2f} ns {'after' if offset >= 0 else 'before'} CLKC rises"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Judge each strike of a strike-map deck and give its net's area.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    parser.add_argument("--layout-logs", default=str(ROOT / "build" / "layout"),
                        help="where the layout scripts' logs give the drawn wells' areas")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    try:
        plan = read_plan(folder / "run.sp")
        print(f"strike_map: {len(plan)} strikes in {folder / 'run.sp'}")
        table = words.read_table(folder / "words.txt")
        seen = words.frames(table, PERIOD)
        words.show(seen)
        words.expect_frames(seen, len(plan) + 1)
        reference = seen[0]
        if reference.word != reference.ideal or reference.upset:
            raise RunError(f"the unstruck frame gave code {reference.word} with UPSET {int(reference.upset)}, "
                           f"ideal {reference.ideal}")
        columns = {"time", "v(clk)", "v(xadc.clkc)", "v(xadc.top_en)", "v(xadc.topp)", "v(xadc.topn)"}
        for strike in plan:
            columns |= {f"v({strike.trigger})", f"v({strike.net})", f"i({strike.source})"}
        nodes = words.read_table(folder / "nodes.txt", sorted(columns))
        vdd = max(table["v(vdd)"])

        areas, owners, wells = diffusion(folder)
        print(f"strike_map: diffusion on {len(areas)} nets of {folder / 'run.sp'} and its cells")
        for strike in plan:
            if strike.net not in owners:
                raise RunError(f"{strike.net} is no net of the simulated netlist")
        results = [judge(strike, nodes, table, seen, vdd) for strike in plan]
        if len({result.frame for result in results}) != len(results):
            raise RunError("two strikes in one frame")

        print("strike_map: each map line gives class | net | moment | polarity | charge_fc | code | error_lsb | "
              "valid | upset | outcome | n_um2 | p_um2 | well_um2 | well_source | plate_mv | settled_mv | instances")
        for result in sorted(results, key=lambda result: result.frame):
            strike = result.strike
            sums = areas.get(strike.net, {"n": 0.0, "p": 0.0})
            well, source = 0.0, "none"
            if strike.net in wells:
                well, source = well_area(owners[strike.net], Path(options.layout_logs))
            local = strike.net.rsplit(".", 1)[-1]
            instances = sum(owner == owners[strike.net] and name.rsplit(".", 1)[-1] == local
                            for name, owner in owners.items())
            print(f"strike_map: frame {result.frame}: {strike.net} {result.before_v:.3f} V before, "
                  f"{result.during_v:.3f} V during the strike; {strike.lag * 1e9:g} ns after {strike.trigger} "
                  f"{'rises' if strike.active else 'falls'}, {result.delay * 1e9:.3f} ns measured")
            code = "none" if result.word is None else str(result.word)
            settled = "n/a" if math.isnan(result.settled_mv) else f"{result.settled_mv:+.2f}"
            print(f"map: {net_class(strike.net)} | {strike.net} | {result.moment} | "
                  f"{'drawn' if strike.sign > 0 else 'pushed'} | {result.charge * 1e15:.1f} | {code} | "
                  f"{result.error} | {int(result.valid)} | {int(result.upset)} | {result.outcome} | "
                  f"{sums['n']:.2f} | {sums['p']:.2f} | {well:.1f} | {source} | {result.plate_mv:+.2f} | {settled} | "
                  f"{instances}")
    except RunError as error:
        print(f"strike_map: error: {error}", file=sys.stderr)
        return 1
    outcomes = [result.outcome.split(",")[0] for result in results]
    print(f"strikes = {len(results)}")
    for name in ("caught", "harmless", "unflagged"):
        print(f"{name} = {outcomes.count(name)}")
    print(f"other_outcomes = {sum(name not in ('caught', 'harmless', 'unflagged') for name in outcomes)}")
    print(f"charge_min_fc = {min(result.charge for result in results) * 1e15:.6g}")
    print(f"charge_max_fc = {max(result.charge for result in results) * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Output words of the ADC from a transient run"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

NO_WORD_LSB = 255
BITS = 8
FIRST_CYCLE, LAST_CYCLE = 2, 15
READ_BEFORE_EDGE = 1e-9

COLUMNS = ["time", "v(vdd)", "v(vref)", "v(pd)", "v(vinp)", "v(vinn)", "v(valid)", "v(upset)",
           "v(xadc.track)", "v(xadc.da)", "v(xadc.db)"] + [f"v(code{bit})" for bit in range(BITS)]

# struck nets of cmp_pair and their twins
TWINS = {"dipa": "dina", "dina": "dipa", "outpa": "outna", "outna": "outpa",
         "dipb": "dinb", "dinb": "dipb", "outpb": "outnb", "outnb": "outpb"}

# Both nets of a pair are precharged to VDD while the comparator clock is low. A name that is not a
# net of cmp_pair gives a new, floating node, which sat at 0 V through a strike at tt.
PRECHARGED_SHARE = 0.8
PRECHARGE_CHECK = 2e-9

# At tt a struck integration node fell 1.36 to 1.68 V below its course in the unstruck frame's
# matching decision, and a struck latch output 0.94 V where a late strike met a net that the latch
# was already pulling down. With the strike source on a misspelt node the two courses differed by at
# most 0.1 V, from the time steps around regeneration, so a net must fall 0.3 V below its course to
# count as struck.
MOVED_V = 0.3
MOVE_WINDOW = (-0.5e-9, 1.5e-9)
MOVE_STEP = 1e-12

# Each strike is 100 fC with 5 ps and 50 ps time constants, and the deck passes every strike on a
# net through a 0 V source whose current it writes as i(vsense_NET).
STRIKE_CHARGE = 100e-15
STRIKE_TAU_RISE, STRIKE_TAU_FALL = 5e-12, 50e-12
CHARGE_TOLERANCE = 0.02
ONSET_CURRENT = 1e-6

# Regeneration runs from the moment the output pair has split by 50 mV, when the latch's own
# feedback has taken over from the input pair, until the lower output passes VDD/2 and the output
# buffer switches.
REGENERATION_SPLIT_V = 0.05


class RunError(Exception):
    """The run can't be judged: a missing file, column or edge, or a line that does not parse."""


@dataclass
class Frame:
    sample: float          # track falling at 50 %
    vd: float              # vinp - vinn at the sample
    lsb: float
    word: int = None       # None when the frame gave no word
    upset: bool = False
    valid_at: float = None
    decisions: dict = field(default_factory=dict)   # cycle: (DA, DB) just before the next rising edge

    @property
    def ideal(self):
        return min(max(math.floor(self.vd / self.lsb + 1e-9) + 128, 0), 255)

    @property
    def error_lsb(self):
        return NO_WORD_LSB if self.word is None else abs(self.word - self.ideal)


def read_table(path, columns=COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"can't read {path}: {error.strerror}") from None
    if not lines:
        raise RunError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    table = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise RunError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path}:{number}: a field is not a number") from None
        for name, value in zip(names, values):
            table[name].append(value)
    if missing := [name for name in columns if name not in table]:
        raise RunError(f"{path} lacks the columns {' '.join(missing)}")
    if len(table["time"]) < 2:
        raise RunError(f"{path} holds fewer than two time points")
    return table


def crossings(times, values, level, rising):
    """Times at which values cross level in the given direction, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise RunError(f"no data at {moment * 1e9:.3f} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0 if span == 0 else (moment - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def frames(table, period):
    """Every frame whose word window lies wholly inside the run.

    A frame samples at the falling edge of track (cycle 2) and updates CODE, VALID and UPSET at its
    end edge, 14 cycles later. A VALID rise within half a cycle of that edge carries its word."""
    times = table["time"]
    high = max(table["v(vdd)"])
    if high < 0.5:
        raise RunError("the supply never rises")
    level = high / 2

    def logic(name, moment):
        return value_at(times, table[name], moment) > level

    valid_rises = crossings(times, table["v(valid)"], level, True)
    found = []
    for sample in crossings(times, table["v(xadc.track)"], level, False):
        end = sample + 14 * period
        if end + period > times[-1]:
            continue
        vd = value_at(times, table["v(vinp)"], sample) - value_at(times, table["v(vinn)"], sample)
        lsb = 2 * value_at(times, table["v(vref)"], sample) / 256
        frame = Frame(sample, vd, lsb)
        for cycle in range(FIRST_CYCLE, LAST_CYCLE + 1):
            decided = sample + (cycle - 1) * period - READ_BEFORE_EDGE
            frame.decisions[cycle] = (logic("v(xadc.da)", decided), logic("v(xadc.db)", decided))
        rises = [moment for moment in valid_rises if abs(moment - end) < period / 2]
        if rises:
            frame.valid_at = rises[0]
            middle = rises[0] + period / 2
            frame.word = sum(logic(f"v(code{bit})", middle) << bit for bit in range(BITS))
            frame.upset = logic("v(upset)", middle)
        else:
            frame.upset = logic("v(upset)", end + period / 2)
        found.append(frame)
    return found


def show(frames_seen):
    for number, frame in enumerate(frames_seen, 1):
        word = "none" if frame.word is None else f"{frame.word:3d}"
        da = "".join(str(int(pair[0])) for pair in frame.decisions.values())
        db = "".join(str(int(pair[1])) for pair in frame.decisions.values())
        print(f"frame {number}: sample {frame.sample * 1e9:9.3f} ns, vd {frame.vd * 1e3:+9.3f} mV, "
              f"code {word}, ideal {frame.ideal:3d}, upset {int(frame.upset)}, "
              f"DA {da} DB {db} (cycles {FIRST_CYCLE} to {LAST_CYCLE})")


def expect_frames(frames_seen, count):
    if len(frames_seen) != count:
        raise RunError(f"{len(frames_seen)} whole frames in the run, {count} expected")


def conversion(frames_seen, count):
    expect_frames(frames_seen, count)
    return {"err_lsb": max(frame.error_lsb for frame in frames_seen),
            "wrong_codes": sum(frame.error_lsb != 0 for frame in frames_seen)}


def first_valid(frames_seen, table):
    """Time from power-down release to the first word within 1 LSB of ideal."""
    releases = crossings(table["time"], table["v(pd)"], max(table["v(vdd)"]) / 2, False)
    if not releases:
        raise RunError("power-down is never released")
    for frame in frames_seen:
        if frame.word is not None and frame.error_lsb <= 1:
            return {"first_valid_us": (frame.valid_at - releases[-1]) * 1e6}
    raise RunError("no word within 1 LSB of ideal in the run")


@dataclass
class Strike:
    frame: int             # whole frames of the run counted from 1, the unstruck one first
    cycle: int
    node: str
    reference_cycle: int = None   # the unstruck frame's cycle that decides the same bit

    @property
    def twin(self):
        return TWINS[self.node]

    @property
    def side(self):
        return self.node[-1]

    @property
    def clock(self):
        return f"clk{self.side}"

    @property
    def label(self):
        return f"{self.frame}:{self.cycle}:{self.node}"


def parse_plan(text, frame_count):
    """Strikes given as FRAME:CYCLE:NODE, comma separated.

    A caught strike takes the next cycle for its re-decision, so a strike after k others in its
    frame decides the bit that the unstruck frame decides k cycles earlier."""
    if not text:
        raise RunError("no strike plan (--strikes FRAME:CYCLE:NODE,...)")
    if frame_count is None:
        raise RunError("no frame count (--frames)")
    plan, seen = [], set()
    for entry in text.split(","):
        fields = entry.strip().split(":")
        if len(fields) != 3:
            raise RunError(f"plan entry '{entry}' is not FRAME:CYCLE:NODE")
        try:
            frame, cycle = int(fields[0]), int(fields[1])
        except ValueError:
            raise RunError(f"plan entry '{entry}' has a frame or cycle that is not a number") from None
        node = fields[2].lower()
        if node not in TWINS:
            raise RunError(f"plan entry '{entry}' names {node}, not a struck net of cmp_pair ({' '.join(TWINS)})")
        if not 2 <= frame <= frame_count:
            raise RunError(f"plan entry '{entry}': frame {frame} is not one of the struck frames 2 to {frame_count}")
        if not FIRST_CYCLE <= cycle <= LAST_CYCLE:
            raise RunError(f"plan entry '{entry}': cycle {cycle} is not a decision cycle")
        if (frame, cycle) in seen:
            raise RunError(f"plan entry '{entry}': a second strike in the same cycle")
        seen.add((frame, cycle))
        plan.append(Strike(frame, cycle, node))

    # match each strike with the unstruck decision of its bit
    plan.sort(key=lambda strike: (strike.frame, strike.cycle))
    for strike in plan:
        earlier = sum(1 for other in plan if other.frame == strike.frame and other.cycle < strike.cycle)
        strike.reference_cycle = strike.cycle - earlier
        if strike.reference_cycle > FIRST_CYCLE + BITS - 1:
            raise RunError(f"plan entry '{strike.label}': after {earlier} earlier strikes, cycle "
                           f"{strike.cycle} decides no bit")
    return plan


def parse_window(text):
    """LOW:HIGH in seconds after the struck clock's rise, or regeneration."""
    if not text:
        raise RunError("no strike window (--window LOW:HIGH or --window regeneration)")
    if text == "regeneration":
        return text
    fields = text.split(":")
    try:
        low, high = (float(field) for field in fields)
    except ValueError:
        raise RunError(f"window '{text}' is not LOW:HIGH in seconds or regeneration") from None
    if not low < high:
        raise RunError(f"window '{text}' is empty")
    return low, high


def node_columns(plan, window=None):
    names = {strike.node for strike in plan} | {strike.twin for strike in plan}
    names |= {strike.clock for strike in plan}
    if window == "regeneration":
        names |= {f"{kind}{strike.side}" for strike in plan for kind in ("outp", "outn")}
    currents = sorted({f"i(vsense_{strike.node})" for strike in plan})
    return ["time"] + [f"v(xadc.xcmp.{name})" for name in sorted(names)] + currents


def integral(times, values, low, high):
    """Trapezoidal integral of values from low to high."""
    inside = [index for index in range(len(times)) if low < times[index] < high]
    points = [(low, value_at(times, values, low))]
    points += [(times[index], values[index]) for index in inside]
    points.append((high, value_at(times, values, high)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def strike_current(elapsed):
    peak = STRIKE_CHARGE / (STRIKE_TAU_FALL - STRIKE_TAU_RISE)
    return peak * (math.exp(-elapsed / STRIKE_TAU_FALL) - math.exp(-elapsed / STRIKE_TAU_RISE))


def rise_time_to(current):
    """Time from a strike's onset until its current first reaches current, by bisection on the rise."""
    top = math.log(STRIKE_TAU_FALL / STRIKE_TAU_RISE) * STRIKE_TAU_RISE * STRIKE_TAU_FALL / (
        STRIKE_TAU_FALL - STRIKE_TAU_RISE)
    if current >= strike_current(top):
        return top
    low, high = 0.0, top
    for _ in range(60):
        middle = (low + high) / 2
        if strike_current(middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass
class Timing:
    clock_rise: float      # struck comparator's clock at VDD/2
    onset: float           # start of the strike current
    charge: float
    split_v: float = None  # output pair's split and lower output at the onset
    low_v: float = None

    @property
    def delay(self):
        return self.onset - self.clock_rise


def timing(nodes, table, frames_seen, strike, period):
    """Find the struck clock's rise and the strike current's onset and charge in the strike's cycle.

    The onset lies between the last time point under ONSET_CURRENT and the first one over it. The
    current's known rise places it inside that step, never before the earlier point."""
    times = nodes["time"]
    frame = frames_seen[strike.frame - 1]
    pin_fall = frame.sample + (strike.cycle - FIRST_CYCLE) * period + period / 2
    vdd = value_at(table["time"], table["v(vdd)"], pin_fall)

    # check that the struck comparator's clock rises once near the pin's fall
    clock = nodes[f"v(xadc.xcmp.{strike.clock})"]
    rises = [moment for moment in crossings(times, clock, vdd / 2, True) if abs(moment - pin_fall) < period / 4]
    if len(rises) != 1:
        raise RunError(f"strike {strike.label}: {strike.clock} rises {len(rises)} times within a quarter cycle "
                       f"of the clock pin's fall at {pin_fall * 1e9:.3f} ns")

    # find the one onset of strike current in the cycle
    current = nodes[f"i(vsense_{strike.node})"]
    start, end = pin_fall - period / 2, pin_fall + period / 2
    onsets = []
    for index in range(1, len(times)):
        if start < times[index] <= end and current[index - 1] < ONSET_CURRENT <= current[index]:
            onsets.append(max(times[index - 1], times[index] - rise_time_to(current[index])))
    if len(onsets) != 1:
        raise RunError(f"strike {strike.label}: {len(onsets)} strike currents on {strike.node} in cycle "
                       f"{strike.cycle} of frame {strike.frame}, one expected")
    found = Timing(rises[0], onsets[0], integral(times, current, start, end))
    if abs(found.charge / STRIKE_CHARGE - 1) > CHARGE_TOLERANCE:
        raise RunError(f"strike {strike.label}: {found.charge * 1e15:.2f} fC in the strike, "
                       f"{STRIKE_CHARGE * 1e15:.0f} fC expected")

    # the output pair at the onset, before the strike has moved it
    pair = [nodes.get(f"v(xadc.xcmp.{kind}{strike.side})") for kind in ("outp", "outn")]
    if None not in pair:
        levels = [value_at(times, values, found.onset) for values in pair]
        found.split_v = abs(levels[0] - levels[1])
        found.low_v = min(levels)
    return found


def check_timing(plan, timings, window, table):
    """Print each strike's delay after its clock, and stop the run if one lands outside its window."""
    outside = []
    for strike, found in zip(plan, timings):
        text = (f"strike {strike.label}: {strike.clock} at VDD/2 {found.clock_rise * 1e9:.3f} ns, "
                f"strike from {found.onset * 1e9:.3f} ns, {found.charge * 1e15:.1f} fC")
        if found.split_v is not None:
            text += (f", output pair split by {found.split_v * 1e3:.0f} mV with the lower output "
                     f"at {found.low_v:.3f} V at its onset")
        print(text)
        print(f"delay_{strike.frame}_{strike.cycle}_{strike.node}_ns = {found.delay * 1e9:.4f}")
        if window == "regeneration":
            vdd = value_at(table["time"], table["v(vdd)"], found.onset)
            if found.split_v < REGENERATION_SPLIT_V or found.low_v <= vdd / 2:
                outside.append(strike.label)
        elif not window[0] <= found.delay <= window[1]:
            outside.append(strike.label)
    if outside:
        where = ("in regeneration" if window == "regeneration"
                 else f"from {window[0] * 1e9:g} to {window[1] * 1e9:g} ns after the struck clock's rise")
        raise RunError(f"strikes {' '.join(outside)} land outside their window, {where}")


def check_total_charge(nodes, plan):
    """Check that each struck net takes no strike beyond the plan's."""
    for net in sorted({strike.node for strike in plan}):
        count = sum(strike.node == net for strike in plan)
        times = nodes["time"]
        charge = integral(times, nodes[f"i(vsense_{net})"], times[0], times[-1])
        if abs(charge / (count * STRIKE_CHARGE) - 1) > CHARGE_TOLERANCE:
            raise RunError(f"{net} takes {charge * 1e15:.1f} fC in the run, {count} strikes of "
                           f"{STRIKE_CHARGE * 1e15:.0f} fC planned")


@dataclass
class Landing:
    drop_v: float          # greatest fall of the struck net below its unstruck course
    moment: float
    struck_v: float        # struck net and its twin then
    twin_v: float


def landing(nodes, table, frames_seen, strike, period, found_timing):
    """Check that a strike landed on a live net, and measure how far the net fell after its onset."""
    times = nodes["time"]
    struck, twin = nodes[f"v(xadc.xcmp.{strike.node})"], nodes[f"v(xadc.xcmp.{strike.twin})"]
    frame, reference = frames_seen[strike.frame - 1], frames_seen[0]
    onset, clock_rise = found_timing.onset, found_timing.clock_rise
    cycles_apart = round((frame.sample - reference.sample) / period) + strike.cycle - strike.reference_cycle
    shift = cycles_apart * period
    vdd = value_at(table["time"], table["v(vdd)"], clock_rise)

    # check that both nets are precharged
    # The check counts back from the struck clock itself, because the sample, and so the clock pin's
    # edge that the frame implies, moves with the controller's output delay.
    before = clock_rise - PRECHARGE_CHECK
    for name, values in ((strike.node, struck), (strike.twin, twin)):
        for moment, where in ((before, "struck"), (before - shift, "unstruck")):
            level = value_at(times, values, moment)
            if level < PRECHARGED_SHARE * vdd:
                raise RunError(f"strike {strike.label}: {name} is at {level:.3f} V before the comparator clock "
                               f"rises in the {where} frame, so it is not a precharged net of cmp_pair")

    # compare the struck net with its course in the unstruck frame
    found = Landing(-math.inf, 0.0, 0.0, 0.0)
    steps = round((MOVE_WINDOW[1] - MOVE_WINDOW[0]) / MOVE_STEP)
    for step in range(steps + 1):
        moment = onset + MOVE_WINDOW[0] + step * MOVE_STEP
        level = value_at(times, struck, moment)
        drop = value_at(times, struck, moment - shift) - level
        if drop > found.drop_v:
            found = Landing(drop, moment, level, value_at(times, twin, moment))
    if found.drop_v < MOVED_V:
        raise RunError(f"strike {strike.label}: {strike.node} fell at most {found.drop_v * 1e3:.0f} mV below its "
                       f"course in the unstruck frame, so the strike did not land on it")
    return found


def strikes(frames_seen, plan, landings, rule):
    """Count the strikes that the pair did not handle.

    Under the rule caught, a strike is missed unless DA and DB differ at the end of its own cycle,
    and its frame ends with UPSET and a word within 1 LSB of the unstruck code. Under the rule
    harmless, a strike may flip nothing, so it is missed only when its frame gives no word or one
    more than 1 LSB off, or when the pair disagreed in its cycle and UPSET stayed low. An unstruck
    frame with UPSET set makes every strike count as missed, because the flag then says nothing
    about strikes."""
    reference = frames_seen[0]
    if reference.word is None:
        raise RunError("the unstruck frame gave no word")

    missed, worst = 0, 0
    for strike, found in zip(plan, landings):
        frame = frames_seen[strike.frame - 1]
        da, db = frame.decisions[strike.cycle]
        error = NO_WORD_LSB if frame.word is None else abs(frame.word - reference.word)
        worst = max(worst, error)
        faults = []
        if frame.word is None:
            faults.append("no word")
        elif error > 1:
            faults.append(f"word {error} LSB off")
        if rule == "caught":
            if da == db:
                faults.append("no disagreement in its cycle")
            if not frame.upset:
                faults.append("no UPSET")
        elif da != db and not frame.upset:
            faults.append("a disagreement without UPSET")
        missed += bool(faults)
        if faults:
            verdict = "missed: " + ", ".join(faults)
        elif rule == "caught" or da != db:
            verdict = "caught"
        else:
            verdict = "flipped nothing"
        print(f"strike {strike.label}: {strike.node} {found.struck_v:.3f} V and {strike.twin} {found.twin_v:.3f} V "
              f"at {found.moment * 1e9:.3f} ns, {found.drop_v:.3f} V below the unstruck course; "
              f"DA {int(da)} DB {int(db)} at the end of cycle {strike.cycle}; {verdict}")
    if reference.upset:
        missed = len(plan)
    return {"missed": missed, "err_lsb": worst, "unstruck_upset": int(reference.upset),
            "node_drop_min_v": min(found.drop_v for found in landings)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Decode the ADC's words from a wrdata table.")
    parser.add_argument("mode", choices=["conversion", "wake", "strike"])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--file", default=os.path.join(folder, "words.txt"))
    parser.add_argument("--nodes", default=os.path.join(folder, "nodes.txt"),
                        help="struck nets and their twins at every time point (strike)")
    parser.add_argument("--period", type=float, default=31.25e-9, help="bit clock period in seconds")
    parser.add_argument("--frames", type=int, help="whole frames expected (conversion, strike)")
    parser.add_argument("--strikes", help="FRAME:CYCLE:NODE for each strike, comma separated, with frame 1 "
                        "unstruck (strike)")
    parser.add_argument("--rule", choices=["caught", "harmless"], default="caught",
                        help="caught: every strike must be flagged; harmless: a strike may flip nothing (strike)")
    parser.add_argument("--window", help="LOW:HIGH in seconds after the struck clock's rise, or regeneration, "
                        "where every strike must start (strike)")
    options = parser.parse_args(arguments)
    try:
        if options.mode != "wake" and options.frames is None:
            raise RunError("no frame count (--frames)")
        plan = parse_plan(options.strikes, options.frames) if options.mode == "strike" else None
        window = parse_window(options.window) if options.mode == "strike" else None
        table = read_table(options.file)
        seen = frames(table, options.period)
        print(f"words: {len(seen)} whole frames in {options.file}")
        show(seen)
        if options.mode == "conversion":
            figures = conversion(seen, options.frames)
        elif options.mode == "wake":
            figures = first_valid(seen, table)
        else:
            expect_frames(seen, options.frames)
            nodes = read_table(options.nodes, node_columns(plan, window))
            print(f"words: {len(plan)} strikes, nets, clocks and strike currents from {options.nodes}")
            timings = [timing(nodes, table, seen, strike, options.period) for strike in plan]
            check_total_charge(nodes, plan)
            landings = [landing(nodes, table, seen, strike, options.period, found)
                        for strike, found in zip(plan, timings)]
            figures = strikes(seen, plan, landings, options.rule)
            check_timing(plan, timings, window, table)
            figures["charge_min_fc"] = min(found.charge for found in timings) * 1e15
            figures["charge_max_fc"] = max(found.charge for found in timings) * 1e15
    except RunError as error:
        print(f"words: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

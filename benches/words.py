#!/usr/bin/env python3
"""Output words of the ADC from a transient run"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

NO_WORD_LSB = 255
BITS = 8

COLUMNS = ["time", "v(vdd)", "v(vref)", "v(pd)", "v(vinp)", "v(vinn)", "v(valid)", "v(upset)",
           "v(xadc.track)", "v(xadc.da)", "v(xadc.db)"] + [f"v(code{bit})" for bit in range(BITS)]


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
    da: bool = None        # latch outputs at the end of the first decision cycle
    db: bool = None

    @property
    def ideal(self):
        return min(max(math.floor(self.vd / self.lsb + 1e-9) + 128, 0), 255)

    @property
    def error_lsb(self):
        return NO_WORD_LSB if self.word is None else abs(self.word - self.ideal)


def read_table(path):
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
    if missing := [name for name in COLUMNS if name not in table]:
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
        decided = sample + 0.9 * period
        frame.da, frame.db = logic("v(xadc.da)", decided), logic("v(xadc.db)", decided)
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
        print(f"frame {number}: sample {frame.sample * 1e9:9.3f} ns, vd {frame.vd * 1e3:+9.3f} mV, "
              f"code {word}, ideal {frame.ideal:3d}, upset {int(frame.upset)}, DA {int(frame.da)} DB {int(frame.db)}")


def conversion(frames_seen, count):
    if len(frames_seen) != count:
        raise RunError(f"{len(frames_seen)} whole frames in the run, {count} expected")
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


def strikes(frames_seen, plan):
    """plan[k] is the number of strikes in frame k; the first frame must be unstruck.

    A strike is missed when its frame gives no word, lacks UPSET, or misses the unstruck code by more
    than 1 LSB. With a single strike at the first decision, DA must also differ from DB there. An
    unstruck frame with UPSET set makes every strike count as missed, because the flag then says
    nothing about strikes."""
    if len(frames_seen) != len(plan):
        raise RunError(f"{len(frames_seen)} whole frames in the run, {len(plan)} expected")
    if plan[0] != 0:
        raise RunError("the first frame must be the unstruck one")
    reference = frames_seen[0]
    if reference.word is None:
        raise RunError("the unstruck frame gave no word")
    total = sum(plan)
    missed, worst = 0, 0
    for frame, count in zip(frames_seen[1:], plan[1:]):
        if count == 0:
            continue
        error = NO_WORD_LSB if frame.word is None else abs(frame.word - reference.word)
        worst = max(worst, error)
        seen = frame.da != frame.db if count == 1 else True
        if frame.word is None or not frame.upset or error > 1 or not seen:
            missed += count
    if reference.upset:
        missed = total
    return {"missed": missed, "err_lsb": worst, "unstruck_upset": int(reference.upset)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Decode the ADC's words from a wrdata table.")
    parser.add_argument("mode", choices=["conversion", "wake", "strike"])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "words.txt"))
    parser.add_argument("--period", type=float, default=31.25e-9, help="bit clock period in seconds")
    parser.add_argument("--frames", type=int, default=6, help="whole frames expected (conversion)")
    parser.add_argument("--plan", default="0,1,1", help="strikes in each frame, comma separated (strike)")
    options = parser.parse_args(arguments)
    try:
        table = read_table(options.file)
        seen = frames(table, options.period)
        print(f"words: {len(seen)} whole frames in {options.file}")
        show(seen)
        if options.mode == "conversion":
            figures = conversion(seen, options.frames)
        elif options.mode == "wake":
            figures = first_valid(seen, table)
        else:
            figures = strikes(seen, [int(word) for word in options.plan.split(",")])
    except RunError as error:
        print(f"words: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

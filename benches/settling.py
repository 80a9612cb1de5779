#!/usr/bin/env python3
"""Settling bench: the plates at each comparator clock rise against the same frames with the clock held high longer"""

import argparse
import bisect
import concurrent.futures
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "model"))

import words  # noqa: E402
from bench import BenchError, Corner, ROOT, compose, ngspice  # noqa: E402

DECK = ROOT / "benches/settling.sp"
PERIOD = 31.25e-9
HOLD = 30e-9                # the DAC settles to e^-10 of its step in 30 ns at the slowest corner
FIRST_EDGE = 6.25e-9
FIRST_FRAME_CYCLE = 39      # frame 1 starts at the 39th rising edge after the first
LEVELS = [1.13, -1.13, 0.0046875]
FULL_SCALE_FRAMES = (1, 2)
MID_SCALE_FRAME = 3
MSB_CYCLE = 2


def run(corner, hold, reltol):
    """One transistor run, its words and the plate difference at every comparator clock rise."""
    name = "held" if hold else "normal"
    text = compose(corner, DECK, {"clock_hold": hold})
    if reltol:
        text = text.replace("\n.control\n", f"\n.option reltol={reltol:g}\n.control\n", 1)

    # keep the two runs' tables apart, since both run in the corner's folder at once
    for table in ("words.txt", "plates.txt"):
        if text.count(f"wrdata {table} ") != 1:
            raise BenchError(f"settling.sp does not write {table} once")
        text = text.replace(f"wrdata {table} ", f"wrdata {name}_{table} ")
    ngspice(corner, name, text)
    folder = corner.folder
    cycle = PERIOD + hold
    frames = words.frames(words.read_table(folder / f"{name}_words.txt"), cycle)
    words.expect_frames(frames, len(LEVELS))
    plates = words.read_table(folder / f"{name}_plates.txt", ["time", "v(vdd)", "v(xadc.clkc)", "v(xadc.topp)", "v(xadc.topn)"])
    times = plates["time"]
    level = max(plates["v(vdd)"]) / 2
    rises = {}
    for moment in words.crossings(times, plates["v(xadc.clkc)"], level, True):
        edge = int((moment - FIRST_EDGE) // cycle) - FIRST_FRAME_CYCLE
        if edge < 0 or edge >= 16 * len(LEVELS):
            continue
        key = (edge // 16 + 1, edge % 16)
        if key in rises:
            raise BenchError(f"{name} run: the comparator clock rises twice in cycle {key[1]} of frame {key[0]}")
        difference = (words.value_at(times, plates["v(xadc.topp)"], moment)
                      - words.value_at(times, plates["v(xadc.topn)"], moment))
        after_edge = moment - (FIRST_EDGE + (edge + FIRST_FRAME_CYCLE) * cycle)
        rises[key] = (difference, after_edge)
    return frames, rises


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Settling error at each comparator clock rise.")
    parser.add_argument("--reltol", type=float, help="ngspice's reltol for both runs (default: the kit's)")
    options = parser.parse_args(arguments)
    try:
        corner = Corner()
        print(f"settling: corner {corner.name}, VDD {corner.vdd} V, {corner.temp} C, clock held "
              f"{HOLD * 1e9:.0f} ns longer in the second run", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            normal_run = pool.submit(run, corner, 0.0, options.reltol)
            held_run = pool.submit(run, corner, HOLD, options.reltol)
            (normal_frames, normal), (held_frames, held) = normal_run.result(), held_run.result()

        # check that both runs decided alike
        words.show(normal_frames)
        for number, (first, second) in enumerate(zip(normal_frames, held_frames), 1):
            if first.word != second.word or first.decisions != second.decisions:
                raise BenchError(f"frame {number}: the held run decided otherwise ({second.word} against "
                                 f"{first.word}), so its plates are not the same frame's")
        if sorted(normal) != sorted(held):
            raise BenchError("the comparator clock rose in other cycles in the held run")

        # refer the plates to the comparator: the MSB trials of both full-scale frames share one DAC word
        (first, second) = FULL_SCALE_FRAMES
        attenuation = (held[(second, MSB_CYCLE)][0] - held[(first, MSB_CYCLE)][0]) / (
            LEVELS[first - 1] - LEVELS[second - 1])
        lsb = attenuation * 2 * corner.vref / 256
        print(f"settling: plates at {attenuation:.4f} of the input, an LSB is {lsb * 1e3:.3f} mV at the comparator")

        worst, worst_key, msb_mid = 0.0, None, None
        for key in sorted(normal):
            frame, cycle = key
            error = (normal[key][0] - held[key][0]) / lsb
            covered = ((frame in FULL_SCALE_FRAMES and cycle > MSB_CYCLE)
                       or (frame == MID_SCALE_FRAME and cycle == MSB_CYCLE))
            print(f"frame {frame} cycle {cycle:2d}: clock rise {normal[key][1] * 1e9:6.3f} ns after the edge, "
                  f"plates {normal[key][0] * 1e3:+9.3f} mV, held {held[key][0] * 1e3:+9.3f} mV, "
                  f"error {error:+.4f} LSB{'' if covered else ' (not in the row)'}")
            if frame == MID_SCALE_FRAME and cycle == MSB_CYCLE:
                msb_mid = abs(error)
            if covered and abs(error) > worst:
                worst, worst_key = abs(error), key
        if msb_mid is None or worst_key is None:
            raise BenchError("the run holds no covered trial")
        print(f"settling: worst in cycle {worst_key[1]} of frame {worst_key[0]}")
        print(f"settle_error_lsb = {worst:.5f}")
        print(f"msb_mid_error_lsb = {msb_mid:.5f}")
        print(f"attenuation = {attenuation:.5f}")
        print(f"clock_rise_ns = {max(value[1] for value in normal.values()) * 1e9:.4f}")
    except (BenchError, words.RunError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots from the runs of make linearity and make datasheet-runs"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/model"))

import measure  # noqa: E402

LINEARITY = ROOT / "build/records/linearity/nominal/spec/linearity/tt"
MODEL = ROOT / "build/datasheet/model/spec/model/tt"
WAVEFORMS = ROOT / "build/datasheet/waveforms/spec/waveforms/tt"
FULL_SCALE = 1.2
FRAME_RATE = 2e6
SINE_CYCLES = 1021
DPI = 110
LOGIC_HIGH = 1.8                 # VDD at tt


def frames(path):
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    return np.array([[float(field) for field in row] for row in rows])


def caption(figure, text):
    figure.text(0.01, 0.005, text, fontsize=7, color="0.35", ha="left", va="bottom")


def transfer(revision, out):
    ramp = frames(LINEARITY / "ramp.txt")
    table = np.loadtxt(LINEARITY / "linearity.txt", skiprows=1)
    figure, (curve, dnl, inl) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=False,
                                             gridspec_kw={"height_ratios": [2, 1, 1]})
    curve.plot(ramp[:, 1], ramp[:, 2], ".", markersize=1, color="tab:blue")
    curve.set_xlabel("differential input vd (V)")
    curve.set_ylabel("CODE")
    curve.set_title("Transfer curve, DNL and INL (model, tt, ramp histogram)")
    curve.grid(alpha=0.3)
    codes = table[1:255, 0]
    dnl.step(codes, table[1:255, 2], where="mid", color="tab:orange")
    dnl.set_ylabel("DNL (LSB)")
    inl.step(codes, table[1:255, 3], where="mid", color="tab:green")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    for axis in (dnl, inl):
        axis.set_xlim(0, 255)
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"make linearity at {revision}: signoff sim records/records.toml linearity --corner tt "
                    "(nominal), 20480 frames")
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def spectrum(revision, out):
    codes = frames(MODEL / "sine.txt")[:, 2]
    figures = measure.spectrum(codes, SINE_CYCLES)
    count = len(codes)
    window = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (256 / 2) ** 2 * (count / 2) ** 2
    level = 10 * np.log10(np.maximum(window, 1e-12) / full_scale)
    frequency = np.arange(len(window)) * FRAME_RATE / count / 1e3
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(frequency[1:], level[1:], linewidth=0.7)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-120, 5)
    axis.set_xlim(0, FRAME_RATE / 2e3)
    axis.grid(alpha=0.3)
    axis.set_title(f"Spectrum at -0.5 dBFS, {SINE_CYCLES}/{count} of 2 MS/s (model, tt)")
    axis.text(0.02, 0.95, f"SNDR {figures['sndr_db']:.2f} dB\nSFDR {figures['sfdr_db']:.1f} dB\n"
                          f"ENOB {figures['enob']:.2f} bits", transform=axis.transAxes, va="top", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"make datasheet-runs at {revision}: signoff sim signoff/obelisk.toml model --corner tt")
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def waveform_table():
    return measure.read_wrdata(WAVEFORMS / "waveforms.txt")


def code_at(table, moment):
    times = table["time"]
    return sum(int(measure.value_at(times, table[f"v(code{bit})"], moment) > 0.9) << bit for bit in range(8))


def digital(axis, times, values, offset, label):
    axis.plot(times, values / LOGIC_HIGH * 0.8 + offset, linewidth=0.9)
    axis.text(times[0], offset + 0.35, label + "  ", ha="right", va="center", fontsize=8)


def timing(revision, out):
    table = waveform_table()
    times = table["time"] * 1e9
    inside = (times >= 1215) & (times <= 1765)
    figure, axis = plt.subplots(figsize=(7.2, 4.2))
    rows = [("v(clk)", "CLK"), ("v(xadc.track)", "TRACK"), ("v(xadc.cmp_en)", "CMP_EN"), ("v(xadc.clkc)", "CLKC"),
            ("v(xadc.dac7)", "DAC7"), ("v(xadc.dac6)", "DAC6"), ("v(xadc.da)", "DA"), ("v(xadc.db)", "DB"),
            ("v(valid)", "VALID"), ("v(upset)", "UPSET")]
    for index, (name, label) in enumerate(rows):
        digital(axis, times[inside], table[name][inside], len(rows) - 1 - index, label)
    for cycle in range(17):
        axis.axvline(1225 + cycle * 31.25, color="0.85", linewidth=0.5, zorder=0)
    axis.set_yticks([])
    axis.set_xlabel("time (ns); grey lines are rising CLK edges, cycle 0 of the frame at 1225 ns")
    axis.set_xlim(1215, 1765)
    word = code_at(table, 1750e-9)
    axis.set_title(f"One conversion at tt, vd = 20 mV: CODE {word} from the edge at 1725 ns")
    figure.tight_layout(rect=(0.05, 0.04, 1, 1))
    caption(figure, f"make datasheet-runs at {revision}: signoff sim records/records.toml waveforms --corner tt "
                    "(transistors, extracted core and arrays)")
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def strike(revision, out):
    table = waveform_table()
    times = table["time"] * 1e9
    inside = (times >= 1795) & (times <= 1875)
    figure, (clock, nodes, latches) = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True)
    clock.plot(times[inside], table["v(xadc.clkc)"][inside], label="CLKC")
    clock.plot(times[inside], table["v(clk)"][inside], label="CLK", alpha=0.6)
    clock.set_ylabel("V")
    clock.legend(fontsize=7, loc="right")
    nodes.plot(times[inside], table["v(xadc.xcmp.dipa)"][inside], label="DIPA (struck)")
    nodes.plot(times[inside], table["v(xadc.xcmp.dina)"][inside], label="DINA")
    nodes.set_ylabel("V")
    nodes.legend(fontsize=7, loc="right")
    latches.plot(times[inside], table["v(xadc.da)"][inside], label="DA")
    latches.plot(times[inside], table["v(xadc.db)"][inside], "--", label="DB")
    latches.set_ylabel("V")
    latches.set_xlabel("time (ns)")
    latches.legend(fontsize=7, loc="right")
    for axis in (clock, nodes, latches):
        axis.grid(alpha=0.3)
    word = code_at(table, 2240e-9)
    upset = measure.value_at(table["time"], table["v(upset)"], 2240e-9) > 0.9
    clean = code_at(table, 1750e-9)
    clock.set_title(f"Strike of 100 fC into comparator A in the MSB decision (tt)\n"
                    f"MSB decided in cycle 2, again in cycle 3; word {word} (unstruck {clean}), "
                    f"UPSET {'high' if upset else 'low'}", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"make datasheet-runs at {revision}: signoff sim records/records.toml waveforms --corner tt "
                    "(transistors, extracted core and arrays)")
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the run folders.")
    parser.add_argument("--revision", required=True, help="the revision that made the runs")
    options = parser.parse_args(arguments)
    for name, draw in (("transfer", transfer), ("spectrum", spectrum), ("timing", timing), ("strike", strike)):
        out = ROOT / "doc" / f"{name}.png"
        draw(options.revision, out)
        print(f"plots: wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

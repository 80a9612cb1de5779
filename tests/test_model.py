"""Model bench measurements and the model's parameter file"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
sys.path.insert(0, str(ROOT / "benches/model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import measure  # noqa: E402


def quantised_sine(count=2048, cycles=1021, level_dbfs=-0.5, bits=8):
    phase = 2 * math.pi * cycles * np.arange(count) / count + 0.1
    amplitude = 10 ** (level_dbfs / 20)
    return np.clip(np.floor(amplitude * np.sin(phase) * 2 ** (bits - 1)) + 2 ** (bits - 1), 0, 2 ** bits - 1)


def test_spectrum_of_an_ideal_converter():
    figures = measure.spectrum(quantised_sine(), 1021)
    assert 49.0 < figures["sndr_db"] < 50.5
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)
    assert figures["sfdr_db"] > figures["sndr_db"]


def test_spectrum_sees_a_missing_bit():
    codes = quantised_sine()
    broken = codes - (codes.astype(int) & 2)
    assert measure.spectrum(broken, 1021)["sndr_db"] < measure.spectrum(codes, 1021)["sndr_db"] - 6


def test_spectrum_refuses_a_tone_outside_the_record():
    with pytest.raises(measure.MeasureError):
        measure.spectrum(quantised_sine(), 1024)
    with pytest.raises(measure.MeasureError):
        measure.spectrum(np.full(2048, 128.0), 1021)


def test_delay_fit_returns_the_curve():
    t0, tau, v0 = 1.0e-9, 60e-12, 40e-3
    delays = {}
    for side in "ab":
        for drive in measure.OVERDRIVES:
            delay = t0 + tau * math.log(v0 / drive) if drive < v0 else t0
            delays[(side, drive, 0)] = delay + 5e-12
            delays[(side, drive, 1)] = delay - 5e-12
    fit = measure.fit_delay(delays, "b")
    assert fit["t0_b"] == pytest.approx(t0)
    assert fit["tau_b"] == pytest.approx(tau)
    assert fit["v0_b"] == pytest.approx(v0)


def test_delay_fit_refuses_a_delay_that_shrinks():
    delays = {("a", drive, sense): 1e-9 + drive * 1e-9 for drive in measure.OVERDRIVES for sense in (0, 1)}
    with pytest.raises(measure.MeasureError):
        measure.fit_delay(delays, "a")


def test_crossing_interpolates_and_knows_its_sense():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossing(times, values, 0.25, 0, 3) == pytest.approx(0.25)
    assert measure.crossing(times, values, 0.25, 0, 3, rising=False) == pytest.approx(1.75)
    with pytest.raises(measure.MeasureError):
        measure.crossing(times, values, 2.0, 0, 3)


def test_white_noise_through_the_integration_window():
    frequencies = np.logspace(3, 12, 4000)
    density = np.full(len(frequencies), 10e-9)
    integration = 0.5e-9
    assert measure.noise_sigma(frequencies, density, integration) == pytest.approx(
        10e-9 * math.sqrt(1 / (2 * integration)), rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.noise_sigma(frequencies, density * np.nan, integration)


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat"])
def test_unreadable_tables_are_refused(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_a_deck_gets_whole_paths_and_the_bench_parameters(tmp_path):
    class Corner:
        header = "* tt\n.param vdd=1.8\n"
        netlist = tmp_path / "cells.spice"

    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/x.spice").write_text(".model m d_cosim(simulation=\"$ROOT/build/x.so\")\n")
    deck = tmp_path / "benches/deck.sp"
    deck.write_text("Title\n.include ../spice/x.spice\n.param trip_a=0 trip_b=0\n.param other=1\nr1 a $ROOT 1\n")
    text = bench.compose(Corner, deck, {"trip_a": 1e-3, "trip_b": -2e-3})
    assert f'simulation="{bench.ROOT}/build/x.so"' in text
    assert "\n.include ../spice/x.spice" not in text
    assert ".param trip_a=0.001" in text and ".param trip_b=-0.002" in text
    assert "\n.param trip_a=0 trip_b=0" not in text
    assert "\n.param other=1" in text
    assert f"r1 a {bench.ROOT} 1" in text
    assert text.index(".include " + str(Corner.netlist)) < text.index("* Title")


def run_model(tmp_path, params):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    binary = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary)]
                   + [str(source) for source in bench.MODEL_SOURCES], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+obelisk_params={params}", "+stimulus=conv6",
                           f"+out={tmp_path / 'frames.txt'}"], capture_output=True, text=True, cwd=tmp_path)


def test_model_converts_ideally_with_ideal_parameters(tmp_path):
    result = run_model(tmp_path, ROOT / "tests/cases/ideal_model.params")
    assert result.returncode == 0, result.stdout + result.stderr
    frames = bench.read_frames(tmp_path / "frames.txt")
    assert [frame[2] for frame in frames] == [bench.ideal_code(frame[1], 1.2) for frame in frames]
    assert all(frame[3] == 1 and frame[4] == 0 for frame in frames)


@pytest.mark.parametrize("name", ["missing.params", "missing_weight.params"])
def test_model_refuses_a_parameter_file_with_a_gap(tmp_path, name):
    result = run_model(tmp_path, CASES / name)
    assert "leaves out" in result.stdout + result.stderr
    assert not (tmp_path / "frames.txt").exists() or not (tmp_path / "frames.txt").read_text().strip()


def test_histogram_of_an_ideal_ramp():
    codes = np.repeat(np.arange(256), 80)
    found = measure.histogram_linearity(np.concatenate([codes, np.zeros(40, int), np.full(40, 255)]))
    assert found["dnl_max"] == pytest.approx(0) and found["dnl_min"] == pytest.approx(0)
    assert found["inl_max"] == pytest.approx(0)
    assert found["missing"] == 0 and found["fewest"] == 80


def test_histogram_finds_a_missing_code_and_its_wide_neighbour():
    hits = np.full(256, 80)
    hits[100], hits[101] = 0, 160
    found = measure.histogram_linearity(np.repeat(np.arange(256), hits))
    assert found["missing"] == 1
    assert found["dnl_min"] == pytest.approx(-1)
    assert found["dnl_max"] == pytest.approx(1)
    assert found["inl_max"] == pytest.approx(1)

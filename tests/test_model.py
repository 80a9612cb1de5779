"""Model bench measurements and the model's parameter file"""

import math
import re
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


def floating_table(weights_p, weights_n, vref=1.2):
    """Plate steps of trip.sp for given weights, dummy first, the P bottoms rising and the N bottoms falling."""
    times = np.arange(0, measure.TRIP_FIRST_STEP + 9 * measure.TRIP_STEP + 5e-9, 0.5e-9)
    table = {"time": times}
    plate_p = np.full(len(times), 0.9)
    plate_n = np.full(len(times), 0.9)
    for order, bit in enumerate(measure.WEIGHT_ORDER):
        step = measure.TRIP_FIRST_STEP + order * measure.TRIP_STEP
        moved = (times >= step).astype(float)
        name = "d" if bit == measure.BITS else bit
        table[f"v(xp.b{name})"] = vref * moved
        table[f"v(xn.b{name})"] = vref * (1 - moved)
        plate_p = plate_p + weights_p[bit] * vref * moved
        plate_n = plate_n - weights_n[bit] * vref * moved
    table["v(topp)"] = plate_p
    table["v(topn)"] = plate_n
    return table


def test_floating_weights_of_both_sides():
    weights_p = [0.0027 * 2 ** bit for bit in range(8)] + [0.0027]
    weights_n = [0.0026 * 2 ** bit for bit in range(8)] + [0.0031]
    found = measure.floating_weights(floating_table(weights_p, weights_n))
    for bit in range(9):
        assert found[f"weight_p{bit}"] == pytest.approx(weights_p[bit], rel=1e-6)
        assert found[f"weight_n{bit}"] == pytest.approx(weights_n[bit], rel=1e-6)


def test_floating_weights_refuse_a_plate_that_moves_against_its_bit_or_a_still_bottom():
    weights = [0.0027 * 2 ** bit for bit in range(8)] + [0.0027]
    table = floating_table(weights, weights)
    table["v(topp)"] = 1.8 - table["v(topp)"]
    with pytest.raises(measure.MeasureError):
        measure.floating_weights(table)
    table = floating_table(weights, weights)
    table["v(xn.b3)"] = np.full(len(table["time"]), 1.2)
    with pytest.raises(measure.MeasureError):
        measure.floating_weights(table)
    with pytest.raises(measure.MeasureError):
        measure.floating_weights(measure.read_wrdata(CASES / "trip_short.dat"))


def test_drawn_values_of_the_show_command():
    found = measure.drawn_values((CASES / "show_converter.txt").read_text())
    assert [value for name, value in found["capacitance"]] == ["1e-14", "9.25737e-15", "9.26108e-15",
                                                               "9.24411e-15", "1.5e-14"]
    assert found["delvto"][1] == ("m.xadc.xcmp.msky130_", "-0.00211837")
    assert found["resistance"] == [("r.xadc.xcm.xr1.xr1.r", "13004.2")]


def test_same_draws_holds_the_order_and_every_value():
    converter = measure.drawn_values((CASES / "show_converter.txt").read_text())
    assert measure.same_draws(converter, measure.drawn_values((CASES / "show_fixture.txt").read_text())) == 6
    for name in ("show_swapped.txt", "show_redrawn.txt"):
        with pytest.raises(measure.MeasureError):
            measure.same_draws(converter, measure.drawn_values((CASES / name).read_text()))
    with pytest.raises(measure.MeasureError):
        measure.same_draws(converter, {})
    with pytest.raises(measure.MeasureError):
        measure.drawn_values("     device   c.x1   c.x2\n      model   C   C\n")


def test_corner_turns_mismatch_off_once():
    corner = object.__new__(bench.Corner)
    corner.header = "* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"
    assert corner.mismatch
    nominal = corner.without_mismatch()
    assert ".param MC_MM_SWITCH=0\n" in nominal.header and not nominal.mismatch
    assert ".param MC_PR_SWITCH=0" in nominal.header
    assert corner.mismatch
    corner.header = "* tt\n.param MC_PR_SWITCH=1\n"
    with pytest.raises(bench.BenchError):
        corner.without_mismatch()


def read_params(path):
    return {name: float(value) for name, value in (line.split() for line in Path(path).read_text().split("\n")
                                                     if line.strip())}


def test_mid_scale_difference_is_the_plates_at_word_128():
    params = read_params(ROOT / "tests/cases/ideal_model.params")
    lsb = 2 * 1.2 / 256
    attenuation = sum(params[f"weight_p{bit}"] for bit in range(9))
    assert bench.mid_scale_difference(params, 0.0, 1.8, 1.2) == pytest.approx(0, abs=1e-12)
    assert bench.mid_scale_difference(params, lsb, 1.8, 1.2) == pytest.approx(-attenuation * lsb)
    assert bench.mid_scale_difference(params, -2 * lsb, 1.62, 1.2) == pytest.approx(2 * attenuation * lsb)


def circuit_frames(levels, words_seen):
    return [bench.words.Frame(sample=0.0, vd=level, lsb=2 * 1.2 / 256, word=word) for level, word in
            zip(levels, words_seen)]


def test_compare_counts_differing_codes_and_missing_words():
    levels = bench.STIMULI["edges_outer"][1]
    model = [(index, level, code, 1, 0) for index, (level, code) in
             enumerate(zip(levels, [255, 0, 254, 1, 128, 127]))]
    assert bench.compare(model, circuit_frames(levels, [255, 0, 254, 1, 128, 127]), 1.2) == {
        "model_diff_codes": 0, "max_lsb": 0}
    assert bench.compare(model, circuit_frames(levels, [255, 0, 253, 1, 129, 127]), 1.2) == {
        "model_diff_codes": 2, "max_lsb": 1}
    assert bench.compare(model, circuit_frames(levels, [255, None, 254, 1, 128, 127]), 1.2) == {
        "model_diff_codes": 1, "max_lsb": bench.words.NO_WORD_LSB}
    silent = [frame[:3] + (0, 1) if frame[0] == 0 else frame for frame in model]
    assert bench.compare(silent, circuit_frames(levels, [255, 0, 254, 1, 128, 127]), 1.2)["model_diff_codes"] == 1


def test_compare_refuses_other_inputs_or_frame_counts():
    levels = bench.STIMULI["edges_inner"][1]
    model = [(index, level, 128, 1, 0) for index, level in enumerate(levels)]
    with pytest.raises(bench.BenchError):
        bench.compare(model[:5], circuit_frames(levels, [128] * 6), 1.2)
    shifted = [level + 0.001 if index == 3 else level for index, level in enumerate(levels)]
    with pytest.raises(bench.BenchError):
        bench.compare(model, circuit_frames(shifted, [128] * 6), 1.2)


def run_levels(tmp_path, params, levels):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    binary = tmp_path / "model_tb.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary)]
                       + [str(source) for source in bench.MODEL_SOURCES], check=True)
    (tmp_path / "levels.txt").write_text("".join(f"{level:.9g}\n" for level in levels))
    out = tmp_path / "frames.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+obelisk_params={params}", "+stimulus=levels",
                             f"+levels={tmp_path / 'levels.txt'}", f"+out={out}"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    return bench.read_frames(out)


@pytest.mark.parametrize("stimulus", ["edges_outer", "edges_inner"])
def test_a_trip_point_one_lsb_off_makes_codes_differ(tmp_path, stimulus):
    levels = bench.STIMULI[stimulus][1]
    circuit = circuit_frames(levels, [bench.ideal_code(level, 1.2) for level in levels])
    ideal = ROOT / "tests/cases/ideal_model.params"
    assert bench.compare(run_levels(tmp_path, ideal, levels), circuit, 1.2)["model_diff_codes"] == 0

    params = read_params(ideal)
    lsb_at_plates = 2 * 1.2 / 256 * sum(params[f"weight_p{bit}"] for bit in range(9))
    for shift in (1, -1):
        moved = dict(params, trip_a=shift * lsb_at_plates, trip_b=shift * lsb_at_plates)
        path = tmp_path / f"moved_{shift}.params"
        path.write_text("".join(f"{name} {value:.9g}\n" for name, value in moved.items()))
        differing = bench.compare(run_levels(tmp_path, path, levels), circuit, 1.2)["model_diff_codes"]
        print(f"{stimulus}: trip points {shift:+d} LSB of input, {differing} codes differ")
        assert differing >= 3


def test_levels_stimulus_refuses_a_garbled_file(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    binary = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary)]
                   + [str(source) for source in bench.MODEL_SOURCES], check=True)
    (tmp_path / "levels.txt").write_text("0.1\nhalf\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+obelisk_params={ROOT / 'tests/cases/ideal_model.params'}",
                             "+stimulus=levels", f"+levels={tmp_path / 'levels.txt'}", f"+out={tmp_path / 'f.txt'}"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert "unreadable line" in result.stdout + result.stderr


def test_transistor_figures_are_printed_once():
    circuit = object.__new__(bench.Transistors)
    circuit.log = "top_leak_na = 1.590000e+00\ntop_headroom_v = 2.600000e-01\n"
    assert circuit.printed("top_leak_na") == pytest.approx(1.59)
    assert circuit.printed("top_headroom_v") == pytest.approx(0.26)
    circuit.log = "top_leak_na = 1.590000e+00\ntop_leak_na = 2.0\n"
    with pytest.raises(bench.BenchError):
        circuit.printed("top_leak_na")
    circuit.log = "top_leak_na = nothing\n"
    with pytest.raises(bench.BenchError):
        circuit.printed("top_leak_na")
    with pytest.raises(bench.BenchError):
        circuit.printed("top_headroom_v")


def test_trip_points_as_trip_sp_prints_them():
    log = "Circuit: * tt\ntrip point A -0.000234375 V, B 0.00320313 V at the pins after 19 probes\ntrip: weights written\n"
    assert bench.read_trip_points(log) == (pytest.approx(-0.234375e-3), pytest.approx(3.20313e-3), 19)
    with pytest.raises(bench.BenchError):
        bench.read_trip_points("trip search failed: a trip point was out of span or the search did not close\n")
    with pytest.raises(bench.BenchError):
        bench.read_trip_points("trip: weights written\n")
    with pytest.raises(bench.BenchError):
        bench.read_trip_points("trip point A nan-ish V, B 1e-3 V at the pins after 3 probes\n")


def test_plate_steps_of_trip_sp_match_the_measurement():
    deck = (ROOT / "benches/model/trip.sp").read_text()
    steps = {name: float(value) * 1e-9 for name, value in re.findall(r"^\.param (first_step|step_gap)=(\S+)n$",
                                                                       deck, re.MULTILINE)}
    assert steps == {"first_step": pytest.approx(measure.TRIP_FIRST_STEP), "step_gap": pytest.approx(measure.TRIP_STEP)}
    reads = re.findall(r"^\.csparam read_at = \{t0\+(\S+)n\}$", deck, re.MULTILINE)
    assert len(reads) == 1 and 2e-9 + float(reads[0]) * 1e-9 < measure.TRIP_FIRST_STEP - measure.TRIP_BEFORE


def test_agreement_runs_the_model_without_noise(tmp_path):
    class Corner:
        folder = tmp_path
        seed = 1
        vdd = 1.8
        vref = 1.2

    class Circuit:
        levels = bench.STIMULI["edges_inner"][1]
        frames = circuit_frames(levels, [bench.ideal_code(level, 1.2) for level in levels])

    params = dict(read_params(ROOT / "tests/cases/ideal_model.params"), noise_a=0.05, noise_b=0.05,
                  temperature_k=300.0, capacitance_p=1e-18, capacitance_n=1e-18)
    assert bench.agreement(Corner, params, Circuit, "edges_inner")["model_diff_codes"] == 0
    assert "noise_a 0\n" in (tmp_path / "obelisk_model_silent.params").read_text()

    noisy = tmp_path / "noisy.params"
    noisy.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))
    assert bench.compare(run_levels(tmp_path, noisy, Circuit.levels), Circuit.frames, 1.2)["model_diff_codes"] > 0


def test_top_switch_current_takes_every_finger_on_top():
    netlist = (CASES / "top_switch_fingers.spice").read_text()
    terms = bench.top_switch_current(netlist, "xp")
    assert terms == ["@m.xadc.xp.xtop.x0.msky130_fd_pr__pfet_01v8[id]",
                     "@m.xadc.xp.xtop.x1.msky130_fd_pr__pfet_01v8[id]",
                     "@m.xadc.xp.xtop.x2.msky130_fd_pr__nfet_01v8[id]"]


def test_top_switch_current_of_the_schematic():
    terms = bench.top_switch_current((ROOT / "spice/top_switch.spice").read_text(), "xn")
    assert terms == ["@m.xadc.xn.xtop.xmp.msky130_fd_pr__pfet_01v8[id]",
                     "@m.xadc.xn.xtop.xmn.msky130_fd_pr__nfet_01v8[id]"]


def test_top_switch_current_refuses_other_elements():
    with pytest.raises(bench.BenchError, match="not a MOSFET"):
        bench.top_switch_current((CASES / "top_switch_resistor.spice").read_text(), "xp")


def test_top_switch_current_needs_the_subcircuit():
    with pytest.raises(bench.BenchError, match="no top_switch"):
        bench.top_switch_current("* empty\n", "xp")


def test_top_switch_current_sums_magnitudes():
    text = bench.with_top_switch_currents("* deck\n.control\nsave v(a)\ntran 1n 10n\nprint x\n.endc\n",
                                         (CASES / "top_switch_fingers.spice").read_text())
    assert ("let switch_p = abs(@m.xadc.xp.xtop.x0.msky130_fd_pr__pfet_01v8[id]) + "
            "abs(@m.xadc.xp.xtop.x1.msky130_fd_pr__pfet_01v8[id]) + "
            "abs(@m.xadc.xp.xtop.x2.msky130_fd_pr__nfet_01v8[id])") in text
    assert text.index("save @m.") < text.index("tran 1n") < text.index("let switch_p")

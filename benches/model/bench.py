#!/usr/bin/env python3
"""Model bench: block runs at one corner, then the real-number model in Icarus"""

import argparse
import concurrent.futures
import copy
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import BITS  # noqa: E402
import words  # noqa: E402

MODEL_SOURCES = [HERE / "model_tb.sv", ROOT / "model/obelisk_adc_model.sv", ROOT / "rtl/sar_controller.sv"]
SINE_FRAMES, SINE_CYCLES, SINE_LEVEL_DBFS = 2048, 1021, -0.5
RAMP_FRAMES, RAMP_SPAN = 20480, 1.02        # about 78 hits a code
SLOW_RAMP_FRAMES, SLOW_RAMP_SPAN = 8192, 1.0
MID_SCALE = 128
SHOW_DRAWN = ["show c : capacitance", "show m : delvto", "show r : resistance"]

# Transistor decks and their input levels (vd at the pins), a frame each
STIMULI = {
    "conv6": ("benches/conv6.sp", [-1.10, -0.66, -0.22, 0.22, 0.66, 1.10]),
    "edges_outer": ("benches/edges_outer.sp",
                    [1.1929688, -1.1929688, 1.1882812, -1.1882812, 0.00234375, -0.00234375]),
    "edges_inner": ("benches/edges_inner.sp",
                    [0.6023438, -0.6023438, 0.5976562, -0.5976562, 0.3023438, 0.2976562]),
}
AGREE_STIMULI = ["conv6", "edges_outer", "edges_inner"]
LEVEL_TOLERANCE_LSB = 0.05


class BenchError(Exception):
    """A run failed or left no result."""


class Corner:
    """The corner that signoff set in the environment."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vref = float(os.environ["SIGNOFF_VREF"])
        except (KeyError, ValueError, OSError) as error:
            raise BenchError(f"the corner is not set: {error}") from None
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    @property
    def mismatch(self):
        return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", self.header, re.MULTILINE | re.IGNORECASE) is not None

    def without_mismatch(self):
        """The same corner with the kit's mismatch switched off."""
        nominal = copy.copy(self)
        nominal.header, count = re.subn(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)1\s*$", r"\g<1>0", self.header,
                                        flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise BenchError("the corner's header sets no mismatch switch to turn off")
        return nominal


def expand(path):
    """The lines of a deck or netlist with $ROOT filled in and its own includes written out in place."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        fields = line.split()
        if line.startswith(".include ") and len(fields) == 2:
            included = (path.parent / fields[1].strip("\"'")).resolve()
            lines += [f"* {line}"] + expand(included)
        else:
            lines.append(line)
    return lines


def compose(corner, deck, params=None):
    """A runnable deck: the corner's header and cells, then the bench deck with its includes written out."""
    params = params or {}
    lines = [corner.header.rstrip("\n"), f".include {corner.netlist}"]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    title, *body = expand(deck)
    lines.append(f"* {title}")
    for line in body:
        if line.startswith(".param ") and params:
            names = re.findall(r"(\w+)\s*=", line)
            if names and all(name in params for name in names):
                line = f"* {line} (set by the model bench)"
        lines.append(line)
    return "\n".join(lines) + "\n"


def ngspice(corner, name, text):
    """Run one deck in the corner's folder on one thread and return its log."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log = corner.folder / f"{name}.log"
    print(f"model: running {name}.sp", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp; see {log}")
    for line in text.split("\n"):
        if (re.match(r"\s*(Error|ERROR)\b", line) or "Timestep too small" in line
                or "Cannot open shared library" in line or "failed to load" in line):
            raise BenchError(f"{name}.sp: {line.strip()}")
    return text


def with_drawn_values(text):
    """The deck with every capacitor, transistor and resistor value listed after its last analysis."""
    end = text.rfind("\n.endc")
    if end < 0:
        raise BenchError("the deck has no control section to list its drawn values in")
    return text[:end] + "\n" + "\n".join(SHOW_DRAWN) + text[end:]


def delay_trip_points(corner):
    """Trip points of the comparator pair with its inputs driven, where the delay fixture of blocks.sp decides."""
    log = ngspice(corner, "offset", compose(corner, ROOT / "benches/offset.sp"))
    found = re.search(r"trip point A (\S+) V, B (\S+) V", log)
    if not found:
        raise BenchError("the offset search gave no trip points; see offset.log")
    return float(found[1]), float(found[2])


def read_trip_points(log, name="trip"):
    """Both trip points (vd at the pins) and the probe count that trip.sp printed."""
    if "trip search failed" in log:
        raise BenchError(f"the floating-plate search failed; see {name}.log")
    found = re.findall(r"^trip point A (\S+) V, B (\S+) V at the pins after (\d+) probes$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the floating-plate search printed {len(found)} results, not one; see {name}.log")
    try:
        return float(found[0][0]), float(found[0][1]), int(found[0][2])
    except ValueError:
        raise BenchError(f"the floating-plate search printed {found[0][0]} and {found[0][1]}") from None


class Floating:
    """Trip points (vd at the pins) and plate steps from trip.sp, with the top plates floating."""

    def __init__(self, corner, name="trip", probes=None, drawn=False):
        text = compose(corner, HERE / "trip.sp", None if probes is None else {"probes": probes})
        self.log = ngspice(corner, name, with_drawn_values(text) if drawn else text)
        if "trip: weights written" not in self.log:
            raise BenchError(f"trip.sp wrote no plate steps; see {name}.log")
        self.trip_a = self.trip_b = None
        if probes != 0:
            self.trip_a, self.trip_b, count = read_trip_points(self.log, name)
            print(f"model: floating plates, A trips at {self.trip_a * 1e3:+.4f} mV and B at "
                  f"{self.trip_b * 1e3:+.4f} mV at the pins ({count} probes)", flush=True)
        self.weights = measure.floating_weights(measure.read_wrdata(corner.folder / "trip_weights.dat"))


def mid_scale_difference(params, vd, vdd, vref):
    """TOPP - TOPN of the model at the MSB decision (word 128) for an input vd sampled in full."""
    sample_p, sample_n = vdd / 2 + vd / 2, vdd / 2 - vd / 2
    top_p = params[f"weight_p{BITS}"] * (0.0 - sample_p)
    top_n = params[f"weight_n{BITS}"] * (vref - sample_n)
    for bit in range(BITS):
        high = bool(MID_SCALE >> bit & 1)
        top_p += params[f"weight_p{bit}"] * ((vref if high else 0.0) - sample_p)
        top_n += params[f"weight_n{bit}"] * ((0.0 if high else vref) - sample_n)
    return top_p - top_n


def refer_trip_points(params, floating, corner):
    """Trip points of the model: its own plate difference at the inputs where the transistors flip."""
    params["trip_a"] = mid_scale_difference(params, floating.trip_a, corner.vdd, corner.vref)
    params["trip_b"] = mid_scale_difference(params, floating.trip_b, corner.vdd, corner.vref)
    print(f"model: trip points A {params['trip_a'] * 1e3:+.4f} mV, B {params['trip_b'] * 1e3:+.4f} mV "
          "at the plates of the model", flush=True)


def block_parameters(corner):
    """Every parameter of the model but the trip points, from the block runs at this corner."""
    delay_a, delay_b = delay_trip_points(corner)
    print(f"model: driven trip points A {delay_a * 1e3:.3f} mV, B {delay_b * 1e3:.3f} mV for the delay fixture",
          flush=True)

    log = ngspice(corner, "blocks", compose(corner, HERE / "blocks.sp", {"trip_a": delay_a, "trip_b": delay_b}))
    if "blocks: waveforms written" not in log:
        raise BenchError("blocks.sp wrote no waveforms; see blocks.log")
    table = measure.read_wrdata(corner.folder / "blocks.dat")
    params = {"vcm_ratio": measure.vcm_ratio(table), "temperature_k": corner.temp + 273.15}
    params.update(measure.weights(table))
    params.update(measure.capacitances(table))
    delays = measure.decisions(table, corner.vdd)
    for side in "ab":
        fit = measure.fit_delay(delays, side)
        for name in (f"t0_{side}", f"tau_{side}"):
            fit[name] *= 1e9
        params.update(fit)
    params.update({name: value * 1e9 if name.startswith("track_tau") else value
                   for name, value in measure.tracking(table, track_levels(corner)).items()})

    log = ngspice(corner, "noise", compose(corner, HERE / "noise.sp"))
    if "noise: spectra written" not in log:
        raise BenchError("noise.sp wrote no spectra; see noise.log")
    integration = measure.integration_times(table, corner.vdd)
    for side in "ab":
        spectrum = measure.read_wrdata(corner.folder / f"noise_{side}.dat")
        params[f"noise_{side}"] = measure.noise_sigma(measure.column(spectrum, "frequency"),
                                                      measure.column(spectrum, "inoise_spectrum"),
                                                      integration[side])
        print(f"model: comparator {side.upper()} integrates for {integration[side] * 1e9:.2f} ns, "
              f"noise {params[f'noise_{side}'] * 1e6:.0f} uV rms (estimate from .noise)", flush=True)
    return params


def model_parameters(corner, pool=None):
    """Block runs at the corner, with the floating-plate search on the pool's thread if one is free."""
    if pool is None:
        floating = Floating(corner)
        params = block_parameters(corner)
    else:
        search = pool.submit(Floating, corner)
        params = block_parameters(corner)
        floating = search.result()
    refer_trip_points(params, floating, corner)
    return params


def sample_parameters(corner):
    """Parameters of one mismatch sample of the converter.

    The block decks expand other instances than the converter, so with the same seed they draw
    another sample. trip.sp expands the converter's blocks in its order and draws its values,
    which same_draws checks. Its trip points are the sample's. The sample's weights are the bare
    weights of the nominal blocks, each scaled by the ratio of its floating step in the sample to
    that in a nominal run, which takes out the plates' nonlinear capacitance. Delays, tracking,
    VCM and noise come from nominal block runs, because no block deck draws the converter's values.
    """
    nominal = corner.without_mismatch()
    floating = Floating(corner, drawn=True)
    nominal_steps = Floating(nominal, "trip_nominal", 0)
    params = block_parameters(nominal)
    for name, bare in list(params.items()):
        if name.startswith("weight_"):
            if nominal_steps.weights[name] <= 0:
                raise BenchError(f"{name} does not move the floating plate in the nominal run")
            params[name] = bare * floating.weights[name] / nominal_steps.weights[name]
    refer_trip_points(params, floating, corner)
    return params, floating


def track_levels(corner):
    """The input levels of blocks.sp's tracking staircase."""
    middle = corner.vdd / 2
    low, high = min(0.2, middle - 0.6), max(1.45, middle + 0.6)
    return [low + index * (high - low) / (measure.TRACK_LEVELS - 1) for index in range(measure.TRACK_LEVELS)]


def write_parameters(corner, params, name="obelisk_model.params"):
    path = corner.folder / name
    with open(path, "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} {value:.9g}\n")
    print(f"model: {len(params)} parameters in {path}", flush=True)
    return path


def run_model(corner, params_path, stimulus, out_name, frames, **plusargs):
    """Run the model testbench in Icarus and return its frames (index, vd, code, valid, upset)."""
    binary = corner.folder / "model_tb.vvp"
    if not binary.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary)]
                                  + [str(source) for source in MODEL_SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+obelisk_params={params_path}", f"+obelisk_seed={corner.seed}", f"+stimulus={stimulus}",
                 f"+out={out_name}", f"+vdd={corner.vdd}", f"+vref={corner.vref}", f"+frames={frames}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    print(f"model: {stimulus} in Icarus", flush=True)
    result = subprocess.run(["vvp", "-n", binary.name] + arguments, cwd=corner.folder, capture_output=True,
                            text=True)
    (corner.folder / f"{Path(out_name).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model failed on {stimulus}: {(result.stdout + result.stderr).strip()[-300:]}")
    found = read_frames(corner.folder / out_name)
    if len(found) != frames:
        raise BenchError(f"the model gave {len(found)} of {frames} frames on {stimulus}")
    return found


def read_frames(path):
    frames = []
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, not 5")
        try:
            frames.append((int(fields[0]), float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4])))
        except ValueError:
            raise BenchError(f"{path}:{number}: a field is not a number") from None
    if not frames:
        raise BenchError(f"{path} holds no frames")
    return frames


def ideal_code(vd, vref):
    return words.Frame(sample=0.0, vd=vd, lsb=2 * vref / 256).ideal


def sndr(corner, params_path):
    frames = run_model(corner, params_path, "sine", "sine.txt", SINE_FRAMES, cycles=SINE_CYCLES,
                       level_dbfs=SINE_LEVEL_DBFS)
    figures = measure.spectrum([frame[2] for frame in frames], SINE_CYCLES)
    figures["no_words"] = sum(1 for frame in frames if not frame[3])
    return figures


def top_switch_current(netlist, side):
    """ngspice's terms for the device current out of TOP through one side's top switch.

    The devices are read from the top_switch subcircuit that the run simulates, so that the same
    deck serves the schematic and the extracted fingers, whose names differ. Every device with a
    terminal on TOP lies between TOP and VCM, so all of them carry the plate's current the same
    way, and ngspice gives a MOSFET's id in the sense of its conduction whichever terminal the
    netlist names its drain, so the terms are the devices' magnitudes."""
    found = re.search(r"^\.subckt\s+top_switch\s+(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError("the simulated netlist holds no top_switch subcircuit")
    lines = found.group(1).replace("\n+", " ").split("\n")
    ports = lines[0].split()
    if "TOP" not in ports:
        raise BenchError("the top_switch subcircuit has no TOP port")
    terms = []
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or len(fields) < 6:
            continue
        name, drain, source, model = fields[0].lower(), fields[1], fields[3], fields[5].lower()
        if not model.startswith("sky130_fd_pr__") or "fet" not in model:
            raise BenchError(f"top_switch holds an instance {fields[0]} of {fields[5]}, not a MOSFET")
        probe = f"@m.xadc.{side}.xtop.{name}.m{model}[id]"
        if "TOP" in (drain, source):
            if "VCM" not in (drain, source):
                raise BenchError(f"top_switch's {fields[0]} joins TOP to {source if drain == 'TOP' else drain}, "
                                 "not to VCM")
            terms.append(probe)
    if not terms:
        raise BenchError("no device of top_switch has a terminal on TOP")
    return terms


def with_top_switch_currents(text, netlist):
    """The deck with each top switch's net device current out of its plate saved and named switch_p, switch_n."""
    sides = {"switch_p": top_switch_current(netlist, "xp"), "switch_n": top_switch_current(netlist, "xn")}
    probes = [term for terms in sides.values() for term in terms]
    start = text.find("\n.control\n")
    run = text.find("\ntran ", start)
    if start < 0 or run < 0:
        raise BenchError("the deck has no control section with a transient to measure the top switches in")
    lets = "\n".join(f"let {name} = {' + '.join(f'abs({term})' for term in terms)}" for name, terms in sides.items())
    end_of_run = text.find("\n", run + 1)
    return (text[:run] + "\nsave " + " ".join(probes) + text[run:end_of_run + 1] + lets + "\n"
            + text[end_of_run + 1:])


class Transistors:
    """One transistor run of a stimulus deck, its words as words.py reads them, and its log."""

    def __init__(self, corner, stimulus, drawn=False):
        deck, self.levels = STIMULI[stimulus]
        text = compose(corner, ROOT / deck)
        if stimulus == "edges_outer":
            text = with_top_switch_currents(text, corner.netlist.read_text())

        # keep each stimulus's words apart, since the runs share the corner's folder
        if text.count("wrdata words.txt ") != 1:
            raise BenchError(f"{deck} does not write words.txt once")
        text = text.replace("wrdata words.txt ", f"wrdata {stimulus}_words.txt ")
        self.log = ngspice(corner, stimulus, with_drawn_values(text) if drawn else text)
        self.frames = words.frames(words.read_table(corner.folder / f"{stimulus}_words.txt"), measure.PERIOD)
        words.expect_frames(self.frames, len(self.levels))

    def printed(self, name):
        """A figure that the deck printed, as ngspice's print writes it."""
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", self.log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the transistor run printed {name} {len(found)} times, not once")
        try:
            return float(found[0])
        except ValueError:
            raise BenchError(f"the transistor run printed {name} = {found[0]}") from None


def write_levels(corner, levels, name):
    path = corner.folder / name
    path.write_text("".join(f"{level:.9g}\n" for level in levels))
    return path


def compare(model_frames, circuit_frames, vref):
    """Codes that differ between the model and the transistors, frame for frame, and the worst difference.

    A frame without a word differs from one with a word by words.NO_WORD_LSB. Both runs must have
    converted the same inputs.
    """
    if len(model_frames) != len(circuit_frames):
        raise BenchError(f"the model gave {len(model_frames)} frames and the transistors {len(circuit_frames)}")
    lsb = 2 * vref / 256
    differing, worst = 0, 0
    for frame, circuit in zip(model_frames, circuit_frames):
        if abs(frame[1] - circuit.vd) > LEVEL_TOLERANCE_LSB * lsb:
            raise BenchError(f"frame {frame[0]}: the model converted {frame[1]:+.6f} V and the transistors "
                             f"{circuit.vd:+.6f} V")
        model_word = frame[2] if frame[3] else None
        if model_word is None or circuit.word is None:
            error = words.NO_WORD_LSB if model_word != circuit.word else 0
        else:
            error = abs(model_word - circuit.word)
        differing += error != 0
        worst = max(worst, error)
        print(f"model: frame {frame[0]} at {frame[1]:+.6f} V, transistors "
              f"{'none' if circuit.word is None else circuit.word}, model "
              f"{'none' if model_word is None else model_word}, ideal {ideal_code(frame[1], vref)}"
              f"{'' if error == 0 else ', differs'}")
    return {"model_diff_codes": differing, "max_lsb": worst}


def agreement(corner, params, circuit, stimulus):
    """The model on the transistors' inputs, with its comparator and kT/C noise off.

    ngspice's devices are silent in transient, so the transistor codes hold no noise, and a noisy
    model would differ from them wherever a residue lies within a few sigma of a trip point.
    """
    silent = dict(params, noise_a=0.0, noise_b=0.0, temperature_k=0.0)
    params_path = write_parameters(corner, silent, "obelisk_model_silent.params")
    levels = write_levels(corner, circuit.levels, f"{stimulus}.levels")
    frames = run_model(corner, params_path, "levels", f"{stimulus}_model.txt", len(circuit.levels),
                       levels=levels.name)
    return compare(frames, circuit.frames, corner.vref)


def linearity(corner, params_path):
    """DNL and INL from the code histogram of a ramp a little wider than full scale."""
    frames = run_model(corner, params_path, "ramp", "ramp.txt", RAMP_FRAMES, span=RAMP_SPAN)
    found = measure.histogram_linearity([frame[2] for frame in frames if frame[3]])
    with open(corner.folder / "linearity.txt", "w") as handle:
        handle.write("code hits dnl_lsb inl_lsb\n")
        for code in range(256):
            handle.write(f"{code} {found['hits'][code]} {found['dnl'][code]:.4f} {found['inl'][code]:.4f}\n")
    return {"dnl_max_lsb": found["dnl_max"], "dnl_min_lsb": found["dnl_min"], "inl_max_lsb": found["inl_max"],
            "missing_codes": found["missing"], "fewest_hits": found["fewest"],
            "no_words": sum(1 for frame in frames if not frame[3])}


def upsets(corner, params, params_path):
    """False UPSET and frames without a word over a slow full-scale ramp, with no strike."""
    frames = run_model(corner, params_path, "ramp", "slow_ramp.txt", SLOW_RAMP_FRAMES, span=SLOW_RAMP_SPAN)
    false_upsets = sum(1 for frame in frames if frame[3] and frame[4])
    no_words = sum(1 for frame in frames if not frame[3])
    return {"offset_difference_mv": (params["trip_a"] - params["trip_b"]) * 1e3, "frames": len(frames),
            "false_upsets": false_upsets, "no_words": no_words}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the model bench at the corner that signoff sets.")
    parser.add_argument("mode", choices=["sndr", "agree", "conv6_mismatch", "ramp", "upset", "trip"])
    options = parser.parse_args(arguments)
    try:
        corner = Corner()
        print(f"model: corner {corner.name}, VDD {corner.vdd} V, {corner.temp} C", flush=True)
        # A nominal run of conv6_mismatch has no draws to match, so it runs as agree does.
        sample = options.mode == "conv6_mismatch" and corner.mismatch
        if options.mode == "trip":
            floating = Floating(corner)
            print(f"trip_a_mv = {floating.trip_a * 1e3:.4f}")
            print(f"trip_b_mv = {floating.trip_b * 1e3:.4f}")
            return 0
        # The transistor runs are the long ones, so the block runs go beside them. agree converts
        # the conv6 stimulus and both edge stimuli, each in its own run, against one set of block runs.
        stimuli = AGREE_STIMULI if options.mode == "agree" else ["conv6"]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(stimuli)) as pool:
            if options.mode in ("sndr", "ramp", "upset"):
                params = model_parameters(corner, pool)
            else:
                running = {stimulus: pool.submit(Transistors, corner, stimulus, sample) for stimulus in stimuli}
                if sample:
                    params, floating = sample_parameters(corner)
                else:
                    params = model_parameters(corner)
                circuits = {stimulus: run.result() for stimulus, run in running.items()}
        if sample:
            checked = measure.same_draws(measure.drawn_values(circuits["conv6"].log),
                                         measure.drawn_values(floating.log))
            print(f"model: the {checked} drawn values of trip.sp's devices are the converter's", flush=True)

        params_path = write_parameters(corner, params)
        if options.mode == "sndr":
            figures = sndr(corner, params_path)
        elif options.mode == "ramp":
            figures = linearity(corner, params_path)
        elif options.mode == "upset":
            figures = upsets(corner, params, params_path)
        elif options.mode == "agree":
            figures = {}
            for stimulus, circuit in circuits.items():
                print(f"model: {stimulus}", flush=True)
                words.show(circuit.frames)
                converted = words.conversion(circuit.frames, len(circuit.levels))
                agreed = agreement(corner, params, circuit, stimulus)
                if stimulus == "conv6":
                    figures.update(max_lsb=agreed["max_lsb"], model_diff_codes=agreed["model_diff_codes"])
                    continue
                prefix = stimulus.split("_")[1]
                figures[f"{prefix}_wrong_codes"] = converted["wrong_codes"]
                figures[f"{prefix}_model_diff_codes"] = agreed["model_diff_codes"]
                if stimulus == "edges_outer":
                    figures["outer_top_leak_na"] = circuit.printed("top_leak_na")
                    figures["outer_top_headroom_v"] = circuit.printed("top_headroom_v")
        else:
            circuit = circuits["conv6"]
            words.show(circuit.frames)
            figures = words.conversion(circuit.frames, len(circuit.levels))
            agreed = agreement(corner, params, circuit, "conv6")
            figures["model_diff_codes"] = agreed["model_diff_codes"]
            if sample:
                figures["trip_a_mv"] = floating.trip_a * 1e3
                figures["trip_b_mv"] = floating.trip_b * 1e3
    except (BenchError, measure.MeasureError, words.RunError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Model bench: block runs at one corner, then the real-number model in Icarus"""

import argparse
import concurrent.futures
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
import words  # noqa: E402

MODEL_SOURCES = [HERE / "model_tb.sv", ROOT / "model/obelisk_adc_model.sv", ROOT / "rtl/sar_controller.sv"]
SINE_FRAMES, SINE_CYCLES, SINE_LEVEL_DBFS = 2048, 1021, -0.5
RAMP_FRAMES, RAMP_SPAN = 20480, 1.02        # about 78 hits a code
SLOW_RAMP_FRAMES, SLOW_RAMP_SPAN = 8192, 1.0
NGSPICE_LIMIT_S = 900
MODEL_LIMIT_S = 900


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
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}.sp ran past {NGSPICE_LIMIT_S} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp; see {log}")
    for line in text.split("\n"):
        if (re.match(r"\s*(Error|ERROR)\b", line) or "Timestep too small" in line
                or "Cannot open shared library" in line or "failed to load" in line):
            raise BenchError(f"{name}.sp: {line.strip()}")
    return text


def trip_points(corner):
    log = ngspice(corner, "offset", compose(corner, ROOT / "benches/offset.sp"))
    found = re.search(r"trip point A (\S+) V, B (\S+) V", log)
    if not found:
        raise BenchError("the offset search gave no trip points; see offset.log")
    return float(found[1]), float(found[2])


def block_parameters(corner):
    """Every parameter of the model, from the block runs at this corner."""
    trip_a, trip_b = trip_points(corner)
    print(f"model: trip points A {trip_a * 1e3:.3f} mV, B {trip_b * 1e3:.3f} mV", flush=True)

    log = ngspice(corner, "blocks", compose(corner, HERE / "blocks.sp", {"trip_a": trip_a, "trip_b": trip_b}))
    if "blocks: waveforms written" not in log:
        raise BenchError("blocks.sp wrote no waveforms; see blocks.log")
    table = measure.read_wrdata(corner.folder / "blocks.dat")
    params = {"vcm_ratio": measure.vcm_ratio(table), "temperature_k": corner.temp + 273.15,
              "trip_a": trip_a, "trip_b": trip_b}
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
    try:
        result = subprocess.run(["vvp", "-n", binary.name] + arguments, cwd=corner.folder, capture_output=True,
                                text=True, timeout=MODEL_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {MODEL_LIMIT_S} s") from None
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


def transistor_conv6(corner):
    """The six conversions of benches/conv6.sp on transistors, as words.py reads them."""
    ngspice(corner, "conv6", compose(corner, ROOT / "benches/conv6.sp"))
    seen = words.frames(words.read_table(corner.folder / "words.txt"), measure.PERIOD)
    words.expect_frames(seen, 6)
    return seen


def agreement(corner, params_path, seen):
    frames = run_model(corner, params_path, "conv6", "conv6_model.txt", len(seen))
    worst = 0
    for frame, circuit in zip(frames, seen):
        model_word = frame[2] if frame[3] else None
        if model_word is None or circuit.word is None:
            error = words.NO_WORD_LSB if model_word != circuit.word else 0
        else:
            error = abs(model_word - circuit.word)
        circuit_word = "none" if circuit.word is None else circuit.word
        print(f"model: frame {frame[0]} at {frame[1]:+.4f} V, transistors {circuit_word}, "
              f"model {'none' if model_word is None else model_word}, ideal {ideal_code(frame[1], corner.vref)}")
        worst = max(worst, error)
    return {"max_lsb": worst}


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
    parser.add_argument("mode", choices=["sndr", "agree", "ramp", "upset"])
    options = parser.parse_args(arguments)
    try:
        corner = Corner()
        print(f"model: corner {corner.name}, VDD {corner.vdd} V, {corner.temp} C", flush=True)
        if options.mode == "agree":
            # The transistor run is the long one, so the block runs go beside it.
            with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
                circuit = pool.submit(transistor_conv6, corner)
                params = block_parameters(corner)
                seen = circuit.result()
        else:
            params = block_parameters(corner)
        params_path = write_parameters(corner, params)
        if options.mode == "sndr":
            figures = sndr(corner, params_path)
        elif options.mode == "agree":
            figures = agreement(corner, params_path, seen)
        elif options.mode == "ramp":
            figures = linearity(corner, params_path)
        else:
            figures = upsets(corner, params, params_path)
    except (BenchError, measure.MeasureError, words.RunError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

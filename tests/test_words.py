"""Tests of the word decoder on synthetic tables"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import words  # noqa: E402

PERIOD = 31.25e-9
VDD = 1.8
STEP = 0.5e-9
RELEASE = 150e-9
FIRST_SAMPLE = 1296.875e-9


def decision(frame, sample, moment):
    """DA and DB at a moment: cycle c's decision shows from S + (c - 2) T + T/2 for one cycle."""
    cycle = math.floor((moment - sample - PERIOD / 2) / PERIOD) + 2
    default = (frame.get("da", 0), frame.get("db", 0))
    return frame.get("cycles", {}).get(cycle, default)


def table_for(frames, vref=1.2, lag=0.0):
    """A wrdata table of frames given as dicts: vd, code (None: no word), upset, and da, db for every
    cycle or cycles = {cycle: (da, db)}.

    Frame k samples at S_k = FIRST_SAMPLE + 16 k T, tracks for two cycles before it, and shows its
    word from S_k + 14 T, with VALID high for one cycle when it gave one. A lag moves all of this
    later, as the controller's output delay does."""
    samples = [FIRST_SAMPLE + lag + 16 * index * PERIOD for index in range(len(frames))]
    stop = samples[-1] + 16 * PERIOD
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    columns = {name: [] for name in words.COLUMNS}
    for moment in times:
        current = max([index for index, sample in enumerate(samples) if moment >= sample - 15 * PERIOD] or [0])
        shown = [index for index, sample in enumerate(samples) if moment >= sample + 14 * PERIOD]
        code, upset = 0, 0
        for index in shown:
            upset = frames[index].get("upset", 0)
            if frames[index]["code"] is not None:
                code = frames[index]["code"]
        valid = bool(shown) and moment < samples[shown[-1]] + 15 * PERIOD and frames[shown[-1]]["code"] is not None
        tracking = any(sample - 2 * PERIOD <= moment < sample for sample in samples)
        deciding = max([index for index, sample in enumerate(samples) if moment >= sample] or [0])
        vd = frames[current]["vd"]
        columns["time"].append(moment)
        columns["v(vdd)"].append(VDD)
        columns["v(vref)"].append(vref)
        columns["v(pd)"].append(VDD if moment < RELEASE else 0.0)
        columns["v(vinp)"].append(VDD / 2 + vd / 2)
        columns["v(vinn)"].append(VDD / 2 - vd / 2)
        columns["v(xadc.track)"].append(VDD * tracking)
        da, db = decision(frames[deciding], samples[deciding], moment)
        columns["v(xadc.da)"].append(VDD * da)
        columns["v(xadc.db)"].append(VDD * db)
        columns["v(valid)"].append(VDD * valid)
        columns["v(upset)"].append(VDD * upset)
        for bit in range(words.BITS):
            columns[f"v(code{bit})"].append(VDD * ((code >> bit) & 1))
    return columns


def write(tmp_path, columns, name="words.txt"):
    path = tmp_path / name
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][row]:.9e}" for name in names) for row in range(len(columns["time"]))]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(tmp_path, columns, *arguments, capsys=None):
    path = write(tmp_path, columns)
    code = words.main([*arguments, "--file", str(path)])
    return code


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_ideal_code_formula():
    frame = words.Frame(0, 0.0, 2 * 1.2 / 256)
    assert frame.ideal == 128
    assert words.Frame(0, -1e-6, frame.lsb).ideal == 127
    assert words.Frame(0, 0.22, frame.lsb).ideal == 151
    assert words.Frame(0, -0.22, frame.lsb).ideal == 104
    assert words.Frame(0, 1.3, frame.lsb).ideal == 255
    assert words.Frame(0, -1.3, frame.lsb).ideal == 0


def test_conversion_exact(tmp_path, capsys):
    stimulus = [{"vd": vd, "code": words.Frame(0, vd, 2 * 1.2 / 256).ideal} for vd in (-1.1, -0.22, 0.66)]
    assert run(tmp_path, table_for(stimulus), "conversion", "--frames", "3") == 0
    assert figures(capsys)["err_lsb"] == 0


def test_conversion_worst_in_both_orders(tmp_path, capsys):
    ideal = words.Frame(0, 0.22, 2 * 1.2 / 256).ideal
    first = [{"vd": 0.22, "code": ideal + 3}, {"vd": 0.22, "code": ideal - 1}]
    assert run(tmp_path, table_for(first), "conversion", "--frames", "2") == 0
    assert figures(capsys)["err_lsb"] == 3
    second = [{"vd": 0.22, "code": ideal - 1}, {"vd": 0.22, "code": ideal + 3}]
    assert run(tmp_path, table_for(second), "conversion", "--frames", "2") == 0
    assert figures(capsys)["err_lsb"] == 3


def test_wrong_codes_counted_beside_transitions(tmp_path, capsys):
    # A quarter LSB either side of the 127 to 128 transition, one code off on the upper side.
    lsb = 2 * 1.2 / 256
    stimulus = [{"vd": 0.25 * lsb, "code": 127}, {"vd": -0.25 * lsb, "code": 127}, {"vd": 0.75 * lsb, "code": 128}]
    assert run(tmp_path, table_for(stimulus), "conversion", "--frames", "3") == 0
    found = figures(capsys)
    assert found["wrong_codes"] == 1
    assert found["err_lsb"] == 1
    flipped = [{"vd": 0.25 * lsb, "code": 128}, {"vd": -0.25 * lsb, "code": 128}, {"vd": 0.75 * lsb, "code": 127}]
    assert run(tmp_path, table_for(flipped), "conversion", "--frames", "3") == 0
    assert figures(capsys)["wrong_codes"] == 2


def test_swapped_input_sign_is_seen(tmp_path, capsys):
    # A code for -0.66 V where +0.66 V was applied is far off, not within 1 LSB.
    code = words.Frame(0, -0.66, 2 * 1.2 / 256).ideal
    assert run(tmp_path, table_for([{"vd": 0.66, "code": code}]), "conversion", "--frames", "1") == 0
    assert figures(capsys)["err_lsb"] > 100


def test_reference_scale_is_seen(tmp_path, capsys):
    # With VREF at 0.6 V the LSB halves, so the same code is 1.1 V / 4.6875 mV away.
    code = words.Frame(0, 0.3, 2 * 1.2 / 256).ideal
    assert run(tmp_path, table_for([{"vd": 0.3, "code": code}], vref=0.6), "conversion", "--frames", "1") == 0
    assert figures(capsys)["err_lsb"] == 32


def test_no_word_counts_255(tmp_path, capsys):
    stimulus = [{"vd": 0.0, "code": 128}, {"vd": 0.0, "code": None, "upset": 1}]
    assert run(tmp_path, table_for(stimulus), "conversion", "--frames", "2") == 0
    assert figures(capsys)["err_lsb"] == 255


def test_frame_count_must_match(tmp_path):
    assert run(tmp_path, table_for([{"vd": 0.0, "code": 128}]), "conversion", "--frames", "2") == 1


def test_wake_time(tmp_path, capsys):
    assert run(tmp_path, table_for([{"vd": 0.37, "code": 167}]), "wake") == 0
    expected = FIRST_SAMPLE + 14 * PERIOD - RELEASE
    assert figures(capsys)["first_valid_us"] == pytest.approx(expected * 1e6, abs=1e-3)


def test_wake_skips_a_wrong_first_word(tmp_path, capsys):
    assert run(tmp_path, table_for([{"vd": 0.37, "code": 100}, {"vd": 0.37, "code": 167}]), "wake") == 0
    expected = FIRST_SAMPLE + 30 * PERIOD - RELEASE
    assert figures(capsys)["first_valid_us"] == pytest.approx(expected * 1e6, abs=1e-3)


def test_wake_without_good_word_fails(tmp_path):
    assert run(tmp_path, table_for([{"vd": 0.37, "code": 100}]), "wake") == 1


STRIKE_PLAN = "2:2:dipa,3:2:dinb"
STRIKE8_PLAN = ("2:2:dipa,2:6:dina,2:10:dipa,3:3:dina,3:7:dina,3:11:dina,4:4:dina,4:8:dina,"
                "5:2:dinb,5:6:dipb,5:10:dinb,6:3:dipb,6:7:dipb,6:11:dipb,7:4:dipb,7:8:dipb")
REGEN_PLAN = "2:2:outpa,3:2:outna,4:2:outpb,5:2:outnb,6:2:outpa,7:2:outna,8:2:outpb,9:2:outnb"


CLOCK_LAG = 0.3e-9
CLOCK_RAMP = 0.1e-9


def course(name, offset):
    """Unstruck level of a net at offset after the clock pin's fall.

    Every net is precharged to VDD while the comparator clock is low, from CLOCK_LAG after the pin
    rises until CLOCK_LAG after it falls. In evaluation DIP, DIN and OUTN fall to 0 V over 0.5 ns and
    OUTP over 1 ns, so the output pair splits by 50 mV after 27.8 ps and OUTN passes VDD/2 after
    0.25 ns. The clocks rise and fall over CLOCK_RAMP about those moments."""
    elapsed = offset - CLOCK_LAG
    if name.startswith("clk"):
        rise = min(max(elapsed / CLOCK_RAMP + 0.5, 0.0), 1.0)
        fall = min(max((elapsed - PERIOD / 2) / CLOCK_RAMP + 0.5, 0.0), 1.0)
        return VDD * (rise - fall)
    if elapsed < 0 or elapsed >= PERIOD / 2:
        return VDD
    span = 1e-9 if name.startswith("outp") else 0.5e-9
    return VDD * max(0.0, 1 - elapsed / span)


def node_table(count, plan, depth=None, skip=(), floating=(), delay=None, scale=None, silent=(), extra=None,
               clocks=("clka", "clkb")):
    """Every struck net, its twin and both output pairs, the comparator clocks, and one strike current
    on each struck net.

    Strike ENTRY starts delay[ENTRY] (0.05 ns unless given) after its comparator clock passes VDD/2,
    with scale[ENTRY] times 100 fC, and its net falls to VDD - depth[ENTRY] (0 V unless given) from
    50 ps after the start until the pin rises. Strikes in skip leave their net alone, strikes in silent
    draw no current, nets in floating stay at 0 V, and extra = (frame, cycle, net) adds a strike that
    the plan does not hold. Only the clocks listed are written."""
    depth, delay, scale = depth or {}, delay or {}, scale or {}
    struck = {}
    for entry in plan.split(","):
        frame, cycle, node = entry.split(":")
        struck[(int(frame), int(cycle))] = (node, entry)
    if extra:
        struck[extra[:2]] = (extra[2], "extra")
    names = sorted(set(words.TWINS) | set(clocks))
    currents = sorted({node for node, _ in struck.values()})
    onsets = {}
    times = set()
    for frame in range(1, count + 1):
        sample = FIRST_SAMPLE + 16 * (frame - 1) * PERIOD
        for cycle in range(0, 16):
            fall = sample + (cycle - 2) * PERIOD + PERIOD / 2
            for offset in (-2e-9, 0.0, CLOCK_LAG - CLOCK_RAMP / 2, CLOCK_LAG, CLOCK_LAG + CLOCK_RAMP / 2,
                           CLOCK_LAG + 0.5e-9, CLOCK_LAG + 1e-9, PERIOD / 2 + CLOCK_LAG - CLOCK_RAMP / 2,
                           PERIOD / 2 + CLOCK_LAG + CLOCK_RAMP / 2):
                times.add(fall + offset)
            if (frame, cycle) in struck:
                node, entry = struck[(frame, cycle)]
                onset = fall + CLOCK_LAG + delay.get(entry, 0.05e-9)
                onsets[(frame, cycle)] = (onset, fall)
                # a grid that does not meet the onset, so the decoder must place it inside a step
                times.update(onset - 20.3e-12 + step * 1.3e-12 for step in range(800))
    times = sorted(times)

    table = {"time": times}
    table.update({f"v(xadc.xcmp.{name})": [] for name in names})
    table.update({f"i(vsense_{node})": [] for node in currents})
    for moment in times:
        frame = min(max(int((moment - FIRST_SAMPLE + 2 * PERIOD) // (16 * PERIOD)) + 1, 1), count)
        sample = FIRST_SAMPLE + 16 * (frame - 1) * PERIOD
        cycle = int((moment - sample + PERIOD) // PERIOD) + 1
        fall = sample + (cycle - 2) * PERIOD + PERIOD / 2
        offset = moment - fall
        node, entry = struck.get((frame, cycle), (None, None))
        onset = onsets.get((frame, cycle), (None,))[0]
        for name in names:
            level = course(name, offset)
            if name == node and entry not in skip and onset + 50e-12 <= moment < fall + PERIOD / 2:
                level = min(level, VDD - depth.get(entry, VDD))
            table[f"v(xadc.xcmp.{name})"].append(0.0 if name in floating else level)
        for net in currents:
            value = 0.0
            if net == node and entry not in silent and moment > onset:
                value = scale.get(entry, 1.0) * words.strike_current(moment - onset)
            table[f"i(vsense_{net})"].append(value)
    return table


def run_strikes(tmp_path, frames, plan=STRIKE_PLAN, *options, nodes=None, window="0:0.1e-9", lag=0.0):
    """Decode a strike run whose nets follow node_table unless nodes is given."""
    path = write(tmp_path, table_for(frames, lag=lag))
    nodes_path = write(tmp_path, nodes or node_table(len(frames), plan or STRIKE_PLAN), "nodes.txt")
    arguments = ["strike", "--frames", str(len(frames)), "--file", str(path), "--nodes", str(nodes_path)]
    if plan is not None:
        arguments += ["--strikes", plan]
    if window is not None:
        arguments += ["--window", window]
    return words.main(arguments + list(options))


def unstruck(upset=0):
    return {"vd": 0.02, "code": 130, "upset": upset}


def struck(code=130, upset=1, cycles=None, da=0, db=0):
    return {"vd": 0.02, "code": code, "upset": upset, "da": da, "db": db, "cycles": cycles or {}}


def strike_frames(reference_upset=0, second=None, third=None):
    return [unstruck(reference_upset), second or struck(cycles={2: (1, 0)}), third or struck(cycles={2: (0, 1)})]


def strike8_frames():
    """Code 130 in every frame, with the pair disagreeing in every planned cycle."""
    frames = [unstruck()] + [struck() for _ in range(6)]
    for entry in STRIKE8_PLAN.split(","):
        frame, cycle, node = entry.split(":")
        frames[int(frame) - 1]["cycles"][int(cycle)] = (1, 0) if node.endswith("a") else (0, 1)
    return frames


def test_strike_caught(tmp_path, capsys):
    assert run_strikes(tmp_path, strike_frames()) == 0
    found = figures(capsys)
    assert found["missed"] == 0 and found["err_lsb"] == 0 and found["unstruck_upset"] == 0
    # the unstruck course is at VDD (1 - 0.1 / 0.5) = 1.44 V when the struck net reaches 0 V
    assert found["node_drop_min_v"] == pytest.approx(1.44, abs=0.01)


def test_strike_caught_with_the_sample_after_the_controller_delay(tmp_path, capsys):
    assert run_strikes(tmp_path, strike_frames(), lag=3.75e-9) == 0
    found = figures(capsys)
    assert found["missed"] == 0 and found["delay_2_2_dipa_ns"] == pytest.approx(0.05, abs=1e-3)


def test_strike_without_flag_is_missed(tmp_path, capsys):
    frames = strike_frames(second=struck(upset=0, cycles={2: (1, 0)}))
    assert run_strikes(tmp_path, frames) == 0
    assert figures(capsys)["missed"] == 1


def test_strike_without_disagreement_is_missed(tmp_path, capsys):
    frames = strike_frames(third=struck(cycles={2: (0, 0)}))
    assert run_strikes(tmp_path, frames) == 0
    assert figures(capsys)["missed"] == 1


def test_disagreement_in_another_cycle_is_missed(tmp_path, capsys):
    frames = strike_frames(third=struck(cycles={3: (0, 1)}))
    assert run_strikes(tmp_path, frames) == 0
    assert figures(capsys)["missed"] == 1


def test_strike_code_error_in_both_orders(tmp_path, capsys):
    frames = strike_frames(second=struck(code=133, cycles={2: (1, 0)}), third=struck(code=129, cycles={2: (0, 1)}))
    assert run_strikes(tmp_path, frames) == 0
    found = figures(capsys)
    assert found["missed"] == 1 and found["err_lsb"] == 3
    frames = strike_frames(second=struck(code=129, cycles={2: (1, 0)}), third=struck(code=133, cycles={2: (0, 1)}))
    assert run_strikes(tmp_path, frames) == 0
    found = figures(capsys)
    assert found["missed"] == 1 and found["err_lsb"] == 3


def test_no_word_is_missed(tmp_path, capsys):
    frames = strike_frames(second=struck(code=None, cycles={2: (1, 0)}))
    assert run_strikes(tmp_path, frames) == 0
    found = figures(capsys)
    assert found["missed"] == 1 and found["err_lsb"] == 255


def test_false_upset_misses_every_strike(tmp_path, capsys):
    assert run_strikes(tmp_path, strike_frames(reference_upset=1)) == 0
    found = figures(capsys)
    assert found["missed"] == 2 and found["unstruck_upset"] == 1


def test_smallest_drop_in_both_orders(tmp_path, capsys):
    for depth in ({"2:2:dipa": 1.2, "3:2:dinb": 1.7}, {"2:2:dipa": 1.7, "3:2:dinb": 1.2}):
        nodes = node_table(3, STRIKE_PLAN, depth=depth)
        assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 0
        assert figures(capsys)["node_drop_min_v"] == pytest.approx(1.44 - (VDD - 1.2), abs=0.01)


def test_strike8_every_strike_caught(tmp_path, capsys):
    print("strike8: sixteen strikes, each with a disagreement in its own cycle")
    assert run_strikes(tmp_path, strike8_frames(), STRIKE8_PLAN) == 0
    found = figures(capsys)
    assert found["missed"] == 0 and found["err_lsb"] == 0


def test_second_strike_on_a_favoured_bit_is_missed(tmp_path, capsys):
    # The second strike lands on a bit whose right decision it favours, so the pair agrees in
    # cycle 6, though the frame still ends with UPSET and code 130.
    frames = strike8_frames()
    frames[1]["cycles"][6] = (0, 0)
    assert run_strikes(tmp_path, frames, STRIKE8_PLAN) == 0
    found = figures(capsys)
    assert found["missed"] == 1 and found["err_lsb"] == 0


def test_unseen_strike_shifts_the_next_onto_a_favoured_bit(tmp_path, capsys):
    # The first strike flips nothing, so the bits after it move a cycle earlier and the second
    # strike lands on bit 3 instead of bit 4. Only the third is flagged.
    frames = strike8_frames()
    frames[1]["cycles"] = {2: (0, 0), 6: (0, 0), 10: (1, 0)}
    assert run_strikes(tmp_path, frames, STRIKE8_PLAN) == 0
    found = figures(capsys)
    assert found["missed"] == 2 and found["err_lsb"] == 0


def test_strike8_worst_code_in_both_orders(tmp_path, capsys):
    for first, last in ((127, 132), (132, 127)):
        frames = strike8_frames()
        frames[1]["code"], frames[6]["code"] = first, last
        assert run_strikes(tmp_path, frames, STRIKE8_PLAN) == 0
        found = figures(capsys)
        assert found["err_lsb"] == 3
        # every strike of both frames is missed
        assert found["missed"] == 3 + 2


def regen_frames():
    return [unstruck()] + [struck(upset=0) for _ in range(8)]


def test_harmless_strikes_pass(tmp_path, capsys):
    frames = regen_frames()
    frames[2] = struck(cycles={2: (1, 0)})
    assert run_strikes(tmp_path, frames, REGEN_PLAN, "--rule", "harmless") == 0
    assert figures(capsys)["missed"] == 0


def test_harmless_rule_misses(tmp_path, capsys):
    # an unflagged disagreement, a word 2 LSB off, and no word
    frames = regen_frames()
    frames[2] = struck(upset=0, cycles={2: (1, 0)})
    frames[4] = struck(code=132, upset=0)
    frames[8] = struck(code=None, upset=1, cycles={2: (0, 1)})
    assert run_strikes(tmp_path, frames, REGEN_PLAN, "--rule", "harmless") == 0
    found = figures(capsys)
    assert found["missed"] == 3 and found["err_lsb"] == 255


def test_harmless_rule_with_false_upset(tmp_path, capsys):
    frames = regen_frames()
    frames[0] = unstruck(upset=1)
    assert run_strikes(tmp_path, frames, REGEN_PLAN, "--rule", "harmless") == 0
    assert figures(capsys)["missed"] == 8


def test_unmoved_node_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN, skip={"3:2:dinb"})
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_shallow_strike_fails(tmp_path):
    # 1.2 V down from VDD is 0.6 V, which is 0.84 V below the unstruck course, so this one passes
    assert run_strikes(tmp_path, strike_frames(), nodes=node_table(3, STRIKE_PLAN, depth={"2:2:dipa": 1.2})) == 0
    # 0.6 V down from VDD is 1.2 V, which is only 0.24 V below it
    assert run_strikes(tmp_path, strike_frames(), nodes=node_table(3, STRIKE_PLAN, depth={"2:2:dipa": 0.6})) == 1


def test_floating_node_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN, floating={"dipa"})
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_strike_in_another_cycle_fails(tmp_path):
    # the deck strikes cycle 3 where the plan says cycle 2
    nodes = node_table(3, "2:3:dipa,3:2:dinb")
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_missing_twin_column_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN)
    del nodes["v(xadc.xcmp.dina)"]
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_missing_nodes_file_fails(tmp_path):
    path = write(tmp_path, table_for(strike_frames()))
    arguments = ["strike", "--frames", "3", "--strikes", STRIKE_PLAN, "--file", str(path),
                 "--nodes", str(tmp_path / "absent.txt")]
    assert words.main(arguments) == 1


def test_garbled_nodes_line_fails(tmp_path):
    path = write(tmp_path, table_for(strike_frames()))
    nodes = write(tmp_path, node_table(3, STRIKE_PLAN), "nodes.txt")
    lines = nodes.read_text().splitlines()
    lines[30] = lines[30].replace("e", "#", 1)
    nodes.write_text("\n".join(lines) + "\n")
    arguments = ["strike", "--frames", "3", "--strikes", STRIKE_PLAN, "--file", str(path), "--nodes", str(nodes)]
    assert words.main(arguments) == 1


def test_missing_plan_fails(tmp_path):
    assert run_strikes(tmp_path, strike_frames(), None) == 1


@pytest.mark.parametrize("plan", ["", "2:2", "2:2:dipa:1", "2:x:dipa", "two:2:dipa", "2:2:dipc", "2:2:xa.dip",
                                  "1:2:dipa", "4:2:dipa", "2:1:dipa", "2:16:dipa", "2:2:dipa,2:2:dina",
                                  "2:10:dipa", "2:2:dipa,,3:2:dinb"])
def test_garbled_plan_fails(tmp_path, plan):
    print(f"plan '{plan}'")
    assert run_strikes(tmp_path, strike_frames(), plan, nodes=node_table(3, STRIKE_PLAN)) == 1


def test_missing_frame_count_fails(tmp_path):
    path = write(tmp_path, table_for(strike_frames()))
    nodes = write(tmp_path, node_table(3, STRIKE_PLAN), "nodes.txt")
    assert words.main(["strike", "--strikes", STRIKE_PLAN, "--file", str(path), "--nodes", str(nodes)]) == 1


def test_strike_frame_count_must_match(tmp_path):
    path = write(tmp_path, table_for(strike_frames()))
    nodes = write(tmp_path, node_table(3, STRIKE_PLAN), "nodes.txt")
    arguments = ["strike", "--frames", "4", "--strikes", STRIKE_PLAN, "--file", str(path), "--nodes", str(nodes)]
    assert words.main(arguments) == 1


def test_missing_file_fails(tmp_path):
    assert words.main(["conversion", "--file", str(tmp_path / "absent.txt")]) == 1


def test_missing_column_fails(tmp_path):
    columns = table_for([{"vd": 0.0, "code": 128}])
    del columns["v(upset)"]
    assert run(tmp_path, columns, "conversion", "--frames", "1") == 1


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, table_for([{"vd": 0.0, "code": 128}]))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert words.main(["conversion", "--frames", "1", "--file", str(path)]) == 1


def test_short_line_fails(tmp_path):
    path = write(tmp_path, table_for([{"vd": 0.0, "code": 128}]))
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert words.main(["conversion", "--frames", "1", "--file", str(path)]) == 1


def test_strike_delay_and_charge_known(tmp_path, capsys):
    delay = {"2:2:dipa": 0.05e-9, "3:2:dinb": 0.08e-9}
    nodes = node_table(3, STRIKE_PLAN, delay=delay)
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 0
    found = figures(capsys)
    assert found["delay_2_2_dipa_ns"] == pytest.approx(0.05, abs=0.001)
    assert found["delay_3_2_dinb_ns"] == pytest.approx(0.08, abs=0.001)
    assert found["charge_min_fc"] == pytest.approx(100, abs=0.5)
    assert found["charge_max_fc"] == pytest.approx(100, abs=0.5)


def test_onset_inside_a_step():
    for current in (1e-6, 1e-4, 1e-3, 1.5e-3):
        assert words.strike_current(words.rise_time_to(current)) == pytest.approx(current, rel=1e-6)


@pytest.mark.parametrize("entry,delay", [("2:2:dipa", 0.15e-9), ("3:2:dinb", -0.1e-9), ("3:2:dinb", -0.02e-9)])
def test_strike_outside_window_fails(tmp_path, entry, delay):
    print(f"strike {entry} {delay * 1e9:+.2f} ns after its clock")
    nodes = node_table(3, STRIKE_PLAN, delay={entry: delay})
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_strike_late_in_window_passes(tmp_path):
    nodes = node_table(3, STRIKE_PLAN, delay={"2:2:dipa": 0.095e-9})
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 0


def test_missing_clock_column_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN, clocks=("clka",))
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_clock_that_never_rises_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN)
    nodes["v(xadc.xcmp.clkb)"] = [0.0] * len(nodes["time"])
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_missing_current_column_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN)
    del nodes["i(vsense_dinb)"]
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_strike_without_current_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN, silent={"2:2:dipa"})
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_strike_current_of_the_wrong_sign_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN, scale={"3:2:dinb": -1.0})
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


@pytest.mark.parametrize("scale", [0.5, 0.97, 1.03, 2.0])
def test_wrong_charge_fails(tmp_path, scale):
    nodes = node_table(3, STRIKE_PLAN, scale={"2:2:dipa": scale})
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_unplanned_strike_fails(tmp_path):
    nodes = node_table(3, STRIKE_PLAN, extra=(2, 5, "dipa"))
    assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 1


def test_charge_extremes_in_both_orders(tmp_path, capsys):
    for first, second in ((0.99, 1.015), (1.015, 0.99)):
        nodes = node_table(3, STRIKE_PLAN, scale={"2:2:dipa": first, "3:2:dinb": second})
        assert run_strikes(tmp_path, strike_frames(), nodes=nodes) == 0
        found = figures(capsys)
        assert found["charge_min_fc"] == pytest.approx(99, abs=0.3)
        assert found["charge_max_fc"] == pytest.approx(101.5, abs=0.3)


@pytest.mark.parametrize("window", [None, "", "0.1e-9:0", "0:0", "0", "0:0.1e-9:1", "early:late", "regen"])
def test_garbled_window_fails(tmp_path, window):
    print(f"window '{window}'")
    assert run_strikes(tmp_path, strike_frames(), window=window) == 1


def regen_nodes(delay=None):
    return node_table(9, REGEN_PLAN, delay={entry: (delay or {}).get(entry, 0.1e-9) for entry in REGEN_PLAN.split(",")})


def test_regeneration_window_passes(tmp_path, capsys):
    # 0.1 ns after the clock the pair is split by 180 mV and OUTN is at 1.44 V
    assert run_strikes(tmp_path, regen_frames(), REGEN_PLAN, "--rule", "harmless", nodes=regen_nodes(),
                       window="regeneration") == 0
    found = figures(capsys)
    assert found["missed"] == 0
    assert found["delay_4_2_outpb_ns"] == pytest.approx(0.1, abs=0.001)


@pytest.mark.parametrize("delay", [0.01e-9, 0.02e-9, 0.26e-9, 0.4e-9])
def test_strike_outside_regeneration_fails(tmp_path, delay):
    # The pair splits by 50 mV 27.8 ps after the clock, and OUTN passes VDD/2 after 0.25 ns.
    print(f"strike {delay * 1e9:.2f} ns after its clock")
    nodes = regen_nodes({"6:2:outpa": delay})
    assert run_strikes(tmp_path, regen_frames(), REGEN_PLAN, "--rule", "harmless", nodes=nodes,
                       window="regeneration") == 1

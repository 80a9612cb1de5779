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


def table_for(frames, vref=1.2):
    """A wrdata table of frames given as dicts: vd, code (None: no word), upset, da, db.

    Frame k samples at S_k = FIRST_SAMPLE + 16 k T, tracks for two cycles before it, and shows its
    word from S_k + 14 T, with VALID high for one cycle when it gave one."""
    samples = [FIRST_SAMPLE + 16 * index * PERIOD for index in range(len(frames))]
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
        columns["v(xadc.da)"].append(VDD * frames[deciding].get("da", 0))
        columns["v(xadc.db)"].append(VDD * frames[deciding].get("db", 0))
        columns["v(valid)"].append(VDD * valid)
        columns["v(upset)"].append(VDD * upset)
        for bit in range(words.BITS):
            columns[f"v(code{bit})"].append(VDD * ((code >> bit) & 1))
    return columns


def write(tmp_path, columns):
    path = tmp_path / "words.txt"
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


def strike_frames(reference_upset=0, second=None, third=None):
    base = {"vd": 0.02, "code": 130, "upset": reference_upset}
    return [base, second or {"vd": 0.02, "code": 130, "upset": 1, "da": 1, "db": 0},
            third or {"vd": 0.02, "code": 130, "upset": 1, "da": 0, "db": 1}]


def test_strike_caught(tmp_path, capsys):
    assert run(tmp_path, table_for(strike_frames()), "strike") == 0
    assert figures(capsys) == {"missed": 0, "err_lsb": 0, "unstruck_upset": 0}


def test_strike_without_flag_is_missed(tmp_path, capsys):
    frames = strike_frames(second={"vd": 0.02, "code": 130, "upset": 0, "da": 1, "db": 0})
    assert run(tmp_path, table_for(frames), "strike") == 0
    assert figures(capsys)["missed"] == 1


def test_strike_without_disagreement_is_missed(tmp_path, capsys):
    frames = strike_frames(third={"vd": 0.02, "code": 130, "upset": 1, "da": 0, "db": 0})
    assert run(tmp_path, table_for(frames), "strike") == 0
    assert figures(capsys)["missed"] == 1


def test_strike_code_error_in_both_orders(tmp_path, capsys):
    frames = strike_frames(second={"vd": 0.02, "code": 133, "upset": 1, "da": 1, "db": 0},
                           third={"vd": 0.02, "code": 129, "upset": 1, "da": 0, "db": 1})
    assert run(tmp_path, table_for(frames), "strike") == 0
    assert figures(capsys) == {"missed": 1, "err_lsb": 3, "unstruck_upset": 0}
    frames = strike_frames(second={"vd": 0.02, "code": 129, "upset": 1, "da": 1, "db": 0},
                           third={"vd": 0.02, "code": 133, "upset": 1, "da": 0, "db": 1})
    assert run(tmp_path, table_for(frames), "strike") == 0
    assert figures(capsys) == {"missed": 1, "err_lsb": 3, "unstruck_upset": 0}


def test_false_upset_misses_every_strike(tmp_path, capsys):
    assert run(tmp_path, table_for(strike_frames(reference_upset=1)), "strike") == 0
    assert figures(capsys)["missed"] == 2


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

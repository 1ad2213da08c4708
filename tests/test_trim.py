import json
import math
import os
import re
import stat
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from pamvcocolumn import trim
from pamvcocolumn.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
RATIO = 114.7
SWING_MV = 500.0


def synthetic_column(gain_at_zero, bow_codes=0.0, sign=1, ratio=RATIO):
    """Test rows of a column whose gain rises by the bank's equal steps, bowed, quantized and saturated as the logic counts.

    The bow is a parabola through both ends of the swing, so the chord between 21% and 79% keeps the line's slope.
    """
    calls = []

    def row(trim_code, lower_v, higher_v):
        if lower_v >= higher_v:
            raise AssertionError("a descending pair was driven")
        calls.append((trim_code, lower_v, higher_v))
        step = (higher_v - lower_v) * 1e3
        gain = gain_at_zero * (ratio + trim_code) / ratio
        share = step / SWING_MV
        code = math.floor(trim.PEDESTAL + sign * gain * step + 4 * bow_codes * share * (1 - share) + 0.5)
        return int(min(max(code, 0), trim.CODE_MAX))

    row.calls = calls
    return row


def gain_at_zero_for(code, gain=trim.AIM, ratio=RATIO):
    return gain * ratio / (ratio + code)


def test_gain_of_a_straight_column():
    gain, rows = trim.measure_gain(synthetic_column(1.9), 0)
    assert gain == pytest.approx(1.9, abs=1 / 288)
    assert [entry["code"] for entry in rows] == [8 + round(1.9 * 106), 8 + round(1.9 * 394)]


def test_recovers_a_known_code_through_bow_and_quantization():
    for known in (0, 9, 37, 63):
        record = trim.trim(synthetic_column(gain_at_zero_for(known), bow_codes=6.0), "tt", RATIO)
        assert record["chosen_code"] == known
        assert abs(record["gain_error_pct"] - 0.15) < 0.4


def test_known_code_from_any_first_code():
    row = synthetic_column(gain_at_zero_for(37), bow_codes=-6.0)
    for first in (0, 25, 63):
        assert trim.trim(row, "tt", RATIO, first_code=first)["chosen_code"] == 37


def test_chosen_code_is_the_nearest_to_the_aim():
    # a gain of 2.0 at code 0 needs the aim 1.0015 above it: 0.0015 x 114.7 is 0.17 of a step, so code 0
    assert trim.chosen_code(2.0, 0, RATIO) == 0
    # 0.6 of a step low rounds to the next code up, 0.4 of a step low stays
    assert trim.chosen_code(trim.AIM * RATIO / (RATIO + 0.6), 0, RATIO) == 1
    assert trim.chosen_code(trim.AIM * RATIO / (RATIO + 0.4), 0, RATIO) == 0


def test_chosen_code_clamps_to_the_bank():
    assert trim.chosen_code(1.2, 25, RATIO) == 63
    assert trim.chosen_code(3.0, 25, RATIO) == 0


def test_predicted_gain_follows_the_bank_steps():
    assert trim.predicted_gain(2.0, 25, RATIO, 25) == pytest.approx(2.0)
    assert trim.predicted_gain(2.0, 25, RATIO, 26) == pytest.approx(2.0 * (RATIO + 26) / (RATIO + 25))
    assert trim.predicted_gain(2.0, 25, RATIO, 0) < 2.0 < trim.predicted_gain(2.0, 25, RATIO, 63)


def test_steps_in_either_order_give_the_same_record():
    forward = synthetic_column(gain_at_zero_for(20), bow_codes=4.0)
    backward = synthetic_column(gain_at_zero_for(20), bow_codes=4.0)
    first = trim.trim(forward, "tt", RATIO, steps_v=(0.106, 0.394))
    second = trim.trim(backward, "tt", RATIO, steps_v=(0.394, 0.106))
    assert first == second
    assert forward.calls == backward.calls
    assert all(lower < higher for _, lower, higher in forward.calls)


def test_levels_are_driven_lower_first():
    assert trim.row_levels(0.106, 1.07) == pytest.approx((0.964, 1.07))
    assert trim.row_levels(-0.394, 1.07) == pytest.approx((0.676, 1.07))


def test_a_factor_of_two_in_gain_is_caught():
    # twice the gain saturates the upper test row; half of it leaves the bank's reach
    with pytest.raises(MeasurementError):
        trim.trim(synthetic_column(2 * gain_at_zero_for(37)), "tt", RATIO)
    half = trim.trim(synthetic_column(0.5 * gain_at_zero_for(37)), "tt", RATIO)
    assert half["chosen_code"] == 63
    assert half["gain_error_pct"] < -30
    with pytest.raises(MeasurementError):
        trim.check_trimmed(half)
    assert trim.check_trimmed(trim.trim(synthetic_column(gain_at_zero_for(37)), "tt", RATIO))


def test_a_swapped_sign_is_caught():
    with pytest.raises(MeasurementError):
        trim.trim(synthetic_column(gain_at_zero_for(37), sign=-1), "tt", RATIO)


def test_a_saturated_or_broken_row_is_caught():
    with pytest.raises(MeasurementError):
        trim.measure_gain(lambda code, lower, higher: trim.CODE_MAX, 25)
    with pytest.raises(MeasurementError):
        trim.measure_gain(lambda code, lower, higher: 512.5, 25)
    with pytest.raises(MeasurementError):
        trim.trim(synthetic_column(1.9), "tt", RATIO, first_code=64)


def test_unit_ratio_from_the_netlist():
    netlist = open(os.path.join(CASES, "trim_divider_bank.spice")).read()
    # 20 units of 2.85 um: 20 x (1.5 x 8.1225 + 0.04 x 11.4) = 252.795 fF; one 1.16 um unit 2.204 fF
    assert trim.unit_ratio(netlist) == pytest.approx(252.795 / 2.204, rel=1e-6)


def test_unit_ratio_refuses_a_short_bank():
    netlist = open(os.path.join(CASES, "trim_divider_bank.spice")).read()
    short = "\n".join(line for line in netlist.splitlines() if "XC6[31]" not in line)
    with pytest.raises(MeasurementError):
        trim.unit_ratio(short)
    with pytest.raises(MeasurementError):
        trim.unit_ratio(netlist.replace(".subckt divider", ".subckt other"))


def test_record_round_trip(tmp_path):
    record = trim.trim(synthetic_column(gain_at_zero_for(30), bow_codes=3.0), "tt", RATIO)
    path = tmp_path / "record.json"
    trim.write_record(record, path)
    again = trim.read_record(path)
    assert again == record
    assert again["chosen_code"] == 30
    assert len(again["rows"]) == 4


def test_a_check_at_the_first_code_keeps_both_gains(tmp_path):
    record = trim.trim(synthetic_column(gain_at_zero_for(25)), "tt", RATIO, first_code=25)
    assert [entry["trim_code"] for entry in record["gains"]] == [25, 25]
    assert len(record["rows"]) == 4
    trim.write_record(record, tmp_path / "record.json")
    assert trim.read_record(tmp_path / "record.json") == record


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim.read_record(tmp_path / "none.json")


@pytest.mark.parametrize("case", ["trim_record_truncated.json", "trim_record_no_code.json",
                                  "trim_record_text_gain.json", "trim_record_wrong_error.json",
                                  "trim_record_descending.json", "trim_record_unmeasured_code.json"])
def test_a_garbled_record_fails(case):
    with pytest.raises(MeasurementError):
        trim.read_record(os.path.join(CASES, case))


def test_the_good_record_case_reads():
    record = trim.read_record(os.path.join(CASES, "trim_record_good.json"))
    assert record["chosen_code"] == 24
    assert record["gain_error_pct"] == pytest.approx(0.2)


def test_row_figures_are_checked():
    good = {"code": 220.0, "trim_read": 25.0, "swing_mv": 105.8}
    assert trim.read_row(good, 25, 0.964, 1.07) == 220
    for broken in ({"trim_read": 25.0, "swing_mv": 105.8},
                   dict(good, code=float("nan")),
                   dict(good, code=220.5),
                   dict(good, code=1500.0),
                   dict(good, trim_read=24.0),
                   dict(good, swing_mv=250.0)):
        with pytest.raises(MeasurementError):
            trim.read_row(broken, 25, 0.964, 1.07)


def fake_ngspice(folder, output):
    """An ngspice on the path that prints the given text and exits 0."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\ncat <<'EOF'\n" + output + "EOF\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.mark.parametrize("output", ["code = 2.2e+02\nswing_mv = 105.8\n",
                                    "code = failed\ntrim_read = 25\nswing_mv = 105.8\n",
                                    "code = 2.2e+02\ntrim_read = 25\nswing_mv = 105.8\nError: no such vector v(trim0)\n",
                                    ""])
def test_a_garbled_ngspice_output_fails(tmp_path, monkeypatch, output):
    programs = fake_ngspice(tmp_path / "bin", output)
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    rows = trim.SpiceRows(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run")
    with pytest.raises(MeasurementError):
        rows(25, 0.964, 1.07)


def test_a_good_ngspice_output_reads(tmp_path, monkeypatch):
    programs = fake_ngspice(tmp_path / "bin", "code = 2.2e+02\ntrim_read = 25\nswing_mv = 105.8\n"
                                              "vtest_step_mv = 106.0\ntester_current_na = 0.4\n")
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(tmp_path)
    rows = trim.SpiceRows("header.spice", "netlist.spice", "run")
    assert rows(25, 0.964, 1.07) == 220
    assert rows.report() == ["row at trim code 25, 0.964 V then 1.070 V: column step 105.80 mV for a vtest step "
                             "of 106.00 mV, tester current 0.40 nA in the signal window"]
    deck = (tmp_path / "run" / "row_25_106mv.sp").read_text()
    assert ".param testmode=1 code=25 vtest_low=0.964000 vtest_high=1.070000" in deck
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    with pytest.raises(MeasurementError):
        rows(25, 1.07, 0.964)


def test_rows_run_two_at_a_time(tmp_path, monkeypatch):
    programs = tmp_path / "bin"
    programs.mkdir()
    program = programs / "ngspice"
    program.write_text(f"""#!{sys.executable}
import re, sys
deck = open(sys.argv[-1]).read()
code, low, high = re.search(r"code=(\\d+) vtest_low=(\\S+) vtest_high=(\\S+)", deck).groups()
step = (float(high) - float(low)) * 1e3
print(f"code = {{8 + round(1.9 * step)}}\\ntrim_read = {{code}}\\nswing_mv = {{step}}")
print(f"vtest_step_mv = {{step}}\\ntester_current_na = 0.4")
""")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    rows = trim.SpiceRows(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run")
    with ThreadPoolExecutor(2) as pool:
        gain, entries = trim.measure_gain(rows, 25, mapper=pool.map)
    assert gain == pytest.approx(1.9, abs=1 / 288)
    assert [entry["code"] for entry in entries] == [8 + round(1.9 * 106), 8 + round(1.9 * 394)]


@pytest.mark.parametrize("text, value", [("2.85u", 2.85e-6), ("2.85e-6", 2.85e-6), ("1", 1.0), ("3meg", 3e6),
                                         ("0.5U", 0.5e-6), ("10fF", 10e-15), (".2m", 0.2e-3)])
def test_spice_numbers_read_with_their_scale(text, value):
    assert trim.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "2.85x", "w=2.85u", "1e"])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        trim.spice_number(text)


def test_an_extracted_netlist_gives_the_same_ratio():
    schematic = open(os.path.join(CASES, "trim_divider_bank.spice")).read()
    extracted = re.sub(r"([wl])=([0-9.]+)e-6", r"\1=\2u", schematic)
    extracted = extracted.replace(".subckt divider col vg", ".subckt divider col vg\nXdummy col col cap_cmim l=2.85u w=2.85u", 1)
    assert extracted != schematic
    assert trim.unit_ratio(extracted) == pytest.approx(trim.unit_ratio(schematic), rel=1e-12)


def test_rows_averaged_at_each_level_cancel_a_dither():
    straight = synthetic_column(1.9)
    count = []

    def dithered(trim_code, lower_v, higher_v):
        count.append(1)
        return straight(trim_code, lower_v, higher_v) + (3 if len(count) % 2 else -3)

    single, _ = trim.measure_gain(dithered, 0)
    count.clear()
    averaged, rows = trim.measure_gain(dithered, 0, repeats=4)
    exact, _ = trim.measure_gain(straight, 0)
    assert len(rows) == 8
    assert averaged == pytest.approx(exact, abs=1e-12)
    assert abs(single - exact) > 5 / 288


def test_no_rows_a_level_fails():
    with pytest.raises(trim.TrimError):
        trim.measure_gain(synthetic_column(1.9), 0, repeats=0)

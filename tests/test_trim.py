import math
import os
import stat
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from pamvcocolumn import trim
from pamvcocolumn.measure import MeasurementError, lsb_hz

CASES = os.path.join(os.path.dirname(__file__), "cases")
SWING_MV = 500.0
# cubic about mid-swing that leaves the 21%/79% chord alone and takes 0.1659 of its size off the ends
CHORD_SHARE = 0.29
END_SHARE = 2 * (0.5 ** 3 - CHORD_SHARE ** 2 * 0.5)


class Column:
    """A column whose gain rises by equal bank steps, with a fixed capacitance on vg, a bend over the codes and an
    end deficit over the swing.

        g(k) = g0 (1 + k s0) (1 + bend k (63 - k) / 63^2)
        y(x) = g x 500 (x - kappa ((x - 1/2)^3 - 0.0841 (x - 1/2)))      codes over a step x of the swing
    """

    def __init__(self, g0, s0=0.0088, bend=0.0, deficit=0.005, sign=1):
        self.g0, self.s0, self.bend, self.kappa, self.sign = g0, s0, bend, deficit / END_SHARE, sign
        self.calls = []

    def gain(self, code):
        return self.g0 * (1 + code * self.s0) * (1 + self.bend * code * (63 - code) / 63 ** 2)

    def codes(self, code, share):
        def shape(x):
            return x - self.kappa * ((x - 0.5) ** 3 - CHORD_SHARE ** 2 * (x - 0.5))
        return self.sign * self.gain(code) * SWING_MV * (shape(share) - shape(0.0))

    def point(self, code, ends):
        self.calls.append((code, ends))
        chord = (self.codes(code, 0.79) - self.codes(code, 0.21)) / (0.58 * SWING_MV)
        return trim.Point(code, chord, self.codes(code, 1.0) if ends else None)

    def row(self, code, lower_v, higher_v):
        if lower_v >= higher_v:
            raise AssertionError("a descending pair was driven")
        self.calls.append((code, lower_v, higher_v))
        value = math.floor(trim.PEDESTAL + self.codes(code, (higher_v - lower_v) * 1e3 / SWING_MV) + 0.5)
        return int(min(max(value, 0), trim.CODE_MAX))

    def error_pct(self, code):
        return (self.point(code, False).gain / 2.0 - 1) * 100


def g0_for(code, column_s0=0.0088, error_pct=0.3):
    return 2.0 * (1 + error_pct / 100) / (1 + code * column_s0)


def aim_error_pct(column, code, deficit=0.005):
    return trim.least_error_pct(deficit) + 50 * column.s0 / (1 + code * column.s0)


def test_least_error_keeps_the_span():
    # 83 MHz against 83.33 MHz is -0.4%; a deficit of d adds about d
    assert trim.least_error_pct(0.0) == pytest.approx(-0.4, abs=1e-9)
    assert trim.least_error_pct(0.005) == pytest.approx(0.1005, abs=1e-3)
    gain = 2.0 * (1 + trim.least_error_pct(0.005) / 100)
    span = trim.Point(5, gain, gain * SWING_MV * 0.995)
    assert span.span_mhz == pytest.approx(83.0, rel=1e-9)


def test_deficit_and_span_of_a_point():
    point = trim.Point(5, 2.0, 995.0)
    assert point.deficit == pytest.approx(0.005)
    assert point.span_mhz == pytest.approx(995.0 * lsb_hz() / 1e6)
    assert point.error_pct == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        trim.Point(5, 2.0).span_mhz


@pytest.mark.parametrize("known", [0, 9, 37, 62])
def test_a_straight_bank_lands_in_the_window(known):
    column = Column(g0_for(known))
    result = trim.search(column.point)
    chosen = result.chosen
    step = 100 * column.s0 / (1 + chosen.code * column.s0)
    assert abs(chosen.error_pct - aim_error_pct(column, chosen.code)) <= step / 2 + 1e-9
    assert chosen.span_mhz >= 83.0
    assert chosen.error_pct <= 1.0


@pytest.mark.parametrize("bend", [-0.015, 0.015])
@pytest.mark.parametrize("known", [12, 31, 50])
def test_a_bent_gain_with_a_fixed_capacitance_lands_within_half_a_step(known, bend):
    # a fixed capacitance from col to vg makes s0 differ from the drawn unit ratio; the bend moves the chord with the code
    column = Column(g0_for(known, 0.0081), s0=0.0081, bend=bend)
    result = trim.search(column.point)
    chosen = result.chosen
    step = 100 * column.s0 / (1 + chosen.code * column.s0)
    assert abs(chosen.error_pct - aim_error_pct(column, chosen.code)) <= step / 2 + 0.05
    assert 83.0 <= chosen.span_mhz and chosen.error_pct <= 1.0


def test_a_check_that_misses_takes_one_step():
    # a strong bend puts the interpolation more than half a step off at mid-bank
    column = Column(g0_for(31, 0.0088), bend=0.04)
    result = trim.search(column.point)
    assert result.steps == 1
    assert [call[0] for call in column.calls][:2] == [0, 63]
    assert result.points[-1].code == result.points[-2].code + trim.miss_direction(result.points[-2])
    assert result.chosen.span_mhz >= 83.0 and result.chosen.error_pct <= 1.0


def test_the_check_direction():
    assert trim.miss_direction(trim.Point(5, 2.03, 2.03 * 500 * 0.995)) == -1
    assert trim.miss_direction(trim.Point(5, 1.97, 1.97 * 500)) == 1
    # within the gain limit but short of 83 MHz
    assert trim.miss_direction(trim.Point(5, 2.0, 2.0 * 500 * 0.995)) == 1
    assert trim.miss_direction(trim.Point(5, 2.006, 2.006 * 500 * 0.995)) == 0


def test_no_step_beyond_the_bank():
    column = Column(1.2)
    result = trim.search(column.point)
    assert result.chosen.code == 63
    assert result.steps == 0
    with pytest.raises(MeasurementError):
        trim.check_trimmed(trim.record(result, "tt"))


def test_a_factor_of_two_or_a_swapped_sign_is_caught():
    with pytest.raises(MeasurementError):
        trim.check_trimmed(trim.record(trim.search(Column(2 * g0_for(37)).point), "tt"))
    with pytest.raises(MeasurementError):
        trim.check_trimmed(trim.record(trim.search(Column(0.5 * g0_for(37)).point), "tt"))
    with pytest.raises(MeasurementError):
        trim.search(Column(g0_for(37), sign=-1).point)
    with pytest.raises(MeasurementError):
        trim.search(Column(g0_for(37)).point, first=63, last=0)


def test_coverage_of_the_bank():
    low, high = trim.Point(0, 1.9), trim.Point(63, 2.8)
    assert trim.coverage_pct(low, high) == pytest.approx(5.0)
    assert trim.coverage_pct(trim.Point(0, 2.1), high) == pytest.approx(-5.0)
    with pytest.raises(MeasurementError):
        trim.coverage_pct(trim.Point(5, 1.9), high)


@pytest.mark.parametrize("known", [0, 20, 45])
def test_test_rows_recover_a_known_code_through_quantization(known):
    column = Column(g0_for(known))
    rows = trim.TestRows(column.row)
    result = trim.search(rows, last=trim.TEST_ROW_LAST_CODE)
    ideal = trim.search(column.point).chosen.code
    assert abs(result.chosen.code - ideal) <= 1
    assert abs(result.chosen.error_pct - column.error_pct(result.chosen.code)) < 0.2
    assert all(call[1] < call[2] for call in column.calls if len(call) == 3)


def test_levels_in_either_order_give_the_same_record():
    forward, backward = Column(g0_for(20)), Column(g0_for(20))
    first = trim.record(trim.search(trim.TestRows(forward.row, steps_v=(0.106, 0.394)), last=31), "tt")
    second = trim.record(trim.search(trim.TestRows(backward.row, steps_v=(0.394, -0.106)), last=31), "tt")
    assert first == second
    assert forward.calls == backward.calls


def test_levels_are_driven_lower_first():
    assert trim.row_levels(0.106, 1.07) == pytest.approx((0.964, 1.07))
    assert trim.row_levels(-0.394, 1.07) == pytest.approx((0.676, 1.07))


def test_a_saturated_or_broken_row_is_caught():
    with pytest.raises(MeasurementError):
        trim.TestRows(lambda code, lower, higher: trim.CODE_MAX)(25, False)
    with pytest.raises(MeasurementError):
        trim.TestRows(lambda code, lower, higher: 512.5)(25, False)
    with pytest.raises(MeasurementError):
        trim.TestRows(Column(1.9).row, steps_v=(0.2, 0.2))
    with pytest.raises(MeasurementError):
        trim.TestRows(Column(1.9).row, repeats=0)


def test_rows_averaged_at_each_level_cancel_a_dither():
    column = Column(1.9)
    count = []

    def dithered(code, lower_v, higher_v):
        count.append(1)
        return column.row(code, lower_v, higher_v) + (3 if len(count) % 2 else -3)

    single = trim.TestRows(dithered)(0, False).gain
    count.clear()
    averaged = trim.TestRows(dithered, repeats=4)
    exact = trim.TestRows(column.row)(0, False).gain
    assert averaged(0, False).gain == pytest.approx(exact, abs=1e-12)
    assert len(averaged.rows) == 8
    assert abs(single - exact) > 5 / 288


def test_record_round_trip(tmp_path):
    column = Column(g0_for(30))
    rows = trim.TestRows(column.row)
    entry = trim.record(trim.search(rows, last=31), "tt", rows.rows)
    path = tmp_path / "record.json"
    trim.write_record(entry, path)
    again = trim.read_record(path)
    assert again == entry
    assert again["chosen_code"] == entry["points"][-1]["trim_code"]
    assert len(again["rows"]) == 3 + 2 + 3 * (len(entry["points"]) - 2)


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
    entry = trim.read_record(os.path.join(CASES, "trim_record_good.json"))
    assert entry["chosen_code"] == 6
    assert entry["gain_error_pct"] == pytest.approx(0.45)
    assert entry["deficit_pct"] == pytest.approx(0.3)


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


def test_rows_run_side_by_side(tmp_path, monkeypatch):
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
    with ThreadPoolExecutor(3) as pool:
        point = trim.TestRows(rows, mapper=pool.map)(25, True)
    assert point.gain == pytest.approx(1.9, abs=1 / 288)
    assert point.span_codes == 950


def test_step_takes_only_neighbouring_codes():
    # 3 to 7 is no carry pair, so its large change does not count
    gains = {0: 1.60, 1: 1.614, 3: 1.64, 7: 1.70, 8: 1.7153}
    assert trim.step_pct(gains) == pytest.approx(0.9, rel=1e-3)


def test_step_sees_the_worst_pair_in_either_order():
    assert trim.step_pct({31: 1.99, 32: 2.011, 0: 1.60, 1: 1.6176}) == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("gains", [{0: 1.6, 2: 1.63}, {0.5: 1.6, 1.5: 1.62}, {0: 1.6, 1: -1.62}])
def test_step_refuses_codes_without_a_neighbour_or_a_gain(gains):
    with pytest.raises(MeasurementError):
        trim.step_pct(gains)


@pytest.mark.parametrize("argv", [["steps", "one"], ["nokit"]])
def test_the_trim_command_refuses_unknown_arguments(argv):
    from pamvcocolumn import trim_search
    with pytest.raises(MeasurementError):
        trim_search.main(argv)

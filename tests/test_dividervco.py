import os
import stat
import sys

import numpy as np
import pytest

from pamvcocolumn import dividervco, measure
from pamvcocolumn.measure import MeasurementError

# an ngspice in pipe mode whose ring runs at 100 MHz + 160 MHz/V above the reset level, times code/100 + 1
FAKE = f"""#!{sys.executable}
import re, sys
params, times = {{}}, {{}}
for line in sys.stdin:
    line = line.strip()
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("alterparam"):
        name, value = line.split()[1], line.split()[-1]
        params[name] = float(value)
    elif line.startswith("meas") and " avg " in line:
        times[line.split()[2]] = -25e-6
    elif line.startswith("meas"):
        name = line.split()[2]
        start = float(re.search(r"td=(\\S+)", line)[1])
        edge = int(re.search(r"rise=(\\d+)", line)[1])
        slot = int(name.split("_")[-1])
        level = params[f"lv{{slot}}"]
        frequency = (100e6 + 160e6 * level) * (1 + params["code"] / 100)
        times[name] = start + (edge - 1) / frequency
    elif line.startswith("print"):
        for name in line.split()[1:]:
            if name in times:
                print(f"{{name}} = {{times[name]:.12e}}")
            else:
                print(f"Error: no such vector {{name}}")
    elif line == "quit":
        break
    elif FAIL_ON_TRAN and line.startswith("tran"):
        print("Error: timestep too small")
"""


def install(folder, text=FAKE, fail_on_tran=False):
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text(text.replace("FAIL_ON_TRAN", str(fail_on_tran)))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture
def bench(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    return tmp_path


def test_timing_from_the_bench_line():
    assert dividervco.timing(".param treset=150n settle=100n rise=80n dwell=170n\n") == pytest.approx((150e-9, 80e-9, 10))
    assert dividervco.timing(".param treset=0.15u rise=60n cycles=6\n")[2] == 6
    treset, rise, cycles = dividervco.timing()
    assert treset > 0 and rise > 0 and cycles >= 2


@pytest.mark.parametrize("line", ["", ".param rise=100n dwell=170n\n", ".param treset=150n rise=x\n",
                                  ".param treset=150n rise=100n cycles=one\n"])
def test_a_garbled_timing_line_fails(line):
    with pytest.raises(MeasurementError):
        dividervco.timing(line)


def test_a_session_measures_gain_and_span(bench, monkeypatch):
    programs = install(bench / "bin")
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    with dividervco.Session(bench / "run") as session:
        point = session.point(25, True)
        found = session.frequencies(0, [0.0, 0.25])
    scale = 1.25
    assert point.gain == pytest.approx(160e6 * scale * 1e-3 / measure.lsb_hz(), rel=1e-6)
    assert point.span_codes == pytest.approx(160e6 * scale * 0.5 / measure.lsb_hz(), rel=1e-6)
    assert found == pytest.approx([100e6, 140e6], rel=1e-6)
    assert session.transients == 2


def test_a_session_fails_on_an_ngspice_error(bench, monkeypatch):
    programs = install(bench / "bin", fail_on_tran=True)
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasurementError):
        with dividervco.Session(bench / "run") as session:
            session.point(25, True)


def test_a_session_fails_when_ngspice_stops(bench, monkeypatch):
    programs = install(bench / "bin", text=f"#!{sys.executable}\nimport sys\nsys.stdin.readline()\n")
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasurementError):
        with dividervco.Session(bench / "run") as session:
            session.point(25, True)


def test_slots_settle_after_a_step_and_hold_the_periods_of_the_slowest_ring():
    starts, windows, end = dividervco.slots([0.0, 0.1, 0.1], 100e-9, 80e-9, 8, lambda level: 100e6 + 1e9 * level)
    assert starts == pytest.approx([100e-9, 205e-9, 337.5e-9])
    assert windows == pytest.approx([100e-9, 285e-9, 337.5e-9])
    assert end == pytest.approx(390e-9)


def test_a_later_transient_sizes_its_windows_from_a_lower_code(bench, monkeypatch):
    programs = install(bench / "bin")
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    with dividervco.Session(bench / "run") as session:
        floor = session.lower_bound(63)(0.25)
        session.point(0, True)
        assert session.lower_bound(63)(0.25) == pytest.approx(0.97 * (100e6 + 160e6 * 0.25), rel=1e-6)
        assert session.lower_bound(63)(0.25) > floor
        session.point(63, False)
        assert session.measured[0] == 0


def test_falling_levels_fail(bench, monkeypatch):
    programs = install(bench / "bin")
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    with dividervco.Session(bench / "run") as session:
        with pytest.raises(MeasurementError):
            session.frequencies(5, [0.0, 0.394, 0.106])
        with pytest.raises(MeasurementError):
            session.frequencies(5, [-0.05, 0.1])


def test_too_many_levels_fail(bench, monkeypatch):
    programs = install(bench / "bin")
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ['PATH']}")
    with dividervco.Session(bench / "run") as session:
        with pytest.raises(MeasurementError):
            session.frequencies(5, [0.0] * (dividervco.SLOTS + 1))


def test_window_codes_count_the_tenths_gained_between_the_windows():
    windows = ((300e-9, 1500e-9), (1780e-9, 2980e-9))
    steady = np.arange(0.0, 3.1e-6, 1 / 100e6)
    assert dividervco.window_codes(steady, windows) == pytest.approx(0.0, abs=1e-9)
    # 100 MHz up to 1.6 us, then 100.1 MHz: the second window gains 0.1 MHz x 1.2 us = 0.12 cycles
    late = np.arange(1.6e-6 + 1 / 100.1e6, 3.1e-6, 1 / 100.1e6)
    edges = np.concatenate([np.arange(0.0, 1.6e-6 + 1e-12, 1 / 100e6), late])
    assert dividervco.window_codes(edges, windows) == pytest.approx(1.2, rel=0.02)
    assert dividervco.window_codes(edges, windows[::-1]) == pytest.approx(-1.2, rel=0.02)


def test_window_codes_need_edges_over_both_windows():
    with pytest.raises(MeasurementError):
        dividervco.window_codes(np.arange(0.0, 2e-6, 1e-8), ((300e-9, 1500e-9), (1780e-9, 2980e-9)))

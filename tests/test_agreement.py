import numpy as np
import pytest

from pamvcocolumn import agreement, model, spicerun
from pamvcocolumn.measure import MeasurementError


def test_printed_takes_the_last_value_of_each_name():
    log = "code = 5.05e+02\nnoise here\nswing_mv = 247.4\ncode = 506\n  inl_lsb =  -1.5e-1 \n"
    assert spicerun.printed(log) == {"code": 506.0, "swing_mv": 247.4, "inl_lsb": -0.15}


def test_printed_skips_lines_that_are_not_a_lone_number():
    log = "col_signal = 1.2 from= 6.4e-07 to= 1.8e-06\ncode = failed\n"
    assert spicerun.printed(log) == {}


def test_prediction_adds_the_pedestal_and_scales_with_gain():
    # 2.0 codes/mV is 166.7 MHz/V above a reset-level ring of 85 MHz
    levels = np.linspace(0.0, 0.5, 11)
    steep = model.Column(model.TuningCurve.fit(levels, 85e6 + 2.0e3 / 12e-6 * levels))
    shallow = model.Column(model.TuningCurve.fit(levels, 85e6 + 1.9e3 / 12e-6 * levels))
    assert agreement.predicted_code(steep, 0.0) == pytest.approx(8)
    assert agreement.predicted_code(steep, 250.0) == pytest.approx(508.0)
    assert agreement.predicted_code(shallow, 250.0) == pytest.approx(483.0)


def test_the_largest_error_keeps_its_sign_in_either_order():
    assert agreement.largest_error([3.0, -5.0, 1.0]) == -5.0
    assert agreement.largest_error([1.0, -5.0, 3.0]) == -5.0
    assert agreement.largest_error([-2.0, 4.5]) == 4.5
    assert agreement.largest_error([4.5, -2.0]) == 4.5
    with pytest.raises(MeasurementError):
        agreement.largest_error([])


def test_a_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        agreement.main()
    with pytest.raises(MeasurementError):
        spicerun.deck("nothing", [], tmp_path)


def test_expand_writes_in_includes_and_links_the_logic(tmp_path):
    text = spicerun.expand(spicerun.ROOT / "benches" / "column_row.inc", tmp_path)
    assert "$ROOT" not in text
    assert ".subckt column_logic" in text
    assert "./column_ctrl.vvp" in text
    assert (tmp_path / "column_ctrl.vvp").is_symlink()


def test_run_fails_when_ngspice_reports_an_error(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nokit\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(MeasurementError):
        spicerun.run("broken", deck, tmp_path, ["a"])

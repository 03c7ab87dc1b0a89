import pathlib

import pytest

from analysis import datasheet_runs

CASES = pathlib.Path(__file__).parent / "cases"


def held_folder(tmp_path, log_text):
    run = tmp_path / "spec" / "held" / "tt_prf_dbm_-25.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log_text)
    return tmp_path


def test_recorded_run_is_read():
    values = datasheet_runs.figures((CASES / "held_tt_25dbm.log").read_text())
    assert values["iout_na"] == pytest.approx(155.561)
    assert values["drift_na"] == pytest.approx(-0.1475)
    assert values["rin_kohm"] == pytest.approx(199.704)
    assert values["ck_ff"] == pytest.approx(38.289)
    assert "iout_early" not in values


def test_negative_current_keeps_its_sign(tmp_path):
    values, missing = datasheet_runs.outcome(held_folder(tmp_path, "drift_na = 0.01\niout_na = -23.5\n"), "")
    assert values["iout_na"] == pytest.approx(-23.5)
    assert missing == ""


def test_unsettled_run_is_missing_not_zero(tmp_path):
    values, missing = datasheet_runs.outcome(held_folder(tmp_path, "drift_na = 7.5\nrin_kohm = 210\n"), "")
    assert "iout_na" not in values
    assert "not settled" in missing and "7.5" in missing
    row = datasheet_runs.row({"corner": "tt", "prf_dbm": "-25"}, values, missing)
    assert row["iout_na"] == "" and row["rin_kohm"] == "" and row["missing"] == missing


def test_run_without_log_is_missing(tmp_path):
    values, missing = datasheet_runs.outcome(tmp_path, "held tt prf_dbm=-25.0: ngspice: timestep too small\n")
    assert values == {}
    assert "timestep too small" in missing


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="unreadable"):
        datasheet_runs.figures("iout_na = 15x.5\n")
    with pytest.raises(ValueError, match="not finite"):
        datasheet_runs.figures("iout_na = nan\n")


def test_swept_deck_takes_the_parameter_inductor():
    held = (datasheet_runs.ROOT / datasheet_runs.HELD).read_text()
    swept = datasheet_runs.swept_deck(held)
    assert ".include review/inductor_swept.spice" in swept
    assert ".include circuits/multiplier.spice" in swept
    assert "inductor.spice" not in swept.replace("inductor_swept.spice", "")
    with pytest.raises(ValueError):
        datasheet_runs.swept_deck(held.replace("../circuits/inductor.spice", "../circuits/other.spice"))


def test_series_resistance_is_omega_l_over_40():
    assert datasheet_runs.series_resistance(110.7) == pytest.approx(42.6, abs=0.01)
    assert datasheet_runs.series_resistance(100) == pytest.approx(38.48, abs=0.01)

import pathlib

import pytest

from analysis import strong_field

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def make_run(root, corner, level, offset, text):
    name = f"{corner}_prf_dbm_{level:.1f}_start_offset_{offset:.1f}"
    folder = root / f"{corner}_{level:g}_{offset:g}" / "spec" / "strongfield" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def ended(vstore, vdiode, drift, settled=False):
    names = ("vstore_v", "vdiode_max_v") if settled else ("vstore_unsettled_v", "vdiode_unsettled_v")
    return (f"windows_run = 20\nvstore_drift_mv = {drift}\nsettled = {int(settled)}\n"
            f"{names[0]} = {vstore}\n{names[1]} = {vdiode}\n")


def test_crossing_between_points():
    level, below, above = strong_field.crossing([-25, -20, -15], [1.0, 2.0, 3.0], 1.65)
    assert level == pytest.approx(-21.75)
    assert (below, above) == (-25, -20)


def test_crossing_skips_points_without_figures():
    level, below, above = strong_field.crossing([-25, -20, -15], [1.0, None, 3.0], 2.0)
    assert level == pytest.approx(-20)
    assert (below, above) == (-25, -15)


def test_crossing_outside_the_points():
    assert strong_field.crossing([-25, -20], [2.6, 3.0], 2.5) == (None, None, -25)
    assert strong_field.crossing([-25, -20], [0.9, 1.1], 1.65) == (None, -20, None)
    assert strong_field.crossing([-25, -20], [None, None], 1.65) == (None, None, None)


def test_value_between_points():
    assert strong_field.between([-30, -25], [0.8, 1.0], -27.5) == pytest.approx(0.9)
    assert strong_field.between([-30, -25], [0.8, 1.0], -20) is None


def test_bracket_needs_a_rise_under_and_a_fall_over():
    under = strong_field.point_from({"vstore_unsettled_v": 2.58, "vdiode_unsettled_v": 0.91, "vstore_drift_mv": 0.7})
    over = strong_field.point_from({"vstore_unsettled_v": 2.64, "vdiode_unsettled_v": 0.93, "vstore_drift_mv": -0.9})
    assert strong_field.bracket(under, over)
    assert not strong_field.bracket(over, under)
    falling = dict(under, drift_mv=-0.4)
    assert not strong_field.bracket(falling, over)


def test_known_runs(tmp_path):
    make_run(tmp_path, "tt", -30, 0, ended(2.1, 0.7, 0.8))
    make_run(tmp_path, "tt", -30, 0.2, ended(2.3, 0.8, -1.0))
    make_run(tmp_path, "tt", -25, 0, ended(2.7, 0.9, 0.1, settled=True))
    make_run(tmp_path, "tt", -25, 0.2, ended(2.9, 1.0, -0.9))
    runs = strong_field.collect(tmp_path)
    assert runs[("tt", -25.0, 0.2)]["vstore"] == pytest.approx(2.9)
    assert runs[("tt", -25.0, 0.0)]["settled"]
    lines, failed = strong_field.report(runs, ["tt"], [-30, -25], 0.2)
    assert failed == []
    assert any("from under: vstore 2.5 V at -26.67 dBm" in line for line in lines)
    assert any("from over: vstore 2.5 V at -28.33 dBm" in line for line in lines)
    assert any("from over: largest lv diode voltage there 0.867 V" in line for line in lines)
    assert any("1.65 V not reached up to the highest point, -25 dBm" in line for line in lines)


def test_recorded_log():
    run = strong_field.point(CASES / "strongfield_run.log")
    assert run["vstore"] == pytest.approx(2.94, abs=0.1)
    assert run["vdiode"] == pytest.approx(1.13, abs=0.1)
    assert run["drift_mv"] is not None


def test_unbracketed_point_fails(tmp_path):
    make_run(tmp_path, "tt", -25, 0, ended(2.7, 0.9, 0.8))
    make_run(tmp_path, "tt", -25, 0.2, ended(2.8, 1.0, 0.5))
    lines, failed = strong_field.report(strong_field.collect(tmp_path), ["tt"], [-25], 0.2)
    assert failed == ["tt -25 dBm: the two runs do not bracket the level"]


def test_missing_run_fails(tmp_path):
    make_run(tmp_path, "tt", -25, 0, ended(2.7, 0.9, 0.8))
    lines, failed = strong_field.report(strong_field.collect(tmp_path), ["tt"], [-25], 0.2)
    assert failed == ["tt -25 dBm from over: no run log"]


def test_run_without_figures_fails(tmp_path):
    make_run(tmp_path, "tt", -25, 0, "run stopped at 1e-06 s, short of the window's end\n")
    make_run(tmp_path, "tt", -25, 0.2, ended(2.8, 1.0, -0.5))
    lines, failed = strong_field.report(strong_field.collect(tmp_path), ["tt"], [-25], 0.2)
    assert failed == ["tt -25 dBm from under: no figures"]


def test_garbled_figure_fails(tmp_path):
    make_run(tmp_path, "tt", -25, 0, "vstore_v = 2.7x\n")
    with pytest.raises(ValueError, match="unreadable"):
        strong_field.collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        strong_field.collect(tmp_path / "absent")
    with pytest.raises(ValueError, match="missing"):
        strong_field.figures(tmp_path / "run.log")

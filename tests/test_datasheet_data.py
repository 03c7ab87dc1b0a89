import shutil
from pathlib import Path

import pytest

from analysis import datasheet_data

CASES = Path(__file__).resolve().parent / "cases"


def model_folder(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    for name in ("sweep_0.2", "sweep_0.5", "sweep_0.8", "sweep_1.0", "sweep_1.4", "judged"):
        shutil.copy(CASES / "held_tt.log", folder / f"{name}.log")
    return tmp_path / "model"


def test_held_voltage_reads_each_run_in_voltage_order(tmp_path):
    rows = datasheet_data.held_voltage(model_folder(tmp_path), "tt")
    assert [row[1] for row in rows] == [0.2, 0.5, 0.8, 1.0, 1.2, 1.4]
    assert all(row[2] == pytest.approx(155.528) for row in rows)


def test_held_voltage_fails_on_a_missing_run(tmp_path):
    folder = model_folder(tmp_path)
    (folder / "tt" / "judged.log").unlink()
    with pytest.raises(FileNotFoundError):
        datasheet_data.held_voltage(folder, "tt")


def test_charge_curve_starts_at_zero_and_follows_the_crossings(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "command.log").write_text("point judged: 155.6 nA\nreach_200mv_s = 6.39\nreach_400mv_s = 13.5\n"
                                        "charge_s = 61.2\n")
    assert datasheet_data.charge_curve(tmp_path, "tt") == [("tt", 0.0, 0.0), ("tt", 6.39, 0.2), ("tt", 13.5, 0.4)]


@pytest.mark.parametrize("text", ["charge_s = 61.2\n", "reach_200mv_s = 6.39\nreach_400mv_s = 3.0\n",
                                  "reach_200mv_s = 6,39\n"])
def test_charge_curve_refuses_missing_swapped_or_garbled_times(tmp_path, text):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "command.log").write_text(text)
    with pytest.raises(ValueError):
        datasheet_data.charge_curve(tmp_path, "tt")


def test_thresholds_name_corner_and_sample(tmp_path):
    for name, rise, fall in (("tt", 1.21, 1.085), ("ss_cold_sample_3", 1.30, 1.18)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(f"vrise_v = {rise}\nvfall_v = {fall}\nhyst_mv = 1\n")
    assert datasheet_data.thresholds(tmp_path) == [("tt", "", 1.21, 1.085), ("ss_cold", 3, 1.30, 1.18)]


def test_thresholds_refuse_an_unknown_corner_or_a_garbled_log(tmp_path):
    (tmp_path / "slow_hot").mkdir()
    (tmp_path / "slow_hot" / "run.log").write_text("vrise_v = 1.2\nvfall_v = 1.1\n")
    with pytest.raises(ValueError):
        datasheet_data.thresholds(tmp_path)
    shutil.rmtree(tmp_path / "slow_hot")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("vrise_v = 1.2\n")
    with pytest.raises(datasheet_data.fit.SimulationError):
        datasheet_data.thresholds(tmp_path)

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_held_table_is_read():
    rows = plots.read_held(CASES / "held_power.csv", plots.HELD_POWER)
    assert len(rows) == 6
    assert rows[1] == {"corner": "tt", "prf_dbm": -25.0, "iout_na": pytest.approx(155.6), "missing": ""}
    assert rows[2]["iout_na"] is None and "not settled" in rows[2]["missing"]
    assert rows[4]["iout_na"] == pytest.approx(-0.2)


def test_nominal_sample_is_empty():
    rows = plots.read_table(CASES / "thresholds.csv", plots.THRESHOLDS)
    assert [row["sample"] for row in rows] == [None, None, 1.0, 2.0, None]
    assert rows[3]["vrise_v"] == pytest.approx(1.312)


@pytest.mark.parametrize("text, message", [
    ("corner,prf_dbm,iout_na,missing\ntt,-25,15x.5,\n", "not a number"),
    ("corner,prf_dbm,iout_na,missing\ntt,-25,155.6\n", "fields"),
    ("corner,prf_dbm,missing\ntt,-25,\n", "no column iout_na"),
    ("# only a comment\n", "no table"),
    ("corner,prf_dbm,iout_na,missing\n", "no rows"),
    ("corner,prf_dbm,iout_na,missing\ntt,-25,,\n", "no reason"),
    ("corner,prf_dbm,iout_na,missing\ntt,-25,nan,\n", "nan"),
])
def test_garbled_held_table_fails(tmp_path, text, message):
    path = tmp_path / "held_power.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        plots.read_held(path, plots.HELD_POWER)


def test_missing_tables_are_skipped(tmp_path, capsys):
    data, out = tmp_path / "data", tmp_path / "out"
    data.mkdir()
    out.mkdir()
    shutil.copy(CASES / "held_power.csv", data)
    shutil.copy(CASES / "thresholds.csv", data)
    (data / "held_inductance.csv").write_text(
        "corner,prf_dbm,inductance_nh,resistance_ohm,iout_na,rin_kohm,ck_ff,missing\n"
        "tt,-25,105,40.4,120.0,200,38,\ntt,-25,110,42.3,150.0,200,38,\n")
    assert plots.main(["--data", str(data), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "held_voltage.csv is not there" in printed and "charge.csv is not there" in printed
    assert "ss_cold at -30 dBm not drawn, not settled" in printed
    assert sorted(path.name for path in out.iterdir()) == ["held_inductance.png", "held_power.png", "thresholds.png"]
    image = plots.plt.imread(out / "held_power.png")
    assert image.shape[:2] == (400, 640)


def test_missing_required_table_fails(tmp_path):
    assert plots.main(["--data", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_garbled_later_table_fails_and_others_are_drawn(tmp_path, capsys):
    shutil.copy(CASES / "held_power.csv", tmp_path)
    (tmp_path / "held_inductance.csv").write_text(
        "corner,prf_dbm,inductance_nh,resistance_ohm,iout_na,rin_kohm,ck_ff,missing\ntt,-25,110,42.3,150.0,200,38,\n")
    (tmp_path / "charge.csv").write_text("corner,time_s,vstore_v\ntt,0.5,1.2\ntt,1.0\n")
    assert plots.main(["--data", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "charge.csv, table line 3" in capsys.readouterr().out
    assert (tmp_path / "held_power.png").is_file() and not (tmp_path / "charge.png").exists()

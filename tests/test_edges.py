import pytest

from analysis import edges
from analysis.edges import COLUMNS, departures, read_waveforms


def triangle(points=241):
    """Store from 0 V up to 1.5 V at the middle and down to 0.8 V, with time in ms."""
    times = [0.1 * index for index in range(points)]
    middle = times[points // 2]
    rail = [1.5 * t / middle if t <= middle else 1.5 - 0.7 * (t - middle) / (times[-1] - middle) for t in times]
    return times, rail


def waves(pg, gate=None):
    times, rail = triangle()
    if gate is None:
        gate = [storage - level for storage, level in zip(rail, pg)]
    return {"time": times, "v(vstore)": rail, "v(pg)": pg, "v(xlesrec.xswitch.gate)": gate}


def clean_pg(rise_at=1.25, fall_at=1.1):
    _, rail = triangle()
    peak = rail.index(max(rail))
    return [storage if (index <= peak and storage >= rise_at) or (index > peak and storage >= fall_at) else 0.0
            for index, storage in enumerate(rail)]


def test_a_clean_pass_through_both_thresholds_moves_each_signal_once():
    counts = edges.edges(waves(clean_pg()))
    assert counts["pg_rises"] == 1 and counts["pg_falls"] == 1
    assert counts["switch_closings"] == 1 and counts["switch_openings"] == 1
    assert counts["vstore_at_first_rise_v"] == pytest.approx(1.25, abs=0.02)


def test_three_pulses_at_the_rising_threshold_count_three():
    pg = clean_pg()
    first = pg.index(next(level for level in pg if level > 0))
    pg[first + 1] = 0.05 * pg[first + 1]
    pg[first + 3] = 0.1 * pg[first + 3]
    counts = edges.edges(waves(pg))
    assert counts["pg_rises"] == 3 and counts["pg_falls"] == 3


def test_chatter_at_the_falling_threshold_counts_as_another_rise():
    pg = clean_pg()
    last = len(pg) - 1 - pg[::-1].index(next(level for level in reversed(pg) if level > 0))
    pg[last + 2] = 1.0
    assert edges.edges(waves(pg))["pg_rises"] == 2


def test_the_gate_counts_a_closing_from_a_quarter_below_the_store():
    _, rail = triangle()
    pg = clean_pg()
    gate = [storage - level for storage, level in zip(rail, pg)]
    dip = pg.index(next(level for level in pg if level > 0)) - 5
    gate[dip] = 0.6 * rail[dip]
    assert edges.edges(waves(pg, gate))["switch_closings"] == 2
    gate[dip] = 0.8 * rail[dip]
    assert edges.edges(waves(pg, gate))["switch_closings"] == 1


def test_a_slow_edge_that_lingers_in_the_gap_counts_once():
    rail = [1.2] * 6
    assert departures([0.0, 0.31, 0.27, 0.31, 0.27, 1.2], rail, 0) == (1, 0, 1.2)
    assert departures([1.2, 0.89, 0.93, 0.89, 0.97, 1.2], rail, 1) == (1, 1, 1.2)


def test_counting_starts_at_0v8_and_at_rest():
    assert departures([0.5, 0.0, 0.0], [0.6, 0.9, 1.0], 0) == (0, 0, None)
    assert departures([0.5, 0.9, 0.0], [0.6, 0.9, 1.0], 0) == (1, 1, 0.9)


def test_a_run_that_misses_either_threshold_fails():
    _, rail = triangle()
    short = waves(clean_pg())
    short["v(vstore)"] = [min(storage, 1.4) for storage in rail]
    with pytest.raises(ValueError, match="peaks"):
        edges.edges(short)
    stopped = waves(clean_pg())
    stopped["v(vstore)"] = rail[:-1] + [1.1]
    with pytest.raises(ValueError, match="ends"):
        edges.edges(stopped)


def write(tmp_path, text):
    path = tmp_path / "edges.data"
    path.write_text(text)
    return path


def test_the_bench_file_is_read_by_column_name(tmp_path):
    header = " " + "  ".join(COLUMNS) + "\n"
    path = write(tmp_path, header + " 0.0 0.0 0.0 0.0\n 1e-3 1.2 0.1 1.1\n")
    read = read_waveforms(path)
    assert read["v(pg)"] == [0.0, 0.1] and read["v(xlesrec.xswitch.gate)"] == [0.0, 1.1]


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    ("time v(vstore) v(pg)\n0 0 0\n1 1 1\n", "columns"),
    (" ".join(COLUMNS) + "\n0 0 0 0\n1 1 1\n", "fields"),
    (" ".join(COLUMNS) + "\n0 0 0 0\n", "fewer"),
    (" ".join(COLUMNS) + "\n0 0 0 0\n0 1 1 1\n", "rise"),
])
def test_garbled_files_fail(tmp_path, text, says):
    with pytest.raises(ValueError, match=says):
        read_waveforms(write(tmp_path, text))


def test_an_unreadable_number_fails(tmp_path):
    with pytest.raises(ValueError):
        read_waveforms(write(tmp_path, " ".join(COLUMNS) + "\n0 0 0 0\n1 1 x 1\n"))


def test_a_missing_file_fails_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edges.main() == 1
    printed = capsys.readouterr()
    assert "edges.data" in printed.err and printed.out == ""

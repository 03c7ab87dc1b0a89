import os

import pytest

from analysis import cputime


def make_run(folder, start, seconds):
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("title\n.end\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_known_durations(tmp_path):
    make_run(tmp_path / "held" / "tt", 1000, 120)
    make_run(tmp_path / "held" / "ss_cold", 1000, 300)
    make_run(tmp_path / "loop" / "tt", 1000, 5)
    rows = {row[0]: row for row in cputime.summary(cputime.bench_times(tmp_path))}
    assert rows["held"][1:4] == (2, pytest.approx(420), pytest.approx(300))
    assert rows["held"][4] == "ss_cold"
    assert rows["loop"][2] == pytest.approx(5)


@pytest.mark.parametrize("first, second", [(50, 200), (200, 50)])
def test_longest_in_both_orders(tmp_path, first, second):
    make_run(tmp_path / "threshold" / "a", 1000, first)
    make_run(tmp_path / "threshold" / "b", 1000, second)
    row = cputime.summary(cputime.bench_times(tmp_path))[0]
    assert row[3] == pytest.approx(200)
    assert row[4] == ("b" if second > first else "a")


def test_missing_log_fails(tmp_path):
    make_run(tmp_path / "held" / "tt", 1000, 10)
    (tmp_path / "held" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError, match="run.log is missing"):
        cputime.bench_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "held" / "tt", 1000, -10)
    with pytest.raises(ValueError, match="older"):
        cputime.bench_times(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no runs"):
        cputime.bench_times(tmp_path)
    assert cputime.main([str(tmp_path / "absent")]) == 1


def test_command_bench_is_timed_from_its_command_line(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 model/fit.py\n")
    (folder / "command.log").write_text("error_pct = 0.8\n")
    os.utime(folder / "command.log.cmd", (1000, 1000))
    os.utime(folder / "command.log", (1400, 1400))
    make_run(tmp_path / "held" / "tt", 1000, 60)
    rows = {row[0]: row for row in cputime.summary(cputime.bench_times(tmp_path))}
    assert rows["model"][1:4] == (1, pytest.approx(400), pytest.approx(400))
    (folder / "command.log").unlink()
    with pytest.raises(ValueError, match="command.log is missing"):
        cputime.bench_times(tmp_path)


def test_each_configuration_is_totalled(tmp_path, capsys):
    make_run(tmp_path / "lesrec" / "spec" / "held" / "tt", 1000, 120)
    make_run(tmp_path / "lesrec" / "spec" / "loop" / "tt", 1000, 30)
    make_run(tmp_path / "switch" / "spec" / "function" / "tt", 1000, 400)
    assert cputime.main([str(tmp_path / "lesrec" / "spec"), str(tmp_path / "switch" / "spec")]) == 0
    printed = capsys.readouterr().out
    assert "lesrec: 150.0 s in all" in printed
    assert "switch: 400.0 s in all" in printed


def test_a_missing_configuration_fails_but_the_others_print(tmp_path, capsys):
    make_run(tmp_path / "switch" / "spec" / "function" / "tt", 1000, 400)
    assert cputime.main([str(tmp_path / "absent" / "spec"), str(tmp_path / "switch" / "spec")]) == 1
    assert "switch: 400.0 s in all" in capsys.readouterr().out


def test_sum_and_two_core_estimate_of_all_configurations(tmp_path, capsys):
    # lesrec 1000 s in two runs gives 500 s, switch's one run of 300 s keeps 300 s, 800 s in all
    make_run(tmp_path / "lesrec" / "spec" / "held" / "tt", 1000, 600)
    make_run(tmp_path / "lesrec" / "spec" / "net" / "tt", 1000, 400)
    make_run(tmp_path / "switch" / "spec" / "function" / "tt", 1000, 300)
    folders = [str(tmp_path / name / "spec") for name in ("lesrec", "switch")]
    assert cputime.main(folders) == 0
    printed = capsys.readouterr().out
    assert "all configurations: 1300.0 s in all" in printed
    assert "wall time on 2 cores: about 900.0 s" in printed
    assert "each on both cores" in printed


def test_two_core_estimate_takes_the_longest_run_where_it_is_longer():
    assert cputime.two_core_wall_time({"lesrec": (1000, 100), "switch": (300, 300)}) == 800
    assert cputime.two_core_wall_time({"switch": (300, 300), "lesrec": (1000, 100)}) == 800
    assert cputime.two_core_wall_time({"lesrec": (1000, 700)}) == 700
    with pytest.raises(ValueError, match="no configurations"):
        cputime.two_core_wall_time({})


def unreadable(tmp_path, case):
    make_run(tmp_path / "lesrec" / "spec" / "held" / "tt", 1000, 600)
    make_run(tmp_path / "switch" / "spec" / "function" / "tt", 1000, 300)
    folders = [str(tmp_path / "lesrec" / "spec"), str(tmp_path / "switch" / "spec")]
    if case == "absent":
        folders.append(str(tmp_path / "absent" / "spec"))
    elif case == "older log":
        make_run(tmp_path / "threshold" / "spec" / "threshold" / "tt", 1000, -10)
        folders.append(str(tmp_path / "threshold" / "spec"))
    elif case == "named twice":
        folders.append(folders[1])
    return folders


@pytest.mark.parametrize("case", ["absent", "older log", "named twice"])
def test_no_sum_or_estimate_from_unreadable_configurations(tmp_path, capsys, case):
    assert cputime.main(unreadable(tmp_path, case)) == 1
    printed = capsys.readouterr()
    assert "all configurations" not in printed.out
    assert "wall time" not in printed.out
    assert printed.err.startswith("cputime: ")

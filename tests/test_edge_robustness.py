import pytest

from analysis.edge_robustness import (allowed, compare, deck_parameter, read_values, spice_number, stopped_runs,
                                      variants)

DECK = "title\n.param cstore=1n\n.param tmax=20u\n.param tedge=1u\nCSTORE vstore 0 {cstore}\n"


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("10p", 1e-11), ("0.5u", 5e-7), ("20U", 2e-5),
                                         ("2.5", 2.5), ("1e-3", 1e-3), ("10Meg", 1e7), ("-3m", -3e-3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n1", "1x", "1..0", "{tmax}"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_a_missing_or_doubled_parameter_fails():
    with pytest.raises(ValueError, match="0 .param"):
        deck_parameter(DECK, "vhold")
    with pytest.raises(ValueError, match="2 .param"):
        deck_parameter(DECK + ".param tmax=10u\n", "tmax")


def test_variants_move_the_store_and_halve_the_step():
    runs = dict(variants("threshold", DECK))
    assert runs["nominal"] == {}
    assert spice_number(runs["store_low"]["cstore"]) == pytest.approx(0.99e-9)
    assert spice_number(runs["store_high"]["cstore"]) == pytest.approx(1.01e-9)
    assert spice_number(runs["step_half"]["tmax"]) == pytest.approx(10e-6)
    assert spice_number(runs["step_half"]["tedge"]) == pytest.approx(0.5e-6)


def test_a_bench_without_a_store_gets_the_step_alone():
    runs = dict(variants("loop", "title\n.param points=40\n"))
    assert set(runs) == {"nominal", "step_half"}
    assert spice_number(runs["step_half"]["points"]) == pytest.approx(80)


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_keyed_without_the_moved_parameters(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "pg_rise,tt cstore=0.99n tedge=0.5u tmax=10u,1.215,V,configured\n"
                           "reference_starts,tt tramp=10u,7.6,nA,configured\n"
                           "pg_rise_sigma,\"ss_cold cstore=1.01e-09, sigma of 30 samples\",0.03,V,configured\n")
    assert read_values(path) == {("pg_rise", "tt"): (1.215, "V"), ("reference_starts", "tt tramp=10u"): (7.6, "nA"),
                                 ("pg_rise_sigma", "ss_cold, sigma of 30 samples"): (0.03, "V")}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_values(tmp_path / "none.csv")
    with pytest.raises(ValueError, match="unreadable"):
        read_values(write(tmp_path, "row,where,value,unit\npg_rise,tt,1.2x,V\n"))
    with pytest.raises(ValueError, match="columns"):
        read_values(write(tmp_path, "row,value\npg_rise,1.2\n"))


def test_tolerance_is_a_share_with_a_floor_by_unit():
    assert allowed(1.2, "V") == pytest.approx(0.006)
    assert allowed(0.05, "V") == pytest.approx(0.5e-3)
    assert allowed(-3.1, "mV") == pytest.approx(0.5)
    assert allowed(85.3, "nA") == pytest.approx(0.4265)
    assert allowed(0.9, "") == pytest.approx(0.0045)


def test_a_move_of_twice_the_tolerance_is_caught_either_way():
    reference = {("pg_rise", "tt"): (1.2, "V")}
    assert compare(reference, {("pg_rise", "tt"): (1.205, "V")})[1] == []
    for moved in (1.212, 1.188):
        missing, outside, worst = compare(reference, {("pg_rise", "tt"): (moved, "V")})
        assert outside == [(("pg_rise", "tt"), pytest.approx(moved - 1.2), "V")]
        assert worst[1] == pytest.approx(2.0)


def test_the_worst_move_is_found_in_either_order():
    reference = {("a", "tt"): (100.0, "nA"), ("b", "tt"): (100.0, "nA")}
    first = compare(reference, {("a", "tt"): (100.1, "nA"), ("b", "tt"): (100.4, "nA")})[2]
    second = compare(reference, {("a", "tt"): (100.4, "nA"), ("b", "tt"): (100.1, "nA")})[2]
    assert first[0] == ("b", "tt") and second[0] == ("a", "tt")
    assert first[1] == pytest.approx(second[1]) == pytest.approx(0.8)


def test_a_row_that_a_moved_run_lacks_is_missing():
    reference = {("a", "tt"): (1.0, "V"), ("a", "ss_cold"): (1.1, "V")}
    missing, outside, _ = compare(reference, {("a", "tt"): (1.0, "V")})
    assert missing == [("a", "ss_cold")] and outside == []


def test_a_stopped_run_is_found_and_an_empty_folder_fails(tmp_path):
    for run, text in [("tt", "vrise_v = 1.2\n"), ("ss_cold", "doAnalyses: TRAN:  Timestep too small; time = 0.03\n"),
                      ("ff_hot", "tran simulation(s) aborted\n")]:
        (tmp_path / "threshold" / run).mkdir(parents=True)
        (tmp_path / "threshold" / run / "run.log").write_text(text)
    assert stopped_runs(tmp_path) == ["threshold/ff_hot", "threshold/ss_cold"]
    with pytest.raises(ValueError, match="no run logs"):
        stopped_runs(tmp_path / "threshold" / "tt")

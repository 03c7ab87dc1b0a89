import math

import pytest

from analysis.mismatch import pooled, quiet, sample_values, sigma
from analysis.pooled_sigma import record

CELL = """.subckt block a b
XMP_DIODE1 a a b b sg13_hv_pmos w=1u l=5u
XMN_PAIR1 a b 0 0 sg13_hv_nmos w=1u l=5u ; the pair
XR_PTAT1 a b 0 rhigh w=0.5u l=83.32u b=4
XC_TOP a b cap_cmim w=5u l=5u
NGUARD a b edge_guard_model
.ends block
"""


def test_quiet_keeps_the_group_and_stills_the_rest():
    text = quiet(CELL, r"XMN_PAIR\d+")
    assert "XMN_PAIR1 a b 0 0 sg13_hv_nmos w=1u l=5u ; the pair" in text
    assert "XMP_DIODE1 a a b b sg13_hv_pmos w=1u l=5u mm_ok=0" in text
    assert "XR_PTAT1 a b 0 rhigh w=0.5u l=83.32u b=4 mm_ok=0" in text
    assert "XC_TOP a b cap_cmim w=5u l=5u mm_ok=0" in text
    assert "NGUARD a b edge_guard_model\n" in text


def test_quiet_refuses_a_device_that_sets_its_own_mismatch():
    with pytest.raises(ValueError, match="already sets"):
        quiet(CELL.replace("l=5u\nXMN", "l=5u mm_ok=1\nXMN"), r"XMN_PAIR\d+")


def test_sigma_has_a_known_answer():
    assert sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert sigma([0.02, -0.02]) == pytest.approx(0.02 * math.sqrt(2))


def test_pooled_takes_each_set_about_its_own_mean():
    assert pooled([[1.0, 3.0], [11.0, 13.0]]) == pytest.approx(math.sqrt(2))
    assert pooled([[0.0, 2.0], [0.0, 4.0]]) == pytest.approx(math.sqrt(5))
    assert pooled([[0.0, 4.0], [0.0, 2.0]]) == pytest.approx(math.sqrt(5))


def test_too_few_values_fail():
    with pytest.raises(ValueError):
        sigma([1.0])
    with pytest.raises(ValueError):
        pooled([])


def test_samples_are_read_from_their_row_alone():
    values = {("pg_rise_mismatch", "ss_cold sample 1"): (1.2, "V"), ("pg_rise_mismatch", "ss_cold sample 2"): (1.3, "V"),
              ("pg_rise", "ss_cold"): (1.25, "V"), ("pg_rise_sigma", "ss_cold, sigma of 30 samples"): (0.02, "V")}
    assert sample_values(values) == {"ss_cold sample 1": 1.2, "ss_cold sample 2": 1.3}
    with pytest.raises(ValueError, match="no pg_rise_mismatch"):
        sample_values({("pg_rise", "ss_cold"): (1.25, "V")})


def spread(centre, half):
    return {f"sample {index}": centre + (half if index % 2 else -half) for index in range(30)}


def test_record_meets_and_misses_on_the_pooled_figure():
    small = [("fixed", spread(1.25, 0.01)), ("2", spread(1.26, 0.02))]
    text, met = record(small)
    assert met and "Every bar holds" in text
    wide = [("fixed", spread(1.25, 0.01)), ("2", spread(1.26, 0.04))]
    assert not record(wide)[1]
    assert not record(list(reversed(wide)))[1]


def test_record_misses_on_a_sample_outside_the_window():
    samples = spread(1.25, 0.01)
    samples["sample 3"] = 1.46
    text, met = record([("fixed", samples)])
    assert not met and "| no" not in text and "     - no" in text


def test_record_needs_the_fixed_seed():
    with pytest.raises(ValueError, match="fixed seed"):
        record([("2", spread(1.25, 0.01))])


def test_quiet_refuses_a_group_that_matches_no_device():
    with pytest.raises(ValueError, match="no device matches"):
        quiet(CELL, r"XMP_REF\d+")
    assert "mm_ok=0" in quiet(CELL, r"(?!)", keep_any=False)


def fake_run(tmp_path, count, log="transient done\n"):
    """A stand-in for signoff sim that writes one run log and count samples."""
    def run(command, cwd, stdout, stderr):
        out = tmp_path / command[command.index("--out") + 1]
        (out / "spec/threshold/ss_cold_sample_1").mkdir(parents=True)
        (out / "spec/threshold/ss_cold_sample_1/run.log").write_text(log)
        rows = [f"pg_rise_mismatch,ss_cold sample {index},{1.2 + index / 1000},V,configured" for index in range(count)]
        (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return run


def test_threshold_samples_reads_thirty_and_fails_on_fewer_or_a_stop(tmp_path, monkeypatch):
    import analysis.mismatch as mismatch
    monkeypatch.setattr(mismatch.subprocess, "run", fake_run(tmp_path, 30))
    samples = mismatch.threshold_samples("good", 1, seed=2, root=tmp_path)
    assert len(samples) == 30 and samples["ss_cold sample 3"] == pytest.approx(1.203)
    monkeypatch.setattr(mismatch.subprocess, "run", fake_run(tmp_path, 29))
    with pytest.raises(ValueError, match="29 samples"):
        mismatch.threshold_samples("short", 1, root=tmp_path)
    monkeypatch.setattr(mismatch.subprocess, "run", fake_run(tmp_path, 30, "Timestep too small\n"))
    with pytest.raises(ValueError, match="stopped runs"):
        mismatch.threshold_samples("stopped", 1, root=tmp_path)

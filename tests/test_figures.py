import pytest

from analysis.figures import printed

TEXT = "iout                =  1.5e-07 from=  4.1e-07 to=  8.2e-07\niout_na = 155.561\nck_ff = 38.289\nnote: done\n"


def test_reads_printed_figures_and_skips_meas_lines():
    assert printed(TEXT) == {"iout_na": 155.561, "ck_ff": 38.289}
    assert printed(TEXT, ("ck_ff",)) == {"ck_ff": 38.289}
    assert printed(TEXT, lambda name: name.endswith("_na")) == {"iout_na": 155.561}


@pytest.mark.parametrize("line, message", [("iout_na = 15x.5", "unreadable"), ("iout_na = nan", "not finite"),
                                           ("iout_na = inf", "not finite")])
def test_garbled_or_infinite_numbers_fail(line, message):
    with pytest.raises(ValueError, match=message):
        printed(line + "\n")


def test_a_garbled_figure_that_is_not_wanted_is_left_alone():
    assert printed("iout_na = 1.0\nother = 1..0\n", ("iout_na",)) == {"iout_na": 1.0}

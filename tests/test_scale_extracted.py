import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import scale_extracted  # noqa: E402


def test_wire_capacitor_is_scaled():
    assert scale_extracted.scaled("C1 rf gnd 2.0f\n", 1.1) == "C1 rf gnd 2.2f\n"
    assert scale_extracted.scaled("C2 node1 gnd 3e-15\n", 0.9) == "C2 node1 gnd 2.7e-15\n"


def test_devices_and_comments_are_kept():
    line = "XCC1 node1 rf cap_cmim w=7.25u l=7.25u\n"
    assert scale_extracted.scaled(line, 1.1) == line
    assert scale_extracted.scaled("* comment\n", 1.1) == "* comment\n"


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        scale_extracted.scaled("C1 rf gnd 2.0x5\n", 1.1)
    with pytest.raises(ValueError):
        scale_extracted.scaled("C1 rf gnd\n", 1.1)

# ------------------------------------------------------------------------------
# test_corners.py    Corner table of the limits file
# ------------------------------------------------------------------------------

import pytest

from spl import corners

TWO_TT = """
[[corner]]
name = "a"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "b"
process = "tt"
vdd = 3.0
temp = 125
"""


def test_locked_corners_are_read():
    names = [corner["name"] for corner in corners.corners()]
    assert names == ["typ_3p30V_25C", "slow_3p00V_125C"]
    assert corners.typical_corner()["vdd"] == 3.3


def test_supply_levels():
    typical = corners.typical_corner()
    assert corners.supply_level("VSS", typical) == 0.0
    assert corners.supply_level("VDD", typical) == 3.3
    assert corners.supply_level("VDDL", typical) == 2.5


def test_supply_without_a_level_fails():
    with pytest.raises(corners.CornerError, match="VDDQ"):
        corners.supply_level("VDDQ", corners.typical_corner())


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="nokit_corner"):
        corners.corner_by_name("nokit_corner")


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[[corner]\nname = ", "cannot be read"),
    ("kind = \"cells\"\n", "no corner"),
])
def test_missing_garbled_or_empty_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.corners(path)


def test_two_typical_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(TWO_TT)
    with pytest.raises(corners.CornerError, match="exactly one tt"):
        corners.typical_corner(path)

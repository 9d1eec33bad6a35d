# ------------------------------------------------------------------------------
# test_ngspice.py    Measure read-back and run folders
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from spl import ngspice

CASES = Path(__file__).resolve().parent / "cases" / "char"
POINT = (CASES / "point.out").read_text()
NAMES = [f"{kind}{edge}_{what}_0" for edge in (1, 2)
         for kind, what in (("d", "y"), ("s", "y"), ("v", "y"), ("q", "vdd"), ("q", "in"))]


# -------------------------------------------------------------- read-back ---

def test_measures_read_back():
    values = ngspice.parse_measures(POINT, NAMES)
    assert values["d1_y_0"] == pytest.approx(1.998729e-10)
    assert values["q2_in_0"] == pytest.approx(1.21979e-14)


def test_truncated_output_fails():
    with pytest.raises(ngspice.SpiceError, match="truncated"):
        ngspice.parse_measures(POINT.split("d2_y_0")[0], NAMES)


@pytest.mark.parametrize("word", ["garbage", "nan", "inf", "1.5e-10x", "-"])
def test_garbled_value_fails(word):
    with pytest.raises(ngspice.SpiceError, match="d1_y_0"):
        ngspice.parse_measures(POINT.replace("1.998729e-10", word), NAMES)


def test_repeated_value_fails():
    line = next(line for line in POINT.splitlines() if line.startswith("s1_y_0"))
    with pytest.raises(ngspice.SpiceError, match="twice"):
        ngspice.parse_measures(POINT.replace(line, line + "\n" + line), NAMES)


# ------------------------------------------------------------ run folders ---

def test_each_runner_has_a_run_folder_of_its_own(tmp_path):
    first, second = ngspice.Runner(tmp_path, 2), ngspice.Runner(tmp_path, 2)
    try:
        assert first.folder_root != second.folder_root
        assert first.folder_root.parent == second.folder_root.parent == tmp_path
        folders = first.map(lambda _: first.folder("typ"), range(4))
        assert all(folder.parent == first.folder_root / "typ" for folder in folders)
        assert all((folder / ".spiceinit").is_file() for folder in folders)
    finally:
        first.close()
        second.close()

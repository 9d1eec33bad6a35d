# ------------------------------------------------------------------------------
# test_check_block.py    Adder sums of block adder4
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from spl import check_block
from spl.check_block import BlockError

ROOT      = Path(__file__).resolve().parents[1]
BUILD     = ROOT / "build"
FINAL     = BUILD / "adder4" / "adder4_final.v"
SCHEMATIC = BUILD / "adder4" / "adder4.spice"
MODELS    = BUILD / "verilog" / "spl13hv.v"
EXTRACTED = str(BUILD / "extracted" / "{cell}.spice")


def built(path):
    assert path.is_file(), f"{path} is missing, run make block verilog extracted"
    return path


# ------------------------------------------------------------ expectation ---
# sums worked out by hand: S, COUT, V (signed overflow), BORROW = !COUT

HAND = [
    ((15, 0, 1),  (0, 1, 0, 0)),
    ((5, 10, 0),  (15, 0, 0, 1)),
    ((9, 9, 1),   (3, 1, 1, 0)),
    ((7, 1, 0),   (8, 0, 1, 1)),
    ((8, 8, 0),   (0, 1, 1, 0)),
    ((0, 0, 0),   (0, 0, 0, 1)),
]


@pytest.mark.parametrize("vector, outputs", HAND)
def test_expected_against_hand_sums(vector, outputs):
    values = check_block.expected(*vector)
    total = sum(values[f"S[{bit}]"] << bit for bit in range(4))
    assert (total, values["COUT"], values["V"], values["BORROW"]) == outputs
    cmos = sum(values[f"SC[{bit}]"] << bit for bit in range(4))
    assert (cmos, values["COUTC"], values["VC"]) == outputs[:3]


@pytest.mark.parametrize("share, level", [(0.81, 1), (0.79, None), (0.21, None), (0.19, 0)])
def test_levels_just_past_each_band(share, level):
    assert check_block.logic_level(share * 3.3, 3.3) == level


# ------------------------------------------------------------------ logic ---

def swap_carries_verilog(text, cell="FA_X1", prefix="xfa", carries=("C2", "C3")):
    """The third stage takes the fourth stage's carry-in, and the fourth the third's."""
    pattern = r"(\b{}\s+{}\s*\((?:[^;]*?)\.CI\()(\w+)(\))"
    swapped, count = re.subn(pattern.format(cell, prefix + "2"), rf"\g<1>{carries[1]}\3", text, flags=re.S)
    swapped, more = re.subn(pattern.format(cell, prefix + "3"), rf"\g<1>{carries[0]}\3", swapped, flags=re.S)
    assert count == more == 1
    return swapped


def test_routed_netlist_adds(tmp_path):
    lines = check_block.check_logic(built(FINAL), built(MODELS), tmp_path)
    assert re.match(r"check-block: logic 512 vectors, 0 wrong", lines[-1])


def test_swapped_carries_fail_logic(tmp_path):
    netlist = tmp_path / "swapped.v"
    netlist.write_text(swap_carries_verilog(built(FINAL).read_text()))
    with pytest.raises(BlockError, match=r"logic 512 vectors, [1-9]\d* wrong"):
        check_block.check_logic(netlist, built(MODELS), tmp_path)


def test_swapped_cmos_carries_fail_logic(tmp_path):
    netlist = tmp_path / "swapped.v"
    netlist.write_text(swap_carries_verilog(built(FINAL).read_text(), "CMOS_FA_X1", "xcfa", ("D2", "D3")))
    with pytest.raises(BlockError, match=r"logic 512 vectors, [1-9]\d* wrong"):
        check_block.check_logic(netlist, built(MODELS), tmp_path)


def test_missing_netlist_fails_logic(tmp_path):
    with pytest.raises(BlockError, match="block netlist .* is missing"):
        check_block.check_logic(tmp_path / "absent.v", built(MODELS), tmp_path)


def test_missing_models_fail_logic(tmp_path):
    with pytest.raises(BlockError, match="cell models .* is missing"):
        check_block.check_logic(built(FINAL), tmp_path / "absent.v", tmp_path)


def test_garbled_netlist_fails_logic(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(built(FINAL).read_text().replace("endmodule", "endmodul", 1))
    with pytest.raises(BlockError, match="iverilog failed"):
        check_block.check_logic(netlist, built(MODELS), tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="iverilog is not on PATH"):
        check_block.check_logic(built(FINAL), built(MODELS), tmp_path)


# ------------------------------------------------------------------ spice ---

def swap_carries_spice(text):
    swapped, count = re.subn(r"^(xfa2 \S+ \S+ )C2 ", r"\1C3 ", text, flags=re.M)
    swapped, more = re.subn(r"^(xfa3 \S+ \S+ )C3 ", r"\1C2 ", swapped, flags=re.M)
    assert count == more == 1
    return swapped


def test_extracted_cells_add(tmp_path):
    lines = check_block.check_spice(built(SCHEMATIC), EXTRACTED, tmp_path)
    assert re.match(r"check-block: spice 4 vectors at typ_3p30V_25C, 0 wrong", lines[-1])


def test_swapped_carries_fail_spice(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(swap_carries_spice(built(SCHEMATIC).read_text()))
    with pytest.raises(BlockError, match=r"spice 4 vectors at typ_3p30V_25C, [1-4] wrong"):
        check_block.check_spice(netlist, EXTRACTED, tmp_path)


def test_missing_netlist_fails_spice(tmp_path):
    with pytest.raises(BlockError, match="block netlist .* is missing"):
        check_block.check_spice(tmp_path / "absent.spice", EXTRACTED, tmp_path)


def test_missing_extracted_cell_fails(tmp_path):
    with pytest.raises(BlockError, match="extracted netlist .*FA_X1.spice is missing"):
        check_block.check_spice(built(SCHEMATIC), str(tmp_path / "{cell}.spice"), tmp_path)


def test_netlist_without_top_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(built(SCHEMATIC).read_text().replace(".subckt adder4 ", ".subckt nokit_top "))
    with pytest.raises(BlockError, match="no .subckt adder4"):
        check_block.check_spice(netlist, EXTRACTED, tmp_path)


def test_missing_port_fails(tmp_path):
    text = built(SCHEMATIC).read_text()
    netlist = tmp_path / "ports.spice"
    assert " VC VDD" in text
    netlist.write_text(text.replace(" VC VDD", " VDD", 1))
    with pytest.raises(BlockError, match="no ports VC"):
        check_block.check_spice(netlist, EXTRACTED, tmp_path)

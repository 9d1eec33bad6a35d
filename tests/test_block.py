# ------------------------------------------------------------------------------
# test_block.py    Tests of the block netlist to Verilog step
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from spl import block, template

CASES = Path(__file__).resolve().parent / "cases" / "block"


def convert(tmp_path, netlist):
    output = tmp_path / "out.v"
    status = block.main(["verilog", str(netlist), "-o", str(output)])
    return status, output


# ------------------------------------------------------------------ cases ---

def test_chain_gives_expected_verilog(tmp_path):
    status, output = convert(tmp_path, CASES / "chain.spice")
    assert status == 0
    assert output.read_text() == (CASES / "chain.v").read_text()


def test_symbol_gives_pin_order_without_subcircuit(tmp_path):
    text = (CASES / "chain.spice").read_text()
    top_only = text[:text.index(".ends") + len(".ends")] + "\n"
    netlist = tmp_path / "chain.spice"
    netlist.write_text(top_only)

    status, output = convert(tmp_path, netlist)
    assert status == 0
    assert output.read_text() == (CASES / "chain.v").read_text()


# ----------------------------------------------------------------- errors ---

def test_missing_netlist_fails(tmp_path, capsys):
    status, output = convert(tmp_path, tmp_path / "absent.spice")
    assert status == 1
    assert "no netlist" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_instance_fails(tmp_path, capsys):
    status, output = convert(tmp_path, CASES / "garbled.spice")
    assert status == 1
    assert "line 6: x3 has 1 nets" in capsys.readouterr().err
    assert not output.exists()


def test_swapped_supplies_fail(tmp_path, capsys):
    status, _ = convert(tmp_path, CASES / "swapped.spice")
    assert status == 1
    assert "supply pin x2/VDD is on net VSS" in capsys.readouterr().err


def test_unknown_cell_fails():
    text = (CASES / "chain.spice").read_text().replace("x4 net1 Y VDD VSS INV_RA_X1",
                                                       "x4 net1 Y VDD VSS NAND9")
    with pytest.raises(block.NetlistError, match="unknown cell NAND9"):
        block.read_block(text)


def test_missing_symbol_fails():
    text = (CASES / "chain.spice").read_text().replace(
        "x4 net1 Y VDD VSS INV_RA_X1", "*  x4 -  INV_RA_X1  IS MISSING !!!!")
    with pytest.raises(block.NetlistError, match="no symbol for x4"):
        block.read_block(text)


# --------------------------------------------------------------- template ---

def test_template_tcl_carries_template(tmp_path):
    output = tmp_path / "template.tcl"
    assert block.main(["tcl", "-o", str(output)]) == 0

    values = dict(re.findall(r"^set (\w+)\s+(.+)$", output.read_text(), re.MULTILINE))
    assert values["site_name"] == template.SITE_NAME
    assert float(values["site_width"]) == pytest.approx(template.SITE)
    assert float(values["track_pitch"]) == pytest.approx(template.TRACK)
    assert float(values["row_height"]) == pytest.approx(template.HEIGHT)
    assert float(values["pin_offset"]) == pytest.approx(template.PIN_OFFSET)
    assert float(values["rail_width"]) == pytest.approx(template.RAIL)
    assert float(values["tap_pitch_max"]) == pytest.approx(template.TAP_PITCH_MAX)
    assert values["tap_cell"] == "TAP"
    assert values["fill_cells"] == "{FILL1}"


def test_bus_range_in_pininfo(tmp_path):
    status, output = convert(tmp_path, CASES / "bus.spice")
    assert status == 0
    text = output.read_text()
    assert "input  [1:0] A;" in text and "output [1:0] Y;" in text
    assert "INV_RA_X1 x2 (.A(A[1]), .Y(Y[1]));" in text


@pytest.mark.parametrize("port", ["A[1:0", "A[a:0]"])
def test_garbled_bus_range_fails(tmp_path, port):
    netlist = tmp_path / "bus.spice"
    netlist.write_text((CASES / "bus.spice").read_text().replace("A[1:0]:I", f"{port}:I"))
    status, output = convert(tmp_path, netlist)
    assert status == 1

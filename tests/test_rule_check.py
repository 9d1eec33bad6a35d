# ------------------------------------------------------------------------------
# test_rule_check.py    Rule check on edited INV_RA_X1 netlists
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from spl import rule_check
from spl.cells import CELLS

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "rules"
BASE  = (CASES / "INV_RA_X1.spice").read_text()
EDITS = tomllib.loads((CASES / "edits.toml").read_text())


def edited(device, values):
    lines = []
    for line in BASE.splitlines():
        words = line.split()
        if words and words[0] == device:
            for key, value in values.items():
                if key == "model":
                    words[5] = value
                else:
                    words = [f"{key}={value}" if word.startswith(f"{key}=") else word for word in words]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def faults(text, tmp_path, name="INV_RA_X1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return rule_check.check(rule_check.read_netlist(path))


def test_base_case_passes(tmp_path):
    assert faults(BASE, tmp_path) == []


@pytest.mark.parametrize("case", sorted(EDITS))
def test_edit(case, tmp_path):
    edit = EDITS[case]
    found = faults(edited(edit["device"], edit["set"]), tmp_path)
    if "reason" in edit:
        assert any(device == edit["device"] and edit["reason"] in reason for device, reason in found), found
    else:
        assert found == []


def test_edits_change_the_line(tmp_path):
    for case, edit in EDITS.items():
        assert edited(edit["device"], edit["set"]) != BASE, case


# --------------------------------------------------------------- keepers ---

def test_keeper_removed(tmp_path):
    text = "\n".join(line for line in BASE.splitlines() if not line.startswith("XMPK"))
    assert ("X", "pass node has 0 keepers, needs 1") in faults(text, tmp_path)


def test_second_keeper(tmp_path):
    keeper = next(line for line in BASE.splitlines() if line.startswith("XMPK"))
    text = BASE.replace(keeper, keeper + "\n" + keeper.replace("XMPK", "XMPK2"))
    assert ("X", "pass node has 2 keepers, needs 1") in faults(text, tmp_path)


def test_structure_of_the_case(tmp_path):
    path = tmp_path / "INV_RA_X1.spice"
    path.write_text(BASE)
    devices = rule_check.read_netlist(path).devices
    supplies = CELLS["INV_RA_X1"].supplies
    assert set(rule_check.pass_nodes(devices, supplies)) == {"X"}
    assert rule_check.pass_devices(devices, supplies) == {"XMNH", "XMNL"}
    assert rule_check.inverters(devices, supplies) == {("A", "AN"), ("X", "Y")}


# ------------------------------------------------------- unreadable input ---

@pytest.mark.parametrize("garble", [
    ("XMN1 AN A VSS VSS sg13_hv_nmos", "XMN1 AN A VSS sg13_hv_nmos"),
    ("XMN1 AN A VSS VSS sg13_hv_nmos w=0.60u", "XMN1 AN A VSS VSS sg13_hv_nmos w=0.6x"),
    ("XMN1 AN A VSS VSS sg13_hv_nmos w=0.60u", "XMN1 AN A VSS VSS sg13_hv_nmos"),
    ("ng=1 m=1\n.ends", "ng=0 m=1\n.ends"),
    (".ends", ""),
    (".ends", ".param scale=1\n.ends"),
])
def test_garbled_netlist_fails(garble, tmp_path):
    old, new = garble
    assert old in BASE
    path = tmp_path / "INV_RA_X1.spice"
    path.write_text(BASE.replace(old, new, 1))
    with pytest.raises(rule_check.RuleError):
        rule_check.read_netlist(path)


def test_unknown_cell(tmp_path):
    found = faults(BASE.replace("INV_RA_X1 A Y", "nokit_cell A Y"), tmp_path)
    assert found == [("-", "cell nokit_cell is not in spl/cells.py")]


def test_missing_port(tmp_path):
    found = faults(BASE.replace(".subckt INV_RA_X1 A Y VDD VSS", ".subckt INV_RA_X1 A VDD VSS"), tmp_path)
    assert ("-", "ports Y missing from .subckt") in found


# ---------------------------------------------------------------- command ---

def run(*paths):
    return subprocess.run([sys.executable, "-m", "spl.rule_check", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_fails_on_a_fault_and_a_missing_file(tmp_path):
    bad = tmp_path / "INV_RA_X1.spice"
    bad.write_text(edited("XMPK", {"l": "1.205u"}))
    result = run(bad, tmp_path / "missing.spice")
    assert result.returncode == 1
    assert "INV_RA_X1 XMPK keeper length 1.2050 um" in result.stdout
    assert "no such netlist" in result.stdout
    assert re.search(r"rules: 7 devices in 2 netlists, 1 faults, 1 unreadable", result.stdout)


def test_schematic_netlists_pass():
    paths = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"run make netlists first, missing {missing}"
    result = run(*paths)
    assert result.returncode == 0, result.stdout
    assert f"in {len(CELLS)} netlists, 0 faults, 0 unreadable" in result.stdout

# ------------------------------------------------------------------------------
# test_candidates.py    FA_X1 candidate measurement and choice
# ------------------------------------------------------------------------------

import pytest

from simulation import ROOT
from spl import candidates as C
from spl.compare import cap_scale, interpolate
from spl.corners import typical_corner
from spl.liberty import read_liberty, table_index, table_values
from spl.ngspice import Runner

NETLIST = """** sch_path: cisum.sch
.subckt cisum A B CI S CO VDD VSS
XMP1 AN A VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XMN1 AN A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMNC2 CON AN CI VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
.ends
"""

# gate and diffusion capacitance of each kind, fF
KINDS = {("sg13_hv_pmos", 0.80, 0.40): (1.5, 0.4),
         ("sg13_hv_nmos", 0.60, 0.45): (1.4, 0.3)}

# A: gates of MP1 and MN1. AN: drains of MP1 and MN1, gate of MNC2.
# CON and CI: one diffusion of MNC2 each.
NODES = {"A": 2.9, "AN": 0.4 + 0.3 + 1.4, "CON": 0.3, "CI": 0.3}


def row(power, ci_co, area=7.0, rules=(), corners=(), ripple=2.0):
    return {"power_uw": {4: power}, "ci_co_ns": ci_co, "ripple_ns": ripple, "area_um2": area,
            "rules": list(rules), "corners": list(corners)}


# ---------------------------------------------------------------- choice ---

def test_least_power_wins_in_both_orders():
    rows = {"step3": row(59.3, 0.412), "low": row(56.7, 0.371), "high": row(57.6, 0.371)}
    assert C.choose(rows, "step3") == "low"
    assert C.choose(dict(reversed(list(rows.items()))), "step3") == "low"


def test_carry_delay_just_past_the_reference_is_refused():
    rows = {"step3": row(59.3, 0.412), "fast": row(48.9, 0.4121)}
    assert C.choose(rows, "step3") == "step3"
    rows["fast"] = row(48.9, 0.412)
    assert C.choose(rows, "step3") == "fast"


def test_ripple_delay_just_past_the_reference_is_refused():
    rows = {"step3": row(59.3, 0.412, ripple=2.119), "slow": row(55.7, 0.409, ripple=2.1191)}
    assert C.choose(rows, "step3") == "step3"
    assert C.choose(rows, "step3", ripple=False) == "slow"
    rows["slow"] = row(55.7, 0.409, ripple=2.119)
    assert C.choose(rows, "step3") == "slow"


def test_ripple_delay_by_hand():
    delays = {"A->CO rise": 0.70, "A->CO fall": 0.77, "B->CO rise": 0.76, "B->CO fall": 0.79,
              "CI->CO rise": 0.36, "CI->CO fall": 0.41, "CI->S rise": 0.51, "CI->S fall": 0.45}
    assert C.ripple_ns(delays) == pytest.approx(0.79 + 2 * 0.41 + 0.51)
    swapped = {key: delays[key.replace("rise", "x").replace("fall", "rise").replace("x", "fall")]
               for key in delays}
    assert C.ripple_ns(swapped) == pytest.approx(0.79 + 2 * 0.41 + 0.51)
    with pytest.raises(KeyError):
        C.ripple_ns({key: value for key, value in delays.items() if key != "CI->S fall"})


def test_rule_fault_or_corner_miss_refuses():
    rows = {"step3": row(59.3, 0.412), "faulty": row(40.0, 0.30, rules=["MNS1 pass width"]),
            "missing": row(41.0, 0.30, corners=["FA_X1 sf_3p00V_m40C after A rise: S at"])}
    assert C.choose(rows, "step3") == "step3"


def test_area_breaks_a_tie_in_both_orders():
    rows = {"step3": row(59.3, 0.412), "small": row(50.0, 0.40, area=6.0),
            "large": row(50.0, 0.40, area=8.0)}
    assert C.choose(rows, "step3") == "small"
    assert C.choose(dict(reversed(list(rows.items()))), "step3") == "small"


def test_missing_reference_or_no_admitted_candidate_fails():
    with pytest.raises(C.CandidateError, match="no reference"):
        C.choose({"low": row(50.0, 0.3)}, "step3")
    with pytest.raises(C.CandidateError, match="no candidate is admitted"):
        C.choose({"step3": row(59.3, 0.412, rules=["MN1 length"])}, "step3")


# --------------------------------------------------------------- netlists ---

def test_sizing_renames_and_changes_widths():
    text = C.sized(NETLIST, {"MP1": 0.30, "MN1": 0.30})
    assert ".subckt FA_X1 A B CI S CO VDD VSS" in text
    assert "XMP1 AN A VDD VDD sg13_hv_pmos w=0.30u" in text
    assert "XMNC2 CON AN CI VSS sg13_hv_nmos w=0.60u" in text


def test_sizing_an_unknown_device_fails():
    with pytest.raises(C.CandidateError, match="no device MP8"):
        C.sized(NETLIST, {"MP8": 0.30})


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(C.CandidateError, match="not understood"):
        C.devices(NETLIST.replace("sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1\nXMNC2", "w=0.60u\nXMNC2"))
    with pytest.raises(C.CandidateError, match="without w and l"):
        C.devices(NETLIST.replace("l=0.40u", "l=0.40"))
    with pytest.raises(C.CandidateError, match="no device"):
        C.devices(".subckt FA_X1 A\n.ends\n")


def test_node_capacitance_by_hand():
    found = C.node_capacitance(C.devices(NETLIST), KINDS)
    assert found == pytest.approx(NODES)


def test_wiring_is_the_ratio_of_each_node():
    text = C.with_wiring(NETLIST, {"AN": 2.1, "CON": 0.3}, ratio=0.5)
    assert "Cwire_AN AN VSS 1.0500f" in text
    assert "Cwire_CON CON VSS 0.1500f" in text
    assert text.rstrip().endswith(".ends")
    with pytest.raises(C.CandidateError, match="no .ends"):
        C.with_wiring(".subckt FA_X1 A\n", {"A": 1.0})


# ----------------------------------------------------------- simulations ---
# Hand figures: the oxide of sg13_hv_nmos is 7.43 nm (4.65 fF/um2) and its
# overlap length 0.064 um, so a 0.60/0.45 um gate holds 1.26 fF of channel
# and 0.36 fF of overlap when on. Its mean capacitance over the swing lies
# between the channel alone and the whole.

def test_gate_capacitance_against_hand(tmp_path):
    runner = Runner(tmp_path, 1)
    try:
        found = C.device_capacitance(runner, typical_corner(), {("sg13_hv_nmos", 0.60, 0.45)})
    finally:
        runner.close()
    gate, diffusion = found[("sg13_hv_nmos", 0.60, 0.45)]
    assert 1.26 * 0.8 < gate < 1.62
    assert 0.0 < diffusion < gate


def carry_delay(library):
    """Slowest CI to CO delay of the Liberty at the candidates' slew and load, ns."""
    pin = library.one("cell", "FA_X1").one("pin", "CO")
    found = []
    for timing in pin.find("timing"):
        if timing.attributes.get("related_pin", "").strip('"') != "CI":
            continue
        for kind in ("cell_rise", "cell_fall"):
            table = timing.one(kind)
            found.append(interpolate(table_index(library, table, "index_1"), table_index(library, table, "index_2"),
                                     table_values(table), C.SLEW_NS, C.LOAD_FF / cap_scale(library)))
    assert found, "the Liberty has no arc from CI to CO"
    return max(found)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The drawn candidate's schematic with the wiring estimate."""
    folder = tmp_path_factory.mktemp("candidates")
    runner = Runner(folder, 2)
    name, widths = "cisum", {}
    text = C.sized(C.xschem_netlist(C.FOLDER / f"{name}.sch", folder / "xschem"), widths)
    found = C.devices(text)
    capacitance = C.device_capacitance(runner, typical_corner(),
                                       {(model, width, length) for *_, model, width, length in found})
    path = folder / "estimate" / "FA_X1.spice"
    path.parent.mkdir()
    path.write_text(C.with_wiring(text, C.node_capacitance(found, capacitance)))
    yield runner, path
    runner.close()


def test_schematic_power_against_the_extracted_cell(drawn):
    runner, path = drawn
    corner = typical_corner()
    estimate = C.power_run(runner, corner, path, fanouts=(4,))[4]
    extracted = C.power_run(runner, corner, ROOT / "build" / "extracted" / "FA_X1.spice", fanouts=(4,))[4]
    assert estimate == pytest.approx(extracted, rel=0.10)


def test_schematic_carry_delay_against_the_liberty(drawn):
    runner, path = drawn
    found = C.delays(runner, typical_corner(), str(path.parent / "{cell}.spice"))
    written = carry_delay(read_liberty((ROOT / "lib" / "spl13hv_typ_3p30V_25C.lib").read_text()))
    assert max(found["CI->CO rise"], found["CI->CO fall"]) == pytest.approx(written, rel=0.15)

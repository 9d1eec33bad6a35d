# ------------------------------------------------------------------------------
# test_characterise.py    Sweeps, static runs and corner runs
# ------------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from spl import characterise as ch
from spl import ngspice, rule_check, rules
from spl.arcs import Arc
from spl.cells import CELLS, Cell
from spl.corners import typical_corner

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "char"
NETLIST = CASES / "INV_RA_X1.spice"
POINT   = (CASES / "point.out").read_text()
STATIC  = (CASES / "static.out").read_text()
LEAKAGE = {"!A": 1.0, "A": 2.0}
NMOS    = rules.NMOS_MODEL
PMOS    = rules.PMOS_MODEL
FINALS  = {"!A": {"AN": 3.3, "X": 0.0, "Y": 3.3}, "A": {"AN": 0.0, "X": 3.3, "Y": 0.0}}
STEADY  = {"leakage": LEAKAGE, "finals": FINALS}


class Canned:
    """Stands in for the worker pool and answers every run with one text."""

    def __init__(self, text):
        self.text = text
        self.calls = 0

    def run(self, corner, name, deck, transients):
        self.calls += 1
        return self.text


def inverter_setup(netlist=NETLIST):
    cell = CELLS["INV_RA_X1"]
    return ch.Setup(typical_corner(), cell, str(netlist), ch.read_ports(netlist, cell))


def one_point(load=1.0):
    return {0: ch.Point(0.2, load, ch.settle_time(load))}


# ----------------------------------------------------------------- sweeps ---

def test_point_reads_as_delay_slew_and_energy():
    result = ch.sweep(Canned(POINT), inverter_setup(), "A", {}, one_point(), STEADY, "grid")[0]
    fall, rise = result[(1, "Y")], result[(2, "Y")]
    assert (fall["edge"], rise["edge"]) == ("fall", "rise")
    assert fall["delay"] == pytest.approx(0.1998729)
    assert rise["slew"] == pytest.approx(0.03926782)
    assert fall["energy"] == pytest.approx(3.3 * 2.94711e-14 * 1e15, rel=1e-3)
    assert rise["energy"] == pytest.approx(3.3 * 3.28476e-14 * 1e15 - 1.0 * 3.3 ** 2, rel=1e-3)


def test_failed_measure_is_an_error_after_retries():
    line = next(line for line in POINT.splitlines() if line.startswith("d2_y_0"))
    failed = POINT.replace(line, "Error: measure  d2_y_0  (TARG) : out of interval\n"
                                 " meas tran d2_y_0 ... failed!")
    runner = Canned(failed)
    with pytest.raises(ch.CharError, match="no complete"):
        ch.sweep(runner, inverter_setup(), "A", {}, one_point(), STEADY, "grid")
    assert runner.calls == ch.RETRIES + 1


def test_unsettled_output_is_an_error_after_retries():
    unsettled = POINT.replace("v2_y_0              =  3.300000e+00", "v2_y_0 = 2.9")
    with pytest.raises(ch.CharError, match="settled"):
        ch.sweep(Canned(unsettled), inverter_setup(), "A", {}, one_point(), STEADY, "grid")


# Node X (n1_1) must lie within 1 % of 3.3 V, 33 mV, of its DC level after the
# first edge, and node AN (n2_0) likewise after the second.
@pytest.mark.parametrize("line, value, settled", [
    ("n1_1_0              =  3.300000e+00", 3.268, True),
    ("n1_1_0              =  3.300000e+00", 3.266, False),
    ("n2_0_0              =  3.300000e+00", 3.268, True),
    ("n2_0_0              =  3.300000e+00", 3.266, False),
    ("n1_0_0              =  6.971221e-10", 0.032, True),
    ("n1_0_0              =  6.971221e-10", 0.034, False),
])
def test_internal_node_settles_within_one_percent(line, value, settled):
    runner = Canned(POINT.replace(line, f"{line.split()[0]} = {value}"))
    if settled:
        ch.sweep(runner, inverter_setup(), "A", {}, one_point(), STEADY, "grid")
        assert runner.calls == 1
    else:
        with pytest.raises(ch.CharError, match="settled"):
            ch.sweep(runner, inverter_setup(), "A", {}, one_point(), STEADY, "grid")
        assert runner.calls == ch.RETRIES + 1


def test_missing_node_level_is_an_error_after_retries():
    runner = Canned(POINT.replace("n2_1_0 ", "n2_9_0 "))
    with pytest.raises(ch.CharError, match="no complete"):
        ch.sweep(runner, inverter_setup(), "A", {}, one_point(), STEADY, "grid")
    assert runner.calls == ch.RETRIES + 1


def test_longer_window_on_a_miss():
    seen = []

    class Once(Canned):
        def run(self, corner, name, deck, transients):
            seen.append(re.search(r"^tran \S+ (\S+)", deck, re.M)[1])
            return super().run(corner, name, deck, transients) if len(seen) > 1 else \
                POINT.replace("n1_1_0              =  3.300000e+00", "n1_1_0 = 3.1")

    result = ch.sweep(Once(POINT), inverter_setup(), "A", {}, one_point(), STEADY, "grid")[0]
    assert result[(1, "Y")]["settle"] == pytest.approx(4 * ch.settle_time(1.0))
    assert float(seen[1]) > float(seen[0]) * 2


# ------------------------------------------------------------ held nodes ---

def device(name, drain, gate, source, model):
    return rule_check.Device(name, drain, gate, source, "VSS", model, 0.6, 0.45, 1, 0)


def stack():
    """Y pulled low through N1 and N2 in series, and high through P1."""
    return [device("N1", "Y", "G1", "M", NMOS), device("N2", "M", "G2", "VSS", NMOS),
            device("P1", "Y", "G1", "VDD", PMOS)]


@pytest.mark.parametrize("levels, held", [
    ({"G1": 3.3, "G2": 3.3, "Y": 0.0, "M": 0.0}, {"Y", "M"}),
    ({"G1": 0.0, "G2": 0.0, "Y": 3.3, "M": 1.1}, {"Y"}),
    ({"G1": 0.0, "G2": 3.3, "Y": 3.3, "M": 0.0}, {"Y", "M"}),
    ({"G1": 3.3, "G2": 0.0, "Y": 0.4, "M": 0.4}, set()),
])
def test_floating_stack_node_is_left_out(levels, held):
    levels = {**levels, "VDD": 3.3, "VSS": 0.0}
    driven = {"VDD", "VSS", "G1", "G2"}
    found = ch.held_nodes(stack(), levels, driven, 3.3) - driven
    assert found == held
    assert ch.held_nodes(list(reversed(stack())), levels, driven, 3.3) - driven == held


def test_gate_drive_just_past_half_the_supply_turns_a_channel_on():
    devices = [device("N1", "Y", "G", "VSS", NMOS)]
    base = {"Y": 1.0, "VSS": 0.0, "VDD": 3.3}
    assert ch.held_nodes(devices, {**base, "G": 1.66}, {"VSS", "G"}, 3.3) >= {"Y"}
    assert "Y" not in ch.held_nodes(devices, {**base, "G": 1.64}, {"VSS", "G"}, 3.3)


def test_devices_of_the_case_netlist():
    devices = ch.read_devices(NETLIST, CELLS["INV_RA_X1"])
    assert len(devices) == 7
    keeper = next(found for found in devices if found.name == "XMPK")
    assert (keeper.drain, keeper.gate, keeper.source, keeper.kind) == ("X", "Y", "VDD", "pmos")
    assert inverter_setup().internal == ["AN", "X"]


@pytest.mark.parametrize("line, message", [
    ("XMN2 Y X VSS VSS sg13_hv_nmos w=0.80u l=0.45u", None),
    ("XMN2 Y X VSS sg13_hv_nmos w=0.80u l=0.45u", "XMN2 has 3 nodes, not 4"),
    ("XMN2 Y X VSS VSS sg13_hv_nmos w=0.80u", "XMN2 has no l"),
    ("XMN2 Y X VSS VSS sg13_hv_diode w=0.80u l=0.45u", "not a MOS"),
])
def test_garbled_device_line_fails(tmp_path, line, message):
    netlist = tmp_path / "INV_RA_X1.spice"
    netlist.write_text(f".subckt INV_RA_X1 A Y VDD VSS\n{line}\n.ends\n")
    if message is None:
        assert len(ch.read_devices(netlist, CELLS["INV_RA_X1"])) == 1
    else:
        with pytest.raises(ch.CharError, match=message):
            ch.read_devices(netlist, CELLS["INV_RA_X1"])


def test_netlist_without_devices_fails(tmp_path):
    netlist = tmp_path / "INV_RA_X1.spice"
    netlist.write_text(".subckt INV_RA_X1 A Y VDD VSS\nC1 A Y 1f\n.ends\n")
    with pytest.raises(ch.CharError, match="no MOS device"):
        ch.read_devices(netlist, CELLS["INV_RA_X1"])


def test_static_run_without_leakage_fails():
    with pytest.raises(ch.CharError, match="no value for .*lk0_vdd"):
        ch.static_run(Canned(POINT.replace("_0 ", "_A_0 ")), inverter_setup())


def test_static_run_reads_dc_levels():
    static = ch.static_run(Canned(STATIC), inverter_setup())
    assert static["finals"]["!A"] == pytest.approx({"AN": 3.3, "X": 0.0, "Y": 3.3}, abs=1e-6)
    assert static["finals"]["A"] == pytest.approx({"AN": 0.0, "X": 3.3, "Y": 0.0}, abs=1e-6)
    assert static["floating"] == {"!A": [], "A": []}


def test_floating_output_fails():
    # X at half the supply turns neither output device on
    with pytest.raises(ch.CharError, match="output Y floats in state !A"):
        ch.static_run(Canned(STATIC.replace("dc0_1 = 3.2707345991e-10", "dc0_1 = 1.65")), inverter_setup())


# --------------------------------------------------------------- netlists ---

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharError, match="missing"):
        ch.read_ports(tmp_path / "INV_RA_X1.spice", CELLS["INV_RA_X1"])
    with pytest.raises(ch.CharError, match="missing"):
        ch.main(["--netlist", str(tmp_path / "{cell}.spice"), "--out", str(tmp_path / "char")])


def test_netlist_without_a_pin_fails(tmp_path):
    netlist = tmp_path / "INV_RA_X1.spice"
    netlist.write_text(NETLIST.read_text().replace(".subckt INV_RA_X1 A Y VDD VSS",
                                                   ".subckt INV_RA_X1 A VDD VSS"))
    with pytest.raises(ch.CharError, match="lacks"):
        ch.read_ports(netlist, CELLS["INV_RA_X1"])


def test_ports_follow_continuation_lines(tmp_path):
    netlist = tmp_path / "INV_RA_X1.spice"
    netlist.write_text(".subckt INV_RA_X1 Y\n+ A VSS\n+ VDD\n.ends\n")
    assert ch.read_ports(netlist, CELLS["INV_RA_X1"]) == ["Y", "A", "VSS", "VDD"]


# ------------------------------------------------------------ side states ---

def measured(rise_delay, fall_delay, label):
    return {0: {(1, "Y"): {"edge": "rise", "delay": rise_delay, "slew": label, "energy": label},
                (2, "Y"): {"edge": "fall", "delay": fall_delay, "slew": label, "energy": label}}}


@pytest.mark.parametrize("order", [("0", "1"), ("1", "0")])
def test_tables_take_each_edge_from_its_slowest_state(order):
    members = [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    arc = Arc("Y", "A0", "!S", "positive_unate", members)
    sweeps = {"0": measured(0.3, 0.9, 10.0), "1": measured(0.5, 0.4, 20.0)}
    tables = ch._tables(arc, {tag: sweeps[tag] for tag in order}, 1, 1)
    assert tables["cell_rise"] == [[0.5]] and tables["rise_transition"] == [[20.0]]
    assert tables["cell_fall"] == [[0.9]] and tables["fall_power"] == [[10.0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_probes_keep_every_state_that_is_slowest_somewhere(order):
    members = [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    arc = Arc("Y", "A0", "!S", "positive_unate", [members[index] for index in order])
    probes = {("MUX_T", "A0", "00"): {0: measured(0.3, 0.9, 0)[0], 5: measured(0.3, 0.9, 0)[0]},
              ("MUX_T", "A0", "10"): {0: measured(0.5, 0.4, 0)[0], 5: measured(0.2, 0.1, 0)[0]}}
    chosen = ch._candidates("MUX_T", arc, probes, {0: None, 5: None})
    assert sorted(ch._state_tag(member) for member in chosen) == ["00", "10"]
    probes[("MUX_T", "A0", "10")][0] = measured(0.1, 0.1, 0)[0]
    assert ch._candidates("MUX_T", arc, probes, {0: None, 5: None}) == [members[0]]


# ---------------------------------------------------------------- ngspice ---

def test_sweep_agrees_with_a_plain_deck(tmp_path):
    setup = inverter_setup()
    runner = ngspice.Runner(tmp_path / "char", 1)
    try:
        steady = {"leakage": {"!A": 0.0, "A": 0.0}, "finals": FINALS}
        result = ch.sweep(runner, setup, "A", {}, one_point(20.0), steady, "grid")[0]
    finally:
        runner.close()

    vdd = setup.vdd
    ramp = 0.2 / ch.RAMP_SHARE
    folder = tmp_path / "plain"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    (folder / "plain.sp").write_text(f"""* plain inverter deck
.lib {ngspice.MODELS} mos_{setup.corner['process']}
.include {NETLIST}
.temp {setup.corner['temp']}
vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 pulse(0 {vdd} 1n {ramp}n {ramp}n 5n 40n)
x1 A Y VDD VSS INV_RA_X1
cl Y 0 20f
.control
tran 1p 14n
meas tran fall trig v(A) val={vdd / 2} rise=1 targ v(Y) val={vdd / 2} fall=1
meas tran rise trig v(A) val={vdd / 2} fall=1 targ v(Y) val={vdd / 2} rise=1
meas tran edge trig v(Y) val={vdd * 0.2} rise=1 targ v(Y) val={vdd * 0.8} rise=1
echo {ngspice.END_MARK}
.endc
.end
""")
    output = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}).stdout
    plain = ngspice.parse_measures(output, ["fall", "rise", "edge"])
    assert result[(1, "Y")]["delay"] == pytest.approx(plain["fall"] * 1e9, rel=0.01)
    assert result[(2, "Y")]["delay"] == pytest.approx(plain["rise"] * 1e9, rel=0.01)
    assert result[(2, "Y")]["slew"] == pytest.approx(plain["edge"] * 1e9, rel=0.01)


def test_shared_when_keeps_the_slowest_state_at_every_point(tmp_path, monkeypatch):
    mux = Cell("MUX_T", sites=1, inputs=("A0", "A1", "S"),
               outputs={"Y": "(A0 & !S) | (A1 & S)", "YN": "!((A0 & !S) | (A1 & S))"})
    monkeypatch.setitem(ch.cell_list.CELLS, "MUX_T", mux)
    monkeypatch.setattr(ch, "SLEWS_NS", (0.2, 1.0))
    corner = typical_corner()
    loads = [2.0, 20.0]
    runner = ngspice.Runner(tmp_path, 2)
    try:
        results = ch.characterise_corner(runner, corner, ["MUX_T"], str(CASES / "{cell}.spice"), 0,
                                         ch.SLEWS_NS, loads)
        arcs = {(arc["output"], arc["input"], arc["when"]): arc for arc in results["cells"]["MUX_T"]["arcs"]}
        assert len(arcs) == 8
        arc = arcs[("Y", "A0", "!S")]
        assert arc["sense"] == "positive_unate" and arc["states"] == ["!A1 & !S", "A1 & !S"]

        setup = ch.Setup(corner, mux, str(CASES / "MUX_T.spice"), ch.read_ports(CASES / "MUX_T.spice", mux))
        steady = {"leakage": {item["when"]: item["pw"] for item in results["cells"]["MUX_T"]["leakage"]},
                  "finals": results["cells"]["MUX_T"]["finals"]}
        points = ch.grid_points(ch.SLEWS_NS, loads)
        each = [ch.sweep(runner, setup, "A0", state, points, steady, "check")
                for state in ({"A1": 0, "S": 0}, {"A1": 1, "S": 0})]
    finally:
        runner.close()

    for index in points:
        row, column = divmod(index, len(loads))
        for edge, kind in ((1, "cell_rise"), (2, "cell_fall")):
            slowest = max(sweep[index][(edge, "Y")]["delay"] for sweep in each)
            assert arc[kind][row][column] == pytest.approx(slowest, rel=0.002)

    # Y and YN switch on the same edges and share their energy
    complement = arcs[("YN", "A0", "!S")]
    assert complement["sense"] == "negative_unate"
    assert complement["fall_power"][0][0] == pytest.approx(arc["rise_power"][0][0], rel=0.05)


# ------------------------------------------------------------ run folders ---

def test_two_characterisations_at_once_keep_apart(tmp_path):
    out = tmp_path / "char"
    name = typical_corner()["name"]
    command = [sys.executable, "-m", "spl.characterise", "--netlist", str(CASES / "{cell}.spice"),
               "--out", str(out), "--corner", name, "--cell", "INV_RA_X1", "--jobs", "1"]
    started = [subprocess.Popen(command, cwd=ROOT, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
               for _ in range(2)]
    outputs = [process.communicate()[0] for process in started]
    assert [process.returncode for process in started] == [0, 0], outputs

    runs = [Path(re.search(r", run (\S+)$", output, re.M)[1]) for output in outputs]
    assert runs[0] != runs[1] and all(run.parent == out for run in runs)
    tables = []
    for run in runs:
        results = json.loads((run / name / "results.json").read_text())
        assert results["run"] == str(run)
        assert list((run / name).glob("w0/grid_INV_RA_X1_*.log"))
        tables.append(results["cells"]["INV_RA_X1"]["arcs"][0]["cell_rise"])
    assert len(tables[0]) == len(ch.SLEWS_NS) and tables[0] == tables[1]

    shared = json.loads((out / name / "results.json").read_text())
    assert shared["run"] in {str(run) for run in runs}

# ------------------------------------------------------------------------------
# test_static.py    Static bench checked against a forced operating point
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from simulation import (CORNERS, LIMIT_TABLE, OutputError, ROOT, extracted_netlist,
                        figure, header, ngspice)
from spl import rules

BENCH = ROOT / "benches" / "static.sp"
CASES = Path(__file__).parent / "cases" / "static"

CELL        = "INV_RA_X1"
XOR         = "XOR2_X1"
PASS_LOAD   = "1n"
RATIO_LOW   = 0.75
RATIO_HIGH  = 1.33
CLEAN_SHARE = 0.01     # clean figure at most this share of the bound

ADDER       = "FA_X1"
ADDER_NODES = ("xn", "sn", "con")     # restoring inputs, each with its own keeper


def bound(cell):
    return next(row["max"] for row in LIMIT_TABLE["spec"] if row["name"] == f"static_{cell}")


BOUND_PA = bound(CELL)

# Every cell that the bench instantiates needs its netlist in the deck.
BENCH_CELLS = sorted(set(re.findall(r"^X\S+\s.*\s(\S+)\s*$", BENCH.read_text(), re.M)))

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class DeviceError(Exception):
    pass


# ---------------------------------------------------------------- devices ---
# Extracted devices carry numbers, not schematic names, so the keeper and the
# pass device are picked by model, connections and size.

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise DeviceError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def devices(netlist_text):
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or "=" in "".join(words[:6]):
            continue
        name, drain, gate, source, _, model = words[:6]
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        found.append({"name": name, "line": line, "model": model.lower(),
                      "drain": drain.lower(), "gate": gate.lower(), "source": source.lower(),
                      "parameters": parameters})
    return found


def only(matches, what):
    if len(matches) != 1:
        names = ", ".join(device["name"] for device in matches) or "none"
        raise DeviceError(f"{what} found {len(matches)} times ({names})")
    return matches[0]


def length_um(device):
    return round(spice_number(device["parameters"].get("l", "0")) * 1e6, 4)


def keeper(netlist_text):
    return only([device for device in devices(netlist_text)
                 if device["model"] == rules.PMOS_MODEL and device["gate"] == "y"
                 and rules.KEEPER_L_MIN <= length_um(device) <= rules.KEEPER_L_MAX],
                "keeper (PMOS, gate Y, keeper length)")


def pass_device(netlist_text):
    return only([device for device in devices(netlist_text)
                 if device["model"] == rules.NMOS_MODEL and device["gate"] == "a"
                 and "vdd" in (device["drain"], device["source"])],
                "pass device (NMOS, gate A, terminal on VDD)")


def keepers(netlist_text):
    return [device for device in devices(netlist_text)
            if device["model"] == rules.PMOS_MODEL
            and rules.KEEPER_L_MIN <= length_um(device) <= rules.KEEPER_L_MAX]


def without_keeper(netlist_text, device=None):
    line = (device or keeper(netlist_text))["line"]
    lines = netlist_text.splitlines()
    kept = [text for text in lines if text != line]
    assert len(lines) - len(kept) == 1
    return "\n".join(kept) + "\n"


# ------------------------------------------------------------- simulation ---

def run_bench(folder, corner, netlist, cell=CELL):
    """The bench with `netlist` in place of the extracted netlist of `cell`."""
    others = "".join(f".include {extracted_netlist(name)}\n" for name in BENCH_CELLS if name != cell)
    body = BENCH.read_text().split("\n", 1)[1]

    body = BENCH.read_text().split("\n", 1)[1]
    others = "".join(f".include {extracted_netlist(name)}\n" for name in BENCH_CELLS if name != cell)
    return figure(ngspice(folder, header(BENCH.name, corner, netlist) + others + body), cell)


def run_forced(folder, corner, netlist):
    device = pass_device(netlist.read_text())
    width, length = device["parameters"]["w"], device["parameters"]["l"]

    # ngspice flattens the instance into nets named xdut.<net>, so a top-level
    # source on xdut.x holds the restoring inverter input.
    body = f"""
VSS   vss   0 0
VPASS drain 0 {{vdd}}
XPASS drain drain pass vss {rules.NMOS_MODEL} w={width} l={length} ng=1 m=1
IPASS pass  vss {PASS_LOAD}

VDD   vdd   0 {{vdd}}
VA    a     0 {{vdd}}
XDUT  a y vdd vss {CELL}
VX    xdut.x vss 0

.control
op
let level = v(pass)
echo "pass_level = $&level"
alter vx dc = $&level
op
let forced = v(xdut.x)
let current = -i(vdd) * 1e12
echo "forced_level = $&forced"
echo "{CELL} = $&current"
.endc

.end
"""
    log = ngspice(folder, header("forced operating point", corner, netlist) + body)
    level = figure(log, "pass_level")
    assert abs(figure(log, "forced_level") - level) < 1e-3
    return level, figure(log, CELL)


# --------------------------------------------------------------- fixtures ---

@pytest.fixture(scope="module")
def netlist():
    return extracted_netlist(CELL)


@pytest.fixture(scope="module")
def keeperless(netlist, tmp_path_factory):
    path = tmp_path_factory.mktemp("keeperless") / f"{CELL}.spice"
    path.write_text(without_keeper(netlist.read_text()))
    return path


# ------------------------------------------------------------------ tests ---

def test_figure_read():
    assert figure((CASES / "good.out").read_text(), CELL) == pytest.approx(3.44307e6)


@pytest.mark.parametrize("case", ["failed_measure", "garbled", "missing", "twice"])
def test_figure_refused(case):
    with pytest.raises(OutputError):
        figure((CASES / f"{case}.out").read_text(), CELL)


def test_missing_netlist_names_make(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make extracted"):
        extracted_netlist(CELL, tmp_path)


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("0.45u", 0.45e-6), ("1.2um", 1.2e-6),
                                         ("3e-7", 3e-7), ("2MEG", 2e6), (".5n", 0.5e-9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u1", "1..2u", "{w}"])
def test_spice_number_refused(text):
    with pytest.raises(DeviceError):
        spice_number(text)


def test_devices_found():
    text = (CASES / "cell.spice").read_text()
    assert keeper(text)["name"] == "X5"
    assert pass_device(text)["name"] == "X2"
    assert "X5 " not in without_keeper(text)


@pytest.mark.parametrize("length, found", [("0.79u", False), ("0.8u", True),
                                           ("1.2u", True), ("1.21u", False)])
def test_keeper_length_limits(length, found):
    text = (CASES / "cell.spice").read_text().replace("w=0.3u l=1u", f"w=0.3u l={length}")
    if found:
        assert keeper(text)["name"] == "X5"
    else:
        with pytest.raises(DeviceError):
            keeper(text)


@pytest.mark.parametrize("case, finder", [("two_keepers", keeper), ("no_keeper", keeper),
                                          ("two_passes", pass_device), ("no_pass", pass_device)])
def test_devices_refused(case, finder):
    with pytest.raises(DeviceError):
        finder((CASES / f"{case}.spice").read_text())


@pytest.mark.parametrize("cell", BENCH_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_clean_cell(corner, cell, tmp_path):
    current = run_bench(tmp_path, CORNERS[corner], extracted_netlist(cell), cell)
    print(f"{corner}: {cell} clean {current:.4g} pA")
    assert 0 <= current <= CLEAN_SHARE * bound(cell)


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_keeper(corner, keeperless, tmp_path):
    bench = run_bench(tmp_path / "bench", CORNERS[corner], keeperless)
    level, forced = run_forced(tmp_path / "forced", CORNERS[corner], keeperless)
    print(f"{corner}: {CELL} without keeper, bench {bench:.4g} pA, "
          f"forced to {level:.4f} V {forced:.4g} pA, ratio {bench / forced:.3f}")

    assert bench > BOUND_PA
    assert RATIO_LOW <= bench / forced <= RATIO_HIGH


@pytest.mark.parametrize("corner", CORNERS)
def test_xor2_missing_keeper(corner, tmp_path):
    keeperless = tmp_path / f"{XOR}.spice"
    keeperless.write_text(without_keeper(extracted_netlist(XOR).read_text()))
    bench = run_bench(tmp_path / "bench", CORNERS[corner], keeperless, XOR)
    print(f"{corner}: {XOR} without keeper, bench {bench:.4g} pA")
    assert bench > bound(XOR)

# -------------------------------------------------------------- full adder ---

@pytest.mark.parametrize("corner", CORNERS)
def test_clean_adder(corner, tmp_path):
    current = run_bench(tmp_path, CORNERS[corner], extracted_netlist(ADDER), ADDER)
    print(f"{corner}: {ADDER} clean {current:.4g} pA")
    assert 0 <= current <= CLEAN_SHARE * bound(ADDER)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("node", ADDER_NODES)
def test_adder_keeper_removed(corner, node, tmp_path):
    text = extracted_netlist(ADDER).read_text()
    device = only([device for device in keepers(text) if node in (device["drain"], device["source"])],
                  f"keeper on {node}")
    path = tmp_path / f"{ADDER}.spice"
    path.write_text(without_keeper(text, device))
    current = run_bench(tmp_path / "bench", CORNERS[corner], path, ADDER)
    print(f"{corner}: {ADDER} without the keeper on {node}, {current:.4g} pA")
    assert current > bound(ADDER)

# ------------------------------------------------------------------------------
# test_static.py    Static bench checked against a forced operating point
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
BENCH     = ROOT / "benches" / "static.sp"
LIMITS    = ROOT / "signoff" / "spl13hv.limits.toml"
CASES     = Path(__file__).parent / "cases" / "static"
SCHEMATIC = ROOT / "cells" / "INV_RA_X1" / "INV_RA_X1.sch"
NETLIST   = ROOT / "build" / "netlist" / "INV_RA_X1.spice"

PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT       = PDK_ROOT / "ihp-sg13g2"
MODELS    = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
OSDI      = KIT / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
XSCHEMRC  = KIT / "libs.tech" / "xschem" / "xschemrc"

CELL        = "INV_RA_X1"
KEEPER      = "XMPK"
PASS_DEVICE = "XMNH"
PASS_LOAD   = "1n"
RATIO_LOW   = 0.75
RATIO_HIGH  = 1.33
CLEAN_SHARE = 0.01     # clean figure at most this share of the bound

LIMIT_TABLE = tomllib.loads(LIMITS.read_text())
CORNERS     = {corner["name"]: corner for corner in LIMIT_TABLE["corner"]}
BOUND_PA    = next(row["max"] for row in LIMIT_TABLE["spec"]
                   if row["name"] == f"static_{CELL}")


class BenchOutputError(Exception):
    pass


# ---------------------------------------------------------------- parsing ---

def figure(log, name):
    if re.search(r"^\s*Error\b|no simulations run|simulation interrupted",
                 log, re.M | re.I):
        raise BenchOutputError(f"ngspice reported an error before '{name}'")

    values = re.findall(rf"^{re.escape(name)}\s*=(.*)$", log, re.M)
    if len(values) != 1:
        raise BenchOutputError(f"'{name} = number' printed {len(values)} times")

    try:
        value = float(values[0])
    except ValueError:
        raise BenchOutputError(f"'{name}' is not a number: {values[0].strip()!r}")
    if not math.isfinite(value):
        raise BenchOutputError(f"'{name}' is not finite: {value}")
    return value


# ------------------------------------------------------------- simulation ---

def header(corner, netlist):
    return "\n".join((
        f"* {BENCH.name} at {corner['name']}",
        f".lib {MODELS} mos_{corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vddl={corner['params']['vddl']}",
        f".include {netlist}",
        "",
    ))


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (folder / "run.sp").write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice failed in {folder}:\n{log[-2000:]}"
    return log


def run_bench(folder, corner, netlist):
    body = BENCH.read_text().split("\n", 1)[1]
    return figure(ngspice(folder, header(corner, netlist) + body), CELL)


def device_size(netlist_text, device):
    line = next(line for line in netlist_text.splitlines()
                if line.split()[:1] == [device])
    return re.search(r"\bw=(\S+)", line)[1], re.search(r"\bl=(\S+)", line)[1]


def without_keeper(netlist_text):
    lines = netlist_text.splitlines()
    kept = [line for line in lines if line.split()[:1] != [KEEPER]]
    assert len(lines) - len(kept) == 1, f"{KEEPER} not found exactly once"
    return "\n".join(kept) + "\n"


def run_forced(folder, corner, netlist):
    width, length = device_size(netlist.read_text(), PASS_DEVICE)

    # ngspice flattens the instance into nets named xdut.<net>, so a top-level
    # source on xdut.x holds the restoring inverter input.
    body = f"""
VSS   vss   0 0
VPASS drain 0 {{vdd}}
XPASS drain drain pass vss sg13_hv_nmos w={width} l={length} ng=1 m=1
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
    log = ngspice(folder, header(corner, netlist) + body)
    level = figure(log, "pass_level")
    assert abs(figure(log, "forced_level") - level) < 1e-3
    return level, figure(log, CELL)


# --------------------------------------------------------------- fixtures ---

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if NETLIST.exists():
        return NETLIST

    folder = tmp_path_factory.mktemp("netlist")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                    "--tcl", "set top_is_subckt 1; set undo_type memory",
                    "-o", str(folder), "-N", f"{CELL}.spice", str(SCHEMATIC)],
                   cwd=ROOT, env=environment, check=True)
    path = folder / f"{CELL}.spice"
    assert f".subckt {CELL} " in path.read_text()
    return path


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
    with pytest.raises(BenchOutputError):
        figure((CASES / f"{case}.out").read_text(), CELL)


@pytest.mark.parametrize("corner", CORNERS)
def test_clean_cell(corner, netlist, tmp_path):
    current = run_bench(tmp_path, CORNERS[corner], netlist)
    print(f"{corner}: {CELL} clean {current:.4g} pA")
    assert 0 <= current <= CLEAN_SHARE * BOUND_PA


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_keeper(corner, keeperless, tmp_path):
    bench = run_bench(tmp_path / "bench", CORNERS[corner], keeperless)
    level, forced = run_forced(tmp_path / "forced", CORNERS[corner], keeperless)
    print(f"{corner}: {CELL} without keeper, bench {bench:.4g} pA, "
          f"forced to {level:.4f} V {forced:.4g} pA, ratio {bench / forced:.3f}")

    assert bench > BOUND_PA
    assert RATIO_LOW <= bench / forced <= RATIO_HIGH

# ------------------------------------------------------------------------------
# candidates.py    FA_X1 candidate topologies on schematics
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from spl import cells as cell_list
from spl import power
from spl import rule_check
from spl.characterise import characterise_corner
from spl.check_corners import check as check_corners, conditions, read_levels, report
from spl.corners import typical_corner
from spl.ngspice import END_MARK, MODELS, PDK_ROOT, Runner, SpiceError, parse_measures, worker_count

ROOT       = Path(__file__).resolve().parents[1]
FOLDER     = ROOT / "cells" / "FA_X1" / "candidates"
XSCHEM_RC  = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
CELL       = "FA_X1"

WIRING     = 0.64      # wiring over device capacitance of each node, extracted FA_X1 of step 3
SLEW_NS    = 0.2
LOAD_FF    = 10.0
FANOUT     = 4
BITS       = 4         # the block's ripple adder
MIN_W      = 0.30

# -------------------------------------------------------------- candidates ---
# Each candidate is a schematic and the widths that differ from it. Inner
# inverters are every inverter but the two output stages.

STEP3_INNER  = ("1", "3", "4", "5", "6", "7", "8")
BDD_INNER    = ("1", "3", "7", "8")
CILAST_INNER = ("1", "3", "4", "7")


def minimum(numbers):
    return {f"M{kind}{number}": MIN_W for number in numbers for kind in "PN"}


CILAST_FIRST = {f"MN{level}{index}": 0.80 for level in "XY" for index in "1234"}
CILAST_LAST  = {"MNS1": 0.80, "MNS2": 0.80, "MNC1": 0.80, "MNC2": 0.80}
CN_STRONG    = {"MP7": 1.36, "MN7": 0.80}

CANDIDATES = {
    "step3":                 ("step3", {}),
    "step3_inner_min":       ("step3", minimum(STEP3_INNER)),
    "cisum":                 ("cisum", {}),
    "cisum_ab_min":          ("cisum", minimum(("1", "3", "4"))),
    "cisum_an_bn_min":       ("cisum", minimum(("1", "3"))),
    "cisum_p_strong":        ("cisum", {"MP5": 1.36}),
    "cisum_pn_strong":       ("cisum", {"MP5": 1.36, "MP6": 1.00, "MN6": 0.80}),
    "cisum_p_strong_ab_min": ("cisum", {"MP5": 1.36, **minimum(("1", "3", "4"))}),
    "cisum_abp_min":         ("cisum", minimum(("1", "3", "4", "5", "6"))),
    "bdd":                   ("bdd", {}),
    "bdd_ab_min":            ("bdd", minimum(("1", "3"))),
    "bdd_inner_min":         ("bdd", minimum(BDD_INNER)),
    "cilast":                ("cilast", {}),
    "cilast_ab_min":         ("cilast", minimum(("1", "3", "4"))),
    "cilast_inner_min":      ("cilast", minimum(CILAST_INNER)),
    "cilast_last_wide":      ("cilast", CILAST_LAST),
    "cilast_first_wide":     ("cilast", CILAST_FIRST),
    "cilast_cn_strong":      ("cilast", CN_STRONG),
    "cilast_cn_wide":        ("cilast", {**CN_STRONG, **CILAST_FIRST}),
    "cilast_ab_min_cn":      ("cilast", {**minimum(("1", "3", "4")), **CN_STRONG}),
    "step3_ab_min":          ("step3", minimum(("1", "3", "4"))),
    "step3_abp_min":         ("step3", minimum(("1", "3", "4", "5", "6"))),
}


class CandidateError(Exception):
    pass


# ---------------------------------------------------------------- netlists ---

def xschem_netlist(schematic, folder):
    """xschem exits 1 without a netlist where HOME has no .xschem folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (Path(os.environ.get("HOME") or "/") / ".xschem").mkdir(exist_ok=True)
    name = schematic.stem
    out = folder / f"{name}.spice"
    out.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM_RC),
               "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", out.name,
               str(schematic)]
    subprocess.run(command, capture_output=True, text=True)
    if not out.is_file() or not out.stat().st_size:
        raise CandidateError(f"xschem wrote no netlist of {schematic}")
    return out.read_text()


DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$")
WIDTH  = re.compile(r"\bw=([0-9.]+)u\b")
MICRONS = re.compile(r"^([0-9]*\.?[0-9]+)u$")


def sized(text, widths):
    """The schematic netlist as subcircuit FA_X1, with the widths changed."""
    lines, found = [], set()
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            line = " ".join([words[0], CELL] + words[2:])
        match = DEVICE.match(line)
        if match and match.group(1)[1:] in widths:
            name = match.group(1)[1:]
            if not WIDTH.search(line):
                raise CandidateError(f"{name} has no width in um")
            line = WIDTH.sub(f"w={widths[name]:.2f}u", line)
            found.add(name)
        lines.append(line)
    missing = sorted(set(widths) - found)
    if missing:
        raise CandidateError(f"no device {' '.join(missing)} in the netlist")
    return "\n".join(lines) + "\n"


def devices(text):
    """(name, drain, gate, source, model, width, length) of every device line."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise CandidateError(f"device line not understood: {line}")
        parameters = dict(word.split("=", 1) for word in match.group(7).split() if "=" in word)
        sizes = [MICRONS.match(parameters.get(name, "")) for name in ("w", "l")]
        if not all(sizes):
            raise CandidateError(f"device line without w and l in um: {line}")
        width, length = (float(size.group(1)) for size in sizes)
        found.append((match.group(1)[1:], match.group(2), match.group(3), match.group(4),
                      match.group(6), width, length))
    if not found:
        raise CandidateError("netlist holds no device")
    return found


# ------------------------------------------------------------- capacitance ---
# Each device kind is charged once on its own: the gate from 0 to the supply
# with its channel at the rail, then its drain with the gate off. The charge
# over the swing gives the terminal's mean capacitance.

def calibration_deck(corner, kinds):
    vdd = float(corner["vdd"])
    lines = ["device capacitance of the FA_X1 candidates",
             f".lib {MODELS} mos_{corner['process']}", f".temp {corner['temp']}",
             f".param vdd={vdd}", f"vsup vdd 0 {vdd}"]
    names = []
    for index, (model, width, length) in enumerate(kinds):
        rail, other = ("0", "vdd") if model.endswith("nmos") else ("vdd", "0")
        start, end = (0, vdd) if model.endswith("nmos") else (vdd, 0)
        ramp = f"pwl(0 {start} 1n {start} 2n {end})"
        lines += [f"vg{index} g{index} 0 {ramp}",
                  f"xg{index} {rail} g{index} {rail} {rail} {model} w={width}u l={length}u",
                  f"vd{index} d{index} 0 {ramp}",
                  f"xd{index} d{index} {rail} {rail} {rail} {model} w={width}u l={length}u"]
        names.append(index)
    lines += [".control", "set num_threads=1", "tran 1p 3n"]
    for index in names:
        for terminal in ("g", "d"):
            lines.append(f"meas tran q{terminal}{index} integ i(v{terminal}{index}) from=0 to=3n")
            lines.append(f"echo \"c{terminal}{index} = $&q{terminal}{index}\"")
    lines += [f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def device_capacitance(runner, corner, kinds):
    """{(model, width, length): (gate fF, diffusion fF)}."""
    kinds = sorted(kinds)
    text = runner.run(corner["name"], "capacitance", calibration_deck(corner, kinds), 1)
    names = [f"c{terminal}{index}" for index in range(len(kinds)) for terminal in "gd"]
    values = parse_measures(text, names)
    missing = [name for name in names if name not in values]
    if missing:
        raise CandidateError(f"capacitance run printed no {' '.join(missing)}")
    vdd = float(corner["vdd"])
    return {kind: (abs(values[f"cg{index}"]) / vdd * 1e15, abs(values[f"cd{index}"]) / vdd * 1e15)
            for index, kind in enumerate(kinds)}


def node_capacitance(found, capacitance, supplies=("VDD", "VSS")):
    """Device capacitance of every node but the supplies, fF."""
    nodes = {}
    for _, drain, gate, source, model, width, length in found:
        gate_ff, diffusion_ff = capacitance[(model, width, length)]
        for node, value in ((gate, gate_ff), (drain, diffusion_ff), (source, diffusion_ff)):
            if node not in supplies:
                nodes[node] = nodes.get(node, 0.0) + value
    return nodes


def with_wiring(text, nodes, ratio=WIRING):
    """The netlist with a grounded capacitor of ratio times the device
    capacitance on every node."""
    lines = [f"Cwire_{node} {node} VSS {ratio * value:.4f}f" for node, value in sorted(nodes.items())]
    head, ends, tail = text.rpartition(".ends")
    if not ends:
        raise CandidateError("netlist has no .ends")
    return head + "\n".join(lines) + "\n.ends" + tail


# ---------------------------------------------------------------- benches ---

def power_run(runner, corner, netlist, fanouts=power.FANOUTS):
    """Supply power of the candidate at the fanouts of the power bench, uW."""
    cell = cell_list.CELLS[CELL]
    text = power.deck([cell], power.inverter_ff(), fanouts=fanouts)
    title, _, body = text.partition("\n")
    body = body.replace(".endc", f"echo {END_MARK}\n.endc")
    header = [title, f".lib {MODELS} mos_{corner['process']}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", f".include {Path(netlist).resolve()}"]
    output = runner.run(corner["name"], f"power_{Path(netlist).parent.name}",
                        "\n".join(header) + "\n" + body, 1)
    names = [f"{CELL}_fo{fanout}" for fanout in fanouts]
    values = parse_measures(output, names)
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise CandidateError(f"power run printed no {' '.join(missing)}")
    return {fanout: values[f"{CELL}_fo{fanout}".lower()] for fanout in fanouts}


def delays(runner, corner, netlist):
    """Slowest delay of every arc at one slew and load, ns, by input and output."""
    results = characterise_corner(runner, corner, [CELL], str(netlist), 0,
                                  slews=(SLEW_NS,), loads=(LOAD_FF,))
    found = {}
    for arc in results["cells"][CELL]["arcs"]:
        for edge in ("rise", "fall"):
            key = f"{arc['input']}->{arc['output']} {edge}"
            found[key] = max(found.get(key, 0.0), arc[f"cell_{edge}"][0][0])
    return found


def corner_misses(runner, netlist):
    tables = read_levels()
    results = check_corners([CELL], conditions(), str(netlist), runner, tables)
    lines, status = report(results, 1, len(conditions()))
    misses = [line for line in lines if not line.startswith("corners:")]
    if status and not misses:
        raise CandidateError("; ".join(lines))
    return misses


def rule_faults(path):
    return [f"{name} {reason}" for name, reason in rule_check.check(rule_check.read_netlist(path))]


# -------------------------------------------------------------- selection ---

def area_um2(found):
    """Channel area as a stand-in for cell area before layout."""
    return sum(width * length for *_, width, length in found)


def ripple_ns(delays, bits=BITS):
    """Delay of a ripple adder of FA_X1: the first bit's slowest A or B to CO,
    CI to CO through the middle bits, and the last bit's CI to S."""
    def slowest(arc):
        return max(delays[f"{arc} rise"], delays[f"{arc} fall"])
    first = max(slowest("A->CO"), slowest("B->CO"))
    return first + (bits - 2) * slowest("CI->CO") + slowest("CI->S")


def choose(rows, reference, ripple=True):
    """The admitted candidate of least fo4 power whose CI to CO delay, and with
    `ripple` the delay of the block's ripple adder, are no worse than the
    reference's, area breaking a tie."""
    if reference not in rows:
        raise CandidateError(f"no reference {reference}")
    bounds = [("ci_co_ns", rows[reference]["ci_co_ns"])]
    if ripple:
        bounds.append(("ripple_ns", rows[reference]["ripple_ns"]))
    admitted = [name for name, row in rows.items()
                if not row["rules"] and not row["corners"] and all(row[key] <= limit for key, limit in bounds)]
    if not admitted:
        raise CandidateError("no candidate is admitted")
    return min(admitted, key=lambda name: (rows[name]["power_uw"][FANOUT], rows[name]["area_um2"], name))


# ------------------------------------------------------------------- main ---

def prepare(name, schematic_text, widths, out, capacitance):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    text = sized(schematic_text, widths)
    plain = folder / f"{CELL}.plain.spice"
    plain.write_text(text)
    found = devices(text)
    nodes = node_capacitance(found, capacitance)
    (folder / f"{CELL}.spice").write_text(with_wiring(text, nodes))
    return {"devices": len(found), "area_um2": area_um2(found),
            "device_ff": sum(nodes.values()), "rules": rule_faults(plain)}


def evaluate(runner, corner, names, out, rows):
    """Power runs side by side, then each candidate's own parallel runs."""
    powers = runner.map(lambda name: power_run(runner, corner, out / name / f"{CELL}.spice"), names)
    for name, found in zip(names, powers):
        pattern = str(out / name / "{cell}.spice")
        row = rows[name]
        row["power_uw"] = found
        row["corners"] = corner_misses(runner, pattern)
        row["delays_ns"] = delays(runner, corner, pattern)
        row["worst_ns"] = max(row["delays_ns"].values())
        row["ci_co_ns"] = max(row["delays_ns"]["CI->CO rise"], row["delays_ns"]["CI->CO fall"])
        row["ripple_ns"] = ripple_ns(row["delays_ns"])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the FA_X1 candidates on schematics")
    parser.add_argument("--out", default="build/candidates")
    parser.add_argument("--candidate", action="append", help="candidate name (default: all)")
    parser.add_argument("--jobs", type=int, help="workers (default and limit: usable cores)")
    args = parser.parse_args(argv)

    names = args.candidate or list(CANDIDATES)
    unknown = [name for name in names if name not in CANDIDATES]
    if unknown:
        print(f"candidates: unknown {' '.join(unknown)}")
        return 1
    started = time.perf_counter()
    runner = Runner(args.out, worker_count(args.jobs))
    corner = typical_corner()
    try:
        out = runner.folder_root
        schematics = {schematic: xschem_netlist(FOLDER / f"{schematic}.sch", out / "xschem")
                      for schematic in {CANDIDATES[name][0] for name in names}}
        kinds = set()
        for name in names:
            schematic, widths = CANDIDATES[name]
            kinds |= {(model, width, length) for *_, model, width, length
                      in devices(sized(schematics[schematic], widths))}
        capacitance = device_capacitance(runner, corner, kinds)
        rows = {name: prepare(name, schematics[CANDIDATES[name][0]], CANDIDATES[name][1], out, capacitance)
                for name in names}
        evaluate(runner, corner, names, out, rows)
    except (CandidateError, SpiceError, rule_check.RuleError) as error:
        print(f"candidates: {error}")
        return 1
    finally:
        runner.close()

    reference = "step3"
    print(f"{'candidate':21} {'dev':>3} {'area':>6} {'fF':>6} {'fo1':>6} {'fo4':>6} {'fo10':>6} "
          f"{'worst':>6} {'CI->CO':>6} {'ripple':>6}  rules corners")
    for name, row in rows.items():
        print(f"{name:21} {row['devices']:3d} {row['area_um2']:6.2f} {row['device_ff']:6.1f} "
              + " ".join(f"{row['power_uw'][fanout]:6.1f}" for fanout in power.FANOUTS)
              + f" {row['worst_ns']:6.3f} {row['ci_co_ns']:6.3f} {row['ripple_ns']:6.3f}"
              + f"  {len(row['rules']):5d} {len(row['corners']):7d}")
        print("    " + ", ".join(f"{key} {value:.3f}" for key, value in sorted(row["delays_ns"].items())
                                if key.startswith("CI")))
        for line in row["rules"] + row["corners"]:
            print(f"    {line}")
    chosen = carry_only = None
    if reference in rows:
        try:
            chosen, carry_only = choose(rows, reference), choose(rows, reference, ripple=False)
        except CandidateError as error:
            print(f"candidates: {error}")
            return 1
    record = {"run": str(runner.folder_root), "corner": corner["name"], "wiring": WIRING,
              "slew_ns": SLEW_NS, "load_ff": LOAD_FF, "capacitance_ff": {
                  f"{model} w={width} l={length}": list(value)
                  for (model, width, length), value in sorted(capacitance.items())},
              "rows": rows, "chosen": chosen, "chosen_by_carry_only": carry_only}
    (runner.folder_root / "candidates.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"candidates: chosen {chosen} ({carry_only} on the CI to CO bound alone), "
          f"wall {time.perf_counter() - started:.1f} s, run {runner.folder_root}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

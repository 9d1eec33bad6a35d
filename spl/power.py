# ------------------------------------------------------------------------------
# power.py    Power testbenches of the logic cells
# ------------------------------------------------------------------------------

import argparse
import math
import random
import re
import sys
from pathlib import Path

from spl import cells as cell_list
from spl.characterise import RAMP_SHARE, WIRE_UM, wire_ff
from spl.compare import CompareError, cap_scale, interpolate, pin_capacitance
from spl.compare import read as compare_read
from spl.liberty import LibertyError, read_liberty, table_index, table_values

ROOT      = Path(__file__).resolve().parents[1]
LIBERTY   = ROOT / "lib" / "spl13hv_typ_3p30V_25C.lib"

SEED      = 20261220
CYCLES    = 200
PERIOD_NS = 10.0        # 100 MHz
EDGE_NS   = 1.0
ACTIVITY  = 0.5         # chance that an input toggles at a cycle boundary
FANOUTS   = (1, 4, 10)  # INV_RA_X1 inputs behind the wire
LOAD_CELL = "INV_RA_X1"
START_NS  = PERIOD_NS   # first cycle settles, power is averaged after it
STEP_NS   = 0.1
WINDOW_NS = CYCLES * PERIOD_NS - START_NS

DRIVER        = "INV_RA_X1"
DRIVEN_FANOUT = 4
BENCHES       = ("power", "power_driven")

# The estimate leaves out the drop in the cell's own power at the drivers'
# edges, which are sharper than the bench's 1 ns, and so lies 5 to 10 % above
# the driven figures. A driven figure twice or half the estimate must fail.
TOLERANCE = 0.25


class PowerError(Exception):
    pass


# --------------------------------------------------------------- stimulus ---

def stimulus(inputs, seed=SEED, cycles=CYCLES, activity=ACTIVITY):
    """Level of every input in every cycle.

    Each pin has a generator of its own, seeded from the seed and its name,
    so that a pin's sequence does not change when cells with other pins join.
    The pin toggles at exactly activity times the cycle boundaries, drawn at
    random, because a free draw at each boundary left one pin at 0.39.
    """
    levels = {}
    for pin in inputs:
        generator = random.Random(f"{seed}:{pin}")
        boundaries = range(1, cycles)
        toggled = set(generator.sample(boundaries, round(activity * len(boundaries))))
        sequence = [generator.randint(0, 1)]
        for cycle in boundaries:
            sequence.append(1 - sequence[-1] if cycle in toggled else sequence[-1])
        levels[pin] = sequence
    return levels


def toggles(sequence):
    return sum(first != second for first, second in zip(sequence, sequence[1:]))


def rises(sequence):
    return sum(first < second for first, second in zip(sequence, sequence[1:]))


def waveform(first, changes, edge_ns=EDGE_NS):
    """A pwl source text: level `first` at 0, then (time ns, level) changes.

    Each change starts at its time and takes `edge_ns`; levels are 0 or 1 of
    {vdd}. A change to the level already held is dropped.
    """
    level = ["0", "{vdd}"]
    points, current = [f"0 {level[first]}"], first
    for time, value in changes:
        if value == current:
            continue
        points += [f"{time:g}n {level[current]}", f"{time + edge_ns:g}n {level[value]}"]
        current = value
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def cycle_changes(sequence, start_ns=0.0):
    """(time ns, level) of every cycle boundary after the first cycle."""
    return [(start_ns + cycle * PERIOD_NS, value) for cycle, value in enumerate(sequence) if cycle]


def pwl(sequence):
    return waveform(sequence[0], cycle_changes(sequence))


def complement(sequence):
    return [1 - level for level in sequence]


# ------------------------------------------------------------------- load ---

def inverter_ff(liberty=LIBERTY):
    path = Path(liberty)
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    try:
        library = read_liberty(path.read_text())
        pin = library.one("cell", LOAD_CELL).one("pin", "A")
        return float(pin.attributes["capacitance"])
    except (LibertyError, KeyError, ValueError) as error:
        raise PowerError(f"{path} gives no capacitance of {LOAD_CELL}/A: {error}") from None


def load_ff(fanout, inverter):
    return fanout * inverter + wire_ff()


# ------------------------------------------------------------------- deck ---

def preamble(title, file_name, description, notes):
    rule = "* " + "-" * 78
    return [title, rule, f"* {file_name}    {description}", rule, *notes, "",
            ".csparam supply = {vdd}", "VSS vss 0 0", "",
            "* ------------------------------------------------------------- inputs ---", ""]


def sources(levels, node, invert=False):
    lines = []
    for pin, sequence in levels.items():
        lines.append(f"V{pin} {node(pin)} 0 {pwl(complement(sequence) if invert else sequence)}")
        lines.append(f"* {pin}: {toggles(sequence)} toggles in {CYCLES} cycles")
    return lines


def instance(cell, name, inputs, fanout, inverter):
    """Supply source, instance and output loads of one cell under test."""
    ports = [*inputs, *(f"{pin.lower()}_{name}" for pin in cell.outputs), f"vdd_{name}", "vss"]
    lines = [f"VDD_{name} vdd_{name} 0 {{vdd}}", f"X{name} {' '.join(ports)} {cell.name}"]
    for pin in cell.outputs:
        lines.append(f"C{pin.lower()}_{name} {pin.lower()}_{name} 0 {load_ff(fanout, inverter):.4g}f")
    return lines


def analysis(names):
    stop = CYCLES * PERIOD_NS
    lines = ["* ----------------------------------------------------------- analysis ---", "",
             ".control", "set num_threads=1", f"tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n"]
    for figure, name in names:
        lines.append(f"meas tran i_{name} avg i(vdd_{name}) from={START_NS:g}n to={stop:g}n")
        lines.append(f"let p_{name} = -i_{name} * supply * 1e6")
        lines.append(f"echo \"{figure} = $&p_{name}\"")
    return lines + [".endc", "", ".end", ""]


def deck(cells, inverter, seed=SEED, fanouts=FANOUTS):
    """The testbench text: every cell at every fanout, one supply source each."""
    levels = stimulus(sorted({pin for cell in cells for pin in cell.inputs}), seed)
    counts = " or ".join(filter(None, [", ".join(map(str, fanouts[:-1])), str(fanouts[-1])]))
    lines = preamble("power of the spl13hv logic cells at random inputs", "power.sp",
                     f"Cell supply power at activity {ACTIVITY}, 100 MHz", [
        f"* Written by spl/power.py (seed {seed}); make power-bench rewrites it.",
        f"* Each output is loaded by {counts} {LOAD_CELL} inputs ({inverter:g} fF each, from",
        f"* the typical Liberty) behind {WIRE_UM:g} um of Metal2 ({wire_ff():.4g} fF). Inputs",
        f"* toggle with chance {ACTIVITY} at each {PERIOD_NS:g} ns cycle boundary, with {EDGE_NS:g} ns edges.",
    ])
    lines += sources(levels, lambda pin: f"in_{pin.lower()}")
    lines += ["", "* -------------------------------------------------------------- cells ---", ""]

    names = []
    for cell in cells:
        for fanout in fanouts:
            name = f"{cell.name}_fo{fanout}".lower()
            names.append((f"{cell.name}_fo{fanout}", name))
            lines += instance(cell, name, [f"in_{pin.lower()}" for pin in cell.inputs], fanout, inverter)
            lines.append("")
    return "\n".join(lines + analysis(names))


def driven_deck(cells, inverter, seed=SEED):
    """The driven testbench text: every cell at fanout 4 behind an INV_RA_X1 a pin.

    The drivers take the complement of the stimulus, so that each cell sees
    the sequence of the ideal bench, and share the supply source of the cell.
    """
    levels = stimulus(sorted({pin for cell in cells for pin in cell.inputs}), seed)
    lines = preamble("driven-input power of the spl13hv logic cells at random inputs", "power_driven.sp",
                     f"Cell and driver supply power at fanout {DRIVEN_FANOUT}", [
        f"* Written by spl/power.py (seed {seed}); make power-bench rewrites it.",
        f"* Every input pin is driven by an {DRIVER} of its own from the complement of the",
        "* stimulus of power.sp, and the drivers draw from the supply source of their cell.",
        f"* Each output is loaded by {DRIVEN_FANOUT} {LOAD_CELL} inputs ({inverter:g} fF each) behind",
        f"* {WIRE_UM:g} um of Metal2 ({wire_ff():.4g} fF), as at fanout {DRIVEN_FANOUT} in power.sp.",
    ])
    lines += sources(levels, lambda pin: f"in_{pin.lower()}_n", invert=True)
    lines += ["", "* -------------------------------------------------------------- cells ---", ""]

    names = []
    for cell in cells:
        name = f"{cell.name}_fo{DRIVEN_FANOUT}".lower()
        names.append((f"{cell.name}_fo{DRIVEN_FANOUT}", name))
        nets = [f"{pin.lower()}_{name}" for pin in cell.inputs]
        lines += instance(cell, name, nets, DRIVEN_FANOUT, inverter)
        for pin, net in zip(cell.inputs, nets):
            lines.append(f"Xdrive_{pin.lower()}_{name} in_{pin.lower()}_n {net} vdd_{name} vss {DRIVER}")
        lines.append("")
    return "\n".join(lines + analysis(names))


# --------------------------------------------------------------- estimate ---
# Each driver adds the switching of the pin capacitance it drives and its own
# internal energy of every output edge, read at the bench's input slew.

def read(liberty=LIBERTY):
    try:
        return compare_read(liberty)
    except CompareError as error:
        raise PowerError(str(error)) from None


def driver_energy(library, load_ff, slew_ns=EDGE_NS * RAMP_SHARE):
    """Internal energy of one driver output edge, in fJ, by its direction."""
    try:
        scale = cap_scale(library)
        output = library.one("cell", DRIVER).one("pin", "Y")
        energy = {}
        for edge in ("rise", "fall"):
            table = output.one("internal_power").one(f"{edge}_power")
            value = interpolate(table_index(library, table, "index_1"), table_index(library, table, "index_2"),
                                table_values(table), slew_ns, load_ff / scale)
            energy[edge] = value * scale
        return energy
    except (LibertyError, CompareError, KeyError, IndexError, ValueError) as error:
        raise PowerError(f"no internal energy of {DRIVER}: {error}") from None


def input_pins(library, cell_name):
    try:
        cell = library.one("cell", cell_name)
    except LibertyError as error:
        raise PowerError(str(error)) from None
    pins = [pin.names[0] for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    if not pins:
        raise PowerError(f"{cell_name} has no input pin")
    return pins


def driver_uw(library, cell_name, levels, window_ns=WINDOW_NS):
    """Supply power of the driver of every input pin of a cell, in uW."""
    try:
        vdd = float(library.attributes["nom_voltage"])
    except (KeyError, ValueError):
        raise PowerError("the Liberty gives no nom_voltage") from None

    found = {}
    for pin in input_pins(library, cell_name):
        try:
            load = pin_capacitance(library, cell_name, pin)
        except (LibertyError, CompareError) as error:
            raise PowerError(str(error)) from None
        if pin not in levels:
            raise PowerError(f"no stimulus for {cell_name}/{pin}")
        energy = driver_energy(library, load)
        sequence = levels[pin]
        up = rises(sequence)
        down = toggles(sequence) - up
        switching = toggles(sequence) * 0.5 * load * vdd ** 2
        found[pin] = (switching + up * energy["rise"] + down * energy["fall"]) / window_ns
    return found


def estimate_uw(library, cell_name, ideal_uw, levels, window_ns=WINDOW_NS):
    return ideal_uw + sum(driver_uw(library, cell_name, levels, window_ns).values())


# ------------------------------------------------------------- comparison ---

def printed(text, name):
    """The one value that a bench printed as 'name = number'."""
    if re.search(r"^\s*Error\b|no simulations run|simulation interrupted", text, re.M | re.I):
        raise PowerError(f"ngspice reported an error before '{name}'")
    values = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.M)
    if len(values) != 1:
        raise PowerError(f"'{name} = number' printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise PowerError(f"'{name}' is not a number: {values[0].strip()!r}") from None
    if not math.isfinite(value):
        raise PowerError(f"'{name}' is not finite: {value}")
    return value


def within(figure, estimate, tolerance=TOLERANCE):
    if estimate <= 0:
        raise PowerError(f"estimate {estimate:g} uW is not positive")
    return abs(figure / estimate - 1) <= tolerance


def driven_rows(ideal_text, driven_text, library, cell_names, seed=SEED, tolerance=TOLERANCE):
    """Ideal, driven and estimated power of each cell at fanout 4, in uW."""
    rows = []
    for cell_name in cell_names:
        figure = f"{cell_name}_fo{DRIVEN_FANOUT}"
        ideal, driven = printed(ideal_text, figure), printed(driven_text, figure)
        levels = stimulus(input_pins(library, cell_name), seed)
        estimate = estimate_uw(library, cell_name, ideal, levels)
        rows.append({"cell": cell_name, "ideal": ideal, "driven": driven, "estimate": estimate,
                     "drivers": estimate - ideal, "within": within(driven, estimate, tolerance)})
    return rows


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a power testbench of the logic cells")
    parser.add_argument("--bench", choices=BENCHES, default="power")
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        cells = [cell_list.CELLS[name] for name in cell_list.LOGIC]
        write = deck if args.bench == "power" else driven_deck
        text = write(cells, inverter_ff(args.liberty))
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    fanouts = FANOUTS if args.bench == "power" else (DRIVEN_FANOUT,)
    print(f"power: wrote {out}, {len(cells)} cells at fanouts {', '.join(map(str, fanouts))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

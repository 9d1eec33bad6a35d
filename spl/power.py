# ------------------------------------------------------------------------------
# power.py    Power testbench of the logic cells
# ------------------------------------------------------------------------------

import argparse
import random
import sys
from pathlib import Path

from spl import cells as cell_list
from spl.characterise import WIRE_UM, wire_ff
from spl.liberty import LibertyError, read_liberty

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

def deck(cells, inverter, seed=SEED):
    """The testbench text: every cell at every fanout, one supply source each."""
    inputs = sorted({pin for cell in cells for pin in cell.inputs})
    levels = stimulus(inputs, seed)
    stop = CYCLES * PERIOD_NS

    lines = [
        "power of the spl13hv logic cells at random inputs",
        "* " + "-" * 78,
        "* power.sp    Cell supply power at activity 0.5, 100 MHz",
        "* " + "-" * 78,
        f"* Written by spl/power.py (seed {seed}); make power-bench rewrites it.",
        f"* Each output is loaded by 1, 4 or 10 {LOAD_CELL} inputs ({inverter:g} fF each, from",
        f"* the typical Liberty) behind {WIRE_UM:g} um of Metal2 ({wire_ff():.4g} fF). Inputs",
        f"* toggle with chance {ACTIVITY} at each {PERIOD_NS:g} ns cycle boundary, with {EDGE_NS:g} ns edges.",
        "",
        f".csparam supply = {{vdd}}",
        "VSS vss 0 0",
        "",
        "* ------------------------------------------------------------- inputs ---",
        "",
    ]
    for pin in inputs:
        lines.append(f"V{pin} in_{pin.lower()} 0 {pwl(levels[pin])}")
        lines.append(f"* {pin}: {toggles(levels[pin])} toggles in {CYCLES} cycles")
    lines += ["", "* -------------------------------------------------------------- cells ---", ""]

    names = []
    for cell in cells:
        for fanout in FANOUTS:
            name = f"{cell.name}_fo{fanout}".lower()
            names.append((cell.name, fanout, name))
            ports = [f"in_{pin.lower()}" for pin in cell.inputs]
            ports += [f"{pin.lower()}_{name}" for pin in cell.outputs]
            ports += [f"vdd_{name}", "vss"]
            lines.append(f"VDD_{name} vdd_{name} 0 {{vdd}}")
            lines.append(f"X{name} {' '.join(ports)} {cell.name}")
            for pin in cell.outputs:
                lines.append(f"C{pin.lower()}_{name} {pin.lower()}_{name} 0 {load_ff(fanout, inverter):.4g}f")
            lines.append("")

    lines += ["* ----------------------------------------------------------- analysis ---", "",
              ".control", "set num_threads=1", f"tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n"]
    for cell_name, fanout, name in names:
        lines.append(f"meas tran i_{name} avg i(vdd_{name}) from={START_NS:g}n to={stop:g}n")
        lines.append(f"let p_{name} = -i_{name} * supply * 1e6")
        lines.append(f"echo \"{cell_name}_fo{fanout} = $&p_{name}\"")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the power testbench of the logic cells")
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        cells = [cell_list.CELLS[name] for name in cell_list.LOGIC]
        text = deck(cells, inverter_ff(args.liberty))
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"power: wrote {out}, {len(cells)} cells at fanouts {', '.join(map(str, FANOUTS))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

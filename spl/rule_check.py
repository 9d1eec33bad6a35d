# ------------------------------------------------------------------------------
# rule_check.py    Schematic devices against the rule table
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from spl import rules
from spl.cells import CELLS

MODELS    = {rules.NMOS_MODEL: "nmos", rules.PMOS_MODEL: "pmos"}
TOLERANCE = 1e-6     # um
SCALE     = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class RuleError(Exception):
    pass


@dataclass
class Device:
    name:    str
    drain:   str
    gate:    str
    source:  str
    bulk:    str
    model:   str
    width:   float     # um, all fingers
    length:  float     # um
    fingers: int
    line:    int

    @property
    def kind(self):
        return MODELS.get(self.model)

    @property
    def channel(self):
        return (self.drain, self.source)

    @property
    def finger_width(self):
        return self.width / self.fingers


@dataclass
class Netlist:
    cell:    str
    ports:   list
    devices: list
    path:    Path


# ---------------------------------------------------------------- reading ---

def _length(text, name, line):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([unm]?)", text.strip().lower())
    if not match:
        raise RuleError(f"line {line}: {name}={text} is not a length")
    return float(match[1]) * SCALE[match[2]]


def _count(text, name, line):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise RuleError(f"line {line}: {name}={text} is not a whole count of at least 1")
    return int(text)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    cell, ports, devices, closed = None, [], [], False
    for number, text in lines:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None or len(words) < 2:
                raise RuleError(f"{path}: line {number}: a second or empty .subckt")
            cell, ports = words[1], words[2:]
        elif head == ".ends":
            if cell is None or closed:
                raise RuleError(f"{path}: line {number}: .ends without .subckt")
            closed = True
        elif head.startswith("x") and cell is not None and not closed:
            devices.append(read_device(words, number, path))
        else:
            raise RuleError(f"{path}: line {number} not understood: {text.strip()}")

    if cell is None or not closed:
        raise RuleError(f"{path}: no complete .subckt")
    return Netlist(cell, ports, devices, path)


def read_device(words, number, path):
    """A device of one X line, from its nodes, model and w, l and ng."""
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5:
        raise RuleError(f"{path}: line {number}: {words[0]} has {len(nodes) - 1} nodes, not 4")
    for key in ("w", "l"):
        if key not in parameters:
            raise RuleError(f"{path}: line {number}: {words[0]} has no {key}")
    try:
        return Device(name=words[0], drain=nodes[0], gate=nodes[1], source=nodes[2], bulk=nodes[3],
                      model=nodes[4],
                      width=_length(parameters["w"], "w", number),
                      length=_length(parameters["l"], "l", number),
                      fingers=_count(parameters.get("ng", "1"), "ng", number),
                      line=number)
    except RuleError as error:
        raise RuleError(f"{path}: {error}") from None


# -------------------------------------------------------------- structure ---

def inverters(devices, supplies):
    """(input, output) of every NMOS and PMOS pair sharing gate and drain."""
    pairs = set()
    for nmos in (device for device in devices if device.kind == "nmos"):
        for pmos in (device for device in devices if device.kind == "pmos"):
            if pmos.gate == nmos.gate:
                for node in set(nmos.channel) & set(pmos.channel) - set(supplies):
                    pairs.add((nmos.gate, node))
    return pairs


def pass_nodes(devices, supplies):
    """Gate nodes reached by NMOS channels and by no PMOS but keepers."""
    gates = {device.gate for device in devices}
    found = {}
    for node in gates - set(supplies):
        nmos = [device for device in devices if device.kind == "nmos" and node in device.channel]
        pmos = [device for device in devices if device.kind == "pmos" and node in device.channel]
        if nmos and all(is_keeper(device, node, devices, supplies) for device in pmos):
            found[node] = pmos
    return found


def is_keeper(device, node, devices, supplies):
    if device.kind != "pmos" or node not in device.channel:
        return False
    other = device.source if device.drain == node else device.drain
    return other in supplies and other != "VSS" and (node, device.gate) in inverters(devices, supplies)


def pass_devices(devices, supplies):
    """NMOS channels from each pass node up to a supply or an inverter output."""
    driven = {output for _, output in inverters(devices, supplies)} | set(supplies)
    found, todo = set(), list(pass_nodes(devices, supplies))
    seen = set(todo)
    while todo:
        node = todo.pop()
        for device in devices:
            if device.kind != "nmos" or node not in device.channel or device.name in found:
                continue
            found.add(device.name)
            other = device.source if device.drain == node else device.drain
            if other not in driven and other not in seen:
                seen.add(other)
                todo.append(other)
    return found


def restoring_stage(devices, supplies):
    """Pass device, restoring inverter NMOS and PMOS, and keeper of a cell
    with one pass node, such as INV_RA_X1."""
    nodes = pass_nodes(devices, supplies)
    passing = [device for device in devices if device.name in pass_devices(devices, supplies)]
    if len(nodes) != 1 or not passing:
        raise RuleError(f"{len(nodes)} pass nodes and {len(passing)} pass devices, not one node and its devices")
    node = next(iter(nodes))
    keepers = nodes[node]
    stage = [device for device in devices if device.gate == node and device not in keepers]
    nmos = [device for device in stage if device.kind == "nmos"]
    pmos = [device for device in stage if device.kind == "pmos"]
    if len(keepers) != 1 or len(nmos) != 1 or len(pmos) != 1:
        raise RuleError(f"the pass node {node} has {len(keepers)} keepers and {len(nmos)} NMOS and "
                        f"{len(pmos)} PMOS gates, not one restoring inverter and its keeper")
    return {"pass": passing[0], "n": nmos[0], "p": pmos[0], "keeper": keepers[0]}


# ------------------------------------------------------------------ rules ---

def _is(value, target):
    return abs(value - target) < TOLERANCE


def _on_step(value, step):
    return abs(value / step - round(value / step)) * step < TOLERANCE


def check(netlist):
    """Faults of one netlist, as (device, reason)."""
    if netlist.cell not in CELLS:
        return [("-", f"cell {netlist.cell} is not in spl/cells.py")]
    cell = CELLS[netlist.cell]
    faults = []
    if cell.kind == "logic" and not netlist.devices:
        faults.append(("-", "a logic cell with no devices"))
    missing = [pin for pin in (*cell.inputs, *cell.outputs, *cell.supplies) if pin not in netlist.ports]
    if missing:
        faults.append(("-", f"ports {' '.join(missing)} missing from .subckt"))

    unknown = [device for device in netlist.devices if device.kind is None]
    for device in unknown:
        faults.append((device.name, f"model {device.model} is neither {rules.NMOS_MODEL} nor {rules.PMOS_MODEL}"))
    devices = [device for device in netlist.devices if device.kind]

    keepers = pass_nodes(devices, cell.supplies)
    for node, found in keepers.items():
        if len(found) != 1:
            faults.append((node, f"pass node has {len(found)} keepers, needs 1"))
    keeper_names = {device.name for found in keepers.values() for device in found}
    passing = pass_devices(devices, cell.supplies)

    for device in devices:
        faults += [(device.name, reason) for reason in _device_faults(device, device.name in keeper_names,
                                                                      device.name in passing)]
    return faults


def _device_faults(device, keeper, passing):
    width = device.finger_width
    reasons = []
    if not _on_step(width, rules.WIDTH_STEP):
        reasons.append(f"finger width {width:.4f} um is off the {rules.WIDTH_STEP} um step")
    if width < rules.WIDTH_MIN - TOLERANCE:
        reasons.append(f"finger width {width:.4f} um is under {rules.WIDTH_MIN} um")
    widest = rules.NMOS_W_MAX if device.kind == "nmos" else rules.PMOS_W_MAX
    if width > widest + TOLERANCE:
        reasons.append(f"finger width {width:.4f} um is over {widest} um")

    if keeper:
        if not _is(width, rules.KEEPER_W):
            reasons.append(f"keeper width {width:.4f} um is not {rules.KEEPER_W} um")
        if not rules.KEEPER_L_MIN - TOLERANCE <= device.length <= rules.KEEPER_L_MAX + TOLERANCE:
            reasons.append(f"keeper length {device.length:.4f} um is outside "
                           f"{rules.KEEPER_L_MIN} to {rules.KEEPER_L_MAX} um")
    else:
        length = rules.NMOS_L if device.kind == "nmos" else rules.PMOS_L
        if not _is(device.length, length):
            reasons.append(f"length {device.length:.4f} um is not {length} um")

    if passing and not rules.PASS_W_MIN - TOLERANCE <= width <= rules.PASS_W_MAX + TOLERANCE:
        reasons.append(f"pass width {width:.4f} um is outside {rules.PASS_W_MIN} to {rules.PASS_W_MAX} um")
    return reasons


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check schematic devices against spl/rules.py")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)

    faults, devices, errors = 0, 0, 0
    for path in args.netlists:
        try:
            netlist = read_netlist(path)
        except RuleError as error:
            print(f"rules: {error}")
            errors += 1
            continue
        devices += len(netlist.devices)
        for name, reason in check(netlist):
            print(f"{netlist.cell} {name} {reason}")
            faults += 1

    print(f"rules: {devices} devices in {len(args.netlists)} netlists, {faults} faults, "
          f"{errors} unreadable")
    return 1 if faults or errors else 0


if __name__ == "__main__":
    sys.exit(main())

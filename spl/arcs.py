# ------------------------------------------------------------------------------
# arcs.py    Timing arcs and side states of a cell function
# ------------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field

from spl.functions import evaluate, parse_function, when_text


class ArcError(Exception):
    pass


def states(pins):
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def sense(tree, pin, side):
    low = evaluate(tree, {**side, pin: 0})
    high = evaluate(tree, {**side, pin: 1})
    if low == high:
        return None
    return "positive_unate" if high > low else "negative_unate"


def condition(tree, pin, side_pins, state):
    """Widest cube of side pins around STATE with the same sense everywhere.

    Pins are dropped in order while every state the cube covers keeps the
    arc's sense, so the states inside one cube share a `when`.
    """
    wanted = sense(tree, pin, state)
    cube = dict(state)
    for side_pin in side_pins:
        trial = {name: level for name, level in cube.items() if name != side_pin}
        free = [name for name in side_pins if name not in trial]
        if all(sense(tree, pin, {**trial, **other}) == wanted for other in states(free)):
            cube = trial
    return cube


@dataclass
class Arc:
    output:  str
    input:   str
    when:    str
    sense:   str
    members: list = field(default_factory=list)   # side states, each a dict


def plan_arcs(cell):
    arcs = []
    for output, function in cell.outputs.items():
        tree = parse_function(function)
        for pin in cell.inputs:
            side_pins = [name for name in cell.inputs if name != pin]
            groups = {}
            for state in states(side_pins):
                arc_sense = sense(tree, pin, state)
                if arc_sense is None:
                    continue
                cube = condition(tree, pin, side_pins, state)
                key = when_text(cube)
                if key not in groups:
                    groups[key] = Arc(output, pin, key, arc_sense)
                groups[key].members.append(state)
            arcs += groups.values()
    return arcs


def output_edges(cell, pin, side):
    """For each input edge (1 rise, 2 fall), the outputs that switch and how."""
    edges = {1: {}, 2: {}}
    for output, function in cell.outputs.items():
        tree = parse_function(function)
        low, high = evaluate(tree, {**side, pin: 0}), evaluate(tree, {**side, pin: 1})
        if low != high:
            edges[1][output] = "rise" if high > low else "fall"
            edges[2][output] = "fall" if high > low else "rise"
    return edges


def slowest(delays):
    """Key of the largest delay; the first one wins a tie."""
    if not delays:
        raise ArcError("no delay to choose from")
    best = None
    for key, value in delays.items():
        if value is None or math.isnan(value):
            raise ArcError(f"delay of {key} is missing")
        if best is None or value > delays[best]:
            best = key
    return best

# ------------------------------------------------------------------------------
# test_template.py    Template numbers against their table and rules
# ------------------------------------------------------------------------------

import ast
import importlib.util
import json
import os
import re
import types
from pathlib import Path

import pytest

from spl import rules, template

ROOT      = Path(__file__).resolve().parents[1]
DOC       = ROOT / "doc" / "template.rst"
SOURCE    = ROOT / "spl" / "template.py"
KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DECK      = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
KIT_LEF   = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
FLOW_LEF  = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"

SECTION   = "1. Template"
HEADER    = ["item", "value", "unit", "set by"]
TOLERANCE = 1e-6


# ------------------------------------------------------------ table rows ---

ROWS = {
    "cell height":                  (["HEIGHT"],                     "um"),
    "track count":                  (["TRACKS"],                     ""),
    "track pitch":                  (["TRACK"],                      "um"),
    "Metal3 track offset":          (["M3_OFFSET"],                  "um"),
    "site width":                   (["SITE"],                       "um"),
    "manufacturing grid":           (["GRID"],                       "um"),
    "VDD and VSS rail width":       (["RAIL"],                       "um"),
    "Metal1 wiring tracks":         (["WIRE_FIRST", "WIRE_LAST"],    "track"),
    "Metal2 pin track offset":      (["PIN_OFFSET"],                 "um"),
    "Metal2 pin track pitch":       (["SITE"],                       "um"),
    "signal pin width":             (["PIN_WIDTH"],                  "um"),
    "Via2 pad on Metal2":           (["VIA2_PAD"],                   "um"),
    "access points of a pin":       (["PIN_MIN_ACCESS"],             ""),
    "signal pin length, least":     (["PIN_MIN_LENGTH"],             "um"),
    "VDDL pin tracks":              (["VDDL_FIRST", "VDDL_LAST"],    "track"),
    "NMOS Activ bottom":            (["NMOS_BOTTOM"],                "um"),
    "NMOS Activ top":               (["NMOS_TOP"],                   "um"),
    "NWell bottom":                 (["NWELL_BOTTOM"],               "um"),
    "PMOS Activ bottom":            (["PMOS_BOTTOM"],                "um"),
    "PMOS Activ top":               (["PMOS_TOP"],                   "um"),
    "NWell top":                    (["NWELL_TOP"],                  "um"),
    "pSD bottom":                   (["PSD_BOTTOM"],                 "um"),
    "pSD top":                      (["PSD_TOP"],                    "um"),
    "device Activ to a cell side":  (["ACTIV_SIDE"],                 "um"),
    "TAP pitch, most":              (["TAP_PITCH_MAX"],              "um"),
    "latch-up distance":            (["LATCHUP"],                    "um"),
}

# template names that are not numbers
EXEMPT = {
    "LIBRARY":   "library name, a string in every view",
    "SITE_NAME": "site name, a string in the LEF and the block",
}


# ------------------------------------------------------------- relations ---
# Each relation reads template names and rule values of spl/rules.py. An
# inequality marks a number chosen with room to its rule.

RELATIONS = [
    # grid and tracks
    "TRACK == METAL1_PITCH",
    "TRACK == METAL3_PITCH",
    "M3_OFFSET == METAL3_OFFSET",
    "SITE == METAL2_PITCH",
    "GRID == MANUFACTURING_GRID",
    "HEIGHT == TRACKS * TRACK",
    "PIN_OFFSET == SITE / 2",

    # wiring tracks, the lowest that keeps a minimum wire M1.b off the rail
    "WIRE_FIRST * TRACK - M1_A / 2 >= RAIL / 2 + M1_B",
    "(WIRE_FIRST - 1) * TRACK - M1_A / 2 < RAIL / 2 + M1_B",
    "WIRE_LAST == TRACKS - WIRE_FIRST",

    # pins
    "PIN_WIDTH == METAL2_WIDTH",
    "VIA2_PAD == V2_A + 2 * V2_C1",
    "PIN_MIN_LENGTH == PIN_MIN_ACCESS * TRACK + VIA2_PAD",
    "VDDL_FIRST == WIRE_FIRST - 1",
    "VDDL_LAST == WIRE_LAST + 1",

    # bands
    "NMOS_BOTTOM == RAIL / 2 + M1_B",
    "NMOS_TOP - NMOS_BOTTOM == NMOS_W_MAX",
    "NWELL_BOTTOM == NMOS_TOP + NW_D1",
    "PMOS_BOTTOM == NWELL_BOTTOM + NW_C1",
    "PMOS_TOP == PSD_TOP - PSD_I1",
    "PMOS_TOP - PMOS_BOTTOM == PMOS_W_MAX",
    "PSD_BOTTOM == NWELL_BOTTOM",
    "PSD_TOP == HEIGHT",
    "ACTIV_SIDE == TGO_A / 2",

    # M1.b to the VDD rail gives the same 3.80 um as pSD.i1 today, so a
    # narrower rail leaves pSD.i1 setting the PMOS top.
    "PMOS_TOP <= HEIGHT - RAIL / 2 - M1_B",

    # The NWell reaches 0.31 um past the top edge, where NW.c1 needs 0.22 um.
    "NWELL_TOP >= PMOS_TOP + NW_C1",

    # pSD on the NWell edge keeps 0.62 um to the NMOS and 0.62 um over the PMOS
    "PSD_BOTTOM >= NMOS_TOP + PSD_J1",
    "PSD_BOTTOM <= PMOS_BOTTOM - PSD_I1",

    # abutted Activ 0.27 um apart, Act.b asks 0.21 um
    "2 * ACTIV_SIDE >= ACT_B",

    # taps
    "LATCHUP == LU_A",
    "LATCHUP == LU_B",
    "TAP_PITCH_MAX <= 2 * LATCHUP",
]

# edges that must fall on the grid besides the lengths of the table
GRID_EDGES = ["RAIL / 2", "PIN_WIDTH / 2"]


# ------------------------------------------------------------ kit values ---
# The deck keeps one set of values for Via2 to Via4 (Vn).

KIT_DECK = {
    "TGO_A":              "TGO_a",
    "TGO_C":              "TGO_c",
    "NW_C1":              "NW_c1",
    "NW_D1":              "NW_d1",
    "NW_E1":              "NW_e1",
    "PSD_I1":             "pSD_i1",
    "PSD_J1":             "pSD_j1",
    "ACT_B":              "Act_b",
    "M1_A":               "M1_a",
    "M1_B":               "M1_b",
    "V2_A":               "Vn_a",
    "V2_C1":              "Vn_c1",
    "LU_A":               "LU_a",
    "LU_B":               "LU_b",
    "MANUFACTURING_GRID": "grid",
}

KIT_LEF_VALUES = {
    "MANUFACTURING_GRID": (None,     "MANUFACTURINGGRID"),
    "M1_A":               ("Metal1", "WIDTH"),
    "METAL1_PITCH":       ("Metal1", "PITCH"),
    "METAL2_PITCH":       ("Metal2", "PITCH"),
    "METAL2_WIDTH":       ("Metal2", "WIDTH"),
    "METAL3_PITCH":       ("Metal3", "PITCH"),
    "METAL3_OFFSET":      ("Metal3", "OFFSET"),
    "V2_A":               ("Via2",   "WIDTH"),
}

# rule values of the project's own sizing, not read from the kit
PROJECT_RULES = {
    "NMOS_W_MAX": "widest NMOS finger, the height of the NMOS band",
    "PMOS_W_MAX": "widest PMOS finger, the height of the PMOS band",
}


# --------------------------------------------------------------- readers ---

class TableError(Exception):
    pass


BORDER    = re.compile(r"^=+( +=+)+\s*$")
UNDERLINE = re.compile(r"^=+\s*$")
NUMBER    = r"-?\d+(?:\.\d+)?"
VALUE     = re.compile(rf"^({NUMBER})(?: to ({NUMBER}))?$")


def section_lines(text, title):
    lines = text.splitlines()
    for index in range(len(lines) - 1):
        if lines[index].strip() == title and UNDERLINE.match(lines[index + 1]):
            body = lines[index + 2:]
            break
    else:
        raise TableError(f"no section '{title}'")
    for index in range(1, len(body)):
        if UNDERLINE.match(body[index]) and body[index - 1].strip():
            return body[:index - 1]
    return body


def cells(line, spans):
    values = []
    for index, (start, end) in enumerate(spans):
        if index == len(spans) - 1:
            values.append(line[start:].strip())
            break
        following = spans[index + 1][0]
        if line[end:following].strip():
            raise TableError(f"text across a column edge: '{line.strip()}'")
        values.append(line[start:end].strip())
    return values


def read_table(text):
    """Rows of the one table of section 1, continuation lines joined."""
    lines = section_lines(text, SECTION)
    borders = [index for index, line in enumerate(lines) if BORDER.match(line)]
    if not borders:
        raise TableError(f"section '{SECTION}' holds no table")
    if len(borders) != 3:
        raise TableError(f"section '{SECTION}' has {len(borders)} table borders, one table has 3")

    top, middle, bottom = borders
    if middle != top + 2 or any(lines[index].rstrip() != lines[top].rstrip() for index in borders):
        raise TableError("table borders do not match a one-line header")
    spans = [match.span() for match in re.finditer(r"=+", lines[top])]
    header = cells(lines[top + 1], spans)
    if header != HEADER:
        raise TableError(f"table header {header}, expected {HEADER}")

    rows = []
    for line in lines[middle + 1:bottom]:
        if not line.strip():
            continue
        values = cells(line, spans)
        if values[0]:
            rows.append(values)
        elif rows:
            rows[-1] = [" ".join(part for part in pair if part) for pair in zip(rows[-1], values)]
        else:
            raise TableError(f"continuation before the first row: '{line.strip()}'")
    if not rows:
        raise TableError("table holds no rows")
    return [dict(zip(HEADER, row)) for row in rows]


def figures(value):
    match = VALUE.match(value)
    if not match:
        return None
    return [float(group) for group in match.groups() if group is not None]


def deck_rules(path):
    return json.loads(Path(path).read_text())["drc_rules"]


def lef_values(text):
    """PITCH, OFFSET and WIDTH of every LAYER, and the manufacturing grid."""
    text = re.sub(r"#.*", "", text)
    values = {}
    grid = re.findall(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", text, re.M)
    if len(grid) > 1:
        raise ValueError("MANUFACTURINGGRID given twice")
    if grid:
        values[(None, "MANUFACTURINGGRID")] = float(grid[0])
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        layer, body = match.groups()
        for statement in body.split(";"):
            words = statement.split()
            if words and words[0] in ("PITCH", "OFFSET", "WIDTH"):
                if len(words) != 2:
                    raise ValueError(f"{layer}: cannot read '{' '.join(words)}'")
                if (layer, words[0]) in values:
                    raise ValueError(f"{layer}: {words[0]} given twice")
                values[(layer, words[0])] = float(words[1])
    return values


# ---------------------------------------------------------------- checks ---

def near(first, second):
    return abs(first - second) <= TOLERANCE


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def constants(module):
    return {name for name, value in vars(module).items()
            if not name.startswith("_") and not callable(value) and not isinstance(value, types.ModuleType)}


def numbers(module):
    return {name: value for name, value in vars(module).items()
            if not name.startswith("_") and is_number(value)}


def table_faults(rows, module):
    faults, covered, seen = [], set(), set()
    for row in rows:
        item = row["item"]
        if item in seen:
            faults.append(f"{item}: row given twice")
            continue
        seen.add(item)
        if item not in ROWS:
            faults.append(f"{item}: row maps to no template number")
            continue

        names, unit = ROWS[item]
        covered.update(names)
        if row["unit"] != unit:
            faults.append(f"{item}: unit '{row['unit']}', expected '{unit}'")
        found = figures(row["value"])
        if found is None or len(found) != len(names):
            faults.append(f"{item}: value '{row['value']}' is not {len(names)} figure(s)")
            continue

        for name, figure in zip(names, found):
            value = vars(module).get(name)
            if not is_number(value):
                faults.append(f"{name}: {value!r} in the template is not a number")
            elif not near(value, figure):
                faults.append(f"{name}: table {figure:g}, template {value:g}")

    for item in ROWS:
        if item not in seen:
            faults.append(f"{item}: row missing from the table")
    for name in sorted(constants(module) - covered - EXEMPT.keys()):
        faults.append(f"{name}: template number not in the table")
    return faults


def split(relation):
    for operator in (" == ", " >= ", " <= ", " < "):
        if operator in relation:
            left, right = relation.split(operator)
            return left, operator.strip(), right
    raise ValueError(f"no operator in '{relation}'")


def names_in(expression):
    return {node.id for node in ast.walk(ast.parse(expression, mode="eval")) if isinstance(node, ast.Name)}


def evaluate(expression, space):
    missing = names_in(expression) - space.keys()
    if missing:
        raise NameError(f"{', '.join(sorted(missing))} not found")
    return eval(expression, {"__builtins__": {}}, space)


def holds(left, operator, right):
    if operator == "==":
        return near(left, right)
    if operator == ">=":
        return left >= right - TOLERANCE
    if operator == "<=":
        return left <= right + TOLERANCE
    return left < right - TOLERANCE


def grid_expressions():
    found = list(GRID_EDGES)
    for names, unit in ROWS.values():
        found += [name for name in names if unit == "um" and name not in found]
    return found


def rule_faults(module, rule_values=None):
    """Relations and grid edges that the template numbers break, each as 'relation: figures'."""
    rule_values = numbers(rules) if rule_values is None else rule_values
    template_values = numbers(module)
    faults = [f"{name}: in spl/rules.py and spl/template.py" for name in sorted(rule_values.keys() & template_values.keys())]
    space = {**rule_values, **template_values}

    for relation in RELATIONS:
        left, operator, right = split(relation)
        try:
            first, second = evaluate(left, space), evaluate(right, space)
        except NameError as error:
            faults.append(f"{relation}: {error}")
            continue
        if not holds(first, operator, second):
            faults.append(f"{relation}: {first:g} against {second:g}")

    grid = rule_values["MANUFACTURING_GRID"]
    for expression in grid_expressions():
        try:
            value = evaluate(expression, space)
        except NameError as error:
            faults.append(f"{expression} on grid: {error}")
            continue
        if abs(value / grid - round(value / grid)) * grid > TOLERANCE:
            faults.append(f"{expression} on grid: {value:g} is off the {grid:g} um grid")
    return faults


def kit_faults(rule_values, deck, lef):
    faults = []
    for name, key in KIT_DECK.items():
        if key not in deck:
            faults.append(f"{name}: no {key} in the DRC deck")
        elif not is_number(deck[key]):
            faults.append(f"{name}: {key} is {deck[key]!r} in the DRC deck")
        elif not near(rule_values[name], deck[key]):
            faults.append(f"{name}: {rule_values[name]:g}, DRC deck {key} {deck[key]:g}")
    for name, (layer, keyword) in KIT_LEF_VALUES.items():
        where = f"{layer} {keyword}" if layer else keyword
        if (layer, keyword) not in lef:
            faults.append(f"{name}: no {where} in the LEF")
        elif not near(rule_values[name], lef[(layer, keyword)]):
            faults.append(f"{name}: {rule_values[name]:g}, LEF {where} {lef[(layer, keyword)]:g}")
    return faults


def subjects(faults):
    return {fault.split(": ")[0] for fault in faults}


def patched(tmp_path, old, new):
    """spl/template.py loaded from a copy with one text substitution."""
    source = SOURCE.read_text()
    assert source.count(old) == 1, f"'{old}' is in spl/template.py {source.count(old)} times"
    path = tmp_path / "template.py"
    path.write_text(source.replace(old, new))
    spec = importlib.util.spec_from_file_location("template_copy", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def doc_with(old, new):
    text = DOC.read_text()
    assert text.count(old) == 1, f"'{old}' is in doc/template.rst {text.count(old)} times"
    return text.replace(old, new)


# --------------------------------------------------------------- product ---

def test_table_matches_template():
    rows = read_table(DOC.read_text())
    assert len(rows) == len(ROWS)
    assert table_faults(rows, template) == []


def test_numbers_follow_their_rules():
    assert rule_faults(template) == []


def test_rules_match_kit_deck_and_lef():
    lef = lef_values(KIT_LEF.read_text())
    assert kit_faults(numbers(rules), deck_rules(DECK), lef) == []


def test_rules_match_flow_lef():
    lef = lef_values(FLOW_LEF.read_text())
    assert kit_faults(numbers(rules), deck_rules(DECK), lef) == []


def test_relations_read_only_held_rules():
    held = KIT_DECK.keys() | KIT_LEF_VALUES.keys() | PROJECT_RULES.keys()
    template_names = numbers(template).keys()
    used = set()
    for expression in RELATIONS + GRID_EDGES:
        used |= names_in(expression)
    assert sorted(used - template_names - held) == []
    assert sorted(PROJECT_RULES.keys() - numbers(rules).keys()) == []


# ---------------------------------------------------------- fault copies ---

def test_narrowed_rail_fails(tmp_path):
    module = patched(tmp_path, "RAIL       = 0.44", "RAIL       = 0.36")
    assert table_faults(read_table(DOC.read_text()), module) == ["RAIL: table 0.44, template 0.36"]
    assert subjects(rule_faults(module)) == {"NMOS_BOTTOM == RAIL / 2 + M1_B"}


@pytest.mark.parametrize("new", ["0.405", "0.395"])
def test_nmos_bottom_one_grid_step_off_fails(tmp_path, new):
    module = patched(tmp_path, "NMOS_BOTTOM   = 0.40", f"NMOS_BOTTOM   = {new}")
    assert table_faults(read_table(DOC.read_text()), module) == [f"NMOS_BOTTOM: table 0.4, template {new}"]
    assert subjects(rule_faults(module)) == {"NMOS_BOTTOM == RAIL / 2 + M1_B",
                                             "NMOS_TOP - NMOS_BOTTOM == NMOS_W_MAX"}


@pytest.mark.parametrize("old, new, relations", [
    ("VIA2_PAD       = 0.29", "VIA2_PAD       = 0.295", {"VIA2_PAD == V2_A + 2 * V2_C1"}),
    ("NWELL_BOTTOM  = 1.82", "NWELL_BOTTOM  = 1.825", {"NWELL_BOTTOM == NMOS_TOP + NW_D1",
                                                      "PMOS_BOTTOM == NWELL_BOTTOM + NW_C1"}),
    ("PMOS_BOTTOM   = 2.44", "PMOS_BOTTOM   = 2.435", {"PMOS_BOTTOM == NWELL_BOTTOM + NW_C1",
                                                      "PMOS_TOP - PMOS_BOTTOM == PMOS_W_MAX"}),
    ("ACTIV_SIDE    = 0.135", "ACTIV_SIDE    = 0.14", {"ACTIV_SIDE == TGO_A / 2"}),
])
def test_derived_number_one_grid_step_off_fails(tmp_path, old, new, relations):
    module = patched(tmp_path, old, new)
    assert subjects(rule_faults(module)) == relations


# ---------------------------------------------------------------- limits ---
# Each inequality at its limit, and one grid step (or one track) past it.

LIMITS = [
    ("NWELL_TOP >= PMOS_TOP + NW_C1",
     "NWELL_TOP     = HEIGHT + 0.31", "NWELL_TOP     = HEIGHT + 0.22", "NWELL_TOP     = HEIGHT + 0.215"),
    ("PMOS_TOP <= HEIGHT - RAIL / 2 - M1_B",
     "PMOS_TOP      = HEIGHT - 0.40", "PMOS_TOP      = HEIGHT - 0.40", "PMOS_TOP      = HEIGHT - 0.395"),
    ("PSD_BOTTOM >= NMOS_TOP + PSD_J1",
     "PSD_BOTTOM    = NWELL_BOTTOM", "PSD_BOTTOM    = 1.60", "PSD_BOTTOM    = 1.595"),
    ("PSD_BOTTOM <= PMOS_BOTTOM - PSD_I1",
     "PSD_BOTTOM    = NWELL_BOTTOM", "PSD_BOTTOM    = 2.04", "PSD_BOTTOM    = 2.045"),
    ("2 * ACTIV_SIDE >= ACT_B",
     "ACTIV_SIDE    = 0.135", "ACTIV_SIDE    = 0.105", "ACTIV_SIDE    = 0.10"),
    ("TAP_PITCH_MAX <= 2 * LATCHUP",
     "TAP_PITCH_MAX = 30.0", "TAP_PITCH_MAX = 40.0", "TAP_PITCH_MAX = 40.005"),
    ("WIRE_FIRST * TRACK - M1_A / 2 >= RAIL / 2 + M1_B",
     "WIRE_FIRST = 2", "WIRE_FIRST = 2", "WIRE_FIRST = 1"),
    ("(WIRE_FIRST - 1) * TRACK - M1_A / 2 < RAIL / 2 + M1_B",
     "WIRE_FIRST = 2", "WIRE_FIRST = 2", "WIRE_FIRST = 3"),
]


@pytest.mark.parametrize("relation, old, limit, past", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_limit_holds_and_one_step_past_fails(tmp_path, relation, old, limit, past):
    assert relation in RELATIONS
    (tmp_path / "limit").mkdir()
    (tmp_path / "past").mkdir()
    assert relation not in subjects(rule_faults(patched(tmp_path / "limit", old, limit)))
    assert relation in subjects(rule_faults(patched(tmp_path / "past", old, past)))


def test_every_inequality_has_a_limit_case():
    inequalities = {relation for relation in RELATIONS if split(relation)[1] != "=="}
    assert inequalities == {limit[0] for limit in LIMITS}


@pytest.mark.parametrize("old, new, expression", [
    ("NWELL_TOP     = HEIGHT + 0.31", "NWELL_TOP     = HEIGHT + 0.312", "NWELL_TOP on grid"),
    ("RAIL       = 0.44", "RAIL       = 0.445", "RAIL / 2 on grid"),
])
def test_edge_off_grid_fails(tmp_path, old, new, expression):
    assert expression in subjects(rule_faults(patched(tmp_path, old, new)))


def test_rule_missing_from_rules_fails():
    values = numbers(rules)
    del values["NW_D1"]
    assert rule_faults(template, values) == ["NWELL_BOTTOM == NMOS_TOP + NW_D1: NW_D1 not found"]


# ----------------------------------------------------------------- table ---

def test_garbled_value_fails():
    text = doc_with("NMOS Activ bottom               0.40 ", "NMOS Activ bottom               0.4O ")
    assert table_faults(read_table(text), template) == ["NMOS Activ bottom: value '0.4O' is not 1 figure(s)"]


def test_half_pair_fails():
    text = doc_with("2 to 8      track", "2           track")
    assert table_faults(read_table(text), template) == ["Metal1 wiring tracks: value '2' is not 2 figure(s)"]


def test_wrong_unit_fails():
    text = doc_with("0.44        um ", "0.44        nm ")
    assert table_faults(read_table(text), template) == ["VDD and VSS rail width: unit 'nm', expected 'um'"]


def test_unmapped_row_fails():
    row = "cell width                      0.48        um     whole sites\n"
    text = doc_with("track count                     10", row + "track count                     10")
    assert table_faults(read_table(text), template) == ["cell width: row maps to no template number"]


def test_missing_row_fails():
    text = doc_with("latch-up distance               20          um     LU.a and LU.b\n", "")
    assert table_faults(read_table(text), template) == ["latch-up distance: row missing from the table",
                                                        "LATCHUP: template number not in the table"]


def test_repeated_row_fails():
    row = "latch-up distance               20          um     LU.a and LU.b\n"
    text = doc_with(row, row + row)
    assert table_faults(read_table(text), template) == ["latch-up distance: row given twice"]


def test_template_number_left_out_fails(tmp_path):
    module = patched(tmp_path, "LATCHUP       = 20.0", "LATCHUP       = 20.0\nGUARD_RING    = 0.50")
    assert table_faults(read_table(DOC.read_text()), module) == ["GUARD_RING: template number not in the table"]


def test_template_string_for_number_fails(tmp_path):
    module = patched(tmp_path, "RAIL       = 0.44", "RAIL       = '0.44'")
    assert table_faults(read_table(DOC.read_text()), module) == ["RAIL: '0.44' in the template is not a number"]


def test_missing_table_fails():
    lines = DOC.read_text().splitlines(keepends=True)
    borders = [index for index, line in enumerate(lines) if BORDER.match(line)]
    text = "".join(lines[:borders[0]] + lines[borders[2] + 1:])
    with pytest.raises(TableError, match="holds no table"):
        read_table(text)


def test_missing_section_fails():
    text = doc_with("1. Template\n===========\n", "1. Rows\n=======\n")
    with pytest.raises(TableError, match="no section"):
        read_table(text)


def test_changed_header_fails():
    text = doc_with("item                            value       unit   set by",
                    "item                            figure      unit   set by")
    with pytest.raises(TableError, match="table header"):
        read_table(text)


def test_text_across_column_edge_fails():
    text = doc_with("VDD and VSS rail width          0.44", "VDD and VSS rail widths and   0.44")
    with pytest.raises(TableError, match="column edge"):
        read_table(text)


# ------------------------------------------------------------------- kit ---

def test_rule_missing_from_deck_fails():
    deck = deck_rules(DECK)
    del deck["M1_b"]
    assert kit_faults(numbers(rules), deck, lef_values(KIT_LEF.read_text())) == ["M1_B: no M1_b in the DRC deck"]


@pytest.mark.parametrize("value, fault", [
    (0.17,    "M1_B: 0.18, DRC deck M1_b 0.17"),
    (0.185,   "M1_B: 0.18, DRC deck M1_b 0.185"),
    ("0.18u", "M1_B: M1_b is '0.18u' in the DRC deck"),
])
def test_deck_value_off_fails(value, fault):
    deck = deck_rules(DECK)
    deck["M1_b"] = value
    assert kit_faults(numbers(rules), deck, lef_values(KIT_LEF.read_text())) == [fault]


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck_rules(tmp_path / "absent.json")


def test_lef_without_metal2_fails():
    text = KIT_LEF.read_text().replace("LAYER Metal2\n", "LAYER Metal2x\n").replace("END Metal2\n", "END Metal2x\n")
    assert kit_faults(numbers(rules), deck_rules(DECK), lef_values(text)) == [
        "METAL2_PITCH: no Metal2 PITCH in the LEF", "METAL2_WIDTH: no Metal2 WIDTH in the LEF"]


def test_garbled_lef_pitch_fails():
    text = KIT_LEF.read_text()
    assert "PITCH\t\t0.48 ;" in text
    with pytest.raises(ValueError):
        lef_values(text.replace("PITCH\t\t0.48 ;", "PITCH\t\t0.4B ;", 1))


def test_lef_pitch_off_fails():
    text = KIT_LEF.read_text().replace("PITCH\t\t0.48 ;", "PITCH\t\t0.485 ;", 1)
    assert kit_faults(numbers(rules), deck_rules(DECK), lef_values(text)) == [
        "METAL2_PITCH: 0.48, LEF Metal2 PITCH 0.485"]

# ------------------------------------------------------------------------------
# values.py    The figures table that sign-off leaves in spec/values.csv
# ------------------------------------------------------------------------------
# signoff run and signoff sim write one line for each row, corner and 'at'
# point: row, where, value, unit, netlist. The comparison reads its power rows
# and the study report its study rows from here. A missing file or column, a
# 'where' that is not understood, a value that is no finite number and a row
# given twice at one place all stop the reader.

import csv
import math
import re
from pathlib import Path

COLUMNS = {"row", "where", "value", "unit"}


class ValuesError(Exception):
    pass


def place(where):
    """(corner, supply or None) of 'typ_3p30V_25C' or 'typ_3p30V_25C vdd=1.2'."""
    words = (where or "").split()
    if not words or len(words) > 2:
        raise ValuesError(f"'where' is {where!r}")
    supply = None
    if len(words) == 2:
        match = re.fullmatch(r"vdd=([0-9.]+)", words[1])
        if not match:
            raise ValuesError(f"'where' is {where!r}")
        supply = round(float(match.group(1)), 3)
    return words[0], supply


def read_values(path):
    """Values keyed by (row, corner, supply or None)."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing; run signoff run first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not COLUMNS <= set(reader.fieldnames):
            raise ValuesError(f"{path} has no row, where, value and unit columns")
        for number, record in enumerate(reader, 2):
            try:
                key = (record["row"],) + place(record["where"])
            except ValuesError as error:
                raise ValuesError(f"{path}: line {number}: {error}") from None
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}: line {number}: {record['row']} = {record['value']!r} "
                                  "is not a number") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}: line {number}: {record['row']} is {value}")
            if key in values:
                raise ValuesError(f"{path}: line {number}: {record['row']} at {record['where']} "
                                  "appears twice")
            values[key] = value
    return values

# ------------------------------------------------------------------------------
# cells.py    Cell list of spl13hv with pins and functions
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name:     str
    sites:    int
    inputs:   tuple = ()
    outputs:  dict = field(default_factory=dict)   # pin -> Liberty function
    supplies: tuple = ("VDD", "VSS")
    kind:     str = "logic"                        # logic, tap or fill


CELLS = {
    cell.name: cell for cell in (
        Cell("TAP",       sites=4, kind="tap"),
        Cell("FILL1",     sites=1, kind="fill"),
        Cell("INV_RA_X1", sites=10, inputs=("A",), outputs={"Y": "!A"}),
        Cell("XOR2_X1",   sites=14, inputs=("A", "B"), outputs={"Y": "A^B"}),
        Cell("FA_X1",     sites=32, inputs=("A", "B", "CI"),
             outputs={"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"}),
        Cell("CMOS_XOR2_X1", sites=21, inputs=("A", "B"), outputs={"Y": "A^B"}),
        Cell("CMOS_FA_X1", sites=28, inputs=("A", "B", "CI"),
             outputs={"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"}),
    )
}

LOGIC = [cell.name for cell in CELLS.values() if cell.kind == "logic"]

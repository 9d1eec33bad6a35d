# ------------------------------------------------------------------------------
# defs.py    Small DEF designs written by the tests
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

DBU = 1000


def nm(value):
    return int(round(value * DBU))


@dataclass
class Design:
    name:       str
    die:        tuple                                  # width, height in um
    rows:       list = field(default_factory=list)     # name, site, x, y, orient, sites
    components: list = field(default_factory=list)     # name, master, x, y, orient
    nets:       list = field(default_factory=list)     # name, pins, Metal2 wires

    def text(self):
        width, height = self.die
        lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {self.name} ;",
                 f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {nm(width)} {nm(height)} ) ;"]
        for name, site, x, y, orient, sites in self.rows:
            lines.append(f"ROW {name} {site} {nm(x)} {nm(y)} {orient} DO {sites} BY 1 STEP {nm(0.48)} 0 ;")

        lines.append(f"COMPONENTS {len(self.components)} ;")
        for name, master, x, y, orient in self.components:
            lines.append(f"  - {name} {master} + PLACED ( {nm(x)} {nm(y)} ) {orient} ;")
        lines.append("END COMPONENTS")

        if self.nets:
            lines.append(f"NETS {len(self.nets)} ;")
            for name, pins, wires in self.nets:
                lines.append(f"  - {name} " + " ".join(f"( {inst} {pin} )" for inst, pin in pins))
                segments = [f"Metal2 ( {nm(x)} {nm(y1)} ) ( {nm(x)} {nm(y2)} )" for x, y1, y2 in wires]
                lines.append("    + ROUTED " + "\n    NEW ".join(segments) + " ;")
            lines.append("END NETS")
        lines.append("END DESIGN")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        path = folder / f"{self.name}.def"
        path.write_text(self.text())
        return path

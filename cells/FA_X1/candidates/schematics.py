# ------------------------------------------------------------------------------
# schematics.py    Writes the FA_X1 candidate schematics
# ------------------------------------------------------------------------------
# Run from the project root: python cells/FA_X1/candidates/schematics.py

from pathlib import Path

FOLDER = Path(__file__).resolve().parent

INNER_P = 0.80
INNER_N = 0.60
OUT_P   = 1.00
OUT_N   = 0.80
PASS_W  = 0.60
KEEPER  = (0.30, 1.00)


def inverter(name, node_in, node_out, p=INNER_P, n=INNER_N):
    return [(f"MP{name}", "pmos", node_out, node_in, "VDD", p, 0.40),
            (f"MN{name}", "nmos", node_out, node_in, "VSS", n, 0.45)]


def pass_device(name, gate, drain, source):
    return [(f"MN{name}", "nmos", drain, gate, source, PASS_W, 0.45)]


def outputs():
    return (inverter("9", "SN", "S", OUT_P, OUT_N)
            + [("MPK2", "pmos", "SN", "S", "VDD", *KEEPER)]
            + inverter("10", "CON", "CO", OUT_P, OUT_N)
            + [("MPK3", "pmos", "CON", "CO", "VDD", *KEEPER)])


# -------------------------------------------------------------- candidates ---
# step3: P = A ^ B restored, then S and CO from P and CI
# bdd:   two levels, B then A on the gates, leaves CI, its complement, rails
# cilast: two levels, A then CI on the gates, leaves B, its complement, rails
# cisum: as step3, but CI and its complement on the sum's gates, P and PN its leaves

CANDIDATES = {
    "step3": (
        "P = A ^ B restored for the second level",
        inverter("1", "A", "AN") + inverter("3", "B", "BN") + inverter("4", "BN", "BB")
        + pass_device("X1", "A", "XN", "BB") + pass_device("X2", "AN", "XN", "BN")
        + inverter("5", "XN", "P", 1.00, 0.80) + [("MPK1", "pmos", "XN", "P", "VDD", *KEEPER)]
        + inverter("6", "P", "PN") + inverter("7", "CI", "CN") + inverter("8", "CN", "CB")
        + pass_device("S1", "P", "SN", "CB") + pass_device("S2", "PN", "SN", "CN")
        + pass_device("C1", "P", "CON", "CN") + pass_device("C2", "PN", "CON", "AN")
        + outputs()),
    "cisum": (
        "P = A ^ B restored, CI on the gates of the sum",
        inverter("1", "A", "AN") + inverter("3", "B", "BN") + inverter("4", "BN", "BB")
        + pass_device("X1", "A", "XN", "BB") + pass_device("X2", "AN", "XN", "BN")
        + inverter("5", "XN", "P", 1.00, 0.80) + [("MPK1", "pmos", "XN", "P", "VDD", *KEEPER)]
        + inverter("6", "P", "PN") + inverter("7", "CI", "CN")
        + pass_device("S1", "CI", "SN", "P") + pass_device("S2", "CN", "SN", "PN")
        + pass_device("C1", "P", "CON", "CN") + pass_device("C2", "PN", "CON", "AN")
        + outputs()),
    "bdd": (
        "flat two-level tree, B and BN then A and AN on the gates",
        inverter("1", "A", "AN") + inverter("3", "B", "BN")
        + inverter("7", "CI", "CN") + inverter("8", "CN", "CB")
        + pass_device("U1", "B", "U0", "CB") + pass_device("U2", "BN", "U0", "CN")
        + pass_device("U3", "B", "U1", "CN") + pass_device("U4", "BN", "U1", "CB")
        + pass_device("S1", "A", "SN", "U1") + pass_device("S2", "AN", "SN", "U0")
        + pass_device("V1", "B", "V0", "CN") + pass_device("V2", "BN", "V0", "VDD")
        + pass_device("V3", "B", "V1", "VSS") + pass_device("V4", "BN", "V1", "CN")
        + pass_device("C1", "A", "CON", "V1") + pass_device("C2", "AN", "CON", "V0")
        + outputs()),
    "cilast": (
        "flat two-level tree, A and AN then CI and CN on the gates",
        inverter("1", "A", "AN") + inverter("3", "B", "BN") + inverter("4", "BN", "BB")
        + inverter("7", "CI", "CN")
        + pass_device("X1", "A", "X", "BN") + pass_device("X2", "AN", "X", "BB")
        + pass_device("X3", "A", "XN", "BB") + pass_device("X4", "AN", "XN", "BN")
        + pass_device("S1", "CI", "SN", "X") + pass_device("S2", "CN", "SN", "XN")
        + pass_device("Y1", "A", "Y0", "BN") + pass_device("Y2", "AN", "Y0", "VDD")
        + pass_device("Y3", "A", "Y1", "VSS") + pass_device("Y4", "AN", "Y1", "BN")
        + pass_device("C1", "CI", "CON", "Y1") + pass_device("C2", "CN", "CON", "Y0")
        + outputs()),
}


# The drawn FA_X1 is candidate cisum as it stands. The least-width BB inverter
# of cisum_ab_min cannot share diffusion with its 0.60 um neighbours, and
# would widen the cell by about two sites.

DRAWN = ("cisum", {})


# ------------------------------------------------------------------ writer ---

def schematic(title, devices):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} 0 -260 0 0 0.4 0.4 {{}}",
             "T {Written by cells/FA_X1/candidates/schematics.py} 0 -200 0 0 0.3 0.3 {}"]
    pins = [("ipin", "A"), ("ipin", "B"), ("ipin", "CI"), ("opin", "S"), ("opin", "CO"),
            ("iopin", "VDD"), ("iopin", "VSS")]
    for index, (symbol, pin) in enumerate(pins):
        x = -60 if symbol == "opin" else -120
        flip = " 0 1" if symbol == "iopin" else " 0 0"
        lines.append(f"C {{{symbol}.sym}} {x} {index * 40}{flip} {{name=p{index + 1} lab={pin}}}")
    label = 0
    for index, (device, kind, drain, gate, source, width, length) in enumerate(devices):
        x, y = 100 + 240 * index, -80
        bulk = "VDD" if kind == "pmos" else "VSS"
        top, bottom = (source, drain) if kind == "pmos" else (drain, source)
        lines.append(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={device} l={length:.2f}u "
                     f"w={width:.2f}u ng=1 m=1 model=sg13_hv_{kind} spiceprefix=X}}")
        for px, py, flip, net in ((x - 20, y, "0 0", gate), (x + 20, y - 30, "0 1", top),
                                  (x + 20, y, "0 1", bulk), (x + 20, y + 30, "0 1", bottom)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {px} {py} {flip} {{name=l{label} lab={net}}}")
    return "\n".join(lines) + "\n"


def main():
    for name, (title, devices) in CANDIDATES.items():
        (FOLDER / f"{name}.sch").write_text(schematic(f"FA_X1 candidate {name}: {title}", devices))
        print(f"schematics: wrote {name}.sch, {len(devices)} devices")

    name, widths = DRAWN
    devices = [(device, kind, drain, gate, source, widths.get(device, width), length)
               for device, kind, drain, gate, source, width, length in CANDIDATES[name][1]]
    title = f"FA_X1    S = A ^ B ^ CI, CO = MAJ(A, B, CI), candidate {name}"
    (FOLDER.parent / "FA_X1.sch").write_text(schematic(title, devices))
    print(f"schematics: wrote FA_X1.sch from {name}, {len(devices)} devices")


if __name__ == "__main__":
    main()

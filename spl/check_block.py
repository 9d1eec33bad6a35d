# ------------------------------------------------------------------------------
# check_block.py    Sums of block adder4 in Verilog and ngspice
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from spl import block
from spl import corners as corner_table
from spl.ngspice import END_MARK, MODELS, SpiceError, parse_measures, spiceinit

TOP        = "adder4"
WIDTH      = 4
VECTORS    = 2 ** (2 * WIDTH + 1)
# sum, carry out and overflow of each adder; BORROW = !COUT of the first
ADDERS     = [("S", "COUT", "V"), ("SC", "COUTC", "VC")]
OUTPUTS    = [f"{total}[{bit}]" for total, _, _ in ADDERS for bit in range(WIDTH)]
OUTPUTS   += [name for _, carry, overflow in ADDERS for name in (carry, overflow)] + ["BORROW"]

# ngspice vectors: a reset, a carry through all four stages, no carry at all,
# and a signed overflow with a carry out
SPICE_VECTORS = [(0, 0, 0), (15, 0, 1), (5, 10, 0), (9, 9, 1)]
PERIOD_NS  = 40
EDGE_NS    = 1
HIGH_SHARE = 0.8
LOW_SHARE  = 0.2
TIMEOUT_S  = 600

SIMULATOR_TIMEOUT_S = 300


class BlockError(Exception):
    pass


def expected(a, b, carry_in):
    """Every output bit of adder4 for one vector."""
    total = a + b + carry_in
    sum_bits = total & (2 ** WIDTH - 1)
    sign = WIDTH - 1
    overflow = (a >> sign & 1) == (b >> sign & 1) and (sum_bits >> sign & 1) != (a >> sign & 1)
    values = {"BORROW": 1 - (total >> WIDTH)}
    for name, carry, flag in ADDERS:
        values.update({f"{name}[{bit}]": sum_bits >> bit & 1 for bit in range(WIDTH)})
        values.update({carry: total >> WIDTH, flag: int(overflow)})
    return values


def _run(command, folder, timeout, **environment):
    if shutil.which(command[0]) is None:
        raise BlockError(f"{command[0]} is not on PATH")
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, "OMP_NUM_THREADS": "1", **environment})
    except subprocess.TimeoutExpired:
        raise BlockError(f"{command[0]} did not finish within {timeout} s") from None


def _folder(out, kind):
    root = Path(out)
    root.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{kind}-", dir=root))


# ------------------------------------------------------------------ logic ---

BENCH = """\
`timescale 1ns / 1ps
module bench;
  reg  [{msb}:0] a, b;
  reg         carry_in;
  wire [{msb}:0] sum, cmos_sum;
  wire        carry_out, overflow, borrow, cmos_carry_out, cmos_overflow;
  reg  [{width}:0] total;
  reg         signed_overflow;
  integer     vector, checked, wrong;

  {top} dut (.A(a), .B(b), .CIN(carry_in), .S(sum), .COUT(carry_out), .V(overflow), .BORROW(borrow),
             .SC(cmos_sum), .COUTC(cmos_carry_out), .VC(cmos_overflow));

  initial begin
    checked = 0;
    wrong = 0;
    for (vector = 0; vector < {vectors}; vector = vector + 1) begin
      {{carry_in, b, a}} = vector;
      #10;
      total = a + b + carry_in;
      signed_overflow = (a[{msb}] == b[{msb}]) && (total[{msb}] != a[{msb}]);
      if ({{carry_out, sum}} !== total || overflow !== signed_overflow || borrow !== !total[{width}]
          || {{cmos_carry_out, cmos_sum}} !== total || cmos_overflow !== signed_overflow) begin
        wrong = wrong + 1;
        $display("check-block: logic a=%0d b=%0d cin=%0d gives S=%b COUT=%b V=%b BORROW=%b SC=%b COUTC=%b VC=%b, not %b %b %b %b",
                 a, b, carry_in, sum, carry_out, overflow, borrow, cmos_sum, cmos_carry_out, cmos_overflow,
                 total[{msb}:0], total[{width}], signed_overflow, !total[{width}]);
      end
      checked = checked + 1;
    end
    $display("check-block: logic %0d vectors, %0d wrong", checked, wrong);
    $finish;
  end
endmodule
"""

LOGIC_COUNT = re.compile(r"^check-block: logic (\d+) vectors, (\d+) wrong$", re.MULTILINE)
LOGIC_WRONG = re.compile(r"^check-block: logic a=", re.MULTILINE)


def check_logic(netlist, models, out, top=TOP):
    """Lines to print; raises BlockError unless every vector gives a + b + cin."""
    for path, what in ((netlist, "block netlist"), (models, "cell models")):
        if not Path(path).is_file():
            raise BlockError(f"{what} {path} is missing")
    folder = _folder(out, "logic")
    bench = folder / "bench.v"
    bench.write_text(BENCH.format(msb=WIDTH - 1, width=WIDTH, vectors=VECTORS, top=top))

    compiled = _run(["iverilog", "-g2012", "-o", "bench.vvp", bench.name,
                     str(Path(models).resolve()), str(Path(netlist).resolve())], folder, SIMULATOR_TIMEOUT_S)
    if compiled.returncode != 0:
        raise BlockError(f"iverilog failed (exit {compiled.returncode}): {compiled.stderr.strip()[:400]}")
    ran = _run(["vvp", "-n", "bench.vvp"], folder, SIMULATOR_TIMEOUT_S)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BlockError(f"vvp failed (exit {ran.returncode}), log {folder / 'vvp.log'}")

    counts = LOGIC_COUNT.findall(ran.stdout)
    if len(counts) != 1:
        raise BlockError(f"vvp printed {len(counts)} count lines, log {folder / 'vvp.log'}")
    checked, wrong = map(int, counts[0])
    lines = [line for line in ran.stdout.splitlines() if LOGIC_WRONG.match(line)]
    if checked != VECTORS:
        raise BlockError(f"the bench checked {checked} vectors, not {VECTORS}")
    if wrong != len(lines):
        raise BlockError(f"the bench counted {wrong} wrong vectors but printed {len(lines)}")
    lines.append(f"check-block: logic {checked} vectors, {wrong} wrong, run {folder}")
    if wrong:
        raise BlockError("\n".join(lines))
    return lines


# ------------------------------------------------------------------ spice ---

def logic_level(volts, vdd):
    """1 or 0 for a settled output, None between the two bands."""
    if volts > HIGH_SHARE * vdd:
        return 1
    if volts < LOW_SHARE * vdd:
        return 0
    return None


def _node(name):
    return re.sub(r"\[(\d+)\]", r"_\1", name).lower()


def read_top(text, top=TOP):
    """Ports, cells and instance lines of the top subcircuit of an xschem netlist."""
    try:
        subcircuits = block.read_subcircuits(text)
    except block.NetlistError as error:
        raise BlockError(f"block netlist: {error}") from None
    if top not in subcircuits:
        raise BlockError(f"no .subckt {top} in the block netlist")
    circuit = subcircuits[top]
    if circuit["others"]:
        number, line = circuit["others"][0]
        raise BlockError(f"line {number} not understood in {top}: {line}")
    lines = [words for _, words in circuit["instances"]]
    if not lines:
        raise BlockError(f".subckt {top} holds no instance")
    short = [words for words in lines if len(words) < 3]
    if short:
        raise BlockError(f"instance line not understood in {top}: {' '.join(short[0])}")
    return circuit["ports"], sorted({words[-1] for words in lines}), lines


def spice_deck(netlist_text, extracted, corner, top=TOP):
    ports, cells, instances = read_top(netlist_text, top)
    required = {f"{bus}[{bit}]" for bus in ("A", "B") for bit in range(WIDTH)}
    required |= {"CIN", "VDD", "VSS", *OUTPUTS}
    missing = sorted(required - set(ports))
    if missing:
        raise BlockError(f"{top} has no ports {' '.join(missing)}")

    vdd = float(corner["vdd"])
    lines = [f"* {top} vectors at {corner['name']}",
             f".lib {MODELS} mos_{corner['process']}",
             f".temp {corner['temp']}"]
    for cell in cells:
        path = Path(extracted.format(cell=cell))
        if not path.is_file():
            raise BlockError(f"extracted netlist {path} is missing")
        lines.append(f".include {path.resolve()}")

    lines.append(f".subckt {top} " + " ".join(_node(port) for port in ports))
    lines += [" ".join(_node(word) if index else word for index, word in enumerate(words[:-1])) + " " + words[-1]
              for words in instances]
    lines.append(".ends")

    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name, width in (("a", WIDTH), ("b", WIDTH), ("cin", 1)):
        for bit in range(width):
            node = f"{name}_{bit}" if name != "cin" else "cin"
            points = []
            for index, vector in enumerate(SPICE_VECTORS):
                value = vector[("a", "b", "cin").index(name)] >> bit & 1
                start = index * PERIOD_NS
                points += [f"{start + (EDGE_NS if index else 0)}n {value * vdd}",
                           f"{start + PERIOD_NS}n {value * vdd}"]
            lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")
    lines.append(f"xdut " + " ".join(_node(port) for port in ports) + f" {top}")

    measures = []
    lines += [".control", "set num_threads=1", f"tran 0.05n {len(SPICE_VECTORS) * PERIOD_NS}n"]
    for index in range(len(SPICE_VECTORS)):
        at = (index + 1) * PERIOD_NS - EDGE_NS
        for output in OUTPUTS:
            name = f"v{index}_{_node(output)}"
            measures.append((index, output, name))
            lines.append(f"meas tran {name} find v({_node(output)}) at={at}n")
    lines += [f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def check_spice(netlist, extracted, out, corner=None, top=TOP):
    """Lines to print; raises BlockError unless the extracted cells add correctly."""
    if not Path(netlist).is_file():
        raise BlockError(f"block netlist {netlist} is missing")
    corner = corner or corner_table.typical_corner()
    deck, measures = spice_deck(Path(netlist).read_text(), extracted, corner, top)
    folder = _folder(out, "spice")
    (folder / "vectors.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())

    ran = _run(["ngspice", "-b", "vectors.sp"], folder, TIMEOUT_S, SPICE_USERINIT_DIR=str(folder.resolve()))
    (folder / "vectors.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BlockError(f"ngspice failed (exit {ran.returncode}), log {folder / 'vectors.log'}")
    try:
        values = parse_measures(ran.stdout, [name for _, _, name in measures])
    except SpiceError as error:
        raise BlockError(f"{error}, log {folder / 'vectors.log'}") from None

    vdd = float(corner["vdd"])
    lines, wrong = [], 0
    for index, vector in enumerate(SPICE_VECTORS):
        want = expected(*vector)
        faults = []
        for output in OUTPUTS:
            name = next(name for number, port, name in measures if number == index and port == output)
            if name not in values:
                faults.append(f"{output} not measured")
                continue
            level = values[name]
            read = logic_level(level, vdd)
            if read != want[output]:
                faults.append(f"{output} = {level:.3f} V, not {want[output]}")
        wrong += bool(faults)
        a, b, carry_in = vector
        lines.append(f"check-block: spice a={a} b={b} cin={carry_in} "
                     + ("right" if not faults else "wrong: " + ", ".join(faults)))
    lines.append(f"check-block: spice {len(SPICE_VECTORS)} vectors at {corner['name']}, {wrong} wrong, run {folder}")
    if wrong:
        raise BlockError("\n".join(lines))
    return lines


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the sums of block adder4")
    commands = parser.add_subparsers(dest="command", required=True)
    logic = commands.add_parser("logic", help="every vector with the cells' Verilog models")
    logic.add_argument("--netlist", required=True)
    logic.add_argument("--models", required=True)
    spice = commands.add_parser("spice", help="a few vectors in ngspice on the extracted cells")
    spice.add_argument("--netlist", required=True)
    spice.add_argument("--extracted", default="build/extracted/{cell}.spice")
    for command in (logic, spice):
        command.add_argument("--out", default="build/check-block")
        command.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)

    try:
        if args.command == "logic":
            lines = check_logic(args.netlist, args.models, args.out, args.top)
        else:
            lines = check_spice(args.netlist, args.extracted, args.out, top=args.top)
    except (BlockError, corner_table.CornerError) as error:
        print(error)
        print(f"check-block: {args.command} FAIL")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

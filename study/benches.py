# ------------------------------------------------------------------------------
# benches.py    Study testbenches: supply sweep, pass chain and 4-bit adders
# ------------------------------------------------------------------------------
# Writes the study's ngspice decks (the FA_X1 supply sweep, one deck for each
# of the twelve pass chains, the 4-bit adders) and the study's part of the
# sign-off configuration, signoff/study.toml. Sign-off runs each deck once, at
# the typical corner. All take their random inputs from the power bench's
# stimulus (spl/power.py): the same seed, activity 0.5 at 100 MHz with 1 ns
# edges, as in "Single Ended Pass-Transistor Logic", section 4. Power is
# averaged over the random cycles; delay is taken on fixed edges after them, so
# that it never depends on which random edge happened to be slowest.

import argparse
import sys
from pathlib import Path

from spl import power, rule_check
from spl.cells import CELLS

ROOT        = Path(__file__).resolve().parents[1]
SCHEMATIC   = ROOT / "build" / "netlist" / "INV_RA_X1.spice"

PERIOD_NS   = power.PERIOD_NS
EDGE_NS     = power.EDGE_NS
STEP_NS     = 0.1
HIGH        = 0.9        # share of the supply that reads as 1
LOW         = 0.1        # share of the supply that reads as 0

# Supply sweep of FA_X1 (plan, section 10). The points below WORKING_FROM_V,
# the lowest supply at which FA_X1 passed all eight vectors in the study's
# first sign-off run, are run for function and power and reported as not
# functional. Sign-off records a row only where every point gives a value, so
# delay and power-delay rows start at WORKING_FROM_V; if FA_X1 stops working
# there, those rows lose a point and make study stops.
SWEEP_FROM_V   = 1.2
WORKING_FROM_V = 1.4
SWEEP_TO_V     = 3.6
SWEEP_STEP_V   = 0.1
SWEEP_CYCLES   = 40       # random cycles for power, 400 ns
VECTOR_NS      = 50.0     # each of the eight vectors is held this long
GRAY           = ((0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0),
                  (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0))

# 60-stage pass chain (paper, section 3.3). The paper puts a buffer every 1
# to 6 stages; 10 is added to see past that range, since with one supply the
# power-delay product still falls at 6.
CHAIN_STAGES  = 60
SPACINGS      = (1, 2, 3, 4, 5, 6, 10)
CHAIN_CYCLES  = 20       # random cycles for power, 200 ns
CHAIN_HOLD_NS = 30.0     # before and after each delay edge
CHAIN_LOAD    = 4        # INV_RA_X1 inputs on the chain's output

# 4-bit adders (paper, section 5.2)
ADDER_BITS    = 4
ADDER_LOAD_FF = 20.0
ADDER_CYCLES  = 50
ADDER_HOLD_NS = 50.0


class BenchError(Exception):
    pass


def supplies_list():
    count = round((SWEEP_TO_V - SWEEP_FROM_V) / SWEEP_STEP_V)
    return [round(SWEEP_FROM_V + index * SWEEP_STEP_V, 3) for index in range(count + 1)]


# -------------------------------------------------------------- deck parts ---

def header_lines(title, name, text):
    rule = "* " + "-" * 78
    return [title, rule, f"* {name}    {text}", rule,
            "* Written by study/benches.py; make study-benches rewrites it.", ""]


def analysis(stop_ns):
    return [".control", "set num_threads=1", f"tran {STEP_NS:g}n {stop_ns:g}n 0 {STEP_NS:g}n"]


def worst(names, result):
    """nutmeg lines that set `result` to the largest of `names`."""
    lines = [f"let {result} = {names[0]}"]
    for name in names[1:]:
        lines += [f"if {name} > {result}", f"let {result} = {name}", "end"]
    return lines


# ------------------------------------------------------------- FA_X1 sweep ---

def full_adder(a, b, carry):
    total = a + b + carry
    return total & 1, total >> 1


def level_checks(walk):
    """nutmeg lines that set `functional` to 1 only if every sample reads right.

    Each step's S and CO are sampled 2 ns before the next input edge and
    must lie above HIGH or below LOW of the supply.
    """
    lines = [f"let high = supply * {HIGH:g}", f"let low = supply * {LOW:g}",
             "let half = supply / 2", "let functional = 1"]
    for step, vector in enumerate(walk):
        sample = VECTOR_NS * (step + 2) - 2
        for output, value in zip(("s", "co"), full_adder(*vector)):
            lines.append(f"meas tran v_{output}{step} find v({output}) at={sample:g}n")
            test = "gt high" if value else "lt low"
            lines.append(f"let functional = functional * (v_{output}{step} {test})")
    return lines


def sweep_deck(load_ff, seed=power.SEED, cycles=SWEEP_CYCLES):
    """FA_X1 at {vdd}: eight vectors for function and delay, then random power."""
    cell = CELLS["FA_X1"]
    pins = cell.inputs
    walk = GRAY[1:] + GRAY[:1]
    random_start = VECTOR_NS * (len(walk) + 1)
    stop = random_start + cycles * PERIOD_NS
    levels = power.stimulus(pins, seed, cycles)

    lines = header_lines("FA_X1 across its supply range", "sweep.sp",
                         "FA_X1 function, delay and power at each supply")
    lines += [
        f"* The supply is sign-off's {{vdd}}, swept by the rows' 'at'. Eight input",
        f"* vectors in Gray order are held {VECTOR_NS:g} ns each: the outputs must read",
        f"* above {HIGH:g} or below {LOW:g} of the supply 2 ns before the next edge, and",
        f"* delay is the slowest 50 % input to 50 % output of the eight steps. Then",
        f"* {cycles} random cycles from {random_start:g} ns give the power. Each output",
        f"* carries {load_ff:.4g} fF, four INV_RA_X1 inputs behind 100 um of Metal2.",
        "",
        ".csparam supply = {vdd}",
        "VSS vss 0 0",
        "VDD vdd 0 {vdd}",
        "",
    ]
    for index, pin in enumerate(pins):
        changes = [(VECTOR_NS * (step + 1), vector[index]) for step, vector in enumerate(walk)]
        changes += power.cycle_changes(levels[pin], random_start)
        changes.insert(len(walk), (random_start, levels[pin][0]))
        lines.append(f"V{pin} in_{pin.lower()} 0 {power.waveform(GRAY[0][index], changes)}")
    lines += [
        "",
        "XFA in_a in_b in_ci s co vdd vss FA_X1",
        f"CS s 0 {load_ff:.4g}f",
        f"CCO co 0 {load_ff:.4g}f",
        "",
        "* ----------------------------------------------------------- analysis ---",
        "",
    ]
    lines += analysis(stop)
    lines += level_checks(walk)
    delays, previous = [], GRAY[0]
    for step, vector in enumerate(walk):
        edge = VECTOR_NS * (step + 1)
        s_old, co_old = full_adder(*previous)
        s_new, co_new = full_adder(*vector)
        for output, old, new in (("s", s_old, s_new), ("co", co_old, co_new)):
            if old != new:
                delays.append((f"d_{output}{step}", edge, output))
        previous = vector

    lines += ["echo \"functional = $&functional\"", "if functional > 0.5"]
    for name, edge, output in delays:
        lines.append(f"meas tran {name} trig at={edge + EDGE_NS / 2:g}n "
                     f"targ v({output}) val=$&half td={edge:g}n cross=1")
    lines += worst([name for name, _, _ in delays], "slowest")
    lines += [
        "let delay_ns = slowest * 1e9",
        "echo \"delay = $&delay_ns\"",
        "end",
        f"meas tran i_vdd avg i(vdd) from={random_start:g}n to={stop:g}n",
        "let power_uw = -i_vdd * supply * 1e6",
        "echo \"power = $&power_uw\"",
        "if functional > 0.5",
        "let pdp_fj = power_uw * delay_ns",
        "echo \"pdp = $&pdp_fj\"",
        "end",
        ".endc", "", ".end", "",
    ]
    return "\n".join(lines)


# -------------------------------------------------------------- pass chain ---

def chain_devices(schematic=SCHEMATIC):
    """Pass NMOS, restoring inverter and keeper sizes from INV_RA_X1's schematic."""
    try:
        netlist = rule_check.read_netlist(schematic)
    except rule_check.RuleError as error:
        raise BenchError(f"{error}; run make netlists first") from None
    try:
        return rule_check.restoring_stage(netlist.devices, ["VDD", "VSS"])
    except rule_check.RuleError as error:
        raise BenchError(f"{schematic}: {error}") from None


def _size(device):
    return f"{device.model} w={device.width:g}u l={device.length:g}u ng={device.fingers}"


def chain_stage_lines(name, spacing, dual, sizes):
    """One chain: driver, 60 pass devices, buffers every `spacing`, output."""
    supply = f"vddl_{name}" if dual else f"vdd_{name}"
    lines = [f"* {name}: a buffer after every {spacing} pass devices, "
             + ("simple inverters at VDDL" if dual else "restoring inverters at VDD"),
             f"VDD_{name} vdd_{name} 0 {{vdd}}"]
    if dual:
        lines.append(f"VDDL_{name} vddl_{name} 0 {{vddl}}")
    lines.append(f"XDRV_{name} in {name}_0 vdd_{name} vss INV_RA_X1")
    node = f"{name}_0"
    for stage in range(1, CHAIN_STAGES + 1):
        after = f"{name}_p{stage}"
        lines.append(f"XP{stage}_{name} {node} vdd_gate {after} vss {_size(sizes['pass'])}")
        node = after
        last = stage == CHAIN_STAGES
        if stage % spacing and not last:
            continue
        out = f"{name}_out" if last else f"{name}_{stage}"
        rail = f"vdd_{name}" if last or not dual else supply
        lines.append(f"XN{stage}_{name} {out} {node} vss vss {_size(sizes['n'])}")
        lines.append(f"XQ{stage}_{name} {out} {node} {rail} {rail} {_size(sizes['p'])}")
        if last or not dual:
            lines.append(f"XK{stage}_{name} {node} {out} {rail} {rail} {_size(sizes['keeper'])}")
        node = out
    for load in range(CHAIN_LOAD):
        lines.append(f"XL{load}_{name} {name}_out {name}_load{load} vdd_load vss INV_RA_X1")
    return lines


def chain_inversions(spacing):
    """Inverting stages from the chain's input source to its output."""
    return 1 + CHAIN_STAGES // spacing      # driver, buffers and output stage


def chain_name(spacing, dual):
    return f"chain_k{spacing}_{'dual' if dual else 'single'}"


def chains():
    return [(spacing, dual) for dual in (False, True) for spacing in SPACINGS]


def chain_deck(spacing, dual, seed=power.SEED, cycles=CHAIN_CYCLES, sizes=None):
    """One chain in a deck of its own, so that its steps follow its own edges."""
    sizes = sizes or chain_devices()
    name = chain_name(spacing, dual)
    levels = power.stimulus(["CHAIN"], seed, cycles)["CHAIN"]
    random_end = cycles * PERIOD_NS
    rise = random_end + CHAIN_HOLD_NS
    fall = rise + CHAIN_HOLD_NS
    stop = fall + CHAIN_HOLD_NS
    changes = power.cycle_changes(levels) + [(random_end, 0), (rise, 1), (fall, 0)]

    lines = header_lines(f"60-stage pass transistor chain, a buffer every {spacing}, "
                         + ("VDD and VDDL" if dual else "one supply"),
                         f"{name}.sp", "Power and delay of 60 pass devices and their buffers")
    lines += [
        "* 60 series pass NMOS with their gates at VDD, driven by an INV_RA_X1 on",
        "* the chain's supply and loaded by four INV_RA_X1 inputs, with a buffer",
        f"* after every {spacing} and a restoring inverter at VDD at the end. The",
        ("* buffers are simple inverters at VDDL." if dual
         else "* buffers are restoring inverters (inverter and keeper) at VDD."),
        "* Devices take the sizes of INV_RA_X1's schematic (pass device, restoring",
        "* inverter, keeper), with the kit's schematic junction estimates and no",
        "* wiring. Power counts the chain's own supplies, driver included, averaged",
        f"* over {cycles} random cycles; delay is taken on one rising and one falling",
        "* input edge after them.",
        "",
        ".csparam supply = {vdd}",
        ".csparam low_supply = {vddl}",
        "VSS vss 0 0",
        "VGATE vdd_gate 0 {vdd}",
        "VLOAD vdd_load 0 {vdd}",
        f"VIN in 0 {power.waveform(levels[0], changes)}",
        "",
    ]
    lines += chain_stage_lines(name, spacing, dual, sizes) + [""]
    lines += ["* ----------------------------------------------------------- analysis ---", ""]
    lines += analysis(stop)
    lines.append("let half = supply / 2")
    inverting = chain_inversions(spacing) % 2
    for edge, time in (("rise", rise), ("fall", fall)):
        target = {"rise": "fall", "fall": "rise"}[edge] if inverting else edge
        lines.append(f"meas tran d_{edge} trig at={time + EDGE_NS / 2:g}n "
                     f"targ v({name}_out) val=$&half td={time:g}n {target}=1")
    lines += worst(["d_rise", "d_fall"], "slowest")
    lines.append(f"meas tran i_vdd avg i(vdd_{name}) from=0n to={random_end:g}n")
    used = "-i_vdd * supply"
    if dual:
        lines.append(f"meas tran i_vddl avg i(vddl_{name}) from=0n to={random_end:g}n")
        used += " - i_vddl * low_supply"
    lines += [
        f"let power_uw = ({used}) * 1e6",
        "let delay_ns = slowest * 1e9",
        "let rise_ns = d_rise * 1e9",
        "let fall_ns = d_fall * 1e9",
        "let pdp_fj = power_uw * delay_ns",
        "echo \"power = $&power_uw\"",
        "echo \"delay = $&delay_ns\"",
        "echo \"delay_rise = $&rise_ns\"",
        "echo \"delay_fall = $&fall_ns\"",
        "echo \"pdp = $&pdp_fj\"",
        ".endc", "", ".end", "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------ 4-bit adders ---

ADDERS = (("spl", "FA_X1"), ("cmos", "CMOS_FA_X1"))


def adder_inputs():
    return [f"A{bit}" for bit in range(ADDER_BITS)] + [f"B{bit}" for bit in range(ADDER_BITS)] + ["CIN"]


def adder_deck(seed=power.SEED, cycles=ADDER_CYCLES, load_ff=ADDER_LOAD_FF, step_ns=STEP_NS):
    """The FA_X1 and CMOS_FA_X1 ripple adders of the block, side by side."""
    pins = adder_inputs()
    levels = power.stimulus(pins, seed, cycles) if cycles else None
    random_end = cycles * PERIOD_NS
    rise = random_end + ADDER_HOLD_NS
    fall = rise + ADDER_HOLD_NS
    stop = fall + ADDER_HOLD_NS
    # every bit propagates: A = 0101, B = 1010
    propagate = {f"A{bit}": bit % 2 == 0 for bit in range(ADDER_BITS)}
    propagate.update({f"B{bit}": bit % 2 == 1 for bit in range(ADDER_BITS)})

    lines = header_lines("4-bit ripple carry adders of FA_X1 and CMOS_FA_X1", "adders.sp",
                         "Carry delay and total power of the block's adders")
    lines += [
        "* The two adders of block adder4, rebuilt from their cells without the",
        f"* block's routing, each on its own supply, with {load_ff:g} fF on each sum and",
        "* on the carry out. All nine inputs are random for",
        f"* {cycles} cycles, which give the power; then A = 0101 and B = 1010 make",
        "* every bit propagate, and CIN rises and falls once for the carry delay.",
        "",
        ".csparam supply = {vdd}",
        "VSS vss 0 0",
        "",
    ]
    for pin in pins:
        if levels:
            first, changes = levels[pin][0], power.cycle_changes(levels[pin])
        else:
            first, changes = 0, []
        if pin == "CIN":
            changes += [(random_end, 0), (rise, 1), (fall, 0)]
        else:
            changes += [(random_end, int(propagate[pin]))]
        lines.append(f"V{pin} in_{pin.lower()} 0 {power.waveform(first, changes)}")
    lines.append("")
    for name, cell in ADDERS:
        lines.append(f"VDD_{name} vdd_{name} 0 {{vdd}}")
        for bit in range(ADDER_BITS):
            carry_in = "in_cin" if bit == 0 else f"{name}_c{bit}"
            carry_out = f"{name}_cout" if bit == ADDER_BITS - 1 else f"{name}_c{bit + 1}"
            lines.append(f"X{name}{bit} in_a{bit} in_b{bit} {carry_in} {name}_s{bit} {carry_out} "
                         f"vdd_{name} vss {cell}")
            lines.append(f"CS{bit}_{name} {name}_s{bit} 0 {load_ff:g}f")
        lines.append(f"CCOUT_{name} {name}_cout 0 {load_ff:g}f")
        lines.append("")

    lines += ["* ----------------------------------------------------------- analysis ---", ""]
    lines += [".control", "set num_threads=1", f"tran {step_ns:g}n {stop:g}n 0 {step_ns:g}n",
              "let half = supply / 2"]
    for name, _ in ADDERS:
        for edge, time in (("rise", rise), ("fall", fall)):
            lines.append(f"meas tran d_{name}_{edge} trig at={time + EDGE_NS / 2:g}n "
                         f"targ v({name}_cout) val=$&half td={time:g}n {edge}=1")
        lines += worst([f"d_{name}_rise", f"d_{name}_fall"], f"d_{name}")
        lines += [f"let dn_{name} = d_{name} * 1e9",
                  f"let dr_{name} = d_{name}_rise * 1e9",
                  f"let df_{name} = d_{name}_fall * 1e9",
                  f"echo \"{name}_delay = $&dn_{name}\"",
                  f"echo \"{name}_delay_rise = $&dr_{name}\"",
                  f"echo \"{name}_delay_fall = $&df_{name}\""]
        if cycles:
            lines += [f"meas tran i_{name} avg i(vdd_{name}) from=0n to={random_end:g}n",
                      f"let p_{name} = -i_{name} * supply * 1e6",
                      f"let e_{name} = p_{name} * dn_{name}",
                      f"echo \"{name}_power = $&p_{name}\"",
                      f"echo \"{name}_pdp = $&e_{name}\""]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------- configuration ---
# The study's part of the sign-off configuration: one bench entry per deck and
# one recorded row per figure, none with a bound.

TYPICAL = "typ_3p30V_25C"
TYPICAL_ONLY = "the study runs at the typical corner, as the plan's section 10 sets"
FLOOR_FIGURES = (("vtn_cc", "VTN by constant current"),
                 ("vtn_gm", "VTN by extrapolation at the largest gm"),
                 ("vtp_cc", "|VTP| by constant current"),
                 ("vtp_gm", "|VTP| by extrapolation at the largest gm"),
                 ("floor", "supply floor VTN + |VTP|, constant current"),
                 ("optimum", "the paper's optimum supply 2 (VTN + |VTP|)"))


def _row(name, figure, unit, about, typical=True, at=None, reason=TYPICAL_ONLY):
    lines = ["[[spec]]", f'name    = "{name}"', f'figure  = "{figure}"']
    if unit:
        lines.append(f'unit    = "{unit}"')
    lines += [f'about   = "{about}"', "stretch = true"]
    if at:
        lines.append("at      = {vdd = [" + ", ".join(f"{value:g}" for value in at) + "]}")
    if typical:
        lines += [f'corners = ["{TYPICAL}"]', f'reason  = "{reason}"']
    return lines + [""]


def config():
    rule = "# " + "-" * 78
    lines = [rule, "# study.toml    Study benches and their recorded rows", rule,
             "# Written by study/benches.py; make study-benches rewrites it. Nothing here",
             "# has a bound: the study reports figures, and make study formats them.", ""]

    lines += ["[[bench]]", 'name       = "floor"', 'command    = "${PYTHON_EXE:-python3} -m study.floor"',
              'cell       = "INV_RA_X1"', ""]
    for figure, about in FLOOR_FIGURES:
        lines += _row(f"floor_{figure}", f"floor.{figure}", "V", about, typical=False)
    fast = "the fast corner's conditions are run by the floor bench at the typical process"
    for figure, about in FLOOR_FIGURES:
        lines += _row(f"floor_{figure}_ff", f"floor.{figure}_ff", "V", about + ", ff, 3.6 V, -40 C",
                      reason=fast)

    lines += ["[[bench]]", 'name = "sweep"', 'deck = "benches/sweep.sp"', ""]
    supplies = supplies_list()
    working = [supply for supply in supplies if supply >= WORKING_FROM_V - 1e-9]
    for figure, unit, about, points in (
            ("functional", "", "1 where all eight vectors read right, else 0", supplies),
            ("power", "uW", "supply power, random inputs at 100 MHz", supplies),
            ("delay", "ns", "slowest 50 % input to 50 % output of the eight steps", working),
            ("pdp", "fJ", "power times delay", working)):
        lines += _row(f"sweep_{figure}", f"sweep.{figure}", unit, "FA_X1 " + about, at=points)

    for spacing, dual in chains():
        name = chain_name(spacing, dual)
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "benches/{name}.sp"', ""]
        for figure, unit, about in (("power", "uW", "supply power, random input at 100 MHz"),
                                    ("delay", "ns", "slower edge, input to output"),
                                    ("pdp", "fJ", "power times delay")):
            lines += _row(f"{name}_{figure}", f"{name}.{figure}", unit, f"pass chain {about}")

    lines += ["[[bench]]", 'name = "adders"', 'deck = "benches/adders.sp"', ""]
    for adder, cell in ADDERS:
        for figure, unit, about in (("power", "uW", "total supply power, random inputs at 100 MHz"),
                                    ("delay", "ns", "carry in to carry out, slower edge"),
                                    ("pdp", "fJ", "power times delay")):
            lines += _row(f"adders_{adder}_{figure}", f"adders.{adder}_{figure}", unit,
                          f"4-bit {cell} adder {about}")
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the study testbenches")
    parser.add_argument("--liberty", default=str(power.LIBERTY))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        load = power.load_ff(4, power.inverter_ff(args.liberty))
        decks = {
            "sweep.sp": sweep_deck(load),
            "adders.sp": adder_deck(),
        }
        sizes = chain_devices(Path(args.schematic))
        for spacing, dual in chains():
            decks[f"{chain_name(spacing, dual)}.sp"] = chain_deck(spacing, dual, sizes=sizes)
    except (power.PowerError, BenchError) as error:
        print(f"study benches: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    decks["study.toml"] = config()
    for name, text in decks.items():
        (out / name).write_text(text)
    print(f"study benches: wrote {', '.join(decks)} to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# report.py    The study report from the figures of a sign-off run
# ------------------------------------------------------------------------------
# make study runs this after signoff run. It reads the rows that the study
# benches printed (spec/values.csv of the run), runs nothing, and writes the
# figures as CSV and plots to build/study/ and the report to doc/study.rst.
# A missing row, point or corner, or a value that is no number, stops it.

import argparse
import csv
import os
import subprocess
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from spl import values as values_table
from study import benches

ROOT       = Path(__file__).resolve().parents[1]
VALUES     = ROOT / "build" / "signoff" / "spl13hv" / "spec" / "values.csv"
CORNERS    = ("typ_3p30V_25C", "slow_3p00V_125C")
FAST       = "ff_3p60V_m40C"
STEP_MAX   = 0.1         # largest supply step of the sweep, V
TOP_V      = 3.6         # the sweep ends here
SUPPLY_EPS = 1e-6

# The paper's results ("Single Ended Pass-Transistor Logic", sections 3.3, 5.2, 7)
PAPER_SPACING = (4, 5)
PAPER_WIDEST  = 6        # the paper's chains have a buffer every 1 to 6 stages


class ReportError(Exception):
    pass


# ------------------------------------------------------------------ values ---

def read_values(path):
    try:
        return values_table.read_values(path)
    except values_table.ValuesError as error:
        raise ReportError(str(error)) from None


def need(values, row, corner=CORNERS[0], supply=None):
    key = (row, corner, supply)
    if key not in values:
        at = corner + (f" at {supply:g} V" if supply is not None else "")
        raise ReportError(f"row {row} has no value at {at}")
    return values[key]


# ------------------------------------------------------------------- floor ---

FLOOR = ("vtn_cc", "vtn_gm", "vtp_cc", "vtp_gm", "floor", "optimum")


def floor_table(values):
    rows = []
    for corner, suffix in ((CORNERS[0], ""), (CORNERS[1], ""), (FAST, "_ff")):
        source = CORNERS[0] if suffix else corner
        rows.append([corner] + [need(values, f"floor_{name}{suffix}", source) for name in FLOOR])
    return rows


# ------------------------------------------------------------------- sweep ---

@dataclass(frozen=True)
class Point:
    supply:     float
    functional: bool
    power:      float
    delay:      float = None
    pdp:        float = None


def sweep_points(values):
    supplies = sorted({key[2] for key in values if key[0] == "sweep_functional"})
    if not supplies:
        raise ReportError("row sweep_functional has no values")
    points = []
    for supply in supplies:
        flag = need(values, "sweep_functional", supply=supply)
        if flag not in (0.0, 1.0):
            raise ReportError(f"sweep_functional at {supply:g} V is {flag:g}, not 0 or 1")
        power = need(values, "sweep_power", supply=supply)
        if flag:
            points.append(Point(supply, True, power,
                                need(values, "sweep_delay", supply=supply),
                                need(values, "sweep_pdp", supply=supply)))
        else:
            points.append(Point(supply, False, power))
    check_steps([point.supply for point in points])
    return points


def check_steps(supplies):
    """The sweep reaches TOP_V in steps of at most STEP_MAX."""
    if abs(max(supplies) - TOP_V) > SUPPLY_EPS:
        raise ReportError(f"the sweep ends at {max(supplies):g} V, not {TOP_V:g} V")
    for low, high in zip(supplies, supplies[1:]):
        if high - low > STEP_MAX + SUPPLY_EPS:
            raise ReportError(f"the sweep steps from {low:g} V to {high:g} V, over {STEP_MAX:g} V")


def lowest_working(points):
    """The least supply from which every point up to the top is functional."""
    ordered = sorted(points, key=lambda point: point.supply)
    lowest = None
    for point in reversed(ordered):
        if not point.functional:
            break
        lowest = point.supply
    if lowest is None:
        raise ReportError("FA_X1 is not functional at the top of the sweep")
    return lowest


def optimum(points):
    """The functional point with the least power-delay product.

    Of equal products the lower supply is taken.
    """
    working = [point for point in points if point.functional]
    if not working:
        raise ReportError("no point of the sweep is functional")
    return min(working, key=lambda point: (point.pdp, point.supply))


# ------------------------------------------------------------------- chain ---

@dataclass(frozen=True)
class Chain:
    spacing: int
    dual:    bool
    power:   float
    delay:   float
    pdp:     float


def chain_table(values):
    chains = []
    for spacing, dual in benches.chains():
        name = benches.chain_name(spacing, dual)
        chains.append(Chain(spacing, dual, *(need(values, f"{name}_{figure}")
                                              for figure in ("power", "delay", "pdp"))))
    return chains


def chain_optimum(chains, dual, widest=None):
    """The spacing with the least power-delay product; of equals, the fewer buffers.

    With `widest`, only spacings up to it take part.
    """
    chosen = [chain for chain in chains if chain.dual == dual and (widest is None or chain.spacing <= widest)]
    if not chosen:
        raise ReportError("no chain of this supply scheme")
    return min(chosen, key=lambda chain: (chain.pdp, -chain.spacing))


# ------------------------------------------------------------------ adders ---

def adder_table(values):
    return [(cell, *(need(values, f"adders_{name}_{figure}") for figure in ("power", "delay", "pdp")))
            for name, cell in benches.ADDERS]


# ------------------------------------------------------------------ output ---

def table(headers, rows):
    """An RST grid table."""
    text = [[str(cell) for cell in row] for row in [headers] + rows]
    widths = [max(len(row[column]) for row in text) for column in range(len(headers))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"
    lines = [rule]
    for index, row in enumerate(text):
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        lines.append(head if index == 0 else rule)
    return "\n".join(lines)


def write_csv(path, headers, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(headers)
        writer.writerows(rows)


def run_name(values_path):
    stamp = datetime.fromtimestamp(Path(values_path).stat().st_mtime, timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
        if changed:
            commit += " with changes not yet committed"
    except (OSError, subprocess.CalledProcessError):
        commit = "no commit"
    return f"signoff run signoff/spl13hv.toml at {commit}, values written {stamp:%Y-%m-%d %H:%M} UTC"


def plots(out, points, chains, run, optimum_v=None):
    os.environ.setdefault("MPLCONFIGDIR", str(Path(out) / ".matplotlib"))
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    working = [point for point in points if point.functional]
    figure, axes = pyplot.subplots(3, 1, figsize=(6, 8), sharex=True)
    for axis, name, label in zip(axes, ("delay", "power", "pdp"), ("delay (ns)", "power (uW)", "PDP (fJ)")):
        axis.plot([p.supply for p in working], [getattr(p, name) for p in working], "o-")
        axis.set_ylabel(label)
        axis.grid(True)
    axes[0].set_yscale("log")
    if optimum_v is not None:
        for axis in axes:
            axis.axvline(optimum_v, color="grey", linestyle="--")
        axes[-1].annotate("2 (VTN + |VTP|)", (optimum_v, axes[-1].get_ylim()[1]),
                          textcoords="offset points", xytext=(4, -12))
    axes[-1].set_xlabel("supply (V)")
    axes[0].set_title("FA_X1 across its supply, typical models")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.005, run, fontsize=6)
    figure.savefig(Path(out) / "sweep.png", dpi=100)
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6, 4.5))
    for dual, label in ((False, "one supply"), (True, "VDD and VDDL")):
        chosen = [chain for chain in chains if chain.dual == dual]
        axis.plot([c.delay for c in chosen], [c.power for c in chosen], "o-", label=label)
        for chain in chosen:
            axis.annotate(str(chain.spacing), (chain.delay, chain.power),
                          textcoords="offset points", xytext=(4, 4))
    low, high = axis.get_xlim()
    for product in sorted({round(chain.pdp, -1) for chain in (chain_optimum(chains, False),
                                                               chain_optimum(chains, True))}):
        delays = [low + (high - low) * index / 50 for index in range(51)]
        axis.plot(delays, [product / delay for delay in delays], color="grey", linestyle=":",
                  linewidth=0.8)
        axis.annotate(f"{product:g} fJ", (high, product / high), textcoords="offset points",
                      xytext=(-40, 4), color="grey")
    axis.set_xlim(low, high)
    axis.set_xlabel("delay (ns)")
    axis.set_ylabel("power (uW)")
    axis.set_title("60-stage pass chain, buffer every k stages (k marked)")
    axis.grid(True)
    axis.legend()
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.005, run, fontsize=6)
    figure.savefig(Path(out) / "chain.png", dpi=100)
    pyplot.close(figure)


def number(value, digits=3):
    """`digits` significant figures, without an exponent."""
    return f"{float(f'{value:.{digits}g}'):g}" if value is not None else "-"


def report(values, run):
    floors = floor_table(values)
    points = sweep_points(values)
    chains = chain_table(values)
    adders = adder_table(values)
    lowest = lowest_working(points)
    best = optimum(points)
    failing = [point.supply for point in points if not point.functional]
    typical_floor = floors[0][5]
    typical_optimum = floors[0][6]
    single, dual = chain_optimum(chains, False), chain_optimum(chains, True)

    out = []
    add = out.append
    title = "Study: supply floor, optimum supply, pass chains and 4-bit adders"
    add("=" * len(title))
    add(title)
    add("=" * len(title))
    add("")
    add(".. Written by study/report.py from the values of a sign-off run; make study rewrites it.")
    add("")
    add(f"All figures below come from one run: {run}.")
    add("The study benches are decks and a command under benches/ and study/, run once by")
    add("sign-off as recorded rows")
    add("without bounds (signoff/study.toml). Nothing here is a pass mark. The paper is")
    add("\"Single Ended Pass-Transistor Logic: A comparison with CMOS and CPL\".")
    add("")

    add("1. Conditions")
    add("=============")
    add("")
    add("The following settings hold for every table. The counts of random cycles are cut")
    add("from the paper's 2 us (200 cycles) by count, to keep the study inside the CI budget.")
    add("")
    add(table(["item", "setting"], [
        ["models", "kit typical (tt, 3.3 V, 25 C) unless a row says otherwise"],
        ["inputs", f"seeded random, activity 0.5, 100 MHz, 1 ns edges (spl/power.py, seed {benches.power.SEED})"],
        ["FA_X1 sweep", f"{benches.SWEEP_CYCLES} random cycles for power; 8 vectors held "
                        f"{benches.VECTOR_NS:g} ns each for function and delay"],
        ["pass chains", f"{benches.CHAIN_CYCLES} random cycles for power; one rise and one fall for delay"],
        ["4-bit adders", f"{benches.ADDER_CYCLES} random cycles for power; one CIN rise and fall with every bit propagating"],
        ["netlists", "extracted cells (FA_X1, CMOS_FA_X1, INV_RA_X1); chain devices from INV_RA_X1's schematic sizes"],
    ]))
    add("")

    add("2. Supply floor")
    add("===============")
    add("")
    add("The floor bench (study/floor.py) sweeps the gate of INV_RA_X1's pass NMOS and of its")
    add("restoring inverter's PMOS at their drawn sizes with 0.1 V across the channel and no")
    add("source-bulk voltage. VT is taken by constant current (100 nA times W/L) and, as a second")
    add("method, by linear extrapolation at the largest transconductance. The floor is VTN + |VTP|")
    add("and the optimum is the paper's 2 (VTN + |VTP|) (section 7), both by constant current.")
    add("The fast corner's row is the bench's own run of the kit's ff models at 3.6 V and -40 C.")
    add("")
    add(table(["corner", "VTN cc (V)", "VTN gm (V)", "VTP cc (V)", "VTP gm (V)", "floor (V)", "2 x floor (V)"],
              [[row[0]] + [f"{value:.3f}" for value in row[1:]] for row in floors]))
    add("")
    add(f"The paper gives about 1.3 V as the floor of its process (section 5.2); here the floor is")
    add(f"{typical_floor:.2f} V at the typical corner.")
    add("")

    add("3. Optimum supply of FA_X1")
    add("==========================")
    add("")
    add(f"The sweep runs FA_X1's extracted netlist from {points[0].supply:g} V to {points[-1].supply:g} V in steps")
    add(f"of {benches.SWEEP_STEP_V:g} V, each output loaded as in the power bench (four INV_RA_X1 inputs")
    add("and 100 um of Metal2). A point is functional when both outputs read above 0.9 or below 0.1")
    add("of the supply 2 ns before each of the eight input steps ends. Delay is the slowest 50 %")
    add("input to 50 % output of those steps, power is the supply power at random inputs, and the")
    add("power-delay product (PDP) is their product. FA_X1 has no VDDL pin, so the plan's VDDL at")
    add("VDD - 0.8 V does not apply to it. The table lists every point that was run.")
    add("")
    add(table(["supply (V)", "functional", "delay (ns)", "power (uW)", "PDP (fJ)"],
              [[f"{p.supply:.1f}", "yes" if p.functional else "no", number(p.delay),
                number(p.power), number(p.pdp)] for p in points]))
    add("")
    if failing:
        add("Not functional: " + ", ".join(f"{supply:.1f} V" for supply in failing) + ".")
    else:
        add("Every point of the sweep is functional.")
    add(f"The lowest supply from which FA_X1 passes all eight vectors at every point up to")
    add(f"{TOP_V:g} V is {lowest:.1f} V. The least PDP, {best.pdp:.3g} fJ, is at {best.supply:.1f} V; the paper's")
    add(f"optimum 2 (VTN + |VTP|) is {typical_optimum:.2f} V at the typical corner, so the measured")
    add(f"optimum lies {best.supply - typical_optimum:+.2f} V from it.")
    slow = [p.supply for p in points if p.functional and p.delay > benches.PERIOD_NS]
    if slow:
        add(f"At {max(slow):.1f} V and below the delay exceeds the {benches.PERIOD_NS:g} ns input period, so the")
        add("power there is that of a cell which does not settle every cycle.")
    add("The plot is build/study/sweep.png.")
    add("")

    add("4. Pass chain of 60 stages")
    add("==========================")
    add("")
    add("Each chain is 60 series pass NMOS with gates at VDD, driven and loaded by INV_RA_X1")
    add("cells, with a buffer after every k stages and a restoring inverter at VDD at the end.")
    add("With one supply the buffers are restoring inverters (inverter and keeper) at 3.3 V;")
    add("with two they are simple inverters at VDDL, 2.5 V. Devices take INV_RA_X1's schematic")
    add("sizes and the kit's junction estimates, with no wiring capacitance. k runs over the")
    add(f"paper's 1 to {PAPER_WIDEST} and over " + ", ".join(str(k) for k in benches.SPACINGS if k > PAPER_WIDEST)
        + ", added to see past that range. The table gives each chain's power,")
    add("slower-edge delay and PDP.")
    add("")
    add(table(["k", "buffers", "power 1 supply (uW)", "delay 1 supply (ns)", "PDP 1 supply (fJ)",
               "power 2 supplies (uW)", "delay 2 supplies (ns)", "PDP 2 supplies (fJ)"],
              [[str(k), str(benches.CHAIN_STAGES // k)] +
               [number(getattr(chain, name)) for chain in (s, d) for name in ("power", "delay", "pdp")]
               for k, s, d in ((s.spacing, s, d) for s, d in
                               zip([c for c in chains if not c.dual], [c for c in chains if c.dual]))]))
    add("")
    fast_single = min((c for c in chains if not c.dual), key=lambda c: (c.delay, -c.spacing))
    fast_dual = min((c for c in chains if c.dual), key=lambda c: (c.delay, -c.spacing))
    paper_single = chain_optimum(chains, False, PAPER_WIDEST)
    paper_dual = chain_optimum(chains, True, PAPER_WIDEST)
    add(f"Over the paper's spacings of 1 to {PAPER_WIDEST} the least PDP falls at a buffer every "
        f"{paper_single.spacing} stages with one")
    add(f"supply and every {paper_dual.spacing} with two. Over every spacing run it falls at "
        f"{single.spacing} and {dual.spacing}, and the least")
    add(f"delay at {fast_single.spacing} and {fast_dual.spacing}. The paper finds the optimum PDP at a "
        f"buffer every {PAPER_SPACING[0]} or {PAPER_SPACING[1]} stages in")
    add("both cases (section 3.3).")
    widest = max(benches.SPACINGS)
    for chain in (single, dual):
        following = [k for k in benches.SPACINGS if k > chain.spacing]
        if following and following[0] > chain.spacing + 1:
            add(f"With {'two supplies' if chain.dual else 'one supply'}, spacings from "
                f"{chain.spacing + 1} to {following[0] - 1} were not run, so the optimum")
            add(f"lies between {chain.spacing} and {following[0] - 1}.")
        if chain.spacing == widest:
            add(f"With {'two supplies' if chain.dual else 'one supply'} the least PDP is at the widest "
                f"spacing run, {widest}, so the optimum")
            add(f"may lie beyond it; spacings over {widest} were not run.")
    ratios = [d.power / s.power for s, d in zip([c for c in chains if not c.dual],
                                                 [c for c in chains if c.dual])]
    add(f"Two supplies take {min(ratios):.2f} to {max(ratios):.2f} times the power of one, "
        "spacing for spacing.")
    add("The plot of power against delay is build/study/chain.png.")
    add("")

    add("5. 4-bit ripple carry adders")
    add("============================")
    add("")
    add("The bench rebuilds the two adders of block adder4, four FA_X1 and four CMOS_FA_X1 in")
    add("ripple, from their extracted cells and without the block's routing, with 20 fF on each")
    add("sum and on the carry out (paper, section 5.2). Power is the adder's total supply power;")
    add("delay is carry in to carry out with every bit propagating, slower edge. The two-supply")
    add("adder joins this table with its cells in step 6.")
    add("")
    add(table(["adder", "power (uW)", "carry delay (ns)", "PDP (fJ)"],
              [[cell] + [number(value) for value in rest] for cell, *rest in adders]))
    add("")
    spl, cmos = adders[0], adders[1]
    add(f"The FA_X1 adder takes {spl[1] / cmos[1]:.2f} times the CMOS adder's power and "
        f"{spl[2] / cmos[2]:.2f} times its carry delay.")
    add("The paper reports half the standard-cell power or less for its SPL adders, with a longer")
    add("delay (section 5.2).")
    add("")

    add("6. Second methods")
    add("=================")
    add("")
    add("tests/test_study.py compares each kind of study figure that sign-off does not re-simulate")
    add("with a second method. The floor's two VT methods must agree within 0.15 V for each device.")
    add("The adders' power is compared with alpha C V^2 f of their 20 fF loads: the difference of")
    add("runs with and without the loads against the loads' C V^2 for every pair of output edges,")
    add("counted where each output crosses half the supply. The adders' carry delay of each edge")
    add("is compared with a run at a four times finer time step. These tests run in CI on every")
    add("change, before sign-off; doc/design_review.rst, section 9, gives their figures.")
    add("")
    return "\n".join(out), points, chains


# -------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Format the study's figures")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--out", default=str(ROOT / "build" / "study"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "study.rst"))
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        run = run_name(args.values)
        text, points, chains = report(values, run)
    except ReportError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "sweep.csv", ["supply_v", "functional", "delay_ns", "power_uw", "pdp_fj"],
              [[p.supply, int(p.functional), p.delay, p.power, p.pdp] for p in points])
    write_csv(out / "chain.csv", ["spacing", "supplies", "power_uw", "delay_ns", "pdp_fj"],
              [[c.spacing, 2 if c.dual else 1, c.power, c.delay, c.pdp] for c in chains])
    plots(out, points, chains, run, need(values, "floor_optimum"))
    Path(args.doc).write_text(text)
    print(f"study: wrote {args.doc} and {out}/sweep.csv, chain.csv, sweep.png, chain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# test_study.py    Study benches, the report's searches and the second methods
# ------------------------------------------------------------------------------

import csv
import re

import pytest

from simulation import ROOT, extracted_netlist, figure, header, ngspice
from test_power import crossings
from spl import power
from spl.corners import typical_corner
from study import benches, floor, report

FIXTURE = ROOT / "tests" / "fixtures" / "study_values.csv"


# ------------------------------------------------------------------- floor ---

def sweep_file(path, points):
    path.write_text("\n".join(f" {gate:.6e}  {current:.6e}" for gate, current in points) + "\n")
    return path


def linear_device(vt, k=1e-4, vds=floor.VDS_V, step=0.005, top=3.0):
    """ID of an ideal device in its linear region, zero below VT + VDS/2."""
    points, gate = [], 0.0
    while gate <= top:
        points.append((gate, max(0.0, k * (gate - vt - vds / 2) * vds)))
        gate = round(gate + step, 6)
    return points


def test_extrapolation_finds_the_threshold_of_an_ideal_device():
    assert floor.extrapolated(linear_device(0.7)) == pytest.approx(0.7, abs=0.01)


def test_constant_current_just_past_the_crossing():
    points = [(0.0, 0.0), (1.0, 1e-6), (2.0, 3e-6)]
    # W / L = 10 sets the current at 1 uA: reached at 1.0 V, and at 1.5 V for 2 uA
    assert floor.constant_current(points, 10, 1) == pytest.approx(1.0)
    assert floor.constant_current(points, 20, 1) == pytest.approx(1.5)
    with pytest.raises(floor.FloorError, match="never crosses"):
        floor.constant_current(points, 30.01, 1)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(floor.FloorError, match="is missing"):
        floor.read_sweep(tmp_path / "absent.txt")


def test_garbled_sweep_fails(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", linear_device(0.7))
    path.write_text(path.read_text() + " 3.1 nan-ish\n")
    with pytest.raises(floor.FloorError, match="not numbers"):
        floor.read_sweep(path)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(floor.FloorError, match="holds 3 points"):
        floor.read_sweep(sweep_file(tmp_path / "sweep.txt", [(0, 0), (1, 1), (2, 2)]))


def test_devices_are_the_pass_nmos_and_the_restoring_pmos(tmp_path):
    nmos, pmos = floor.devices(extracted_netlist("INV_RA_X1"), "INV_RA_X1")
    assert (nmos.model, nmos.width, nmos.length) == ("sg13_hv_nmos", 0.6, 0.45)
    assert (pmos.model, pmos.width, pmos.length) == ("sg13_hv_pmos", 1.0, 0.4)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(floor.FloorError, match="no subcircuit nokit"):
        floor.devices(extracted_netlist("INV_RA_X1"), "nokit")


SIGNOFF_LIKE = """\
* typ_3p30V_25C
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.temp 25
.param vdd=3.3
.param vddl=2.5
"""


def test_fast_header_changes_both_model_sections_and_the_conditions():
    text = floor.corner_header(SIGNOFF_LIKE, **floor.FAST)
    assert re.findall(r"mos_\w+", text) == ["mos_ff", "mos_ff"]
    assert ".temp -40" in text and ".param vdd=3.6" in text and "res_typ" in text


def test_header_with_one_model_section_fails():
    garbled = SIGNOFF_LIKE.replace(".lib /kit/cornerMOSlv.lib mos_tt\n", "")
    with pytest.raises(floor.FloorError, match="1 MOS model sections"):
        floor.corner_header(garbled, **floor.FAST)


def test_header_without_a_supply_fails():
    with pytest.raises(floor.FloorError, match="vdd 0 times"):
        floor.header_vdd(SIGNOFF_LIKE.replace(".param vdd=3.3\n", ""))


def test_two_methods_agree_on_the_kit_devices(tmp_path):
    """Constant current against extrapolation, for both devices at tt.

    The two methods differ by tens of millivolts on one device. A sign
    error in either method, or a run of the wrong device (a PMOS for the
    NMOS, or a low-voltage device), moves one of them by far more.
    """
    corner = typical_corner()
    netlist = extracted_netlist("INV_RA_X1")
    nmos, pmos = floor.devices(netlist, "INV_RA_X1")
    text = header("threshold", corner, netlist)
    values = floor.run(tmp_path / "run", text, nmos, pmos)
    print("floor at tt: " + ", ".join(f"{name} {value:.4f} V" for name, value in values.items()))
    for device in ("vtn", "vtp"):
        assert 0.3 < values[f"{device}_cc"] < 1.2
        assert abs(values[f"{device}_cc"] - values[f"{device}_gm"]) < 0.15, device
    deck = (tmp_path / "run" / "floor.sp").read_text()
    assert "sg13_hv_nmos w=0.6u l=0.45u" in deck and "sg13_hv_pmos w=1u l=0.4u" in deck


# ------------------------------------------------------------------- decks ---

def test_gray_walk_visits_every_vector_once_with_one_change_a_step():
    walk = benches.GRAY[1:] + benches.GRAY[:1]
    assert sorted(walk) == sorted({(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)})
    for before, after in zip(benches.GRAY, walk):
        assert sum(x != y for x, y in zip(before, after)) == 1


def test_sweep_reaches_the_top_in_steps_of_a_tenth():
    supplies = benches.supplies_list()
    assert supplies[-1] == pytest.approx(report.TOP_V)
    report.check_steps(supplies)


def level_deck(s_share, co_share, vector):
    """The sweep's level checks on ideal outputs held at shares of 3 V."""
    lines = ["level checks", ".csparam supply = 3", f"VS s 0 {3 * s_share}", f"VCO co 0 {3 * co_share}",
             "R1 s 0 1k", "R2 co 0 1k", ".control", "tran 1n 1000n"]
    lines += [line for line in benches.level_checks([vector])]
    lines += ['echo "functional = $&functional"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("s_share, co_share, vector, expected", [
    (0.91, 0.09, (1, 0, 0), 1),     # S = 1, CO = 0, both just inside
    (0.89, 0.09, (1, 0, 0), 0),     # S just below 0.9 of the supply
    (0.91, 0.11, (1, 0, 0), 0),     # CO just above 0.1
    (0.09, 0.91, (1, 1, 0), 1),     # S = 0, CO = 1
    (0.11, 0.91, (1, 1, 0), 0),
    (0.09, 0.89, (1, 1, 0), 0),
])
def test_level_checks_just_past_each_limit(tmp_path, s_share, co_share, vector, expected):
    log = ngspice(tmp_path, level_deck(s_share, co_share, vector))
    assert figure(log, "functional") == expected


def test_chain_sizes_come_from_the_schematic():
    sizes = benches.chain_devices()
    assert (sizes["pass"].width, sizes["pass"].length) == (0.6, 0.45)
    assert (sizes["p"].width, sizes["n"].width, sizes["keeper"].length) == (1.0, 0.8, 1.0)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="make netlists"):
        benches.chain_devices(tmp_path / "absent.spice")


@pytest.mark.parametrize("spacing", benches.SPACINGS)
def test_chain_has_sixty_pass_devices_and_its_buffers(spacing):
    for dual in (False, True):
        text = benches.chain_deck(spacing, dual)
        assert len(re.findall(r"^XP\d+_", text, re.M)) == benches.CHAIN_STAGES
        assert len(re.findall(r"^XN\d+_", text, re.M)) == benches.CHAIN_STAGES // spacing
        keepers = len(re.findall(r"^XK\d+_", text, re.M))
        assert keepers == (1 if dual else benches.CHAIN_STAGES // spacing)
        assert ("vddl_" in text) == dual


# ------------------------------------------------------------------ report ---

def point(supply, functional, pdp=None):
    return report.Point(supply, functional, 1.0, 1.0 if functional else None, pdp)


def test_optimum_in_both_orders():
    low, high = point(2.0, True, 5.0), point(2.5, True, 3.0)
    assert report.optimum([low, high]) == high
    assert report.optimum([high, low]) == high


def test_optimum_skips_points_that_do_not_work():
    points = [point(1.3, False), point(1.5, True, 7.0), point(2.0, True, 6.0)]
    assert report.optimum(points).supply == 2.0
    assert report.optimum(list(reversed(points))).supply == 2.0


def test_equal_products_take_the_lower_supply():
    assert report.optimum([point(2.5, True, 3.0), point(2.0, True, 3.0)]).supply == 2.0


def test_no_working_point_fails():
    with pytest.raises(report.ReportError, match="no point"):
        report.optimum([point(1.2, False), point(1.3, False)])


def test_lowest_working_supply_in_both_orders():
    points = [point(1.2, False), point(1.3, True, 9.0), point(1.4, False), point(1.5, True, 8.0),
              point(1.6, True, 7.0)]
    assert report.lowest_working(points) == 1.5
    assert report.lowest_working(list(reversed(points))) == 1.5


def test_top_that_does_not_work_fails():
    with pytest.raises(report.ReportError, match="top of the sweep"):
        report.lowest_working([point(3.5, True, 1.0), point(3.6, False)])


def chain(spacing, dual, pdp):
    return report.Chain(spacing, dual, 1.0, 1.0, pdp)


def test_chain_optimum_in_both_orders():
    chains = [chain(4, False, 2.0), chain(5, False, 1.0), chain(3, True, 0.5)]
    assert report.chain_optimum(chains, False).spacing == 5
    assert report.chain_optimum(list(reversed(chains)), False).spacing == 5
    assert report.chain_optimum(chains, True).spacing == 3


def test_chain_optimum_within_the_paper_range():
    chains = [chain(5, False, 3.0), chain(6, False, 2.0), chain(10, False, 1.0)]
    assert report.chain_optimum(chains, False, widest=6).spacing == 6
    assert report.chain_optimum(list(reversed(chains)), False, widest=6).spacing == 6
    assert report.chain_optimum(chains, False).spacing == 10


def test_step_just_past_a_tenth_fails():
    report.check_steps([3.4, 3.5, 3.6])
    with pytest.raises(report.ReportError, match="over 0.1 V"):
        report.check_steps([3.39, 3.5, 3.6])


def test_sweep_that_stops_short_fails():
    with pytest.raises(report.ReportError, match="not 3.6 V"):
        report.check_steps([3.39, 3.49, 3.59])


def write_values(path, records):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(records)
    return path


def fixture_records():
    with FIXTURE.open(newline="") as handle:
        return [list(record.values()) for record in csv.DictReader(handle)]


def test_report_of_the_fixture(tmp_path):
    path = write_values(tmp_path / "values.csv", fixture_records())
    assert report.main(["--values", str(path), "--out", str(tmp_path / "out"),
                        "--doc", str(tmp_path / "study.rst")]) == 0
    text = (tmp_path / "study.rst").read_text()
    for section in ("Supply floor", "Optimum supply", "Pass chain", "4-bit ripple carry adders"):
        assert section in text
    assert (tmp_path / "out" / "sweep.png").stat().st_size > 0


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="is missing"):
        report.read_values(tmp_path / "absent.csv")


def test_garbled_value_fails(tmp_path):
    records = fixture_records()
    records[0][2] = "1.2.3"
    with pytest.raises(report.ReportError, match="is not a number"):
        report.read_values(write_values(tmp_path / "values.csv", records))


def test_garbled_place_fails(tmp_path):
    records = fixture_records()
    records[0][1] = "typ_3p30V_25C vdd:1.2"
    with pytest.raises(report.ReportError, match="'where' is"):
        report.read_values(write_values(tmp_path / "values.csv", records))


def test_missing_row_fails(tmp_path):
    records = [record for record in fixture_records() if record[0] != "adders_cmos_delay"]
    values = report.read_values(write_values(tmp_path / "values.csv", records))
    with pytest.raises(report.ReportError, match="adders_cmos_delay has no value"):
        report.report(values, "test")


def test_functional_point_without_delay_fails(tmp_path):
    records = [record for record in fixture_records()
               if not (record[0] == "sweep_delay" and record[1].endswith("vdd=3.6"))]
    values = report.read_values(write_values(tmp_path / "values.csv", records))
    with pytest.raises(report.ReportError, match="sweep_delay has no value"):
        report.report(values, "test")


def test_functional_flag_that_is_not_a_flag_fails(tmp_path):
    records = fixture_records()
    for record in records:
        if record[0] == "sweep_functional" and record[1].endswith("vdd=2"):
            record[2] = "0.5"
    values = report.read_values(write_values(tmp_path / "values.csv", records))
    with pytest.raises(report.ReportError, match="not 0 or 1"):
        report.report(values, "test")


# ---------------------------------------------------------- second methods ---

def adder_run(tmp_path, name, probes=(), **settings):
    corner = typical_corner()
    cells = tmp_path / f"{name}.cells.spice"
    cells.write_text(extracted_netlist("FA_X1").read_text() + extracted_netlist("CMOS_FA_X1").read_text())
    body = benches.adder_deck(**settings).split("\n", 1)[1]
    if probes:
        body = body.replace(".endc", f"wrdata outputs.txt {' '.join(f'v({p})' for p in probes)}\n.endc")
    return ngspice(tmp_path / name, header(name, corner, cells) + body)


def logical_toggles(cycles):
    """Toggles of S0..S3 and COUT of a settled adder, from the stimulus alone."""
    levels = power.stimulus(benches.adder_inputs(), power.SEED, cycles)
    totals = []
    for cycle in range(cycles):
        a = sum(levels[f"A{bit}"][cycle] << bit for bit in range(benches.ADDER_BITS))
        b = sum(levels[f"B{bit}"][cycle] << bit for bit in range(benches.ADDER_BITS))
        totals.append(a + b + levels["CIN"][cycle])
    return sum(bin(before ^ after).count("1") for before, after in zip(totals, totals[1:]))


def test_adder_power_against_alpha_c_v_squared_f(tmp_path):
    """The loads' share of the adders' power, by simulation and by hand.

    Runs with and without the 20 fF loads differ by the loads' C V^2 for
    every pair of output edges. The edges are counted where each loaded
    output crosses half the supply, glitches of the rippling carry
    included; the stimulus alone shows fewer.
    """
    cycles = 20
    vdd = float(typical_corner()["vdd"])
    outputs = {adder: [f"{adder}_s{bit}" for bit in range(benches.ADDER_BITS)] + [f"{adder}_cout"]
               for adder, _ in benches.ADDERS}
    probes = [probe for names in outputs.values() for probe in names]
    loaded = adder_run(tmp_path, "loaded", probes=probes, cycles=cycles)
    bare = adder_run(tmp_path, "bare", cycles=cycles, load_ff=0)
    span = cycles * benches.PERIOD_NS * 1e-9
    wave = tmp_path / "loaded" / "outputs.txt"
    for adder in ("spl", "cmos"):
        edges = sum(crossings(wave, probes.index(probe), vdd / 2, 0.0, span) for probe in outputs[adder])
        hand = edges / 2 * benches.ADDER_LOAD_FF * 1e-15 * vdd ** 2 / span * 1e6
        share = figure(loaded, f"{adder}_power") - figure(bare, f"{adder}_power")
        print(f"{adder} adder load share: {share:.2f} uW simulated, {hand:.2f} uW by hand, "
              f"{edges} output edges ({logical_toggles(cycles)} without glitches)")
        assert 0.8 < share / hand < 1.25, adder


# The bench's 0.1 ns step reads the FA_X1 adder's rising carry 4 % slower than
# a 0.025 ns step does.
DELAY_TOLERANCE = 0.06


@pytest.fixture(scope="module")
def carry_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("carry")
    coarse = adder_run(folder, "coarse", cycles=0)
    fine = adder_run(folder, "fine", cycles=0, step_ns=benches.STEP_NS / 4)
    return coarse, fine


@pytest.mark.xdist_group("carry")
@pytest.mark.parametrize("adder", ["spl", "cmos"])
def test_adder_delay_at_a_finer_time_step(carry_runs, adder):
    """Each edge's carry delay at the bench's step and at a quarter of it."""
    coarse, fine = carry_runs
    for edge in ("rise", "fall"):
        value = figure(coarse, f"{adder}_delay_{edge}")
        print(f"{adder} carry delay {edge}: {value:.4f} / {figure(fine, f'{adder}_delay_{edge}'):.4f} ns")
        assert figure(fine, f"{adder}_delay_{edge}") == pytest.approx(value, rel=DELAY_TOLERANCE), edge


# A swap of the rise and fall measures shows above only where the two edges
# differ by more than the tolerance. They differ by 15 % in the CMOS_FA_X1
# adder, but by 0.4 % in the FA_X1 adder since FA_X1 was redrawn.
@pytest.mark.xdist_group("carry")
@pytest.mark.parametrize("adder", [
    pytest.param("spl", marks=pytest.mark.xfail(
        strict=True, reason="the redrawn FA_X1 adder's carry edges differ by 0.4 %, "
                            "so a swap of its rise and fall measures would not show")),
    "cmos"])
def test_adder_carry_edges_differ(carry_runs, adder):
    coarse, _ = carry_runs
    rise, fall = (figure(coarse, f"{adder}_delay_{edge}") for edge in ("rise", "fall"))
    assert abs(rise - fall) > DELAY_TOLERANCE * max(rise, fall)


def test_cell_with_more_than_one_pass_node_fails():
    with pytest.raises(benches.BenchError, match="pass nodes"):
        benches.chain_devices(ROOT / "build" / "netlist" / "FA_X1.spice")

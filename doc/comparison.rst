.. ----------------------------------------------------------------------------
.. comparison.rst    SPL cells against their CMOS references
.. ----------------------------------------------------------------------------

=======================================
spl13hv logic styles compared in SG13G2
=======================================

1. Conditions
=============

FA_X1 and XOR2_X1 are compared with the complementary-CMOS cells CMOS_FA_X1
and CMOS_XOR2_X1. All four are drawn with the same builder, in the same row
template and under the same rule table, and the CMOS outputs have the drive of
the SPL output inverter (doc/template.rst, section 6). Every figure is at the
typical corner, typ_3p30V_25C.

The figures come from commit 8834a65, the first with the Liberty of the
6 by 7 grid, its ``signoff run`` and ``python -m spl.compare``. Area is
sign-off's ``CELL.area_um2``.
Input capacitance is the largest pin capacitance in
``lib/spl13hv_typ_3p30V_25C.lib``. Delay is the slowest ``cell_rise`` or
``cell_fall`` of any arc and ``when`` in the same file, interpolated at a
0.2 ns input slew and 10 fF (``python -m spl.compare``). Power is the average
supply power of the cell in ``benches/power.sp``, as ``signoff run`` recorded
it in the ``power_CELL_foN`` rows. The bench drives every input with a
random sequence (seed 20261220) that toggles at exactly half of the 10 ns
cycle boundaries, with 1 ns edges, for 2 us. Each output is loaded with 1, 4
or 10 INV_RA_X1 inputs behind 100 um of Metal2, as in section 4 of *Single
Ended Pass-Transistor Logic: A comparison with CMOS and CPL*.

2. Figures
==========

The cells measured as follows.

================  ========  ==========  =========  ==========================
cell              area um2  input fF    delay ns   power uW, fanout 1, 4, 10
================  ========  ==========  =========  ==========================
FA_X1             64.51     6.13        0.823      52.3, 59.7, 74.3
CMOS_FA_X1        56.45     15.68       0.606      28.0, 35.0, 48.8
XOR2_X1           28.22     5.93        0.393      18.0, 21.2, 27.7
CMOS_XOR2_X1      42.34     12.53       0.274      21.3, 24.3, 30.3
sg13g2_xor2_1     14.52     5.75        0.193      not measured
kit adder         47.17     8.53        0.405      not measured
================  ========  ==========  =========  ==========================

The last two rows are context only, at 1.2 V on the kit's thin-oxide cells,
read from the kit's own ``sg13g2_stdcell_typ_1p20V_25C.lib`` at the same slew
and load. Their power was not measured, because the bench runs the project's
cells on 3.3 V thick-oxide models. The kit has no full adder cell, so the kit
adder is built as the plan's design review sets it (finding 5): two
``sg13g2_xor2_1`` give P = A ^ B and S = P ^ CI, and an ``sg13g2_mux2_1``
gives CO = P ? CI : A, the form of the SPL carry. Its area is that of the
three cells, its input capacitance the largest sum of the pins that one adder
input drives (CI: the second XOR's B and the multiplexer's A1), and its delay
the slowest path, here A or B through P to CO. A path through P adds the
slowest arc of the first XOR, loaded by the second XOR's A and the
multiplexer's S, to the slowest arc of the second stage at the first stage's
slowest output transition. The edges are not matched, so this delay is an
upper bound. The kit adder's figures were printed by ``python -m
spl.compare`` on 2026-12-21, with the ``spl/compare.py`` that added the kit
adder, from the kit's Liberty, which no build of the project changes.

3. Ratios
=========

The ratios below are SPL over CMOS. Sign-off records the area and power
ratios as goals without a bound (``fa_area_ratio``, ``fa_power_ratio_foN``,
``xor2_area_ratio``, ``xor2_power_ratio_foN``). The paper's column gives its
SPL full adder against the smallest full adder of its standard cell library
at 3.3 V.

==================  ===========  ===========  ======================================
ratio               full adder   XOR          paper, full adder
==================  ===========  ===========  ======================================
area                1.14         0.67         0.68 (276.04 against 405.72 um2)
input capacitance   0.39         0.47         not given
delay               1.36         1.43         slightly above 1 at 3.3 V
power, fanout 1     1.87         0.84         about 0.5 at every load
power, fanout 4     1.71         0.87         about 0.5 at every load
power, fanout 10    1.52         0.92         about 0.5 at every load
==================  ===========  ===========  ======================================

The paper's result holds for the XOR in area and only in part in power, and
it does not hold for the full adder. FA_X1 is 14 % larger than the mirror
adder and draws 1.5 to 1.9 times its supply power. Every pass source of the
SPL cell comes from an inverter inside the cell, and the second level needs P
restored to full swing and inverted, so FA_X1 holds nine inverters and three
keepers against the mirror adder's two output inverters. The bench does not
separate the share of those inverters, of the keepers' contention when a pass
node falls, or of the output inverters while a keeper lifts a pass node from
the pass high level, so the cause within the cell is not measured.

The bench takes the input edges from ideal sources, so it leaves out the
power that a driver spends on the input capacitance, where the SPL cells are
2.1 to 2.6 times lighter. Counted as alpha C V^2 f with the pin capacitances
above (100 edges a pin in 2 us at 3.3 V, all inputs), it adds 3.8 uW to FA_X1
and 11.3 uW to CMOS_FA_X1, and 2.6 uW to XOR2_X1 and 6.4 uW to
CMOS_XOR2_X1. With it, the full adder's ratio at fanout 4 becomes 1.37 and
the XOR's 0.78. This is a calculation, not a run.

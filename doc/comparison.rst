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

The figures of the current cells come from ``signoff run`` and ``python -m
spl.compare`` at commit 0fe017c, which holds the redrawn FA_X1 (section 4) and
the Liberty of the 6 by 7 grid. Area is sign-off's ``CELL.area_um2``. Input capacitance is
the largest pin capacitance in ``lib/spl13hv_typ_3p30V_25C.lib``. Delay is
the slowest ``cell_rise`` or ``cell_fall`` of any arc and ``when`` in the same
file, interpolated at a 0.2 ns input slew and 10 fF.

Power is the average supply power of the cell in ``benches/power.sp``, as
``signoff run`` recorded it in the ``power_CELL_foN`` rows. The bench drives
every input from an ideal source with a random sequence (seed 20261220) that
toggles at exactly half of the 10 ns cycle boundaries, with 1 ns edges, for
2 us. Each output is loaded with 1, 4 or 10 INV_RA_X1 inputs behind 100 um of
Metal2, as in section 4 of *Single Ended Pass-Transistor Logic: A comparison
with CMOS and CPL*. Driven power comes from ``benches/power_driven.sp`` (rows
``power_driven_CELL_fo4``). There each input pin is driven by an INV_RA_X1 of
its own, fed with the complement of the same sequence, and the figure is the
supply power of the drivers and the cell together at fanout 4. It charges the
heavier CMOS pins to the cell that has them.

2. Figures
==========

The cells measured as follows. The second row is the FA_X1 of step 3, which
the redesign of section 4 replaced; its figures come from commit 8834a65, and
its driven power from ``signoff sim`` of the ``power_driven`` bench at commit
5967927, before the redesign.

=====================  ========  ========  ========  ====================  =========
cell                   area um2  input fF  delay ns  power uW, fo 1, 4, 10  driven uW
=====================  ========  ========  ========  ====================  =========
FA_X1                  64.51     6.19      0.861     51.5, 58.9, 73.4      82.5
FA_X1 of step 3        64.51     6.13      0.823     52.3, 59.7, 74.3      83.1
CMOS_FA_X1             56.45     15.68     0.606     28.0, 35.0, 48.8      67.0
XOR2_X1                28.22     5.93      0.393     18.0, 21.2, 27.7      36.9
CMOS_XOR2_X1           42.34     12.53     0.274     21.3, 24.3, 30.3      42.2
sg13g2_xor2_1          14.52     5.75      0.193     not measured          not measured
kit adder              47.17     8.53      0.405     not measured          not measured
=====================  ========  ========  ========  ====================  =========

The last two rows are context only, at 1.2 V on the kit's thin-oxide cells,
read from the kit's own ``sg13g2_stdcell_typ_1p20V_25C.lib`` at the same slew
and load. Their power was not measured, because the benches run the project's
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
spl.compare`` on 2026-12-21, from the kit's Liberty, which no build of the
project changes.

3. Ratios
=========

The ratios below are SPL over CMOS. Sign-off records the area and power
ratios as goals without a bound (``fa_area_ratio``, ``fa_power_ratio_foN``,
``fa_driven_power_ratio_fo4`` and the same for ``xor2``). The paper's column
gives its SPL full adder against the smallest full adder of its standard cell
library at 3.3 V.

==================  ===========  ===============  ===========  ======================================
ratio               full adder   step 3 adder     XOR          paper, full adder
==================  ===========  ===============  ===========  ======================================
area                1.14         1.14             0.67         0.68 (276.04 against 405.72 um2)
input capacitance   0.40         0.39             0.47         not given
delay               1.42         1.36             1.43         slightly above 1 at 3.3 V
power, fanout 1     1.84         1.87             0.84         about 0.5 at every load
power, fanout 4     1.68         1.71             0.87         about 0.5 at every load
power, fanout 10    1.51         1.52             0.91         about 0.5 at every load
driven, fanout 4    1.23         1.24             0.87         not given
==================  ===========  ===============  ===========  ======================================

The paper's halving of power does not carry over to the full adder here, and
it holds for the XOR in area and only in part in power. With ideal inputs
FA_X1 draws 1.5 to 1.8 times the mirror adder's supply power. With each input
driven by the same INV_RA_X1, the mirror adder's 2.5 times heavier pins cost
it 32 uW of driver power against FA_X1's 24 uW, and the ratio falls to 1.23.
The XOR's ratio stays at 0.87, because CMOS_XOR2_X1's drivers cost 18 uW
against XOR2_X1's 16 uW.

The driven figures were compared once with an estimate from the typical
Liberty: the ideal-source figure, plus for each pin the switching power of
its capacitance and the internal energy of its driver at that load
(``tests/test_power_driven.py``). Every cell's driven figure lies 5 to 10 %
under its estimate, because the drivers' edges are sharper than the bench's
1 ns edges and the cell itself then draws less.

4. FA_X1 candidates
===================

FA_X1 was redrawn for power. A split of the step 3 cell's supply current on
the fo4 bench, made before the redesign and not repeated here, put 44 of its
59 uW in node charging, 25.7 uW in its inner inverters against 11.7 uW in the
mirror adder's two stages, and 5.8 uW in its keepers. The candidates below were netlisted in xschem
(``cells/FA_X1/candidates/``, ``make candidates``) and measured on
schematics, with wiring added on every node as 0.64 times the node's device
capacitance. The device capacitance of each node is the gate and diffusion
charge of its devices, taken from one ngspice run of each device kind over
the full swing. The ratio 0.64 was taken from the extracted step 3 cell
before the redesign and was not measured again here. A one-off sum over the
extracted netlist of the redesign, with these device figures, puts its wiring
at 0.86 of the device capacitance when a coupling capacitor counts at both of
its nodes; that sum is not part of ``make candidates``.

The candidates are these:

=============  =======  =================================================================
candidate      devices  structure
=============  =======  =================================================================
step3          27       P = A ^ B restored to full swing; S from P and PN on the gates with
                        CI and its complement CB and CN as sources; CON = P ? CN : AN
cisum          25       as step3, but CI and CN on the gates of the sum and P and PN its
                        sources, so the CB inverter goes
bdd            26       flat two-level trees under B, BN and then A, AN; leaves CB, CN and
                        the rails; no restored inner node
cilast         26       flat two-level trees under A, AN and then CI, CN; leaves BN, BB and
                        the rails
=============  =======  =================================================================

Sizing variants change the named inverters to the least width (0.30 um) or
widen devices within the rule table. Every candidate passes the device rules
of ``make check-rules`` and the truth tables of ``make check-corners`` at
``mos_sf`` and ``mos_fs``, -40 C and 125 C, with the drawn keepers. Power is
at fanouts 1, 4 and 10 of the power bench, and delay is every arc at 0.2 ns
and 10 fF at the typical corner, from the characteriser. The ripple delay is
that of the block's 4-bit adder: the slowest A or B to CO of the first bit,
two CI to CO, and CI to S of the last bit. These are schematic figures.

The run ``build/candidates/run-20261221-101651-mpyvo9u4`` of ``make
candidates`` gave the figures below. The ratio is to CMOS_FA_X1's extracted
35.0 uW at fo4. *Carry only* marks a candidate that meets the CI to CO bound
but not the ripple bound. ``step3_ab_min``'s CI to CO delay lies 7 fs over
step 3's, and it misses the ripple bound in any case.

=====================  =====================  ==========  ==========  ===========  =========  ==========
candidate              power uW, fo 1, 4, 10  fo4 / CMOS  slowest ns  CI to CO ns  ripple ns  admitted  
=====================  =====================  ==========  ==========  ===========  =========  ==========
step3                  52.0, 59.3, 73.9       1.69        0.790       0.412        2.119      reference
step3_inner_min        43.9, 51.3, 65.7       1.46        1.125       0.529        2.807      no
cisum                  50.4, 57.6, 72.2       1.65        0.819       0.371        1.996      yes
cisum_ab_min           49.1, 56.7, 71.3       1.62        0.959       0.371        2.125      carry only
cisum_an_bn_min        50.6, 58.2, 72.9       1.66        1.016       0.371        2.194      carry only
cisum_p_strong         51.4, 58.8, 73.3       1.68        0.861       0.373        2.043      yes
cisum_pn_strong        52.4, 59.8, 74.3       1.71        0.873       0.373        2.042      yes
cisum_p_strong_ab_min  50.2, 57.9, 72.5       1.65        1.002       0.373        2.183      carry only
cisum_abp_min          45.2, 52.6, 66.9       1.50        1.131       0.434        2.491      no
bdd                    41.8, 49.1, 63.6       1.40        0.649       0.551        2.321      no
bdd_ab_min             39.9, 47.1, 61.7       1.35        0.763       0.552        2.506      no
bdd_inner_min          37.7, 45.0, 59.5       1.28        1.026       0.748        3.263      no
cilast                 41.6, 48.9, 63.4       1.40        0.649       0.478        2.007      no
cilast_ab_min          39.1, 46.3, 60.8       1.32        1.026       0.480        2.225      no
cilast_inner_min       37.6, 44.8, 59.4       1.28        1.026       0.558        2.448      no
cilast_last_wide       42.4, 49.6, 64.2       1.42        0.656       0.475        1.994      no
cilast_first_wide      43.7, 51.0, 65.5       1.46        0.675       0.462        1.967      no
cilast_cn_strong       43.0, 50.3, 64.8       1.44        0.649       0.451        1.924      no
cilast_cn_wide         45.1, 52.3, 66.9       1.49        0.674       0.433        1.881      no
cilast_ab_min_cn       40.5, 47.7, 62.2       1.36        1.026       0.454        2.147      no
step3_ab_min           50.7, 58.3, 72.9       1.66        1.004       0.412        2.243      no
step3_abp_min          48.0, 55.7, 70.4       1.59        1.121       0.409        2.326      carry only
=====================  =====================  ==========  ==========  ===========  =========  ==========

FA_X1 is drawn as ``cisum``. The candidates are admitted where their CI to
CO delay and their ripple delay are no worse than step 3's, and the one of
least fo4 power is taken. The CI to CO bound alone would take
``step3_abp_min``, at 55.7 uW. Its inner inverters at the least width make its
slowest arc 42 % slower and its ripple delay 10 % slower than step 3's, so the
ripple bound is added to keep the adder's delay. ``cisum_ab_min`` misses that
bound by 6 ps (0.3 %), which is inside the error of the schematic figures. It
would also need about two more sites, because its 0.30 um BB inverter cannot
share diffusion with its 0.60 um neighbours in the row template.

No flat tree is admitted. Their CI to CO delay is 16 % (``cilast``) and 34 %
(``bdd``) over step 3's, and the nearest sizing tried (``cilast_cn_wide``)
is still 5 % over, because CI or CN must either drive a gate whose source is
an unrestored pass node or pass through two series devices. Every form whose carry stays fast
needs P = A ^ B restored, and with it its inverter, keeper and complement.
Those forms stay near 1.6 to 1.7 times the mirror adder's supply power.

After extraction the drawn cell measured as follows, against step 3's
extracted cell (sections 2 and 3). The delays are read from the typical
Liberty of each at 0.2 ns and 10 fF, the step 3 ones from commit d6b06fc.

==========================  =============  ============
figure                      FA_X1 step 3   FA_X1
==========================  =============  ============
devices                     27             25
area, um2                   64.51          64.51
power at fo4, uW            59.73          58.88
driven power at fo4, uW     83.07          82.50
CI to CO delay, ns          0.368          0.348
ripple delay, ns            2.003          2.002
slowest arc, ns             0.823          0.861
==========================  =============  ============

The redesign saves 1.4 % of supply power and 5 % of CI to CO delay, and its
slowest arc (A to CO) is 4.6 % slower. The schematic figure of ``cisum``
(57.6 uW) lies 2.2 % under the extracted one. The power of 1.3 to 1.4 times
the mirror adder that the redesign aimed at is missed: FA_X1 stays at 1.68
times on supply alone and 1.23 times with driven inputs, against the 1.1
aimed at. The aim rested on the flat trees, whose carry is too slow.

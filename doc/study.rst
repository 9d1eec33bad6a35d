=================================================================
Study: supply floor, optimum supply, pass chains and 4-bit adders
=================================================================

.. Written by study/report.py from the values of a sign-off run; make study rewrites it.

All figures below come from one run: signoff run signoff/spl13hv.toml at 0fe017c, values written 2026-12-21 10:51 UTC.
The study benches are decks and a command under benches/ and study/, run once by
sign-off as recorded rows
without bounds (signoff/study.toml). Nothing here is a pass mark. The paper is
"Single Ended Pass-Transistor Logic: A comparison with CMOS and CPL".

1. Conditions
=============

The following settings hold for every table. The counts of random cycles are cut
from the paper's 2 us (200 cycles) by count, to keep the study inside the CI budget.

+--------------+------------------------------------------------------------------------------------------------+
| item         | setting                                                                                        |
+==============+================================================================================================+
| models       | kit typical (tt, 3.3 V, 25 C) unless a row says otherwise                                      |
+--------------+------------------------------------------------------------------------------------------------+
| inputs       | seeded random, activity 0.5, 100 MHz, 1 ns edges (spl/power.py, seed 20261220)                 |
+--------------+------------------------------------------------------------------------------------------------+
| FA_X1 sweep  | 40 random cycles for power; 8 vectors held 50 ns each for function and delay                   |
+--------------+------------------------------------------------------------------------------------------------+
| pass chains  | 20 random cycles for power; one rise and one fall for delay                                    |
+--------------+------------------------------------------------------------------------------------------------+
| 4-bit adders | 50 random cycles for power; one CIN rise and fall with every bit propagating                   |
+--------------+------------------------------------------------------------------------------------------------+
| netlists     | extracted cells (FA_X1, CMOS_FA_X1, INV_RA_X1); chain devices from INV_RA_X1's schematic sizes |
+--------------+------------------------------------------------------------------------------------------------+

2. Supply floor
===============

The floor bench (study/floor.py) sweeps the gate of INV_RA_X1's pass NMOS and of its
restoring inverter's PMOS at their drawn sizes with 0.1 V across the channel and no
source-bulk voltage. VT is taken by constant current (100 nA times W/L) and, as a second
method, by linear extrapolation at the largest transconductance. The floor is VTN + |VTP|
and the optimum is the paper's 2 (VTN + |VTP|) (section 7), both by constant current.
The fast corner's row is the bench's own run of the kit's ff models at 3.6 V and -40 C.

+-----------------+------------+------------+------------+------------+-----------+---------------+
| corner          | VTN cc (V) | VTN gm (V) | VTP cc (V) | VTP gm (V) | floor (V) | 2 x floor (V) |
+=================+============+============+============+============+===========+===============+
| typ_3p30V_25C   | 0.609      | 0.659      | 0.627      | 0.650      | 1.236     | 2.471         |
+-----------------+------------+------------+------------+------------+-----------+---------------+
| slow_3p00V_125C | 0.597      | 0.666      | 0.582      | 0.597      | 1.180     | 2.359         |
+-----------------+------------+------------+------------+------------+-----------+---------------+
| ff_3p60V_m40C   | 0.576      | 0.615      | 0.613      | 0.645      | 1.190     | 2.379         |
+-----------------+------------+------------+------------+------------+-----------+---------------+

The paper gives about 1.3 V as the floor of its process (section 5.2); here the floor is
1.24 V at the typical corner.

3. Optimum supply of FA_X1
==========================

The sweep runs FA_X1's extracted netlist from 1.2 V to 3.6 V in steps
of 0.1 V, each output loaded as in the power bench (four INV_RA_X1 inputs
and 100 um of Metal2). A point is functional when both outputs read above 0.9 or below 0.1
of the supply 2 ns before each of the eight input steps ends. Delay is the slowest 50 %
input to 50 % output of those steps, power is the supply power at random inputs, and the
power-delay product (PDP) is their product. FA_X1 has no VDDL pin, so the plan's VDDL at
VDD - 0.8 V does not apply to it. The table lists every point that was run.

+------------+------------+------------+------------+----------+
| supply (V) | functional | delay (ns) | power (uW) | PDP (fJ) |
+============+============+============+============+==========+
| 1.2        | no         | -          | 1.81       | -        |
+------------+------------+------------+------------+----------+
| 1.3        | no         | -          | 3          | -        |
+------------+------------+------------+------------+----------+
| 1.4        | yes        | 37.3       | 5.85       | 218      |
+------------+------------+------------+------------+----------+
| 1.5        | yes        | 17.4       | 9.36       | 163      |
+------------+------------+------------+------------+----------+
| 1.6        | yes        | 9.96       | 12.9       | 129      |
+------------+------------+------------+------------+----------+
| 1.7        | yes        | 6.57       | 15         | 98.9     |
+------------+------------+------------+------------+----------+
| 1.8        | yes        | 4.78       | 16.8       | 80.2     |
+------------+------------+------------+------------+----------+
| 1.9        | yes        | 3.73       | 18.6       | 69.4     |
+------------+------------+------------+------------+----------+
| 2.0        | yes        | 3.05       | 20.6       | 62.9     |
+------------+------------+------------+------------+----------+
| 2.1        | yes        | 2.59       | 22.7       | 58.9     |
+------------+------------+------------+------------+----------+
| 2.2        | yes        | 2.26       | 25         | 56.6     |
+------------+------------+------------+------------+----------+
| 2.3        | yes        | 2.01       | 27.5       | 55.4     |
+------------+------------+------------+------------+----------+
| 2.4        | yes        | 1.82       | 30.2       | 55       |
+------------+------------+------------+------------+----------+
| 2.5        | yes        | 1.67       | 33.1       | 55.2     |
+------------+------------+------------+------------+----------+
| 2.6        | yes        | 1.54       | 36.2       | 55.9     |
+------------+------------+------------+------------+----------+
| 2.7        | yes        | 1.44       | 39.5       | 57.1     |
+------------+------------+------------+------------+----------+
| 2.8        | yes        | 1.36       | 43         | 58.5     |
+------------+------------+------------+------------+----------+
| 2.9        | yes        | 1.29       | 46.8       | 60.3     |
+------------+------------+------------+------------+----------+
| 3.0        | yes        | 1.23       | 50.7       | 62.3     |
+------------+------------+------------+------------+----------+
| 3.1        | yes        | 1.19       | 54.8       | 65       |
+------------+------------+------------+------------+----------+
| 3.2        | yes        | 1.15       | 59.1       | 68.1     |
+------------+------------+------------+------------+----------+
| 3.3        | yes        | 1.12       | 63.6       | 71.4     |
+------------+------------+------------+------------+----------+
| 3.4        | yes        | 1.09       | 68.4       | 74.8     |
+------------+------------+------------+------------+----------+
| 3.5        | yes        | 1.07       | 73.5       | 78.3     |
+------------+------------+------------+------------+----------+
| 3.6        | yes        | 1.04       | 78.8       | 81.9     |
+------------+------------+------------+------------+----------+

Not functional: 1.2 V, 1.3 V.
The lowest supply from which FA_X1 passes all eight vectors at every point up to
3.6 V is 1.4 V. The least PDP, 55 fJ, is at 2.4 V; the paper's
optimum 2 (VTN + |VTP|) is 2.47 V at the typical corner, so the measured
optimum lies -0.07 V from it.
At 1.5 V and below the delay exceeds the 10 ns input period, so the
power there is that of a cell which does not settle every cycle.
The plot is build/study/sweep.png.

4. Pass chain of 60 stages
==========================

Each chain is 60 series pass NMOS with gates at VDD, driven and loaded by INV_RA_X1
cells, with a buffer after every k stages and a restoring inverter at VDD at the end.
With one supply the buffers are restoring inverters (inverter and keeper) at 3.3 V;
with two they are simple inverters at VDDL, 2.5 V. Devices take INV_RA_X1's schematic
sizes and the kit's junction estimates, with no wiring capacitance. k runs over the
paper's 1 to 6 and over 10, added to see past that range. The table gives each chain's power,
slower-edge delay and PDP.

+----+---------+---------------------+---------------------+-------------------+-----------------------+-----------------------+---------------------+
| k  | buffers | power 1 supply (uW) | delay 1 supply (ns) | PDP 1 supply (fJ) | power 2 supplies (uW) | delay 2 supplies (ns) | PDP 2 supplies (fJ) |
+====+=========+=====================+=====================+===================+=======================+=======================+=====================+
| 1  | 60      | 223                 | 8.92                | 1990              | 88.2                  | 7.35                  | 648                 |
+----+---------+---------------------+---------------------+-------------------+-----------------------+-----------------------+---------------------+
| 2  | 30      | 141                 | 6.57                | 926               | 61.5                  | 5.34                  | 328                 |
+----+---------+---------------------+---------------------+-------------------+-----------------------+-----------------------+---------------------+
| 3  | 20      | 116                 | 5.93                | 688               | 53                    | 4.81                  | 255                 |
+----+---------+---------------------+---------------------+-------------------+-----------------------+-----------------------+---------------------+
| 4  | 15      | 104                 | 5.78                | 600               | 49.7                  | 4.63                  | 230                 |
+----+---------+---------------------+---------------------+-------------------+-----------------------+-----------------------+---------------------+
| 5  | 12      | 97.3                | 5.79                | 564               | 48.2                  | 4.71                  | 227                 |
+----+---------+---------------------+---------------------+-------------------+-----------------------+-----------------------+---------------------+
| 6  | 10      | 93.8                | 5.91                | 555               | 47.6                  | 4.79                  | 228                 |
+----+---------+---------------------+---------------------+-------------------+-----------------------+-----------------------+---------------------+
| 10 | 6       | 93.1                | 6.96                | 648               | 50                    | 5.47                  | 273                 |
+----+---------+---------------------+---------------------+-------------------+-----------------------+-----------------------+---------------------+

Over the paper's spacings of 1 to 6 the least PDP falls at a buffer every 6 stages with one
supply and every 5 with two. Over every spacing run it falls at 6 and 5, and the least
delay at 4 and 4. The paper finds the optimum PDP at a buffer every 4 or 5 stages in
both cases (section 3.3).
With one supply, spacings from 7 to 9 were not run, so the optimum
lies between 6 and 9.
Two supplies take 0.40 to 0.54 times the power of one, spacing for spacing.
The plot of power against delay is build/study/chain.png.

5. 4-bit ripple carry adders
============================

The bench rebuilds the two adders of block adder4, four FA_X1 and four CMOS_FA_X1 in
ripple, from their extracted cells and without the block's routing, with 20 fF on each
sum and on the carry out (paper, section 5.2). Power is the adder's total supply power;
delay is carry in to carry out with every bit propagating, slower edge. The two-supply
adder joins this table with its cells in step 6.

+------------+------------+------------------+----------+
| adder      | power (uW) | carry delay (ns) | PDP (fJ) |
+============+============+==================+==========+
| FA_X1      | 189        | 1.38             | 261      |
+------------+------------+------------------+----------+
| CMOS_FA_X1 | 121        | 1.63             | 197      |
+------------+------------+------------------+----------+

The FA_X1 adder takes 1.56 times the CMOS adder's power and 0.85 times its carry delay.
The paper reports half the standard-cell power or less for its SPL adders, with a longer
delay (section 5.2).

6. Second methods
=================

tests/test_study.py compares each kind of study figure that sign-off does not re-simulate
with a second method. The floor's two VT methods must agree within 0.15 V for each device.
The adders' power is compared with alpha C V^2 f of their 20 fF loads: the difference of
runs with and without the loads against the loads' C V^2 for every pair of output edges,
counted where each output crosses half the supply. The adders' carry delay of each edge
is compared with a run at a four times finer time step. These tests run in CI on every
change, before sign-off; doc/design_review.rst, section 9, gives their figures.

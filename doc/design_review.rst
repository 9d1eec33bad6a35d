.. ----------------------------------------------------------------------------
.. design_review.rst    Design review findings of spl13hv and their coverage
.. ----------------------------------------------------------------------------

=====================
spl13hv design review
=====================

1. Review
=========

The plan of the library, *spl13hv: single-rail pass-transistor cells for
SG13G2 thick-oxide rows*, was reviewed once before any design work. The review
was made in three passes, each of which looked for one kind of failure across
the whole design: ordinary operation, limits and mode changes, and budgets.
Every finding was checked against the plan and the kit, and the plan was
changed.

A second review was taken along with the first issue. Its two cases concern
the level restorer LSH_X1 and the carry cells CARRY_P and CARRY_N, none of
which exists yet. The cases were found by reading the plan and the
specification, without simulation, and nothing was simulated to judge them.

Steps are those of the order of work in section 13 of the plan. A part that is
not built yet has a row in the pending list (``signoff/pending``), and the
row's reason states what the part must do.

Each finding is given one of the severities below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Severity
     - Meaning
   * - blocks release
     - The first release cannot be cut, for example because CI cannot end
       within its time limit.
   * - wrong result
     - A cell or block does not do what its views claim, or a defective part
       passes sign-off.
   * - costly rework
     - A run or a study is void and must be redone.
   * - minor
     - A context figure is wrong, and no product view is affected.

2. Findings of the first review
===============================

The first review found five cases that failed. Each is listed below with the
change made to the plan and the check that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI on a 2-core machine. About 14,700 characterisation transients
       (68 arc states, two edges, 36 grid points, three corners) at 0.5 s each
       take 60 minutes on 2 cores. That alone fills the time CI may take,
       before sign-off, the block flow and the own checks have run.
     - blocks release
     - CI is budgeted at 120 core-minutes, with a 2-core machine as the design
       case (plan section 12). Models are loaded once per arc, both edges
       share one transient, and only the slowest side state gets the full
       grid. The fast corner joins CI only after a measured run shows room.
       Power and study rows run at the typical corner only, with that reason
       in the row.
     - CI wall time and the run count of each step, reported for every issue
       (section 4 for the first issue, with a 2-core run). The grid was
       sized to 5 by 5 from measured runs in step 2 (section 6.3), where
       ``.ci/run`` also prints the CPU time of every step. The fast corner in
       step 7 (row ``release1:corner:fast_3p60V_m40C``).
   * - 2
     - Two-supply chain, bit 1, with a1 = 1, b1 = 0 and c1 = 1. Both carry
       stages were non-inverting, because CI passed two inverters, yet the
       chain alternated CARRY_P and CARRY_N with inverted operands. CARRY_N
       gave MAJ(0, 1, 1) = 1, which was read as the inverted carry, so C2 = 0.
       Every propagate vector on an even stage was wrong. No check saw it,
       because each cell matched its own model and the block matched its own
       schematic.
     - wrong result
     - Both stages invert. CARRY_P gives CO_N = !MAJ(A, B, CI) and CARRY_N
       gives CO = MAJ(A, B, !CI_N), as in section 5.1 of *Single Ended
       Pass-Transistor Logic: A comparison with CMOS and CPL*. Operands stay
       true at the pins, and CI is buffered by two VDDL inverters. Every
       adder of the block is proved equal to a + b + cin over all 512 vectors
       with the Verilog models of the cells, and a few vectors are run in
       ngspice on the extracted block.
     - ``make check-block`` in step 3 (row ``release1:check:check-block``).
       The ``logic`` check on CARRY_P and CARRY_N and the two-supply adder in
       step 6 (rows ``release1:cell:CARRY_P``, ``release1:cell:CARRY_N``,
       ``release1:block:adder_dual``).
   * - 3
     - A carry at VDDL (2.5 V at tt) drives XOR2_X1 or an output cell whose
       input inverter runs on 3.3 V. The PMOS sees 0.8 V against a threshold
       of 0.63 V and draws 1.2 to 2.9 uA for every high carry, 24 to 58 times
       the bound of 50,000 pA. STA also times a full-swing table for a
       reduced-swing input.
     - wrong result
     - No VDD gate may see a VDDL level. LSH_X1 restores a VDDL swing to VDD
       through a VDDL inverter, a pass device and a version A output, and the
       carries of the block reach the sums and outputs only through it. A
       netlist walk fails where an output of the VDDL domain drives anything
       but a carry-in or an LSH_X1 input.
     - Spec rows ``static_LSH_X1`` and ``static_adder4_dual`` in step 6,
       widened by the second review (section 3). The domain walk of
       ``make check-block`` in step 3.
   * - 4
     - The supply sweep of the study at 1.2 V, tt. The pass high level is
       about 0.6 V, at the NMOS threshold, and the restoring inverter does not
       switch within a 10 ns period. The measures fail and the run is void.
     - costly rework
     - The sweep starts at the lowest supply at which FA_X1 passes all eight
       vectors at each corner. Lower points are listed in the bench's
       ``may_fail`` and reported as not functional.
     - The ``sweep`` bench under sign-off (section 9). It runs at the
       typical corner only, from 1.2 V; 1.2 and 1.3 V do not pass and are
       reported as not functional in doc/study.rst. Sign-off drops a row
       that misses a point, so the delay and power-delay rows start at the
       lowest passing supply in place of a ``may_fail`` list.
   * - 5
     - The 1.2 V context adder of two ``sg13g2_xor2_1`` and one
       ``sg13g2_a21o_1``, with A = 1, B = 0 and CI = 0. No input of the a21o
       receives the generate term, so no wiring gives the majority.
     - minor
     - The carry is taken from ``sg13g2_mux2_1`` as P ? CI : A, the form of
       the SPL carry.
     - ``python -m spl.compare`` (the kit adder row of doc/comparison.rst)
       and ``tests/test_compare.py`` (section 9).

3. Cases of the second review
=============================

Both cases of the second review hold. The parts they concern are not built, so
each rule is carried by the pending rows of those parts until step 6 builds
them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Carried by
   * - 1
     - The locked row ``static_LSH_X1`` names the state with A held at VDDL.
       The VDDL inverter then outputs 0 V, the pass node is low, Y is high and
       the keeper is off, so the row reads only off-state leakage and passes
       with the keeper removed. The state at risk is A = 0, in which the pass
       node is driven high and the keeper can feed current from VDD back into
       VDDL. ``static_adder4_dual`` does not close the gap. Four shifters at
       150 nA each, three times the cell bound, draw 600 nA and pass its bound
       of 800,000 pA, and a signed sum of the supply currents cancels the
       current from VDD into VDDL.
     - wrong result
     - The static bench of LSH_X1 must drive A with a VDDL swing, measure
       A = 0 after a fall from VDDL as well as A at VDDL, and print the worse.
       Both two-supply benches must take the current of each supply as a
       magnitude.
     - Rows ``spl13hv:spec:static_LSH_X1`` and
       ``spl13hv:spec:static_adder4_dual``, step 6.
   * - 2
     - LSH_X1 (Y = A) is the only non-inverting one-input cell of the library,
       and nothing in its Liberty keeps a tool from inserting it as a buffer
       in a VDD-only block. With VDDL unconnected, A = 1 pulls the pass node
       low and Y goes high. When A returns to 0 nothing drives the node up,
       so Y stays high while the Verilog model shows Y = A. CARRY_P and
       CARRY_N are likewise open to automatic selection as majority gates,
       which puts VDDL levels on VDD gates.
     - wrong result
     - Liberty must mark LSH_X1, CARRY_P and CARRY_N ``dont_use``, mark
       LSH_X1 as a level shifter, and relate each signal pin to its supply
       (VDD or VDDL) and that supply's voltage. The datasheets must state
       that these cells are instantiated by hand.
     - Rows ``release1:cell:LSH_X1``, ``release1:cell:CARRY_P`` and
       ``release1:cell:CARRY_N``, step 6 for Liberty and step 7 for the
       datasheets.

Case 1 was checked against the structure of LSH_X1 in section 3 of the plan.
A drives a VDDL inverter whose output feeds the source of the pass device, and
a version A output inverter on VDD restores the pass node. A high level on A
therefore gives a low pass node, and the node is driven high only when A = 0.
At tt it then rises to about 2.5 V, the lower of VDDL and the pass high level
(2.50 V in the table of section 1 of the plan). The same table gives 1.7 uA for
a 3.3 V inverter with its input at that level, 34 times the cell bound, so a
missing keeper shows only in the state A = 0.

With the keeper in place the node is pulled to VDD, and the pass device sits
between VDD and VDDL with its gate at VDD. Its current flows from VDD into
VDDL, and its size depends on how far VDDL lies above the pass high level.
From the table of section 1 and the corner voltages, that difference is 0 V at
tt, -0.05 V at ss 125 C and +0.02 V at ff -40 C. None of these currents has
been measured, because LSH_X1 does not exist yet.

For case 2, LSH_X1 is the only cell whose function is Y = A on one input. The
other single-input cells (INV_RA_X1, INV_RD_X4) invert, and TIEHI and TIELO
have no input.

4. Coverage in the first issue
==============================

The first issue covers the items below with runs of its own. The CI figures
come from ``.ci/run`` on clean clones of main, once on the machine's 8 cores
and once under ``taskset -c 0,1``, each with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Check or run
     - Result
   * - Restoring PMOS removed from INV_RA_X1
     - Fault ``tests/faults/keeper_removed.patch`` under the ``faults`` check
       of ``signoff run``, which must turn ``spec:static_INV_RA_X1`` from pass
       to fail
     - caught: 3.50 uA at typ_3p30V_25C and 2.68 uA at slow_3p00V_125C, against
       0.79 pA and 45.7 pA for the clean cell and a bound of 50,000 pA
   * - Static bench against a second simulation
     - ``tests/test_static.py``: the bench on a netlist without the keeper,
       against an operating point with the restoring inverter's input forced
       to the pass high level
     - ratio 1.14 at typ_3p30V_25C and 1.25 at slow_3p00V_125C, within the
       test's 0.75 to 1.33
   * - CI wall time, 8 cores
     - ``.ci/run``
     - 62 s
   * - CI wall time, 2 cores
     - ``taskset -c 0,1 bash .ci/run``
     - 83 s

The steps of the two CI runs took the times below. Characterisation ran two
ngspice processes (31 transients) at each corner, one for the arc of
INV_RA_X1 and one for its pin capacitance and leakage.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Step
     - Runs
     - 8 cores (s)
     - 2 cores (s)
   * - views
     - 3 xschem netlists, 3 KLayout layouts, LEF, 3 ``signoff extract``
     - 14.9
     - 14.3
   * - liberty
     - 2 ngspice runs at each of 2 corners, Liberty and Verilog
     - 10.8
     - 11.9
   * - block
     - xschem, one OpenROAD flow, one KLayout GDS merge
     - 1.8
     - 1.8
   * - unit
     - 88 pytest tests
     - 16.6
     - 18.2
   * - signoff
     - ``signoff run signoff/spl13hv.toml``, whole
     - 17.5
     - 36.0

5. Review of the first landing
==============================

The first landing was rebuilt on a clean clone with an empty HOME and read
again. A random fault draw (seed 20261220, ten faults) was run on it, and nine
of the ten faults were caught. The findings below were mended in the second
issue, and each is covered by the tests named in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Finding
     - Change
     - Covered by
   * - 1
     - The specification's limits file changed. The texts of
       ``static_LSH_X1`` and ``static_adder4_dual`` now state the worse of
       both input states and each supply current as a magnitude. No bound
       moved.
     - The locked file was copied unchanged into ``signoff/``, and the two
       pending rows were shortened to what the locked text does not say.
     - ``signoff lock`` and the ``lock`` check of ``signoff run``.
   * - 2
     - The cell LEF gave no gate or diffusion area, so an antenna check of
       the block could not fail.
     - ``spl/lef.py`` traces each signal pin's net in the layout and writes
       ``ANTENNAMODEL OXIDE1`` with ``ANTENNAGATEAREA`` (inputs) or
       ``ANTENNADIFFAREA`` (outputs) on Metal2. A pin without a gate or a
       diffusion on its net stops the LEF. The block flow runs
       ``check_antennas`` after routing, prints the net and pin violation
       counts and fails on any violation or on a count it cannot read
       (``block/antenna.tcl``).
     - ``tests/test_lef.py`` (gate area of INV_RA_X1/A against the device
       table, diffusion area of Y against Magic's drain areas, a pin with no
       gate and an output with no diffusion). ``tests/test_antenna.py`` (a
       Metal2 wire just past and just inside the ratio of the technology LEF,
       missing, garbled and doubled count lines).
   * - 3
     - The draw set the flow's tapcell distance to 60 um and nothing failed,
       because every row of adder4 (31.68 um) is narrower than one tap pitch.
     - The TAP placement and the pitch check moved to ``block/taps.tcl``. The
       check measures every placed row, left edge to left edge, and prints the
       widest pitch of the block.
     - ``tests/test_taps.py`` on rows of 70 um and more (pitch 29.76 um
       passes, 30.24 um fails, a missing end TAP fails, the widest pitch in
       both orders) and on an 80 um floorplan with the flow's own placement,
       where the 60 um distance of ``tests/faults/tap_distance_60.patch``
       fails. The block itself cannot show it yet, so the fault stays on
       the pending list (``release1:fault:tap_distance_60``).
   * - 4
     - Sign-off re-simulates pin capacitance loosely, so a characteriser
       error of about 20 % would pass. The Liberty writer wrote negative
       transitions from a broken measurement.
     - The Liberty writer refuses a delay, transition or capacitance that is
       zero, negative or not a finite number.
     - ``tests/test_capacitance.py`` (INV_RA_X1/A against a deck of its own,
       within 5 %, with cases 4 % and 6 % off) and the
       ``test_non_positive_*`` tests of ``tests/test_liberty.py``.
   * - 5
     - Two characterisations into one output folder shared their worker
       folders.
     - Each run makes a run folder of its own under ``build/char`` with a
       folder for each worker, and replaces the shared results file whole.
     - ``tests/test_characterise.py`` (two runs of one corner started at
       once) and ``tests/test_ngspice.py``.
   * - 6
     - ``spl/characterise.py`` and ``spl/liberty.py`` imported each other.
     - The corner table (``spl/corners.py``), the logic functions
       (``spl/functions.py``), the arc plan (``spl/arcs.py``) and the ngspice
       runner (``spl/ngspice.py``) are modules of their own, and imports run
       one way. The CI step that builds netlists, GDS, LEF and extracted
       netlists is now called ``cells``.
     - ``tests/test_corners.py``, ``tests/test_functions.py``,
       ``tests/test_arcs.py``. The Liberty files rebuilt after the change
       were identical to the committed ones.
   * - 7
     - The static bench's second simulation ran on the xschem netlist, not on
       the extracted netlist that the bench reads.
     - The test reads ``build/extracted/INV_RA_X1.spice`` and finds the
       keeper and the pass device by their connections and sizes.
     - ``tests/test_static.py``.

The figures below were printed by ``pytest -s tests/test_static.py
tests/test_capacitance.py`` on the views built in this issue.
The static current is that of the bench with the keeper removed, against an
operating point with the restoring inverter's input forced to the pass high
level.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - typ_3p30V_25C
     - slow_3p00V_125C
   * - INV_RA_X1/A rise capacitance, Liberty and deck (fF)
     - 4.0839, 4.0832
     - 3.9779, 3.9742
   * - INV_RA_X1/A fall capacitance, Liberty and deck (fF)
     - 4.0835, 4.0823
     - 3.9777, 3.9724
   * - static current without keeper, bench and forced point (uA)
     - 3.501, 3.019 (ratio 1.160)
     - 2.680, 2.096 (ratio 1.279)
   * - static current of the clean cell (pA)
     - 0.786
     - 45.7

The LEF that ``make lef`` wrote in this issue gives INV_RA_X1 0.86 um2 of
gate on A, equal to the sum over MN1, MP1 and MNH of the device table, and
0.612 um2 of diffusion on Y, equal to the drain areas of MP2 and MN2 in the
netlist that ``signoff extract`` wrote. ``tests/test_lef.py`` holds the two
areas to these counts within 0.005 um2 and 0.01 um2.

CI ran on clean clones of main with an empty HOME, once on the machine's 8
cores and once under ``taskset -c 0,1``, with the step times below. The
step that builds netlists, GDS, LEF and extracted netlists is the one called
``views`` in section 4. The unit step grew from 88 to 208 tests, of which
the two characterisations started at once take about 9 s. Step times
vary by several seconds between runs with the load of the machine, so the
8-core unit step came out slower than the 2-core one.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Step
     - Runs
     - 8 cores (s)
     - 2 cores (s)
   * - cells
     - 3 xschem netlists, 3 KLayout layouts, LEF, 3 ``signoff extract``
     - 22.0
     - 20.5
   * - liberty
     - 2 ngspice runs (31 transients) at each of 2 corners, Liberty and
       Verilog
     - 18.3
     - 17.0
   * - block
     - xschem, one OpenROAD flow with the tap and antenna checks, one
       KLayout GDS merge
     - 2.6
     - 2.6
   * - unit
     - 208 pytest tests
     - 48.6
     - 38.2
   * - signoff
     - ``signoff run signoff/spl13hv.toml``, whole
     - 28.1
     - 47.4
   * - total
     - ``.ci/run``
     - 121
     - 127

6. Own checks of step 2
=======================

6.1 Checks
----------

Step 2 adds three checks that ``signoff run`` does not make. Each runs in the
``checks`` step of ``make test`` and fails when it cannot run.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Check
     - What it proves
     - Tests
   * - ``make check-rules``
     - Every device of every xschem netlist is ``sg13_hv_nmos`` or
       ``sg13_hv_pmos`` and meets ``spl/rules.py``: length, width step,
       least and greatest finger width, pass device width and keeper size.
       Pass devices and keepers are found by their connections, and every
       pass node must have exactly one keeper.
     - ``tests/test_rule_check.py``: every limit just past and at the
       limit (``tests/cases/rules/edits.toml``), the model name
       ``nokit_nmos``, the keeper removed and doubled, six garbled
       netlists, a missing netlist, and the real netlists.
   * - ``make check-pins``
     - Every signal pin of the cell LEF is centred on a Metal2 pin track and
       holds at least two Via2 pads on Metal3 tracks, with the cut and
       enclosures of the technology LEF. OpenROAD's ``pin_access`` on the
       routed block leaves no pin without an access point. Misses are
       printed as ``CELL PIN reason``.
     - ``tests/test_pins.py``: a pin at exactly two points, one Metal3
       pitch and one grid step shorter, 0.005 um off track, on Metal1;
       the least count with unequal pins in both orders; ten garbled LEFs,
       a missing LEF and four unreadable technology LEFs; the hand count of
       INV_RA_X1; a walled-in pin, a missing and a garbled database on the
       block side.
   * - ``make lvs-klayout``
     - The kit's KLayout LVS deck finds every cell and the merged block
       equal to their xschem netlists. The result is read from each lvsdb
       (every circuit pair ``Match``, no error or warning entry) and from
       the deck's log, because the kit's runner exits 0 on a mismatch.
     - ``tests/test_lvs.py``: a device width changed, two gate nets
       swapped and two pins swapped (``tests/cases/lvs/``), each failing
       while the runner exits 0; a missing layout, netlist and runner; an
       absent, garbled, cut or incomplete lvsdb; a runner that crashes,
       exits 1 or times out.

The fault ``tests/faults/pin_off_track.patch`` draws pin A of INV_RA_X1
0.005 um right of its track. Under the ``faults`` check of ``signoff run``,
``make check-pins`` exits 2 and prints ``off track``. The LEF writer
refuses such a pin by itself, so the fault's build writes the LEF with
``tests/faults/lef_unchecked.py``, which uses the product's writer without its
template check and marks the file in its first line.

6.2 Findings
------------

The new checks found the cases below on the design as landed. Each was
mended or is listed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - No.
     - Finding
     - Change
     - Covered by
   * - 1
     - Pins A and Y of INV_RA_X1 (1.08 um long) held one Via2 access point
       each, not two. The Metal2 pad of a Via2 is 0.29 um long (0.19 um cut
       and 0.05 um end enclosure), so the pads on the tracks at y = 1.68 and
       2.52 um overhung the pin ends by 0.025 um. The plan's least pin length
       of 1.04 um cannot hold two pads wherever a pin sits.
     - The least pin length is 2 x 0.42 + 0.29 = 1.13 um
       (``spl/template.py``), and both pins run from y = 1.535 to 2.665 um,
       which holds three pads.
     - ``make check-pins`` and ``tests/test_pins.py``
       (``test_hand_count_of_inv_ra_x1``,
       ``test_template_pin_length_holds_two_pads``,
       ``test_committed_lef_passes``).
   * - 2
     - The kit's LVS runner exits 0 on a mismatch, purges a cell without
       devices (TAP, FILL1) so that nothing is compared, leaves the bulk
       nets of a tapless cell floating, and reads the kit symbols' ``X``
       device lines as empty subcircuits.
     - ``spl/lvs.py`` reads the lvsdb, compares each cell in a short row
       with a TAP and with the labels of the cell under test only, writes
       the transistors as ``M`` lines, and compares the block flat.
     - ``tests/test_lvs.py``
       (``test_width_change_fails_while_runner_exits_0``,
       ``test_netlist_equals_xschem_lvs_format``).
   * - 3
     - OpenROAD's ``pin_access`` reaches a pin 0.005 um off its track with
       an off-grid via, so the block part of ``make check-pins`` cannot see
       the off-track fault. Only the LEF part catches it.
     - none
     - ``test_router_reaches_pin_off_track`` records the behaviour.
   * - 4
     - ``pin_access`` stops with an error at the first unreachable pin, so
       the block part lists one miss where there may be several.
     - Repaired in the third review (section 10, finding 3).
     - ``test_blocked_pin_fails``.

6.3 CI budget
-------------

``.ci/run`` now prints the CPU time (user and system, children included) of
every step and of the whole run. The runs below were made on clean clones of
main at commit cbf7423 with an empty HOME, once on the machine's 8 cores and
once under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1
   :widths: 16 44 10 10 10 10

   * - Step
     - Runs
     - 8 cores, wall (s)
     - 8 cores, CPU (s)
     - 2 cores, wall (s)
     - 2 cores, CPU (s)
   * - cells
     - 3 xschem netlists, 3 KLayout layouts, LEF, 3 ``signoff extract``
     - 19.1
     - 21.9
     - 17.0
     - 17.3
   * - liberty
     - 2 ngspice runs (26 transients) at each of 2 corners, Liberty and
       Verilog
     - 15.9
     - 15.9
     - 15.6
     - 15.6
   * - block
     - xschem, one OpenROAD flow, one KLayout GDS merge
     - 2.6
     - 3.7
     - 2.3
     - 2.5
   * - checks
     - ``make check-rules check-pins lvs-klayout`` (4 KLayout LVS runs)
     - 12.1
     - 32.6
     - 17.2
     - 28.4
   * - unit
     - 295 pytest tests
     - 70.2
     - 99.6
     - 71.9
     - 104.1
   * - signoff
     - ``signoff run signoff/spl13hv.toml``, whole
     - 43.3
     - 131.2
     - 70.9
     - 117.6
   * - total
     - ``.ci/run``
     - 165
     - 307
     - 197
     - 287

One characterisation run, the grid of INV_RA_X1's only arc, took 5.9 s
(typ_3p30V_25C) and 6.8 s (slow_3p00V_125C) for 25 transients, with both
edges in each, when its deck was run again alone in ngspice. The grid of
6 slews by 5 loads that the first issue used took 7.1 s and 6.1 s for 30
transients. The same deck with four INV_RA_X1 in a chain as the device
under test (28 devices) took 34.1 s for 30 transients, so the time of a run
grows slightly faster than its device count.

The first release holds 15 cells, 11 of them with arcs. With the transistor
counts that the plan estimates, their arc plans give 1,184 device-sweeps a
corner (the sum over every sweep of the devices
of its cell), against 7 for INV_RA_X1. FA_X1 and CMOS_FA_X1 alone give
twelve sweeps each. At 0.84 to 1.0 s per device-sweep on the 5 by 5 grid,
the two corners take 33 to 40 core-minutes. The plan's other grid, 6 by 6,
would take 48 to 58.

The estimate below scales each measured step of the 2-core run to the first
release. It is an extrapolation, not a run. Sign-off's CPU time was split by
the share of its checks' times. The layout checks were scaled with the cell
count and 1.5 for the larger cells, ``arcs`` with the device-sweeps,
``logic`` with the input vectors times the devices of each cell (1,090
against 14), ``spec`` by 40 for the static benches, and ``faults`` with the
five faults of the release. The sign-off line is the least certain one, and
the first run with XOR2_X1 and FA_X1 in step 3 gives a measured figure for
it.

.. list-table::
   :header-rows: 1
   :widths: 22 42 12 12 12

   * - Item
     - Scaled by
     - now (core-min)
     - first release (core-min)
     - budget (core-min)
   * - install, netlist, layout, LEF
     - cell count, twice for the larger cells
     - 0.3
     - 3
     - 5
   * - characterisation
     - device-sweeps, measured time per device-sweep
     - 0.3
     - 33 to 40
     - 30
   * - block flow
     - four adders instead of one chain
     - 0.04
     - 0.2
     - 5
   * - own checks and unit tests
     - cell count for LVS, twice the unit tests
     - 2.2
     - 6
     - 10
   * - ``signoff run``, whole
     - as the paragraph above
     - 2.0
     - about 68
     - 60
   * - ``make check-corners``
     - input edges times devices of each logic cell
     - 0.7
     - 2
     - 3
   * - driven-input power bench
     - the power deck, one instance a logic cell at fanout 4 with an
       INV_RA_X1 on each input
     - not built
     - 5
     - 5
   * - total
     -
     - 4.8
     - 117 to 124
     - 120

The lines of ``make check-corners`` and of the driven-input power bench were
added by the fourth review. Their "now" figures are from that issue, whose
section 11.3 also gives the characterisation time of the grid that replaced
the one below.

The grid is therefore set to 5 slews (0.05, 0.2, 0.5, 1.0 and 4.0 ns) by
5 loads (1 fF and 1, 4, 10 and 20 INV_RA_X1 inputs behind 100 um of Metal2),
the smaller of the plan's two sizes. The 2.0 ns slew was dropped, because a
slow input edge into a small load is the costliest point of a sweep. On this
estimate the whole run fits 120 core-minutes with 3 to 10 to spare, but
characterisation is 3 to 10 core-minutes over its own line and sign-off
about 8 over its own, and both take them from the margin. The fast corner
would add another 17 to 20 core-minutes and does not fit, so it stays on the
pending list until a measured run shows room.

7. Step 3: XOR2_X1, FA_X1 and the adder block
=============================================

7.1 Coverage
------------

Step 3 adds XOR2_X1, FA_X1, the fault that cuts FA_X1's pass node CON, and
the block ``adder4`` as a 4-bit ripple adder of FA_X1 with an overflow flag
(XOR2_X1 of the last two carries) and a borrow flag (INV_RA_X1 of the carry
out). The first review's finding 2, a carry chain that adds wrongly while
every cell matches its own model, is now covered for the FA_X1 adder by
``make check-block``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Check or run
     - Tests
   * - adder4 equals a + b + cin
     - ``make check-block``: the routed netlist with the cells' Verilog models
       over all 512 vectors in Icarus Verilog, and four vectors in ngspice on
       the netlists that ``signoff extract`` writes, at typ_3p30V_25C
     - ``tests/test_check_block.py``: the carry-ins of the third and fourth
       stage swapped, in Verilog and in SPICE, each failing; missing netlist,
       models and extracted cell; a garbled netlist; no simulator on PATH;
       the hand sums of six vectors; the output levels just past each band
   * - FA_X1 pass node CON cut
     - ``tests/faults/fa_pass_node_cut.patch`` under the ``faults`` check,
       caught by ``lvs``
     - the fault itself
   * - static current of XOR2_X1 and FA_X1
     - spec rows ``static_XOR2_X1`` and ``static_FA_X1``, every state that
       drives a restoring input high through a pass device
     - ``tests/test_static.py``: the clean figures, and each keeper removed
       (3.6 uA for XOR2_X1, 2.7 to 3.7 uA for FA_X1)
   * - TAP distance of 60 um
     - ``tests/faults/tap_distance_60.patch`` under the ``faults`` check,
       caught by ``make block``, which prints ``over 30 um`` for every row
     - ``tests/test_taps.py``

7.2 Findings
------------

The findings below were made while building step 3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - No.
     - Finding
     - Change
     - Covered by
   * - 1
     - XOR2_X1's arc A to Y when !B, Y rising, measures -0.171 ns at the
       4 ns slew and 1 fF at typ_3p30V_25C. A switches the output at about
       47 % of VDD, so on a slow ramp Y crosses 50 % before A does. The
       Liberty writer refused every delay at or below zero, so
       ``make liberty`` stopped.
     - A delay may be zero or negative but must come after its input ramp
       starts. Transitions and capacitances must still be positive. A hand
       run at ff, -40 C and 3.6 V gave -0.42 ns, so the fast corner will
       hold larger negative delays.
     - ``tests/test_liberty.py`` (a delay just before the ramp's start is
       refused, one just after it is written). Sign-off's ``arcs`` check
       passes on the table that holds the point.
   * - 2
     - FA_X1 (15.36 um) fits only the segments between staggered TAPs that
       are about 24 um long. With the block's core at 40 % utilisation and
       square, detailed placement failed on one FA_X1.
     - The core was made 30 % utilised and 0.4 times as high as it is
       wide (5 rows of 52.8 um), so rows were wider than one tap pitch. The
       third review replaced this by TAP columns (section 10, finding 1).
     - ``make block``. The wider rows also let the flow's own check catch
       the 60 um tap distance, so its pending row was removed.
   * - 3
     - A unit test remade the block database alone, and the rule that makes
       it deletes the block GDS without remaking it, so a later
       ``signoff run`` failed ``routed``.
     - The test remakes the whole block.
     - ``tests/test_pins.py`` (``test_routed_block_passes``).
   * - 4
     - The block flow took the typical Liberty as a prerequisite. The fault
       that moves a pin remakes the GDS, so ``make check-pins`` in the
       fault's copy characterised every cell again, and the ``faults`` check
       took 193 s.
     - The flow places without timing and reads the Liberty only where it
       exists, so the Liberty is no longer a prerequisite of the block.
     - ``signoff run --only faults``: 53 s.

7.3 CI time
-----------

The runs below were made on clean clones of main at commit 5488076 with an
empty HOME, once on the machine's 8 cores and once under
``taskset -c 0,1``. Characterisation ran 20 ngspice runs (442 transients) at
each corner, 375 device-sweeps (section 6.3), or 0.96 s of CPU for each
device-sweep and corner on 8 cores, within the range the estimate of section
6.3 assumed.

.. list-table::
   :header-rows: 1
   :widths: 16 44 10 10 10 10

   * - Step
     - Runs
     - 8 cores, wall (s)
     - 8 cores, CPU (s)
     - 2 cores, wall (s)
     - 2 cores, CPU (s)
   * - cells
     - 5 xschem netlists, 5 KLayout layouts, LEF, 5 ``signoff extract``
     - 33.2
     - 37.7
     - 33.0
     - 33.5
   * - liberty
     - 20 ngspice runs at each of 2 corners, Liberty and Verilog
     - 130.4
     - 722.2
     - 430.3
     - 820.3
   * - block
     - xschem, one OpenROAD flow, one KLayout GDS merge
     - 6.9
     - 11.6
     - 9.5
     - 15.2
   * - checks
     - rules, pins, 6 KLayout LVS runs, block sums
     - 29.1
     - 66.4
     - 59.2
     - 86.1
   * - unit
     - 344 pytest tests
     - 188.9
     - 212.6
     - 279.3
     - 309.6
   * - signoff
     - ``signoff run signoff/spl13hv.toml``, whole, with four faults
     - 70.7
     - 249.9
     - 173.1
     - 308.5
   * - total
     - ``.ci/run``
     - 461
     - 1303
     - 986
     - 1575

The 2-core run took 16.4 minutes and 26.2 core-minutes. The unit step runs
its tests one after another and is now the second largest step. Most of its
time goes to the static and capacitance simulations and to the KLayout LVS
and pin cases.

8. Step 4: CMOS references and the power testbench
==================================================

8.1 Coverage
------------

Step 4 adds CMOS_XOR2_X1 and CMOS_FA_X1, the CMOS reference adder in
``adder4`` (four CMOS_FA_X1 on the operands of the FA_X1 adder, with an
overflow flag from CMOS_XOR2_X1), the power testbench and the comparison of
doc/comparison.rst.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Check or run
     - Tests
   * - CMOS adder equals a + b + cin
     - ``make check-block`` over all 512 vectors and four ngspice vectors
     - ``tests/test_check_block.py``: the carry-ins of the third and fourth
       CMOS stage swapped
   * - power figures
     - ``power_CELL_foN`` rows of ``signoff run``, recorded at typ_3p30V_25C
     - ``tests/test_power.py``: the load's share of INV_RA_X1's power
       between 10 and 1 load inverters against alpha C V^2 f with the
       counted output edges (10.43 uW simulated, 10.07 uW by hand), the
       activity within three sigma of a 200-cycle sample, the activity's
       sense, the same and another seed, a missing or unreadable Liberty
   * - comparison figures
     - ``python -m spl.compare`` and the goals of ``signoff run``
     - ``tests/test_compare.py``: the kit's XOR delay against a hand
       interpolation, the slowest arc and the largest capacitance in both
       orders, points outside a table, units, missing and garbled values

8.2 Findings
------------

The findings below were made in step 4.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - No.
     - Finding
     - Change
     - Covered by
   * - 1
     - FA_X1 is 1.14 times the area of the mirror adder and draws 1.5 to 1.9
       times its supply power, against the paper's 0.68 and about 0.5.
       XOR2_X1 holds 0.67 of the area and 0.84 to 0.92 of the power of its
       reference.
     - None to the design. The figures are reported in doc/comparison.rst
       and recorded as goals without a bound.
     - The ``goals`` check of ``signoff run``.
   * - 2
     - A free draw at each cycle boundary with seed 20261220 gave input A
       77 toggles in 199 boundaries (activity 0.39), outside the three-sigma
       bounds of the stimulus test.
     - Each pin toggles at exactly half of the boundaries, drawn at random
       from a generator of its own, so that a pin's sequence does not depend
       on the other pins.
     - ``tests/test_power.py``.
   * - 3
     - The kit's PCell library writes helper files under fixed names in the
       temporary folder, so parallel KLayout layout runs removed each
       other's files.
     - Each layout run has a temporary folder of its own under ``build/tmp``.
     - ``make -j`` in CI.
   * - 4
     - With the two pull-down stacks of CMOS_XOR2_X1 split into separate
       middle nodes, KLayout LVS flagged the symmetric nets as ambiguous and
       ``make lvs-klayout`` failed on the warning.
     - The shared middle nodes N1 and N2 of the schematic are kept in the
       layout.
     - ``make lvs-klayout``.
   * - 5
     - The LEF antenna test read the last pin A of the whole LEF, and passed
       with FA_X1 only because its gate area equals INV_RA_X1's.
     - The test reads INV_RA_X1's own macro.
     - ``tests/test_lef.py``.

9. Step 4: the study
====================

9.1 Coverage
------------

The study reruns the paper's measurements on the kit's models and reports
them in doc/study.rst; none of its figures is a pass mark. Its benches are
written by ``study/benches.py`` and run once by ``signoff run`` as recorded
rows of ``signoff/study.toml``; ``make study`` formats what they printed. The
second methods and the searches are tested as below.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Item
     - Run
     - Tests
   * - supply floor
     - ``floor`` command (``study/floor.py``) at both sign-off corners, and
       at ff, 3.6 V, -40 C from the typical run
     - ``tests/test_study.py``: the two VT methods on the kit's devices at tt
       within 0.15 V (VTN 0.6086 and 0.6593 V, VTP 0.6271 and 0.6496 V in
       the run of section 9.3), extrapolation on an ideal device, constant
       current just past its crossing, the fast header's two model sections,
       a header with one section or no supply, a missing, garbled or short
       sweep, a netlist without the cell
   * - optimum supply
     - ``sweep`` bench, 25 points from 1.2 to 3.6 V at typ_3p30V_25C
     - level checks just past 0.9 and 0.1 of the supply on ideal outputs,
       the Gray walk, the step of 0.1 V and its case just past, the optimum
       and the lowest passing supply in both orders, a functional flag that
       is not 0 or 1, a passing point without its delay
   * - pass chain
     - 14 ``chain_kK_single`` and ``chain_kK_dual`` benches, K = 1 to 6 and 10
     - the count of pass devices, buffers and keepers of each chain, the
       device sizes read from INV_RA_X1's schematic, a missing schematic, the
       least power-delay product in both orders and within the paper's range
   * - 4-bit adders
     - ``adders`` bench
     - power against alpha C V^2 f: the runs with and without the 20 fF
       loads differ by 34.16 uW (FA_X1 adder) and 37.05 uW (CMOS adder)
       against 33.76 and 41.38 uW for the 62 and 76 output edges counted at
       half the supply. Delay at a quarter of the bench's 0.1 ns step:
       FA_X1 adder 1.2767 and 1.2297 ns (rising CIN), 1.4240 and 1.4013 ns
       (falling); CMOS adder 1.3734 and 1.3457 ns, 1.6249 and 1.6099 ns.
       These were printed by ``pytest -s tests/test_study.py`` on
       2026-12-20 and 2026-12-21.
   * - study report
     - ``make study`` in CI after ``signoff run``
     - the report of ``tests/fixtures/study_values.csv``, a missing file, a
       garbled value or place, a missing row
   * - kit context adder
     - ``python -m spl.compare``
     - ``tests/test_compare.py``: the chained delay, capacitance and area of
       a small case by hand, the slowest path in three orders, a transition
       just past the table, an arc without a transition table, the kit
       adder's area by hand

9.2 Findings
------------

The findings below were made in step 4.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - No.
     - Finding
     - Change
     - Covered by
   * - 1
     - One deck holding all twelve pass chains shared one time step and ran
       for over 14 CPU minutes without finishing, against 14 to 48 s for a
       chain alone.
     - Each chain is a deck of its own, and the random part is cut to 20
       cycles by count.
     - The CI time of section 9.3.
   * - 2
     - Sign-off records a row only where every point gives a value. The
       sweep's delay row, missing at the two points that do not pass, was
       left out of ``spec/values.csv`` and ``report.json`` as a whole.
     - The delay and power-delay rows start at 1.4 V, the lowest passing
       supply of the first run; function and power rows start at 1.2 V.
       Should FA_X1 stop passing at 1.4 V, the delay row loses a point and
       ``make study`` stops.
     - ``make study``; ``tests/test_study.py`` (a passing point without its
       delay).
   * - 3
     - The FA_X1 adder's rising carry reads 4 % slower at the bench's 0.1 ns
       step than at 0.025 ns.
     - None; the delay test allows 6 %, below the 10 % and 15 % by which
       the two edges differ.
     - ``tests/test_study.py``.
   * - 4
     - Output toggles counted from the stimulus alone (46) missed the
       glitches of the rippling carry, and the hand estimate read 25 uW
       against 34 to 37 uW simulated.
     - The test counts the edges where each loaded output crosses half the
       supply.
     - ``tests/test_study.py``.
   * - 5
     - With one supply the least power-delay product of the chain falls at
       a buffer every 6 stages, the edge of the paper's range.
     - A spacing of 10 is run as well; its product is higher, so the
       optimum lies between 6 and 9. Spacings 7 to 9 were not run.
     - doc/study.rst, section 4.
   * - 6
     - The FA_X1 adder draws 1.59 times the CMOS adder's power, where the
       paper reports half or less, and its carry is 0.88 times as slow.
     - None to the design; the figures are reported.
     - doc/study.rst, section 5.
   * - 7
     - The fast corner is not a sign-off corner yet, so sign-off never runs
       the floor at ff, 3.6 V, -40 C.
     - The floor bench, run at the typical process, also runs the header
       with its MOS sections changed to ff and its conditions to 3.6 V and
       -40 C, and prints those figures with the suffix ``_ff``.
     - ``tests/test_study.py`` (the fast header).
   * - 8
     - In the two-supply chain with a buffer every 4 stages, averaged from
       20 to 30 ns after an input edge, VDDL sources 60 nA after the rising
       edge and 51 nA after the falling one, and VDD 10.6 nA after the
       falling one, where the last segment is high and the output keeper
       lifts it from the VDDL level against the pass devices. Read once
       from an added average of each
       supply current in a copy of ``benches/chain_k4_dual.sp`` on
       2026-12-21; not followed to a steady state.
     - None here; the chain is a study circuit. It is the case of finding 6
       of the second review, and bears on the static rows of LSH_X1 and of
       the two-supply adder in step 6.
     - Not covered; named in the closing note of the step.

9.3 CI time
-----------

The 2-core run below was made on a clean clone of main at commit 0c2e040,
the study's first commit, with an empty HOME under ``taskset -c 0,1``. It
exits 0 in 1836 s (30.6 min) and 50.6 core-minutes, against 1649 s and 45.3
core-minutes for the same run at 7ffb8f0 before the study. The spacing of
10 and the kit adder came after it; the 8-core run of the final commit is
given in the closing note of the step.

.. list-table::
   :header-rows: 1
   :widths: 16 54 15 15

   * - Step
     - Runs
     - 2 cores, wall (s)
     - 2 cores, CPU (s)
   * - cells
     - 7 xschem netlists, 7 KLayout layouts, LEF, 7 ``signoff extract``
     - 38.4
     - 39.0
   * - liberty
     - characterisation at 2 corners, Liberty, Verilog, power and study
       benches
     - 775.3
     - 1522.1
   * - block
     - xschem, one OpenROAD flow, one KLayout GDS merge
     - 12.1
     - 19.7
   * - checks
     - ``make check-rules check-pins lvs-klayout check-block``
     - 73.6
     - 101.4
   * - unit
     - ``pytest tests``
     - 352.0
     - 380.3
   * - signoff
     - ``signoff run signoff/spl13hv.toml``, whole, with four faults
     - 578.0
     - 965.5
   * - study
     - ``make study``
     - 3.9
     - 4.0

The study's share was measured part by part. Its sign-off benches took 469
s of CPU (user and system), each run alone with ``signoff sim`` at
typ_3p30V_25C on 2026-12-21: floor 3 s, sweep 138 s, adders 56 s, the twelve
chains of spacings 1 to 6 245 s, and the two chains of spacing 10, which
came after the run above, 26 s. ``tests/test_study.py`` takes 95 to 102 s in
the unit step, and ``make study`` 4 s. For the run above, without spacing
10, that is about 546 s of its 3034 s of CPU, 18 %, and, with the benches
spread over both cores, about 320 s of its 1836 s wall time, 17 %.
The study stays inside the budget of section 12 of the plan; its random
parts were cut by count (40 cycles for the sweep, 20 for the chains, 50 for
the adders, against the paper's 200), and no point was dropped.

10. Third review: block and own checks
======================================

10.1 Findings
-------------

The third review of *Design review of the first plan* (section 5, findings
8 to 10 and 17) measured steps 2 to 4 on a clean clone and probed the block
and the own checks. Each repair below names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - No.
     - Failing case
     - Change
     - Covered by
   * - 1
     - adder4 at 45 % core utilisation or more. ``tapcell`` staggered the
       TAPs, so middle rows had gaps of 48 sites and the first and last rows
       gaps of 20 sites, which hold no FA_X1 (32 sites), CMOS_FA_X1 (28) or
       CMOS_XOR2_X1 (21). Detailed placement failed (DPL-0034), and the
       block had been kept at 30 %.
     - ``block/taps.tcl`` places TAPs in aligned columns, one at each row
       end and one every TAP plus the widest logic cell of the LEF (36
       sites, 17.28 um), refuses a pitch over 30 um, and checks that every
       gap of the placed rows holds the widest cell. The flow makes the core
       a whole number of pitches plus a TAP wide, and of the cores at or
       above the target utilisation (``BLOCK_UTILISATION``, 0.70) it takes
       the largest whose gaps take every cell in a first fit, widest first.
       ``place_density`` is the utilisation with TAPs plus 0.05. The TAP
       fault patch now sets the column pitch to 60 um.
     - ``make block`` in CI (section 10.2). ``tests/test_taps.py``: a gap one
       site short of FA_X1 named with its row and place, a gap of exactly
       32 sites, the narrowest gap in both orders, a short gap at a row
       edge, the pitch read from the LEF, a cell that makes the pitch
       29.76 um (passes) and 30.24 um (fails), a LEF without logic cells,
       the first fit of the adder4 cells into ten and nine gaps, a gap one
       site short, both orders and a garbled width, and the built block's
       rows and utilisation. The ``faults`` check of ``signoff run``:
       ``tap_distance_60.patch`` makes ``make block`` say "over 30 um".
   * - 2
     - The Metal1 rail narrowed from 0.44 to 0.36 um in ``spl/template.py``.
       The layout, the LEF and the block read the same number, so every view
       agreed and the whole of ``make test`` passed.
     - The table of section 1 of doc/template.rst holds every template
       number with the rule or reason that sets it. The kit's rule values
       that the derived numbers use (M1.a, M1.b, Act.b, V2.a, V2.c1, LU.a,
       LU.b and the technology LEF's grid, pitches and Metal2 width) are in
       ``spl/rules.py``.
     - ``tests/test_template.py``: every table row against
       ``spl/template.py``, 32 relations of derived numbers to their rules,
       the rule values against the kit's DRC deck and technology LEF, each
       bound at its limit and one grid step past it. Patched copies with
       ``RAIL = 0.36`` and with ``NMOS_BOTTOM`` one grid step off fail by
       name, as do a garbled row and a missing table.
   * - 3
     - A block with pins that no access point reaches. ``pin_access`` stops
       at the first (DRT-0073) and names only the first instance of a class
       of like instances, so the check listed one miss. A second blocked
       pin of the same instance, and the same pin of another instance of the
       class, went unlisted.
     - ``block/pins.tcl`` numbers the classes in a pass without signal pins,
       then reruns ``pin_access`` after disconnecting, in memory, the
       stopped pin of every instance of its class, at most once a signal
       pin plus one. Every miss is printed as ``CELL PIN reason`` with the
       count, and a stop that names no pin, an unknown pin, a class that
       changes or a run out of passes fails the check.
     - ``tests/test_pins.py``: INV_RA_X1 A and XOR2_X1 B blocked, in both
       placement orders (two lines, the count, a failing exit), two blocked
       pins of one XOR2_X1, a class of two INV_RA_X1, the lines through
       ``make check-pins-block``, and eleven unusable ``pin_access`` runs.
   * - 4
     - A built tree copied to another folder. The LVS netlist test compared
       the ``sch_path`` comment, which holds the absolute path of the tree.
     - The comparison drops only the part of the path above the tree, and
       still compares ``cells/INV_RA_X1/INV_RA_X1.sch`` and every other
       line exactly.
     - ``tests/test_lvs.py``: ``test_netlist_comparison_holds_in_a_copied_tree``
       builds in one folder, copies the tree with ``cp -a`` and runs the
       test in the copy; seven cases of paths that must be kept. The whole
       unit suite was run once in a ``cp -a`` copy of a built clone (426
       tests), and this test was the only one that failed there.
   * - 5
     - The layout builder's ``cut`` had no test. Its new tests found that it
       took a box without area, a box off the 0.005 um grid (which leaves a
       clipped PCell shape off the grid) and a cut on a text layer (which
       deletes every pin label), each without an error, and an unknown layer
       only when the cell was finished.
     - ``cut`` refuses all four when it is called.
     - ``tests/test_layout.py``: shapes inside, touching, one grid step
       past and one step over each edge, other layers and the recipe's own
       shapes untouched, the four corner orders, a kit NMOS that loses just
       the cut contact, a box one grid step wide, and the four refusals and
       four garbled coordinates.
   * - 6
     - The unit step ran 277 s serially on 8 cores, and sign-off's ``spec``
       314 s on the serial power deck of 15 instances.
     - The unit tests run on one pytest worker a core (pytest-xdist), each
       worker with a temporary folder of its own. Tests that run make in the
       tree take turns on a lock, and tests that share a module fixture stay
       on one worker. ``signoff help`` does not say that sign-off runs
       benches side by side, so the power deck is kept whole.
     - The CI runs of section 10.3.

10.2 Block utilisation
----------------------

The block flow was run at commit 3ea3671 with the target utilisation set by
``make block BLOCK_UTILISATION=U BLOCK_DIR=build/sweep/uU NUM_CORES=1``, and
``block/pins.tcl`` was run on each database. Utilisation is the logic cells
over the core, and the figure with TAPs adds the TAP area.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 12 12 36

   * - Target
     - Core
     - Utilisation
     - With TAPs
     - Density
     - Result
   * - 0.70
     - 10 rows of 40 sites
     - 71.3 %
     - 91.3 %
     - 0.97
     - routed, 0 router violations, 0 antenna violations, 48 pins, 0
       without access
   * - 0.75
     - 5 rows of 76 sites
     - 75.0 %
     - 90.8 %
     - 0.96
     - routed, 0, 0, 0 without access
   * - 0.77
     - 2 rows of 184 sites
     - 77.4 %
     - 90.5 %
     - 0.96
     - routed, 0, 0, 0 without access
   * - 0.78
     -
     -
     -
     -
     - no core of two rows or more, whole pitches wide, takes the 11 cells

The highest utilisation that routes clean is therefore 77.4 %. Above it the
cells of adder4 no longer pack into whole gaps: nine gaps of 32 sites cannot
take four FA_X1, four CMOS_FA_X1 and the 45 sites of CMOS_XOR2_X1, XOR2_X1
and INV_RA_X1. The first fit is a necessary test only, so a core it accepts
can still fail detailed placement, which then stops the flow. CI builds the
block at the target of 0.70, which gives the first row of the table.

10.3 Weaknesses left open
-------------------------

The repairs left the weaknesses below, each found while they were made.

.. list-table::
   :header-rows: 1
   :widths: 4 56 40

   * - No.
     - Weakness
     - Where it stands
   * - 1
     - ``pin_access`` reaches a pin 0.005 um off its track with an off-grid
       via, so only the LEF part of ``make check-pins`` sees that fault.
     - ``test_router_reaches_pin_off_track`` records it (section 6.2,
       finding 3).
   * - 2
     - ``block/pins.tcl`` puts a stop down to every instance of its class by
       OpenROAD's pin access index, which is no documented interface. A
       change of grouping between the numbering pass and the last pass
       fails the check. The pass bound cannot be reached, because each stop
       removes at least one pin and a repeated stop fails first, so it has
       no case just past it. The clearing of stale access points has no
       case of its own.
     - Not covered by a test.
   * - 3
     - The first fit of the block flow is a necessary test only. A core it
       accepts can still fail detailed placement, which stops the flow.
     - ``make block`` fails where that happens.
   * - 4
     - At the target of 0.70 the largest core is one pitch wide and ten rows
       high (19.2 by 42 um), and the Metal4 straps run over the two end
       columns only.
     - The block routes clean; no other shape was tried in CI.
   * - 5
     - The make lock of the unit tests keeps two make runs apart, but not a
       test that reads ``build/`` while another worker's make rewrites it.
       A bare ``pytest -n`` on a stale tree is unsafe; ``make test`` and
       ``make unit`` build everything first. The test grouping reads
       pytest's private fixture table.
     - Not covered by a test.
   * - 6
     - Built files hold absolute paths (``build/adder4/adder4.spice`` and
       sign-off's extraction scripts). No test compares them.
     - None.
   * - 7
     - No rule sets the rail width (0.44 um, as the kit's ``sg13g2_stdcell``),
       the 30 um TAP pitch or the VDDL pin span, and NWell reaches 0.09 um
       past what NW.c1 needs. ``tests/test_template.py`` holds these to the
       table and as bounds only.
     - doc/template.rst, section 1.

10.4 CI time
------------

``.ci/run`` was run on clean clones with an empty HOME, at commit b0186c1 on
the machine's 8 cores and at commit 8fb5e43 (the same code, with this
section's first part) under ``taskset -c 0,1``. The unit step holds 542
tests against 426 before the repairs.

.. list-table::
   :header-rows: 1
   :widths: 16 44 10 10 10 10

   * - Step
     - Runs
     - 8 cores, wall (s)
     - 8 cores, CPU (s)
     - 2 cores, wall (s)
     - 2 cores, CPU (s)
   * - cells
     - 7 xschem netlists, 7 KLayout layouts, LEF, 7 ``signoff extract``
     - 47.0
     - 53.3
     - 48.2
     - 48.3
   * - liberty
     - characterisation at 2 corners, Liberty, Verilog, power and study
       benches
     - 314.4
     - 1963.3
     - 828.6
     - 1635.7
   * - block
     - xschem, one OpenROAD flow at 71.3 %, one KLayout GDS merge
     - 11.7
     - 26.9
     - 11.3
     - 18.7
   * - checks
     - ``make check-rules check-pins lvs-klayout check-block``
     - 62.6
     - 122.7
     - 67.4
     - 94.2
   * - unit
     - ``pytest -n`` with one worker a core, 542 tests
     - 107.5
     - 572.8
     - 269.3
     - 525.1
   * - signoff
     - ``signoff run signoff/spl13hv.toml``, whole, with four faults
     - 414.4
     - 1177.9
     - 652.8
     - 1110.2
   * - study
     - ``make study``
     - 3.6
     - 4.5
     - 4.9
     - 4.8
   * - total
     - ``.ci/run``
     - 964
     - 3926
     - 1886
     - 3440

The 2-core run took 31.4 minutes and 57.3 core-minutes, against 30.6 minutes
and 50.6 core-minutes at commit 0c2e040 (section 9.3). The unit step fell
from 352 to 269 s of wall time on 2 cores with 116 more tests, and from
about 277 s serially (the third review's figure) to 108 s on 8 cores. The
8-core run spends more CPU than the 2-core one on the same work, in
characterisation and in the unit step, where eight workers share the
machine. The power deck stays one serial deck of 15 instances, and
sign-off's ``spec`` took 344 s on 8 cores and 588 s on 2.

11. Fourth review: Liberty tables
=================================

11.1 Findings
-------------

The fourth review ran a deck of its own on the extracted XOR2_X1, FA_X1 and
CMOS_FA_X1, with every ``when`` state at both corners, and agreed with the
Liberty within 2 % or 2 ps at six points an arc. Its findings were in how the
tables are made. Each repair below names its failing case and its test.

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - No.
     - Failing case
     - Change
     - Covered by
   * - 1
     - FA_X1 at slow_3p00V_125C, 0.05 ns and 1 fF. ``fall_power`` A to S
       when !B & !CI read 290.9 fJ and ``cell_rise`` A to S when B & !CI
       871.6 ps, against 302.5 fJ and 14 ps more with a longer window. The
       window after the ramp was 1.56 ns, and only the outputs were checked.
       The pass node SN takes 2.8 ns after the edge to come within 1 % of
       its level, so the second edge started from a node still moving and
       the tail of the last window was cut off.
     - A window has ended only once every node of the cell, internal ones
       included, lies within 1 % of the supply of its DC level in the new
       input state. The DC levels come from the static run. Nodes that no
       channel with more than half the supply of gate drive ties to a rail
       or an input are left out and listed in the results, because they
       drift only with leakage. They are stack nodes of the references, 3
       of CMOS_XOR2_X1 and 10 of CMOS_FA_X1, each in some input states, and
       none of an SPL cell. The first
       window is 3.5 ns plus 0.04 ns/fF after the ramp, and a point that
       misses runs again with four times that, at most twice. The two
       points now read 302.4 fJ and 885.8 ps.
     - ``tests/test_midpoints.py``: both points against a second simulation
       with ten times the window, within 1 %. ``tests/test_characterise.py``:
       an internal node 32 mV and 34 mV from its level after each edge,
       a missing node level, the longer window of a rerun, floating and held
       stack nodes in both device orders, gate drive just under and over
       half the supply, a floating output, and garbled device lines.
   * - 2
     - XOR2_X1 A to Y when !B at 2.5 ns and 10 fF, interpolated between
       1 and 4 ns and between 1 and 21 fF: ``cell_rise`` 35 ps (40 %) and,
       when B, ``fall_transition`` 46 ps (10 %) off ngspice.
     - ``max_transition`` is 2 ns. The grid has the slews 0.05, 0.2, 0.5,
       1.0, 1.5 and 2.0 ns and the loads 1, 5, 10, 21, 42, 84 and 210 fF,
       one grid for every table. ``make midpoints`` simulates the centre of
       every interval of every arc at both corners and compares it with the
       bilinear interpolation of the written tables (section 11.2).
     - ``make midpoints`` writes the two worst intervals of each cell and
       corner to ``tests/cases/midpoints/worst.json``, and
       ``test_worst_midpoints_within_bound`` simulates them again. The
       record must match the grid and each extracted netlist, or the test
       fails. Tests of the interpolation by hand, points outside the table,
       the bound at 0.19 and 0.21 ns, the worst intervals in both orders,
       and stale, missing and garbled records.
   * - 3
     - Every output declared ``max_capacitance`` 420.01 fF, but its
       transition passed the 4 ns ``default_max_transition`` at about
       393 fF (typical) and 247 fF (slow), so OpenSTA reported a slew
       violation on a load that the library allowed.
     - ``max_capacitance`` is, for each output and corner, the least load
       at which any rise or fall transition of any arc and slew row of the
       written tables reaches ``max_transition``, interpolated between two
       loads as OpenSTA reads them. It is 193.6 to 199.4 fF at
       typ_3p30V_25C and 117.4 to 124.7 fF at slow_3p00V_125C.
     - ``tests/test_max_capacitance.py``: crossings by hand, at grid loads
       and beyond the last, over at the first load, two arcs, edges and rows
       in both orders, twelve garbled tables. INV_RA_X1, XOR2_X1 and FA_X1
       simulated at the written value at both corners, within 5 % or 10 ps
       of 2 ns. OpenSTA 3.1.0 reports no slew or capacitance violation at
       0.98 times the value and one at 1.02 times, for INV_RA_X1 and FA_X1
       at both corners.
   * - 4
     - No run covered the keeper fight where NMOS is slow and PMOS fast.
     - ``make check-corners`` runs every single-input edge from every input
       state of every logic cell on its extracted netlist with ``mos_sf``
       and ``mos_fs`` at 3.0 V, -40 C and 125 C, 10 ns a state and 10 fF a
       output, and needs every output within 10 % of its swing of the
       expected level at the end of each cycle. It runs in CI with the other
       own checks, and it finds no miss (5 cells, 4 conditions, 264 edges).
       ``make keeper-margin`` widens each FA_X1 keeper in turn at 1.00 um
       length: FA_X1 still evaluates at ``mos_sf`` with 2.325 um and fails
       at 2.330 um, at -40 C, for each of its three keepers. The drawn
       keepers are 0.30 um wide, so the margin is 7.75 times the width.
     - ``tests/test_check_corners.py``: outputs 9 % and 11 % off, misses in
       both orders, truncated and garbled output, missing netlist, unknown
       condition, pin levels from the configuration, the bisection of the
       keeper search. The fault ``keeper_widened.patch`` puts MPK2 of FA_X1
       at 2.50 um in its schematic and layout, in two more fingers for which
       the cell grows from 32 to 39 sites, and ``make check-corners``
       must print its S miss at ``sf_3p00V_m40C`` (``faults`` check of
       ``signoff run``).

The review also recorded three findings that need no change.

* Rise and fall pin capacitance are equal by construction, because the
  charge is taken from steady state to steady state. The values are
  conservative.
* When A switches with B equal to CI, the CO of FA_X1 pulses towards the
  other rail for 0.26 ns at 1 fF. The energy of that pulse is booked to the
  arc A to S.
* The supply current of CMOS_FA_X1 100 ns after an edge is still falling
  (178 to 647 pA, against 0.5 pA at DC), because its stack nodes float. The
  same nodes are the ones that the settling check leaves out.

11.2 Grid and midpoint runs
---------------------------

The grid was chosen from two whole midpoint runs, each of which simulates
the centre of every interval of every arc of every logic cell, with the
slowest side state of the arc's ``when``, and compares the four timing
tables with their bilinear interpolation. The bound is 5 % of the simulated
value or 10 ps, whichever is larger, and the ratio below is the worst error
over its bound.

.. list-table::
   :header-rows: 1
   :widths: 24 26 12 12 26

   * - Grid
     - Run
     - Values a corner
     - Worst ratio, typical and slow
     - Worst value
   * - 6 slews by 8 loads (147 fF as well)
     - commit 4872703, ``python -m spl.midpoints`` on its own
       characterisation
     - 6,300
     - 0.69 and 0.55
     - FA_X1 A to CO when B & !CI, ``fall_transition``
   * - 6 slews by 7 loads, as built
     - commit 89f3e44, ``make midpoints``, run
       ``build/midpoints/run-20261221-063624-s9g77b0d``
     - 5,400
     - 0.69 and 0.55
     - the same arc, +7.4 ps against 10.7 ps at 0.35 ns and 15.5 fF
       (typical), +11.1 ps against 20.2 ps at 1.75 ns and 15.5 fF (slow)

No value of either run was over its bound. Before 147 fF was dropped, the
table value there was compared with the interpolation between 84 and
210 fF, which is the centre of the merged interval: the worst ratio was
0.50 (typical) and 0.43 (slow). The same test kept the other points. It
gave 0.71 and 0.48 for 1.5 ns, 0.58 and 0.82 for 5 fF, and 1.52 and 1.60
for 0.2 ns. In the grid as built, the worst ratio of each cell is the
following.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Cell
     - typ_3p30V_25C
     - slow_3p00V_125C
     - Table and place of the worst value
   * - INV_RA_X1
     - 0.56
     - 0.40
     - ``fall_transition``, 7.5 fF
   * - XOR2_X1
     - 0.55
     - 0.44
     - ``fall_transition``, 3 fF
   * - FA_X1
     - 0.69
     - 0.55
     - ``fall_transition``, 15.5 fF
   * - CMOS_XOR2_X1
     - 0.60
     - 0.55
     - ``cell_fall`` and ``fall_transition``, 3 to 31.5 fF
   * - CMOS_FA_X1
     - 0.47
     - 0.51
     - ``cell_rise`` and ``fall_transition``, 3 fF

The worst intervals sit at the small loads, where the intrinsic delay of the
output stage gives way to the load. A first test chose the intervals to
simulate by the bend of the table through a neighbouring point. Against the
whole run it picked the last load interval of every cell, which ranked as
low as 315th, so the unit test now simulates the recorded worst intervals
instead.

The Verilog specify delays moved from the second load of the old grid
(21.0 fF, one INV_RA_X1 input behind 100 um of Metal2) to the load 21 fF of
the new one, named by value.

11.3 Characterisation and CI time
---------------------------------

``.ci/run`` was run on clean clones with an empty HOME, at commit 9a23314 on
the machine's 8 cores and at commit 2134908 (the same code, with names, comments and a test
repaired) under ``taskset -c 0,1``. The figures before the repair are those
of section 10.4. Each corner now runs 1,419 transients in 38 ngspice runs,
against 858 before, and no point needed a longer window.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Step
     - 8 cores, before
     - 8 cores, after
     - 2 cores, before
     - 2 cores, after
   * - liberty, wall (s)
     - 314.4
     - 484.8
     - 828.6
     - 1637.3
   * - liberty, CPU (core-minutes)
     - 32.7
     - 53.1
     - 27.3
     - 54.0
   * - checks, wall (s), with ``make check-corners``
     - 62.6
     - 72.2
     - 67.4
     - 82.5
   * - unit, wall (s)
     - 107.5
     - 130.4
     - 269.3
     - 333.5
   * - signoff, wall (s), with five faults
     - 414.4
     - 428.3
     - 652.8
     - 767.1
   * - whole run, wall (s)
     - 964
     - 1183
     - 1886
     - 2885
   * - whole run, CPU (core-minutes)
     - 65.4
     - 93.1
     - 57.3
     - 89.5

The 2-core run took 48.1 minutes, inside the specification's 60, and the
liberty step is now more than half of it. ``make check-corners`` took 7.1 s
on 8 workers and 15.3 s on 2. The unit step holds 712 tests. In the 8-core
run six of them failed, on a case file that the repair had written again;
the test was repaired in commit 2134908, and all 712 passed in the 2-core
run.

11.4 Weaknesses left open
-------------------------

The repairs left the weaknesses below, each found while they were made.

.. list-table::
   :header-rows: 1
   :widths: 4 56 40

   * - No.
     - Weakness
     - Where it stands
   * - 1
     - The finer grid and the longer windows cost 62 % more
       characterisation time with five cells (section 11.3). Scaled by
       device-sweeps to the first release (1,184 against 791 now),
       characterisation alone would take about 80 core-minutes on 8
       cores, against a line of 30 in the budget of section 6.3, and the
       release would pass 120 core-minutes.
     - Open. Tables with their own index points, or fewer slew rows for the
       cells whose tables are straight, are the next step before the cells
       of steps 5 and 6 join. The midpoint runs show room: no cell comes
       nearer than 0.69 of its bound.
   * - 2
     - A node counts as held where a channel with more than half the supply
       of gate drive ties it to a rail or an input. A node held only by a
       weaker path would be left out of the settling check. The check also
       compares with the DC level of the new input state, which a cell with
       two stable states would not reach.
     - No node of INV_RA_X1, XOR2_X1 or FA_X1 is left out in any state; the
       results list the nodes left out.
   * - 3
     - The midpoint runs compare the delay and transition tables only, not
       the energy tables, and only the recorded worst two intervals of each
       cell and corner run in CI.
     - ``make midpoints`` runs every interval (10,800 values, about 10
       minutes on 8 cores). The unit test fails when a cell or the grid
       has changed since the record was written.
   * - 4
     - ``make check-corners`` judges an output within 10 % of its swing on
       both sides of the expected level, where sign-off reads an output's
       ``levels`` as the highest 0 and the lowest 1. Level expressions know
       only ``vdd``.
     - A VDDL level or cell fails with an error until step 6 adds it.
   * - 5
     - The keeper search reads single-line device statements, refuses a
       keeper of several fingers, and assumes that a wider keeper never
       passes again. The widened-keeper fault grows FA_X1 by seven sites,
       and only ``make cells`` and ``make check-corners`` run on it.
     - Section 11.1, finding 4.
   * - 6
     - The simulated check of ``max_capacitance`` accepts 5 % or 10 ps of
       the transition, which allows a few percent of error in the load.
       The OpenSTA cases at 0.98 and 1.02 times show that the Liberty
       agrees with itself.
     - ``tests/test_max_capacitance.py``.

12. FA_X1 redesign and driven power
===================================

FA_X1 was redrawn for power from the candidates of section 4 of *spl13hv
logic styles compared in SG13G2*, and a second power bench drives every
cell input from an INV_RA_X1. The numbered findings below were made while
the work was done, except the last, which was made after it.

12.1 Findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 56 40

   * - No.
     - Finding
     - Where it stands
   * - 1
     - No flat two-level tree keeps the carry. Their CI to CO delay at
       0.2 ns and 10 fF is 0.433 to 0.748 ns on schematics, against 0.412 ns
       for step 3's cell. With CI on the last gates its complement must come
       through an inverter and then pass a high level from an unrestored
       node; with CI at the leaves it passes two series devices. The best
       tree (``cilast``, 48.9 uW at fo4, 1.40 times CMOS_FA_X1) is refused.
     - Reported in doc/comparison.rst, section 4.
   * - 2
     - The bound on CI to CO alone takes ``step3_abp_min`` (55.7 uW), whose
       least-width inner inverters make the slowest arc 42 % slower and the
       block's 4-bit ripple delay 10 % slower. The choice therefore bounds
       the ripple delay too (``spl/candidates.py``, ``choose``).
     - The drawn ``cisum`` is the least-power candidate under both bounds.
   * - 3
     - ``cisum`` drops the CB inverter: CI and CN drive the sum's pass gates
       and the restored P and PN are its sources. Extracted, it saves 1.4 %
       of fo4 power (58.88 against 59.73 uW) and 5 % of CI to CO delay
       (0.348 against 0.368 ns), and its slowest arc grows from 0.823 to
       0.861 ns. It keeps 32 sites.
     - doc/comparison.rst, section 4.
   * - 4
     - A least-width BN inverter that drives a full-width BB inverter raises
       power (``cisum_an_bn_min``, 58.2 against 57.6 uW), because its slow
       edge holds BB's inverter in crossover. A wider P inverter slows the
       slowest arc (0.861 against 0.819 ns), because it loads the
       unrestored XN.
     - Candidate runs of ``make candidates``.
   * - 5
     - The wiring estimate of the candidates, 0.64 of each node's device
       capacitance, comes to 0.86 in a one-off sum over the extracted
       ``cisum`` with the same device figures, a coupling capacitor counting
       at both nodes. The schematic power of ``cisum`` still lies 2.2 % under the
       extracted one, and its CI to CO delay 7 % over the Liberty's (0.371
       against 0.348 ns).
     - ``tests/test_candidates.py`` compares both once.
   * - 6
     - The keeper margin of the new cell is the same as step 3's: each of
       its three keepers evaluates at 2.325 um and fails at 2.330 um at
       ``mos_sf``, 3.0 V (``make keeper-margin``). The widened-keeper fault
       was drawn again on the new recipe, with its check-corners message
       unchanged.
     - The fault passes in ``signoff run``.
   * - 7
     - With driven inputs FA_X1 is 1.23 times CMOS_FA_X1 and XOR2_X1 0.87
       times CMOS_XOR2_X1. Every driven figure lies 5 to 10 % under its
       Liberty estimate, because the drivers' edges are sharper than the
       bench's 1 ns edges.
     - ``tests/test_power_driven.py``, tolerance 25 %.
   * - 8
     - Section 7 of *spl13hv row template and cells* gave the replaced
       cell's FA_X1 row, read at commit 0353280, with 27 devices and CI at
       3.86 fF against the shipped 6.19 fF.
     - The row holds the shipped cell's figures.

12.2 Weaknesses left open
-------------------------

The redesign left the weaknesses below.

.. list-table::
   :header-rows: 1
   :widths: 4 56 40

   * - No.
     - Weakness
     - Where it stands
   * - 1
     - The ripple bound is an addition to the choice that the redesign was
       asked for, made after the candidates were measured.
       ``cisum_ab_min`` (56.7 uW) misses it by 6 ps of 2.119 ns, inside the
       estimate's error. The extracted ``cisum`` meets the step 3 ripple
       delay by 1 ps.
     - Reported; both choices are printed by ``make candidates``.
   * - 2
     - Least-width inverters cannot share diffusion with 0.60 um neighbours
       in the row template, because the wider diffusion ends 0.04 um from
       the narrow gate. Candidates with such inverters inside a chain would
       need about two more sites.
     - Open for any later sizing.
   * - 3
     - The candidate set sizes only inverters and a few pass devices. Keeper
       length and pass width were left at the drawn values.
     - Open.
   * - 4
     - The widened-keeper fault's layout is not DRC-clean; only LVS,
       ``make cells`` and ``make check-corners`` run on it.
     - Open. Whether the step 3 patch was DRC-clean was not checked.
   * - 5
     - The driven bench adds about 3.5 minutes on one pytest worker.
     - Open. The Liberty reader now finds an energy table's indexes in its
       ``power_lut_template``, so ``spl/power.py`` reads them as every other
       table is read.
   * - 6
     - The carry delay test of the study's adders checked that the rise and
       fall edges differ by more than its 6 % tolerance, so that a swap of
       the two measures would show. The redrawn FA_X1 adder's edges differ
       by 0.4 %, so a swap there would not show.
     - Listed miss: ``test_adder_carry_edges_differ[spl]`` is a strict
       xfail; the CMOS_FA_X1 adder's case still runs.

12.3 CI time
------------

``.ci/run`` on a clean clone of main at commit b94edf8, with an empty HOME on
8 cores, passed in 1394 s and 97.4 core-minutes; its liberty step took 636 s
and 53.2 core-minutes. A unit test run of 13 minutes shared the machine
during that run, so the wall times are high. The characterisation has the
same arcs and grid as before the redesign, and the release estimate of
section 11.4 (weakness 1) does not move.

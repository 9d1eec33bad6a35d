==============================
spl13hv row template and cells
==============================

1. Template
===========

Every cell sits on one row template, whose numbers are kept in ``spl/template.py`` and read by the layouts, the LEF and the block flow. Cells are ten Metal1 tracks high and a whole number of sites wide, on the site ``spl13hv_site``. The VDD and VSS rails are Metal1, centred on the top and bottom edges, so that flipped rows share them, and the NWell reaches past the top edge into the NWell of the flipped row above. Signal pins are vertical Metal2, centred on a pin track. ThickGateOx covers exactly the cell box, so device Activ relies on its neighbours for TGO.a, and every row is closed by TAP at its ends and filled with FILL1. The template is the one of the plan except for the signal pin length (section 2).

The numbers of the template are listed below with the rule or reason that sets each. The y values are measured from the bottom edge of an unflipped cell. Where a number leaves room to its rule, the room is given.

==============================  ==========  =====  ==============================================================
item                            value       unit   set by
==============================  ==========  =====  ==============================================================
cell height                     4.20        um     track count times track pitch
track count                     10                 2.04 um of rail and well spacings below plus the NMOS band of
                                                   0.80 um and the PMOS band of 1.36 um
track pitch                     0.42        um     Metal1 and Metal3 pitch of the technology LEF
Metal3 track offset             0           um     Metal3 offset of the technology LEF
site width                      0.48        um     Metal2 pitch of the technology LEF
manufacturing grid              0.005       um     grid of the technology LEF and the DRC deck
VDD and VSS rail width          0.44        um     no rule, the width of the kit's ``sg13g2_stdcell`` rails
Metal1 wiring tracks            2 to 8      track  lowest track on which a 0.16 um wire (M1.a) keeps M1.b to the
                                                   VSS rail, and its mirror image under the VDD rail
Metal2 pin track offset         0.24        um     half a site, which keeps every pin track off the cell edges
Metal2 pin track pitch          0.48        um     one site
signal pin width                0.20        um     Metal2 width of the technology LEF
Via2 pad on Metal2              0.29        um     Via2 cut (V2.a) and the Metal2 endcap enclosure (V2.c1) at
                                                   both ends
access points of a pin          2                  on-grid Metal2 to Metal3 points that ``make check-pins``
                                                   requires of every signal pin
signal pin length, least        1.13        um     one Metal3 pitch for each access point plus a Via2 pad, so
                                                   the points are found wherever the pin sits
VDDL pin tracks                 1 to 9      track  one track inside each rail, the longest pin that stays off
                                                   the rail tracks, on the last pin track
NMOS Activ bottom               0.40        um     half the rail plus M1.b, because the PCells' Metal1 reaches
                                                   the Activ edge
NMOS Activ top                  1.20        um     NMOS band of 0.80 um, the widest NMOS finger
NWell bottom                    1.82        um     NW.d1 above the NMOS band
PMOS Activ bottom               2.44        um     NW.c1 inside the NWell
PMOS Activ top                  3.80        um     pSD.i1 inside the pSD edge, which leaves a PMOS band of
                                                   1.36 um (the widest PMOS finger), and equally half the rail
                                                   plus M1.b
NWell top                       4.51        um     at least NW.c1 above the PMOS band in a lone row, which needs
                                                   4.42 um, so 0.09 um is to spare
pSD bottom                      1.82        um     the NWell edge, 0.62 um above the NMOS band where pSD.j1
                                                   needs 0.40 um
pSD top                         4.20        um     the top edge, where the flipped row above continues the pSD
device Activ to a cell side     0.135       um     half of TGO.a, which keeps the Activ of abutted cells 0.27 um
                                                   apart where Act.b needs 0.21 um
TAP pitch, most                 30          um     no rule, 10 um short of twice the latch-up distance
latch-up distance               20          um     LU.a and LU.b
==============================  ==========  =====  ==============================================================

INV_RA_X1's pins run from y = 1.535 to 2.665 um, so each holds a Via2 on the three Metal3 tracks at y = 1.68, 2.10 and 2.52 um.

Before its LEF is written, every cell is held to these numbers by ``spl/lef.py``, which stops on a pin, rail or band edge off the template. The unit tests hold every figure of the table to ``spl/template.py`` and every number that follows from a rule to that rule, whose value ``spl/rules.py`` takes from the kit's DRC deck or technology LEF. Sign-off's ``drc`` and ``abutment`` checks passed on the three cells in every run of this issue.

2. Numbers set while drawing
============================

The numbers below were not in the plan and were set from a DRC run of the kit's KLayout deck on the drawn cells.

==============================  =========  ==========================================================
number                          value      rule or run that set it
==============================  =========  ==========================================================
gate to gate across a shared    0.38 um    Cnt.f on both sides of the 0.16 um contact; at 0.34 um the
source or drain                            PCells' contacts merged into a bar (CntB.a1, CntB.f)
TAP width                       4 sites    NW.e1 holds the NWell tie 0.62 um inside the TAP's own NWell
                                           on both sides, and the contacted tie needs 0.30 um of Activ
TAP pSD over the NWell tie      hole       closed 0.35 um below the top edge; a hole open to the edge
                                           broke pSD.a at a TAP to TAP junction of flipped rows in the
                                           abutment check
INV_RA_X1 width                 10 sites   the four NMOS need two diffusions (VSS has three devices),
                                           4.13 um of Activ with Act.b between them, and 0.135 um at
                                           each side, over the 4.32 um of 9 sites
signal pin length               1.13 um    two Metal3 pitches (0.84 um) plus the Metal2 pad of a Via2
                                           (0.19 um cut and 0.05 um end enclosure on both ends), so a
                                           pin holds two pads wherever it sits; the plan's 1.04 um
                                           left INV_RA_X1's 1.08 um pins one access point each, which
                                           ``make check-pins`` reported
==============================  =========  ==========================================================

3. INV_RA_X1
============

INV_RA_X1 drives A onto an input inverter (A to AN) and onto the gate of the pass device MNH, whose drain is VDD. AN drives the pass device MNL from VSS. The pass node X feeds the output inverter, and the keeper MPK (0.30/1.00 um) pulls X from the pass high level up to VDD once Y is low.

The device sizes are listed below.

======  ===========  ===============  =================
device  type         W/L (um)         role
======  ===========  ===============  =================
MN1     sg13_hv_nmos 0.60/0.45        input inverter
MP1     sg13_hv_pmos 0.80/0.40        input inverter
MNH     sg13_hv_nmos 0.60/0.45        pass device, VDD
MNL     sg13_hv_nmos 0.60/0.45        pass device, VSS
MN2     sg13_hv_nmos 0.80/0.45        output inverter
MP2     sg13_hv_pmos 1.00/0.40        output inverter
MPK     sg13_hv_pmos 0.30/1.00        keeper
======  ===========  ===============  =================

Inside the cell, the drain of MNH reaches the VDD rail through a Metal2 jumper on pin track 6, so that the X and Y lanes can cross the cell in Metal1. The jumper lands on a Metal1 pad of its own that joins the rail, so the pass device keeps its supply whatever the keeper's drawing. The LEF covers the jumper with an obstruction, so pin tracks 1 (A) and 9 (Y) are the cell's only Metal2 access. The keeper cannot share its source with the 1.00 um output PMOS, because the narrow device's gate end would face the wide diffusion (Gat.d), so the PMOS row holds three diffusions.

The figures below were measured on the netlist that ``signoff extract`` writes. Delays are at typ_3p30V_25C with a 0.2 ns input slew (20 % to 80 %) into 10 fF, from a plain ngspice transient with a 1 ps step. The input capacitance and leakage are those of the Liberty files that ``make liberty`` wrote, and the static current is the figure of the spec row ``static_INV_RA_X1`` in ``signoff run``.

==============================  ===============  =================
figure                          typ_3p30V_25C    slow_3p00V_125C
==============================  ===============  =================
area                            20.16 um2        20.16 um2
delay A to Y, Y rising          263 ps
delay A to Y, Y falling         300 ps
input capacitance of A          4.08 fF          3.98 fF
leakage, A low and A high       0.89, 1.21 pW    69, 138 pW
static current, A high          0.75 pA          45.7 pA
==============================  ===============  =================

The LEF gives pin A 0.86 um2 of gate area and pin Y 0.612 um2 of drain diffusion, both on Metal2 under ``ANTENNAMODEL OXIDE1``. ``spl/lef.py`` traces each pin's net through Via1, Metal1, Cont and GatPoly in the layout and sums the gate and diffusion areas it reaches, so a router's antenna check sees the cell as drawn.

4. XOR2_X1
==========

XOR2_X1 drives B into an inverter pair (B to BN, BN to BB), so that both polarities of B reach the pass pair from inverters inside the cell. A and its complement AN, from a third inverter, drive the gates of the pass devices MNA (BB to X) and MNB (BN to X), so the pass node is X = !(A ^ B). The version A output inverter gives Y = A ^ B, and the keeper MPK lifts X to VDD once Y is low. The inverters are sized as INV_RA_X1's input inverter (0.80/0.40 um and 0.60/0.45 um), the pass devices are 0.60/0.45 um, the output inverter is 1.00/0.40 um and 0.80/0.45 um, and the keeper is 0.30/1.00 um.

The cell is 14 sites wide, set by its PMOS row. The six PMOS meet only at VDD, and a narrow device cannot share a diffusion with a wider one (Gat.d), so only MP1 and MP3 share one. The four PMOS diffusions take 5.70 um of Activ, three Act.b gaps of 0.21 um and 0.135 um at each side, 6.60 um against the 6.24 um of 13 sites. Pins A, B and Y are on pin tracks 1, 3 and 11, and BN, X and BB cross the cell on Metal2 jumpers on tracks 4, 5 and 7, which the LEF covers with obstructions.

5. FA_X1
========

FA_X1 is two SPL levels. The first forms XN = !(A ^ B) from A, AN, BN and BB as XOR2_X1 does, and a restoring inverter (1.00/0.40 um and 0.80/0.45 um) with the keeper MPK1 gives P = A ^ B at full swing, because P and its complement PN, from a further inverter, feed the second level. CI enters one inverter (CI to CN). The sum pass pair has CI and CN on its gates and P and PN as its sources, so MNS1 puts P on SN while CI is high and MNS2 puts PN on SN while CI is low. The carry pass pair puts CN (P high) or AN (P low) on CON, so that S = P ^ CI and CO = P ? CI : A. Each of SN and CON leaves through a version A output inverter with its own keeper (MPK2, MPK3). The cell has 25 devices, sized as in XOR2_X1. CI drives the gates of its inverter and of MNS1, as A drives those of its inverter and of MNX1, so the two pins load their drivers alike, while B drives its inverter only.

The cell is 32 sites wide, set by its NMOS row. The NMOS and PMOS of each inverter are placed one above the other, so that its gates run as one straight poly stripe, and the 0.80 um NMOS of the restoring and output inverters share no diffusion with 0.60 um devices (Gat.d). The sum pass pair and the carry pass pair each have a diffusion of their own. The seven NMOS diffusions take 13.72 um of Activ and, with six Act.b gaps and the two side margins, 15.25 um against the 14.88 um of 31 sites. Pins B, A and CI are on pin tracks 4, 7 and 17, and CO and S on 28 and 30. Fifteen Metal2 jumpers on other pin tracks carry internal nets and are covered by obstructions.

6. CMOS_XOR2_X1 and CMOS_FA_X1
==============================

The two complementary-CMOS reference cells are drawn with the same builder, template and rule table, so that FA_X1 and XOR2_X1 are compared with them on equal terms. CMOS_XOR2_X1 is an AOI22 XOR, the smallest static complementary form with a full-swing output and no pass device or transmission gate. CMOS_FA_X1 is the 28-device mirror adder, the usual reference full adder, whose symmetric stacks share diffusions. Their output stages have the drive of the SPL output inverter, as the table below shows.

==============  ================================  =============  =============
cell            output stage                      NMOS W/L um    PMOS W/L um
==============  ================================  =============  =============
XOR2_X1         restoring inverter                0.80/0.45      1.00/0.40
CMOS_XOR2_X1    AOI22, two devices in series      1.60/0.45 (2)  2.00/0.40 (2)
FA_X1           restoring inverters of S and CO   0.80/0.45      1.00/0.40
CMOS_FA_X1      output inverters of S and CO      0.80/0.45      1.00/0.40
==============  ================================  =============  =============

A figure in parentheses is the number of fingers.

CMOS_XOR2_X1 has 12 devices: input inverters A to AN and B to BN, and the AOI22 Y = !(A B + AN BN). Two devices are in series in each branch, so each stack device is twice the width of the SPL output inverter's. The cell is 21 sites wide, set by its NMOS row of three diffusions (the A and B stack, the two inverters and the AN and BN stack, 9.89 um against the 9.60 um of 20 sites). The inverters sit between the stacks, because only three Metal1 lanes fit between the device rows and A, B, AN, BN, Y and the PMOS stack node would otherwise all cross one stack.

CMOS_FA_X1 is the usual 28-device mirror adder: a carry stage CON = !MAJ(A, B, CI), a sum stage SN = !(A ^ B ^ CI) that uses CON, and output inverters of the size of FA_X1's. The stage devices are 0.60/0.45 um NMOS and 0.80/0.40 um PMOS. The cell is 28 sites wide. One diffusion chain for each row would need 27 sites, but then six nets would have to cross at the NC1 node against the five Metal1 lanes that fit, so the carry chain is broken there.

7. Cell figures
===============

The figures below were read at commit 10987c5 from the committed Liberty files, which ``make liberty`` wrote on the netlists that ``signoff extract`` writes, and from the ``signoff run`` of ``.ci/run`` on a clean clone of that commit. Input capacitance is that of the typical Liberty. Delays are the table points at typ_3p30V_25C, a 0.2 ns input slew and 10 fF, and each is the slowest over the arc's ``when`` states. The static current is the spec row ``static_CELL`` of that run.

==================  =========  =======  =====================  ==========================  ==================
cell                area um2   devices  input capacitance fF   delay rise, fall ps         static pA typ, slow
==================  =========  =======  =====================  ==========================  ==================
INV_RA_X1           20.16      7        A 4.09                 A to Y 263, 300             0.75, 45.7
XOR2_X1             28.22      11       A 5.93, B 3.60         A to Y 323, 345;            0.72, 70.3
                                                               B to Y 393, 368
FA_X1               64.51      25       A 6.13, B 3.80,        A to S 761, 763;            9.64, 134.6
                                        CI 6.19                B to S 793, 747;
                                                               CI to S 446, 402;
                                                               A to CO 735, 861;
                                                               B to CO 795, 801;
                                                               CI to CO 338, 348
CMOS_XOR2_X1        42.34      12       A 10.91, B 12.53       A to Y 269, 243;            none
                                                               B to Y 274, 246
CMOS_FA_X1          56.45      28       A 15.68, B 15.53,      A to S 576, 483;            none
                                        CI 10.48               B to S 606, 499;
                                                               CI to S 578, 515;
                                                               A to CO 298, 383;
                                                               B to CO 313, 413;
                                                               CI to CO 310, 386
==================  =========  =======  =====================  ==========================  ==================

The CMOS cells have no pass node, so they have no static bench row.

The carry path of FA_X1 (CI to CO) is its fastest arc, because CI passes only its one inverter before the carry pass pair, where CN is the source of MNC1, while A and B pass the first level and its restoring inverter first. The faster carry chain (SPL2) of section 5.1 of *Single Ended Pass-Transistor Logic: A comparison with CMOS and CPL* applies the carry to the last pass stage for the same reason.

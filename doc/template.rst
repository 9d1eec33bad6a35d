==============================
spl13hv row template and cells
==============================

1. Template
===========

The row template is the one of the plan except for the signal pin length (section 2), and every number lives in ``spl/template.py``. Cells are 4.20 um high (ten Metal1 tracks of 0.42 um) and a whole number of 0.48 um sites wide, on the site ``spl13hv_site``. The VDD and VSS rails are Metal1, 0.44 um wide, centred on the top and bottom edges. Signal pins are vertical Metal2, 0.20 um wide, centred on a pin track at x = 0.24 + 0.48 k, and at least 1.13 um long. INV_RA_X1's pins run from y = 1.535 to 2.665 um, so each holds a Via2 on the three Metal3 tracks at y = 1.68, 2.10 and 2.52 um.

The bands of the template are listed below with the rule that sets each edge.

========================  ==================  ===========================
item                      y (um)              set by
========================  ==================  ===========================
NMOS Activ                0.40 to 1.20        M1.b to the rail, NW.d1
NWell                     1.82 to 4.51        NW.d1, NW.c1 in a lone row
PMOS Activ                2.44 to 3.80        NW.c1, pSD.i1
pSD                       1.82 to 4.20        pSD.i1, pSD.j1
ThickGateOx               cell box            TGO.a from the neighbours
========================  ==================  ===========================

Before its LEF is written, every cell is held to these numbers by ``spl/lef.py``, which stops on a pin, rail or band edge off the template. Sign-off's ``drc`` and ``abutment`` checks passed on the three cells in every run of this issue.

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
static current, A high          0.79 pA          45.7 pA
==============================  ===============  =================

The LEF gives pin A 0.86 um2 of gate area and pin Y 0.612 um2 of drain diffusion, both on Metal2 under ``ANTENNAMODEL OXIDE1``. ``spl/lef.py`` traces each pin's net through Via1, Metal1, Cont and GatPoly in the layout and sums the gate and diffusion areas it reaches, so a router's antenna check sees the cell as drawn.

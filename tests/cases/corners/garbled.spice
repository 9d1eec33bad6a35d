* INV_RA_X1 with a device line that ngspice cannot read
.subckt INV_RA_X1 A Y VDD VSS
by Y VSS v = v(VDD, VSS) * (0.5 - 0.5 * tanh(10 * (v(A, VSS) -
.ends

* INV_RA_X1 stand-in whose output stops 9 % of VDD short of either rail
.subckt INV_RA_X1 A Y VDD VSS
by Y VSS v = v(VDD, VSS) * (0.5 - 0.41 * tanh(10 * (v(A, VSS) - 0.5 * v(VDD, VSS))))
.ends

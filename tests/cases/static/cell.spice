* INV_RA_X1 in the shape of an extracted netlist, written by hand
.subckt INV_RA_X1 A Y VDD VSS
X0 an A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X1 an A VDD VDD sg13_hv_pmos w=0.8u l=0.4u
X2 x A VDD VSS sg13_hv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u
+ w=0.6u l=0.45u
X3 x an VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X4 Y x VDD VDD sg13_hv_pmos w=1u l=0.4u
X5 x Y VDD VDD sg13_hv_pmos w=0.3u l=1u
X6 Y x VSS VSS sg13_hv_nmos w=0.8u l=0.45u
Cw0 A x 1.2e-16
Cw1 x Y 3.8e-16
.ends INV_RA_X1

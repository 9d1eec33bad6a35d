* MUX_T, a static CMOS test cell: Y = S ? A1 : A0 and YN = !Y, both on VDD
.subckt MUX_T A0 A1 S Y YN VDD VSS
* SN = !S
XP0 SN S VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XN0 SN S VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
* N0 = !(A0 & SN)
XP1 N0 A0 VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XP2 N0 SN VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XN1 N0 A0 M0 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XN2 M0 SN VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
* N1 = !(A1 & S)
XP3 N1 A1 VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XP4 N1 S VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XN3 N1 A1 M1 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XN4 M1 S VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
* Y = !(N0 & N1)
XP5 Y N0 VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XP6 Y N1 VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XN5 Y N0 M2 VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XN6 M2 N1 VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
* YN = !Y
XP7 YN Y VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XN7 YN Y VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
.ends

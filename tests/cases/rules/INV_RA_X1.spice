* INV_RA_X1 case of the rule check
* ------------------------------------------------------------------------------
* INV_RA_X1.spice    Schematic netlist that the rule cases edit
* ------------------------------------------------------------------------------
.subckt INV_RA_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP1 AN A VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
XMN1 AN A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMNH VDD A X VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMNL X AN VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMP2 Y X VDD VDD sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
XMN2 Y X VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMPK X Y VDD VDD sg13_hv_pmos w=0.30u l=1.00u ng=1 m=1
.ends

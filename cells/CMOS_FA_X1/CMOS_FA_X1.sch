v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMOS_FA_X1    S = A ^ B ^ CI, CO = MAJ(A, B, CI), 28-transistor mirror adder reference} 0 -260 0 0 0.4 0.4 {}
T {carry stage, CON = !MAJ(A, B, CI)} 0 -200 0 0 0.3 0.3 {}
T {sum stage, SN = !(A ^ B ^ CI) from CON} 1200 -200 0 0 0.3 0.3 {}
T {output inverters as in FA_X1} 2880 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {ipin.sym} -120 40 0 0 {name=p2 lab=B}
C {ipin.sym} -120 80 0 0 {name=p3 lab=CI}
C {opin.sym} -60 120 0 0 {name=p4 lab=S}
C {opin.sym} -60 160 0 0 {name=p5 lab=CO}
C {iopin.sym} -120 200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -120 240 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -80 0 0 {name=MNC1 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -110 0 1 {name=l2 lab=NC1}
C {lab_pin.sym} 120 -80 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -50 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MNC2 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 80 0 0 {name=l5 lab=B}
C {lab_pin.sym} 120 50 0 1 {name=l6 lab=NC1}
C {lab_pin.sym} 120 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 110 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -80 0 0 {name=MNC3 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l9 lab=CI}
C {lab_pin.sym} 360 -110 0 1 {name=l10 lab=CON}
C {lab_pin.sym} 360 -80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 360 -50 0 1 {name=l12 lab=NC1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 80 0 0 {name=MNC4 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 0 0 {name=l13 lab=A}
C {lab_pin.sym} 360 50 0 1 {name=l14 lab=NC2}
C {lab_pin.sym} 360 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 110 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -80 0 0 {name=MNC5 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -80 0 0 {name=l17 lab=B}
C {lab_pin.sym} 600 -110 0 1 {name=l18 lab=CON}
C {lab_pin.sym} 600 -80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 600 -50 0 1 {name=l20 lab=NC2}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 80 0 0 {name=MPC1 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 80 0 0 {name=l21 lab=A}
C {lab_pin.sym} 600 50 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 600 80 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 600 110 0 1 {name=l24 lab=PC1}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -80 0 0 {name=MPC2 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -80 0 0 {name=l25 lab=B}
C {lab_pin.sym} 840 -110 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 840 -80 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 840 -50 0 1 {name=l28 lab=PC1}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 80 0 0 {name=MPC3 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 80 0 0 {name=l29 lab=CI}
C {lab_pin.sym} 840 50 0 1 {name=l30 lab=PC1}
C {lab_pin.sym} 840 80 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 840 110 0 1 {name=l32 lab=CON}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -80 0 0 {name=MPC4 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -80 0 0 {name=l33 lab=A}
C {lab_pin.sym} 1080 -110 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1080 -80 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1080 -50 0 1 {name=l36 lab=PC2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 80 0 0 {name=MPC5 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 80 0 0 {name=l37 lab=B}
C {lab_pin.sym} 1080 50 0 1 {name=l38 lab=PC2}
C {lab_pin.sym} 1080 80 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1080 110 0 1 {name=l40 lab=CON}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -80 0 0 {name=MNS1 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -80 0 0 {name=l41 lab=A}
C {lab_pin.sym} 1320 -110 0 1 {name=l42 lab=NS1}
C {lab_pin.sym} 1320 -80 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1320 -50 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 80 0 0 {name=MNS2 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 80 0 0 {name=l45 lab=B}
C {lab_pin.sym} 1320 50 0 1 {name=l46 lab=NS1}
C {lab_pin.sym} 1320 80 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 110 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -80 0 0 {name=MNS3 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 0 {name=l49 lab=CI}
C {lab_pin.sym} 1560 -110 0 1 {name=l50 lab=NS1}
C {lab_pin.sym} 1560 -80 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1560 -50 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 80 0 0 {name=MNS4 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 80 0 0 {name=l53 lab=CON}
C {lab_pin.sym} 1560 50 0 1 {name=l54 lab=SN}
C {lab_pin.sym} 1560 80 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1560 110 0 1 {name=l56 lab=NS1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -80 0 0 {name=MNS5 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -80 0 0 {name=l57 lab=A}
C {lab_pin.sym} 1800 -110 0 1 {name=l58 lab=NS2}
C {lab_pin.sym} 1800 -80 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1800 -50 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 80 0 0 {name=MNS6 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 80 0 0 {name=l61 lab=B}
C {lab_pin.sym} 1800 50 0 1 {name=l62 lab=NS3}
C {lab_pin.sym} 1800 80 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1800 110 0 1 {name=l64 lab=NS2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -80 0 0 {name=MNS7 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -80 0 0 {name=l65 lab=CI}
C {lab_pin.sym} 2040 -110 0 1 {name=l66 lab=SN}
C {lab_pin.sym} 2040 -80 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2040 -50 0 1 {name=l68 lab=NS3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 80 0 0 {name=MPS1 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 80 0 0 {name=l69 lab=A}
C {lab_pin.sym} 2040 50 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2040 80 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2040 110 0 1 {name=l72 lab=PS1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -80 0 0 {name=MPS2 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -80 0 0 {name=l73 lab=B}
C {lab_pin.sym} 2280 -110 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2280 -80 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2280 -50 0 1 {name=l76 lab=PS1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 80 0 0 {name=MPS3 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 80 0 0 {name=l77 lab=CI}
C {lab_pin.sym} 2280 50 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2280 80 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2280 110 0 1 {name=l80 lab=PS1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -80 0 0 {name=MPS4 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -80 0 0 {name=l81 lab=CON}
C {lab_pin.sym} 2520 -110 0 1 {name=l82 lab=PS1}
C {lab_pin.sym} 2520 -80 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2520 -50 0 1 {name=l84 lab=SN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 80 0 0 {name=MPS5 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 80 0 0 {name=l85 lab=A}
C {lab_pin.sym} 2520 50 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2520 80 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2520 110 0 1 {name=l88 lab=PS2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -80 0 0 {name=MPS6 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -80 0 0 {name=l89 lab=B}
C {lab_pin.sym} 2760 -110 0 1 {name=l90 lab=PS2}
C {lab_pin.sym} 2760 -80 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2760 -50 0 1 {name=l92 lab=PS3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 80 0 0 {name=MPS7 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 80 0 0 {name=l93 lab=CI}
C {lab_pin.sym} 2760 50 0 1 {name=l94 lab=PS3}
C {lab_pin.sym} 2760 80 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2760 110 0 1 {name=l96 lab=SN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -80 0 0 {name=MP9 l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -80 0 0 {name=l97 lab=SN}
C {lab_pin.sym} 3000 -110 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 3000 -80 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 3000 -50 0 1 {name=l100 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 80 0 0 {name=MN9 l=0.45u w=0.80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 80 0 0 {name=l101 lab=SN}
C {lab_pin.sym} 3000 50 0 1 {name=l102 lab=S}
C {lab_pin.sym} 3000 80 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3000 110 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -80 0 0 {name=MP10 l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 -80 0 0 {name=l105 lab=CON}
C {lab_pin.sym} 3240 -110 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 3240 -80 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 3240 -50 0 1 {name=l108 lab=CO}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 80 0 0 {name=MN10 l=0.45u w=0.80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 80 0 0 {name=l109 lab=CON}
C {lab_pin.sym} 3240 50 0 1 {name=l110 lab=CO}
C {lab_pin.sym} 3240 80 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3240 110 0 1 {name=l112 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FA_X1    S = A ^ B ^ CI, CO = MAJ(A, B, CI), candidate cisum} 0 -260 0 0 0.4 0.4 {}
T {Written by cells/FA_X1/candidates/schematics.py} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {ipin.sym} -120 40 0 0 {name=p2 lab=B}
C {ipin.sym} -120 80 0 0 {name=p3 lab=CI}
C {opin.sym} -60 120 0 0 {name=p4 lab=S}
C {opin.sym} -60 160 0 0 {name=p5 lab=CO}
C {iopin.sym} -120 200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -120 240 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -80 0 0 {name=MP1 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -110 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -80 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -50 0 1 {name=l4 lab=AN}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -80 0 0 {name=MN1 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l5 lab=A}
C {lab_pin.sym} 360 -110 0 1 {name=l6 lab=AN}
C {lab_pin.sym} 360 -80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 -50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -80 0 0 {name=MP3 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -80 0 0 {name=l9 lab=B}
C {lab_pin.sym} 600 -110 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 600 -80 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 600 -50 0 1 {name=l12 lab=BN}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -80 0 0 {name=MN3 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -80 0 0 {name=l13 lab=B}
C {lab_pin.sym} 840 -110 0 1 {name=l14 lab=BN}
C {lab_pin.sym} 840 -80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 840 -50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -80 0 0 {name=MP4 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -80 0 0 {name=l17 lab=BN}
C {lab_pin.sym} 1080 -110 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1080 -80 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1080 -50 0 1 {name=l20 lab=BB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -80 0 0 {name=MN4 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -80 0 0 {name=l21 lab=BN}
C {lab_pin.sym} 1320 -110 0 1 {name=l22 lab=BB}
C {lab_pin.sym} 1320 -80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 -50 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -80 0 0 {name=MNX1 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 0 {name=l25 lab=A}
C {lab_pin.sym} 1560 -110 0 1 {name=l26 lab=XN}
C {lab_pin.sym} 1560 -80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1560 -50 0 1 {name=l28 lab=BB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -80 0 0 {name=MNX2 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -80 0 0 {name=l29 lab=AN}
C {lab_pin.sym} 1800 -110 0 1 {name=l30 lab=XN}
C {lab_pin.sym} 1800 -80 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1800 -50 0 1 {name=l32 lab=BN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -80 0 0 {name=MP5 l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -80 0 0 {name=l33 lab=XN}
C {lab_pin.sym} 2040 -110 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2040 -80 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2040 -50 0 1 {name=l36 lab=P}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -80 0 0 {name=MN5 l=0.45u w=0.80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -80 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 2280 -110 0 1 {name=l38 lab=P}
C {lab_pin.sym} 2280 -80 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2280 -50 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -80 0 0 {name=MPK1 l=1.00u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -80 0 0 {name=l41 lab=P}
C {lab_pin.sym} 2520 -110 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2520 -80 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2520 -50 0 1 {name=l44 lab=XN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -80 0 0 {name=MP6 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -80 0 0 {name=l45 lab=P}
C {lab_pin.sym} 2760 -110 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2760 -80 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2760 -50 0 1 {name=l48 lab=PN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -80 0 0 {name=MN6 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -80 0 0 {name=l49 lab=P}
C {lab_pin.sym} 3000 -110 0 1 {name=l50 lab=PN}
C {lab_pin.sym} 3000 -80 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3000 -50 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -80 0 0 {name=MP7 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 -80 0 0 {name=l53 lab=CI}
C {lab_pin.sym} 3240 -110 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 3240 -80 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 3240 -50 0 1 {name=l56 lab=CN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 -80 0 0 {name=MN7 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 -80 0 0 {name=l57 lab=CI}
C {lab_pin.sym} 3480 -110 0 1 {name=l58 lab=CN}
C {lab_pin.sym} 3480 -80 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 3480 -50 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -80 0 0 {name=MNS1 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -80 0 0 {name=l61 lab=CI}
C {lab_pin.sym} 3720 -110 0 1 {name=l62 lab=SN}
C {lab_pin.sym} 3720 -80 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3720 -50 0 1 {name=l64 lab=P}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -80 0 0 {name=MNS2 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -80 0 0 {name=l65 lab=CN}
C {lab_pin.sym} 3960 -110 0 1 {name=l66 lab=SN}
C {lab_pin.sym} 3960 -80 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3960 -50 0 1 {name=l68 lab=PN}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 -80 0 0 {name=MNC1 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4160 -80 0 0 {name=l69 lab=P}
C {lab_pin.sym} 4200 -110 0 1 {name=l70 lab=CON}
C {lab_pin.sym} 4200 -80 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 4200 -50 0 1 {name=l72 lab=CN}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 -80 0 0 {name=MNC2 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 -80 0 0 {name=l73 lab=PN}
C {lab_pin.sym} 4440 -110 0 1 {name=l74 lab=CON}
C {lab_pin.sym} 4440 -80 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 4440 -50 0 1 {name=l76 lab=AN}
C {sg13g2_pr/sg13_hv_pmos.sym} 4660 -80 0 0 {name=MP9 l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 -80 0 0 {name=l77 lab=SN}
C {lab_pin.sym} 4680 -110 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 4680 -80 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 4680 -50 0 1 {name=l80 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -80 0 0 {name=MN9 l=0.45u w=0.80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -80 0 0 {name=l81 lab=SN}
C {lab_pin.sym} 4920 -110 0 1 {name=l82 lab=S}
C {lab_pin.sym} 4920 -80 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 4920 -50 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5140 -80 0 0 {name=MPK2 l=1.00u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -80 0 0 {name=l85 lab=S}
C {lab_pin.sym} 5160 -110 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 5160 -80 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 5160 -50 0 1 {name=l88 lab=SN}
C {sg13g2_pr/sg13_hv_pmos.sym} 5380 -80 0 0 {name=MP10 l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5360 -80 0 0 {name=l89 lab=CON}
C {lab_pin.sym} 5400 -110 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 5400 -80 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 5400 -50 0 1 {name=l92 lab=CO}
C {sg13g2_pr/sg13_hv_nmos.sym} 5620 -80 0 0 {name=MN10 l=0.45u w=0.80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5600 -80 0 0 {name=l93 lab=CON}
C {lab_pin.sym} 5640 -110 0 1 {name=l94 lab=CO}
C {lab_pin.sym} 5640 -80 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 5640 -50 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5860 -80 0 0 {name=MPK3 l=1.00u w=0.30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5840 -80 0 0 {name=l97 lab=CO}
C {lab_pin.sym} 5880 -110 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 5880 -80 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 5880 -50 0 1 {name=l100 lab=CON}

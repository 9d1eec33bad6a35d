v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMOS_XOR2_X1    Y = A ^ B, static CMOS reference: input inverters and an AOI22 of A B and AN BN} 0 -260 0 0 0.4 0.4 {}
T {input inverters} 0 -200 0 0 0.3 0.3 {}
T {pull-down, two series pairs at twice the output inverter NMOS} 480 -200 0 0 0.3 0.3 {}
T {pull-up at twice the output inverter PMOS} 960 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {ipin.sym} -120 40 0 0 {name=p2 lab=B}
C {opin.sym} -60 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -120 120 0 1 {name=p4 lab=VDD}
C {iopin.sym} -120 160 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -80 0 0 {name=MP1 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -110 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -80 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -50 0 1 {name=l4 lab=AN}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MN1 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 80 0 0 {name=l5 lab=A}
C {lab_pin.sym} 120 50 0 1 {name=l6 lab=AN}
C {lab_pin.sym} 120 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 110 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -80 0 0 {name=MP2 l=0.40u w=0.80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l9 lab=B}
C {lab_pin.sym} 360 -110 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 360 -80 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 360 -50 0 1 {name=l12 lab=BN}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 80 0 0 {name=MN2 l=0.45u w=0.60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 0 0 {name=l13 lab=B}
C {lab_pin.sym} 360 50 0 1 {name=l14 lab=BN}
C {lab_pin.sym} 360 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 110 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -80 0 0 {name=MN3 l=0.45u w=1.60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -80 0 0 {name=l17 lab=A}
C {lab_pin.sym} 600 -110 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 600 -80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 600 -50 0 1 {name=l20 lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 80 0 0 {name=MN4 l=0.45u w=1.60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 80 0 0 {name=l21 lab=B}
C {lab_pin.sym} 600 50 0 1 {name=l22 lab=N1}
C {lab_pin.sym} 600 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 600 110 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -80 0 0 {name=MN5 l=0.45u w=1.60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -80 0 0 {name=l25 lab=AN}
C {lab_pin.sym} 840 -110 0 1 {name=l26 lab=Y}
C {lab_pin.sym} 840 -80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 840 -50 0 1 {name=l28 lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 80 0 0 {name=MN6 l=0.45u w=1.60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 80 0 0 {name=l29 lab=BN}
C {lab_pin.sym} 840 50 0 1 {name=l30 lab=N2}
C {lab_pin.sym} 840 80 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 840 110 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -80 0 0 {name=MP3 l=0.40u w=2.00u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -80 0 0 {name=l33 lab=A}
C {lab_pin.sym} 1080 -110 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1080 -80 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1080 -50 0 1 {name=l36 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 80 0 0 {name=MP4 l=0.40u w=2.00u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 80 0 0 {name=l37 lab=B}
C {lab_pin.sym} 1080 50 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1080 80 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1080 110 0 1 {name=l40 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -80 0 0 {name=MP5 l=0.40u w=2.00u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -80 0 0 {name=l41 lab=AN}
C {lab_pin.sym} 1320 -110 0 1 {name=l42 lab=P1}
C {lab_pin.sym} 1320 -80 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1320 -50 0 1 {name=l44 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 80 0 0 {name=MP6 l=0.40u w=2.00u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 80 0 0 {name=l45 lab=BN}
C {lab_pin.sym} 1320 50 0 1 {name=l46 lab=P1}
C {lab_pin.sym} 1320 80 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1320 110 0 1 {name=l48 lab=Y}

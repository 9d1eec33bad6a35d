v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adder4    chain of sixteen INV_RA_X1, taps after stages 4, 8 and 12; P = Y4 ^ Y12 from XOR2_X1} 0 -260 0 0 0.4 0.4 {}
T {stages 1 to 8} 60 -140 0 0 0.3 0.3 {}
T {stages 9 to 16} 60 160 0 0 0.3 0.3 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=A}
C {opin.sym} 200 -200 0 0 {name=p2 lab=Y}
C {opin.sym} 300 -200 0 0 {name=p3 lab=Y4}
C {opin.sym} 400 -200 0 0 {name=p4 lab=Y8}
C {opin.sym} 500 -200 0 0 {name=p5 lab=Y12}
C {opin.sym} 600 -200 0 0 {name=p8 lab=P}
C {iopin.sym} 700 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 800 -200 0 0 {name=p7 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 100 0 0 0 {name=x1}
C {lab_pin.sym} 60 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 100 -30 3 1 {name=l3 lab=VDD}
C {lab_pin.sym} 100 30 1 1 {name=l4 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 260 0 0 0 {name=x2}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 300 0 0 1 {name=l6 lab=n2}
C {lab_pin.sym} 260 -30 3 1 {name=l7 lab=VDD}
C {lab_pin.sym} 260 30 1 1 {name=l8 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 420 0 0 0 {name=x3}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 460 0 0 1 {name=l10 lab=n3}
C {lab_pin.sym} 420 -30 3 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 1 1 {name=l12 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 580 0 0 0 {name=x4}
C {lab_pin.sym} 540 0 0 0 {name=l13 lab=n3}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=Y4}
C {lab_pin.sym} 580 -30 3 1 {name=l15 lab=VDD}
C {lab_pin.sym} 580 30 1 1 {name=l16 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 740 0 0 0 {name=x5}
C {lab_pin.sym} 700 0 0 0 {name=l17 lab=Y4}
C {lab_pin.sym} 780 0 0 1 {name=l18 lab=n5}
C {lab_pin.sym} 740 -30 3 1 {name=l19 lab=VDD}
C {lab_pin.sym} 740 30 1 1 {name=l20 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 900 0 0 0 {name=x6}
C {lab_pin.sym} 860 0 0 0 {name=l21 lab=n5}
C {lab_pin.sym} 940 0 0 1 {name=l22 lab=n6}
C {lab_pin.sym} 900 -30 3 1 {name=l23 lab=VDD}
C {lab_pin.sym} 900 30 1 1 {name=l24 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 1060 0 0 0 {name=x7}
C {lab_pin.sym} 1020 0 0 0 {name=l25 lab=n6}
C {lab_pin.sym} 1100 0 0 1 {name=l26 lab=n7}
C {lab_pin.sym} 1060 -30 3 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1060 30 1 1 {name=l28 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 1220 0 0 0 {name=x8}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=n7}
C {lab_pin.sym} 1260 0 0 1 {name=l30 lab=Y8}
C {lab_pin.sym} 1220 -30 3 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 30 1 1 {name=l32 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 100 300 0 0 {name=x9}
C {lab_pin.sym} 60 300 0 0 {name=l33 lab=Y8}
C {lab_pin.sym} 140 300 0 1 {name=l34 lab=n9}
C {lab_pin.sym} 100 270 3 1 {name=l35 lab=VDD}
C {lab_pin.sym} 100 330 1 1 {name=l36 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 260 300 0 0 {name=x10}
C {lab_pin.sym} 220 300 0 0 {name=l37 lab=n9}
C {lab_pin.sym} 300 300 0 1 {name=l38 lab=n10}
C {lab_pin.sym} 260 270 3 1 {name=l39 lab=VDD}
C {lab_pin.sym} 260 330 1 1 {name=l40 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 420 300 0 0 {name=x11}
C {lab_pin.sym} 380 300 0 0 {name=l41 lab=n10}
C {lab_pin.sym} 460 300 0 1 {name=l42 lab=n11}
C {lab_pin.sym} 420 270 3 1 {name=l43 lab=VDD}
C {lab_pin.sym} 420 330 1 1 {name=l44 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 580 300 0 0 {name=x12}
C {lab_pin.sym} 540 300 0 0 {name=l45 lab=n11}
C {lab_pin.sym} 620 300 0 1 {name=l46 lab=Y12}
C {lab_pin.sym} 580 270 3 1 {name=l47 lab=VDD}
C {lab_pin.sym} 580 330 1 1 {name=l48 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 740 300 0 0 {name=x13}
C {lab_pin.sym} 700 300 0 0 {name=l49 lab=Y12}
C {lab_pin.sym} 780 300 0 1 {name=l50 lab=n13}
C {lab_pin.sym} 740 270 3 1 {name=l51 lab=VDD}
C {lab_pin.sym} 740 330 1 1 {name=l52 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 900 300 0 0 {name=x14}
C {lab_pin.sym} 860 300 0 0 {name=l53 lab=n13}
C {lab_pin.sym} 940 300 0 1 {name=l54 lab=n14}
C {lab_pin.sym} 900 270 3 1 {name=l55 lab=VDD}
C {lab_pin.sym} 900 330 1 1 {name=l56 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 1060 300 0 0 {name=x15}
C {lab_pin.sym} 1020 300 0 0 {name=l57 lab=n14}
C {lab_pin.sym} 1100 300 0 1 {name=l58 lab=n15}
C {lab_pin.sym} 1060 270 3 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1060 330 1 1 {name=l60 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 1220 300 0 0 {name=x16}
C {lab_pin.sym} 1180 300 0 0 {name=l61 lab=n15}
C {lab_pin.sym} 1260 300 0 1 {name=l62 lab=Y}
C {lab_pin.sym} 1220 270 3 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 330 1 1 {name=l64 lab=VSS}
C {XOR2_X1/XOR2_X1.sym} 1380 300 0 0 {name=x17}
C {lab_pin.sym} 1340 290 0 0 {name=l65 lab=Y4}
C {lab_pin.sym} 1340 310 0 0 {name=l66 lab=Y12}
C {lab_pin.sym} 1420 300 0 1 {name=l67 lab=P}
C {lab_pin.sym} 1380 270 3 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1380 330 1 1 {name=l69 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adder4    4-bit ripple adders of FA_X1 and of CMOS_FA_X1 on the same operands} 0 -360 0 0 0.4 0.4 {}
T {sum, carry chain CIN, C1, C2, C3, COUT} 0 -120 0 0 0.3 0.3 {}
T {V = C3 ^ COUT, BORROW = !COUT} 0 180 0 0 0.3 0.3 {}
T {CMOS reference adder, carry chain CIN, D1, D2, D3, COUTC; VC = D3 ^ COUTC} 0 380 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=A[3:0]}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=B[3:0]}
C {ipin.sym} 200 -300 0 0 {name=p3 lab=CIN}
C {opin.sym} 300 -300 0 0 {name=p4 lab=S[3:0]}
C {opin.sym} 400 -300 0 0 {name=p5 lab=COUT}
C {opin.sym} 500 -300 0 0 {name=p6 lab=V}
C {opin.sym} 600 -300 0 0 {name=p7 lab=BORROW}
C {FA_X1/FA_X1.sym} 100 0 0 0 {name=xfa0}
C {lab_pin.sym} 60 -20 0 0 {name=l1 lab=A[0]}
C {lab_pin.sym} 60 0 0 0 {name=l2 lab=B[0]}
C {lab_pin.sym} 60 20 0 0 {name=l3 lab=CIN}
C {lab_pin.sym} 140 -10 0 1 {name=l4 lab=S[0]}
C {lab_pin.sym} 140 10 0 1 {name=l5 lab=C1}
C {lab_pin.sym} 100 -40 3 1 {name=l6 lab=VDD}
C {lab_pin.sym} 100 40 1 1 {name=l7 lab=VSS}
C {FA_X1/FA_X1.sym} 300 0 0 0 {name=xfa1}
C {lab_pin.sym} 260 -20 0 0 {name=l8 lab=A[1]}
C {lab_pin.sym} 260 0 0 0 {name=l9 lab=B[1]}
C {lab_pin.sym} 260 20 0 0 {name=l10 lab=C1}
C {lab_pin.sym} 340 -10 0 1 {name=l11 lab=S[1]}
C {lab_pin.sym} 340 10 0 1 {name=l12 lab=C2}
C {lab_pin.sym} 300 -40 3 1 {name=l13 lab=VDD}
C {lab_pin.sym} 300 40 1 1 {name=l14 lab=VSS}
C {FA_X1/FA_X1.sym} 500 0 0 0 {name=xfa2}
C {lab_pin.sym} 460 -20 0 0 {name=l15 lab=A[2]}
C {lab_pin.sym} 460 0 0 0 {name=l16 lab=B[2]}
C {lab_pin.sym} 460 20 0 0 {name=l17 lab=C2}
C {lab_pin.sym} 540 -10 0 1 {name=l18 lab=S[2]}
C {lab_pin.sym} 540 10 0 1 {name=l19 lab=C3}
C {lab_pin.sym} 500 -40 3 1 {name=l20 lab=VDD}
C {lab_pin.sym} 500 40 1 1 {name=l21 lab=VSS}
C {FA_X1/FA_X1.sym} 700 0 0 0 {name=xfa3}
C {lab_pin.sym} 660 -20 0 0 {name=l22 lab=A[3]}
C {lab_pin.sym} 660 0 0 0 {name=l23 lab=B[3]}
C {lab_pin.sym} 660 20 0 0 {name=l24 lab=C3}
C {lab_pin.sym} 740 -10 0 1 {name=l25 lab=S[3]}
C {lab_pin.sym} 740 10 0 1 {name=l26 lab=COUT}
C {lab_pin.sym} 700 -40 3 1 {name=l27 lab=VDD}
C {lab_pin.sym} 700 40 1 1 {name=l28 lab=VSS}
C {XOR2_X1/XOR2_X1.sym} 100 260 0 0 {name=xv}
C {lab_pin.sym} 60 250 0 0 {name=l29 lab=C3}
C {lab_pin.sym} 60 270 0 0 {name=l30 lab=COUT}
C {lab_pin.sym} 140 260 0 1 {name=l31 lab=V}
C {lab_pin.sym} 100 230 3 1 {name=l32 lab=VDD}
C {lab_pin.sym} 100 290 1 1 {name=l33 lab=VSS}
C {INV_RA_X1/INV_RA_X1.sym} 300 260 0 0 {name=xb}
C {lab_pin.sym} 260 260 0 0 {name=l34 lab=COUT}
C {lab_pin.sym} 340 260 0 1 {name=l35 lab=BORROW}
C {lab_pin.sym} 300 230 3 1 {name=l36 lab=VDD}
C {lab_pin.sym} 300 290 1 1 {name=l37 lab=VSS}
C {opin.sym} 700 -300 0 0 {name=p8 lab=SC[3:0]}
C {opin.sym} 800 -300 0 0 {name=p9 lab=COUTC}
C {opin.sym} 900 -300 0 0 {name=p10 lab=VC}
C {iopin.sym} 1000 -300 0 1 {name=p11 lab=VDD}
C {iopin.sym} 1100 -300 0 1 {name=p12 lab=VSS}
C {CMOS_FA_X1/CMOS_FA_X1.sym} 100 500 0 0 {name=xcfa0}
C {lab_pin.sym} 60 480 0 0 {name=l38 lab=A[0]}
C {lab_pin.sym} 60 500 0 0 {name=l39 lab=B[0]}
C {lab_pin.sym} 60 520 0 0 {name=l40 lab=CIN}
C {lab_pin.sym} 140 490 0 1 {name=l41 lab=SC[0]}
C {lab_pin.sym} 140 510 0 1 {name=l42 lab=D1}
C {lab_pin.sym} 100 460 3 1 {name=l43 lab=VDD}
C {lab_pin.sym} 100 540 1 1 {name=l44 lab=VSS}
C {CMOS_FA_X1/CMOS_FA_X1.sym} 300 500 0 0 {name=xcfa1}
C {lab_pin.sym} 260 480 0 0 {name=l45 lab=A[1]}
C {lab_pin.sym} 260 500 0 0 {name=l46 lab=B[1]}
C {lab_pin.sym} 260 520 0 0 {name=l47 lab=D1}
C {lab_pin.sym} 340 490 0 1 {name=l48 lab=SC[1]}
C {lab_pin.sym} 340 510 0 1 {name=l49 lab=D2}
C {lab_pin.sym} 300 460 3 1 {name=l50 lab=VDD}
C {lab_pin.sym} 300 540 1 1 {name=l51 lab=VSS}
C {CMOS_FA_X1/CMOS_FA_X1.sym} 500 500 0 0 {name=xcfa2}
C {lab_pin.sym} 460 480 0 0 {name=l52 lab=A[2]}
C {lab_pin.sym} 460 500 0 0 {name=l53 lab=B[2]}
C {lab_pin.sym} 460 520 0 0 {name=l54 lab=D2}
C {lab_pin.sym} 540 490 0 1 {name=l55 lab=SC[2]}
C {lab_pin.sym} 540 510 0 1 {name=l56 lab=D3}
C {lab_pin.sym} 500 460 3 1 {name=l57 lab=VDD}
C {lab_pin.sym} 500 540 1 1 {name=l58 lab=VSS}
C {CMOS_FA_X1/CMOS_FA_X1.sym} 700 500 0 0 {name=xcfa3}
C {lab_pin.sym} 660 480 0 0 {name=l59 lab=A[3]}
C {lab_pin.sym} 660 500 0 0 {name=l60 lab=B[3]}
C {lab_pin.sym} 660 520 0 0 {name=l61 lab=D3}
C {lab_pin.sym} 740 490 0 1 {name=l62 lab=SC[3]}
C {lab_pin.sym} 740 510 0 1 {name=l63 lab=COUTC}
C {lab_pin.sym} 700 460 3 1 {name=l64 lab=VDD}
C {lab_pin.sym} 700 540 1 1 {name=l65 lab=VSS}
C {CMOS_XOR2_X1/CMOS_XOR2_X1.sym} 100 720 0 0 {name=xvc}
C {lab_pin.sym} 60 710 0 0 {name=l66 lab=D3}
C {lab_pin.sym} 60 730 0 0 {name=l67 lab=COUTC}
C {lab_pin.sym} 140 720 0 1 {name=l68 lab=VC}
C {lab_pin.sym} 100 690 3 1 {name=l69 lab=VDD}
C {lab_pin.sym} 100 750 1 1 {name=l70 lab=VSS}

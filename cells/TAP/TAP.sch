v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAP    rails and wells only, no devices} 0 -100 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 1 {name=p2 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 20 30 -20 30 {}
L 4 -20 30 -20 -30 {}
L 4 20 -10 40 -10 {}
L 4 20 10 40 10 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=CI dir=in}
B 5 37.5 -12.5 42.5 -7.5 {name=S dir=out}
B 5 37.5 7.5 42.5 12.5 {name=CO dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -20 -55 0 0 0.2 0.2 {}
T {@name} 10 35 0 0 0.2 0.2 {}
T {A} -17 -25 0 0 0.15 0.15 {}
T {B} -17 -5 0 0 0.15 0.15 {}
T {CI} -17 15 0 0 0.15 0.15 {}
T {S} 8 -15 0 0 0.15 0.15 {}
T {CO} 4 5 0 0 0.15 0.15 {}

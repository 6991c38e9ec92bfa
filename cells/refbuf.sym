v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} -40 24 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=REFIN dir=in}
T {REFIN} -74 -14 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=REF dir=out}
T {REF} 74 -14 0 1 0.2 0.2 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 6 -54 0 0 0.2 0.2 {}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {VSS} 6 26 0 0 0.2 0.2 {}

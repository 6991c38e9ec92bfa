v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 80 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IN dir=in}
L 4 -80 10 -60 10 {}
T {IN} -55 4 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
L 4 80 30 60 30 {}
T {VDD} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
L 4 80 50 60 50 {}
T {VSS} 55 44 0 1 0.15 0.15 {}
T {@symname} 0 72 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} -40 34 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RTS dir=in}
T {RTS} -74 -24 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=CKV dir=in}
T {CKV} -74 -4 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=CKR dir=out}
T {CKR} 74 -24 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
T {VDD} 6 -64 0 0 0.2 0.2 {}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {VSS} 6 36 0 0 0.2 0.2 {}

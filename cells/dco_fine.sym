v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 180 {}
B 5 -82.5 7.5 -77.5 12.5 {name=F7 dir=in}
L 4 -80 10 -60 10 {}
T {F7} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=F6 dir=in}
L 4 -80 30 -60 30 {}
T {F6} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=F5 dir=in}
L 4 -80 50 -60 50 {}
T {F5} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=F4 dir=in}
L 4 -80 70 -60 70 {}
T {F4} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=F3 dir=in}
L 4 -80 90 -60 90 {}
T {F3} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=F2 dir=in}
L 4 -80 110 -60 110 {}
T {F2} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=F1 dir=in}
L 4 -80 130 -60 130 {}
T {F1} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=F0 dir=in}
L 4 -80 150 -60 150 {}
T {F0} -55 144 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=P1 dir=inout}
L 4 80 10 60 10 {}
T {P1} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=N1 dir=inout}
L 4 80 30 60 30 {}
T {N1} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=P3 dir=inout}
L 4 80 50 60 50 {}
T {P3} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=N3 dir=inout}
L 4 80 70 60 70 {}
T {N3} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=VSS dir=inout}
L 4 80 90 60 90 {}
T {VSS} 55 84 0 1 0.15 0.15 {}
T {@symname} 0 172 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}

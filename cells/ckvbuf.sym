v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 100 {}
B 5 -82.5 7.5 -77.5 12.5 {name=OUTP dir=in}
L 4 -80 10 -60 10 {}
T {OUTP} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=OUTN dir=in}
L 4 -80 30 -60 30 {}
T {OUTN} -55 24 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=CKVT dir=out}
L 4 80 10 60 10 {}
T {CKVT} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=CKVC dir=out}
L 4 80 30 60 30 {}
T {CKVC} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=VDD dir=inout}
L 4 80 50 60 50 {}
T {VDD} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
L 4 80 70 60 70 {}
T {VSS} 55 64 0 1 0.15 0.15 {}
T {@symname} 0 92 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}

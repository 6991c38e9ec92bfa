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
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=in}
L 4 -80 10 -60 10 {}
T {A} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B dir=in}
L 4 -80 30 -60 30 {}
T {B} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=EN dir=in}
L 4 -80 50 -60 50 {}
T {EN} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ENB dir=in}
L 4 -80 70 -60 70 {}
T {ENB} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=RB dir=in}
L 4 -80 90 -60 90 {}
T {RB} -55 84 0 0 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=P dir=out}
L 4 80 110 60 110 {}
T {P} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=VDD dir=inout}
L 4 80 130 60 130 {}
T {VDD} 55 124 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=VSS dir=inout}
L 4 80 150 60 150 {}
T {VSS} 55 144 0 1 0.15 0.15 {}
T {@symname} 0 172 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}

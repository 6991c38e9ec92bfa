v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 240 {}
B 5 -82.5 7.5 -77.5 12.5 {name=REF dir=in}
L 4 -80 10 -60 10 {}
T {REF} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=CKV dir=in}
L 4 -80 30 -60 30 {}
T {CKV} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=CAL dir=in}
L 4 -80 50 -60 50 {}
T {CAL} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=CALW dir=in}
L 4 -80 70 -60 70 {}
T {CALW} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=TRST dir=in}
L 4 -80 90 -60 90 {}
T {TRST} -55 84 0 0 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=EN dir=out}
L 4 80 110 60 110 {}
T {EN} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=ENB dir=out}
L 4 80 130 60 130 {}
T {ENB} 55 124 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=RT dir=out}
L 4 80 150 60 150 {}
T {RT} 55 144 0 1 0.15 0.15 {}
B 5 77.5 167.5 82.5 172.5 {name=RB dir=out}
L 4 80 170 60 170 {}
T {RB} 55 164 0 1 0.15 0.15 {}
B 5 77.5 187.5 82.5 192.5 {name=VDD dir=inout}
L 4 80 190 60 190 {}
T {VDD} 55 184 0 1 0.15 0.15 {}
B 5 77.5 207.5 82.5 212.5 {name=VSS dir=inout}
L 4 80 210 60 210 {}
T {VSS} 55 204 0 1 0.15 0.15 {}
T {@symname} 0 232 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}

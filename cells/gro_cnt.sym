v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 260 {}
B 5 -82.5 7.5 -77.5 12.5 {name=P0 dir=in}
L 4 -80 10 -60 10 {}
T {P0} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=PM dir=in}
L 4 -80 30 -60 30 {}
T {PM} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=RST dir=in}
L 4 -80 50 -60 50 {}
T {RST} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=RSTB dir=in}
L 4 -80 70 -60 70 {}
T {RSTB} -55 64 0 0 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=CA0 dir=out}
L 4 80 90 60 90 {}
T {CA0} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=CA1 dir=out}
L 4 80 110 60 110 {}
T {CA1} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=CA2 dir=out}
L 4 80 130 60 130 {}
T {CA2} 55 124 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=CB0 dir=out}
L 4 80 150 60 150 {}
T {CB0} 55 144 0 1 0.15 0.15 {}
B 5 77.5 167.5 82.5 172.5 {name=CB1 dir=out}
L 4 80 170 60 170 {}
T {CB1} 55 164 0 1 0.15 0.15 {}
B 5 77.5 187.5 82.5 192.5 {name=CB2 dir=out}
L 4 80 190 60 190 {}
T {CB2} 55 184 0 1 0.15 0.15 {}
B 5 77.5 207.5 82.5 212.5 {name=VDD dir=inout}
L 4 80 210 60 210 {}
T {VDD} 55 204 0 1 0.15 0.15 {}
B 5 77.5 227.5 82.5 232.5 {name=VSS dir=inout}
L 4 80 230 60 230 {}
T {VSS} 55 224 0 1 0.15 0.15 {}
T {@symname} 0 252 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}

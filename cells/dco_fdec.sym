v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 450 {}
B 5 -82.5 7.5 -77.5 12.5 {name=F8 dir=in}
L 4 -80 10 -60 10 {}
T {F8} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=F7 dir=in}
L 4 -80 30 -60 30 {}
T {F7} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=F6 dir=in}
L 4 -80 50 -60 50 {}
T {F6} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=F5 dir=in}
L 4 -80 70 -60 70 {}
T {F5} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=F4 dir=in}
L 4 -80 90 -60 90 {}
T {F4} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=F3 dir=in}
L 4 -80 110 -60 110 {}
T {F3} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=F2 dir=in}
L 4 -80 130 -60 130 {}
T {F2} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=F1 dir=in}
L 4 -80 150 -60 150 {}
T {F1} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=F0 dir=in}
L 4 -80 170 -60 170 {}
T {F0} -55 164 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=UL15 dir=out}
L 4 80 10 60 10 {}
T {UL15} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=UL14 dir=out}
L 4 80 30 60 30 {}
T {UL14} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=UL13 dir=out}
L 4 80 50 60 50 {}
T {UL13} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=UL12 dir=out}
L 4 80 70 60 70 {}
T {UL12} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=UL11 dir=out}
L 4 80 90 60 90 {}
T {UL11} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=UL10 dir=out}
L 4 80 110 60 110 {}
T {UL10} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=UL9 dir=out}
L 4 80 130 60 130 {}
T {UL9} 55 124 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=UL8 dir=out}
L 4 80 150 60 150 {}
T {UL8} 55 144 0 1 0.15 0.15 {}
B 5 77.5 167.5 82.5 172.5 {name=UL7 dir=out}
L 4 80 170 60 170 {}
T {UL7} 55 164 0 1 0.15 0.15 {}
B 5 77.5 187.5 82.5 192.5 {name=UL6 dir=out}
L 4 80 190 60 190 {}
T {UL6} 55 184 0 1 0.15 0.15 {}
B 5 77.5 207.5 82.5 212.5 {name=UL5 dir=out}
L 4 80 210 60 210 {}
T {UL5} 55 204 0 1 0.15 0.15 {}
B 5 77.5 227.5 82.5 232.5 {name=UL4 dir=out}
L 4 80 230 60 230 {}
T {UL4} 55 224 0 1 0.15 0.15 {}
B 5 77.5 247.5 82.5 252.5 {name=UL3 dir=out}
L 4 80 250 60 250 {}
T {UL3} 55 244 0 1 0.15 0.15 {}
B 5 77.5 267.5 82.5 272.5 {name=UL2 dir=out}
L 4 80 270 60 270 {}
T {UL2} 55 264 0 1 0.15 0.15 {}
B 5 77.5 287.5 82.5 292.5 {name=UL1 dir=out}
L 4 80 290 60 290 {}
T {UL1} 55 284 0 1 0.15 0.15 {}
B 5 77.5 307.5 82.5 312.5 {name=BL4 dir=out}
L 4 80 310 60 310 {}
T {BL4} 55 304 0 1 0.15 0.15 {}
B 5 77.5 327.5 82.5 332.5 {name=BL3 dir=out}
L 4 80 330 60 330 {}
T {BL3} 55 324 0 1 0.15 0.15 {}
B 5 77.5 347.5 82.5 352.5 {name=BL2 dir=out}
L 4 80 350 60 350 {}
T {BL2} 55 344 0 1 0.15 0.15 {}
B 5 77.5 367.5 82.5 372.5 {name=BL1 dir=out}
L 4 80 370 60 370 {}
T {BL1} 55 364 0 1 0.15 0.15 {}
B 5 77.5 387.5 82.5 392.5 {name=BL0 dir=out}
L 4 80 390 60 390 {}
T {BL0} 55 384 0 1 0.15 0.15 {}
B 5 77.5 407.5 82.5 412.5 {name=VDD dir=inout}
L 4 80 410 60 410 {}
T {VDD} 55 404 0 1 0.15 0.15 {}
B 5 77.5 427.5 82.5 432.5 {name=VSS dir=inout}
L 4 80 430 60 430 {}
T {VSS} 55 424 0 1 0.15 0.15 {}
T {@symname} 0 452 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}

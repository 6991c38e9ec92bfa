v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf: reference buffer} 0 -260 0 0 0.4 0.4 {}
T {refbuf: two inverters square the 250 MHz reference (REFIN edges up to 100 ps) into REF.} 0 -220 0 0 0.25 0.25 {}
T {REF edges under 15 ps (10-90 %) at every corner, into 1 fF wire plus 2 fF of inputs (input stage, gating).} 0 -198 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -136 0 0 {name=p1 lab=REFIN}
C {devices/opin.sym} 40 -106 0 0 {name=p2 lab=REF}
C {devices/iopin.sym} 40 -76 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 40 -46 0 0 {name=p4 lab=VSS}
C {pfet.sym} 120 64 0 0 {name=M1 model=pmos_rvt l=20n nfin=6}
C {devices/lab_pin.sym} 140 34 0 1 {name=l_M1_20_-30 lab=rb}
C {devices/lab_pin.sym} 100 64 0 0 {name=l_M1_-20_0 lab=REFIN}
C {devices/lab_pin.sym} 140 94 0 1 {name=l_M1_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 64 0 1 {name=l_M1_20_0 lab=VDD}
T {M1: first inverter: 6 fins drive the output stage's 20 fins with a 10 ps edge; small next to REFIN's 100 ps edge} 210 44 0 0 0.2 0.2 {}
C {nfet.sym} 640 64 0 0 {name=M2 model=nmos_rvt l=20n nfin=5}
C {devices/lab_pin.sym} 660 34 0 1 {name=l_M2_20_-30 lab=rb}
C {devices/lab_pin.sym} 620 64 0 0 {name=l_M2_-20_0 lab=REFIN}
C {devices/lab_pin.sym} 660 94 0 1 {name=l_M2_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 64 0 1 {name=l_M2_20_0 lab=VSS}
T {M2: first inverter pull-down; 5 fins balance M1 (the PMOS is a little weaker)} 730 44 0 0 0.2 0.2 {}
C {pfet.sym} 1160 64 0 0 {name=M3 model=pmos_rvt l=20n nfin=18}
C {devices/lab_pin.sym} 1180 34 0 1 {name=l_M3_20_-30 lab=REF}
C {devices/lab_pin.sym} 1140 64 0 0 {name=l_M3_-20_0 lab=rb}
C {devices/lab_pin.sym} 1180 94 0 1 {name=l_M3_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 64 0 1 {name=l_M3_20_0 lab=VDD}
T {M3: output pull-up: 18 fins give REF a rise under 15 ps (10-90 %) into 3 fF at ss} 1250 44 0 0 0.2 0.2 {}
C {nfet.sym} 1680 64 0 0 {name=M4 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 1700 34 0 1 {name=l_M4_20_-30 lab=REF}
C {devices/lab_pin.sym} 1660 64 0 0 {name=l_M4_-20_0 lab=rb}
C {devices/lab_pin.sym} 1700 94 0 1 {name=l_M4_20_30 lab=VSS}
C {devices/lab_pin.sym} 1700 64 0 1 {name=l_M4_20_0 lab=VSS}
T {M4: output pull-down: 14 fins, fall under 15 ps at ss} 1770 44 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 304 0 0 {name=C1 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 120 274 0 0 {name=lc1p lab=rb}
C {devices/lab_pin.sym} 120 334 0 0 {name=lc1m lab=VSS}
T {Local nets: each carries its 0.15 fF wire load to VSS (wscale doubles it for the load study).} 120 254 0 0 0.2 0.2 {}

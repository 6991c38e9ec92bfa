v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cnt_bit: counter bit slice (toggle, sampler, sample-edge replica)} 0 -260 0 0 0.4 0.4 {}
T {cnt_bit: one bit slice of the six-bit asynchronous counter (ripple, never reset).} 0 -220 0 0 0.25 0.25 {}
T {Toggle stage M1-M9: true single-phase clocked flop with D = Y; it toggles on each rising CK,} 0 -198 0 0 0.25 0.25 {}
T {so Y is the inverted count bit and the next slice's clock (it rises when the bit falls: a carry).} 0 -176 0 0 0.25 0.25 {}
T {Sampler M11-M19: the same flop on SI, D = Y, so Q = not Y = the count bit, held from SI's rise.} 0 -154 0 0 0.25 0.25 {}
T {Replica M21-M25: a copy of the carry path (CK up -> B down through a 2-stack -> Y up) that passes} 0 -132 0 0 0.25 0.25 {}
T {the sample edge SI to SO with the stage's own delay and the same 1 fF wire, so bit k is sampled at} 0 -110 0 0 0.25 0.25 {}
T {the same point of its own ripple as bit 0, at every corner (the replica shares the wire load).} 0 -88 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -26 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} 40 4 0 0 {name=p2 lab=SI}
C {devices/opin.sym} 40 34 0 0 {name=p3 lab=Y}
C {devices/opin.sym} 40 64 0 0 {name=p4 lab=SO}
C {devices/opin.sym} 40 94 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} 40 124 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 154 0 0 {name=p7 lab=VSS}
C {pfet.sym} 120 264 0 0 {name=M1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 234 0 1 {name=l_M1_20_-30 lab=x1}
C {devices/lab_pin.sym} 100 264 0 0 {name=l_M1_-20_0 lab=Y}
C {devices/lab_pin.sym} 140 294 0 1 {name=l_M1_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 264 0 1 {name=l_M1_20_0 lab=VDD}
T {M1: toggle stage input (D = Y: divide by two); 2 fins keep the feedback load on Y small} 210 244 0 0 0.2 0.2 {}
C {pfet.sym} 640 264 0 0 {name=M2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 234 0 1 {name=l_M2_20_-30 lab=A}
C {devices/lab_pin.sym} 620 264 0 0 {name=l_M2_-20_0 lab=CK}
C {devices/lab_pin.sym} 660 294 0 1 {name=l_M2_20_30 lab=x1}
C {devices/lab_pin.sym} 660 264 0 1 {name=l_M2_20_0 lab=VDD}
T {M2: clocked pull-up in series, as M1} 730 244 0 0 0.2 0.2 {}
C {nfet.sym} 1160 264 0 0 {name=M3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 234 0 1 {name=l_M3_20_-30 lab=A}
C {devices/lab_pin.sym} 1140 264 0 0 {name=l_M3_-20_0 lab=Y}
C {devices/lab_pin.sym} 1180 294 0 1 {name=l_M3_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 264 0 1 {name=l_M3_20_0 lab=VSS}
T {M3: input pull-down; 2 fins to match the stacked pull-up} 1250 244 0 0 0.2 0.2 {}
C {pfet.sym} 1680 264 0 0 {name=M4 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 234 0 1 {name=l_M4_20_-30 lab=B}
C {devices/lab_pin.sym} 1660 264 0 0 {name=l_M4_-20_0 lab=CK}
C {devices/lab_pin.sym} 1700 294 0 1 {name=l_M4_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 264 0 1 {name=l_M4_20_0 lab=VDD}
T {M4: precharges B while CK is low; 4 fins, as the whole carry path M4-M9 (2 fins until the wire loads doubled; the note on the counter's sample chain at 2x), and they recharge B within half a 9 GHz period at ss} 1770 244 0 0 0.2 0.2 {}
C {nfet.sym} 120 424 0 0 {name=M5 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 140 394 0 1 {name=l_M5_20_-30 lab=B}
C {devices/lab_pin.sym} 100 424 0 0 {name=l_M5_-20_0 lab=A}
C {devices/lab_pin.sym} 140 454 0 1 {name=l_M5_20_30 lab=x2}
C {devices/lab_pin.sym} 140 424 0 1 {name=l_M5_20_0 lab=VSS}
T {M5: evaluates B on the rising CK: this 2-stack sets the clock-to-output delay; 4 fins: with 2 a carry took 57 ps a slice at ss with the wire loads doubled, with 4 35 ps} 210 404 0 0 0.2 0.2 {}
C {nfet.sym} 640 424 0 0 {name=M6 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 660 394 0 1 {name=l_M6_20_-30 lab=x2}
C {devices/lab_pin.sym} 620 424 0 0 {name=l_M6_-20_0 lab=CK}
C {devices/lab_pin.sym} 660 454 0 1 {name=l_M6_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 424 0 1 {name=l_M6_20_0 lab=VSS}
T {M6: clock foot of the 2-stack; same 4 fins as M5} 730 404 0 0 0.2 0.2 {}
C {pfet.sym} 1160 424 0 0 {name=M7 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1180 394 0 1 {name=l_M7_20_-30 lab=Y}
C {devices/lab_pin.sym} 1140 424 0 0 {name=l_M7_-20_0 lab=B}
C {devices/lab_pin.sym} 1180 454 0 1 {name=l_M7_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 424 0 1 {name=l_M7_20_0 lab=VDD}
T {M7: output pull-up: drives Y (the next slice, this slice's toggle and sampler inputs, the 1 fF wire); 4 fins, as M5, so the carry keeps pace with the sample edge at 2x wire loads} 1250 404 0 0 0.2 0.2 {}
C {nfet.sym} 1680 424 0 0 {name=M8 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 394 0 1 {name=l_M8_20_-30 lab=Y}
C {devices/lab_pin.sym} 1660 424 0 0 {name=l_M8_-20_0 lab=CK}
C {devices/lab_pin.sym} 1700 454 0 1 {name=l_M8_20_30 lab=x3}
C {devices/lab_pin.sym} 1700 424 0 1 {name=l_M8_20_0 lab=VSS}
T {M8: clocked output pull-down, in series with M9; 4 fins like M7} 1770 404 0 0 0.2 0.2 {}
C {nfet.sym} 120 584 0 0 {name=M9 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 140 554 0 1 {name=l_M9_20_-30 lab=x3}
C {devices/lab_pin.sym} 100 584 0 0 {name=l_M9_-20_0 lab=B}
C {devices/lab_pin.sym} 140 614 0 1 {name=l_M9_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 584 0 1 {name=l_M9_20_0 lab=VSS}
T {M9: output pull-down; 4 fins like M8} 210 564 0 0 0.2 0.2 {}
C {pfet.sym} 640 584 0 0 {name=M11 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 554 0 1 {name=l_M11_20_-30 lab=s1}
C {devices/lab_pin.sym} 620 584 0 0 {name=l_M11_-20_0 lab=Y}
C {devices/lab_pin.sym} 660 614 0 1 {name=l_M11_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 584 0 1 {name=l_M11_20_0 lab=VDD}
T {M11: sampler input: takes Y, the same 2-fin load as the toggle input} 730 564 0 0 0.2 0.2 {}
C {pfet.sym} 1160 584 0 0 {name=M12 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 554 0 1 {name=l_M12_20_-30 lab=sA}
C {devices/lab_pin.sym} 1140 584 0 0 {name=l_M12_-20_0 lab=SI}
C {devices/lab_pin.sym} 1180 614 0 1 {name=l_M12_20_30 lab=s1}
C {devices/lab_pin.sym} 1180 584 0 1 {name=l_M12_20_0 lab=VDD}
T {M12: clocked pull-up in series, as M1} 1250 564 0 0 0.2 0.2 {}
C {nfet.sym} 1680 584 0 0 {name=M13 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 554 0 1 {name=l_M13_20_-30 lab=sA}
C {devices/lab_pin.sym} 1660 584 0 0 {name=l_M13_-20_0 lab=Y}
C {devices/lab_pin.sym} 1700 614 0 1 {name=l_M13_20_30 lab=VSS}
C {devices/lab_pin.sym} 1700 584 0 1 {name=l_M13_20_0 lab=VSS}
T {M13: input pull-down; 2 fins to match the stacked pull-up} 1770 564 0 0 0.2 0.2 {}
C {pfet.sym} 120 744 0 0 {name=M14 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 714 0 1 {name=l_M14_20_-30 lab=sB}
C {devices/lab_pin.sym} 100 744 0 0 {name=l_M14_-20_0 lab=SI}
C {devices/lab_pin.sym} 140 774 0 1 {name=l_M14_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 744 0 1 {name=l_M14_20_0 lab=VDD}
T {M14: precharges sB while SI is low; 2 fins recharge it within half a 9 GHz period at ss} 210 724 0 0 0.2 0.2 {}
C {nfet.sym} 640 744 0 0 {name=M15 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 714 0 1 {name=l_M15_20_-30 lab=sB}
C {devices/lab_pin.sym} 620 744 0 0 {name=l_M15_-20_0 lab=sA}
C {devices/lab_pin.sym} 660 774 0 1 {name=l_M15_20_30 lab=s2}
C {devices/lab_pin.sym} 660 744 0 1 {name=l_M15_20_0 lab=VSS}
T {M15: evaluates sB on the rising SI: this 2-stack sets the clock-to-output delay} 730 724 0 0 0.2 0.2 {}
C {nfet.sym} 1160 744 0 0 {name=M16 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 714 0 1 {name=l_M16_20_-30 lab=s2}
C {devices/lab_pin.sym} 1140 744 0 0 {name=l_M16_-20_0 lab=SI}
C {devices/lab_pin.sym} 1180 774 0 1 {name=l_M16_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 744 0 1 {name=l_M16_20_0 lab=VSS}
T {M16: clock foot of the 2-stack; same size as M5} 1250 724 0 0 0.2 0.2 {}
C {pfet.sym} 1680 744 0 0 {name=M17 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 714 0 1 {name=l_M17_20_-30 lab=Q}
C {devices/lab_pin.sym} 1660 744 0 0 {name=l_M17_-20_0 lab=sB}
C {devices/lab_pin.sym} 1700 774 0 1 {name=l_M17_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 744 0 1 {name=l_M17_20_0 lab=VDD}
T {M17: output pull-up: drives Q with its 1 fF wire; 2 fins hold the stage delay near 25 ps at tt} 1770 724 0 0 0.2 0.2 {}
C {nfet.sym} 120 904 0 0 {name=M18 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 874 0 1 {name=l_M18_20_-30 lab=Q}
C {devices/lab_pin.sym} 100 904 0 0 {name=l_M18_-20_0 lab=SI}
C {devices/lab_pin.sym} 140 934 0 1 {name=l_M18_20_30 lab=s3}
C {devices/lab_pin.sym} 140 904 0 1 {name=l_M18_20_0 lab=VSS}
T {M18: clocked output pull-down, in series with M9} 210 884 0 0 0.2 0.2 {}
C {nfet.sym} 640 904 0 0 {name=M19 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 874 0 1 {name=l_M19_20_-30 lab=s3}
C {devices/lab_pin.sym} 620 904 0 0 {name=l_M19_-20_0 lab=sB}
C {devices/lab_pin.sym} 660 934 0 1 {name=l_M19_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 904 0 1 {name=l_M19_20_0 lab=VSS}
T {M19: output pull-down; 2 fins like M8} 730 884 0 0 0.2 0.2 {}
C {pfet.sym} 1160 904 0 0 {name=M21 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1180 874 0 1 {name=l_M21_20_-30 lab=rB}
C {devices/lab_pin.sym} 1140 904 0 0 {name=l_M21_-20_0 lab=SI}
C {devices/lab_pin.sym} 1180 934 0 1 {name=l_M21_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 904 0 1 {name=l_M21_20_0 lab=VDD}
T {M21: replica of M4: precharges rB while SI is low; 4 fins as M4} 1250 884 0 0 0.2 0.2 {}
C {nfet.sym} 1680 904 0 0 {name=M22 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 874 0 1 {name=l_M22_20_-30 lab=rB}
C {devices/lab_pin.sym} 1660 904 0 0 {name=l_M22_-20_0 lab=VDD}
C {devices/lab_pin.sym} 1700 934 0 1 {name=l_M22_20_30 lab=r2}
C {devices/lab_pin.sym} 1700 904 0 1 {name=l_M22_20_0 lab=VSS}
T {M22: replica of M5 held on (its A is high on every carry): same 4-fin 2-stack as the carry path} 1770 884 0 0 0.2 0.2 {}
C {nfet.sym} 120 1064 0 0 {name=M23 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 140 1034 0 1 {name=l_M23_20_-30 lab=r2}
C {devices/lab_pin.sym} 100 1064 0 0 {name=l_M23_-20_0 lab=SI}
C {devices/lab_pin.sym} 140 1094 0 1 {name=l_M23_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 1064 0 1 {name=l_M23_20_0 lab=VSS}
T {M23: replica of M6: SI plays the clock; 4 fins as M6} 210 1044 0 0 0.2 0.2 {}
C {pfet.sym} 640 1064 0 0 {name=M24 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 660 1034 0 1 {name=l_M24_20_-30 lab=SO}
C {devices/lab_pin.sym} 620 1064 0 0 {name=l_M24_-20_0 lab=rB}
C {devices/lab_pin.sym} 660 1094 0 1 {name=l_M24_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 1064 0 1 {name=l_M24_20_0 lab=VDD}
T {M24: replica of M7: SO rises as Y does on a carry, into the same 1 fF wire; 4 fins as M7 (2 fins: 54 ps a slice at ss with the wire loads doubled, 33 with 4)} 730 1044 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1064 0 0 {name=M25 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1180 1034 0 1 {name=l_M25_20_-30 lab=SO}
C {devices/lab_pin.sym} 1140 1064 0 0 {name=l_M25_-20_0 lab=rB}
C {devices/lab_pin.sym} 1180 1094 0 1 {name=l_M25_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 1064 0 1 {name=l_M25_20_0 lab=VSS}
T {M25: resets SO when SI falls (not on the timed edge); 4 fins as M9, so rB sees the load B sees} 1250 1044 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 1304 0 0 {name=C1 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 120 1274 0 0 {name=lc1p lab=x1}
C {devices/lab_pin.sym} 120 1334 0 0 {name=lc1m lab=VSS}
C {devices/capa.sym} 240 1304 0 0 {name=C2 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 240 1274 0 0 {name=lc2p lab=A}
C {devices/lab_pin.sym} 240 1334 0 0 {name=lc2m lab=VSS}
C {devices/capa.sym} 360 1304 0 0 {name=C3 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 360 1274 0 0 {name=lc3p lab=B}
C {devices/lab_pin.sym} 360 1334 0 0 {name=lc3m lab=VSS}
C {devices/capa.sym} 480 1304 0 0 {name=C4 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 480 1274 0 0 {name=lc4p lab=x2}
C {devices/lab_pin.sym} 480 1334 0 0 {name=lc4m lab=VSS}
C {devices/capa.sym} 600 1304 0 0 {name=C5 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 600 1274 0 0 {name=lc5p lab=x3}
C {devices/lab_pin.sym} 600 1334 0 0 {name=lc5m lab=VSS}
C {devices/capa.sym} 720 1304 0 0 {name=C6 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 720 1274 0 0 {name=lc6p lab=s1}
C {devices/lab_pin.sym} 720 1334 0 0 {name=lc6m lab=VSS}
C {devices/capa.sym} 840 1304 0 0 {name=C7 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 840 1274 0 0 {name=lc7p lab=sA}
C {devices/lab_pin.sym} 840 1334 0 0 {name=lc7m lab=VSS}
C {devices/capa.sym} 960 1304 0 0 {name=C8 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 960 1274 0 0 {name=lc8p lab=sB}
C {devices/lab_pin.sym} 960 1334 0 0 {name=lc8m lab=VSS}
C {devices/capa.sym} 1080 1304 0 0 {name=C9 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 1080 1274 0 0 {name=lc9p lab=s2}
C {devices/lab_pin.sym} 1080 1334 0 0 {name=lc9m lab=VSS}
C {devices/capa.sym} 1200 1304 0 0 {name=C10 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 1200 1274 0 0 {name=lc10p lab=s3}
C {devices/lab_pin.sym} 1200 1334 0 0 {name=lc10m lab=VSS}
C {devices/capa.sym} 120 1444 0 0 {name=C11 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 120 1414 0 0 {name=lc11p lab=rB}
C {devices/lab_pin.sym} 120 1474 0 0 {name=lc11m lab=VSS}
C {devices/capa.sym} 240 1444 0 0 {name=C12 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 240 1414 0 0 {name=lc12p lab=r2}
C {devices/lab_pin.sym} 240 1474 0 0 {name=lc12m lab=VSS}
T {Local nets: each carries its 0.15 fF wire load to VSS (wscale doubles it for the load study).} 120 1254 0 0 0.2 0.2 {}

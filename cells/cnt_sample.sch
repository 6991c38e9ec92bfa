v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cnt_sample: counter sampling circuit} 0 -280 0 0 0.4 0.4 {}
T {cnt_sample: the sampling circuit of the six-bit asynchronous counter, and the one retiming of RT.} 0 -240 0 0 0.25 0.25 {}
T {F1 (M1-M19: a StrongARM latch clocked by CKV, held by an SR latch) retimes RT: S1 rises after the CKV} 0 -218 0 0 0.25 0.25 {}
T {edge that F1 takes RT on. F1's cross-coupled pair regenerates, so an RT near its balance point resolves} 0 -196 0 0 0.25 0.25 {}
T {far sooner than in a true single-phase clocked flop (docs/notes/clk-sampling-metastable.md). SC follows} 0 -174 0 0 0.25 0.25 {}
T {S1 after an inverter pair and two carry-path replicas; each bit slice then passes the edge on with its own} 0 -152 0 0 0.25 0.25 {}
T {stage delay. RTS (S1 buffered) carries the same decision to reftime, whose two flops make CKR, so the} 0 -130 0 0 0.25 0.25 {}
T {count and CKR always follow one CKV edge. Offset: CNT = the count just after the CKV edge that F1 takes} 0 -108 0 0 0.25 0.25 {}
T {RT on. DIVO is the unsampled top bit (CKV/64), buffered, for the logic's REF-loss timer.} 0 -86 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -48 0 0 {name=p1 lab=CKV}
C {devices/ipin.sym} 40 -18 0 0 {name=p2 lab=RT}
C {devices/ipin.sym} 40 12 0 0 {name=p3 lab=Y5}
C {devices/opin.sym} 40 42 0 0 {name=p4 lab=SC}
C {devices/opin.sym} 40 72 0 0 {name=p5 lab=DIVO}
C {devices/opin.sym} 40 162 0 0 {name=p8 lab=RTS}
C {devices/iopin.sym} 40 102 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 132 0 0 {name=p7 lab=VSS}
C {pfet.sym} 120 242 0 0 {name=M41 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 212 0 1 {name=l_M41_20_-30 lab=r1}
C {devices/lab_pin.sym} 100 242 0 0 {name=l_M41_-20_0 lab=RT}
C {devices/lab_pin.sym} 140 272 0 1 {name=l_M41_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 242 0 1 {name=l_M41_20_0 lab=VDD}
T {M41: RT input inverter: r1, the complement input of F1's pair; 2 fins drive M3 and the local wire} 210 222 0 0 0.2 0.2 {}
C {nfet.sym} 640 242 0 0 {name=M42 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 212 0 1 {name=l_M42_20_-30 lab=r1}
C {devices/lab_pin.sym} 620 242 0 0 {name=l_M42_-20_0 lab=RT}
C {devices/lab_pin.sym} 660 272 0 1 {name=l_M42_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 242 0 1 {name=l_M42_20_0 lab=VSS}
T {M42: RT input inverter pull-down} 730 222 0 0 0.2 0.2 {}
C {nfet.sym} 120 2000 0 0 {name=M1 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 140 1970 0 1 {name=l_M1_20_-30 lab=x0}
C {devices/lab_pin.sym} 100 2000 0 0 {name=l_M1_-20_0 lab=CKV}
C {devices/lab_pin.sym} 140 2030 0 1 {name=l_M1_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 2000 0 1 {name=l_M1_20_0 lab=VSS}
T {M1: F1 (StrongARM latch, M1-M11) tail: evaluates while CKV is high; 4 fins give the pair the current to regenerate within a few ps at ss} 210 1980 0 0 0.2 0.2 {}
C {nfet.sym} 640 2000 0 0 {name=M2 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 660 1970 0 1 {name=l_M2_20_-30 lab=x1}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l_M2_-20_0 lab=RT}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l_M2_20_30 lab=x0}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l_M2_20_0 lab=VSS}
T {M2: F1 input pair, RT side: 4 fins; with 2 the decision resolved later near the balance point (least count settling margin 15.6 against 35.5 ps at ss, 6 GHz)} 730 1980 0 0 0.2 0.2 {}
C {nfet.sym} 1160 2000 0 0 {name=M3 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1180 1970 0 1 {name=l_M3_20_-30 lab=x2}
C {devices/lab_pin.sym} 1140 2000 0 0 {name=l_M3_-20_0 lab=r1}
C {devices/lab_pin.sym} 1180 2030 0 1 {name=l_M3_20_30 lab=x0}
C {devices/lab_pin.sym} 1180 2000 0 1 {name=l_M3_20_0 lab=VSS}
T {M3: F1 input pair, complement side (RT inverted by M41-M42): same 4 fins as M2} 1250 1980 0 0 0.2 0.2 {}
C {nfet.sym} 1680 2000 0 0 {name=M4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1970 0 1 {name=l_M4_20_-30 lab=o}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l_M4_-20_0 lab=ob}
C {devices/lab_pin.sym} 1700 2030 0 1 {name=l_M4_20_30 lab=x1}
C {devices/lab_pin.sym} 1700 2000 0 1 {name=l_M4_20_0 lab=VSS}
T {M4: F1 regenerative pair, nfet of the o side: 2 fins (4 fins on M4-M7 loaded o and ob more and resolved no faster in the same ss run)} 1770 1980 0 0 0.2 0.2 {}
C {nfet.sym} 120 2160 0 0 {name=M5 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 2130 0 1 {name=l_M5_20_-30 lab=ob}
C {devices/lab_pin.sym} 100 2160 0 0 {name=l_M5_-20_0 lab=o}
C {devices/lab_pin.sym} 140 2190 0 1 {name=l_M5_20_30 lab=x2}
C {devices/lab_pin.sym} 140 2160 0 1 {name=l_M5_20_0 lab=VSS}
T {M5: F1 regenerative pair, nfet of the ob side, as M4} 210 2140 0 0 0.2 0.2 {}
C {pfet.sym} 640 2160 0 0 {name=M6 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 2130 0 1 {name=l_M6_20_-30 lab=o}
C {devices/lab_pin.sym} 620 2160 0 0 {name=l_M6_-20_0 lab=ob}
C {devices/lab_pin.sym} 660 2190 0 1 {name=l_M6_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 2160 0 1 {name=l_M6_20_0 lab=VDD}
T {M6: F1 regenerative pair, pfet of the o side: 2 fins, as the nfets} 730 2140 0 0 0.2 0.2 {}
C {pfet.sym} 1160 2160 0 0 {name=M7 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 2130 0 1 {name=l_M7_20_-30 lab=ob}
C {devices/lab_pin.sym} 1140 2160 0 0 {name=l_M7_-20_0 lab=o}
C {devices/lab_pin.sym} 1180 2190 0 1 {name=l_M7_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 2160 0 1 {name=l_M7_20_0 lab=VDD}
T {M7: F1 regenerative pair, pfet of the ob side, as M6} 1250 2140 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2160 0 0 {name=M8 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 2130 0 1 {name=l_M8_20_-30 lab=o}
C {devices/lab_pin.sym} 1660 2160 0 0 {name=l_M8_-20_0 lab=CKV}
C {devices/lab_pin.sym} 1700 2190 0 1 {name=l_M8_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 2160 0 1 {name=l_M8_20_0 lab=VDD}
T {M8: precharges o while CKV is low: 2 fins restore it within half a period at the highest test frequency at ss} 1770 2140 0 0 0.2 0.2 {}
C {pfet.sym} 120 2320 0 0 {name=M9 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 2290 0 1 {name=l_M9_20_-30 lab=ob}
C {devices/lab_pin.sym} 100 2320 0 0 {name=l_M9_-20_0 lab=CKV}
C {devices/lab_pin.sym} 140 2350 0 1 {name=l_M9_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 2320 0 1 {name=l_M9_20_0 lab=VDD}
T {M9: precharges ob, as M8} 210 2300 0 0 0.2 0.2 {}
C {pfet.sym} 640 2320 0 0 {name=M10 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 2290 0 1 {name=l_M10_20_-30 lab=x1}
C {devices/lab_pin.sym} 620 2320 0 0 {name=l_M10_-20_0 lab=CKV}
C {devices/lab_pin.sym} 660 2350 0 1 {name=l_M10_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 2320 0 1 {name=l_M10_20_0 lab=VDD}
T {M10: precharges x1 while CKV is low, so no decision leaves charge for the next: 1 fin is enough for a node with no load but M2 and M4} 730 2300 0 0 0.2 0.2 {}
C {pfet.sym} 1160 2320 0 0 {name=M11 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1180 2290 0 1 {name=l_M11_20_-30 lab=x2}
C {devices/lab_pin.sym} 1140 2320 0 0 {name=l_M11_-20_0 lab=CKV}
C {devices/lab_pin.sym} 1180 2350 0 1 {name=l_M11_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 2320 0 1 {name=l_M11_20_0 lab=VDD}
T {M11: precharges x2, as M10} 1250 2300 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2320 0 0 {name=M12 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 2290 0 1 {name=l_M12_20_-30 lab=S1}
C {devices/lab_pin.sym} 1660 2320 0 0 {name=l_M12_-20_0 lab=o}
C {devices/lab_pin.sym} 1700 2350 0 1 {name=l_M12_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 2320 0 1 {name=l_M12_20_0 lab=VDD}
T {M12: SR latch (M12-M19, two NAND2): S1 = NAND(o, qb) sets when o falls (RT was high) and holds while o and ob precharge; 2 fins drive S1 into e1 and its wire} 1770 2300 0 0 0.2 0.2 {}
C {pfet.sym} 120 2480 0 0 {name=M13 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 2450 0 1 {name=l_M13_20_-30 lab=S1}
C {devices/lab_pin.sym} 100 2480 0 0 {name=l_M13_-20_0 lab=qb}
C {devices/lab_pin.sym} 140 2510 0 1 {name=l_M13_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 2480 0 1 {name=l_M13_20_0 lab=VDD}
T {M13: SR latch, S1 NAND, second pull-up} 210 2460 0 0 0.2 0.2 {}
C {nfet.sym} 640 2480 0 0 {name=M14 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 2450 0 1 {name=l_M14_20_-30 lab=S1}
C {devices/lab_pin.sym} 620 2480 0 0 {name=l_M14_-20_0 lab=o}
C {devices/lab_pin.sym} 660 2510 0 1 {name=l_M14_20_30 lab=n1}
C {devices/lab_pin.sym} 660 2480 0 1 {name=l_M14_20_0 lab=VSS}
T {M14: SR latch, S1 NAND, stacked pull-down} 730 2460 0 0 0.2 0.2 {}
C {nfet.sym} 1160 2480 0 0 {name=M15 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 2450 0 1 {name=l_M15_20_-30 lab=n1}
C {devices/lab_pin.sym} 1140 2480 0 0 {name=l_M15_-20_0 lab=qb}
C {devices/lab_pin.sym} 1180 2510 0 1 {name=l_M15_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 2480 0 1 {name=l_M15_20_0 lab=VSS}
T {M15: SR latch, S1 NAND, stacked pull-down} 1250 2460 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2480 0 0 {name=M16 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 2450 0 1 {name=l_M16_20_-30 lab=qb}
C {devices/lab_pin.sym} 1660 2480 0 0 {name=l_M16_-20_0 lab=ob}
C {devices/lab_pin.sym} 1700 2510 0 1 {name=l_M16_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 2480 0 1 {name=l_M16_20_0 lab=VDD}
T {M16: SR latch: qb = NAND(ob, S1) resets S1 when ob falls (RT was low); the same 2 fins keep o and ob loaded alike} 1770 2460 0 0 0.2 0.2 {}
C {pfet.sym} 120 2640 0 0 {name=M17 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 2610 0 1 {name=l_M17_20_-30 lab=qb}
C {devices/lab_pin.sym} 100 2640 0 0 {name=l_M17_-20_0 lab=S1}
C {devices/lab_pin.sym} 140 2670 0 1 {name=l_M17_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 2640 0 1 {name=l_M17_20_0 lab=VDD}
T {M17: SR latch, qb NAND, second pull-up} 210 2620 0 0 0.2 0.2 {}
C {nfet.sym} 640 2640 0 0 {name=M18 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 2610 0 1 {name=l_M18_20_-30 lab=qb}
C {devices/lab_pin.sym} 620 2640 0 0 {name=l_M18_-20_0 lab=ob}
C {devices/lab_pin.sym} 660 2670 0 1 {name=l_M18_20_30 lab=n2}
C {devices/lab_pin.sym} 660 2640 0 1 {name=l_M18_20_0 lab=VSS}
T {M18: SR latch, qb NAND, stacked pull-down} 730 2620 0 0 0.2 0.2 {}
C {nfet.sym} 1160 2640 0 0 {name=M19 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 2610 0 1 {name=l_M19_20_-30 lab=n2}
C {devices/lab_pin.sym} 1140 2640 0 0 {name=l_M19_-20_0 lab=S1}
C {devices/lab_pin.sym} 1180 2670 0 1 {name=l_M19_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 2640 0 1 {name=l_M19_20_0 lab=VSS}
T {M19: SR latch, qb NAND, stacked pull-down} 1250 2620 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 2800 0 0 {name=C2 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 120 2770 0 0 {name=lc2p lab=x0}
C {devices/lab_pin.sym} 120 2830 0 0 {name=lc2m lab=VSS}
C {devices/capa.sym} 240 2800 0 0 {name=C3 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 240 2770 0 0 {name=lc3p lab=x1}
C {devices/lab_pin.sym} 240 2830 0 0 {name=lc3m lab=VSS}
C {devices/capa.sym} 360 2800 0 0 {name=C4 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 360 2770 0 0 {name=lc4p lab=x2}
C {devices/lab_pin.sym} 360 2830 0 0 {name=lc4m lab=VSS}
C {devices/capa.sym} 480 2800 0 0 {name=C5 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 480 2770 0 0 {name=lc5p lab=o}
C {devices/lab_pin.sym} 480 2830 0 0 {name=lc5m lab=VSS}
C {devices/capa.sym} 600 2800 0 0 {name=C7 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 600 2770 0 0 {name=lc7p lab=ob}
C {devices/lab_pin.sym} 600 2830 0 0 {name=lc7m lab=VSS}
C {devices/capa.sym} 720 2800 0 0 {name=C15 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 720 2770 0 0 {name=lc15p lab=qb}
C {devices/lab_pin.sym} 720 2830 0 0 {name=lc15m lab=VSS}
C {devices/capa.sym} 840 2800 0 0 {name=C16 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 840 2770 0 0 {name=lc16p lab=n1}
C {devices/lab_pin.sym} 840 2830 0 0 {name=lc16m lab=VSS}
C {devices/capa.sym} 960 2800 0 0 {name=C17 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 960 2770 0 0 {name=lc17p lab=n2}
C {devices/lab_pin.sym} 960 2830 0 0 {name=lc17m lab=VSS}
C {pfet.sym} 1680 562 0 0 {name=M33 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 532 0 1 {name=l_M33_20_-30 lab=e1}
C {devices/lab_pin.sym} 1660 562 0 0 {name=l_M33_-20_0 lab=S1}
C {devices/lab_pin.sym} 1700 592 0 1 {name=l_M33_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 562 0 1 {name=l_M33_20_0 lab=VDD}
T {M33: delay: inverter pair; with M21-M30 it places SC between two bit-0 toggles up to 8.9 GHz (the cnt bench at ff: 31 ps after the toggle, 77 ps before the next)} 1770 542 0 0 0.2 0.2 {}
C {nfet.sym} 120 722 0 0 {name=M34 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 692 0 1 {name=l_M34_20_-30 lab=e1}
C {devices/lab_pin.sym} 100 722 0 0 {name=l_M34_-20_0 lab=S1}
C {devices/lab_pin.sym} 140 752 0 1 {name=l_M34_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 722 0 1 {name=l_M34_20_0 lab=VSS}
T {M34: delay inverter pull-down} 210 702 0 0 0.2 0.2 {}
C {pfet.sym} 640 722 0 0 {name=M35 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 692 0 1 {name=l_M35_20_-30 lab=e2}
C {devices/lab_pin.sym} 620 722 0 0 {name=l_M35_-20_0 lab=e1}
C {devices/lab_pin.sym} 660 752 0 1 {name=l_M35_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 722 0 1 {name=l_M35_20_0 lab=VDD}
T {M35: delay inverter pair, second stage} 730 702 0 0 0.2 0.2 {}
C {nfet.sym} 1160 722 0 0 {name=M36 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 692 0 1 {name=l_M36_20_-30 lab=e2}
C {devices/lab_pin.sym} 1140 722 0 0 {name=l_M36_-20_0 lab=e1}
C {devices/lab_pin.sym} 1180 752 0 1 {name=l_M36_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 722 0 1 {name=l_M36_20_0 lab=VSS}
T {M36: delay inverter pair, second stage} 1250 702 0 0 0.2 0.2 {}
C {pfet.sym} 1680 722 0 0 {name=M21 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 692 0 1 {name=l_M21_20_-30 lab=d1}
C {devices/lab_pin.sym} 1660 722 0 0 {name=l_M21_-20_0 lab=e2}
C {devices/lab_pin.sym} 1700 752 0 1 {name=l_M21_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 722 0 1 {name=l_M21_20_0 lab=VDD}
T {M21: carry-path replica 1 (as in cnt_bit, 4 fins): its delay tracks the counter's} 1770 702 0 0 0.2 0.2 {}
C {nfet.sym} 120 882 0 0 {name=M22 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 140 852 0 1 {name=l_M22_20_-30 lab=d1}
C {devices/lab_pin.sym} 100 882 0 0 {name=l_M22_-20_0 lab=VDD}
C {devices/lab_pin.sym} 140 912 0 1 {name=l_M22_20_30 lab=d2}
C {devices/lab_pin.sym} 140 882 0 1 {name=l_M22_20_0 lab=VSS}
T {M22: replica 1: 2-stack with the upper gate held on; 4 fins as cnt_bit's M5} 210 862 0 0 0.2 0.2 {}
C {nfet.sym} 640 882 0 0 {name=M23 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 660 852 0 1 {name=l_M23_20_-30 lab=d2}
C {devices/lab_pin.sym} 620 882 0 0 {name=l_M23_-20_0 lab=e2}
C {devices/lab_pin.sym} 660 912 0 1 {name=l_M23_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 882 0 1 {name=l_M23_20_0 lab=VSS}
T {M23: replica 1: clock foot; 4 fins as cnt_bit's M6} 730 862 0 0 0.2 0.2 {}
C {pfet.sym} 1160 882 0 0 {name=M24 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1180 852 0 1 {name=l_M24_20_-30 lab=d3}
C {devices/lab_pin.sym} 1140 882 0 0 {name=l_M24_-20_0 lab=d1}
C {devices/lab_pin.sym} 1180 912 0 1 {name=l_M24_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 882 0 1 {name=l_M24_20_0 lab=VDD}
T {M24: replica 1 output pull-up; 4 fins as cnt_bit's M7} 1250 862 0 0 0.2 0.2 {}
C {nfet.sym} 1680 882 0 0 {name=M25 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 852 0 1 {name=l_M25_20_-30 lab=d3}
C {devices/lab_pin.sym} 1660 882 0 0 {name=l_M25_-20_0 lab=d1}
C {devices/lab_pin.sym} 1700 912 0 1 {name=l_M25_20_30 lab=VSS}
C {devices/lab_pin.sym} 1700 882 0 1 {name=l_M25_20_0 lab=VSS}
T {M25: replica 1 output pull-down; 4 fins as cnt_bit's M9} 1770 862 0 0 0.2 0.2 {}
C {pfet.sym} 120 1042 0 0 {name=M26 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 140 1012 0 1 {name=l_M26_20_-30 lab=d4}
C {devices/lab_pin.sym} 100 1042 0 0 {name=l_M26_-20_0 lab=d3}
C {devices/lab_pin.sym} 140 1072 0 1 {name=l_M26_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 1042 0 1 {name=l_M26_20_0 lab=VDD}
T {M26: carry-path replica 2; 4 fins as cnt_bit's M4} 210 1022 0 0 0.2 0.2 {}
C {nfet.sym} 640 1042 0 0 {name=M27 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 660 1012 0 1 {name=l_M27_20_-30 lab=d4}
C {devices/lab_pin.sym} 620 1042 0 0 {name=l_M27_-20_0 lab=VDD}
C {devices/lab_pin.sym} 660 1072 0 1 {name=l_M27_20_30 lab=d5}
C {devices/lab_pin.sym} 660 1042 0 1 {name=l_M27_20_0 lab=VSS}
T {M27: replica 2: 2-stack, upper gate held on; 4 fins as cnt_bit's M5} 730 1022 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1042 0 0 {name=M28 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1180 1012 0 1 {name=l_M28_20_-30 lab=d5}
C {devices/lab_pin.sym} 1140 1042 0 0 {name=l_M28_-20_0 lab=d3}
C {devices/lab_pin.sym} 1180 1072 0 1 {name=l_M28_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 1042 0 1 {name=l_M28_20_0 lab=VSS}
T {M28: replica 2: clock foot; 4 fins as cnt_bit's M6} 1250 1022 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1042 0 0 {name=M29 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 1012 0 1 {name=l_M29_20_-30 lab=SC}
C {devices/lab_pin.sym} 1660 1042 0 0 {name=l_M29_-20_0 lab=d4}
C {devices/lab_pin.sym} 1700 1072 0 1 {name=l_M29_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 1042 0 1 {name=l_M29_20_0 lab=VDD}
T {M29: drives SC (bit 0's sample edge) into its 1 fF wire, as a counter stage drives Y; 4 fins as cnt_bit's M7} 1770 1022 0 0 0.2 0.2 {}
C {nfet.sym} 120 1202 0 0 {name=M30 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 140 1172 0 1 {name=l_M30_20_-30 lab=SC}
C {devices/lab_pin.sym} 100 1202 0 0 {name=l_M30_-20_0 lab=d4}
C {devices/lab_pin.sym} 140 1232 0 1 {name=l_M30_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 1202 0 1 {name=l_M30_20_0 lab=VSS}
T {M30: SC pull-down; 4 fins as cnt_bit's M9} 210 1182 0 0 0.2 0.2 {}
C {pfet.sym} 640 1202 0 0 {name=M31 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 1172 0 1 {name=l_M31_20_-30 lab=DIVO}
C {devices/lab_pin.sym} 620 1202 0 0 {name=l_M31_-20_0 lab=Y5}
C {devices/lab_pin.sym} 660 1232 0 1 {name=l_M31_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 1202 0 1 {name=l_M31_20_0 lab=VDD}
T {M31: DIVO buffer: CKV/64 for the logic's REF-loss timer; 2 fins drive 1 fF in a few ps} 730 1182 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1202 0 0 {name=M32 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 1172 0 1 {name=l_M32_20_-30 lab=DIVO}
C {devices/lab_pin.sym} 1140 1202 0 0 {name=l_M32_-20_0 lab=Y5}
C {devices/lab_pin.sym} 1180 1232 0 1 {name=l_M32_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 1202 0 1 {name=l_M32_20_0 lab=VSS}
T {M32: DIVO buffer pull-down} 1250 1182 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1202 0 0 {name=M37 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1172 0 1 {name=l_M37_20_-30 lab=RTS}
C {devices/lab_pin.sym} 1660 1202 0 0 {name=l_M37_-20_0 lab=e1}
C {devices/lab_pin.sym} 1700 1232 0 1 {name=l_M37_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 1202 0 1 {name=l_M37_20_0 lab=VDD}
T {M37: RTS driver (S1 through two inversions): F1's one decision, for reftime; 2 fins drive the 1 fF wire and one flop input in a few ps, and load e1 no more than M35 does} 1770 1182 0 0 0.2 0.2 {}
C {nfet.sym} 120 1362 0 0 {name=M38 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 1332 0 1 {name=l_M38_20_-30 lab=RTS}
C {devices/lab_pin.sym} 100 1362 0 0 {name=l_M38_-20_0 lab=e1}
C {devices/lab_pin.sym} 140 1392 0 1 {name=l_M38_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 1362 0 1 {name=l_M38_20_0 lab=VSS}
T {M38: RTS driver pull-down} 210 1342 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 1442 0 0 {name=C1 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 120 1412 0 0 {name=lc1p lab=r1}
C {devices/lab_pin.sym} 120 1472 0 0 {name=lc1m lab=VSS}
C {devices/capa.sym} 720 1442 0 0 {name=C6 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 720 1412 0 0 {name=lc6p lab=S1}
C {devices/lab_pin.sym} 720 1472 0 0 {name=lc6m lab=VSS}
C {devices/capa.sym} 960 1442 0 0 {name=C8 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 960 1412 0 0 {name=lc8p lab=e1}
C {devices/lab_pin.sym} 960 1472 0 0 {name=lc8m lab=VSS}
C {devices/capa.sym} 1080 1442 0 0 {name=C9 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 1080 1412 0 0 {name=lc9p lab=e2}
C {devices/lab_pin.sym} 1080 1472 0 0 {name=lc9m lab=VSS}
C {devices/capa.sym} 1200 1442 0 0 {name=C10 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 1200 1412 0 0 {name=lc10p lab=d1}
C {devices/lab_pin.sym} 1200 1472 0 0 {name=lc10m lab=VSS}
C {devices/capa.sym} 120 1582 0 0 {name=C11 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 120 1552 0 0 {name=lc11p lab=d2}
C {devices/lab_pin.sym} 120 1612 0 0 {name=lc11m lab=VSS}
C {devices/capa.sym} 240 1582 0 0 {name=C12 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 240 1552 0 0 {name=lc12p lab=d3}
C {devices/lab_pin.sym} 240 1612 0 0 {name=lc12m lab=VSS}
C {devices/capa.sym} 360 1582 0 0 {name=C13 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 360 1552 0 0 {name=lc13p lab=d4}
C {devices/lab_pin.sym} 360 1612 0 0 {name=lc13m lab=VSS}
C {devices/capa.sym} 480 1582 0 0 {name=C14 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 480 1552 0 0 {name=lc14p lab=d5}
C {devices/lab_pin.sym} 480 1612 0 0 {name=lc14m lab=VSS}
T {Local nets: each carries its 0.15 fF wire load to VSS (wscale doubles it for the load study).} 120 1392 0 0 0.2 0.2 {}

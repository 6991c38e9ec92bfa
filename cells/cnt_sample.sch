v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cnt_sample: counter sampling circuit} 0 -260 0 0 0.4 0.4 {}
T {cnt_sample: the sampling circuit of the six-bit asynchronous counter.} 0 -220 0 0 0.25 0.25 {}
T {F1 (M1-M9, a true single-phase clocked flop on CKV) retimes RT: S1 rises after the first CKV edge} 0 -198 0 0 0.25 0.25 {}
T {that F1 takes RT on. SC follows S1 after an inverter pair and two carry-path replicas, between two} 0 -176 0 0 0.25 0.25 {}
T {bit-0 toggles at 9 GHz (about 40 ps after one at tt); each bit slice then passes the edge on with its} 0 -154 0 0 0.25 0.25 {}
T {own stage delay. Offset: CNT = the count just after the CKV edge that F1 takes RT on, which is the} 0 -132 0 0 0.25 0.25 {}
T {count at RT plus one. DIVO is the unsampled top bit (CKV/64), buffered, for the logic's REF-loss timer.} 0 -110 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -48 0 0 {name=p1 lab=CKV}
C {devices/ipin.sym} 40 -18 0 0 {name=p2 lab=RT}
C {devices/ipin.sym} 40 12 0 0 {name=p3 lab=Y5}
C {devices/opin.sym} 40 42 0 0 {name=p4 lab=SC}
C {devices/opin.sym} 40 72 0 0 {name=p5 lab=DIVO}
C {devices/iopin.sym} 40 102 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 132 0 0 {name=p7 lab=VSS}
C {pfet.sym} 120 242 0 0 {name=M41 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 212 0 1 {name=l_M41_20_-30 lab=r1}
C {devices/lab_pin.sym} 100 242 0 0 {name=l_M41_-20_0 lab=RT}
C {devices/lab_pin.sym} 140 272 0 1 {name=l_M41_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 242 0 1 {name=l_M41_20_0 lab=VDD}
T {M41: RT input inverter: a clean local edge into F1; its delay moves F1's decision point earlier} 210 222 0 0 0.2 0.2 {}
C {nfet.sym} 640 242 0 0 {name=M42 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 212 0 1 {name=l_M42_20_-30 lab=r1}
C {devices/lab_pin.sym} 620 242 0 0 {name=l_M42_-20_0 lab=RT}
C {devices/lab_pin.sym} 660 272 0 1 {name=l_M42_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 242 0 1 {name=l_M42_20_0 lab=VSS}
T {M42: RT input inverter pull-down} 730 222 0 0 0.2 0.2 {}
C {pfet.sym} 1160 242 0 0 {name=M1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 212 0 1 {name=l_M1_20_-30 lab=a1}
C {devices/lab_pin.sym} 1140 242 0 0 {name=l_M1_-20_0 lab=r1}
C {devices/lab_pin.sym} 1180 272 0 1 {name=l_M1_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 242 0 1 {name=l_M1_20_0 lab=VDD}
T {M1: F1 input (RT inverted): F1 retimes RT to a rising CKV edge} 1250 222 0 0 0.2 0.2 {}
C {pfet.sym} 1680 242 0 0 {name=M2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 212 0 1 {name=l_M2_20_-30 lab=aA}
C {devices/lab_pin.sym} 1660 242 0 0 {name=l_M2_-20_0 lab=CKV}
C {devices/lab_pin.sym} 1700 272 0 1 {name=l_M2_20_30 lab=a1}
C {devices/lab_pin.sym} 1700 242 0 1 {name=l_M2_20_0 lab=VDD}
T {M2: clocked pull-up in series, as M1} 1770 222 0 0 0.2 0.2 {}
C {nfet.sym} 120 402 0 0 {name=M3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 372 0 1 {name=l_M3_20_-30 lab=aA}
C {devices/lab_pin.sym} 100 402 0 0 {name=l_M3_-20_0 lab=r1}
C {devices/lab_pin.sym} 140 432 0 1 {name=l_M3_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 402 0 1 {name=l_M3_20_0 lab=VSS}
T {M3: input pull-down; 2 fins to match the stacked pull-up} 210 382 0 0 0.2 0.2 {}
C {pfet.sym} 640 402 0 0 {name=M4 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 372 0 1 {name=l_M4_20_-30 lab=aB}
C {devices/lab_pin.sym} 620 402 0 0 {name=l_M4_-20_0 lab=CKV}
C {devices/lab_pin.sym} 660 432 0 1 {name=l_M4_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 402 0 1 {name=l_M4_20_0 lab=VDD}
T {M4: precharges aB while CKV is low; 2 fins recharge it within half a 9 GHz period at ss} 730 382 0 0 0.2 0.2 {}
C {nfet.sym} 1160 402 0 0 {name=M5 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 372 0 1 {name=l_M5_20_-30 lab=aB}
C {devices/lab_pin.sym} 1140 402 0 0 {name=l_M5_-20_0 lab=aA}
C {devices/lab_pin.sym} 1180 432 0 1 {name=l_M5_20_30 lab=a2}
C {devices/lab_pin.sym} 1180 402 0 1 {name=l_M5_20_0 lab=VSS}
T {M5: evaluates aB on the rising CKV: this 2-stack sets the clock-to-output delay} 1250 382 0 0 0.2 0.2 {}
C {nfet.sym} 1680 402 0 0 {name=M6 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 372 0 1 {name=l_M6_20_-30 lab=a2}
C {devices/lab_pin.sym} 1660 402 0 0 {name=l_M6_-20_0 lab=CKV}
C {devices/lab_pin.sym} 1700 432 0 1 {name=l_M6_20_30 lab=VSS}
C {devices/lab_pin.sym} 1700 402 0 1 {name=l_M6_20_0 lab=VSS}
T {M6: clock foot of the 2-stack; same size as M5} 1770 382 0 0 0.2 0.2 {}
C {pfet.sym} 120 562 0 0 {name=M7 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 532 0 1 {name=l_M7_20_-30 lab=S1}
C {devices/lab_pin.sym} 100 562 0 0 {name=l_M7_-20_0 lab=aB}
C {devices/lab_pin.sym} 140 592 0 1 {name=l_M7_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 562 0 1 {name=l_M7_20_0 lab=VDD}
T {M7: output pull-up: drives S1 with its 1 fF wire; 2 fins hold the stage delay near 25 ps at tt} 210 542 0 0 0.2 0.2 {}
C {nfet.sym} 640 562 0 0 {name=M8 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 532 0 1 {name=l_M8_20_-30 lab=S1}
C {devices/lab_pin.sym} 620 562 0 0 {name=l_M8_-20_0 lab=CKV}
C {devices/lab_pin.sym} 660 592 0 1 {name=l_M8_20_30 lab=a3}
C {devices/lab_pin.sym} 660 562 0 1 {name=l_M8_20_0 lab=VSS}
T {M8: clocked output pull-down, in series with M9} 730 542 0 0 0.2 0.2 {}
C {nfet.sym} 1160 562 0 0 {name=M9 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 532 0 1 {name=l_M9_20_-30 lab=a3}
C {devices/lab_pin.sym} 1140 562 0 0 {name=l_M9_-20_0 lab=aB}
C {devices/lab_pin.sym} 1180 592 0 1 {name=l_M9_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 562 0 1 {name=l_M9_20_0 lab=VSS}
T {M9: output pull-down; 2 fins like M8} 1250 542 0 0 0.2 0.2 {}
C {pfet.sym} 1680 562 0 0 {name=M33 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 532 0 1 {name=l_M33_20_-30 lab=e1}
C {devices/lab_pin.sym} 1660 562 0 0 {name=l_M33_-20_0 lab=S1}
C {devices/lab_pin.sym} 1700 592 0 1 {name=l_M33_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 562 0 1 {name=l_M33_20_0 lab=VDD}
T {M33: delay: inverter pair; with M21-M30 it places SC between two bit-0 toggles at 9 GHz} 1770 542 0 0 0.2 0.2 {}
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
C {pfet.sym} 1680 722 0 0 {name=M21 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 692 0 1 {name=l_M21_20_-30 lab=d1}
C {devices/lab_pin.sym} 1660 722 0 0 {name=l_M21_-20_0 lab=e2}
C {devices/lab_pin.sym} 1700 752 0 1 {name=l_M21_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 722 0 1 {name=l_M21_20_0 lab=VDD}
T {M21: carry-path replica 1 (as in cnt_bit): its delay tracks the counter's} 1770 702 0 0 0.2 0.2 {}
C {nfet.sym} 120 882 0 0 {name=M22 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 852 0 1 {name=l_M22_20_-30 lab=d1}
C {devices/lab_pin.sym} 100 882 0 0 {name=l_M22_-20_0 lab=VDD}
C {devices/lab_pin.sym} 140 912 0 1 {name=l_M22_20_30 lab=d2}
C {devices/lab_pin.sym} 140 882 0 1 {name=l_M22_20_0 lab=VSS}
T {M22: replica 1: 2-stack with the upper gate held on} 210 862 0 0 0.2 0.2 {}
C {nfet.sym} 640 882 0 0 {name=M23 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 852 0 1 {name=l_M23_20_-30 lab=d2}
C {devices/lab_pin.sym} 620 882 0 0 {name=l_M23_-20_0 lab=e2}
C {devices/lab_pin.sym} 660 912 0 1 {name=l_M23_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 882 0 1 {name=l_M23_20_0 lab=VSS}
T {M23: replica 1: clock foot} 730 862 0 0 0.2 0.2 {}
C {pfet.sym} 1160 882 0 0 {name=M24 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 852 0 1 {name=l_M24_20_-30 lab=d3}
C {devices/lab_pin.sym} 1140 882 0 0 {name=l_M24_-20_0 lab=d1}
C {devices/lab_pin.sym} 1180 912 0 1 {name=l_M24_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 882 0 1 {name=l_M24_20_0 lab=VDD}
T {M24: replica 1 output pull-up} 1250 862 0 0 0.2 0.2 {}
C {nfet.sym} 1680 882 0 0 {name=M25 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 852 0 1 {name=l_M25_20_-30 lab=d3}
C {devices/lab_pin.sym} 1660 882 0 0 {name=l_M25_-20_0 lab=d1}
C {devices/lab_pin.sym} 1700 912 0 1 {name=l_M25_20_30 lab=VSS}
C {devices/lab_pin.sym} 1700 882 0 1 {name=l_M25_20_0 lab=VSS}
T {M25: replica 1 output pull-down} 1770 862 0 0 0.2 0.2 {}
C {pfet.sym} 120 1042 0 0 {name=M26 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 1012 0 1 {name=l_M26_20_-30 lab=d4}
C {devices/lab_pin.sym} 100 1042 0 0 {name=l_M26_-20_0 lab=d3}
C {devices/lab_pin.sym} 140 1072 0 1 {name=l_M26_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 1042 0 1 {name=l_M26_20_0 lab=VDD}
T {M26: carry-path replica 2} 210 1022 0 0 0.2 0.2 {}
C {nfet.sym} 640 1042 0 0 {name=M27 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 1012 0 1 {name=l_M27_20_-30 lab=d4}
C {devices/lab_pin.sym} 620 1042 0 0 {name=l_M27_-20_0 lab=VDD}
C {devices/lab_pin.sym} 660 1072 0 1 {name=l_M27_20_30 lab=d5}
C {devices/lab_pin.sym} 660 1042 0 1 {name=l_M27_20_0 lab=VSS}
T {M27: replica 2: 2-stack, upper gate held on} 730 1022 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1042 0 0 {name=M28 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 1012 0 1 {name=l_M28_20_-30 lab=d5}
C {devices/lab_pin.sym} 1140 1042 0 0 {name=l_M28_-20_0 lab=d3}
C {devices/lab_pin.sym} 1180 1072 0 1 {name=l_M28_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 1042 0 1 {name=l_M28_20_0 lab=VSS}
T {M28: replica 2: clock foot} 1250 1022 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1042 0 0 {name=M29 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1012 0 1 {name=l_M29_20_-30 lab=SC}
C {devices/lab_pin.sym} 1660 1042 0 0 {name=l_M29_-20_0 lab=d4}
C {devices/lab_pin.sym} 1700 1072 0 1 {name=l_M29_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 1042 0 1 {name=l_M29_20_0 lab=VDD}
T {M29: drives SC (bit 0's sample edge) into its 1 fF wire, as a counter stage drives Y} 1770 1022 0 0 0.2 0.2 {}
C {nfet.sym} 120 1202 0 0 {name=M30 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 1172 0 1 {name=l_M30_20_-30 lab=SC}
C {devices/lab_pin.sym} 100 1202 0 0 {name=l_M30_-20_0 lab=d4}
C {devices/lab_pin.sym} 140 1232 0 1 {name=l_M30_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 1202 0 1 {name=l_M30_20_0 lab=VSS}
T {M30: SC pull-down} 210 1182 0 0 0.2 0.2 {}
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
C {devices/capa.sym} 120 1442 0 0 {name=C1 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 120 1412 0 0 {name=lc1p lab=r1}
C {devices/lab_pin.sym} 120 1472 0 0 {name=lc1m lab=VSS}
C {devices/capa.sym} 240 1442 0 0 {name=C2 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 240 1412 0 0 {name=lc2p lab=a1}
C {devices/lab_pin.sym} 240 1472 0 0 {name=lc2m lab=VSS}
C {devices/capa.sym} 360 1442 0 0 {name=C3 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 360 1412 0 0 {name=lc3p lab=aA}
C {devices/lab_pin.sym} 360 1472 0 0 {name=lc3m lab=VSS}
C {devices/capa.sym} 480 1442 0 0 {name=C4 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 480 1412 0 0 {name=lc4p lab=aB}
C {devices/lab_pin.sym} 480 1472 0 0 {name=lc4m lab=VSS}
C {devices/capa.sym} 600 1442 0 0 {name=C5 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 600 1412 0 0 {name=lc5p lab=a2}
C {devices/lab_pin.sym} 600 1472 0 0 {name=lc5m lab=VSS}
C {devices/capa.sym} 720 1442 0 0 {name=C6 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 720 1412 0 0 {name=lc6p lab=S1}
C {devices/lab_pin.sym} 720 1472 0 0 {name=lc6m lab=VSS}
C {devices/capa.sym} 840 1442 0 0 {name=C7 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 840 1412 0 0 {name=lc7p lab=a3}
C {devices/lab_pin.sym} 840 1472 0 0 {name=lc7m lab=VSS}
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

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p_VBP lab=VBP}
C {devices/iopin.sym} -400 40 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=MA1 model=pmos_slvt l=40n nfin=32}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ma}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {replica of a header slice, top: 32 fins, the header slice's 220 over 6.9; its current is the loop's set point V(A)/R1 + the R2 share, about 157 uA at tt, 25 C. The only mirror between the reference and the header: one stage of (gm/I) x 15 mV. slvt at |Vgs| near 0.5 V: gm/I about 4.5 /V. Top at half the bottom's fins, so the pair's two draws weigh about alike} -20 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 0 0 0 {name=MA2 model=pmos_slvt l=40n nfin=64}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=ma}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {replica bottom on the same gate (self-cascode, as the header): 64 fins. Replica and header are 1.6 times their first size at the same current, so VBP keeps 0.22 V at ss, 125 C: Mf stays out of triode and the loop keeps its gain against a supply ripple (at the first size VBP sat at 0.106 V there and the supply row missed at ss)} 340 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 0 0 0 {name=M1 model=nmos_rvt l=40n nfin=20}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=B}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {reference: its gate-source voltage V(A), 0.35 to 0.38 V at tt, is the set point across R1: large against 15 mV (offset about 4 percent of the current). 20 rvt fins at about 1.6 uA a fin} 700 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 0 0 0 {name=MB1 model=pmos_slvt l=40n nfin=6}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=mb}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
T {M1's bias, top: a fifth of the replica (6 fins), so M1's current follows the output; its offset is divided by the loop gain} 1060 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 200 0 0 {name=MB2 model=pmos_slvt l=40n nfin=13}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=mb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {M1's bias, bottom (13 fins, as MA2 over MA1)} -20 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 200 0 0 {name=Mf model=nmos_lvt l=40n nfin=32}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=VSS}
T {error amplifier: B high (V(A) low) pulls VBP down and raises the replica's current. 32 lvt fins give the loop its gain with B near 0.33 V} 340 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 200 0 0 {name=Md model=pmos_slvt l=40n nfin=6}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l28 lab=VDD}
T {pull-up of VBP, a diode against Mf: 6 fins, outside the current's path (its offset is divided by the loop gain)} 700 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 200 0 0 {name=M3 model=nmos_slvt l=40n nfin=3000}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 lab=c1}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 lab=c1}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l32 lab=VSS}
T {temperature share, diode 1 of 3 in series: 3000 fins at about 0.01 uA a fin, deep in weak inversion, so the stack falls about 1.2 mV/K (0.33, 0.26 and 0.14 V at -40, 25 and 125 C, tt)} 1060 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 400 0 0 {name=M4 model=nmos_slvt l=40n nfin=3000}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=c2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=c2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=c1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {diode 2 of 3 (as M3)} -20 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 400 0 0 {name=M5 model=nmos_slvt l=40n nfin=3000}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=c}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=c}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=c2}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
T {diode 3 of 3 (as M3); three in series draw sqrt(3) x 15 mV against a fall of 200 mV over temperature} 340 445 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 400 0 0 {name=M7 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 lab=ns}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 740 430 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 740 400 0 1 {name=l44 lab=VDD}
T {start-up pull-up: one fin, always on (a few uA), lifts ns while A carries no current} 700 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 400 0 0 {name=M8 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l45 lab=ns}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l46 lab=A}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l48 lab=VSS}
T {start-up sense on A: 16 lvt fins outpull M7 once the replica conducts} 1060 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 600 0 0 {name=M9 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=VBP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=ns}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {start-up pull on VBP while ns is high (the replica and the header off); off in operation} -20 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 600 0 0 {name=Mx1 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 380 570 0 1 {name=l53 lab=A}
C {devices/lab_pin.sym} 340 600 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 380 630 0 1 {name=l55 lab=x}
C {devices/lab_pin.sym} 380 600 0 1 {name=l56 lab=VSS}
T {supply compensation, upper of two 1-fin lvt devices in series, gate at VDD: a sink from A whose current rises with VDD, so the loop raises the header current about 0.4 per volt (0.63 at ss, 125 C) and offsets the fine bank, whose MOS loads take their gate level from VDD; without it the DCO fell 0.19 to 0.28 per volt and the model lost lock in the supply drift at ss} 340 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 600 0 0 {name=Mx2 model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 740 570 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 700 600 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 740 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l60 lab=VSS}
T {lower of the pair: two in series halve the sink of one fin (the smallest device), which overcompensated} 700 645 0 0 0 0.12 0.12 {}
C {devices/res.sym} 0 1200 0 0 {name=R1 value="\{3.30k*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l61 lab=A}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l62 lab=VSS}
T {3.30k: the flat share, V(A)/R1, about 112 uA at tt, 25 C (raised from 2.87k with Mx1/Mx2 beside it); the current scales as 1/R (R spread 15 percent)} 10 1235 0 0 0 0.12 0.12 {}
C {devices/res.sym} 180 1200 0 0 {name=R2 value="\{3.74k*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l63 lab=A}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l64 lab=c}
T {3.74k: the rising share, (V(A) - V(c))/R2, 30 uA at tt, 25 C: with the stack falling, the header current rises about 20 percent from -40 to 125 C, the flat law the ring needs} 190 1235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 1200 0 0 {name=Ct value="\{10p*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l66 lab=VBP}
T {10 pF from VDD to VBP: VBP follows a 100 MHz supply ripple, so the header Vsg holds; VBP, the amplifier's output, carries the loop's dominant pole} 370 1235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 540 1200 0 0 {name=C_ma value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l67 lab=ma}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 720 1200 0 0 {name=C_A value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l69 lab=A}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 900 1200 0 0 {name=C_B value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l71 lab=B}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 0 1360 0 0 {name=C_mb value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l73 lab=mb}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l74 lab=VSS}
C {devices/capa.sym} 180 1360 0 0 {name=C_c value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 1330 0 0 {name=l75 lab=c}
C {devices/lab_pin.sym} 180 1390 0 0 {name=l76 lab=VSS}
C {devices/capa.sym} 360 1360 0 0 {name=C_c1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l77 lab=c1}
C {devices/lab_pin.sym} 360 1390 0 0 {name=l78 lab=VSS}
C {devices/capa.sym} 540 1360 0 0 {name=C_c2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l79 lab=c2}
C {devices/lab_pin.sym} 540 1390 0 0 {name=l80 lab=VSS}
C {devices/capa.sym} 720 1360 0 0 {name=C_ns value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l81 lab=ns}
C {devices/lab_pin.sym} 720 1390 0 0 {name=l82 lab=VSS}
C {devices/capa.sym} 900 1360 0 0 {name=C_x value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 900 1390 0 0 {name=l84 lab=VSS}
T {dco_bias: the DCO header's gate voltage VBP, from a loop that sets the current of a replica of a header slice (MA1, MA2) to V(A)/R1 + (V(A) - V(c))/R2 + the sink Mx1/Mx2,} -400 1900 0 0 0 0.2 0.2 {}
T {where V(A) is M1's gate-source voltage and V(c) a diode stack that falls with temperature. The header (4 slices of 220/440 pmos_slvt) is 27.5 replicas: about 4.4 mA at tt, 25 C,} -400 1930 0 0 0 0.2 0.2 {}
T {rising about 20 percent from -40 to 125 C. One mirror sits between the reference and the header, and no copy is subtracted, so 15 mV of threshold mismatch moves the} -400 1960 0 0 0 0.2 0.2 {}
T {header current by about 12 percent (one sigma), not by tens of percent. Loop: V(A) low -> M1 sinks less than MB gives -> B rises -> Mf pulls VBP down -> the replica's current rises.} -400 1990 0 0 0 0.2 0.2 {}
T {The sink Mx1/Mx2, gated by VDD, makes the bias supply-compensating. The start-up (M7 to M9) pulls VBP down while A carries no current.} -400 2020 0 0 0 0.2 0.2 {}

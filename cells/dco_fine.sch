v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_F7 lab=F7}
C {devices/ipin.sym} -400 40 0 0 {name=p_F6 lab=F6}
C {devices/ipin.sym} -400 80 0 0 {name=p_F5 lab=F5}
C {devices/ipin.sym} -400 120 0 0 {name=p_F4 lab=F4}
C {devices/ipin.sym} -400 160 0 0 {name=p_F3 lab=F3}
C {devices/ipin.sym} -400 200 0 0 {name=p_F2 lab=F2}
C {devices/ipin.sym} -400 240 0 0 {name=p_F1 lab=F1}
C {devices/ipin.sym} -400 280 0 0 {name=p_F0 lab=F0}
C {devices/iopin.sym} -400 320 0 0 {name=p_P1 lab=P1}
C {devices/iopin.sym} -400 360 0 0 {name=p_N1 lab=N1}
C {devices/iopin.sym} -400 400 0 0 {name=p_P3 lab=P3}
C {devices/iopin.sym} -400 440 0 0 {name=p_N3 lab=N3}
C {devices/iopin.sym} -400 480 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=MP10 model=nmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=F0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=P1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sp10}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {fine bit 0: MOS load, gate on the ring node, channel on F0; F0 low forms the channel (more load), high cuts it; 6 fins an LSB on this pair (6 on stage 1, 7 on stage 3: 13 fin-units a step) give about 0.92 MHz at 4 GHz, tt; both nodes of a pair alike} -20 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 0 0 0 {name=MP11 model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=F1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=P1}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=sp11}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {fine bit 1: 2 LSB} 340 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 0 0 0 {name=MP12 model=nmos_slvt l=20n nfin=24}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=F2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=P1}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=sp12}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {fine bit 2: 4 LSB} 700 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 0 0 0 {name=MP13 model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=F3}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=P1}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=sp13}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {fine bit 3: 8 LSB} 1060 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 200 0 0 {name=MP14 model=nmos_slvt l=20n nfin=96}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=F4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=P1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=sp14}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {fine bit 4: 16 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} -20 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 200 0 0 {name=MP15 model=nmos_slvt l=20n nfin=192}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=F5}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=P1}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=sp15}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=VSS}
T {fine bit 5: 32 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 340 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 200 0 0 {name=MP16 model=nmos_slvt l=20n nfin=384}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 lab=F6}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 lab=P1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 lab=sp16}
C {devices/lab_pin.sym} 740 200 0 1 {name=l28 lab=VSS}
T {fine bit 6: 64 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 700 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 200 0 0 {name=MP17 model=nmos_slvt l=20n nfin=768}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 lab=F7}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 lab=P1}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l31 lab=sp17}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l32 lab=VSS}
T {fine bit 7: 128 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 1060 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 400 0 0 {name=MN10 model=nmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=F0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=N1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=sn10}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {fine bit 0: MOS load, gate on the ring node, channel on F0; F0 low forms the channel (more load), high cuts it; 6 fins an LSB on this pair (6 on stage 1, 7 on stage 3: 13 fin-units a step) give about 0.92 MHz at 4 GHz, tt; both nodes of a pair alike} -20 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 400 0 0 {name=MN11 model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=F1}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=sn11}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
T {fine bit 1: 2 LSB} 340 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 400 0 0 {name=MN12 model=nmos_slvt l=20n nfin=24}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 lab=F2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 lab=N1}
C {devices/lab_pin.sym} 740 430 0 1 {name=l43 lab=sn12}
C {devices/lab_pin.sym} 740 400 0 1 {name=l44 lab=VSS}
T {fine bit 2: 4 LSB} 700 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 400 0 0 {name=MN13 model=nmos_slvt l=20n nfin=48}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l45 lab=F3}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l46 lab=N1}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l47 lab=sn13}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l48 lab=VSS}
T {fine bit 3: 8 LSB} 1060 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 600 0 0 {name=MN14 model=nmos_slvt l=20n nfin=96}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=F4}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=N1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=sn14}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {fine bit 4: 16 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} -20 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 600 0 0 {name=MN15 model=nmos_slvt l=20n nfin=192}
C {devices/lab_pin.sym} 380 570 0 1 {name=l53 lab=F5}
C {devices/lab_pin.sym} 340 600 0 0 {name=l54 lab=N1}
C {devices/lab_pin.sym} 380 630 0 1 {name=l55 lab=sn15}
C {devices/lab_pin.sym} 380 600 0 1 {name=l56 lab=VSS}
T {fine bit 5: 32 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 340 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 600 0 0 {name=MN16 model=nmos_slvt l=20n nfin=384}
C {devices/lab_pin.sym} 740 570 0 1 {name=l57 lab=F6}
C {devices/lab_pin.sym} 700 600 0 0 {name=l58 lab=N1}
C {devices/lab_pin.sym} 740 630 0 1 {name=l59 lab=sn16}
C {devices/lab_pin.sym} 740 600 0 1 {name=l60 lab=VSS}
T {fine bit 6: 64 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 700 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 600 0 0 {name=MN17 model=nmos_slvt l=20n nfin=768}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l61 lab=F7}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l62 lab=N1}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l63 lab=sn17}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l64 lab=VSS}
T {fine bit 7: 128 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 1060 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 800 0 0 {name=MP30 model=nmos_slvt l=20n nfin=7}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=F0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=P3}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=sp30}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {fine bit 0: MOS load, gate on the ring node, channel on F0; F0 low forms the channel (more load), high cuts it; 7 fins an LSB on this pair (6 on stage 1, 7 on stage 3: 13 fin-units a step) give about 0.92 MHz at 4 GHz, tt; both nodes of a pair alike} -20 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 800 0 0 {name=MP31 model=nmos_slvt l=20n nfin=14}
C {devices/lab_pin.sym} 380 770 0 1 {name=l69 lab=F1}
C {devices/lab_pin.sym} 340 800 0 0 {name=l70 lab=P3}
C {devices/lab_pin.sym} 380 830 0 1 {name=l71 lab=sp31}
C {devices/lab_pin.sym} 380 800 0 1 {name=l72 lab=VSS}
T {fine bit 1: 2 LSB} 340 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 800 0 0 {name=MP32 model=nmos_slvt l=20n nfin=28}
C {devices/lab_pin.sym} 740 770 0 1 {name=l73 lab=F2}
C {devices/lab_pin.sym} 700 800 0 0 {name=l74 lab=P3}
C {devices/lab_pin.sym} 740 830 0 1 {name=l75 lab=sp32}
C {devices/lab_pin.sym} 740 800 0 1 {name=l76 lab=VSS}
T {fine bit 2: 4 LSB} 700 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 800 0 0 {name=MP33 model=nmos_slvt l=20n nfin=56}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l77 lab=F3}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l78 lab=P3}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l79 lab=sp33}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l80 lab=VSS}
T {fine bit 3: 8 LSB} 1060 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1000 0 0 {name=MP34 model=nmos_slvt l=20n nfin=112}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=F4}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=P3}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=sp34}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
T {fine bit 4: 16 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} -20 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1000 0 0 {name=MP35 model=nmos_slvt l=20n nfin=224}
C {devices/lab_pin.sym} 380 970 0 1 {name=l85 lab=F5}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l86 lab=P3}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l87 lab=sp35}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l88 lab=VSS}
T {fine bit 5: 32 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 340 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1000 0 0 {name=MP36 model=nmos_slvt l=20n nfin=448}
C {devices/lab_pin.sym} 740 970 0 1 {name=l89 lab=F6}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l90 lab=P3}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l91 lab=sp36}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l92 lab=VSS}
T {fine bit 6: 64 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 700 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1000 0 0 {name=MP37 model=nmos_slvt l=20n nfin=896}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l93 lab=F7}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l94 lab=P3}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l95 lab=sp37}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l96 lab=VSS}
T {fine bit 7: 128 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 1060 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1200 0 0 {name=MN30 model=nmos_slvt l=20n nfin=7}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=F0}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=N3}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=sn30}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {fine bit 0: MOS load, gate on the ring node, channel on F0; F0 low forms the channel (more load), high cuts it; 7 fins an LSB on this pair (6 on stage 1, 7 on stage 3: 13 fin-units a step) give about 0.92 MHz at 4 GHz, tt; both nodes of a pair alike} -20 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1200 0 0 {name=MN31 model=nmos_slvt l=20n nfin=14}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l101 lab=F1}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l102 lab=N3}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l103 lab=sn31}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l104 lab=VSS}
T {fine bit 1: 2 LSB} 340 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1200 0 0 {name=MN32 model=nmos_slvt l=20n nfin=28}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l105 lab=F2}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l106 lab=N3}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l107 lab=sn32}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l108 lab=VSS}
T {fine bit 2: 4 LSB} 700 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1200 0 0 {name=MN33 model=nmos_slvt l=20n nfin=56}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l109 lab=F3}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l110 lab=N3}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l111 lab=sn33}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l112 lab=VSS}
T {fine bit 3: 8 LSB} 1060 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1400 0 0 {name=MN34 model=nmos_slvt l=20n nfin=112}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 lab=F4}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=N3}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l115 lab=sn34}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l116 lab=VSS}
T {fine bit 4: 16 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} -20 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1400 0 0 {name=MN35 model=nmos_slvt l=20n nfin=224}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l117 lab=F5}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l118 lab=N3}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l119 lab=sn35}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l120 lab=VSS}
T {fine bit 5: 32 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 340 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1400 0 0 {name=MN36 model=nmos_slvt l=20n nfin=448}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l121 lab=F6}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l122 lab=N3}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l123 lab=sn36}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l124 lab=VSS}
T {fine bit 6: 64 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 700 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1400 0 0 {name=MN37 model=nmos_slvt l=20n nfin=896}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l125 lab=F7}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l126 lab=N3}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l127 lab=sn37}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l128 lab=VSS}
T {fine bit 7: 128 LSB; the upper four bits are made of 16-LSB units (1, 2, 4, 8 units)} 1060 1445 0 0 0 0.12 0.12 {}
C {devices/res.sym} 0 1700 0 0 {name=RP10 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l129 lab=sp10}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l130 lab=F0}
T {10 Ohm: the unit's strap from its source to the F line (wire and contacts)} 10 1735 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 1700 0 0 {name=C_sp10 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 1670 0 0 {name=l131 lab=sp10}
C {devices/lab_pin.sym} 180 1730 0 0 {name=l132 lab=VSS}
C {devices/res.sym} 360 1700 0 0 {name=RP11 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 1670 0 0 {name=l133 lab=sp11}
C {devices/lab_pin.sym} 360 1730 0 0 {name=l134 lab=F1}
C {devices/capa.sym} 540 1700 0 0 {name=C_sp11 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l135 lab=sp11}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l136 lab=VSS}
C {devices/res.sym} 720 1700 0 0 {name=RP12 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l137 lab=sp12}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l138 lab=F2}
C {devices/capa.sym} 900 1700 0 0 {name=C_sp12 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l139 lab=sp12}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l140 lab=VSS}
C {devices/res.sym} 1080 1700 0 0 {name=RP13 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l141 lab=sp13}
C {devices/lab_pin.sym} 1080 1730 0 0 {name=l142 lab=F3}
C {devices/capa.sym} 1260 1700 0 0 {name=C_sp13 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 1670 0 0 {name=l143 lab=sp13}
C {devices/lab_pin.sym} 1260 1730 0 0 {name=l144 lab=VSS}
C {devices/res.sym} 0 1860 0 0 {name=RP14 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l145 lab=sp14}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l146 lab=F4}
C {devices/capa.sym} 180 1860 0 0 {name=C_sp14 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 1830 0 0 {name=l147 lab=sp14}
C {devices/lab_pin.sym} 180 1890 0 0 {name=l148 lab=VSS}
C {devices/res.sym} 360 1860 0 0 {name=RP15 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l149 lab=sp15}
C {devices/lab_pin.sym} 360 1890 0 0 {name=l150 lab=F5}
C {devices/capa.sym} 540 1860 0 0 {name=C_sp15 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l151 lab=sp15}
C {devices/lab_pin.sym} 540 1890 0 0 {name=l152 lab=VSS}
C {devices/res.sym} 720 1860 0 0 {name=RP16 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l153 lab=sp16}
C {devices/lab_pin.sym} 720 1890 0 0 {name=l154 lab=F6}
C {devices/capa.sym} 900 1860 0 0 {name=C_sp16 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l155 lab=sp16}
C {devices/lab_pin.sym} 900 1890 0 0 {name=l156 lab=VSS}
C {devices/res.sym} 1080 1860 0 0 {name=RP17 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 1080 1830 0 0 {name=l157 lab=sp17}
C {devices/lab_pin.sym} 1080 1890 0 0 {name=l158 lab=F7}
C {devices/capa.sym} 1260 1860 0 0 {name=C_sp17 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 1830 0 0 {name=l159 lab=sp17}
C {devices/lab_pin.sym} 1260 1890 0 0 {name=l160 lab=VSS}
C {devices/res.sym} 0 2020 0 0 {name=RN10 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l161 lab=sn10}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l162 lab=F0}
T {10 Ohm: the unit's strap from its source to the F line (wire and contacts)} 10 2055 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 2020 0 0 {name=C_sn10 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 1990 0 0 {name=l163 lab=sn10}
C {devices/lab_pin.sym} 180 2050 0 0 {name=l164 lab=VSS}
C {devices/res.sym} 360 2020 0 0 {name=RN11 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 1990 0 0 {name=l165 lab=sn11}
C {devices/lab_pin.sym} 360 2050 0 0 {name=l166 lab=F1}
C {devices/capa.sym} 540 2020 0 0 {name=C_sn11 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 1990 0 0 {name=l167 lab=sn11}
C {devices/lab_pin.sym} 540 2050 0 0 {name=l168 lab=VSS}
C {devices/res.sym} 720 2020 0 0 {name=RN12 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 720 1990 0 0 {name=l169 lab=sn12}
C {devices/lab_pin.sym} 720 2050 0 0 {name=l170 lab=F2}
C {devices/capa.sym} 900 2020 0 0 {name=C_sn12 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 1990 0 0 {name=l171 lab=sn12}
C {devices/lab_pin.sym} 900 2050 0 0 {name=l172 lab=VSS}
C {devices/res.sym} 1080 2020 0 0 {name=RN13 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 1080 1990 0 0 {name=l173 lab=sn13}
C {devices/lab_pin.sym} 1080 2050 0 0 {name=l174 lab=F3}
C {devices/capa.sym} 1260 2020 0 0 {name=C_sn13 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 1990 0 0 {name=l175 lab=sn13}
C {devices/lab_pin.sym} 1260 2050 0 0 {name=l176 lab=VSS}
C {devices/res.sym} 0 2180 0 0 {name=RN14 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 2150 0 0 {name=l177 lab=sn14}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l178 lab=F4}
C {devices/capa.sym} 180 2180 0 0 {name=C_sn14 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 2150 0 0 {name=l179 lab=sn14}
C {devices/lab_pin.sym} 180 2210 0 0 {name=l180 lab=VSS}
C {devices/res.sym} 360 2180 0 0 {name=RN15 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 2150 0 0 {name=l181 lab=sn15}
C {devices/lab_pin.sym} 360 2210 0 0 {name=l182 lab=F5}
C {devices/capa.sym} 540 2180 0 0 {name=C_sn15 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 2150 0 0 {name=l183 lab=sn15}
C {devices/lab_pin.sym} 540 2210 0 0 {name=l184 lab=VSS}
C {devices/res.sym} 720 2180 0 0 {name=RN16 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 720 2150 0 0 {name=l185 lab=sn16}
C {devices/lab_pin.sym} 720 2210 0 0 {name=l186 lab=F6}
C {devices/capa.sym} 900 2180 0 0 {name=C_sn16 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 2150 0 0 {name=l187 lab=sn16}
C {devices/lab_pin.sym} 900 2210 0 0 {name=l188 lab=VSS}
C {devices/res.sym} 1080 2180 0 0 {name=RN17 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 1080 2150 0 0 {name=l189 lab=sn17}
C {devices/lab_pin.sym} 1080 2210 0 0 {name=l190 lab=F7}
C {devices/capa.sym} 1260 2180 0 0 {name=C_sn17 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 2150 0 0 {name=l191 lab=sn17}
C {devices/lab_pin.sym} 1260 2210 0 0 {name=l192 lab=VSS}
C {devices/res.sym} 0 2340 0 0 {name=RP30 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l193 lab=sp30}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l194 lab=F0}
T {10 Ohm: the unit's strap from its source to the F line (wire and contacts)} 10 2375 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 2340 0 0 {name=C_sp30 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 2310 0 0 {name=l195 lab=sp30}
C {devices/lab_pin.sym} 180 2370 0 0 {name=l196 lab=VSS}
C {devices/res.sym} 360 2340 0 0 {name=RP31 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 2310 0 0 {name=l197 lab=sp31}
C {devices/lab_pin.sym} 360 2370 0 0 {name=l198 lab=F1}
C {devices/capa.sym} 540 2340 0 0 {name=C_sp31 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 2310 0 0 {name=l199 lab=sp31}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l200 lab=VSS}
C {devices/res.sym} 720 2340 0 0 {name=RP32 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 720 2310 0 0 {name=l201 lab=sp32}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l202 lab=F2}
C {devices/capa.sym} 900 2340 0 0 {name=C_sp32 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 2310 0 0 {name=l203 lab=sp32}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l204 lab=VSS}
C {devices/res.sym} 1080 2340 0 0 {name=RP33 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 1080 2310 0 0 {name=l205 lab=sp33}
C {devices/lab_pin.sym} 1080 2370 0 0 {name=l206 lab=F3}
C {devices/capa.sym} 1260 2340 0 0 {name=C_sp33 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 2310 0 0 {name=l207 lab=sp33}
C {devices/lab_pin.sym} 1260 2370 0 0 {name=l208 lab=VSS}
C {devices/res.sym} 0 2500 0 0 {name=RP34 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l209 lab=sp34}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l210 lab=F4}
C {devices/capa.sym} 180 2500 0 0 {name=C_sp34 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 2470 0 0 {name=l211 lab=sp34}
C {devices/lab_pin.sym} 180 2530 0 0 {name=l212 lab=VSS}
C {devices/res.sym} 360 2500 0 0 {name=RP35 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 2470 0 0 {name=l213 lab=sp35}
C {devices/lab_pin.sym} 360 2530 0 0 {name=l214 lab=F5}
C {devices/capa.sym} 540 2500 0 0 {name=C_sp35 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 2470 0 0 {name=l215 lab=sp35}
C {devices/lab_pin.sym} 540 2530 0 0 {name=l216 lab=VSS}
C {devices/res.sym} 720 2500 0 0 {name=RP36 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 720 2470 0 0 {name=l217 lab=sp36}
C {devices/lab_pin.sym} 720 2530 0 0 {name=l218 lab=F6}
C {devices/capa.sym} 900 2500 0 0 {name=C_sp36 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 2470 0 0 {name=l219 lab=sp36}
C {devices/lab_pin.sym} 900 2530 0 0 {name=l220 lab=VSS}
C {devices/res.sym} 1080 2500 0 0 {name=RP37 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 1080 2470 0 0 {name=l221 lab=sp37}
C {devices/lab_pin.sym} 1080 2530 0 0 {name=l222 lab=F7}
C {devices/capa.sym} 1260 2500 0 0 {name=C_sp37 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 2470 0 0 {name=l223 lab=sp37}
C {devices/lab_pin.sym} 1260 2530 0 0 {name=l224 lab=VSS}
C {devices/res.sym} 0 2660 0 0 {name=RN30 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l225 lab=sn30}
C {devices/lab_pin.sym} 0 2690 0 0 {name=l226 lab=F0}
T {10 Ohm: the unit's strap from its source to the F line (wire and contacts)} 10 2695 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 2660 0 0 {name=C_sn30 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 2630 0 0 {name=l227 lab=sn30}
C {devices/lab_pin.sym} 180 2690 0 0 {name=l228 lab=VSS}
C {devices/res.sym} 360 2660 0 0 {name=RN31 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 2630 0 0 {name=l229 lab=sn31}
C {devices/lab_pin.sym} 360 2690 0 0 {name=l230 lab=F1}
C {devices/capa.sym} 540 2660 0 0 {name=C_sn31 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 2630 0 0 {name=l231 lab=sn31}
C {devices/lab_pin.sym} 540 2690 0 0 {name=l232 lab=VSS}
C {devices/res.sym} 720 2660 0 0 {name=RN32 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 720 2630 0 0 {name=l233 lab=sn32}
C {devices/lab_pin.sym} 720 2690 0 0 {name=l234 lab=F2}
C {devices/capa.sym} 900 2660 0 0 {name=C_sn32 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 2630 0 0 {name=l235 lab=sn32}
C {devices/lab_pin.sym} 900 2690 0 0 {name=l236 lab=VSS}
C {devices/res.sym} 1080 2660 0 0 {name=RN33 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 1080 2630 0 0 {name=l237 lab=sn33}
C {devices/lab_pin.sym} 1080 2690 0 0 {name=l238 lab=F3}
C {devices/capa.sym} 1260 2660 0 0 {name=C_sn33 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 2630 0 0 {name=l239 lab=sn33}
C {devices/lab_pin.sym} 1260 2690 0 0 {name=l240 lab=VSS}
C {devices/res.sym} 0 2820 0 0 {name=RN34 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 2790 0 0 {name=l241 lab=sn34}
C {devices/lab_pin.sym} 0 2850 0 0 {name=l242 lab=F4}
C {devices/capa.sym} 180 2820 0 0 {name=C_sn34 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 2790 0 0 {name=l243 lab=sn34}
C {devices/lab_pin.sym} 180 2850 0 0 {name=l244 lab=VSS}
C {devices/res.sym} 360 2820 0 0 {name=RN35 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 2790 0 0 {name=l245 lab=sn35}
C {devices/lab_pin.sym} 360 2850 0 0 {name=l246 lab=F5}
C {devices/capa.sym} 540 2820 0 0 {name=C_sn35 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 2790 0 0 {name=l247 lab=sn35}
C {devices/lab_pin.sym} 540 2850 0 0 {name=l248 lab=VSS}
C {devices/res.sym} 720 2820 0 0 {name=RN36 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 720 2790 0 0 {name=l249 lab=sn36}
C {devices/lab_pin.sym} 720 2850 0 0 {name=l250 lab=F6}
C {devices/capa.sym} 900 2820 0 0 {name=C_sn36 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 2790 0 0 {name=l251 lab=sn36}
C {devices/lab_pin.sym} 900 2850 0 0 {name=l252 lab=VSS}
C {devices/res.sym} 1080 2820 0 0 {name=RN37 value="\{10*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 1080 2790 0 0 {name=l253 lab=sn37}
C {devices/lab_pin.sym} 1080 2850 0 0 {name=l254 lab=F7}
C {devices/capa.sym} 1260 2820 0 0 {name=C_sn37 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 2790 0 0 {name=l255 lab=sn37}
C {devices/lab_pin.sym} 1260 2850 0 0 {name=l256 lab=VSS}
T {dco_fine: 8-bit fine bank of switched MOS loads (no ideal capacitor) on the pairs of stages 1 and 3.} -400 3040 0 0 0 0.2 0.2 {}
T {F high removes load: the frequency rises with FINE. slvt loads form their channel early in the 0.42 V swing.} -400 3070 0 0 0 0.2 0.2 {}

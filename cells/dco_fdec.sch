v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_F8 lab=F8}
C {devices/ipin.sym} -400 40 0 0 {name=p_F7 lab=F7}
C {devices/ipin.sym} -400 80 0 0 {name=p_F6 lab=F6}
C {devices/ipin.sym} -400 120 0 0 {name=p_F5 lab=F5}
C {devices/ipin.sym} -400 160 0 0 {name=p_F4 lab=F4}
C {devices/ipin.sym} -400 200 0 0 {name=p_F3 lab=F3}
C {devices/ipin.sym} -400 240 0 0 {name=p_F2 lab=F2}
C {devices/ipin.sym} -400 280 0 0 {name=p_F1 lab=F1}
C {devices/ipin.sym} -400 320 0 0 {name=p_F0 lab=F0}
C {devices/opin.sym} -400 360 0 0 {name=p_UL15 lab=UL15}
C {devices/opin.sym} -400 400 0 0 {name=p_UL14 lab=UL14}
C {devices/opin.sym} -400 440 0 0 {name=p_UL13 lab=UL13}
C {devices/opin.sym} -400 480 0 0 {name=p_UL12 lab=UL12}
C {devices/opin.sym} -400 520 0 0 {name=p_UL11 lab=UL11}
C {devices/opin.sym} -400 560 0 0 {name=p_UL10 lab=UL10}
C {devices/opin.sym} -400 600 0 0 {name=p_UL9 lab=UL9}
C {devices/opin.sym} -400 640 0 0 {name=p_UL8 lab=UL8}
C {devices/opin.sym} -400 680 0 0 {name=p_UL7 lab=UL7}
C {devices/opin.sym} -400 720 0 0 {name=p_UL6 lab=UL6}
C {devices/opin.sym} -400 760 0 0 {name=p_UL5 lab=UL5}
C {devices/opin.sym} -400 800 0 0 {name=p_UL4 lab=UL4}
C {devices/opin.sym} -400 840 0 0 {name=p_UL3 lab=UL3}
C {devices/opin.sym} -400 880 0 0 {name=p_UL2 lab=UL2}
C {devices/opin.sym} -400 920 0 0 {name=p_UL1 lab=UL1}
C {devices/opin.sym} -400 960 0 0 {name=p_BL4 lab=BL4}
C {devices/opin.sym} -400 1000 0 0 {name=p_BL3 lab=BL3}
C {devices/opin.sym} -400 1040 0 0 {name=p_BL2 lab=BL2}
C {devices/opin.sym} -400 1080 0 0 {name=p_BL1 lab=BL1}
C {devices/opin.sym} -400 1120 0 0 {name=p_BL0 lab=BL0}
C {devices/iopin.sym} -400 1160 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 1200 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=MN_UL4_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=UL4}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=F8}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {UL4: NOR2: unit 4 is in while m < 4, that is h = 0 (not t4); also the first level; 2 fins; every device of this cell is slvt (rvt gives no operating point at -40 C: docs/notes/dco-decoder-cold-op.md), 2 fins, at most two in series: enough for a line of 4 x 64 load fins, which changes once a reference cycle} -20 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 0 0 0 {name=MN_UL4_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=UL4}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=F7}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {UL4: pull-down, 2 fins} 340 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 0 0 0 {name=MP_UL4_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=F8}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=ul4_p}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {UL4: pull-up, the dual network, 2 fins} 700 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 0 0 0 {name=MP_UL4_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=ul4_p}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=F7}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=UL4}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
T {UL4: pull-up, 2 fins} 1060 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 200 0 0 {name=MN_t4_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=t4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=UL4}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {t4: inverter: t4 = F8 + F7 (h >= 1); 2 fins} -20 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 200 0 0 {name=MP_t4_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=UL4}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=t4}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=VDD}
T {t4: pull-up, the dual network, 2 fins} 340 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 400 0 0 {name=MN_UL8_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=UL8}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=F8}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
T {UL8: inverter: unit 8 in while F8 = 0 (h < 2); 2 fins} -20 445 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 400 0 0 {name=MP_UL8_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 370 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 340 400 0 0 {name=l30 lab=F8}
C {devices/lab_pin.sym} 380 430 0 1 {name=l31 lab=UL8}
C {devices/lab_pin.sym} 380 400 0 1 {name=l32 lab=VDD}
T {UL8: pull-up, the dual network, 2 fins} 340 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 600 0 0 {name=MN_UL12_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=UL12}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=F8}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=ul12_n}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
T {UL12: NAND2: unit 12 in while h < 3 (not t12); also the first level; 2 fins} -20 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 600 0 0 {name=MN_UL12_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 570 0 1 {name=l37 lab=ul12_n}
C {devices/lab_pin.sym} 340 600 0 0 {name=l38 lab=F7}
C {devices/lab_pin.sym} 380 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 380 600 0 1 {name=l40 lab=VSS}
T {UL12: pull-down, 2 fins} 340 645 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 600 0 0 {name=MP_UL12_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 700 600 0 0 {name=l42 lab=F8}
C {devices/lab_pin.sym} 740 630 0 1 {name=l43 lab=UL12}
C {devices/lab_pin.sym} 740 600 0 1 {name=l44 lab=VDD}
T {UL12: pull-up, the dual network, 2 fins} 700 645 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 600 0 0 {name=MP_UL12_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l46 lab=F7}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l47 lab=UL12}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l48 lab=VDD}
T {UL12: pull-up, 2 fins} 1060 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 800 0 0 {name=MN_t12_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 770 0 1 {name=l49 lab=t12}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=UL12}
C {devices/lab_pin.sym} 20 830 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 lab=VSS}
T {t12: inverter: t12 = F8 F7 (h = 3); 2 fins} -20 845 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 800 0 0 {name=MP_t12_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 770 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 340 800 0 0 {name=l54 lab=UL12}
C {devices/lab_pin.sym} 380 830 0 1 {name=l55 lab=t12}
C {devices/lab_pin.sym} 380 800 0 1 {name=l56 lab=VDD}
T {t12: pull-up, the dual network, 2 fins} 340 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1000 0 0 {name=MN_u1n_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 970 0 1 {name=l57 lab=u1n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 lab=F6}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l60 lab=VSS}
T {u1n: NOR2 of the lower half: not u1; 2 fins} -20 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1000 0 0 {name=MN_u1n_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 970 0 1 {name=l61 lab=u1n}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l62 lab=F5}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l64 lab=VSS}
T {u1n: pull-down, 2 fins} 340 1045 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 1000 0 0 {name=MP_u1n_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 970 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l66 lab=F6}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l67 lab=u1n_p}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l68 lab=VDD}
T {u1n: pull-up, the dual network, 2 fins} 700 1045 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 1000 0 0 {name=MP_u1n_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l69 lab=u1n_p}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l70 lab=F5}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l71 lab=u1n}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l72 lab=VDD}
T {u1n: pull-up, 2 fins} 1060 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1200 0 0 {name=MN_u1_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l73 lab=u1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 lab=u1n}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l76 lab=VSS}
T {u1: inverter: u1 = F6 + F5 (l >= 1); 2 fins} -20 1245 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 1200 0 0 {name=MP_u1_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l78 lab=u1n}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l79 lab=u1}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l80 lab=VDD}
T {u1: pull-up, the dual network, 2 fins} 340 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1400 0 0 {name=MN_u3n_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l81 lab=u3n}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l82 lab=F6}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l83 lab=u3n_n}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l84 lab=VSS}
T {u3n: NAND2 of the lower half: not u3; 2 fins} -20 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1400 0 0 {name=MN_u3n_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l85 lab=u3n_n}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l86 lab=F5}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l88 lab=VSS}
T {u3n: pull-down, 2 fins} 340 1445 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 1400 0 0 {name=MP_u3n_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l90 lab=F6}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l91 lab=u3n}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l92 lab=VDD}
T {u3n: pull-up, the dual network, 2 fins} 700 1445 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 1400 0 0 {name=MP_u3n_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l94 lab=F5}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l95 lab=u3n}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l96 lab=VDD}
T {u3n: pull-up, 2 fins} 1060 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1600 0 0 {name=MN_u3_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l97 lab=u3}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l98 lab=u3n}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l100 lab=VSS}
T {u3: inverter: u3 = F6 F5 (l = 3); 2 fins} -20 1645 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 1600 0 0 {name=MP_u3_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l102 lab=u3n}
C {devices/lab_pin.sym} 380 1630 0 1 {name=l103 lab=u3}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l104 lab=VDD}
T {u3: pull-up, the dual network, 2 fins} 340 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1800 0 0 {name=MN_UL1_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l105 lab=UL1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l106 lab=t4}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l108 lab=VSS}
T {UL1: NOR2: m >= 1 is t4 + u1; 2 fins} -20 1845 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1800 0 0 {name=MN_UL1_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 1770 0 1 {name=l109 lab=UL1}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l110 lab=u1}
C {devices/lab_pin.sym} 380 1830 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 380 1800 0 1 {name=l112 lab=VSS}
T {UL1: pull-down, 2 fins} 340 1845 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 1800 0 0 {name=MP_UL1_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l114 lab=t4}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l115 lab=ul1_p}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l116 lab=VDD}
T {UL1: pull-up, the dual network, 2 fins} 700 1845 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 1800 0 0 {name=MP_UL1_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l117 lab=ul1_p}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l118 lab=u1}
C {devices/lab_pin.sym} 1100 1830 0 1 {name=l119 lab=UL1}
C {devices/lab_pin.sym} 1100 1800 0 1 {name=l120 lab=VDD}
T {UL1: pull-up, 2 fins} 1060 1845 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 2000 0 0 {name=MN_UL2_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l121 lab=UL2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 lab=t4}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l124 lab=VSS}
T {UL2: NOR2: m >= 2 is t4 + F6; 2 fins} -20 2045 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 2000 0 0 {name=MN_UL2_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 1970 0 1 {name=l125 lab=UL2}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l126 lab=F6}
C {devices/lab_pin.sym} 380 2030 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 380 2000 0 1 {name=l128 lab=VSS}
T {UL2: pull-down, 2 fins} 340 2045 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 2000 0 0 {name=MP_UL2_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 1970 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l130 lab=t4}
C {devices/lab_pin.sym} 740 2030 0 1 {name=l131 lab=ul2_p}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l132 lab=VDD}
T {UL2: pull-up, the dual network, 2 fins} 700 2045 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 2000 0 0 {name=MP_UL2_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 1970 0 1 {name=l133 lab=ul2_p}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l134 lab=F6}
C {devices/lab_pin.sym} 1100 2030 0 1 {name=l135 lab=UL2}
C {devices/lab_pin.sym} 1100 2000 0 1 {name=l136 lab=VDD}
T {UL2: pull-up, 2 fins} 1060 2045 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 2200 0 0 {name=MN_UL3_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l137 lab=UL3}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l138 lab=t4}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l140 lab=VSS}
T {UL3: NOR2: m >= 3 is t4 + u3; 2 fins} -20 2245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 2200 0 0 {name=MN_UL3_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 2170 0 1 {name=l141 lab=UL3}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l142 lab=u3}
C {devices/lab_pin.sym} 380 2230 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 380 2200 0 1 {name=l144 lab=VSS}
T {UL3: pull-down, 2 fins} 340 2245 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 2200 0 0 {name=MP_UL3_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 2170 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l146 lab=t4}
C {devices/lab_pin.sym} 740 2230 0 1 {name=l147 lab=ul3_p}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l148 lab=VDD}
T {UL3: pull-up, the dual network, 2 fins} 700 2245 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 2200 0 0 {name=MP_UL3_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 2170 0 1 {name=l149 lab=ul3_p}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l150 lab=u3}
C {devices/lab_pin.sym} 1100 2230 0 1 {name=l151 lab=UL3}
C {devices/lab_pin.sym} 1100 2200 0 1 {name=l152 lab=VDD}
T {UL3: pull-up, 2 fins} 1060 2245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 2400 0 0 {name=MN_UL5_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l153 lab=UL5}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l154 lab=F8}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l156 lab=VSS}
T {UL5: AOI21: m >= 5 is F8 + t4 u1; 2 fins} -20 2445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 2400 0 0 {name=MN_UL5_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 2370 0 1 {name=l157 lab=UL5}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l158 lab=t4}
C {devices/lab_pin.sym} 380 2430 0 1 {name=l159 lab=ul5_n}
C {devices/lab_pin.sym} 380 2400 0 1 {name=l160 lab=VSS}
T {UL5: pull-down, 2 fins} 340 2445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 2400 0 0 {name=MN_UL5_3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l161 lab=ul5_n}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l162 lab=u1}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l164 lab=VSS}
T {UL5: pull-down, 2 fins} 700 2445 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 2400 0 0 {name=MP_UL5_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 2370 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l166 lab=F8}
C {devices/lab_pin.sym} 1100 2430 0 1 {name=l167 lab=ul5_p}
C {devices/lab_pin.sym} 1100 2400 0 1 {name=l168 lab=VDD}
T {UL5: pull-up, the dual network, 2 fins} 1060 2445 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 2600 0 0 {name=MP_UL5_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l169 lab=ul5_p}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l170 lab=t4}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l171 lab=UL5}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l172 lab=VDD}
T {UL5: pull-up, 2 fins} -20 2645 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 2600 0 0 {name=MP_UL5_3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 2570 0 1 {name=l173 lab=ul5_p}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l174 lab=u1}
C {devices/lab_pin.sym} 380 2630 0 1 {name=l175 lab=UL5}
C {devices/lab_pin.sym} 380 2600 0 1 {name=l176 lab=VDD}
T {UL5: pull-up, 2 fins} 340 2645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 2800 0 0 {name=MN_UL6_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l177 lab=UL6}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l178 lab=F8}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l180 lab=VSS}
T {UL6: AOI21: m >= 6 is F8 + t4 F6; 2 fins} -20 2845 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 2800 0 0 {name=MN_UL6_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 2770 0 1 {name=l181 lab=UL6}
C {devices/lab_pin.sym} 340 2800 0 0 {name=l182 lab=t4}
C {devices/lab_pin.sym} 380 2830 0 1 {name=l183 lab=ul6_n}
C {devices/lab_pin.sym} 380 2800 0 1 {name=l184 lab=VSS}
T {UL6: pull-down, 2 fins} 340 2845 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 2800 0 0 {name=MN_UL6_3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 2770 0 1 {name=l185 lab=ul6_n}
C {devices/lab_pin.sym} 700 2800 0 0 {name=l186 lab=F6}
C {devices/lab_pin.sym} 740 2830 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 740 2800 0 1 {name=l188 lab=VSS}
T {UL6: pull-down, 2 fins} 700 2845 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 2800 0 0 {name=MP_UL6_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 2770 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1060 2800 0 0 {name=l190 lab=F8}
C {devices/lab_pin.sym} 1100 2830 0 1 {name=l191 lab=ul6_p}
C {devices/lab_pin.sym} 1100 2800 0 1 {name=l192 lab=VDD}
T {UL6: pull-up, the dual network, 2 fins} 1060 2845 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 3000 0 0 {name=MP_UL6_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l193 lab=ul6_p}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l194 lab=t4}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l195 lab=UL6}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l196 lab=VDD}
T {UL6: pull-up, 2 fins} -20 3045 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 3000 0 0 {name=MP_UL6_3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 2970 0 1 {name=l197 lab=ul6_p}
C {devices/lab_pin.sym} 340 3000 0 0 {name=l198 lab=F6}
C {devices/lab_pin.sym} 380 3030 0 1 {name=l199 lab=UL6}
C {devices/lab_pin.sym} 380 3000 0 1 {name=l200 lab=VDD}
T {UL6: pull-up, 2 fins} 340 3045 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 3200 0 0 {name=MN_UL7_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l201 lab=UL7}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l202 lab=F8}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l204 lab=VSS}
T {UL7: AOI21: m >= 7 is F8 + t4 u3; 2 fins} -20 3245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 3200 0 0 {name=MN_UL7_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 3170 0 1 {name=l205 lab=UL7}
C {devices/lab_pin.sym} 340 3200 0 0 {name=l206 lab=t4}
C {devices/lab_pin.sym} 380 3230 0 1 {name=l207 lab=ul7_n}
C {devices/lab_pin.sym} 380 3200 0 1 {name=l208 lab=VSS}
T {UL7: pull-down, 2 fins} 340 3245 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 3200 0 0 {name=MN_UL7_3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 3170 0 1 {name=l209 lab=ul7_n}
C {devices/lab_pin.sym} 700 3200 0 0 {name=l210 lab=u3}
C {devices/lab_pin.sym} 740 3230 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 740 3200 0 1 {name=l212 lab=VSS}
T {UL7: pull-down, 2 fins} 700 3245 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 3200 0 0 {name=MP_UL7_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 3170 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1060 3200 0 0 {name=l214 lab=F8}
C {devices/lab_pin.sym} 1100 3230 0 1 {name=l215 lab=ul7_p}
C {devices/lab_pin.sym} 1100 3200 0 1 {name=l216 lab=VDD}
T {UL7: pull-up, the dual network, 2 fins} 1060 3245 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 3400 0 0 {name=MP_UL7_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l217 lab=ul7_p}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l218 lab=t4}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l219 lab=UL7}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l220 lab=VDD}
T {UL7: pull-up, 2 fins} -20 3445 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 3400 0 0 {name=MP_UL7_3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 3370 0 1 {name=l221 lab=ul7_p}
C {devices/lab_pin.sym} 340 3400 0 0 {name=l222 lab=u3}
C {devices/lab_pin.sym} 380 3430 0 1 {name=l223 lab=UL7}
C {devices/lab_pin.sym} 380 3400 0 1 {name=l224 lab=VDD}
T {UL7: pull-up, 2 fins} 340 3445 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 3600 0 0 {name=MN_UL9_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l225 lab=UL9}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l226 lab=t12}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l228 lab=VSS}
T {UL9: AOI21: m >= 9 is t12 + F8 u1; 2 fins} -20 3645 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 3600 0 0 {name=MN_UL9_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 3570 0 1 {name=l229 lab=UL9}
C {devices/lab_pin.sym} 340 3600 0 0 {name=l230 lab=F8}
C {devices/lab_pin.sym} 380 3630 0 1 {name=l231 lab=ul9_n}
C {devices/lab_pin.sym} 380 3600 0 1 {name=l232 lab=VSS}
T {UL9: pull-down, 2 fins} 340 3645 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 3600 0 0 {name=MN_UL9_3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 3570 0 1 {name=l233 lab=ul9_n}
C {devices/lab_pin.sym} 700 3600 0 0 {name=l234 lab=u1}
C {devices/lab_pin.sym} 740 3630 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 740 3600 0 1 {name=l236 lab=VSS}
T {UL9: pull-down, 2 fins} 700 3645 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 3600 0 0 {name=MP_UL9_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 3570 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 1060 3600 0 0 {name=l238 lab=t12}
C {devices/lab_pin.sym} 1100 3630 0 1 {name=l239 lab=ul9_p}
C {devices/lab_pin.sym} 1100 3600 0 1 {name=l240 lab=VDD}
T {UL9: pull-up, the dual network, 2 fins} 1060 3645 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 3800 0 0 {name=MP_UL9_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l241 lab=ul9_p}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l242 lab=F8}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l243 lab=UL9}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l244 lab=VDD}
T {UL9: pull-up, 2 fins} -20 3845 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 3800 0 0 {name=MP_UL9_3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 3770 0 1 {name=l245 lab=ul9_p}
C {devices/lab_pin.sym} 340 3800 0 0 {name=l246 lab=u1}
C {devices/lab_pin.sym} 380 3830 0 1 {name=l247 lab=UL9}
C {devices/lab_pin.sym} 380 3800 0 1 {name=l248 lab=VDD}
T {UL9: pull-up, 2 fins} 340 3845 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 4000 0 0 {name=MN_UL10_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l249 lab=UL10}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l250 lab=t12}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l252 lab=VSS}
T {UL10: AOI21: m >= 10 is t12 + F8 F6; 2 fins} -20 4045 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 4000 0 0 {name=MN_UL10_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 3970 0 1 {name=l253 lab=UL10}
C {devices/lab_pin.sym} 340 4000 0 0 {name=l254 lab=F8}
C {devices/lab_pin.sym} 380 4030 0 1 {name=l255 lab=ul10_n}
C {devices/lab_pin.sym} 380 4000 0 1 {name=l256 lab=VSS}
T {UL10: pull-down, 2 fins} 340 4045 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 4000 0 0 {name=MN_UL10_3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 3970 0 1 {name=l257 lab=ul10_n}
C {devices/lab_pin.sym} 700 4000 0 0 {name=l258 lab=F6}
C {devices/lab_pin.sym} 740 4030 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 740 4000 0 1 {name=l260 lab=VSS}
T {UL10: pull-down, 2 fins} 700 4045 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 4000 0 0 {name=MP_UL10_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 3970 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1060 4000 0 0 {name=l262 lab=t12}
C {devices/lab_pin.sym} 1100 4030 0 1 {name=l263 lab=ul10_p}
C {devices/lab_pin.sym} 1100 4000 0 1 {name=l264 lab=VDD}
T {UL10: pull-up, the dual network, 2 fins} 1060 4045 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 4200 0 0 {name=MP_UL10_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l265 lab=ul10_p}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l266 lab=F8}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l267 lab=UL10}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l268 lab=VDD}
T {UL10: pull-up, 2 fins} -20 4245 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 4200 0 0 {name=MP_UL10_3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 4170 0 1 {name=l269 lab=ul10_p}
C {devices/lab_pin.sym} 340 4200 0 0 {name=l270 lab=F6}
C {devices/lab_pin.sym} 380 4230 0 1 {name=l271 lab=UL10}
C {devices/lab_pin.sym} 380 4200 0 1 {name=l272 lab=VDD}
T {UL10: pull-up, 2 fins} 340 4245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 4400 0 0 {name=MN_UL11_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l273 lab=UL11}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l274 lab=t12}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l276 lab=VSS}
T {UL11: AOI21: m >= 11 is t12 + F8 u3; 2 fins} -20 4445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 4400 0 0 {name=MN_UL11_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 4370 0 1 {name=l277 lab=UL11}
C {devices/lab_pin.sym} 340 4400 0 0 {name=l278 lab=F8}
C {devices/lab_pin.sym} 380 4430 0 1 {name=l279 lab=ul11_n}
C {devices/lab_pin.sym} 380 4400 0 1 {name=l280 lab=VSS}
T {UL11: pull-down, 2 fins} 340 4445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 4400 0 0 {name=MN_UL11_3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 4370 0 1 {name=l281 lab=ul11_n}
C {devices/lab_pin.sym} 700 4400 0 0 {name=l282 lab=u3}
C {devices/lab_pin.sym} 740 4430 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 740 4400 0 1 {name=l284 lab=VSS}
T {UL11: pull-down, 2 fins} 700 4445 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 4400 0 0 {name=MP_UL11_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 4370 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 1060 4400 0 0 {name=l286 lab=t12}
C {devices/lab_pin.sym} 1100 4430 0 1 {name=l287 lab=ul11_p}
C {devices/lab_pin.sym} 1100 4400 0 1 {name=l288 lab=VDD}
T {UL11: pull-up, the dual network, 2 fins} 1060 4445 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 4600 0 0 {name=MP_UL11_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4570 0 1 {name=l289 lab=ul11_p}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l290 lab=F8}
C {devices/lab_pin.sym} 20 4630 0 1 {name=l291 lab=UL11}
C {devices/lab_pin.sym} 20 4600 0 1 {name=l292 lab=VDD}
T {UL11: pull-up, 2 fins} -20 4645 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 4600 0 0 {name=MP_UL11_3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 4570 0 1 {name=l293 lab=ul11_p}
C {devices/lab_pin.sym} 340 4600 0 0 {name=l294 lab=u3}
C {devices/lab_pin.sym} 380 4630 0 1 {name=l295 lab=UL11}
C {devices/lab_pin.sym} 380 4600 0 1 {name=l296 lab=VDD}
T {UL11: pull-up, 2 fins} 340 4645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 4800 0 0 {name=MN_UL13_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l297 lab=UL13}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l298 lab=t12}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l299 lab=ul13_n}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l300 lab=VSS}
T {UL13: NAND2: m >= 13 is t12 u1; 2 fins} -20 4845 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 4800 0 0 {name=MN_UL13_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 4770 0 1 {name=l301 lab=ul13_n}
C {devices/lab_pin.sym} 340 4800 0 0 {name=l302 lab=u1}
C {devices/lab_pin.sym} 380 4830 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 380 4800 0 1 {name=l304 lab=VSS}
T {UL13: pull-down, 2 fins} 340 4845 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 4800 0 0 {name=MP_UL13_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 4770 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 700 4800 0 0 {name=l306 lab=t12}
C {devices/lab_pin.sym} 740 4830 0 1 {name=l307 lab=UL13}
C {devices/lab_pin.sym} 740 4800 0 1 {name=l308 lab=VDD}
T {UL13: pull-up, the dual network, 2 fins} 700 4845 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 4800 0 0 {name=MP_UL13_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 4770 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 1060 4800 0 0 {name=l310 lab=u1}
C {devices/lab_pin.sym} 1100 4830 0 1 {name=l311 lab=UL13}
C {devices/lab_pin.sym} 1100 4800 0 1 {name=l312 lab=VDD}
T {UL13: pull-up, 2 fins} 1060 4845 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 5000 0 0 {name=MN_UL14_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4970 0 1 {name=l313 lab=UL14}
C {devices/lab_pin.sym} -20 5000 0 0 {name=l314 lab=t12}
C {devices/lab_pin.sym} 20 5030 0 1 {name=l315 lab=ul14_n}
C {devices/lab_pin.sym} 20 5000 0 1 {name=l316 lab=VSS}
T {UL14: NAND2: m >= 14 is t12 F6; 2 fins} -20 5045 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 5000 0 0 {name=MN_UL14_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 4970 0 1 {name=l317 lab=ul14_n}
C {devices/lab_pin.sym} 340 5000 0 0 {name=l318 lab=F6}
C {devices/lab_pin.sym} 380 5030 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 380 5000 0 1 {name=l320 lab=VSS}
T {UL14: pull-down, 2 fins} 340 5045 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 5000 0 0 {name=MP_UL14_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 4970 0 1 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 700 5000 0 0 {name=l322 lab=t12}
C {devices/lab_pin.sym} 740 5030 0 1 {name=l323 lab=UL14}
C {devices/lab_pin.sym} 740 5000 0 1 {name=l324 lab=VDD}
T {UL14: pull-up, the dual network, 2 fins} 700 5045 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 5000 0 0 {name=MP_UL14_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 4970 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 1060 5000 0 0 {name=l326 lab=F6}
C {devices/lab_pin.sym} 1100 5030 0 1 {name=l327 lab=UL14}
C {devices/lab_pin.sym} 1100 5000 0 1 {name=l328 lab=VDD}
T {UL14: pull-up, 2 fins} 1060 5045 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 5200 0 0 {name=MN_UL15_1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 5170 0 1 {name=l329 lab=UL15}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l330 lab=t12}
C {devices/lab_pin.sym} 20 5230 0 1 {name=l331 lab=ul15_n}
C {devices/lab_pin.sym} 20 5200 0 1 {name=l332 lab=VSS}
T {UL15: NAND2: m >= 15 is t12 u3; 2 fins} -20 5245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 5200 0 0 {name=MN_UL15_2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 5170 0 1 {name=l333 lab=ul15_n}
C {devices/lab_pin.sym} 340 5200 0 0 {name=l334 lab=u3}
C {devices/lab_pin.sym} 380 5230 0 1 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 380 5200 0 1 {name=l336 lab=VSS}
T {UL15: pull-down, 2 fins} 340 5245 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 5200 0 0 {name=MP_UL15_1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 5170 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 700 5200 0 0 {name=l338 lab=t12}
C {devices/lab_pin.sym} 740 5230 0 1 {name=l339 lab=UL15}
C {devices/lab_pin.sym} 740 5200 0 1 {name=l340 lab=VDD}
T {UL15: pull-up, the dual network, 2 fins} 700 5245 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 5200 0 0 {name=MP_UL15_2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 5170 0 1 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 1060 5200 0 0 {name=l342 lab=u3}
C {devices/lab_pin.sym} 1100 5230 0 1 {name=l343 lab=UL15}
C {devices/lab_pin.sym} 1100 5200 0 1 {name=l344 lab=VDD}
T {UL15: pull-up, 2 fins} 1060 5245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 5400 0 0 {name=MN_BL0 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 5370 0 1 {name=l345 lab=BL0}
C {devices/lab_pin.sym} -20 5400 0 0 {name=l346 lab=F0}
C {devices/lab_pin.sym} 20 5430 0 1 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 20 5400 0 1 {name=l348 lab=VSS}
T {BL0 = not F0: the load line of binary bit 0, high (its loads in) while the bit is 0} -20 5445 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 5400 0 0 {name=MP_BL0 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 5370 0 1 {name=l349 lab=BL0}
C {devices/lab_pin.sym} 340 5400 0 0 {name=l350 lab=F0}
C {devices/lab_pin.sym} 380 5430 0 1 {name=l351 lab=VDD}
C {devices/lab_pin.sym} 380 5400 0 1 {name=l352 lab=VDD}
T {BL0: pull-up} 340 5445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 5400 0 0 {name=MN_BL1 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 5370 0 1 {name=l353 lab=BL1}
C {devices/lab_pin.sym} 700 5400 0 0 {name=l354 lab=F1}
C {devices/lab_pin.sym} 740 5430 0 1 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 740 5400 0 1 {name=l356 lab=VSS}
T {BL1 = not F1: the load line of binary bit 1, high (its loads in) while the bit is 0} 700 5445 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 5400 0 0 {name=MP_BL1 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 5370 0 1 {name=l357 lab=BL1}
C {devices/lab_pin.sym} 1060 5400 0 0 {name=l358 lab=F1}
C {devices/lab_pin.sym} 1100 5430 0 1 {name=l359 lab=VDD}
C {devices/lab_pin.sym} 1100 5400 0 1 {name=l360 lab=VDD}
T {BL1: pull-up} 1060 5445 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 5600 0 0 {name=MN_BL2 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 5570 0 1 {name=l361 lab=BL2}
C {devices/lab_pin.sym} -20 5600 0 0 {name=l362 lab=F2}
C {devices/lab_pin.sym} 20 5630 0 1 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 20 5600 0 1 {name=l364 lab=VSS}
T {BL2 = not F2: the load line of binary bit 2, high (its loads in) while the bit is 0} -20 5645 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 5600 0 0 {name=MP_BL2 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 5570 0 1 {name=l365 lab=BL2}
C {devices/lab_pin.sym} 340 5600 0 0 {name=l366 lab=F2}
C {devices/lab_pin.sym} 380 5630 0 1 {name=l367 lab=VDD}
C {devices/lab_pin.sym} 380 5600 0 1 {name=l368 lab=VDD}
T {BL2: pull-up} 340 5645 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 5600 0 0 {name=MN_BL3 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 5570 0 1 {name=l369 lab=BL3}
C {devices/lab_pin.sym} 700 5600 0 0 {name=l370 lab=F3}
C {devices/lab_pin.sym} 740 5630 0 1 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 740 5600 0 1 {name=l372 lab=VSS}
T {BL3 = not F3: the load line of binary bit 3, high (its loads in) while the bit is 0} 700 5645 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 5600 0 0 {name=MP_BL3 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 5570 0 1 {name=l373 lab=BL3}
C {devices/lab_pin.sym} 1060 5600 0 0 {name=l374 lab=F3}
C {devices/lab_pin.sym} 1100 5630 0 1 {name=l375 lab=VDD}
C {devices/lab_pin.sym} 1100 5600 0 1 {name=l376 lab=VDD}
T {BL3: pull-up} 1060 5645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 5800 0 0 {name=MN_BL4 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 5770 0 1 {name=l377 lab=BL4}
C {devices/lab_pin.sym} -20 5800 0 0 {name=l378 lab=F4}
C {devices/lab_pin.sym} 20 5830 0 1 {name=l379 lab=VSS}
C {devices/lab_pin.sym} 20 5800 0 1 {name=l380 lab=VSS}
T {BL4 = not F4: the load line of binary bit 4, high (its loads in) while the bit is 0} -20 5845 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 5800 0 0 {name=MP_BL4 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 5770 0 1 {name=l381 lab=BL4}
C {devices/lab_pin.sym} 340 5800 0 0 {name=l382 lab=F4}
C {devices/lab_pin.sym} 380 5830 0 1 {name=l383 lab=VDD}
C {devices/lab_pin.sym} 380 5800 0 1 {name=l384 lab=VDD}
T {BL4: pull-up} 340 5845 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 6000 0 0 {name=C_t4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 5970 0 0 {name=l385 lab=t4}
C {devices/lab_pin.sym} 0 6030 0 0 {name=l386 lab=VSS}
T {wire load of a local net} 10 6035 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 6000 0 0 {name=C_t12 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 5970 0 0 {name=l387 lab=t12}
C {devices/lab_pin.sym} 360 6030 0 0 {name=l388 lab=VSS}
T {wire load} 370 6035 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 6000 0 0 {name=C_u1n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 5970 0 0 {name=l389 lab=u1n}
C {devices/lab_pin.sym} 720 6030 0 0 {name=l390 lab=VSS}
T {wire load} 730 6035 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 6000 0 0 {name=C_u1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 5970 0 0 {name=l391 lab=u1}
C {devices/lab_pin.sym} 1080 6030 0 0 {name=l392 lab=VSS}
T {wire load} 1090 6035 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 6200 0 0 {name=C_u3n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 6170 0 0 {name=l393 lab=u3n}
C {devices/lab_pin.sym} 0 6230 0 0 {name=l394 lab=VSS}
T {wire load} 10 6235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 6200 0 0 {name=C_u3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 6170 0 0 {name=l395 lab=u3}
C {devices/lab_pin.sym} 360 6230 0 0 {name=l396 lab=VSS}
T {wire load} 370 6235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 6200 0 0 {name=C_ul4_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 6170 0 0 {name=l397 lab=ul4_p}
C {devices/lab_pin.sym} 720 6230 0 0 {name=l398 lab=VSS}
T {wire load} 730 6235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 6200 0 0 {name=C_ul12_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 6170 0 0 {name=l399 lab=ul12_n}
C {devices/lab_pin.sym} 1080 6230 0 0 {name=l400 lab=VSS}
T {wire load} 1090 6235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 6400 0 0 {name=C_u1n_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 6370 0 0 {name=l401 lab=u1n_p}
C {devices/lab_pin.sym} 0 6430 0 0 {name=l402 lab=VSS}
T {wire load} 10 6435 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 6400 0 0 {name=C_u3n_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 6370 0 0 {name=l403 lab=u3n_n}
C {devices/lab_pin.sym} 360 6430 0 0 {name=l404 lab=VSS}
T {wire load} 370 6435 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 6400 0 0 {name=C_ul1_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 6370 0 0 {name=l405 lab=ul1_p}
C {devices/lab_pin.sym} 720 6430 0 0 {name=l406 lab=VSS}
T {wire load} 730 6435 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 6400 0 0 {name=C_ul2_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 6370 0 0 {name=l407 lab=ul2_p}
C {devices/lab_pin.sym} 1080 6430 0 0 {name=l408 lab=VSS}
T {wire load} 1090 6435 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 6600 0 0 {name=C_ul3_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 6570 0 0 {name=l409 lab=ul3_p}
C {devices/lab_pin.sym} 0 6630 0 0 {name=l410 lab=VSS}
T {wire load} 10 6635 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 6600 0 0 {name=C_ul5_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 6570 0 0 {name=l411 lab=ul5_n}
C {devices/lab_pin.sym} 360 6630 0 0 {name=l412 lab=VSS}
T {wire load} 370 6635 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 6600 0 0 {name=C_ul5_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 6570 0 0 {name=l413 lab=ul5_p}
C {devices/lab_pin.sym} 720 6630 0 0 {name=l414 lab=VSS}
T {wire load} 730 6635 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 6600 0 0 {name=C_ul6_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 6570 0 0 {name=l415 lab=ul6_n}
C {devices/lab_pin.sym} 1080 6630 0 0 {name=l416 lab=VSS}
T {wire load} 1090 6635 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 6800 0 0 {name=C_ul6_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 6770 0 0 {name=l417 lab=ul6_p}
C {devices/lab_pin.sym} 0 6830 0 0 {name=l418 lab=VSS}
T {wire load} 10 6835 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 6800 0 0 {name=C_ul7_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 6770 0 0 {name=l419 lab=ul7_n}
C {devices/lab_pin.sym} 360 6830 0 0 {name=l420 lab=VSS}
T {wire load} 370 6835 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 6800 0 0 {name=C_ul7_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 6770 0 0 {name=l421 lab=ul7_p}
C {devices/lab_pin.sym} 720 6830 0 0 {name=l422 lab=VSS}
T {wire load} 730 6835 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 6800 0 0 {name=C_ul9_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 6770 0 0 {name=l423 lab=ul9_n}
C {devices/lab_pin.sym} 1080 6830 0 0 {name=l424 lab=VSS}
T {wire load} 1090 6835 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 7000 0 0 {name=C_ul9_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 6970 0 0 {name=l425 lab=ul9_p}
C {devices/lab_pin.sym} 0 7030 0 0 {name=l426 lab=VSS}
T {wire load} 10 7035 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 7000 0 0 {name=C_ul10_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 6970 0 0 {name=l427 lab=ul10_n}
C {devices/lab_pin.sym} 360 7030 0 0 {name=l428 lab=VSS}
T {wire load} 370 7035 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 7000 0 0 {name=C_ul10_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 6970 0 0 {name=l429 lab=ul10_p}
C {devices/lab_pin.sym} 720 7030 0 0 {name=l430 lab=VSS}
T {wire load} 730 7035 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 7000 0 0 {name=C_ul11_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 6970 0 0 {name=l431 lab=ul11_n}
C {devices/lab_pin.sym} 1080 7030 0 0 {name=l432 lab=VSS}
T {wire load} 1090 7035 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 7200 0 0 {name=C_ul11_p value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 7170 0 0 {name=l433 lab=ul11_p}
C {devices/lab_pin.sym} 0 7230 0 0 {name=l434 lab=VSS}
T {wire load} 10 7235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 7200 0 0 {name=C_ul13_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 7170 0 0 {name=l435 lab=ul13_n}
C {devices/lab_pin.sym} 360 7230 0 0 {name=l436 lab=VSS}
T {wire load} 370 7235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 7200 0 0 {name=C_ul14_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 7170 0 0 {name=l437 lab=ul14_n}
C {devices/lab_pin.sym} 720 7230 0 0 {name=l438 lab=VSS}
T {wire load} 730 7235 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 7200 0 0 {name=C_ul15_n value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 7170 0 0 {name=l439 lab=ul15_n}
C {devices/lab_pin.sym} 1080 7230 0 0 {name=l440 lab=VSS}
T {wire load} 1090 7235 0 0 0 0.12 0.12 {}
T {dco_fdec: the fine code decoder of the DCO (design review R22). Static CMOS, two levels of gates with at most two devices in series.} -400 7600 0 0 0 0.2 0.2 {}
T {Upper four bits F8..F5 (m = 0..15) to 15 thermometer lines: ULj is high (unit j in, its loads present) while m < j, so the frequency} -400 7630 0 0 0 0.2 0.2 {}
T {rises with the code. First level: h = F8F7 and l = F6F5 each as three thermometer lines (t4, F8, t12; u1, F6, u3); second level:} -400 7660 0 0 0 0.2 0.2 {}
T {m >= 4i + j exactly when h >= i + 1, or h >= i and l >= j: one NOR2, AOI21 or NAND2 a line. Lower five bits: BLk = not Fk.} -400 7690 0 0 0 0.2 0.2 {}
T {No state and no clock: the lines are static between code changes.} -400 7720 0 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p_VBP lab=VBP}
C {devices/iopin.sym} -400 40 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_rvt l=40n nfin=60}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nb1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {beta-multiplier diode: 60 fins at 1 uA a fin, near threshold, so the current is dVgs/R (PTAT), set by R1 and not by VDD} -20 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 0 0 0 {name=M2 model=nmos_rvt l=40n nfin=480}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=pb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=nb1}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=nr}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {8 x M1: dVgs = n VT ln 8, about 70 mV across R1} 340 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 0 0 0 {name=M3 model=pmos_rvt l=40n nfin=40}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=dm}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {core composite diode top (self-cascode, as the header)} 700 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 0 0 0 {name=M4 model=pmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=pb}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=dm}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
T {core composite diode bottom} 1060 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 200 0 0 {name=M5 model=pmos_rvt l=40n nfin=40}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=em}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {core mirror top: feeds M1 the same 60 uA} -20 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 200 0 0 {name=M6 model=pmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=nb1}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=em}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=VDD}
T {core mirror bottom} 340 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 200 0 0 {name=M7 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 lab=ns}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l28 lab=VDD}
T {start-up pull-up: one long fin, always on (a few uA), lifts ns while M1 carries no current} 700 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 200 0 0 {name=M8 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 lab=ns}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 lab=nb1}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l32 lab=VSS}
T {start-up sense: 16 lvt fins outpull M7 once M1 conducts, ns near 20 mV at every corner (rvt failed cold at ff)} 1060 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 400 0 0 {name=M9 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=pb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=ns}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {start-up pull on the core's PMOS gate while ns is high; off in operation} -20 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 400 0 0 {name=M10 model=nmos_rvt l=40n nfin=47}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=m10}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=nb1}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
T {PTAT share of the output branch, bottom of a self-cascode with M13: 47 fins (0.78 x M1), 33 uA at tt, 25 C, the PTAT part of the flat law (+20 % header current from -40 to 125 C, measured with the ring fed from an ideal current: the note "DCO: the ring at a fixed current over temperature"); VBP is a plain diode outside the multiplier's loop, so it settles in about a nanosecond} 340 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 400 0 0 {name=M13 model=nmos_rvt l=40n nfin=188}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 lab=VBP}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 lab=nb1}
C {devices/lab_pin.sym} 740 430 0 1 {name=l43 lab=m10}
C {devices/lab_pin.sym} 740 400 0 1 {name=l44 lab=VSS}
T {PTAT share top, 4 x M10 on the same gate: holds M10's drain so the branch current does not follow VBP (which follows VDD); Kvdd 1.66 to 0.76 GHz/V at ss} 700 445 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 400 0 0 {name=M11 model=pmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l45 lab=om}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l48 lab=VDD}
T {output composite diode top: a 1/29 replica of the header top (4 x 1150 fins): VBP = VDD - Vsg follows VDD} 1060 445 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 600 0 0 {name=M12 model=pmos_rvt l=40n nfin=640}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=VBP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=om}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {output composite diode bottom, replica of the header bottom} -20 645 0 0 0 0.12 0.12 {}
C {devices/res.sym} 0 900 0 0 {name=R1 value="\{1.15k*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 0 870 0 0 {name=l53 lab=nr}
C {devices/lab_pin.sym} 0 930 0 0 {name=l54 lab=VSS}
T {1.15 kOhm: 70 mV / 60 uA; the current scales as 1/R (R spread 15 %)} 10 935 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 900 0 0 {name=Ct value="\{10p*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 180 870 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 180 930 0 0 {name=l56 lab=VBP}
T {10 pF from VDD to VBP: VBP follows 4.87 of a 5 mV, 100 MHz supply ripple at tt, so the header Vsg holds: 4.70 ps of added TIE in the short supply bench (2 pF: 4.74 mV and 11.1 ps with the PTAT bias, 10.2 ps at ff with this one). It slows the bias's start to about 30 ns after a supply ramp at ss -40 C} 190 935 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 900 0 0 {name=C_nb1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 870 0 0 {name=l57 lab=nb1}
C {devices/lab_pin.sym} 360 930 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 540 900 0 0 {name=C_nr value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 870 0 0 {name=l59 lab=nr}
C {devices/lab_pin.sym} 540 930 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 720 900 0 0 {name=C_pb value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 870 0 0 {name=l61 lab=pb}
C {devices/lab_pin.sym} 720 930 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 900 900 0 0 {name=C_dm value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 870 0 0 {name=l63 lab=dm}
C {devices/lab_pin.sym} 900 930 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 1080 900 0 0 {name=C_em value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l65 lab=em}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 1260 900 0 0 {name=C_ns value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l67 lab=ns}
C {devices/lab_pin.sym} 1260 930 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 0 1060 0 0 {name=C_om value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l69 lab=om}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 180 1060 0 0 {name=C_m10 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l71 lab=m10}
C {devices/lab_pin.sym} 180 1090 0 0 {name=l72 lab=VSS}
C {pfet.sym} 0 1400 0 0 {name=M14 model=pmos_rvt l=40n nfin=40}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l_M14d lab=pam}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l_M14g lab=pb}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l_M14s lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l_M14b lab=VDD}
T {Vgs/R share: a copy of the core current (as M5), top of a self-cascode with M15, so that it does not follow VDD} -20 1445 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 1400 0 0 {name=M15 model=pmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l_M15d lab=nd}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l_M15g lab=pb}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l_M15s lab=pam}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l_M15b lab=VDD}
T {copy bottom (as M6): the core current into nd, where Md (M16) and R2 share it} 340 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1400 0 0 {name=M16 model=nmos_rvt l=40n nfin=30}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l_M16d lab=nd}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l_M16g lab=nd}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l_M16s lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l_M16b lab=VSS}
T {Md: diode at nd, 30 fins (half of M1), 18 uA at tt, 25 C: nd = its Vgs, 0.32 to 0.34 V at every corner and temperature} 700 1445 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 1400 0 0 {name=M17 model=pmos_rvt l=40n nfin=40}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l_M17d lab=pbm}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l_M17g lab=pb}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l_M17s lab=VDD}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l_M17b lab=VDD}
T {second copy of the core current (as M14), into nx} 1060 1445 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 1600 0 0 {name=M18 model=pmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l_M18d lab=nx}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l_M18g lab=pb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l_M18s lab=pbm}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l_M18b lab=VDD}
T {second copy bottom (as M15)} -20 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1600 0 0 {name=M19 model=nmos_rvt l=40n nfin=30}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l_M19d lab=nx}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l_M19g lab=nd}
C {devices/lab_pin.sym} 380 1630 0 1 {name=l_M19s lab=VSS}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l_M19b lab=VSS}
T {Mo: copy of Md (same size, gate nd) takes Md's current out of nx, so nx's diode carries the core current less Md's: Vgs(Md)/R2, with no loop of its own (no second operating point to leave)} 340 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1600 0 0 {name=M20 model=nmos_rvt l=40n nfin=40}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l_M20d lab=nx}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l_M20g lab=nx}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l_M20s lab=VSS}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l_M20b lab=VSS}
T {Mx: diode of the Vgs/R2 share, 41 uA at tt, 25 C (1 uA a fin, M1's density)} 700 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1600 0 0 {name=M21 model=nmos_rvt l=40n nfin=202}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l_M21d lab=mc}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l_M21g lab=nx}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l_M21s lab=VSS}
C {devices/lab_pin.sym} 1100 1600 0 1 {name=l_M21b lab=VSS}
T {Vgs/R share of the output branch, bottom of a self-cascode with M22: 202 fins (5 x Mx), 149 uA at tt, 25 C; with M10 the header current rises 20 % from -40 to 125 C (was 75 %)} 1060 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1800 0 0 {name=M22 model=nmos_rvt l=40n nfin=808}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l_M22d lab=VBP}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l_M22g lab=nx}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l_M22s lab=mc}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l_M22b lab=VSS}
T {Vgs/R share top, 4 x M21 on the same gate (as M13 over M10): holds M21's drain while VBP follows VDD} -20 1845 0 0 0 0.12 0.12 {}
C {devices/res.sym} 360 1800 0 0 {name=R2 value="\{8k*rscale\}" m=1 device="resistor"}
C {devices/lab_pin.sym} 360 1770 0 0 {name=l_R2a lab=nd}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l_R2b lab=VSS}
T {8 kOhm: Vgs(Md)/R2, 41 uA of the 59 uA copy at tt, 25 C (the rest in Md); R spread 15 % as R1} 370 1835 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 540 1800 0 0 {name=C_pam value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l_cpama lab=pam}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l_cpamb lab=VSS}
C {devices/capa.sym} 720 1800 0 0 {name=C_nd value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l_cnda lab=nd}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l_cndb lab=VSS}
C {devices/capa.sym} 900 1800 0 0 {name=C_pbm value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l_cpbma lab=pbm}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l_cpbmb lab=VSS}
C {devices/capa.sym} 1080 1800 0 0 {name=C_nx value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 1770 0 0 {name=l_cnxa lab=nx}
C {devices/lab_pin.sym} 1080 1830 0 0 {name=l_cnxb lab=VSS}
C {devices/capa.sym} 1260 1800 0 0 {name=C_mc value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 1770 0 0 {name=l_cmca lab=mc}
C {devices/lab_pin.sym} 1260 1830 0 0 {name=l_cmcb lab=VSS}
T {dco_bias: a current flat over temperature for the DCO header: a PTAT share from the beta multiplier (M1 to M9, R1) and a Vgs/R share (M14 to M20, R2),} -400 2280 0 0 0 0.2 0.2 {}
T {summed by two self-cascode sinks (M10/M13, M21/M22) into a composite PMOS diode that gives VBP. The Vgs/R share is the core current less Md's copy, open loop:} -400 2310 0 0 0 0.2 0.2 {}
T {the multiplier's start-up (M7 to M9) is the only one. The header mirrors the VBP diode 29:1: about 5.2 mA at tt, 25 C.} -400 2340 0 0 0 0.2 0.2 {}
T {The diode sits outside the multiplier's positive loop, so the ring's kick on VBP through the header's gate-drain capacitance settles fast.} -400 2370 0 0 0 0.2 0.2 {}

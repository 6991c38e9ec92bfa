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
C {nfet.sym} 360 400 0 0 {name=M10 model=nmos_rvt l=40n nfin=260}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=m10}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=nb1}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
T {output branch, bottom of a self-cascode with M13 (about 4 x M1, 220 uA): VBP is a plain diode outside the multiplier's loop, so it settles in about a nanosecond} 340 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 400 0 0 {name=M13 model=nmos_rvt l=40n nfin=1040}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 lab=VBP}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 lab=nb1}
C {devices/lab_pin.sym} 740 430 0 1 {name=l43 lab=m10}
C {devices/lab_pin.sym} 740 400 0 1 {name=l44 lab=VSS}
T {output branch top, 4 x M10 on the same gate: holds M10's drain so the branch current does not follow VBP (which follows VDD); Kvdd 1.66 to 0.76 GHz/V at ss} 700 445 0 0 0 0.12 0.12 {}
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
C {devices/capa.sym} 180 900 0 0 {name=Ct value="\{2p*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 180 870 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 180 930 0 0 {name=l56 lab=VBP}
T {2 pF from VDD to VBP: VBP follows VDD ripple above the diode's corner, so the header Vsg holds at 100 MHz} 190 935 0 0 0 0.12 0.12 {}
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
T {dco_bias: supply-independent PTAT current (beta multiplier), copied about 4:1 by a self-cascode into a composite PMOS diode that gives VBP.} -400 1280 0 0 0 0.2 0.2 {}
T {The DCO header mirrors that diode 29:1: about 6 mA. The diode sits outside the multiplier's positive loop,} -400 1310 0 0 0 0.2 0.2 {}
T {so the ring's kick on VBP through the header's gate-drain capacitance settles fast.} -400 1340 0 0 0 0.2 0.2 {}

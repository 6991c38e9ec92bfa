v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_OUTP lab=OUTP}
C {devices/ipin.sym} -400 40 0 0 {name=p_OUTN lab=OUTN}
C {devices/opin.sym} -400 80 0 0 {name=p_CKVT lab=CKVT}
C {devices/opin.sym} -400 120 0 0 {name=p_CKVC lab=CKVC}
C {devices/iopin.sym} -400 160 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=xt}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {level shifter input: slvt so the ring's high level (0.41 V or more) pulls xt down hard; 16 fins flip the 3-fin pull-up in time at the ring's top at ff, -40 C (8.9 GHz), where 8 fins lost edges, and keep twice the strength needed against a rail as low as 0.35 V, where 8 stayed latched and 12 was the least that flipped it} -20 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 0 0 0 {name=M2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=xc}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {level shifter input of the other side, as M1: OUTP and OUTN see the same load} 340 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 0 0 0 {name=M3 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=xt}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=xc}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {cross-coupled pull-up: restores xt to VDD once xc falls; 3 fins, weak enough for M2 to flip it} 700 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 0 0 0 {name=M4 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=xc}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=xt}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
T {cross-coupled pull-up, as M3} 1060 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 200 0 0 {name=M5p model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=yt}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=xc}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {as the nfet, 1.25 x} -20 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 200 0 0 {name=M5n model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=yt}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=xc}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=VSS}
T {CKVT predriver on xc (xc falls when OUTN rises): sharpens the level shifter's slow rising edge} 340 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 200 0 0 {name=M6p model=pmos_lvt l=20n nfin=30}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 lab=CKVT}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 lab=yt}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l28 lab=VDD}
T {as the nfet, 1.25 x} 700 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 200 0 0 {name=M6n model=nmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 lab=CKVT}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 lab=yt}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l32 lab=VSS}
T {CKVT driver: about 5 fF of two flop clocks and wire, under 15 ps edges at ss} 1060 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 400 0 0 {name=M7p model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=yc}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=xt}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {as the nfet, 1.25 x} -20 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 400 0 0 {name=M7n model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=yc}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=xt}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
T {CKVC predriver on xt, as M5} 340 445 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 400 0 0 {name=M8p model=pmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 lab=CKVC}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 lab=yc}
C {devices/lab_pin.sym} 740 430 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 740 400 0 1 {name=l44 lab=VDD}
T {as the nfet, 1.25 x} 700 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 400 0 0 {name=M8n model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l45 lab=CKVC}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l46 lab=yc}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l48 lab=VSS}
T {CKVC driver: about 8 fF of counter and reftime flop clocks and wire, under 15 ps edges at ss} 1060 445 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 700 0 0 {name=C_xt value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l49 lab=xt}
C {devices/lab_pin.sym} 0 730 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 180 700 0 0 {name=C_xc value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 670 0 0 {name=l51 lab=xc}
C {devices/lab_pin.sym} 180 730 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 360 700 0 0 {name=C_yt value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 670 0 0 {name=l53 lab=yt}
C {devices/lab_pin.sym} 360 730 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 540 700 0 0 {name=C_yc value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 670 0 0 {name=l55 lab=yc}
C {devices/lab_pin.sym} 540 730 0 0 {name=l56 lab=VSS}
T {ckvbuf: CKV buffer. A cross-coupled level shifter takes the ring's 0 to 0.41..0.46 V pair to full swing (xt falls} -400 920 0 0 0 0.2 0.2 {}
T {when OUTP rises), then two inverters on each side: CKVT in phase with OUTP, CKVC with OUTN. OUTP and OUTN carry equal loads.} -400 950 0 0 0 0.2 0.2 {}

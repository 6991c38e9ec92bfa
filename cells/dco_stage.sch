v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p_INN lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p_KICK lab=KICK}
C {devices/ipin.sym} -400 120 0 0 {name=p_VBP lab=VBP}
C {devices/opin.sym} -400 160 0 0 {name=p_OUTP lab=OUTP}
C {devices/opin.sym} -400 200 0 0 {name=p_OUTN lab=OUTN}
C {devices/iopin.sym} -400 240 0 0 {name=p_VR lab=VR}
C {devices/iopin.sym} -400 280 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_slvt l=40n nfin=220}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=hm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {header top, a quarter of the ring current (about 4.4 mA at tt, 25 C): 220 slvt fins, 6.9 times the bias's replica MA1 (the header mirrors the replica 27.5:1); with the ring at 190/143 fins and the band bank's 50 fF fixed load this current puts band 0 at ss, 125 C 20 percent above 4.5 GHz and band 31 at ff, 125 C 28 percent below 3.0 GHz, room for the spread of the header's current under mismatch (about 10 percent rms, mostly the bias's reference M1 and replica); slvt at |Vgs| near 0.45 V keeps VBP 0.22 V or more above VSS at ss, 125 C, so the bias's amplifier keeps its gain; twice minimum length} -20 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 360 0 0 0 {name=M2 model=pmos_slvt l=40n nfin=440}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=VR}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=hm}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {header bottom on the same gate, 2x the top (as the replica's MA2 over MA1): a self-cascode that holds the top drain; with the top at half the bottom's fins the two devices' threshold draws weigh about alike} 340 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 0 0 0 {name=M3 model=pmos_slvt l=20n nfin=190}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VR}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VR}
T {ring inverter pull-up: slvt so the rail is well above threshold (less corner and rail spread); 190 fins set the rail near 0.44 V at about 4.4 mA (tt, 25 C): about the current density of the ring's first sizing (288 fins at 5.2 mA), so the header keeps the drain-source voltage on which the bias's supply compensation was set. At 288 fins with this header the rail sat at 0.34 V at ss, 125 C and the ring fell 0.6 per volt of supply there} 700 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 0 0 0 {name=M4 model=nmos_slvt l=20n nfin=143}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {ring inverter pull-down: 3/4 of the pull-up for equal rise and fall} 1060 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 200 0 0 {name=M5 model=pmos_slvt l=20n nfin=190}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VR}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VR}
T {complementary ring inverter, as M3} -20 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 200 0 0 {name=M6 model=nmos_slvt l=20n nfin=143}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=VSS}
T {complementary ring inverter, as M4} 340 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 200 0 0 {name=M7 model=pmos_slvt l=20n nfin=190}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 lab=VR}
C {devices/lab_pin.sym} 740 200 0 1 {name=l28 lab=VR}
T {coupler OUTP to OUTN, as strong as the ring inverter: common-mode latch escapes above 0.6 x (ff, band 31); no differential latch up to 2.2 x (ss)} 700 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 200 0 0 {name=M8 model=nmos_slvt l=20n nfin=143}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 lab=OUTP}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l32 lab=VSS}
T {coupler pull-down, as M4} 1060 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 400 0 0 {name=M9 model=pmos_slvt l=20n nfin=190}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=OUTN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=VR}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VR}
T {coupler OUTN to OUTP, as M7} -20 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 400 0 0 {name=M10 model=nmos_slvt l=20n nfin=143}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=OUTN}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
T {coupler pull-down, as M4} 340 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 400 0 0 {name=M11 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 lab=KICK}
C {devices/lab_pin.sym} 740 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l44 lab=VSS}
T {KICK: pulls OUTP low at reset so the ring leaves any common-mode state (R6); 8 fins beat the 190-fin pull-up to well below threshold; rvt for low leakage} 700 445 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 700 0 0 {name=C_hm value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l45 lab=hm}
C {devices/lab_pin.sym} 0 730 0 0 {name=l46 lab=VSS}
T {dco_stage: one pseudo-differential stage of the DCO ring with a quarter of the ring's PMOS header.} -400 920 0 0 0 0.2 0.2 {}
T {OUTP = not INP, OUTN = not INN; cross-coupled inverters hold OUTP and OUTN apart.} -400 950 0 0 0 0.2 0.2 {}
T {VR is the ring rail that the four header slices feed; VBP comes from dco_bias.} -400 980 0 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_OUTP lab=OUTP}
C {devices/ipin.sym} -400 40 0 0 {name=p_OUTN lab=OUTN}
C {devices/opin.sym} -400 80 0 0 {name=p_CLKOUT lab=CLKOUT}
C {devices/iopin.sym} -400 120 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=xo}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {level shifter input: 16 fins against the 3-fin pull-up flip xo fast, so the shifter's own rise/fall skew stays small at every corner up to the ring's top at ff, -40 C (8.9 GHz), with twice the strength needed against a ring rail as low as 0.35 V (8 fins stayed latched there, 12 flipped it)} -20 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 0 0 0 {name=M2 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=xd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {level shifter input of the other side: OUTP and OUTN see the same load} 340 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 0 0 0 {name=M3 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=xo}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=xd}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {cross-coupled pull-up, 3 fins} 700 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 1080 0 0 0 {name=M4 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=xd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=xo}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
T {cross-coupled pull-up, as M3} 1060 45 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 200 0 0 {name=M5p model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=co}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=xo}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {weak pull-up: the falling xo edge is fast anyway} -20 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 200 0 0 {name=M5n model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=co}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=xo}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=VSS}
T {first inverter, skewed low (12 n, 6 p fins): it answers the level shifter's slow rising edge early, so both CLKOUT edges follow the fast falling edges alike (duty cycle)} 340 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 720 200 0 0 {name=M6p model=pmos_lvt l=20n nfin=25}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 lab=do}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 lab=co}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l28 lab=VDD}
T {as the nfet, 1.25 x} 700 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 200 0 0 {name=M6n model=nmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 lab=do}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 lab=co}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l32 lab=VSS}
T {fan-out about 2.5} 1060 245 0 0 0 0.12 0.12 {}
C {pfet.sym} 0 400 0 0 {name=M7p model=pmos_lvt l=20n nfin=60}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=CLKOUT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=do}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {as the nfet, 1.25 x; equal edges keep the duty cycle near 50 %} -20 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 400 0 0 {name=M7n model=nmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=CLKOUT}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=do}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
T {CLKOUT driver into the 20 fF clock-tree input: edges near 10 ps} 340 445 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 700 0 0 {name=C_xo value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l41 lab=xo}
C {devices/lab_pin.sym} 0 730 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 180 700 0 0 {name=C_xd value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 670 0 0 {name=l43 lab=xd}
C {devices/lab_pin.sym} 180 730 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 360 700 0 0 {name=C_co value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 670 0 0 {name=l45 lab=co}
C {devices/lab_pin.sym} 360 730 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 540 700 0 0 {name=C_do value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 670 0 0 {name=l47 lab=do}
C {devices/lab_pin.sym} 540 730 0 0 {name=l48 lab=VSS}
T {outbuf: output buffer. A cross-coupled level shifter (as in ckvbuf) takes the pair to full swing, then an} -400 920 0 0 0 0.2 0.2 {}
T {inverter chain tapering by about 2.5 into the 20 fF clock-tree input; CLKOUT is in phase with OUTP.} -400 950 0 0 0 0.2 0.2 {}

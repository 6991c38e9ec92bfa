v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reftime: CKR, k = 3 DCO periods after RT} 0 -260 0 0 0.4 0.4 {}
T {reftime: CKR = RTS delayed by two more DCO periods: two true single-phase clocked flops on CKV (each} 0 -220 0 0 0.25 0.25 {}
T {inverts) and a two-inverter driver. RTS is RT as cnt_sample's flop retimed it, after the CKV edge e that} 0 -198 0 0 0.25 0.25 {}
T {takes RT; flop 2 takes RTS on e+1, flop 3 on e+2, so CKR rises k = 3 edges after RT's and the count and} 0 -176 0 0 0.25 0.25 {}
T {CKR follow one decision (design review R20). k = 3 lets cnt6's sampled count settle before CKR at} 0 -154 0 0 0.25 0.25 {}
T {every corner (k = 2 fails at ss); the GRO's phases and counts freeze sooner.} 0 -132 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -70 0 0 {name=p1 lab=RTS}
C {devices/ipin.sym} 40 -40 0 0 {name=p2 lab=CKV}
C {devices/opin.sym} 40 -10 0 0 {name=p3 lab=CKR}
C {devices/iopin.sym} 40 20 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 50 0 0 {name=p5 lab=VSS}
C {pfet.sym} 1680 480 0 0 {name=M11 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l_M11_20_-30 lab=b1}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l_M11_-20_0 lab=RTS}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l_M11_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l_M11_20_0 lab=VDD}
T {M11: flop 2 input stage pull-up (D = RTS); 2 fins: the least that loads RTS lightly and still sets bA in half a period at 9 GHz, ss} 1770 460 0 0 0.2 0.2 {}
C {pfet.sym} 120 640 0 0 {name=M12 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 610 0 1 {name=l_M12_20_-30 lab=bA}
C {devices/lab_pin.sym} 100 640 0 0 {name=l_M12_-20_0 lab=CKV}
C {devices/lab_pin.sym} 140 670 0 1 {name=l_M12_20_30 lab=b1}
C {devices/lab_pin.sym} 140 640 0 1 {name=l_M12_20_0 lab=VDD}
T {M12: clocked pull-up in series with M11, the same 2 fins} 210 620 0 0 0.2 0.2 {}
C {nfet.sym} 640 640 0 0 {name=M13 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 610 0 1 {name=l_M13_20_-30 lab=bA}
C {devices/lab_pin.sym} 620 640 0 0 {name=l_M13_-20_0 lab=RTS}
C {devices/lab_pin.sym} 660 670 0 1 {name=l_M13_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 640 0 1 {name=l_M13_20_0 lab=VSS}
T {M13: input pull-down; 2 fins to match the stacked pull-up} 730 620 0 0 0.2 0.2 {}
C {pfet.sym} 1160 640 0 0 {name=M14 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 610 0 1 {name=l_M14_20_-30 lab=bB}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l_M14_-20_0 lab=CKV}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l_M14_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 640 0 1 {name=l_M14_20_0 lab=VDD}
T {M14: precharges bB while CKV is low; 2 fins recharge it within half a 9 GHz period at ss} 1250 620 0 0 0.2 0.2 {}
C {nfet.sym} 1680 640 0 0 {name=M15 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l_M15_20_-30 lab=bB}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l_M15_-20_0 lab=bA}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l_M15_20_30 lab=b2}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l_M15_20_0 lab=VSS}
T {M15: evaluates bB on the rising CKV: this 2-stack sets the clock-to-output delay} 1770 620 0 0 0.2 0.2 {}
C {nfet.sym} 120 800 0 0 {name=M16 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 770 0 1 {name=l_M16_20_-30 lab=b2}
C {devices/lab_pin.sym} 100 800 0 0 {name=l_M16_-20_0 lab=CKV}
C {devices/lab_pin.sym} 140 830 0 1 {name=l_M16_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 800 0 1 {name=l_M16_20_0 lab=VSS}
T {M16: clock foot of the 2-stack; same size as M15} 210 780 0 0 0.2 0.2 {}
C {pfet.sym} 640 800 0 0 {name=M17 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 770 0 1 {name=l_M17_20_-30 lab=R2}
C {devices/lab_pin.sym} 620 800 0 0 {name=l_M17_-20_0 lab=bB}
C {devices/lab_pin.sym} 660 830 0 1 {name=l_M17_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 800 0 1 {name=l_M17_20_0 lab=VDD}
T {M17: output pull-up: drives R2 (flop 3's input); 2 fins, as in every flop of the counter} 730 780 0 0 0.2 0.2 {}
C {nfet.sym} 1160 800 0 0 {name=M18 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 770 0 1 {name=l_M18_20_-30 lab=R2}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l_M18_-20_0 lab=CKV}
C {devices/lab_pin.sym} 1180 830 0 1 {name=l_M18_20_30 lab=b3}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l_M18_20_0 lab=VSS}
T {M18: clocked output pull-down, in series with M19} 1250 780 0 0 0.2 0.2 {}
C {nfet.sym} 1680 800 0 0 {name=M19 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l_M19_20_-30 lab=b3}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l_M19_-20_0 lab=bB}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l_M19_20_30 lab=VSS}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l_M19_20_0 lab=VSS}
T {M19: output pull-down; 2 fins like M18} 1770 780 0 0 0.2 0.2 {}
C {pfet.sym} 120 960 0 0 {name=M21 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 930 0 1 {name=l_M21_20_-30 lab=c1}
C {devices/lab_pin.sym} 100 960 0 0 {name=l_M21_-20_0 lab=R2}
C {devices/lab_pin.sym} 140 990 0 1 {name=l_M21_20_30 lab=VDD}
C {devices/lab_pin.sym} 140 960 0 1 {name=l_M21_20_0 lab=VDD}
T {M21: flop 3 input stage pull-up; 2 fins: the least that loads R2 lightly and still sets cA in half a period at 9 GHz, ss} 210 940 0 0 0.2 0.2 {}
C {pfet.sym} 640 960 0 0 {name=M22 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 930 0 1 {name=l_M22_20_-30 lab=cA}
C {devices/lab_pin.sym} 620 960 0 0 {name=l_M22_-20_0 lab=CKV}
C {devices/lab_pin.sym} 660 990 0 1 {name=l_M22_20_30 lab=c1}
C {devices/lab_pin.sym} 660 960 0 1 {name=l_M22_20_0 lab=VDD}
T {M22: clocked pull-up in series with M21, the same 2 fins} 730 940 0 0 0.2 0.2 {}
C {nfet.sym} 1160 960 0 0 {name=M23 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 930 0 1 {name=l_M23_20_-30 lab=cA}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l_M23_-20_0 lab=R2}
C {devices/lab_pin.sym} 1180 990 0 1 {name=l_M23_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l_M23_20_0 lab=VSS}
T {M23: input pull-down; 2 fins to match the stacked pull-up} 1250 940 0 0 0.2 0.2 {}
C {pfet.sym} 1680 960 0 0 {name=M24 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l_M24_20_-30 lab=cB}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l_M24_-20_0 lab=CKV}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l_M24_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l_M24_20_0 lab=VDD}
T {M24: precharges cB while CKV is low; 2 fins recharge it within half a 9 GHz period at ss} 1770 940 0 0 0.2 0.2 {}
C {nfet.sym} 120 1120 0 0 {name=M25 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 1090 0 1 {name=l_M25_20_-30 lab=cB}
C {devices/lab_pin.sym} 100 1120 0 0 {name=l_M25_-20_0 lab=cA}
C {devices/lab_pin.sym} 140 1150 0 1 {name=l_M25_20_30 lab=c2}
C {devices/lab_pin.sym} 140 1120 0 1 {name=l_M25_20_0 lab=VSS}
T {M25: evaluates cB on the rising CKV: this 2-stack sets the clock-to-output delay} 210 1100 0 0 0.2 0.2 {}
C {nfet.sym} 640 1120 0 0 {name=M26 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 1090 0 1 {name=l_M26_20_-30 lab=c2}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l_M26_-20_0 lab=CKV}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l_M26_20_30 lab=VSS}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l_M26_20_0 lab=VSS}
T {M26: clock foot of the 2-stack; same size as M25} 730 1100 0 0 0.2 0.2 {}
C {pfet.sym} 1160 1120 0 0 {name=M27 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 1090 0 1 {name=l_M27_20_-30 lab=R3}
C {devices/lab_pin.sym} 1140 1120 0 0 {name=l_M27_-20_0 lab=cB}
C {devices/lab_pin.sym} 1180 1150 0 1 {name=l_M27_20_30 lab=VDD}
C {devices/lab_pin.sym} 1180 1120 0 1 {name=l_M27_20_0 lab=VDD}
T {M27: output pull-up: drives R3 (the CKR predriver); 2 fins, as in every flop of the counter} 1250 1100 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1120 0 0 {name=M28 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1090 0 1 {name=l_M28_20_-30 lab=R3}
C {devices/lab_pin.sym} 1660 1120 0 0 {name=l_M28_-20_0 lab=CKV}
C {devices/lab_pin.sym} 1700 1150 0 1 {name=l_M28_20_30 lab=c3}
C {devices/lab_pin.sym} 1700 1120 0 1 {name=l_M28_20_0 lab=VSS}
T {M28: clocked output pull-down, in series with M29} 1770 1100 0 0 0.2 0.2 {}
C {nfet.sym} 120 1280 0 0 {name=M29 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 140 1250 0 1 {name=l_M29_20_-30 lab=c3}
C {devices/lab_pin.sym} 100 1280 0 0 {name=l_M29_-20_0 lab=cB}
C {devices/lab_pin.sym} 140 1310 0 1 {name=l_M29_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 1280 0 1 {name=l_M29_20_0 lab=VSS}
T {M29: output pull-down; 2 fins like M28} 210 1260 0 0 0.2 0.2 {}
C {pfet.sym} 640 1280 0 0 {name=M33 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 1250 0 1 {name=l_M33_20_-30 lab=ck1}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l_M33_-20_0 lab=R3}
C {devices/lab_pin.sym} 660 1310 0 1 {name=l_M33_20_30 lab=VDD}
C {devices/lab_pin.sym} 660 1280 0 1 {name=l_M33_20_0 lab=VDD}
T {M33: CKR predriver: 2 fins, the least load on flop 3} 730 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1280 0 0 {name=M34 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1180 1250 0 1 {name=l_M34_20_-30 lab=ck1}
C {devices/lab_pin.sym} 1140 1280 0 0 {name=l_M34_-20_0 lab=R3}
C {devices/lab_pin.sym} 1180 1310 0 1 {name=l_M34_20_30 lab=VSS}
C {devices/lab_pin.sym} 1180 1280 0 1 {name=l_M34_20_0 lab=VSS}
T {M34: CKR predriver pull-down} 1250 1260 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1280 0 0 {name=M31 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l_M31_20_-30 lab=CKR}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l_M31_-20_0 lab=ck1}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l_M31_20_30 lab=VDD}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l_M31_20_0 lab=VDD}
T {M31: CKR driver: 4 fins give a sharp clock edge into 1 fF plus the logic's clock input} 1770 1260 0 0 0.2 0.2 {}
C {nfet.sym} 120 1440 0 0 {name=M32 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 140 1410 0 1 {name=l_M32_20_-30 lab=CKR}
C {devices/lab_pin.sym} 100 1440 0 0 {name=l_M32_-20_0 lab=ck1}
C {devices/lab_pin.sym} 140 1470 0 1 {name=l_M32_20_30 lab=VSS}
C {devices/lab_pin.sym} 140 1440 0 1 {name=l_M32_20_0 lab=VSS}
T {M32: CKR driver pull-down, as M31} 210 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1680 0 0 {name=C8 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 960 1650 0 0 {name=lc8p lab=b1}
C {devices/lab_pin.sym} 960 1710 0 0 {name=lc8m lab=VSS}
C {devices/capa.sym} 1080 1680 0 0 {name=C9 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 1080 1650 0 0 {name=lc9p lab=bA}
C {devices/lab_pin.sym} 1080 1710 0 0 {name=lc9m lab=VSS}
C {devices/capa.sym} 1200 1680 0 0 {name=C10 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 1200 1650 0 0 {name=lc10p lab=bB}
C {devices/lab_pin.sym} 1200 1710 0 0 {name=lc10m lab=VSS}
C {devices/capa.sym} 120 1820 0 0 {name=C11 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 120 1790 0 0 {name=lc11p lab=b2}
C {devices/lab_pin.sym} 120 1850 0 0 {name=lc11m lab=VSS}
C {devices/capa.sym} 240 1820 0 0 {name=C12 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 240 1790 0 0 {name=lc12p lab=R2}
C {devices/lab_pin.sym} 240 1850 0 0 {name=lc12m lab=VSS}
C {devices/capa.sym} 360 1820 0 0 {name=C13 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 360 1790 0 0 {name=lc13p lab=b3}
C {devices/lab_pin.sym} 360 1850 0 0 {name=lc13m lab=VSS}
C {devices/capa.sym} 480 1820 0 0 {name=C14 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 480 1790 0 0 {name=lc14p lab=c1}
C {devices/lab_pin.sym} 480 1850 0 0 {name=lc14m lab=VSS}
C {devices/capa.sym} 600 1820 0 0 {name=C15 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 600 1790 0 0 {name=lc15p lab=cA}
C {devices/lab_pin.sym} 600 1850 0 0 {name=lc15m lab=VSS}
C {devices/capa.sym} 720 1820 0 0 {name=C16 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 720 1790 0 0 {name=lc16p lab=cB}
C {devices/lab_pin.sym} 720 1850 0 0 {name=lc16m lab=VSS}
C {devices/capa.sym} 840 1820 0 0 {name=C17 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 840 1790 0 0 {name=lc17p lab=c2}
C {devices/lab_pin.sym} 840 1850 0 0 {name=lc17m lab=VSS}
C {devices/capa.sym} 960 1820 0 0 {name=C18 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 960 1790 0 0 {name=lc18p lab=R3}
C {devices/lab_pin.sym} 960 1850 0 0 {name=lc18m lab=VSS}
C {devices/capa.sym} 1080 1820 0 0 {name=C19 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 1080 1790 0 0 {name=lc19p lab=c3}
C {devices/lab_pin.sym} 1080 1850 0 0 {name=lc19m lab=VSS}
C {devices/capa.sym} 1200 1820 0 0 {name=C20 m=1 value="\{0.15f*wscale\}"}
C {devices/lab_pin.sym} 1200 1790 0 0 {name=lc20p lab=ck1}
C {devices/lab_pin.sym} 1200 1850 0 0 {name=lc20m lab=VSS}
T {Local nets: each carries its 0.15 fF wire load to VSS (wscale doubles it for the load study).} 120 1630 0 0 0.2 0.2 {}

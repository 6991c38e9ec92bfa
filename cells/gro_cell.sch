v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_A lab=A}
C {devices/ipin.sym} -400 40 0 0 {name=p_B lab=B}
C {devices/ipin.sym} -400 80 0 0 {name=p_EN lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p_ENB lab=ENB}
C {devices/ipin.sym} -400 160 0 0 {name=p_RSTN lab=RSTN}
C {devices/ipin.sym} -400 200 0 0 {name=p_RV lab=RV}
C {devices/opin.sym} -400 240 0 0 {name=p_P lab=P}
C {devices/iopin.sym} -400 280 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_1 lab=P}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_3 lab=xn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_4 lab=VSS}
T {main input (stage i-1): 4 fins drive the 1 fF wire and the next gates for a step of about 3.5 ps at ss} -20 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=M2 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M2_5 lab=P}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M2_6 lab=B}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M2_7 lab=xn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M2_8 lab=VSS}
T {skip input (stage i-7): starts the edge 6 steps early; same size as the main input so both paths share the edge} 280 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=M3 model=nmos_rvt l=20n nfin=6}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_M3_9 lab=xn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_M3_10 lab=EN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_M3_11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_M3_12 lab=VSS}
T {footer, on while EN: 6 fins keep the stack drop small (1.5 x an input)} 580 45 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=M4 model=pmos_rvt l=20n nfin=5}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_M4_13 lab=P}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_M4_14 lab=A}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_M4_15 lab=xp}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_M4_16 lab=VDD}
T {main input, pull-up: 5 fins (with the 9-fin header) make rising and falling steps equal at ss (3.4 and 3.6 ps; 6.0 and 1.8 ps with 4 and 6 fins)} 880 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=M5 model=pmos_rvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 210 0 1 {name=l_M5_17 lab=P}
C {devices/lab_pin.sym} -20 240 0 0 {name=l_M5_18 lab=B}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_M5_19 lab=xp}
C {devices/lab_pin.sym} 20 240 0 1 {name=l_M5_20 lab=VDD}
T {skip input, pull-up, as the main one} -20 285 0 0 0.15 0.15 {}
C {pfet.sym} 300 240 0 0 {name=M6 model=pmos_rvt l=20n nfin=9}
C {devices/lab_pin.sym} 320 210 0 1 {name=l_M6_21 lab=xp}
C {devices/lab_pin.sym} 280 240 0 0 {name=l_M6_22 lab=ENB}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_M6_23 lab=VDD}
C {devices/lab_pin.sym} 320 240 0 1 {name=l_M6_24 lab=VDD}
T {header, on while ENB is low: 9 fins, sized with the pull-up inputs for equal rising and falling steps} 280 285 0 0 0.15 0.15 {}
C {pfet.sym} 600 240 0 0 {name=M7 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 210 0 1 {name=l_M7_25 lab=P}
C {devices/lab_pin.sym} 580 240 0 0 {name=l_M7_26 lab=RSTN}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_M7_27 lab=RV}
C {devices/lab_pin.sym} 620 240 0 1 {name=l_M7_28 lab=VDD}
T {reset: RSTN low ties P to RV (VDD or VSS by position in the ring); 1 fin, only acts while the ring is stopped} 580 285 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 540 0 0 {name=C_xn value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 510 0 0 {name=l_c_xn lab=xn}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_c_xn_m lab=VSS}
C {devices/capa.sym} 120 540 0 0 {name=C_xp value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 120 510 0 0 {name=l_c_xp lab=xp}
C {devices/lab_pin.sym} 120 570 0 0 {name=l_c_xp_m lab=VSS}
T {Local nets carry 0.15 fF each (wire load, scaled by wscale).} 0 590 0 0 0.15 0.15 {}
T {gro_cell: one stage of the multi-path gated ring. P = NOT(A) while EN; A is stage i-1, B stage i-7 (in phase with A, 6 steps earlier).} -400 630 0 0 0.2 0.2 {}
T {EN low and ENB high cut both rails: P floats and holds the frozen phase. rvt devices keep the hold leak near 1 nA a fin at ff 125 C.} -400 655 0 0 0.2 0.2 {}
T {The reset pfet pulls a 1-node to VDD firmly; a 0-node (RV = VSS) only to about |Vtp|, well below the read threshold, and the stage drives it fully at the next EN.} -400 680 0 0 0.2 0.2 {}

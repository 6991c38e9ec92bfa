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
C {devices/ipin.sym} -400 160 0 0 {name=p_R lab=R}
C {devices/opin.sym} -400 200 0 0 {name=p_P lab=P}
C {devices/iopin.sym} -400 240 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_2 lab=xn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_3 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_4 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_5 lab=VSS}
T {main input (stage i-1), lvt: 5 fins drive the 1 fF wire and the gates of the next stage and of the stage 5 on, for a step of about 4.3 ps at ss (R12: at most 5; with the switches next to P the inputs' node swings with P, and 4 fins gave 4.88 ps); lvt inputs carry more overdrive, so a 15 mV offset moves an edge less (with rvt inputs and skip 7 the ring's INL under mismatch was 1.2 to 1.3 steps, with lvt inputs and skip 5 0.55 to 0.8)} -20 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M2_6 lab=xn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M2_7 lab=B}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M2_8 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M2_9 lab=VSS}
T {skip input (stage i-5), lvt: starts the edge 4 steps early; the same size as the main input, so both paths share the edge} 280 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=M3 model=nmos_rvt l=20n nfin=9}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_M3_10 lab=P}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_M3_11 lab=EN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_M3_12 lab=xn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_M3_13 lab=VSS}
T {pull-down switch, rvt, on while EN, between P and the inputs (not at the rail): when EN falls it cuts P from the stack, so the inputs' node xn cannot share charge with the frozen P (docs/notes/tdc-freeze-isolation.md); 9 fins (1.8 x an input) keep the stack's drop small; rvt keeps the frozen node's leak low} 580 45 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=M4 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_M4_14 lab=xp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_M4_15 lab=A}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_M4_16 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_M4_17 lab=VDD}
T {main input, pull-up, lvt: 7 fins with the 12-fin pull-up switch make rising and falling steps equal at ss (4.29 and 4.29 ps, nominal free run)} 880 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=M5 model=pmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 20 210 0 1 {name=l_M5_18 lab=xp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l_M5_19 lab=B}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_M5_20 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l_M5_21 lab=VDD}
T {skip input, pull-up, lvt, as the main one} -20 285 0 0 0.15 0.15 {}
C {pfet.sym} 300 240 0 0 {name=M6 model=pmos_rvt l=20n nfin=12}
C {devices/lab_pin.sym} 320 210 0 1 {name=l_M6_22 lab=P}
C {devices/lab_pin.sym} 280 240 0 0 {name=l_M6_23 lab=ENB}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_M6_24 lab=xp}
C {devices/lab_pin.sym} 320 240 0 1 {name=l_M6_25 lab=VDD}
T {pull-up switch, rvt, on while ENB is low, between P and the pull-up inputs, as the pull-down switch; 12 fins, sized with the pull-up inputs for equal rising and falling steps; rvt keeps the frozen node's leak low} 280 285 0 0 0.15 0.15 {}
C {nfet.sym} 600 240 0 0 {name=M7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 210 0 1 {name=l_M7_26 lab=P}
C {devices/lab_pin.sym} 580 240 0 0 {name=l_M7_27 lab=R}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_M7_28 lab=VSS}
C {devices/lab_pin.sym} 620 240 0 1 {name=l_M7_29 lab=VSS}
T {reset (R15): TRST high ties P to VSS, this stage's value in s_r = 23; 1 fin: it acts only while EN is low, so nothing fights it, and settles the node well within the reset cycle} 580 285 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 540 0 0 {name=C_xn value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 510 0 0 {name=l_c_xn lab=xn}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_c_xn_m lab=VSS}
C {devices/capa.sym} 120 540 0 0 {name=C_xp value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 120 510 0 0 {name=l_c_xp lab=xp}
C {devices/lab_pin.sym} 120 570 0 0 {name=l_c_xp_m lab=VSS}
T {Local nets carry 0.15 fF each (wire load, scaled by wscale).} 0 590 0 0 0.15 0.15 {}
T {gro_cell: one stage of the multi-path gated ring whose value in the reset state s_r = 23 is 0. P = NOT(A) while EN; A is stage i-1, B stage i-5 (in phase with A, 4 steps earlier).} -400 630 0 0 0.2 0.2 {}
T {EN low and ENB high open both switches next to P: P floats, cut from the input devices and their nodes xn, xp, and holds the frozen phase. rvt devices keep the hold leak near 1 nA a fin at ff 125 C.} -400 655 0 0 0.2 0.2 {}
T {The reset device pulls the node fully to its rail (a pfet alone took a 0-node only to about |Vtp|: design review R15); gro_cell1 is the same stage with a reset pfet for the 1-nodes.} -400 680 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_IN lab=IN}
C {devices/iopin.sym} -400 40 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_2 lab=o}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_3 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_4 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_5 lab=VSS}
T {the gate area of the counters' Schmitt input (two 1-fin nfets): with it every ring node is loaded alike (design review R16)} -20 45 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=M2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M2_6 lab=o}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M2_7 lab=IN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M2_8 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M2_9 lab=VDD}
T {the Schmitt input's two 1-fin pfets; the output swings like the Schmitt's, so the Miller load matches too} 280 45 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 300 0 0 {name=C_o value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 270 0 0 {name=l_c_o lab=o}
C {devices/lab_pin.sym} 0 330 0 0 {name=l_c_o_m lab=VSS}
T {Local nets carry 0.15 fF each (wire load, scaled by wscale).} 0 350 0 0 0.15 0.15 {}
T {gro_load: a dummy load on every ring node that has no ring counter (all but stages 0 and 15): the counters' Schmitt input replicated, so every step of the ring sees the same load (R16).} -400 390 0 0 0.2 0.2 {}
T {Its output drives nothing but its own 0.15 fF local net.} -400 415 0 0 0.2 0.2 {}

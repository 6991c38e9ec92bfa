v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_REF lab=REF}
C {devices/ipin.sym} -400 40 0 0 {name=p_CKV lab=CKV}
C {devices/ipin.sym} -400 80 0 0 {name=p_CAL lab=CAL}
C {devices/opin.sym} -400 120 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} -400 160 0 0 {name=p_ENB lab=ENB}
C {devices/opin.sym} -400 200 0 0 {name=p_RT lab=RT}
C {devices/iopin.sym} -400 240 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_1 lab=a1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_2 lab=REF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_4 lab=VDD}
T {flop 1 (true single-phase clock) stage 1: 2 fins: a stronger first stage shortens the metastable time constant} -20 45 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=M2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M2_5 lab=x1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M2_6 lab=CKV}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M2_7 lab=a1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M2_8 lab=VDD}
T {flop 1 stage 1, clocked pull-up} 280 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=M3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_M3_9 lab=x1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_M3_10 lab=REF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_M3_11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_M3_12 lab=VSS}
T {flop 1 stage 1, pull-down} 580 45 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=M4 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_M4_13 lab=y1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_M4_14 lab=CKV}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_M4_15 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_M4_16 lab=VDD}
T {flop 1 stage 2: precharge while CKV is low} 880 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 240 0 0 {name=M5 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 210 0 1 {name=l_M5_17 lab=y1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l_M5_18 lab=x1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_M5_19 lab=b1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l_M5_20 lab=VSS}
T {flop 1 stage 2: evaluate at the rising CKV} -20 285 0 0 0.15 0.15 {}
C {nfet.sym} 300 240 0 0 {name=M6 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 210 0 1 {name=l_M6_21 lab=b1}
C {devices/lab_pin.sym} 280 240 0 0 {name=l_M6_22 lab=CKV}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_M6_23 lab=VSS}
C {devices/lab_pin.sym} 320 240 0 1 {name=l_M6_24 lab=VSS}
T {flop 1 stage 2, clocked foot} 280 285 0 0 0.15 0.15 {}
C {pfet.sym} 600 240 0 0 {name=M7 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 210 0 1 {name=l_M7_25 lab=o1}
C {devices/lab_pin.sym} 580 240 0 0 {name=l_M7_26 lab=y1}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_M7_27 lab=VDD}
C {devices/lab_pin.sym} 620 240 0 1 {name=l_M7_28 lab=VDD}
T {flop 1 stage 3: output = NOT D sampled} 580 285 0 0 0.15 0.15 {}
C {nfet.sym} 900 240 0 0 {name=M8 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 210 0 1 {name=l_M8_29 lab=o1}
C {devices/lab_pin.sym} 880 240 0 0 {name=l_M8_30 lab=CKV}
C {devices/lab_pin.sym} 920 270 0 1 {name=l_M8_31 lab=e1}
C {devices/lab_pin.sym} 920 240 0 1 {name=l_M8_32 lab=VSS}
T {flop 1 stage 3, clocked pull-down} 880 285 0 0 0.15 0.15 {}
C {nfet.sym} 0 480 0 0 {name=M9 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_M9_33 lab=e1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l_M9_34 lab=y1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l_M9_35 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_M9_36 lab=VSS}
T {flop 1 stage 3, pull-down} -20 525 0 0 0.15 0.15 {}
C {pfet.sym} 300 480 0 0 {name=M10 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 450 0 1 {name=l_M10_37 lab=a2}
C {devices/lab_pin.sym} 280 480 0 0 {name=l_M10_38 lab=o1}
C {devices/lab_pin.sym} 320 510 0 1 {name=l_M10_39 lab=VDD}
C {devices/lab_pin.sym} 320 480 0 1 {name=l_M10_40 lab=VDD}
T {flop 2 (true single-phase clock) stage 1: 1 fin} 280 525 0 0 0.15 0.15 {}
C {pfet.sym} 600 480 0 0 {name=M11 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 450 0 1 {name=l_M11_41 lab=x2}
C {devices/lab_pin.sym} 580 480 0 0 {name=l_M11_42 lab=CKV}
C {devices/lab_pin.sym} 620 510 0 1 {name=l_M11_43 lab=a2}
C {devices/lab_pin.sym} 620 480 0 1 {name=l_M11_44 lab=VDD}
T {flop 2 stage 1, clocked pull-up} 580 525 0 0 0.15 0.15 {}
C {nfet.sym} 900 480 0 0 {name=M12 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 450 0 1 {name=l_M12_45 lab=x2}
C {devices/lab_pin.sym} 880 480 0 0 {name=l_M12_46 lab=o1}
C {devices/lab_pin.sym} 920 510 0 1 {name=l_M12_47 lab=VSS}
C {devices/lab_pin.sym} 920 480 0 1 {name=l_M12_48 lab=VSS}
T {flop 2 stage 1, pull-down} 880 525 0 0 0.15 0.15 {}
C {pfet.sym} 0 720 0 0 {name=M13 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 690 0 1 {name=l_M13_49 lab=y2}
C {devices/lab_pin.sym} -20 720 0 0 {name=l_M13_50 lab=CKV}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_M13_51 lab=VDD}
C {devices/lab_pin.sym} 20 720 0 1 {name=l_M13_52 lab=VDD}
T {flop 2 stage 2: precharge while CKV is low} -20 765 0 0 0.15 0.15 {}
C {nfet.sym} 300 720 0 0 {name=M14 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 690 0 1 {name=l_M14_53 lab=y2}
C {devices/lab_pin.sym} 280 720 0 0 {name=l_M14_54 lab=x2}
C {devices/lab_pin.sym} 320 750 0 1 {name=l_M14_55 lab=b2}
C {devices/lab_pin.sym} 320 720 0 1 {name=l_M14_56 lab=VSS}
T {flop 2 stage 2: evaluate at the rising CKV} 280 765 0 0 0.15 0.15 {}
C {nfet.sym} 600 720 0 0 {name=M15 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 690 0 1 {name=l_M15_57 lab=b2}
C {devices/lab_pin.sym} 580 720 0 0 {name=l_M15_58 lab=CKV}
C {devices/lab_pin.sym} 620 750 0 1 {name=l_M15_59 lab=VSS}
C {devices/lab_pin.sym} 620 720 0 1 {name=l_M15_60 lab=VSS}
T {flop 2 stage 2, clocked foot} 580 765 0 0 0.15 0.15 {}
C {pfet.sym} 900 720 0 0 {name=M16 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 690 0 1 {name=l_M16_61 lab=o2}
C {devices/lab_pin.sym} 880 720 0 0 {name=l_M16_62 lab=y2}
C {devices/lab_pin.sym} 920 750 0 1 {name=l_M16_63 lab=VDD}
C {devices/lab_pin.sym} 920 720 0 1 {name=l_M16_64 lab=VDD}
T {flop 2 stage 3: output = NOT D sampled} 880 765 0 0 0.15 0.15 {}
C {nfet.sym} 0 960 0 0 {name=M17 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l_M17_65 lab=o2}
C {devices/lab_pin.sym} -20 960 0 0 {name=l_M17_66 lab=CKV}
C {devices/lab_pin.sym} 20 990 0 1 {name=l_M17_67 lab=e2}
C {devices/lab_pin.sym} 20 960 0 1 {name=l_M17_68 lab=VSS}
T {flop 2 stage 3, clocked pull-down} -20 1005 0 0 0.15 0.15 {}
C {nfet.sym} 300 960 0 0 {name=M18 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 930 0 1 {name=l_M18_69 lab=e2}
C {devices/lab_pin.sym} 280 960 0 0 {name=l_M18_70 lab=y2}
C {devices/lab_pin.sym} 320 990 0 1 {name=l_M18_71 lab=VSS}
C {devices/lab_pin.sym} 320 960 0 1 {name=l_M18_72 lab=VSS}
T {flop 2 stage 3, pull-down} 280 1005 0 0 0.15 0.15 {}
C {pfet.sym} 600 960 0 0 {name=M19 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 930 0 1 {name=l_M19_73 lab=q1}
C {devices/lab_pin.sym} 580 960 0 0 {name=l_M19_74 lab=o1}
C {devices/lab_pin.sym} 620 990 0 1 {name=l_M19_75 lab=VDD}
C {devices/lab_pin.sym} 620 960 0 1 {name=l_M19_76 lab=VDD}
T {q1 = flop 1's output, for the calibration window; 1 fin, matches the rtb inverter so both gating edges see the same delay} 580 1005 0 0 0.15 0.15 {}
C {nfet.sym} 900 960 0 0 {name=M20 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 930 0 1 {name=l_M20_77 lab=q1}
C {devices/lab_pin.sym} 880 960 0 0 {name=l_M20_78 lab=o1}
C {devices/lab_pin.sym} 920 990 0 1 {name=l_M20_79 lab=VSS}
C {devices/lab_pin.sym} 920 960 0 1 {name=l_M20_80 lab=VSS}
T {q1 inverter, pull-down} 880 1005 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=M21 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_M21_81 lab=rtb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_M21_82 lab=o2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_M21_83 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_M21_84 lab=VDD}
T {rtb = NOT RT, into the enable gate} -20 1245 0 0 0.15 0.15 {}
C {nfet.sym} 300 1200 0 0 {name=M22 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l_M22_85 lab=rtb}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l_M22_86 lab=o2}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l_M22_87 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l_M22_88 lab=VSS}
T {rtb inverter, pull-down} 280 1245 0 0 0.15 0.15 {}
C {pfet.sym} 600 1200 0 0 {name=M23 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l_M23_89 lab=RT}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l_M23_90 lab=rtb}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l_M23_91 lab=VDD}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l_M23_92 lab=VDD}
T {RT driver: 2 fins for the 1 fF wire and the retiming and counter-sampling loads} 580 1245 0 0 0.15 0.15 {}
C {nfet.sym} 900 1200 0 0 {name=M24 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l_M24_93 lab=RT}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l_M24_94 lab=rtb}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l_M24_95 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l_M24_96 lab=VSS}
T {RT driver, pull-down} 880 1245 0 0 0.15 0.15 {}
C {pfet.sym} 0 1440 0 0 {name=M25 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l_M25_97 lab=calb}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l_M25_98 lab=CAL}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l_M25_99 lab=VDD}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l_M25_100 lab=VDD}
T {CAL inverter (static)} -20 1485 0 0 0.15 0.15 {}
C {nfet.sym} 300 1440 0 0 {name=M26 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l_M26_101 lab=calb}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l_M26_102 lab=CAL}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l_M26_103 lab=VSS}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l_M26_104 lab=VSS}
T {CAL inverter, pull-down} 280 1485 0 0 0.15 0.15 {}
C {nfet.sym} 600 1440 0 0 {name=M27 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l_M27_105 lab=xg}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l_M27_106 lab=rtb}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l_M27_107 lab=s1}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l_M27_108 lab=VSS}
T {enable gate: rtb at the output end of the stack, 2 fins} 580 1485 0 0 0.15 0.15 {}
C {nfet.sym} 900 1440 0 0 {name=M28 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l_M28_109 lab=s1}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l_M28_110 lab=REF}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l_M28_111 lab=s2}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l_M28_112 lab=VSS}
T {enable gate, REF branch (normal)} 880 1485 0 0 0.15 0.15 {}
C {nfet.sym} 0 1680 0 0 {name=M29 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l_M29_113 lab=s2}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l_M29_114 lab=calb}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l_M29_115 lab=VSS}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l_M29_116 lab=VSS}
T {enable gate, REF branch only while CAL is low} -20 1725 0 0 0.15 0.15 {}
C {nfet.sym} 300 1680 0 0 {name=M30 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l_M30_117 lab=s1}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l_M30_118 lab=q1}
C {devices/lab_pin.sym} 320 1710 0 1 {name=l_M30_119 lab=s3}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l_M30_120 lab=VSS}
T {enable gate, q1 branch (calibration)} 280 1725 0 0 0.15 0.15 {}
C {nfet.sym} 600 1680 0 0 {name=M31 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l_M31_121 lab=s3}
C {devices/lab_pin.sym} 580 1680 0 0 {name=l_M31_122 lab=CAL}
C {devices/lab_pin.sym} 620 1710 0 1 {name=l_M31_123 lab=VSS}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l_M31_124 lab=VSS}
T {enable gate, q1 branch only while CAL is high} 580 1725 0 0 0.15 0.15 {}
C {pfet.sym} 900 1680 0 0 {name=M32 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1650 0 1 {name=l_M32_125 lab=xg}
C {devices/lab_pin.sym} 880 1680 0 0 {name=l_M32_126 lab=rtb}
C {devices/lab_pin.sym} 920 1710 0 1 {name=l_M32_127 lab=VDD}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l_M32_128 lab=VDD}
T {enable gate pull-up: rtb low (RT high) stops the ring} 880 1725 0 0 0.15 0.15 {}
C {pfet.sym} 0 1920 0 0 {name=M33 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l_M33_129 lab=xg}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l_M33_130 lab=REF}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l_M33_131 lab=s4}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l_M33_132 lab=VDD}
T {enable gate pull-up, REF or calb} -20 1965 0 0 0.15 0.15 {}
C {pfet.sym} 300 1920 0 0 {name=M34 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l_M34_133 lab=xg}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l_M34_134 lab=calb}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l_M34_135 lab=s4}
C {devices/lab_pin.sym} 320 1920 0 1 {name=l_M34_136 lab=VDD}
T {enable gate pull-up, REF or calb} 280 1965 0 0 0.15 0.15 {}
C {pfet.sym} 600 1920 0 0 {name=M35 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1890 0 1 {name=l_M35_137 lab=s4}
C {devices/lab_pin.sym} 580 1920 0 0 {name=l_M35_138 lab=q1}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l_M35_139 lab=VDD}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l_M35_140 lab=VDD}
T {enable gate pull-up, q1 or CAL} 580 1965 0 0 0.15 0.15 {}
C {pfet.sym} 900 1920 0 0 {name=M36 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 1890 0 1 {name=l_M36_141 lab=s4}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l_M36_142 lab=CAL}
C {devices/lab_pin.sym} 920 1950 0 1 {name=l_M36_143 lab=VDD}
C {devices/lab_pin.sym} 920 1920 0 1 {name=l_M36_144 lab=VDD}
T {enable gate pull-up, q1 or CAL} 880 1965 0 0 0.15 0.15 {}
C {pfet.sym} 0 2160 0 0 {name=M37 model=pmos_rvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l_M37_145 lab=xb}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l_M37_146 lab=xg}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l_M37_147 lab=VDD}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l_M37_148 lab=VDD}
T {ENB pre-driver: 6 fins into the 18-fin driver} -20 2205 0 0 0.15 0.15 {}
C {nfet.sym} 300 2160 0 0 {name=M38 model=nmos_rvt l=20n nfin=6}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l_M38_149 lab=xb}
C {devices/lab_pin.sym} 280 2160 0 0 {name=l_M38_150 lab=xg}
C {devices/lab_pin.sym} 320 2190 0 1 {name=l_M38_151 lab=VSS}
C {devices/lab_pin.sym} 320 2160 0 1 {name=l_M38_152 lab=VSS}
T {ENB pre-driver, pull-down} 280 2205 0 0 0.15 0.15 {}
C {pfet.sym} 600 2160 0 0 {name=M39 model=pmos_rvt l=20n nfin=18}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l_M39_153 lab=ENB}
C {devices/lab_pin.sym} 580 2160 0 0 {name=l_M39_154 lab=xb}
C {devices/lab_pin.sym} 620 2190 0 1 {name=l_M39_155 lab=VDD}
C {devices/lab_pin.sym} 620 2160 0 1 {name=l_M39_156 lab=VDD}
T {ENB driver: 31 headers of 9 fins and the 1 fF wire; 18 fins put its edges within 1 ps of EN at ss (a later ENB lets rising nodes run on and the frozen state bubbles)} 580 2205 0 0 0.15 0.15 {}
C {nfet.sym} 900 2160 0 0 {name=M40 model=nmos_rvt l=20n nfin=18}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l_M40_157 lab=ENB}
C {devices/lab_pin.sym} 880 2160 0 0 {name=l_M40_158 lab=xb}
C {devices/lab_pin.sym} 920 2190 0 1 {name=l_M40_159 lab=VSS}
C {devices/lab_pin.sym} 920 2160 0 1 {name=l_M40_160 lab=VSS}
T {ENB driver, pull-down} 880 2205 0 0 0.15 0.15 {}
C {nfet.sym} 0 2400 0 0 {name=M41 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l_M41_161 lab=xt}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l_M41_162 lab=VDD}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l_M41_163 lab=xg}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l_M41_164 lab=VSS}
T {pass gate, always on: a non-inverting delay that matches the ENB pre-driver, so EN and ENB switch together (4 fins: skew -0.3 ps at the stop, +1.0 ps at the start, ss)} -20 2445 0 0 0.15 0.15 {}
C {pfet.sym} 300 2400 0 0 {name=M42 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l_M42_165 lab=xt}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l_M42_166 lab=VSS}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l_M42_167 lab=xg}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l_M42_168 lab=VDD}
T {pass gate, pfet half} 280 2445 0 0 0.15 0.15 {}
C {pfet.sym} 600 2400 0 0 {name=M43 model=pmos_rvt l=20n nfin=12}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l_M43_169 lab=EN}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l_M43_170 lab=xt}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l_M43_171 lab=VDD}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l_M43_172 lab=VDD}
T {EN driver: 31 footers of 6 fins and the 1 fF wire} 580 2445 0 0 0.15 0.15 {}
C {nfet.sym} 900 2400 0 0 {name=M44 model=nmos_rvt l=20n nfin=12}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l_M44_173 lab=EN}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l_M44_174 lab=xt}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l_M44_175 lab=VSS}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l_M44_176 lab=VSS}
T {EN driver, pull-down} 880 2445 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2700 0 0 {name=C_a1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l_c_a1 lab=a1}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l_c_a1_m lab=VSS}
C {devices/capa.sym} 120 2700 0 0 {name=C_x1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 120 2670 0 0 {name=l_c_x1 lab=x1}
C {devices/lab_pin.sym} 120 2730 0 0 {name=l_c_x1_m lab=VSS}
C {devices/capa.sym} 240 2700 0 0 {name=C_y1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 240 2670 0 0 {name=l_c_y1 lab=y1}
C {devices/lab_pin.sym} 240 2730 0 0 {name=l_c_y1_m lab=VSS}
C {devices/capa.sym} 360 2700 0 0 {name=C_b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 2670 0 0 {name=l_c_b1 lab=b1}
C {devices/lab_pin.sym} 360 2730 0 0 {name=l_c_b1_m lab=VSS}
C {devices/capa.sym} 480 2700 0 0 {name=C_e1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 480 2670 0 0 {name=l_c_e1 lab=e1}
C {devices/lab_pin.sym} 480 2730 0 0 {name=l_c_e1_m lab=VSS}
C {devices/capa.sym} 600 2700 0 0 {name=C_o1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l_c_o1 lab=o1}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l_c_o1_m lab=VSS}
C {devices/capa.sym} 720 2700 0 0 {name=C_a2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 2670 0 0 {name=l_c_a2 lab=a2}
C {devices/lab_pin.sym} 720 2730 0 0 {name=l_c_a2_m lab=VSS}
C {devices/capa.sym} 840 2700 0 0 {name=C_x2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 840 2670 0 0 {name=l_c_x2 lab=x2}
C {devices/lab_pin.sym} 840 2730 0 0 {name=l_c_x2_m lab=VSS}
C {devices/capa.sym} 960 2700 0 0 {name=C_y2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 960 2670 0 0 {name=l_c_y2 lab=y2}
C {devices/lab_pin.sym} 960 2730 0 0 {name=l_c_y2_m lab=VSS}
C {devices/capa.sym} 1080 2700 0 0 {name=C_b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 2670 0 0 {name=l_c_b2 lab=b2}
C {devices/lab_pin.sym} 1080 2730 0 0 {name=l_c_b2_m lab=VSS}
C {devices/capa.sym} 1200 2700 0 0 {name=C_e2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l_c_e2 lab=e2}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l_c_e2_m lab=VSS}
C {devices/capa.sym} 1320 2700 0 0 {name=C_o2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1320 2670 0 0 {name=l_c_o2 lab=o2}
C {devices/lab_pin.sym} 1320 2730 0 0 {name=l_c_o2_m lab=VSS}
C {devices/capa.sym} 1440 2700 0 0 {name=C_q1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1440 2670 0 0 {name=l_c_q1 lab=q1}
C {devices/lab_pin.sym} 1440 2730 0 0 {name=l_c_q1_m lab=VSS}
C {devices/capa.sym} 1560 2700 0 0 {name=C_rtb value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1560 2670 0 0 {name=l_c_rtb lab=rtb}
C {devices/lab_pin.sym} 1560 2730 0 0 {name=l_c_rtb_m lab=VSS}
C {devices/capa.sym} 1680 2700 0 0 {name=C_calb value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1680 2670 0 0 {name=l_c_calb lab=calb}
C {devices/lab_pin.sym} 1680 2730 0 0 {name=l_c_calb_m lab=VSS}
C {devices/capa.sym} 1800 2700 0 0 {name=C_xg value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l_c_xg lab=xg}
C {devices/lab_pin.sym} 1800 2730 0 0 {name=l_c_xg_m lab=VSS}
C {devices/capa.sym} 1920 2700 0 0 {name=C_s1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1920 2670 0 0 {name=l_c_s1 lab=s1}
C {devices/lab_pin.sym} 1920 2730 0 0 {name=l_c_s1_m lab=VSS}
C {devices/capa.sym} 2040 2700 0 0 {name=C_s2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2040 2670 0 0 {name=l_c_s2 lab=s2}
C {devices/lab_pin.sym} 2040 2730 0 0 {name=l_c_s2_m lab=VSS}
C {devices/capa.sym} 2160 2700 0 0 {name=C_s3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2160 2670 0 0 {name=l_c_s3 lab=s3}
C {devices/lab_pin.sym} 2160 2730 0 0 {name=l_c_s3_m lab=VSS}
C {devices/capa.sym} 2280 2700 0 0 {name=C_s4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2280 2670 0 0 {name=l_c_s4 lab=s4}
C {devices/lab_pin.sym} 2280 2730 0 0 {name=l_c_s4_m lab=VSS}
C {devices/capa.sym} 2400 2700 0 0 {name=C_xb value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2400 2670 0 0 {name=l_c_xb lab=xb}
C {devices/lab_pin.sym} 2400 2730 0 0 {name=l_c_xb_m lab=VSS}
C {devices/capa.sym} 2520 2700 0 0 {name=C_xt value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2520 2670 0 0 {name=l_c_xt lab=xt}
C {devices/lab_pin.sym} 2520 2730 0 0 {name=l_c_xt_m lab=VSS}
T {Local nets carry 0.15 fF each (wire load, scaled by wscale).} 0 2750 0 0 0.15 0.15 {}
T {instage: two flops on CKV. Flop 1 samples REF and may go metastable; flop 2 samples flop 1 one DCO period later and gives RT, 1 to 2 DCO periods after REF.} -400 2790 0 0 0.2 0.2 {}
T {EN = REF AND NOT RT (CAL = 0). With CAL = 1, EN = q1 AND NOT RT: the ring runs exactly one DCO period between two retimed edges, for K_TDC normalisation.} -400 2815 0 0 0.2 0.2 {}
T {EN drives the 31 footers of the ring and ENB its 31 headers; both come from the same node with matched delays.} -400 2840 0 0 0.2 0.2 {}

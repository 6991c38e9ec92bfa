v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_P0 lab=P0}
C {devices/ipin.sym} -400 40 0 0 {name=p_PM lab=PM}
C {devices/ipin.sym} -400 80 0 0 {name=p_EN lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p_RSTN lab=RSTN}
C {devices/opin.sym} -400 160 0 0 {name=p_CA0 lab=CA0}
C {devices/opin.sym} -400 200 0 0 {name=p_CA1 lab=CA1}
C {devices/opin.sym} -400 240 0 0 {name=p_CA2 lab=CA2}
C {devices/opin.sym} -400 280 0 0 {name=p_CB0 lab=CB0}
C {devices/opin.sym} -400 320 0 0 {name=p_CB1 lab=CB1}
C {devices/opin.sym} -400 360 0 0 {name=p_CB2 lab=CB2}
C {devices/iopin.sym} -400 400 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 440 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_1 lab=RST}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_2 lab=RSTN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_4 lab=VDD}
T {RST = NOT RSTN for the pull-downs of both counters; 1 fin: reset is slow} -20 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=M2 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M2_5 lab=RST}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M2_6 lab=RSTN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M2_7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M2_8 lab=VSS}
T {reset inverter, pull-down} 280 45 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=M3 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_M3_9 lab=hA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_M3_10 lab=P0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_M3_11 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_M3_12 lab=VDD}
T {input inverter on the ring node: 1 fin keeps the load on stage 0 / M small} 580 45 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=M4 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_M4_13 lab=hA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_M4_14 lab=P0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_M4_15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_M4_16 lab=VSS}
T {input inverter, pull-down} 880 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=M5 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 210 0 1 {name=l_M5_17 lab=kA}
C {devices/lab_pin.sym} -20 240 0 0 {name=l_M5_18 lab=hA}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_M5_19 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l_M5_20 lab=VDD}
T {second inverter: the counter clock} -20 285 0 0 0.15 0.15 {}
C {nfet.sym} 300 240 0 0 {name=M6 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 210 0 1 {name=l_M6_21 lab=kA}
C {devices/lab_pin.sym} 280 240 0 0 {name=l_M6_22 lab=hA}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_M6_23 lab=VSS}
C {devices/lab_pin.sym} 320 240 0 1 {name=l_M6_24 lab=VSS}
T {second inverter, pull-down} 280 285 0 0 0.15 0.15 {}
C {pfet.sym} 600 240 0 0 {name=M7 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 620 210 0 1 {name=l_M7_25 lab=hA}
C {devices/lab_pin.sym} 580 240 0 0 {name=l_M7_26 lab=kA}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_M7_27 lab=VDD}
C {devices/lab_pin.sym} 620 240 0 1 {name=l_M7_28 lab=VDD}
T {keeper: twice the length, weaker than the input inverter, so the buffer has hysteresis and a frozen mid-level ring node resolves to one side} 580 285 0 0 0.15 0.15 {}
C {nfet.sym} 900 240 0 0 {name=M8 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 920 210 0 1 {name=l_M8_29 lab=hA}
C {devices/lab_pin.sym} 880 240 0 0 {name=l_M8_30 lab=kA}
C {devices/lab_pin.sym} 920 270 0 1 {name=l_M8_31 lab=VSS}
C {devices/lab_pin.sym} 920 240 0 1 {name=l_M8_32 lab=VSS}
T {keeper, pull-down} 880 285 0 0 0.15 0.15 {}
C {pfet.sym} 0 480 0 0 {name=M9 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_M9_33 lab=aA0}
C {devices/lab_pin.sym} -20 480 0 0 {name=l_M9_34 lab=CA0}
C {devices/lab_pin.sym} 20 510 0 1 {name=l_M9_35 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_M9_36 lab=VDD}
T {TSPC stage 1 (D = output): X = NOT D while the clock is low; 1 fin, the clock edges are at least 2N steps apart} -20 525 0 0 0.15 0.15 {}
C {pfet.sym} 300 480 0 0 {name=M10 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 450 0 1 {name=l_M10_37 lab=xA0}
C {devices/lab_pin.sym} 280 480 0 0 {name=l_M10_38 lab=kA}
C {devices/lab_pin.sym} 320 510 0 1 {name=l_M10_39 lab=aA0}
C {devices/lab_pin.sym} 320 480 0 1 {name=l_M10_40 lab=VDD}
T {TSPC stage 1, clocked pull-up} 280 525 0 0 0.15 0.15 {}
C {nfet.sym} 600 480 0 0 {name=M11 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 450 0 1 {name=l_M11_41 lab=xA0}
C {devices/lab_pin.sym} 580 480 0 0 {name=l_M11_42 lab=CA0}
C {devices/lab_pin.sym} 620 510 0 1 {name=l_M11_43 lab=VSS}
C {devices/lab_pin.sym} 620 480 0 1 {name=l_M11_44 lab=VSS}
T {TSPC stage 1, pull-down} 580 525 0 0 0.15 0.15 {}
C {pfet.sym} 900 480 0 0 {name=M12 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 450 0 1 {name=l_M12_45 lab=yA0}
C {devices/lab_pin.sym} 880 480 0 0 {name=l_M12_46 lab=kA}
C {devices/lab_pin.sym} 920 510 0 1 {name=l_M12_47 lab=VDD}
C {devices/lab_pin.sym} 920 480 0 1 {name=l_M12_48 lab=VDD}
T {TSPC stage 2: precharge while the clock is low} 880 525 0 0 0.15 0.15 {}
C {nfet.sym} 0 720 0 0 {name=M13 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 690 0 1 {name=l_M13_49 lab=yA0}
C {devices/lab_pin.sym} -20 720 0 0 {name=l_M13_50 lab=xA0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_M13_51 lab=bA0}
C {devices/lab_pin.sym} 20 720 0 1 {name=l_M13_52 lab=VSS}
T {TSPC stage 2: evaluate NOT X at the rising clock} -20 765 0 0 0.15 0.15 {}
C {nfet.sym} 300 720 0 0 {name=M14 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 690 0 1 {name=l_M14_53 lab=bA0}
C {devices/lab_pin.sym} 280 720 0 0 {name=l_M14_54 lab=kA}
C {devices/lab_pin.sym} 320 750 0 1 {name=l_M14_55 lab=VSS}
C {devices/lab_pin.sym} 320 720 0 1 {name=l_M14_56 lab=VSS}
T {TSPC stage 2, clocked foot} 280 765 0 0 0.15 0.15 {}
C {pfet.sym} 600 720 0 0 {name=M15 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 690 0 1 {name=l_M15_57 lab=CA0}
C {devices/lab_pin.sym} 580 720 0 0 {name=l_M15_58 lab=yA0}
C {devices/lab_pin.sym} 620 750 0 1 {name=l_M15_59 lab=VDD}
C {devices/lab_pin.sym} 620 720 0 1 {name=l_M15_60 lab=VDD}
T {TSPC stage 3: output = NOT Y while the clock is high, held while it is low; 2 fins drive the 1 fF wire so a count settles within about 100 ps at ss} 580 765 0 0 0.15 0.15 {}
C {nfet.sym} 900 720 0 0 {name=M16 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 690 0 1 {name=l_M16_61 lab=CA0}
C {devices/lab_pin.sym} 880 720 0 0 {name=l_M16_62 lab=kA}
C {devices/lab_pin.sym} 920 750 0 1 {name=l_M16_63 lab=eA0}
C {devices/lab_pin.sym} 920 720 0 1 {name=l_M16_64 lab=VSS}
T {TSPC stage 3, clocked pull-down, 2 fins} 880 765 0 0 0.15 0.15 {}
C {nfet.sym} 0 960 0 0 {name=M17 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 930 0 1 {name=l_M17_65 lab=eA0}
C {devices/lab_pin.sym} -20 960 0 0 {name=l_M17_66 lab=yA0}
C {devices/lab_pin.sym} 20 990 0 1 {name=l_M17_67 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 1 {name=l_M17_68 lab=VSS}
T {TSPC stage 3, pull-down, 2 fins} -20 1005 0 0 0.15 0.15 {}
C {nfet.sym} 300 960 0 0 {name=M18 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 930 0 1 {name=l_M18_69 lab=xA0}
C {devices/lab_pin.sym} 280 960 0 0 {name=l_M18_70 lab=RST}
C {devices/lab_pin.sym} 320 990 0 1 {name=l_M18_71 lab=VSS}
C {devices/lab_pin.sym} 320 960 0 1 {name=l_M18_72 lab=VSS}
T {reset: X low (no fight: its pull-up is off while the clock is high)} 280 1005 0 0 0.15 0.15 {}
C {pfet.sym} 600 960 0 0 {name=M19 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 930 0 1 {name=l_M19_73 lab=yA0}
C {devices/lab_pin.sym} 580 960 0 0 {name=l_M19_74 lab=RSTN}
C {devices/lab_pin.sym} 620 990 0 1 {name=l_M19_75 lab=VDD}
C {devices/lab_pin.sym} 620 960 0 1 {name=l_M19_76 lab=VDD}
T {reset: Y high, so the output goes low while the clock is high} 580 1005 0 0 0.15 0.15 {}
C {nfet.sym} 900 960 0 0 {name=M20 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 930 0 1 {name=l_M20_77 lab=CA0}
C {devices/lab_pin.sym} 880 960 0 0 {name=l_M20_78 lab=RST}
C {devices/lab_pin.sym} 920 990 0 1 {name=l_M20_79 lab=VSS}
C {devices/lab_pin.sym} 920 960 0 1 {name=l_M20_80 lab=VSS}
T {reset: output low while the clock is low (stage 3 is off then)} 880 1005 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=M21 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_M21_81 lab=kA1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_M21_82 lab=CA0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_M21_83 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_M21_84 lab=VDD}
T {carry inverter: the next bit toggles when this one falls} -20 1245 0 0 0.15 0.15 {}
C {nfet.sym} 300 1200 0 0 {name=M22 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l_M22_85 lab=kA1}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l_M22_86 lab=CA0}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l_M22_87 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l_M22_88 lab=VSS}
T {carry inverter, pull-down} 280 1245 0 0 0.15 0.15 {}
C {pfet.sym} 600 1200 0 0 {name=M23 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l_M23_89 lab=aA1}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l_M23_90 lab=CA1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l_M23_91 lab=VDD}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l_M23_92 lab=VDD}
T {TSPC stage 1 (D = output): X = NOT D while the clock is low; 1 fin, the clock edges are at least 2N steps apart} 580 1245 0 0 0.15 0.15 {}
C {pfet.sym} 900 1200 0 0 {name=M24 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l_M24_93 lab=xA1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l_M24_94 lab=kA1}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l_M24_95 lab=aA1}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l_M24_96 lab=VDD}
T {TSPC stage 1, clocked pull-up} 880 1245 0 0 0.15 0.15 {}
C {nfet.sym} 0 1440 0 0 {name=M25 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l_M25_97 lab=xA1}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l_M25_98 lab=CA1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l_M25_99 lab=VSS}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l_M25_100 lab=VSS}
T {TSPC stage 1, pull-down} -20 1485 0 0 0.15 0.15 {}
C {pfet.sym} 300 1440 0 0 {name=M26 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l_M26_101 lab=yA1}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l_M26_102 lab=kA1}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l_M26_103 lab=VDD}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l_M26_104 lab=VDD}
T {TSPC stage 2: precharge while the clock is low} 280 1485 0 0 0.15 0.15 {}
C {nfet.sym} 600 1440 0 0 {name=M27 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l_M27_105 lab=yA1}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l_M27_106 lab=xA1}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l_M27_107 lab=bA1}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l_M27_108 lab=VSS}
T {TSPC stage 2: evaluate NOT X at the rising clock} 580 1485 0 0 0.15 0.15 {}
C {nfet.sym} 900 1440 0 0 {name=M28 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l_M28_109 lab=bA1}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l_M28_110 lab=kA1}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l_M28_111 lab=VSS}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l_M28_112 lab=VSS}
T {TSPC stage 2, clocked foot} 880 1485 0 0 0.15 0.15 {}
C {pfet.sym} 0 1680 0 0 {name=M29 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l_M29_113 lab=CA1}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l_M29_114 lab=yA1}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l_M29_115 lab=VDD}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l_M29_116 lab=VDD}
T {TSPC stage 3: output = NOT Y while the clock is high, held while it is low; 2 fins drive the 1 fF wire so a count settles within about 100 ps at ss} -20 1725 0 0 0.15 0.15 {}
C {nfet.sym} 300 1680 0 0 {name=M30 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l_M30_117 lab=CA1}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l_M30_118 lab=kA1}
C {devices/lab_pin.sym} 320 1710 0 1 {name=l_M30_119 lab=eA1}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l_M30_120 lab=VSS}
T {TSPC stage 3, clocked pull-down, 2 fins} 280 1725 0 0 0.15 0.15 {}
C {nfet.sym} 600 1680 0 0 {name=M31 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l_M31_121 lab=eA1}
C {devices/lab_pin.sym} 580 1680 0 0 {name=l_M31_122 lab=yA1}
C {devices/lab_pin.sym} 620 1710 0 1 {name=l_M31_123 lab=VSS}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l_M31_124 lab=VSS}
T {TSPC stage 3, pull-down, 2 fins} 580 1725 0 0 0.15 0.15 {}
C {nfet.sym} 900 1680 0 0 {name=M32 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 1650 0 1 {name=l_M32_125 lab=xA1}
C {devices/lab_pin.sym} 880 1680 0 0 {name=l_M32_126 lab=RST}
C {devices/lab_pin.sym} 920 1710 0 1 {name=l_M32_127 lab=VSS}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l_M32_128 lab=VSS}
T {reset: X low (no fight: its pull-up is off while the clock is high)} 880 1725 0 0 0.15 0.15 {}
C {pfet.sym} 0 1920 0 0 {name=M33 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l_M33_129 lab=yA1}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l_M33_130 lab=RSTN}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l_M33_131 lab=VDD}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l_M33_132 lab=VDD}
T {reset: Y high, so the output goes low while the clock is high} -20 1965 0 0 0.15 0.15 {}
C {nfet.sym} 300 1920 0 0 {name=M34 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l_M34_133 lab=CA1}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l_M34_134 lab=RST}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l_M34_135 lab=VSS}
C {devices/lab_pin.sym} 320 1920 0 1 {name=l_M34_136 lab=VSS}
T {reset: output low while the clock is low (stage 3 is off then)} 280 1965 0 0 0.15 0.15 {}
C {pfet.sym} 600 1920 0 0 {name=M35 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 1890 0 1 {name=l_M35_137 lab=kA2}
C {devices/lab_pin.sym} 580 1920 0 0 {name=l_M35_138 lab=CA1}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l_M35_139 lab=VDD}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l_M35_140 lab=VDD}
T {carry inverter: the next bit toggles when this one falls} 580 1965 0 0 0.15 0.15 {}
C {nfet.sym} 900 1920 0 0 {name=M36 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 1890 0 1 {name=l_M36_141 lab=kA2}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l_M36_142 lab=CA1}
C {devices/lab_pin.sym} 920 1950 0 1 {name=l_M36_143 lab=VSS}
C {devices/lab_pin.sym} 920 1920 0 1 {name=l_M36_144 lab=VSS}
T {carry inverter, pull-down} 880 1965 0 0 0.15 0.15 {}
C {pfet.sym} 0 2160 0 0 {name=M37 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l_M37_145 lab=aA2}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l_M37_146 lab=CA2}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l_M37_147 lab=VDD}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l_M37_148 lab=VDD}
T {TSPC stage 1 (D = output): X = NOT D while the clock is low; 1 fin, the clock edges are at least 2N steps apart} -20 2205 0 0 0.15 0.15 {}
C {pfet.sym} 300 2160 0 0 {name=M38 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l_M38_149 lab=xA2}
C {devices/lab_pin.sym} 280 2160 0 0 {name=l_M38_150 lab=kA2}
C {devices/lab_pin.sym} 320 2190 0 1 {name=l_M38_151 lab=aA2}
C {devices/lab_pin.sym} 320 2160 0 1 {name=l_M38_152 lab=VDD}
T {TSPC stage 1, clocked pull-up} 280 2205 0 0 0.15 0.15 {}
C {nfet.sym} 600 2160 0 0 {name=M39 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l_M39_153 lab=xA2}
C {devices/lab_pin.sym} 580 2160 0 0 {name=l_M39_154 lab=CA2}
C {devices/lab_pin.sym} 620 2190 0 1 {name=l_M39_155 lab=VSS}
C {devices/lab_pin.sym} 620 2160 0 1 {name=l_M39_156 lab=VSS}
T {TSPC stage 1, pull-down} 580 2205 0 0 0.15 0.15 {}
C {pfet.sym} 900 2160 0 0 {name=M40 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l_M40_157 lab=yA2}
C {devices/lab_pin.sym} 880 2160 0 0 {name=l_M40_158 lab=kA2}
C {devices/lab_pin.sym} 920 2190 0 1 {name=l_M40_159 lab=VDD}
C {devices/lab_pin.sym} 920 2160 0 1 {name=l_M40_160 lab=VDD}
T {TSPC stage 2: precharge while the clock is low} 880 2205 0 0 0.15 0.15 {}
C {nfet.sym} 0 2400 0 0 {name=M41 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l_M41_161 lab=yA2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l_M41_162 lab=xA2}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l_M41_163 lab=bA2}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l_M41_164 lab=VSS}
T {TSPC stage 2: evaluate NOT X at the rising clock} -20 2445 0 0 0.15 0.15 {}
C {nfet.sym} 300 2400 0 0 {name=M42 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l_M42_165 lab=bA2}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l_M42_166 lab=kA2}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l_M42_167 lab=VSS}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l_M42_168 lab=VSS}
T {TSPC stage 2, clocked foot} 280 2445 0 0 0.15 0.15 {}
C {pfet.sym} 600 2400 0 0 {name=M43 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l_M43_169 lab=CA2}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l_M43_170 lab=yA2}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l_M43_171 lab=VDD}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l_M43_172 lab=VDD}
T {TSPC stage 3: output = NOT Y while the clock is high, held while it is low; 2 fins drive the 1 fF wire so a count settles within about 100 ps at ss} 580 2445 0 0 0.15 0.15 {}
C {nfet.sym} 900 2400 0 0 {name=M44 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l_M44_173 lab=CA2}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l_M44_174 lab=kA2}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l_M44_175 lab=eA2}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l_M44_176 lab=VSS}
T {TSPC stage 3, clocked pull-down, 2 fins} 880 2445 0 0 0.15 0.15 {}
C {nfet.sym} 0 2640 0 0 {name=M45 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l_M45_177 lab=eA2}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l_M45_178 lab=yA2}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l_M45_179 lab=VSS}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l_M45_180 lab=VSS}
T {TSPC stage 3, pull-down, 2 fins} -20 2685 0 0 0.15 0.15 {}
C {nfet.sym} 300 2640 0 0 {name=M46 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 2610 0 1 {name=l_M46_181 lab=xA2}
C {devices/lab_pin.sym} 280 2640 0 0 {name=l_M46_182 lab=RST}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l_M46_183 lab=VSS}
C {devices/lab_pin.sym} 320 2640 0 1 {name=l_M46_184 lab=VSS}
T {reset: X low (no fight: its pull-up is off while the clock is high)} 280 2685 0 0 0.15 0.15 {}
C {pfet.sym} 600 2640 0 0 {name=M47 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 2610 0 1 {name=l_M47_185 lab=yA2}
C {devices/lab_pin.sym} 580 2640 0 0 {name=l_M47_186 lab=RSTN}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l_M47_187 lab=VDD}
C {devices/lab_pin.sym} 620 2640 0 1 {name=l_M47_188 lab=VDD}
T {reset: Y high, so the output goes low while the clock is high} 580 2685 0 0 0.15 0.15 {}
C {nfet.sym} 900 2640 0 0 {name=M48 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 2610 0 1 {name=l_M48_189 lab=CA2}
C {devices/lab_pin.sym} 880 2640 0 0 {name=l_M48_190 lab=RST}
C {devices/lab_pin.sym} 920 2670 0 1 {name=l_M48_191 lab=VSS}
C {devices/lab_pin.sym} 920 2640 0 1 {name=l_M48_192 lab=VSS}
T {reset: output low while the clock is low (stage 3 is off then)} 880 2685 0 0 0.15 0.15 {}
C {pfet.sym} 0 2880 0 0 {name=M49 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l_M49_193 lab=hB}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l_M49_194 lab=PM}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l_M49_195 lab=VDD}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l_M49_196 lab=VDD}
T {input inverter on the ring node: 1 fin keeps the load on stage 0 / M small} -20 2925 0 0 0.15 0.15 {}
C {nfet.sym} 300 2880 0 0 {name=M50 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 2850 0 1 {name=l_M50_197 lab=hB}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l_M50_198 lab=PM}
C {devices/lab_pin.sym} 320 2910 0 1 {name=l_M50_199 lab=VSS}
C {devices/lab_pin.sym} 320 2880 0 1 {name=l_M50_200 lab=VSS}
T {input inverter, pull-down} 280 2925 0 0 0.15 0.15 {}
C {pfet.sym} 600 2880 0 0 {name=M51 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 2850 0 1 {name=l_M51_201 lab=kB}
C {devices/lab_pin.sym} 580 2880 0 0 {name=l_M51_202 lab=hB}
C {devices/lab_pin.sym} 620 2910 0 1 {name=l_M51_203 lab=VDD}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l_M51_204 lab=VDD}
T {second inverter: the counter clock} 580 2925 0 0 0.15 0.15 {}
C {nfet.sym} 900 2880 0 0 {name=M52 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 2850 0 1 {name=l_M52_205 lab=kB}
C {devices/lab_pin.sym} 880 2880 0 0 {name=l_M52_206 lab=hB}
C {devices/lab_pin.sym} 920 2910 0 1 {name=l_M52_207 lab=VSS}
C {devices/lab_pin.sym} 920 2880 0 1 {name=l_M52_208 lab=VSS}
T {second inverter, pull-down} 880 2925 0 0 0.15 0.15 {}
C {pfet.sym} 0 3120 0 0 {name=M53 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l_M53_209 lab=hB}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l_M53_210 lab=kB}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l_M53_211 lab=VDD}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l_M53_212 lab=VDD}
T {keeper: twice the length, weaker than the input inverter, so the buffer has hysteresis and a frozen mid-level ring node resolves to one side} -20 3165 0 0 0.15 0.15 {}
C {nfet.sym} 300 3120 0 0 {name=M54 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 320 3090 0 1 {name=l_M54_213 lab=hB}
C {devices/lab_pin.sym} 280 3120 0 0 {name=l_M54_214 lab=kB}
C {devices/lab_pin.sym} 320 3150 0 1 {name=l_M54_215 lab=VSS}
C {devices/lab_pin.sym} 320 3120 0 1 {name=l_M54_216 lab=VSS}
T {keeper, pull-down} 280 3165 0 0 0.15 0.15 {}
C {pfet.sym} 600 3120 0 0 {name=M55 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 3090 0 1 {name=l_M55_217 lab=aB0}
C {devices/lab_pin.sym} 580 3120 0 0 {name=l_M55_218 lab=CB0}
C {devices/lab_pin.sym} 620 3150 0 1 {name=l_M55_219 lab=VDD}
C {devices/lab_pin.sym} 620 3120 0 1 {name=l_M55_220 lab=VDD}
T {TSPC stage 1 (D = output): X = NOT D while the clock is low; 1 fin, the clock edges are at least 2N steps apart} 580 3165 0 0 0.15 0.15 {}
C {pfet.sym} 900 3120 0 0 {name=M56 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 3090 0 1 {name=l_M56_221 lab=xB0}
C {devices/lab_pin.sym} 880 3120 0 0 {name=l_M56_222 lab=kB}
C {devices/lab_pin.sym} 920 3150 0 1 {name=l_M56_223 lab=aB0}
C {devices/lab_pin.sym} 920 3120 0 1 {name=l_M56_224 lab=VDD}
T {TSPC stage 1, clocked pull-up} 880 3165 0 0 0.15 0.15 {}
C {nfet.sym} 0 3360 0 0 {name=M57 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l_M57_225 lab=xB0}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l_M57_226 lab=CB0}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l_M57_227 lab=VSS}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l_M57_228 lab=VSS}
T {TSPC stage 1, pull-down} -20 3405 0 0 0.15 0.15 {}
C {pfet.sym} 300 3360 0 0 {name=M58 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 3330 0 1 {name=l_M58_229 lab=yB0}
C {devices/lab_pin.sym} 280 3360 0 0 {name=l_M58_230 lab=kB}
C {devices/lab_pin.sym} 320 3390 0 1 {name=l_M58_231 lab=VDD}
C {devices/lab_pin.sym} 320 3360 0 1 {name=l_M58_232 lab=VDD}
T {TSPC stage 2: precharge while the clock is low} 280 3405 0 0 0.15 0.15 {}
C {nfet.sym} 600 3360 0 0 {name=M59 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 3330 0 1 {name=l_M59_233 lab=yB0}
C {devices/lab_pin.sym} 580 3360 0 0 {name=l_M59_234 lab=xB0}
C {devices/lab_pin.sym} 620 3390 0 1 {name=l_M59_235 lab=bB0}
C {devices/lab_pin.sym} 620 3360 0 1 {name=l_M59_236 lab=VSS}
T {TSPC stage 2: evaluate NOT X at the rising clock} 580 3405 0 0 0.15 0.15 {}
C {nfet.sym} 900 3360 0 0 {name=M60 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 3330 0 1 {name=l_M60_237 lab=bB0}
C {devices/lab_pin.sym} 880 3360 0 0 {name=l_M60_238 lab=kB}
C {devices/lab_pin.sym} 920 3390 0 1 {name=l_M60_239 lab=VSS}
C {devices/lab_pin.sym} 920 3360 0 1 {name=l_M60_240 lab=VSS}
T {TSPC stage 2, clocked foot} 880 3405 0 0 0.15 0.15 {}
C {pfet.sym} 0 3600 0 0 {name=M61 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l_M61_241 lab=CB0}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l_M61_242 lab=yB0}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l_M61_243 lab=VDD}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l_M61_244 lab=VDD}
T {TSPC stage 3: output = NOT Y while the clock is high, held while it is low; 2 fins drive the 1 fF wire so a count settles within about 100 ps at ss} -20 3645 0 0 0.15 0.15 {}
C {nfet.sym} 300 3600 0 0 {name=M62 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 3570 0 1 {name=l_M62_245 lab=CB0}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l_M62_246 lab=kB}
C {devices/lab_pin.sym} 320 3630 0 1 {name=l_M62_247 lab=eB0}
C {devices/lab_pin.sym} 320 3600 0 1 {name=l_M62_248 lab=VSS}
T {TSPC stage 3, clocked pull-down, 2 fins} 280 3645 0 0 0.15 0.15 {}
C {nfet.sym} 600 3600 0 0 {name=M63 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l_M63_249 lab=eB0}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l_M63_250 lab=yB0}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l_M63_251 lab=VSS}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l_M63_252 lab=VSS}
T {TSPC stage 3, pull-down, 2 fins} 580 3645 0 0 0.15 0.15 {}
C {nfet.sym} 900 3600 0 0 {name=M64 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 3570 0 1 {name=l_M64_253 lab=xB0}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l_M64_254 lab=RST}
C {devices/lab_pin.sym} 920 3630 0 1 {name=l_M64_255 lab=VSS}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l_M64_256 lab=VSS}
T {reset: X low (no fight: its pull-up is off while the clock is high)} 880 3645 0 0 0.15 0.15 {}
C {pfet.sym} 0 3840 0 0 {name=M65 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 3810 0 1 {name=l_M65_257 lab=yB0}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l_M65_258 lab=RSTN}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l_M65_259 lab=VDD}
C {devices/lab_pin.sym} 20 3840 0 1 {name=l_M65_260 lab=VDD}
T {reset: Y high, so the output goes low while the clock is high} -20 3885 0 0 0.15 0.15 {}
C {nfet.sym} 300 3840 0 0 {name=M66 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 3810 0 1 {name=l_M66_261 lab=CB0}
C {devices/lab_pin.sym} 280 3840 0 0 {name=l_M66_262 lab=RST}
C {devices/lab_pin.sym} 320 3870 0 1 {name=l_M66_263 lab=VSS}
C {devices/lab_pin.sym} 320 3840 0 1 {name=l_M66_264 lab=VSS}
T {reset: output low while the clock is low (stage 3 is off then)} 280 3885 0 0 0.15 0.15 {}
C {pfet.sym} 600 3840 0 0 {name=M67 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 3810 0 1 {name=l_M67_265 lab=kB1}
C {devices/lab_pin.sym} 580 3840 0 0 {name=l_M67_266 lab=CB0}
C {devices/lab_pin.sym} 620 3870 0 1 {name=l_M67_267 lab=VDD}
C {devices/lab_pin.sym} 620 3840 0 1 {name=l_M67_268 lab=VDD}
T {carry inverter: the next bit toggles when this one falls} 580 3885 0 0 0.15 0.15 {}
C {nfet.sym} 900 3840 0 0 {name=M68 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 3810 0 1 {name=l_M68_269 lab=kB1}
C {devices/lab_pin.sym} 880 3840 0 0 {name=l_M68_270 lab=CB0}
C {devices/lab_pin.sym} 920 3870 0 1 {name=l_M68_271 lab=VSS}
C {devices/lab_pin.sym} 920 3840 0 1 {name=l_M68_272 lab=VSS}
T {carry inverter, pull-down} 880 3885 0 0 0.15 0.15 {}
C {pfet.sym} 0 4080 0 0 {name=M69 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 4050 0 1 {name=l_M69_273 lab=aB1}
C {devices/lab_pin.sym} -20 4080 0 0 {name=l_M69_274 lab=CB1}
C {devices/lab_pin.sym} 20 4110 0 1 {name=l_M69_275 lab=VDD}
C {devices/lab_pin.sym} 20 4080 0 1 {name=l_M69_276 lab=VDD}
T {TSPC stage 1 (D = output): X = NOT D while the clock is low; 1 fin, the clock edges are at least 2N steps apart} -20 4125 0 0 0.15 0.15 {}
C {pfet.sym} 300 4080 0 0 {name=M70 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 4050 0 1 {name=l_M70_277 lab=xB1}
C {devices/lab_pin.sym} 280 4080 0 0 {name=l_M70_278 lab=kB1}
C {devices/lab_pin.sym} 320 4110 0 1 {name=l_M70_279 lab=aB1}
C {devices/lab_pin.sym} 320 4080 0 1 {name=l_M70_280 lab=VDD}
T {TSPC stage 1, clocked pull-up} 280 4125 0 0 0.15 0.15 {}
C {nfet.sym} 600 4080 0 0 {name=M71 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 4050 0 1 {name=l_M71_281 lab=xB1}
C {devices/lab_pin.sym} 580 4080 0 0 {name=l_M71_282 lab=CB1}
C {devices/lab_pin.sym} 620 4110 0 1 {name=l_M71_283 lab=VSS}
C {devices/lab_pin.sym} 620 4080 0 1 {name=l_M71_284 lab=VSS}
T {TSPC stage 1, pull-down} 580 4125 0 0 0.15 0.15 {}
C {pfet.sym} 900 4080 0 0 {name=M72 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 4050 0 1 {name=l_M72_285 lab=yB1}
C {devices/lab_pin.sym} 880 4080 0 0 {name=l_M72_286 lab=kB1}
C {devices/lab_pin.sym} 920 4110 0 1 {name=l_M72_287 lab=VDD}
C {devices/lab_pin.sym} 920 4080 0 1 {name=l_M72_288 lab=VDD}
T {TSPC stage 2: precharge while the clock is low} 880 4125 0 0 0.15 0.15 {}
C {nfet.sym} 0 4320 0 0 {name=M73 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 4290 0 1 {name=l_M73_289 lab=yB1}
C {devices/lab_pin.sym} -20 4320 0 0 {name=l_M73_290 lab=xB1}
C {devices/lab_pin.sym} 20 4350 0 1 {name=l_M73_291 lab=bB1}
C {devices/lab_pin.sym} 20 4320 0 1 {name=l_M73_292 lab=VSS}
T {TSPC stage 2: evaluate NOT X at the rising clock} -20 4365 0 0 0.15 0.15 {}
C {nfet.sym} 300 4320 0 0 {name=M74 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 4290 0 1 {name=l_M74_293 lab=bB1}
C {devices/lab_pin.sym} 280 4320 0 0 {name=l_M74_294 lab=kB1}
C {devices/lab_pin.sym} 320 4350 0 1 {name=l_M74_295 lab=VSS}
C {devices/lab_pin.sym} 320 4320 0 1 {name=l_M74_296 lab=VSS}
T {TSPC stage 2, clocked foot} 280 4365 0 0 0.15 0.15 {}
C {pfet.sym} 600 4320 0 0 {name=M75 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 4290 0 1 {name=l_M75_297 lab=CB1}
C {devices/lab_pin.sym} 580 4320 0 0 {name=l_M75_298 lab=yB1}
C {devices/lab_pin.sym} 620 4350 0 1 {name=l_M75_299 lab=VDD}
C {devices/lab_pin.sym} 620 4320 0 1 {name=l_M75_300 lab=VDD}
T {TSPC stage 3: output = NOT Y while the clock is high, held while it is low; 2 fins drive the 1 fF wire so a count settles within about 100 ps at ss} 580 4365 0 0 0.15 0.15 {}
C {nfet.sym} 900 4320 0 0 {name=M76 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 4290 0 1 {name=l_M76_301 lab=CB1}
C {devices/lab_pin.sym} 880 4320 0 0 {name=l_M76_302 lab=kB1}
C {devices/lab_pin.sym} 920 4350 0 1 {name=l_M76_303 lab=eB1}
C {devices/lab_pin.sym} 920 4320 0 1 {name=l_M76_304 lab=VSS}
T {TSPC stage 3, clocked pull-down, 2 fins} 880 4365 0 0 0.15 0.15 {}
C {nfet.sym} 0 4560 0 0 {name=M77 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 4530 0 1 {name=l_M77_305 lab=eB1}
C {devices/lab_pin.sym} -20 4560 0 0 {name=l_M77_306 lab=yB1}
C {devices/lab_pin.sym} 20 4590 0 1 {name=l_M77_307 lab=VSS}
C {devices/lab_pin.sym} 20 4560 0 1 {name=l_M77_308 lab=VSS}
T {TSPC stage 3, pull-down, 2 fins} -20 4605 0 0 0.15 0.15 {}
C {nfet.sym} 300 4560 0 0 {name=M78 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 4530 0 1 {name=l_M78_309 lab=xB1}
C {devices/lab_pin.sym} 280 4560 0 0 {name=l_M78_310 lab=RST}
C {devices/lab_pin.sym} 320 4590 0 1 {name=l_M78_311 lab=VSS}
C {devices/lab_pin.sym} 320 4560 0 1 {name=l_M78_312 lab=VSS}
T {reset: X low (no fight: its pull-up is off while the clock is high)} 280 4605 0 0 0.15 0.15 {}
C {pfet.sym} 600 4560 0 0 {name=M79 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 4530 0 1 {name=l_M79_313 lab=yB1}
C {devices/lab_pin.sym} 580 4560 0 0 {name=l_M79_314 lab=RSTN}
C {devices/lab_pin.sym} 620 4590 0 1 {name=l_M79_315 lab=VDD}
C {devices/lab_pin.sym} 620 4560 0 1 {name=l_M79_316 lab=VDD}
T {reset: Y high, so the output goes low while the clock is high} 580 4605 0 0 0.15 0.15 {}
C {nfet.sym} 900 4560 0 0 {name=M80 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 4530 0 1 {name=l_M80_317 lab=CB1}
C {devices/lab_pin.sym} 880 4560 0 0 {name=l_M80_318 lab=RST}
C {devices/lab_pin.sym} 920 4590 0 1 {name=l_M80_319 lab=VSS}
C {devices/lab_pin.sym} 920 4560 0 1 {name=l_M80_320 lab=VSS}
T {reset: output low while the clock is low (stage 3 is off then)} 880 4605 0 0 0.15 0.15 {}
C {pfet.sym} 0 4800 0 0 {name=M81 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l_M81_321 lab=kB2}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l_M81_322 lab=CB1}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l_M81_323 lab=VDD}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l_M81_324 lab=VDD}
T {carry inverter: the next bit toggles when this one falls} -20 4845 0 0 0.15 0.15 {}
C {nfet.sym} 300 4800 0 0 {name=M82 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 4770 0 1 {name=l_M82_325 lab=kB2}
C {devices/lab_pin.sym} 280 4800 0 0 {name=l_M82_326 lab=CB1}
C {devices/lab_pin.sym} 320 4830 0 1 {name=l_M82_327 lab=VSS}
C {devices/lab_pin.sym} 320 4800 0 1 {name=l_M82_328 lab=VSS}
T {carry inverter, pull-down} 280 4845 0 0 0.15 0.15 {}
C {pfet.sym} 600 4800 0 0 {name=M83 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 4770 0 1 {name=l_M83_329 lab=aB2}
C {devices/lab_pin.sym} 580 4800 0 0 {name=l_M83_330 lab=CB2}
C {devices/lab_pin.sym} 620 4830 0 1 {name=l_M83_331 lab=VDD}
C {devices/lab_pin.sym} 620 4800 0 1 {name=l_M83_332 lab=VDD}
T {TSPC stage 1 (D = output): X = NOT D while the clock is low; 1 fin, the clock edges are at least 2N steps apart} 580 4845 0 0 0.15 0.15 {}
C {pfet.sym} 900 4800 0 0 {name=M84 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 4770 0 1 {name=l_M84_333 lab=xB2}
C {devices/lab_pin.sym} 880 4800 0 0 {name=l_M84_334 lab=kB2}
C {devices/lab_pin.sym} 920 4830 0 1 {name=l_M84_335 lab=aB2}
C {devices/lab_pin.sym} 920 4800 0 1 {name=l_M84_336 lab=VDD}
T {TSPC stage 1, clocked pull-up} 880 4845 0 0 0.15 0.15 {}
C {nfet.sym} 0 5040 0 0 {name=M85 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 5010 0 1 {name=l_M85_337 lab=xB2}
C {devices/lab_pin.sym} -20 5040 0 0 {name=l_M85_338 lab=CB2}
C {devices/lab_pin.sym} 20 5070 0 1 {name=l_M85_339 lab=VSS}
C {devices/lab_pin.sym} 20 5040 0 1 {name=l_M85_340 lab=VSS}
T {TSPC stage 1, pull-down} -20 5085 0 0 0.15 0.15 {}
C {pfet.sym} 300 5040 0 0 {name=M86 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 5010 0 1 {name=l_M86_341 lab=yB2}
C {devices/lab_pin.sym} 280 5040 0 0 {name=l_M86_342 lab=kB2}
C {devices/lab_pin.sym} 320 5070 0 1 {name=l_M86_343 lab=VDD}
C {devices/lab_pin.sym} 320 5040 0 1 {name=l_M86_344 lab=VDD}
T {TSPC stage 2: precharge while the clock is low} 280 5085 0 0 0.15 0.15 {}
C {nfet.sym} 600 5040 0 0 {name=M87 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 5010 0 1 {name=l_M87_345 lab=yB2}
C {devices/lab_pin.sym} 580 5040 0 0 {name=l_M87_346 lab=xB2}
C {devices/lab_pin.sym} 620 5070 0 1 {name=l_M87_347 lab=bB2}
C {devices/lab_pin.sym} 620 5040 0 1 {name=l_M87_348 lab=VSS}
T {TSPC stage 2: evaluate NOT X at the rising clock} 580 5085 0 0 0.15 0.15 {}
C {nfet.sym} 900 5040 0 0 {name=M88 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 5010 0 1 {name=l_M88_349 lab=bB2}
C {devices/lab_pin.sym} 880 5040 0 0 {name=l_M88_350 lab=kB2}
C {devices/lab_pin.sym} 920 5070 0 1 {name=l_M88_351 lab=VSS}
C {devices/lab_pin.sym} 920 5040 0 1 {name=l_M88_352 lab=VSS}
T {TSPC stage 2, clocked foot} 880 5085 0 0 0.15 0.15 {}
C {pfet.sym} 0 5280 0 0 {name=M89 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 5250 0 1 {name=l_M89_353 lab=CB2}
C {devices/lab_pin.sym} -20 5280 0 0 {name=l_M89_354 lab=yB2}
C {devices/lab_pin.sym} 20 5310 0 1 {name=l_M89_355 lab=VDD}
C {devices/lab_pin.sym} 20 5280 0 1 {name=l_M89_356 lab=VDD}
T {TSPC stage 3: output = NOT Y while the clock is high, held while it is low; 2 fins drive the 1 fF wire so a count settles within about 100 ps at ss} -20 5325 0 0 0.15 0.15 {}
C {nfet.sym} 300 5280 0 0 {name=M90 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 5250 0 1 {name=l_M90_357 lab=CB2}
C {devices/lab_pin.sym} 280 5280 0 0 {name=l_M90_358 lab=kB2}
C {devices/lab_pin.sym} 320 5310 0 1 {name=l_M90_359 lab=eB2}
C {devices/lab_pin.sym} 320 5280 0 1 {name=l_M90_360 lab=VSS}
T {TSPC stage 3, clocked pull-down, 2 fins} 280 5325 0 0 0.15 0.15 {}
C {nfet.sym} 600 5280 0 0 {name=M91 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 5250 0 1 {name=l_M91_361 lab=eB2}
C {devices/lab_pin.sym} 580 5280 0 0 {name=l_M91_362 lab=yB2}
C {devices/lab_pin.sym} 620 5310 0 1 {name=l_M91_363 lab=VSS}
C {devices/lab_pin.sym} 620 5280 0 1 {name=l_M91_364 lab=VSS}
T {TSPC stage 3, pull-down, 2 fins} 580 5325 0 0 0.15 0.15 {}
C {nfet.sym} 900 5280 0 0 {name=M92 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 5250 0 1 {name=l_M92_365 lab=xB2}
C {devices/lab_pin.sym} 880 5280 0 0 {name=l_M92_366 lab=RST}
C {devices/lab_pin.sym} 920 5310 0 1 {name=l_M92_367 lab=VSS}
C {devices/lab_pin.sym} 920 5280 0 1 {name=l_M92_368 lab=VSS}
T {reset: X low (no fight: its pull-up is off while the clock is high)} 880 5325 0 0 0.15 0.15 {}
C {pfet.sym} 0 5520 0 0 {name=M93 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 5490 0 1 {name=l_M93_369 lab=yB2}
C {devices/lab_pin.sym} -20 5520 0 0 {name=l_M93_370 lab=RSTN}
C {devices/lab_pin.sym} 20 5550 0 1 {name=l_M93_371 lab=VDD}
C {devices/lab_pin.sym} 20 5520 0 1 {name=l_M93_372 lab=VDD}
T {reset: Y high, so the output goes low while the clock is high} -20 5565 0 0 0.15 0.15 {}
C {nfet.sym} 300 5520 0 0 {name=M94 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 5490 0 1 {name=l_M94_373 lab=CB2}
C {devices/lab_pin.sym} 280 5520 0 0 {name=l_M94_374 lab=RST}
C {devices/lab_pin.sym} 320 5550 0 1 {name=l_M94_375 lab=VSS}
C {devices/lab_pin.sym} 320 5520 0 1 {name=l_M94_376 lab=VSS}
T {reset: output low while the clock is low (stage 3 is off then)} 280 5565 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 5820 0 0 {name=C_hA value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 5790 0 0 {name=l_c_hA lab=hA}
C {devices/lab_pin.sym} 0 5850 0 0 {name=l_c_hA_m lab=VSS}
C {devices/capa.sym} 120 5820 0 0 {name=C_kA value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 120 5790 0 0 {name=l_c_kA lab=kA}
C {devices/lab_pin.sym} 120 5850 0 0 {name=l_c_kA_m lab=VSS}
C {devices/capa.sym} 240 5820 0 0 {name=C_aA0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 240 5790 0 0 {name=l_c_aA0 lab=aA0}
C {devices/lab_pin.sym} 240 5850 0 0 {name=l_c_aA0_m lab=VSS}
C {devices/capa.sym} 360 5820 0 0 {name=C_xA0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 5790 0 0 {name=l_c_xA0 lab=xA0}
C {devices/lab_pin.sym} 360 5850 0 0 {name=l_c_xA0_m lab=VSS}
C {devices/capa.sym} 480 5820 0 0 {name=C_yA0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 480 5790 0 0 {name=l_c_yA0 lab=yA0}
C {devices/lab_pin.sym} 480 5850 0 0 {name=l_c_yA0_m lab=VSS}
C {devices/capa.sym} 600 5820 0 0 {name=C_bA0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 600 5790 0 0 {name=l_c_bA0 lab=bA0}
C {devices/lab_pin.sym} 600 5850 0 0 {name=l_c_bA0_m lab=VSS}
C {devices/capa.sym} 720 5820 0 0 {name=C_eA0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 5790 0 0 {name=l_c_eA0 lab=eA0}
C {devices/lab_pin.sym} 720 5850 0 0 {name=l_c_eA0_m lab=VSS}
C {devices/capa.sym} 840 5820 0 0 {name=C_kA1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 840 5790 0 0 {name=l_c_kA1 lab=kA1}
C {devices/lab_pin.sym} 840 5850 0 0 {name=l_c_kA1_m lab=VSS}
C {devices/capa.sym} 960 5820 0 0 {name=C_aA1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 960 5790 0 0 {name=l_c_aA1 lab=aA1}
C {devices/lab_pin.sym} 960 5850 0 0 {name=l_c_aA1_m lab=VSS}
C {devices/capa.sym} 1080 5820 0 0 {name=C_xA1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 5790 0 0 {name=l_c_xA1 lab=xA1}
C {devices/lab_pin.sym} 1080 5850 0 0 {name=l_c_xA1_m lab=VSS}
C {devices/capa.sym} 1200 5820 0 0 {name=C_yA1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 5790 0 0 {name=l_c_yA1 lab=yA1}
C {devices/lab_pin.sym} 1200 5850 0 0 {name=l_c_yA1_m lab=VSS}
C {devices/capa.sym} 1320 5820 0 0 {name=C_bA1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1320 5790 0 0 {name=l_c_bA1 lab=bA1}
C {devices/lab_pin.sym} 1320 5850 0 0 {name=l_c_bA1_m lab=VSS}
C {devices/capa.sym} 1440 5820 0 0 {name=C_eA1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1440 5790 0 0 {name=l_c_eA1 lab=eA1}
C {devices/lab_pin.sym} 1440 5850 0 0 {name=l_c_eA1_m lab=VSS}
C {devices/capa.sym} 1560 5820 0 0 {name=C_kA2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1560 5790 0 0 {name=l_c_kA2 lab=kA2}
C {devices/lab_pin.sym} 1560 5850 0 0 {name=l_c_kA2_m lab=VSS}
C {devices/capa.sym} 1680 5820 0 0 {name=C_aA2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1680 5790 0 0 {name=l_c_aA2 lab=aA2}
C {devices/lab_pin.sym} 1680 5850 0 0 {name=l_c_aA2_m lab=VSS}
C {devices/capa.sym} 1800 5820 0 0 {name=C_xA2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1800 5790 0 0 {name=l_c_xA2 lab=xA2}
C {devices/lab_pin.sym} 1800 5850 0 0 {name=l_c_xA2_m lab=VSS}
C {devices/capa.sym} 1920 5820 0 0 {name=C_yA2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1920 5790 0 0 {name=l_c_yA2 lab=yA2}
C {devices/lab_pin.sym} 1920 5850 0 0 {name=l_c_yA2_m lab=VSS}
C {devices/capa.sym} 2040 5820 0 0 {name=C_bA2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2040 5790 0 0 {name=l_c_bA2 lab=bA2}
C {devices/lab_pin.sym} 2040 5850 0 0 {name=l_c_bA2_m lab=VSS}
C {devices/capa.sym} 2160 5820 0 0 {name=C_eA2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2160 5790 0 0 {name=l_c_eA2 lab=eA2}
C {devices/lab_pin.sym} 2160 5850 0 0 {name=l_c_eA2_m lab=VSS}
C {devices/capa.sym} 2280 5820 0 0 {name=C_hB value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2280 5790 0 0 {name=l_c_hB lab=hB}
C {devices/lab_pin.sym} 2280 5850 0 0 {name=l_c_hB_m lab=VSS}
C {devices/capa.sym} 2400 5820 0 0 {name=C_kB value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2400 5790 0 0 {name=l_c_kB lab=kB}
C {devices/lab_pin.sym} 2400 5850 0 0 {name=l_c_kB_m lab=VSS}
C {devices/capa.sym} 2520 5820 0 0 {name=C_aB0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2520 5790 0 0 {name=l_c_aB0 lab=aB0}
C {devices/lab_pin.sym} 2520 5850 0 0 {name=l_c_aB0_m lab=VSS}
C {devices/capa.sym} 2640 5820 0 0 {name=C_xB0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2640 5790 0 0 {name=l_c_xB0 lab=xB0}
C {devices/lab_pin.sym} 2640 5850 0 0 {name=l_c_xB0_m lab=VSS}
C {devices/capa.sym} 2760 5820 0 0 {name=C_yB0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2760 5790 0 0 {name=l_c_yB0 lab=yB0}
C {devices/lab_pin.sym} 2760 5850 0 0 {name=l_c_yB0_m lab=VSS}
C {devices/capa.sym} 2880 5820 0 0 {name=C_bB0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 2880 5790 0 0 {name=l_c_bB0 lab=bB0}
C {devices/lab_pin.sym} 2880 5850 0 0 {name=l_c_bB0_m lab=VSS}
C {devices/capa.sym} 3000 5820 0 0 {name=C_eB0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3000 5790 0 0 {name=l_c_eB0 lab=eB0}
C {devices/lab_pin.sym} 3000 5850 0 0 {name=l_c_eB0_m lab=VSS}
C {devices/capa.sym} 3120 5820 0 0 {name=C_kB1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3120 5790 0 0 {name=l_c_kB1 lab=kB1}
C {devices/lab_pin.sym} 3120 5850 0 0 {name=l_c_kB1_m lab=VSS}
C {devices/capa.sym} 3240 5820 0 0 {name=C_aB1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3240 5790 0 0 {name=l_c_aB1 lab=aB1}
C {devices/lab_pin.sym} 3240 5850 0 0 {name=l_c_aB1_m lab=VSS}
C {devices/capa.sym} 3360 5820 0 0 {name=C_xB1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3360 5790 0 0 {name=l_c_xB1 lab=xB1}
C {devices/lab_pin.sym} 3360 5850 0 0 {name=l_c_xB1_m lab=VSS}
C {devices/capa.sym} 3480 5820 0 0 {name=C_yB1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3480 5790 0 0 {name=l_c_yB1 lab=yB1}
C {devices/lab_pin.sym} 3480 5850 0 0 {name=l_c_yB1_m lab=VSS}
C {devices/capa.sym} 3600 5820 0 0 {name=C_bB1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3600 5790 0 0 {name=l_c_bB1 lab=bB1}
C {devices/lab_pin.sym} 3600 5850 0 0 {name=l_c_bB1_m lab=VSS}
C {devices/capa.sym} 3720 5820 0 0 {name=C_eB1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3720 5790 0 0 {name=l_c_eB1 lab=eB1}
C {devices/lab_pin.sym} 3720 5850 0 0 {name=l_c_eB1_m lab=VSS}
C {devices/capa.sym} 3840 5820 0 0 {name=C_kB2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3840 5790 0 0 {name=l_c_kB2 lab=kB2}
C {devices/lab_pin.sym} 3840 5850 0 0 {name=l_c_kB2_m lab=VSS}
C {devices/capa.sym} 3960 5820 0 0 {name=C_aB2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 3960 5790 0 0 {name=l_c_aB2 lab=aB2}
C {devices/lab_pin.sym} 3960 5850 0 0 {name=l_c_aB2_m lab=VSS}
C {devices/capa.sym} 4080 5820 0 0 {name=C_xB2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 4080 5790 0 0 {name=l_c_xB2 lab=xB2}
C {devices/lab_pin.sym} 4080 5850 0 0 {name=l_c_xB2_m lab=VSS}
C {devices/capa.sym} 4200 5820 0 0 {name=C_yB2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 4200 5790 0 0 {name=l_c_yB2 lab=yB2}
C {devices/lab_pin.sym} 4200 5850 0 0 {name=l_c_yB2_m lab=VSS}
C {devices/capa.sym} 4320 5820 0 0 {name=C_bB2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 4320 5790 0 0 {name=l_c_bB2 lab=bB2}
C {devices/lab_pin.sym} 4320 5850 0 0 {name=l_c_bB2_m lab=VSS}
C {devices/capa.sym} 4440 5820 0 0 {name=C_eB2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 4440 5790 0 0 {name=l_c_eB2 lab=eB2}
C {devices/lab_pin.sym} 4440 5850 0 0 {name=l_c_eB2_m lab=VSS}
C {devices/capa.sym} 4560 5820 0 0 {name=C_RST value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 4560 5790 0 0 {name=l_c_RST lab=RST}
C {devices/lab_pin.sym} 4560 5850 0 0 {name=l_c_RST_m lab=VSS}
T {Local nets carry 0.15 fF each (wire load, scaled by wscale).} 0 5870 0 0 0.15 0.15 {}
T {gro_cnt: two 3-bit ripple counters of rising edges, CA on P0 and CB on PM, cleared together by RSTN (low).} -400 5910 0 0 0.2 0.2 {}
T {Each bit is a true single-phase clocked flop with D = its own output. A hysteresis buffer on each ring node resolves a node frozen mid-level to one side, so an edge is counted once.} -400 5935 0 0 0.2 0.2 {}
T {The counters need no gate of their own: their clocks are ring nodes, which stop while EN is low. EN is carried as a port for the interface and is not used inside.} -400 5960 0 0 0.2 0.2 {}
T {CA and CB are outputs of dynamic nodes held over the hold time; each drives the 1 fF wire to the logic.} -400 5985 0 0 0.2 0.2 {}

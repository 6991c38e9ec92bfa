v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_B4 lab=B4}
C {devices/ipin.sym} -400 40 0 0 {name=p_B3 lab=B3}
C {devices/ipin.sym} -400 80 0 0 {name=p_B2 lab=B2}
C {devices/ipin.sym} -400 120 0 0 {name=p_B1 lab=B1}
C {devices/ipin.sym} -400 160 0 0 {name=p_B0 lab=B0}
C {devices/iopin.sym} -400 200 0 0 {name=p_P0 lab=P0}
C {devices/iopin.sym} -400 240 0 0 {name=p_P1 lab=P1}
C {devices/iopin.sym} -400 280 0 0 {name=p_P2 lab=P2}
C {devices/iopin.sym} -400 320 0 0 {name=p_P3 lab=P3}
C {devices/iopin.sym} -400 360 0 0 {name=p_N0 lab=N0}
C {devices/iopin.sym} -400 400 0 0 {name=p_N1 lab=N1}
C {devices/iopin.sym} -400 440 0 0 {name=p_N2 lab=N2}
C {devices/iopin.sym} -400 480 0 0 {name=p_N3 lab=N3}
C {devices/iopin.sym} -400 520 0 0 {name=p_VSS lab=VSS}
C {nfet.sym} 0 0 0 0 {name=MP00 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=p0b0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=B0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {switch bit 0: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 0 0 0 {name=MP01 model=nmos_rvt l=20n nfin=7}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=p0b1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=B1}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {switch bit 1: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 0 0 0 {name=MP02 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=p0b2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=B2}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {switch bit 2: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 0 0 0 {name=MP03 model=nmos_rvt l=20n nfin=29}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=p0b3}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=B3}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {switch bit 3: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 45 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 200 0 0 {name=MP04 model=nmos_rvt l=20n nfin=58}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=p0b4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=B4}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {switch bit 4: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 200 0 0 {name=MP10 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=p1b0}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=B0}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=VSS}
T {switch bit 0: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 200 0 0 {name=MP11 model=nmos_rvt l=20n nfin=7}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 lab=p1b1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 lab=B1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l28 lab=VSS}
T {switch bit 1: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 200 0 0 {name=MP12 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l29 lab=p1b2}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 lab=B2}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l32 lab=VSS}
T {switch bit 2: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 400 0 0 {name=MP13 model=nmos_rvt l=20n nfin=29}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=p1b3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=B3}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {switch bit 3: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 400 0 0 {name=MP14 model=nmos_rvt l=20n nfin=58}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=p1b4}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=B4}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
T {switch bit 4: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 400 0 0 {name=MP20 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 lab=p2b0}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 lab=B0}
C {devices/lab_pin.sym} 740 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l44 lab=VSS}
T {switch bit 0: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 400 0 0 {name=MP21 model=nmos_rvt l=20n nfin=7}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l45 lab=p2b1}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l46 lab=B1}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l48 lab=VSS}
T {switch bit 1: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 445 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 600 0 0 {name=MP22 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=p2b2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=B2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {switch bit 2: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 600 0 0 {name=MP23 model=nmos_rvt l=20n nfin=29}
C {devices/lab_pin.sym} 380 570 0 1 {name=l53 lab=p2b3}
C {devices/lab_pin.sym} 340 600 0 0 {name=l54 lab=B3}
C {devices/lab_pin.sym} 380 630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 380 600 0 1 {name=l56 lab=VSS}
T {switch bit 3: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 600 0 0 {name=MP24 model=nmos_rvt l=20n nfin=58}
C {devices/lab_pin.sym} 740 570 0 1 {name=l57 lab=p2b4}
C {devices/lab_pin.sym} 700 600 0 0 {name=l58 lab=B4}
C {devices/lab_pin.sym} 740 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l60 lab=VSS}
T {switch bit 4: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 600 0 0 {name=MP30 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l61 lab=p3b0}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l62 lab=B0}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l64 lab=VSS}
T {switch bit 0: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 800 0 0 {name=MP31 model=nmos_rvt l=20n nfin=7}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=p3b1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=B1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {switch bit 1: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 800 0 0 {name=MP32 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 380 770 0 1 {name=l69 lab=p3b2}
C {devices/lab_pin.sym} 340 800 0 0 {name=l70 lab=B2}
C {devices/lab_pin.sym} 380 830 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 380 800 0 1 {name=l72 lab=VSS}
T {switch bit 2: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 800 0 0 {name=MP33 model=nmos_rvt l=20n nfin=29}
C {devices/lab_pin.sym} 740 770 0 1 {name=l73 lab=p3b3}
C {devices/lab_pin.sym} 700 800 0 0 {name=l74 lab=B3}
C {devices/lab_pin.sym} 740 830 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 740 800 0 1 {name=l76 lab=VSS}
T {switch bit 3: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 800 0 0 {name=MP34 model=nmos_rvt l=20n nfin=58}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l77 lab=p3b4}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l78 lab=B4}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l80 lab=VSS}
T {switch bit 4: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 845 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1000 0 0 {name=MN00 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=n0b0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=B0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
T {switch bit 0: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1000 0 0 {name=MN01 model=nmos_rvt l=20n nfin=7}
C {devices/lab_pin.sym} 380 970 0 1 {name=l85 lab=n0b1}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l86 lab=B1}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l88 lab=VSS}
T {switch bit 1: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1000 0 0 {name=MN02 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 740 970 0 1 {name=l89 lab=n0b2}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l90 lab=B2}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l92 lab=VSS}
T {switch bit 2: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1000 0 0 {name=MN03 model=nmos_rvt l=20n nfin=29}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l93 lab=n0b3}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l94 lab=B3}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l96 lab=VSS}
T {switch bit 3: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 1045 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1200 0 0 {name=MN04 model=nmos_rvt l=20n nfin=58}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=n0b4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=B4}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {switch bit 4: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1200 0 0 {name=MN10 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l101 lab=n1b0}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l102 lab=B0}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l104 lab=VSS}
T {switch bit 0: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1200 0 0 {name=MN11 model=nmos_rvt l=20n nfin=7}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l105 lab=n1b1}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l106 lab=B1}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l108 lab=VSS}
T {switch bit 1: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1200 0 0 {name=MN12 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l109 lab=n1b2}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l110 lab=B2}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l112 lab=VSS}
T {switch bit 2: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 1245 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1400 0 0 {name=MN13 model=nmos_rvt l=20n nfin=29}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 lab=n1b3}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=B3}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l116 lab=VSS}
T {switch bit 3: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1400 0 0 {name=MN14 model=nmos_rvt l=20n nfin=58}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l117 lab=n1b4}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l118 lab=B4}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l120 lab=VSS}
T {switch bit 4: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1400 0 0 {name=MN20 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l121 lab=n2b0}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l122 lab=B0}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l124 lab=VSS}
T {switch bit 0: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1400 0 0 {name=MN21 model=nmos_rvt l=20n nfin=7}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l125 lab=n2b1}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l126 lab=B1}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l128 lab=VSS}
T {switch bit 1: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 1445 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1600 0 0 {name=MN22 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l129 lab=n2b2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=B2}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 lab=VSS}
T {switch bit 2: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1600 0 0 {name=MN23 model=nmos_rvt l=20n nfin=29}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l133 lab=n2b3}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l134 lab=B3}
C {devices/lab_pin.sym} 380 1630 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l136 lab=VSS}
T {switch bit 3: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1600 0 0 {name=MN24 model=nmos_rvt l=20n nfin=58}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l137 lab=n2b4}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l138 lab=B4}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l140 lab=VSS}
T {switch bit 4: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1600 0 0 {name=MN30 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l141 lab=n3b0}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l142 lab=B0}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1100 1600 0 1 {name=l144 lab=VSS}
T {switch bit 0: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 1645 0 0 0 0.12 0.12 {}
C {nfet.sym} 0 1800 0 0 {name=MN31 model=nmos_rvt l=20n nfin=7}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l145 lab=n3b1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=B1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l148 lab=VSS}
T {switch bit 1: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} -20 1845 0 0 0 0.12 0.12 {}
C {nfet.sym} 360 1800 0 0 {name=MN32 model=nmos_rvt l=20n nfin=14}
C {devices/lab_pin.sym} 380 1770 0 1 {name=l149 lab=n3b2}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l150 lab=B2}
C {devices/lab_pin.sym} 380 1830 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 380 1800 0 1 {name=l152 lab=VSS}
T {switch bit 2: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 340 1845 0 0 0 0.12 0.12 {}
C {nfet.sym} 720 1800 0 0 {name=MN33 model=nmos_rvt l=20n nfin=29}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l153 lab=n3b3}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l154 lab=B3}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l156 lab=VSS}
T {switch bit 3: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 700 1845 0 0 0 0.12 0.12 {}
C {nfet.sym} 1080 1800 0 0 {name=MN34 model=nmos_rvt l=20n nfin=58}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l157 lab=n3b4}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l158 lab=B4}
C {devices/lab_pin.sym} 1100 1830 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1100 1800 0 1 {name=l160 lab=VSS}
T {switch bit 4: about 4 fins an LSB (3 for 10 fF; 4, 7, 14, 29, 58 sized for a 12 fF unit and kept with 14 fF), Ron x C about 5 ps; rvt keeps the floating plate from conducting when off} 1060 1845 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 2100 0 0 {name=C_P0_fix value="\{50f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l161 lab=P0}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l162 lab=VSS}
T {fixed load 50 fF: sets the top band (5.43 GHz at ss, 125 C, with the buffers), 20 percent above 4.5 GHz, about four sigma of the spread that the specification's mismatch gives there (4 percent rms); with 90 fF and the first ring a die with ordinary offsets on the bias and header read 4.45 GHz. Less fixed load widens the range: band 0 gains more than band 31} 10 2135 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 2100 0 0 {name=C_P0_0 value="\{14f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 180 2070 0 0 {name=l163 lab=P0}
C {devices/lab_pin.sym} 180 2130 0 0 {name=l164 lab=p0b0}
T {band bit 0: 14f x 1; 14 fF x 31 takes ff at 125 C to 2.60 GHz, so the highest of the mismatch seeds there reads 2.88 GHz (12 fF left it 3.10); the bands still overlap by 30 percent at ss, -40 C} 190 2135 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 2100 0 0 {name=C_p0b0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 2070 0 0 {name=l165 lab=p0b0}
C {devices/lab_pin.sym} 360 2130 0 0 {name=l166 lab=VSS}
C {devices/capa.sym} 540 2100 0 0 {name=C_P0_1 value="\{28f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l167 lab=P0}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l168 lab=p0b1}
T {band bit 1: 14f x 2} 550 2135 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 2100 0 0 {name=C_p0b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 2070 0 0 {name=l169 lab=p0b1}
C {devices/lab_pin.sym} 720 2130 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 900 2100 0 0 {name=C_P0_2 value="\{56f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 900 2070 0 0 {name=l171 lab=P0}
C {devices/lab_pin.sym} 900 2130 0 0 {name=l172 lab=p0b2}
T {band bit 2: 14f x 4} 910 2135 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 2100 0 0 {name=C_p0b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 2070 0 0 {name=l173 lab=p0b2}
C {devices/lab_pin.sym} 1080 2130 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 1260 2100 0 0 {name=C_P0_3 value="\{112f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1260 2070 0 0 {name=l175 lab=P0}
C {devices/lab_pin.sym} 1260 2130 0 0 {name=l176 lab=p0b3}
T {band bit 3: 14f x 8} 1270 2135 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 2260 0 0 {name=C_p0b3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l177 lab=p0b3}
C {devices/lab_pin.sym} 0 2290 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 180 2260 0 0 {name=C_P0_4 value="\{224f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 180 2230 0 0 {name=l179 lab=P0}
C {devices/lab_pin.sym} 180 2290 0 0 {name=l180 lab=p0b4}
T {band bit 4: 14f x 16} 190 2295 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 2260 0 0 {name=C_p0b4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 2230 0 0 {name=l181 lab=p0b4}
C {devices/lab_pin.sym} 360 2290 0 0 {name=l182 lab=VSS}
C {devices/capa.sym} 540 2260 0 0 {name=C_P1_fix value="\{50f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l183 lab=P1}
C {devices/lab_pin.sym} 540 2290 0 0 {name=l184 lab=VSS}
T {fixed load 50 fF: sets the top band (5.43 GHz at ss, 125 C, with the buffers), 20 percent above 4.5 GHz, about four sigma of the spread that the specification's mismatch gives there (4 percent rms); with 90 fF and the first ring a die with ordinary offsets on the bias and header read 4.45 GHz. Less fixed load widens the range: band 0 gains more than band 31} 550 2295 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 2260 0 0 {name=C_P1_0 value="\{14f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 720 2230 0 0 {name=l185 lab=P1}
C {devices/lab_pin.sym} 720 2290 0 0 {name=l186 lab=p1b0}
T {band bit 0: 14f x 1; 14 fF x 31 takes ff at 125 C to 2.60 GHz, so the highest of the mismatch seeds there reads 2.88 GHz (12 fF left it 3.10); the bands still overlap by 30 percent at ss, -40 C} 730 2295 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 2260 0 0 {name=C_p1b0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 2230 0 0 {name=l187 lab=p1b0}
C {devices/lab_pin.sym} 900 2290 0 0 {name=l188 lab=VSS}
C {devices/capa.sym} 1080 2260 0 0 {name=C_P1_1 value="\{28f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1080 2230 0 0 {name=l189 lab=P1}
C {devices/lab_pin.sym} 1080 2290 0 0 {name=l190 lab=p1b1}
T {band bit 1: 14f x 2} 1090 2295 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 2260 0 0 {name=C_p1b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 2230 0 0 {name=l191 lab=p1b1}
C {devices/lab_pin.sym} 1260 2290 0 0 {name=l192 lab=VSS}
C {devices/capa.sym} 0 2420 0 0 {name=C_P1_2 value="\{56f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 0 2390 0 0 {name=l193 lab=P1}
C {devices/lab_pin.sym} 0 2450 0 0 {name=l194 lab=p1b2}
T {band bit 2: 14f x 4} 10 2455 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 2420 0 0 {name=C_p1b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 2390 0 0 {name=l195 lab=p1b2}
C {devices/lab_pin.sym} 180 2450 0 0 {name=l196 lab=VSS}
C {devices/capa.sym} 360 2420 0 0 {name=C_P1_3 value="\{112f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 360 2390 0 0 {name=l197 lab=P1}
C {devices/lab_pin.sym} 360 2450 0 0 {name=l198 lab=p1b3}
T {band bit 3: 14f x 8} 370 2455 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 540 2420 0 0 {name=C_p1b3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 2390 0 0 {name=l199 lab=p1b3}
C {devices/lab_pin.sym} 540 2450 0 0 {name=l200 lab=VSS}
C {devices/capa.sym} 720 2420 0 0 {name=C_P1_4 value="\{224f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 720 2390 0 0 {name=l201 lab=P1}
C {devices/lab_pin.sym} 720 2450 0 0 {name=l202 lab=p1b4}
T {band bit 4: 14f x 16} 730 2455 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 2420 0 0 {name=C_p1b4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 2390 0 0 {name=l203 lab=p1b4}
C {devices/lab_pin.sym} 900 2450 0 0 {name=l204 lab=VSS}
C {devices/capa.sym} 1080 2420 0 0 {name=C_P2_fix value="\{50f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1080 2390 0 0 {name=l205 lab=P2}
C {devices/lab_pin.sym} 1080 2450 0 0 {name=l206 lab=VSS}
T {fixed load 50 fF: sets the top band (5.43 GHz at ss, 125 C, with the buffers), 20 percent above 4.5 GHz, about four sigma of the spread that the specification's mismatch gives there (4 percent rms); with 90 fF and the first ring a die with ordinary offsets on the bias and header read 4.45 GHz. Less fixed load widens the range: band 0 gains more than band 31} 1090 2455 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 2420 0 0 {name=C_P2_0 value="\{14f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1260 2390 0 0 {name=l207 lab=P2}
C {devices/lab_pin.sym} 1260 2450 0 0 {name=l208 lab=p2b0}
T {band bit 0: 14f x 1; 14 fF x 31 takes ff at 125 C to 2.60 GHz, so the highest of the mismatch seeds there reads 2.88 GHz (12 fF left it 3.10); the bands still overlap by 30 percent at ss, -40 C} 1270 2455 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 2580 0 0 {name=C_p2b0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l209 lab=p2b0}
C {devices/lab_pin.sym} 0 2610 0 0 {name=l210 lab=VSS}
C {devices/capa.sym} 180 2580 0 0 {name=C_P2_1 value="\{28f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 180 2550 0 0 {name=l211 lab=P2}
C {devices/lab_pin.sym} 180 2610 0 0 {name=l212 lab=p2b1}
T {band bit 1: 14f x 2} 190 2615 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 2580 0 0 {name=C_p2b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 2550 0 0 {name=l213 lab=p2b1}
C {devices/lab_pin.sym} 360 2610 0 0 {name=l214 lab=VSS}
C {devices/capa.sym} 540 2580 0 0 {name=C_P2_2 value="\{56f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 540 2550 0 0 {name=l215 lab=P2}
C {devices/lab_pin.sym} 540 2610 0 0 {name=l216 lab=p2b2}
T {band bit 2: 14f x 4} 550 2615 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 2580 0 0 {name=C_p2b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 2550 0 0 {name=l217 lab=p2b2}
C {devices/lab_pin.sym} 720 2610 0 0 {name=l218 lab=VSS}
C {devices/capa.sym} 900 2580 0 0 {name=C_P2_3 value="\{112f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 900 2550 0 0 {name=l219 lab=P2}
C {devices/lab_pin.sym} 900 2610 0 0 {name=l220 lab=p2b3}
T {band bit 3: 14f x 8} 910 2615 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 2580 0 0 {name=C_p2b3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 2550 0 0 {name=l221 lab=p2b3}
C {devices/lab_pin.sym} 1080 2610 0 0 {name=l222 lab=VSS}
C {devices/capa.sym} 1260 2580 0 0 {name=C_P2_4 value="\{224f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1260 2550 0 0 {name=l223 lab=P2}
C {devices/lab_pin.sym} 1260 2610 0 0 {name=l224 lab=p2b4}
T {band bit 4: 14f x 16} 1270 2615 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 2740 0 0 {name=C_p2b4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 2710 0 0 {name=l225 lab=p2b4}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l226 lab=VSS}
C {devices/capa.sym} 180 2740 0 0 {name=C_P3_fix value="\{50f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 180 2710 0 0 {name=l227 lab=P3}
C {devices/lab_pin.sym} 180 2770 0 0 {name=l228 lab=VSS}
T {fixed load 50 fF: sets the top band (5.43 GHz at ss, 125 C, with the buffers), 20 percent above 4.5 GHz, about four sigma of the spread that the specification's mismatch gives there (4 percent rms); with 90 fF and the first ring a die with ordinary offsets on the bias and header read 4.45 GHz. Less fixed load widens the range: band 0 gains more than band 31} 190 2775 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 2740 0 0 {name=C_P3_0 value="\{14f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 360 2710 0 0 {name=l229 lab=P3}
C {devices/lab_pin.sym} 360 2770 0 0 {name=l230 lab=p3b0}
T {band bit 0: 14f x 1; 14 fF x 31 takes ff at 125 C to 2.60 GHz, so the highest of the mismatch seeds there reads 2.88 GHz (12 fF left it 3.10); the bands still overlap by 30 percent at ss, -40 C} 370 2775 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 540 2740 0 0 {name=C_p3b0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 2710 0 0 {name=l231 lab=p3b0}
C {devices/lab_pin.sym} 540 2770 0 0 {name=l232 lab=VSS}
C {devices/capa.sym} 720 2740 0 0 {name=C_P3_1 value="\{28f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 720 2710 0 0 {name=l233 lab=P3}
C {devices/lab_pin.sym} 720 2770 0 0 {name=l234 lab=p3b1}
T {band bit 1: 14f x 2} 730 2775 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 2740 0 0 {name=C_p3b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 2710 0 0 {name=l235 lab=p3b1}
C {devices/lab_pin.sym} 900 2770 0 0 {name=l236 lab=VSS}
C {devices/capa.sym} 1080 2740 0 0 {name=C_P3_2 value="\{56f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1080 2710 0 0 {name=l237 lab=P3}
C {devices/lab_pin.sym} 1080 2770 0 0 {name=l238 lab=p3b2}
T {band bit 2: 14f x 4} 1090 2775 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 2740 0 0 {name=C_p3b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 2710 0 0 {name=l239 lab=p3b2}
C {devices/lab_pin.sym} 1260 2770 0 0 {name=l240 lab=VSS}
C {devices/capa.sym} 0 2900 0 0 {name=C_P3_3 value="\{112f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l241 lab=P3}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l242 lab=p3b3}
T {band bit 3: 14f x 8} 10 2935 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 2900 0 0 {name=C_p3b3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 2870 0 0 {name=l243 lab=p3b3}
C {devices/lab_pin.sym} 180 2930 0 0 {name=l244 lab=VSS}
C {devices/capa.sym} 360 2900 0 0 {name=C_P3_4 value="\{224f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 360 2870 0 0 {name=l245 lab=P3}
C {devices/lab_pin.sym} 360 2930 0 0 {name=l246 lab=p3b4}
T {band bit 4: 14f x 16} 370 2935 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 540 2900 0 0 {name=C_p3b4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 2870 0 0 {name=l247 lab=p3b4}
C {devices/lab_pin.sym} 540 2930 0 0 {name=l248 lab=VSS}
C {devices/capa.sym} 720 2900 0 0 {name=C_N0_fix value="\{50f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 720 2870 0 0 {name=l249 lab=N0}
C {devices/lab_pin.sym} 720 2930 0 0 {name=l250 lab=VSS}
T {fixed load 50 fF: sets the top band (5.43 GHz at ss, 125 C, with the buffers), 20 percent above 4.5 GHz, about four sigma of the spread that the specification's mismatch gives there (4 percent rms); with 90 fF and the first ring a die with ordinary offsets on the bias and header read 4.45 GHz. Less fixed load widens the range: band 0 gains more than band 31} 730 2935 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 2900 0 0 {name=C_N0_0 value="\{14f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 900 2870 0 0 {name=l251 lab=N0}
C {devices/lab_pin.sym} 900 2930 0 0 {name=l252 lab=n0b0}
T {band bit 0: 14f x 1; 14 fF x 31 takes ff at 125 C to 2.60 GHz, so the highest of the mismatch seeds there reads 2.88 GHz (12 fF left it 3.10); the bands still overlap by 30 percent at ss, -40 C} 910 2935 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 2900 0 0 {name=C_n0b0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 2870 0 0 {name=l253 lab=n0b0}
C {devices/lab_pin.sym} 1080 2930 0 0 {name=l254 lab=VSS}
C {devices/capa.sym} 1260 2900 0 0 {name=C_N0_1 value="\{28f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1260 2870 0 0 {name=l255 lab=N0}
C {devices/lab_pin.sym} 1260 2930 0 0 {name=l256 lab=n0b1}
T {band bit 1: 14f x 2} 1270 2935 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 3060 0 0 {name=C_n0b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l257 lab=n0b1}
C {devices/lab_pin.sym} 0 3090 0 0 {name=l258 lab=VSS}
C {devices/capa.sym} 180 3060 0 0 {name=C_N0_2 value="\{56f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 180 3030 0 0 {name=l259 lab=N0}
C {devices/lab_pin.sym} 180 3090 0 0 {name=l260 lab=n0b2}
T {band bit 2: 14f x 4} 190 3095 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 3060 0 0 {name=C_n0b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 3030 0 0 {name=l261 lab=n0b2}
C {devices/lab_pin.sym} 360 3090 0 0 {name=l262 lab=VSS}
C {devices/capa.sym} 540 3060 0 0 {name=C_N0_3 value="\{112f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l263 lab=N0}
C {devices/lab_pin.sym} 540 3090 0 0 {name=l264 lab=n0b3}
T {band bit 3: 14f x 8} 550 3095 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 3060 0 0 {name=C_n0b3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 3030 0 0 {name=l265 lab=n0b3}
C {devices/lab_pin.sym} 720 3090 0 0 {name=l266 lab=VSS}
C {devices/capa.sym} 900 3060 0 0 {name=C_N0_4 value="\{224f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 900 3030 0 0 {name=l267 lab=N0}
C {devices/lab_pin.sym} 900 3090 0 0 {name=l268 lab=n0b4}
T {band bit 4: 14f x 16} 910 3095 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 3060 0 0 {name=C_n0b4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 3030 0 0 {name=l269 lab=n0b4}
C {devices/lab_pin.sym} 1080 3090 0 0 {name=l270 lab=VSS}
C {devices/capa.sym} 1260 3060 0 0 {name=C_N1_fix value="\{50f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1260 3030 0 0 {name=l271 lab=N1}
C {devices/lab_pin.sym} 1260 3090 0 0 {name=l272 lab=VSS}
T {fixed load 50 fF: sets the top band (5.43 GHz at ss, 125 C, with the buffers), 20 percent above 4.5 GHz, about four sigma of the spread that the specification's mismatch gives there (4 percent rms); with 90 fF and the first ring a die with ordinary offsets on the bias and header read 4.45 GHz. Less fixed load widens the range: band 0 gains more than band 31} 1270 3095 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 3220 0 0 {name=C_N1_0 value="\{14f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 0 3190 0 0 {name=l273 lab=N1}
C {devices/lab_pin.sym} 0 3250 0 0 {name=l274 lab=n1b0}
T {band bit 0: 14f x 1; 14 fF x 31 takes ff at 125 C to 2.60 GHz, so the highest of the mismatch seeds there reads 2.88 GHz (12 fF left it 3.10); the bands still overlap by 30 percent at ss, -40 C} 10 3255 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 3220 0 0 {name=C_n1b0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 3190 0 0 {name=l275 lab=n1b0}
C {devices/lab_pin.sym} 180 3250 0 0 {name=l276 lab=VSS}
C {devices/capa.sym} 360 3220 0 0 {name=C_N1_1 value="\{28f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 360 3190 0 0 {name=l277 lab=N1}
C {devices/lab_pin.sym} 360 3250 0 0 {name=l278 lab=n1b1}
T {band bit 1: 14f x 2} 370 3255 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 540 3220 0 0 {name=C_n1b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 3190 0 0 {name=l279 lab=n1b1}
C {devices/lab_pin.sym} 540 3250 0 0 {name=l280 lab=VSS}
C {devices/capa.sym} 720 3220 0 0 {name=C_N1_2 value="\{56f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 720 3190 0 0 {name=l281 lab=N1}
C {devices/lab_pin.sym} 720 3250 0 0 {name=l282 lab=n1b2}
T {band bit 2: 14f x 4} 730 3255 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 3220 0 0 {name=C_n1b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 3190 0 0 {name=l283 lab=n1b2}
C {devices/lab_pin.sym} 900 3250 0 0 {name=l284 lab=VSS}
C {devices/capa.sym} 1080 3220 0 0 {name=C_N1_3 value="\{112f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1080 3190 0 0 {name=l285 lab=N1}
C {devices/lab_pin.sym} 1080 3250 0 0 {name=l286 lab=n1b3}
T {band bit 3: 14f x 8} 1090 3255 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 3220 0 0 {name=C_n1b3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 3190 0 0 {name=l287 lab=n1b3}
C {devices/lab_pin.sym} 1260 3250 0 0 {name=l288 lab=VSS}
C {devices/capa.sym} 0 3380 0 0 {name=C_N1_4 value="\{224f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 0 3350 0 0 {name=l289 lab=N1}
C {devices/lab_pin.sym} 0 3410 0 0 {name=l290 lab=n1b4}
T {band bit 4: 14f x 16} 10 3415 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 3380 0 0 {name=C_n1b4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 3350 0 0 {name=l291 lab=n1b4}
C {devices/lab_pin.sym} 180 3410 0 0 {name=l292 lab=VSS}
C {devices/capa.sym} 360 3380 0 0 {name=C_N2_fix value="\{50f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 360 3350 0 0 {name=l293 lab=N2}
C {devices/lab_pin.sym} 360 3410 0 0 {name=l294 lab=VSS}
T {fixed load 50 fF: sets the top band (5.43 GHz at ss, 125 C, with the buffers), 20 percent above 4.5 GHz, about four sigma of the spread that the specification's mismatch gives there (4 percent rms); with 90 fF and the first ring a die with ordinary offsets on the bias and header read 4.45 GHz. Less fixed load widens the range: band 0 gains more than band 31} 370 3415 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 540 3380 0 0 {name=C_N2_0 value="\{14f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 540 3350 0 0 {name=l295 lab=N2}
C {devices/lab_pin.sym} 540 3410 0 0 {name=l296 lab=n2b0}
T {band bit 0: 14f x 1; 14 fF x 31 takes ff at 125 C to 2.60 GHz, so the highest of the mismatch seeds there reads 2.88 GHz (12 fF left it 3.10); the bands still overlap by 30 percent at ss, -40 C} 550 3415 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 3380 0 0 {name=C_n2b0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 3350 0 0 {name=l297 lab=n2b0}
C {devices/lab_pin.sym} 720 3410 0 0 {name=l298 lab=VSS}
C {devices/capa.sym} 900 3380 0 0 {name=C_N2_1 value="\{28f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 900 3350 0 0 {name=l299 lab=N2}
C {devices/lab_pin.sym} 900 3410 0 0 {name=l300 lab=n2b1}
T {band bit 1: 14f x 2} 910 3415 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 3380 0 0 {name=C_n2b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1080 3350 0 0 {name=l301 lab=n2b1}
C {devices/lab_pin.sym} 1080 3410 0 0 {name=l302 lab=VSS}
C {devices/capa.sym} 1260 3380 0 0 {name=C_N2_2 value="\{56f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1260 3350 0 0 {name=l303 lab=N2}
C {devices/lab_pin.sym} 1260 3410 0 0 {name=l304 lab=n2b2}
T {band bit 2: 14f x 4} 1270 3415 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 3540 0 0 {name=C_n2b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 0 3510 0 0 {name=l305 lab=n2b2}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l306 lab=VSS}
C {devices/capa.sym} 180 3540 0 0 {name=C_N2_3 value="\{112f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 180 3510 0 0 {name=l307 lab=N2}
C {devices/lab_pin.sym} 180 3570 0 0 {name=l308 lab=n2b3}
T {band bit 3: 14f x 8} 190 3575 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 360 3540 0 0 {name=C_n2b3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 360 3510 0 0 {name=l309 lab=n2b3}
C {devices/lab_pin.sym} 360 3570 0 0 {name=l310 lab=VSS}
C {devices/capa.sym} 540 3540 0 0 {name=C_N2_4 value="\{224f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 540 3510 0 0 {name=l311 lab=N2}
C {devices/lab_pin.sym} 540 3570 0 0 {name=l312 lab=n2b4}
T {band bit 4: 14f x 16} 550 3575 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 720 3540 0 0 {name=C_n2b4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 720 3510 0 0 {name=l313 lab=n2b4}
C {devices/lab_pin.sym} 720 3570 0 0 {name=l314 lab=VSS}
C {devices/capa.sym} 900 3540 0 0 {name=C_N3_fix value="\{50f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 900 3510 0 0 {name=l315 lab=N3}
C {devices/lab_pin.sym} 900 3570 0 0 {name=l316 lab=VSS}
T {fixed load 50 fF: sets the top band (5.43 GHz at ss, 125 C, with the buffers), 20 percent above 4.5 GHz, about four sigma of the spread that the specification's mismatch gives there (4 percent rms); with 90 fF and the first ring a die with ordinary offsets on the bias and header read 4.45 GHz. Less fixed load widens the range: band 0 gains more than band 31} 910 3575 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1080 3540 0 0 {name=C_N3_0 value="\{14f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1080 3510 0 0 {name=l317 lab=N3}
C {devices/lab_pin.sym} 1080 3570 0 0 {name=l318 lab=n3b0}
T {band bit 0: 14f x 1; 14 fF x 31 takes ff at 125 C to 2.60 GHz, so the highest of the mismatch seeds there reads 2.88 GHz (12 fF left it 3.10); the bands still overlap by 30 percent at ss, -40 C} 1090 3575 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 3540 0 0 {name=C_n3b0 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 3510 0 0 {name=l319 lab=n3b0}
C {devices/lab_pin.sym} 1260 3570 0 0 {name=l320 lab=VSS}
C {devices/capa.sym} 0 3700 0 0 {name=C_N3_1 value="\{28f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 0 3670 0 0 {name=l321 lab=N3}
C {devices/lab_pin.sym} 0 3730 0 0 {name=l322 lab=n3b1}
T {band bit 1: 14f x 2} 10 3735 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 180 3700 0 0 {name=C_n3b1 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 180 3670 0 0 {name=l323 lab=n3b1}
C {devices/lab_pin.sym} 180 3730 0 0 {name=l324 lab=VSS}
C {devices/capa.sym} 360 3700 0 0 {name=C_N3_2 value="\{56f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 360 3670 0 0 {name=l325 lab=N3}
C {devices/lab_pin.sym} 360 3730 0 0 {name=l326 lab=n3b2}
T {band bit 2: 14f x 4} 370 3735 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 540 3700 0 0 {name=C_n3b2 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 540 3670 0 0 {name=l327 lab=n3b2}
C {devices/lab_pin.sym} 540 3730 0 0 {name=l328 lab=VSS}
C {devices/capa.sym} 720 3700 0 0 {name=C_N3_3 value="\{112f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 720 3670 0 0 {name=l329 lab=N3}
C {devices/lab_pin.sym} 720 3730 0 0 {name=l330 lab=n3b3}
T {band bit 3: 14f x 8} 730 3735 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 3700 0 0 {name=C_n3b3 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 900 3670 0 0 {name=l331 lab=n3b3}
C {devices/lab_pin.sym} 900 3730 0 0 {name=l332 lab=VSS}
C {devices/capa.sym} 1080 3700 0 0 {name=C_N3_4 value="\{224f*cscale\}" m=1 device="capacitor"}
C {devices/lab_pin.sym} 1080 3670 0 0 {name=l333 lab=N3}
C {devices/lab_pin.sym} 1080 3730 0 0 {name=l334 lab=n3b4}
T {band bit 4: 14f x 16} 1090 3735 0 0 0 0.12 0.12 {}
C {devices/capa.sym} 1260 3700 0 0 {name=C_n3b4 value="\{0.15f*wscale\}" m=1 device="wire load"}
C {devices/lab_pin.sym} 1260 3670 0 0 {name=l335 lab=n3b4}
C {devices/lab_pin.sym} 1260 3730 0 0 {name=l336 lab=VSS}
T {dco_band: 5-bit binary-weighted coarse bank, ideal capacitors switched to VSS, identical on all eight ring nodes.} -400 3920 0 0 0 0.2 0.2 {}
T {Bk high connects 2^k unit capacitors: the frequency falls as BAND rises.} -400 3950 0 0 0 0.2 0.2 {}

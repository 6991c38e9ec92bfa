* tdc: the TDC's transistors: the input stage, the gated ring and its two ring counters.
*
* instage retimes REF twice on CKV into RT (and twice more into RT2, RT3 for calibration) and
* gives EN, the ring's enable:
*   CAL = 0: EN = REF AND NOT RT; the ring runs from REF's rise to RT's rise (1 to 2 DCO periods);
*   CAL = 1: EN = RTx AND NOT RT, RTx = RT2 (CALW = 0) or RT3 (CALW = 1): after REF falls the ring
*            runs one or two DCO periods between synchronised edges (design review R18);
*   TRST = 1: EN low, the ring held in s_r = 23 and both counters cleared (R15).
* gro_cnt counts the rising edges of P0 (CA) and of P15 (CB) behind Schmitt inputs (R14). The
* logic reads P, CA and CB, all frozen, at CKR (three DCO periods after RT).
* Ports and timing: docs/interfaces.md ("Analog top", "Calibration windows", "TDC reset").
*
* Nets between blocks carry 1 fF: EN, ENB, TRSTB, RT and the counts that leave the TDC; the ring's
* nodes carry theirs inside gro.
.subckt tdc REF CKV CAL CALW TRST RT EN P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15 P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 CA2 CA1 CA0 CB2 CB1 CB0 VDD VSS
Xin REF CKV CAL CALW TRST EN ENB RT TRSTB VDD VSS instage
Xgro EN ENB TRST TRSTB P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15 P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 VDD VSS gro
Xcnt P0 P15 TRST TRSTB CA0 CA1 CA2 CB0 CB1 CB2 VDD VSS gro_cnt
Cen EN VSS {1f*wscale}
Cenb ENB VSS {1f*wscale}
Crt RT VSS {1f*wscale}
Crstb TRSTB VSS {1f*wscale}
Cca0 CA0 VSS {1f*wscale}
Cca1 CA1 VSS {1f*wscale}
Cca2 CA2 VSS {1f*wscale}
Ccb0 CB0 VSS {1f*wscale}
Ccb1 CB1 VSS {1f*wscale}
Ccb2 CB2 VSS {1f*wscale}
.ends tdc

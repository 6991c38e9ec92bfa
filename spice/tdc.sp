* tdc: the TDC's transistors, the input stage, the gated ring and its two ring counters.
*
* instage gives EN = REF AND NOT RT (CAL low) and RT, REF retimed twice on CKV; the ring runs
* while EN is high and freezes when RT rises. gro_cnt counts the rising edges of P0 (CA) and of
* P15 (CB). The logic reads P, CA and CB, all frozen, after RT (canonical GRO encoding).
* RSTN low (with EN low) puts the ring into its reset state and clears both counters.
*
* Ports: REF CKV CAL RSTN | RT EN | P30..P0 | CA2 CA1 CA0 | CB2 CB1 CB0 | VDD VSS
* Nets between blocks carry 1 fF: EN, ENB and RSTN here, RT and the counts that leave the TDC; the
* ring's nodes carry theirs inside gro.
.subckt tdc REF CKV CAL RSTN RT EN P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15 P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 CA2 CA1 CA0 CB2 CB1 CB0 VDD VSS
Xin REF CKV CAL EN ENB RT VDD VSS instage
Xgro EN ENB RSTN P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15 P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 VDD VSS gro
Xcnt P0 P15 EN RSTN CA0 CA1 CA2 CB0 CB1 CB2 VDD VSS gro_cnt
Cen EN VSS {1f*wscale}
Cenb ENB VSS {1f*wscale}
Crt RT VSS {1f*wscale}
Crst RSTN VSS {1f*wscale}
Cca0 CA0 VSS {1f*wscale}
Cca1 CA1 VSS {1f*wscale}
Cca2 CA2 VSS {1f*wscale}
Ccb0 CB0 VSS {1f*wscale}
Ccb1 CB1 VSS {1f*wscale}
Ccb2 CB2 VSS {1f*wscale}
.ends tdc

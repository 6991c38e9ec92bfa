* iwagro_analog: every transistor block of the PLL, wired as in the architecture's loop diagram.
* The logic (spice/logic.sp, the RTL through d_cosim) sits outside; the closed-loop bench joins
* the two on the logic's ports.
*
* Ports (docs/interfaces.md, "Analog top"): VDD VSS (one supply: the PHY's neighbours share the
* DCO's rail), REFIN (250 MHz from the PHY), from the logic TRST (the TDC's reset), KICK, CAL,
* CALW, BAND4..0 and FINE8..0, CLKOUT (into the PHY's 20 fF clock-tree input, placed by the
* bench), and to the logic REF, CKR, CNT5..0, DIVO (CKV/64), P30..0, CA2..0, CB2..0.
*
* Clocks: ckvbuf's CKVT drives the input stage (flop 1 samples REF on its rise); CKVC, in
* antiphase, drives the edge counter and the retiming. cnt6's sampling flop takes RT on a CKVC
* edge and hands the same decision to reftime as RTS, so the count and CKR follow one edge
* (design review R20; docs/interfaces.md, "One reference cycle").
*
* Every net between blocks carries 1 fF x wscale (architecture, "Blocks, ports and budgets").
.subckt iwagro_analog VDD VSS REFIN TRST KICK CAL CALW
+ BAND4 BAND3 BAND2 BAND1 BAND0 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ CLKOUT REF CKR CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO
+ P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15
+ P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0
+ CA2 CA1 CA0 CB2 CB1 CB0

* reference path
Xrefbuf REFIN REF VDD VSS refbuf

* oscillator, its bias and its two buffers
Xbias VBP VDD VSS dco_bias
Xdco VDD VSS VBP KICK BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 OUTP OUTN dco
Xckvbuf OUTP OUTN CKVT CKVC VDD VSS ckvbuf
Xoutbuf OUTP OUTN CLKOUT VDD VSS outbuf

* phase detection: input stage, gated ring and its counters; DCO edge counter; retiming
Xtdc REF CKVT CAL CALW TRST RT EN
+ P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15
+ P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0
+ CA2 CA1 CA0 CB2 CB1 CB0 VDD VSS tdc
Xcnt6 CKVC RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO RTS VDD VSS cnt6
Xreftime RTS CKVC CKR VDD VSS reftime

* wire loads on the nets between blocks (EN, RT, CA and CB get theirs inside tdc, P inside gro,
* OUTP and OUTN inside dco)
Cw_ref REF VSS {1f*wscale}
Cw_vbp VBP VSS {1f*wscale}
Cw_ckvt CKVT VSS {1f*wscale}
Cw_ckvc CKVC VSS {1f*wscale}
Cw_rts RTS VSS {1f*wscale}
Cw_ckr CKR VSS {1f*wscale}
Cw_clkout CLKOUT VSS {1f*wscale}
Cw_divo DIVO VSS {1f*wscale}
Cw_trst TRST VSS {1f*wscale}
Cw_kick KICK VSS {1f*wscale}
Cw_cal CAL VSS {1f*wscale}
Cw_calw CALW VSS {1f*wscale}
Cw_b4 BAND4 VSS {1f*wscale}
Cw_b3 BAND3 VSS {1f*wscale}
Cw_b2 BAND2 VSS {1f*wscale}
Cw_b1 BAND1 VSS {1f*wscale}
Cw_b0 BAND0 VSS {1f*wscale}
Cw_f8 FINE8 VSS {1f*wscale}
Cw_f7 FINE7 VSS {1f*wscale}
Cw_f6 FINE6 VSS {1f*wscale}
Cw_f5 FINE5 VSS {1f*wscale}
Cw_f4 FINE4 VSS {1f*wscale}
Cw_f3 FINE3 VSS {1f*wscale}
Cw_f2 FINE2 VSS {1f*wscale}
Cw_f1 FINE1 VSS {1f*wscale}
Cw_f0 FINE0 VSS {1f*wscale}
Cw_c5 CNT5 VSS {1f*wscale}
Cw_c4 CNT4 VSS {1f*wscale}
Cw_c3 CNT3 VSS {1f*wscale}
Cw_c2 CNT2 VSS {1f*wscale}
Cw_c1 CNT1 VSS {1f*wscale}
Cw_c0 CNT0 VSS {1f*wscale}
.ends iwagro_analog

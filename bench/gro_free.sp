* gro_free: the gated ring alone, free running with EN held high, for its step (template;
* scripts/gro_drive.tcl fills in every @...@). A designing deck for the wire-load study
* (the note "Wire loads doubled"), not a sign-off bench.
*
* The ring (spice/gro.sp) with its two ring counters on P0 and P15 (gro_cnt, as in spice/tdc.sp,
* the counts' 1 fF wire loads included), from the corner's header, at a wire-load scale, with the
* ring cells' sizes as the script wrote them. TRST holds the reset state for 200 ps; EN rises at
* 300 ps and stays high. The step is a ring period over 2N transitions, from P0's rises 3 to 9.
.include @HEADER@
.include @CELLS@
.param wscale=@WSCALE@
.include @ROOT@/spice/gro.sp

VDD VDD 0 {vdd}
VTRST TRST 0 PWL(0 {vdd} 200p {vdd} 210p 0)
VTRSTB TRSTB 0 PWL(0 0 200p 0 210p {vdd})
VEN EN 0 PWL(0 0 300p 0 310p {vdd})
VENB ENB 0 PWL(0 {vdd} 300p {vdd} 310p 0)
Xgro EN ENB TRST TRSTB P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15 P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 VDD 0 gro
Xcnt P0 P15 TRST TRSTB CA0 CA1 CA2 CB0 CB1 CB2 VDD 0 gro_cnt
Cca0 CA0 0 {1f*wscale}
Cca1 CA1 0 {1f*wscale}
Cca2 CA2 0 {1f*wscale}
Ccb0 CB0 0 {1f*wscale}
Ccb1 CB1 0 {1f*wscale}
Ccb2 CB2 0 {1f*wscale}

.tran 0.5p @TSTOP@ 0 0.5p
.meas tran t6 TRIG v(P0) VAL={vdd/2} RISE=3 TARG v(P0) VAL={vdd/2} RISE=9
.meas tran idd AVG i(VDD) FROM=@TFROM@ TO=@TSTOP@
.control
run
quit
.endc
.end

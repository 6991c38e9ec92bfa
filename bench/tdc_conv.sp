* tdc_conv: a series of TDC conversions, one mismatch seed or nominal transistors (template;
* scripts/tdc.tcl fills in every @...@)
*
* The transistors of the TDC (instage, gro, gro_cnt through spice/tdc.sp), driven by ideal edges:
* CKV at 4 GHz (10 ps edges; held low only for the free run), REF (its rise placed u ps before a
* CKV edge; at the product's spacing, 250 MHz and high for 2 ns, or at compressed slots of 4 to 7
* CKV periods, design review R26), TRST (high at the start), CAL and CALW (changed where the
* logic's CKR would change them). All are PWL from the script.
*
* Time step: while the ring runs, a dummy node driven by a sinusoid of period @FPER@ ps (gated by
* FG, a PWL from the script) holds the step to about @FPER@/7.6 ps through its truncation error;
* elsewhere the truncation error of the circuit's own charges sets the step (chgtol), up to
* @TMAX@ ps. The forcer draws no current from the TDC and shares no node with it. (ngspice with the
* kit's OSDI model does not recover from a failed time point: docs/notes/tdc-sim-cost.md; a deck
* that ends so is run again by the script at a tenth of the charge tolerance.)
*
* Every time point is written to a binary rawfile (@RAW@) with the ring's nodes, the two counts,
* EN, ENB and RT; the script reads the frozen states and edges from it.
.include @HEADER@
.include @CELLS@
.param wscale=@WSCALE@
.include @ROOT@/spice/gro.sp
.include @ROOT@/spice/tdc.sp
.option chgtol=@CHGTOL@

VDD VDD 0 {vdd}
VCKV CKV 0 PWL(@CKV@)
VREF REF 0 PWL(@REF@)
VTRST TRST 0 PWL(@TRST@)
VCAL CAL 0 PWL(@CAL@)
VCALW CALW 0 PWL(@CALW@)
XTDC REF CKV CAL CALW TRST RT EN @P@ CA2 CA1 CA0 CB2 CB1 CB0 VDD 0 tdc

* time-step forcer (bench only)
VFG fg 0 PWL(@FG@)
BFN fn 0 V = v(fg)*sin(6.283185307*time/@FPER@e-12)
CFN fn 0 1p

* The run starts without an operating point (the latches of flop 1 and the cross-coupled EN/ENB
* pair made it fail on some mismatch seeds): every node starts at 0 but flop 1's latches, which
* start in the state REF = 0 gives them; TRST is high for the first REF cycle, so the ring, its
* counters and the flops settle before the first conversion.
.ic v(xtdc.xin.m1)=0 v(xtdc.xin.m2)=@VDD@ v(xtdc.xin.o1)=@VDD@ v(xtdc.xin.q1)=0

.save @SAVE@ i(VDD)
.tran 1p @TSTOP@p 0 @TMAX@p uic

.control
set filetype=binary
run
@MEAS@
write @RAW@
rusage totiter
rusage trantime
.endc
.end

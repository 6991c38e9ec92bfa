* tdc_conv: a series of TDC conversions at one mismatch seed (template; scripts/tdc.tcl fills @...@)
*
* The transistors of the TDC (instage, gro, gro_cnt through spice/tdc.sp), driven by ideal edges:
* CKV, a 4 GHz clock (10 ps edges) around every conversion window, with one short period (125 ps)
* between conversions to clear the input stage's flops sooner; REF, whose rising edges sit u ps
* before a chosen CKV edge; RSTN, low at the start of the run. All three are PWL from the script.
* The run is written on a 25 ps grid (linearize) with the frozen ring nodes, the two counts, RT and
* EN; the script reads the frozen state before each REF edge and after each RT edge.
* The corner header (models, temperature, vdd, seed) and the leaf cells, with a delvtrand drawn on
* every transistor, are written by the script.
.include @HEADER@
.include @CELLS@
.param wscale=@WSCALE@
.include @ROOT@/spice/gro.sp
.include @ROOT@/spice/tdc.sp

VDD VDD 0 {vdd}
VCKV CKV 0 PWL(@CKV@)
VREF REF 0 PWL(@REF@)
VRST RSTN 0 PWL(@RST@)
VCAL CAL 0 0
XTDC REF CKV CAL RSTN RT EN @P@ CA2 CA1 CA0 CB2 CB1 CB0 VDD 0 tdc

.save @SAVE@ i(VDD)
* 25 ps output grid; steps of at most @TMAX@ ps keep the ring's phase within a small part of a step
.tran 25p @TSTOP@p 0 @TMAX@p uic

.control
run
@MEAS@
linearize @SAVE@
wrdata @DATA@ @SAVE@
.endc
.end

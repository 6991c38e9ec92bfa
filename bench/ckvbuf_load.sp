* ckvbuf_load: ckvbuf's CKV edges with CKVC driving the blocks it drives in the loop, a hand deck.
* Two copies of ckvbuf take the same input pair: copy L drives the lumped loads that the dco bench
* gives it (8 fF on CKVC, 5 fF on CKVT), copy R drives the edge counter (cnt6) and reftime as
* drawn, with CKVT's 5 fF. Each CKV net carries its wire load (1 fF x wscale) as in the analog top.
* The input pair stands for the ring's last stage: two sines from 0 to 0.42 V in antiphase at
* @FREQ@ Hz (the cnt bench's DCO top frequency at this corner). RT is held low: no sample is
* asked, but the counter counts and bit 0's clocked gates switch on every CKVC edge.
* Filled by hand: @HEADER@ and @CELLS@ are a run folder's header.spice and cells.spice.
.include @HEADER@
.include @CELLS@
.param wscale=@WSCALE@
.include @ROOT@/spice/cnt6.sp
.options method=trap chgtol=1e-16
.param f=@FREQ@ per={1/f}
VDD VDD 0 pwl(0 0 100p {vdd})
VP OUTP 0 sin(0.21 0.21 {f} 0 0 0)
VN OUTN 0 sin(0.21 0.21 {f} 0 0 180)
VRT RT 0 0
* copy L: lumped loads
XL OUTP OUTN CKVTL CKVCL VDD 0 ckvbuf
CLT CKVTL 0 5f
CLC CKVCL 0 8f
CWLT CKVTL 0 {1f*wscale}
CWLC CKVCL 0 {1f*wscale}
* copy R: the counter and reftime as drawn
XR OUTP OUTN CKVTR CKVCR VDD 0 ckvbuf
CRT CKVTR 0 5f
CWRT CKVTR 0 {1f*wscale}
CWRC CKVCR 0 {1f*wscale}
XCNT CKVCR RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO RTS VDD 0 cnt6
XRTM RTS CKVCR CKR VDD 0 reftime
CW_RT RT 0 {1f*wscale}
CW_RTS RTS 0 {1f*wscale}
CW_CKR CKR 0 {1f*wscale}
CL_CKR CKR 0 1f
CW_C5 CNT5 0 {1f*wscale}
CW_C4 CNT4 0 {1f*wscale}
CW_C3 CNT3 0 {1f*wscale}
CW_C2 CNT2 0 {1f*wscale}
CW_C1 CNT1 0 {1f*wscale}
CW_C0 CNT0 0 {1f*wscale}
CW_DIVO DIVO 0 {1f*wscale}
.tran 0.5p {20*per} 0 0.5p
* edges 10 to 90 % of vdd: the first, second and third rise and fall after 8 periods (the start-up
* long gone; at 8 periods the input pair crosses, so no edge of CKVC or CKVT is under way then).
* l = copy L's CKVC, r = copy R's CKVC, t = copy R's CKVT
.meas tran lr_1 trig v(ckvcl) val='0.1*vdd' td={8*per} rise=1 targ v(ckvcl) val='0.9*vdd' td={8*per} rise=1
.meas tran lf_1 trig v(ckvcl) val='0.9*vdd' td={8*per} fall=1 targ v(ckvcl) val='0.1*vdd' td={8*per} fall=1
.meas tran rr_1 trig v(ckvcr) val='0.1*vdd' td={8*per} rise=1 targ v(ckvcr) val='0.9*vdd' td={8*per} rise=1
.meas tran rf_1 trig v(ckvcr) val='0.9*vdd' td={8*per} fall=1 targ v(ckvcr) val='0.1*vdd' td={8*per} fall=1
.meas tran tr_1 trig v(ckvtr) val='0.1*vdd' td={8*per} rise=1 targ v(ckvtr) val='0.9*vdd' td={8*per} rise=1
.meas tran tf_1 trig v(ckvtr) val='0.9*vdd' td={8*per} fall=1 targ v(ckvtr) val='0.1*vdd' td={8*per} fall=1
.meas tran lr_2 trig v(ckvcl) val='0.1*vdd' td={8*per} rise=2 targ v(ckvcl) val='0.9*vdd' td={8*per} rise=2
.meas tran lf_2 trig v(ckvcl) val='0.9*vdd' td={8*per} fall=2 targ v(ckvcl) val='0.1*vdd' td={8*per} fall=2
.meas tran rr_2 trig v(ckvcr) val='0.1*vdd' td={8*per} rise=2 targ v(ckvcr) val='0.9*vdd' td={8*per} rise=2
.meas tran rf_2 trig v(ckvcr) val='0.9*vdd' td={8*per} fall=2 targ v(ckvcr) val='0.1*vdd' td={8*per} fall=2
.meas tran tr_2 trig v(ckvtr) val='0.1*vdd' td={8*per} rise=2 targ v(ckvtr) val='0.9*vdd' td={8*per} rise=2
.meas tran tf_2 trig v(ckvtr) val='0.9*vdd' td={8*per} fall=2 targ v(ckvtr) val='0.1*vdd' td={8*per} fall=2
.meas tran lr_3 trig v(ckvcl) val='0.1*vdd' td={8*per} rise=3 targ v(ckvcl) val='0.9*vdd' td={8*per} rise=3
.meas tran lf_3 trig v(ckvcl) val='0.9*vdd' td={8*per} fall=3 targ v(ckvcl) val='0.1*vdd' td={8*per} fall=3
.meas tran rr_3 trig v(ckvcr) val='0.1*vdd' td={8*per} rise=3 targ v(ckvcr) val='0.9*vdd' td={8*per} rise=3
.meas tran rf_3 trig v(ckvcr) val='0.9*vdd' td={8*per} fall=3 targ v(ckvcr) val='0.1*vdd' td={8*per} fall=3
.meas tran tr_3 trig v(ckvtr) val='0.1*vdd' td={8*per} rise=3 targ v(ckvtr) val='0.9*vdd' td={8*per} rise=3
.meas tran tf_3 trig v(ckvtr) val='0.9*vdd' td={8*per} fall=3 targ v(ckvtr) val='0.1*vdd' td={8*per} fall=3
.control
run
rusage
quit
.endc
.end

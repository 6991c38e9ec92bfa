* cnt_run: the DCO edge counter (cnt6), its sampling circuit and the retiming (reftime) from ideal
* edges, filled in by scripts/cnt.tcl (bench `cnt`): @TITLE@
*
* CKVC runs at @FREQ@ Hz with linear @TR@ s edges (0 to 100 %), as ckvbuf gives it. RT rises once
* in each slot of @SLOT@ CKVC periods, at the phase the script chose for that slot (its 50 % point
* that fraction of a period after the slot's CKVC edge), with the same edges, and falls @FALL@
* periods after the slot's edge, half a period from any CKVC edge. The counter has no reset: the supplies ramp
* from zero and the script reads the counter's own origin from its levels (the complement of its
* Y nodes) before each CKVC edge. Every net between
* blocks carries 1 fF; CKR also drives the logic's clock input (about 1 fF).
@PREAMBLE@
.include @ROOT@/spice/cnt6.sp
* chgtol 1e-16 C: with ngspice's 1e-14 a 3 ps deck ended on its time step at ff (the kit's OSDI model
* does not recover from a failed point; docs/notes/clk-bench-cost.md), with 1e-16 the same decks
* ran through with 3 % more points
.options method=trap chgtol=1e-16
* supplies: cnt6 and reftime each on their own source (power is not this bench's subject)
VDD VDD 0 pwl(0 0 100p {vdd})
VCNT VDDC 0 pwl(0 0 100p {vdd})
VRTM VDDR 0 pwl(0 0 100p {vdd})
* ideal CKVC and RT
VCK CKVC 0 pulse(0 {vdd} @TCK0@ @TR@ @TR@ @TON@ @PER@)
VRT RT 0 pwl(@RTPWL@)
* the blocks, wired as in the analog top level
XCNT CKVC RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO RTS VDDC 0 cnt6
XRTM RTS CKVC CKR VDDR 0 reftime
* wire loads of the nets between blocks, and the logic's clock input on CKR
CW_CKVC CKVC 0 {1f*wscale}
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
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set wr_singlescale
run
wrdata @OUT@ v(CKVC) v(RT) v(CKR) v(CNT0) v(CNT1) v(CNT2) v(CNT3) v(CNT4) v(CNT5) v(xcnt.y0) v(xcnt.y1) v(xcnt.y2) v(xcnt.y3) v(xcnt.y4) v(xcnt.y5)
* the run's own time ("Total elapsed time"), which the bench sums
rusage
quit
.endc

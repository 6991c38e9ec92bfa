* blk_reftime: design bench of reftime with cnt6 (whose RTS it takes), driven by scripts/blocks.tcl.
* CKV at @FREQ@ Hz; RT is launched by a CKV edge as instage launches it (a rising edge @RTDLY@ s
* after a CKV edge, every @NPER@ periods, as a 250 MHz REF gives at this frequency). CKR must come
* k = 3 periods after RT, and only after every sampled count bit has settled.
@PREAMBLE@
.param f=@FREQ@ per={1/f} tr={0.15*per}
.param trp={@NPER@*per} tr0={20*per+@RTDLY@}
VDD VDD 0 pwl(0 0 100p {vdd})
VDUT VDDD 0 pwl(0 0 100p {vdd})
VDC VDDC 0 pwl(0 0 100p {vdd})
VCK ckp 0 pulse(0 {vdd} {10*per} {tr} {tr} {0.5*per-tr} {per})
NB1 ckn ckp VDD VDD pmos_rvt l=20n nfin=4
NB2 ckn ckp 0 0 nmos_rvt l=20n nfin=4
NB3 CKV ckn VDD VDD pmos_rvt l=20n nfin=8
NB4 CKV ckn 0 0 nmos_rvt l=20n nfin=8
CB1 ckn 0 {0.15f*wscale}
CW1 CKV 0 {1f*wscale}
* RT: a source ending in an inverter, timed from the CKV source's edge; the script measures where
* RT's edge lands against CKV's
VRT rtp 0 pulse({vdd} 0 {tr0} 10p 10p {0.5*trp} {trp})
NR1 RT rtp VDD VDD pmos_rvt l=20n nfin=2
NR2 RT rtp 0 0 nmos_rvt l=20n nfin=2
CW2 RT 0 {1f*wscale}
XDUT RTS CKV CKR VDDD 0 reftime
CW3 CKR 0 {1f*wscale}
XCNT CKV RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO RTS VDDC 0 cnt6
CW11 RTS 0 {1f*wscale}
CW4 CNT0 0 {1f*wscale}
CW5 CNT1 0 {1f*wscale}
CW6 CNT2 0 {1f*wscale}
CW7 CNT3 0 {1f*wscale}
CW8 CNT4 0 {1f*wscale}
CW9 CNT5 0 {1f*wscale}
CW10 DIVO 0 {1f*wscale}
.tran @STEP@ @TSTOP@
.meas tran idut avg i(VDUT) from=@TPOW@ to=@TSTOP@
.meas tran icnt avg i(VDC) from=@TPOW@ to=@TSTOP@
.control
set wr_singlescale
run
wrdata @OUT@ v(CKV) v(RT) v(CKR) v(CNT0) v(CNT1) v(CNT2) v(CNT3) v(CNT4) v(CNT5)
quit
.endc

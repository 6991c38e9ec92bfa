* blk_cnt6: design bench of cnt6 (counter and sampling circuit), driven by scripts/blocks.tcl.
* CKV runs at @FREQ@ Hz from a two-inverter driver (standing for ckvbuf); RT rises every @NPER@
* periods plus @FRAC@ of a period, so its phase steps across the CKV period (any phase of RT) while
* the sampled counts walk through every residue mod 64. Every net between blocks carries 1 fF.
@PREAMBLE@
.param f=@FREQ@ per={1/f} tr={0.15*per}
.param trp={@NPER@*per+@FRAC@*per} tr0={20.3*per}
* supplies ramp from zero (the counter has no reset; its start is arbitrary); cnt6 alone on VDUT
VDD VDD 0 pwl(0 0 100p {vdd})
VDUT VDDD 0 pwl(0 0 100p {vdd})
* CKV driver
VCK ckp 0 pulse(0 {vdd} {10*per} {tr} {tr} {0.5*per-tr} {per})
NB1 ckn ckp VDD VDD pmos_rvt l=20n nfin=4
NB2 ckn ckp 0 0 nmos_rvt l=20n nfin=4
NB3 CKV ckn VDD VDD pmos_rvt l=20n nfin=8
NB4 CKV ckn 0 0 nmos_rvt l=20n nfin=8
CB1 ckn 0 {0.15f*wscale}
CW1 CKV 0 {1f*wscale}
* RT: a pulse through an inverter (standing for instage's output)
VRT rtp 0 pulse({vdd} 0 {tr0} 10p 10p {0.5*trp} {trp})
NR1 RT rtp VDD VDD pmos_rvt l=20n nfin=2
NR2 RT rtp 0 0 nmos_rvt l=20n nfin=2
CW2 RT 0 {1f*wscale}
XDUT CKV RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO RTS VDDD 0 cnt6
CW10 RTS 0 {1f*wscale}
CW3 CNT0 0 {1f*wscale}
CW4 CNT1 0 {1f*wscale}
CW5 CNT2 0 {1f*wscale}
CW6 CNT3 0 {1f*wscale}
CW7 CNT4 0 {1f*wscale}
CW8 CNT5 0 {1f*wscale}
CW9 DIVO 0 {1f*wscale}
.tran @STEP@ @TSTOP@
.meas tran idut avg i(VDUT) from=@TPOW@ to=@TSTOP@
.control
set wr_singlescale
run
wrdata @OUT@ v(CKV) v(RT) v(xdut.y0) v(xdut.y1) v(xdut.y2) v(xdut.y3) v(xdut.y4) v(xdut.y5) v(CNT0) v(CNT1) v(CNT2) v(CNT3) v(CNT4) v(CNT5) v(xdut.sc0) v(DIVO)
quit
.endc

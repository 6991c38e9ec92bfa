* iwagro DCO deck (template, filled by scripts/lib/dco.tcl): @TITLE@
* The DCO (spice/dco.sp) with its bias and both buffers, held at a list of (band, fine) codes in
* turn; each segment's frequency is measured from the differential zero crossings of OUTP - OUTN.
@PREAMBLE@
.include @ROOT@/spice/dco.sp
@TEMP@
* rshunt: 1 TOhm from every node to ground, 0.7 pA at 0.7 V against microamperes in the bias's
* smallest branch; with it every operating point of the dco_mm bench's 26 seeds is found, without it
* one in fourteen at tt was not (docs/notes/dco-bias-mismatch-attempt2.md)
.options method=trap rshunt=1e12
@NODESET@

* supply, reset (KICK) and the code lines, as the logic drives them
vdd VDD 0 @VDD@
vkick KICK 0 @KICK@
@CODES@

* the blocks
xbias VBP VDD 0 dco_bias
xdco VDD 0 VBP KICK BAND4 BAND3 BAND2 BAND1 BAND0 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ OUTP OUTN dco
xckv OUTP OUTN CKVT CKVC VDD 0 ckvbuf
xout OUTP OUTN CLKOUT VDD 0 outbuf

* loads: the PHY's clock-tree input (20 fF), the TDC input stage's two flop clocks (CKVT),
* the counter and reftime flop clocks (CKVC)
cl_clkout CLKOUT 0 @LOAD_CLKOUT@
cl_ckvt CKVT 0 @LOAD_CKVT@
cl_ckvc CKVC 0 @LOAD_CKVC@

* nets between blocks
cw_vbp VBP 0 {1f*wscale}
cw_kick KICK 0 {1f*wscale}
cw_ckvt CKVT 0 {1f*wscale}
cw_ckvc CKVC 0 {1f*wscale}
cw_clkout CLKOUT 0 {1f*wscale}
cw_band4 BAND4 0 {1f*wscale}
cw_band3 BAND3 0 {1f*wscale}
cw_band2 BAND2 0 {1f*wscale}
cw_band1 BAND1 0 {1f*wscale}
cw_band0 BAND0 0 {1f*wscale}
cw_fine8 FINE8 0 {1f*wscale}
cw_fine7 FINE7 0 {1f*wscale}
cw_fine6 FINE6 0 {1f*wscale}
cw_fine5 FINE5 0 {1f*wscale}
cw_fine4 FINE4 0 {1f*wscale}
cw_fine3 FINE3 0 {1f*wscale}
cw_fine2 FINE2 0 {1f*wscale}
cw_fine1 FINE1 0 {1f*wscale}
cw_fine0 FINE0 0 {1f*wscale}

@HOLD@

@TRAN@
@MEASURES@
.end

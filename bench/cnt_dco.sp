* cnt_dco: the DCO's highest frequency at the bench's process and supply, filled in by
* scripts/cnt.tcl (bench `cnt`): @TITLE@
*
* The DCO (spice/dco.sp) with its bias and both buffers at its fastest code: band 0 (every band
* capacitor off) and the fine code at its top (every fine load on). The instance lines come from
* the blocks' own port lists, so the deck follows the DCO's ports. The bias settles within 2 ns
* of the operating point; the frequency is read over @NCYC@ cycles of OUTP - OUTN after @TD@.
@PREAMBLE@
.include @ROOT@/spice/dco.sp
.temp @TEMP@
* rshunt: 1 TOhm from every node to ground, as in the dco bench's deck: with the ring at 190/143
* fins the operating point at ff, 125 C met a singular matrix in the fine bank without it
.options method=trap rshunt=1e12
* a first guess for the bias: without it the operating point meets a singular matrix
.nodeset v(VBP)=@VBP0@
VDD VDD 0 {vdd}
VKICK KICK 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)
@INSTANCES@
* loads, as the dco bench gives them: the PHY's clock-tree input, the flop clocks on CKVT and CKVC
CL_CLKOUT CLKOUT 0 20f
CL_CKVT CKVT 0 5f
CL_CKVC CKVC 0 8f
CW_VBP VBP 0 {1f*wscale}
CW_KICK KICK 0 {1f*wscale}
CW_CKVT CKVT 0 {1f*wscale}
CW_CKVC CKVC 0 {1f*wscale}
CW_CLKOUT CLKOUT 0 {1f*wscale}
.tran 2.5p @TSTOP@ 0 2.5p
.meas tran ta when v(OUTP)=v(OUTN) rise=1 td=@TD@
.meas tran tb when v(OUTP)=v(OUTN) rise=@RISEB@ td=@TD@

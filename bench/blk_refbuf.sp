* blk_refbuf: design bench of refbuf, driven by scripts/blocks.tcl.
* REFIN: 250 MHz with 100 ps edges (0-100 %); REF drives its 1 fF wire plus 2 fF of inputs
* (input stage and GRO gating).
@PREAMBLE@
VDUT VDDD 0 {vdd}
VR REFIN 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
XDUT REFIN REF VDDD 0 refbuf
CW REF 0 {1f*wscale}
CL REF 0 2f
.tran 0.5p 13n
.meas tran trise trig v(REF) val={0.1*vdd} rise=2 targ v(REF) val={0.9*vdd} rise=2
.meas tran tfall trig v(REF) val={0.9*vdd} fall=2 targ v(REF) val={0.1*vdd} fall=2
.meas tran tdrise trig v(REFIN) val={0.5*vdd} rise=2 targ v(REF) val={0.5*vdd} rise=2
.meas tran tdfall trig v(REFIN) val={0.5*vdd} fall=2 targ v(REF) val={0.5*vdd} fall=2
.meas tran vmax max v(REF) from=5n to=13n
.meas tran vmin min v(REF) from=5n to=13n
.meas tran idut avg i(VDUT) from=5n to=13n

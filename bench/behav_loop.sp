* behav_loop: behavioural ADPLL loop at FCW 16 (4 GHz) with the logic (rtl/) through d_cosim.
* A behavioural DCO and an ideal TDC path that give the logic the signals the transistor blocks
* will give it (P, CA, CB in the canonical GRO encoding, CNT with its offset, CKR); the loop starts
* from preset codes and takes a DCO phase step. scripts/behav.tcl fills in @ROOT@, builds the RTL
* into the run folder and reads the log.

.param vdd=0.7
* ---- loop --------------------------------------------------------------------------------------
.param fref=250e6            $ reference
.param fcw=16                $ frequency control word: 4 GHz
.param fnom={fcw*fref}       $ the DCO phase is kept as fnom*time + ph, so ph stays small
* ---- DCO: f = f(band) + K_DCO (FINE - 128) ----------------------------------------------------
.param fb0=2.4e9 fb31=6.0e9  $ band 0 and band 31 at mid fine: about 3 % a band, as planned
.param kdco=0.75e6           $ Hz a fine code: 1.6 band steps over the fine range (R8)
.param phi0=0.25             $ DCO phase at time 0 (periods): the loop starts near its lock point
.param dstep=0.25 tstep=47.5n $ DCO phase step (periods) and its time (REF low: no window open)
.param ncyc=64               $ reference cycles simulated
.csparam ncyc={ncyc}
* ---- TDC path ------------------------------------------------------------------------------------
.param tgro=4.7p             $ GRO step: K_TDC = 250 ps / 4.7 ps = 53.19 steps a DCO period
.param sr=23                 $ GRO reset state for N = 31 (the canonical encoding)
.param cntofs=3              $ counter offset in DCO edges (removed by the logic)
.param wth=2e-3              $ width of the smooth steps on the DCO phase, periods (0.5 ps)
* ---- presets of the logic --------------------------------------------------------------------------
.param band0=17              $ f(17) = 3.9667 GHz at mid fine
.param fine0=172             $ 128 + (4 GHz - f(17)) / K_DCO = 172.4
.param ktdc={1/(fnom*tgro)}  $ 53.19
.param knorm={fref/kdco}     $ 333.3
.param acq=16                $ cycles of the acquisition gear (alpha x 4, rho x 16) after tracking starts

.include @ROOT@/spice/logic.sp

VDD VDD 0 {vdd}
VSS VSS 0 0
* REF: 250 MHz, 2 ps edges, first rising edge at 1 ns; reset released at 6 ns
VREF REF 0 pulse(0 {vdd} 1n 2p 2p {0.5/fref-2p} {1/fref})
VRST RSTN 0 pwl(0 0 6n 0 6.01n {vdd})

* ---- DCO ---------------------------------------------------------------------------------------
* codes from the logic's output bridges (0 or vdd); frequency in GHz
Bband band 0 V=(16*v(BAND4)+8*v(BAND3)+4*v(BAND2)+2*v(BAND1)+v(BAND0))/vdd
Bfine fine 0 V=(128*v(FINE7)+64*v(FINE6)+32*v(FINE5)+16*v(FINE4)+8*v(FINE3)+4*v(FINE2)+2*v(FINE1)+v(FINE0))/vdd
Bf fghz 0 V=(fb0*pwr(fb31/fb0, v(band)/31) + kdco*(v(fine)-128))*1e-9
* phase deviation ph (periods): 1 F integrates f - fnom; the phase step is added on top
Cph ph 0 1
Bph 0 ph I=(v(fghz) - fnom*1e-9)*1e9
.ic v(ph)={phi0} v(m)=0 v(u)={sr}
* theta: DCO phase in periods; a rising DCO edge at each integer
Bth th 0 V=fnom*time + v(ph) + dstep*0.5*(1+tanh((time-tstep)/5p))
* a smooth DCO clock, for the plots only
Bckv CKV 0 V=0.5*vdd*(1+tanh(8*sin(6.283185307*v(th))))

* ---- ideal TDC path ----------------------------------------------------------------------------
* gref: REF high (smooth, at vdd/2); glow: REF well low
Bgr gref 0 V=0.5*(1+tanh((v(REF)-0.5*vdd)/(0.02*vdd)))
Bgl glow 0 V=0.5*(1-tanh((v(REF)-0.2*vdd)/(0.02*vdd)))
* m: DCO phase since REF rose (periods), cleared while REF is low; th - m holds theta at REF
Cm m 0 1
Bm 0 m I=v(gref)*v(fghz)*1e9 - v(glow)*1e11*v(m)
Bh th_ref 0 V=v(th) - v(m)
* n_ref: the last DCO edge before REF. RT is edge n_ref + 2, CKR edge n_ref + 4 (RT + 2 periods)
Bn n_ref 0 V=floor(v(th_ref))
* EN = REF and not RT: the GRO runs from REF to RT (1 to 2 DCO periods)
Ben EN 0 V=v(gref)*0.5*(1-tanh((v(th)-v(n_ref)-2)/wth))
Bckr CKR 0 V=vdd*v(gref)*0.5*(1+tanh((v(th)-v(n_ref)-4)/wth))
* eps as the ideal TDC would read it: the fraction of a period from REF to the next DCO edge
Beps eps_ideal 0 V=v(n_ref) + 1 - v(th_ref)
* GRO: u = transitions since R0, one every tgro while EN; starts at the reset state
Cu u 0 1
Bu 0 u I=v(EN)/tgro
* ring state s = floor(u) mod 2N and the two 3-bit ring counts (canonical encoding)
Bs s 0 V=floor(v(u)) - 62*floor(floor(v(u))/62)
Bca ca 0 V=floor(floor(v(u))/62) - 8*floor(floor(v(u))/496)
Bcb cb 0 V=floor((floor(v(u))-46)/62) + 1 - 8*floor((floor((floor(v(u))-46)/62) + 1)/8)
* counter: DCO edges up to RT, with the offset, mod 64
Bcnt cnt 0 V=v(n_ref) + 2 + cntofs - 64*floor((v(n_ref) + 2 + cntofs)/64)

* bit k of the value on node x, as a logic level. A brace expression in a B-source line is pasted
* into it as text: each one is put in parentheses (docs/notes/logic-behav-brace-expansion.md).
.subckt bitof x y k=0
By y 0 V=({vdd})*(floor(v(x)/({2**k})) - 2*floor(v(x)/({2**(k+1)})))
.ends bitof
* P[i] = R0[i] xor (i <= s < i + N); R0[i] = i odd (P[0] = s < N is gro_p0)
.subckt grobit s p i=1
By p 0 V=({vdd})*abs(({i - 2*floor(i/2)}) - u(v(s) - ({i - 0.5}))*u(({i + 30.5}) - v(s)))
.ends grobit
Bp0 P0 0 V=vdd*u(30.5 - v(s))
Xp1 s P1 grobit i=1
Xp2 s P2 grobit i=2
Xp3 s P3 grobit i=3
Xp4 s P4 grobit i=4
Xp5 s P5 grobit i=5
Xp6 s P6 grobit i=6
Xp7 s P7 grobit i=7
Xp8 s P8 grobit i=8
Xp9 s P9 grobit i=9
Xp10 s P10 grobit i=10
Xp11 s P11 grobit i=11
Xp12 s P12 grobit i=12
Xp13 s P13 grobit i=13
Xp14 s P14 grobit i=14
Xp15 s P15 grobit i=15
Xp16 s P16 grobit i=16
Xp17 s P17 grobit i=17
Xp18 s P18 grobit i=18
Xp19 s P19 grobit i=19
Xp20 s P20 grobit i=20
Xp21 s P21 grobit i=21
Xp22 s P22 grobit i=22
Xp23 s P23 grobit i=23
Xp24 s P24 grobit i=24
Xp25 s P25 grobit i=25
Xp26 s P26 grobit i=26
Xp27 s P27 grobit i=27
Xp28 s P28 grobit i=28
Xp29 s P29 grobit i=29
Xp30 s P30 grobit i=30
Xca2 ca CA2 bitof k=2
Xca1 ca CA1 bitof k=1
Xca0 ca CA0 bitof k=0
Xcb2 cb CB2 bitof k=2
Xcb1 cb CB1 bitof k=1
Xcb0 cb CB0 bitof k=0
Xcn5 cnt CNT5 bitof k=5
Xcn4 cnt CNT4 bitof k=4
Xcn3 cnt CNT3 bitof k=3
Xcn2 cnt CNT2 bitof k=2
Xcn1 cnt CNT1 bitof k=1
Xcn0 cnt CNT0 bitof k=0

* ---- the logic ----------------------------------------------------------------------------------
Xlogic VDD VSS CKR REF RSTN CNT5 CNT4 CNT3 CNT2 CNT1 CNT0
+ P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15
+ P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0
+ CA2 CA1 CA0 CB2 CB1 CB0
+ BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 KICK CAL LOCK LOL
+ logic band0={band0} fine0={fine0} fcw={fcw} cntofs={cntofs} ktdc={ktdc} knorm={knorm} settle=2 acq={acq}

.options reltol=1e-5 method=trap
.control
* ncyc reference cycles after the first REF edge; steps of 0.5 ps at most resolve the 0.5 ps
* smooth steps of EN and CKR, so the GRO's integral of EN is exact to far below a step
let tstop = 2e-9 + ncyc/250e6
tran 0.5p $&tstop 0 0.5p
* the ideal TDC's eps at each CKR edge, to compare with the logic's eps
let k = 1
while k <= ncyc
  meas tran epsi find v(eps_ideal) when v(CKR)=0.35 rise=$&k
  echo "ideal_eps $&k $&epsi"
  let k = k + 1
end
meas tran tlast when v(CKR)=0.35 rise=$&ncyc
echo "behav_done"
.endc
.end

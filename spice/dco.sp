* dco: the iwagro digitally controlled oscillator, a four-stage pseudo-differential ring.
*
* Ports: VDD VSS VBP KICK BAND4..BAND0 FINE7..FINE0 OUTP OUTN (bus bits written BANDk, FINEk).
*  VBP   header gate from dco_bias (outside this level, so several benches can share one bias);
*  KICK  high at reset: pulls P0 low so the ring leaves a common-mode (latched) state (R6);
*  BAND  5-bit coarse band, binary: the frequency falls as BAND rises (5.8 to 2.3 GHz at tt);
*  FINE  8-bit fine code, binary: the frequency rises with FINE (0.87 MHz a step at 4 GHz, tt);
*  OUTP, OUTN  the last stage's pair (P3, N3), which ckvbuf and outbuf take.
*
* Ring: stage k drives Pk = not P(k-1), Nk = not N(k-1); stage 0 takes the crossed pair
* (INP = N3, INN = P3), so the differential loop has an odd number of inversions and oscillates
* while the common mode (four inversions) could latch: the couplers in each stage and KICK
* prevent that. The four header slices (one in each dco_stage) feed the ring rail VR.
* The band bank loads all eight nodes alike; the fine bank sits on the pairs of stages 1 and 3
* (half the ring's nodes, alternate stages: 32 devices instead of 64), which keeps the simulation
* lean; with every fine load on, stages 1 and 3 carry about 11 % more load than stages 0 and 2
* (the fine range is 5.6 % of the frequency), and each pair stays balanced (both nodes alike).
* Every net between the cells carries {1f*wscale}; the port nets get theirs where they are wired.
.subckt dco VDD VSS VBP KICK BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 OUTP OUTN
xs0 OUTN OUTP KICK VBP P0 N0 VR VDD VSS dco_stage
xs1 P0 N0 VSS VBP P1 N1 VR VDD VSS dco_stage
xs2 P1 N1 VSS VBP P2 N2 VR VDD VSS dco_stage
xs3 P2 N2 VSS VBP OUTP OUTN VR VDD VSS dco_stage
xband BAND4 BAND3 BAND2 BAND1 BAND0 P0 P1 P2 OUTP N0 N1 N2 OUTN VSS dco_band
xfine FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 P1 N1 OUTP OUTN VSS dco_fine
cw_p0 P0 VSS {1f*wscale}
cw_n0 N0 VSS {1f*wscale}
cw_p1 P1 VSS {1f*wscale}
cw_n1 N1 VSS {1f*wscale}
cw_p2 P2 VSS {1f*wscale}
cw_n2 N2 VSS {1f*wscale}
cw_p3 OUTP VSS {1f*wscale}
cw_n3 OUTN VSS {1f*wscale}
cw_vr VR VSS {1f*wscale}
.ends dco

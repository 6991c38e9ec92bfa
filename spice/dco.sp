* dco: the iwagro digitally controlled oscillator, a four-stage pseudo-differential ring.
*
* Ports: VDD VSS VBP KICK BAND4..BAND0 FINE8..FINE0 OUTP OUTN (bus bits written BANDk, FINEk).
*  VBP   header gate from dco_bias (outside this level, so several benches can share one bias);
*  KICK  high at reset: pulls P0 low so the ring leaves a common-mode (latched) state (R6);
*  BAND  5-bit coarse band, binary: the frequency falls as BAND rises;
*  FINE  9-bit fine code, binary at this port, mid code 256: the frequency rises with FINE. Inside,
*        dco_fdec decodes FINE8..FINE5 to 15 thermometer lines (one unit of 32 LSB each) and
*        FINE4..FINE0 to five binary lines (design review R22; the contract "Fine code");
*  OUTP, OUTN  the last stage's pair (P3, N3), which ckvbuf and outbuf take.
*
* Ring: stage k drives Pk = not P(k-1), Nk = not N(k-1); stage 0 takes the crossed pair
* (INP = N3, INN = P3), so the differential loop has an odd number of inversions and oscillates
* while the common mode (four inversions) could latch: the couplers in each stage and KICK
* prevent that. The four header slices (one in each dco_stage) feed the ring rail VR.
* The band bank loads all eight nodes alike; the fine bank sits on the pairs of stages 1 and 3
* (half the ring's nodes, alternate stages), which halves its devices and keeps the simulation
* lean; each of its units is one device on each of those four nodes, so each pair stays balanced.
* Every net between the cells carries {1f*wscale}; the port nets get theirs where they are wired.
.subckt dco VDD VSS VBP KICK BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 OUTP OUTN
xs0 OUTN OUTP KICK VBP P0 N0 VR VDD VSS dco_stage
xs1 P0 N0 VSS VBP P1 N1 VR VDD VSS dco_stage
xs2 P1 N1 VSS VBP P2 N2 VR VDD VSS dco_stage
xs3 P2 N2 VSS VBP OUTP OUTN VR VDD VSS dco_stage
xband BAND4 BAND3 BAND2 BAND1 BAND0 P0 P1 P2 OUTP N0 N1 N2 OUTN VSS dco_band
xfdec FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ UL15 UL14 UL13 UL12 UL11 UL10 UL9 UL8 UL7 UL6 UL5 UL4 UL3 UL2 UL1 BL4 BL3 BL2 BL1 BL0 VDD VSS dco_fdec
xfine UL15 UL14 UL13 UL12 UL11 UL10 UL9 UL8 UL7 UL6 UL5 UL4 UL3 UL2 UL1 BL4 BL3 BL2 BL1 BL0
+ P1 N1 OUTP OUTN VSS dco_fine
cw_p0 P0 VSS {1f*wscale}
cw_n0 N0 VSS {1f*wscale}
cw_p1 P1 VSS {1f*wscale}
cw_n1 N1 VSS {1f*wscale}
cw_p2 P2 VSS {1f*wscale}
cw_n2 N2 VSS {1f*wscale}
cw_p3 OUTP VSS {1f*wscale}
cw_n3 OUTN VSS {1f*wscale}
cw_vr VR VSS {1f*wscale}
cw_ul15 UL15 VSS {1f*wscale}
cw_ul14 UL14 VSS {1f*wscale}
cw_ul13 UL13 VSS {1f*wscale}
cw_ul12 UL12 VSS {1f*wscale}
cw_ul11 UL11 VSS {1f*wscale}
cw_ul10 UL10 VSS {1f*wscale}
cw_ul9 UL9 VSS {1f*wscale}
cw_ul8 UL8 VSS {1f*wscale}
cw_ul7 UL7 VSS {1f*wscale}
cw_ul6 UL6 VSS {1f*wscale}
cw_ul5 UL5 VSS {1f*wscale}
cw_ul4 UL4 VSS {1f*wscale}
cw_ul3 UL3 VSS {1f*wscale}
cw_ul2 UL2 VSS {1f*wscale}
cw_ul1 UL1 VSS {1f*wscale}
cw_bl4 BL4 VSS {1f*wscale}
cw_bl3 BL3 VSS {1f*wscale}
cw_bl2 BL2 VSS {1f*wscale}
cw_bl1 BL1 VSS {1f*wscale}
cw_bl0 BL0 VSS {1f*wscale}
.ends dco

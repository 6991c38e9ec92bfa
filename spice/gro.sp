* gro: the multi-path gated ring oscillator of the TDC, N = 31 stages (odd), skip 7.
*
* Stage i is a gro_cell driven by stage i-1 (main input A) and by stage i-7 (skip input B). In a
* ring state the two are in phase (an even distance apart) and B switches 6 steps before A, so
* each edge starts early and the step (one transition to the next) is a fraction of a stage delay.
* The order of transitions is that of the plain ring: transition k toggles stage k mod N, the
* canonical encoding of the common brief. P[i] is stage i's output.
*
* EN high (ENB low) runs the ring; EN low (ENB high) cuts every stage from both rails: the ring
* freezes its phase, mid-transition nodes included, and holds it on the node capacitance.
*
* Reset: RSTN low, with EN low, ties every node through its cell's reset pfet to its value in
* the canonical reset state s_r = 23 (P0 = 1; stage i <= 23: 0 if odd, 1 if even; stage i > 23:
* 1 if odd, 0 if even). s_r lies half way round the longer arc between P0's rising edge (s = 0)
* and P[M]'s (s_B = 46), so the ring counters, cleared by the same RSTN, agree with the ring.
* Stage 24 is the one excited in s_r: it moves first when EN rises.
*
* Nets between the cells (P0..P30) carry the 1 fF wire load of nets between blocks.
.subckt gro EN ENB RSTN P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15 P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 VDD VSS
Xs0 P30 P24 EN ENB RSTN VDD P0 VDD VSS gro_cell
Xs1 P0 P25 EN ENB RSTN VSS P1 VDD VSS gro_cell
Xs2 P1 P26 EN ENB RSTN VDD P2 VDD VSS gro_cell
Xs3 P2 P27 EN ENB RSTN VSS P3 VDD VSS gro_cell
Xs4 P3 P28 EN ENB RSTN VDD P4 VDD VSS gro_cell
Xs5 P4 P29 EN ENB RSTN VSS P5 VDD VSS gro_cell
Xs6 P5 P30 EN ENB RSTN VDD P6 VDD VSS gro_cell
Xs7 P6 P0 EN ENB RSTN VSS P7 VDD VSS gro_cell
Xs8 P7 P1 EN ENB RSTN VDD P8 VDD VSS gro_cell
Xs9 P8 P2 EN ENB RSTN VSS P9 VDD VSS gro_cell
Xs10 P9 P3 EN ENB RSTN VDD P10 VDD VSS gro_cell
Xs11 P10 P4 EN ENB RSTN VSS P11 VDD VSS gro_cell
Xs12 P11 P5 EN ENB RSTN VDD P12 VDD VSS gro_cell
Xs13 P12 P6 EN ENB RSTN VSS P13 VDD VSS gro_cell
Xs14 P13 P7 EN ENB RSTN VDD P14 VDD VSS gro_cell
Xs15 P14 P8 EN ENB RSTN VSS P15 VDD VSS gro_cell
Xs16 P15 P9 EN ENB RSTN VDD P16 VDD VSS gro_cell
Xs17 P16 P10 EN ENB RSTN VSS P17 VDD VSS gro_cell
Xs18 P17 P11 EN ENB RSTN VDD P18 VDD VSS gro_cell
Xs19 P18 P12 EN ENB RSTN VSS P19 VDD VSS gro_cell
Xs20 P19 P13 EN ENB RSTN VDD P20 VDD VSS gro_cell
Xs21 P20 P14 EN ENB RSTN VSS P21 VDD VSS gro_cell
Xs22 P21 P15 EN ENB RSTN VDD P22 VDD VSS gro_cell
Xs23 P22 P16 EN ENB RSTN VSS P23 VDD VSS gro_cell
Xs24 P23 P17 EN ENB RSTN VSS P24 VDD VSS gro_cell
Xs25 P24 P18 EN ENB RSTN VDD P25 VDD VSS gro_cell
Xs26 P25 P19 EN ENB RSTN VSS P26 VDD VSS gro_cell
Xs27 P26 P20 EN ENB RSTN VDD P27 VDD VSS gro_cell
Xs28 P27 P21 EN ENB RSTN VSS P28 VDD VSS gro_cell
Xs29 P28 P22 EN ENB RSTN VDD P29 VDD VSS gro_cell
Xs30 P29 P23 EN ENB RSTN VSS P30 VDD VSS gro_cell
Cw0 P0 VSS {1f*wscale}
Cw1 P1 VSS {1f*wscale}
Cw2 P2 VSS {1f*wscale}
Cw3 P3 VSS {1f*wscale}
Cw4 P4 VSS {1f*wscale}
Cw5 P5 VSS {1f*wscale}
Cw6 P6 VSS {1f*wscale}
Cw7 P7 VSS {1f*wscale}
Cw8 P8 VSS {1f*wscale}
Cw9 P9 VSS {1f*wscale}
Cw10 P10 VSS {1f*wscale}
Cw11 P11 VSS {1f*wscale}
Cw12 P12 VSS {1f*wscale}
Cw13 P13 VSS {1f*wscale}
Cw14 P14 VSS {1f*wscale}
Cw15 P15 VSS {1f*wscale}
Cw16 P16 VSS {1f*wscale}
Cw17 P17 VSS {1f*wscale}
Cw18 P18 VSS {1f*wscale}
Cw19 P19 VSS {1f*wscale}
Cw20 P20 VSS {1f*wscale}
Cw21 P21 VSS {1f*wscale}
Cw22 P22 VSS {1f*wscale}
Cw23 P23 VSS {1f*wscale}
Cw24 P24 VSS {1f*wscale}
Cw25 P25 VSS {1f*wscale}
Cw26 P26 VSS {1f*wscale}
Cw27 P27 VSS {1f*wscale}
Cw28 P28 VSS {1f*wscale}
Cw29 P29 VSS {1f*wscale}
Cw30 P30 VSS {1f*wscale}
.ends gro

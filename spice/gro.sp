* gro: the multi-path gated ring oscillator of the TDC, N = 31 stages (odd), skip 5.
*
* Stage i is a gro_cell (or gro_cell1) driven by stage i-1 (main input A) and by stage i-5 (skip
* input B). In a ring state the two are in phase (an even distance apart) and B switches 4 steps
* before A, so each edge starts early and the step (one transition to the next) is a fraction of
* a stage delay. Skip 5, not 7: an edge then spans fewer steps, so a threshold offset moves a step
* less (the ring's INL under 15 mV mismatch, with lvt inputs: 0.55 to 0.8 step against 1.2 to 1.3
* with skip 7 and rvt; docs/notes/tdc-ring-inl.md), for a step of about 4.3 ps at ss (R12: 5 ps). Transition k toggles stage k mod N: the canonical encoding of rtl/gro_decode.sv
* and scripts/lib/gro.tcl. P[i] is stage i's output.
*
* EN high (ENB low) runs the ring; EN low (ENB high) opens each stage's two switches, which sit
* next to its output P (the input devices are at the rails): every node is cut from its stage's
* input devices and their inner nodes, so the ring freezes its phase, mid-transition nodes
* included, and holds it on the node capacitance without sharing charge with the stage
* (docs/notes/tdc-freeze-isolation.md: with the enable devices at the rails a frozen node moved
* by up to 60 mV towards its inner nodes after the freeze, and nodes near VDD/2 changed sides).
*
* Reset (design review R15): while TRST is high the input stage holds EN low and each node is tied
* to its value in the canonical reset state s_r = 23 (P0 = 1; stage i <= 23: 0 if odd, 1 if even;
* stage i > 23: 1 if odd, 0 if even): a 0-node by its cell's reset nfet (gro_cell, gate TRST), a
* 1-node by its cell's reset pfet (gro_cell1, gate TRSTB), so every node reaches its rail. s_r lies
* half way round the longer arc between P0's rising edge (s = 0) and P15's (s_B = 46), so the ring
* counters, cleared by the same TRST, agree with the ring. Stage 24 moves first when EN rises.
*
* Loads (R16): nodes 0 and 15 drive the ring counters' Schmitt inputs (gro_cnt); every other node
* carries a gro_load with the same gate area, so that every node of the ring is loaded alike.
* Nets between the cells (P0..P30) carry the 1 fF wire load of nets between blocks.
.subckt gro EN ENB TRST TRSTB P30 P29 P28 P27 P26 P25 P24 P23 P22 P21 P20 P19 P18 P17 P16 P15 P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 VDD VSS
Xs0 P30 P26 EN ENB TRSTB P0 VDD VSS gro_cell1
Xs1 P0 P27 EN ENB TRST P1 VDD VSS gro_cell
Xs2 P1 P28 EN ENB TRSTB P2 VDD VSS gro_cell1
Xs3 P2 P29 EN ENB TRST P3 VDD VSS gro_cell
Xs4 P3 P30 EN ENB TRSTB P4 VDD VSS gro_cell1
Xs5 P4 P0 EN ENB TRST P5 VDD VSS gro_cell
Xs6 P5 P1 EN ENB TRSTB P6 VDD VSS gro_cell1
Xs7 P6 P2 EN ENB TRST P7 VDD VSS gro_cell
Xs8 P7 P3 EN ENB TRSTB P8 VDD VSS gro_cell1
Xs9 P8 P4 EN ENB TRST P9 VDD VSS gro_cell
Xs10 P9 P5 EN ENB TRSTB P10 VDD VSS gro_cell1
Xs11 P10 P6 EN ENB TRST P11 VDD VSS gro_cell
Xs12 P11 P7 EN ENB TRSTB P12 VDD VSS gro_cell1
Xs13 P12 P8 EN ENB TRST P13 VDD VSS gro_cell
Xs14 P13 P9 EN ENB TRSTB P14 VDD VSS gro_cell1
Xs15 P14 P10 EN ENB TRST P15 VDD VSS gro_cell
Xs16 P15 P11 EN ENB TRSTB P16 VDD VSS gro_cell1
Xs17 P16 P12 EN ENB TRST P17 VDD VSS gro_cell
Xs18 P17 P13 EN ENB TRSTB P18 VDD VSS gro_cell1
Xs19 P18 P14 EN ENB TRST P19 VDD VSS gro_cell
Xs20 P19 P15 EN ENB TRSTB P20 VDD VSS gro_cell1
Xs21 P20 P16 EN ENB TRST P21 VDD VSS gro_cell
Xs22 P21 P17 EN ENB TRSTB P22 VDD VSS gro_cell1
Xs23 P22 P18 EN ENB TRST P23 VDD VSS gro_cell
Xs24 P23 P19 EN ENB TRST P24 VDD VSS gro_cell
Xs25 P24 P20 EN ENB TRSTB P25 VDD VSS gro_cell1
Xs26 P25 P21 EN ENB TRST P26 VDD VSS gro_cell
Xs27 P26 P22 EN ENB TRSTB P27 VDD VSS gro_cell1
Xs28 P27 P23 EN ENB TRST P28 VDD VSS gro_cell
Xs29 P28 P24 EN ENB TRSTB P29 VDD VSS gro_cell1
Xs30 P29 P25 EN ENB TRST P30 VDD VSS gro_cell
* the counters' input on stages 0 and 15 replicated on the other stages (R16)
Xl1 P1 VDD VSS gro_load
Xl2 P2 VDD VSS gro_load
Xl3 P3 VDD VSS gro_load
Xl4 P4 VDD VSS gro_load
Xl5 P5 VDD VSS gro_load
Xl6 P6 VDD VSS gro_load
Xl7 P7 VDD VSS gro_load
Xl8 P8 VDD VSS gro_load
Xl9 P9 VDD VSS gro_load
Xl10 P10 VDD VSS gro_load
Xl11 P11 VDD VSS gro_load
Xl12 P12 VDD VSS gro_load
Xl13 P13 VDD VSS gro_load
Xl14 P14 VDD VSS gro_load
Xl16 P16 VDD VSS gro_load
Xl17 P17 VDD VSS gro_load
Xl18 P18 VDD VSS gro_load
Xl19 P19 VDD VSS gro_load
Xl20 P20 VDD VSS gro_load
Xl21 P21 VDD VSS gro_load
Xl22 P22 VDD VSS gro_load
Xl23 P23 VDD VSS gro_load
Xl24 P24 VDD VSS gro_load
Xl25 P25 VDD VSS gro_load
Xl26 P26 VDD VSS gro_load
Xl27 P27 VDD VSS gro_load
Xl28 P28 VDD VSS gro_load
Xl29 P29 VDD VSS gro_load
Xl30 P30 VDD VSS gro_load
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

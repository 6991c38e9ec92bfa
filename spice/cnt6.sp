* cnt6: six-bit asynchronous DCO edge counter with its sampling circuit (iwagro).
*
* Ports: CKV RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO VDD VSS
*   CKV   DCO clock (from ckvbuf); the counter counts its rising edges, continuously, never reset.
*   RT    retimed reference (from instage); its rising edge asks for a sample.
*   CNT   the sampled count, CNT5 the most significant bit; held from the sample until the next one.
*   DIVO  the unsampled top bit, CKV/64, buffered: the logic's timer clock when REF stops.
*
* Offset (exact rule): let e be the first rising CKV edge on which cnt_sample's retiming flop takes
* RT, that is the first edge that RT leads by more than the flop's decision time t_d (measured
* 15.2 to 16.5 ps at tt, 21.8 to 23.8 ps at ss, 10.4 to 12.4 ps at ff, scripts/blocks.tcl). CNT is
* the counter's value just after e. With V(RT) the counter's value at RT (the CKV rising edges before
* RT plus the counter's arbitrary start, mod 64):
*   CNT = (V(RT) + 1) mod 64, or (V(RT) + 2) mod 64 if RT comes less than t_d before a CKV edge.
* In the loop RT is launched by a CKV edge (instage) and lands long before the next edge's t_d, so
* CNT = (count up to and including the edge that launched RT) + 1: the logic subtracts 1.
* Every latched value is a whole count, for any phase of RT: each bit is sampled by its own copy of
* the sample edge, delayed by a replica of the ripple stage, so it is sampled between its own
* carries (about 40 ps after one at tt, 9 GHz), at every corner.
* CNT settles at most 290 ps (ss) after e and holds until the next sample.
*
* Nets between the leaf cells (Y, the ripple; SC, the sample edge) carry the 1 fF wire load; the
* nets at cnt6's own ports get theirs in the level that connects them.
.subckt cnt6 CKV RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO VDD VSS
* bit slices:  CK   SI   Y   SO   Q
XB0           CKV  SC0  Y0  SC1  CNT0  VDD VSS cnt_bit
XB1           Y0   SC1  Y1  SC2  CNT1  VDD VSS cnt_bit
XB2           Y1   SC2  Y2  SC3  CNT2  VDD VSS cnt_bit
XB3           Y2   SC3  Y3  SC4  CNT3  VDD VSS cnt_bit
XB4           Y3   SC4  Y4  SC5  CNT4  VDD VSS cnt_bit
XB5           Y4   SC5  Y5  SC6  CNT5  VDD VSS cnt_bit
* sampling circuit: RT retimed on CKV, the sample edge SC for bit 0, and DIVO from the top bit
XS CKV RT Y5 SC0 DIVO VDD VSS cnt_sample
* wire loads of the nets between the leaf cells
CY0 Y0 VSS {1f*wscale}
CY1 Y1 VSS {1f*wscale}
CY2 Y2 VSS {1f*wscale}
CY3 Y3 VSS {1f*wscale}
CY4 Y4 VSS {1f*wscale}
CY5 Y5 VSS {1f*wscale}
CS0 SC0 VSS {1f*wscale}
CS1 SC1 VSS {1f*wscale}
CS2 SC2 VSS {1f*wscale}
CS3 SC3 VSS {1f*wscale}
CS4 SC4 VSS {1f*wscale}
CS5 SC5 VSS {1f*wscale}
CS6 SC6 VSS {1f*wscale}
.ends cnt6

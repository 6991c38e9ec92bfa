* cnt6: six-bit asynchronous DCO edge counter with its sampling circuit (iwagro).
*
* Ports: CKV RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO RTS VDD VSS
*   CKV   DCO clock (from ckvbuf); the counter counts its rising edges, continuously, never reset.
*   RT    retimed reference (from instage); its rising edge asks for a sample.
*   CNT   the sampled count, CNT5 the most significant bit; held from the sample until the next one.
*   DIVO  the unsampled top bit, CKV/64, buffered: the logic's timer clock when REF stops.
*   RTS   RT as cnt_sample's retiming flop took it (rises just after the CKV edge e that takes RT):
*         reftime delays it into CKR, so the count and CKR follow one decision (design review R20;
*         docs/notes/clk-two-decisions.md).
*
* Offset (exact rule): cnt_sample's retiming flop F1 (a StrongARM latch) takes RT on the first
* rising CKV edge e with t(e) + t_a > t(RT): its aperture t_a lies after the edge (5.1 to 5.5 ps at
* tt, 6.5 to 7.0 ps at ss, 4.1 to 4.5 ps at ff; `cnt` bench). CNT is the counter's value just
* after e. With V(RT) the counter's value at RT (the CKV rising edges before RT
* plus the counter's arbitrary start, mod 64):
*   CNT = (V(RT) + 1) mod 64, or V(RT) if RT comes less than t_a after a CKV edge (taken by it).
* RTS rises just after e and reftime makes CKR from it, so CKR always follows the same edge e
* (CKR just after e + 2): CNT less the count just before e is 1 at every RT phase, which the logic
* removes (CNT_OFS). In the loop CKV is ckvbuf's CKVC, in antiphase to instage's CKVT, so RT lands
* half a period plus instage's delay after a CKVC edge; that delay may grow to T/2 + t_a before the
* offset changes (the `cnt` bench prints the least such room as rt_slack_ps: 70.7 ps at tt).
* Every latched value is a whole count, for any phase of RT: each bit is sampled by its own copy of
* the sample edge, delayed by a replica of the ripple stage, so it is sampled between its own
* carries (the `cnt` bench reads a clean whole count at every RT phase it places, at 3.0 and
* 4.5 GHz and 1.2 times the DCO's top, at tt, ss and ff).
* CNT is settled at least 105.5 ps (ff, 8.93 GHz) before CKR rises, 88.2 ps (ff, 8.77 GHz) with the
* wire loads doubled (`cnt` bench, settle_margin_ps), and holds until the next sample. The carry path
* and its replicas are 4 fins so that the sample edge's ripple still fits with the wire loads
* doubled (the note on the counter's sample chain at 2x).
*
* Nets between the leaf cells (Y, the ripple; SC, the sample edge) carry the 1 fF wire load; the
* nets at cnt6's own ports get theirs in the level that connects them.
.subckt cnt6 CKV RT CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO RTS VDD VSS
* bit slices:  CK   SI   Y   SO   Q
XB0           CKV  SC0  Y0  SC1  CNT0  VDD VSS cnt_bit
XB1           Y0   SC1  Y1  SC2  CNT1  VDD VSS cnt_bit
XB2           Y1   SC2  Y2  SC3  CNT2  VDD VSS cnt_bit
XB3           Y2   SC3  Y3  SC4  CNT3  VDD VSS cnt_bit
XB4           Y3   SC4  Y4  SC5  CNT4  VDD VSS cnt_bit
XB5           Y4   SC5  Y5  SC6  CNT5  VDD VSS cnt_bit
* sampling circuit: RT retimed on CKV (RTS), the sample edge SC for bit 0, and DIVO from the top bit
XS CKV RT Y5 SC0 DIVO RTS VDD VSS cnt_sample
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

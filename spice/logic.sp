* logic: iwagro_logic (rtl/) inside ngspice through d_cosim (Icarus, simulation="ivlng"), with a small
* APB-style master (rtl/cosim/iwagro_cosim.sv) that writes the instance parameters below through the
* product's register port after reset.
*
* Ports (analog, referred to ground; VSS is the bench's ground): VDD VSS, inputs CKR REF DIVO RSTN
* CNT5..CNT0 P30..P0 CA2..CA0 CB2..CB0, outputs BAND4..BAND0 FINE8..FINE0 KICK CAL CALW TRST LOCK
* LOL (docs/interfaces.md, section Logic). VDD and VSS carry no current here: the bridges' levels
* come from the parameter vdd of the including deck.
*
* Instance parameters (each bit a DC source into the input bridge, so one compiled RTL serves every
* bench and every instance line):
*   mode    0: the full lock sequence from reset (band search, K_TDC, K_DCO, acquisition,
*           tracking); 1: preset codes (band0, fine0, ktdc, knorm), then acquisition and tracking
*   fcw     frequency control word, 12..18 (anything else is refused: the log shows logic_error)
*   band0   preset band code, 0..31 (mode 1)
*   fine0   preset fine code, 0..511 (mode 1)
*   ktdc    K_TDC, GRO steps per DCO period, 16 to 255.98 (rounded to 1/64): the K_TDC used in
*           mode 1, band search's nominal K_TDC in mode 0
*   knorm   fref / K_DCO, fine codes per unit of frequency ratio, up to 1023.9 (rounded to 1/16),
*           used in mode 1 (mode 0 measures it)
*   cntofs  the DCO edge counter's fixed offset, 0..63 edges
*   settle  CKR cycles of settling after reset before the lock process starts, 0..31 (mode 0: in
*           mode 1 the CTRL write starts it, and the preset codes are held 2 cycles before the
*           R_R load)
*   acq     CKR cycles in the acquisition gear (alpha x 4, rho x 16) before the tracking gear, 0..127
*           (mode 0: mode 1 has none)
*   trace   1: one "logic_trace" line a CKR edge in the log (format below)
*   vth     input threshold of the bridges, vdd/2
* The master writes CFG, PRESET, KPRE and last CTRL back to back, two REF cycles each, the first
* taken at the third REF rise after RSTN rises; in mode 1 it leaves CFG out while cntofs is 1. The
* CTRL write (re)starts the lock process. In mode 1 the loop closes (R_R load) on the conversion of
* REF cycle 15 in the behavioural loop at tt, ss and ff (docs/notes/loop-step-inside.md).
*
* Trace (trace=1), one line a CKR edge, numbers only:
*   logic_trace <t_ns> <ready> <state> <tracking> <load> <phiE> <eps> <dG> <FINE> <BAND> <LOCK> <LOL>
* phiE and eps in DCO periods and dG in GRO steps, of the conversion read at the last CKR edge;
* ready 1 when pd passed that conversion; state the lock process's (0 idle, 1 band search, 2 K_TDC,
* 3 K_DCO, 4 KNORM division, 5 preset, 6 R_R load, 7 acquisition, 8 tracking); tracking 1 in the
* acquisition and tracking gears; load 1 on the cycle R_R is loaded; FINE, BAND, LOCK and LOL as
* driven until this edge. scripts/lib/logic.tcl (logic::trace) parses it.
*
* The RTL is the file iwagro_cosim.vvp in ngspice's working folder: logic::build DIR compiles it
* there (scripts/lib/logic.tcl), and each bench runs ngspice in its own folder.
*
* Delays: input bridges 1 ps; the RTL's outputs 20 ps after the clock edge (d_cosim delay, a
* stand-in for the synthesised logic's clock-to-output); output bridges ramp in 10 ps. An input
* bridge adds up to one time step to an edge: the logic only samples values held settled since RT.
.subckt logic VDD VSS CKR REF DIVO RSTN CNT5 CNT4 CNT3 CNT2 CNT1 CNT0
+ P30 P29 P28 P27 P26 P25 P24 P23
+ P22 P21 P20 P19 P18 P17 P16 P15
+ P14 P13 P12 P11 P10 P9 P8 P7
+ P6 P5 P4 P3 P2 P1 P0
+ CA2 CA1 CA0 CB2 CB1 CB0
+ BAND4 BAND3 BAND2 BAND1 BAND0 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ KICK CAL CALW TRST LOCK LOL
+ mode=0 fcw=16 band0=16 fine0=256 ktdc=100 knorm=287.5 cntofs=1 settle=16 acq=64 trace=0
+ vth={vdd/2}

* bit k of a non-negative integer
.func pbit(x,k) {floor(x/2**k) - 2*floor(x/2**(k+1))}

* ---- parameters as constant inputs, most significant bit first ----
Vmode_0 c_mode_0 0 {vdd*pbit(mode,0)}
Vfcw_4 c_fcw_4 0 {vdd*pbit(fcw,4)}
Vfcw_3 c_fcw_3 0 {vdd*pbit(fcw,3)}
Vfcw_2 c_fcw_2 0 {vdd*pbit(fcw,2)}
Vfcw_1 c_fcw_1 0 {vdd*pbit(fcw,1)}
Vfcw_0 c_fcw_0 0 {vdd*pbit(fcw,0)}
Vband0_4 c_band0_4 0 {vdd*pbit(band0,4)}
Vband0_3 c_band0_3 0 {vdd*pbit(band0,3)}
Vband0_2 c_band0_2 0 {vdd*pbit(band0,2)}
Vband0_1 c_band0_1 0 {vdd*pbit(band0,1)}
Vband0_0 c_band0_0 0 {vdd*pbit(band0,0)}
Vfine0_8 c_fine0_8 0 {vdd*pbit(fine0,8)}
Vfine0_7 c_fine0_7 0 {vdd*pbit(fine0,7)}
Vfine0_6 c_fine0_6 0 {vdd*pbit(fine0,6)}
Vfine0_5 c_fine0_5 0 {vdd*pbit(fine0,5)}
Vfine0_4 c_fine0_4 0 {vdd*pbit(fine0,4)}
Vfine0_3 c_fine0_3 0 {vdd*pbit(fine0,3)}
Vfine0_2 c_fine0_2 0 {vdd*pbit(fine0,2)}
Vfine0_1 c_fine0_1 0 {vdd*pbit(fine0,1)}
Vfine0_0 c_fine0_0 0 {vdd*pbit(fine0,0)}
Vcntofs_5 c_cntofs_5 0 {vdd*pbit(cntofs,5)}
Vcntofs_4 c_cntofs_4 0 {vdd*pbit(cntofs,4)}
Vcntofs_3 c_cntofs_3 0 {vdd*pbit(cntofs,3)}
Vcntofs_2 c_cntofs_2 0 {vdd*pbit(cntofs,2)}
Vcntofs_1 c_cntofs_1 0 {vdd*pbit(cntofs,1)}
Vcntofs_0 c_cntofs_0 0 {vdd*pbit(cntofs,0)}
Vktdc_13 c_ktdc_13 0 {vdd*pbit(floor(ktdc*64+0.5),13)}
Vktdc_12 c_ktdc_12 0 {vdd*pbit(floor(ktdc*64+0.5),12)}
Vktdc_11 c_ktdc_11 0 {vdd*pbit(floor(ktdc*64+0.5),11)}
Vktdc_10 c_ktdc_10 0 {vdd*pbit(floor(ktdc*64+0.5),10)}
Vktdc_9 c_ktdc_9 0 {vdd*pbit(floor(ktdc*64+0.5),9)}
Vktdc_8 c_ktdc_8 0 {vdd*pbit(floor(ktdc*64+0.5),8)}
Vktdc_7 c_ktdc_7 0 {vdd*pbit(floor(ktdc*64+0.5),7)}
Vktdc_6 c_ktdc_6 0 {vdd*pbit(floor(ktdc*64+0.5),6)}
Vktdc_5 c_ktdc_5 0 {vdd*pbit(floor(ktdc*64+0.5),5)}
Vktdc_4 c_ktdc_4 0 {vdd*pbit(floor(ktdc*64+0.5),4)}
Vktdc_3 c_ktdc_3 0 {vdd*pbit(floor(ktdc*64+0.5),3)}
Vktdc_2 c_ktdc_2 0 {vdd*pbit(floor(ktdc*64+0.5),2)}
Vktdc_1 c_ktdc_1 0 {vdd*pbit(floor(ktdc*64+0.5),1)}
Vktdc_0 c_ktdc_0 0 {vdd*pbit(floor(ktdc*64+0.5),0)}
Vknorm_13 c_knorm_13 0 {vdd*pbit(floor(knorm*16+0.5),13)}
Vknorm_12 c_knorm_12 0 {vdd*pbit(floor(knorm*16+0.5),12)}
Vknorm_11 c_knorm_11 0 {vdd*pbit(floor(knorm*16+0.5),11)}
Vknorm_10 c_knorm_10 0 {vdd*pbit(floor(knorm*16+0.5),10)}
Vknorm_9 c_knorm_9 0 {vdd*pbit(floor(knorm*16+0.5),9)}
Vknorm_8 c_knorm_8 0 {vdd*pbit(floor(knorm*16+0.5),8)}
Vknorm_7 c_knorm_7 0 {vdd*pbit(floor(knorm*16+0.5),7)}
Vknorm_6 c_knorm_6 0 {vdd*pbit(floor(knorm*16+0.5),6)}
Vknorm_5 c_knorm_5 0 {vdd*pbit(floor(knorm*16+0.5),5)}
Vknorm_4 c_knorm_4 0 {vdd*pbit(floor(knorm*16+0.5),4)}
Vknorm_3 c_knorm_3 0 {vdd*pbit(floor(knorm*16+0.5),3)}
Vknorm_2 c_knorm_2 0 {vdd*pbit(floor(knorm*16+0.5),2)}
Vknorm_1 c_knorm_1 0 {vdd*pbit(floor(knorm*16+0.5),1)}
Vknorm_0 c_knorm_0 0 {vdd*pbit(floor(knorm*16+0.5),0)}
Vtrace_0 c_trace_0 0 {vdd*pbit(trace,0)}
Vsettle_4 c_settle_4 0 {vdd*pbit(settle,4)}
Vsettle_3 c_settle_3 0 {vdd*pbit(settle,3)}
Vsettle_2 c_settle_2 0 {vdd*pbit(settle,2)}
Vsettle_1 c_settle_1 0 {vdd*pbit(settle,1)}
Vsettle_0 c_settle_0 0 {vdd*pbit(settle,0)}
Vacq_6 c_acq_6 0 {vdd*pbit(acq,6)}
Vacq_5 c_acq_5 0 {vdd*pbit(acq,5)}
Vacq_4 c_acq_4 0 {vdd*pbit(acq,4)}
Vacq_3 c_acq_3 0 {vdd*pbit(acq,3)}
Vacq_2 c_acq_2 0 {vdd*pbit(acq,2)}
Vacq_1 c_acq_1 0 {vdd*pbit(acq,1)}
Vacq_0 c_acq_0 0 {vdd*pbit(acq,0)}

* ---- input bridges: analog to logic, threshold vth, 1 ps ----
.model logic_in adc_bridge(in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p)
ain [
+ CKR REF DIVO RSTN CNT5 CNT4 CNT3 CNT2 CNT1 CNT0
+ CA2 CA1 CA0 CB2 CB1 CB0 P30 P29 P28 P27
+ P26 P25 P24 P23 P22 P21 P20 P19 P18 P17
+ P16 P15 P14 P13 P12 P11 P10 P9 P8 P7
+ P6 P5 P4 P3 P2 P1 P0
+ ] [
+ d_ckr d_ref d_divo d_rstn d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0
+ d_ca2 d_ca1 d_ca0 d_cb2 d_cb1 d_cb0 d_p30 d_p29 d_p28 d_p27
+ d_p26 d_p25 d_p24 d_p23 d_p22 d_p21 d_p20 d_p19 d_p18 d_p17
+ d_p16 d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7
+ d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+ ] logic_in
apar [
+ c_mode_0 c_fcw_4 c_fcw_3 c_fcw_2 c_fcw_1 c_fcw_0 c_band0_4 c_band0_3 c_band0_2 c_band0_1
+ c_band0_0 c_fine0_8 c_fine0_7 c_fine0_6 c_fine0_5 c_fine0_4 c_fine0_3 c_fine0_2 c_fine0_1 c_fine0_0
+ c_cntofs_5 c_cntofs_4 c_cntofs_3 c_cntofs_2 c_cntofs_1 c_cntofs_0 c_ktdc_13 c_ktdc_12 c_ktdc_11 c_ktdc_10
+ c_ktdc_9 c_ktdc_8 c_ktdc_7 c_ktdc_6 c_ktdc_5 c_ktdc_4 c_ktdc_3 c_ktdc_2 c_ktdc_1 c_ktdc_0
+ c_knorm_13 c_knorm_12 c_knorm_11 c_knorm_10 c_knorm_9 c_knorm_8 c_knorm_7 c_knorm_6 c_knorm_5 c_knorm_4
+ c_knorm_3 c_knorm_2 c_knorm_1 c_knorm_0 c_trace_0 c_settle_4 c_settle_3 c_settle_2 c_settle_1 c_settle_0
+ c_acq_6 c_acq_5 c_acq_4 c_acq_3 c_acq_2 c_acq_1 c_acq_0
+ ] [
+ d_mode_0 d_fcw_4 d_fcw_3 d_fcw_2 d_fcw_1 d_fcw_0 d_band0_4 d_band0_3 d_band0_2 d_band0_1
+ d_band0_0 d_fine0_8 d_fine0_7 d_fine0_6 d_fine0_5 d_fine0_4 d_fine0_3 d_fine0_2 d_fine0_1 d_fine0_0
+ d_cntofs_5 d_cntofs_4 d_cntofs_3 d_cntofs_2 d_cntofs_1 d_cntofs_0 d_ktdc_13 d_ktdc_12 d_ktdc_11 d_ktdc_10
+ d_ktdc_9 d_ktdc_8 d_ktdc_7 d_ktdc_6 d_ktdc_5 d_ktdc_4 d_ktdc_3 d_ktdc_2 d_ktdc_1 d_ktdc_0
+ d_knorm_13 d_knorm_12 d_knorm_11 d_knorm_10 d_knorm_9 d_knorm_8 d_knorm_7 d_knorm_6 d_knorm_5 d_knorm_4
+ d_knorm_3 d_knorm_2 d_knorm_1 d_knorm_0 d_trace_0 d_settle_4 d_settle_3 d_settle_2 d_settle_1 d_settle_0
+ d_acq_6 d_acq_5 d_acq_4 d_acq_3 d_acq_2 d_acq_1 d_acq_0
+ ] logic_in

* ---- the RTL (rtl/cosim/iwagro_cosim.sv): inputs in its five port vectors' order, one output vector ----
.model logic_rtl d_cosim simulation="ivlng" sim_args=["iwagro_cosim.vvp"] delay=20p
artl [
+ d_ckr d_ref d_divo d_rstn d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_ca2 d_ca1 d_ca0 d_cb2 d_cb1 d_cb0   $ din_a
+ d_p30 d_p29 d_p28 d_p27 d_p26 d_p25 d_p24 d_p23 d_p22 d_p21 d_p20 d_p19 d_p18 d_p17 d_p16 d_p15
+ d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0   $ din_p
+ d_mode_0 d_fcw_4 d_fcw_3 d_fcw_2 d_fcw_1 d_fcw_0 d_band0_4 d_band0_3 d_band0_2 d_band0_1 d_band0_0 d_fine0_8 d_fine0_7
+ d_fine0_6 d_fine0_5 d_fine0_4 d_fine0_3 d_fine0_2 d_fine0_1 d_fine0_0 d_cntofs_5 d_cntofs_4 d_cntofs_3 d_cntofs_2 d_cntofs_1 d_cntofs_0   $ din_c
+ d_ktdc_13 d_ktdc_12 d_ktdc_11 d_ktdc_10 d_ktdc_9 d_ktdc_8 d_ktdc_7 d_ktdc_6 d_ktdc_5 d_ktdc_4 d_ktdc_3 d_ktdc_2 d_ktdc_1 d_ktdc_0
+ d_knorm_13 d_knorm_12 d_knorm_11 d_knorm_10 d_knorm_9 d_knorm_8 d_knorm_7 d_knorm_6 d_knorm_5 d_knorm_4 d_knorm_3 d_knorm_2 d_knorm_1 d_knorm_0   $ din_k
+ d_trace_0 d_settle_4 d_settle_3 d_settle_2 d_settle_1 d_settle_0 d_acq_6 d_acq_5 d_acq_4 d_acq_3 d_acq_2 d_acq_1 d_acq_0   $ din_s
+ ] [
+ d_band4 d_band3 d_band2 d_band1 d_band0 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 d_kick d_cal d_calw d_trst d_lock d_lol
+ ] logic_rtl

* ---- output bridges: logic to analog, 0 and vdd, 10 ps ramps ----
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
aout [
+ d_band4 d_band3 d_band2 d_band1 d_band0 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 d_kick d_cal d_calw d_trst d_lock d_lol
+ ] [
+ BAND4 BAND3 BAND2 BAND1 BAND0 FINE8 FINE7 FINE6 FINE5 FINE4
+ FINE3 FINE2 FINE1 FINE0 KICK CAL CALW TRST LOCK LOL
+ ] logic_out
.ends logic

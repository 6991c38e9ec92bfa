// iwagro_cosim: iwagro_logic for ngspice's d_cosim (Icarus, simulation="ivlng"). Vector ports only,
// most significant bit first, matched in this order to the nodes of the d_cosim instance in
// spice/logic.sp:
//   din_a = {CKR, REF, RSTN, CNT[5:0], CA[2:0], CB[2:0]}        15 bits
//   din_p = P[30:0]                                             31 bits
//   din_c = {BAND0[4:0], FINE0[7:0], FCW[4:0], CNT_OFS[5:0]}    24 bits
//   din_k = {KTDC[13:0], KNORM[13:0]}                           28 bits
//   din_s = {SETTLE[4:0], ACQ[5:0]}                             11 bits
//   dout  = {BAND[4:0], FINE[7:0], KICK, CAL, LOCK, LOL}        17 bits
// The input is split in five vectors because ngspice 45's Icarus shim passes at most 32 bits a
// port (a wider port loses its upper bits: docs/notes/logic-dcosim-32-bit-ports.md). Icarus keeps
// the module's port order, so the reordering that makes Verilator need a single vector does not
// arise here.
// The timescale binds Verilog time to ngspice's; its precision is far below the analog step.
// With IWAGRO_TRACE defined (logic::build -trace) it prints one line a CKR edge for the benches:
//   logic_trace <t_ns> <ready> <tracking> <load_rr> <phiE> <eps> <dG> <FINE> <BAND>
// phiE and eps in DCO periods, the values of the conversion read at the last edge and consumed at
// this one; FINE and BAND as driven until this edge. No "name = value" text: not a figure.
`timescale 1ns / 1fs

module iwagro_cosim #(
    parameter int N = 31                          // at most 32: one port
) (
    input  logic [14:0]  din_a,
    input  logic [N-1:0] din_p,
    input  logic [23:0]  din_c,
    input  logic [27:0]  din_k,
    input  logic [10:0]  din_s,
    output logic [16:0]  dout
);
    logic         ckr, refc, rstn;
    logic [5:0]   cnt;
    logic [N-1:0] p;
    logic [2:0]   ca, cb;
    logic [4:0]   band0, fcw, settle;
    logic [5:0]   acq;
    logic [7:0]   fine0;
    logic [5:0]   cnt_ofs;
    logic [13:0]  ktdc, knorm;
    logic [4:0]   band;
    logic [7:0]   fine;
    logic         kick, cal, lock, lol;

    assign {ckr, refc, rstn, cnt, ca, cb} = din_a;
    assign p                              = din_p;
    assign {band0, fine0, fcw, cnt_ofs}   = din_c;
    assign {ktdc, knorm}                  = din_k;
    assign {settle, acq}                  = din_s;
    assign dout = {band, fine, kick, cal, lock, lol};

    iwagro_logic #(.N(N)) u_logic (
        .CKR(ckr), .REF(refc), .RSTN(rstn), .CNT(cnt), .P(p), .CA(ca), .CB(cb),
        .BAND0(band0), .FINE0(fine0), .FCW(fcw), .CNT_OFS(cnt_ofs), .KTDC(ktdc), .KNORM(knorm),
        .SETTLE(settle), .ACQ(acq), .BAND(band), .FINE(fine), .CAL(cal), .KICK(kick), .LOCK(lock), .LOL(lol));

`ifdef IWAGRO_TRACE
    always @(posedge ckr)
        $display("logic_trace %.4f %0d %0d %0d %.5f %.5f %0d %0d %0d", $realtime,
                 u_logic.ready, u_logic.tracking, u_logic.load_rr,
                 real'(u_logic.phiE) / 1024.0, real'(u_logic.eps) / 1024.0,
                 u_logic.dG, fine, band);
`endif
endmodule

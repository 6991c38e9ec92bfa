// iwagro_cosim: iwagro_logic for ngspice's d_cosim (Icarus, simulation="ivlng"), with a small
// APB-style master that writes the instance parameters of spice/logic.sp through the register port
// after reset, so that the product's register path is what the benches exercise. Not synthesised.
//
// Vector ports only, most significant bit first, matched in this order to the nodes of the d_cosim
// instance in spice/logic.sp:
//   din_a = {CKR, REF, DIVO, RSTN, CNT[5:0], CA[2:0], CB[2:0]}               16 bits
//   din_p = P[30:0]                                                          31 bits
//   din_c = {MODE, FCW[4:0], BAND[4:0], FINE[8:0], CNT_OFS[5:0]}             26 bits (parameters)
//   din_k = {KTDC[13:0], KNORM[13:0]}                                        28 bits (parameters)
//   din_s = {TRACE, SETTLE[4:0], ACQ[6:0]}                                   13 bits (parameters)
//   dout  = {BAND[4:0], FINE[8:0], KICK, CAL, CALW, TRST, LOCK, LOL}         20 bits
// The input is split because ngspice 45's Icarus shim passes at most 32 bits a port (a wider port
// loses its upper bits: docs/notes/logic-dcosim-32-bit-ports.md). Icarus keeps the module's port
// order, so the reordering that makes Verilator need a single vector does not arise here.
//
// The master: its first setup phase follows the first REF rise after RSTN rises, so that the first
// access phase falls on the third, the first edge the REF domain takes (its reset synchroniser has
// two flops); it writes, back to back, one APB transfer each (a setup and an access REF cycle;
// PREADY is always 1), CFG {SETTLE, ACQ, CNT_OFS}, PRESET {FINE, BAND}, KPRE {KNORM, KTDC} and last
// CTRL {MODE, FCW}, which (re)starts the lock process. In preset mode (MODE 1) it leaves CFG out
// while CNT_OFS is at its reset value (1): preset mode uses neither ACQ nor SETTLE. So the writes
// come at REF rises 2, 4 and 6 (MODE 1) or 2 to 8 (MODE 0), and cross to CKR in one transfer. In
// the full lock sequence (MODE 0) PRESET and KNORM are not used and KTDC is band search's nominal
// K_TDC. A transfer answered with PSLVERR (an FCW outside 12..18) prints "logic_error ..." for the
// bench to fail on.
//
// With TRACE = 1 it prints one line a CKR edge for the benches (no "name = value" text):
//   logic_trace <t_ns> <ready> <state> <tracking> <load> <phiE> <eps> <dG> <FINE> <BAND> <LOCK> <LOL>
// phiE and eps in DCO periods and dG in GRO steps, of the conversion read at the last edge and
// consumed at this one; state the lock process's (regs.sv, STATUS.STATE); tracking 1 in the
// acquisition and tracking gears; load 1 on the cycle R_R is loaded; FINE, BAND, LOCK and LOL as
// driven until this edge. The timescale binds Verilog time to ngspice's.
`timescale 1ns / 1fs

module iwagro_cosim #(
    parameter int N = 31                          // at most 32: one port
) (
    input  logic [15:0]  din_a,
    input  logic [N-1:0] din_p,
    input  logic [25:0]  din_c,
    input  logic [27:0]  din_k,
    input  logic [12:0]  din_s,
    output logic [19:0]  dout
);
    logic         ckr, refc, divo, rstn;
    logic [5:0]   cnt;
    logic [N-1:0] p;
    logic [2:0]   ca, cb;
    logic         p_mode, p_trace;
    logic [4:0]   p_fcw, p_band, p_settle;
    logic [8:0]   p_fine;
    logic [5:0]   p_cntofs;
    logic [13:0]  p_ktdc, p_knorm;
    logic [6:0]   p_acq;
    logic [4:0]   band;
    logic [8:0]   fine;
    logic         kick, cal, calw, trst, lock, lol;

    assign {ckr, refc, divo, rstn, cnt, ca, cb}         = din_a;
    assign p                                            = din_p;
    assign {p_mode, p_fcw, p_band, p_fine, p_cntofs}    = din_c;
    assign {p_ktdc, p_knorm}                            = din_k;
    assign {p_trace, p_settle, p_acq}                   = din_s;
    assign dout = {band, fine, kick, cal, calw, trst, lock, lol};

    // ---- the register port and its master ----
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;

    iwagro_logic #(.N(N)) u_logic (
        .CKR(ckr), .REF(refc), .DIVO(divo), .RSTN(rstn), .CNT(cnt), .P(p), .CA(ca), .CB(cb),
        .PSEL(psel), .PENABLE(penable), .PWRITE(pwrite), .PADDR(paddr), .PWDATA(pwdata),
        .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
        .BAND(band), .FINE(fine), .CAL(cal), .CALW(calw), .KICK(kick), .TRST(trst),
        .LOCK(lock), .LOL(lol));

    // writes: {address, data}, in order
    function automatic logic [39:0] wr_item(input int i);
        case (i)
        0: return {8'h0c, 11'd0, p_settle, 1'b0, p_acq, 2'd0, p_cntofs};
        1: return {8'h04, 15'd0, p_fine, 3'd0, p_band};
        2: return {8'h08, 2'd0, p_knorm, 2'd0, p_ktdc};
        default: return {8'h00, 23'd0, p_mode, 3'd0, p_fcw};
        endcase
    endfunction

    // the first write: CFG, or in preset mode PRESET when CFG holds nothing that mode uses (CNT_OFS
    // at its reset value 1; ACQ and SETTLE are not used there)
    int first;
    assign first = (p_mode && p_cntofs == 6'd1) ? 1 : 0;

    // at REF rises: setup (PSEL), then access (PENABLE), then the transfer completes. The first
    // setup phase follows the first REF rise after RSTN, so that the first access phase falls on
    // the third, the first edge the REF domain takes (its reset synchroniser has two flops).
    int item = -1, phase = 0;
    always @(posedge refc or negedge rstn) begin
        if (!rstn) begin
            psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0; item <= -1; phase <= 0;
        end else if (item < 0) begin
            item <= first;
            {paddr, pwdata} <= wr_item(first);
            psel <= 1'b1; pwrite <= 1'b1; penable <= 1'b0; phase <= 1;
        end else if (item < 4) begin
            case (phase)
            0: ;                                  // done
            1: begin penable <= 1'b1; phase <= 2; end
            default: begin                        // this edge completes the transfer (PREADY 1)
                if (pslverr)
                    $display("logic_error register write refused: address 0x%02h data 0x%08h (t %.4f ns)",
                             paddr, pwdata, $realtime);
                item <= item + 1;
                penable <= 1'b0;
                if (item < 3) begin               // the next setup phase, back to back
                    {paddr, pwdata} <= wr_item(item + 1); phase <= 1;
                end else begin
                    psel <= 1'b0; pwrite <= 1'b0; phase <= 0;
                end
            end
            endcase
        end
    end

    always @(posedge ckr)
        if (p_trace)
            $display("logic_trace %.4f %0d %0d %0d %0d %.5f %.5f %0d %0d %0d %0d %0d", $realtime,
                     u_logic.ready, u_logic.state, u_logic.tracking, u_logic.load_rr,
                     real'(u_logic.phiE) / 1024.0, real'(u_logic.eps) / 1024.0,
                     u_logic.dG, fine, band, lock, lol);
endmodule

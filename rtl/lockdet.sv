// lockdet: lock and loss-of-lock detection, clocked by CKR (architecture, "Lock sequence").
//
//   LOCK sets when |phiE| < 0.05 period on 32 valid conversions in a row in the tracking gear;
//        it holds until a loss of lock or a new lock process (clear).
//   loss of lock (lol_evt, a one-cycle pulse that makes seq relock):
//        |phiE| > 0.25 period on 4 valid conversions in a row in the tracking gear, or
//        FINE at either end (0 or 511) for 16 cycles in a row while the loop is closed (ACQ or TRACK).
//   lol  the CKR part of the LOL pin: set by lol_evt, cleared when LOCK sets again.
// A conversion that pd does not pass (ready low: a TDC fault or a ring reset open) neither counts
// toward nor breaks a run of the phase criteria. The phase criterion is not applied in the
// acquisition gear, whose start may legitimately sit near 1/2 period for a few cycles after the
// R_R load; FINE at an end is.
// phiE is the phase error the loop works on: lockproc's phiE_l, which in preset mode is pd's phiE less
// the phase that the load's slew has still to make (lockproc, "Phase alignment at the load"), and
// pd's phiE otherwise. While that slew is under way (slewing) no conversion counts toward LOCK.
// Thresholds in phiE's SQ5.10: 0.05 x 1024 = 51.2 (|phiE| <= 51), 0.25 x 1024 = 256 (|phiE| > 256).
`timescale 1ns / 1fs

module lockdet #(
    parameter int LOCK_N = 32,
    parameter int LOL_N  = 4,
    parameter int RAIL_N = 16
) (
    input  logic               clk,               // CKR
    input  logic               rst_n,
    input  logic               clear,             // a new lock process starts: LOCK and runs cleared
    input  logic               ready,
    input  logic signed [15:0] phiE,              // SQ5.10
    input  logic [8:0]         FINE,
    input  logic               closed,            // ACQ or TRACK
    input  logic               track,             // TRACK: the tracking gear
    input  logic               slewing,           // the load's slew is under way: no lock count
    output logic               lock,
    output logic               lol_evt,
    output logic               lol,
    output logic [1:0]         lol_cause          // of the last event: 1 phase, 2 FINE at an end
);
    logic [15:0] mag;
    assign mag = phiE[15] ? 16'(-phiE) : 16'(phiE);

    logic [5:0] n_in;                             // valid conversions in a row within 0.05
    logic [2:0] n_out;                            // valid conversions in a row beyond 0.25
    logic [4:0] n_rail;                           // cycles in a row with FINE at an end
    logic       ev_phase, ev_rail;

    always_comb begin
        ev_phase = track && ready && (mag > 16'd256) && (n_out == 3'(LOL_N - 1));
        ev_rail  = closed && (FINE == 9'd0 || FINE == 9'd511) && (n_rail == 5'(RAIL_N - 1));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0; lol_evt <= 1'b0; lol <= 1'b0; lol_cause <= 2'd0;
            n_in <= '0; n_out <= '0; n_rail <= '0;
        end else begin
            lol_evt <= 1'b0;
            if (clear) begin
                lock <= 1'b0; n_in <= '0; n_out <= '0; n_rail <= '0;
            end else if (ev_phase || ev_rail) begin
                lock <= 1'b0; lol_evt <= 1'b1; lol <= 1'b1; lol_cause <= ev_phase ? 2'd1 : 2'd2;
                n_in <= '0; n_out <= '0; n_rail <= '0;
            end else begin
                if (track && ready) begin
                    n_in  <= (mag <= 16'd51 && !slewing) ? ((n_in == 6'(LOCK_N)) ? n_in : n_in + 6'd1) : 6'd0;
                    n_out <= (mag > 16'd256) ? n_out + 3'd1 : 3'd0;
                    if (mag <= 16'd51 && !slewing && n_in == 6'(LOCK_N - 1)) begin
                        lock <= 1'b1; lol <= 1'b0;
                    end
                end else if (!track) begin
                    n_in <= '0; n_out <= '0;
                end
                n_rail <= (closed && (FINE == 9'd0 || FINE == 9'd511)) ? n_rail + 5'd1 : 5'd0;
            end
        end
    end
endmodule

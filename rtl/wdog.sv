// wdog: the two watchdogs (architecture, "Lock sequence"; design review R6; second review, case 3).
//
// CKR watchdog, clocked by REF. CKR exists only while the DCO runs and REF comes. A CKR-domain
// divider's bit 1 (a level that changes every second CKR edge) is synchronised into REF; when it
// has not changed for CKR_TO REF cycles (16), the watchdog raises kick_req (seq drives KICK for 4
// REF cycles to restart the DCO), sets ckr_alarm (LOL, LOCK masked; seq relocks once CKR is back)
// and counts again from the end of the KICK, so a DCO that does not restart is kicked again.
// ckr_alarm clears once two changes have been seen: CKR has run four or more edges since.
//
// REF-loss timer, clocked by DIVO (CKV / 64, free-running while the DCO runs). When REF stops,
// CKR and every REF-clocked flop stop too. A REF-domain divider's bit REF_BIT (a level held for
// 2^REF_BIT REF cycles, 64 ns) is synchronised into DIVO; when it has not changed for REF_TO DIVO
// cycles (16: 157 ns at 6.5 GHz, 490 ns at 2.1 GHz), ref_loss sets: it clears LOCK and sets LOL
// at once, with no REF or CKR edge needed (iwagro_logic), and makes seq relock when REF is back.
// ref_loss clears after two changes of the bit, so REF has run at least 2^REF_BIT cycles and the
// REF and CKR domains have seen it. The level of 64 ns is longer than a DIVO period down to a DCO
// of 1 GHz, so no change is missed; the 16 DIVO cycles are longer than a level plus the
// synchroniser at the fastest DCO, so no time-out comes while REF runs.
`timescale 1ns / 1fs

module wdog #(
    parameter int CKR_TO  = 16,                   // REF cycles without CKR before a kick
    parameter int KICK_N  = 4,                    // REF cycles of KICK (seq), not counted
    parameter int REF_BIT = 4,                    // REF divider bit watched from DIVO
    parameter int REF_TO  = 16                    // DIVO cycles without a change before ref_loss
) (
    input  logic CKR,
    input  logic REF,
    input  logic DIVO,
    input  logic rst_ckr_n,
    input  logic rst_ref_n,
    input  logic rst_div_n,
    input  logic kick,                            // KICK as seq drives it (REF domain)
    output logic kick_req,                        // REF domain, one cycle
    output logic ckr_alarm,                       // REF domain
    output logic ref_loss                         // DIVO domain
);
    // ---- CKR side: activity divider ----
    logic [1:0] ckr_div;
    always_ff @(posedge CKR or negedge rst_ckr_n)
        if (!rst_ckr_n) ckr_div <= '0; else ckr_div <= ckr_div + 2'd1;

    // ---- REF side: CKR watchdog ----
    logic [2:0] act_sync;                         // two synchroniser flops and one for the edge
    logic [4:0] wd_n;
    logic [1:0] seen;                             // changes seen since the alarm
    logic       chg;
    assign chg = act_sync[2] ^ act_sync[1];
    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            act_sync <= '0; wd_n <= '0; kick_req <= 1'b0; ckr_alarm <= 1'b0; seen <= '0;
        end else begin
            act_sync <= {act_sync[1:0], ckr_div[1]};
            kick_req <= 1'b0;
            if (kick || chg) wd_n <= '0;
            else if (wd_n == 5'(CKR_TO - 1)) begin
                wd_n <= '0; kick_req <= 1'b1; ckr_alarm <= 1'b1; seen <= '0;
            end else wd_n <= wd_n + 5'd1;
            if (ckr_alarm && chg) begin
                if (seen == 2'd1) ckr_alarm <= 1'b0;
                seen <= seen + 2'd1;
            end
        end
    end

    // ---- REF side: the divider that DIVO watches ----
    logic [REF_BIT:0] ref_div;
    always_ff @(posedge REF or negedge rst_ref_n)
        if (!rst_ref_n) ref_div <= '0; else ref_div <= ref_div + 1'b1;

    // ---- DIVO side: REF-loss timer ----
    logic [2:0] rsync;
    logic [4:0] to_n;
    logic [1:0] rseen;
    logic       rchg;
    assign rchg = rsync[2] ^ rsync[1];
    always_ff @(posedge DIVO or negedge rst_div_n) begin
        if (!rst_div_n) begin
            rsync <= '0; to_n <= '0; ref_loss <= 1'b0; rseen <= '0;
        end else begin
            rsync <= {rsync[1:0], ref_div[REF_BIT]};
            if (rchg) to_n <= '0;
            else if (to_n != 5'(REF_TO - 1)) to_n <= to_n + 5'd1;
            else if (!ref_loss) begin ref_loss <= 1'b1; rseen <= '0; end
            if (ref_loss && rchg) begin
                if (rseen == 2'd1) ref_loss <= 1'b0;
                rseen <= rseen + 2'd1;
            end
        end
    end
endmodule

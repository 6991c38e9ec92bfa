// seq: the start-up sequencer (architecture, "Lock sequence"; design review R6, R15).
//
// REF domain (REF runs whether or not the DCO does):
//   KICK  high through reset and for KICK_N REF cycles after it, and again for KICK_N cycles on
//         each kick_req of the CKR watchdog (wdog): it starts the DCO out of a latched state.
//   TRST  the TDC's reset (docs/interfaces.md, "TDC reset"): set asynchronously while the REF
//         domain is in reset; on a request of pd (trst_req toggled, synchronised by two REF flops)
//         set at a REF falling edge; released only at a REF falling edge once a REF rise has found
//         it high (at least one whole REF cycle), so the ring and its counters start together at
//         the next REF rise. trst_ack toggles at the release of a requested reset.
// CKR domain:
//   go    starts the lock process (lockproc). After reset the DCO settles for SETTLE cycles of
//         CKR first, unless a CTRL write into preset mode comes before (preset_wr): it gives the
//         first go at once, since the preset codes need no settling from reset (lockproc's PRESET
//         state holds them before the R_R load). A relock request (a loss of lock from lockdet, an
//         accepted CTRL write) gives a go at once once the process has started; before that any
//         other changes nothing, since the first go takes the registers as they are then. A CKR-watchdog alarm or a REF loss, once
//         CKR runs again, restarts the settling (the DCO was kicked or REF came back) and then
//         gives a go. relock_n counts the relocks (the trace and the tests read it).
`timescale 1ns / 1fs

module seq #(
    parameter int KICK_N = 4
) (
    input  logic       CKR,
    input  logic       REF,
    input  logic       rst_ckr_n,
    input  logic       rst_ref_n,
    // REF domain
    input  logic       kick_req,                  // from wdog
    input  logic       trst_req,                  // from pd (CKR domain, toggle)
    output logic       KICK,
    output logic       TRST,
    output logic       trst_ack,                  // to pd (toggle)
    // CKR domain
    input  logic [4:0] settle,                    // CKR cycles before the first go
    input  logic       relock,                    // lockdet's loss of lock or a CTRL write
    input  logic       preset_wr,                 // a CTRL write into preset mode (with relock)
    input  logic       restart,                   // ckr_alarm or ref_loss (asynchronous levels)
    output logic       go,
    output logic [7:0] relock_n
);
    // ---- KICK ----
    logic [2:0] kick_n;
    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            KICK <= 1'b1; kick_n <= '0;
        end else if (kick_req) begin
            KICK <= 1'b1; kick_n <= '0;
        end else if (KICK) begin
            if (kick_n == 3'(KICK_N - 1)) KICK <= 1'b0;
            kick_n <= kick_n + 3'd1;
        end
    end

    // ---- TRST: request synchroniser on REF's rise, the reset itself on REF's fall ----
    logic [1:0] req_sync;
    logic       trst_seen;                        // TRST was high at the last REF rise
    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            req_sync <= '0; trst_seen <= 1'b0;
        end else begin
            req_sync  <= {req_sync[0], trst_req};
            trst_seen <= TRST;
        end
    end
    always_ff @(negedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            TRST <= 1'b1; trst_ack <= 1'b0;
        end else if (!TRST) begin
            if (req_sync[1] != trst_ack) TRST <= 1'b1;
        end else if (trst_seen) begin
            TRST <= 1'b0; trst_ack <= req_sync[1];
        end
    end

    // ---- go ----
    logic [2:0] rs_sync;                          // restart: two synchroniser flops and one for the edge
    logic [4:0] settle_n;
    logic       started;
    always_ff @(posedge CKR or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            rs_sync <= '0; settle_n <= '0; started <= 1'b0; go <= 1'b0; relock_n <= '0;
        end else begin
            rs_sync <= {rs_sync[1:0], restart};
            go <= 1'b0;
            if (rs_sync[1] && !rs_sync[2]) begin
                started <= 1'b0; settle_n <= '0;
                if (started && relock_n != 8'hff) relock_n <= relock_n + 8'd1;
            end else if (!started) begin
                if (settle_n >= settle || preset_wr) begin go <= 1'b1; started <= 1'b1; end
                else settle_n <= settle_n + 5'd1;
            end else if (relock) begin
                go <= 1'b1;
                if (relock_n != 8'hff) relock_n <= relock_n + 8'd1;
            end
        end
    end
endmodule

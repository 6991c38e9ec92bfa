// plant: a behavioural DCO, TDC input stage, GRO with its two ring counters, DCO edge counter and
// retiming, for the logic's self-checking bench (rtl/tb/logic_tb.sv). Not synthesisable. It gives
// the logic what the transistor blocks give it, as docs/interfaces.md fixes the timing:
//
//   DCO    f = f_b + K_b (FINE - 256) + f_off (GHz), f_b = fb0 (fb31/fb0)^(BAND/31) at mid fine
//          (falling as BAND rises, as the transistor DCO's band bank does),
//          K_b = kd0 (f_b / 4 GHz)^2 (a switched load moves a ring's frequency as f^2). It starts
//          latched (no edges, design review R6) and runs from the kick_n-th rise of KICK on; a
//          latch later (dco_latch) stops it until kicks again. dstep delays the next edge by that
//          many periods (a phase step).
//   input stage  RT rises on the second CKV rise after REF rises and falls on the second after REF
//          falls. EN = REF and not RT, low while CAL (as at REF's rise) or TRST is high; the ring
//          runs over EN plus the gating offset goff_n. With CAL high at REF's fall the ring runs
//          instead from RT's fall to the next CKV rise (CALW = 0) or the second (CALW = 1), plus
//          goff_c.
//   GRO    u = transitions since R0 (real), one every tgro; the frozen state is the canonical
//          encoding of floor(u) (gro_decode's header): P from s = floor(u) mod 2N, CA counts
//          rises of P[0], CB of P[M]. TRST's rise resets it to s_r = 23 with CA = CB = 0.
//   counter CNT = CKV rises up to RT, plus cofs, mod 64; DIVO = its top bit (CKV / 64).
//   CKR    rises on the third CKV rise after RT rises, falls on the third after RT falls.
// Faults for the R15 cases, each applied to the next conversion the ring makes: cb_lag (CB reads
// one count behind until TRST), bubble (an XOR mask on the frozen P), bub_off (one stage flipped
// that far from the front), gro_mult (the ring runs that many times faster for one window).
`timescale 1ns / 1fs

module plant #(
    parameter int N = 31
) (
    input  logic         REF,
    input  logic [4:0]   BAND,
    input  logic [8:0]   FINE,
    input  logic         CAL,
    input  logic         CALW,
    input  logic         KICK,
    input  logic         TRST,
    output logic         CKR,
    output logic         DIVO,
    output logic [5:0]   CNT,
    output logic [N-1:0] P,
    output logic [2:0]   CA,
    output logic [2:0]   CB
);
    localparam int N2 = 2 * N;
    localparam int M  = (N - 1) / 2;
    localparam int SB = (M % 2 == 1) ? M + N : M;
    localparam int SR = 23;

    // ---- the bench sets these ----
    real fb0    = 6.0;                            // GHz, band 0 at mid fine (the fastest)
    real fb31   = 2.4;                            // GHz, band 31 at mid fine (the slowest)
    real kd0    = 0.6e-3;                         // GHz a fine code at 4 GHz
    real f_off  = 0.0;                            // GHz, drift
    real tgro   = 2.5e-3;                         // ns a GRO step
    real goff_n = 12e-3;                          // ns, gating offset of a REF window
    real goff_c = 8e-3;                           // ns, gating offset of a calibration window
    int  cofs   = 1;                              // counter offset, edges
    int  kick_n = 1;                              // KICK rises needed to start a latched DCO
    bit  latched = 1'b1;
    real dstep  = 0.0;                            // periods, applied to the next edge
    bit  cb_lag = 1'b0;
    logic [N-1:0] bubble = '0;
    int  bub_off = 0;                             // flip the stage this far past the front (0: none)
    real gro_mult = 1.0;
    int  windows = 0;                             // ring windows run (for the bench)

    // the DCO's frequency now and its parts
    function automatic real f_band(input int b);
        return fb0 * ((fb31 / fb0) ** (b / 31.0));
    endfunction
    function automatic real k_band(input int b);
        real f;
        f = f_band(b);
        return kd0 * (f / 4.0) * (f / 4.0);
    endfunction
    function automatic real f_dco();
        return f_band(BAND) + k_band(BAND) * (real'(FINE) - 256.0) + f_off;
    endfunction

    // ---- DCO ----
    logic CKV = 1'b0;
    int   kicks = 0;
    always @(posedge KICK) if (latched) begin
        kicks++;
        if (kicks >= kick_n) begin latched = 1'b0; kicks = 0; end
    end
    task automatic dco_latch(input int kicks_needed);
        kick_n = kicks_needed; kicks = 0; latched = 1'b1;
    endtask
    always begin : dco
        real t, ex;
        if (latched) begin CKV = 1'b0; wait (!latched); end
        t  = 1.0 / f_dco();
        ex = dstep * t; dstep = 0.0;
        #(t / 2.0 + ex) CKV = 1'b1;
        #(t / 2.0)      CKV = 1'b0;
    end

    // ---- counter ----
    logic [5:0] cnt = '0;
    always @(posedge CKV) cnt <= cnt + 6'd1;
    assign DIVO = cnt[5];

    // ---- GRO ----
    real u = SR;
    function automatic logic [N-1:0] p_of_s(input int s);
        logic [N-1:0] p;
        p[0] = (s < N);
        for (int i = 1; i < N; i++) p[i] = (i % 2 == 1) ^ ((s >= i) && (s < i + N));
        return p;
    endfunction
    function automatic int fdiv(input int a, input int b);
        return (a >= 0) ? a / b : -((-a + b - 1) / b);
    endfunction
    task automatic freeze();
        int ui;
        ui = int'($floor(u));
        P  = p_of_s(ui - N2 * fdiv(ui, N2)) ^ bubble;
        if (bub_off != 0) P[((ui - N2 * fdiv(ui, N2)) % N + bub_off + N) % N] ^= 1'b1;
        bubble = '0; bub_off = 0;
        CA = 3'(fdiv(ui, N2));
        CB = 3'(fdiv(ui - SB, N2) + 1 - (cb_lag ? 1 : 0));
    endtask
    task automatic run_ring(input real dt);
        u = u + gro_mult * dt / tgro;
        gro_mult = 1.0;
        if (u > 1.0e6) u = u - 496.0 * 1000.0;    // keep the real's fraction exact
        windows++;
        freeze();
    endtask
    initial freeze();
    always @(posedge TRST) begin u = SR; cb_lag = 1'b0; freeze(); end

    // ---- input stage, counter latch and retiming, counted on CKV rises ----
    real t_rr, t_rf;
    bit  run_r, cal_f, calw_f;
    int  n_rr = -1, n_rf = -1, n_ckr_r = -1, n_ckr_f = -1, n_cal = -1;
    real t_cal0;
    logic RT = 1'b0;
    initial begin CKR = 1'b0; CNT = '0; end
    always @(posedge REF) begin
        t_rr = $realtime; run_r = !CAL && !TRST; n_rr = 0;
    end
    always @(negedge REF) begin
        t_rf = $realtime; cal_f = CAL; calw_f = CALW; n_rf = 0;
    end
    always @(posedge CKV) begin
        if (n_rr >= 0) begin
            n_rr++;
            if (n_rr == 2) begin                  // RT rises: the window closes, the counter latches
                n_rr = -1; RT = 1'b1;
                if (run_r && !TRST) run_ring($realtime - t_rr + goff_n);
                CNT = cnt + 6'(cofs);
                n_ckr_r = 0;
            end
        end
        if (n_rf >= 0) begin
            n_rf++;
            if (n_rf == 2) begin                  // RT falls: a calibration window may open
                n_rf = -1; RT = 1'b0; n_ckr_f = 0;
                if (cal_f && !TRST) begin t_cal0 = $realtime; n_cal = 0; end
            end
        end else if (n_cal >= 0) begin
            n_cal++;
            if (n_cal == (calw_f ? 2 : 1)) begin
                n_cal = -1;
                if (!TRST) run_ring($realtime - t_cal0 + goff_c);
            end
        end
        if (n_ckr_r >= 0) begin
            n_ckr_r++;
            if (n_ckr_r == 4) begin n_ckr_r = -1; CKR = 1'b1; end
        end
        if (n_ckr_f >= 0) begin
            n_ckr_f++;
            if (n_ckr_f == 4) begin n_ckr_f = -1; CKR = 1'b0; end
        end
    end
endmodule

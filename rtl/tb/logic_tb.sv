// logic_tb: self-checking bench of the loop part of iwagro_logic (gro_decode, pd, lockproc, top).
// Every check prints a line on failure; the last lines are "checks <n>" and "failures <n>".
// The runner (scripts/logic_tb.tcl) turns them into the figure logic.failures; no checks is a failure.
`timescale 1ns / 1fs

module logic_tb;
    localparam int N   = 31;
    localparam int N2  = 2 * N;
    localparam int N16 = 16 * N;
    localparam int SB  = 46;                      // s_B for N = 31
    localparam int SR  = 23;                      // reset state for N = 31

    int checks = 0, failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin failures++; $display("FAIL %s", what); end
    endtask

    // ---- the canonical encoding, written from the brief's words -----------------------------
    // P for ring state s: P[0] = 1 for s < N; P[i] (i >= 1) = R0[i] xor (i <= s < i + N).
    function automatic logic [N-1:0] p_of_s(input int s);
        logic [N-1:0] p;
        p[0] = (s < N);
        for (int i = 1; i < N; i++) p[i] = (i % 2 == 1) ^ ((s >= i) && (s < i + N));
        return p;
    endfunction
    function automatic int floordiv(input int a, input int b);
        return (a >= 0) ? a / b : -((-a + b - 1) / b);
    endfunction
    function automatic int mod(input int a, input int b);
        return a - b * floordiv(a, b);
    endfunction

    // ================================================================ gro_decode ==============
    logic [N-1:0] dp;
    logic [2:0]   dca, dcb;
    logic [8:0]   dg, ds;
    logic         duse_a;
    gro_decode #(.N(N)) dut_dec (.P(dp), .CA(dca), .CB(dcb), .g(dg), .s(ds), .use_a(duse_a));

    task automatic dec_case(input logic [N-1:0] p, input int ca, input int cb,
                            input int s_exp, input int g_exp, input string what);
        dp = p; dca = 3'(ca); dcb = 3'(cb);
        #1;
        check(ds == 9'(s_exp) && dg == 9'(g_exp),
              $sformatf("gro_decode %s: s %0d g %0d, expected s %0d g %0d", what, ds, dg, s_exp, g_exp));
    endtask

    // g for transitions U since R0, from the counts the ring would hold
    task automatic dec_u(input int u, input string what);
        dec_case(p_of_s(mod(u, N2)), mod(floordiv(u, N2), 8), mod(floordiv(u - SB, N2) + 1, 8),
                 mod(u, N2), mod(u, N16), $sformatf("%s U %0d", what, u));
    endtask

    // a freeze in mid-transition: either reading of the moving stage and of its counter is one
    // step at most (design review R7); the other counter is read
    task automatic dec_freeze(input int u_after, input int stage, input string what);
        int ca_b, ca_a, cb_b, cb_a, s_b;
        logic [N-1:0] pa, pb;
        pb = p_of_s(mod(u_after - 1, N2)); pa = p_of_s(mod(u_after, N2));
        ca_b = mod(floordiv(u_after - 1, N2), 8); ca_a = mod(floordiv(u_after, N2), 8);
        cb_b = mod(floordiv(u_after - 1 - SB, N2) + 1, 8); cb_a = mod(floordiv(u_after - SB, N2) + 1, 8);
        for (int rp = 0; rp < 2; rp++)
            for (int rc = 0; rc < 2; rc++) begin
                dp = rp ? pa : pb;
                // the moving stage's counter may read old or new; the other one is settled
                dca = 3'(stage == 0 && rc == 0 ? ca_b : ca_a);
                dcb = 3'(stage != 0 && rc == 0 ? cb_b : cb_a);
                #1;
                check(dg == 9'(mod(u_after - 1, N16)) || dg == 9'(mod(u_after, N16)),
                      $sformatf("gro_decode freeze %s U %0d (P read %0d, count read %0d): g %0d",
                                what, u_after, rp, rc, dg));
            end
    endtask

    // ================================================================ pd ======================
    logic         clk = 0, rst_n = 0;
    logic [N-1:0] pp;
    logic [2:0]   pca, pcb;
    logic [5:0]   pcnt;
    logic [13:0]  ktdc;
    logic [5:0]   cofs;
    logic [4:0]   fcw;
    logic         load_rr;
    logic         ready;
    logic signed [15:0] phiE, eps;
    logic [8:0]   pdg;
    logic [15:0]  rr, rv;
    pd #(.N(N)) dut_pd (.clk(clk), .rst_n(rst_n), .P(pp), .CA(pca), .CB(pcb), .CNT(pcnt),
        .KTDC(ktdc), .CNT_OFS(cofs), .FCW(fcw), .load_rr(load_rr), .ready(ready), .phiE(phiE),
        .eps(eps), .dG(pdg), .R_R(rr), .R_V(rv));

    // ================================================================ lockproc ================
    logic         lrst_n = 0, lready = 0;
    logic signed [15:0] lphi;
    logic [4:0]   lband;
    logic [7:0]   lfine;
    logic         lload, ltrack;
    logic signed [31:0] linteg;
    lockproc dut_lp (.clk(clk), .rst_n(lrst_n), .ready(lready), .phiE(lphi), .BAND0(5'd17),
        .FINE0(8'd150), .KNORM(14'd4000), .SETTLE(5'd2), .ACQ(6'd0), .BAND(lband), .FINE(lfine),
        .load_rr(lload), .tracking(ltrack), .acq_gear(), .integ(linteg));
    // the same with three cycles of acquisition gear (alpha x 4, rho x 16), then the shift
    logic [4:0]   gband;
    logic [7:0]   gfine;
    logic         gload, gtrack, ggear;
    logic signed [31:0] ginteg;
    lockproc dut_gear (.clk(clk), .rst_n(lrst_n), .ready(lready), .phiE(lphi), .BAND0(5'd17),
        .FINE0(8'd150), .KNORM(14'd4000), .SETTLE(5'd2), .ACQ(6'd3), .BAND(gband), .FINE(gfine),
        .load_rr(gload), .tracking(gtrack), .acq_gear(ggear), .integ(ginteg));

    // ================================================================ top: KICK ================
    logic tref = 0, trstn = 1;
    logic [4:0] tband; logic [7:0] tfine; logic tcal, tkick, tlock, tlol;
    iwagro_logic #(.N(N)) dut_top (.CKR(1'b0), .REF(tref), .RSTN(trstn), .CNT(6'd0), .P('0),
        .CA(3'd0), .CB(3'd0), .BAND0(5'd3), .FINE0(8'd9), .FCW(5'd16), .CNT_OFS(6'd0),
        .KTDC(14'd3200), .KNORM(14'd4000), .SETTLE(5'd2), .ACQ(6'd0), .BAND(tband), .FINE(tfine),
        .CAL(tcal), .KICK(tkick), .LOCK(tlock), .LOL(tlol));

    always #2 clk = ~clk;                         // 250 MHz: edges at 2, 6, 10, ...

    // pd drive: conversion k; the ring and the counter as the transistors would leave them
    int    u_ring;                                // transitions since R0
    int    edges_total;                           // DCO edges since the first conversion
    real   kt;

    // pd's known sequence: window in DCO periods (1 + eps), DCO edges in the last reference cycle.
    // The divider is done at conversion 5, where the window is 2.30 periods: the load must leave
    // phiE = 0.30 - 1/2 (whole periods cancelled only, issue 4 case 1), neither 0 nor 1.30 - 1/2.
    real win   [12] = '{1.30, 1.45, 1.90, 1.10, 1.62, 2.30, 1.48, 1.51, 1.99, 1.02, 1.50, 1.75};
    int  edges [12] = '{16,   16,   17,   15,   16,   16,   16,   16,   17,   15,   16,   16};

    task automatic convert(input int dg_steps, input int edges);
        u_ring += dg_steps;
        edges_total += edges;
        pp   = p_of_s(mod(u_ring, N2));
        pca  = 3'(mod(floordiv(u_ring, N2), 8));
        pcb  = 3'(mod(floordiv(u_ring - SB, N2) + 1, 8));
        pcnt = 6'(mod(edges_total + 5, 64));      // counter offset 5 edges
    endtask

    initial begin
        #1 trstn = 0;                             // the top's reset, asserted before any clock
        // ---------------- gro_decode: hand-made states (N = 31) ----------------
        dec_case(31'b0101010101010101010101010101011, 0, 0,  0,   0, "R0");
        dec_case(31'b0101010101010101010101010101001, 0, 0,  1,   1, "s 1");
        dec_case(31'b1010101010101010101010101010101, 0, 0, 30,  30, "s 30, P[0] about to fall");
        dec_case(31'b1010101010101010101010101010100, 0, 0, 31,  31, "s 31, P[0] just fell");
        dec_case(31'b0101010101010101010101010101010, 0, 0, 61, 495, "s 61 read by CB 0: U -1");
        dec_case(31'b0101010101010101010101010101010, 3, 4, 61, 247, "s 61, CA 3 CB 4");
        dec_case(31'b0101010101010101010101010101011, 4, 4,  0, 248, "s 0, CA 4 CB 4 (read by CB)");
        // reset state s_r = 23: stages 1..23 toggled; CA = CB = 0 both give U = 23
        dec_case(p_of_s(SR), 0, 0, SR, SR, "reset state");
        // bubble: one stage read wrong inside the thermometer costs one step, not a ring cycle
        dec_case(31'b0101010101010101010101010101011 ^ 31'b01110, 0, 0, 3, 3, "s 3, stages 1-3 toggled");
        dec_case(31'b0101010101010101010101010101011 ^ 31'b11100, 0, 0, 3, 3,
                 "stages 2-4 toggled, stage 1 not (bubble): 3, one step from the true 4");

        // ---------------- gro_decode: every state over three counter wraps ----------------
        for (int u = SR; u < SR + 3 * N16; u++) dec_u(u, "sweep");
        // ---------------- mid-transition freezes at P[0] and P[M] edges, across the wrap -------
        for (int c = 1; c < 10; c++) begin
            dec_freeze(c * N2, 0, "P[0] rising");
            dec_freeze(c * N2 + N, 0, "P[0] falling");
            dec_freeze(c * N2 + SB, 15, "P[M] rising");
        end

        // ---------------- pd: a known sequence ----------------
        // K_TDC = 50.25 steps (UQ8.6 3216), FCW 16, counter offset 5; eps values chosen by hand
        ktdc = 14'd3216; kt = 50.25; cofs = 6'd5; fcw = 5'd16; load_rr = 0;
        u_ring = SR; edges_total = 0;
        convert(0, 0);
        #5 rst_n = 1;
        begin : pd_seq
            // window in DCO periods (1 + eps), DCO edges in the last reference cycle
            int  dgk   [12];
            real phi_exp, rr_ref, rv_exp;
            int  k_load;
            k_load = -1;
            for (int k = 0; k < 12; k++) begin
                dgk[k] = $rtoi(win[k] * kt + 0.5);
                // the conversion is frozen before CKR edge k; pd reads it at that edge
                @(negedge clk);
                convert(dgk[k], edges[k]);
                @(posedge clk); #0.5;
                // during the cycle after edge k the input register holds conversion k
                if (k == 0) begin
                    check(!ready, "pd: not ready on the first conversion");
                    rv_exp = edges_total;         // R_V = CNT - offset: the edges since the start
                end else begin
                    real e;
                    rv_exp += edges[k];
                    e = real'(dgk[k]) / kt - 1.0;
                    // ready needs the divider (5 cycles): wait for it, then load once
                    if (ready && k_load < 0) begin
                        k_load = k; load_rr = 1; #0.1;
                        rr_ref = rv_exp - $floor(e);
                        check(phiE >= -16'sd512 && phiE < 16'sd512,
                              $sformatf("pd: phiE after the load %0d out of [-1/2, 1/2)", phiE));
                    end else if (k_load >= 0) begin
                        load_rr = 0; #0.1;
                        rr_ref += 16;
                    end
                    check(int'(pdg) == mod(dgk[k], N16), $sformatf("pd: dG %0d at k %0d, expected %0d", pdg, k, dgk[k]));
                    if (ready)
                        check($abs(real'(eps) / 1024.0 - e) < 1.5 / 1024.0,
                              $sformatf("pd: eps %f at k %0d, expected %f", real'(eps) / 1024.0, k, e));
                    check(int'(rv) == int'(rv_exp), $sformatf("pd: R_V %0d at k %0d, expected %0d (offset removed)", rv, k, rv_exp));
                    if (k_load >= 0) begin
                        phi_exp = rr_ref - rv_exp + e - 0.5;
                        check($abs(real'(phiE) / 1024.0 - phi_exp) < 1.5 / 1024.0,
                              $sformatf("pd: phiE %f at k %0d, expected %f", real'(phiE) / 1024.0, k, phi_exp));
                    end
                end
            end
            check(k_load > 0 && k_load <= 7, $sformatf("pd: ready (divider done) at conversion %0d", k_load));
            load_rr = 0;
        end

        // ---------------- pd: K_TDC rewritten: the divider restarts, ready drops then returns --
        @(negedge clk); ktdc = 14'd2000; convert(60, 16);
        @(posedge clk); #0.5;
        check(!ready, "pd: not ready from the edge that sees a new K_TDC");
        repeat (4) begin @(negedge clk); convert(60, 16); @(posedge clk); end
        #0.5;
        check(!ready, "pd: not ready while the divider works (4 cycles)");
        @(negedge clk); convert(60, 16); @(posedge clk); #0.5;
        check(ready, "pd: ready again after the division (5 cycles)");
        check($abs(real'(eps) / 1024.0 - (60.0 / 31.25 - 1.0)) < 1.5 / 1024.0,
              $sformatf("pd: eps %f with K_TDC 31.25, expected %f", real'(eps) / 1024.0, 60.0 / 31.25 - 1.0));

        // ---------------- lockproc: PI response (KNORM 250: alpha 20.50, rho 0.4203) --------------
        lready = 0; lphi = 0;
        @(negedge clk); lrst_n = 1;
        @(posedge clk); #0.5;
        check(lband == 5'd17 && lfine == 8'd150, $sformatf("lockproc: preset codes %0d %0d", lband, lfine));
        lready = 1; lphi = 16'sd102;              // 0.0996 periods
        begin : lp_seq
            real a, r, integ_exp, phi;
            a = 5374.0 / 65536.0 * 250.0; r = 28203.0 / 16777216.0 * 250.0;
            phi = 102.0 / 1024.0;
            integ_exp = 0;
            // settle 2 cycles, then the start cycle
            @(negedge clk);
            while (!lload) @(negedge clk);
            for (int k = 0; k < 6; k++) begin
                real gexp;
                integ_exp += r * phi;
                // gear: 4 alpha and 16 rho for 3 cycles; the shift keeps FINE continuous, then rho
                gexp = (k < 3) ? 150.0 + 4.0 * a * phi + 16.0 * r * phi * (k + 1)
                               : 150.0 + 4.0 * a * phi + 48.0 * r * phi + (k - 2) * r * phi;
                @(posedge clk); #0.5;
                check($abs(real'(lfine) - (150.0 + a * phi + integ_exp)) <= 0.5 + 1e-3,
                      $sformatf("lockproc: FINE %0d at k %0d, expected %f", lfine, k, 150.0 + a * phi + integ_exp));
                check($abs(real'(gfine) - gexp) <= 0.5 + 1e-3,
                      $sformatf("lockproc gear: FINE %0d at k %0d, expected %f", gfine, k, gexp));
                check(ggear == (k < 3), $sformatf("lockproc gear: acquisition gear %0d at k %0d", ggear, k));
                @(negedge clk);
            end
            // saturation at the top: FINE 255, the integrator holds
            lphi = 16'sd10240;                    // 10 periods
            @(posedge clk); #0.5;
            check(lfine == 8'd255, $sformatf("lockproc: FINE %0d saturated, expected 255", lfine));
            begin
                logic signed [31:0] held;
                held = linteg;
                repeat (3) @(posedge clk);
                #0.5;
                check(linteg == held, "lockproc: integrator holds while FINE is at the top and phiE pushes up");
            end
            lphi = -16'sd10240;
            @(posedge clk); #0.5;
            check(lfine == 8'd0, $sformatf("lockproc: FINE %0d saturated, expected 0", lfine));
        end

        // ---------------- top: KICK through reset and 4 REF cycles after it ----------------
        check(tkick == 1'b1 && tband == 5'd16 && tfine == 8'd128 && tcal == 0,
              "top: KICK high, mid codes and CAL low in reset without any clock");
        trstn = 1;
        for (int i = 0; i < 5; i++) begin #2 tref = 1; #2 tref = 0; end
        check(tkick == 1'b1, "top: KICK still high 5 REF edges after reset");
        for (int i = 0; i < 2; i++) begin #2 tref = 1; #2 tref = 0; end
        check(tkick == 1'b0, "top: KICK low 7 REF edges after reset");

        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $finish;
    end
endmodule

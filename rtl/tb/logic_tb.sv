// logic_tb: self-checking bench of the logic (rtl/). Every check prints a line on failure; the
// last lines are "checks <n>" and "failures <n>". The runner (scripts/logic_tb.tcl) turns them into
// the figure logic.failures; no checks is a failure. Lines starting "info" report what a case
// measured (lock times, K_TDC, KNORM); they are not checks.
//
// Unit cases: gro_decode (hand-made states, every state over three counter wraps, freezes in
// mid-transition, the R15/R16 checks, the counters' difference; and, after the system cases, the
// TDC bench's decode over its table), pd (a known sequence with the counter offset removed, the
// 1/K_TDC divider, the TDC-fault checks and the TRST handshake, a counter one count off near a
// counting edge against the last like conversions, held when there are none), lockproc's filter
// (preset path, PI response, the acquisition gear and its bumpless shift, saturation), kdco (KNORM
// and the frequency preset from known phase advances); preset mode's phase alignment at the load
// (lockproc's ALIGN, on an instance and clock of its own beside the rest: phiE0 near +1/2, -1/2 and
// 0, the slew lengthened where FINE has little room, FINE saturated through the slew, a conversion
// not used in it, a relock in the middle of it).
// System cases, iwagro_logic against the behavioural DCO and TDC of rtl/tb/plant.sv at three
// plant corners (t, s, f: band frequencies, fine gain, GRO step and gating offsets):
//   lock from reset at FCW 12, 16, 18 (lock time, nearest band, K_TDC, KNORM, K_DCO, lock point,
//   the response to a DCO phase step against the discrete loop);
//   an FCW write while locked (FINE on the old FCW's loop until the relock's go, relock, K_TDC
//   measured again); FCW values outside 12..18 and other
//   bad accesses refused; preset mode; REF stopped (LOCK clears, LOL sets, relock); CKR stopped
//   (KICK, LOL, relock); FINE at a rail (LOL, relock); a phase hit (LOL, relock); the TDC-fault
//   cases of design review R15 (CB one count behind, a bubble beside the front, a bubble far from
//   it, a dG too long and too short, a fault during band search and during the calibration); then
//   CB one count behind with its first conversion placed near P[0]'s counting edge, and bubbles
//   beside the front through a relock on the slow and the fast plant (no false fault). Monitors
//   throughout: TRST's edges at REF falling edges and held a whole REF cycle; no loop update from a
//   conversion that pd did not pass; R_R loaded to phiE in [-1/2, 1/2) with the integrator
//   cleared; the one-count disagreements near an edge that pd resolved, and how far each used
//   conversion's dG lay from its reference (info).
// Last, after the decode table so that the cases above keep their start times: preset mode's
// alignment in the system, the load's phase error moved near +1/2, -1/2 and 0; then, on the unit
// pd, the reference across a code step (none for the two conversions after it) and across an edge
// count that changed the cycle before the last (the line still holds).
// Built with RELOCK_SWEEP, the bench is instead the designing run of scripts/logic_relock_sweep.tcl.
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
        if (!ok) begin failures++; $display("FAIL %s (t = %0.1f ns)", what, $realtime); end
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
    function automatic real rabs(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // ================================================================ gro_decode ==============
    logic [N-1:0] dp;
    logic [2:0]   dca, dcb;
    logic [8:0]   dg, ds;
    logic         duse_a, dagree, dfar, dspread;
    logic [2:0]   dcdiff;
    gro_decode #(.N(N)) dut_dec (.P(dp), .CA(dca), .CB(dcb), .g(dg), .s(ds), .use_a(duse_a),
        .cdiff(dcdiff), .agree(dagree), .far(dfar), .spread(dspread));

    task automatic dec_case(input logic [N-1:0] p, input int ca, input int cb,
                            input int s_exp, input int g_exp, input string what);
        dp = p; dca = 3'(ca); dcb = 3'(cb);
        #1;
        check(ds == 9'(s_exp) && dg == 9'(g_exp),
              $sformatf("gro_decode %s: s %0d g %0d, expected s %0d g %0d", what, ds, dg, s_exp, g_exp));
    endtask

    // g for transitions U since R0, from the counts the ring would hold; every valid state has
    // one front (no spread) and its counters agree
    task automatic dec_u(input int u, input string what);
        dec_case(p_of_s(mod(u, N2)), mod(floordiv(u, N2), 8), mod(floordiv(u - SB, N2) + 1, 8),
                 mod(u, N2), mod(u, N16), $sformatf("%s U %0d", what, u));
        check(dagree && !dspread, $sformatf("gro_decode %s U %0d: agree %0d spread %0d", what, u, dagree, dspread));
    endtask

    // a freeze in mid-transition: either reading of the moving stage and of its counter is one
    // step at most (design review R7); the other counter is read
    task automatic dec_freeze(input int u_after, input int stage, input string what);
        int ca_b, ca_a, cb_b, cb_a;
        logic [N-1:0] pa, pb;
        pb = p_of_s(mod(u_after - 1, N2)); pa = p_of_s(mod(u_after, N2));
        ca_b = mod(floordiv(u_after - 1, N2), 8); ca_a = mod(floordiv(u_after, N2), 8);
        cb_b = mod(floordiv(u_after - 1 - SB, N2) + 1, 8); cb_a = mod(floordiv(u_after - SB, N2) + 1, 8);
        for (int rp = 0; rp < 2; rp++)
            for (int rc = 0; rc < 2; rc++) begin
                dp = rp ? pa : pb;
                dca = 3'(stage == 0 && rc == 0 ? ca_b : ca_a);
                dcb = 3'(stage != 0 && rc == 0 ? cb_b : cb_a);
                #1;
                check(dg == 9'(mod(u_after - 1, N16)) || dg == 9'(mod(u_after, N16)),
                      $sformatf("gro_decode freeze %s U %0d (P read %0d, count read %0d): g %0d",
                                what, u_after, rp, rc, dg));
                // near a counting edge (a rise of P[0] or P[M]) the counters may differ: never "far"
                if (stage != 0 || mod(u_after, N2) == 0)
                    check(!dfar, $sformatf("gro_decode freeze %s U %0d: state taken as far from the edge", what, u_after));
            end
    endtask

    // The decode against the TDC bench's own (scripts/lib/gro.tcl, gro::decode) over the table that
    // decode made (rtl/tb/gro_decode_table.txt, from scripts/lib/logic.tcl, logic::gro_table):
    // every ring state with every counter pair, and every pattern of bubbles in the 8 stages round
    // each state's front (design review R7, R16; docs/notes/tdc-decode-fold.md). Each line is a
    // check of s, g and the counter read; the first 20 misses are printed. A table that is missing,
    // unreadable or short is a failure.
    localparam int TABLE_ROWS = 11904;
    task automatic dec_table(input string path);
        int fd, n, bad, rc, ca, cb, s_exp, g_exp, a_exp;
        logic [31:0] ph;
        byte c0;
        string line;
        fd = $fopen(path, "r");
        check(fd != 0, $sformatf("gro_decode table: cannot open %s", path));
        if (fd == 0) return;
        n = 0; bad = 0;
        while (!$feof(fd)) begin
            line = "";
            rc = $fgets(line, fd);
            if (rc == 0 || line.len() == 0) continue;
            rc = $sscanf(line, "%c", c0);
            if (c0 == "#") continue;
            rc = $sscanf(line, "%h %d %d %d %d %d", ph, ca, cb, s_exp, g_exp, a_exp);
            if (rc != 6) begin
                check(1'b0, $sformatf("gro_decode table: line does not parse: %s", line));
                continue;
            end
            dp = ph[N-1:0]; dca = 3'(ca); dcb = 3'(cb);
            #0.001;                               // the decode is combinational: 1 ps settles it
            n++;
            checks++;
            if (ds != 9'(s_exp) || dg != 9'(g_exp) || duse_a != a_exp[0]) begin
                failures++;
                bad++;
                if (bad <= 20)
                    $display("FAIL gro_decode table: P %08h CA %0d CB %0d: s %0d g %0d read %0s, gro.tcl s %0d g %0d read %0s",
                             ph, ca, cb, ds, dg, duse_a ? "CA" : "CB", s_exp, g_exp, a_exp ? "CA" : "CB");
            end
        end
        $fclose(fd);
        check(n == TABLE_ROWS, $sformatf("gro_decode table: %0d cases read, %0d expected", n, TABLE_ROWS));
        $display("info gro_decode table: %0d cases, %0d differ from gro.tcl", n, bad);
    endtask

    // ================================================================ pd ======================
    logic         clk = 0, rst_n = 0;
    logic [N-1:0] pp;
    logic [2:0]   pca, pcb;
    logic [5:0]   pcnt;
    logic [13:0]  ktdc;
    logic [5:0]   cofs;
    logic [4:0]   fcw;
    logic         load_rr, pkt = 1'b1, ptack = 1'b0;
    logic         ready, pconv_ok, pcal_conv, pcalw_conv, ptreq, pfault;
    logic [2:0]   pkind;
    logic [7:0]   pcnt_f;
    logic signed [15:0] phiE, eps;
    logic [25:0]  ptheta;
    logic [8:0]   pdg;
    logic [15:0]  rr, rv;
    logic         pcstep = 1'b0;                  // lockproc's code_step: BAND or FINE stepped at the last edge
    pd #(.N(N)) dut_pd (.clk(clk), .rst_n(rst_n), .P(pp), .CA(pca), .CB(pcb), .CNT(pcnt),
        .KTDC(ktdc), .kt_check(pkt), .CNT_OFS(cofs), .FCW(fcw), .load_rr(load_rr), .code_step(pcstep),
        .CAL(1'b0), .CALW(1'b0), .trst_ack(ptack), .trst_req(ptreq), .conv_ok(pconv_ok),
        .cal_conv(pcal_conv), .calw_conv(pcalw_conv), .ready(ready), .phiE(phiE), .eps(eps),
        .theta(ptheta), .dG(pdg), .R_R(rr), .R_V(rv), .fault(pfault), .fault_kind(pkind),
        .fault_cnt(pcnt_f));

    // ================================================================ lockproc ================
    logic         lrst_n = 0, lready = 0, lgo = 0;
    logic signed [15:0] lphi;
    logic [4:0]   lband, gband;
    logic [8:0]   lfine, gfine;
    logic         lload, ltrack, gload, gtrack, ggear;
    logic signed [31:0] linteg, ginteg;
    logic [3:0]   lstate, gstate;
    lockproc dut_lp (.clk(clk), .rst_n(lrst_n), .go(lgo), .mode_preset(1'b1), .FCW(5'd16),
        .BAND_P(5'd17), .FINE_P(9'd150), .KTDC_REG(14'd3200), .ACQ(7'd0), .ALIGN(1'b0),
        .ready(lready), .conv_ok(lready), .cal_conv(1'b0), .calw_conv(1'b0), .phiE(lphi),
        .theta('0), .dG('0), .KNORM(14'd4000), .fine_base(9'd0), .ktdc_tgt(14'd0), .kdco_done(1'b0),
        .BAND(lband), .FINE(lfine), .CAL(), .CALW(), .KTDC(), .kt_check(), .ktdc_meas(), .ktdc_cal(),
        .kdco_start(), .dth_lo(), .dth_hi(), .load_rr(lload), .tracking(ltrack), .acq_gear(),
        .state(lstate), .integ(linteg));
    // the same with three cycles of acquisition gear (alpha x 4, rho x 16), then the shift
    lockproc dut_gear (.clk(clk), .rst_n(lrst_n), .go(lgo), .mode_preset(1'b1), .FCW(5'd16),
        .BAND_P(5'd17), .FINE_P(9'd150), .KTDC_REG(14'd3200), .ACQ(7'd3), .ALIGN(1'b0),
        .ready(lready), .conv_ok(lready), .cal_conv(1'b0), .calw_conv(1'b0), .phiE(lphi),
        .theta('0), .dG('0), .KNORM(14'd4000), .fine_base(9'd0), .ktdc_tgt(14'd0), .kdco_done(1'b0),
        .BAND(gband), .FINE(gfine), .CAL(), .CALW(), .KTDC(), .kt_check(), .ktdc_meas(), .ktdc_cal(),
        .kdco_start(), .dth_lo(), .dth_hi(), .load_rr(gload), .tracking(gtrack), .acq_gear(ggear),
        .state(gstate), .integ(ginteg));

    // ================================================================ kdco ====================
    logic         kstart = 0;
    logic signed [25:0] klo, khi;
    logic [13:0]  kknorm, kmeas;
    logic [15:0]  kkdco;
    logic [8:0]   kbase;
    logic [13:0]  kkt;
    logic         kdone, kerr;
    kdco dut_kdco (.clk(clk), .rst_n(lrst_n), .start(kstart), .dth_lo(klo), .dth_hi(khi),
        .FCW(5'd16), .mode_preset(1'b0), .KNORM_REG(14'd4600), .ktdc_cal(14'd6400), .KNORM(kknorm),
        .knorm_meas(kmeas), .KDCO(kkdco), .fine_base(kbase), .ktdc_tgt(kkt), .done(kdone), .err(kerr));

    // ================================================================ lockproc: the load's slew =====
    // Preset mode's phase alignment at the R_R load (lockproc's ALIGN; docs/notes/loop-preset-align.md),
    // on a lockproc of its own with its own clock, run beside the other cases from time 0 so that
    // their start times do not move. An ideal plant closes it: after update q (FINE at edge L + q) the
    // DCO runs (FINE - FINE_P) / KNORM periods a cycle fast from c = 4.5 / FCW into that cycle, so
    //   phiE[L + j] = phiE0 - sum_q (FINE_q - FINE_P) / KNORM * min(max(j - q - c, 0), 1),
    // as the discrete loop of step_response has it (KNORM exact, no TDC quantisation beyond phiE's LSB).
    logic         aclk = 0, arst_n = 0, ago = 0, aready = 0;
    logic signed [15:0] aphi = '0;
    logic [8:0]   afp = 9'd150;
    logic [4:0]   aband;
    logic [8:0]   afine;
    logic         aload, atrack, aslew;
    logic signed [15:0] aphl;
    logic signed [31:0] ainteg;
    logic [3:0]   astate;
    // SLEW_MIN 2 (the product's is 4), so that every length N = 2 .. 16 is exercised here; the
    // system cases below run the product's
    lockproc #(.SLEW_MIN(2)) dut_al (.clk(aclk), .rst_n(arst_n), .go(ago), .mode_preset(1'b1), .FCW(5'd16),
        .BAND_P(5'd17), .FINE_P(afp), .KTDC_REG(14'd3200), .ACQ(7'd0), .ALIGN(1'b1),
        .ready(aready), .conv_ok(aready), .cal_conv(1'b0), .calw_conv(1'b0), .phiE(aphi),
        .theta('0), .dG('0), .KNORM(14'd4000), .fine_base(9'd0), .ktdc_tgt(14'd0), .kdco_done(1'b0),
        .BAND(aband), .FINE(afine), .CAL(), .CALW(), .KTDC(), .kt_check(), .ktdc_meas(), .ktdc_cal(),
        .kdco_start(), .dth_lo(), .dth_hi(), .load_rr(aload), .tracking(atrack), .acq_gear(),
        .phiE_l(aphl), .slewing(aslew), .state(astate), .integ(ainteg));
    always #2 aclk = ~aclk;

    localparam real A_KN = 250.0;                 // KNORM 4000 in UQ10.4
    localparam real A_C  = 4.5 / 16.0;            // lockproc's c at FCW 16 (CKR_Q 18)
    int  a_off [0:47];                            // FINE - FINE_P after update q (1 ..)
    int  a_nupd;                                  // updates made since the load

    // the plant's phiE at conversion L + j from the updates so far (SQ5.10, rounded)
    function automatic logic signed [15:0] a_plant(input real phi0, input int j);
        real done, w;
        done = 0.0;
        for (int q = 1; q <= a_nupd && q <= j; q++) begin
            w = j - q - A_C;
            w = (w < 0.0) ? 0.0 : (w > 1.0) ? 1.0 : w;
            done += a_off[q] / A_KN * w;
        end
        return 16'($rtoi($floor((phi0 - done) * 1024.0 + 0.5)));
    endfunction

    // go, PRESET's settling, then the load on a conversion of phiE0 = phi0q / 1024, closed through
    // the plant for ncyc updates; skip: a conversion that pd does not pass at that j (0: none);
    // relock: a go at that update (0: none). Returns with the updates' FINE in a_off.
    task automatic a_run(input int fine_p, input int phi0q, input int ncyc, input int skip = 0,
                         input int relock = 0);
        real phi0;
        phi0 = phi0q / 1024.0;
        afp = 9'(fine_p); aready = 0; aphi = '0;
        @(negedge aclk); ago = 1;
        @(negedge aclk); ago = 0;
        while (astate != 4'd6) @(negedge aclk);   // S_LOAD
        a_nupd = 0;
        aready = 1; aphi = 16'(phi0q);            // the load's conversion
        for (int j = 1; j <= ncyc; j++) begin
            @(posedge aclk); #0.5;
            a_nupd = j;
            a_off[j] = int'(afine) - fine_p;
            @(negedge aclk);
            if (relock != 0 && j == relock) begin
                ago = 1; aready = 0;
                return;                           // the caller checks the relock
            end
            aready = (j != skip);
            aphi = a_plant(phi0, j);
        end
    endtask

    // the expected slew: N (the least of 2, 4, 8, 16 with |X| / N <= room), and d_q
    function automatic int a_n(input int fine_p, input real x);
        int room;
        room = (x < 0.0) ? fine_p : 511 - fine_p;
        for (int n = 2; n <= 16; n *= 2) if ((x < 0.0 ? -x : x) <= n * room) return n;
        return 16;
    endfunction
    function automatic int a_d(input real x, input int n, input int q);
        return $rtoi($floor(q * x / n + 0.5)) - $rtoi($floor((q - 1) * x / n + 0.5));
    endfunction

    // one case: FINE follows FINE_P + d_q (within one code: the filter's own term) for q = 1..N and
    // FINE_P after; the filter's phase error stays within 4 LSB (one code's phase, 1 / KNORM, is
    // 4.1 LSB) at every conversion; slewing for updates 1..N + 2 only; the plant's phase ends within
    // half a code's phase of zero
    task automatic a_case(input int fine_p, input int phi0q, input string what);
        real x;
        int  n, worst_f, worst_p;
        bit  sl_ok;
        x = phi0q / 1024.0 * A_KN;
        n = a_n(fine_p, x);
        worst_f = 0; worst_p = 0; sl_ok = 1'b1;
        afp = 9'(fine_p);
        @(negedge aclk); ago = 1;
        @(negedge aclk); ago = 0;
        while (astate != 4'd6) @(negedge aclk);
        a_nupd = 0;
        aready = 1; aphi = 16'(phi0q);
        for (int j = 1; j <= n + 6; j++) begin
            int exp_f, df, dp;
            @(posedge aclk); #0.5;
            a_nupd = j;
            a_off[j] = int'(afine) - fine_p;
            exp_f = fine_p + ((j <= n) ? a_d(x, n, j) : 0);
            df = int'(afine) - exp_f; df = (df < 0) ? -df : df;
            if (df > worst_f) worst_f = df;
            if (aslew != (j <= n + 1)) sl_ok = 1'b0;   // after update j, r is due at conversion L + j
            @(negedge aclk);
            aphi = a_plant(phi0q / 1024.0, j);
            #0.1;
            dp = (aphl < 0) ? -aphl : aphl;
            if (dp > worst_p) worst_p = dp;
        end
        check(dut_al.slew_n == 2'($clog2(n) - 1),
              $sformatf("align %s: N %0d, expected %0d", what, 2 << dut_al.slew_n, n));
        check(worst_f <= 1, $sformatf("align %s: FINE off FINE_P + d_q by %0d codes at most (1)", what, worst_f));
        check(worst_p <= 4, $sformatf("align %s: the filter's phase error reached %0d LSB (4)", what, worst_p));
        check(sl_ok, $sformatf("align %s: slewing high for updates 1 .. N + 1 only", what));
        check((aphi < 0 ? -aphi : aphi) <= 3,
              $sformatf("align %s: phase %0d LSB after the slew (half a code's phase and the filter's: 3)", what, aphi));
        $display("info align %s: phiE0 %0.4f, X %0.2f code-cycles, N %0d, FINE off the plan by %0d codes at most, the filter's phase error %0d LSB at most, phase after the slew %0d LSB",
                 what, phi0q / 1024.0, x, n, worst_f, worst_p, aphi);
        aready = 0;
    endtask

    initial begin
        #3 arst_n = 1;
        // phiE0 near +1/2, near -1/2 and near 0, FINE_P mid-range: N = 2
        a_case(256, 511, "phiE0 +511/1024");
        a_case(256, -512, "phiE0 -1/2");
        a_case(256, 3, "phiE0 +3/1024");
        a_case(256, -1, "phiE0 -1/1024");
        // little room toward the end the slew moves to: a slower slew (N 4, 8, 16) keeps FINE inside
        a_case(480, 461, "phiE0 +0.45 at FINE_P 480");
        a_case(20, -500, "phiE0 -0.49 at FINE_P 20");
        a_case(500, 250, "phiE0 +0.24 at FINE_P 500");
        // FINE saturation at the slew: no N fits (room 3 codes, X 112.5 code-cycles): FINE sits at
        // 511 through the slew, the integrator holds while phiE_l pushes up, and the filter is left
        // the phase that the slew could not make, in phiE_l
        begin
            int  n_top;
            real applied, left;
            a_run(508, 461, 24);
            n_top = 0; applied = 0.0;
            for (int q = 1; q <= 16; q++) begin
                if (a_off[q] == 3) n_top++;
                applied += a_off[q] / A_KN;
            end
            check(dut_al.slew_n == 2'd3 && n_top == 16,
                  $sformatf("align saturated: N %0d (16), FINE at 511 for %0d of the 16 slew updates", 2 << dut_al.slew_n, n_top));
            left = 461.0 / 1024.0 - applied;
            #0.1;
            $display("info align saturated: the 16 slew updates made %0.4f of 0.4502 period; phiE_l %0.4f at update 24", applied, aphl / 1024.0);
            check(!aslew && aphl == aphi && aphi > 16'sd102 && afine == 9'd511,
                  $sformatf("align saturated: after the slew the filter has the phase it could not make (phiE_l %0.4f = phiE %0.4f, above 0.1), FINE %0d at 511",
                            aphl / 1024.0, aphi / 1024.0, afine));
            check(ainteg == 0, $sformatf("align saturated: the integrator held at 0 while FINE sat at 511 (%0d)", ainteg));
            aready = 0;
        end
        // a conversion that pd does not pass in the middle of the slew: the filter holds, the slew
        // runs on (FINE_P + d_2 at update 2 although its conversion was not used)
        begin
            real x;
            int  f1;
            logic signed [31:0] i1;
            x = 400.0 / 1024.0 * A_KN;
            a_run(256, 400, 1);
            f1 = afine; i1 = ainteg;
            aready = 0;
            @(posedge aclk); #0.5;
            check(int'(afine) == 256 + a_d(x, 2, 2) && ainteg == i1,
                  $sformatf("align, a conversion not used at update 2: FINE %0d (expected %0d), integrator held", afine, 256 + a_d(x, 2, 2)));
            @(negedge aclk); aready = 1; aphi = 16'sd0;
            repeat (4) @(posedge aclk);
            #0.5;
            check(!aslew && afine >= 9'd255 && afine <= 9'd257,
                  $sformatf("align, a conversion not used: slew over on time, FINE %0d back at 256", afine));
            aready = 0;
        end
        // a relock (go) in the middle of the slew: back to PRESET with FINE_P, no slew left, phiE_l
        // = phiE; the next load slews afresh
        begin
            a_run(256, 480, 2, 0, 2);
            @(posedge aclk); #0.5;
            ago = 0;
            check(astate == 4'd5 && afine == 9'd256 && !aslew,
                  $sformatf("align, relock at update 2: state %0d (5), FINE %0d (256), slewing %0d", astate, afine, aslew));
            aphi = 16'sd300; #0.1;
            check(aphl == aphi, $sformatf("align, relock: phiE_l %0d = phiE %0d once the slew is dropped", aphl, aphi));
            a_case(256, -300, "after a relock mid-slew, phiE0 -300/1024");
        end
        $display("info align unit cases done at %0.1f ns", $realtime);
    end

    always #2 clk = ~clk;                         // unit cases: 250 MHz, edges at 2, 6, 10, ...

    // pd drive: conversion k; the ring and the counter as the transistors would leave them
    int    u_ring;                                // transitions since R0
    int    edges_total;                           // DCO edges since the first conversion
    real   kt;
    real win   [12] = '{1.30, 1.45, 1.90, 1.10, 1.62, 2.30, 1.48, 1.51, 1.99, 1.02, 1.50, 1.75};
    int  edges [12] = '{16,   16,   17,   15,   16,   16,   16,   16,   17,   15,   16,   16};

    task automatic convert(input int dg_steps, input int edges_n, input int cb_err = 0,
                           input logic [N-1:0] mask = '0, input int ca_err = 0);
        u_ring += dg_steps;
        edges_total += edges_n;
        pp   = p_of_s(mod(u_ring, N2)) ^ mask;
        pca  = 3'(mod(floordiv(u_ring, N2) + ca_err, 8));
        pcb  = 3'(mod(floordiv(u_ring - SB, N2) + 1 + cb_err, 8));
        pcnt = 6'(mod(edges_total + 5, 64));      // counter offset 5 edges
    endtask

    // one conversion into pd: frozen before the edge, read at it; returns after the edge
    task automatic pd_step(input int dg_steps, input int cb_err = 0, input logic [N-1:0] mask = '0,
                           input int ca_err = 0);
        @(negedge clk); convert(dg_steps, 16, cb_err, mask, ca_err);
        @(posedge clk); #0.5;
    endtask

    // after a fault read at the last edge: the request toggles at the next one, the REF side resets
    // the ring and acknowledges; the first read with the acknowledge through the synchroniser is
    // the baseline, the next is used
    task automatic pd_recover(input string what);
        pd_step(0);
        check(ptreq != ptack, $sformatf("pd: trst_req toggled after %s", what));
        ptack = ptreq; u_ring = SR;
        pd_step(0);
        check(!pconv_ok && !pfault, $sformatf("pd: nothing used while the acknowledge crosses (%s)", what));
        pd_step(0);
        check(!pconv_ok && !pfault, $sformatf("pd: the first read after the acknowledge is the baseline (%s)", what));
        pd_step($rtoi(1.5 * kt + 0.5));
        check(pconv_ok && ready && !pfault, $sformatf("pd: conversions used again after %s", what));
    endtask

    // a fault (fronts spread round the ring) and the ring's re-initialisation, up to the baseline:
    // the next conversion gives the first dG after a reset
    task automatic pd_reinit();
        pd_step($rtoi(1.5 * kt + 0.5), 0, 31'h7ff << 8 ^ 31'h7ff << 22);
        check(pfault && pkind[2], $sformatf("pd: a state fault to re-initialise the ring (kind %03b)", pkind));
        pd_step(0);
        ptack = ptreq; u_ring = SR;
        pd_step(0);
        pd_step(0);                               // the baseline
        check(!pfault && !pconv_ok, "pd: the first read after the acknowledge is the baseline (re-initialised)");
    endtask

    // four conversions, the last three of dG d (the two before the last its reference, 2d - d),
    // the last frozen at ring state s_at with the counters' errors given
    task automatic pd_near(input int s_at, input int d, input int cb_err, input int ca_err);
        pd_step(dg_to_state(1.5, mod(s_at - 3 * d, N2)));
        pd_step(d);
        pd_step(d);
        pd_step(d, cb_err, '0, ca_err);
    endtask

    // a window of w periods at K_TDC kt that leaves the ring at ring state s_want (mod 2N)
    function automatic int dg_to_state(input real w, input int s_want);
        int d0;
        d0 = $rtoi(w * kt + 0.5);
        return d0 + mod(s_want - mod(u_ring + d0, N2), N2) - ((mod(s_want - mod(u_ring + d0, N2), N2) > N) ? N2 : 0);
    endfunction

    // ================================================================ system ==================
    logic        REF = 1'b0, RSTN = 1'b0;
    logic        PSEL = 1'b0, PENABLE = 1'b0, PWRITE = 1'b0;
    logic [7:0]  PADDR = '0;
    logic [31:0] PWDATA = '0;
    wire  [31:0] PRDATA;
    wire         PREADY, PSLVERR;
    wire         CKR, DIVO, CAL, CALW, KICK, TRST, LOCK, LOL;
    wire  [5:0]  CNT;
    wire  [N-1:0] P;
    wire  [2:0]  CA, CB;
    wire  [4:0]  BAND;
    wire  [8:0]  FINE;

    iwagro_logic #(.N(N)) dut (.CKR(CKR), .REF(REF), .DIVO(DIVO), .RSTN(RSTN), .CNT(CNT), .P(P),
        .CA(CA), .CB(CB), .PSEL(PSEL), .PENABLE(PENABLE), .PWRITE(PWRITE), .PADDR(PADDR),
        .PWDATA(PWDATA), .PRDATA(PRDATA), .PREADY(PREADY), .PSLVERR(PSLVERR), .BAND(BAND),
        .FINE(FINE), .CAL(CAL), .CALW(CALW), .KICK(KICK), .TRST(TRST), .LOCK(LOCK), .LOL(LOL));
    plant #(.N(N)) pl (.REF(REF), .BAND(BAND), .FINE(FINE), .CAL(CAL), .CALW(CALW), .KICK(KICK),
        .TRST(TRST), .CKR(CKR), .DIVO(DIVO), .CNT(CNT), .P(P), .CA(CA), .CB(CB));

    // REF: 250 MHz while ref_on; stopped, it holds its level
    bit ref_on = 1'b1;
    initial forever begin #2; if (ref_on) REF = ~REF; end

    // ---- monitors ----
    real t_ref_fall = -1.0, t_trst_rise = -1.0;
    int  trst_rises = 0, kick_rises = 0;
    always @(negedge REF) t_ref_fall = $realtime;
    always @(posedge TRST) begin
        trst_rises++;
        t_trst_rise = $realtime;
        if (RSTN && dut.rst_ref_n)
            check(t_ref_fall == $realtime, "monitor: TRST set away from a REF falling edge");
    end
    always @(negedge TRST) if (RSTN) begin
        check(t_ref_fall == $realtime, "monitor: TRST released away from a REF falling edge");
        if (t_trst_rise >= 0.0)
            check($realtime - t_trst_rise >= 4.0 - 1e-6, "monitor: TRST held less than one REF cycle");
    end
    always @(posedge KICK) kick_rises++;
    int n_cal_windows = 0;                        // calibrations started (CAL rises)
    always @(posedge CAL) n_cal_windows++;

    // no loop update from a conversion that pd does not pass; the load of R_R
    int  loads = 0, skipped = 0;
    real t_load_last = -1.0;                      // the last R_R load (the CKR edge that made it)
    logic signed [15:0] phi_load_last = '0;       // ... and the phiE it left
    always @(posedge CKR) if (RSTN && dut.rst_ckr_n) begin
        bit upd_blocked, is_load;
        logic [8:0] f_b;
        logic signed [31:0] i_b;
        logic signed [15:0] ph_b, pl_b;
        logic signed [11:0] h_b;
        bit sl_b;
        upd_blocked = dut.tracking && !dut.ready && !dut.go;
        is_load     = dut.load_rr && !dut.go;
        f_b = FINE; i_b = dut.integ; ph_b = dut.phiE; pl_b = dut.phiE_l; h_b = dut.u_lp.pi_hold;
        sl_b = dut.slewing;
        #0.1;
        if (upd_blocked) begin
            skipped++;
            // the filter holds; FINE too, but for the load's slew, which runs on cycles (lockproc)
            check((FINE == f_b || sl_b) && dut.integ == i_b && dut.u_lp.pi_hold == h_b,
                  $sformatf("monitor: loop updated from a conversion pd did not pass (FINE %0d -> %0d)", f_b, FINE));
        end
        if (is_load) begin
            loads++;
            t_load_last = $realtime; phi_load_last = ph_b;
            check(ph_b >= -16'sd512 && ph_b < 16'sd512,
                  $sformatf("monitor: phiE %0d at the R_R load, outside [-1/2, 1/2)", ph_b));
            // the integrator starts from zero: after the load it holds this cycle's increment only,
            // from the phase error the filter works on (phiE less the slew still to come: 0 in
            // preset mode, whose load slews phiE out)
            begin
                longint ii;
                ii = longint'(pl_b) * longint'(dut.u_lp.rho);
                if (dut.u_lp.ACQ != 7'd0) ii = ii * 16;
                ii = ii >>> 10;
                check(longint'(dut.integ) == ii,
                      $sformatf("monitor: integrator %0d after the load, expected %0d (cleared)", dut.integ, ii));
            end
        end
    end

    // the one-count disagreements near an edge that pd resolves (R15), and how far each used REF or
    // calibration conversion's dG lay from its reference, by lock step (info, not checks)
    int n_one_off = 0, n_held = 0, n_slip = 0;
    int ref_dmax [16];                            // by lock step; 9 and 10: calibration windows
    initial foreach (ref_dmax[i]) ref_dmax[i] = 0;
    always @(posedge CKR) if (RSTN && dut.rst_ckr_n) begin
        #0.1;
        if (dut.u_pd.in_valid && !dut.u_pd.busy && dut.u_pd.have_g) begin
            if (!dut.u_pd.far && dut.u_pd.one_off) n_one_off++;
            if (dut.u_pd.hold) n_held++;
            if (dut.u_pd.f_slip) n_slip++;
            if (dut.conv_ok && dut.u_pd.ref_valid) begin
                int i;
                i = dut.cal_conv ? (dut.calw_conv ? 10 : 9) : dut.state;
                if (dut.u_pd.dist_rd > 9'(ref_dmax[i])) ref_dmax[i] = dut.u_pd.dist_rd;
            end
        end
    end

    // bubbles beside the front (two stages ahead and behind, by turns) at every conversion while on
    bit bubbles_on = 1'b0, bub_side = 1'b0;
    always @(posedge REF) if (bubbles_on) begin
        pl.bub_off = bub_side ? -2 : 2;
        bub_side = ~bub_side;
    end

    // ---- APB-style master on REF ----
    task automatic apb(input bit wr, input logic [7:0] a, input logic [31:0] d,
                       output logic [31:0] rd, output bit err);
        @(posedge REF); #0.2;
        PSEL = 1'b1; PENABLE = 1'b0; PWRITE = wr; PADDR = a; PWDATA = d;
        @(posedge REF); #0.2;
        PENABLE = 1'b1;
        #0.2;
        check(PREADY === 1'b1, "apb: PREADY high (no wait states)");
        rd = PRDATA; err = PSLVERR;
        @(posedge REF); #0.2;
        PSEL = 1'b0; PENABLE = 1'b0; PWRITE = 1'b0;
    endtask
    task automatic wr(input logic [7:0] a, input logic [31:0] d, input bit expect_err = 1'b0);
        logic [31:0] rd; bit err;
        apb(1'b1, a, d, rd, err);
        check(err == expect_err, $sformatf("apb: write 0x%02h <- 0x%08h: PSLVERR %0d, expected %0d", a, d, err, expect_err));
    endtask
    task automatic rd(input logic [7:0] a, output logic [31:0] v);
        bit err;
        apb(1'b0, a, '0, v, err);
        check(!err, $sformatf("apb: read 0x%02h: PSLVERR", a));
    endtask

    // ---- plant corners: band frequencies, fine gain, GRO step, gating offsets ----
    // c: the slow corner at 0.665 V, -40 C as the transistors give it at the top of the range (the
    // model_cold bench's DCO): band 0 4.705 GHz at mid fine and 4.515 at fine 0, band 1 4.494 at mid
    // fine, so FCW 18's 4.5 GHz lies below band 0's lowest code and inside band 1
    string cname [4] = '{"t", "s", "f", "c"};
    task automatic corner(input int c);
        case (c)
        0: begin pl.fb0 = 6.00; pl.fb31 = 2.40; pl.kd0 = 0.60e-3; pl.tgro = 2.50e-3; pl.goff_n = 12e-3; pl.goff_c = 8e-3;  end
        1: begin pl.fb0 = 5.05; pl.fb31 = 2.10; pl.kd0 = 0.75e-3; pl.tgro = 3.55e-3; pl.goff_n = 18e-3; pl.goff_c = 12e-3; end
        2: begin pl.fb0 = 6.55; pl.fb31 = 2.70; pl.kd0 = 0.50e-3; pl.tgro = 1.90e-3; pl.goff_n = 9e-3;  pl.goff_c = 6e-3;  end
        3: begin pl.fb0 = 4.705; pl.fb31 = 1.127; pl.kd0 = 0.536e-3; pl.tgro = 3.55e-3; pl.goff_n = 18e-3; pl.goff_c = 12e-3; end
        endcase
        pl.f_off = 0.0;
    endtask

    real t_rst;
    task automatic do_reset();
        ref_on = 1'b1;
        // the DCO is latched at power-up until KICK rises (R6); a KICK still high from before has
        // already started it
        if (!KICK) pl.dco_latch(1);
        RSTN = 1'b0;
        pl.cb_lag = 1'b0;
        #40;
        @(negedge REF); #1;
        RSTN = 1'b1;
        t_rst = $realtime;
        repeat (3) @(posedge REF);                // the REF domain's reset synchroniser
    endtask

    // wait for LOCK until tmax (absolute); returns the time or -1
    task automatic wait_lock(input real tmax, output real t);
        t = -1.0;
        while ($realtime < tmax) begin
            if (LOCK) begin t = $realtime; return; end
            #1;
        end
    endtask

    // the band whose mid-fine frequency is nearest f (b1), and the next nearest (b2) when the
    // band search cannot tell them apart: it measures each trial's frequency over NBAND = 8
    // cycles with the nominal K_TDC (100 steps), which is wrong by |K/100 - 1| of the eps change
    // over the window (at most one period), plus a step of quantisation at each end; comparing two
    // trials doubles that
    task automatic nearest(input real f, output int b1, output int b2);
        real d1, d2, d, kt, tol;
        d1 = 1e9; d2 = 1e9; b1 = 0; b2 = 0;
        for (int b = 0; b < 32; b++) begin
            d = rabs(pl.f_band(b) + pl.f_off - f);
            if (d < d1) begin d2 = d1; b2 = b1; d1 = d; b1 = b; end
            else if (d < d2) begin d2 = d; b2 = b; end
        end
        kt  = (1.0 / f) / pl.tgro;
        tol = 2.0 * (rabs(kt / 100.0 - 1.0) + 2.0 / kt) / 8.0 * 0.25;
        if (d2 - d1 > tol) b2 = b1;
    endtask

    // after LOCK: the band, K_TDC, KNORM, K_DCO and the lock point against the plant
    task automatic check_locked(input int fcw_v, input string what);
        logic [31:0] v;
        real f, kt_true, kn_true, kt_meas, kn_meas, kd_meas, eps_sum;
        int  b1, b2, n;
        f = fcw_v * 0.25;
        nearest(f, b1, b2);
        check(BAND == 5'(b1) || BAND == 5'(b2),
              $sformatf("%s: band %0d, nearest %0d (or %0d)", what, BAND, b1, b2));
        rd(8'h18, v);
        kt_true = (1.0 / f) / pl.tgro;
        kt_meas = v[13:0] / 64.0;
        kn_meas = v[29:16] / 16.0;
        kn_true = 0.25 / pl.k_band(BAND);
        check(rabs(kt_meas / kt_true - 1.0) < 0.005,
              $sformatf("%s: K_TDC %0.3f, true %0.3f (0.5 %%)", what, kt_meas, kt_true));
        check(rabs(kn_meas / kn_true - 1.0) < 0.03,
              $sformatf("%s: KNORM %0.2f, true %0.2f (3 %%)", what, kn_meas, kn_true));
        rd(8'h1c, v);
        kd_meas = v[15:0] * 0.25e9 / 1048576.0;   // Hz a code
        check(rabs(kd_meas / (pl.k_band(BAND) * 1e9) - 1.0) < 0.03,
              $sformatf("%s: K_DCO %0.0f Hz, true %0.0f Hz", what, kd_meas, pl.k_band(BAND) * 1e9));
        // the lock point: eps near 1/2 (design review R9)
        eps_sum = 0.0; n = 0;
        repeat (16) begin
            @(posedge CKR); #0.1;
            if (dut.ready) begin eps_sum += dut.eps / 1024.0; n++; end
        end
        check(n > 8 && rabs(eps_sum / n - 0.5) < 0.1,
              $sformatf("%s: mean eps %0.3f over %0d cycles, expected about 0.5", what, eps_sum / (n > 0 ? n : 1), n));
        check(!LOL, $sformatf("%s: LOL low in lock", what));
        $display("info %s: band %0d fine %0d, K_TDC %0.3f (true %0.3f), KNORM %0.2f (true %0.2f), mean eps %0.3f",
                 what, BAND, FINE, kt_meas, kt_true, kn_meas, kn_true, eps_sum / (n > 0 ? n : 1));
    endtask

    // a DCO phase step of s periods in lock, against the discrete loop that the gains were set for
    // (docs/notes/logic-loop-bandwidth-latency.md): with u[j] the normalised frequency that the
    // conversion j sets (alpha_n phiE[j] + I[j]), FINE from conversion j takes effect at CKR j+1, a
    // fraction c = 4.5 / FCW into the reference cycle (RT 1.5 and CKR 3 DCO periods after REF), so
    //   theta[k+1] - theta[k] = c u[k-2] + (1 - c) u[k-1],   phiE[k] = -theta[k] + const.
    // The measured phiE must follow it over 40 cycles within 10 % of the step plus one TDC step and
    // plus the phase that half a fine code makes in 8 cycles (the loop's time constant; FINE is an
    // integer code) at any cycle, and within 5 % of the step plus half that fine term rms: the
    // normalisation by the measured K_DCO makes the loop the same at every corner and FCW. With
    // KNORM left at its register value (tests/faults/kdco_bypass.patch) it failed at FCW 12 and 16
    // at every plant corner, where that leaves the loop gain 13 to 67 % low.
    task automatic step_response(input int fcw_v, input string what);
        real s, c, an, rn, phi0, th [0:47], u [0:47], ph [0:47], integ, worst, rms, kq, kf;
        int  n;
        s = 0.15; c = 4.5 / fcw_v;
        an = 5374.0 / 65536.0; rn = 28203.0 / 16777216.0;
        phi0 = 0.0; n = 0;
        repeat (8) begin @(posedge CKR); #0.1; phi0 += dut.phiE / 1024.0; n++; end
        phi0 = phi0 / n;
        // in REF's low phase, away from any window: the next conversion is the first to see it
        @(negedge REF); #0.5;
        pl.dstep = s;
        integ = 0.0;
        for (int k = 0; k < 48; k++) begin
            th[k] = (k == 0) ? -s : th[k - 1] + ((k >= 3) ? c * u[k - 3] : 0.0) + ((k >= 2) ? (1.0 - c) * u[k - 2] : 0.0);
            ph[k] = -th[k];
            integ += rn * ph[k];
            u[k] = an * ph[k] + integ;
        end
        worst = 0.0; rms = 0.0;
        for (int k = 0; k < 40; k++) begin
            real m;
            @(posedge CKR); #0.1;
            m = dut.phiE / 1024.0 - phi0;
            if (rabs(m - ph[k]) > worst) worst = rabs(m - ph[k]);
            rms += (m - ph[k]) * (m - ph[k]) / 40.0;
        end
        rms = $sqrt(rms);
        kq = 1.0 / ((1.0 / (fcw_v * 0.25)) / pl.tgro);   // one TDC step, in periods
        kf = 4.0 * pl.k_band(BAND) / 0.25;                 // half a fine code held 8 cycles, in periods
        check(worst < 0.1 * s + kq + kf && rms < 0.05 * s + kf / 2.0,
              $sformatf("%s: phase-step response off the discrete loop by %0.4f period at most, %0.4f rms (step %0.2f, TDC step %0.4f, fine term %0.4f)",
                        what, worst, rms, s, kq, kf));
        $display("info %s: phase-step response off the discrete loop by %0.4f period at most, %0.4f rms (step %0.2f)",
                 what, worst, rms, s);
    endtask

    task automatic lock_from_reset(input int fcw_v, input int c, input bit step = 1'b0);
        real t;
        string what;
        what = $sformatf("lock from reset, FCW %0d, plant %s", fcw_v, cname[c]);
        corner(c);
        do_reset();
        // the FCW as firmware writes it after reset
        wr(8'h00, 32'(fcw_v));
        wait_lock(t_rst + 4000.0, t);
        check(t > 0.0 && t - t_rst <= 2000.0,
              $sformatf("%s: lock time %0.1f ns (at most 2000)", what, (t > 0.0) ? t - t_rst : -1.0));
        $display("info %s: lock time %0.1f ns", what, (t > 0.0) ? t - t_rst : -1.0);
        if (t > 0.0) check_locked(fcw_v, what);
        if (t > 0.0 && step) step_response(fcw_v, what);
    endtask

    // wait for a conversion that pd flags, sampled just after a CKR edge (settled), until tmax;
    // returns with dut.fault and dut.fault_kind of that conversion still on
    task automatic wait_fault(input real tmax);
        while ($realtime < tmax) begin
            @(posedge CKR); #0.1;
            if (dut.fault) return;
        end
    endtask

    // ---- CB one count behind, its first conversion frozen near P[0]'s counting edge (R15) ----
    // The system case above sets the lag wherever the ring happens to be; this one places it. In
    // lock at FCW 16 (plant t, K_TDC 100 steps) the ring advances about 150 steps a conversion, and
    // the plant's own count of transitions (pl.u) at two REF falls predicts the next conversion's
    // state to a step. The lag is set at the REF fall before a conversion predicted at state 58 or
    // 59, 4 or 3 states before P[0]'s rise (the note's case froze at 57): there the decode reads the
    // ring count through CB (design review R7) and the CA/CB check needs FAR = 6 states from both
    // edges, so a CB one count behind reads one ring cycle (2N = 62 steps) short, still inside the
    // dG range (docs/notes/logic-cb-lag-near-edge.md). That first conversion must be the fault: not
    // used, counted, one TRST, and the loop holds lock and code.
    task automatic cb_lag_near_edge();
        real u0, u1, t0;
        int  s_pred, faults0, n0, relocks0, f0, fmax, k;
        bit  placed;
        logic [31:0] v;
        lock_from_reset(16, 0);
        #200;
        faults0 = dut.fault_cnt; n0 = trst_rises; relocks0 = dut.relock_n; f0 = FINE;
        placed = 1'b0;
        @(negedge REF); u0 = pl.u;
        for (k = 0; k < 128 && !placed; k++) begin
            @(negedge REF); u1 = pl.u;
            s_pred = mod($rtoi($floor(u1 + (u1 - u0))), N2);
            if (u1 > u0 && (s_pred == 58 || s_pred == 59)) begin pl.cb_lag = 1'b1; placed = 1'b1; end
            u0 = u1;
        end
        check(placed, "CB one behind near P[0]'s edge: a conversion predicted at state 58 or 59 within 128 cycles");
        if (!placed) return;
        @(posedge REF); @(posedge CKR); #0.1;     // pd holds the conversion made with the lag
        check(dut.u_pd.u_dec.s >= 9'd57 && dut.u_pd.u_dec.s <= 9'd60 && !dut.u_pd.u_dec.use_a && !dut.u_pd.u_dec.far,
              $sformatf("CB one behind near P[0]'s edge: the conversion froze at s %0d (57 to 60), read through %0s",
                        dut.u_pd.u_dec.s, dut.u_pd.u_dec.use_a ? "CA" : "CB"));
        $display("info CB one behind near P[0]'s edge: conversion at s %0d, CA %0d CB %0d, dG %0d, fault %0d kind %03b",
                 dut.u_pd.u_dec.s, dut.u_pd.ca_q, dut.u_pd.cb_q, dut.dG, dut.fault, dut.fault_kind);
        check(dut.fault && dut.fault_kind == 3'b001 && !dut.ready,
              $sformatf("CB one behind near P[0]'s edge: the first conversion after the lag is a CA/CB fault, not used (fault %0d kind %03b, dG %0d)",
                        dut.fault, dut.fault_kind, dut.dG));
        fmax = 0;
        t0 = $realtime;
        while ($realtime < t0 + 400.0) begin
            @(posedge CKR); #0.1;
            if ((FINE > f0 ? FINE - f0 : f0 - FINE) > fmax) fmax = (FINE > f0 ? FINE - f0 : f0 - FINE);
        end
        check(dut.fault_cnt == faults0 + 1, $sformatf("CB one behind near P[0]'s edge: count %0d, expected %0d", dut.fault_cnt, faults0 + 1));
        check(trst_rises == n0 + 1 && !pl.cb_lag, "CB one behind near P[0]'s edge: one TRST pulse re-initialised the ring");
        check(LOCK && !LOL && dut.relock_n == relocks0, "CB one behind near P[0]'s edge: LOCK held, no relock");
        check(fmax <= 4, $sformatf("CB one behind near P[0]'s edge: FINE within 4 codes of %0d over 100 cycles (moved %0d)", f0, fmax));
        $display("info CB one behind near P[0]'s edge: FINE moved %0d codes at most over 100 cycles", fmax);
        rd(8'h10, v);
        check(v[4] && v[23:16] == 8'(faults0 + 1), $sformatf("CB one behind near P[0]'s edge: STATUS 0x%08h has TDC_FLT and the count", v));
    endtask

    // ---- bubbles beside the front through a relock: no false fault (R15) ----
    // A working ring's counters differ by one count near an edge when a bubble beside the front
    // moves the decoded state across that edge; pd then judges the read counter's dG against the
    // last like conversion's. From lock at FCW 16, an FCW write with bubbles at every conversion
    // through band search, both calibration blocks, K_DCO and acquisition, off once tracking starts:
    // no fault, and the loop locks as exactly as without them. On the slow plant at FCW 18
    // (K_TDC 62.6, an eps wrap a ring cycle within a step) and on the fast plant at FCW 12
    // (K_TDC 175, where the decision line is 0.18 period).
    task automatic bubbles_through_relock(input int c, input int fv);
        real t, t0;
        int  faults0, one0, held0;
        string what;
        what = $sformatf("bubbles through a relock to FCW %0d, plant %s", fv, cname[c]);
        lock_from_reset(16, c);
        faults0 = dut.fault_cnt; one0 = n_one_off; held0 = n_held;
        t0 = $realtime;
        bubbles_on = 1'b1;
        wr(8'h00, 32'(fv));
        #100;
        wait (dut.state == 4'd8 || $realtime > t0 + 4000.0);
        bubbles_on = 1'b0;
        wait_lock(t0 + 4000.0, t);
        check(t > 0.0 && t - t0 <= 2000.0, $sformatf("%s: lock in %0.1f ns (at most 2000)", what, (t > 0.0) ? t - t0 : -1.0));
        check(dut.fault_cnt == faults0, $sformatf("%s: no TDC fault (%0d)", what, dut.fault_cnt - faults0));
        check(n_one_off > one0, $sformatf("%s: the counters differed by one count near an edge (%0d conversions)", what, n_one_off - one0));
        $display("info %s: lock in %0.1f ns, %0d conversions with the counters one count apart near an edge, %0d held",
                 what, (t > 0.0) ? t - t0 : -1.0, n_one_off - one0, n_held - held0);
        if (t > 0.0) check_locked(fv, what);
    endtask

    // ---- the system cases ----
    int fcws [3]    = '{12, 16, 18};
    int bad_fcw [5] = '{11, 19, 0, 31, 20};
    task automatic system_cases();
        logic [31:0] v;
        real t, t0, t_stop, t_kick;
        int  n0, k0, relocks0, faults0;
        logic [8:0] f_now;
        int  fdev;

        // lock from reset at every plant corner and FCW 12, 16, 18
        for (int c = 0; c < 3; c++)
            for (int i = 0; i < 3; i++) lock_from_reset(fcws[i], c, 1'b1);
        // FCW 18 where every band-search trial is rejected and the target lies in band 1, below
        // band 0's lowest code: band 0 measured as well, and the search ends on band 1
        lock_from_reset(18, 3, 1'b1);

        // ---- register defaults and refused accesses (plant t, FCW 16, locked) ----
        lock_from_reset(16, 0);
        rd(8'h00, v);  check(v == 32'h0000_0010, $sformatf("regs: CTRL 0x%08h after reset", v));
        rd(8'h04, v);  check(v == 32'h0001_0010, $sformatf("regs: PRESET 0x%08h after reset", v));
        rd(8'h08, v);  check(v == {2'd0, 14'd4600, 2'd0, 14'd6400}, $sformatf("regs: KPRE 0x%08h after reset", v));
        rd(8'h0c, v);  check(v == 32'h0010_4001, $sformatf("regs: CFG 0x%08h after reset", v));
        rd(8'h10, v);
        check(v[0] && !v[1] && !v[2] && !v[3] && v[11:8] == 4'd8,
              $sformatf("regs: STATUS 0x%08h in lock (LOCK, nothing sticky, tracking)", v));
        rd(8'h14, v);  check(v[4:0] == BAND && (v[16:8] >= FINE - 9'd3 && v[16:8] <= FINE + 9'd3),
              $sformatf("regs: CODES 0x%08h against BAND %0d FINE %0d", v, BAND, FINE));
        relocks0 = dut.relock_n;
        for (int i = 0; i < 5; i++) wr(8'h00, 32'(bad_fcw[i]), 1'b1);
        rd(8'h00, v);  check(v[4:0] == 5'd16, $sformatf("regs: FCW %0d after refused writes, expected 16 kept", v[4:0]));
        rd(8'h10, v);  check(v[3], "regs: FCW_ERR set by a refused write");
        check(LOCK && dut.relock_n == relocks0, "regs: refused writes do not relock");
        wr(8'h10, 32'h8);
        rd(8'h10, v);  check(!v[3], "regs: FCW_ERR cleared by writing 1");
        wr(8'h20, 32'h0, 1'b1);                   // outside the map
        wr(8'h02, 32'h0, 1'b1);                   // not word-aligned
        wr(8'h14, 32'h0, 1'b1);                   // read-only
        wr(8'h1c, 32'h0, 1'b1);
        begin bit err; apb(1'b0, 8'h40, '0, v, err); check(err, "regs: read outside the map gives PSLVERR"); end

        // ---- FCW writes while locked: relock, K_TDC measured again ----
        for (int i = 0; i < 2; i++) begin
            int fv, ncal0;
            fv = fcws[2 * i];
            ncal0 = n_cal_windows;
            t0 = $realtime;
            // until the relock's go the loop runs on the old FCW: FINE moves by the tracking loop's
            // own few codes, also in the cycle between the write's arrival and the go (lockproc's
            // fcw_run)
            f_now = FINE; fdev = 0;
            fork begin
                while ($realtime < t0 + 200.0) begin
                    @(posedge CKR); #0.1;
                    if ((FINE > f_now ? FINE - f_now : f_now - FINE) > fdev) fdev = (FINE > f_now ? FINE - f_now : f_now - FINE);
                    if (dut.go) break;
                end
            end join_none
            wr(8'h00, 32'(fv));
            #100;
            check(fdev <= 3, $sformatf("FCW write %0d: FINE within 3 codes of its value until the relock's go (%0d)", fv, fdev));
            check(!LOCK, $sformatf("FCW write %0d: LOCK cleared by the relock", fv));
            wait_lock(t0 + 4000.0, t);
            check(t > 0.0 && t - t0 <= 2000.0,
                  $sformatf("FCW write %0d: relock in %0.1f ns (at most 2000)", fv, (t > 0.0) ? t - t0 : -1.0));
            $display("info FCW write %0d while locked: relock in %0.1f ns", fv, (t > 0.0) ? t - t0 : -1.0);
            check(n_cal_windows == ncal0 + 1, $sformatf("FCW write %0d: K_TDC calibrated again (%0d calibrations)", fv, n_cal_windows - ncal0));
            if (t > 0.0) check_locked(fv, $sformatf("FCW write %0d", fv));
        end

        // ---- REF stopped: LOCK clears and LOL sets with no REF or CKR edge; relock after ----
        lock_from_reset(16, 0);
        @(negedge REF); #0.5;
        ref_on = 1'b0; t_stop = $realtime;
        t = -1.0;
        while ($realtime < t_stop + 1500.0) begin
            if (!LOCK && t < 0.0) t = $realtime;
            #1;
        end
        check(t > 0.0 && t - t_stop <= 600.0,
              $sformatf("REF stopped: LOCK cleared after %0.1f ns (at most 600)", (t > 0.0) ? t - t_stop : -1.0));
        check(LOL, "REF stopped: LOL set");
        $display("info REF stopped: LOCK cleared %0.1f ns after REF's last edge", (t > 0.0) ? t - t_stop : -1.0);
        t0 = $realtime;
        ref_on = 1'b1;
        #200;
        check(!LOCK && LOL, "REF back: relocking, LOL still set");
        wait_lock(t0 + 4000.0, t);
        check(t > 0.0 && t - t0 <= 2000.0,
              $sformatf("REF back: lock again in %0.1f ns (at most 2000)", (t > 0.0) ? t - t0 : -1.0));
        #20;
        check(!LOL, "REF back: LOL cleared when LOCK set again");
        rd(8'h10, v);  check(v[2] && v[1], $sformatf("REF back: STATUS 0x%08h has REF_LOSS and LOL sticky", v));
        wr(8'h10, 32'h6);
        rd(8'h10, v);  check(!v[2] && !v[1] && v[0], $sformatf("REF back: STATUS 0x%08h after W1C", v));

        // ---- CKR stopped: the DCO latches and needs two kicks; KICK, LOL, relock ----
        lock_from_reset(16, 0);
        k0 = kick_rises;
        t_stop = $realtime;
        pl.dco_latch(2);
        t = -1.0;
        while ($realtime < t_stop + 300.0) begin
            if (KICK && t < 0.0) t = $realtime;
            #1;
        end
        t_kick = t;
        check(t > 0.0 && t - t_stop <= 100.0,
              $sformatf("CKR stopped: KICK after %0.1f ns (16 REF cycles and a little: at most 100)", (t > 0.0) ? t - t_stop : -1.0));
        wait (!pl.latched);
        t0 = $realtime;
        check(kick_rises - k0 >= 2, $sformatf("CKR stopped: %0d kicks until the DCO ran again (2 needed)", kick_rises - k0));
        check(!LOCK && LOL, "CKR stopped: LOCK low and LOL set");
        wait_lock(t0 + 4000.0, t);
        check(t > 0.0 && t - t0 <= 2000.0,
              $sformatf("CKR back: lock again in %0.1f ns (at most 2000)", (t > 0.0) ? t - t0 : -1.0));
        #20;
        check(!LOL, "CKR back: LOL cleared when LOCK set again");
        $display("info CKR stopped: %0d kicks, the first %0.1f ns after the stop", kick_rises - k0, t_kick > 0.0 ? t_kick - t_stop : -1.0);

        // ---- FINE at a rail: the DCO drifts up until no fine code is low enough ----
        lock_from_reset(16, 0);
        f_now = FINE;
        relocks0 = dut.relock_n;
        begin
            real target, step;
            int  nst;
            // the required code ends at -1.5 over 8 us: a phase lag of about 0.1 period
            target = (real'(f_now) + 1.5) * pl.k_band(BAND);
            nst = 2000;
            step = target / nst;
            t = -1.0;
            for (int i = 0; i < nst && t < 0.0; i++) begin
                #4 pl.f_off += step;
                if (dut.lol_evt) t = $realtime;
            end
            while (t < 0.0 && $realtime < t_stop + 20000.0) begin
                #1; if (dut.lol_evt) t = $realtime;
            end
            t_stop = $realtime;
        end
        check(t > 0.0 && dut.u_ld.lol_cause == 2'd2,
              $sformatf("FINE at a rail: loss of lock by FINE at an end (cause %0d)", dut.u_ld.lol_cause));
        #5;
        check(LOL && !LOCK, "FINE at a rail: LOL set, LOCK low");
        t0 = $realtime;
        wait_lock(t0 + 4000.0, t);
        check(t > 0.0 && t - t0 <= 2000.0,
              $sformatf("FINE at a rail: lock again in %0.1f ns (at most 2000)", (t > 0.0) ? t - t0 : -1.0));
        check(dut.relock_n == relocks0 + 1, "FINE at a rail: one relock");
        if (t > 0.0) check_locked(16, "FINE at a rail, relocked");

        // ---- a phase hit of 0.45 period: |phiE| > 0.25 for 4 cycles ----
        lock_from_reset(16, 0);
        #200;
        pl.dstep = 0.45;
        t = -1.0;
        t0 = $realtime;
        while ($realtime < t0 + 200.0) begin
            if (dut.lol_evt && t < 0.0) t = $realtime;
            #1;
        end
        check(t > 0.0 && dut.u_ld.lol_cause == 2'd1,
              $sformatf("phase hit: loss of lock by |phiE| (cause %0d)", dut.u_ld.lol_cause));
        wait_lock(t0 + 4000.0, t);
        check(t > 0.0, "phase hit: lock again");

        // ---- TDC faults (design review R15), in lock at FCW 16 ----
        lock_from_reset(16, 0);
        #200;
        // CB one count behind, until the ring is re-initialised
        faults0 = dut.fault_cnt; n0 = trst_rises; relocks0 = dut.relock_n;
        pl.cb_lag = 1'b1;
        t0 = $realtime;
        wait_fault(t0 + 400.0);
        check(dut.fault && dut.fault_kind == 3'b001,
              $sformatf("TDC fault, CB one behind: flagged as a CA/CB disagreement (kind %03b)", dut.fault_kind));
        #200;
        check(dut.fault_cnt == faults0 + 1, $sformatf("TDC fault, CB one behind: count %0d, expected %0d", dut.fault_cnt, faults0 + 1));
        check(trst_rises == n0 + 1 && !pl.cb_lag, "TDC fault, CB one behind: one TRST pulse re-initialised the ring");
        check(LOCK && dut.relock_n == relocks0, "TDC fault, CB one behind: LOCK held, no relock");
        rd(8'h10, v);
        check(v[4] && v[23:16] == 8'(faults0 + 1), $sformatf("TDC fault: STATUS 0x%08h has TDC_FLT and the count", v));
        // a bubble beside the front: decoded within a step or two, no fault
        faults0 = dut.fault_cnt;
        repeat (8) begin
            @(posedge REF); pl.bub_off = 2;
            @(posedge REF); pl.bub_off = -2;
        end
        #100;
        check(dut.fault_cnt == faults0 && LOCK, "TDC: bubbles beside the front pass, LOCK held");
        // a bubble far from the front: several fronts round the ring
        faults0 = dut.fault_cnt; n0 = trst_rises;
        @(posedge REF); pl.bub_off = 15;
        t0 = $realtime;
        wait_fault(t0 + 100.0);
        check(dut.fault && dut.fault_kind[2],
              $sformatf("TDC fault, far bubble: flagged as spread fronts (kind %03b)", dut.fault_kind));
        #200;
        check(dut.fault_cnt == faults0 + 1 && trst_rises == n0 + 1 && LOCK,
              "TDC fault, far bubble: counted, one TRST, LOCK held");
        // dG too long (a ring running 2.2 times fast for one window) and too short
        for (int i = 0; i < 2; i++) begin
            faults0 = dut.fault_cnt; n0 = trst_rises;
            @(posedge REF); #0.1 pl.gro_mult = (i == 0) ? 2.2 : 0.2;
            t0 = $realtime;
            wait_fault(t0 + 100.0);
            check(dut.fault && dut.fault_kind == 3'b010,
                  $sformatf("TDC fault, dG x %0.1f: flagged out of range (kind %03b)", (i == 0) ? 2.2 : 0.2, dut.fault_kind));
            #200;
            check(dut.fault_cnt == faults0 + 1 && trst_rises == n0 + 1 && LOCK,
                  $sformatf("TDC fault, dG x %0.1f: counted, one TRST, LOCK held", (i == 0) ? 2.2 : 0.2));
        end

        // faults in the middle of band search and of the K_TDC calibration: the step measures again
        // and ends as exact as without them
        for (int st = 1; st <= 2; st++) begin
            int cal0;
            logic [31:0] v2;
            faults0 = dut.fault_cnt;
            wr(8'h00, 32'd16);                    // relock at the same FCW
            t0 = $realtime;
            wait (dut.state == 4'(st));
            repeat (st == 1 ? 14 : 20) @(posedge CKR);
            cal0 = dut.u_lp.n1;
            @(negedge REF); pl.bub_off = 15;
            wait_fault(t0 + 1000.0);
            check(dut.fault && dut.state == 4'(st), $sformatf("fault in step %0d: flagged in that step", st));
            if (st == 2) begin
                @(posedge CKR); #0.1;
                check(dut.u_lp.n1 < cal0 || dut.u_lp.n1 == 0, "fault in the calibration: it starts again");
            end
            wait_lock(t0 + 4000.0, t);
            check(t > 0.0 && t - t0 <= 2000.0,
                  $sformatf("fault in step %0d: lock in %0.1f ns (at most 2000)", st, (t > 0.0) ? t - t0 : -1.0));
            check(dut.fault_cnt == faults0 + 1, $sformatf("fault in step %0d: counted once", st));
            if (t > 0.0) check_locked(16, $sformatf("fault in step %0d", st));
        end

        // ---- preset mode, as the closed-loop transistor run uses it ----
        corner(0);
        do_reset();
        begin
            int b1, b2, fine_p;
            real kt_p, kn_p;
            nearest(4.0, b1, b2);
            fine_p = $rtoi(256.0 + (4.0 - pl.f_band(b1)) / pl.k_band(b1) + 0.5);
            kt_p = 0.25 / pl.tgro;
            kn_p = 0.25 / pl.k_band(b1);
            t0 = $realtime;
            wr(8'h04, {15'd0, 9'(fine_p), 3'd0, 5'(b1)});
            wr(8'h08, {2'd0, 14'($rtoi(kn_p * 16.0 + 0.5)), 2'd0, 14'($rtoi(kt_p * 64.0 + 0.5))});
            wr(8'h0c, {11'd0, 5'd2, 1'b0, 7'd16, 2'd0, 6'd1});
            wr(8'h00, 32'h0000_0110);             // MODE 1, FCW 16
            wait (dut.tracking || $realtime > t0 + 400.0);
            check(dut.tracking && BAND == 5'(b1) && dut.ktdc == 14'($rtoi(kt_p * 64.0 + 0.5)),
                  $sformatf("preset mode: tracking on band %0d with the preset K_TDC", BAND));
            #0.1;
            check(dut.state == 4'd8 && !dut.u_lp.acq_gear,
                  $sformatf("preset mode: straight into the tracking gear, CFG.ACQ 16 aside (state %0d)", dut.state));
            $display("info preset mode: tracking %0.1f ns after reset (%0.1f REF cycles)",
                     $realtime - t_rst, ($realtime - t_rst) / 4.0);
            check($realtime - t_rst < 30 * 4.0, "preset mode: tracking within 30 REF cycles of reset");
            wait_lock(t_rst + 2000.0, t);
            check(t > 0.0, "preset mode: LOCK");
            check(dut.u_lp.CAL == 1'b0, "preset mode: no calibration window");
        end
    endtask

    // ---- preset mode's phase alignment at the load, in the system (lockproc's ALIGN) ----
    // Preset mode from reset on plant t, as the transistor loop run uses it, with the DCO's phase
    // moved by delta periods (pl.dstep) while PRESET holds the codes, so that the load leaves about
    // phiE0_base + delta: the run from reset is the same each time, and the load takes whole
    // periods only. The slew (N 4: KNORM 423 gives |X| <= 212 code-cycles, 53 codes a cycle, inside
    // the room either side of the preset code) must put the phase at the lock point within N + 2
    // conversions of the load: |phiE| <= 0.03 period (three TDC steps at K_TDC 100) over the 24
    // conversions after, LOCK 32 conversions after the slew (within 40 of the load), no relock.
    logic signed [15:0] phi0_base = '0;
    task automatic preset_align(input real delta, input real target, input string what);
        int  b1, b2, fine_p, relocks0, n, worst;
        real kt_p, kn_p, t, t0;
        bit  seen;
        corner(0);
        do_reset();
        nearest(4.0, b1, b2);
        fine_p = $rtoi(256.0 + (4.0 - pl.f_band(b1)) / pl.k_band(b1) + 0.5);
        kt_p = 0.25 / pl.tgro;
        kn_p = 0.25 / pl.k_band(b1);
        t0 = $realtime;
        wr(8'h04, {15'd0, 9'(fine_p), 3'd0, 5'(b1)});
        wr(8'h08, {2'd0, 14'($rtoi(kn_p * 16.0 + 0.5)), 2'd0, 14'($rtoi(kt_p * 64.0 + 0.5))});
        wr(8'h00, 32'h0000_0110);                 // MODE 1, FCW 16
        wait (dut.state == 4'd5 || $realtime > t0 + 400.0);
        relocks0 = dut.relock_n;
        if (delta != 0.0) begin @(negedge REF); pl.dstep = delta; end
        wait (dut.tracking || $realtime > t0 + 400.0);
        #0.2;
        check(dut.tracking && t_load_last > t0, $sformatf("preset align %s: the load", what));
        if (target > -1.0)
            check(rabs(phi_load_last / 1024.0 - target) < 0.03,
                  $sformatf("preset align %s: the load left phiE0 %0.4f (set for %0.4f)", what, phi_load_last / 1024.0, target));
        // the conversions after the slew: slewing ends with update N + 2 = 6
        repeat (5) @(posedge CKR);
        #0.1;
        check(dut.u_lp.slew_n == 2'd1 && !dut.slewing, $sformatf("preset align %s: a slew of N 4 (%0d), over 6 updates", what, 2 << dut.u_lp.slew_n));
        worst = 0; n = 0; seen = 1'b0;
        repeat (24) begin
            @(posedge CKR); #0.1;
            if (dut.ready) begin
                n++;
                if ((dut.phiE < 0 ? -dut.phiE : dut.phiE) > worst) worst = (dut.phiE < 0 ? -dut.phiE : dut.phiE);
            end
        end
        check(n >= 22 && worst <= 31, $sformatf("preset align %s: |phiE| %0.4f period at most over %0d conversions after the slew (0.03)", what, worst / 1024.0, n));
        wait_lock(t_load_last + 40 * 4.0 + 2.0, t);
        check(t > 0.0, $sformatf("preset align %s: LOCK within 40 conversions of the load (%0.1f ns after it)", what, t > 0.0 ? t - t_load_last : -1.0));
        check(dut.relock_n == relocks0 && !LOL, $sformatf("preset align %s: no relock, LOL low", what));
        $display("info preset align %s: phiE0 %0.4f, |phiE| at most %0.4f over the 24 conversions after the slew, LOCK %0.1f ns after the load",
                 what, phi_load_last / 1024.0, worst / 1024.0, t > 0.0 ? t - t_load_last : -1.0);
        phi0_base = phi_load_last;
    endtask

    // the alignment cases: the run as it comes after the cases before it, the same run again (from
    // the state a preset run leaves the plant in, where the next runs start; within a hundredth of a
    // period run to run), then the load's phase error moved near +1/2, near -1/2 and near 0 (delta
    // from the second run's phiE0, modulo one period)
    task automatic preset_align_cases();
        real p0, d;
        real tg [3] = '{0.46, -0.47, 0.01};
        string nm [3] = '{"near +1/2", "near -1/2", "near 0"};
        preset_align(0.0, -2.0, "as it comes");
        preset_align(0.0, -2.0, "again");
        p0 = phi0_base / 1024.0;
        for (int i = 0; i < 3; i++) begin
            d = tg[i] - p0;
            d = d - $floor(d + 0.5);
            preset_align(d, tg[i], nm[i]);
        end
    endtask

    // ---- pd: the reference across code steps and edge counts (R15), on the unit pd ----
    // Run at the end, so that the system cases keep their start times. The unit pd has sat with one
    // frozen state since its own cases (dG 0: a range fault, a ring reset requested and never
    // acknowledged); two more reads of it leave the request open whatever its state. Then the REF
    // side acknowledges, the ring starts from its reset state, and the second read after is the
    // baseline, as in pd_recover. K_TDC is 100, as pd_near_edge left it.
    task automatic pd_ref_cases();
        int c0, d44;
        pd_step(0);
        pd_step(0);
        check(ptreq != ptack, "pd: a ring reset requested before the reference cases");
        ptack = ptreq; u_ring = SR;
        pd_step(0);
        pd_step(0);                               // the baseline
        c0 = pcnt_f;
        // CB one behind near P[M]'s counting edge (s 44), two conversions before it: the line
        // through them, read through CA, right, used
        pd_step($rtoi(1.5 * kt + 0.5));
        pd_step($rtoi(1.5 * kt + 0.5));
        d44 = dg_to_state(1.5, 44);
        pd_step(d44, -1);
        check(!pfault && pconv_ok && pdg == 9'(d44),
              $sformatf("pd: CB one behind at s 44 (near P[M]'s edge), two before it: read through CA, dG %0d (expected %0d), used, no fault", pdg, d44));
        // a code step (a band trial, say) moves the slope of eps: dG 150 a cycle, then 95 from the
        // step on (0.55 period). The line through the two before the step says 150; a working
        // ring (CA one ahead at s 58, read through CB: the other reading is 157, 7 steps from the
        // line) would be taken for a slip. The first conversion after the step has no reference:
        // held, no fault
        pd_step(dg_to_state(1.5, mod(58 - 2 * 150 - 95, N2)));
        pd_step(150);
        pd_step(150);
        pcstep = 1'b1;                        // for the cycle after the edge that made the step
        pd_step(95, 0, '0, 1);
        pcstep = 1'b0;
        check(!pfault && !pconv_ok,
              $sformatf("pd: CA one ahead at s 58 in the first conversion after a code step: held, no fault (kind %03b)", pkind));
        // ... nor the second, used or not; the third is judged by the line through the first two,
        // both read after the step: CA one ahead at s 58 there, dG 95, used
        pd_step(dg_to_state(1.5, mod(58 - 150 - 3 * 95, N2)));
        pd_step(150);
        pcstep = 1'b1;
        pd_step(95);
        pcstep = 1'b0;
        check(!pfault && pconv_ok, $sformatf("pd: the first conversion after a code step, counters agreeing: used (kind %03b)", pkind));
        pd_step(95);
        pd_step(95, 0, '0, 1);
        check(!pfault && pconv_ok && ready && pdg == 9'd95,
              $sformatf("pd: CA one ahead at s 58, the third conversion after a code step: dG %0d (expected 95), used, no fault (kind %03b)", pdg, pkind));
        // the line needs this cycle's edge count to be the last one's, not the one's before: dG
        // falling 40 steps a cycle, the cycle before the last with 17 DCO edges (eps wrapped
        // there), the last two with 16; CA one ahead at s 58 (read through CB, the other reading
        // 182): the line through 200 and 160 says 120, right (dG[k-1] alone, 160, would take 182)
        pd_step(dg_to_state(1.5, mod(58 - 480, N2)));
        @(negedge clk); convert(200, 17); @(posedge clk); #0.5;
        pd_step(160);
        pd_step(120, 0, '0, 1);
        check(!pfault && pconv_ok && ready && pdg == 9'd120,
              $sformatf("pd: CA one ahead at s 58 after an edge count of 17: dG %0d (expected 120), used, no fault (kind %03b)", pdg, pkind));
        check(pcnt_f == c0, $sformatf("pd: %0d faults in the reference cases, expected none", pcnt_f - c0));
    endtask

    // ================================================================ the run =================

`ifdef RELOCK_SWEEP
    // Designing run (scripts/logic_relock_sweep.tcl), not the bench: the bubbles-through-relock
    // case at FCW 12 on the fast plant alone, from start offset +off=K: K quarter-nanoseconds later
    // (the DCO's phase at REF) and the ring K steps on (docs/notes/logic-pd-ref-relock.md)
    initial begin
        int off;
        if (!$value$plusargs("off=%d", off)) off = 0;
        #(off * 0.25);
        pl.u = pl.u + off;
        bubbles_through_relock(2, 12);
        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $finish;
    end
`else
    initial begin
        // ---------------- gro_decode: hand-made states (N = 31) ----------------
        dec_case(31'b0101010101010101010101010101011, 0, 0,  0,   0, "R0");
        dec_case(31'b0101010101010101010101010101001, 0, 0,  1,   1, "s 1");
        dec_case(31'b1010101010101010101010101010101, 0, 0, 30,  30, "s 30, P[0] about to fall");
        dec_case(31'b1010101010101010101010101010100, 0, 0, 31,  31, "s 31, P[0] just fell");
        dec_case(31'b0101010101010101010101010101010, 0, 0, 61, 495, "s 61 read by CB 0: U -1");
        dec_case(31'b0101010101010101010101010101010, 3, 4, 61, 247, "s 61, CA 3 CB 4");
        dec_case(31'b0101010101010101010101010101011, 4, 4,  0, 248, "s 0, CA 4 CB 4 (read by CB)");
        dec_case(p_of_s(SR), 0, 0, SR, SR, "reset state");
        // bubble: one stage read wrong inside the thermometer costs one step, not a ring cycle
        dec_case(31'b0101010101010101010101010101011 ^ 31'b01110, 0, 0, 3, 3, "s 3, stages 1-3 toggled");
        dec_case(31'b0101010101010101010101010101011 ^ 31'b11100, 0, 0, 3, 3,
                 "stages 2-4 toggled, stage 1 not (bubble): 3, one step from the true 4");
        check(!dspread, "gro_decode: a bubble beside the front is not spread");
        // R15: CB one count behind where the state is far from both edges: they disagree
        dec_case(p_of_s(20), 2, 2, 20, 144, "s 20, CA 2 CB 2");
        check(dagree && dfar, "gro_decode: s 20 far from both edges, counters agree");
        dcb = 3'd1; #1;
        check(!dagree && dfar && dcdiff == 3'd1, $sformatf("gro_decode: s 20 with CB one behind: disagree (cdiff %0d), far", dcdiff));
        dp = p_of_s(50); dca = 3'd4; dcb = 3'd5; #1;
        check(dagree && dcdiff == 3'd0, $sformatf("gro_decode: s 50, CA 4 CB 5 (past P[M]'s rise): cdiff %0d, expected 0", dcdiff));
        dcb = 3'd3; #1;
        check(dcdiff == 3'd2, $sformatf("gro_decode: s 50, CA 4 CB 3: cdiff %0d, expected 2", dcdiff));
        // near P[0]'s edge (s 2) a counter may lag: never far
        dp = p_of_s(2); dca = 3'd3; dcb = 3'd3; #1;
        check(!dfar, "gro_decode: s 2 is near P[0]'s counting edge");
        // R16: a bubble far from the front, and three fronts round the ring
        dp = p_of_s(5) ^ (31'b1 << 20); #1;
        check(dspread, "gro_decode: a bubble 15 stages from the front is spread");
        dp = p_of_s(5) ^ {31{1'b0}} ^ (31'h3ff << 12); #1;
        check(dspread, "gro_decode: a block of ten stages flipped far from the front is spread");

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
            int  dgk   [12];
            real phi_exp, rr_ref, rv_exp;
            int  k_load;
            k_load = -1;
            for (int k = 0; k < 12; k++) begin
                dgk[k] = $rtoi(win[k] * kt + 0.5);
                @(negedge clk);
                convert(dgk[k], edges[k]);
                @(posedge clk); #0.5;
                if (k == 0) begin
                    check(!ready, "pd: not ready on the first conversion");
                    rv_exp = edges_total;         // R_V = CNT - offset: the edges since the start
                    check(int'(rv) == int'(rv_exp), $sformatf("pd: R_V %0d at the first read, expected %0d", rv, rv_exp));
                end else begin
                    real e;
                    rv_exp += edges[k];
                    e = real'(dgk[k]) / kt - 1.0;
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
                    check(!pfault, $sformatf("pd: no fault at k %0d", k));
                    if (ready) begin
                        check(rabs(real'(eps) / 1024.0 - e) < 1.5 / 1024.0,
                              $sformatf("pd: eps %f at k %0d, expected %f", real'(eps) / 1024.0, k, e));
                        check(rabs(real'($signed(ptheta)) / 1024.0 - (rv_exp - e)) < 1.5 / 1024.0,
                              $sformatf("pd: theta %f at k %0d, expected %f", real'(ptheta) / 1024.0, k, rv_exp - e));
                    end
                    check(int'(rv) == int'(rv_exp), $sformatf("pd: R_V %0d at k %0d, expected %0d (offset removed)", rv, k, rv_exp));
                    if (k_load >= 0) begin
                        phi_exp = rr_ref - rv_exp + e - 0.5;
                        check(rabs(real'(phiE) / 1024.0 - phi_exp) < 1.5 / 1024.0,
                              $sformatf("pd: phiE %f at k %0d, expected %f", real'(phiE) / 1024.0, k, phi_exp));
                    end
                end
            end
            check(k_load > 0 && k_load <= 7, $sformatf("pd: ready (divider done) at conversion %0d", k_load));
            load_rr = 0;
        end

        // ---------------- pd: K_TDC rewritten: the divider restarts, ready drops then returns --
        // KTDC changes just after a CKR edge, as lockproc's register does; from that cycle on the
        // conversion is checked against it and no eps is used until its reciprocal is there
        @(negedge clk); convert(60, 16);
        @(posedge clk); #0.1 ktdc = 14'd2000; kt = 31.25; #0.4;
        check(!ready && !pfault, "pd: not ready in the cycle that sees a new K_TDC");
        repeat (5) begin @(negedge clk); convert(60, 16); @(posedge clk); end
        #0.5;
        check(!ready, "pd: not ready while the divider restarts and works (5 cycles)");
        @(negedge clk); convert(60, 16); @(posedge clk); #0.5;
        check(ready, "pd: ready again after the division");
        check(rabs(real'(eps) / 1024.0 - (60.0 / 31.25 - 1.0)) < 1.5 / 1024.0,
              $sformatf("pd: eps %f with K_TDC 31.25, expected %f", real'(eps) / 1024.0, 60.0 / 31.25 - 1.0));

        // ---------------- pd: TDC faults (R15) and the TRST handshake ----------------
        begin : pd_faults
            int c0;
            logic t0;
            // dG too long: 2.6 periods
            c0 = pcnt_f; t0 = ptreq;
            pd_step($rtoi(2.6 * kt + 0.5));
            check(pfault && pkind == 3'b010 && !ready && !pconv_ok, $sformatf("pd: dG of 2.6 periods is a range fault (kind %03b)", pkind));
            @(posedge clk); #0.5;
            check(ptreq != t0 && pcnt_f == 8'(c0 + 1), "pd: a fault toggles trst_req and is counted");
            // while the handshake is open: no check, nothing used, even a bad state
            pd_step(0, 0, 31'h7fff);
            check(!pfault && !pconv_ok && !ready, "pd: no check and no conversion while TRST is open");
            ptack = ptreq;                        // the REF side has reset the ring
            u_ring = SR;
            pd_step(0);                           // ack not yet through the synchroniser
            check(!pconv_ok, "pd: conversions still held one cycle after the acknowledge");
            pd_step(0);
            check(!pconv_ok && !pfault, "pd: the first read after the acknowledge is the baseline");
            pd_step($rtoi(1.5 * kt + 0.5));
            check(pconv_ok && ready && !pfault, "pd: conversions used again after the baseline");
            // dG too short: 0.45 period
            pd_step($rtoi(0.45 * kt + 0.5));
            check(pfault && pkind == 3'b010, $sformatf("pd: dG of 0.45 period is a range fault (kind %03b)", pkind));
            pd_recover("a short dG");
            // CB one behind at a state far from both edges: a disagreement
            pd_step(dg_to_state(1.5, 30), -1);
            check(pfault && pkind == 3'b001, $sformatf("pd: CB one behind at s 30 (read through CA) is a CA/CB fault (kind %03b)", pkind));
            pd_recover("a CA/CB fault");
            // CB one behind near P[M]'s counting edge: the count is read through CA, right, no fault.
            // With one conversion used since the ring's re-initialisation a REF window has no
            // reference (one dG alone assumes eps still): held, not used, no fault
            begin
                int d44;
                d44 = dg_to_state(1.5, 44);
                pd_step(d44, -1);
                check(!pfault && !pconv_ok,
                      $sformatf("pd: CB one behind at s 44 (near P[M]'s edge), one conversion before it: held, no fault (kind %03b)", pkind));
                // with two before it, used: pd_ref_cases, at the end of the run
            end
            // spread fronts
            pd_step($rtoi(1.5 * kt + 0.5), 0, 31'h3ff << 5 ^ 31'h3ff << 18);
            check(pfault && pkind[2], $sformatf("pd: fronts spread round the ring: a state fault (kind %03b)", pkind));
            pd_recover("a state fault");
            check(pcnt_f == 8'(c0 + 4), $sformatf("pd: %0d faults counted, expected %0d", pcnt_f - c0, 4));
        end

        // ---------------- pd: a counter one count off near an edge (R15) ----------------
        // At K_TDC 100 (a ring cycle, 62 steps, is 0.62 period: a dG one cycle short stays inside the
        // range check), conversions of the same dG D = 150 (a loop in lock), the last frozen near a
        // counting edge: those before it are the reference that tells which counter is off (pd_near).
        begin : pd_near_edge
            int c0, d, dd;
            // K_TDC rewritten just after an edge, as lockproc's register is; 60 steps lie inside the
            // range at both 31.25 and 100
            @(negedge clk); convert(60, 16);
            @(posedge clk); #0.1 ktdc = 14'd6400; kt = 100.0;
            repeat (6) pd_step(150);              // the divider finds 1/K_TDC
            c0 = pcnt_f;
            d = 150;
            // CA one ahead at s 58 (as a mid-transition freeze of P[0] would leave it): CB is right
            pd_near(58, d, 0, 1);
            check(!pfault && pconv_ok && ready && pdg == 9'(d),
                  $sformatf("pd: CA one ahead at s 58 (read through CB): dG %0d (expected %0d), used, no fault (kind %03b)", pdg, d, pkind));
            // the same with the frequency off target, dG falling 40 steps a cycle (eps moving 0.4
            // period a cycle, more than the decision line of 31 steps from the last dG): the line
            // through the last two takes it
            pd_step(dg_to_state(1.5, mod(58 - 480, N2)));
            pd_step(200);
            pd_step(160);
            pd_step(120, 0, '0, 1);
            check(!pfault && pconv_ok && ready && pdg == 9'd120,
                  $sformatf("pd: CA one ahead at s 58, dG falling 40 steps a cycle: dG %0d (expected 120), used, no fault (kind %03b)", pdg, pkind));
            // CB one behind at s 57, read through it: the dG it gives is one ring cycle short
            pd_near(57, d, -1, 0);
            check(pfault && pkind == 3'b001 && !pconv_ok,
                  $sformatf("pd: CB one behind at s 57 (read through CB, dG %0d for %0d): a CA/CB fault (kind %03b)", pdg, d, pkind));
            pd_recover("CB one behind at s 57");
            // CB one behind just past P[0]'s rise (s 3), the same
            pd_near(3, d, -1, 0);
            check(pfault && pkind == 3'b001, $sformatf("pd: CB one behind at s 3 (read through CB): a CA/CB fault (kind %03b)", pkind));
            pd_recover("CB one behind at s 3");
            // CA one behind near P[M]'s edge (s 48), read through it
            pd_near(48, d, 0, -1);
            check(pfault && pkind == 3'b001, $sformatf("pd: CA one behind at s 48 (read through CA): a CA/CB fault (kind %03b)", pkind));
            pd_recover("CA one behind at s 48");
            // the counters two counts apart near an edge: no freeze or bubble does that
            pd_step(dg_to_state(1.5, 59), -2);
            check(pfault && pkind[0], $sformatf("pd: CB two behind at s 59: a CA/CB fault (kind %03b)", pkind));
            pd_recover("CB two behind at s 59");
            // no reference: the first dG after a ring re-initialisation, CB one behind at s 57. Held
            // (not used, no fault); the lag persists, and the next conversion far from both edges is
            // the fault
            pd_reinit();
            pd_step(dg_to_state(1.5, 57), -1);
            check(!pfault && !pconv_ok && !ready,
                  $sformatf("pd: CB one behind at s 57 with no reference: held, not used, no fault (fault %0d kind %03b)", pfault, pkind));
            pd_step(dg_to_state(1.5, 20), -1);
            check(pfault && pkind == 3'b001, $sformatf("pd: the lag at the next conversion, s 20: a CA/CB fault (kind %03b)", pkind));
            pd_recover("the lag after a held conversion");
            // no reference, a working ring (CA one ahead at s 60 as a freeze leaves it): held, then the
            // next conversion, whose counters agree, is used with the held count as its baseline
            pd_reinit();
            pd_step(dg_to_state(1.5, 60), 0, '0, 1);
            check(!pfault && !pconv_ok, $sformatf("pd: CA one ahead at s 60 with no reference: held, no fault (kind %03b)", pkind));
            dd = dg_to_state(1.5, 25);
            pd_step(dd);
            check(!pfault && pconv_ok && ready && pdg == 9'(dd),
                  $sformatf("pd: the conversion after a held one: used, dG %0d from the held count (expected %0d)", pdg, dd));
            check(pcnt_f == 8'(c0 + 7), $sformatf("pd: %0d faults counted near the edges, expected %0d", pcnt_f - c0, 7));
        end

        // ---------------- lockproc: preset path and PI response (KNORM 250: alpha 20.50, rho 0.4203)
        lready = 0; lphi = 0;
        @(negedge clk); lrst_n = 1;
        @(negedge clk); lgo = 1;
        @(negedge clk); lgo = 0;
        check(lband == 5'd17 && lfine == 9'd150 && lstate == 4'd5,
              $sformatf("lockproc: preset codes %0d %0d, state %0d", lband, lfine, lstate));
        lready = 1; lphi = 16'sd102;              // 0.0996 periods
        begin : lp_seq
            real a, r, integ_exp, phi;
            a = 5374.0 / 65536.0 * 250.0; r = 28203.0 / 16777216.0 * 250.0;
            phi = 102.0 / 1024.0;
            integ_exp = 0;
            while (!lload) @(negedge clk);
            for (int k = 0; k < 6; k++) begin
                real gexp;
                integ_exp += r * phi;
                gexp = (k < 3) ? 150.0 + 4.0 * a * phi + 16.0 * r * phi * (k + 1)
                               : 150.0 + 4.0 * a * phi + 48.0 * r * phi + (k - 2) * r * phi;
                @(posedge clk); #0.5;
                check(rabs(real'(lfine) - (150.0 + a * phi + integ_exp)) <= 0.5 + 1e-3,
                      $sformatf("lockproc: FINE %0d at k %0d, expected %f", lfine, k, 150.0 + a * phi + integ_exp));
                check(rabs(real'(gfine) - gexp) <= 0.5 + 1e-3,
                      $sformatf("lockproc gear: FINE %0d at k %0d, expected %f", gfine, k, gexp));
                check(ggear == (k < 3), $sformatf("lockproc gear: acquisition gear %0d at k %0d", ggear, k));
                check(gstate == ((k < 3) ? 4'd7 : 4'd8), $sformatf("lockproc gear: state %0d at k %0d", gstate, k));
                @(negedge clk);
            end
            // a conversion pd does not pass: nothing moves
            lready = 0;
            begin
                logic [8:0] f0; logic signed [31:0] i0;
                f0 = lfine; i0 = linteg;
                @(posedge clk); #0.5;
                check(lfine == f0 && linteg == i0, "lockproc: no update without ready");
            end
            lready = 1;
            // saturation at the top: FINE 511, the integrator holds
            lphi = 16'sd20480;                    // 20 periods
            @(posedge clk); #0.5;
            check(lfine == 9'd511, $sformatf("lockproc: FINE %0d saturated, expected 511", lfine));
            begin
                logic signed [31:0] held;
                held = linteg;
                repeat (3) @(posedge clk);
                #0.5;
                check(linteg == held, "lockproc: integrator holds while FINE is at the top and phiE pushes up");
            end
            lphi = -16'sd20480;
            @(posedge clk); #0.5;
            check(lfine == 9'd0, $sformatf("lockproc: FINE %0d saturated, expected 0", lfine));
        end

        // ---------------- kdco: KNORM and the frequency preset ----------------
        // at FCW 16 over 16 cycles: dth_lo exactly on target (256 periods), dth_hi 3650/1024 more
        @(negedge clk); klo = 26'sd262144; khi = 26'sd262144 + 26'sd3650; kstart = 1;
        @(negedge clk); kstart = 0;
        check(!kdone, "kdco: done cleared by start");
        repeat (8) @(negedge clk);
        check(kdone && kmeas == 14'd4596 && kknorm == 14'd4596 && kkdco == 16'd3650 && !kerr,
              $sformatf("kdco: KNORM_q %0d (expected 4596 = 2^24/3650), KDCO %0d", kmeas, kkdco));
        check(kbase == 9'd224, $sformatf("kdco: fine_base %0d, expected 224 (the target is at mid - 32)", kbase));
        // mid fine runs 3650/2/16384 = 0.70 % fast of the target: K_TDC there is that much larger
        check(kkt == 14'd6445 || kkt == 14'd6446,
              $sformatf("kdco: K_TDC at the target %0d (UQ8.6), expected 6445 (100 x 1.00696)", kkt));
        // the target 10 codes above mid: X = +10 codes' worth
        @(negedge clk); klo = 26'sd262144 - 26'sd2395; khi = 26'sd262144 - 26'sd2395 + 26'sd3650; kstart = 1;
        @(negedge clk); kstart = 0;
        repeat (8) @(negedge clk);
        check(kbase == 9'd266 || kbase == 9'd267, $sformatf("kdco: fine_base %0d, expected 266 to 267", kbase));
        // no gain: KNORM at its largest, err
        @(negedge clk); klo = 26'sd262144; khi = 26'sd262144 + 26'sd500; kstart = 1;
        @(negedge clk); kstart = 0;
        repeat (8) @(negedge clk);
        check(kdone && kerr && kmeas == 14'h3fff, $sformatf("kdco: D 500 gives err and KNORM_q %0d", kmeas));

        // ---------------- the system ----------------
        system_cases();
        cb_lag_near_edge();
        bubbles_through_relock(1, 18);
        bubbles_through_relock(2, 12);

        // ---------------- gro_decode: the TDC bench's decode over its table ----------------
        // last, so that the system cases keep their start times: their TDC-fault case (CB one
        // behind) passes or misses with the ring state at its first conversion
        // (docs/notes/logic-cb-lag-near-edge.md)
        dec_table("rtl/tb/gro_decode_table.txt");

        // ---------------- preset mode's phase alignment at the load, in the system ----------------
        // after everything else, so that the cases above keep their start times
        preset_align_cases();

        // ---------------- pd: the reference across code steps and edge counts ----------------
        pd_ref_cases();

        $display("info %0d calibration starts, %0d R_R loads, %0d conversions held back over the run",
                 n_cal_windows, loads, skipped);
        $display("info system: %0d conversions with the counters one count apart near an edge, %0d held, %0d taken for a slip",
                 n_one_off, n_held, n_slip);
        $display("info system: largest |dG - reference| of a used conversion (steps; the decision line is 31): band search %0d, calibration windows of one period %0d and two %0d, REF windows in the calibration step %0d, K_DCO %0d, preset %0d, load %0d, acquisition %0d, tracking %0d",
                 ref_dmax[1], ref_dmax[9], ref_dmax[10], ref_dmax[2], ref_dmax[3], ref_dmax[5], ref_dmax[6], ref_dmax[7], ref_dmax[8]);
        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $finish;
    end
`endif
endmodule

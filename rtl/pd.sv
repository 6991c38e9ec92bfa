// pd: the phase detector of the loop, clocked by CKR.
//
//   phiE[k]  = R_R[k] - R_V[k] + eps[k] - 1/2          (DCO periods; > 0: the DCO lags)
//   eps[k]   = dG[k] / K_TDC - 1,  dG[k] = (g[k] - g[k-1]) mod 16N
//   R_V[k]   = R_V[k-1] + ((CNT[k] - OFS) - (CNT[k-1] - OFS)) mod 64     (CNT less its offset, unwrapped)
//   R_R[k]   = R_R[k-1] + FCW, or, on load_rr, R_V[k] - floor(eps[k])
//   theta[k] = R_V[k] - eps[k]                          (the DCO's phase at REF's rise, plus a constant)
//
// theta is what the lock process measures frequency with: over n cycles at a fixed code,
// (theta[k+n] - theta[k]) / n = f_DCO / fref.
//
// Timing: at CKR edge k the input register takes P, CA, CB and CNT (frozen since RT), and CAL and
// CALW as they were driven during the cycle before edge k (so it knows whether conversion k is a
// calibration window: docs/interfaces.md, "Calibration windows"); phiE[k] is combinational from it,
// and the state (g, CNT, R_R, R_V) and lockproc's FINE move at edge k+1: one CKR cycle of update
// latency, as the loop gains assume (architecture, "One reference cycle").
//
// TDC faults (design review R15). A conversion is a TDC fault when
//   - CA and CB disagree while the state is FAR or more states from both counting edges;
//   - its state has fronts more than SPREAD stages apart (several fronts round the ring: a ring in
//     a higher mode, or a bubble far from the front; bubbles beside the front are decoded to
//     within a step or two and pass);
//   - dG lies outside 1/2 to 5/2 periods of K_TDC (only where K_TDC is trusted: kt_check, i.e.
//     measured at this frequency or preset; band search and the calibration itself run on a
//     nominal K_TDC that can be 40 % off);
//   - near an edge (fewer than FAR states from one), the counters differ by more than one count,
//     or by one count and the previous conversion shows the read counter to be the one that is
//     off (below).
//
// A counter one count off near an edge (R15: a counter that lost or gained an edge, read where the
// CA/CB check cannot be made; docs/notes/logic-cb-lag-near-edge.md). Near a counting edge the
// decode reads the ring count through the other counter (R7), and the counter of that edge may
// read one count either way (its stage froze mid-transition, or a bubble beside the front moved
// the decoded state across its edge). So a disagreement of one count there (cdiff 1 or 7) has two
// readings: the read counter is right, as in a working ring, or it is the one that is off. The two
// dG they give differ by exactly one ring cycle, 2N = 62 steps, and the counts alone cannot tell
// them apart. The loop can: a slip of one ring cycle moves dG by 2N steps at once, while between
// two like conversions a working loop moves it by a fraction of K_TDC (in lock eps stays near 1/2:
// a step of quantisation and a few hundredths of a period). So
//   - with a reference, pd takes the candidate nearer it; when that is the other counter's, the
//     conversion is a CA/CB fault. The reference comes from the last conversions when they were
//     used in a row, of the same window kind, with no code step among them or since (below). For
//     a calibration window of one or two periods it is the last one's dG (the window is fixed: dG
//     stays within a few steps). For a REF window it is the line through the last two,
//     2 dG[k-1] - dG[k-2], when this conversion's DCO edge count (dcnt) is the last one's: at a
//     steady frequency eps moves by the same amount each cycle, so the line follows a frequency
//     still off target (band search's measurements, K_DCO, the cycles before calibration) as
//     well as lock. The edge count is there because eps wraps where it changes: a wrap moves dG by
//     K_TDC, a ring cycle within a step on the slow plant at FCW 18 (K_TDC 62.6), and would pass
//     for a slip. Only the last cycle's count and this one's bear on the line (its slope is the
//     last cycle's move of eps, the prediction this cycle's); the count of the cycle before may
//     differ. A REF window has no reference in a single conversion: dG[k-1] alone assumes eps
//     still, and away from the target (band search) eps moves by up to half a period a cycle, more
//     than the decision line (docs/notes/logic-pd-ref-relock.md). The decision line lies
//     half-way, N = 31 steps (half the ambiguity's 2N) from the reference: 0.5 period at K_TDC 62
//     and 0.18 at 175, the ends of the logic bench's plants (FCW 18 on the slow plant, FCW 12 on
//     the fast). A tie goes to the read counter (R7);
//   - code steps: a step of BAND or FINE by the lock process (a go, a band trial, the band chosen,
//     a K_DCO code, the frequency preset; code_step, for the cycle after the edge that made it)
//     moves the DCO's frequency and so the slope of eps, by up to a period a cycle for a band
//     trial. It takes effect within the cycle it was made in (c = 4.5 / FCW of it, lockproc). In
//     that cycle pd judges the conversion read at the step's edge, frozen before it; the next
//     conversion's dG holds part of the step and the one after all of it. So pd delays code_step
//     by a cycle (step_q): those two have no reference, and the run starts again from the first
//     of them (the line of the third runs through the two read after the step). The loop
//     filter's and the slew's updates are the loop's own motion, which the line follows, and are
//     no steps. An FCW write moves no code
//     itself: the lock process runs on the FCW of its go (lockproc's fcw_run), so the new FCW
//     reaches pd and the filter with the relock's go, whose code step restarts the run;
//   - with none (the first dG after a ring re-initialisation, after a change of window kind, of
//     edge count or a code step, the second REF window of a run, or after a conversion held), the
//     conversion is held: not used and not a fault, but the baseline of the next dG. A lag persists
//     until TRST, so the next conversion far
//     from both edges flags it (no dG is used until then: each near one with the counters apart is
//     held again, as it has no reference either), and a next conversion whose counters agree
//     confirms the held count.
// A disagreement of more than one count near an edge is a fault at once: neither a freeze nor a
// bubble moves a count by more than one.
// Why the reference is consulted only there: judging every dG against a prediction would flag real
// phase hits of more than N steps (the bench's 0.45-period hit is 45 steps at K_TDC 100), band
// changes and the wraps of eps; a working ring gives a one-count disagreement near an edge only at
// a mid-transition freeze or a bubble at the edge, so the reference decides rarely, and where it
// is wrong (a phase hit or a step of the loop filter in the same cycle: a band change has no
// reference, above) a working ring's conversion is a fault:
// not used, the ring re-initialised, the step measuring again. Holding every
// conversion near an edge until one far from both edges confirms the counters would withhold or
// delay the conversions of 22 of the 62 states (11 round each edge), a cycle of latency the loop
// gains do not assume; here only those with the counters apart and no reference wait.
//
// A fault is counted (fault_cnt, saturating), its conversion is not used (ready and conv_ok low),
// and the ring is re-initialised: trst_req toggles, the REF-domain synchroniser (seq) holds TRST for
// one whole REF cycle between REF falling edges and toggles trst_ack after the release; the first
// read after trst_ack is seen here is the new baseline of dG. No check is made and no conversion
// used while that handshake is open. R_V and R_R run on: the counter is not part of the ring.
//
// Fixed point (SQm.f: signed, m integer and f fraction bits; UQ unsigned):
//   KTDC   UQ8.6   K_TDC in GRO steps per DCO period (16 <= K_TDC < 256)
//   kinv   UQ0.22  1/K_TDC = floor(2^28 / KTDC), by a serial divider after reset or a KTDC change
//   eps    SQ5.10  DCO periods (LSB 1/1024 period, about 0.24 ps at 4 GHz)
//   phiE   SQ5.10  DCO periods, saturated to [-32, 32)
//   theta  26-bit, modulo 2^26, LSB 1/1024 period (only differences are used)
//   R_R, R_V       16-bit integers, modulo 2^16 (only their difference is used)
`timescale 1ns / 1fs

module pd #(
    parameter int N        = 31,
    parameter int DIV_STEP = 4,                   // divider quotient bits a CKR cycle
    parameter int FAR      = 6,                   // CA/CB check only this far from both counting edges
    parameter int SPREAD   = 8,                   // stages over which a frozen front may spread (R16)
    localparam int W  = $clog2(16 * N),
    localparam int PF = 10                        // fraction bits of eps and phiE
) (
    input  logic               clk,               // CKR
    input  logic               rst_n,             // asserted at once, released on clk (synchroniser)
    input  logic [N-1:0]       P,
    input  logic [2:0]         CA,
    input  logic [2:0]         CB,
    input  logic [5:0]         CNT,
    input  logic [13:0]        KTDC,              // UQ8.6
    input  logic               kt_check,          // K_TDC is trusted: check dG against it
    input  logic [5:0]         CNT_OFS,           // counter offset (edges)
    input  logic [4:0]         FCW,
    input  logic               load_rr,           // from lockproc: load R_R this cycle
    input  logic               code_step,         // from lockproc: BAND or FINE stepped at the last edge
    input  logic               CAL,               // as driven to the TDC this cycle
    input  logic               CALW,
    input  logic               trst_ack,          // from seq's REF-domain TRST synchroniser (toggle)
    output logic               trst_req,          // toggle: re-initialise the ring
    output logic               conv_ok,           // this conversion's dG is usable
    output logic               cal_conv,          // this conversion is a calibration window
    output logic               calw_conv,         // ... of two periods (else one)
    output logic               ready,             // phiE, eps and theta are valid this cycle
    output logic signed [15:0] phiE,              // SQ5.10
    output logic signed [15:0] eps,               // SQ5.10
    output logic [25:0]        theta,             // LSB 1/1024 period, modulo 2^26
    output logic [W-1:0]       dG,
    output logic [15:0]        R_R,               // this cycle's value (after load or + FCW)
    output logic [15:0]        R_V,               // this cycle's value
    output logic               fault,             // this conversion is a TDC fault
    output logic [2:0]         fault_kind,        // {state, dG range, CA/CB}, for the trace
    output logic [7:0]         fault_cnt          // TDC faults since reset, saturating
);
    localparam int N16 = 16 * N;

    // ---- input register: everything is frozen between RT and the next REF -------------------
    logic [N-1:0] p_q;
    logic [2:0]   ca_q, cb_q;
    logic [5:0]   cnt_q;
    logic         cal_q, calw_q;
    logic         in_valid;                       // the input register holds a conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_q <= '0; ca_q <= '0; cb_q <= '0; cnt_q <= '0; cal_q <= 1'b0; calw_q <= 1'b0;
            in_valid <= 1'b0;
        end else begin
            p_q <= P; ca_q <= CA; cb_q <= CB; cnt_q <= CNT; cal_q <= CAL; calw_q <= CALW;
            in_valid <= 1'b1;
        end
    end
    assign cal_conv  = cal_q;
    assign calw_conv = calw_q;

    logic [W-1:0] g, s_unused;
    logic [2:0]   cdiff;
    logic         use_a, agree, far, spread;
    gro_decode #(.N(N), .FAR(FAR), .SPREAD(SPREAD)) u_dec (.P(p_q), .CA(ca_q), .CB(cb_q), .g(g),
        .s(s_unused), .use_a(use_a), .cdiff(cdiff), .agree(agree), .far(far), .spread(spread));

    // ---- 1/K_TDC: restoring division of 2^28 by KTDC, DIV_STEP bits a cycle -----------------
    // q = floor(2^28 / d), d >= 1024 (K_TDC >= 16): q <= 2^18, 19 quotient bits. The dividend's
    // bits above 2^19 give rem = 2^28 >> 19 = 512 < d, so the division starts there.
    logic [13:0] kt_l;                            // the KTDC being (or last) divided
    logic [13:0] d_div;
    logic [14:0] rem;
    logic [18:0] q;
    logic [4:0]  nbits;                           // quotient bits still to find
    logic        kinv_ok;
    logic [18:0] kinv;
    logic [14:0] rem_n;
    logic [18:0] q_n;
    logic [4:0]  nbits_n;

    assign d_div = (KTDC < 14'd1024) ? 14'd1024 : KTDC;   // K_TDC below 16 is taken as 16

    // DIV_STEP restoring steps: {rem, q, nbits} after them
    function automatic logic [38:0] div_steps(input logic [14:0] r_in, input logic [18:0] q_in,
                                              input logic [4:0] n_in, input logic [13:0] d);
        logic [14:0] r; logic [18:0] qq; logic [4:0] n; logic [14:0] r2;
        r = r_in; qq = q_in; n = n_in;
        for (int i = 0; i < DIV_STEP; i++) begin
            if (n != 0) begin
                r2 = r << 1;                      // r < d < 2^14: no bit lost
                if (r2 >= {1'b0, d}) begin r = r2 - {1'b0, d}; qq = (qq << 1) | 19'd1; end
                else                 begin r = r2;             qq = qq << 1;          end
                n = n - 5'd1;
            end
        end
        return {r, qq, n};
    endfunction
    assign {rem_n, q_n, nbits_n} = div_steps(rem, q, nbits, kt_l);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kt_l <= 14'd1024; rem <= 15'd512; q <= '0; nbits <= 5'd19; kinv_ok <= 1'b0; kinv <= '0;
        end else if (d_div != kt_l) begin         // restart on a new K_TDC
            kt_l <= d_div; rem <= 15'd512; q <= '0; nbits <= 5'd19; kinv_ok <= 1'b0;
        end else if (nbits != 0) begin
            rem <= rem_n; q <= q_n; nbits <= nbits_n;
            if (nbits_n == 0) begin kinv <= q_n; kinv_ok <= 1'b1; end
        end
    end

    // ---- TRST handshake (CKR side): trst_req != trst_ack (synchronised) while a reset is open ---
    logic [1:0] ack_sync;
    logic       ack_s, busy;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ack_sync <= 2'b00; else ack_sync <= {ack_sync[0], trst_ack};
    assign ack_s = ack_sync[1];
    assign busy  = (trst_req != ack_s);

    // ---- this cycle's conversion ---------------------------------------------------------------
    logic [W-1:0] g_prev;
    logic         have_g;                         // g_prev is a baseline of the running ring
    logic [5:0]   cntc_prev;
    logic         have_cnt;                       // cntc_prev holds a count
    logic [15:0]  rr, rv;                         // last cycle's R_R and R_V
    logic [5:0]   cntc, dcnt;
    logic signed [W+1:0] dgs;
    logic [W+19:0] prod;                          // dG * kinv, UQ.22
    logic signed [15:0] x;                        // eps - 1/2
    logic signed [27:0] ph;                       // phiE before saturation
    logic        f_dis, f_state, f_range;
    logic [W+7:0] dg64;                           // dG in UQ.6, to compare with KTDC
    assign prod = dG * kinv;

    // ---- the reference for a one-count disagreement near an edge: the last like conversions ----
    // run: how many of the last conversions were used in a row, of the same window kind and with no
    // code step among them, up to 2; dg_r1, dg_r2 their dG, newest first
    logic [1:0]   run;
    logic [W-1:0] dg_r1, dg_r2;
    logic         run_cal, run_calw;              // the run's window kind
    logic [5:0]   run_dcnt;                       // the DCO edges of the run's last cycle (REF windows)
    logic         like, ref_valid, one_off, alt_up, f_slip, hold;
    logic         step_q;                         // code_step a cycle late: this conversion holds a step
    logic [W-1:0] dg_ref;                         // the reference: dg_r1, or 2 dg_r1 - dg_r2
    logic signed [W+2:0] pred;
    logic [W-1:0] dg_alt;                         // dG through the other counter: dG +- 2N
    logic [W-1:0] dist_rd, dist_alt;              // circular distances from dg_ref, mod 16N

    // circular distance of a and b on the 16N code circle
    function automatic logic [W-1:0] cdist(input logic [W-1:0] a, input logic [W-1:0] b);
        logic [W-1:0] d;
        d = (a >= b) ? a - b : W'(a + W'(N16) - b);
        return (d > W'(N16 / 2)) ? W'(W'(N16) - d) : d;
    endfunction

    always_comb begin
        dgs  = $signed({2'b00, g}) - $signed({2'b00, g_prev});
        dG   = (dgs < 0) ? W'(dgs + N16) : W'(dgs);
        // dG * kinv is UQ.22: round to 10 fraction bits, then less 1 period
        eps  = $signed(18'((prod + (W+20)'(2048)) >> 12)) - 18'sd1024;

        cntc = cnt_q - CNT_OFS;                   // CNT less its offset, mod 64
        dcnt = cntc - cntc_prev;                  // DCO edges in the last cycle, mod 64 (<= 24)
        R_V  = have_cnt ? rv + {10'd0, dcnt} : {10'd0, cntc};

        x = eps - 16'sd512;
        // Issue 4, case 1: the load cancels only the whole periods (R_R - R_V = -floor(eps), the
        // nearest integer to -(eps - 1/2)), so phiE starts in [-1/2, 1/2) and the loop itself moves
        // eps to 1/2. Loading R_R for phiE = 0 exactly would hold eps wherever it started and
        // cancel the half-period lock point of R9.
        R_R = load_rr ? (R_V - 16'($signed(eps) >>> PF)) : (have_cnt ? rr + {11'd0, FCW} : R_V);

        ph   = ($signed(16'(R_R - R_V)) * 28'sd1024) + x;
        phiE = (ph > 28'sd32767) ? 16'sh7fff : (ph < -28'sd32768) ? 16'sh8000 : 16'(ph);
        theta = {R_V, 10'd0} - 26'($signed(eps));

        // R15: the checks, none while a ring reset is open
        dg64    = {dG, 6'd0};
        // the reference: for a calibration window the last one's dG, for a REF window the line
        // through the last two, 2 dG[k-1] - dG[k-2] mod 16N, when this cycle's edge count is the
        // last one's; none in the two conversions after a code step
        like      = (run_cal == cal_q) && (run_calw == calw_q) && !step_q;
        pred      = $signed({3'b000, dg_r1}) * 2 - $signed({3'b000, dg_r2});
        dg_ref    = cal_q                    ? dg_r1
                  : (pred < 0)               ? W'(pred + (W+3)'(N16))
                  : (pred >= (W+3)'(N16))    ? W'(pred - (W+3)'(N16)) : W'(pred);
        ref_valid = like && (cal_q ? (run != 2'd0) : (run == 2'd2 && dcnt == run_dcnt));
        // a one-count disagreement near an edge: the other counter's reading of U is g + 2N when
        // (read through CA, U_A - U_B = -2N) or (through CB, U_A - U_B = +2N), else g - 2N
        one_off   = (cdiff == 3'd1) || (cdiff == 3'd7);
        alt_up    = (use_a == (cdiff == 3'd7));
        dg_alt    = alt_up ? ((dG >= W'(N16 - 2 * N)) ? W'(dG - W'(N16 - 2 * N)) : W'(dG + W'(2 * N)))
                           : ((dG >= W'(2 * N)) ? W'(dG - W'(2 * N)) : W'(dG + W'(N16 - 2 * N)));
        dist_rd   = cdist(dG, dg_ref);
        dist_alt  = cdist(dg_alt, dg_ref);
        f_slip    = !far && have_g && one_off && ref_valid && (dist_alt < dist_rd);
        f_dis     = (far && !agree) || (!far && !agree && !one_off) || f_slip;
        f_state = spread;
        f_range = have_g && kt_check &&
                  (((W+8)'(dg64) << 1) < (W+8)'(KTDC) || ((W+8)'(dg64) << 1) > (W+8)'(5 * KTDC));
        fault      = in_valid && !busy && (f_dis || f_state || f_range);
        fault_kind = fault ? {f_state, f_range, f_dis} : 3'b000;

        hold    = !far && have_g && one_off && !ref_valid;   // no reference: wait for the next
        conv_ok = in_valid && !busy && have_g && !fault && !hold;
        ready   = conv_ok && !cal_q && kinv_ok && (d_div == kt_l);   // 1/K_TDC of this K_TDC
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) step_q <= 1'b0; else step_q <= code_step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g_prev <= '0; have_g <= 1'b0; cntc_prev <= '0; have_cnt <= 1'b0; rr <= '0; rv <= '0;
            trst_req <= 1'b0; fault_cnt <= '0;
            run <= 2'd0; dg_r1 <= '0; dg_r2 <= '0; run_cal <= 1'b0; run_calw <= 1'b0; run_dcnt <= '0;
        end else if (in_valid) begin
            if (!conv_ok) run <= 2'd0;            // the next conversions' reference
            else begin
                run   <= (like && run != 2'd0) ? ((run == 2'd2) ? 2'd2 : run + 2'd1) : 2'd1;
                dg_r1 <= dG; dg_r2 <= dg_r1; run_cal <= cal_q; run_calw <= calw_q; run_dcnt <= dcnt;
            end
            cntc_prev <= cntc;
            have_cnt  <= 1'b1;
            rv        <= R_V;
            rr        <= R_R;
            if (busy) begin
                have_g <= 1'b0;                   // the ring is being reset: no baseline yet
            end else if (fault) begin
                have_g    <= 1'b0;
                trst_req  <= ~trst_req;           // re-initialise the ring between conversions
                if (fault_cnt != 8'hff) fault_cnt <= fault_cnt + 8'd1;
            end else begin
                g_prev <= g;                      // this read is the baseline of the next (held too)
                have_g <= 1'b1;
            end
        end
    end
endmodule

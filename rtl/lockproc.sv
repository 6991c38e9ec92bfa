// lockproc: the lock process, clocked by CKR (architecture, "Lock sequence").
//
// A go pulse (from seq: start-up, relock, FCW or mode write) starts it from its first step.
// Full lock sequence (mode 0):
//   1. BAND  band search: successive approximation over the 5 band bits at mid fine (256). Each
//            trial sets BAND, waits SETTLE_C cycles, then measures the DCO over 8 cycles as
//            dtheta = theta[k+8] - theta[k] (the counter's integer count plus eps with the nominal
//            K_TDC of the register KTDC). The DCO's frequency falls as BAND rises (more band
//            capacitance; spice/dco.sp, docs/interfaces.md), so a trial keeps its bit when
//            f >= target, dtheta >= 8 FCW. The last accepted trial is the band b just above the
//            target and the last rejected one is b + 1, just below it; the
//            search ends on whichever of the two is nearer the target (design review R8): 50 cycles.
//            When every trial is rejected (bands 16, 8, 4, 2 and 1 all below the target), band 0
//            is measured as a sixth trial and the search ends on the nearer of bands 0 and 1 (band
//            0 when it too is below): band 0's lowest fine code can lie above a target that band 1
//            reaches (at ss, 0.665 V, -40 C, 4.515 GHz against FCW 18's 4.5): 60 cycles then.
//   2. CAL   K_TDC at the chosen band (R1, R18): CAL = 1 for 32 one-period windows (CALW = 0),
//            then 32 two-period windows (CALW = 1). The ring is never reset, so a block's sum of
//            dG telescopes to within one step: K_TDC = (sum G2 - sum G1) / 32, good to about
//            2/32 step (0.06 % at 100 steps a period). The start and stop paths cancel. A
//            conversion that pd does not pass (a TDC fault, or a ring reset open) restarts the
//            calibration: 66 cycles.
//   3. KDCO  FINE at mid - 32 and mid + 32 (224 and 288; R22), SETTLE_C cycles then 16 cycles of
//            dtheta each, with the measured K_TDC: 40 cycles. kdco turns the two into
//            KNORM = fref / K_DCO, into the fine code nearest the target (the frequency preset),
//            and into K_TDC at the target: the calibration ran at mid fine, up to half a band
//            step away, and K_TDC scales with the DCO period (docs/notes/logic-ktdc-at-mid-fine.md).
//   4. LOAD  FINE at that code; at the next valid phiE, R_R is loaded (pd: whole periods only, phiE
//            starts in [-1/2, 1/2)) and the integrator cleared (R10; the second review's case 1).
//   5. ACQ   the acquisition gear (alpha x 4, rho x 16, a loop about four times wider) for ACQ
//            cycles, then one bumpless shift to TRACK, the tracking gear.
// Preset mode (mode 1, for the transistor loop run): PRESET drives BAND_P and FINE_P for SETTLE_C
// cycles with K_TDC and KNORM from the registers, then LOAD, ACQ and TRACK as above; iwagro_logic
// gives it ACQ 0, so the load goes straight to TRACK, and ALIGN 1, so the load's phase error is
// slewed out by feed-forward (below).
// Until the first go (IDLE) the K_TDC to pd is KTDC_REG itself, so pd's 1/K_TDC of a K_TDC written
// before the start is under way while the start crosses and the codes settle.
// Any step whose measurement ends on a conversion that pd did not pass measures again.
//
// Filter (ACQ, TRACK):
//   FINE[k+1] = base + alpha * phiE[k] + I[k],   I[k] = I[k-1] + rho * phiE[k]
//   alpha = alpha_n * KNORM,  rho = rho_n * KNORM,  KNORM = fref / K_DCO (fine codes per unit of
//   frequency ratio: a FINE step of 1 moves the DCO by 1/KNORM periods a reference cycle)
//   alpha_n = 0.082, rho_n = alpha_n^2 / 4 = 1.68e-3 (damping 1): the discrete loop with its two
//   cycles of delay is at 4.7 to 4.8 MHz, 4.0 to 5.6 MHz over a +-15 % normalisation spread
//   (design review R2; docs/notes/logic-loop-bandwidth-latency.md). At the shift the integrator
//   takes up the proportional term's change (3 alpha phiE), so FINE does not jump. The loop is
//   updated only from conversions that pd passes (ready).
//
// Phase alignment at the load (ALIGN = 1; docs/notes/loop-preset-align.md). With no acquisition
// gear the load leaves phiE0 = frac(eps) - 1/2 anywhere in [-1/2, 1/2) period, which the 5 MHz
// tracking gear alone pulls in over some 30 cycles. The logic knows phiE0 and KNORM, so it slews the
// DCO's phase by -phiE0 itself: FINE is held at the filter's code plus
//   d[q] = round(q X / N) - round((q - 1) X / N),   X = phiE0 KNORM (code-cycles),  q = 1 .. N
// for the N cycles from the load's update (sum d = round(X): the DCO gains X / KNORM = phiE0 period,
// to half a code-cycle). N is the least power of 2 from SLEW_MIN up to 16 whose |X| / N fits between
// base and the end of FINE that the slew moves toward (16 when none does; FINE then saturates and
// the filter pulls in what the slew could not). SLEW_MIN 4: at most 1/8 period a cycle, some 50
// codes at KNORM 400, so the slew stays near the codes where KNORM was measured (mid +-32) and
// moves eps by at most 1/8 period a cycle, well inside pd's reference line (31 steps); in the
// behavioural loop it left 0.5 to 2 ps less than N 2 at ss and ff, and N 8 1 ps more at tt
// (docs/notes/loop-preset-align.md). The filter runs from the load on
//   phiE_l[k] = phiE[k] - r[k],   r = the slew still to come at conversion k:
//   r = phiE0 at the load's conversion and the next (the update of edge L+1 comes after REF L+1);
//   r = phiE0 (N + 1 - j + c) / N at conversion L + j, j = 2 .. N + 1; r = 0 from L + N + 2 on,
// where c = (REF to CKR in DCO periods, CKR_Q / 4) / FCW is how far into a reference cycle a FINE
// update takes effect (eps = 1/2: RT 1.5 periods after REF, CKR 3 after RT). So the filter sees the
// DCO's phase as if the slew were done, and the tracking loop is closed from the first conversion
// after the load. The slew runs on cycles, not conversions: a conversion that pd does not pass
// holds the filter, not the slew. `slewing` is high while r can be nonzero (lockdet counts no
// conversion toward LOCK then) and phiE_l goes to lockdet in place of phiE.
//
// Fixed point: KNORM UQ10.4; alpha_n UQ0.16; rho_n UQ0.24; alpha UQ10.12; rho UQ2.20; phiE SQ5.10;
// theta LSB 1/1024 period; the integrator and the sum are in FINE codes with 20 fraction bits
// (SQ11.20). FINE saturates at 0 and 511 and the integrator holds while FINE is saturated in the
// direction phiE_l pushes it. Slew: X SQ11.14 (code-cycles), c UQ0.8, r SQ5.10 (rounded), the
// filter's own code (before the slew's d and the saturation) held as a 12-bit signed integer.
`timescale 1ns / 1fs

module lockproc #(
    parameter logic [15:0] ALPHA_N  = 16'd5374,   // 0.082001 in UQ0.16
    parameter logic [15:0] RHO_N    = 16'd28203,  // 1.6810e-3 in UQ0.24
    parameter int          SETTLE_C = 2,          // cycles after a code change before measuring
    parameter int          NBAND    = 8,          // cycles a band-search measurement (a power of 2)
    parameter int          NKDCO    = 16,         // cycles a K_DCO measurement (a power of 2)
    parameter int          NCAL     = 32,         // windows of each length (a power of 2)
    parameter int          CKR_Q    = 18,         // REF to CKR in lock, quarter DCO periods (4.5)
    parameter int          SLEW_MIN = 4           // the least slew length N (2, 4, 8 or 16)
) (
    input  logic               clk,               // CKR
    input  logic               rst_n,             // asserted at once, released on clk (synchroniser)
    input  logic               go,                // start the lock process from its first step
    input  logic               mode_preset,       // 0: full lock sequence, 1: preset codes
    input  logic [4:0]         FCW,
    input  logic [4:0]         BAND_P,            // preset band code
    input  logic [8:0]         FINE_P,            // preset fine code
    input  logic [13:0]        KTDC_REG,          // UQ8.6: the nominal (full) or preset K_TDC
    input  logic [6:0]         ACQ,               // cycles in the acquisition gear (0: none)
    input  logic               ALIGN,             // slew the load's phase error out (preset mode)
    // from pd
    input  logic               ready,             // phiE, eps, theta valid this cycle
    input  logic               conv_ok,           // dG valid this cycle
    input  logic               cal_conv,          // this conversion is a calibration window
    input  logic               calw_conv,         // ... of two periods
    input  logic signed [15:0] phiE,              // SQ5.10
    input  logic [25:0]        theta,
    input  logic [8:0]         dG,
    // from kdco
    input  logic [13:0]        KNORM,             // UQ10.4, the one the loop uses
    input  logic [8:0]         fine_base,         // the fine code nearest the target
    input  logic [13:0]        ktdc_tgt,          // K_TDC scaled to the target frequency
    input  logic               kdco_done,
    // outputs
    output logic [4:0]         BAND,
    output logic [8:0]         FINE,
    output logic               CAL,
    output logic               CALW,
    output logic [13:0]        KTDC,              // to pd: the K_TDC in use
    output logic               kt_check,          // K_TDC trusted (measured at this band, or preset)
    output logic [13:0]        ktdc_meas,         // the last measured K_TDC at the target (UQ8.6)
    output logic [13:0]        ktdc_cal,          // K_TDC as calibrated at mid fine (UQ8.6)
    output logic               kdco_start,        // pulse: dth_lo and dth_hi are measured
    output logic signed [25:0] dth_lo,            // dtheta over NKDCO cycles at FINE 224
    output logic signed [25:0] dth_hi,            // ... at FINE 288
    output logic               load_rr,
    output logic               code_step,         // BAND or FINE stepped at the last edge (pd's reference)
    output logic [4:0]         fcw_run,           // the FCW of the last go: pd's, kdco's and this block's
    output logic               tracking,          // the loop is closed (ACQ or TRACK)
    output logic               acq_gear,          // the acquisition gear is on
    output logic signed [15:0] phiE_l,            // SQ5.10: phiE less the slew still to come
    output logic               slewing,           // a slew's phase may still be to come
    output logic [3:0]         state,
    output logic signed [31:0] integ              // SQ11.20
);
    localparam int FF = 20;                       // fraction bits of the FINE accumulator
    localparam logic [8:0] MID = 9'd256;

    localparam logic [3:0] S_IDLE = 4'd0, S_BAND = 4'd1, S_CAL = 4'd2, S_KDCO = 4'd3,
                           S_KDIV = 4'd4, S_PRESET = 4'd5, S_LOAD = 4'd6, S_ACQ = 4'd7,
                           S_TRACK = 4'd8;

    // ---- measurement of dtheta over n cycles: start on a valid theta, end on one -------------
    logic        meas_on;                         // theta_0 holds the start
    logic [25:0] theta_0;
    logic [4:0]  meas_n;                          // cycles since the start
    logic [3:0]  settle_n;                        // cycles since the last code change
    logic signed [25:0] dth;
    assign dth = $signed(theta - theta_0);

    // ---- band search state ----
    logic [4:0]  code;                            // accepted bits so far
    logic [2:0]  bitn;                            // bit on trial (4..0)
    logic        have_acc, have_rej;
    logic        try0;                            // band 0 on trial after every bit was rejected
    logic [25:0] e_acc, e_rej;                    // |error| of the last accepted and rejected trial
    logic signed [25:0] err8;                     // dtheta - 8 FCW (>= 0: at or above the target)

    // ---- K_TDC calibration state ----
    logic [5:0]  n1, n2;                          // windows accumulated of each length
    logic [13:0] s1, s2;                          // sums of dG
    logic [5:0]  n1_n, n2_n;
    logic [13:0] s1_n, s2_n;
    logic        cal_bad;
    logic [14:0] kdiff;

    // ---- filter ----
    logic [29:0] alpha_full, rho_full;
    logic [21:0] alpha, rho;
    assign alpha_full = ALPHA_N * KNORM;
    assign rho_full   = RHO_N * KNORM;
    assign alpha      = 22'(alpha_full >> 8);     // UQ10.12
    assign rho        = 22'(rho_full >> 8);       // UQ2.20: rho_n * KNORM < 1.73

    logic [6:0]  acq_cnt;
    logic [8:0]  base;                            // the fine code the filter works around
    logic        start, wide, shift;
    localparam logic signed [39:0] IMAX = 40'sd512 <<< FF;   // integrator held within +-512 codes
    logic signed [39:0] p_term, i_inc, i_base, i_sum, acc, fine_r;
    logic signed [31:0] i_next;
    logic               sat_hi, sat_lo;
    logic [8:0]         fine_q;

    // ---- phase alignment at the load (ALIGN) ----
    logic               slew_on;                  // from the load's update until r is 0
    logic [4:0]         slew_q;                   // the slew cycle of the next update (1 .. N + 3)
    logic [1:0]         slew_n;                   // log2 N - 1
    logic signed [25:0] slew_x;                   // X = phiE0 KNORM, SQ11.14 code-cycles
    logic signed [15:0] slew_s;                   // phiE0, SQ5.10
    logic signed [11:0] slew_cum;                 // codes of slew applied before this update
    logic signed [11:0] pi_hold;                  // the filter's code at its last update
    logic               sl_now;                   // the slew acts on this update
    logic [4:0]         q_now, n_big;             // this update's slew cycle; N
    logic [1:0]         n_now;
    logic signed [25:0] x_now;
    logic signed [15:0] s_now;
    logic signed [30:0] x_load;                   // phiE KNORM at the load, SQ16.14
    logic [25:0]        x_mag;
    logic [9:0]         room;                     // codes between base and the end the slew moves toward
    logic signed [31:0] xq;                       // q X, SQ.14
    logic signed [11:0] cum_q, d_slew;            // round(q X / N); this update's slew codes
    logic [7:0]         c8;                       // c = CKR_Q / (4 FCW), UQ0.8
    logic [12:0]        mc;                       // N + 1 - j + c, UQ5.8
    logic signed [29:0] r_full;                   // phiE0 (N + 1 - j + c), SQ.18
    logic signed [15:0] r_now;                    // the slew still to come at this conversion
    logic signed [16:0] phl;
    logic signed [11:0] pi_code;                  // the filter's code before the slew and the ends
    logic signed [39:0] tot;

    // c for FCW 12..18 (the registers refuse any other value), rounded to 1/256
    function automatic logic [7:0] c_of(input logic [4:0] f);
        case (f)
            5'd12:   return 8'((CKR_Q * 64 + 6) / 12);
            5'd13:   return 8'((CKR_Q * 64 + 6) / 13);
            5'd14:   return 8'((CKR_Q * 64 + 7) / 14);
            5'd15:   return 8'((CKR_Q * 64 + 7) / 15);
            5'd16:   return 8'((CKR_Q * 64 + 8) / 16);
            5'd17:   return 8'((CKR_Q * 64 + 8) / 17);
            default: return 8'((CKR_Q * 64 + 9) / 18);
        endcase
    endfunction

    always_comb begin
        err8   = dth - $signed(26'(fcw_run) << ($clog2(NBAND) + 10));   // dtheta - NBAND FCW * 1024
        // K_TDC calibration: accumulate this cycle's calibration window
        cal_bad = cal_conv && !conv_ok;
        n1_n = n1; n2_n = n2; s1_n = s1; s2_n = s2;
        if (state == S_CAL && cal_conv && conv_ok) begin
            if (!calw_conv && n1 < 6'(NCAL))                    begin n1_n = n1 + 6'd1; s1_n = s1 + 14'(dG); end
            if ( calw_conv && n1 == 6'(NCAL) && n2 < 6'(NCAL))  begin n2_n = n2 + 6'd1; s2_n = s2 + 14'(dG); end
        end
        kdiff = 15'(s2_n) - 15'(s1_n);            // NCAL K_TDC, in steps

        start  = (state == S_LOAD) && ready;
        load_rr = start;
        wide   = start ? (ACQ != 7'd0) : acq_gear;
        shift  = (state == S_ACQ) && ready && (acq_cnt >= ACQ);

        // the slew: at the load its figures from this conversion (phiE = phiE0), after it the held ones
        x_load = phiE * $signed({1'b0, KNORM});    // SQ16.14
        x_mag  = (x_load < 0) ? 26'(-x_load) : 26'(x_load);
        room   = (x_load < 0) ? {1'b0, base} : 10'd511 - {1'b0, base};
        // the least N = 2^(n+1), SLEW_MIN at least, with |X| <= N room
        if      (SLEW_MIN <= 2 && x_mag <= ({16'd0, room} << 15)) n_now = 2'd0;
        else if (SLEW_MIN <= 4 && x_mag <= ({16'd0, room} << 16)) n_now = 2'd1;
        else if (SLEW_MIN <= 8 && x_mag <= ({16'd0, room} << 17)) n_now = 2'd2;
        else                                                       n_now = 2'd3;
        if (!start) n_now = slew_n;
        sl_now = start ? ALIGN : slew_on;
        x_now  = start ? 26'(x_load) : slew_x;
        s_now  = start ? phiE : slew_s;
        q_now  = start ? 5'd1 : slew_q;
        n_big  = 5'd2 << n_now;
        // this update's slew codes: round(q X / N) less what the earlier updates applied
        xq     = x_now * $signed({1'b0, q_now});
        cum_q  = 12'((xq + (32'sd1 <<< (14 + n_now))) >>> (15 + n_now));
        d_slew = (sl_now && q_now <= n_big) ? cum_q - (start ? 12'sd0 : slew_cum) : 12'sd0;
        // the slew still to come at this conversion: all of it at the load's and the next (q 1 and
        // 2), phiE0 (N + 2 - q + c) / N at q = 3 .. N + 2, none after
        c8     = c_of(fcw_run);
        mc     = {5'(n_big + 5'd2 - q_now), 8'd0} + {5'd0, c8};
        r_full = s_now * $signed({1'b0, mc});
        r_now  = !sl_now ? 16'sd0
               : (q_now <= 5'd2) ? s_now
               : (q_now <= n_big + 5'd2) ? 16'((r_full + (30'sd1 <<< (8 + n_now))) >>> (9 + n_now))
               : 16'sd0;
        phl    = 17'(phiE) - 17'(r_now);
        phiE_l = (phl > 17'sd32767) ? 16'sh7fff : (phl < -17'sd32768) ? 16'sh8000 : 16'(phl);

        p_term = phiE_l * $signed({1'b0, alpha}); // SQ.22 (10 + 12)
        i_inc  = phiE_l * $signed({1'b0, rho});   // SQ.30 (10 + 20)
        if (wide && !shift) begin
            p_term = p_term <<< 2;                // alpha x 4
            i_inc  = i_inc <<< 4;                 // rho x 16
        end
        i_base = start ? 40'sd0 : 40'(integ);
        if (shift) i_base = i_base + ((3 * p_term) >>> 2);   // bumpless: I takes 3 alpha phiE (SQ.20)
        i_sum  = i_base + (i_inc >>> 10);         // SQ.20
        i_next = (i_sum > IMAX) ? 32'(IMAX) : (i_sum < -IMAX) ? 32'(-IMAX) : 32'(i_sum);
        acc    = ($signed({31'd0, base}) <<< FF) + (p_term >>> 2) + 40'(i_next);
        fine_r = (acc + (40'sd1 <<< (FF - 1))) >>> FF;   // nearest code
        // the filter's code held within 12 bits (far beyond either end), then the slew's codes
        pi_code = (fine_r > 40'sd2047) ? 12'sd2047 : (fine_r < -40'sd2048) ? -12'sd2048 : 12'(fine_r);
        tot    = ready || start ? fine_r + 40'(d_slew) : 40'(pi_hold) + 40'(d_slew);
        sat_hi = tot > 40'sd511;
        sat_lo = tot < 40'sd0;
        fine_q = sat_hi ? 9'd511 : sat_lo ? 9'd0 : 9'(tot);
    end

    assign slewing = slew_on;

    assign tracking = (state == S_ACQ) || (state == S_TRACK);

    // The FCW the lock process runs on: the register's until the first go, then the one each go
    // took. A CTRL write reaches the CKR side one edge before the go it brings (seq), and in that
    // cycle a new FCW in pd's R_R (R_R += FCW) would move phiE by the FCW's change, whole periods,
    // and the tracking filter would update from it: FINE 199 to 34 for one cycle on the logic
    // bench's relock from FCW 16 to 12 (docs/notes/logic-pd-ref-relock.md). So the new FCW reaches
    // pd, kdco and the band search with the go, where the lock process starts again.
    logic [4:0] fcw_r;
    assign fcw_run = (state == S_IDLE) ? FCW : fcw_r;

    // K_TDC to pd: the register's until the first go, so that pd's 1/K_TDC of a K_TDC written
    // before the start (the preset's) is under way while the start crosses and the codes settle
    logic [13:0] ktdc_r;
    assign KTDC = (state == S_IDLE) ? KTDC_REG : ktdc_r;

    // the measurement helper: true on the cycle a measurement of n cycles ends on a valid theta
    logic meas_done8, meas_done16;
    assign meas_done8  = meas_on && (meas_n == 5'(NBAND)) && ready;
    assign meas_done16 = meas_on && (meas_n == 5'(NKDCO)) && ready;

    logic kphase;                                 // KDCO: 0 at FINE 224, 1 at FINE 288

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_IDLE; BAND <= 5'd16; FINE <= MID; CAL <= 1'b0; CALW <= 1'b0;
            ktdc_r <= 14'd6400; kt_check <= 1'b0; ktdc_meas <= 14'd6400; ktdc_cal <= 14'd6400;
            kdco_start <= 1'b0; dth_lo <= '0; dth_hi <= '0;
            meas_on <= 1'b0; theta_0 <= '0; meas_n <= '0; settle_n <= '0;
            code <= '0; bitn <= 3'd4; have_acc <= 1'b0; have_rej <= 1'b0; e_acc <= '0; e_rej <= '0; try0 <= 1'b0;
            n1 <= '0; n2 <= '0; s1 <= '0; s2 <= '0; kphase <= 1'b0;
            acq_gear <= 1'b0; acq_cnt <= '0; base <= MID; integ <= '0;
            slew_on <= 1'b0; slew_q <= '0; slew_n <= '0; slew_x <= '0; slew_s <= '0; slew_cum <= '0;
            pi_hold <= '0; fcw_r <= 5'd16; code_step <= 1'b0;
        end else begin
            kdco_start <= 1'b0;
            code_step  <= 1'b0;
            if (settle_n != 4'hf) settle_n <= settle_n + 4'd1;
            // a running measurement counts cycles; one that ends on an invalid theta starts again
            if (meas_on) begin
                if (meas_n == 5'(NBAND) && state == S_BAND && !ready)      meas_on <= 1'b0;
                else if (meas_n == 5'(NKDCO) && state == S_KDCO && !ready) meas_on <= 1'b0;
                else meas_n <= meas_n + 5'd1;
            end else if (ready && settle_n >= 4'(SETTLE_C) && (state == S_BAND || state == S_KDCO)) begin
                meas_on <= 1'b1; theta_0 <= theta; meas_n <= 5'd1;
            end

            // the slew counts cycles from the load's update until r is 0, whatever pd passes
            if (slew_on) begin
                slew_q <= slew_q + 5'd1;
                if (q_now <= n_big) slew_cum <= cum_q;
                if (q_now == n_big + 5'd2) slew_on <= 1'b0;
            end
            if (go) begin
                CAL <= 1'b0; CALW <= 1'b0; meas_on <= 1'b0; settle_n <= '0;
                acq_gear <= 1'b0; integ <= '0; slew_on <= 1'b0;
                fcw_r <= FCW; code_step <= 1'b1;
                if (mode_preset) begin
                    state <= S_PRESET; BAND <= BAND_P; FINE <= FINE_P; base <= FINE_P;
                    ktdc_r <= KTDC_REG; kt_check <= 1'b1;
                end else begin
                    state <= S_BAND; BAND <= 5'd16; FINE <= MID;
                    ktdc_r <= KTDC_REG; kt_check <= 1'b0;
                    code <= '0; bitn <= 3'd4; have_acc <= 1'b0; have_rej <= 1'b0; try0 <= 1'b0;
                end
            end else begin
                case (state)
                S_BAND: if (meas_done8) begin
                    meas_on <= 1'b0; settle_n <= '0;
                    if (!err8[25]) begin          // at or above the target: keep the bit
                        code <= BAND; have_acc <= 1'b1; e_acc <= err8;
                    end else begin
                        have_rej <= 1'b1; e_rej <= -err8;
                    end
                    if (bitn != 0) begin
                        bitn <= bitn - 3'd1;
                        BAND <= (!err8[25] ? BAND : code) | (5'd1 << (bitn - 3'd1));
                        code_step <= 1'b1;        // a new trial: always another band
                    end else if (!have_acc && err8[25] && !try0) begin
                        // every bit rejected (bands 16, 8, 4, 2, 1 all below the target): band 0,
                        // never measured yet, is measured too, so the end below compares it with
                        // band 1
                        try0 <= 1'b1;
                        BAND <= 5'd0;
                        code_step <= 1'b1;
                    end else begin
                        // the nearest of b (last accepted) and b + 1 (last rejected)
                        logic [4:0] b;
                        logic       acc_now;
                        logic [25:0] ea, er;
                        acc_now = !err8[25];
                        b  = acc_now ? BAND : code;
                        ea = acc_now ? err8 : e_acc;
                        er = acc_now ? e_rej : -err8;
                        if ((have_rej || !acc_now) && (have_acc || acc_now) && er < ea && b != 5'd31) begin
                            BAND <= b + 5'd1; code_step <= (b + 5'd1 != BAND);
                        end else begin
                            BAND <= b;        code_step <= (b != BAND);
                        end
                        state <= S_CAL; n1 <= '0; n2 <= '0; s1 <= '0; s2 <= '0;
                    end
                end
                S_CAL: begin
                    // windows issued now are read at the next edge
                    if (settle_n >= 4'(SETTLE_C)) begin
                        if (cal_bad) begin        // restart both blocks
                            n1 <= '0; n2 <= '0; s1 <= '0; s2 <= '0; CAL <= 1'b1; CALW <= 1'b0;
                        end else begin
                            n1 <= n1_n; n2 <= n2_n; s1 <= s1_n; s2 <= s2_n;
                            CAL  <= (n2_n < 6'(NCAL));
                            CALW <= (n1_n >= 6'(NCAL));
                            if (n2_n == 6'(NCAL)) begin
                                // K_TDC = kdiff / NCAL, in UQ8.6
                                logic [20:0] k6;
                                k6 = {6'd0, kdiff} << (6 - $clog2(NCAL));
                                ktdc_cal  <= (k6 < 21'd1024) ? 14'd1024 : (k6 > 21'd16383) ? 14'd16383 : k6[13:0];
                                ktdc_r    <= (k6 < 21'd1024) ? 14'd1024 : (k6 > 21'd16383) ? 14'd16383 : k6[13:0];
                                kt_check  <= 1'b1;
                                CAL <= 1'b0; CALW <= 1'b0;
                                state <= S_KDCO; FINE <= MID - 9'd32; kphase <= 1'b0; settle_n <= '0;
                                code_step <= 1'b1;
                            end
                        end
                    end
                end
                S_KDCO: if (meas_done16) begin
                    meas_on <= 1'b0; settle_n <= '0;
                    if (!kphase) begin
                        dth_lo <= dth; kphase <= 1'b1; FINE <= MID + 9'd32; code_step <= 1'b1;
                    end else begin
                        dth_hi <= dth; kdco_start <= 1'b1; state <= S_KDIV;
                    end
                end
                S_KDIV: if (kdco_done && !kdco_start) begin
                    FINE <= fine_base; base <= fine_base; state <= S_LOAD;
                    code_step <= (fine_base != FINE);
                    ktdc_r <= ktdc_tgt; ktdc_meas <= ktdc_tgt;
                end
                S_PRESET: if (settle_n >= 4'(SETTLE_C)) state <= S_LOAD;
                S_LOAD: if (start) begin
                    state    <= S_ACQ;
                    acq_gear <= (ACQ != 7'd0);
                    acq_cnt  <= 7'd1;
                    FINE     <= fine_q;
                    pi_hold  <= pi_code;
                    integ    <= i_next;
                    if (ACQ == 7'd0) state <= S_TRACK;
                    // the slew: update 1 is this one; r is 0 from slew cycle N + 3 on
                    slew_on  <= ALIGN;
                    slew_q   <= 5'd2;
                    slew_n   <= n_now;
                    slew_x   <= x_now;
                    slew_s   <= s_now;
                    slew_cum <= cum_q;
                end
                S_ACQ, S_TRACK: if (ready) begin
                    FINE    <= fine_q;
                    pi_hold <= pi_code;
                    if (state == S_ACQ) begin
                        if (shift) begin acq_gear <= 1'b0; state <= S_TRACK; end
                        else acq_cnt <= acq_cnt + 7'd1;
                    end
                    // anti-windup: hold the integrator while FINE sits at the end that phiE_l pushes toward
                    if (!((sat_hi && phiE_l > 0) || (sat_lo && phiE_l < 0))) integ <= i_next;
                end else if (slew_on) begin
                    FINE <= fine_q;                // the filter holds; the slew goes on
                end
                default: ;
                endcase
            end
        end
    end
endmodule

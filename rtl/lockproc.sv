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
// gives it ACQ 0, so the load goes straight to TRACK.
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
// Fixed point: KNORM UQ10.4; alpha_n UQ0.16; rho_n UQ0.24; alpha UQ10.12; rho UQ2.20; phiE SQ5.10;
// theta LSB 1/1024 period; the integrator and the sum are in FINE codes with 20 fraction bits
// (SQ11.20). FINE saturates at 0 and 511 and the integrator holds while FINE is saturated in the
// direction phiE pushes it.
`timescale 1ns / 1fs

module lockproc #(
    parameter logic [15:0] ALPHA_N  = 16'd5374,   // 0.082001 in UQ0.16
    parameter logic [15:0] RHO_N    = 16'd28203,  // 1.6810e-3 in UQ0.24
    parameter int          SETTLE_C = 2,          // cycles after a code change before measuring
    parameter int          NBAND    = 8,          // cycles a band-search measurement (a power of 2)
    parameter int          NKDCO    = 16,         // cycles a K_DCO measurement (a power of 2)
    parameter int          NCAL     = 32          // windows of each length (a power of 2)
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
    output logic               tracking,          // the loop is closed (ACQ or TRACK)
    output logic               acq_gear,          // the acquisition gear is on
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

    always_comb begin
        err8   = dth - $signed(26'(FCW) << ($clog2(NBAND) + 10));   // dtheta - NBAND FCW * 1024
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

        p_term = phiE * $signed({1'b0, alpha});   // SQ.22 (10 + 12)
        i_inc  = phiE * $signed({1'b0, rho});     // SQ.30 (10 + 20)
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
        sat_hi = fine_r > 40'sd511;
        sat_lo = fine_r < 40'sd0;
        fine_q = sat_hi ? 9'd511 : sat_lo ? 9'd0 : 9'(fine_r);
    end

    assign tracking = (state == S_ACQ) || (state == S_TRACK);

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
            code <= '0; bitn <= 3'd4; have_acc <= 1'b0; have_rej <= 1'b0; e_acc <= '0; e_rej <= '0;
            n1 <= '0; n2 <= '0; s1 <= '0; s2 <= '0; kphase <= 1'b0;
            acq_gear <= 1'b0; acq_cnt <= '0; base <= MID; integ <= '0;
        end else begin
            kdco_start <= 1'b0;
            if (settle_n != 4'hf) settle_n <= settle_n + 4'd1;
            // a running measurement counts cycles; one that ends on an invalid theta starts again
            if (meas_on) begin
                if (meas_n == 5'(NBAND) && state == S_BAND && !ready)      meas_on <= 1'b0;
                else if (meas_n == 5'(NKDCO) && state == S_KDCO && !ready) meas_on <= 1'b0;
                else meas_n <= meas_n + 5'd1;
            end else if (ready && settle_n >= 4'(SETTLE_C) && (state == S_BAND || state == S_KDCO)) begin
                meas_on <= 1'b1; theta_0 <= theta; meas_n <= 5'd1;
            end

            if (go) begin
                CAL <= 1'b0; CALW <= 1'b0; meas_on <= 1'b0; settle_n <= '0;
                acq_gear <= 1'b0; integ <= '0;
                if (mode_preset) begin
                    state <= S_PRESET; BAND <= BAND_P; FINE <= FINE_P; base <= FINE_P;
                    ktdc_r <= KTDC_REG; kt_check <= 1'b1;
                end else begin
                    state <= S_BAND; BAND <= 5'd16; FINE <= MID;
                    ktdc_r <= KTDC_REG; kt_check <= 1'b0;
                    code <= '0; bitn <= 3'd4; have_acc <= 1'b0; have_rej <= 1'b0;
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
                    end else begin
                        // the nearest of b (last accepted) and b + 1 (last rejected)
                        logic [4:0] b;
                        logic       acc_now;
                        logic [25:0] ea, er;
                        acc_now = !err8[25];
                        b  = acc_now ? BAND : code;
                        ea = acc_now ? err8 : e_acc;
                        er = acc_now ? e_rej : -err8;
                        if ((have_rej || !acc_now) && (have_acc || acc_now) && er < ea && b != 5'd31)
                            BAND <= b + 5'd1;
                        else
                            BAND <= b;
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
                            end
                        end
                    end
                end
                S_KDCO: if (meas_done16) begin
                    meas_on <= 1'b0; settle_n <= '0;
                    if (!kphase) begin
                        dth_lo <= dth; kphase <= 1'b1; FINE <= MID + 9'd32;
                    end else begin
                        dth_hi <= dth; kdco_start <= 1'b1; state <= S_KDIV;
                    end
                end
                S_KDIV: if (kdco_done && !kdco_start) begin
                    FINE <= fine_base; base <= fine_base; state <= S_LOAD;
                    ktdc_r <= ktdc_tgt; ktdc_meas <= ktdc_tgt;
                end
                S_PRESET: if (settle_n >= 4'(SETTLE_C)) state <= S_LOAD;
                S_LOAD: if (start) begin
                    state    <= S_ACQ;
                    acq_gear <= (ACQ != 7'd0);
                    acq_cnt  <= 7'd1;
                    FINE     <= fine_q;
                    integ    <= i_next;
                    if (ACQ == 7'd0) state <= S_TRACK;
                end
                S_ACQ, S_TRACK: if (ready) begin
                    FINE <= fine_q;
                    if (state == S_ACQ) begin
                        if (shift) begin acq_gear <= 1'b0; state <= S_TRACK; end
                        else acq_cnt <= acq_cnt + 7'd1;
                    end
                    // anti-windup: hold the integrator while FINE sits at the end that phiE pushes toward
                    if (!((sat_hi && phiE > 0) || (sat_lo && phiE < 0))) integ <= i_next;
                end
                default: ;
                endcase
            end
        end
    end
endmodule

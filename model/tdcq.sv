// tdcq: behavioural quantiser of the iwagro TDC (input stage, gated ring, ring counters) and of the
// DCO edge counter, fitted by the `model` bench to the transistor TDC of the same corner. A model,
// not product RTL: it runs inside the behavioural loop (bench `model`, through d_cosim) and alone
// (scripts/lib/tdcmodel.tcl, for the in-band quantisation noise).
//
// Its inputs are held, settled values that the analog part of the model samples at REF's rise
// (never an edge timed through a bridge): the DCO phase at REF, theta_ref = NREF + FRAC (periods,
// NREF mod 64), and the DCO period TDCO.
//
// Input stage (one to two periods). DCO edges sit at integer phases. Flop 1 takes REF on the first
// edge after it (phase NREF + 1), flop 2 gives RT on the next (NREF + 2), so the ring runs for
//   W = (2 - FRAC) * TDCO,  from 1 to 2 DCO periods.
// Gated ring. Each window advances the ring's continuous phase phi (GRO steps) by the fitted mean
// code of the transistor TDC,
//   adv(W) = (W + OFFSET_PS) / STEP_PS + C2 * (W - W0_PS)^2,
// and phi is never reset between conversions: the frozen ring keeps the residue, so the code
// floor(phi[k]) - floor(phi[k-1]) carries first-order shaped quantisation error.
// Calibration windows (docs/interfaces.md, "Calibration windows"): with CAL = 1 there is no REF
// window; after REF falls the ring runs CALW ? 2 : 1 DCO periods between synchronised edges,
//   adv_cal = (k * TDCO + OFFSET_PS) / STEP_PS
// (the bow belongs to REF's position against the CKV edges, which a synchronised window does not
// have; the start and stop paths are those of a REF window).
// Ring state and counters, in the project's canonical encoding (scripts/lib/gro.tcl,
// rtl/gro_decode.sv): U = SR + floor(phi) transitions since R0; s = U mod 2N; CA = floor(U / 2N)
// mod 8 (rising edges of P[0]); CB = floor((U - SB) / 2N) + 1 mod 8 (rising edges of P[M]). TRST
// holds phi at 0: the ring in its reset state SR with CA = CB = 0.
// Edge counter (cnt6): CNT = (count of DCO edges up to RT's edge + CNT_OFS) mod 64, the count
// being the edge's phase, NREF + 2 (its arbitrary start is the phase origin).
//
// Outputs change at RT's rise (REF window and CNT) and at REF's fall (calibration window); the logic
// reads them at CKR, three DCO periods after RT.
`timescale 1ns / 1fs

module tdcq #(
    parameter int  N         = 31,          // ring stages, odd
    parameter real STEP_PS   = 2.5,         // mean GRO step
    parameter real OFFSET_PS = 0.0,         // the ring runs W + OFFSET_PS for a window W
    parameter real C2        = 0.0,         // bow of the mean code, steps per ps^2
    parameter real W0_PS     = 375.0,       // window about which the bow is taken
    parameter int  CNT_OFS   = 1            // cnt6's fixed offset (spice/cnt6.sp)
) (
    input  logic         RT,                // rises at DCO phase NREF + 2: the window has closed
    input  logic         REF,               // falls: a calibration window may start
    input  logic         TRST,              // ring held in its reset state
    input  logic         CAL,               // from the logic, changes at CKR only
    input  logic         CALW,              // calibration window of two DCO periods (else one)
    input  logic [15:0]  FRAC,              // fraction of theta_ref, UQ0.16 periods
    input  logic [5:0]   NREF,              // integer part of theta_ref, mod 64
    input  logic [19:0]  TDCO,              // DCO period, UQ10.10 ps
    output logic [N-1:0] P,
    output logic [2:0]   CA,
    output logic [2:0]   CB,
    output logic [5:0]   CNT
);
    localparam int M  = (N - 1) / 2;
    localparam int SB = (M % 2 == 1) ? M + N : M;          // 46 for N = 31
    localparam int SR = (SB > N) ? SB / 2 : (SB + 2 * N) / 2;  // 23 for N = 31

    real     phi;                           // ring transitions since reset, continuous
    real     w_ps, t_ps, adv;
    longint  U;

    // mean code of a REF window of w ps (the fit)
    function automatic real adv_ref(input real w);
        return (w + OFFSET_PS) / STEP_PS + C2 * (w - W0_PS) * (w - W0_PS);
    endfunction

    // the frozen outputs of ring state s (0..2N-1): P = R0 xor D, where D marks the stages that
    // differ from R0: stages 1..s for s < N; stage 0 and stages s-N+1..N-1 for s >= N
    localparam logic [N-1:0] R0 = r0_state();
    function automatic logic [N-1:0] r0_state();
        logic [N-1:0] r;
        for (int i = 0; i < N; i++) r[i] = (i == 0) ? 1'b1 : i[0];
        return r;
    endfunction
    function automatic logic [N-1:0] pattern(input int s);
        logic [N:0] d;
        if (s < N) d = ((N+1)'(1) << (s + 1)) - (N+1)'(2);
        else       d = ~(((N+1)'(1) << (s - N + 1)) - (N+1)'(1)) | (N+1)'(1);
        return R0 ^ d[N-1:0];
    endfunction

    function automatic void show();
        longint cb;
        P  = pattern(int'(U % (2 * N)));
        CA = 3'(U / (2 * N));
        cb = (U >= SB) ? (U - SB) / (2 * N) + 1 : 0;
        CB = 3'(cb);
    endfunction

    initial begin
        phi = 0.0; U = SR; CNT = '0;
        show();
    end

    always @(posedge TRST) begin
        phi = 0.0; U = SR;
        show();
    end

    // the REF window closes at RT
    always @(posedge RT) begin
        t_ps = real'(TDCO) / 1024.0;
        w_ps = (2.0 - real'(FRAC) / 65536.0) * t_ps;
        CNT  = 6'((int'(NREF) + 2 + CNT_OFS) % 64);
        if (!TRST && !CAL) begin
            adv = adv_ref(w_ps);
            phi = phi + adv;
            U   = SR + longint'($floor(phi));
            show();
        end
`ifdef TDCQ_TRACE
        // one line a conversion: time, theta_ref (NREF, FRAC), period, window, advance, U
        $display("tdcq_trace %.4f %0d %.6f %.4f %.4f %.5f %0d %0d", $realtime, NREF,
                 real'(FRAC) / 65536.0, t_ps, w_ps, (TRST || CAL) ? 0.0 : adv, U, CAL);
`endif
    end

    // a calibration window runs after REF falls
    always @(negedge REF) begin
        if (!TRST && CAL) begin
            t_ps = real'(TDCO) / 1024.0;
            adv  = ((CALW ? 2.0 : 1.0) * t_ps + OFFSET_PS) / STEP_PS;
            phi  = phi + adv;
            U    = SR + longint'($floor(phi));
            show();
        end
    end
endmodule

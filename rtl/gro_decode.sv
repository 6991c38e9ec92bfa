// gro_decode: the GRO code g = U mod 16N from the frozen ring phases P and the two ring counts.
//
// Canonical encoding (the common brief, "The GRO code"): N stages, each inverting; transition k
// (k = 1, 2, ...) toggles stage (k mod N). R0 (s = 0) is the state just after P[0] has risen:
// P[0] = 1 and, for i >= 1, P[i] = 1 for odd i, 0 for even i. CA counts rising edges of P[0]
// (at s = 0), CB rising edges of P[M], M = (N-1)/2, at s_B = (M odd ? M + N : M).
//
// Ring state s in 0..2N-1 from P: let D = P xor R0 (the stages that differ from R0).
//   s < N : stages 1..s have toggled once, D[0] = 0          -> s = ones(D[N-1:1])
//   s >= N: stage 0 and stages s-N+1..N-1 differ from R0      -> s = N + (N-1) - ones(D[N-1:1])
// A population count, not a priority encoder, so a bubble in the thermometer costs one step,
// never a ring cycle.
// The count above is folded at stage 0 (D[0] picks ones or 2N-1-ones). In a frozen multi-path
// front P[0] may cross VDD/2 out of order with its neighbours, and that fold then misreads by two
// to three steps (docs/notes/tdc-decode-fold.md). So when the stage-0 reading s0 lies within
// (M-1)/2 states of P[0]'s own transitions (s = 0 or N, circularly), the state is read instead by
// the count folded at stage M: with R_M the state just after transition M (R0 with stages 1..M
// toggled) and E = P xor R_M, s = ((E[M] ? 2N-1-ones(E without M) : ones(E without M)) + M)
// mod 2N, whose own fold points (s = M and M + N) are then at least M - (M-1)/2 states away. Both
// folds give every ring state exactly; this is the TDC bench's decode (gro::popstate).
//
// Ring count: U = 2N*CA + s (from CA), or U = 2N*CB + ((s - s_B) mod 2N) + s_B - 2N (from CB).
// CA is used when the circular distance of s from 0 is at least its distance from s_B, else CB:
// the counter whose stage froze mid-transition is never read (design review R7).
//
// Checks for pd's TDC-fault test (design review R15, R16):
//   cdiff  the counters' difference in ring cycles, (U_A - U_B) / 2N mod 8 = (CA - CB + [s >= s_B])
//          mod 8: 0 where they agree; 1 or 7 (one count either way) where one of them reads a count
//          off, as a counter whose stage froze mid-transition may near its edge (or one that lost an
//          edge anywhere); pd resolves those near an edge (R15)
//   agree  the two counters give the same U (mod 16N), cdiff = 0; pd only trusts this where the
//          state is far from both counting edges (far), since a counter whose stage froze
//          mid-transition may read either count there
//   far    s lies at least FAR states from both counting edges (0 and s_B, circularly)
//   spread the state has fronts (stages equal to their predecessor) more than SPREAD stages apart:
//          not one front with bubbles beside it, which the population count decodes to within a
//          step or two, but several fronts round the ring (a ring running in a higher mode, or a
//          bubble far from the front)
`timescale 1ns / 1fs

module gro_decode #(
    parameter int N = 31,                         // ring stages, odd
    parameter int FAR = 6,                        // states from a counting edge inside which the
                                                  // counters may differ by one (front spread, R16)
    parameter int SPREAD = 8,                     // stages over which a frozen front may spread (R16)
    localparam int W = $clog2(16 * N)             // width of g (9 for N = 31)
) (
    input  logic [N-1:0] P,                       // frozen stage outputs
    input  logic [2:0]   CA,                      // rising edges of P[0], mod 8
    input  logic [2:0]   CB,                      // rising edges of P[M], mod 8
    output logic [W-1:0] g,                       // U mod 16N
    output logic [W-1:0] s,                       // ring state 0..2N-1 (for tests)
    output logic         use_a,                   // 1: ring count read through CA
    output logic [2:0]   cdiff,                   // (U_A - U_B) / 2N mod 8
    output logic         agree,                   // CA and CB give the same U
    output logic         far,                     // s is far from both counting edges
    output logic         spread                   // fronts more than SPREAD stages apart
);
    localparam int M   = (N - 1) / 2;
    localparam int SB  = (M % 2 == 1) ? M + N : M;  // 46 for N = 31
    localparam int N2  = 2 * N;
    localparam int N16 = 16 * N;

    // R0: P[0] = 1; P[i] = i odd for i >= 1.
    function automatic logic [N-1:0] r0_state();
        logic [N-1:0] r;
        for (int i = 0; i < N; i++) r[i] = (i == 0) ? 1'b1 : i[0];
        return r;
    endfunction
    localparam logic [N-1:0] R0 = r0_state();

    // number of ones in v[N-1:1]
    function automatic logic [W-1:0] ones_above_0(input logic [N-1:0] v);
        logic [W-1:0] n;
        n = '0;
        for (int i = 1; i < N; i++) n = n + W'(v[i]);
        return n;
    endfunction

    // R_M: R0 with stages 1..M toggled (the state just after transition M)
    function automatic logic [N-1:0] rm_state();
        logic [N-1:0] r;
        r = r0_state();
        for (int i = 1; i <= M; i++) r[i] = ~r[i];
        return r;
    endfunction
    localparam logic [N-1:0] RM = rm_state();
    localparam int NEAR = (M - 1) / 2;              // 7 for N = 31

    // number of ones in v without stage M
    function automatic logic [W-1:0] ones_but_m(input logic [N-1:0] v);
        logic [W-1:0] n;
        n = '0;
        for (int i = 0; i < N; i++) if (i != M) n = n + W'(v[i]);
        return n;
    endfunction

    logic [N-1:0] d, e;
    logic [W-1:0] ones, ones_m;                   // 0..N-1
    logic [W-1:0] s0, tm, sm;                     // stage-0 fold, stage-M fold before and after + M
    logic [W:0]   d0z, d0n;                       // circular distance of s0 from 0 and from N
    assign d      = P ^ R0;
    assign ones   = ones_above_0(d);
    assign e      = P ^ RM;
    assign ones_m = ones_but_m(e);
    logic [W:0]   da, db, dsb;                    // circular distances (W+1 bits, signed room)
    logic signed [W+2:0] ua, ub, u;

    assign s0  = d[0] ? W'(N + (N - 1)) - ones : ones;
    assign tm  = e[M] ? W'(N + (N - 1)) - ones_m : ones_m;
    assign sm  = (tm + W'(M) >= W'(N2)) ? tm + W'(M) - W'(N2) : tm + W'(M);
    assign d0z = (s0 <= W'(N)) ? (W+1)'(s0) : (W+1)'(N2) - (W+1)'(s0);
    assign d0n = (s0 >= W'(N)) ? (W+1)'(s0) - (W+1)'(N) : (W+1)'(N) - (W+1)'(s0);
    assign s   = (d0z <= (W+1)'(NEAR) || d0n <= (W+1)'(NEAR)) ? sm : s0;

    always_comb begin
        // circular distance of s from 0 and from s_B on a ring of 2N states
        da  = (s <= W'(N)) ? (W+1)'(s) : (W+1)'(N2) - (W+1)'(s);
        dsb = (s >= W'(SB)) ? (W+1)'(s) - (W+1)'(SB) : (W+1)'(SB) - (W+1)'(s);
        db  = (dsb <= (W+1)'(N)) ? dsb : (W+1)'(N2) - dsb;
        use_a = (da >= db);

        ua = $signed((W+3)'(N2) * (W+3)'(CA)) + $signed((W+3)'(s));
        // ((s - s_B) mod 2N) + s_B - 2N
        ub = $signed((W+3)'(N2) * (W+3)'(CB))
           + ((s >= W'(SB)) ? $signed((W+3)'(s)) - (W+3)'(SB) : $signed((W+3)'(s)) + (W+3)'(N2 - SB))
           + (W+3)'(SB) - (W+3)'(N2);
        u = use_a ? ua : ub;
        g = (u < 0) ? W'(u + (W+3)'(N16)) : W'(u);

        // U_A - U_B = 2N (CA - CB) + (s >= s_B ? 2N : 0): the counts' difference in ring cycles
        cdiff = CA - CB + {2'b00, (s >= W'(SB))};
        agree = (cdiff == 3'd0);
        far   = (da >= (W+1)'(FAR)) && (db >= (W+1)'(FAR));
    end

    // fronts: stage i is a front where it equals stage i-1 (an inverting ring alternates
    // elsewhere); a valid state of an odd ring has exactly one. spread: two fronts lie more than
    // SPREAD stages apart round the ring. Built from P alone (docs/notes/logic-synth-bubble-check.md).
    // The pairs (i, j > i) more than SPREAD stages apart both ways round are a constant mask a stage,
    // FARM[i]: the same AND-OR of front pairs as a loop over every pair, written as N vector terms
    // so that a simulator does not step through N^2 single bits at every conversion
    // (docs/notes/logic-bench-cost.md).
    function automatic logic [N*N-1:0] far_masks();
        logic [N*N-1:0] m;
        m = '0;
        for (int i = 0; i < N; i++)
            for (int j = 0; j < N; j++)
                if ((j - i > SPREAD) && (N - (j - i) > SPREAD)) m[i * N + j] = 1'b1;
        return m;
    endfunction
    localparam logic [N*N-1:0] FARM = far_masks();

    logic [N-1:0] fr;
    assign fr = ~(P ^ {P[N-2:0], P[N-1]});        // fr[i] = (P[i] == P[i-1 mod N])
    logic [N-1:0] pair;                           // pair[i]: front i and a front far from it
    for (genvar i = 0; i < N; i++) begin : g_spread
        assign pair[i] = fr[i] & (|(fr & FARM[i * N +: N]));
    end
    assign spread = |pair;
endmodule

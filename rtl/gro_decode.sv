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
//
// Ring count: U = 2N*CA + s (from CA), or U = 2N*CB + ((s - s_B) mod 2N) + s_B - 2N (from CB).
// CA is used when the circular distance of s from 0 is at least its distance from s_B, else CB:
// the counter whose stage froze mid-transition is never read (design review R7).
`timescale 1ns / 1fs

module gro_decode #(
    parameter int N = 31,                         // ring stages, odd
    localparam int W = $clog2(16 * N)             // width of g (9 for N = 31)
) (
    input  logic [N-1:0] P,                       // frozen stage outputs
    input  logic [2:0]   CA,                      // rising edges of P[0], mod 8
    input  logic [2:0]   CB,                      // rising edges of P[M], mod 8
    output logic [W-1:0] g,                       // U mod 16N
    output logic [W-1:0] s,                       // ring state 0..2N-1 (for tests)
    output logic         use_a                    // 1: ring count read through CA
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

    logic [N-1:0] d;
    logic [W-1:0] ones;                           // 0..N-1
    assign d    = P ^ R0;
    assign ones = ones_above_0(d);
    logic [W:0]   da, db, dsb;                    // circular distances (W+1 bits, signed room)
    logic signed [W+2:0] ua, ub, u;

    assign s = d[0] ? W'(N + (N - 1)) - ones : ones;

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
    end
endmodule

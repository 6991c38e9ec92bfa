// pd: the phase detector of the loop, clocked by CKR.
//
//   phiE[k] = R_R[k] - R_V[k] + eps[k] - 1/2          (DCO periods; > 0: the DCO lags)
//   eps[k]  = dG[k] / K_TDC - 1,  dG[k] = (g[k] - g[k-1]) mod 16N
//   R_V[k]  = R_V[k-1] + ((CNT[k] - OFS) - (CNT[k-1] - OFS)) mod 64     (CNT less its offset, unwrapped)
//   R_R[k]  = R_R[k-1] + FCW, or, on load_rr, R_V[k] - floor(eps[k])
//
// Timing: at CKR edge k the input register takes P, CA, CB and CNT (frozen since RT); phiE[k] is
// combinational from it, and the state (g, CNT, R_R, R_V) and lockproc's FINE move at edge k+1:
// one CKR cycle of update latency, as the loop gains assume (architecture, "One reference cycle").
//
// Fixed point (SQm.f: signed, m integer and f fraction bits; UQ unsigned):
//   KTDC   UQ8.6   K_TDC in GRO steps per DCO period (16 <= K_TDC < 256)
//   kinv   UQ0.22  1/K_TDC = floor(2^28 / KTDC), by a serial divider after reset or a KTDC change
//   eps    SQ5.10  DCO periods (LSB 1/1024 period, about 0.24 ps at 4 GHz)
//   phiE   SQ5.10  DCO periods, saturated to [-32, 32)
//   R_R, R_V       16-bit integers, modulo 2^16 (only their difference is used)
`timescale 1ns / 1fs

module pd #(
    parameter int N        = 31,
    parameter int DIV_STEP = 4,                   // divider quotient bits a CKR cycle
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
    input  logic [5:0]         CNT_OFS,           // counter offset (edges)
    input  logic [4:0]         FCW,
    input  logic               load_rr,           // from lockproc: load R_R this cycle
    output logic               ready,             // phiE is valid this cycle
    output logic signed [15:0] phiE,              // SQ5.10
    output logic signed [15:0] eps,               // SQ5.10
    output logic [W-1:0]       dG,
    output logic [15:0]        R_R,               // this cycle's value (after load or + FCW)
    output logic [15:0]        R_V                // this cycle's value
);
    localparam int N16 = 16 * N;

    // ---- input register: everything is frozen between RT and the next REF -------------------
    logic [N-1:0] p_q;
    logic [2:0]   ca_q, cb_q;
    logic [5:0]   cnt_q;
    logic         in_valid;                       // the input register holds a conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_q <= '0; ca_q <= '0; cb_q <= '0; cnt_q <= '0; in_valid <= 1'b0;
        end else begin
            p_q <= P; ca_q <= CA; cb_q <= CB; cnt_q <= CNT; in_valid <= 1'b1;
        end
    end

    logic [W-1:0] g, s_unused;
    logic         use_a_unused;
    gro_decode #(.N(N)) u_dec (.P(p_q), .CA(ca_q), .CB(cb_q), .g(g), .s(s_unused), .use_a(use_a_unused));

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

    // ---- this cycle's conversion ---------------------------------------------------------------
    logic [W-1:0] g_prev;
    logic [5:0]   cntc_prev;
    logic         have_prev;                      // g_prev and cntc_prev hold a conversion
    logic [15:0]  rr, rv;                         // last cycle's R_R and R_V
    logic [5:0]   cntc, dcnt;
    logic signed [W+1:0] dgs;
    logic [W+19:0] prod;                          // dG * kinv, UQ.22
    logic signed [15:0] x;                        // eps - 1/2
    assign prod = dG * kinv;
    logic signed [27:0] ph;                       // phiE before saturation

    always_comb begin
        dgs  = $signed({2'b00, g}) - $signed({2'b00, g_prev});
        dG   = (dgs < 0) ? W'(dgs + N16) : W'(dgs);
        // dG * kinv is UQ.22: round to 10 fraction bits, then less 1 period
        eps  = $signed(18'((prod + (W+20)'(2048)) >> 12)) - 18'sd1024;

        cntc = cnt_q - CNT_OFS;                   // CNT less its offset, mod 64
        dcnt = cntc - cntc_prev;                  // DCO edges in the last cycle, mod 64 (<= 24)
        R_V  = rv + {10'd0, dcnt};

        x = eps - 16'sd512;
        // Issue 4, case 1: the load cancels only the whole periods (R_R - R_V = -floor(eps), the
        // nearest integer to -(eps - 1/2)), so phiE starts in [-1/2, 1/2) and the loop itself moves
        // eps to 1/2. Loading R_R for phiE = 0 exactly would hold eps wherever it started and
        // cancel the half-period lock point of R9.
        R_R = load_rr ? (R_V - 16'($signed(eps) >>> PF)) : (rr + {11'd0, FCW});

        ph   = ($signed(16'(R_R - R_V)) * 28'sd1024) + x;
        phiE = (ph > 28'sd32767) ? 16'sh7fff : (ph < -28'sd32768) ? 16'sh8000 : 16'(ph);

        ready = in_valid && have_prev && kinv_ok;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g_prev <= '0; cntc_prev <= '0; have_prev <= 1'b0; rr <= '0; rv <= '0;
        end else if (in_valid) begin
            g_prev    <= g;
            cntc_prev <= cntc;
            have_prev <= 1'b1;
            rv        <= have_prev ? R_V : {10'd0, cntc};
            rr        <= have_prev ? R_R : {10'd0, cntc};
        end
    end
endmodule

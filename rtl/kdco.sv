// kdco: DCO gain normalisation, clocked by CKR (architecture, "Lock sequence", step 3).
//
// lockproc measures the DCO's phase advance over NKDCO reference cycles at FINE = mid - 32 and at
// mid + 32 (dth_lo, dth_hi; LSB 1/1024 DCO period). From them:
//   D         = dth_hi - dth_lo                      the advance that 64 fine codes make in NKDCO
//                                                    cycles, LSB 1/1024 period
//   K_DCO     = fref D / (64 NKDCO 1024)             Hz a fine code; read back as KDCO = D, which
//                                                    for NKDCO = 16 is K_DCO / fref in UQ0.20
//   KNORM     = fref / K_DCO = 64 NKDCO 1024 / D     fine codes per unit of frequency ratio,
//                                                    UQ10.4: KNORM_q = 2^24 / D (NKDCO = 16)
//   fine_base = 256 + (2 NKDCO FCW - (dth_lo + dth_hi)/1024) KNORM / (2 NKDCO)
//                                                    the code nearest the target, from the
//                                                    frequency at mid fine (the mean of the two)
//   K_TDC     = K_cal f_mid / (FCW fref), f_mid / fref = (dth_lo + dth_hi) / (2 NKDCO 1024)
//                                                    lockproc calibrates K_TDC at mid fine of the
//                                                    chosen band, up to half a band step (1.5 %)
//                                                    from the target; K_TDC is a number of GRO
//                                                    steps in one DCO period, so it scales with
//                                                    the period: this is K_TDC at the target,
//                                                    where the loop locks. 1/FCW is a table of
//                                                    round(2^16 / FCW) for FCW 12..18.
// The division is a restoring divider, DIV_STEP quotient bits a cycle (4 cycles for 14 bits); the
// product one more cycle. A D of 1024 or less (K_DCO at or below fref / 2^20 a code, or a DCO that
// does not follow FINE) gives KNORM_q 16383, the largest, and sets err.
// The loop uses KNORM = the measured one in the full lock sequence, the register's in preset mode.
`timescale 1ns / 1fs

module kdco #(
    parameter int DIV_STEP = 4,
    parameter int NKDCO    = 16                   // cycles of each measurement (16: the formulas above)
) (
    input  logic               clk,               // CKR
    input  logic               rst_n,
    input  logic               start,             // pulse: dth_lo and dth_hi are valid
    input  logic signed [25:0] dth_lo,
    input  logic signed [25:0] dth_hi,
    input  logic [4:0]         FCW,
    input  logic               mode_preset,
    input  logic [13:0]        KNORM_REG,         // UQ10.4, the preset (and reset) value
    input  logic [13:0]        ktdc_cal,          // UQ8.6, K_TDC as calibrated at mid fine
    output logic [13:0]        KNORM,             // UQ10.4, the one the loop uses
    output logic [13:0]        knorm_meas,        // UQ10.4, the last measured
    output logic [15:0]        KDCO,              // D, saturated to 16 bits (read-back)
    output logic [8:0]         fine_base,
    output logic [13:0]        ktdc_tgt,          // UQ8.6, K_TDC at the target frequency
    output logic               done,              // knorm_meas and fine_base are valid
    output logic               err                // the last measurement gave D <= 1024
);
    localparam int QB = 14;                       // quotient bits

    logic signed [26:0] d_full;
    logic [16:0]        d_div;                    // divisor, 1025 .. 2^17 - 1
    logic               d_small;
    assign d_full  = 27'(dth_hi) - 27'(dth_lo);
    assign d_small = (d_full <= 27'sd1024);
    assign d_div   = d_small ? 17'd1025 : (d_full > 27'sd131071) ? 17'h1ffff : d_full[16:0];

    logic [16:0] d_l;                             // the divisor held through the division
    logic [17:0] rem;
    logic [QB-1:0] q;
    logic [4:0]  nbits;
    logic        busy, mul;
    logic [17:0] rem_n;
    logic [QB-1:0] q_n;
    logic [4:0]  nbits_n;

    // DIV_STEP restoring steps on 2^24 / d: the dividend's bits below 2^QB are zero
    function automatic logic [36:0] div_steps(input logic [17:0] r_in, input logic [QB-1:0] q_in,
                                              input logic [4:0] n_in, input logic [16:0] d);
        logic [17:0] r; logic [QB-1:0] qq; logic [4:0] n; logic [17:0] r2;
        r = r_in; qq = q_in; n = n_in;
        for (int i = 0; i < DIV_STEP; i++) begin
            if (n != 0) begin
                r2 = r << 1;                      // r < d < 2^17
                if (r2 >= {1'b0, d}) begin r = r2 - {1'b0, d}; qq = (qq << 1) | QB'(1); end
                else                 begin r = r2;             qq = qq << 1;          end
                n = n - 5'd1;
            end
        end
        return {r, qq, n};
    endfunction
    assign {rem_n, q_n, nbits_n} = div_steps(rem, q, nbits, d_l);

    // the frequency preset: X = 2 NKDCO FCW 1024 - (dth_lo + dth_hi), codes = X KNORM_q / 2^19
    logic signed [26:0] x;
    logic signed [42:0] prod;
    logic signed [42:0] codes;
    assign x     = $signed(27'(FCW) << ($clog2(NKDCO) + 11)) - (27'(dth_lo) + 27'(dth_hi));
    assign prod  = 43'(x) * $signed({29'd0, knorm_meas});
    assign codes = (prod + (43'sd1 <<< ($clog2(NKDCO) + 14))) >>> ($clog2(NKDCO) + 15);

    // K_TDC at the target: rho = f_mid / (FCW fref) in UQ1.16 = (dth_lo + dth_hi) round(2^16/FCW) >> 15
    logic [12:0] recip;
    always_comb
        case (FCW)
        5'd12: recip = 13'd5461;
        5'd13: recip = 13'd5041;
        5'd14: recip = 13'd4681;
        5'd15: recip = 13'd4369;
        5'd17: recip = 13'd3855;
        5'd18: recip = 13'd3641;
        default: recip = 13'd4096;                // 16 (the registers allow 12..18 only)
        endcase
    logic [26:0] ssum;
    logic [39:0] rho_full;
    logic [17:0] rho;                             // UQ2.16
    logic [31:0] kt_full;
    assign ssum     = 27'(dth_lo) + 27'(dth_hi);
    assign rho_full = ssum * recip;
    assign rho      = (rho_full >> ($clog2(NKDCO) + 11)) > 40'h3ffff ? 18'h3ffff
                    : 18'(rho_full >> ($clog2(NKDCO) + 11));
    assign kt_full  = ktdc_cal * rho;             // UQ8.22

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d_l <= 17'd1025; rem <= '0; q <= '0; nbits <= '0; busy <= 1'b0; mul <= 1'b0;
            knorm_meas <= 14'd4600; KDCO <= '0; fine_base <= 9'd256; done <= 1'b0; err <= 1'b0;
            ktdc_tgt <= 14'd6400;
        end else if (start) begin
            d_l   <= d_div;
            rem   <= 18'd1024;                    // 2^24 >> QB: below any divisor
            q     <= '0;
            nbits <= 5'(QB);
            busy  <= 1'b1;
            mul   <= 1'b0;
            done  <= 1'b0;
            err   <= d_small;
            KDCO  <= (d_full < 0) ? 16'd0 : (d_full > 27'sd65535) ? 16'hffff : d_full[15:0];
        end else if (busy) begin
            rem <= rem_n; q <= q_n; nbits <= nbits_n;
            if (nbits_n == 0) begin
                busy <= 1'b0; mul <= 1'b1;
                knorm_meas <= err ? 14'h3fff : q_n;
            end
        end else if (mul) begin
            mul  <= 1'b0;
            done <= 1'b1;
            fine_base <= (codes + 43'sd256 < 0) ? 9'd0 : (codes + 43'sd256 > 43'sd511) ? 9'd511
                       : 9'(codes + 43'sd256);
            ktdc_tgt  <= ((kt_full + 32'h8000) >> 16) > 32'h3fff ? 14'h3fff
                       : ((kt_full + 32'h8000) >> 16) < 32'd1024 ? 14'd1024 : 14'((kt_full + 32'h8000) >> 16);
        end
    end

    assign KNORM = mode_preset ? KNORM_REG : knorm_meas;
endmodule

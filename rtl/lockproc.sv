// lockproc: the lock process, clocked by CKR. For now: preset codes, then the tracking gear.
//
//   FINE[k+1] = FINE0 + alpha * phiE[k] + I[k],   I[k] = I[k-1] + rho * phiE[k]
//   alpha = alpha_n * KNORM,  rho = rho_n * KNORM,  KNORM = fref / K_DCO (fine codes per unit of
//   frequency ratio: a FINE step of 1 moves the DCO by 1/KNORM periods a reference cycle)
//   alpha_n = 0.082, rho_n = alpha_n^2 / 4 = 1.68e-3 (damping 1). The architecture's 0.097 and
//   2.35e-3 give 4.8 MHz only in the continuous formula; with the DCO's integration delay and this
//   logic's one-cycle update latency the discrete loop has two cycles of delay and those gains give
//   about 5.9 MHz (6.8 MHz with the normalisation 15 % high, over the 6.5 MHz limit). These gains
//   put the discrete loop at 4.7 to 4.8 MHz, 4.0 to 5.6 MHz over a +-15 % normalisation spread
//   (design review R2; docs/notes/logic-loop-bandwidth-latency.md).
//
// Sequence: reset puts the DCO at mid band and mid fine (BAND 16, FINE 128) for the KICK; the first
// CKR edge after reset loads the preset codes BAND0 and FINE0; after SETTLE cycles, once pd has a
// valid phiE, R_R is loaded (load_rr: pd cancels the whole periods only, issue 4 case 1) and the
// integrator is cleared (R10); the acquisition gear (alpha x 4, rho x 16: a loop about four times
// wider, architecture "Lock sequence" step 5) runs for ACQ cycles, then one shift to the tracking
// gear. At the shift the integrator takes up the proportional term's change (3 alpha phiE), so
// FINE does not jump. The band search comes later and replaces the preset step.
//
// Fixed point: KNORM UQ10.4; alpha_n UQ0.16; rho_n UQ0.24; alpha UQ10.12; rho UQ2.20; phiE SQ5.10;
// the integrator and the sum are in FINE codes with 20 fraction bits (SQ11.20). FINE saturates at
// 0 and 255 and the integrator holds while FINE is saturated in the direction phiE pushes it.
`timescale 1ns / 1fs

module lockproc #(
    parameter logic [15:0] ALPHA_N = 16'd5374,    // 0.082001 in UQ0.16
    parameter logic [15:0] RHO_N   = 16'd28203    // 1.6810e-3 in UQ0.24
) (
    input  logic               clk,               // CKR
    input  logic               rst_n,             // asserted at once, released on clk (synchroniser)
    input  logic               ready,             // phiE valid this cycle
    input  logic signed [15:0] phiE,              // SQ5.10
    input  logic [4:0]         BAND0,
    input  logic [7:0]         FINE0,
    input  logic [13:0]        KNORM,             // UQ10.4
    input  logic [4:0]         SETTLE,            // cycles at the preset codes before tracking
    input  logic [5:0]         ACQ,               // cycles in the acquisition gear (0: none)
    output logic [4:0]         BAND,
    output logic [7:0]         FINE,
    output logic               load_rr,
    output logic               tracking,
    output logic               acq_gear,          // the acquisition gear is on
    output logic signed [31:0] integ              // SQ11.20
);
    localparam int FF = 20;                       // fraction bits of the FINE accumulator

    // gains from the normalisation register: alpha UQ10.12 (>> 8 of UQ10.20), rho UQ2.20 (>> 8 of UQ10.28)
    logic [29:0] alpha_full, rho_full;
    logic [21:0] alpha;
    logic [21:0] rho;
    assign alpha_full = ALPHA_N * KNORM;
    assign rho_full   = RHO_N * KNORM;
    assign alpha      = 22'(alpha_full >> 8);
    assign rho        = 22'(rho_full >> 8);       // rho_n * KNORM < 2.41: fits UQ2.20

    logic [4:0] settle_cnt;
    logic [5:0] acq_cnt;
    logic       start;                            // first tracking cycle: load R_R, clear I
    logic       wide;                             // this cycle uses the acquisition gains
    logic       shift;                            // this cycle shifts to the tracking gear
    always_comb begin
        start   = !tracking && ready && (settle_cnt >= SETTLE);
        load_rr = start;
        wide    = start ? (ACQ != 6'd0) : acq_gear;
        shift   = tracking && acq_gear && ready && (acq_cnt >= ACQ);
    end

    // this cycle's filter
    localparam logic signed [39:0] IMAX = 40'sd512 <<< FF;   // integrator held within +-512 codes
    logic signed [39:0] p_term, i_inc;            // SQ.22 and SQ.30 products
    logic signed [39:0] i_base, i_sum, acc, fine_r;
    logic signed [31:0] i_next;
    logic               sat_hi, sat_lo;
    always_comb begin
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
        acc    = ($signed({32'd0, FINE0}) <<< FF) + (p_term >>> 2) + 40'(i_next);
        fine_r = (acc + (40'sd1 <<< (FF - 1))) >>> FF;   // nearest code
        sat_hi = fine_r > 40'sd255;
        sat_lo = fine_r < 40'sd0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            BAND <= 5'd16; FINE <= 8'd128; tracking <= 1'b0; settle_cnt <= '0; integ <= '0;
            acq_gear <= 1'b0; acq_cnt <= '0;
        end else if (!tracking) begin
            BAND <= BAND0;
            FINE <= FINE0;
            if (settle_cnt != 5'd31) settle_cnt <= settle_cnt + 5'd1;
            if (start) begin
                tracking <= 1'b1;
                acq_gear <= (ACQ != 6'd0);
                acq_cnt  <= 6'd1;
                FINE     <= sat_hi ? 8'd255 : sat_lo ? 8'd0 : fine_r[7:0];
                integ    <= i_next;
            end
        end else if (ready) begin
            FINE <= sat_hi ? 8'd255 : sat_lo ? 8'd0 : fine_r[7:0];
            if (acq_gear) begin
                if (shift) acq_gear <= 1'b0;
                else       acq_cnt  <= acq_cnt + 6'd1;
            end
            // anti-windup: hold the integrator while FINE sits at the end that phiE pushes toward
            if (!((sat_hi && phiE > 0) || (sat_lo && phiE < 0))) integ <= i_next;
        end
    end
endmodule

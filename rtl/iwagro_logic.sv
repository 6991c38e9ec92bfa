// iwagro_logic: the PLL's logic, top level. Two clocks: CKR (the retimed reference, about 250 MHz,
// rising k DCO periods after the TDC has frozen) runs the loop; REF runs the start-up KICK (and,
// later, the watchdog, which must work when the DCO and so CKR have stopped; design review R6).
//
// For now the register values come in as ports (the register block comes later and drives them):
//   BAND0 [4:0]   preset band code            FINE0 [7:0]  preset fine code
//   FCW   [4:0]   frequency control word      CNT_OFS [5:0] counter offset in DCO edges
//   KTDC  [13:0]  K_TDC, UQ8.6 GRO steps per DCO period (16 to 255.98)
//   KNORM [13:0]  fref / K_DCO, UQ10.4 fine codes per unit of frequency ratio (the gain normalisation)
//   SETTLE [4:0]  CKR cycles at the preset codes before tracking; tracking also waits for pd, so it
//                 starts on the conversion read at the 8th CKR edge after reset at the earliest
//                 (2 edges of reset synchroniser, 1 to take K_TDC, 5 for the 1/K_TDC division)
//   ACQ [5:0]     CKR cycles in the acquisition gear (alpha x 4, rho x 16) before the tracking gear
// CAL is 0 (no K_TDC calibration yet); LOCK and LOL are 0 until lockdet comes.
`timescale 1ns / 1fs

module iwagro_logic #(
    parameter int N = 31
) (
    input  logic         CKR,
    input  logic         REF,
    input  logic         RSTN,                    // asynchronous, active low
    input  logic [5:0]   CNT,
    input  logic [N-1:0] P,
    input  logic [2:0]   CA,
    input  logic [2:0]   CB,
    input  logic [4:0]   BAND0,
    input  logic [7:0]   FINE0,
    input  logic [4:0]   FCW,
    input  logic [5:0]   CNT_OFS,
    input  logic [13:0]  KTDC,
    input  logic [13:0]  KNORM,
    input  logic [4:0]   SETTLE,
    input  logic [5:0]   ACQ,
    output logic [4:0]   BAND,
    output logic [7:0]   FINE,
    output logic         CAL,
    output logic         KICK,
    output logic         LOCK,
    output logic         LOL
);
    localparam int W = $clog2(16 * N);

    // ---- reset synchronisers: asserted at once, released on the domain's second edge --------
    logic [1:0] rs_ckr, rs_ref;
    always_ff @(posedge CKR or negedge RSTN)
        if (!RSTN) rs_ckr <= 2'b00; else rs_ckr <= {rs_ckr[0], 1'b1};
    always_ff @(posedge REF or negedge RSTN)
        if (!RSTN) rs_ref <= 2'b00; else rs_ref <= {rs_ref[0], 1'b1};
    wire rst_ckr_n = rs_ckr[1];
    wire rst_ref_n = rs_ref[1];

    // ---- KICK (REF domain): high through reset and 4 REF cycles after it (design review R6) ---
    logic [1:0] kick_cnt;
    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            KICK <= 1'b1; kick_cnt <= '0;
        end else if (KICK) begin
            kick_cnt <= kick_cnt + 2'd1;
            if (kick_cnt == 2'd3) KICK <= 1'b0;
        end
    end

    // ---- loop (CKR domain) ---------------------------------------------------------------------
    logic               ready, load_rr, tracking, acq_gear;
    logic signed [15:0] phiE, eps;
    logic [W-1:0]       dG;
    logic [15:0]        R_R, R_V;
    logic signed [31:0] integ;

    pd #(.N(N)) u_pd (
        .clk(CKR), .rst_n(rst_ckr_n), .P(P), .CA(CA), .CB(CB), .CNT(CNT),
        .KTDC(KTDC), .CNT_OFS(CNT_OFS), .FCW(FCW), .load_rr(load_rr),
        .ready(ready), .phiE(phiE), .eps(eps), .dG(dG), .R_R(R_R), .R_V(R_V));

    lockproc u_lp (
        .clk(CKR), .rst_n(rst_ckr_n), .ready(ready), .phiE(phiE),
        .BAND0(BAND0), .FINE0(FINE0), .KNORM(KNORM), .SETTLE(SETTLE), .ACQ(ACQ),
        .BAND(BAND), .FINE(FINE), .load_rr(load_rr), .tracking(tracking), .acq_gear(acq_gear), .integ(integ));

    assign CAL  = 1'b0;
    assign LOCK = 1'b0;
    assign LOL  = 1'b0;
endmodule

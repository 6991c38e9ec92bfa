// iwagro_logic: the PLL's logic, top level (architecture, "Lock sequence" and "Registers";
// docs/interfaces.md, section Logic).
//
// Clock domains:
//   CKR   the retimed reference, about 250 MHz, rising k DCO periods after the TDC has frozen: pd,
//         lockproc, kdco, lockdet, seq's go, the CKR ends of regs' handshakes, wdog's CKR divider.
//   REF   the reference: regs (the APB-style port), KICK and TRST (seq), the CKR watchdog (wdog).
//   DIVO  the DCO edge counter's top bit (CKV / 64): the timer that clears LOCK when REF stops.
// Each domain's reset is RSTN asserted at once and released by two flops of its own clock.
// Every crossing is a synchroniser or a handshake: config and status through regs' toggle
// handshakes, TRST through seq's REF synchroniser and pd's toggle, the watchdog levels through
// two flops each.
//
// Pins:
//   LOCK = lockdet's lock, masked at once by ref_loss (REF stopped) and ckr_alarm (CKR stopped),
//          since then the CKR flop that holds it may have no clock to clear it
//   LOL  = lockdet's lol (set by a loss of lock, cleared when LOCK sets) or lol_ref (set by the
//          CKR watchdog or a REF loss, cleared when LOCK rises again) or ref_loss itself
//   KICK, TRST from seq (REF domain); BAND, FINE, CAL, CALW from lockproc (CKR domain)
`timescale 1ns / 1fs

module iwagro_logic #(
    parameter int N = 31
) (
    input  logic         CKR,
    input  logic         REF,
    input  logic         DIVO,
    input  logic         RSTN,                    // asynchronous, active low
    input  logic [5:0]   CNT,
    input  logic [N-1:0] P,
    input  logic [2:0]   CA,
    input  logic [2:0]   CB,
    // APB-style register port, clocked by REF (regs.sv has the map)
    input  logic         PSEL,
    input  logic         PENABLE,
    input  logic         PWRITE,
    input  logic [7:0]   PADDR,
    input  logic [31:0]  PWDATA,
    output logic [31:0]  PRDATA,
    output logic         PREADY,
    output logic         PSLVERR,
    output logic [4:0]   BAND,
    output logic [8:0]   FINE,
    output logic         CAL,
    output logic         CALW,
    output logic         KICK,
    output logic         TRST,
    output logic         LOCK,
    output logic         LOL
);
    localparam int W = $clog2(16 * N);
    // Preset mode closes the loop straight in the tracking gear, whatever CFG.ACQ holds: no
    // acquisition gear and so no shift. Two cycles of it, then the bumpless shift, carried the phase
    // error that the R_R load leaves (up to half a period) into the integrator, and the loop ran off
    // by hundreds of ps (the behavioural loop at tt; docs/notes/loop-step-inside.md).
    localparam logic [6:0] ACQ_PRESET = 7'd0;
    // ... and so the load's phase error (anywhere in [-1/2, 1/2) period) is slewed out by feed-forward
    // from the load (lockproc's ALIGN), the tracking gear closed on what is left from the next
    // conversion (docs/notes/loop-preset-align.md). The full lock sequence has no slew.

    // ---- reset synchronisers: asserted at once, released on the domain's second edge --------
    logic [1:0] rs_ckr, rs_ref, rs_div;
    always_ff @(posedge CKR or negedge RSTN)
        if (!RSTN) rs_ckr <= 2'b00; else rs_ckr <= {rs_ckr[0], 1'b1};
    always_ff @(posedge REF or negedge RSTN)
        if (!RSTN) rs_ref <= 2'b00; else rs_ref <= {rs_ref[0], 1'b1};
    always_ff @(posedge DIVO or negedge RSTN)
        if (!RSTN) rs_div <= 2'b00; else rs_div <= {rs_div[0], 1'b1};
    wire rst_ckr_n = rs_ckr[1];
    wire rst_ref_n = rs_ref[1];
    wire rst_div_n = rs_div[1];

    // ---- control registers (CKR copies) ----
    logic [4:0]  fcw, band_p, settle;
    logic        mode;
    logic [8:0]  fine_p;
    logic [13:0] ktdc_reg, knorm_reg;
    logic [5:0]  cnt_ofs;
    logic [6:0]  acq;
    logic        ctrl_wr;

    // ---- loop (CKR domain) ---------------------------------------------------------------------
    logic               ready, conv_ok, cal_conv, calw_conv, load_rr, tracking, acq_gear;
    logic               trst_req, trst_ack, fault, kt_check;
    logic [2:0]         fault_kind;
    logic [7:0]         fault_cnt;
    logic signed [15:0] phiE, eps, phiE_l;
    logic               slewing, code_step;
    logic [4:0]         fcw_run;                  // the FCW of the lock process's last go (lockproc)
    logic [25:0]        theta;
    logic [W-1:0]       dG;
    logic [15:0]        R_R, R_V;
    logic [13:0]        ktdc, ktdc_meas, ktdc_cal, ktdc_tgt, knorm, knorm_meas;
    logic [3:0]         state;
    logic signed [31:0] integ;
    logic               kdco_start, kdco_done, kdco_err;
    logic signed [25:0] dth_lo, dth_hi;
    logic [8:0]         fine_base;
    logic [15:0]        kdco_d;
    logic               go, lock_ckr, lol_evt, lol_ckr;
    logic [1:0]         lol_cause;
    logic [7:0]         relock_n;
    logic               kick_req, ckr_alarm, ref_loss;

    pd #(.N(N)) u_pd (
        .clk(CKR), .rst_n(rst_ckr_n), .P(P), .CA(CA), .CB(CB), .CNT(CNT),
        .KTDC(ktdc), .kt_check(kt_check), .CNT_OFS(cnt_ofs), .FCW(fcw_run), .load_rr(load_rr),
        .code_step(code_step),
        .CAL(CAL), .CALW(CALW), .trst_ack(trst_ack), .trst_req(trst_req),
        .conv_ok(conv_ok), .cal_conv(cal_conv), .calw_conv(calw_conv), .ready(ready),
        .phiE(phiE), .eps(eps), .theta(theta), .dG(dG), .R_R(R_R), .R_V(R_V),
        .fault(fault), .fault_kind(fault_kind), .fault_cnt(fault_cnt));

    lockproc u_lp (
        .clk(CKR), .rst_n(rst_ckr_n), .go(go), .mode_preset(mode), .FCW(fcw),
        .BAND_P(band_p), .FINE_P(fine_p), .KTDC_REG(ktdc_reg), .ACQ(mode ? ACQ_PRESET : acq), .ALIGN(mode),
        .ready(ready), .conv_ok(conv_ok), .cal_conv(cal_conv), .calw_conv(calw_conv),
        .phiE(phiE), .theta(theta), .dG(dG),
        .KNORM(knorm), .fine_base(fine_base), .ktdc_tgt(ktdc_tgt), .kdco_done(kdco_done),
        .BAND(BAND), .FINE(FINE), .CAL(CAL), .CALW(CALW), .KTDC(ktdc), .kt_check(kt_check),
        .ktdc_meas(ktdc_meas), .ktdc_cal(ktdc_cal), .kdco_start(kdco_start), .dth_lo(dth_lo), .dth_hi(dth_hi),
        .load_rr(load_rr), .code_step(code_step), .fcw_run(fcw_run), .tracking(tracking), .acq_gear(acq_gear), .phiE_l(phiE_l), .slewing(slewing),
        .state(state), .integ(integ));

    kdco u_kdco (
        .clk(CKR), .rst_n(rst_ckr_n), .start(kdco_start), .dth_lo(dth_lo), .dth_hi(dth_hi),
        .FCW(fcw_run), .mode_preset(mode), .KNORM_REG(knorm_reg), .ktdc_cal(ktdc_cal), .KNORM(knorm),
        .knorm_meas(knorm_meas), .KDCO(kdco_d), .fine_base(fine_base), .ktdc_tgt(ktdc_tgt), .done(kdco_done),
        .err(kdco_err));

    lockdet u_ld (
        .clk(CKR), .rst_n(rst_ckr_n), .clear(go), .ready(ready), .phiE(phiE_l), .FINE(FINE),
        .closed(tracking), .track(state == 4'd8), .slewing(slewing), .lock(lock_ckr), .lol_evt(lol_evt),
        .lol(lol_ckr), .lol_cause(lol_cause));

    seq u_seq (
        .CKR(CKR), .REF(REF), .rst_ckr_n(rst_ckr_n), .rst_ref_n(rst_ref_n),
        .kick_req(kick_req), .trst_req(trst_req), .KICK(KICK), .TRST(TRST), .trst_ack(trst_ack),
        .settle(settle), .relock(lol_evt || ctrl_wr), .preset_wr(ctrl_wr && mode),
        .restart(ckr_alarm || ref_loss),
        .go(go), .relock_n(relock_n));

    wdog u_wd (
        .CKR(CKR), .REF(REF), .DIVO(DIVO), .rst_ckr_n(rst_ckr_n), .rst_ref_n(rst_ref_n),
        .rst_div_n(rst_div_n), .kick(KICK), .kick_req(kick_req), .ckr_alarm(ckr_alarm),
        .ref_loss(ref_loss));

    regs u_regs (
        .REF(REF), .CKR(CKR), .rst_ref_n(rst_ref_n), .rst_ckr_n(rst_ckr_n),
        .PSEL(PSEL), .PENABLE(PENABLE), .PWRITE(PWRITE), .PADDR(PADDR), .PWDATA(PWDATA),
        .PRDATA(PRDATA), .PREADY(PREADY), .PSLVERR(PSLVERR),
        .lock_pin(LOCK), .lol_pin(LOL), .ref_loss(ref_loss),
        .st_band(BAND), .st_fine(FINE), .st_ktdc(ktdc_meas), .st_knorm(knorm), .st_kdco(kdco_d),
        .st_faults(fault_cnt), .st_state(state), .st_relocks(relock_n), .st_kdco_err(kdco_err),
        .c_fcw(fcw), .c_mode(mode), .c_band_p(band_p), .c_fine_p(fine_p), .c_ktdc(ktdc_reg),
        .c_knorm(knorm_reg), .c_cnt_ofs(cnt_ofs), .c_acq(acq), .c_settle(settle),
        .c_ctrl_wr(ctrl_wr));

    // ---- LOL's REF part: set by the CKR watchdog or a REF loss, cleared when LOCK rises --------
    logic [2:0] lock_rs;
    logic [1:0] refl_rs;
    logic       lol_ref;
    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            lock_rs <= '0; refl_rs <= '0; lol_ref <= 1'b0;
        end else begin
            lock_rs <= {lock_rs[1:0], LOCK};
            refl_rs <= {refl_rs[0], ref_loss};
            if (kick_req || refl_rs[1])      lol_ref <= 1'b1;
            else if (lock_rs[1] && !lock_rs[2]) lol_ref <= 1'b0;
        end
    end

    assign LOCK = lock_ckr && !ref_loss && !ckr_alarm;
    assign LOL  = lol_ckr || lol_ref || ref_loss;
endmodule

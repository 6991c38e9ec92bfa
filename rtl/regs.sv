// regs: the register block. An APB-style port clocked by REF (PCLK = REF, no wait states:
// PREADY is always 1); values cross to and from the CKR domain by toggle handshakes.
//
// Register map (byte addresses, 32-bit words; fields not listed read 0 and ignore writes):
//
//   addr  name     access  field    bits     reset   meaning
//   0x00  CTRL     RW      FCW      [4:0]    16      frequency control word, 12..18
//                          MODE     [8]      0       0: full lock sequence; 1: preset codes
//         MODE 1 locks only from presets within about 0.15 % of the target frequency (the codes
//         of a lock at the same supply and temperature); presets 0.23 % off relock in preset mode
//         without end, so use MODE 0 when stored codes may be stale.
//         An accepted CTRL write (re)starts the lock process; before its first start, one into
//         MODE 1 starts it at once (no SETTLE). A write whose FCW is outside 12..18 is refused
//         whole: PSLVERR, CTRL keeps its last good value, STATUS.FCW_ERR sets.
//   0x04  PRESET   RW      BAND_P   [4:0]    16      preset band code (MODE 1)
//                          FINE_P   [16:8]   256     preset fine code (MODE 1)
//   0x08  KPRE     RW      KTDC     [13:0]   6400    K_TDC, UQ8.6 GRO steps a DCO period (100.0):
//                                                    band search's nominal K_TDC (MODE 0), the
//                                                    K_TDC used (MODE 1); its 1/K_TDC is worked
//                                                    out from the write on, before the start
//                          KNORM    [29:16]  4600    fref / K_DCO, UQ10.4 (287.5), used in MODE 1
//   0x0C  CFG      RW      CNT_OFS  [5:0]    1       the DCO edge counter's fixed offset, edges
//                          ACQ      [14:8]   64      cycles of the acquisition gear (MODE 0; MODE 1
//                                                    has none: the R_R load closes the loop in
//                                                    the tracking gear)
//                          SETTLE   [20:16]  16      CKR cycles of settling after reset before the
//                                                    lock process's first start (MODE 0; a CTRL
//                                                    write into MODE 1 starts it at once)
//   0x10  STATUS   R/W1C   LOCK     [0]      -       LOCK, live
//                          LOL      [1]      0       loss of lock seen (LOL pin high); sticky
//                          REF_LOSS [2]      0       REF stopped (the DIVO timer); sticky
//                          FCW_ERR  [3]      0       a CTRL write was refused; sticky
//                          TDC_FLT  [4]      0       a TDC fault was counted; sticky
//                          KDCO_ERR [5]      -       the last K_DCO measurement gave no gain, live
//                          STATE    [11:8]   -       lock-process state, live: 0 idle, 1 band
//                                                    search, 2 K_TDC, 3 K_DCO, 4 KNORM division,
//                                                    5 preset, 6 R_R load, 7 acquisition, 8 tracking
//                          FAULTS   [23:16]  0       TDC faults since reset, saturating
//                          RELOCKS  [31:24]  0       relocks since reset, saturating
//         Writing 1 to a sticky bit clears it (W1C); other bits ignore writes.
//   0x14  CODES    R       BAND     [4:0]            the band code driven
//                          FINE     [16:8]           the fine code driven
//   0x18  KREAD    R       KTDC     [13:0]           the last measured K_TDC, UQ8.6
//                          KNORM    [29:16]          the KNORM in use, UQ10.4
//   0x1C  KDCO     R       KDCO     [15:0]           K_DCO / fref, UQ0.20 (K_DCO = KDCO x 238.4 Hz)
//
// PSLVERR (in the access phase): an address outside the map or not word-aligned, a write to a
// read-only register (CODES, KREAD, KDCO), or a refused CTRL write. The read-back of CKR-domain
// values (STATE, FAULTS, RELOCKS, CODES, KREAD, KDCO) is a few REF cycles old.
//
// Crossings: REF -> CKR, the control registers through a shadow copy and a toggle (cfg_req,
// synchronised by two CKR flops; the CKR side takes the shadow and answers with cfg_ack, itself
// synchronised by two REF flops); writes made while a transfer is open go with the next one, so
// the CKR side always ends with the latest values, and an accepted CTRL write flips ctrl_tog,
// which the CKR side turns into a one-cycle ctrl_wr. No transfer starts while a write is under
// way on the port (PSEL and PWRITE high): writes made back to back (PRESET, KPRE, then CTRL)
// cross in one transfer, taken two CKR edges after the burst, rather than one after another a
// handshake apart; a burst of writes defers the transfer, reads do not. CKR -> REF, the status the same way in the
// other direction. LOCK, LOL and ref_loss are synchronised by two REF flops each.
`timescale 1ns / 1fs

module regs (
    input  logic        REF,
    input  logic        CKR,
    input  logic        rst_ref_n,
    input  logic        rst_ckr_n,
    // APB-style port (REF domain)
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [7:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,
    // levels from the pins (asynchronous)
    input  logic        lock_pin,
    input  logic        lol_pin,
    input  logic        ref_loss,
    // status from the CKR domain
    input  logic [4:0]  st_band,
    input  logic [8:0]  st_fine,
    input  logic [13:0] st_ktdc,
    input  logic [13:0] st_knorm,
    input  logic [15:0] st_kdco,
    input  logic [7:0]  st_faults,
    input  logic [3:0]  st_state,
    input  logic [7:0]  st_relocks,
    input  logic        st_kdco_err,
    // control values in the CKR domain
    output logic [4:0]  c_fcw,
    output logic        c_mode,
    output logic [4:0]  c_band_p,
    output logic [8:0]  c_fine_p,
    output logic [13:0] c_ktdc,
    output logic [13:0] c_knorm,
    output logic [5:0]  c_cnt_ofs,
    output logic [6:0]  c_acq,
    output logic [4:0]  c_settle,
    output logic        c_ctrl_wr            // one CKR cycle: an accepted CTRL write arrived
);
    localparam int CW = 5 + 1 + 5 + 9 + 14 + 14 + 6 + 7 + 5 + 1;   // 67 bits of control
    localparam int SW = 5 + 9 + 14 + 14 + 16 + 8 + 4 + 8 + 1;      // 79 bits of status
    localparam logic [CW-1:0] C_RESET = {5'd16, 1'b0, 5'd16, 9'd256, 14'd6400, 14'd4600,
                                         6'd1, 7'd64, 5'd16, 1'b0};

    // ---- REF domain: the registers ----
    logic [4:0]  fcw;     logic mode;
    logic [4:0]  band_p;  logic [8:0] fine_p;
    logic [13:0] ktdc;    logic [13:0] knorm;
    logic [5:0]  cnt_ofs; logic [6:0] acq;  logic [4:0] settle;
    logic        ctrl_tog;
    logic        lol_st, refl_st, fcw_err, tdcf_st;

    logic        acc, wr;
    logic [2:0]  idx;
    logic        addr_ok, ro, fcw_ok, err;
    assign acc     = PSEL && PENABLE;
    assign idx     = PADDR[4:2];
    assign addr_ok = (PADDR[7:5] == 3'd0) && (PADDR[1:0] == 2'd0);
    assign ro      = (idx >= 3'd5);
    assign fcw_ok  = (PWDATA[4:0] >= 5'd12) && (PWDATA[4:0] <= 5'd18);
    assign err     = !addr_ok || (PWRITE && ro) || (PWRITE && idx == 3'd0 && !fcw_ok);
    assign wr      = acc && PWRITE && !err;
    assign PSLVERR = acc && err;
    assign PREADY  = 1'b1;

    // synchronisers of the pins and of ref_loss
    logic [1:0] lock_s, lol_s, refl_s;
    // status from CKR, as last taken
    logic [SW-1:0] st_ref;
    logic [7:0]    faults_seen;

    // ---- REF -> CKR: shadow and handshake ----
    logic [CW-1:0] shadow;
    logic          cfg_req, dirty;
    logic [1:0]    cfg_ack_s;
    logic          cfg_ack;                        // CKR domain

    // ---- CKR -> REF: status hold and handshake ----
    logic [SW-1:0] st_hold;                        // CKR domain
    logic          st_req;                         // CKR domain
    logic [1:0]    st_req_s;
    logic          st_ack;                         // REF domain
    logic [1:0]    st_ack_s;                       // CKR domain

    // status fields as taken: {band, fine, ktdc, knorm, kdco, faults, state, relocks, kdco_err}
    logic [4:0]  r_band;  logic [8:0] r_fine;  logic [13:0] r_ktdc; logic [13:0] r_knorm;
    logic [15:0] r_kdco;  logic [7:0] r_faults; logic [3:0] r_state; logic [7:0] r_relocks;
    logic        r_kdco_err;
    assign {r_band, r_fine, r_ktdc, r_knorm, r_kdco, r_faults, r_state, r_relocks, r_kdco_err} = st_ref;

    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            {fcw, mode, band_p, fine_p, ktdc, knorm, cnt_ofs, acq, settle, ctrl_tog} <= C_RESET;
            lol_st <= 1'b0; refl_st <= 1'b0; fcw_err <= 1'b0; tdcf_st <= 1'b0;
            lock_s <= '0; lol_s <= '0; refl_s <= '0;
            shadow <= C_RESET; cfg_req <= 1'b0; dirty <= 1'b0; cfg_ack_s <= '0;
            st_req_s <= '0; st_ack <= 1'b0; st_ref <= '0; faults_seen <= '0;
        end else begin
            lock_s <= {lock_s[0], lock_pin};
            lol_s  <= {lol_s[0], lol_pin};
            refl_s <= {refl_s[0], ref_loss};
            cfg_ack_s <= {cfg_ack_s[0], cfg_ack};
            st_req_s  <= {st_req_s[0], st_req};

            // status from CKR: take the hold when a new one is announced
            if (st_req_s[1] != st_ack) begin
                st_ref <= st_hold;
                st_ack <= st_req_s[1];
            end
            if (r_faults != faults_seen) begin
                faults_seen <= r_faults;
                tdcf_st <= 1'b1;
            end

            // control to CKR: one transfer at a time, always the latest values; none starts while
            // a write is under way on the port, so writes made back to back cross together
            if (cfg_ack_s[1] == cfg_req && dirty && !(PSEL && PWRITE)) begin
                shadow  <= {fcw, mode, band_p, fine_p, ktdc, knorm, cnt_ofs, acq, settle, ctrl_tog};
                cfg_req <= ~cfg_req;
                dirty   <= 1'b0;
            end

            // sticky status, then W1C writes
            if (lol_s[1])  lol_st  <= 1'b1;
            if (refl_s[1]) refl_st <= 1'b1;
            if (acc && PWRITE && idx == 3'd0 && addr_ok && !fcw_ok) fcw_err <= 1'b1;
            if (wr && idx == 3'd4) begin
                if (PWDATA[1]) lol_st  <= 1'b0;
                if (PWDATA[2]) refl_st <= 1'b0;
                if (PWDATA[3]) fcw_err <= 1'b0;
                if (PWDATA[4]) tdcf_st <= 1'b0;
            end

            if (wr) begin
                case (idx)
                3'd0: begin fcw <= PWDATA[4:0]; mode <= PWDATA[8]; ctrl_tog <= ~ctrl_tog; dirty <= 1'b1; end
                3'd1: begin band_p <= PWDATA[4:0]; fine_p <= PWDATA[16:8]; dirty <= 1'b1; end
                3'd2: begin ktdc <= PWDATA[13:0]; knorm <= PWDATA[29:16]; dirty <= 1'b1; end
                3'd3: begin cnt_ofs <= PWDATA[5:0]; acq <= PWDATA[14:8]; settle <= PWDATA[20:16]; dirty <= 1'b1; end
                default: ;
                endcase
            end
        end
    end

    logic lock_now;
    assign lock_now = lock_s[1];
    always_comb begin
        PRDATA = '0;
        if (acc && !PWRITE && addr_ok) begin
            case (idx)
            3'd0: PRDATA = {23'd0, mode, 3'd0, fcw};
            3'd1: PRDATA = {15'd0, fine_p, 3'd0, band_p};
            3'd2: PRDATA = {2'd0, knorm, 2'd0, ktdc};
            3'd3: PRDATA = {11'd0, settle, 1'b0, acq, 2'd0, cnt_ofs};
            3'd4: PRDATA = {r_relocks, r_faults, 4'd0, r_state, 2'd0, r_kdco_err, tdcf_st,
                            fcw_err, refl_st, lol_st, lock_now};
            3'd5: PRDATA = {15'd0, r_fine, 3'd0, r_band};
            3'd6: PRDATA = {2'd0, r_knorm, 2'd0, r_ktdc};
            3'd7: PRDATA = {16'd0, r_kdco};
            default: ;
            endcase
        end
    end

    // ---- CKR domain ----
    logic [1:0]    cfg_req_s;
    logic          ctrl_tog_c;
    always_ff @(posedge CKR or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            {c_fcw, c_mode, c_band_p, c_fine_p, c_ktdc, c_knorm, c_cnt_ofs, c_acq, c_settle, ctrl_tog_c} <= C_RESET;
            cfg_req_s <= '0; cfg_ack <= 1'b0; c_ctrl_wr <= 1'b0;
            st_hold <= '0; st_req <= 1'b0; st_ack_s <= '0;
        end else begin
            cfg_req_s <= {cfg_req_s[0], cfg_req};
            st_ack_s  <= {st_ack_s[0], st_ack};
            c_ctrl_wr <= 1'b0;
            if (cfg_req_s[1] != cfg_ack) begin
                {c_fcw, c_mode, c_band_p, c_fine_p, c_ktdc, c_knorm, c_cnt_ofs, c_acq, c_settle, ctrl_tog_c} <= shadow;
                cfg_ack   <= cfg_req_s[1];
                c_ctrl_wr <= (shadow[0] != ctrl_tog_c);
            end
            if (st_ack_s[1] == st_req) begin
                st_hold <= {st_band, st_fine, st_ktdc, st_knorm, st_kdco, st_faults, st_state,
                            st_relocks, st_kdco_err};
                st_req  <= ~st_req;
            end
        end
    end
endmodule

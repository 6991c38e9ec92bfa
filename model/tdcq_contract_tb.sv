// tdcq_contract_tb: checks that the TDC quantiser (model/tdcq.sv) keeps the timing contracts the
// logic relies on (docs/interfaces.md: "One reference cycle", "Calibration windows", "TDC reset"),
// with a fit whose advance is known in closed form (step 2.5 ps, offset 4 ps, no bow). Run by
// tests/tdcmodel.test; prints one line a failed check and a last line
//   tdcq_contract_done <checks> <failures>
// Each cycle drives what the model's analog part gives the quantiser: the DCO phase at REF's rise
// (NREF, FRAC) and the period, RT two DCO edges after REF (the window closes), REF's fall, and the
// logic's CAL and CALW, which change at CKR only (between RT and REF's fall).
`timescale 1ns / 1fs

module tdcq_contract_tb;
    localparam real STEP = 2.5, OFS = 4.0;
    logic        rt = 0, ref_clk = 0, trst = 1, cal = 0, calw = 0;
    logic [15:0] frac = '0;
    logic [5:0]  nref = '0;
    logic [19:0] tdco = 20'(250 * 1024);
    logic [30:0] p;
    logic [2:0]  ca, cb;
    logic [5:0]  cnt;

    tdcq #(.STEP_PS(STEP), .OFFSET_PS(OFS), .C2(0.0), .W0_PS(375.0), .CNT_OFS(1)) u_q (
        .RT(rt), .REF(ref_clk), .TRST(trst), .CAL(cal), .CALW(calw), .FRAC(frac), .NREF(nref),
        .TDCO(tdco), .P(p), .CA(ca), .CB(cb), .CNT(cnt));

    int checks = 0, fails = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin fails++; $display("tdcq_contract_fail %s", what); end
    endtask

    function automatic bit near(input real x, input real y);
        return (x - y < 0.01) && (y - x < 0.01);       // FRAC is good to 1/65536 period: 0.0015 step
    endfunction

    // one reference cycle: REF rises with the DCO at phase n + f, RT two edges later, CKR (where the
    // logic may change CAL and CALW), REF falls. Returns the ring's count U after the cycle.
    real phi_before;
    task automatic cycle(input int n, input real f, input bit cal_next, input bit calw_next);
        nref = 6'(n); frac = 16'($rtoi(f * 65536.0));
        #1 ref_clk = 1;
        #0.4 rt = 1;                          // the window closes
        #0.6 cal = cal_next; calw = calw_next; // CKR: the logic's outputs change
        #1 ref_clk = 0;                       // a calibration window may run now
        #0.5 rt = 0;
        #0.5;
    endtask

    longint u0;
    real    w, a;
    initial begin
        // ---- TRST: the ring in s_r = 23, CA = CB = 0, and no window counts while it is high ----
        #1;
        check(u_q.U == 23 && ca == 0 && cb == 0, $sformatf("reset state U %0d CA %0d CB %0d", u_q.U, ca, cb));
        cycle(10, 0.5, 0, 0);
        check(u_q.U == 23, $sformatf("a REF window counted while TRST was high (U %0d)", u_q.U));
        check(cnt == 6'((10 + 2 + 1) % 64), $sformatf("CNT %0d while TRST is high, not NREF + 2 + CNT_OFS", cnt));
        // released in REF's low phase
        trst = 0;

        // ---- a REF window: (2 - FRAC) DCO periods, the advance (W + offset) / step ----
        u0 = u_q.U;
        cycle(30, 0.25, 0, 0);
        w = (2.0 - 0.25) * 250.0;
        a = (w + OFS) / STEP;
        check(u_q.U - u0 == longint'($floor(a)), $sformatf("REF window %.1f ps: U moved %0d, not %0d", w, u_q.U - u0, longint'($floor(a))));
        check(cnt == 6'(30 + 3), $sformatf("CNT %0d, not NREF + 2 + CNT_OFS = 33", cnt));
        // the residue carries over: a second window adds to floor(2a)
        cycle(62, 0.25, 0, 0);
        check(u_q.U - u0 == longint'($floor(2 * a)), $sformatf("two REF windows: U moved %0d, not %0d", u_q.U - u0, longint'($floor(2 * a))));

        // ---- calibration windows (CAL and CALW change at CKR, between RT and REF's fall) ----
        // CAL set at this cycle's CKR: its REF window runs (CAL was low at REF's rise), then a
        // one-period window after REF falls
        phi_before = u_q.phi;
        cycle(30, 0.25, 1, 0);
        check(near(u_q.phi - phi_before, a + (250.0 + OFS) / STEP),
              $sformatf("CAL set at CKR: the ring moved %.3f steps, not a REF window and a one-period window", u_q.phi - phi_before));
        // CAL high at REF's rise: no REF window; CALW set at CKR: a two-period window after REF falls
        phi_before = u_q.phi;
        cycle(14, 0.8, 1, 1);
        check(near(u_q.phi - phi_before, (500.0 + OFS) / STEP),
              $sformatf("CAL high, CALW set at CKR: the ring moved %.3f steps, not one two-period window", u_q.phi - phi_before));
        // CAL high at REF's rise and cleared at CKR: no window at all in this cycle
        phi_before = u_q.phi;
        cycle(40, 0.1, 0, 0);
        check(near(u_q.phi - phi_before, 0.0), $sformatf("CAL cleared at CKR: the ring moved %.3f steps, not none", u_q.phi - phi_before));
        check(cnt == 6'(40 + 3), $sformatf("CNT %0d in a calibration cycle, not NREF + 2 + CNT_OFS = 43", cnt));
        // CAL low at REF's rise: a REF window again
        phi_before = u_q.phi;
        cycle(8, 0.3, 0, 0);
        check(near(u_q.phi - phi_before, ((2.0 - 0.3) * 250.0 + OFS) / STEP),
              $sformatf("first cycle with CAL low at REF's rise: the ring moved %.3f steps, not one REF window", u_q.phi - phi_before));

        // ---- TRST again (a TDC fault's re-initialisation): back to s_r = 23, CA = CB = 0 ----
        #0.2 trst = 1;
        #0.1;
        check(u_q.U == 23 && ca == 0 && cb == 0, $sformatf("state after TRST U %0d CA %0d CB %0d", u_q.U, ca, cb));
        cycle(20, 0.5, 0, 0);
        check(u_q.U == 23, "a REF window counted while TRST was high");
        trst = 0;
        u0 = u_q.U;
        cycle(20, 0.5, 0, 0);
        w = 1.5 * 250.0;
        check(u_q.U - u0 == longint'($floor((w + OFS) / STEP)), $sformatf("first window after TRST: U moved %0d", u_q.U - u0));

        $display("tdcq_contract_done %0d %0d", checks, fails);
        $finish;
    end
endmodule

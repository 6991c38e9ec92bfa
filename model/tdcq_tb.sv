// tdcq_tb: runs the TDC quantiser (model/tdcq.sv) alone over a sweep of fixed intervals, for the
// in-band quantisation noise (scripts/lib/tdcmodel.tcl, design review R12). Not a self-checking
// bench: it prints the codes and the Tcl procedure judges them.
//
// The fit is given at compile time (iverilog -P tdcq_tb.STEP_PS=... and so on); the run at start:
//   +t_ps=T       DCO period, ps (250 at FCW 16)
//   +fcw=F        DCO edges a reference cycle (the counter's step)
//   +nconv=K      conversions an interval, after one warm-up conversion
//   +nw=NW +wlo=A +whi=B   intervals A..B ps, NW of them evenly spaced (NW = 1: A only)
// Each interval starts from the ring's reset state and prints one line:
//   tdcq_codes <W ps> <adv> <code 1> ... <code K>
// with code k = U[k] - U[k-1], the change of the ring's count over conversion k.
`timescale 1ns / 1fs

module tdcq_tb #(
    parameter real STEP_PS   = 2.5,
    parameter real OFFSET_PS = 0.0,
    parameter real C2        = 0.0,
    parameter real W0_PS     = 375.0
);
    logic        rt, ref_clk, trst, cal, calw;
    logic [15:0] frac;
    logic [5:0]  nref;
    logic [19:0] tdco;
    logic [30:0] p;
    logic [2:0]  ca, cb;
    logic [5:0]  cnt;

    tdcq #(.STEP_PS(STEP_PS), .OFFSET_PS(OFFSET_PS), .C2(C2), .W0_PS(W0_PS)) u_q (
        .RT(rt), .REF(ref_clk), .TRST(trst), .CAL(cal), .CALW(calw), .FRAC(frac), .NREF(nref),
        .TDCO(tdco), .P(p), .CA(ca), .CB(cb), .CNT(cnt));

    real    t_ps, wlo, whi, w, fr;
    integer fcw, nconv, nw;
    longint u_last;

    initial begin
        if (!$value$plusargs("t_ps=%f", t_ps) || !$value$plusargs("fcw=%d", fcw) ||
            !$value$plusargs("nconv=%d", nconv) || !$value$plusargs("nw=%d", nw) ||
            !$value$plusargs("wlo=%f", wlo) || !$value$plusargs("whi=%f", whi)) begin
            $display("tdcq_tb_error missing plusarg: +t_ps +fcw +nconv +nw +wlo +whi");
            $finish;
        end
        if (nw < 1 || nconv < 1 || t_ps <= 0.0) begin
            $display("tdcq_tb_error bad plusarg values");
            $finish;
        end
        rt = 0; ref_clk = 1; cal = 0; calw = 0; trst = 1; nref = 0;
        tdco = 20'($rtoi(t_ps * 1024.0 + 0.5));
        for (int i = 0; i < nw; i++) begin
            w = (nw == 1) ? wlo : wlo + (whi - wlo) * i / (nw - 1);
            fr = 2.0 - w / t_ps;
            if (fr < 0.0 || fr >= 1.0) begin
                $display("tdcq_tb_error interval %f ps is not 1 to 2 periods of %f ps", w, t_ps);
                $finish;
            end
            frac = 16'($rtoi(fr * 65536.0 + 0.5));
            // the interval the quantiser sees after FRAC's rounding
            w = (2.0 - real'(frac) / 65536.0) * (real'(tdco) / 1024.0);
            trst = 1; #1; trst = 0; #1;
            // warm-up conversion, then nconv conversions
            rt = 1; #1; rt = 0; #1;
            u_last = u_q.U;
            $write("tdcq_codes %.6f %.6f", w, u_q.adv_ref(w));
            for (int k = 0; k < nconv; k++) begin
                nref = 6'(nref + fcw);
                rt = 1; #1; rt = 0; #1;
                $write(" %0d", u_q.U - u_last);
                u_last = u_q.U;
            end
            $write("\n");
        end
        $finish;
    end
endmodule

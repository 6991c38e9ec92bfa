# tdcn.tcl: the `tdcn` sign-off bench (design review R26): the TDC of the `tdc` bench (instage, gro,
# gro_cnt through spice/tdc.sp) with nominal transistors (no mismatch drawn) at one corner (the
# sign-off's: ss), short enough that a fault can rerun it: the two TDC faults (the input stage's
# second flop bypassed, the GRO reset at every conversion) aim at its rows.
#
# The `tdc` bench's decks and arithmetic (scripts/tdc.tcl), one seed's worth, one deck at a time:
#   deck L: a reset cycle, one conversion, three conversions at each of four intervals bracketing
#     the fixed one (compressed slots of 4 to 7 CKV periods), flop 1's aperture scan (REF 16 to 2 ps
#     before its CKV edge), a free run of 2 ns with EN held high, one conversion: the line from the
#     ring's continuous phase (K from the free run, the start and stop offset from the crossing
#     times of each conversion);
#   deck C: the same reset cycle and conversion, six edge tests (REF 2 ps before, at and 2 ps after
#     its CKV edge, and 0.5 ps either side of flop 1's aperture and at it), each after the
#     conversions that place its freeze point across P0's rising transition, then 16 conversions of
#     a half-step window.
# Figures:
#   wrong_codes  conversions judged wrong as the `tdc` bench judges them (a code more than one step
#                from the line, a window that is not 1 to 2 CKV periods, a frozen state that is no
#                ring state or moved, a reset read that is not the reset state, the counters
#                disagreeing or losing a ring edge), over both decks; every conversion of deck L
#                when its codes give no line;
#   acc_err_lsb  the largest running-sum error of the 16 conversions against the line;
#   step_ps      the line's step.

set here [file dirname [file normalize [info script]]]
source [file join $here tdc.tcl]

namespace eval tdcn {
    variable nline 3            ;# conversions at each interval (two pairs for the line)
    variable nF 16              ;# conversions of the half-step window
    variable free_len 2000.0    ;# ps of the free run (about 460 crossings: K to better than 1e-4)
    variable edge_u {-2 0 2}    ;# edge tests: REF 2 ps before, at and 2 ps after its CKV edge,
    variable ap_du {-0.5 0 0.5} ;# and 0.5 ps either side of flop 1's aperture (six tests, for the
                                ;# bench's 5 CPU-minute budget; the `tdc` bench runs ten)
}

proc tdcn::main {} {
    variable nline; variable nF; variable free_len; variable edge_u; variable ap_du
    set ctx [spice::context]
    set tdc::edge_u $edge_u
    set tdc::ap_du $ap_du
    spice::say "tdcn bench at corner [dict get $ctx corner] (vdd [dict get $ctx vdd] V, [dict get $ctx temp] C), N = $tdc::N, CKV 4 GHz, compressed slots; wire scale [dict get $ctx wscale]; one deck at a time"
    spice::say "time step: forced to about [format %.1f [expr {$tdc::fper / 7.6}]] ps while the ring runs, elsewhere by the truncation error (chgtol $tdc::chgtol C), at most $tdc::tmax ps"
    set out [tdc::run_c $ctx [dict create name tdcn seeds nominal mismatch 0 nline $nline nF $nF free_len $free_len \
        equiv {} jobs 1 word tdcn]]
    set res [dict get $out res]
    set cpu [dict get $out cpu]
    spice::say "bench run time [dict get $out wall] s wall; CPU time of its decks [format %.1f $cpu] s ([format %.2f [expr {$cpu / 60.0}]] minutes)"
    if {[llength [dict get $out failed]]} {
        error "[llength [dict get $out failed]] failures: [join [dict get $out failed] {; }]"
    }
    if {![dict exists $res nominal]} { error "the nominal TDC gave no result" }
    if {[info exists ::env(IWAGRO_TDC_REUSE)]} { spice::say "a designing run (rawfiles read again): no figure is printed"; return }
    set r [dict get $res nominal]
    if {[dict exists $r noline]} {
        spice::say "no line ([dict get $r noline]); no running sum"
        spice::figure wrong_codes [tdc::noline_count [dict get $tdc::state ms nominal L] tdcn nominal] %d
        return
    }
    spice::figure wrong_codes [dict get $r wrong] %d
    if {[dict get $r acc] eq ""} {
        spice::say "acc_err_lsb not printed: the fixed interval gave no running sum"
        return
    }
    spice::figure acc_err_lsb [dict get $r acc]
    spice::figure step_ps [dict get $r step]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { tdcn::main }
}

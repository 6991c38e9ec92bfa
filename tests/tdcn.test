# Tests of the tdcn bench's schedule (scripts/tdcn.tcl; its arithmetic is the tdc bench's, tested in
# tests/tdc.test): what its two decks hold and how long they run, on a line whose answer is known.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts tdcn.tcl]

# the line of the nominal TDC at ss (0.2317 steps/ps, 5.76 steps), flop 1 deciding at 9 ps, the
# ring at 42.5 steps after the first conversion
proc deck_c {} {
    set tdc::edge_u $tdcn::edge_u
    set tdc::ap_du $tdcn::ap_du
    return [tdc::plan_conv 0.2317 5.76 9.0 42.5 $tdcn::nF]
}

test tdcn-deck-l {deck L: reset, one conversion, three at each interval, the scan, a 2 ns free run, one conversion} -body {
    set n {}
    set p [tdc::plan_c [tdc::plan_line $tdcn::nline $tdcn::free_len]]
    foreach c [dict get $p cycles] { dict incr n [dict get $c kind] }
    list $n [dict get $p tstop]
} -result {{hold 1 norm 2 A 3 B 3 C 3 D 3 scan 8 free 1} 32000.0}

test tdcn-deck-c {deck C: six edge tests with their positioning conversions, then 16 of the half-step window} -body {
    lassign [deck_c] specs wF
    set p [tdc::plan_c $specs]
    set n {}
    foreach c [dict get $p cycles] { dict incr n [dict get $c kind] }
    list $n [format %.3f [expr {fmod(0.2317 * $wF + 5.76, 1.0)}]] [dict get $p tstop]
} -result {{hold 1 norm 1 pos 11 edge 6 F 16} 0.500 41750.0}

test tdcn-edge-targets {the edge tests' leads and freeze targets, spread from -2.25 to +2.25 steps} -body {
    lassign [deck_c] specs wF
    set out {}
    foreach s $specs { if {[dict get $s kind] eq "edge"} { lappend out [format %.2f/%+.2f [dict get $s u] [dict get $s target]] } }
    set out
} -result {-2.00/-2.25 0.00/-1.35 2.00/-0.45 8.50/+0.45 9.00/+1.35 9.50/+2.25}

test tdcn-short {both decks within 75 simulated ns (the bench's 5 CPU-minute budget)} -body {
    set pL [tdc::plan_c [tdc::plan_line $tdcn::nline $tdcn::free_len]]
    lassign [deck_c] specs wF
    set pC [tdc::plan_c $specs]
    expr {[dict get $pL tstop] + [dict get $pC tstop] <= 75000.0}
} -result 1

cleanupTests

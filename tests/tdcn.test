# Tests of the tdcn bench's schedule and its check of the plan (scripts/tdcn.tcl; its arithmetic is
# the tdc bench's, tested in tests/tdc.test): what its one deck holds and how long it runs from the
# plan's line, the order of the edge tests, and what the bench calls a plan that did not hold.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts tdcn.tcl]

test tdcn-centred {offsets from the nearest multiple of 2N} -body {
    lmap x {0.5 61.5 -61.5 124.25 -3.0 31.5} { tdcn::centred $x 62 }
} -result {0.5 -0.5 0.5 0.25 -3.0 -30.5}

test tdcn-chain {the order whose freeze points leave the smallest largest gap, centred on 0} -body {
    # advances 0.5, -0.75, 0.5 and 0.25 steps off a whole number of ring periods: after test 3, the
    # freeze points move by +0.5, -0.75, +0.5 (0, 0.5, -0.25, 0.25: gaps of 0.25, span 0.75)
    lassign [tdcn::chain {62.5 -0.75 0.5 124.25} 62 2.0] order f
    list $order [lmap x $f {format %.3f $x}]
} -result {{3 0 1 2} {-0.125 0.375 -0.375 0.125}}

test tdcn-chain-last {a test named last stays last} -body {
    lassign [tdcn::chain {62.5 -0.75 0.5 124.25} 62 2.0 1] order f
    lindex $order end
} -result 1

test tdcn-chain-none {advances that leave the span: no order} -body {
    tdcn::chain {3.0 3.0 3.0} 62 4.0
} -returnCodes error -match glob -result {*no order of the edge tests*}

test tdcn-deck {the deck from the plan's line: reset, the free run, six edge tests, one conversion at each interval, 16 of the half-step window} -body {
    lassign [tdcn::plan $tdcn::plan_line] specs wF len
    set p [tdc::plan_c $specs]
    set n {}
    foreach c [dict get $p cycles] { dict incr n [dict get $c kind] }
    set k [dict get $tdcn::plan_line k]; set b [dict get $tdcn::plan_line b]
    list $n [format %.3f [expr {fmod($k * $wF + $b, 1.0)}]] [expr {$len >= $tdcn::free_min && $len < $tdcn::free_min + 62.0 / $k}] [dict get $p tstop]
} -result {{hold 1 free 1 edge 6 A 1 B 1 C 1 D 1 F 16} 0.500 1 31750.0}

test tdcn-edge-chain {the edge tests' order and freeze points from the plan's line: within 2.5 steps of P0's rise, the test at the aperture last} -body {
    lassign [tdcn::plan $tdcn::plan_line] specs wF len
    set out {}
    foreach s $specs { if {[dict get $s kind] eq "edge"} { lappend out [format %.2f/%+.2f [dict get $s u] [dict get $s target]] } }
    set out
} -result {-2.00/+0.80 0.00/-1.72 9.75/+1.72 2.00/-0.33 8.75/-0.81 9.25/-1.18}

test tdcn-early {the test past the aperture is launched from the edge after B: REF falls a period sooner, a 4-period slot} -body {
    lassign [tdcn::plan $tdcn::plan_line] specs wF len
    set p [tdc::plan_c $specs]
    set out {}
    foreach c [dict get $p cycles] { if {[dict get $c kind] eq "edge"} { lappend out [format %.2f:%.1f:%d [dict get $c u] [expr {[dict get $c launch] - [dict get $c B]}] [dict get $c slot]] } }
    set out
} -result {-2.00:500.0:5 0.00:500.0:5 9.75:250.0:4 2.00:500.0:5 8.75:500.0:5 9.25:500.0:5}

test tdcn-edge-freeze {the free run and each test's own advance put each freeze point where planned} -body {
    set pl $tdcn::plan_line
    set k [dict get $pl k]; set b [dict get $pl b]; set ua [dict get $pl ua]
    lassign [tdcn::plan $pl] specs wF len
    set phi [expr {[dict get $pl phi0] + $k * ($len + [dict get $pl cfree])}]
    set worst 0.0
    foreach s $specs {
        if {[dict get $s kind] ne "edge"} continue
        set u [dict get $s u]
        set phi [expr {$phi + $k * (($u > $ua ? 250.0 : 500.0) + $u) + $b + ($u >= 0.0 ? [dict get $pl dnear] : 0.0)}]
        set worst [expr {max($worst, abs([tdcn::centred [expr {$phi - [dict get $s target]}] 62]))}]
    }
    expr {$worst < 1e-6}
} -result 1

test tdcn-short {the deck within 32 simulated ns (the bench's 5 CPU-minute budget), every slot 4 to 7 CKV periods} -body {
    lassign [tdcn::plan $tdcn::plan_line] specs wF len
    set p [tdc::plan_c $specs]
    set slots [lmap c [dict get $p cycles] { dict get $c slot }]
    list [expr {[dict get $p tstop] <= 32000.0}] [tcl::mathfunc::min {*}$slots] [tcl::mathfunc::max {*}$slots]
} -result {1 4 7}

test tdcn-forcer {the forcer opens 60 ps after REF's rise but in the edge tests (20 ps before it)} -body {
    lassign [tdcn::plan $tdcn::plan_line] specs wF len
    set p [tdc::plan_c $specs]
    set opens {}
    set last 0
    foreach {t v} [lrange [dict get $p fg] 2 end] { if {$v == 1 && $last == 0} { lappend opens [expr {[string trimright $t p] - 1.0}] }; set last $v }
    set out {}
    foreach c [lrange [dict get $p cycles] 1 end] o $opens { dict lappend out [dict get $c kind] [format %.0f [expr {$o - [dict get $c r]}]] }
    list [lsort -unique [dict get $out edge]] [lsort -unique [concat [dict get $out A] [dict get $out D] [dict get $out F]]] [dict get $out free]
} -result {-20 60 -20}

# a measured deck, cut to what tdcn::plan_held reads: the edge tests' kind, lead, planned freeze,
# frozen state, RT's launching edge and base edge
proc edge_cycle {u target s n} {
    return [dict create kind edge u $u target $target st [dict create ok 1 s $s] B 1000.0 e [expr {1000.0 + $n * 250.0}]]
}

test tdcn-plan-held {freeze points within two steps, the aperture's tests on their sides, the fixed window at a half step: held} -body {
    set pl [dict create ua 9.0]
    set ms [list [edge_cycle -2.0 2.4 1 2] [edge_cycle 8.5 -1.7 -2 2] [edge_cycle 9.5 1.1 0 1] [edge_cycle 9.0 -2.4 40 1]]
    tdcn::plan_held $ms [dict create k 0.25 b 0.0] $pl 322.0
} -result {}

test tdcn-plan-not-held {a freeze point three steps off, a test past the aperture taken late, a window at a whole step} -body {
    set pl [dict create ua 9.0]
    set ms [list [edge_cycle -2.0 2.4 -1 2] [edge_cycle 9.5 1.1 1 2]]
    set out [tdcn::plan_held $ms [dict create k 0.25 b 0.0] $pl 320.0]
    list [llength $out] [string match "*froze at s = -1*" [lindex $out 0]] [string match "*RT from CKV edge 2 after B, not 1*" [lindex $out 1]] [string match "*fixed window*" [lindex $out 2]]
} -result {3 1 1 1}

# an ideal ring (step 4 ps, no offsets) that starts 86 ps after REF's rise, or 2.3 ps sooner where
# the conversion's key `near` says so, and runs W + 40 ps: its crossings from 50 ps after EN's rise
# (EN rising 80 ps after REF, 2.3 ps sooner near) to EN's fall
proc ring_series {specs} {
    set tau 4.0; set N 31
    set ms {}; set phase 0.0; set t 1000.0
    foreach sp $specs {
        lassign $sp W near
        set r $t
        set en [expr {$r + 80.0 - ($near ? 2.3 : 0.0)}]
        set start [expr {$en + 6.0}]
        set stop [expr {$start + $W + 40.0}]
        set ev {}
        set pos [tdc::canon_pos $N]
        set bynum {}
        dict for {key p} $pos { dict set bynum $p $key }
        for {set i [expr {int(ceil($phase))}]} {$phase + ($stop - $start) / $tau > $i} {incr i} {
            set ti [expr {$start + ($i - $phase) * $tau}]
            if {$ti < $en + 50.0} continue
            lassign [split [dict get $bynum [expr {$i % (2 * $N)}]] ,] n d
            lappend ev [list $ti $n $d]
        }
        lappend ms [dict create kind X W $W r $r en_up $en en_dn $stop xev $ev]
        set phase [expr {$phase + ($stop - $start) / $tau}]
        set t [expr {$t + 1000.0}]
    }
    return $ms
}

test tdcn-advances-en {advances from one EN rise to the next: the ring's own run, whatever the next conversion's start} -body {
    set ms [ring_series {{300.0 0} {312.0 1} {330.0 0} {340.0 0}}]
    set d [lrepeat 62 0.0]
    set adv [tdc::advances $ms 4.0 $d en]
    lmap x $adv { if {$x eq ""} { string cat - } else { format %.3f [dict get $x A] } }
} -result {85.000 88.000 92.500 -}

cleanupTests

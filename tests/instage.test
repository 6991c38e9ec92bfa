# Tests of the instage bench's arithmetic (scripts/instage.tcl) on small data whose answer is known:
# the deck's schedule at the bench's slot, the decision point of flop 1, the line and the lock point,
# and each error path.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts instage.tcl]

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol} }

test instage-plan1 {a seed's deck: a reset, the scan, one conversion not used, then the two line points} -body {
    set n {}
    foreach s [instage::plan1 222.2 2 {16 12 8}] { lappend n [dict get $s kind] }
    set n
} -result {hold scan scan scan norm A A B B}

test instage-plan1-trst {TRST held through the scan and released at its last REF fall} -body {
    set tdc::T 200.0
    set tdc::t0 1000.0
    set p [instage::plan_at [instage::plan1 200.0 1 {16 12 8}] 200.0 6]
    lmap c [dict get $p cycles] {list [dict get $c kind] [dict get $c trst_rise] [dict get $c trst_fall]}
} -result {{hold 1 1} {scan 1 1} {scan 1 1} {scan 1 0} {norm 0 0} {A 0 0} {B 0 0}}

test instage-plan1-windows {the line points sit at 1.25 and 1.75 CKV periods} -body {
    set us {}
    foreach s [instage::plan1 200.0 1 {8}] { if {[dict get $s kind] in {A B}} { lappend us [dict get $s u] } }
    set us
} -result {50.0 150.0}

test instage-plan-at {the plan at the bench's slot: REF rises six periods apart, high three; tdc::Tref put back} -body {
    set tdc::T 200.0
    set tdc::t0 1000.0
    set was $tdc::Tref
    set p [instage::plan_at [instage::plan1 200.0 1 {8}] 200.0 6]
    set c [dict get $p cycles]
    list [expr {[dict get [lindex $c 1] B] - [dict get [lindex $c 0] B]}] \
         [expr {[dict get [lindex $c 1] f] - [dict get [lindex $c 1] r]}] [expr {$tdc::Tref == $was}]
} -result {1200.0 600.0 1}

test instage-plan-at-unseen {a tdc::plan that keeps its own spacing is caught, not used} -body {
    rename tdc::plan tdc::plan_real
    proc tdc::plan {specs} {
        set cyc {}
        set k 0
        foreach s $specs { lappend cyc [dict create B [expr {1000.0 + 4000.0 * $k}] r 900.0 f 2900.0]; incr k }
        return [dict create cycles $cyc]
    }
    set bad [catch {instage::plan_at [instage::plan1 200.0 1 {8}] 200.0 6} msg]
    rename tdc::plan {}
    rename tdc::plan_real tdc::plan
    list $bad $msg
} -result {1 {instage: tdc::plan put cycles 4000.0 ps apart, not the slot's 1200.0}}

test instage-plan-c-specs {the deck at compressed slots: the scan (TRST released in its last cycle), one conversion not used, the two line points} -body {
    set out {}
    foreach s [instage::plan_c_specs 200.0 2 {11 8 5}] {
        lappend out [list [dict get $s kind] [dict get $s u] [expr {[dict exists $s release] ? [dict get $s release] : "-"}]]
    }
    set out
} -result {{scan 11.0 -} {scan 8.0 -} {scan 5.0 540.0} {norm 50.0 -} {A 50.0 -} {A 50.0 -} {B 150.0 -} {B 150.0 -}}

test instage-plan-c-slots {tdc::plan_c at 4.5 GHz: slots of 5 CKV periods for the scan and line point B, 4 for A; TRST falls 15 ps before the last scan's REF fall, after its latest RT} -body {
    set T [expr {1e12 / 4.5e9}]
    set tdc::T $T
    set tdc::t0 [expr {5 * $T}]
    set p [tdc::plan_c [instage::plan_c_specs $T 4 {11 8 5}]]
    set c [dict get $p cycles]
    set last [lindex $c 2]
    set trel [expr {[dict get $last r] + [dict get $last release]}]
    list [lmap x $c {dict get $x slot}] [lmap x $c {dict get $x trst_rise}] [lmap x $c {dict get $x trst_fall}] \
         [expr {abs([dict get $last f] - $trel - 15.0) < 1e-6}] [expr {$trel > [dict get $last B] + 2 * $T + 100.0}]
} -result {{5 5 5 4 4 4 4 5 5 5 5 4} {1 1 1 0 0 0 0 0 0 0 0 0} {1 1 0 0 0 0 0 0 0 0 0 0} 1 1}

test instage-plan-c-forcer {the forcer: open while the ring runs in the norm and line conversions (REF rise - 20 ps to 150 ps after the edge that may launch RT), and for some 18 ps about TRST's release in the last scan, not otherwise in the scan} -body {
    set T [expr {1e12 / 4.5e9}]
    set tdc::T $T
    set tdc::t0 [expr {5 * $T}]
    set p [tdc::plan_c [instage::plan_c_specs $T 1 {11 8 5}]]
    set c [dict get $p cycles]
    # the gate's windows {on off}: a rise 0 -> 1 over 1 ps, a fall 1 -> 0 over 1 ps
    set ev [lrange [dict get $p fg] 2 end]
    set wins {}
    for {set i 0} {$i + 7 < [llength $ev]} {incr i 8} {
        lappend wins [string trimright [lindex $ev [expr {$i + 2}]] p] [string trimright [lindex $ev [expr {$i + 4}]] p]
    }
    set out {}
    foreach {a b} $wins {
        foreach x $c {
            if {$a >= [dict get $x r] - 20.5 && $a < [dict get $x f]} { lappend out [list [dict get $x kind] [format %.0f [expr {$b - $a}]]] }
        }
    }
    set out
} -result {{scan 17} {norm 447} {A 447} {B 558}}

# a synthetic cycle for the decision: REF lead u, launching edge after B (1 or 2 periods)
proc scyc {u j {T 200.0}} { dict create kind scan what ref code "" u $u B 1000.0 e [expr {1000.0 + $j * $T}] W 0 }

test instage-decision {between the last scan point taken at B and the first that is not} -body {
    list [instage::bracket [list [scyc 12.0 1] [scyc 10.0 1] [scyc 8.0 2] [scyc 6.0 2]] 200.0] \
         [instage::decision [list [scyc 12.0 1] [scyc 10.0 1] [scyc 8.0 2] [scyc 6.0 2]] 200.0]
} -result {{8.0 10.0} 9.0}

test instage-split-order {the bracket from scan pairs in any order} -body {
    instage::split {8 2 16 1 11.0 1 4 2 12 1 10.5 2 11.5 1 10.0 2}
} -result {10.5 11.0}

test instage-split-interleave {a 1 below a 2 is an error} -body {
    instage::split {12 1 10 2 9 1 8 2}
} -returnCodes error -match glob -result {*not one point over the scan*}

test instage-split-other {an RT from another edge is an error} -body {
    instage::split {12 1 10 3 8 2}
} -returnCodes error -match glob -result {*launched RT from edge 3 after B}

test instage-decision-none {a scan whose decision never moves is an error} -body {
    instage::decision [list [scyc 12.0 2] [scyc 10.0 2]] 200.0
} -returnCodes error -match glob -result {*did not move*}

test instage-line-lock {the line and the lock point: k (W + b/k) = 1.5 k T} -body {
    # codes = 0.25 W + 5 at T = 200 ps: lock where 0.25 W + 5 = 75, W = 280, u = 80 = T/2 - b/k
    set cs [list [scyc 12.0 1] [scyc 10.0 1] [scyc 8.0 2]]
    foreach name {A B} w {250.0 350.0} {
        for {set i 0} {$i < 4} {incr i} { lappend cs [dict create kind $name what ref code [expr {0.25 * $w + 5}] W $w] }
    }
    set l [instage::line_of $cs 200.0]
    list [near [dict get $l k] 0.25] [near [dict get $l b] 5.0] [near [dict get $l ulock] 80.0] [dict get $l ua] [dict get $l lo] [dict get $l hi]
} -result {1 1 1 9.0 8.0 10.0}

test instage-at-rest {the ring rests through the scan: an EN rise in a scan cycle is an error} -body {
    set ok [instage::at_rest [list [dict create kind scan u 8.0 enup {}] [dict create kind A u 50.0 enup {1234.0}]]]
    set bad [catch {instage::at_rest [list [dict create kind scan u 5.0 enup {4000.0}]]} msg]
    list $ok $bad $msg
} -result {{} 1 {instage: EN rose in the scan cycle at u = 5.00 ps (at 4000.0 ps): the ring did not rest}}

test instage-line-few {a line point with too few valid conversions is an error} -body {
    set cs [list [dict create kind A what ref code 70 W 250.0] [dict create kind B what ref code 90 W 350.0]]
    instage::line_of $cs 200.0
} -returnCodes error -match glob -result {*line point A has 1 valid*}

cleanupTests

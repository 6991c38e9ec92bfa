# Tests of the instage bench's arithmetic (scripts/instage.tcl) on small data whose answer is known:
# both runs' schedules, the decision point of flop 1, the line and the lock point, and each error
# path.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts instage.tcl]

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol} }

test instage-plan1 {run 1: reset, one conversion, two line points, the coarse scan} -body {
    set n {}
    foreach s [instage::plan1 222.2 4] { dict incr n [dict get $s kind] }
    set n
} -result {hold 1 norm 1 A 4 B 4 scan 8}

test instage-plan1-windows {the line points sit at 1.25 and 1.75 CKV periods} -body {
    set us {}
    foreach s [instage::plan1 200.0 1] { if {[dict get $s kind] in {A B}} { lappend us [dict get $s u] } }
    set us
} -result {50.0 150.0}

test instage-plan2 {run 2: the lock point, then a fine scan 0.25 ps apart over 2 ps about ua} -body {
    set lock {}; set scan {}
    foreach s [instage::plan2 95.5 9.0 4] {
        if {[dict get $s kind] eq "lock"} { lappend lock [dict get $s u] }
        if {[dict get $s kind] eq "scan"} { lappend scan [dict get $s u] }
    }
    list $lock [lindex $scan 0] [lindex $scan end] [llength $scan]
} -result {{95.5 95.5 95.5 95.5} 10.0 8.0 9}

# a synthetic cycle for the decision: REF lead u, launching edge after B (1 or 2 periods)
proc scyc {u j {T 200.0}} { dict create kind scan what ref code "" u $u B 1000.0 e [expr {1000.0 + $j * $T}] W 0 }

test instage-decision {between the last scan point taken at B and the first that is not} -body {
    instage::decision [list [scyc 12.0 1] [scyc 10.0 1] [scyc 8.0 2] [scyc 6.0 2]] 200.0
} -result 9.0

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
    list [near [dict get $l k] 0.25] [near [dict get $l b] 5.0] [near [dict get $l ulock] 80.0] [dict get $l ua]
} -result {1 1 1 9.0}

test instage-line-few {a line point with too few valid conversions is an error} -body {
    set cs [list [dict create kind A what ref code 70 W 250.0] [dict create kind B what ref code 90 W 350.0]]
    instage::line_of $cs 200.0
} -returnCodes error -match glob -result {*line point A has 1 valid*}

cleanupTests

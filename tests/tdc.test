# Tests of the tdc bench's arithmetic (scripts/tdc.tcl) on small data whose answer is known:
# the line fit, the running-sum error, wrong-code counting, the half-step window, the mismatch
# netlist and seeded header, the stimulus plan, and each error path.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts tdc.tcl]

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol} }

test tdc-fit-exact {two points give their line} -body {
    lassign [tdc::fit_line {280 100.0 400 131.0}] k b
    list [near $k [expr {31.0 / 120}]] [near $b [expr {100.0 - 280 * 31.0 / 120}]]
} -result {1 1}

test tdc-fit-lsq {least squares through three points} -body {
    lassign [tdc::fit_line {0 0.0 1 1.0 2 1.0}] k b
    list [near $k 0.5] [near $b [expr {1.0 / 6}]]
} -result {1 1}

test tdc-fit-one {one point makes no line} -body {
    tdc::fit_line {1 2}
} -returnCodes error -match glob -result {*at least two points*}

test tdc-fit-same-x {points with one x make no line} -body {
    tdc::fit_line {3 1.0 3 2.0}
} -returnCodes error -match glob -result {*share one x*}

test tdc-fit-nan {a point that is no number is refused} -body {
    tdc::fit_line {3 1.0 x 2.0}
} -returnCodes error -match glob -result {*not numeric*}

# First-order shaping of a half-step fraction: codes alternate about the line, the sum stays within 1/2.
test tdc-acc-shaped {alternating codes about a half-step line: error 0.5} -body {
    set codes {}
    for {set i 0} {$i < 64} {incr i} { lappend codes [expr {$i % 2 ? 95 : 94}] }
    tdc::acc_err $codes 94.5
} -result 0.5

# A GRO reset at every conversion truncates: the code stays at the floor and the sum grows by 1/2 a conversion.
test tdc-acc-reset {truncated codes of a half-step line: 32 steps over 64} -body {
    set codes {}
    for {set i 0} {$i < 64} {incr i} { lappend codes 94 }
    tdc::acc_err $codes 94.5
} -result 32.0

test tdc-acc-peak {the largest excursion, not the final value, is returned} -body {
    tdc::acc_err {10 12 10 8} 10
} -result 2.0

test tdc-acc-empty {no codes: error} -body {
    tdc::acc_err {} 10
} -returnCodes error -match glob -result {*no codes*}

test tdc-acc-nan {a code that is no number is refused} -body {
    tdc::acc_err {10 x} 10
} -returnCodes error -match glob -result {*not numeric*}

test tdc-wrong-count {off by more than one step, or an invalid window, is wrong} -body {
    tdc::wrong_codes {{95 94.5 1} {96 94.5 1} {93.5 94.5 1} {93 94.5 1} {94 94.5 0}}
} -result 3

test tdc-wrong-none {codes within one step are right} -body {
    tdc::wrong_codes {{95 94.2 1} {94 94.9 1}}
} -result 0

test tdc-wrong-bad {a malformed item is refused} -body {
    tdc::wrong_codes {{95 94.2}}
} -returnCodes error -match glob -result {*is not {code ideal valid}*}

test tdc-wrong-nan {a code that is no number is refused} -body {
    tdc::wrong_codes {{x 94.2 1}}
} -returnCodes error -match glob -result {*not numeric*}

test tdc-half-step {the window whose line value ends in one half} -body {
    set w [tdc::half_step_window 0.25 10.0 300 380]
    set l [expr {0.25 * $w + 10.0}]
    list [expr {abs($w - 340.0) <= 2.0}] [near [expr {$l - floor($l)}] 0.5]
} -result {1 1}

test tdc-half-step-slope {a slope that is not positive is refused} -body {
    tdc::half_step_window 0.0 10.0 300 380
} -returnCodes error -match glob -result {*not positive*}

test tdc-half-step-range {a range shorter than a step can miss the half step} -body {
    tdc::half_step_window 0.25 10.0 300 300.5
} -returnCodes error -match glob -result {*no half-step window*}

test tdc-window-valid {RT from the 2nd or 3rd CKV edge after REF: 1 to 2 periods} -body {
    list [tdc::valid_window 260.0] [tdc::valid_window 498.0] [tdc::valid_window 40.0] [tdc::valid_window 760.0] [tdc::valid_window -1.0]
} -result {1 1 0 0 0}

test tdc-mismatch-netlist {every transistor gets delvtrand, other lines stay} -body {
    lassign [tdc::mismatch_netlist ".subckt a x y\nNM1 y x 0 0 nmos_rvt l=20n nfin=2\nC1 y 0 1f\nNM2 y x v v pmos_rvt l=20n nfin=1\n.ends" 0.015] text n
    list $n [regexp -all {delvtrand=\{agauss\(0,0.015,1\)\}} $text] [string match "*C1 y 0 1f\n*" $text]
} -result {2 2 1}

test tdc-mismatch-none {a netlist without transistors is refused} -body {
    tdc::mismatch_netlist "C1 a 0 1f" 0.015
} -returnCodes error -match glob -result {*no transistor*}

test tdc-seeded-header {the run's seed replaces signoff's} -body {
    tdc::seeded_header "* ss\n.option seed=1 \n.temp 125" 505
} -result "* ss\n.option seed=505\n.temp 125"

test tdc-seeded-header-add {a header without a seed gets one} -body {
    tdc::seeded_header "* ss" 7
} -result "* ss\n.option seed=7"

test tdc-plan {REF edges, read times and the CKV edges of a conversion series} -body {
    lassign [tdc::plan [list [dict create kind A u 150.0] [dict create kind E u -1.0] [dict create kind A u 30.0]] 1000.0 400] ref ckv rst plan tstop
    set out {}
    foreach c $plan { lappend out [dict get $c tn] [dict get $c tr] [dict get $c before] [dict get $c after] [dict get $c late] [dict get $c edges] }
    list $out $tstop $rst
} -result {{1000.0 850.0 800.0 1575.0 0 {1000.0 1250.0} 2000.0 2001.0 1950.0 2825.0 1 {2000.0 2250.0 2500.0} 3250.0 3220.0 3175.0 3825.0 0 {3250.0 3500.0}} 4250.0 {0 0 400p 0 410p {vdd}}}

test tdc-plan-ckv {CKV: 4 GHz around the windows, one 125 ps period between conversions} -body {
    lassign [tdc::plan [list [dict create kind A u 150.0]] 1000.0 400] ref ckv rst plan tstop
    set rises {}
    foreach {t1 v1 t2 v2 t3 v3 t4 v4} [lrange $ckv 2 end] { lappend rises [expr {([string trimright $t1 p] + [string trimright $t2 p]) / 2}] }
    set rises
} -result {250.0 500.0 750.0 1000.0 1250.0 1625.0 1750.0}

test tdc-plan-range {a REF offset outside the slot is refused} -body {
    tdc::plan [list [dict create kind A u 200.0]] 1000.0 400
} -returnCodes error -match glob -result {*outside*}

cleanupTests

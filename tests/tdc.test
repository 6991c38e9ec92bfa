# Tests of the tdc bench's arithmetic (scripts/tdc.tcl) on small data whose answer is known: the
# line and parabola fits, the quantiser fit, the running sum, wrong-code counting, the half-step
# window, K from the calibration windows and from a free run, ring edges against counts, the
# mismatch netlist and seeded header, the stimulus plan and both runs' schedules, deck R's schedule
# (TRST releases across the EN-high window, CAL and CALW at the CKR point, the calibration windows),
# what each read holds, the judging of a seed, the line from run 1, and each error path.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts tdc.tcl]

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol} }

# ---- fits ----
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

test tdc-quad-exact {a parabola through four of its points} -body {
    # y = 1 + 2 (x - 1) + 3 (x - 1)^2
    set pts {}
    foreach x {0 1 2 4} { lappend pts $x [expr {1 + 2 * ($x - 1) + 3 * ($x - 1) ** 2}] }
    lmap v [tdc::fit_quad $pts 1.0] { format %.9f $v }
} -result {1.000000000 2.000000000 3.000000000}

test tdc-quad-two-x {points at two x fix no parabola} -body {
    tdc::fit_quad {1 1.0 1 2.0 2 3.0} 0
} -returnCodes error -match glob -result {*do not fix a parabola*}

test tdc-quad-few {two points are too few} -body {
    tdc::fit_quad {1 1.0 2 3.0} 0
} -returnCodes error -match glob -result {*at least three points*}

test tdc-qfit {the quantiser fit of a line with a bow: step, offset, c2 about the middle} -body {
    # mean code (W + 20) / 4 + 1e-4 (W - 372.5)^2, 372.5 ps the sweep's middle
    set pts {}
    foreach w {295 340 405 450} { lappend pts $w [expr {($w + 20) / 4.0 + 1e-4 * ($w - 372.5) ** 2}] }
    set f [tdc::qfit $pts]
    list [format %.6f [dict get $f step_ps]] [format %.4f [dict get $f offset_ps]] [format %.6e [dict get $f c2]] [dict get $f w0_ps]
} -result {4.000000 20.0000 1.000000e-04 372.5}

test tdc-qfit-falling {means that fall with the window are refused} -body {
    tdc::qfit {300 90.0 350 80.0 400 70.0}
} -returnCodes error -match glob -result {*do not rise*}

# ---- running sum, wrong codes, half step ----
test tdc-acc-shaped {alternating codes about a half-step line: error 0.5} -body {
    set codes {}
    for {set i 0} {$i < 64} {incr i} { lappend codes [expr {$i % 2 ? 95 : 94}] }
    tdc::acc_err $codes 94.5
} -result 0.5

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

# ---- calibration, free run, edges against counts ----
test tdc-edge-gap-none {every edge counted} -body {
    tdc::edge_gap {2 1 2} {2 1 2} {0 0 0}
} -result {5 5 0}

test tdc-edge-gap-mid {an edge counted one read late while the node sat mid-level} -body {
    tdc::edge_gap {2 1 2} {1 2 2} {1 0 0}
} -result {5 5 0}

test tdc-edge-gap-lost {a lost edge} -body {
    tdc::edge_gap {2 1 2} {2 0 2} {0 0 0}
} -result {5 4 1}

test tdc-inl-fit {the read's nonlinearity recovered from conversion errors} -body {
    # f(s) = 0.3 sin(2 pi s / 62) on the states read; conversions hop by 37 to 41 states
    set items {}
    set s 0
    set seen {}
    for {set k 0} {$k < 300} {incr k} {
        set e [expr {($s + 37 + $k % 5) % 62}]
        lappend items [list $s $e [expr {0.3 * sin(6.2832 * $e / 62) - 0.3 * sin(6.2832 * $s / 62)}]]
        set s $e
    }
    set f [tdc::inl_fit $items]
    set m 0.0
    dict for {i x} $f { set m [expr {$m + 0.3 * sin(6.2832 * $i / 62)}] }
    set m [expr {$m / [dict size $f]}]
    set err 0.0
    dict for {i x} $f { set err [expr {max($err, abs($x - 0.3 * sin(6.2832 * $i / 62) + $m))}] }
    expr {$err < 0.01}
} -result 1

test tdc-inl-fit-empty {no conversions: error} -body {
    tdc::inl_fit {}
} -returnCodes error -match glob -result {*no conversions*}

test tdc-inl-fit-bad {a malformed item is refused} -body {
    tdc::inl_fit {{1 2}}
} -returnCodes error -match glob -result {*not {s_start s_end err}*}

# ---- the stimulus ----
proc plan3 {} {
    tdc::plan [list [dict create kind hold u 130.0 at_fall release] [dict create kind A u 45.0 cal {1 0}] \
                    [dict create kind cal u 100.0 cal {0 0} at_fall assert] [dict create kind release u 100.0 release 50.0]]
}

test tdc-plan-times {REF edges, reads and states of each cycle} -body {
    set out {}
    foreach c [dict get [plan3] cycles] {
        lappend out [list [dict get $c B] [dict get $c r] [dict get $c read_exp] [dict get $c pre] \
                          [dict get $c trst_rise] [dict get $c trst_fall] [dict get $c cal_rise] [dict get $c cal_fall]]
    }
    set out
} -result {{1000.0 870.0 2030.0 4925.0 1 0 0 0} {5000.0 4955.0 6030.0 8870.0 0 0 0 1} {9000.0 8900.0 10030.0 12870.0 0 1 1 0} {13000.0 12900.0 14030.0 16900.0 1 0 0 0}}

test tdc-plan-pwl {TRST, CAL and REF as PWL, and the end of the run} -body {
    set p [plan3]
    list [dict get $p trst] [dict get $p cal] [lrange [dict get $p ref] 2 9] [dict get $p tstop]
} -result {{0 {vdd} 2870.000p {vdd} 2880.000p 0 10900.000p 0 10910.000p {vdd} 12945.000p {vdd} 12955.000p 0} {0 0 6025.000p 0 6035.000p {vdd} 10025.000p {vdd} 10035.000p 0} {865.000p 0 875.000p vdd 2865.000p vdd 2875.000p 0} 17000.0}

test tdc-plan-forcer {the forcer covers REF windows, calibration windows and releases, not held cycles} -body {
    dict get [plan3] fg
} -result {0 0 4935.000p 0 4936.000p 1 5400.000p 1 5401.000p 0 6935.000p 0 6936.000p 1 8115.000p 1 8116.000p 0 12880.000p 0 12881.000p 1 13400.000p 1 13401.000p 0}

test tdc-plan-ckv {CKV at 4 GHz, held low through a free run} -body {
    set p [tdc::plan [list [dict create kind free u 130.0 stop 1]]]
    set rises {}
    foreach {t1 v1 t2 v2 t3 v3 t4 v4} [lrange [dict get $p ckv] 2 end] { lappend rises [expr {([string trimright $t1 p] + [string trimright $t2 p]) / 2}] }
    list [llength $rises] [lrange $rises 0 3] [lrange $rises end-1 end]
} -result {10 {250.0 500.0 3250.0 3500.0} {4750.0 5000.0}}

# the CKV rises of a plan, in ps
proc ckv_rises {p} {
    set rises {}
    foreach {t1 v1 t2 v2 t3 v3 t4 v4} [lrange [dict get $p ckv] 2 end] { lappend rises [expr {([string trimright $t1 p] + [string trimright $t2 p]) / 2}] }
    return $rises
}

test tdc-retry-deck {a deck that ends on its time step at the fast tolerance is written again at the safe one} -body {
    set dir [file join [tcltest::temporaryDirectory] retry]
    file mkdir $dir
    set d [file join $dir line_9.sp]
    set f [open $d w]; puts $f "* t\n.option chgtol=$tdc::chgtol\n.tran 1p 1n\n.control\nrun\nwrite line_9.raw\n.endc\n.end"; close $f
    set out [tdc::retry_deck $d "doAnalyses: TRAN:  Timestep too small; time = 1e-9"]
    set text [spice::slurp $out]
    set again [tdc::retry_deck $out "Timestep too small"]
    set other [tdc::retry_deck $d "Error: no such vector"]
    file delete -force $dir
    list [file tail $out] [regexp -all "chgtol=$tdc::chgtol_safe\n" $text] [regexp -all {write line_9_safe.raw} $text] $again $other
} -result {line_9_safe.sp 1 1 {} {}}

test tdc-plan-release-twice {a release of a TRST that is low is refused} -body {
    tdc::plan [list [dict create kind hold u 45.0 at_fall release] [dict create kind A u 45.0 release 10.0]]
} -returnCodes error -match glob -result {*not asserted*}

test tdc-plan-assert-twice {an assertion of a TRST that is high is refused} -body {
    tdc::plan [list [dict create kind hold u 45.0 at_fall assert]]
} -returnCodes error -match glob -result {*already high*}

test tdc-plan-at-fall {an unknown action at REF's fall is refused} -body {
    tdc::plan [list [dict create kind hold u 45.0 at_fall toggle]]
} -returnCodes error -match glob -result {*not assert or release*}

test tdc-plan-range {a REF offset outside the cycle is refused} -body {
    tdc::plan [list [dict create kind A u 300.0]]
} -returnCodes error -match glob -result {*outside*}

test tdc-plan-nokind {a cycle without a kind is refused} -body {
    tdc::plan [list [dict create u 30.0]]
} -returnCodes error -match glob -result {*has no kind*}

# ---- the two runs' schedules ----
# ---- reading a run: what each read holds, the judging of a seed ----
# a synthetic cycle at the ring position U (transitions since R0; the reset state is U = 23): the
# frozen state and both counts as the circuit holds them (CA: rises of P0 at U = 62 m; CB: rises
# of P15 at U = 46 + 62 m), mod 8
proc cyc {k kind U args} {
    set s [expr {$U % 62}]
    set CA [expr {($U / 62) % 8}]
    set CB [expr {($U >= 46 ? ($U - 46) / 62 + 1 : 0) % 8}]
    set bits [join [gro::pattern 31 $s] ""]
    set st [dict merge [dict create ok 1 bits $bits CA $CA CB $CB vp [lrepeat 31 0.0]] [gro::decode [split $bits ""] $CA $CB]]
    dict set st UA [expr {62 * $CA + $s}]
    dict set st UB [expr {62 * $CB + (($s - 46) % 62 + 62) % 62 + 46 - 62}]
    dict set st dA [gro::cdist $s 0 31]
    dict set st dB [gro::cdist $s 46 31]
    set c [dict create k $k kind $kind u 100.0 W 350.0 st $st stpre $st drift 0.0 skews {} runs {} ne0 0 neM 0 \
               midA 0 midB 0 trst_rise 0 trst_fall 0 cal_rise 0 cal_fall 0 calw_fall 0]
    return [dict merge $c $args]
}

test tdc-classify {what each read holds, and the codes} -body {
    set cs [list [cyc 0 hold 23 trst_rise 1] [cyc 1 A 102] [cyc 2 A 206 cal_fall 1] \
                 [cyc 3 cal 268 cal_rise 1 cal_fall 1] [cyc 4 cal 330 cal_rise 1 cal_fall 1 calw_fall 1] [cyc 5 cal 458 cal_rise 1] \
                 [cyc 6 cal 458 cal_rise 1] [cyc 7 free 30 stop 1]]
    lmap c [tdc::classify $cs] { list [dict get $c what] [dict get $c code] }
} -result {{reset {}} {ref 79} {ref 104} {cal1 62} {cal1 62} {cal2 128} {none 0} {free 68}}

test tdc-judge-clean {a clean series: no wrong code, edges all counted} -body {
    # codes 79 at 350 ps: K = 0.2, b = 9; P0 rises at U = 62, 124; P15 at 46, 108, 170
    set cs [tdc::classify [list [cyc 0 hold 23 trst_rise 1] [cyc 1 A 102 ne0 1 neM 1] [cyc 2 A 181 ne0 1 neM 2]]]
    set j [tdc::judge $cs 0.2 9.0]
    list [dict get $j wrong] [dict get $j edgesA] [dict get $j edgesB] [dict get $j lostA] [dict get $j lostB] [dict get $j resets]
} -result {0 {2 2} {3 3} 0 0 1}

test tdc-judge-wrong {an invalid state, a reset not at 23, a code two steps off, a lost edge} -body {
    set bad [cyc 3 A 260]
    dict set bad st ok 0
    dict set bad st bits 0000000000000000000000000000000
    set cs [tdc::classify [list [cyc 0 hold 22 trst_rise 1] [cyc 1 A 102 ne0 2 neM 1] [cyc 2 A 183 ne0 1 neM 2] $bad]]
    set j [tdc::judge $cs 0.2 9.0]
    list [dict get $j wrong] [dict get $j lostA] [lmap w [dict get $j why] { string range $w 0 7 }]
} -result {4 1 {{cycle 0 } {cycle 1 } {cycle 2 } {cycle 3 }}}

test tdc-judge-hold {a state that moves by two steps before the next REF is wrong; not while a calibration window runs} -body {
    set a [cyc 1 A 102 ne0 1 neM 1]
    dict set a stpre [dict get [cyc 1 A 104] st]
    set b [cyc 2 A 181 cal_fall 1 ne0 1 neM 2]
    dict set b stpre [dict get [cyc 2 A 243] st]
    set j [tdc::judge [tdc::classify [list [cyc 0 hold 23 trst_rise 1] $a $b]] 0.2 9.0]
    list [dict get $j wrong] [dict get $j hold_moves]
} -result {1 1}

test tdc-judge-counts {CA and CB that disagree far from both edges are wrong} -body {
    set c [cyc 1 A 102]
    dict set c st UB [expr {[dict get $c st UB] + 62}]
    set j [tdc::judge [tdc::classify [list [cyc 0 hold 23 trst_rise 1] $c]] 0.2 9.0]
    list [dict get $j wrong] [dict get $j disagree]
} -result {1 1}

test tdc-judge-mid-count {a count read while its node sits part-way is not taken: a misread there loses no edge; at settled reads it is wrong twice, at the misread and at the read after it} -body {
    # P15 rises at U = 108 and 170 (cycle 2) and 232 (cycle 3); cycle 2's CB is read 4 off
    set mis [cyc 2 A 181 ne0 1 neM 2 midB 1]
    dict set mis st CB [expr {([dict get $mis st CB] + 4) % 8}]
    set cs [list [cyc 0 hold 23 trst_rise 1] [cyc 1 A 102 ne0 1 neM 1] $mis [cyc 3 A 243 ne0 1 neM 1]]
    set j1 [tdc::judge [tdc::classify $cs] 0.2 9.0]
    dict set mis midB 0
    set j2 [tdc::judge [tdc::classify [lreplace $cs 2 2 $mis]] 0.2 9.0]
    list [dict get $j1 lostB] [dict get $j1 edgesB] [dict get $j2 lostB]
} -result {0 {4 4} 2}

test tdc-judge-fixed {the fixed interval's codes are kept for the running sum} -body {
    set cs [tdc::classify [list [cyc 0 hold 23 trst_rise 1] [cyc 1 F 102] [cyc 2 F 181] [cyc 3 F 261]]]
    dict get [tdc::judge $cs 0.2 9.0] codesF
} -result {79 79 80}

# ---- qnoise_ps: the worst seed's quantiser noise ----
proc qstub {fit args} { return [expr {0.1 * [dict get $fit step_ps]}] }

test tdc-qnoise-worst {each seed's fit through the quantiser, the worst over seeds} -body {
    set fits [dict create 101 {step_ps 2.0 offset_ps 0 c2 0 w0_ps 375} 202 {step_ps 3.0 offset_ps 0 c2 0 w0_ps 375} \
                          303 {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375}]
    lassign [tdc::qnoise_worst $fits {101 202 303} qstub] q each
    list [format %.3f $q] [lmap x $each { format %.3g $x }]
} -result {0.300 {101 0.2 202 0.3 303 0.25}}

test tdc-qnoise-args {the per-seed arguments reach the quantiser, @SEED@ replaced} -body {
    proc qargs {fit args} { set ::qseen [lappend ::qseen $args]; return 1.0 }
    set ::qseen {}
    tdc::qnoise_worst {1 {step_ps 1} 2 {step_ps 1}} {1 2} qargs -dir /x/tdcmodel_@SEED@
    set ::qseen
} -result {{-dir /x/tdcmodel_1} {-dir /x/tdcmodel_2}}

test tdc-qnoise-nofit {a seed without a fit leaves the figure unprinted: an error, never a zero} -body {
    tdc::qnoise_worst {101 {step_ps 2.0 offset_ps 0 c2 0 w0_ps 375}} {101 202} qstub
} -returnCodes error -match glob -result {*seed 202 has no quantiser fit*}

test tdc-qnoise-noseeds {no seeds, no figure} -body {
    tdc::qnoise_worst {} {} qstub
} -returnCodes error -match glob -result {*no seeds*}

test tdc-qnoise-nan {a quantiser that gives no number is an error} -body {
    proc qbad {fit args} { return "" }
    tdc::qnoise_worst {1 {step_ps 1}} {1} qbad
} -returnCodes error -match glob -result {*not an rms*}

test tdc-qnoise-real {a hand-made fit through tdcmodel::qnoise_ps: the same figure as the quantiser's own,
        and an exact quantiser (integer advance at every interval) gives none} -body {
    # a short sweep (3 intervals of 64 conversions) keeps the test fast
    set keep [list $tdcmodel::nconv $tdcmodel::nw]
    set tdcmodel::nconv 64; set tdcmodel::nw 3
    set dir [file join [tcltest::temporaryDirectory] tdc_qnoise]
    set fit {step_ps 1.25 offset_ps 0.3 c2 0 w0_ps 375}
    set direct [tdcmodel::qnoise_ps $fit -dir $dir]
    lassign [tdc::qnoise_worst [dict create 7 $fit] {7} tdcmodel::qnoise_ps -dir $dir] q each
    lassign $keep tdcmodel::nconv tdcmodel::nw
    file delete -force $dir
    list [expr {$q == $direct}] [expr {$q > 0}] [lindex $each 0]
} -result {1 1 7}

# ---- design review R26: compressed slots and the ring's continuous phase ----

# crossings of an ideal ring of N stages: absolute positions i0..i1, crossing i at
# a + (i + d_(i mod 2N)) tau; node and direction from the canonical order
proc xings {N i0 i1 a tau d} {
    set pos [tdc::canon_pos $N]
    set inv {}
    dict for {k p} $pos { dict set inv $p [split $k ,] }
    set ev {}
    for {set i $i0} {$i <= $i1} {incr i} {
        set p [expr {$i % (2 * $N)}]
        lassign [dict get $inv $p] n dir
        lappend ev [list [expr {$a + ($i + [lindex $d $p]) * $tau}] $n $dir]
    }
    return $ev
}

test tdc-canon-pos {each position toggles stage p mod N, in the direction of its pattern} -body {
    set pos [tdc::canon_pos 5]
    list [dict size $pos] [dict get $pos 1,0] [dict get $pos 0,0] [dict get $pos 0,1] [dict get $pos 4,1]
} -result {10 1 5 0 4}

test tdc-canon-pos-pattern {a crossing's position is the state whose pattern it completes} -body {
    set ok 1
    dict for {k p} [tdc::canon_pos 7] {
        lassign [split $k ,] n dir
        set prev [gro::pattern 7 [expr {($p + 13) % 14}]]
        set now [gro::pattern 7 $p]
        if {[lindex $now $n] != $dir || [lindex $prev $n] == $dir} { set ok 0 }
    }
    set ok
} -result 1

test tdc-number-xings {positions unwrapped along the ring; two crossings out of order count once each} -body {
    set ev [xings 3 4 9 0.0 5.0 {0 0 0 0 0 0}]
    # swap the third and fourth crossings in time
    set ev [lreplace $ev 2 3 [lindex $ev 3] [lindex $ev 2]]
    lassign [tdc::number_xings $ev 3] xs bad
    list [lmap x $xs {lindex $x 1}] $bad
} -result {{4 5 7 6 8 9} 3}

test tdc-free-fit {step and each position's offset of an ideal ring with a known pattern} -body {
    set d {0.1 -0.1 0.2 -0.2 0.05 -0.05}
    set f [tdc::free_fit [xings 3 2 40 100.0 5.0 $d] 3]
    list [format %.9f [dict get $f tau]] [lmap x [dict get $f d] {format %.6f $x}] [format %.6f [dict get $f rms]] [dict get $f bad]
} -result {5.000000000 {0.100000 -0.100000 0.200000 -0.200000 0.050000 -0.050000} 0.000000 0}

test tdc-free-fit-few {a free run of too few crossings is refused} -body {
    tdc::free_fit [xings 3 0 8 0.0 5.0 {0 0 0 0 0 0}] 3
} -returnCodes error -match glob -result {*at least 13 are needed*}

test tdc-intercept {the intercept of a conversion's crossings, modulo 2N tau} -body {
    set d {0.1 -0.1 0.2 -0.2 0.05 -0.05}
    lassign [tdc::intercept [xings 3 8 15 37.0 5.0 $d] 3 5.0 $d] a rms n
    # numbered from the first crossing's position 2 (absolute 8): a = 37 + 6 x 5
    list [format %.6f $a] [format %.6f $rms] $n
} -result {67.000000 0.000000 8}

test tdc-intercept-few {three crossings are too few} -body {
    tdc::intercept [xings 3 0 2 0.0 5.0 {0 0 0 0 0 0}] 3 5.0 {0 0 0 0 0 0}
} -returnCodes error -match glob -result {*too few*}

test tdc-advance {the ring's phase from one start to the next, on the branch nearest the EN-high time} -body {
    # (1000 - 500) - (0 - (-100)) = 400 ps at 5 ps a step: 80 steps, modulo 6
    list [tdc::advance 0.0 -100.0 1000.0 500.0 5.0 3 81.0] [tdc::advance 0.0 -100.0 1000.0 500.0 5.0 3 84.0] \
         [tdc::advance 0.0 -100.0 1000.0 530.0 5.0 3 74.0]
} -result {80.0 86.0 74.0}

test tdc-advance-conversions {advances of a series of conversions of a ring that runs W + 20 ps each} -body {
    # the ring runs from r + 30 (start delay) to r + W + 50 (stop delay): W + 20 ps a conversion
    set N 31; set tau 5.0; set d [lrepeat 62 0.0]
    set phi 0.0; set ms {}
    foreach r {0.0 1000.0 2000.0 3000.0} W {300.0 310.0 320.0 300.0} {
        set s [expr {$r + 30.0}]; set e [expr {$r + $W + 50.0}]
        # crossing i at s + (i - phi) tau for i in (phi, phi + (e - s)/tau]
        set i0 [expr {int(floor($phi)) + 1}]
        set i1 [expr {int(floor($phi + ($e - $s) / $tau))}]
        set ev [xings $N $i0 $i1 [expr {$s - $phi * $tau}] $tau $d]
        lappend ms [dict create r $r W $W u 50.0 kind F en_up [expr {$r + 25.0}] en_dn [expr {$r + $W + 45.0}] xev $ev]
        set phi [expr {$phi + ($e - $s) / $tau}]
    }
    lmap x [tdc::advances $ms $tau $d] { expr {$x eq "" ? "-" : [format %.4f [dict get $x A]]} }
} -result {64.0 66.0 68.0 -}

test tdc-advance-lead {a conversion followed by one of another REF lead gives no advance of its own} -body {
    set N 31; set tau 5.0; set d [lrepeat 62 0.0]
    set ms {}
    foreach r {0.0 1000.0 2000.0} u {50.0 50.0 60.0} {
        lappend ms [dict create r $r W 300.0 u $u kind F en_up [expr {$r + 25.0}] en_dn [expr {$r + 345.0}] xev [xings $N 1 60 $r $tau $d]]
    }
    lmap x [tdc::advances $ms $tau $d] { expr {$x eq "" ? "-" : "A"} }
} -result {A - -}

test tdc-cont-line {the line: the free run's slope, the intervals' mean offset, each interval's bow} -body {
    set l [tdc::cont_line {280.0 60.0 305.0 66.0 330.0 72.0 355.0 78.5} 0.24]
    list [dict get $l k] [format %.4f [dict get $l b]] [lmap x [dict get $l bow] {format %+.4f $x}] [format %.6f [dict get $l kfit]] \
        [format %.4f [dict get $l fit step_ps]] [format %.4f [dict get $l fit offset_ps]]
} -result {0.24 -7.0750 {-0.1250 -0.1250 -0.1250 +0.3750} 0.246000 4.1667 -29.4792}

test tdc-cont-line-three {three intervals are too few} -body {
    tdc::cont_line {280.0 60.0 305.0 66.0 330.0 72.0} 0.24
} -returnCodes error -match glob -result {*four intervals*}

test tdc-cont-line-slope {a free run without a positive slope gives no line} -body {
    tdc::cont_line {280.0 60.0 305.0 66.0 330.0 72.0 355.0 78.5} 0
} -returnCodes error -match glob -result {*not positive*}

test tdc-cont-line-flat {advances that do not rise with the window (a ring reset at every conversion) give no line} -body {
    tdc::cont_line {300.0 62.0 312.0 62.0 330.0 62.0 342.0 61.99} 0.23
} -returnCodes error -match glob -result {*does not carry*}

test tdc-line-points {each interval's mean window and advance, its spread, the offset's standard error} -body {
    set ms {}; set adv {}
    foreach name {A A B B C C D D} W {280 280 305 305 330 330 355 355} A {60.0 60.2 66.0 66.0 72.0 71.8 78.0 78.0} {
        lappend ms [dict create kind $name]
        lappend adv [dict create A $A W $W]
    }
    lassign [tdc::line_points $ms $adv] pts spread se
    # scatter: 0.01 + 0.01 about the means of A and C, over 8 - 4 degrees of freedom: 0.1 / sqrt(8)
    list [lmap x $pts {format %.2f $x}] [lmap x $spread {format %.2f $x}] [format %.6f $se]
} -result {{280.00 60.10 305.00 66.00 330.00 71.90 355.00 78.00} {0.10 0.00 0.10 0.00} 0.035355}

test tdc-line-points-missing {an interval without two advances is refused} -body {
    tdc::line_points [list [dict create kind A] [dict create kind B]] [list [dict create A 60.0 W 280] ""]
} -returnCodes error -match glob -result {*interval A has 1*}

test tdc-plan-c-slots {compressed slots: whole CKV periods, RT down before each REF, reads before the next REF} -body {
    set p [tdc::plan_c [list [dict create kind hold u 80.0 hold 1 high 2000.0] [dict create kind norm u 80.0] \
        [dict create kind A u 30.0] [dict create kind D u 105.0] [dict create kind scan u 4.0] [dict create kind norm u 80.0]]]
    lmap c [dict get $p cycles] { list [dict get $c B] [dict get $c r] [dict get $c f] [dict get $c slot] [dict get $c pre] }
} -result {{1000.0 920.0 2920.0 10 3390.0} {3500.0 3420.0 3937.5 4 4440.0} {4500.0 4470.0 4937.5 5 5615.0} {5750.0 5645.0 6187.5 4 6716.0} {6750.0 6746.0 7437.5 5 7890.0} {8000.0 7920.0 8437.5 4 9150.0}}

test tdc-plan-c-trst {TRST released at the hold cycle's REF fall; the forcer skips the held cycle} -body {
    set p [tdc::plan_c [list [dict create kind hold u 80.0 hold 1 high 2000.0] [dict create kind norm u 80.0]]]
    list [dict get $p trst] [lrange [dict get $p fg] 0 5] [dict get [lindex [dict get $p cycles] 0] trst_rise] [dict get [lindex [dict get $p cycles] 1] trst_rise]
} -result {{0 {vdd} 2920.000p {vdd} 2930.000p 0} {0 0 3400.000p 0 3401.000p 1} 1 0}

test tdc-plan-c-free {the free run: CKV held low through it, RT down before CKV stops} -body {
    set p [tdc::plan_c [list [dict create kind norm u 80.0] [dict create kind free u 80.0 stop 2000.0] [dict create kind norm u 80.0]]]
    set c [lindex [dict get $p cycles] 1]
    set rises [ckv_rises $p]
    set inside 0
    foreach e $rises { if {$e > [dict get $c r] - 200.0 && $e < [dict get $c f] + 200.0} { incr inside } }
    # the first cycle's RT falls after flop 2 takes REF low at 1000 + 3 x 250: CKV must still rise then
    list $inside [expr {1750.0 in $rises}] [expr {[dict get $c r] - 200.0 > 1750.0 + 160.0}] [dict get $c stop]
} -result {0 1 1 1}

test tdc-plan-c-hold-late {only the first cycle may hold TRST} -body {
    tdc::plan_c [list [dict create kind norm u 80.0] [dict create kind hold u 80.0 hold 1]]
} -returnCodes error -match glob -result {*only the first cycle*}

# ---- deck R: TRST releases (R15) and calibration windows (R18) at compressed slots ----
test tdc-plan-c-release {a release x ps after REF's rise; an assertion alead ps before REF, the cycle before read ahead of it; the forcer on REF windows only} -body {
    # cycle 0 holds TRST from the start; 1 releases it 120 ps after REF (1920 + 120), forced from
    # 20 ps before the release; 2 is a conversion whose slot grows by alead (5 periods with the next
    # REF lead of 80 ps) so that 3 asserts TRST at 4170 - 60 and 2 is read at 4080, before it; 4
    # releases TRST 20 ps before its REF, forced from 20 ps before REF
    set p [tdc::plan_c [list [dict create kind hold u 80.0] [dict create kind release u 80.0 release 120.0] [dict create kind norm u 80.0] \
        [dict create kind hold u 80.0 assert 1] [dict create kind release u 80.0 release -20.0]]]
    list [lmap c [dict get $p cycles] { list [dict get $c r] [dict get $c pre] [dict get $c trst_rise] [dict get $c trst_fall] }] \
        [dict get $p trst] [lrange [dict get $p fg] 2 end] [lrange [dict get $p ref] 2 9]
} -result {{{920.0 1890.0 1 1} {1920.0 2890.0 1 0} {2920.0 4080.0 0 0} {4170.0 5140.0 1 1} {5170.0 6400.0 1 0}} {0 {vdd} 2035.000p {vdd} 2045.000p 0 4105.000p 0 4115.000p {vdd} 5145.000p {vdd} 5155.000p 0} {2020.000p 0 2021.000p 1 2400.000p 1 2401.000p 0 2900.000p 0 2901.000p 1 3400.000p 1 3401.000p 0 5150.000p 0 5151.000p 1 5650.000p 1 5651.000p 0} {915.000p 0 925.000p vdd 1432.500p vdd 1442.500p 0}}

test tdc-plan-c-cal {CAL and CALW change at the CKR point (T + 30 ps after RT's launching edge), REF held to 1.75 T after it; windows from the second edge after REF's fall, one or two periods, read T + gap - 30 ps after their last edge} -body {
    # cycle 1 (launch 2250) sets CAL at 2530, REF falls at 2687.5, flop 1 takes it low at 2750, RT
    # falls at 3000 and RT2 at 3250: the next REF at least 3250 + 160, base edge 3500 (6 T); the
    # window read at 3250 + 250 + 160 - 30 = 3630, after that REF (3420). Cycle 3 sets CALW (two
    # periods, 6000 to 6500, 7 T, read at 6880); cycle 4 clears both: no window after it, RT falls
    # at 7750 (5 T), and the next REF opens one again (forced from 7900)
    set p [tdc::plan_c [list [dict create kind hold u 80.0 hold 1] [dict create kind norm u 80.0 cal {1 0}] [dict create kind cal u 80.0] \
        [dict create kind cal u 80.0 cal {1 1}] [dict create kind cal u 80.0 cal {0 0}] [dict create kind norm u 80.0]]]
    list [lmap c [lrange [dict get $p cycles] 1 end] { list [dict get $c B] [dict get $c f] [expr {[dict exists $c tcal] ? [dict get $c tcal] : "-"}] \
            [expr {[dict exists $c win] ? [dict get $c win] : "-"}] [dict get $c pre] [dict get $c cal_rise] [dict get $c cal_fall] [dict get $c calw_fall] [dict get $c slot] }] \
        [dict get $p cal] [dict get $p calw] [lrange [dict get $p fg] 10 end]
} -result {{{2000.0 2687.5 2530.0 {3000.0 3250.0} 3630.0 0 1 0 6} {3500.0 4187.5 - {4500.0 4750.0} 5130.0 1 1 0 6} {5000.0 5687.5 5530.0 {6000.0 6500.0} 6880.0 1 1 1 7} {6750.0 7437.5 7280.0 - 7890.0 1 0 0 5} {8000.0 8437.5 - - 9150.0 0 0 0 4}} {0 0 2525.000p 0 2535.000p {vdd} 5525.000p {vdd} 5535.000p {vdd} 7275.000p {vdd} 7285.000p 0} {0 0 2525.000p 0 2535.000p 0 5525.000p 0 5535.000p {vdd} 7275.000p {vdd} 7285.000p 0} {2980.000p 0 2981.000p 1 3400.000p 1 3401.000p 0 4480.000p 0 4481.000p 1 4900.000p 1 4901.000p 0 5980.000p 0 5981.000p 1 6650.000p 1 6651.000p 0 7900.000p 0 7901.000p 1 8400.000p 1 8401.000p 0}}

test tdc-plan-c-cal-assert {a calibration window before an assertion is read before TRST rises} -body {
    set p [tdc::plan_c [list [dict create kind hold u 80.0 hold 1] [dict create kind norm u 80.0 cal {1 0}] [dict create kind hold u 30.0 assert 1]]]
    lassign [dict get $p cycles] c0 c1 c2
    # the window ends at 3250, read at 3630; TRST rises at the next REF less alead (60 ps), 30 ps after the read
    list [dict get $c1 pre] [expr {[dict get $c2 r] - $tdc::alead}]
} -result {3630.0 3660.0}

test tdc-plan-c-release-low {a release of a TRST that is low is refused} -body {
    tdc::plan_c [list [dict create kind hold u 80.0 hold 1] [dict create kind release u 80.0 release 50.0]]
} -returnCodes error -match glob -result {*not asserted*}

test tdc-plan-c-release-late {a release after REF's fall is refused} -body {
    tdc::plan_c [list [dict create kind release u 80.0 release 600.0]]
} -returnCodes error -match glob -result {*not between*}

test tdc-plan-c-assert-high {an assertion of a TRST that is high is refused} -body {
    tdc::plan_c [list [dict create kind hold u 80.0] [dict create kind hold u 80.0 assert 1]]
} -returnCodes error -match glob -result {*already high*}

test tdc-plan-c-cal-bad {a cal that is not {CAL CALW} is refused} -body {
    tdc::plan_c [list [dict create kind hold u 80.0 hold 1] [dict create kind norm u 80.0 cal {1}]]
} -returnCodes error -match glob -result {*not {CAL CALW}*}

test tdc-plan-c-cal-free {a free run with CAL high is refused} -body {
    tdc::plan_c [list [dict create kind hold u 80.0 hold 1] [dict create kind norm u 80.0 cal {1 0}] [dict create kind free u 80.0 stop 2000.0]]
} -returnCodes error -match glob -result {*free run with CAL*}

test tdc-release-points {eight releases from 20 ps before REF to 140 ps after RT's launching edge (REF 80 ps before B, launch at B + T)} -body {
    tdc::release_points_c 80.0
} -result {-20.0 50.0 120.0 190.0 260.0 330.0 400.0 470.0}

test tdc-release-points-near {a REF lead within flop 1's reach of its edge is refused} -body {
    tdc::release_points_c 10.0
} -returnCodes error -match glob -result {*does not launch*}

test tdc-plan-release {deck R: a reset, eight releases each after a reset and before two reads, the last one setting CAL; then the calibration windows} -body {
    set specs [tdc::plan_release 3]
    set n {}
    foreach s $specs { dict incr n [dict get $s kind] }
    set rel [lmap s $specs { expr {[dict exists $s release] ? [dict get $s release] : [continue]} }]
    set p [tdc::plan_c $specs]
    set what {}; set inwin 1; set groups {}
    foreach c [dict get $p cycles] {
        set w [expr {[dict get $c cal_rise] && [dict get $c cal_fall] ? ([dict get $c calw_fall] ? "cal2" : "cal1") : [dict get $c kind]}]
        dict incr what $w
        # each release between 20 ps before REF and 140 ps after RT's launching edge
        if {[dict exists $c release] && ([dict get $c release] < -20.0 || [dict get $c r] + [dict get $c release] > [dict get $c launch] + 140.0 + 1e-9)} { set inwin 0 }
        if {[dict exists $c group]} { dict incr groups [dict get $c group] }
    }
    list $n [llength [lmap s $specs { expr {[dict exists $s assert] ? 1 : [continue]} }]] $rel $what $inwin $groups \
        [lmap c [dict get $p cycles] { expr {[dict exists $c tcal] ? [dict get $c kind] : [continue]} }]
} -result {{hold 8 release 8 after 14 cal 6} 7 {-20.0 50.0 120.0 190.0 260.0 330.0 400.0 470.0} {hold 8 release 8 after 14 cal1 3 cal2 3} 1 {1 4 2 4 3 4 4 4 5 4 6 4 7 4 8 4} {release cal}}

test tdc-classify-c {compressed reads: the calibration window after this cycle's own REF fall; a REF window and a calibration window read together are mixed} -body {
    set cs [list [cyc 0 hold 23 trst_rise 1 trst_fall 1 cread 1] [cyc 1 release 80 trst_rise 1 release 50.0 cread 1] [cyc 2 after 150 cread 1] \
                 [cyc 3 after 270 cal_fall 1 cread 1] [cyc 4 cal 328 cal_rise 1 cal_fall 1 cread 1] [cyc 5 cal 444 cal_rise 1 cal_fall 1 calw_fall 1 cread 1] \
                 [cyc 6 cal 444 cal_rise 1 cread 1]]
    lmap c [tdc::classify $cs] { list [dict get $c what] [dict get $c code] }
} -result {{reset {}} {partial 57} {ref 70} {mixed 120} {cal1 58} {cal2 116} {none 0}}

test tdc-judge-release {a release is counted from the reset read (an uncounted edge in it is wrong); a code after it is printed, not judged} -body {
    # P0 rises at U = 62, 124, 186 and P15 at 46, 108, 170: from 23 to 70 one each, to 200 two more
    set ok [list [cyc 0 hold 23 trst_rise 1 trst_fall 1 cread 1] [cyc 1 release 70 trst_rise 1 release 50.0 cread 1 ne0 1 neM 1] \
                 [cyc 2 after 200 unjudged 1 cread 1 ne0 2 neM 2]]
    set j1 [tdc::judge [tdc::classify $ok] 0.2 9.0]
    set lost [lreplace $ok 1 1 [cyc 1 release 70 trst_rise 1 release 50.0 cread 1 ne0 2 neM 1]]
    set j2 [tdc::judge [tdc::classify $lost] 0.2 9.0]
    list [dict get $j1 wrong] [dict get $j1 edgesA] [dict get $j1 edgesB] [llength [dict get $j1 first]] \
         [dict get $j2 wrong] [dict get $j2 lostA] [dict keys [dict get $j2 bad_of]]
} -result {0 {3 3} {3 3} 1 1 1 1}

test tdc-cal-k {K: the mean of the two-period codes less that of the one-period codes} -body {
    tdc::cal_k {58 59 58 58} {116 117 116 117}
} -result 58.25

test tdc-cal-k-empty {no codes of one window: error} -body {
    tdc::cal_k {58 59} {}
} -returnCodes error -match glob -result {*both windows*}

test tdc-plan-line {deck L: reset, one conversion, four intervals, the scan, the free run, one conversion} -body {
    set n {}
    foreach s [tdc::plan_line 4 8000.0] { dict incr n [dict get $s kind] }
    set n
} -result {hold 1 norm 2 A 4 B 4 C 4 D 4 scan 8 free 1}

test tdc-plan-equiv {deck P: the first conversions of deck L at the product's spacing} -body {
    set p [tdc::plan [tdc::plan_equiv 4]]
    list [lmap c [dict get $p cycles] {dict get $c kind}] [dict get [lindex [dict get $p cycles] 2] r]
} -result {{hold norm A A A A B B B B} 8950.0}

test tdc-plan-conv {deck C: edge tests placed across P0's rise, then the half-step window} -body {
    # a line of 0.25 steps/ps and 5 steps; the ring at 10.5 steps after the first conversion
    lassign [tdc::plan_conv 0.25 5.0 9.0 10.5 16] specs wF
    set phi 10.5; set fin {}; set n {}
    foreach s [lrange $specs 2 end] {
        dict incr n [dict get $s kind]
        set u [dict get $s u]
        set w [expr {[dict get $s kind] eq "edge" && $u <= 9.0 ? 500.0 + $u : 250.0 + $u}]
        set phi [expr {$phi + 0.25 * $w + 5.0}]
        if {[dict get $s kind] eq "edge"} { lappend fin [format %.2f [expr {fmod($phi + 62.0 * 10 + 31.0, 62.0) - 31.0}]] }
    }
    list $fin [format %.3f [expr {fmod(0.25 * $wF + 5.0, 1.0)}]] [dict get $n F] [dict get $n edge]
} -result {{-2.25 -1.75 -1.25 -0.75 -0.25 0.25 0.75 1.25 1.75 2.25} 0.500 16 10}

test tdc-aperture {flop 1's decision between the last lead taken at B and the first that is not} -body {
    set ms {}
    foreach u {16.0 14.0 12.0 10.0 8.0} j {1 1 1 2 2} { lappend ms [dict create kind scan u $u B 1000.0 e [expr {1000.0 + $j * 250.0}]] }
    tdc::aperture $ms
} -result {11.0 {16.0 1 14.0 1 12.0 1 10.0 2 8.0 2}}

test tdc-line-points-one {one advance an interval when the caller asks one (the tdcn bench's pairs): no standard error} -body {
    set ms {}; set adv {}
    foreach name {A A B B C C D D} W {280 280 305 305 330 330 355 355} A {60.0 "" 66.0 "" 72.0 "" 78.0 ""} {
        lappend ms [dict create kind $name]
        lappend adv [expr {$A eq "" ? "" : [dict create A $A W $W]}]
    }
    lassign [tdc::line_points $ms $adv 1] pts spread se
    list [lmap x $pts {format %.2f $x}] $spread $se
} -result {{280.00 60.00 305.00 66.00 330.00 72.00 355.00 78.00} {0.0 0.0 0.0 0.0} {}}

test tdc-line-points-one-missing {an interval without its one advance is refused} -body {
    tdc::line_points [list [dict create kind A] [dict create kind B]] [list [dict create A 60.0 W 280] ""] 1
} -returnCodes error -match glob -result {*interval B has 0 conversions with a continuous advance; at least one is needed}

test tdc-plan-c-forcer-trim {fg_from opens the forcer after REF's rise, fg_after closes a free run's sooner; without them the plan is unchanged} -body {
    set hold [dict create kind hold u 80.0 hold 1 high 500.0]
    set a [tdc::plan_c [list $hold [dict create kind norm u 80.0] [dict create kind free u 80.0 stop 1000.0] [dict create kind norm u 80.0]]]
    set b [tdc::plan_c [list $hold [dict create kind norm u 80.0 fg_from 60.0] [dict create kind free u 80.0 stop 1000.0 fg_after 150.0] [dict create kind norm u 80.0]]]
    list [lrange [dict get $a fg] 2 17] [lrange [dict get $b fg] 2 17] [expr {[dict get $a ref] eq [dict get $b ref] && [dict get $a ckv] eq [dict get $b ckv]}]
} -result {{1900.000p 0 1901.000p 1 2400.000p 1 2401.000p 0 3400.000p 0 3401.000p 1 4720.000p 1 4721.000p 0} {1980.000p 0 1981.000p 1 2400.000p 1 2401.000p 0 3400.000p 0 3401.000p 1 4570.000p 1 4571.000p 0} 1}

cleanupTests

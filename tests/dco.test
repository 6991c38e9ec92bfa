# Tests of the DCO bench's arithmetic and deck writing (scripts/lib/dco.tcl), on small hand-made
# data whose answer is known, and of each error path. No simulation runs here.
package require tcltest
namespace import tcltest::*

# dco.tcl reads PDK_ROOT through spice.tcl; any value serves here.
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nokit }
source [file join [file dirname [file normalize [info script]]] .. scripts lib dco.tcl]

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }

# ---- codes and PWL
test bits-1 {bits, most significant first} { dco::bits 19 5 } {1 0 0 1 1}
test bits-2 {bits of 255 in 8} { dco::bits 255 8 } {1 1 1 1 1 1 1 1}
test bits-3 {a code that does not fit is an error} -body { dco::bits 32 5 } -returnCodes error -match glob -result {*does not fit*}
test bits-4 {a negative code is an error} -body { dco::bits -1 5 } -returnCodes error -match glob -result {*does not fit*}

test pwl-1 {a bit that never changes is one point} { dco::pwl_bit {1 1 1} {0 2 4} 0.7 } {pwl(0 0.7)}
test pwl-2 {edges at segment starts, 20 ps long} {
    dco::pwl_bit {0 1 1 0} {0 2.0 4.5 7.0} 0.7
} {pwl(0 0.0 2.0000n 0.0 2.0200n 0.7 7.0000n 0.7 7.0200n 0.0)}
test pwl-3 {values and starts must agree} -body { dco::pwl_bit {0 1} {0} 0.7 } -returnCodes error -match glob -result {*2 values for 1 segments*}

test tmax-1 {longest period grows with the band} { expr {[dco::tmax_ns 31] > [dco::tmax_ns 0]} } 1

# ---- overlap: three bands, 1 GHz wide each, known overlaps
set curves {{0 4.0e9 5.0e9} {1 3.5e9 4.5e9} {2 3.2e9 4.0e9}}
test overlap-1 {least overlap of adjacent bands, share of the narrower} {
    set r [dco::overlap $curves 3.3e9 4.8e9]
    list [near [dict get $r overlap_pct] 50.0] [dict get $r worst_pair] [dict get $r covers]
} {1 {0 1} 1}
test overlap-2 {band 1 to 2: 0.5 GHz over the 0.8 GHz band is 62.5 %} {
    set r [dco::overlap [lrange $curves 1 2] 3.3e9 4.4e9]
    near [dict get $r overlap_pct] 62.5
} 1
test overlap-3 {order of the list does not matter} {
    dict get [dco::overlap [lreverse $curves] 3.3e9 4.8e9] overlap_pct
} [dict get [dco::overlap $curves 3.3e9 4.8e9] overlap_pct]
test overlap-4 {bands outside the interval are left out} {
    dict get [dco::overlap [concat $curves {{3 2.0e9 2.9e9}}] 3.3e9 4.8e9] bands
} {0 1 2}
test overlap-5 {an interval not covered is reported} {
    dict get [dco::overlap $curves 3.0e9 5.5e9] covers
} 0
test overlap-6 {a gap between bands is a negative overlap} {
    set r [dco::overlap {{0 4.0e9 5.0e9} {1 3.0e9 3.8e9}} 3.0e9 5.0e9]
    near [dict get $r overlap_pct] -25.0
} 1
test overlap-7 {a missing band is an error} -body {
    dco::overlap {{0 4.0e9 5.0e9} {2 3.5e9 4.5e9}} 3.6e9 4.8e9
} -returnCodes error -match glob -result {*not adjacent*}
test overlap-8 {a band above the one before is an error} -body {
    dco::overlap {{0 4.0e9 5.0e9} {1 4.2e9 5.2e9}} 4.1e9 4.9e9
} -returnCodes error -match glob -result {*not monotonic*}
test overlap-9 {fine high not above fine low is an error} -body {
    dco::overlap {{0 5.0e9 4.0e9} {1 3.5e9 4.5e9}} 3.6e9 4.8e9
} -returnCodes error -match glob -result {*not above fine low*}
test overlap-10 {one band is not enough} -body { dco::overlap {{0 4.0e9 5.0e9}} 4.1e9 4.9e9 } \
    -returnCodes error -match glob -result {*at least two bands*}
test overlap-11 {no band in the interval is an error} -body { dco::overlap $curves 6.0e9 7.0e9 } \
    -returnCodes error -match glob -result {*fewer than two bands*}

# ---- band choice and guess
test nearest-1 {band whose mid frequency is nearest} { dco::nearest_band {{10 4.2e9} {11 4.07e9} {12 3.95e9}} 4.0e9 } 12
test nearest-2 {no band is an error} -body { dco::nearest_band {} 4.0e9 } -returnCodes error -match glob -result {*no band*}
test guess-1 {1/f is linear in band: halfway in period} {
    # periods 200 ps at band 0 and 400 ps at band 10: 4 GHz (250 ps) is band 2.5
    near [dco::band_guess {{0 5.0e9} {10 2.5e9}} 4.0e9] 2.5
} 1
test guess-2 {a target outside the samples is an error} -body { dco::band_guess {{0 5.0e9} {10 2.5e9}} 6.0e9 } \
    -returnCodes error -match glob -result {*outside the sampled bands*}
test guess-3 {one sample is an error} -body { dco::band_guess {{0 5.0e9}} 4.0e9 } -returnCodes error -match glob -result {*two samples*}

# ---- fine curve
test fine-1 {linear curve: step, range, monotonic} {
    set r [dco::fine_curve {{0 3.9e9} {128 4.028e9} {255 4.155e9}}]
    list [near [dict get $r step_hz] 1.0e6] [near [dict get $r range_hz] 255.0e6] [dict get $r monotonic]
} {1 1 1}
test fine-2 {a falling step is not monotonic} {
    dict get [dco::fine_curve {{0 3.9e9} {127 4.0e9} {128 3.99e9} {255 4.1e9}}] monotonic
} 0
test fine-3 {least and largest slope} {
    set r [dco::fine_curve {{0 0.0} {10 10.0} {20 40.0}}]
    list [near [dict get $r kmin_hz] 1.0] [near [dict get $r kmax_hz] 3.0]
} {1 1}
test fine-4 {a code given twice is an error} -body { dco::fine_curve {{0 1.0} {0 2.0}} } -returnCodes error -match glob -result {*given twice*}
test fine-5 {one code is an error} -body { dco::fine_curve {{0 1.0}} } -returnCodes error -match glob -result {*two codes*}

# ---- drift margin: mid 4.0 GHz, band step 100 MHz, after drift fine 255 reaches 4.08 GHz,
# fine 0 reaches 3.93 GHz: room 4.08 - 4.05 = 30 MHz above, 3.95 - 3.93 = 20 MHz below.
test drift-1 {least room on either side} { near [dco::drift_margin 4.0e9 100e6 4.08e9 3.93e9] 20e6 } 1
test drift-2 {lock lost: negative margin} { expr {[dco::drift_margin 4.0e9 100e6 4.04e9 3.93e9] < 0} } 1
test drift-3 {a band step that is not positive is an error} -body { dco::drift_margin 4.0e9 0 4.1e9 3.9e9 } \
    -returnCodes error -match glob -result {*not positive*}

# ---- fine code for a target
test finefor-1 {linear from mid} { dco::fine_for 4.0e9 1.0e6 4.0105e9 } 139
test finefor-2 {clamped high} { dco::fine_for 4.0e9 1.0e6 4.5e9 } 255
test finefor-3 {clamped low} { dco::fine_for 4.0e9 1.0e6 3.5e9 } 0
test finefor-4 {a gain that is not positive is an error} -body { dco::fine_for 4.0e9 -1.0 4.0e9 } \
    -returnCodes error -match glob -result {*not positive*}

# ---- results from a log
set log "fa_0 = 1.0e-9\nfb_0 = 3.0e-9\nvr_0 = 0.42 from= 1e-9 to= 3e-9\nidd_0 = -6.0e-3 from= 1e-9\nvdd_0 = 0.7\n"
test results-1 {frequency, rail, current and supply of a segment} {
    lassign [lindex [dco::results $log {{13 128}} 8] 0] b f fr vr idd vd
    list $b $f [near $fr 4.0e9] [near $vr 0.42] [near $idd 6.0e-3] [near $vd 0.7]
} {13 128 1 1 1 1}
test results-2 {a missing measure is an error} -body { dco::results $log {{13 128} {14 128}} 8 } \
    -returnCodes error -match glob -result {*no value for fa_1*}
test results-3 {no full cycle is an error} -body {
    dco::results "fa_0 = 3.0e-9\nfb_0 = 3.0e-9\nvr_0 = 0.4\nidd_0 = -1e-3\nvdd_0 = 0.7\n" {{0 0}} 8
} -returnCodes error -match glob -result {*no full cycle*}

test buffers-1 {duty cycle from rise and fall times} {
    set l "ckvt_tr = 8e-12\nckvt_tf = 7e-12\nckvc_tr = 9e-12\nckvc_tf = 8e-12\nout_r1 = 1.000e-9\nout_f1 = 1.130e-9\nout_r2 = 2.000e-9\nout_f2 = 2.130e-9\n"
    near [dict get [dco::buffer_figures $l] duty_pct] 52.0 1e-6
} 1

# ---- decks
set tmp [makeDirectory dco_test]
set net [makeFile ".subckt dco_stage A\n.ends\n" dco_test_cells.sp]
set ctx [dict create corner tt vdd 0.7 temp 25 dir $tmp header /nokit/header.sp netlist $net wscale 1]
test deck-1 {the bench's netlist must hold every DCO cell} -body {
    dco::deck $ctx $tmp {{0 0}} {tag t1}
} -returnCodes error -match glob -result {*lacks the leaf cells dco_band dco_fine dco_bias ckvbuf outbuf*}
set net2 [makeFile [join [lmap c [dco::cells_needed] {format ".subckt %s A\n.ends" $c}] \n] dco_test_cells2.sp]
dict set ctx netlist $net2
test deck-2 {a deck: one measure pair a segment, code lines, loads, trap} {
    set p [dco::deck $ctx $tmp {{0 255} {31 0}} {tag t2 ncyc 4 settle_ns 0.5}]
    set t [spice::slurp $p]
    list [regexp -all -line {^\.meas tran fa_\d} $t] [regexp -all -line {^\.meas tran fb_\d} $t] \
        [regexp -line {^vband4 BAND4 0 pwl\(0 0.0 } $t] [regexp -line {^vfine0 FINE0 0 pwl\(0 0.7 } $t] \
        [regexp -line {^cl_clkout CLKOUT 0 20f$} $t] [regexp -line {^\.options method=trap} $t] \
        [regexp -line {rise=5 td=} $t] [regexp -line { uic$} $t]
} {2 2 1 1 1 1 1 0}
test deck-3 {a start-up deck ramps VDD from zero with no operating point} {
    set p [dco::deck $ctx $tmp {{0 128}} {tag t3 ramp_ns 5.0 hold_ns 12.0 kick 1}]
    set t [spice::slurp $p]
    list [regexp -line {^vdd VDD 0 pwl\(0 0 5.0n 0.7\)$} $t] [regexp -line {^vkick KICK 0 pwl\(0 0 5.0n 0.7 17.0n 0.7 17.02n 0\)$} $t] \
        [regexp -line { uic$} $t] [regexp -line {^\.meas tran su_ppp pp v\(OUTP\)} $t]
} {1 1 1 1}
test deck-4 {a deck at another supply and temperature} {
    set t [spice::slurp [dco::deck $ctx $tmp {{5 128}} {tag t4 vdd 0.665 temp 20}]]
    list [regexp -line {^vdd VDD 0 0.665$} $t] [regexp -line {^\.temp 20$} $t]
} {1 1}
test deck-5 {steps: at least 50 a cycle at the deck's fastest band} {
    set t [spice::slurp [dco::deck $ctx $tmp {{0 0}} {tag t5}]]
    regexp -line {^\.tran ([0-9.]+)p} $t -> st
    expr {$st * 50 <= 1000.0 * [dco::tmax_ns 0] / 1.45}
} 1

cleanupTests

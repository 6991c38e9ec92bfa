# Tests of the DCO bench's arithmetic and deck writing (scripts/lib/dco.tcl) and of the bench's own
# procedures (scripts/dco.tcl), on small hand-made data whose answer is known, and of each error
# path. No simulation runs here.
package require tcltest
namespace import tcltest::*

# dco.tcl reads PDK_ROOT through spice.tcl; any value serves here.
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nokit }
source [file join [file dirname [file normalize [info script]]] .. scripts lib dco.tcl]
set ::dco_no_main 1
source [file join [file dirname [file normalize [info script]]] .. scripts dco.tcl]

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }

# ---- codes and PWL
test bits-1 {bits, most significant first} { dco::bits 19 5 } {1 0 0 1 1}
test bits-2 {bits of 255 in 8} { dco::bits 255 8 } {1 1 1 1 1 1 1 1}
test bits-5 {the nine-bit fine code: 256 is the ninth bit alone} { dco::bits 256 $dco::fine_bits } {1 0 0 0 0 0 0 0 0}
test bits-6 {511 fits nine bits, 512 does not} -body { list [dco::bits 511 9] [dco::bits 512 9] } -returnCodes error -match glob -result {*512 does not fit 9 bits*}
test bits-3 {a code that does not fit is an error} -body { dco::bits 32 5 } -returnCodes error -match glob -result {*does not fit*}
test bits-4 {a negative code is an error} -body { dco::bits -1 5 } -returnCodes error -match glob -result {*does not fit*}

test pwl-1 {a bit that never changes is one point} { dco::pwl_bit {1 1 1} {0 2 4} 0.7 } {pwl(0 0.7)}
test pwl-2 {edges at segment starts, 20 ps long} {
    dco::pwl_bit {0 1 1 0} {0 2.0 4.5 7.0} 0.7
} {pwl(0 0.0 2.0000n 0.0 2.0200n 0.7 7.0000n 0.7 7.0200n 0.0)}
test pwl-3 {values and starts must agree} -body { dco::pwl_bit {0 1} {0} 0.7 } -returnCodes error -match glob -result {*2 values for 1 segments*}

# ---- crossings of a window: a 4 GHz ring (250 ps)
test cycles-1 {count and frequency from the first period and the span} {
    set c [dco::cycles 0.25e-9 1.5e-9]
    list [dict get $c ncyc] [near [dict get $c f_hz] 4.0e9]
} {6 1}
test cycles-2 {a first period a little off still counts right} {
    dict get [dco::cycles 0.26e-9 1.5e-9] ncyc
} 6
test cycles-3 {the frequency is the mean over the span, not the first period} {
    near [dict get [dco::cycles 0.24e-9 1.0e-9] f_hz] 4.0e9
} 1
test cycles-4 {a first period that is not positive is an error} -body { dco::cycles 0.0 2.0e-9 } \
    -returnCodes error -match glob -result {*not positive*}
test cycles-5 {a window of one period is an error} -body { dco::cycles 0.25e-9 0.25e-9 } \
    -returnCodes error -match glob -result {*holds 1 period(s) only*}
test cycles-6 {a window of 2.4 first periods is an error (the count is not whole)} -body { dco::cycles 1.0e-9 2.4e-9 } \
    -returnCodes error -match glob -result {*not alike (2.40 first periods*}
test cycles-7 {a first period unlike the rest is an error} -body { dco::cycles 0.3e-9 1.0e-9 } \
    -returnCodes error -match glob -result {*not alike*}

# ---- period model: band 0 at 200 ps (fine 0) and 160 ps (fine max), band 31 at 500 and 400 ps
set probe {{31 511 2.5e9} {31 0 2.0e9} {0 0 5.0e9} {0 511 6.25e9}}
test model-1 {the model keeps both fine ends of both bands} {
    set m [dco::period_model $probe]
    lassign [dict get $m 0] b0 t0 b1 t1
    list $b0 [near $t0 200e-12] $b1 [near $t1 500e-12]
} {0 1 31 1}
test model-2 {a measured point comes back} {
    near [dco::predict_f [dco::period_model $probe] 31 511] 2.5e9
} 1
test model-3 {periods are straight in the band: band 15.5 at fine 0 is 350 ps} {
    near [dco::predict_f [dco::period_model $probe] 15.5 0] [expr {1.0 / 350e-12}]
} 1
test model-4 {and straight in the fine code: band 0 at 511/2 is 180 ps} {
    near [dco::predict_f [dco::period_model $probe] 0 255.5] [expr {1.0 / 180e-12}]
} 1
test model-5 {a fine end with one band is an error} -body { dco::period_model [lrange $probe 0 2] } \
    -returnCodes error -match glob -result {*two bands at fine 511*}
test model-6 {the same band twice is an error} -body { dco::period_model {{0 0 5e9} {0 0 5e9} {0 511 6e9} {31 511 2e9}} } \
    -returnCodes error -match glob -result {*two bands with frequencies*}
test window-1 {at least min_cycles periods} { near [dco::window_for 1.0e9 0.5] [expr {$dco::min_cycles}] } 1
test window-2 {never below the floor} { dco::window_for 8.0e9 1.2 } 1.2
test window-3 {no frequency is an error} -body { dco::window_for 0 } -returnCodes error -match glob -result {*no window*}

# ---- a period model from three bands: periods straight in the band at each fine end
# (fine 0: 200 + 10 b ps; fine 511: 180 + 9 b ps), sampled at bands 0, 16 and 31
proc per {b fine} { expr {$fine == 0 ? (200.0 + 10.0 * $b) * 1e-12 : (180.0 + 9.0 * $b) * 1e-12} }
set probe3 [lmap c {{0 511} {0 0} {16 0} {16 511} {31 511} {31 0}} {list {*}$c [expr {1.0 / [per {*}$c]}]}]
set m3 [dco::period_model $probe3]
test model-7 {three bands: every sampled point comes back} {
    lmap c {{0 511} {0 0} {16 0} {16 511} {31 511} {31 0}} { near [dco::predict_f $m3 {*}$c] [expr {1.0 / [per {*}$c]}] }
} {1 1 1 1 1 1}
test model-8 {three bands: band 7 and band 23 on their pieces} {
    list [near [dco::predict_f $m3 7 0] [expr {1.0 / 270e-12}]] [near [dco::predict_f $m3 23 511] [expr {1.0 / 387e-12}]]
} {1 1}
test model-9 {three bands: the parabola through them takes up a bowed middle band} {
    # band 16 at 380 ps at fine 0, not 360: the parabola through (0, 200), (16, 380), (31, 510)
    set m [dco::period_model [lreplace $probe3 2 2 [list 16 0 [expr {1.0 / 380e-12}]]]]
    set p8 [expr {200.0 * (8 - 16) * (8 - 31) / (16.0 * 31) + 380.0 * 8 * (8 - 31) / (16.0 * -15) + 510.0 * 8 * (8 - 16) / (31.0 * 15)}]
    list [near [dco::predict_f $m 16 0] [expr {1.0 / 380e-12}]] [near [dco::predict_f $m 8 0] [expr {1e12 / $p8}]] [expr {$p8 > 290.0}]
} {1 1 1}
test model-11 {four bands: the cubic through them} {
    # fine 0 at (0, 200), (8, 300), (16, 360), (31, 510) ps: the cubic gives band 4 257.6087 ps
    # and band 12 332.3913 ps (Lagrange's form worked out by hand)
    set m [dco::period_model [concat $probe3 [list [list 8 0 [expr {1.0 / 300e-12}]] [list 8 511 [expr {1.0 / 252e-12}]]]]]
    list [near [dco::predict_f $m 4 0] [expr {1.0 / 257.6087e-12}] 1e-6] [near [dco::predict_f $m 12 0] [expr {1.0 / 332.3913e-12}] 1e-6] \
        [near [dco::predict_f $m 8 511] [expr {1.0 / 252e-12}]]
} {1 1 1}
test model-12 {five bands: straight pieces between the nearest sampled bands} {
    set m [dco::period_model [concat $probe3 [list [list 8 0 [expr {1.0 / 300e-12}]] [list 8 511 [expr {1.0 / 252e-12}]] \
                                                 [list 24 0 [expr {1.0 / 440e-12}]] [list 24 511 [expr {1.0 / 396e-12}]]]]]
    list [near [dco::predict_f $m 4 0] [expr {1.0 / 250e-12}]] [near [dco::predict_f $m 12 0] [expr {1.0 / 330e-12}]]
} {1 1}
test model-10 {the fine code is straight between the fine ends at any band} {
    near [dco::predict_f $m3 10 255.5] [expr {1.0 / 285e-12}]
} 1

# ---- short windows: one period or more
test short-1 {a window holding one period reads that period} {
    set c [dco::cycles_short 0.25e-9 0.25e-9]
    list [dict get $c ncyc] [near [dict get $c f_hz] 4.0e9]
} {1 1}
test short-2 {two periods or more read as dco::cycles} {
    set c [dco::cycles_short 0.25e-9 0.75e-9]
    list [dict get $c ncyc] [near [dict get $c f_hz] 4.0e9]
} {3 1}
test short-3 {a last crossing between one and two periods on is an error} -body { dco::cycles_short 0.25e-9 0.40e-9 } \
    -returnCodes error -match glob -result {*not alike (1.60 first periods*}
test short-4 {a first period that is not positive is an error} -body { dco::cycles_short 0.0 0.5e-9 } \
    -returnCodes error -match glob -result {*not positive*}
test short-5 {results of short windows, and their failure named by code} {
    set l "t1_0 = 2.5e-10\nspan_0 = 2.5e-10\nvr_0 = 0.42\nidd_0 = -6e-3\nvdd_0 = 0.7\nt1_1 = 2.0e-10\nspan_1 = 4.0e-10\nvr_1 = 0.41\nidd_1 = -5e-3\nvdd_1 = 0.7\n"
    set r [dco::results_short $l {{3 0} {4 511}}]
    list [near [lindex $r 0 2] 4.0e9] [lindex $r 0 6] [near [lindex $r 1 2] 5.0e9] [lindex $r 1 6] [near [lindex $r 1 4] 5e-3]
} {1 1 1 2 1}
test short-6 {results of short windows: a missing period is an error naming the code} -body {
    dco::results_short "t1_0 = 2.5e-10\nspan_0 = 4.0e-10\nvr_0 = 0.4\nidd_0 = -1e-3\nvdd_0 = 0.7\n" {{7 0}}
} -returnCodes error -match glob -result {*segment 0 (band 7, fine 0)*not alike*}
test first-1 {probe windows read the first period alone} {
    set r [dco::results_first "t1_0 = 2.5e-10\nspan_0 = 1.3e-9\nt1_1 = 5.0e-10\nspan_1 = 5.0e-10\n" {{0 511 1.6 0.0} {31 0 1.6 0.15}}]
    list [lrange [lindex $r 0] 0 1] [near [lindex $r 0 2] 4.0e9] [lrange [lindex $r 1] 0 1] [near [lindex $r 1 2] 2.0e9]
} {{0 511} 1 {31 0} 1}
test first-2 {a probe window without a period is an error} -body { dco::results_first "span_0 = 1e-9\n" {{0 0}} } \
    -returnCodes error -match glob -result {*no value for t1_0*}

# ---- which bands the range deck measures (model m3: fine 0 at 200 + 10 b ps, fine 511 at 180 + 9 b ps)
test cover-1 {bands that meet 3.0 to 4.5 GHz, and one more each side} {
    # 3.0 GHz: 333.3 ps, reached at fine 511 up to band 17; 4.5 GHz: 222.2 ps, at fine 0 from band 3
    dco::cover_span $m3 3.0e9 4.5e9 0.0
} {2 18}
test cover-2 {a margin widens the prediction} {
    # 2.94 GHz: 340 ps, band 17.8 at fine 511; 4.59 GHz: 217.9 ps, band 1.8 at fine 0
    dco::cover_span $m3 3.0e9 4.5e9 0.02
} {1 18}
test cover-3 {the span stops at bands 0 and 31} { dco::cover_span $m3 1.5e9 6.0e9 0.0 } {0 31}
test cover-4 {no band in the interval is an error} -body { dco::cover_span $m3 8.0e9 9.0e9 0.0 } \
    -returnCodes error -match glob -result {*no band is predicted to meet*}
test mid-1 {mid codes near 4 GHz: band 6 (6.32 at 250 ps) and one more each side} {
    # the mid code 256 sits at 256/511 of the way: 189.98 + 9.499 b ps
    dco::mid_span $m3 4.0e9 0.025 0 31
} {5 7}
test mid-2 {mid codes stay within the measured span} { dco::mid_span $m3 4.0e9 0.025 6 18 } {6 7}
test mid-3 {none within the margin: the nearest and its neighbours} { dco::mid_span $m3 4.0e9 0.001 0 31 } {5 7}

test pass-1 {the range deck's order: fine 0 up the bands, then fine max, then f_low; one code at each bounding band} {
    lmap sg [dco::pass_plan $m3 {2 5} 1.12 4.0 0.3 0.1 1.6 2.7] {lrange $sg 0 1}
} {{2 0} {3 0} {4 0} {3 511} {4 511} {5 511} {31 0}}
test pass-2 {settling: none first, step1_ns for one band bit, step_ns for more, 0.6 jump_ns between 1.12 and 1.3, anchor_ns before f_low} {
    # (4, 0) at 240 ps to (3, 511) at 207 ps: 1.16; band 3 to 4 changes three bits, 4 to 5 one;
    # (5, 511) at 225 ps to (31, 0) at 510 ps
    lmap sg [dco::pass_plan $m3 {2 5} 1.12 4.0 0.3 0.1 1.6 2.7] {lindex $sg 3}
} {0.0000 0.1000 0.3000 2.4000 0.3000 0.1000 5.0000}
test pass-3 {f_low after a small step: down_ns before it (the fine code falls); a jump of more than 1.3 between the passes: jump_ns} {
    # (29, 0) at 490 ps to (25, 511) at 405 ps: 1.21; (30, 511) at 450 ps to (31, 0) at 510 ps: 1.13
    # is above 1.12: anchor_ns; with span {24 29}, (29, 511) at 441 ps: 1.16, anchor_ns too
    set p [dco::pass_plan $m3 {24 30} 1.12 4.0 0.3 0.1 1.6 2.7 1.3 6.0]
    set q [dco::pass_plan $m3 {24 30} 1.2 4.0 0.3 0.1 1.6 2.7 1.3 6.0]
    list [lrange [lindex $p 0] 0 1] [lrange [lindex $p 6] 0 1] [lindex $p 6 3] [lrange [lindex $p end] 0 1] [lindex $p end 3] [lindex $q end 3] [llength $p]
} {{24 0} {25 511} 2.4000 {31 0} 6.0000 0.8000 13}
test pass-4 {bands 0 and 31 at the span's ends: both fine ends of every band, (31, 0) once} {
    set p [dco::pass_plan $m3 {0 31} 1.12 4.0 0.3 0.1 1.6 2.7]
    list [llength [lsearch -all -exact [lmap sg $p {lrange $sg 0 1}] {31 0}]] [llength [lsearch -all -exact [lmap sg $p {lrange $sg 0 1}] {0 511}]] [llength $p]
} {1 1 64}
test pass-5 {windows: wp predicted periods read over one whole period, wlong over two for f_low} {
    set p [dco::pass_plan $m3 {2 5} 1.12 4.0 0.3 0.1 1.6 2.7]
    list [near [lindex $p end 2] [expr {2.7 * 0.510}] 1e-3] [lindex $p end 4] [near [lindex $p 0 2] [expr {1.6 * 0.220}] 1e-3] [lindex $p 0 4]
} {1 2 1 1}
test pass-6 {a mid code first, held through the prelude; the next code settles by its ratio} {
    # (3, 256) at 218.5 ps to (2, 0) at 220 ps: 1.007, the fine code falls: down_ns
    set p [dco::pass_plan $m3 {2 5} 1.12 4.0 0.3 0.1 1.6 2.7 1.3 5.0 3]
    list [lrange [lindex $p 0] 0 1] [lindex $p 0 3] [lrange [lindex $p 1] 0 1] [lindex $p 1 3] [llength $p]
} {{3 256} 0.0000 {2 0} 0.8000 8}
test bitsch-1 {band bits that change} { list [dco::bits_changed 7 8 5] [dco::bits_changed 4 5 5] [dco::bits_changed 29 31 5] } {4 1 1}
test interp-1 {the mid code from the two ends, the period linear in the code} {
    list [near [dco::fine_interp 4e9 5e9 0] 4e9] [near [dco::fine_interp 4e9 5e9 511] 5e9] \
        [near [dco::fine_interp 4e9 5e9 256] [expr {1.0 / (250e-12 - 256 / 511.0 * 50e-12)}]]
} {1 1 1}
test interp-2 {a frequency not positive is an error} -body { dco::fine_interp 0 5e9 256 } -returnCodes error -match glob -result {*two positive*}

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
test finefor-1 {linear from mid code 256} { dco::fine_for 4.0e9 1.0e6 4.0103e9 } 266
test finefor-5 {another mid code} { dco::fine_for 4.0e9 1.0e6 4.0103e9 128 } 138
test finefor-2 {clamped high at 511} { dco::fine_for 4.0e9 1.0e6 4.5e9 } 511
test finefor-3 {clamped low} { dco::fine_for 4.0e9 1.0e6 3.5e9 } 0
test finefor-4 {a gain that is not positive is an error} -body { dco::fine_for 4.0e9 -1.0 4.0e9 } \
    -returnCodes error -match glob -result {*not positive*}

# ---- results from a log: a window from 1 ns, 4 GHz, 6 periods
set log "c1_0 = 1.0e-9\nc2_0 = 1.25e-9\ncl_0 = 2.5e-9\nt1_0 = 2.5e-10\nspan_0 = 1.5e-9\nvr_0 = 0.42 from= 1e-9 to= 3e-9\nidd_0 = -6.0e-3 from= 1e-9\nvdd_0 = 0.7\n"
test results-1 {frequency, rail, current, supply and periods of a segment} {
    lassign [lindex [dco::results $log {{13 128 1.5}}] 0] b f fr vr idd vd n
    list $b $f [near $fr 4.0e9] [near $vr 0.42] [near $idd 6.0e-3] [near $vd 0.7] $n
} {13 128 1 1 1 1 6}
test results-2 {a missing measure is an error} -body { dco::results $log {{13 128} {14 128}} } \
    -returnCodes error -match glob -result {*no value for t1_1*}
test results-3 {a window without two periods is an error, naming its code} -body {
    dco::results "t1_0 = 2.5e-10\nspan_0 = 2.5e-10\nvr_0 = 0.4\nidd_0 = -1e-3\nvdd_0 = 0.7\n" {{0 0}}
} -returnCodes error -match glob -result {*segment 0 (band 0, fine 0)*period(s) only*}

test buffers-1 {duty cycle from rise and fall times} {
    set l "ckvt_tr = 8e-12\nckvt_tf = 7e-12\nckvc_tr = 9e-12\nckvc_tf = 8e-12\nout_r1 = 1.000e-9\nout_f1 = 1.130e-9\nout_r2 = 1.500e-9\nout_f2 = 1.630e-9\n"
    near [dict get [dco::buffer_figures $l] duty_pct] 52.0 1e-6
} 1
test buffers-2 {a first fall before the first rise: the high time ends at the next fall} {
    set l "ckvt_tr = 8e-12\nckvt_tf = 7e-12\nckvc_tr = 9e-12\nckvc_tf = 8e-12\nout_r1 = 1.100e-9\nout_f1 = 1.020e-9\nout_r2 = 1.600e-9\nout_f2 = 1.520e-9\n"
    near [dict get [dco::buffer_figures $l] duty_pct] 68.0 1e-6
} 1

# ---- decks
set tmp [makeDirectory dco_test]
set net [makeFile ".subckt dco_stage A\n.ends\n" dco_test_cells.sp]
set ctx [dict create corner tt vdd 0.7 temp 25 dir $tmp header /nokit/header.sp netlist $net wscale 1]
test deck-1 {the bench's netlist must hold every DCO cell} -body {
    dco::deck $ctx $tmp {{0 0}} {tag t1}
} -returnCodes error -match glob -result {*lacks the leaf cells dco_band dco_fdec dco_fine dco_bias ckvbuf outbuf*}
set net2 [makeFile [join [lmap c [dco::cells_needed] {format ".subckt %s A\n.ends" $c}] \n] dco_test_cells2.sp]
dict set ctx netlist $net2
test deck-2 {a deck: three crossings a segment in its window, nine fine lines, loads, trap} {
    set p [dco::deck $ctx $tmp {{0 255} {31 0 2.0}} {tag t2 settle_ns 0.5 window_ns 1.0}]
    set t [spice::slurp $p]
    list [regexp -all -line {^\.meas tran c1_\d when v\(OUTP\)=v\(OUTN\) rise=1 from} $t] [regexp -all -line {^\.meas tran cl_\d .* rise=last from} $t] \
        [regexp -all -line {^\.meas tran span_\d param='cl_\d-c1_\d'$} $t] \
        [regexp -line {^vband4 BAND4 0 pwl\(0 0.0 } $t] [regexp -line {^vfine0 FINE0 0 pwl\(0 0.7 } $t] \
        [regexp -line {^vfine8 FINE8 0 pwl\(0 0.0\)$} $t] [regexp -line {^vfine7 FINE7 0 pwl\(0 0.7 } $t] \
        [regexp -line {^cl_clkout CLKOUT 0 20f$} $t] [regexp -line {^\.options method=trap} $t] [regexp -line { uic$} $t]
} {2 2 2 1 1 1 1 1 1 0}
test deck-6 {windows: after the prelude and each settle, of the segment's own length} {
    set t [spice::slurp [dco::deck $ctx $tmp {{0 255} {31 0 2.0}} {tag t6 settle_ns 0.5 window_ns 1.0 prelude_ns 6.0}]]
    list [regexp -line {^\.meas tran c1_0 .* from=6.5000n to=7.5000n$} $t] [regexp -line {^\.meas tran c1_1 .* from=8.0000n to=10.0000n$} $t] \
        [regexp -line {^\.tran \S+ 10.0200n } $t] [regexp -line {^vband0 BAND0 0 pwl\(0 0.0 7.5000n 0.0 7.5200n 0.7\)$} $t]
} {1 1 1 1}
test deck-9 {a segment's own settling time, and an empty window taking the default} {
    set t [spice::slurp [dco::deck $ctx $tmp {{0 255 1.0 0.0} {31 0 2.0 0.05} {30 0 {} 4.0}} {tag t9 settle_ns 0.5 window_ns 1.5 prelude_ns 6.0}]]
    list [regexp -line {^\.meas tran c1_0 .* from=6.0000n to=7.0000n$} $t] [regexp -line {^\.meas tran c1_1 .* from=7.0500n to=9.0500n$} $t] \
        [regexp -line {^\.meas tran c1_2 .* from=13.0500n to=14.5500n$} $t] [regexp -line {^\.tran \S+ 14.5700n } $t]
} {1 1 1 1}
test deck-10 {read cross: one period from the first zero crossing to the third, or n from the first to the (2n + 1)th} {
    set t [spice::slurp [dco::deck $ctx $tmp {{0 255 1.0 0.0} {31 0 3.0 0.05 9}} {tag t10 read cross}]]
    list [regexp -line {^\.meas tran x1_0 when v\(OUTP\)=v\(OUTN\) cross=1 from=6.0000n to=7.0000n$} $t] \
        [regexp -line {^\.meas tran xn_0 when v\(OUTP\)=v\(OUTN\) cross=3 from} $t] [regexp -line {^\.meas tran tp_0 param='\(xn_0-x1_0\)/1'$} $t] \
        [regexp -line {^\.meas tran xn_1 when v\(OUTP\)=v\(OUTN\) cross=19 from=7.0500n to=10.0500n$} $t] [regexp -line {^\.meas tran tp_1 param='\(xn_1-x1_1\)/9'$} $t] \
        [regexp -all -line {^\.meas tran c1_} $t]
} {1 1 1 1 1 0}
test deck-nobuf {buffers 0: no buffer measures} {
    set t [spice::slurp [dco::deck $ctx $tmp {{0 255 1.0 0.0}} {tag t11 read cross buffers 0}]]
    list [regexp {ckvt_tr} $t] [regexp {out_r1} $t] [regexp {tp_0} $t]
} {0 0 1}
test deck-11 {the buffers read in a chosen segment's window} {
    set t [spice::slurp [dco::deck $ctx $tmp {{0 255 1.0 0.0} {31 0 3.0 0.05}} {tag t11 buf_seg 1}]]
    list [regexp -line {^\.meas tran ckvt_tr .* td=7.0500n .* td=7.0500n$} $t] [regexp -line {^\.meas tran out_r1 when v\(CLKOUT\)=0.35 rise=1 td=7.0500n$} $t]
} {1 1}
test deck-12 {a buffer segment that does not exist is an error} -body { dco::deck $ctx $tmp {{0 0}} {tag t12 buf_seg 1} } \
    -returnCodes error -match glob -result {*no segment 1 for the buffers*}
test deck-13 {a segment reading no period is an error} -body { dco::deck $ctx $tmp {{0 0 1.0 0.0 0}} {tag t13 read cross} } \
    -returnCodes error -match glob -result {*segment 0 reads 0 periods*}
test deck-3 {a start-up deck ramps VDD from zero with no operating point} {
    set p [dco::deck $ctx $tmp {{0 256}} {tag t3 ramp_ns 5.0 hold_ns 12.0 kick 1}]
    set t [spice::slurp $p]
    list [regexp -line {^vdd VDD 0 pwl\(0 0 5.0n 0.7\)$} $t] [regexp -line {^vkick KICK 0 pwl\(0 0 5.0n 0.7 17.0n 0.7 17.02n 0\)$} $t] \
        [regexp -line { uic$} $t] [regexp -line {^\.meas tran su_ppp pp v\(OUTP\) from=17.3000n} $t] [regexp -line {^\.nodeset} $t]
} {1 1 1 1 0}
test deck-7 {a start-up deck holds one segment} -body { dco::deck $ctx $tmp {{0 256} {1 256}} {tag t7 ramp_ns 5.0 hold_ns 12.0 kick 1} } \
    -returnCodes error -match glob -result {*one segment*}
test deck-8 {a deck needs a segment} -body { dco::deck $ctx $tmp {} {tag t8} } -returnCodes error -match glob -result {*needs a segment*}
test deck-4 {a deck at another supply and temperature} {
    set t [spice::slurp [dco::deck $ctx $tmp {{5 128}} {tag t4 vdd 0.665 temp 20}]]
    list [regexp -line {^vdd VDD 0 0.665$} $t] [regexp -line {^\.temp 20$} $t] [regexp -line {^vfine0 FINE0 0 pwl\(0 0.0\)$} $t] [regexp -line {^vfine7 FINE7 0 pwl\(0 0.665\)$} $t]
} {1 1 1 1}
test deck-supply {a supply of its own (the supply bench's ripple), a step given, a rawfile of a few vectors written once} {
    set t [spice::slurp [dco::deck $ctx $tmp {{11 227 30.4 0.0 1}} {tag t14 read cross buffers 0 prelude_ns 10.0 maxstep_ps 1.2255 supply {sin(0.7 0.005 1e+08 0 0 0)} raw {t14.raw {v(CLKOUT) v(VBP)}}}]]
    list [regexp -line {^vdd VDD 0 sin\(0.7 0.005 1e\+08 0 0 0\)$} $t] [regexp -line {^\.tran 1.226p 40.4200n 0 1.226p$} $t] \
        [regexp -line {^vfine0 FINE0 0 pwl\(0 0.7\)$} $t] \
        [regexp -line {^\.save i\(vdd\) v\(CLKOUT\) v\(OUTN\) v\(OUTP\) v\(VBP\) v\(VDD\) v\(xdco.VR\)$} $t] \
        [regexp -line {^write t14.raw i\(vdd\) v\(CLKOUT\)} $t] [regexp -line {^quit$} $t] [regexp -line {^\.endc$} $t]
} {1 1 1 1 1 1 1}
test deck-supply-2 {a start-up deck takes no supply of its own} -body {
    dco::deck $ctx $tmp {{0 256}} {tag t15 ramp_ns 5.0 hold_ns 12.0 kick 1 supply {sin(0.7 0.005 1e+08)}}
} -returnCodes error -match glob -result {*ramps its own supply*}
test deck-5 {steps: 55 a cycle at the deck's fastest frequency, 2.5 ps at most} {
    set a [spice::slurp [dco::deck $ctx $tmp {{0 0}} {tag t5a fmax_hz 10.0e9}]]
    set b [spice::slurp [dco::deck $ctx $tmp {{0 0}} {tag t5b fmax_hz 4.0e9}]]
    regexp -line {^\.tran ([0-9.]+)p} $a -> sa
    regexp -line {^\.tran ([0-9.]+)p} $b -> sb
    list [near $sa 1.818 1e-3] $sb
} {1 2.500}

test nodeset-1 {first guess: ring at half its rail, fine lines at the first code's levels} {
    set t [dco::nodeset 0.7 300]
    # 300 = 9 x 32 + 12: units 1..9 out (low), 10..15 in (high); bits 12 = 01100: BL2, BL3 low
    list [regexp {v\(xdco.P1\)=0.22 } $t] [regexp {v\(xdco.UL9\)=0 } $t] [regexp {v\(xdco.UL10\)=0.7 } $t] \
        [regexp {v\(xdco.BL2\)=0 } $t] [regexp {v\(xdco.BL1\)=0.7 } $t] [regexp {v\(xdco.BL4\)=0.7$} $t] [string match {.nodeset v(VBP)=0.3 *} $t]
} {1 1 1 1 1 1 1}

# ---- the bench's own procedures (scripts/dco.tcl)
test fat-1 {frequency at a code} { bench::f_at {{3 0 1.0} {3 511 2.0}} 3 511 } 2.0
test fat-2 {a code not measured is an error} -body { bench::f_at {{3 0 1.0}} 4 0 } -returnCodes error -match glob -result {*no result at band 4, fine 0*}
test mm-3 {dco::outside: the FinFETs of a skipped subcircuit keep no offset} {
    set src3 ".subckt a x\nN1 x g s VSS nmos_slvt l=20n nfin=2\n.ends a\n.subckt b x\nN2 x g s VSS nmos_rvt l=40n nfin=8\n.ends\nN3 x g s 0 nmos_lvt l=20n nfin=1"
    lassign [spice::mismatch_netlist $src3 0.015 {dco::outside {b}}] t n counts
    list $n $counts [regexp -line {^N1 .*delvtrand} $t] [regexp -line {^N2 .*delvtrand} $t] [regexp -line {^N3 .*delvtrand} $t]
} {2 {a 1 {} 1} 1 0 1}

# ---- the bench's checks on the range deck
test bounds-1 {bounding bands outside 3.0 to 4.5 GHz at their one fine end pass} {
    bench::check_bounds {{2 0 4.6e9} {3 0 4.3e9} {3 511 4.8e9} {4 0 2.8e9} {4 511 3.1e9} {5 511 2.95e9}} {2 5} 3.0e9 4.5e9
} {}
test bounds-2 {the fastest measured band reaching into the interval is an error} -body {
    bench::check_bounds {{2 0 4.4e9} {3 0 4.3e9} {3 511 4.8e9} {4 511 2.95e9}} {2 4} 3.0e9 4.5e9
} -returnCodes error -match glob -result {*band 2, the fastest measured, reaches down to 4.4000 GHz*}
test bounds-3 {the slowest measured band reaching into the interval is an error} -body {
    bench::check_bounds {{2 0 4.6e9} {3 511 3.3e9}} {2 3} 3.0e9 4.5e9
} -returnCodes error -match glob -result {*band 3, the slowest measured, reaches up to 3.3000 GHz*}
test bounds-4 {bands 0 and 31 need nothing beyond them} {
    bench::check_bounds {{0 0 4.0e9} {0 511 4.3e9} {31 0 1.5e9} {31 511 1.7e9}} {0 31} 3.0e9 4.5e9
} {}
test bounds-5 {a bounding band not measured is an error} -body {
    bench::check_bounds {{3 0 4.6e9}} {2 3} 3.0e9 4.5e9
} -returnCodes error -match glob -result {*no result at band 2, fine 0*}
test lock-1 {the band whose mid code is nearest 4 GHz, and the slower one beside it} {
    bench::lock_band {{12 4.15e9} {13 4.06e9} {14 3.97e9} {15 3.88e9}} 4.0e9
} {band 14 neighbour 15}
test lock-2 {at the span's slow end: the faster neighbour} {
    bench::lock_band {{12 4.15e9} {13 4.06e9} {14 3.98e9}} 4.0e9
} {band 14 neighbour 13}
test lock-3 {mid codes all above 4 GHz do not bracket it} -body {
    bench::lock_band {{12 4.25e9} {13 4.16e9} {14 4.07e9}} 4.0e9
} -returnCodes error -match glob -result {*do not bracket 4.000 GHz*}
test lock-4 {band 0 nearest needs no bracket} { bench::lock_band {{0 3.9e9} {1 3.8e9}} 4.0e9 } {band 0 neighbour 1}
test row-1 {a row at a code} { bench::row_at {{3 0 1.0 0.4} {3 511 2.0 0.41}} 3 511 } {3 511 2.0 0.41}
test row-2 {no row at a code is an error} -body { bench::row_at {{3 0 1.0}} 3 256 } -returnCodes error -match glob -result {*no result at band 3, fine 256*}

test cross-1 {read cross: the mean period, and the periods read} {
    set l "tp_0 = 2.5e-10\nvr_0 = 0.42\nidd_0 = -6e-3\nvdd_0 = 0.7\ntp_1 = 2.0e-10\nvr_1 = 0.41\nidd_1 = -5e-3\nvdd_1 = 0.7\n"
    set r [dco::results_cross $l {{3 0 0.5 0.05} {4 256 3.0 0.3 9}}]
    list [near [lindex $r 0 2] 4.0e9] [lindex $r 0 6] [near [lindex $r 1 2] 5.0e9] [lindex $r 1 6] [near [lindex $r 0 3] 0.42]
} {1 1 1 9 1}
test cross-2 {read cross: a period missing is an error} -body { dco::results_cross "vr_0 = 0.4\n" {{3 0}} } \
    -returnCodes error -match glob -result {*no value for tp_0*}
cleanupTests

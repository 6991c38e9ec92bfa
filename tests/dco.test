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
    list [regexp {v\(xdco.P1\)=0.21 } $t] [regexp {v\(xdco.UL9\)=0 } $t] [regexp {v\(xdco.UL10\)=0.7 } $t] \
        [regexp {v\(xdco.BL2\)=0 } $t] [regexp {v\(xdco.BL1\)=0.7 } $t] [regexp {v\(xdco.BL4\)=0.7$} $t] [string match {.nodeset v(VBP)=0.3 *} $t]
} {1 1 1 1 1 1 1}

# ---- the bench's own procedures (scripts/dco.tcl)
test fat-1 {frequency at a code} { bench::f_at {{3 0 1.0} {3 511 2.0}} 3 511 } 2.0
test fat-2 {a code not measured is an error} -body { bench::f_at {{3 0 1.0}} 4 0 } -returnCodes error -match glob -result {*no result at band 4, fine 0*}
set src [makeFile ".subckt a x y\nN1 x g s VSS nmos_slvt l=20n nfin=2\nNM2 d g x VDD pmos_rvt l=40n nfin=4\nR1 x y 10\n.ends" mm_src.spice]
test mm-1 {every FinFET line gets a threshold offset drawn per instance, nothing else does} {
    set dst [file join $tmp mm_dst.spice]
    set n [bench::mismatch_netlist $src $dst]
    set t [spice::slurp $dst]
    list $n [regexp -all -line {delvtrand=\{agauss\(0,0.015,1\)\}$} $t] [regexp -line {^R1 x y 10$} $t]
} {2 2 1}
test mm-3 {the FinFETs of a skipped subcircuit keep no offset} {
    set src3 [makeFile ".subckt a x\nN1 x g s VSS nmos_slvt l=20n nfin=2\n.ends a\n.subckt b x\nN2 x g s VSS nmos_rvt l=40n nfin=8\n.ends\nN3 x g s 0 nmos_lvt l=20n nfin=1" mm_src3.spice]
    set dst [file join $tmp mm_dst3.spice]
    set n [bench::mismatch_netlist $src3 $dst {b}]
    set t [spice::slurp $dst]
    list $n [regexp -line {^N1 .*delvtrand} $t] [regexp -line {^N2 .*delvtrand} $t] [regexp -line {^N3 .*delvtrand} $t]
} {2 1 0 1}
test mm-2 {a netlist without FinFETs is an error} -body {
    bench::mismatch_netlist [makeFile "R1 a b 1\n" mm_none.spice] [file join $tmp mm_none_dst.spice]
} -returnCodes error -match glob -result {*no FinFET line*}
test seed-1 {the header's seed is replaced} {
    set h [makeFile "* tt\n.option seed=1 \n.temp 25\n" hdr1.spice]
    bench::seeded_header $h [file join $tmp hdr1_s.spice] 505
    set t [spice::slurp [file join $tmp hdr1_s.spice]]
    list [regexp -all -line {^\.option seed=} $t] [regexp -line {^\.option seed=505\s*$} $t] [regexp -line {^\.temp 25$} $t]
} {1 1 1}
test seed-3 {options after the seed stay} {
    set h [makeFile "* tt\n.option seed=1 reltol=1e-4\n" hdr3.spice]
    bench::seeded_header $h [file join $tmp hdr3_s.spice] 202
    regexp -line {^\.option seed=202 reltol=1e-4$} [spice::slurp [file join $tmp hdr3_s.spice]]
} 1
test seed-2 {a header without a seed gets one} {
    set h [makeFile "* tt\n.temp 25\n" hdr2.spice]
    bench::seeded_header $h [file join $tmp hdr2_s.spice] 101
    regexp -line {^\.option seed=101$} [spice::slurp [file join $tmp hdr2_s.spice]]
} 1

cleanupTests

# Tests of the supply bench's arithmetic (scripts/lib/supply.tcl) on synthetic edge lists and
# waveforms whose answer is known, and of each error path. No simulation runs here.
package require tcltest
namespace import tcltest::*

if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nokit }
set ::supply_no_main 1
source [file join [file dirname [file normalize [info script]]] .. scripts supply.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# Edges of a clock of period T from time ph, n of them, with a sinusoidal TIE of peak a at fm
# (phase phi) added: t_k = ph + k T + a sin(2 pi fm (ph + k T) + phi).
proc clock {ph T n {a 0.0} {fm 100e6} {phi 0.0}} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$ph + $k * $T}]
        lappend out [expr {$t + $a * sin(2 * acos(-1) * $fm * $t + $phi)}]
    }
    return $out
}

# ---- the TIE of a rippled run against a clean one
# Clean: 250 ps from 1 ns; rippled: 250.02 ps (a slightly different period, 80 ppm) with a
# sinusoidal TIE of 6 ps peak at 100 MHz: 12 ps peak to peak once the line is removed. The TIE is
# a cosine about the window's middle (20 to 120 ns: phase pi/2 at time 0), which no straight line
# takes anything from, so 12 ps is the answer, to within the edges' sampling of the sinusoid (12.07 ps: the edges in the window end a quarter
# period of the clock before it, so the line is fitted a hair off the middle).
# (A sine about the middle would lose a part to the line: about 6/(2 pi N) of its peak at the
# window's ends over N periods.)
test tie-1 {a sinusoidal TIE of 6 ps peak on a slightly different period reads 12 ps peak to peak} {
    set c [clock 1e-9 250e-12 500]
    set r [clock 1e-9 250.02e-12 500 6e-12 100e6 [expr {acos(0)}]]
    set p [supply::pair $c $r 0.5e-9 20e-9 120e-9 test]
    set t [supply::tie $p 100e6]
    list [dict get $t n] [near [expr {1e12 * [dict get $t pp_s]}] 12.0 0.1] [near [dict get $t dper] 8e-5 2e-6]
} {400 1 1}
test tie-2 {the same TIE, its sign turned, a shorter period and an offset of 30 ps between the runs} {
    set c [clock 1e-9 250e-12 500]
    set r [lmap t [clock 1e-9 249.99e-12 500 6e-12 100e6 [expr {-acos(0)}]] {expr {$t + 30e-12}}]
    set t [supply::tie [supply::pair $c $r 0.5e-9 20e-9 120e-9 test] 100e6]
    near [expr {1e12 * [dict get $t pp_s]}] 12.0 0.1
} 1
test tie-3 {two equal runs: no added TIE} {
    set c [clock 1e-9 250e-12 500]
    dict get [supply::tie [supply::pair $c $c 0.5e-9 20e-9 120e-9 test] 100e6] pp_s
} 0.0
test tie-4 {a 4.2 GHz clock with 3 ps peak over three ripple periods (10 to 40 ns, a cosine about 25 ns): 6 ps} {
    set T [expr {1.0 / 4.2e9}]
    set c [clock 0.1e-9 $T 200]
    set r [clock 0.1e-9 [expr {$T * (1 + 2e-5)}] 200 3e-12 100e6 [expr {-acos(0)}]]
    near [expr {1e12 * [dict get [supply::tie [supply::pair $c $r 0.05e-9 10e-9 40e-9 test] 100e6] pp_s]}] 6.0 0.05
} 1
test tie-5 {the pairs follow by count from the anchor, however far the rippled run then moves} {
    # the rippled run drifts by 0.6 period over 10 ns and carries a 100 ps peak TIE besides
    set c [clock 1e-9 250e-12 100]
    set r [clock 1e-9 [expr {250e-12 * (1 + 0.015)}] 100 100e-12 100e6 [expr {acos(0)}]]
    set r [lmap t $r {expr {$t - 100e-12}}]
    set p [supply::pair $c $r 0.9e-9 10e-9 20e-9 test]
    list [llength $p] [near [lindex $p 0 0] 10e-9 1e-15] [expr {[lindex $p end 1] - [lindex $p end 0] > 125e-12}]
} {40 1 1}

test tie-6 {a sine about the window's middle over three periods: the joint line leaves its 6 ps, a line alone takes part of it} {
    set T [expr {1.0 / 4.2e9}]
    set c [clock 0.1e-9 $T 200]
    # sin(2 pi fm t) is odd about 25 ns, the middle of 10 to 40 ns
    set r [clock 0.1e-9 [expr {$T * (1 - 3e-5)}] 200 3e-12 100e6 0.0]
    set t [supply::tie [supply::pair $c $r 0.05e-9 10e-9 40e-9 test] 100e6]
    list [near [expr {1e12 * [dict get $t pp_s]}] 6.0 0.05] [near [expr {1e12 * [dict get $t tone_pp_s]}] 6.0 0.01] \
        [expr {1e12 * [dict get $t pp_line_s] > 6.3}] [near [dict get $t dper] -3e-5 1e-7]
} {1 1 1 1}
test tie-7 {a TIE at any phase over ten periods with 50 ppm between the runs: 2 x 5 ps} {
    set c [clock 1e-9 250e-12 500]
    set r [clock 1e-9 [expr {250e-12 * (1 + 5e-5)}] 500 5e-12 100e6 2.2]
    set t [supply::tie [supply::pair $c $r 0.5e-9 20e-9 120e-9 test] 100e6]
    list [near [expr {1e12 * [dict get $t pp_s]}] 10.0 0.05] [near [dict get $t dper] 5e-5 1e-7]
} {1 1}
test linetone-1 {the fit of a line and a tone recovers them} {
    set xs {}; set ys {}
    for {set k 0} {$k < 300} {incr k} {
        set x [expr {5e-9 + $k * 0.1e-9}]
        lappend xs $x
        lappend ys [expr {2.0 + 3e8 * ($x - 19.95e-9) + 0.5 * cos(2 * acos(-1) * 1e8 * $x) - 0.25 * sin(2 * acos(-1) * 1e8 * $x)}]
    }
    lassign [supply::line_tone $xs $ys 1e8] a b cc ss
    list [near $a 2.0 1e-9] [near $b 3e8 1e-3] [near $cc 0.5 1e-9] [near $ss -0.25 1e-9]
} {1 1 1 1}
test linetone-2 {too short a span to tell a tone from a line fails} -body {
    supply::line_tone {0 1e-9 2e-9 3e-9 4e-9} {0 1 2 3 4} 1e8
} -returnCodes error -match glob -result {*too few to tell it from a line*}

test band-1 {the band of the target's period on the parabola through three bands (the tt probe's readings)} {
    # periods 176.8, 288.6 and 417.0 ps: T = 176.8 + 6.176 b + 0.0508 b^2 ps meets 250 ps at 10.88
    format %.2f [supply::band_parabola {{16 3.465e9} {0 5.657e9} {31 2.398e9}} 4.0e9]
} 10.88
test band-2 {on a straight line in period the parabola is that line} {
    # periods 200, 260, 320 ps at bands 0, 10, 20: 250 ps at band 8 1/3
    format %.4f [supply::band_parabola [list {0 5e9} [list 10 [expr {1e12 / 260.0}]] [list 20 [expr {1e12 / 320.0}]]] 4.0e9]
} 8.3333
test band-3 {a target outside the bands fails} -body { supply::band_parabola {{16 3.465e9} {0 5.657e9} {31 2.398e9}} 6.0e9 } \
    -returnCodes error -match glob -result {*outside the probe's bands*}

# ---- what must fail loudly
test tie-miss-1 {a missing edge in the rippled run fails} -body {
    set c [clock 1e-9 250e-12 500]
    set r [lreplace [clock 1e-9 250e-12 500] 200 200]
    supply::pair $c $r 0.5e-9 20e-9 120e-9 CLKOUT
} -returnCodes error -match glob -result {*CLKOUT (rippled run)*2.00 periods (a missing or extra edge*}
test tie-miss-2 {a missing edge in the clean run fails} -body {
    set c [lreplace [clock 1e-9 250e-12 500] 100 100]
    supply::pair $c [clock 1e-9 250e-12 500] 0.5e-9 20e-9 120e-9 CLKOUT
} -returnCodes error -match glob -result {*CLKOUT (clean run)*missing or extra edge*}
test tie-miss-3 {no edges fail} -body {
    supply::pair {} {} 0.5e-9 20e-9 120e-9 CLKOUT
} -returnCodes error -match glob -result {*0 rising edge(s) in the window: no running clock*}
test tie-miss-4 {a rippled run that ends early fails} -body {
    set c [clock 1e-9 250e-12 500]
    set r [clock 1e-9 250e-12 300]
    supply::pair $c $r 0.5e-9 20e-9 120e-9 CLKOUT
} -returnCodes error -match glob -result {*ended early*}
test tie-miss-5 {a clean run that ends before the window's end fails} -body {
    set c [clock 1e-9 250e-12 300]
    supply::pair $c $c 0.5e-9 20e-9 120e-9 CLKOUT
} -returnCodes error -match glob -result {*before its end (the run ended early?)*}
test tie-miss-6 {runs that do not start alike (half a period apart at the anchor) fail} -body {
    set c [clock 1e-9 250e-12 500]
    set r [clock 1.125e-9 250e-12 500]
    supply::pair $c $r 0.5e-9 20e-9 120e-9 CLKOUT
} -returnCodes error -match glob -result {*the runs do not start alike*}

test window-1 {ten whole ripple periods} { supply::check_window 30e-9 130e-9 100e6 10 } 10
test window-2 {nine ripple periods are fewer than ten} -body { supply::check_window 30e-9 120e-9 100e6 10 } \
    -returnCodes error -match glob -result {*9 whole ripple period(s), fewer than 10*}
test window-3 {a window that is not whole ripple periods fails} -body { supply::check_window 30e-9 135e-9 100e6 10 } \
    -returnCodes error -match glob -result {*10.5000 ripple periods, not a whole number*}
test window-4 {the short form's three periods} { supply::check_window 10e-9 40e-9 100e6 3 } 3

# ---- the line and the helpers
test line-1 {a straight line is found exactly} {
    lassign [supply::line {0 1 2 3} {1 3 5 7}] a b
    list [near $a 2 1e-12] [near $b 1 1e-12]
} {1 1}
test line-2 {a line through one abscissa fails} -body { supply::line {1 1} {2 3} } -returnCodes error -match glob -result {*one abscissa*}
test detrend-1 {the best line through four points (slope 2.2, intercept 1.2) leaves -0.2, 0.6, -0.6, 0.2} {
    set r [supply::detrend {0 1 2 3} {1 4 5 8}]
    list [near [supply::pp $r] 1.2 1e-12] [near [lindex $r 1] 0.6 1e-12]
} {1 1}

test rises-1 {rising crossings are interpolated between points} {
    supply::rises {0 1 2 3 4} {0 1 0 1 0} 0.5
} {0.5 2.5}
test rises-2 {a value at the level counts once, as it is reached} {
    supply::rises {0 1 2 3} {0 0.5 1 0} 0.5
} {1.0}

test delays-1 {a buffer's delay edge by edge} {
    supply::delays {0 10 20 30} {3 13 24} 8 test
} {{3 3} {13 3} {24 4}}
test delays-2 {an output edge with no input edge close before it fails} -body {
    supply::delays {0 10} {3 19} 8 test
} -returnCodes error -match glob -result {*no input edge within*}

# ---- the tone at 100 MHz, on points of uneven spacing
test tone-1 {a 5 mV sine at 100 MHz on 0.7 V reads 5 mV, and a 4 GHz tone beside it is rejected} {
    set t {}; set x {}
    set tt 0.0
    set k 0
    while {$tt <= 50e-9} {
        lappend t $tt
        lappend x [expr {0.7 + 0.005 * sin(2 * acos(-1) * 100e6 * $tt) + 0.05 * sin(2 * acos(-1) * 4e9 * $tt)}]
        set tt [expr {$tt + ($k % 2 ? 1.0e-12 : 1.5e-12)}]
        incr k
    }
    set c [supply::tone $t $x 100e6 10e-9 40e-9]
    list [near [expr {1e3 * [supply::amp $c]}] 5.0 0.01] [near [lindex $c 0] 0.0 1e-5] [near [lindex $c 1] 0.005 1e-5]
} {1 1 1}
test tone-2 {the difference of two tones} {
    supply::amp [supply::csub {0.003 0.004} {0.0 0.0}]
} 0.005

test means-1 {the mean over each period} {
    supply::period_means {0 1 2 3 4} {0 2 0 2 0} {0 2 4}
} {1.0 1.0}
test means-2 {edges between points} {
    supply::period_means {0 2 4} {0 2 4} {1 3}
} {2.0}


# ---- the probe's search for the two bands about the target (supply::next_band)
test nextband-1 {band b0 below the target: one band lower} {
    supply::next_band 9 3.998e9 3.86e9 4.0e9 {}
} 8
test nextband-2 {band b0+1 above the target: one band higher} {
    supply::next_band 7 4.31e9 4.15e9 4.0e9 {}
} 8
test nextband-3 {the pair brackets the target: it will do} {
    supply::next_band 8 4.153e9 3.99e9 4.0e9 {}
} {}
test nextband-4 {a move back to a pair tried (band 9 read 3.9980 GHz, then 4.0002): the pair in hand} {
    supply::next_band 8 4.1532e9 4.0002e9 4.0e9 {9}
} {}
test nextband-5 {the span's ends} {
    list [supply::next_band 0 3.9e9 3.7e9 4.0e9 {}] [supply::next_band 30 4.3e9 4.1e9 4.0e9 {}]
} {{} {}}

cleanupTests

# Tests of the closed-loop measurements on hand-made waveforms whose answers are known.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib loopmeas.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# An ideal clock of period T as a sampled triangle-free ramp: y rises through 0.5 at k*T + d.
proc clock_rows {T d n {dt 1e-12}} {
    set rows {}
    for {set t 0.0} {$t < $n*$T} {set t [expr {$t + $dt}]} {
        set ph [expr {fmod($t - $d + 10*$T, $T) / $T}]
        lappend rows [list $t [expr {$ph < 0.5 ? 1.0 : 0.0}]]
    }
    return $rows
}

test edges-1 {rising crossings are interpolated between samples} {
    set rows {{0 0} {1 0} {2 1} {3 1} {4 0} {5 0.25} {6 0.75}}
    loopmeas::edges $rows 0.5
} {1.5 5.5}

test edges-2 {no crossing gives an empty list} {
    loopmeas::edges {{0 0} {1 0.2} {2 0.1}} 0.5
} {}

test window-1 {edges inside a half-open window} {
    loopmeas::window {1 2 3 4} 2 4
} {2 3}

test phase-1 {delay to the next output edge} {
    loopmeas::phase_offsets {0 10 20} {1 2 11 12 21}
} {1 1 1}

test phase-2 {a reference edge with no later output edge is an error} -body {
    loopmeas::phase_offsets {0 10} {1 2}
} -returnCodes error -match glob -result {*no output edge*}

test phasepp-1 {peak-to-peak of offsets} {
    near [loopmeas::phase_pp {1.0e-12 3.0e-12 2.0e-12} 250e-12] 2e-12 1e-18
} 1

test phasepp-2 {offsets on both sides of an edge are unwrapped on the circle} {
    near [loopmeas::phase_pp {249e-12 1e-12 0.5e-12} 250e-12] 2e-12 1e-18
} 1

test phasepp-3 {one sample is an error} -body {
    loopmeas::phase_pp {1e-12} 250e-12
} -returnCodes error -match glob -result {*fewer than two*}

test tie-1 {a perfect clock has zero TIE and the right period} {
    lassign [loopmeas::tie {1.0 3.0 5.0 7.0}] t0 T x
    list $t0 $T [expr {max(abs([lindex $x 0]), abs([lindex $x 3]))}]
} {1.0 2.0 0.0}

test tie-2 {too few edges is an error} -body {
    loopmeas::tie {1 2}
} -returnCodes error -match glob -result {*fewer than three*}

# A 4 GHz carrier phase-modulated at 250 MHz with beta = 0.02 rad: sidebands at
# 20 log10(0.01) = -40 dBc.
proc pm_edges {beta fm n} {
    set pi [expr {acos(-1)}]
    set T 250e-12
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$k*$T}]
        lappend out [expr {$t - $beta/(2*$pi) * $T * sin(2*$pi*$fm*$t)}]
    }
    return $out
}

test spur-1 {a known phase modulation reads its sideband level} {
    set d [loopmeas::sideband_dbc [pm_edges 0.02 250e6 512] 250e6]
    near $d -40.0 0.1
} 1

test spur-2 {an unmodulated clock has no spur} {
    expr {[loopmeas::spur_dbc [pm_edges 0.0 250e6 512] 250e6] < -200}
} 1

test spur-3 {the worst of the harmonics is taken} {
    set e1 [pm_edges 0.002 250e6 512]
    set e2 [pm_edges 0.02 500e6 512]
    set e {}
    set k 0
    foreach a $e1 b $e2 { lappend e [expr {$a + $b - $k*250e-12}]; incr k }
    near [loopmeas::spur_dbc $e 250e6] -40.0 0.2
} 1

test spur-4 {a linear frequency error does not read as a spur} {
    set e {}
    for {set k 0} {$k < 512} {incr k} { lappend e [expr {$k*250.01e-12}] }
    expr {[loopmeas::spur_dbc $e 250e6] < -200}
} 1

test power-1 {average power of a constant current} {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} { lappend rows [list [expr {$k*1e-9}] -0.01] }
    near [loopmeas::mean_power $rows 0.7 10e-9 90e-9] 0.007 1e-12
} 1

test power-2 {a window with no samples is an error} -body {
    loopmeas::mean_power {{0 -0.01} {1e-9 -0.01}} 0.7 5e-9 6e-9
} -returnCodes error -match glob -result {*no supply samples*}

cleanupTests

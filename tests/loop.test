# Tests of the loop bench's judging (loop::judge) on made-up waveforms whose answers are known.
package require tcltest
namespace import tcltest::*
set ::loop_no_main 1
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join [file dirname [file normalize [info script]]] .. scripts loop.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# A CLKOUT of FCW x fref with a phase modulation beta at fm, as a sine sampled every dt, with a
# supply current of -i0, over ncyc reference cycles from t0.
proc wave {ncyc t0 beta fm i0 {fcw 16} {dt 2e-12} {ferr 0.0}} {
    set pi [expr {acos(-1)}]
    set f0 [expr {$fcw * 250e6 * (1.0 + $ferr)}]
    set rows {}
    set tend [expr {$t0 + $ncyc * 4e-9 + 1e-9}]
    for {set k 0} {$k * $dt < $tend} {incr k} {
        set t [expr {$k * $dt}]
        set ph [expr {2*$pi*$f0*$t + $beta*sin(2*$pi*$fm*$t) - $pi/3}]
        lappend rows [list $t [expr {0.35 + 0.35*sin($ph)}] $t [expr {-$i0}]]
    }
    return $rows
}
proc trace_rows {ncyc eps} {
    set out {}
    for {set k 1} {$k <= $ncyc} {incr k} {
        lappend out [dict create t_ns [expr {1.0 + 4.0*$k}] ready 1 tracking 1 load 0 phie 0 eps $eps dg 150 fine 140 band 13]
    }
    return $out
}
set refs {}
for {set k 0} {$k < 40} {incr k} { lappend refs [expr {1e-9 + $k*4e-9 + 15e-12}] }

test judge-1 {a clean clock: no phase wander, no spur, the current's power, the lock point} {
    set r [loop::judge [wave 40 1e-9 0.0 250e6 0.01] [trace_rows 40 0.5] $refs 1e-9 0.7 4e-9 16 32]
    list [expr {[dict get $r pp] < 0.05e-12}] [expr {[dict get $r spur] < -80}] \
        [near [dict get $r power] 0.007 1e-9] [near [dict get $r eps] 0.5 1e-12] \
        [near [dict get $r fratio] 1.0 1e-6] [llength [dict get $r offsets]]
} {1 1 1 1 1 40}

test judge-2 {a 0.02 rad modulation at fref reads -40 dBc} {
    set r [loop::judge [wave 40 1e-9 0.02 250e6 0.01] [trace_rows 40 0.5] $refs 1e-9 0.7 4e-9 16 32]
    near [dict get $r spur] -40.0 0.3
} 1

test judge-3 {a clock 5 % off frequency is not judged} -body {
    loop::judge [wave 40 1e-9 0.0 250e6 0.01 16 2e-12 0.05] [trace_rows 40 0.5] $refs 1e-9 0.7 4e-9 16 32
} -returnCodes error -match glob -result {*not at FCW x fref*}

test judge-4 {a logic that is not tracking is not judged} -body {
    set tr [lmap r [trace_rows 40 0.5] {dict set r tracking 0}]
    loop::judge [wave 40 1e-9 0.0 250e6 0.01] $tr $refs 1e-9 0.7 4e-9 16 32
} -returnCodes error -match glob -result {*tracked on only 0*}

test judge-5 {fewer reference edges than the cycles judged is an error} -body {
    loop::judge [wave 40 1e-9 0.0 250e6 0.01] [trace_rows 40 0.5] [lrange $refs 0 9] 1e-9 0.7 4e-9 16 32
} -returnCodes error -match glob -result {*fewer than the 32 judged*}

test refin-1 {the reference's edges carry the phase step from cycle kstep on} {
    set e [loop::ref_edges 1e-9 4e-9 4 2 62.5e-12 30e-12]
    lmap x $e {format %.4f [expr {$x * 1e9}]}
} {1.0150 5.0150 9.0775 13.0775}

test refin-2 {the PWL has two points an edge and starts low} {
    set p [loop::refin_pwl 0.7 1e-9 4e-9 2 1 0 30e-12]
    list [lrange $p 0 1] [llength $p]
} {{0 0} 26}

cleanupTests

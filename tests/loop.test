# Tests of the loop bench's judging (loop::judge) on made-up waveforms whose answers are known.
package require tcltest
namespace import tcltest::*
set ::loop_no_main 1
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join [file dirname [file normalize [info script]]] .. scripts loop.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] iwagro_loop_test_[pid]]
file mkdir $work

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

# ---- flop 1's aperture (design review R19)
test applan-1 {the scan: REF u ps before each scanned CKV edge, the edges slots apart} {
    set p [loop::aperture_plan]
    list [llength $p] [lindex $p 0] [lindex $p 1] [lindex $p end 0]
} {29 {16.0 1484.0 1500.0} {15.0 2985.0 3000.0} -12.0}
proc scan_rt {plan a T} {
    # RT rises 20 ps after the first CKV edge after the scanned one if REF came before edge + a
    lmap p $plan {
        lassign $p u tr te
        expr {$te + ((-$u) < $a ? $T : 2 * $T) + 20.0}
    }
}
test apfrom-1 {the aperture: midway between the last REF lead taken by the scanned edge and the first that is not} {
    set plan [loop::aperture_plan]
    lassign [loop::aperture_from $plan [scan_rt $plan 5.2 250.0] 250.0] a scan
    list $a [lindex $scan 0] [lindex $scan end]
} {5.5 {16.0 1} {-12.0 2}}
test apfrom-2 {no move across the scan is an error} -body {
    set plan [loop::aperture_plan]
    loop::aperture_from $plan [scan_rt $plan 30.0 250.0] 250.0
} -returnCodes error -match glob -result {*did not move*}
test apfrom-3 {a move back is an error} -body {
    set plan [loop::aperture_plan]
    set t [scan_rt $plan 5.2 250.0]
    lset t end [expr {[lindex $plan end 2] + 270.0}]
    loop::aperture_from $plan $t 250.0
} -returnCodes error -match glob -result {*moves back*}
test apfrom-4 {RT that never rose is an error} -body {
    set plan [loop::aperture_plan]
    set t [scan_rt $plan 5.2 250.0]
    lset t 3 ""
    loop::aperture_from $plan $t 250.0
} -returnCodes error -match glob -result {*did not rise*}
test apfrom-5 {RT three periods late is an error} -body {
    set plan [loop::aperture_plan]
    set t [scan_rt $plan 5.2 250.0]
    lset t 3 [expr {[lindex $plan 3 2] + 770.0}]
    loop::aperture_from $plan $t 250.0
} -returnCodes error -match glob -result {*not one or two periods*}

test margin-1 {REF mid-period: its distance from the decision point after the last rise} {
    # CKVT rises every 250 ps from 0; REF at 130 ps after a rise; flop 1 decides 5 ps after a rise
    set ckv {}
    for {set k 0} {$k < 20} {incr k} { lappend ckv [expr {$k * 250e-12}] }
    set m [loop::ref_margins [list [expr {1000e-12 + 130e-12}]] $ckv 5e-12]
    lmap v [lindex $m 0] {format %.1f [expr {$v * 1e12}]}
} {130.0 250.0 125.0}
test margin-2 {REF just before a rise: the distance to that rise's decision point} {
    set ckv {0 250e-12 500e-12}
    set m [loop::ref_margins [list 245e-12] $ckv 5e-12]
    format %.1f [expr {[lindex $m 0 2] * 1e12}]
} 10.0
test margin-3 {REF 2 ps after a rise, inside the aperture: 3 ps from its decision point} {
    set ckv {0 250e-12 500e-12}
    format %.1f [expr {[lindex [loop::ref_margins [list 252e-12] $ckv 5e-12] 0 2] * 1e12}]
} 3.0
test margin-4 {a REF rise with no CKVT rise after it is an error} -body {
    loop::ref_margins {600e-12} {0 250e-12 500e-12} 5e-12
} -returnCodes error -match glob -result {*no CKVT rise on both sides*}

test apfrom-6 {a flop that decides before the edge: a negative aperture} {
    set plan [loop::aperture_plan]
    lindex [loop::aperture_from $plan [scan_rt $plan -9.2 250.0] 250.0] 0
} -9.5
test margin-5 {a negative aperture: REF 5 ps before a rise is 4 ps past that rise's decision point} {
    set ckv {0 250e-12 500e-12}
    format %.1f [expr {[lindex [loop::ref_margins [list 245e-12] $ckv -9e-12] 0 2] * 1e12}]
} 4.0
test agreement-1 {the responses compared from the step to the last cycle both hold, each less its baseline} {
    set pm {}; set pt {}
    for {set k 0} {$k < 40} {incr k} {
        dict set pm $k [expr {$k < 20 ? 0.02 : 0.02 - 0.25 * exp(-($k - 20) / 8.0)}]
        dict set pt $k [expr {$k < 20 ? 0.00 : 0.00 - 0.25 * exp(-($k - 20) / 8.0) + ($k == 25 ? 0.01 : 0.0)}]
    }
    dict unset pt 39
    set r [loop::agreement $pm $pt 20 0.25 8]
    list [dict get $r n] [format %.2f [dict get $r err_pct]] [dict get $r worst_k]
} {19 4.00 25}
test agreement-3 {at most nmax cycles from the step: a difference after them is not read} {
    set pm {}; set pt {}
    for {set k 0} {$k < 40} {incr k} {
        dict set pm $k [expr {$k < 20 ? 0.0 : -0.2}]
        dict set pt $k [expr {$k < 20 ? 0.0 : ($k == 37 ? -0.1 : $k == 30 ? -0.19 : -0.2)}]
    }
    set r [loop::agreement $pm $pt 20 0.2 2 17]
    list [dict get $r n] [format %.1f [dict get $r err_pct]] [dict get $r worst_k]
} {17 5.0 30}
test agreement-2 {too few cycles after the step is an error} -body {
    loop::agreement {10 0 11 0 12 0} {10 0 11 0 12 0} 11 0.25 1
} -returnCodes error -match glob -result {*only 2 cycles*}

test response-1 {the step's response: the run with the step less the run without, where both hold the cycle} {
    loop::response {10 0.1 11 -0.15 12 -0.12 13 -0.1} {10 0.1 11 0.1 12 0.08}
} {10 0.0 11 -0.25 12 -0.2}
test trackcycle-1 {the first conversion used in the tracking gear, numbered as the phase error is} {
    set tr [list [dict create t_ns 150.1 state 7 ready 1] [dict create t_ns 162.1 state 8 ready 0] [dict create t_ns 166.2 state 8 ready 1]]
    loop::track_cycle $tr
} 40
test loadof-1 {the R_R load: its cycle, numbered as the phase error is, and the phase error it leaves} {
    set tr [list [dict create t_ns 58.1 load 0 ready 1 phie 3.5] [dict create t_ns 66.1 load 1 ready 1 phie -0.2734] \
                 [dict create t_ns 70.1 load 0 ready 1 phie -0.25]]
    loop::load_of $tr
} {15 -0.2734}
test loadof-2 {no load: empty} {
    loop::load_of [list [dict create t_ns 58.1 load 0 ready 1 phie 3.5]]
} {}
test wrap-1 {periods brought into [-1/2, 1/2)} {
    lmap x {0.3 0.5 -0.5 0.75 -0.6 1.2} { format %.2f [loop::wrap $x] }
} {0.30 -0.50 -0.50 -0.25 0.40 0.20}
test modelphi-1 {the model's REF: an offset from cycle koff, the step added from its cycle} {
    loop::model_phi 6 2 1.0 4 0.5
} {0.0 0.0 1.0 1.0 1.5 1.5}
test trackcycle-2 {never in the tracking gear: empty} {
    loop::track_cycle [list [dict create t_ns 150.1 state 7 ready 1]]
} {}


# ---- one run: the rows' window is the specification's 64 cycles, the step and its cycles follow
test judge-6 {a run that goes on after the judged cycles: nothing after the last reference edge is read} {
    # 48 cycles of clean clock; the refs of the first 40; the logic's eps 0.5 while tracking up to
    # the window's end, then 0.9 (a step's response) after it
    set tr {}
    for {set k 1} {$k <= 48} {incr k} {
        lappend tr [dict create t_ns [expr {1.0 + 4.0*$k}] ready 1 tracking 1 load 0 phie 0 eps [expr {$k < 40 ? 0.5 : 0.9}] dg 150 fine 140 band 13]
    }
    set r [loop::judge [wave 48 1e-9 0.0 250e6 0.01] $tr $refs 1e-9 0.7 4e-9 16 32]
    list [near [dict get $r eps] 0.5 1e-12] [dict get $r eps_max] [llength [dict get $r offsets]] [expr {[dict get $r spur] < -80}]
} {1 0.5 40 1}

test rebase-1 {a phase error less its mean over the nb cycles before k0, from k0 - nb on} {
    set p [dict create 59 9.0 60 0.1 61 0.3 62 0.2 63 0.2 64 -0.05]
    dict map {k v} [loop::rebase $p 62 2] { format %.3f $v }
} {60 -0.100 61 0.100 62 0.000 63 0.000 64 -0.250}
test rebase-2 {a cycle of the baseline missing is an error} -body {
    loop::rebase [dict create 61 0.3 62 0.2] 62 2
} -returnCodes error -match glob -result {*no phase error in cycle 60*}
test largest-1 {the largest magnitude over k0 .. k0 + n - 1, nothing outside} {
    loop::largest [dict create 9 -5.0 10 0.1 11 -0.3 12 0.2 13 4.0] 10 3
} 0.3
test largest-2 {a cycle missing in the span is an error} -body {
    loop::largest [dict create 10 0.1 12 0.2] 10 3
} -returnCodes error -match glob -result {*no phase error in cycle 11*}
test nrun-1 {the run: the specification's 64 cycles and the cycle that reads the last; the step at cycle 16 (the first tracking conversion), 17 conversions compared} {
    list $loop::ncyc $loop::nlast $loop::ncmp $loop::nrun $modelrun::kstep
} {64 32 17 65 16}

# ---- the transient's retry on a time-step abort ----
# A trace that holds band 11, fine 221 in PRESET (state 5) from the line at 50.1 ns to the one at
# 66.1 ns and moves FINE at 70.1 ns; CKVT rises every tc from 0.3 ns; REF rises every 4 ns from 1 ns.
proc preset_case {tc} {
    set tr {}
    foreach {t st fine} {46.1 0 256 50.1 5 221 54.1 5 221 58.1 5 221 62.1 6 221 66.1 6 221 70.1 8 232 74.1 8 226} {
        lappend tr [dict create t_ns $t ready 1 state $st tracking 0 load 0 phie 0 eps 0.5 dg 150 fine $fine band 11 lock 0 lol 0]
    }
    set refs {}; for {set k 0} {$k < 20} {incr k} { lappend refs [expr {1e-9 + 4e-9 * $k}] }
    set ckv {}; for {set t 0.3e-9} {$t < 80e-9} {set t [expr {$t + $tc}]} { lappend ckv $t }
    return [list $tr $refs $ckv]
}
test presetf-1 {the DCO's frequency over the REF rises while the preset codes are held: 3 cycles from REF rise 13} {
    lassign [preset_case [expr {1.0 / 3.9988e9}]] tr refs ckv
    set r [loop::preset_freq $tr $refs $ckv 11 221 250e6]
    list [near [dict get $r f_hz] 3.9988e9 2e3] [dict get $r n] [dict get $r k0]
} {1 3 13}
test presetf-4 {a REF rise from tlim on is not read: the step's own rise, 50 ps late, would add 0.2 period} {
    lassign [preset_case 250e-12] tr refs ckv
    lset refs 16 [expr {[lindex $refs 16] + 50e-12}]
    set a [loop::preset_freq $tr $refs $ckv 11 221 250e6 [expr {1e-9 + 15.75 * 4e-9}]]
    set b [loop::preset_freq [lreplace $tr 5 5 [dict replace [lindex $tr 5] t_ns 67.0]] $refs $ckv 11 221 250e6]
    list [near [dict get $a f_hz] 4e9 2e3] [dict get $a n] [expr {[dict get $b f_hz] > 4.01e9}]
} {1 2 1}
test presetf-2 {no PRESET line with the codes is an error} -body {
    lassign [preset_case 250e-12] tr refs ckv
    loop::preset_freq $tr $refs $ckv 11 222 250e6
} -returnCodes error -match glob -result {*never shows the preset codes*}
test presetf-3 {codes held over fewer than two REF rises is an error} -body {
    lassign [preset_case 250e-12] tr refs ckv
    loop::preset_freq [lrange $tr 0 2] $refs $ckv 11 221 250e6
} -returnCodes error -match glob -result {*fewer than two REF rises*}
test modelat-1 {the model's band is set so that it runs at the given frequency at the codes; other bands stay} {
    set dco [dict create table [lrepeat 32 250e-12] tf_lsb 0.041e-12 tf_unit 1.31e-12 nfine 9 nth 4]
    set m [loop::model_at [dict create dco $dco] 11 221 3.9988e9]
    list [near [expr {1.0 / [modelfit::dco_period [dict get $m dco] 11 221]}] 3.9988e9 1.0] [lindex [dict get $m dco table] 10]
} {1 250e-12}
test retry-1 {the largest step is set on the .tran line} -body {
    set t "* deck\n.options method=trap\n.tran 0.5p 3.29e-07 0 3p uic\n"
    regexp -line {^\.tran 0\.5p 3\.29e-07 0 2p uic$} [loop::with_tmax $t 2p]
} -result 1

test retry-2 {a deck without its .tran line is an error} -body {
    loop::with_tmax "* deck\n.options method=trap\n.tran 0.5p 1n\n" 2p
} -returnCodes error -match glob -result {*no single*}

test retry-3 {only a time-step abort asks for a retry} -body {
    list [loop::timestep_abort "doAnalyses: TRAN:  Timestep too small; time = 6.5e-09"] [loop::timestep_abort "Error: no such vector"]
} -result {1 0}

# ---- the preset fine code on the line through two readings of the transistor DCO (loop::preset_line)
test presetline-1 {a band 0.23 % slow at the table's code: 14 codes up at 0.657 MHz a code} {
    set r [loop::preset_line 237 3.9909e9 269 4.0119e9 4.0e9]
    list [dict get $r fine] [format %.4f [expr {[dict get $r f_hz] / 1e9}]] [format %.1f [expr {[dict get $r k] / 1e3}]]
} {251 4.0001 656.2}
test presetline-2 {a falling reading is an error} -body {
    loop::preset_line 237 4.01e9 269 4.00e9 4.0e9
} -returnCodes error -match glob -result {*does not rise*}
test presetline-3 {a target beyond the band's fine range is an error} -body {
    loop::preset_line 479 3.80e9 511 3.82e9 4.0e9
} -returnCodes error -match glob -result {*outside the preset band's fine range*}
test presetline-4 {the extra entries are kept} {
    dict get [loop::preset_line 100 3.99e9 132 4.01e9 4.0e9 {deck x.sp}] deck
} x.sp

cleanupTests
file delete -force $work

# Tests of the behavioural model's arithmetic and deck writing (scripts/lib/modelfit.tcl,
# modelmeas.tcl, modeldeck.tcl, modelrun.tcl) on small hand-made data whose answer is known, and of
# each error path. The bandwidth method is checked on the discrete loop of
# docs/notes/logic-loop-bandwidth-latency.md, whose -3 dB frequency is known in closed form.
# Icarus compiles the model's digital part once; no ngspice run happens here.
package require tcltest
namespace import tcltest::*

if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nokit }
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib modelrun.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] iwagro_model_test_[pid]]
file mkdir $work

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }

# ---- least squares
test lsq-1 {an exact line is recovered} {
    lassign [modelfit::lsq {{1 0 1} {1 1 3} {1 2 5} {1 3 7}}] a b
    list [near $a 1.0] [near $b 2.0]
} {1 1}
test lsq-2 {a singular fit is an error} -body {
    modelfit::lsq {{1 2 3} {2 4 6} {3 6 9}}
} -returnCodes error -match glob -result {*singular*}
test lsq-3 {fewer rows than unknowns is an error} -body {
    modelfit::lsq {{1 2 3}}
} -returnCodes error -match glob -result {*1 rows for 2 unknowns*}
test lsq-4 {a row of the wrong length is an error} -body {
    modelfit::lsq {{1 2 3} {1 2}}
} -returnCodes error -match glob -result {*does not have 3 numbers*}
test poly-1 {polynomial value} { modelfit::poly {1 2 3} 2 } 17.0

# ---- DCO tables: a DCO whose period is exactly cubic in the band code
proc cubic_period {b} { expr {180e-12 + 5e-12 * $b + 0.1e-12 * $b ** 2 - 1e-15 * $b ** 3} }
test band-1 {a cubic period is fitted exactly, every band of the table included} {
    set pts [lmap b {0 4 8 12 16 20 24 28 31} {list $b [expr {1.0 / [cubic_period $b]}]}]
    set r [modelfit::band_table $pts]
    list [expr {[dict get $r worst] < 1e-9}] [near [lindex [dict get $r table] 17] [cubic_period 17] 1e-9] [llength [dict get $r table]]
} {1 1 32}
test band-2 {the check on bands left out of the fit reports their error} {
    set pts [lmap b {0 4 8 12 16 20 24 28 31} {list $b [expr {1.0 / [cubic_period $b]}]}]
    set r [modelfit::band_table $pts]
    lassign [modelfit::band_check [dict get $r table] [list [list 10 [expr {1.01 / [cubic_period 10]}]]]] l worst
    near $worst [expr {1.0 - 1.0 / 1.01}] 1e-6
} 1
test band-3 {too few bands for the fit is an error} -body {
    modelfit::band_table {{0 5e9} {8 4e9} {16 3e9} {24 2.5e9}}
} -returnCodes error -match glob -result {*needs 5 or more*}
test band-4 {a band outside 0..31 is an error} -body {
    modelfit::band_table {{0 5e9} {8 4e9} {16 3e9} {24 2.5e9} {32 2e9}}
} -returnCodes error -match glob -result {*not 0..31*}
test pin-1 {the pinned table passes through every band measured and keeps the fit between them} {
    set tab [lmap b [modelmeas::range 32] {cubic_period $b}]
    set pts [list [list 0 [expr {1.0 / ([cubic_period 0] + 2e-12)}]] [list 4 [expr {1.0 / ([cubic_period 4] - 1e-12)}]]]
    set t [modelfit::pin_table $tab $pts]
    list [near [lindex $t 0] [expr {[cubic_period 0] + 2e-12}]] [near [lindex $t 4] [expr {[cubic_period 4] - 1e-12}]] \
         [near [lindex $t 1] [expr {[cubic_period 1] + 1.25e-12}]] [near [lindex $t 20] [expr {[cubic_period 20] - 1e-12}]]
} {1 1 1 1}
test fscale-1 {the fine gain's shares: each band's own at the bands given, linear between, the end's outside} {
    lassign [modelfit::fine_scale {{24 1.2e-12} {8 1.4e-12} {0 1.0e-12}}] m g
    list [near $m 1.2e-12] [near [lindex $g 0] [expr {1.0 / 1.2}]] [near [lindex $g 4] [expr {1.2 / 1.2}]] \
         [near [lindex $g 16] [expr {1.3 / 1.2}]] [near [lindex $g 31] 1.0] [llength $g]
} {1 1 1 1 1 32}
test fine-1 {the fine gain of a period linear in the code} {
    set r [modelfit::fine_gain [list [list 0 [expr {1 / 250e-12}]] [list 128 [expr {1 / (250e-12 - 128 * 0.05e-12)}]] [list 255 [expr {1 / (250e-12 - 255 * 0.05e-12)}]]]]
    list [near [dict get $r tf_lsb] 0.05e-12 1e-6] [expr {[dict get $r lin] < 1e-6}]
} {1 1}
test fine-2 {a period that grows with the code is an error} -body {
    modelfit::fine_gain {{0 4e9} {255 3.9e9}}
} -returnCodes error -match glob -result {*does not fall*}
test split-1 {nine bits, four thermometer: binary step and unit recovered apart} {
    set pts {}
    foreach c {0 256 287 288 511} {
        set t [expr {300e-12 - 0.05e-12 * ($c & 31) - 1.7e-12 * ($c >> 5)}]
        lappend pts [list $c [expr {1.0 / $t}]]
    }
    set r [modelfit::fine_split $pts 9 4]
    list [near [dict get $r tf_lsb] 0.05e-12 1e-6] [near [dict get $r tf_unit] 1.7e-12 1e-6] [expr {[dict get $r lin] < 1e-6}]
} {1 1 1}
test split-2 {eight binary bits: the fine gain} {
    set r [modelfit::fine_split [list [list 0 [expr {1 / 250e-12}]] [list 255 [expr {1 / (250e-12 - 255 * 0.05e-12)}]]] 8 0]
    near [dict get $r tf_lsb] 0.05e-12 1e-6
} 1
test split-3 {a unit that lengthens the period is an error} -body {
    set pts {}
    foreach c {0 256 287 288 511} {
        set t [expr {300e-12 - 0.05e-12 * ($c & 31) + 1.7e-12 * ($c >> 5)}]
        lappend pts [list $c [expr {1.0 / $t}]]
    }
    modelfit::fine_split $pts 9 4
} -returnCodes error -match glob -result {*does not fall*}
test split-4 {a period that bows over the units: step and unit are those at mid, the bow goes into lin} {
    # T(c) = 300 ps - 0.041 ps (c - 256) + 1e-17 s (c - 256)^2: the period falls less a code toward
    # the top; the step and the unit come back as the bank has them over mid's unit, and lin
    # reports the bow over 0..511
    set pts {}
    foreach c {0 256 287 288 511} {
        set x [expr {$c - 256}]
        set t [expr {300e-12 - 0.041e-12 * $x + 1e-17 * $x * $x}]
        lappend pts [list $c [expr {1.0 / $t}]]
    }
    set r [modelfit::fine_split $pts 9 4]
    list [near [dict get $r tf_lsb] [expr {0.041e-12 - 1e-17 * 31}] 1e-6] \
         [near [dict get $r tf_unit] [expr {32 * 0.041e-12 - 1e-17 * 32 * 32}] 1e-6] [expr {[dict get $r lin] > 0.02}]
} {1 1 1}
test split-5 {the split without the code one unit above mid is an error} -body {
    modelfit::fine_split [list [list 0 4e9] [list 256 4.1e9] [list 287 4.11e9] [list 511 4.2e9]] 9 4
} -returnCodes error -match glob -result {*needs codes 256, 287 and 288 (no 288)*}
test supply-1 {supply gain: 1 % over 10 mV is 1 a volt} {
    near [modelfit::supply_gain 4.0e9 0.70 4.04e9 0.71] [expr {0.04 / 4.02 / 0.01}] 1e-12
} 1
test supply-2 {one supply is not enough} -body { modelfit::supply_gain 4e9 0.7 4e9 0.7 } \
    -returnCodes error -match glob -result {*two supplies*}

set dco8 [dict create table [lmap b [modelmeas::range 32] {cubic_period $b}] tf_lsb 0.05e-12 tf_unit 0 nfine 8 nth 0]
test period-1 {eight binary bits: mid code 128 gives the table's period} {
    near [modelfit::dco_period $dco8 10 128] [cubic_period 10]
} 1
test period-2 {eight binary bits: each code above mid shortens the period by tf_lsb} {
    near [modelfit::dco_period $dco8 10 200] [expr {[cubic_period 10] - 72 * 0.05e-12}]
} 1
set dco9 [dict create table [lmap b [modelmeas::range 32] {cubic_period $b}] tf_lsb 0.05e-12 tf_unit 1.7e-12 nfine 9 nth 4]
test period-3 {nine bits, four thermometer: mid 256 is 8 units; 256+31 adds 31 binary steps, 288 one unit} {
    list [near [modelfit::dco_period $dco9 5 256] [cubic_period 5]] \
         [near [modelfit::dco_period $dco9 5 287] [expr {[cubic_period 5] - 31 * 0.05e-12}]] \
         [near [modelfit::dco_period $dco9 5 288] [expr {[cubic_period 5] - 1.7e-12}]]
} {1 1 1}
test period-4 {the fine gain's share at the band scales the fine part of the period} {
    set d [dict merge $dco9 [dict create gscale [lrepeat 32 0.8]]]
    list [near [modelfit::dco_period $d 5 256] [cubic_period 5]] [near [modelfit::dco_period $d 5 288] [expr {[cubic_period 5] - 0.8 * 1.7e-12}]]
} {1 1}
test preset-1 {the preset is the nearest band at mid code and the nearest fine code in it} {
    set p [modelfit::preset $dco8 4.0e9]
    set b [dict get $p band]
    set tt [expr {1 / 4.0e9}]
    set best 1
    for {set i 0} {$i < 32} {incr i} { if {abs(1.0 / [cubic_period $i] - 4e9) < abs(1.0 / [cubic_period $b] - 4e9)} { set best 0 } }
    list $best [expr {abs([dict get $p f_hz] - 4e9) <= 0.5 * 0.05e-12 / ($tt * $tt) + 1}] \
         [near [dict get $p kdco_hz] [expr {(1.0 / [modelfit::dco_period $dco8 $b 160] - 1.0 / [modelfit::dco_period $dco8 $b 96]) / 64.0}]]
} {1 1 1}
test preset-2 {nine bits whose unit is not 32 binary steps: the code of least period error, every code tried} {
    set d [dict create table [lmap b [modelmeas::range 32] {cubic_period $b}] tf_lsb 0.036e-12 tf_unit 1.31e-12 nfine 9 nth 4]
    set p [modelfit::preset $d 4.0e9]
    set b [dict get $p band]
    set e [expr {abs([modelfit::dco_period $d $b [dict get $p fine]] - 250e-12)}]
    set worse 0
    for {set c 0} {$c < 512} {incr c} { if {abs([modelfit::dco_period $d $b $c] - 250e-12) < $e} { incr worse } }
    list $worse [near [dict get $p kdco_hz] [expr {(1.0 / [modelfit::dco_period $d $b 288] - 1.0 / [modelfit::dco_period $d $b 224]) / 64.0}]]
} {0 1}

# ---- TDC fit: means made from a known step, offset and bow
test tdcfit-1 {step, offset and bow are recovered exactly} {
    set pts {}
    foreach w {280.0 345.0 410.0 475.0} { lappend pts [list $w [expr {($w + 3.0) / 2.5 + 2e-5 * ($w - 377.5) ** 2}]] }
    set f [modelfit::tdc_fit $pts]
    list [near [dict get $f step_ps] 2.5 1e-9] [near [dict get $f offset_ps] 3.0 1e-9] [near [dict get $f c2] 2e-5 1e-6] \
         [dict get $f w0_ps] [expr {[dict get $f resid] < 1e-9}]
} {1 1 1 377.5 1}
test tdcfit-4 {the resolution of the fit: a bow at the resolution is what one mean's error can fake} {
    set pts {}
    foreach w {280.0 345.0 410.0 475.0} { lappend pts [list $w [expr {($w + 3.0) / 2.5}]] }
    set f [modelfit::tdc_fit $pts [expr {1.0 / 6}]]
    # move the first mean by +1/6 and the others so as to add to c2: the change stays within c2_res
    set worst 0.0
    foreach signs {{1 -1 -1 1} {-1 1 1 -1} {1 1 1 1}} {
        set p2 {}
        foreach p $pts s $signs { lappend p2 [list [lindex $p 0] [expr {[lindex $p 1] + $s / 6.0}]] }
        set worst [expr {max($worst, abs([dict get [modelfit::tdc_fit $p2] c2]))}]
    }
    list [near $worst [dict get $f c2_res] 1e-6] [expr {[dict get $f step_res] > 0}]
} {1 1}
test tdcfit-2 {two windows are not enough} -body { modelfit::tdc_fit {{280 112} {475 190}} } \
    -returnCodes error -match glob -result {*three windows or more*}
test tdcfit-3 {a code that falls with the window is an error} -body { modelfit::tdc_fit {{280 190} {345 160} {410 130} {475 112}} } \
    -returnCodes error -match glob -result {*does not grow*}

# ---- the bandwidth method on the discrete loop whose answer is known
# the loop's gains (docs/notes/logic-loop-bandwidth-latency.md), FINE 4.5 DCO periods after REF
set alpha 0.082; set rho 1.68e-3
test dloop-1 {the note's case: its gains and FINE 3.5 periods after REF at FCW 16 give 4.7 to 4.8 MHz} {
    set bw [modelfit::dloop_bw 250e6 $alpha $rho [expr {1 - 3.5 / 16}]]
    expr {$bw > 4.7e6 && $bw < 4.8e6}
} 1
test dloop-2 {the architecture's first gains give the note's 5.86 MHz} {
    near [modelfit::dloop_bw 250e6 0.097 2.35e-3 [expr {1 - 3.5 / 16}]] 5.86e6 0.002
} 1
test dloop-3 {the time-domain loop follows its transfer function: a single tone} {
    # a tone on bin 10 of a 512-cycle record, after 512 cycles of settling
    set x {}
    for {set k 0} {$k < 1024} {incr k} { lappend x [expr {0.01 * sin(2 * acos(-1) * 10 * $k / 512.0)}] }
    set d [modelfit::dloop $x $alpha $rho 0.72]
    lassign [modelfit::dft_bin [lrange $x 512 end] 10] xr xi
    lassign [modelfit::dft_bin [lrange $d 512 end] 10] dr di
    set xx [expr {$xr * $xr + $xi * $xi}]
    set h [expr {hypot(1.0 - ($dr * $xr + $di * $xi) / $xx, ($di * $xr - $dr * $xi) / $xx)}]
    near $h [modelfit::dloop_h [expr {10 * 250e6 / 512}] 250e6 $alpha $rho 0.72] 1e-4
} 1
foreach {g delta} {0.56 0.72 0.85 0.625 1.0 0.72 1.0 0.75 1.27 0.625} {
    test bw-$g-$delta "the method measures the known bandwidth (gain x $g, delta $delta) within 0.5 %" {
        set exact [modelfit::dloop_bw 250e6 [expr {$alpha * $g}] [expr {$rho * $g}] $delta]
        lassign [modelfit::refmod 10] x rec0
        set d [modelfit::dloop $x [expr {$alpha * $g}] [expr {$rho * $g}] $delta]
        set r [modelfit::bandwidth [lrange $x $rec0 end] [lrange $d $rec0 end] $modelfit::bw_bins 250e6]
        near [dict get $r bw_hz] $exact 0.005
    } 1
    test bwq-$g-$delta "with a TDC quantiser of 0.01 period (residue carried over) within 1 %" {
        set exact [modelfit::dloop_bw 250e6 [expr {$alpha * $g}] [expr {$rho * $g}] $delta]
        lassign [modelfit::refmod 10] x rec0
        set d [modelfit::dloop $x [expr {$alpha * $g}] [expr {$rho * $g}] $delta 0.01]
        set r [modelfit::bandwidth [lrange $x $rec0 end] [lrange $d $rec0 end] $modelfit::bw_bins 250e6]
        near [dict get $r bw_hz] $exact 0.01
    } 1
}
test bw-tones {|H| at each tone is the closed form's} {
    lassign [modelfit::refmod 10] x rec0
    set d [modelfit::dloop $x $alpha $rho 0.72]
    set r [modelfit::bandwidth [lrange $x $rec0 end] [lrange $d $rec0 end] $modelfit::bw_bins 250e6]
    set ok 1
    foreach t [dict get $r tones] {
        if {![near [lindex $t 1] [modelfit::dloop_h [lindex $t 0] 250e6 $alpha $rho 0.72] 1e-3]} { set ok 0 }
    }
    set ok
} 1
test bw-low {a loop below the lowest tone is an error, never a figure} -body {
    lassign [modelfit::refmod 10] x rec0
    set d [modelfit::dloop $x [expr {$alpha * 0.3}] [expr {$rho * 0.3}] 0.72]
    modelfit::bandwidth [lrange $x $rec0 end] [lrange $d $rec0 end] $modelfit::bw_bins 250e6
} -returnCodes error -match glob -result {*below -3 dB already at the lowest tone*}
test bw-len {modulation and response of different length is an error} -body {
    modelfit::bandwidth {1 2 3} {1 2} {1} 250e6
} -returnCodes error -match glob -result {*differ in length*}
test bw-bin {a tone bin beyond the record's half is an error} -body {
    set x [lrepeat 32 0.0]
    modelfit::bandwidth $x $x {20} 250e6
} -returnCodes error -match glob -result {*outside 1..15*}
test refmod-1 {the modulation is zero before its start and the record starts after fade-in and settling} {
    lassign [modelfit::refmod 5 64 {2 4} 0.1 8 16] x rec0
    list [llength $x] $rec0 [lsort -unique [lrange $x 0 4]] [expr {abs([lindex $x 6]) < 0.1}]
} {93 29 0.0 1}
test refmod-2 {under the modulation the known loop's phase error stays below 0.22 period, under the 0.25 of loss of lock} {
    lassign [modelfit::refmod 0] x rec0
    set d [modelfit::dloop $x $alpha $rho 0.72]
    set pk 0.0
    foreach v $d { set pk [expr {max($pk, abs($v))}] }
    expr {$pk < 0.22}
} 1
test refmod-3 {every tone swings the frequency alike: amplitude times bin is the same} {
    # one tone at a time: its amplitude from the record's DFT
    set out {}
    foreach m {4 8} {
        lassign [modelfit::refmod 0 512 [list $m] 0.04 0 0] x rec0
        lassign [modelfit::dft_bin $x $m] re im
        lappend out [format %.6f [expr {hypot($re, $im) * 2 / 512 * $m}]]
    }
    expr {[lindex $out 0] == [lindex $out 1]}
} 1

# ---- the model's deck and digital part
test ports-1 {ports and parameters of a subcircuit, continuation lines joined} {
    set f [file join $work s.sp]
    set h [open $f w]; puts $h ".subckt foo A B\n+ C p1=2 p2 = {x}\n.ends"; close $h
    modelmeas::subckt_ports $f foo
} {{A B C} {p1 2 p2 {{x}}}}
test ports-2 {a missing subcircuit is an error} -body {
    modelmeas::subckt_ports [file join $work s.sp] bar
} -returnCodes error -match glob -result {*no .subckt bar*}
test fineformat-1 {the DCO's fine bits and their split, from spice/dco.sp} {
    expr {[modelmeas::fine_format] in {{8 0} {9 4}}}
} 1
test tdcinst-1 {the TDC's instance wires every port by name} {
    set l [modelmeas::tdc_instance]
    list [string match "Xtdc ref ckv 0 *tdc" $l] [regexp {\mP0\M} $l] [regexp {\mvdd 0 tdc$} $l]
} {1 1 1}
test tdcplan-1 {every TDC window is 1 to 2 CKV periods, REF stays high past RT, and the next REF comes after RT falls} {
    lassign [modelmeas::tdc_plan] convs tstop
    set ok 1
    foreach c $convs next [lrange $convs 1 end] {
        lassign $c u tr trd
        set w [expr {250.0 + $u}]
        if {$w <= 250.0 || $w >= 500.0} { set ok 0 }
        # REF high 600 ps: RT (at tr + w) comes at least 100 ps before REF falls
        if {$tr + $w > $tr + 500.0} { set ok 0 }
        # RT falls by the second CKV edge after REF falls (tr + 600 + 500); the read and the next REF after it
        if {$next ne "" && [lindex $next 1] < $tr + 1100.0 + [lindex $next 0] - $u - 100.0} { set ok 0 }
        if {$trd <= $tr + $w} { set ok 0 }
    }
    list $ok [llength $convs]
} {1 25}
test tdcmeans-1 {mean codes from frozen states: warm-up left out, changes summed} {
    # 3 conversions at u=30 (the first a warm-up), then 2 at u=95: codes 110, 120, 130 and 136 (mod 16N)
    set st {{30 0 100 1} {30 0 210 1} {30 0 330 1} {95 0 460 1} {95 0 100 1}}
    modelmeas::tdc_means $st
} {{30 115.0 2} {95 133.0 2}}
test tdcmeans-2 {one state that is no ring state is stepped over} {
    modelmeas::tdc_means {{30 0 100 1} {30 0 210 1} {30 0 -1 0} {30 0 450 1}}
} {{30 116.66666666666667 3}}
test tdcmeans-3 {two in a row are an error} -body {
    modelmeas::tdc_means {{30 0 100 1} {30 0 -1 0} {30 0 -1 0} {30 0 450 1}}
} -returnCodes error -match glob -result {*too many that are no ring state*}

test edges-1 {REF edges: t0 plus whole periods plus the modulation} {
    set e [modeldeck::ref_edges 3 {0 1e-12}]
    list [near [lindex $e 0] 1e-9] [near [lindex $e 1] [expr {1e-9 + 4e-9 + 1e-12}]] [near [lindex $e 2] 9e-9]
} {1 1 1}
test pwl-1 {REF and the parity switch on the same 2 ps ramps; HV is low around each rise} {
    lassign [modeldeck::ref_pwl {1e-9 5e-9} 0.7] ref ge hv
    list [lrange $ref 2 5] [lrange $ge 2 9] [lrange $hv 2 5]
} {{9.990000e-10 0 1.001000e-09 0.7} {9.990000e-10 0 1.001000e-09 1 4.999000e-09 1 5.001000e-09 0} {9.960000e-10 1 9.970000e-10 0}}
test bit-1 {a bit line has no brace expression} {
    modeldeck::bit_line QF3 fr 3 0.7
} {BQF3 QF3 0 V=0.7*(floor(v(fr)/8.0)-2*floor(v(fr)/16.0))}
test header-1 {a module's parameter and port text, comments removed} {
    set f [file join $work m.sv]
    set h [open $f w]; puts $h "// (x)\nmodule m #(parameter int N = 3 // (c)\n) (input logic \[N-1:0\] a, /* ) */ output logic y);\nendmodule"; close $h
    lassign [modeldeck::module_header $f m] p q
    list [string trim $p] [string trim $q]
} {{parameter int N = 3} {input logic [N-1:0] a,  output logic y}}
test logicsub-1 {the logic's subcircuit: the quantiser's nodes first, the compiled model loaded, one bridge added} {
    lassign [modeldeck::logic_subckt iwagro_model.vvp] text ports params
    list [lrange $ports 0 1] [llength [lsearch -all -glob $ports Q*]] [regexp {sim_args=\["iwagro_model.vvp"\]} $text] \
         [regexp {(?n)^amodel_q \[ QRT QN5} $text] [regexp {(?n)^\.subckt logic_model QRT } $text]
} {{QRT QN5} 43 1 1 1}
test build-1 {the model's digital part compiles with the logic's RTL} {
    lassign [modeldeck::build $work {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375}] sp ports params
    list [file exists [file join $work iwagro_model.vvp]] [file exists $sp]
} {1 1}
test deck-1 {the deck holds no placeholder, the DCO's table and the logic's instance} {
    lassign [modeldeck::build $work {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375}] sp ports params
    set lg [list $sp $ports $params]
    set presets [modelrun::presets [dict create dco $dco8 tdc {step_ps 2.5}] 16]
    set d [modeldeck::deck $work [dict create fcw 16 ncyc 4 presets $presets dco [dict merge $dco8 {kvdd 0.1 vdd0 0.7}] vdd 0.7 logic $lg tag t1]]
    set t [spice::slurp $d]
    list [regexp {@[A-Z]+@} $t] [regexp {tb31=} $t] [regexp {(?n)^Xlogic QRT .* mode=0 fcw=16 } $t] \
         [regexp {(?n)^VDCO vdco 0 \{vdd\}$} $t] [regexp {(?n)^NDCO vdco 0 KICK } $t]
} {0 1 1 1 1}
test deck-3 {the DCO's own supply as a PWL} {
    lassign [modeldeck::build $work {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375}] sp ports params
    set d [modeldeck::deck $work [dict create fcw 16 ncyc 4 presets {mode 0 fcw 16} dco [dict merge $dco8 {kvdd 0.1 vdd0 0.7}] \
        vdd 0.7 logic [list $sp $ports $params] tag t3 vdco {0 0.7 1e-6 0.7 2e-6 0.665}]]
    regexp {(?n)^VDCO vdco 0 PWL\(0 0.7 1e-06 0.7 2e-06 0.665\)$} [spice::slurp $d]
} 1
test deck-4 {a DCO supply PWL whose times do not rise is an error} -body {
    lassign [modeldeck::build $work {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375}] sp ports params
    modeldeck::deck $work [dict create fcw 16 ncyc 4 presets {mode 0 fcw 16} dco [dict merge $dco8 {kvdd 0.1 vdd0 0.7}] \
        vdd 0.7 logic [list $sp $ports $params] tag t4 vdco {0 0.7 0 0.6}]
} -returnCodes error -match glob -result {*times do not rise*}
test deck-5 {a DCO supply PWL of odd length is an error} -body {
    lassign [modeldeck::build $work {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375}] sp ports params
    modeldeck::deck $work [dict create fcw 16 ncyc 4 presets {mode 0 fcw 16} dco [dict merge $dco8 {kvdd 0.1 vdd0 0.7}] \
        vdd 0.7 logic [list $sp $ports $params] tag t5 vdco {0 0.7 1e-6}]
} -returnCodes error -match glob -result {*pairs*}
test top-1 {the generated top prints the logic's calibration when kdco finishes} {
    regexp {always @\(posedge u_cosim.u_logic.u_kdco.done\)} [modeldeck::top_sv {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375}]
} 1

# ---- the logic's parameters and the model's own answer
test presets-1 {full lock sequence: the FCW, the counter offset and the trace; every other register at reset} {
    modelrun::presets [dict create dco $dco8 tdc {step_ps 2.5}] 12
} {mode 0 fcw 12 cntofs 1 trace 1}
test presets-2 {preset mode: the model's nearest band and fine code, K_TDC = period / step, KNORM = fref / K_DCO; nothing of CFG} {
    set p [modelrun::presets [dict create dco $dco8 tdc {step_ps 2.5}] 16 1]
    set q [modelfit::preset $dco8 4e9]
    list [dict get $p mode] [expr {[dict get $p band0] == [dict get $q band]}] [expr {[dict get $p fine0] == [dict get $q fine]}] \
         [dict get $p ktdc] [near [dict get $p knorm] [expr {250e6 / [dict get $q kdco_hz]}] 1e-5] [dict get $p trace] \
         [dict exists $p acq] [dict exists $p settle]
} {1 1 1 100.0000 1 1 0 0}
test truth-1 {what the logic's calibration should find: K_TDC at the target and KNORM} {
    set t [modelrun::truth [dict create dco $dco8 tdc {step_ps 2.5}] 12]
    set q [modelfit::preset $dco8 3e9]
    list [near [dict get $t ktdc] [expr {1e12 / 3e9 / 2.5}]] [near [dict get $t knorm] [expr {250e6 / [dict get $q kdco_hz]}]] \
         [expr {[dict get $t band] == [dict get $q band]}]
} {1 1 1}
test kdcoline-1 {the logic's calibration line, in its units} {
    set r [modeldeck::kdco_lines "x\nmodel_kdco 1100.5 11 6432 6400 4552 4552 300\n"]
    set c [lindex $r 0]
    list [llength $r] [dict get $c band] [dict get $c ktdc_cal] [dict get $c ktdc_tgt] [dict get $c knorm] [dict get $c fine_base]
} {1 11 100.5 100.0 284.5 300}
test kdcoline-2 {a calibration line that does not parse is an error} -body {
    modeldeck::kdco_lines "model_kdco 1100.5 11 6432\n"
} -returnCodes error -match glob -result {*does not parse*}

# ---- the step and drift cases' arithmetic
test stepphi-1 {REF offsets of a step} { modelrun::step_phi 5 3 1e-12 } {0.0 0.0 0.0 1e-12 1e-12}
test driftpwl-1 {the drift's supply: flat, a ramp from cycle k0, held} {
    lmap v [modelrun::drift_pwl 0.7 -0.035 10 5] {format %.4g $v}
} {0 0.7 4.1e-08 0.7 6.1e-08 0.665}
test driftdv-1 {a fine code in the upper half and a positive supply gain: the supply falls} {
    format %.4f [modelrun::drift_dv 0.7 0.1 400 511]
} -0.0350
test driftdv-2 {in the lower half it rises} { format %.4f [modelrun::drift_dv 0.7 0.1 100 511] } 0.0350
test driftdv-3 {a negative supply gain turns the direction} { format %.4f [modelrun::drift_dv 0.7 -0.1 400 511] } 0.0350
test driftdv-4 {at the range's lower end the supply cannot fall: it rises the 35 mV} {
    format %.4f [modelrun::drift_dv 0.665 0.1 400 511]
} 0.0350
test driftdv-5 {near an end only the room left} { format %.3f [modelrun::drift_dv 0.72 0.1 100 511] } 0.015
test driftdv-6 {no supply gain is an error} -body { modelrun::drift_dv 0.7 0 100 511 } \
    -returnCodes error -match glob -result {*supply gain is zero*}
proc drift_trace {} {
    set tr {}
    for {set k 1} {$k < 100} {incr k} {
        set f [expr {$k < 60 ? 300 : ($k < 68 ? 300 + 2 * ($k - 60) : 316)}]
        lappend tr [dict create t_ns [expr {1.0 + 4.0 * $k + 1.5}] ready 1 phie [expr {$k == 70 ? -0.04 : 0.01}] fine $f]
    }
    return $tr
}
test driftread-1 {FINE before and after, its range during the drift, the largest phase error, LOCK held} {
    set r [modelrun::drift_read [drift_trace] {{200.0 lock 1}} 60 100]
    list [dict get $r fine0] [dict get $r fine1] [dict get $r fine_min] [dict get $r fine_max] [dict get $r phie_max] [dict get $r lock_lost]
} {300.0 316.0 300 316 0.04 0}
test driftread-2 {LOL after the first lock is a lost lock} {
    dict get [modelrun::drift_read [drift_trace] {{200.0 lock 1} {300.0 lol 1}} 60 100] lock_lost
} 1
test driftread-3 {too few cycles before the drift is an error} -body {
    modelrun::drift_read [lrange [drift_trace] 50 end] {} 60 100
} -returnCodes error -match glob -result {*too few CKR edges*}
test deck-2 {a logic parameter the subcircuit lacks is an error} -body {
    lassign [modeldeck::build $work {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375}] sp ports params
    modeldeck::deck $work [dict create fcw 16 ncyc 4 presets {nosuch 1} dco [dict merge $dco8 {kvdd 0 vdd0 0.7}] vdd 0.7 logic [list $sp $ports $params] tag t2]
} -returnCodes error -match glob -result {*has no parameter nosuch*}

# ---- reading a run
test qtrace-1 {the quantiser's trace} {
    set r [modeldeck::qtrace "x\ntdcq_trace 5.3 12 0.25 250.0 437.5 176.0 199 0\n"]
    list [llength $r] [dict get [lindex $r 0] nref] [dict get [lindex $r 0] w_ps]
} {1 12 437.5}
test qtrace-2 {a trace line that does not parse is an error} -body {
    modeldeck::qtrace "tdcq_trace 5.3 12 0.25\n"
} -returnCodes error -match glob -result {*does not parse*}
test qtrace-3 {no trace is an error} -body { modeldeck::qtrace "nothing\n" } -returnCodes error -match glob -result {*no quantiser trace*}
test theta-1 {theta at REF unwrapped across the counter's wrap, one FCW a cycle} {
    # cycles 0..3 at 1, 5, 9, 13 ns; theta 60.5, 76.5 (12.5 mod 64), 92.5 (28.5), 108.75 (44.75)
    set rows {}
    foreach t {1.5 5.5 9.5 13.5} n {60 12 28 44} f {0.5 0.5 0.5 0.75} {
        lappend rows [dict create t_ns $t nref $n frac $f]
    }
    modeldeck::theta_ref $rows 16
} {0 60.5 1 76.5 2 92.5 3 108.75}
test events-1 {LOCK and LOL events} {
    modeldeck::events "model_lock 1200.5 1\nfoo\nmodel_lol 1500.0 1\n"
} {{1200.5 lock 1} {1500.0 lol 1}}
test lock-1 {lock time from reset release to LOCK's first rise} {
    near [modelrun::lock_time [dict create events {{100.0 lock 0} {1200.52 lock 1} {1500 lock 0}}]] 1.2e-6 1e-9
} 1
test lock-2 {no LOCK: no lock time} { modelrun::lock_time [dict create events {{100.0 lol 1}}] } {}
test resp-1 {LOL during the modulation is an error} -body {
    modelrun::response [dict create theta {} events {{300.0 lol 1}}] 16 {0 0 0} 1 10
} -returnCodes error -match glob -result {*LOL rose*}

# ---- agreement with the transistors
test agree-1 {the largest difference over the compared cycles, as a share of the step} {
    set a {10 0.0 11 0.20 12 0.10 13 0.05}
    set b {10 0.0 11 0.25 12 0.12 13 0.02}
    set r [modelfit::step_agreement $a $b 11 3 0.25]
    list [near [dict get $r err_pct] 20.0 1e-9] [dict get $r worst_k]
} {1 11}
test agree-4 {each run's own baseline before the step is taken off} {
    set a {8 0.02 9 0.02 10 -0.23 11 -0.20}
    set b {8 0.00 9 0.00 10 -0.25 11 -0.21}
    set r [modelfit::step_agreement $a $b 10 2 0.25 2]
    list [near [dict get $r err_pct] 4.0 1e-9] [dict get $r worst_k]
} {1 11}
test agree-5 {a baseline cycle missing is an error} -body {
    modelfit::step_agreement {9 0 10 0} {10 0} 10 1 0.25 1
} -returnCodes error -match glob -result {*transistors run has no phase error in cycle 9*}
test agree-2 {a cycle missing in one run is an error} -body {
    modelfit::step_agreement {11 0.2} {12 0.1} 11 2 0.25
} -returnCodes error -match glob -result {*transistors run has no phase error in cycle 11*}
test agree-3 {a zero step is an error} -body { modelfit::step_agreement {1 0} {1 0} 1 1 0 } \
    -returnCodes error -match glob -result {*step is zero*}
test phierr-1 {phase error by cycle: a trace line at CKR of cycle j holds cycle j-1's conversion} {
    set tr [list [dict create t_ns 18.1 ready 0 phie 9] [dict create t_ns 22.1 ready 1 phie 0.1] [dict create t_ns 26.2 ready 1 phie 0.05]]
    modelrun::phase_error [dict create trace $tr]
} {4 0.1 5 0.05}

# ---- plots (ImageMagick's convert draws them; the plots gate nothing)
testConstraint convert [expr {[auto_execok convert] ne ""}]
source [file join $here .. scripts lib modelplot.tcl]
test plot-1 {the response and step plots are written} -constraints convert -body {
    set resp [dict create 16 {{2e6 1.1 0.8} {4e6 0.8 -1.9} {6e6 0.6 -4.4}}]
    set a [modelplot::response [file join $work r.png] $resp "test"]
    set pe {}
    for {set k 32} {$k < 80} {incr k} { dict set pe $k [expr {$k < 40 ? 0.02 : -0.2 * exp(-($k - 40) / 10.0)}] }
    set b [modelplot::step [file join $work s.png] $pe 40 0.25 "test"]
    set th {}
    set x 0.0
    for {set k 0} {$k < 300} {incr k} { dict set th $k $x; set x [expr {$x + ($k < 150 ? 15.0 : 16.0)}] }
    set c [modelplot::lock [file join $work l.png] [dict create 16 [list $th 0.6e-6 1.2e-6]] "test"]
    set b2 [modelplot::step [file join $work s2.png] $pe 40 0.25 "test" $pe {a b}]
    list [file size $a] [file size $b] [file size $c] [file size $b2]
} -match regexp -result {^[1-9][0-9]+ [1-9][0-9]+ [1-9][0-9]+ [1-9][0-9]+$}

# ---- the DCO's decks: the supply-gain deck only when asked (the `loop` bench leaves it out)
test dcodecks-1 {kv 0 writes the band and fine deck only; kv 1 the supply-gain deck too} {
    set d [file join $work dcodecks]
    file mkdir $d
    set f [open [file join $d cells.sp] w]
    foreach c {dco_stage dco_band dco_fdec dco_fine dco_bias ckvbuf outbuf} { puts $f ".subckt $c a b\n.ends" }
    close $f
    set ctx [dict create corner tt process tt vdd 0.7 temp 25 rscale 1.0 cscale 1.0 seed "" dir $d \
                 header [file join $d h.sp] netlist [file join $d cells.sp] wscale 1]
    set p0 [modelmeas::dco_decks $ctx $d 0]
    set p1 [modelmeas::dco_decks $ctx $d 1]
    list [dict get $p0 d2] [file tail [dict get $p0 d1]] [file tail [dict get $p1 d2]]
} {{} model_dco.sp model_dco_vdd.sp}

cleanupTests
file delete -force $work

# tdc.tcl: the `tdc` sign-off bench (design review R17 as revised by R26). The TDC's transistors
# (instage, gro, gro_cnt through spice/tdc.sp) at one corner (sign-off: ss), over three of the eight
# fixed mismatch seeds of design review R14 (101, 202, 303; the rest by hand, for the bench's
# budget: signoff/pending, tdc-seeds), the code formed as `pd` forms it
# (dG = g[k] - g[k-1] mod 16N, g from scripts/lib/gro.tcl, the mirror of rtl/gro_decode.sv).
#
# Mismatch: every transistor gets delvtrand = agauss(0, 15 mV, 1), drawn per instance by ngspice
# from the deck's seed (.option seed); the same seed gives the same draws in every deck of a seed.
#
# Conversions run at compressed slots (tdc::plan_c: 4 to 7 CKV periods, about 1 ns, in place of the
# product's 4 ns), the frozen state read just before the next REF. Two decks a seed
# (bench/tdc_conv.sp), at most `jobs` ngspice at once (a seed's deck C as soon as its deck L is read):
#   L. a reset cycle as long as the product's, one conversion, four conversions at each of four
#      intervals bracketing the fixed one (REF 50, 62, 80, 92 ps before its CKV edge), the scan of
#      REF from 16 to 2 ps before its edge (flop 1's aperture), a free run of 6 ns with EN held high
#      (CKV held low, REF high), one conversion. The line comes from the ring's continuous phase:
#      the step tau and each ring position's offset from the free run's crossings (tdc::free_fit;
#      K = T / tau steps a CKV period), each conversion's intercept from its crossings
#      (tdc::intercept), its advance from one start to the next (tdc::advance), and the line through
#      the four intervals' mean windows and advances (tdc::cont_line), with its bow.
#   C. the same reset cycle and conversion; ten edge tests (REF 2 to -2 ps from its CKV edge, and
#      flop 1's aperture -0.5 to +0.5 ps), each after one or two conversions that place its freeze
#      point across P0's rising transition (design review R7); 64 conversions of the window at a
#      half-step fraction of the line between the second and third intervals (R11).
#   P. (the first two seeds) the reset cycle, the conversion and the first two intervals of deck L
#      at the product's spacing and read point (tdc::plan: 4 ns, the state read at CKR), compared
#      code by code with deck L, with the hold drift from CKR to the next REF.
#   R. (the first seed) TRST released at eight points from 20 ps before REF's rise to just past the
#      EN-high window (design review R15), each after a cycle held in reset (the first from the
#      start, the others asserted asynchronously before a REF, as RSTN low asserts it) and followed
#      by two conversions, on which the reset read and the counters are judged; the last release's
#      cycle sets CAL at its CKR point, and four one-period and four two-period calibration windows
#      follow in a row (R18): K = mean G(2) - mean G(1) against the free run of the seed's deck L
#      (tdc::plan_release; docs/notes/tdc-release-cal-deck.md).
#
# What the bench prints per seed: the free run (step, K, the ring's INL), the line (K against the
# free run's, the offset, the bow), the aperture scan, the fixed interval (its codes, its own
# continuous advance against the line, the running-sum error), ring edges against counter
# increments (R14), the worst EN/ENB skew and frozen-state decode error (R16), the read's
# nonlinearity by ring state and each code more than a step off against it, the edge tests, the
# wrong codes with their causes, the product-spacing comparison, deck R's releases with their
# checks and its calibration error in percent, and the seed's CPU time.
# Wrong codes: a code more than one step from the line at its window (to the nearest step), a
# window that is not 1 to 2 CKV periods, a frozen state that is no ring state, a state that moved
# by more than a step before the next REF, a reset read that is not s_r = 23 with CA = CB = 0, CA
# and CB that disagree where the state is far from both of their counting edges, or a counter that
# lost a ring edge; deck R's reads judged wrong count in the seed's. Figures (worst over seeds):
# wrong_codes, acc_err_lsb, qnoise_ps (the quantiser at each seed's fit, scripts/lib/tdcmodel.tcl),
# step_ps, ktdc.

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib gro.tcl]
source [file join $here lib raw.tcl]
source [file join $here lib tdcmodel.tcl]

namespace eval tdc {
    variable N 31
    variable T 250.0            ;# CKV period, ps (4 GHz)
    variable Tref 4000.0        ;# REF period, ps (250 MHz); REF is high for half of it
    variable t0 1000.0          ;# the first cycle's base CKV edge, ps
    variable edge 10.0          ;# CKV and REF edges (0 to 100 %), ps
    # the first three of the eight seeds of design review R14 (101, 202, ..., 808): eight cost some
    # 195 CPU-minutes against the bench's 80 (docs/notes/tdc-bench-cost.md), so the other five are
    # a designing run (IWAGRO_TDC_SEEDS="404 505 606 707 808", or all eight), which prints no
    # figure; signoff/pending, tdc-seeds
    variable seeds {101 202 303}
    variable sigma 0.015        ;# delvtrand sigma, V
    variable jobs 2             ;# decks at once (IWAGRO_TDC_JOBS overrides): two, as the architecture's
                                ;# budget allows (design review R29; docs/notes/tdc-bench-cost.md)
    variable nconv 64           ;# conversions of the fixed interval
    variable scan_u {16 14 12 10 8 6 4 2}
    variable edge_u {-2 -1 0 1 2}
    variable ap_du {-0.5 -0.25 0 0.25 0.5}
    variable read_dt 30.0       ;# the CKR read, ps after the third CKV edge after RT's launching edge
    variable wmin 275.0         ;# windows of the positioning conversions, ps (REF 25 ps or more before its edge)
    variable wmax 490.0
    # Time step (docs/notes/tdc-sim-cost.md): the ring's windows are integrated with steps forced
    # to about fper/7.6 by a dummy node; elsewhere the truncation error sets the step (chgtol).
    variable fper 15.0          ;# forcer period, ps (steps of about 2 ps while the ring runs)
    variable chgtol 1e-17       ;# every deck (docs/notes/tdc-ci-cost.md: 1e-16 ends decks early)
    variable chgtol_safe 1e-18  ;# a deck that ends on its time step at chgtol runs again at this
    variable tmax 100           ;# largest step, ps
    # the quantiser fit of each judged seed (seed -> dict step_ps offset_ps c2 w0_ps), for
    # tdcmodel::qnoise_ps (scripts/lib/tdcmodel.tcl): qnoise_ps
    variable fits {}
}

# ---- arithmetic that the tests exercise on small known data ----

# Least-squares line through points {x y ...}: {slope intercept}.
proc tdc::fit_line {points} {
    set n [expr {[llength $points] / 2}]
    if {$n < 2 || [llength $points] % 2} { error "tdc: a line needs at least two points, got [llength $points] numbers" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "tdc: point ($x, $y) is not numeric" }
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {abs($d) < 1e-12 * max(1.0, $n * $sxx)} { error "tdc: the points share one x; no line" }
    set k [expr {($n * $sxy - $sx * $sy) / $d}]
    return [list $k [expr {($sy - $k * $sx) / $n}]]
}

# Least-squares parabola y = a + b (x - x0) + c (x - x0)^2 through points {x y ...}: {a b c}.
proc tdc::fit_quad {points x0} {
    set n [expr {[llength $points] / 2}]
    if {$n < 3 || [llength $points] % 2} { error "tdc: a parabola needs at least three points, got [llength $points] numbers" }
    # normal equations in u = x - x0
    set s {0.0 0.0 0.0 0.0 0.0}
    set t {0.0 0.0 0.0}
    foreach {x y} $points {
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "tdc: point ($x, $y) is not numeric" }
        set u [expr {$x - $x0}]
        for {set p 0} {$p < 5} {incr p} { lset s $p [expr {[lindex $s $p] + $u ** $p}] }
        for {set p 0} {$p < 3} {incr p} { lset t $p [expr {[lindex $t $p] + $y * $u ** $p}] }
    }
    lassign $s s0 s1 s2 s3 s4
    set m [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]]
    return [tdc::solve3 $m $t]
}

# The determinant of a 3x3 matrix (a list of rows).
proc tdc::det3 {a} {
    lassign $a r0 r1 r2
    lassign $r0 a0 a1 a2; lassign $r1 b0 b1 b2; lassign $r2 c0 c1 c2
    return [expr {$a0 * ($b1 * $c2 - $b2 * $c1) - $a1 * ($b0 * $c2 - $b2 * $c0) + $a2 * ($b0 * $c1 - $b1 * $c0)}]
}

# Solve a 3x3 linear system by Cramer's rule; a singular system is an error.
proc tdc::solve3 {m v} {
    set d [tdc::det3 $m]
    set scale 0.0
    foreach row $m { foreach x $row { set scale [expr {max($scale, abs($x))}] } }
    if {abs($d) <= 1e-12 * $scale ** 3} { error "tdc: the points do not fix a parabola (three distinct x are needed)" }
    set out {}
    for {set c 0} {$c < 3} {incr c} {
        set mc {}
        foreach row $m val $v { lappend mc [lreplace $row $c $c $val] }
        lappend out [expr {[tdc::det3 $mc] / $d}]
    }
    return $out
}

# Largest |running sum of (code - line)| over a series of codes, in steps.
proc tdc::acc_err {codes line} {
    if {![llength $codes]} { error "tdc: no codes for the running sum" }
    if {![string is double -strict $line]} { error "tdc: line value '$line' is not numeric" }
    set sum 0.0; set worst 0.0
    foreach c $codes {
        if {![string is double -strict $c]} { error "tdc: code '$c' is not numeric" }
        set sum [expr {$sum + $c - $line}]
        set worst [expr {max($worst, abs($sum))}]
    }
    return $worst
}

# Wrong codes: each item {code ideal valid}; wrong when not valid or |code - ideal| > 1 step.
proc tdc::wrong_codes {items} {
    set n 0
    foreach it $items {
        if {[llength $it] != 3} { error "tdc: item '$it' is not {code ideal valid}" }
        lassign $it c i v
        if {![string is double -strict $c] || ![string is double -strict $i] || ![string is boolean -strict $v]} {
            error "tdc: item '$it' is not numeric"
        }
        if {!$v || abs($c - $i) > 1.0} { incr n }
    }
    return $n
}

# The window between wlo and whi (ps) whose line value K W + b has a half-step fraction, nearest
# the middle of the range.
proc tdc::half_step_window {k b wlo whi} {
    if {$k <= 0} { error "tdc: the line's slope $k is not positive" }
    set mid [expr {($wlo + $whi) / 2.0}]
    set m [expr {round($k * $mid + $b - 0.5)}]
    set w [expr {($m + 0.5 - $b) / $k}]
    if {$w < $wlo || $w > $whi} { error "tdc: no half-step window between $wlo and $whi ps (slope $k, offset $b)" }
    return $w
}

# The quantiser fit of one seed for tdcmodel::qnoise_ps: from the sweep means {W mean ...}, the
# mean code at a window W is (W + offset_ps) / step_ps + c2 (W - w0_ps)^2, w0_ps the sweep's middle.
proc tdc::qfit {points} {
    set ws {}
    foreach {w m} $points { lappend ws $w }
    if {[llength $ws] < 3} { error "tdc: the quantiser fit needs at least three sweep points" }
    set w0 [expr {([tcl::mathfunc::min {*}$ws] + [tcl::mathfunc::max {*}$ws]) / 2.0}]
    lassign [tdc::fit_quad $points $w0] a b c
    if {$b <= 0} { error "tdc: the sweep means do not rise with the window (slope $b steps/ps)" }
    set step [expr {1.0 / $b}]
    return [dict create step_ps $step offset_ps [expr {$a * $step - $w0}] c2 $c w0_ps $w0]
}

# The read's nonlinearity by ring state, from conversions {s_start s_end err ...}: err = code less
# the line = f(s_end) - f(s_start) + quantisation. Least squares for f over the ring states that
# were read, with their mean 0 (Gauss-Seidel). Returns a dict state -> f, in steps.
proc tdc::inl_fit {items {sweeps 300}} {
    if {![llength $items]} { error "tdc: no conversions for the nonlinearity" }
    set adj {}
    foreach it $items {
        if {[llength $it] != 3} { error "tdc: item '$it' is not {s_start s_end err}" }
        lassign $it a b e
        if {$a == $b} continue
        dict lappend adj $b $a $e
        dict lappend adj $a $b [expr {-$e}]
    }
    set f {}
    dict for {i l} $adj { dict set f $i 0.0 }
    for {set it 0} {$it < $sweeps} {incr it} {
        dict for {i l} $adj {
            set sum 0.0
            foreach {j e} $l { set sum [expr {$sum + [dict get $f $j] + $e}] }
            dict set f $i [expr {$sum / ([llength $l] / 2)}]
        }
        set m [expr {[tcl::mathop::+ {*}[dict values $f]] / [dict size $f]}]
        dict for {i x} $f { dict set f $i [expr {$x - $m}] }
    }
    return $f
}




# Cumulative ring edges against counter increments: edges and incs are per-conversion lists,
# near is a list of 0/1 (the counting node sat mid-level at the read). Returns {edges counted
# worst_gap}: worst_gap is the largest |sum edges - sum increments| at a read where the node was
# not mid-level (0 when none is lost).
proc tdc::edge_gap {edges incs near} {
    set se 0; set si 0; set worst 0
    foreach e $edges i $incs m $near {
        incr se $e; incr si $i
        if {!$m} { set worst [expr {max($worst, abs($se - $si))}] }
    }
    return [list $se $si $worst]
}

# The in-band quantisation noise of the seeds (design review R12): each seed's quantiser fit run
# through `cmd fit` (tdcmodel::qnoise_ps, which takes its other arguments from `args`), the figure
# the worst over seeds. fits: seed -> fit. A seed without a fit, or a fit that gives no number, is
# an error: the figure is then not printed. Returns {worst {seed q ...}}.
proc tdc::qnoise_worst {fits seeds {cmd tdcmodel::qnoise_ps} args} {
    if {![llength $seeds]} { error "tdc: no seeds for the quantisation noise" }
    set worst ""
    set each {}
    foreach seed $seeds {
        if {![dict exists $fits $seed]} { error "tdc: seed $seed has no quantiser fit: no qnoise_ps" }
        set q [{*}$cmd [dict get $fits $seed] {*}[string map [list @SEED@ $seed] $args]]
        if {![string is double -strict $q] || $q < 0} { error "tdc: seed $seed: the quantiser gave '$q', not an rms in ps" }
        lappend each $seed $q
        if {$worst eq "" || $q > $worst} { set worst $q }
    }
    return [list $worst $each]
}

# ---- the stimulus ----

# The PWL texts of a plan (tdc::plan and tdc::plan_c): REF from its {rise fall} times, CKV every T up
# to tstop but for the stops {from to}, TRST from {time level} events (high from the start), CAL and
# CALW from {time cal calw} events (low from the start), the forcer's gate from {on off} pairs. All
# edges are `edge` ps long, centred on their times.
proc tdc::pwl {ref stops trst_ev cal_ev fg tstop} {
    variable T; variable edge
    set h [expr {$edge / 2.0}]
    set tref [list 0 0]
    foreach {r f} $ref {
        lappend tref [tdc::ps [expr {$r - $h}]] 0 [tdc::ps [expr {$r + $h}]] {{vdd}} [tdc::ps [expr {$f - $h}]] {{vdd}} [tdc::ps [expr {$f + $h}]] 0
    }
    set tckv [list 0 0]
    for {set e $T} {$e < $tstop + $T} {set e [expr {$e + $T}]} {
        set skip 0
        foreach {a b} $stops { if {$e + $T / 2.0 + $h >= $a && $e - $h <= $b} { set skip 1 } }
        if {$skip} continue
        lappend tckv [tdc::ps [expr {$e - $h}]] 0 [tdc::ps [expr {$e + $h}]] {{vdd}} \
                     [tdc::ps [expr {$e + $T / 2.0 - $h}]] {{vdd}} [tdc::ps [expr {$e + $T / 2.0 + $h}]] 0
    }
    set ttrst [list 0 {{vdd}}]
    set level 1
    foreach {t v} $trst_ev {
        lappend ttrst [tdc::ps [expr {$t - $h}]] [expr {$level ? "{vdd}" : 0}] [tdc::ps [expr {$t + $h}]] [expr {$v ? "{vdd}" : 0}]
        set level $v
    }
    set tcal [list 0 0]; set tcalw [list 0 0]
    set lc 0; set lw 0
    foreach {t c w} $cal_ev {
        lappend tcal [tdc::ps [expr {$t - $h}]] [expr {$lc ? "{vdd}" : 0}] [tdc::ps [expr {$t + $h}]] [expr {$c ? "{vdd}" : 0}]
        lappend tcalw [tdc::ps [expr {$t - $h}]] [expr {$lw ? "{vdd}" : 0}] [tdc::ps [expr {$t + $h}]] [expr {$w ? "{vdd}" : 0}]
        set lc $c; set lw $w
    }
    set tfg [list 0 0]
    foreach {a b} $fg {
        lappend tfg [tdc::ps $a] 0 [tdc::ps [expr {$a + 1.0}]] 1 [tdc::ps $b] 1 [tdc::ps [expr {$b + 1.0}]] 0
    }
    return [dict create ref [join $tref] ckv [join $tckv] trst [join $ttrst] cal [join $tcal] calw [join $tcalw] fg [join $tfg]]
}

# A schedule of REF cycles. Each spec is a dict with
#   kind     a label (hold, release, scan, A..D, F, pos, edge, cal, free, norm)
#   u        REF rises u ps before the cycle's base CKV edge B = t0 + k Tref (u < 0: after it)
#   release  TRST falls this many ps after REF rises (the R15 test)
#   at_fall  assert or release: TRST rises or falls at this cycle's REF fall
#   cal      {CAL CALW}: set at this cycle's CKR (its expected read), as the logic sets them
#   stop     1: CKV is held low from before REF rises until after REF falls (the free run)
# TRST is high from the start of the run. Returns a dict: ref, ckv, trst, cal, calw, fg (PWL
# text; fg gates the time-step forcer), cycles (the specs with times r, f, B, read_exp, pre and
# the states trst_rise, cal_rise, cal_fall, calw_fall), tstop.
proc tdc::plan {specs} {
    variable T; variable Tref; variable t0; variable edge; variable read_dt
    set h [expr {$edge / 2.0}]
    set k 0
    set trst_ev {}
    set cal_ev {}
    set stops {}
    set fg {}
    set ref {}
    set trst 1
    set cal 0; set calw 0
    set out {}
    foreach s $specs {
        foreach key {kind u} { if {![dict exists $s $key]} { error "tdc: cycle $k has no $key" } }
        set u [dict get $s u]
        if {![string is double -strict $u] || $u < -40.0 || $u > 240.0} { error "tdc: cycle $k: REF offset $u ps is outside -40..240 ps" }
        set B [expr {$t0 + $k * $Tref}]
        set r [expr {$B - $u}]
        set f [expr {$r + $Tref / 2.0}]
        lappend ref $r $f
        set c $s
        dict set c k $k
        dict set c B $B
        dict set c r $r
        dict set c f $f
        # the read expected at CKR: three periods after the launching edge (B + T, or B + 2T when
        # flop 1 misses REF at B)
        set launch [expr {$u > 20.0 ? $B + $T : $B + 2 * $T}]
        dict set c read_exp [expr {$launch + 3 * $T + $read_dt}]
        # trst_rise: TRST at the start of the cycle (before a release within its REF window)
        dict set c trst_rise $trst
        if {[dict exists $s release]} {
            set x [dict get $s release]
            if {!$trst} { error "tdc: cycle $k releases TRST, which is not asserted" }
            lappend trst_ev [expr {$r + $x}] 0
            set trst 0
        }
        dict set c cal_rise $cal
        if {[dict exists $s cal]} {
            lassign [dict get $s cal] cal calw
            lappend cal_ev [dict get $c read_exp] $cal $calw
        }
        dict set c cal_fall $cal
        dict set c calw_fall $calw
        if {[dict exists $s at_fall]} {
            switch -- [dict get $s at_fall] {
                assert  { if {$trst} { error "tdc: cycle $k asserts TRST, which is already high" }; lappend trst_ev [expr {$f + $h}] 1; set trst 1 }
                release { if {!$trst} { error "tdc: cycle $k releases TRST, which is not asserted" }; lappend trst_ev [expr {$f + $h}] 0; set trst 0 }
                default { error "tdc: cycle $k: at_fall is '[dict get $s at_fall]', not assert or release" }
            }
        }
        dict set c trst_fall $trst
        set stop [expr {[dict exists $s stop] && [dict get $s stop]}]
        if {$stop} { lappend stops [expr {$r - 200.0}] [expr {$f + 200.0}] }
        # the forcer: the REF window (when CAL is low at REF's rise and TRST can be low), the
        # calibration window after REF falls, the free run
        if {$stop} {
            lappend fg [expr {$r - 20.0}] [expr {$f + 300.0}]
        } else {
            if {![dict get $c cal_rise] && !([dict get $c trst_rise] && ![dict exists $s release])} {
                # from REF's rise to 150 ps after the last CKV edge that may launch RT (EN falls
                # about 110 ps after it at ss)
                lappend fg [expr {$r - 20.0}] [expr {$launch + 150.0}]
            }
            if {$cal && ![dict get $c trst_fall]} {
                lappend fg [expr {$f - 20.0}] [expr {$f + 4 * $T + 160.0}]
            }
        }
        lappend out $c
        incr k
    }
    set tstop [expr {$t0 + $k * $Tref}]
    # the read before each next REF (the hold), and for the last cycle before the end
    for {set i 0} {$i < [llength $out]} {incr i} {
        set c [lindex $out $i]
        if {$i + 1 < [llength $out]} {
            dict set c pre [expr {[dict get [lindex $out [expr {$i + 1}]] r] - 30.0}]
        } else {
            dict set c pre [expr {$tstop - 100.0}]
        }
        lset out $i $c
    }
    return [dict merge [tdc::pwl $ref $stops $trst_ev $cal_ev $fg $tstop] [dict create cycles $out tstop $tstop]]
}

proc tdc::ps {t} { return [format %.3fp $t] }

proc tdc::nodes {} {
    variable N
    set P {}
    for {set i [expr {$N - 1}]} {$i >= 0} {incr i -1} { lappend P P$i }
    return $P
}

proc tdc::savelist {} {
    variable N
    set s {}
    for {set i 0} {$i < $N} {incr i} { lappend s v(P$i) }
    foreach c {CA0 CA1 CA2 CB0 CB1 CB2 EN xtdc.ENB RT} { lappend s v($c) }
    return $s
}

proc tdc::write_deck {ctx dir name header cells plan meas} {
    variable tmax; variable fper; variable chgtol
    set tf [open [file join $spice::root bench tdc_conv.sp]]
    set tpl [read $tf]
    close $tf
    set body [string map [list @HEADER@ $header @CELLS@ $cells @WSCALE@ [dict get $ctx wscale] \
        @ROOT@ $spice::root @REF@ [dict get $plan ref] @CKV@ [dict get $plan ckv] @TRST@ [dict get $plan trst] \
        @CAL@ [dict get $plan cal] @CALW@ [dict get $plan calw] @FG@ [dict get $plan fg] \
        @P@ [join [tdc::nodes]] @SAVE@ [join [tdc::savelist]] @FPER@ $fper @CHGTOL@ $chgtol \
        @TMAX@ $tmax @TSTOP@ [format %.0f [dict get $plan tstop]] @MEAS@ $meas @RAW@ $name.raw \
        @VDD@ [dict get $ctx vdd]] $tpl]
    if {[regexp {@[A-Z]+@} $body m]} { error "tdc: the deck template keeps $m unfilled" }
    set f [open [file join $dir $name.sp] w]
    puts -nonewline $f $body
    close $f
    return [file join $dir $name.sp]
}

# ---- reading a run ----

# The frozen state at time t (ps): bits at VDD/2, the counts, the decode (or the error of a state
# that is no ring state), U from each counter, the node voltages.
proc tdc::state_at {r t vdd} {
    variable N
    set names {}
    for {set i 0} {$i < $N} {incr i} { lappend names v(p$i) }
    lappend names v(ca0) v(ca1) v(ca2) v(cb0) v(cb1) v(cb2)
    set v [raw::sample $r $names [expr {$t * 1e-12}]]
    set vp [lrange $v 0 [expr {$N - 1}]]
    set h [expr {$vdd / 2.0}]
    set bits [gro::bits $vp $h]
    set CA 0; set CB 0
    foreach j {0 1 2} {
        if {[lindex $v [expr {$N + $j}]] > $h} { incr CA [expr {1 << $j}] }
        if {[lindex $v [expr {$N + 3 + $j}]] > $h} { incr CB [expr {1 << $j}] }
    }
    set st [dict create vp $vp CA $CA CB $CB bits [join $bits ""] ok 1]
    # decoded as the logic decodes it (a population count: a bubble costs steps, gro.tcl)
    set st [dict merge $st [gro::decode $bits $CA $CB]]
    # U from both counters, for the R15 check (CA and CB must agree away from their edges)
    set p [gro::params $N]
    set s [dict get $st s]
    set sB [dict get $p sB]
    set n2 [expr {2 * $N}]
    dict set st UA [expr {$n2 * $CA + $s}]
    dict set st UB [expr {$n2 * $CB + (($s - $sB) % $n2 + $n2) % $n2 + $sB - $n2}]
    dict set st dA [gro::cdist $s 0 $N]
    dict set st dB [gro::cdist $s $sB $N]
    return $st
}

# The crossings of a vector at VDD/2 over the whole run, in ps.
proc tdc::edges_of {r name dir vdd} {
    return [lmap t [raw::crossings $r $name [expr {$vdd / 2.0}] $dir 0 [raw::tend $r]] { expr {$t * 1e12} }]
}

# The rising edges of a ring node, counted as a Schmitt trigger counts them: a rise through 75 % of
# VDD after the node was below 25 %. A node frozen near VDD/2 that drifts across it is no edge.
proc tdc::hyst_edges {r name vdd} {
    set up [lmap t [raw::crossings $r $name [expr {0.75 * $vdd}] rise 0 [raw::tend $r]] { list [expr {$t * 1e12}] 1 }]
    set dn [lmap t [raw::crossings $r $name [expr {0.25 * $vdd}] fall 0 [raw::tend $r]] { list [expr {$t * 1e12}] 0 }]
    set armed [expr {[raw::at $r [raw::col $r $name] 0] < 0.25 * $vdd}]
    set out {}
    foreach ev [lsort -real -index 0 [concat $up $dn]] {
        lassign $ev t rise
        if {$rise && $armed} { lappend out $t; set armed 0 } elseif {!$rise} { set armed 1 }
    }
    return $out
}

# The items of a sorted list of times that lie in [a, b).
proc tdc::between {ts a b} {
    set out {}
    foreach t $ts { if {$t >= $a && $t < $b} { lappend out $t } elseif {$t >= $b} { break } }
    return $out
}

# The time in ts nearest to t, within tol ps, or "".
proc tdc::nearest {ts t tol} {
    set best ""
    foreach x $ts {
        if {abs($x - $t) <= $tol && ($best eq "" || abs($x - $t) < abs($best - $t))} { set best $x }
    }
    return $best
}

# Each cycle of a run, measured: RT's launching edge, the window, the read at CKR and before the
# next REF, the EN/ENB skews, the running state just before each freeze, and the ring's edges at
# P0 and P15 since the last read.
proc tdc::measure {r plan vdd} {
    variable T; variable read_dt; variable N
    set tend [expr {[raw::tend $r] * 1e12}]
    if {$tend < [dict get $plan tstop] - 1.0} { error "tdc: the run stopped at [format %.1f $tend] ps of [dict get $plan tstop]" }
    set rt_up [tdc::edges_of $r v(rt) rise $vdd]
    set en_up [tdc::edges_of $r v(en) rise $vdd]
    set en_dn [tdc::edges_of $r v(en) fall $vdd]
    set enb_up [tdc::edges_of $r v(xtdc.enb) rise $vdd]
    set enb_dn [tdc::edges_of $r v(xtdc.enb) fall $vdd]
    set p0_up [tdc::hyst_edges $r v(p0) $vdd]
    set pm_up [tdc::hyst_edges $r v(p15) $vdd]
    set out {}
    set last 0.0
    foreach c [dict get $plan cycles] {
        set rr [dict get $c r]
        set rts [tdc::between $rt_up [expr {$rr - 50.0}] [expr {$rr + 4 * $T}]]
        if {[dict exists $c stop] && [dict get $c stop]} {
            set e -1; set w -1.0
            set read [expr {[dict get $c f] + 2 * $T}]
        } elseif {[llength $rts]} {
            set e [expr {$T * floor(([lindex $rts 0] - 15.0) / $T)}]
            set w [expr {$e - $rr}]
            set read [expr {$e + 3 * $T + $read_dt}]
            # a compressed slot (tdc::plan_c) is read just before the next REF, not at CKR
            if {[dict exists $c cread]} { set read [dict get $c pre] }
        } else {
            set e -1; set w -1.0
            set read [dict get $c read_exp]
        }
        dict set c rt [expr {[llength $rts] ? [lindex $rts 0] : -1}]
        dict set c e $e
        dict set c W $w
        dict set c read $read
        dict set c st [tdc::state_at $r $read $vdd]
        dict set c stpre [tdc::state_at $r [dict get $c pre] $vdd]
        set drift 0.0
        foreach a [dict get $c st vp] b [dict get $c stpre vp] { set drift [expr {max($drift, abs($a - $b))}] }
        dict set c drift $drift
        # EN edges since the last read: skews and the running state just before each freeze
        set skews {}
        foreach t [tdc::between $en_up $last $read] {
            set x [tdc::nearest $enb_dn $t 60.0]
            if {$x ne ""} { lappend skews start [expr {$x - $t}] }
        }
        set runs {}
        foreach t [tdc::between $en_dn $last $read] {
            set x [tdc::nearest $enb_up $t 60.0]
            if {$x ne ""} { lappend skews stop [expr {$x - $t}] }
            lappend runs [tdc::state_at $r $t $vdd]
        }
        dict set c skews $skews
        dict set c runs $runs
        dict set c enup [tdc::between $en_up $last $read]
        dict set c endn [tdc::between $en_dn $last $read]
        dict set c ne0 [llength [tdc::between $p0_up $last $read]]
        dict set c neM [llength [tdc::between $pm_up $last $read]]
        if {[dict exists $c stop] && [dict get $c stop]} {
            dict set c p0edges [lmap t [tdc::between $p0_up [dict get $c r] [dict get $c f]] { expr {$t * 1e-12} }]
            # every node's VDD/2 crossings while the ring runs free, for its DNL and INL
            set ev {}
            set a [expr {([dict get $c r] + 300.0) * 1e-12}]
            set b [expr {([dict get $c f] - 100.0) * 1e-12}]
            for {set i 0} {$i < $N} {incr i} {
                foreach t [raw::crossings $r v(p$i) [expr {$vdd / 2.0}] rise $a $b] { lappend ev [list $t $i 1] }
                foreach t [raw::crossings $r v(p$i) [expr {$vdd / 2.0}] fall $a $b] { lappend ev [list $t $i 0] }
            }
            dict set c freeev [lsort -real -index 0 $ev]
        }
        set v0 [lindex [dict get $c st vp] 0]
        set vM [lindex [dict get $c st vp] [expr {($N - 1) / 2}]]
        dict set c midA [expr {abs($v0 - $vdd / 2.0) < $vdd / 4.0}]
        dict set c midB [expr {abs($vM - $vdd / 2.0) < $vdd / 4.0}]
        set last $read
        lappend out $c
    }
    return $out
}

# ---- judging a seed ----

# What the read of each cycle holds: reset (TRST held), partial (TRST released in the window),
# free (the free run), cal1 or cal2 (a calibration window of one or two periods), none (CAL high
# at REF's rise, no window since the last read), mixed (a REF window and the calibration window
# after its fall, read together at a compressed slot), or ref (a REF window). Read at CKR (the
# product's spacing, tdc::plan), a calibration window is the one after the last REF fall; read
# before the next REF (a compressed slot, tdc::plan_c), the one after this cycle's REF fall. The
# code of a read is g less the last read's g, mod 16N.
proc tdc::classify {ms} {
    variable N
    set out {}
    set prev {}
    foreach c $ms {
        if {[dict exists $c stop] && [dict get $c stop]} {
            set what free
        } elseif {[dict exists $c release]} {
            set what partial
        } elseif {[dict get $c trst_rise]} {
            set what reset
        } elseif {[dict exists $c cread]} {
            if {[dict get $c cal_fall]} {
                set what [expr {![dict get $c cal_rise] ? "mixed" : ([dict get $c calw_fall] ? "cal2" : "cal1")}]
            } else {
                set what [expr {[dict get $c cal_rise] ? "none" : "ref"}]
            }
        } elseif {[dict get $c cal_rise]} {
            set what [expr {$prev ne "" && [dict get $prev cal_fall] ? ([dict get $prev calw_fall] ? "cal2" : "cal1") : "none"}]
        } else {
            set what ref
        }
        dict set c what $what
        set code ""
        if {$prev ne "" && [dict get $c st ok] && [dict get $prev st ok]} {
            set code [gro::dg [dict get $c st g] [dict get $prev st g] $N]
        }
        dict set c code $code
        lappend out $c
        set prev $c
    }
    return $out
}

# The line's ideal code at a window, to the nearest step; a window is valid when RT came from the
# second or third CKV edge after REF (1 to 2 periods, within 25 ps: flop 1's aperture lies a few
# ps after the edge).
proc tdc::valid_window {w} {
    variable T
    return [expr {$w > $T - 25.0 && $w < 2 * $T + 25.0}]
}

# Everything the rows and the review findings need from one seed's two runs. k b: the line.
# Returns a dict of counts and lists; the caller prints it.
proc tdc::judge {cs k b} {
    variable N; variable T
    set res [dict create wrong 0 why {} first {} inl {} resets 0 skew_start 0.0 skew_stop 0.0 decode 0 run_bad 0 bubbles 0 \
                 drift 0.0 hold_moves 0 lostA 0 lostB 0 edgesA {0 0} edgesB {0 0} g1 {} g2 {} disagree 0 codesF {} wF {} wrongs {} \
                 bad_of {}]
    set segA {}; set segB {}
    set prev {}
    foreach c $cs {
        set what [dict get $c what]
        set st [dict get $c st]
        set bad {}
        if {![dict get $st ok]} { lappend bad "the read could not be decoded: [dict get $st bits]" }
        if {[dict get $st ok] && ![dict get $st valid]} { dict incr res bubbles }
        set quiet [expr {![dict get $c cal_fall] && ![dict get $c trst_fall] && $what ne "free"}]
        if {$quiet && [dict get $st ok] && [dict get $c stpre ok]} {
            set d [gro::dg [dict get $c stpre g] [dict get $st g] $N]
            if {$d > 1 && $d < 16 * $N - 1} { lappend bad "state moved by [expr {$d > 8 * $N ? $d - 16 * $N : $d}] steps before the next REF" }
            if {$d != 0} { dict incr res hold_moves }
        }
        if {$quiet} { dict set res drift [expr {max([dict get $res drift], [dict get $c drift])}] }
        if {$what eq "reset"} {
            dict incr res resets
            if {![dict get $st ok] || [dict get $st s] != 23 || [dict get $st CA] || [dict get $st CB]} {
                lappend bad "reset read is not s_r = 23 with CA = CB = 0 ([dict get $st bits] CA [dict get $st CA] CB [dict get $st CB])"
            }
        }
        if {[dict get $st ok] && [dict get $st dA] >= 4 && [dict get $st dB] >= 4} {
            if {([dict get $st UA] - [dict get $st UB]) % (16 * $N) != 0} {
                lappend bad "CA and CB disagree (U [dict get $st UA] against [dict get $st UB])"
                dict incr res disagree
            }
        }
        if {$what eq "ref" && $prev ne ""} {
            set w [dict get $c W]
            # the first conversion after a reset starts from a ring at rest (every node at a
            # rail), not from a frozen running state: its code is reported, not judged; so are
            # the conversions after a TRST release (the logic does not use them)
            set first [expr {[dict get $prev what] eq "reset" || ([dict exists $c unjudged] && [dict get $c unjudged])}]
            if {![tdc::valid_window $w]} {
                lappend bad "window [format %.2f $w] ps is not 1 to 2 CKV periods"
            } elseif {[dict get $c code] ne ""} {
                set ideal [expr {round($k * $w + $b)}]
                if {$first} {
                    dict lappend res first [format "%d at %.1f (line %.2f)" [dict get $c code] $w [expr {$k * $w + $b}]]
                } elseif {abs([dict get $c code] - $ideal) > 1} {
                    lappend bad "code [dict get $c code], ideal $ideal at window [format %.2f $w] ps"
                    if {[dict get $prev st ok] && [dict get $st ok]} {
                        dict lappend res wrongs [list [dict get $prev st s] [dict get $st s] [expr {[dict get $c code] - $k * $w - $b}]]
                    }
                }
                if {!$first} { dict lappend res inl [list [dict get $prev st s] [dict get $st s] [expr {[dict get $c code] - $k * $w - $b}]] }
            }
            if {[dict get $c kind] eq "F" && [dict get $c code] ne ""} {
                dict lappend res codesF [dict get $c code]
                dict lappend res wF $w
            }
        }
        if {$what in {cal1 cal2} && [dict get $c code] ne ""} { dict lappend res [expr {$what eq "cal1" ? "g1" : "g2"}] [dict get $c code] }
        if {$what eq "free"} { dict set res free [dict get $c p0edges]; dict set res freeev [dict get $c freeev] }
        # EN/ENB skews; the frozen state against the running state just before the freeze
        foreach {kind x} [dict get $c skews] {
            dict set res skew_$kind [expr {abs($x) > abs([dict get $res skew_$kind]) ? $x : [dict get $res skew_$kind]}]
        }
        foreach rs [dict get $c runs] {
            if {![dict get $rs valid]} { dict incr res run_bad }
            if {[dict get $st ok]} {
                set e [expr {(([dict get $st s] - [dict get $rs s]) % (2 * $N) + 2 * $N) % (2 * $N)}]
                if {$e > $N} { set e [expr {$e - 2 * $N}] }
                if {abs($e) > abs([dict get $res decode])} { dict set res decode $e }
            }
        }
        # ring edges against counter increments, in segments that start at each reset read (a
        # release of TRST inside a REF window starts the ring and the counters together: its
        # cycle is counted from the reset read, R15)
        # A count read while its counting node sits part-way (mid) is not used: its Schmitt input
        # may still be deciding on the frozen level and the counter rippling at the read (seed 505
        # at ss, docs/notes/tdc-counter-mid-read.md), and `pd` then takes the other counter (R7).
        # Its edges are carried to the next read where the node is settled, and that read's count
        # is taken against the last settled one, so a count read mid-ripple cannot stand for
        # edges lost or gained (mod 8) at the settled reads after it.
        if {$what eq "reset" || $prev eq "" || ![dict get $st ok] || ![dict get $prev st ok]} {
            foreach x {A B} {
                set seg$x {}
                set ref$x [expr {[dict get $st ok] ? [dict get $st C$x] : ""}]
                set pend$x 0
            }
        } else {
            foreach x {A B} e [list [dict get $c ne0] [dict get $c neM]] {
                set m [dict get $c mid$x]
                if {![info exists ref$x] || [set ref$x] eq ""} { set ref$x [dict get $prev st C$x]; set pend$x 0 }
                incr pend$x $e
                if {$m} {
                    set inc 0
                } else {
                    set inc [expr {([dict get $st C$x] - [set ref$x]) % 8}]
                    set p [set pend$x]
                    if {$p >= 8} { set inc [expr {$inc + 8 * round(($p - $inc) / 8.0)}] }
                    set ref$x [dict get $st C$x]
                    set pend$x 0
                }
                lappend seg$x [list $e $inc $m]
                lassign [tdc::edge_gap [lmap i [set seg$x] {lindex $i 0}] [lmap i [set seg$x] {lindex $i 1}] [lmap i [set seg$x] {lindex $i 2}]] se si gap
                lassign [dict get $res edges$x] te ti
                dict set res edges$x [list [expr {$te + $e}] [expr {$ti + $inc}]]
                if {$gap > 0} {
                    lappend bad "counter $x: [expr {$se - $si}] ring edges not counted since the last reset"
                    dict incr res lost$x
                    set seg$x {}
                }
            }
        }
        if {[llength $bad]} {
            dict incr res wrong
            dict set res bad_of [dict get $c k] $bad
            dict lappend res why [format "cycle %d (%s, u %.2f ps): %s" [dict get $c k] [dict get $c kind] [dict get $c u] [join $bad {; }]]
        }
        set prev $c
    }
    return $res
}

# ---- the two runs of a seed ----





# ---- running the decks ----

# Run decks through ngspice, at most $jobs at once, in a queue that grows: when a deck ends, the
# callback `cb tag deck log` is called (in this process) and may return more {tag deck} items,
# which run next. A deck whose ngspice fails, or whose log shows a failed run, is reported to the
# callback as an error string in place of the log (tag, deck, "" and the error).
proc tdc::pipeline {items jobs cb} {
    set queue $items
    set running {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue item]
            lassign $item tag deck
            set dir [file dirname [file normalize $deck]]
            set log [file rootname [file normalize $deck]].log
            file delete $log.rc
            # at a lower priority (nice 10) than every other bench's single runs: in CI the loop's
            # transistor runs are the longest chains, and these decks fill the cores they leave
            # the shell's `times` after ngspice gives its children's CPU time (tdc::cpu_times)
            exec sh -c "cd '$dir' && nice -n 10 ngspice -b '[file tail $deck]' > '$log' 2>&1; rc=\$?; times > '$log.times'; echo \$rc > '$log.rc.tmp' && mv '$log.rc.tmp' '$log.rc'" &
            dict set running $deck [list $tag $log]
        }
        after 500
        foreach deck [dict keys $running] {
            lassign [dict get $running $deck] tag log
            if {![file exists $log.rc]} continue
            set rc [string trim [spice::slurp $log.rc]]
            if {$rc eq ""} continue
            file delete $log.rc
            dict unset running $deck
            set text [spice::slurp $log]
            set err ""
            if {$rc != 0} {
                set err "ngspice exited $rc on [file tail $deck]; see $log"
            } elseif {[catch {spice::check_log $text $log} e]} {
                set err $e
            }
            if {$err ne "" && [tdc::retry_deck $deck $text] ne ""} {
                # ended on its time step at the fast charge tolerance: the same deck once more at
                # the safe one, before the callback sees it (docs/notes/tdc-sim-cost.md)
                set queue [concat [list [list $tag [tdc::retry_deck $deck $text]]] $queue]
                continue
            }
            set more [{*}$cb $tag $deck $text $err]
            set queue [concat $more $queue]
        }
    }
}

# A deck that ngspice ended with "Timestep too small" at the fast charge tolerance: writes the same
# deck at the safe tolerance beside it (NAME_safe.sp, writing NAME_safe.raw) and returns its path; any
# other deck or failure returns "" (a retry that fails again is the callback's failure).
proc tdc::retry_deck {deck log} {
    variable chgtol; variable chgtol_safe
    if {![regexp {Timestep too small} $log]} { return "" }
    if {[string match *_safe.sp $deck]} { return "" }
    set text [spice::slurp $deck]
    set fast ".option chgtol=$chgtol\n"
    if {[string first $fast $text] < 0} { return "" }
    set out [file rootname $deck]_safe.sp
    set raw [file tail [file rootname $deck]].raw
    if {[string first "write $raw" $text] < 0} { return "" }
    set f [open $out w]
    puts -nonewline $f [string map [list $fast ".option chgtol=$chgtol_safe\n" "write $raw" "write [file tail [file rootname $out]].raw"] $text]
    close $f
    spice::say "[file tail $deck] ended on its time step at chgtol $chgtol C: run again at $chgtol_safe C as [file tail $out]"
    return $out
}

# The CPU time of a run, from ngspice's own report, in s (or -1).
proc tdc::cpu_s {log} {
    if {[regexp -line {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $log -> t]} { return $t }
    if {[regexp -line {Transient analysis time\s*=\s*([0-9.eE+-]+)} $log -> t]} { return $t }
    return -1
}

# The CPU time (user + system, s) of the ngspice run whose log is `log`, from the shell's `times`
# written beside it (LOG.times: the shell's own line, then its children's), or -1 when absent.
proc tdc::cpu_times {log} {
    set text [spice::slurp $log.times]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} { return -1 }
    set sum 0.0
    foreach f [lindex $lines 1] {
        if {![regexp {^(\d+)m([0-9.]+)s$} $f -> m sec]} { return -1 }
        set sum [expr {$sum + 60 * $m + $sec}]
    }
    return $sum
}

# ---- the bench ----



proc tdc::main {} {
    variable seeds; variable jobs; variable nconv; variable free_len; variable nline; variable fper; variable chgtol; variable tmax; variable N
    set ctx [spice::context]
    if {[info exists ::env(IWAGRO_TDC_JOBS)]} { set jobs $::env(IWAGRO_TDC_JOBS) }
    set partial {}
    if {[info exists ::env(IWAGRO_TDC_SEEDS)]} { set seeds $::env(IWAGRO_TDC_SEEDS); lappend partial "seeds $seeds" }
    spice::say "tdc bench at corner [dict get $ctx corner] (vdd [dict get $ctx vdd] V, [dict get $ctx temp] C), N = $N, CKV 4 GHz; compressed slots of 4 to 7 CKV periods (design review R26), the product's 4 ns spacing on seeds [join [lrange $seeds 0 1] {, }], TRST releases and calibration windows (deck R) on seed [lindex $seeds 0]; wire scale [dict get $ctx wscale]; $jobs decks at once"
    spice::say "time step: forced to about [format %.1f [expr {$fper / 7.6}]] ps while the ring runs, elsewhere by the truncation error (chgtol $chgtol C), at most $tmax ps"
    set out [tdc::run_c $ctx [dict create name tdc seeds $seeds mismatch 1 nline $nline nF $nconv free_len $free_len \
        equiv [lrange $seeds 0 1] rel [lrange $seeds 0 0] jobs $jobs word seed]]
    set res [dict get $out res]
    set cpu [dict get $out cpu]
    spice::say "bench run time [dict get $out wall] s wall, $jobs decks at once; CPU time summed over the decks [format %.1f $cpu] s ([format %.2f [expr {$cpu / 60.0}]] minutes)"
    if {[llength [dict get $out failed]]} {
        error "[llength [dict get $out failed]] failures: [join [dict get $out failed] {; }]"
    }
    if {[info exists ::env(IWAGRO_TDC_REUSE)]} { lappend partial "rawfiles read again" }
    if {[llength $partial]} { spice::say "a designing run ([join $partial {, }]): no figure is printed"; return }
    tdc::figures $res $seeds [file join [dict get $ctx dir] tdc]
}

# The figures over the seeds: wrong_codes (the worst seed; a seed without a line counts every
# conversion of its deck L), acc_err_lsb, step_ps and ktdc (the worst seed; not printed when a
# seed gave no running sum), qnoise_ps (the worst seed's quantiser; not printed without every fit).
proc tdc::figures {res seeds dir} {
    set wrong 0; set acc 0.0; set step 0.0; set ktdc 1e9; set nodata {}; set fits {}
    variable state
    foreach seed $seeds {
        if {![dict exists $res $seed]} { error "seed $seed gave no result" }
        set r [dict get $res $seed]
        if {[dict exists $r noline]} {
            spice::say "seed $seed: no line ([dict get $r noline]); no running sum"
            set n [tdc::noline_count [dict get $state ms $seed L] seed $seed]
            set wrong [expr {max($wrong, $n)}]
            lappend nodata $seed
            continue
        }
        set wrong [expr {max($wrong, [dict get $r wrong])}]
        if {[dict get $r acc] eq ""} { lappend nodata $seed } else { set acc [expr {max($acc, [dict get $r acc])}] }
        set step [expr {max($step, [dict get $r step])}]
        set ktdc [expr {min($ktdc, [dict get $r ktdc])}]
        dict set fits $seed [dict get $r fit]
    }
    spice::figure wrong_codes $wrong %d
    if {[catch {tdc::qnoise_worst $fits $seeds tdcmodel::qnoise_ps -dir [file join $dir tdcmodel_@SEED@]} qr]} {
        spice::say "qnoise_ps not printed: $qr"
    } else {
        lassign $qr q each
        foreach {seed x} $each { spice::say "seed $seed: in-band quantisation noise [format %.4f $x] ps rms (the quantiser at this seed's fit)" }
        spice::figure qnoise_ps $q
    }
    if {[llength $nodata]} {
        spice::say "acc_err_lsb, step_ps and ktdc not printed: seeds [join $nodata {, }] gave no running sum"
        return
    }
    spice::figure acc_err_lsb $acc
    spice::figure step_ps $step
    spice::figure ktdc $ktdc
}

# ---- design review R26: compressed slots and the line from the ring's continuous phase ----
#
# A compressed slot is one conversion in about 1 ns in place of the product's 4: REF rises u ps
# before the slot's base CKV edge B, stays high until 0.75 T after the last CKV edge that may
# launch RT (B + T, or B + 2T when REF comes within 20 ps of B and flop 1 may miss it), so that
# flop 1 samples REF low at the next edge and RT falls one edge later; the next REF rises at
# least `gap` ps after that edge. The frozen state is read 30 ps before the next REF rise (the
# hold from the product's CKR read to the next REF is shown on a short run at 4 ns spacing,
# tdc::plan with the same conversions). Slots are whole CKV periods, so every edge stays on CKV's
# grid.

namespace eval tdc {
    variable gap 160.0          ;# ps from the CKV edge on which flop 2 takes REF low to the next REF rise
    variable minslot 4          ;# CKV periods, at least, from one slot's base edge to the next
    variable free_len 6000.0    ;# ps of the free run with EN held high (CKV held low, REF high)
    variable alead 60.0         ;# ps from an asynchronous TRST assertion (RSTN low) to the next REF rise
    variable xskip_start 50.0   ;# crossings used for the ring's phase: from EN's rise + this (ps)
    variable xskip_stop 15.0    ;# ... to EN's fall less this (ps)
    variable kline_tol 0.25     ;# the slope through the intervals' advances within 25 % of the free
                                ;# run's, or no line (0.5 % nominal, 0.3 to 2.8 % with mismatch
                                ;# at ss: docs/notes/tdc-line-precision.md)
}

# A schedule of compressed slots. Each spec is a dict with kind and u (as tdc::plan), and may have
#   hold 1     TRST is high through this cycle (only the first cycle may hold) and released at its
#              REF fall (the ring and counters start together at the next REF rise, R15)
#   high PS    REF stays high this long (the hold cycle, to match the product's first cycle)
#   stop PS    the free run: REF high this long with CKV held low, so EN = REF (RT never rises)
#   assert 1   TRST rises `alead` ps before this cycle's REF rise, asynchronously, as RSTN low
#              asserts it (docs/interfaces.md, "TDC reset"); the cycle before is read before that
#   release X  TRST, high at this cycle's REF rise, falls X ps after it (design review R15's test:
#              a release anywhere across the EN-high window, from just before REF's rise)
#   cal {C W}  CAL = C and CALW = W from this cycle's CKR point, T + read_dt after RT's launching
#              edge, as the logic's CKR domain sets them (docs/interfaces.md, "Calibration windows")
#   unjudged 1 its code is printed, not judged (the conversions after a release: the logic does
#              not use them)
#   group J    a label that the cycle keeps (deck R: the release it belongs to)
#   fg_from PS the time-step forcer opens PS ps after REF's rise, not 20 ps before it (the `tdcn`
#              bench: its conversions far from flop 1's aperture, whose ring starts some 85 ps
#              after REF at ss)
#   fg_after PS with stop: the forcer closes PS ps after REF's fall, not 300 ps after it
#   early 1    REF within 20 ps of its edge but past flop 1's aperture, as the plan's line places it:
#              RT is launched from the edge after B, as for leads over 20 ps (the `tdcn` bench; a
#              run where flop 1 took REF at the next edge instead fails its check of the plan)
# TRST is high from the start of the run; CAL and CALW are low. A cycle that changes CAL or CALW,
# or whose REF rises with CAL high, holds REF high until 1.75 T after RT's launching edge: the CKR
# point comes before REF falls, and RT3 rises a period before RT falls, so both windows start on
# settled flops as at the product's spacing (REF high 2 ns). With CAL high at REF's fall (and TRST
# low) the ring runs after the fall from RT's fall (the second CKV edge after REF's fall) to RT2's
# (CALW low) or RT3's (CALW high), one or two periods later; the forcer covers it. The next REF,
# which opens no window (CAL stays high until its CKR point), rises at least gap ps after the edge
# that ends the window, and the window is read T + gap - 30 ps after that edge (some 270 ps after
# the freeze, as a REF window's read comes at least 500 ps after its freeze), even if that is after
# the next REF's rise: the ring stays frozen until the next RT falls. Returns the dict of tdc::plan
# (ref ckv trst cal calw fg cycles tstop); each cycle also has cread (read at pre: before the next
# REF, or after a window as above), slot (CKV periods to the next base edge), launch (RT's
# launching edge), tcal (the CKR point, where CAL and CALW change: with cal only) and, with a
# calibration window, win (its first and last CKV edge) and rdmin (its earliest read).
proc tdc::plan_c {specs} {
    variable T; variable t0; variable edge; variable gap; variable minslot; variable read_dt; variable alead
    set h [expr {$edge / 2.0}]
    if {![llength $specs]} { error "tdc: no cycles to plan" }
    set ref {}; set stops {}; set fg {}; set trst_ev {}; set cal_ev {}
    set out {}
    set B $t0
    set k 0
    set trst 1
    set cal 0; set calw 0
    foreach s $specs {
        foreach key {kind u} { if {![dict exists $s $key]} { error "tdc: cycle $k has no $key" } }
        set u [dict get $s u]
        if {![string is double -strict $u] || $u < -40.0 || $u > 240.0} { error "tdc: cycle $k: REF offset $u ps is outside -40..240 ps" }
        set hold [expr {[dict exists $s hold] && [dict get $s hold]}]
        if {$hold && $k > 0} { error "tdc: cycle $k holds TRST: only the first cycle may" }
        set assert [expr {[dict exists $s assert] && [dict get $s assert]}]
        set r [expr {$B - $u}]
        if {$k > 0 && $r < $rmin - 1e-6} { error "tdc: cycle $k: REF at [format %.1f $r] ps comes before RT can have fallen ([format %.1f $rmin] ps)" }
        if {$assert} {
            if {$trst} { error "tdc: cycle $k asserts TRST, which is already high" }
            lappend trst_ev [expr {$r - $alead}] 1
            set trst 1
        }
        set trst_rise $trst
        set cal_rise $cal
        set launch [expr {$u > 20.0 || ([dict exists $s early] && [dict get $s early]) ? $B + $T : $B + 2 * $T}]
        set stop [dict exists $s stop]
        set long [expr {[dict exists $s cal] || $cal}]
        if {$stop && $long} { error "tdc: cycle $k: a free run with CAL set or changed" }
        if {$stop} {
            set len [dict get $s stop]
            if {![string is double -strict $len] || $len < 4 * $T} { error "tdc: cycle $k: a free run of '$len' ps is too short" }
            set f [expr {$r + $len}]
            lappend stops [expr {$r - 200.0}] [expr {$f + 200.0}]
            # CKV resumes after the stop; RT never rose
            set low [expr {$T * ceil(($f + 200.0) / $T)}]
            set rmin_next [expr {$low + 2 * $T}]
            lappend fg [expr {$r - 20.0}] [expr {$f + ([dict exists $s fg_after] ? [dict get $s fg_after] : 300.0)}]
        } else {
            if {[dict exists $s high]} {
                set f [expr {$r + [dict get $s high]}]
            } elseif {$long} {
                set f [expr {$launch + 1.75 * $T}]
            } else {
                set f [expr {$launch + 0.75 * $T}]
            }
            if {$f < $launch + 0.5 * $T} { error "tdc: cycle $k: REF falls before RT can have risen" }
            # flop 1 takes REF low on the first edge after f, flop 2 on the next: RT falls then
            set low [expr {$T * ceil(($f + $h + 1.0) / $T)}]
            set rmin_next [expr {$low + $T + $gap}]
            # the REF window opens when CAL is low at REF's rise and TRST is low or released in it
            # (the ring cannot start before the release: TRST holds EN low)
            if {!$cal_rise && (!$trst_rise || [dict exists $s release])} {
                set fs [expr {$r - 20.0 + ([dict exists $s release] && [dict get $s release] > 0.0 ? [dict get $s release] : 0.0)}]
                if {[dict exists $s fg_from]} { set fs [expr {max($fs, $r + [dict get $s fg_from])}] }
                if {$fs < $launch + 150.0} { lappend fg $fs [expr {$launch + 150.0}] }
            }
        }
        if {[dict exists $s release]} {
            set x [dict get $s release]
            if {!$trst} { error "tdc: cycle $k releases TRST, which is not asserted" }
            # after the last read (30 ps before REF's rise) and before REF's fall
            if {![string is double -strict $x] || $x - $h <= -30.0 || $r + $x > $f - $edge} {
                error "tdc: cycle $k: a release $x ps after REF's rise is not between the last read and REF's fall"
            }
            lappend trst_ev [expr {$r + $x}] 0
            set trst 0
        }
        lappend ref $r $f
        set c [dict create kind [dict get $s kind] u $u k $k B $B r $r f $f cread 1 launch $launch trst_rise $trst_rise cal_rise $cal_rise]
        foreach key {target release unjudged assert group} { if {[dict exists $s $key]} { dict set c $key [dict get $s $key] } }
        if {$stop} { dict set c stop 1 }
        if {[dict exists $s cal]} {
            set cw [dict get $s cal]
            if {[llength $cw] != 2 || ![string is boolean -strict [lindex $cw 0]] || ![string is boolean -strict [lindex $cw 1]]} {
                error "tdc: cycle $k: cal is '$cw', not {CAL CALW}"
            }
            set tcal [expr {$launch + $T + $read_dt}]
            if {$tcal > $f - $edge} { error "tdc: cycle $k: REF falls before the CKR point at which CAL changes" }
            lassign $cw cal calw
            set cal [expr {$cal ? 1 : 0}]; set calw [expr {$calw ? 1 : 0}]
            lappend cal_ev $tcal $cal $calw
            dict set c tcal $tcal
        }
        if {$hold} {
            lappend trst_ev [expr {$f + $h}] 0
            set trst 0
        }
        dict set c trst_fall $trst
        dict set c cal_fall $cal
        dict set c calw_fall $calw
        if {$cal && !$trst && !$stop} {
            # the calibration window after REF's fall: RT falls on the second edge after the fall,
            # RT2 one period later, RT3 two
            set e0 [expr {$low + $T}]
            set e1 [expr {$e0 + ($calw ? 2 : 1) * $T}]
            dict set c win [list $e0 $e1]
            lappend fg [expr {$e0 - 20.0}] [expr {$e1 + 150.0}]
            # the next REF, which starts no window (CAL stays high until its CKR point), may rise
            # once RTX has fallen; the read comes T + gap - 30 ps after the window's last edge
            # (some 270 ps after the freeze), after that REF if need be, before its RT falls
            set rmin_next [expr {max($rmin_next, $e1 + $gap)}]
            dict set c rdmin [expr {$e1 + $T + $gap - 30.0}]
        }
        lappend out $c
        # the next base edge: whole CKV periods, at least minslot, late enough for RT to have fallen
        set rmin $rmin_next
        set nextu [expr {$k + 1 < [llength $specs] ? [dict get [lindex $specs [expr {$k + 1}]] u] : 0.0}]
        if {$k + 1 < [llength $specs]} {
            set sn [lindex $specs [expr {$k + 1}]]
            # before a free run, CKV stops 200 ps before REF's rise: RT must have fallen before that
            if {[dict exists $sn stop]} { set rmin [expr {$rmin + 200.0 + $T}] }
            # before an assertion, this cycle is read first, alead ps before the next REF
            if {[dict exists $sn assert] && [dict get $sn assert]} {
                set rmin [expr {max($rmin, [dict exists $c rdmin] ? [dict get $c rdmin] + 30.0 : $rmin) + $alead}]
            }
        }
        set Bn [expr {$B + $minslot * $T}]
        while {$Bn - $nextu < $rmin - 1e-6} { set Bn [expr {$Bn + $T}] }
        dict set c slot [expr {round(($Bn - $B) / $T)}]
        lset out end $c
        set B $Bn
        incr k
    }
    set tstop [expr {$B + $T}]
    if {[dict exists [lindex $out end] rdmin]} { set tstop [expr {max($tstop, [dict get [lindex $out end] rdmin] + 100.0)}] }
    for {set i 0} {$i < [llength $out]} {incr i} {
        set c [lindex $out $i]
        if {$i + 1 < [llength $out]} {
            set cn [lindex $out [expr {$i + 1}]]
            set pre [expr {[dict get $cn r] - 30.0 - ([dict exists $cn assert] && [dict get $cn assert] ? $alead : 0.0)}]
        } else {
            set pre [expr {$tstop - 100.0}]
        }
        if {[dict exists $c rdmin]} { set pre [expr {max($pre, [dict get $c rdmin])}] }
        dict set c pre $pre
        dict set c read_exp $pre
        lset out $i $c
    }
    return [dict merge [tdc::pwl $ref $stops $trst_ev $cal_ev $fg $tstop] [dict create cycles $out tstop $tstop]]
}

# ---- the ring's continuous phase (arithmetic, tested on small known data) ----

# The ring position that each node's VDD/2 crossing completes: a dict "node,rising" -> p in
# 0..2N-1 (the crossing takes the ring into state p; gro.tcl's canonical order).
proc tdc::canon_pos {N} {
    gro::params $N
    set out {}
    for {set k 1} {$k <= 2 * $N} {incr k} {
        set n [expr {$k % $N}]
        set p [expr {$k % (2 * $N)}]
        dict set out "$n,[lindex [gro::pattern $N $p] $n]" $p
    }
    return $out
}

# Crossings {time node rising ...} in time order, numbered along the ring: a list of {t idx p},
# idx the absolute position (the first crossing's p, then each step's change taken in -N+1..N, so
# two crossings out of order still count once each). Returns {list out_of_order}.
proc tdc::number_xings {ev N} {
    set pos [tdc::canon_pos $N]
    set out {}
    set bad 0
    set idx ""
    foreach e $ev {
        lassign $e t n d
        if {![dict exists $pos "$n,$d"]} { error "tdc: crossing '$e' names no ring node" }
        set p [dict get $pos "$n,$d"]
        if {$idx eq ""} {
            set idx $p
        } else {
            set dp [expr {(($p - $pp) % (2 * $N) + 2 * $N) % (2 * $N)}]
            if {$dp > $N} { set dp [expr {$dp - 2 * $N}] }
            if {$dp != 1} { incr bad }
            incr idx $dp
        }
        set pp $p
        lappend out [list $t $idx $p]
    }
    return [list $out $bad]
}

# The free run: the step tau (ps) from pairs of crossings a whole number of ring periods apart
# (each position's own offset cancels), and each position's offset d_p (steps, mean 0): crossing
# idx comes at a + (idx + d_p) tau. ev: {time_ps node rising ...}. Returns a dict tau d (a list
# of 2N) rms (steps, the crossings' scatter about a + (idx + d_p) tau) bad (out of order).
proc tdc::free_fit {ev N} {
    set n2 [expr {2 * $N}]
    lassign [tdc::number_xings $ev $N] xs bad
    if {[llength $xs] < 2 * $n2 + 1} { error "tdc: the free run shows [llength $xs] crossings; at least [expr {2 * $n2 + 1}] are needed" }
    set first [lindex $xs 0 1]
    set last [lindex $xs end 1]
    set m [expr {($last - $first) / $n2}]
    if {$m < 1} { error "tdc: the free run covers less than one ring period" }
    # crossings by absolute index (the first of each index if a reorder repeats one)
    set at {}
    foreach x $xs { lassign $x t i p; if {![dict exists $at $i]} { dict set at $i $t } }
    set sum 0.0; set n 0
    dict for {i t} $at {
        set j [expr {$i + $m * $n2}]
        if {[dict exists $at $j]} { set sum [expr {$sum + ([dict get $at $j] - $t) / ($m * $n2)}]; incr n }
    }
    if {!$n} { error "tdc: no crossing pair a whole number of ring periods apart" }
    set tau [expr {$sum / $n}]
    if {!($tau > 0)} { error "tdc: the free run gives a step of $tau ps" }
    # each position's mean residual against a + idx tau
    set rsum {}; set rn {}
    foreach x $xs {
        lassign $x t i p
        dict set rsum $p [expr {[dict exists $rsum $p] ? [dict get $rsum $p] + $t - $i * $tau : $t - $i * $tau}]
        dict incr rn $p
    }
    set mean 0.0
    for {set p 0} {$p < $n2} {incr p} {
        if {![dict exists $rn $p]} { error "tdc: the free run never crossed ring position $p" }
        set mean [expr {$mean + [dict get $rsum $p] / [dict get $rn $p] / $n2}]
    }
    set d {}
    for {set p 0} {$p < $n2} {incr p} { lappend d [expr {([dict get $rsum $p] / [dict get $rn $p] - $mean) / $tau}] }
    set ss 0.0
    foreach x $xs {
        lassign $x t i p
        set ss [expr {$ss + (($t - $mean) / $tau - $i - [lindex $d $p]) ** 2}]
    }
    return [dict create tau $tau d $d rms [expr {sqrt($ss / [llength $xs])}] bad $bad]
}

# A conversion's intercept: the time a (ps) at which the ring, running at tau with offsets d from
# the free run, would have been at position 0, from its crossings ev {time_ps node rising ...}; a
# is defined modulo 2N tau. Returns {a rms n}: rms the scatter in steps, n the crossings used.
proc tdc::intercept {ev N tau d} {
    lassign [tdc::number_xings $ev $N] xs bad
    if {[llength $xs] < 4} { error "tdc: [llength $xs] crossings are too few for the ring's phase" }
    set sum 0.0
    foreach x $xs { lassign $x t i p; set sum [expr {$sum + $t - ($i + [lindex $d $p]) * $tau}] }
    set a [expr {$sum / [llength $xs]}]
    set ss 0.0
    foreach x $xs { lassign $x t i p; set ss [expr {$ss + (($t - $a) / $tau - $i - [lindex $d $p]) ** 2}] }
    return [list $a [expr {sqrt($ss / [llength $xs])}] [llength $xs]]
}

# The ring's continuous advance in conversion j (steps), from REF's rises r and the intercepts a of
# conversions j and j+1: A = ((r1 - a1) - (r0 - a0)) / tau, the ring's phase from one start to the
# next (the start's delay after REF is the same in both), taken modulo 2N nearest `about` (the
# ring's EN-high time over tau: the branch within half a ring period of it).
proc tdc::advance {r0 a0 r1 a1 tau N about} {
    set n2 [expr {2 * $N}]
    set x [expr {(($r1 - $a1) - ($r0 - $a0)) / $tau}]
    return [expr {$x + $n2 * round(($about - $x) / $n2)}]
}

# The line from the continuous advances (design review R26): its slope kf (steps/ps) from the free
# run, its offset from the intervals' points {W A ...} (each interval's mean window and mean
# advance): b = mean(A - kf W). Returns a dict k b (A = k W + b), bow (each point's A less the line,
# steps), kfit (the slope of the least-squares line through the points, printed against kf) and
# fit (the quantiser's step 1/kf, offset b/kf and the points' bow c2 about w0, for tdcmodel).
proc tdc::cont_line {pts kf} {
    if {[llength $pts] < 8} { error "tdc: the continuous line needs four intervals, got [expr {[llength $pts] / 2}]" }
    if {![string is double -strict $kf] || $kf <= 0} { error "tdc: the free run's slope '$kf' steps/ps is not positive" }
    set n [expr {[llength $pts] / 2}]
    set b 0.0
    foreach {w a} $pts { set b [expr {$b + ($a - $kf * $w) / $n}] }
    set bow [lmap {w a} $pts { expr {$a - $kf * $w - $b} }]
    set kfit [lindex [tdc::fit_line $pts] 0]
    if {$kfit <= 0} { error "tdc: the intervals' advances do not rise with the window (slope [format %.3g $kfit] steps/ps): the ring's phase does not carry from one conversion to the next" }
    set q [tdc::qfit $pts]
    set fit [dict create step_ps [expr {1.0 / $kf}] offset_ps [expr {$b / $kf}] c2 [dict get $q c2] w0_ps [dict get $q w0_ps]]
    return [dict create k $kf b $b bow $bow kfit $kfit fit $fit]
}

# ---- R26 schedules ----

namespace eval tdc {
    variable sweep_c {50 62 80 92}     ;# the four intervals' REF leads (ps): windows T + u, bracketing
                                        ;# the fixed interval (between the second and third), all where
                                        ;# the ring's start delay does not move with u (u >= 50 ps)
    variable nline 4                    ;# conversions of each interval for the line
    variable u_norm 80.0                ;# REF lead of the reset cycle and of the first conversion
    variable nequiv 9                   ;# conversions compared at the product's spacing (norm, A x4, B x4)
}

# Deck L (the line): a reset cycle as long as the product's (REF high 2 ns, TRST released at its
# fall), one conversion, nline conversions at each interval, the aperture scan (REF 16 to 2 ps
# before its edge), the free run with EN held high, and one conversion.
proc tdc::plan_line {nline free_len} {
    variable sweep_c; variable scan_u; variable u_norm
    set specs [list [dict create kind hold u $u_norm hold 1 high 2000.0] [dict create kind norm u $u_norm]]
    foreach u $sweep_c name {A B C D} {
        for {set i 0} {$i < $nline} {incr i} { lappend specs [dict create kind $name u [expr {double($u)}]] }
    }
    foreach us $scan_u { lappend specs [dict create kind scan u [expr {double($us)}]] }
    lappend specs [dict create kind free u $u_norm stop $free_len]
    lappend specs [dict create kind norm u $u_norm]
    return $specs
}

# The product's spacing (tdc::plan, 4 ns a conversion, read at CKR) for the first conversions of
# deck L: the reset cycle, one conversion, A and B.
proc tdc::plan_equiv {nline} {
    variable sweep_c; variable u_norm
    set specs [list [dict create kind hold u $u_norm at_fall release] [dict create kind norm u $u_norm]]
    foreach u [lrange $sweep_c 0 1] name {A B} {
        for {set i 0} {$i < $nline} {incr i} { lappend specs [dict create kind $name u [expr {double($u)}]] }
    }
    return $specs
}

# Deck C (the conversions), from the line (A = k W + b), flop 1's aperture ua (ps, as a REF lead)
# and the ring's phase phi0 (steps) after the first conversion from reset (the same two cycles as
# deck L): the edge tests, each after one or two conversions that place its freeze point across
# P0's rising transition (design review R7; targets -2.25 to +2.25 steps from s = 0), with REF
# at each lead of edge_u (ps from its CKV edge) and at ua plus each of ap_du; then nF conversions of the half-step
# window between the second and third intervals (R11). Returns {specs wF}.
proc tdc::plan_conv {k b ua phi0 nF} {
    variable T; variable N; variable sweep_c; variable u_norm
    variable edge_u; variable ap_du; variable wmin; variable wmax
    set specs [list [dict create kind hold u $u_norm hold 1 high 2000.0] [dict create kind norm u $u_norm]]
    set n2 [expr {2 * $N}]
    set phi $phi0
    set tests {}
    foreach u $edge_u { lappend tests [expr {double($u)}] }
    foreach du $ap_du { lappend tests [expr {$ua + $du}] }
    set i 0
    set nt [llength $tests]
    foreach ut $tests {
        # freeze targets spread evenly from 2.25 steps before P0's rise to 2.25 after (0.5 apart
        # for ten tests)
        set target [expr {$nt > 1 ? -2.25 + 4.5 * $i / ($nt - 1) : 0.0}]
        set wt [expr {($ut > $ua ? $T : 2 * $T) + $ut}]
        set need [expr {fmod($target - $phi - ($k * $wt + $b) - $b, $n2)}]
        if {$need < 0} { set need [expr {$need + $n2}] }
        set wp {}
        foreach m {0 1 2} {
            set w [expr {($need + $m * $n2) / $k}]
            if {$w >= $wmin && $w <= $wmax} { set wp [list $w]; break }
        }
        if {![llength $wp]} {
            set w1 [expr {($wmin + $wmax) / 2.0}]
            set rest [expr {fmod($need - $k * $w1 - $b, $n2)}]
            if {$rest < 0} { set rest [expr {$rest + $n2}] }
            foreach m {0 1 2} {
                set w [expr {($rest + $m * $n2) / $k}]
                if {$w >= $wmin && $w <= $wmax} { set wp [list $w1 $w]; break }
            }
            if {![llength $wp]} { error "tdc: no positioning windows reach the target of edge test $i" }
        }
        foreach w $wp {
            lappend specs [dict create kind pos u [expr {$w - $T}]]
            set phi [expr {$phi + $k * $w + $b}]
        }
        lappend specs [dict create kind edge u $ut target $target]
        set phi [expr {$phi + $k * $wt + $b}]
        incr i
    }
    set ws [lmap u $sweep_c { expr {$T + $u} }]
    set wF [tdc::half_step_window $k $b [expr {[lindex $ws 1] + 5.0}] [expr {[lindex $ws 2] - 5.0}]]
    for {set i 0} {$i < $nF} {incr i} { lappend specs [dict create kind F u [expr {$wF - $T}]] }
    return [list $specs $wF]
}

# ---- deck R: TRST released across the EN-high window (R15) and the calibration windows (R18) ----

namespace eval tdc {
    variable nrel 8             ;# TRST releases (design review R15)
    variable rel_after 140.0    ;# the last release, ps after RT's launching edge: EN falls some 126 ps
                                ;# after it at ss (docs/notes/tdc-compressed-slot.md), so the last
                                ;# point lies just past the EN-high window
    variable ncal 4             ;# calibration windows of each length (R18): K = mean G(2) - mean G(1)
                                ;# good to about 1/4 + 1/4 step, 0.9 % of some 58 steps
    variable u_hold 30.0        ;# REF lead of the cycles held in reset after an assertion (no window:
                                ;# the slot before them stays at 4 T with the assertion's alead)
    variable cal_tol 1.0        ;# R18: K from the windows within this many % of the free run's
}

# The release points of deck R: TRST falls x ps after REF's rise, nrel points evenly from 20 ps
# before it to rel_after ps after RT's launching edge (B + T; REF rises u ps before B, u > 20).
proc tdc::release_points_c {u} {
    variable T; variable nrel; variable rel_after
    if {![string is double -strict $u] || $u <= 20.0} { error "tdc: a release cycle's REF lead '$u' ps does not launch RT from the CKV edge after it" }
    if {$nrel < 2} { error "tdc: $nrel release points do not span the window" }
    set lo -20.0
    set hi [expr {$T + $u + $rel_after}]
    set out {}
    for {set j 0} {$j < $nrel} {incr j} { lappend out [expr {$lo + $j * ($hi - $lo) / ($nrel - 1)}] }
    return $out
}

# Deck R (compressed slots, tdc::plan_c), the reads of design reviews R15 and R18:
#   - a reset cycle (TRST high from the start); then for each release point x: TRST released x ps
#     after a REF rise, two conversions after it, and (but after the last) TRST asserted again
#     asynchronously alead ps before the next REF, as RSTN low asserts it, and held through that
#     whole cycle (the reset read of the next release; its REF lead u_hold, as it opens no window);
#   - the last release's cycle sets CAL at its CKR point (REF held high past it): after its fall a
#     one-period window, then ncal one-period windows and (CALW set at the first one's CKR point)
#     ncal two-period windows, one after another, so that the mean of each length is a difference
#     of two reads (first-order noise shaping); the first two are the reads after that release.
# Every cycle up to the first two calibration windows carries the number of its release (group).
proc tdc::plan_release {ncal} {
    variable u_norm; variable u_hold
    if {![string is integer -strict $ncal] || $ncal < 2} { error "tdc: $ncal calibration windows of each length are too few" }
    set rel [tdc::release_points_c $u_norm]
    set specs [list [dict create kind hold u $u_norm group 1]]
    set j 0
    foreach x $rel {
        incr j
        if {$j > 1} { lappend specs [dict create kind hold u $u_hold assert 1 group $j] }
        set s [dict create kind release u $u_norm release $x group $j]
        if {$j < [llength $rel]} {
            lappend specs $s
            lappend specs [dict create kind after u $u_norm unjudged 1 group $j]
            lappend specs [dict create kind after u $u_norm unjudged 1 group $j]
        } else {
            dict set s cal {1 0}
            lappend specs $s
        }
    }
    for {set i 0} {$i < $ncal} {incr i} {
        set s [dict create kind cal u $u_norm]
        if {$i < 2} { dict set s group $j }
        lappend specs $s
    }
    for {set i 0} {$i < $ncal} {incr i} {
        set s [dict create kind cal u $u_norm]
        if {!$i} { dict set s cal {1 1} }
        lappend specs $s
    }
    return $specs
}

# K from the calibration windows (design review R18): mean G(2) less mean G(1), steps a CKV period.
proc tdc::cal_k {g1 g2} {
    if {![llength $g1] || ![llength $g2]} { error "tdc: calibration needs codes of both windows" }
    foreach g [concat $g1 $g2] { if {![string is double -strict $g]} { error "tdc: calibration code '$g' is not numeric" } }
    set m1 [expr {[tcl::mathop::+ {*}$g1] / double([llength $g1])}]
    set m2 [expr {[tcl::mathop::+ {*}$g2] / double([llength $g2])}]
    return [expr {$m2 - $m1}]
}

# ---- reading the ring's phase from a run ----

# Every ring node's VDD/2 crossings in [ta, tb] ps, as {time_ps node rising ...} in time order.
proc tdc::ring_xings {r ta tb vdd} {
    variable N
    set ev {}
    set a [expr {$ta * 1e-12}]; set b [expr {$tb * 1e-12}]
    for {set i 0} {$i < $N} {incr i} {
        foreach t [raw::crossings $r v(p$i) [expr {$vdd / 2.0}] rise $a $b] { lappend ev [list [expr {$t * 1e12}] $i 1] }
        foreach t [raw::crossings $r v(p$i) [expr {$vdd / 2.0}] fall $a $b] { lappend ev [list [expr {$t * 1e12}] $i 0] }
    }
    return [lsort -real -index 0 $ev]
}

# For each cycle of a measured run (tdc::measure, tdc::classify) that is a conversion: EN's rise
# and fall in it and the ring's crossings between (less xskip_start and xskip_stop), for the
# intercept. Adds en_up, en_dn and xev to those cycles.
proc tdc::add_xings {r ms vdd} {
    variable xskip_start; variable xskip_stop; variable T
    set en_up [tdc::edges_of $r v(en) rise $vdd]
    set en_dn [tdc::edges_of $r v(en) fall $vdd]
    set out {}
    foreach c $ms {
        if {[dict get $c what] eq "ref"} {
            set rr [dict get $c r]
            set up [tdc::between $en_up [expr {$rr - 20.0}] [expr {$rr + 200.0}]]
            if {[llength $up]} {
                set u0 [lindex $up 0]
                set dn [tdc::between $en_dn $u0 [expr {$u0 + 3 * $T + 200.0}]]
                if {[llength $dn]} {
                    set d0 [lindex $dn 0]
                    dict set c en_up $u0
                    dict set c en_dn $d0
                    dict set c xev [tdc::ring_xings $r [expr {$u0 + $xskip_start}] [expr {$d0 - $xskip_stop}] $vdd]
                }
            }
        }
        lappend out $c
    }
    return $out
}

# The continuous advance of each conversion that another conversion follows directly: a list
# aligned with ms of "" or a dict A (steps), W (ps), rms (the intercepts' scatter, steps), n
# (crossings). from: ref, the advance from one REF rise to the next, given only where the next
# conversion has the same kind and REF lead (the `tdc` bench); en, from one EN rise to the next, for
# any pair (the `tdcn` bench, whose intervals run one conversion each: the ring starts a fixed delay
# after EN rises, whatever REF's lead; docs/notes/tdcn-bench-cost.md).
proc tdc::advances {ms tau d {from ref}} {
    variable N
    switch -- $from {
        ref { set t0 r }
        en  { set t0 en_up }
        default { error "tdc::advances: from must be ref or en, not $from" }
    }
    set ints {}
    foreach c $ms {
        if {[dict exists $c xev] && [llength [dict get $c xev]] >= 4} {
            lappend ints [tdc::intercept [dict get $c xev] $N $tau $d]
        } else {
            lappend ints ""
        }
    }
    set out {}
    for {set j 0} {$j < [llength $ms]} {incr j} {
        set c [lindex $ms $j]
        set a0 [lindex $ints $j]
        set a1 [expr {$j + 1 < [llength $ms] ? [lindex $ints [expr {$j + 1}]] : ""}]
        if {$a0 eq "" || $a1 eq "" || ![tdc::valid_window [dict get $c W]]} { lappend out ""; continue }
        set c1 [lindex $ms [expr {$j + 1}]]
        # the ring's start delay after REF moves with REF's lead on its CKV edge (about 1 ps between
        # 30 and 55 ps at ss: docs/notes/tdc-continuous-line.md): only a conversion followed by one
        # of the same lead gives its own advance
        if {$from eq "ref" && ([dict get $c1 u] != [dict get $c u] || [dict get $c1 kind] ne [dict get $c kind])} { lappend out ""; continue }
        set about [expr {([dict get $c en_dn] - [dict get $c en_up]) / $tau}]
        set A [tdc::advance [dict get $c $t0] [lindex $a0 0] [dict get $c1 $t0] [lindex $a1 0] $tau $N $about]
        lappend out [dict create A $A W [dict get $c W] rms [expr {max([lindex $a0 1], [lindex $a1 1])}] n [lindex $a0 2]]
    }
    return $out
}

# The line's points from deck L: for each interval, the mean window and mean advance of its
# conversions (at least `need` advances an interval: the `tdcn` bench runs one conversion an
# interval). Returns {pts spread se}: spread, each interval's largest |A - mean| (steps); se, the
# standard error of the line's offset from the advances' scatter within the intervals ("" with one
# advance an interval).
proc tdc::line_points {ms adv {need 2}} {
    set pts {}; set spread {}; set ss 0.0; set nall 0
    foreach name {A B C D} {
        set ws {}; set as {}
        foreach c $ms x $adv {
            if {[dict get $c kind] ne $name || $x eq ""} continue
            lappend ws [dict get $x W]; lappend as [dict get $x A]
        }
        if {[llength $as] < $need} { error "tdc: interval $name has [llength $as] conversions with a continuous advance; at least [expr {$need == 2 ? "two are" : ($need == 1 ? "one is" : "$need are")}] needed" }
        set mw [expr {[tcl::mathop::+ {*}$ws] / double([llength $ws])}]
        set ma [expr {[tcl::mathop::+ {*}$as] / double([llength $as])}]
        lappend pts $mw $ma
        lappend spread [tcl::mathfunc::max {*}[lmap a $as { expr {abs($a - $ma)} }]]
        foreach a $as { set ss [expr {$ss + ($a - $ma) ** 2}] }
        incr nall [llength $as]
    }
    # the offset's standard error: the advances' scatter within the intervals (pooled), over the
    # number of advances
    set se [expr {$nall > 4 ? sqrt($ss / ($nall - 4)) / sqrt($nall) : ""}]
    return [list $pts $spread $se]
}

# Flop 1's aperture from the scan: between the last REF lead whose RT came from the second CKV
# edge and the first whose RT came from the third. Returns {ua scan}.
proc tdc::aperture {ms} {
    variable T
    set scan {}; set prev ""; set ua ""
    foreach c $ms {
        if {[dict get $c kind] ne "scan"} continue
        set j [expr {[dict get $c e] < 0 ? -1 : round(([dict get $c e] - [dict get $c B]) / $T)}]
        lappend scan [dict get $c u] $j
        if {$prev ne "" && $ua eq "" && [lindex $prev 1] == 1 && $j == 2} { set ua [expr {([lindex $prev 0] + [dict get $c u]) / 2.0}] }
        set prev [list [dict get $c u] $j]
    }
    if {$ua eq ""} { error "tdc: flop 1's decision did not move across the scan (REF lead, edge after B: $scan)" }
    return [list $ua $scan]
}

# ---- the bench (design review R26) ----

# A deck's run, read: the cycles measured and classified, with EN's edges and the ring's crossings
# in each conversion.
proc tdc::read_run {deck plan vdd} {
    set raw [file rootname $deck].raw
    set r [raw::open_file $raw]
    set ms [tdc::add_xings $r [tdc::classify [tdc::measure $r $plan $vdd]] $vdd]
    # RT must have fallen before each REF rise, or the slot was too short for this circuit: the
    # schedule, not the TDC, would then decide the window
    set rt [raw::col $r v(rt)]
    foreach c $ms {
        if {[dict get $c k] == 0 || ![dict exists $c cread]} continue
        set v [lindex [raw::sample $r {v(rt)} [expr {([dict get $c r] - 5.0) * 1e-12}]] 0]
        if {$v > $vdd / 2.0} { error "tdc: RT is still high 5 ps before REF's rise in cycle [dict get $c k] ([dict get $c kind]): the compressed slot is too short" }
    }
    unset r
    return $ms
}

# The line of one seed from its deck L: the free run's step and offsets, the continuous advances,
# the line through the four intervals, flop 1's aperture, the ring's phase after the first
# conversion. Returns a dict.
proc tdc::line_c {ms} {
    variable T; variable N; variable kline_tol
    set free ""
    foreach c $ms { if {[dict get $c what] eq "free"} { set free $c } }
    if {$free eq ""} { error "tdc: deck L has no free run" }
    set ev [lmap e [dict get $free freeev] { lassign $e t i d; list [expr {$t * 1e12}] $i $d }]
    set ff [tdc::free_fit $ev $N]
    set tau [dict get $ff tau]
    set adv [tdc::advances $ms $tau [dict get $ff d]]
    lassign [tdc::line_points $ms $adv] pts spread se
    set line [tdc::cont_line $pts [expr {1.0 / $tau}]]
    # a ring whose phase does not carry from one conversion to the next (reset, or stopped) gives
    # advances that do not follow the window: its line is no measure of the TDC
    set kl [expr {[dict get $line kfit] * $T}]
    if {abs($kl / ($T / $tau) - 1.0) > $kline_tol} {
        error "the line's K [format %.3f $kl] steps a CKV period is not the free run's [format %.3f [expr {$T / $tau}]]: the ring's phase does not carry from one conversion to the next"
    }
    lassign [tdc::aperture $ms] ua scan
    # the frozen state after the first conversion from reset (deck C starts the same way)
    set c1 [lindex $ms 1]
    if {[dict get $c1 kind] ne "norm" || ![dict get $c1 st ok]} { error "tdc: the first conversion of deck L could not be read" }
    set rms 0.0
    foreach x $adv { if {$x ne ""} { set rms [expr {max($rms, [dict get $x rms])}] } }
    return [dict merge $line [dict create tau $tau kfree [expr {$T / $tau}] d [dict get $ff d] free_rms [dict get $ff rms] \
        free_bad [dict get $ff bad] pts $pts spread $spread se $se ua $ua scan $scan phi0 [expr {[dict get $c1 st s] + 0.5}] \
        xrms $rms]]
}

proc tdc::on_done_c {ctx tag deck log err} {
    variable state; variable dir
    lassign $tag seed part
    if {$err ne ""} {
        dict lappend state failed "seed $seed, deck $part: $err"
        spice::say "seed $seed: deck $part FAILED: $err"
        return {}
    }
    dict set state ana $seed $part [tdc::cpu_s $log]
    dict set state cpu $seed $part [tdc::cpu_times [file rootname [file normalize $deck]].log]
    if {[catch {tdc::read_run $deck [dict get $state plan $seed $part] [dict get $ctx vdd]} ms]} {
        dict lappend state failed "seed $seed, deck $part: $ms"
        spice::say "seed $seed: deck $part could not be read: $ms"
        return {}
    }
    if {![dict exists $state keep_raw]} { file delete [file rootname $deck].raw }
    dict set state ms $seed $part $ms
    if {$part eq "L"} {
        if {[catch {tdc::line_c $ms} line]} {
            # no line: a measured failure of the TDC (its ring or its conversions), not of the run
            dict set state noline $seed $line
            spice::say "seed $seed: NO LINE: $line"
            return {}
        }
        if {[catch {tdc::plan_conv [dict get $line k] [dict get $line b] [dict get $line ua] [dict get $line phi0] [dict get $state nF]} pc]} {
            dict set state noline $seed $pc
            spice::say "seed $seed: NO SCHEDULE for deck C from the line: $pc"
            return {}
        }
        dict set state line $seed $line
        lassign $pc specs wF
        set plan [tdc::plan_c $specs]
        dict set state plan $seed C $plan
        dict set state wF $seed $wF
        set d [tdc::write_deck $ctx $dir conv_$seed [file join $dir header_$seed.sp] [dict get $state cells] $plan ""]
        return [list [list [list $seed C] $d]]
    }
    return {}
}

# Designing only (IWAGRO_TDC_REUSE): each item {tag deck} whose rawfile and log exist is handed to
# the callback as if it had just run, and so are the items the callback returns; the rest are
# returned, to be run. `signoff sim` empties its folder before a run, so a reuse runs this script
# directly (tclsh, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner's SIGNOFF_*
# set to a folder of one's own) after a run with IWAGRO_TDC_KEEP there.
proc tdc::reuse {items cb} {
    set run {}
    while {[llength $items]} {
        set items [lassign $items item]
        lassign $item tag deck
        set base [file rootname [file normalize $deck]]
        if {[file exists $base.raw] && [file exists $base.log]} {
            spice::say "[file tail $deck]: read again from the former run's rawfile (designing only)"
            set items [concat [{*}$cb $tag $deck [spice::slurp $base.log] ""] $items]
        } else {
            lappend run $item
        }
    }
    return $run
}

# What one seed gives, printed. Returns a dict: wrong acc step ktdc (acc "" when no running sum).
proc tdc::report_c {seed vdd prefix} {
    variable state; variable N; variable T
    set line [dict get $state line $seed]
    set k [dict get $line k]; set b [dict get $line b]
    set msL [dict get $state ms $seed L]
    set msC [dict get $state ms $seed C]
    set say [list spice::say "$prefix $seed:"]
    {*}$say "free run with EN held high: step [format %.4f [dict get $line tau]] ps, K = [format %.4f [dict get $line kfree]] steps a CKV period; crossings' scatter about the fit [format %.3f [dict get $line free_rms]] step, out of order [dict get $line free_bad]; ring INL (each position's offset) [format %.2f [expr {[tcl::mathfunc::max {*}[dict get $line d]] - [tcl::mathfunc::min {*}[dict get $line d]]}]] step peak to peak"
    {*}$say "continuous advance at each interval (steps at window ps; largest spread of a conversion from the interval's mean): [join [lmap {w a} [dict get $line pts] s [dict get $line spread] {format {%.4f at %.2f (%.3f)} $a $w $s}] {, }]; intercepts' scatter at most [format %.3f [dict get $line xrms]] step"
    set se [dict get $line se]
    {*}$say "line A = K W + b, K from the free run: [format %.6f $k] steps/ps; offset [format %.2f [expr {$b / $k}]] ps from the intervals, its standard error [expr {$se eq "" ? "not known" : [format "%.4f step (%.2f steps over %d conversions)" $se [expr {$se * [dict get $state nF]}] [dict get $state nF]]}]; the slope through the intervals [format %.4f [expr {[dict get $line kfit] * $T}]] steps a CKV period ([format %+.3f [expr {100.0 * ([dict get $line kfit] / $k - 1.0)}]] %); bow (each interval less the line) [join [lmap x [dict get $line bow] {format %+.4f $x}] { }] steps"
    {*}$say "aperture scan (REF lead ps, RT from CKV edge n after B): [dict get $line scan]; flop 1 decides near u = [dict get $line ua] ps"
    set cs [concat $msL $msC]
    set j [tdc::judge $cs $k $b]
    set wF [dict get $state wF $seed]
    set lineF [expr {$k * $wF + $b}]
    set codes [dict get $j codesF]
    set nF [dict get $state nF]
    set acc ""
    if {[llength $codes] != $nF} {
        {*}$say "the fixed interval gave [llength $codes] valid codes of $nF: no running sum"
    } else {
        set acc [tdc::acc_err $codes $lineF]
        set mean [expr {[tcl::mathop::+ {*}$codes] / double($nF)}]
        # the fixed interval's own continuous advance, against the line that judges it
        set advC [tdc::advances $msC [dict get $line tau] [dict get $line d]]
        set as {}
        foreach c $msC x $advC { if {[dict get $c kind] eq "F" && $x ne ""} { lappend as [dict get $x A] } }
        set own [expr {[llength $as] ? [format "%.4f steps (%d conversions; less the line %+.4f)" [expr {[tcl::mathop::+ {*}$as] / double([llength $as])}] [llength $as] [expr {[tcl::mathop::+ {*}$as] / double([llength $as]) - $lineF}]] : "not measured"}]
        # the same running sum against that own advance: what the read and the quantisation leave
        # when the line's value at this window is set aside (printed, not a figure)
        if {[llength $as]} { append own [format "; running-sum error against it %.3f steps" [tdc::acc_err $codes [expr {[tcl::mathop::+ {*}$as] / double([llength $as])}]]] }
        {*}$say "fixed window [format %.2f $wF] ps (measured [format %.2f [lindex [dict get $j wF] 0]]), line [format %.4f $lineF] steps, mean code [format %.4f $mean]; its own continuous advance [set own]; running-sum error [format %.3f $acc] steps over $nF"
        {*}$say "fixed interval codes: [join $codes { }]"
    }
    set ea [dict get $j edgesA]; set eb [dict get $j edgesB]
    {*}$say "ring edges against counts (R14): P0 rose [lindex $ea 0] times, CA stepped [lindex $ea 1]; P15 rose [lindex $eb 0] times, CB stepped [lindex $eb 1]; edges lost: A [dict get $j lostA], B [dict get $j lostB]; CA/CB disagreements [dict get $j disagree]; reset reads [dict get $j resets]"
    {*}$say "EN/ENB skew (R16, ENB less EN at VDD/2): start [format %+.2f [dict get $j skew_start]] ps, stop [format %+.2f [dict get $j skew_stop]] ps; frozen state less running state at the freeze: worst [dict get $j decode] steps; frozen states that are no ring state [dict get $j bubbles], running states at the freeze that are none [dict get $j run_bad]"
    if {[llength [dict get $j inl]] >= 16} {
        set f [tdc::inl_fit [dict get $j inl]]
        set fv [dict values $f]
        {*}$say "read nonlinearity by ring state (least squares over [llength [dict get $j inl]] conversions, [dict size $f] states): [format %+.2f [tcl::mathfunc::min {*}$fv]] to [format %+.2f [tcl::mathfunc::max {*}$fv]] steps"
        if {[llength [dict get $j wrongs]]} {
            set lst {}; set nq 0
            foreach w [dict get $j wrongs] {
                lassign $w sa sb e
                if {![dict exists $f $sa] || ![dict exists $f $sb]} { lappend lst [format "%+.2f/?" $e]; continue }
                set pr [expr {[dict get $f $sb] - [dict get $f $sa]}]
                if {abs($e - $pr) < 1.0} { incr nq }
                lappend lst [format "%+.2f/%+.2f (s %d to %d)" $e $pr $sa $sb]
            }
            {*}$say "codes more than a step off, code less line against f(end) - f(start) of the read's nonlinearity (steps): [join $lst {, }]; within a step of it for $nq of [llength [dict get $j wrongs]]"
        }
    }
    if {[llength [dict get $j first]]} { {*}$say "first conversions after a reset (not judged): [join [dict get $j first] {; }]" }
    {*}$say "edge tests (REF lead, window, freeze target from P0's rise, frozen state, P0, counter read, code less line): [join [tdc::edge_cover $msC $k $b] {; }]"
    set nw [dict get $j wrong]
    {*}$say "wrong codes $nw"
    foreach w [lrange [dict get $j why] 0 19] { {*}$say "  $w" }
    if {[llength [dict get $j why]] > 20} { {*}$say "  ... and [expr {[llength [dict get $j why]] - 20}] more" }
    # deck R (R15, R18): its reads judged wrong count in the seed's wrong codes
    if {$seed in [dict get $state rel]} {
        if {![dict exists $state ms $seed R]} { error "deck R of $prefix $seed was not read" }
        set rr [tdc::report_r $seed $prefix]
        set nw [expr {$nw + [dict get $rr wrong]}]
        {*}$say "wrong codes with deck R's $nw"
    }
    # the product's spacing and read point against the compressed slots
    if {[dict exists $state ms $seed P]} {
        set msP [dict get $state ms $seed P]
        set jp [tdc::judge $msP $k $b]
        set pairs {}; set ndiff 0
        foreach cp [lrange $msP 1 end] cl [lrange $msL 1 [expr {[llength $msP] - 1}]] {
            set a [dict get $cp code]; set c [dict get $cl code]
            if {$a ne $c} { incr ndiff }
            lappend pairs "$a/$c"
        }
        {*}$say "product spacing (4 ns, read at CKR) against compressed slots, the same first [expr {[llength $msP] - 1}] conversions after reset (codes product/compressed): [join $pairs { }]; codes that differ $ndiff; hold from CKR to the next REF: largest node drift [format %.1f [expr {[dict get $jp drift] * 1000}]] mV, states that moved [dict get $jp hold_moves]; wrong codes at the product's spacing [dict get $jp wrong]"
        dict set state equiv $seed $ndiff
    }
    set cpu 0.0; set ana 0.0; set parts {}
    foreach part {L C P R} {
        if {[dict exists $state cpu $seed $part]} {
            set cpu [expr {$cpu + [dict get $state cpu $seed $part]}]
            set ana [expr {$ana + [dict get $state ana $seed $part]}]
            lappend parts "$part [format %.1f [dict get $state cpu $seed $part]] s ([format %.1f [dict get $state ana $seed $part]] s)"
        }
    }
    {*}$say "run time, CPU (ngspice's own analysis time, wall): [join $parts {, }]; in all [format %.1f $cpu] s CPU ([format %.2f [expr {$cpu / 60.0}]] minutes), [format %.1f $ana] s analysis"
    return [dict create wrong $nw acc $acc step [expr {1.0 / $k}] ktdc [expr {$k * $T}] cpu $cpu fit [dict get $line fit]]
}

# Deck R of one seed (tdc::plan_release), printed: each release of TRST with its reset read and
# the reads after it, and the calibration windows' K against the free run of the seed's deck L.
# The reads are judged as tdc::judge judges every read (reset reads, CA and CB, ring edges against
# counts, windows, decodes; the codes after a release are printed, not judged). A calibration that
# gives fewer codes than it ran is an error, never a skipped check. Returns a dict: wrong (reads
# judged wrong), kcal, kfree, err (%).
proc tdc::report_r {seed prefix} {
    variable state; variable T; variable ncal; variable cal_tol
    set line [dict get $state line $seed]
    set k [dict get $line k]; set b [dict get $line b]
    set ms [dict get $state ms $seed R]
    set say [list spice::say "$prefix $seed: deck R:"]
    set j [tdc::judge $ms $k $b]
    set bad [dict get $j bad_of]
    set groups {}
    foreach c $ms { if {[dict exists $c group]} { dict lappend groups [dict get $c group] $c } }
    set npass 0
    dict for {g cs} $groups {
        set rst {}; set rel {}; set after {}
        foreach c $cs {
            switch -- [dict get $c what] {
                reset   { set rst $c }
                partial { set rel $c }
                default { lappend after $c }
            }
        }
        if {$rst eq "" || $rel eq "" || [llength $after] < 2} { error "deck R's release $g has no reset read, no release or fewer than two reads after it" }
        set x [dict get $rel release]
        set r [dict get $rel r]
        # EN in the REF window (before REF's fall; a calibration window may follow it)
        set up [tdc::between [dict get $rel enup] 0.0 [dict get $rel f]]
        set dn [tdc::between [dict get $rel endn] 0.0 [dict get $rel f]]
        set en [expr {[llength $up] ? [format "EN high from %+.0f to %s ps" [expr {[lindex $up 0] - $r}] \
            [expr {[llength $dn] ? [format %+.0f [expr {[lindex $dn end] - $r}]] : "?"}]] : "EN stayed low in the REF window"}]
        set st [dict get $rst st]
        set parts [list [format "reset read s %s CA %d CB %d" [expr {[dict get $st ok] ? [dict get $st s] : "?"}] [dict get $st CA] [dict get $st CB]]]
        set prev $rst
        set fails {}
        foreach c [concat [list $rst $rel] $after] {
            if {[dict exists $bad [dict get $c k]]} { lappend fails "cycle [dict get $c k]: [join [dict get $bad [dict get $c k]] {; }]" }
        }
        foreach c [concat [list $rel] $after] {
            set st [dict get $c st]; set ps [dict get $prev st]
            set code [dict get $c code]
            set what [dict get $c what]
            if {$what eq "partial" && [dict get $c cal_fall]} { set what "partial, then a one-period window," }
            set txt [format "%s s %s CA %d CB %d, P0 %d/CA +%d, P15 %d/CB +%d" $what [expr {[dict get $st ok] ? [dict get $st s] : "?"}] \
                [dict get $st CA] [dict get $st CB] [dict get $c ne0] [expr {([dict get $st CA] - [dict get $ps CA]) % 8}] \
                [dict get $c neM] [expr {([dict get $st CB] - [dict get $ps CB]) % 8}]]
            if {$what eq "ref" && $code ne ""} { append txt [format ", code %d (line %.2f at %.1f ps)" $code [expr {$k * [dict get $c W] + $b}] [dict get $c W]] }
            lappend parts $txt
            set prev $c
        }
        if {![llength $fails]} { incr npass }
        {*}$say [format "release %d of %d: TRST falls %+.1f ps from REF's rise (%s): %s: %s" $g [dict size $groups] $x $en [join $parts {; }] \
            [expr {[llength $fails] ? "FAIL ([join $fails {; }])" : "pass"}]]
    }
    {*}$say "releases that pass every check $npass of [dict size $groups]; ring edges against counts over the deck: P0 rose [lindex [dict get $j edgesA] 0] times, CA stepped [lindex [dict get $j edgesA] 1]; P15 rose [lindex [dict get $j edgesB] 0] times, CB stepped [lindex [dict get $j edgesB] 1]; edges lost A [dict get $j lostA], B [dict get $j lostB]; CA/CB disagreements [dict get $j disagree]; reset reads [dict get $j resets]"
    # the calibration windows: each window's EN-high time, and K against the free run
    set g1 [dict get $j g1]; set g2 [dict get $j g2]
    set n1 0; set n2 0
    foreach c $ms { if {[dict get $c what] eq "cal1"} { incr n1 } elseif {[dict get $c what] eq "cal2"} { incr n2 } }
    if {$n1 != $ncal || $n2 != $ncal || [llength $g1] != $n1 || [llength $g2] != $n2} {
        error "deck R's calibration gave [llength $g1] one-period codes of $n1 windows and [llength $g2] two-period codes of $n2 ($ncal of each planned): no calibration error"
    }
    set wins {cal1 {} cal2 {}}
    foreach c $ms {
        set what [dict get $c what]
        if {$what ni {cal1 cal2}} continue
        if {[llength [dict get $c enup]] != 1 || [llength [dict get $c endn]] != 1} {
            error "deck R's calibration window in cycle [dict get $c k] shows EN rising [llength [dict get $c enup]] and falling [llength [dict get $c endn]] times, not once each"
        }
        dict lappend wins $what [expr {[lindex [dict get $c endn] 0] - [lindex [dict get $c enup] 0]}]
    }
    set kcal [tdc::cal_k $g1 $g2]
    set kfree [dict get $line kfree]
    set err [expr {100.0 * ($kcal / $kfree - 1.0)}]
    set m1 [expr {[tcl::mathop::+ {*}$g1] / double($n1)}]
    set m2 [expr {[tcl::mathop::+ {*}$g2] / double($n2)}]
    set w1 [expr {[tcl::mathop::+ {*}[dict get $wins cal1]] / double($n1)}]
    set w2 [expr {[tcl::mathop::+ {*}[dict get $wins cal2]] / double($n2)}]
    {*}$say [format "calibration windows (R18): G(1) %s (mean %.3f), G(2) %s (mean %.3f); EN high %.2f and %.2f ps on average, their difference %.2f ps (%+.2f %% of T = %.0f ps)" \
        [join $g1 { }] $m1 [join $g2 { }] $m2 $w1 $w2 [expr {$w2 - $w1}] [expr {100.0 * (($w2 - $w1) / $T - 1.0)}] $T]
    {*}$say [format "calibration error: K = G(2) - G(1) = %.3f steps a CKV period against %.4f from deck L's free run: %+.3f %% (R18 asks within %.0f %%: %s)" \
        $kcal $kfree $err $cal_tol [expr {abs($err) <= $cal_tol ? "met" : "NOT MET"}]]
    set nw [dict get $j wrong]
    {*}$say "reads judged wrong $nw"
    foreach w [lrange [dict get $j why] 0 19] { {*}$say "  $w" }
    if {[llength [dict get $j why]] > 20} { {*}$say "  ... and [expr {[llength [dict get $j why]] - 20}] more" }
    return [dict create wrong $nw kcal $kcal kfree $kfree err $err]
}

# The bench: every seed's decks L and C (C written from L's line), decks P of the first two seeds,
# at most `jobs` at once. opts: prefix (the figures' bench, for messages), seeds, mismatch (0 for
# nominal transistors), nline, nF, free_len, equiv (seeds with deck P). Returns a dict of each
# seed's result, the failures and the wall time.
proc tdc::run_c {ctx opts} {
    variable sigma; variable state; variable dir; variable jobs; variable free_len
    set seeds [dict get $opts seeds]
    set vdd [dict get $ctx vdd]
    set t0 [clock seconds]
    set dir [spice::rundir [file normalize [file join [dict get $ctx dir] [dict get $opts name]]]]
    set state [dict create failed {} nF [dict get $opts nF] rel [expr {[dict exists $opts rel] ? [dict get $opts rel] : {}}]]
    if {[info exists ::env(IWAGRO_TDC_KEEP)]} { dict set state keep_raw 1 }
    set f [open [dict get $ctx netlist]]; set net [read $f]; close $f
    if {[dict get $opts mismatch]} {
        lassign [spice::mismatch_netlist $net $sigma] net ndev
        spice::say "mismatch: delvtrand on every transistor ($ndev), agauss sigma [expr {$sigma * 1000}] mV, seeds [join $seeds {, }]"
    } else {
        spice::say "nominal transistors (no mismatch drawn)"
    }
    set cells [file join $dir cells.sp]
    set f [open $cells w]; puts $f $net; close $f
    dict set state cells $cells
    set f [open [dict get $ctx header]]; set hdr [read $f]; close $f
    set items {}; set later {}
    foreach seed $seeds {
        set h [file join $dir header_$seed.sp]
        set f [open $h w]; puts $f [expr {[dict get $opts mismatch] ? [spice::seeded_header $hdr $seed] : $hdr}]; close $f
        set plan [tdc::plan_c [tdc::plan_line [dict get $opts nline] [dict get $opts free_len]]]
        dict set state plan $seed L $plan
        lappend items [list [list $seed L] [tdc::write_deck $ctx $dir line_$seed $h $cells $plan ""]]
        if {$seed in [dict get $opts equiv]} {
            set plan [tdc::plan [tdc::plan_equiv [dict get $opts nline]]]
            dict set state plan $seed P $plan
            lappend later [list [list $seed P] [tdc::write_deck $ctx $dir prod_$seed $h $cells $plan ""]]
        }
        if {$seed in [dict get $state rel]} {
            variable ncal
            set plan [tdc::plan_c [tdc::plan_release $ncal]]
            dict set state plan $seed R $plan
            lappend later [list [list $seed R] [tdc::write_deck $ctx $dir rel_$seed $h $cells $plan ""]]
        }
    }
    if {[info exists ::env(IWAGRO_TDC_REUSE)]} {
        # designing only: decks whose rawfile and log a former run left in this folder are read
        # again, not run; the caller prints no figure then
        dict set state keep_raw 1
        tdc::pipeline [tdc::reuse [concat $items $later] [list tdc::on_done_c $ctx]] [dict get $opts jobs] [list tdc::on_done_c $ctx]
    } else {
        tdc::pipeline [concat $items $later] [dict get $opts jobs] [list tdc::on_done_c $ctx]
    }
    set res {}
    foreach seed $seeds {
        if {[dict exists $state noline $seed]} { dict set res $seed [dict create noline [dict get $state noline $seed]]; continue }
        if {![dict exists $state ms $seed C]} continue
        if {[catch {tdc::report_c $seed $vdd [dict get $opts word]} r]} {
            dict lappend state failed "seed $seed: $r"
        } else {
            dict set res $seed $r
        }
    }
    # CPU time of every deck that ran, whether or not its seed gave a result
    set cpu 0.0
    if {[dict exists $state cpu]} { dict for {seed parts} [dict get $state cpu] { dict for {part x} $parts { set cpu [expr {$cpu + $x}] } } }
    return [dict create res $res failed [dict get $state failed] wall [expr {[clock seconds] - $t0}] cpu $cpu]
}

# The edge tests of a deck, one text each: REF's lead u, the window W, the freeze point planned from
# P0's rise, the frozen state, P0's level, the counter read and the code less the line k W + b.
proc tdc::edge_cover {ms k b} {
    set cover {}
    foreach c $ms {
        if {[dict get $c kind] ne "edge"} continue
        set st [dict get $c st]
        if {![dict get $st ok]} { lappend cover "u=[format %.2f [dict get $c u]]:invalid"; continue }
        set err [expr {[dict get $c code] eq "" ? "-" : [format %+.2f [expr {[dict get $c code] - $k * [dict get $c W] - $b}]]}]
        lappend cover [format "u=%.2f:W=%.1f,target=%+.2f,s=%d,P0=%.2fV,%s,err=%s" [dict get $c u] [dict get $c W] [dict get $c target] [dict get $st s] [lindex [dict get $st vp] 0] [dict get $st which] $err]
    }
    return $cover
}

# A seed without a line: its deck's conversions (deck L's, or the `tdcn` bench's one deck), each
# counted as a wrong code, with how many of them had a window that is not 1 to 2 CKV periods.
# Returns the count.
proc tdc::noline_count {ms word seed {deck "deck L's"}} {
    set n 0; set bad 0; set ws {}
    foreach c $ms {
        if {[dict get $c what] ne "ref"} continue
        incr n
        if {![tdc::valid_window [dict get $c W]]} { incr bad }
        lappend ws [format %.1f [dict get $c W]]
    }
    spice::say "$word $seed: no line; $deck $n conversions count as wrong codes, $bad of them with a window that is not 1 to 2 CKV periods (windows, ps: [join $ws { }])"
    return $n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { tdc::main }
}

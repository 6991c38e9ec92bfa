# tdc.tcl: the `tdc` sign-off bench. The TDC's transistors (instage, gro, gro_cnt through
# spice/tdc.sp) at one corner (sign-off: ss), over fixed mismatch seeds (one in CI), at the product's
# timing: REF at 250 MHz (period 4 ns, high 2 ns), CKV at 4 GHz, the frozen state read where the
# logic's CKR reads it (three CKV periods after RT's launching edge) and held until the next REF,
# the code formed as `pd` forms it (dG = g[k] - g[k-1] mod 16N, g from scripts/lib/gro.tcl, the
# mirror of rtl/gro_decode.sv).
#
# Mismatch: every transistor gets delvtrand = agauss(0, 15 mV, 1), drawn per instance by ngspice
# from the deck's seed (.option seed); the same seed gives the same draws in both decks of a seed.
#
# Five decks a seed (bench/tdc_conv.sp), run by a small pipeline (at most `jobs` ngspice at once,
# at nice 10; a seed's run 2 starts as soon as its four run-1 decks have been read):
#   1. the line, four decks side by side, each from its own reset (TRST released at a REF fall,
#      one conversion): a scan of REF from 16 to 2 ps before a CKV edge, 2 ps apart (where flop 1
#      decides: its aperture, about 9 ps before the edge at ss), and sweep point A; then B; C; D:
#      four sweep points of 64 conversions each (window T + u).
#   2. TRST released at eight points across the EN-high window (design review R15), each after a
#      cycle held in reset; a proper reset; 64 conversions of a fixed interval at a half-step
#      fraction of the line (R11, R17); REF within 2 ps of a CKV edge and at flop 1's aperture,
#      each after a conversion that places its freeze point across P0's rising transition (R7);
#      eight one-period and eight two-period calibration windows (CAL, CALW; R18); one free run
#      of the ring (CKV held low for REF's high phase: EN = REF for 2 ns).
#
# What the bench judges and prints (per seed, then the figures):
#   wrong codes: a code more than one step from the ideal (the line at its window, to the nearest
#     step), a window that is not 1 to 2 CKV periods, a frozen state that is no ring state, a state
#     that moved by more than a step between the CKR read and the next REF, a reset read that is
#     not s_r = 23 with CA = CB = 0, or CA and CB that disagree where the state is far from both of
#     their counting edges;
#   ring edges at P0 and P15 against the increments of CA and CB (R14);
#   the largest EN/ENB skew at the start and stop of the ring, and the largest decode error of a
#     frozen state against the running state just before the freeze (R16);
#   the line, its bow (a quadratic through the sweep means) and the quantiser fit of each seed;
#     the running-sum error over the fixed interval (R11); the largest hold drift;
#   K_TDC from the calibration windows against K from the free run (R18); the step (R12).
# Figures: step_ps, ktdc, wrong_codes, acc_err_lsb, cal_err_pct, power_mw (worst over seeds), and
# qnoise_ps: the worst over seeds of the in-band quantisation noise of the quantiser at each seed's
# fit (scripts/lib/tdcmodel.tcl; each seed's figure is printed too; a seed without a fit leaves it
# unprinted). Each seed's lines are printed as soon as its two runs have been read.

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
    # one of the eight seeds of design review R14: eight at the product's timing cost some 423
    # minutes of one core's work, more than CI's 120 minutes carry beside the other benches
    # (docs/notes/tdc-ci-cost.md; the other seven run with IWAGRO_TDC_SEEDS, a designing run)
    variable seeds {101}
    variable sigma 0.015        ;# delvtrand sigma, V
    variable jobs 4             ;# decks at once (IWAGRO_TDC_JOBS overrides): every seed's first
                                ;# run-1 deck (the longest) starts at once; a seed's run 2 waits
                                ;# for its four run-1 decks. Not more: in CI every process beyond
                                ;# the cores slows the loop's transistor runs, CI's longest chains
                                ;# (docs/notes/tdc-ci-cost.md)
    variable nconv 64           ;# conversions a sweep point and of the fixed interval
    variable sweep_u {45 90 155 200}    ;# sweep points: REF u ps before a CKV edge, window T + u
    variable scan_u {16 14 12 10 8 6 4 2}
    variable edge_u {-2 -1 0 1 2}
    variable ap_du {-0.5 -0.25 0 0.25 0.5}
    variable ncal 8             ;# calibration windows of each length
    variable u_test 130.0       ;# REF lead of the TRST release cycles and of the free run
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

# DNL and INL of a free-running ring from its nodes' crossings {time node rising ...} in time
# order: each interval is a step, grouped by the node and direction that ends it; the INL runs
# over the 2N positions in the canonical order. Returns {step_s dnl_max inl_pp out_of_order}.
proc tdc::ring_inl {ev N} {
    if {[llength $ev] < 4 * $N} { error "tdc: [llength $ev] crossings are too few for the ring's nonlinearity" }
    set steps {}
    set bad 0
    set prev ""
    foreach e $ev {
        lassign $e t n d
        if {$prev ne ""} {
            lassign $prev tp np dp
            if {$n != ($np + 1) % $N} { incr bad }
            dict lappend steps "$n,$d" [expr {$t - $tp}]
        }
        set prev $e
    }
    set all {}
    dict for {k v} $steps { lappend all {*}$v }
    set ts [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
    set inl 0.0; set lo 0.0; set hi 0.0; set dmax 0.0
    for {set k 1} {$k <= 2 * $N} {incr k} {
        set n [expr {$k % $N}]
        set d [lindex [gro::pattern $N [expr {$k % (2 * $N)}]] $n]
        if {![dict exists $steps "$n,$d"]} continue
        set v [dict get $steps "$n,$d"]
        set x [expr {[tcl::mathop::+ {*}$v] / [llength $v] / $ts - 1.0}]
        set dmax [expr {max($dmax, abs($x))}]
        set inl [expr {$inl + $x}]
        set lo [expr {min($lo, $inl)}]
        set hi [expr {max($hi, $inl)}]
    }
    return [list $ts $dmax [expr {$hi - $lo}] $bad]
}

# K from the calibration windows: mean two-period code less mean one-period code.
proc tdc::cal_k {g1 g2} {
    if {![llength $g1] || ![llength $g2]} { error "tdc: calibration needs codes of both windows" }
    set m1 [expr {[tcl::mathop::+ {*}$g1] / double([llength $g1])}]
    set m2 [expr {[tcl::mathop::+ {*}$g2] / double([llength $g2])}]
    return [expr {$m2 - $m1}]
}

# K from a free run: rising edges of one ring node at times ts (s); 2N steps a ring period, given
# in steps per CKV period T (ps). The first edge is dropped (the ring's start).
proc tdc::free_k {ts n2 tps} {
    if {[llength $ts] < 4} { error "tdc: the free run shows [llength $ts] edges of P0; at least four are needed" }
    set ts [lrange $ts 1 end]
    set period [expr {([lindex $ts end] - [lindex $ts 0]) / ([llength $ts] - 1) * 1e12}]
    return [expr {$n2 * $tps / $period}]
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

# The netlist with a threshold offset on every transistor: delvtrand drawn per instance.
proc tdc::mismatch_netlist {text sigma} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^\s*[Nn]\S*\s.*\s[np]mos_\S+} $line]} {
            append line " delvtrand=\{agauss(0,$sigma,1)\}"
            incr n
        }
        lappend out $line
    }
    if {!$n} { error "tdc: no transistor found in the netlist" }
    return [list [join $out \n] $n]
}

# The corner header with the run's seed in place of signoff's.
proc tdc::seeded_header {text seed} {
    set n 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.options?\s+seed\s*=} $line]} { set line ".option seed=$seed"; incr n }
        lappend out $line
    }
    if {!$n} { lappend out ".option seed=$seed" }
    return [join $out \n]
}

# ---- the stimulus ----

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
    # PWL texts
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
    return [dict create ref [join $tref] ckv [join $tckv] trst [join $ttrst] cal [join $tcal] calw [join $tcalw] \
                fg [join $tfg] cycles $out tstop $tstop]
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
# free (the free run), cal1 or cal2 (the calibration window after the last REF fall), or ref (a
# REF window). The code of a read is g less the last read's g, mod 16N.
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
                 drift 0.0 hold_moves 0 lostA 0 lostB 0 edgesA {0 0} edgesB {0 0} g1 {} g2 {} disagree 0 codesF {} wF {} wrongs {}]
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
            # rail), not from a frozen running state: its code is reported, not judged
            set first [expr {[dict get $prev what] eq "reset"}]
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
        # ring edges against counter increments, in segments that start at each reset read
        if {$what in {reset partial} || $prev eq "" || ![dict get $st ok] || ![dict get $prev st ok]} {
            foreach x {A B} { set seg$x {} }
        } else {
            foreach x {A B} e [list [dict get $c ne0] [dict get $c neM]] {
                set inc [expr {([dict get $st C$x] - [dict get $prev st C$x]) % 8}]
                if {$e >= 8} { set inc [expr {$inc + 8 * round(($e - $inc) / 8.0)}] }
                lappend seg$x [list $e $inc [dict get $c mid$x]]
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
            dict lappend res why [format "cycle %d (%s, u %.2f ps): %s" [dict get $c k] [dict get $c kind] [dict get $c u] [join $bad {; }]]
        }
        set prev $c
    }
    return $res
}

# ---- the two runs of a seed ----

# Run 1 in four decks, each from its own reset (a cycle held in TRST, one conversion): the scan and
# sweep point A; B; C; D. Returns {part specs ...} with parts 1a 1b 1c 1d; the decks run side by
# side, so a seed's chain is one sweep point and run 2, not four (docs/notes/tdc-ci-cost.md).
proc tdc::plan1 {} {
    variable u_test; variable scan_u; variable sweep_u; variable nconv
    set out {}
    foreach u $sweep_u name {A B C D} part {1a 1b 1c 1d} {
        set specs [list [dict create kind hold u $u_test at_fall release] [dict create kind norm u $u_test]]
        if {$part eq "1a"} { foreach us $scan_u { lappend specs [dict create kind scan u [expr {double($us)}]] } }
        for {set i 0} {$i < $nconv} {incr i} { lappend specs [dict create kind $name u [expr {double($u)}]] }
        lappend out $part $specs
    }
    return $out
}

# The release points of the R15 test: TRST falls x ps after REF rises, from just before REF to
# the end of the EN-high window (RT rises about T + u_test + 60 ps after REF at ss).
proc tdc::release_points {} {
    variable T; variable u_test
    set out {}
    for {set j 0} {$j < 8} {incr j} { lappend out [expr {-20.0 + $j * ($T + $u_test + 110.0) / 7.0}] }
    return $out
}

# Run 2, from the line (k steps/ps, b steps) and flop 1's aperture ua (ps, as a REF lead u):
# eight TRST releases, a proper reset, the fixed interval, the edge tests with their positioning
# conversions, the calibration windows, the free run. Returns {specs wF}.
proc tdc::plan2 {k b ua} {
    variable T; variable u_test; variable nconv; variable sweep_u; variable N
    variable edge_u; variable ap_du; variable wmin; variable wmax; variable ncal
    set specs [list [dict create kind hold u $u_test]]
    set rel [tdc::release_points]
    foreach x $rel {
        set last [expr {$x == [lindex $rel end]}]
        lappend specs [dict create kind release u $u_test release $x at_fall assert]
        lappend specs [dict create kind hold u $u_test {*}[expr {$last ? {at_fall release} : {}}]]
    }
    set ws [lmap u $sweep_u { expr {$T + $u} }]
    set wF [tdc::half_step_window $k $b [expr {[lindex $ws 1] + 15.0}] [expr {[lindex $ws 2] - 15.0}]]
    for {set i 0} {$i < $nconv} {incr i} { lappend specs [dict create kind F u [expr {$wF - $T}]] }
    # the continuous ring position (steps) predicted by the line, from the reset state s_r = 23
    set n2 [expr {2 * $N}]
    set phi [expr {23.0 + $nconv * ($k * $wF + $b)}]
    set tests {}
    foreach u $edge_u { lappend tests [expr {double($u)}] }
    foreach du $ap_du { lappend tests [expr {$ua + $du}] }
    set i 0
    foreach ut $tests {
        # P0 rises at s = 0 (mod 2N): the test's freeze lands at target steps from it
        set target [expr {-2.25 + 0.5 * $i}]
        set wt [expr {($ut > $ua ? $T : 2 * $T) + $ut}]
        set need [expr {fmod($target - $phi - ($k * $wt + $b) - $b, $n2)}]
        if {$need < 0} { set need [expr {$need + $n2}] }
        # one positioning window if it reaches, else two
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
    # calibration: CAL set at a CKR, one-period windows, then two-period, then CAL cleared
    lappend specs [dict create kind norm u $u_test cal {1 0}]
    for {set i 1} {$i < $ncal} {incr i} { lappend specs [dict create kind cal u $u_test] }
    lappend specs [dict create kind cal u $u_test cal {1 1}]
    for {set i 1} {$i < $ncal} {incr i} { lappend specs [dict create kind cal u $u_test] }
    lappend specs [dict create kind cal u $u_test cal {0 0}]
    lappend specs [dict create kind norm u $u_test]
    # the free run, and one conversion after it
    lappend specs [dict create kind free u $u_test stop 1]
    lappend specs [dict create kind norm u $u_test]
    return [list $specs $wF]
}

# From run 1: the sweep means and windows, the line, flop 1's aperture. Returns a dict.
proc tdc::line_of {cs} {
    variable T
    set pts {}
    set why {}
    foreach name {A B C D} {
        set codes {}; set ws {}; set n 0
        foreach c $cs {
            if {[dict get $c kind] ne $name} continue
            incr n
            if {[dict get $c what] eq "ref" && [dict get $c code] ne "" && [tdc::valid_window [dict get $c W]]} {
                lappend codes [dict get $c code]
                lappend ws [dict get $c W]
            }
        }
        if {[llength $codes] < $n} { lappend why "sweep point $name: [expr {$n - [llength $codes]}] of $n conversions without a valid code" }
        if {[llength $codes] < 3 * $n / 4} { error "tdc: sweep point $name has only [llength $codes] valid conversions of $n; no line" }
        lappend pts [expr {[tcl::mathop::+ {*}$ws] / double([llength $ws])}] [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
    }
    lassign [tdc::fit_line $pts] k b
    if {$k <= 0} { error "tdc: the line's slope $k steps/ps is not positive" }
    set bow {}
    foreach {w m} $pts { lappend bow [expr {$m - $k * $w - $b}] }
    set fit [tdc::qfit $pts]
    # flop 1's aperture: between the last REF lead whose RT came from the second edge and the
    # first whose RT came from the third
    set ua ""
    set scan {}
    set prev ""
    foreach c $cs {
        if {[dict get $c kind] ne "scan"} continue
        set j [expr {[dict get $c e] < 0 ? -1 : round(([dict get $c e] - [dict get $c B]) / $T)}]
        lappend scan [dict get $c u] $j
        if {$prev ne "" && $ua eq "" && [lindex $prev 1] == 1 && $j == 2} { set ua [expr {([lindex $prev 0] + [dict get $c u]) / 2.0}] }
        set prev [list [dict get $c u] $j]
    }
    if {$ua eq ""} { error "tdc: flop 1's decision did not move across the scan (REF lead, edge after B: $scan)" }
    return [dict create k $k b $b pts $pts bow $bow fit $fit ua $ua scan $scan why $why]
}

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
            exec sh -c "cd '$dir' && nice -n 10 ngspice -b '[file tail $deck]' > '$log' 2>&1; echo \$? > '$log.rc.tmp' && mv '$log.rc.tmp' '$log.rc'" &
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

# ---- the bench ----

proc tdc::on_done {ctx tag deck log err} {
    variable state; variable N; variable T; variable nconv; variable dir
    lassign $tag seed run
    set vdd [dict get $ctx vdd]
    if {$err ne ""} {
        dict lappend state failed "seed $seed, run $run: $err"
        spice::say "seed $seed: run $run FAILED: $err"
        return {}
    }
    dict set state cpu $seed $run [tdc::cpu_s $log]
    set raw [file rootname $deck].raw
    if {[catch {
        set r [raw::open_file $raw]
        set plan [dict get $state plan $seed $run]
        set ms [tdc::classify [tdc::measure $r $plan $vdd]]
        unset r
    } e]} {
        dict lappend state failed "seed $seed, run $run: $e"
        spice::say "seed $seed: run $run could not be read: $e"
        return {}
    }
    if {![dict exists $state keep_raw]} { file delete $raw }
    dict set state ms $seed $run $ms
    if {[string match 1? $run]} {
        # run 1 is read once its four decks are: their conversions in the order a, b, c, d
        foreach part {1a 1b 1c 1d} { if {![dict exists $state ms $seed $part]} { return {} } }
        set ms {}; set cpu 0.0
        foreach part {1a 1b 1c 1d} {
            lappend ms {*}[dict get $state ms $seed $part]
            set cpu [expr {$cpu + [dict get $state cpu $seed $part]}]
        }
        dict set state ms $seed 1 $ms
        dict set state cpu $seed 1 $cpu
        if {[catch {tdc::line_of $ms} line]} {
            # the TDC's codes give no line: a measured failure of the TDC, not of the run
            dict set state noline $seed $line
            spice::say "seed $seed: NO LINE: $line"
            return {}
        }
        dict set state line $seed $line
        lassign [tdc::plan2 [dict get $line k] [dict get $line b] [dict get $line ua]] specs wF
        set plan [tdc::plan $specs]
        dict set state plan $seed 2 $plan
        dict set state wF $seed $wF
        # supply charge over the fixed interval (power at 250 MHz)
        set fs [lmap c [dict get $plan cycles] { expr {[dict get $c kind] eq "F" ? [dict get $c r] : [continue]} }]
        set ta [expr {[lindex $fs 0] - 30.0}]
        set tb [expr {[lindex $fs end] + 4000.0 - 30.0}]
        dict set state qwin $seed [list $ta $tb]
        set meas "meas tran q_fixed integ i(VDD) from=[tdc::ps $ta] to=[tdc::ps $tb]"
        set d [tdc::write_deck $ctx $dir fixed_$seed [file join $dir header_$seed.sp] [file join $dir cells_mismatch.sp] $plan $meas]
        return [list [list [list $seed 2] $d]]
    }
    dict set state log2 $seed $log
    # each seed's lines as soon as its two runs are read
    if {[dict exists $state line $seed]} {
        if {[catch {tdc::report_seed $seed $vdd} r]} {
            dict lappend state failed "seed $seed: $r"
        } else {
            dict set state result $seed $r
        }
    }
    return {}
}

proc tdc::report_seed {seed vdd} {
    variable state; variable N; variable T; variable nconv
    set line [dict get $state line $seed]
    set k [dict get $line k]; set b [dict get $line b]
    set cs [concat [dict get $state ms $seed 1] [dict get $state ms $seed 2]]
    set j [tdc::judge $cs $k $b]
    set wF [dict get $state wF $seed]
    set lineF [expr {$k * $wF + $b}]
    set pts [dict get $line pts]
    spice::say "seed $seed: sweep means (steps at window ps): [join [lmap {w m} $pts {format {%.4f at %.2f} $m $w}] {, }]; line K = [format %.6f $k] steps/ps, b = [format %.4f $b] steps; bow (mean less line) [join [lmap x [dict get $line bow] {format %+.4f $x}] { }] steps"
    set fit [dict get $line fit]
    variable fits
    dict set fits $seed $fit
    spice::say "seed $seed: quantiser fit step_ps [format %.5f [dict get $fit step_ps]] offset_ps [format %.3f [dict get $fit offset_ps]] c2 [format %.4e [dict get $fit c2]] w0_ps [format %.2f [dict get $fit w0_ps]]"
    spice::say "seed $seed: aperture scan (REF lead ps, RT from CKV edge n after B): [dict get $line scan]; flop 1 decides near u = [dict get $line ua] ps"
    foreach w [dict get $line why] { spice::say "seed $seed: $w" }
    set codes [dict get $j codesF]
    if {[llength $codes] != $nconv} {
        set acc ""
        spice::say "seed $seed: the fixed interval gave [llength $codes] valid codes of $nconv: no running sum"
    } else {
        set acc [tdc::acc_err $codes $lineF]
        set mean [expr {[tcl::mathop::+ {*}$codes] / double($nconv)}]
        spice::say "seed $seed: fixed window [format %.2f $wF] ps (measured [format %.2f [lindex [dict get $j wF] 0]]), line [format %.4f $lineF] steps, mean code [format %.4f $mean], running-sum error [format %.3f $acc] steps over $nconv"
    }
    set ea [dict get $j edgesA]; set eb [dict get $j edgesB]
    spice::say "seed $seed: ring edges against counts: P0 rose [lindex $ea 0] times, CA stepped [lindex $ea 1]; P15 rose [lindex $eb 0] times, CB stepped [lindex $eb 1]; edges lost: A [dict get $j lostA], B [dict get $j lostB]; CA/CB disagreements [dict get $j disagree]; reset reads [dict get $j resets]"
    spice::say "seed $seed: EN/ENB skew (ENB less EN at VDD/2): start [format %+.2f [dict get $j skew_start]] ps, stop [format %+.2f [dict get $j skew_stop]] ps; frozen state less running state at the freeze (both read as the logic reads them): worst [dict get $j decode] steps; frozen states that are no ring state [dict get $j bubbles], running states at the freeze that are none [dict get $j run_bad]"
    if {[llength [dict get $j inl]] >= 16} {
        set f [tdc::inl_fit [dict get $j inl]]
        set fv [dict values $f]
        spice::say "seed $seed: read nonlinearity by ring state (least squares over [llength [dict get $j inl]] conversions, [dict size $f] states): [format %+.2f [tcl::mathfunc::min {*}$fv]] to [format %+.2f [tcl::mathfunc::max {*}$fv]] steps"
        # each code more than a step off: its error (code less line) against the difference of
        # the two reads' nonlinearity f(end) - f(start); what is left is the quantisation (|q| < 1)
        if {[llength [dict get $j wrongs]]} {
            set lst {}; set nq 0
            foreach w [dict get $j wrongs] {
                lassign $w sa sb e
                if {![dict exists $f $sa] || ![dict exists $f $sb]} { lappend lst [format "%+.2f/?" $e]; continue }
                set pr [expr {[dict get $f $sb] - [dict get $f $sa]}]
                if {abs($e - $pr) < 1.0} { incr nq }
                lappend lst [format "%+.2f/%+.2f" $e $pr]
            }
            spice::say "seed $seed: codes more than a step off, error against f(end) - f(start) of the read's nonlinearity (steps): [join $lst {, }]; the rest within a step (quantisation) for $nq of [llength [dict get $j wrongs]]"
        }
    }
    if {[dict exists $j freeev] && ![catch {tdc::ring_inl [dict get $j freeev] $N} ri]} {
        lassign $ri ts dmax ipp bad
        spice::say "seed $seed: the free-running ring (VDD/2 crossings of every node): step [format %.3f [expr {$ts * 1e12}]] ps, largest DNL [format %.2f $dmax] step, INL [format %.2f $ipp] step peak to peak, crossings out of order $bad"
    }
    if {[llength [dict get $j first]]} { spice::say "seed $seed: first conversions after a reset (not judged): [join [dict get $j first] {; }]" }
    spice::say "seed $seed: hold from CKR to the next REF: largest node drift [format %.1f [expr {[dict get $j drift] * 1000}]] mV, states that moved [dict get $j hold_moves]"
    # calibration against the free run
    set kcal ""; set kfree ""; set calerr ""
    if {[llength [dict get $j g1]] && [llength [dict get $j g2]] && [dict exists $j free]} {
        set kcal [tdc::cal_k [dict get $j g1] [dict get $j g2]]
        set kfree [tdc::free_k [dict get $j free] [expr {2 * $N}] $T]
        set calerr [expr {100.0 * ($kcal - $kfree) / $kfree}]
        spice::say "seed $seed: calibration G(1) [dict get $j g1], G(2) [dict get $j g2]: K = G(2) - G(1) = [format %.3f $kcal] steps a CKV period; free run [format %.3f $kfree]; line [format %.3f [expr {$k * $T}]]; error [format %+.3f $calerr] %"
    } else {
        spice::say "seed $seed: calibration not measured (G(1) [dict get $j g1], G(2) [dict get $j g2])"
    }
    # edge tests: where each froze
    set cover {}
    foreach c $cs {
        if {[dict get $c kind] ne "edge"} continue
        set st [dict get $c st]
        if {![dict get $st ok]} { lappend cover "u=[format %.2f [dict get $c u]]:invalid"; continue }
        set err [expr {[dict get $c code] eq "" ? "-" : [format %+.2f [expr {[dict get $c code] - $k * [dict get $c W] - $b}]]}]
        lappend cover [format "u=%.2f:W=%.1f,s=%d,P0=%.2fV,%s,err=%s" [dict get $c u] [dict get $c W] [dict get $st s] [lindex [dict get $st vp] 0] [dict get $st which] $err]
    }
    spice::say "seed $seed: edge tests (REF lead, window, frozen state, P0, counter read, code less line): [join $cover {; }]"
    set nw [dict get $j wrong]
    spice::say "seed $seed: wrong codes $nw"
    foreach w [lrange [dict get $j why] 0 19] { spice::say "seed $seed:   $w" }
    if {[llength [dict get $j why]] > 20} { spice::say "seed $seed:   ... and [expr {[llength [dict get $j why]] - 20}] more" }
    set p ""
    if {[dict exists $state log2 $seed]} {
        set q [expr {-[spice::value [dict get $state log2 $seed] q_fixed]}]
        lassign [dict get $state qwin $seed] ta tb
        set p [expr {$q * $vdd / (($tb - $ta) * 1e-12) * 1e3}]
        spice::say "seed $seed: supply power over the fixed interval [format %.3f $p] mW"
    }
    spice::say "seed $seed: CPU time of the runs: [dict get $state cpu $seed 1] s and [dict get $state cpu $seed 2] s"
    return [dict create wrong $nw acc $acc step [expr {1.0 / $k}] ktdc [expr {$k * $T}] calerr $calerr power $p]
}

proc tdc::main {} {
    variable seeds; variable sigma; variable N; variable T; variable nconv; variable jobs
    variable fper; variable chgtol; variable tmax; variable state; variable dir
    set t0 [clock seconds]
    set ctx [spice::context]
    set vdd [dict get $ctx vdd]
    if {[info exists ::env(IWAGRO_TDC_JOBS)]} { set jobs $::env(IWAGRO_TDC_JOBS) }
    # designing only: fewer seeds or conversions; such a run prints no figure
    set partial {}
    if {[info exists ::env(IWAGRO_TDC_SEEDS)]} { set seeds $::env(IWAGRO_TDC_SEEDS); lappend partial "seeds $seeds" }
    if {[info exists ::env(IWAGRO_TDC_NCONV)]} { set nconv $::env(IWAGRO_TDC_NCONV); lappend partial "$nconv conversions a point" }
    set dir [spice::rundir [file normalize [file join [dict get $ctx dir] tdc]]]
    set state [dict create failed {}]
    if {[info exists ::env(IWAGRO_TDC_KEEP)]} { dict set state keep_raw 1 }
    spice::say "tdc bench at corner [dict get $ctx corner] (vdd $vdd V, [dict get $ctx temp] C), N = $N, CKV 4 GHz, REF 250 MHz (high 2 ns), wire scale [dict get $ctx wscale]"
    spice::say "mismatch: delvtrand on every transistor, agauss sigma [expr {$sigma * 1000}] mV, seeds [join $seeds {, }]; $jobs decks at once"
    spice::say "time step: forced to about [format %.1f [expr {$fper / 7.6}]] ps while the ring runs, elsewhere by the truncation error (chgtol $chgtol C), at most $tmax ps"
    set f [open [dict get $ctx netlist]]; set net [read $f]; close $f
    lassign [tdc::mismatch_netlist $net $sigma] mnet ndev
    set f [open [file join $dir cells_mismatch.sp] w]; puts $f $mnet; close $f
    set f [open [dict get $ctx header]]; set hdr [read $f]; close $f
    spice::say "transistors with a drawn offset in the bench's cells: $ndev"
    foreach seed $seeds {
        set h [file join $dir header_$seed.sp]
        set f [open $h w]; puts $f [tdc::seeded_header $hdr $seed]; close $f
    }
    # run 1's decks, part by part (every seed's longest part, 1a, first)
    set items {}
    foreach {part specs} [tdc::plan1] {
        set plan [tdc::plan $specs]
        foreach seed $seeds {
            dict set state plan $seed $part $plan
            set h [file join $dir header_$seed.sp]
            lappend items [list [list $seed $part] [tdc::write_deck $ctx $dir line${part}_$seed $h [file join $dir cells_mismatch.sp] $plan ""]]
        }
    }
    tdc::pipeline $items $jobs [list tdc::on_done $ctx]
    set worst [dict create wrong 0 acc 0.0 step 0.0 ktdc 1e9 calerr 0.0 power 0.0]
    set nodata {}
    foreach seed $seeds {
        if {[dict exists $state noline $seed]} {
            # every conversion of run 1 is unjudgeable: each counts as wrong; no running sum
            set n 0
            foreach c [dict get $state ms $seed 1] { if {[dict get $c what] eq "ref"} { incr n } }
            spice::say "seed $seed: no line from the sweep ([dict get $state noline $seed]): its $n conversions count as wrong codes; no running sum, step or calibration"
            dict set worst wrong [expr {max([dict get $worst wrong], $n)}]
            lappend nodata $seed
            continue
        }
        if {![dict exists $state result $seed]} { continue }
        set r [dict get $state result $seed]
        dict set worst wrong [expr {max([dict get $worst wrong], [dict get $r wrong])}]
        if {[dict get $r acc] eq ""} { lappend nodata $seed } else { dict set worst acc [expr {max([dict get $worst acc], [dict get $r acc])}] }
        dict set worst step [expr {max([dict get $worst step], [dict get $r step])}]
        dict set worst ktdc [expr {min([dict get $worst ktdc], [dict get $r ktdc])}]
        if {[dict get $r calerr] ne ""} { dict set worst calerr [expr {abs([dict get $r calerr]) > abs([dict get $worst calerr]) ? [dict get $r calerr] : [dict get $worst calerr]}] } else { dict set worst calerr_missing 1 }
        if {[dict get $r power] ne ""} { dict set worst power [expr {max([dict get $worst power], [dict get $r power])}] }
    }
    spice::say "bench run time [expr {[clock seconds] - $t0}] s wall, $jobs decks at once"
    # a failed or unreadable simulation: no figure at all
    if {[llength [dict get $state failed]]} {
        error "[llength [dict get $state failed]] failures: [join [dict get $state failed] {; }]"
    }
    if {[llength $partial]} {
        spice::say "a designing run ([join $partial {, }]): no figure is printed"
        return
    }
    spice::figure wrong_codes [dict get $worst wrong] %d
    # qnoise_ps: the worst seed's in-band quantisation noise, from each seed's quantiser fit; a
    # seed without a fit leaves it unprinted
    variable fits
    if {[catch {tdc::qnoise_worst $fits $seeds tdcmodel::qnoise_ps -dir [file join $dir tdcmodel_@SEED@]} qr]} {
        spice::say "qnoise_ps not printed: $qr"
    } else {
        lassign $qr q each
        foreach {seed x} $each { spice::say "seed $seed: in-band quantisation noise [format %.4f $x] ps rms (the quantiser at this seed's fit)" }
        spice::figure qnoise_ps $q
    }
    if {[llength $nodata]} {
        # the row reads as not measured (a failure), never as a pass
        spice::say "acc_err_lsb, step_ps, ktdc, cal_err_pct and power_mw not printed: seeds [join $nodata {, }] gave no running sum"
        return
    }
    spice::figure acc_err_lsb [dict get $worst acc]
    spice::figure step_ps [dict get $worst step]
    spice::figure ktdc [dict get $worst ktdc]
    if {![dict exists $worst calerr_missing]} { spice::figure cal_err_pct [expr {abs([dict get $worst calerr])}] }
    spice::figure power_mw [dict get $worst power]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { tdc::main }
}

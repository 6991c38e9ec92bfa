# tdc.tcl: the `tdc` sign-off bench. The TDC's transistors (instage, gro, gro_cnt) at one corner
# (sign-off: ss), over fixed mismatch seeds, driven by an ideal 4 GHz CKV and an ideal REF.
#
# Mismatch: every transistor gets delvtrand = agauss(0, 15 mV, 1), drawn per instance by ngspice
# from the run's seed (.option seed). The seeds are fixed; the figures are the worst over seeds.
#
# Two runs a seed (bench/tdc_conv.sp), at most four ngspice processes at once:
#   1. the line: 64 conversions at each of two fixed intervals (each point the mean of 64, R11);
#      K (steps per ps) and b (steps) from those two means; then a scan of REF across the CKV
#      edge (-12..2 ps) that finds where flop 1 decides (its aperture).
#   2. 64 conversions of a fixed interval chosen at a half-step fraction of the line: the largest
#      running-sum error against the line (acc_err_lsb, R11); then REF within 2 ps of a CKV edge
#      and at flop 1's aperture, each test preceded by a conversion that places the test's freeze
#      point across stage 0's rising transition (R7). Wrong codes, counted over every conversion
#      but the first after reset: a code more than one step from the ideal code (the line's value
#      at the window, to the nearest step), a window that is not 1 to 2 DCO periods (RT from an
#      edge other than the 2nd or 3rd after REF), a frozen state that is no ring state, or a state
#      not held between conversions.
# A conversion's code is the change of the frozen state over its window, dG = g(after RT) -
# g(before REF), decoded in the canonical encoding (scripts/lib/gro.tcl); the bench checks that
# the state before each conversion equals the one after the last (the hold between them).
#
# Figures: step_ps (largest over seeds), ktdc (GRO steps per 4 GHz period, smallest over seeds),
# wrong_codes (largest), acc_err_lsb (largest), power_mw (largest; at a 250 MHz reference).

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib gro.tcl]

namespace eval tdc {
    variable N 31
    variable T 250.0           ;# CKV period, ps (4 GHz)
    variable grid 25           ;# output grid, ps
    variable seeds {101 202 303 404 505 606 707 808}
    variable sigma 0.015       ;# delvtrand sigma, V
    variable tmax 2            ;# largest time step, ps
    variable jobs 5            ;# five decks at once: the closed-loop runs of the other corners keep a core each
    variable nconv 64
    variable uA 150.0          ;# sweep point A: REF 150 ps before a CKV edge, window T + 150 ps
    variable uB 30.0           ;# sweep point B: window T + 30 ps
    variable uwarm 100.0
    variable scan {-12 -10 -8 -6 -4 -2 0 2}
}

# ---- pieces that the tests exercise on small known data ----

# Least-squares line through points {x y ...}: returns {slope intercept}. Needs two distinct x.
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

# The window of a fixed interval between wlo and whi (ps) whose line value has a half-step
# fraction: K W + b = m + 1/2. Returns the W nearest the middle of the range.
proc tdc::half_step_window {k b wlo whi} {
    if {$k <= 0} { error "tdc: the line's slope $k is not positive" }
    set mid [expr {($wlo + $whi) / 2.0}]
    set m [expr {round($k * $mid + $b - 0.5)}]
    set w [expr {($m + 0.5 - $b) / $k}]
    if {$w < $wlo || $w > $whi} { error "tdc: no half-step window between $wlo and $whi ps (slope $k, offset $b)" }
    return $w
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

# A schedule of conversions, each a dict {kind u ...}: REF rises u ps before the conversion's first
# CKV edge t_n (u < 0: after it). CKV is a 4 GHz clock around every window: edges at t_n - T, t_n,
# t_n + T (and t_n + 2T when flop 1 may miss REF at t_n: u < 20 ps). RT comes from the last of
# those (t_e); the frozen state is read 325 ps after t_e, when the ring counters have rippled, and
# REF falls 10 ps later. Between conversions two more CKV edges, 375 and 500 ps after t_e, clear
# flop 1 and flop 2 (one short period, 125 ps: the only irregular CKV period, outside every
# window); the next conversion's t_n is a full period after the second. Returns REF, CKV and RSTN
# PWL text, the conversions with their read times, and the stop time.
proc tdc::plan {convs start rst_ps} {
    variable T
    set edges {}
    for {set t $T} {$t <= $start - $T + 0.1} {set t [expr {$t + $T}]} { lappend edges $t }
    set ref "0 0"
    set tn $start
    set out {}
    foreach c $convs {
        set u [dict get $c u]
        if {$u < -230.0 || $u > 150.0} { error "tdc: REF offset $u ps is outside -230..150 ps" }
        set late [expr {$u < 20.0}]
        set tr [expr {$tn - $u}]
        set cand [list $tn [expr {$tn + $T}]]
        if {$late} { lappend cand [expr {$tn + 2 * $T}] }
        set te [lindex $cand end]
        set tafter [expr {$te + 325}]
        set tfall [expr {$te + 335}]
        lappend edges {*}$cand [expr {$te + 375}] [expr {$te + 500}]
        lappend ref [format %.3fp [expr {$tr - 5}]] 0 [format %.3fp [expr {$tr + 5}]] {{vdd}} \
                    [format %.3fp [expr {$tfall - 5}]] {{vdd}} [format %.3fp [expr {$tfall + 5}]] 0
        dict set c tn $tn
        dict set c tr $tr
        dict set c edges $cand
        dict set c before [expr {floor(($tr - 40) / 25.0) * 25}]
        dict set c after $tafter
        dict set c late $late
        lappend out $c
        set tn [expr {$te + 750}]
    }
    set ckv "0 0"
    foreach e $edges next [lrange $edges 1 end] {
        set h [expr {$next eq "" ? 120.0 : min(120.0, ($next - $e) / 2.0)}]
        lappend ckv [format %.3fp [expr {$e - 5}]] 0 [format %.3fp [expr {$e + 5}]] {{vdd}} \
                    [format %.3fp [expr {$e + $h - 5}]] {{vdd}} [format %.3fp [expr {$e + $h + 5}]] 0
    }
    set rst [list 0 0 [format %gp $rst_ps] 0 [format %gp [expr {$rst_ps + 10}]] {{vdd}}]
    return [list [join $ref] [join $ckv] [join $rst] $out $tn]
}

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
    foreach c {CA0 CA1 CA2 CB0 CB1 CB2} { lappend s v($c) }
    lappend s v(rt) v(en)
    return $s
}

proc tdc::write_deck {ctx dir name header cells ref ckv rst tstop meas} {
    variable tmax
    set tf [open [file join $spice::root bench tdc_conv.sp]]
    set tpl [read $tf]
    close $tf
    set body [string map [list @HEADER@ $header @CELLS@ $cells @WSCALE@ [dict get $ctx wscale] \
        @ROOT@ $spice::root @REF@ $ref @CKV@ $ckv @RST@ $rst @P@ [join [tdc::nodes]] @SAVE@ [join [tdc::savelist]] \
        @TMAX@ $tmax @TSTOP@ [format %.0f $tstop] @MEAS@ $meas @DATA@ $name.dat] $tpl]
    set f [open [file join $dir $name.sp] w]
    puts -nonewline $f $body
    close $f
    return [file join $dir $name.sp]
}

# ---- reading a run ----

# Rows of the 25 ps grid, indexed by time in ps: returns a dict time -> row (values only).
proc tdc::load {path} {
    variable grid
    set rows [spice::read_wrdata $path]
    set data {}
    foreach r $rows {
        set t [expr {round([lindex $r 0] * 1e12 / $grid) * $grid}]
        set v {}
        foreach {tt x} $r { lappend v $x }
        dict set data $t $v
    }
    return $data
}

proc tdc::row {data t} {
    variable grid
    set t [expr {round($t / $grid) * $grid}]
    if {![dict exists $data $t]} { error "tdc: no sample at $t ps" }
    return [dict get $data $t]
}

# The decoded frozen state at time t: dict from gro::decode plus the P0 voltage.
proc tdc::state_at {data t vdd} {
    variable N
    set r [tdc::row $data $t]
    set h [expr {$vdd / 2.0}]
    set bits [gro::bits [lrange $r 0 [expr {$N - 1}]] $h]
    set cnt [lrange $r $N [expr {$N + 5}]]
    set CA 0; set CB 0
    foreach k {0 1 2} {
        if {[lindex $cnt $k] > $h} { incr CA [expr {1 << $k}] }
        if {[lindex $cnt [expr {3 + $k}]] > $h} { incr CB [expr {1 << $k}] }
    }
    set d [gro::decode $bits $CA $CB]
    dict set d vp0 [lindex $r 0]
    return $d
}

# RT's launching CKV edge: the first of the conversion's edges after which RT is high 100 ps
# later; -1 when RT never came.
proc tdc::launch_edge {data edges vdd} {
    variable N
    foreach e $edges {
        set r [tdc::row $data [expr {$e + 100}]]
        if {[lindex $r [expr {$N + 6}]] > $vdd / 2.0} { return $e }
    }
    return -1
}

# Each conversion of a run, measured: its code, window (REF to launching edge), launching edge,
# and the state before and after. A state that decodes to no ring state is reported, not skipped.
proc tdc::measure {data plan vdd} {
    variable N; variable T
    set res {}
    set prev {}
    foreach c $plan {
        set r $c
        set ok 1
        if {[catch {tdc::state_at $data [dict get $c before] $vdd} b]} { set ok 0; dict set r error $b }
        if {$ok && [catch {tdc::state_at $data [dict get $c after] $vdd} a]} { set ok 0; dict set r error $a }
        set e [tdc::launch_edge $data [dict get $c edges] $vdd]
        dict set r j [expr {$e < 0 ? -1 : [lsearch [dict get $c edges] $e]}]
        dict set r window [expr {$e < 0 ? -1.0 : $e - [dict get $c tr]}]
        dict set r ok $ok
        if {$ok} {
            dict set r code [gro::dg [dict get $a g] [dict get $b g] $N]
            dict set r gb [dict get $b g]
            dict set r ga [dict get $a g]
            dict set r s [dict get $a s]
            dict set r which [dict get $a which]
            dict set r vp0 [dict get $a vp0]
            # hold: this conversion starts where the last one stopped (a read at the threshold may differ by one)
            set held 1
            if {$prev ne "" && [dict get $prev ok]} {
                set d [gro::dg [dict get $b g] [dict get $prev ga] $N]
                set held [expr {$d <= 1 || $d >= 16 * $N - 1}]
            }
            dict set r held $held
        }
        lappend res $r
        set prev $r
    }
    return $res
}

# A window is valid when RT comes 1 to 2 DCO periods after REF, within 25 ps (flop 1 still takes
# REF a few ps after the CKV edge: its aperture lies there).
proc tdc::valid_window {w} {
    variable T
    return [expr {$w > $T - 25.0 && $w < 2 * $T + 25.0}]
}

# ---- the bench ----

proc tdc::main {} {
    variable seeds; variable sigma; variable N; variable T; variable nconv; variable jobs
    variable uA; variable uB; variable uwarm; variable scan; variable tmax
    set ctx [spice::context]
    set vdd [dict get $ctx vdd]
    set dir [spice::rundir [file normalize [file join [dict get $ctx dir] tdc]]]
    spice::say "tdc bench at corner [dict get $ctx corner] (vdd $vdd V, [dict get $ctx temp] C), N = $N, CKV 4 GHz, wire scale [dict get $ctx wscale]"
    spice::say "mismatch: delvtrand on every transistor, agauss sigma [expr {$sigma * 1000}] mV, seeds [join $seeds {, }]; largest time step $tmax ps"

    set f [open [dict get $ctx netlist]]; set net [read $f]; close $f
    lassign [tdc::mismatch_netlist $net $sigma] mnet ndev
    set cells [file join $dir cells_mismatch.sp]
    set f [open $cells w]; puts $f $mnet; close $f
    set f [open [dict get $ctx header]]; set hdr [read $f]; close $f
    spice::say "transistors with a drawn offset in the bench's cells: $ndev"

    # ---- run 1: the line and the aperture scan ----
    set convs [list [dict create kind warm u $uwarm]]
    for {set k 0} {$k < $nconv} {incr k} { lappend convs [dict create kind A u $uA] }
    for {set k 0} {$k < $nconv} {incr k} { lappend convs [dict create kind B u $uB] }
    foreach u $scan { lappend convs [dict create kind scan u [expr {double($u)}]] }
    lassign [tdc::plan $convs 1000.0 400] ref1 ckv1 rst1 plan1 tstop1
    set decks {}
    foreach seed $seeds {
        set h [file join $dir header_$seed.sp]
        set f [open $h w]; puts $f [tdc::seeded_header $hdr $seed]; close $f
        lappend decks [tdc::write_deck $ctx $dir line_$seed $h $cells $ref1 $ckv1 $rst1 $tstop1 ""]
    }
    set t0 [clock seconds]
    spice::run_parallel $decks $jobs
    spice::say "run 1 (line, scan): [llength $decks] decks of [format %.0f [expr {$tstop1 / 1000.0}]] ns in [expr {[clock seconds] - $t0}] s"

    set lines {}
    set unjudged {}
    foreach seed $seeds {
        set m [tdc::measure [tdc::load [file join $dir line_$seed.dat]] $plan1 $vdd]
        set sum {A 0.0 B 0.0}; set cnt {A 0 B 0}; set win {A 0.0 B 0.0}
        set ap {}
        foreach r $m {
            set k [dict get $r kind]
            # a state that is no ring state is a wrong code (counted below), and no part of a mean
            if {![dict get $r ok]} { continue }
            if {$k in {A B}} {
                dict incr cnt $k
                dict set sum $k [expr {[dict get $sum $k] + [dict get $r code]}]
                dict set win $k [dict get $r window]
            }
            if {$k eq "scan"} { lappend ap [dict get $r u] [dict get $r j] }
        }
        # A seed whose sweep points hold too few valid ring states cannot give the line: its
        # invalid states are wrong codes, its running sum and edge tests are not judged.
        set why {}
        foreach k {A B} {
            if {[dict get $cnt $k] < 3 * $nconv / 4} { lappend why "sweep point $k has only [dict get $cnt $k] of $nconv conversions with valid states" }
        }
        if {[llength $why]} {
            set nbad 0
            foreach r [lrange $m 1 end] { if {![dict get $r ok]} { incr nbad } }
            dict set unjudged $seed $nbad
            spice::say "seed $seed: NOT JUDGED: [join $why {; }]: $nbad frozen states that are no ring state (wrong codes); no line, so no running sum and no edge tests"
            continue
        }
        set mA [expr {[dict get $sum A] / [dict get $cnt A]}]
        set mB [expr {[dict get $sum B] / [dict get $cnt B]}]
        lassign [tdc::fit_line [list [dict get $win A] $mA [dict get $win B] $mB]] k b
        if {$k <= 0} { error "seed $seed: the line's slope $k steps/ps is not positive" }
        # flop 1's aperture: where RT's launching edge moves one period earlier as REF leads CKV
        set ua {}
        foreach {u0 j0} [lrange $ap 0 end-2] {u1 j1} [lrange $ap 2 end] {
            if {$ua eq "" && $j1 >= 0 && $j0 >= 0 && $j1 < $j0} { set ua [expr {($u0 + $u1) / 2.0}] }
        }
        if {$ua eq ""} {
            dict set unjudged $seed 0
            spice::say "seed $seed: NOT JUDGED: flop 1's decision did not change over the scan (u, edge: $ap)"
            continue
        }
        spice::say "seed $seed: sweep means (of [dict get $cnt A] and [dict get $cnt B] conversions with valid states) [format %.4f $mA] steps at [format %.1f [dict get $win A]] ps, [format %.4f $mB] at [format %.1f [dict get $win B]] ps; K = [format %.5f $k] steps/ps, b = [format %.3f $b]; scan (u, edge after n) $ap; aperture near u = $ua ps"
        dict set lines $seed [list $k $b $ua $m]
    }

    # ---- run 2: the fixed interval and the edge tests ----
    set judged [dict keys $lines]
    if {![llength $judged]} { error "no seed could be judged: [dict keys $unjudged]" }
    set decks {}
    set plans {}
    foreach seed $judged {
        lassign [dict get $lines $seed] k b ua m1
        set wF [tdc::half_step_window $k $b [expr {$T + $uB + 20}] [expr {$T + $uA - 20}]]
        set uF [expr {$wF - $T}]
        set convs [list [dict create kind warm u $uwarm]]
        for {set i 0} {$i < $nconv} {incr i} { lappend convs [dict create kind F u $uF] }
        # continuous phase (steps) predicted from the line, from the warm-up's measured end state
        set phi [dict get [lindex $m1 0] ga]
        set phi [expr {$phi + 0.5 + $nconv * ($k * $wF + $b)}]
        set tests {}
        foreach u {-2 -1 0 1 2} { lappend tests [expr {double($u)}] }
        foreach du {-0.5 -0.25 0 0.25 0.5} { lappend tests [expr {$ua + $du}] }
        set i 0
        foreach ut $tests {
            set target [expr {-2.25 + 0.5 * $i}]
            set wt [expr {($ut > $ua ? $T : 2 * $T) + $ut}]
            set adv_t [expr {$k * $wt + $b}]
            # positioning conversion: its window W moves the test's freeze point to 2N m + target
            # (P0's rising transition); W in 270..480 ps (RT from the 2nd or 3rd edge after REF)
            set need [expr {fmod($target - $phi - $adv_t - $b, 2.0 * $N)}]
            if {$need < 0} { set need [expr {$need + 2 * $N}] }
            set wp [expr {$need / $k}]
            while {$wp < 270.0} { set wp [expr {$wp + 2.0 * $N / $k}] }
            if {$wp > 480.0} {
                # the ring's cycle is longer than the span of windows: take the nearer end
                set wp [expr {$wp - 480.0 < 270.0 + 2.0 * $N / $k - $wp ? 480.0 : 270.0}]
            }
            set up [expr {$wp <= 400.0 ? $wp - $T : $wp - 2 * $T}]
            lappend convs [dict create kind pos u $up]
            lappend convs [dict create kind edge u $ut target $target]
            set phi [expr {$phi + $k * $wp + $b + $adv_t}]
            incr i
        }
        lappend convs [dict create kind check u $uwarm]
        lassign [tdc::plan $convs 3000.0 400] ref ckv rst plan tstop
        # supply charge: the frozen TDC with CKV running (1.0 to 2.8 ns), and the fixed-interval run
        set tfa [dict get [lindex $plan 1] before]
        set tfb [expr {[dict get [lindex $plan [expr {$nconv + 1}]] before]}]
        set meas "meas tran q_idle integ i(VDD) from=1.0n to=2.8n\nmeas tran q_fixed integ i(VDD) from=${tfa}p to=${tfb}p"
        set h [file join $dir header_$seed.sp]
        lappend decks [tdc::write_deck $ctx $dir fixed_$seed $h $cells $ref $ckv $rst $tstop $meas]
        dict set plans $seed [list $plan $wF $tfa $tfb]
    }
    set t0 [clock seconds]
    set logs [spice::run_parallel $decks $jobs]
    spice::say "run 2 (fixed interval, edges): [llength $decks] decks in [expr {[clock seconds] - $t0}] s"

    set worst {wrong 0 acc 0.0 step 0.0 ktdc 1e9 power 0.0}
    foreach seed $judged deck $decks {
        lassign [dict get $lines $seed] k b ua m1
        lassign [dict get $plans $seed] plan wF tfa tfb
        set log [dict get $logs $deck]
        set m2 [tdc::measure [tdc::load [file join $dir fixed_$seed.dat]] $plan $vdd]
        set lineF [expr {$k * $wF + $b}]
        set codesF {}
        set items {}
        set nwrong {}
        set cover {}
        foreach r [concat [lrange $m1 1 end] [lrange $m2 1 end]] {
            set kind [dict get $r kind]
            set w [dict get $r window]
            if {![dict get $r ok]} {
                lappend items [list 0 0 0]
                dict incr nwrong $kind
                spice::say "seed $seed: $kind conversion at [format %.2f [dict get $r tr]] ps: [dict get $r error]"
                continue
            }
            # the ideal code: the line's value at the window, to the nearest step
            set ideal [expr {round($k * $w + $b)}]
            set valid [expr {[tdc::valid_window $w] && [dict get $r held]}]
            lappend items [list [dict get $r code] $ideal $valid]
            if {!$valid || abs([dict get $r code] - $ideal) > 1} {
                dict incr nwrong $kind
                spice::say "seed $seed: wrong code ($kind, u = [format %.2f [dict get $r u]] ps): code [dict get $r code], line [format %.2f $ideal] at window [format %.2f $w] ps, held [dict get $r held]"
            }
            if {$kind eq "F"} { lappend codesF [dict get $r code] }
            if {$kind eq "edge"} {
                lappend cover [format "u=%.2f:s=%d,P0=%.2fV,%s,err=%+.2f" [dict get $r u] [dict get $r s] [dict get $r vp0] [dict get $r which] [expr {[dict get $r code] - $k * $w - $b}]]
            }
        }
        set nw [tdc::wrong_codes $items]
        set acc [tdc::acc_err $codesF $lineF]
        set step [expr {1.0 / $k}]
        set ktdc [expr {$k * $T}]
        # power at a 250 MHz reference: frozen power plus the energy of one conversion
        set qi [expr {-[spice::value $log q_idle]}]
        set qf [expr {-[spice::value $log q_fixed]}]
        set p_idle [expr {$qi * $vdd / 1.8e-9}]
        set e_conv [expr {($qf * $vdd - $p_idle * ($tfb - $tfa) * 1e-12) / $nconv}]
        set p250 [expr {($p_idle + $e_conv * 250e6) * 1e3}]
        spice::say "seed $seed: step [format %.3f $step] ps, K_TDC [format %.2f $ktdc] steps per 250 ps, fixed window [format %.2f $wF] ps (line [format %.3f $lineF]), running-sum error [format %.3f $acc] steps, wrong codes $nw ([expr {[dict size $nwrong] ? $nwrong : {none}}]), frozen power [format %.3f [expr {$p_idle * 1e3}]] mW, [format %.1f [expr {$e_conv * 1e15}]] fJ a conversion"
        spice::say "seed $seed: edge tests (REF offset u, frozen state, P0, counter read, error against the line): [join $cover {; }]"
        dict set worst wrong [expr {max([dict get $worst wrong], $nw)}]
        dict set worst acc [expr {max([dict get $worst acc], $acc)}]
        dict set worst step [expr {max([dict get $worst step], $step)}]
        dict set worst ktdc [expr {min([dict get $worst ktdc], $ktdc)}]
        dict set worst power [expr {max([dict get $worst power], $p250)}]
    }
    dict for {seed nbad} $unjudged { dict set worst wrong [expr {max([dict get $worst wrong], $nbad)}] }
    spice::figure step_ps [dict get $worst step]
    spice::figure ktdc [dict get $worst ktdc]
    spice::figure wrong_codes [dict get $worst wrong] %d
    if {[dict size $unjudged]} {
        # the running-sum row needs every seed: with a seed unjudged the figure is not printed,
        # so the row reads as not measured (a failure), never as a pass
        spice::say "acc_err_lsb not printed: seeds [join [dict keys $unjudged] {, }] have no line (judged seeds: [join $judged {, }], worst [format %.3f [dict get $worst acc]] steps); wrong_codes counts their invalid frozen states only"
    } else {
        spice::figure acc_err_lsb [dict get $worst acc]
    }
    spice::figure power_mw [dict get $worst power]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { tdc::main }
}

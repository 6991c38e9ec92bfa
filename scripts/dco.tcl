# dco.tcl: the `dco` sign-off bench. The DCO (spice/dco.sp) with its bias and both buffers, at the
# corner and temperature that signoff gives (SIGNOFF_TEMP: the range rows and fine_drift_margin
# are judged at -40, 25 and 125 C at every corner, nine runs), in plain ngspice decks built by
# scripts/lib/dco.tcl, one after another on one core (design review R29). Budgeted at 4 CPU-minutes
# a point alone (the architecture, section "Simulation cost and CI's time"); what it costs is in
# docs/notes/dco-bench-cost.md. Decks:
#   1. probe: bands 31, 16 and 0 at both fine ends, one period each after a short start (they only
#      place the windows and pick the bands for the range deck), then (0, max): f_high_ghz;
#   2. range: both fine ends of every band predicted to meet 3.0 to 4.5 GHz, and the band beyond
#      each end at the one fine end that must lie outside the interval, in two passes (fine 0, then
#      fine max), one period a code, and (31, 0): f_low_ghz and overlap_pct at once; first, held
#      through the prelude, the mid code of the band predicted nearest 4 GHz, read settled: the
#      drift check's reference, the header's drain-source voltage (R4, hdr_vds_mv) and the supply
#      power;
#   3. the drift check after lock (second review, case 4, two decks): drift_margin_mhz;
#   4. start-up from a supply ramp with no initial condition (R6), last.
# The fine curve, the middle thermometer boundary and the supply gain are not read here: no row
# reads them, and the model bench's block runs (scripts/lib/modelmeas.tcl) measure the fine gain
# and the supply gain at every corner.
# The range figures are printed as soon as their decks have run, so that a later deck that fails
# (a ring that does not start, a fine curve that steps backwards, a failed simulation) leaves them
# in the log; the bench then stops with a plain message and exits 1, and prints no figure after it.
# IWAGRO_DCO_ALLBANDS=1 (a designing run, for the tuning plot) measures every band.
#
#   tclsh scripts/dco.tcl            the bench (through signoff: signoff sim signoff/iwagro-design.toml dco)
#   tclsh scripts/dco.tcl mismatch [JOBS]   once, at tt: the step at every thermometer boundary
#                                    over the fixed seeds, with a threshold offset drawn on every
#                                    FinFET but the bias's, JOBS decks at once (design review
#                                    R22; docs/notes/dco-fine-boundaries.md)

source [file join [file dirname [info script]] lib dco.tcl]

namespace eval bench {
    variable target 4.0e9
    variable span_lo 3.0e9
    variable span_hi 4.5e9
    # Drift after lock that the fine range must hold (second review, case 4): the supply moves
    # 35 mV within 0.665..0.735 V and the die temperature by drift_dT degrees while locked.
    variable drift_dv 0.035
    variable drift_dT 3.0
    # Probe: from a short start (probe_prelude_ns after the operating point), bands 31, 16, 8 and 0
    # at both fine ends, each settled probe_settle_ns and read over one period (dco::deck's read
    # cross) in a window of 1.5 periods with 5 % to spare at a floor below the band's slowest
    # reading at the nine points (the CI rehearsal of commit 8514546, 2026-12-24: band 31
    # 1.153 GHz, band 16 1.968 GHz, band 8 3.078 GHz, band 0 5.092 GHz, all at ss, -40 C): 1.0,
    # 1.6, 2.4 and 3.3 GHz (probe_window_ns, by band). A slower ring leaves no whole period in a
    # window and the bench stops: never a silent figure. Those only place the range deck's windows
    # and pick its bands: band 8 is probed because the period bows between bands 0 and 10, where
    # the ring's own drive weighs most, and a parabola through bands 0, 16 and 31 read band 9 4.6 %
    # slow at ss, -40 C on the first attempt's ring (40 fF fixed load), so the range deck left out a
    # band that meets 3.0 GHz; the cubic through
    # the four bands reads every band within 1.7 % there. (0, max) last, settled high_settle_ns
    # after (0, 0)'s window, 4.28 ns after the jump from band 8 (from band 16 before band 8 was
    # probed; 2.6 ns with the shorter band-0 window read f_high 0.0015 GHz low at tt, 25 C): f_high.
    # Steps: 55 a cycle at 8 GHz (dco::deck's default).
    variable probe_codes {{31 0} {31 511} {16 511} {16 0} {8 0} {8 511} {0 0} {0 511}}
    variable probe_prelude_ns 1.2
    variable probe_settle_ns 0.4
    variable probe_window_ns {31 1.58 16 0.99 8 0.66 0 0.48}
    variable high_settle_ns 3.4
    # Range deck (dco::pass_plan): the bands predicted to meet 3.0 GHz / (1 + cover_margin) to
    # 4.5 GHz x (1 + cover_margin_hi) and one more each side (the probe's parabola in the band was
    # 1.7 % low to 0.65 % high at the nine points, against the bands measured in runs of commit
    # a9e545f). Settling: step_ns after a band step, step1_ns after one that changes a single band
    # bit, 0.6 jump_ns after a change of more than jump_ratio in frequency and jump_ns above 1.3;
    # anchor_ns before f_low after such a change.
    # Each window holds win_pass predicted periods and is read over the one whole period that it
    # surely holds (dco::deck's read cross), as is (31, 0), f_low (win_low). Steps: 55 a
    # cycle at step_margin times the deck's fastest predicted frequency, 2.5 ps at most (3.2 ps
    # ended "Timestep too small" at ff, 125 C: docs/notes/dco-bench-cost.md).
    variable cover_margin 0.02
    variable cover_margin_hi 0.01
    variable jump_ratio 1.12
    variable jump_ns 4.0
    variable anchor_ns 5.0
    variable step_ns 0.3
    variable step1_ns 0.05
    variable win_pass 1.6
    variable win_low 1.6
    variable step_margin 1.05
    # Drift decks: one window each, one period read (as the range deck's codes).
    variable win_static 1.6
    # Decks that measure from their operating point: VBP held until vbp_hold_ns, measured from
    # prelude_ns. The ring then reads slow by a share that decays with the bias's pole (ss, -40 C:
    # 0.2 % at 1 ns, 0.035 % at 4.9 ns; docs/notes/dco-bench-cost.md, finding 2), about 0.1 % at
    # 2.5 ns. The readings taken there are the drift check's three (the mid code at nominal, the
    # fine ends after the drifts): each the first window after a like prelude, so that the share
    # is alike in the three and cancels in drift_margin_mhz, a difference of them, to within a few
    # MHz: +0.21 MHz at ff, -40 C and -3.38 at tt, 25 C against the 4.5 ns prelude (the reading
    # at the raised supply came out fast; docs/notes/dco-bench-cost.md, third round).
    variable vbp_hold_ns 1.0
    variable prelude_ns 2.5
    # Start-up (R6): the supply ramps in ramp_ns with no initial condition while KICK, high with
    # VDD, pulls P0 low; KICK falls hold_ns after the ramp. The least run that shows the start:
    # the bias must have left its zero-current point before KICK falls, so that the
    # ring starts from KICK's differential state and not from a symmetric ramp of its rail (which
    # can latch it at -40 C). After a 2 ns ramp at ss, -40 C (the slowest start: weakest start-up
    # device, coldest) the bias left it about 7.5 ns in (ring rail 0.20 V at 8 ns, 0.35 V at 11 ns
    # of 0.40 V running); KICK released at 11 ns, the ring ran at 3.4 GHz and 0.38 V on each
    # output 0.3 ns later (hand decks, docs/notes/dco-bench-cost.md, third round). The product's
    # reset holds KICK far longer (reset plus four REF cycles). With the bias's Ct at 10 pF (design
    # review R25; docs/notes/supply-ct.md) the bias's output settles slower: at ss, -40 C VBP falls
    # to 0.35 V 26.4 ns in and the ring rail reaches 0.37 V (88 % of its 0.42 V running, as at the
    # 11 ns release before) at 34.4 ns (a hand copy of this deck run to 60 ns, 2026-12-22): KICK now
    # falls 33 ns after the ramp (35 ns). The ring, left to itself, ran from 25.8 ns in that deck.
    # Those hand figures are of the bias before the replica loop (docs/notes/dco-bias-mismatch-
    # attempt2.md); with the loop this deck runs at every point at the same release (band 0 at ss,
    # -40 C: 4.724 GHz on the first ring, 5.407 on the ring of 190/143 fins in the CI rehearsal of
    # commit 8514546).
    variable ramp_ns 2.0
    variable hold_ns 33.0
    # its window: three periods or more at 3.0 GHz (3.4 GHz at ss, -40 C 0.3 ns after KICK falls),
    # so that the window holds two whole periods after its first rising crossing
    variable fine_window_ns 1.0
    # Mismatch run (R22): threshold offset sigma on every FinFET outside the cells of
    # mismatch_skip, and the fixed seeds.
    variable sigma 0.015
    variable mm_boundary_window_ns 6.0
    variable seeds {101 202 303 404 505 606 707 808}
    variable mismatch_skip {dco_bias}
}

# One deck, run alone; returns its segments' results (dco::results, or the reader named by read:
# results_short, results_first, results_cross). The log's text is left in bench::log; each deck's simulated time and ngspice's own
# "Total elapsed time" are logged (the bench's cost: docs/notes/dco-bench-cost.md).
proc bench::run {ctx dir segs opts {read results}} {
    variable log
    set d [dco::deck $ctx $dir $segs $opts]
    set log [dict get [spice::run_parallel [list $d] 1] $d]
    bench::cost $d $log
    return [dco::$read $log $segs]
}

# Log a deck's cost (spice::cost) and add ngspice's run time to the bench's.
proc bench::cost {deck log} {
    variable secs
    set el [lindex [spice::cost $deck $log] 0]
    if {$el ne ""} { set secs [expr {$secs + $el}] }
}

# The frequency of result rows at a (band, fine) code.
proc bench::f_at {rows band fine} {
    foreach r $rows {
        if {[lindex $r 0] == $band && [lindex $r 1] == $fine} { return [lindex $r 2] }
    }
    error "dco: no result at band $band, fine $fine"
}

# The row of results at a (band, fine) code.
proc bench::row_at {rows band fine} {
    foreach r $rows {
        if {[lindex $r 0] == $band && [lindex $r 1] == $fine} { return $r }
    }
    error "dco: no result at band $band, fine $fine"
}

# The measured bands must bound the bands that meet [lo, hi]: the first measured band (unless it
# is band 0) must lie wholly above hi at fine 0, the last (unless band 31) wholly below lo at its
# top fine code; otherwise a band not measured could meet the interval. rows: the range deck's
# results {band fine f ...}; span {first last}.
proc bench::check_bounds {rows span lo hi} {
    lassign $span b0 b1
    if {$b0 > 0} {
        set l0 [bench::f_at $rows $b0 0]
        if {!($l0 > $hi)} {
            error [format "dco: band %d, the fastest measured, reaches down to %.4f GHz, not above %.4f GHz: the range deck did not measure the bands beyond it (its prediction was off)" $b0 [expr {$l0 / 1e9}] [expr {$hi / 1e9}]]
        }
    }
    if {$b1 < 31} {
        set h1 [bench::f_at $rows $b1 $dco::fine_max]
        if {!($h1 < $lo)} {
            error [format "dco: band %d, the slowest measured, reaches up to %.4f GHz, not below %.4f GHz: the range deck did not measure the bands beyond it (its prediction was off)" $b1 [expr {$h1 / 1e9}] [expr {$lo / 1e9}]]
        }
    }
}

# The band whose measured mid-code frequency is nearest the target, from mid-code rows {band f}
# that bracket it (one at or above, one at or below, unless the nearest is band 0 or 31), and the
# adjacent band measured beside it (the next slower one, or the faster one at the span's end).
# Returns {band B neighbour N}.
proc bench::lock_band {mids target} {
    set bs [dco::nearest_band $mids $target]
    set fs [lmap m $mids {lindex $m 1}]
    set hi 0; set lo 0
    foreach f $fs { if {$f >= $target} { incr hi }; if {$f <= $target} { incr lo } }
    set bands [lmap m $mids {lindex $m 0}]
    if {!(($hi && $lo) || $bs == 0 || $bs == 31)} {
        error [format "dco: the mid codes measured (bands %s) do not bracket %.3f GHz" [join $bands {, }] [expr {$target / 1e9}]]
    }
    if {[lsearch -exact $bands [expr {$bs + 1}]] >= 0} {
        set bn [expr {$bs + 1}]
    } elseif {[lsearch -exact $bands [expr {$bs - 1}]] >= 0} {
        set bn [expr {$bs - 1}]
    } else {
        error "dco: no band beside band $bs was measured at mid code"
    }
    return [dict create band $bs neighbour $bn]
}

# ---------------------------------------------------------------- the bench

proc bench::main {} {
    variable secs 0.0
    set ctx [spice::context]
    set corner [dict get $ctx corner]
    set vdd [dict get $ctx vdd]
    set temp [dict get $ctx temp]
    set fmax $dco::fine_max
    set fmid $dco::fine_mid
    set dir [spice::rundir [file join [dict get $ctx dir] dco]]
    set t_start [clock seconds]
    spice::say "dco bench at $corner: vdd $vdd V, $temp C, rscale [dict get $ctx rscale], cscale [dict get $ctx cscale], wscale [dict get $ctx wscale]; one deck at a time"

    # ---- 1. probe: bands 31, 16 and 0 at both fine ends, one period each; f_high last
    set segs {}
    foreach c $bench::probe_codes {
        set s [expr {![llength $segs] ? 0.0 : ($c eq [list 0 $fmax] ? $bench::high_settle_ns : $bench::probe_settle_ns)}]
        lappend segs [list {*}$c [dict get $bench::probe_window_ns [lindex $c 0]] $s 1]
    }
    set probe [bench::run $ctx $dir $segs [list tag probe read cross prelude_ns $bench::probe_prelude_ns vbp_hold_ns $bench::vbp_hold_ns] results_cross]
    set f_high [bench::f_at $probe 0 $fmax]
    spice::figure f_high_ghz [expr {$f_high / 1e9}] %.4f
    spice::say "probe (one period each, not settled; places the windows): [join [lmap r $probe {format {(%d, %d) %.3f GHz} [lindex $r 0] [lindex $r 1] [expr {[lindex $r 2] / 1e9}]}] {, }]"
    set model [dco::period_model [lmap r $probe {lrange $r 0 2}]]

    # ---- 2. range: f_low, both fine ends of the bands about 3.0 to 4.5 GHz
    set span [dco::cover_span $model $bench::span_lo $bench::span_hi $bench::cover_margin $bench::cover_margin_hi]
    # A designing run for the tuning plot (scripts/plots.tcl tuning) measures every band.
    if {[info exists ::env(IWAGRO_DCO_ALLBANDS)] && $::env(IWAGRO_DCO_ALLBANDS)} { set span {0 31} }
    # The band predicted nearest 4 GHz at mid fine among those read at both fine ends: its mid code
    # is read first, settled through the prelude (the drift check's reference).
    lassign $span first last
    set both [dco::seq [expr {$first > 0 ? $first + 1 : 0}] [expr {$last < 31 ? $last - 1 : 31}]]
    set bp [dco::nearest_band [lmap b $both {list $b [dco::predict_f $model $b $fmid]}] $bench::target]
    set segs [dco::pass_plan $model $span $bench::jump_ratio $bench::jump_ns $bench::step_ns $bench::step1_ns $bench::win_pass $bench::win_low 1.3 $bench::anchor_ns $bp]
    set fast [expr {$bench::step_margin * [tcl::mathfunc::max {*}[lmap sg $segs {dco::predict_f $model [lindex $sg 0] [lindex $sg 1]}]]}]
    set range [bench::run $ctx $dir $segs [list tag range read cross prelude_ns $bench::prelude_ns vbp_hold_ns $bench::vbp_hold_ns fmax_hz $fast] results_cross]
    set f_low [bench::f_at $range 31 0]
    spice::figure f_low_ghz [expr {$f_low / 1e9}] %.4f
    bench::check_bounds $range $span $bench::span_lo $bench::span_hi
    if {$first > 0} { spice::say [format "band %2d: fine 0 %.4f GHz (bounds the span)" $first [expr {[bench::f_at $range $first 0] / 1e9}]] }
    set curves {}
    for {set b [expr {$first > 0 ? $first + 1 : 0}]} {$b <= ($last < 31 ? $last - 1 : 31)} {incr b} {
        set lo [bench::f_at $range $b 0]
        set hi [bench::f_at $range $b $fmax]
        lappend curves [list $b $lo $hi]
        spice::say [format "band %2d: fine 0 %.4f GHz, fine %d %.4f GHz" $b [expr {$lo / 1e9}] $fmax [expr {$hi / 1e9}]]
    }
    if {$last < 31} { spice::say [format "band %2d: fine %d %.4f GHz (bounds the span)" $last $fmax [expr {[bench::f_at $range $last $fmax] / 1e9}]] }
    spice::say [format "band 31: fine 0 %.4f GHz; band 0: fine %d %.4f GHz; bands %d to %d measured (predicted to meet 3.0 to 4.5 GHz, and one more each side at one fine end)" \
                    [expr {$f_low / 1e9}] $fmax [expr {$f_high / 1e9}] $first $last]
    set ov [dco::overlap $curves $bench::span_lo $bench::span_hi]
    spice::say "least overlap between bands [join [dict get $ov worst_pair] { and }]; bands that meet 3.0 to 4.5 GHz: [lindex [dict get $ov bands] 0] to [lindex [dict get $ov bands] end]"
    if {![dict get $ov covers]} { spice::say "the bands do not cover 3.0 to 4.5 GHz" }
    spice::figure overlap_pct [dict get $ov overlap_pct] %.2f
    spice::say "range decks: [expr {[clock seconds] - $t_start}] s"

    # The band nearest 4 GHz at mid fine (bs), from the mid codes' frequencies that the fine ends
    # give (dco::fine_interp); its mid code's frequency from the settled reading at band bp (the
    # first segment) and the difference of the two bands' interpolated mid codes, which the passes'
    # lag and the fine curve's bow (0.3 to 6.5 MHz at 4 GHz against mid codes read, in the runs of
    # commit 056c165) shift alike; the band step from the interpolated mid codes. The header (R4)
    # at band bp's mid code.
    set mids [lmap c $curves {list [lindex $c 0] [dco::fine_interp [lindex $c 1] [lindex $c 2] $fmid]}]
    set lb [bench::lock_band $mids $bench::target]
    set bs [dict get $lb band]
    set bn [dict get $lb neighbour]
    set rp [lindex $range 0]
    if {[lrange $rp 0 1] ne [list $bp $fmid]} { error "dco: the range deck's first segment is not band $bp at mid fine" }
    set fi_bp [lindex [lsearch -inline -exact -index 0 $mids $bp] 1]
    set fi_bs [lindex [lsearch -inline -exact -index 0 $mids $bs] 1]
    set fi_bn [lindex [lsearch -inline -exact -index 0 $mids $bn] 1]
    set f_mid [expr {[lindex $rp 2] + $fi_bs - $fi_bp}]
    set band_step [expr {abs($fi_bs - $fi_bn)}]
    spice::say [format "band %d at mid fine, read settled first: %.4f GHz; from its fine ends: %.4f GHz (%+.1f MHz)" \
                    $bp [expr {[lindex $rp 2] / 1e9}] [expr {$fi_bp / 1e9}] [expr {($fi_bp - [lindex $rp 2]) / 1e6}]]
    spice::say [format "band %d is nearest 4 GHz at mid fine: %.4f GHz; band %d: %.4f GHz (from the fine ends); band step %.1f MHz there; ring rail %.3f V at band %d, fine %d" \
                    $bs [expr {$f_mid / 1e9}] $bn [expr {($f_mid + $fi_bn - $fi_bs) / 1e9}] [expr {$band_step / 1e6}] [lindex $rp 3] $bp $fmid]
    spice::say [format "supply power (DCO, bias, both buffers) %.3f mW at band %d, fine %d" [expr {1000.0 * [lindex $rp 4] * $vdd}] $bp $fmid]
    spice::figure hdr_vds_mv [expr {1000.0 * ($vdd - [lindex $rp 3])}] %.1f
    set r0 [bench::row_at $range $bs 0]
    set r1 [bench::row_at $range $bs $fmax]

    # ---- 3. drift after lock: the drift that lowers the frequency (supply down, and cooler: the
    # PTAT bias gives a positive tempco) against the top fine code, the drift that raises it
    # against fine 0; the supply stays within 0.665..0.735 V. One deck each, one after the other,
    # one period read.
    set v_dn [expr {max(0.665, $vdd - $bench::drift_dv)}]
    set v_up [expr {min(0.735, $vdd + $bench::drift_dv)}]
    set t_dn [expr {$temp - $bench::drift_dT}]
    set t_up [expr {$temp + $bench::drift_dT}]
    set f_hi_bs [lindex $r1 2]
    set f_lo_bs [lindex $r0 2]
    set fast_d [expr {$bench::step_margin * 1.05 * $f_hi_bs}]
    set f_dn [lindex [bench::run $ctx $dir [list [list $bs $fmax [expr {1e9 * $bench::win_static / (0.95 * $f_hi_bs)}] 0.0 1]] \
                          [list tag drift_dn read cross buffers 0 vdd $v_dn temp $t_dn prelude_ns $bench::prelude_ns vbp_hold_ns $bench::vbp_hold_ns fmax_hz $fast_d] results_cross] 0 2]
    set f_up [lindex [bench::run $ctx $dir [list [list $bs 0 [expr {1e9 * $bench::win_static / (0.95 * $f_lo_bs)}] 0.0 1]] \
                          [list tag drift_up read cross buffers 0 vdd $v_up temp $t_up prelude_ns $bench::prelude_ns vbp_hold_ns $bench::vbp_hold_ns fmax_hz $fast_d] results_cross] 0 2]
    set margin [dco::drift_margin $f_mid $band_step $f_dn $f_up]
    spice::say [format "drift: %.3f V, %g C: fine %d gives %.4f GHz; %.3f V, %g C: fine 0 gives %.4f GHz" \
                    $v_dn $t_dn $fmax [expr {$f_dn / 1e9}] $v_up $t_up [expr {$f_up / 1e9}]]
    spice::figure drift_margin_mhz [expr {$margin / 1e6}] %.2f

    # ---- 4. start-up from a supply ramp with no initial condition (R6): the ring must run,
    # differentially, after the ramp and the KICK release, at a third of band 0's rate or more
    # (the bias is still approaching its operating point when KICK falls).
    set segs [list [list 0 $fmid $bench::fine_window_ns]]
    if {[catch {bench::run $ctx $dir $segs [list tag startup buffers 0 ramp_ns $bench::ramp_ns hold_ns $bench::hold_ns kick 1 fmax_hz $f_high]} su]} {
        error "dco: the ring did not start from the supply ramp at $corner, $temp C: [lindex [split $su \n] 0]"
    }
    set su_dpp [expr {min([spice::value $bench::log su_ppp], [spice::value $bench::log su_ppn])}]
    set f_su [lindex $su 0 2]
    set f_b0 [bench::f_at $probe 0 0]
    if {$su_dpp < 0.5 * [lindex $su 0 3] || $f_su < $f_b0 / 3.0} {
        error [format "dco: the ring did not start from the supply ramp at %s, %g C (swing %.3f V, %.3f GHz)" $corner $temp $su_dpp [expr {$f_su / 1e9}]]
    }
    spice::say [format "start-up: running %.3f GHz at band 0, swing %.3f V on each output after the ramp and KICK" [expr {$f_su / 1e9}] $su_dpp]
    spice::say [format "bench time: %d s; ngspice's elapsed time over the decks, one at a time: %.1f s (%.2f CPU-minutes)" \
                    [expr {[clock seconds] - $t_start}] $secs [expr {$secs / 60.0}]]
}

# ---------------------------------------------------------------- mismatch (R22), run once

# The step at every thermometer boundary j (fine 32j - 1 to 32j, j = 1..15) at the band nearest
# 4 GHz, for each seed, jobs decks at once. Prints a line a seed and the least step over all;
# exits 1 if any step is not positive (a backward step under mismatch).
proc bench::mismatch {{jobs 1}} {
    set ctx [spice::context]
    set base [file join [dict get $ctx dir] dco_mismatch]
    spice::rundir $base
    # The bias keeps no offset: with one it leaves its operating point at some seeds (a ring rail
    # of 0.17 V at seed 202, 70 % fast at seed 303: docs/notes/dco-bias-mismatch.md), which would
    # hide the fine bank's steps; its redesign is the next issue's (design review R24, R25).
    lassign [spice::mismatch_netlist [spice::slurp [dict get $ctx netlist]] $bench::sigma [list dco::outside $bench::mismatch_skip]] \
        text ncells
    set f [open [file join $base cells_mm.spice] w]; puts $f $text; close $f
    spice::say "mismatch: delvtrand on $ncells FinFET lines (every cell but [join $bench::mismatch_skip {, }]), agauss sigma [expr {1000 * $bench::sigma}] mV, seeds [join $bench::seeds {, }]"
    # The band nearest 4 GHz at mid fine without mismatch, measured as the loop bench does.
    set pre [dco::preset $ctx $bench::target $jobs]
    set bs [dict get $pre band]
    spice::say [format "band %d is nearest 4 GHz at mid fine without mismatch: %.4f GHz" $bs [expr {[dict get $pre f_hz] / 1e9}]]
    set segs {}
    for {set j 1} {$j < 16} {incr j} {
        lappend segs [list $bs [expr {32 * $j - 1}] $bench::mm_boundary_window_ns] [list $bs [expr {32 * $j}] $bench::mm_boundary_window_ns]
    }
    set decks {}
    foreach seed $bench::seeds {
        set dir [spice::rundir [file join $base s$seed]]
        set f [open [file join $dir header.spice] w]
        puts -nonewline $f [spice::seeded_header [spice::slurp [dict get $ctx header]] $seed keep]
        close $f
        set c [dict replace $ctx header [file join $dir header.spice] netlist [file join $base cells_mm.spice]]
        dict set decks $seed [dco::deck $c $dir $segs [list tag bounds fmax_hz [expr {1.3 * $bench::target}]]]
    }
    # Every seed is judged on its own: a seed whose run fails is reported and counted, and the
    # others are still judged.
    catch {spice::run_parallel [dict values $decks] $jobs}
    set worst ""
    set bad 0
    set failed 0
    foreach seed $bench::seeds {
        set deck [dict get $decks $seed]
        set log [spice::slurp [file rootname $deck].log]
        if {[catch {spice::check_log $log $deck; dco::results $log $segs} rows]} {
            spice::say "seed $seed: not judged: [lindex [split $rows \n] 0]"
            incr failed
            continue
        }
        set steps {}
        for {set j 1} {$j < 16} {incr j} {
            set d [expr {([lindex $rows [expr {2 * $j - 1}] 2] - [lindex $rows [expr {2 * $j - 2}] 2]) / 1e6}]
            lappend steps [format %.3f $d]
            if {$worst eq "" || $d < $worst} { set worst $d }
            if {!($d > 0)} { incr bad }
        }
        spice::say [format "seed %d: band %d at fine 256 %.4f GHz; boundary steps (MHz, units 1 to 15): %s" $seed $bs \
                        [expr {[lindex $rows 15 2] / 1e9}] [join $steps { }]]
    }
    if {$worst eq ""} { error "dco: no seed could be judged" }
    spice::say [format "least boundary step over %d judged seeds and 15 boundaries: %+.3f MHz; %d not positive" \
                    [expr {[llength $bench::seeds] - $failed}] $worst $bad]
    if {$bad || $failed} { error "dco: under mismatch, $bad thermometer boundary step(s) not positive and $failed seed(s) not judged" }
}

# tests/dco.test sources this file for its procedures only.
if {[info exists ::dco_no_main]} { return }
spice::main {
    if {[lindex $::argv 0] eq "mismatch"} { bench::mismatch {*}[lrange $::argv 1 end] } else { bench::main }
}

# dco.tcl: the `dco` sign-off bench. The DCO (spice/dco.sp) with its bias and both buffers, at the
# corner and temperature that signoff gives (SIGNOFF_TEMP: the range rows are judged at -40, 25
# and 125 C at every corner), in plain ngspice decks built by scripts/lib/dco.tcl, one after
# another on one core:
#   1. probe: bands 0 and 31 at both fine ends. Prints f_low_ghz and f_high_ghz at once, and
#      sizes every later window from the period model of the bands;
#   2. tuning curves: bands 1 to 30 at both fine ends. Prints overlap_pct;
#   3. at the band whose mid-fine frequency is nearest 4 GHz: the fine curve, the band step, the
#      middle thermometer boundary (codes 255 and 256, long windows), static Kvdd (VDD +-10 mV),
#      the header's drain-source voltage (R4) and the drift check after lock (second review,
#      case 4). Prints fine_step_mhz, fine_range_bands, kvdd_ghz_v, hdr_vds_mv, drift_margin_mhz;
#   4. start-up from a supply ramp with no initial condition (R6), last.
# The range figures are printed as soon as their decks have run, so that a later deck that fails
# (a ring that does not start, a fine curve that steps backwards, a failed simulation) leaves them
# in the log; the bench then stops with a plain message and exits 1, and prints no figure after it.
# The start-up, the fine gain and boundary step, the power and the buffers' edges and duty cycle
# are log lines ("# ...").
#
#   tclsh scripts/dco.tcl            the bench (through signoff: signoff sim signoff/iwagro.toml dco)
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
    # Fine codes of the fine curve (every second thermometer unit and both ends).
    variable fine_codes {0 64 128 192 256 320 384 448 511}
    # Windows: the fine curve and the static decks hold about six periods at 4 GHz; the
    # boundary step (0.6 to 0.9 MHz, 4e-5 of a period at 4 GHz) about 24.
    variable fine_window_ns 1.5
    variable boundary_window_ns 6.0
    variable sweep_window_ns 0.8
    # Start-up: the supply ramp, and the reset that holds KICK high after it (the bias's beta
    # multiplier needs that long to leave its zero-current point at every corner).
    variable ramp_ns 5.0
    variable hold_ns 12.0
    # Mismatch run (R22): threshold offset sigma on every FinFET outside the cells of
    # mismatch_skip, and the fixed seeds.
    variable sigma 0.015
    variable seeds {101 202 303 404 505 606 707 808}
    variable mismatch_skip {dco_bias}
}

# One deck, run alone; returns its segments' results (dco::results). The log's text is left in
# bench::log.
proc bench::run {ctx dir segs opts} {
    variable log
    set d [dco::deck $ctx $dir $segs $opts]
    set log [dict get [spice::run_parallel [list $d] 1] $d]
    return [dco::results $log $segs]
}

# Several decks side by side: runs, a list of {segs opts}; returns each one's segment results
# (dco::results), in order.
proc bench::run_many {ctx dir runs} {
    set ds [lmap r $runs { dco::deck $ctx $dir [lindex $r 0] [lindex $r 1] }]
    set logs [spice::run_parallel $ds [llength $ds]]
    return [lmap d $ds r $runs { dco::results [dict get $logs $d] [lindex $r 0] }]
}

# The frequency of result rows at a (band, fine) code.
proc bench::f_at {rows band fine} {
    foreach r $rows {
        if {[lindex $r 0] == $band && [lindex $r 1] == $fine} { return [lindex $r 2] }
    }
    error "dco: no result at band $band, fine $fine"
}

# ---------------------------------------------------------------- the bench

proc bench::main {} {
    set ctx [spice::context]
    set corner [dict get $ctx corner]
    set vdd [dict get $ctx vdd]
    set temp [dict get $ctx temp]
    set fmax $dco::fine_max
    set fmid $dco::fine_mid
    set dir [spice::rundir [file join [dict get $ctx dir] dco]]
    set t_start [clock seconds]
    spice::say "dco bench at $corner: vdd $vdd V, $temp C, rscale [dict get $ctx rscale], cscale [dict get $ctx cscale], wscale [dict get $ctx wscale]; one deck at a time but the supply and drift decks, four side by side"

    # ---- 1. probe: f_high (band 0, fine max) and f_low (band 31, fine 0), and the period model
    set segs [lmap c [list [list 31 $fmax] [list 31 0] [list 0 0] [list 0 $fmax]] {concat $c $dco::probe_window_ns}]
    set probe [bench::run $ctx $dir $segs {tag probe}]
    set f_low [bench::f_at $probe 31 0]
    set f_high [bench::f_at $probe 0 $fmax]
    spice::say [format "probe: band 0 %.4f to %.4f GHz, band 31 %.4f to %.4f GHz (fine 0 to %d)" \
                    [expr {[bench::f_at $probe 0 0] / 1e9}] [expr {$f_high / 1e9}] [expr {$f_low / 1e9}] \
                    [expr {[bench::f_at $probe 31 $fmax] / 1e9}] $fmax]
    spice::figure f_low_ghz [expr {$f_low / 1e9}] %.4f
    spice::figure f_high_ghz [expr {$f_high / 1e9}] %.4f
    set model [dco::period_model [lmap r $probe {lrange $r 0 2}]]

    # ---- 2. tuning curves: bands 1..30 at both fine ends, zig-zag so each code change is small
    set segs {}
    for {set b 1} {$b < 31} {incr b} {
        set ends [expr {$b % 2 ? [list 0 $fmax] : [list $fmax 0]}]
        foreach fine $ends {
            lappend segs [list $b $fine [dco::window_for [dco::predict_f $model $b $fine] $bench::sweep_window_ns]]
        }
    }
    set sweep [bench::run $ctx $dir $segs [list tag sweep fmax_hz [expr {1.2 * [dco::predict_f $model 1 $fmax]}]]]
    set curves {}
    for {set b 0} {$b < 32} {incr b} {
        set rows [expr {$b == 0 || $b == 31 ? $probe : $sweep}]
        set lo [bench::f_at $rows $b 0]
        set hi [bench::f_at $rows $b $fmax]
        lappend curves [list $b $lo $hi]
        spice::say [format "band %2d: fine 0 %.4f GHz, fine %d %.4f GHz" $b [expr {$lo / 1e9}] $fmax [expr {$hi / 1e9}]]
    }
    set ov [dco::overlap $curves $bench::span_lo $bench::span_hi]
    spice::say "least overlap between bands [join [dict get $ov worst_pair] { and }]; bands that meet 3.0 to 4.5 GHz: [lindex [dict get $ov bands] 0] to [lindex [dict get $ov bands] end]"
    if {![dict get $ov covers]} { spice::say "the bands do not cover 3.0 to 4.5 GHz" }
    spice::figure overlap_pct [dict get $ov overlap_pct] %.2f
    spice::say "range decks: [expr {[clock seconds] - $t_start}] s"

    # ---- 3. at the band nearest 4 GHz at mid fine (the mid-code period is the mean of the ends')
    set mids [lmap c $curves {list [lindex $c 0] [expr {2.0 / (1.0 / [lindex $c 1] + 1.0 / [lindex $c 2])}]}]
    set bs [dco::nearest_band $mids $bench::target]
    set bn [expr {$bs < 31 ? $bs + 1 : $bs - 1}]
    set fw $bench::fine_window_ns
    set fast [expr {1.2 * [lindex $curves $bs 2]}]
    # Mid code first (the prelude runs there), the fine curve down and up, then the middle
    # thermometer boundary in long windows (unit 8 in with the binary part at 31, against unit 8
    # out), then the next band at mid code. The mid-code frequency is the boundary's second window.
    set segs [list [list $bs $fmid $fw]]
    foreach c [lsort -integer -decreasing $bench::fine_codes] { if {$c < $fmid} { lappend segs [list $bs $c $fw] } }
    foreach c [lsort -integer -decreasing $bench::fine_codes] { if {$c > $fmid} { lappend segs [list $bs $c $fw] } }
    lappend segs [list $bs [expr {$fmid - 1}] $bench::boundary_window_ns] [list $bs $fmid $bench::boundary_window_ns] [list $bn $fmid $fw]
    set fine [bench::run $ctx $dir $segs [list tag fine fmax_hz $fast]]
    set fbuf $bench::log
    set f_mid [lindex $fine end-1 2]
    set bound_hz [expr {$f_mid - [lindex $fine end-2 2]}]
    set fpts {}
    foreach c $bench::fine_codes { lappend fpts [list $c [expr {$c == $fmid ? $f_mid : [bench::f_at $fine $bs $c]}]] }
    set fc [dco::fine_curve $fpts]
    set vr [lindex $fine end-1 3]
    set idd [lindex $fine end-1 4]
    set f_next [lindex $fine end 2]
    set band_step [expr {abs($f_mid - $f_next)}]
    foreach p $fpts { spice::say [format "band %d fine %3d: %.4f GHz" $bs [lindex $p 0] [expr {[lindex $p 1] / 1e9}]] }
    spice::say [format "band %d fine %d: %.4f GHz; band step %.1f MHz there; ring rail %.3f V" $bn $fmid [expr {$f_next / 1e9}] [expr {$band_step / 1e6}] $vr]
    spice::say [format "middle thermometer boundary (fine %d to %d, %d periods each): %+.4f MHz" [expr {$fmid - 1}] $fmid \
                    [lindex $fine end-1 6] [expr {$bound_hz / 1e6}]]
    if {![dict get $fc monotonic]} { error "dco: the fine curve at band $bs is not monotonic: $fpts" }
    if {!($bound_hz > 0)} { error "dco: the fine code steps backwards at the middle thermometer boundary ([format %+.4f [expr {$bound_hz / 1e6}]] MHz)" }
    set bf [dco::buffer_figures $fbuf]
    set edge [tcl::mathfunc::max {*}[lmap n {ckvt_tr ckvt_tf ckvc_tr ckvc_tf} {dict get $bf $n}]]

    # Static Kvdd: VDD +-10 mV at mid fine. Drift after lock: the drift that lowers the frequency
    # (supply down, and cooler: the PTAT bias gives a positive tempco) against the top fine code,
    # the drift that raises it against fine 0; the supply stays within 0.665..0.735 V.
    set v_dn [expr {max(0.665, $vdd - $bench::drift_dv)}]
    set v_up [expr {min(0.735, $vdd + $bench::drift_dv)}]
    set t_dn [expr {$temp - $bench::drift_dT}]
    set t_up [expr {$temp + $bench::drift_dT}]
    # the four decks side by side
    lassign [bench::run_many $ctx $dir [list \
        [list [list [list $bs $fmid $fw]] [list tag kvdd_p vdd [expr {$vdd + 0.010}] fmax_hz $fast]] \
        [list [list [list $bs $fmid $fw]] [list tag kvdd_m vdd [expr {$vdd - 0.010}] fmax_hz $fast]] \
        [list [list [list $bs $fmax $fw]] [list tag drift_dn vdd $v_dn temp $t_dn fmax_hz $fast]] \
        [list [list [list $bs 0 $fw]] [list tag drift_up vdd $v_up temp $t_up fmax_hz $fast]]]] rkp rkm rdn rup
    set fkp [lindex $rkp 0 2]
    set fkm [lindex $rkm 0 2]
    set kvdd [expr {($fkp - $fkm) / 0.020}]
    set f_dn [lindex $rdn 0 2]
    set f_up [lindex $rup 0 2]
    set margin [dco::drift_margin $f_mid $band_step $f_dn $f_up]
    spice::say [format "drift: %.3f V, %g C: fine %d gives %.4f GHz; %.3f V, %g C: fine 0 gives %.4f GHz" \
                    $v_dn $t_dn $fmax [expr {$f_dn / 1e9}] $v_up $t_up [expr {$f_up / 1e9}]]
    spice::say [format "band %d is nearest 4 GHz; fine gain %.4f to %.4f MHz a step between sampled codes" \
                    $bs [expr {[dict get $fc kmin_hz] / 1e6}] [expr {[dict get $fc kmax_hz] / 1e6}]]
    spice::say [format "supply power (DCO, bias, both buffers) %.3f mW at band %d, fine %d" [expr {1000.0 * $idd * $vdd}] $bs $fmid]
    spice::say [format "buffers: slowest CKV edge (10-90 %%) %.2f ps, CLKOUT duty cycle %.2f %%" [expr {1e12 * $edge}] [dict get $bf duty_pct]]
    spice::figure fine_step_mhz [expr {[dict get $fc step_hz] / 1e6}] %.4f
    spice::figure fine_range_bands [expr {[dict get $fc range_hz] / $band_step}] %.3f
    spice::figure kvdd_ghz_v [expr {$kvdd / 1e9}] %.3f
    spice::figure hdr_vds_mv [expr {1000.0 * ($vdd - $vr)}] %.1f
    spice::figure drift_margin_mhz [expr {$margin / 1e6}] %.2f

    # ---- 4. start-up from a supply ramp with no initial condition (R6): the ring must run,
    # differentially, after the ramp and the KICK release, at a third of band 0's rate or more
    # (the bias's beta multiplier approaches its operating point slowly after power-up).
    set segs [list [list 0 $fmid $fw]]
    if {[catch {bench::run $ctx $dir $segs [list tag startup ramp_ns $bench::ramp_ns hold_ns $bench::hold_ns kick 1 fmax_hz $f_high]} su]} {
        error "dco: the ring did not start from the supply ramp at $corner, $temp C: [lindex [split $su \n] 0]"
    }
    set su_dpp [expr {min([spice::value $bench::log su_ppp], [spice::value $bench::log su_ppn])}]
    set f_su [lindex $su 0 2]
    set f_b0 [bench::f_at $probe 0 0]
    if {$su_dpp < 0.5 * [lindex $su 0 3] || $f_su < $f_b0 / 3.0} {
        error [format "dco: the ring did not start from the supply ramp at %s, %g C (swing %.3f V, %.3f GHz)" $corner $temp $su_dpp [expr {$f_su / 1e9}]]
    }
    spice::say [format "start-up: running %.3f GHz at band 0, swing %.3f V on each output after the ramp and KICK" [expr {$f_su / 1e9}] $su_dpp]
    spice::say "bench time: [expr {[clock seconds] - $t_start}] s"
}

# ---------------------------------------------------------------- mismatch (R22), run once

# The leaf-cell netlist with a threshold offset on every FinFET, drawn per instance by ngspice
# (delvtrand, a BSIM-CMG instance parameter; agauss sigma bench::sigma), in a copy; the FinFETs of
# the subcircuits named in skip keep none. Returns the number of FinFET lines given an offset.
proc bench::mismatch_netlist {src dst {skip {}}} {
    set out {}
    set n 0
    set sub ""
    foreach line [split [spice::slurp $src] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set sub $name }
        if {[regexp -nocase {^\.ends} $line]} { set sub "" }
        if {[regexp -nocase {^n\S*\s.*\s[np]mos_\w+\s} $line] && $sub ni $skip} {
            append line " delvtrand=\{agauss(0,$bench::sigma,1)\}"
            incr n
        }
        lappend out $line
    }
    if {!$n} { error "dco: no FinFET line in $src outside [list $skip]" }
    set f [open $dst w]
    puts $f [join $out \n]
    close $f
    return $n
}

# The corner's header with its seed replaced.
proc bench::seeded_header {src dst seed} {
    set text [spice::slurp $src]
    if {![regsub -line {^\.option seed=\S+} $text ".option seed=$seed" text]} {
        set text ".option seed=$seed\n$text"
    }
    set f [open $dst w]
    puts -nonewline $f $text
    close $f
}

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
    set ncells [bench::mismatch_netlist [dict get $ctx netlist] [file join $base cells_mm.spice] $bench::mismatch_skip]
    spice::say "mismatch: delvtrand on $ncells FinFET lines (every cell but [join $bench::mismatch_skip {, }]), agauss sigma [expr {1000 * $bench::sigma}] mV, seeds [join $bench::seeds {, }]"
    # The band nearest 4 GHz at mid fine without mismatch, measured as the loop bench does.
    set pre [dco::preset $ctx $bench::target $jobs]
    set bs [dict get $pre band]
    spice::say [format "band %d is nearest 4 GHz at mid fine without mismatch: %.4f GHz" $bs [expr {[dict get $pre f_hz] / 1e9}]]
    set segs {}
    for {set j 1} {$j < 16} {incr j} {
        lappend segs [list $bs [expr {32 * $j - 1}] $bench::boundary_window_ns] [list $bs [expr {32 * $j}] $bench::boundary_window_ns]
    }
    set decks {}
    foreach seed $bench::seeds {
        set dir [spice::rundir [file join $base s$seed]]
        bench::seeded_header [dict get $ctx header] [file join $dir header.spice] $seed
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

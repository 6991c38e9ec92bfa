# supply.tcl: the `supply` sign-off bench (the specification's supply row; design review R4, R25)
# and its short form (`supply_short`, an own row at tt where the header-tracking fault aims, R28).
# The DCO (spice/dco.sp), dco_bias and both buffers (outbuf with CLKOUT into 20 fF, and ckvbuf with
# the TDC's and counter's flop clocks: the DCO's nodes carry both in the product) on one supply,
# wired as the `dco` bench wires them (dco::deck, bench/dco_run.sp), at the corner signoff gives.
# Plain ngspice decks, one at a time on one core (design review R29):
#   1. probe: bands 16, 0 and 31 at mid fine, one period each (they only place the next deck);
#   2. probe_fine0: the two bands about 4 GHz at mid fine and at mid + 64, two periods each: the band
#      nearest 4 GHz at mid fine (dco::nearest_band) and the fine code for 4 GHz from the fine
#      gain there (dco::fine_for); run again one band over (probe_fine1, 2) when the two do not
#      bracket 4 GHz;
#   3. ripple: that code from the operating point, VBP held until 1 ns as the dco bench does, the
#      supply VDD with a 5 mV peak, 100 MHz sinusoid from 1 ns, settled settle_ns from time 0, then whole
#      ripple periods (ten for `supply`, two for `supply_short`); trap, the step at most 1/200 of
#      the DCO's period (1.225 ps at 4 GHz); every time point of CLKOUT, OUTP, OUTN, VBP, VDD and
#      the ring rail written to a rawfile;
#   4. clean: the same deck with a clean supply.
# Figures (each from the rawfiles of decks 3 and 4):
#   tie_pp_ps   CLKOUT's rising edges at mid-swing (VDD/2), edge by edge the rippled run's less
#               the clean run's, the best straight line removed (the runs' mean periods may differ
#               by a hair), peak to peak; the line is fitted together with the ripple's 100 MHz
#               tone, so that it takes the mean periods' difference and none of the ripple's TIE
#               (supply::tie; docs/notes/supply-line-fit.md);
#   tie_line_pp_ps  the same with a line fitted alone, which over few ripple periods also takes
#               a share of the tone (1.0 ps over three periods at tt);
#   tie_ring_ps the same at OUTP, the DCO's own node, at its mid-swing (the mean of its extremes
#               in the clean run);
#   tie_buf_ps  the buffer's share: CLKOUT's delay from OUTP, edge by edge, rippled less clean,
#               line removed, peak to peak;
#   hdr_vds_mv  the header's drain-source voltage (VDD less the ring rail) in the rippled run,
#               the least of its means over each DCO period (R4).
# Log lines: the 100 MHz tone (peak, mV, rippled less clean) of VDD, VBP, the header's gate-source
# (VDD - VBP) and drain-source voltages (VDD - VR) and the ring rail; the peak-to-peak move of the
# header's drain-source voltage over the DCO periods; each run's mean frequency; each deck's cost.
# A run that cannot be judged (no edges, a missing edge, fewer whole ripple periods than asked, a
# failed simulation, "Timestep too small", a run that ended early) stops the bench with a plain
# message and exit 1: never a figure.
#
#   tclsh scripts/supply.tcl          the bench `supply` (ten ripple periods)
#   tclsh scripts/supply.tcl short    the bench `supply_short` (two ripple periods, tt)
#
# Cost (ngspice's own time over the decks, one thread; other sessions' runs kept the load at 4.7 to
# 6.7 on the 8 cores; docs/notes/supply-bench-cost.md): `supply_short` at tt 3.10 CPU-minutes
# (46,961 time points; `signoff sim` of commit e113985, 2026-12-22 21:30 UTC), within its 4;
# `supply` at tt 12.08 (177,467 points, commit d41899c, 21:37 UTC), within its 13, and at ff 13.59
# (177,605 points, d41899c, 21:50 UTC), over it under that load, and at ss 11.88 (177,467 points,
# 2287688, 22:00 UTC; d41899c to 2287688 change comments and notes only); with a 10 ns settle 13.18 at tt
# and 12.77 at ff (185,623 and 185,769 points, commit 0292a8a).

set here [file dirname [file normalize [info script]]]
source [file join $here lib dco.tcl]
source [file join $here lib raw.tcl]
source [file join $here lib supply.tcl]

namespace eval supply {
    variable target 4.0e9
    variable fm 100.0e6
    variable amp 0.005
    # steps a DCO period at least (the specification's jitter rule: 200 a cycle), with 2 % to spare
    # over the probe's predicted frequency
    variable steps_per_period 200
    variable step_margin 1.02
    # VBP held from the operating point until vbp_hold_ns (dco::deck; the dco bench's setting)
    variable vbp_hold_ns 1.0
    # form -> {settle_ns periods}. The settle (runs on the PTAT bias with the 2 pF Ct; with the 10 pF
    # Ct the forms read 5.122 and 4.703 ps at tt): in the long run at tt with 30 ns (2026-12-22), the
    # TIE over ten periods from 5, 10 and 30 ns read 11.126, 11.126 and 11.125 ps, from 2 ns 11.179;
    # over three periods from 5 ns 11.118; at ss (the long run with 30 ns) from 5, 10 and 30 ns
    # 11.812, 11.804 and 11.804 (docs/notes/supply-bench-cost.md). 5 ns for both forms: 10 ns put
    # the long form at 13.18 CPU-minutes at tt, over its 13. The short form reads two ripple
    # periods: three cost 4.93 CPU-minutes at tt (over its 4); two from 5 ns read 11.100 ps at tt
    # and 11.836 at ss against the long form's 11.126 and 11.804, and 67.72 under the fault.
    variable forms {long {5.0 10} short {5.0 2}}
    # probe: deck 1 windows by band (1.5 periods with 5 % to spare at 1.25, 1.9 and 3.3 GHz, the
    # dco bench's probe windows), settling 0.4 ns after a change; deck 2 reads two periods after
    # 0.3 ns (0.8 after a lowered fine code), windows of 2.5 periods with 10 % to spare
    variable probe1 {{16 0.83} {0 0.48} {31 1.26}}
    variable probe_prelude_ns 2.5
    variable probe_settle_ns 0.4
    variable fine_dk 64
    # the ripple run's frequency must come within this share of the target
    variable f_tol 0.02
    variable secs 0.0
    variable points 0
}

# Run one deck alone; returns its log. Logs its cost (spice::cost: simulated time, step, time
# points and ngspice's run time) and adds the run time and points to the bench's.
proc supply::run {deck} {
    variable secs
    variable points
    set log [dict get [spice::run_parallel [list $deck] 1] $deck]
    if {[regexp -all -line {^No\. of Data Rows} $log] > 1} { error "supply: [file tail $deck] ran its transient more than once" }
    lassign [spice::cost $deck $log] el np
    if {$el ne ""} { set secs [expr {$secs + $el}] }
    if {$np ne ""} { incr points $np }
    return $log
}

# The band and fine code nearest the target at the corner. Returns {band B fine F f_hz F0 k_hz K}
# (F0 the band's mid-fine frequency, K the fine gain in Hz a code).
proc supply::probe {ctx dir} {
    variable target
    set m $dco::fine_mid
    set segs {}
    foreach p $supply::probe1 {
        lassign $p b w
        lappend segs [list $b $m $w [expr {[llength $segs] ? $supply::probe_settle_ns : 0.0}] 1]
    }
    set d [dco::deck $ctx $dir $segs [list tag probe read cross buffers 0 prelude_ns $supply::probe_prelude_ns vbp_hold_ns $supply::vbp_hold_ns]]
    set r [dco::results_cross [supply::run $d] $segs]
    spice::say "probe at mid fine (one period each, not settled): [join [lmap x $r {format {band %d %.3f GHz} [lindex $x 0] [expr {[lindex $x 2] / 1e9}]}] {, }]"
    set guess [supply::band_parabola [lmap x $r {list [lindex $x 0] [lindex $x 2]}] $target]
    set b0 [expr {max(0, min(30, int(floor($guess + 0.5))))}]
    set tried {}
    for {set try 0} {$try < 3} {incr try} {
        set b1 [expr {$b0 + 1}]
        set fk [expr {$m + $supply::fine_dk}]
        set w [format %.4f [expr {1.1 * 2.5e9 / (0.9 * $target)}]]
        set segs [list [list $b0 $m $w 0.0 2] [list $b0 $fk $w 0.3 2] [list $b1 $fk $w 0.3 2] [list $b1 $m $w 0.8 2]]
        set d [dco::deck $ctx $dir $segs [list tag probe_fine$try read cross buffers 0 prelude_ns $supply::probe_prelude_ns vbp_hold_ns $supply::vbp_hold_ns fmax_hz [expr {1.3 * $target}]]]
        set r [dco::results_cross [supply::run $d] $segs]
        set f0 [lindex $r 0 2]; set f0k [lindex $r 1 2]; set f1k [lindex $r 2 2]; set f1 [lindex $r 3 2]
        spice::say [format "probe: band %d fine %d %.4f GHz, fine %d %.4f GHz; band %d fine %d %.4f GHz, fine %d %.4f GHz" \
                        $b0 $m [expr {$f0 / 1e9}] $fk [expr {$f0k / 1e9}] $b1 $m [expr {$f1 / 1e9}] $fk [expr {$f1k / 1e9}]]
        set next [supply::next_band $b0 $f0 $f1 $target $tried]
        if {$next eq ""} { break }
        lappend tried $b0
        set b0 $next
    }
    if {$try == 3} { error "supply: the probe found no two adjacent bands about [expr {$target / 1e9}] GHz" }
    set band [dco::nearest_band [list [list $b0 $f0] [list $b1 $f1]] $target]
    if {$band == $b0} {
        set fmid $f0; set kf [expr {($f0k - $f0) / double($supply::fine_dk)}]
    } else {
        set fmid $f1; set kf [expr {($f1k - $f1) / double($supply::fine_dk)}]
    }
    set fine [dco::fine_for $fmid $kf $target]
    return [dict create band $band fine $fine f_hz $fmid k_hz $kf]
}

# The next pair's lower band after a probe of bands B0 and B0+1 at mid fine read F0 and F1, or ""
# when they will do. A higher band runs slower: the two bracket the target when band B0 is at or
# above it and band B0+1 at or below it (or the span's end is reached). A band whose mid code lies
# within the reading's scatter of the target (a code read in a deck's first window runs some
# 0.05 % apart from the same code read after another) can read on one side in one deck and on
# the other in the next: a move back to a pair already tried means the target sits at that band,
# and the pair in hand does (the caller takes the nearer band of the two; at tt, 25 C with the
# flat bias band 9 read 3.9980 GHz in one deck and 4.0002 in the next, and the search went
# 9, 8, 9 and stopped: docs/notes/supply-probe-reversal.md).
proc supply::next_band {b0 f0 f1 target tried} {
    set b1 [expr {$b0 + 1}]
    set next ""
    if {$f0 < $target && $b0 > 0} {
        set next [expr {$b0 - 1}]
    } elseif {$f1 > $target && $b1 < 31} {
        set next $b1
    }
    if {$next ne "" && $next in $tried} { return "" }
    return $next
}

# The band (real) whose mid-fine period is the target's, from three bands' mid-fine frequencies
# (samples {band f}): the period a parabola in the band through them, which takes up the bank's
# bow (dco::predict_f's reason; straight pieces, dco::band_guess, read 10.5 where the crossing
# lies near 11.2 at tt, so the next deck missed and ran again). Rounded by the caller, the band
# just below the crossing is often a band high; the next deck then runs again one band over.
proc supply::band_parabola {samples target_hz} {
    if {[llength $samples] != 3} { error "supply: the band parabola needs three bands" }
    lassign [lsort -integer -index 0 $samples] s0 s1 s2
    lassign $s0 b0 f0; lassign $s1 b1 f1; lassign $s2 b2 f2
    set t0 [expr {1.0 / $f0}]; set t1 [expr {1.0 / $f1}]; set t2 [expr {1.0 / $f2}]
    set tt [expr {1.0 / $target_hz}]
    if {!($t0 < $t1 && $t1 < $t2)} { error "supply: the probe's bands are not monotonic" }
    if {$tt < $t0 || $tt > $t2} { error [format "supply: %.1f GHz lies outside the probe's bands (%.3f to %.3f GHz)" [expr {$target_hz / 1e9}] [expr {$f2 / 1e9}] [expr {$f0 / 1e9}]] }
    # bisection on the Lagrange parabola between the end bands
    set lo $b0; set hi $b2
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {($lo + $hi) / 2.0}]
        set tm [expr {$t0 * ($m - $b1) * ($m - $b2) / double(($b0 - $b1) * ($b0 - $b2)) \
                    + $t1 * ($m - $b0) * ($m - $b2) / double(($b1 - $b0) * ($b1 - $b2)) \
                    + $t2 * ($m - $b0) * ($m - $b1) / double(($b2 - $b0) * ($b2 - $b1))}]
        if {$tm < $tt} { set lo $m } else { set hi $m }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# Columns of a rawfile as lists over [t0, t1] (and one point either side): dict name -> list,
# with "time".
proc supply::columns {r names t0 t1} {
    set n [dict get $r n]
    set i0 [expr {max(0, [raw::row $r $t0])}]
    set i1 [expr {min([dict get $r npts] - 1, [raw::row $r $t1] + 1)}]
    set cnt [expr {$i1 - $i0 + 1}]
    binary scan [dict get $r data] "@[expr {[dict get $r off] + 8 * $n * $i0}]q[expr {$n * $cnt}]" all
    set out [dict create]
    foreach name [concat time $names] {
        set c [raw::col $r $name]
        set l {}
        for {set i $c} {$i < $n * $cnt} {incr i $n} { lappend l [lindex $all $i] }
        dict set out $name $l
    }
    return $out
}

# One supply deck: the code held from the operating point for settle_ns plus the window
# (periods of the ripple) and 0.4 ns for the last output edges. ripple 1 adds the sinusoid.
# Returns {deck raw tstop}.
proc supply::deck {ctx dir band fine settle periods step_ps ripple} {
    variable fm
    variable amp
    set vdd [dict get $ctx vdd]
    set tag [expr {$ripple ? "ripple" : "clean"}]
    set win [expr {1e9 * $periods / $fm + 0.4}]
    set rawpath [file join $dir $tag.raw]
    set opts [list tag $tag read cross buffers 0 prelude_ns $settle vbp_hold_ns $supply::vbp_hold_ns \
                  maxstep_ps [format %.4f $step_ps] raw [list $tag.raw {v(CLKOUT) v(VBP)}]]
    # The ripple starts at the anchor (vbp_hold_ns), when the ring runs: the ring starts from its
    # operating point, an unstable still point, and a ripple from time 0 tipped it out a quarter
    # period apart from the clean run at ff, -40 C, so that the runs' edges could not be paired
    # (docs/notes/dco-bias-mismatch-attempt2.md). Until the anchor both decks are the same.
    if {$ripple} { lappend opts supply "sin($vdd [format %g $amp] [format %g $fm] [format %g [expr {1e-9 * $supply::vbp_hold_ns}]] 0 0)" }
    # one segment: its window's measures (one period) check that the ring runs
    set d [dco::deck $ctx $dir [list [list $band $fine [format %.4f $win] 0.0 1]] $opts]
    return [list $d $rawpath [expr {1e-9 * ($settle + $win + 0.02)}]]
}

proc supply::main {form} {
    variable fm
    variable amp
    variable target
    set ctx [spice::context]
    set corner [dict get $ctx corner]
    set vdd [dict get $ctx vdd]
    if {![dict exists $supply::forms $form]} { error "supply: no form $form (long or short)" }
    lassign [dict get $supply::forms $form] settle periods
    set name [expr {$form eq "long" ? "supply" : "supply_short"}]
    set dir [spice::rundir [file join [dict get $ctx dir] $name]]
    spice::say [format "%s bench at %s: vdd %s V, %s C, rscale %s, cscale %s, wscale %s; %g mV peak at %g MHz on the one supply of DCO, bias and buffers; settle %g ns, then %d ripple periods; one deck at a time" \
                    $name $corner $vdd [dict get $ctx temp] [dict get $ctx rscale] [dict get $ctx cscale] [dict get $ctx wscale] \
                    [expr {1e3 * $amp}] [expr {$fm / 1e6}] $settle $periods]
    set pr [supply::probe $ctx $dir]
    set band [dict get $pr band]
    set fine [dict get $pr fine]
    set fpred [expr {[dict get $pr f_hz] + ($fine - $dco::fine_mid) * [dict get $pr k_hz]}]
    spice::say [format "band %d is nearest %.1f GHz at mid fine (%.4f GHz); fine gain %.3f MHz a code; fine code %d (predicted %.4f GHz)" \
                    $band [expr {$target / 1e9}] [expr {[dict get $pr f_hz] / 1e9}] [expr {[dict get $pr k_hz] / 1e6}] $fine [expr {$fpred / 1e9}]]
    set step_ps [expr {min(1.25, 1e12 / ($supply::steps_per_period * $supply::step_margin * max($fpred, $target)))}]

    set t0 [expr {1e-9 * $settle}]
    set t1 [expr {$t0 + $periods / $fm}]
    set nper [supply::check_window $t0 $t1 $fm $periods]
    set runs [dict create]
    foreach rip {1 0} {
        lassign [supply::deck $ctx $dir $band $fine $settle $periods $step_ps $rip] d rawpath tstop
        set log [supply::run $d]
        set r [raw::open_file $rawpath]
        if {[raw::tend $r] < $tstop - 1e-12} {
            error [format "supply: the %s run ended at %.4f ns, before its final time %.4f ns" [expr {$rip ? "rippled" : "clean"}] [expr {1e9 * [raw::tend $r]}] [expr {1e9 * $tstop}]]
        }
        set np [expr {[dict get $r npts] / (1e9 * [raw::tend $r])}]
        set cols [supply::columns $r {v(clkout) v(outp) v(vbp) v(vdd) v(xdco.vr)} 0.0 [expr {$tstop}]]
        dict set runs $rip $cols
        dict set runs $rip,pts_per_ns $np
        if {!$supply::keep} { file delete $rawpath }
    }
    set clean [dict get $runs 0]
    set rip [dict get $runs 1]
    # Edge levels: CLKOUT at half the nominal supply; OUTP at the middle of its extremes in the
    # clean run's window (the ring swings on its rail).
    set tc [dict get $clean time]
    set lo ""; set hi ""
    foreach t $tc v [dict get $clean v(outp)] {
        if {$t < $t0 || $t > $t1} continue
        if {$lo eq "" || $v < $lo} { set lo $v }
        if {$hi eq "" || $v > $hi} { set hi $v }
    }
    set lev_p [expr {($lo + $hi) / 2.0}]
    set lev_c [expr {$vdd / 2.0}]
    set e [dict create]
    foreach rk {0 1} {
        set cols [dict get $runs $rk]
        dict set e $rk clk [supply::rises [dict get $cols time] [dict get $cols v(clkout)] $lev_c]
        dict set e $rk outp [supply::rises [dict get $cols time] [dict get $cols v(outp)] $lev_p]
    }
    # edges are paired by count from the anchor, the release of VBP's hold and the ripple's start
    # (both runs alike until then)
    set ta [expr {1e-9 * $supply::vbp_hold_ns}]
    set pc [supply::pair [dict get $e 0 clk] [dict get $e 1 clk] $ta $t0 $t1 CLKOUT]
    set pp [supply::pair [dict get $e 0 outp] [dict get $e 1 outp] $ta $t0 $t1 OUTP]
    set tie_c [supply::tie $pc $fm]
    set tie_p [supply::tie $pp $fm]
    set tm [supply::check_edges [dict get $e 0 clk] "CLKOUT (clean run)"]
    set f_clean [expr {1.0 / $tm}]
    # mean frequency of each run over the window, from its first and last CLKOUT edge
    set fr {}
    foreach idx {0 1} {
        set a [lindex $pc 0 $idx]; set b [lindex $pc end $idx]
        lappend fr [expr {([llength $pc] - 1) / ($b - $a)}]
    }
    lassign $fr f_c f_r
    if {abs($f_c / $target - 1.0) > $supply::f_tol} {
        error [format "supply: the clean run's clock is %.4f GHz, more than %.0f %% from %.1f GHz: the probe missed" [expr {$f_c / 1e9}] [expr {100 * $supply::f_tol}] [expr {$target / 1e9}]]
    }
    # the buffer's share: CLKOUT's delay from OUTP, edge by edge
    set dl {}
    foreach rk {0 1} {
        set dd [supply::delays [dict get $e $rk outp] [dict get $e $rk clk] [expr {0.9 * $tm}] "CLKOUT from OUTP"]
        dict set dl $rk $dd
    }
    set bx {}; set by {}
    foreach p $pc {
        lassign $p c r
        set dc [lsearch -inline -real -index 0 [dict get $dl 0] $c]
        set dr [lsearch -inline -real -index 0 [dict get $dl 1] $r]
        if {$dc eq "" || $dr eq ""} { error "supply: no OUTP edge before the CLKOUT edge at [format %.4f [expr {1e9 * $c}]] ns" }
        lappend bx $c
        lappend by [expr {[lindex $dr 1] - [lindex $dc 1]}]
    }
    set tie_b [supply::tie [lmap x $bx y $by {list $x [expr {$x + $y}]}] $fm]
    set buf_pp [dict get $tie_b pp_s]
    set dmean [expr {[tcl::mathop::+ {*}[lmap x [dict get $dl 0] {lindex $x 1}]] / [llength [dict get $dl 0]]}]

    # the 100 MHz tone of each node, rippled less clean (mV peak)
    set tones [dict create]
    foreach rk {0 1} {
        set cols [dict get $runs $rk]
        set t [dict get $cols time]
        set vd [dict get $cols v(vdd)]
        set vb [dict get $cols v(vbp)]
        set vr [dict get $cols v(xdco.vr)]
        dict set tones $rk vdd [supply::tone $t $vd $fm $t0 $t1]
        dict set tones $rk vbp [supply::tone $t $vb $fm $t0 $t1]
        dict set tones $rk vr [supply::tone $t $vr $fm $t0 $t1]
        dict set tones $rk vsg [supply::tone $t [lmap a $vd b $vb {expr {$a - $b}}] $fm $t0 $t1]
        dict set tones $rk vsd [supply::tone $t [lmap a $vd b $vr {expr {$a - $b}}] $fm $t0 $t1]
    }
    set amps [dict create]
    foreach k {vdd vbp vr vsg vsd} {
        dict set amps $k [expr {1e3 * [supply::amp [supply::csub [dict get $tones 1 $k] [dict get $tones 0 $k]]]}]
    }
    # the header's drain-source voltage over each DCO period of the rippled run (window's OUTP edges)
    set cols [dict get $runs 1]
    set vsd [lmap a [dict get $cols v(vdd)] b [dict get $cols v(xdco.vr)] {expr {$a - $b}}]
    set pe [supply::within [dict get $e 1 outp] $t0 $t1]
    set means [supply::period_means [dict get $cols time] $vsd $pe]
    set vds_min [expr {1e3 * [tcl::mathfunc::min {*}$means]}]
    set vds_pp [expr {1e3 * [supply::pp $means]}]

    spice::say [format "runs: clean %.4f GHz, rippled %.4f GHz over the window (%.1f ppm apart); %d CLKOUT edges over %d ripple periods from %.1f ns; %.0f and %.0f time points a ns (clean, rippled), %.0f a DCO period at least asked" \
                    [expr {$f_c / 1e9}] [expr {$f_r / 1e9}] [expr {1e6 * ($f_r / $f_c - 1.0)}] [dict get $tie_c n] $nper [expr {1e9 * $t0}] \
                    [dict get $runs 0,pts_per_ns] [dict get $runs 1,pts_per_ns] [expr {double($supply::steps_per_period)}]]
    spice::say [format "edges: CLKOUT rising at %.3f V; OUTP rising at %.4f V (the middle of %.4f to %.4f V in the clean run); CLKOUT %.1f ps after OUTP (clean, mean)" \
                    $lev_c $lev_p $lo $hi [expr {1e12 * $dmean}]]
    spice::say [format "added TIE (peak to peak, the line of a joint fit of a line and the 100 MHz tone removed): CLKOUT %.3f ps; the ring (OUTP) %.3f ps; the buffer (CLKOUT's delay from OUTP) %.3f ps" \
                    [expr {1e12 * [dict get $tie_c pp_s]}] [expr {1e12 * [dict get $tie_p pp_s]}] [expr {1e12 * $buf_pp}]]
    spice::say [format "the same with the line fitted alone removed: CLKOUT %.3f ps; OUTP %.3f ps; the buffer %.3f ps; the fitted 100 MHz tone alone, peak to peak: CLKOUT %.3f ps, OUTP %.3f ps, the buffer %.3f ps" \
                    [expr {1e12 * [dict get $tie_c pp_line_s]}] [expr {1e12 * [dict get $tie_p pp_line_s]}] [expr {1e12 * [dict get $tie_b pp_line_s]}] \
                    [expr {1e12 * [dict get $tie_c tone_pp_s]}] [expr {1e12 * [dict get $tie_p tone_pp_s]}] [expr {1e12 * [dict get $tie_b tone_pp_s]}]]
    spice::say [format "100 MHz tone, rippled less clean, mV peak: VDD %.3f; VBP %.3f (follows %.2f of the %.1f mV); header gate-source %.3f; header drain-source %.3f; ring rail %.3f" \
                    [dict get $amps vdd] [dict get $amps vbp] [dict get $amps vbp] [expr {1e3 * $amp}] [dict get $amps vsg] [dict get $amps vsd] [dict get $amps vr]]
    spice::say [format "header drain-source voltage over the DCO periods of the rippled run: least %.2f mV, peak to peak %.3f mV" $vds_min $vds_pp]
    spice::say [format "cost: %d time points in all; ngspice's own time over the decks, one at a time: %.1f s (%.2f CPU-minutes: one thread a run, which holds its core)" \
                    $supply::points $supply::secs [expr {$supply::secs / 60.0}]]
    spice::figure tie_pp_ps [expr {1e12 * [dict get $tie_c pp_s]}] %.3f
    spice::figure tie_line_pp_ps [expr {1e12 * [dict get $tie_c pp_line_s]}] %.3f
    spice::figure tie_ring_ps [expr {1e12 * [dict get $tie_p pp_s]}] %.3f
    spice::figure tie_buf_ps [expr {1e12 * $buf_pp}] %.3f
    spice::figure hdr_vds_mv $vds_min %.2f
    spice::figure vbp_follow_mv [dict get $amps vbp] %.3f
    spice::figure f_ghz [expr {$f_c / 1e9}] %.4f
}

# IWAGRO_SUPPLY_KEEP=1 keeps the rawfiles (a designing run, to read the waveforms).
set supply::keep [expr {[info exists ::env(IWAGRO_SUPPLY_KEEP)] && $::env(IWAGRO_SUPPLY_KEEP)}]
# tests/supply.test sources this file for its procedures only.
if {[info exists ::supply_no_main]} { return }
spice::main {
    set form [expr {[lindex $::argv 0] eq "short" ? "short" : "long"}]
    if {[llength $::argv] && [lindex $::argv 0] ni {short long}} { error "supply: unknown argument [lindex $::argv 0] (short, or none)" }
    supply::main $form
}

# dco.tcl: decks and arithmetic for the DCO (ring, bias, buffers), shared by the dco bench and the
# loop bench (dco::preset).
#
# A deck runs the DCO with its bias and both buffers through a list of segments, each a
# (band, fine) code held for settle_ns and then a measuring window of window_ns. In each window the
# frequency is read from the differential rising zero crossings of OUTP - OUTN: the first, the
# second and the last in the window; their count follows from the first period, and the
# frequency is that count over the time from the first to the last (dco::cycles). The window is set in time,
# not in cycles, so one deck serves any corner and temperature; the window is sized for at least
# min_cycles of the predicted period. The code lines are PWL sources that switch between segments
# with 20 ps edges.
#
# The arithmetic (crossing count, period model, tuning curves, overlap, fine step, drift margin,
# preset) works on plain lists so that tests/dco.test can check it on hand-made data.

package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]

namespace eval dco {
    # Loads that the buffers drive in every DCO deck: the PHY's clock-tree input (architecture,
    # Blocks), the TDC input stage's two flop clocks and the counter and reftime flop clocks.
    variable load_clkout 20f
    variable load_ckvt 5f
    variable load_ckvc 8f
    # Segment timing: settle after a code change, and the measuring window. A deck first holds its
    # first code for prelude_ns: from the operating point (a still ring) the running ring moves
    # its rail and, through the header's gate capacitance, VBP, which settles with the bias's slow
    # pole (about 2 ns at ss, -40 C; docs/notes/dco-bias-slow-settling.md).
    variable settle_ns 0.3
    variable prelude_ns 6.0
    variable window_ns 1.5
    # A window holds at least this many periods of the predicted frequency, so that the first
    # period and the last crossing are both inside it.
    variable min_cycles 3.5
    # Where nothing is predicted yet (the probe deck), windows hold 3.5 periods at 1.3 GHz,
    # below the slowest band at any corner and temperature (1.40 GHz, ss at -40 C).
    variable probe_window_ns 2.7
    # Steps: at least 55 a cycle at the fastest frequency of the deck, and never above 2.5 ps.
    variable maxstep_ps 2.5
    variable steps_per_cycle 55
    # The fine code (design review R22): nine bits, binary at the DCO's port, mid code 256.
    variable fine_bits 9
    variable fine_max 511
    variable fine_mid 256
}

# ---------------------------------------------------------------- arithmetic

# Bits of a code, most significant first.
proc dco::bits {code nbits} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $nbits)} {
        error "dco: code $code does not fit $nbits bits"
    }
    set b {}
    for {set k [expr {$nbits - 1}]} {$k >= 0} {incr k -1} { lappend b [expr {($code >> $k) & 1}] }
    return $b
}

# PWL text for one control bit over a list of segment values (0/1); starts: each segment's start
# time in ns (the first is 0); 20 ps edges at the boundaries.
proc dco::pwl_bit {values starts level} {
    if {[llength $values] != [llength $starts]} { error "dco: [llength $values] values for [llength $starts] segments" }
    set pts [list 0 [expr {[lindex $values 0] * $level}]]
    set prev [lindex $values 0]
    foreach v [lrange $values 1 end] t [lrange $starts 1 end] {
        if {$v != $prev} {
            lappend pts [format %.4fn $t] [expr {$prev * $level}] [format %.4fn [expr {$t + 0.02}]] [expr {$v * $level}]
        }
        set prev $v
    }
    return "pwl([join $pts { }])"
}

# Frequency from the crossings of one window: t1 the first period (second rising crossing less
# the first), span the time from the first crossing to the last. The count of periods in the span
# is span over t1, rounded; a window must hold two periods or more. Both come from the deck as
# differences (param measures), which ngspice prints to six digits of the difference itself, not of
# the absolute time (1 ps at 100 ns, a step of 0.8 MHz in a 6 ns window at 4 GHz).
# Returns {ncyc N f_hz F}.
proc dco::cycles {t1 span} {
    if {!($t1 > 0)} { error "dco: the first period $t1 is not positive" }
    set ratio [expr {$span / $t1}]
    set n [expr {int(round($ratio))}]
    if {$n < 2} { error "dco: the window holds $n period(s) only" }
    # A running ring gives a whole number of first periods to within a few per cent.
    if {abs($ratio - $n) > 0.25} { error "dco: the window's periods are not alike ([format %.2f $ratio] first periods from the first crossing to the last)" }
    return [dict create ncyc $n f_hz [expr {$n / $span}]]
}

# Period model of the bands: the ring's period grows with the band capacitance, so with the
# frequencies at both fine ends of two or more bands, pts = {band fine f_hz} (for example (0, 0),
# (0, max), (31, 0), (31, max), in any order), the period of any band at either fine end is a
# straight line in the band between the two nearest sampled bands (beyond the end bands, along the
# last piece); with three or four bands, the polynomial through them (a parabola, a cubic), which
# takes up the bow of the period in the band: the switches' own capacitance in the binary bank,
# and near band 0 the ring's own drive, which weighs more there. Returns a dict fine -> {band0 T0
# band1 T1 ...}, bands rising.
proc dco::period_model {pts} {
    set m [dict create]
    foreach fine [list 0 $dco::fine_max] {
        set at [lsearch -all -inline -exact -index 1 $pts $fine]
        if {[llength $at] < 2} { error "dco: the period model needs two bands at fine $fine" }
        set at [lsort -integer -index 0 $at]
        set flat {}
        set prev ""
        foreach p $at {
            lassign $p b - f
            if {$b eq $prev || !($f > 0)} { error "dco: the period model needs two bands with frequencies" }
            lappend flat $b [expr {1.0 / $f}]
            set prev $b
        }
        dict set m $fine $flat
    }
    return $m
}

# Predicted frequency of a band at a fine code, from dco::period_model: the period is piecewise
# linear in the band (the polynomial through three or four bands), and between the fine ends linear in the code
# (the fine loads add capacitance).
proc dco::predict_f {model band fine} {
    set t {}
    foreach end [list 0 $dco::fine_max] {
        set pts [dict get $model $end]
        set n [expr {[llength $pts] / 2}]
        if {$n == 3 || $n == 4} {
            # three or four bands: the polynomial through them (Lagrange's form); straight pieces
            # read up to 3 % slow at tt, 25 C between bands 0 and 16 with three bands, and the
            # parabola read 4.6 % slow at band 9 at ss, -40 C on the first attempt's ring (40 fF fixed load)
            set p 0.0
            for {set i 0} {$i < $n} {incr i} {
                set bi [lindex $pts [expr {2 * $i}]]
                set w [lindex $pts [expr {2 * $i + 1}]]
                for {set j 0} {$j < $n} {incr j} {
                    if {$j == $i} { continue }
                    set bj [lindex $pts [expr {2 * $j}]]
                    set w [expr {$w * ($band - $bj) / double($bi - $bj)}]
                }
                set p [expr {$p + $w}]
            }
            lappend t $p
            continue
        }
        # the piece: the first pair of sampled bands whose upper band is at or above the band, else the last
        set k 1
        while {$k < $n - 1 && [lindex $pts [expr {2 * $k}]] < $band} { incr k }
        lassign [lrange $pts [expr {2 * ($k - 1)}] [expr {2 * $k + 1}]] b0 t0 b1 t1
        lappend t [expr {$t0 + ($t1 - $t0) * ($band - $b0) / double($b1 - $b0)}]
    }
    lassign $t tl th
    return [expr {1.0 / ($tl + ($th - $tl) * $fine / double($dco::fine_max))}]
}

# Measuring window (ns) for a predicted frequency: at least min_cycles periods, and no shorter
# than floor_ns.
proc dco::window_for {f_hz {floor_ns ""}} {
    if {$floor_ns eq ""} { set floor_ns $dco::window_ns }
    if {!($f_hz > 0)} { error "dco: no window for a frequency of $f_hz" }
    return [expr {max($floor_ns, 1e9 * $dco::min_cycles / $f_hz)}]
}

# Least overlap of adjacent bands, as a share (%) of the narrower band, over the bands that
# cover [lo_hz, hi_hz]. curves: list of {band f_fine_low f_fine_high} (any order). A band covers
# part of the interval when its range [f_low, f_high] meets it. Bands must be monotonic: higher
# band, lower frequency. Returns a dict {overlap_pct P worst_pair {b b+1} bands {..}}.
proc dco::overlap {curves lo_hz hi_hz} {
    if {[llength $curves] < 2} { error "dco: overlap needs at least two bands" }
    set cs [lsort -integer -index 0 $curves]
    foreach c $cs {
        lassign $c b fl fh
        if {!($fh > $fl)} { error "dco: band $b has fine high $fh not above fine low $fl" }
    }
    set used {}
    foreach c $cs {
        lassign $c b fl fh
        if {$fh >= $lo_hz && $fl <= $hi_hz} { lappend used $c }
    }
    if {[llength $used] < 2} { error "dco: fewer than two bands meet [expr {$lo_hz/1e9}] to [expr {$hi_hz/1e9}] GHz" }
    set worst ""
    set pair {}
    for {set i 0} {$i < [llength $used] - 1} {incr i} {
        lassign [lindex $used $i] b1 l1 h1
        lassign [lindex $used [expr {$i + 1}]] b2 l2 h2
        if {$b2 != $b1 + 1} { error "dco: bands $b1 and $b2 are not adjacent (a band is missing)" }
        if {!($h2 < $h1)} { error "dco: band $b2 is not below band $b1 (not monotonic)" }
        set ov [expr {$h2 - $l1}]
        set narrow [expr {min($h1 - $l1, $h2 - $l2)}]
        set p [expr {100.0 * $ov / $narrow}]
        if {$worst eq "" || $p < $worst} { set worst $p; set pair [list $b1 $b2] }
    }
    # The union must cover the whole interval too.
    set fmax [lindex [lindex $used 0] 2]
    set fmin [lindex [lindex $used end] 1]
    return [dict create overlap_pct $worst worst_pair $pair covers [expr {$fmin <= $lo_hz && $fmax >= $hi_hz}] \
                bands [lmap c $used {lindex $c 0}]]
}

# The band whose mid-fine frequency is nearest target_hz. mids: list of {band f_mid}.
proc dco::nearest_band {mids target_hz} {
    if {![llength $mids]} { error "dco: no band to choose from" }
    set best ""
    foreach m $mids {
        lassign $m b f
        set d [expr {abs($f - $target_hz)}]
        if {$best eq "" || $d < $bestd} { set best $b; set bestd $d }
    }
    return $best
}

# Fine curve: pts = list of {fine f_hz}. Returns dict: step_hz (mean, range/codes), range_hz,
# monotonic (1/0), kmin_hz and kmax_hz (least and largest slope between sampled codes).
proc dco::fine_curve {pts} {
    if {[llength $pts] < 2} { error "dco: fine curve needs two codes or more" }
    set pts [lsort -integer -index 0 $pts]
    set mono 1
    set kmin ""
    set kmax ""
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] c0 f0
        lassign [lindex $pts $i] c1 f1
        if {$c1 == $c0} { error "dco: fine code $c1 given twice" }
        set k [expr {($f1 - $f0) / double($c1 - $c0)}]
        if {$k <= 0} { set mono 0 }
        if {$kmin eq "" || $k < $kmin} { set kmin $k }
        if {$kmax eq "" || $k > $kmax} { set kmax $k }
    }
    lassign [lindex $pts 0] ca fa
    lassign [lindex $pts end] cb fb
    return [dict create range_hz [expr {$fb - $fa}] step_hz [expr {($fb - $fa) / double($cb - $ca)}] \
                monotonic $mono kmin_hz $kmin kmax_hz $kmax]
}

# Drift margin after lock (issue 4, case 4). At the band whose mid-fine frequency f_mid is
# nearest the target, band search leaves the target anywhere within half a band step of f_mid.
# The loop must still reach it when the supply and temperature drift: f_hi_drift is the fine-high
# frequency after the drift that lowers the frequency, f_lo_drift the fine-low frequency after the
# drift that raises it. Returns the least room, in Hz, on either side (negative: lock is lost).
proc dco::drift_margin {f_mid band_step_hz f_hi_drift f_lo_drift} {
    if {$band_step_hz <= 0} { error "dco: band step $band_step_hz is not positive" }
    set up [expr {$f_hi_drift - ($f_mid + $band_step_hz / 2.0)}]
    set dn [expr {($f_mid - $band_step_hz / 2.0) - $f_lo_drift}]
    return [expr {min($up, $dn)}]
}

# ---------------------------------------------------------------- the lean range sweep

# Frequency from a window that may hold a single period: with two periods or more (span over the
# first period rounds to 2 or more) as dco::cycles, else the first period alone. A short window
# costs fewer time steps; a single period read from full-precision crossing differences is good to
# about 0.01 ps (4e-5 of a period at 4 GHz). Returns {ncyc N f_hz F}.
proc dco::cycles_short {t1 span} {
    if {!($t1 > 0)} { error "dco: the first period $t1 is not positive" }
    if {$span < $t1 * 1.75} {
        if {abs($span - $t1) > 0.25 * $t1} { error "dco: the window's periods are not alike ([format %.2f [expr {$span / $t1}]] first periods from the first crossing to the last)" }
        return [dict create ncyc 1 f_hz [expr {1.0 / $t1}]]
    }
    return [dco::cycles $t1 $span]
}

# dco::results for windows sized by dco::window_short: list of {band fine f_hz vr_v idd_a vdd_v ncyc}.
proc dco::results_short {log segs} {
    set out {}
    set i 0
    foreach sg $segs {
        if {[catch {dco::cycles_short [spice::value $log t1_$i] [spice::value $log span_$i]} c]} {
            error "dco: segment $i (band [lindex $sg 0], fine [lindex $sg 1]): $c"
        }
        lappend out [list [lindex $sg 0] [lindex $sg 1] [dict get $c f_hz] \
                         [spice::value $log vr_$i] [expr {-[spice::value $log idd_$i]}] [spice::value $log vdd_$i] [dict get $c ncyc]]
        incr i
    }
    return $out
}

# Frequencies of a deck written with read cross: each window's mean period over its n periods
# (from its first zero crossing to its (2n + 1)th): list of {band fine f_hz vr_v idd_a vdd_v n}.
proc dco::results_cross {log segs} {
    set out {}
    set i 0
    foreach sg $segs {
        set tp [spice::value $log tp_$i]
        if {!($tp > 0)} { error "dco: segment $i (band [lindex $sg 0], fine [lindex $sg 1]): the period $tp is not positive" }
        lappend out [list [lindex $sg 0] [lindex $sg 1] [expr {1.0 / $tp}] \
                         [spice::value $log vr_$i] [expr {-[spice::value $log idd_$i]}] [spice::value $log vdd_$i] \
                         [expr {[llength $sg] > 4 ? [lindex $sg 4] : 1}]]
        incr i
    }
    return $out
}

# Frequencies of a probe deck's segments from each window's first whole period alone (the ring
# not yet settled: the probe only places windows): list of {band fine f_hz}.
proc dco::results_first {log segs} {
    set out {}
    set i 0
    foreach sg $segs {
        set t1 [spice::value $log t1_$i]
        if {!($t1 > 0)} { error "dco: segment $i (band [lindex $sg 0], fine [lindex $sg 1]): the first period $t1 is not positive" }
        lappend out [list [lindex $sg 0] [lindex $sg 1] [expr {1.0 / $t1}]]
        incr i
    }
    return $out
}

# Bands to measure for the overlap row: every band whose predicted range (fine 0 to fine max)
# meets [lo_hz / (1 + margin), hi_hz * (1 + margin_hi)] (margin_hi: margin unless given), and one
# more on each side (within 0..31),
# so that the measured ends show where the bands that meet [lo_hz, hi_hz] begin and end. Returns
# {first last}, first < last (a higher band runs slower).
proc dco::cover_span {model lo_hz hi_hz margin {margin_hi ""}} {
    if {$margin_hi eq ""} { set margin_hi $margin }
    set lo [expr {$lo_hz / (1.0 + $margin)}]
    set hi [expr {$hi_hz * (1.0 + $margin_hi)}]
    set in {}
    for {set b 0} {$b < 32} {incr b} {
        set fl [dco::predict_f $model $b 0]
        set fh [dco::predict_f $model $b $dco::fine_max]
        if {$fh >= $lo && $fl <= $hi} { lappend in $b }
    }
    if {![llength $in]} { error "dco: no band is predicted to meet [expr {$lo_hz / 1e9}] to [expr {$hi_hz / 1e9}] GHz" }
    return [list [expr {max(0, [lindex $in 0] - 1)}] [expr {min(31, [lindex $in end] + 1)}]]
}

# Bands whose predicted mid-code frequency lies within target_hz x (1 +- margin), and one more on
# each side (within first..last): the candidates for the band nearest the target. Returns {first last}.
proc dco::mid_span {model target_hz margin first last} {
    set in {}
    for {set b $first} {$b <= $last} {incr b} {
        set f [dco::predict_f $model $b $dco::fine_mid]
        if {abs($f - $target_hz) <= $margin * $target_hz} { lappend in $b }
    }
    if {![llength $in]} {
        # none within the margin: the one predicted nearest, with its neighbours
        set in [list [dco::nearest_band [lmap b [dco::seq $first $last] {list $b [dco::predict_f $model $b $dco::fine_mid]}] $target_hz]]
    }
    return [list [expr {max($first, [lindex $in 0] - 1)}] [expr {min($last, [lindex $in end] + 1)}]]
}

proc dco::seq {a b} {
    set l {}
    for {set i $a} {$i <= $b} {incr i} { lappend l $i }
    return $l
}

# The range deck's segments, in order, each {band fine window_ns settle_ns n}:
#   1. the mid code at bands mlast down to mfirst (mids: {mfirst mlast}), the first held through the
#      deck's prelude, each later one mid_ns more than step_ns to settle;
#   2. both fine ends of the bands first up to last (span: {first last} from dco::cover_span), in
#      a zig-zag: the fine code changes within a band, and from band to band the code steps one
#      band at the same fine end, the frequency falling (as the bench as it stood swept: every band
#      step the same way, so that the bias's lag behind the steps, some 0.04 % at ss, -40 C, is
#      alike at both fine ends and cancels in the overlap, a ratio of frequency differences;
#      docs/notes/dco-bench-cost.md);
#   3. (31, 0) (f_low), anchor_ns after the change to it, unless the zig-zag measured it.
# Settling: a change that lowers the fine code down_ns at least (its first periods read up to
# 0.4 % fast at ss, -40 C after 0.3 ns); a change whose predicted
# frequency moves by more than jump_big (a ratio, 1.3 unless given) jump_ns, by more than jump
# (for example 1.12) 0.6 jump_ns (the bias's output pole recovers from the rail's kick with a time
# constant of about 0.9 ns at ff, 125 C and 1.4 ns at ss, -40 C); a band step or a raised fine code
# step_ns. Windows: wshort predicted periods, and wlong for (31, 0) and (0, max); each is read
# (dco::deck's read cross) over the n whole periods that it surely holds, n + 0.5 periods with 5 %
# to spare.
proc dco::range_plan {model span mids jump jump_ns step_ns wshort wlong {jump_big 1.3} {mid_ns 0.8} {anchor_ns 5.0} {down_ns 1.2}} {
    lassign $span first last
    lassign $mids mfirst mlast
    set fmax $dco::fine_max
    set codes {}
    for {set b $mlast} {$b >= $mfirst} {incr b -1} { lappend codes [list $b $dco::fine_mid mid] }
    set ends [list $fmax 0]
    for {set b $first} {$b <= $last} {incr b} {
        foreach fine $ends { lappend codes [list $b $fine pass] }
        set ends [lreverse $ends]
    }
    if {$last < 31} { lappend codes [list 31 0 anchor] }
    set segs {}
    set fprev ""
    set fineprev ""
    foreach c $codes {
        lassign $c b fine kind
        set f [dco::predict_f $model $b $fine]
        set wp [expr {($b == 31 && $fine == 0) || ($b == 0 && $fine == $fmax) ? $wlong : $wshort}]
        set w [expr {1e9 * $wp / $f}]
        # whole periods that the window surely holds (n + 0.5 of them, with 5 % to spare)
        set n [expr {max(1, int($wp / 1.05 - 0.5))}]
        set r [expr {$fprev eq "" ? 1.0 : max($f / $fprev, $fprev / $f)}]
        if {$fprev eq ""} {
            set s 0.0
        } elseif {$kind eq "anchor"} {
            set s $anchor_ns
        } elseif {$r > $jump_big} {
            set s $jump_ns
        } elseif {$r > $jump} {
            set s [expr {0.6 * $jump_ns}]
        } elseif {$kind eq "mid"} {
            set s [expr {$step_ns + $mid_ns}]
        } else {
            set s $step_ns
        }
        if {$fineprev ne "" && $fine < $fineprev} { set s [expr {max($s, $down_ns)}] }
        lappend segs [list $b $fine [format %.4f $w] [format %.4f $s] $n]
        set fprev $f
        set fineprev $fine
    }
    return $segs
}

# The range deck's segments in two passes, each {band fine window_ns settle_ns n}:
#   0. with mid (a band) given: its mid fine code, held through the deck's prelude, so that it is
#      read settled (the passes' readings lag behind their steps: below);
#   1. fine 0 at the bands first up to last - 1 (the frequency falling band by band), the first
#      held through the deck's prelude unless a mid code is;
#   2. fine max at the bands first + 1 up to last, the frequency again falling band by band;
#   3. (31, 0), f_low, unless band 31 is in the span: anchor_ns after the change to it when that
#      moves the frequency by more than jump (a ratio), else down_ns (the fine code falls: read
#      over one period 0.3 ns after it, f_low came out 0.0025 GHz high at ff, -40 C).
# span {first last} is dco::cover_span's: the bands predicted to meet the interval and one more
# each side. The band beyond each end only proves that no band outside the span meets it, so it
# needs one code: fine 0 of band first (it must lie above the interval) and fine max of band last
# (below it); band 0 and band 31, when an end of the span, are read at both. The fine code never
# falls (a lowered fine code read 0.07 to 0.4 % fast 0.3 ns after it at ss, -40 C), and every
# band step goes the same way, to the next slower band, as in the zig-zag that the bench read
# before (docs/notes/dco-bench-cost.md). The bias lags behind a walk this fast: the passes' codes
# read up to 0.27 % fast at ss, 125 C against the zig-zag's, most in the first pass, so that the
# least overlap reads up to 0.7 point low (docs/notes/dco-bench-cost.md). f_low comes last. Settling:
# step1_ns after a band step that changes one band bit (its first whole period read the new band's
# to 5e-5 at ss, -40 C), step_ns after any other band step; 0.6 jump_ns after a change of more
# than jump in frequency, jump_ns above jump_big. Windows: wp predicted periods (wlong at
# (31, 0)), read over the n whole periods that they surely hold (n + 0.5 periods with 5 % to
# spare).
proc dco::pass_plan {model span jump jump_ns step_ns step1_ns wp wlong {jump_big 1.3} {anchor_ns 5.0} {mid ""} {down_ns 0.8}} {
    lassign $span first last
    set fmax $dco::fine_max
    set codes {}
    if {$mid ne ""} { lappend codes [list $mid $dco::fine_mid mid] }
    for {set b $first} {$b <= ($last < 31 ? $last - 1 : 31)} {incr b} { lappend codes [list $b 0] }
    for {set b [expr {$first > 0 ? $first + 1 : 0}]} {$b <= $last} {incr b} { lappend codes [list $b $fmax] }
    if {$last < 31} { lappend codes [list 31 0 anchor] }
    set segs {}
    set prev ""
    foreach c $codes {
        lassign $c b fine
        set f [dco::predict_f $model $b $fine]
        set w [expr {$b == 31 && $fine == 0 ? $wlong : $wp}]
        set n [expr {max(1, int($w / 1.05 - 0.5))}]
        if {$prev eq ""} {
            set s 0.0
        } else {
            lassign $prev pb pfine pf
            set r [expr {max($f / $pf, $pf / $f)}]
            if {[lindex $c 2] eq "anchor" && $r > $jump} {
                set s $anchor_ns
            } elseif {$r > $jump_big} {
                set s $jump_ns
            } elseif {$r > $jump} {
                set s [expr {0.6 * $jump_ns}]
            } elseif {$fine < $pfine} {
                set s $down_ns
            } elseif {$fine == $pfine && $b != 31 && [dco::bits_changed $pb $b 5] == 1} {
                set s $step1_ns
            } else {
                set s $step_ns
            }
        }
        lappend segs [list $b $fine [format %.4f [expr {1e9 * $w / $f}]] [format %.4f $s] $n]
        set prev [list $b $fine $f]
    }
    return $segs
}

# How many of the nbits lowest bits differ between codes a and b.
proc dco::bits_changed {a b nbits} {
    set n 0
    foreach x [dco::bits $a $nbits] y [dco::bits $b $nbits] { if {$x != $y} { incr n } }
    return $n
}

# The frequency at fine code c of a band from its two fine ends, the period taken linear in the
# code between them (the fine loads add capacitance a code: at tt, 25 C the nine codes of band 11
# lay within 0.03 % of that line, docs/notes/dco-bench-cost.md).
proc dco::fine_interp {f0 fmax_f c} {
    if {!($f0 > 0 && $fmax_f > 0)} { error "dco: fine_interp needs two positive frequencies" }
    set t0 [expr {1.0 / $f0}]
    set t1 [expr {1.0 / $fmax_f}]
    return [expr {1.0 / ($t0 + double($c) / $dco::fine_max * ($t1 - $t0))}]
}

# Fine code for a target in a band: linear from the mid code with gain k (Hz per LSB), clamped to
# the code's range.
proc dco::fine_for {f_mid k_hz target_hz {mid ""}} {
    if {$mid eq ""} { set mid $dco::fine_mid }
    if {$k_hz <= 0} { error "dco: fine gain $k_hz is not positive" }
    set f [expr {int(round($mid + ($target_hz - $f_mid) / $k_hz))}]
    return [expr {max(0, min($dco::fine_max, $f))}]
}

# Band (real) where the mid-fine frequency meets target, from samples {band f_mid}: the period
# grows linearly with the band capacitance, so interpolate 1/f linearly in band.
proc dco::band_guess {samples target_hz} {
    set s [lsort -integer -index 0 $samples]
    if {[llength $s] < 2} { error "dco: band guess needs two samples" }
    set tt [expr {1.0 / $target_hz}]
    for {set i 1} {$i < [llength $s]} {incr i} {
        lassign [lindex $s [expr {$i - 1}]] b0 f0
        lassign [lindex $s $i] b1 f1
        set t0 [expr {1.0 / $f0}]
        set t1 [expr {1.0 / $f1}]
        if {($tt - $t0) * ($tt - $t1) <= 0 && $t1 != $t0} {
            return [expr {$b0 + ($b1 - $b0) * ($tt - $t0) / ($t1 - $t0)}]
        }
    }
    error "dco: target [expr {$target_hz / 1e9}] GHz is outside the sampled bands"
}

# ---------------------------------------------------------------- decks

# Leaf cells the DCO decks need from the bench's netlist.
proc dco::cells_needed {} { return {dco_stage dco_band dco_fdec dco_fine dco_bias ckvbuf outbuf} }

# The bench's netlist must hold every DCO cell; a bench without them fails here. Returns no extra
# include lines: the cells come from $SIGNOFF_NETLIST, which the preamble includes.
proc dco::cell_lines {ctx dir} {
    set text [spice::slurp [dict get $ctx netlist]]
    set missing {}
    foreach c [dco::cells_needed] {
        if {![regexp -line -- "^\\.subckt $c\\s" $text]} { lappend missing $c }
    }
    if {[llength $missing]} {
        error "dco: the bench's netlist lacks the leaf cells $missing (add them to the bench's cell list)"
    }
    return {}
}

# Write one deck. segs: list of {band fine ?window_ns? ?settle_ns? ?periods?} (an empty window_ns takes the
# default; settle_ns, the time from this segment's code change to its window, overrides the
# deck's). opts (dict, all optional):
#   vdd, temp     supply in volts and temperature (default: the corner's);
#   settle_ns     after each code change (default settle_ns); window_ns: default window;
#   prelude_ns    the first code held before the first segment (default prelude_ns);
#   fmax_hz       the fastest frequency expected in the deck, for the time step (default 8 GHz);
#   tag           the deck's name;
#   ramp_ns, hold_ns, kick   a start-up deck: VDD ramps from 0 with no operating point (uic),
#                 KICK follows VDD and falls hold_ns after the ramp; one segment then.
#   read          cross: each window is read over n periods (a segment's fifth element, default 1),
#                 from its first zero crossing of either direction to its (2n + 1)th (x1_i, xn_i,
#                 tp_i their mean period; dco::results_cross), so that a window of n + 0.5 periods
#                 serves; otherwise as below;
#   buf_seg       the segment whose window holds the buffers' measures (default 0, the first);
#   buffers       0: no buffer measures (a deck whose windows are too short for them: they need
#                 about three periods after the window's start); default 1;
#   vbp_hold_ns   VBP held from the operating point until vbp_hold_ns by 1 nF to VDD through an ideal
#                 switch that then opens: the ring's start would otherwise kick VBP through the
#                 header's gate-drain capacitance by some 2 mV, and the bias's output pole takes
#                 several nanoseconds to bring it back (docs/notes/dco-bench-cost.md). Not in a
#                 start-up deck.
#   supply        the VDD source's value in place of the plain supply (for example a sinusoid on
#                 the supply, `sin(0.7 5m 100meg)`, for the supply bench); the code lines and the
#                 measures' levels still follow vdd. Not in a start-up deck.
#   maxstep_ps    the transient's step, in place of the one from fmax_hz (steps_per_cycle a
#                 cycle, at most maxstep_ps of the namespace).
#   avg           {name node ...}: each window also measures the mean of v(node) as name_i (for
#                 example {vbp VBP}; dco::results and its kin do not read them);
#   raw           {path nodes}: every time point of the listed vectors (and i(vdd), which the
#                 measures read) written to a binary rawfile at path, through a control block
#                 (set filetype=binary, run, write, rusage, quit); the measures still print, and the
#                 run's time is "Total analysis time" (no "Total elapsed time" line then).
# Returns the deck's path. Measures per segment i: c1_i, c2_i, cl_i (the first, second and last
# rising crossing), t1_i and span_i (their differences, see dco::cycles), vr_i (ring rail), idd_i
# (supply current of DCO, bias and buffers), vdd_i.
proc dco::deck {ctx dir segs {opts {}}} {
    variable load_clkout
    variable load_ckvt
    variable load_ckvc
    foreach {key def} [list settle_ns $dco::settle_ns window_ns $dco::window_ns prelude_ns $dco::prelude_ns \
                           fmax_hz 8.0e9 tag dco vdd [dict get $ctx vdd]] {
        set $key [expr {[dict exists $opts $key] ? [dict get $opts $key] : $def}]
    }
    set startup [dict exists $opts ramp_ns]
    if {$startup && [llength $segs] != 1} { error "dco: a start-up deck holds one segment" }
    if {$startup && [dict exists $opts supply]} { error "dco: a start-up deck ramps its own supply" }
    if {![llength $segs]} { error "dco: a deck needs a segment" }
    # Logic levels of the code lines and thresholds of the edge measures follow the supply.
    set lev $vdd
    file mkdir $dir
    set pre [list [spice::preamble $ctx]]
    foreach l [dco::cell_lines $ctx $dir] { lappend pre $l }
    set temp_line [expr {[dict exists $opts temp] ? ".temp [dict get $opts temp]" : "* temperature: the corner's"}]
    set nodeset "* start-up deck: no operating point (uic)"
    if {!$startup} {
        # A first guess for the operating point: the bias, the ring rail, the ring's nodes at its
        # still point (half the rail) and the fine lines at the first code's logic levels.
        # Without it the first Newton steps can meet a singular matrix or NaN in the kit's
        # BSIM-CMG and no homotopy recovers (docs/notes/dco-singular-op.md).
        set nodeset [dco::nodeset $vdd [lindex $segs 0 1]]
    }
    # Segment starts and measuring windows.
    set starts {}
    set wins {}
    if {$startup} {
        set r [dict get $opts ramp_ns]
        set kick_off [expr {$r + [dict get $opts hold_ns]}]
        set t $kick_off
    } else {
        set t $prelude_ns
    }
    foreach sg $segs {
        set w [expr {[llength $sg] > 2 && [lindex $sg 2] ne "" ? [lindex $sg 2] : $window_ns}]
        set s [expr {[llength $sg] > 3 ? [lindex $sg 3] : $settle_ns}]
        lappend starts $t
        lappend wins [list [expr {$t + $s}] [expr {$t + $s + $w}]]
        set t [expr {$t + $s + $w}]
    }
    set tstop [expr {$t + 0.02}]
    set step_ps [expr {min($dco::maxstep_ps, 1e12 / $fmax_hz / $dco::steps_per_cycle)}]
    if {[dict exists $opts maxstep_ps]} { set step_ps [dict get $opts maxstep_ps] }
    if {!($step_ps > 0)} { error "dco: a time step of $step_ps ps" }
    if {$startup} {
        set vsup "pwl(0 0 ${r}n $vdd)"
        set vkick [expr {[dict get $opts kick] ? "pwl(0 0 ${r}n $vdd ${kick_off}n $vdd [expr {$kick_off + 0.02}]n 0)" : "0"}]
        set cstarts [list 0]
    } else {
        set vsup [expr {[dict exists $opts supply] ? [dict get $opts supply] : $vdd}]
        # KICK pulses at the start (reset), as the sequencer does; the ring starts from it.
        set vkick "pwl(0 $vdd 0.1n $vdd 0.12n 0)"
        # The first code is held from time 0 (the prelude), each later one from its segment.
        set cstarts [lreplace $starts 0 0 0]
    }
    set codes {}
    set bandv [lmap sg $segs {dco::bits [lindex $sg 0] 5}]
    set finev [lmap sg $segs {dco::bits [lindex $sg 1] $dco::fine_bits}]
    for {set k 0} {$k < 5} {incr k} {
        set col [lmap v $bandv {lindex $v [expr {4 - $k}]}]
        lappend codes "vband$k BAND$k 0 [dco::pwl_bit $col $cstarts $lev]"
    }
    for {set k 0} {$k < $dco::fine_bits} {incr k} {
        set col [lmap v $finev {lindex $v [expr {$dco::fine_bits - 1 - $k}]}]
        lappend codes "vfine$k FINE$k 0 [dco::pwl_bit $col $cstarts $lev]"
    }
    set tran ".tran [format %.3f $step_ps]p [format %.4f $tstop]n 0 [format %.3f $step_ps]p[expr {$startup ? { uic} : {}}]"
    set m {}
    set i 0
    set cross [expr {[dict exists $opts read] && [dict get $opts read] eq "cross"}]
    foreach w $wins {
        lassign [lmap x $w {format %.4fn $x}] ts te
        if {$cross} {
            # n periods (the segment's fifth element, default 1) from the first zero crossing of
            # either direction to the (2n + 1)th; tp_i is their mean
            set sg [lindex $segs $i]
            set n [expr {[llength $sg] > 4 ? [lindex $sg 4] : 1}]
            if {![string is integer -strict $n] || $n < 1} { error "dco: segment $i reads $n periods" }
            lappend m ".meas tran x1_$i when v(OUTP)=v(OUTN) cross=1 from=$ts to=$te"
            lappend m ".meas tran xn_$i when v(OUTP)=v(OUTN) cross=[expr {2 * $n + 1}] from=$ts to=$te"
            lappend m ".meas tran tp_$i param='(xn_$i-x1_$i)/$n'"
        } else {
            foreach {name edge} {c1 1 c2 2 cl last} {
                lappend m ".meas tran ${name}_$i when v(OUTP)=v(OUTN) rise=$edge from=$ts to=$te"
            }
            lappend m ".meas tran t1_$i param='c2_$i-c1_$i'"
            lappend m ".meas tran span_$i param='cl_$i-c1_$i'"
        }
        lappend m ".meas tran vr_$i avg v(xdco.VR) from=$ts to=$te"
        lappend m ".meas tran idd_$i avg i(vdd) from=$ts to=$te"
        lappend m ".meas tran vdd_$i avg v(VDD) from=$ts to=$te"
        if {[dict exists $opts avg]} {
            foreach {name node} [dict get $opts avg] { lappend m ".meas tran ${name}_$i avg v($node) from=$ts to=$te" }
        }
        incr i
    }
    # Buffers in the first measured window (or buf_seg's): CKV edges (10-90 %) and CLKOUT duty cycle.
    if {![dict exists $opts buffers] || [dict get $opts buffers]} {
        set bseg [expr {[dict exists $opts buf_seg] ? [dict get $opts buf_seg] : 0}]
        if {$bseg < 0 || $bseg >= [llength $wins]} { error "dco: no segment $bseg for the buffers' measures" }
        set tsf [format %.4f [lindex $wins $bseg 0]]
        set lo [format %.4g [expr {0.1 * $lev}]]
        set hi [format %.4g [expr {0.9 * $lev}]]
        set mid [format %.4g [expr {0.5 * $lev}]]
        foreach s {ckvt ckvc} {
            set S [string toupper $s]
            lappend m ".meas tran ${s}_tr trig v($S) val=$lo rise=2 td=${tsf}n targ v($S) val=$hi rise=2 td=${tsf}n"
            lappend m ".meas tran ${s}_tf trig v($S) val=$hi fall=2 td=${tsf}n targ v($S) val=$lo fall=2 td=${tsf}n"
        }
        lappend m ".meas tran out_r1 when v(CLKOUT)=$mid rise=1 td=${tsf}n"
        lappend m ".meas tran out_f1 when v(CLKOUT)=$mid fall=1 td=${tsf}n"
        lappend m ".meas tran out_r2 when v(CLKOUT)=$mid rise=3 td=${tsf}n"
        lappend m ".meas tran out_f2 when v(CLKOUT)=$mid fall=3 td=${tsf}n"
    }
    if {$startup} {
        lassign [lmap x [lindex $wins 0] {format %.4fn $x}] ts te
        lappend m ".meas tran su_ppp pp v(OUTP) from=$ts to=$te"
        lappend m ".meas tran su_ppn pp v(OUTN) from=$ts to=$te"
    }
    set hold "* VBP not held"
    if {[dict exists $opts vbp_hold_ns]} {
        if {$startup} { error "dco: a start-up deck holds nothing" }
        set h [dict get $opts vbp_hold_ns]
        set hold [join [list "* VBP held by 1 nF to VDD from the operating point until ${h} ns (the switch then opens)" \
            "chold VBP nhold 1n" "shold nhold VDD hctl 0 swhold" \
            ".model swhold sw vt=[format %.4g [expr {0.5 * $lev}]] vh=[format %.4g [expr {0.1 * $lev}]] ron=1 roff=1e13" \
            "vhctl hctl 0 pwl(0 $lev [format %.4f $h]n $lev [format %.4f [expr {$h + 0.02}]]n 0)"] \n]
    }
    if {[dict exists $opts raw]} {
        lassign [dict get $opts raw] rawpath nodes
        if {![llength $nodes]} { error "dco: a rawfile with no vector" }
        # only these vectors are kept: the measures above read v(OUTP), v(OUTN), v(xdco.VR),
        # v(VDD) and i(vdd), so they are saved too
        set keep [lsort -unique [concat $nodes {v(OUTP) v(OUTN) v(xdco.VR) v(VDD) i(vdd)}]]
        # quit at the end: without it ngspice's batch mode runs the transient a second time after
        # the control block (and a param measure then fails); rusage prints the run's own time
        # ("Total analysis time"), which the batch mode's "Total elapsed time" line gives otherwise
        lappend m ".save [join $keep { }]" ".control" "set filetype=binary" "run" "write $rawpath [join $keep { }]" \
            "rusage time" "rusage totiter" "quit" ".endc"
    }
    set tpl [spice::slurp [file join $spice::root bench dco_run.sp]]
    if {$tpl eq ""} { error "dco: no deck template bench/dco_run.sp" }
    set text [string map [list @TITLE@ "$tag, [llength $segs] segment(s), [dict get $ctx corner]" \
        @PREAMBLE@ [join $pre \n] @ROOT@ $spice::root @TEMP@ $temp_line @NODESET@ $nodeset \
        @VDD@ $vsup @KICK@ $vkick @CODES@ [join $codes \n] \
        @LOAD_CLKOUT@ $load_clkout @LOAD_CKVT@ $load_ckvt @LOAD_CKVC@ $load_ckvc \
        @HOLD@ $hold @TRAN@ $tran @MEASURES@ [join $m \n]] $tpl]
    if {[regexp {@[A-Z_]+@} $text ph]} { error "dco: placeholder $ph left in the deck" }
    set path [file join $dir $tag.sp]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# The .nodeset line of a deck whose first fine code is fine, at supply vdd.
# The bias's nodes from its operating point at tt, 25 C (VBP 0.31, A 0.37, B 0.29, the diode stack
# 0.08/0.16/0.25, the replica's and MB's middle nodes 0.11 V under VDD, the sink's middle 0.14): with A and B alone one
# mismatch seed of the dco_mm bench (1414 at tt) found no operating point, and with the stack's and
# the middle nodes' guesses it does (docs/notes/dco-bias-mismatch-attempt2.md). The ring's rail
# 0.44 V, its nodes at half of it: the ring at 190/143 fins runs its rail at 0.43 to 0.45 V at tt,
# 25 C; with the first ring's 0.42 V seed 404 at tt, with offsets on every transistor, found no
# operating point, and with 0.44 V each of the fourteen seeds at tt does (docs/notes/dco-top-mismatch.md).
proc dco::nodeset {vdd fine} {
    set vr 0.44
    set mid [format %.4g [expr {$vdd - 0.11}]]
    set v [list "v(VBP)=[format %.4g [expr {$vdd - 0.4}]]" "v(xdco.VR)=$vr" "v(xbias.a)=0.37" "v(xbias.b)=0.30" \
               "v(xbias.c)=0.25" "v(xbias.c2)=0.16" "v(xbias.c1)=0.08" "v(xbias.ma)=$mid" "v(xbias.mb)=$mid" "v(xbias.ns)=0.015" "v(xbias.x)=0.14"]
    foreach n {xdco.P0 xdco.N0 xdco.P1 xdco.N1 xdco.P2 xdco.N2 OUTP OUTN} { lappend v "v($n)=[expr {$vr / 2.0}]" }
    set m [expr {$fine >> 5}]
    for {set j 1} {$j < 16} {incr j} { lappend v "v(xdco.UL$j)=[expr {$m < $j ? $vdd : 0}]" }
    for {set k 0} {$k < 5} {incr k} { lappend v "v(xdco.BL$k)=[expr {($fine >> $k) & 1 ? 0 : $vdd}]" }
    return ".nodeset [join $v { }]"
}

# Frequencies of a finished deck's segments: list of {band fine f_hz vr_v idd_a vdd_v ncyc}.
proc dco::results {log segs} {
    set out {}
    set i 0
    foreach sg $segs {
        if {[catch {dco::cycles [spice::value $log t1_$i] [spice::value $log span_$i]} c]} {
            error "dco: segment $i (band [lindex $sg 0], fine [lindex $sg 1]): $c"
        }
        lappend out [list [lindex $sg 0] [lindex $sg 1] [dict get $c f_hz] \
                         [spice::value $log vr_$i] [expr {-[spice::value $log idd_$i]}] [spice::value $log vdd_$i] [dict get $c ncyc]]
        incr i
    }
    return $out
}

# Buffer figures from a deck's log: CKV edges (s), CLKOUT duty cycle (%).
proc dco::buffer_figures {log} {
    set r [dict create]
    foreach n {ckvt_tr ckvt_tf ckvc_tr ckvc_tf} { dict set r $n [spice::value $log $n] }
    set r1 [spice::value $log out_r1]
    set r2 [spice::value $log out_r2]
    set f1 [spice::value $log out_f1]
    set f2 [spice::value $log out_f2]
    set per [expr {($r2 - $r1) / 2.0}]
    # High time: from a rise to the next fall.
    set f [expr {$f1 > $r1 ? $f1 : $f2 - 2 * $per}]
    if {$f <= $r1} { set f [expr {$f1 + $per}] }
    dict set r duty_pct [expr {100.0 * ($f - $r1) / $per}]
    return $r
}

# ---------------------------------------------------------------- mismatch

# A pick for spice::mismatch_netlist: every FinFET outside the subcircuits named in skip.
proc dco::outside {skip sub line} { return [expr {$sub ni $skip}] }

# ---------------------------------------------------------------- preset (loop bench)

# Band and fine code nearest target_hz at the bench's corner, from a few short DCO-only runs:
# five bands at mid fine locate the band; then the two nearest bands at mid fine and 64 codes
# either side (two thermometer units) give each band's mid frequency and the fine gain. Returns
# {band B fine F f_hz F0 kdco_hz K} with F0 the measured frequency at (B, mid) and K in Hz per
# fine LSB near it.
proc dco::preset {ctx target_hz {jobs 1}} {
    set dir [file join [dict get $ctx dir] dco_preset]
    spice::rundir $dir
    set m $dco::fine_mid
    set probe [lmap b {0 8 16 24 31} {list $b $m $dco::probe_window_ns}]
    set deck [dco::deck $ctx $dir $probe {tag preset_probe}]
    set logs [spice::run_parallel [list $deck] 1]
    set res [dco::results [dict get $logs $deck] $probe]
    set guess [dco::band_guess [lmap r $res {list [lindex $r 0] [lindex $r 2]}] $target_hz]
    set b0 [expr {max(0, min(30, int(floor($guess))))}]
    set b1 [expr {$b0 + 1}]
    set segs {}
    foreach sg [list [list $b0 [expr {$m - 64}]] [list $b0 $m] [list $b0 [expr {$m + 64}]] \
                    [list $b1 [expr {$m + 64}]] [list $b1 $m] [list $b1 [expr {$m - 64}]]] {
        lappend segs [concat $sg [dco::window_for $target_hz]]
    }
    set d [dco::deck $ctx $dir $segs [list tag preset_fine fmax_hz [expr {1.3 * $target_hz}]]]
    set r [dco::results [dict get [spice::run_parallel [list $d] $jobs] $d] $segs]
    set mids [list [list $b0 [lindex $r 1 2]] [list $b1 [lindex $r 4 2]]]
    set gains [dict create $b0 [expr {([lindex $r 2 2] - [lindex $r 0 2]) / 128.0}] \
                   $b1 [expr {([lindex $r 3 2] - [lindex $r 5 2]) / 128.0}]]
    set band [dco::nearest_band $mids $target_hz]
    set fmid [lindex [lsearch -inline -integer -index 0 $mids $band] 1]
    set k [dict get $gains $band]
    set fine [dco::fine_for $fmid $k $target_hz]
    return [dict create band $band fine $fine f_hz $fmid kdco_hz $k]
}

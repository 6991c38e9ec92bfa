# supply.tcl: the arithmetic of the supply bench (scripts/supply.tcl): edges from a run's waveform,
# the added time-interval error (TIE) of a rippled run against a clean one, a tone's amplitude and
# averages over the DCO's periods. Plain lists in, numbers out, so that tests/supply.test can
# check each on synthetic data whose answer is known. No simulation runs here.

package require Tcl 8.6

namespace eval supply {}

# Times where v crosses level rising (v below level, then at or above it), linearly interpolated
# between the points; t and v: lists of equal length, t rising.
proc supply::rises {t v level} {
    if {[llength $t] != [llength $v]} { error "supply: [llength $t] times for [llength $v] values" }
    set out {}
    set tp [lindex $t 0]
    set vp [lindex $v 0]
    foreach tc [lrange $t 1 end] vc [lrange $v 1 end] {
        if {$vp < $level && $vc >= $level} {
            lappend out [expr {$tp + ($level - $vp) / ($vc - $vp) * ($tc - $tp)}]
        }
        set tp $tc
        set vp $vc
    }
    return $out
}

# The edges of a list within [t0, t1).
proc supply::within {edges t0 t1} {
    set out {}
    foreach e $edges { if {$e >= $t0 && $e < $t1} { lappend out $e } }
    return $out
}

proc supply::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {!$n} { error "supply: the median of nothing" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# Checks that a list of rising edges is a running clock: at least two edges, and every interval
# within 25 % of the median period (a missing edge makes an interval of two periods, a glitch one
# far shorter). Returns the median period. what names the list in the message.
proc supply::check_edges {edges what} {
    if {[llength $edges] < 3} { error "supply: $what has [llength $edges] rising edge(s) in the window: no running clock" }
    set iv {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] { lappend iv [expr {$b - $a}] }
    set tm [supply::median $iv]
    if {!($tm > 0)} { error "supply: $what: edges not rising in time" }
    set k 0
    foreach d $iv {
        if {abs($d / $tm - 1.0) > 0.25} {
            error [format "supply: %s: the interval after edge %d is %.2f periods (a missing or extra edge near %.4f ns)" \
                       $what $k [expr {$d / $tm}] [expr {1e9 * [lindex $edges $k]}]]
        }
        incr k
    }
    return $tm
}

# The window [t0, t1) must hold at least minper whole periods of the ripple (frequency fm), to
# within one part in a million.
proc supply::check_window {t0 t1 fm minper} {
    set np [expr {($t1 - $t0) * $fm}]
    if {abs($np - round($np)) > 1e-6 * max(1.0, $np)} { error [format "supply: the window holds %.4f ripple periods, not a whole number" $np] }
    if {round($np) < $minper} { error [format "supply: the window holds %d whole ripple period(s), fewer than %d" [expr {int(round($np))}] $minper] }
    return [expr {int(round($np))}]
}

# Least-squares straight line through (x, y): returns {slope intercept}.
proc supply::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "supply: a line needs two points or more ($n, [llength $ys])" }
    set mx 0.0; set my 0.0
    foreach x $xs y $ys { set mx [expr {$mx + $x}]; set my [expr {$my + $y}] }
    set mx [expr {$mx / $n}]; set my [expr {$my / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {!($sxx > 0)} { error "supply: a line through points at one abscissa" }
    set a [expr {$sxy / $sxx}]
    return [list $a [expr {$my - $a * $mx}]]
}

# What is left of y once the best straight line in x is removed.
proc supply::detrend {xs ys} {
    lassign [supply::line $xs $ys] a b
    return [lmap x $xs y $ys {expr {$y - $a * $x - $b}}]
}

proc supply::pp {xs} {
    if {![llength $xs]} { error "supply: the peak to peak of nothing" }
    return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
}

# Pairs the edges of two runs of one clock, edge by edge: clean and rip are the runs' rising
# edges from the anchor time ta on (each checked as a running clock over that whole span, so that
# no edge is missing); both runs start alike (from one operating point, the ripple starting at
# the anchor), so the rippled edge nearest the first clean edge after ta, which must lie within a
# quarter period of it, is that edge's fellow, and the fellows of later edges follow by count
# (however far the ripple then moves the rippled run, as under a fault). Returns the {clean rip}
# pairs whose clean edge lies within [t0, t1); fails when an edge is missing, the anchor edges
# lie apart, or either run ends before the window does.
proc supply::pair {clean rip ta t0 t1 what} {
    set clean [supply::within [lsort -real $clean] $ta 1e9]
    set rip [supply::within [lsort -real $rip] $ta 1e9]
    set tm [supply::check_edges $clean "$what (clean run)"]
    supply::check_edges $rip "$what (rippled run)"
    set ca [lindex $clean 0]
    set j0 -1
    set best ""
    set k 0
    foreach e $rip {
        set d [expr {abs($e - $ca)}]
        if {$best eq "" || $d < $best} { set best $d; set j0 $k }
        incr k
    }
    if {$best > 0.25 * $tm} { error [format "supply: %s: no rippled edge within a quarter period of the first clean edge after the anchor (%.4f ns): the runs do not start alike" $what [expr {1e9 * $ca}]] }
    if {$t0 - $ca < 0} { error "supply: $what: the window starts before the anchor's first edge" }
    set pairs {}
    set i 0
    foreach c $clean {
        if {$c >= $t0 && $c < $t1} {
            set j [expr {$j0 + $i}]
            if {$j >= [llength $rip]} { error "supply: $what: the rippled run has [llength $rip] edge(s) from the anchor against the clean run's [expr {$i + 1}] and more (it ended early?)" }
            lappend pairs [list $c [lindex $rip $j]]
        }
        incr i
    }
    if {[llength $pairs] < 2} { error "supply: $what: fewer than two clean edges in the window" }
    if {$t1 - [lindex $pairs end 0] > 1.25 * $tm} { error [format "supply: %s: the clean run's last edge in the window is %.3f ns before its end (the run ended early?)" $what [expr {1e9 * ($t1 - [lindex $pairs end 0])}]] }
    if {[lindex $pairs 0 0] - $t0 > 1.25 * $tm} { error [format "supply: %s: the clean run's first edge in the window is %.3f ns after its start" $what [expr {1e9 * ([lindex $pairs 0 0] - $t0)}]] }
    return $pairs
}

# Added TIE of paired edges: each rippled edge less its clean edge, the best straight line in the
# clean edge's time removed, peak to peak. The line stands for the runs' mean periods, which may
# differ by a hair; it is fitted together with the ripple's tone at fm (a least-squares fit of a
# line and a sinusoid at fm), so that it takes the difference of the mean periods and nothing of
# the ripple's own TIE, and only the line is removed. A line fitted alone over N ripple periods
# also takes a share of the tone whenever the tone is not even about the window's middle (up to
# about 6/(2 pi N) of its peak at the window's ends: 1.0 ps of 11.1 over three periods at tt),
# so its peak to peak depends on the window; both are returned. Returns a dict: pp_s (peak to
# peak, the line of the joint fit removed), pp_line_s (the line fitted alone removed), tone_pp_s
# (peak to peak of the fitted sinusoid), n, dper (the rippled run's mean period less the clean
# run's, as a share, from the joint fit), resid (the list, joint line removed).
proc supply::tie {pairs fm} {
    set x [lmap p $pairs {lindex $p 0}]
    set d [lmap p $pairs {expr {[lindex $p 1] - [lindex $p 0]}}]
    set r_line [supply::detrend $x $d]
    lassign [supply::line_tone $x $d $fm] a b c s
    set xm [expr {[tcl::mathop::+ {*}$x] / double([llength $x])}]
    set r [lmap xi $x di $d {expr {$di - $a - $b * ($xi - $xm)}}]
    return [dict create pp_s [supply::pp $r] pp_line_s [supply::pp $r_line] tone_pp_s [expr {2.0 * hypot($c, $s)}] \
                n [llength $pairs] dper $b resid $r]
}

# Least-squares fit of y = a + b (x - mean x) + c cos(2 pi f x) + s sin(2 pi f x). Returns {a b c s}.
# The points must span a good part of a period of f (else the line and the tone are not told apart).
proc supply::line_tone {xs ys f} {
    set n [llength $xs]
    if {$n < 5 || $n != [llength $ys]} { error "supply: a line and a tone need five points or more ($n, [llength $ys])" }
    set w [expr {2 * acos(-1) * $f}]
    set xm [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    if {!($span * $f >= 0.5)} { error [format "supply: the points span %.2f period(s) of the tone, too few to tell it from a line" [expr {$span * $f}]] }
    # normal equations in scaled unknowns (x in units of the span)
    set m [lrepeat 4 [lrepeat 4 0.0]]
    set v [lrepeat 4 0.0]
    foreach x $xs y $ys {
        set row [list 1.0 [expr {($x - $xm) / $span}] [expr {cos($w * $x)}] [expr {sin($w * $x)}]]
        for {set i 0} {$i < 4} {incr i} {
            lset v $i [expr {[lindex $v $i] + [lindex $row $i] * $y}]
            for {set j 0} {$j < 4} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set sol [supply::solve $m $v]
    lassign $sol a b c s
    return [list $a [expr {$b / $span}] $c $s]
}

# Gaussian elimination with partial pivoting: the solution of m x = v (m square, as lists of rows).
proc supply::solve {m v} {
    set n [llength $v]
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $p $k])} { set p $i }
        }
        if {abs([lindex $m $p $k]) < 1e-12 * max(1.0, abs([lindex $m 0 0]))} { error "supply: a singular fit" }
        if {$p != $k} {
            set t [lindex $m $k]; lset m $k [lindex $m $p]; lset m $p $t
            set t [lindex $v $k]; lset v $k [lindex $v $p]; lset v $p $t
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $m $i $k] / [lindex $m $k $k]}]
            for {set j $k} {$j < $n} {incr j} { lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $k $j]}] }
            lset v $i [expr {[lindex $v $i] - $f * [lindex $v $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set acc [lindex $v $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set acc [expr {$acc - [lindex $m $i $j] * [lindex $x $j]}] }
        lset x $i [expr {$acc / [lindex $m $i $i]}]
    }
    return $x
}

# For each edge of out, the time since the last edge of in before it, which must lie within
# maxdelay: a buffer's delay edge by edge. Returns a list of {out_edge delay}.
proc supply::delays {in out maxdelay what} {
    set res {}
    set j 0
    set n [llength $in]
    foreach e $out {
        while {$j + 1 < $n && [lindex $in [expr {$j + 1}]] < $e} { incr j }
        set a [lindex $in $j]
        if {!($a < $e)} { continue }
        set d [expr {$e - $a}]
        if {$d > $maxdelay} { error [format "supply: %s: no input edge within %.1f ps before the output edge at %.4f ns" $what [expr {1e12 * $maxdelay}] [expr {1e9 * $e}]] }
        lappend res [list $e $d]
    }
    return $res
}

# The complex amplitude of the tone at f in x(t) over [t0, t1] (whole periods of f): the peak
# amplitude and phase of its sinusoid, from the trapezoid rule on the points (any spacing).
# Returns {re im}, x = re cos(wt) + im sin(wt) + ...
proc supply::tone {t x f t0 t1} {
    set w [expr {2 * acos(-1) * $f}]
    set sc 0.0; set ss 0.0
    set tp ""; set xp ""
    foreach tc $t xc $x {
        if {$tp ne "" && $tc > $t0 && $tp < $t1} {
            # the piece of this interval inside [t0, t1], its ends interpolated
            set a [expr {max($tp, $t0)}]
            set b [expr {min($tc, $t1)}]
            set h [expr {$tc - $tp}]
            set xa [expr {$h > 0 ? $xp + ($xc - $xp) * ($a - $tp) / $h : $xc}]
            set xb [expr {$h > 0 ? $xp + ($xc - $xp) * ($b - $tp) / $h : $xc}]
            set sc [expr {$sc + 0.5 * ($b - $a) * ($xa * cos($w * $a) + $xb * cos($w * $b))}]
            set ss [expr {$ss + 0.5 * ($b - $a) * ($xa * sin($w * $a) + $xb * sin($w * $b))}]
        }
        set tp $tc; set xp $xc
    }
    if {$tp eq "" || [lindex $t 0] > $t0 || $tp < $t1} { error "supply: the points do not span the tone's window" }
    set span [expr {$t1 - $t0}]
    return [list [expr {2.0 * $sc / $span}] [expr {2.0 * $ss / $span}]]
}

proc supply::amp {c} { return [expr {hypot([lindex $c 0], [lindex $c 1])}] }
proc supply::csub {a b} { return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]] }

# Means of x over each interval between consecutive edges (trapezoid rule on the points).
proc supply::period_means {t x edges} {
    set out {}
    set n [llength $t]
    set i 0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        while {$i < $n && [lindex $t $i] < $a} { incr i }
        set acc 0.0
        set tp $a
        set xp [supply::interp $t $x $a $i]
        while {$i < $n && [lindex $t $i] <= $b} {
            set tc [lindex $t $i]
            set xc [lindex $x $i]
            set acc [expr {$acc + 0.5 * ($tc - $tp) * ($xc + $xp)}]
            set tp $tc; set xp $xc
            incr i
        }
        set xb [supply::interp $t $x $b $i]
        set acc [expr {$acc + 0.5 * ($b - $tp) * ($xb + $xp)}]
        lappend out [expr {$acc / ($b - $a)}]
    }
    return $out
}

# x at time tq, linear between the points i - 1 and i (i the first point at or after tq).
proc supply::interp {t x tq i} {
    set n [llength $t]
    if {$i <= 0} { return [lindex $x 0] }
    if {$i >= $n} { return [lindex $x end] }
    set t0 [lindex $t [expr {$i - 1}]]
    set t1 [lindex $t $i]
    set x0 [lindex $x [expr {$i - 1}]]
    set x1 [lindex $x $i]
    if {$t1 == $t0} { return $x1 }
    return [expr {$x0 + ($x1 - $x0) * ($tq - $t0) / ($t1 - $t0)}]
}

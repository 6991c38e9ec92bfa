# loopmeas.tcl: what the closed-loop run is judged by, computed from its waveforms.
#
#   edges        rising threshold crossings of a sampled waveform, linearly interpolated
#   phase_offsets  for each reference edge, the delay to the next output edge (seconds)
#   tie          time-interval error of an edge train against its least-squares straight line
#   spur_dbc     the deterministic phase modulation at the reference frequency and its
#                harmonics, from the TIE, as a sideband level in dBc
#   mean_power   average supply power over a time window from sampled supply current
#
# Every procedure raises an error on input it cannot judge (too few edges, no samples in a
# window): such a run prints no figure.

namespace eval loopmeas {}

# Rising crossings of level by column ycol (time in column tcol) of rows {t y ...}.
proc loopmeas::edges {rows level {tcol 0} {ycol 1}} {
    set out {}
    set first 1
    foreach row $rows {
        set t [lindex $row $tcol]
        set y [lindex $row $ycol]
        if {!$first && $yp < $level && $y >= $level} {
            lappend out [expr {$tp + ($level - $yp) * ($t - $tp) / ($y - $yp)}]
        }
        set tp $t
        set yp $y
        set first 0
    }
    return $out
}

# Edges within [t0, t1).
proc loopmeas::window {edges t0 t1} {
    set out {}
    foreach e $edges {
        if {$e >= $t0 && $e < $t1} { lappend out $e }
    }
    return $out
}

# For each reference edge, the delay from it to the first output edge at or after it.
proc loopmeas::phase_offsets {refedges outedges} {
    set out {}
    set i 0
    set n [llength $outedges]
    foreach r $refedges {
        while {$i < $n && [lindex $outedges $i] < $r} { incr i }
        if {$i >= $n} { error "loopmeas: no output edge after the reference edge at $r s" }
        lappend out [expr {[lindex $outedges $i] - $r}]
    }
    return $out
}

# Peak-to-peak of a list of phase offsets of a clock of period T, taken on the circle: the
# offsets are first unwrapped around their circular mean, so that a lock point close to an edge
# (offsets near 0 and near T) does not read as a whole period.
proc loopmeas::phase_pp {offsets T} {
    if {[llength $offsets] < 2} { error "loopmeas: fewer than two phase samples" }
    set pi [expr {acos(-1)}]
    set sx 0.0
    set sy 0.0
    foreach o $offsets {
        set sx [expr {$sx + cos(2*$pi*$o/$T)}]
        set sy [expr {$sy + sin(2*$pi*$o/$T)}]
    }
    set c [expr {atan2($sy, $sx) * $T / (2*$pi)}]
    set lo Inf
    set hi -Inf
    foreach o $offsets {
        set d [expr {$o - $c}]
        set d [expr {$d - $T * round($d / $T)}]
        if {$d < $lo} { set lo $d }
        if {$d > $hi} { set hi $d }
    }
    return [expr {$hi - $lo}]
}

# Least-squares line through edge times against their index; returns {t0 T tie-list}.
proc loopmeas::tie {edges} {
    set n [llength $edges]
    if {$n < 3} { error "loopmeas: fewer than three edges for a TIE" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set k 0
    foreach e $edges {
        set sx [expr {$sx + $k}]
        set sy [expr {$sy + $e}]
        set sxx [expr {$sxx + $k*$k}]
        set sxy [expr {$sxy + $k*$e}]
        incr k
    }
    set T [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
    set t0 [expr {($sy - $T*$sx) / $n}]
    set out {}
    set k 0
    foreach e $edges {
        lappend out [expr {$e - ($t0 + $T*$k)}]
        incr k
    }
    return [list $t0 $T $out]
}

# Sideband level (dBc) of the phase modulation at frequency fm, from edge times of a carrier.
# The TIE x(t) at each edge is projected on cos and sin of 2 pi fm t; a phase modulation
# theta(t) = beta sin(2 pi fm t) gives sidebands of beta/2 each: 20 log10(beta/2).
# The edges should span a whole number of periods of fm.
proc loopmeas::sideband_dbc {edges fm} {
    lassign [loopmeas::tie $edges] t0 T x
    set pi [expr {acos(-1)}]
    set f0 [expr {1.0 / $T}]
    set c 0.0
    set s 0.0
    set n [llength $edges]
    foreach e $edges xe $x {
        set w [expr {2*$pi*$fm*$e}]
        set c [expr {$c + $xe*cos($w)}]
        set s [expr {$s + $xe*sin($w)}]
    }
    set amp [expr {2.0 * hypot($c, $s) / $n}]
    set beta [expr {2*$pi*$f0*$amp}]
    if {$beta <= 0} { return -400.0 }
    return [expr {20*log10($beta/2.0)}]
}

# The worst reference spur: the largest sideband at fref x m, m = 1 .. harmonics.
proc loopmeas::spur_dbc {edges fref {harmonics 4}} {
    set worst -Inf
    for {set m 1} {$m <= $harmonics} {incr m} {
        set d [loopmeas::sideband_dbc $edges [expr {$m * $fref}]]
        if {$d > $worst} { set worst $d }
    }
    return $worst
}

# Average power over [t0, t1] from rows {t i ...} of the current drawn from a supply of v volts
# (trapezoidal integration; ngspice gives a source's current as negative when it delivers).
proc loopmeas::mean_power {rows v t0 t1 {tcol 0} {icol 1}} {
    set acc 0.0
    set span 0.0
    set first 1
    foreach row $rows {
        set t [lindex $row $tcol]
        set i [lindex $row $icol]
        if {!$first && $t > $t0 && $tp < $t1} {
            set a [expr {max($tp, $t0)}]
            set b [expr {min($t, $t1)}]
            if {$b > $a} {
                set acc [expr {$acc + 0.5*($ip + $i)*($b - $a)}]
                set span [expr {$span + ($b - $a)}]
            }
        }
        set tp $t
        set ip $i
        set first 0
    }
    if {$span <= 0 || $span < 0.5*($t1 - $t0)} { error "loopmeas: no supply samples over the window" }
    return [expr {abs($acc / $span) * $v}]
}

# modelplot.tcl: the `model` bench's two small PNG plots, drawn into its run folder from the
# figures of the same run (scripts/plots.tcl's plots::draw, ImageMagick's convert):
#   modelplot::response OUT RESP TITLE   closed-loop |H| at each tone, one series a FCW, with the
#                                        discrete loop's |H| (docs/notes/logic-loop-bandwidth-latency.md)
#   modelplot::lock OUT RUNS TITLE       the lock transient from reset: the DCO's frequency error each
#                                        reference cycle, one series a FCW, and LOCK's rise
#   modelplot::step OUT PHIE K0 STEP TITLE ?OTHER NAMES?   phase error a cycle around a REF phase
#                                        step (and a second run's), with the discrete loop's response
#                                        to the same step
set ::plots_no_main 1
source [file join [file dirname [info script]] .. plots.tcl]
source [file join [file dirname [info script]] modelfit.tcl]

namespace eval modelplot {
    variable colours {12 blue 16 red 18 darkgreen}
    variable alpha 0.082
    variable rho 1.68e-3
}

# RESP: dict FCW -> list of tones {f_hz mag db}.
proc modelplot::response {out resp title} {
    variable colours; variable alpha; variable rho
    set series {}
    dict for {fcw tones} $resp {
        set c [expr {[dict exists $colours $fcw] ? [dict get $colours $fcw] : "black"}]
        set pts [lmap t $tones {list [expr {[lindex $t 0] / 1e6}] [expr {max(-12.0, [lindex $t 2])}]}]
        lappend series [list $pts $c line] [list $pts $c dot]
        # the discrete loop, FINE 4.5 DCO periods after REF at this FCW
        set delta [expr {1.0 - 4.5 / $fcw}]
        set th {}
        for {set f 0.25} {$f <= 11.0} {set f [expr {$f + 0.25}]} {
            lappend th [list $f [expr {20.0 * log10([modelfit::dloop_h [expr {$f * 1e6}] 250e6 $alpha $rho $delta])}]]
        }
        lappend series [list $th gray50 line]
    }
    lappend series [list {{0 -3.01} {11 -3.01}} black line]
    return [plots::draw $out $title "MHz (dots: model at FCW 12 blue, 16 red, 18 green; gray: discrete loop; black: -3 dB)" \
                "|H| (dB)" {0 11} {-12 3} {0 2 4 6 8 10} {-12 -9 -6 -3 0 3} $series]
}

# RUNS: dict FCW -> {theta lock_s t_end_s}: theta the DCO's phase at REF a cycle (dict cycle ->
# periods, modeldeck::theta_ref), lock_s LOCK's rise from reset (s), t_end_s the plot's end (s).
# The frequency error of cycle k is theta[k+1] - theta[k] less FCW, as a share of FCW (%).
proc modelplot::lock {out runs title} {
    variable colours
    set series {}
    set tend 0.0
    dict for {fcw r} $runs {
        lassign $r th tl te
        set tend [expr {max($tend, $te)}]
        set c [expr {[dict exists $colours $fcw] ? [dict get $colours $fcw] : "black"}]
        set pts {}
        foreach k [lsort -integer [dict keys $th]] {
            if {![dict exists $th [expr {$k + 1}]]} { continue }
            set t [expr {($modeldeck::t0 + $k / 250e6) * 1e6}]
            if {$t > $te * 1e6} { break }
            set e [expr {100.0 * (([dict get $th [expr {$k + 1}]] - [dict get $th $k]) / $fcw - 1.0)}]
            lappend pts [list $t [expr {max(-25.0, min(25.0, $e))}]]
        }
        lappend series [list $pts $c line]
        set x [expr {$tl * 1e6}]
        lappend series [list [list [list $x -25] [list $x 25]] $c line]
    }
    lappend series [list [list {0 0} [list [expr {$tend * 1e6}] 0]] black line]
    set xt {}
    for {set v 0.0} {$v <= $tend * 1e6 + 1e-9} {set v [expr {$v + 0.5}]} { lappend xt [format %.1f $v] }
    return [plots::draw $out $title "us from reset (FCW 12 blue, 16 red, 18 green; vertical lines: LOCK rises)" \
                "DCO frequency error (%)" [list 0 [expr {$tend * 1e6}]] {-25 25} $xt {-20 -10 0 10 20} $series]
}

# PHIE: dict cycle -> phiE (periods); the step of STEP periods comes at cycle K0. OTHER (optional):
# a second run's phiE, drawn in blue (the `loop` bench: the model beside the transistors); the
# discrete loop starts from the first run's value before the step.
proc modelplot::step {out phie k0 step title {other {}} {names {model {}}}} {
    variable alpha; variable rho
    set ks [lsort -integer [dict keys $phie]]
    set pts [lmap k $ks {list $k [dict get $phie $k]}]
    set base [dict get $phie [expr {$k0 - 1}]]
    set x {}
    set k1 [lindex $ks end]
    for {set k 0} {$k <= $k1} {incr k} { lappend x [expr {$k >= $k0 ? -$step : 0.0}] }
    set d [modelfit::dloop $x $alpha $rho [expr {1.0 - 4.5 / 16}]]
    set th {}
    for {set k [lindex $ks 0]} {$k <= $k1} {incr k} { lappend th [list $k [expr {$base + [lindex $d $k]}]] }
    set xt {}
    for {set k [expr {16 * int(ceil([lindex $ks 0] / 16.0))}]} {$k <= $k1} {incr k 16} { lappend xt $k }
    set series [list [list $th gray50 line] [list $pts red line] [list $pts red dot]]
    lassign $names n1 n2
    set label "reference cycle (red: $n1"
    if {[dict size $other]} {
        set op {}
        foreach k [lsort -integer [dict keys $other]] { if {$k >= [lindex $ks 0] && $k <= $k1} { lappend op [list $k [dict get $other $k]] } }
        lappend series [list $op blue line] [list $op blue dot]
        append label ", blue: $n2"
    }
    append label ", gray: discrete loop, the step alone)"
    # the phase axis from the points drawn, in tenths of a period (0.2 a tick beyond one period)
    set ys {}
    foreach sr $series { foreach p [lindex $sr 0] { lappend ys [lindex $p 1] } }
    set y0 [expr {min(-0.3, floor([tcl::mathfunc::min {*}$ys] * 10.0) / 10.0)}]
    set y1 [expr {max(0.1, ceil([tcl::mathfunc::max {*}$ys] * 10.0) / 10.0)}]
    set dy [expr {$y1 - $y0 > 1.0 ? 0.2 : 0.1}]
    set yt {}
    for {set i [expr {int(round($y0 / $dy))}]} {$i * $dy <= $y1 + 1e-9} {incr i} { lappend yt [format %g [expr {$i * $dy}]] }
    return [plots::draw $out $title $label \
                "phase error phiE (DCO periods)" [list [lindex $ks 0] $k1] [list $y0 $y1] $xt $yt $series]
}

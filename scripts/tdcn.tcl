# tdcn.tcl: the `tdcn` sign-off bench (design review R26): the TDC of the `tdc` bench (instage, gro,
# gro_cnt through spice/tdc.sp) with nominal transistors (no mismatch drawn) at one corner (the
# sign-off's: ss), short enough that a fault can rerun it: the two TDC faults (the input stage's
# second flop bypassed, the GRO reset at every conversion) aim at its rows. Its budget is 5
# CPU-minutes a run (the architecture, section "Simulation cost and CI's time").
#
# One deck (bench/tdc_conv.sp, compressed slots of tdc::plan_c; 31.75 simulated ns), planned before
# it runs from the plan's line (tdcn::plan_line below: the line, flop 1's aperture, the ring's phase
# at the reset read and the free run's advance, as this bench measured them on the clean tree),
# and judged against the line it measures itself:
#   a reset cycle (REF high 0.5 ns, TRST released at its fall);
#   a free run with EN held high (CKV held low, REF high) of 1.0 to 1.27 ns, the ring started from
#     its reset state: K from its crossings (tdc::free_fit), and its length places the first edge
#     test's freeze point;
#   six edge tests one after another (REF 2 ps before, at and 2 ps after its CKV edge, and 0.5 ps
#     either side of flop 1's aperture and at it), in the order that keeps every freeze point
#     within 2.5 steps of P0's rising transition (design review R7), each test's own conversion
#     placing the next one's freeze (tdcn::chain); the test at the aperture last, as either CKV
#     edge may take REF there; the test past it launched from the edge after B (a 4-period slot);
#   one conversion at each of four intervals bracketing the fixed one (REF 50, 62, 80, 90 ps before
#     its CKV edge): the line from the ring's continuous phase (K from the free run, the offset from
#     each conversion's advance, the ring's phase from its EN rise to the next conversion's,
#     tdc::advances from EN rises, tdc::cont_line);
#   16 conversions of the window at a half-step fraction of the line between the second and third
#     intervals (design review R11): the running sum.
# The bench checks that the plan held on the run: the freeze points lie where planned (the frozen
# state within two steps), the tests either side of flop 1's aperture took REF on either side of
# it, and the fixed window lies at a half-step fraction of the line measured (within 0.15 step).
# A plan that no longer holds (a changed circuit) is a failed run, never a figure: the bench then
# prints what this run measured for tdcn::plan_line. The plan's line is chosen by the wire-load
# scale (tdcn::plan_lines: 1 signed off, 2 the doubled-load study, the note "Wire loads doubled");
# where no order of the tests chains their freeze points within the span (the ring's 44 steps a
# CKV period at scale 2), positioning conversions place each test's freeze point.
# Figures:
#   wrong_codes  conversions judged wrong as the `tdc` bench judges them (a code more than one step
#                from the line, a window that is not 1 to 2 CKV periods, a frozen state that is no
#                ring state or moved, a reset read that is not the reset state, the counters
#                disagreeing or losing a ring edge); every conversion of the deck when its codes
#                give no line;
#   acc_err_lsb  the largest running-sum error of the 16 conversions against the line;
#   step_ps      the line's step.
# Cost and what was cut from the two decks before (11.7 CPU-minutes at a load of 3.4 to 4.6, commit
# 2935911): docs/notes/tdcn-bench-cost.md; this deck 4.10 to 4.83 CPU-minutes (58,859 Newton
# iterations) at a load of 1.3 to 2.1, a hand run and two of `signoff sim signoff/iwagro.toml tdcn
# --corner ss` (commits 3fa8ee1 and deb8a34) on 2026-12-22.

set here [file dirname [file normalize [info script]]]
source [file join $here tdc.tcl]

namespace eval tdcn {
    variable nF 16              ;# conversions of the half-step window
    variable free_min 1000.0    ;# ps of the free run at least (some 140 crossings in the fit's window)
    variable free_steps 233.2   ;# and ring steps at the plan's K at least: the same crossings when the
                                ;# ring runs slower (1,000 ps at the signed-off line; some 1,330 ps with the
                                ;# wire loads doubled, where 1,000 ps gave 106 of the 125 the fit needs)
    variable hold_high 500.0    ;# ps of REF high in the reset cycle
    variable u_norm 80.0        ;# REF lead of the reset cycle and of the free run (CKV stopped: no edge)
    variable sweep {50 62 80 90};# the four intervals' REF leads, ps (the `tdc` bench's, but 90 for 92:
                                ;# a lead of 90 ps or less keeps the slot before it at 4 CKV periods)
    variable edge_u {-2 0 2}    ;# edge tests: REF 2 ps before, at and 2 ps after its CKV edge,
    variable ap_du {-0.5 0 0.5} ;# and 0.5 ps either side of flop 1's aperture
    variable span 5.0           ;# the edge tests' freeze points within +-2.5 steps of P0's rise
    variable fg_from 60.0       ;# the forcer opens 60 ps after REF's rise in conversions away from
                                ;# flop 1's aperture (the ring starts some 86 ps after it at ss)
    variable fg_after 150.0     ;# and closes 150 ps after the free run's REF fall (EN falls 87 ps after)
    variable place_tol 2.0      ;# steps: a frozen state this far from its planned freeze point fails the plan
    variable frac_tol 0.15      ;# steps: the fixed window's line value this far from a half step fails it
    # The plan's line: the nominal TDC at ss as this bench measured it (docs/notes/tdcn-bench-cost.md):
    # K (steps/ps) and offset b (steps) of A = K W + b, flop 1's aperture ua (REF lead, ps), the
    # ring's phase at the reset read (steps, s_r + 0.5), the free run's advance from it, K (len +
    # cfree), and dnear, the steps by which REF 0 to 20 ps before its CKV edge starts the ring
    # earlier than REF 50 to 90 ps before it (EN rises some 2.3 ps sooner after REF)
    variable plan_line [dict create k 0.233209 b 4.3232 ua 9.25 phi0 23.5 cfree -21.7 dnear 0.55]
    # The plan's line by wire-load scale (IWAGRO_WSCALE): 1 for the signed-off netlists, 2 for the
    # doubled-load study (the note "Wire loads doubled"), where the ring's step is some 5.7 ps, not 4.3
    variable plan_lines [dict create 1 $plan_line 2 [dict create k 0.175832 b 5.8152 ua 11.75 phi0 23.5 cfree -25.7 dnear 0.32 dlate 2.05]]
}

# The offset of x from a multiple of n2, in -n2/2 .. n2/2.
proc tdcn::centred {x n2} {
    set y [expr {fmod($x, $n2)}]
    if {$y < 0} { set y [expr {$y + $n2}] }
    if {$y > $n2 / 2.0} { set y [expr {$y - $n2}] }
    return $y
}

# All orders of a list.
proc tdcn::perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach p [tdcn::perms [lreplace $l $i $i]] { lappend out [concat [list [lindex $l $i]] $p] }
    }
    return $out
}

# The edge tests one after another: each test's own advance (steps, any multiple of 2N apart)
# moves the next test's freeze point. advs: the tests' advances in their given order. Returns
# {order targets}: the order (indices) whose freeze points, the first placed at will, span at most
# `span` steps and leave the smallest largest gap between neighbours (ties: the smaller span, then
# the first order found), and the freeze points (steps from P0's rise) centred on 0; an error when
# no order fits. last: the index of a test that comes last ("" for none).
proc tdcn::chain {advs n2 span {last ""}} {
    set best ""
    set idx {}
    for {set i 0} {$i < [llength $advs]} {incr i} { if {$i ne $last} { lappend idx $i } }
    foreach p [tdcn::perms $idx] {
        if {$last ne ""} { lappend p $last }
        set o 0.0; set offs [list 0.0]
        foreach i [lrange $p 1 end] {
            set o [expr {$o + [tdcn::centred [lindex $advs $i] $n2]}]
            lappend offs $o
        }
        set lo [tcl::mathfunc::min {*}$offs]; set hi [tcl::mathfunc::max {*}$offs]
        if {$hi - $lo > $span + 1e-9} continue
        set sorted [lsort -real $offs]
        set gap 0.0
        foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] { set gap [expr {max($gap, $b - $a)}] }
        set key [list $gap [expr {$hi - $lo}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0 0] - 1e-9 ||
            (abs([lindex $key 0] - [lindex $best 0 0]) <= 1e-9 && [lindex $key 1] < [lindex $best 0 1] - 1e-9)} {
            set shift [expr {-($hi + $lo) / 2.0}]
            set best [list $key $p [lmap x $offs { expr {$x + $shift} }]]
        }
    }
    if {$best eq ""} { error "tdcn: no order of the edge tests keeps their freeze points within $span steps" }
    return [lrange $best 1 2]
}

# Positioning windows (ps, one or two, each in tdc::wmin..wmax: REF 25 ps or more before its edge)
# whose advances (k W + b) add up to need steps modulo n2; empty when none do.
proc tdcn::pos_windows {need k b n2} {
    set lo $tdc::wmin; set hi $tdc::wmax
    foreach m {0 1 2 3} {
        set w [expr {($need + $m * $n2 - $b) / $k}]
        if {$w >= $lo && $w <= $hi} { return [list $w] }
    }
    set w1 [expr {($lo + $hi) / 2.0}]
    set rest [expr {fmod($need - $k * $w1 - 2.0 * $b, $n2)}]
    if {$rest < 0} { set rest [expr {$rest + $n2}] }
    foreach m {0 1 2 3} {
        set w [expr {($rest + $m * $n2) / $k}]
        if {$w >= $lo && $w <= $hi} { return [list $w1 $w] }
    }
    return {}
}

# The deck's cycles (tdc::plan_c specs) from the plan's line pl (dict k b ua phi0 cfree). Returns
# {specs wF len}: wF the fixed window, len the free run's length.
proc tdcn::plan {pl} {
    variable nF; variable free_min; variable free_steps; variable hold_high; variable u_norm; variable edge_u; variable ap_du
    variable span; variable fg_from; variable fg_after; variable sweep
    foreach key {k b ua phi0 cfree dnear} { set $key [dict get $pl $key] }
    set T $tdc::T; set n2 [expr {2 * $tdc::N}]
    set tests {}
    foreach u $edge_u { lappend tests [expr {double($u)}] }
    foreach du $ap_du { lappend tests [expr {$ua + $du}] }
    # REF at or inside flop 1's aperture is taken at the second CKV edge after it (as tdc::plan_conv)
    # REF 0 to 20 ps before its edge starts the ring dnear steps earlier than REF further ahead
    # the test 0.5 ps before the aperture, taken at the second edge, reads dlate steps more: flop 1
    # resolves late so near its decision (0 where the plan's line has no dlate)
    set dlate [expr {[dict exists $pl dlate] ? [dict get $pl dlate] : 0.0}]
    set advs [lmap u $tests { expr {$k * (($u > $ua ? $T : 2 * $T) + $u) + $b + ($u >= 0.0 && $u <= 20.0 ? $dnear : 0.0) + ($u <= $ua && $ua - $u <= 1.0 && $ua - $u > 0.01 ? $dlate : 0.0)} }]
    # the test at the aperture itself comes last: which edge takes REF there is not known before the
    # run, and its advance moves no other test's freeze point
    set at [lsearch -exact [lmap du $ap_du { expr {abs($du) < 1e-9} }] 1]
    set last [expr {$at < 0 ? "" : [llength $edge_u] + $at}]
    # Each test's conversion placing the next one's freeze point holds while a CKV period is close to
    # a whole ring cycle (58.3 of 62 steps with the signed-off wire loads). Where no order keeps the
    # freeze points within the span (44 steps a period with the wire loads doubled: a test moves the
    # next one's freeze by half a ring), a positioning conversion or two before each test after the
    # first place its freeze point, as tdc::plan_conv does (the tests in the given order, the one at
    # the aperture last; targets evenly over the span).
    set pos {}
    if {[catch {tdcn::chain $advs $n2 $span $last} ot]} {
        set order {}
        for {set i 0} {$i < [llength $tests]} {incr i} { if {$i ne $last} { lappend order $i } }
        if {$last ne ""} { lappend order $last }
        set nt [llength $order]
        set h [expr {$span / 2.0 - 0.25}]
        set targets [lmap j [lsearch -all $order *] { expr {$nt > 1 ? -$h + 2.0 * $h * $j / ($nt - 1) : 0.0} }]
        for {set j 1} {$j < $nt} {incr j} {
            set need [expr {fmod([lindex $targets $j] - [lindex $targets [expr {$j - 1}]] - [lindex $advs [lindex $order $j]], $n2)}]
            if {$need < 0} { set need [expr {$need + $n2}] }
            set ws [tdcn::pos_windows $need $k $b $n2]
            if {![llength $ws]} { error "tdcn: no positioning windows reach the freeze point of edge test $j ($ot)" }
            dict set pos $j $ws
        }
    } else {
        lassign $ot order targets
    }
    # the free run's length: the phase before the first test is its freeze point less its advance
    set i0 [lindex $order 0]
    set fmin [expr {max($free_min, $free_steps / $k)}]
    set need [expr {fmod([lindex $targets 0] - [lindex $advs $i0] - $phi0 - $k * ($fmin + $cfree), $n2)}]
    if {$need < 0} { set need [expr {$need + $n2}] }
    set len [expr {$fmin + $need / $k}]
    set specs [list [dict create kind hold u $u_norm hold 1 high $hold_high] \
                    [dict create kind free u $u_norm stop $len fg_after $fg_after]]
    set j 0
    foreach i $order t $targets {
        if {[dict exists $pos $j]} {
            foreach w [dict get $pos $j] { lappend specs [dict create kind pos u [expr {$w - $T}] fg_from $fg_from] }
        }
        incr j
        set u [lindex $tests $i]
        set s [dict create kind edge u $u target $t]
        # past the aperture: RT from the edge after B, REF down a period sooner (a 4-period slot)
        if {$u > $ua && $u <= 20.0} { dict set s early 1 }
        lappend specs $s
    }
    foreach u $sweep name {A B C D} { lappend specs [dict create kind $name u [expr {double($u)}] fg_from $fg_from] }
    set ws [lmap u $sweep { expr {$T + $u} }]
    set wF [tdc::half_step_window $k $b [expr {[lindex $ws 1] + 5.0}] [expr {[lindex $ws 2] - 5.0}]]
    for {set j 0} {$j < $nF} {incr j} { lappend specs [dict create kind F u [expr {$wF - $T}] fg_from $fg_from] }
    return [list $specs $wF $len]
}

# The line from the deck's free run and its four interval conversions (one advance each, to the
# next conversion's start). Returns the dict of tdc::cont_line with tau, kfree, d, free_rms,
# free_bad, pts, spread, xrms.
proc tdcn::line {ms} {
    set T $tdc::T; set N $tdc::N
    set free ""
    foreach c $ms { if {[dict get $c what] eq "free"} { set free $c } }
    if {$free eq ""} { error "tdcn: the deck has no free run" }
    set ev [lmap e [dict get $free freeev] { lassign $e t i d; list [expr {$t * 1e12}] $i $d }]
    set ff [tdc::free_fit $ev $N]
    set tau [dict get $ff tau]
    set adv [tdc::advances $ms $tau [dict get $ff d] en]
    lassign [tdc::line_points $ms $adv 1] pts spread se
    set line [tdc::cont_line $pts [expr {1.0 / $tau}]]
    set kl [expr {[dict get $line kfit] * $T}]
    if {abs($kl / ($T / $tau) - 1.0) > $tdc::kline_tol} {
        error "the line's K [format %.3f $kl] steps a CKV period is not the free run's [format %.3f [expr {$T / $tau}]]: the ring's phase does not carry from one conversion to the next"
    }
    set rms 0.0
    foreach x $adv { if {$x ne ""} { set rms [expr {max($rms, [dict get $x rms])}] } }
    return [dict merge $line [dict create tau $tau kfree [expr {$T / $tau}] d [dict get $ff d] free_rms [dict get $ff rms] \
        free_bad [dict get $ff bad] pts $pts spread $spread xrms $rms]]
}

# Did the plan hold on this run? ms: the cycles measured; line: tdcn::line; pl: the plan's line;
# wF: the fixed window. Returns a list of what did not (empty when it held).
proc tdcn::plan_held {ms line pl wF} {
    variable ap_du; variable place_tol; variable frac_tol
    set T $tdc::T; set n2 [expr {2 * $tdc::N}]
    set out {}
    set ua [dict get $pl ua]
    foreach c $ms {
        if {[dict get $c kind] ne "edge"} continue
        set st [dict get $c st]
        if {![dict get $st ok]} { lappend out "edge test at u = [format %.2f [dict get $c u]] ps: its frozen state is no ring state"; continue }
        set off [tdcn::centred [expr {[dict get $st s] + 0.5 - [dict get $c target]}] $n2]
        set du [expr {[dict get $c u] - $ua}]
        set side [expr {[dict get $c e] < 0 ? -1 : round(([dict get $c e] - [dict get $c B]) / $T)}]
        # the test at the aperture (the last) may take REF at either edge: its freeze is printed only
        set atside [expr {abs($du) <= 0.01 && $side != 2}]
        if {abs($off) > $place_tol && !$atside} {
            lappend out [format "edge test at u = %.2f ps froze at s = %d, %+.2f steps from its planned freeze point %+.2f" \
                [dict get $c u] [dict get $st s] $off [dict get $c target]]
        }
        # the tests either side of the aperture: REF taken at the edge after B (early) or the one after that
        if {abs($du) > 0.01 && abs($du) < 1.0} {
            set n $side
            set want [expr {$du > 0 ? 1 : 2}]
            if {$n != $want} {
                lappend out [format "edge test at u = %.2f ps (%+.2f ps from the plan's aperture %.2f ps): RT from CKV edge %d after B, not %d" \
                    [dict get $c u] $du $ua $n $want]
            }
        }
    }
    set v [expr {[dict get $line k] * $wF + [dict get $line b]}]
    set fr [expr {$v - floor($v)}]
    if {abs($fr - 0.5) > $frac_tol} {
        lappend out [format "the fixed window %.2f ps lies at %.4f steps of the line measured, not at a half step" $wF $v]
    }
    return $out
}

# What this run measured for the plan's line (printed when the plan did not hold, and for reference).
proc tdcn::measured_plan {ms line len pl} {
    set n2 [expr {2 * $tdc::N}]
    set k [dict get $line k]
    set hold ""; set free ""
    foreach c $ms {
        if {[dict get $c kind] eq "hold" && $hold eq ""} { set hold $c }
        if {[dict get $c kind] eq "free"} { set free $c }
    }
    set phi0 [expr {[dict get $hold st s] + 0.5}]
    # the free run's advance from the frozen states before and after it (nearest the plan's)
    set a [expr {[dict get $free st s] - [dict get $hold st s]}]
    set about [expr {[dict get $pl k] * ($len + [dict get $pl cfree])}]
    set a [expr {$a + $n2 * round(($about - $a) / $n2)}]
    set cfree [expr {$a / $k - $len}]
    # flop 1's decision from the edge tests: between the largest lead taken two edges late and the
    # smallest taken at the edge after B
    set late {}; set early {}
    foreach c $ms {
        if {[dict get $c kind] ne "edge" || [dict get $c e] < 0} continue
        set n [expr {round(([dict get $c e] - [dict get $c B]) / $tdc::T)}]
        if {$n == 2} { lappend late [dict get $c u] } elseif {$n == 1} { lappend early [dict get $c u] }
    }
    set ua [expr {[llength $late] && [llength $early] ? ([tcl::mathfunc::max {*}$late] + [tcl::mathfunc::min {*}$early]) / 2.0 : "?"}]
    # EN's rise after REF: the edge tests with REF 0 to 20 ps before its edge against the intervals
    set near {}; set far {}
    foreach c $ms {
        if {![dict exists $c en_up]} continue
        set ds [expr {[dict get $c en_up] - [dict get $c r]}]
        if {[dict get $c kind] eq "edge" && [dict get $c u] >= 0.0 && [dict get $c u] <= 20.0} { lappend near $ds }
        if {[dict get $c kind] in {A B C D}} { lappend far $ds }
    }
    set dnear [expr {[llength $near] && [llength $far] ? $k * ([tcl::mathop::+ {*}$far] / [llength $far] - [tcl::mathop::+ {*}$near] / [llength $near]) : "?"}]
    return [format "k %.6f b %.4f ua %s phi0 %.1f cfree %.1f dnear %s" $k [dict get $line b] $ua $phi0 $cfree \
        [expr {$dnear eq "?" ? "?" : [format %.2f $dnear]}]]
}

proc tdcn::main {} {
    variable plan_lines; variable nF
    set ctx [spice::context]
    set ws [dict get $ctx wscale]
    set wkey [expr {[string is double -strict $ws] && $ws == round($ws) ? int($ws) : $ws}]
    if {![dict exists $plan_lines $wkey]} {
        error "tdcn: no plan's line for wire-load scale $ws (tdcn::plan_lines has [join [dict keys $plan_lines] {, }])"
    }
    set vdd [dict get $ctx vdd]
    set t0 [clock seconds]
    spice::say "tdcn bench at corner [dict get $ctx corner] (vdd $vdd V, [dict get $ctx temp] C), N = $tdc::N, CKV 4 GHz, compressed slots, one deck; nominal transistors (no mismatch drawn); wire scale [dict get $ctx wscale]"
    spice::say "time step: forced to about [format %.1f [expr {$tdc::fper / 7.6}]] ps while the ring runs (from $tdcn::fg_from ps after REF's rise away from flop 1's aperture), elsewhere by the truncation error (chgtol $tdc::chgtol C), at most $tdc::tmax ps"
    set pl [dict get $plan_lines $wkey]
    lassign [tdcn::plan $pl] specs wF len
    set plan [tdc::plan_c $specs]
    spice::say [format "plan from the plan's line (K %.6f steps/ps, offset %.4f steps, aperture %.2f ps, phase at the reset read %.1f): free run %.1f ps, edge tests in the order %s, fixed window %.2f ps; %d cycles, %.2f ns" \
        [dict get $pl k] [dict get $pl b] [dict get $pl ua] [dict get $pl phi0] $len \
        [join [lmap c [dict get $plan cycles] { if {[dict get $c kind] ne "edge"} continue; format "%.2f/%+.2f" [dict get $c u] [dict get $c target] }] { }] \
        $wF [llength [dict get $plan cycles]] [expr {[dict get $plan tstop] / 1000.0}]]
    set dir [spice::rundir [file normalize [file join [dict get $ctx dir] tdcn]]]
    set f [open [dict get $ctx netlist]]; set net [read $f]; close $f
    set cells [file join $dir cells.sp]
    set f [open $cells w]; puts $f $net; close $f
    set f [open [dict get $ctx header]]; set hdr [read $f]; close $f
    set h [file join $dir header_nominal.sp]
    set f [open $h w]; puts $f $hdr; close $f
    set deck [tdc::write_deck $ctx $dir tdcn_nominal $h $cells $plan ""]
    variable result [dict create]
    tdc::pipeline [list [list N $deck]] 1 [list tdcn::on_done $plan $vdd]
    set cpu [expr {[dict exists $result cpu] ? [dict get $result cpu] : 0.0}]
    spice::say "bench run time [expr {[clock seconds] - $t0}] s wall; CPU time of its deck [format %.1f $cpu] s ([format %.2f [expr {$cpu / 60.0}]] minutes)[expr {[dict exists $result iters] ? ", [dict get $result iters] Newton iterations" : ""}]"
    if {[dict exists $result failed]} { error [dict get $result failed] }
    set ms [dict get $result ms]
    if {[catch {tdcn::line $ms} line]} {
        spice::say "NO LINE: $line; no running sum"
        spice::figure wrong_codes [tdc::noline_count $ms tdcn nominal "the deck's"] %d
        return
    }
    set held [tdcn::plan_held $ms $line $pl $wF]
    spice::say "measured for the plan's line: [tdcn::measured_plan $ms $line $len $pl]"
    if {[llength $held]} {
        error "the plan did not hold on this run (update tdcn::plan_lines at wire scale $ws from the line above): [join $held {; }]"
    }
    set r [tdcn::report $ms $line $wF]
    spice::figure wrong_codes [dict get $r wrong] %d
    if {[dict get $r acc] eq ""} {
        spice::say "acc_err_lsb not printed: the fixed interval gave no running sum"
        return
    }
    spice::figure acc_err_lsb [dict get $r acc]
    spice::figure step_ps [expr {1.0 / [dict get $line k]}]
}

proc tdcn::on_done {plan vdd tag deck log err} {
    variable result
    if {$err ne ""} { dict set result failed "the deck: $err"; return {} }
    dict set result cpu [tdc::cpu_times [file rootname [file normalize $deck]].log]
    if {[regexp -line {Total iterations\s*=\s*(\d+)} $log -> it]} { dict set result iters $it }
    if {[catch {tdc::read_run $deck $plan $vdd} ms]} { dict set result failed "the deck could not be read: $ms"; return {} }
    if {![info exists ::env(IWAGRO_TDC_KEEP)]} { file delete [file rootname $deck].raw }
    dict set result ms $ms
    return {}
}

# The run, printed and judged. Returns a dict wrong acc.
proc tdcn::report {ms line wF} {
    variable nF
    set T $tdc::T
    set k [dict get $line k]; set b [dict get $line b]
    spice::say "free run with EN held high: step [format %.4f [dict get $line tau]] ps, K = [format %.4f [dict get $line kfree]] steps a CKV period; crossings' scatter about the fit [format %.3f [dict get $line free_rms]] step, out of order [dict get $line free_bad]; ring INL (each position's offset) [format %.2f [expr {[tcl::mathfunc::max {*}[dict get $line d]] - [tcl::mathfunc::min {*}[dict get $line d]]}]] step peak to peak"
    spice::say "continuous advance at each interval (steps at window ps, one conversion each, EN rise to EN rise): [join [lmap {w a} [dict get $line pts] {format {%.4f at %.2f} $a $w}] {, }]; intercepts' scatter at most [format %.3f [dict get $line xrms]] step"
    spice::say "line A = K W + b, K from the free run: [format %.6f $k] steps/ps; offset [format %.2f [expr {$b / $k}]] ps ([format %.4f $b] steps) from the intervals; the slope through the intervals [format %.4f [expr {[dict get $line kfit] * $T}]] steps a CKV period ([format %+.3f [expr {100.0 * ([dict get $line kfit] / $k - 1.0)}]] %); bow (each interval less the line) [join [lmap x [dict get $line bow] {format %+.4f $x}] { }] steps"
    set j [tdc::judge $ms $k $b]
    set lineF [expr {$k * $wF + $b}]
    set codes [dict get $j codesF]
    set acc ""
    if {[llength $codes] != $nF} {
        spice::say "the fixed interval gave [llength $codes] valid codes of $nF: no running sum"
    } else {
        set acc [tdc::acc_err $codes $lineF]
        set mean [expr {[tcl::mathop::+ {*}$codes] / double($nF)}]
        set adv [tdc::advances $ms [dict get $line tau] [dict get $line d] en]
        set as {}
        foreach c $ms x $adv { if {[dict get $c kind] eq "F" && $x ne ""} { lappend as [dict get $x A] } }
        set own "not measured"
        if {[llength $as]} {
            set ma [expr {[tcl::mathop::+ {*}$as] / double([llength $as])}]
            set own [format "%.4f steps (%d conversions; less the line %+.4f); running-sum error against it %.3f steps" $ma [llength $as] [expr {$ma - $lineF}] [tdc::acc_err $codes $ma]]
        }
        spice::say "fixed window [format %.2f $wF] ps (measured [format %.2f [lindex [dict get $j wF] 0]]), line [format %.4f $lineF] steps, mean code [format %.4f $mean]; its own continuous advance $own; running-sum error [format %.3f $acc] steps over $nF"
        spice::say "fixed interval codes: [join $codes { }]"
    }
    set ea [dict get $j edgesA]; set eb [dict get $j edgesB]
    spice::say "ring edges against counts (R14): P0 rose [lindex $ea 0] times, CA stepped [lindex $ea 1]; P15 rose [lindex $eb 0] times, CB stepped [lindex $eb 1]; edges lost: A [dict get $j lostA], B [dict get $j lostB]; CA/CB disagreements [dict get $j disagree]; reset reads [dict get $j resets]"
    spice::say "EN/ENB skew (R16, ENB less EN at VDD/2): start [format %+.2f [dict get $j skew_start]] ps, stop [format %+.2f [dict get $j skew_stop]] ps; frozen state less running state at the freeze: worst [dict get $j decode] steps; frozen states that are no ring state [dict get $j bubbles], running states at the freeze that are none [dict get $j run_bad]"
    if {[llength [dict get $j first]]} { spice::say "first conversion after the reset (not judged): [join [dict get $j first] {; }]" }
    spice::say "edge tests (REF lead, window, freeze point planned from P0's rise, frozen state, P0, counter read, code less line): [join [tdc::edge_cover $ms $k $b] {; }]"
    set nw [dict get $j wrong]
    spice::say "wrong codes $nw"
    foreach w [lrange [dict get $j why] 0 19] { spice::say "  $w" }
    if {[llength [dict get $j why]] > 20} { spice::say "  ... and [expr {[llength [dict get $j why]] - 20}] more" }
    return [dict create wrong $nw acc $acc]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { tdcn::main }
}

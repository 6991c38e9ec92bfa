# instage.tcl: the `instage` bench (design review R19): the input stage's margin at the loop's lock
# point, at the DCO's highest frequency, 4.5 GHz (FCW 18: eighteen CKV periods a REF period).
#
# At lock the logic holds eps = dG / K_TDC - 1 at 1/2 (the architecture, "One reference cycle"):
# the ring runs 1.5 DCO periods a conversion. With the line of the TDC, dG = k (W + offset), W the
# window from REF's rise to RT's launching CKV edge, that puts REF u_lock = T/2 - offset ps before
# the CKV edge that flop 1 samples it on. The figure is
#   ref_margin_ps = u_lock - u_a,
# the time from REF's rise at flop 1's input to that CKV rise, less flop 1's aperture: u_a is the
# REF lead at which flop 1's decision moves to the next edge, found by a scan of REF across the
# edge as the `tdc` bench finds it.
#
# The TDC's transistors (spice/tdc.sp) at one corner, mismatch seed 101 (delvtrand, 15 mV sigma;
# the other seven of the eight with IWAGRO_INSTAGE_SEEDS, a designing run), one deck a seed through
# bench/tdc_conv.sp, the time step as in the `tdc` bench. Conversions come at the compressed slots of
# the `tdc` bench's decks (tdc::plan_c: the next REF as soon as RT has fallen, 4 or 5 CKV periods,
# 0.9 to 1.1 ns, the state read 30 ps before the next REF) rather than the product's 4 ns, as the
# architecture's TDC plan does (section "Simulation cost and CI's time"); uniform slots of N periods
# through tdc::plan run with IWAGRO_INSTAGE_SLOT=N (a designing run: 6 is the slot the bench used until
# 2026-12-22, 18 the product's spacing), compared in docs/notes/clk-bench-cost.md.
# The deck (12 cycles, 13.6 ns): a scan of REF at 11, 8 and 5 ps before the edge, with TRST high from
# the start, so that the ring rests in its reset state and its cycles need no forced steps (flop 1
# decides between 8 and 11 ps at ss and between 5 and 8 at ff, as the scan from 14 to 2 ps found);
# TRST released in the last scan cycle after RT's rise, so EN stays low (checked: no EN rise in a scan
# cycle); one conversion from the reset state (not used); 4 conversions at each of two windows, 1.25
# and 1.75 T (the landed pair), that bracket the lock point (about 1.38 T at ss, 1.45 T at ff). The
# figure's precision is some 6 ps, set by the line's quantised codes (docs/notes/clk-bench-cost.md).
# Cost (docs/notes/instage-bench-cost.md): about half of it the ring running with its forced steps,
# the rest the CKV periods with the ring frozen (some 45 time points each).
# Figure: ref_margin_ps (smallest over the seeds run).

set here [file dirname [file normalize [info script]]]
source [file join $here tdc.tcl]

namespace eval instage {
    variable f 4.5e9
    # one of the eight seeds, for CI's time (docs/notes/clk-bench-cost.md); the others with
    # IWAGRO_INSTAGE_SEEDS, a designing run
    variable seeds {101}
    variable jobs 1             ;# decks at once: one (design review R29)
    variable nconv 4            ;# conversions at each line point
    variable line_u {0.25 0.75} ;# line points: REF leads in CKV periods (windows 1.25 and 1.75 T)
    # the slots: "" for tdc::plan_c's (4 or 5 CKV periods, 0.9 to 1.1 ns at 4.5 GHz, as the `tdc`
    # bench's decks); N for N periods each through tdc::plan (IWAGRO_INSTAGE_SLOT, a designing run:
    # 6 the slot the bench used until 2026-12-22, 18 the product's 4 ns)
    variable slot ""
    variable scan_u {11 8 5}
    # the scan by wire-load scale (IWAGRO_WSCALE): with the wire loads doubled flop 1 decided beyond
    # 11 ps at ss (REF at 11, 8 and 5 ps all taken at the second edge; the `tdc` bench at 4 GHz found
    # 11 to 13 ps against 9 with the signed-off loads: the note "Wire loads doubled"), so the study's
    # scan reaches 17 ps and keeps 8 and 5 for ff
    variable scan_by_wscale [dict create 1 $scan_u 2 {17 14 11 8 5}]
    variable state
    variable dir
}

# A seed's deck: a reset cycle and the scan (REF leads in ps) with TRST held high, so that EN stays
# low and the ring rests in its reset state while flop 1 and flop 2 make RT as ever (the input
# stage's own note on TRST); TRST released at the last scan's REF fall; one conversion that brings
# the ring from its reset state into its running residue (not used); then the two line points
# (leads in periods).
proc instage::plan1 {T n us {lu {0.25 0.75}}} {
    if {![llength $us]} { error "instage: no scan" }
    set specs [list [dict create kind hold u 100.0]]
    foreach u [lrange $us 0 end-1] { lappend specs [dict create kind scan u [expr {double($u)}]] }
    lappend specs [dict create kind scan u [expr {double([lindex $us end])}] at_fall release]
    lappend specs [dict create kind norm u [expr {[lindex $lu 0] * $T}]]
    foreach name {A B} x $lu {
        for {set i 0} {$i < $n} {incr i} { lappend specs [dict create kind $name u [expr {$x * $T}]] }
    }
    return $specs
}

# The same at tdc::plan_c's compressed slots: no reset cycle of its own (TRST is high from the start
# and through the scan, so the scan's cycles hold the ring in reset); TRST released in the last scan
# cycle 15 ps before REF falls (after RT has risen, so EN stays low), which tdc::plan_c puts 0.75 T
# after the edge that may launch RT (the second after B for a lead of 20 ps or less).
proc instage::plan_c_specs {T n us {lu {0.25 0.75}}} {
    if {![llength $us]} { error "instage: no scan" }
    set specs {}
    foreach u [lrange $us 0 end-1] { lappend specs [dict create kind scan u [expr {double($u)}]] }
    set u [expr {double([lindex $us end])}]
    set x [expr {($u > 20.0 ? 1.75 : 2.75) * $T + $u - 15.0}]
    lappend specs [dict create kind scan u $u release $x]
    lappend specs [dict create kind norm u [expr {[lindex $lu 0] * $T}]]
    foreach name {A B} x $lu {
        for {set i 0} {$i < $n} {incr i} { lappend specs [dict create kind $name u [expr {$x * $T}]] }
    }
    return $specs
}

# The ring must rest through the scan: no EN rise in a scan cycle (from the last read to its own),
# or TRST's release came before RT rose and the scan's last conversion ran the ring.
proc instage::at_rest {ms} {
    foreach c $ms {
        if {[dict get $c kind] eq "scan" && [llength [dict get $c enup]]} {
            error "instage: EN rose in the scan cycle at u = [format %.2f [dict get $c u]] ps (at [join [lmap t [dict get $c enup] {format %.1f $t}] {, }] ps): the ring did not rest"
        }
    }
    return {}
}

# The line from the deck (two points) and the bracket of the decision; the lock point. T in ps.
proc instage::line_of {cs T} {
    set pts {}
    set all {}
    foreach name {A B} {
        set codes {}; set ws {}
        foreach c $cs {
            if {[dict get $c kind] ne $name || [dict get $c what] ne "ref" || [dict get $c code] eq ""} continue
            if {![tdc::valid_window [dict get $c W]]} continue
            lappend codes [dict get $c code]
            lappend ws [dict get $c W]
        }
        if {[llength $codes] < 3} { error "instage: line point $name has [llength $codes] valid conversions" }
        lappend pts [expr {[tcl::mathop::+ {*}$ws] / double([llength $ws])}] [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
        lappend all $codes
    }
    lassign [tdc::fit_line $pts] k b
    if {$k <= 0} { error "instage: the line's slope $k steps/ps is not positive" }
    lassign [instage::bracket $cs $T] lo hi
    # k (W + b/k) = 1.5 k T at lock
    set ulock [expr {0.5 * $T - $b / $k}]
    return [dict create k $k b $b lo $lo hi $hi ua [expr {($lo + $hi) / 2.0}] ulock $ulock pts $pts codes $all]
}

# The scan conversions of a run as pairs {u j ...}: the REF lead (ps) and which CKV edge after B
# launched RT (1 or 2; -1 when no RT was seen).
proc instage::scan_pairs {cs T} {
    set out {}
    foreach c $cs {
        if {[dict get $c kind] ne "scan"} continue
        lappend out [dict get $c u] [expr {[dict get $c e] < 0 ? -1 : round(([dict get $c e] - [dict get $c B]) / $T)}]
    }
    return $out
}

# The REF leads either side of flop 1's decision {lo hi}, from scan pairs {u j ...} (of one run or
# of both): hi the least lead whose RT came from the first CKV edge after B, lo the greatest lead
# whose RT came from the second. Every lead above the decision must give 1 and every lead below it
# 2; anything else (no RT, another edge, a 1 below a 2) is an error, never a guess.
proc instage::split {pairs} {
    set hi ""; set lo ""
    set txt {}
    foreach {u j} [lsort -real -decreasing -stride 2 -index 0 $pairs] {
        lappend txt [format %.2f $u] $j
        if {$j == 1} {
            if {$lo ne ""} { error "instage: flop 1's decision is not one point over the scan (REF lead, edge after B: $txt ...)" }
            set hi $u
        } elseif {$j == 2} {
            if {$lo eq ""} { set lo $u }
        } else {
            error "instage: a scan conversion at u = [format %.2f $u] ps launched RT from edge $j after B"
        }
    }
    if {$hi eq "" || $lo eq ""} { error "instage: flop 1's decision did not move across the scan (REF lead, edge after B: $txt)" }
    return [list $lo $hi]
}

# The decision bracket of one run's scan.
proc instage::bracket {cs T} {
    return [instage::split [instage::scan_pairs $cs $T]]
}

# The decision point: the middle of its bracket.
proc instage::decision {cs T} {
    lassign [instage::bracket $cs $T] lo hi
    return [expr {($lo + $hi) / 2.0}]
}

# tdc::plan at the bench's slot: the REF period of tdc::plan set to slot CKV periods for this call
# (and put back), and checked on the plan it returns (REF rises slot periods apart and is high half
# of them), so that a change in tdc.tcl cannot leave the product's spacing in place unseen.
proc instage::plan_at {specs T slot} {
    set was $tdc::Tref
    set tdc::Tref [expr {$slot * $T}]
    set bad [catch {tdc::plan $specs} plan]
    set tdc::Tref $was
    if {$bad} { error $plan }
    set cyc [dict get $plan cycles]
    for {set i 1} {$i < [llength $cyc]} {incr i} {
        set a [lindex $cyc [expr {$i - 1}]]; set c [lindex $cyc $i]
        if {abs([dict get $c B] - [dict get $a B] - $slot * $T) > 1e-6} { error "instage: tdc::plan put cycles [expr {[dict get $c B] - [dict get $a B]}] ps apart, not the slot's [expr {$slot * $T}]" }
    }
    foreach c $cyc {
        if {abs([dict get $c f] - [dict get $c r] - $slot * $T / 2.0) > 1e-6} { error "instage: tdc::plan holds REF high [expr {[dict get $c f] - [dict get $c r]}] ps, not half the slot" }
    }
    return $plan
}

proc instage::on_done {ctx T tag deck log err} {
    variable state
    lassign $tag seed run
    # the run's own time: tdc_conv's .control block prints its transient analysis time
    if {[regexp -line {Transient analysis time\s*=\s*([0-9.eE+-]+)} $log -> el]} {
        dict lappend state elapsed [file tail $deck] $el
    } else {
        dict lappend state elapsed [file tail $deck] ?
    }
    # its CPU time (user + system), from the shell's `times` beside the log (the runner's)
    dict lappend state cpu [file tail $deck] [tdc::cpu_times [file rootname $deck].log]
    if {$err ne ""} {
        dict lappend state failed "seed $seed: $err"
        return {}
    }
    if {[catch {
        # the `tdc` bench's reader: at compressed slots it also fails the run when RT is still
        # high 5 ps before a REF rise
        set ms [tdc::read_run $deck [dict get $state plan $seed] [dict get $ctx vdd]]
        instage::at_rest $ms
    } e]} {
        dict lappend state failed "seed $seed: $e"
        return {}
    }
    file delete [file rootname $deck].raw
    if {[catch {instage::line_of $ms $T} line]} {
        dict lappend state failed "seed $seed: $line"
        return {}
    }
    dict set state line $seed $line
    return {}
}

proc instage::main {} {
    variable f; variable seeds; variable jobs; variable nconv; variable state; variable dir
    variable slot; variable scan_u; variable line_u; variable scan_by_wscale
    set t0 [clock seconds]
    set T [expr {1e12 / $f}]
    # the TDC bench's stimulus at 4.5 GHz, edges on a grid of T
    set tdc::T $T
    set tdc::t0 [expr {5 * $T}]
    set ctx [spice::context]
    set vdd [dict get $ctx vdd]
    set ws [dict get $ctx wscale]
    set wkey [expr {[string is double -strict $ws] && $ws == round($ws) ? int($ws) : $ws}]
    if {![dict exists $scan_by_wscale $wkey]} {
        error "instage: no scan for wire-load scale $ws (instage::scan_by_wscale has [join [dict keys $scan_by_wscale] {, }])"
    }
    set scan_u [dict get $scan_by_wscale $wkey]
    set partial {}
    if {[info exists ::env(IWAGRO_INSTAGE_SEEDS)]} { set seeds $::env(IWAGRO_INSTAGE_SEEDS); lappend partial "seeds $seeds" }
    if {[info exists ::env(IWAGRO_INSTAGE_SLOT)]} { set slot $::env(IWAGRO_INSTAGE_SLOT); lappend partial "a slot of $slot CKV periods" }
    if {$slot ne "" && (![string is integer -strict $slot] || $slot < 6)} { error "instage: a slot of $slot CKV periods; at least 6 (REF high long enough for the longest window and its RT)" }
    set dir [spice::rundir [file normalize [file join [dict get $ctx dir] instage]]]
    set state [dict create failed {} elapsed {} cpu {}]
    spice::say "instage bench at corner [dict get $ctx corner] (vdd $vdd V, [dict get $ctx temp] C): CKV [format %.2f [expr {$f / 1e9}]] GHz (T = [format %.2f $T] ps), [expr {$slot eq "" ? "tdc::plan_c's compressed slots (4 or 5 CKV periods)" : "a conversion every $slot CKV periods ([format %.3f [expr {$slot * $T / 1000.0}]] ns, REF high half of it)"}]; mismatch delvtrand, agauss sigma [expr {$tdc::sigma * 1000}] mV, seeds [join $seeds {, }]; wire scale [dict get $ctx wscale]; one deck a seed, $jobs at a time"
    set fh [open [dict get $ctx netlist]]; set net [read $fh]; close $fh
    lassign [spice::mismatch_netlist $net $tdc::sigma] mnet ndev
    set fh [open [file join $dir cells_mismatch.sp] w]; puts $fh $mnet; close $fh
    set fh [open [dict get $ctx header]]; set hdr [read $fh]; close $fh
    set items {}
    foreach seed $seeds {
        set h [file join $dir header_$seed.sp]
        set fh [open $h w]; puts $fh [spice::seeded_header $hdr $seed]; close $fh
        if {$slot eq ""} {
            set plan [tdc::plan_c [instage::plan_c_specs $T $nconv $scan_u $line_u]]
        } else {
            set plan [instage::plan_at [instage::plan1 $T $nconv $scan_u $line_u] $T $slot]
        }
        dict set state plan $seed $plan
        lappend items [list [list $seed 1] [tdc::write_deck $ctx $dir line_$seed $h [file join $dir cells_mismatch.sp] $plan ""]]
    }
    tdc::pipeline $items $jobs [list instage::on_done $ctx $T]
    set tsum 0.0
    foreach {d el} [dict get $state elapsed] { if {$el ne "?"} { set tsum [expr {$tsum + $el}] } }
    spice::say "ngspice time by deck (each run's transient analysis time, s; ? where the log has none): [dict get $state elapsed]; [format %.1f $tsum] s in all"
    spice::say "ngspice CPU time by deck (user + system, s; -1 where it was not read): [dict get $state cpu]"
    if {[llength [dict get $state failed]]} { error "[llength [dict get $state failed]] failures: [join [dict get $state failed] {; }]" }
    set worst ""
    foreach seed $seeds {
        set line [dict get $state line $seed]
        set m [expr {[dict get $line ulock] - [dict get $line ua]}]
        set kT [expr {[dict get $line k] * $T}]
        spice::say "seed $seed: line points (W ps, mean code) [join [lmap x [dict get $line pts] {format %.3f $x}] { }] (codes A [join [lindex [dict get $line codes] 0] {, }]; B [join [lindex [dict get $line codes] 1] {, }]): [format %.5f [dict get $line k]] steps/ps, offset [format %.2f [expr {[dict get $line b] / [dict get $line k]}]] ps; K_TDC [format %.2f $kT] steps a DCO period; lock point: REF [format %.2f [dict get $line ulock]] ps before the CKV edge; flop 1 decides between u = [format %.2f [dict get $line lo]] and [format %.2f [dict get $line hi]] ps; margin to this edge [format %.2f $m] ps, to the edge before [format %.2f [expr {$T - $m}]] ps"
        if {$worst eq "" || $m < $worst} { set worst $m }
    }
    spice::say "bench run time [expr {[clock seconds] - $t0}] s wall, $jobs deck at a time"
    if {[llength $partial]} { spice::say "a designing run ([join $partial {, }]): no figure is printed"; return }
    spice::figure ref_margin_ps $worst
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { instage::main }
}

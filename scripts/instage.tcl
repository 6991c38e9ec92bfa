# instage.tcl: the `instage` bench (design review R19): the input stage's margin at the loop's lock
# point, at the DCO's highest frequency, 4.5 GHz (FCW 18: eighteen CKV periods a REF period).
#
# At lock the logic holds eps = dG / K_TDC - 1 at 1/2 (the architecture, "One reference cycle"):
# the ring runs 1.5 DCO periods a conversion. With the line of the TDC, dG = k (W + offset), W the
# window from REF's rise to RT's launching CKV edge, that puts REF u_lock = T/2 - offset ps before
# the CKV edge that flop 1 samples it on. The figure is
#   ref_margin_ps = u_lock - u_a,
# the time from REF's rise at flop 1's input to that CKV rise, less flop 1's aperture: u_a is the
# REF lead at which flop 1's decision moves to the next edge (negative: flop 1 still takes REF a
# few ps after the edge), found by a scan of REF across the edge as the `tdc` bench finds it.
#
# The TDC's transistors (spice/tdc.sp) at one corner, two mismatch seeds (delvtrand, 15 mV sigma),
# two decks a seed through bench/tdc_conv.sp, the time step as in the `tdc` bench:
#   1. a reset released at a REF fall, 4 conversions at each of two windows (1.25 and 1.75 T) for
#      the line, and a scan of REF from 16 to 2 ps before the edge, 2 ps apart (flop 1 decides
#      about 9 ps before it at ss);
#   2. 4 conversions with REF at the lock point (eps printed), and a scan 0.25 ps apart over 2 ps
#      about the first scan's decision point.
# Figures: ref_margin_ps (smallest over seeds), eps_lock (the mean eps at the lock point of the
# seed with the smallest margin).

set here [file dirname [file normalize [info script]]]
source [file join $here tdc.tcl]

namespace eval instage {
    variable f 4.5e9
    # two of the eight seeds, for CI's time (docs/notes/tdc-ci-cost.md); the others with
    # IWAGRO_INSTAGE_SEEDS
    variable seeds {101 202}
    variable jobs 1             ;# decks at once (IWAGRO_INSTAGE_JOBS): one, as the `tdc` bench
                                ;# keeps its own few, for CI's loop runs (docs/notes/tdc-ci-cost.md)
    variable nconv 4
    variable state
    variable dir
}

# Run 1 of a seed: REF leads (ps) of the two line points and the coarse scan.
proc instage::plan1 {T n} {
    set specs [list [dict create kind hold u 100.0 at_fall release] [dict create kind norm u 100.0]]
    foreach name {A B} u [list [expr {0.25 * $T}] [expr {0.75 * $T}]] {
        for {set i 0} {$i < $n} {incr i} { lappend specs [dict create kind $name u $u] }
    }
    foreach u {16 14 12 10 8 6 4 2} { lappend specs [dict create kind scan u [expr {double($u)}]] }
    return $specs
}

# Run 2: REF at the lock point, then a fine scan about the coarse decision point ua.
proc instage::plan2 {ulock ua n} {
    set specs [list [dict create kind hold u 100.0 at_fall release] [dict create kind norm u 100.0]]
    for {set i 0} {$i < $n} {incr i} { lappend specs [dict create kind lock u $ulock] }
    for {set d 1.0} {$d >= -1.0} {set d [expr {$d - 0.25}]} { lappend specs [dict create kind scan u [expr {$ua + $d}]] }
    return $specs
}

# The line from run 1 (two points) and the coarse decision point; the lock point. T in ps.
proc instage::line_of {cs T} {
    set pts {}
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
    }
    lassign [tdc::fit_line $pts] k b
    if {$k <= 0} { error "instage: the line's slope $k steps/ps is not positive" }
    set ua [instage::decision $cs $T]
    # k (W + b/k) = 1.5 k T at lock
    set ulock [expr {0.5 * $T - $b / $k}]
    return [dict create k $k b $b ua $ua ulock $ulock pts $pts]
}

# The REF lead where RT's launching edge moves from the second CKV edge after B to the third:
# between the last scan point taken at B and the first that is not.
proc instage::decision {cs T} {
    set prev ""
    set scan {}
    foreach c $cs {
        if {[dict get $c kind] ne "scan"} continue
        set j [expr {[dict get $c e] < 0 ? -1 : round(([dict get $c e] - [dict get $c B]) / $T)}]
        lappend scan [format %.2f [dict get $c u]] $j
        if {$prev ne "" && [lindex $prev 1] == 1 && $j == 2} {
            return [expr {([lindex $prev 0] + [dict get $c u]) / 2.0}]
        }
        set prev [list [dict get $c u] $j]
    }
    error "instage: flop 1's decision did not move across the scan (REF lead, edge after B: $scan)"
}

proc instage::on_done {ctx T tag deck log err} {
    variable state; variable dir; variable nconv
    lassign $tag seed run
    if {$err ne ""} {
        dict lappend state failed "seed $seed, run $run: $err"
        return {}
    }
    if {[catch {
        set r [raw::open_file [file rootname $deck].raw]
        set ms [tdc::classify [tdc::measure $r [dict get $state plan $seed $run] [dict get $ctx vdd]]]
        unset r
    } e]} {
        dict lappend state failed "seed $seed, run $run: $e"
        return {}
    }
    file delete [file rootname $deck].raw
    if {$run == 1} {
        if {[catch {instage::line_of $ms $T} line]} {
            dict lappend state failed "seed $seed: $line"
            return {}
        }
        dict set state line $seed $line
        set plan [tdc::plan [instage::plan2 [dict get $line ulock] [dict get $line ua] $nconv]]
        dict set state plan $seed 2 $plan
        set d [tdc::write_deck $ctx $dir lock_$seed [file join $dir header_$seed.sp] [file join $dir cells_mismatch.sp] $plan ""]
        return [list [list [list $seed 2] $d]]
    }
    dict set state ms $seed $ms
    return {}
}

proc instage::main {} {
    variable f; variable seeds; variable jobs; variable nconv; variable state; variable dir
    set t0 [clock seconds]
    set T [expr {1e12 / $f}]
    # the TDC bench's stimulus at 4.5 GHz: eighteen CKV periods a REF period, edges on a grid of T
    set tdc::T $T
    set tdc::t0 [expr {5 * $T}]
    set ctx [spice::context]
    set vdd [dict get $ctx vdd]
    if {[info exists ::env(IWAGRO_INSTAGE_JOBS)]} { set jobs $::env(IWAGRO_INSTAGE_JOBS) }
    set partial {}
    if {[info exists ::env(IWAGRO_INSTAGE_SEEDS)]} { set seeds $::env(IWAGRO_INSTAGE_SEEDS); lappend partial "seeds $seeds" }
    set dir [spice::rundir [file normalize [file join [dict get $ctx dir] instage]]]
    set state [dict create failed {}]
    spice::say "instage bench at corner [dict get $ctx corner] (vdd $vdd V, [dict get $ctx temp] C): CKV [format %.2f [expr {$f / 1e9}]] GHz (T = [format %.2f $T] ps), REF 250 MHz; mismatch delvtrand, agauss sigma [expr {$tdc::sigma * 1000}] mV, seeds [join $seeds {, }]; $jobs decks at once"
    set fh [open [dict get $ctx netlist]]; set net [read $fh]; close $fh
    lassign [tdc::mismatch_netlist $net $tdc::sigma] mnet ndev
    set fh [open [file join $dir cells_mismatch.sp] w]; puts $fh $mnet; close $fh
    set fh [open [dict get $ctx header]]; set hdr [read $fh]; close $fh
    set items {}
    foreach seed $seeds {
        set h [file join $dir header_$seed.sp]
        set fh [open $h w]; puts $fh [tdc::seeded_header $hdr $seed]; close $fh
        set plan [tdc::plan [instage::plan1 $T $nconv]]
        dict set state plan $seed 1 $plan
        lappend items [list [list $seed 1] [tdc::write_deck $ctx $dir line_$seed $h [file join $dir cells_mismatch.sp] $plan ""]]
    }
    tdc::pipeline $items $jobs [list instage::on_done $ctx $T]
    if {[llength [dict get $state failed]]} { error "[llength [dict get $state failed]] failures: [join [dict get $state failed] {; }]" }
    set worst ""
    foreach seed $seeds {
        set line [dict get $state line $seed]
        set ms [dict get $state ms $seed]
        set ua [instage::decision $ms $T]
        set ulock [dict get $line ulock]
        set codes {}
        foreach c $ms { if {[dict get $c kind] eq "lock" && [dict get $c what] eq "ref" && [dict get $c code] ne ""} { lappend codes [dict get $c code] } }
        if {![llength $codes]} { error "seed $seed: no valid conversion at the lock point" }
        set kT [expr {[dict get $line k] * $T}]
        set eps [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes]) / $kT - 1.0}]
        set m [expr {$ulock - $ua}]
        spice::say "seed $seed: line [format %.5f [dict get $line k]] steps/ps, offset [format %.2f [expr {[dict get $line b] / [dict get $line k]}]] ps; K_TDC [format %.2f $kT] steps a DCO period; lock point: REF [format %.2f $ulock] ps before the CKV edge, codes [join $codes { }], eps [format %.3f $eps]; flop 1 decides at u = [format %.2f $ua] ps (coarse [format %.2f [dict get $line ua]]); margin to this edge [format %.2f $m] ps, to the edge before [format %.2f [expr {$T - $m}]] ps"
        if {$worst eq "" || $m < [lindex $worst 0]} { set worst [list $m $eps] }
    }
    spice::say "bench run time [expr {[clock seconds] - $t0}] s wall, $jobs decks at once"
    if {[llength $partial]} { spice::say "a designing run ([join $partial {, }]): no figure is printed"; return }
    spice::figure ref_margin_ps [lindex $worst 0]
    spice::figure eps_lock [lindex $worst 1]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { instage::main }
}

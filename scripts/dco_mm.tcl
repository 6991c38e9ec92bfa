# dco_mm.tcl: the `dco_mm` sign-off bench: the DCO's range under threshold mismatch on its bias.
# The specification asks for 3.0 to 4.5 GHz at every corner (the transistor DCO bench) and takes
# mismatch as a threshold offset of 15 mV sigma (section "Passives, parasitics and mismatch"). The
# `dco` bench judges the range with nominal transistors; here every FinFET of dco_bias and the two
# header FinFETs of each ring stage (dco_stage's devices whose gate is VBP) draw an offset, nothing
# else does (the ring's own devices move its frequency little beside the current that the header
# gives it: docs/notes/dco-bias-mismatch.md).
#
# Each seed is one deck (scripts/lib/dco.tcl's dco::deck: DCO, bias and both buffers with the dco
# bench's loads, bench/dco_run.sp) with the corner header's `.option seed=` replaced: band 0 /
# fine 511 held from the operating point, read settled; then band 31 / fine 0 read jump_ns after
# the jump. Per seed it prints both frequencies, the supply current, VBP and the ring rail, and
# whether the seed misses 3.0 to 4.5 GHz; then the figures f_high_min_ghz (the least reading at
# (0, 511) over the seeds), f_low_max_ghz (the greatest at (31, 0)) and seeds_missing. One deck at
# a time (design review R29). A seed whose deck fails, or whose window holds no whole period even
# at the longest window, is reported, the other seeds are still run, and the bench then exits 1
# with no figure: a figure is never taken over fewer seeds than the list.
#
#   tclsh scripts/dco_mm.tcl      the bench (through signoff: signoff sim signoff/iwagro.toml dco_mm --corner C)

source [file join [file dirname [info script]] lib dco.tcl]

namespace eval mm {
    variable span_lo 3.0e9
    variable span_hi 4.5e9
    # the specification's mismatch: a threshold offset of 15 mV sigma
    variable sigma 0.015
    # fixed seeds: fourteen at the typical corner, six at the slow and the fast one
    variable seeds {tt {101 202 303 404 505 606 707 808 909 1010 1111 1212 1313 1414}
                    ss {101 202 303 404 505 606}
                    ff {101 202 303 404 505 606}}
    # From the operating point VBP is held by 1 nF until vbp_hold_ns (the dco bench's short hold:
    # the ring's start would otherwise kick it), and (0, 511) is read from prelude_ns, as the dco
    # bench reads its drift decks; (31, 0) jump_ns after the jump to it (the dco bench's settle
    # after a large jump).
    variable vbp_hold_ns 1.0
    variable prelude_ns 2.5
    variable jump_ns 4.0
    # Windows: win_periods periods of the floor frequency, read over one whole period (dco::deck's
    # read cross: from the window's first zero crossing to its third), so that any ring at or above
    # the floor reads one. A mismatched bias moves the ring by a factor of two or more (0.25 to
    # 6.9 GHz at tt, band 11 in docs/notes/dco-bias-mismatch.md), so the first deck's windows serve
    # down to 0.6 GHz; a window that holds no whole period is never read: the seed runs again with
    # the next floor's longer windows, and after the last it fails.
    variable floors {0.6e9 0.15e9}
    variable win_periods 1.6
    # Steps: 55 a cycle at the deck's top frequency (dco::deck), first f_top; a seed that reads
    # above the top runs again with step_margin times its reading as the top.
    variable f_top 10.0e9
    variable step_margin 1.05
    # the most decks a seed may take (the window's two floors and one finer step)
    variable max_decks 4
}

# The fixed seeds of a corner.
proc mm::seeds {corner} {
    variable seeds
    if {![dict exists $seeds $corner]} { error "dco_mm: no seed list for corner $corner (only [join [dict keys $seeds] {, }])" }
    return [dict get $seeds $corner]
}

# The pick of spice::mismatch_netlist for this bench: every FinFET of dco_bias, and each FinFET of
# dco_stage whose gate (the line's third field: NAME DRAIN GATE SOURCE BULK MODEL) is VBP.
proc mm::pick {sub line} {
    if {[string equal -nocase $sub dco_bias]} { return 1 }
    return [expr {[string equal -nocase $sub dco_stage] && [string equal -nocase [lindex $line 2] VBP]}]
}

# The bench's netlist: src with offsets on the bias and the header (mm::pick) in dst. Returns the
# counts {bias B header H} of FinFET lines given one; a netlist whose dco_bias or dco_stage gives
# no line is an error (no bias, or no header found by its gate).
proc mm::netlist {src dst sigma} {
    lassign [spice::mismatch_netlist [spice::slurp $src] $sigma mm::pick] text - c
    set f [open $dst w]; puts $f $text; close $f
    foreach sub [dict keys $c] {
        if {[string tolower $sub] ni {dco_bias dco_stage}} { error "dco_mm: FinFETs of $sub were given an offset" }
    }
    set bias [expr {[dict exists $c dco_bias] ? [dict get $c dco_bias] : 0}]
    set hdr [expr {[dict exists $c dco_stage] ? [dict get $c dco_stage] : 0}]
    if {!$hdr} { error "dco_mm: no FinFET of dco_stage has its gate on VBP in $src: no header found" }
    if {!$bias} { error "dco_mm: no FinFET of dco_bias in $src" }
    return [dict create bias $bias header $hdr]
}

# A window of win_periods periods at frequency f_hz, in ns.
proc mm::window_ns {f_hz} {
    if {!($f_hz > 0)} { error "dco_mm: no window for a frequency of $f_hz" }
    return [format %.4f [expr {1e9 * $mm::win_periods / $f_hz}]]
}

# The deck's two segments for a floor frequency: (0, 511) from the prelude, (31, 0) after jump_ns.
proc mm::segs {floor_hz} {
    set w [mm::window_ns $floor_hz]
    return [list [list 0 $dco::fine_max $w 0.0 1] [list 31 0 $w $mm::jump_ns 1]]
}

# The readings of a finished deck: list of {band fine f_hz vr_v idd_a vdd_v n vbp_v}, a row a
# segment. A window in which the read found no whole period (its tp_i failed: the ring ran below
# the window's floor there, or stopped) raises an error with errorcode {DCO_MM SHORT}, and never
# yields a figure; so does nothing else. Any other failure of the run is a plain error.
proc mm::read {log segs} {
    if {$log eq ""} { error "dco_mm: the deck left no log" }
    set short {}
    set i 0
    foreach sg $segs {
        if {[regexp -line -- "^\\s*tp_$i\\s*=\\s*failed" $log]} {
            lappend short [format "window %d (band %d, fine %d, %s ns)" $i [lindex $sg 0] [lindex $sg 1] [lindex $sg 2]]
        }
        incr i
    }
    if {[llength $short]} {
        foreach pattern {{Timestep too small} {aborted} {[Ff]atal}} {
            if {[regexp -line -- "^.*${pattern}.*\$" $log line]} { error "dco_mm: the run failed: [string trim $line]" }
        }
        return -code error -errorcode {DCO_MM SHORT} "dco_mm: [join $short {; }] held no whole period"
    }
    spice::check_log $log
    set rows {}
    set i 0
    foreach r [dco::results_cross $log $segs] {
        lappend rows [concat $r [spice::value $log vbp_$i]]
        incr i
    }
    return $rows
}

# What a seed's next deck takes after one that failed to read, from its floor index k and top
# frequency fmax_hz: why short (a window held no whole period): the next floor, or the refusal
# after the last; why fast (the deck read f_hz above its top): the same windows at a top of
# step_margin times f_hz. Returns {k fmax_hz}.
proc mm::retry {seed k fmax_hz why {f_hz ""}} {
    variable floors
    switch -- $why {
        short {
            if {$k + 1 >= [llength $floors]} {
                error [format "dco_mm: seed %d: a window of %s ns (%.2f GHz at %g periods) held no whole period: the ring is slower or stopped; no figure from it" \
                           $seed [mm::window_ns [lindex $floors $k]] [expr {[lindex $floors $k] / 1e9}] $mm::win_periods]
            }
            return [list [expr {$k + 1}] $fmax_hz]
        }
        fast {
            if {!($f_hz > $fmax_hz)} { error "dco_mm: seed $seed: $f_hz Hz is not above the deck's top $fmax_hz Hz" }
            return [list $k [expr {$mm::step_margin * $f_hz}]]
        }
        default { error "dco_mm: no retry for $why" }
    }
}

# The figures over the seeds' readings, rows {seed f_high_hz f_low_hz}: the least f at (0, 511),
# the greatest at (31, 0) and the seeds that miss lo to hi (f_high below hi or f_low above lo).
# Returns {f_high_min F f_low_max F missing {seed ...}}.
proc mm::figures {rows lo hi} {
    if {![llength $rows]} { error "dco_mm: no seed to take figures over" }
    set fh {}; set fl {}; set miss {}
    foreach r $rows {
        lassign $r seed h l
        if {!($h > 0 && $l > 0)} { error "dco_mm: seed $seed has no frequency" }
        lappend fh $h
        lappend fl $l
        if {$h < $hi || $l > $lo} { lappend miss $seed }
    }
    return [dict create f_high_min [tcl::mathfunc::min {*}$fh] f_low_max [tcl::mathfunc::max {*}$fl] missing $miss]
}

# What a seed misses, in words ("" when it meets lo to hi).
proc mm::misses {h l lo hi} {
    set m {}
    if {$h < $hi} { lappend m [format "(0, 511) below %.1f GHz" [expr {$hi / 1e9}]] }
    if {$l > $lo} { lappend m [format "(31, 0) above %.1f GHz" [expr {$lo / 1e9}]] }
    return [join $m {, }]
}

# One seed: its decks, one at a time, until one reads. Returns the rows of mm::read.
proc mm::seed {ctx base cells seed} {
    variable secs
    set dir [spice::rundir [file join $base s$seed]]
    set f [open [file join $dir header.spice] w]
    puts -nonewline $f [spice::seeded_header [spice::slurp [dict get $ctx header]] $seed keep]
    close $f
    set c [dict replace $ctx header [file join $dir header.spice] netlist $cells]
    set k 0
    set fmax $mm::f_top
    for {set n 1} {$n <= $mm::max_decks} {incr n} {
        set segs [mm::segs [lindex $mm::floors $k]]
        set d [dco::deck $c $dir $segs [list tag range$n read cross buffers 0 prelude_ns $mm::prelude_ns \
                                         vbp_hold_ns $mm::vbp_hold_ns fmax_hz $fmax avg {vbp VBP}]]
        set rc [catch {spice::run_parallel [list $d] 1} err]
        set log [spice::slurp [file rootname $d].log]
        set el [lindex [spice::cost $d $log] 0]
        if {$el ne ""} { set secs [expr {$secs + $el}] }
        if {$rc && [string match "*ngspice exited*" $err]} { error "dco_mm: seed $seed: $err" }
        if {[catch {mm::read $log $segs} rows opts]} {
            if {[dict get $opts -errorcode] ne {DCO_MM SHORT}} { error "dco_mm: seed $seed: $rows" }
            spice::say "seed $seed: $rows; again with longer windows"
            lassign [mm::retry $seed $k $fmax short] k fmax
            continue
        }
        set top [tcl::mathfunc::max {*}[lmap r $rows {lindex $r 2}]]
        if {$top > $fmax} {
            spice::say [format "seed %d: read %.4f GHz, above the deck's top of %.4f GHz (fewer than %d steps a cycle); again with finer steps" \
                            $seed [expr {$top / 1e9}] [expr {$fmax / 1e9}] $dco::steps_per_cycle]
            lassign [mm::retry $seed $k $fmax fast $top] k fmax
            continue
        }
        return $rows
    }
    error "dco_mm: seed $seed: no reading after $mm::max_decks decks"
}

proc mm::main {} {
    variable secs 0.0
    set ctx [spice::context]
    set corner [dict get $ctx corner]
    set seeds [mm::seeds $corner]
    set t_start [clock seconds]
    set base [spice::rundir [file join [dict get $ctx dir] dco_mm]]
    spice::say "dco_mm bench at $corner: vdd [dict get $ctx vdd] V, [dict get $ctx temp] C, rscale [dict get $ctx rscale], cscale [dict get $ctx cscale], wscale [dict get $ctx wscale]; one deck at a time"
    set cells [file join $base cells_mm.spice]
    set n [mm::netlist [dict get $ctx netlist] $cells $mm::sigma]
    spice::say [format "mismatch: delvtrand agauss sigma %g mV on the %d FinFET lines of dco_bias and the %d of dco_stage whose gate is VBP (the header; each of the ring's four stages draws its own), nothing else; seeds %s (the corner header's .option seed replaced)" \
                    [expr {1000 * $mm::sigma}] [dict get $n bias] [dict get $n header] [join $seeds {, }]]
    spice::say [format "each seed one deck: VBP held from the operating point to %g ns, (0, %d) read from %g ns, (31, 0) read %g ns after the jump, windows of %g periods at %.2f GHz read over one period, steps of 55 a cycle at %.1f GHz (2.5 ps at most)" \
                    $mm::vbp_hold_ns $dco::fine_max $mm::prelude_ns $mm::jump_ns $mm::win_periods [expr {[lindex $mm::floors 0] / 1e9}] [expr {$mm::f_top / 1e9}]]
    set rows {}
    set failed {}
    foreach seed $seeds {
        if {[catch {mm::seed $ctx $base $cells $seed} r]} {
            spice::say "seed $seed: not read: [lindex [split $r \n] 0]"
            lappend failed $seed
            continue
        }
        lassign [lindex $r 0] - - fh vr_h idd_h - - vbp_h
        lassign [lindex $r 1] - - fl vr_l idd_l - - vbp_l
        set m [mm::misses $fh $fl $mm::span_lo $mm::span_hi]
        spice::say [format "seed %4d: (0, 511) %.4f GHz, (31, 0) %.4f GHz; VDD current %.3f / %.3f mA, VBP %.4f / %.4f V, ring rail %.4f / %.4f V (at (0, 511) / (31, 0)); %s" \
                        $seed [expr {$fh / 1e9}] [expr {$fl / 1e9}] [expr {1e3 * $idd_h}] [expr {1e3 * $idd_l}] \
                        $vbp_h $vbp_l $vr_h $vr_l [expr {$m eq "" ? "meets 3.0 to 4.5 GHz" : "MISSES: $m"}]]
        lappend rows [list $seed $fh $fl]
    }
    spice::say [format "bench time: %d s; ngspice's elapsed time over the decks, one at a time: %.1f s (%.2f CPU-minutes)" \
                    [expr {[clock seconds] - $t_start}] $secs [expr {$secs / 60.0}]]
    if {[llength $failed]} { error "dco_mm: seed(s) [join $failed {, }] not read: no figure over fewer than the [llength $seeds] seeds" }
    set fig [mm::figures $rows $mm::span_lo $mm::span_hi]
    spice::figure f_high_min_ghz [expr {[dict get $fig f_high_min] / 1e9}] %.4f
    spice::figure f_low_max_ghz [expr {[dict get $fig f_low_max] / 1e9}] %.4f
    spice::figure seeds_missing [llength [dict get $fig missing]] %d
    if {[llength [dict get $fig missing]]} {
        spice::say "seeds that miss 3.0 to 4.5 GHz: [join [dict get $fig missing] {, }] ([llength [dict get $fig missing]] of [llength $seeds])"
    }
}

# tests/dco_mm.test sources this file for its procedures only.
if {[info exists ::dco_mm_no_main]} { return }
spice::main { mm::main }

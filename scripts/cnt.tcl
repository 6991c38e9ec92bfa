# cnt.tcl: the `cnt` sign-off bench (design review R20). The DCO edge counter cnt6 (six cnt_bit
# slices and cnt_sample), its sampling and the retiming reftime, from ideal CKVC and RT edges, with
# RT placed at many phases against CKVC, at 3.0 GHz, 4.5 GHz and the counter's test frequency.
#
# 1. The DCO's highest frequency at the corner's process and supply: the DCO with its bias and
#    buffers at band 0 and the top fine code, at -40, 25 and 125 C (the range rows' temperatures:
#    the DCO is fastest hot, design review R24). The test frequency is 1.2 times the highest
#    (the architecture: the counter counts to 1.2 times the DCO's highest frequency).
# 2. At each frequency, the highest first, a coarse deck puts RT at 6 evenly spaced phases over a
#    whole CKVC period; zoom decks then put RT at 3 evenly spaced phases across the bracket where
#    anything changes (which CKVC edge the sampling or reftime takes, or the offset), each level
#    4 times finer than the last, until the samples either side of the change are less than 1 ps
#    apart. At 4.5 and 3.0 GHz the first zoom spans 1.5 ps either side of the decision found at the
#    highest frequency (the same flop), when the coarse deck's bracket holds that window. Closer
#    to the sampling flop's balance point any flop's metastable delay grows without bound, so a
#    deeper zoom would judge where it happened to land (docs/notes/clk-sampling-metastable.md).
#    One deck at a time; each deck reads the counter's origin from the counter's own levels.
# Figures: dco_top_ghz, f_test_ghz, offset, offset_spread, ckr_delay_min, ckr_delay_max (CKR after
# RT, in DCO periods), settle_margin_ps (least time from the last CNT transition to CKR's rise),
# rt_slack_ps (over the frequencies, the least room for the input stage's CKVT-to-RT delay: RT is
# launched by CKVT, in antiphase to CKVC, so it comes half a period after a CKVC edge plus that
# delay, and must come before the last phase at which the coming CKVC edge still takes it).
# Log lines ("# ...") give each frequency's decision points, offsets and the runs' folder.
# A failed or aborted simulation, or data that cannot be read, stops the bench with no figure.

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval cnt {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # retiming depth of reftime (interfaces: CKR k = 3 DCO periods after RT)
    variable k 3
    # the counter's test frequency: 1.2 times the DCO's highest (architecture, Blocks)
    variable fmargin 1.2
    variable fixed {3.0e9 4.5e9}
    # DCO runs: the temperatures of the range rows; read window
    variable dco_temps {-40 25 125}
    variable dco_td 2.0e-9
    variable dco_ncyc 1
    # edges of CKVC and RT (0 to 100 %): slower than ckvbuf's at every corner (6.7 to 11.9 ps
    # 10-90 %, README), so the flops' decision times are not flattered
    variable tr 15e-12
    # sample slots: RT rises once every `slot` periods, at its phase, and falls `fall` periods after
    # the slot's CKVC edge, whatever its phase: half a period from every CKVC edge, as RT, launched
    # by CKVT, always comes in the product, so that its fall never meets the retiming flop's decision
    # (docs/notes/clk-bench-cost.md). RT is low at least 1.5 periods before the next slot's rise.
    variable slot 4
    variable fall 2.5
    variable lead 1
    # phases: coarse over the period, then nzoom across the changing bracket at each zoom level,
    # until the samples either side of the change are less than target apart (at most max_levels).
    # Three phases a level is the cheapest zoom for its depth: each deck also pays its lead and its
    # last CKR (docs/notes/clk-bench-cost.md). The highest frequency runs first and zooms from its
    # coarse deck (three levels: a period / 384, 0.33 ps at 7.8 GHz); at 4.5 and 3.0 GHz the first
    # zoom spans prior_half either side of the decision found there, when the coarse deck's
    # changing bracket holds that window (one level: 0.75 ps), else the zoom starts from the coarse
    # deck as at the highest frequency. A zoom stops as soon as the offsets differ (no finer zoom
    # can make them equal: the row fails) or when its bracket no longer narrows.
    variable ncoarse 6
    variable nzoom 3
    variable max_levels 4
    variable target 1e-12
    variable prior_half 1.5e-12
    # the least time that CNT must be settled before CKR (the logic's input flops and wiring)
    variable need_margin 20e-12
    # Largest time step: steps_per_period a CKVC period, at most step_max; a deck that ends on its
    # time step ("Timestep too small": the kit's OSDI model does not recover from a failed point,
    # docs/notes/tdc-sim-cost.md) runs once more at step_safe, the step every deck took before
    # (docs/notes/clk-bench-cost.md). At 7.6 GHz 2 ps read the same margins and decision points
    # within 0.3 ps as 1 ps.
    variable steps_per_period 50
    variable step_max 3e-12
    variable step_safe 2e-12
    # ngspice's own "Total elapsed time" of every deck, summed: the bench's ngspice time (one
    # process at a time, so close to its CPU time; alone on an idle core it is the budget's figure)
    variable elapsed 0.0
    variable ndecks 0
}

# ---------------------------------------------------------------- arithmetic (tests/cnt.test)

# Ports of subcircuit name in a SPICE text (continuation lines joined). Raises if it is absent.
proc cnt::subckt_ports {text name} {
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $name](?:\\s+(.*))?\$" $line -> rest]} {
            set ports {}
            foreach w $rest {
                if {[string first = $w] >= 0} { break }
                lappend ports $w
            }
            if {![llength $ports]} { error "cnt: subcircuit $name has no ports" }
            return $ports
        }
    }
    error "cnt: no subcircuit $name"
}

# Instance line of a DCO-side block at the fastest code: VSS to ground, BAND* low (band 0), FINE*
# high (the top fine code); VDD, VBP, KICK, OUTP, OUTN, CKVT, CKVC, CLKOUT to the net of that name.
# Any other port is unknown to this bench: an error, never a floating net.
proc cnt::instance {name ports} {
    set nets {}
    foreach p $ports {
        set u [string toupper $p]
        if {$u eq "VSS"} { lappend nets 0
        } elseif {[regexp {^BAND[0-9]+$} $u]} { lappend nets 0
        } elseif {[regexp {^FINE[0-9]+$} $u]} { lappend nets VDD
        } elseif {$u in {VDD VBP KICK OUTP OUTN CKVT CKVC CLKOUT}} { lappend nets $u
        } else { error "cnt: port $p of $name is unknown to the cnt bench" }
    }
    return "x$name [join $nets] $name"
}

# Test frequencies: the fixed ones and fmargin times the highest DCO frequency, in rising order.
proc cnt::test_freqs {tops fixed fmargin} {
    if {![llength $tops]} { error "cnt: no DCO frequency measured" }
    foreach f $tops { if {!($f > 0)} { error "cnt: DCO frequency $f is not positive" } }
    set fh [expr {$fmargin * [tcl::mathfunc::max {*}$tops]}]
    return [lsort -real [concat $fixed [list $fh]]]
}

# Coarse phases: n evenly spaced over the period, off the CKVC edge itself, and not symmetric about
# it: a zoom across the edge then never places RT on the edge itself, where the edge is neither
# before nor after RT and the count's bookkeeping is undefined.
proc cnt::coarse_phases {n} {
    if {$n < 4} { error "cnt: $n coarse phases are too few" }
    return [lmap i [lsearch -all [lrepeat $n x] x] {expr {($i + 0.4) / $n}}]
}

# Zoom phases: n evenly spaced strictly inside (lo, hi), whose ends are sampled already. A window
# across the CKVC edge (hi above 1) keeps its phases above 1 (RT is placed that much later in its
# slot), so that the phases of a deck rise and RT stays low at least 1.5 periods between samples.
proc cnt::zoom_phases {lo hi n} {
    if {!($hi > $lo) || $lo < 0 || $hi > 2 || $hi - $lo > 1} { error "cnt: zoom window $lo to $hi is not inside one period" }
    if {$n < 1} { error "cnt: $n zoom phases are too few" }
    return [lmap i [lsearch -all [lrepeat $n x] x] {
        expr {$lo + ($hi - $lo) * ($i + 1.0) / ($n + 1)}
    }]
}

# The zoom window: the union of the brackets (adjacent phases, in phase order) where anything
# changes; recs are lists {phase raw jR offset} (or shorter). With no change inside the period, the
# decision lies in the gap across the CKVC edge, from the last phase to the first one of the next
# period: the window is (last, first + 1), which zoom_phases folds back into the period.
proc cnt::window {recs} {
    if {[llength $recs] < 2} { error "cnt: fewer than two samples to bracket" }
    set s [lsort -real -index 0 $recs]
    set lo ""; set hi ""
    for {set i 1} {$i < [llength $s]} {incr i} {
        set a [lindex $s [expr {$i - 1}]]
        set b [lindex $s $i]
        set p0 [lindex $a 0]; set p1 [lindex $b 0]
        if {[lrange $a 1 end] ne [lrange $b 1 end]} {
            if {$lo eq "" || $p0 < $lo} { set lo $p0 }
            if {$hi eq "" || $p1 > $hi} { set hi $p1 }
        }
    }
    if {$lo eq ""} { return [list [lindex $s end 0] [expr {[lindex $s 0 0] + 1.0}]] }
    return [list $lo $hi]
}

# Times where RT rises (50 % point) and the PWL text of RT: slot i starts at the CKVC edge
# lead + slot*i (0-based, from the first edge at 50 % time e0), RT rises phase*per later (phase
# 0..2: a zoom across the CKVC edge places RT up to a period later) and falls `fall` periods after
# the slot's start; linear edges of tr. RT must stay high past the edge that takes it (1.3 periods
# after its rise at least) and fall before the next slot.
proc cnt::rt_wave {e0 per phases lead slot fall tr vdd} {
    if {!($fall < $slot)} { error "cnt: RT falls $fall periods into a slot of $slot" }
    set pts [list 0 0]
    set rises {}
    set i 0
    foreach ph $phases {
        if {$ph < 0 || $ph >= 2} { error "cnt: phase $ph outside 0..2" }
        if {$fall - $ph < 1.3} { error "cnt: RT at phase $ph falls [expr {$fall - $ph}] periods after its rise" }
        set t [expr {$e0 + ($lead + $slot * $i + $ph) * $per}]
        lappend rises $t
        set a [expr {$t - $tr / 2.0}]
        set b [expr {$e0 + ($lead + $slot * $i + $fall) * $per - $tr / 2.0}]
        lappend pts $a 0 [expr {$a + $tr}] $vdd $b $vdd [expr {$b + $tr}] 0
        incr i
    }
    set txt {}
    set line {}
    foreach {t v} $pts {
        lappend line [format %.6e $t] $v
        if {[llength $line] >= 8} { lappend txt [join $line]; set line {} }
    }
    if {[llength $line]} { lappend txt [join $line] }
    return [list $rises [join $txt "\n+ "]]
}

# A placed phase (periods from the first edge) folded into the period 0..1; a phase within 1e-9 of
# a whole period is 0 (RT placed on the edge itself), whatever the rounding of its time.
proc cnt::fold {pl} {
    set w [expr {floor($pl + 1e-9)}]
    return [expr {max(0.0, $pl - $w)}]
}

# Linear interpolation of a sampled waveform at time t.
proc cnt::level_at {times values t} {
    set i [blk::count_before $times $t]
    if {$i == 0} { return [lindex $values 0] }
    if {$i >= [llength $times]} { return [lindex $values end] }
    set t0 [lindex $times [expr {$i - 1}]]; set t1 [lindex $times $i]
    set v0 [lindex $values [expr {$i - 1}]]; set v1 [lindex $values $i]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Bits (LSB first) read against half the supply, as a flop of the logic would take them.
proc cnt::bits_read {levels vdd} {
    set v 0; set k 0
    foreach l $levels { incr v [expr {($l > 0.5 * $vdd) << $k}]; incr k }
    return $v
}

# The count from the counter's Y nodes (LSB first): each Y is the complement of its count bit.
proc cnt::count_of_y {levels vdd} {
    set v 0; set k 0
    foreach l $levels { incr v [expr {($l < 0.5 * $vdd) << $k}]; incr k }
    return $v
}

# One sample. edges: CKVC rising edges (sorted); rt: RT's rise; ckr: CKR's first rise after it;
# read: CNT at CKR's rise; held: CNT settled before the next RT (or "" when it is no clean
# level); last: the last CNT transition after RT; c0: the counter's origin (value c0 before edge
# 0, c0 + n + 1 after edge n); k: reftime's depth. Returns a dict:
#   phase  RT's time after the last CKVC edge, in periods (0..1)
#   raw    held CNT less the counter's value at RT, -32..31: which CKVC edge after RT the count
#          follows (1; 0 for an RT inside the flop's aperture just after an edge, taken by that
#          edge); "" without a held value
#   jR     which edge after RT reftime took (CKR comes after edge jR + k - 1 after RT)
#   offset CNT as read at CKR less the counter's value just before e_R, -32..31
#   delay  CKR after RT in periods; margin: CKR less the last CNT transition (s)
proc cnt::sample {edges rt ckr read held last c0 k per} {
    set nb [blk::count_before $edges $rt]
    if {$nb == 0} { error "cnt: no CKVC edge before RT at $rt s" }
    if {!($ckr > $rt)} { error "cnt: CKR at $ckr s is not after RT at $rt s" }
    set phase [expr {($rt - [lindex $edges [expr {$nb - 1}]]) / $per}]
    set phase [expr {min(max($phase, 0.0), 0.999999)}]
    set n [expr {[blk::count_before $edges $ckr] - $nb}]
    set jR [expr {$n - $k + 1}]
    set v_rt [expr {($c0 + $nb) % 64}]
    set v_eR [expr {($v_rt + $jR - 1) % 64}]
    set off [expr {(($read - $v_eR + 32) % 64) - 32}]
    set raw [expr {$held eq "" ? "" : (($held - $v_rt + 32) % 64) - 32}]
    return [dict create phase $phase raw $raw jR $jR offset $off delay [expr {($ckr - $rt) / $per}] \
                margin [expr {$ckr - $last}]]
}

# Where a two-valued decision steps over the phase: recs {phase value}; returns {lo hi} (the
# samples either side), or {} when it never changes. Raises when the values are not one step
# between two adjacent values (a mixture or a miscount).
proc cnt::decision {recs} {
    if {![llength $recs]} { return {} }
    set j [blk::judge_offsets $recs [lindex [lsort -integer [lmap r $recs {lindex $r 1}]] 0]]
    if {![dict get $j ok]} { error "cnt: [dict get $j why]" }
    if {[dict get $j step] eq "none"} { return {} }
    return [list [dict get $j lo_phase] [dict get $j hi_phase]]
}

# Words for a decision bracket {lo hi} (phases): the times either side, before or after a CKVC edge.
proc cnt::where {br per} {
    if {![llength $br]} { return "not seen" }
    lassign $br lo hi
    if {$lo >= 0.5} {
        return [format "%.3f to %.3f ps before the edge" [expr {(1 - $hi) * $per * 1e12}] [expr {(1 - $lo) * $per * 1e12}]]
    }
    return [format "%.3f to %.3f ps after the edge" [expr {$lo * $per * 1e12}] [expr {$hi * $per * 1e12}]]
}

# Room for the input stage's CKVT-to-RT delay, in seconds: RT reaches the blocks half a period
# after a CKVC edge (CKVT is in antiphase) plus that delay, and must not pass the last phase lo at
# which the coming edge still takes it.
proc cnt::room {lo per} {
    if {$lo < 0 || $lo >= 1} { error "cnt: phase $lo outside 0..1" }
    set d [expr {$lo - 0.5}]
    if {$d < 0} { set d [expr {$d + 1.0}] }
    return [expr {$d * $per}]
}

# Summary of every sample (dicts from cnt::sample): spread, the most common offset, least and
# largest CKR delay, least margin.
proc cnt::summary {samples} {
    if {![llength $samples]} { error "cnt: no samples" }
    set offs [lmap s $samples {dict get $s offset}]
    set count [dict create]
    foreach o $offs { dict incr count $o }
    set mode ""; set best -1
    foreach o [lsort -integer [dict keys $count]] { if {[dict get $count $o] > $best} { set best [dict get $count $o]; set mode $o } }
    set d [lmap s $samples {dict get $s delay}]
    set m [lmap s $samples {dict get $s margin}]
    return [dict create spread [expr {[tcl::mathfunc::max {*}$offs] - [tcl::mathfunc::min {*}$offs]}] \
        offset $mode offsets [lsort -integer [dict keys $count]] \
        delay_min [tcl::mathfunc::min {*}$d] delay_max [tcl::mathfunc::max {*}$d] \
        margin_min [tcl::mathfunc::min {*}$m]]
}

# The largest time step at frequency f: n steps a period, at most smax.
proc cnt::step_for {f n smax} {
    if {!($f > 0) || $n < 1 || !($smax > 0)} { error "cnt: no time step for f $f, $n steps a period, at most $smax" }
    return [expr {min($smax, 1.0 / $f / $n)}]
}

# The counter's origin c0 (its value before CKVC edge 0 is c0; after edge j, c0 + j + 1) from its own
# levels: reads {j v ...}, v the count (the complement of Y5..Y0) just before edge j + 1. A read
# whose v is odd follows an edge that moved bit 0 alone, so the carries of the edge before it had
# two periods to settle: those reads are used. Returns {c0 nodd nbad}: the most common (v - j - 1)
# mod 64 over them (the smallest on a tie), how many there were and how many disagree with it (a
# counter that loses or gains an edge). Fewer than two odd reads is an error.
proc cnt::origin_of {reads} {
    if {[llength $reads] % 2} { error "cnt: reads must be pairs {edge count}" }
    set votes [dict create]
    set n 0
    foreach {j v} $reads {
        if {![string is integer -strict $j] || ![string is integer -strict $v]} { error "cnt: read ($j, $v) is not a pair of integers" }
        if {$v % 2 == 0} continue
        dict incr votes [expr {($v - $j - 1) % 64}]
        incr n
    }
    if {$n < 2} { error "cnt: $n reads of the counter after an edge that moved bit 0 alone; two are needed" }
    set best ""; set most -1
    foreach c [lsort -integer [dict keys $votes]] {
        if {[dict get $votes $c] > $most} { set most [dict get $votes $c]; set best $c }
    }
    return [list $best $n [expr {$n - $most}]]
}

# ngspice's "Total elapsed time (seconds)" in a run's log (the run's own time; one thread), or an
# error when the log has none.
proc cnt::elapsed_of {log} {
    if {![regexp -line {Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)} $log -> t]} { error "cnt: the log has no Total elapsed time" }
    return $t
}

# Whether anything changes between phase-adjacent samples; keys as for cnt::window.
proc cnt::changes {keys} {
    set s [lsort -real -index 0 $keys]
    for {set i 1} {$i < [llength $s]} {incr i} {
        if {[lrange [lindex $s [expr {$i - 1}]] 1 end] ne [lrange [lindex $s $i] 1 end]} { return 1 }
    }
    return 0
}

# The time of a decision after its CKVC edge (s; negative: before the edge), from its bracket of
# phases {lo hi}: the bracket's middle, measured from the nearer edge.
proc cnt::decision_time {br per} {
    if {[llength $br] != 2} { error "cnt: a decision bracket is two phases, not '$br'" }
    set c [expr {([lindex $br 0] + [lindex $br 1]) / 2.0}]
    return [expr {$c < 0.5 ? $c * $per : ($c - 1.0) * $per}]
}

# A zoom window of half-width half (s) about the time tc (s after a CKVC edge) at period per, in
# the frame of the window {lo hi} (phases, hi up to 2) that it must lie in; {} when it does not.
proc cnt::prior_window {tc half per lo hi} {
    if {!($half > 0) || !($per > 0)} { error "cnt: no prior window of half-width $half at period $per" }
    set p [expr {$tc / $per}]
    while {$p < $lo} { set p [expr {$p + 1.0}] }
    set a [expr {$p - $half / $per}]
    set b [expr {$p + $half / $per}]
    if {$a < $lo || $b > $hi || $b > 2.0} { return {} }
    return [list $a $b]
}

# ---------------------------------------------------------------- decks

proc cnt::fill {template map path} {
    variable root
    set src [file join $root bench $template]
    if {![file exists $src]} { error "cnt: no deck template $src" }
    set text [string map $map [spice::slurp $src]]
    if {[regexp {@[A-Z0-9_]+@} $text hole]} { error "cnt: $template: placeholder $hole left unfilled" }
    set f [open $path w]; puts $f $text; puts $f ".end"; close $f
    return $path
}

proc cnt::dco_deck {ctx dir temp} {
    variable root
    variable dco_td
    variable dco_ncyc
    set inst {}
    set dcoports [cnt::subckt_ports [spice::slurp [file join $root spice dco.sp]] dco]
    lappend inst [cnt::instance dco $dcoports]
    set net [spice::slurp [dict get $ctx netlist]]
    foreach c {dco_bias ckvbuf outbuf} { lappend inst [cnt::instance $c [cnt::subckt_ports $net $c]] }
    set tag dco_t[string map {- m} $temp]
    set td [expr {$dco_td}]
    # the window's end: the first rise after td and ncyc cycles more at the slowest that a top code
    # could run (3 GHz), and a little
    set tstop [expr {$td + ($dco_ncyc + 1.2) / 3.0e9}]
    return [cnt::fill cnt_dco.sp [list @TITLE@ "[dict get $ctx corner] at $temp C" @PREAMBLE@ [spice::preamble $ctx] \
        @ROOT@ $root @TEMP@ $temp @VBP0@ [format %.4g [expr {[dict get $ctx vdd] - 0.4}]] \
        @INSTANCES@ [join $inst \n] @NCYC@ $dco_ncyc @TD@ [format %.4gn [expr {$td * 1e9}]] \
        @RISEB@ [expr {$dco_ncyc + 1}] @TSTOP@ [format %.4gn [expr {$tstop * 1e9}]]] [file join $dir $tag.sp]]
}

# A counter deck at frequency f with RT at the given phases (rising), the largest time step `step`. Returns {deck rises per e0}.
proc cnt::run_deck {ctx dir tag f phases step} {
    variable tr
    variable slot
    variable fall
    variable lead
    set per [expr {1.0 / $f}]
    set vdd [dict get $ctx vdd]
    set tck0 200e-12
    set e0 [expr {$tck0 + $tr / 2.0}]
    lassign [cnt::rt_wave $e0 $per $phases $lead $slot $fall $tr $vdd] rises pwl
    # the last sample's CKR comes at most 3.5 periods after its RT
    set tstop [expr {$e0 + ($lead + $slot * ([llength $phases] - 1) + [lindex $phases end] + 3.5) * $per}]
    set deck [cnt::fill cnt_run.sp [list @TITLE@ "$tag, [dict get $ctx corner]" @PREAMBLE@ [spice::preamble $ctx] \
        @ROOT@ $cnt::root @FREQ@ [format %.6g $f] @TR@ [format %.4g $tr] @SLOT@ $slot @FALL@ $fall \
        @TCK0@ [format %.6e $tck0] @TON@ [format %.6e [expr {0.5 * $per - $tr}]] @PER@ [format %.6e $per] \
        @RTPWL@ $pwl @STEP@ [format %.4g $step] @TSTOP@ [format %.6e $tstop] @OUT@ $tag.txt] \
        [file join $dir $tag.sp]]
    return [list $deck $rises $per $e0]
}

# Run a counter deck at the frequency's step; a deck that ends on its time step runs once more, as
# a new deck, at step_safe. Returns what run_deck returns. Adds each run's time to the bench's sum.
proc cnt::run_counter {ctx dir tag f phases} {
    variable steps_per_period
    variable step_max
    variable step_safe
    set step [cnt::step_for $f $steps_per_period $step_max]
    set r [cnt::run_deck $ctx $dir $tag $f $phases $step]
    if {[catch {spice::run [lindex $r 0]} log]} {
        set text [spice::slurp [file rootname [lindex $r 0]].log]
        if {![regexp {Timestep too small} $text] || $step <= $step_safe} { error $log }
        cnt::count_time $text
        spice::say [format "%s ended on its time step at %.3g ps: run again at %.3g ps as %s_safe" $tag [expr {$step * 1e12}] [expr {$step_safe * 1e12}] $tag]
        set r [cnt::run_deck $ctx $dir ${tag}_safe $f $phases $step_safe]
        set log [spice::run [lindex $r 0]]
    }
    cnt::count_time $log
    return $r
}

proc cnt::count_time {log} {
    variable elapsed
    variable ndecks
    if {[catch {cnt::elapsed_of $log} t]} { return }
    set elapsed [expr {$elapsed + $t}]
    incr ndecks
}

# Read a finished counter deck: the samples (dicts of cnt::sample) and the counter's origin from its
# own levels (cnt::origin_of over every CKVC edge after the lead). A deck whose counter reads
# disagree (it lost or gained an edge) is said in the log; its offsets show it too.
proc cnt::read_deck {ctx deck rises per e0} {
    variable k
    variable lead
    set vdd [dict get $ctx vdd]
    set h [expr {$vdd / 2.0}]
    set cols [blk::columns [file rootname $deck].txt 15]
    set t [lindex $cols 0]
    blk::check_final $deck $t
    set ck [blk::crossings $t [lindex $cols 1] $h]
    set rtx [blk::crossings $t [lindex $cols 2] $h]
    set ckr [blk::crossings $t [lindex $cols 3] $h]
    if {[llength $rtx] != [llength $rises]} { error "cnt: [file tail $deck]: [llength $rtx] RT edges, [llength $rises] placed" }
    # the counter's levels just before each CKVC edge after the lead
    set reads {}
    set j0 [blk::count_before $ck [expr {$e0 + ($lead - 0.5) * $per}]]
    for {set j $j0} {$j + 1 < [llength $ck]} {incr j} {
        set i [blk::row_at $t [expr {[lindex $ck [expr {$j + 1}]] - 2e-12}]]
        lappend reads $j [cnt::count_of_y [lmap c {10 11 12 13 14 15} {lindex $cols $c $i}] $vdd]
    }
    lassign [cnt::origin_of $reads] c0 nodd nbad
    if {$nbad} { spice::say "[file tail $deck]: $nbad of $nodd reads of the counter disagree on its origin: it miscounts" }
    set bits [lrange $cols 4 9]
    set out {}
    for {set i 0} {$i < [llength $rtx]} {incr i} {
        set r [lindex $rtx $i]
        set rr [lindex $rises $i]
        set tn [expr {$i + 1 < [llength $rtx] ? [lindex $rtx [expr {$i + 1}]] : [lindex $t end]}]
        set j [blk::count_before $ckr $r]
        if {$j >= [llength $ckr] || [lindex $ckr $j] >= $tn} { error "cnt: [file tail $deck]: no CKR after RT at [format %.4e $r] s" }
        set c [lindex $ckr $j]
        set read [cnt::bits_read [lmap b $bits {cnt::level_at $t $b $c}] $vdd]
        set ih [blk::row_at $t [expr {$tn - 2e-12}]]
        if {[catch {blk::bits_value [lmap b $bits {lindex $b $ih}] $vdd} held]} { set held "" }
        set i0 [blk::row_at $t $r]
        set last $r
        foreach b $bits {
            set tw [lrange $t $i0 $ih]; set bw [lrange $b $i0 $ih]
            foreach x [concat [blk::crossings $tw $bw $h 1] [blk::crossings $tw $bw $h -1]] { set last [expr {max($last, $x)}] }
        }
        set smp [cnt::sample $ck $r $c $read $held $last $c0 $k $per]
        # the phase as placed (the zoom works on these): the source's edge, exact
        set pl [expr {($rr - $e0) / $per}]
        dict set smp placed [cnt::fold $pl]
        lappend out $smp
    }
    return [list $out $c0]
}

# ---------------------------------------------------------------- the bench

proc cnt::say_freq {f recs} {
    set ghz [format %.2f [expr {$f / 1e9}]]
    set per [expr {1.0 / $f}]
    set s [cnt::summary $recs]
    set rawrecs {}
    foreach r $recs { if {[dict get $r raw] ne ""} { lappend rawrecs [list [dict get $r phase] [dict get $r raw]] } }
    set nclean [llength $rawrecs]
    set dc [cnt::decision $rawrecs]
    set dr [cnt::decision [lmap r $recs {list [dict get $r phase] [dict get $r jR]}]]
    set txt [cnt::where $dc $per]
    set txr [cnt::where $dr $per]
    spice::say [format "%s GHz: %d RT phases (%d held cleanly); offsets %s; CKR %.2f to %.2f periods after RT; CNT settled %.1f ps before CKR at the least" \
        $ghz [llength $recs] $nclean [join [dict get $s offsets] /] [dict get $s delay_min] [dict get $s delay_max] [expr {[dict get $s margin_min] * 1e12}]]
    spice::say "$ghz GHz: decision point (an RT edge before it is taken by that CKVC edge): sampling flop $txt, reftime $txr"
    return [list $dc $dr]
}

proc cnt::main {} {
    variable dco_temps
    variable fixed
    variable fmargin
    variable ncoarse
    variable nzoom
    variable max_levels
    variable target
    variable prior_half
    variable need_margin
    variable elapsed
    variable ndecks
    set t_start [clock milliseconds]
    set ctx [spice::context]
    set dir [spice::rundir [file join [dict get $ctx dir] cnt]]
    spice::say "cnt bench at [dict get $ctx corner]: vdd [dict get $ctx vdd] V, [dict get $ctx temp] C, wire loads x[dict get $ctx wscale]; runs in $dir, one deck at a time"

    # 1. the DCO's highest frequency at this process and supply
    set tops {}
    foreach T $dco_temps {
        set d [cnt::dco_deck $ctx $dir $T]
        set log [spice::run $d]
        cnt::count_time $log
        set ta [spice::value $log ta]; set tb [spice::value $log tb]
        if {!($tb > $ta)} { error "cnt: [file tail $d]: no whole DCO cycle" }
        set ftop [expr {$cnt::dco_ncyc / ($tb - $ta)}]
        lappend tops $ftop
        spice::say [format "DCO at band 0, top fine code, %s C: %.3f GHz ([file tail $d])" $T [expr {$ftop / 1e9}]]
    }
    set freqs [cnt::test_freqs $tops $fixed $fmargin]
    set fhi [lindex $freqs end]
    spice::figure dco_top_ghz [expr {[tcl::mathfunc::max {*}$tops] / 1e9}] %.3f
    spice::figure f_test_ghz [expr {$fhi / 1e9}] %.3f

    # 2. at every frequency, the highest first, a coarse deck, then the zoom levels across the
    # changing bracket until it is less than target wide
    set recs [dict create]
    set prior ""
    foreach f [lsort -real -decreasing $freqs] {
        set per [expr {1.0 / $f}]
        set ghz [format %.2f [expr {$f / 1e9}]]
        set phases [cnt::coarse_phases $ncoarse]
        dict set recs $f {}
        set c0s {}
        set prevwin {}
        for {set level 0} {1} {incr level} {
            lassign [cnt::run_counter $ctx $dir l${level}_[format %.0f [expr {$f / 1e6}]]m $f $phases] deck rises per e0
            lassign [cnt::read_deck $ctx $deck $rises $per $e0] r c0
            lappend c0s $c0
            dict lappend recs $f {*}$r
            set keys [lmap x [dict get $recs $f] {list [dict get $x placed] [expr {[dict get $x raw] eq "" ? -1 : [dict get $x raw]}] [dict get $x jR] [dict get $x offset]}]
            lassign [cnt::window $keys] lo hi
            set found [cnt::changes $keys]
            set from "the changing bracket"
            if {!$found} { set from "the gap across the CKVC edge (no change yet)" }
            set offs [lsort -integer -unique [lmap x [dict get $recs $f] {dict get $x offset}]]
            if {[llength $offs] > 1} {
                spice::say "$ghz GHz: offsets [join $offs /] after zoom $level: the offset already varies, and no finer zoom can make it constant; the zoom stops"
                break
            }
            if {$level > 0 && [list $lo $hi] eq $prevwin} {
                spice::say [format "%s GHz: the bracket did not narrow at zoom %d (%.6f to %.6f): the zoom stops" $ghz $level $lo $hi]
                break
            }
            set prevwin [list $lo $hi]
            if {$found && ($hi - $lo) * $per < $target} {
                spice::say [format "%s GHz: the samples either side of the change are %.4g ps apart after zoom %d" $ghz [expr {($hi - $lo) * $per * 1e12}] $level]
                break
            }
            if {$level == $max_levels} {
                spice::say [format "%s GHz: after %d zoom levels the bracket is %.4g ps wide%s: the zoom stops there" $ghz $level [expr {($hi - $lo) * $per * 1e12}] [expr {$found ? "" : ", with no change in it"}]]
                break
            }
            if {$level == 0 && $prior ne ""} {
                set pw [cnt::prior_window [lindex $prior 1] $prior_half $per $lo $hi]
                if {[llength $pw]} {
                    lassign $pw lo hi
                    set from [format "%.3f ps either side of the decision at %.2f GHz (%.3f ps after the edge)" [expr {$prior_half * 1e12}] [expr {[lindex $prior 0] / 1e9}] [expr {[lindex $prior 1] * 1e12}]]
                } else {
                    spice::say "$ghz GHz: the coarse deck's bracket does not hold the decision found at [format %.2f [expr {[lindex $prior 0] / 1e9}]] GHz: the zoom starts from the coarse deck"
                }
            }
            set phases [cnt::zoom_phases $lo $hi $nzoom]
            spice::say [format "%s GHz, zoom %d: %d phases %.6f to %.6f of the period, %.4g ps apart, across %s" \
                $ghz [expr {$level + 1}] [llength $phases] [lindex $phases 0] [lindex $phases end] [expr {($hi - $lo) * $per / ($nzoom + 1) * 1e12}] $from]
        }
        spice::say "$ghz GHz: the counter's origin read from its levels in each deck: [join $c0s {, }]"
        if {$prior eq ""} {
            set rawrecs {}
            foreach x [dict get $recs $f] { if {[dict get $x raw] ne ""} { lappend rawrecs [list [dict get $x phase] [dict get $x raw]] } }
            if {![catch {cnt::decision $rawrecs} br] && [llength $br]} { set prior [list $f [cnt::decision_time $br $per]] }
        }
    }
    set all {}
    set slack {}
    foreach f $freqs {
        set per [expr {1.0 / $f}]
        lappend all {*}[dict get $recs $f]
        # the samples whose offset is not the most common one, or whose CNT was not settled at CKR
        set mode [dict get [cnt::summary [dict get $recs $f]] offset]
        set odd [lsearch -all -inline -not -exact [lmap r [dict get $recs $f] {expr {[dict get $r offset] == $mode && [dict get $r margin] >= $need_margin ? "" : $r}}] ""]
        foreach r [lrange [lsort -real -index 1 $odd] 0 5] {
            spice::say [format "%.2f GHz: RT %.4f ps before a CKVC edge: offset %d; the count follows CKVC edge %s after RT, CKR edge %d; CNT settled %.1f ps before CKR" \
                [expr {$f / 1e9}] [expr {(1 - [dict get $r phase]) * $per * 1e12}] [dict get $r offset] \
                [expr {[dict get $r raw] eq "" ? "(none: no clean level)" : [dict get $r raw]}] [dict get $r jR] [expr {[dict get $r margin] * 1e12}]]
        }
        if {[llength $odd] > 6} { spice::say "[format %.2f [expr {$f / 1e9}]] GHz: [expr {[llength $odd] - 6}] more such samples" }
        if {[catch {cnt::say_freq $f [dict get $recs $f]} dd]} {
            spice::say "[format %.2f [expr {$f / 1e9}]] GHz: $dd"
        } else {
            set dc [lindex $dd 0]
            if {[llength $dc]} { lappend slack [cnt::room [lindex $dc 0] $per] }
        }
    }
    set s [cnt::summary $all]
    # where the least settling margin was read
    set least ""
    foreach f $freqs {
        foreach r [dict get $recs $f] {
            if {$least eq "" || [dict get $r margin] < [lindex $least 1]} { set least [list $f [dict get $r margin] [dict get $r phase]] }
        }
    }
    lassign $least lf lm lp
    spice::say [format "least settling margin %.1f ps at %.2f GHz, RT %.3f ps after a CKVC edge" [expr {$lm * 1e12}] [expr {$lf / 1e9}] [expr {$lp / $lf * 1e12}]]
    spice::say "over [llength $all] samples at [join [lmap f $freqs {format %.2f [expr {$f / 1e9}]}] {, }] GHz: offsets [join [dict get $s offsets] /]"
    set ok [expr {[dict get $s margin_min] >= $need_margin}]
    spice::say [format "CNT settled at CKR with margin: %s (least %.1f ps, need %.0f ps)" [expr {$ok ? "yes" : "no"}] \
        [expr {[dict get $s margin_min] * 1e12}] [expr {$need_margin * 1e12}]]
    spice::figure offset [dict get $s offset] %d
    spice::figure offset_spread [dict get $s spread] %d
    spice::figure ckr_delay_min [dict get $s delay_min] %.3f
    spice::figure ckr_delay_max [dict get $s delay_max] %.3f
    spice::figure settle_margin_ps [expr {[dict get $s margin_min] * 1e12}] %.1f
    if {[llength $slack] == [llength $freqs]} {
        spice::figure rt_slack_ps [expr {[tcl::mathfunc::min {*}$slack] * 1e12}] %.1f
    } else {
        spice::say "rt_slack_ps not printed: the sampling flop's decision point was not found at every frequency"
    }
    spice::say [format "ngspice time %.1f s over %d decks (the sum of each run's Total elapsed time, one at a time); bench wall time %.0f s" \
        $elapsed $ndecks [expr {([clock milliseconds] - $t_start) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { cnt::main }
}

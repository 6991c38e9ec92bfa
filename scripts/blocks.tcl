# blocks.tcl: design bench of the clocking blocks around the TDC (refbuf, cnt6, reftime).
#
# Not a sign-off bench: it checks each block at one corner and prints a PASS or FAIL line for each
# check, exiting non-zero when any check fails or any run cannot be read.
#
#   tclsh scripts/blocks.tcl ?--corner tt|ss|ff? ?--only cnt6,reftime,refbuf? ?--fmax F1,F2,...?
#
# With --fmax, only the counter runs, at each frequency (Hz, rising order), and the fastest
# frequency at which it still counts and samples correctly is printed (the sweep stops at the
# first failure). Under signoff (SIGNOFF_HEADER set) the corner's header from signoff is used;
# otherwise the header is written here from the corner table of the specification.
#
# cnt6: CKV at f; RT every 5 periods plus 1/64 period, so 64 samples step RT across a whole CKV
#   period and walk the count through every residue mod 64. The counter's own origin is traced
#   through its carries (each top-bit carry back to the CKV edge that caused it); all carries must
#   agree (else it miscounts). Each sample's offset is (CNT - value at RT) mod 64. Pass: every
#   sample is a clean six-bit level, and over RT's phase the offset is 1, or steps once to a
#   neighbouring value at a single decision point (the retiming flop's: since F1 is a StrongARM
#   latch, just after a CKV edge, where the offset is 0 before it); never anything else.
#   DIVO must run at CKV/64.
# reftime: RT launched a fixed delay after a CKV edge (as instage launches it) at 250 MHz;
#   CKR must follow RT after exactly k = 3 CKV edges, and after the last sampled count bit settles
#   (with 20 ps to spare for the logic's input bridges).
# refbuf: REFIN with 100 ps edges at 250 MHz; REF edges (10-90 %) under 15 ps, full swing.
# Power limits (4 GHz, tt): refbuf 0.1 mW, cnt6 1.2 mW, reftime 0.2 mW.

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval blk {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # corner: model card, vdd, temperature, passive scale (the specification's corners)
    variable corners {
        tt {TT 0.70 25 1.0}
        ss {SS 0.665 125 1.15}
        ff {FF 0.735 -40 0.85}
    }
    variable cells {cnt_bit cnt_sample reftime refbuf}
    variable failures 0
    variable kdelay 3
    # set while a fastest-count sweep runs: a failed frequency ends the sweep and is no failure
    variable sweeping 0
    # the counter must count up to 1.2 times the DCO's highest frequency (7.5 GHz at ff)
    variable fneed 9e9
}

# ---- arithmetic (tested in tests/blocks.test) ----

# Times at which a sampled waveform crosses level, going up (dir 1) or down (dir -1), by linear
# interpolation between samples.
proc blk::crossings {times values level {dir 1}} {
    if {[llength $times] != [llength $values]} { error "crossings: [llength $times] times but [llength $values] values" }
    if {[llength $times] < 2} { error "crossings: fewer than two samples" }
    if {$dir != 1 && $dir != -1} { error "crossings: direction must be 1 or -1, not $dir" }
    set out {}
    set t0 [lindex $times 0]; set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$dir == 1 ? ($v0 < $level && $v >= $level) : ($v0 >= $level && $v < $level)} {
            lappend out [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0)}]
        }
        set t0 $t; set v0 $v
    }
    return $out
}

# Number of times in the sorted list edges that are strictly before t.
proc blk::count_before {edges t} {
    set lo 0; set hi [llength $edges]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $edges $mid] < $t} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}

# Integer from bit voltages (LSB first): a bit is 1 above vdd/2 (invert 1: below). A level within
# the middle 80 % of the supply is no logic level: an error.
proc blk::bits_value {levels vdd {invert 0}} {
    if {$vdd <= 0} { error "bits_value: supply $vdd is not positive" }
    set value 0
    set k 0
    foreach v $levels {
        if {$v > 0.1 * $vdd && $v < 0.9 * $vdd} { error "bits_value: bit $k at [format %.3f $v] V is no logic level" }
        set one [expr {$v > 0.5 * $vdd}]
        if {$invert} { set one [expr {!$one}] }
        incr value [expr {$one << $k}]
        incr k
    }
    return $value
}

# Judge the samples of the counter: a list of {phase offset}, phase of RT in its CKV period (0..1).
# The rule: offset = nominal, plus one where RT comes within the retiming flop's decision time
# before a CKV edge (or minus one, with a decision point just after the edge). So over the phase
# the offsets may take two adjacent values, nominal among them, that change at a single decision
# point; anything else is a miscount or a mixture. Returns a dict: ok, why, nominal, step (phase of
# the decision point, or "none"), lo_phase and hi_phase (the samples either side of it).
proc blk::judge_offsets {samples nominal} {
    if {![llength $samples]} { error "judge_offsets: no samples" }
    foreach s $samples {
        if {[llength $s] != 2} { error "judge_offsets: sample '$s' is not {phase offset}" }
        lassign $s p o
        if {$p < 0 || $p >= 1} { error "judge_offsets: phase $p outside 0..1" }
    }
    set sorted [lsort -real -index 0 $samples]
    set offs [lsort -integer -unique [lmap s $sorted {lindex $s 1}]]
    set r [dict create ok 1 why "" nominal $nominal step none lo_phase {} hi_phase {}]
    if {$nominal ni $offs} { return [dict replace $r ok 0 why "offsets [join $offs ,], never $nominal"] }
    if {[llength $offs] > 2} { return [dict replace $r ok 0 why "offsets [join $offs ,]: a mixture or a miscount"] }
    if {[llength $offs] == 2} {
        lassign $offs a b
        if {$b - $a != 1 || ($a != $nominal && $b != $nominal)} {
            return [dict replace $r ok 0 why "offsets $a and $b: not one step at the decision point"]
        }
        # over the period the offset steps up by one at the decision point and back down where RT
        # crosses a CKV edge (phase 0): every low sample must lie below every high one in phase
        set lastlo -1; set firsthi 2
        foreach s $sorted {
            lassign $s p o
            if {$o == $a} { set lastlo [expr {max($lastlo, $p)}] } else { set firsthi [expr {min($firsthi, $p)}] }
        }
        if {$lastlo >= $firsthi} { return [dict replace $r ok 0 why "offsets $a and $b interleave over the phase"] }
        set step [expr {($lastlo + $firsthi) / 2.0}]
        set r [dict replace $r step $step lo_phase $lastlo hi_phase $firsthi]
    }
    return $r
}

# The counter's origin c0 (its value before CKV edge 0 is c0; after edge n, c0 + n + 1), from its
# own carries: each rise of Y5 (the top bit falling: the count reaches 0 mod 64) is traced back
# through the rise of Y4, Y3, ... Y0 that caused it (the last one before it) to the CKV edge that
# caused Y0's rise (the last one before it). ckedges: CKV rising edges; yrises: lists of the rising
# edges of Y0..Y5. Returns the list of c0, one for each traced Y5 rise (all equal if it counts right).
proc blk::counter_origin {ckedges yrises after} {
    if {[llength $yrises] != 6} { error "counter_origin: [llength $yrises] bit lists, not 6" }
    set out {}
    foreach t [lindex $yrises 5] {
        if {$t <= $after} { continue }
        for {set k 4} {$k >= 0} {incr k -1} {
            set i [blk::count_before [lindex $yrises $k] $t]
            if {$i == 0} { error "counter_origin: no rise of Y$k before [format %.4g $t] s" }
            set t [lindex $yrises $k [expr {$i - 1}]]
        }
        set n [expr {[blk::count_before $ckedges $t] - 1}]
        if {$n < 0} { error "counter_origin: no CKV edge before [format %.4g $t] s" }
        lappend out [expr {(-($n + 1)) % 64}]
    }
    if {![llength $out]} { error "counter_origin: no rise of Y5 after [format %.4g $after] s" }
    return $out
}

# Whole CKV edges strictly between two times.
proc blk::edges_between {edges t0 t1} {
    if {$t1 < $t0} { error "edges_between: end $t1 before start $t0" }
    return [expr {[blk::count_before $edges $t1] - [blk::count_before $edges $t0] - ([lsearch -exact -real $edges $t0] >= 0 ? 1 : 0)}]
}

# ---- running ----

proc blk::say {args} { puts "# [join $args]"; flush stdout }
proc blk::result {ok what} {
    variable failures
    variable sweeping
    if {$ok} { puts "PASS $what" } elseif {$sweeping} { puts "# ABOVE THE FASTEST COUNT: $what" } else { puts "FAIL $what"; incr failures }
    flush stdout
}

proc blk::context {corner} {
    variable corners
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} { set corner $::env(SIGNOFF_CORNER) }
    if {![dict exists $corners $corner]} { error "unknown corner '$corner' (tt, ss or ff)" }
    lassign [dict get $corners $corner] card vdd temp scale
    if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} { set vdd $::env(SIGNOFF_VDD) }
    set wscale [expr {[info exists ::env(IWAGRO_WSCALE)] ? $::env(IWAGRO_WSCALE) : 1}]
    return [dict create corner $corner card $card vdd $vdd temp $temp scale $scale wscale $wscale]
}

# The header and the leaf cells (M lines renamed N for BSIM-CMG through OSDI), in the run folder.
proc blk::prepare {ctx dir} {
    variable root
    variable cells
    spice::rundir $dir
    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        set header $::env(SIGNOFF_HEADER)
    } else {
        set header [file join $dir header.spice]
        set f [open $header w]
        puts $f "* corner [dict get $ctx corner]: models, temperature, supply, passive scales"
        puts $f ".include [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_[dict get $ctx card].pm]"
        puts $f ".temp [dict get $ctx temp]"
        puts $f ".param vdd=[dict get $ctx vdd] rscale=[dict get $ctx scale] cscale=[dict get $ctx scale]"
        close $f
    }
    set net [file join $dir cells.spice]
    set f [open $net w]
    foreach c $cells {
        set path [file join $root build cells $c.spice]
        if {![file exists $path]} { close $f; error "no netlist $path: run make netlist" }
        foreach line [split [spice::slurp $path] \n] {
            if {[regexp {^[Mm](\S+)(.*)$} $line -> name rest]} { set line "N$name$rest" }
            puts $f $line
        }
    }
    close $f
    return [join [list ".include $header" ".include $net" ".include [file join $root spice cnt6.sp]" \
                      ".param wscale=[dict get $ctx wscale]"] \n]
}

proc blk::deck {dir name template map} {
    variable root
    set src [file join $root bench $template]
    if {![file exists $src]} { error "no bench template $src" }
    set text [string map $map [spice::slurp $src]]
    if {[regexp {@[A-Z0-9]+@} $text hole]} { error "bench $template: placeholder $hole left unfilled" }
    set path [file join $dir $name.sp]
    set f [open $path w]; puts $f $text; puts $f ".end"; close $f
    return $path
}

# Columns of a wrdata file written with wr_singlescale: time, then one column per vector.
proc blk::columns {path ncol} {
    set rows [spice::read_wrdata $path]
    set cols [lrepeat [expr {$ncol + 1}] {}]
    set i 0
    foreach row $rows {
        incr i
        if {[llength $row] != $ncol + 1} { error "$path row $i has [llength $row] columns, not [expr {$ncol + 1}]" }
        for {set c 0} {$c <= $ncol} {incr c} { lset cols $c end+1 [lindex $row $c] }
    }
    return $cols
}

# A run's data must reach the deck's final time (ASAP7 runs can abort with exit code 0).
proc blk::check_final {deck times} {
    if {![regexp -line {^\.tran\s+\S+\s+(\S+)} [spice::slurp $deck] -> tstop]} { error "no .tran line in $deck" }
    if {![string is double -strict $tstop]} { error "$deck: final time '$tstop' is not a number in seconds" }
    set last [lindex $times end]
    if {$last < $tstop - 1e-12} { error "[file tail $deck]: the run stopped at $last s, before its final time $tstop s" }
}

# The row index of the last sample at or before t.
proc blk::row_at {times t} {
    set i [blk::count_before $times $t]
    return [expr {max(0, $i - 1)}]
}

proc blk::cnt6_deck {dir ctx pre f nsamp step} {
    set per [expr {1.0 / $f}]
    set trp [expr {5 * $per + $per / 64.0}]
    set tstop [expr {20.3 * $per + ($nsamp + 1.5) * $trp}]
    set name cnt6_[format %.2f [expr {$f / 1e9}]]g
    return [blk::deck $dir $name blk_cnt6.sp [list @PREAMBLE@ $pre @FREQ@ $f @NPER@ 5 @FRAC@ [expr {1 / 64.0}] \
        @STEP@ $step @TSTOP@ $tstop @TPOW@ [expr {20 * $per}] @OUT@ $name.txt]]
}

# Judge one counter run. Returns a dict of the findings; raises on unreadable data.
proc blk::cnt6_judge {ctx deck log f} {
    set vdd [dict get $ctx vdd]
    set per [expr {1.0 / $f}]
    set h [expr {$vdd / 2.0}]
    set cols [blk::columns [file rootname $deck].txt 16]
    set t [lindex $cols 0]
    blk::check_final $deck $t
    set ck [blk::crossings $t [lindex $cols 1] $h]
    set rt [blk::crossings $t [lindex $cols 2] $h]
    set sc [blk::crossings $t [lindex $cols 15] $h]
    set divo [blk::crossings $t [lindex $cols 16] $h]
    if {[llength $ck] < 100 || [llength $rt] < 10} { error "cnt6 at $f Hz: too few CKV or RT edges" }
    # the counter's own origin, traced through its carries (Y is the inverted bit)
    set yr [lmap c {3 4 5 6 7 8} {blk::crossings $t [lindex $cols $c] $h}]
    set origins [blk::counter_origin $ck $yr [expr {20 * $per}]]
    if {[llength [lsort -unique $origins]] != 1} { error "cnt6 at $f Hz: the counter's carries disagree on its origin ([join $origins ,]): it miscounts" }
    set c0 [lindex $origins 0]
    # samples: from each RT edge, the next sample edge SC; read CNT just before the following one
    set samples {}
    set settle 0
    set bad {}
    foreach r [lrange $rt 1 end] {
        set j [blk::count_before $sc $r]
        if {$j + 1 >= [llength $sc]} { break }
        set s0 [lindex $sc $j]; set s1 [lindex $sc [expr {$j + 1}]]
        set i [blk::row_at $t [expr {$s1 - 1e-12}]]
        set lv [lmap c {9 10 11 12 13 14} {lindex $cols $c $i}]
        if {[catch {blk::bits_value $lv $vdd 0} cnt]} { lappend bad "RT at [format %.4g $r] s: $cnt"; continue }
        set nb [blk::count_before $ck $r]
        set phase [expr {$nb ? ($r - [lindex $ck [expr {$nb - 1}]]) / $per : 0.0}]
        set phase [expr {min(max($phase, 0.0), 0.999999)}]
        set off [expr {($cnt - $c0 - $nb) % 64}]
        lappend samples [list $phase $off]
        # settling: last CNT transition before the read, from the CKV edge that took RT (the first
        # edge after RT for offset 1, the second for offset 2)
        set cap [lindex $ck [expr {$nb + min(max($off, 1), 2) - 1}]]
        if {$cap eq ""} { continue }
        set i0 [blk::row_at $t $s0]
        foreach c {9 10 11 12 13 14} {
            set col [lindex $cols $c]
            foreach x [concat [blk::crossings [lrange $t $i0 $i] [lrange $col $i0 $i] $h 1] \
                              [blk::crossings [lrange $t $i0 $i] [lrange $col $i0 $i] $h -1]] {
                set settle [expr {max($settle, $x - $cap)}]
            }
        }
    }
    set res [dict create c0 $c0 origins [llength $origins] samples [llength $samples] bad $bad settle $settle]
    if {[llength $samples] < 32} { dict set res judge [dict create ok 0 why "only [llength $samples] samples"] } else {
        dict set res judge [blk::judge_offsets $samples 1]
    }
    # DIVO: CKV/64
    set dp {}
    foreach a [lrange $divo 1 end-1] b [lrange $divo 2 end] { if {$b ne ""} { lappend dp [expr {($b - $a) / $per}] } }
    dict set res divo $dp
    dict set res power [expr {-[spice::value $log idut] * $vdd}]
    return $res
}

proc blk::cnt6_report {ctx f res} {
    set ghz [format %.2f [expr {$f / 1e9}]]
    set c [dict get $ctx corner]
    set j [dict get $res judge]
    set ok [expr {[dict get $j ok] && ![llength [dict get $res bad]]}]
    if {[llength [dict get $res bad]]} { blk::say "cnt6 $c $ghz GHz: [lindex [dict get $res bad] 0]" }
    set what "cnt6 $c $ghz GHz: [dict get $res samples] samples over every RT phase"
    if {[dict get $j ok]} {
        append what ", offset [dict get $j nominal]"
        if {[dict get $j step] ne "none"} {
            set per [expr {1.0 / $f}]
            set st [dict get $j step]
            append what [expr {$st >= 0.5 ? [format ", decision point %.1f ps before a CKV edge" [expr {(1 - $st) * $per * 1e12}]] \
                                          : [format ", decision point %.1f ps after a CKV edge" [expr {$st * $per * 1e12}]]}]
        }
        append what [format ", CNT settled %.0f ps after the CKV edge that takes RT" [expr {[dict get $res settle] * 1e12}]]
    } else {
        append what ": [dict get $j why]"
    }
    blk::result $ok $what
    set dp [dict get $res divo]
    set dok [expr {[llength $dp] >= 1 && [::tcl::mathfunc::min {*}$dp] > 63.5 && [::tcl::mathfunc::max {*}$dp] < 64.5}]
    blk::result $dok "cnt6 $c $ghz GHz: DIVO period [join [lsort -unique [lmap x $dp {format %.2f $x}]] /] CKV periods (64)"
    return $ok
}

proc blk::reftime_deck {dir ctx pre f} {
    set per [expr {1.0 / $f}]
    set nper [expr {round($f / 250e6)}]
    set tstop [expr {20 * $per + 5.6 * $nper * $per}]
    set name reftime_[format %.2f [expr {$f / 1e9}]]g
    # 0.5 ps steps: at 1 ps the 4 GHz run stopped on "Timestep too small" (docs/notes/clk-reftime-timestep.md)
    return [blk::deck $dir $name blk_reftime.sp [list @PREAMBLE@ $pre @FREQ@ $f @NPER@ $nper @RTDLY@ 30p \
        @STEP@ 0.5p @TSTOP@ $tstop @TPOW@ [expr {20 * $per}] @OUT@ $name.txt]]
}

proc blk::reftime_judge {ctx deck log f} {
    variable kdelay
    set vdd [dict get $ctx vdd]; set h [expr {$vdd / 2.0}]; set per [expr {1.0 / $f}]
    set cols [blk::columns [file rootname $deck].txt 9]
    set t [lindex $cols 0]
    blk::check_final $deck $t
    set ck [blk::crossings $t [lindex $cols 1] $h]
    set rt [blk::crossings $t [lindex $cols 2] $h]
    set ckr [blk::crossings $t [lindex $cols 3] $h]
    if {[llength $rt] < 3} { error "reftime at $f Hz: too few RT edges" }
    set delays {}; set edges {}; set margins {}; set launch {}
    foreach r [lrange $rt 1 end] {
        set j [blk::count_before $ckr $r]
        if {$j >= [llength $ckr]} { error "reftime at $f Hz: no CKR after RT at $r s" }
        set c [lindex $ckr $j]
        lappend delays [expr {$c - $r}]
        lappend edges [blk::edges_between $ck $r $c]
        set nb [blk::count_before $ck $r]
        lappend launch [expr {$r - [lindex $ck [expr {$nb - 1}]]}]
        # last CNT transition between RT and CKR
        set i0 [blk::row_at $t $r]; set i1 [blk::row_at $t $c]
        set last $r
        foreach col [lrange $cols 4 9] {
            foreach x [concat [blk::crossings [lrange $t $i0 $i1] [lrange $col $i0 $i1] $h 1] \
                              [blk::crossings [lrange $t $i0 $i1] [lrange $col $i0 $i1] $h -1]] {
                set last [expr {max($last, $x)}]
            }
        }
        lappend margins [expr {$c - $last}]
    }
    return [dict create delays $delays edges $edges margins $margins launch $launch \
        power [expr {-[spice::value $log idut] * $vdd}] cntpower [expr {-[spice::value $log icnt] * $vdd}]]
}

proc blk::refbuf_judge {ctx log} {
    set vdd [dict get $ctx vdd]
    set r [dict create]
    foreach n {trise tfall tdrise tdfall vmax vmin idut} { dict set r $n [spice::value $log $n] }
    dict set r power [expr {-[dict get $r idut] * $vdd}]
    return $r
}

proc blk::main {argv} {
    variable root
    variable failures
    variable kdelay
    set corner tt; set only {cnt6 reftime refbuf}; set fmax {}
    foreach {k v} $argv {
        switch -- $k {
            --corner { set corner $v }
            --only { set only [split $v ,] }
            --fmax { set fmax [split $v ,] }
            default { error "usage: blocks.tcl ?--corner tt|ss|ff? ?--only cnt6,reftime,refbuf? ?--fmax F1,F2,...?" }
        }
    }
    if {[llength $argv] % 2} { error "usage: blocks.tcl ?--corner tt|ss|ff? ?--only cnt6,reftime,refbuf? ?--fmax F1,F2,...?" }
    set ctx [blk::context $corner]
    set corner [dict get $ctx corner]
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : [file join $root build clk blocks $corner]}]
    set pre [blk::prepare $ctx $dir]
    blk::say "corner $corner: vdd [dict get $ctx vdd] V, [dict get $ctx temp] C, passives x[dict get $ctx scale], wire loads x[dict get $ctx wscale]; runs in $dir"

    if {[llength $fmax]} {
        variable sweeping
        variable fneed
        set best {}
        set sweeping 1
        foreach fs $fmax {
            if {![string is double -strict $fs] || $fs <= 0} { error "--fmax: '$fs' is not a frequency in Hz" }
            set deck [blk::cnt6_deck $dir $ctx $pre $fs 64 1p]
            set logs [spice::run_parallel [list $deck] 1]
            set ok [blk::cnt6_report $ctx $fs [blk::cnt6_judge $ctx $deck [dict get $logs $deck] $fs]]
            if {!$ok} { break }
            set best $fs
        }
        set sweeping 0
        if {$best eq ""} {
            blk::result 0 "cnt6 $corner: fastest count: none of the frequencies passed"
        } else {
            blk::result [expr {$best >= $fneed}] "cnt6 $corner: fastest count: [format %.2f [expr {$best / 1e9}]] GHz, the highest frequency tried that passed (need [format %.1f [expr {$fneed / 1e9}]]; deck [file tail [blk::cnt6_deck $dir $ctx $pre $best 64 1p]])"
        }
        return $failures
    }

    set decks {}
    if {"cnt6" in $only} {
        dict set decks [blk::cnt6_deck $dir $ctx $pre 4e9 64 2p] {cnt6 4e9}
        dict set decks [blk::cnt6_deck $dir $ctx $pre 9e9 64 1p] {cnt6 9e9}
    }
    if {"reftime" in $only} {
        dict set decks [blk::reftime_deck $dir $ctx $pre 4.5e9] {reftime 4.5e9}
        if {$corner eq "tt"} { dict set decks [blk::reftime_deck $dir $ctx $pre 4e9] {reftime 4e9} }
    }
    if {"refbuf" in $only} {
        dict set decks [blk::deck $dir refbuf blk_refbuf.sp [list @PREAMBLE@ $pre]] {refbuf 0}
    }
    set logs [spice::run_parallel [dict keys $decks] 1]
    dict for {deck what} $decks {
        lassign $what block f
        set log [dict get $logs $deck]
        if {[catch {blk::judge_one $ctx $corner $deck $block $f $log} err]} {
            blk::result 0 "$block $corner [file tail $deck]: [lindex [split $err \n] 0]"
        }
    }
    return $failures
}

# Judge one run and print its PASS and FAIL lines; an error means the run could not be read.
proc blk::judge_one {ctx corner deck block f log} {
    variable kdelay
    switch -- $block {
        cnt6 {
            set res [blk::cnt6_judge $ctx $deck $log $f]
            blk::cnt6_report $ctx $f $res
            if {$f == 4e9} {
                blk::say [format "cnt6 $corner 4.00 GHz: power %.1f uW with RT every 5 periods (deck [file tail $deck])" [expr {[dict get $res power] * 1e6}]]
            }
        }
        reftime {
            set r [blk::reftime_judge $ctx $deck $log $f]
            set ghz [format %.2f [expr {$f / 1e9}]]
            set e [lsort -unique [dict get $r edges]]
            set dmin [::tcl::mathfunc::min {*}[dict get $r delays]]; set dmax [::tcl::mathfunc::max {*}[dict get $r delays]]
            set lmin [::tcl::mathfunc::min {*}[dict get $r launch]]
            blk::result [expr {$e eq $kdelay}] [format "reftime $corner $ghz GHz: CKR after %s CKV edges (k %d), RT to CKR %.1f to %.1f ps (%.2f periods), RT %.1f ps after its CKV edge" \
                [join $e /] $kdelay [expr {$dmin * 1e12}] [expr {$dmax * 1e12}] [expr {$dmax * $f}] [expr {$lmin * 1e12}]]
            set m [::tcl::mathfunc::min {*}[dict get $r margins]]
            blk::result [expr {$m >= 20e-12}] [format "reftime $corner $ghz GHz: sampled count settled %.1f ps before CKR (need 20)" [expr {$m * 1e12}]]
            if {$f == 4e9} {
                blk::result [expr {[dict get $r power] <= 0.2e-3}] [format "reftime $corner 4.00 GHz: power %.1f uW (budget 200)" [expr {[dict get $r power] * 1e6}]]
                blk::result [expr {[dict get $r cntpower] <= 1.2e-3}] [format "cnt6 $corner 4.00 GHz: power %.1f uW with RT at 250 MHz (budget 1200)" [expr {[dict get $r cntpower] * 1e6}]]
            }
        }
        refbuf {
            set r [blk::refbuf_judge $ctx $log]
            set vdd [dict get $ctx vdd]
            blk::result [expr {[dict get $r trise] < 15e-12 && [dict get $r tfall] < 15e-12}] [format "refbuf $corner: REF edges %.1f ps rise, %.1f ps fall, 10-90 %% (under 15) from 100 ps REFIN edges" \
                [expr {[dict get $r trise] * 1e12}] [expr {[dict get $r tfall] * 1e12}]]
            blk::result [expr {[dict get $r vmax] > 0.95 * $vdd && [dict get $r vmin] < 0.05 * $vdd}] [format "refbuf $corner: REF swings %.3f to %.3f V, delay %.1f ps rise, %.1f ps fall" \
                [dict get $r vmin] [dict get $r vmax] [expr {[dict get $r tdrise] * 1e12}] [expr {[dict get $r tdfall] * 1e12}]]
            blk::result [expr {[dict get $r power] <= 0.1e-3}] [format "refbuf $corner: power %.2f uW at 250 MHz (budget 100)" [expr {[dict get $r power] * 1e6}]]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {blk::main $::argv} n]} {
        puts stderr "ERROR: $n"
        puts "FAIL blocks: [lindex [split $n \n] 0]"
        exit 1
    }
    exit [expr {$n ? 1 : 0}]
}

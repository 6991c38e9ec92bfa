# cnt.tcl: the `cnt` sign-off bench (design review R20). The DCO edge counter cnt6 (six cnt_bit
# slices and cnt_sample), its sampling and the retiming reftime, from ideal CKVC and RT edges, with
# RT placed at many phases against CKVC, at 3.0 GHz, 4.5 GHz and the counter's test frequency.
#
# 1. The DCO's highest frequency at the corner's process and supply: the DCO with its bias and
#    buffers at band 0 and the top fine code, at -40, 25 and 125 C (the range rows' temperatures:
#    the DCO is fastest hot, design review R24). The test frequency is 1.2 times the highest
#    (the architecture: the counter counts to 1.2 times the DCO's highest frequency).
# 2. At each frequency a coarse deck puts RT at evenly spaced phases over a whole CKVC period;
#    zoom decks then put RT at evenly spaced phases across the bracket where anything changes
#    (which CKVC edge the sampling or reftime takes, or the offset), each level 15 times finer than
#    the last: two levels bring the spacing to 30 to 90 fs, inside the CKVC edge's decision time.
#    Closer to the sampling flop's balance point any flop's metastable delay grows without bound,
#    so a deeper zoom would judge where it happened to land (docs/notes/clk-sampling-metastable.md).
# 3. For each RT edge: the CKVC edge that reftime took RT on (e_R: CKR comes after the k-th CKVC
#    edge from it, k = 3) and CNT as the logic reads it, at CKR's rise. The latched offset is CNT
#    less the counter's value just before e_R: the logic removes it as a constant (CNT_OFS = 1).
#    offset_spread is the largest less the smallest offset over every phase and frequency.
#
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
    variable dco_ncyc 5
    # edges of CKVC and RT (0 to 100 %): slower than ckvbuf's at every corner (6.7 to 11.9 ps
    # 10-90 %, README), so the flops' decision times are not flattered
    variable tr 15e-12
    # sample slots: RT rises once every `slot` periods and stays high `high` periods
    variable slot 5
    variable high 2.5
    variable lead 4
    # phases: coarse over the period, then nzoom across the changing bracket at each zoom level
    variable ncoarse 16
    variable nzoom 14
    variable nlevels 2
    # the least time that CNT must be settled before CKR (the logic's input flops and wiring)
    variable need_margin 20e-12
    # decks run one at a time by default (IWAGRO_CNT_JOBS=3 runs the three frequencies side by
    # side: 253 s against 468 at tt in CI, the same figures; one keeps CI's processes near the cores)
    variable jobs 1
    # 2 ps steps: the 7.6 GHz deck at tt read the same margins and decision points within 0.3 ps as at 1 ps, in 35 s instead of 90
    variable step 2e-12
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

# Coarse phases: n evenly spaced over the period, off the CKVC edge itself.
proc cnt::coarse_phases {n} {
    if {$n < 4} { error "cnt: $n coarse phases are too few" }
    return [lmap i [lsearch -all [lrepeat $n x] x] {expr {($i + 0.5) / $n}}]
}

# Zoom phases: n evenly spaced strictly inside (lo, hi), whose ends are sampled already; a window
# across the CKVC edge (hi above 1) is folded back into the period.
proc cnt::zoom_phases {lo hi n} {
    if {!($hi > $lo) || $lo < 0 || $hi > 2 || $hi - $lo > 1} { error "cnt: zoom window $lo to $hi is not inside one period" }
    if {$n < 1} { error "cnt: $n zoom phases are too few" }
    return [lmap i [lsearch -all [lrepeat $n x] x] {
        set p [expr {$lo + ($hi - $lo) * ($i + 1.0) / ($n + 1)}]
        expr {$p >= 1.0 ? $p - 1.0 : $p}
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
# lead + slot*i (0-based, from the first edge at 50 % time e0), RT rises phase*per later and
# stays high `high` periods; linear edges of tr.
proc cnt::rt_wave {e0 per phases lead slot high tr vdd} {
    set pts [list 0 0]
    set rises {}
    set i 0
    foreach ph $phases {
        if {$ph < 0 || $ph >= 1} { error "cnt: phase $ph outside 0..1" }
        set t [expr {$e0 + ($lead + $slot * $i + $ph) * $per}]
        lappend rises $t
        set a [expr {$t - $tr / 2.0}]
        set b [expr {$t + $high * $per - $tr / 2.0}]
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
    # the window's end: ncyc cycles at the slowest that a top code could run (3 GHz) after td
    set tstop [expr {$td + ($dco_ncyc + 2) / 3.0e9}]
    return [cnt::fill cnt_dco.sp [list @TITLE@ "[dict get $ctx corner] at $temp C" @PREAMBLE@ [spice::preamble $ctx] \
        @ROOT@ $root @TEMP@ $temp @VBP0@ [format %.4g [expr {[dict get $ctx vdd] - 0.4}]] \
        @INSTANCES@ [join $inst \n] @NCYC@ $dco_ncyc @TD@ [format %.4gn [expr {$td * 1e9}]] \
        @RISEB@ [expr {$dco_ncyc + 1}] @TSTOP@ [format %.4gn [expr {$tstop * 1e9}]]] [file join $dir $tag.sp]]
}

# A counter deck at frequency f with RT at the given phases (the first is a settling sample).
# Returns {deck rises per e0}.
proc cnt::run_deck {ctx dir tag f phases} {
    variable tr
    variable slot
    variable high
    variable lead
    variable step
    set per [expr {1.0 / $f}]
    set vdd [dict get $ctx vdd]
    set tck0 200e-12
    set e0 [expr {$tck0 + $tr / 2.0}]
    lassign [cnt::rt_wave $e0 $per $phases $lead $slot $high $tr $vdd] rises pwl
    # at least 72 periods after the lead: a whole turn of the counter, whose top carry gives its origin
    set tstop [expr {$e0 + ($lead + max($slot * [llength $phases], 72)) * $per}]
    set deck [cnt::fill cnt_run.sp [list @TITLE@ "$tag, [dict get $ctx corner]" @PREAMBLE@ [spice::preamble $ctx] \
        @ROOT@ $cnt::root @FREQ@ [format %.6g $f] @TR@ [format %.4g $tr] @SLOT@ $slot @HIGH@ $high \
        @TCK0@ [format %.6e $tck0] @TON@ [format %.6e [expr {0.5 * $per - $tr}]] @PER@ [format %.6e $per] \
        @RTPWL@ $pwl @STEP@ [format %.4g $step] @TSTOP@ [format %.6e $tstop] @OUT@ $tag.txt] \
        [file join $dir $tag.sp]]
    return [list $deck $rises $per $e0]
}

# Read a finished counter deck: the samples (dicts of cnt::sample, with the first, settling,
# sample dropped) and the counter's origins from its carries.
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
    set yr [lmap c {10 11 12 13 14 15} {blk::crossings $t [lindex $cols $c] $h}]
    set origins [blk::counter_origin $ck $yr [expr {$e0 + $lead * $per}]]
    set c0 [lindex $origins 0]
    set bits [lrange $cols 4 9]
    set out {}
    for {set i 1} {$i < [llength $rtx]} {incr i} {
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
        dict set smp placed [expr {$pl - floor($pl)}]
        lappend out $smp
    }
    return [list $out $origins]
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
    variable jobs
    variable dco_temps
    variable fixed
    variable fmargin
    variable ncoarse
    variable nzoom
    variable nlevels
    variable need_margin
    set t_start [clock milliseconds]
    if {[info exists ::env(IWAGRO_CNT_JOBS)] && [string is integer -strict $::env(IWAGRO_CNT_JOBS)]} { set jobs $::env(IWAGRO_CNT_JOBS) }
    set ctx [spice::context]
    set dir [spice::rundir [file join [dict get $ctx dir] cnt]]
    spice::say "cnt bench at [dict get $ctx corner]: vdd [dict get $ctx vdd] V, [dict get $ctx temp] C, wire loads x[dict get $ctx wscale]; runs in $dir"

    # 1. the DCO's highest frequency at this process and supply
    set decks [lmap T $dco_temps {cnt::dco_deck $ctx $dir $T}]
    set logs [spice::run_parallel $decks $jobs]
    set tops {}
    foreach d $decks T $dco_temps {
        set log [dict get $logs $d]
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

    # 2. coarse decks at every frequency, then the zoom levels across each changing bracket
    set phases [dict create]
    set recs [dict create]
    foreach f $freqs { dict set phases $f [cnt::coarse_phases $ncoarse]; dict set recs $f {} }
    for {set level 0} {$level <= $nlevels} {incr level} {
        set runs [dict create]
        foreach f $freqs {
            dict set runs $f [cnt::run_deck $ctx $dir l${level}_[format %.0f [expr {$f / 1e6}]]m $f [concat 0.5 [dict get $phases $f]]]
        }
        spice::run_parallel [lmap f $freqs {lindex [dict get $runs $f] 0}] $jobs
        foreach f $freqs {
            lassign [dict get $runs $f] deck rises per e0
            lassign [cnt::read_deck $ctx $deck $rises $per $e0] r origins
            if {[llength [lsort -unique $origins]] != 1} {
                spice::say "[format %.2f [expr {$f / 1e9}]] GHz, level $level: the counter's carries disagree on its origin ([join $origins ,]): it miscounts"
            }
            dict lappend recs $f {*}$r
            if {$level == $nlevels} { continue }
            set keys [lmap x [dict get $recs $f] {list [dict get $x placed] [expr {[dict get $x raw] eq "" ? -1 : [dict get $x raw]}] [dict get $x jR] [dict get $x offset]}]
            lassign [cnt::window $keys] lo hi
            set ph [cnt::zoom_phases $lo $hi $nzoom]
            dict set phases $f $ph
            spice::say [format "%.2f GHz, zoom %d: %d phases %.6f to %.6f of the period, %.4g ps apart" \
                [expr {$f / 1e9}] [expr {$level + 1}] [llength $ph] [lindex $ph 0] [lindex $ph end] [expr {($hi - $lo) * $per / ($nzoom + 1) * 1e12}]]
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
    spice::say [format "run time %.0f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spice::main { cnt::main }
}

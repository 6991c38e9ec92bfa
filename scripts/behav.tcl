# behav.tcl: the behavioural loop (bench/behav_loop.sp) with the logic through d_cosim.
#
# Builds the RTL into the run folder, runs the deck, and prints, one "#" line a CKR cycle, the
# logic's phase error and eps beside the ideal TDC's eps, then these figures:
#   behav_phie_step    phiE on the first cycle after the DCO phase step (DCO periods)
#   behav_settle_cyc   cycles from the step until |phiE| stays below 0.05 (the lock window) for
#                      the rest of the run, 16 cycles at least (else no figure, and a "#" line)
#   behav_phie_rms     rms phiE over the last 16 cycles (periods)
#   behav_eps_lock     mean eps of the logic over the last 16 cycles (about 0.5: design review R9)
#   behav_eps_err      largest |eps(logic) - eps(ideal TDC)| while tracking (periods)
#   behav_fine_lock    FINE on the last cycle
# Run folder: $SIGNOFF_DIR/behav under signoff, else build/logic/behav.
# Usage: tclsh scripts/behav.tcl ?NAME=VALUE ...?   (overrides of the deck's .param lines, e.g.
# dstep=0.1 ncyc=128; only parameters the deck defines on a line of their own are accepted)
# It also writes behav_lock.svg and, when ImageMagick is there, behav_lock.png in the run folder.
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib logic.tcl]

# A two-panel plot (phase error; eps of the logic and of the ideal TDC) against the reference
# cycle, as SVG, then PNG through ImageMagick when it is installed. Returns the files written.
proc behav_plot {dir rows ideal tstep_ns} {
    set w 640; set h 432; set x0 60; set x1 620
    set n [llength $rows]
    set sx [expr {($x1 - $x0) / double($n)}]
    set svg "<svg xmlns='http://www.w3.org/2000/svg' width='$w' height='$h' font-family='DejaVu Sans' font-size='11'>\n"
    append svg "<rect width='$w' height='$h' fill='white'/>\n"
    # panels: phiE in [-0.4, 0.2] periods; eps in [0, 1]
    foreach {top bot lo hi label ticks} {20 200 -0.4 0.2 {phase error phiE (DCO periods)} {-0.4 -0.2 0 0.2}
                                         230 400 0.0 1.0 {eps: logic (dots), ideal TDC (line)} {0 0.5 1}} {
        append svg "<rect x='$x0' y='$top' width='[expr {$x1 - $x0}]' height='[expr {$bot - $top}]' fill='none' stroke='black'/>\n"
        append svg "<text x='[expr {$x0 + 5}]' y='[expr {$top + 13}]'>$label</text>\n"
        foreach v $ticks {
            set y [expr {$bot - ($v - $lo) / ($hi - $lo) * ($bot - $top)}]
            append svg "<line x1='$x0' y1='$y' x2='$x1' y2='$y' stroke='lightgray'/>"
            append svg "<text x='[expr {$x0 - 5}]' y='[expr {$y + 4}]' text-anchor='end'>$v</text>\n"
        }
        dict set pan $top [list $bot $lo $hi]
    }
    foreach v {-0.05 0.05} {
        set y [expr {200 - ($v + 0.4) / 0.6 * 180}]
        append svg "<line x1='$x0' y1='$y' x2='$x1' y2='$y' stroke='green'/>\n"
    }
    set pts {}; set ipts {}
    for {set j 1} {$j < $n} {incr j} {
        set r [lindex $rows $j]
        set x [expr {$x0 + $j * $sx}]
        if {[dict get $r ready] && ([dict get $r tracking] || [dict get $r load])} {
            lappend pts [format %.1f,%.1f $x [expr {200 - ([dict get $r phie] + 0.4) / 0.6 * 180}]]
            set ye [expr {400 - [dict get $r eps] * 170}]
            append svg "<circle cx='[format %.1f $x]' cy='[format %.1f $ye]' r='2' fill='red'/>"
        }
        if {[dict exists $ideal $j]} {
            lappend ipts [format %.1f,%.1f $x [expr {400 - [dict get $ideal $j] * 170}]]
        }
        if {$j % 8 == 0} {
            append svg "<text x='[format %.1f $x]' y='414' text-anchor='middle'>$j</text>"
        }
    }
    # line segments (ImageMagick's own SVG reader draws no polyline)
    foreach {list colour} [list $pts red $ipts blue] {
        for {set i 1} {$i < [llength $list]} {incr i} {
            lassign [split [lindex $list [expr {$i - 1}]] ,] xa ya
            lassign [split [lindex $list $i] ,] xb yb
            append svg "<line x1='$xa' y1='$ya' x2='$xb' y2='$yb' stroke='$colour' stroke-width='1.5'/>"
        }
        append svg \n
    }
    append svg "<text x='[expr {($x0 + $x1) / 2}]' y='[expr {$h - 2}]' text-anchor='middle'>reference cycle (CKR edge); DCO phase step at $tstep_ns ns</text>\n"
    append svg "</svg>\n"
    set f [open [file join $dir behav_lock.svg] w]; puts -nonewline $f $svg; close $f
    set out [list [file join $dir behav_lock.svg]]
    if {[auto_execok convert] ne ""} {
        if {[catch {exec convert [file join $dir behav_lock.svg] [file join $dir behav_lock.png] 2>@1} msg]} {
            spice::say "no PNG: convert failed: [string trim $msg]"
        } else {
            lappend out [file join $dir behav_lock.png]
        }
    }
    return $out
}

spice::main {
    set root $spice::root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file join $::env(SIGNOFF_DIR) behav]
    } else {
        set dir [file join $root build logic behav]
    }
    spice::rundir $dir
    logic::build $dir -trace

    set template [file join $root bench behav_loop.sp]
    set deck [file join $dir behav_loop.sp]
    set text [string map [list @ROOT@ $root] [spice::slurp $template]]
    foreach a $argv {
        if {![regexp {^([a-z0-9_]+)=(\S+)$} $a -> name value] || ![string is double -strict $value]} {
            error "behav: argument $a is not NAME=NUMBER"
        }
        set n [regsub -line "^\\.param ${name}=\\S+" $text ".param ${name}=${value}" text]
        if {$n != 1} { error "behav: the deck has no line .param ${name}=..." }
        spice::say "override: $name $value"
    }
    if {[string first @ $text] >= 0 && [regexp {@[A-Z]+@} $text m]} { error "behav: $m left unfilled" }
    set f [open $deck w]; puts -nonewline $f $text; close $f

    set t0 [clock milliseconds]
    set log [spice::run $deck 1800]
    logic::check_log $log $deck
    if {[string first behav_done $log] < 0} { error "behav: the run did not reach its end (see the log)" }
    spice::say "ran bench/behav_loop.sp in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"

    # the deck's phase step time, to find the first cycle after it
    if {![regexp -line {^\.param dstep=(\S+) tstep=(\S+)n} $text -> dstep tstep_ns]} {
        error "behav: no dstep/tstep line in the deck"
    }
    set rows [logic::trace $log]
    set ideal {}
    foreach line [split $log \n] {
        if {[regexp {^ideal_eps\s+(\d+)\s+(\S+)} $line -> k v]} { dict set ideal $k $v }
    }
    if {[dict size $ideal] < 60} { error "behav: only [dict size $ideal] ideal eps values in the log" }

    # A trace row at CKR edge j reports the conversion read at edge j-1; pair it with that edge.
    spice::say "cycle  t_ns  tracking  phiE  eps(logic)  eps(ideal)  FINE  BAND"
    set n [llength $rows]
    set tracked {}
    set step_k -1
    set eps_err 0.0
    for {set j 1} {$j < $n} {incr j} {
        set r [lindex $rows $j]
        set tconv [dict get [lindex $rows [expr {$j - 1}]] t_ns]
        set ei [expr {[dict exists $ideal $j] ? [dict get $ideal $j] : "nan"}]
        spice::say [format "%3d %8.2f %d %+8.4f %8.4f %8s %4d %3d" $j $tconv [dict get $r tracking] \
            [dict get $r phie] [dict get $r eps] $ei [dict get $r fine] [dict get $r band]]
        if {[dict get $r ready] && ([dict get $r tracking] || [dict get $r load])} {
            lappend tracked [list $j $tconv [dict get $r phie] [dict get $r eps] [dict get $r fine]]
            if {$ei ne "nan"} {
                set d [expr {abs([dict get $r eps] - $ei)}]
                if {$d > $eps_err} { set eps_err $d }
            }
            if {$step_k < 0 && $tconv > $tstep_ns} { set step_k [expr {[llength $tracked] - 1}] }
        }
    }
    if {[llength $tracked] < 40} { error "behav: only [llength $tracked] tracking cycles" }
    if {$step_k < 0} { error "behav: no tracking cycle after the phase step at $tstep_ns ns" }

    set phie_step [lindex $tracked $step_k 2]
    set settle -1
    for {set i $step_k} {$i <= [llength $tracked] - 16} {incr i} {
        set ok 1
        foreach row [lrange $tracked $i end] { if {abs([lindex $row 2]) >= 0.05} { set ok 0; break } }
        if {$ok} { set settle [expr {$i - $step_k}]; break }
    }
    set last [lrange $tracked end-15 end]
    set s2 0.0; set se 0.0
    foreach row $last {
        set s2 [expr {$s2 + [lindex $row 2] ** 2}]
        set se [expr {$se + [lindex $row 3]}]
    }
    spice::figure behav_phie_step $phie_step
    if {$settle >= 0} {
        spice::figure behav_settle_cyc $settle %d
    } else {
        spice::say "|phiE| does not stay below 0.05 before the end of the run: no settling figure"
    }
    spice::figure behav_phie_rms [expr {sqrt($s2 / 16.0)}]
    spice::figure behav_eps_lock [expr {$se / 16.0}]
    spice::figure behav_eps_err $eps_err
    spice::figure behav_fine_lock [lindex $tracked end 4] %d
    spice::say "plot: [join [behav_plot $dir $rows $ideal $tstep_ns]]"
}

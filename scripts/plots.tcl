# plots.tcl: the datasheet's small PNG plots, drawn from a finished bench run's own log.
#
#   tclsh scripts/plots.tcl tuning RUNDIR OUT.png [TITLE]   band tuning curves from a `dco` run
#   tclsh scripts/plots.tcl lock RUNDIR OUT.png [TITLE]     lock transient from a `loop` run
#
# RUNDIR is the run's folder under build/signoff/ (it holds command.log, and loop.log for a loop
# run). ImageMagick's convert draws the PNG; a missing tool or a log without the lines it needs is
# an error. The committed PNGs under docs/plots/ are made by
# this script; the README names the run behind each.
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib logic.tcl]

namespace eval plots {}

# A plot drawn by ImageMagick's convert: axes box, grid, tick labels, title and axis labels, then
# the caller's series. series: list of {points colour style}, points a list of {x y}; style line
# or dot. Returns the PNG's path.
proc plots::draw {out title xlabel ylabel xr yr xticks yticks series {w 640} {h 400}} {
    if {[auto_execok convert] eq ""} { error "plots: ImageMagick's convert is not installed" }
    lassign $xr x0 x1
    lassign $yr y0 y1
    set L 60; set R [expr {$w - 20}]; set T 30; set B [expr {$h - 45}]
    set sx [expr {($R - $L) / double($x1 - $x0)}]
    set sy [expr {($B - $T) / double($y1 - $y0)}]
    set X {{v} {upvar L L x0 x0 sx sx; format %.1f [expr {$L + ($v - $x0) * $sx}]}}
    set Y {{v} {upvar B B y0 y0 sy sy; format %.1f [expr {$B - ($v - $y0) * $sy}]}}
    set grid {}
    set text {}
    foreach v $xticks {
        set x [apply $X $v]
        lappend grid "line $x,$T $x,$B"
        lappend text "text [expr {$x - 8}],[expr {$B + 16}] '$v'"
    }
    foreach v $yticks {
        set y [apply $Y $v]
        lappend grid "line $L,$y $R,$y"
        lappend text "text [expr {$L - 30}],[expr {$y + 4}] '$v'"
    }
    lappend text "text [expr {$L + 6}],[expr {$T + 16}] '$ylabel'"
    lappend text "text [expr {$L + 40}],[expr {$h - 10}] '$xlabel'"
    lappend text "text [expr {$L + 20}],20 '$title'"
    set cmd [list convert -size ${w}x${h} xc:white -font DejaVu-Sans -pointsize 12 \
                 -fill none -stroke gray85 -draw [join $grid " "] \
                 -stroke black -draw "rectangle $L,$T $R,$B"]
    foreach ser $series {
        lassign $ser pts colour style
        set xy [lmap p $pts {format %s,%s [apply $X [lindex $p 0]] [apply $Y [lindex $p 1]]}]
        if {$style eq "dot"} {
            set d [lmap p $xy {lassign [split $p ,] cx cy; format "circle %s,%s %.1f,%s" $cx $cy [expr {$cx + 2.2}] $cy}]
            lappend cmd -stroke none -fill $colour -draw [join $d " "] -fill none
        } else {
            lappend cmd -stroke $colour -strokewidth 1.5 -draw "polyline [join $xy { }]" -strokewidth 1
        }
    }
    lappend cmd -stroke none -fill black -draw [join $text " "] $out
    exec {*}$cmd
    return $out
}

# Band tuning curves: each band from fine 0 to its top fine code (511 with the nine fine bits), as
# the `dco` bench logs them; the top code is read from the log's lines.
proc plots::tuning {rundir out title} {
    set text [spice::slurp [file join $rundir command.log]]
    set series {}
    set n 0
    set top {}
    foreach {- b f0 fmax f1} [regexp -all -inline -line {# band +(\d+): fine 0 ([0-9.]+) GHz, fine (\d+) ([0-9.]+) GHz} $text] {
        if {$top eq ""} { set top $fmax } elseif {$fmax != $top} { error "plots: band $b ends at fine $fmax, others at $top" }
        lappend series [list [list [list 0 $f0] [list $fmax $f1]] [expr {$b % 2 ? "red" : "blue"}] line]
        incr n
    }
    if {$n < 32} { error "plots: only $n band lines in [file join $rundir command.log]" }
    lappend series [list [list {0 3.0} [list $top 3.0]] black line] [list [list {0 4.5} [list $top 4.5]] black line]
    set ticks {}
    foreach q {0 0.25 0.5 0.75 1} { lappend ticks [expr {round($q * $top)}] }
    return [plots::draw $out $title "fine code (bands alternate blue and red; black: 3.0 and 4.5 GHz)" "frequency (GHz)" \
                 [list 0 $top] {1.5 8.5} $ticks {2 3 4 5 6 7 8} $series]
}

# Lock transient: the phase of CLKOUT against REFIN each reference cycle (delay to the next
# CLKOUT edge, ps) and the lock point eps that the logic reads while it tracks.
proc plots::lock {rundir out title} {
    set text [spice::slurp [file join $rundir command.log]]
    set ph {}
    foreach {- k v} [regexp -all -inline -line {# cycle +(\d+) +CLKOUT edge after REFIN by ([-0-9.]+) ps} $text] {
        lappend ph [list $k $v]
    }
    if {[llength $ph] < 60} { error "plots: only [llength $ph] cycle lines in [file join $rundir command.log]" }
    set eps {}
    foreach r [logic::trace [spice::slurp [file join $rundir loop.log]]] {
        if {[dict get $r tracking]} {
            lappend eps [list [expr {([dict get $r t_ns] - 1.0) / 4.0}] [expr {250.0 * [dict get $r eps]}]]
        }
    }
    return [plots::draw $out $title "reference cycle" "ps (blue: CLKOUT edge after REFIN; red dots: eps x 250 ps)" \
                 {0 64} {0 250} {0 8 16 24 32 40 48 56 64} {0 50 100 150 200 250} \
                 [list [list $ph blue line] [list $eps red dot]]]
}

if {[info exists ::plots_no_main]} { return }
spice::main {
    lassign $argv what rundir out title
    if {$out eq ""} { error "usage: tclsh scripts/plots.tcl tuning|lock RUNDIR OUT.png ?TITLE?" }
    switch -- $what {
        tuning  { puts "# wrote [plots::tuning $rundir $out [expr {$title eq {} ? {DCO band tuning curves} : $title}]]" }
        lock    { puts "# wrote [plots::lock $rundir $out [expr {$title eq {} ? {Closed-loop lock transient} : $title}]]" }
        default { error "plots: unknown plot $what" }
    }
}

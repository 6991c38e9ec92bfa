# spice.tcl: run ngspice decks for the iwagro benches and read what they print.
#
# Every bench is a command bench of signoff: it reads SIGNOFF_* from the environment, writes its
# decks into SIGNOFF_DIR, includes SIGNOFF_HEADER (models, corner, seed, parameters) and
# SIGNOFF_NETLIST (the leaf cells), and prints its figures as "name = number". Anything else a
# bench prints must not contain " = " so that signoff never reads it as a figure.
#
# A run that fails never yields a figure: ngspice's exit code, "Timestep too small", an aborted
# analysis, a missing final time or a failed measure all raise a Tcl error, and the bench exits 1.

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
}

# The bench's context: corner, supply, temperature, passive scales, run folder, header, cells.
# Outside signoff (tests, hand runs) the typical corner is assumed; header and netlist must exist.
proc spice::context {} {
    set c [dict create corner tt process tt vdd 0.7 temp 25 rscale 1.0 cscale 1.0 seed ""]
    foreach {key var} {corner SIGNOFF_CORNER process SIGNOFF_PROCESS vdd SIGNOFF_VDD temp SIGNOFF_TEMP
                        rscale SIGNOFF_RSCALE cscale SIGNOFF_CSCALE seed SIGNOFF_SEED} {
        if {[info exists ::env($var)] && $::env($var) ne ""} { dict set c $key $::env($var) }
    }
    foreach {key var} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
        if {![info exists ::env($var)] || $::env($var) eq ""} {
            error "spice: $var is not set: run this bench through signoff (signoff sim signoff/iwagro.toml BENCH)"
        }
        dict set c $key $::env($var)
    }
    # Wire loads: 1 for the signed-off netlists, 2 for the doubled-load study (IWAGRO_WSCALE).
    dict set c wscale [expr {[info exists ::env(IWAGRO_WSCALE)] ? $::env(IWAGRO_WSCALE) : 1}]
    return $c
}

# A run folder with the .spiceinit that every ngspice run here needs: one thread, the BSIM-CMG OSDI.
proc spice::rundir {dir} {
    variable osdi
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "* iwagro: one thread a run, and the ASAP7 BSIM-CMG model compiled by OpenVAF"
    puts $f "set num_threads=1"
    puts $f "osdi $osdi"
    close $f
    return $dir
}

# Lines that include the corner's header and the bench's cells, and set the wire-load scale.
proc spice::preamble {ctx} {
    return [join [list \
        ".include [dict get $ctx header]" \
        ".include [dict get $ctx netlist]" \
        ".param wscale=[dict get $ctx wscale]"] \n]
}

# Write a deck: the title line, then the body.
proc spice::write_deck {path title body} {
    set f [open $path w]
    puts $f "* $title"
    puts $f $body
    puts $f ".end"
    close $f
    return $path
}

# Run ngspice in batch on a deck inside its folder. Returns the log's text. Raises an error when
# ngspice fails or its log shows an aborted or incomplete run. No wall-clock limit is set here:
# a run's length depends on the machine's load, so a hung run is stopped by the bench's `minutes`
# in signoff/iwagro.toml (signoff fails the bench then).
proc spice::run {deck} {
    set dir [file dirname [file normalize $deck]]
    set log [file rootname [file normalize $deck]].log
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] >& $log} msg]
    cd $here
    set text [spice::slurp $log]
    if {$rc} {
        error "spice: ngspice failed on [file tail $deck] ([string trim $msg]); see $log"
    }
    spice::check_log $text $log
    return $text
}

# Start several decks at once, at most $jobs together, and wait for them all. Returns a dict
# deck -> log text; raises the first failure after every run has ended. No wall-clock limit, as
# spice::run. Each deck runs in a shell opened as a pipeline, and once its exit code is written
# the pipeline is closed, which waits for the shell: so every run has been reaped when this
# returns, and its CPU time is among the children's that spice::run_time reads.
proc spice::run_parallel {decks jobs} {
    set pending $decks
    set running {}
    set failed {}
    set result {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set dir [file dirname [file normalize $deck]]
            set log [file rootname [file normalize $deck]].log
            file delete $log.rc
            set sh "cd '$dir' && ngspice -b '[file tail $deck]' > '$log' 2>&1; echo \$? > '$log.rc.tmp' && mv '$log.rc.tmp' '$log.rc'"
            dict set running $deck [list $log [open |[list sh -c $sh 2>@stderr] r]]
        }
        after 200
        dict for {deck run} $running {
            lassign $run log ch
            if {[file exists $log.rc]} {
                set rc [string trim [spice::slurp $log.rc]]
                if {$rc eq ""} { continue }
                file delete $log.rc
                dict unset running $deck
                # the shell ends once its .rc is in place: closing the (blocking) pipeline waits
                # for it and reaps it; its own exit status adds nothing to the .rc's
                catch {close $ch}
                set text [spice::slurp $log]
                if {$rc != 0} {
                    lappend failed "ngspice exited $rc on [file tail $deck]; see $log"
                } elseif {[catch {spice::check_log $text $log} err]} {
                    lappend failed $err
                }
                dict set result $deck $text
            }
        }
    }
    if {[llength $failed]} { error "spice: [join $failed {; }]" }
    return $result
}

proc spice::slurp {path} {
    if {![file exists $path]} { return "" }
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# ---- mismatch: the specification's threshold offset, drawn per instance by ngspice

# The leaf-cell netlist's text with a threshold offset (delvtrand, a BSIM-CMG instance parameter;
# agauss sigma volts, drawn per instance from the deck's seed) on each FinFET line that pick takes.
# pick is a command prefix called with the enclosing subcircuit's name ("" outside one) and the
# line, returning 1 for a line that takes an offset; without one, every FinFET line takes one.
# Returns {text n counts}: the netlist's text, the number of lines given an offset, and a dict
# subcircuit -> its lines given one. A netlist in which no line is given one is an error.
proc spice::mismatch_netlist {text sigma {pick ""}} {
    set out {}
    set counts [dict create]
    set n 0
    set sub ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set sub $name }
        if {[regexp -nocase {^\.ends} $line]} { set sub "" }
        if {[regexp -nocase {^\s*n\S*\s.*\s[np]mos_\S+} $line] && ($pick eq "" || [{*}$pick $sub $line])} {
            append line " delvtrand=\{agauss(0,$sigma,1)\}"
            dict incr counts $sub
            incr n
        }
        lappend out $line
    }
    if {!$n} {
        error "spice: no FinFET line in the netlist[expr {$pick eq "" ? "" : " that [list $pick] takes"}]"
    }
    return [list [join $out \n] $n $counts]
}

# The corner header's text with the run's seed in place of signoff's: each `.option seed=` line
# (`.options` too, in any case, white space about the `=`) names the seed. With rest "drop" the
# line becomes `.option seed=SEED` alone (the TDC's benches); with rest "keep" only the seed
# changes, and what followed it on the line stays as it stood (the DCO's benches). A header
# without a seed line gains `.option seed=SEED` at its top.
proc spice::seeded_header {text seed {rest drop}} {
    switch -- $rest {
        drop { set re {^\s*\.options?\s+seed\s*=.*$} }
        keep { set re {^\s*\.options?\s+seed\s*=\s*\S+} }
        default { error "spice: seeded_header: rest is drop or keep, not $rest" }
    }
    if {![regsub -all -line -nocase $re $text ".option seed=$seed" text]} {
        set text ".option seed=$seed\n$text"
    }
    return $text
}

# The failures that ngspice reports with exit code 0.
proc spice::check_log {text {where log}} {
    foreach pattern {
        {Timestep too small}
        {simulation\(s\) aborted}
        {doAnalyses: [A-Za-z]}
        {run simulation\(s\) aborted}
        {Error: }
        {ERROR}
        {[Ff]atal}
        {could not find a valid}
        {no such vector}
    } {
        if {[regexp -line -- "^.*${pattern}.*\$" $text line]} {
            error "spice: the run failed: [string trim $line] (in $where)"
        }
    }
    if {[regexp -line -- {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed\s*$} $text -> name]} {
        error "spice: measure $name failed (in $where)"
    }
    if {[string match "*measure*failed*" [string tolower $text]]} {
        regexp -line -- {^.*[Mm]easure.*failed.*$} $text line
        error "spice: a measure failed: [string trim $line] (in $where)"
    }
}

# The value printed as "name = number" (meas or print); the last one if printed twice.
# Raises an error when the name is missing or its value is not a number.
proc spice::value {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- "^\\s*${name}\\s*=\\s*(\\S+)" $line -> v]} { set found $v }
    }
    if {$found eq ""} { error "spice: no value for $name in the log" }
    if {![string is double -strict $found]} { error "spice: $name = $found is not a number" }
    return [expr {double($found)}]
}

# Columns of an ngspice wrdata file (whitespace-separated numbers; wrdata repeats the time column
# before every vector). Returns a list of rows, each a list of doubles. An unparsed line is an error.
proc spice::read_wrdata {path} {
    if {![file exists $path]} { error "spice: no data file $path" }
    set rows {}
    set n 0
    foreach line [split [spice::slurp $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} { continue }
        set row {}
        foreach w $line {
            if {![string is double -strict $w]} { error "spice: $path line $n is not numeric: $line" }
            lappend row [expr {double($w)}]
        }
        lappend rows $row
    }
    if {![llength $rows]} { error "spice: $path holds no data" }
    return $rows
}

# Print a figure for signoff: "name = value", and nothing else on the line.
proc spice::figure {name value {fmt %.6g}} {
    puts "$name = [format $fmt $value]"
    flush stdout
}

# Print a log line that signoff does not read as a figure.
proc spice::say {args} {
    puts "# [join $args]"
    flush stdout
}

# Log a deck's cost: its transient's stop time and largest step, its time points and ngspice's
# run time (its "Total elapsed time", else its "Total analysis time": the CPU time of a run alone
# on one thread). Returns {seconds points}, each "" where the log does not give it.
proc spice::cost {deck log} {
    regexp -line {^\.tran (\S+) (\S+) } [spice::slurp $deck] -> step stop
    if {![regexp -line {Total elapsed time \(seconds\) = ([0-9.]+)} $log -> el] &&
        ![regexp -line {Total analysis time \(seconds\) = ([0-9.]+)} $log -> el]} { set el "?" }
    if {![regexp -line {No\. of Data Rows : ([0-9]+)} $log -> np]} { set np "?" }
    spice::say "deck [file tail $deck]: [format %.2f [expr {1e9 * [spice::seconds $stop]}]] ns simulated at steps of $step at most, $np time points, $el s of ngspice's run time"
    return [list [expr {[string is double -strict $el] ? $el : ""}] [expr {[string is integer -strict $np] ? $np : ""}]]
}

# CPU seconds from a /proc/PID/stat line: {own children}, own = utime + stime of the process,
# children = cutime + cstime of every child it has waited for (ngspice runs, Icarus, the shells of
# the parallel runner and theirs), in clock ticks of tck a second.
proc spice::stat_cpu {line {tck 100}} {
    set rest [string range $line [expr {[string last ")" $line] + 2}] end]
    lassign [lrange $rest 11 14] ut st cut cst
    return [list [expr {($ut + $st) / double($tck)}] [expr {($cut + $cst) / double($tck)}]]
}

# The CPU seconds of a deck that the TDC's runner started in the background, from the LOG.times
# file its shell wrote (`times`: the shell's own line, then its children's user and system time);
# -1 when the file does not hold them.
proc spice::times_cpu {path} {
    set lines [split [string trim [spice::slurp $path]] \n]
    if {[llength $lines] < 2} { return -1 }
    set sum 0.0
    foreach f [lindex $lines 1] {
        if {![regexp {^(\d+)m([0-9.]+)s$} $f -> m sec]} { return -1 }
        set sum [expr {$sum + 60 * $m + $sec}]
    }
    return $sum
}

# The .times files in a run folder and the folders below it (three levels at most).
proc spice::times_files {dir {depth 3}} {
    set out [glob -nocomplain -type f -directory $dir *.times]
    if {$depth > 1} {
        foreach d [glob -nocomplain -type d -directory $dir *] { lappend out {*}[spice::times_files $d [expr {$depth - 1}]] }
    }
    return $out
}

# The CPU seconds in all of a bench: its own, and the larger of the children it waited for and the
# decks run in the background. A background deck's shell is a child too: once Tcl has reaped it
# (at a later exec; in the `tdc` bench's runs of 2026-12-21 every deck had been, in the
# `instage` bench's none), its time is already among the children's, and adding the .times files
# would count it twice; where nothing reaped it, the children's time leaves it out. The larger of
# the two is right in either case, and short by the smaller only when some decks were reaped and
# some not.
proc spice::cpu_total {own kids bg} {
    return [expr {$own + max($kids, $bg)}]
}

# The bench's own run time as a log line: wall seconds since `since` (clock milliseconds), the
# CPU seconds of this process and of the children it waited for, and those of the decks run in
# the background by the TDC's runner (their .times files in the run folder) (the README's
# run-time table). A part that cannot be read is left out of the line and says so.
proc spice::run_time {since} {
    set cpu ""
    if {![catch {spice::slurp /proc/self/stat} line]} {
        lassign [spice::stat_cpu $line] own kids
        set how ""
        set cpu [format ", CPU of this process %.1f s and of the children it waited for %.1f s" $own $kids]
        set total [expr {$own + $kids}]
        if {[info exists ::env(SIGNOFF_DIR)] && [file isdirectory $::env(SIGNOFF_DIR)]} {
            set bg 0.0; set n 0; set bad 0
            foreach f [spice::times_files $::env(SIGNOFF_DIR)] {
                if {[catch {spice::times_cpu $f} c] || $c < 0} { incr bad; continue }
                set bg [expr {$bg + $c}]; incr n
            }
            if {$n > 0} {
                append cpu [format ", of %d decks run in the background %.1f s" $n $bg]
                set total [spice::cpu_total $own $kids $bg]
                set how ": its own and the larger of the last two, which hold the same decks once reaped"
            }
            if {$bad > 0} { append cpu ", $bad .times files unread" }
        }
        append cpu [format "; in all %.1f s (%.2f minutes%s)" $total [expr {$total / 60.0}] $how]
    } else {
        set cpu ", CPU not read (/proc/self/stat)"
    }
    spice::say [format "bench run time: wall %.1f s%s" [expr {([clock milliseconds] - $since) / 1000.0}] $cpu]
}

# Run a bench body: any error prints a plain message and exits 1, with no figure printed after it.
# Either way the bench's wall and CPU time end its log.
proc spice::main {body} {
    set since [clock milliseconds]
    if {[catch {uplevel #0 $body} err opts]} {
        puts stderr "ERROR: $err"
        puts "# ERROR: [lindex [split $err \n] 0]"
        catch {spice::run_time $since}
        exit 1
    }
    if {[catch {spice::run_time $since} msg]} { spice::say "bench run time not read: $msg" }
    exit 0
}

# A SPICE number with its scale suffix ("30p", "1.5n", "4meg", "2") in plain units.
proc spice::seconds {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string is double -strict $text]} { return [expr {double($text)}] }
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])[a-z]*$} $text -> num sfx]} {
        error "spice: $text is not a SPICE number"
    }
    return [expr {$num * [dict get $scales [string tolower $sfx]]}]
}

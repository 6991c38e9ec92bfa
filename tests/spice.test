# Tests of the ngspice runner's parsing and failure detection, on hand-made logs and files.
package require tcltest
namespace import tcltest::*
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join [file dirname [file normalize [info script]]] .. scripts lib spice.tcl]

set tmp [makeDirectory spice_tmp]

test value-1 {a measure is read by name} {
    spice::value "f_osc              =  4.012e+09\nother = 1" f_osc
} 4012000000.0

test value-2 {the last of two values is taken} {
    spice::value "x = 1\nx = 2\n" x
} 2.0

test value-3 {a missing name is an error} -body {
    spice::value "y = 1" x
} -returnCodes error -match glob -result {*no value for x*}

test value-4 {a value that is not a number is an error} -body {
    spice::value "x = failed" x
} -returnCodes error -match glob -result {*not a number*}

test log-1 {a clean log passes} {
    spice::check_log "Circuit: test\nx = 1\n"
} {}

test log-2 {a step too small is a failure even with exit code 0} -body {
    spice::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-21: trouble with node x"
} -returnCodes error -match glob -result {*Timestep too small*}

test log-3 {a failed measure is a failure} -body {
    spice::check_log "tper = failed\n"
} -returnCodes error -match glob -result {*failed*}

test log-4 {an ngspice error line is a failure} -body {
    spice::check_log "Error: unknown subckt: x1 a b foo\n"
} -returnCodes error -match glob -result {*unknown subckt*}

test wrdata-1 {columns are read as numbers} {
    set f [makeFile " 0.0 1.0 0.0 2.0\n 1e-12 1.5 1e-12 2.5\n" w1.txt $tmp]
    spice::read_wrdata $f
} {{0.0 1.0 0.0 2.0} {1e-12 1.5 1e-12 2.5}}

test wrdata-2 {a line that is not numeric is an error} -body {
    set f [makeFile "0 1\nabc 2\n" w2.txt $tmp]
    spice::read_wrdata $f
} -returnCodes error -match glob -result {*not numeric*}

test wrdata-3 {a missing file is an error} -body {
    spice::read_wrdata [file join $tmp nothere.txt]
} -returnCodes error -match glob -result {*no data file*}

test wrdata-4 {an empty file is an error} -body {
    set f [makeFile "" w3.txt $tmp]
    spice::read_wrdata $f
} -returnCodes error -match glob -result {*holds no data*}

test context-1 {outside signoff the context is an error} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
} -body {
    spice::context
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*is not set*}

test context-2 {the corner comes from the environment} -setup {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_CORNER ss SIGNOFF_VDD 0.665 SIGNOFF_DIR /tmp SIGNOFF_HEADER h SIGNOFF_NETLIST n}
} -body {
    set c [spice::context]
    list [dict get $c corner] [dict get $c vdd] [dict get $c wscale]
} -cleanup {
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $saved
} -result {ss 0.665 1}

test run-1 {ngspice that cannot read its deck fails} -body {
    set d [spice::rundir [file join $tmp r1]]
    spice::write_deck [file join $d bad.sp] "bad deck" "x1 a b nosuchsubckt\n.tran 1p 10p"
    spice::run [file join $d bad.sp]
} -returnCodes error -match glob -result {spice:*}

test run-2 {a small run gives its measure} -body {
    set d [spice::rundir [file join $tmp r2]]
    spice::write_deck [file join $d ok.sp] "rc" "v1 a 0 pulse(0 1 0 1p 1p 1 2)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 5n\n.meas tran vb find v(b) at=5n"
    set log [spice::run [file join $d ok.sp]]
    expr {abs([spice::value $log vb] - 0.9933) < 1e-3}
} -result 1


# ---- mismatch: the netlist's offsets and the header's seed
test mismatch-1 {every FinFET line gets a threshold offset drawn per instance, nothing else does} {
    lassign [spice::mismatch_netlist ".subckt a x y\nNM1 y x 0 0 nmos_rvt l=20n nfin=2\nC1 y 0 1f\n  NM2 y x v v pmos_rvt l=20n nfin=1\n.ends\nN3 d g 0 0 nmos_lvt l=20n nfin=1\n" 0.015] t n counts
    list $n $counts [regexp -all -line {delvtrand=\{agauss\(0,0.015,1\)\}$} $t] [regexp -line {^C1 y 0 1f$} $t] [string index $t end]
} [list 3 {a 2 {} 1} 3 1 \n]

test mismatch-2 {a pick takes lines by subcircuit and line; the counts are by subcircuit} {
    proc gate_on_vbp {sub line} { expr {$sub eq "b" || [lindex $line 2] eq "VBP"} }
    set net ".subckt a x\nN1 x VBP s VSS pmos_rvt l=20n nfin=2\nN2 x g s VSS nmos_rvt l=20n nfin=2\n.ends a\n.subckt b x\nN3 x g s VSS nmos_rvt l=40n nfin=8\n.ends b"
    lassign [spice::mismatch_netlist $net 0.02 gate_on_vbp] t n counts
    list $n $counts [regexp -line {^N1 .*delvtrand=\{agauss\(0,0.02,1\)\}$} $t] [regexp -line {^N2 .*delvtrand} $t] [regexp -line {^N3 .*delvtrand} $t]
} {2 {a 1 b 1} 1 0 1}

test mismatch-3 {a netlist without FinFETs is an error} -body {
    spice::mismatch_netlist "C1 a 0 1f\nR1 a b 1" 0.015
} -returnCodes error -match glob -result {*no FinFET line in the netlist}

test mismatch-4 {a pick that takes no line is an error that names it} -body {
    proc takes_none {sub line} { return 0 }
    spice::mismatch_netlist "N1 x g s VSS nmos_rvt l=20n nfin=2" 0.015 takes_none
} -returnCodes error -match glob -result {*no FinFET line in the netlist that takes_none takes}

test seed-1 {the run's seed replaces signoff's: the line alone (drop), as the TDC's benches write it} {
    spice::seeded_header "* ss\n.option seed=1 \n.temp 125" 505
} "* ss\n.option seed=505\n.temp 125"

test seed-2 {keep: only the seed changes, what followed it on the line stays} {
    list [spice::seeded_header "* tt\n.option seed=1 \n.temp 25\n" 505 keep] \
        [spice::seeded_header "* tt\n.option seed=1 reltol=1e-4\n" 202 keep] \
        [spice::seeded_header "* tt\n.option seed=1 reltol=1e-4\n" 202 drop]
} [list "* tt\n.option seed=505 \n.temp 25\n" "* tt\n.option seed=202 reltol=1e-4\n" "* tt\n.option seed=202\n"]

test seed-3 {.options, any case, white space about the = are seed lines too} {
    list [spice::seeded_header "  .OPTIONS Seed = 3 \n" 7] [spice::seeded_header ".options seed= 3 gmin=1e-15" 7 keep]
} [list ".option seed=7\n" ".option seed=7 gmin=1e-15"]

test seed-4 {a header without a seed gets one at its top} {
    list [spice::seeded_header "* ss\n.temp 25\n" 101] [spice::seeded_header "* ss" 7 keep]
} [list ".option seed=101\n* ss\n.temp 25\n" ".option seed=7\n* ss"]

test seed-5 {rest is drop or keep} -body {
    spice::seeded_header ".option seed=1" 7 all
} -returnCodes error -match glob -result {*rest is drop or keep*}

# ---- a deck's cost
test cost-1 {the cost line and its figures: elapsed time first, else analysis time} -setup {file mkdir $tmp} -body {
    set d [spice::write_deck [file join $tmp cost.sp] cost ".tran 1.225p 25.42n 0 1.225p\n.meas tran x find v(a) at=1n"]
    list [spice::cost $d "No. of Data Rows : 86076\nTotal analysis time (seconds) = 308.1\nTotal elapsed time (seconds) = 308.362 \n"] \
        [spice::cost $d "No. of Data Rows : 12\nTotal analysis time (seconds) = 2.5\n"] [spice::cost $d "nothing"]
} -cleanup {file delete [file join $tmp cost.sp]} -result {{308.362 86076} {2.5 12} {{} {}}} -output {# deck cost.sp: 25.42 ns simulated at steps of 1.225p at most, 86076 time points, 308.362 s of ngspice's run time
# deck cost.sp: 25.42 ns simulated at steps of 1.225p at most, 12 time points, 2.5 s of ngspice's run time
# deck cost.sp: 25.42 ns simulated at steps of 1.225p at most, ? time points, ? s of ngspice's run time
}

test seconds-1 {SPICE suffixes} {
    set got [list [spice::seconds 30p] [spice::seconds 1.5n] [spice::seconds 4meg] [spice::seconds 2] [spice::seconds 20fF]]
    set ok 1
    foreach g $got w {3e-11 1.5e-9 4e6 2.0 2e-14} { if {abs($g - $w) > 1e-9 * abs($w)} { set ok 0 } }
    set ok
} 1

test seconds-2 {a word that is no number is an error} -body {
    spice::seconds abc
} -returnCodes error -match glob -result {*not a SPICE number*}

test parallel-1 {two decks run together and return their logs} -body {
    set d [spice::rundir [file join $tmp p1]]
    set a [spice::write_deck [file join $d a.sp] "a" "v1 a 0 pulse(0 1 0 1p 1p 1 2)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 2n\n.meas tran va find v(b) at=2n"]
    set b [spice::write_deck [file join $d b.sp] "b" "v1 a 0 pulse(0 1 0 1p 1p 1 2)\nr1 a b 2k\nc1 b 0 1p\n.tran 1p 2n\n.meas tran vb find v(b) at=2n"]
    set logs [spice::run_parallel [list $a $b] 2]
    list [expr {abs([spice::value [dict get $logs $a] va] - 0.8647) < 1e-3}] [expr {abs([spice::value [dict get $logs $b] vb] - 0.6321) < 1e-3}]
} -result {1 1}

test parallel-2 {a failing deck among several is an error after all have ended} -body {
    set d [spice::rundir [file join $tmp p2]]
    set a [spice::write_deck [file join $d a.sp] "a" "v1 a 0 1\nr1 a 0 1k\n.tran 1p 10p"]
    set b [spice::write_deck [file join $d b.sp] "b" "x1 a b nosuchsubckt\n.tran 1p 10p"]
    spice::run_parallel [list $a $b] 2
} -returnCodes error -match glob -result {spice:*}

test parallel-3 {every deck's shell is reaped before run_parallel returns: their CPU time is among the children's} -setup {
    # an ngspice that spends some CPU and prints its own (the shell's `times`: its own line first)
    set bin [file join $tmp fakebin]
    file mkdir $bin
    set f [open [file join $bin ngspice] w]
    puts $f "#!/bin/sh\ni=0\nwhile \[ \$i -lt 150000 \]; do i=\$((i+1)); done\ntimes"
    close $f
    file attributes [file join $bin ngspice] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    # any child that an earlier test left is reaped now, not inside the run below
    catch {exec true}
} -body {
    set d [spice::rundir [file join $tmp p3]]
    set decks [lmap n {a b} { spice::write_deck [file join $d $n.sp] $n "r1 a 0 1k" }]
    lassign [spice::stat_cpu [spice::slurp /proc/self/stat]] - kids0
    set logs [spice::run_parallel $decks 2]
    lassign [spice::stat_cpu [spice::slurp /proc/self/stat]] - kids1
    set own 0.0
    foreach deck $decks {
        regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s} [dict get $logs $deck] -> um us sm ss
        set own [expr {$own + 60 * $um + $us + 60 * $sm + $ss}]
    }
    list [expr {$own > 0.1}] [expr {$kids1 - $kids0 >= $own - 0.03}]
} -cleanup {
    set ::env(PATH) $path
} -result {1 1}

removeDirectory spice_tmp
test statcpu-1 {CPU seconds from a /proc stat line, a process name with a space and a parenthesis} {
    # fields after the name: state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt
    # utime stime cutime cstime ...
    spice::stat_cpu "1234 (tcl sh (x)) S 1 2 3 4 5 6 7 8 9 10 250 50 12000 300 20 0 1" 100
} {3.0 123.0}

test timescpu-1 {a background deck's CPU from its .times file: the children's line} -setup {file mkdir $tmp} -body {
    set f [file join $tmp deck.log.times]
    set fh [open $f w]; puts $fh "0m0.010000s 0m0.000000s\n2m5.190000s 0m0.190000s"; close $fh
    spice::times_cpu $f
} -cleanup {file delete -force $tmp} -result 125.38

test timescpu-2 {a .times file without the children's line gives -1} -setup {file mkdir $tmp} -body {
    set f [file join $tmp short.log.times]
    set fh [open $f w]; puts $fh "0m0.010000s 0m0.000000s"; close $fh
    spice::times_cpu $f
} -cleanup {file delete -force $tmp} -result -1

test timesfiles-1 {.times files are found in the run folder and below it} -setup {file mkdir $tmp} -body {
    file mkdir [file join $tmp run sub]
    foreach p {run/a.log.times run/sub/b.log.times run/sub/c.log} { close [open [file join $tmp $p] w] }
    lsort [lmap f [spice::times_files [file join $tmp run]] { file tail $f }]
} -cleanup {file delete -force $tmp} -result {a.log.times b.log.times}

test cputotal-1 {background decks already reaped are among the children's time: not counted twice} {
    # the tdc bench of 2026-12-21: own 222.8 s, children 11456.0 s, 18 decks 11326.9 s
    spice::cpu_total 222.8 11456.0 11326.9
} 11678.8

test cputotal-2 {background decks nothing reaped: their .times files count} {
    spice::cpu_total 0.6 0.0 94.0
} 94.6

cleanupTests

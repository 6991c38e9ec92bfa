# Tests of scripts/lib/logic.tcl: the logic's build, instance line, trace and log checks, each on
# hand-made data with a known answer, and each error path. The RTL's own checks are in
# rtl/tb/logic_tb.sv (run by scripts/logic_tb.tcl).
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib spice.tcl]
source [file join $here .. scripts lib logic.tcl]

set tmp [file join $here .. build tests logic]
testConstraint ngspice [expr {![catch {exec which ngspice}]}]
file delete -force $tmp
file mkdir $tmp

test logic-ports-1 {the subcircuit's 69 nodes, in the documented order} -body {
    set p [logic::ports]
    list [llength $p] [lrange $p 0 6] [lindex $p 11] [lindex $p 12] [lindex $p 42] \
        [lrange $p 43 48] [lrange $p 49 50] [lrange $p 54 55] [lrange $p end-6 end]
} -result {69 {VDD VSS CKR REF DIVO RSTN CNT5} CNT0 P30 P0 {CA2 CA1 CA0 CB2 CB1 CB0} {BAND4 BAND3} {FINE8 FINE7} {FINE0 KICK CAL CALW TRST LOCK LOL}}

test logic-ports-2 {the ports match the .subckt line of spice/logic.sp} -body {
    set text [spice::slurp [file join $here .. spice logic.sp]]
    regexp {\n\.subckt logic ([^\n]*(?:\n\+[^\n]*)*)} $text -> head
    set nodes {}
    foreach w [string map {+ { }} $head] { if {[string first = $w] < 0} { lappend nodes $w } }
    expr {$nodes eq [logic::ports]}
} -result 1

test logic-instance-1 {an instance line names the parameters it is given} -body {
    set line [logic::instance Xl {mode 1 band0 17 fine0 300 ktdc 53.19 trace 1}]
    list [string match "Xl VDD VSS CKR REF DIVO RSTN *" $line] \
        [regexp {\n\+ logic mode=1 band0=17 fine0=300 ktdc=53.19 trace=1$} $line]
} -result {1 1}

test logic-instance-2 {an unknown preset is an error} -body {
    logic::instance Xl {band 17}
} -returnCodes error -match glob -result {*unknown preset band*}

test logic-instance-3 {a preset that is not a number is an error} -body {
    logic::instance Xl {fcw sixteen}
} -returnCodes error -match glob -result {*not a number*}

test logic-trace-1 {trace lines parse into one dict a CKR edge} -body {
    set rows [logic::trace "x\nlogic_trace 41.9348 1 6 0 1 0.24805 0.74805 93 300 17 0 0\nlogic_trace 45.9 1 8 1 0 -0.1 0.4 80 301 17 1 0\n"]
    list [llength $rows] [dict get [lindex $rows 0] eps] [dict get [lindex $rows 1] fine] \
        [dict get [lindex $rows 0] load] [dict get [lindex $rows 1] state] [dict get [lindex $rows 1] lock] \
        [dict get [lindex $rows 1] tracking]
} -result {2 0.74805 301 1 8 1 1}

test logic-trace-2 {no trace line is an error} -body {
    logic::trace "nothing here\n"
} -returnCodes error -match glob -result {*no trace lines*}

test logic-trace-3 {a short trace line is an error} -body {
    logic::trace "logic_trace 1.0 1 0 1 0.2 0.7 93 300 17\n"
} -returnCodes error -match glob -result {*does not parse*}

test logic-trace-4 {a trace line with a word that is not a number is an error} -body {
    logic::trace "logic_trace 1.0 1 6 0 1 0.2 0.7 93 x 17 0 0\n"
} -returnCodes error -match glob -result {*does not parse*}

test logic-checklog-1 {a clean log passes} -body {
    logic::check_log "Circuit: x\nNo. of Data Rows : 10\n"
} -result {}

test logic-checklog-2 {mismatched port counts are an error though ngspice only warns} -body {
    logic::check_log "Warning: mismatched XSPICE/co-simulator input counts: 103/104.\n"
} -returnCodes error -match glob -result {*co-simulation failed*mismatched*}

test logic-checklog-3 {a simulation binary that does not load is an error} -body {
    logic::check_log "d_cosim failed to load simulation binary ivlng.\n"
} -returnCodes error -match glob -result {*co-simulation failed*}

test logic-checklog-4 {a register write that the logic refused is an error} -body {
    logic::check_log "logic_error register write refused: address 0x00 data 0x00000014 (t 28.0 ns)\n"
} -returnCodes error -match glob -result {*co-simulation failed*refused*}

test logic-compile-1 {a source with an error raises, and leaves no output file} -body {
    set f [file join $tmp bad.sv]
    set o [open $f w]; puts $o "module bad; wire x = ; endmodule"; close $o
    set out [file join $tmp bad.vvp]
    set rc [catch {logic::compile $out bad [list $f]} msg]
    list $rc [string match "*iverilog failed on bad*" $msg] [file exists $out]
} -result {1 1 0}

test logic-compile-2 {a missing source raises} -body {
    logic::compile [file join $tmp x.vvp] x [list [file join $tmp no_such_file.sv]]
} -returnCodes error -match glob -result {*no source file*}

test logic-compile-3 {a warning (here a module without a timescale) is an error too} -body {
    set f [file join $tmp warn.sv]
    set o [open $f w]
    puts $o "`timescale 1ns/1ps\nmodule a; endmodule\n`resetall\nmodule warn; a u(); endmodule"
    close $o
    logic::compile [file join $tmp warn.vvp] warn [list $f]
} -returnCodes error -match glob -result {*iverilog failed*}

test logic-build-1 {the RTL builds into the run folder under the name logic.sp loads} -body {
    set out [logic::build [file join $tmp run]]
    set text [spice::slurp [file join $here .. spice logic.sp]]
    list [file tail $out] [file exists $out] [string match {*sim_args=\["iwagro_cosim.vvp"\]*} $text]
} -result {iwagro_cosim.vvp 1 1}

test logic-build-2 {an unknown build option is an error, the old -trace too} -body {
    list [catch {logic::build [file join $tmp run] -fast} m1] [string match {*unknown option -fast*} $m1] \
         [catch {logic::build [file join $tmp run] -trace} m2] [string match {*trace=1*} $m2]
} -result {1 1 1 1}

# A short co-simulation through ngspice: clocks, reset and constant TDC inputs, preset mode. It
# shows the port order of spice/logic.sp against the wrapper's vectors: the presets reach the
# outputs only through the parameter vectors, the APB master, the register crossing and lockproc.
# With P at 0 (not a valid ring state) every conversion is a TDC fault, so TRST pulses and the loop
# never closes; KICK is high through reset and four REF cycles after it.
proc smoke_deck {dir params} {
    set f [open [file join $dir smoke.sp] w]
    puts $f "* logic co-simulation smoke run"
    puts $f ".param vdd=0.7"
    puts $f [logic::include]
    puts $f "VDD VDD 0 {vdd}"
    puts $f "VREF REF 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)"
    puts $f "VCKR CKR 0 pulse(0 {vdd} 2.2n 10p 10p 1.99n 4n)"
    puts $f "VDIVO DIVO 0 pulse(0 {vdd} 0.5n 10p 10p 7.99n 16n)"
    puts $f "VRSTN RSTN 0 pwl(0 0 6n 0 6.01n {vdd})"
    set tie {}
    foreach n [logic::ports] {
        if {[regexp {^(CNT|P|CA|CB)\d+$} $n]} { lappend tie $n }
    }
    foreach n $tie { puts $f "V$n $n 0 0" }
    puts $f [logic::instance Xlogic $params]
    puts $f ".tran 20p 160n"
    puts $f ".control"
    puts $f "run"
    puts $f "meas tran kick_early find v(KICK) at=15n"
    puts $f "meas tran kick_late find v(KICK) at=60n"
    foreach n {BAND4 BAND3 BAND2 BAND1 BAND0 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0} {
        puts $f "meas tran [string tolower $n]_end find v($n) at=158n"
    }
    puts $f "meas tran trst_max max v(TRST) from=60n to=158n"
    puts $f "meas tran trst_min min v(TRST) from=60n to=158n"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return [file join $dir smoke.sp]
}

test logic-cosim-1 {preset codes reach BAND and FINE through the register path; KICK and TRST move} -constraints ngspice -body {
    set dir [file join $tmp smoke]
    logic::build $dir
    set deck [smoke_deck $dir {mode 1 fcw 16 band0 21 fine0 300 settle 2 acq 4 trace 1}]
    set log [spice::run $deck]
    logic::check_log $log
    set band 0
    foreach n {BAND4 BAND3 BAND2 BAND1 BAND0} {
        set band [expr {2 * $band + ([spice::value $log [string tolower $n]_end] > 0.35)}]
    }
    set fine 0
    foreach n {FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0} {
        set fine [expr {2 * $fine + ([spice::value $log [string tolower $n]_end] > 0.35)}]
    }
    set rows [logic::trace $log]
    set states [lsort -unique -integer [lmap r $rows {dict get $r state}]]
    list $band $fine [expr {[spice::value $log kick_early] > 0.6}] [expr {[spice::value $log kick_late] < 0.1}] \
        [expr {[spice::value $log trst_max] > 0.6 && [spice::value $log trst_min] < 0.1}] \
        [expr {5 in $states || 6 in $states}]
} -result {21 300 1 1 1 1}

test logic-cosim-2 {an FCW outside 12..18 is refused by the register port and the log says so} -constraints ngspice -body {
    set dir [file join $tmp smoke2]
    logic::build $dir
    set deck [smoke_deck $dir {mode 1 fcw 20 band0 21 fine0 300 settle 2}]
    set log [spice::run $deck]
    list [catch {logic::check_log $log} msg] [string match {*refused*address 0x00*} $msg]
} -result {1 1}

file delete -force $tmp

test trace-glued {a trace line behind ngspice's progress text on the same line is read} {
    set rows [logic::trace " Reference value :  1.68412e-10logic_trace 0.1704 0 0 0 0 -32.00000 -1.00000 46 256 16 0 0\n"]
    list [llength $rows] [dict get [lindex $rows 0] dg]
} {1 46}


# ---- the GRO decode's table (logic::gro_table), which the logic bench holds rtl/gro_decode.sv to
proc table_rows {text} { lmap l [split [string trim $text] \n] { if {[string match "#*" $l]} continue; set l } }
test gro-table-1 {the committed table is the generator's output now (gro.tcl and the table agree)} -body {
    expr {[spice::slurp [file join $here .. rtl tb gro_decode_table.txt]] eq [logic::gro_table 31]}
} -result 1
test gro-table-2 {N = 5: every state with every counter pair, then each bubble pattern round a front once} -body {
    set rows [table_rows [logic::gro_table 5]]
    # 10 states x 64 pairs; the windows of 8 stages cover the whole 5-stage ring, so part 2 holds
    # every pattern of 5 bits once: 32. R0 = P 1 1 0 1 0 (0x0b). Row 640: s 0 with stage 1 flipped
    # (P 1 0 0 1 0, 0x09), D = P xor R0 has one 1 above stage 0: s 1 (near = (M-1)/2 = 0 keeps the
    # stage-0 fold); 1 from 0 and 1 from s_B = 2, so CA is read: U = 1
    list [llength $rows] [lindex $rows 0] [lindex $rows 63] [lindex $rows 640]
} -result {672 {0000000b 0 0 0 0 0} {0000000b 7 7 0 70 0} {00000009 0 0 1 1 1}}
test gro-table-3 {a valid state's row: s is gro::state's, g is U mod 16N through the counter read} -body {
    # N = 5, s 7: stages 0 and 3 toggled once, 1 and 2 twice, 4 once from R0: P 0 1 0 0 1 (0x12);
    # s 7 is 3 from 0 and 5 from s_B = 2, so CB is read: U = 2N CB + ((s - s_B) mod 2N) + s_B - 2N
    # = 30 + 5 + 2 - 10 = 27
    set rows [table_rows [logic::gro_table 5]]
    set r [lindex $rows [expr {7 * 64 + 2 * 8 + 3}]]
    list $r [gro::state [gro::pattern 5 7]]
} -result {{00000012 2 3 7 27 0} 7}
test gro-table-4 {more stages than the hex P holds is an error} -body {
    logic::gro_table 33
} -returnCodes error -match glob -result {*at most 31 stages*}
test gro-table-5 {an even ring is an error} -body {
    logic::gro_table 6
} -returnCodes error -match glob -result {*odd integer*}
test gro-table-6 {the command line without gro-table is refused with a usage line} -body {
    catch {exec tclsh [file join $here .. scripts lib logic.tcl] other} msg
    set msg
} -match glob -result {usage: tclsh scripts/lib/logic.tcl gro-table*}

cleanupTests

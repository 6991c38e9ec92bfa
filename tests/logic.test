# Tests of scripts/lib/logic.tcl: the logic's build, instance line, trace and log checks, each on
# hand-made data with a known answer, and each error path. The RTL's own checks are in
# rtl/tb/logic_tb.sv (run by scripts/logic_tb.tcl).
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib spice.tcl]
source [file join $here .. scripts lib logic.tcl]

set tmp [file join $here .. build tests logic]
file delete -force $tmp
file mkdir $tmp

test logic-ports-1 {the subcircuit's 65 nodes, in the documented order} -body {
    set p [logic::ports]
    list [llength $p] [lrange $p 0 5] [lindex $p 10] [lindex $p 11] [lindex $p 41] \
        [lrange $p 42 47] [lrange $p 48 49] [lrange $p end-4 end]
} -result {65 {VDD VSS CKR REF RSTN CNT5} CNT0 P30 P0 {CA2 CA1 CA0 CB2 CB1 CB0} {BAND4 BAND3} {FINE0 KICK CAL LOCK LOL}}

test logic-ports-2 {the ports match the .subckt line of spice/logic.sp} -body {
    set text [spice::slurp [file join $here .. spice logic.sp]]
    regexp {\n\.subckt logic ([^\n]*(?:\n\+[^\n]*)*)} $text -> head
    set nodes {}
    foreach w [string map {+ { }} $head] { if {[string first = $w] < 0} { lappend nodes $w } }
    expr {$nodes eq [logic::ports]}
} -result 1

test logic-instance-1 {an instance line names the presets it is given} -body {
    set line [logic::instance Xl {band0 17 fine0 172 ktdc 53.19}]
    list [string match "Xl VDD VSS CKR REF RSTN *" $line] \
        [regexp {\n\+ logic band0=17 fine0=172 ktdc=53.19$} $line]
} -result {1 1}

test logic-instance-2 {an unknown preset is an error} -body {
    logic::instance Xl {band 17}
} -returnCodes error -match glob -result {*unknown preset band*}

test logic-instance-3 {a preset that is not a number is an error} -body {
    logic::instance Xl {fcw sixteen}
} -returnCodes error -match glob -result {*not a number*}

test logic-trace-1 {trace lines parse into one dict a CKR edge} -body {
    set rows [logic::trace "x\nlogic_trace 41.9348 1 0 1 0.24805 0.74805 93 171 17\nlogic_trace 45.9 1 1 0 -0.1 0.4 80 179 17\n"]
    list [llength $rows] [dict get [lindex $rows 0] eps] [dict get [lindex $rows 1] fine] [dict get [lindex $rows 0] load]
} -result {2 0.74805 179 1}

test logic-trace-2 {no trace line is an error} -body {
    logic::trace "nothing here\n"
} -returnCodes error -match glob -result {*no trace lines*}

test logic-trace-3 {a short trace line is an error} -body {
    logic::trace "logic_trace 1.0 1 0 1 0.2\n"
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

test logic-build-2 {an unknown build option is an error} -body {
    logic::build [file join $tmp run] -fast
} -returnCodes error -match glob -result {*unknown option -fast*}

file delete -force $tmp

test trace-glued {a trace line behind ngspice's progress text on the same line is read} {
    set rows [logic::trace " Reference value :  1.68412e-10logic_trace 0.1704 0 0 0 -32.00000 -1.00000 46 128 16\n"]
    list [llength $rows] [dict get [lindex $rows 0] dg]
} {1 46}

cleanupTests

# Tests of the arithmetic in scripts/blocks.tcl (design bench of refbuf, cnt6 and reftime), on small
# hand-made data whose answers are known, and of each error path.
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts blocks.tcl]

# ---- crossings ----
test crossings-1 {rising crossing interpolated between samples} -body {
    blk::crossings {0 1 2 3} {0 0 1 1} 0.25
} -result {1.25}

test crossings-2 {falling crossings only with direction -1} -body {
    blk::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 -1
} -result {1.5 3.5}

test crossings-3 {rising crossings of a square wave} -body {
    blk::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5
} -result {0.5 2.5}

test crossings-4 {no crossing gives an empty list} -body {
    blk::crossings {0 1 2} {0.1 0.2 0.3} 0.5
} -result {}

test crossings-5 {lengths must agree} -body {
    blk::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -result {crossings: 3 times but 2 values}

test crossings-6 {two samples at least} -body {
    blk::crossings {0} {0} 0.5
} -returnCodes error -result {crossings: fewer than two samples}

test crossings-7 {direction must be 1 or -1} -body {
    blk::crossings {0 1} {0 1} 0.5 0
} -returnCodes error -result {crossings: direction must be 1 or -1, not 0}

# ---- count_before and edges_between ----
test count_before-1 {edges strictly before a time} -body {
    list [blk::count_before {1 2 3 4} 2.5] [blk::count_before {1 2 3 4} 2] [blk::count_before {1 2 3 4} 0] [blk::count_before {1 2 3 4} 9]
} -result {2 1 0 4}

test count_before-2 {an empty list has no edges} -body {
    blk::count_before {} 1
} -result 0

test edges_between-1 {edges strictly between two times} -body {
    list [blk::edges_between {1 2 3 4 5} 1.5 4.5] [blk::edges_between {1 2 3 4 5} 2 4.5] [blk::edges_between {1 2 3 4 5} 2 4]
} -result {3 2 1}

test edges_between-2 {the end must not precede the start} -body {
    blk::edges_between {1 2 3} 3 2
} -returnCodes error -result {edges_between: end 2 before start 3}

# ---- bits_value ----
test bits_value-1 {LSB first, 1 above half the supply} -body {
    blk::bits_value {0.7 0 0.69 0.01 0 0.7} 0.7
} -result [expr {1 + 4 + 32}]

test bits_value-2 {inverted bits (the counter's Y nodes)} -body {
    blk::bits_value {0.7 0 0.69 0.01 0 0.7} 0.7 1
} -result [expr {2 + 8 + 16}]

test bits_value-3 {a level in the middle of the supply is no logic level} -body {
    blk::bits_value {0.7 0.35 0} 0.7
} -returnCodes error -result {bits_value: bit 1 at 0.350 V is no logic level}

test bits_value-4 {the supply must be positive} -body {
    blk::bits_value {0} 0
} -returnCodes error -result {bits_value: supply 0 is not positive}

# ---- counter_origin ----
# CKV edges at 0, 1, 2, ...; the count is 0 mod 64 after edge 10 (c0 = 53: 53 + 10 + 1 = 64), so Y0
# rises after edge 10 (bit 0 falls), and with it every Y up to Y5 (ripple 0.3 apart).
set ck {}; for {set i 0} {$i < 200} {incr i} { lappend ck $i }
test counter_origin-1 {a top-bit carry traced back to its CKV edge} -body {
    blk::counter_origin $ck [list {8.3 10.3 12.3} {6.6 10.6} {10.9} {10.92} {10.95} {10.98}] 0
} -result 53

test counter_origin-2 {a carry before the start time is not used} -body {
    blk::counter_origin $ck [list {10.3 74.3} {10.6 74.6} {10.9 74.9} {10.92 74.92} {10.95 74.95} {10.98 74.98}] 20
} -result 53

test counter_origin-3 {two carries 64 edges apart agree} -body {
    blk::counter_origin $ck [list {10.3 74.3} {10.6 74.6} {10.9 74.9} {10.92 74.92} {10.95 74.95} {10.98 74.98}] 0
} -result {53 53}

test counter_origin-4 {a missed edge shows as two different origins} -body {
    blk::counter_origin $ck [list {10.3 75.3} {10.6 75.6} {10.9 75.9} {10.92 75.92} {10.95 75.95} {10.98 75.98}] 0
} -result {53 52}

test counter_origin-5 {six bit lists are needed} -body {
    blk::counter_origin $ck {{1} {2}} 0
} -returnCodes error -result {counter_origin: 2 bit lists, not 6}

test counter_origin-6 {a top-bit rise with no lower-bit rise before it is an error} -body {
    blk::counter_origin $ck [list {} {10.6} {10.9} {10.92} {10.95} {10.98}] 0
} -returnCodes error -result {counter_origin: no rise of Y0 before 10.6 s}

test counter_origin-7 {no top-bit rise after the start is an error} -body {
    blk::counter_origin $ck [list {10.3} {10.6} {10.9} {10.92} {10.95} {10.98}] 50
} -returnCodes error -result {counter_origin: no rise of Y5 after 50 s}

# ---- judge_offsets ----
test judge-1 {a single offset over the whole period passes, with no decision point seen} -body {
    set r [blk::judge_offsets {{0.1 1} {0.5 1} {0.9 1}} 1]
    list [dict get $r ok] [dict get $r step]
} -result {1 none}

test judge-2 {one step up just before the edge: the decision point between the samples} -body {
    set r [blk::judge_offsets {{0.05 1} {0.5 1} {0.85 1} {0.90 2} {0.95 2}} 1]
    list [dict get $r ok] [format %.3f [dict get $r step]]
} -result {1 0.875}

test judge-3 {a decision point just after the edge (offset 0 below it) also passes} -body {
    set r [blk::judge_offsets {{0.01 0} {0.03 1} {0.5 1} {0.97 1}} 1]
    list [dict get $r ok] [format %.2f [dict get $r step]]
} -result {1 0.02}

test judge-4 {a wrong offset in mid-period fails (it interleaves)} -body {
    dict get [blk::judge_offsets {{0.1 1} {0.5 2} {0.9 1}} 1] ok
} -result 0

test judge-5 {offsets that interleave over the phase fail (no single decision point)} -body {
    set r [blk::judge_offsets {{0.85 2} {0.88 1} {0.9 2} {0.5 1}} 1]
    list [dict get $r ok] [dict get $r why]
} -result {0 {offsets 1 and 2 interleave over the phase}}

test judge-6 {three offsets are a mixture or a miscount} -body {
    dict get [blk::judge_offsets {{0.1 0} {0.5 1} {0.9 2}} 1] ok
} -result 0

test judge-7 {two offsets two apart fail (a mixed bit)} -body {
    dict get [blk::judge_offsets {{0.5 1} {0.95 3}} 1] ok
} -result 0

test judge-7b {a single offset that is not the nominal one fails} -body {
    set r [blk::judge_offsets {{0.1 2} {0.5 2}} 1]
    list [dict get $r ok] [dict get $r why]
} -result {0 {offsets 2, never 1}}

test judge-7c {at a high frequency the decision point may lie well inside the period} -body {
    set r [blk::judge_offsets {{0.1 1} {0.5 1} {0.7 1} {0.77 2} {0.9 2}} 1]
    list [dict get $r ok] [format %.3f [dict get $r step]]
} -result {1 0.735}

test judge-8 {no samples is an error} -body {
    blk::judge_offsets {} 1
} -returnCodes error -result {judge_offsets: no samples}

test judge-9 {a phase outside 0..1 is an error} -body {
    blk::judge_offsets {{1.2 1}} 1
} -returnCodes error -result {judge_offsets: phase 1.2 outside 0..1}

test judge-10 {a malformed sample is an error} -body {
    blk::judge_offsets {{0.5}} 1
} -returnCodes error -result {judge_offsets: sample '0.5' is not {phase offset}}

# ---- files and arguments ----
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] blocks_test_[pid]]
file mkdir $tmp

test columns-1 {columns of a single-scale wrdata file} -body {
    set f [open $tmp/a.txt w]; puts $f " 0 1 2\n 1 3 4"; close $f
    blk::columns $tmp/a.txt 2
} -result {{0.0 1.0} {1.0 3.0} {2.0 4.0}}

test columns-2 {a row with the wrong number of columns is an error} -body {
    set f [open $tmp/b.txt w]; puts $f " 0 1 2\n 1 3"; close $f
    blk::columns $tmp/b.txt 2
} -returnCodes error -match glob -result {*b.txt row 2 has 2 columns, not 3}

test columns-3 {a missing data file is an error} -body {
    blk::columns $tmp/none.txt 2
} -returnCodes error -match glob -result {spice: no data file *none.txt}

test check_final-1 {a run that stops before its final time fails} -body {
    set f [open $tmp/d.sp w]; puts $f "* d\n.tran 1e-12 1e-8\n.end"; close $f
    blk::check_final $tmp/d.sp {0 1e-9 5e-9}
} -returnCodes error -result {d.sp: the run stopped at 5e-9 s, before its final time 1e-8 s}

test check_final-2 {a deck whose final time is not in seconds is refused} -body {
    set f [open $tmp/h.sp w]; puts $f "* h\n.tran 1p 10n\n.end"; close $f
    blk::check_final $tmp/h.sp {0 1e-8}
} -returnCodes error -match glob -result {*final time '10n' is not a number in seconds}

test check_final-3 {a run that reaches its final time passes} -body {
    set f [open $tmp/e.sp w]; puts $f "* e\n.tran 1e-12 1e-8\n.end"; close $f
    blk::check_final $tmp/e.sp {0 5e-9 1e-8}
} -result {}

test check_final-4 {a deck without .tran is an error} -body {
    set f [open $tmp/g.sp w]; puts $f "* g\n.end"; close $f
    blk::check_final $tmp/g.sp {0}
} -returnCodes error -match glob -result {no .tran line in *g.sp}

test context-1 {the corners of the specification} -setup {
    set saved [array get ::env SIGNOFF_*]; foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
} -body {
    set c [blk::context ss]
    list [dict get $c vdd] [dict get $c temp] [dict get $c scale] [dict get $c card]
} -cleanup { array set ::env $saved } -result {0.665 125 1.15 SS}

test context-2 {an unknown corner is refused} -setup {
    set saved [array get ::env SIGNOFF_*]; foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
} -body {
    blk::context nokit
} -cleanup { array set ::env $saved } -returnCodes error -result {unknown corner 'nokit' (tt, ss or ff)}

test deck-1 {a placeholder left unfilled is an error} -body {
    blk::deck $tmp x blk_refbuf.sp {}
} -returnCodes error -result {bench blk_refbuf.sp: placeholder @PREAMBLE@ left unfilled}

test deck-2 {a missing bench template is an error} -body {
    blk::deck $tmp x blk_none.sp {}
} -returnCodes error -match glob -result {no bench template *blk_none.sp}

test main-1 {an unknown option is refused with the usage} -body {
    blk::main {--colour red}
} -returnCodes error -match glob -result {usage: blocks.tcl *}

test main-2 {an odd argument list is refused} -body {
    blk::main {--corner}
} -returnCodes error -match glob -result {usage: blocks.tcl *}

test main-3 {a frequency that is not a number is refused before any run} -setup {
    set saved [array get ::env SIGNOFF_*]; foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    set ::env(SIGNOFF_DIR) $tmp/run
} -body {
    blk::main {--fmax fast}
} -cleanup { unset ::env(SIGNOFF_DIR); array set ::env $saved } -returnCodes error -result {--fmax: 'fast' is not a frequency in Hz}

file delete -force $tmp
cleanupTests

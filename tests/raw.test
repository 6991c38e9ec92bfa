# Tests of the binary rawfile reader (scripts/lib/raw.tcl) on small hand-made files whose values
# are known: the header, a value, the row of a time, interpolation, crossings, and each error path.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib raw.tcl]

set tmp [file join [temporaryDirectory] rawtest]
file mkdir $tmp

# A rawfile of vectors (names after time) and rows {t v1 v2 ...}; flags and the announced point
# count may be changed to make broken files.
proc mkraw {name vectors rows {flags real} {npts ""}} {
    global tmp
    if {$npts eq ""} { set npts [llength $rows] }
    set h "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: $flags\nNo. Variables: [expr {[llength $vectors] + 1}]\nNo. Points: $npts\nVariables:\n\t0\ttime\ttime\n"
    set i 1
    foreach v $vectors { append h "\t$i\t$v\tvoltage\n"; incr i }
    append h "Binary:\n"
    set f [open [file join $tmp $name] wb]
    puts -nonewline $f $h
    foreach r $rows { puts -nonewline $f [binary format q* $r] }
    close $f
    return [file join $tmp $name]
}

# v(a) a triangle 0 -> 1 -> 0 over 0..4 ns, v(b) constant 0.5
set tri [mkraw tri.raw {v(a) v(b)} {{0 0 0.5} {1e-9 0.5 0.5} {2e-9 1.0 0.5} {3e-9 0.5 0.5} {4e-9 0.0 0.5}}]

test raw-header {names, vector count and points} -body {
    set r [raw::open_file $tri]
    list [dict get $r names] [dict get $r n] [dict get $r npts]
} -result {{time v(a) v(b)} 3 5}

test raw-at {a stored value} -body {
    set r [raw::open_file $tri]
    list [raw::at $r 1 2] [raw::at $r 0 3] [raw::tend $r]
} -result {1.0 3e-9 4e-9}

test raw-row {the last row at or before a time} -body {
    set r [raw::open_file $tri]
    list [raw::row $r -1e-9] [raw::row $r 0] [raw::row $r 1.5e-9] [raw::row $r 2e-9] [raw::row $r 9e-9]
} -result {-1 0 1 2 4}

test raw-sample {linear interpolation, case of the name ignored} -body {
    set r [raw::open_file $tri]
    raw::sample $r {V(A) v(b)} 2.5e-9
} -result {0.75 0.5}

test raw-crossings {rising, falling and both, interpolated} -body {
    set r [raw::open_file $tri]
    list [raw::crossings $r v(a) 0.25 rise 0 4e-9] [raw::crossings $r v(a) 0.25 fall 0 4e-9] [llength [raw::crossings $r v(a) 0.75 both 0 4e-9]]
} -result {5e-10 3.5e-9 2}

test raw-crossings-window {only crossings inside the window} -body {
    set r [raw::open_file $tri]
    raw::crossings $r v(a) 0.25 both 1e-9 4e-9
} -result 3.5e-9

test raw-truncated {a run cut short: only the complete rows are read} -body {
    set p [mkraw short.raw {v(a)} {{0 0} {1e-9 1} {2e-9 0}} real 10]
    dict get [raw::open_file $p] npts
} -result 3

test raw-missing {no such file} -body {
    raw::open_file [file join $tmp nothing.raw]
} -returnCodes error -match glob -result {*no rawfile*}

test raw-ascii {a file without a binary section} -body {
    set p [file join $tmp ascii.raw]
    set f [open $p w]; puts $f "Title: x\nValues:\n0 0"; close $f
    raw::open_file $p
} -returnCodes error -match glob -result {*no binary section*}

test raw-complex {complex data is refused} -body {
    raw::open_file [mkraw cx.raw {v(a)} {{0 0} {1 1}} complex]
} -returnCodes error -match glob -result {*only real*}

test raw-one-point {a file of one point is refused} -body {
    raw::open_file [mkraw one.raw {v(a)} {{0 0}}]
} -returnCodes error -match glob -result {*fewer than two points*}

test raw-no-vector {a vector that was not saved} -body {
    raw::sample [raw::open_file $tri] {v(c)} 1e-9
} -returnCodes error -match glob -result {*no vector v(c)*}

test raw-outside {a time after the run} -body {
    raw::sample [raw::open_file $tri] {v(a)} 5e-9
} -returnCodes error -match glob -result {*outside the run*}

test raw-direction {a crossing direction that is not rise, fall or both} -body {
    raw::crossings [raw::open_file $tri] v(a) 0.5 up 0 1e-9
} -returnCodes error -match glob -result {*not rise, fall or both*}

file delete -force $tmp
cleanupTests

# Tests of the bench's GRO decoder (scripts/lib/gro.tcl) on hand-made states whose answer is known,
# in the canonical encoding: N = 31, M = 15, s_B = 46, s_r = 23.
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib gro.tcl]

# P[0..30] written as a string, P0 first
proc bits {s} { split $s "" }

test gro-params-31 {constants for N = 31} -body {
    gro::params 31
} -result {N 31 M 15 sB 46 sr 23}

test gro-params-29 {M even: s_B = M, s_r on the longer arc} -body {
    gro::params 29
} -result {N 29 M 14 sB 14 sr 36}

test gro-params-even {an even N is refused} -body {
    gro::params 30
} -returnCodes error -match glob -result {*odd integer*}

test gro-pattern-R0 {R0: P0 = 1, odd stages 1, even stages 0} -body {
    join [gro::pattern 31 0] ""
} -result 1101010101010101010101010101010

test gro-pattern-sr {reset state 23: stages 1..23 toggled once} -body {
    join [gro::pattern 31 23] ""
} -result 1010101010101010101010100101010

test gro-pattern-N {s = N: P0 has fallen, all others toggled once} -body {
    join [gro::pattern 31 31] ""
} -result 0010101010101010101010101010101

test gro-state-roundtrip {every state decodes to itself} -body {
    set bad {}
    for {set s 0} {$s < 62} {incr s} {
        if {[gro::state [gro::pattern 31 $s]] != $s} { lappend bad $s }
    }
    set bad
} -result {}

test gro-state-bubble {a bubble (one stage flipped far from the front) is no ring state} -body {
    set b [gro::pattern 31 23]
    lset b 10 [expr {1 - [lindex $b 10]}]
    gro::state $b
} -returnCodes error -match glob -result {*no valid ring state*}

test gro-state-twofronts {two fronts are no ring state} -body {
    gro::state [bits 1001010101010101010101011010101]
} -returnCodes error -match glob -result {*no valid ring state*}

test gro-state-length {a wrong number of stages is refused} -body {
    gro::state [bits 10101010]
} -returnCodes error -match glob -result {*odd integer*}

test gro-state-notbit {a bit must be 0 or 1} -body {
    gro::state [bits 101010101010101010101010010101x]
} -returnCodes error -match glob -result {*not 0 or 1*}

test gro-popstate {the population count equals the table on every ring state} -body {
    set bad {}
    for {set s 0} {$s < 62} {incr s} {
        if {[gro::popstate [gro::pattern 31 $s]] != $s} { lappend bad $s }
    }
    set bad
} -result {}

test gro-popstate-fold {the count folded at stage 0 and at stage 15 gives every ring state} -body {
    set bad {}
    foreach f {0 15} {
        for {set s 0} {$s < 62} {incr s} {
            if {[gro::popstate_f [gro::pattern 31 $s] $f] != $s} { lappend bad "$f:$s" }
        }
    }
    set bad
} -result {}

test gro-popstate-p0-early {P0 across VDD/2 before its neighbour near s = 61: folded at stage 15, one step off, not three} -body {
    # s = 60: P30 about to fall, then P0 to rise; frozen with P0 already read high, P30 still high
    set b [gro::pattern 31 60]
    lset b 0 1
    list [gro::popstate_f $b 0] [gro::popstate $b]
} -result {1 61}

test gro-popstate-far {away from P0's edges the count is folded at stage 0} -body {
    set b [gro::pattern 31 20]
    lset b 25 [expr {1 - [lindex $b 25]}]
    list [gro::popstate $b] [gro::popstate_f $b 0]
} -result {21 21}

test gro-decode-bubble {a bubble decodes as the logic decodes it (one step off), flagged not valid} -body {
    set b [gro::pattern 31 23]
    lset b 10 [expr {1 - [lindex $b 10]}]
    set d [gro::decode $b 0 0]
    list [dict get $d s] [dict get $d valid] [dict get [gro::decode [gro::pattern 31 23] 0 0] valid]
} -result {22 0 1}

test gro-decode-reset {after reset both counters agree: g = s_r} -body {
    dict get [gro::decode [gro::pattern 31 23] 0 0] g
} -result 23

test gro-decode-reset-both {at s_r the two readings agree (CA chosen on the tie)} -body {
    set d [gro::decode [gro::pattern 31 23] 0 0]
    list [dict get $d which] [dict get $d U]
} -result {A 23}

# Freeze next to P0's rising edge (s = 0): CA may or may not have counted it; CB decides.
test gro-decode-p0-before {s = 61, P0 about to rise, CA not yet counted: read through CB} -body {
    # U = 123 transitions since R0: 2N*1 + 61; P[M] rose at 46 and 108: CB = 2 (from reset at 23)
    set d [gro::decode [gro::pattern 31 61] 0 2]
    list [dict get $d which] [dict get $d g]
} -result {B 123}

test gro-decode-p0-before-ca-counted {s = 61 with CA already counted (mid-transition): CB still gives 123} -body {
    dict get [gro::decode [gro::pattern 31 61] 1 2] g
} -result 123

test gro-decode-p0-after {s = 1 just after P0 rose: CA counted (2) or not (1), CB = 2 decides} -body {
    list [dict get [gro::decode [gro::pattern 31 1] 2 2] g] [dict get [gro::decode [gro::pattern 31 1] 1 2] g]
} -result {125 125}

# Freeze next to P[M]'s rising edge (s_B = 46): CA decides.
test gro-decode-pm {s = 46 and 45: CB counted or not, CA = 1 gives the same U} -body {
    list [dict get [gro::decode [gro::pattern 31 46] 1 1] g] [dict get [gro::decode [gro::pattern 31 46] 1 2] g] \
         [dict get [gro::decode [gro::pattern 31 45] 1 1] g] [dict get [gro::decode [gro::pattern 31 45] 1 0] g]
} -result {108 108 107 107}

test gro-decode-which {far from s = 0 CA is read, far from s_B CB} -body {
    list [dict get [gro::decode [gro::pattern 31 30] 0 0] which] [dict get [gro::decode [gro::pattern 31 5] 1 1] which]
} -result {A B}

test gro-decode-wrap {3-bit counts wrap: CA = 7 then 0 give codes 16N apart, mod 16N} -body {
    # U = 2N*7 + 10 = 444 (CB = 7 too: P[M] rose at 46 + 62j for j = 0..6); next ring cycle wraps to 0
    list [dict get [gro::decode [gro::pattern 31 10] 7 7] g] [dict get [gro::decode [gro::pattern 31 10] 0 0] g] \
         [dict get [gro::decode [gro::pattern 31 30] 0 7] g]
} -result {444 10 30}

test gro-decode-count-range {a count outside 0..7 is refused} -body {
    gro::decode [gro::pattern 31 30] 8 0
} -returnCodes error -match glob -result {*3-bit count*}

test gro-dg-wrap {dG across the wrap of g} -body {
    list [gro::dg 5 490 31] [gro::dg 130 23 31] [gro::dg 23 23 31]
} -result {11 107 0}

test gro-dg-range {a code outside 0..16N-1 is refused} -body {
    gro::dg 496 0 31
} -returnCodes error -match glob -result {*outside*}

test gro-bits {threshold reading of node voltages} -body {
    gro::bits {0.66 0.40 0.30 0.01} 0.3325
} -result {1 1 0 0}

test gro-bits-nan {a voltage that is no number is refused} -body {
    gro::bits {0.66 nan} 0.3325
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

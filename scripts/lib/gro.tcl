# gro.tcl: the TDC bench's decoder of a frozen GRO state, in the canonical encoding of the project
# (common brief, section "The GRO code"), parameterised by the number of stages N (odd).
#
#   ring state s in 0..2N-1: transitions since R0 (P0 = 1; P[i] = 1 for odd i, 0 for even i >= 1);
#     transition k toggles stage k mod N
#   M = (N-1)/2; CA counts rising edges of P0 (at s = 0), CB those of P[M] (at s_B)
#   s_B = M + N if M is odd, else M;  reset state s_r = s_B/2 if s_B > N, else (s_B + 2N)/2
#   U from CA: 2N*CA + s;  U from CB: 2N*CB + ((s - s_B) mod 2N) + s_B - 2N
#   CA is used when s is at least as far (circularly) from 0 as from s_B, else CB
#   g = U mod 16N;  dG = (g[k] - g[k-1]) mod 16N
#
# The state of frozen bits is read by a population count, as rtl/gro_decode.sv reads it: with
# D = P xor R0, s = ones(D[N-1:1]) when D[0] = 0, else 2N - 1 - ones(D[N-1:1]). A bubble (a
# pattern that is no ring state) therefore costs steps, not a ring cycle. Near P0's own edges
# (s within (M-1)/2 of 0 or N) the count is folded at stage M instead of stage 0
# (gro::popstate; docs/notes/tdc-decode-fold.md): the RTL must make the same change.
# gro::decode also says whether the bits are a ring state (valid); gro::state accepts ring
# states only.
#
# Every error raises a Tcl error with a message that names the cause; nothing is guessed.

namespace eval gro {}

# The encoding's constants for N stages: a dict with N M sB sr, and the pattern table.
proc gro::params {N} {
    if {![string is integer -strict $N] || $N < 3 || $N % 2 == 0} {
        error "gro: N must be an odd integer of at least 3, not $N"
    }
    set M [expr {($N - 1) / 2}]
    set sB [expr {$M % 2 ? $M + $N : $M}]
    set sr [expr {$sB > $N ? $sB / 2 : ($sB + 2 * $N) / 2}]
    return [dict create N $N M $M sB $sB sr $sr]
}

# The bits P[0..N-1] of ring state s (a list, P[0] first).
proc gro::pattern {N s} {
    gro::params $N
    if {![string is integer -strict $s] || $s < 0 || $s >= 2 * $N} {
        error "gro: ring state $s is outside 0..[expr {2 * $N - 1}]"
    }
    set bits {}
    for {set i 0} {$i < $N} {incr i} {
        # R0 value, then the number of times stage i has toggled after s transitions
        set v [expr {$i == 0 ? 1 : $i % 2}]
        set first [expr {$i == 0 ? $N : $i}]
        set n [expr {($s >= $first) + ($s >= $first + $N && $i != 0)}]
        lappend bits [expr {($v + $n) % 2}]
    }
    return $bits
}

# The ring state s of frozen bits P[0..N-1] (a list of 0/1, P[0] first). A pattern that is no ring
# state (a bubble, a second front, a wrong length) is an error.
proc gro::state {bits} {
    set N [llength $bits]
    gro::params $N
    foreach b $bits {
        if {$b ne "0" && $b ne "1"} { error "gro: bit '$b' is not 0 or 1" }
    }
    variable table
    if {![info exists table($N)]} {
        for {set s 0} {$s < 2 * $N} {incr s} { dict set table($N) [join [gro::pattern $N $s] ""] $s }
    }
    set key [join $bits ""]
    if {![dict exists $table($N) $key]} { error "gro: P = $key (P0 first) is no valid ring state of $N stages" }
    return [dict get $table($N) $key]
}

# The ring state of frozen bits P[0..N-1] by a population count folded at stage f: with the
# reference R_f = pattern(f) (the state just after transition f toggled stage f) and D = P xor
# R_f, s - f = ones(D without stage f) when D[f] = 0, else 2N - 1 - ones, mod 2N. For f = 0 this is
# the count of rtl/gro_decode.sv. Defined for any pattern; equal to gro::state for a ring state.
proc gro::popstate_f {bits f} {
    set N [llength $bits]
    gro::params $N
    set ref [gro::pattern $N $f]
    set ones 0
    set i 0
    foreach b $bits r $ref {
        if {$b ne "0" && $b ne "1"} { error "gro: bit '$b' is not 0 or 1" }
        if {$i == $f} { set df [expr {$b != $r}] } elseif {$b != $r} { incr ones }
        incr i
    }
    return [expr {(($df ? 2 * $N - 1 - $ones : $ones) + $f) % (2 * $N)}]
}

# The ring state as the decode reads it: folded at stage 0, unless that puts the state within
# (M-1)/2 steps of one of P0's own transitions (s = 0 or N), where P0 may cross VDD/2 out of
# order with its neighbours in a frozen multi-path front and the fold misreads by several steps:
# then folded at stage M, whose transitions (s_B and s_B - N, M or more steps away) are far.
proc gro::popstate {bits} {
    set N [llength $bits]
    set p [gro::params $N]
    set M [dict get $p M]
    set s0 [gro::popstate_f $bits 0]
    set near [expr {($M - 1) / 2}]
    if {[gro::cdist $s0 0 $N] <= $near || [gro::cdist $s0 $N $N] <= $near} {
        return [gro::popstate_f $bits $M]
    }
    return $s0
}

# Circular distance between two ring states.
proc gro::cdist {a b N} {
    set d [expr {abs($a - $b) % (2 * $N)}]
    return [expr {min($d, 2 * $N - $d)}]
}

# The code g (0..16N-1) of a frozen state: bits P[0..N-1], counts CA and CB (0..7).
# Returns a dict: g, s, U, which (A or B), valid (1 when the bits are a ring state).
proc gro::decode {bits CA CB} {
    set s [gro::popstate $bits]
    set valid [expr {![catch {gro::state $bits}]}]
    set N [llength $bits]
    set p [gro::params $N]
    set sB [dict get $p sB]
    foreach {name c} [list CA $CA CB $CB] {
        if {![string is integer -strict $c] || $c < 0 || $c > 7} { error "gro: $name = $c is not a 3-bit count" }
    }
    if {[gro::cdist $s 0 $N] >= [gro::cdist $s $sB $N]} {
        set U [expr {2 * $N * $CA + $s}]
        set which A
    } else {
        set U [expr {2 * $N * $CB + (($s - $sB) % (2 * $N) + 2 * $N) % (2 * $N) + $sB - 2 * $N}]
        set which B
    }
    set g [expr {($U % (16 * $N) + 16 * $N) % (16 * $N)}]
    return [dict create g $g s $s U $U which $which valid $valid]
}

# A conversion's result: dG = (g1 - g0) mod 16N.
proc gro::dg {g1 g0 N} {
    gro::params $N
    foreach g [list $g1 $g0] {
        if {![string is integer -strict $g] || $g < 0 || $g >= 16 * $N} { error "gro: code $g is outside 0..[expr {16 * $N - 1}]" }
    }
    return [expr {(($g1 - $g0) % (16 * $N) + 16 * $N) % (16 * $N)}]
}

# Bits from node voltages: 1 above the threshold, 0 below.
proc gro::bits {volts threshold} {
    set bits {}
    foreach v $volts {
        if {![string is double -strict $v] || [string match -nocase *nan* $v]} { error "gro: voltage '$v' is not a number" }
        lappend bits [expr {$v > $threshold ? 1 : 0}]
    }
    return $bits
}

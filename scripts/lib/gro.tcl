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

# Circular distance between two ring states.
proc gro::cdist {a b N} {
    set d [expr {abs($a - $b) % (2 * $N)}]
    return [expr {min($d, 2 * $N - $d)}]
}

# The code g (0..16N-1) of a frozen state: bits P[0..N-1], counts CA and CB (0..7).
# Returns a dict: g, s, U, which (A or B).
proc gro::decode {bits CA CB} {
    set s [gro::state $bits]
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
    return [dict create g $g s $s U $U which $which]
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

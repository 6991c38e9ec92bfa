# Tests of the arithmetic in scripts/cnt.tcl (bench `cnt`: counter, sampling and retiming over RT's
# phase), on small hand-made data whose answers are known, and of each error path.
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts cnt.tcl]

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }

# ---- subckt_ports and instance ----
test subckt_ports-1 {ports across continuation lines, parameters left out} -body {
    cnt::subckt_ports ".subckt other A B\n.ends\n.subckt dco VDD VSS VBP\n+ FINE1 FINE0 OUTP OUTN w=2\nX1 a b c\n.ends" dco
} -result {VDD VSS VBP FINE1 FINE0 OUTP OUTN}

test subckt_ports-2 {a name is matched whole, not as a prefix} -body {
    cnt::subckt_ports ".subckt dco_bias VBP VDD VSS\n.ends\n.subckt dco VDD VSS\n.ends" dco
} -result {VDD VSS}

test subckt_ports-3 {a missing subcircuit is an error} -body {
    cnt::subckt_ports ".subckt dco_bias VBP VDD VSS\n.ends" dco
} -returnCodes error -result {cnt: no subcircuit dco}

test subckt_ports-4 {a subcircuit with no ports is an error} -body {
    cnt::subckt_ports ".subckt dco\n.ends" dco
} -returnCodes error -result {cnt: subcircuit dco has no ports}

test instance-1 {fastest code: bands low, fine bits high, VSS to ground} -body {
    cnt::instance dco {VDD VSS VBP KICK BAND1 BAND0 FINE2 FINE1 FINE0 OUTP OUTN}
} -result {xdco VDD 0 VBP KICK 0 0 VDD VDD VDD OUTP OUTN dco}

test instance-2 {buffers keep their nets by name} -body {
    cnt::instance ckvbuf {OUTP OUTN CKVT CKVC VDD VSS}
} -result {xckvbuf OUTP OUTN CKVT CKVC VDD 0 ckvbuf}

test instance-3 {an unknown port is an error, never a floating net} -body {
    cnt::instance dco_bias {VBP VDD VSS EN}
} -returnCodes error -result {cnt: port EN of dco_bias is unknown to the cnt bench}

# ---- test_freqs ----
test test_freqs-1 {1.2 times the highest DCO frequency, with the fixed ones, rising} -body {
    cnt::test_freqs {5.25e9 5.83e9 6.36e9} {3.0e9 4.5e9} 1.2
} -result [list 3.0e9 4.5e9 [expr {1.2 * 6.36e9}]]

test test_freqs-2 {no DCO frequency is an error} -body {
    cnt::test_freqs {} {3.0e9} 1.2
} -returnCodes error -result {cnt: no DCO frequency measured}

test test_freqs-3 {a DCO frequency that is not positive is an error} -body {
    cnt::test_freqs {5e9 0} {3.0e9} 1.2
} -returnCodes error -result {cnt: DCO frequency 0 is not positive}

# ---- phases ----
test coarse_phases-1 {evenly spaced, off the edge, not symmetric about it} -body {
    cnt::coarse_phases 4
} -result {0.1 0.35 0.6 0.85}

test coarse_phases-3 {a zoom across the edge from the coarse phases does not land on it} -body {
    set p [cnt::coarse_phases 8]
    set z [cnt::zoom_phases [lindex $p end] [expr {[lindex $p 0] + 1.0}] 3]
    lmap x $z {expr {abs($x - 1.0) > 1e-3}}
} -result {1 1 1}

test coarse_phases-2 {too few} -body {
    cnt::coarse_phases 3
} -returnCodes error -result {cnt: 3 coarse phases are too few}

test zoom_phases-1 {evenly spaced strictly inside the window} -body {
    set p [cnt::zoom_phases 0.5 0.6 4]
    list [llength $p] {*}[lmap x $p y {0.52 0.54 0.56 0.58} {near $x $y}]
} -result {4 1 1 1 1}

test zoom_phases-2 {a window across the CKVC edge keeps its phases above 1, rising} -body {
    set p [cnt::zoom_phases 0.9 1.2 2]
    list [near [lindex $p 0] 1.0] [near [lindex $p 1] 1.1]
} -result {1 1}

test zoom_phases-3 {an empty window is an error} -body {
    cnt::zoom_phases 0.5 0.5 4
} -returnCodes error -result {cnt: zoom window 0.5 to 0.5 is not inside one period}

test zoom_phases-5 {a window longer than a period is an error} -body {
    cnt::zoom_phases 0.2 1.5 4
} -returnCodes error -result {cnt: zoom window 0.2 to 1.5 is not inside one period}

test zoom_phases-4 {no phase is an error} -body {
    cnt::zoom_phases 0.5 0.6 0
} -returnCodes error -result {cnt: 0 zoom phases are too few}

test window-1 {the bracket where both decisions change} -body {
    cnt::window {{0.875 2 2} {0.125 1 1} {0.625 1 1} {0.375 1 1} {0.8 1 1}}
} -result {0.8 0.875}

test window-2 {the union when the two decisions change in different brackets} -body {
    cnt::window {{0.1 1 1} {0.5 1 1} {0.6 2 1} {0.7 2 2} {0.9 2 2}}
} -result {0.5 0.7}

test window-5 {an offset that moves alone counts as a change} -body {
    cnt::window {{0.1 1 1 1} {0.5 1 1 1} {0.55 1 1 -14} {0.6 1 1 1} {0.9 2 2 1}}
} -result {0.5 0.9}

test window-3 {no change: the decision lies in the gap across the CKVC edge} -body {
    cnt::window {{0.1 1 1} {0.5 1 1} {0.9 1 1}}
} -result {0.9 1.1}

test window-4 {too few samples} -body {
    cnt::window {{0.1 1 1}}
} -returnCodes error -result {cnt: fewer than two samples to bracket}

test changes-1 {a change between phase-adjacent samples} -body {
    list [cnt::changes {{0.9 1 1} {0.1 0 1} {0.5 1 1}}] [cnt::changes {{0.9 1 1} {0.1 1 1}}]
} -result {1 0}

# ---- the decision found at one frequency, as a zoom window at another ----
test decision_time-1 {a decision just after the edge, in seconds after it} -body {
    near [cnt::decision_time {0.04 0.05} 100e-12] 4.5e-12
} -result 1

test decision_time-2 {a decision just before the edge is negative} -body {
    near [cnt::decision_time {0.95 0.97} 100e-12] -4e-12
} -result 1

test prior_window-1 {5 ps after the edge at 3 GHz, inside the gap across the edge (0.9, 1.0667)} -body {
    lassign [cnt::prior_window 5e-12 1.5e-12 [expr {1 / 3e9}] 0.9 1.0666667] a b
    list [near $a [expr {1.0 + 3.5e-12 * 3e9}]] [near $b [expr {1.0 + 6.5e-12 * 3e9}]]
} -result {1 1}

test prior_window-2 {a window the coarse bracket does not hold gives nothing} -body {
    cnt::prior_window 5e-12 1.5e-12 [expr {1 / 3e9}] 0.2 0.4
} -result {}

test prior_window-3 {a decision before the edge maps into a bracket below 1} -body {
    lassign [cnt::prior_window -4e-12 1e-12 100e-12 0.9 1.0] a b
    list [near $a 0.95] [near $b 0.97]
} -result {1 1}

# ---- RT wave ----
test rt_wave-1 {RT rises at the slot's edge plus its phase, falls at a fixed point of the slot; linear edges about the 50 % point} -body {
    lassign [cnt::rt_wave 1.0 10.0 {0.5 0.25} 2 5 2.5 1.0 0.7] rises pwl
    list $rises [regsub -all {\s+} $pwl " "]
} -result [list {26.0 73.5} [regsub -all {\s+} "0.000000e+00 0 2.550000e+01 0 2.650000e+01 0.7 4.550000e+01 0.7\n+ 4.650000e+01 0 7.300000e+01 0 7.400000e+01 0.7 9.550000e+01 0.7\n+ 9.650000e+01 0" " "]]

test rt_wave-2 {a phase outside 0..2 is an error} -body {
    cnt::rt_wave 0 10.0 {2.0} 2 5 2.5 1.0 0.7
} -returnCodes error -result {cnt: phase 2.0 outside 0..2}

test rt_wave-3 {a phase above 1 places RT that much later in its slot} -body {
    lindex [cnt::rt_wave 1.0 10.0 {1.25} 2 4 2.6 1.0 0.7] 0
} -result {33.5}

test rt_wave-4 {RT that would fall before the edge that takes it is an error} -body {
    cnt::rt_wave 1.0 10.0 {1.25} 2 4 2.5 1.0 0.7
} -returnCodes error -result {cnt: RT at phase 1.25 falls 1.25 periods after its rise}

test rt_wave-5 {RT that falls after its slot is an error} -body {
    cnt::rt_wave 1.0 10.0 {0.5} 2 4 4.5 1.0 0.7
} -returnCodes error -result {cnt: RT falls 4.5 periods into a slot of 4}

# ---- fold ----
test fold-1 {a placed phase folds into the period} -body {
    list [near [cnt::fold 5.25] 0.25] [near [cnt::fold 0.75] 0.75]
} -result {1 1}

test fold-2 {a phase a rounding short of a whole period is 0, not 0.999...} -body {
    list [cnt::fold [expr {9.0 - 1e-12}]] [cnt::fold 9.0]
} -result {0.0 0.0}

# ---- time step ----
test step_for-1 {n steps a period, at most smax} -body {
    list [near [cnt::step_for 3e9 50 3e-12] 3e-12] [near [cnt::step_for 8e9 50 3e-12] 2.5e-12]
} -result {1 1}

test step_for-2 {a frequency that is not positive is an error} -body {
    cnt::step_for 0 50 3e-12
} -returnCodes error -match glob -result {cnt: no time step*}

# ---- the counter's origin from its levels ----
test origin_of-1 {reads after an edge that moved bit 0 alone give c0; the others are not used} -body {
    # c0 = 61: after edge j the count is 62 + j (mod 64); the read after edge 1 (63) is odd, after
    # edge 3 (1) odd; the even reads (edges 0 and 2) are wrong on purpose: a carry still rippling
    cnt::origin_of {0 60 1 63 2 8 3 1}
} -result {61 2 0}

test origin_of-2 {a counter that lost an edge: the odd reads disagree, the most common wins} -body {
    # c0 = 5 after edges 0..5 (6, 7, ...), then a lost edge: the reads after edges 7 and 9 are one short
    cnt::origin_of {0 6 1 7 3 9 5 11 7 12 8 13 9 14 11 17}
} -result {5 5 1}

test origin_of-3 {fewer than two odd reads is an error} -body {
    cnt::origin_of {0 2 1 4 2 5}
} -returnCodes error -result {cnt: 1 reads of the counter after an edge that moved bit 0 alone; two are needed}

test origin_of-4 {reads that are not integer pairs are an error} -body {
    cnt::origin_of {0 2 1}
} -returnCodes error -result {cnt: reads must be pairs {edge count}}

test count_of_y-1 {the count is the complement of the Y levels, LSB first} -body {
    cnt::count_of_y {0.0 0.7 0.0 0.7 0.7 0.7} 0.7
} -result 5

# ---- a run's own time ----
test elapsed_of-1 {ngspice's Total elapsed time} -body {
    cnt::elapsed_of "No. of Data Rows : 5\nTotal elapsed time (seconds) = 12.345 \nngspice done"
} -result 12.345

test elapsed_of-2 {a log without it is an error} -body {
    cnt::elapsed_of "ngspice done"
} -returnCodes error -result {cnt: the log has no Total elapsed time}

# ---- reading levels ----
test level_at-1 {interpolated between samples, held at the ends} -body {
    list [cnt::level_at {0 1 2} {0 1 0} 0.5] [cnt::level_at {0 1 2} {0 1 0} -1] [cnt::level_at {0 1 2} {0 1 0} 5]
} -result {0.5 0 0}

test bits_read-1 {thresholded at half the supply, LSB first, no error on mid levels} -body {
    cnt::bits_read {0.7 0.36 0.34 0 0.7} 0.7
} -result [expr {1 + 2 + 16}]

# ---- one sample ----
# CKVC edges every 10 units from 10; the counter reads c0 = 5 before edge 0 (at 10).
set E {10 20 30 40 50 60 70 80}
test sample-1 {RT early in a period: both flops take the next edge; offset 1} -body {
    # RT at 32 (3 edges before: value 8); edge 40 taken (CNT 9); CKR after 40 + 20 = 60, at 64
    set s [cnt::sample $::E 32 64 9 9 50 5 3 10.0]
    list [near [dict get $s phase] 0.2] [dict get $s raw] [dict get $s jR] [dict get $s offset] [near [dict get $s delay] 3.2] [near [dict get $s margin] 14]
} -result {1 1 1 1 1 1}

test sample-2 {RT inside the decision time: both take the second edge; offset still 1} -body {
    # RT at 39: the flops miss edge 40 and take 50 (CNT 10, CKR after 70)
    set s [cnt::sample $::E 39 74 10 10 60 5 3 10.0]
    list [dict get $s raw] [dict get $s jR] [dict get $s offset]
} -result {2 2 1}

test sample-3 {the two flops disagree: the offset moves} -body {
    # the sampling flop takes 50, reftime takes 40 (CKR after 60)
    set a [cnt::sample $::E 39 64 10 10 60 5 3 10.0]
    # the sampling flop takes 40, reftime takes 50
    set b [cnt::sample $::E 39 74 9 9 50 5 3 10.0]
    list [dict get $a offset] [dict get $b offset] [near [dict get $a margin] 4]
} -result {2 0 1}

test sample-4 {CNT not settled at CKR reads another value, and a negative margin} -body {
    set s [cnt::sample $::E 32 64 0 9 66 5 3 10.0]
    list [dict get $s offset] [expr {[dict get $s margin] < 0}]
} -result {-8 1}

test sample-5 {offsets wrap mod 64} -body {
    # c0 = 61: the value at RT (after 3 edges) is 0; CNT 1
    dict get [cnt::sample $::E 32 64 1 1 50 61 3 10.0] offset
} -result 1

test sample-9 {raw is signed: an RT taken by the edge just before it reads 0, a count behind reads -2} -body {
    list [dict get [cnt::sample $::E 32 54 8 8 50 5 3 10.0] raw] [dict get [cnt::sample $::E 32 64 6 6 50 5 3 10.0] raw]
} -result {0 -2}

test sample-6 {no held value leaves raw empty} -body {
    dict get [cnt::sample $::E 32 64 9 {} 50 5 3 10.0] raw
} -result {}

test sample-7 {RT before every CKVC edge is an error} -body {
    cnt::sample $::E 5 64 8 8 50 5 3 10.0
} -returnCodes error -result {cnt: no CKVC edge before RT at 5 s}

test sample-8 {CKR not after RT is an error} -body {
    cnt::sample $::E 32 30 8 8 50 5 3 10.0
} -returnCodes error -result {cnt: CKR at 30 s is not after RT at 32 s}

# ---- decision and summary ----
test decision-1 {one step from 1 to 2: the samples either side} -body {
    cnt::decision {{0.1 1} {0.5 1} {0.85 2} {0.8 1} {0.95 2}}
} -result {0.8 0.85}

test decision-2 {no step} -body {
    cnt::decision {{0.1 1} {0.5 1}}
} -result {}

test decision-3 {values that interleave are an error} -body {
    cnt::decision {{0.1 1} {0.5 2} {0.6 1} {0.9 2}}
} -returnCodes error -result {cnt: offsets 1 and 2 interleave over the phase}

test decision-4 {three values are an error} -body {
    cnt::decision {{0.1 1} {0.5 2} {0.9 3}}
} -returnCodes error -result {cnt: offsets 1,2,3: a mixture or a miscount}

test where-1 {a decision just before the edge} -body {
    cnt::where {0.8 0.9} 100e-12
} -result {10.000 to 20.000 ps before the edge}

test where-2 {a decision just after the edge} -body {
    cnt::where {0.05 0.06} 100e-12
} -result {5.000 to 6.000 ps after the edge}

test where-3 {no decision seen} -body {
    cnt::where {} 100e-12
} -result {not seen}

test room-1 {RT half a period after a CKVC edge may be late until the decision just before the next edge} -body {
    near [cnt::room 0.88 100e-12] 38e-12
} -result 1

test room-2 {a decision just after an edge leaves more than half a period} -body {
    near [cnt::room 0.04 100e-12] 54e-12
} -result 1

test room-3 {a phase outside the period is an error} -body {
    cnt::room 1.0 100e-12
} -returnCodes error -result {cnt: phase 1.0 outside 0..1}

test summary-1 {spread, most common offset, delays and margin} -body {
    set s [cnt::summary [list \
        [dict create offset 1 delay 2.5 margin 5e-11] \
        [dict create offset 1 delay 3.3 margin 2e-11] \
        [dict create offset 2 delay 3.0 margin 9e-11]]]
    list [dict get $s spread] [dict get $s offset] [dict get $s offsets] [dict get $s delay_min] [dict get $s delay_max] [dict get $s margin_min]
} -result {1 1 {1 2} 2.5 3.3 2e-11}

test summary-2 {no samples is an error} -body {
    cnt::summary {}
} -returnCodes error -result {cnt: no samples}

cleanupTests

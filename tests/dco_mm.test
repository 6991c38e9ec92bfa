# Tests of the dco_mm bench's own procedures (scripts/dco_mm.tcl): the netlist filter, the seed
# lists, the segments and windows, the reading of a deck's log (the short-window refusal), the
# retry plan and the figure arithmetic, on small hand-made data whose answer is known. No
# simulation runs here.
package require tcltest
namespace import tcltest::*

# dco.tcl reads PDK_ROOT through spice.tcl; any value serves here.
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nokit }
set ::dco_mm_no_main 1
source [file join [file dirname [file normalize [info script]]] .. scripts dco_mm.tcl]
set tmp [makeDirectory dco_mm_test]

# ---- the netlist filter: the bias's FinFETs and the header's (gate on VBP), nothing else
set net [makeFile [join {
    {* cells}
    {.subckt dco_stage INP INN KICK VBP OUTP OUTN VR VDD VSS}
    {NM1 hm VBP VDD VDD pmos_rvt l=40n nfin=1150}
    {NM2 VR VBP hm VDD pmos_rvt l=40n nfin=4600}
    {NM3 OUTP INP VR VR pmos_slvt l=20n nfin=288}
    {NM4 OUTP VBP_X VSS VSS nmos_slvt l=20n nfin=216}
    {C_hm hm VSS {0.15f*wscale} m=1}
    {.ends dco_stage}
    {.subckt dco_bias VBP VDD VSS}
    {NM1 nb1 nb1 VSS VSS nmos_rvt l=40n nfin=60}
    {NM12 VBP VBP om VDD pmos_rvt l=40n nfin=640}
    {R1 nr VSS {1.15k*rscale} m=1}
    {.ends dco_bias}
    {.subckt dco_fine A VBP VSS}
    {NM1 A VBP VSS VSS nmos_rvt l=20n nfin=2}
    {.ends dco_fine}
    {NM9 x VBP 0 0 nmos_rvt l=20n nfin=1}
} \n] mmnet.spice]
set off {delvtrand=\{agauss\(0,0.015,1\)\}$}
test net-1 {the bias's FinFETs and dco_stage's with the gate on VBP take an offset} {
    set dst [file join $tmp mmnet_dst.spice]
    set n [mm::netlist $net $dst 0.015]
    set t [spice::slurp $dst]
    list $n [regexp -all -line $off $t] \
        [regexp -line "^NM1 hm VBP .*$off" $t] [regexp -line "^NM2 VR VBP .*$off" $t] \
        [regexp -line "^NM1 nb1 .*$off" $t] [regexp -line "^NM12 VBP VBP .*$off" $t]
} {{bias 2 header 2} 4 1 1 1 1}
test net-2 {the ring's other devices, other cells, other lines and lines outside a subcircuit take none} {
    set t [spice::slurp [file join $tmp mmnet_dst.spice]]
    list [regexp -line {^NM3 OUTP INP .*delvtrand} $t] [regexp -line {^NM4 OUTP VBP_X .*delvtrand} $t] \
        [regexp -line {^NM1 A VBP .*delvtrand} $t] [regexp -line {^NM9 x VBP .*delvtrand} $t] \
        [regexp -line {^R1 nr VSS \{1.15k\*rscale\} m=1$} $t] [regexp -line {^C_hm hm VSS \{0.15f\*wscale\} m=1$} $t]
} {0 0 0 0 1 1}
test net-3 {a dco_stage with no FinFET on VBP is an error: no header found} -body {
    set src [makeFile ".subckt dco_stage A VBP VDD\nNM1 hm VB VDD VDD pmos_rvt l=40n nfin=4\n.ends\n.subckt dco_bias VBP VDD VSS\nNM1 a a VSS VSS nmos_rvt l=40n nfin=6\n.ends\n" mmnet3.spice]
    mm::netlist $src [file join $tmp mmnet3_dst.spice] 0.015
} -returnCodes error -match glob -result {*no FinFET of dco_stage has its gate on VBP*no header found*}
test net-4 {a netlist without dco_bias's FinFETs is an error} -body {
    set src [makeFile ".subckt dco_stage A VBP VDD\nNM1 hm VBP VDD VDD pmos_rvt l=40n nfin=4\n.ends\n" mmnet4.spice]
    mm::netlist $src [file join $tmp mmnet4_dst.spice] 0.015
} -returnCodes error -match glob -result {*no FinFET of dco_bias*}
test net-5 {a netlist with neither is an error} -body {
    mm::netlist [makeFile "R1 a b 1\n" mmnet5.spice] [file join $tmp mmnet5_dst.spice] 0.015
} -returnCodes error -match glob -result {*no FinFET line*}
test net-6 {the pick: gate is the line's third field, the names in any case} {
    list [mm::pick dco_stage {NM1 hm VBP VDD VDD pmos_rvt l=40n}] [mm::pick DCO_STAGE {NM1 hm vbp VDD VDD pmos_rvt}] \
        [mm::pick dco_stage {NM1 VBP hm VDD VDD pmos_rvt}] [mm::pick dco_stage {NM1 hm VDD VBP VDD pmos_rvt}] \
        [mm::pick dco_bias {NM5 a b c d nmos_rvt}] [mm::pick "" {NM5 a VBP c d nmos_rvt}]
} {1 1 0 0 1 0}

# ---- seeds
test seeds-1 {fourteen seeds at tt, 101 to 1414} {
    set s [mm::seeds tt]
    list [llength $s] [lindex $s 0] [lindex $s end] [expr {$s eq [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {expr {101 * $k}}]}]
} {14 101 1414 1}
test seeds-2 {six seeds at ss and ff, 101 to 606} {
    list [mm::seeds ss] [mm::seeds ff]
} {{101 202 303 404 505 606} {101 202 303 404 505 606}}
test seeds-3 {a corner with no seed list is an error} -body { mm::seeds fs } -returnCodes error -match glob -result {*no seed list for corner fs*}

# ---- segments and windows
test segs-1 {(0, 511) from the prelude, (31, 0) 4 ns after the jump, 1.6 periods at the floor, one period read} {
    mm::segs 0.6e9
} {{0 511 2.6667 0.0 1} {31 0 2.6667 4.0 1}}
test segs-2 {the second floor's windows are four times longer} { lindex [mm::segs 0.15e9] 1 2 } 10.6667
test segs-3 {no window for no frequency} -body { mm::window_ns 0 } -returnCodes error -match glob -result {*no window*}

# ---- reading a deck's log
set segs [mm::segs 0.6e9]
proc mmlog {tp0 tp1} {
    return [join [list "x1_0                =  2.6e-09" "tp_0                =  $tp0" "vr_0                =  4.2e-01" \
        "idd_0               =  -6.1e-03" "vdd_0               =  7.0e-01" "vbp_0               =  3.0e-01" \
        "tp_1                =  $tp1" "vr_1                =  3.9e-01" "idd_1               =  -5.0e-03" \
        "vdd_1               =  7.0e-01" "vbp_1               =  3.01e-01" "No. of Data Rows : 6546"] \n]
}
test read-1 {a log whose windows each read a period gives both rows with VBP last} {
    set r [mm::read [mmlog 2.0e-10 4.0e-10] $segs]
    list [llength $r] [format %.3e [lindex $r 0 2]] [format %.3e [lindex $r 1 2]] [lindex $r 0 4] [lindex $r 1 7] [lrange [lindex $r 1] 0 1]
} {2 5.000e+09 2.500e+09 0.0061 0.301 {31 0}}
test read-2 {a window with no whole period is refused with its own error code, naming the window} -body {
    set log "Error: measure  xn_1  when(WHEN) : out of interval\n[mmlog 2.0e-10 failed]"
    catch {mm::read $log $segs} msg opts
    list [dict get $opts -errorcode] $msg
} -match glob -result {{DCO_MM SHORT} {*window 1 (band 31, fine 0, 2.6667 ns) held no whole period*}}
test read-3 {a failed measure in a run that aborted is a plain failure, not a short window} -body {
    set log "doAnalyses: TRAN:  Timestep too small\n[mmlog 2.0e-10 failed]"
    catch {mm::read $log $segs} msg opts
    list [dict get $opts -errorcode] $msg
} -match glob -result {NONE {*the run failed*Timestep too small*}}
test read-4 {a log without a window's value is an error} -body {
    mm::read "tp_0 = 2e-10\nNo. of Data Rows : 5" $segs
} -returnCodes error -match glob -result {*no value for*}
test read-5 {an empty log is an error} -body { mm::read "" $segs } -returnCodes error -match glob -result {*no log*}
test read-6 {another failed measure is a plain failure} -body {
    set log "[mmlog 2.0e-10 4.0e-10]\nvbp_1 = failed"
    catch {mm::read $log $segs} msg opts
    list [dict get $opts -errorcode] $msg
} -match glob -result {NONE {*vbp_1*}}

# ---- the retry plan
test retry-1 {a short window: the next floor, the same top} { mm::retry 101 0 10e9 short } {1 10e9}
test retry-2 {a short window at the last floor: the refusal, no figure} -body {
    mm::retry 101 1 10e9 short
} -returnCodes error -match glob -result {*seed 101: a window of 10.6667 ns (0.15 GHz*) held no whole period*no figure*}
test retry-3 {a reading above the top: the same windows, the top at 1.05 times the reading} {
    lassign [mm::retry 202 0 10e9 fast 11e9] k f
    list $k [format %.4g $f]
} {0 1.155e+10}
test retry-4 {fast with a reading not above the top is an error} -body { mm::retry 202 0 10e9 fast 9e9 } -returnCodes error -match glob -result {*not above*}

# ---- the figures
test fig-1 {least f_high, greatest f_low, the seeds that miss} {
    set f [mm::figures {{101 8.17e9 3.18e9} {202 5.2e9 2.1e9} {303 4.49e9 2.5e9} {404 4.5e9 3.0e9}} 3.0e9 4.5e9]
    list [dict get $f f_high_min] [dict get $f f_low_max] [dict get $f missing]
} {4.49e9 3.18e9 {101 303}}
test fig-2 {a seed at both limits meets them} {
    dict get [mm::figures {{101 4.5e9 3.0e9}} 3.0e9 4.5e9] missing
} {}
test fig-3 {a seed missing both ends counts once} {
    llength [dict get [mm::figures {{101 4.0e9 3.5e9} {202 6e9 2e9}} 3.0e9 4.5e9] missing]
} 1
test fig-4 {no seed is an error} -body { mm::figures {} 3.0e9 4.5e9 } -returnCodes error -match glob -result {*no seed*}
test fig-5 {a seed with no frequency is an error} -body { mm::figures {{101 0 2e9}} 3.0e9 4.5e9 } -returnCodes error -match glob -result {*seed 101 has no frequency*}
test miss-1 {what a seed misses, in words} {
    list [mm::misses 4.4e9 3.1e9 3.0e9 4.5e9] [mm::misses 5e9 2e9 3.0e9 4.5e9]
} {{(0, 511) below 4.5 GHz, (31, 0) above 3.0 GHz} {}}

cleanupTests

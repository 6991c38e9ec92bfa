# Tests of the dco_mm bench's own procedures (scripts/dco_mm.tcl): the netlist filter, the seed
# lists, the fixed die's netlists, include line, operating-point deck and read-back, the segments
# and windows, the reading of a deck's log (the short-window refusal), the retry plan and the
# figure arithmetic, on small hand-made data whose answer is known. No
# simulation runs here.
package require tcltest
namespace import tcltest::*

# dco.tcl reads PDK_ROOT through spice.tcl; any value serves here.
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nokit }
set ::dco_mm_no_main 1
source [file join [file dirname [file normalize [info script]]] .. scripts dco_mm.tcl]
set tmp [makeDirectory dco_mm_test]

# ---- the netlist filter: every FinFET of the seven cells, nothing else
proc mmcells {{skip ""} {extra ""}} {
    set out [list {* cells}]
    foreach {cell body} {
        dco_stage {{NM1 hm VBP VDD VDD pmos_slvt l=40n nfin=266} {NM2 VR VBP hm VDD pmos_slvt l=40n nfin=532}
                   {NM3 OUTP INP VR VR pmos_slvt l=20n nfin=288} {NM4 OUTP INP VSS VSS nmos_slvt l=20n nfin=216}
                   {NM11 OUTP KICK VSS VSS nmos_rvt l=20n nfin=8} {C_hm hm VSS {0.15f*wscale} m=1}}
        dco_band  {{NMP00 p0b0 B0 VSS VSS nmos_rvt l=20n nfin=4}}
        dco_fdec  {{NMN_UL4_1 UL4 F8 VSS VSS nmos_slvt l=20n nfin=2} {NMP_UL4_1 VDD F8 ul4_p VDD pmos_slvt l=20n nfin=2}}
        dco_fine  {{NMB0_P1 P1 BL0 sb0p1 VSS nmos_slvt l=20n nfin=2}}
        dco_bias  {{NMA1 ma VBP VDD VDD pmos_slvt l=40n nfin=32} {NMf VBP B VSS VSS nmos_lvt l=40n nfin=32}
                   {NM1 B A VSS VSS nmos_rvt l=40n nfin=20} {R1 A VSS {3.30k*rscale} m=1}}
        ckvbuf    {{NM1 xt OUTP VSS VSS nmos_slvt l=20n nfin=8}}
        outbuf    {{NM1 xt OUTP VSS VSS nmos_slvt l=20n nfin=8} {NM2 CLKOUT xt VSS VSS nmos_slvt l=20n nfin=8}}
    } {
        if {$cell eq $skip} { continue }
        lappend out ".subckt $cell A B VDD VSS" {*}$body ".ends $cell"
    }
    foreach l $extra { lappend out $l }
    return [join $out \n]
}
set net [makeFile [mmcells] mmnet.spice]
set off {delvtrand=\{agauss\(0,0.015,1\)\}$}
test net-1 {every FinFET line of the seven cells takes an offset, counted by cell in the bench's order} {
    set dst [file join $tmp mmnet_dst.spice]
    set n [mm::netlist $net $dst 0.015]
    set t [spice::slurp $dst]
    list $n [regexp -all -line $off $t] \
        [regexp -line "^NM3 OUTP INP .*$off" $t] [regexp -line "^NM11 OUTP KICK .*$off" $t] [regexp -line "^NM1 hm VBP .*$off" $t] \
        [regexp -line "^NMP_UL4_1 .*$off" $t] [regexp -line "^NMf VBP B .*$off" $t]
} {{dco_stage 5 dco_band 1 dco_fdec 2 dco_fine 1 dco_bias 3 ckvbuf 1 outbuf 2} 15 1 1 1 1 1}
test net-2 {other lines keep as they stood} {
    set t [spice::slurp [file join $tmp mmnet_dst.spice]]
    list [regexp -line {^R1 A VSS \{3.30k\*rscale\} m=1$} $t] [regexp -line {^C_hm hm VSS \{0.15f\*wscale\} m=1$} $t] \
        [regexp -all -line {^\.(subckt|ends) } $t]
} {1 1 14}
test net-3 {a cell of the seven with no FinFET line is an error naming it} -body {
    mm::netlist [makeFile [mmcells dco_fine] mmnet3.spice] [file join $tmp mmnet3_dst.spice] 0.015
} -returnCodes error -match glob -result {*no FinFET line in dco_fine*renamed or lost*}
test net-4 {a FinFET in a subcircuit the bench does not know is an error, not an unmismatched device} -body {
    mm::netlist [makeFile [mmcells "" {{.subckt dco_lvl A VDD VSS} {NM1 A A VSS VSS nmos_rvt l=20n nfin=2} {.ends dco_lvl}}] mmnet4.spice] \
        [file join $tmp mmnet4_dst.spice] 0.015
} -returnCodes error -match glob -result {*subcircuit dco_lvl, not one of the bench's cells*NM1*}
test net-5 {a FinFET line outside any subcircuit is an error} -body {
    mm::netlist [makeFile [mmcells "" {{NM9 x VBP 0 0 nmos_rvt l=20n nfin=1}}] mmnet5.spice] [file join $tmp mmnet5_dst.spice] 0.015
} -returnCodes error -match glob -result {*outside any subcircuit: NM9*}
test net-6 {a netlist with no FinFET at all is an error} -body {
    mm::netlist [makeFile "R1 a b 1\n" mmnet6.spice] [file join $tmp mmnet6_dst.spice] 0.015
} -returnCodes error -match glob -result {*no FinFET line*}
test net-7 {the pick: each of the seven cells, in any case; the cells are the deck's} {
    list [lmap c {dco_stage dco_band dco_fdec dco_fine dco_bias ckvbuf outbuf DCO_STAGE} {mm::pick $c {NM3 OUTP INP VR VR pmos_slvt}}] \
        [dco::cells_needed]
} {{1 1 1 1 1 1 1 1} {dco_stage dco_band dco_fdec dco_fine dco_bias ckvbuf outbuf}}
test net-8 {the pick: any other subcircuit is an error} -body {
    mm::pick dco {NM1 a b c d nmos_rvt}
} -returnCodes error -match glob -result {*subcircuit dco, not one of the bench's cells*}

# ---- the fixed die
set die {dco_bias {MA1 19.31 Mf -15.92 M1 17.84} dco_stage {xs0 {M1 -22.30 M2 -5.99} xs1 {M1 -28.40 M2 -7.35}}}
test fixed-1 {the fixed die at ss: fifteen bias devices, four ring stages, rms 16 mV, largest 28.4 mV; none at tt and ff} {
    set d [mm::fixed ss]
    set v [concat [dict values [dict get $d dco_bias]] {*}[lmap {i s} [dict get $d dco_stage] {dict values $s}]]
    list [dict size [dict get $d dco_bias]] [dict keys [dict get $d dco_stage]] [mm::header_devs $d] [llength $v] \
        [format %.1f [expr {sqrt([tcl::mathop::+ {*}[lmap x $v {expr {$x * $x}}]] / [llength $v])}]] \
        [tcl::mathfunc::max {*}[lmap x $v {expr {abs($x)}}]] [mm::fixed tt] [mm::fixed ff]
} {15 {xs0 xs1 xs2 xs3} {M1 M2} 23 16.1 28.4 {} {}}
test fixed-2 {the die's netlist: each named bias device its offset in V, the header's from dco_stage's parameters, nothing else} {
    set r [mm::fixed_netlist [mmcells] $die]
    set t [dict get $r text]
    list [regexp -all delvtrand $t] \
        [regexp -line {^NMA1 ma VBP VDD VDD pmos_slvt l=40n nfin=32 delvtrand=0.01931$} $t] \
        [regexp -line {^NMf VBP B VSS VSS nmos_lvt l=40n nfin=32 delvtrand=-0.01592$} $t] \
        [regexp -line {^NM1 B A VSS VSS nmos_rvt l=40n nfin=20 delvtrand=0.01784$} $t] \
        [regexp -line {^NM1 hm VBP VDD VDD pmos_slvt l=40n nfin=266 delvtrand=\{dvt_m1\}$} $t] \
        [regexp -line {^NM2 VR VBP hm VDD pmos_slvt l=40n nfin=532 delvtrand=\{dvt_m2\}$} $t] \
        [regexp -line {^\.subckt dco_stage A B VDD VSS dvt_m1=0 dvt_m2=0$} $t] \
        [regexp -line {^NM1 xt OUTP VSS VSS nmos_slvt l=20n nfin=8$} $t] \
        [dict get $r names]
} {5 1 1 1 1 1 1 1 {{dco_stage M1} NM1 {dco_stage M2} NM2 {dco_bias MA1} NMA1 {dco_bias Mf} NMf {dco_bias M1} NM1}}
test fixed-3 {the die's netlist: the .subckt line's parameters follow its continuation lines} {
    set src [string map [list ".subckt dco_stage A B VDD VSS" ".subckt dco_stage A B\n+ VDD VSS"] [mmcells]]
    regexp -line {^\+ VDD VSS dvt_m1=0 dvt_m2=0$} [dict get [mm::fixed_netlist $src $die] text]
} 1
test fixed-4 {a named bias device missing is an error naming it} -body {
    mm::fixed_netlist [string map {NMf NMfx} [mmcells]] $die
} -returnCodes error -match glob -result {*dco_bias's Mf found 0 times as a FinFET line, not once*}
test fixed-5 {a named device found twice is an error} -body {
    mm::fixed_netlist [string map [list "NMf VBP B" "NMA1 VBP B"] [mmcells]] $die
} -returnCodes error -match glob -result {*dco_bias's MA1 found 2 times*}
test fixed-6 {a header device missing, or with its gate off VBP, is an error} -body {
    mm::fixed_netlist [string map [list "NM2 VR VBP hm" "NM2 VR VB hm"] [mmcells]] $die
} -returnCodes error -match glob -result {*dco_stage's M2 has its gate on VB, not VBP: not the header*}
test fixed-7 {a header device renamed is an error} -body {
    mm::fixed_netlist [string map [list "NM1 hm VBP" "NM1a hm VBP"] [mmcells]] $die
} -returnCodes error -match glob -result {*dco_stage's M1 found 0 times*}
test fixed-8 {a named device that is not a FinFET line of its cell does not count} -body {
    mm::fixed_netlist [string map [list "NMA1 ma VBP VDD VDD pmos_slvt" "NMA1 ma VBP VDD VDD pres"] [mmcells]] $die
} -returnCodes error -match glob -result {*dco_bias's MA1 found 0 times*}
test fixed-9 {no dco_stage subcircuit is an error} -body {
    mm::fixed_netlist [mmcells dco_stage] $die
} -returnCodes error -match glob -result {*dco_stage's M1 found 0 times*dco_stage's M2 found 0 times*.subckt dco_stage found 0 times*}
test fixed-10 {a netlist that already carries an offset is an error} -body {
    mm::fixed_netlist "[mmcells]\n* x delvtrand=1" $die
} -returnCodes error -match glob -result {*already carries an offset*}
test fixed-11 {stages that set different header devices are an error} -body {
    mm::header_devs {dco_bias {} dco_stage {xs0 {M1 1 M2 2} xs1 {M1 1}}}
} -returnCodes error -match glob -result {*stage xs1 sets M1, not M1, M2 as the others*}
set top [join {
    {.subckt dco VDD VSS VBP KICK}
    {xs0 OUTN OUTP KICK VBP P0 N0 VR VDD VSS dco_stage}
    {xs1 P0 N0 VSS VBP P1 N1 VR}
    {+ VDD VSS dco_stage}
    {xband B4 P0 VSS dco_band}
    {.ends dco}
} \n]
test top-1 {the DCO's copy: each named stage passes its offsets in V, after its continuation lines} {
    set t [mm::fixed_top $top $die]
    list [regexp -line {^xs0 OUTN OUTP KICK VBP P0 N0 VR VDD VSS dco_stage dvt_m1=-0.02230 dvt_m2=-0.00599$} $t] \
        [regexp -line {^xs1 P0 N0 VSS VBP P1 N1 VR$} $t] [regexp -line {^\+ VDD VSS dco_stage dvt_m1=-0.02840 dvt_m2=-0.00735$} $t] \
        [regexp -line {^xband B4 P0 VSS dco_band$} $t] [regexp -all dvt_ $t]
} {1 1 1 1 4}
test top-2 {the project's spice/dco.sp takes the ss die's four stages} {
    set t [mm::fixed_top [spice::slurp [file join $spice::root spice dco.sp]] [mm::fixed ss]]
    list [regexp -line {^xs1 P0 N0 VSS VBP P1 N1 VR VDD VSS dco_stage dvt_m1=-0.02840 dvt_m2=-0.00735$} $t] \
        [regexp -line {^xs3 .* dco_stage dvt_m1=0.00309 dvt_m2=-0.01531$} $t] [regexp -all -line {^xs[0-3] .* dvt_m1=\S+ dvt_m2=\S+$} $t]
} {1 1 4}
test top-3 {a stage missing is an error} -body {
    mm::fixed_top [string map {xs1 xs9} $top] $die
} -returnCodes error -match glob -result {*ring stage xs1 found 0 times in .subckt dco, not once*}
test top-4 {a stage found twice is an error} -body {
    mm::fixed_top "$top\n.subckt dco x\nxs0 a b dco_stage\n.ends" $die
} -returnCodes error -match glob -result {*ring stage xs0 found 2 times*}
test top-5 {a stage outside .subckt dco does not count} -body {
    mm::fixed_top [string map {".subckt dco " ".subckt dco2 "} $top] $die
} -returnCodes error -match glob -result {*ring stage xs0 found 0 times*xs1 found 0 times*}
test top-6 {a named stage that is not a dco_stage is an error} -body {
    mm::fixed_top [string map {"VR VDD VSS dco_stage" "VR VDD VSS dco_stage2"} $top] $die
} -returnCodes error -match glob -result {*xs0 is an instance of dco_stage2, not of dco_stage*}

# ---- the include line of the die's deck, its operating points and the read-back
set deck [join {{* t} {.include /h.spice} {.include /r/spice/dco.sp} {.tran 1p 2n 0 1p} {.meas tran a avg v(x)} {vdd VDD 0 0.7} {.end}} \n]
test inc-1 {the DCO's include line is replaced, nothing else} {
    mm::swap_include $deck /r/spice/dco.sp /f/dco_fixed.sp
} [join {{* t} {.include /h.spice} {.include /f/dco_fixed.sp} {.tran 1p 2n 0 1p} {.meas tran a avg v(x)} {vdd VDD 0 0.7} {.end}} \n]
test inc-2 {the include line missing is an error} -body {
    mm::swap_include $deck /r/spice/dco2.sp /f/dco_fixed.sp
} -returnCodes error -match glob -result {*".include /r/spice/dco2.sp" found 0 times in the deck, not once*}
test inc-3 {the include line twice is an error} -body {
    mm::swap_include "$deck\n.include /r/spice/dco.sp" /r/spice/dco.sp /f/dco_fixed.sp
} -returnCodes error -match glob -result {*found 2 times*}
test inc-4 {a written deck is changed in place} {
    set p [makeFile $deck mmdeck.sp]
    mm::swap_deck /r/spice/dco.sp /f/dco_fixed.sp $p
    regexp -all -line {^\.include /f/dco_fixed.sp$} [spice::slurp $p]
} 1
test op-1 {the operating-point deck: no bench transient or measure; a 2 ps transient's first point and the reads in a control block} {
    mm::op_text $deck {dvt_0 @n.xbias.nma1[delvtrand]}
} [join {{* t} {.include /h.spice} {.include /r/spice/dco.sp} {vdd VDD 0 0.7}
    {* the operating point alone, at the deck's first code (the transient starts from it)}
    .control {tran 1p 2p} {let vbp_op = v(VBP)[0]} {let vr_op = v(xdco.VR)[0]} {print vbp_op vr_op}
    {let dvt_0 = @n.xbias.nma1[delvtrand]} {print dvt_0} {rusage time} quit .endc .end ""} \n]
test op-2 {a deck without its .tran or .end is an error} -body {
    list [catch {mm::op_text [string map {".tran" "*tran"} $deck] {}} a] $a [catch {mm::op_text [string map {.end ""} $deck] {}} b] $b
} -match glob -result {1 {*0 .tran lines, not one} 1 {*does not end with .end}}
test reads-1 {the read-back: each device's vector by its name in the netlist and its offset in V} {
    set r [mm::fixed_reads [dict get [mm::fixed_netlist [mmcells] $die] names] $die]
    list [dict size $r] [dict get $r dvt_0] [dict get $r dvt_1] [dict get $r dvt_5]
} {7 {{@n.xbias.nma1[delvtrand]} 0.01931 {dco_bias MA1}} {{@n.xbias.nmf[delvtrand]} -0.01592 {dco_bias Mf}} {{@n.xdco.xs1.nm1[delvtrand]} -0.02840 {xs1 M1}}}
test reads-2 {values as set pass, one off or missing is an error naming the device} -body {
    set r {dvt_0 {v 0.01931 {dco_bias MA1}} dvt_1 {v -0.02840 {xs1 M1}} dvt_2 {v 0.00309 {xs3 M1}}}
    list [mm::check_reads "dvt_0 = 1.931000e-02\ndvt_1 = -2.84000e-02\ndvt_2 = 3.090000e-03" $r] \
        [catch {mm::check_reads "dvt_0 = 1.931000e-02\ndvt_1 = 0.000000e+00" $r} m] $m
} -match glob -result {3 1 {*xs1 M1: 0.00000 V, not -0.02840; xs3 M1: no value*}}
test reads-3 {the analysis time of an operating-point log} {
    list [mm::op_secs "x\nTotal analysis time (seconds) = 2.47165\n"] [mm::op_secs "x"]
} {2.47165 {}}

# ---- seeds
test seeds-1 {fourteen seeds at tt, 101 to 1414} {
    set s [mm::seeds tt]
    list [llength $s] [lindex $s 0] [lindex $s end] [expr {$s eq [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {expr {101 * $k}}]}]
} {14 101 1414 1}
test seeds-2 {twenty seeds at ss, 101 to 2020; six at ff, 101 to 606} {
    list [expr {[mm::seeds ss] eq [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {101 * $k}}]}] [mm::seeds ff]
} {1 {101 202 303 404 505 606}}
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
test retry-1 {a short window: the next floor, the same top} { mm::retry "seed 101" 0 10e9 short } {1 10e9}
test retry-2 {a short window at the last floor: the refusal, no figure} -body {
    list [catch {mm::retry "seed 101" 1 10e9 short} a] $a [catch {mm::retry "the fixed die" 1 10e9 short} b] $b
} -match glob -result {1 {*seed 101: a window of 10.6667 ns (0.15 GHz*) held no whole period*no figure*} 1 {*the fixed die: a window of*}}
test retry-2a {the refusal's own words} -body {
    mm::retry "seed 101" 1 10e9 short
} -returnCodes error -match glob -result {*seed 101: a window of 10.6667 ns (0.15 GHz*) held no whole period*no figure*}
test retry-3 {a reading above the top: the same windows, the top at 1.05 times the reading} {
    lassign [mm::retry "seed 202" 0 10e9 fast 11e9] k f
    list $k [format %.4g $f]
} {0 1.155e+10}
test retry-4 {fast with a reading not above the top is an error} -body { mm::retry "seed 202" 0 10e9 fast 9e9 } -returnCodes error -match glob -result {*not above*}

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

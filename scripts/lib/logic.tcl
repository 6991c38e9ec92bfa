# logic.tcl: the logic (rtl/) for the ngspice benches, through d_cosim and Icarus.
#
# A bench that instantiates spice/logic.sp:
#   logic::build $dir                 ;# compiles the RTL into $dir/iwagro_cosim.vvp (raises on error)
#   ... deck in $dir with [logic::include] and [logic::instance Xlogic {mode 1 fcw 16 ...}] ...
#   set log [spice::run $deck]
#   logic::check_log $log             ;# raises when the co-simulation did not load, mismatched, or
#                                     ;# the register master was refused a write
#   set rows [logic::trace $log]      ;# with trace=1: one dict a CKR edge
# Each bench compiles its own copy in its own run folder; nothing is shared or cached.

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # One module a file, leaves first; the d_cosim wrapper last.
    variable sources {rtl/gro_decode.sv rtl/pd.sv rtl/lockproc.sv rtl/kdco.sv rtl/lockdet.sv
                      rtl/seq.sv rtl/wdog.sv rtl/regs.sv rtl/iwagro_logic.sv}
    variable wrapper rtl/cosim/iwagro_cosim.sv
    variable vvp iwagro_cosim.vvp
}

# The RTL files, absolute.
proc logic::sources {} {
    variable root
    variable sources
    set out {}
    foreach f $sources { lappend out [file join $root $f] }
    return $out
}

# Compile a list of SystemVerilog files with Icarus into OUT, top module TOP. Any diagnostic line
# (error, warning, "sorry") is an error: the RTL compiles clean or not at all.
proc logic::compile {out top files {defines {}}} {
    foreach f $files {
        if {![file exists $f]} { error "logic: no source file $f" }
    }
    set cmd [list iverilog -g2012 -Wall -s $top -o $out]
    foreach d $defines { lappend cmd -D$d }
    file delete -force $out
    set rc [catch {exec {*}$cmd {*}$files 2>@1} msg]
    set msg [string trim $msg]
    if {$rc || $msg ne "" || ![file exists $out]} {
        file delete -force $out
        error "logic: iverilog failed on $top: [expr {$msg eq {} ? {no output file} : $msg}]"
    }
    return $out
}

# Compile the RTL and its d_cosim wrapper into DIR/iwagro_cosim.vvp, the file spice/logic.sp
# loads from ngspice's working folder. The trace is an instance parameter (trace=1), not a build
# option: one compiled RTL serves every instance.
# The self-checking bench's run folder (SIGNOFF_DIR under signoff, else build/logic/SUB) and its
# compile: rtl/ with rtl/tb/plant.sv and rtl/tb/logic_tb.sv into VVP (file name in that folder),
# with the defines given. Returns the folder and the .vvp's path.
proc logic::tb_build {sub name {defines {}}} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic $sub]
    }
    file mkdir $dir
    set vvp [file join $dir $name]
    logic::compile $vvp logic_tb [concat [logic::sources] \
        [list [file join $root rtl tb plant.sv] [file join $root rtl tb logic_tb.sv]]] $defines
    return [list $dir $vvp]
}

proc logic::build {dir args} {
    variable root
    variable wrapper
    variable vvp
    if {[llength $args]} { error "logic::build: unknown option [lindex $args 0] (the trace is the instance parameter trace=1)" }
    file mkdir $dir
    return [logic::compile [file join $dir $vvp] iwagro_cosim \
                [concat [logic::sources] [list [file join $root $wrapper]]]]
}

# The .include line of the subcircuit.
proc logic::include {} {
    variable root
    return ".include [file join $root spice logic.sp]"
}

# The subcircuit's nodes in order, named as the transistor blocks name them (docs/interfaces.md):
# VDD VSS CKR REF DIVO RSTN CNT5..0 P30..0 CA2..0 CB2..0 BAND4..0 FINE8..0 KICK CAL CALW TRST LOCK LOL.
proc logic::ports {{n 31}} {
    set p {VDD VSS CKR REF DIVO RSTN}
    for {set i 5} {$i >= 0} {incr i -1} { lappend p CNT$i }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend p P$i }
    foreach i {2 1 0} { lappend p CA$i }
    foreach i {2 1 0} { lappend p CB$i }
    for {set i 4} {$i >= 0} {incr i -1} { lappend p BAND$i }
    for {set i 8} {$i >= 0} {incr i -1} { lappend p FINE$i }
    return [concat $p {KICK CAL CALW TRST LOCK LOL}]
}

# An instance line: logic::instance Xlogic {mode 1 band0 17 fine0 300 fcw 16 ...}. Unknown
# parameters are an error; parameters left out take the subcircuit's defaults (spice/logic.sp).
proc logic::instance {name presets {nodes {}}} {
    if {![llength $nodes]} { set nodes [logic::ports] }
    set known {mode fcw band0 fine0 ktdc knorm cntofs settle acq trace vth}
    set line "$name"
    set col 0
    foreach node $nodes {
        if {$col > 90} { append line "\n+" ; set col 0 }
        append line " $node"
        incr col [expr {[string length $node] + 1}]
    }
    append line "\n+ logic"
    dict for {k v} $presets {
        if {$k ni $known} { error "logic::instance: unknown preset $k (known: $known)" }
        if {![string is double -strict $v]} { error "logic::instance: preset $k = $v is not a number" }
        append line " $k=$v"
    }
    return $line
}

# The failures of a co-simulation that ngspice reports only as warnings.
proc logic::check_log {text {where log}} {
    foreach pattern {
        {mismatched XSPICE/co-simulator}
        {d_cosim failed}
        {Cannot open shared library}
        {no entry function}
        {requested output in the past}
        {simulated event is in the past}
        {Event queue overflow}
        {Unable to open}
        {logic_error}
    } {
        if {[regexp -line -- "^.*${pattern}.*\$" $text line]} {
            error "logic: the co-simulation failed: [string trim $line] (in $where)"
        }
    }
}

# The trace lines of a run with trace=1: a list of dicts t_ns ready state tracking load phie eps dg
# fine band lock lol, one a CKR edge (format: spice/logic.sp's header). Raises when there are none
# or one does not parse.
proc logic::trace {text} {
    set rows {}
    foreach line [split $text \n] {
        # ngspice's progress text ("Reference value : ...", no newline) may stand before it
        if {![regexp {logic_trace\s+(.*)$} $line -> rest]} { continue }
        set w [string trim $rest]
        if {[llength $w] != 12} { error "logic: trace line does not parse: $line" }
        foreach v $w {
            if {![string is double -strict $v]} { error "logic: trace line does not parse: $line" }
        }
        lassign $w t ready state tracking load phie eps dg fine band lock lol
        lappend rows [dict create t_ns $t ready $ready state $state tracking $tracking load $load \
                          phie $phie eps $eps dg $dg fine $fine band $band lock $lock lol $lol]
    }
    if {![llength $rows]} { error "logic: no trace lines in the log (was the instance given trace=1?)" }
    return $rows
}

# ---------------------------------------------------------------- the GRO decode's table
# The TDC bench's decode (scripts/lib/gro.tcl, gro::decode) over a fixed set of frozen states and
# counter pairs, for the logic bench to hold rtl/gro_decode.sv to it (rtl/tb/gro_decode_table.txt,
# made by `tclsh scripts/lib/logic.tcl gro-table > rtl/tb/gro_decode_table.txt`). Two parts:
#   1. every ring state s (0..2N-1) with every counter pair CA, CB (0..7 each): g and the counter
#      read for every state and pair;
#   2. every pattern that flips any subset of the 8 stages round each ring state's front (stages
#      f-4 .. f+3, f = s mod N the stage that toggled last; a frozen multi-path front holds some
#      6 to 8 nodes part-way, docs/notes/tdc-decode-fold.md), each pattern once, with one counter
#      pair each, taken in turn from the 64: the ring state the population count reads for
#      bubbles beside the front, both folds included.
# One line a case: P (hex, bit i = P[i]), CA, CB, then gro::decode's s, g and the counter read
# (1: CA, 0: CB); a header of "#" lines says what made it.
proc logic::gro_table {N} {
    variable root
    if {![namespace exists ::gro]} { uplevel #0 [list source [file join $root scripts lib gro.tcl]] }
    gro::params $N
    if {$N > 31} { error "logic: the table's hex P holds at most 31 stages, not $N" }
    set lines [list "# gro_decode_table: scripts/lib/gro.tcl's decode (gro::decode) of frozen GRO states, N = $N;" \
                    "# generated by `tclsh scripts/lib/logic.tcl gro-table` (scripts/lib/logic.tcl, logic::gro_table): do not edit." \
                    "# columns: P (hex, bit i = P\[i\]) CA CB s g read (1: CA, 0: CB)"]
    set row {{bits ca cb} {
        set d [gro::decode $bits $ca $cb]
        set h 0
        for {set i [expr {[llength $bits] - 1}]} {$i >= 0} {incr i -1} { set h [expr {2 * $h + [lindex $bits $i]}] }
        format "%08x %d %d %d %d %d" $h $ca $cb [dict get $d s] [dict get $d g] [expr {[dict get $d which] eq "A"}]
    }}
    for {set s 0} {$s < 2 * $N} {incr s} {
        set b [gro::pattern $N $s]
        for {set ca 0} {$ca < 8} {incr ca} {
            for {set cb 0} {$cb < 8} {incr cb} { lappend lines [apply $row $b $ca $cb] }
        }
    }
    set seen [dict create]
    set k 0
    for {set s 0} {$s < 2 * $N} {incr s} {
        set b [gro::pattern $N $s]
        set f [expr {$s % $N}]
        for {set m 1} {$m < 256} {incr m} {
            set bb $b
            for {set j 0} {$j < 8} {incr j} {
                if {($m >> $j) & 1} {
                    set i [expr {($f - 4 + $j + 2 * $N) % $N}]
                    lset bb $i [expr {1 - [lindex $bb $i]}]
                }
            }
            set key [join $bb ""]
            if {[dict exists $seen $key]} { continue }
            dict set seen $key 1
            lappend lines [apply $row $bb [expr {$k % 8}] [expr {($k / 8) % 8}]]
            incr k
        }
    }
    return [join $lines \n]\n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argv ne "gro-table"} { puts stderr "usage: tclsh scripts/lib/logic.tcl gro-table > rtl/tb/gro_decode_table.txt"; exit 2 }
    puts -nonewline [logic::gro_table 31]
}

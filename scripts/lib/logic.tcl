# logic.tcl: the logic (rtl/) for the ngspice benches, through d_cosim and Icarus.
#
# A bench that instantiates spice/logic.sp:
#   logic::build $dir                 ;# compiles the RTL into $dir/iwagro_cosim.vvp (raises on error)
#   ... deck in $dir with [logic::include] and an X line with [logic::ports] and the presets ...
#   set log [spice::run $deck]
#   logic::check_log $log             ;# raises when the co-simulation did not load or mismatched
# Each bench compiles its own copy in its own run folder; nothing is shared or cached.

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # One module a file, leaves first; the d_cosim wrapper last.
    variable sources {rtl/gro_decode.sv rtl/pd.sv rtl/lockproc.sv rtl/iwagro_logic.sv}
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
# loads from ngspice's working folder. -trace adds one "logic_trace" line a CKR edge to the log.
proc logic::build {dir args} {
    variable root
    variable wrapper
    variable vvp
    set defines {}
    foreach a $args {
        switch -- $a {
            -trace  { lappend defines IWAGRO_TRACE }
            default { error "logic::build: unknown option $a" }
        }
    }
    file mkdir $dir
    return [logic::compile [file join $dir $vvp] iwagro_cosim \
                [concat [logic::sources] [list [file join $root $wrapper]]] $defines]
}

# The .include line of the subcircuit.
proc logic::include {} {
    variable root
    return ".include [file join $root spice logic.sp]"
}

# The subcircuit's nodes in order, named as the transistor blocks name them:
# VDD VSS CKR REF RSTN CNT5..0 P30..0 CA2..0 CB2..0 BAND4..0 FINE7..0 KICK CAL LOCK LOL.
proc logic::ports {{n 31}} {
    set p {VDD VSS CKR REF RSTN}
    for {set i 5} {$i >= 0} {incr i -1} { lappend p CNT$i }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend p P$i }
    foreach i {2 1 0} { lappend p CA$i }
    foreach i {2 1 0} { lappend p CB$i }
    for {set i 4} {$i >= 0} {incr i -1} { lappend p BAND$i }
    for {set i 7} {$i >= 0} {incr i -1} { lappend p FINE$i }
    return [concat $p {KICK CAL LOCK LOL}]
}

# An instance line: logic::instance Xlogic {band0 17 fine0 172 fcw 16 ...}. Unknown presets are
# an error; presets left out take the subcircuit's defaults.
proc logic::instance {name presets {nodes {}}} {
    if {![llength $nodes]} { set nodes [logic::ports] }
    set known {band0 fine0 fcw cntofs ktdc knorm settle acq vth}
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
    } {
        if {[regexp -line -- "^.*${pattern}.*\$" $text line]} {
            error "logic: the co-simulation failed: [string trim $line] (in $where)"
        }
    }
}

# The trace lines of a run built with -trace: a list of dicts t_ns ready tracking load phie eps dg
# fine band, one a CKR edge. Raises when there are none or one does not parse.
proc logic::trace {text} {
    set rows {}
    foreach line [split $text \n] {
        # ngspice's progress text ("Reference value : ...", no newline) may stand before it
        if {![regexp {logic_trace\s+(.*)$} $line -> rest]} { continue }
        set w [string trim $rest]
        if {[llength $w] != 9} { error "logic: trace line does not parse: $line" }
        foreach v $w {
            if {![string is double -strict $v]} { error "logic: trace line does not parse: $line" }
        }
        lassign $w t ready tracking load phie eps dg fine band
        lappend rows [dict create t_ns $t ready $ready tracking $tracking load $load \
                          phie $phie eps $eps dg $dg fine $fine band $band]
    }
    if {![llength $rows]} { error "logic: no trace lines in the log (was the RTL built with -trace?)" }
    return $rows
}

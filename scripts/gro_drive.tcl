# gro_drive.tcl: the gated ring's step against its wire loads and the size of its cells. A designing
# run for the wire-load study (the note "Wire loads doubled"), not a sign-off bench: it runs
# bench/gro_free.sp (the ring free running with its two counters) once for each pair of wire-load
# scale and cell scale, one deck at a time, and prints the ring's step and supply current.
#
#   tclsh scripts/gro_drive.tcl HEADER CELLS OUTDIR {WSCALE KSCALE} ...
#
# HEADER and CELLS: a corner's header and the leaf cells' netlist as signoff writes them into a run
# folder (header.spice, cells.spice). KSCALE multiplies the fins of the ring's input devices and
# enable switches (M1 to M6 of gro_cell and gro_cell1; the reset device M7 and gro_load as drawn),
# rounded to whole fins; 1 leaves the cells as drawn.
source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval gro_drive {
    variable N 31
    variable tstop 4.5e-9
}

# The cells' netlist with the ring cells' M1..M6 fins times k.
proc gro_drive::scaled {net k} {
    set out {}; set in ""
    foreach line [split $net \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} { set in $name }
        if {[regexp {^\.ends} $line]} { set in "" }
        if {$in in {gro_cell gro_cell1} && [regexp {^N?M([1-6])\s} $line] && [regexp {nfin=(\d+)} $line -> n]} {
            set m [expr {max(1, int(round($n * $k)))}]
            regsub {nfin=\d+} $line "nfin=$m" line
        }
        lappend out $line
    }
    return [join $out \n]
}

proc gro_drive::main {header cells outdir pairs} {
    variable N; variable tstop
    set f [open $cells]; set net [read $f]; close $f
    set f [open [file join $spice::root bench gro_free.sp]]; set tpl [read $f]; close $f
    set dir [spice::rundir [file normalize $outdir]]
    foreach pair $pairs {
        lassign $pair ws k
        set tag [string map {. p} "w${ws}_k${k}"]
        set cf [file join $dir cells_$tag.sp]
        set f [open $cf w]; puts $f [gro_drive::scaled $net $k]; close $f
        set deck [file join $dir gro_$tag.sp]
        set f [open $deck w]
        puts $f [string map [list @HEADER@ [file normalize $header] @CELLS@ $cf @WSCALE@ $ws @ROOT@ $spice::root \
            @TSTOP@ $tstop @TFROM@ 1.5e-9] $tpl]
        close $f
        set t0 [clock milliseconds]
        set log [spice::run $deck]
        set t6 [spice::value $log t6]
        set idd [spice::value $log idd]
        set step [expr {$t6 / 6.0 / (2 * $N) * 1e12}]
        puts [format "wire scale %s, cells x%s: ring period %.2f ps, step %.4f ps, supply current %.1f uA (%.1f s)" \
            $ws $k [expr {$t6 / 6.0 * 1e12}] $step [expr {-$idd * 1e6}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
}

gro_drive::main [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]

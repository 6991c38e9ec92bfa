# raw.tcl: read an ngspice binary rawfile of a transient run (real data) in place, without turning
# it into Tcl lists: the TDC benches write every time point of a long run (the ring's edges and the
# freezes need the simulator's own points, not a coarse grid) and read only what they measure.
#
#   raw::open_file PATH      -> a handle (dict): names, index, n (vectors), npts, data, off
#   raw::at R COL ROW        -> the value of column COL at row ROW (column 0 is time)
#   raw::row R T             -> the last row whose time is <= T (-1 before the first)
#   raw::sample R NAMES T    -> the named vectors at time T, linearly interpolated
#   raw::crossings R NAME LEVEL DIR T0 T1 -> the times in [T0, T1] where NAME crosses LEVEL
#                               (DIR rise, fall or both), linearly interpolated
#
# A file that is not a real binary transient rawfile, a missing vector or a time outside the run
# is an error. A run that ngspice cut short announces more points than it wrote: only the complete
# rows are read, and the caller sees the shorter run (it checks the final time itself).

namespace eval raw {}

proc raw::open_file {path} {
    if {![file exists $path]} { error "raw: no rawfile $path" }
    set f [open $path rb]
    set data [read $f]
    close $f
    set hdr_end [string first "Binary:\n" $data]
    if {$hdr_end < 0} { error "raw: $path has no binary section" }
    set hdr [encoding convertfrom iso8859-1 [string range $data 0 [expr {$hdr_end - 1}]]]
    if {![regexp -line {^No\. Variables:\s*(\d+)} $hdr -> nv]} { error "raw: $path: no variable count" }
    if {![regexp -line {^No\. Points:\s*(\d+)} $hdr -> np]} { error "raw: $path: no point count" }
    if {![regexp -line {^Flags:\s*real} $hdr]} { error "raw: $path: only real (transient) data is read" }
    set vpos [string first "Variables:\n" $hdr]
    if {$vpos < 0} { error "raw: $path: no variable list" }
    set names {}
    foreach line [lrange [split [string range $hdr [expr {$vpos + 11}] end] \n] 0 [expr {$nv - 1}]] {
        if {[llength $line] < 3} { error "raw: $path: unreadable variable line '$line'" }
        lappend names [string tolower [lindex $line 1]]
    }
    if {[llength $names] != $nv || [lindex $names 0] ne "time"} { error "raw: $path: the first vector is not time" }
    set off [expr {$hdr_end + 8}]
    set have [expr {([string length $data] - $off) / (8 * $nv)}]
    if {$have < $np} { set np $have }
    if {$np < 2} { error "raw: $path holds fewer than two points" }
    set index {}
    set i 0
    foreach n $names { dict set index $n $i; incr i }
    return [dict create names $names index $index n $nv npts $np data $data off $off]
}

proc raw::col {r name} {
    set name [string tolower $name]
    if {![dict exists $r index $name]} { error "raw: no vector $name in the run" }
    return [dict get $r index $name]
}

proc raw::at {r c i} {
    binary scan [dict get $r data] "@[expr {[dict get $r off] + 8 * ([dict get $r n] * $i + $c)}]q" v
    return $v
}

proc raw::tend {r} { return [raw::at $r 0 [expr {[dict get $r npts] - 1}]] }

proc raw::row {r t} {
    set lo 0
    set hi [expr {[dict get $r npts] - 1}]
    if {$t < [raw::at $r 0 0]} { return -1 }
    if {$t >= [raw::at $r 0 $hi]} { return $hi }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[raw::at $r 0 $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

proc raw::sample {r names t} {
    set i [raw::row $r $t]
    if {$i < 0 || $i >= [dict get $r npts] - 1} { error "raw: time $t s is outside the run" }
    set t0 [raw::at $r 0 $i]
    set t1 [raw::at $r 0 [expr {$i + 1}]]
    set w [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 0.0}]
    set out {}
    foreach n $names {
        set c [raw::col $r $n]
        set a [raw::at $r $c $i]
        set b [raw::at $r $c [expr {$i + 1}]]
        lappend out [expr {$a + $w * ($b - $a)}]
    }
    return $out
}

proc raw::crossings {r name level dir t0 t1} {
    if {$dir ni {rise fall both}} { error "raw: crossing direction '$dir' is not rise, fall or both" }
    set c [raw::col $r $name]
    set i [raw::row $r $t0]
    if {$i < 0} { set i 0 }
    set np [dict get $r npts]
    set out {}
    set tp [raw::at $r 0 $i]
    set vp [raw::at $r $c $i]
    for {incr i} {$i < $np} {incr i} {
        if {$tp > $t1} break
        set t [raw::at $r 0 $i]
        set v [raw::at $r $c $i]
        set up [expr {$vp < $level && $v >= $level}]
        set dn [expr {$vp >= $level && $v < $level}]
        if {($up && $dir ne "fall") || ($dn && $dir ne "rise")} {
            set tc [expr {$tp + ($level - $vp) / ($v - $vp) * ($t - $tp)}]
            if {$tc >= $t0 && $tc <= $t1} { lappend out $tc }
        }
        set tp $t
        set vp $v
    }
    return $out
}

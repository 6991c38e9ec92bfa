# dco_mm.tcl: the `dco_mm` sign-off bench: the DCO's range under threshold mismatch.
# The specification asks for 3.0 to 4.5 GHz at every corner (the transistor DCO bench) and takes
# mismatch as a threshold offset of 15 mV sigma (section "Passives, parasitics and mismatch"). The
# `dco` bench judges the range with nominal transistors; here every FinFET of the oscillator draws
# an offset: each FinFET line of the seven cells that the deck holds (dco::cells_needed, the
# bench's `cell` list: dco_bias, dco_stage's ring inverters, latches, kick device and header,
# dco_band, dco_fine, dco_fdec, ckvbuf and outbuf), each instance its own. A FinFET line in any
# other subcircuit, or outside one, is an error, and so is one of the seven with no FinFET line:
# a cell renamed or lost must not go unmismatched unseen.
#
# Each seed is one deck (scripts/lib/dco.tcl's dco::deck: DCO, bias and both buffers with the dco
# bench's loads, bench/dco_run.sp) with the corner header's `.option seed=` replaced: band 0 /
# fine 511 held from the operating point, read settled; then band 31 / fine 0 read jump_ns after
# the jump. Per seed it prints both frequencies, the supply current, VBP and the ring rail, and
# whether the seed misses 3.0 to 4.5 GHz; then the figures f_high_min_ghz (the least reading at
# (0, 511) over the seeds), f_low_max_ghz (the greatest at (31, 0)) and seeds_missing.
#
# At a corner with a fixed die (mm::fixed: ss), one more deck holds a die whose offsets are given
# device by device on the bias and the header (every other device none): a die of ordinary
# offsets that stopped below 4.5 GHz at (0, 511) at ss, 125 C on the DCO's first ring (the note
# "The DCO's top end under mismatch at ss, 125 C"). dco_stage takes the header's offsets as
# subcircuit parameters, and a copy of spice/dco.sp in the die's folder passes each ring stage
# its own; the deck includes that copy in place of spice/dco.sp. Before its transient two
# operating points (the die's and the nominal design's) print VBP and the ring rail side by side,
# and ngspice's own delvtrand of every named device is read back and compared with the list.
# The die prints f_high_fixed_ghz (its reading at (0, 511)) and logs its (31, 0).
#
# One deck at a time (design review R29). A seed or the fixed die whose deck fails, or whose
# window holds no whole period even at the longest window, is reported, the rest are still run,
# and the bench then exits 1 with no figure: a figure is never taken over fewer seeds than the
# list.
#
#   tclsh scripts/dco_mm.tcl      the bench (through signoff: signoff sim signoff/iwagro.toml dco_mm --corner C)

source [file join [file dirname [info script]] lib dco.tcl]

namespace eval mm {
    variable span_lo 3.0e9
    variable span_hi 4.5e9
    # the specification's mismatch: a threshold offset of 15 mV sigma
    variable sigma 0.015
    # fixed seeds: fourteen at the typical corner, six at the fast one, twenty at the slow one,
    # where the high end has least room: on the DCO's first ring two dice in sixteen read below
    # 4.5 GHz at (0, 511), 125 C, a tail that six seeds missed
    variable seeds {tt {101 202 303 404 505 606 707 808 909 1010 1111 1212 1313 1414}
                    ss {101 202 303 404 505 606 707 808 909 1010 1111 1212 1313 1414 1515 1616 1717 1818 1919 2020}
                    ff {101 202 303 404 505 606}}
    # The fixed die by corner: at ss the die of that note, its offsets (delvtrand, in mV) on the
    # bias's FinFETs by name, and on the header's (dco_stage's M1 and M2, gate VBP) by ring stage,
    # the dco's instances xs0 to xs3 (spice/dco.sp); every other device takes none. An ordinary
    # draw of the specification's mismatch: rms 16 mV, the largest 28 mV.
    variable fixed {ss {
        dco_bias {MA1 19.31 MA2 -17.01 M1 17.84 MB1 6.30 MB2 -13.01 Mf -15.92 Md 27.87 M3 -10.16
                  M4 -17.47 M5 10.30 M7 9.38 M8 -17.59 M9 -24.30 Mx1 -11.81 Mx2 11.92}
        dco_stage {xs0 {M1 -22.30 M2 -5.99} xs1 {M1 -28.40 M2 -7.35} xs2 {M1 -5.29 M2 -16.07}
                   xs3 {M1 3.09 M2 -15.31}}}}
    # From the operating point VBP is held by 1 nF until vbp_hold_ns (the dco bench's short hold:
    # the ring's start would otherwise kick it), and (0, 511) is read from prelude_ns, as the dco
    # bench reads its drift decks; (31, 0) jump_ns after the jump to it (the dco bench's settle
    # after a large jump).
    variable vbp_hold_ns 1.0
    variable prelude_ns 2.5
    variable jump_ns 4.0
    # Windows: win_periods periods of the floor frequency, read over one whole period (dco::deck's
    # read cross: from the window's first zero crossing to its third), so that any ring at or above
    # the floor reads one. A mismatched bias moves the ring by a factor of two or more (0.25 to
    # 6.9 GHz at tt, band 11, in the note "DCO bias: with 15 mV of threshold mismatch it leaves its
    # operating point"), so the first deck's windows serve down to 0.6 GHz; a window that holds no
    # whole period is never read: the seed (or the fixed die) runs again with the next floor's
    # longer windows, and after the last it fails.
    variable floors {0.6e9 0.15e9}
    variable win_periods 1.6
    # Steps: 55 a cycle at the deck's top frequency (dco::deck), first f_top; a seed that reads
    # above the top runs again with step_margin times its reading as the top.
    variable f_top 10.0e9
    variable step_margin 1.05
    # the most decks a seed may take (the window's two floors and one finer step)
    variable max_decks 4
}

# The fixed seeds of a corner.
proc mm::seeds {corner} {
    variable seeds
    if {![dict exists $seeds $corner]} { error "dco_mm: no seed list for corner $corner (only [join [dict keys $seeds] {, }])" }
    return [dict get $seeds $corner]
}

# The pick of spice::mismatch_netlist for this bench (called on FinFET lines only): every FinFET
# of the deck's seven cells (dco::cells_needed). One in any other subcircuit, or outside one, is an
# error: the bench's netlist holds these cells alone, and a device it does not know must not go
# without an offset unseen.
proc mm::pick {sub line} {
    if {[string tolower $sub] in [dco::cells_needed]} { return 1 }
    if {$sub eq ""} { error "dco_mm: a FinFET line outside any subcircuit: [lindex $line 0]" }
    error "dco_mm: a FinFET line in subcircuit $sub, not one of the bench's cells [join [dco::cells_needed] {, }]: [lindex $line 0]"
}

# The bench's netlist: src with an offset on every FinFET of the seven cells (mm::pick) in dst.
# Returns the count of FinFET lines given one by cell, in the order of dco::cells_needed; a cell
# that gives none, or a count from any other subcircuit, is an error.
proc mm::netlist {src dst sigma} {
    lassign [spice::mismatch_netlist [spice::slurp $src] $sigma mm::pick] text - c
    set n [dict create]
    dict for {sub k} $c { dict incr n [string tolower $sub] $k }
    set out [dict create]
    set none {}
    foreach cell [dco::cells_needed] {
        if {![dict exists $n $cell]} { lappend none $cell; continue }
        dict set out $cell [dict get $n $cell]
        dict unset n $cell
    }
    if {[dict size $n]} { error "dco_mm: FinFETs of [join [dict keys $n] {, }] were given an offset" }
    if {[llength $none]} { error "dco_mm: no FinFET line in [join $none {, }] in $src: a cell renamed or lost" }
    set f [open $dst w]; puts $f $text; close $f
    return $out
}

# ---- the fixed die

# The fixed die of a corner ("" where there is none).
proc mm::fixed {corner} {
    variable fixed
    return [expr {[dict exists $fixed $corner] ? [dict get $fixed $corner] : ""}]
}

# A device's offset in volts, for a netlist, from mV.
proc mm::volts {mv} { return [format %.5f [expr {$mv / 1000.0}]] }

# The subcircuit parameter that carries a header device's offset in dco_stage.
proc mm::param {dev} { return dvt_[string tolower $dev] }

# The header devices of a die: the names that every ring stage sets (each stage the same).
proc mm::header_devs {die} {
    set stages [dict get $die dco_stage]
    if {![dict size $stages]} { error "dco_mm: the fixed die names no ring stage" }
    set devs [dict keys [lindex $stages 1]]
    dict for {inst v} $stages {
        if {[lsort [string tolower [dict keys $v]]] ne [lsort [string tolower $devs]]} {
            error "dco_mm: the fixed die's stage $inst sets [join [dict keys $v] {, }], not [join $devs {, }] as the others"
        }
    }
    return $devs
}

# Whether a netlist line's device is dev: its name, or its name with the N that signoff puts before
# a FinFET's (the kit's BSIM-CMG is an OSDI device, and ngspice takes those on N lines).
proc mm::is_dev {line dev} {
    set f [lindex [split [string trim $line]] 0]
    return [expr {[string equal -nocase $f $dev] || [string equal -nocase $f N$dev]}]
}

# The index of the last line of the statement that starts at line i (its "+" continuations).
proc mm::stmt_end {lines i} {
    while {$i + 1 < [llength $lines] && [string match "+*" [string trimleft [lindex $lines [expr {$i + 1}]]]]} { incr i }
    return $i
}

# The fixed die's leaf-cell netlist, from the nominal netlist's text: each of the bias's named
# FinFETs with its offset, dco_stage with a parameter a header device (default 0) and each header
# device's offset from it; no other line changes. Each named device must be found exactly once, as
# a FinFET line of its cell, a header device with its gate (third field) on VBP, and the netlist
# must carry no offset before: a renamed or moved device must not silently lose its offset.
# Returns {text T names N}: the text, and each named device's line name by "cell device"
# ("dco_bias MA1" NMA1).
proc mm::fixed_netlist {text die} {
    set bias [dict get $die dco_bias]
    set hdr [mm::header_devs $die]
    if {[regexp -nocase -line {^.*delvtrand.*$} $text line]} { error "dco_mm: the nominal netlist already carries an offset: $line" }
    set lines [split $text \n]
    set seen [dict create]
    set names [dict create]
    set heads {}
    set bad {}
    set sub ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set sub [string tolower $name]
            if {$sub eq "dco_stage"} { lappend heads [mm::stmt_end $lines $i] }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set sub ""; continue }
        if {![regexp -nocase {^\s*n\S*\s.*\s[np]mos_\S+} $line]} { continue }
        switch -- $sub {
            dco_bias {
                foreach {dev mv} $bias {
                    if {![mm::is_dev $line $dev]} { continue }
                    dict lappend seen "dco_bias $dev" $i
                    dict set names "dco_bias $dev" [lindex [regexp -all -inline {\S+} $line] 0]
                    lset lines $i "$line delvtrand=[mm::volts $mv]"
                }
            }
            dco_stage {
                foreach dev $hdr {
                    if {![mm::is_dev $line $dev]} { continue }
                    dict lappend seen "dco_stage $dev" $i
                    dict set names "dco_stage $dev" [lindex [regexp -all -inline {\S+} $line] 0]
                    set gate [lindex [regexp -all -inline {\S+} $line] 2]
                    if {![string equal -nocase $gate VBP]} { lappend bad "dco_stage's $dev has its gate on $gate, not VBP: not the header" }
                    lset lines $i "$line delvtrand=\{[mm::param $dev]\}"
                }
            }
        }
    }
    foreach key [concat [lmap {d -} $bias {list dco_bias $d}] [lmap d $hdr {list dco_stage $d}]] {
        set k [expr {[dict exists $seen $key] ? [llength [dict get $seen $key]] : 0}]
        if {$k != 1} { lappend bad "[lindex $key 0]'s [lindex $key 1] found $k times as a FinFET line, not once" }
    }
    if {[llength $heads] != 1} { lappend bad ".subckt dco_stage found [llength $heads] times, not once" }
    if {[llength $bad]} { error "dco_mm: the fixed die's netlist: [join $bad {; }]" }
    set i [lindex $heads 0]
    lset lines $i "[lindex $lines $i] [join [lmap d $hdr {format %s=0 [mm::param $d]}] { }]"
    return [dict create text [join $lines \n] names $names]
}

# The fixed die's copy of the DCO's netlist (spice/dco.sp's text): each ring stage named in the die
# (an instance of dco_stage inside .subckt dco) passes its header devices' offsets. Each stage
# must be found exactly once, as a dco_stage instance.
proc mm::fixed_top {text die} {
    set hdr [mm::header_devs $die]
    set lines [split $text \n]
    set seen [dict create]
    set bad {}
    set sub ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set sub [string tolower $name]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set sub ""; continue }
        if {$sub ne "dco"} { continue }
        set f [lindex [split [string trim $line]] 0]
        dict for {inst v} [dict get $die dco_stage] {
            if {![string equal -nocase $f $inst]} { continue }
            dict lappend seen $inst $i
            set j [mm::stmt_end $lines $i]
            set sc [lindex [regexp -all -inline {[^\s+]\S*} [join [lrange $lines $i $j] " "]] end]
            if {![string equal -nocase $sc dco_stage]} { lappend bad "$inst is an instance of $sc, not of dco_stage" }
            set vals [dict create]
            dict for {d mv} $v { dict set vals [string tolower $d] $mv }
            lset lines $j "[lindex $lines $j] [join [lmap d $hdr {format %s=%s [mm::param $d] [mm::volts [dict get $vals [string tolower $d]]]}] { }]"
        }
    }
    foreach inst [dict keys [dict get $die dco_stage]] {
        set k [expr {[dict exists $seen $inst] ? [llength [dict get $seen $inst]] : 0}]
        if {$k != 1} { lappend bad "the ring stage $inst found $k times in .subckt dco, not once" }
    }
    if {[llength $bad]} { error "dco_mm: the fixed die's DCO netlist: [join $bad {; }]" }
    return [join $lines \n]
}

# A deck's text with the line ".include old" as ".include new": the line must be found exactly once.
proc mm::swap_include {text old new} {
    set lines [split $text \n]
    set at [lsearch -all -exact [lmap l $lines {string trim $l}] ".include $old"]
    if {[llength $at] != 1} { error "dco_mm: the line \".include $old\" found [llength $at] times in the deck, not once" }
    return [join [lreplace $lines $at $at ".include $new"] \n]
}

# The same on a written deck, in place (dco::deck writes the deck that includes spice/dco.sp).
proc mm::swap_deck {old new deck} {
    set text [mm::swap_include [spice::slurp $deck] $old $new]
    set f [open $deck w]; puts -nonewline $f $text; close $f
}

# The vector a device's delvtrand is read from: ngspice's flattened name, the device's first
# letter, the instance path, the device's name as the netlist spells it ("@n.xbias.nma1[delvtrand]").
proc mm::dev_vector {path name} {
    set name [string tolower $name]
    return "@[string index $name 0].$path.$name\[delvtrand\]"
}

# An operating-point deck from a bench deck's text: its transient and measures left out, a control
# block that takes the operating point and prints vbp_op and vr_op, and each vector in reads (a
# dict name -> vector) as name. The deck must hold one .tran line and end with .end. The operating
# point is the first point of a transient of 2 ps: ngspice's `op` alone found none for the
# nominal design with the ring at 190/143 fins at ss, 125 C ("trouble with node xbias.ma"), where
# the transient's own start, which the bench's decks take, finds it (VBP 0.2282 V).
proc mm::op_text {text reads} {
    set lines [split [string trimright $text] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} { error "dco_mm: the deck does not end with .end" }
    set lines [lrange $lines 0 end-1]
    set k [llength [lsearch -all -regexp $lines {^\.tran\s}]]
    if {$k != 1} { error "dco_mm: the deck holds $k .tran lines, not one" }
    set lines [lsearch -all -inline -not -regexp $lines {^\.(tran|meas)\s}]
    lappend lines "* the operating point alone, at the deck's first code (the transient starts from it)" \
        .control "tran 1p 2p" "let vbp_op = v(VBP)\[0\]" "let vr_op = v(xdco.VR)\[0\]" "print vbp_op vr_op"
    dict for {name vec} $reads { lappend lines "let $name = $vec" "print $name" }
    lappend lines "rusage time" quit .endc .end
    return "[join $lines \n]\n"
}

# A window of win_periods periods at frequency f_hz, in ns.
proc mm::window_ns {f_hz} {
    if {!($f_hz > 0)} { error "dco_mm: no window for a frequency of $f_hz" }
    return [format %.4f [expr {1e9 * $mm::win_periods / $f_hz}]]
}

# The deck's two segments for a floor frequency: (0, 511) from the prelude, (31, 0) after jump_ns.
proc mm::segs {floor_hz} {
    set w [mm::window_ns $floor_hz]
    return [list [list 0 $dco::fine_max $w 0.0 1] [list 31 0 $w $mm::jump_ns 1]]
}

# The readings of a finished deck: list of {band fine f_hz vr_v idd_a vdd_v n vbp_v}, a row a
# segment. A window in which the read found no whole period (its tp_i failed: the ring ran below
# the window's floor there, or stopped) raises an error with errorcode {DCO_MM SHORT}, and never
# yields a figure; so does nothing else. Any other failure of the run is a plain error.
proc mm::read {log segs} {
    if {$log eq ""} { error "dco_mm: the deck left no log" }
    set short {}
    set i 0
    foreach sg $segs {
        if {[regexp -line -- "^\\s*tp_$i\\s*=\\s*failed" $log]} {
            lappend short [format "window %d (band %d, fine %d, %s ns)" $i [lindex $sg 0] [lindex $sg 1] [lindex $sg 2]]
        }
        incr i
    }
    if {[llength $short]} {
        foreach pattern {{Timestep too small} {aborted} {[Ff]atal}} {
            if {[regexp -line -- "^.*${pattern}.*\$" $log line]} { error "dco_mm: the run failed: [string trim $line]" }
        }
        return -code error -errorcode {DCO_MM SHORT} "dco_mm: [join $short {; }] held no whole period"
    }
    spice::check_log $log
    set rows {}
    set i 0
    foreach r [dco::results_cross $log $segs] {
        lappend rows [concat $r [spice::value $log vbp_$i]]
        incr i
    }
    return $rows
}

# What the next deck of a seed or the fixed die (who, for the messages: "seed 101") takes after one
# that failed to read, from its floor index k and top frequency fmax_hz: why short (a window held
# no whole period): the next floor, or the refusal after the last; why fast (the deck read f_hz
# above its top): the same windows at a top of step_margin times f_hz. Returns {k fmax_hz}.
proc mm::retry {who k fmax_hz why {f_hz ""}} {
    variable floors
    switch -- $why {
        short {
            if {$k + 1 >= [llength $floors]} {
                error [format "dco_mm: %s: a window of %s ns (%.2f GHz at %g periods) held no whole period: the ring is slower or stopped; no figure from it" \
                           $who [mm::window_ns [lindex $floors $k]] [expr {[lindex $floors $k] / 1e9}] $mm::win_periods]
            }
            return [list [expr {$k + 1}] $fmax_hz]
        }
        fast {
            if {!($f_hz > $fmax_hz)} { error "dco_mm: $who: $f_hz Hz is not above the deck's top $fmax_hz Hz" }
            return [list $k [expr {$mm::step_margin * $f_hz}]]
        }
        default { error "dco_mm: no retry for $why" }
    }
}

# The figures over the seeds' readings, rows {seed f_high_hz f_low_hz}: the least f at (0, 511),
# the greatest at (31, 0) and the seeds that miss lo to hi (f_high below hi or f_low above lo).
# Returns {f_high_min F f_low_max F missing {seed ...}}.
proc mm::figures {rows lo hi} {
    if {![llength $rows]} { error "dco_mm: no seed to take figures over" }
    set fh {}; set fl {}; set miss {}
    foreach r $rows {
        lassign $r seed h l
        if {!($h > 0 && $l > 0)} { error "dco_mm: seed $seed has no frequency" }
        lappend fh $h
        lappend fl $l
        if {$h < $hi || $l > $lo} { lappend miss $seed }
    }
    return [dict create f_high_min [tcl::mathfunc::min {*}$fh] f_low_max [tcl::mathfunc::max {*}$fl] missing $miss]
}

# What a seed misses, in words ("" when it meets lo to hi).
proc mm::misses {h l lo hi} {
    set m {}
    if {$h < $hi} { lappend m [format "(0, 511) below %.1f GHz" [expr {$hi / 1e9}]] }
    if {$l > $lo} { lappend m [format "(31, 0) above %.1f GHz" [expr {$lo / 1e9}]] }
    return [join $m {, }]
}

# The decks of one seed or of the fixed die (who names it in the messages), one at a time, until
# one reads, in the run folder dir with ctx's header and netlist. edit, if given, is a command
# prefix called with each written deck's path before it runs. Returns the rows of mm::read.
proc mm::decks {ctx dir who {edit {}}} {
    variable secs
    set k 0
    set fmax $mm::f_top
    for {set n 1} {$n <= $mm::max_decks} {incr n} {
        set segs [mm::segs [lindex $mm::floors $k]]
        set d [dco::deck $ctx $dir $segs [list tag range$n read cross buffers 0 prelude_ns $mm::prelude_ns \
                                            vbp_hold_ns $mm::vbp_hold_ns fmax_hz $fmax avg {vbp VBP}]]
        if {[llength $edit]} { {*}$edit $d }
        set rc [catch {spice::run_parallel [list $d] 1} err]
        set log [spice::slurp [file rootname $d].log]
        set el [lindex [spice::cost $d $log] 0]
        if {$el ne ""} { set secs [expr {$secs + $el}] }
        if {$rc && [string match "*ngspice exited*" $err]} { error "dco_mm: $who: $err" }
        if {[catch {mm::read $log $segs} rows opts]} {
            if {[dict get $opts -errorcode] ne {DCO_MM SHORT}} { error "dco_mm: $who: $rows" }
            spice::say "$who: $rows; again with longer windows"
            lassign [mm::retry $who $k $fmax short] k fmax
            continue
        }
        set top [tcl::mathfunc::max {*}[lmap r $rows {lindex $r 2}]]
        if {$top > $fmax} {
            spice::say [format "%s: read %.4f GHz, above the deck's top of %.4f GHz (fewer than %d steps a cycle); again with finer steps" \
                            $who [expr {$top / 1e9}] [expr {$fmax / 1e9}] $dco::steps_per_cycle]
            lassign [mm::retry $who $k $fmax fast $top] k fmax
            continue
        }
        return $rows
    }
    error "dco_mm: $who: no reading after $mm::max_decks decks"
}

# One seed: the corner header with its seed, then its decks. Returns the rows of mm::read.
proc mm::seed {ctx base cells seed} {
    set dir [spice::rundir [file join $base s$seed]]
    set f [open [file join $dir header.spice] w]
    puts -nonewline $f [spice::seeded_header [spice::slurp [dict get $ctx header]] $seed keep]
    close $f
    return [mm::decks [dict replace $ctx header [file join $dir header.spice] netlist $cells] $dir "seed $seed"]
}

# What the fixed die's operating-point deck reads back from ngspice: a dict name -> {vector, the
# offset set in V, the device}, each bias device in xbias and each header device in each ring
# stage in xdco (the deck's instances, bench/dco_run.sp), by its name in the netlist (names, from
# mm::fixed_netlist).
proc mm::fixed_reads {names die} {
    set nm [dict create]
    dict for {key name} $names { dict set nm [string tolower $key] $name }
    set out [dict create]
    set k 0
    foreach {dev mv} [dict get $die dco_bias] {
        dict set out dvt_$k [list [mm::dev_vector xbias [dict get $nm [string tolower "dco_bias $dev"]]] [mm::volts $mv] "dco_bias $dev"]
        incr k
    }
    dict for {inst v} [dict get $die dco_stage] {
        dict for {dev mv} $v {
            dict set out dvt_$k [list [mm::dev_vector xdco.$inst [dict get $nm [string tolower "dco_stage $dev"]]] [mm::volts $mv] "$inst $dev"]
            incr k
        }
    }
    return $out
}

# The read-back check: each offset ngspice printed in log against the one set (reads from
# mm::fixed_reads); one missing or off by more than 1 uV is an error. Returns how many agree.
proc mm::check_reads {log reads} {
    set bad {}
    dict for {name r} $reads {
        lassign $r vec want dev
        if {[catch {spice::value $log $name} got]} { lappend bad "$dev: no value ($vec)"; continue }
        if {abs($got - $want) > 1e-6} { lappend bad "$dev: [format %.5f $got] V, not $want" }
    }
    if {[llength $bad]} { error "dco_mm: the fixed die's offsets in ngspice: [join $bad {; }]" }
    return [dict size $reads]
}

# Total analysis time of an operating-point deck's log (its rusage line), "" where absent.
proc mm::op_secs {log} {
    if {[regexp -line {Total analysis time \(seconds\) = ([0-9.]+)} $log -> s]} { return $s }
    return ""
}

# The fixed die: its netlist and its copy of the DCO's in the folder `fixed`, the two operating
# points and the read-back, then its decks. Returns the rows of mm::read.
proc mm::fixed_die {ctx base die} {
    variable secs
    set dir [spice::rundir [file join $base fixed]]
    set fn [mm::fixed_netlist [spice::slurp [dict get $ctx netlist]] $die]
    set cells [file join $dir cells_fixed.spice]
    set f [open $cells w]; puts $f [dict get $fn text]; close $f
    set top_src [file join $spice::root spice dco.sp]
    set top [file join $dir dco_fixed.sp]
    set f [open $top w]; puts -nonewline $f [mm::fixed_top [spice::slurp $top_src] $die]; close $f
    set hdr [join [lmap {inst v} [dict get $die dco_stage] {
        format "%s %s" $inst [join [lmap {d mv} $v {format "%s %+.2f" $d $mv}] " / "]}] ", "]
    spice::say "fixed die: delvtrand in mV on dco_bias [join [lmap {d mv} [dict get $die dco_bias] {format "%s %+.2f" $d $mv}] {, }]; on the header (dco_stage's [join [mm::header_devs $die] { and }], subcircuit parameters) $hdr; every other FinFET none; netlist $cells, DCO $top"
    # The operating points, die and nominal, from the deck the die's transient starts with: VBP
    # and the ring rail side by side, and every named device's delvtrand as ngspice holds it.
    set c [dict replace $ctx netlist $cells]
    set d [dco::deck $c $dir [mm::segs [lindex $mm::floors 0]] [list tag op_fixed read cross buffers 0 \
            prelude_ns $mm::prelude_ns vbp_hold_ns $mm::vbp_hold_ns avg {vbp VBP}]]
    set text [mm::swap_include [spice::slurp $d] $top_src $top]
    set reads [mm::fixed_reads [dict get $fn names] $die]
    set op [dict create]
    foreach {tag deck rd} [list fixed $text [dict map {k v} $reads {lindex $v 0}] \
                               nominal [mm::swap_include [mm::swap_include $text $top $top_src] $cells [dict get $ctx netlist]] {}] {
        set path [file join $dir op_$tag.sp]
        set f [open $path w]; puts -nonewline $f [mm::op_text $deck $rd]; close $f
        if {[catch {spice::run $path} log]} { error "dco_mm: the fixed die's $tag operating point: $log" }
        set s [mm::op_secs $log]
        if {$s ne ""} { set secs [expr {$secs + $s}] }
        dict set op $tag [dict create log $log vbp [spice::value $log vbp_op] vr [spice::value $log vr_op] secs [expr {$s eq "" ? "?" : $s}]]
    }
    set n [mm::check_reads [dict get $op fixed log] $reads]
    spice::say [format "fixed die, operating point at (0, %d): VBP %.4f V against %.4f V nominal, ring rail %.4f V against %.4f V; ngspice's delvtrand on the %d named devices read back as set (%s and %s s of ngspice)" \
                    $dco::fine_max [dict get $op fixed vbp] [dict get $op nominal vbp] [dict get $op fixed vr] [dict get $op nominal vr] \
                    $n [dict get $op fixed secs] [dict get $op nominal secs]]
    return [mm::decks $c $dir "the fixed die" [list mm::swap_deck $top_src $top]]
}

# One log line of a seed's or the fixed die's readings (rows of mm::read), with what it misses.
proc mm::say_rows {who rows} {
    lassign [lindex $rows 0] - - fh vr_h idd_h - - vbp_h
    lassign [lindex $rows 1] - - fl vr_l idd_l - - vbp_l
    set m [mm::misses $fh $fl $mm::span_lo $mm::span_hi]
    spice::say [format "%s: (0, 511) %.4f GHz, (31, 0) %.4f GHz; VDD current %.3f / %.3f mA, VBP %.4f / %.4f V, ring rail %.4f / %.4f V (at (0, 511) / (31, 0)); %s" \
                    $who [expr {$fh / 1e9}] [expr {$fl / 1e9}] [expr {1e3 * $idd_h}] [expr {1e3 * $idd_l}] \
                    $vbp_h $vbp_l $vr_h $vr_l [expr {$m eq "" ? "meets 3.0 to 4.5 GHz" : "MISSES: $m"}]]
    return [list $fh $fl]
}

proc mm::main {} {
    variable secs 0.0
    set ctx [spice::context]
    set corner [dict get $ctx corner]
    set seeds [mm::seeds $corner]
    set die [mm::fixed $corner]
    set t_start [clock seconds]
    set base [spice::rundir [file join [dict get $ctx dir] dco_mm]]
    spice::say "dco_mm bench at $corner: vdd [dict get $ctx vdd] V, [dict get $ctx temp] C, rscale [dict get $ctx rscale], cscale [dict get $ctx cscale], wscale [dict get $ctx wscale]; one deck at a time"
    set cells [file join $base cells_mm.spice]
    set n [mm::netlist [dict get $ctx netlist] $cells $mm::sigma]
    set total [tcl::mathop::+ {*}[dict values $n]]
    spice::say [format "mismatch: delvtrand agauss sigma %g mV on every FinFET line of the DCO's cells, %d lines: %s (each instance draws its own: dco_stage's four times); seeds %s (the corner header's .option seed replaced)%s" \
                    [expr {1000 * $mm::sigma}] $total [join [lmap {c k} $n {format "%s %d" $c $k}] {, }] [join $seeds {, }] \
                    [expr {$die eq "" ? "; no fixed die at $corner" : "; and the fixed die"}]]
    spice::say [format "each deck: VBP held from the operating point to %g ns, (0, %d) read from %g ns, (31, 0) read %g ns after the jump, windows of %g periods at %.2f GHz read over one period, steps of 55 a cycle at %.1f GHz (2.5 ps at most)" \
                    $mm::vbp_hold_ns $dco::fine_max $mm::prelude_ns $mm::jump_ns $mm::win_periods [expr {[lindex $mm::floors 0] / 1e9}] [expr {$mm::f_top / 1e9}]]
    set failed {}
    # the fixed die first: a netlist or read-back error shows before the seeds' decks
    if {$die ne ""} {
        if {[catch {mm::fixed_die $ctx $base $die} r]} {
            spice::say "the fixed die: not read: [lindex [split $r \n] 0]"
            lappend failed "the fixed die"
        } else {
            lassign [mm::say_rows "fixed die" $r] fixed_h fixed_l
        }
    }
    set rows {}
    foreach seed $seeds {
        if {[catch {mm::seed $ctx $base $cells $seed} r]} {
            spice::say "seed $seed: not read: [lindex [split $r \n] 0]"
            lappend failed "seed $seed"
            continue
        }
        lassign [mm::say_rows [format "seed %4d" $seed] $r] fh fl
        lappend rows [list $seed $fh $fl]
    }
    spice::say [format "bench time: %d s; ngspice's elapsed time over the decks, one at a time: %.1f s (%.2f CPU-minutes)" \
                    [expr {[clock seconds] - $t_start}] $secs [expr {$secs / 60.0}]]
    if {[llength $failed]} { error "dco_mm: [join $failed {, }] not read: no figure over fewer than the [llength $seeds] seeds[expr {$die eq "" ? "" : " and the fixed die"}]" }
    set fig [mm::figures $rows $mm::span_lo $mm::span_hi]
    spice::figure f_high_min_ghz [expr {[dict get $fig f_high_min] / 1e9}] %.4f
    spice::figure f_low_max_ghz [expr {[dict get $fig f_low_max] / 1e9}] %.4f
    spice::figure seeds_missing [llength [dict get $fig missing]] %d
    if {[llength [dict get $fig missing]]} {
        spice::say "seeds that miss 3.0 to 4.5 GHz: [join [dict get $fig missing] {, }] ([llength [dict get $fig missing]] of [llength $seeds])"
    }
    if {$die ne ""} {
        spice::figure f_high_fixed_ghz [expr {$fixed_h / 1e9}] %.4f
        spice::say [format "fixed die: (0, 511) %.4f GHz, (31, 0) %.4f GHz" [expr {$fixed_h / 1e9}] [expr {$fixed_l / 1e9}]]
    }
}

# tests/dco_mm.test sources this file for its procedures only.
if {[info exists ::dco_mm_no_main]} { return }
spice::main { mm::main }

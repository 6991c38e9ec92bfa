# modelmeas.tcl: measurements of the transistor blocks at the bench's corner that the behavioural
# model is fitted to (bench `model`; bench `loop` runs the same procedures). Each bench runs them
# itself, in its own run folder: code is shared, results never are.
#
#   modelmeas::dco CTX DIR    DCO (with bias and buffers): band table, fine gain, supply gain
#   modelmeas::tdc CTX DIR    TDC (input stage, ring, counters), nominal transistors: the mean code
#                             at four REF-to-RT windows, fitted to step, offset and bow
#
# Both print what they measured ("#" lines) with the deck that measured it, and raise an error when
# a run fails or a figure cannot be formed.

package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] dco.tcl]
source [file join [file dirname [info script]] gro.tcl]
source [file join [file dirname [info script]] modelfit.tcl]

namespace eval modelmeas {
    # DCO: bands at the mid fine code for the table's fit, which passes through each (bands 0 and 1
    # both: FCW 18's band search decides between them at ss, -40 C), and at bands 8 and 24, left out
    # of it, the mid code that checks the table between measured bands. The fine codes for the fine
    # gain at three bands: the top band, whose fine range decides whether the top target is reached,
    # and 8 and 24; the gain differs from band to band and the model takes it linearly between them.
    variable fit_bands {0 1 5 10 15 20 25 31}
    variable check_bands {8 24}
    variable fine_bands {0 8 24}
    variable dv 0.02            ;# supply step for the supply gain, V
    variable kv_bands {8 24}
    # After a change of band (a 12 % step of the frequency) the ring's frequency settles with a time
    # constant of about 1.1 ns (its rail and bias): 0.3 ns after the change it read 0.18 % fast, 2.1
    # ns after 0.04 %, 3.9 ns after 0.008 % (band 4 to 8 at tt, docs/notes/model-fine-split.md). So
    # every segment that follows a change of band, or the fine code's swing from one end to mid,
    # waits before its window: jump_settle_ns where a fine step or the supply gain is read from it
    # (mid code of the fine bands, the supply-gain deck), band_settle_ns for the table's bands (0.02 %
    # left, under the cubic fit's own error), swing_settle_ns for the top fine code after mid + 32
    variable jump_settle_ns 3.5
    variable band_settle_ns 2.5
    variable swing_settle_ns 2.0
    # TDC: REF u ps before a CKV edge gives the window W = T + u; n conversions a window
    variable tdc_u {30 95 160 225}
    variable tdc_n 6
    variable tdc_T 250.0        ;# CKV period, ps (4 GHz)
    variable tdc_tmax 2p        ;# largest time step (docs/notes/tdc-sim-cost.md)
}

# Ports of a subcircuit in a SPICE file: {ports params}, params a dict. Continuation lines join.
proc modelmeas::subckt_ports {path name} {
    set text [spice::slurp $path]
    if {$text eq ""} { error "modelmeas: no file $path" }
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $l -> rest]} {
            set ports {}; set params {}
            foreach w [regsub -all {\s*=\s*} $rest =] {
                if {[regexp {^([^=]+)=(.*)$} $w -> k v]} { dict set params $k $v } else { lappend ports $w }
            }
            return [list $ports $params]
        }
    }
    error "modelmeas: no .subckt $name in $path"
}

# The DCO's fine code width and thermometer split from spice/dco.sp's ports: FINE8..FINE0 is the
# nine-bit bank (upper four bits thermometer units, docs/interfaces.md "Fine code"), FINE7..FINE0
# the eight-bit binary bank. Returns {nfine nth}.
proc modelmeas::fine_format {} {
    lassign [modelmeas::subckt_ports [file join $spice::root spice dco.sp] dco] ports
    set n [llength [lsearch -all -regexp $ports {^FINE[0-9]+$}]]
    switch -- $n {
        8 { return {8 0} }
        9 { return {9 4} }
        default { error "modelmeas: the DCO has $n fine bits; the model knows 8 (binary) and 9 (4 thermometer + 5 binary)" }
    }
}

# ---------------------------------------------------------------- DCO

# Band table, fine gain and supply gain of the transistor DCO at this corner. Two decks (the
# segments at the corner's supply, then two at the supply + dv), run one after the other. Returns
# the model's DCO dict: table tf_lsb tf_unit nfine nth kvdd vdd0 and the checks fit_worst
# check_worst fine_lin, plus meas (the measured points) and decks.
# The DCO's decks at this corner: the bands and fine codes at VDD, and the supply-gain bands at
# VDD + dv (only when kv is 1: the `loop` bench's model runs at the measurement's own supply, where
# the supply gain multiplies zero, so it leaves that deck out). Returns a dict dir segs d1 ksegs d2
# fcodes (d2 "" without the supply-gain deck).
proc modelmeas::dco_decks {ctx dir {kv 1}} {
    variable fit_bands; variable check_bands; variable fine_bands; variable dv; variable kv_bands
    variable jump_settle_ns; variable band_settle_ns; variable swing_settle_ns
    lassign [modelmeas::fine_format] nfine nth
    set mid [expr {1 << ($nfine - 1)}]
    set top [expr {(1 << $nfine) - 1}]
    # fine codes a fine band besides mid, in the deck's order: with thermometer units the code that
    # adds the whole binary part to mid and the one that adds one unit (the split is taken at mid,
    # where the loop works: modelfit::fine_split), then the top code (the fine range above mid and
    # the period's linearity over it). Mid comes first, settled from the change of band.
    set fcodes {}
    if {$nth > 0} {
        set nbin [expr {$nfine - $nth}]
        lappend fcodes [expr {$mid + (1 << $nbin) - 1}] [expr {$mid + (1 << $nbin)}]
    }
    lappend fcodes $top
    set segs {}
    # (a fit band that is also a fine band is read once, at its fine band's mid code)
    foreach b $fit_bands { if {$b ni $fine_bands} { lappend segs [list $b $mid "" $band_settle_ns] } }
    foreach b $fine_bands {
        lappend segs [list $b $mid "" $jump_settle_ns]
        foreach c $fcodes { lappend segs [expr {$c == $top ? [list $b $c "" $swing_settle_ns] : [list $b $c]}] }
    }
    set vdd [dict get $ctx vdd]
    # Every window holds 3.5 periods at 1.3 GHz, below the slowest band at any corner (dco's
    # probe window): the default 1.5 ns held fewer than two whole periods of band 24 at ss, 125 C
    # once the band bank was 14 fF a unit (docs/notes/dco-bias-mismatch-attempt2.md).
    set win [list window_ns $dco::probe_window_ns]
    set d1 [dco::deck $ctx $dir $segs [list tag model_dco {*}$win]]
    set ksegs [lmap b $kv_bands {list $b $mid "" $jump_settle_ns}]
    set d2 ""
    if {$kv} { set d2 [dco::deck $ctx $dir $ksegs [list tag model_dco_vdd vdd [expr {$vdd + $dv}] {*}$win]] }
    return [dict create dir $dir segs $segs d1 $d1 ksegs $ksegs d2 $d2 fcodes $fcodes]
}

# The DCO's two decks run one after the other, then read (modelmeas::dco_read).
proc modelmeas::dco {ctx dir} {
    set p [modelmeas::dco_decks $ctx $dir]
    set t0 [clock seconds]
    set logs [dict create [dict get $p d1] [spice::run [dict get $p d1]] [dict get $p d2] [spice::run [dict get $p d2]]]
    return [modelmeas::dco_read $ctx $p $logs [expr {[clock seconds] - $t0}]]
}

# From the decks of modelmeas::dco_decks and their logs (deck -> log text): the fits, printed.
proc modelmeas::dco_read {ctx p logs secs} {
    variable fit_bands; variable check_bands; variable fine_bands; variable dv; variable kv_bands
    lassign [modelmeas::fine_format] nfine nth
    set mid [expr {1 << ($nfine - 1)}]
    set top [expr {(1 << $nfine) - 1}]
    set vdd [dict get $ctx vdd]
    dict with p {}
    set r1 [dco::results [dict get $logs $d1] $segs]
    set r2 [expr {$d2 eq "" ? {} : [dco::results [dict get $logs $d2] $ksegs]}]
    set f {}
    foreach r $r1 { dict set f [lindex $r 0],[lindex $r 1] [lindex $r 2] }
    set bt [modelfit::band_table [lmap b $fit_bands {list $b [dict get $f $b,$mid]}]]
    set table [modelfit::pin_table [dict get $bt table] [lmap b $fit_bands {list $b [dict get $f $b,$mid]}]]
    lassign [modelfit::band_check $table [lmap b $check_bands {list $b [dict get $f $b,$mid]}]] chk cworst
    set lsbs {}; set unitv {}
    set lin 0.0
    foreach b $fine_bands {
        set g [modelfit::fine_split [lmap c [concat $mid $fcodes] {list $c [dict get $f $b,$c]}] $nfine $nth]
        lappend lsbs [dict get $g tf_lsb]
        lappend unitv [dict get $g tf_unit]
        set lin [expr {max($lin, [dict get $g lin])}]
    }
    # the model's binary step and unit: the means over the fine bands, scaled at each band by its
    # own unit's share of the mean (the bands' binary step and unit keep one ratio: 31.9 to 32.1
    # binary steps a unit at bands 0, 8 and 24 at ss, -40 C)
    set tf [expr {([tcl::mathop::+ {*}$lsbs]) / [llength $lsbs]}]
    lassign [modelfit::fine_scale [lmap b $fine_bands u $unitv {list $b $u}]] tu gscale
    set kvs {}
    if {$d2 ne ""} {
        foreach b $kv_bands r $r2 {
            lappend kvs [modelfit::supply_gain [dict get $f $b,$mid] $vdd [lindex $r 2] [expr {$vdd + $dv}]]
        }
    }
    # without the supply-gain deck the model's supply gain is 0: its DCO then runs only at vdd0
    set kv [expr {[llength $kvs] ? ([tcl::mathop::+ {*}$kvs]) / [llength $kvs] : 0.0}]
    set dco [dict create table $table gscale $gscale tf_lsb $tf tf_unit $tu \
                 nfine $nfine nth $nth kvdd $kv vdd0 $vdd fit_worst [dict get $bt worst] check_worst $cworst \
                 fine_lin $lin meas $r1 decks [expr {$d2 eq "" ? [list $d1] : [list $d1 $d2]}]]
    spice::say "DCO measured at this corner (deck[expr {$d2 eq "" ? " [file tail $d1]" : "s [file tail $d1] and [file tail $d2]"}] in $dir, $secs s):"
    foreach e [dict get $bt err] {
        lassign $e b fm ff er
        spice::say [format "  band %2d fine %d: %.4f GHz measured, table %.4f GHz (%+.3f %%)" $b $mid [expr {$fm/1e9}] [expr {$ff/1e9}] [expr {100*$er}]]
    }
    foreach e $chk {
        lassign $e b fm ff er
        spice::say [format "  band %2d fine %d (left out of the fit): %.4f GHz measured, table %.4f GHz (%+.3f %%)" $b $mid [expr {$fm/1e9}] [expr {$ff/1e9}] [expr {100*$er}]]
    }
    spice::say [format "  band table: cubic fit of the period in the band code (largest error %.3f %% on the fitted bands), pinned to each of them; %.3f %% on the bands left out" \
        [expr {100*[dict get $bt worst]}] [expr {100*$cworst}]]
    foreach b $fine_bands g $lsbs u $unitv {
        spice::say [format "  band %2d: fine %d..%d gives %.4f..%.4f GHz; period step %.4f ps a binary code%s" $b $mid $top \
            [expr {[dict get $f $b,$mid]/1e9}] [expr {[dict get $f $b,$top]/1e9}] [expr {$g*1e12}] \
            [expr {$nth ? [format ", %.4f ps a thermometer unit" [expr {$u*1e12}]] : ""}]]
    }
    spice::say [format "  fine gain: %.4f ps a binary code, %.4f ps a unit (means of the %d bands; %d bits, %d of them thermometer), taken at each band by its share: %s; period linear in the code within %.2f %% of its change from mid to the top" \
        [expr {$tf*1e12}] [expr {$tu*1e12}] [llength $fine_bands] $nfine $nth \
        [join [lmap b $fine_bands {format "%.4f at band %d" [lindex $gscale $b] $b}] ", "] [expr {100*$lin}]]
    if {$d2 ne ""} {
        spice::say [format "  supply gain: %+.4f per volt of relative frequency (bands %s, %+.0f mV), %.3f GHz/V at 4 GHz" $kv $kv_bands [expr {$dv*1e3}] [expr {$kv*4.0}]]
    } else {
        spice::say "  supply gain: not measured (the model's DCO runs at the measurement's supply, [format %.3f $vdd] V, where it adds nothing)"
    }
    return $dco
}

# ---------------------------------------------------------------- TDC

# Instance line of the TDC (spice/tdc.sp) with its ports wired by name: the stimulus nodes ref,
# ckv, rstn or trst (whichever reset the TDC has), calibration inputs low, everything else on a
# node of its own name.
proc modelmeas::tdc_instance {} {
    lassign [modelmeas::subckt_ports [file join $spice::root spice tdc.sp] tdc] ports
    set nodes {}
    foreach p $ports {
        switch -regexp -- $p {
            {^REF$}  { lappend nodes ref }
            {^CKV$}  { lappend nodes ckv }
            {^CAL$}  { lappend nodes 0 }
            {^CALW$} { lappend nodes 0 }
            {^RSTN$} { lappend nodes rstn }
            {^TRST$} { lappend nodes trst }
            {^VDD$}  { lappend nodes vdd }
            {^VSS$}  { lappend nodes 0 }
            {^(RT|EN|P[0-9]+|CA[0-2]|CB[0-2])$} { lappend nodes $p }
            default  { error "modelmeas: the TDC has a port $p that the model's TDC deck does not know" }
        }
    }
    return "Xtdc [join $nodes] tdc"
}

# The TDC deck's plan: CKV runs at 4 GHz from 0.5 ns; REF rises u ps before a CKV edge and stays
# high 600 ps; a conversion every 5 CKV periods; one idle slot between windows. The reset (RSTN
# low, or TRST high) lasts until 0.3 ns before the first REF. Returns {convs tstop}: convs a list of
# {u t_ref t_read} (t_read: the frozen state's read, 30 ps before the next REF or the end).
proc modelmeas::tdc_plan {} {
    variable tdc_u; variable tdc_n; variable tdc_T
    set T $tdc_T
    set slot [expr {5 * $T}]
    set e [expr {500.0 + 4 * $T}]           ;# first window's CKV edge, ps
    set convs {}
    set first 1
    foreach u $tdc_u {
        # a warm-up conversion at the first window (its start is the reset state)
        set n [expr {$first ? $tdc_n + 1 : $tdc_n}]
        for {set k 0} {$k < $n} {incr k} {
            lappend convs [list $u [expr {$e - $u}]]
            set e [expr {$e + $slot}]
        }
        set e [expr {$e + $slot}]
        set first 0
    }
    set out {}
    for {set i 0} {$i < [llength $convs]} {incr i} {
        lassign [lindex $convs $i] u tr
        set tnext [expr {$i + 1 < [llength $convs] ? [lindex $convs [expr {$i + 1}] 1] : $tr + $slot}]
        lappend out [list $u $tr [expr {$tnext - 30.0}]]
    }
    return [list $out [expr {[lindex $out end 2] + 10.0}]]
}

# Write the TDC deck; returns its path. The frozen state (P, CA, CB) is read at each t_read.
proc modelmeas::tdc_deck {ctx dir} {
    variable tdc_T; variable tdc_tmax
    lassign [modelmeas::tdc_plan] convs tstop
    set vdd [dict get $ctx vdd]
    set t0 [lindex $convs 0 1]
    set ref [list 0 0]
    foreach c $convs {
        lassign $c u tr
        lappend ref [format %.1fp [expr {$tr - 5}]] 0 [format %.1fp [expr {$tr + 5}]] $vdd \
                    [format %.1fp [expr {$tr + 595}]] $vdd [format %.1fp [expr {$tr + 605}]] 0
    }
    set rel [format %.1fp [expr {$t0 - 300}]]
    set lines [list [spice::preamble $ctx] \
        ".include [file join $spice::root spice gro.sp]" \
        ".include [file join $spice::root spice tdc.sp]" \
        "VDD vdd 0 {vdd}" \
        "VCKV ckv 0 PULSE(0 {vdd} [format %.1fp [expr {500.0 - 5}]] 10p 10p [format %.1fp [expr {$tdc_T/2 - 10}]] [format %.1fp $tdc_T])" \
        "VREF ref 0 PWL([join $ref])" \
        "VRSTN rstn 0 PWL(0 0 $rel 0 [format %.1fp [expr {$t0 - 290}]] {vdd})" \
        "VTRST trst 0 PWL(0 {vdd} $rel {vdd} [format %.1fp [expr {$t0 - 290}]] 0)" \
        [modelmeas::tdc_instance] \
        ".options method=trap" \
        ".tran 1p [format %.1fp $tstop] 0 $tdc_tmax uic" \
        ".control" "run"]
    set names [concat [lmap i [lsort -integer -decreasing [modelmeas::range 31]] {string cat P $i}] CA0 CA1 CA2 CB0 CB1 CB2]
    set k 0
    foreach c $convs {
        set tr [format %.1fp [lindex $c 2]]
        foreach n $names { lappend lines "meas tran r${k}_[string tolower $n] find v($n) at=$tr" }
        incr k
    }
    lappend lines "echo model_tdc_done" ".endc"
    return [spice::write_deck [file join $dir model_tdc.sp] "model: TDC windows at [dict get $ctx corner], nominal transistors" [join $lines \n]]
}

proc modelmeas::range {n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l $i }
    return $l
}

# The frozen states of a finished TDC deck, decoded: a list {u t_ref g valid} a conversion (g the
# code of the state read after it; valid 0 when the state is no ring state).
proc modelmeas::tdc_states {log vdd} {
    lassign [modelmeas::tdc_plan] convs
    set out {}
    set k 0
    foreach c $convs {
        set bits {}
        for {set i 0} {$i < 31} {incr i} { lappend bits [expr {[spice::value $log r${k}_p$i] > $vdd / 2.0 ? 1 : 0}] }
        set CA 0; set CB 0
        foreach j {0 1 2} {
            if {[spice::value $log r${k}_ca$j] > $vdd / 2.0} { incr CA [expr {1 << $j}] }
            if {[spice::value $log r${k}_cb$j] > $vdd / 2.0} { incr CB [expr {1 << $j}] }
        }
        if {[catch {gro::decode $bits $CA $CB} d]} {
            lappend out [list [lindex $c 0] [lindex $c 1] -1 0]
        } else {
            lappend out [list [lindex $c 0] [lindex $c 1] [dict get $d g] 1]
        }
        incr k
    }
    return $out
}

# Mean code at each window from decoded states: the ring's total advance over a window's
# conversions over their number. The advance is summed from the changes between valid frozen states
# (a state that is no ring state is stepped over, but never two in a row: two conversions move the
# ring less than its 16N-step code range, three may not). states: from tdc_states. Returns
# {u mean n} a window.
proc modelmeas::tdc_means {states {N 31}} {
    set out {}
    set ns [llength $states]
    set i 0
    while {$i < $ns} {
        set u [lindex $states $i 0]
        set j $i
        while {$j + 1 < $ns && [lindex $states [expr {$j + 1}] 0] == $u} { incr j }
        # the state before conversion i is the one read after conversion i-1; the first window's
        # first conversion is the warm-up, whose start is the reset state
        if {$i == 0} { incr i }
        set a [expr {$i - 1}]
        set last $a
        set adv 0
        for {set k $i} {$k <= $j} {incr k} {
            if {![lindex $states $k 3]} { continue }
            if {![lindex $states $last 3] || $k - $last > 2} {
                error "modelmeas: the TDC's frozen states around the window u = $u ps hold too many that are no ring state"
            }
            incr adv [gro::dg [lindex $states $k 2] [lindex $states $last 2] $N]
            set last $k
        }
        if {$last != $j} { error "modelmeas: the TDC's last frozen state of the window u = $u ps is no ring state" }
        set n [expr {$j - $a}]
        lappend out [list $u [expr {double($adv) / $n}] $n]
        set i [expr {$j + 1}]
    }
    return $out
}

# Step, offset and bow of the transistor TDC at this corner, from one deck (nominal transistors).
# Returns the FIT dict (step_ps offset_ps c2 w0_ps resid) with means (the measured points) and deck.
proc modelmeas::tdc {ctx dir} {
    set deck [modelmeas::tdc_deck $ctx $dir]
    set t0 [clock seconds]
    set log [spice::run $deck]
    return [modelmeas::tdc_read $ctx $dir $deck $log [expr {[clock seconds] - $t0}]]
}

# From the TDC deck's log: the fit, printed (modelmeas::tdc).
proc modelmeas::tdc_read {ctx dir deck log secs} {
    variable tdc_T
    if {[string first model_tdc_done $log] < 0} { error "modelmeas: the TDC deck did not reach its end (see [file rootname $deck].log)" }
    set states [modelmeas::tdc_states $log [dict get $ctx vdd]]
    set means [modelmeas::tdc_means $states]
    set pts [lmap m $means {list [expr {$tdc_T + [lindex $m 0]}] [lindex $m 1]}]
    set fit [modelfit::tdc_fit $pts [expr {1.0 / [lindex $means end 2]}]]
    set bad [llength [lsearch -all -index 3 $states 0]]
    spice::say "TDC measured at this corner (deck [file tail $deck] in $dir, nominal transistors, $secs s; $bad of [llength $states] frozen states no ring state):"
    foreach m $means p $pts {
        spice::say [format "  window %.1f ps: mean code %.4f steps over %d conversions" [lindex $p 0] [lindex $m 1] [lindex $m 2]]
    }
    spice::say [format "  fit: step %.4f ps (+-%.4f), offset %.3f ps, bow c2 %.2e steps/ps^2 (+-%.1e) about %.1f ps; largest residual %.4f steps (each mean good to 1/%d step, whence the +- figures)" \
        [dict get $fit step_ps] [dict get $fit step_res] [dict get $fit offset_ps] [dict get $fit c2] [dict get $fit c2_res] \
        [dict get $fit w0_ps] [dict get $fit resid] [lindex $means end 2]]
    dict set fit means $pts
    dict set fit deck $deck
    return $fit
}

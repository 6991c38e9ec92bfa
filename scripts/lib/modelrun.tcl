# modelrun.tcl: runs of the behavioural loop, shared by the `model` bench and the `loop` bench.
#
#   modelrun::blocks CTX DIR            measure the DCO and the TDC at the corner, fit the model
#   modelrun::case MODEL FCW DIR OPTS   one run of the behavioural loop at one FCW; returns its log
#                                       and what was read from it
#   modelrun::drift_case ...            a slow supply drift of the DCO after lock (design review R8)
# A run starts from reset. In the full lock sequence (the logic's mode 0, spice/logic.sp) the logic
# searches the band, calibrates K_TDC and K_DCO and locks by itself; LOCK's first rise gives the
# lock time and the loop's gains are normalised by the logic's own K_DCO. In preset mode (mode 1:
# the `loop` bench, and the model run it compares with) the logic starts from given codes.

source [file join [file dirname [info script]] modeldeck.tcl]
source [file join [file dirname [info script]] modelfit.tcl]

namespace eval modelrun {
    variable fref 250e6
    variable cntofs 1           ;# cnt6's fixed offset (spice/cnt6.sp: CNT is one after the count before RT's edge)
    variable mod_full 540       ;# full sequence: the REF modulation starts after 2.16 us (lock within 2 us)
    # the `loop` bench's phase step (preset mode): REF later by step_frac DCO periods from cycle
    # kstep, after the loop has closed in the tracking gear (design review R21, R30). In preset mode
    # the cosim master's writes reach the CKR domain at cycle 9, 1/K_TDC of the preset K_TDC is
    # ready at cycle 15, where R_R is loaded, and the loop runs in the tracking gear from it: the
    # first tracking conversion is cycle 16 in the behavioural loop at tt, ss and ff, and in the
    # transistor run at tt (docs/notes/loop-step-inside.md). The load's phase error is slewed out by
    # feed-forward and the tracking gear runs on what is left from that first conversion
    # (docs/notes/loop-preset-align.md), so the step comes there, at cycle 16: the rows' window,
    # cycles 32 to 63, holds the step's tail, which is what is left of lock_phase (the behavioural
    # loop over eight load phases: 14.7 to 19.8 ps at tt with the step at 16, 16.1 to 21.1 at 17).
    # The `loop` bench stops when a loop's first tracking conversion comes after the step.
    # 0.2 period, not 0.25: loss of lock is |phiE| > 0.25 on four conversions in a row, and the
    # tracking loop's phiE sits a few hundredths off zero (+0.045 in the transistors, -0.035 in the
    # model at ss), so a quarter-period step put the model, not the transistors, into a relock at
    # ss (docs/notes/loop-one-run.md); 0.2 leaves 0.05 for that offset, and a TDC step (1/K_TDC,
    # 0.017 period at ss) is 9 % of it
    variable kstep 16
    variable step_frac 0.2
    # the supply drift case (design review R8, the second review's case 4): the DCO's supply moves
    # drift_v toward the end of the specification's range (0.7 V +-5 %) that pushes FINE toward its
    # nearer end, over drift_ramp cycles from cycle drift_k0 (after lock, which comes within 2 us),
    # and is held drift_hold cycles
    variable drift_v 0.035
    variable drift_k0 560
    variable drift_ramp 250
    variable drift_hold 90
    variable vdd_lo 0.665
    variable vdd_hi 0.735
}

# What every bench of the behavioural loop needs before its first deck: the logic's full lock
# sequence (modelrun::check_logic) and the Verilog-A DCO compiled by the Makefile. bench names the
# caller in the error.
proc modelrun::prepare {bench} {
    modelrun::check_logic
    if {[catch {exec make -s -C $spice::root build/model/iwagro_dco.osdi 2>@1} msg]} { error "$bench: the Verilog-A DCO did not compile: $msg" }
}

# The logic must have the full lock sequence (the parameter `mode` of spice/logic.sp).
proc modelrun::check_logic {} {
    lassign [modelmeas::subckt_ports [file join $spice::root spice logic.sp] logic] ports params
    foreach p {mode fcw trace} {
        if {![dict exists $params $p]} { error "modelrun: spice/logic.sp has no parameter $p: the model needs the logic's full lock sequence and its trace" }
    }
}

# The blocks at this corner: a dict dco (modelmeas::dco), tdc (the FIT of modelmeas::tdc).
# The DCO's two decks and the TDC's run one at a time (design review R29: a bench run at several
# points runs one deck at a time), then any other decks the caller gives (extra: paths); their logs
# come back as the dict extra (deck -> log text). kv 0 leaves out the DCO's supply-gain deck
# (modelmeas::dco_decks: the `loop` bench's model runs at the measurement's own supply).
proc modelrun::blocks {ctx dir {extra {}} {kv 1}} {
    set p [modelmeas::dco_decks $ctx [spice::rundir [file join $dir dco]] $kv]
    set tdir [spice::rundir [file join $dir tdc]]
    set td [modelmeas::tdc_deck $ctx $tdir]
    set t0 [clock seconds]
    set decks [concat [list [dict get $p d1]] [expr {$kv ? [list [dict get $p d2]] : {}}] [list $td] $extra]
    set logs [spice::run_parallel $decks 1]
    set secs [expr {[clock seconds] - $t0}]
    set dco [modelmeas::dco_read $ctx $p $logs $secs]
    set tdc [modelmeas::tdc_read $ctx $tdir $td [dict get $logs $td] $secs]
    return [dict create dco $dco tdc $tdc extra [dict filter $logs script {d l} { expr {$d in $extra} }]]
}

# The logic's parameters for one run. Full lock sequence (mode 0): the FCW, the counter's offset
# and the trace; every other register keeps its reset value (regs.sv: K_TDC 100 for band search,
# KNORM 287.5, SETTLE 16, ACQ 64), as after a power-up. Preset mode (mode 1): the band and fine
# code nearest the target in the model's own tables, K_TDC = DCO period / TDC step at the target
# (what calibration measures) and KNORM = fref / K_DCO there; the logic needs nothing of CFG then
# (CNT_OFS at its reset value; no acquisition gear, and the CTRL write starts the lock process).
proc modelrun::presets {model fcw {mode 0}} {
    variable fref; variable cntofs
    if {$mode == 0} { return [dict create mode 0 fcw $fcw cntofs $cntofs trace 1] }
    set f0 [expr {$fcw * $fref}]
    set p [modelfit::preset [dict get $model dco] $f0]
    set ktdc [expr {1e12 / $f0 / [dict get $model tdc step_ps]}]
    return [dict create mode 1 band0 [dict get $p band] fine0 [dict get $p fine] fcw $fcw cntofs $cntofs \
                ktdc [format %.4f $ktdc] knorm [format %.3f [expr {$fref / [dict get $p kdco_hz]}]] trace 1]
}

# What the logic's calibration should find at FCW in the model: the band whose mid-fine frequency is
# nearest the target, K_TDC at the target (GRO steps a DCO period) and KNORM = fref / K_DCO at the
# target in that band. Returns a dict band ktdc knorm fine.
proc modelrun::truth {model fcw} {
    variable fref
    set f0 [expr {$fcw * $fref}]
    set p [modelfit::preset [dict get $model dco] $f0]
    return [dict create band [dict get $p band] fine [dict get $p fine] \
                ktdc [expr {1e12 / $f0 / [dict get $model tdc step_ps]}] knorm [expr {$fref / [dict get $p kdco_hz]}]]
}

# One run. opts (dict, all optional): phi (REF offsets, s, a cycle), ncyc (cycles, default the
# length of phi plus one), tag, presets (the logic's parameters, in place of modelrun::presets: the
# `loop` bench gives the model the presets it measured on the transistors), vdco (the DCO's supply,
# PWL pairs). Returns a dict: log, deck, secs (wall time), sim_s (simulated time), trace
# (logic::trace), q (the quantiser's trace), theta (modeldeck::theta_ref), events (LOCK and LOL),
# kdco (the logic's calibration lines, modeldeck::kdco_lines).
proc modelrun::case {model fcw dir opts} {
    set c [modelrun::case_deck $model $fcw $dir $opts]
    set t0 [clock milliseconds]
    set log [spice::run [dict get $c deck]]
    return [modelrun::case_result $c $log [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# Several runs, one at a time (design review R29): a list of {model fcw dir opts}; returns their
# results in order (each with secs the wall time of the whole batch).
proc modelrun::cases {items} {
    set cs [lmap it $items { modelrun::case_deck {*}$it }]
    set t0 [clock milliseconds]
    set logs [spice::run_parallel [lmap c $cs { dict get $c deck }] 1]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [lmap c $cs { modelrun::case_result $c [dict get $logs [dict get $c deck]] $secs }]
}

# The deck of one run (modelrun::case): a dict deck presets ncyc fcw.
proc modelrun::case_deck {model fcw dir opts} {
    set dir [spice::rundir $dir]
    set tag [expr {[dict exists $opts tag] ? [dict get $opts tag] : "model_fcw$fcw"}]
    set phi [expr {[dict exists $opts phi] ? [dict get $opts phi] : {}}]
    set ncyc [expr {[dict exists $opts ncyc] ? [dict get $opts ncyc] : [llength $phi] + 1}]
    set lg [modeldeck::build $dir [dict get $model tdc]]
    set presets [expr {[dict exists $opts presets] ? [dict get $opts presets] : [modelrun::presets $model $fcw]}]
    set dopts [dict create fcw $fcw ncyc $ncyc phi $phi presets $presets \
        dco [dict get $model dco] vdd [dict get $model dco vdd0] logic $lg tag $tag]
    if {[dict exists $opts vdco]} { dict set dopts vdco [dict get $opts vdco] }
    set deck [modeldeck::deck $dir $dopts]
    return [dict create deck $deck presets $presets ncyc $ncyc fcw $fcw]
}

# The result of one run from its log (modelrun::case).
proc modelrun::case_result {c log secs} {
    variable fref
    dict with c {}
    logic::check_log $log $deck
    if {[string first model_loop_done $log] < 0} { error "modelrun: the run did not reach its end (see [file rootname $deck].log)" }
    set q [modeldeck::qtrace $log]
    return [dict create log $log deck $deck secs $secs sim_s [expr {$ncyc / $fref}] presets $presets \
                trace [logic::trace $log] q $q theta [modeldeck::theta_ref $q $fcw] events [modeldeck::events $log] \
                kdco [modeldeck::kdco_lines $log]]
}

# The logic's phase error a reference cycle: a dict cycle -> phiE (periods), from the trace lines
# of the conversions the loop used (ready); the cycle is that of the REF edge the conversion saw
# (a trace line at CKR edge j reports the conversion read at edge j - 1, the cycle before).
proc modelrun::phase_error {run} {
    variable fref
    set out {}
    foreach r [dict get $run trace] {
        if {![dict get $r ready]} { continue }
        set k [expr {int(floor(([dict get $r t_ns] * 1e-9 - $modeldeck::t0) * $fref)) - 1}]
        dict set out $k [dict get $r phie]
    }
    return $out
}

# REF's offsets for a step: 0 before cycle k0, d (s) from it, n cycles.
proc modelrun::step_phi {n k0 d} {
    set phi {}
    for {set k 0} {$k < $n} {incr k} { lappend phi [expr {$k >= $k0 ? $d : 0.0}] }
    return $phi
}

# The DCO's supply for the drift case: vdd until cycle k0, then a straight ramp to vdd + dv over
# ramp cycles, held to the end. Returns PWL pairs {t_s v ...}.
proc modelrun::drift_pwl {vdd dv k0 ramp} {
    variable fref
    set t1 [expr {$modeldeck::t0 + $k0 / $fref}]
    set t2 [expr {$t1 + $ramp / $fref}]
    return [list 0 $vdd $t1 $vdd $t2 [expr {$vdd + $dv}]]
}

# The drift's direction and size: the supply moves drift_v within vdd_lo..vdd_hi (or as far as the
# range allows) in the direction that pushes FINE toward its nearer end. kvdd: the DCO's relative
# frequency change a volt (positive: a falling supply slows it, and FINE rises to make up).
# fine: the locked code; top: the largest code. Returns dv (V, signed).
proc modelrun::drift_dv {vdd kvdd fine top} {
    variable drift_v; variable vdd_lo; variable vdd_hi
    if {$kvdd == 0} { error "modelrun: the DCO's supply gain is zero: no drift to follow" }
    # FINE rises when the supply moves by -sign(kvdd)
    set up [expr {$fine >= $top - $fine}]
    set dir [expr {$up ? ($kvdd > 0 ? -1 : 1) : ($kvdd > 0 ? 1 : -1)}]
    set room [expr {$dir > 0 ? $vdd_hi - $vdd : $vdd - $vdd_lo}]
    if {$room < 0.005} {
        # at the range's end: the other way, the whole range
        set dir [expr {-$dir}]
        set room [expr {$dir > 0 ? $vdd_hi - $vdd : $vdd - $vdd_lo}]
    }
    return [expr {$dir * min($drift_v, $room)}]
}

# The drift case (design review R8): the full lock sequence at FCW from reset, then the DCO's supply
# moves dv over drift_ramp cycles from drift_k0 and holds. Returns the run with: dv, fine0 and fine1
# (mean FINE over the 32 cycles before the ramp and the last 32), fine_min fine_max (over the ramp
# and hold), phie_max (largest |phiE| from the ramp's start), lock_lost (1 when LOCK fell or LOL rose
# after the first lock), and the expected excursion in codes from the model's own gains (fine_pred).
proc modelrun::drift_case {model fcw dir dv {opts {}}} {
    variable drift_k0; variable drift_ramp; variable drift_hold; variable fref
    set vdd [dict get $model dco vdd0]
    set n [expr {$drift_k0 + $drift_ramp + $drift_hold}]
    set o [dict merge [dict create tag model_drift_fcw$fcw] $opts \
               [dict create ncyc $n vdco [modelrun::drift_pwl $vdd $dv $drift_k0 $drift_ramp]]]
    set run [modelrun::case $model $fcw $dir $o]
    set tl [modelrun::lock_time $run]
    if {$tl eq ""} { error "modelrun: the drift run at FCW $fcw never locked" }
    if {$tl > ($drift_k0 - 32) / $fref} { error "modelrun: the drift run at FCW $fcw locked at [format %.3f [expr {$tl * 1e6}]] us, too late for the drift" }
    set r [modelrun::drift_read [dict get $run trace] [dict get $run events] $drift_k0 $n]
    # the excursion that the model's gains predict: df/f = kvdd dv, one fine code moves the
    # frequency by 1 / KNORM of fref
    set t [modelrun::truth $model $fcw]
    dict set r fine_pred [expr {-[dict get $model dco kvdd] * $dv * $fcw * [dict get $t knorm]}]
    dict set r dv $dv
    return [dict merge $run $r]
}

# What a drift run shows, from its trace and events: the cycles are those of CKR edges counted from
# the first REF edge. Returns the dict of modelrun::drift_case's figures.
proc modelrun::drift_read {trace events k0 n} {
    variable fref
    set before {}; set after {}; set during {}
    set pmax 0.0
    foreach r $trace {
        set k [expr {int(floor(([dict get $r t_ns] * 1e-9 - $modeldeck::t0) * $fref))}]
        if {$k >= $k0 - 32 && $k < $k0} { lappend before [dict get $r fine] }
        if {$k >= $n - 32} { lappend after [dict get $r fine] }
        if {$k >= $k0} {
            lappend during [dict get $r fine]
            if {[dict get $r ready]} { set pmax [expr {max($pmax, abs([dict get $r phie]))}] }
        }
    }
    if {[llength $before] < 16 || [llength $after] < 16} { error "modelrun: the drift run has too few CKR edges before or after the drift" }
    set lost 0
    set locked 0
    foreach e $events {
        lassign $e t nm v
        if {$nm eq "lock" && $v == 1} { set locked 1; continue }
        if {$locked && (($nm eq "lock" && $v == 0) || ($nm eq "lol" && $v == 1))} { set lost 1 }
    }
    set m0 [expr {[tcl::mathop::+ {*}$before] / double([llength $before])}]
    set m1 [expr {[tcl::mathop::+ {*}$after] / double([llength $after])}]
    return [dict create fine0 $m0 fine1 $m1 fine_min [tcl::mathfunc::min {*}$during] \
                fine_max [tcl::mathfunc::max {*}$during] phie_max $pmax lock_lost $lost]
}

# The lock time from a run's events: reset release to LOCK's first rise (s), or "" when LOCK never
# rose.
proc modelrun::lock_time {run} {
    foreach e [dict get $run events] {
        lassign $e t n v
        if {$n eq "lock" && $v == 1} { return [expr {$t * 1e-9 - $modeldeck::trst_n}] }
    }
    return ""
}

# The closed-loop response of a run with the REF modulation x (periods at FCW fref) whose record
# starts at cycle rec0: the DCO's phase at REF against x, through modelfit::bandwidth. Fails when a
# record cycle has no conversion, or LOL rose after the modulation started.
proc modelrun::response {run fcw x rec0 start} {
    variable fref
    set th [dict get $run theta]
    set L [expr {[llength $x] - $rec0}]
    foreach e [dict get $run events] {
        lassign $e t n v
        set k [expr {($t * 1e-9 - $modeldeck::t0) * $fref}]
        if {$n eq "lol" && $v == 1 && $k >= $start} { error "modelrun: LOL rose at [format %.1f $t] ns, during the REF modulation" }
    }
    for {set k $rec0} {$k < $rec0 + $L} {incr k} {
        if {![dict exists $th $k]} { error "modelrun: no conversion in reference cycle $k of the record" }
    }
    set base [dict get $th $rec0]
    set d {}
    for {set k $rec0} {$k < $rec0 + $L} {incr k} { lappend d [expr {[dict get $th $k] - $base - $fcw * ($k - $rec0)}] }
    return [modelfit::bandwidth [lrange $x $rec0 end] $d $modelfit::bw_bins $fref]
}

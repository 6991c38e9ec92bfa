# loop.tcl: the `loop` bench. All that the `model` bench does at FCW 16, then the corner's whole
# transistor deck (spice/iwagro.sp) closed through the logic (rtl/, through d_cosim), at FCW 16
# (4 GHz from 250 MHz), from reset: the specification's 64 reference cycles, with a phase step
# inside them, in one run.
#
# 1. Measures the blocks at the corner with the model bench's own procedures (scripts/lib/
#    modelmeas.tcl: the DCO's band table and fine gain; the TDC's step, offset and bow; not the
#    DCO's supply gain, which the model's DCO at the measurement's own supply multiplies by zero),
#    and from them the logic's presets (modelrun::presets, mode 1): the band and fine code nearest
#    4 GHz, K_TDC (GRO steps a DCO period) and KNORM (fref / K_DCO as the logic's own calibration
#    measures it). Every deck of the bench runs one at a time (design review R29).
# 2. Flop 1's aperture at the corner (loop::aperture_deck, its deck run after step 1's): the
#    input stage alone, REF scanned across a CKV edge in 1 ps steps; the aperture is where RT's
#    launching edge moves one period.
# 3. The behavioural model (Verilog-A DCO, TDC quantiser, the logic) at FCW 16 with the same
#    presets and the step, as planned: the bench stops here unless the step's first conversion
#    (cycle kstep, 16) is one of the model's tracking gear.
# 4. The closed transistor loop from reset, one ngspice run of nrun = 65 cycles on one thread (the
#    specification's 64 and the cycle whose CKR reads the last conversion), REF step_frac DCO
#    period later from cycle kstep. The logic (mode 1) takes the registers that the cosim master
#    writes from the third REF rise in the CKR domain at cycle 9, holds the preset codes, loads R_R
#    when 1/K_TDC of the preset K_TDC is ready (design review R10; cycle 15 in the model) and closes
#    the loop straight in the tracking gear (no acquisition gear in preset mode), slewing the load's
#    phase error out by feed-forward over the next four cycles while the tracking gear runs on what
#    is left (docs/notes/loop-preset-align.md); the step comes at the first tracking conversion
#    (design review R21, R30) and its tail lies in the rows' window, cycles 32 to 63
#    (docs/notes/loop-step-inside.md).
# 5. Prints, over cycles 32 to 63 (the last 32 of the specification's 64-cycle run):
#      phase_pp_ps    peak-to-peak phase of CLKOUT against REFIN, the step in REFIN (row lock_phase)
#      spur_dbc       the worst reference spur (fref x 1..4) of CLKOUT, from its TIE (row ref_spur)
#      power_mw       supply power of every transistor block (row power_analog)
#      ref_margin_ps  REF's least distance, at flop 1, from flop 1's decision point: the CKVT rise
#                     plus the aperture (design review R19; own row ref_margin_loop)
# 6. The model again, matched to the transistor run's start: its DCO at the preset codes runs at
#    the transistors' frequency there, read from CKVT's edges over the cycles the codes are held
#    before the R_R load (loop::preset_freq, loop::model_at: the model's band table is a fit, some
#    0.1 % off between its bands, and each loop's integrator takes up its own frequency error over
#    the compared cycles), and its R_R load leaves the transistors' phase error (loop::model_matched:
#    REF later in the model from cycle koff, before its loop closes); without and with the step.
#    The load leaves phiE = frac(eps) - 1/2, a draw that differs between the two loops, and the slew
#    that takes it out shares the cycles of the step's response (each loop slews its own).
# 7. Prints, from cycles 16 to 32 (ncmp = 17 conversions, as many as the run compared before the
#    step came inside the 64 cycles):
#      model_err_pct  the step's phase-error response, the logic's phiE less its mean over the
#                     ready conversions before the step (from the later R_R load, 8 at most: with
#                     the load at 15 and the step at 16, the load's conversion alone),
#                     against the matched model's formed the same way: the largest difference as
#                     a share of the step (row model_agreement)
#    and, as "#" lines, each part's time, the logic's trace a cycle, the phase of each reference
#    cycle, the lock point eps (R9) and both step responses.
# Run folder: $SIGNOFF_DIR (dco/, tdc/, aperture/, model/, the transistor run's loop.sp and loop.log),
# with the plot loop_step.png (both step responses) drawn from this run's figures.
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib loopmeas.tcl]
source [file join [file dirname [info script]] lib logic.tcl]
source [file join [file dirname [info script]] lib modelrun.tcl]
source [file join [file dirname [info script]] lib modelplot.tcl]

namespace eval loop {
    variable fref 250e6
    variable fcw 16
    variable ncyc 64            ;# the specification's run: the rows judge its last nlast cycles
    variable nlast 32           ;# cycles judged at the end of the 64
    variable ncmp 17            ;# conversions from the step compared with the model (cycles 17..33)
    variable nrun [expr {$ncyc + 1}] ;# reference cycles simulated: the trace's conversion of
                                ;# cycle 63 comes with CKR in cycle 64
    variable nbase 8            ;# at most this many cycles before the step give each run's baseline
    # the model's REF offset that gives its R_R load the transistors' phase error: applied from
    # cycle koff, after KICK has let the DCO run (REF rise 5) and before the loop closes (cycle 15)
    variable koff 8
    variable match_runs 3       ;# model runs at most to find it
    variable tmax 3p            ;# largest time step: 83 a DCO period (docs/notes/loop-sim-cost.md)
    variable refedge 30p        ;# REFIN rise and fall time
    variable cload 20f          ;# the PHY's clock-tree input on CLKOUT
    # flop 1's aperture scan: REF rises u ps before a CKV edge (negative: after it), 1 ps apart
    # (the margin it enters is some 100 ps), from 16 ps before to 12 ps after: a true single-phase
    # flop decides a few ps after the edge, a regenerating master-slave flop some 9 ps before it
    # (the `tdc` bench's notes); one conversion every ap_slot CKV periods, CKV and REF edges of
    # ap_edge ps (0 to 100 %) as the `tdc` bench has them, steps of ap_tmax at most
    variable ap_u {}
    for {set i 0} {$i <= 28} {incr i} { lappend ap_u [expr {16.0 - 1.0 * $i}] }
    variable ap_T 250.0
    variable ap_slot 6
    variable ap_edge 10.0
    variable ap_tmax 1p
}
# the step: the model's step case (modelrun: kstep, step_frac), shared so both runs see one step

# REFIN: a 250 MHz clock from t0, its rising edges delayed by step after cycle kstep.
proc loop::refin_pwl {vdd t0 T ncyc kstep step tr} {
    set pts [list 0 0]
    for {set k 0} {$k < $ncyc + 1} {incr k} {
        set d [expr {$k >= $kstep ? $step : 0.0}]
        set tr0 [expr {$t0 + $k*$T + $d}]
        set tf0 [expr {$tr0 + $T/2.0}]
        lappend pts [format %.6e $tr0] 0 [format %.6e [expr {$tr0 + $tr}]] $vdd
        lappend pts [format %.6e $tf0] $vdd [format %.6e [expr {$tf0 + $tr}]] 0
    }
    return $pts
}

proc loop::ref_edges {t0 T ncyc kstep step tr} {
    set out {}
    for {set k 0} {$k < $ncyc} {incr k} {
        set d [expr {$k >= $kstep ? $step : 0.0}]
        lappend out [expr {$t0 + $k*$T + $d + $tr/2.0}]
    }
    return $out
}

# The figures of a finished run over the last nlast of the reference cycles that refs hold (the
# run may go on after them). rows: {t v(CLKOUT) t i(VDD)}; trace: logic::trace rows; refs:
# REFIN's rising edges (mid-swing), one a cycle, cycle k starting at t0 + k T; nothing after the
# last of them is read. Returns a dict: offsets (delay from each REFIN edge to the next CLKOUT edge), pp
# (their peak-to-peak over the last nlast cycles, on the circle), spur (worst reference spur over
# those cycles, dBc), power (W), eps (mean lock point read by the logic while tracking), eps_min,
# eps_max, fratio (CLKOUT frequency over FCW fref).
proc loop::judge {rows trace refs t0 vdd T fcw nlast} {
    set ncyc [llength $refs]
    if {$ncyc < $nlast} { error "loop: $ncyc reference edges, fewer than the $nlast judged" }
    set tdco [expr {$T / $fcw}]
    set w0 [expr {$t0 + ($ncyc - $nlast) * $T}]
    set w1 [expr {$t0 + $ncyc * $T}]
    set out [loopmeas::edges $rows [expr {$vdd / 2.0}] 0 1]
    set offs [loopmeas::phase_offsets $refs $out]
    set pp [loopmeas::phase_pp [lrange $offs end-[expr {$nlast - 1}] end] $tdco]
    set wedges [loopmeas::window $out $w0 $w1]
    if {[llength $wedges] < $nlast * $fcw - 2 || [llength $wedges] > $nlast * $fcw + 2} {
        error "loop: [llength $wedges] CLKOUT edges over the last $nlast cycles, not [expr {$nlast * $fcw}]: the loop is not at FCW x fref"
    }
    set spur [loopmeas::spur_dbc $wedges [expr {1.0 / $T}] 4]
    set pw [loopmeas::mean_power [lmap r $rows {list [lindex $r 2] [lindex $r 3]}] $vdd $w0 $w1]
    set eps {}
    foreach r $trace {
        set tr [expr {[dict get $r t_ns] * 1e-9}]
        if {$tr >= $w0 && $tr < $w1 && [dict get $r tracking]} { lappend eps [dict get $r eps] }
    }
    if {[llength $eps] < $nlast - 4} { error "loop: the logic tracked on only [llength $eps] of the last $nlast cycles" }
    set epsm [expr {[tcl::mathop::+ {*}$eps] / [llength $eps]}]
    lassign [loopmeas::tie $wedges] - tout -
    return [dict create offsets $offs pp $pp spur $spur power $pw eps $epsm \
                eps_min [tcl::mathfunc::min {*}$eps] eps_max [tcl::mathfunc::max {*}$eps] \
                fratio [expr {$tdco / $tout}]]
}

# ---------------------------------------------------------------- flop 1's aperture (R19)

# The aperture scan's plan: conversion i has REF rise u_i ps before the CKV edge e_i (mid-rail),
# e_i = t0 + (i ap_slot + 4) T. Returns a list {u t_ref t_edge}, times in ps.
proc loop::aperture_plan {} {
    variable ap_u; variable ap_T; variable ap_slot
    set out {}
    set i 0
    foreach u $ap_u {
        set te [expr {500.0 + ($i * $ap_slot + 4) * $ap_T}]
        lappend out [list $u [expr {$te - $u}] $te]
        incr i
    }
    return $out
}

# From RT's rise after each conversion's CKV edge (t_rt, ps; "" when RT did not rise), the edge
# that launched RT (1: the first after the scanned edge, flop 1 took REF at the scanned edge;
# 2: the next). Returns {a scan}: a the aperture (ps after the CKV edge up to which flop 1 still
# takes REF: minus the mean of the last u whose RT came from edge 1 and the first from edge 2),
# and scan the list {u j}.
proc loop::aperture_from {plan trt T} {
    set scan {}
    foreach p $plan t $trt {
        lassign $p u tref te
        if {$t eq ""} { error "loop: RT did not rise after REF at u = $u ps in the aperture scan" }
        set j [expr {int(floor(($t - $te) / $T + 0.5))}]
        if {$j < 1 || $j > 2} { error "loop: RT rose [format %.1f [expr {$t - $te}]] ps after the CKV edge at u = $u ps: not one or two periods" }
        lappend scan [list $u $j]
    }
    # u falls along the scan: edge 1 first, then edge 2 from one point on
    set a ""
    for {set i 1} {$i < [llength $scan]} {incr i} {
        lassign [lindex $scan [expr {$i - 1}]] u0 j0
        lassign [lindex $scan $i] u1 j1
        if {$j0 == 1 && $j1 == 2} {
            if {$a ne ""} { error "loop: flop 1's decision moves more than once across the scan: $scan" }
            set a [expr {-0.5 * ($u0 + $u1)}]
        } elseif {$j0 == 2 && $j1 == 1} {
            error "loop: flop 1's decision moves back across the scan: $scan"
        }
    }
    if {$a eq ""} { error "loop: flop 1's decision did not move across the scan: $scan" }
    return [list $a $scan]
}

# Flop 1's aperture at this corner: the input stage (cell instage) alone, CAL, CALW and TRST low.
# Writes the deck; returns a dict deck, plan (loop::aperture_read reads its log).
proc loop::aperture_deck {ctx dir} {
    variable ap_T; variable ap_edge; variable ap_tmax
    set dir [spice::rundir $dir]
    set plan [loop::aperture_plan]
    set vdd [dict get $ctx vdd]
    set T $ap_T
    set e $ap_edge
    set ref [list 0 0]
    foreach p $plan {
        lassign $p u tr te
        lappend ref [format %.2fp [expr {$tr - $e/2}]] 0 [format %.2fp [expr {$tr + $e/2}]] $vdd \
                    [format %.2fp [expr {$tr + 2*$T - $e/2}]] $vdd [format %.2fp [expr {$tr + 2*$T + $e/2}]] 0
    }
    set tstop [expr {[lindex $plan end 2] + 4 * $T}]
    # from a supply ramp with no initial condition, as the loop deck (the input stage's dynamic
    # nodes have no DC operating point of their own)
    set lines [list [spice::preamble $ctx] \
        "VDD vdd 0 PWL(0 0 0.2n {vdd})" \
        "VCKV ckv 0 PULSE(0 {vdd} [format %.2fp [expr {500.0 - $e/2}]] [format %.2fp $e] [format %.2fp $e] [format %.2fp [expr {$T/2 - $e}]] [format %.2fp $T])" \
        "VREF ref 0 PWL([join $ref])" \
        "Xin ref ckv 0 0 0 en enb rt rb vdd 0 instage" \
        "Cen en 0 {2f*wscale}" "Cenb enb 0 {2f*wscale}" "Crt rt 0 {2f*wscale}" "Crb rb 0 {1f*wscale}" \
        ".options method=trap" \
        ".tran 0.1p [format %.1fp $tstop] 0 $ap_tmax uic" \
        ".control" "run"]
    set i 0
    foreach p $plan {
        lassign $p u tr te
        lappend lines "meas tran rt$i when v(rt)=[expr {$vdd / 2.0}] rise=1 from=[format %.2fp $te]"
        incr i
    }
    lappend lines "echo loop_aperture_done" ".endc"
    set deck [spice::write_deck [file join $dir aperture.sp] "loop: flop 1's aperture at [dict get $ctx corner]" [join $lines \n]]
    return [dict create deck $deck plan $plan]
}

# The aperture from its deck's log: a dict a_ps, scan, deck, secs.
proc loop::aperture_read {ap log secs} {
    variable ap_T
    set T $ap_T
    set deck [dict get $ap deck]
    set plan [dict get $ap plan]
    if {[string first loop_aperture_done $log] < 0} { error "loop: the aperture deck did not reach its end (see [file rootname $deck].log)" }
    set trt {}
    for {set i 0} {$i < [llength $plan]} {incr i} {
        if {[regexp -line "^rt$i\\s*=\\s*(\\S+)" $log -> v] && [string is double -strict $v]} {
            lappend trt [expr {$v * 1e12}]
        } else {
            lappend trt ""
        }
    }
    lassign [loop::aperture_from $plan $trt $T] a scan
    return [dict create a_ps $a scan $scan deck $deck secs $secs]
}


# REF's margin at flop 1, every cycle: for each REF rise (mid-rail, s) the CKVT rises around it
# (mid-rail, s); x = REF - the last CKVT rise before it, T = that rise's period; flop 1 decides a
# after each rise, so REF's distance from the nearest decision point is min(|x - a|, |T - x + a|).
# refs and ckv in s, a in s. Returns a list of {x T margin}, one a REF rise.
proc loop::ref_margins {refs ckv a} {
    set out {}
    set i 0
    set n [llength $ckv]
    foreach r $refs {
        while {$i + 1 < $n && [lindex $ckv [expr {$i + 1}]] <= $r} { incr i }
        if {$i + 1 >= $n || [lindex $ckv $i] > $r} { error "loop: no CKVT rise on both sides of the REF rise at [format %.4g $r] s" }
        set c0 [lindex $ckv $i]
        set c1 [lindex $ckv [expr {$i + 1}]]
        set T [expr {$c1 - $c0}]
        set x [expr {$r - $c0}]
        lappend out [list $x $T [expr {min(abs($x - $a), abs($T - $x + $a))}]]
    }
    return $out
}

# The phase-error responses compared (modelfit::step_agreement), with each run's own baseline over
# nb cycles before k0, from k0 to the last cycle both runs hold, or over nmax cycles from k0 at
# most. Returns the agreement's dict with n.
proc loop::agreement {pm pt k0 step nb {nmax ""}} {
    set last [expr {min([tcl::mathfunc::max {*}[dict keys $pm]], [tcl::mathfunc::max {*}[dict keys $pt]])}]
    set n [expr {$last - $k0 + 1}]
    if {$nmax ne "" && $n > $nmax} { set n $nmax }
    if {$n < 16} { error "loop: only $n cycles after the step to compare" }
    set r [modelfit::step_agreement $pm $pt $k0 $n $step $nb]
    dict set r n $n
    return $r
}

# A phase error less its mean over the nb cycles before k0 (as modelfit::step_agreement forms each
# run's response): a dict cycle -> value for the cycles from k0 - nb on.
proc loop::rebase {p k0 nb} {
    set s 0.0
    for {set k [expr {$k0 - $nb}]} {$k < $k0} {incr k} {
        if {![dict exists $p $k]} { error "loop: no phase error in cycle $k for the baseline" }
        set s [expr {$s + [dict get $p $k]}]
    }
    set b [expr {$s / $nb}]
    set out {}
    dict for {k v} $p { if {$k >= $k0 - $nb} { dict set out $k [expr {$v - $b}] } }
    return $out
}

# The largest magnitude of a dict's values over cycles k0 .. k0 + n - 1 (each must be there).
proc loop::largest {p k0 n} {
    set m 0.0
    for {set k $k0} {$k < $k0 + $n} {incr k} {
        if {![dict exists $p $k]} { error "loop: no phase error in cycle $k" }
        set m [expr {max($m, abs([dict get $p $k]))}]
    }
    return $m
}

# The difference of two runs that are one deck until a step: a dict cycle -> phiE of the run with
# the step less that of the run without, over the cycles both hold (development measurements of
# what a single run's baseline leaves; docs/notes/loop-one-run.md).
proc loop::response {pstep pnone} {
    set out {}
    dict for {k v} $pstep {
        if {[dict exists $pnone $k]} { dict set out $k [expr {$v - [dict get $pnone $k]}] }
    }
    return $out
}

# The R_R load in a trace: {cycle phiE}, the cycle numbered as modelrun::phase_error numbers it and
# phiE the phase error it leaves (in [-1/2, 1/2)), or {} when the logic never loaded.
proc loop::load_of {trace} {
    foreach r $trace {
        if {[dict get $r load] && [dict get $r ready]} {
            return [list [expr {int(floor(([dict get $r t_ns] * 1e-9 - $modeldeck::t0) * $loop::fref)) - 1}] [dict get $r phie]]
        }
    }
    return {}
}

# x in periods, brought into [-1/2, 1/2).
proc loop::wrap {x} {
    return [expr {$x - floor($x + 0.5)}]
}

# REF's offsets (s), n cycles: d0 from cycle koff, and d1 more from cycle k1 (d1 0: no step).
proc loop::model_phi {n koff d0 k1 d1} {
    set phi {}
    for {set k 0} {$k < $n} {incr k} {
        lappend phi [expr {($k >= $koff ? $d0 : 0.0) + ($k >= $k1 ? $d1 : 0.0)}]
    }
    return $phi
}

# The model's two runs (without and with the step) started so that its R_R load leaves the phase
# error `target` (periods) that the transistor loop's left: the load leaves phiE = frac(eps) - 1/2,
# whatever the DCO's phase at REF happens to be then (random between the two loops), and the
# tracking gear then pulls it in over the cycles that the step's response shares. REF comes d
# periods later from cycle koff in the model only (before its loop closes: it moves the phase at the
# load and nothing else), d found by up to match_runs step-free runs (phiE at the load falls by as
# much as REF comes later), until the two loads agree within tol periods. Returns a dict runA runB d
# (periods) load (the model's {cycle phiE}) tries.
proc loop::model_matched {model presets dir kstep step_s tdco target tol} {
    variable koff; variable match_runs; variable nrun; variable fcw
    set d 0.0
    set best ""
    for {set i 1} {$i <= $match_runs} {incr i} {
        set phi [loop::model_phi $nrun $koff [expr {$d * $tdco}] $nrun 0.0]
        set mA [modelrun::case $model $fcw $dir [dict create presets $presets tag model_runA ncyc $nrun phi $phi]]
        set ld [loop::load_of [dict get $mA trace]]
        if {$ld eq ""} { error "loop: the model's logic never loaded R_R (REF [format %.4f $d] period later from cycle $koff)" }
        set e [loop::wrap [expr {[lindex $ld 1] - $target}]]
        if {$best eq "" || abs($e) < abs([dict get $best e])} { set best [dict create runA $mA d $d load $ld e $e tries $i] }
        if {abs($e) <= $tol} { break }
        set d [loop::wrap [expr {$d + $e}]]
    }
    set d [dict get $best d]
    set phi [loop::model_phi $nrun $koff [expr {$d * $tdco}] $kstep $step_s]
    set mB [modelrun::case $model $fcw $dir [dict create presets $presets tag model_runB ncyc $nrun phi $phi]]
    dict set best runB $mB
    dict set best tries $i
    return $best
}

# The transistor DCO's frequency at the preset codes, read from the closed-loop run itself: the
# codes are held from the first trace line that shows them (PRESET) to the last one before the R_R
# load's first update moves FINE; over the REF rises between those two lines (refs, s, mid-rail) the
# DCO's phase (CKVT rises counted, the fraction between the rises around each REF rise) advances
# by f / fref a cycle. trace: logic::trace rows; ckv: CKVT rises (s); REF rises at or after tlim
# (s) are not read (the phase step: with the load at cycle 15 and the step at 16, the last rise
# while the codes are held is the step's own, 0.2 period later). Returns a dict f_hz, n (cycles),
# k0 (the first REF rise's index in refs); an error when fewer than two REF rises fall inside.
proc loop::preset_freq {trace refs ckv band fine fref {tlim ""}} {
    set ton ""; set toff ""
    foreach r $trace {
        set held [expr {[dict get $r band] == $band && [dict get $r fine] == $fine}]
        set t [expr {[dict get $r t_ns] * 1e-9}]
        if {$ton eq ""} {
            if {$held && [dict get $r state] == 5} { set ton $t; set toff $t }
        } elseif {$held} {
            set toff $t
        } else {
            break
        }
    }
    if {$ton eq ""} { error "loop: the trace never shows the preset codes (band $band, fine $fine) in the PRESET state" }
    set th {}; set k0 ""
    set i 0; set n [llength $ckv]; set k 0
    foreach r $refs {
        if {$r > $ton && $r < $toff && ($tlim eq "" || $r < $tlim)} {
            while {$i + 1 < $n && [lindex $ckv [expr {$i + 1}]] <= $r} { incr i }
            if {$i + 1 >= $n || [lindex $ckv $i] > $r} { error "loop: no CKVT rise on both sides of the REF rise at [format %.4g $r] s" }
            set c0 [lindex $ckv $i]; set c1 [lindex $ckv [expr {$i + 1}]]
            lappend th [expr {$i + ($r - $c0) / ($c1 - $c0)}]
            if {$k0 eq ""} { set k0 $k }
        }
        incr k
    }
    if {[llength $th] < 2} { error "loop: fewer than two REF rises while the preset codes are held ([format %.3f [expr {$ton * 1e9}]] to [format %.3f [expr {$toff * 1e9}]] ns)" }
    set nc [expr {[llength $th] - 1}]
    return [dict create f_hz [expr {([lindex $th end] - [lindex $th 0]) / $nc * $fref}] n $nc k0 $k0]
}

# The fine code for target_hz at band, from the transistor DCO itself (one deck, settled readings):
# the model's cubic band table is 0.1 to 0.2 % off on the bands left out of its fit, and in preset
# mode that error is the frequency step the tracking gear must take up from the first cycle; with
# the flat bias it was 0.23 % at band 9 (tt), which took the phase error past the loss-of-lock
# threshold before the integrator had moved FINE, and the relock returned to the same preset: a
# limit cycle (docs/notes/loop-flat-bias-presets.md). A PHY presets the codes of its own last
# calibration, which are the transistors'. Reads the band at the table's fine code (or 32 below
# the top) and 32 codes above it, each two periods after a settle (prelude_ns from the operating
# point with VBP held until 1 ns; settle_ns after the change), and takes the code on the line
# through them. Returns a dict fine, f_hz (by the line), fa, fb (the readings), fa_code, fb_code,
# k (Hz a code), deck.
proc loop::preset_fine {ctx dir band fine target {prelude_ns 4.5} {settle_ns 3.5}} {
    spice::rundir $dir
    set fa_code [expr {min($fine, 511 - 32)}]
    set fb_code [expr {$fa_code + 32}]
    set w [format %.4f [expr {1.1 * 2.5e9 / (0.9 * $target)}]]
    set segs [list [list $band $fa_code $w 0.0 2] [list $band $fb_code $w $settle_ns 2]]
    set d [dco::deck $ctx $dir $segs [list tag preset_fine read cross buffers 0 prelude_ns $prelude_ns vbp_hold_ns 1.0 fmax_hz [expr {1.3 * $target}]]]
    set r [dco::results_cross [spice::run $d] $segs]
    set fa [lindex $r 0 2]; set fb [lindex $r 1 2]
    return [loop::preset_line $fa_code $fa $fb_code $fb $target [dict create deck $d]]
}

# The code on the line through (ca, fa) and (cb, fb) nearest target, in 0..511: a dict fine, f_hz
# (the line's frequency there), fa, fb, fa_code, fb_code, k, and the entries of extra.
proc loop::preset_line {ca fa cb fb target {extra {}}} {
    set k [expr {($fb - $fa) / double($cb - $ca)}]
    if {!($k > 0)} { error [format "loop: the DCO's frequency does not rise from fine %d (%.4f GHz) to fine %d (%.4f GHz)" $ca [expr {$fa / 1e9}] $cb [expr {$fb / 1e9}]] }
    set c [expr {int(round($ca + ($target - $fa) / $k))}]
    if {$c < 0 || $c > 511} { error [format "loop: %.4f GHz lies outside the preset band's fine range (code %d by the line through fine %d and %d)" [expr {$target / 1e9}] $c $ca $cb] }
    return [dict merge $extra [dict create fine $c f_hz [expr {$fa + ($c - $ca) * $k}] fa $fa fb $fb fa_code $ca fb_code $cb k $k]]
}

# The model's DCO with band b's period set so that it runs at f_hz at (band, fine): the model's
# table comes from a cubic fit over nine bands (0.1 to 0.2 % off on the bands left out of it), which
# the full lock sequence calibrates away, but which in preset mode leaves the two loops a different
# frequency error at the same codes for their integrators to take up (docs/notes/model-fine-split.md).
# Returns the model dict.
proc loop::model_at {model band fine f_hz} {
    set dco [dict get $model dco]
    set tab [dict get $dco table]
    lset tab $band [expr {[lindex $tab $band] + (1.0 / $f_hz - [modelfit::dco_period $dco $band $fine])}]
    dict set model dco table $tab
    return $model
}

# The cycle of the first conversion the logic used in the tracking gear (state 8), numbered as
# modelrun::phase_error numbers them, or "" when it never shifted.
proc loop::track_cycle {trace} {
    foreach r $trace {
        if {[dict get $r state] == 8 && [dict get $r ready]} {
            return [expr {int(floor(([dict get $r t_ns] * 1e-9 - $modeldeck::t0) * $loop::fref)) - 1}]
        }
    }
    return ""
}

# The largest step of the transient's one retry. ngspice with the kit's OSDI model cannot recover
# from a failed time point: one Newton failure ends the run with "Timestep too small"
# (docs/notes/tdc-sim-cost.md). A run that ends so is run again from the start with this largest
# step, printed; an abort then is an error. The first run keeps the bench's own step, so a run
# that needs no retry is the same run as before (docs/notes/loop-ff-timestep.md).
namespace eval loop { variable retry_tmax 2p }

# The deck text with the largest step on its '.tran STEP STOP START TMAX uic' line (there once).
proc loop::with_tmax {text tmax} {
    if {[regsub -line {^(\.tran \S+ \S+ \S+ )\S+( uic)$} $text "\\1$tmax\\2" text] != 1} {
        error "loop: the deck has no single '.tran STEP STOP START TMAX uic' line"
    }
    return $text
}

# Whether a failed run's log shows the time-step abort that the retry may mend.
proc loop::timestep_abort {log} {
    return [string match "*Timestep too small*" $log]
}

# Run the transistor loop's deck; on a time-step abort, once more with the retry's largest step.
# Returns the log's text; a second abort, or any other failure, is an error.
proc loop::run_transient {deck} {
    variable retry_tmax
    set logf [file rootname $deck].log
    if {![catch {spice::run_parallel [list $deck] 1} logs]} { return [dict get $logs $deck] }
    set text [expr {[file exists $logf] ? [spice::slurp $logf] : ""}]
    if {![loop::timestep_abort $text]} { error $logs }
    set keep [file rootname $deck].abort.log
    file copy -force $logf $keep
    set at ?
    regexp {time = (\S+), timestep} $text - at
    set f [open $deck]; set deckt [read $f]; close $f
    set f [open $deck w]; puts -nonewline $f [loop::with_tmax $deckt $retry_tmax]; close $f
    spice::say "transient: time-step abort at $at s; run again with a largest step of $retry_tmax (the aborted run's log kept as [file tail $keep])"
    return [dict get [spice::run_parallel [list $deck] 1] $deck]
}

# The closed-loop deck: REFIN with a step of step_s (s) from cycle kstep (step_s 0: none).
proc loop::deck {ctx dir presets kstep step_s tag {ncyc ""}} {
    variable fref; variable nrun; variable refedge; variable cload; variable tmax; variable fcw
    if {$ncyc eq ""} { set ncyc $nrun }
    set dir [spice::rundir $dir]
    set root $spice::root
    set vdd [dict get $ctx vdd]
    set T [expr {1.0 / $fref}]
    set t0s $modeldeck::t0
    set tr [spice::seconds $refedge]
    set pwl [loop::refin_pwl $vdd $t0s $T $ncyc $kstep $step_s $tr]
    set tstop [expr {$t0s + $ncyc * $T}]
    logic::build $dir
    set lines {}
    lappend lines [spice::preamble $ctx]
    foreach f {dco.sp gro.sp tdc.sp cnt6.sp iwagro.sp} { lappend lines ".include [file join $root spice $f]" }
    lappend lines [logic::include]
    # power-up: the supply ramps from 0 with no initial condition (the TDC's frozen ring has
    # floating nodes, so there is no DC operating point); RSTN is released after the ramp
    lappend lines "VDD vdd 0 PWL(0 0 0.2n {vdd})"
    lappend lines "VRSTN rstn 0 PWL(0 0 0.5n 0 [format %.4e $modeldeck::trst_n] {vdd})"
    lappend lines "VREFIN refin 0 PWL([join $pwl { }])"
    lappend lines "CLOAD clkout 0 $cload"
    set analog "Xa vdd 0 refin TRST KICK CAL CALW BAND4 BAND3 BAND2 BAND1 BAND0"
    append analog " FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 clkout REF CKR CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO"
    for {set i 30} {$i >= 0} {incr i -1} { append analog " P$i" }
    append analog " CA2 CA1 CA0 CB2 CB1 CB0 iwagro_analog"
    lappend lines $analog
    lappend lines [logic::instance Xlogic $presets [lreplace [logic::ports] 0 5 vdd 0 CKR REF DIVO rstn]]
    lappend lines ".options method=trap"
    # ff starts at the retry's step: at 3 ps its deck ends on its time step at 6.5 ns every time
    # (flop 1's master latch flipping within three steps at -40 C; docs/notes/loop-ff-timestep.md).
    # Smaller steps forced only where flop 1 flips, 3 ps elsewhere, were tried and ended on their
    # time step too (docs/notes/loop-ff-cost.md)
    variable retry_tmax
    set step [expr {[dict get $ctx corner] eq "ff" ? $retry_tmax : $tmax}]
    lappend lines ".tran 0.5p [format %.6e $tstop] 0 $step uic"
    lappend lines ".control"
    lappend lines "run"
    # CLKOUT and the supply current for the rows; REF and CKVT at flop 1 of the input stage (R19)
    lappend lines "wrdata loop_wave.txt v(clkout) i(VDD) v(REF) v(xa.ckvt)"
    # the run's cost in Newton iterations (the log also gives its time points: "No. of Data Rows")
    lappend lines "rusage totiter"
    lappend lines "echo loop_done"
    lappend lines ".endc"
    set title "iwagro closed loop, FCW $fcw, corner [dict get $ctx corner], [expr {$step_s > 0 ? "REF [format %.2f [expr {$step_s * 1e12}]] ps later from cycle $kstep" : "no step"}]"
    return [spice::write_deck [file join $dir $tag.sp] $title [join $lines \n]]
}

if {[info exists ::loop_no_main]} { return }
spice::main {
    set ctx [spice::context]
    set dir [spice::rundir [dict get $ctx dir]]
    set vdd [dict get $ctx vdd]
    set T [expr {1.0 / $loop::fref}]
    set f0 [expr {$loop::fcw * $loop::fref}]
    set tdco [expr {1.0 / $f0}]
    set kstep $modelrun::kstep
    set step_s [expr {$modelrun::step_frac * $tdco}]
    if {$kstep + $loop::ncmp > $loop::ncyc} { error "loop: the step (cycle $kstep) and its $loop::ncmp compared conversions do not fit in the specification's $loop::ncyc cycles" }
    # The budget (the architecture, section "Simulation cost and CI's time": 50 CPU-minutes a run):
    # at ff the transient needs 2 ps steps (docs/notes/loop-ff-timestep.md) and cost 117 CPU-minutes
    # of a 125-minute bench on 2026-12-21 (load 2 to 9.5; 67 minutes at load 4 to 8 on 2026-12-20),
    # so the sign-off does not run it until it is cut: the run fails here, plainly, and its rows at
    # ff stay open in signoff/pending with that cost. IWAGRO_LOOP_FF=1 runs it (a designing run).
    if {[dict get $ctx corner] eq "ff" && !([info exists ::env(IWAGRO_LOOP_FF)] && $::env(IWAGRO_LOOP_FF) eq "1")} {
        error "loop: not run at ff in the sign-off: its transient at 2 ps steps costs over twice the bench's budget of 50 CPU-minutes (117 of 125 CPU-minutes measured on 2026-12-21 at load 2 to 9.5; docs/notes/loop-ff-cost.md); ref_spur, model_agreement and ref_margin_loop at ff stay open (signoff/pending). A designing run: IWAGRO_LOOP_FF=1 signoff sim signoff/iwagro.toml loop --corner ff"
    }
    spice::say "loop bench at corner [dict get $ctx corner]: vdd $vdd V, [dict get $ctx temp] C, FCW $loop::fcw, $loop::nrun reference cycles (the specification's $loop::ncyc and the cycle that reads the last), REF [format %.2f [expr {$step_s * 1e12}]] ps later from cycle $kstep, wire-load scale [dict get $ctx wscale]"
    modelrun::prepare loop

    # ---- 1. the blocks at this corner and the presets (then flop 1's aperture deck), one deck at a time ----
    set t_start [clock seconds]
    set apd [loop::aperture_deck $ctx [file join $dir aperture]]
    set model [modelrun::blocks $ctx $dir [list [dict get $apd deck]] 0]
    set presets [modelrun::presets $model $loop::fcw 1]
    set t_blocks [expr {[clock seconds] - $t_start}]
    set p [modelfit::preset [dict get $model dco] $f0]
    spice::say [format "presets from the blocks measured at this corner: band %d fine %d (model %.4f GHz), K_TDC %s, KNORM %s (K_DCO %.3f MHz a code over mid +-32); no acquisition gear in preset mode" \
        [dict get $presets band0] [dict get $presets fine0] [expr {[dict get $p f_hz] / 1e9}] [dict get $presets ktdc] \
        [dict get $presets knorm] [expr {[dict get $p kdco_hz] / 1e6}]]
    # The fine preset from the transistor DCO at the preset band, as a PHY's stored calibration code
    # is the transistors' own; the model set to the same frequency there (loop::preset_fine)
    set pf0 [loop::preset_fine $ctx [file join $dir preset] [dict get $presets band0] [dict get $presets fine0] $f0]
    set fine_tab [dict get $presets fine0]
    dict set presets fine0 [dict get $pf0 fine]
    set model [loop::model_at $model [dict get $presets band0] [dict get $pf0 fine] [dict get $pf0 f_hz]]
    spice::say [format "preset fine code from the transistor DCO at band %d: fine %d %.4f GHz, fine %d %.4f GHz (%.3f MHz a code, %s): fine %d, %.4f GHz by the line (the table's fine %d)" \
        [dict get $presets band0] [dict get $pf0 fa_code] [expr {[dict get $pf0 fa] / 1e9}] [dict get $pf0 fb_code] [expr {[dict get $pf0 fb] / 1e9}] \
        [expr {[dict get $pf0 k] / 1e6}] [file tail [dict get $pf0 deck]] [dict get $pf0 fine] [expr {[dict get $pf0 f_hz] / 1e9}] $fine_tab]

    # ---- 2. flop 1's aperture (its deck ran after the blocks') ----
    set ap [loop::aperture_read $apd [dict get $model extra [dict get $apd deck]] $t_blocks]
    set a [expr {[dict get $ap a_ps] * 1e-12}]
    spice::say [format "flop 1's aperture: %.2f ps after the CKV edge (%s in %s, %d s); scan (REF lead ps, RT from CKV edge n): %s" \
        [dict get $ap a_ps] [file tail [dict get $ap deck]] [file dirname [dict get $ap deck]] [dict get $ap secs] [join [dict get $ap scan] {, }]]

    # ---- 3. the model with the step, as planned: the step must meet its tracking gear ----
    set t_m [clock seconds]
    set m0 [modelrun::case $model $loop::fcw [file join $dir model] [dict create presets $presets tag model_plan ncyc $loop::nrun \
        phi [modelrun::step_phi $loop::nrun $kstep $step_s]]]
    set k0 [loop::track_cycle [dict get $m0 trace]]
    set l0 [loop::load_of [dict get $m0 trace]]
    if {$k0 eq "" || $k0 > $kstep} { error "loop: in the model the step at cycle $kstep does not meet the tracking gear (its first tracking conversion: cycle [expr {$k0 eq {} ? {none} : $k0}])" }
    set t_plan [expr {[clock seconds] - $t_m}]
    spice::say "model as planned ([file tail [dict get $m0 deck]]): R_R load at cycle [lindex $l0 0] (phiE [format %+.4f [lindex $l0 1]]), tracking gear from cycle $k0, the step at cycle $kstep"

    # ---- 4. the closed transistor loop: one run of the specification's 64 cycles, the step inside ----
    # in the run folder itself (loop.sp, loop.log: scripts/plots.tcl draws the lock transient from them)
    set dA [loop::deck $ctx $dir $presets $kstep $step_s loop]
    set t_sim [clock seconds]
    set lg [loop::run_transient $dA]
    set t_tran [expr {[clock seconds] - $t_sim}]
    logic::check_log $lg $dA
    if {[string first loop_done $lg] < 0} { error "loop: [file tail $dA] did not reach its end (see [file rootname $dA].log)" }
    set trA [logic::trace $lg]
    set lT [loop::load_of $trA]
    if {$lT eq ""} { error "loop: the transistor loop's logic never loaded R_R" }

    # ---- 5. the rows' figures ----
    foreach r $trA {
        spice::say [format "trace %9.3f ns ready %d state %d tracking %d load %d phiE %+.4f eps %.4f dG %d FINE %d BAND %d LOCK %d LOL %d" \
            [dict get $r t_ns] [dict get $r ready] [dict get $r state] [dict get $r tracking] [dict get $r load] \
            [dict get $r phie] [dict get $r eps] [dict get $r dg] [dict get $r fine] [dict get $r band] [dict get $r lock] [dict get $r lol]]
    }
    set rows [spice::read_wrdata [file join [file dirname $dA] loop_wave.txt]]
    # REFIN's edges as the deck drives them: the step's tail is part of what the rows judge
    set refs [loop::ref_edges $modeldeck::t0 $T $loop::ncyc $kstep $step_s [spice::seconds $loop::refedge]]
    set r [loop::judge $rows $trA $refs $modeldeck::t0 $vdd $T $loop::fcw $loop::nlast]
    set k 0
    foreach o [dict get $r offsets] {
        spice::say [format "cycle %2d  CLKOUT edge after REFIN by %.2f ps" $k [expr {$o*1e12}]]
        incr k
    }
    spice::say [format "cycles %d to %d: CLKOUT at %.6f x FCW x fref; lock point eps %.3f (%.3f to %.3f, R9)" $loop::nlast \
        [expr {$loop::ncyc - 1}] [dict get $r fratio] [dict get $r eps] [dict get $r eps_min] [dict get $r eps_max]]

    # R19: REF against CKVT at flop 1, every judged cycle
    set refr [loopmeas::edges $rows [expr {$vdd / 2.0}] 4 5]
    set ckv [loopmeas::edges $rows [expr {$vdd / 2.0}] 6 7]
    set w0 [expr {$modeldeck::t0 + ($loop::ncyc - $loop::nlast) * $T}]
    set refj [loopmeas::window $refr $w0 [expr {$modeldeck::t0 + $loop::ncyc * $T}]]
    if {[llength $refj] != $loop::nlast} { error "loop: [llength $refj] REF rises in the last $loop::nlast cycles" }
    set mg [loop::ref_margins $refj $ckv $a]
    set least [tcl::mathfunc::min {*}[lmap m $mg {lindex $m 2}]]
    set xs [lmap m $mg {lindex $m 0}]
    spice::say [format "R19: REF at flop 1 %.2f to %.2f ps after the last CKVT rise (period %.2f ps), flop 1 decides %.2f ps after a rise: least margin %.2f ps" \
        [expr {[tcl::mathfunc::min {*}$xs] * 1e12}] [expr {[tcl::mathfunc::max {*}$xs] * 1e12}] [expr {[lindex $mg 0 1] * 1e12}] \
        [dict get $ap a_ps] [expr {$least * 1e12}]]

    spice::figure phase_pp_ps [expr {[dict get $r pp] * 1e12}] %.3f
    spice::figure spur_dbc [dict get $r spur] %.2f
    spice::figure power_mw [expr {[dict get $r power] * 1e3}] %.3f
    spice::figure ref_margin_ps [expr {$least * 1e12}] %.3f

    # ---- 6. the model, at the transistors' frequency at the preset codes and its R_R load leaving
    # the transistors' phase error, without and with the step ----
    set t_m2 [clock seconds]
    # REF rises before the step's cycle only (a quarter cycle before its undelayed rise)
    set pf [loop::preset_freq $trA $refr $ckv [dict get $presets band0] [dict get $presets fine0] $loop::fref \
        [expr {$modeldeck::t0 + ($kstep - 0.25) * $T}]]
    set fm0 [expr {1.0 / [modelfit::dco_period [dict get $model dco] [dict get $presets band0] [dict get $presets fine0]]}]
    set model [loop::model_at $model [dict get $presets band0] [dict get $presets fine0] [dict get $pf f_hz]]
    spice::say [format "the transistors' DCO at the preset codes (band %d, fine %d): %.6f GHz over %d cycles from cycle %d, before the R_R load; the model's table gave %.6f GHz (%+.4f %%): the model's band %d is set to the transistors' frequency" \
        [dict get $presets band0] [dict get $presets fine0] [expr {[dict get $pf f_hz] / 1e9}] [dict get $pf n] [dict get $pf k0] \
        [expr {$fm0 / 1e9}] [expr {100.0 * ($fm0 - [dict get $pf f_hz]) / [dict get $pf f_hz]}] [dict get $presets band0]]
    set tol [expr {1.0 / [dict get $presets ktdc]}]
    set mm [loop::model_matched $model $presets [file join $dir model] $kstep $step_s $tdco [lindex $lT 1] $tol]
    set mA [dict get $mm runA]
    set mB [dict get $mm runB]
    set t_model [expr {$t_plan + [clock seconds] - $t_m2}]
    spice::say [format "model: REF %.4f period later from cycle %d (%d step-free runs) puts its R_R load at cycle %d, phiE %+.4f, against the transistors' %d, %+.4f (within %.4f: one TDC step); %s and %s in %s" \
        [dict get $mm d] $loop::koff [dict get $mm tries] [lindex [dict get $mm load] 0] [lindex [dict get $mm load] 1] \
        [lindex $lT 0] [lindex $lT 1] $tol [file tail [dict get $mA deck]] [file tail [dict get $mB deck]] [file dirname [dict get $mA deck]]]

    # ---- 7. the step's response against the model ----
    # the step's response, transistors and model, each the run's phiE less its baseline before the
    # step: the ready conversions from the later of the two loads (at most nbase of them)
    set kt [loop::track_cycle $trA]
    if {$kt eq "" || $kt > $kstep} { error "loop: the step at cycle $kstep did not meet the tracking gear (the run's first tracking conversion: cycle [expr {$kt eq {} ? {none} : $kt}])" }
    set km [loop::track_cycle [dict get $mB trace]]
    if {$km eq "" || $km > $kstep} { error "loop: in the model the step at cycle $kstep did not meet the tracking gear" }
    set nb [expr {min($loop::nbase, $kstep - max([lindex $lT 0], [lindex [dict get $mm load] 0]))}]
    if {$nb < 1} { error "loop: no conversion between the R_R load and the step for a baseline" }
    set pt [modelrun::phase_error [dict create trace $trA]]
    set pm [modelrun::phase_error $mB]
    set ag [loop::agreement $pm $pt $kstep $modelrun::step_frac $nb $loop::ncmp]
    set rt [loop::rebase $pt $kstep $nb]
    set rm [loop::rebase $pm $kstep $nb]
    # what the baseline leaves: the step-free model's own drift over the compared cycles
    set drift [loop::largest [loop::rebase [modelrun::phase_error $mA] $kstep $nb] $kstep [dict get $ag n]]
    set lm {}; set lt {}
    for {set k [expr {$kstep - $nb}]} {$k < $kstep + [dict get $ag n]} {incr k} {
        # (format outside expr: expr would read "+0.000" back as a number)
        lappend lm [if {[dict exists $rm $k]} { format %+.3f [dict get $rm $k] } else { string cat - }]
        lappend lt [if {[dict exists $rt $k]} { format %+.3f [dict get $rt $k] } else { string cat - }]
    }
    spice::say "R_R load at cycle [lindex $lT 0] (transistors) and [lindex [dict get $mm load] 0] (model); tracking gear from cycle $kt (transistors) and $km (model); REF $modelrun::step_frac DCO period later from cycle $kstep"
    spice::say [format "the step-free model's phase error over the compared cycles, less its baseline: at most %.4f DCO period (%.1f %% of the step)" \
        $drift [expr {100.0 * $drift / $modelrun::step_frac}]]
    spice::say "step response (phiE less its mean over the $nb cycles before the step, DCO periods) from cycle [expr {$kstep - $nb}], model:       [join $lm { }]"
    spice::say "step response (phiE less its mean over the $nb cycles before the step, DCO periods) from cycle [expr {$kstep - $nb}], transistors: [join $lt { }]"
    spice::say [format "model against transistors over %d cycles from the step: largest difference %.1f %% of the step, at cycle %d" \
        [dict get $ag n] [dict get $ag err_pct] [dict get $ag worst_k]]
    set sp {}
    dict for {k v} $rt { if {$k >= $kstep - $nb} { dict set sp $k $v } }
    if {[catch {modelplot::step [file join $dir loop_step.png] $sp $kstep $modelrun::step_frac \
            "Loop at [dict get $ctx corner], FCW 16: REF $modelrun::step_frac DCO period later at cycle $kstep" $rm {transistors model}} m]} {
        spice::say "no step plot: $m"
    } else { spice::say "plot: $m" }

    spice::say [format "times: blocks, presets and aperture scan (one deck at a time) %d s, model runs %d s, closed-loop transient (%d cycles) %d s, whole bench %d s" \
        $t_blocks $t_model $loop::nrun $t_tran [expr {[clock seconds] - $t_start}]]
    spice::figure model_err_pct [dict get $ag err_pct] %.2f
}

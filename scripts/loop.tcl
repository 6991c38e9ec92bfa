# loop.tcl: the `loop` bench. The corner's whole transistor deck (spice/iwagro.sp) closed through
# the logic (rtl/, through d_cosim), at FCW 16 (4 GHz from 250 MHz), for 64 reference cycles.
#
# 1. Measures, at this corner, what the logic is preset with (the register values that band
#    search and calibration will produce once they exist): the band and fine code nearest 4 GHz
#    and K_DCO (scripts/lib/dco.tcl, short DCO-only runs), and K_TDC (GRO steps per DCO period,
#    from the free-running ring period of the TDC held open, loop::ktdc).
# 2. Runs the closed loop from reset: the logic holds the preset codes for `settle` cycles, loads
#    R_R to the nearest whole period (design review R10 and the second review's case 1), and
#    tracks. The reference carries a phase step of `step_frac` DCO periods at cycle `kstep`.
# 3. Prints, over the last 32 reference cycles:
#      phase_pp_ps   peak-to-peak phase of CLKOUT against REFIN (row lock_phase)
#      spur_dbc      the worst reference spur (fref x 1..4) of CLKOUT, from its TIE (row ref_spur)
#      power_mw      supply power of every transistor block (row power_analog)
#      eps           the lock point read by the logic, mean over the cycles (about 0.5, R9)
#    and, as "#" lines, the logic's trace a cycle and the phase of each reference cycle.
# model_err_pct is not printed: the behavioural model does not exist yet (signoff/pending).
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib loopmeas.tcl]
source [file join [file dirname [info script]] lib logic.tcl]
source [file join [file dirname [info script]] lib dco.tcl]

namespace eval loop {
    variable fref 250e6
    variable fcw 16
    variable ncyc 64            ;# reference cycles simulated
    variable nlast 32           ;# cycles judged at the end
    variable settle 2           ;# CKR cycles at the preset codes before tracking
    variable acq 16             ;# cycles of the acquisition gear once tracking starts
    variable kstep 12           ;# reference cycle at which the phase step is applied
    variable step_frac 0.25     ;# phase step, DCO periods (REF later: the DCO must catch up)
    variable tmax 3p            ;# largest time step: 83 a DCO period (kit notes: 50 for frequency)
    variable refedge 30p        ;# REFIN rise and fall time
    variable cload 20f          ;# the PHY's clock-tree input on CLKOUT
}

# K_TDC at this corner: the TDC's ring runs free (REF high, no CKV edge, so RT never comes) and its
# period gives the step: K_TDC = T_DCO / (T_ring / 2N).
proc loop::ktdc {ctx f0 {n 31}} {
    set dir [spice::rundir [file join [dict get $ctx dir] ktdc]]
    set root $spice::root
    set p {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend p P$i }
    set body [join [list \
        [spice::preamble $ctx] \
        ".include [file join $root spice gro.sp]" \
        ".include [file join $root spice tdc.sp]" \
        "VDD vdd 0 PWL(0 0 0.2n {vdd})" \
        "VRSTN rstn 0 PWL(0 0 0.5n 0 0.52n {vdd})" \
        "VREF ref 0 PWL(0 0 1n 0 1.02n {vdd})" \
        "VCKV ckv 0 0" \
        "VCAL cal 0 0" \
        "Xt ref ckv cal rstn rt en [join $p] ca2 ca1 ca0 cb2 cb1 cb0 vdd 0 tdc" \
        ".options method=trap" \
        ".tran 0.2p 5n 0 0.5p uic" \
        ".meas tran tr1 when v(P0)={vdd/2} rise=2" \
        ".meas tran tr2 when v(P0)={vdd/2} rise=6"] \n]
    set deck [spice::write_deck [file join $dir ktdc.sp] "K_TDC: the TDC's ring running free" $body]
    set log [spice::run $deck 900]
    set tring [expr {([spice::value $log tr2] - [spice::value $log tr1]) / 4.0}]
    if {$tring <= 0} { error "loop: the TDC's ring period is not positive" }
    set step [expr {$tring / (2.0 * $n)}]
    spice::say [format "TDC ring period %.2f ps, step %.3f ps" [expr {$tring*1e12}] [expr {$step*1e12}]]
    return [expr {1.0 / $f0 / $step}]
}

# The counter's fixed offset (spice/cnt6.sp): CNT is the count of CKV edges before RT, plus one.
proc loop::cnt6_offset {} { return 1 }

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

# The figures of a finished run over its last nlast reference cycles. rows: {t v(CLKOUT) t i(VDD)};
# trace: logic::trace rows; refs: REFIN's rising edges (mid-swing), one a cycle, cycle k starting
# at t0 + k T. Returns a dict: offsets (delay from each REFIN edge to the next CLKOUT edge), pp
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
        if {[dict get $r t_ns] * 1e-9 >= $w0 && [dict get $r tracking]} { lappend eps [dict get $r eps] }
    }
    if {[llength $eps] < $nlast - 4} { error "loop: the logic tracked on only [llength $eps] of the last $nlast cycles" }
    set epsm [expr {[tcl::mathop::+ {*}$eps] / [llength $eps]}]
    lassign [loopmeas::tie $wedges] - tout -
    return [dict create offsets $offs pp $pp spur $spur power $pw eps $epsm \
                eps_min [tcl::mathfunc::min {*}$eps] eps_max [tcl::mathfunc::max {*}$eps] \
                fratio [expr {$tdco / $tout}]]
}

if {[info exists ::loop_no_main]} { return }
spice::main {
    set ctx [spice::context]
    set dir [spice::rundir [dict get $ctx dir]]
    set root $spice::root
    set vdd [dict get $ctx vdd]
    set T [expr {1.0 / $loop::fref}]
    set f0 [expr {$loop::fcw * $loop::fref}]
    set tdco [expr {1.0 / $f0}]
    spice::say "loop bench at corner [dict get $ctx corner]: vdd $vdd V, [dict get $ctx temp] C, FCW $loop::fcw, $loop::ncyc reference cycles, wire-load scale [dict get $ctx wscale]"

    # ---- 1. presets measured at this corner ----
    set t_start [clock seconds]
    set preset [dco::preset $ctx $f0]
    set band [dict get $preset band]
    set fine [dict get $preset fine]
    set kdco [dict get $preset kdco_hz]
    spice::say "preset: band $band fine $fine at [format %.4f [expr {[dict get $preset f_hz]/1e9}]] GHz, K_DCO [format %.3f [expr {$kdco/1e6}]] MHz per fine step"
    set ktdc [loop::ktdc $ctx $f0]
    spice::say "K_TDC [format %.3f $ktdc] GRO steps per DCO period at [format %.2f [expr {$f0/1e9}]] GHz"
    set knorm [expr {$loop::fref / $kdco}]
    set cntofs [loop::cnt6_offset]

    # ---- 2. the closed-loop deck ----
    logic::build $dir -trace
    set t0 1n
    set t0s 1e-9
    set step [expr {$loop::step_frac * $tdco}]
    set tr [spice::seconds $loop::refedge]
    set pwl [loop::refin_pwl $vdd $t0s $T $loop::ncyc $loop::kstep $step $tr]
    set tstop [expr {$t0s + $loop::ncyc * $T}]
    set lines {}
    lappend lines [spice::preamble $ctx]
    foreach f {dco.sp gro.sp tdc.sp cnt6.sp iwagro.sp} { lappend lines ".include [file join $root spice $f]" }
    lappend lines [logic::include]
    # power-up: the supply ramps from 0 with no initial condition (the TDC's frozen ring has
    # floating nodes, so there is no DC operating point); RSTN is released after the ramp
    lappend lines "VDD vdd 0 PWL(0 0 0.2n {vdd})"
    lappend lines "VRSTN rstn 0 PWL(0 0 0.5n 0 0.52n {vdd})"
    lappend lines "VREFIN refin 0 PWL([join $pwl { }])"
    lappend lines "CLOAD clkout 0 $loop::cload"
    set nodes [logic::ports]
    set analog "Xa vdd 0 refin rstn KICK CAL BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0"
    append analog " clkout REF CKR CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DIVO"
    for {set i 30} {$i >= 0} {incr i -1} { append analog " P$i" }
    append analog " CA2 CA1 CA0 CB2 CB1 CB0 iwagro_analog"
    lappend lines $analog
    set lnodes [lreplace $nodes 0 4 vdd 0 CKR REF rstn]
    lappend lines "Xlogic [join $lnodes] logic band0=$band fine0=$fine fcw=$loop::fcw cntofs=$cntofs ktdc=[format %.4f $ktdc] knorm=[format %.3f $knorm] settle=$loop::settle acq=$loop::acq"
    lappend lines ".options method=trap"
    lappend lines ".tran 0.5p [format %.6e $tstop] 0 $loop::tmax uic"
    lappend lines ".control"
    lappend lines "run"
    lappend lines "wrdata loop_wave.txt v(clkout) i(VDD)"
    lappend lines "echo loop_done"
    lappend lines ".endc"
    set deck [spice::write_deck [file join $dir loop.sp] "iwagro closed loop, FCW $loop::fcw, corner [dict get $ctx corner]" [join $lines \n]]

    set t_sim [clock seconds]
    set log [spice::run $deck 6000]
    logic::check_log $log $deck
    if {[string first loop_done $log] < 0} { error "loop: the run did not reach its end (see [file rootname $deck].log)" }
    spice::say "closed-loop transient: [expr {[clock seconds] - $t_sim}] s (presets [expr {$t_sim - $t_start}] s)"

    # ---- 3. figures over the last 32 cycles ----
    set rows [spice::read_wrdata [file join $dir loop_wave.txt]]
    set refs [loop::ref_edges $t0s $T $loop::ncyc $loop::kstep $step $tr]
    set r [loop::judge $rows [logic::trace $log] $refs $t0s $vdd $T $loop::fcw $loop::nlast]
    set k 0
    foreach o [dict get $r offsets] {
        spice::say [format "cycle %2d  CLKOUT edge after REFIN by %.2f ps" $k [expr {$o*1e12}]]
        incr k
    }
    spice::say [format "last %d cycles: CLKOUT at %.6f x FCW x fref, eps %.3f to %.3f" $loop::nlast \
        [dict get $r fratio] [dict get $r eps_min] [dict get $r eps_max]]
    set pp [dict get $r pp]
    set spur [dict get $r spur]
    set pw [dict get $r power]
    set epsm [dict get $r eps]
    spice::figure phase_pp_ps [expr {$pp * 1e12}] %.3f
    spice::figure spur_dbc $spur %.2f
    spice::figure power_mw [expr {$pw * 1e3}] %.3f
    spice::figure eps $epsm %.4f
}

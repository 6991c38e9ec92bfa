# model.tcl: the `model` bench. The behavioural loop of the specification ("Then: logic and model"):
# a Verilog-A DCO and a SystemVerilog TDC quantiser, both fitted to this corner's transistors, with
# the logic (rtl/) through d_cosim, in ngspice.
#
# 1. Measures the blocks at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (scripts/lib/
#    modelmeas.tcl): the DCO's band table, fine gain and supply gain; the TDC's step, offset and bow
#    (nominal transistors; the mismatch seeds are the `tdc` bench's), one deck at a time (design
#    review R29: a bench run at several points runs one deck at a time).
#    Every figure the model uses is printed with the deck that measured it.
# 2. Runs the loop from reset at FCW 12, 16 and 18 with the logic's full lock sequence (mode 0:
#    band search, K_TDC by two calibration windows, K_DCO and KNORM by the logic's own measurement,
#    R_R load, acquisition, tracking), every register at its reset value but the FCW, one FCW after
#    the other. LOCK's first rise gives the lock time. From 2.16 us the reference carries a phase modulation of ten tones;
#    the DCO's phase at REF gives the closed-loop response at each tone and its -3 dB bandwidth
#    (scripts/lib/modelfit.tcl; the method is checked in tests/model.test on a discrete loop whose
#    bandwidth is known). The logic's own calibration (band, K_TDC, KNORM) is printed against what
#    the model's tables give.
# 3. Design review R8: at the FCW whose locked fine code has the least room, the run from reset
#    again, and after lock the DCO's supply drifts 35 mV (within 0.665..0.735 V, toward the end that
#    pushes FINE toward its nearer end) over 1 us, with the DCO's supply gain from step 1: the FINE
#    excursion, the largest phase error and whether LOCK held ("#" lines).
# Figures, one a FCW, every value judged:
#   lock_time_us   reset to LOCK, band search included (row lock_time); the bench fails when LOCK
#                  does not rise before the modulation starts
#   bw_mhz         closed-loop -3 dB bandwidth after the logic's gain normalisation (row bandwidth)
# Run folder: $SIGNOFF_DIR (dco/, tdc/, fcw12/, fcw16/, fcw18/, drift/), with the plots
# model_response.png (|H| against the discrete loop's) and model_lock.png (the DCO's frequency
# error a cycle from reset) drawn from this run's figures.
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib modelrun.tcl]
source [file join [file dirname [info script]] lib modelplot.tcl]

namespace eval model {
    variable fcws {12 16 18}
}

# Mean FINE over the trace lines between cycles k0 and k1 (CKR edges counted from the first REF).
proc model::fine_mean {trace k0 k1} {
    set v {}
    foreach r $trace {
        set k [expr {int(floor(([dict get $r t_ns] * 1e-9 - $modeldeck::t0) * $modelrun::fref))}]
        if {$k >= $k0 && $k < $k1} { lappend v [dict get $r fine] }
    }
    if {![llength $v]} { error "model: no trace line between cycles $k0 and $k1" }
    return [expr {[tcl::mathop::+ {*}$v] / double([llength $v])}]
}

spice::main {
    set ctx [spice::context]
    set dir [spice::rundir [dict get $ctx dir]]
    spice::say "model bench at corner [dict get $ctx corner]: vdd [dict get $ctx vdd] V, [dict get $ctx temp] C, wire-load scale [dict get $ctx wscale]"
    modelrun::prepare model
    set t_start [clock seconds]

    # ---- 1. the blocks at this corner ----
    set model [modelrun::blocks $ctx $dir]
    set t_meas [expr {[clock seconds] - $t_start}]
    spice::say "logic: full lock sequence (mode 0) from reset, registers at their reset values but FCW"

    # ---- 2. the loop from reset at each FCW ----
    set start $modelrun::mod_full
    # the tones at their own amplitude, then, only for a loop that lost lock under them, at a
    # quarter of it (docs/notes/model-bandwidth-amplitude.md)
    set amps [list $modelfit::bw_amp [expr {$modelfit::bw_amp / 4.0}]]
    set sim 0.0; set wall 0.0
    set bws {}; set locks {}; set resp {}; set room {}; set lk {}
    set top [expr {(1 << [dict get $model dco nfine]) - 1}]
    # the runs at the tones' own amplitude, one FCW after the other (modelrun::cases)
    set items {}
    foreach fcw $model::fcws {
        lassign [modelfit::refmod $start "" "" [lindex $amps 0]] x rec0
        set f0 [expr {$fcw * $modelrun::fref}]
        lappend items [list $model $fcw [file join $dir fcw$fcw] [dict create phi [lmap v $x {expr {$v / $f0}}]]]
    }
    set first [modelrun::cases $items]
    set wall [dict get [lindex $first 0] secs]
    foreach fcw $model::fcws run1 $first {
        set f0 [expr {$fcw * $modelrun::fref}]
        foreach amp $amps {
            lassign [modelfit::refmod $start "" "" $amp] x rec0
            set phi [lmap v $x {expr {$v / $f0}}]
            if {$amp == [lindex $amps 0]} {
                set run $run1
            } else {
                set run [modelrun::case $model $fcw [file join $dir fcw${fcw}_quarter] [dict create phi $phi]]
            }
            set sim [expr {$sim + [dict get $run sim_s]}]
            # (the first runs' wall time is their batch's, counted once above)
            if {$amp != [lindex $amps 0]} { set wall [expr {$wall + [dict get $run secs]}] }
            spice::say "FCW $fcw: [file tail [dict get $run deck]] in [file dirname [dict get $run deck]], [llength $phi] reference cycles, [format %.1f [dict get $run secs]] s[expr {$amp == [lindex $amps 0] ? { (the three FCWs one after the other)} : {}}]; logic parameters [dict get $run presets]"
            set tl [modelrun::lock_time $run]
            # no lock: no lock time can be printed for this FCW, and no bandwidth either (the
            # modulation met an unlocked loop): the bench fails rather than leave a FCW unjudged
            if {$tl eq ""} { error "FCW $fcw: LOCK never rose in [format %.2f [expr {[dict get $run sim_s] * 1e6}]] us" }
            if {$tl > $start / $modelrun::fref} { error "FCW $fcw: LOCK rose at [format %.3f [expr {$tl * 1e6}]] us, after the REF modulation had started" }
            dict set locks $fcw $tl
            dict set lk $fcw [list [dict get $run theta] $tl [expr {$start / $modelrun::fref}]]
            # the logic's calibration against the model's own tables
            set kd [dict get $run kdco]
            if {![llength $kd]} { error "FCW $fcw: the logic's gain normalisation never finished" }
            set c [lindex $kd end]
            set t [modelrun::truth $model $fcw]
            spice::say [format "FCW %d: LOCK at %.3f us; logic's calibration at %.3f us: band %d (nearest by the model's table %d), K_TDC %.3f (model %.3f, %+.2f %%), KNORM %.2f (model %.2f, %+.2f %%), fine code %d (model %d)" \
                $fcw [expr {$tl * 1e6}] [expr {[dict get $c t_ns] * 1e-3}] [dict get $c band] [dict get $t band] \
                [dict get $c ktdc_tgt] [dict get $t ktdc] [expr {100.0 * ([dict get $c ktdc_tgt] / [dict get $t ktdc] - 1.0)}] \
                [dict get $c knorm] [dict get $t knorm] [expr {100.0 * ([dict get $c knorm] / [dict get $t knorm] - 1.0)}] \
                [dict get $c fine_base] [dict get $t fine]]
            if {[llength $kd] > 1} { spice::say "FCW $fcw: the logic calibrated [llength $kd] times (a relock)" }
            # the locked fine code, over the 32 cycles before the modulation
            set fl [model::fine_mean [dict get $run trace] [expr {$start - 32}] $start]
            dict set room $fcw [list [expr {min($fl, $top - $fl)}] $fl]
            if {[catch {modelrun::response $run $fcw $x $rec0 $start} r]} {
                if {$amp != [lindex $amps end] && [string match "*LOL rose*during the REF modulation*" $r]} {
                    spice::say "FCW $fcw: $r (tones of $amp DCO period at 5 MHz); the run again with tones of a quarter of that"
                    continue
                }
                error $r
            }
            if {$amp != [lindex $amps 0]} { spice::say "FCW $fcw: bandwidth read with tones of $amp DCO period at 5 MHz" }
            break
        }
        foreach tn [dict get $r tones] {
            lassign $tn f mag db
            spice::say [format "FCW %d: |H| at %.3f MHz: %.4f (%+.2f dB)" $fcw [expr {$f / 1e6}] $mag $db]
        }
        dict set bws $fcw [dict get $r bw_hz]
        dict set resp $fcw [dict get $r tones]
    }

    # ---- 3. R8: a slow supply drift after lock, at the FCW with the least fine room ----
    set worst ""
    dict for {fcw rv} $room { if {$worst eq "" || [lindex $rv 0] < [lindex [dict get $room $worst] 0]} { set worst $fcw } }
    set fl [lindex [dict get $room $worst] 1]
    set dv [modelrun::drift_dv [dict get $model dco vdd0] [dict get $model dco kvdd] $fl $top]
    set dr [modelrun::drift_case $model $worst [file join $dir drift] $dv]
    set sim [expr {$sim + [dict get $dr sim_s]}]
    set wall [expr {$wall + [dict get $dr secs]}]
    spice::say [format "R8 drift: FCW %d (locked fine code %.1f, the least room of the three), DCO supply %+.1f mV from %.3f V over %d cycles from cycle %d, then held %d cycles; %s in %s, %.1f s" \
        $worst $fl [expr {$dv * 1e3}] [dict get $model dco vdd0] $modelrun::drift_ramp $modelrun::drift_k0 $modelrun::drift_hold \
        [file tail [dict get $dr deck]] [file dirname [dict get $dr deck]] [dict get $dr secs]]
    spice::say [format "R8 drift: FINE %.1f before, %.1f after: excursion %+.1f codes (the model's gains predict %+.1f), FINE within %d..%d during the drift (0..%d); largest |phiE| %.3f period from the drift's start; %s" \
        [dict get $dr fine0] [dict get $dr fine1] [expr {[dict get $dr fine1] - [dict get $dr fine0]}] [dict get $dr fine_pred] \
        [dict get $dr fine_min] [dict get $dr fine_max] $top [dict get $dr phie_max] \
        [expr {[dict get $dr lock_lost] ? "LOCK DID NOT HOLD (LOCK fell or LOL rose after lock)" : "LOCK held and LOL stayed low"}]]

    if {[catch {modelplot::response [file join $dir model_response.png] $resp "Model at [dict get $ctx corner]: closed-loop response, REF phase to DCO phase"} m]} {
        spice::say "no response plot: $m"
    } else { spice::say "plot: $m" }
    if {[catch {modelplot::lock [file join $dir model_lock.png] $lk "Model at [dict get $ctx corner]: lock from reset, band search included"} m]} {
        spice::say "no lock plot: $m"
    } else { spice::say "plot: $m" }
    spice::say [format "model speed: %.1f ns of loop a wall second (%.2f us in %.1f s, every run of this bench); block measurements %d s; whole bench %d s" \
        [expr {$sim * 1e9 / $wall}] [expr {$sim * 1e6}] $wall $t_meas [expr {[clock seconds] - $t_start}]]
    foreach fcw $model::fcws {
        spice::say [format "FCW %d: lock time %.3f us, bandwidth %.3f MHz" $fcw [expr {[dict get $locks $fcw] * 1e6}] [expr {[dict get $bws $fcw] / 1e6}]]
    }
    foreach fcw $model::fcws { spice::figure lock_time_us [expr {[dict get $locks $fcw] * 1e6}] %.4f }
    foreach fcw $model::fcws { spice::figure bw_mhz [expr {[dict get $bws $fcw] / 1e6}] %.4f }
}

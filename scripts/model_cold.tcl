# model_cold.tcl: the `model_cold` bench. The behavioural loop of the `model` bench (scripts/model.tcl)
# at one FCW only, from reset with the logic's full lock sequence (mode 0: band search, K_TDC and
# K_DCO by the logic's own calibration, acquisition, tracking), every register at its reset value
# but the FCW, and no REF modulation: the lock from reset at the FCW whose target has the least
# room at this point, FCW 18 (4.5 GHz) at ss, 0.665 V, -40 C, where band 0's lowest code lies above
# 4.5 GHz and band 1's mid-fine frequency below it.
#
# 1. Measures the DCO's band table and fine gain and the TDC's step at this point through
#    $SIGNOFF_HEADER and $SIGNOFF_NETLIST (modelrun::blocks without the DCO's supply-gain deck,
#    which only the `model` bench's drift run uses), one deck at a time (design review R29).
# 2. Runs the loop from reset for run_cyc reference cycles (3 us): lock within 2 us and 1 us held.
# Figures:
#   lock_time_us   reset to LOCK's first rise, band search included (row lock_time_cold); the bench
#                  fails when LOCK never rises in the run
#   relocks        the times the lock process started again over the whole run, band search after
#                  any other state in the logic's trace (row relock_cold)
# Run folder: $SIGNOFF_DIR (dco/, tdc/, fcw18/).
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib modelrun.tcl]

namespace eval model_cold {
    variable fcw 18
    variable run_cyc 750        ;# 3 us of reference cycles
}

spice::main {
    set ctx [spice::context]
    set dir [spice::rundir [dict get $ctx dir]]
    set fcw $model_cold::fcw
    spice::say "model_cold bench at corner [dict get $ctx corner]: vdd [dict get $ctx vdd] V, [dict get $ctx temp] C, wire-load scale [dict get $ctx wscale]"
    modelrun::prepare model_cold

    # ---- 1. the blocks at this point (no supply-gain deck) ----
    set model [modelrun::blocks $ctx $dir {} 0]

    # ---- 2. the loop from reset at FCW 18 ----
    set run [modelrun::case $model $fcw [file join $dir fcw$fcw] [dict create ncyc $model_cold::run_cyc]]
    spice::say [format "FCW %d: %s in %s, %d reference cycles (%.2f us), %.1f s; logic parameters %s" \
        $fcw [file tail [dict get $run deck]] [file dirname [dict get $run deck]] $model_cold::run_cyc \
        [expr {[dict get $run sim_s] * 1e6}] [dict get $run secs] [dict get $run presets]]
    foreach e [dict get $run events] {
        lassign $e t n v
        spice::say "FCW $fcw: [string toupper $n] [expr {$v ? {rose} : {fell}}] at [format %.1f $t] ns"
    }
    # the lock process's starts: the trace's state entering band search (lockproc's S_BAND, 1)
    set starts {}
    set prev ""
    foreach r [dict get $run trace] {
        if {[dict get $r state] == 1 && $prev ne "" && $prev != 1} { lappend starts [dict get $r t_ns] }
        set prev [dict get $r state]
    }
    if {![llength $starts]} { error "FCW $fcw: the trace shows no band search" }
    spice::say "FCW $fcw: band search started at [join [lmap t $starts {format %.1f $t}] {, }] ns"
    set nre [expr {[llength $starts] - 1}]
    foreach c [dict get $run kdco] {
        set t [modelrun::truth $model $fcw]
        spice::say [format "FCW %d: the logic's calibration at %.3f us: band %d (nearest by the model's table %d), K_TDC %.3f (model %.3f), KNORM %.2f (model %.2f), fine code %d (model %d)" \
            $fcw [expr {[dict get $c t_ns] * 1e-3}] [dict get $c band] [dict get $t band] \
            [dict get $c ktdc_tgt] [dict get $t ktdc] [dict get $c knorm] [dict get $t knorm] \
            [dict get $c fine_base] [dict get $t fine]]
    }
    spice::figure relocks $nre %d
    set tl [modelrun::lock_time $run]
    if {$tl eq ""} { error "FCW $fcw: LOCK never rose in [format %.2f [expr {[dict get $run sim_s] * 1e6}]] us (the lock process started again $nre times)" }
    spice::figure lock_time_us [expr {$tl * 1e6}] %.4f
}

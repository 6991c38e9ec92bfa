# dco.tcl: the `dco` sign-off bench. The DCO (spice/dco.sp) with its bias and both buffers, at the
# corner that signoff gives, in plain ngspice decks built by scripts/lib/dco.tcl:
#   1. tuning curves: every band at both fine ends (four decks in parallel);
#   2. at the band whose mid-fine frequency is nearest 4 GHz: the fine curve, Kvdd (static, VDD
#      +-10 mV), the header's drain-source voltage, the drift check after lock, and a start-up from
#      a supply ramp with no initial condition (R6).
# Figures (spice::figure): f_low_ghz, f_high_ghz, overlap_pct, fine_step_mhz, fine_range_bands,
# kvdd_ghz_v, hdr_vds_mv, drift_margin_mhz; the start-up, the fine gain and carry, the power and
# the buffers' edges and duty cycle are log lines ("# ...").
# A failed or aborted simulation, a ring that does not start or latches, or a curve that is not
# monotonic stops the bench with a message and no figure.

source [file join [file dirname [info script]] lib dco.tcl]

namespace eval bench {
    variable target 4.0e9
    variable span_lo 3.0e9
    variable span_hi 4.5e9
    # Drift after lock that the fine range must hold (issue 4, case 4): the supply moves 35 mV
    # within 0.665..0.735 V and the die temperature by drift_dT degrees while locked. The DCO
    # gains about 6 MHz/C (PTAT bias, docs/notes/dco-tempco.md): with 8 fine bits at 1 MHz or less
    # a step, the range left after half a band step and 35 mV holds 3 C; a larger drift ends the
    # fine range and the loss-of-lock detector relocks (architecture, Lock sequence).
    variable drift_dv 0.035
    variable drift_dT 3.0
    variable jobs 4
}

spice::main {
    set ctx [spice::context]
    set corner [dict get $ctx corner]
    set vdd [dict get $ctx vdd]
    set temp [dict get $ctx temp]
    set dir [spice::rundir [file join [dict get $ctx dir] dco]]
    spice::say "dco bench at $corner: vdd $vdd V, $temp C, rscale [dict get $ctx rscale], cscale [dict get $ctx cscale], wscale [dict get $ctx wscale]"

    # Drift conditions (see drift_dT above).
    set v_dn [expr {max(0.665, $vdd - $bench::drift_dv)}]
    set v_up [expr {min(0.735, $vdd + $bench::drift_dv)}]
    set t_dn [expr {$temp - $bench::drift_dT}]
    set t_up [expr {$temp + $bench::drift_dT}]

    # ---- 1. tuning curves: bands 0..31 at fine 0 and 255, eight bands a deck (zig-zag order
    # keeps each code change small).
    set decks {}
    set segsets {}
    for {set d 0} {$d < 4} {incr d} {
        set segs {}
        for {set b [expr {8 * $d}]} {$b < 8 * $d + 8} {incr b} {
            if {$b % 2} { lappend segs [list $b 255] [list $b 0] } else { lappend segs [list $b 0] [list $b 255] }
        }
        set deck [dco::deck $ctx $dir $segs [list tag sweep$d ncyc 4 settle_ns 0.5]]
        lappend decks $deck
        dict set segsets $deck $segs
    }
    spice::say "tuning curves: [llength $decks] decks, 64 codes"
    set logs [spice::run_parallel $decks $bench::jobs]
    set curves {}
    set pts {}
    foreach deck $decks {
        foreach r [dco::results [dict get $logs $deck] [dict get $segsets $deck] 4] {
            lappend pts $r
        }
    }
    for {set b 0} {$b < 32} {incr b} {
        set lo [lindex [lsearch -inline -exact -index 0 [lsearch -all -inline -exact -index 1 $pts 0] $b] 2]
        set hi [lindex [lsearch -inline -exact -index 0 [lsearch -all -inline -exact -index 1 $pts 255] $b] 2]
        lappend curves [list $b $lo $hi]
        spice::say [format "band %2d: fine 0 %.4f GHz, fine 255 %.4f GHz" $b [expr {$lo / 1e9}] [expr {$hi / 1e9}]]
    }
    set ov [dco::overlap $curves $bench::span_lo $bench::span_hi]
    if {![dict get $ov covers]} { spice::say "the bands do not cover 3.0 to 4.5 GHz" }
    set f_low [lindex [lindex $curves 31] 1]
    set f_high [lindex [lindex $curves 0] 2]

    # ---- 2. at the band nearest 4 GHz (mid fine estimated from the two ends, then measured)
    set mids [lmap c $curves {list [lindex $c 0] [expr {([lindex $c 1] + [lindex $c 2]) / 2.0}]}]
    set bs [dco::nearest_band $mids $bench::target]
    set bn [expr {$bs < 31 ? $bs + 1 : $bs - 1}]
    set fine_codes {0 32 64 96 128 160 192 224 255}
    set dfine [dco::deck $ctx $dir [concat [lmap c $fine_codes {list $bs $c}] [list [list $bn 128]]] \
                   [list tag fine ncyc 8 settle_ns 0.6]]
    set dkp [dco::deck $ctx $dir [list [list $bs 128]] [list tag kvdd_p vdd [expr {$vdd + 0.010}]]]
    set dkm [dco::deck $ctx $dir [list [list $bs 128]] [list tag kvdd_m vdd [expr {$vdd - 0.010}]]]
    # Drift that lowers the frequency (supply down, and cooler: the tempco is positive) against
    # fine 255, and the drift that raises it against fine 0; the supply stays within 0.665..0.735.
    set ddn [dco::deck $ctx $dir [list [list $bs 255]] [list tag drift_dn vdd $v_dn temp $t_dn]]
    set dup [dco::deck $ctx $dir [list [list $bs 0]] [list tag drift_up vdd $v_up temp $t_up]]
    # The major carry (127 to 128: 127 LSB of loads off, the 128-LSB bit on) over 24 cycles each,
    # so that one LSB (about 0.05 ps of period) stands above the measure's resolution.
    set dcar [dco::deck $ctx $dir [list [list $bs 127] [list $bs 128]] [list tag carry ncyc 24 settle_ns 1.0]]
    set dsu [dco::deck $ctx $dir [list [list 0 128]] [list tag startup ramp_ns 5.0 hold_ns 12.0 kick 1 ncyc 6]]
    spice::say "band $bs is nearest 4 GHz at mid fine; fine curve, Kvdd, drift and start-up decks"
    set logs [spice::run_parallel [list $dfine $dsu $dcar $dkp $dkm $ddn $dup] $bench::jobs]

    # Start-up: the ring must run, differentially, after the ramp and the KICK release.
    set lsu [dict get $logs $dsu]
    set su_dpp [expr {min([spice::value $lsu su_ppp], [spice::value $lsu su_ppn])}]
    set su [dco::results $lsu {{0 128}}]
    set f_su [lindex $su 0 2]
    set f_b0 [expr {[lindex [lindex $curves 0] 1]}]
    # The bias's beta multiplier approaches its operating point slowly (tens of ns at ss) after
    # power-up: the test is that the ring runs, differentially, at a third of band 0's rate or more.
    if {$su_dpp < 0.5 * [lindex $su 0 3] || $f_su < $f_b0 / 3.0} {
        error "dco: the ring did not start from the supply ramp (swing $su_dpp V, [format %.3f [expr {$f_su / 1e9}]] GHz)"
    }
    spice::say [format "start-up: running %.3f GHz at band 0, swing %.3f V on each output after the ramp and KICK" [expr {$f_su / 1e9}] $su_dpp]

    set fr [dco::results [dict get $logs $dfine] [concat [lmap c $fine_codes {list $bs $c}] [list [list $bn 128]]]]
    set fpts [lmap r [lrange $fr 0 end-1] {list [lindex $r 1] [lindex $r 2]}]
    set fc [dco::fine_curve $fpts]
    if {![dict get $fc monotonic]} { error "dco: the fine curve at band $bs is not monotonic: $fpts" }
    set f_mid [lindex [lsearch -inline -exact -index 0 $fpts 128] 1]
    set car [dco::results [dict get $logs $dcar] [list [list $bs 127] [list $bs 128]] 24]
    set carry_mhz [expr {([lindex $car 1 2] - [lindex $car 0 2]) / 1e6}]
    if {$carry_mhz <= 0} { error "dco: the fine code is not monotonic at its major carry (127 to 128: $carry_mhz MHz)" }
    set f_next [lindex $fr end 2]
    set band_step [expr {abs($f_mid - $f_next)}]
    set rmid [lsearch -inline -exact -index 1 $fr 128]
    set vr [lindex $rmid 3]
    set idd [lindex $rmid 4]
    foreach p $fpts { spice::say [format "band %d fine %3d: %.4f GHz" $bs [lindex $p 0] [expr {[lindex $p 1] / 1e9}]] }
    spice::say [format "band %d fine 128: %.4f GHz; band step %.1f MHz there; ring rail %.3f V" $bn [expr {$f_next / 1e9}] [expr {$band_step / 1e6}] $vr]

    set fkp [lindex [dco::results [dict get $logs $dkp] [list [list $bs 128]]] 0 2]
    set fkm [lindex [dco::results [dict get $logs $dkm] [list [list $bs 128]]] 0 2]
    set kvdd [expr {($fkp - $fkm) / 0.020}]
    set f_dn [lindex [dco::results [dict get $logs $ddn] [list [list $bs 255]]] 0 2]
    set f_up [lindex [dco::results [dict get $logs $dup] [list [list $bs 0]]] 0 2]
    set margin [dco::drift_margin $f_mid $band_step $f_dn $f_up]
    spice::say [format "drift: %.3f V, %.0f C: fine 255 gives %.4f GHz; %.3f V, %.0f C: fine 0 gives %.4f GHz" \
                    $v_dn [expr {$temp - $bench::drift_dT}] [expr {$f_dn / 1e9}] $v_up [expr {$temp + $bench::drift_dT}] [expr {$f_up / 1e9}]]
    set bf [dco::buffer_figures [dict get $logs $dfine]]
    set edge [tcl::mathfunc::max {*}[lmap n {ckvt_tr ckvt_tf ckvc_tr ckvc_tf} {dict get $bf $n}]]

    spice::say [format "band %d is nearest 4 GHz; fine gain %.4f to %.4f MHz a step between sampled codes; major carry %+.4f MHz" \
                    $bs [expr {[dict get $fc kmin_hz] / 1e6}] [expr {[dict get $fc kmax_hz] / 1e6}] $carry_mhz]
    spice::say [format "supply power (DCO, bias, both buffers) %.3f mW at band %d, fine 128" [expr {1000.0 * $idd * $vdd}] $bs]
    spice::say [format "buffers: slowest CKV edge (10-90 %%) %.2f ps, CLKOUT duty cycle %.2f %%" [expr {1e12 * $edge}] [dict get $bf duty_pct]]
    spice::say "least overlap between bands [join [dict get $ov worst_pair] { and }]; bands used [lindex [dict get $ov bands] 0] to [lindex [dict get $ov bands] end]"
    spice::figure f_low_ghz [expr {$f_low / 1e9}] %.4f
    spice::figure f_high_ghz [expr {$f_high / 1e9}] %.4f
    spice::figure overlap_pct [dict get $ov overlap_pct] %.2f
    spice::figure fine_step_mhz [expr {[dict get $fc step_hz] / 1e6}] %.4f
    spice::figure fine_range_bands [expr {[dict get $fc range_hz] / $band_step}] %.3f
    spice::figure kvdd_ghz_v [expr {$kvdd / 1e9}] %.3f
    spice::figure hdr_vds_mv [expr {1000.0 * ($vdd - $vr)}] %.1f
    spice::figure drift_margin_mhz [expr {$margin / 1e6}] %.2f
}

# dco.tcl: decks and arithmetic for the DCO (ring, bias, buffers), shared by the dco bench and the
# loop bench (dco::preset).
#
# A deck runs the DCO with its bias and both buffers through a list of segments, each a
# (band, fine) code held for seg_ns; the frequency of each segment is the number of differential
# zero crossings of OUTP - OUTN over ncyc cycles after settle_ns, divided by their time. The code
# lines are PWL sources that switch between segments with 20 ps edges.
#
# The arithmetic (tuning curves, overlap, fine step, drift margin, preset) works on plain lists so
# that tests/dco.test can check it on hand-made data.

package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]

namespace eval dco {
    # Loads that the buffers drive in every DCO deck: the PHY's clock-tree input (architecture,
    # Blocks), the TDC input stage's two flop clocks and the counter and reftime flop clocks.
    variable load_clkout 20f
    variable load_ckvt 5f
    variable load_ckvc 8f
    # Segment timing: settle after a code change, cycles measured, and the longest period
    # (dco::tmax_ns gives the longest period expected for a band).
    variable settle_ns 0.8
    variable prelude_ns 6.0
    variable ncyc 8
    # Steps: at least 50 a cycle at the fastest band (6.5 GHz: 154 ps).
    variable maxstep_ps 2.5
}

# ---------------------------------------------------------------- arithmetic

# Bits of a code, most significant first.
proc dco::bits {code nbits} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $nbits)} {
        error "dco: code $code does not fit $nbits bits"
    }
    set b {}
    for {set k [expr {$nbits - 1}]} {$k >= 0} {incr k -1} { lappend b [expr {($code >> $k) & 1}] }
    return $b
}

# PWL text for one control bit over a list of segment values (0/1); starts: each segment's start
# time in ns (the first is 0); 20 ps edges at the boundaries.
proc dco::pwl_bit {values starts level} {
    if {[llength $values] != [llength $starts]} { error "dco: [llength $values] values for [llength $starts] segments" }
    set pts [list 0 [expr {[lindex $values 0] * $level}]]
    set prev [lindex $values 0]
    foreach v [lrange $values 1 end] t [lrange $starts 1 end] {
        if {$v != $prev} {
            lappend pts [format %.4fn $t] [expr {$prev * $level}] [format %.4fn [expr {$t + 0.02}]] [expr {$v * $level}]
        }
        set prev $v
    }
    return "pwl([join $pts { }])"
}

# Longest period (ns) expected for a band at any corner: the period grows linearly with the band
# capacitance (tt: about 0.16 ns at band 0, 0.42 ns at band 31); 1.45 x covers ss.
proc dco::tmax_ns {band} {
    return [expr {1.45 * (0.150 + 0.0082 * $band)}]
}

# Least overlap of adjacent bands, as a share (%) of the narrower band, over the bands that
# cover [lo_hz, hi_hz]. curves: list of {band f_fine_low f_fine_high} (any order). A band covers
# part of the interval when its range [f_low, f_high] meets it. Bands must be monotonic: higher
# band, lower frequency. Returns a dict {overlap_pct P worst_pair {b b+1} bands {..}}.
proc dco::overlap {curves lo_hz hi_hz} {
    if {[llength $curves] < 2} { error "dco: overlap needs at least two bands" }
    set cs [lsort -integer -index 0 $curves]
    foreach c $cs {
        lassign $c b fl fh
        if {!($fh > $fl)} { error "dco: band $b has fine high $fh not above fine low $fl" }
    }
    set used {}
    foreach c $cs {
        lassign $c b fl fh
        if {$fh >= $lo_hz && $fl <= $hi_hz} { lappend used $c }
    }
    if {[llength $used] < 2} { error "dco: fewer than two bands meet [expr {$lo_hz/1e9}] to [expr {$hi_hz/1e9}] GHz" }
    set worst ""
    set pair {}
    for {set i 0} {$i < [llength $used] - 1} {incr i} {
        lassign [lindex $used $i] b1 l1 h1
        lassign [lindex $used [expr {$i + 1}]] b2 l2 h2
        if {$b2 != $b1 + 1} { error "dco: bands $b1 and $b2 are not adjacent (a band is missing)" }
        if {!($h2 < $h1)} { error "dco: band $b2 is not below band $b1 (not monotonic)" }
        set ov [expr {$h2 - $l1}]
        set narrow [expr {min($h1 - $l1, $h2 - $l2)}]
        set p [expr {100.0 * $ov / $narrow}]
        if {$worst eq "" || $p < $worst} { set worst $p; set pair [list $b1 $b2] }
    }
    # The union must cover the whole interval too.
    set fmax [lindex [lindex $used 0] 2]
    set fmin [lindex [lindex $used end] 1]
    return [dict create overlap_pct $worst worst_pair $pair covers [expr {$fmin <= $lo_hz && $fmax >= $hi_hz}] \
                bands [lmap c $used {lindex $c 0}]]
}

# The band whose mid-fine frequency is nearest target_hz. mids: list of {band f_mid}.
proc dco::nearest_band {mids target_hz} {
    if {![llength $mids]} { error "dco: no band to choose from" }
    set best ""
    foreach m $mids {
        lassign $m b f
        set d [expr {abs($f - $target_hz)}]
        if {$best eq "" || $d < $bestd} { set best $b; set bestd $d }
    }
    return $best
}

# Fine curve: pts = list of {fine f_hz}. Returns dict: step_hz (mean, range/codes), range_hz,
# monotonic (1/0), kmin_hz and kmax_hz (least and largest slope between sampled codes).
proc dco::fine_curve {pts} {
    if {[llength $pts] < 2} { error "dco: fine curve needs two codes or more" }
    set pts [lsort -integer -index 0 $pts]
    set mono 1
    set kmin ""
    set kmax ""
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] c0 f0
        lassign [lindex $pts $i] c1 f1
        if {$c1 == $c0} { error "dco: fine code $c1 given twice" }
        set k [expr {($f1 - $f0) / double($c1 - $c0)}]
        if {$k <= 0} { set mono 0 }
        if {$kmin eq "" || $k < $kmin} { set kmin $k }
        if {$kmax eq "" || $k > $kmax} { set kmax $k }
    }
    lassign [lindex $pts 0] ca fa
    lassign [lindex $pts end] cb fb
    return [dict create range_hz [expr {$fb - $fa}] step_hz [expr {($fb - $fa) / double($cb - $ca)}] \
                monotonic $mono kmin_hz $kmin kmax_hz $kmax]
}

# Drift margin after lock (issue 4, case 4). At the band whose mid-fine frequency f_mid is
# nearest the target, band search leaves the target anywhere within half a band step of f_mid.
# The loop must still reach it when the supply and temperature drift: f_hi_drift is the fine-high
# frequency after the drift that lowers the frequency, f_lo_drift the fine-low frequency after the
# drift that raises it. Returns the least room, in Hz, on either side (negative: lock is lost).
proc dco::drift_margin {f_mid band_step_hz f_hi_drift f_lo_drift} {
    if {$band_step_hz <= 0} { error "dco: band step $band_step_hz is not positive" }
    set up [expr {$f_hi_drift - ($f_mid + $band_step_hz / 2.0)}]
    set dn [expr {($f_mid - $band_step_hz / 2.0) - $f_lo_drift}]
    return [expr {min($up, $dn)}]
}

# Fine code for a target in a band: linear from the mid code with gain k (Hz per LSB), clamped.
proc dco::fine_for {f_mid k_hz target_hz {mid 128}} {
    if {$k_hz <= 0} { error "dco: fine gain $k_hz is not positive" }
    set f [expr {int(round($mid + ($target_hz - $f_mid) / $k_hz))}]
    return [expr {max(0, min(255, $f))}]
}

# Band (real) where the mid-fine frequency meets target, from samples {band f_mid}: the period
# grows linearly with the band capacitance, so interpolate 1/f linearly in band.
proc dco::band_guess {samples target_hz} {
    set s [lsort -integer -index 0 $samples]
    if {[llength $s] < 2} { error "dco: band guess needs two samples" }
    set tt [expr {1.0 / $target_hz}]
    for {set i 1} {$i < [llength $s]} {incr i} {
        lassign [lindex $s [expr {$i - 1}]] b0 f0
        lassign [lindex $s $i] b1 f1
        set t0 [expr {1.0 / $f0}]
        set t1 [expr {1.0 / $f1}]
        if {($tt - $t0) * ($tt - $t1) <= 0 && $t1 != $t0} {
            return [expr {$b0 + ($b1 - $b0) * ($tt - $t0) / ($t1 - $t0)}]
        }
    }
    error "dco: target [expr {$target_hz / 1e9}] GHz is outside the sampled bands"
}

# ---------------------------------------------------------------- decks

# Leaf cells the DCO decks need from the bench's netlist.
proc dco::cells_needed {} { return {dco_stage dco_band dco_fine dco_bias ckvbuf outbuf} }

# The bench's netlist must hold every DCO cell; a bench without them fails here. Returns no extra
# include lines: the cells come from $SIGNOFF_NETLIST, which the preamble includes.
proc dco::cell_lines {ctx dir} {
    set text [spice::slurp [dict get $ctx netlist]]
    set missing {}
    foreach c [dco::cells_needed] {
        if {![regexp -line -- "^\\.subckt $c\\s" $text]} { lappend missing $c }
    }
    if {[llength $missing]} {
        error "dco: the bench's netlist lacks the leaf cells $missing (add them to the bench's cell list)"
    }
    return {}
}

# Write one deck. segs: list of {band fine}. opts (dict, all optional):
#   vdd   supply in volts (default: the corner's {vdd}); temp: temperature (default: the corner's)
#   settle_ns, ncyc: per segment; tag: deck name; ramp_ns: start-up deck (VDD ramp, see below).
# Returns the deck's path. Measures per segment i: fa_i, fb_i (first and last crossing),
# vr_i (ring rail), idd_i (supply current, DCO, bias and buffers), ickv_i and iout_i are not split.
proc dco::deck {ctx dir segs {opts {}}} {
    variable load_clkout
    variable load_ckvt
    variable load_ckvc
    variable maxstep_ps
    set settle [expr {[dict exists $opts settle_ns] ? [dict get $opts settle_ns] : $dco::settle_ns}]
    set ncyc [expr {[dict exists $opts ncyc] ? [dict get $opts ncyc] : $dco::ncyc}]
    set tag [expr {[dict exists $opts tag] ? [dict get $opts tag] : "dco"}]
    set vdd [expr {[dict exists $opts vdd] ? [dict get $opts vdd] : [dict get $ctx vdd]}]
    # Logic levels of the code lines and thresholds of the edge measures follow the supply.
    set lev $vdd
    file mkdir $dir
    set pre [list [spice::preamble $ctx]]
    foreach l [dco::cell_lines $ctx $dir] { lappend pre $l }
    set temp_line [expr {[dict exists $opts temp] ? ".temp [dict get $opts temp]" : "* temperature: the corner's"}]
    set nodeset "* start-up deck: no operating point (uic)"
    if {![dict exists $opts ramp_ns]} {
        # A first guess for the bias and the ring rail: without it the first Newton step of the
        # operating point meets a singular matrix before gmin stepping finds the point.
        set nodeset ".nodeset v(VBP)=[format %.4g [expr {$vdd - 0.4}]] v(xdco.VR)=0.42 v(xbias.nb1)=0.35 v(xbias.pb)=[format %.4g [expr {$vdd - 0.4}]]"
    }
    set n [llength $segs]
    set starts {}
    # The operating point holds a still ring: once it runs, the rail's average and, through the
    # header's drain-gate capacitance, VBP move and settle with the bias's slow pole (2 pF VBP
    # decoupling). The first segment starts after prelude_ns at its own code.
    set t [expr {[dict exists $opts ramp_ns] ? 0.0 : $dco::prelude_ns}]
    foreach sg $segs {
        lappend starts $t
        set t [expr {$t + $settle + ($ncyc + 1.5) * [dco::tmax_ns [lindex $sg 0]]}]
    }
    set tstop $t
    # Time step: at least 50 a cycle at the fastest band of the deck.
    set bmin [tcl::mathfunc::min {*}[lmap sg $segs {lindex $sg 0}]]
    set step_ps [expr {min($maxstep_ps, 1000.0 * [dco::tmax_ns $bmin] / 1.45 / 55.0)}]
    if {[dict exists $opts ramp_ns]} {
        # Start-up: VDD ramps from 0 with no initial condition; KICK follows VDD while reset
        # holds (as the sequencer's reset does) and falls hold_ns after the ramp ends.
        set r [dict get $opts ramp_ns]
        set kick_off [expr {$r + [dict get $opts hold_ns]}]
        # The window allows the slowest band's period: the bias is still settling here.
        set tstop [expr {$kick_off + $settle + ($ncyc + 1.5) * [dco::tmax_ns 31]}]
        set starts [list $kick_off]
        set vsup "pwl(0 0 ${r}n $vdd)"
        set vkick [expr {[dict get $opts kick] ? "pwl(0 0 ${r}n $vdd ${kick_off}n $vdd [expr {$kick_off + 0.02}]n 0)" : "0"}]
    } else {
        set vsup $vdd
        # KICK pulses at the start (reset), as the sequencer does; the ring starts from it.
        set vkick "pwl(0 $vdd 0.1n $vdd 0.12n 0)"
    }
    set codes {}
    set bandv [lmap s $segs {dco::bits [lindex $s 0] 5}]
    set finev [lmap s $segs {dco::bits [lindex $s 1] 8}]
    for {set k 0} {$k < 5} {incr k} {
        set col [lmap v $bandv {lindex $v [expr {4 - $k}]}]
        lappend codes "vband$k BAND$k 0 [dco::pwl_bit $col $starts $lev]"
    }
    for {set k 0} {$k < 8} {incr k} {
        set col [lmap v $finev {lindex $v [expr {7 - $k}]}]
        lappend codes "vfine$k FINE$k 0 [dco::pwl_bit $col $starts $lev]"
    }
    set tran ".tran [format %.3f $step_ps]p [format %.4f $tstop]n 0 [format %.3f $step_ps]p[expr {[dict exists $opts ramp_ns] ? { uic} : {}}]"
    set m {}
    for {set i 0} {$i < $n} {incr i} {
        set ts [expr {[lindex $starts $i] + $settle}]
        set te [expr {$i + 1 < $n ? [lindex $starts [expr {$i + 1}]] : $tstop}]
        lappend m ".meas tran fa_$i when v(OUTP)=v(OUTN) rise=1 td=[format %.4f $ts]n"
        lappend m ".meas tran fb_$i when v(OUTP)=v(OUTN) rise=[expr {$ncyc + 1}] td=[format %.4f $ts]n"
        lappend m ".meas tran vr_$i avg v(xdco.VR) from=[format %.4f $ts]n to=[format %.4f $te]n"
        lappend m ".meas tran idd_$i avg i(vdd) from=[format %.4f $ts]n to=[format %.4f $te]n"
        lappend m ".meas tran vdd_$i avg v(VDD) from=[format %.4f $ts]n to=[format %.4f $te]n"
    }
    # Buffers in the first measured segment: CKV edges (10-90 %) and CLKOUT duty cycle.
    set tsf [format %.4f [expr {[lindex $starts 0] + $settle}]]
    set lo [format %.4g [expr {0.1 * $lev}]]
    set hi [format %.4g [expr {0.9 * $lev}]]
    set mid [format %.4g [expr {0.5 * $lev}]]
    foreach s {ckvt ckvc} {
        set S [string toupper $s]
        lappend m ".meas tran ${s}_tr trig v($S) val=$lo rise=2 td=${tsf}n targ v($S) val=$hi rise=2 td=${tsf}n"
        lappend m ".meas tran ${s}_tf trig v($S) val=$hi fall=2 td=${tsf}n targ v($S) val=$lo fall=2 td=${tsf}n"
    }
    lappend m ".meas tran out_r1 when v(CLKOUT)=$mid rise=2 td=${tsf}n"
    lappend m ".meas tran out_f1 when v(CLKOUT)=$mid fall=2 td=${tsf}n"
    lappend m ".meas tran out_r2 when v(CLKOUT)=$mid rise=6 td=${tsf}n"
    lappend m ".meas tran out_f2 when v(CLKOUT)=$mid fall=6 td=${tsf}n"
    if {[dict exists $opts ramp_ns]} {
        set te [format %.4f $tstop]
        lappend m ".meas tran su_ppp pp v(OUTP) from=${tsf}n to=${te}n"
        lappend m ".meas tran su_ppn pp v(OUTN) from=${tsf}n to=${te}n"
    }
    set tpl [spice::slurp [file join $spice::root bench dco_run.sp]]
    if {$tpl eq ""} { error "dco: no deck template bench/dco_run.sp" }
    set text [string map [list @TITLE@ "$tag, [llength $segs] segment(s), [dict get $ctx corner]" \
        @PREAMBLE@ [join $pre \n] @ROOT@ $spice::root @TEMP@ $temp_line @NODESET@ $nodeset \
        @VDD@ $vsup @KICK@ $vkick @CODES@ [join $codes \n] \
        @LOAD_CLKOUT@ $load_clkout @LOAD_CKVT@ $load_ckvt @LOAD_CKVC@ $load_ckvc \
        @TRAN@ $tran @MEASURES@ [join $m \n]] $tpl]
    if {[regexp {@[A-Z_]+@} $text ph]} { error "dco: placeholder $ph left in the deck" }
    set path [file join $dir $tag.sp]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Frequencies of a finished deck's segments: list of {band fine f_hz vr_v idd_a vdd_v}.
proc dco::results {log segs {ncyc ""}} {
    if {$ncyc eq ""} { set ncyc $dco::ncyc }
    set out {}
    set i 0
    foreach s $segs {
        set fa [spice::value $log fa_$i]
        set fb [spice::value $log fb_$i]
        if {!($fb > $fa)} { error "dco: segment $i has no full cycle" }
        lappend out [list [lindex $s 0] [lindex $s 1] [expr {$ncyc / ($fb - $fa)}] \
                         [spice::value $log vr_$i] [expr {-[spice::value $log idd_$i]}] [spice::value $log vdd_$i]]
        incr i
    }
    return $out
}

# Buffer figures from a deck's log: CKV edges (s), CLKOUT duty cycle (%).
proc dco::buffer_figures {log} {
    set r [dict create]
    foreach n {ckvt_tr ckvt_tf ckvc_tr ckvc_tf} { dict set r $n [spice::value $log $n] }
    set r1 [spice::value $log out_r1]
    set r2 [spice::value $log out_r2]
    set f1 [spice::value $log out_f1]
    set f2 [spice::value $log out_f2]
    set per [expr {($r2 - $r1) / 4.0}]
    # High time: from a rise to the next fall.
    set f [expr {$f1 > $r1 ? $f1 : $f2 - 4 * $per}]
    if {$f <= $r1} { set f [expr {$f1 + $per}] }
    dict set r duty_pct [expr {100.0 * ($f - $r1) / $per}]
    return $r
}

# ---------------------------------------------------------------- preset (loop bench)

# Band and fine code nearest target_hz at the bench's corner, from a few short DCO-only runs:
# five bands at mid fine locate the band; then the two nearest bands at fine 96, 128 and 160
# give each band's mid frequency and the fine gain. Returns {band B fine F f_hz F0 kdco_hz K}
# with F0 the measured frequency at (B, 128) and K in Hz per fine LSB near it.
proc dco::preset {ctx target_hz {jobs 2}} {
    set dir [file join [dict get $ctx dir] dco_preset]
    spice::rundir $dir
    set probe {{0 128} {8 128} {16 128} {24 128} {31 128}}
    set deck [dco::deck $ctx $dir $probe {tag preset_probe ncyc 6}]
    set logs [spice::run_parallel [list $deck] 1]
    set res [dco::results [dict get $logs $deck] $probe 6]
    set guess [dco::band_guess [lmap r $res {list [lindex $r 0] [lindex $r 2]}] $target_hz]
    set b0 [expr {max(0, min(30, int(floor($guess))))}]
    set decks {}
    set segsets {}
    foreach b [list $b0 [expr {$b0 + 1}]] {
        set segs [list [list $b 96] [list $b 128] [list $b 160]]
        set d [dco::deck $ctx $dir $segs [list tag preset_b$b ncyc 8]]
        lappend decks $d
        dict set segsets $d $segs
    }
    set logs [spice::run_parallel $decks $jobs]
    set mids {}
    set gains {}
    foreach d $decks {
        set r [dco::results [dict get $logs $d] [dict get $segsets $d]]
        set b [lindex $r 0 0]
        lappend mids [list $b [lindex $r 1 2]]
        dict set gains $b [expr {([lindex $r 2 2] - [lindex $r 0 2]) / 64.0}]
    }
    set band [dco::nearest_band $mids $target_hz]
    set fmid [lindex [lsearch -inline -integer -index 0 $mids $band] 1]
    set k [dict get $gains $band]
    set fine [dco::fine_for $fmid $k $target_hz]
    return [dict create band $band fine $fine f_hz $fmid kdco_hz $k]
}

# modelfit.tcl: the arithmetic of the behavioural model (bench `model`, and `loop` through it):
# fits of the DCO's band and fine tables and of the TDC's mean code to transistor measurements,
# the model's presets, the REF phase modulation and the closed-loop bandwidth. Plain lists in, plain
# lists and dicts out, so that tests/model.test checks each on hand-made data whose answer is known.

namespace eval modelfit {}

# ---------------------------------------------------------------- linear algebra

# Least squares: rows is a list of {x1 .. xm y}; returns {b1 .. bm} minimising
# sum (y - sum b_i x_i)^2, by the normal equations solved with partial pivoting.
proc modelfit::lsq {rows} {
    if {![llength $rows]} { error "modelfit: no rows to fit" }
    set m [expr {[llength [lindex $rows 0]] - 1}]
    if {$m < 1} { error "modelfit: a row needs at least one regressor and a value" }
    if {[llength $rows] < $m} { error "modelfit: [llength $rows] rows for $m unknowns" }
    for {set i 0} {$i < $m} {incr i} {
        for {set j 0} {$j <= $m} {incr j} { set a($i,$j) 0.0 }
    }
    foreach r $rows {
        if {[llength $r] != $m + 1} { error "modelfit: row '$r' does not have [expr {$m + 1}] numbers" }
        foreach v $r { if {![string is double -strict $v]} { error "modelfit: '$v' is not a number" } }
        for {set i 0} {$i < $m} {incr i} {
            set xi [lindex $r $i]
            for {set j 0} {$j < $m} {incr j} { set a($i,$j) [expr {$a($i,$j) + $xi * [lindex $r $j]}] }
            set a($i,$m) [expr {$a($i,$m) + $xi * [lindex $r $m]}]
        }
    }
    # Gauss-Jordan with partial pivoting
    set scale 0.0
    for {set i 0} {$i < $m} {incr i} { set scale [expr {max($scale, abs($a($i,$i)))}] }
    for {set c 0} {$c < $m} {incr c} {
        set p $c
        for {set i [expr {$c + 1}]} {$i < $m} {incr i} { if {abs($a($i,$c)) > abs($a($p,$c))} { set p $i } }
        if {abs($a($p,$c)) <= 1e-12 * $scale} { error "modelfit: the fit is singular (the rows do not fix every unknown)" }
        if {$p != $c} {
            for {set j 0} {$j <= $m} {incr j} { set t $a($c,$j); set a($c,$j) $a($p,$j); set a($p,$j) $t }
        }
        for {set i 0} {$i < $m} {incr i} {
            if {$i == $c} { continue }
            set f [expr {$a($i,$c) / $a($c,$c)}]
            for {set j $c} {$j <= $m} {incr j} { set a($i,$j) [expr {$a($i,$j) - $f * $a($c,$j)}] }
        }
    }
    set b {}
    for {set i 0} {$i < $m} {incr i} { lappend b [expr {$a($i,$m) / $a($i,$i)}] }
    return $b
}

# Value of the polynomial p0 + p1 x + p2 x^2 + ... at x.
proc modelfit::poly {coeffs x} {
    set v 0.0
    foreach c [lreverse $coeffs] { set v [expr {$v * $x + $c}] }
    return $v
}

# ---------------------------------------------------------------- DCO

# Band table. pts: {band f_hz} measured at the mid fine code. The period is fitted as a cubic in
# the band code (the band bank's capacitance is binary-weighted; the ring's period grows a little
# faster than linearly with it). Returns a dict: coeffs (period polynomial, s), table (32 periods,
# s, bands 0..31), err (list {band f_meas f_fit rel_err} for every measured band), worst (largest
# |rel_err|).
proc modelfit::band_table {pts {deg 3}} {
    if {[llength $pts] < $deg + 2} { error "modelfit: [llength $pts] bands measured, a degree-$deg fit needs [expr {$deg + 2}] or more" }
    set rows {}
    foreach p $pts {
        lassign $p b f
        if {![string is integer -strict $b] || $b < 0 || $b > 31} { error "modelfit: band '$b' is not 0..31" }
        if {!($f > 0)} { error "modelfit: band $b has frequency '$f'" }
        set r {}
        for {set k 0} {$k <= $deg} {incr k} { lappend r [expr {double($b) ** $k}] }
        lappend r [expr {1.0 / $f}]
        lappend rows $r
    }
    set c [modelfit::lsq $rows]
    set table {}
    for {set b 0} {$b < 32} {incr b} {
        set t [modelfit::poly $c $b]
        if {!($t > 0)} { error "modelfit: the band fit gives a period of $t s at band $b" }
        lappend table $t
    }
    set err {}
    set worst 0.0
    foreach p $pts {
        lassign $p b f
        set ff [expr {1.0 / [lindex $table $b]}]
        set e [expr {($ff - $f) / $f}]
        lappend err [list $b $f $ff $e]
        set worst [expr {max($worst, abs($e))}]
    }
    return [dict create coeffs $c table $table err $err worst $worst]
}

# The table pinned to the bands measured: each measured band's period exactly, and between two
# measured bands the fit's residual taken linearly in the band code (outside them, the nearest
# one's), so the table keeps the fit's shape and passes through every measurement. A band search
# decides at the mid-fine frequencies of neighbouring bands, a few tenths of a per cent apart from
# the fit's error (0.25 % at ss, -40 C). table: 32 periods (s); pts {band f_hz}. Returns the table.
proc modelfit::pin_table {table pts} {
    set r {}
    foreach p [lsort -integer -index 0 $pts] {
        lassign $p b f
        if {!($f > 0)} { error "modelfit: band $b has frequency '$f'" }
        lappend r [list $b [expr {1.0 / $f - [lindex $table $b]}]]
    }
    if {![llength $r]} { error "modelfit: no band to pin the table to" }
    set out {}
    for {set b 0} {$b < 32} {incr b} { lappend out [expr {[lindex $table $b] + [modelfit::interp $r $b]}] }
    return $out
}

# Linear interpolation in pts {x y} (x ascending) at x; the end values outside them.
proc modelfit::interp {pts x} {
    lassign [lindex $pts 0] x0 y0
    if {$x <= $x0} { return $y0 }
    foreach p [lrange $pts 1 end] {
        lassign $p x1 y1
        if {$x <= $x1} { return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / double($x1 - $x0)}] }
        set x0 $x1; set y0 $y1
    }
    return $y0
}

# The fine gain's band table: gains {band tf_unit} measured at a few bands (the period a
# thermometer unit takes off at mid code), as shares of their mean, linear in the band code between
# them and the nearest one's outside. Returns {mean shares}: the mean (s) and 32 shares.
proc modelfit::fine_scale {gains} {
    if {![llength $gains]} { error "modelfit: no fine gain to scale" }
    set m [expr {[tcl::mathop::+ {*}[lmap g $gains {lindex $g 1}]] / double([llength $gains])}]
    set r [lmap g [lsort -integer -index 0 $gains] {list [lindex $g 0] [expr {[lindex $g 1] / $m}]}]
    set out {}
    for {set b 0} {$b < 32} {incr b} { lappend out [modelfit::interp $r $b] }
    return [list $m $out]
}

# Frequency error of the table at bands it was not fitted on: pts {band f_hz}; returns the
# list {band f_meas f_table rel_err} and the worst |rel_err| as {list worst}.
proc modelfit::band_check {table pts} {
    set out {}
    set worst 0.0
    foreach p $pts {
        lassign $p b f
        set ff [expr {1.0 / [lindex $table $b]}]
        set e [expr {($ff - $f) / $f}]
        lappend out [list $b $f $ff $e]
        set worst [expr {max($worst, abs($e))}]
    }
    return [list $out $worst]
}

# Fine gain from codes at one band: pts {code f_hz} (two or more). The period is linear in the
# code: returns dict tf_lsb (period decrease a code, s), lin (largest deviation of a measured
# period from the line, as a share of the fine range's period change).
proc modelfit::fine_gain {pts} {
    if {[llength $pts] < 2} { error "modelfit: the fine gain needs two codes or more" }
    set rows {}
    foreach p $pts {
        lassign $p c f
        if {!($f > 0)} { error "modelfit: fine code $c has frequency '$f'" }
        lappend rows [list 1.0 [expr {double($c)}] [expr {1.0 / $f}]]
    }
    lassign [modelfit::lsq $rows] t0 slope
    if {!($slope < 0)} { error "modelfit: the period does not fall as the fine code rises (slope $slope s a code)" }
    set codes [lmap p $pts {lindex $p 0}]
    set span [expr {-$slope * ([tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes])}]
    set dev 0.0
    foreach p $pts {
        lassign $p c f
        set dev [expr {max($dev, abs(1.0 / $f - ($t0 + $slope * $c)))}]
    }
    return [dict create tf_lsb [expr {-$slope}] lin [expr {$dev / $span}]]
}

# Fine gain of a bank whose upper nth of nfine bits count thermometer units: pts {code f_hz} at one
# band (nth = 0: the whole code binary, as fine_gain). The period is T0 - tf_lsb x (binary part) -
# tf_unit x (units). The step and the unit are taken where the loop works, at the mid code: tf_lsb
# from mid to mid + 2^nbin - 1 (the whole binary part within one unit) and tf_unit from mid to
# mid + 2^nbin (one unit, the binary part at 0), so the split carries no step at a unit's edge that
# the bank does not have; a fit over the whole range mixed the period's bow over the units into the
# split (docs/notes/model-fine-split.md). pts must hold those three codes; every code given also
# enters lin, the largest deviation of a measured period from that line, as a share of the period
# change over the codes given. Returns dict tf_lsb, tf_unit (s) and lin.
proc modelfit::fine_split {pts nfine nth} {
    if {$nth == 0} {
        set g [modelfit::fine_gain $pts]
        return [dict create tf_lsb [dict get $g tf_lsb] tf_unit [expr {[dict get $g tf_lsb] * (1 << $nfine)}] lin [dict get $g lin]]
    }
    set nbin [expr {$nfine - $nth}]
    set mid [expr {1 << ($nfine - 1)}]
    set t {}
    foreach p $pts {
        lassign $p c f
        if {!($f > 0)} { error "modelfit: fine code $c has frequency '$f'" }
        dict set t $c [expr {1.0 / $f}]
    }
    foreach c [list $mid [expr {$mid + (1 << $nbin) - 1}] [expr {$mid + (1 << $nbin)}]] {
        if {![dict exists $t $c]} { error "modelfit: the fine split needs codes $mid, [expr {$mid + (1 << $nbin) - 1}] and [expr {$mid + (1 << $nbin)}] (no $c)" }
    }
    set t0 [dict get $t $mid]
    set lsb [expr {($t0 - [dict get $t [expr {$mid + (1 << $nbin) - 1}]]) / ((1 << $nbin) - 1)}]
    set unit [expr {$t0 - [dict get $t [expr {$mid + (1 << $nbin)}]]}]
    if {!($lsb > 0) || !($unit > 0)} { error "modelfit: the fine bank's period does not fall with its code (binary step $lsb s, unit $unit s)" }
    set ts [dict values $t]
    set span [expr {[tcl::mathfunc::max {*}$ts] - [tcl::mathfunc::min {*}$ts]}]
    set dev 0.0
    dict for {c tc} $t {
        set line [expr {$t0 - $lsb * (($c & ((1 << $nbin) - 1)) - ($mid & ((1 << $nbin) - 1))) - $unit * (($c >> $nbin) - ($mid >> $nbin))}]
        set dev [expr {max($dev, abs($tc - $line))}]
    }
    return [dict create tf_lsb $lsb tf_unit $unit lin [expr {$dev / $span}]]
}

# Supply gain: the same code at two supplies, f1 at v1 and f2 at v2. Returns the relative
# frequency change a volt.
proc modelfit::supply_gain {f1 v1 f2 v2} {
    if {$v1 == $v2} { error "modelfit: the supply gain needs two supplies" }
    if {!($f1 > 0) || !($f2 > 0)} { error "modelfit: frequencies $f1 and $f2 must be positive" }
    return [expr {($f2 - $f1) / (0.5 * ($f1 + $f2)) / ($v2 - $v1)}]
}

# Period of the model DCO at (band, fine), s: the Verilog-A's equation (model/iwagro_dco.va).
# dco: dict table, tf_lsb, tf_unit, nfine, nth, and gscale (the fine gain's 32 shares by band;
# 1 at every band without it).
proc modelfit::dco_period {dco band fine} {
    set nfine [dict get $dco nfine]
    set nth [dict get $dco nth]
    set nbin [expr {$nfine - $nth}]
    set code {}
    set tf {}
    foreach c [list $fine [expr {1 << ($nfine - 1)}]] {
        set bin [expr {$c & ((1 << $nbin) - 1)}]
        set units [expr {$c >> $nbin}]
        lappend tf [expr {[dict get $dco tf_lsb] * $bin + [dict get $dco tf_unit] * $units}]
    }
    set g [expr {[dict exists $dco gscale] ? [lindex [dict get $dco gscale] $band] : 1.0}]
    return [expr {[lindex [dict get $dco table] $band] - $g * ([lindex $tf 0] - [lindex $tf 1])}]
}

# Preset codes for a target frequency (the register values that band search and calibration
# would give, for the logic's preset mode): the band whose mid-fine frequency is nearest, the fine
# code whose period in that band is nearest the target's (every code of the bank tried, so a
# thermometer unit that differs from 2^nbin binary steps is taken as it is), and K_DCO as the
# logic measures it: the frequency change over mid - 32 .. mid + 32 in that band, a code (Hz).
# Returns a dict band fine kdco_hz f_hz (the model's frequency at those codes).
proc modelfit::preset {dco target_hz} {
    set nfine [dict get $dco nfine]
    set mid [expr {1 << ($nfine - 1)}]
    set best ""
    for {set b 0} {$b < 32} {incr b} {
        set d [expr {abs(1.0 / [lindex [dict get $dco table] $b] - $target_hz)}]
        if {$best eq "" || $d < $bestd} { set best $b; set bestd $d }
    }
    set tt [expr {1.0 / $target_hz}]
    set fine 0
    set fd ""
    for {set c 0} {$c < (1 << $nfine)} {incr c} {
        set d [expr {abs([modelfit::dco_period $dco $best $c] - $tt)}]
        if {$fd eq "" || $d < $fd} { set fine $c; set fd $d }
    }
    set t [modelfit::dco_period $dco $best $fine]
    set flo [expr {1.0 / [modelfit::dco_period $dco $best [expr {$mid - 32}]]}]
    set fhi [expr {1.0 / [modelfit::dco_period $dco $best [expr {$mid + 32}]]}]
    return [dict create band $best fine $fine f_hz [expr {1.0 / $t}] kdco_hz [expr {($fhi - $flo) / 64.0}]]
}

# ---------------------------------------------------------------- TDC

# Fit of the mean code: pts {w_ps mean_code} (three or more windows). Fits
#     mean(W) = (W + offset_ps) / step_ps + c2 (W - w0_ps)^2,   w0_ps = the middle of the windows,
# by least squares in (1/step, offset/step, c2). Returns the FIT dict (step_ps offset_ps c2 w0_ps),
# resid (largest |mean - fit| in steps) and, when each mean is good to +-res steps, the fit's
# resolution: step_res (ps) and c2_res, the largest change that errors of res in the means can make.
proc modelfit::tdc_fit {pts {res 0.0}} {
    if {[llength $pts] < 3} { error "modelfit: the TDC fit needs three windows or more, got [llength $pts]" }
    set ws [lmap p $pts {lindex $p 0}]
    set w0 [expr {0.5 * ([tcl::mathfunc::min {*}$ws] + [tcl::mathfunc::max {*}$ws])}]
    set rows {}
    foreach p $pts {
        lassign $p w m
        lappend rows [list $w 1.0 [expr {($w - $w0) ** 2}] $m]
    }
    lassign [modelfit::lsq $rows] a b c2
    if {!($a > 0)} { error "modelfit: the TDC's code does not grow with the window (slope $a steps/ps)" }
    set resid 0.0
    foreach p $pts {
        lassign $p w m
        set resid [expr {max($resid, abs($m - ($a * $w + $b + $c2 * ($w - $w0) ** 2)))}]
    }
    # resolution: the fit is linear in the means, so each mean's weight is the fit of a unit mean
    set da 0.0; set dc 0.0
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set unit {}
        set j 0
        foreach r $rows { lappend unit [lreplace $r 3 3 [expr {$i == $j ? 1.0 : 0.0}]]; incr j }
        lassign [modelfit::lsq $unit] ua - uc
        set da [expr {$da + abs($ua)}]
        set dc [expr {$dc + abs($uc)}]
    }
    return [dict create step_ps [expr {1.0 / $a}] offset_ps [expr {$b / $a}] c2 $c2 w0_ps $w0 resid $resid \
                step_res [expr {$res * $da / ($a * $a)}] c2_res [expr {$res * $dc}]]
}

# ---------------------------------------------------------------- closed-loop bandwidth
#
# Method. After lock the reference carries a phase modulation x[k] (DCO periods at the target
# frequency), a sum of tones on the bins m fref/L of an L-cycle record. The loop's DCO follows REF
# by H: the DCO phase sampled at REF, less its locked value, is d[k] = x[k] - (DCO's own move) and
# its tones are D_m = X_m (1 - H_m). So H_m = 1 - D_m / X_m at each tone, from the DFT of one
# record of exactly L cycles (every tone a whole number of periods: no leakage between tones). The
# modulation is faded in over `ramp` cycles and the record starts `settle` cycles after it is full,
# so the loop's own transient has died (its slowest pole, the PI zero, decays in about alpha/rho
# = 49 cycles). The -3 dB bandwidth lies between the last tone above 1/sqrt 2 and the first below:
# a quadratic in frequency through |H| in dB at the two tones either side of the crossing, solved
# for -3.01 dB. tests/model.test checks the method on the
# discrete loop of docs/notes/logic-loop-bandwidth-latency.md, whose bandwidth is known.

namespace eval modelfit {
    variable bw_L 512              ;# record, reference cycles
    variable bw_bins {4 6 8 10 12 14 16 18 20 22}  ;# tones: 1.95 to 10.7 MHz at 250 MHz
    # Amplitude of each tone, DCO periods: the frequency swing of a tone near 5 MHz is then about
    # 1.3 MHz, more than a fine code, so the fine code's quantisation stays a small share of each
    # tone; the peak of the sum stays below the 0.25 period at which the logic declares loss of lock.
    variable bw_amp 0.04
    variable bw_ramp 64            ;# fade-in, cycles
    variable bw_settle 192         ;# cycles from full modulation to the record's start
}

# The modulation: x[k] for k = 0 .. start + ramp + settle + L - 1, zero before `start`. Tone m
# has amplitude amp x (bin of 5 MHz) / m: every tone swings the DCO's frequency alike (about
# 1.3 MHz, more than a fine code, at amp 0.04), and the low tones, which the loop follows, move the
# phase error little. Tone m has phase -pi m^2 / M (Schroeder's phases: a low crest factor).
# Returns {x rec0}: the list and the first cycle of the record.
proc modelfit::refmod {start {L ""} {bins ""} {amp ""} {ramp ""} {settle ""} {fs 250e6}} {
    foreach v {L bins amp ramp settle} { if {[set $v] eq ""} { set $v [set modelfit::bw_$v] } }
    set pi [expr {acos(-1.0)}]
    set nb [llength $bins]
    set m5 [expr {5e6 * $L / $fs}]
    set rec0 [expr {$start + $ramp + $settle}]
    set x {}
    for {set k 0} {$k < $rec0 + $L} {incr k} {
        if {$k < $start} { lappend x 0.0; continue }
        set env [expr {$k - $start >= $ramp ? 1.0 : 0.5 - 0.5 * cos($pi * ($k - $start) / $ramp)}]
        set v 0.0
        foreach m $bins {
            set v [expr {$v + $amp * $m5 / $m * sin(2.0 * $pi * $m * ($k - $rec0) / $L - $pi * $m * $m / $nb)}]
        }
        lappend x [expr {$env * $v}]
    }
    return [list $x $rec0]
}

# DFT bin m of a real sequence of length L: {re im}.
proc modelfit::dft_bin {seq m} {
    set L [llength $seq]
    set pi2 [expr {2.0 * acos(-1.0)}]
    set re 0.0; set im 0.0; set k 0
    foreach v $seq {
        set a [expr {$pi2 * $m * $k / $L}]
        set re [expr {$re + $v * cos($a)}]
        set im [expr {$im - $v * sin($a)}]
        incr k
    }
    return [list $re $im]
}

# Closed-loop response and bandwidth from one record: x and d of equal length L (the record only),
# bins the tones, fs the reference frequency. Returns a dict: bw_hz, tones (list {f_hz |H| dB}).
proc modelfit::bandwidth {x d bins fs} {
    set L [llength $x]
    if {$L != [llength $d]} { error "modelfit: modulation and response differ in length ([llength $x], [llength $d])" }
    if {$L < 16} { error "modelfit: a record of $L cycles is too short" }
    set tones {}
    foreach m $bins {
        if {$m < 1 || $m >= $L / 2} { error "modelfit: tone bin $m is outside 1..[expr {$L / 2 - 1}]" }
        lassign [modelfit::dft_bin $x $m] xr xi
        lassign [modelfit::dft_bin $d $m] dr di
        set xx [expr {$xr * $xr + $xi * $xi}]
        if {$xx <= 0} { error "modelfit: the modulation has no tone at bin $m" }
        # H = 1 - D / X
        set hr [expr {1.0 - ($dr * $xr + $di * $xi) / $xx}]
        set hi [expr {-($di * $xr - $dr * $xi) / $xx}]
        set mag [expr {hypot($hr, $hi)}]
        lappend tones [list [expr {$m * $fs / $L}] $mag [expr {20.0 * log10(max($mag, 1e-12))}]]
    }
    set lim [expr {-10.0 * log10(2.0)}]
    set j -1
    for {set i 0} {$i < [llength $tones]} {incr i} {
        if {[lindex $tones $i 2] < $lim} { set j $i; break }
    }
    if {$j == 0} { error "modelfit: |H| is below -3 dB already at the lowest tone ([format %.3g [lindex $tones 0 0]] Hz)" }
    if {$j < 0} { error "modelfit: |H| stays above -3 dB up to the highest tone ([format %.3g [lindex $tones end 0]] Hz)" }
    # a quadratic in f through |H| in dB at the two tones either side of the crossing (least
    # squares where there are four: one tone's noise moves the crossing less), solved between them
    set lo [expr {max(0, $j - 2)}]
    set hi [expr {min([llength $tones] - 1, $j + 1)}]
    lassign [lindex $tones [expr {$j - 1}]] fa - da
    lassign [lindex $tones $j] fb - db
    set bw [expr {$fa + ($fb - $fa) * ($da - $lim) / ($da - $db)}]
    if {$hi - $lo >= 3} {
        set rows {}
        foreach t [lrange $tones $lo $hi] {
            set u [expr {([lindex $t 0] - $fa) / ($fb - $fa)}]
            lappend rows [list 1.0 $u [expr {$u * $u}] [lindex $t 2]]
        }
        lassign [modelfit::lsq $rows] c0 c1 c2
        # c0 + c1 u + c2 u^2 = lim, the root in [0, 1]
        set c0 [expr {$c0 - $lim}]
        set roots {}
        if {abs($c2) < 1e-12} {
            if {$c1 != 0} { lappend roots [expr {-$c0 / $c1}] }
        } else {
            set disc [expr {$c1 * $c1 - 4.0 * $c2 * $c0}]
            if {$disc >= 0} {
                lappend roots [expr {(-$c1 + sqrt($disc)) / (2.0 * $c2)}] [expr {(-$c1 - sqrt($disc)) / (2.0 * $c2)}]
            }
        }
        foreach u $roots {
            if {$u >= 0.0 && $u <= 1.0} { set bw [expr {$fa + $u * ($fb - $fa)}]; break }
        }
    }
    return [dict create bw_hz $bw tones $tones]
}

# The discrete loop of docs/notes/logic-loop-bandwidth-latency.md, in DCO periods: the phase error
# e[k] = x[k] + y[k] read at REF k; FINE from it takes effect at CKR of cycle k+1, a share 1 - delta
# into that cycle; w[k] = -(alpha e[k-1] + I[k-1]), I[k] = I[k-1] + rho e[k];
# y[k+1] = y[k] + (1 - delta) w[k-1] + delta w[k]. Optional quantiser q: e is rounded to a multiple
# of q as it is read (a TDC step), with the residue carried over (first-order shaping).
# Returns d = e (the DCO phase at REF less its locked value, seen against the modulation).
proc modelfit::dloop {x alpha rho delta {q 0}} {
    set y 0.0; set I 0.0; set wprev 0.0; set w 0.0; set eprev 0.0; set Iprev 0.0
    set res 0.0
    set d {}
    foreach xk $x {
        set e [expr {$xk + $y}]
        lappend d $e
        set em $e
        if {$q > 0} {
            set v [expr {$e + $res}]
            set em [expr {$q * round($v / $q)}]
            set res [expr {$v - $em}]
        }
        # this cycle's update (from last cycle's reading), then the phase over the cycle
        set wnew [expr {-($alpha * $eprev + $Iprev)}]
        set y [expr {$y + (1.0 - $delta) * $w + $delta * $wnew}]
        set w $wnew
        set I [expr {$Iprev + $rho * $em}]
        set eprev $em; set Iprev $I
    }
    return $d
}

# |H| of that loop at frequency f (Hz, reference fs): H = G / (1 + G),
# G(z) = ((1 - delta) z^-1 + delta) z^-1 (alpha + rho / (1 - z^-1)) / (z - 1).
proc modelfit::dloop_h {f fs alpha rho delta} {
    set w [expr {2.0 * acos(-1.0) * $f / $fs}]
    # z^-1 = cos w - j sin w
    set zr [expr {cos($w)}]; set zi [expr {-sin($w)}]
    # C = alpha + rho / (1 - z^-1)
    set ar [expr {1.0 - $zr}]; set ai [expr {-$zi}]
    set den [expr {$ar * $ar + $ai * $ai}]
    set cr [expr {$alpha + $rho * $ar / $den}]; set ci [expr {-$rho * $ai / $den}]
    # P = ((1 - delta) z^-1 + delta) z^-1
    set pr [expr {(1.0 - $delta) * $zr + $delta}]; set pi_ [expr {(1.0 - $delta) * $zi}]
    set qr [expr {$pr * $zr - $pi_ * $zi}]; set qi [expr {$pr * $zi + $pi_ * $zr}]
    # G = P C / (z - 1), z = cos w + j sin w
    set nr [expr {$qr * $cr - $qi * $ci}]; set ni [expr {$qr * $ci + $qi * $cr}]
    set er [expr {cos($w) - 1.0}]; set ei [expr {sin($w)}]
    set dd [expr {$er * $er + $ei * $ei}]
    set gr [expr {($nr * $er + $ni * $ei) / $dd}]; set gi [expr {($ni * $er - $nr * $ei) / $dd}]
    # H = G / (1 + G)
    set hr [expr {1.0 + $gr}]; set hi [expr {$gi}]
    return [expr {hypot($gr, $gi) / hypot($hr, $hi)}]
}

# Its -3 dB frequency by bisection above the peaking (Hz).
proc modelfit::dloop_bw {fs alpha rho delta} {
    set lim [expr {1.0 / sqrt(2.0)}]
    # from the low end, step until below the limit, then bisect
    set lo [expr {$fs * 1e-4}]
    set hi $lo
    while {[modelfit::dloop_h $hi $fs $alpha $rho $delta] >= $lim} {
        set lo $hi
        set hi [expr {$hi * 1.05}]
        if {$hi > $fs / 2} { error "modelfit: the loop's |H| stays above -3 dB" }
    }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[modelfit::dloop_h $mid $fs $alpha $rho $delta] >= $lim} { set lo $mid } else { set hi $mid }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# ---------------------------------------------------------------- agreement with the transistors

# The phase-error responses of two runs to the same REF phase step, compared (the specification's
# row model_agreement: "the largest difference between the model's and the transistors' phase-error
# response to the same phase step, as a share of the step"). a and b: dicts cycle -> phiE (DCO
# periods) of the model and of the transistor loop; the comparison takes cycles k0 .. k0 + n - 1
# (k0 the first cycle whose conversion sees the step). Each run's response is its phase error less
# its own mean over the nb cycles before the step (nb = 0: none), so that a lock point a fraction
# of a TDC step apart is not counted as a difference of response. Returns a dict err_pct, worst_k
# (the cycle of the largest difference). A cycle missing in either run is an error.
proc modelfit::step_agreement {a b k0 n step {nb 0}} {
    if {$step == 0} { error "modelfit: the phase step is zero" }
    if {$n < 1} { error "modelfit: no cycle to compare" }
    set base {}
    foreach r [list $a $b] name {model transistors} {
        set s 0.0
        for {set k [expr {$k0 - $nb}]} {$k < $k0} {incr k} {
            if {![dict exists $r $k]} { error "modelfit: the $name run has no phase error in cycle $k" }
            set s [expr {$s + [dict get $r $k]}]
        }
        lappend base [expr {$nb > 0 ? $s / $nb : 0.0}]
    }
    lassign $base ba bb
    set worst 0.0; set wk $k0
    for {set k $k0} {$k < $k0 + $n} {incr k} {
        foreach r [list $a $b] name {model transistors} {
            if {![dict exists $r $k]} { error "modelfit: the $name run has no phase error in cycle $k" }
        }
        set d [expr {abs(([dict get $a $k] - $ba) - ([dict get $b $k] - $bb))}]
        if {$d > $worst} { set worst $d; set wk $k }
    }
    return [dict create err_pct [expr {100.0 * $worst / abs($step)}] worst_k $wk]
}

# tdcmodel.tcl: the TDC quantiser fitted to the transistor TDC (model/tdcq.sv), run alone, and its
# in-band quantisation noise (design review R12, the specification's row tdc_qnoise).
#
#   tdcmodel::qnoise_ps FIT ?-dir DIR?
#
# FIT is a dict: step_ps (mean GRO step), offset_ps (the ring runs W + offset_ps for a REF-to-RT
# window W), c2 (bow of the mean code about the line, steps per ps^2) and w0_ps (the window about
# which c2 is taken): the fitted mean code at a window W is
#     (W + offset_ps) / step_ps + c2 (W - w0_ps)^2.
# The quantiser runs at FCW 16 (DCO period 250 ps, a conversion every 4 ns) over a sweep of fixed
# intervals, each a series of `nconv` conversions from the ring's reset state (after one warm-up
# conversion); the sweep covers one mean step of window about the lock point 1.5 DCO periods
# (design review R9), so the code's fractional part takes every value. For each interval the
# error of a conversion is (code - mean code) x step_ps, the time the TDC reports less the time it
# measured; its rms within 0 < f <= 5 MHz comes from a Hann-windowed periodogram. The figure is the
# worst interval's.
#
# The quantiser is compiled with Icarus into DIR (default: $SIGNOFF_DIR/tdcmodel under signoff,
# else build/tdcmodel). Every failure raises an error; nothing is guessed.

namespace eval tdcmodel {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable fref 250e6         ;# conversions a second
    variable fband 5e6          ;# in-band limit (the specification: within 5 MHz)
    variable fcw 16             ;# the sweep's FCW: DCO period 1 / (FCW fref) = 250 ps
    variable nconv 4096         ;# conversions an interval (a power of two for the FFT)
    variable nw 201             ;# intervals in the sweep
}

# ---------------------------------------------------------------- spectral arithmetic

# In-place iterative radix-2 FFT of the complex sequence (re, im); the length must be a power of
# two. Returns {re im} of X[m] = sum_n x[n] exp(-j 2 pi m n / N).
proc tdcmodel::fft {re im} {
    set n [llength $re]
    if {$n != [llength $im]} { error "tdcmodel: real and imaginary parts differ in length" }
    if {$n < 2 || ($n & ($n - 1)) != 0} { error "tdcmodel: FFT length $n is not a power of two" }
    # bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} { set j [expr {$j - $k}]; set k [expr {$k >> 1}] }
        set j [expr {$j + $k}]
    }
    set len 2
    set pi2 [expr {2.0 * acos(-1.0)}]
    while {$len <= $n} {
        set half [expr {$len >> 1}]
        set ang [expr {-$pi2 / $len}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($ang * $k)}]
            set wi [expr {sin($ang * $k)}]
            for {set a $k} {$a < $n} {incr a $len} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]; set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]; set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]; lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]; lset im $a [expr {$ai + $ti}]
            }
        }
        set len [expr {$len << 1}]
    }
    return [list $re $im]
}

# Rms of the part of a uniformly sampled sequence (sample rate fs) that lies in 0 < f <= fmax.
# The mean is removed first; a Hann window keeps strong tones outside the band from leaking in.
# Power (one-sided): P = 2 sum_{m=1..M} |X_m|^2 / (N sum w^2), M = floor(fmax N / fs), which gives
# A^2/2 for a sine of amplitude A inside the band. The length must be a power of two.
proc tdcmodel::inband_rms {seq fs fmax} {
    set n [llength $seq]
    if {$n < 16 || ($n & ($n - 1)) != 0} { error "tdcmodel: sequence length $n is not a power of two of at least 16" }
    if {!($fs > 0) || !($fmax > 0) || $fmax > $fs / 2.0} { error "tdcmodel: band 0..$fmax Hz does not fit a sample rate of $fs Hz" }
    set sum 0.0
    foreach x $seq {
        if {![string is double -strict $x]} { error "tdcmodel: sample '$x' is not a number" }
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / $n}]
    set pi2 [expr {2.0 * acos(-1.0)}]
    set re {}; set im {}; set sw2 0.0
    set i 0
    foreach x $seq {
        set w [expr {0.5 - 0.5 * cos($pi2 * $i / $n)}]
        lappend re [expr {$w * ($x - $mean)}]
        lappend im 0.0
        set sw2 [expr {$sw2 + $w * $w}]
        incr i
    }
    lassign [tdcmodel::fft $re $im] xr xi
    set m [expr {int(floor($fmax * $n / $fs + 1e-9))}]
    set p 0.0
    for {set k 1} {$k <= $m} {incr k} {
        set p [expr {$p + [lindex $xr $k] ** 2 + [lindex $xi $k] ** 2}]
    }
    return [expr {sqrt(2.0 * $p / ($n * $sw2))}]
}

# ---------------------------------------------------------------- the quantiser alone

# FIT checked and returned as a dict of doubles.
proc tdcmodel::check_fit {fit} {
    if {[catch {dict size $fit}]} { error "tdcmodel: FIT '$fit' is not a dict" }
    set out {}
    foreach key {step_ps offset_ps c2 w0_ps} {
        if {![dict exists $fit $key]} { error "tdcmodel: FIT has no key $key (keys: step_ps offset_ps c2 w0_ps)" }
        set v [dict get $fit $key]
        if {![string is double -strict $v]} { error "tdcmodel: FIT $key = '$v' is not a number" }
        dict set out $key [expr {double($v)}]
    }
    if {!([dict get $out step_ps] > 0)} { error "tdcmodel: FIT step_ps = [dict get $out step_ps] is not positive" }
    return $out
}

# The folder the quantiser is compiled and run in.
proc tdcmodel::workdir {dir} {
    variable root
    if {$dir eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set dir [file join $::env(SIGNOFF_DIR) tdcmodel]
        } else {
            set dir [file join $root build tdcmodel]
        }
    }
    file mkdir $dir
    return $dir
}

# Compile the quantiser's bench with the fit; returns the .vvp path.
proc tdcmodel::build {fit dir} {
    variable root
    set fit [tdcmodel::check_fit $fit]
    set out [file join $dir tdcq_tb.vvp]
    file delete -force $out
    set cmd [list iverilog -g2012 -Wall -s tdcq_tb -o $out]
    foreach {key par} {step_ps STEP_PS offset_ps OFFSET_PS c2 C2 w0_ps W0_PS} {
        lappend cmd -Ptdcq_tb.$par=[format %.10g [dict get $fit $key]]
    }
    lappend cmd [file join $root model tdcq.sv] [file join $root model tdcq_tb.sv]
    set rc [catch {exec {*}$cmd 2>@1} msg]
    if {$rc || [string trim $msg] ne "" || ![file exists $out]} {
        error "tdcmodel: iverilog failed on the quantiser: [string trim $msg]"
    }
    return $out
}

# Run the compiled bench over nw intervals wlo..whi at DCO period t_ps. Returns a list of
# {w_ps adv codes}, one an interval.
proc tdcmodel::run {vvp t_ps fcw nconv nw wlo whi} {
    set rc [catch {exec vvp -n $vvp +t_ps=$t_ps +fcw=$fcw +nconv=$nconv +nw=$nw +wlo=$wlo +whi=$whi 2>@1} out]
    if {$rc} { error "tdcmodel: vvp failed: [string range $out 0 300]" }
    set res {}
    foreach line [split $out \n] {
        if {[regexp {tdcq_tb_error\s+(.*)} $line -> why]} { error "tdcmodel: the quantiser's bench stopped: $why" }
        if {![regexp {^tdcq_codes\s+(.*)$} $line -> rest]} { continue }
        set w [lindex $rest 0]
        set adv [lindex $rest 1]
        set codes [lrange $rest 2 end]
        if {[llength $codes] != $nconv} { error "tdcmodel: interval $w ps gave [llength $codes] codes, not $nconv" }
        foreach c [concat $w $adv $codes] {
            if {![string is double -strict $c]} { error "tdcmodel: the quantiser printed '$c', not a number" }
        }
        lappend res [list $w $adv $codes]
    }
    if {[llength $res] != $nw} { error "tdcmodel: the quantiser gave [llength $res] intervals, not $nw" }
    return $res
}

# The sweep: a list of {w_ps adv rms_ps}, one an interval.
proc tdcmodel::sweep {fit {dir ""}} {
    variable fref; variable fband; variable fcw; variable nconv; variable nw
    set fit [tdcmodel::check_fit $fit]
    set dir [tdcmodel::workdir $dir]
    set step [dict get $fit step_ps]
    set t_ps [expr {1e12 / ($fcw * $fref)}]
    set wc [expr {1.5 * $t_ps}]
    set vvp [tdcmodel::build $fit $dir]
    set out {}
    foreach r [tdcmodel::run $vvp $t_ps $fcw $nconv $nw [expr {$wc - $step / 2.0}] [expr {$wc + $step / 2.0}]] {
        lassign $r w adv codes
        set err {}
        foreach c $codes { lappend err [expr {$c * $step}] }
        lappend out [list $w $adv [tdcmodel::inband_rms $err $fref $fband]]
    }
    return $out
}

# The worst in-band rms (ps) over the sweep.
proc tdcmodel::qnoise_ps {fit args} {
    set dir ""
    foreach {opt val} $args {
        switch -- $opt {
            -dir    { set dir $val }
            default { error "tdcmodel::qnoise_ps: unknown option $opt (known: -dir)" }
        }
    }
    if {[llength $args] % 2} { error "tdcmodel::qnoise_ps: option [lindex $args end] has no value" }
    set worst ""
    foreach r [tdcmodel::sweep $fit $dir] {
        set q [lindex $r 2]
        if {$worst eq "" || $q > $worst} { set worst $q }
    }
    return $worst
}

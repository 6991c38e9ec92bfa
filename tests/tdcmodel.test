# Tests of the TDC quantiser run alone and of its in-band noise (scripts/lib/tdcmodel.tcl,
# model/tdcq.sv, model/tdcq_tb.sv): the spectral integration on sequences whose answer is known, the
# quantiser's frozen states against the project's GRO decoder, its residue carried over, and every
# error path. Icarus runs here (a few seconds); ngspice does not.
package require tcltest
namespace import tcltest::*

if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nokit }
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts lib tdcmodel.tcl]
source [file join $here .. scripts lib gro.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] iwagro_tdcmodel_test_[pid]]
file mkdir $work

proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }
proc sine {n m amp {dc 0.0}} {
    set s {}
    set pi2 [expr {2.0 * acos(-1.0)}]
    for {set k 0} {$k < $n} {incr k} { lappend s [expr {$dc + $amp * sin($pi2 * $m * $k / $n + 0.3)}] }
    return $s
}

# ---- FFT against the plain DFT
test fft-1 {FFT of eight samples equals the DFT} {
    set x {1.0 2.0 -1.0 0.5 3.0 -2.0 0.0 1.5}
    lassign [tdcmodel::fft $x {0 0 0 0 0 0 0 0}] re im
    set ok 1
    set pi2 [expr {2.0 * acos(-1.0)}]
    for {set m 0} {$m < 8} {incr m} {
        set r 0.0; set i 0.0
        for {set n 0} {$n < 8} {incr n} {
            set r [expr {$r + [lindex $x $n] * cos($pi2 * $m * $n / 8)}]
            set i [expr {$i - [lindex $x $n] * sin($pi2 * $m * $n / 8)}]
        }
        if {![near [lindex $re $m] $r 1e-12] || ![near [lindex $im $m] $i 1e-12]} { set ok 0 }
    }
    set ok
} 1
test fft-2 {a length that is not a power of two is an error} -body {
    tdcmodel::fft {1 2 3 4 5 6} {0 0 0 0 0 0}
} -returnCodes error -match glob -result {*not a power of two*}
test fft-3 {parts of different length are an error} -body {
    tdcmodel::fft {1 2 3 4} {0 0}
} -returnCodes error -match glob -result {*differ in length*}

# ---- in-band rms: 1024 samples at 250 MHz, bins of 244 kHz, 5 MHz = bin 20
test inband-1 {a sine on an in-band bin: its rms, A / sqrt 2} {
    near [tdcmodel::inband_rms [sine 1024 16 0.3] 250e6 5e6] [expr {0.3 / sqrt(2.0)}] 1e-9
} 1
test inband-2 {a sine far outside the band leaks nothing in} {
    expr {[tdcmodel::inband_rms [sine 1024 100 0.3] 250e6 5e6] < 1e-5}
} 1
test inband-3 {the mean is removed} {
    near [tdcmodel::inband_rms [sine 1024 16 0.3 7.0] 250e6 5e6] [expr {0.3 / sqrt(2.0)}] 1e-9
} 1
test inband-4 {two in-band sines add in power, an out-of-band one adds nothing} {
    set s {}
    foreach a [sine 1024 8 0.2] b [sine 1024 16 0.1] c [sine 1024 200 1.0] { lappend s [expr {$a + $b + $c}] }
    near [tdcmodel::inband_rms $s 250e6 5e6] [expr {sqrt(0.2 ** 2 / 2 + 0.1 ** 2 / 2)}] 1e-6
} 1
test inband-5 {a sine between bins is measured to within 1 %} {
    set s {}
    set pi2 [expr {2.0 * acos(-1.0)}]
    for {set k 0} {$k < 1024} {incr k} { lappend s [expr {0.3 * sin($pi2 * 10.5 * $k / 1024)}] }
    near [tdcmodel::inband_rms $s 250e6 5e6] [expr {0.3 / sqrt(2.0)}] 0.01
} 1
test inband-6 {a sequence whose length is not a power of two is an error} -body {
    tdcmodel::inband_rms [sine 1000 16 0.3] 250e6 5e6
} -returnCodes error -match glob -result {*not a power of two*}
test inband-7 {a sample that is no number is an error} -body {
    tdcmodel::inband_rms [lreplace [sine 16 1 0.3] 3 3 x] 250e6 5e6
} -returnCodes error -match glob -result {*is not a number*}
test inband-8 {a band beyond half the sample rate is an error} -body {
    tdcmodel::inband_rms [sine 16 1 0.3] 250e6 200e6
} -returnCodes error -match glob -result {*does not fit*}

# ---- FIT checks
test fit-1 {a missing key is an error} -body {
    tdcmodel::check_fit {step_ps 3 offset_ps 0 c2 0}
} -returnCodes error -match glob -result {*no key w0_ps*}
test fit-2 {a value that is no number is an error} -body {
    tdcmodel::check_fit {step_ps 3 offset_ps x c2 0 w0_ps 375}
} -returnCodes error -match glob -result {*offset_ps = 'x' is not a number*}
test fit-3 {a step that is not positive is an error} -body {
    tdcmodel::check_fit {step_ps 0 offset_ps 0 c2 0 w0_ps 375}
} -returnCodes error -match glob -result {*not positive*}
test fit-4 {FIT that is not a dict is an error} -body {
    tdcmodel::check_fit {step_ps 3 offset_ps}
} -returnCodes error -match glob -result {*not a dict*}
test qnoise-1 {an unknown option is an error} -body {
    tdcmodel::qnoise_ps {step_ps 3 offset_ps 0 c2 0 w0_ps 375} -bogus 1
} -returnCodes error -match glob -result {*unknown option -bogus*}
test qnoise-2 {an option without a value is an error} -body {
    tdcmodel::qnoise_ps {step_ps 3 offset_ps 0 c2 0 w0_ps 375} -dir
} -returnCodes error -match glob -result {*has no value*}

# ---- the quantiser alone (Icarus)
# step 1.25 ps, window 375 ps at 250 ps: frac 0.5 and the advance exactly 300 or 300.5 steps
test run-1 {an integer advance gives a constant code} {
    set vvp [tdcmodel::build {step_ps 1.25 offset_ps 0 c2 0 w0_ps 375} $work]
    set r [tdcmodel::run $vvp 250 16 32 1 375 375]
    lassign [lindex $r 0] w adv codes
    list $w $adv [lsort -unique $codes]
} {375.000000 300.000000 300}
test run-2 {a half-step advance alternates, the residue carried over} {
    set vvp [tdcmodel::build {step_ps 1.25 offset_ps 0.625 c2 0 w0_ps 375} $work]
    set r [tdcmodel::run $vvp 250 16 8 1 375 375]
    lindex $r 0 2
} {301 300 301 300 301 300 301 300}
test run-3 {the mean code is the fitted advance, to 1/K over K conversions} {
    set vvp [tdcmodel::build {step_ps 2.7 offset_ps 3.1 c2 2e-5 w0_ps 360} $work]
    set ok 1
    foreach r [tdcmodel::run $vvp 250 16 64 5 300 450] {
        lassign $r w adv codes
        set mean [expr {[tcl::mathop::+ {*}$codes] / 64.0}]
        set want [expr {($w + 3.1) / 2.7 + 2e-5 * ($w - 360) ** 2}]
        if {abs($mean - $adv) > 1.0 / 64 + 1e-9 || abs($adv - $want) > 1e-4} { set ok 0 }
    }
    set ok
} 1
test run-4 {an interval that is not 1 to 2 DCO periods stops the bench} -body {
    set vvp [tdcmodel::build {step_ps 2.5 offset_ps 0 c2 0 w0_ps 375} $work]
    tdcmodel::run $vvp 250 16 8 1 520 520
} -returnCodes error -match glob -result {*not 1 to 2 periods*}

# The quantiser keeps the timing contracts the logic relies on (docs/interfaces.md: a REF window of
# 1 to 2 DCO periods closing at RT, calibration windows of one or two periods after REF falls with
# CAL and CALW set at CKR, no window in the cycle CAL falls, TRST to s_r = 23 with CA = CB = 0 and
# no window while it is high, CNT = NREF + 2 + CNT_OFS): model/tdcq_contract_tb.sv checks each.
test contract-1 {the quantiser keeps the REF, calibration and reset contracts} {
    set vvp [file join $work contract.vvp]
    exec iverilog -g2012 -Wall -s tdcq_contract_tb -o $vvp [file join $here .. model tdcq.sv] [file join $here .. model tdcq_contract_tb.sv]
    set out [exec vvp -n $vvp]
    if {![regexp {tdcq_contract_done (\d+) (\d+)} $out -> n f]} { error "no result line: $out" }
    list [expr {$n >= 14}] $f [regexp {tdcq_contract_fail} $out]
} {1 0 0}

# The quantiser's frozen states decode, with the project's decoder (scripts/lib/gro.tcl, which
# mirrors rtl/gro_decode.sv), to U mod 16N for U = 23 (the reset state) up to 23 + 700: the
# encoding of P, CA and CB is the transistor TDC's.
test encode-1 {every frozen state of the quantiser decodes to its own count} {
    set sv [file join $work enc_tb.sv]
    set f [open $sv w]
    puts $f {`timescale 1ns / 1fs
module enc_tb;
    logic rt = 0, ref_clk = 1, trst = 0, cal = 0, calw = 0;
    logic [30:0] p; logic [2:0] ca, cb; logic [5:0] cnt;
    // step 1 ps, window 1.5 ps less 0.5 ps: one step a conversion
    tdcq #(.STEP_PS(1.0), .OFFSET_PS(-0.5)) u_q (.RT(rt), .REF(ref_clk), .TRST(trst), .CAL(cal),
        .CALW(calw), .FRAC(16'h8000), .NREF(6'd0), .TDCO(20'd1024), .P(p), .CA(ca), .CB(cb), .CNT(cnt));
    initial begin
        #1 $display("enc %0d %b %0d %0d", u_q.U, p, ca, cb);
        for (int k = 0; k < 700; k++) begin
            rt = 1; #1 rt = 0; #1 $display("enc %0d %b %0d %0d", u_q.U, p, ca, cb);
        end
        $finish;
    end
endmodule}
    close $f
    set vvp [file join $work enc_tb.vvp]
    exec iverilog -g2012 -Wall -s enc_tb -o $vvp [file join $here .. model tdcq.sv] $sv
    set bad 0; set n 0
    foreach line [split [exec vvp -n $vvp] \n] {
        if {![regexp {^enc (\d+) ([01]+) (\d+) (\d+)} $line -> u pv ca cb]} { continue }
        # P printed most significant first; gro::decode takes P[0] first
        set bits [lreverse [split $pv ""]]
        set d [gro::decode $bits $ca $cb]
        if {[dict get $d g] != $u % (16 * 31)} { incr bad }
        incr n
    }
    list $n $bad
} {701 0}

cleanupTests
file delete -force $work

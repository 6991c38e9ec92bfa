# logic_tb.tcl: the logic's self-checking bench (rtl/tb/logic_tb.sv) through Icarus.
#
# Compiles the RTL and the bench into the run folder, runs it, and prints the figure
#   failures = N      (signoff: logic.failures, row logic_bench)
# from the bench's own count. A compile error, a crash, a run that does not reach its end or a
# bench that made no check exits 1 with no figure.
# Run folder: $SIGNOFF_DIR under signoff, else build/logic/tb. Usage: tclsh scripts/logic_tb.tcl
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib logic.tcl]

spice::main {
    set root $spice::root
    lassign [logic::tb_build tb logic_tb.vvp] dir vvp

    set log [file join $dir logic_tb.log]
    set t0 [clock milliseconds]
    if {[catch {exec vvp -n $vvp > $log 2>@1} msg]} {
        error "logic_tb: vvp failed ([string trim $msg]); see $log"
    }
    set text [spice::slurp $log]
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} { spice::say $line }
    }
    if {![regexp -line {^checks (\d+)$} $text -> checks] || ![regexp -line {^failures (\d+)$} $text -> failures]} {
        error "logic_tb: the bench did not reach its end (no checks/failures lines); see $log"
    }
    if {$checks == 0} { error "logic_tb: the bench made no check" }
    spice::say "logic_tb: $checks checks in [expr {[clock milliseconds] - $t0}] ms"
    spice::figure failures $failures %d
}

# logic_relock_sweep.tcl: a designing run, not in the sign-off. The logic bench's case "bubbles
# through a relock to FCW 12, plant f" alone (rtl/tb/logic_tb.sv built with RELOCK_SWEEP), from
# 124 starts: off = 0..123 moves the start K quarter-nanoseconds later and the ring K steps on, so
# that the relock's conversions fall on other ring states (docs/notes/logic-pd-ref-relock.md).
# Prints the starts that missed and the figure
#   missed = N      (starts with a failed check, of 124)
# A compile error, or a start that does not reach its end, exits 1 with no figure. About 45 s of
# Icarus on one core. Run folder: $SIGNOFF_DIR, else build/logic/sweep. Usage:
#   tclsh scripts/logic_relock_sweep.tcl
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib logic.tcl]

spice::main {
    set root $spice::root
    lassign [logic::tb_build sweep logic_sweep.vvp {RELOCK_SWEEP}] dir vvp
    set starts 124
    set missed {}
    set t0 [clock milliseconds]
    for {set off 0} {$off < $starts} {incr off} {
        set log [file join $dir sweep_$off.log]
        if {[catch {exec vvp -n $vvp +off=$off > $log 2>@1} msg]} {
            error "logic_relock_sweep: vvp failed at off $off ([string trim $msg]); see $log"
        }
        set text [spice::slurp $log]
        if {![regexp -line {^checks (\d+)$} $text -> checks] || ![regexp -line {^failures (\d+)$} $text -> failures]} {
            error "logic_relock_sweep: off $off did not reach its end; see $log"
        }
        if {$checks == 0} { error "logic_relock_sweep: off $off made no check" }
        if {$failures > 0} {
            lappend missed $off
            foreach line [split $text \n] {
                if {[string match "FAIL *" $line]} { spice::say "off $off: $line" }
            }
        }
    }
    spice::say "logic_relock_sweep: $starts starts in [expr {[clock milliseconds] - $t0}] ms, missed at: [expr {[llength $missed] ? [join $missed { }] : {none}}]"
    spice::figure missed [llength $missed] %d
}

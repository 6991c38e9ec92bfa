# Runs every tests/*.test with tcltest, each in a fresh interpreter; exits non-zero when a test
# fails, a test file stops with an error, or no test ran at all. Prints one closing line
# "N passed, N failed".
package require tcltest
set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach file [lsort [glob -directory $dir *.test]] {
    set child [interp create]
    $child eval [list set argv $argv]
    $child eval {
        package require tcltest
        set ::__counts {0 0 0}
        rename tcltest::cleanupTests tcltest::_cleanupTests
        proc tcltest::cleanupTests {args} {
            set ::__counts [list $tcltest::numTests(Total) $tcltest::numTests(Passed) $tcltest::numTests(Failed)]
            uplevel 1 tcltest::_cleanupTests {*}$args
        }
    }
    if {[catch {$child eval [list source $file]} err]} {
        puts "ERROR: [file tail $file] stopped: $err"
        lappend broken [file tail $file]
    } else {
        lassign [$child eval {set ::__counts}] total pass fail
        if {$total == 0} { puts "ERROR: [file tail $file] ran no test"; lappend broken [file tail $file] }
        incr passed $pass
        incr failed $fail
    }
    interp delete $child
}
if {[llength $broken]} { puts "test files that stopped or ran nothing: [join $broken {, }]" }
puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || [llength $broken] || $passed == 0) ? 1 : 0}]

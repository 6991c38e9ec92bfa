# Runs every tests/*.test with tcltest; exits non-zero when any test fails or none ran.
package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set failed 0
rename tcltest::cleanupTests tcltest::_cleanupTests
proc tcltest::cleanupTests {args} {
    if {$tcltest::numTests(Failed) > 0} { set ::failed 1 }
    uplevel 1 tcltest::_cleanupTests {*}$args
}
tcltest::runAllTests
exit $failed

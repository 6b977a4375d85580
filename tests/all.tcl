package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tcltest]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -file test_*.tcl -singleproc 1 {*}$argv

# tcltest exits 0 whatever happens, so count failures from its own totals
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals(passed) $numTests(Passed)
    set ::totals(failed) $numTests(Failed)
}
array set totals {passed 0 failed 0}
runAllTests
puts "tcl: $totals(passed) passed, $totals(failed) failed"
if {$totals(failed) > 0 || $totals(passed) == 0} {
    exit 1
}

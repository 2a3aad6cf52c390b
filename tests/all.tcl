package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# keep the totals that cleanupTests clears
rename tcltest::cleanupTests tcltest::cleanupTestsOriginal
proc tcltest::cleanupTests {args} {
    set ::totals [list $tcltest::numTests(Passed) $tcltest::numTests(Failed)]
    uplevel 1 [list tcltest::cleanupTestsOriginal {*}$args]
}

tcltest::runAllTests
lassign $::totals passed failed
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

# Run every *.test file here and exit non-zero on any failure
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# The hook runs while runAllTests still holds the totals of the test files.
set failed 0
set total 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
    set ::total $numTests(Total)
    set ::skipped $numTests(Skipped)
}

set broken [runAllTests]
puts "tests: [expr {$total - $failed - $skipped}] passed, $failed failed, $skipped skipped"
if {$broken eq "1" || $failed > 0 || $total == 0} {
    exit 1
}
exit 0

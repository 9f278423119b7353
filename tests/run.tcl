package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv

# keep the counters across files, as runAllTests does
set ::tcltest::testSingleFile false

# a file that fails to load counts as one failure
set broken 0
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: cannot be sourced: $message"
        incr broken
    }
}

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $broken}]
set skipped $::tcltest::numTests(Skipped)
set totals "$passed passed, $failed failed"
if {$skipped > 0} { append totals ", $skipped skipped" }
puts $totals

exit [expr {$failed > 0 || $passed == 0}]

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv

# keep the counters across files, as runAllTests does
set ::tcltest::testSingleFile false

# listed misses: a row tests:NAME of the pending list names a Tcl test
# that is known to fail; pytest reads the rows whose NAME starts with test_
proc listed_misses {file} {
    if {![file readable $file]} { error "cannot read $file" }
    set fd [open $file]
    set text [read $fd]
    close $fd
    set misses [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {![string match tests:* $key]} { continue }
        set name [string range $key 6 end]
        if {[string match test_* $name]} { continue }
        if {$name eq "" || $reason eq ""} { error "$file: the row '$line' needs a test name and a reason" }
        if {[dict exists $misses $name]} { error "$file: $key is listed twice" }
        dict set misses $name $reason
    }
    return $misses
}

# the runner's own state is kept apart from the tests, which run at the
# global level
namespace eval run {
    variable misses
    variable known {}
    variable stale {}
    variable ran {}
    variable broken 0
}
if {[catch {listed_misses [file join [file dirname $here] signoff pending]} run::misses]} {
    puts "run: $run::misses"
    exit 1
}

# a listed test that fails counts as a known miss; one that passes, or is
# skipped, is a stale row and fails the run
rename ::tcltest::test ::tcltest::unlisted_test
proc ::tcltest::test {name args} {
    if {![dict exists $::run::misses $name]} {
        return [uplevel 1 [list ::tcltest::unlisted_test $name {*}$args]]
    }
    lappend ::run::ran $name
    set failed $::tcltest::numTests(Failed)
    set passed $::tcltest::numTests(Passed)

    # tcltest's report goes to a file, so that a known miss is not printed
    # under its FAILED banner
    set outfile [::tcltest::configure -outfile]
    close [file tempfile report]
    ::tcltest::outputChannel $report
    set status [catch {uplevel 1 [list ::tcltest::unlisted_test $name {*}$args]} message]
    ::tcltest::outputChannel $outfile
    set fd [open $report]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    file delete $report
    if {$status} { return -code $status $message }

    set out [::tcltest::outputChannel]
    if {$::tcltest::numTests(Failed) > $failed} {
        incr ::tcltest::numTests(Failed) -1
        lappend ::run::known $name
        puts $out "known miss $name: [dict get $::run::misses $name]"
        set first [lsearch -glob $lines "---- *"]
        if {$first >= 0} {
            foreach line [lsearch -all -inline -not -glob [lrange $lines $first end] "==== *"] {
                puts $out "    $line"
            }
        }
    } else {
        if {$::tcltest::numTests(Passed) > $passed} { incr ::tcltest::numTests(Passed) -1 }
        lappend ::run::stale $name
        if {[llength $lines]} { puts $out [join $lines \n] }
        puts $out "$name is listed as a miss in signoff/pending but did not fail"
    }
}

# a file that fails to load counts as one failure
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: cannot be sourced: $message"
        incr run::broken
    }
}

foreach name [dict keys $run::misses] {
    if {$name ni $run::ran} {
        puts "tests:$name is listed in signoff/pending but no test has that name"
        lappend run::stale $name
    }
}

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $run::broken + [llength $run::stale]}]
set skipped $::tcltest::numTests(Skipped)
set totals "$passed passed, $failed failed"
if {[llength $run::known]} { append totals ", [llength $run::known] known misses" }
if {$skipped > 0} { append totals ", $skipped skipped" }
puts $totals

exit [expr {$failed > 0 || $passed == 0}]

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# the runner on a tree of its own: one test that passes, one that fails
proc runner {pending {whole 0}} {
    set tree [file join [tcltest::temporaryDirectory] runner[pid]]
    file delete -force $tree
    file mkdir [file join $tree tests] [file join $tree signoff]
    file copy [file join $::root tests run.tcl] [file join $tree tests run.tcl]
    set fd [open [file join $tree tests one.test] w]
    puts $fd [join [list "package require tcltest 2.5" "namespace import ::tcltest::*" \
        "test pass-1 {passes} -body {expr {1 + 1}} -result 2" \
        "test fail-1 {fails} -body {expr {1 + 1}} -result 3" "cleanupTests"] \n]
    close $fd
    if {$pending ne "none"} {
        set fd [open [file join $tree signoff pending] w]
        puts $fd $pending
        close $fd
    }
    set status [catch {exec tclsh [file join $tree tests run.tcl] 2>@1} output]
    file delete -force $tree
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    if {$whole} { return [list $status $lines] }
    list $status [lindex $lines end]
}

test runner-1.1 "a failing test fails the run" -body {
    runner "# nothing listed"
} -result {1 {1 passed, 1 failed}}

test runner-1.2 "a listed failing test is a known miss" -body {
    runner "tests:fail-1  its figure is 2, not 3"
} -result {0 {1 passed, 0 failed, 1 known misses}}

test runner-1.3 "a listed test that passes fails the run" -body {
    runner "tests:fail-1  its figure is 2, not 3\ntests:pass-1  listed by mistake"
} -result {1 {0 passed, 1 failed, 1 known misses}}

test runner-1.4 "a listed name that no test has fails the run" -body {
    runner "tests:fail-1  its figure is 2, not 3\ntests:gone-1  renamed"
} -result {1 {1 passed, 1 failed, 1 known misses}}

test runner-1.5 "a row without a reason fails the run" -body {
    runner "tests:fail-1"
} -result {1 {run: *}} -match glob

test runner-1.6 "a missing pending list fails the run" -body {
    runner none
} -result {1 {run: cannot read *pending}} -match glob

test runner-1.7 "rows of other kinds and pytest names are left alone" -body {
    runner "vco:spec:icc  not built\ntests:test_twin\[a\]  a pytest miss\ntests:fail-1  its figure is 2, not 3"
} -result {0 {1 passed, 0 failed, 1 known misses}}

test runner-2.1 "a known miss is printed with its result, under no FAILED banner" -body {
    lassign [runner "tests:fail-1  its figure is 2, not 3" 1] status lines
    list $status [lsearch -all -inline -glob $lines *FAILED*] [lrange $lines 0 4]
} -result {0 {} {{known miss fail-1: its figure is 2, not 3} {    ---- Result was:} {    2} {    ---- Result should have been (exact matching):} {    3}}}

test runner-2.2 "an unlisted failure keeps its FAILED banner" -body {
    lassign [runner "# nothing listed" 1] status lines
    list $status [llength [lsearch -all -inline -glob $lines "==== fail-1*FAILED"]]
} -result {1 2}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies spiral.tcl]

# the model on the thesis's process against its measured octagons; a miss
# is listed in the pending list with its figures
set thesis [study::thesis_rows]

proc row {name} {
    foreach row $::thesis {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no thesis octagon $name"
}

proc judged {name key} {
    set row [row $name]
    list [dict get $row ${key}_ok] [format "%.3f against %.2f, %+.1f %%" [dict get $row $key] \
        [dict get $row ${key}_thesis] [expr {100 * [dict get $row ${key}_off]}]]
}

set index 1
foreach name {0.4 0.5 1.0 1.5} {
    test thesis-1.$index "L of the thesis's $name nH octagon within 10 % of table 3.3" -body {
        judged $name l
    } -match glob -result "1 *"
    test thesis-2.$index "Q of the thesis's $name nH octagon within 20 % of table 3.3" -body {
        judged $name q
    } -match glob -result "1 *"
    incr index
}

test thesis-3.1 "the 10 % and 20 % bars, just inside and just past, above and below" -body {
    set result {}
    foreach tolerance {0.10 0.20} {
        foreach step {-1e-4 1e-4} {
            lappend result [lindex [greenhouse::agree [expr {1 + $tolerance + $step}] 1.0 $tolerance] 0] \
                [lindex [greenhouse::agree [expr {1 - $tolerance - $step}] 1.0 $tolerance] 0]
        }
    }
    set result
} -result {1 1 0 0 1 1 0 0}

test thesis-3.2 "every octagon is drawn with its turns and without a shield" -body {
    lmap row $thesis {list [dict get $row name] [dict get $row turns]}
} -result {{0.4 1.3125} {0.5 1.5} {1.0 2.1875} {1.5 2.5}}

test thesis-3.3 "a missing stack fails" -body {
    set saved $study::root
    set study::root [file join $root tests cases nothing]
    catch {study::thesis_rows} message
    set study::root $saved
    set message
} -match glob -result "stack: cannot read *thesis.itf"

cleanupTests

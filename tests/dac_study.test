package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies dac.tcl]

# a values.csv of the dac rows: every sigma 0.005 and every DNL -0.01
# unless a map changes them
proc values {{sigma {}} {dnl {}}} {
    set lines [list row,where,value,unit,netlist]
    foreach {output prefix} $::dac_study::outputs {
        for {set code 0} {$code < 16} {incr code} {
            set value 0.005
            if {[dict exists $sigma $output,$code]} { set value [dict get $sigma $output,$code] }
            lappend lines "$prefix$code,\"tt, sigma/mean of 40 samples\",$value,,layout"
        }
    }
    for {set sample 1} {$sample <= 40} {incr sample} {
        set value -0.01
        if {[dict exists $dnl $sample]} { set value [dict get $dnl $sample] }
        lappend lines "dac_dnl,tt sample $sample,$value,LSB,layout"
    }
    join $lines \n
}

proc write_case {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test dac-study-1.1 "every row read" -body {
    set values [dac_study::parse [values]]
    list [dict size [dict get $values sigma tail]] [dict size [dict get $values dnl]]
} -result {16 40}

test dac-study-1.2 "the greater sigma of FOLP, late and early" -body {
    set late [dac_study::parse [values {folp,13 0.007 folp,2 0.006}]]
    set early [dac_study::parse [values {folp,2 0.007 folp,13 0.006}]]
    list [dac_study::worst_sigma $late folp] [dac_study::worst_sigma $early folp]
} -result {{13 0.007} {2 0.007}}

test dac-study-1.3 "the least DNL, in a late and an early sample" -body {
    set late [dac_study::parse [values {} {37 -0.3 4 -0.2}]]
    set early [dac_study::parse [values {} {4 -0.3 37 -0.2}]]
    list [dac_study::worst_dnl $late] [dac_study::worst_dnl $early]
} -result {{37 -0.3} {4 -0.3}}

test dac-study-1.4 "one output's sigma leaves the others alone" -body {
    set values [dac_study::parse [values {tail,15 0.009}]]
    list [dac_study::worst_sigma $values tail] [dac_study::worst_sigma $values foln]
} -result {{15 0.009} {0 0.005}}

test dac-study-2.1 "a garbled line" -body {
    dac_study::parse [string map {"dac_dnl,tt sample 3,-0.01" "dac_dnl,tt sample 3"} [values]]
} -returnCodes error -result "dac_study: bad line 'dac_dnl,tt sample 3,LSB,layout'"

test dac-study-2.2 "a word for a number" -body {
    dac_study::parse [string map {"dac_dnl,tt sample 3,-0.01" "dac_dnl,tt sample 3,none"} [values]]
} -returnCodes error -result "dac_study: 'none' of dac_dnl is not a number"

test dac-study-2.3 "a code's sigma missing" -body {
    set text [join [lsearch -all -inline -not [split [values] \n] mirror_sigma_foln_code9,*] \n]
    dac_study::parse $text
} -returnCodes error -result "dac_study: no sigma of foln at code 9"

test dac-study-2.4 "a sample twice" -body {
    dac_study::parse [string map {"tt sample 3," "tt sample 4,"} [values]]
} -returnCodes error -result "dac_study: sample 4 twice"

test dac-study-2.5 "39 samples" -body {
    set text [join [lsearch -all -inline -not [split [values] \n] "dac_dnl,tt sample 40,*"] \n]
    dac_study::parse $text
} -returnCodes error -result "dac_study: 39 DNL samples, not 40"

test dac-study-2.6 "a row from the schematic" -body {
    dac_study::parse [string map {",LSB,layout" ",LSB,schematic"} [values]]
} -returnCodes error -result "dac_study: dac_dnl was taken on the schematic, not the layout"

test dac-study-2.7 "no header" -body {
    dac_study::parse [join [lrange [split [values] \n] 1 end] \n]
} -returnCodes error -result "dac_study: no values.csv header"

test dac-study-2.8 "an unknown row" -body {
    dac_study::parse "[values]\nspiral_l,tt,1.0,,layout"
} -returnCodes error -result "dac_study: unknown row spiral_l"

test dac-study-2.9 "a missing file" -body {
    dac_study::table [list tt=[file join [temporaryDirectory] no_such_values.csv]]
} -returnCodes error -match glob -result "dac_study: cannot read *no_such_values.csv"

test dac-study-3.1 "the table of two corners" -body {
    set a [write_case tt_values.csv [values {foln,0 0.0058} {28 -0.063}]]
    set b [write_case ff_values.csv [values {tail,7 0.0061} {2 -0.071}]]
    set text [dac_study::table [list tt=$a ff_bcs=$b]]
    lrange [split $text \n] end-10 end
} -cleanup {
    file delete $a $b
} -result {{   * - tt} {     - 0.50 (0)} {     - 0.58 (0)} {     - 0.50 (0)} {     - -0.063 (28)} {   * - ff_bcs} {     - 0.50 (0)} {     - 0.50 (0)} {     - 0.61 (7)} {     - -0.071 (2)} {}}

cleanupTests

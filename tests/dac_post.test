package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dac_post.tcl]

# run_ideal.txt is the deck's run.log on ideal sinks of 60 uA a code on
# each follower output from 400 uA, and 120 uA a code off TAIL from 2800 uA
namespace eval dac_post_case {
    variable post [file join $::root benches dac_post.tcl]
    variable ideal [file join $::root tests cases dac run_ideal.txt]
    variable good [dac_post::read_text $ideal]
    variable folders {}
}

proc dac_post_case::folder {} {
    variable folders
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend folders $path
    return $path
}

proc dac_post_case::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc dac_post_case::variant {map} {
    variable good
    set text [string map $map $good]
    if {$text eq $good} { error "variant: the map changes nothing" }
    return $text
}

# the dac_code lines of the ideal DAC, with currents changed as a list of
# output, code and uA
proc dac_post_case::log_text {{changes {}}} {
    set currents [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set currents $code [dict create folp [expr {400 + 60 * $code}] foln [expr {400 + 60 * $code}] \
            tail [expr {2800 - 120 * $code}]]
    }
    foreach {output code value} $changes { dict set currents $code $output $value }
    set text ""
    dict for {code row} $currents {
        dict with row {
            append text "dac_code code $code folp_ua $folp foln_ua $foln tail_ua $tail\n"
        }
    }
    return $text
}

proc dac_post_case::rows {{changes {}}} {
    dac_post::parse [log_text $changes]
}

# the printed figures as a dict, and the line of the worst
proc dac_post_case::figures {{changes {}}} {
    set out [dict create]
    foreach line [dac_post::report [log_text $changes]] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set out $name $value
        } else {
            dict set out worst $line
        }
    }
    return $out
}

proc dac_post_case::rounded {dnls} {
    dict map {code value} $dnls { format %.6g $value }
}

# the script from the project's root: exit status, stdout and stderr
proc dac_post_case::script {arguments {settings {}}} {
    variable post
    set environment [list -u SIGNOFF_DIR {*}[lmap {name value} $settings { string cat $name = $value }]]
    close [file tempfile out]
    close [file tempfile errors]
    set here [pwd]
    cd $::root
    set status [catch {exec env {*}$environment tclsh $post {*}$arguments > $out 2> $errors}]
    cd $here
    set texts {}
    foreach path [list $out $errors] {
        lappend texts [dac_post::read_text $path]
        file delete $path
    }
    list $status {*}$texts
}

# the ideal DAC

test dac-post-1.1 "the deck's log on ideal sinks" -body {
    set rows [dac_post::parse $dac_post_case::good]
    list [dict keys $rows] [dict get $rows 0] [dict get $rows 15]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {folp 400.0 foln 400.0 tail 2800.0} {folp 1300.0 foln 1300.0 tail 1000.0}}

test dac-post-1.2 "no DNL on any output of the ideal DAC" -body {
    dac_post::report $dac_post_case::good
} -result {{dnl_min_folp_lsb = 0} {dnl_min_foln_lsb = 0} {dnl_min_tail_lsb = 0} {dnl_min_lsb = 0} {dac_worst output folp code 1}}

test dac-post-1.3 "DNL at every code of each ideal output" -body {
    set rows [dac_post_case::rows]
    lmap output {folp foln tail} { lsort -unique [dict values [dac_post::dnl $rows $output]] }
} -result {0.0 0.0 0.0}

test dac-post-1.4 "codes 1 to 15, none at code 0" -body {
    dict keys [dac_post::dnl [dac_post_case::rows] folp]
} -result {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test dac-post-1.5 "the line of the worst is not a figure" -body {
    set lines [dac_post::report $dac_post_case::good]
    list [lsearch -all -inline $lines "*=*"] [lsearch -all -inline -not $lines "*=*"]
} -result {{{dnl_min_folp_lsb = 0} {dnl_min_foln_lsb = 0} {dnl_min_tail_lsb = 0} {dnl_min_lsb = 0}} {{dac_worst output folp code 1}}}

# the row's bar of -0.5 LSB: code 8 of FOLN moved by 0.501 and 0.499 of
# its 60 uA LSB

test dac-post-2.1 "a step 0.501 LSB short is printed below -0.5" -body {
    set figures [dac_post_case::figures {foln 8 849.94}]
    set least [dict get $figures dnl_min_lsb]
    list $least [expr {$least < -0.5}] [dict get $figures dnl_min_foln_lsb] [dict get $figures worst]
} -result {-0.501 1 -0.501 {dac_worst output foln code 8}}

test dac-post-2.2 "a step 0.499 LSB short is printed above -0.5" -body {
    set figures [dac_post_case::figures {foln 8 850.06}]
    set least [dict get $figures dnl_min_lsb]
    list $least [expr {$least < -0.5}] [dict get $figures worst]
} -result {-0.499 0 {dac_worst output foln code 8}}

test dac-post-2.3 "a short step is followed by a long one" -body {
    format %.6g [dict get [dac_post::dnl [dac_post_case::rows {foln 8 849.94}] foln] 9]
} -result 0.501

test dac-post-2.4 "TAIL's step 0.501 LSB short is printed below -0.5" -body {
    set figures [dac_post_case::figures {tail 8 1900.12}]
    list [dict get $figures dnl_min_lsb] [dict get $figures worst]
} -result {-0.501 {dac_worst output tail code 8}}

# the least over the outputs, whichever holds it

test dac-post-3.1 "worse on FOLP than on TAIL" -body {
    set figures [dac_post_case::figures {folp 4 622 tail 11 1504}]
    dict with figures { list $dnl_min_folp_lsb $dnl_min_tail_lsb $dnl_min_lsb $worst }
} -result {-0.3 -0.2 -0.3 {dac_worst output folp code 4}}

test dac-post-3.2 "worse on TAIL than on FOLP" -body {
    set figures [dac_post_case::figures {folp 4 628 tail 11 1516}]
    dict with figures { list $dnl_min_folp_lsb $dnl_min_tail_lsb $dnl_min_lsb $worst }
} -result {-0.2 -0.3 -0.3 {dac_worst output tail code 11}}

test dac-post-3.3 "worse on FOLN than on TAIL" -body {
    set figures [dac_post_case::figures {foln 2 505 tail 13 1258}]
    dict with figures { list $dnl_min_foln_lsb $dnl_min_tail_lsb $dnl_min_lsb $worst }
} -result {-0.25 -0.15 -0.25 {dac_worst output foln code 2}}

test dac-post-3.4 "worse on TAIL than on FOLN" -body {
    set figures [dac_post_case::figures {foln 2 511 tail 13 1270}]
    dict with figures { list $dnl_min_foln_lsb $dnl_min_tail_lsb $dnl_min_lsb $worst }
} -result {-0.15 -0.25 -0.25 {dac_worst output tail code 13}}

test dac-post-3.5 "worse on FOLN than on FOLP" -body {
    set figures [dac_post_case::figures {folp 6 754 foln 6 748}]
    dict with figures { list $dnl_min_folp_lsb $dnl_min_foln_lsb $dnl_min_lsb $worst }
} -result {-0.1 -0.2 -0.2 {dac_worst output foln code 6}}

test dac-post-3.6 "the worse of two codes on one output, early then late" -body {
    set figures [dac_post_case::figures {folp 2 502 folp 12 1108}]
    list [dict get $figures dnl_min_lsb] [dict get $figures worst]
} -result {-0.3 {dac_worst output folp code 2}}

test dac-post-3.7 "the worse of two codes on one output, late then early" -body {
    set figures [dac_post_case::figures {folp 2 508 folp 12 1102}]
    list [dict get $figures dnl_min_lsb] [dict get $figures worst]
} -result {-0.3 {dac_worst output folp code 12}}

# TAIL's sense: its current falls as the code rises

test dac-post-4.1 "a falling TAIL reads as a rising output" -body {
    dac_post_case::rounded [dac_post::dnl [dac_post_case::rows] tail]
} -result {1 0 2 0 3 0 4 0 5 0 6 0 7 0 8 0 9 0 10 0 11 0 12 0 13 0 14 0 15 0}

# TAIL 30 uA lower from code 5 on: its full-scale step is 1830 uA, so an
# LSB of 122 uA; the step to code 5 of 150 uA gives 150 / 122 - 1 =
# 14/61, every other step of 120 uA gives 120 / 122 - 1 = -1/61
proc dac_post_case::tail_drop {} {
    set changes {}
    for {set code 5} {$code < 16} {incr code} { lappend changes tail $code [expr {2800 - 120 * $code - 30}] }
    return $changes
}

test dac-post-4.2 "one long step of TAIL leaves the others short" -body {
    set dnls [dac_post_case::rounded [dac_post::dnl [dac_post_case::rows [dac_post_case::tail_drop]] tail]]
    list [dict get $dnls 4] [dict get $dnls 5] [dict get $dnls 6] [dict get $dnls 15]
} -result {-0.0163934 0.229508 -0.0163934 -0.0163934}

test dac-post-4.3 "the least of that TAIL, at its first short step" -body {
    set figures [dac_post_case::figures [dac_post_case::tail_drop]]
    list [dict get $figures dnl_min_tail_lsb] [dict get $figures dnl_min_lsb] [dict get $figures worst]
} -result {-0.0163934 -0.0163934 {dac_worst output tail code 1}}

# by hand: FOLP at 400 + 60 k uA but 570 uA at code 3 and 1315 uA at code
# 15; LSB = (1315 - 400) / 15 = 61 uA; the steps are 60 uA but 50 uA to
# code 3, 70 uA to code 4 and 75 uA to code 15, so DNL is -1/61 =
# -0.0163934 but -11/61 = -0.180328 at code 3, 9/61 = 0.147541 at code 4
# and 14/61 = 0.229508 at code 15; they sum to 0

test dac-post-5.1 "DNL of a small example by hand" -body {
    dac_post_case::rounded [dac_post::dnl [dac_post_case::rows {folp 3 570 folp 15 1315}] folp]
} -result {1 -0.0163934 2 -0.0163934 3 -0.180328 4 0.147541 5 -0.0163934 6 -0.0163934 7 -0.0163934 8 -0.0163934 9 -0.0163934 10 -0.0163934 11 -0.0163934 12 -0.0163934 13 -0.0163934 14 -0.0163934 15 0.229508}

test dac-post-5.2 "the worst of the example" -body {
    dac_post::worst [dac_post::dnl [dac_post_case::rows {folp 3 570 folp 15 1315}] folp]
} -result {3 -0.180327868852459}

test dac-post-5.3 "the first code of a tie" -body {
    dac_post::worst {1 -0.1 2 0.2 3 -0.1}
} -result {1 -0.1}

# lines that do not parse

test dac-post-6.1 "a word for a number" -body {
    dac_post::parse [dac_post_case::variant {"code 4 folp_ua 640 foln_ua 640" "code 4 folp_ua 640 foln_ua low"}]
} -returnCodes error -result {dac_post: bad line 'dac_code code 4 folp_ua 640 foln_ua low tail_ua 2320'}

test dac-post-6.2 "a line cut short" -body {
    dac_post::parse [dac_post_case::variant {" tail_ua 2080" ""}]
} -returnCodes error -result {dac_post: bad line 'dac_code code 6 folp_ua 760 foln_ua 760'}

test dac-post-6.3 "a line with a field too many" -body {
    dac_post::parse [dac_post_case::variant {"tail_ua 2080" "tail_ua 2080 vdd_v 2.5"}]
} -returnCodes error -result {dac_post: bad line 'dac_code code 6 folp_ua 760 foln_ua 760 tail_ua 2080 vdd_v 2.5'}

test dac-post-6.4 "outputs out of order" -body {
    dac_post::parse [dac_post_case::variant {"code 9 folp_ua 940 foln_ua 940" "code 9 foln_ua 940 folp_ua 940"}]
} -returnCodes error -result {dac_post: bad line 'dac_code code 9 foln_ua 940 folp_ua 940 tail_ua 1720'}

test dac-post-6.5 "a field named otherwise" -body {
    dac_post::parse [dac_post_case::variant {"code 9 folp_ua" "code 9 iout_ua"}]
} -returnCodes error -result {dac_post: bad line 'dac_code code 9 iout_ua 940 foln_ua 940 tail_ua 1720'}

test dac-post-6.6 "a code that is no integer" -body {
    dac_post::parse [dac_post_case::variant {"dac_code code 3 " "dac_code code 3.0 "}]
} -returnCodes error -result {dac_post: bad line 'dac_code code 3.0 folp_ua 580 foln_ua 580 tail_ua 2440'}

test dac-post-6.7 "a word that only starts like a dac_code line" -body {
    dac_post::parse "dac_codes 16\n$dac_post_case::good"
} -returnCodes error -result {dac_post: bad line 'dac_codes 16'}

test dac-post-6.8 "a current beyond a double" -body {
    dac_post::parse [dac_post_case::variant {"tail_ua 1000" "tail_ua 1e999"}]
} -returnCodes error -result {dac_post: bad line 'dac_code code 15 folp_ua 1300 foln_ua 1300 tail_ua 1e999'}

test dac-post-6.9 "nan for a current" -body {
    dac_post::parse [dac_post_case::variant {"folp_ua 1000" "folp_ua nan"}]
} -returnCodes error -result {dac_post: bad line 'dac_code code 10 folp_ua nan foln_ua 1000 tail_ua 1600'}

test dac-post-6.10 "a code written 08 is code 8" -body {
    dict get [dac_post::parse [dac_post_case::variant {"dac_code code 8 " "dac_code code 08 "}]] 8
} -result {folp 880.0 foln 880.0 tail 1840.0}

# codes

test dac-post-7.1 "a code missing" -body {
    dac_post::parse [dac_post_case::variant {"dac_code code 7 " "* dac_code code 7 "}]
} -returnCodes error -result {dac_post: no dac_code line for code 7}

test dac-post-7.2 "no dac_code line at all" -body {
    dac_post::parse "Note: Simulation executed from .control section\n"
} -returnCodes error -result {dac_post: no dac_code line for codes 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15}

test dac-post-7.3 "a code twice" -body {
    dac_post::parse [dac_post_case::variant {"dac_code code 5 " "dac_code code 4 "}]
} -returnCodes error -result {dac_post: code 4 is listed twice}

test dac-post-7.4 "code 16" -body {
    dac_post::parse "$dac_post_case::good\ndac_code code 16 folp_ua 1360 foln_ua 1360 tail_ua 880\n"
} -returnCodes error -result {dac_post: code 16 is outside 0..15 in 'dac_code code 16 folp_ua 1360 foln_ua 1360 tail_ua 880'}

test dac-post-7.5 "a negative code" -body {
    dac_post::parse [dac_post_case::variant {"dac_code code 0 " "dac_code code -1 "}]
} -returnCodes error -result {dac_post: code -1 is outside 0..15 in 'dac_code code -1 folp_ua 400 foln_ua 400 tail_ua 2800'}

# the full-scale step

test dac-post-8.1 "no full-scale step" -body {
    dac_post::report [dac_post_case::log_text {foln 15 400}]
} -returnCodes error -result {dac_post: foln goes from 400 uA at code 0 to 400 uA at code 15: its full-scale step is 0 uA, and it must rise}

test dac-post-8.2 "a falling follower output" -body {
    dac_post::report [dac_post_case::log_text {folp 0 1400}]
} -returnCodes error -result {dac_post: folp goes from 1400 uA at code 0 to 1300 uA at code 15: its full-scale step is -100 uA, and it must rise}

test dac-post-8.3 "a rising TAIL" -body {
    dac_post::report [dac_post_case::log_text {tail 15 2900}]
} -returnCodes error -result {dac_post: tail goes from 2800 uA at code 0 to 2900 uA at code 15: its full-scale step is 100 uA, and it must fall}

test dac-post-8.4 "TAIL with no full-scale step" -body {
    dac_post::report [dac_post_case::log_text {tail 0 1000}]
} -returnCodes error -result {dac_post: tail goes from 1000 uA at code 0 to 1000 uA at code 15: its full-scale step is 0 uA, and it must fall}

# the script

test dac-post-9.1 "a log named on the command line" -body {
    dac_post_case::script [list $dac_post_case::ideal]
} -result {0 {dnl_min_folp_lsb = 0
dnl_min_foln_lsb = 0
dnl_min_tail_lsb = 0
dnl_min_lsb = 0
dac_worst output folp code 1
} {}}

test dac-post-9.2 "run.log of the run's folder" -body {
    set folder [dac_post_case::folder]
    dac_post_case::write [file join $folder run.log] [dac_post_case::log_text {tail 11 1516}]
    lassign [dac_post_case::script {} [list SIGNOFF_DIR $folder]] status out errors
    list $status [lsearch -inline [split $out \n] "dnl_min_lsb = *"] [lsearch -inline [split $out \n] "dac_worst *"] $errors
} -result {0 {dnl_min_lsb = -0.3} {dac_worst output tail code 11} {}}

test dac-post-9.3 "a missing run.log" -body {
    set folder [dac_post_case::folder]
    dac_post_case::script {} [list SIGNOFF_DIR $folder]
} -match glob -result {1 {} {dac_post: cannot read */run.log: no such file or directory
}}

test dac-post-9.4 "a missing log named on the command line" -body {
    dac_post_case::script [list [file join [dac_post_case::folder] run.log]]
} -match glob -result {1 {} {dac_post: cannot read */run.log: no such file or directory
}}

test dac-post-9.5 "an unreadable log" -body {
    dac_post_case::script [list [dac_post_case::folder]]
} -match glob -result {1 {} {dac_post: cannot read *: *
}}

test dac-post-9.6 "a garbled log fails the script" -body {
    set folder [dac_post_case::folder]
    dac_post_case::write [file join $folder run.log] [dac_post_case::variant {"code 12 folp_ua 1120" "code 12 folp_ua 1,120"}]
    dac_post_case::script {} [list SIGNOFF_DIR $folder]
} -result {1 {} {dac_post: bad line 'dac_code code 12 folp_ua 1,120 foln_ua 1120 tail_ua 1360'
}}

test dac-post-9.7 "a log without a code fails the script" -body {
    set path [file join [dac_post_case::folder] run.log]
    dac_post_case::write $path [dac_post_case::variant {"dac_code code 14 " "dac_cod code 14 "}]
    dac_post_case::script [list $path]
} -result {1 {} {dac_post: no dac_code line for code 14
}}

test dac-post-9.8 "no folder and no log" -body {
    dac_post_case::script {}
} -result {1 {} {dac_post: SIGNOFF_DIR is not set and no log is named
}}

test dac-post-9.9 "two logs" -body {
    dac_post_case::script {a.log b.log}
} -result {1 {} {dac_post: one log at most: 'a.log b.log'
}}

foreach path $dac_post_case::folders { file delete -force $path }

cleanupTests

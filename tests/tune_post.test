package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tune_post.tcl]

namespace eval tune_case {
    variable pi [expr {acos(-1.0)}]
    variable post [file join $::root benches tune_post.tcl]
    variable cases [file join $::root tests cases tune]
    variable folders {}
    variable base {}
    variable memo
    array set memo {}
}

proc tune_case::folder {} {
    variable folders
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend folders $path
    return $path
}

proc tune_case::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# synthetic waveforms

# a settled window from 20 ns: a sine whose frequency rises with the code,
# started off a sample so that its crossings fall between samples; f in
# GHz, length in ns, step in ps, decay per ns
proc tune_case::code_text {code {settings {}}} {
    variable pi
    set f [expr {9.5 + 0.05 * $code}]
    set amp 0.4
    set decay 0.0
    set length 2.5
    set step 1.0
    set i1 0.01
    set i2 1e-4
    set dc 0.005
    set n_output 1.0
    set n_i2 0.0
    set kind sine
    dict with settings {}

    set text [expr {$code % 2 ? "" : "time vdiff ioutp ioutn\n"}]
    set rows [expr {int(round($length * 1e3 / $step))}]
    for {set k 0} {$k <= $rows} {incr k} {
        set t [expr {$k * $step * 1e-12}]
        set phase [expr {2.0 * $pi * $f * 1e9 * $t + 0.3}]
        if {$kind eq "flat"} {
            set vdiff 0.0
            set ioutp $dc
        } else {
            set vdiff [expr {$amp * exp(-$decay * $t * 1e9) * sin($phase)}]
            set ioutp [expr {$dc + $i1 * sin($phase) + $i2 * sin(2.0 * $phase)}]
        }
        set ioutn [expr {$dc - $n_output * ($ioutp - $dc)}]
        if {$kind ne "flat"} {
            set ioutn [expr {$ioutn + $n_i2 * sin(2.0 * $phase)}]
        }
        append text [format "%.15g %.10g %.10g %.10g\n" [expr {20e-9 + $t}] $vdiff $ioutp $ioutn]
    }
    return $text
}

# a start-up from t = 0: silent until on, then a sine whose envelope ramps
# from floor to full over ramp; off silences it, decay fades it after the
# ramp, noise is uniform noise of amplitude amp; times in ns, step in ps
proc tune_case::start_text {code {settings {}}} {
    variable pi
    set f 10.0
    set amp 0.4
    set on [expr {$code == 0 ? 3.0 : 2.0}]
    set ramp 1.0
    set floor 0.0
    set off {}
    set decay 0.0
    set length 25.0
    set step 5.0
    set kind sine
    dict with settings {}

    expr {srand(7)}
    set text ""
    set rows [expr {int(round($length * 1e3 / $step))}]
    for {set k 0} {$k <= $rows} {incr k} {
        set t [expr {$k * $step * 1e-3}]
        switch -- $kind {
            flat { set v 0.0 }
            noise { set v [expr {$amp * (2.0 * rand() - 1.0)}] }
            sine {
                if {$t < $on || ($off ne "" && $t >= $off)} {
                    set envelope 0.0
                } elseif {$ramp > 0} {
                    set envelope [expr {min(1.0, $floor + (1.0 - $floor) * ($t - $on) / $ramp)}]
                } else {
                    set envelope 1.0
                }
                if {$t > $on + $ramp} { set envelope [expr {$envelope * exp(-$decay * ($t - $on - $ramp))}] }
                set v [expr {$amp * $envelope * sin(2.0 * $pi * $f * ($t - $on))}]
            }
        }
        append text [format "%.15g %.10g\n" [expr {$t * 1e-9}] $v]
    }
    return $text
}

proc tune_case::log_values {code} {
    dict create \
        icc_ma [format %.6g [expr {9.0 + 0.05 * $code}]] \
        vce_v [format %.6e [expr {1.2 + 0.005 * $code}]] \
        vbc_v [format %.3E 0.3] \
        vbe_rev_v [format %.6g [expr {0.6 + 0.002 * $code}]] \
        lv_v [format %.6g [expr {1.1 + 0.004 * $code}]]
}

proc tune_case::log_line {code {settings {}}} {
    set line "tune_code $code"
    dict for {key value} [dict merge [log_values $code] $settings] { append line " $key $value" }
    return $line
}

proc tune_case::log_text {overrides} {
    set text "Circuit: tune bench\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    for {set code 0} {$code < 16} {incr code} {
        set settings [expr {[dict exists $overrides $code] ? [dict get $overrides $code] : {}}]
        append text "[log_line $code $settings]\n"
        append text "No. of Data Rows : 2501\n"
    }
    return $text
}

# a complete good run in a new folder, with overrides:
#   -code {N settings}, -start {N settings}, -log {N {key value}}
#   -logmap {from to}: a string map on run.log
#   -line {name number text}: one line of a file replaced
#   -text {name text}: a file's whole text
#   -drop {name}: files left out
proc tune_case::run {args} {
    variable base
    if {$base eq ""} {
        set base [folder]
        write [file join $base run.log] [log_text {}]
        for {set code 0} {$code < 16} {incr code} {
            write [file join $base tune_code_$code.txt] [code_text $code]
        }
        foreach code {0 15} {
            write [file join $base tune_start_$code.txt] [start_text $code]
        }
    }
    set options [dict merge {-code {} -start {} -log {} -logmap {} -line {} -text {} -drop {}} $args]
    set dir [folder]
    foreach path [glob -directory $base *] { file copy $path $dir }

    dict for {code settings} [dict get $options -code] {
        write [file join $dir tune_code_$code.txt] [code_text $code $settings]
    }
    dict for {code settings} [dict get $options -start] {
        write [file join $dir tune_start_$code.txt] [start_text $code $settings]
    }
    set log [log_text [dict get $options -log]]
    write [file join $dir run.log] [string map [dict get $options -logmap] $log]
    foreach {name number text} [dict get $options -line] {
        set channel [open [file join $dir $name]]
        set lines [split [read $channel] \n]
        close $channel
        write [file join $dir $name] [join [lreplace $lines $number-1 $number-1 $text] \n]
    }
    foreach {name text} [dict get $options -text] { write [file join $dir $name] $text }
    foreach name [dict get $options -drop] { file delete [file join $dir $name] }
    return $dir
}

# measures and figures of a run, kept for the tests that share it
proc tune_case::measured {args} {
    variable memo
    if {![info exists memo($args)]} { set memo($args) [tune_post::measure [run {*}$args]] }
    return $memo($args)
}

proc tune_case::figure {name args} {
    dict get [tune_post::figures [measured {*}$args]] $name
}

proc tune_case::within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? 1 : "$value is not within $tolerance of $expected"}
}

proc tune_case::rounded {figures} {
    set out {}
    dict for {name value} $figures { lappend out $name [format %.4g $value] }
    return $out
}

# time and vdiff lists of a sine, for the measures on their own
proc tune_case::sine {f length step {third 0.0} {phase 0.3}} {
    variable pi
    set times {}
    set values {}
    set rows [expr {int(round($length / $step))}]
    for {set k 0} {$k <= $rows} {incr k} {
        set t [expr {$k * $step}]
        set angle [expr {2.0 * $pi * $f * $t + $phase}]
        lappend times $t
        lappend values [expr {0.4 * (sin($angle) + $third * sin(3.0 * $angle))}]
    }
    list $times $values
}

proc tune_case::start_lists {settings} {
    set text [start_text 0 $settings]
    tune_post::parse_wave $text start 2
}

# the script on a folder: exit status, stdout and stderr
proc tune_case::script {dir} {
    variable post
    close [file tempfile out]
    close [file tempfile errors]
    set status [catch {exec env SIGNOFF_DIR=$dir tclsh $post > $out 2> $errors}]
    set texts {}
    foreach path [list $out $errors] {
        set channel [open $path]
        lappend texts [read $channel]
        close $channel
        file delete $path
    }
    list $status {*}$texts
}

proc tune_case::printed {args} {
    variable memo
    set key [list script {*}$args]
    if {![info exists memo($key)]} { set memo($key) [script [run {*}$args]] }
    return $memo($key)
}

# run.log

test tune-post-1.1 "a good log gives 16 codes in order" -body {
    set rows [tune_post::parse_log [tune_case::log_text {}]]
    list [dict keys $rows] [dict get $rows 3]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {icc_ma 9.15 vce_v 1.215 vbc_v 0.3 vbe_rev_v 0.606 lv_v 1.112}}

test tune-post-1.2 "codes in any order of lines come back in code order" -body {
    set text [tune_case::log_text {}]
    set lines [split [string trim $text] \n]
    dict keys [tune_post::parse_log [join [lreverse $lines] \n]]
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test tune-post-1.3 "a word for a number" -body {
    tune_post::parse_log [tune_case::log_text {3 {icc_ma 6.x}}]
} -returnCodes error -result {tune_post: bad line 'tune_code 3 icc_ma 6.x vce_v 1.215000e+00 vbc_v 3.000E-01 vbe_rev_v 0.606 lv_v 1.112'}

test tune-post-1.4 "a line cut short" -body {
    tune_post::parse_log [string map {" lv_v 1.112" ""} [tune_case::log_text {}]]
} -returnCodes error -result {tune_post: bad line 'tune_code 3 icc_ma 9.15 vce_v 1.215000e+00 vbc_v 3.000E-01 vbe_rev_v 0.606'}

test tune-post-1.5 "keys out of order" -body {
    tune_post::parse_log [string map {"vce_v 1.215000e+00 vbc_v 3.000E-01" "vbc_v 3.000E-01 vce_v 1.215000e+00"} [tune_case::log_text {}]]
} -returnCodes error -match glob -result {tune_post: bad line 'tune_code 3 icc_ma 9.15 vbc_v*}

test tune-post-1.6 "a missing code" -body {
    tune_post::parse_log [string map [list "[tune_case::log_line 7]\n" ""] [tune_case::log_text {}]]
} -returnCodes error -result {tune_post: no line for code 7}

test tune-post-1.7 "two missing codes" -body {
    tune_post::parse_log [string map [list "[tune_case::log_line 0]\n" "" "[tune_case::log_line 15]\n" ""] [tune_case::log_text {}]]
} -returnCodes error -result {tune_post: no line for codes 0, 15}

test tune-post-1.8 "a code listed twice" -body {
    set line [tune_case::log_line 9]
    tune_post::parse_log [string map [list $line "$line\n$line"] [tune_case::log_text {}]]
} -returnCodes error -result {tune_post: code 9 is listed twice}

test tune-post-1.9 "a code past 15" -body {
    tune_post::parse_log "[tune_case::log_text {}][tune_case::log_line 16]\n"
} -returnCodes error -match glob -result {tune_post: code 16 is outside 0..15 in 'tune_code 16 icc_ma*}

test tune-post-1.10 "a negative code" -body {
    tune_post::parse_log [string map {"tune_code 0 " "tune_code -1 "} [tune_case::log_text {}]]
} -returnCodes error -match glob -result {tune_post: code -1 is outside 0..15 in *}

test tune-post-1.11 "a code with a leading zero is decimal" -body {
    dict get [tune_post::parse_log [string map {"tune_code 9 " "tune_code 09 "} [tune_case::log_text {}]]] 9 icc_ma
} -result 9.45

test tune-post-1.12 "a number past a double" -body {
    tune_post::parse_log [tune_case::log_text {5 {lv_v 1e999}}]
} -returnCodes error -match glob -result {tune_post: bad line 'tune_code 5 *lv_v 1e999'}

test tune-post-1.13 "a value with a leading zero is decimal" -body {
    dict get [tune_post::parse_log [tune_case::log_text {5 {icc_ma 010}}]] 5 icc_ma
} -result 10.0

test tune-post-1.14 "a word that only starts like a code line" -body {
    tune_post::parse_log "tune_codes 16 done\n[tune_case::log_text {}]"
} -returnCodes error -result {tune_post: bad line 'tune_codes 16 done'}

test tune-post-1.15 "an empty log" -body {
    tune_post::parse_log ""
} -returnCodes error -result {tune_post: no line for codes 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15}

# waveform files

test tune-post-2.1 "a file that ngspice wrote, its header left out" -body {
    set channel [open [file join $tune_case::cases ngspice_wrdata.txt]]
    lassign [tune_post::parse_wave [read $channel] ngspice_wrdata.txt 4] times vdiff ioutp ioutn
    close $channel
    list [llength $times] [format %.6g [expr {[lindex $times 1] - [lindex $times 0]}]] \
        [lindex $vdiff 0] [lindex $ioutn end]
} -result {401 5e-13 0.200036367 0.0001}

test tune-post-2.2 "rows without a header, blank lines and CR line ends" -body {
    tune_post::parse_wave "\r\n0 1.5\r\n1e-12 -2.5E-01\r\n\r\n2e-12 +.5\r\n\r\n" start 2
} -result {{0.0 1e-12 2e-12} {1.5 -0.25 0.5}}

test tune-post-2.3 "an integer with a leading zero is decimal" -body {
    lindex [tune_post::parse_wave "0 010\n1 -007\n" start 2] 1
} -result {10.0 -7.0}

test tune-post-2.4 "a word for a number" -body {
    tune_post::parse_wave "time vdiff\n0 0.1\n1e-12 abc\n2e-12 0.3\n" start 2
} -returnCodes error -result {tune_post: start line 3: 'abc' is not a number}

test tune-post-2.5 "nan is no number" -body {
    tune_post::parse_wave "0 0.1\n1e-12 nan\n2e-12 0.3\n" start 2
} -returnCodes error -result {tune_post: start line 2: 'nan' is not a number}

test tune-post-2.6 "two numbers run together" -body {
    tune_post::parse_wave "0 0.1\n1e-12 0.2-0.3\n2e-12 0.3\n" start 2
} -returnCodes error -result {tune_post: start line 2: '0.2-0.3' is not a number}

test tune-post-2.7 "a row with a field too few" -body {
    tune_post::parse_wave "0 0.1 0 0\n1e-12 0.2 0\n2e-12 0.3 0 0\n" code 4
} -returnCodes error -result {tune_post: code line 2 has 3 fields, 4 expected}

test tune-post-2.8 "a row with a field too many" -body {
    tune_post::parse_wave "0 0.1\n1e-12 0.2\n2e-12 0.3 0.4\n" start 2
} -returnCodes error -result {tune_post: start line 3 has 3 fields, 2 expected}

test tune-post-2.9 "a single row" -body {
    tune_post::parse_wave "time vdiff\n0 0.1\n" start 2
} -returnCodes error -result {tune_post: start has 1 row, 2 or more needed}

test tune-post-2.10 "an empty file" -body {
    tune_post::parse_wave "" start 2
} -returnCodes error -result {tune_post: start has 0 rows, 2 or more needed}

test tune-post-2.11 "a step off by 1e-5" -body {
    tune_post::parse_wave "0 0\n1e-12 0\n2.00001e-12 0\n3e-12 0\n" start 2
} -returnCodes error -result {tune_post: start steps unevenly at 2.00001e-12 s, 1.00001e-12 s against 1e-12 s}

test tune-post-2.12 "steps even to 1e-7 pass" -body {
    llength [lindex [tune_post::parse_wave "0 0\n1e-12 0\n2.0000001e-12 0\n3e-12 0\n" start 2] 0]
} -result 4

test tune-post-2.13 "time that stands still" -body {
    tune_post::parse_wave "1e-9 0\n1e-9 0\n" start 2
} -returnCodes error -result {tune_post: start does not advance in time}

test tune-post-2.14 "a bad word beside an integer with a leading zero" -body {
    tune_post::parse_wave "0 010\n1 0.2-0.3\n" start 2
} -returnCodes error -result {tune_post: start line 2: '0.2-0.3' is not a number}

test tune-post-2.15 "a number past a double" -body {
    tune_post::parse_wave "0 0\n1e-12 1e999\n" start 2
} -returnCodes error -result {tune_post: start holds a number beyond a double}

# frequency by zero crossings

test tune-post-3.1 "a sine is measured to 0.1 MHz" -body {
    lassign [tune_case::sine 10.0000375e9 3e-9 0.5e-12] times values
    tune_case::within [dict get [tune_post::frequency $times $values] f] 10.0000375e9 1e5
} -result 1

test tune-post-3.2 "a sine with a 10 % third harmonic is measured to 0.1 MHz" -body {
    lassign [tune_case::sine 10.0000375e9 3e-9 0.5e-12 0.1] times values
    tune_case::within [dict get [tune_post::frequency $times $values] f] 10.0000375e9 1e5
} -result 1

test tune-post-3.3 "21 crossings, 20 whole cycles, oscillate" -body {
    lassign [tune_case::sine 10e9 2.1e-9 1e-12] times values
    list [llength [tune_post::crossings $times $values]] \
        [tune_case::within [dict get [tune_post::frequency $times $values] f] 10e9 1e3]
} -result {21 1}

test tune-post-3.4 "20 crossings are dead" -body {
    lassign [tune_case::sine 10e9 2.05e-9 1e-12] times values
    list [llength [tune_post::crossings $times $values]] [dict get [tune_post::frequency $times $values] f]
} -result {20 0.0}

test tune-post-3.5 "an amplitude of 21 mV oscillates" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times values
    set values [lmap v $values {expr {$v * 0.021 / 0.4}}]
    expr {[dict get [tune_post::frequency $times $values] f] > 0}
} -result 1

test tune-post-3.6 "an amplitude of 19 mV is dead, its amplitude kept" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times values
    set values [lmap v $values {expr {$v * 0.019 / 0.4}}]
    set wave [tune_post::frequency $times $values]
    list [dict get $wave f] [format %.4g [dict get $wave amp]]
} -result {0.0 0.019}

# the first and last whole cycles peak 2.3 ns apart
test tune-post-3.7 "a sine that falls to 0.88 over the window is dying" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times values
    set rate [expr {-log(0.88) / 2.3e-9}]
    set values [lmap t $times v $values {expr {$v * exp(-$rate * $t)}}]
    dict get [tune_post::frequency $times $values] f
} -result 0.0

test tune-post-3.8 "a sine that falls to 0.92 still oscillates" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times values
    set rate [expr {-log(0.92) / 2.3e-9}]
    set values [lmap t $times v $values {expr {$v * exp(-$rate * $t)}}]
    tune_case::within [dict get [tune_post::frequency $times $values] f] 10e9 1e4
} -result 1

test tune-post-3.10 "a sine that grows to 1.13 over the window is not settled" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times values
    set rate [expr {log(1.13) / 2.3e-9}]
    set values [lmap t $times v $values {expr {$v * exp($rate * $t)}}]
    dict get [tune_post::frequency $times $values] f
} -result 0.0

test tune-post-3.11 "a sine that grows to 1.09 still oscillates" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times values
    set rate [expr {log(1.09) / 2.3e-9}]
    set values [lmap t $times v $values {expr {$v * exp($rate * $t)}}]
    tune_case::within [dict get [tune_post::frequency $times $values] f] 10e9 1e4
} -result 1

test tune-post-3.9 "a flat line" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times
    tune_post::frequency $times [lrepeat [llength $times] 0.0]
} -result {f 0.0 amp 0.0 first 0.0}

# harmonics and output power

proc tune_case::current {times f dc i1 i2 second} {
    variable pi
    lmap t $times {
        set angle [expr {2.0 * $pi * $f * $t + 0.3}]
        expr {$dc + $i1 * sin($angle) + $i2 * sin(2.0 * $angle + $second)}
    }
}

test tune-post-4.1 "10 mA and a 0.1 mA second harmonic" -body {
    lassign [tune_case::sine 10.0000375e9 3e-9 0.5e-12] times
    set output [tune_post::harmonics $times [tune_case::current $times 10.0000375e9 0.0 0.01 1e-4 0.0] 10.0000375e9 13.7e-12]
    list [tune_case::within [dict get $output h2_dbc] -40.0 0.01] \
        [tune_case::within [dict get $output pout_dbm] [expr {10.0 * log10(0.01 ** 2 * 50.0 / 2.0 / 1e-3)}] 0.01]
} -result {1 1}

test tune-post-4.2 "the same on 5 mA of bias, the harmonic in cosine phase, from the measured crossing" -body {
    lassign [tune_case::sine 10.0000375e9 3e-9 0.5e-12] times values
    set wave [tune_post::frequency $times $values]
    set current [tune_case::current $times 10.0000375e9 0.005 0.01 1e-4 [expr {$tune_case::pi / 2.0}]]
    set output [tune_post::harmonics $times $current [dict get $wave f] [dict get $wave first]]
    list [tune_case::within [dict get $output h2_dbc] -40.0 0.01] \
        [tune_case::within [dict get $output pout_dbm] 3.9794 0.01]
} -result {1 1}

test tune-post-4.3 "a dead code gives finite failing figures" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times
    tune_post::harmonics $times [lrepeat [llength $times] 0.005] 0.0 0.0
} -result {i1 0.0 i2 0.0 h2_dbc 0.0 pout_dbm -200.0}

test tune-post-4.4 "a pure tone has no second harmonic to speak of" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times
    set output [tune_post::harmonics $times [tune_case::current $times 10e9 0.005 0.01 0.0 0.0] 10e9 50.5e-12]
    expr {[dict get $output h2_dbc] < -100 && [dict get $output h2_dbc] >= -200}
} -result 1

test tune-post-4.5 "an output with no fundamental has no power" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times
    set output [tune_post::harmonics $times [lrepeat [llength $times] 0.005] 10e9 50.5e-12]
    expr {[dict get $output pout_dbm] < -100 && [dict get $output pout_dbm] >= -200}
} -result 1

test tune-post-4.6 "a window that starts before the samples" -body {
    lassign [tune_case::sine 10e9 2.5e-9 1e-12] times
    tune_post::harmonics $times [tune_case::current $times 10e9 0.0 0.01 0.0 0.0] 10e9 -1e-12
} -returnCodes error -result {tune_post: the window starts before the samples}

# the second opinion

test tune-post-5.1 "the FFT peak agrees with the crossings within 0.1 %" -body {
    lassign [tune_case::sine 10.0000375e9 3e-9 0.5e-12] times values
    set crossing [dict get [tune_post::frequency $times $values] f]
    set peak [tune_post::fft_peak $times $values]
    list [tune_case::within [expr {$peak / $crossing}] 1.0 1e-3] [tune_case::within $peak 10.0000375e9 1e6]
} -result {1 1}

test tune-post-5.2 "the same with a third harmonic and an offset" -body {
    lassign [tune_case::sine 10.0000375e9 3e-9 0.5e-12 0.1] times values
    set crossing [dict get [tune_post::frequency $times $values] f]
    set values [lmap v $values {expr {$v + 0.3}}]
    tune_case::within [expr {[tune_post::fft_peak $times $values] / $crossing}] 1.0 1e-3
} -result 1

test tune-post-5.3 "a flat line has no peak" -body {
    lassign [tune_case::sine 10e9 1e-9 1e-12] times
    tune_post::fft_peak $times [lrepeat [llength $times] 0.1]
} -result 0.0

test tune-post-5.4 "too few samples for a spectrum" -body {
    tune_post::fft_peak {0 1e-12 2e-12} {0 1 0}
} -returnCodes error -result {tune_post: 3 samples are too few for a spectrum}

# code 8 of the tune bench at tt, every other sample of its window
test tune-post-5.5 "a real waveform: the FFT peak within 0.1 % of the crossings" -body {
    lassign [tune_post::read_wave [file join $root tests cases tune] code8_tt.txt 2] times values
    set crossing [dict get [tune_post::frequency $times $values] f]
    set peak [tune_post::fft_peak $times $values]
    list [tune_case::within [expr {$peak / $crossing}] 1.0 1e-3] [expr {$crossing > 9e9 && $crossing < 11e9}]
} -result {1 1}

# start-up

test tune-post-6.1 "a sine switched on at 4 ns reaches 90 % a phase of asin 0.9 later" -body {
    lassign [tune_case::start_lists {on 4.0 ramp 0.0 length 10.0 step 1.0}] times values
    set startup [tune_post::startup $times $values]
    list [tune_case::within [dict get $startup ns] [expr {4.0 + asin(0.9) / (2.0 * $tune_case::pi * 10.0)}] 1e-3] \
        [format %.4g [dict get $startup amp]]
} -result {1 0.4}

test tune-post-6.2 "a flat start-up takes the whole run" -body {
    lassign [tune_case::start_lists {kind flat length 10.0}] times values
    tune_post::startup $times $values
} -result {ns 10.0 amp 0.0}

test tune-post-6.3 "noise of 1 mV takes the whole run" -body {
    lassign [tune_case::start_lists {kind noise amp 0.001 length 10.0}] times values
    set startup [tune_post::startup $times $values]
    list [dict get $startup ns] [expr {[dict get $startup amp] < 0.002}]
} -result {10.0 1}

test tune-post-6.4 "an oscillation that stops at 7 ns takes the whole run" -body {
    lassign [tune_case::start_lists {on 2.0 off 7.0 length 10.0}] times values
    dict get [tune_post::startup $times $values] ns
} -result 10.0

test tune-post-6.5 "an oscillation that dies away takes the whole run" -body {
    lassign [tune_case::start_lists {on 2.0 decay 0.5 length 10.0}] times values
    dict get [tune_post::startup $times $values] ns
} -result 10.0

test tune-post-6.6 "four whole cycles at the end are too few" -body {
    lassign [tune_case::start_lists {on 9.45 ramp 0.0 length 10.0 step 1.0}] times values
    list [llength [tune_post::crossings $times $values]] [dict get [tune_post::startup $times $values] ns]
} -result {5 10.0}

test tune-post-6.7 "a start-up that does not begin at 0" -body {
    tune_post::startup {1e-9 2e-9 3e-9} {0 0 0}
} -returnCodes error -result {tune_post: the start-up begins at 1e-09 s, not at 0}

# the settled amplitude is what the run ends with, so an oscillator that
# jumps to half its swing and creeps on must not be timed to 90 % of that
test tune-post-6.8 "a start-up still creeping at the end of the run is dead" -body {
    lassign [tune_case::start_lists {on 3.0 floor 0.5 ramp 100.0}] times values
    dict get [tune_post::startup $times $values] ns
} -result 25.0

test tune-post-6.9 "a spike at 0.5 ns ahead of an oscillation from 18 ns is not the start-up" -body {
    lassign [tune_case::start_lists {on 18.0 ramp 0.0}] times values
    lset values 100 0.5
    set ns [dict get [tune_post::startup $times $values] ns]
    expr {$ns > 18.0 && $ns < 18.1}
} -result 1

test tune-post-6.10 "a start-up that settles within 2 % by 80 % of the run" -body {
    lassign [tune_case::start_lists {on 3.0 floor 0.5 ramp 17.0}] times values
    set ns [dict get [tune_post::startup $times $values] ns]
    expr {$ns > 16.0 && $ns < 17.0}
} -result 1

test tune-post-6.11 "a start-up still 3 % short at 80 % of the run is dead" -body {
    lassign [tune_case::start_lists {on 3.0 floor 0.5 ramp 19.8}] times values
    dict get [tune_post::startup $times $values] ns
} -result 25.0

# a whole run

test tune-post-7.1 "a good run" -body {
    tune_case::rounded [dict remove [tune_post::figures [tune_case::measured]] startup_ns]
} -result {f_code8_ghz 9.9 span_pct 7.576 min_step_mhz 50 icc_max_ma 9.75 vce_peak_v 1.275 vbe_rev_v 0.63 lv_stress_v 1.16 h2_dbc -40 pout_dbm 3.979}

test tune-post-7.2 "a good run starts up 0.9 ns into the ramp of code 0" -body {
    set ns [tune_case::figure startup_ns]
    expr {$ns > 3.9 && $ns < 3.925}
} -result 1

test tune-post-7.3 "codes 9.5 + 0.05 N GHz to 0.01 MHz" -body {
    set rows [dict get [tune_case::measured] codes]
    set worst 0.0
    dict for {code row} $rows {
        set worst [expr {max($worst, abs([dict get $row f] - (9.5 + 0.05 * $code) * 1e9))}]
    }
    expr {$worst < 1e4}
} -result 1

test tune-post-7.4 "a dead code 8" -body {
    set settings {-code {8 {kind flat}}}
    set row [dict get [tune_case::measured {*}$settings] codes 8]
    list [dict get $row f] [dict get $row amp] [tune_case::rounded [dict remove [tune_post::figures [tune_case::measured {*}$settings]] startup_ns]]
} -result {0.0 0.0 {f_code8_ghz 0 span_pct 0 min_step_mhz 0 icc_max_ma 9.75 vce_peak_v 1.275 vbe_rev_v 0.63 lv_stress_v 1.16 h2_dbc 0 pout_dbm -200}}

test tune-post-7.5 "a dying code 3" -body {
    set settings {-code {3 {decay 0.2}}}
    list [dict get [tune_case::measured {*}$settings] codes 3 f] [tune_case::figure span_pct {*}$settings] \
        [tune_case::figure min_step_mhz {*}$settings] [tune_case::figure h2_dbc {*}$settings]
} -result {0.0 0.0 0.0 0.0}

test tune-post-7.6 "a code 5 window of 18 cycles" -body {
    set settings {-code {5 {length 1.9}}}
    list [dict get [tune_case::measured {*}$settings] codes 5 f] [tune_case::figure span_pct {*}$settings]
} -result {0.0 0.0}

test tune-post-7.7 "a dead start-up of code 15 counts the run length" -body {
    tune_case::figure startup_ns -start {15 {kind flat}}
} -result 25.0

test tune-post-7.8 "a start-up of code 0 with 1 mV of noise counts the run length" -body {
    tune_case::figure startup_ns -start {0 {kind noise amp 0.001}}
} -result 25.0

# a known weakness: the output figures read ioutp alone
test tune-post-7.9 "a dead n output at code 8 sets the output power" -body {
    expr {[tune_case::figure pout_dbm -code {8 {n_output 0.0}}] < -100.0}
} -result 1

test tune-post-7.10 "a second harmonic on the n output only is the worst" -body {
    set h2 [tune_case::figure h2_dbc -code [list 6 [list i2 0.0 n_i2 [expr {0.01 * 10.0 ** (-29.9 / 20.0)}]]]]
    tune_case::within $h2 -29.9 0.01
} -result 1

# greatest and least in both orders

set tune_case::early {-log {2 {icc_ma 11.0 vce_v 1.45 vbe_rev_v 0.9 lv_v 1.3} 13 {icc_ma 10.5 vce_v 1.40 vbe_rev_v 0.85 lv_v 1.25}}}
set tune_case::late {-log {2 {icc_ma 10.5 vce_v 1.40 vbe_rev_v 0.85 lv_v 1.25} 13 {icc_ma 11.0 vce_v 1.45 vbe_rev_v 0.9 lv_v 1.3}}}

test tune-post-8.1 "the largest current at an early code" -body {
    tune_case::figure icc_max_ma {*}$tune_case::early
} -result 11.0

test tune-post-8.2 "the largest current at a late code" -body {
    tune_case::figure icc_max_ma {*}$tune_case::late
} -result 11.0

test tune-post-8.3 "the largest collector-emitter voltage at an early code" -body {
    tune_case::figure vce_peak_v {*}$tune_case::early
} -result 1.45

test tune-post-8.4 "the largest collector-emitter voltage at a late code" -body {
    tune_case::figure vce_peak_v {*}$tune_case::late
} -result 1.45

test tune-post-8.5 "the largest reverse base-emitter voltage at an early code" -body {
    tune_case::figure vbe_rev_v {*}$tune_case::early
} -result 0.9

test tune-post-8.6 "the largest reverse base-emitter voltage at a late code" -body {
    tune_case::figure vbe_rev_v {*}$tune_case::late
} -result 0.9

test tune-post-8.7 "the largest stress on a thin-oxide device at an early code" -body {
    tune_case::figure lv_stress_v {*}$tune_case::early
} -result 1.3

test tune-post-8.8 "the largest stress on a thin-oxide device at a late code" -body {
    tune_case::figure lv_stress_v {*}$tune_case::late
} -result 1.3

test tune-post-8.9 "the worst second harmonic at an early code" -body {
    format %.4g [tune_case::figure h2_dbc -code {1 {i2 1e-3} 14 {i2 5e-4}}]
} -result -20

test tune-post-8.10 "the worst second harmonic at a late code" -body {
    format %.4g [tune_case::figure h2_dbc -code {1 {i2 5e-4} 14 {i2 1e-3}}]
} -result -20

test tune-post-8.11 "the smallest step early" -body {
    format %.4g [tune_case::figure min_step_mhz -code {3 {f 9.61} 12 {f 10.07}}]
} -result 10

test tune-post-8.12 "the smallest step late" -body {
    format %.4g [tune_case::figure min_step_mhz -code {3 {f 9.62} 12 {f 10.06}}]
} -result 10

test tune-post-8.13 "the slower start-up at code 0" -body {
    set ns [tune_case::figure startup_ns -start {0 {on 6.0} 15 {on 5.0}}]
    expr {$ns > 6.9 && $ns < 6.925}
} -result 1

test tune-post-8.14 "the slower start-up at code 15" -body {
    set ns [tune_case::figure startup_ns -start {0 {on 5.0} 15 {on 6.0}}]
    expr {$ns > 6.9 && $ns < 6.925}
} -result 1

test tune-post-8.15 "a falling step is negative" -body {
    tune_case::within [tune_case::figure min_step_mhz -code {10 {f 9.948}}] -2.0 0.01
} -result 1

# just past each limit

set tune_case::stressed {-log {4 {icc_ma 12.01 vce_v 1.51 vbe_rev_v 1.01 lv_v 1.33}}}

test tune-post-9.1 "code 8 at 8.99 GHz is under 9 GHz" -body {
    set f [tune_case::figure f_code8_ghz -code {8 {f 8.99}}]
    list [expr {$f < 9.0}] [tune_case::within $f 8.99 1e-5]
} -result {1 1}

test tune-post-9.2 "code 8 at 11.01 GHz is over 11 GHz" -body {
    set f [tune_case::figure f_code8_ghz -code {8 {f 11.01}}]
    list [expr {$f > 11.0}] [tune_case::within $f 11.01 1e-5]
} -result {1 1}

test tune-post-9.3 "a span of 4.99 % is under 5 %" -body {
    set slope [expr {4.99 * 9.5 / (1500.0 - 4.99 * 8.0)}]
    set codes {}
    for {set code 0} {$code < 16} {incr code} { lappend codes $code [list f [expr {9.5 + $slope * $code}]] }
    set span [tune_case::figure span_pct -code $codes]
    list [expr {$span < 5.0}] [tune_case::within $span 4.99 1e-3]
} -result {1 1}

test tune-post-9.4 "a step of 0.99 MHz is under 1 MHz" -body {
    set step [tune_case::figure min_step_mhz -code {9 {f 9.90099}}]
    list [expr {$step < 1.0}] [tune_case::within $step 0.99 0.005]
} -result {1 1}

test tune-post-9.5 "12.01 mA is over 12 mA" -body {
    tune_case::figure icc_max_ma {*}$tune_case::stressed
} -result 12.01

test tune-post-9.6 "1.51 V collector-emitter is over 1.5 V" -body {
    tune_case::figure vce_peak_v {*}$tune_case::stressed
} -result 1.51

test tune-post-9.7 "1.01 V reverse base-emitter is over 1.0 V" -body {
    tune_case::figure vbe_rev_v {*}$tune_case::stressed
} -result 1.01

test tune-post-9.8 "1.33 V on a thin-oxide device is over 1.32 V" -body {
    tune_case::figure lv_stress_v {*}$tune_case::stressed
} -result 1.33

test tune-post-9.9 "a start-up switched on at 20 ns is over 20 ns" -body {
    set ns [tune_case::figure startup_ns -start {15 {on 20.0 ramp 0.0 length 30.0}}]
    list [expr {$ns > 20.0}] [tune_case::within $ns 20.018 0.002]
} -result {1 1}

test tune-post-9.10 "a second harmonic of -29.9 dBc is over -30 dBc" -body {
    set h2 [tune_case::figure h2_dbc -code [list 6 [list i2 [expr {0.01 * 10.0 ** (-29.9 / 20.0)}]]]]
    list [expr {$h2 > -30.0}] [tune_case::within $h2 -29.9 0.01]
} -result {1 1}

test tune-post-9.11 "an output of -15.01 dBm is under -15 dBm" -body {
    set i1 [expr {sqrt(2.0 * 1e-3 * 10.0 ** (-15.01 / 10.0) / 50.0)}]
    set pout [tune_case::figure pout_dbm -code [list 8 [list i1 $i1 i2 [expr {$i1 / 100.0}]]]]
    list [expr {$pout < -15.0}] [tune_case::within $pout -15.01 0.005]
} -result {1 1}

# bad runs

test tune-post-10.1 "a garbled line of run.log" -body {
    tune_post::measure [tune_case::run -log {3 {icc_ma 6.x}}]
} -returnCodes error -match glob -result {tune_post: bad line 'tune_code 3 icc_ma 6.x *'}

test tune-post-10.2 "a code line missing from run.log" -body {
    tune_post::measure [tune_case::run -logmap [list "[tune_case::log_line 11]\n" ""]]
} -returnCodes error -result {tune_post: no line for code 11}

test tune-post-10.3 "a code line twice in run.log" -body {
    set line [tune_case::log_line 4]
    tune_post::measure [tune_case::run -logmap [list $line "$line\n$line"]]
} -returnCodes error -result {tune_post: code 4 is listed twice}

test tune-post-10.4 "a missing waveform" -body {
    tune_post::measure [tune_case::run -drop tune_code_2.txt]
} -returnCodes error -result {tune_post: cannot read tune_code_2.txt: no such file or directory}

test tune-post-10.5 "a missing start-up" -body {
    tune_post::measure [tune_case::run -drop tune_start_15.txt]
} -returnCodes error -result {tune_post: cannot read tune_start_15.txt: no such file or directory}

test tune-post-10.6 "a garbled waveform row" -body {
    tune_post::measure [tune_case::run -line {tune_code_1.txt 100 "2.0099e-08 0.1 x 0.005"}]
} -returnCodes error -result {tune_post: tune_code_1.txt line 100: 'x' is not a number}

test tune-post-10.7 "a waveform row cut short" -body {
    tune_post::measure [tune_case::run -line {tune_code_0.txt 50 "2.0048e-08 0.1 0.005"}]
} -returnCodes error -result {tune_post: tune_code_0.txt line 50 has 3 fields, 4 expected}

test tune-post-10.8 "an uneven time column" -body {
    tune_post::measure [tune_case::run -line {tune_code_1.txt 100 "2.00991e-08 0.1 0.005 0.005"}]
} -returnCodes error -result {tune_post: tune_code_1.txt steps unevenly at 2.00991e-08 s, 1.1e-12 s against 1e-12 s}

test tune-post-10.9 "a missing run.log" -body {
    tune_post::measure [tune_case::run -drop run.log]
} -returnCodes error -result {tune_post: cannot read run.log: no such file or directory}

test tune-post-10.10 "a start-up of a single row" -body {
    tune_post::measure [tune_case::run -text {tune_start_0.txt "0 0.1\n"}]
} -returnCodes error -result {tune_post: tune_start_0.txt has 1 row, 2 or more needed}

# the script

test tune-post-11.1 "the script prints the codes, the start-ups and the figures" -body {
    lassign [tune_case::printed] status out message
    set lines [split $out \n]
    set names [lmap line [lsearch -all -inline $lines "* = *"] { lindex $line 0 }]
    list $status $message [llength [lsearch -all $lines "code *"]] [lsearch -all -inline $lines "startup *"] $names
} -result {0 {} 16 {{startup code 0 ns 3.9225 amp_v 0.4} {startup code 15 ns 2.9225 amp_v 0.4}} {f_code8_ghz span_pct min_step_mhz icc_max_ma vce_peak_v vbe_rev_v lv_stress_v startup_ns h2_dbc pout_dbm}}

test tune-post-11.2 "the line of code 8" -body {
    lassign [tune_case::printed] status out
    set line [lsearch -inline [split $out \n] "code 8 *"]
    set out {}
    foreach {key value} [lrange $line 2 end] { lappend out $key [format %.4g $value] }
    list [lrange $line 0 1] $out
} -result {{code 8} {f_ghz 9.9 amp_v 0.4 icc_ma 9.4 vce_v 1.24 vbc_v 0.3 vbe_rev_v 0.616 lv_v 1.132 h2_dbc -40 pout_dbm 3.979}}

test tune-post-11.3 "frequencies are printed to 0.01 MHz" -body {
    lassign [tune_case::script [tune_case::run -code {8 {f 10.0000375}}]] status out
    set line [lsearch -inline [split $out \n] "f_code8_ghz = *"]
    tune_case::within [lindex $line 2] 10.0000375 1e-5
} -result 1

test tune-post-11.4 "a bad run exits with one line on stderr" -body {
    tune_case::script [tune_case::run -drop tune_code_2.txt]
} -result {1 {} {tune_post: cannot read tune_code_2.txt: no such file or directory
}}

test tune-post-11.5 "without SIGNOFF_DIR the script reads the current folder" -body {
    set dir [tune_case::run -drop run.log]
    set here [pwd]
    cd $dir
    set status [catch {exec env -u SIGNOFF_DIR tclsh $tune_case::post} message]
    cd $here
    list $status $message
} -result {1 {tune_post: cannot read run.log: no such file or directory}}

foreach path $tune_case::folders { file delete -force $path }

cleanupTests

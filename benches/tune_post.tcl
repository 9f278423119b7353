# figures of the tune bench from run.log and the waveforms of its deck
namespace eval tune_post {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable keys {icc_ma vce_v vbc_v vbe_rev_v lv_v}
    variable codes 16
    variable pi [expr {acos(-1.0)}]
}

# a decimal number that stays finite as a double; 1e999 would pass the
# pattern and become Inf
proc tune_post::is_number {word} {
    variable number
    expr {[regexp $number $word] && abs([scan $word %g]) <= 1.7976931348623157e308}
}

# the tune_code lines as a dict of code to a dict of its columns; a line
# that starts like one but does not parse is an error
proc tune_post::parse_log {text} {
    variable keys
    variable codes
    set rows [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match tune_code* [lindex $words 0]]} continue
        set line [string trim $line]
        if {[lindex $words 0] ne "tune_code" || [llength $words] != 2 + 2 * [llength $keys]
                || ![regexp {^[-+]?[0-9]+$} [lindex $words 1]]} {
            error "tune_post: bad line '$line'"
        }
        set row [dict create]
        foreach key $keys {key_found value} [lrange $words 2 end] {
            if {$key ne $key_found || ![is_number $value]} {
                error "tune_post: bad line '$line'"
            }
            dict set row $key [scan $value %g]
        }

        # scan, as expr takes 010 for octal
        scan [lindex $words 1] %d code
        if {$code < 0 || $code >= $codes} {
            error "tune_post: code $code is outside 0..[expr {$codes - 1}] in '$line'"
        }
        if {[dict exists $rows $code]} { error "tune_post: code $code is listed twice" }
        dict set rows $code $row
    }
    set missing {}
    set ordered [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        if {[dict exists $rows $code]} {
            dict set ordered $code [dict get $rows $code]
        } else {
            lappend missing $code
        }
    }
    if {[llength $missing] == 1} { error "tune_post: no line for code $missing" }
    if {[llength $missing] > 1} { error "tune_post: no line for codes [join $missing {, }]" }
    return $ordered
}

# the first bad row of a wrdata file, word by word, for the message
proc tune_post::bad_row {lines skip name count} {
    variable number
    set at $skip
    foreach line $lines {
        incr at
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != $count} {
            error "tune_post: $name line $at has [llength $words] fields, $count expected"
        }
        foreach word $words {
            if {![regexp $number $word]} { error "tune_post: $name line $at: '$word' is not a number" }
        }
    }
    error "tune_post: $name does not parse"
}

# the columns of a wrdata file as lists, the first one time; the name is
# for the messages
proc tune_post::parse_wave {text name count} {
    variable number
    set lines [split $text \n]

    # header of column names
    set first [regexp -inline {\S+} [lindex $lines 0]]
    set skip [expr {[llength $first] && ![regexp $number $first]}]
    set lines [lrange $lines $skip end]

    # whole-text checks of the fields and their characters; the word by
    # word check is several times slower and only runs to name a bad row
    set body [string trim [regsub -all {\n[ \t\r]*(?=\n)} [join $lines \n] {}]]
    set rows [expr {$body eq "" ? {} : [split $body \n]}]
    set pattern [format {^[ \t]*[^ \t\r]+([ \t]+[^ \t\r]+){%d}[ \t\r]*$} [expr {$count - 1}]]
    set flat [join $rows]
    if {[lsearch -not -regexp $rows $pattern] >= 0 || [regexp {[^-+.0-9eE \t\r]} $flat]} {
        bad_row $lines $skip $name $count
    }

    # expr reads an integer with a leading zero as octal
    if {[regexp {(^|[ \t])[-+]?0[0-9]+([ \t\r]|$)} $flat]} {
        set flat [lmap word $flat {
            expr {[regexp {^[-+]?0[0-9]+$} $word] ? [scan $word %d] : $word}
        }]
    }

    # columns
    set columns [lrepeat $count {}]
    set k 0
    if {[catch {
        foreach word $flat {
            lset columns $k end+1 [expr {double($word)}]
            if {[incr k] == $count} { set k 0 }
        }
    }]} {
        bad_row $lines $skip $name $count
    }
    set rows [llength [lindex $columns 0]]
    if {$rows < 2} {
        error "tune_post: $name has [expr {$rows == 1 ? "1 row" : "$rows rows"}], 2 or more needed"
    }
    if {[regexp {[eE][-+]?[0-9]{3}} $flat]} {
        foreach column $columns {
            foreach value $column {
                if {abs($value) > 1.7976931348623157e308} { error "tune_post: $name holds a number beyond a double" }
            }
        }
    }

    # even steps
    set times [lindex $columns 0]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($rows - 1)}]
    if {$step <= 0} { error "tune_post: $name does not advance in time" }
    set last [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $last - $step) > 1e-6 * $step} {
            error [format "tune_post: %s steps unevenly at %.6g s, %.6g s against %.6g s" \
                $name $time [expr {$time - $last}] $step]
        }
        set last $time
    }
    return $columns
}

proc tune_post::read_text {dir name} {
    if {[catch {
        set channel [open [file join $dir $name]]
        set text [read $channel]
        close $channel
    } message options]} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "POSIX" ? [lindex $code end] : $message}]
        error "tune_post: cannot read $name: $reason"
    }
    return $text
}

proc tune_post::read_wave {dir name count} {
    parse_wave [read_text $dir $name] $name $count
}

# times of the rising zero crossings, each placed by linear interpolation
proc tune_post::crossings {times values} {
    set out {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < 0 && $v1 >= 0} {
            lappend out [expr {$t0 + ($t1 - $t0) * -$v0 / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

# the peak |value| of each whole cycle between two crossings
proc tune_post::cycle_peaks {times values crossings} {
    set peaks {}
    set count [llength $times]
    set k 0
    foreach start [lrange $crossings 0 end-1] stop [lrange $crossings 1 end] {
        while {$k < $count && [lindex $times $k] < $start} { incr k }
        set peak 0.0
        for {set i $k} {$i < $count && [lindex $times $i] <= $stop} {incr i} {
            set value [expr {abs([lindex $values $i])}]
            if {$value > $peak} { set peak $value }
        }
        lappend peaks $peak
    }
    return $peaks
}

# frequency in Hz, 0 for a dead code, the differential peak amplitude and
# the first crossing
proc tune_post::frequency {times values} {
    set amp [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / 2.0}]
    set crossings [crossings $times $values]
    set n [llength $crossings]
    set first [expr {$n ? [lindex $crossings 0] : 0.0}]
    set dead [dict create f 0.0 amp $amp first $first]
    if {$n < 21 || $amp < 0.02} { return $dead }
    set peaks [cycle_peaks $times $values $crossings]
    if {[lindex $peaks end] < 0.9 * [lindex $peaks 0]} { return $dead }

    # still growing: not settled, so its frequency is not the code's
    if {[lindex $peaks end] > [lindex $peaks 0] / 0.9} { return $dead }
    set f [expr {($n - 1) / ([lindex $crossings end] - $first)}]
    dict create f $f amp $amp first $first
}

# amplitudes of the harmonics of f in values over the whole periods from
# start, and the figures of one output into 50 ohm; a dead code gives
# finite failing figures
proc tune_post::harmonics {times values f start} {
    variable pi
    set dead [dict create i1 0.0 i2 0.0 h2_dbc 0.0 pout_dbm -200.0]
    if {$f <= 0} { return $dead }
    set cycles [expr {int(floor(([lindex $times end] - $start) * $f))}]
    if {$cycles < 1} { return $dead }
    set span [expr {$cycles / $f}]

    if {$start < [lindex $times 0]} { error "tune_post: the window starts before the samples" }

    # samples inside the window, values at its ends
    set count [llength $times]
    set first 0
    while {[lindex $times $first] <= $start} { incr first }
    set last [expr {$count - 1}]
    while {[lindex $times $last] >= $start + $span} { incr last -1 }
    if {$last <= $first} { return $dead }
    set ends {}
    foreach edge [list $start [expr {$start + $span}]] k [list $first [expr {$last + 1}]] {
        set ta [lindex $times $k-1]
        set va [lindex $values $k-1]
        lappend ends [expr {$va + ([lindex $values $k] - $va) * ($edge - $ta) / ([lindex $times $k] - $ta)}]
    }
    lassign $ends start_value stop_value

    # trapezoid sums; the bare sample sum leaks a few % of the fundamental
    # into the second harmonic when the window ends between samples
    set w [expr {2.0 * $pi * $f}]
    set r1 0.0
    set q1 0.0
    set r2 0.0
    set q2 0.0
    foreach t [lrange $times $first $last] v [lrange $values $first $last] {
        set phase [expr {$w * ($t - $start)}]
        set r1 [expr {$r1 + $v * cos($phase)}]
        set q1 [expr {$q1 + $v * sin($phase)}]
        set r2 [expr {$r2 + $v * cos(2.0 * $phase)}]
        set q2 [expr {$q2 + $v * sin(2.0 * $phase)}]
    }
    set step [expr {([lindex $times $last] - [lindex $times $first]) / ($last - $first)}]
    set t_first [expr {[lindex $times $first] - $start}]
    set t_last [expr {[lindex $times $last] - $start}]
    set v_first [lindex $values $first]
    set v_last [lindex $values $last]
    set amplitudes {}
    foreach harmonic {1 2} re [list $r1 $r2] im [list $q1 $q2] {
        set a [expr {$harmonic * $w}]
        set c_first [expr {$v_first * cos($a * $t_first)}]
        set s_first [expr {$v_first * sin($a * $t_first)}]
        set c_last [expr {$v_last * cos($a * $t_last)}]
        set s_last [expr {$v_last * sin($a * $t_last)}]

        # end samples at half weight, then the pieces out to the edges
        set re [expr {$step * ($re - ($c_first + $c_last) / 2.0)
            + $t_first * ($start_value + $c_first) / 2.0
            + ($span - $t_last) * ($c_last + $stop_value * cos($a * $span)) / 2.0}]
        set im [expr {$step * ($im - ($s_first + $s_last) / 2.0)
            + $t_first * $s_first / 2.0
            + ($span - $t_last) * ($s_last + $stop_value * sin($a * $span)) / 2.0}]
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $span}]
    }
    lassign $amplitudes i1 i2
    if {$i1 <= 0} { return $dead }
    set h2 [expr {max(20.0 * log10(max($i2, 1e-300) / $i1), -200.0)}]
    set pout [expr {max(10.0 * log10($i1 ** 2 * 50.0 / 2.0 / 1e-3), -200.0)}]
    dict create i1 $i1 i2 $i2 h2_dbc $h2 pout_dbm $pout
}

# start-up time in ns and the settled amplitude; a dead start-up takes the
# whole run
proc tune_post::startup {times values} {
    set end [lindex $times end]
    set step [expr {($end - [lindex $times 0]) / ([llength $times] - 1)}]
    if {abs([lindex $times 0]) > 1e-6 * $step} {
        error [format "tune_post: the start-up begins at %.6g s, not at 0" [lindex $times 0]]
    }
    set crossings [crossings $times $values]
    set all [cycle_peaks $times $values $crossings]
    set peaks [lrange $all end-4 end]
    set amp [expr {[llength $peaks] ? [tcl::mathop::+ {*}$peaks] / [llength $peaks] : 0.0}]
    set dead [dict create ns [expr {$end * 1e9}] amp $amp]
    if {[llength $peaks] < 5 || $amp < 0.02} { return $dead }
    if {[lindex $peaks end] < 0.9 * [lindex $peaks 0]} { return $dead }

    # an oscillation that stopped before the end leaves a long tail
    # after its last crossing
    set period [expr {([lindex $crossings end] - [lindex $crossings end-5]) / 5.0}]
    if {$end - [lindex $crossings end] > 1.5 * $period} { return $dead }

    # still growing: the five cycles that end by 80 % of the run must
    # already hold the final swing within 2 %
    set mark [expr {0.8 * $end}]
    set last -1
    foreach stop [lrange $crossings 1 end] {
        if {$stop > $mark} break
        incr last
    }
    if {$last < 4} { return $dead }
    set earlier [expr {[tcl::mathop::+ {*}[lrange $all $last-4 $last]] / 5.0}]
    if {$amp > 1.02 * $earlier} { return $dead }

    # first reach of 90 % after the last cycle that stays below it, so
    # that a spike ahead of the oscillation does not count
    set level [expr {0.9 * $amp}]
    set from [expr {max(0.0, [lindex $crossings 0] - $period)}]
    set k 0
    foreach peak $all {
        if {$peak < $level} { set from [lindex $crossings $k+1] }
        incr k
    }
    set k 0
    while {[lindex $times $k] < $from} { incr k }
    set t0 [lindex $times $k]
    set v0 [expr {abs([lindex $values $k])}]
    if {$v0 >= $level} { return [dict create ns [expr {$t0 * 1e9}] amp $amp] }
    foreach t1 [lrange $times $k+1 end] value [lrange $values $k+1 end] {
        set v1 [expr {abs($value)}]
        if {$v1 >= $level} {
            set time [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            return [dict create ns [expr {$time * 1e9}] amp $amp]
        }
        set t0 $t1
        set v0 $v1
    }
    return $dead
}

# radix-2 fft in place of two lists, their length a power of 2
proc tune_post::fft {re im} {
    variable pi
    set n [llength $re]

    # bit-reversed order
    set j 0
    for {set i 1} {$i < $n} {incr i} {
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
    }

    # butterflies
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos($angle * $m)}]
            set wi [expr {sin($angle * $m)}]
            for {set a $m} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set xr [expr {$wr * $br - $wi * $bi}]
                set xi [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $xr}]
                lset im $b [expr {$ai - $xi}]
                lset re $a [expr {$ar + $xr}]
                lset im $a [expr {$ai + $xi}]
            }
        }
    }
    list $re $im
}

# |sum of x exp(-j 2 pi f t)| over the windowed samples
proc tune_post::dft_magnitude {times samples f} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set t0 [lindex $times 0]
    set re 0.0
    set im 0.0
    foreach t $times x $samples {
        set phase [expr {$w * ($t - $t0)}]
        set re [expr {$re + $x * cos($phase)}]
        set im [expr {$im - $x * sin($phase)}]
    }
    expr {hypot($re, $im)}
}

# frequency of the largest peak of the spectrum, DC left out: the peak bin
# of a Hann-windowed fft, then a golden-section search on the windowed DFT
# within a bin either side
proc tune_post::fft_peak {times values} {
    variable pi
    set n [llength $times]
    if {$n < 4} { error "tune_post: $n samples are too few for a spectrum" }
    if {[tcl::mathfunc::max {*}$values] == [tcl::mathfunc::min {*}$values]} { return 0.0 }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($n - 1)}]

    # hann window
    set mean [expr {[tcl::mathop::+ {*}$values] / $n}]
    set samples {}
    set k 0
    foreach value $values {
        lappend samples [expr {($value - $mean) * 0.5 * (1.0 - cos(2.0 * $pi * $k / ($n - 1)))}]
        incr k
    }

    # coarse peak
    set size 1
    while {$size < $n} { set size [expr {$size * 2}] }
    set re [concat $samples [lrepeat [expr {$size - $n}] 0.0]]
    lassign [fft $re [lrepeat $size 0.0]] re im
    set best 0
    set peak 0.0
    for {set m 1} {$m <= $size / 2} {incr m} {
        set magnitude [expr {hypot([lindex $re $m], [lindex $im $m])}]
        if {$magnitude > $peak} {
            set peak $magnitude
            set best $m
        }
    }
    if {$best == 0} { return 0.0 }

    # golden section
    set bin [expr {1.0 / ($size * $step)}]
    set low [expr {max(($best - 1) * $bin, 0.0)}]
    set high [expr {($best + 1) * $bin}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [dft_magnitude $times $samples $a]
    set fb [dft_magnitude $times $samples $b]
    while {$high - $low > 1e-9 * $high} {
        if {$fa > $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [dft_magnitude $times $samples $a]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [dft_magnitude $times $samples $b]
        }
    }
    expr {($low + $high) / 2.0}
}

# every code's row and both start-ups from one run folder
proc tune_post::measure {dir} {
    variable codes
    set rows [parse_log [read_text $dir run.log]]

    # codes
    for {set code 0} {$code < $codes} {incr code} {
        lassign [read_wave $dir tune_code_$code.txt 4] times vdiff ioutp ioutn
        set wave [frequency $times $vdiff]
        set row [dict get $rows $code]
        dict set row f [dict get $wave f]
        dict set row amp [dict get $wave amp]
        # the worse of the two outputs
        set h2 -200.0
        set pout 200.0
        foreach current [list $ioutp $ioutn] {
            set output [harmonics $times $current [dict get $wave f] [dict get $wave first]]
            set h2 [expr {max($h2, [dict get $output h2_dbc])}]
            set pout [expr {min($pout, [dict get $output pout_dbm])}]
        }
        dict set row h2_dbc $h2
        dict set row pout_dbm $pout
        dict set rows $code $row
    }

    # start-ups
    set startups [dict create]
    foreach code [list 0 [expr {$codes - 1}]] {
        dict set startups $code [startup {*}[read_wave $dir tune_start_$code.txt 2]]
    }
    dict create codes $rows startups $startups
}

proc tune_post::figures {measures} {
    variable codes
    set rows [dict get $measures codes]
    set f {}
    for {set code 0} {$code < $codes} {incr code} { lappend f [dict get $rows $code f] }
    set alive 1
    foreach value $f {
        if {$value <= 0} { set alive 0 }
    }

    # frequency
    set figures [dict create f_code8_ghz [expr {[lindex $f 8] / 1e9}]]
    if {$alive} {
        dict set figures span_pct [expr {100.0 * ([lindex $f end] - [lindex $f 0]) / [lindex $f 8]}]
        set steps {}
        foreach low [lrange $f 0 end-1] high [lrange $f 1 end] {
            lappend steps [expr {($high - $low) / 1e6}]
        }
        dict set figures min_step_mhz [tcl::mathfunc::min {*}$steps]
    } else {
        dict set figures span_pct 0.0
        dict set figures min_step_mhz 0.0
    }

    # greatest of the log columns
    foreach {name key} {icc_max_ma icc_ma vce_peak_v vce_v vbe_rev_v vbe_rev_v lv_stress_v lv_v} {
        set column {}
        for {set code 0} {$code < $codes} {incr code} { lappend column [dict get $rows $code $key] }
        dict set figures $name [tcl::mathfunc::max {*}$column]
    }

    # a junction that is never reversed has no reverse voltage; the deck's
    # signed peak goes negative then
    dict set figures vbe_rev_v [expr {max(0.0, [dict get $figures vbe_rev_v])}]
    # start-up and output
    set times {}
    dict for {code startup} [dict get $measures startups] { lappend times [dict get $startup ns] }
    dict set figures startup_ns [tcl::mathfunc::max {*}$times]
    set h2 {}
    for {set code 0} {$code < $codes} {incr code} { lappend h2 [dict get $rows $code h2_dbc] }
    dict set figures h2_dbc [tcl::mathfunc::max {*}$h2]
    dict set figures pout_dbm [dict get $rows 8 pout_dbm]
    return $figures
}

# the npn13G2 and sg13_lv instances of .subckt vco_core, as a dict of
# name in lower case without its X to npn or lv
proc tune_post::instances {text} {
    set cards {}
    foreach line [split [string map {\r {}} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set inside 0
    set found 0
    set devices [dict create]
    foreach card $cards {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $card] =]]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq "vco_core"} {
            if {$found} { error "tune_post: the netlist defines vco_core twice" }
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "."} continue
        set plain [lsearch -all -inline -not -regexp [lrange $words 1 end] {=|^params:$}]
        set model [lindex $plain end]
        if {$model eq "npn13g2"} {
            set kind npn
        } elseif {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            set kind lv
        } else {
            continue
        }
        if {[llength $plain] != 5} { error "tune_post: $first of vco_core has [expr {[llength $plain] - 1}] terminals, 4 expected" }
        set name [regsub {^x} $first {}]
        if {[dict exists $devices $name]} { error "tune_post: vco_core holds $name twice" }
        dict set devices $name $kind
    }
    if {!$found} { error "tune_post: the netlist has no .subckt vco_core" }
    if {$inside} { error "tune_post: .subckt vco_core has no .ends" }
    return $devices
}

# one line of run.log against its form of keys and kinds, as a dict
proc tune_post::fields {line form} {
    variable codes
    set words [regexp -all -inline {\S+} $line]
    set line [string trim $line]
    if {[llength $words] != [llength $form] + 1} { error "tune_post: bad line '$line'" }
    set row [dict create]
    foreach {key kind} $form {key_found value} [lrange $words 1 end] {
        if {$key ne $key_found} { error "tune_post: bad line '$line'" }
        switch -- $kind {
            code {
                if {![regexp {^[-+]?[0-9]+$} $value]} { error "tune_post: bad line '$line'" }
                scan $value %d value
                if {$value < 0 || $value >= $codes} {
                    error "tune_post: code $value is outside 0..[expr {$codes - 1}] in '$line'"
                }
            }
            name {
                if {![regexp {^[a-z0-9_]+$} $value]} { error "tune_post: bad line '$line'" }
            }
            number {
                if {![is_number $value]} { error "tune_post: bad line '$line'" }
                set value [scan $value %g]
            }
        }
        dict set row $key $value
    }
    return $row
}

# the tune_device and tune_lv lines: a dict of npn and lv, each a dict of
# code to device to its columns
proc tune_post::parse_devices {text} {
    set forms {
        tune_device {npn {code code dev name vce_v number vbc_v number vbe_rev_v number}}
        tune_lv {lv {code code dev name lv_v number}}
    }
    set found [dict create npn {} lv {}]
    foreach line [split $text \n] {
        set head [lindex [regexp -inline {\S+} $line] 0]
        if {![string match tune_device* $head] && ![string match tune_lv* $head]} continue
        if {![dict exists $forms $head]} { error "tune_post: bad line '[string trim $line]'" }
        lassign [dict get $forms $head] kind form
        set row [fields $line $form]
        set code [dict get $row code]
        set device [dict get $row dev]
        if {[dict exists $found $kind $code $device]} { error "tune_post: code $code lists $device twice" }
        dict set found $kind $code $device [dict remove $row code dev]
    }
    return $found
}

# the tune_trough lines: a dict of code to tail, folp and foln
proc tune_post::parse_troughs {text} {
    variable codes
    set troughs [dict create]
    foreach line [split $text \n] {
        set head [lindex [regexp -inline {\S+} $line] 0]
        if {![string match tune_trough* $head]} continue
        if {$head ne "tune_trough"} { error "tune_post: bad line '[string trim $line]'" }
        set row [fields $line {code code tail_min_v number folp_min_v number foln_min_v number}]
        set code [dict get $row code]
        if {[dict exists $troughs $code]} { error "tune_post: code $code has two tune_trough lines" }
        dict set troughs $code [dict create tail [dict get $row tail_min_v] \
            folp [dict get $row folp_min_v] foln [dict get $row foln_min_v]]
    }
    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $troughs $code]} { lappend missing $code }
    }
    if {[llength $missing]} {
        error "tune_post: no tune_trough line for code[expr {[llength $missing] > 1 ? "s" : ""}] [join $missing {, }]"
    }
    return $troughs
}

# the worst of the device lines at each code, checked against the netlist
# and against the tune_code lines in rows
proc tune_post::worst_devices {rows devices instances} {
    variable codes
    set expected [dict create npn {} lv {dac_tail dac_folp dac_foln}]
    dict for {name kind} $instances { dict lappend expected $kind $name }
    if {![llength [dict get $expected npn]]} { error "tune_post: vco_core holds no npn13G2" }
    set heads {npn tune_device lv tune_lv}

    # the netlist against the devices, then the devices against the netlist
    foreach kind {npn lv} {
        foreach name [dict get $expected $kind] {
            set missing {}
            for {set code 0} {$code < $codes} {incr code} {
                if {![dict exists $devices $kind $code $name]} { lappend missing $code }
            }
            if {[llength $missing] == $codes} {
                error "tune_post: the deck does not measure $name: no [dict get $heads $kind] line at any code"
            }
            if {[llength $missing]} {
                error "tune_post: no [dict get $heads $kind] line for $name at code[expr {[llength $missing] > 1 ? "s" : ""}] [join $missing {, }]"
            }
        }
    }
    foreach kind {npn lv} {
        dict for {code found} [dict get $devices $kind] {
            foreach name [dict keys $found] {
                if {$name in [dict get $expected $kind]} continue
                if {[dict exists $instances $name]} {
                    error "tune_post: a [dict get $heads $kind] line names $name, which is no [expr {$kind eq "npn" ? "npn13G2" : "sg13_lv device"}]"
                }
                error "tune_post: a [dict get $heads $kind] line names $name, which vco_core does not hold"
            }
        }
    }

    # the worst against the tune_code line
    set worst [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        foreach {kind key} {npn vce_v npn vbc_v npn vbe_rev_v lv lv_v} {
            set value {}
            dict for {name row} [dict get $devices $kind $code] {
                if {$value eq "" || [dict get $row $key] > $value} {
                    set value [dict get $row $key]
                    set holder $name
                }
            }
            set stated [dict get $rows $code $key]
            if {abs($stated - $value) > 1e-6 * max(abs($stated), abs($value))} {
                error [format "tune_post: the tune_code line of code %d has %s %.9g, its worst device %.9g (%s)" \
                    $code $key $stated $value $holder]
            }
            dict set worst $code $key $value
        }
    }
    return $worst
}

# the DAC's 1 % compliance points: a dict of case {corner temp vdd} to
# code to tail, folp and foln
proc tune_post::parse_compliance {text} {
    variable codes
    set cases [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} continue
        set bad "tune_post: compliance.txt line $number does not parse: '[string trim $line]'"
        if {[llength $words] != 14} { error $bad }
        lassign $words case corner temp_key temp vdd_key vdd code_key code
        if {$case ne "case" || $temp_key ne "temp" || $vdd_key ne "vdd" || $code_key ne "code"
                || ![is_number $temp] || ![is_number $vdd] || ![regexp {^[0-9]+$} $code]} {
            error $bad
        }
        scan $code %d code
        if {$code >= $codes} { error $bad }
        set points [dict create]
        foreach {key value} [lrange $words 8 end] output {tail folp foln} {
            if {$key ne "${output}_1pct_v" || ![is_number $value]} { error $bad }
            dict set points $output [scan $value %g]
        }
        set key [list $corner [scan $temp %g] [scan $vdd %g]]
        if {[dict exists $cases $key $code]} {
            error "tune_post: compliance.txt lists code $code of [case_name $key] twice"
        }
        dict set cases $key $code $points
    }
    if {![dict size $cases]} { error "tune_post: compliance.txt holds no case" }
    dict for {key points} $cases {
        set missing {}
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $points $code]} { lappend missing $code }
        }
        if {[llength $missing]} {
            error "tune_post: compliance.txt has no code[expr {[llength $missing] > 1 ? "s" : ""}] [join $missing {, }] for [case_name $key]"
        }
    }
    return $cases
}

proc tune_post::case_name {key} {
    lassign $key corner temp vdd
    format "%s at %g degC and %g V" $corner $temp $vdd
}

# the points of the corner, temperature and supply of the run, or an
# empty dict
proc tune_post::compliance_points {cases corner temp vdd} {
    foreach what {temp vdd} {
        if {![is_number [set $what]]} { error "tune_post: the run's $what '[set $what]' is not a number" }
    }
    dict for {key points} $cases {
        lassign $key case_corner case_temp case_vdd
        if {$case_corner eq $corner && abs($case_temp - [scan $temp %g]) <= 1e-9
                && abs($case_vdd - [scan $vdd %g]) <= 1e-9} {
            return $points
        }
    }
    return {}
}

# a line for each code and output, and the least margin in mV
proc tune_post::margins {troughs points} {
    variable codes
    set lines {}
    set least {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach output {tail folp foln} {
            set trough [dict get $troughs $code $output]
            set point [dict get $points $code $output]
            set margin [expr {($trough - $point) * 1e3}]
            lappend lines [format "trough code %d output %s trough_v %.6g point_v %.6g margin_mv %.6g" \
                $code $output $trough $point $margin]
            if {$least eq "" || $margin < $least} { set least $margin }
        }
    }
    list $lines $least
}

# the lines for stdout: one a code, one a start-up, the troughs, then the
# figures; case is the run's corner, temp and vdd
proc tune_post::report {dir netlist compliance case} {
    set instances [instances $netlist]
    set log [read_text $dir run.log]
    set worst [worst_devices [parse_log $log] [parse_devices $log] $instances]
    set troughs [parse_troughs $log]
    set points [compliance_points [parse_compliance $compliance] \
        [dict get $case corner] [dict get $case temp] [dict get $case vdd]]

    set measures [measure $dir]
    dict for {code columns} $worst {
        dict for {key value} $columns { dict set measures codes $code $key $value }
    }
    set lines {}
    dict for {code row} [dict get $measures codes] {
        set line [format "code %d f_ghz %.9g amp_v %.6g" $code [expr {[dict get $row f] / 1e9}] [dict get $row amp]]
        foreach key {icc_ma vce_v vbc_v vbe_rev_v lv_v h2_dbc pout_dbm} {
            append line [format " %s %.6g" $key [dict get $row $key]]
        }
        lappend lines $line
    }
    dict for {code startup} [dict get $measures startups] {
        lappend lines [format "startup code %d ns %.6g amp_v %.6g" $code [dict get $startup ns] [dict get $startup amp]]
    }

    # troughs beside the 1 % points
    set figures [figures $measures]
    if {[dict size $points]} {
        lassign [margins $troughs $points] margin_lines least
        lappend lines {*}$margin_lines
        dict set figures trough_margin_mv $least
    } else {
        lappend lines "trough none: no 1 % points for [dict get $case corner] at [dict get $case temp] degC and [dict get $case vdd] V"
    }

    dict for {name value} $figures {
        set digits [expr {$name eq "f_code8_ghz" ? 9 : 6}]
        lappend lines [format "%s = %.*g" $name $digits $value]
    }
    return $lines
}

# options -netlist and -compliance stand in for the run folder's
# cells.spice and the project's doc/tuning/compliance.txt
if {[info exists argv0] && [file tail $argv0] eq "tune_post.tcl"} {
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set paths [dict create -netlist [file join $dir cells.spice] -compliance [file join $root doc tuning compliance.txt]]
    if {[catch {
        if {[llength $argv] % 2} { error "tune_post: options come in pairs: '$argv'" }
        foreach {option path} $argv {
            if {![dict exists $paths $option]} { error "tune_post: unknown option '$option'" }
            dict set paths $option $path
        }
        set case [dict create]
        foreach {key name} {corner SIGNOFF_CORNER temp SIGNOFF_TEMP vdd SIGNOFF_VDD} {
            if {![info exists env($name)]} { error "tune_post: $name is not set" }
            dict set case $key $env($name)
        }
        set texts [lmap path [dict values $paths] { tune_post::read_text [file dirname $path] [file tail $path] }]
        puts [join [tune_post::report $dir {*}$texts $case] \n]
    } message]} {
        puts stderr $message
        exit 1
    }
}

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies tuning.tcl]

namespace eval tuning_case {
    variable pi [expr {acos(-1.0)}]
    variable cases [file join $::root tests cases tuning]
    variable inductance 1.07e-9
    variable folders {}
}

proc tuning_case::folder {} {
    variable folders
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend folders $path
    return $path
}

proc tuning_case::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc tuning_case::within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? 1 : "$value is not within $tolerance of $expected"}
}

proc tuning_case::near {value expected fraction} {
    expr {abs($value / $expected - 1.0) <= $fraction ? 1 : "$value is not within [expr {$fraction * 100}] % of $expected"}
}

# ideal tank

# differential impedance of a parallel RLC on the bench's grid; the
# capacitance sets f0 with the fixed inductance
proc tuning_case::rlc {f0 r {start 6e9} {stop 14e9} {points 1601}} {
    variable pi
    variable inductance
    set c [expr {1.0 / ((2.0 * $pi * $f0) ** 2 * $inductance)}]
    set g [expr {1.0 / $r}]
    set freqs {}
    set re {}
    set im {}
    for {set k 0} {$k < $points} {incr k} {
        set f [expr {$start + ($stop - $start) * $k / ($points - 1)}]
        set w [expr {2.0 * $pi * $f}]
        set b [expr {$w * $c - 1.0 / ($w * $inductance)}]
        set magnitude [expr {$g * $g + $b * $b}]
        lappend freqs $f
        lappend re [expr {$g / $magnitude}]
        lappend im [expr {-$b / $magnitude}]
    }
    list $freqs $re $im
}

proc tuning_case::resistance {f0 q} {
    variable pi
    variable inductance
    expr {$q * 2.0 * $pi * $f0 * $inductance}
}

proc tuning_case::quality {f0 r} {
    variable pi
    variable inductance
    expr {$r / (2.0 * $pi * $f0 * $inductance)}
}

# fr within 1 MHz, Q and Rp within 1 %
proc tuning_case::checked {f0 r args} {
    set tank [tuning::tank {*}[rlc $f0 $r {*}$args]]
    list [within [dict get $tank fr] $f0 1e6] \
        [near [dict get $tank q] [quality $f0 $r] 0.01] \
        [near [dict get $tank rp] $r 0.01]
}

proc tuning_case::exact_phase {f0 r f} {
    variable pi
    set q [quality $f0 $r]
    expr {atan($q * ($f0 / $f - $f / $f0)) * 180.0 / $pi}
}

# kT / (R C^2 V0^2 dw^2) of a parallel RLC with Q = w0 R C, times F
proc tuning_case::ideal {f q amp r} {
    variable pi
    set c [expr {$q / (2.0 * $pi * $f * $r)}]
    set dw [expr {2.0 * $pi * 1e6}]
    set noise [expr {1.380649e-23 * 300.15 / ($r * $c * $c * $amp * $amp * $dw * $dw)}]
    expr {10.0 * log10($noise) + 10.0 * log10(2.0)}
}

# sensitivity runs

# a settled window as the tank bench writes it, 6 ns to 8.6 ns at 0.5 ps,
# started off a sample so that its crossings fall between samples
proc tuning_case::wave {f {amp 0.6}} {
    variable pi
    set text "time vdiff\n"
    for {set k 0} {$k <= 5200} {incr k} {
        set t [expr {6e-9 + $k * 0.5e-12}]
        append text [format "%.15g %.10g\n" $t [expr {$amp * sin(2.0 * $pi * $f * ($t - 6e-9) + 0.3)}]]
    }
    return $text
}

# the four runs of one code around 10 GHz, with df/dI of the tail and of
# the followers in Hz/A; texts replaces the wave of a run
proc tuning_case::runs {code tail followers {texts {}}} {
    set dir [folder]
    set step [expr {$tuning::unit}]
    foreach run {tail_up tail_down fol_up fol_down} f [list \
            [expr {10e9 + $tail * $step}] [expr {10e9 - $tail * $step}] \
            [expr {10e9 + $followers * $step}] [expr {10e9 - $followers * $step}]] {
        set text [expr {[dict exists $texts $run] ? [dict get $texts $run] : [wave $f]}]
        write [file join $dir tank_${code}_$run.txt] $text
    }
    return $dir
}

# tank bench log

proc tuning_case::dc_line {code {ct 2.050000e+00}} {
    return "tank_dc code $code ct $ct tp 1.612345e+00 ep 8.123456e-01 bp 1.650000e+00 tail 2.345678e-01 fol 6.543210e-01 vb 9.000000e-01 vk 1.200000e+00 vo 2.400000e+00 bt 1.000000e+00"
}

proc tuning_case::log {lines} {
    join [list "Circuit: vco_core tank" "" {*}$lines "No. of Data Rows : 1601" ""] \n
}

# resonance

test tuning-1.1 "an RLC of Q 14 at 10.5 GHz" -body {
    tuning_case::checked 10.5e9 1000.0
} -result {1 1 1}

test tuning-1.2 "an RLC of Q 5" -body {
    tuning_case::checked 10.5e9 [tuning_case::resistance 10.5e9 5.0]
} -result {1 1 1}

test tuning-1.3 "an RLC of Q 40" -body {
    tuning_case::checked 10.5e9 [tuning_case::resistance 10.5e9 40.0]
} -result {1 1 1}

test tuning-1.4 "a resonance between two points, 2.1 MHz past the nearest" -body {
    tuning_case::checked 10.5021e9 1000.0
} -result {1 1 1}

test tuning-1.5 "a resonance between two points of a coarse grid" -body {
    tuning_case::checked 10.5021e9 1000.0 6e9 14e9 401
} -result {1 1 1}

test tuning-1.6 "an inductive tank over the whole sweep" -body {
    tuning::tank {*}[tuning_case::rlc 20e9 1000.0]
} -returnCodes error -result {tuning: the tank does not resonate inside the sweep}

test tuning-1.7 "a capacitive tank over the whole sweep" -body {
    tuning::tank {*}[tuning_case::rlc 4e9 1000.0]
} -returnCodes error -result {tuning: the tank does not resonate inside the sweep}

test tuning-1.8 "a resonance in the first interval" -body {
    tuning::tank {*}[tuning_case::rlc 6.0025e9 1000.0]
} -returnCodes error -result {tuning: the tank resonates at the edge of the sweep}

test tuning-1.9 "a resonance in the last interval" -body {
    tuning::tank {*}[tuning_case::rlc 13.9975e9 1000.0]
} -returnCodes error -result {tuning: the tank resonates at the edge of the sweep}

test tuning-1.10 "a resonance in the second interval" -body {
    dict exists [tuning::tank {*}[tuning_case::rlc 6.0075e9 1000.0]] fr
} -result 1

test tuning-1.11 "an imaginary part a point short" -body {
    lassign [tuning_case::rlc 10.5e9 1000.0] freqs re im
    tuning::tank $freqs $re [lrange $im 0 end-1]
} -returnCodes error -result {tuning: the tank sweep needs three or more points of frequency, real and imaginary part}

test tuning-1.12 "a real part a point short" -body {
    lassign [tuning_case::rlc 10.5e9 1000.0] freqs re im
    tuning::tank $freqs [lrange $re 1 end] $im
} -returnCodes error -result {tuning: the tank sweep needs three or more points of frequency, real and imaginary part}

test tuning-1.13 "two points" -body {
    tuning::tank {10.4e9 10.6e9} {900.0 900.0} {100.0 -100.0}
} -returnCodes error -result {tuning: the tank sweep needs three or more points of frequency, real and imaginary part}

test tuning-1.14 "a negative resistance" -body {
    tuning::tank {*}[tuning_case::rlc 10.5e9 -1000.0]
} -returnCodes error -result {tuning: the tank's resistance at resonance is not positive}

# lag of one waveform behind another

proc tuning_case::pair {lag_degrees {f 10.1e9}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set tank {}
    set base {}
    for {set k 0} {$k <= 5200} {incr k} {
        set t [expr {6e-9 + $k * 0.5e-12}]
        set angle [expr {2.0 * $pi * $f * $t + 0.3}]
        lappend times $t
        lappend tank [expr {0.4 * sin($angle) + 0.05 * sin(3.0 * $angle)}]
        lappend base [expr {0.1 * sin($angle - $lag_degrees * $pi / 180.0) + 0.02 * sin(2.0 * $angle)}]
    }
    list $times $tank $base
}

test tuning-2.1 "a base 65.7 degrees behind the tank" -body {
    lassign [tuning_case::pair 65.7] times tank base
    set wave [tune_post::frequency $times $tank]
    tuning_case::within [tuning::lag $times $tank $base [dict get $wave f] [dict get $wave first]] 65.7 0.05
} -result 1

test tuning-2.2 "a base 20 degrees ahead of the tank" -body {
    lassign [tuning_case::pair -20.0] times tank base
    set wave [tune_post::frequency $times $tank]
    tuning_case::within [tuning::lag $times $tank $base [dict get $wave f] [dict get $wave first]] -20.0 0.05
} -result 1

test tuning-2.3 "the same pair the other way round" -body {
    lassign [tuning_case::pair 65.7] times tank base
    set wave [tune_post::frequency $times $tank]
    tuning_case::within [tuning::lag $times $base $tank [dict get $wave f] [dict get $wave first]] -65.7 0.05
} -result 1

test tuning-2.4 "a lag past 180 degrees wraps" -body {
    lassign [tuning_case::pair 200.0] times tank base
    set wave [tune_post::frequency $times $tank]
    tuning_case::within [tuning::lag $times $tank $base [dict get $wave f] [dict get $wave first]] -160.0 0.05
} -result 1

test tuning-2.5 "a flat base has no fundamental" -body {
    lassign [tuning_case::pair 10.0] times tank
    set wave [tune_post::frequency $times $tank]
    tuning::lag $times $tank [lrepeat [llength $times] 0.0] [dict get $wave f] [dict get $wave first]
} -returnCodes error -result {tuning: a waveform without a fundamental}

test tuning-2.6 "too few periods" -body {
    lassign [tuning_case::pair 10.0] times tank base
    tuning::lag [lrange $times 0 300] [lrange $tank 0 300] [lrange $base 0 300] 10.1e9 6e-9
} -returnCodes error -result {tuning: 1 whole periods, 5 or more needed for a lag}

test tuning-2.7 "the base run of a code, read from its file" -body {
    set folder [tuning_case::folder]
    lassign [tuning_case::pair 50.9] times tank base
    set text "time vdiff vbase\n"
    foreach t $times a $tank b $base { append text [format "%.10e %.10e %.10e\n" $t $a $b] }
    tuning_case::write [file join $folder tank_8_base.txt] $text
    tuning_case::within [tuning::follower_lag $folder 8] 50.9 0.05
} -result 1

test tuning-2.8 "a dead base run" -body {
    set folder [tuning_case::folder]
    set text "time vdiff vbase\n"
    for {set k 0} {$k < 100} {incr k} { append text [format "%.10e 0 0\n" [expr {6e-9 + $k * 0.5e-12}]] }
    tuning_case::write [file join $folder tank_0_base.txt] $text
    tuning::follower_lag $folder 0
} -returnCodes error -result {tuning: the base run of code 0 does not oscillate}

# power-up

test tuning-11.1 "the greater Vce and the lower tail, from different codes" -body {
    tuning::power_up "tune_startup code 0 vce_v 1.76 tail_min_v -0.2\ntune_startup code 15 vce_v 1.65 tail_min_v -1.64"
} -result {vce 1.76 tail -1.64}

test tuning-11.2 "the same the other way round" -body {
    tuning::power_up "tune_startup code 0 vce_v 1.65 tail_min_v -1.64\ntune_startup code 15 vce_v 1.76 tail_min_v -0.2"
} -result {vce 1.76 tail -1.64}

test tuning-11.3 "a start-up line missing" -body {
    tuning::power_up "tune_startup code 0 vce_v 1.65 tail_min_v -1.64"
} -returnCodes error -result {tuning: no tune_startup line for code 15}

test tuning-11.4 "a garbled start-up line" -body {
    tuning::power_up "tune_startup code 0 vce_v high tail_min_v -1.64"
} -returnCodes error -result {tuning: bad line 'tune_startup code 0 vce_v high tail_min_v -1.64'}

# signoff sim's log

proc tuning_case::sim_log {{extra {}}} {
    set lines {}
    foreach corner {tt ss_wcs} {
        lappend lines "tune $corner: icc=-0.0079..-0.0074, vce_qp=1.09..1.24 and 17 more"
    }
    lappend lines "row f_code8, not measured: the row is about vco, and bench tune holds only vco_core"
    foreach corner {tt ss_wcs} {
        lappend lines "tank $corner: no line 'name = number' was printed"
    }
    lappend lines {*}$extra "Not a sign-off. Schematic of vco_core; runs in build/study/tuning/spec"
    join $lines \n
}

test tuning-10.1 "a log of runs that all ran" -body {
    tuning::check_sim_log [tuning_case::sim_log] {tt ss_wcs}
} -result {}

test tuning-10.2 "a run that failed" -body {
    tuning::check_sim_log [tuning_case::sim_log {"tune ff_bcs: ngspice failed: see run.log"}] {tt ss_wcs}
} -returnCodes error -result {tuning: signoff sim printed 'tune ff_bcs: ngspice failed: see run.log'}

test tuning-10.3 "a row that failed for another reason" -body {
    tuning::check_sim_log [tuning_case::sim_log {"row span, failed: 4.2 (at least 5.0) at tt"}] {tt ss_wcs}
} -returnCodes error -result {tuning: signoff sim printed 'row span, failed: 4.2 (at least 5.0) at tt'}

test tuning-10.4 "a corner that did not run" -body {
    tuning::check_sim_log [tuning_case::sim_log] {tt ss_wcs ff_bcs}
} -returnCodes error -result {tuning: signoff sim's log has no line for tune_ff_bcs}

test tuning-10.5 "an empty log" -body {
    tuning::check_sim_log "" {tt}
} -returnCodes error -result {tuning: signoff sim's log has no line for end}

# leeson

test tuning-3.1 "a hand check at 10 GHz, Q 10, 0.6 V, 690 ohm" -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set power [expr {(0.6 / sqrt(2.0)) ** 2 / 690.0}]
    set ratio [expr {10e9 / (2.0 * 10.0 * 1e6)}]
    set expected [expr {10.0 * log10(2.0 * 2.0 * $kt / $power * $ratio ** 2)}]
    list [format %.1f $expected] [tuning_case::within [tuning::leeson 10e9 10.0 0.0 0.6 690.0] $expected 0.01]
} -result {-108.0 1}

# this tells the lecture's form from the one 3 dB lower
test tuning-3.2 "the ideal tank's closed form" -body {
    lmap {f q amp r} {10e9 10.0 0.6 690.0 9e9 25.0 0.8 1200.0 11e9 6.0 0.3 400.0} {
        tuning_case::within [tuning::leeson $f $q 0.0 $amp $r] [tuning_case::ideal $f $q $amp $r] 0.01
    }
} -result {1 1 1}

test tuning-3.3 "a phase of 60 degrees adds 6.02 dB" -body {
    set difference [expr {[tuning::leeson 10e9 10.0 60.0 0.6 690.0] - [tuning::leeson 10e9 10.0 0.0 0.6 690.0]}]
    list [format %.2f $difference] [tuning_case::within $difference [expr {20.0 * log10(2.0)}] 1e-9]
} -result {6.02 1}

test tuning-3.12 "the phase slope's Q cos^2 at 60 degrees adds 12.04 dB" -body {
    set base [tuning::leeson 10e9 10.0 0.0 0.6 690.0]
    tuning_case::within [expr {[tuning::leeson 10e9 10.0 60.0 0.6 690.0 2] - $base}] [expr {40.0 * log10(2.0)}] 1e-9
} -result 1

test tuning-3.4 "a phase of -60 degrees adds the same" -body {
    expr {[tuning::leeson 10e9 10.0 -60.0 0.6 690.0] == [tuning::leeson 10e9 10.0 60.0 0.6 690.0]}
} -result 1

test tuning-3.5 "a zero Q" -body {
    tuning::leeson 10e9 0.0 0.0 0.6 690.0
} -returnCodes error -result {tuning: Leeson needs a positive Q, amplitude, resistance and frequency}

test tuning-3.6 "a negative Q" -body {
    tuning::leeson 10e9 -10.0 0.0 0.6 690.0
} -returnCodes error -result {tuning: Leeson needs a positive Q, amplitude, resistance and frequency}

test tuning-3.7 "a phase of 90 degrees leaves no Q" -body {
    tuning::leeson 10e9 10.0 90.0 0.6 690.0
} -returnCodes error -result {tuning: Leeson needs a positive Q, amplitude, resistance and frequency}

test tuning-3.8 "a phase of 120 degrees turns Q negative" -body {
    tuning::leeson 10e9 10.0 120.0 0.6 690.0
} -returnCodes error -result {tuning: Leeson needs a positive Q, amplitude, resistance and frequency}

test tuning-3.9 "a zero or negative amplitude" -body {
    lmap amp {0.0 -0.6} { catch {tuning::leeson 10e9 10.0 0.0 $amp 690.0} }
} -result {1 1}

test tuning-3.10 "a zero or negative resistance" -body {
    lmap r {0.0 -690.0} { catch {tuning::leeson 10e9 10.0 0.0 0.6 $r} }
} -result {1 1}

test tuning-3.11 "a zero or negative frequency" -body {
    lmap f {0.0 -10e9} { catch {tuning::leeson $f 10.0 0.0 0.6 690.0} }
} -result {1 1}

# sensitivity

test tuning-4.1 "a tail that lowers and followers that raise the frequency" -body {
    set k [tuning::sensitivity [tuning_case::runs 8 -1.5e11 3e11] 8]
    list [tuning_case::near [dict get $k tail] -1.5e11 0.001] [tuning_case::near [dict get $k followers] 3e11 0.001]
} -result {1 1}

test tuning-4.2 "a tail that raises and followers that lower the frequency" -body {
    set k [tuning::sensitivity [tuning_case::runs 15 2e11 -0.5e11] 15]
    list [tuning_case::near [dict get $k tail] 2e11 0.001] [tuning_case::near [dict get $k followers] -0.5e11 0.001]
} -result {1 1}

test tuning-4.3 "a flat run" -body {
    set flat "time vdiff\n"
    for {set k 0} {$k <= 5200} {incr k} { append flat [format "%.15g 0\n" [expr {6e-9 + $k * 0.5e-12}]] }
    tuning::sensitivity [tuning_case::runs 8 -1.5e11 3e11 [list tail_down $flat]] 8
} -returnCodes error -result {tuning: the tail_down run of code 8 does not oscillate}

test tuning-4.4 "a run of 10 mV" -body {
    tuning::sensitivity [tuning_case::runs 0 -1.5e11 3e11 [list fol_down [tuning_case::wave 10e9 0.01]]] 0
} -returnCodes error -result {tuning: the fol_down run of code 0 does not oscillate}

test tuning-4.5 "a missing run" -body {
    set dir [tuning_case::runs 8 -1.5e11 3e11]
    file delete [file join $dir tank_8_fol_up.txt]
    tuning::sensitivity $dir 8
} -returnCodes error -result {tune_post: cannot read tank_8_fol_up.txt: no such file or directory}

test tuning-4.6 "runs of another code" -body {
    tuning::sensitivity [tuning_case::runs 8 -1.5e11 3e11] 0
} -returnCodes error -result {tune_post: cannot read tank_0_tail_up.txt: no such file or directory}

# dc levels

test tuning-5.1 "the line of code 8 among codes 0, 8 and 15" -body {
    set text [tuning_case::log [list [tuning_case::dc_line 0 1.0] [tuning_case::dc_line 8] [tuning_case::dc_line 15 3.0]]]
    tuning::levels $text 8
} -result {ct 2.050000e+00 tp 1.612345e+00 ep 8.123456e-01 bp 1.650000e+00 tail 2.345678e-01 fol 6.543210e-01 vb 9.000000e-01 vk 1.200000e+00 vo 2.400000e+00 bt 1.000000e+00}

test tuning-5.2 "code 1 is not the line of code 15" -body {
    tuning::levels [tuning_case::log [list [tuning_case::dc_line 15]]] 1
} -returnCodes error -result {tuning: no tank_dc line of code 1}

test tuning-5.3 "a missing code" -body {
    tuning::levels [tuning_case::log [list [tuning_case::dc_line 0] [tuning_case::dc_line 15]]] 8
} -returnCodes error -result {tuning: no tank_dc line of code 8}

test tuning-5.4 "a word for a number" -body {
    tuning::levels [tuning_case::log [list [tuning_case::dc_line 8 2.05x]]] 8
} -returnCodes error -match glob -result {tuning: bad line 'tank_dc code 8 ct 2.05x tp *'}

test tuning-5.5 "a line cut short of its last value" -body {
    set line [string range [tuning_case::dc_line 8] 0 end-13]
    tuning::levels [tuning_case::log [list $line]] 8
} -returnCodes error -match glob -result {tuning: bad line 'tank_dc code 8 ct * bt'}

# limits

test tuning-6.1 "the project's rows of f_code8, vce_peak and startup" -body {
    set limits [tuning::limits [file join $root signoff vco.limits.toml]]
    list [dict get $limits f_code8] [dict get $limits vce_peak] [dict get $limits startup]
} -result {{min 9.0 max 11.0} {max 1.5} {max 20.0}}

test tuning-6.2 "every row that the rows table names" -body {
    set limits [tuning::limits [file join $root signoff vco.limits.toml]]
    lmap name {f_code8 span monotonic icc vce_peak vbe_reverse lv_stress startup h2 pout} {
        expr {[dict exists $limits $name] ? [llength [dict get $limits $name]] : "$name missing"}
    }
} -result {4 2 2 2 2 2 2 2 4 2}

test tuning-6.3 "one block after a corner" -body {
    tuning::limits [file join $tuning_case::cases one_spec.toml]
} -result {f_code8 {min 9.5 max 10.5}}

# tables

test tuning-7.1 "a list-table of two columns and two rows" -body {
    tuning::table {corner "f (GHz)"} {{tt 10.1} {ss_wcs 9.8}}
} -result {.. list-table::
   :header-rows: 1

   * - corner
     - f (GHz)
   * - tt
     - 10.1
   * - ss_wcs
     - 9.8}

# the DAC outputs' low points

proc tuning_case::node_lines {{count 16} {low_code 5} {low_tail 0.91}} {
    set lines {}
    for {set code 0} {$code < $count} {incr code} {
        set tail [expr {$code == $low_code ? $low_tail : 0.95}]
        set fol [expr {$code == 15 - $low_code ? 0.77 : 0.80}]
        lappend lines "tune_node code $code tail_min_v $tail fol_min_v $fol"
    }
    join $lines \n
}

test tuning-8.1 "the lowest points, early tail and late follower" -body {
    tuning::lows [tuning_case::node_lines]
} -result {tail 0.91 follower 0.77}

test tuning-8.2 "the lowest points, late tail and early follower" -body {
    tuning::lows [tuning_case::node_lines 16 12]
} -result {tail 0.91 follower 0.77}

test tuning-8.3 "a code's line missing" -body {
    tuning::lows [tuning_case::node_lines 15]
} -returnCodes error -result {tuning: 15 tune_node lines, 16 needed}

test tuning-8.4 "a garbled low point" -body {
    tuning::lows "[tuning_case::node_lines]\ntune_node code 3 tail_min_v low fol_min_v 0.8"
} -returnCodes error -result {tuning: bad line 'tune_node code 3 tail_min_v low fol_min_v 0.8'}

# variants of the core

test tuning-9.1 "a variant changes the sizes of the named instances only" -body {
    set netlist ".subckt vco_core VCC GND\nXCEP EP GND cap_cmim w=7.0e-6 l=7.0e-6 m=1\nXCEN EN GND cap_cmim w=7.0e-6 l=7.0e-6 m=1\n.ends"
    tuning::variant $netlist {XCEP {w=5.0e-6 l=5.0e-6 m=1}}
} -result ".subckt vco_core VCC GND\nXCEP EP GND cap_cmim w=5.0e-6 l=5.0e-6 m=1\nXCEN EN GND cap_cmim w=7.0e-6 l=7.0e-6 m=1\n.ends"

test tuning-9.2 "a variant of an instance the netlist lacks" -body {
    tuning::variant ".subckt vco_core VCC GND\n.ends" {XCEP {w=5.0e-6 l=5.0e-6 m=1}}
} -returnCodes error -result {tuning: the netlist has no XCEP}

test tuning-9.3 "a variant of a transistor" -body {
    tuning::variant ".subckt vco_core\nXQP TP EP TAIL GND npn13G2 Nx=8\n.ends" {XQP {Nx=4}}
} -returnCodes error -result {tuning: XQP is neither an inductor2 nor a cap_cmim}

test tuning-9.4 "the candidates' netlists keep the core's own sizes elsewhere" -body {
    set netlist [tuning::candidate_netlist spiral_1t_450p 9.0]
    list [regexp -line {^XLP TP CT GND inductor2 w=19.997u s=3.0u d=197.446u nr_r=1$} $netlist] \
        [regexp -line {^XCEN EN GND cap_cmim w=9.0e-6 l=9.0e-6 m=1$} $netlist] \
        [regexp -line {^XQP TP EP TAIL GND npn13G2 Nx=8$} $netlist] \
        [regexp {Cwire} $netlist]
} -result {1 1 1 0}

test tuning-9.5 "the wired candidate adds its allowance on both tank nodes" -body {
    regexp -all -line {^Cwire_[pn] T[PN] GND 46e-15$} [tuning::candidate_netlist spiral_oct_wired 7.0]
} -result 2

test tuning-9.6 "every candidate run is listed once" -body {
    set runs [tuning::candidate_runs]
    list [llength $runs] [llength [lsort -unique $runs]] [lindex $runs 0]
} -result {48 48 spiral_oct_5.0/tune}

test tuning-9.8 "the node's own capacitance" -body {
    tuning::levels "tank_load code 0 mim 1\ntank_node code 0 ep_cap 1.58614E-13" 0 tank_node
} -result {ep_cap 1.58614E-13}

test tuning-9.7 "the emitter load line" -body {
    tuning::levels "tank_load code 8 mim 7.462E-14 pair 2.99522E-14 follower 2.31862E-14 cascode 6.78894E-15 buffer 2.8349E-14" 8 tank_load
} -result {mim 7.462E-14 pair 2.99522E-14 follower 2.31862E-14 cascode 6.78894E-15 buffer 2.8349E-14}

# window of one run

# a run.log of the tune bench with one figure changed at one code
proc tuning_case::window_log {{changes {}}} {
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        foreach device {qp qn kp kn fp fn} vce {1.20 1.20 1.10 1.10 0.90 0.90} {
            if {[dict exists $changes $device $code]} { set vce [dict get $changes $device $code] }
            lappend lines "tune_device code $code dev $device vce_v $vce vbc_v 0.3 vbe_rev_v -0.5"
        }
        set crest [expr {[dict exists $changes crest $code] ? [dict get $changes crest $code] : 1.10}]
        lappend lines "tune_lv code $code dev mct lv_v 0.6" "tune_lv code $code dev dac_tail lv_v $crest"
        set tail [expr {[dict exists $changes tail $code] ? [dict get $changes tail $code] : 0.90}]
        set folp [expr {[dict exists $changes folp $code] ? [dict get $changes folp $code] : 0.85}]
        set foln [expr {[dict exists $changes foln $code] ? [dict get $changes foln $code] : 0.85}]
        lappend lines "tune_trough code $code tail_min_v $tail folp_min_v $folp foln_min_v $foln"
    }
    set dir [folder]
    write [file join $dir run.log] [join $lines \n]\n
    return $dir
}

# 1 % points of one case: 0.60 V on TAIL and 0.65 V on the followers,
# with changes by code
proc tuning_case::points_text {{changes {}} {corner ff_wcs} {temp -40} {vdd 2.375}} {
    set lines {"# a comment" ""}
    for {set code 0} {$code < 16} {incr code} {
        set tail 0.60
        set folp 0.65
        set foln 0.65
        foreach key {tail folp foln} {
            if {[dict exists $changes $key $code]} { set $key [dict get $changes $key $code] }
        }
        lappend lines "case $corner temp $temp vdd $vdd code $code tail_1pct_v $tail folp_1pct_v $folp foln_1pct_v $foln"
    }
    join $lines \n
}

test tuning-10.1 "the window's worst figures" -body {
    set window [tuning::window [tuning_case::window_log {crest {3 1.15 9 1.25} qn {12 1.31} kp {2 1.22}
        tail {15 0.74} folp {14 0.79}}] {}]
    list [dict get $window crest] [dict get $window pair] [dict get $window cascode] \
        [dict get $window tail] [dict get $window follower] [dict exists $window tail_margin]
} -result {1.25 1.31 1.22 0.74 0.79 0}

test tuning-10.2 "the highest crest and the lowest trough in both orders" -body {
    set first [tuning::window [tuning_case::window_log {crest {2 1.21 11 1.20} tail {2 0.75 11 0.76}}] {}]
    set second [tuning::window [tuning_case::window_log {crest {2 1.20 11 1.21} tail {2 0.76 11 0.75}}] {}]
    list [dict get $first crest] [dict get $second crest] [dict get $first tail] [dict get $second tail]
} -result {1.21 1.21 0.75 0.75}

test tuning-10.3 "the followers' trough is the lower of the two, in both orders" -body {
    set first [tuning::window [tuning_case::window_log {folp {6 0.70} foln {6 0.72}}] {}]
    set second [tuning::window [tuning_case::window_log {folp {6 0.72} foln {6 0.70}}] {}]
    list [dict get $first follower] [dict get $second follower]
} -result {0.7 0.7}

test tuning-10.4 "margins to the 1 % points take each code's own point" -body {
    # the lowest trough is at code 15, but code 3 has the least margin
    set points [tuning::points [tuning_case::points_text {tail {3 0.85}}] ff_wcs -40 2.375]
    set window [tuning::window [tuning_case::window_log {tail {3 0.88 15 0.70}}] $points]
    list [format %.3f [dict get $window tail_margin]] [format %.3f [dict get $window follower_margin]]
} -result {0.030 0.200}

test tuning-10.5 "a trough just under its point gives a negative margin" -body {
    set points [tuning::points [tuning_case::points_text] ff_wcs -40 2.375]
    set window [tuning::window [tuning_case::window_log {tail {8 0.599}}] $points]
    format %.4f [dict get $window tail_margin]
} -result {-0.0010}

test tuning-10.6 "a run without its tail crest fails" -body {
    set dir [tuning_case::window_log]
    set text [tune_post::read_text $dir run.log]
    tuning_case::write [file join $dir run.log] [regsub -line {^tune_lv code 4 dev dac_tail.*$} $text {}]
    tuning::window $dir {}
} -returnCodes error -match glob -result {*15 crest figures}

test tuning-10.7 "a garbled trough line fails" -body {
    set dir [tuning_case::window_log]
    set text [tune_post::read_text $dir run.log]
    tuning_case::write [file join $dir run.log] [regsub -line {^tune_trough code 4 .*$} $text {tune_trough code 4 tail_min_v x}]
    tuning::window $dir {}
} -returnCodes error -match glob -result {tuning: bad line 'tune_trough code 4 tail_min_v x'}

test tuning-10.8 "a run without a log fails" -body {
    tuning::window [tuning_case::folder] {}
} -returnCodes error -match glob -result {*cannot read run.log*}

# 1 % points

test tuning-11.1 "the follower point is the higher of the two, in both orders" -body {
    set first [tuning::points [tuning_case::points_text {folp {5 0.70} foln {5 0.66}}] ff_wcs -40 2.375]
    set second [tuning::points [tuning_case::points_text {folp {5 0.66} foln {5 0.70}}] ff_wcs -40 2.375]
    list [dict get $first 5 fol_1pct_v] [dict get $second 5 fol_1pct_v] [dict get $first 5 tail_1pct_v]
} -result {0.7 0.7 0.6}

test tuning-11.2 "another case gives no points" -body {
    list [dict size [tuning::points [tuning_case::points_text] ff_wcs 27 2.375]] \
        [dict size [tuning::points [tuning_case::points_text] ss_wcs -40 2.375]] \
        [dict size [tuning::points [tuning_case::points_text] ff_wcs -40.0 2.3750]]
} -result {0 0 16}

test tuning-11.3 "a garbled compliance line fails" -body {
    tuning::points "[tuning_case::points_text]\ncase ff_wcs temp -40 vdd 2.375 code 3 tail_1pct_v" ff_wcs -40 2.375
} -returnCodes error -match glob -result {tune_post: compliance.txt line 19 does not parse*}

test tuning-11.4 "a doubled code fails" -body {
    tuning::points "[tuning_case::points_text]\ncase ff_wcs temp -40 vdd 2.375 code 3 tail_1pct_v 0.6 folp_1pct_v 0.6 foln_1pct_v 0.6" ff_wcs -40 2.375
} -returnCodes error -result {tune_post: compliance.txt lists code 3 of ff_wcs at -40 degC and 2.375 V twice}

test tuning-11.5 "a case with a missing code fails" -body {
    tuning::points [regsub -line {^case .* code 9 .*$} [tuning_case::points_text] {}] ff_wcs -40 2.375
} -returnCodes error -result {tune_post: compliance.txt has no code 9 for ff_wcs at -40 degC and 2.375 V}

# crossings and bias candidates

test tuning-12.1 "a crossing's log with only its own lines passes" -body {
    tuning::check_crossing_log "tune ff_wcs temp=-40.0 vdd=2.375: icc=-0.007 and 3 more\nrow span, not measured: the row is about vco, and bench tune holds only vco_core\nNot a sign-off. Schematic of vco_core; runs in /tmp/x" ff_wcs -40 2.375
} -result {}

test tuning-12.2 "a crossing's log with a failure fails" -body {
    tuning::check_crossing_log "tune ff_wcs temp=-40.0 vdd=2.375: icc=-0.007\ntune ff_wcs temp=-40.0 vdd=2.375: post failed\nNot a sign-off. Schematic of vco_core; runs in /tmp/x" ff_wcs -40 2.375
} -returnCodes error -match glob -result {*printed 'tune ff_wcs temp=-40.0 vdd=2.375: post failed'}

test tuning-12.3 "a crossing's log of another case fails" -body {
    tuning::check_crossing_log "tune ff_wcs temp=27.0 vdd=2.5: icc=-0.007\nNot a sign-off. Schematic of vco_core; runs in /tmp/x" ff_wcs -40 2.375
} -returnCodes error -match glob -result {*printed 'tune ff_wcs temp=27.0 vdd=2.5: icc=-0.007'}

test tuning-12.4 "an empty crossing's log fails" -body {
    tuning::check_crossing_log "" ff_wcs -40 2.375
} -returnCodes error -match glob -result {*has no tune line}

test tuning-12.5 "a crossing not on the list fails" -body {
    tuning::crossing [tuning_case::folder] nokit
} -returnCodes error -result {tuning: no crossing nokit}

test tuning-12.6 "the divider candidate replaces exactly the core's bias" -body {
    set netlist [tuning::bias_netlist divider]
    list [regexp -all -line {^XQ[VTK]\d} $netlist] [regexp -line {^XMCT CT CT VCC VCC sg13_lv_pmos w=120u} $netlist] \
        [regexp -all -line {^XRV2 } $netlist] [regexp -all -line {^XQP } $netlist] [lindex [split [string trim $netlist] \n] end]
} -result {0 1 1 1 .ends}

test tuning-12.7 "the chosen bias is the core itself" -body {
    expr {[tuning::bias_netlist clamp] eq [tune_post::read_text $::root netlist/vco_core.spice]}
} -result 1

test tuning-12.8 "a candidate not on the list fails" -body {
    tuning::bias_netlist nokit
} -returnCodes error -result {tuning: no bias candidate nokit}

test tuning-12.9 "every bias run is listed once" -body {
    set runs [tuning::bias_runs]
    list [llength $runs] [llength [lsort -unique $runs]] [lindex $runs 0] [lindex $runs end]
} -result {18 18 divider_hot_ff clamp_typical}

# bias nodes

# the base run and one stepped run for each node, at 10 GHz plus shift
proc tuning_case::bias_runs {code shifts steps {noise {vb 3e-9 vk 1.2e-8 ct 1e-8}} {extra {}}} {
    set dir [folder]
    variable pi
    set text "time vdiff vbase\n"
    for {set k 0} {$k <= 5200} {incr k} {
        set t [expr {6e-9 + $k * 0.5e-12}]
        append text [format "%.15g %.10g 0\n" $t [expr {0.6 * sin(2.0 * $pi * 10e9 * ($t - 6e-9) + 0.3)}]]
    }
    write [file join $dir tank_${code}_base.txt] $text
    set lines [list [dc_line $code]]
    foreach node {vb vk ct} {
        write [file join $dir tank_${code}_${node}_up.txt] [wave [expr {10e9 + [dict get $shifts $node]}]]
        set base [dict get {vb 9.000000e-01 vk 1.200000e+00 ct 2.050000e+00} $node]
        lappend lines "tank_step code $code node $node v [expr {$base + [dict get $steps $node]}]" \
            "tank_noise code $code node $node v [dict get $noise $node]"
    }
    list $dir [join [concat $lines $extra] \n]
}

test tuning-13.1 "df/dV of each node from its step" -body {
    lassign [tuning_case::bias_runs 8 {vb -5e6 vk 1e5 ct 2e6} {vb 0.02 vk 0.01 ct 0.02}] dir text
    set nodes [tuning::bias_nodes $dir $text 8]
    list [tuning_case::near [dict get $nodes vb k] -2.5e8 0.01] [tuning_case::near [dict get $nodes vk k] 1e7 0.05] \
        [tuning_case::near [dict get $nodes ct k] 1e8 0.01] [dict get $nodes vk noise]
} -result {1 1 1 1.2e-8}

test tuning-13.2 "a step that hardly moved its node fails" -body {
    lassign [tuning_case::bias_runs 8 {vb -5e6 vk 1e5 ct 2e6} {vb 0.02 vk 0.00005 ct 0.02}] dir text
    tuning::bias_nodes $dir $text 8
} -returnCodes error -match glob -result {tuning: the step on node vk at code 8 moved it by *}

test tuning-13.3 "a node without its noise line fails" -body {
    lassign [tuning_case::bias_runs 8 {vb -5e6 vk 1e5 ct 2e6} {vb 0.02 vk 0.01 ct 0.02}] dir text
    tuning::bias_nodes $dir [regsub -line {^tank_noise code 8 node ct .*$} $text {}] 8
} -returnCodes error -result {tuning: 0 tank_noise lines of node ct at code 8}

test tuning-13.4 "a doubled step line fails" -body {
    lassign [tuning_case::bias_runs 8 {vb -5e6 vk 1e5 ct 2e6} {vb 0.02 vk 0.01 ct 0.02} {vb 3e-9 vk 1.2e-8 ct 1e-8} \
        {"tank_step code 8 node vb v 0.93"}] dir text
    tuning::bias_nodes $dir $text 8
} -returnCodes error -result {tuning: 2 tank_step lines of node vb at code 8}

test tuning-13.5 "a garbled noise line and a zero noise fail" -body {
    lassign [tuning_case::bias_runs 8 {vb -5e6 vk 1e5 ct 2e6} {vb 0.02 vk 0.01 ct 0.02} {vb x vk 1.2e-8 ct 1e-8}] dir text
    set first [catch {tuning::bias_nodes $dir $text 8} message]
    lassign [tuning_case::bias_runs 8 {vb -5e6 vk 1e5 ct 2e6} {vb 0.02 vk 0.01 ct 0.02} {vb 3e-9 vk 0 ct 1e-8}] dir text
    set second [catch {tuning::bias_nodes $dir $text 8} other]
    list $first $message $second $other
} -result {1 {tuning: bad line 'tank_noise code 8 node vb v x'} 1 {tuning: node vk at code 8 has a noise of 0}}

test tuning-13.6 "a stepped run that does not oscillate fails" -body {
    lassign [tuning_case::bias_runs 8 {vb -5e6 vk 1e5 ct 2e6} {vb 0.02 vk 0.01 ct 0.02}] dir text
    tuning_case::write [file join $dir tank_8_ct_up.txt] "time vdiff\n6e-9 0\n7e-9 0\n"
    tuning::bias_nodes $dir $text 8
} -returnCodes error -result {tuning: the ct run of code 8 does not oscillate}

foreach path $tuning_case::folders { file delete -force $path }

cleanupTests

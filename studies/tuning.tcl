set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tune_post.tcl]
source [file join $root studies dac_noise.tcl]

namespace eval tuning {
    variable root $::root
    variable boltzmann 1.380649e-23
    variable kelvin 300.15
    variable noise_factor 2.0
    variable offset 1e6
    variable unit 66.7e-6
    variable codes {0 8 15}
    variable corners {tt ss_wcs ff_bcs ss_bcs ff_wcs}
    variable pi [expr {acos(-1.0)}]

    # the tank spirals that the study compares, each with the tank MIM's
    # side (um) that puts code 8 near 10 GHz and the emitter MIM's sides;
    # the single turns need more lag for the same span
    variable candidates {
        spiral_oct {inductor {w=9.998u s=2.998u d=88.832u nr_r=2} tank 15.7 sides {5.0 7.0 9.0}}
        spiral_1t_350p {inductor {w=19.997u s=3.0u d=158.636u nr_r=1} tank 20.2 sides {5.0 7.0 9.0 13.0 17.0 21.0}}
        spiral_1t_450p {inductor {w=19.997u s=3.0u d=197.446u nr_r=1} tank 17.3 sides {5.0 7.0 9.0 13.0 17.0 21.0}}
        spiral_1t_550p {inductor {w=19.997u s=3.0u d=234.396u nr_r=1} tank 15.2 sides {5.0 7.0 9.0 13.0 17.0 21.0}}
        spiral_oct_wired {inductor {w=9.998u s=2.998u d=88.832u nr_r=2} tank 15.7 wiring 46e-15 sides {5.0 7.0 9.0}}
    }

    # the grid of tail and follower currents (mA) of the thesis comparison
    variable grid_tails {0.87 1.8 2.73}
    variable grid_followers {0.2 0.47 0.8 1.14 1.47}
}

# resonance of the loaded tank from an AC sweep of its differential
# impedance: the frequency where it turns from inductive to capacitive,
# the loaded Q from the slope of its phase there, and Rp
proc tuning::tank {freqs re im} {
    variable pi
    set count [llength $freqs]
    if {$count < 3 || [llength $re] != $count || [llength $im] != $count} {
        error "tuning: the tank sweep needs three or more points of frequency, real and imaginary part"
    }
    for {set k 1} {$k < $count} {incr k} {
        set i0 [lindex $im [expr {$k - 1}]]
        set i1 [lindex $im $k]
        if {$i0 > 0 && $i1 <= 0} break
    }
    if {$k == $count} { error "tuning: the tank does not resonate inside the sweep" }
    if {$k == 1 || $k == $count - 1} { error "tuning: the tank resonates at the edge of the sweep" }

    set f0 [lindex $freqs [expr {$k - 1}]]
    set f1 [lindex $freqs $k]
    set fraction [expr {$i0 / ($i0 - $i1)}]
    set fr [expr {$f0 + ($f1 - $f0) * $fraction}]
    set r0 [lindex $re [expr {$k - 1}]]
    set rp [expr {$r0 + ([lindex $re $k] - $r0) * $fraction}]
    if {$rp <= 0} { error "tuning: the tank's resistance at resonance is not positive" }

    # the phase slope over the two points either side
    set before [expr {$k - 2}]
    set after [expr {$k + 1}]
    set slope [expr {([phase_of [lindex $re $after] [lindex $im $after]] \
        - [phase_of [lindex $re $before] [lindex $im $before]]) \
        / ([lindex $freqs $after] - [lindex $freqs $before])}]
    set q [expr {-$fr / 2.0 * $slope}]
    if {$q <= 0} { error "tuning: the tank's phase does not fall through resonance" }
    dict create fr $fr q $q rp $rp
}

proc tuning::phase_of {re im} {
    expr {atan2($im, $re)}
}

# the lag of one waveform behind another at f, in degrees, from their
# fundamentals over the whole periods from start
proc tuning::lag {times reference delayed f start} {
    variable pi
    if {$f <= 0} { error "tuning: a lag needs a frequency" }
    set cycles [expr {int(floor(([lindex $times end] - $start) * $f))}]
    if {$cycles < 5} { error "tuning: $cycles whole periods, 5 or more needed for a lag" }
    set stop [expr {$start + $cycles / $f}]
    set w [expr {2.0 * $pi * $f}]
    foreach name {a b} { set re($name) 0.0; set im($name) 0.0 }
    foreach t $times a $reference b $delayed {
        if {$t < $start || $t >= $stop} continue
        set angle [expr {$w * ($t - $start)}]
        foreach name {a b} {
            set re($name) [expr {$re($name) + [set $name] * cos($angle)}]
            set im($name) [expr {$im($name) - [set $name] * sin($angle)}]
        }
    }
    if {hypot($re(a), $im(a)) == 0 || hypot($re(b), $im(b)) == 0} { error "tuning: a waveform without a fundamental" }
    set degrees [expr {(atan2($im(a), $re(a)) - atan2($im(b), $re(b))) * 180.0 / $pi}]
    expr {$degrees - 360.0 * round($degrees / 360.0)}
}

# the pair's base behind the tank, at one code of the tank bench
proc tuning::follower_lag {dir code} {
    lassign [tune_post::read_wave $dir tank_${code}_base.txt 3] times tank base
    set wave [tune_post::frequency $times $tank]
    if {[dict get $wave f] <= 0} { error "tuning: the base run of code $code does not oscillate" }
    lag $times $tank $base [dict get $wave f] [dict get $wave first]
}

# Leeson's figure at the offset, with the tank's Q lowered to Q cos(phi),
# or with power 2 to Q cos(phi)^2, which the tank's phase slope gives off
# resonance; amp is the differential peak and rp the differential resistance
proc tuning::leeson {f q phase amp rp {power 1}} {
    variable boltzmann
    variable kelvin
    variable noise_factor
    variable offset
    variable pi
    set qeff [expr {$q * cos($phase * $pi / 180.0) ** $power}]

    # cos(90 degrees) comes out at 6e-17, not 0
    if {$q <= 0 || abs($phase) >= 90.0 || $amp <= 0 || $rp <= 0 || $f <= 0} {
        error "tuning: Leeson needs a positive Q, amplitude, resistance and frequency"
    }
    set power [expr {$amp * $amp / 2.0 / $rp}]
    set ratio [expr {$f / (2.0 * $qeff * $offset)}]
    expr {10.0 * log10(2.0 * $noise_factor * $boltzmann * $kelvin / $power * $ratio * $ratio)}
}

# df/dI of the tail and of the summed follower current at one code, in
# Hz/A, from the runs one unit either side
proc tuning::sensitivity {dir code} {
    variable unit
    set f [dict create]
    foreach run {tail_up tail_down fol_up fol_down} {
        set wave [tune_post::frequency {*}[tune_post::read_wave $dir tank_${code}_$run.txt 2]]
        if {[dict get $wave f] <= 0} { error "tuning: the $run run of code $code does not oscillate" }
        dict set f $run [dict get $wave f]
    }
    dict create \
        tail [expr {([dict get $f tail_up] - [dict get $f tail_down]) / (2.0 * $unit)}] \
        followers [expr {([dict get $f fol_up] - [dict get $f fol_down]) / (2.0 * $unit)}]
}

# the DC levels that the tank bench prints after its operating point, or
# with kind tank_load the capacitances on a follower's emitter, or with
# tank_node the node's own capacitance from an AC run
proc tuning::levels {text code {kind tank_dc}} {
    foreach line [split $text \n] {
        if {[regexp "^$kind code (\\d+) (.*)\$" $line -> found rest] && $found == $code} {
            set levels [dict create]
            foreach {key value} [regexp -all -inline {\S+} $rest] {
                if {![tune_post::is_number $value]} { error "tuning: bad line '$line'" }
                dict set levels $key $value
            }
            return $levels
        }
    }
    error "tuning: no $kind line of code $code"
}

# the lowest points of the DAC's outputs over every code, from the
# tune_node lines of the tune bench
proc tuning::lows {text} {
    set lows [dict create]
    foreach line [split $text \n] {
        if {![string match "tune_node *" $line]} continue
        if {![regexp {^tune_node code (\d+) tail_min_v (\S+) fol_min_v (\S+)$} [string trim $line] -> code tail fol]
                || ![tune_post::is_number $tail] || ![tune_post::is_number $fol]} {
            error "tuning: bad line '$line'"
        }
        dict set lows $code [list $tail $fol]
    }
    if {[dict size $lows] != 16} { error "tuning: [dict size $lows] tune_node lines, 16 needed" }
    set tails {}
    set followers {}
    dict for {code pair} $lows {
        lappend tails [lindex $pair 0]
        lappend followers [lindex $pair 1]
    }
    dict create tail [tcl::mathfunc::min {*}$tails] follower [tcl::mathfunc::min {*}$followers]
}

# the peak Vce over both start-ups, and the tail's lowest point there
proc tuning::power_up {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match "tune_startup *" $line]} continue
        if {![regexp {^tune_startup code (0|15) vce_v (\S+) tail_min_v (\S+)$} [string trim $line] -> code vce tail]
                || ![tune_post::is_number $vce] || ![tune_post::is_number $tail]} {
            error "tuning: bad line '$line'"
        }
        if {[dict exists $found $code]} { error "tuning: two tune_startup lines for code $code" }
        dict set found $code [list $vce $tail]
    }
    foreach code {0 15} {
        if {![dict exists $found $code]} { error "tuning: no tune_startup line for code $code" }
    }
    lassign [dict get $found 0] vce0 tail0
    lassign [dict get $found 15] vce15 tail15
    dict create vce [expr {max($vce0, $vce15)}] tail [expr {min($tail0, $tail15)}]
}

# everything the tables need of one corner: the tune bench's figures and
# rows, and the tank bench's resonance, Q and sensitivities
proc tuning::corner {tune tank} {
    variable codes
    set measures [tune_post::measure $tune]
    set vbc {}
    dict for {code row} [dict get $measures codes] { lappend vbc [dict get $row vbc_v] }
    set result [dict create figures [tune_post::figures $measures] codes [dict create] \
        lows [lows [tune_post::read_text $tune run.log]] vbc [tcl::mathfunc::max {*}$vbc] \
        power_up [power_up [tune_post::read_text $tune run.log]]]
    set log [tune_post::read_text $tank run.log]
    foreach code $codes {
        set row [dict get $measures codes $code]
        lassign [tune_post::read_wave $tank tank_ac_$code.txt 3] freqs re im
        set loaded [tank $freqs $re $im]
        set f [dict get $row f]
        if {$f <= 0} { error "tuning: code $code does not oscillate" }
        dict set row fr [dict get $loaded fr]
        dict set row q [dict get $loaded q]
        dict set row rp [dict get $loaded rp]
        dict set row lag [follower_lag $tank $code]
        dict set row k [sensitivity $tank $code]
        dict set row dc [levels $log $code]
        dict set row load [levels $log $code tank_load]
        dict set row node [levels $log $code tank_node]
        dict set result codes $code $row
    }

    # Leeson with Q lowered by the lag, as the budget takes it, and as the
    # tank's phase slope takes it
    foreach code $codes {
        set row [dict get $result codes $code]
        set lag [dict get $row lag]
        dict set row qeff [expr {[dict get $row q] * cos($lag * acos(-1.0) / 180.0)}]
        foreach {key power} {leeson 1 leeson_slope 2} {
            dict set row $key [leeson [dict get $row f] [dict get $row q] $lag [dict get $row amp] [dict get $row rp] $power]
        }
        dict set result codes $code $row
    }
    return $result
}

proc tuning::table {header rows} {
    rst::list_table $header $rows
}

proc tuning::generated {what} {
    set target [expr {$what eq "candidates" ? "candidates" : "tuning"}]
    return ".. generated by make $target (tclsh studies/tuning.tcl $what); do not edit\n"
}

# signoff sim ends with status 1 here, because the tune rows are about
# vco; the log must hold nothing else that failed
proc tuning::check_sim_log {text corners} {
    set seen [dict create]
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^row \w+, not measured: the row is about vco, and bench tune holds only vco_core$} $line]} continue
        if {[regexp {^Not a sign-off\. Schematic of vco_core; runs in } $line]} { dict set seen end 1; continue }
        if {[regexp {^tune (\w+): icc=} $line -> corner] && $corner in $corners} { dict set seen tune_$corner 1; continue }
        if {[regexp {^tank (\w+): no line 'name = number' was printed$} $line -> corner] && $corner in $corners} {
            dict set seen tank_$corner 1
            continue
        }
        error "tuning: signoff sim printed '$line'"
    }
    foreach key [concat end [lmap corner $corners { list tune_$corner tank_$corner }]] {
        foreach item $key {
            if {![dict exists $seen $item]} { error "tuning: signoff sim's log has no line for $item" }
        }
    }
}

# the study's runs, as the table heads name them
proc tuning::runs {dir} {
    variable corners
    set runs [dict create]
    foreach corner $corners {
        dict set runs $corner [corner [file join $dir spec tune $corner] [file join $dir spec tank $corner]]
    }
    return $runs
}

proc tuning::main_table {runs} {
    variable codes
    set rows {}
    dict for {corner run} $runs {
        foreach code $codes {
            set row [dict get $run codes $code]
            lappend rows [list $corner $code \
                [format %.3f [expr {[dict get $row f] / 1e9}]] \
                [format %.3f [expr {[dict get $row fr] / 1e9}]] \
                [format %.1f [dict get $row lag]] \
                [format %.3f [dict get $row amp]] \
                [format %.2f [dict get $row icc_ma]] \
                [format %.3f [dict get $row vce_v]] \
                [format %.3f [dict get $row vbc_v]] \
                [format %.3f [dict get $row vbe_rev_v]] \
                [format %.3f [dict get $row lv_v]] \
                [format %.1f [dict get $row q]] \
                [format %.1f [dict get $row qeff]] \
                [format %.1f [dict get $row leeson]] \
                [format %.1f [dict get $row leeson_slope]] \
                [format %.0f [expr {[dict get $row k tail] / 1e9}]] \
                [format %.0f [expr {[dict get $row k followers] / 1e9}]]]
        }
    }
    table {corner code "f (GHz)" "tank (GHz)" "lag (deg)" "swing (V)" "Icc (mA)" "Vce (V)" "Vbc (V)" "Vbe rev (V)" "lv (V)" "Q_L" "Q_eff" "Leeson (dBc/Hz)" "Leeson, Q cos^2 (dBc/Hz)" "df/dI tail (MHz/mA)" "df/dI followers (MHz/mA)"} $rows
}

proc tuning::rows_table {runs limits} {
    set rows {}
    foreach {figure name} {
        f_code8_ghz f_code8 span_pct span min_step_mhz monotonic icc_max_ma icc
        vce_peak_v vce_peak vbe_rev_v vbe_reverse lv_stress_v lv_stress startup_ns startup
        h2_dbc h2 pout_dbm pout
    } {
        set row [list $name]
        dict for {corner run} $runs {
            lappend row [format %.4g [dict get $run figures $figure]]
        }
        set limit [dict get $limits $name]
        set bounds {}
        if {[dict exists $limit min]} { lappend bounds "min [dict get $limit min]" }
        if {[dict exists $limit max]} { lappend bounds "max [dict get $limit max]" }
        lappend row [join $bounds ", "]
        lappend rows $row
    }

    # the architecture's bound on forward Vbc, over every code
    set row [list "forward Vbc (V)"]
    dict for {corner run} $runs { lappend row [format %.3f [dict get $run vbc]] }
    lappend rows [concat $row [list "max 0.4 (architecture)"]]

    # while the supply ramps up in 1 ns, with ideal sinks
    foreach {key name} {vce "Vce during power-up (V)" tail "TAIL during power-up, lowest (V)"} {
        set row [list $name]
        dict for {corner run} $runs { lappend row [format %.3f [dict get $run power_up $key]] }
        lappend row "no row"
        lappend rows $row
    }

    # where the DAC's outputs sit, for its compliance
    foreach {key name} {tail "TAIL low point (V)" follower "FOLP low point (V)"} {
        set row [list $name]
        dict for {corner run} $runs { lappend row [format %.3f [dict get $run lows $key]] }
        lappend row "above the DAC's compliance"
        lappend rows $row
    }
    table [concat row [dict keys $runs] limit] $rows
}

proc tuning::levels_table {runs} {
    variable codes
    set keys {ct tp ep bp tail fol vb vk vo bt}
    set rows {}
    dict for {corner run} $runs {
        foreach code $codes {
            set row [list $corner $code]
            foreach key $keys {
                lappend row [format %.3f [dict get $run codes $code dc $key]]
            }
            lappend rows $row
        }
    }
    table [concat corner code [lmap key $keys { string toupper $key }]] $rows
}

# the emitter load at the typical corner, in fF
proc tuning::load_table {runs} {
    variable codes
    set rows {}
    set run [dict get $runs tt]
    foreach code $codes {
        set load [dict get $run codes $code load]
        set row [list $code]
        set sum 0.0
        foreach key {mim pair cascode buffer} {
            set value [expr {[dict get $load $key] * 1e15}]
            set sum [expr {$sum + $value}]
            lappend row [format %.1f $value]
        }
        lappend row [format %.1f $sum] [format %.1f [expr {[dict get $load follower] * 1e15}]] \
            [format %.1f [expr {[dict get $run codes $code node ep_cap] * 1e15}]]
        lappend rows $row
    }
    table {code "MIM (fF)" "pair base (fF)" "cascode collector (fF)" "buffer base (fF)" "sum (fF)"
        "follower's own base-emitter (fF)" "node at 10 GHz (fF)"} $rows
}

# the tune rows of the limits file, by name
proc tuning::limits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set limits [dict create]
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "([^"]+)"} $block -> name]} continue
        foreach key {min max} {
            if {[regexp -line "^$key = (\\S+)" $block -> value]} { dict set limits $name $key $value }
        }
    }
    return $limits
}

# the core's netlist with other sizes on some instances: changes maps an
# instance name to the parameters that follow its model
proc tuning::variant {netlist changes} {
    set lines {}
    set found {}
    foreach line [split $netlist \n] {
        set name [lindex [regexp -inline {^\S+} $line] 0]
        if {[dict exists $changes $name]} {
            if {![regsub {^(\S+(\s+\S+)+?\s+(inductor2|cap_cmim))\s.*$} $line "\\1 [dict get $changes $name]" line]} {
                error "tuning: $name is neither an inductor2 nor a cap_cmim"
            }
            lappend found $name
        }
        lappend lines $line
    }
    foreach name [dict keys $changes] {
        if {$name ni $found} { error "tuning: the netlist has no $name" }
    }
    join $lines \n
}

# one run of a deck on a netlist at a corner, with plain ngspice; the
# header is the noise study's, from the limits file's corners
proc tuning::simulate {folder deck netlist corner {params {}}} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set body [lrange [split [tune_post::read_text $root $deck] \n] 1 end]
    if {[llength $params]} {
        set first [lsearch -regexp $body {^\.param\s}]
        if {$first < 0} { error "tuning: $deck has no .param line" }
        set body [linsert $body $first+1 ".param [join $params]"]
    }
    set text [list "$deck on a variant of vco_core at $corner" \
        {*}[dac_noise::header [dac_noise::corner $corner]] \
        ".include [file join $root models spiral.lib]" ".include core.spice" {*}$body]
    foreach {name content} [list run.sp [join $text \n] core.spice $netlist .spiceinit [dac_noise::spiceinit]] {
        set channel [open [file join $folder $name] w]
        puts $channel $content
        close $channel
    }
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "tuning: ngspice failed in $folder: $message"
    }
    set log [tune_post::read_text $folder run.log]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} { error "tuning: $folder: $line" }
}

proc tuning::candidate_netlist {name side} {
    variable root
    variable candidates
    if {![dict exists $candidates $name]} { error "tuning: no candidate $name" }
    set entry [dict get $candidates $name]
    set tank [dict get $entry tank]
    set inductor [dict get $entry inductor]
    set netlist [variant [tune_post::read_text $root netlist/vco_core.spice] [dict create \
        XLP $inductor XLN $inductor \
        XCTP "w=${tank}e-6 l=${tank}e-6 m=1" XCTN "w=${tank}e-6 l=${tank}e-6 m=1" \
        XCEP "w=${side}e-6 l=${side}e-6 m=1" XCEN "w=${side}e-6 l=${side}e-6 m=1"]]

    # the thesis's wiring allowance, as ideal capacitors of the study alone
    if {[dict exists $entry wiring]} {
        set wiring [dict get $entry wiring]
        set netlist [string map [list "\n.ends" "\nCwire_p TP GND $wiring\nCwire_n TN GND $wiring\n.ends"] $netlist]
    }
    return $netlist
}

# the candidate runs that make has to do, as NAME_SIDE/DECK
proc tuning::candidate_runs {} {
    variable candidates
    set runs {}
    dict for {name entry} $candidates {
        foreach side [dict get $entry sides] {
            foreach deck {tune tank} { lappend runs ${name}_$side/$deck }
        }
    }
    return $runs
}

proc tuning::candidates_table {dir} {
    variable candidates
    set rows {}
    dict for {name entry} $candidates {
        foreach side [dict get $entry sides] {
            set folder [file join $dir ${name}_$side]
            set run [corner [file join $folder tune] [file join $folder tank]]
            set worst -1000.0
            set slope -1000.0
            set code_worst ""
            dict for {code row} [dict get $run codes] {
                if {[dict get $row leeson] > $worst} {
                    set worst [dict get $row leeson]
                    set code_worst $code
                }
                set slope [expr {max($slope, [dict get $row leeson_slope])}]
            }
            set figures [dict get $run figures]
            lappend rows [list $name [format %.0f [expr {1.5 * $side * $side + 0.08 * $side}]] \
                [format %.3f [dict get $figures f_code8_ghz]] [format %.2f [dict get $figures span_pct]] \
                [format %.1f [dict get $run codes 0 q]] [format %.3f [dict get $run codes 0 amp]] \
                [format %.1f $worst] $code_worst [format %.1f $slope] \
                [format %.3f [dict get $figures vce_peak_v]] [format %.3f [dict get $figures lv_stress_v]] \
                [format %.2f [dict get $figures icc_max_ma]]]
        }
    }
    table {spiral "C_E MIM (fF)" "f code 8 (GHz)" "span (%)" "Q_L code 0" "swing code 0 (V)" "worst Leeson (dBc/Hz)" "at code" "worst Leeson, Q cos^2 (dBc/Hz)" "Vce (V)" "lv (V)" "Icc (mA)"} $rows
}

# the thesis's table 5.2 rows at the tail currents nearest the grid's
proc tuning::grid_table {dir} {
    variable grid_tails
    variable grid_followers
    set rows {}
    foreach follower $grid_followers {
        set row [list $follower]
        foreach tail $grid_tails {
            set wave [tune_post::frequency {*}[tune_post::read_wave $dir grid_${tail}_$follower.txt 2]]
            if {[dict get $wave f] <= 0} {
                lappend row "dead"
            } else {
                lappend row [format "%.3f (%.2f V)" [expr {[dict get $wave f] / 1e9}] [dict get $wave amp]]
            }
        }
        lappend rows $row
    }
    table [list "each follower (mA)" {*}[lmap tail $grid_tails { format "tail %s mA" $tail }]] $rows
}

if {[info exists argv0] && [file tail $argv0] eq "tuning.tcl"} {
    lassign $argv what dir
    if {$dir eq ""} { set dir [file join $root build study tuning] }
    if {[catch {
        switch -- $what {
            candidate {
                set run [lindex $argv 2]
                if {![regexp {^(\w+)_([0-9.]+)/(tune|tank)$} $run -> name side deck]} {
                    error "tuning: a candidate run is NAME_SIDE/DECK, not '$run'"
                }
                tuning::simulate [file join $dir $run] benches/$deck.sp [tuning::candidate_netlist $name $side] tt
                exit 0
            }
            grid {
                tuning::simulate $dir studies/grid.sp [tune_post::read_text $root netlist/vco_core.spice] tt
                exit 0
            }
            candidate_runs { puts [tuning::candidate_runs]; exit 0 }
            sim_log {
                tuning::check_sim_log [tune_post::read_text [file dirname $dir] [file tail $dir]] $tuning::corners
                exit 0
            }
            candidates - grid_table {
                puts [tuning::generated $what]
                puts [expr {$what eq "candidates" ? [tuning::candidates_table $dir] : [tuning::grid_table $dir]}]
                exit 0
            }
        }
        set runs [tuning::runs $dir]
        switch -- $what {
            main { puts [tuning::generated $what]; puts [tuning::main_table $runs] }
            rows {
                puts [tuning::generated $what]
                puts [tuning::rows_table $runs [tuning::limits [file join $root signoff vco.limits.toml]]]
            }
            levels { puts [tuning::generated $what]; puts [tuning::levels_table $runs] }
            load { puts [tuning::generated $what]; puts [tuning::load_table $runs] }
            kfile {
                set corner [lindex $argv 2]
                if {![dict exists $runs $corner]} { error "tuning: no corner '$corner'" }
                foreach code $tuning::codes {
                    set k [dict get $runs $corner codes $code k]
                    puts [format "code %d kt_hz_per_a %.6g kf_hz_per_a %.6g" $code [dict get $k tail] [dict get $k followers]]
                }
            }
            default { error "usage: tclsh studies/tuning.tcl main|rows|levels|load|candidates|grid|grid_table ?DIR?, kfile DIR CORNER, or candidate DIR NAME SIDE DECK" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}

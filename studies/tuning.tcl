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
    variable bias_nodes {vb vk ct}

    # the core's bias, which a candidate of the window study replaces, and
    # the cases that the study runs
    variable bias_instances {XMCT XQT1 XQT2 XQT3 XRV1 XQV1 XQV2 XQV3 XRK1 XRK2 XQK1}
    variable bias_cases {
        hot_ff {ff_bcs 125 2.625}
        hot_ss {ss_wcs 125 2.625}
        cold_ff {ff_wcs -40 2.375}
        cold_ss {ss_wcs -40 2.375}
        cold_high {ff_wcs -40 2.625}
        typical {tt 27 2.5}
    }
    variable corners {tt ss_wcs ff_bcs ss_bcs ff_wcs}

    # the corner crossings, and the rows kept from them: name, corner,
    # temperature and supply
    variable crossings {
        slow_cold ss_wcs -40 2.5
        fast_hot_low ff_bcs 125 2.375
        slow_bcs_hot ss_wcs_pbcs 125 2.625
        fast_wcs_hot ff_bcs_pwcs 125 2.625
        slow_bcs_cold ss_wcs_pbcs -40 2.625
        fast_wcs_cold ff_bcs_pwcs -40 2.625
        fast_cold_high ff_wcs -40 2.625
        fast_wcs_hot_high ff_wcs 125 2.625
        fast_bcs_cold_high ff_bcs_pbcs -40 2.625
        fast_wcs_hot_low ff_wcs 125 2.375
        slow_wcs_hot ss_wcs_pwcs 125 2.625
        fast_bcs_hot ff_bcs_pbcs 125 2.625
        hot_ss ss_wcs 125 2.625
        hot_ff ff_bcs 125 2.625
        cold_ss ss_wcs -40 2.375
        cold_ff ff_wcs -40 2.375
    }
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

# df/dV and the noise at 1 MHz of each bias node at one code, from the
# step of current into the node against the base run and from the
# tank_noise lines
proc tuning::bias_nodes {dir text code} {
    variable bias_nodes
    lassign [tune_post::read_wave $dir tank_${code}_base.txt 3] times tank
    set base [dict get [tune_post::frequency $times $tank] f]
    if {$base <= 0} { error "tuning: the base run of code $code does not oscillate" }
    set dc [levels $text $code]
    set nodes [dict create]
    foreach node $bias_nodes {
        set found {}
        foreach kind {tank_step tank_noise} {
            set lines [regexp -all -inline -line "^$kind code $code node $node .*\$" $text]
            if {[llength $lines] != 1} { error "tuning: [llength $lines] $kind lines of node $node at code $code" }
            if {![regexp "^$kind code $code node $node v (\\S+)\\s*\$" [lindex $lines 0] -> value]
                    || ![tune_post::is_number $value]} {
                error "tuning: bad line '[string trim [lindex $lines 0]]'"
            }
            lappend found $value
        }
        lassign $found stepped noise
        set step [expr {$stepped - [dict get $dc $node]}]
        if {abs($step) < 1e-4} { error "tuning: the step on node $node at code $code moved it by $step V" }
        if {$noise <= 0} { error "tuning: node $node at code $code has a noise of $noise" }
        set wave [tune_post::frequency {*}[tune_post::read_wave $dir tank_${code}_${node}_up.txt 2]]
        if {[dict get $wave f] <= 0} { error "tuning: the $node run of code $code does not oscillate" }
        dict set nodes $node [dict create k [expr {([dict get $wave f] - $base) / $step}] noise $noise]
    }
    return $nodes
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
        dict set row bias [bias_nodes $tank $log $code]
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
    set target [expr {$what in {candidates crossings bias} ? $what : "tuning"}]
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

        # the rows kept from the crossings run the bench at their own points
        if {[regexp {^tune (\w+) temp=(125|-40)(\.0)? vdd=(2\.625|2\.375): icc=} $line -> corner] && $corner in $corners} continue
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

# the window of one tune run: the tail's crest and trough, the follower
# cascode emitters' trough, the peak Vce of the pair and of the cascodes,
# against the DAC's 1 % points where the case has them
proc tuning::window {dir points} {
    set text [tune_post::read_text $dir run.log]
    set found [dict create crest {} tail {} follower {} pair {} cascode {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tune_lv {
                if {![regexp {^tune_lv code (\d+) dev (\S+) lv_v (\S+)$} [string trim $line] -> code device value]
                        || ![tune_post::is_number $value]} { error "tuning: bad line '[string trim $line]'" }
                if {$device eq "dac_tail"} { dict lappend found crest $value }
            }
            tune_trough {
                if {![regexp {^tune_trough code (\d+) tail_min_v (\S+) folp_min_v (\S+) foln_min_v (\S+)$} \
                        [string trim $line] -> code tail folp foln]
                        || ![tune_post::is_number $tail] || ![tune_post::is_number $folp]
                        || ![tune_post::is_number $foln]} { error "tuning: bad line '[string trim $line]'" }
                dict lappend found tail [list $code $tail]
                dict lappend found follower [list $code [expr {min($folp, $foln)}]]
            }
            tune_device {
                if {![regexp {^tune_device code (\d+) dev (\S+) vce_v (\S+) vbc_v \S+ vbe_rev_v \S+$} \
                        [string trim $line] -> code device vce] || ![tune_post::is_number $vce]} {
                    error "tuning: bad line '[string trim $line]'"
                }
                if {$device in {qp qn}} { dict lappend found pair $vce }
                if {$device in {kp kn}} { dict lappend found cascode $vce }
            }
        }
    }
    foreach key {crest pair cascode} {
        if {[llength [dict get $found $key]] != ($key eq "crest" ? 16 : 32)} {
            error "tuning: $dir: [llength [dict get $found $key]] $key figures"
        }
    }
    foreach key {tail follower} {
        if {[llength [dict get $found $key]] != 16} { error "tuning: $dir: [llength [dict get $found $key]] $key troughs" }
    }

    # the least margin over the codes, where the case has 1 % points
    set result [dict create crest [tcl::mathfunc::max {*}[dict get $found crest]] \
        pair [tcl::mathfunc::max {*}[dict get $found pair]] cascode [tcl::mathfunc::max {*}[dict get $found cascode]]]
    foreach {key column} {tail tail_1pct_v follower fol_1pct_v} {
        set lows [lmap pair [dict get $found $key] { lindex $pair 1 }]
        dict set result $key [tcl::mathfunc::min {*}$lows]
        if {[dict size $points]} {
            set margins [lmap pair [dict get $found $key] {
                lassign $pair code low
                expr {$low - [dict get $points $code $column]}
            }]
            dict set result ${key}_margin [tcl::mathfunc::min {*}$margins]
        }
    }
    return $result
}

# the 1 % points of one case from a compliance file, as code to a dict
# of tail_1pct_v and fol_1pct_v (the higher of the followers), or an
# empty dict when the file has no such case
proc tuning::points {text corner temp vdd} {
    set points [dict create]
    set found [tune_post::compliance_points [tune_post::parse_compliance $text] $corner $temp $vdd]
    dict for {code outputs} $found {
        dict set points $code [dict create tail_1pct_v [dict get $outputs tail] \
            fol_1pct_v [expr {max([dict get $outputs folp], [dict get $outputs foln])}]]
    }
    return $points
}

# one row of a window table: the case, the rows' figures and the window
proc tuning::window_row {label dir points} {
    set figures [tune_post::figures [tune_post::measure $dir]]
    set window [window $dir $points]
    set row [list {*}$label [format %.3f [dict get $figures f_code8_ghz]] [format %.2f [dict get $figures span_pct]] \
        [format %.2f [dict get $figures startup_ns]] [format %.3f [dict get $window crest]] \
        [format %.3f [dict get $window tail]] [format %.3f [dict get $window follower]]]
    foreach key {tail_margin follower_margin} {
        lappend row [expr {[dict exists $window $key] ? [format %+.0f [expr {1e3 * [dict get $window $key]}]] : "none"}]
    }
    lappend row [format %.3f [dict get $window pair]] [format %.3f [dict get $window cascode]] \
        [format %.3f [dict get $figures lv_stress_v]]
    return $row
}

proc tuning::window_header {first} {
    concat $first {"f8 (GHz)" "span (%)" "start-up (ns)" "TAIL crest (V)" "TAIL trough (V)"
        "cascode emitter trough (V)" "TAIL to 1 % point (mV)" "cascode emitters to 1 % point (mV)"
        "pair Vce (V)" "cascode Vce (V)" "lv stress (V)"}
}

# the crossings of make crossings: one signoff sim run each, in DIR/NAME
proc tuning::crossings_table {dir compliance} {
    variable crossings
    set text [tune_post::read_text [file dirname $compliance] [file tail $compliance]]
    set rows {}
    foreach {name corner temp vdd} $crossings {
        set runs [glob -nocomplain -directory [file join $dir $name spec tune] -type d *]
        if {[llength $runs] != 1} { error "tuning: [llength $runs] tune runs under $dir/$name" }
        lappend rows [window_row [list $name $corner $temp $vdd] [lindex $runs 0] [points $text $corner $temp $vdd]]
    }
    table [window_header {case corner "T (degC)" "VCC (V)"}] $rows
}

# signoff sim's log of one crossing: only the rows it cannot judge on the
# core, the tune line of the case and the closing line may appear
proc tuning::check_crossing_log {text corner temp vdd} {
    set seen {}
    set case [format "%s temp=%.1f vdd=%s" $corner $temp $vdd]
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^row \w+, not measured: the row is about vco, and bench tune holds only vco_core$} $line]} continue
        if {[regexp {^Not a sign-off\. Schematic of vco_core; runs in } $line]} { lappend seen end; continue }
        if {[string first "tune $case: icc=" $line] == 0} { lappend seen tune; continue }
        error "tuning: signoff sim printed '$line'"
    }
    foreach item {tune end} {
        if {$item ni $seen} { error "tuning: signoff sim's log of $case has no $item line" }
    }
}

proc tuning::crossing {dir name} {
    variable root
    variable crossings
    set entry [lsearch -exact $crossings $name]
    if {$entry < 0 || $entry % 4} { error "tuning: no crossing $name" }
    lassign [lrange $crossings $entry+1 $entry+3] corner temp vdd
    set out [file join $dir $name]
    file mkdir $dir
    # signoff sim ends with status 1, as the rows are about vco
    set status [catch {exec signoff sim [file join $root signoff crossings.toml] tune --schematic --corner $corner \
        --at temp=$temp --at vdd=$vdd --out $out 2>@1} log options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { error "tuning: signoff sim did not run: $log" }
    regsub {\nchild process exited abnormally$} $log {} log
    check_crossing_log $log $corner $temp $vdd
    set channel [open [file join $out done] w]
    puts $channel $log
    close $channel
}

# the bias candidates of the window study, as the instance lines that take
# the place of the core's own bias; the reference candidate's IB stands for
# a DAC output that the study does not draw
proc tuning::bias_lines {name} {
    switch -- $name {
        clamp { return {} }
        divider {
            return {
                "XMCT CT CT VCC VCC sg13_lv_pmos w=120u l=0.13u ng=24 m=1"
                "XRV1 VCC VB GND rppd w=1.0e-6 l=2.4e-6 m=1 b=0"
                "XRV2 VB GND GND rppd w=0.5e-6 l=46.0e-6 m=1 b=0"
                "XRK1 VCC VK GND rppd w=0.5e-6 l=19.0e-6 m=1 b=0"
                "XRK2 VK GND GND rppd w=0.5e-6 l=37.3e-6 m=1 b=0"
            }
        }
        reference {
            return {
                "XMCT CT CT VCC VCC sg13_lv_pmos w=60u l=0.13u ng=12 m=1"
                "XQT1 CT CT CT1 GND npn13G2 Nx=8"
                "XQT2 CT1 CT1 CT2 GND npn13G2 Nx=8"
                "XQT3 CT2 CT2 GND GND npn13G2 Nx=8"
                "XMPB PB PB VCC VCC sg13_lv_pmos w=8u l=1u ng=2 m=1"
                "IB PB GND 50u"
                "XMPV VB PB VCC VCC sg13_lv_pmos w=8u l=1u ng=2 m=1"
                "XQV1 VB VB VB1 GND npn13G2 Nx=1"
                "XQV2 VB1 VB1 VB2 GND npn13G2 Nx=1"
                "XRVS VB2 GND GND rppd w=0.5e-6 l=30e-6 m=1 b=0"
                "XMPK VK PB VCC VCC sg13_lv_pmos w=8u l=1u ng=2 m=1"
                "XQK1 VK VK VK1 GND npn13G2 Nx=1"
                "XRKS VK1 GND GND rppd w=0.5e-6 l=33e-6 m=1 b=0"
            }
        }
    }
    error "tuning: no bias candidate $name"
}

proc tuning::bias_netlist {name} {
    variable root
    variable bias_instances
    set lines [bias_lines $name]
    set netlist [tune_post::read_text $root netlist/vco_core.spice]
    if {![llength $lines]} { return $netlist }
    set kept {}
    set dropped {}
    foreach line [split $netlist \n] {
        set instance [lindex [regexp -inline {^\S+} $line] 0]
        if {$instance in $bias_instances} { lappend dropped $instance; continue }
        if {[string match -nocase .ends* $line]} { lappend kept {*}$lines }
        lappend kept $line
    }
    if {[lsort $dropped] ne [lsort $bias_instances]} {
        error "tuning: the core's bias is [lsort $dropped], not [lsort $bias_instances]"
    }
    join $kept \n
}

# one run of the tune deck on a bias candidate, with plain ngspice
proc tuning::bias_run {dir name case} {
    variable root
    variable bias_cases
    if {![dict exists $bias_cases $case]} { error "tuning: no bias case $case" }
    lassign [dict get $bias_cases $case] corner temp vdd
    set entry [dac_noise::corner $corner]
    dict set entry temp $temp
    dict set entry vdd $vdd
    set folder [file join $dir ${name}_$case]
    file delete -force $folder
    file mkdir $folder
    set netlist [bias_netlist $name]
    set channel [open [file join $folder core.spice] w]
    puts $channel $netlist
    close $channel
    set deck [exec tclsh [file join $root tools tune_deck.tcl] [file join $folder core.spice]]
    run_deck $folder "tune deck on the $name bias at $corner, $temp degC, $vdd V" [dac_noise::header $entry] \
        [lrange [split $deck \n] 1 end] $netlist
}

proc tuning::bias_runs {} {
    variable bias_cases
    set runs {}
    foreach name {divider reference clamp} {
        foreach case [dict keys $bias_cases] { lappend runs ${name}_$case }
    }
    return $runs
}

proc tuning::bias_table {dir compliance} {
    variable bias_cases
    set text [tune_post::read_text [file dirname $compliance] [file tail $compliance]]
    set rows {}
    foreach name {divider reference clamp} {
        dict for {case entry} $bias_cases {
            lassign $entry corner temp vdd
            lappend rows [window_row [list $name $corner $temp $vdd] [file join $dir ${name}_$case] \
                [points $text $corner $temp $vdd]]
        }
    }
    table [window_header {bias corner "T (degC)" "VCC (V)"}] $rows
}

# the rows kept from the crossings, at their own points of make tuning's
# corners, with the window of each run
proc tuning::kept_table {dir compliance} {
    variable corners
    set text [tune_post::read_text [file dirname $compliance] [file tail $compliance]]
    set rows {}
    foreach {temp vdd} {125 2.625 -40 2.375} {
        foreach corner $corners {
            set run [file join $dir spec tune ${corner}_temp_${temp}_vdd_$vdd]
            lappend rows [window_row [list $corner $temp $vdd] $run [points $text $corner $temp $vdd]]
        }
    }
    table [window_header {corner "T (degC)" "VCC (V)"}] $rows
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
    run_deck $folder "$deck on a variant of vco_core at $corner" [dac_noise::header [dac_noise::corner $corner]] \
        $body $netlist
}

# a deck of the title, the header and the body on a core netlist, run by
# plain ngspice in FOLDER
proc tuning::run_deck {folder title header body netlist} {
    variable root
    set text [list $title {*}$header ".include [file join $root models spiral.lib]" ".include core.spice" {*}$body]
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
            crossing { tuning::crossing $dir [lindex $argv 2]; exit 0 }
            bias_run {
                if {![regexp {^(divider|reference|clamp)_(\w+)$} [lindex $argv 2] -> name case]} {
                    error "tuning: a bias run is CANDIDATE_CASE, not '[lindex $argv 2]'"
                }
                tuning::bias_run $dir $name $case
                exit 0
            }
            bias_runs { puts [tuning::bias_runs]; exit 0 }
            bias_cases {
                dict for {case entry} $tuning::bias_cases { puts $entry }
                exit 0
            }
            bias {
                puts [tuning::generated bias]
                puts [tuning::bias_table $dir [file join $dir compliance.txt]]
                exit 0
            }
            crossing_names { puts [lmap {name corner temp vdd} $tuning::crossings { set name }]; exit 0 }
            crossing_cases {
                foreach {name corner temp vdd} $tuning::crossings { puts "$corner $temp $vdd" }
                exit 0
            }
            crossings {
                puts [tuning::generated crossings]
                puts [tuning::crossings_table $dir [file join $dir compliance.txt]]
                exit 0
            }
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
            kept {
                puts [tuning::generated $what]
                puts [tuning::kept_table $dir [file join $root doc tuning compliance.txt]]
            }
            load { puts [tuning::generated $what]; puts [tuning::load_table $runs] }
            kfile {
                set corner [lindex $argv 2]
                if {![dict exists $runs $corner]} { error "tuning: no corner '$corner'" }
                foreach code $tuning::codes {
                    set k [dict get $runs $corner codes $code k]
                    puts [format "code %d kt_hz_per_a %.6g kf_hz_per_a %.6g" $code [dict get $k tail] [dict get $k followers]]
                }
                foreach code $tuning::codes {
                    dict for {node entry} [dict get $runs $corner codes $code bias] {
                        puts [format "node %s code %d k_hz_per_v %.6g noise_v_rthz %.6g" $node $code \
                            [dict get $entry k] [dict get $entry noise]]
                    }
                }
            }
            default { error "usage: tclsh studies/tuning.tcl main|rows|levels|load|candidates|grid|grid_table ?DIR?, kfile DIR CORNER, or candidate DIR NAME SIDE DECK" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}

source [file join [file dirname [file normalize [info script]]] rst.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib dac.tcl]

namespace eval dac_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable ngspice ngspice
    variable deck [file join $root studies dac_noise.sp]
    variable limits [file join $root signoff vco.limits.toml]
    variable crossings [file join $root signoff crossings.toml]
    variable codes {0 8 15}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # the deck's result lines and their keys, in order
    variable keys {
        dac_dc {tail_ua folp_ua foln_ua tail_ratio folp_ratio foln_ratio}
        dac_compliance {tail_1pct_v tail_error_0v5_pct folp_1pct_v folp_error_0v7_pct foln_1pct_v foln_error_0v7_pct
            follower_shift_pct}
        dac_noise {kt_hz_per_a kf_hz_per_a tail_pa folp_pa foln_pa common_pa common_dbc line_nv fm_hz
            lbias_dbc}
    }
    variable point_keys {tail_1pct_v folp_1pct_v foln_1pct_v}
    variable leaf_keys {ids_ua gm_us gmb_us r_ohm noise_pa}
    variable ratio_bar 0.05

    # budget: phase noise at 1 MHz, and the lowest output voltages at which
    # each output holds its current within 1 %
    variable budget_dbc -105.0
    variable tail_floor 0.7
    variable follower_floor 0.7

    # offset of the phase noise figures, in Hz
    variable offset 1e6
}

# a decimal number that stays finite as a double; 1e999 would pass the
# pattern and become Inf
proc dac_noise::is_number {word} {
    variable number
    expr {[regexp $number $word] && abs([scan $word %g]) <= 1.7976931348623157e308}
}

proc dac_noise::read_text {path what} {
    if {[catch {open $path} channel]} { error "dac_noise: cannot read $what $path" }
    set text [read $channel]
    close $channel
    return $text
}

# the [[corner]] tables of the limits file as a dict of name to entry
proc dac_noise::corners {text} {
    set corners [dict create]
    set entry {}
    set inside 0
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                foreach key {name process vdd temp} {
                    if {![dict exists $entry $key]} { error "dac_noise: a corner without $key" }
                }
                set name [dict get $entry name]
                if {[dict get $entry process] ni {tt ss ff}} {
                    error "dac_noise: corner $name: process [dict get $entry process] is not tt, ss or ff"
                }
                foreach key {hbt res cap} {
                    if {[dict exists $entry $key] && [dict get $entry $key] ni {bcs wcs}} {
                        error "dac_noise: corner $name: $key [dict get $entry $key] is not bcs or wcs"
                    }
                }
                foreach key {vdd temp} {
                    if {![is_number [dict get $entry $key]]} {
                        error "dac_noise: corner $name: $key [dict get $entry $key] is not a number"
                    }
                }
                if {[dict exists $corners $name]} { error "dac_noise: corner $name is listed twice" }
                dict set corners $name $entry
            }
            set inside [expr {$line eq {[[corner]]}}]
            set entry {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*("[^"]*"|\S+)\s*(#.*)?$} $line -> key value]} {
            error "dac_noise: bad corner line '$line'"
        }
        if {[dict exists $entry $key]} { error "dac_noise: bad corner line '$line': $key given twice" }
        set quoted [expr {[string index $value 0] eq "\""}]
        if {$quoted != ($key in {name process hbt res cap})} {
            error "dac_noise: bad corner line '$line': [expr {$quoted ? "a number" : "a string"} ] expected"
        }
        dict set entry $key [string trim $value \"]
    }
    return $corners
}

# a corner of the limits file or of the crossings file
proc dac_noise::corner {name} {
    variable limits
    variable crossings
    set found {}
    set listed {}
    foreach path [list $limits $crossings] what {"the limits file" "the crossings file"} {
        set corners [corners [read_text $path $what]]
        if {[dict exists $corners $name]} { lappend found [dict get $corners $name] }
        lappend listed "$what has [join [dict keys $corners] {, }]"
    }
    if {[llength $found] == 0} { error "dac_noise: no corner $name; [join $listed {; }]" }
    if {[llength $found] > 1} { error "dac_noise: corner $name is in both the limits file and the crossings file" }
    lindex $found 0
}

# a corner with its temperature and supply set
proc dac_noise::case {name temp vdd} {
    foreach key {temp vdd} {
        if {![is_number [set $key]]} { error "dac_noise: $key [set $key] is not a number" }
    }
    set entry [corner $name]
    dict set entry temp $temp
    dict set entry vdd $vdd
}

proc dac_noise::header {entry} {
    variable kit
    set models [file join $kit libs.tech ngspice models]
    foreach key {hbt res cap} {
        set $key [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typ"}]
    }
    list ".lib $models/cornerMOSlv.lib mos_[dict get $entry process]" \
        ".lib $models/cornerHBT.lib hbt_$hbt" \
        ".lib $models/cornerRES.lib res_$res" \
        ".lib $models/cornerCAP.lib cap_$cap" \
        ".temp [dict get $entry temp]" \
        ".param vdd=[dict get $entry vdd]"
}

proc dac_noise::spiceinit {} {
    variable kit
    set lines {}
    foreach name {psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi '[file join $kit libs.tech ngspice osdi $name.osdi]'"
    }
    join $lines \n
}

# KFILE: one line 'code N kt_hz_per_a X kf_hz_per_a Y' for each code;
# blank lines and # comments are let through, and node lines are left to
# parse_nodes
proc dac_noise::parse_kfile {text} {
    variable codes
    set sensitivities [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "node"} continue
        lassign $words word code kt_key kt kf_key kf
        if {[llength $words] != 6 || $word ne "code" || $kt_key ne "kt_hz_per_a" || $kf_key ne "kf_hz_per_a"
                || $code ni $codes || ![is_number $kt] || ![is_number $kf]} {
            error "dac_noise: kfile line $index: bad line '$line'"
        }
        if {[dict exists $sensitivities $code]} { error "dac_noise: kfile line $index: code $code given twice" }
        if {[scan $kt %g] >= 0 || [scan $kf %g] <= 0} {
            error "dac_noise: kfile line $index: kt must be negative and kf positive"
        }
        dict set sensitivities $code [list [format %.12g [scan $kt %g]] [format %.12g [scan $kf %g]]]
    }
    foreach code $codes {
        if {![dict exists $sensitivities $code]} { error "dac_noise: kfile has no line for code $code" }
    }
    return $sensitivities
}

# KFILE node lines: 'node NAME code N k_hz_per_v K noise_v_rthz V', a bias
# node of the core with its frequency sensitivity and its noise at the
# offset, given at every code or at none
proc dac_noise::parse_nodes {text} {
    variable codes
    set nodes [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "node"} continue
        lassign $words word name code_key code k_key k noise_key noise
        if {[llength $words] != 8 || ![regexp {^[a-z][a-z0-9_]*$} $name] || $code_key ne "code"
                || $k_key ne "k_hz_per_v" || $noise_key ne "noise_v_rthz" || $code ni $codes
                || ![is_number $k] || ![is_number $noise]} {
            error "dac_noise: kfile line $index: bad line '$line'"
        }
        if {[dict exists $nodes $name $code]} {
            error "dac_noise: kfile line $index: node $name at code $code given twice"
        }
        if {[scan $noise %g] < 0} { error "dac_noise: kfile line $index: node $name has a negative noise" }
        dict set nodes $name $code [list [scan $k %g] [scan $noise %g]]
    }
    dict for {name values} $nodes {
        foreach code $codes {
            if {![dict exists $values $code]} { error "dac_noise: kfile has node $name but not at code $code" }
        }
    }
    return $nodes
}

proc dac_noise::read_kfile {path} {
    parse_kfile [read_text $path kfile]
}

# the header goes after the title; the sensitivities are set in the code
# loop, right after the code itself. The deck runs in a folder of its own,
# so a netlist that it includes by a relative path is named from the root.
# a netlist without the leaves whose every node is GND (the ring of
# dummies and the spares), which carry no current and no noise and would
# only slow every run
proc dac_noise::active {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^X\S*_(dummy|spare)_[0-9]+\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set first [lsearch -regexp $words =]
            if {$first < 0} { set first [llength $words] }
            foreach node [lrange $words 1 [expr {$first - 2}]] {
                if {$node ne "GND" && ![regexp {^J_(dummy|spare)_[0-9]+$} $node]} {
                    error "dac_noise: [lindex $line 0] is named inert but reaches $node"
                }
            }
            continue
        }
        lappend kept $line
    }
    return $kept
}

proc dac_noise::compose {deck header {sensitivities {}}} {
    variable root
    set lines [split $deck \n]
    if {[lsearch -regexp $lines {^\s*\.lib\s}] >= 0} { error "dac_noise: the deck loads models of its own" }
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.inc(lude)?\s+(\S+)\s*$} $line -> - path] && [file pathtype $path] eq "relative"} {
            set path [file join $root $path]
            if {![file readable $path]} { error "dac_noise: the deck includes $path, which cannot be read" }
            lappend body {*}[active [read_text $path netlist]]
            continue
        }
        lappend body $line
    }
    if {[dict size $sensitivities]} {
        set at [lsearch -all -exact [lmap line $body {string trim $line}] {alterparam code = $c}]
        if {[llength $at] != 1} {
            error "dac_noise: the deck sets the code [llength $at] times; the sensitivities need it once"
        }
        set extra {}
        dict for {code pair} $sensitivities {
            lassign $pair kt kf
            lappend extra "  if \$c eq $code" "    alterparam kt = $kt" "    alterparam kf = $kf" "  end"
        }
        set body [linsert $body [expr {[lindex $at 0] + 1}] {*}$extra]
    }
    join [list [lindex $lines 0] {*}$header {*}$body] \n
}

# the deck with the study's figures switched off, for the compliance alone
proc dac_noise::compliance_deck {deck} {
    set lines [split $deck \n]
    set at [lsearch -all -exact $lines {set study = yes}]
    if {[llength $at] != 1} { error "dac_noise: the deck switches the study on [llength $at] times; once is needed" }
    join [lreplace $lines $at $at {set study = no}] \n
}

# one result line as a dict, or an error
proc dac_noise::parse_line {line names} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 3 + 2 * [llength $names] || [lindex $words 1] ne "code"} {
        error "dac_noise: bad line '[string trim $line]'"
    }
    set row [dict create]
    foreach name $names {found value} [lrange $words 3 end] {
        if {$found ne $name || ![is_number $value]} { error "dac_noise: bad line '[string trim $line]'" }
        dict set row $name [scan $value %g]
    }
    return $row
}

proc dac_noise::check_log {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error:|aborted|fatal|non-existent node} $line]} { error "dac_noise: ngspice: [string trim $line]" }
    }
}

# the dac_point lines as a dict of code to 1 % points; the deck writes none
# for an output that stays within 1 % down to the end of its sweep
proc dac_noise::parse_points {text} {
    variable point_keys
    set points [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "dac_point"} continue
        set code [lindex $words 2]
        if {![regexp {^([0-9]|1[0-5])$} $code]} { error "dac_noise: bad line '[string trim $line]': code $code" }
        foreach {key value} [lrange $words 3 end] {
            if {$key in $point_keys && $value eq "none"} {
                error "dac_noise: code $code: no $key; the output stays within 1 % of its current down to the end of its sweep"
            }
        }
        set row [parse_line $line $point_keys]
        if {[dict exists $points $code]} { error "dac_noise: two dac_point lines for code $code" }
        dict for {key value} $row {
            if {$value <= 0} { error "dac_noise: code $code: $key of $value" }
        }
        dict set points $code $row
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $points $code]} { error "dac_noise: no dac_point line for code $code" }
    }
    return $points
}

# the log as a dict of code to kind to figures
proc dac_noise::parse {text} {
    variable codes
    variable keys
    variable ratio_bar
    check_log $text
    set results [dict create]

    # the currents of all sixteen codes against their units
    set units [dict create]
    foreach line [split $text \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] ne "dac_units"} continue
        set row [parse_line $line {tail_ratio folp_ratio foln_ratio}]
        set code [lindex [regexp -all -inline {\S+} $line] 2]
        if {![regexp {^([0-9]|1[0-5])$} $code]} { error "dac_noise: bad line '[string trim $line]': code $code" }
        if {[dict exists $units $code]} { error "dac_noise: two dac_units lines for code $code" }
        dict set units $code $row
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $units $code]} { error "dac_noise: no dac_units line for code $code" }
        dict for {key ratio} [dict get $units $code] {
            if {abs($ratio - 1.0) > $ratio_bar} { error "dac_noise: code $code: $key of $ratio" }
        }
    }

    dict for {code row} [parse_points $text] {
        dict set results $code dac_point $row
    }

    foreach line [split $text \n] {
        set kind [lindex [regexp -all -inline {\S+} $line] 0]
        if {![string match dac_* $kind] || $kind in {dac_units dac_point}} continue
        if {![dict exists $keys $kind]} { error "dac_noise: bad line '[string trim $line]'" }
        set row [parse_line $line [dict get $keys $kind]]
        set code [lindex [regexp -all -inline {\S+} $line] 2]
        if {$code ni $codes} { error "dac_noise: bad line '[string trim $line]': code $code is not one of $codes" }
        if {[dict exists $results $code $kind]} { error "dac_noise: two $kind lines for code $code" }
        dict set results $code $kind $row
    }
    foreach code $codes {
        foreach kind [dict keys $keys] {
            if {![dict exists $results $code $kind]} { error "dac_noise: no $kind line for code $code" }
        }
        foreach key {tail_pa folp_pa foln_pa common_pa line_nv fm_hz} {
            if {[dict get $results $code dac_noise $key] <= 0} {
                error "dac_noise: code $code: $key of [dict get $results $code dac_noise $key]"
            }
        }
        dict with results $code dac_noise {
            set common_hz [expr {$common_pa * 1e-12 * abs($kf_hz_per_a)}]
            foreach {key density} [list lbias_dbc $fm_hz common_dbc $common_hz] {
                if {abs([set $key] - 20 * log10($density / (sqrt(2) * 1e6))) > 0.01} {
                    error "dac_noise: code $code: $key of [set $key] does not follow from the noise density"
                }
            }
        }

        # a ratio this far out is a starved DAC, or drawn offset units that
        # do not match n0 and nt
        foreach key {tail_ratio folp_ratio foln_ratio} {
            set ratio [dict get $results $code dac_dc $key]
            if {abs($ratio - 1.0) > $ratio_bar} { error "dac_noise: code $code: $key of $ratio" }
        }
    }
    return $results
}

proc dac_noise::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ngspice in FOLDER on DECK; its output goes to run.log, which is returned
proc dac_noise::simulate {folder deck} {
    variable ngspice
    file mkdir $folder
    write_file [file join $folder .spiceinit] [spiceinit]
    write_file [file join $folder dac_noise.sp] $deck
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$ngspice -b dac_noise.sp > run.log 2>@1} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { error "dac_noise: ngspice exited with [lindex $code 2]; see $log" }
        error "dac_noise: ngspice did not run: $message"
    }
    read_text $log "the log"
}

proc dac_noise::check_kit {} {
    variable kit
    if {![file isdirectory [file join $kit libs.tech ngspice models]]} { error "dac_noise: no kit models under $kit" }
}

proc dac_noise::run {name {kfile ""} {folder ""}} {
    variable root
    variable deck
    set entry [corner $name]
    set sensitivities {}
    set nodes {}
    if {$kfile ne ""} {
        set text [read_text $kfile kfile]
        set sensitivities [parse_kfile $text]
        set nodes [parse_nodes $text]
    }
    check_kit
    if {$folder eq ""} { set folder [file join $root build study dac_noise $name] }
    set text [compose [read_text $deck "the deck"] [header $entry] $sensitivities]
    set results [parse [simulate $folder $text]]

    # the deck reports the sensitivities it used
    dict for {code pair} $sensitivities {
        foreach key {kt_hz_per_a kf_hz_per_a} given $pair {
            set used [dict get $results $code dac_noise $key]
            if {abs($used - $given) > 1e-6 * abs($given)} {
                error "dac_noise: code $code ran with $key $used, not the kfile's $given"
            }
        }
    }
    bias $results $nodes
}

# the 1 % points of all sixteen codes at a corner, with its temperature
# and supply set, as lines for the tune bench
proc dac_noise::compliance {name temp vdd {folder ""}} {
    variable root
    variable deck
    variable point_keys
    set label "case $name temp $temp vdd $vdd"

    # several make rules may run the same case at once, so each run has a
    # folder of its own, kept only when the run fails
    set own [expr {$folder eq ""}]
    if {$own} { set folder [file join $root build study dac_noise compliance ${name}_${temp}_${vdd}_[pid]] }
    set status [catch {
        set entry [case $name $temp $vdd]
        check_kit
        set text [simulate $folder [compose [compliance_deck [read_text $deck "the deck"]] [header $entry]]]
        check_log $text
        parse_points $text
    } points]
    if {$status} { error "dac_noise: $label: [regsub {^dac_noise: } $points {}]" }
    if {$own} { file delete -force $folder }
    set lines {}
    dict for {code row} $points {
        set words [list $label code $code]
        foreach key $point_keys { lappend words $key [format %.4f [dict get $row $key]] }
        lappend lines [join $words]
    }
    return $lines
}

# a bias node's share of the phase noise, per Hz: its frequency noise
# K V at the offset fm, as (K V)^2 / (2 fm^2)
proc dac_noise::node_power {k noise} {
    variable offset
    expr {($k * $noise) ** 2 / (2 * $offset ** 2)}
}

# L_bias at each code: the DAC's term and the bias nodes' terms added in
# power, as uncorrelated sources
proc dac_noise::bias {results nodes} {
    variable codes
    foreach code $codes {
        set dac [dict get $results $code dac_noise lbias_dbc]
        set terms [dict create]
        set sum [expr {10 ** ($dac / 10.0)}]
        dict for {name values} $nodes {
            set power [node_power {*}[dict get $values $code]]
            dict set terms $name $power
            set sum [expr {$sum + $power}]
        }
        set sum_dbc [expr {[dict size $terms] ? 10 * log10($sum) : $dac}]
        dict set results $code bias [dict create dac_dbc $dac nodes $terms sum_dbc $sum_dbc]
    }
    return $results
}

# a node's term in dBc/Hz; a node at 0 V/rtHz or 0 Hz/V adds nothing
proc dac_noise::term_dbc {power} {
    if {$power <= 0} { return -inf }
    format %.1f [expr {10 * log10($power)}]
}

# a signed figure that does not print as -0
proc dac_noise::signed {form value} {
    set text [format $form $value]
    if {[scan $text %g] == 0} { return [format $form 0.0] }
    format "%+[string range $form 1 end]" $value
}

proc dac_noise::table {title header lines} {
    rst::list_table $header $lines $title
}

proc dac_noise::tables {name results} {
    variable codes
    variable budget_dbc
    variable tail_floor
    variable follower_floor
    set noise {}
    set dc {}
    set nodes [dict keys [dict get $results [lindex $codes 0] bias nodes]]
    foreach code $codes {
        dict with results $code dac_noise {}
        set row [list $code [format %.0f [expr {$kt_hz_per_a / 1e9}]] [format %.0f [expr {$kf_hz_per_a / 1e9}]] \
            [format %.2f $tail_pa] [format %.2f $folp_pa] [format %.2f $foln_pa] [format %.2f $common_pa] \
            [format %.1f $common_dbc]]
        set sum [dict get $results $code bias sum_dbc]
        if {[llength $nodes]} {
            lappend row [format %.1f [dict get $results $code bias dac_dbc]]
            foreach power [dict values [dict get $results $code bias nodes]] { lappend row [term_dbc $power] }
        }
        lappend noise [list {*}$row [format %.1f $sum] [signed %.1f [expr {$budget_dbc - $sum}]]]
        dict with results $code dac_dc {}
        dict with results $code dac_compliance {}
        set follower [expr {max($folp_1pct_v, $foln_1pct_v)}]
        lappend dc [list $code [format %.4f $tail_ratio] [format %.4f $folp_ratio] [format %.4f $foln_ratio] \
            [format %.3f $tail_1pct_v] [signed %.0f [expr {1e3 * ($tail_floor - $tail_1pct_v)}]] \
            [format %.3f $follower] [signed %.0f [expr {1e3 * ($follower_floor - $follower)}]] \
            [signed %.2f $follower_shift_pct]]
    }
    set noise_header [list code "K_T (MHz/mA)" "K_F (MHz/mA)" "TAIL (pA/rtHz)" "FOLP (pA/rtHz)" \
        "FOLN (pA/rtHz)" "common (pA/rtHz)" "common (dBc/Hz)"]
    if {[llength $nodes]} {
        lappend noise_header "DAC (dBc/Hz)" {*}[lmap node $nodes {string cat "node " $node " (dBc/Hz)"}]
    }
    lappend noise_header "L_bias (dBc/Hz)" "margin to $budget_dbc (dB)"
    set dc_header [list code "TAIL / units" "FOLP / units" "FOLN / units" "TAIL 1 % point (V)" \
        "margin to $tail_floor V (mV)" "follower 1 % point (V)" "margin to $follower_floor V (mV)" \
        "followers with TAIL at 0.55 V (%)"]
    join [list [table "DAC noise at 1 MHz, corner $name" $noise_header $noise] "" \
        [table "DAC currents and compliance, corner $name" $dc_header $dc]] \n
}

# one leaf of the cell, drawn from the DAC's table, at the drain voltage
# that the pairs on IREF hold at tt, against the thermal noise of its
# degeneration and its channel
proc dac_noise::leaf_deck {deck header} {
    set lines [split $deck \n]
    set mirror [dict map {key value} $dac::mirror {string cat $value u}]
    set piece [dict map {key value} $dac::degeneration {string cat $value u}]
    set leaf [list ".subckt dac_leaf d g vss" \
        "XM1 d g s vss sg13_lv_nmos w=[dict get $mirror w] l=[dict get $mirror l] ng=1 m=1" \
        "XRA j vss vss rppd w=[dict get $piece w] l=[dict get $piece l] m=1 b=0" \
        "XRB s j vss rppd w=[dict get $piece w] l=[dict get $piece l] m=1 b=0" \
        ".ends"]
    set text [list "tune_dac leaf: drain current noise of one leaf at 1 MHz" {*}$header \
        {*}[lsearch -all -inline -regexp $lines {^\.param\s}] {*}$leaf]
    lappend text "" "Vdrain drain 0 0.28" "Vprobe drain d 0" "Vgate g 0 0.7 ac 1" "X1 d g 0 dac_leaf" \
        "Btarget target 0 v = iref / 3" "Bout current 0 v = i(Vprobe)" "" \
        ".control" \
        "set num_threads=1" \
        "dc vgate 0.3 1.1 0.002" \
        "let target = v(target)\[0\]" \
        "meas dc gate_bias when i(vprobe)=\$&target" \
        "alter vgate dc = \$&gate_bias" \
        "op" \
        "let ids_ua = i(vprobe) * 1e6" \
        "let gm_us = @n.x1.xm1.nsg13_lv_nmos\[gm\] * 1e6" \
        "let gmb_us = @n.x1.xm1.nsg13_lv_nmos\[gmb\] * 1e6" \
        "let r_ohm = @n.x1.xra.nr1\[r_ac\] + @n.x1.xrb.nr1\[r_ac\]" \
        "set line = \"ids_ua \$&ids_ua gm_us \$&gm_us gmb_us \$&gmb_us r_ohm \$&r_ohm\"" \
        "noise v(current) vgate lin 1 1meg 1meg" \
        "let noise_pa = onoise_spectrum * 1e12" \
        "echo \"dac_leaf code 0 \$line noise_pa \$&noise_pa\"" \
        ".endc" ".end"
    join $text \n
}

# hand value: channel noise 4kT (2/3) gm and the resistor's 4kT/R, both
# divided down by the degeneration; R is the two pieces in series
proc dac_noise::leaf_hand {row temp} {
    set four_kt [expr {4 * 1.380649e-23 * ($temp + 273.15)}]
    set gm [expr {[dict get $row gm_us] * 1e-6}]
    set loop [expr {($gm + [dict get $row gmb_us] * 1e-6) * [dict get $row r_ohm]}]
    set density [expr {($loop * $loop * $four_kt / [dict get $row r_ohm] + $four_kt * 2.0 / 3.0 * $gm)
        / ((1 + $loop) * (1 + $loop))}]
    expr {sqrt($density) * 1e12}
}

proc dac_noise::leaf_check {name folder} {
    variable deck
    variable leaf_keys
    set entry [corner $name]
    set text [simulate $folder [leaf_deck [read_text $deck "the deck"] [header $entry]]]
    check_log $text
    set rows [lsearch -all -inline -regexp [split $text \n] {^dac_leaf\s}]
    if {[llength $rows] != 1} { error "dac_noise: [llength $rows] dac_leaf lines, one needed" }
    set row [parse_line [lindex $rows 0] $leaf_keys]
    set hand [leaf_hand $row [dict get $entry temp]]
    dict set row hand_pa $hand
    dict set row ratio [expr {[dict get $row noise_pa] / $hand}]
    return $row
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "compliance" && [llength $argv] == 4} {
        set status [catch {join [dac_noise::compliance {*}[lrange $argv 1 end]] \n} text]
    } elseif {[lindex $argv 0] ne "compliance" && [llength $argv] in {1 2}} {
        set status [catch {dac_noise::tables [lindex $argv 0] [dac_noise::run {*}$argv]} text]
    } else {
        puts stderr "usage: tclsh studies/dac_noise.tcl CORNER ?KFILE?, or compliance CORNER TEMP VDD"
        exit 1
    }
    if {$status} {
        puts stderr $text
        exit 1
    }
    puts $text
}

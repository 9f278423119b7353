# usage: tclsh studies/spiral.tcl thesis|shield|corners|tank
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spiral stack current greenhouse} { source $root/lib/$part.tcl }
source $root/studies/rst.tcl
set spiral::dry 1

namespace eval study {
    variable root $::root

    # the kit's substrate: 50 ohm cm (process specification, section 2.13)
    variable resistivity 0.5

    # the thesis's octagons (High-Q spiral inductors and a current-tuned
    # oscillator, table 2.2: 10 um lines, 3 um spaces) with the sixteenths
    # of a turn that were added to two of them, and their measured L and Q
    # at the peak-Q frequency with Cho de-embedding (table 3.3, basic)
    variable thesis {
        0.4 {turns 1.3125 radius 80.0 l 0.45 q 19.0 f 15e9}
        0.5 {turns 1.5 radius 80.0 l 0.52 q 16.0 f 11e9}
        1.0 {turns 2.1875 radius 100.0 l 1.42 q 12.0 f 4.8e9}
        1.5 {turns 2.5 radius 100.0 l 1.40 q 12.7 f 5e9}
    }

    # the thesis's substrate (table 3.7): 10 ohm cm, permittivity 11.7;
    # the pads and feed lines were de-embedded, so the feed is the least
    # that the generator draws
    variable thesis_substrate {resistivity 0.1 permittivity 11.7 feed 12.0}

    # tank candidates at 10 GHz: turns, line widths and inductances
    variable tank_turns {1 1.5 2}
    variable tank_widths {10.0 12.5 15.0 17.5 20.0}
    variable tank_targets {0.35e-9 0.45e-9 0.55e-9}
    variable tank_space 3.0
    variable tank_feed 20.0
    variable refused {}

    # sheet resistances of the process specification (section 2.13,
    # milliohm a square: least, typical, greatest), TopVia2 (section 2.14,
    # ohm a cut) and their temperature coefficients (ppm/K about 300 K)
    variable corners {
        TopMetal2 {7.5 11 14.5 3800}
        TopMetal1 {15 18 21 3700}
    }
    variable via_corners {0.5 1.1 2.2}
}

# figures of a model: Im(Z)/w and Q into LA with LB grounded, the
# parallel resistance |Z|^2/Re(Z), and the self-resonance
proc study::figures {model frequency} {
    lassign [greenhouse::impedance $model $frequency] re im
    dict create l [expr {$im / (2 * acos(-1) * $frequency)}] q [expr {$im / $re}] \
        rp [expr {($re * $re + $im * $im) / $re}] srf [greenhouse::resonance $model]
}

proc study::thesis_rows {} {
    variable thesis
    variable thesis_substrate
    variable root
    set stack [stack::read [file join $root studies thesis.itf]]
    set rows {}
    dict for {name entry} $thesis {
        set geometry [spiral_oct [dict get $entry turns] 10.0 3.0 [dict get $entry radius] \
            [dict get $thesis_substrate feed] 0]
        set frequency [dict get $entry f]
        set model [greenhouse::model $geometry $stack $frequency [dict get $thesis_substrate resistivity] \
            "" [dict get $thesis_substrate permittivity]]
        set figures [figures $model $frequency]
        set row [dict create name $name turns [dict get $entry turns] radius [dict get $entry radius] \
            f $frequency l_thesis [dict get $entry l] q_thesis [dict get $entry q] \
            l [expr {[dict get $figures l] * 1e9}] q [dict get $figures q] rs [dict get $model rs] \
            q_winding [expr {2 * acos(-1) * $frequency * [dict get $model ls] / [dict get $model rs]}]]
        foreach key {l q} bar {0.10 0.20} {
            lassign [greenhouse::agree [dict get $row $key] [dict get $row ${key}_thesis] $bar] ok difference
            set sign [expr {[dict get $row $key] >= [dict get $row ${key}_thesis] ? 1 : -1}]
            dict set row ${key}_off [expr {$sign * $difference}]
            dict set row ${key}_ok $ok
        }
        lappend rows $row
    }
    return $rows
}

proc study::thesis {} {
    set lines {}
    foreach row [thesis_rows] {
        lappend lines [list "[dict get $row name] nH" [format %g [dict get $row turns]] \
            [format %g [dict get $row radius]] [format %g [expr {[dict get $row f] / 1e9}]] \
            [format %.2f [dict get $row l_thesis]] [format %.3f [dict get $row l]] \
            [format "%+.1f %%%s" [expr {100 * [dict get $row l_off]}] [expr {[dict get $row l_ok] ? "" : ", miss"}]] \
            [format %.1f [dict get $row q_thesis]] [format %.1f [dict get $row q]] \
            [format "%+.1f %%%s" [expr {100 * [dict get $row q_off]}] [expr {[dict get $row q_ok] ? "" : ", miss"}]] \
            [format %.1f [dict get $row q_winding]]]
    }
    table thesis {octagon turns "R0 (um)" "f (GHz)" "L, thesis (nH)" "L, model (nH)" "L off (bar 10 %)" \
        "Q, thesis" "Q, model" "Q off (bar 20 %)" "w Ls/Rs"} $lines
}

# each signed-off spiral with its shield and without
proc study::shield {} {
    variable resistivity
    set stack [stack::read]
    set lines {}
    dict for {cell parameters} $spiral::cells {
        foreach shielded {1 0} {
            set geometry [spiral_oct {*}[dict values $parameters] $shielded]
            set model [greenhouse::model $geometry $stack 10e9 $resistivity]
            set line [list "``$cell``" [expr {$shielded ? "with" : "without"}]]
            foreach f {5e9 10e9 15e9} {
                lassign [greenhouse::inductive $model $f] inductance q
                lappend line [format %.1f $q]
            }
            lappend line [format %.1f [expr {[greenhouse::resonance $model] / 1e9}]]
            lappend lines $line
        }
    }
    table shield {cell shield "Q, 5 GHz" "Q, 10 GHz" "Q, 15 GHz" "self-resonance (GHz)"} $lines
}

# Q at 10 GHz over the sheet resistances and at 125 degC
proc study::corners {} {
    variable resistivity
    variable corners
    variable via_corners
    set kit [stack::read]
    set lines {}
    dict for {cell parameters} $spiral::cells {
        set geometry [spiral_oct {*}[dict values $parameters]]
        set line [list "``$cell``"]
        foreach column {0 1 2 hot} {
            set stack $kit
            dict for {layer values} $corners {
                set typical [lindex $values 1]
                if {$column eq "hot"} {
                    set sheet [expr {$typical * (1 + [lindex $values 3] * 1e-6 * (398.15 - 300.0))}]
                } else {
                    set sheet [lindex $values $column]
                }
                dict set stack conductors $layer rpsq [expr {$sheet * 1e-3}]
            }
            if {$column ne "hot"} {
                dict set stack vias TopVia2 rpv [lindex $via_corners $column]
            }
            set model [greenhouse::model $geometry $stack 10e9 $resistivity]
            lappend line [format %.1f [dict get [figures $model 10e9] q]]
        }
        lappend lines $line
    }
    table corners {cell "least sheet resistances" typical "greatest sheet resistances" "typical at 125 degC"} $lines
}

# radius, a multiple of 0.5 um, whose Greenhouse sum lies nearest a target
proc study::radius_for {turns width target stack} {
    # in half micrometres; a radius that the generator refuses for another
    # reason than its size is stepped over
    set low 40
    set high 800
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set ls [greenhouse_sum $turns $width [expr {$middle / 2.0}] $stack]
        if {$ls eq "small" || $ls < $target} { set low $middle } else { set high $middle }
    }
    set best ""
    foreach half [list $low $high] {
        set ls [greenhouse_sum $turns $width [expr {$half / 2.0}] $stack]
        if {$ls eq "small"} { continue }
        if {$best eq "" || abs($ls - $target) < abs([lindex $best 1] - $target)} { set best [list [expr {$half / 2.0}] $ls] }
    }
    if {$best eq ""} { error "no $turns-turn spiral of $width um reaches [expr {$target * 1e9}] nH" }
    return $best
}

# Greenhouse's sum of a tank candidate, or "small" where it does not fit
proc study::greenhouse_sum {turns width radius stack} {
    variable tank_space
    variable tank_feed
    variable refused
    for {set step 0} {$step < 4} {incr step} {
        if {![catch {spiral_oct $turns $width $tank_space [expr {$radius + $step * 0.5}] $tank_feed} geometry]} {
            return [greenhouse::inductance [greenhouse::prepare [dict get $geometry segments] $stack]]
        }
        if {[string match "*do not fit*" $geometry]} { return small }
        lappend refused [list $turns $width [expr {$radius + $step * 0.5}] $geometry]
    }
    error "no $turns-turn spiral of $width um near a radius of $radius um: $geometry"
}

proc study::tank_rows {} {
    variable tank_turns
    variable tank_widths
    variable tank_targets
    variable tank_space
    variable tank_feed
    variable resistivity
    set stack [stack::read]
    set rows {}
    foreach target $tank_targets {
        foreach turns $tank_turns {
            foreach width $tank_widths {
                lassign [radius_for $turns $width $target $stack] radius ls

                # the least radius that fits may lie above the target
                if {abs($ls - $target) > 0.05 * $target} { continue }
                set geometry [spiral_oct $turns $width $tank_space $radius $tank_feed]
                set model [greenhouse::model $geometry $stack 10e9 $resistivity]
                lappend rows [dict merge [dict create target $target turns $turns width $width radius $radius \
                    ls $ls rs [dict get $model rs] cox [dict get $model cox]] [figures $model 10e9]]
            }
        }
    }
    return $rows
}

proc study::tank {} {
    set lines {}
    foreach row [tank_rows] {
        lappend lines [list [format %.2f [expr {[dict get $row target] * 1e9}]] [format %g [dict get $row turns]] \
            [format %g [dict get $row width]] [format %g [dict get $row radius]] \
            [format %.3f [expr {[dict get $row ls] * 1e9}]] [format %.3f [expr {[dict get $row l] * 1e9}]] [format %.2f [dict get $row rs]] \
            [format %.1f [dict get $row q]] [format %.0f [dict get $row rp]] \
            [format %.1f [expr {[dict get $row cox] * 1e15}]] [format %.0f [expr {[dict get $row srf] / 1e9}]]]
    }
    table tank {"target (nH)" turns "width (um)" "R0 (um)" "Ls (nH)" "Im(Z)/w (nH)" "Rs (ohm)" Q "Rp (ohm)" "Cox (fF)" \
        "self-resonance (GHz)"} $lines
}

# an RST list table
proc study::table {name header lines} {
    return ".. generated by tclsh studies/spiral.tcl $name; do not edit\n\n[rst::list_table $header $lines]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {thesis shield corners tank}} {
        puts stderr "usage: tclsh studies/spiral.tcl thesis|shield|corners|tank"
        exit 1
    }
    if {[catch {study::[lindex $argv 0]} text]} {
        puts stderr "spiral study: $text"
        exit 1
    }
    puts $text
}

namespace eval extract {}

# key value lines of a spiral's sizes file
proc extract::read_sizes {file} {
    if {![file readable $file]} { error "extract: cannot read $file" }
    set fd [open $file]
    set text [read $fd]
    close $fd
    set sizes [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 2} { error "extract: $file: cannot read '$line'" }
        dict set sizes {*}$line
    }
    foreach key {cell deck_w deck_s deck_d deck_nr_r} {
        if {![dict exists $sizes $key]} { error "extract: $file: no $key" }
    }
    foreach key {deck_w deck_s deck_d deck_nr_r} {
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "extract: $file: $key is not a positive number: $value"
        }
    }
    return $sizes
}

# a SPICE value with its scale
proc extract::value {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $word -> number scale]} {
        return [expr {double($number) * ($scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]])}]
    }
    error "extract: cannot read the value $word"
}

# Magic's netlist of a spiral cell holds the winding as one net, since
# nothing but the inductor device joins LA and LB, and capacitors from it
# to ground; anything else is an error
proc extract::winding_farads {text cell} {
    set ports {}
    set total 0.0
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {[lindex $words 1] ne $cell} { error "extract: a subcircuit [lindex $words 1], not $cell" }
                set ports [lrange $words 2 end]
            }
            .ends { set ended 1 }
            c* {
                if {[llength $words] != 4} { error "extract: cannot read '$line'" }
                lassign $words name a b value
                set nodes [lsort [list $a $b]]
                if {!([lindex $nodes 0] eq "GND" && [lindex $nodes 1] in {LA LB})} {
                    error "extract: a capacitor between $a and $b, not from the winding to GND"
                }
                set total [expr {$total + [value $value]}]
            }
            default { error "extract: unexpected line '$line'" }
        }
    }
    if {![llength $ports] || !$ended} { error "extract: no whole .subckt $cell" }
    if {[llength [lsearch -all -inline -regexp $ports {^L[AB]$}]] != 1 || "GND" ni $ports} {
        error "extract: ports $ports are not one winding net and GND"
    }
    if {$total <= 0} { error "extract: no winding capacitance" }
    return $total
}

# the project's netlist of a spiral cell: the deck's inductor2 and the
# winding capacitance, half at each end; oxide=0 keeps the model from
# counting the winding's oxide capacitance a second time
proc extract::netlist {cell sizes farads} {
    set half [format %.6g [expr {$farads / 2 * 1e15}]]
    set inductor [format "XL1 LA LB GND inductor2 w=%gu s=%gu d=%gu nr_r=%d oxide=0" \
        [dict get $sizes deck_w] [dict get $sizes deck_s] [dict get $sizes deck_d] \
        [expr {int([dict get $sizes deck_nr_r])}]]
    join [list \
        "* $cell, extracted by the project: the inductor as the kit's deck measures it" \
        "* and the winding capacitance that Magic extracts, split between LA and LB," \
        "* which the model of models/spiral.lib then leaves out (oxide=0)" \
        ".subckt $cell LA LB GND" \
        $inductor \
        "Cwinding_a LA GND ${half}f" \
        "Cwinding_b LB GND ${half}f" \
        ".ends $cell" ""] \n
}

namespace eval dac {
    # leaf devices (um): the mirror finger, its degeneration in two rppd
    # pieces, the steering pair
    variable mirror {w 5.6 l 0.72}
    variable degeneration {w 1.0 l 7.0}
    variable switch {w 3.0 l 0.13}

    # the cascode gates sit on IREF, held above GREF by this rppd
    variable bias {w 1.0 l 11.5}

    # gate filter: rppd pieces in series and two MIMs in parallel
    variable filter_piece {w 0.5 l 48.0}
    variable filter_pieces 120
    variable filter_cap {w 56.6 l 56.6}
    variable filter_caps 2

    # array: rows and columns inside the ring of dummies
    variable rows 9
    variable cols 13

    # segments and their leaves; each leaf's mirror gate, the gate and
    # drain of side a and of side b of its pair. An off side has its gate
    # on its drain, on GND. A unit is two leaves.
    variable segments {
        ref   3  GREF  {IREF GREF} off
        tail 22  GLINE {IREF TAIL} off
        fp   14  GLINE {IREF FOLP} off
        fn   14  GLINE {IREF FOLN} off
        p0    2  GLINE {B0 FOLP} {IREF TAIL}
        n0    2  GLINE {B0 FOLN} {IREF TAIL}
        p1    4  GLINE {B1 FOLP} {IREF TAIL}
        n1    4  GLINE {B1 FOLN} {IREF TAIL}
        p2    8  GLINE {B2 FOLP} {IREF TAIL}
        n2    8  GLINE {B2 FOLN} {IREF TAIL}
        p3   16  GLINE {B3 FOLP} {IREF TAIL}
        n3   16  GLINE {B3 FOLN} {IREF TAIL}
        spare 4  GND   off off
    }

    variable ports {IREF B0 B1 B2 B3 TAIL FOLP FOLN GND}
}

# segment name and leaf count pairs, the reference first
proc dac::counts {} {
    variable segments
    set counts {}
    foreach {name leaves - - -} $segments { lappend counts $name $leaves }
    return $counts
}

# nets of one leaf: {g NET a {GATE DRAIN} b {GATE DRAIN}}; a dummy is all GND
proc dac::leaf_nets {name} {
    variable segments
    if {$name eq "dummy"} { set name spare }
    foreach {segment - gate a b} $segments {
        if {$segment ne $name} continue
        set nets [dict create g $gate]
        foreach side {a b} value [list $a $b] {
            if {$value eq "off"} { set value {GND GND} }
            if {[llength $value] != 2} { error "dac: side $side of $name is not a gate and a drain" }
            dict set nets $side $value
        }
        return $nets
    }
    error "dac: no segment $name"
}

proc dac::leaf_count {} {
    set total 0
    foreach {- count} [counts] { incr total $count }
    return $total
}

# TAIL is kept light: its tracks run on Metal4 under slots of the plane,
# outermost, and its strap stands apart from the others, since every
# femtofarad on it slows the pair's tail at twice the oscillation frequency
set bottom {GND 0.8 0.3 FOLP 0.5 0.3 FOLN 0.5 0.3 GREF 0.2 1.2 TAIL 0.4 0.6}
set top {GLINE 0.2 0.45 GREF 0.2 0.3 IREF 0.2 0.3 B0 0.2 0.3 B1 0.2 0.3 B2 0.2 0.3 B3 0.2 0.6}
set straps {GLINE 0.3 1.0 GREF 0.3 0.6 IREF 0.3 0.6 B0 0.3 0.6 B1 0.3 0.6 B2 0.3 0.6 B3 0.3 0.6
    FOLP 3.0 0.6 FOLN 3.0 0.6 TAIL 2.0 2.0}
set array [mirror_cc_steered [dac::counts] $dac::rows $dac::cols dac::leaf_nets $bottom $top $straps TAIL \
    [list $dac::mirror $dac::degeneration $dac::switch] $::place_file $::cell]
lassign [dict get $array ring] rx1 ry1 rx2 ry2
set strap_right [dict get $array strap_right]
set straps [dict get $array straps]

proc strap_x {straps net} {
    lassign [dict get $straps $net] x1 - x2
    expr {($x1 + $x2) / 2.0}
}

# a strap carried down to y, with a via from the Metal2 line there
proc strap_down {straps net y} {
    lassign [dict get $straps $net] x1 y1 x2
    leaf::rect m3 $x1 [expr {$y - 0.3}] $x2 $y1
    leaf::via via2 m2 m3 [expr {($x1 + $x2) / 2.0}] $y h v
}

# gate filter: rppd pieces in a row under the array, joined top and
# bottom in turn, from GREF at the first to GLINE at the last
set piece_w [dict get $dac::filter_piece w]
set piece_l [dict get $dac::filter_piece l]
set pitch 1.2
set height [expr {$piece_l + 2 * 0.43}]
set filter_y [expr {$ry1 - 3.0 - $height}]
set pieces {}
for {set k 0} {$k < $dac::filter_pieces} {incr k} {
    lappend pieces [rppd_column $piece_w $piece_l [expr {$rx1 + $k * $pitch}] $filter_y]
}
for {set k 0} {$k < $dac::filter_pieces - 1} {incr k} {
    set end [expr {$k % 2 ? "bottom" : "top"}]
    lassign [dict get [lindex $pieces $k] $end] x1 y1
    lassign [dict get [lindex $pieces [expr {$k + 1}]] $end] - - x2 y2
    leaf::rect m1 $x1 $y1 $x2 $y2
}
foreach k [list 0 [expr {$dac::filter_pieces - 1}]] net {GREF GLINE} drop {1.2 2.0} {
    lassign [dict get [lindex $pieces $k] bottom] x1 y1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$filter_y - $drop}]
    leaf::rect m1 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $y1
    leaf::via via1 m1 m2 $x $y v h
    set sx [strap_x $straps $net]
    leaf::rect m2 [expr {min($x, $sx) - 0.2}] [expr {$y - 0.1}] [expr {max($x, $sx) + 0.2}] [expr {$y + 0.1}]
    strap_down $straps $net $y
}

# IREF above GREF by the bias rppd, right of the straps
set bias_w [dict get $dac::bias w]
set bias [rppd_column $bias_w [dict get $dac::bias l] [expr {$strap_right + 2.0}] [expr {$filter_y + 20.0}]]
foreach end {top bottom} net {IREF GREF} {
    lassign [dict get $bias $end] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set x [expr {($x1 + $x2) / 2.0}]
    leaf::via via1 m1 m2 $x $y h h
    leaf::rect m2 [expr {[strap_x $straps $net] - 0.2}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
    strap_down $straps $net $y
}

# filter capacitors right of the straps, bottom plates on the GND plane
# and top plates down to GLINE on Metal4
set side [dict get $dac::filter_cap w]
set plate [expr {$side + 2 * $leaf::passive(mim_m5)}]
set cap_x [expr {$strap_right + 4.0}]
set gline_x [strap_x $straps GLINE]
for {set k 0} {$k < $dac::filter_caps} {incr k} {
    set y0 [expr {$ry2 - ($k + 1) * $plate - $k * 1.0}]
    set cap [cmim_unit $side [dict get $dac::filter_cap l] $cap_x $y0]
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    set pitch_y [dict get $array pitch_y]
    set y [expr {(floor(($ty1 + $ty2) / 2.0 / $pitch_y) + 0.5) * $pitch_y}]
    set x [expr {$cap_x - 2.0}]
    leaf::rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$tx1 + 1.0}] [expr {$y + 1.0}]
    leaf::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    leaf::stack $x $y m3 m5 1.0
    leaf::rect m4 [expr {$gline_x - 0.3}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    leaf::via via3 m3 m4 $gline_x $y v h
    lassign [dict get $straps GLINE] gx1 gy1 gx2 gy2
    if {$y > $gy2} { leaf::rect m3 $gx1 $gy2 $gx2 [expr {$y + 0.3}] }
    leaf::rect m5 $rx2 [expr {$y0 + $plate - 3.0}] $cap_x [expr {$y0 + $plate}]
}

# pins: the straps' upper ends and the plane
set index 1
foreach net {IREF B0 B1 B2 B3 TAIL FOLP FOLN} {
    lassign [dict get $straps $net] x1 y1 x2 y2
    leaf::pin $net m3 $x1 [expr {$y2 - 0.5}] $x2 $y2 $index
    incr index
}
lassign [dict get $array plane] px1 py1 px2 py2
leaf::pin GND m5 $px1 [expr {$py2 - 2.0}] $px2 $py2 $index

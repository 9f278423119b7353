namespace eval leaf {
    variable grid 0.005
    variable dry 0

    # layout rules used by the leaves (um)
    variable rule
    array set rule {
        cont        0.16
        cont_space  0.18
        cont_act    0.07
        cont_poly   0.07
        cont_gate   0.11
        pcont_act   0.14
        act_space   0.21
        poly_end    0.18
        m1_end      0.05
        m1_space    0.18
        via         0.19
        m1_via      0.01
        mx_via      0.005
        via_end     0.05
        mx_width    0.20
        nwell_pact  0.31
        ring_width  0.34
    }
}

proc leaf::snap {value} {
    variable grid
    set units [expr {round($value / $grid)}]
    format %.3f [expr {$units * $grid}]
}

proc leaf::rect {type x1 y1 x2 y2} {
    apply_box paint $type $x1 $y1 $x2 $y2
}

proc leaf::erase {type x1 y1 x2 y2} {
    apply_box magic::erase $type $x1 $y1 $x2 $y2
}

proc leaf::apply_box {command type x1 y1 x2 y2} {
    variable dry
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "leaf: empty $type box $x1 $y1 $x2 $y2"
    }
    if {!$dry} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        $command $type
    }
    list $x1 $y1 $x2 $y2
}

# port label on a metal box; index orders the ports
proc leaf::pin {name layer x1 y1 x2 y2 index} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    port $name index $index
}

# via with its metal pads, each pad's endcaps along its own direction
proc leaf::via {cut lower upper x y {lower_dir v} {upper_dir v}} {
    variable rule
    set half [expr {$rule(via) / 2.0}]
    set lower_side [expr {$half + ($cut eq "via1" ? $rule(m1_via) : $rule(mx_via))}]
    set upper_side [expr {$half + $rule(mx_via)}]
    set end [expr {$half + $rule(via_end)}]
    foreach layer [list $lower $upper] side [list $lower_side $upper_side] dir [list $lower_dir $upper_dir] {
        if {$dir eq "v"} {
            rect $layer [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
        } else {
            rect $layer [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
        }
    }

    # magic's via area is the cut plus a 5 nm border
    set area [expr {$half + 0.005}]
    rect $cut [expr {$x - $area}] [expr {$y - $area}] [expr {$x + $area}] [expr {$y + $area}]
}

# one MOS finger with its diffusion at (x0, y0)
#
# The source is on the left, the drain on the right, both contacted over
# the whole width. The gate contact sits on the side given (top or bottom)
# and its Metal1 pad is kept 0.18 um clear of the diffusion strips. The
# result is a dict of the Metal1 boxes of s, d and g, the gate centre x,
# the finger's extent and its pitch.
proc leaf::finger {kind w l x0 y0 {side top}} {
    variable rule
    switch -- $kind {
        n { set diff ndiff; set gate nmos; set cont ndc }
        p { set diff pdiff; set gate pmos; set cont pdc }
        default { error "leaf: finger kind must be n or p" }
    }
    if {$w < $rule(cont) + 2 * $rule(cont_act)} {
        error "leaf: finger width $w is too narrow for a contact"
    }
    if {$l < 0.13} { error "leaf: gate length $l under 0.13 um" }
    if {$side ni {top bottom}} { error "leaf: gate side must be top or bottom" }

    set xs1 [expr {$x0 + $rule(cont_act)}]
    set xs2 [expr {$xs1 + $rule(cont)}]
    set xg1 [expr {$xs2 + $rule(cont_gate)}]
    set xg2 [expr {$xg1 + $l}]
    set xd1 [expr {$xg2 + $rule(cont_gate)}]
    set xd2 [expr {$xd1 + $rule(cont)}]
    set xe [expr {$xd2 + $rule(cont_act)}]
    set xc [expr {($xg1 + $xg2) / 2.0}]

    rect $diff $x0 $y0 $xe [expr {$y0 + $w}]
    rect $gate $xg1 $y0 $xg2 [expr {$y0 + $w}]

    set cy1 [expr {$y0 + $rule(cont_act)}]
    set cy2 [expr {$y0 + $w - $rule(cont_act)}]
    rect $cont $xs1 $cy1 $xs2 $cy2
    rect $cont $xd1 $cy1 $xd2 $cy2
    set my1 [expr {$cy1 - $rule(m1_end)}]
    set my2 [expr {$cy2 + $rule(m1_end)}]
    set s [rect m1 $xs1 $my1 $xs2 $my2]
    set d [rect m1 $xd1 $my1 $xd2 $my2]

    # gate contact: the Metal1 pad clears the strips by m1_space
    set pad_half [expr {max($rule(cont) / 2.0 + $rule(cont_poly), $l / 2.0)}]
    set m1_half [expr {$rule(cont) / 2.0 + $rule(m1_end)}]
    set m1_len 0.36
    if {$side eq "top"} {
        set pc1 [expr {$my2 + $rule(m1_space)}]
        set pc1 [expr {max($pc1, $y0 + $w + $rule(pcont_act))}]
        set pc2 [expr {$pc1 + $rule(cont)}]
        rect poly $xg1 [expr {$y0 - $rule(poly_end)}] $xg2 $y0
        rect poly $xg1 [expr {$y0 + $w}] $xg2 $pc1
        rect poly [expr {$xc - $pad_half}] [expr {$pc1 - $rule(cont_poly)}] \
            [expr {$xc + $pad_half}] [expr {$pc2 + $rule(cont_poly)}]
        rect pc [expr {$xc - $rule(cont) / 2.0}] $pc1 [expr {$xc + $rule(cont) / 2.0}] $pc2
        set g [rect m1 [expr {$xc - $m1_half}] $pc1 [expr {$xc + $m1_half}] [expr {$pc1 + $m1_len}]]
        set top [expr {max($pc2 + $rule(cont_poly), $pc1 + $m1_len)}]
        set bottom [expr {$y0 - $rule(poly_end)}]
    } else {
        set pc2 [expr {$my1 - $rule(m1_space)}]
        set pc2 [expr {min($pc2, $y0 - $rule(pcont_act))}]
        set pc1 [expr {$pc2 - $rule(cont)}]
        rect poly $xg1 [expr {$y0 + $w}] $xg2 [expr {$y0 + $w + $rule(poly_end)}]
        rect poly $xg1 $pc2 $xg2 $y0
        rect poly [expr {$xc - $pad_half}] [expr {$pc1 - $rule(cont_poly)}] \
            [expr {$xc + $pad_half}] [expr {$pc2 + $rule(cont_poly)}]
        rect pc [expr {$xc - $rule(cont) / 2.0}] $pc1 [expr {$xc + $rule(cont) / 2.0}] $pc2
        set g [rect m1 [expr {$xc - $m1_half}] [expr {$pc2 - $m1_len}] [expr {$xc + $m1_half}] $pc2]
        set top [expr {$y0 + $w + $rule(poly_end)}]
        set bottom [expr {min($pc1 - $rule(cont_poly), $pc2 - $m1_len)}]
    }

    dict create s $s d $d g $g xc $xc \
        extent [list $x0 $bottom $xe $top] \
        pitch [expr {$xe - $x0 + $rule(act_space)}]
}

# a finger's geometry at the origin, painting nothing
proc leaf::finger_size {kind w l} {
    variable dry
    set dry 1
    set code [catch {finger $kind $w $l 0 0} result]
    set dry 0
    if {$code} { error $result }
    return $result
}

proc nmos_finger {w l x0 y0 {side top}} { leaf::finger n $w $l $x0 $y0 $side }
proc pmos_finger {w l x0 y0 {side top}} { leaf::finger p $w $l $x0 $y0 $side }

# finger with gate, source and drain tied together on Metal1; the caller
# joins the strips to the rail
proc mos_dummy {kind w l x0 y0 {side top}} {
    set f [leaf::finger $kind $w $l $x0 $y0 $side]
    lassign [dict get $f s] sx1 sy1 sx2 sy2
    lassign [dict get $f g] gx1 gy1 gx2 gy2
    if {$side eq "top"} {
        leaf::rect m1 $sx1 $sy2 $sx2 $gy2
    } else {
        leaf::rect m1 $sx1 $gy1 $sx2 $sy1
    }
    leaf::rect m1 $sx1 $gy1 $gx1 $gy2
    return $f
}

# substrate (p) or well (n) tie ring around an inner box, contacted on all
# four sides; returns the ring's outer box and its Metal1 box list
proc guard_ring {kind x1 y1 x2 y2 {width ""}} {
    upvar 0 leaf::rule rule
    switch -- $kind {
        p { set diff psd; set cont psc }
        n { set diff nsd; set cont nsc }
        default { error "leaf: guard ring kind must be p or n" }
    }
    if {$width eq ""} { set width $rule(ring_width) }
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]
    foreach box $sides {
        leaf::rect $diff {*}$box
        leaf::rect m1 {*}$box
    }

    # contact strips stop short of the corners so no two arrays merge
    set inset [expr {($width - $rule(cont)) / 2.0}]
    set gap [expr {$width + $rule(cont_space)}]
    leaf::rect $cont [expr {$ox1 + $gap}] [expr {$oy1 + $inset}] [expr {$ox2 - $gap}] [expr {$y1 - $inset}]
    leaf::rect $cont [expr {$ox1 + $gap}] [expr {$y2 + $inset}] [expr {$ox2 - $gap}] [expr {$oy2 - $inset}]
    leaf::rect $cont [expr {$ox1 + $inset}] [expr {$oy1 + $gap}] [expr {$x1 - $inset}] [expr {$oy2 - $gap}]
    leaf::rect $cont [expr {$x2 + $inset}] [expr {$oy1 + $gap}] [expr {$ox2 - $inset}] [expr {$oy2 - $gap}]

    list $ox1 $oy1 $ox2 $oy2
}

# npn13G2 unit
#
# The device itself is written by lib/npn13g2_unit.py and read here after
# 'gds readonly true', because Magic's own output rules cannot give a
# device that the kit's deck accepts (doc/leaves.rst). The leaf adds the
# Metal1 bridges that join the two base strips above the emitter and the
# two collector strips below it.
namespace eval leaf {
    variable npn_gds ""
    variable npn_ports {}
}

# port boxes of the unit, as written beside its GDS
proc leaf::read_ports {file} {
    if {![file readable $file]} { error "leaf: cannot read $file" }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names {tie_width emitter emitter_m1 base_left base_right collector_left collector_right tie}
    set ports {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {$name ni $names} { error "leaf: unknown port '$name' in $file" }
        foreach value $values {
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
                error "leaf: bad number '$value' in $file"
            }
        }
        set expected [expr {$name eq "tie_width" ? 1 : 4}]
        if {[llength $values] != $expected} {
            error "leaf: bad line in $file: $line"
        }
        if {$expected == 4} {
            lassign $values x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} { error "leaf: empty box for $name in $file" }
        } elseif {$values <= 0} {
            error "leaf: tie_width must be positive in $file"
        }
        if {[dict exists $ports $name]} { error "leaf: $name twice in $file" }
        dict set ports $name $values
    }
    foreach name $names {
        if {![dict exists $ports $name]} { error "leaf: $file has no $name" }
    }
    return $ports
}

proc leaf::npn_load {} {
    variable npn_gds
    variable npn_ports
    if {[dict size $npn_ports] > 0} { return }
    if {$npn_gds eq ""} { error "leaf: leaf::npn_gds is not set" }
    if {![file readable $npn_gds]} { error "leaf: cannot read $npn_gds" }
    set ports [read_ports [file rootname $npn_gds].ports]

    set current [cellname list self]
    gds readonly true
    gds read $npn_gds
    load $current -silent
    set npn_ports $ports
}

# one npn13G2 centred at (x, y); returns the emitter's Metal2 pad and Metal1 strip, the
# base and collector bridges on Metal1 and the substrate tie's outer box
proc npn13g2_unit {x y} {
    upvar 0 leaf::npn_ports ports
    leaf::npn_load

    box ${x}um ${y}um ${x}um ${y}um
    getcell npn13g2_core child 0 0 parent ${x}um ${y}um

    set shifted {}
    dict for {name coords} $ports {
        if {$name eq "tie_width"} continue
        lassign $coords x1 y1 x2 y2
        dict set shifted $name [list [expr {$x + $x1}] [expr {$y + $y1}] \
            [expr {$x + $x2}] [expr {$y + $y2}]]
    }

    lassign [dict get $shifted base_left] lx1 ly1 lx2 ly2
    lassign [dict get $shifted base_right] rx1 ry1 rx2 ry2
    set base_y1 [expr {$ly2 + 0.30}]
    set base [leaf::rect m1 $lx1 $base_y1 $rx2 [expr {$base_y1 + 0.21}]]
    leaf::rect m1 $lx1 $ly2 $lx2 $base_y1
    leaf::rect m1 $rx1 $ry2 $rx2 $base_y1

    lassign [dict get $shifted collector_left] lx1 ly1 lx2 ly2
    lassign [dict get $shifted collector_right] rx1 ry1 rx2 ry2
    set collector_y2 [expr {$ly1 - 0.40}]
    set collector [leaf::rect m1 $lx1 [expr {$collector_y2 - 0.21}] $rx2 $collector_y2]
    leaf::rect m1 $lx1 $collector_y2 $lx2 $ly1
    leaf::rect m1 $rx1 $collector_y2 $rx2 $ry1

    dict create e [dict get $shifted emitter] e1 [dict get $shifted emitter_m1] b $base c $collector \
        tie [dict get $shifted tie] tie_width [dict get $ports tie_width]
}

# stacked vias from Metal1 or Metal2 up to another metal at (x, y), each
# metal a square pad wide enough for its minimum area
proc leaf::stack {x y from to {pad 0.42}} {
    variable rule
    set metals {m1 m2 m3 m4 m5}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    if {$first < 0 || $last <= $first} { error "leaf: no via stack from $from to $to" }
    set half [expr {$pad / 2.0}]
    set cut [expr {$rule(via) / 2.0 + 0.005}]
    for {set k $first} {$k <= $last} {incr k} {
        rect [lindex $metals $k] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$k < $last} {
            rect via[expr {$k + 1}] [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

# a mirror leaf with its own degeneration and steering pair
#
# From the left: a substrate tie, two rppd pieces in series from GND to
# the mirror's source, the mirror finger, and the pair, whose sources
# meet the mirror's drain. Every drain and tie reaches down and every gate
# up, as a stub for the tiler to carry to its track. A side whose gate is
# GND is off, its gate on its drain; a leaf whose mirror gate is GND is a
# dummy with every node on GND. (x0, y0) is the lower left corner of the
# Metal1 bridges under the devices.
proc steered_leaf {x0 y0 nets mirror degeneration switch} {
    upvar 0 leaf::rule rule
    set dummy [expr {[dict get $nets g] eq "GND"}]
    set yd [expr {$y0 + 0.6}]
    set bridge_top [expr {$y0 + 0.25}]
    set down {}
    set up {}

    # substrate tie
    set rppd_height [expr {[dict get $degeneration l] + 2 * ($rule(cont_poly) + $rule(cont) + 0.2)}]
    set top [expr {$yd + $rppd_height}]
    set tie_x2 [expr {$x0 + $rule(ring_width)}]
    leaf::rect psd $x0 $yd $tie_x2 $top
    leaf::rect psc [expr {$x0 + 0.09}] [expr {$yd + 0.09}] [expr {$tie_x2 - 0.09}] [expr {$top - 0.09}]
    leaf::rect m1 $x0 $yd $tie_x2 $top
    lappend down [list [expr {($x0 + $tie_x2) / 2.0}] GND $yd]

    # degeneration
    set rw [dict get $degeneration w]
    set r1 [rppd_column $rw [dict get $degeneration l] [expr {$tie_x2 + 0.5}] $yd]
    set r2 [rppd_column $rw [dict get $degeneration l] [expr {$tie_x2 + 1.1 + $rw}] $yd]
    lassign [dict get $r1 bottom] bx1 by1 bx2
    lappend down [list [expr {($bx1 + $bx2) / 2.0}] GND $by1]
    lassign [dict get $r1 top] tx1 ty1
    lassign [dict get $r2 top] - - tx2 ty2
    leaf::rect m1 $tx1 $ty1 $tx2 $ty2
    set r2_right [lindex [dict get $r2 extent] 2]

    # mirror and pair
    set mx [expr {$r2_right + 0.7}]
    set m [leaf::finger n [dict get $mirror w] [dict get $mirror l] $mx $yd]
    set ax [expr {[lindex [dict get $m extent] 2] + 0.3}]
    set a [leaf::finger n [dict get $switch w] [dict get $switch l] $ax $yd]
    set bx [expr {[lindex [dict get $a extent] 2] + 0.3}]
    set b [leaf::finger n [dict get $switch w] [dict get $switch l] $bx $yd]

    # bridges: second piece to the mirror's source, mirror's drain to the
    # pair's sources (side b over Metal2)
    lassign [dict get $r2 bottom] rx1 ry1 rx2
    lassign [dict get $m s] sx1 sy1 sx2
    leaf::rect m1 $rx1 $y0 $rx2 $ry1
    leaf::rect m1 $sx1 $y0 $sx2 $sy1
    leaf::rect m1 $rx1 $y0 $sx2 $bridge_top
    lassign [dict get $m d] dx1 dy1 dx2
    lassign [dict get $a s] ax1 ay1 ax2 ay2
    leaf::rect m1 $dx1 $y0 $dx2 $dy1
    leaf::rect m1 $ax1 $y0 $ax2 $ay1
    leaf::rect m1 $dx1 $y0 $ax2 $bridge_top
    lassign [dict get $b s] bsx1 bsy1 bsx2 bsy2
    set jy [expr {$yd + [dict get $switch w] / 2.0}]
    leaf::via via1 m1 m2 [expr {($ax1 + $ax2) / 2.0}] $jy v h
    leaf::via via1 m1 m2 [expr {($bsx1 + $bsx2) / 2.0}] $jy v h
    leaf::rect m2 [expr {($ax1 + $ax2) / 2.0}] [expr {$jy - 0.1}] [expr {($bsx1 + $bsx2) / 2.0}] [expr {$jy + 0.1}]

    # the mirror's gate; a dummy ties it and both diffusions to GND
    lassign [dict get $m g] gx1 gy1 gx2 gy2
    if {$dummy} {
        leaf::rect m1 $sx1 [lindex [dict get $m s] 3] $sx2 $gy2
        leaf::rect m1 $sx1 $gy1 $gx1 $gy2
        lappend down [list [expr {($sx1 + $sx2) / 2.0}] GND $y0]
        lappend down [list [expr {($dx1 + $dx2) / 2.0}] GND $y0]
    } else {
        lappend up [list [dict get $m xc] [dict get $nets g] $gy2]
    }

    # the pair: drains down, gates up or onto their own drain
    foreach side {a b} finger [list $a $b] {
        lassign [dict get $nets $side] gate drain
        lassign [dict get $finger d] fx1 fy1 fx2 fy2
        lassign [dict get $finger g] px1 py1 px2 py2
        lappend down [list [expr {($fx1 + $fx2) / 2.0}] $drain $fy1]
        if {$gate eq "GND"} {
            leaf::rect m1 $fx1 $fy2 $fx2 $py2
            leaf::rect m1 $px2 $py1 $fx2 $py2
        } else {
            lappend up [list [dict get $finger xc] $gate $py2]
        }
    }

    set right [lindex [dict get $b extent] 2]
    set body_top [expr {max($top, [lindex [dict get $m extent] 3]) + 0.05}]
    dict create down $down up $up extent [list $x0 $y0 $right $body_top] \
        stack [list [expr {($bx1 + $bx2) / 2.0}]]
}

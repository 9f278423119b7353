namespace eval leaf {
    # passive device rules (um, um2)
    variable passive
    array set passive {
        mim_width      1.14
        mim_area       1.30
        mim_m5         0.60
        rppd_width     0.50
        rppd_salblock  0.50
        sal_cont       0.20
    }
}

# cap_cmim of w x l with its Metal5 corner at (x0, y0)
#
# The MIM is one mimcc contact over its whole area, so Magic's Vmim squares
# keep their 0.36 um border (MIM.d) and the TopMetal1 top plate is the MIM
# itself. The Metal5 bottom plate encloses it by 0.6 um (MIM.c). The result
# is a dict of the top plate (TopMetal1), the bottom plate (Metal5) and the
# extent.
proc cmim_unit {w l x0 y0} {
    upvar 0 leaf::passive passive
    if {$w < $passive(mim_width) || $l < $passive(mim_width)} {
        error "leaf: MIM side under $passive(mim_width) um"
    }
    if {$w * $l < $passive(mim_area)} {
        error "leaf: MIM area under $passive(mim_area) um2"
    }

    set enclosure $passive(mim_m5)
    set bottom [leaf::rect m5 $x0 $y0 \
        [expr {$x0 + $w + 2 * $enclosure}] [expr {$y0 + $l + 2 * $enclosure}]]
    set top [leaf::rect mimcc [expr {$x0 + $enclosure}] [expr {$y0 + $enclosure}] \
        [expr {$x0 + $enclosure + $w}] [expr {$y0 + $enclosure + $l}]]
    dict create top $top bottom $bottom extent $bottom
}

# length of an rppd head, once the sizes pass the rules
proc leaf::rppd_head {w l} {
    variable rule
    variable passive
    if {$w < $passive(rppd_width)} {
        error "leaf: rppd width $w under $passive(rppd_width) um"
    }
    if {$l < $passive(rppd_salblock)} {
        error "leaf: rppd length $l under $passive(rppd_salblock) um"
    }
    expr {$rule(cont_poly) + $rule(cont) + $passive(sal_cont)}
}

# rppd of width w and salicide-block length l along x, its poly corner at
# (x0, y0)
#
# Each end is a poly head with one column of square contacts 0.2 um outside
# the salicide block (Rppd.c); no ContBar is drawn, so CntB.h1 has nothing
# to check. The result is a dict of the Metal1 boxes of p (left) and m
# (right) and the extent, which is the poly.
proc rppd_unit {w l x0 y0} {
    upvar 0 leaf::rule rule
    upvar 0 leaf::passive passive
    set head [leaf::rppd_head $w $l]
    set sal1 [expr {$x0 + $head}]
    set sal2 [expr {$sal1 + $l}]
    set x2 [expr {$sal2 + $head}]
    set y2 [expr {$y0 + $w}]
    set poly [leaf::rect poly $x0 $y0 $x2 $y2]
    leaf::rect pres $sal1 $y0 $sal2 $y2

    set cy1 [expr {$y0 + $rule(cont_poly)}]
    set cy2 [expr {$y2 - $rule(cont_poly)}]
    set result [dict create extent $poly]
    foreach name {p m} cx1 [list [expr {$x0 + $rule(cont_poly)}] [expr {$sal2 + $passive(sal_cont)}]] {
        set cx2 [expr {$cx1 + $rule(cont)}]
        leaf::rect pc $cx1 $cy1 $cx2 $cy2
        dict set result $name [leaf::rect m1 [expr {$cx1 - $rule(m1_end)}] [expr {$cy1 - $rule(m1_end)}] \
            [expr {$cx2 + $rule(m1_end)}] [expr {$cy2 + $rule(m1_end)}]]
    }
    return $result
}

# rppd of width w and salicide-block length l along y, its poly corner at
# (x0, y0); the heads are as in rppd_unit. The result holds the Metal1
# boxes of the bottom and top heads and the extent.
proc rppd_column {w l x0 y0} {
    upvar 0 leaf::rule rule
    upvar 0 leaf::passive passive
    set head [leaf::rppd_head $w $l]
    set sal1 [expr {$y0 + $head}]
    set sal2 [expr {$sal1 + $l}]
    set y2 [expr {$sal2 + $head}]
    set x2 [expr {$x0 + $w}]
    set poly [leaf::rect poly $x0 $y0 $x2 $y2]
    leaf::rect pres $x0 $sal1 $x2 $sal2

    set cx1 [expr {$x0 + $rule(cont_poly)}]
    set cx2 [expr {$x2 - $rule(cont_poly)}]
    set result [dict create extent $poly]
    foreach name {bottom top} cy1 [list [expr {$y0 + $rule(cont_poly)}] [expr {$sal2 + $passive(sal_cont)}]] {
        set cy2 [expr {$cy1 + $rule(cont)}]
        leaf::rect pc $cx1 $cy1 $cx2 $cy2
        dict set result $name [leaf::rect m1 [expr {$cx1 - $rule(m1_end)}] [expr {$cy1 - $rule(m1_end)}] \
            [expr {$cx2 + $rule(m1_end)}] [expr {$cy2 + $rule(m1_end)}]]
    }
    return $result
}

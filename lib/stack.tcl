namespace eval stack {
    variable eps0 8.8541878128e-12

    # values of these keys are names, every other value is a number
    variable words {LAYER_TYPE FROM TO}
}

proc stack::itf {} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "stack: PDK_ROOT is not set" }
    file join $env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf
}

# the kit's layer stack
#
# The ITF lists the layers from the top down. Only dielectrics add height: a
# conductor stands on the dielectric listed below it and is embedded in the
# ones above, so the ITF's thickness of ox2 (1.03 um) is Metal2 (0.49 um)
# and the 0.54 um of oxide between Metal2 and Metal3. Heights are in um
# from the bottom of the stack, the substrate's surface.
proc stack::read {{file ""}} {
    if {$file eq ""} { set file [itf] }
    if {![file readable $file]} { error "stack: cannot read $file" }
    set fd [open $file]
    set text [::read $fd]
    close $fd

    set layers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "\$"} { continue }
        if {[regexp {^TECHNOLOGY\s*=\s*\S+$} $line]} { continue }
        if {![regexp {^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^\{\}]*)\}$} $line -> kind name body]} {
            error "stack: $file:$number: cannot read '$line'"
        }
        set values [dict create]
        foreach pair [regexp -all -inline {\S+} $body] {
            if {![regexp {^([A-Z_]+)=(\S+)$} $pair -> key value]} {
                error "stack: $file:$number: cannot read '$pair'"
            }
            if {$key ni $stack::words && !([string is double -strict $value] && [finite $value])} {
                error "stack: $file:$number: $key of $name is not a number: $value"
            }
            dict set values $key $value
        }
        lappend layers [list $kind $name $values $number]
    }

    # heights from the bottom up
    set height 0.0
    set conductors [dict create]
    set dielectrics {}
    set vias [dict create]
    foreach layer [lreverse $layers] {
        lassign $layer kind name values number
        switch -- $kind {
            DIELECTRIC {
                set thickness [positive $file $number $name $values THICKNESS]
                set er [positive $file $number $name $values ER]
                lappend dielectrics [dict create name $name thickness $thickness er $er bottom $height]
                set height [expr {$height + $thickness}]
            }
            CONDUCTOR {
                if {[dict exists $conductors $name]} { error "stack: $file:$number: conductor $name is listed twice" }
                dict set conductors $name [dict create \
                    thickness [positive $file $number $name $values THICKNESS] \
                    rpsq [positive $file $number $name $values RPSQ] \
                    bottom $height]
            }
            VIA {
                dict set vias $name [dict create \
                    area [positive $file $number $name $values AREA] \
                    rpv [positive $file $number $name $values RPV]]
            }
        }
    }
    if {![llength $dielectrics] || ![dict size $conductors]} { error "stack: $file holds no layer stack" }
    dict create file $file conductors $conductors dielectrics $dielectrics vias $vias
}

proc stack::finite {value} {
    expr {$value == $value && abs($value) < Inf}
}

proc stack::positive {file number name values key} {
    if {![dict exists $values $key]} { error "stack: $file:$number: $name has no $key" }
    set value [dict get $values $key]
    if {$value <= 0} { error "stack: $file:$number: $key of $name is not positive: $value" }
    return $value
}

proc stack::conductor {stack name} {
    if {![dict exists $stack conductors $name]} { error "stack: no conductor $name in [dict get $stack file]" }
    dict get $stack conductors $name
}

proc stack::via {stack name} {
    if {![dict exists $stack vias $name]} { error "stack: no via $name in [dict get $stack file]" }
    dict get $stack vias $name
}

# bottom, middle and top of a conductor (um)
proc stack::bottom {stack name} { dict get [conductor $stack $name] bottom }
proc stack::top {stack name} {
    set layer [conductor $stack $name]
    expr {[dict get $layer bottom] + [dict get $layer thickness]}
}
proc stack::middle {stack name} {
    set layer [conductor $stack $name]
    expr {[dict get $layer bottom] + [dict get $layer thickness] / 2.0}
}

# capacitance per area (F/m2) of the dielectrics between two heights, in series
proc stack::per_area {stack low high} {
    variable eps0
    if {$high <= $low} { error "stack: no dielectric between $low and $high um" }
    set sum 0.0
    set reached $low
    foreach layer [dict get $stack dielectrics] {
        set bottom [dict get $layer bottom]
        set top [expr {$bottom + [dict get $layer thickness]}]
        set part [expr {min($top, $high) - max($bottom, $low)}]
        if {$part <= 0} { continue }
        set sum [expr {$sum + $part / [dict get $layer er]}]
        set reached [expr {max($reached, min($top, $high))}]
    }
    if {$reached < $high - 1e-9} { error "stack: the dielectrics end below $high um" }
    expr {$eps0 / ($sum * 1e-6)}
}

# figures of the npn bench from the lines its deck echoes into run.log
namespace eval npn_post {
    variable number {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
}

# gummel and ft rows as lists of dicts; any line that starts like a row
# but does not parse is an error
proc npn_post::parse {text} {
    variable number
    set gummel {}
    set ft {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        switch -- $kind {
            gummel { set keys {vbe ic_dut ic_ref ib_dut ib_ref} }
            ft { set keys {vbe ic dut ref} }
            default continue
        }
        if {[llength $words] != 1 + 2 * [llength $keys]} {
            error "npn_post: bad line '$line'"
        }
        set row {}
        foreach key $keys {key_found value} [lrange $words 1 end] {
            if {$key ne $key_found || ![regexp $number $value]} {
                error "npn_post: bad line '$line'"
            }
            dict set row $key $value
        }
        lappend $kind $row
    }
    foreach {name rows} [list gummel $gummel ft $ft] {
        if {[llength $rows] < 3} { error "npn_post: [llength $rows] $name rows, 3 or more needed" }
    }
    dict create gummel $gummel ft $ft
}

# the worst relative error of the cell against the bare device, in %
proc npn_post::gummel_error {rows dut ref} {
    set worst 0.0
    foreach row $rows {
        set r [dict get $row $ref]
        if {$r <= 0} { error "npn_post: $ref of $r at vbe [dict get $row vbe]" }
        set error [expr {abs([dict get $row $dut] / $r - 1.0) * 100.0}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# the greatest of one column; a peak at either end of the sweep is no peak
proc npn_post::peak {rows key} {
    set best -1
    set value 0.0
    set k 0
    foreach row $rows {
        if {[dict get $row $key] > $value} {
            set value [dict get $row $key]
            set best $k
        }
        incr k
    }
    if {$best <= 0 || $best == [llength $rows] - 1} {
        error "npn_post: the $key sweep does not bracket its peak"
    }
    list $value [lindex $rows $best]
}

proc npn_post::figures {text} {
    set data [parse $text]
    set gummel [dict get $data gummel]
    lassign [peak [dict get $data ft] dut] dut row
    lassign [peak [dict get $data ft] ref] ref
    dict create \
        gummel_ic_dev_pct [gummel_error $gummel ic_dut ic_ref] \
        gummel_ib_dev_pct [gummel_error $gummel ib_dut ib_ref] \
        ft_peak_ghz [expr {$dut / 1e9}] \
        ft_peak_ref_ghz [expr {$ref / 1e9}] \
        ft_ratio [expr {$dut / $ref}] \
        ic_peak_ma [expr {[dict get $row ic] * 1e3}]
}

if {[info exists argv0] && [file tail $argv0] eq "npn_post.tcl"} {
    if {[catch {
        set log [file join $env(SIGNOFF_DIR) run.log]
        set channel [open $log]
        set text [read $channel]
        close $channel
        dict for {name value} [npn_post::figures $text] {
            puts [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}

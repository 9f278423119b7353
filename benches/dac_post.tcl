# differential non-linearity of the dac bench from the lines its deck
# echoes into run.log
namespace eval dac_post {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable keys {folp_ua foln_ua tail_ua}
    variable codes 16

    # TAIL falls as the code rises
    variable senses {folp 1 foln 1 tail -1}
}

# a decimal number that stays finite as a double; 1e999 would pass the
# pattern and become Inf
proc dac_post::is_number {word} {
    variable number
    expr {[regexp $number $word] && abs([scan $word %g]) <= 1.7976931348623157e308}
}

# the dac_code lines as a dict of code to a dict of output to current in
# uA, codes in order; a line that starts like one but does not parse is an
# error
proc dac_post::parse {text} {
    variable keys
    variable codes
    set rows [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match dac_code* [lindex $words 0]]} continue
        set line [string trim $line]
        if {[lindex $words 0] ne "dac_code" || [lindex $words 1] ne "code"
                || [llength $words] != 3 + 2 * [llength $keys]
                || ![regexp {^[-+]?[0-9]+$} [lindex $words 2]]} {
            error "dac_post: bad line '$line'"
        }
        set row [dict create]
        foreach key $keys {key_found value} [lrange $words 3 end] {
            if {$key ne $key_found || ![is_number $value]} {
                error "dac_post: bad line '$line'"
            }
            dict set row [string range $key 0 end-3] [scan $value %g]
        }

        # scan, as expr takes 010 for octal
        scan [lindex $words 2] %d code
        if {$code < 0 || $code >= $codes} {
            error "dac_post: code $code is outside 0..[expr {$codes - 1}] in '$line'"
        }
        if {[dict exists $rows $code]} { error "dac_post: code $code is listed twice" }
        dict set rows $code $row
    }
    set missing {}
    set ordered [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        if {[dict exists $rows $code]} {
            dict set ordered $code [dict get $rows $code]
        } else {
            lappend missing $code
        }
    }
    if {[llength $missing] == 1} { error "dac_post: no dac_code line for code $missing" }
    if {[llength $missing] > 1} { error "dac_post: no dac_code line for codes [join $missing {, }]" }
    return $ordered
}

# the DNL of one output at codes 1 to 15 in LSB, as a dict of code to value
proc dac_post::dnl {rows output} {
    variable codes
    variable senses
    set sense [dict get $senses $output]
    set last [expr {$codes - 1}]
    set first_ua [dict get $rows 0 $output]
    set last_ua [dict get $rows $last $output]
    set lsb [expr {$sense * ($last_ua - $first_ua) / $last}]
    if {$lsb <= 0} {
        set way [expr {$sense > 0 ? "rise" : "fall"}]
        error [format "dac_post: %s goes from %.6g uA at code 0 to %.6g uA at code %d: its full-scale step is %.6g uA, and it must %s" \
            $output $first_ua $last_ua $last [expr {$last_ua - $first_ua}] $way]
    }
    set out [dict create]
    for {set code 1} {$code <= $last} {incr code} {
        set step [expr {[dict get $rows $code $output] - [dict get $rows [expr {$code - 1}] $output]}]
        dict set out $code [expr {$sense * $step / $lsb - 1.0}]
    }
    return $out
}

# the least of a dict of code to DNL, as its code and value; the first
# code of a tie
proc dac_post::worst {dnls} {
    set best {}
    dict for {code value} $dnls {
        if {$best eq "" || $value < [lindex $best 1]} { set best [list $code $value] }
    }
    return $best
}

# the printed lines: the least DNL of each output, the least of all and
# where it lies
proc dac_post::report {text} {
    variable senses
    set rows [parse $text]
    set lines {}
    set least {}
    foreach output [dict keys $senses] {
        lassign [worst [dnl $rows $output]] code value
        lappend lines [format "dnl_min_%s_lsb = %.6g" $output $value]
        if {$least eq "" || $value < [lindex $least 2]} { set least [list $output $code $value] }
    }
    lassign $least output code value
    lappend lines [format "dnl_min_lsb = %.6g" $value]
    lappend lines "dac_worst output $output code $code"
    return $lines
}

proc dac_post::read_text {path} {
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } message options]} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "POSIX" ? [lindex $code end] : $message}]
        error "dac_post: cannot read $path: $reason"
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "dac_post.tcl"} {
    if {[catch {
        if {[llength $argv] > 1} { error "dac_post: one log at most: '$argv'" }
        if {[llength $argv]} {
            set log [lindex $argv 0]
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            set log [file join $env(SIGNOFF_DIR) run.log]
        } else {
            error "dac_post: SIGNOFF_DIR is not set and no log is named"
        }
        puts [join [dac_post::report [dac_post::read_text $log]] \n]
    } message]} {
        puts stderr $message
        exit 1
    }
}

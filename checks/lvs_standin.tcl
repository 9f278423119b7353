source [file join [file dirname [file normalize [info script]]] .. lib extract.tcl]

namespace eval standin {
    # signoff's lvs holds sizes to 1 %, while the deck's inductor class
    # accepts w, s and d within 5 %, so the sizes are compared here as well
    variable tolerance 0.01
}

proc standin::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "lvs stand-in: no $what at $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# cells of the rows NAME:lvs:CELL whose reason starts with 'tool:'
proc standin::cells {pending} {
    set cells {}
    foreach line [split [read_text $pending "pending list"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} { continue }
        set parts [split $key :]
        if {[llength $parts] != 3 || [lindex $parts 1] ne "lvs"} { continue }
        if {![string match tool:* $reason]} { continue }
        lappend cells [lindex $parts 2]
    }
    return [lsort -unique $cells]
}

# the deck extracts class inductor where its reader keeps inductor2, so the copy names an L element of class inductor
proc standin::schematic_copy {text} {
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [lsearch -glob $words *=*]
        if {[string match {[Xx]*} [lindex $words 0]] && $first > 1
                && [string tolower [lindex $words $first-1]] eq "inductor2"} {
            set line [join [list L[string range [lindex $words 0] 1 end] \
                {*}[lrange $words 1 $first-2] inductor {*}[lrange $words $first end]]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# inductors of a netlist in either form: nodes and sizes
proc standin::inductors {text} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* . +}} { continue }
        set first [lsearch -glob $words *=*]
        if {$first < 0} { set first [llength $words] }
        if {[string tolower [lindex $words $first-1]] ne "inductor"} { continue }
        set sizes [dict create]
        foreach word [lrange $words $first end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> name value]} {
                error "lvs stand-in: cannot read '$word' in '$line'"
            }
            dict set sizes [string tolower $name] [list [extract::value $value] $value]
        }
        lappend found [dict create nodes [lrange $words 1 $first-2] sizes $sizes]
    }
    return $found
}

# every size of each schematic inductor against the extracted device on the
# same nodes
proc standin::compare {schematic extracted} {
    variable tolerance
    set problems {}
    set unpaired $extracted
    foreach device $schematic {
        set nodes [dict get $device nodes]
        set index -1
        for {set i 0} {$i < [llength $unpaired]} {incr i} {
            if {[dict get [lindex $unpaired $i] nodes] eq $nodes} { set index $i; break }
        }
        if {$index < 0} {
            lappend problems "no extracted inductor on $nodes"
            continue
        }
        set twin [dict get [lindex $unpaired $index] sizes]
        set unpaired [lreplace $unpaired $index $index]
        dict for {name given} [dict get $device sizes] {
            if {![dict exists $twin $name]} {
                lappend problems "the inductor on $nodes has no extracted $name"
                continue
            }
            lassign $given value text
            lassign [dict get $twin $name] drawn drawn_text
            if {abs($value - $drawn) > $tolerance * abs($drawn)} {
                lappend problems "$name of the inductor on $nodes is $text in the schematic and $drawn_text in the layout"
            }
        }
    }
    foreach device $unpaired {
        lappend problems "an extracted inductor on [dict get $device nodes] has no schematic twin"
    }
    return $problems
}

# the deck's verdict in its log
proc standin::verdict {log} {
    set text [read_text $log "deck log"]
    set match [string match "*Congratulations! Netlists match.*" $text]
    set mismatch [string match "*Netlists don't match*" $text]
    if {$match && $mismatch} { error "lvs stand-in: $log says both match and mismatch" }
    if {$match} { return match }
    if {$mismatch} { return mismatch }
    error "lvs stand-in: $log has no verdict"
}

proc standin::deck {} {
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set deck [file join $root ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    if {![file isfile $deck]} { error "lvs stand-in: no LVS deck at $deck" }
    return $deck
}

# one flat run of the deck in its own folder; returns the deck's seconds
proc standin::run {cell gds netlist folder} {
    global env
    set schematic [read_text $netlist "schematic netlist"]
    if {![file isfile $gds]} { error "lvs stand-in: no layout at $gds" }
    set deck [deck]
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder $cell.spice]
    set fd [open $copy w]
    puts -nonewline $fd [schematic_copy $schematic]
    close $fd

    set start [clock milliseconds]
    set output [file join $folder run_lvs.txt]
    if {[catch {exec $python $deck --layout=[file normalize $gds] --netlist=[file normalize $copy] \
            --run_dir=[file normalize $folder] --run_mode=flat --topcell=$cell > $output 2>@1}]} {
        error "lvs stand-in: the deck did not run on $cell (see $output)"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set name [lindex [split [file tail $gds] .] 0]
    set log [file join $folder $name.log]
    if {[verdict $log] ne "match"} { error "lvs stand-in: the kit's deck does not match $cell (see $log)" }

    set extracted [read_text [file join $folder ${name}_extracted.cir] "extracted netlist"]
    set problems [compare [inductors [schematic_copy $schematic]] [inductors $extracted]]
    if {[llength $problems]} {
        error "lvs stand-in: $cell: [join $problems {; }] (1 % allowed)"
    }
    return $seconds
}

if {[info script] eq $::argv0} {
    if {$argc != 2} {
        puts stderr "usage: tclsh checks/lvs_standin.tcl PENDING BUILD"
        exit 2
    }
    lassign $argv pending build
    if {[catch {standin::cells $pending} cells]} {
        puts stderr $cells
        exit 1
    }
    if {![llength $cells]} { puts "lvs stand-in: no lvs row of $pending is a tool fault" }

    set failed 0
    foreach cell $cells {
        set gds [file join $build gds $cell.gds]
        set folder [file join $build lvs $cell]
        if {[catch {standin::run $cell $gds [file join netlist $cell.spice] $folder} seconds]} {
            puts stderr $seconds
            incr failed
        } else {
            puts [format "lvs stand-in: %s matches the kit's deck, sizes within 1 %% (%.1f s)" $cell $seconds]
        }
    }
    exit [expr {$failed > 0}]
}

# the tune bench's deck, written from the core's netlist
namespace eval tune_deck {
    variable codes 16
    variable bench {vcc vcc gnd 0 tail tail folp folp foln foln outp outp outn outn}
    variable terminals {npn13g2 {c b e s} sg13_lv_nmos {d g s b} sg13_lv_pmos {d g s b}}
    variable passive {inductor2 cap_cmim cap_rfcmim rppd rsil rhigh}
    variable dac {tail folp foln}
}

# the cards of a netlist, continuations joined, comments dropped
proc tune_deck::cards {text} {
    set cards {}
    foreach line [split [string map {\r {}} $text] \n] {
        set line [string trim [regsub {\s+(\$\s|;).*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} { error "tune_deck: the netlist opens with a continuation" }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# pins, nets and measured devices of .subckt vco_core: each device a dict
# of name, model and its terminals to their nets, all in lower case
proc tune_deck::cell {text} {
    variable terminals
    variable passive
    variable dac
    set depth 0
    set found 0
    set pins {}
    set nets {}
    set devices {}
    set names {}
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $card] =]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$depth && $found == 1} { error "tune_deck: vco_core holds a .subckt" }
            incr depth
            if {[lindex $words 1] ne "vco_core"} continue
            if {$found} { error "tune_deck: vco_core is defined twice" }
            set found 1
            foreach word [lrange $words 2 end] {
                if {$word eq "params:" || [string match *=* $word]} break
                if {$word in $pins} { error "tune_deck: vco_core has the pin $word twice" }
                lappend pins $word
            }
            continue
        }
        if {$first eq ".ends"} {
            if {!$depth} { error "tune_deck: an .ends without a .subckt" }
            incr depth -1
            if {$found == 1 && !$depth} { set found 2 }
            continue
        }
        if {$found != 1} continue
        if {[string index $first 0] eq "."} {
            if {$first eq ".param"} continue
            error "tune_deck: vco_core holds '$card'"
        }

        # instances
        if {$first in $names} { error "tune_deck: vco_core has $first twice" }
        lappend names $first
        set letter [string index $first 0]
        if {$letter in {r c l v i}} {
            if {[llength $words] < 3} { error "tune_deck: '$card' has no two nodes" }
            lappend nets {*}[lrange $words 1 2]
            continue
        }
        if {$letter ne "x"} { error "tune_deck: vco_core holds $first, which the deck cannot measure" }
        set plain [lsearch -all -inline -not -regexp [lrange $words 1 end] {=|^params:$}]
        if {[llength $plain] < 2} { error "tune_deck: '$card' names no model" }
        set model [lindex $plain end]
        set ends [lrange $plain 0 end-1]
        lappend nets {*}$ends
        if {$model in $passive} continue
        if {![dict exists $terminals $model]} {
            error "tune_deck: $first is a $model, which the deck cannot measure"
        }
        set wanted [dict get $terminals $model]
        if {[llength $ends] != [llength $wanted]} {
            error "tune_deck: $first has [llength $ends] terminals, not the [llength $wanted] of $model"
        }
        set name [string range $first 1 end]
        if {![regexp {^[a-z0-9_]+$} $name]} { error "tune_deck: $first cannot name vectors" }
        if {$name in [lmap output $dac { string cat dac_ $output }]} {
            error "tune_deck: $first takes the name of a DAC output"
        }
        set map {}
        foreach terminal $wanted net $ends { lappend map $terminal $net }
        lappend devices [dict create name $name model $model nets $map]
    }
    if {!$found} { error "tune_deck: the netlist has no .subckt vco_core" }
    if {$found == 1} { error "tune_deck: .subckt vco_core has no .ends" }
    dict create pins $pins nets [lsort -unique $nets] devices $devices
}

# the bench's node of a net of the core; empty for ground
proc tune_deck::node {pins net} {
    variable bench
    if {$net eq "0"} { return "" }
    if {$net in $pins} {
        set node [dict get $bench $net]
        return [expr {$node eq "0" ? "" : $node}]
    }
    if {![regexp {^[a-z0-9_]+$} $net]} { error "tune_deck: the net $net cannot be probed by name" }
    return xdut.$net
}

# the wave a - b, or 0 where both are one node
proc tune_deck::difference {pins a b} {
    set high [node $pins $a]
    set low [node $pins $b]
    if {$high eq $low} { return 0 }
    if {$low eq ""} { return "v($high)" }
    if {$high eq ""} { return "-v($low)" }
    return "v($high) - v($low)"
}

# lines that measure the maximum of a wave into name, or set it to 0
proc tune_deck::peak {name wave vector} {
    if {$wave eq "0"} { return [list "  let $name = 0"] }
    list "  let $vector = $wave" "  meas tran $name max $vector"
}

# the three junctions of an npn13G2: Vc - Ve, Vb - Vc and Ve - Vb
proc tune_deck::junctions {pins device} {
    set nets [dict get $device nets]
    set name [dict get $device name]
    set lines {}
    foreach {prefix high low suffix} {vce c e ce vbc b c bc veb e b eb} {
        lappend lines {*}[peak ${prefix}_$name [difference $pins [dict get $nets $high] [dict get $nets $low]] \
            w_${name}_$suffix]
    }
    return $lines
}

# every pair of terminals on two nodes, each once, named by the first
# pair of terminals that spans them
proc tune_deck::pairs {pins nets} {
    set pairs {}
    set seen {}
    set terminals [dict keys $nets]
    foreach a $terminals {
        foreach b [lrange $terminals [lsearch $terminals $a]+1 end] {
            set wave [difference $pins [dict get $nets $a] [dict get $nets $b]]
            if {$wave eq "0"} continue
            set key [lsort [list [node $pins [dict get $nets $a]] [node $pins [dict get $nets $b]]]]
            if {$key in $seen} continue
            lappend seen $key
            lappend pairs $a$b $wave
        }
    }
    return $pairs
}

# the largest |V| between two terminals of a thin-oxide device
proc tune_deck::oxide {pins name nets} {
    set pairs [pairs $pins $nets]
    if {![llength $pairs]} { return [list "  let lv_$name = 0"] }
    set lines {}
    set picks {}
    foreach {pair wave} $pairs {
        lappend lines "  let w_${name}_$pair = $wave" \
            "  meas tran hi_${name}_$pair max w_${name}_$pair" \
            "  meas tran lo_${name}_$pair min w_${name}_$pair"
        lappend picks hi_${name}_$pair -lo_${name}_$pair
    }
    lappend lines {*}[pick pairs_$name lv_$name $picks]
}

# the largest of some scalars, as one of them to the last digit
proc tune_deck::pick {list name scalars} {
    set lines [list "  let $list = vector([llength $scalars])"]
    set k 0
    foreach scalar $scalars {
        lappend lines "  let $list\[$k\] = $scalar"
        incr k
    }
    lappend lines "  let $name = vecmax($list)"
}

proc tune_deck::deck {text path} {
    variable codes
    variable bench
    variable dac
    set cell [cell $text]
    set pins [dict get $cell pins]
    set devices [dict get $cell devices]

    # pins and tank
    foreach pin $pins {
        if {![dict exists $bench $pin]} {
            error "tune_deck: vco_core has a pin [string toupper $pin] that the bench does not drive"
        }
    }
    foreach pin [dict keys $bench] {
        if {$pin ni $pins} { error "tune_deck: vco_core has no pin [string toupper $pin]" }
    }
    foreach net {tp tn} {
        if {$net ni [dict get $cell nets] || $net in $pins} {
            error "tune_deck: vco_core has no tank node [string toupper $net]"
        }
    }
    set npn {}
    set lv {}
    foreach device $devices {
        if {[dict get $device model] eq "npn13g2"} { lappend npn $device } else { lappend lv $device }
    }
    if {![llength $npn]} { error "tune_deck: vco_core holds no npn13G2" }
    set dut [lmap pin $pins { dict get $bench $pin }]
    set all {}
    for {set code 0} {$code < $codes} {incr code} { lappend all $code }

    set lines [list \
        "vco_core tune: frequency, swing, supply current and device stress at every code" \
        "* generated by tclsh tools/tune_deck.tcl $path > benches/tune.sp, not to be edited" \
        "" \
        "* the DAC's three outputs are ideal sinks until tune_dac exists; ctail" \
        "* stands for the capacitance of its drains on TAIL, none unless a run sets it" \
        ".param iu=66.7u n0=7 nt=41 code=0 ctail=0" \
        ".param v0={vdd} kick=1m kick_at=0.1n kick_width=100p" \
        "" \
        "Vcc vcc 0 dc {vdd} pwl(0 {v0} 1n {vdd})" \
        "Xdut [join $dut] vco_core" \
        "It tail 0 {(nt - 2 * code) * iu}" \
        "Ip folp 0 {(n0 + code) * iu}" \
        "In foln 0 {(n0 + code) * iu}" \
        "Ctail tail 0 {ctail}" \
        "" \
        "* 50 ohm loads to VCC, with current probes" \
        "Vlp vcc lp 0" \
        "Rlp lp outp 50" \
        "Vln vcc ln 0" \
        "Rln ln outn 50" \
        "" \
        "* charge across the tank: about 100 fC for the code runs, 1 fC for start-up" \
        "Ik xdut.tp xdut.tn pulse(0 {kick} {kick_at} 1p 1p {kick_width} 1)" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option noinit" \
        "" \
        "* settled window of each code: 6 to 9 ns, written at 0.5 ps" \
        "foreach c [join $all]" \
        "  alterparam code = \$c" \
        "  reset" \
        "  tran 0.5p 9n 6n" \
        "  meas tran icc avg i(vcc)" \
        "  let icc_ma = -icc * 1e3" \
        "" \
        "  * every npn13G2 of vco_core: the peaks of Vce, Vbc and reverse Vbe"]

    # code runs
    foreach device $npn {
        set name [dict get $device name]
        lappend lines {*}[junctions $pins $device] \
            "  echo \"tune_device code \$c dev $name vce_v \$&vce_$name vbc_v \$&vbc_$name vbe_rev_v \$&veb_$name\""
    }
    lappend lines "" \
        "  * every sg13_lv device, and the DAC's drains at its three outputs," \
        "  * whose sources sit at ground"
    foreach device $lv {
        set name [dict get $device name]
        lappend lines {*}[oxide $pins $name [dict get $device nets]] \
            "  echo \"tune_lv code \$c dev $name lv_v \$&lv_$name\""
    }
    foreach output $dac {
        lappend lines {*}[oxide $pins dac_$output [dict create d $output s gnd]] \
            "  echo \"tune_lv code \$c dev dac_$output lv_v \$&lv_dac_$output\""
    }
    lappend lines "" "  * troughs of the DAC's outputs"
    foreach output $dac { lappend lines "  meas tran low_$output min v($output)" }
    lappend lines \
        "  echo \"tune_node code \$c tail_min_v \$&low_tail fol_min_v \$&low_folp\"" \
        "  echo \"tune_trough code \$c tail_min_v \$&low_tail folp_min_v \$&low_folp foln_min_v \$&low_foln\"" \
        "" \
        "  * the worst of every device is picked whole, so that the line" \
        "  * below repeats one of the device lines to the digit"
    foreach {list name prefix} {stress_vce worst_vce vce stress_vbc worst_vbc vbc stress_veb worst_veb veb} {
        lappend lines {*}[pick $list $name [lmap device $npn { string cat ${prefix}_ [dict get $device name] }]]
    }
    set oxides [concat [lmap device $lv { dict get $device name }] [lmap output $dac { string cat dac_ $output }]]
    lappend lines {*}[pick stress_lv worst_lv [lmap name $oxides { string cat lv_ $name }]] \
        "  echo \"tune_code \$c icc_ma \$&icc_ma vce_v \$&worst_vce vbc_v \$&worst_vbc vbe_rev_v \$&worst_veb lv_v \$&worst_lv\"" \
        "" \
        "  let vdiff = v(xdut.tp) - v(xdut.tn)" \
        "  let ioutp = i(vlp)" \
        "  let ioutn = i(vln)" \
        "  linearize vdiff ioutp ioutn" \
        "  wrdata tune_code_{\$c}.txt vdiff ioutp ioutn" \
        "end" \
        "" \
        "* start-up from a supply ramp and a 1 fC kick at 1 ns" \
        "alterparam v0 = 0" \
        "alterparam kick = 0.1m" \
        "alterparam kick_at = 1n" \
        "alterparam kick_width = 10p" \
        "foreach c 0 [expr {$codes - 1}]" \
        "  alterparam code = \$c" \
        "  reset" \
        "  tran 1p 25n uic" \
        "" \
        "  * the peak Vce of every npn13G2 while the supply comes up, which the" \
        "  * rows do not judge"

    # start-ups
    foreach device $npn {
        set name [dict get $device name]
        set nets [dict get $device nets]
        lappend lines {*}[peak up_$name [difference $pins [dict get $nets c] [dict get $nets e]] w_${name}_ce]
    }
    lappend lines {*}[pick stress_up worst_up [lmap device $npn { string cat up_ [dict get $device name] }]] \
        "  meas tran low_tail min v(tail)" \
        "  echo \"tune_startup code \$c vce_v \$&worst_up tail_min_v \$&low_tail\"" \
        "  let vdiff = v(xdut.tp) - v(xdut.tn)" \
        "  linearize vdiff" \
        "  wrdata tune_start_{\$c}.txt vdiff" \
        "end" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "tune_deck.tcl"} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : "netlist/vco_core.spice"}]
    if {[llength $argv] > 1} {
        puts stderr "tune_deck: one netlist, not [llength $argv] arguments"
        exit 1
    }
    if {[catch {
        if {[catch {
            set channel [open $path]
            set text [read $channel]
            close $channel
        } message options]} {
            set code [dict get $options -errorcode]
            error "tune_deck: cannot read $path: [expr {[lindex $code 0] eq "POSIX" ? [lindex $code end] : $message}]"
        }
        puts -nonewline [tune_deck::deck $text $path]
    } message]} {
        puts stderr $message
        exit 1
    }
}

# usage: tclsh tools/spiral_model.tcl OUTPUT
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spiral stack current greenhouse} { source $root/lib/$part.tcl }
set spiral::dry 1

# design frequency of the skin depth, and the substrate's resistivity
# (50 ohm cm, SG13G2 process specification, section 2.13)
set frequency 10e9
set resistivity 0.5

proc fail {message} {
    puts stderr "spiral_model: $message"
    exit 1
}

if {[llength $argv] != 1} { fail "usage: tclsh tools/spiral_model.tcl OUTPUT" }
set output [lindex $argv 0]

if {[catch {
    set stack [stack::read]
    set entries {}
    dict for {cell parameters} $spiral::cells {
        set geometry [spiral_oct {*}[dict values $parameters]]
        set model [greenhouse::model $geometry $stack $frequency $resistivity]
        lappend entries [list $cell $parameters [dict get $geometry sizes] $model]
    }
    set text [greenhouse::library $entries tools/spiral_model.tcl]
} message]} {
    fail $message
}

set fd [open $output.partial w]
puts -nonewline $fd $text
close $fd
file rename -force $output.partial $output

# the datasheet's figures
foreach entry $entries {
    lassign $entry cell parameters sizes model
    puts [format "%-14s Ls %.4g nH  Rs %.4g ohm  Rdc %.4g ohm (vias %.3g)  Rskin %.4g ohm  Lskin %.4g pH  L1 %.4g nH" \
        $cell [expr {[dict get $model ls] * 1e9}] [dict get $model rs] [dict get $model rdc] [dict get $model vias] \
        [dict get $model rskin] [expr {[dict get $model lskin] * 1e12}] [expr {[dict get $model l1] * 1e9}]]
    puts [format "%-14s Cs %.4g fF  Cox %.4g fF (open %.4g)  Rsh %.4g mohm  Csh %.4g fF  Rsi %.4g ohm  Csi %.4g fF" \
        $cell [expr {[dict get $model cs] * 1e15}] [expr {[dict get $model cox] * 1e15}] \
        [expr {[dict get $model cox_open] * 1e15}] [expr {[dict get $model rsh] * 1e3}] \
        [expr {[dict get $model csh] * 1e15}] [dict get $model rsi] [expr {[dict get $model csi] * 1e15}]]
    foreach f {1e9 5e9 10e9} {
        lassign [greenhouse::inductive $model $f] inductance q
        puts [format "%-14s %5.1f GHz  Im(Z)/w %.4g nH  Q %.3g" $cell [expr {$f / 1e9}] [expr {$inductance * 1e9}] $q]
    }
    puts [format "%-14s self-resonance %.4g GHz" $cell [expr {[greenhouse::resonance $model] / 1e9}]]
}

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches npn_post.tcl]

set channel [open [file join $root tests cases npn_run.txt]]
set good [read $channel]
close $channel

proc variant {map} {
    set text [string map $map $::good]
    if {$text eq $::good} { error "variant: the map changes nothing" }
    return $text
}

proc rounded {figures} {
    set out {}
    dict for {name value} $figures { lappend out $name [format %.4g $value] }
    return $out
}

test npn-post-1.1 "figures of a real run" -body {
    rounded [npn_post::figures $good]
} -result {gummel_ic_dev_pct 0 gummel_ib_dev_pct 0 ft_peak_ghz 336.9 ft_peak_ref_ghz 352.9 ft_ratio 0.9549 ic_peak_ma 2.585}

test npn-post-1.2 "a later, higher fT of the cell is the peak" -body {
    dict get [rounded [npn_post::figures [variant {"dut 3.35934E+11" "dut 3.40000E+11"}]]] ft_peak_ghz
} -result 340

test npn-post-1.3 "an earlier, higher fT of the cell is the peak" -body {
    dict get [rounded [npn_post::figures [variant {"dut 3.30869E+11" "dut 3.40000E+11"}]]] ft_peak_ghz
} -result 340

test npn-post-1.4 "the current at the cell's own peak" -body {
    dict get [rounded [npn_post::figures [variant {"dut 3.30869E+11" "dut 3.40000E+11"}]]] ic_peak_ma
} -result 2.033

test npn-post-1.5 "the worst collector error, late in the sweep" -body {
    dict get [rounded [npn_post::figures [variant {"ic_dut 0.00144962" "ic_dut 0.00159458"}]]] gummel_ic_dev_pct
} -result 10

test npn-post-1.6 "the worst collector error, early in the sweep, over a smaller late one" -body {
    set text [variant {"ic_dut 5.59421E-07" "ic_dut 4.47537E-07" "ic_dut 0.00144962" "ic_dut 0.00159458"}]
    dict get [rounded [npn_post::figures $text]] gummel_ic_dev_pct
} -result 20

test npn-post-1.7 "the worst base error" -body {
    dict get [rounded [npn_post::figures [variant {"ib_dut 5.10673E-09" "ib_dut 4.59606E-09"}]]] gummel_ib_dev_pct
} -result 10

test npn-post-2.1 "a peak at the end of the sweep" -body {
    npn_post::figures [variant {"dut 2.21196E+11" "dut 4.00000E+11"}]
} -returnCodes error -result {npn_post: the dut sweep does not bracket its peak}

test npn-post-2.2 "a peak at the start of the sweep" -body {
    npn_post::figures [variant {"ref 1.25548E+11" "ref 4.00000E+11"}]
} -returnCodes error -result {npn_post: the ref sweep does not bracket its peak}

test npn-post-2.3 "no fT rows" -body {
    npn_post::figures [regsub -all -line {^ft .*$} $good {}]
} -returnCodes error -result {npn_post: 0 ft rows, 3 or more needed}

test npn-post-2.4 "no Gummel rows" -body {
    npn_post::figures [regsub -all -line {^gummel .*$} $good {}]
} -returnCodes error -result {npn_post: 0 gummel rows, 3 or more needed}

test npn-post-2.5 "a word for a number" -body {
    npn_post::figures [variant {"ic 0.00153644" "ic none"}]
} -returnCodes error -match glob -result {npn_post: bad line 'ft vbe 0.9 ic none*}

test npn-post-2.6 "a row cut short" -body {
    npn_post::figures [variant {" ib_ref 5.10673E-09" ""}]
} -returnCodes error -match glob -result {npn_post: bad line 'gummel vbe 0.7 *}

test npn-post-2.7 "a key out of place" -body {
    npn_post::figures [variant {"gummel vbe 0.75 ic_dut" "gummel vbe 0.75 ib_dut"}]
} -returnCodes error -match glob -result {npn_post: bad line 'gummel vbe 0.75 ib_dut*}

test npn-post-2.8 "a bare device with no current" -body {
    npn_post::figures [variant {"ic_ref 3.68744E-06" "ic_ref 0"}]
} -returnCodes error -result {npn_post: ic_ref of 0 at vbe 0.7}

test npn-post-2.9 "an empty log" -body {
    npn_post::figures ""
} -returnCodes error -result {npn_post: 0 gummel rows, 3 or more needed}

test npn-post-3.1 "a missing run.log fails the script" -body {
    set dir [file join $root tests cases no_such_run]
    list [catch {exec env SIGNOFF_DIR=$dir tclsh [file join $root benches npn_post.tcl]} message] $message
} -match glob -result {1 {couldn't open *run.log*}}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies dac_noise.tcl]

# run_tt.txt and run_tt_kfile.txt are ngspice's logs of the deck on the
# tune_dac cell at tt, the second with kfile_good.txt, and tables_tt.rst is
# the study's tables of the first; they were recorded while the deck still
# swept in 5 mV steps and held the dummy and spare leaves, and the tests
# read only their form and the figures in them
namespace eval dac_case {
    variable cases [file join $::root tests cases dac_noise]
    variable good [dac_noise::read_text [file join $cases run_tt.txt] "the log"]
    variable folders {}
}

proc dac_case::variant {map} {
    variable good
    set text [string map $map $good]
    if {$text eq $good} { error "variant: the map changes nothing" }
    return $text
}

proc dac_case::folder {} {
    variable folders
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend folders $path
    return $path
}

proc dac_case::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a stand-in for ngspice: prints TEXT and exits with STATUS
proc dac_case::fake {text {status 0}} {
    set folder [folder]
    write [file join $folder log.txt] $text
    set script [file join $folder fake.sh]
    write $script "cat '[file join $folder log.txt]'\nexit $status\n"
    list sh $script
}

# run the driver on a stand-in, with the real corner and deck
proc dac_case::run {command args} {
    set saved $dac_noise::ngspice
    set dac_noise::ngspice $command
    catch {dac_noise::run {*}$args} result options
    set dac_noise::ngspice $saved
    return -options $options $result
}

proc dac_case::comply {command args} {
    set saved $dac_noise::ngspice
    set dac_noise::ngspice $command
    catch {dac_noise::compliance {*}$args} result options
    set dac_noise::ngspice $saved
    return -options $options $result
}

# the value of one namespace variable changed for SCRIPT
proc dac_case::with {name value script} {
    set saved [set $name]
    set $name $value
    catch {uplevel 1 $script} result options
    set $name $saved
    return -options $options $result
}

proc dac_case::point_line {code} {
    variable good
    lindex [regexp -inline -line "^dac_point code $code .*\$" $good] 0
}

proc dac_case::summary {results} {
    lmap code {0 8 15} {
        list $code [format %.1f [dict get $results $code dac_noise lbias_dbc]] \
            [format %.4f [dict get $results $code dac_dc tail_ratio]] \
            [format %.3f [dict get $results $code dac_compliance tail_1pct_v]]
    }
}

testConstraint ngspice [expr {[auto_execok ngspice] ne ""
    && [file isdirectory [file join $dac_noise::kit libs.tech ngspice models]]}]

# the log

test dac-noise-1.1 "figures of a real run" -body {
    dac_case::summary [dac_noise::parse $dac_case::good]
} -result {{0 -103.8 0.9998 0.484} {8 -100.2 1.0003 0.507} {15 -97.2 1.0013 0.532}}

test dac-noise-1.2 "the sensitivities that the deck ran with" -body {
    set results [dac_noise::parse $dac_case::good]
    list [dict get $results 15 dac_noise kt_hz_per_a] [dict get $results 15 dac_noise kf_hz_per_a]
} -result {-313000000000.0 790000000000.0}

test dac-noise-1.3 "a word for a number" -body {
    dac_noise::parse [dac_case::variant {"folp_pa 12.2063" "folp_pa none"}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_noise code 8 kt_hz_per_a *folp_pa none*}

test dac-noise-1.4 "a line cut short, as ngspice echoes a missing vector" -body {
    dac_noise::parse [dac_case::variant {"common_pa 8.5009" "common_pa "}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_noise code 8 *}

test dac-noise-1.5 "a missing code" -body {
    dac_noise::parse [regsub -line {^dac_noise code 8 .*$} $dac_case::good {}]
} -returnCodes error -result {dac_noise: no dac_noise line for code 8}

test dac-noise-1.6 "a code that was not asked for" -body {
    dac_noise::parse [dac_case::variant {"dac_dc code 8" "dac_dc code 7"}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_dc code 7 *': code 7 is not one of 0 8 15}

test dac-noise-1.7 "a code written with a leading zero" -body {
    dac_noise::parse [dac_case::variant {"dac_dc code 8" "dac_dc code 08"}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_dc code 08 *}

test dac-noise-1.8 "a result line twice" -body {
    set line [lindex [regexp -inline -line {^dac_dc code 15 .*$} $dac_case::good] 0]
    dac_noise::parse "$dac_case::good\n$line"
} -returnCodes error -result {dac_noise: two dac_dc lines for code 15}

test dac-noise-1.9 "an ngspice error" -body {
    dac_noise::parse [dac_case::variant {"No. of Data Rows : 81" "Error: no such vector tail_error"}]
} -returnCodes error -result {dac_noise: ngspice: Error: no such vector tail_error}

test dac-noise-1.10 "an ngspice error glued to its progress line" -body {
    dac_noise::parse [dac_case::variant {" Reference value :  1.28000e+00" " Reference value :  1.28000e+00Error: indexing a scalar"}]
} -returnCodes error -match glob -result {dac_noise: ngspice: Reference value : * 1.28000e+00Error: indexing a scalar}

test dac-noise-1.11 "a number past the range of a double" -body {
    dac_noise::parse [dac_case::variant {"fm_hz 13.8093" "fm_hz 9e999"}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_noise code 8 *}

test dac-noise-1.12 "a misspelt result line" -body {
    dac_noise::parse [dac_case::variant {"dac_compliance code 0" "dac_complaince code 0"}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_complaince code 0 *}

test dac-noise-1.13 "a noise density of zero" -body {
    dac_noise::parse [dac_case::variant {"common_pa 0.779579" "common_pa 0"}]
} -returnCodes error -result {dac_noise: code 0: common_pa of 0.0}

test dac-noise-1.14 "a current far from its units" -body {
    dac_noise::parse [dac_case::variant {"folp_ratio 1.03723 " "folp_ratio 0.857 "}]
} -returnCodes error -result {dac_noise: code 8: folp_ratio of 0.857}

test dac-noise-1.15 "an L_bias that does not follow from the sum's noise" -body {
    dac_noise::parse [dac_case::variant {"lbias_dbc -100.207" "lbias_dbc -102.207"}]
} -returnCodes error -result {dac_noise: code 8: lbias_dbc of -102.207 does not follow from the noise density}

test dac-noise-1.16 "an empty log" -body {
    dac_noise::parse ""
} -returnCodes error -result {dac_noise: no dac_units line for code 0}

# the 1 % points of every code

test dac-noise-1.17 "the points of a real run, at the study's codes as in its compliance lines" -body {
    set results [dac_noise::parse $dac_case::good]
    list [lmap code {0 1 7 14 15} {dict get $results $code dac_point tail_1pct_v}] \
        [expr {[dict get $results 8 dac_point] eq [dict filter [dict get $results 8 dac_compliance] key *_1pct_v]}]
} -result {{0.483821 0.487184 0.50408 0.527012 0.531742} 1}

test dac-noise-1.18 "a word for a number in a point line" -body {
    dac_noise::parse [dac_case::variant {"folp_1pct_v 0.564067" "folp_1pct_v high"}]
} -returnCodes error -result {dac_noise: bad line 'dac_point code 1 tail_1pct_v 0.487184 folp_1pct_v high foln_1pct_v 0.564067'}

test dac-noise-1.19 "a point line cut short" -body {
    dac_noise::parse [dac_case::variant {"folp_1pct_v 0.564067 foln_1pct_v 0.564067" "folp_1pct_v 0.564067 foln_1pct_v"}]
} -returnCodes error -result {dac_noise: bad line 'dac_point code 1 tail_1pct_v 0.487184 folp_1pct_v 0.564067 foln_1pct_v'}

test dac-noise-1.20 "a code without its point line" -body {
    dac_noise::parse [dac_case::variant [list "[dac_case::point_line 9]\n" ""]]
} -returnCodes error -result {dac_noise: no dac_point line for code 9}

test dac-noise-1.21 "a point line twice" -body {
    dac_noise::parse "$dac_case::good\n[dac_case::point_line 3]"
} -returnCodes error -result {dac_noise: two dac_point lines for code 3}

test dac-noise-1.22 "a point line of code 16" -body {
    dac_noise::parse [dac_case::variant {"dac_point code 15" "dac_point code 16"}]
} -returnCodes error -result {dac_noise: bad line 'dac_point code 16 tail_1pct_v 0.531742 folp_1pct_v 0.574356 foln_1pct_v 0.574356': code 16}

test dac-noise-1.23 "a point at 0 V or below fails, one just above passes" -body {
    lmap value {0 -0.001 1e-9} {
        catch {dac_noise::parse_points [dac_case::variant [list "foln_1pct_v 0.572051" "foln_1pct_v $value"]]} message
        expr {[string match "dac_noise: *" $message] ? $message : [dict get $message 5 foln_1pct_v]}
    }
} -result {{dac_noise: code 5: foln_1pct_v of 0.0} {dac_noise: code 5: foln_1pct_v of -0.001} 1e-9}

test dac-noise-1.24 "a point just past the range of a double" -body {
    lmap value {1.8e308 1.7e308} {
        catch {dac_noise::parse_points [dac_case::variant [list "tail_1pct_v 0.493181" "tail_1pct_v $value"]]} message
        expr {[string match "dac_noise: *" $message] ? $message : [dict get $message 3 tail_1pct_v]}
    }
} -result {{dac_noise: bad line 'dac_point code 3 tail_1pct_v 1.8e308 folp_1pct_v 0.569742 foln_1pct_v 0.569742'} 1.7e+308}

test dac-noise-1.25 "an output that stays within 1 % down to the end of its sweep" -body {
    dac_noise::parse [dac_case::variant {"tail_1pct_v 0.495952" "tail_1pct_v none"}]
} -returnCodes error -result {dac_noise: code 4: no tail_1pct_v; the output stays within 1 % of its current down to the end of its sweep}

test dac-noise-1.26 "a point line with a misspelt key, or none under another key" -body {
    lmap map {
        {"dac_point code 6 tail_1pct_v" "dac_point code 6 tail_1pc_v"}
        {"dac_point code 6 tail_1pct_v 0.501376" "dac_point code 6 tail_1pct_v 0.501376 extra none"}
    } {
        catch {dac_noise::parse_points [dac_case::variant $map]} message
        string match "dac_noise: bad line 'dac_point code 6 *" $message
    }
} -result {1 1}

test dac-noise-1.27 "a nodeset on a node that the deck does not have" -body {
    dac_noise::parse "$dac_case::good\nWarning : Nodeset on non-existent node - x1.gref, ignored"
} -returnCodes error -result {dac_noise: ngspice: Warning : Nodeset on non-existent node - x1.gref, ignored}

# the sensitivities

test dac-noise-2.1 "a good kfile" -body {
    dac_noise::read_kfile [file join $dac_case::cases kfile_good.txt]
} -result {0 {-313000000000 790000000000} 8 {-260000000000 660000000000} 15 {-215000000000 515000000000}}

test dac-noise-2.2 "a garbled kfile line" -body {
    dac_noise::read_kfile [file join $dac_case::cases kfile_garbled.txt]
} -returnCodes error -result {dac_noise: kfile line 2: bad line 'code 8 kt_hz_per_a -260e9 kf 660e9'}

test dac-noise-2.3 "a kfile without code 8" -body {
    dac_noise::read_kfile [file join $dac_case::cases kfile_missing_code.txt]
} -returnCodes error -result {dac_noise: kfile has no line for code 8}

test dac-noise-2.4 "a missing kfile" -body {
    dac_noise::read_kfile [file join $dac_case::cases no_such_kfile.txt]
} -returnCodes error -match glob -result {dac_noise: cannot read kfile */no_such_kfile.txt}

test dac-noise-2.5 "a code given twice" -body {
    dac_noise::parse_kfile "code 0 kt_hz_per_a -1e11 kf_hz_per_a 1e11\ncode 0 kt_hz_per_a -1e11 kf_hz_per_a 1e11"
} -returnCodes error -result {dac_noise: kfile line 2: code 0 given twice}

test dac-noise-2.6 "a sensitivity with the wrong sign" -body {
    dac_noise::parse_kfile "code 0 kt_hz_per_a 313e9 kf_hz_per_a 790e9"
} -returnCodes error -result {dac_noise: kfile line 1: kt must be negative and kf positive}

test dac-noise-2.7 "a code with a leading zero, a code not run, an extra word" -body {
    lmap line {
        "code 08 kt_hz_per_a -1e11 kf_hz_per_a 1e11"
        "code 7 kt_hz_per_a -1e11 kf_hz_per_a 1e11"
        "code 0 kt_hz_per_a -1e11 kf_hz_per_a 1e11 Hz/A"
        "code 0 kt_hz_per_a -inf kf_hz_per_a 1e11"
    } {
        catch {dac_noise::parse_kfile $line} message
        string match "dac_noise: kfile line 1: bad line *" $message
    }
} -result {1 1 1 1}

test dac-noise-2.8 "the sensitivities go in right after the code" -body {
    set deck "title\n.param kt=1 kf=1\n.control\nforeach c 0 8 15\n  alterparam code = \$c\n  reset\nend\n.endc"
    set text [dac_noise::compose $deck [list ".temp 27"] [dac_noise::parse_kfile "code 0 kt_hz_per_a -3e11 kf_hz_per_a 7e11\ncode 8 kt_hz_per_a -2e11 kf_hz_per_a 6e11\ncode 15 kt_hz_per_a -1e11 kf_hz_per_a 5e11"]]
    lrange [split $text \n] 0 10
} -result {title {.temp 27} {.param kt=1 kf=1} .control {foreach c 0 8 15} {  alterparam code = $c} {  if $c eq 0} {    alterparam kt = -300000000000} {    alterparam kf = 700000000000} {  end} {  if $c eq 8}}

test dac-noise-2.9 "a deck that does not set the code once" -body {
    dac_noise::compose "title\n.control\n.endc" {} {0 {-1 1} 8 {-1 1} 15 {-1 1}}
} -returnCodes error -result {dac_noise: the deck sets the code 0 times; the sensitivities need it once}

test dac-noise-2.10 "a deck with models of its own" -body {
    dac_noise::compose "title\n.lib models.lib mos_tt\n" {}
} -returnCodes error -result {dac_noise: the deck loads models of its own}

# the cell

test dac-noise-2.22 "a netlist included by a relative path is read from the root and pasted in without its inert leaves, one by an absolute path stays" -body {
    set lines [split [dac_noise::compose "title\n.include netlist/tune_dac.spice\n.include /tmp/other.spice" {}] \n]
    list [llength [lsearch -all -regexp $lines {^\.subckt tune_dac }]] \
        [llength [lsearch -all -regexp $lines {_(dummy|spare)_}]] \
        [llength [lsearch -all -regexp $lines {^XM_ref_[0-9]+ }]] \
        [lsearch -all -inline -regexp $lines {^\.include}]
} -result {1 0 3 {{.include /tmp/other.spice}}}

test dac-noise-2.27 "the inert leaves dropped are the ring of dummies and the spares, five devices each" -body {
    set text [dac_noise::read_text [file join $root netlist tune_dac.spice] "the netlist"]
    expr {[llength [split $text \n]] - [llength [dac_noise::active $text]]}
} -result [expr {5 * (($dac::rows + 2) * ($dac::cols + 2) - $dac::rows * $dac::cols + [dict get [dac::counts] spare])}]

test dac-noise-2.28 "a leaf named a dummy that reaches a live net is no inert leaf" -body {
    dac_noise::active "XSB_dummy_3 TAIL GND GND GND sg13_lv_nmos w=3.0e-6 l=0.13e-6 ng=1 m=1"
} -returnCodes error -result "dac_noise: XSB_dummy_3 is named inert but reaches TAIL"

test dac-noise-2.29 "a dummy's degeneration, between GND and its own middle node, is inert" -body {
    dac_noise::active "XRA_dummy_3 J_dummy_3 GND GND rppd w=1.0e-6 l=7.0e-6 m=1 b=0\nXR1 a b GND rppd w=1e-6 l=1e-6"
} -result {{XR1 a b GND rppd w=1e-6 l=1e-6}}

test dac-noise-2.23 "a netlist that the project does not have" -body {
    dac_noise::compose "title\n.include netlist/no_such_cell.spice" {}
} -returnCodes error -result "dac_noise: the deck includes $root/netlist/no_such_cell.spice, which cannot be read"

test dac-noise-2.24 "the deck draws no DAC of its own: it includes the cell and places it once" -body {
    set lines [split [dac_noise::read_text $dac_noise::deck "the deck"] \n]
    list [lsearch -all -inline -regexp $lines {^\s*\.(subckt|include)\s}] \
        [lsearch -all -inline -regexp -nocase $lines {^\s*x\S*\s.*\stune_dac\s*$}]
} -result {{{.include netlist/tune_dac.spice} {.subckt dac_cascode c e b sub}} {{X1 iref b0 b1 b2 b3 tail folp foln 0 tune_dac}}}

test dac-noise-2.25 "every node that the deck names inside X1 is a net of the cell" -body {
    set deck [dac_noise::read_text $dac_noise::deck "the deck"]
    set netlist [string tolower [dac_noise::read_text [file join $root netlist tune_dac.spice] "the netlist"]]
    set names [lsort -unique [regexp -all -inline -nocase {\mx1\.[a-z0-9_]+} $deck]]
    list $names [lmap name $names {regexp "\\s[string range [string tolower $name] 3 end]\\s" $netlist}]
} -result {{x1.gline x1.gref} {1 1}}

# the leaf's sizes in the leaf deck against a leaf of the netlist, in metres
proc dac_case::sizes {line} {
    lmap key {w l} {
        regexp "\\m$key=(\\S+)" $line -> value
        expr {[string index $value end] eq "u" ? [string range $value 0 end-1] * 1e-6 : double($value)}
    }
}

test dac-noise-2.26 "the leaf deck draws a leaf of the cell: its mirror finger and the two pieces of its degeneration" -body {
    set leaf [split [dac_noise::leaf_deck [dac_noise::read_text $dac_noise::deck "the deck"] {}] \n]
    set netlist [split [dac_noise::read_text [file join $root netlist tune_dac.spice] "the netlist"] \n]
    lmap {device cell} {XM1 XM_tail_1 XRA XRA_tail_1 XRB XRB_tail_1} {
        set ours [dac_case::sizes [lsearch -inline -regexp $leaf "^$device\\s"]]
        set theirs [dac_case::sizes [lsearch -inline -regexp $netlist "^$cell\\s"]]
        expr {[llength $ours] == 2 && abs([lindex $ours 0] / [lindex $theirs 0] - 1) < 1e-9
            && abs([lindex $ours 1] / [lindex $theirs 1] - 1) < 1e-9}
    }
} -result {1 1 1}

# the core's bias nodes

test dac-noise-2.11 "a kfile with bias nodes, and its sensitivities as without them" -body {
    set path [file join $dac_case::cases kfile_nodes.txt]
    set text [dac_noise::read_text $path kfile]
    list [dac_noise::parse_nodes $text] \
        [expr {[dac_noise::parse_kfile $text] eq [dac_noise::read_kfile [file join $dac_case::cases kfile_good.txt]]}]
} -result {{vb {0 {100000000.0 1e-8} 8 {100000000.0 1e-8} 15 {100000000.0 1e-8}} vk {0 {-300000000.0 1e-8} 8 {-300000000.0 2e-8} 15 {-300000000.0 0.0}}} 1}

test dac-noise-2.12 "a kfile without node lines has no nodes" -body {
    dac_noise::parse_nodes [dac_noise::read_text [file join $dac_case::cases kfile_good.txt] kfile]
} -result {}

test dac-noise-2.13 "a garbled node line" -body {
    dac_noise::parse_nodes [dac_noise::read_text [file join $dac_case::cases kfile_node_garbled.txt] kfile]
} -returnCodes error -result {dac_noise: kfile line 5: bad line 'node vb code 8 k_hz_per_v 1e8 noise 1e-8'}

test dac-noise-2.14 "a node missing at code 8" -body {
    dac_noise::parse_nodes [dac_noise::read_text [file join $dac_case::cases kfile_node_missing.txt] kfile]
} -returnCodes error -result {dac_noise: kfile has node vk but not at code 8}

test dac-noise-2.15 "node lines with a word for a number, a name in capitals, a code not run, a word too many or too few" -body {
    lmap line {
        "node vb code 0 k_hz_per_v high noise_v_rthz 1e-8"
        "node vb code 0 k_hz_per_v 1e8 noise_v_rthz 1e-8V"
        "node vb code 0 k_hz_per_v 1e8 noise_v_rthz 9e999"
        "node Vb code 0 k_hz_per_v 1e8 noise_v_rthz 1e-8"
        "node vb code 7 k_hz_per_v 1e8 noise_v_rthz 1e-8"
        "node vb code 0 k_hz_per_v 1e8 noise_v_rthz 1e-8 V/rtHz"
        "node vb code 0 k_hz_per_v 1e8 noise_v_rthz"
        "node code 0 k_hz_per_v 1e8 noise_v_rthz 1e-8"
    } {
        catch {dac_noise::parse_nodes $line} message
        expr {$message eq "dac_noise: kfile line 1: bad line '$line'"}
    }
} -result {1 1 1 1 1 1 1 1}

test dac-noise-2.16 "a node given twice at one code" -body {
    dac_noise::parse_nodes "node vb code 8 k_hz_per_v 1e8 noise_v_rthz 1e-8\n\nnode vb code 8 k_hz_per_v 2e8 noise_v_rthz 1e-8"
} -returnCodes error -result {dac_noise: kfile line 3: node vb at code 8 given twice}

test dac-noise-2.17 "a negative noise fails, a noise of zero passes" -body {
    set lines {}
    foreach noise {-1e-12 0} {
        set text [join [lmap code {0 8 15} {string cat "node ct code $code k_hz_per_v 1e8 noise_v_rthz " [expr {$code == 15 ? $noise : 1e-8}]}] \n]
        catch {dac_noise::parse_nodes $text} message
        lappend lines $message
    }
    set lines
} -result {{dac_noise: kfile line 3: node ct has a negative noise} {ct {0 {100000000.0 1e-8} 8 {100000000.0 1e-8} 15 {100000000.0 0.0}}}}

test dac-noise-2.18 "a kfile line that is neither a code nor a node line" -body {
    dac_noise::parse_kfile "nodes vb code 0 k_hz_per_v 1e8 noise_v_rthz 1e-8"
} -returnCodes error -result {dac_noise: kfile line 1: bad line 'nodes vb code 0 k_hz_per_v 1e8 noise_v_rthz 1e-8'}

# L_bias with the bias nodes

proc dac_case::dac_only {dbc} {
    dict create 0 [dict create dac_noise [dict create lbias_dbc $dbc]] 8 [dict create dac_noise [dict create lbias_dbc $dbc]] \
        15 [dict create dac_noise [dict create lbias_dbc $dbc]]
}

test dac-noise-2.19 "one node's term by hand: 1e8 Hz/V times 1e-8 V/rtHz is 1 Hz/rtHz, so 1 / 2e12" -body {
    set power [dac_noise::node_power 1e8 1e-8]
    list [expr {abs($power / 5e-13 - 1) < 1e-12}] [dac_noise::term_dbc $power] [dac_noise::term_dbc 0.0]
} -result {1 -123.0 -inf}

test dac-noise-2.20 "two nodes of unequal terms added to the DAC's in power, in either order" -body {
    set a {0 {1e8 1e-8} 8 {1e8 1e-8} 15 {1e8 1e-8}}
    set b {0 {3e8 1e-8} 8 {3e8 1e-8} 15 {3e8 1e-8}}
    lmap nodes [list [dict create a $a b $b] [dict create b $b a $a]] {
        set bias [dict get [dac_noise::bias [dac_case::dac_only -110.0] $nodes] 8 bias]
        list [format %.3f [dict get $bias sum_dbc]] [dict keys [dict get $bias nodes]] \
            [lmap power [dict values [dict get $bias nodes]] {dac_noise::term_dbc $power}]
    }
} -result {{-108.239 {a b} {-123.0 -113.5}} {-108.239 {b a} {-113.5 -123.0}}}

test dac-noise-2.21 "without nodes, L_bias is the deck's figure as it stands" -body {
    set bias [dict get [dac_noise::bias [dac_noise::parse $dac_case::good] {}] 15 bias]
    list [dict get $bias sum_dbc] [dict get $bias nodes]
} -result {-97.236 {}}

# corners

test dac-noise-3.1 "the header of ss_wcs" -body {
    dac_noise::header [dac_noise::corner ss_wcs]
} -result [list ".lib $dac_noise::kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" \
    ".lib $dac_noise::kit/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs" \
    ".lib $dac_noise::kit/libs.tech/ngspice/models/cornerRES.lib res_typ" \
    ".lib $dac_noise::kit/libs.tech/ngspice/models/cornerCAP.lib cap_typ" \
    ".temp 27" ".param vdd=2.5"]

test dac-noise-3.2 "a corner without hbt takes the typical HBT" -body {
    lindex [dac_noise::header [dac_noise::corner tt]] 1
} -match glob -result {.lib */cornerHBT.lib hbt_typ}

test dac-noise-3.3 "a corner that neither file has" -body {
    dac_noise::corner ss_hot
} -returnCodes error -result {dac_noise: no corner ss_hot; the limits file has tt, ss_wcs, ff_bcs, ss_bcs, ff_wcs; the crossings file has ss_wcs_pbcs, ss_wcs_pwcs, ff_bcs_pbcs, ff_bcs_pwcs}

test dac-noise-3.4 "corner tables: one without temp, a process out of the kit, a quoted number" -body {
    lmap text {
        "\[\[corner\]\]\nname = \"hot\"\nprocess = \"tt\"\nvdd = 2.5\n\n\[\[spec\]\]\nname = \"x\""
        "\[\[corner\]\]\nname = \"sf\"\nprocess = \"sf\"\nvdd = 2.5\ntemp = 27"
        "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"2.5\"\ntemp = 27"
    } {
        catch {dac_noise::corners $text} message
        set message
    }
} -result {{dac_noise: a corner without temp} {dac_noise: corner sf: process sf is not tt, ss or ff} {dac_noise: bad corner line 'vdd = "2.5"': a number expected}}

test dac-noise-3.5 "the OSDI lines" -body {
    dac_noise::spiceinit
} -result "osdi '$dac_noise::kit/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$dac_noise::kit/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$dac_noise::kit/libs.tech/ngspice/osdi/r3_cmc.osdi'"

test dac-noise-3.6 "the header of a crossings corner names its resistors and capacitors" -body {
    lrange [dac_noise::header [dac_noise::corner ff_bcs_pwcs]] 0 3
} -result [list ".lib $dac_noise::kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" \
    ".lib $dac_noise::kit/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs" \
    ".lib $dac_noise::kit/libs.tech/ngspice/models/cornerRES.lib res_wcs" \
    ".lib $dac_noise::kit/libs.tech/ngspice/models/cornerCAP.lib cap_wcs"]

test dac-noise-3.7 "corner tables: res out of bcs and wcs, cap as a number, res twice" -body {
    set head "\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = 2.5\ntemp = 27\n"
    lmap tail {
        "res = \"typ\""
        "cap = 1"
        "res = \"bcs\"\nres = \"wcs\""
    } {
        catch {dac_noise::corners "$head$tail"} message
        set message
    }
} -result {{dac_noise: corner x: res typ is not bcs or wcs} {dac_noise: bad corner line 'cap = 1': a string expected} {dac_noise: bad corner line 'res = "wcs"': res given twice}}

test dac-noise-3.8 "a corner named in both files" -body {
    set folder [dac_case::folder]
    set crossings [file join $folder crossings.toml]
    dac_case::write $crossings "\[\[corner\]\]\nname = \"ss_wcs\"\nprocess = \"ss\"\nhbt = \"wcs\"\nres = \"bcs\"\nvdd = 2.5\ntemp = 27\n"
    dac_case::with dac_noise::crossings $crossings {dac_noise::corner ss_wcs}
} -returnCodes error -result {dac_noise: corner ss_wcs is in both the limits file and the crossings file}

test dac-noise-3.9 "a missing crossings file" -body {
    dac_case::with dac_noise::crossings [file join $dac_case::cases no_such_crossings.toml] {dac_noise::corner tt}
} -returnCodes error -match glob -result {dac_noise: cannot read the crossings file */no_such_crossings.toml}

test dac-noise-3.10 "a case sets the temperature and the supply of its corner" -body {
    lrange [dac_noise::header [dac_noise::case ss_wcs_pbcs -40 2.375]] 1 end
} -match glob -result {{.lib */cornerHBT.lib hbt_wcs} {.lib */cornerRES.lib res_bcs} {.lib */cornerCAP.lib cap_bcs} {.temp -40} {.param vdd=2.375}}

test dac-noise-3.11 "a case with a word for its temperature or supply" -body {
    lmap {temp vdd} {hot 2.5 27 2.5V 27 1e999} {
        catch {dac_noise::case tt $temp $vdd} message
        set message
    }
} -result {{dac_noise: temp hot is not a number} {dac_noise: vdd 2.5V is not a number} {dac_noise: vdd 1e999 is not a number}}


# runs on a stand-in for ngspice

test dac-noise-4.1 "ngspice that exits non-zero" -body {
    dac_case::run [dac_case::fake $dac_case::good 3] tt "" [dac_case::folder]
} -returnCodes error -match glob -result {dac_noise: ngspice exited with 3; see */run.log}

test dac-noise-4.2 "a run that prints nothing" -body {
    dac_case::run [dac_case::fake ""] tt "" [dac_case::folder]
} -returnCodes error -result {dac_noise: no dac_units line for code 0}

test dac-noise-4.3 "a run in a folder of its own, with the header after the title" -body {
    set folder [dac_case::folder]
    set results [dac_case::run [dac_case::fake $dac_case::good] tt "" $folder]
    set deck [split [dac_noise::read_text [file join $folder dac_noise.sp] deck] \n]
    list [lindex [dac_case::summary $results] 2] [string match "tune_dac noise: *" [lindex $deck 0]] \
        [string match ".lib */cornerMOSlv.lib mos_tt" [lindex $deck 1]] \
        [file exists [file join $folder .spiceinit]]
} -result {{15 -97.2 1.0013 0.532} 1 1 1}

test dac-noise-4.4 "a kfile that the run did not take" -body {
    dac_case::run [dac_case::fake $dac_case::good] tt [file join $dac_case::cases kfile_good.txt] [dac_case::folder]
} -returnCodes error -result {dac_noise: code 8 ran with kt_hz_per_a -313000000000.0, not the kfile's -260000000000}

test dac-noise-4.5 "a kfile that the run took" -body {
    set log [dac_noise::read_text [file join $dac_case::cases run_tt_kfile.txt] "the log"]
    set folder [dac_case::folder]
    set results [dac_case::run [dac_case::fake $log] tt [file join $dac_case::cases kfile_good.txt] $folder]
    list [llength [regexp -all -inline -line {^    alterparam k[tf] = } [dac_noise::read_text [file join $folder dac_noise.sp] deck]]] \
        [lindex [dac_case::summary $results] 2]
} -result {6 {15 -101.0 1.0013 0.532}}

test dac-noise-4.6 "a kit that is not there" -body {
    set saved $dac_noise::kit
    set dac_noise::kit [file join [file dirname $saved] nokit]
    set status [catch {dac_case::run [dac_case::fake $dac_case::good] tt "" [dac_case::folder]} message]
    set dac_noise::kit $saved
    list $status $message
} -match glob -result {1 {dac_noise: no kit models under */nokit}}

test dac-noise-4.7 "the tables without node lines, as the study has written them" -body {
    set results [dac_case::run [dac_case::fake $dac_case::good] tt "" [dac_case::folder]]
    expr {[dac_noise::tables tt $results] eq [string trimright [dac_noise::read_text [file join $dac_case::cases tables_tt.rst] tables] \n]}
} -result 1

test dac-noise-4.8 "the noise table with two bias nodes: a column each, the DAC's term and the sum" -body {
    set log [dac_noise::read_text [file join $dac_case::cases run_tt_kfile.txt] "the log"]
    set results [dac_case::run [dac_case::fake $log] tt [file join $dac_case::cases kfile_nodes.txt] [dac_case::folder]]
    set text [dac_noise::tables tt $results]
    set first [string first "DAC currents" $text]
    set cells [lmap line [split [string range $text 0 $first] \n] {
        if {![regexp {^   [ *] - (.*)$} $line -> cell]} continue
        set cell
    }]
    list [lindex [split $text \n] 0] [lrange $cells 7 end]
} -result {{.. list-table:: DAC noise at 1 MHz, corner tt} {{common (dBc/Hz)} {DAC (dBc/Hz)} {node vb (dBc/Hz)} {node vk (dBc/Hz)} {L_bias (dBc/Hz)} {margin to -105.0 (dB)} 0 -313 790 28.23 7.73 7.73 0.78 -127.2 -103.8 -123.0 -113.5 -103.3 -1.7 8 -260 660 18.51 12.21 12.21 8.52 -108.0 -101.8 -123.0 -107.4 -100.7 -4.3 15 -215 515 10.21 15.59 15.59 16.35 -104.5 -101.0 -123.0 -inf -100.9 -4.1}}

test dac-noise-4.9 "a kfile with a garbled node line stops the run before ngspice" -body {
    dac_case::run [dac_case::fake "" 3] tt [file join $dac_case::cases kfile_node_garbled.txt] [dac_case::folder]
} -returnCodes error -result {dac_noise: kfile line 5: bad line 'node vb code 8 k_hz_per_v 1e8 noise 1e-8'}

# the compliance of every code, on a stand-in

test dac-noise-4.10 "a crossings corner: sixteen lines, the header with its passives, the study switched off" -body {
    set folder [dac_case::folder]
    set lines [dac_case::comply [dac_case::fake $dac_case::good] ff_bcs_pbcs 125 2.625 $folder]
    set deck [split [dac_noise::read_text [file join $folder dac_noise.sp] deck] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 15] \
        [lsearch -all -inline -regexp $deck {^\.lib .*corner(RES|CAP)|^\.temp|^\.param vdd|^set study}]
} -match glob -result {16 {case ff_bcs_pbcs temp 125 vdd 2.625 code 0 tail_1pct_v 0.4838 folp_1pct_v 0.5568 foln_1pct_v 0.5568} {case ff_bcs_pbcs temp 125 vdd 2.625 code 15 tail_1pct_v 0.5317 folp_1pct_v 0.5744 foln_1pct_v 0.5744} {{.lib */cornerRES.lib res_bcs} {.lib */cornerCAP.lib cap_bcs} {.temp 125} {.param vdd=2.625} {set study = no}}}

test dac-noise-4.11 "the lines follow the code" -body {
    lmap line [dac_case::comply [dac_case::fake $dac_case::good] tt 27 2.5 [dac_case::folder]] {lindex $line 7}
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test dac-noise-4.12 "a corner in neither file" -body {
    dac_case::comply [dac_case::fake $dac_case::good] ss_hot 125 2.625 [dac_case::folder]
} -returnCodes error -result {dac_noise: case ss_hot temp 125 vdd 2.625: no corner ss_hot; the limits file has tt, ss_wcs, ff_bcs, ss_bcs, ff_wcs; the crossings file has ss_wcs_pbcs, ss_wcs_pwcs, ff_bcs_pbcs, ff_bcs_pwcs}

test dac-noise-4.13 "a kit that is not there" -body {
    dac_case::with dac_noise::kit [file join [file dirname $dac_noise::kit] nokit] {
        dac_case::comply [dac_case::fake $dac_case::good] ss_wcs 125 2.625 [dac_case::folder]
    }
} -returnCodes error -match glob -result {dac_noise: case ss_wcs temp 125 vdd 2.625: no kit models under */nokit}

test dac-noise-4.14 "a missing crossings file" -body {
    dac_case::with dac_noise::crossings [file join $dac_case::cases no_such_crossings.toml] {
        dac_case::comply [dac_case::fake $dac_case::good] ff_bcs_pwcs 125 2.625 [dac_case::folder]
    }
} -returnCodes error -match glob -result {dac_noise: case ff_bcs_pwcs temp 125 vdd 2.625: cannot read the crossings file */no_such_crossings.toml}

test dac-noise-4.15 "an output with no 1 % point names the case and the code" -body {
    dac_case::comply [dac_case::fake [dac_case::variant {"foln_1pct_v 0.574345" "foln_1pct_v none"}]] ff_bcs 125 2.625 [dac_case::folder]
} -returnCodes error -result {dac_noise: case ff_bcs temp 125 vdd 2.625: code 14: no foln_1pct_v; the output stays within 1 % of its current down to the end of its sweep}

test dac-noise-4.16 "a run without point lines, one with a point line missing, one cut short" -body {
    set runs [list "" [dac_case::variant [list "[dac_case::point_line 11]\n" ""]] \
        [dac_case::variant {"foln_1pct_v 0.574345" "foln_1pct_v"}]]
    lmap log $runs {
        catch {dac_case::comply [dac_case::fake $log] tt 27 2.5 [dac_case::folder]} message
        set message
    }
} -result {{dac_noise: case tt temp 27 vdd 2.5: no dac_point line for code 0} {dac_noise: case tt temp 27 vdd 2.5: no dac_point line for code 11} {dac_noise: case tt temp 27 vdd 2.5: bad line 'dac_point code 14 tail_1pct_v 0.527012 folp_1pct_v 0.574345 foln_1pct_v'}}

test dac-noise-4.17 "ngspice that fails or prints an error" -body {
    lmap {log status} [list $dac_case::good 3 "$dac_case::good\nError: measure  error_at  when(WHEN) : out of interval" 0] {
        catch {dac_case::comply [dac_case::fake $log $status] tt 27 2.5 [dac_case::folder]} message
        set message
    }
} -match glob -result {{dac_noise: case tt temp 27 vdd 2.5: ngspice exited with 3; see */run.log} {dac_noise: case tt temp 27 vdd 2.5: ngspice: Error: measure  error_at  when(WHEN) : out of interval}}

test dac-noise-4.18 "a word for the temperature" -body {
    dac_case::comply [dac_case::fake $dac_case::good] tt warm 2.5 [dac_case::folder]
} -returnCodes error -result {dac_noise: case tt temp warm vdd 2.5: temp warm is not a number}

test dac-noise-4.19 "a deck that does not switch the study on once" -body {
    lmap deck {"title\n.control\n.endc" "title\nset study = yes\nset study = yes"} {
        catch {dac_noise::compliance_deck $deck} message
        set message
    }
} -result {{dac_noise: the deck switches the study on 0 times; once is needed} {dac_noise: the deck switches the study on 2 times; once is needed}}

test dac-noise-4.21 "a folder of the run's own, gone when the run passes and kept when it fails" -body {
    set folder [file join $dac_noise::root build study dac_noise compliance tt_27_2.5_[pid]]
    dac_case::comply [dac_case::fake $dac_case::good] tt 27 2.5
    set passed [file exists $folder]
    catch {dac_case::comply [dac_case::fake $dac_case::good 3] tt 27 2.5} message
    set failed [file exists [file join $folder run.log]]
    file delete -force $folder
    list $passed $failed [expr {$message eq "dac_noise: case tt temp 27 vdd 2.5: ngspice exited with 3; see $folder/run.log"}]
} -result {0 1 1}

test dac-noise-4.20 "the command line: a compliance without its supply, and no arguments" -body {
    set script [file join $root studies dac_noise.tcl]
    lmap arguments {{compliance tt 27} {}} {
        list [catch {exec [info nameofexecutable] $script {*}$arguments} message] $message
    }
} -result {{1 {usage: tclsh studies/dac_noise.tcl CORNER ?KFILE?, or compliance CORNER TEMP VDD}} {1 {usage: tclsh studies/dac_noise.tcl CORNER ?KFILE?, or compliance CORNER TEMP VDD}}}

# ngspice

test dac-noise-5.1 "one leaf's noise at 1 MHz within a factor 1.5 of its hand value" -constraints ngspice -body {
    set row [dac_noise::leaf_check tt [dac_case::folder]]
    set ratio [dict get $row ratio]
    list [expr {$ratio > 1 / 1.5 && $ratio < 1.5}] [format "deck %.3f, hand %.3f pA/rtHz at %.1f uA, gm %.0f uS, R %.0f ohm" \
        [dict get $row noise_pa] [dict get $row hand_pa] [dict get $row ids_ua] [dict get $row gm_us] [dict get $row r_ohm]]
} -match glob -result {1 *}

# the deck's common part, from the gate line, against the sum of the
# reference's and the filter's own contributions that ngspice lists. RBIAS
# is left out: its noise reaches the outputs through the cascode gates on
# IREF, not through the line.
proc dac_case::contributions {path} {
    set text [dac_noise::read_text $path "the raw file"]
    set first [string first "\nVariables:\n" $text]
    set last [string first "\nValues:\n" $text]
    if {$first < 0 || $last < $first} { error "$path is not an ascii raw file" }
    set variables [string range $text [expr {$first + 12}] $last]
    set values [string range $text [expr {$last + 9}] end]
    set names [lmap line [split [string trim $variables \n] \n] {lindex [split $line \t] 2}]
    set values [lrange [regexp -all -inline {\S+} $values] 1 end]
    set known [dict create]
    foreach name $names { dict set known $name 1 }

    # a device's total shares its name with its sources' names
    set totals [dict create]
    foreach name $names {
        foreach index [lsearch -all [split $name ""] _] {
            set head [string range $name 0 [expr {$index - 1}]]
            if {[dict exists $known $head]} { dict set totals $head 1 }
        }
    }
    set sum 0.0
    foreach name $names value $values {
        if {[dict exists $totals $name] || ![regexp {^onoise_n\.x1\.(x(m|ra|rb|sa|sb)_ref_[0-9]+|x(rf|cf)[0-9]+)\.} $name]} continue
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

test dac-noise-5.2 "the common part at code 15 against ngspice's own contributions, within 5 %" -constraints ngspice -body {
    set deck [dac_noise::read_text [file join $root studies dac_noise.sp] "the deck"]
    set deck [string map [list "foreach c 0 8 15" "foreach c 15" "\n.endc" \
        "\nset filetype=ascii\nnoise v(fm) iinject lin 1 1meg 1meg 1\nwrite contributions.raw\n.endc"] $deck]
    set folder [dac_case::folder]
    set log [dac_noise::simulate $folder [dac_noise::compose $deck [dac_noise::header [dac_noise::corner tt]]]]
    dac_noise::check_log $log
    set line [lindex [regexp -inline -line {^dac_noise code 15 .*$} $log] 0]
    set row [dac_noise::parse_line $line [dict get $dac_noise::keys dac_noise]]
    set deck_hz [expr {[dict get $row common_pa] * 1e-12 * [dict get $row kf_hz_per_a]}]
    set listed_hz [dac_case::contributions [file join $folder contributions.raw]]
    list [expr {abs($deck_hz / $listed_hz - 1) < 0.05}] [format "deck %.3f, listed %.3f Hz/rtHz" $deck_hz $listed_hz]
} -match glob -result {1 *}

# codes 0, 8 and 15 set bits 0 to 2 all alike, so the currents of every
# code are held to their units; the run stops after code 1, which the
# parser reaches first
test dac-noise-5.3 "bits 0 and 1 swapped fail at code 1" -constraints ngspice -body {
    set original [dac_noise::read_text [file join $root studies dac_noise.sp] "the deck"]
    set deck [string map {"X1 iref b0 b1 " "X1 iref b1 b0 " "foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15" "foreach k 0 1"} $original]
    if {[regexp -all {X1 iref b0 b1 |foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} $original] != 2} { error "the swap does not apply" }
    set text [dac_noise::compose [dac_noise::compliance_deck $deck] [dac_noise::header [dac_noise::corner tt]]]
    dac_noise::parse [dac_noise::simulate [dac_case::folder] $text]
} -returnCodes error -match glob -result {dac_noise: code 1: tail_ratio of 0.94*}

# meas when does not see a crossing in the sweep's first step; with the
# tail swept in steps of 0.2 V, the tail's point of code 15 lies there
test dac-noise-5.4 "the compliance at ff_bcs, 125 degC and 2.625 V: every code, the tail's point of code 15 in the first step of a coarse sweep" -constraints ngspice -body {
    set original [dac_noise::read_text $dac_noise::deck "the deck"]
    set deck [string map {"dc vtail 0.7 0.3 -0.01" "dc vtail 0.7 0.3 -0.2"} $original]
    if {$deck eq $original} { error "the step does not apply" }
    set folder [dac_case::folder]
    set path [file join $folder variant.sp]
    dac_case::write $path $deck
    set lines [dac_case::with dac_noise::deck $path {dac_noise::compliance ff_bcs 125 2.625 [file join $folder run]}]
    set tail [lindex $lines 15 9]
    list [llength $lines] [lrange [lindex $lines 15] 0 7] [expr {$tail > 0.5 && $tail < 0.7}] $tail
} -match glob -result {16 {case ff_bcs temp 125 vdd 2.625 code 15} 1 *}

# code 0 alone, where the parser stops
test dac-noise-5.5 "an output that never leaves 1 % fails with its case" -constraints ngspice -body {
    set original [dac_noise::read_text $dac_noise::deck "the deck"]
    set deck [string map {"if abs(error\[index\]) >= 1\n" "if abs(error\[index\]) >= 1000\n" "foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15" "foreach k 0"} $original]
    if {[regexp -all {if abs\(error\[index\]\) >= 1\n|foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} $original] != 2} { error "the threshold does not apply" }
    set folder [dac_case::folder]
    set path [file join $folder variant.sp]
    dac_case::write $path $deck
    dac_case::with dac_noise::deck $path {dac_noise::compliance tt -40 2.375 [file join $folder run]}
} -returnCodes error -result {dac_noise: case tt temp -40 vdd 2.375: code 0: no tail_1pct_v; the output stays within 1 % of its current down to the end of its sweep}

# the injection names the cell's gate line as ngspice names it after
# flattening X1; 10 nA through the filter's 3 Mohm lifts the line by about
# 30 mV and leaves GREF where it was
test dac-noise-5.6 "a current injected on x1.gline at code 8 lifts the line and the outputs, not GREF" -constraints ngspice -body {
    set original [dac_noise::read_text $dac_noise::deck "the deck"]
    set deck [string range $original 0 [string first "\n.control" $original]]
    append deck [join {
        .control
        "set num_threads=1"
        "alterparam code = 8"
        reset
        op
        "let line = v(x1.gline)"
        "let gref = v(x1.gref)"
        "let tail = i(vprobe_t)"
        "let folp = i(vprobe_p)"
        "set line = \"$&line\""
        "set gref = \"$&gref\""
        "set tail = \"$&tail\""
        "set folp = \"$&folp\""
        "alter iinject dc = 10n"
        op
        "let line_mv = (v(x1.gline) - $line) * 1e3"
        "let gref_mv = (v(x1.gref) - $gref) * 1e3"
        "let tail_pct = (i(vprobe_t) / $tail - 1) * 100"
        "let folp_pct = (i(vprobe_p) / $folp - 1) * 100"
        "echo \"dac_inject code 8 line_mv $&line_mv gref_mv $&gref_mv tail_pct $&tail_pct folp_pct $&folp_pct\""
        .endc
        .end
    } \n]
    set log [dac_noise::simulate [dac_case::folder] [dac_noise::compose $deck [dac_noise::header [dac_noise::corner tt]]]]
    dac_noise::check_log $log
    set rows [lsearch -all -inline -regexp [split $log \n] {^dac_inject\s}]
    if {[llength $rows] != 1} { error "[llength $rows] dac_inject lines, one needed" }
    set row [dac_noise::parse_line [lindex $rows 0] {line_mv gref_mv tail_pct folp_pct}]
    dict with row {}
    list [expr {$line_mv > 20 && $line_mv < 40}] [expr {abs($gref_mv) < 1}] [expr {$tail_pct > 5 && $folp_pct > 5}] \
        [format "line %+.1f mV, GREF %+.2f mV, TAIL %+.1f %%, FOLP %+.1f %%" $line_mv $gref_mv $tail_pct $folp_pct]
} -match glob -result {1 1 1 *}

proc dac_case::cleanup {} {
    variable folders
    foreach folder $folders { file delete -force $folder }
}

dac_case::cleanup
cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies dac_noise.tcl]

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
} -result {{0 -105.9 0.9989 0.451} {8 -103.2 0.9996 0.599} {15 -101.1 1.0020 0.638}}

test dac-noise-1.2 "the sensitivities that the deck ran with" -body {
    set results [dac_noise::parse $dac_case::good]
    list [dict get $results 15 dac_noise kt_hz_per_a] [dict get $results 15 dac_noise kf_hz_per_a]
} -result {-313000000000.0 790000000000.0}

test dac-noise-1.3 "a word for a number" -body {
    dac_noise::parse [dac_case::variant {"folp_pa 8.32949" "folp_pa none"}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_noise code 8 kt_hz_per_a *folp_pa none*}

test dac-noise-1.4 "a line cut short, as ngspice echoes a missing vector" -body {
    dac_noise::parse [dac_case::variant {"common_pa 3.72886" "common_pa "}]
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
    dac_noise::parse [dac_case::variant {" Reference value :  1.00000e+06" " Reference value :  1.00000e+06Error: indexing a scalar"}]
} -returnCodes error -match glob -result {dac_noise: ngspice: Reference value : * 1.00000e+06Error: indexing a scalar}

test dac-noise-1.11 "a number past the range of a double" -body {
    dac_noise::parse [dac_case::variant {"fm_hz 9.78451" "fm_hz 9e999"}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_noise code 8 *}

test dac-noise-1.12 "a misspelt result line" -body {
    dac_noise::parse [dac_case::variant {"dac_compliance code 0" "dac_complaince code 0"}]
} -returnCodes error -match glob -result {dac_noise: bad line 'dac_complaince code 0 *}

test dac-noise-1.13 "a noise density of zero" -body {
    dac_noise::parse [dac_case::variant {"common_pa 0.400479" "common_pa 0"}]
} -returnCodes error -result {dac_noise: code 0: common_pa of 0.0}

test dac-noise-1.14 "a current far from its units" -body {
    dac_noise::parse [dac_case::variant {"folp_ratio 1.01351 " "folp_ratio 0.857 "}]
} -returnCodes error -result {dac_noise: code 8: folp_ratio of 0.857}

test dac-noise-1.15 "an L_bias that does not follow from the sum's noise" -body {
    dac_noise::parse [dac_case::variant {"lbias_dbc -103.2" "lbias_dbc -105.2"}]
} -returnCodes error -result {dac_noise: code 8: lbias_dbc of -105.2 does not follow from the noise density}

test dac-noise-1.16 "an empty log" -body {
    dac_noise::parse ""
} -returnCodes error -result {dac_noise: no dac_units line for code 0}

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

test dac-noise-3.3 "a corner that the limits file does not have" -body {
    dac_noise::corner ss_hot
} -returnCodes error -result {dac_noise: no corner ss_hot; the limits file has tt, ss_wcs, ff_bcs, ss_bcs, ff_wcs}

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
} -result {{15 -101.1 1.0020 0.638} 1 1 1}

test dac-noise-4.4 "a kfile that the run did not take" -body {
    dac_case::run [dac_case::fake $dac_case::good] tt [file join $dac_case::cases kfile_good.txt] [dac_case::folder]
} -returnCodes error -result {dac_noise: code 8 ran with kt_hz_per_a -313000000000.0, not the kfile's -260000000000}

test dac-noise-4.5 "a kfile that the run took" -body {
    set log [dac_noise::read_text [file join $dac_case::cases run_tt_kfile.txt] "the log"]
    set folder [dac_case::folder]
    set results [dac_case::run [dac_case::fake $log] tt [file join $dac_case::cases kfile_good.txt] $folder]
    list [llength [regexp -all -inline -line {^    alterparam k[tf] = } [dac_noise::read_text [file join $folder dac_noise.sp] deck]]] \
        [lindex [dac_case::summary $results] 2]
} -result {6 {15 -104.9 1.0020 0.638}}

test dac-noise-4.6 "a kit that is not there" -body {
    set saved $dac_noise::kit
    set dac_noise::kit [file join [file dirname $saved] nokit]
    set status [catch {dac_case::run [dac_case::fake $dac_case::good] tt "" [dac_case::folder]} message]
    set dac_noise::kit $saved
    list $status $message
} -match glob -result {1 {dac_noise: no kit models under */nokit}}

# ngspice at tt

test dac-noise-5.1 "one leaf's noise at 1 MHz within a factor 1.5 of its hand value" -constraints ngspice -body {
    set row [dac_noise::leaf_check tt [dac_case::folder]]
    set ratio [dict get $row ratio]
    list [expr {$ratio > 1 / 1.5 && $ratio < 1.5}] [format "deck %.3f, hand %.3f pA/rtHz at %.1f uA, gm %.0f uS, R %.0f ohm" \
        [dict get $row noise_pa] [dict get $row hand_pa] [dict get $row ids_ua] [dict get $row gm_us] [dict get $row r_ohm]]
} -match glob -result {1 *}

# the deck's common part, from the gate line, against the sum of the
# reference's and the filter's own contributions that ngspice lists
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
        if {[dict exists $totals $name] || ![regexp {^onoise_.*\.(xref|xfilter)\.} $name]} continue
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
# code are held to their units
test dac-noise-5.3 "bits 0 and 1 swapped fail at code 1" -constraints ngspice -body {
    set original [dac_noise::read_text [file join $root studies dac_noise.sp] "the deck"]
    set deck [string map {"Xs_0p folp tail b0" "Xs_0p folp tail b1" "Xs_0n foln tail b0" "Xs_0n foln tail b1"
        "Xs_1p folp tail b1" "Xs_1p folp tail b0" "Xs_1n foln tail b1" "Xs_1n foln tail b0"} $original]
    if {[regexp -all {Xs_[01][pn] fol[pn] tail b[01]} $original] != 4 || $deck eq $original} {
        error "the swap does not apply"
    }
    set text [dac_noise::compose $deck [dac_noise::header [dac_noise::corner tt]]]
    dac_noise::parse [dac_noise::simulate [dac_case::folder] $text]
} -returnCodes error -match glob -result {dac_noise: code 1: tail_ratio of 0.94*}

proc dac_case::cleanup {} {
    variable folders
    foreach folder $folders { file delete -force $folder }
}

dac_case::cleanup
cleanupTests

# Tests of the R3 code search logic, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench trim.tcl]
set cases [file join $here cases]

proc log_case {name} {
    return [trim::read_file [file join $::cases $name]]
}

proc entry {vref {early {}} {supply -35e-6}} {
    if {$early eq {}} {
        set early $vref
    }
    return [dict create vref $vref early $early supply $supply]
}

proc table {args} {
    set result [dict create]
    foreach {code vref} $args {
        dict set result $code [entry $vref]
    }
    return $result
}

customMatch near {apply {{expected actual} {
    expr {abs($expected - $actual) < 1e-6}
}}}

# numbers
test number-1 {exponent form} -body {
    trim::number 5.771962e-01
} -match near -result 0.5771962
test number-2 {nan is refused} -body {
    trim::number nan
} -returnCodes error -match glob -result {not a number*}
test number-3 {inf is refused} -body {
    trim::number -inf
} -returnCodes error -match glob -result {not a number*}
test number-4 {letter in the exponent} -body {
    trim::number 6.259752e-0l
} -returnCodes error -match glob -result {not a number*}
test number-5 {empty} -body {
    trim::number {}
} -returnCodes error -match glob -result {not a number*}

# code bits, TRIM0 first
test bits-1 {nominal code} -body {
    trim::code_bits 16
} -result {0 0 0 0 1}
test bits-2 {low bits} -body {
    trim::code_bits 6
} -result {0 1 1 0 0}
test bits-3 {all set} -body {
    trim::code_bits 31
} -result {1 1 1 1 1}
test bits-4 {past the last code} -body {
    trim::code_bits 32
} -returnCodes error -match glob -result {no such code*}
test bits-5 {negative} -body {
    trim::code_bits -1
} -returnCodes error -match glob -result {no such code*}

# ngspice logs
test parse-1 {values of a good log} -body {
    set table [trim::parse_log [log_case trim_good.log] {8 24}]
    list [dict get $table 8 vref] [dict get $table 24 early] [dict get $table 24 supply]
} -result {0.5771962 0.625975 -3.49987e-5}
test parse-2 {current out of VSUPPLY counts as supply} -body {
    set table [trim::parse_log [log_case trim_good.log] {8 24}]
    trim::supply_ua [dict get $table 8]
} -match near -result 35.00025
test parse-3 {missing file} -body {
    trim::parse_log [log_case no_such_run.log] {8 24}
} -returnCodes error -match glob -result {cannot read*}
test parse-4 {missing measure} -body {
    trim::parse_log [log_case trim_missing.log] {8 24}
} -returnCodes error -result {measure supply_24 missing}
test parse-5 {nan value} -body {
    trim::parse_log [log_case trim_nan.log] {8 24}
} -returnCodes error -match glob -result {not a number: 'nan'}
test parse-6 {garbled value} -body {
    trim::parse_log [log_case trim_garbled.log] {8 24}
} -returnCodes error -match glob -result {not a number*}
test parse-7 {measure line without its window} -body {
    trim::parse_log [log_case trim_no_window.log] {8 24}
} -returnCodes error -match glob -result {unparsed line*}
test parse-8 {window past the end of the run} -body {
    trim::parse_log [log_case trim_window.log] {8 24}
} -returnCodes error -result {measure vref_24 has an empty window}
test parse-9 {aborted transient} -body {
    trim::parse_log [log_case trim_aborted.log] {8 24}
} -returnCodes error -match glob -result {ngspice: *Timestep too small*}
test parse-10 {empty log} -body {
    trim::parse_log [log_case trim_empty.log] {8 24}
} -returnCodes error -result {measure vref_8 missing}
test parse-11 {code not in the log} -body {
    trim::parse_log [log_case trim_good.log] {8 16}
} -returnCodes error -result {measure vref_16 missing}
test parse-12 {measure printed twice} -body {
    set text [log_case trim_good.log]
    trim::parse_log "$text\nvref_8 = 5.9e-01 from= 1e-05 to= 2e-05\n" {8 24}
} -returnCodes error -result {measure vref_8 printed twice}

# nearest code, winner first and last in code order and in table order
test nearest-1 {winner lowest code} -body {
    trim::nearest [table 3 0.6001 4 0.6010 5 0.5980]
} -result 3
test nearest-2 {winner highest code} -body {
    trim::nearest [table 3 0.5980 4 0.6010 5 0.6001]
} -result 5
test nearest-3 {winner entered last} -body {
    trim::nearest [table 17 0.6030 16 0.6010 15 0.5998]
} -result 15
test nearest-4 {below beats a larger step above} -body {
    trim::nearest [table 15 0.5990 16 0.6015]
} -result 15
test nearest-5 {above beats a larger step below} -body {
    trim::nearest [table 15 0.5985 16 0.6010]
} -result 16
test nearest-6 {empty table} -body {
    trim::nearest [dict create]
} -returnCodes error -result {no codes measured}

# error in percent of 600 mV
test error-1 {above} -body {
    trim::error_pct 0.6012
} -match near -result 0.2
test error-2 {below} -body {
    trim::error_pct 0.5988
} -match near -result 0.2
test error-3 {one step of 3 mV} -body {
    trim::error_pct 0.603
} -match near -result 0.5

# guess from a straight line
test predict-1 {line through two codes} -body {
    trim::predict [table 8 [expr {0.5523 + 0.0031 * 8}] 24 [expr {0.5523 + 0.0031 * 24}]]
} -result 15
test predict-2 {high VREF gives a low code} -body {
    trim::predict [table 8 0.620 24 0.668]
} -result 1
test predict-3 {clamped at the last code} -body {
    trim::predict [table 8 0.500 24 0.548]
} -result 31
test predict-4 {falling VREF} -body {
    trim::predict [table 8 0.624 24 0.576]
} -returnCodes error -match glob -result {VREF moves -3 mV per code*}
test predict-5 {one code} -body {
    trim::predict [table 8 0.576]
} -returnCodes error -match glob -result {need two codes*}

# running core
test running-1 {running} -body {
    trim::check_running [table 8 0.576 24 0.624]
} -result {}
test running-2 {no supply current} -body {
    trim::check_running [dict create 8 [entry 0.576 {} -0.4e-6]]
} -returnCodes error -match glob -result {core not running at code 8: VDDA current*}
test running-3 {current of the wrong sign} -body {
    trim::check_running [dict create 8 [entry 0.576 {} 35e-6]]
} -returnCodes error -match glob -result {core not running*}
test running-4 {VREF near ground} -body {
    trim::check_running [table 8 0.576 24 0.002]
} -returnCodes error -match glob -result {core not running at code 24: VREF*}
test running-5 {still moving} -body {
    trim::check_running [dict create 8 [entry 0.576 0.5755]]
} -returnCodes error -result {VREF not settled at code 8}

# whole search on made-up VREF tables
proc fake_measure {formula codes run} {
    lappend ::runs $codes
    set result [dict create]
    foreach code $codes {
        dict set result $code [entry [apply [list code $formula] $code]]
    }
    return $result
}

test search-1 {straight line} -setup {
    set runs {}
} -body {
    set table [trim::search {fake_measure {expr {0.5523 + 0.0031 * $code}}}]
    set best [trim::nearest $table]
    list $runs $best [format %.6f [trim::error_pct [dict get $table $best vref]]]
} -result {{{8 24} {14 15 16}} 15 0.200000}
test search-2 {bowed line, walks two codes past the guess} -setup {
    set runs {}
} -body {
    set table [trim::search {fake_measure {expr {0.55 + 0.003 * $code + 1e-4 * ($code - 8) * ($code - 24)}}}]
    set best [trim::nearest $table]
    list $runs $best [format %.6f [trim::error_pct [dict get $table $best vref]]]
} -result {{{8 24} {16 17 18} 19 20} 19 0.250000}
test search-3 {best code keeps moving} -setup {
    set runs {}
} -body {
    trim::search {fake_measure {expr {$code in {8 24} ? 0.55 + 0.003 * $code : 0.59 + 1e-4 * $code}}}
} -returnCodes error -match glob -result {best code still moving*}

# deck
test deck-1 {code bits on the sources} -body {
    set text [trim::deck {16 5} header.spice cells.spice analog.spice]
    list [regexp {\nVTRIM4 trim4_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u 0\)\n} $text] \
        [regexp {\nVTRIM0 trim0_drive 0 pwl\(0 0 8u 0 8.01u \{vddd\}\)\n} $text]
} -result {1 1}
test deck-2 {includes, load and temperature} -body {
    set text [trim::deck {16} header.spice cells.spice analog.spice]
    list [regexp {\n\.include header\.spice\n\.include cells\.spice\n\.include analog\.spice\n} $text] \
        [regexp {\nCLOAD VREF 0 5p\n} $text] [regexp {\n\.temp 27\n} $text]
} -result {1 1 1}
test deck-2b {leaves outside the configuration come before the level above} -body {
    set text [trim::deck {16} header.spice cells.spice analog.spice {core.spice ota.spice}]
    regexp {\n\.include cells\.spice\n\.include core\.spice\n\.include ota\.spice\n\.include analog\.spice\n} $text
} -result 1
test deck-2c {the solver options of the decks} -body {
    regexp {\n\.option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 vntol=1e-7\n} [trim::deck {16} h n a]
} -result 1
test deck-2d {powered and enabled from the start, near the running operating point} -body {
    set text [trim::deck {16} h n a]
    list [regexp {\nVSUPPLY VDDA 0 \{vdd\}\n} $text] [regexp {\nVEN en_drive 0 \{vddd\}\n} $text] \
        [regexp {\n\.nodeset v\(xanalog\.GP\)=\{vdd-0\.49\}} $text] [regexp {VREF1V0\)=} $text]
} -result {1 1 1 0}
test deck-3 {last window ends with the run} -body {
    set text [trim::deck {8 24 3} h n a]
    list [regexp {\.tran 10n 24u 0 50n} $text] [regexp {vref_3 avg v\(VREF\) from=23u to=24u} $text]
} -result {1 1}
test deck-4 {no codes} -body {
    trim::deck {} h n a
} -returnCodes error -result {no codes to simulate}

cleanupTests

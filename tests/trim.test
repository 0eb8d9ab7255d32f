# Tests of the R3 and TRIM1V0 code searches, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench trim.tcl]
set cases [file join $here cases]

proc log_case {name} {
    return [trim::read_file [file join $::cases $name]]
}

proc entry {vref {early {}} {supply -49e-6} {vout 1.0} {early1v0 {}}} {
    if {$early eq {}} {
        set early $vref
    }
    if {$early1v0 eq {}} {
        set early1v0 $vout
    }
    return [dict create vref $vref early $early supply $supply vref1v0 $vout early1v0 $early1v0]
}

proc table {args} {
    set result [dict create]
    foreach {code vref} $args {
        dict set result $code [entry $vref]
    }
    return $result
}

proc fine_table {args} {
    set result [dict create]
    foreach {fine vout} $args {
        dict set result $fine [entry 0.6 {} -49e-6 $vout]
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

# code bits, TRIM0 and F0 first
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
test bits-6 {nominal fine code} -body {
    trim::code_bits 4 3
} -result {0 0 1}
test bits-7 {low fine bits} -body {
    trim::code_bits 3 3
} -result {1 1 0}
test bits-8 {past the last fine code} -body {
    trim::code_bits 8 3
} -returnCodes error -match glob -result {no such code*}
test bits-9 {fine code not a number} -body {
    trim::code_bits x 3
} -returnCodes error -match glob -result {no such code*}

# ngspice logs of the R3 search
test parse-1 {values of a good log} -body {
    set table [trim::parse_log [log_case trim_good.log] {8 24}]
    list [dict get $table 8 vref] [dict get $table 24 early] [dict get $table 24 vref1v0] \
        [dict get $table 8 early1v0]
} -result {0.5745466 0.6187413 1.031201 0.9575557}
test parse-2 {current out of VSUPPLY counts as supply} -body {
    set table [trim::parse_log [log_case trim_good.log] {8 24}]
    trim::supply_ua [dict get $table 8]
} -match near -result 47.69529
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
test parse-13 {log of a deck with the second output off} -body {
    trim::parse_log [log_case trim_output_off.log] {8 24}
} -returnCodes error -result {measure vref1v0_8 missing}

# ngspice logs of the TRIM1V0 search
test parse-14 {values of a good fine log} -body {
    set table [trim::parse_log [log_case trim_fine_good.log] {5 6 7}]
    list [dict get $table 6 vref1v0] [dict get $table 5 early1v0] [dict get $table 7 vref]
} -result {1.000514 0.9992705 0.5988105}
test parse-15 {missing fine measure} -body {
    trim::parse_log [log_case trim_fine_missing.log] {5 6 7}
} -returnCodes error -result {measure early1v0_6 missing}
test parse-16 {garbled fine value} -body {
    trim::parse_log [log_case trim_fine_garbled.log] {5 6 7}
} -returnCodes error -result {not a number: '1.0O1757e+00'}

# nearest R3 code, winner first and last in code order and in table order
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
test nearest-7 {R3 choice ignores VREF1V0} -body {
    trim::nearest [dict create 15 [entry 0.5990 {} -49e-6 1.0] 16 [entry 0.6015 {} -49e-6 1.0001]]
} -result 15

# nearest fine code, below and above in both orders
test nearest-8 {fine code below beats a larger step above} -body {
    trim::nearest [fine_table 5 0.9994 6 1.0008] [trim::fine_axis]
} -result 5
test nearest-9 {fine code above beats a larger step below} -body {
    trim::nearest [fine_table 5 0.9992 6 1.0006] [trim::fine_axis]
} -result 6
test nearest-10 {fine code above wins, entered first} -body {
    trim::nearest [fine_table 3 1.0004 2 0.9991 1 0.9979] [trim::fine_axis]
} -result 3
test nearest-11 {fine code below wins, entered first} -body {
    trim::nearest [fine_table 3 0.9997 4 1.0009 5 1.0022] [trim::fine_axis]
} -result 3
test nearest-12 {tie goes to the lower fine code} -body {
    trim::nearest [fine_table 6 [expr {1 + 2.0 ** -10}] 5 [expr {1 - 2.0 ** -10}]] [trim::fine_axis]
} -result 5

# error in percent of each target
test error-1 {above} -body {
    trim::error_pct 0.6012
} -match near -result 0.2
test error-2 {below} -body {
    trim::error_pct 0.5988
} -match near -result 0.2
test error-3 {one step of 3 mV} -body {
    trim::error_pct 0.603
} -match near -result 0.5
test error-4 {VREF1V0 against 1 V} -body {
    trim::error_pct 0.9988 $trim::fine_target
} -match near -result 0.12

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

# running core and outputs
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
test running-6 {second output off} -body {
    trim::check_running [dict create 8 [entry 0.576 {} -49e-6 0.0003]]
} -returnCodes error -result {VREF1V0 not running at code 8: 0.3 mV}
test running-7 {second output still moving, named by its fine code} -body {
    trim::check_running [dict create 5 [entry 0.6 {} -49e-6 0.9993 0.9988]] "code 15, fine code"
} -returnCodes error -result {VREF1V0 not settled at code 15, fine code 5}
test running-8 {dead core in a fine run} -body {
    trim::check_running [dict create 5 [entry 0.6 {} -0.2e-6 0.9993]] "code 15, fine code"
} -returnCodes error -match glob -result {core not running at code 15, fine code 5*}

# fine steps
test steps-1 {plausible steps} -body {
    trim::check_steps [fine_table 3 0.9987 4 0.9999 5 1.0012]
} -result {}
test steps-2 {fine trim has no effect} -body {
    trim::check_steps [fine_table 3 0.9999 4 0.9999]
} -returnCodes error -match glob -result {VREF1V0 moves 0 mV from fine code 3 to 4, outside*}
test steps-3 {falling output} -body {
    trim::check_steps [fine_table 3 1.0012 4 0.9999]
} -returnCodes error -match glob -result {VREF1V0 moves -1.3 mV*}
test steps-4 {no neighbours} -body {
    trim::check_steps [fine_table 2 0.9975 4 0.9999]
} -returnCodes error -result {no neighbouring fine codes measured}

# fine guess from the nominal code, and the searches below, with a nominal step of 1.25 mV
set design_step $trim::fine_step
set trim::fine_step 1.25e-3
test guess-1 {on target} -body {
    trim::fine_guess 1.0
} -result 4
test guess-2 {two steps low} -body {
    trim::fine_guess 0.998
} -result 6
test guess-3 {clamped at the last fine code} -body {
    trim::fine_guess 0.99
} -result 7
test guess-4 {clamped at fine code 0} -body {
    trim::fine_guess 1.01
} -result 0

# whole searches on made-up tables: VREF linear in the R3 code, VREF1V0 five thirds of
# it plus an offset, and a step per fine code
proc fake_measure {formula codes run} {
    lappend ::runs $codes
    set result [dict create]
    foreach code $codes {
        dict set result $code [entry [apply [list code $formula] $code]]
    }
    return $result
}

proc fake_codes {codes run} {
    lappend ::runs $codes
    set result [dict create]
    foreach code $codes {
        set vref [expr {0.5523 + 0.0031 * $code}]
        dict set result $code [entry $vref {} -49e-6 [expr {5.0 / 3 * $vref + $::offset}]]
    }
    return $result
}

proc fake_fine {step code fines run} {
    lappend ::runs [list $code $fines]
    set vref [expr {0.5523 + 0.0031 * $code}]
    set result [dict create]
    foreach fine $fines {
        set vout [expr {5.0 / 3 * $vref + $::offset + $step * ($fine - 4)}]
        dict set result $fine [entry $vref {} -49e-6 $vout]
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
test search-4 {both searches, known answer} -setup {
    set runs {}
    set offset 0.0
} -body {
    list [trim::search_both fake_codes {fake_fine 1.2475e-3}] $runs
} -result {{error_pct 0.2000 code 15 vref_mv 598.800 core_ua 49.000 error1v0_pct 0.0495 fine_code 6 vref1v0_mv 1000.495} {{8 24} {14 15 16} {15 {5 6 7}}}}
test search-5 {larger fine step than nominal, walks back one code} -setup {
    set runs {}
    set offset -0.0025
} -body {
    set figures [trim::search_both fake_codes {fake_fine 2e-3}]
    list $runs [dict get $figures fine_code] [dict get $figures error1v0_pct] [dict get $figures error_pct]
} -result {{{8 24} {14 15 16} {15 {6 7}} {15 5}} 6 0.0500 0.2000}
test search-6 {fine step outside the plausible range} -setup {
    set runs {}
    set offset 0.0
} -body {
    trim::search_both fake_codes {fake_fine 0.1e-3}
} -returnCodes error -match glob -result {VREF1V0 moves 0.1 mV*}
test search-7 {fine search that does not end} -setup {
    set runs {}
    set offset -0.0025
    set saved $trim::fine_max_runs
    set trim::fine_max_runs 2
} -body {
    trim::search_both fake_codes {fake_fine 2e-3}
} -cleanup {
    set trim::fine_max_runs $saved
} -returnCodes error -result {best code still moving after 2 runs}
test search-8 {fine search starts from the chosen R3 code's entry} -setup {
    set runs {}
    set offset 0.0
} -body {
    set table [trim::fine_search {fake_fine 1.2475e-3 15} [entry 0.5988 {} -49e-6 0.9955]]
    list $runs [lsort -integer [dict keys $table]] [dict get $table 4 vref1v0]
} -result {{{15 {6 7}} {15 5}} {4 5 6 7} 0.9955}
set trim::fine_step $design_step

# decks
test deck-1 {code bits on the sources} -body {
    set text [trim::code_deck {16 5} header.spice cells.spice analog.spice]
    list [regexp {\nVTRIM4 trim4_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u 0\)\n} $text] \
        [regexp {\nVTRIM0 trim0_drive 0 pwl\(0 0 8u 0 8.01u \{vddd\}\)\n} $text]
} -result {1 1}
test deck-2 {includes, load and temperature} -body {
    set text [trim::code_deck {16} header.spice cells.spice analog.spice]
    list [regexp {\n\.include header\.spice\n\.include cells\.spice\n\.include analog\.spice\n} $text] \
        [regexp {\nCLOAD VREF 0 5p\n} $text] [regexp {\n\.temp 27\n} $text]
} -result {1 1 1}
test deck-3 {leaves outside the configuration come before the level above} -body {
    set text [trim::code_deck {16} header.spice cells.spice analog.spice {core.spice ota.spice}]
    regexp {\n\.include cells\.spice\n\.include core\.spice\n\.include ota\.spice\n\.include analog\.spice\n} $text
} -result 1
test deck-4 {the solver options of the decks} -body {
    regexp {\n\.option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 vntol=1e-7\n} [trim::code_deck {16} h n a]
} -result 1
test deck-5 {powered and enabled from the start, near the running operating point} -body {
    set text [trim::code_deck {16} h n a]
    list [regexp {\nVSUPPLY VDDA 0 \{vdd\}\n} $text] [regexp {\nVEN en_drive 0 \{vddd\}\n} $text] \
        [regexp {\n\.nodeset v\(xanalog\.GP\)=\{vdd-0\.49\}} $text] \
        [regexp {\n\.nodeset v\(VREF1V0\)=1\.0 v\(xanalog\.TAP1V0\)=0\.6\n} $text]
} -result {1 1 1 1}
test deck-6 {last window ends with the run} -body {
    set text [trim::code_deck {8 24 3} h n a]
    list [regexp {\.tran 10n 24u 0 50n} $text] [regexp {vref_3 avg v\(VREF\) from=23u to=24u} $text]
} -result {1 1}
test deck-7 {no codes} -body {
    trim::code_deck {} h n a
} -returnCodes error -result {no codes to simulate}
test deck-8 {R3 search runs both outputs with the fine code at 4} -body {
    set text [trim::code_deck {8 24} h n a]
    list [regexp {\nVEN1V0 en1v0_drive 0 \{vddd\}\nREN1V0 en1v0_drive EN1V0_IN 1k\n} $text] \
        [regexp {\nCLOAD1V0 VREF1V0 0 5p\n} $text] \
        [regexp {\n\+ EN1V0_IN F0 F1 F2 VREF1V0 crabgap_analog\n} $text] \
        [regexp {\nVF2 f2_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u \{vddd\}\)\n} $text] \
        [regexp {\nVF0 f0_drive 0 pwl\(0 0 8u 0 8.01u 0\)\n} $text] \
        [regexp {\n\.meas tran vref1v0_24 avg v\(VREF1V0\) from=15u to=16u\n} $text]
} -result {1 1 1 1 1 1}
test deck-9 {sources for R3 code 15 and fine codes 5 6 7} -body {
    set text [trim::fine_deck 15 {5 6 7} h n a]
    list [regexp {\nVTRIM0 trim0_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u \{vddd\} 16u \{vddd\} 16.01u \{vddd\}\)\n} $text] \
        [regexp {\nVTRIM4 trim4_drive 0 pwl\(0 0 8u 0 8.01u 0 16u 0 16.01u 0\)\n} $text] \
        [regexp {\nVF0 f0_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u 0 16u 0 16.01u \{vddd\}\)\nRF0 f0_drive F0 1k\n} $text] \
        [regexp {\nVF1 f1_drive 0 pwl\(0 0 8u 0 8.01u \{vddd\} 16u \{vddd\} 16.01u \{vddd\}\)\n} $text] \
        [regexp {\nVF2 f2_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u \{vddd\} 16u \{vddd\} 16.01u \{vddd\}\)\n} $text]
} -result {1 1 1 1 1}
test deck-10 {fine windows by fine code} -body {
    set text [trim::fine_deck 15 {5 6 7} h n a]
    list [regexp {\n\.meas tran vref1v0_7 avg v\(VREF1V0\) from=23u to=24u\n} $text] \
        [regexp {\n\.meas tran early1v0_5 avg v\(VREF1V0\) from=5u to=6u\n} $text] \
        [regexp {\n\.tran 10n 24u 0 50n\n} $text]
} -result {1 1 1}
test deck-11 {fine code out of range} -body {
    trim::fine_deck 15 {7 8} h n a
} -returnCodes error -result {no such code: '8'}

cleanupTests

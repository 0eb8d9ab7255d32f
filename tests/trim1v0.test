# Tests of the TRIM1V0 search logic, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench trim1v0.tcl]
set cases [file join $here cases]

proc log_case {name} {
    return [trim::read_file [file join $::cases $name]]
}

proc entry {vout {early {}} {vref 0.6} {supply -49e-6}} {
    if {$early eq {}} {
        set early $vout
    }
    return [dict create vref $vref early $vref supply $supply vref1v0 $vout early1v0 $early]
}

proc fine_table {args} {
    set result [dict create]
    foreach {fine vout} $args {
        dict set result $fine [entry $vout]
    }
    return $result
}

customMatch near {apply {{expected actual} {
    expr {abs($expected - $actual) < 1e-6}
}}}

# fine code bits, F0 first
test bits-1 {nominal code} -body {
    trim1v0::fine_bits 4
} -result {0 0 1}
test bits-2 {low bits} -body {
    trim1v0::fine_bits 3
} -result {1 1 0}
test bits-3 {last code} -body {
    trim1v0::fine_bits 7
} -result {1 1 1}
test bits-4 {past the last code} -body {
    trim1v0::fine_bits 8
} -returnCodes error -match glob -result {no such code*}
test bits-5 {not a number} -body {
    trim1v0::fine_bits x
} -returnCodes error -match glob -result {no such code*}

# ngspice logs
test parse-1 {values of a good log} -body {
    set table [trim::parse_log [log_case trim1v0_good.log] {5 6 7} $trim1v0::kinds]
    list [dict get $table 6 vref1v0] [dict get $table 5 early1v0] [dict get $table 7 vref]
} -result {1.000514 0.9992705 0.5988105}
test parse-2 {missing measure} -body {
    trim::parse_log [log_case trim1v0_missing.log] {5 6 7} $trim1v0::kinds
} -returnCodes error -result {measure early1v0_6 missing}
test parse-3 {garbled value} -body {
    trim::parse_log [log_case trim1v0_garbled.log] {5 6 7} $trim1v0::kinds
} -returnCodes error -result {not a number: '1.0O1757e+00'}
test parse-4 {log of the R3 search lacks VREF1V0} -body {
    trim::parse_log [log_case trim_good.log] {8 24} $trim1v0::kinds
} -returnCodes error -result {measure vref1v0_8 missing}

# nearest fine code, below and above in both orders
test nearest-1 {below beats a larger step above} -body {
    trim::nearest [fine_table 5 0.9994 6 1.0008] [trim1v0::axis]
} -result 5
test nearest-2 {above beats a larger step below} -body {
    trim::nearest [fine_table 5 0.9992 6 1.0006] [trim1v0::axis]
} -result 6
test nearest-3 {above wins, entered first} -body {
    trim::nearest [fine_table 3 1.0004 2 0.9991 1 0.9979] [trim1v0::axis]
} -result 3
test nearest-4 {below wins, entered first} -body {
    trim::nearest [fine_table 3 0.9997 4 1.0009 5 1.0022] [trim1v0::axis]
} -result 3
test nearest-5 {tie goes to the lower code} -body {
    trim::nearest [fine_table 6 [expr {1 + 2.0 ** -10}] 5 [expr {1 - 2.0 ** -10}]] [trim1v0::axis]
} -result 5
test nearest-6 {error in percent of 1 V} -body {
    trim::error_pct 0.9988 $trim1v0::target
} -match near -result 0.12

# guess from the nominal code, and the searches below, with a nominal step of 1.25 mV
set design_step $trim1v0::nominal_step
set trim1v0::nominal_step 1.25e-3
test guess-1 {on target} -body {
    trim1v0::guess 1.0
} -result 4
test guess-2 {two steps low} -body {
    trim1v0::guess 0.998
} -result 6
test guess-3 {clamped at the last code} -body {
    trim1v0::guess 0.99
} -result 7
test guess-4 {clamped at code 0} -body {
    trim1v0::guess 1.01
} -result 0

# steps and running output
test steps-1 {plausible steps} -body {
    trim1v0::check_steps [fine_table 3 0.9987 4 0.9999 5 1.0012]
} -result {}
test steps-2 {fine trim has no effect} -body {
    trim1v0::check_steps [fine_table 3 0.9999 4 0.9999]
} -returnCodes error -match glob -result {VREF1V0 moves 0 mV from fine code 3 to 4, outside*}
test steps-3 {falling output} -body {
    trim1v0::check_steps [fine_table 3 1.0012 4 0.9999]
} -returnCodes error -match glob -result {VREF1V0 moves -1.3 mV*}
test steps-4 {no neighbours} -body {
    trim1v0::check_steps [fine_table 2 0.9975 4 0.9999]
} -returnCodes error -result {no neighbouring fine codes measured}
test running-1 {running} -body {
    trim1v0::check_running [fine_table 5 0.9993 6 1.0005]
} -result {}
test running-2 {second output off} -body {
    trim1v0::check_running [fine_table 5 0.0003]
} -returnCodes error -result {VREF1V0 not running at 5: 0.3 mV}
test running-3 {second output still moving} -body {
    trim1v0::check_running [dict create 5 [entry 0.9993 0.9988]]
} -returnCodes error -result {VREF1V0 not settled at 5}
test running-4 {dead core} -body {
    trim1v0::check_running [dict create 5 [entry 0.9993 {} 0.6 -0.2e-6]]
} -returnCodes error -match glob -result {core not running at code 5*}

# whole search on made-up tables: VREF linear in the R3 code, VREF1V0 five thirds of it
# times a fine factor
proc fake_codes {codes run} {
    lappend ::runs $codes
    set result [dict create]
    foreach code $codes {
        set vref [expr {0.5523 + 0.0031 * $code}]
        dict set result $code [entry [expr {5.0 / 3 * $vref + $::offset}] {} $vref]
    }
    return $result
}

proc fake_fine {step code fines run} {
    lappend ::runs [list $code $fines]
    set vref [expr {0.5523 + 0.0031 * $code}]
    set result [dict create]
    foreach fine $fines {
        set vout [expr {5.0 / 3 * $vref + $::offset + $step * ($fine - 4)}]
        dict set result $fine [entry $vout {} $vref]
    }
    return $result
}

test search-1 {known answer} -setup {
    set runs {}
    set offset 0.0
} -body {
    lassign [trim1v0::search fake_codes {fake_fine 1.2475e-3}] code table
    set fine [trim::nearest $table [trim1v0::axis]]
    list $runs $code $fine [format %.4f [trim::error_pct [dict get $table $fine vref1v0] 1.0]]
} -result {{{8 24} {14 15 16} {15 {5 6 7}}} 15 6 0.0495}
test search-2 {larger step than nominal, walks back one code} -setup {
    set runs {}
    set offset -0.0025
} -body {
    lassign [trim1v0::search fake_codes {fake_fine 2e-3}] code table
    list $runs [trim::nearest $table [trim1v0::axis]]
} -result {{{8 24} {14 15 16} {15 {6 7}} {15 5}} 6}
test search-3 {step outside the plausible range} -setup {
    set runs {}
    set offset 0.0
} -body {
    trim1v0::search fake_codes {fake_fine 0.1e-3}
} -returnCodes error -match glob -result {VREF1V0 moves 0.1 mV*}
test search-4 {search that does not end} -setup {
    set runs {}
    set offset -0.0025
    set saved $trim1v0::max_runs
    set trim1v0::max_runs 2
} -body {
    trim1v0::search fake_codes {fake_fine 2e-3}
} -cleanup {
    set trim1v0::max_runs $saved
} -returnCodes error -result {best code still moving after 2 runs}
set trim1v0::nominal_step $design_step

# decks
test deck-1 {sources for R3 code 15 and fine codes 5 6 7} -body {
    set text [trim1v0::fine_deck 15 {5 6 7} h n a]
    list [regexp {\nVTRIM0 trim0_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u \{vddd\} 16u \{vddd\} 16.01u \{vddd\}\)\n} $text] \
        [regexp {\nVTRIM4 trim4_drive 0 pwl\(0 0 8u 0 8.01u 0 16u 0 16.01u 0\)\n} $text] \
        [regexp {\nVF0 f0_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u 0 16u 0 16.01u \{vddd\}\)\nRF0 f0_drive F0 1k\n} $text] \
        [regexp {\nVF1 f1_drive 0 pwl\(0 0 8u 0 8.01u \{vddd\} 16u \{vddd\} 16.01u \{vddd\}\)\n} $text] \
        [regexp {\nVF2 f2_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u \{vddd\} 16u \{vddd\} 16.01u \{vddd\}\)\n} $text]
} -result {1 1 1 1 1}
test deck-2 {second output on, loaded and measured} -body {
    set text [trim1v0::fine_deck 15 {5 6 7} h n a]
    list [regexp {\nVEN1V0 en1v0_drive 0 \{vddd\}\nREN1V0 en1v0_drive EN1V0_IN 1k\n} $text] \
        [regexp {\nCLOAD1V0 VREF1V0 0 5p\n} $text] \
        [regexp {\n\+ EN1V0_IN F0 F1 F2 VREF1V0 crabgap_analog\n} $text] \
        [regexp {\n\.meas tran vref1v0_7 avg v\(VREF1V0\) from=23u to=24u\n} $text] \
        [regexp {\n\.meas tran early1v0_5 avg v\(VREF1V0\) from=5u to=6u\n} $text] \
        [regexp {\n\.tran 10n 24u 0 50n\n} $text]
} -result {1 1 1 1 1 1}
test deck-3 {R3 search deck holds the fine code at 4} -body {
    set text [trim1v0::code_deck {8 24} h n a]
    list [regexp {\nVF2 f2_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u \{vddd\}\)\n} $text] \
        [regexp {\nVF0 f0_drive 0 pwl\(0 0 8u 0 8.01u 0\)\n} $text] \
        [regexp {\n\.meas tran vref1v0_24 avg v\(VREF1V0\) from=15u to=16u\n} $text]
} -result {1 1 1}
test deck-4 {trim's own deck keeps the second output off} -body {
    set text [trim::deck {8 24} h n a]
    list [regexp {\nVEN1V0 en1v0_drive 0 0\nREN1V0 en1v0_drive EN1V0_IN 1k\n} $text] \
        [regexp {\nVF2 f2_drive 0 pwl\(0 \{vddd\} 8u \{vddd\} 8.01u \{vddd\}\)\n} $text] \
        [regexp {\nCLOAD1V0 VREF1V0 0 5p\n} $text] [regexp {vref1v0} $text]
} -result {1 1 1 0}
test deck-5 {fine code out of range} -body {
    trim1v0::fine_deck 15 {7 8} h n a
} -returnCodes error -result {no such code: '8'}

cleanupTests

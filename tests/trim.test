# Tests of the R3 and TRIM1V0 code search, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench trim.tcl]
set cases [file join $here cases trim]

proc log_case {name} {
    return [trim::read_file [file join $::cases $name]]
}

customMatch near {apply {{expected actual} {
    expr {abs($expected - $actual) < 1e-6}
}}}

# A made-up run at CODE and FINE: the R3 string rises 2.76 mV a tap from 552.4 mV, the main
# buffer adds OFFSET, and the second buffer holds its selected tap at VTAP plus OFFSET1V0;
# the selected tap's share of VREF1V0 is 0.6 at fine code 4, and 1.5 mV lower a code.
proc fake_entry {code fine {offset 0.0} {offset1v0 0.0} {step 2.76e-3} {share_step 1.5e-3}} {
    set entry [dict create supply_ua 48.0]
    for {set c 0} {$c < 32} {incr c} {
        dict set entry tap_$c [expr {0.5524 + $step * $c}]
    }
    set vtap [dict get $entry tap_$code]
    set point [expr {$vtap + $offset1v0}]
    set vout [expr {$point / (0.6 + $share_step * (4 - $fine))}]
    # string tap i, which fine code 7 - i selects
    for {set i 0} {$i < 8} {incr i} {
        dict set entry ftap_$i [expr {$vout * (0.6 + $share_step * ($i - 3))}]
    }
    dict set entry vtap $vtap
    dict set entry vref [expr {$vtap + $offset}]
    dict set entry tap1v0 $point
    dict set entry vref1v0 $vout
    return $entry
}

proc fake_measure {args} {
    lassign [lrange $args end-3 end] code fine run previous
    lappend ::runs [list $code $fine]
    lappend ::previous [dict exists $previous tap_0]
    return [fake_entry $code $fine {*}[lrange $args 0 end-4]]
}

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

# code bits, bit 0 first
test bits-1 {nominal code} -body {
    trim::code_bits 16
} -result {0 0 0 0 1}
test bits-2 {low bits} -body {
    trim::code_bits 5
} -result {1 0 1 0 0}
test bits-3 {all set} -body {
    trim::code_bits 31
} -result {1 1 1 1 1}
test bits-4 {past the last code} -body {
    trim::code_bits 32
} -returnCodes error -result {no such code: '32'}
test bits-5 {negative} -body {
    trim::code_bits -1
} -returnCodes error -result {no such code: '-1'}
test bits-6 {nominal fine code} -body {
    trim::code_bits 4 3
} -result {0 0 1}
test bits-7 {past the last fine code} -body {
    trim::code_bits 8 3
} -returnCodes error -result {no such code: '8'}
test bits-8 {fine code not a number} -body {
    trim::code_bits x 3
} -returnCodes error -result {no such code: 'x'}

# ngspice logs
test parse-1 {values of a good log} -body {
    set entry [trim::parse_log [log_case op_good.log]]
    list [dict get $entry vref] [dict get $entry tap_16] [dict get $entry ftap_7] \
        [dict get $entry supply_ua] [dict size $entry]
} -result {0.59664395852 0.59661510885 0.60258268632 48.060294732 45}
test parse-2 {missing file} -body {
    trim::parse_log [log_case no_such_run.log]
} -returnCodes error -match glob -result {cannot read*}
test parse-3 {missing name} -body {
    trim::parse_log [log_case op_missing.log]
} -returnCodes error -result {ftap_7 missing}
test parse-4 {nan value} -body {
    trim::parse_log [log_case op_nan.log]
} -returnCodes error -result {not a number: 'nan'}
test parse-5 {garbled value} -body {
    trim::parse_log [log_case op_garbled.log]
} -returnCodes error -result {not a number: '5.66231420O3e-01'}
test parse-6 {value with a unit after it} -body {
    trim::parse_log [log_case op_unit.log]
} -returnCodes error -match glob -result {unparsed line: 'vref1v0 = 9.9437911183e-01 V'}
test parse-7 {a net that the netlist lacks} -body {
    trim::parse_log [log_case op_no_vector.log]
} -returnCodes error -result {ngspice: Error: no such vector xanalog.xbuf1v0.t7}
test parse-8 {failed operating point} -body {
    trim::parse_log [log_case op_failed.log]
} -returnCodes error -result {ngspice: run simulation(s) aborted}
test parse-9 {empty log} -body {
    trim::parse_log [log_case op_empty.log]
} -returnCodes error -result {vref missing}
test parse-10 {name printed twice} -body {
    trim::parse_log "[log_case op_good.log]\ntap_3 = 5.6e-01\n"
} -returnCodes error -result {tap_3 printed twice}
test parse-11 {other names are not read} -body {
    dict exists [trim::parse_log "[log_case op_good.log]\ntap_32 = 5.6e-01\n"] tap_32
} -result 0

# predictions from the good log (code 16, fine code 4), and the next run's own log
test predict-1 {VREF at code 17 from the run at code 16} -body {
    lindex [trim::predict_vref [trim::parse_log [log_case op_good.log]]] 17
} -match near -result 0.5994061
test predict-2 {VREF at the code run is the run's own} -body {
    lindex [trim::predict_vref [trim::parse_log [log_case op_good.log]]] 16
} -match near -result 0.5966440
test predict-3 {VREF1V0 at code 16 and fine code 4 is the run's own} -body {
    lindex [trim::predict_vref1v0 [trim::parse_log [log_case op_good.log]] 16] 4
} -match near -result 0.9943791
test predict-4 {VREF1V0 at code 17, against the run at code 17} -body {
    set predicted [lindex [trim::predict_vref1v0 [trim::parse_log [log_case op_good.log]] 17] 4]
    set run [dict get [trim::parse_log [log_case op_code17.log]] vref1v0]
    list [format %.4f [expr {1e3 * $predicted}]] [expr {abs($predicted - $run) < 20e-6}]
} -result {998.9833 1}
test predict-5 {VREF1V0 rises with the fine code} -body {
    set outs [trim::predict_vref1v0 [trim::parse_log [log_case op_good.log]] 16]
    expr {[lindex $outs 5] > [lindex $outs 4] && [lindex $outs 0] < [lindex $outs 1]}
} -result 1
test choose-1 {the run at code 16 names code 17 and fine code 4} -body {
    trim::choose [trim::parse_log [log_case op_good.log]]
} -result {17 4}
test choose-2 {the run at code 17 names its own pair} -body {
    trim::choose [trim::parse_log [log_case op_code17.log]]
} -result {17 4}

# nearest, ties to the lower index
test nearest-1 {first} -body {
    trim::nearest {0.6001 0.6010 0.5980} 0.6
} -result 0
test nearest-2 {last} -body {
    trim::nearest {0.5970 0.6010 0.5999} 0.6
} -result 2
test nearest-3 {below beats a larger step above} -body {
    trim::nearest {0.5990 0.6011} 0.6
} -result 0
test nearest-4 {above beats a larger step below} -body {
    trim::nearest {0.5989 0.6010} 0.6
} -result 1
test nearest-5 {tie goes to the lower index} -body {
    trim::nearest {0.5 1.5} 1.0
} -result 0
test nearest-6 {no values} -body {
    trim::nearest {} 0.6
} -returnCodes error -result {no values}

# checks of each run
test run-1 {the good log passes} -body {
    trim::check_run [trim::parse_log [log_case op_good.log]] 16 4
} -result {}
test run-2 {a made-up run passes} -body {
    trim::check_run [fake_entry 20 2 1e-3 -2e-3] 20 2
} -result {}
test run-3 {no supply current} -body {
    trim::check_run [dict replace [fake_entry 16 4] supply_ua 0.2] 16 4
} -returnCodes error -result {core not running at code 16, fine code 4: VDDA current 0.2 uA}
test run-4 {current of the wrong sign} -body {
    trim::check_run [dict replace [fake_entry 16 4] supply_ua -48.0] 16 4
} -returnCodes error -match glob -result {core not running at code 16, fine code 4: VDDA current -48 uA}
test run-5 {VREF near ground} -body {
    trim::check_run [dict replace [fake_entry 16 4] vref 0.02] 16 4
} -returnCodes error -result {core not running at code 16, fine code 4: VREF 20.0 mV}
test run-6 {second output off} -body {
    trim::check_run [dict replace [fake_entry 16 4] vref1v0 0.001] 16 4
} -returnCodes error -result {VREF1V0 not running at code 16, fine code 4: 1.0 mV}
test run-7 {VTAP on another tap than the code's} -body {
    set entry [fake_entry 16 4]
    trim::check_run [dict replace $entry vtap [dict get $entry tap_17]] 16 4
} -returnCodes error -result {VTAP is not on tap T16 at code 16, fine code 4}
test run-8 {TAP1V0 on another tap than the fine code's} -body {
    trim::check_run [fake_entry 16 4] 16 5
} -returnCodes error -result {TAP1V0 is not on the tap of fine code 5 at code 16, fine code 5}
test run-9 {a shorted R3 step} -body {
    set entry [fake_entry 16 4]
    trim::check_run [dict replace $entry tap_9 [dict get $entry tap_8]] 16 4
} -returnCodes error -result {the R3 string rises 0 mV from T8 to T9 at code 16, fine code 4, outside 1.0 to 6.0}
test run-10 {R3 taps falling} -body {
    trim::check_run [fake_entry 16 4 0.0 0.0 -2.76e-3] 16 4
} -returnCodes error -match glob -result {the R3 string rises -2.76 mV from T0 to T1*}
test run-11 {fine steps too small} -body {
    trim::check_run [fake_entry 16 4 0.0 0.0 2.76e-3 0.3e-3] 16 4
} -returnCodes error -result {VREF1V0 moves 0.495 mV from fine code 0 to 1 at code 16, fine code 4, outside 1.0 to 4.0}
test run-12 {fine steps too large} -body {
    trim::check_run [fake_entry 16 4 0.0 0.0 2.76e-3 3e-3] 16 4
} -returnCodes error -match glob -result {VREF1V0 moves 4.* mV from fine code 0 to 1*}

# whole searches on made-up runs
test search-1 {two runs, nominal fine code} -setup {
    set runs {}
    set previous {}
} -body {
    lassign [trim::search fake_measure] code fine entry
    list $runs $code $fine [format %.4f [trim::error_pct [dict get $entry vref]]] $previous
} -result {{{16 4} {17 4}} 17 4 0.1133 {0 1}}
test search-2 {nominal pair is best: one run} -setup {
    set runs {}
} -body {
    lassign [trim::search {fake_measure 0.00344 0.00344}] code fine
    list $runs $code $fine
} -result {{{16 4}} 16 4}
test search-3 {second buffer offset moves the fine code} -setup {
    set runs {}
} -body {
    lassign [trim::search {fake_measure 0.0 -4.5e-3}] code fine entry
    list $runs $code $fine [format %.4f [trim::error_pct [dict get $entry vref1v0] 1.0]]
} -result {{{16 4} {17 7}} 17 7 0.1142}
test search-4 {fine range end} -setup {
    set runs {}
} -body {
    lassign [trim::search {fake_measure 0.0 -9e-3}] code fine
    list $runs $code $fine
} -result {{{16 4} {17 7}} 17 7}
test search-5 {R3 range end} -setup {
    set runs {}
} -body {
    lassign [trim::search {fake_measure -0.06 0.0}] code fine
    list $runs $code
} -result {{{16 4} {31 0}} 31}
test search-6 {a run that fails its check stops the search} -setup {
    set runs {}
} -body {
    trim::search {apply {{code fine run previous} {
        lappend ::runs [list $code $fine]
        dict replace [fake_entry $code $fine] supply_ua [expr {$run ? 0.1 : 48.0}]
    }}}
} -returnCodes error -result {core not running at code 17, fine code 4: VDDA current 0.1 uA}
test search-7 {runs that name each other: the nearer of the two as run} -setup {
    set runs {}
} -body {
    # the buffers' offsets move with the code: 2.0 mV at code 16 names code 17, and 2.2 mV
    # at code 17 names code 16, each with the second buffer's input point near 0.6 V there
    lassign [trim::search {apply {{code fine run previous} {
        lappend ::runs [list $code $fine]
        fake_entry $code $fine {*}[expr {$code == 16 ? {2.0e-3 0.68e-3} : {2.2e-3 3.44e-3}}]
    }}}] code fine entry
    list $runs $code $fine [format %.3f [expr {1e3 * [dict get $entry vref]}]]
} -result {{{16 4} {17 4}} 16 4 598.560}
test search-8 {a search that does not end} -setup {
    set runs {}
} -body {
    # every run names the next code up
    trim::search {apply {{code fine run previous} {
        lappend ::runs [list $code $fine]
        fake_entry $code $fine [expr {0.6 - 0.5524 - 2.76e-3 * ($code + 1)}]
    }}}
} -returnCodes error -result {best codes still moving after 4 runs}
test figures-1 {figures of a made-up search} -setup {
    set runs {}
} -body {
    trim::figures fake_measure
} -result {error_pct 0.1133 code 17 vref_mv 599.320 core_ua 48.000 error1v0_pct 0.1133 fine_code 4 vref1v0_mv 998.867}
test figures-2 {figures of the tt search from its two logs} -body {
    trim::figures {apply {{code fine run previous} {
        trim::parse_log [log_case [lindex {op_good.log op_code17.log} $run]]
    }}}
} -result {error_pct 0.0990 code 17 vref_mv 599.406 core_ua 48.106 error1v0_pct 0.1018 fine_code 4 vref1v0_mv 998.982}

# decks
test deck-1 {code bits on the sources} -body {
    set text [trim::op_deck 17 4 header.spice cells.spice analog.spice]
    list [regexp {\nVTRIM4 trim4_drive 0 \{vddd\}\nRTRIM4 trim4_drive TRIM4 1k\n} $text] \
        [regexp {\nVTRIM0 trim0_drive 0 \{vddd\}\n} $text] [regexp {\nVTRIM1 trim1_drive 0 0\n} $text] \
        [regexp {\nVF2 f2_drive 0 \{vddd\}\n} $text] [regexp {\nVF0 f0_drive 0 0\n} $text]
} -result {1 1 1 1 1}
test deck-2 {includes, load and temperature} -body {
    set text [trim::op_deck 16 4 header.spice cells.spice analog.spice]
    list [regexp {\n\.include header\.spice\n\.include cells\.spice\n\.include analog\.spice\n} $text] \
        [regexp {\nCLOAD VREF 0 5p\n} $text] [regexp {\nCLOAD1V0 VREF1V0 0 5p\n} $text] \
        [regexp {\n\.temp 27\n} $text]
} -result {1 1 1 1}
test deck-3 {leaves outside the configuration come before the level above} -body {
    set text [trim::op_deck 16 4 header.spice cells.spice analog.spice {core.spice ota.spice}]
    regexp {\n\.include cells\.spice\n\.include core\.spice\n\.include ota\.spice\n\.include analog\.spice\n} $text
} -result 1
test deck-4 {the solver options} -body {
    regexp {\n\.option klu reltol=1e-4 abstol=1e-11 rshunt=1e12 vntol=1e-7\n} [trim::op_deck 16 4 h n a]
} -result 1
test deck-5 {powered and enabled, both outputs on, near the running operating point} -body {
    set text [trim::op_deck 16 4 h n a]
    list [regexp {\nVSUPPLY VDDA 0 \{vdd\}\n} $text] [regexp {\nVEN en_drive 0 \{vddd\}\n} $text] \
        [regexp {\nVEN1V0 en1v0_drive 0 \{vddd\}\nREN1V0 en1v0_drive EN1V0_IN 1k\n} $text] \
        [regexp {\nVKICK kick_drive 0 0\n} $text] [regexp {\nVPRE pre_drive 0 0\n} $text] \
        [regexp {\n\.nodeset v\(xanalog\.GP\)=\{vdd-0\.49\}} $text] \
        [regexp {\n\.nodeset v\(VREF1V0\)=1\.0 v\(xanalog\.TAP1V0\)=0\.6\n} $text]
} -result {1 1 1 1 1 1 1}
test deck-6 {one operating point, every name printed} -body {
    set text [trim::op_deck 16 4 h n a]
    set printed {}
    foreach {- names} [regexp -all -inline -line {^print (.*)$} $text] {
        lappend printed {*}$names
    }
    list [regexp -all -line {^op$} $text] [regexp -all -line {^\.tran} $text] \
        [expr {$printed eq [trim::names]}] [llength $printed]
} -result {1 0 1 45}
test deck-7 {the taps read} -body {
    set text [trim::op_deck 16 4 h n a]
    list [regexp {\nlet tap_31 = v\(xanalog\.T31\)\n} $text] \
        [regexp {\nlet ftap_7 = v\(xanalog\.xbuf1v0\.T7\)\n} $text] \
        [regexp {\nlet supply_ua = -1e6\*i\(VSUPPLY\)\n} $text]
} -result {1 1 1}
test deck-10 {a later run starts from the operating point of the run before} -body {
    set first [trim::op_deck 16 4 h n a]
    set later [trim::op_deck 17 4 h n a {} [dict create xanalog.t31 0.638048 vref 0.5966] nodes.txt]
    list [regexp -all -line {^\.nodeset} $first] [regexp -all -line {^\.nodeset} $later] \
        [regexp {\n\.nodeset v\(xanalog\.t31\)=0\.638048 v\(vref\)=0\.5966\n} $later] \
        [regexp {\nop\nprint all > nodes\.txt\nlet vref = } $later] [regexp {print all} $first]
} -result {3 1 1 1 0}
test nodes-1 {node voltages of a run, inner nodes left out} -setup {
    set path [makeFile "xanalog.t16 = 5.966151e-01\nn.xanalog.xbuf.xm1.nsg13_lv_nmos#gp = 5.93e-01\nvref = 5.9664e-01\n" nodes.txt]
} -body {
    trim::read_nodes $path
} -cleanup {
    removeFile nodes.txt
} -result {xanalog.t16 0.5966151 vref 0.59664}
test nodes-2 {garbled node file} -setup {
    set path [makeFile "xanalog.t16 = 5.966151e-01 V\n" nodes.txt]
} -body {
    trim::read_nodes $path
} -cleanup {
    removeFile nodes.txt
} -returnCodes error -match glob -result {unparsed line in *}
test nodes-3 {empty node file} -setup {
    set path [makeFile "" nodes.txt]
} -body {
    trim::read_nodes $path
} -cleanup {
    removeFile nodes.txt
} -returnCodes error -match glob -result {no node voltages in *}
test deck-8 {code out of range} -body {
    trim::op_deck 32 4 h n a
} -returnCodes error -result {no such code: '32'}
test deck-9 {fine code out of range} -body {
    trim::op_deck 15 8 h n a
} -returnCodes error -result {no such code: '8'}

# setup
test setup-1 {run folder missing} -setup {
    set saved [array get env SIGNOFF_*]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    trim::setup
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

cleanupTests

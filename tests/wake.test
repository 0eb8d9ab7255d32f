# Tests of the wake bench's decks and log reading, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench wake.tcl]
set cases [file join $here cases wake]

proc log_case {name} {
    return [wake::read_file [file join $::cases $name]]
}

proc running {args} {
    set values [dict create core_on_ua 48.0 core_off_ua 34.8 vref_on 0.5966 vref_off 0.5961 \
        vref1v0_on 0.9944 t16_on 0.5965 t16_off 0.5960 vc_on 0.6078 gc_on 0.7194 gc_off 0.7193]
    return [dict merge $values $args]
}

proc deck_line {deck pattern} {
    foreach line [split $deck \n] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    return {}
}

# code pins, TRIM0 first
test bits-1 {mid code} -body {
    wake::code_bits 16
} -result {0 0 0 0 1}
test bits-2 {low bits} -body {
    wake::code_bits 5
} -result {1 0 1 0 0}
test bits-3 {past the last code} -body {
    wake::code_bits 32
} -returnCodes error -result {no such code: '32'}
test bits-4 {not a number} -body {
    wake::code_bits x
} -returnCodes error -result {no such code: 'x'}
test sources-1 {code 5 drives TRIM0 and TRIM2 high, TRIM1V0 stays at 4} -body {
    set lines [wake::code_sources 5]
    list [lsearch -inline $lines {Vt0 *}] [lsearch -inline $lines {Vt1 *}] \
        [lsearch -inline $lines {Vt2 *}] [lsearch -inline $lines {Rf2 *}]
} -result {{Vt0 t0_src 0 {vddd}} {Vt1 t1_src 0 0} {Vt2 t2_src 0 {vddd}} {Rf2 vddd f2 1k}}

# ngspice logs
set wanted $wake::running_figures
test parse-1 {values of a good log} -body {
    set found [wake::parse_log [log_case running_good.log] $wanted]
    list [dict get $found vref_on] [dict get $found vref_off] [dict get $found core_off_ua] \
        [dict get $found gc_off]
} -result {0.59664378448 0.59664419174 34.840166434 0.7194348722}
test parse-2 {missing figure} -body {
    wake::parse_log [log_case running_missing.log] $wanted
} -returnCodes error -result {t16_on missing}
test parse-3 {garbled value} -body {
    wake::parse_log [log_case running_garbled.log] $wanted
} -returnCodes error -result {not a number: '5.96642O000e-01'}
test parse-4 {figure printed twice} -body {
    wake::parse_log [log_case running_twice.log] $wanted
} -returnCodes error -result {vref_on printed twice}
test parse-5 {ngspice error} -body {
    wake::parse_log [log_case running_error.log] $wanted
} -returnCodes error -result {ngspice: Error: no such vector i(vdda)}
test parse-6 {failed measure of the transient} -body {
    wake::parse_log [log_case transient_failed_measure.log] [wake::figures]
} -returnCodes error -match glob -result {ngspice: *ready_at_2*}
test parse-7 {figures of a good transient log} -body {
    set found [wake::parse_log [log_case transient_good.log] [wake::figures]]
    list [dict get $found settle_us] [dict get $found pd_na] [dict get $found ready_at_2] \
        [dict get $found gc_kick_1_mv] [dict get $found dip_pct]
} -result {1.80299 4.89982 1.092513e-5 -13.794 0.769989}
test parse-8 {empty log} -body {
    wake::parse_log {} $wanted
} -returnCodes error -result {core_on_ua missing}

# running core, in both modes and both orders
test running-1 {both modes running} -body {
    wake::check_running [running]
} -result {}
test running-2 {dead with EN1V0 at 1} -body {
    wake::check_running [running core_on_ua 0.01]
} -returnCodes error -match glob -result {core not running * EN1V0 on*}
test running-3 {dead with EN1V0 at 0} -body {
    wake::check_running [running core_off_ua 0.01]
} -returnCodes error -match glob -result {core not running * EN1V0 off*}
test running-4 {second output off} -body {
    wake::check_running [running vref1v0_on 0.0]
} -returnCodes error -match glob -result {second output not running*}

# the transient deck
set deck [wake::transient_deck 16 [running] seq.spice cells.spice header.spice netlist.spice \
    analog.spice crabgap.spice]
test deck-1 {the first wake is judged in its own mode, the second in its own} -body {
    list [deck_line $deck {let final_1 =*}] [deck_line $deck {let final_2 =*}] \
        [deck_line $deck {let core_final_1 =*}] [deck_line $deck {let core_final_2 =*}]
} -result {{let final_1 = 0.5966} {let final_2 = 0.5961} {let core_final_1 = 0.5965} {let core_final_2 = 0.5960}}
test deck-2 {PD falls at 0.5 us, rises at 6 us and falls again at 7 us} -body {
    deck_line $deck {Vpd *}
} -result {Vpd pd_src 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0 6.0u 0 6.001u {vddd} 7.0u {vddd} 7.001u 0)}
test deck-3 {EN1V0 falls inside the short power-down} -body {
    deck_line $deck {Ven1v0 *}
} -result {Ven1v0 en1v0_src 0 pwl(0 {vddd} 6.5u {vddd} 6.501u 0)}
test deck-4 {the power-down window ends as PD falls, three clock periods long} -body {
    deck_line $deck {meas tran pd_a *}
} -result {meas tran pd_a avg idda from=0.2u to=0.5u}
test deck-8 {the end windows close each wake} -body {
    list [deck_line $deck {meas tran err_end_1 *}] [deck_line $deck {meas tran err_end_2 *}]
} -result {{meas tran err_end_1 avg err_1 from=5.5u to=6.0u} {meas tran err_end_2 avg err_2 from=12.0u to=12.5u}}
test deck-5 {every include, the sequencer's std cells before it} -body {
    lsearch -all -inline [split $deck \n] {.include *}
} -result {{.include header.spice} {.include netlist.spice} {.include cells.spice} {.include analog.spice} {.include crabgap.spice} {.include seq.spice}}
test deck-6 {no placeholder left} -body {
    regexp -inline {@[A-Z_0-9]+@} $deck
} -result {}
test deck-9 {GC as KICK ends, against the running value of each wake's mode} -body {
    list [deck_line $deck {let gc_kick_1_mv =*}] [deck_line $deck {let gc_kick_2_mv =*}] \
        [deck_line $deck {meas tran kick_fall_2 *}]
} -result {{let gc_kick_1_mv = 1000*(gc_kick_1 - 0.7194)} {let gc_kick_2_mv = 1000*(gc_kick_2 - 0.7193)} {meas tran kick_fall_2 when v(xdut.xanalog.KICK)=half fall=2}}
test deck-10 {the dip runs from PRE's end to the end of each wake, and is never negative} -body {
    list [deck_line $deck {meas tran vref_low_1 *}] [deck_line $deck {meas tran vref_low_2 *}] \
        [deck_line $deck {let dip_pct =*}]
} -result {{meas tran vref_low_1 min v(VREF) from=$&pre_end_1 to=6.0u} {meas tran vref_low_2 min v(VREF) from=$&pre_end_2 to=12.5u} {let dip_pct = max(0, max(dip_1_pct, dip_2_pct))}}
test deck-7 {code 31} -body {
    set other [wake::transient_deck 31 [running] s c h n a g]
    list [deck_line $other {Vt0 *}] [deck_line $other {Vt4 *}]
} -result {{Vt0 t0_src 0 {vddd}} {Vt4 t4_src 0 {vddd}}}

cleanupTests

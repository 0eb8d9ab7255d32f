# Tests of the sequencer bench's log reader. tests/cases/seq holds logs of its Icarus runs,
# the good and fault ones as written, the others cut or edited by hand.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench seq.tcl]
set cases [file join $here cases seq]

proc bench_log {name} {
    set figures [seq::parse_log [seq::read_file [file join $::cases $name]] seq_tb {failures checks}]
    return [list [dict get $figures failures] [dict get $figures checks]]
}

proc reset_log {name} {
    set figures [seq::parse_log [seq::read_file [file join $::cases $name]] seq_reset_tb {reset_x}]
    return [dict get $figures reset_x]
}

# self-checking bench
test bench-1 {clean run} -body {
    bench_log seq_tb_good.log
} -result {0 72}
test bench-2 {planted fault, misses counted} -body {
    bench_log seq_tb_fault.log
} -result {5 58}
test bench-3 {run cut short} -body {
    bench_log seq_tb_unfinished.log
} -returnCodes error -result {seq_tb did not finish}
test bench-4 {failures unlike the FAIL lines} -body {
    bench_log seq_tb_miscounted.log
} -returnCodes error -match glob -result {seq_tb: failures = 2, but 3 failed}
test bench-5 {line of another kind} -body {
    bench_log seq_tb_garbled.log
} -returnCodes error -match glob -result {seq_tb: unparsed line: 'VCD warning*}
test bench-6 {fatal stop} -body {
    bench_log seq_tb_fatal.log
} -returnCodes error -match glob -result {seq_tb: unparsed line: 'FATAL*}
test bench-7 {figure missing} -body {
    bench_log seq_tb_no_checks.log
} -returnCodes error -result {seq_tb: no checks}
test bench-8 {figure printed twice} -body {
    seq::parse_log "pass  a  b\nfailures = 0\nchecks = 1\nchecks = 1\nseq_tb done\n" seq_tb {failures checks}
} -returnCodes error -result {seq_tb: checks printed twice}
test bench-9 {figure not a count} -body {
    seq::parse_log "pass  a  b\nfailures = -1\nchecks = 1\nseq_tb done\n" seq_tb {failures checks}
} -returnCodes error -result {seq_tb: failures is not a count: '-1'}
test bench-10 {no check made} -body {
    seq::parse_log "failures = 0\nchecks = 0\nseq_tb done\n" seq_tb {failures checks}
} -returnCodes error -result {seq_tb made no check}

# reset test
test reset-1 {clean run} -body {
    reset_log seq_reset_tb_good.log
} -result 0
test reset-2 {unknown outputs counted} -body {
    reset_log seq_reset_tb_unknown.log
} -result 3
test reset-3 {a case missing} -body {
    reset_log seq_reset_tb_short.log
} -returnCodes error -result {seq_reset_tb: 13 cases, but 12 passed and 0 failed}

cleanupTests

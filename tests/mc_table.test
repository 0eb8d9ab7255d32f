# Tests of the mismatch summary, on hand-written sample logs

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] corners mc_table.tcl]
set folder [file join $here cases mc_summary]

customMatch near {apply {{expected actual} {
    foreach want $expected got $actual {
        if {[string is double -strict $want]} {
            if {![string is double -strict $got] || abs($want - $got) > 1e-9} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}}}

test mc-1 {worst is the largest for a max figure, whatever the order} -setup {
    set mc::samples 3
} -body {
    lrange [mc::summary $folder tc box_ppm] 0 6
} -match near -result {tc box_ppm 3 3 2 2.0 1.0}

test mc-2 {worst is the smallest for a min figure, and plain runs are left out} -setup {
    set mc::samples 3
} -body {
    lrange [mc::summary $folder psrr psrr_db] 0 6
} -match near -result {psrr psrr_db 3 41 2 43.0 2.0}

test mc-3 {a garbled or missing figure is listed and not averaged} -setup {
    set mc::samples 3
} -body {
    set summary [mc::summary $folder trim error_pct]
    list [lindex $summary 2] [lindex $summary end]
} -result {1 {too few values; no error_pct in sample 2, 3}}

test mc-4 {a short run is reported} -setup {
    set mc::samples 300
} -body {
    lindex [mc::summary $folder tc box_ppm] end
} -result {3 sample folders, not 300}

test mc-5 {a bench with no listed figure is an error} -body {
    mc::summary $folder noise vn_uvrms
} -returnCodes error -result {no figure is listed for bench noise}

test mc-6 {an empty folder gives no values} -setup {
    set mc::samples 300
} -body {
    lindex [mc::summary [file join $here cases no_such_folder] tc box_ppm] end
} -result {too few values; 0 sample folders, not 300}

test mc-7 {trim gives both outputs' errors} -body {
    mc::bench_figures trim
} -result {{error_pct max {at most 0.4 (trimmed_error_mismatch)}} {error1v0_pct max {at most 0.5 (vref1v0_level_mismatch)}}}

test mc-8 {second figure of a bench, read apart from the first} -setup {
    set mc::samples 3
} -body {
    mc::summary $folder trim error1v0_pct
} -match near -result {trim error1v0_pct 2 0.3 1 0.25 0.07071067811865475 0.3 1 {at most 0.5 (vref1v0_level_mismatch)} {no error1v0_pct in sample 3}}

test mc-9 {a figure not listed for the bench is an error} -body {
    mc::summary $folder trim vref_mv
} -returnCodes error -result {no figure vref_mv is listed for bench trim}

test mc-10 {worst of CI's samples, largest for a max figure} -setup {
    set mc::samples 3
    set mc::ci_samples 2
} -body {
    lrange [mc::summary $folder tc box_ppm] 7 8
} -cleanup {
    set mc::ci_samples 30
} -result {3 2}

test mc-11 {worst of CI's samples, smallest for a min figure and apart from the overall worst} -setup {
    set mc::samples 3
    set mc::ci_samples 1
} -body {
    list {*}[lrange [mc::summary $folder psrr psrr_db] 3 4] {*}[lrange [mc::summary $folder psrr psrr_db] 7 8]
} -cleanup {
    set mc::ci_samples 30
} -result {41 2 45 1}

test mc-12 {a tie goes to the lower seed} -body {
    mc::worst_of {7 2.5 3 2.5 5 1.0} max
} -result {2.5 3}

test mc-13 {worst of a min figure, in both orders} -body {
    list [mc::worst_of {1 40.5 2 42} min] [mc::worst_of {1 42 2 40.5} min]
} -result {{40.5 1} {40.5 2}}

cleanupTests

# R3 code search, then TRIM1V0 search for VREF1V0, run by signoff once per corner and sample

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval trim1v0 {
    variable target 1.0
    variable codes 8
    variable max_runs 5

    # VREF1V0 per fine code, V
    variable nominal_step 2.3e-3
    variable min_step 1.0e-3
    variable max_step 4.0e-3

    # running output
    variable max_offset 0.2
    variable settle_v 1e-4

    variable kinds {vref early supply vref1v0 early1v0}
}

proc trim1v0::axis {} {
    variable target
    variable codes
    variable max_runs
    variable min_step
    variable max_step
    return [dict create key vref1v0 target $target codes $codes \
        min_slope $min_step max_slope $max_step max_runs $max_runs check trim1v0::check_steps]
}

proc trim1v0::fine_bits {fine} {
    return [trim::code_bits $fine 3]
}

# R3 codes one per plateau, TRIM1V0 at its nominal code
proc trim1v0::code_deck {codes header netlist analog {leaves {}}} {
    set fines [lrepeat [llength $codes] $::trim::fine_nominal]
    return [trim::plateau_deck "R3 code search with VREF1V0 on, codes $codes" \
        $codes $codes $fines 1 $header $netlist $analog $leaves]
}

# One R3 code, TRIM1V0 codes one per plateau
proc trim1v0::fine_deck {code fines header netlist analog {leaves {}}} {
    return [trim::plateau_deck "TRIM1V0 search at code $code, fine codes $fines" \
        $fines [lrepeat [llength $fines] $code] $fines 1 $header $netlist $analog $leaves]
}

proc trim1v0::check_running {table} {
    variable target
    variable max_offset
    variable settle_v
    trim::check_running $table
    dict for {label entry} $table {
        set vout [dict get $entry vref1v0]
        if {abs($vout - $target) > $max_offset * $target} {
            error "VREF1V0 not running at $label: [format %.1f [expr {1e3 * $vout}]] mV"
        }
        if {abs($vout - [dict get $entry early1v0]) > $settle_v} {
            error "VREF1V0 not settled at $label"
        }
    }
}

# Every pair of neighbouring fine codes measured must differ by a plausible step.
proc trim1v0::check_steps {table} {
    variable min_step
    variable max_step
    set pairs 0
    foreach fine [lsort -integer [dict keys $table]] {
        if {![dict exists $table [expr {$fine + 1}]]} {
            continue
        }
        incr pairs
        set step [expr {[dict get $table [expr {$fine + 1}] vref1v0] - [dict get $table $fine vref1v0]}]
        if {$step < $min_step || $step > $max_step} {
            error "VREF1V0 moves [format %.3g [expr {1e3 * $step}]] mV from fine code $fine to\
                [expr {$fine + 1}], outside [expr {1e3 * $min_step}] to [expr {1e3 * $max_step}]"
        }
    }
    if {!$pairs} {
        error "no neighbouring fine codes measured"
    }
}

# Fine code expected to bring VREF1V0 nearest the target, from its value at the nominal code
proc trim1v0::guess {vout} {
    variable target
    variable codes
    variable nominal_step
    set fine [expr {$::trim::fine_nominal + round(($target - $vout) / $nominal_step)}]
    return [expr {min(max($fine, 0), $codes - 1)}]
}

# The R3 search as trim.tcl runs it, whose runs also measure VREF1V0 at the nominal fine
# code. From there a guess with the nominal step, then the walk as for R3.
# measure_codes takes codes and a run index, measure_fine an R3 code, fine codes and a run
# index. Returns the R3 code and the table of fine codes.
proc trim1v0::search {measure_codes measure_fine} {
    set table [trim::search $measure_codes]
    set code [trim::nearest $table]
    set entry [dict get $table $code]
    set fine_table [dict create $::trim::fine_nominal $entry]
    set guess [guess [dict get $entry vref1v0]]
    set fine_table [trim::walk [list {*}$measure_fine $code] $fine_table $guess [axis]]
    return [list $code $fine_table]
}

proc trim1v0::report {label table} {
    dict for {key entry} $table {
        puts [format "%s %2d: VREF %.3f mV, VREF1V0 %.3f mV, VDDA %.2f uA" $label $key \
            [expr {1e3 * [dict get $entry vref]}] [expr {1e3 * [dict get $entry vref1v0]}] \
            [trim::supply_ua $entry]]
    }
}

proc trim1v0::simulate_codes {codes index} {
    variable kinds
    set table [trim::run trim1v0_code_$index [code_deck $codes {*}[trim::includes]] $codes $kinds]
    report code $table
    check_running $table
    return $table
}

proc trim1v0::simulate_fine {code fines index} {
    variable kinds
    set table [trim::run trim1v0_fine_$index [fine_deck $code $fines {*}[trim::includes]] $fines $kinds]
    report "code $code, fine" $table
    check_running $table
    return $table
}

proc trim1v0::main {args} {
    trim::setup {*}$args
    lassign [search trim1v0::simulate_codes trim1v0::simulate_fine] code fine_table
    set fine [trim::nearest $fine_table [axis]]
    set entry [dict get $fine_table $fine]
    set vout [dict get $entry vref1v0]
    puts "error_pct = [format %.4f [trim::error_pct $vout $::trim1v0::target]]"
    puts "code = $code"
    puts "fine_code = $fine"
    puts "vref1v0_mv = [format %.3f [expr {1e3 * $vout}]]"
    puts "vref_mv = [format %.3f [expr {1e3 * [dict get $entry vref]}]]"
    puts "core_ua = [format %.3f [trim::supply_ua $entry]]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {trim1v0::main {*}$argv} message]} {
        puts stderr "trim1v0: $message"
        exit 1
    }
}

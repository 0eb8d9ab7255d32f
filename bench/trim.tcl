# R3 code search on crabgap_analog, run by signoff once per corner and sample

namespace eval trim {
    variable root [pwd]
    # leaves that the configuration does not list, as paths from the project's root
    variable leaves {}
    variable target 0.6
    variable codes 32
    variable first_codes {8 24}
    variable max_runs 5

    # run timing, us
    variable first_us 20
    variable step_us 8
    variable edge_us 0.01

    # running core
    variable min_supply_ua 5
    variable max_offset 0.2
    variable settle_v 1e-4

    # VREF per code, V
    variable min_slope 1e-3
    variable max_slope 6e-3
}

proc trim::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc trim::check_code {code} {
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "no such code: '$code'"
    }
    return $code
}

proc trim::code_bits {code} {
    check_code $code
    set bits {}
    for {set i 0} {$i < 5} {incr i} {
        lappend bits [expr {($code >> $i) & 1}]
    }
    return $bits
}

proc trim::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Plateau ends, us. The first plateau also covers power-up and start-up.
proc trim::plateau_ends {count} {
    variable first_us
    variable step_us
    set ends {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ends [expr {$first_us + $i * $step_us}]
    }
    return $ends
}

proc trim::deck {codes header netlist analog {leaves {}}} {
    variable edge_us
    if {![llength $codes]} {
        error "no codes to simulate"
    }
    foreach code $codes {
        check_code $code
    }
    set ends [plateau_ends [llength $codes]]
    set stop [lindex $ends end]

    set lines [list "R3 code search, codes $codes" ".include $header" ".include $netlist"]
    foreach leaf $leaves {
        lappend lines ".include $leaf"
    }
    lappend lines ".include $analog"
    lappend lines "* the search is defined at 27 C whatever the corner's temperature" ".temp 27"
    # abstol as in the other start-up transients: with the default, mismatch sample 28 at tt
    # stopped on "timestep too small" at an npn while the core started (doc/design_notes.rst)
    # rshunt 1e12 and vntol 1e-7 as in the wake deck: with either alone some mismatch samples
    # still stopped on "timestep too small" at an npn of Q2 as the core started
    lappend lines ".option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 vntol=1e-7"

    # supply ramp, then enable
    lappend lines "VSUPPLY VDDA 0 pwl(0 0 1u {vdd})"
    lappend lines "VEN en_drive 0 pwl(0 0 2u 0 2.01u {vddd})" "REN en_drive EN_IN 1k"
    lappend lines "VKICK kick_drive 0 0" "RKICK kick_drive KICK_IN 1k"
    lappend lines "VPRE pre_drive 0 0" "RPRE pre_drive PRE_IN 1k"

    # code bits, one plateau per code
    set levels [list 0 "\{vddd\}"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [lindex $levels [lindex [code_bits [lindex $codes 0]] $bit]]
        set points [list 0 $level]
        foreach code [lrange $codes 1 end] end [lrange $ends 0 end-1] {
            set next [lindex $levels [lindex [code_bits $code] $bit]]
            lappend points ${end}u $level [expr {$end + $edge_us}]u $next
            set level $next
        }
        lappend lines "VTRIM$bit trim${bit}_drive 0 pwl([join $points])" "RTRIM$bit trim${bit}_drive TRIM$bit 1k"
    }

    lappend lines "XANALOG VDDA 0 EN_IN KICK_IN PRE_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ALIVE crabgap_analog"
    lappend lines "CLOAD VREF 0 5p" "CALIVE ALIVE 0 5f"
    # 10 ns step limit as in the start-up bench: with 50 ns, and later with 20 ns, some
    # mismatch samples at tt stopped on "timestep too small" at an npn as the core started
    lappend lines ".tran 10n ${stop}u 0 10n"

    # last microsecond of each plateau, and one 2 us earlier for settling
    foreach code $codes end $ends {
        lappend lines ".meas tran vref_$code avg v(VREF) from=[expr {$end - 1}]u to=${end}u"
        lappend lines ".meas tran early_$code avg v(VREF) from=[expr {$end - 3}]u to=[expr {$end - 2}]u"
        lappend lines ".meas tran supply_$code avg i(VSUPPLY) from=[expr {$end - 1}]u to=${end}u"
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# One log line per measure, "name = value from= t1 to= t2" as ngspice prints it.
# Every measure asked for must be there once, as a plain number over a real window.
proc trim::parse_log {text codes} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp {^\s*(vref|early|supply)_[0-9]+\s*=} $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$} $line -> name value from to]} {
            error "unparsed line: '[string trim $line]'"
        }
        if {[number $from] >= [number $to]} {
            error "measure $name has an empty window"
        }
        if {[dict exists $found $name]} {
            error "measure $name printed twice"
        }
        dict set found $name [number $value]
    }
    if {![llength $codes]} {
        error "no codes to read"
    }
    set table [dict create]
    foreach code $codes {
        check_code $code
        foreach kind {vref early supply} {
            if {![dict exists $found ${kind}_$code]} {
                error "measure ${kind}_$code missing"
            }
            dict set table $code $kind [dict get $found ${kind}_$code]
        }
    }
    return $table
}

# The supply measure is the current into VSUPPLY, negative while it feeds the macro.
proc trim::supply_ua {entry} {
    return [expr {-1e6 * [dict get $entry supply]}]
}

proc trim::check_running {table} {
    variable target
    variable min_supply_ua
    variable max_offset
    variable settle_v
    if {![dict size $table]} {
        error "no codes measured"
    }
    dict for {code entry} $table {
        set supply [supply_ua $entry]
        set vref [dict get $entry vref]
        if {$supply < $min_supply_ua} {
            error "core not running at code $code: VDDA current [format %.3g $supply] uA"
        }
        if {abs($vref - $target) > $max_offset * $target} {
            error "core not running at code $code: VREF [format %.1f [expr {1e3 * $vref}]] mV"
        }
        if {abs($vref - [dict get $entry early]) > $settle_v} {
            error "VREF not settled at code $code"
        }
    }
}

# Least-squares line through the measured codes, solved for the target.
proc trim::predict {table} {
    variable target
    variable codes
    variable min_slope
    variable max_slope
    if {[dict size $table] < 2} {
        error "need two codes to predict, got [dict size $table]"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    dict for {code entry} $table {
        incr n
        set sx [expr {$sx + $code}]
        set sy [expr {$sy + [dict get $entry vref]}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    dict for {code entry} $table {
        set sxx [expr {$sxx + ($code - $mx) ** 2}]
        set sxy [expr {$sxy + ($code - $mx) * ([dict get $entry vref] - $my)}]
    }
    if {$sxx == 0} {
        error "need two different codes to predict"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope < $min_slope || $slope > $max_slope} {
        error "VREF moves [format %.3g [expr {1e3 * $slope}]] mV per code, outside [expr {1e3 * $min_slope}] to [expr {1e3 * $max_slope}]"
    }
    set code [expr {round($mx + ($target - $my) / $slope)}]
    return [expr {min(max($code, 0), $codes - 1)}]
}

# Nearest to the target. A tie goes to the lower code.
proc trim::nearest {table} {
    variable target
    if {![dict size $table]} {
        error "no codes measured"
    }
    set best {}
    foreach code [lsort -integer [dict keys $table]] {
        set distance [expr {abs([dict get $table $code vref] - $target)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Codes from the list that are in range and not measured yet
proc trim::unmeasured {table candidates} {
    variable codes
    set result {}
    foreach code $candidates {
        if {$code >= 0 && $code < $codes && ![dict exists $table $code] && $code ni $result} {
            lappend result $code
        }
    }
    return $result
}

# Two codes give a guess, then the guess and its neighbours are measured. While the
# best code so far has an unmeasured neighbour, that neighbour is measured too.
# measure takes a list of codes and a run index, and returns their table.
proc trim::search {measure} {
    variable first_codes
    variable max_runs
    set table [{*}$measure $first_codes 0]
    set guess [predict $table]
    set todo [unmeasured $table [list [expr {$guess - 1}] $guess [expr {$guess + 1}]]]
    for {set run 1} {1} {incr run} {
        if {![llength $todo]} {
            set best [nearest $table]
            set todo [unmeasured $table [list [expr {$best - 1}] [expr {$best + 1}]]]
            if {![llength $todo]} {
                return $table
            }
        }
        if {$run >= $max_runs} {
            error "best code still moving after $run runs"
        }
        set table [dict merge $table [{*}$measure $todo $run]]
        set todo {}
    }
}

proc trim::error_pct {vref} {
    variable target
    return [expr {100.0 * abs($vref - $target) / $target}]
}

# Every run is a separate ngspice call on the same netlist and seed, so it draws the
# same mismatch sample.
proc trim::simulate {codes index} {
    global env
    variable root
    set deck [file join $env(SIGNOFF_DIR) trim_$index.sp]
    set log [file join $env(SIGNOFF_DIR) trim_$index.log]
    set channel [open $deck w]
    variable leaves
    set paths {}
    foreach leaf $leaves {
        lappend paths [file join $root $leaf]
    }
    puts -nonewline $channel [deck $codes $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $root circuit crabgap_analog.spice] $paths]
    close $channel

    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on codes $codes, see $log: $message"
    }
    set table [parse_log [read_file $log] $codes]
    dict for {code entry} $table {
        puts [format "code %2d: VREF %.3f mV, VDDA %.2f uA" $code \
            [expr {1e3 * [dict get $entry vref]}] [supply_ua $entry]]
    }
    check_running $table
    return $table
}

proc trim::main {args} {
    global env
    variable root
    variable leaves $args
    # SPICE_USERINIT_DIR is where ngspice finds signoff's start-up file, which loads
    # the kit's OSDI models and holds ngspice to one thread
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    set root [pwd]
    cd $env(SIGNOFF_DIR)

    set table [search trim::simulate]
    set best [nearest $table]
    set vref [dict get $table $best vref]
    puts "error_pct = [format %.4f [error_pct $vref]]"
    puts "code = $best"
    puts "vref_mv = [format %.3f [expr {1e3 * $vref}]]"
    puts "core_ua = [format %.3f [supply_ua [dict get $table $best]]]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {trim::main {*}$argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}

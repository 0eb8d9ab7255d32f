# R3 code search, then TRIM1V0 search, run by signoff once per corner and sample

namespace eval trim {
    variable root [pwd]
    # leaves that the configuration does not list, as paths from the project's root
    variable leaves {}

    # R3 code, VREF
    variable target 0.6
    variable codes 32
    variable first_codes {8 24}
    variable max_runs 5
    variable min_slope 1e-3
    variable max_slope 6e-3

    # TRIM1V0 code, VREF1V0
    variable fine_target 1.0
    variable fine_codes 8
    variable fine_nominal 4
    variable fine_max_runs 5
    variable fine_step 2.3e-3
    variable fine_min_step 1.0e-3
    variable fine_max_step 4.0e-3

    # run timing, us
    variable first_us 8
    variable step_us 8
    variable edge_us 0.01

    # running core and outputs, as a fraction of each target
    variable min_supply_ua 5
    variable max_offset 0.2
    variable settle_v 1e-4

    # measures of each plateau
    variable kinds {vref early supply vref1v0 early1v0}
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

proc trim::code_bits {code {width 5}} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
        error "no such code: '$code'"
    }
    set bits {}
    for {set i 0} {$i < $width} {incr i} {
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

# Plateau ends, us. The first plateau also covers the settling from the nodesets.
proc trim::plateau_ends {count} {
    variable first_us
    variable step_us
    set ends {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ends [expr {$first_us + $i * $step_us}]
    }
    return $ends
}

# PWL sources of a code's bits, NAME0 first, one level per plateau
proc trim::bit_sources {name width codes ends} {
    variable edge_us
    set levels [list 0 "\{vddd\}"]
    set net [string tolower $name]
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [lindex $levels [lindex [code_bits [lindex $codes 0] $width] $bit]]
        set points [list 0 $level]
        foreach code [lrange $codes 1 end] end [lrange $ends 0 end-1] {
            set next [lindex $levels [lindex [code_bits $code $width] $bit]]
            lappend points ${end}u $level [expr {$end + $edge_us}]u $next
            set level $next
        }
        lappend lines "V$name$bit $net${bit}_drive 0 pwl([join $points])" "R$name$bit $net${bit}_drive $name$bit 1k"
    }
    return $lines
}

# R3 codes one per plateau, TRIM1V0 at its nominal code
proc trim::code_deck {codes header netlist analog {leaves {}}} {
    variable fine_nominal
    set fines [lrepeat [llength $codes] $fine_nominal]
    return [plateau_deck "R3 code search, codes $codes" $codes $codes $fines $header $netlist $analog $leaves]
}

# One R3 code, TRIM1V0 codes one per plateau
proc trim::fine_deck {code fines header netlist analog {leaves {}}} {
    return [plateau_deck "TRIM1V0 search at code $code, fine codes $fines" \
        $fines [lrepeat [llength $fines] $code] $fines $header $netlist $analog $leaves]
}

# One plateau per label, with the R3 and TRIM1V0 codes from lists of the same length.
# Both outputs run and are measured.
proc trim::plateau_deck {title labels codes fines header netlist analog {leaves {}}} {
    if {![llength $codes]} {
        error "no codes to simulate"
    }
    if {[llength $labels] != [llength $codes] || [llength $fines] != [llength $codes]} {
        error "one label, R3 code and TRIM1V0 code needed for each plateau"
    }
    foreach code $codes fine $fines {
        check_code $code
        code_bits $fine 3
    }
    set ends [plateau_ends [llength $codes]]
    set stop [lindex $ends end]

    set lines [list $title ".include $header" ".include $netlist"]
    foreach leaf $leaves {
        lappend lines ".include $leaf"
    }
    lappend lines ".include $analog"
    lappend lines "* the search is defined at 27 C whatever the corner's temperature" ".temp 27"
    lappend lines ".option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 vntol=1e-7"

    # Powered and enabled from the start, so the run begins at the running operating point.
    # A start-up before the first plateau stopped some mismatch samples on "timestep too
    # small" at an npn, with every step limit down to 10 ns (doc/design_notes.rst); the
    # start-up is the startup and wake benches' part.
    lappend lines "VSUPPLY VDDA 0 {vdd}"
    lappend lines "VEN en_drive 0 {vddd}" "REN en_drive EN_IN 1k"
    lappend lines "VKICK kick_drive 0 0" "RKICK kick_drive KICK_IN 1k"
    lappend lines "VPRE pre_drive 0 0" "RPRE pre_drive PRE_IN 1k"
    lappend lines "VEN1V0 en1v0_drive 0 {vddd}" "REN1V0 en1v0_drive EN1V0_IN 1k"
    lappend lines ".nodeset v(xanalog.GP)={vdd-0.49} v(xanalog.GC)={vdd-0.49} v(xanalog.GCZ)={vdd-0.49} v(xanalog.GCAS)={vdd-0.63}" \
        ".nodeset v(xanalog.VA)=0.65 v(xanalog.VB)=0.65 v(xanalog.VC)=0.65 v(xanalog.T31)=0.64 v(VREF)=0.6 v(xanalog.VTAP)=0.6" \
        ".nodeset v(VREF1V0)=1.0 v(xanalog.TAP1V0)=0.6"

    # code bits, one plateau per code
    lappend lines {*}[bit_sources TRIM 5 $codes $ends] {*}[bit_sources F 3 $fines $ends]

    lappend lines "XANALOG VDDA 0 EN_IN KICK_IN PRE_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ALIVE" \
        "+ EN1V0_IN F0 F1 F2 VREF1V0 crabgap_analog"
    lappend lines "CLOAD VREF 0 5p" "CLOAD1V0 VREF1V0 0 5p" "CALIVE ALIVE 0 5f"
    lappend lines ".tran 10n ${stop}u 0 50n"

    # last microsecond of each plateau, and one 2 us earlier for settling
    foreach label $labels end $ends {
        set last "from=[expr {$end - 1}]u to=${end}u"
        set early "from=[expr {$end - 3}]u to=[expr {$end - 2}]u"
        lappend lines ".meas tran vref_$label avg v(VREF) $last"
        lappend lines ".meas tran early_$label avg v(VREF) $early"
        lappend lines ".meas tran supply_$label avg i(VSUPPLY) $last"
        lappend lines ".meas tran vref1v0_$label avg v(VREF1V0) $last"
        lappend lines ".meas tran early1v0_$label avg v(VREF1V0) $early"
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# One log line per measure, "name = value from= t1 to= t2" as ngspice prints it.
# Every measure asked for must be there once, as a plain number over a real window.
proc trim::parse_log {text codes} {
    variable kinds
    set found [dict create]
    set wanted "^\\s*([join $kinds |])_\[0-9\]+\\s*="
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp $wanted $line]} {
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
        foreach kind $kinds {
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

# label names the table's keys in the messages
proc trim::check_running {table {label code}} {
    variable target
    variable fine_target
    variable min_supply_ua
    variable max_offset
    variable settle_v
    if {![dict size $table]} {
        error "no codes measured"
    }
    dict for {key entry} $table {
        set supply [supply_ua $entry]
        set vref [dict get $entry vref]
        set vout [dict get $entry vref1v0]
        if {$supply < $min_supply_ua} {
            error "core not running at $label $key: VDDA current [format %.3g $supply] uA"
        }
        if {abs($vref - $target) > $max_offset * $target} {
            error "core not running at $label $key: VREF [format %.1f [expr {1e3 * $vref}]] mV"
        }
        if {abs($vref - [dict get $entry early]) > $settle_v} {
            error "VREF not settled at $label $key"
        }
        if {abs($vout - $fine_target) > $max_offset * $fine_target} {
            error "VREF1V0 not running at $label $key: [format %.1f [expr {1e3 * $vout}]] mV"
        }
        if {abs($vout - [dict get $entry early1v0]) > $settle_v} {
            error "VREF1V0 not settled at $label $key"
        }
    }
}

# Every pair of neighbouring fine codes measured must differ by a plausible step.
proc trim::check_steps {table} {
    variable fine_min_step
    variable fine_max_step
    set pairs 0
    foreach fine [lsort -integer [dict keys $table]] {
        if {![dict exists $table [expr {$fine + 1}]]} {
            continue
        }
        incr pairs
        set step [expr {[dict get $table [expr {$fine + 1}] vref1v0] - [dict get $table $fine vref1v0]}]
        if {$step < $fine_min_step || $step > $fine_max_step} {
            error "VREF1V0 moves [format %.3g [expr {1e3 * $step}]] mV from fine code $fine to\
                [expr {$fine + 1}], outside [expr {1e3 * $fine_min_step}] to [expr {1e3 * $fine_max_step}]"
        }
    }
    if {!$pairs} {
        error "no neighbouring fine codes measured"
    }
}

# What a search aims at: the figure in each table entry, its target, the number of
# codes, the plausible rise per code in V and the runs allowed in all. An axis may also
# name a check, which walk runs on the whole table after each run.
proc trim::r3_axis {} {
    variable target
    variable codes
    variable min_slope
    variable max_slope
    variable max_runs
    return [dict create key vref target $target codes $codes \
        min_slope $min_slope max_slope $max_slope max_runs $max_runs]
}

proc trim::fine_axis {} {
    variable fine_target
    variable fine_codes
    variable fine_min_step
    variable fine_max_step
    variable fine_max_runs
    return [dict create key vref1v0 target $fine_target codes $fine_codes \
        min_slope $fine_min_step max_slope $fine_max_step max_runs $fine_max_runs check trim::check_steps]
}

# Least-squares line through the measured codes, solved for the target.
proc trim::predict {table {axis {}}} {
    if {$axis eq {}} {
        set axis [r3_axis]
    }
    dict with axis {}
    if {[dict size $table] < 2} {
        error "need two codes to predict, got [dict size $table]"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    dict for {code entry} $table {
        incr n
        set sx [expr {$sx + $code}]
        set sy [expr {$sy + [dict get $entry $key]}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    dict for {code entry} $table {
        set sxx [expr {$sxx + ($code - $mx) ** 2}]
        set sxy [expr {$sxy + ($code - $mx) * ([dict get $entry $key] - $my)}]
    }
    if {$sxx == 0} {
        error "need two different codes to predict"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope < $min_slope || $slope > $max_slope} {
        error "[string toupper $key] moves [format %.3g [expr {1e3 * $slope}]] mV per code,\
            outside [expr {1e3 * $min_slope}] to [expr {1e3 * $max_slope}]"
    }
    set code [expr {round($mx + ($target - $my) / $slope)}]
    return [expr {min(max($code, 0), $codes - 1)}]
}

# Nearest to the target. A tie goes to the lower code.
proc trim::nearest {table {axis {}}} {
    if {$axis eq {}} {
        set axis [r3_axis]
    }
    if {![dict size $table]} {
        error "no codes measured"
    }
    set best {}
    foreach code [lsort -integer [dict keys $table]] {
        set distance [expr {abs([dict get $table $code [dict get $axis key]] - [dict get $axis target])}]
        if {$best eq {} || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Codes from the list that are in range and not measured yet
proc trim::unmeasured {table candidates {axis {}}} {
    if {$axis eq {}} {
        set axis [r3_axis]
    }
    set result {}
    foreach code $candidates {
        if {$code >= 0 && $code < [dict get $axis codes] && ![dict exists $table $code] && $code ni $result} {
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
    set table [{*}$measure $first_codes 0]
    return [walk $measure $table [predict $table]]
}

# Fine code expected to bring VREF1V0 nearest the target, from its value at the nominal code
proc trim::fine_guess {vout} {
    variable fine_target
    variable fine_codes
    variable fine_nominal
    variable fine_step
    set fine [expr {$fine_nominal + round(($fine_target - $vout) / $fine_step)}]
    return [expr {min(max($fine, 0), $fine_codes - 1)}]
}

# The R3 search's entry of the chosen code is the fine table's nominal code, and its
# run counts as the first. From there a guess with the nominal step, then the walk as for
# R3. measure takes fine codes and a run index.
proc trim::fine_search {measure entry} {
    variable fine_nominal
    set table [dict create $fine_nominal $entry]
    return [walk $measure $table [fine_guess [dict get $entry vref1v0]] [fine_axis]]
}

# The table's runs count as the first, so the next is run 1.
proc trim::walk {measure table guess {axis {}}} {
    if {$axis eq {}} {
        set axis [r3_axis]
    }
    set todo [unmeasured $table [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] $axis]
    for {set run 1} {1} {incr run} {
        if {![llength $todo]} {
            set best [nearest $table $axis]
            set todo [unmeasured $table [list [expr {$best - 1}] [expr {$best + 1}]] $axis]
            if {![llength $todo]} {
                return $table
            }
        }
        if {$run >= [dict get $axis max_runs]} {
            error "best code still moving after $run runs"
        }
        set table [dict merge $table [{*}$measure $todo $run]]
        if {[dict exists $axis check]} {
            {*}[dict get $axis check] $table
        }
        set todo {}
    }
}

proc trim::error_pct {value {target {}}} {
    if {$target eq {}} {
        set target $::trim::target
    }
    return [expr {100.0 * abs($value - $target) / $target}]
}

# Writes the deck as NAME.sp in the run folder, runs ngspice on it and reads NAME.log.
# Every run is a separate ngspice call on the same netlist and seed, so it draws the
# same mismatch sample.
proc trim::run {name text codes} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on codes $codes, see $log: $message"
    }
    return [parse_log [read_file $log] $codes]
}

# Leaves outside the configuration, as absolute paths, then the level above
proc trim::includes {} {
    global env
    variable root
    variable leaves
    set paths {}
    foreach leaf $leaves {
        lappend paths [file join $root $leaf]
    }
    return [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root circuit crabgap_analog.spice] $paths]
}

proc trim::report {label table} {
    dict for {key entry} $table {
        puts [format "%s %2d: VREF %.3f mV, VREF1V0 %.3f mV, VDDA %.2f uA" $label $key \
            [expr {1e3 * [dict get $entry vref]}] [expr {1e3 * [dict get $entry vref1v0]}] \
            [supply_ua $entry]]
    }
}

proc trim::simulate_codes {codes index} {
    set table [run trim_code_$index [code_deck $codes {*}[includes]] $codes]
    report code $table
    check_running $table
    return $table
}

proc trim::simulate_fine {code fines index} {
    set table [run trim_fine_$index [fine_deck $code $fines {*}[includes]] $fines]
    report "code $code, fine" $table
    check_running $table "code $code, fine code"
    return $table
}

proc trim::setup {args} {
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
}

# Both searches, returning the figures as names and values. Nothing is printed as a figure
# before both have ended, so a failed run leaves none.
proc trim::search_both {measure_codes measure_fine} {
    variable fine_target
    set table [search $measure_codes]
    set code [nearest $table]
    set entry [dict get $table $code]
    set fine_table [fine_search [list {*}$measure_fine $code] $entry]
    set fine [nearest $fine_table [fine_axis]]
    set vout [dict get $fine_table $fine vref1v0]
    return [list \
        error_pct [format %.4f [error_pct [dict get $entry vref]]] \
        code $code \
        vref_mv [format %.3f [expr {1e3 * [dict get $entry vref]}]] \
        core_ua [format %.3f [supply_ua $entry]] \
        error1v0_pct [format %.4f [error_pct $vout $fine_target]] \
        fine_code $fine \
        vref1v0_mv [format %.3f [expr {1e3 * $vout}]]]
}

proc trim::main {args} {
    setup {*}$args
    foreach {name value} [search_both trim::simulate_codes trim::simulate_fine] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {trim::main {*}$argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}

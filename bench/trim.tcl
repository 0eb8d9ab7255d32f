# R3 and TRIM1V0 code search from operating points of crabgap_analog, run by signoff once per
# corner and sample (doc/design_notes.rst, Trim search from operating points)

namespace eval trim {
    variable root [pwd]
    # leaves that the configuration does not list, as paths from the project's root
    variable leaves {}

    # R3 code, VREF
    variable target 0.6
    variable codes 32
    variable nominal 16
    # plausible rise of the R3 string from one tap to the next, V (0.005 R3 at about 5 uA)
    variable min_step 1e-3
    variable max_step 6e-3

    # TRIM1V0 code, VREF1V0. Code f selects string tap 7 - f (crabgap_buf1v0's tree), so
    # VREF1V0 rises with the code.
    variable fine_target 1.0
    variable fine_codes 8
    variable fine_nominal 4
    variable fine_taps {7 6 5 4 3 2 1 0}
    # plausible rise of VREF1V0 from one fine code to the next, V
    variable fine_min_step 1.0e-3
    variable fine_max_step 4.0e-3

    variable max_runs 4

    # running core and outputs, as a fraction of each target; a selected tap and the node
    # that it drives differ by no more than tap_v, since no DC current flows between them
    variable min_supply_ua 5
    variable max_offset 0.2
    variable tap_v 1e-4
}

proc trim::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc trim::check_code {code {count 32}} {
    if {![string is integer -strict $code] || $code < 0 || $code >= $count} {
        error "no such code: '$code'"
    }
    return $code
}

proc trim::code_bits {code {width 5}} {
    check_code $code [expr {1 << $width}]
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

# Names that a run prints, in the order it prints them
proc trim::names {} {
    variable codes
    variable fine_codes
    set names {vref vtap vref1v0 tap1v0 supply_ua}
    for {set i 0} {$i < $codes} {incr i} {
        lappend names tap_$i
    }
    for {set i 0} {$i < $fine_codes} {incr i} {
        lappend names ftap_$i
    }
    return $names
}

# DC sources of a code's bits through 1 kOhm, NAME0 first
proc trim::bit_sources {name width code} {
    set net [string tolower $name]
    set lines {}
    set i 0
    foreach bit [code_bits $code $width] {
        set level [expr {$bit ? "\{vddd\}" : 0}]
        lappend lines "V$name$i $net${i}_drive 0 $level" "R$name$i $net${i}_drive $name$i 1k"
        incr i
    }
    return $lines
}

# One operating point of crabgap_analog at R3 code CODE and TRIM1V0 code FINE, both outputs on.
# GUESS holds node voltages to start from, and SAVE names a file for this run's own.
proc trim::op_deck {code fine header netlist analog {leaves {}} {guess {}} {save {}}} {
    variable codes
    variable fine_codes
    check_code $code $codes
    check_code $fine $fine_codes

    set lines [list "R3 and TRIM1V0 search: operating point at code $code, fine code $fine" \
        ".include $header" ".include $netlist"]
    foreach leaf $leaves {
        lappend lines ".include $leaf"
    }
    lappend lines ".include $analog"
    lappend lines "* the search is defined at 27 C whatever the corner's temperature" ".temp 27"
    # KLU gave the same operating point to 10 nV, 20% sooner than the default solver
    lappend lines ".option klu reltol=1e-4 abstol=1e-11 rshunt=1e12 vntol=1e-7"

    # the controls as the sequencer holds them after READY, with EN1V0 at 1
    lappend lines "VSUPPLY VDDA 0 {vdd}"
    lappend lines "VEN en_drive 0 {vddd}" "REN en_drive EN_IN 1k"
    lappend lines "VKICK kick_drive 0 0" "RKICK kick_drive KICK_IN 1k"
    lappend lines "VPRE pre_drive 0 0" "RPRE pre_drive PRE_IN 1k"
    lappend lines "VEN1V0 en1v0_drive 0 {vddd}" "REN1V0 en1v0_drive EN1V0_IN 1k"
    lappend lines {*}[bit_sources TRIM 5 $code] {*}[bit_sources F 3 $fine]

    # A run after the first starts from the operating point of the run before, whose codes
    # differ by a few taps. From the generic nodesets alone, the op at code 15 of one
    # mismatch sample on the schematic leaves failed gmin and source stepping.
    if {![dict size $guess]} {
        lappend lines ".nodeset v(xanalog.GP)={vdd-0.49} v(xanalog.GC)={vdd-0.49} v(xanalog.GCZ)={vdd-0.49} v(xanalog.GCAS)={vdd-0.63}" \
            ".nodeset v(xanalog.VA)=0.65 v(xanalog.VB)=0.65 v(xanalog.VC)=0.65 v(xanalog.T31)=0.64 v(VREF)=0.6 v(xanalog.VTAP)=0.6" \
            ".nodeset v(VREF1V0)=1.0 v(xanalog.TAP1V0)=0.6"
    }
    set points {}
    dict for {node value} $guess {
        lappend points "v($node)=[format %.9g $value]"
    }
    while {[llength $points]} {
        lappend lines ".nodeset [join [lrange $points 0 7]]"
        set points [lrange $points 8 end]
    }

    lappend lines "XANALOG VDDA 0 EN_IN KICK_IN PRE_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ALIVE" \
        "+ EN1V0_IN F0 F1 F2 VREF1V0 crabgap_analog"
    lappend lines "CLOAD VREF 0 5p" "CLOAD1V0 VREF1V0 0 5p" "CALIVE ALIVE 0 5f"

    # print keeps ten digits where echo keeps six
    lappend lines ".control" "op"
    if {$save ne {}} {
        lappend lines "print all > $save"
    }
    lappend lines \
        "let vref = v(VREF)" "let vtap = v(xanalog.VTAP)" \
        "let vref1v0 = v(VREF1V0)" "let tap1v0 = v(xanalog.TAP1V0)" \
        "let supply_ua = -1e6*i(VSUPPLY)"
    for {set i 0} {$i < $codes} {incr i} {
        lappend lines "let tap_$i = v(xanalog.T$i)"
    }
    for {set i 0} {$i < $fine_codes} {incr i} {
        lappend lines "let ftap_$i = v(xanalog.xbuf1v0.T$i)"
    }
    set printed [names]
    while {[llength $printed]} {
        lappend lines "print [join [lrange $printed 0 7]]"
        set printed [lrange $printed 8 end]
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Every name once, as "name = number". A line that reports an ngspice error stops the
# search, and so does a name that is missing or printed twice.
proc trim::parse_log {text} {
    set wanted [names]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=} $line -> name] || $name ni $wanted} {
            continue
        }
        if {![regexp {^\s*\w+\s*=\s*(\S+)\s*$} $line -> value]} {
            error "unparsed line: '[string trim $line]'"
        }
        if {[dict exists $found $name]} {
            error "$name printed twice"
        }
        dict set found $name [number $value]
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "$name missing"
        }
    }
    return $found
}

# Node voltages that a run saved, as a dict; a device's inner nodes (NAME#...) are left out
proc trim::read_nodes {path} {
    set nodes [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*$} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "unparsed line in $path: '[string trim $line]'"
        }
        if {[string first # $name] < 0} {
            dict set nodes $name [number $value]
        }
    }
    if {![dict size $nodes]} {
        error "no node voltages in $path"
    }
    return $nodes
}

proc trim::tap {entry code} {
    return [dict get $entry tap_$code]
}

proc trim::fine_tap {entry fine} {
    variable fine_taps
    return [dict get $entry ftap_[lindex $fine_taps $fine]]
}

# VREF at each R3 code, from one run: the main buffer's offset stays, VTAP moves to the tap
proc trim::predict_vref {entry} {
    variable codes
    set offset [expr {[dict get $entry vref] - [dict get $entry vtap]}]
    set result {}
    for {set c 0} {$c < $codes} {incr c} {
        lappend result [expr {[tap $entry $c] + $offset}]
    }
    return $result
}

# VREF1V0 at R3 code CODE and each fine code, from one run: the second buffer's input point
# moves with VTAP, and the output is that point over the fine tap's share of the string
proc trim::predict_vref1v0 {entry code} {
    variable fine_codes
    set point [expr {[dict get $entry tap1v0] + [tap $entry $code] - [dict get $entry vtap]}]
    set result {}
    for {set f 0} {$f < $fine_codes} {incr f} {
        lappend result [expr {$point * [dict get $entry vref1v0] / [fine_tap $entry $f]}]
    }
    return $result
}

# Index of the value nearest the target. A tie goes to the lower index.
proc trim::nearest {values target} {
    if {![llength $values]} {
        error "no values"
    }
    set best 0
    set best_distance [expr {abs([lindex $values 0] - $target)}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set distance [expr {abs([lindex $values $i] - $target)}]
        if {$distance < $best_distance} {
            set best $i
            set best_distance $distance
        }
    }
    return $best
}

# The pair of codes that a run predicts nearest both targets: the R3 code for VREF, then
# the fine code for VREF1V0 at that R3 code
proc trim::choose {entry} {
    variable target
    variable fine_target
    set code [nearest [predict_vref $entry] $target]
    set fine [nearest [predict_vref1v0 $entry $code] $fine_target]
    return [list $code $fine]
}

# A run is read only with the core running, both selected taps on the nodes that they
# drive, and plausible steps along both strings.
proc trim::check_run {entry code fine} {
    variable target
    variable fine_target
    variable min_supply_ua
    variable max_offset
    variable tap_v
    variable codes
    variable min_step
    variable max_step
    variable fine_codes
    variable fine_min_step
    variable fine_max_step
    set label "code $code, fine code $fine"
    set supply [dict get $entry supply_ua]
    set vref [dict get $entry vref]
    set vout [dict get $entry vref1v0]
    if {$supply < $min_supply_ua} {
        error "core not running at $label: VDDA current [format %.3g $supply] uA"
    }
    if {abs($vref - $target) > $max_offset * $target} {
        error "core not running at $label: VREF [format %.1f [expr {1e3 * $vref}]] mV"
    }
    if {abs($vout - $fine_target) > $max_offset * $fine_target} {
        error "VREF1V0 not running at $label: [format %.1f [expr {1e3 * $vout}]] mV"
    }
    if {abs([dict get $entry vtap] - [tap $entry $code]) > $tap_v} {
        error "VTAP is not on tap T$code at $label"
    }
    if {abs([dict get $entry tap1v0] - [fine_tap $entry $fine]) > $tap_v} {
        error "TAP1V0 is not on the tap of fine code $fine at $label"
    }
    for {set c 1} {$c < $codes} {incr c} {
        set step [expr {[tap $entry $c] - [tap $entry [expr {$c - 1}]]}]
        if {$step < $min_step || $step > $max_step} {
            error "the R3 string rises [format %.3g [expr {1e3 * $step}]] mV from T[expr {$c - 1}] to T$c\
                at $label, outside [expr {1e3 * $min_step}] to [expr {1e3 * $max_step}]"
        }
    }
    set outs [predict_vref1v0 $entry $code]
    for {set f 1} {$f < $fine_codes} {incr f} {
        set step [expr {[lindex $outs $f] - [lindex $outs [expr {$f - 1}]]}]
        if {$step < $fine_min_step || $step > $fine_max_step} {
            error "VREF1V0 moves [format %.3g [expr {1e3 * $step}]] mV from fine code [expr {$f - 1}] to $f\
                at $label, outside [expr {1e3 * $fine_min_step}] to [expr {1e3 * $fine_max_step}]"
        }
    }
}

proc trim::error_pct {value {target {}}} {
    if {$target eq {}} {
        set target $::trim::target
    }
    return [expr {100.0 * abs($value - $target) / $target}]
}

# From the nominal pair, each run's predicted pair is run next, until a run predicts its
# own pair. If two runs predict each other's pair (the target within a prediction's error
# of a half step), the one of the two nearer the targets, as run, is taken. measure takes
# an R3 code, a fine code and a run index, and returns the run's entry. Returns the codes
# and the entry of the run taken. measure also takes the entry of the run before, or an
# empty one.
proc trim::search {measure} {
    variable nominal
    variable fine_nominal
    variable max_runs
    variable target
    variable fine_target
    set code $nominal
    set fine $fine_nominal
    set done [dict create]
    set entry {}
    for {set run 0} {$run < $max_runs} {incr run} {
        set entry [{*}$measure $code $fine $run $entry]
        check_run $entry $code $fine
        dict set done [list $code $fine] $entry
        set next [choose $entry]
        if {$next eq [list $code $fine]} {
            return [list $code $fine $entry]
        }
        if {[dict exists $done $next]} {
            set pairs [list [list $code $fine] $next]
            set errors {}
            foreach pair $pairs {
                set other [dict get $done $pair]
                lappend errors [expr {abs([dict get $other vref] - $target) \
                    + 1e-6 * abs([dict get $other vref1v0] - $fine_target)}]
            }
            set pair [lindex $pairs [nearest $errors 0]]
            return [list {*}$pair [dict get $done $pair]]
        }
        lassign $next code fine
    }
    error "best codes still moving after $max_runs runs"
}

# Writes the deck as NAME.sp in the run folder, runs ngspice on it and reads NAME.log.
# Every run is a separate ngspice call on the same netlist and seed, so it draws the
# same mismatch sample.
proc trim::run {name text} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $name, see $log: $message"
    }
    return [parse_log [read_file $log]]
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

proc trim::simulate {code fine index {previous {}}} {
    global env
    set guess {}
    if {[dict size $previous]} {
        set guess [read_nodes [file join $env(SIGNOFF_DIR) trim_nodes_[expr {$index - 1}].txt]]
    }
    set save [file join $env(SIGNOFF_DIR) trim_nodes_$index.txt]
    set entry [run trim_op_$index [op_deck $code $fine {*}[includes] $guess $save]]
    puts [format "run %d, code %2d, fine code %d: VREF %.3f mV, VREF1V0 %.3f mV, VDDA %.2f uA" \
        $index $code $fine [expr {1e3 * [dict get $entry vref]}] \
        [expr {1e3 * [dict get $entry vref1v0]}] [dict get $entry supply_ua]]
    return $entry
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

# The search's figures as names and values. Nothing is printed as a figure before the
# search has ended, so a failed run leaves none.
proc trim::figures {measure} {
    variable fine_target
    lassign [search $measure] code fine entry
    set vref [dict get $entry vref]
    set vout [dict get $entry vref1v0]
    return [list \
        error_pct [format %.4f [error_pct $vref]] \
        code $code \
        vref_mv [format %.3f [expr {1e3 * $vref}]] \
        core_ua [format %.3f [dict get $entry supply_ua]] \
        error1v0_pct [format %.4f [error_pct $vout $fine_target]] \
        fine_code $fine \
        vref1v0_mv [format %.3f [expr {1e3 * $vout}]]]
}

proc trim::main {args} {
    setup {*}$args
    foreach {name value} [figures trim::simulate] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {trim::main {*}$argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}

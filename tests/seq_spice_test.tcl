#!/usr/bin/env tclsh
# Tests of rtl/seq_spice.tcl

set root      [file normalize [file join [file dirname [info script]] ..]]
set converter $root/rtl/seq_spice.tcl
set cases     $root/tests/cases/seq_spice
set work      [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] seq_spice_test.[pid]]
file mkdir $work

set passed 0
set failed 0

proc report {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc convert {blif spice} {
    global converter
    set status [catch {exec tclsh $converter $blif $spice 2>@1} output]
    return [list $status $output]
}

# Known netlist, pins given out of order
set spice $work/good.spice
lassign [convert $cases/good.blif $spice] status output
if {$status} {
    report 0 good "converter failed: $output"
} else {
    set channel [open $spice]
    set text [read $channel]
    close $channel
    set channel [open $cases/good.expected]
    set expected [string trim [read $channel]]
    close $channel
    set body [string trim [string range $text [string first .subckt $text] end]]
    report [expr {$body eq $expected}] good "body differs:\n$body"
    report [string match "*generated*seq_spice.tcl*" [string tolower [lindex [split $text \n] 0]]] \
        good_header "first line does not say it is generated"
    report [expr {![string match -nocase "*.include*" $text] && ![regexp -nocase {\.subckt sg13g2} $text]}] \
        good_no_library "the kit's library was copied in"
}

# Netlists that must be refused, leaving no output
foreach {name pattern} {
    names        "unexpected line"
    constant     "constant"
    unknown_pin  "not a port"
    unconnected  "RESET_B of sg13g2_dfrbpq_1 is not connected"
    unknown_cell "not in the kit"
    missing_port "ports"
    collision    "would both be called"
    garbled      "unparsed connection"
    other_model  "model 'other'"
    no_cells     "no cells"
    empty        "model ''"
    absent       "cannot read"
} {
    set spice $work/$name.spice
    lassign [convert $cases/$name.blif $spice] status output
    report [expr {$status != 0 && [string match "*$pattern*" $output]}] $name "status $status: $output"
    report [expr {![file exists $spice] && ![file exists $spice.tmp]}] ${name}_no_output "output left behind"
}

file delete -force $work
puts "seq_spice tests: $passed passed, $failed failed"
exit [expr {$failed != 0 || $passed == 0}]

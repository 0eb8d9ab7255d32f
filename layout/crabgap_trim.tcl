# Layout of crabgap_trim, drawn by Magic from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/crabgap_trim.tcl

set out build/layout/crabgap_trim.gds

# Contact positions from the device's origin: x of source and drain, y of their vias and
# y of the gate via. The 0.15 um devices take their source and drain vias off centre, away
# from the gate contact, to keep Metal1 spacing.
array set pads {
    {sg13_lv_pmos 1 0.13}    {0.255 0.095 -0.835}
    {sg13_lv_pmos 0.15 0.5}  {0.47 0.25 -0.415}
    {sg13_lv_pmos 0.15 2}    {1.22 0.25 -0.415}
    {sg13_lv_nmos 1 0.13}    {0.255 -0.095 0.835}
    {sg13_lv_nmos 0.15 0.13} {0.285 -0.285 0.445}
}

set spine_nets {VDDA VSS}
set labels {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP}
for {set k 0} {$k < 32} {incr k} { lappend labels T$k }

# Geometry, in um
set x0 4.0
set y_pmos 0.0
set track_pitch 0.6
set logic_pitch 1.6
set long_pitch 3.2
set switch_pitch 2.0
set crossing_slot 0.8

source layout/draw.tcl

load crabgap_trim -silent

# Two rows, PMOS over NMOS. The gates face the middle channel, sources and drains the
# channels above and below, and a net with pins in more than one channel crosses them on
# Metal4. Devices and pins are collected first, because the NMOS row sits below the middle
# channel, whose height is known only once its tracks are packed.

set x $x0
set plan {}
set crossings {}

proc add_mos {row x w l gate left right} {
    set type [expr {$row eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    lassign $::pads([list $type $w $l]) sd y_sd y_gate
    lappend ::plan [list $row $x $type $w $l]
    set outer [expr {$row eq "p" ? "top" : "bottom"}]
    want middle $gate $x $row $y_gate
    want $outer $left [expr {$x - $sd}] $row $y_sd
    want $outer $right [expr {$x + $sd}] $row $y_sd
}

proc want {chan node x row y} {
    lappend ::wants($chan) [list $node $x $row $y]
}

# a Metal4 line that joins a node's tracks in every channel where it has pins
proc crossing {node x} {
    lappend ::crossings [list $node $x]
}

proc column {pitch pmos nmos} {
    set xc [expr {$::x + $pitch / 2.0}]
    add_mos p $xc {*}$pmos
    add_mos n $xc {*}$nmos
    set ::x [expr {$::x + $pitch}]
}

proc output {net} {
    crossing $net [expr {$::x + $::crossing_slot / 2.0}]
    set ::x [expr {$::x + $::crossing_slot}]
}

proc inv {a y {lp 0.5}} {
    set pitch [expr {$lp > 1 ? $::long_pitch : $::logic_pitch}]
    column $pitch [list 0.15 $lp $a $y VDDA] [list 0.15 0.13 $a $y VSS]
    output $y
}

# series NMOS from the output down to VSS, parallel PMOS
proc nand {name inputs y} {
    set upper $y
    set last [expr {[llength $inputs] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set lower [expr {$k == $last ? "VSS" : "$name.MID$k"}]
        column $::logic_pitch [list 0.15 0.5 [lindex $inputs $k] $y VDDA] [list 0.15 0.13 [lindex $inputs $k] $upper $lower]
        set upper $lower
    }
    output $y
}

# NMOS offset to the right, so that its gate stub clears the PMOS one
proc tgate {a b on on_n} {
    set xc [expr {$::x + 0.6}]
    add_mos p $xc 1 0.13 $on_n $b $a
    add_mos n [expr {$xc + 0.6}] 1 0.13 $on $b $a
    crossing $a [expr {$xc + 1.2}]
    set ::x [expr {$::x + $::switch_pitch}]
}

# Decoder

for {set bit 0} {$bit < 5} {incr bit} { inv TRIM$bit BIT${bit}_N 2 }
for {set bit 0} {$bit < 5} {incr bit} { inv BIT${bit}_N BIT$bit }

for {set code 0} {$code < 8} {incr code} {
    set inputs {}
    foreach bit {2 1 0} {
        lappend inputs [expr {($code >> $bit) & 1 ? "BIT$bit" : "BIT${bit}_N"}]
    }
    nand fine$code $inputs FINE${code}_N
    inv FINE${code}_N FINE$code
}
for {set code 0} {$code < 4} {incr code} {
    set inputs {}
    foreach bit {4 3} {
        lappend inputs [expr {($code >> ($bit - 3)) & 1 ? "BIT$bit" : "BIT${bit}_N"}]
    }
    nand coarse$code $inputs COARSE${code}_N
    inv COARSE${code}_N COARSE$code
}

# Switches, the four group switches side by side to keep VTAP short

for {set group 0} {$group < 4} {incr group} {
    tgate GROUP$group VTAP COARSE$group COARSE${group}_N
}
output VTAP
for {set tap 0} {$tap < 32} {incr tap} {
    set fine [expr {$tap % 8}]
    tgate T$tap GROUP[expr {$tap / 8}] FINE$fine FINE${fine}_N
}
set x_end [expr {$x + 0.6}]

# ties along both rows, joined to the supplies at their left ends
set tie_offset 1.3
want top VDDA [expr {$x0 - 0.7}] p $tie_offset
want bottom VSS [expr {$x0 - 0.7}] n -$tie_offset

foreach entry $crossings {
    lassign $entry node xc
    foreach chan {top middle bottom} {
        if {[lsearch -index 0 $wants($chan) $node] >= 0} {
            want $chan $node $xc cross {}
        }
    }
}

# Track packing: each node takes the first track that is free over its span, so short
# nets of different gates share a track.
proc pack_tracks {chan} {
    global wants
    array unset lo
    array unset hi
    foreach entry $wants($chan) {
        lassign $entry node x
        if {![info exists lo($node)]} {
            set lo($node) $x
            set hi($node) $x
        }
        set lo($node) [expr {min($lo($node), $x)}]
        set hi($node) [expr {max($hi($node), $x)}]
    }
    set spans {}
    foreach node [array names lo] {
        set left $lo($node)
        if {$node in $::spine_nets} { set left [spine_x $node] }
        set right [expr {max($hi($node), $left + 0.7)}]
        lappend spans [list $node [expr {$left - 0.15}] [expr {$right + 0.15}]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span node left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.3 > $left} { incr track }
        if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
        set ::track_of($chan,$node) $track
    }
    return [llength $ends]
}

foreach chan {top middle bottom} { set count($chan) [pack_tracks $chan] }

set first(top) [expr {$y_pmos + 2.0}]
set first(middle) [expr {$y_pmos - 1.5}]
set y_nmos [expr {$first(middle) - $track_pitch * ($count(middle) - 1) - 1.5}]
set first(bottom) [expr {$y_nmos - 2.0}]
set direction(top) 1
set direction(middle) -1
set direction(bottom) -1
set row_y(p) $y_pmos
set row_y(n) $y_nmos

foreach chan {top middle bottom} {
    for {set track 0} {$track < $count($chan)} {incr track} {
        channel $chan $track [expr {$first($chan) + $direction($chan) * $track_pitch * $track}]
    }
}
proc track_y {chan node} {
    return $::tracks($chan,$::track_of($chan,$node))
}

# Drawing

foreach entry $plan {
    lassign $entry row xc type w l
    place [mos $type $w $l [expr {$row eq "p" ? "bottom" : "top"}]] $xc $row_y($row)
}

set y_ntap [expr {$y_pmos + $tie_offset}]
rect nwell [expr {$x0 - 1.6}] [expr {$y_pmos - 1.0}] [expr {$x_end + 1.0}] [expr {$y_ntap + 0.7}]
tie ntapc [expr {$x0 - 1.0}] $x_end $y_ntap
tie ptapc [expr {$x0 - 1.0}] $x_end [expr {$y_nmos - $tie_offset}]

foreach chan {top middle bottom} {
    foreach entry $wants($chan) {
        lassign $entry node xp row y
        set track $track_of($chan,$node)
        if {$row eq "cross"} {
            # the Metal4 line runs to the node's farthest track
            set ys {}
            foreach other {top middle bottom} {
                if {[info exists track_of($other,$node)]} { lappend ys [track_y $other $node] }
            }
            set far [expr {$chan eq "bottom" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
            pin $chan $track $node $xp $far m4
        } else {
            pin $chan $track $node $xp [expr {$row_y($row) + $y}]
        }
    }
}

draw_channels

draw_spine

write_cell crabgap_trim $out

# Drawing procedures shared by the leaf scripts: boxes, vias, device calls, channels of
# straps, ties and labels. Every script sources this from the project's root.

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# substrate or well tie along y, cut to a whole number of contact pitches so that
# the end contacts keep their Activ enclosure
proc tie {type x1 x2 y} {
    set count [expr {int(($x2 - $x1 - 0.3) / 0.34)}]
    set x2 [expr {$x1 + 0.3 + 0.34 * $count}]
    rect $type $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc label_at {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

# one generated cell per parameter set
proc device {type args} {
    global devices
    set key "$type $args"
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    return $devices($key)
}

proc mos {type w l gate_side} {
    set flags [expr {$gate_side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [device $type w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}$flags]
}

# Channels: horizontal Metal3 tracks fed by vertical Metal2 stubs (Metal4 for the
# capacitors). Each pin lands on the track of its node; a node on the spine runs on
# to the spine.

proc channel {name args} {
    global tracks
    foreach {track y} $args { set tracks($name,$track) $y }
}

proc pin {chan track node x {y0 {}} {from m1}} {
    global pins
    lappend pins($chan) [list $track $node $x $y0 $from]
}

proc spine_x {net} {
    global spine_nets
    return [expr {1.0 + 1.1 * [lsearch $spine_nets $net]}]
}

proc draw_channels {} {
    global pins tracks spine_nets labels
    foreach chan [lsort [array names pins]] {
        array unset span
        foreach p $pins($chan) {
            lassign $p track node x y0 from
            set ytrack $tracks($chan,$track)
            lappend span($track,$node) $x
            switch $from {
                m1 {
                    via1 $x $y0
                    rect metal2 [expr {$x - 0.13}] [expr {min($y0, $ytrack)}] [expr {$x + 0.13}] [expr {max($y0, $ytrack)}]
                    square via2 $x $ytrack 0.15
                }
                m2 {
                    rect metal2 [expr {$x - 0.13}] [expr {min($y0, $ytrack)}] [expr {$x + 0.13}] [expr {max($y0, $ytrack)}]
                    square via2 $x $ytrack 0.15
                }
                m4 {
                    rect metal4 [expr {$x - 0.18}] [expr {min($y0, $ytrack)}] [expr {$x + 0.18}] [expr {max($y0, $ytrack)}]
                    square via3 $x $ytrack 0.15
                }
                edge {
                    square via2 $x $ytrack 0.15
                }
            }
        }
        foreach key [array names span] {
            lassign [split $key ,] track node
            set ytrack $tracks($chan,$track)
            set xs [lsort -real $span($key)]
            set left [lindex $xs 0]
            set right [lindex $xs end]
            if {[lsearch $spine_nets $node] >= 0} {
                set left [spine_x $node]
                square via3 $left $ytrack 0.15
                lappend ::spine_ends($node) $ytrack
            }
            # a lone pin still needs the minimum Metal3 area
            set right [expr {max($right, $left + 0.7)}]
            rect metal3 [expr {$left - 0.15}] [expr {$ytrack - 0.15}] [expr {$right + 0.15}] [expr {$ytrack + 0.15}]
            if {[lsearch $labels $node] >= 0 && ![info exists ::labelled($node)]} {
                set ::labelled($node) 1
                label_at $node metal3 [lindex $xs 0] $ytrack
            }
        }
    }
}

# pins of a MOS at (x, y) drawn with its gate contact on gate_side
proc mos_pins {x y w l gate_side} {
    set sd [expr {$l / 2.0 + 0.19}]
    set ysd [expr {$y - 0.095}]
    if {$gate_side eq "top"} {
        set top [expr {$y + $w / 2.0 + 0.045}]
        if {$l < 1} {
            # short gate: the contact sits off to the left, clear of the source stub
            rect metal1 [expr {$x - 0.6}] $top [expr {$x + 0.13}] [expr {$top + 0.66}]
            set gate [list [expr {$x - 0.45}] [expr {$top + 0.48}]]
        } else {
            rect metal1 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [expr {$top + 0.66}]
            set gate [list $x [expr {$top + 0.48}]]
        }
    } else {
        set bottom [expr {$y - $w / 2.0 - 0.045}]
        rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.71}] [expr {$x + 0.9}] $bottom
        set gate [list [expr {$x + 0.7}] [expr {$bottom - 0.5}]]
    }
    return [list $gate [list [expr {$x - $sd}] $ysd] [list [expr {$x + $sd}] $ysd]]
}


# spine lines run only as far as their tracks, to keep the loop nodes light; nets in
# unlabelled are inner nets of the block
proc draw_spine {{unlabelled {}}} {
    global spine_nets spine_ends
    foreach net $spine_nets {
        set x [spine_x $net]
        set ends [lsort -real $spine_ends($net)]
        set bottom [expr {[lindex $ends 0] - 0.15}]
        set top [expr {max([lindex $ends end] + 0.15, $bottom + 1.0)}]
        rect metal4 [expr {$x - 0.18}] $bottom [expr {$x + 0.18}] $top
        if {$net ni $unlabelled} { label_at $net metal4 $x [expr {$top - 0.15}] }
    }
}

# the make rule looks for the "NAME: W H um" line in Magic's log
proc write_cell {name out} {
    select top cell
    puts "$name: [box size] um"
    file mkdir [file dirname $out]
    gds write $out
    quit -noprompt
}

# tracks of a channel from y0 on, one pitch apart, upward (1) or downward (-1)
proc stack {name y0 direction nets} {
    set k 0
    foreach net $nets {
        channel $name $net [expr {$y0 + $direction * $::track_pitch * $k}]
        incr k
    }
    return [expr {$y0 + $direction * $::track_pitch * ($k - 1)}]
}

# a pattern string as table entries, d for the dummy of the device type
proc entries {pattern type} {
    set list {}
    foreach letter [split $pattern ""] {
        lappend list [expr {$letter eq "d" ? $::dummy($type) : $::kind($letter)}]
    }
    return $list
}

# centroid of a letter in a pattern, in sites
proc centre {pattern letter} {
    set positions [lsearch -all [split $pattern ""] $letter]
    return [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
}

# every pattern starts and ends with a dummy
proc check_end_dummies {args} {
    foreach pattern $args {
        set row [uplevel #0 [list set $pattern]]
        if {[string index $row 0] ne "d" || [string index $row end] ne "d"} {
            error "$pattern has no dummy at each end"
        }
    }
}

# every MOS of the netlist drawn at its full width, from the widths that mos_unit adds up
proc check_widths {netlist_path} {
    set netlist [open $netlist_path]
    foreach line [split [read $netlist] \n] {
        if {![regexp -nocase {^(x\w+) .* sg13_lv_[np]mos w=([0-9.]+)u} $line -> name w]} continue
        set drawn [expr {[info exists ::drawn_w($name)] ? $::drawn_w($name) : 0.0}]
        if {abs($drawn - $w) > 1e-6} {
            close $netlist
            error "$name is drawn $drawn um wide, not $w um"
        }
    }
    close $netlist
}

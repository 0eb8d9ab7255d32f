# Layout of crabgap_startup, drawn by Magic from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/crabgap_startup.tcl

set out build/layout/crabgap_startup.gds

# Pattern tables

# Rows read left to right: instance, fingers, gate, left and right terminal, w, l, and where the
# left and right stubs go (u up, d down). A short gate takes its contact off to the left,
# so the left stub of a short device always goes down. The detector sits at the left
# end, where IB_DET comes in on the spine.
set pmos_row {
    {XMI1P 1 IB_DET DET_N VDDA 0.5 0.5 du}
    {XMA1P 1 DET_N ALIVE_X VDDA 1 0.13 du}
    {XMA2P 1 EN_N ALIVE ALIVE_X 1 0.13 dd}
    {XMI2P 1 ALIVE ALIVE_N VDDA 0.5 0.13 du}
    {XMT1 1 EN_N TRK VDDA 0.15 40 du}
    {XMR5 4 PREP PREP VDDA 4.75 0.5 uu}
    {XMR6 1 KICK_N GC PREP 6 0.13 du}
}

set nmos_row {
    {XMD1 1 TRK VSS IB_DET 0.75 2 du}
    {XMD2 1 EN_N VSS IB_DET 0.3 0.13 du}
    {XMI1N 1 IB_DET VSS DET_N 0.3 0.5 du}
    {XMA1N 1 DET_N VSS ALIVE 0.3 0.13 du}
    {XMA2N 1 EN_N VSS ALIVE 0.3 0.13 du}
    {XMI2N 1 ALIVE VSS ALIVE_N 0.3 0.13 du}
    {XMT2 1 TRK VSS TRK 0.5 2 du}
    {XMG2 1 TRK VSS GPS 2 2 dd}
    {XMG1 1 ALIVE_N GPS GP 0.5 0.13 du}
    {XMK3 1 TRK VSS GK2 5 0.5 dd}
    {XMK2 1 ALIVE_N GK2 GK1 2 0.13 dd}
    {XMK1 1 KICK GK1 GP 2 0.13 du}
    {XMKC2 1 ALIVE_N VSS GKC 1 0.13 dd}
    {XMKC1 1 KICK GKC GCAS 1 0.13 du}
    {XMR1 1 IB_REP VSS IB_REP 1 0.5 du}
    {XMR2 4 IB_REP GR1 PREP 5 0.5 du}
    {XMR3 2 KICK VSS GR1 5 0.13 dd}
    {XMR8 6 TRK VSS GR8 5 0.5 dd}
    {XMR9 1 ALIVE_N GR8 GR9 2 0.13 dd}
    {XMR10 1 KICK GR9 PREP 2 0.13 du}
}

# Nets on the vertical bus at the left edge, on Metal4
set spine_nets {VDDA VSS EN EN_N KICK KICK_N IB_DET IB_REP ALIVE GP GC GCAS DET_N PREP}

# Geometry, in um
set x0 17.0
set track_pitch 0.7
set y_pmos 0.0
set y_nmos -18.0

source layout/draw.tcl

load crabgap_startup -silent
set labels {}

# pins of a MOS as mos_pins gives them, with the source and drain vias of a narrow
# device dropped below its gate contact to keep the Metal1 spacing
proc device_pins {x y w l} {
    lassign [mos_pins $x $y $w $l top] gate left right
    set top [expr {$y + $w / 2.0 + 0.045}]
    set ysd [expr {min($y - 0.095, $top - 0.37)}]
    return [list $gate [list [lindex $left 0] $ysd] [list [lindex $right 0] $ysd]]
}

# a row of single-finger devices from x: gates and up stubs on channel above, down stubs on below
proc draw_row {type row x y above below} {
    foreach entry $row {
        lassign $entry name fingers gate left right w l sides
        set pitch [expr {max(2.0, $l + 1.5)}]
        for {set k 0} {$k < $fingers} {incr k} {
            set xc [expr {$x + $pitch / 2.0}]
            place [mos $type $w $l top] $xc $y
            lassign [device_pins $xc $y $w $l] g a b
            pin $above $gate $gate {*}$g
            foreach node [list $left $right] point [list $a $b] side [split $sides ""] {
                pin [expr {$side eq "u" ? $above : $below}] $node $node {*}$point
            }
            set x [expr {$x + $pitch}]
        }
    }
    return $x
}

# Metal2 stubs of different nets must not touch where channels overlap
proc check_stubs {} {
    global pins tracks
    set stubs {}
    foreach chan [array names pins] {
        foreach p $pins($chan) {
            lassign $p track node x y0 from
            if {$from ne "m1"} continue
            set yt $tracks($chan,$track)
            lappend stubs [list $node $x [expr {min($y0, $yt) - 0.18}] [expr {max($y0, $yt) + 0.18}]]
        }
    }
    set count [llength $stubs]
    set clashes {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net1 x1 bottom1 top1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] net2 x2 bottom2 top2
            if {$net1 eq $net2} continue
            if {abs($x1 - $x2) < 0.47 && $bottom1 < $top2 + 0.21 && $bottom2 < $top1 + 0.21} {
                lappend clashes "$net1 at $x1 and $net2 at $x2"
            }
        }
    }
    if {$clashes ne {}} { error "Metal2 stubs meet: [join $clashes {; }]" }
}

# Channels

set k 0
foreach net {VDDA EN_N IB_DET ALIVE DET_N PREP KICK_N} {
    channel top $net [expr {$y_pmos + 4.4 + $track_pitch * $k}]
    incr k
}
set y_ntap [expr {$y_pmos + 4.4 + $track_pitch * $k + 0.6}]

# PMOS nets take the upper middle tracks and NMOS-only nets the lower ones, so that
# stubs coming down from the PMOS row stop short of those rising from the NMOS row
set k 0
foreach net {ALIVE_X GC ALIVE ALIVE_N DET_N TRK EN_N KICK IB_DET IB_REP GP GCAS PREP} {
    channel middle $net [expr {$y_pmos - 4.6 - $track_pitch * $k}]
    incr k
}

channel bottom VSS [expr {$y_nmos - 3.4}] local_a [expr {$y_nmos - 4.2}] local_b [expr {$y_nmos - 5.0}]
set y_ptap [expr {$y_nmos - 6.2}]

# PMOS

set pmos_right [draw_row sg13_lv_pmos $pmos_row [expr {$x0 + 2.5}] $y_pmos top middle]
rect nwell $x0 [expr {$y_pmos - 4.0}] [expr {$pmos_right + 1.0}] [expr {$y_ntap + 1.35}]
tie ntapc [expr {$x0 + 0.5}] [expr {$pmos_right + 0.5}] $y_ntap
pin top VDDA VDDA [expr {$x0 + 0.8}] $y_ntap

# NMOS

# the row starts half a pitch on from the PMOS row, so that stubs rising into the
# middle channel miss those coming down
set nmos_right [draw_row sg13_lv_nmos $nmos_row [expr {$x0 + 3.5}] $y_nmos middle bottom]

# the stack nodes share two local tracks below the row, taken in turn
foreach net {GPS GK2 GK1 GKC GR1 GR8 GR9} track {local_a local_b local_a local_b local_a local_b local_a} {
    set local_track($net) $track
}
set bottom_pins {}
foreach p $pins(bottom) {
    lassign $p track node x y0 from
    if {[info exists local_track($node)]} { set track $local_track($node) }
    lappend bottom_pins [list $track $node $x $y0 $from]
}
set pins(bottom) $bottom_pins

tie ptapc [expr {$x0 + 0.5}] [expr {$nmos_right + 0.5}] $y_ptap
pin bottom VSS VSS [expr {$x0 + 0.8}] $y_ptap

# Wiring

check_stubs
draw_channels

# EN has no device here, only its port on the spine
set spine_ends(EN) [list [expr {$y_pmos + 4.4}]]
draw_spine {DET_N PREP}

write_cell crabgap_startup $out

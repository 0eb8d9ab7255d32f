# Layout of crabgap_core, drawn by Magic from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/crabgap_core.tcl

set out build/layout/crabgap_core.gds

# Pattern tables

# Resistor array, read left to right, top row first. A is R1, B is R2, C is R3 and d a dummy.
# Rows 2 and 3 are rows 1 and 0 turned round, so every resistor has its centroid at the middle.
set resistor_rows {
    dCBCCBCBCCACBCCBCBCCBCCBCCBCCBCBCCACBCBCCBCCBCCBCBCCBCCBCACBCCBCCBCCBCCd
    dBCBCCBCCBCACBCCBCCBCCBCBCCBCCBCCBCACBCCBCCBCBCCBCCBCCBCACBCCBCBCCBCCBCd
    dCBCCBCCBCBCCBCACBCCBCCBCCBCBCCBCCBCACBCCBCCBCCBCBCCBCCBCCBCACBCCBCCBCBd
    dCCBCCBCCBCCBCACBCCBCCBCBCCBCCBCCBCBCACCBCBCCBCCBCCBCCBCBCCBCACCBCBCCBCd
}

# npn array: 1 is Q1, 2 is Q2, d a dummy with every terminal on VSS. Q1's 16 units are a
# block at the centre and Q2's 128 surround them, inside a ring of dummies.
set npn_rows {
    dddddddddddddd
    d222222222222d
    d222222222222d
    d222222222222d
    d222222222222d
    d222211112222d
    d222211112222d
    d222211112222d
    d222211112222d
    d222222222222d
    d222222222222d
    d222222222222d
    d222222222222d
    dddddddddddddd
}

# PMOS mirror row. A and B are legs A and B, O the PTAT output copies, C leg C and
# X the CTAT output copies; the 13 in the middle share one centroid. Then come the
# bias copies (1 OTA1, b buffer, 2 OTA2, t detector, r replica, n cascode line) and
# the cascode line's weak diode w and power-down switch o.
set mirror_row dABCXOXdCOCXBAd1b2trnwo

# gate net, cascode drain net, w, l, pitch
array set mirror_kind {
    A {GP VA 5 5 7}
    B {GP VB 5 5 7}
    O {GP T31 5 5 7}
    C {GC VC 5 5 7}
    X {GC T31 5 5 7}
    d {VDDA {} 5 5 7}
    1 {GP IB_OTA1 5 5 7}
    b {GP IB_BUF 5 5 7}
    2 {GP IB_OTA2 5 10 12}
    t {GP IB_DET 5 10 12}
    r {GP IB_REP 5 10 12}
    n {GP NCAS 5 10 12}
    w {GCAS GCAS 2 14 16}
    o {EN GCAS 1 0.13 3}
}

# NMOS row: gate, drain, source, w, l, pitch
set nmos_row {
    {NCAS NCAS VSS 2 8 10}
    {NCAS GCAS VSS 2 8 10}
    {EN_N VA VSS 0.5 0.13 3}
    {EN_N VB VSS 0.5 0.13 3}
}

# Nets on the vertical bus at the left edge, on Metal4
set spine_nets {VDDA VSS GP GC GCZ GCAS EN EN_N NCAS VA VB VC VE2 T31}

# Geometry, in um
set x0 18.0
set res_pitch 3.0
set res_row_pitch 27.0
set npn_pitch_x 7.2
set npn_pitch_y 8.4
set track_pitch 0.8

source layout/draw.tcl

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load crabgap_core -silent
set labels {IB_OTA1 IB_OTA2 IB_BUF IB_DET IB_REP}
for {set k 0} {$k < 31} {incr k} { lappend labels T$k }

# PMOS mirrors and cascodes

set y_mirror 0.0
set y_cascode -7.0
channel pmos_above VDDA 4.0 GP 4.8 GC 5.6 EN 6.4 GCAS 7.2
channel pmos_middle local -4.0
set k 0
foreach net {GCAS VA VB VC T31 IB_OTA1 IB_OTA2 IB_BUF IB_DET IB_REP NCAS} {
    channel pmos_below $net [expr {-10.2 - $track_pitch * $k}]
    incr k
}

set x [expr {$x0 + 4.0}]
set column 0
foreach letter [split $mirror_row ""] {
    lassign $mirror_kind($letter) gate drain w l pitch
    set xc [expr {$x + $pitch / 2.0}]
    place [mos sg13_lv_pmos $w $l top] $xc $y_mirror
    lassign [mos_pins $xc $y_mirror $w $l top] g d s
    pin pmos_above $gate $gate {*}$g
    pin pmos_above VDDA VDDA {*}$s
    incr column
    if {$letter eq "d"} {
        pin pmos_above VDDA VDDA {*}$d
    } elseif {$letter in {n w o}} {
        pin pmos_below $drain $drain {*}$d
    } else {
        place [mos sg13_lv_pmos 3 0.5 bottom] $xc $y_cascode
        lassign [mos_pins $xc $y_cascode 3 0.5 bottom] cg cd cs
        pin pmos_middle local S$column {*}$d
        pin pmos_middle local S$column {*}$cs
        pin pmos_below GCAS GCAS {*}$cg
        pin pmos_below $drain $drain {*}$cd
    }
    set x [expr {$x + $pitch}]
}
set pmos_right $x

# one well for the whole block, tied along its top edge
rect nwell [expr {$x0 + 2.0}] -9.1 [expr {$pmos_right + 2.0}] 9.7
tie ntapc [expr {$x0 + 3.0}] [expr {$pmos_right + 1.0}] 8.35
pin pmos_above VDDA VDDA [expr {$x0 + 3.3}] 8.35

# NMOS

set y_nmos -23.5
channel nmos_above NCAS [expr {$y_nmos + 2.4}] EN_N [expr {$y_nmos + 3.2}]
channel nmos_below VSS [expr {$y_nmos - 2.2}] NCAS [expr {$y_nmos - 3.0}] GCAS [expr {$y_nmos - 3.8}] \
    VA [expr {$y_nmos - 4.6}] VB [expr {$y_nmos - 5.4}]
set x [expr {$x0 + 4.0}]
foreach entry $nmos_row {
    lassign $entry gate drain source w l pitch
    set xc [expr {$x + $pitch / 2.0}]
    place [mos sg13_lv_nmos $w $l top] $xc $y_nmos
    lassign [mos_pins $xc $y_nmos $w $l top] g d s
    pin nmos_above $gate $gate {*}$g
    pin nmos_below $drain $drain {*}$d
    pin nmos_below $source $source {*}$s
    set x [expr {$x + $pitch}]
}
set y_tie [expr {$y_nmos - 6.6}]
tie ptapc [expr {$x0 + 3.0}] [expr {$x + 1.0}] $y_tie
pin nmos_below VSS VSS [expr {$x0 + 3.3}] $y_tie

# Resistor array

set resistor [device rppd w 2 l 18 guard 0 bar 0 vias 0]
set res_y0 -45.0
set rows [llength $resistor_rows]
set columns [string length [lindex $resistor_rows 0]]
proc res_x {column} { return [expr {$::x0 + 6.0 + $::res_pitch * $column}] }
proc res_y {row} { return [expr {$::res_y0 - $::res_row_pitch * $row}] }

# tracks: one for each resistor and one for the dummies
set group_track {A 0 B 1 C 2 d 3}
for {set row 0} {$row < $rows} {incr row} {
    foreach track {0 1 2 3} {
        set tracks(res${row}_top,$track) [expr {[res_y $row] + 10.6 + $track_pitch * $track}]
        set tracks(res${row}_bottom,$track) [expr {[res_y $row] - 10.6 - $track_pitch * $track}]
    }
}

# the units of each resistor in the order of its string, which snakes along the rows
foreach group {A B C} { set order($group) {} }
for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $resistor_rows $row]
    for {set k 0} {$k < $columns} {incr k} {
        set column [expr {$row % 2 ? $columns - 1 - $k : $k}]
        set letter [string index $line $column]
        place $resistor [res_x $column] [res_y $row]
        if {$letter eq "d"} {
            set track [dict get $group_track d]
            pin res${row}_top $track VSS [res_x $column] [expr {[res_y $row] + 9.77}]
            pin res${row}_bottom $track VSS [res_x $column] [expr {[res_y $row] - 9.77}]
        } else {
            lappend order($letter) [list $row $column]
        }
    }
}

# string ends and stages: R3 is 50 single units to T0, then 31 steps of 4 in parallel
set r3_body 50
set ends {A {VB VE2} B {VC VSS} C {VSS T31}}
proc stage_of {group index} {
    set body $::r3_body
    if {$group ne "C" || $index < $body} { return [expr {$index + 1}] }
    return [expr {$body + 1 + ($index - $body) / 4}]
}
proc node_of {group stage last} {
    lassign [dict get $::ends $group] first final
    if {$stage == 0} { return $first }
    if {$stage == $last} { return $final }
    if {$group eq "C" && $stage >= $::r3_body} { return T[expr {$stage - $::r3_body}] }
    return R[dict get {A 1 B 2 C 3} $group]_$stage
}

foreach group {A B C} {
    set track [dict get $group_track $group]
    set count [llength $order($group)]
    set last [stage_of $group [expr {$count - 1}]]
    array unset rows_of
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $order($group) $index] row column
        set stage [stage_of $group $index]
        # odd stages enter at the bottom, even ones at the top
        set entry [expr {$stage % 2 ? "bottom" : "top"}]
        set exit [expr {$stage % 2 ? "top" : "bottom"}]
        set x [res_x $column]
        foreach side [list $entry $exit] node [list [node_of $group [expr {$stage - 1}] $last] [node_of $group $stage $last]] {
            set y [expr {[res_y $row] + ($side eq "top" ? 9.77 : -9.77)}]
            pin res${row}_$side $track $node $x $y
            dict set rows_of($node) $row $side
        }
    }

    # a node that crosses from one row to the next goes round the row's end on Metal2
    foreach node [array names rows_of] {
        if {$node in $spine_nets} continue
        set used [dict keys $rows_of($node)]
        if {[llength $used] < 2} continue
        lassign [lsort -integer $used] upper lower
        set side [dict get $rows_of($node) $upper]
        # a stage split by the row end takes both sides round it, so each side has its own column
        set offset [expr {2.5 + $track_pitch * (2 * $track + ($side eq "bottom"))}]
        if {$upper % 2} {
            set x [expr {[res_x 0] - $offset}]
        } else {
            set x [expr {[res_x [expr {$columns - 1}]] + $offset}]
        }
        set y1 $tracks(res${upper}_$side,$track)
        set y2 $tracks(res${lower}_$side,$track)
        pin res${upper}_$side $track $node $x {} edge
        pin res${lower}_$side $track $node $x {} edge
        rect metal2 [expr {$x - 0.13}] $y2 [expr {$x + 0.13}] $y1
    }
}

# the top and bottom pads need Metal1 out to their vias
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [res_x $column]
        set y [res_y $row]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 9.2}] [expr {$x + 0.15}] [expr {$y + 9.95}]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 9.95}] [expr {$x + 0.15}] [expr {$y - 9.2}]
    }
}
set res_bottom [expr {[res_y [expr {$rows - 1}]] - 13.0}]

# npn array

set npn_y0 [expr {$res_bottom - 7.65}]
set npn_columns [string length [lindex $npn_rows 0]]
set npn_count [llength $npn_rows]
proc npn_x {column} { return [expr {$::x0 + 6.0 + $::npn_pitch_x * $column}] }
proc npn_y {row} { return [expr {$::npn_y0 - $::npn_pitch_y * $row}] }

# channel k lies above npn row k: VSS and VA under row k-1, VE2 over row k
for {set k 0} {$k <= $npn_count} {incr k} {
    set upper [expr {[npn_y $k] + $npn_pitch_y}]
    channel npn$k VSS [expr {$upper - 1.9}] VA [expr {$upper - 2.7}] VE2 [expr {[npn_y $k] + 2.6}]
}

set npn_left [expr {[npn_x 0] - 3.35}]
set npn_right [expr {[npn_x [expr {$npn_columns - 1}]] + 3.35}]
for {set row 0} {$row < $npn_count} {incr row} {
    set y [npn_y $row]
    set line [lindex $npn_rows $row]
    for {set column 0} {$column < $npn_columns} {incr column} {
        set x [npn_x $column]
        place npn13G2 $x $y
        set net [dict get {1 VA 2 VE2 d VSS} [string index $line $column]]

        # base to collector, then up to the channel; the emitter goes down on its own Metal2
        rect metal1 [expr {$x + 0.675}] [expr {$y - 1.25}] [expr {$x + 0.975}] [expr {$y + 1.26}]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 1.02}] [expr {$x + 0.15}] [expr {$y + 2.05}]
        pin npn$row $net $net $x [expr {$y + 1.85}]
        pin npn[expr {$row + 1}] VSS VSS $x [expr {$y - 0.5}] m2
    }
}

# substrate ties between the rows, for latch-up
for {set k 0} {$k <= $npn_count} {incr k} {
    set y [expr {[npn_y $k] + $npn_pitch_y - 3.975}]
    tie ptapc [expr {$npn_left - 1.5}] $npn_right $y
    pin npn$k VSS VSS [expr {$npn_left - 1.2}] $y
}
set npn_bottom [expr {[npn_y $npn_count] + 2.3}]

# Loop compensation

set cap_bus [expr {$npn_bottom - 2.0}]
channel caps VDDA $cap_bus GP [expr {$cap_bus - 0.8}] GCZ [expr {$cap_bus - 1.6}] GC [expr {$cap_bus - 2.4}]

# capacitors right of the npn array: top plate to VDDA, bottom plate to the loop node
set cgc_side 56
foreach {name bottom_net side} [list XCGC GCZ $cgc_side XCGP GP 14] {
    set half [expr {$side / 2.0 + 0.6}]
    if {$name eq "XCGC"} {
        set xc [expr {$npn_right + 8.0 + $half}]
    } else {
        set xc [expr {$npn_right + 8.0 + $cgc_side + 1.2 + 8.0 + $half}]
    }
    set yc [expr {$cap_bus + 6.0 + $half}]
    place [device cap_cmim w $side l $side] $xc $yc

    # bottom plate: a Metal5 tab below the plate
    rect metal5 [expr {$xc - 0.5}] [expr {$yc - $half - 2.0}] [expr {$xc + 0.5}] [expr {$yc - $half}]
    square via4 $xc [expr {$yc - $half - 1.5}] 0.3
    pin caps $bottom_net $bottom_net $xc [expr {$yc - $half - 1.5}] m4

    # top plate: TopMetal1 out to the left, down to a Metal5 island
    set top_half [expr {$side / 2.0 - 0.2}]
    set xi [expr {$xc - $half - 3.0}]
    rect metal6 [expr {$xi - 1.5}] [expr {$yc - 1.5}] [expr {$xc - $top_half + 1.0}] [expr {$yc + 1.5}]
    square via5 $xi $yc 0.5
    rect metal5 [expr {$xi - 1.0}] [expr {$yc - 1.0}] [expr {$xi + 1.0}] [expr {$yc + 1.0}]
    square via4 $xi $yc 0.3
    pin caps VDDA VDDA $xi $yc m4
}

# the zero resistor lies along the bottom
set rz_l 240
set rz_y [expr {$cap_bus - 5.0}]
set rz_x [expr {$x0 + 4.0 + $rz_l / 2.0 + 0.7}]
place [device rppd w 2 l $rz_l guard 0 bar 0 vias 0] $rz_x $rz_y 90
# GC takes the end by the spine, so the long track is GCZ's, where the capacitor sits anyway
foreach sign {-1 1} net {GC GCZ} {
    set pad [expr {$rz_x + $sign * ($rz_l / 2.0 + 0.28)}]
    set far [expr {$pad + $sign * 0.75}]
    rect metal1 [expr {min($pad, $far) - 0.08}] [expr {$rz_y - 0.2}] [expr {max($pad, $far) + 0.08}] [expr {$rz_y + 0.2}]
    pin caps $net $net [expr {$far - $sign * 0.13}] $rz_y
}
set rz_tie [expr {$rz_y - 3.0}]
tie ptapc [expr {$x0 + 3.0}] [expr {$rz_x + $rz_l / 2.0 + 1.0}] $rz_tie
channel rz_tie VSS [expr {$rz_tie - 1.0}]
pin rz_tie VSS VSS [expr {$x0 + 3.3}] $rz_tie

# Wiring

draw_channels

draw_spine VE2

# Checks of the tables

foreach group {A B C} want {12 94 174} {
    if {[llength $order($group)] != $want} {
        error "resistor $group has [llength $order($group)] units, not $want"
    }
}
foreach group {A B C} {
    set sum_x 0.0
    set sum_y 0.0
    foreach unit $order($group) {
        lassign $unit row column
        set sum_x [expr {$sum_x + $column}]
        set sum_y [expr {$sum_y + $row}]
    }
    set n [llength $order($group)]
    set centroid($group) [list [expr {$sum_x / $n}] [expr {$sum_y / $n}]]
}
foreach group {B C} {
    if {$centroid($group) ne $centroid(A)} {
        error "resistor $group has its centroid at $centroid($group), R1 at $centroid(A)"
    }
}

foreach letter {1 2} want {16 128} {
    set sum_x 0.0
    set sum_y 0.0
    set n 0
    for {set row 0} {$row < $npn_count} {incr row} {
        foreach column [lsearch -all [split [lindex $npn_rows $row] ""] $letter] {
            set sum_x [expr {$sum_x + $column}]
            set sum_y [expr {$sum_y + $row}]
            incr n
        }
    }
    if {$n != $want} { error "npn $letter has $n units, not $want" }
    set npn_centre($letter) [list [expr {$sum_x / $n}] [expr {$sum_y / $n}]]
}
if {$npn_centre(1) ne $npn_centre(2)} {
    error "Q1 has its centroid at $npn_centre(1), Q2 at $npn_centre(2)"
}

# the mirror units sit at one pitch, so their centroids compare by position
foreach letter {A B O C X} {
    set positions [lsearch -all [split $mirror_row ""] $letter]
    set centre($letter) [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
}
foreach letter {B O C X} {
    if {$centre($letter) != $centre(A)} {
        error "mirror unit $letter has its centroid at $centre($letter), leg A at $centre(A)"
    }
}

write_cell crabgap_core $out

# Layout of crabgap_buf1v0, drawn by Magic from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/crabgap_buf1v0.tcl

set out build/layout/crabgap_buf1v0.gds

# Pattern tables

# Input pair, read left to right: A is a finger of xm1 (VFB), B of xm2 (VIN) and
# d a dummy with every terminal on VSS
set pair_row dABBAABBAd

# Cascodes: C is a finger of xm1c, D of xm2c
set cascode_row CDDCCDDCCDDCCDDC

# PMOS mirror: 3 is xm3, 4 is xm4 and d a dummy with every terminal on VDDA
set mirror_row d33334444d

# Cascode bias mirror: P is xmcb2, Q a finger of xmcb3, with their centroids on P
set bias_mirror_row QPQ

# Output stage: 6 is a finger of xm6
set output_row 6666666666

# Bias row, all gates on IBL: t is xmtail, s xmsink and c xmcb1
set bias_row ttsssssssc

# Cascode sinks, side by side: x is xmx1, y xmx2
set sink_row xy

# Feedback string: U is a unit above the fine section, L one below it and d a dummy
# with both ends on VSS. Both groups have their centroid on the middle unit.
set string_row dLLULULULULULULLd

# Cascode bias string: R is a unit, d a dummy as above
set bias_string_row dRRRRRRRRRRRRRRRRRRRRRd

# device, gate, left pin, right pin, w, l, pitch
array set kind {
    A {xm1 VFB drain1 tail 5 2 4}
    B {xm2 VIN drain2 tail 5 2 4}
    C {xm1c CASG mirror drain1 10 1 3}
    D {xm2c CASG stage1 drain2 10 1 3}
    3 {xm3 mirror mirror VDDA 6 4 6}
    4 {xm4 mirror stage1 VDDA 6 4 6}
    6 {xm6 stage1 VOUT VDDA 8 1 3}
    P {xmcb2 pbias pbias VDDA 2 2 4}
    Q {xmcb3 pbias CASG VDDA 2 2 4}
    t {xmtail IBL tail tail_low 2 2 3.5}
    s {xmsink IBL VOUT VSS 2 2 3.5}
    c {xmcb1 IBL pbias tail_low 1 2 3.5}
    x {xmx1 IBL drain1 tail_low 4 16 18}
    y {xmx2 IBL drain2 tail_low 4 16 18}
}
set dummy(nmos) {dummy VSS VSS VSS 5 2 4}
set dummy(pmos) {dummy VDDA VDDA VDDA 6 4 6}

# Switches, in the same form, one line to a finger
set pmos_switches {
    {xmibp EN_N IB IBL 1 0.13 3}
    {xmpu1 EN mirror VDDA 0.5 0.5 3}
    {xmpu2 EN stage1 VDDA 0.5 0.5 3}
    {xmpu3 EN pbias VDDA 0.5 0.5 3}
    {xmpu4 EN tail VDDA 0.5 0.5 3}
}
set nmos_switches {
    {xmibn EN IB IBL 1 0.13 3}
    {xmpd1 EN_N IBL VSS 0.5 0.13 3}
    {xmpd2 EN tail_low VSS 2 0.13 3}
    {xmpd3 EN_N VOUT VSS 1 0.13 3}
    {xmcaspd EN_N CASG VSS 0.5 0.13 3}
}

# String nodes in order, from the top of each group
set upper_nodes {VOUT top1 top2 top3 top4 top5 T7}
set lower_nodes {bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 VSS}
set segment_nodes {T7 T6 T5 T4 T3 T2 T1 T0 seg2 seg1 bot9}
set bias_nodes CASG
for {set k 1} {$k <= 20} {incr k} { lappend bias_nodes rc$k }
lappend bias_nodes VSS

set ports {VDDA VSS VIN VFB TAP VOUT IB EN EN_N TRIM0 TRIM1 TRIM2}

# Geometry, in um
set x0 30.0
set track_pitch 0.8
set cap_side 36
set rz_l 20
set unit_l 22
set unit_pitch 3.0
set segment_l 0.94
set segment_pitch 6.0

source layout/draw.tcl

load crabgap_buf1v0 -silent
set labels {}

# Tap tree and bit re-drivers as row entries, in the netlist's order. A device inside
# one of our subcircuits is named instance/device.
set pmos_logic {}
set nmos_logic {}
proc tgate {name a b on on_n} {
    lappend ::pmos_logic [list $name/XP $on_n $a $b 2 0.13 3]
    lappend ::nmos_logic [list $name/XN $on $a $b 2 0.13 3]
}
proc inverter {name a y lp} {
    lappend ::pmos_logic [list $name/XP $a $y VDDA 0.15 $lp [expr {$lp > 1 ? 3.2 : 1.6}]]
    lappend ::nmos_logic [list $name/XN $a $y VSS 0.15 0.13 1.6]
}

for {set k 0} {$k < 8} {incr k} {
    set on [expr {$k % 2 ? "BIT0_N" : "BIT0"}]
    set on_n [expr {$k % 2 ? "BIT0" : "BIT0_N"}]
    tgate xsel$k T$k PAIR[expr {$k / 2}] $on $on_n
}
for {set k 0} {$k < 4} {incr k} {
    set on [expr {$k % 2 ? "BIT1_N" : "BIT1"}]
    set on_n [expr {$k % 2 ? "BIT1" : "BIT1_N"}]
    tgate xquad$k PAIR$k QUAD[expr {$k / 2}] $on $on_n
}
for {set k 0} {$k < 2} {incr k} {
    set on [expr {$k % 2 ? "BIT2_N" : "BIT2"}]
    set on_n [expr {$k % 2 ? "BIT2" : "BIT2_N"}]
    tgate xhalf$k QUAD$k TAP $on $on_n
}
for {set bit 0} {$bit < 3} {incr bit} { inverter xin$bit TRIM$bit BIT${bit}_N 2 }
for {set bit 0} {$bit < 3} {incr bit} { inverter xbit$bit BIT${bit}_N BIT$bit 0.5 }

# Contacts of the 0.15 um devices: y of the source and drain vias and of the gate via. The
# source and drain vias sit off centre, away from the gate contact, to keep Metal1 spacing.
array set narrow {
    sg13_lv_nmos {-0.285 0.445}
    sg13_lv_pmos {-0.25 0.415}
}

# One MOS with its gate contact on top. The gate goes to the channel above, source
# and drain to the one below.
proc mos_unit {type xc y entry above below} {
    lassign $entry name gate left right w l
    place [mos $type $w $l top] $xc $y
    if {![info exists ::drawn_w($name)]} { set ::drawn_w($name) 0.0 }
    set ::drawn_w($name) [expr {$::drawn_w($name) + $w}]
    if {$w < 0.3} {
        lassign $::narrow($type) y_sd y_gate
        set sd [expr {$l / 2.0 + 0.22}]
        set g [list $xc [expr {$y + $y_gate}]]
        set d [list [expr {$xc - $sd}] [expr {$y + $y_sd}]]
        set s [list [expr {$xc + $sd}] [expr {$y + $y_sd}]]
    } else {
        lassign [mos_pins $xc $y $w $l top] g d s
    }
    pin $above $gate $gate {*}$g
    pin $below $left $left {*}$d
    pin $below $right $right {*}$s
}

proc distinct {items} {
    set out {}
    foreach item $items { if {$item ni $out} { lappend out $item } }
    return $out
}

# A row of groups, one um apart. The channel above takes the gates, the one below
# sources and drains, one track to a net. A PMOS row grows its upper channel upward from
# top, an NMOS row downward. Returns the right end, the row's y, the highest and lowest
# tracks and the widest finger.
proc mos_row {name type top groups {above_extra {}} {below_extra {}}} {
    set all [concat {*}$groups]
    set widest [tcl::mathfunc::max {*}[lmap entry $all {lindex $entry 4}]]
    set gates [distinct [concat $above_extra [lmap entry $all {lindex $entry 1}]]]
    set pins [distinct [concat $below_extra {*}[lmap entry $all {lrange $entry 2 3}]]]

    set pmos [string match *pmos $type]
    if {$pmos} {
        set y $top
        set highest [stack ${name}_above [expr {$y + $widest / 2.0 + 1.5}] 1 $gates]
    } else {
        set lowest_gate [stack ${name}_above $top -1 $gates]
        set y [expr {$lowest_gate - $widest / 2.0 - 1.5}]
        set highest $top
    }
    # the PMOS row has a second well tie under it, for latch-up
    set clear [expr {$pmos ? 2.2 : 1.0}]
    set lowest [stack ${name}_below [expr {$y - $widest / 2.0 - $clear}] -1 $pins]

    set x [expr {$::x0 + 2.0}]
    foreach group $groups {
        foreach entry $group {
            set pitch [lindex $entry 6]
            mos_unit $type [expr {$x + $pitch / 2.0}] $y $entry ${name}_above ${name}_below
            set x [expr {$x + $pitch}]
        }
        set x [expr {$x + 1.0}]
    }
    return [list $x $y $highest $lowest $widest]
}

# PMOS row: mirror, output stage, cascode bias mirror, switches, tap tree and bit
# re-drivers in one well

lassign [mos_row pmos sg13_lv_pmos 0.0 \
    [list [entries $mirror_row pmos] [entries $output_row pmos] [entries $bias_mirror_row pmos] \
        $pmos_switches $pmos_logic] VDDA] \
    pmos_right y_pmos highest lowest widest
set y_ntap [expr {$highest + 1.2}]
set y_ntap_low [expr {$y_pmos - $widest / 2.0 - 1.0}]
rect nwell $x0 [expr {$y_ntap_low - 0.7}] [expr {$pmos_right + 1.0}] [expr {$y_ntap + 1.0}]
tie ntapc [expr {$x0 + 0.5}] $pmos_right $y_ntap
pin pmos_above VDDA VDDA [expr {$x0 + 0.8}] $y_ntap
tie ntapc [expr {$x0 + 0.5}] $pmos_right $y_ntap_low
pin pmos_below VDDA VDDA [expr {$x0 + 0.8}] $y_ntap_low

# NMOS rows: input pair and cascodes, then bias, cascode sinks, switches, tap tree and
# re-drivers

lassign [mos_row nmos1 sg13_lv_nmos [expr {$lowest - 0.8}] \
    [list [entries $pair_row nmos] [entries $cascode_row nmos]] {} VSS] \
    nmos1_right y_nmos1 highest lowest widest
set y_ptap1 [expr {$lowest - 1.2}]
pin nmos1_below VSS VSS [expr {$x0 + 0.8}] $y_ptap1

lassign [mos_row nmos2 sg13_lv_nmos [expr {$y_ptap1 - 1.2}] \
    [list [entries $bias_row nmos] [entries $sink_row nmos] $nmos_switches $nmos_logic] {} VSS] \
    nmos2_right y_nmos2 highest lowest widest
set y_ptap2 [expr {$lowest - 1.2}]
tie ptapc [expr {$x0 + 0.5}] $nmos2_right $y_ptap2
pin nmos2_below VSS VSS [expr {$x0 + 0.8}] $y_ptap2

# The tie between the NMOS rows waits for the lower row and runs its whole length, because
# that row's logic is more than 20 um (LU.b) from the tie under its deep channel.
tie ptapc [expr {$x0 + 0.5}] [expr {max($nmos1_right, $nmos2_right)}] $y_ptap1

set rows_right [expr {max($pmos_right, $nmos1_right, $nmos2_right)}]

# Zero resistor, under the rows, drain2 at the end by the spine

set lowest [stack passives [expr {$y_ptap2 - 1.2}] -1 {drain2 comp VOUT}]
set rz_y [expr {$lowest - 2.0}]
set rz_x [expr {$x0 + 2.0 + $rz_l / 2.0 + 0.7}]
place [device rppd w 1 l $rz_l guard 0 bar 0 vias 0] $rz_x $rz_y 90
foreach sign {-1 1} net {drain2 comp} {
    set pad [expr {$rz_x + $sign * ($rz_l / 2.0 + 0.28)}]
    set far [expr {$pad + $sign * 0.75}]
    rect metal1 [expr {min($pad, $far) - 0.08}] [expr {$rz_y - 0.2}] [expr {max($pad, $far) + 0.08}] [expr {$rz_y + 0.2}]
    pin passives $net $net [expr {$far - $sign * 0.13}] $rz_y
}

# Cc right of the rows, its top plate (comp) out to the left on TopMetal1 and a tab of
# its bottom plate (VOUT) below, both down to the passives channel on Metal4

set half [expr {$cap_side / 2.0 + 0.6}]
set xi [expr {$rows_right + 4.0}]
set xc [expr {$xi + 3.0 + $half}]
set yc [expr {$y_ntap - $half}]
place [device cap_cmim w $cap_side l $cap_side] $xc $yc

rect metal5 [expr {$xc - 0.5}] [expr {$yc - $half - 2.0}] [expr {$xc + 0.5}] [expr {$yc - $half}]
square via4 $xc [expr {$yc - $half - 1.5}] 0.3
pin passives VOUT VOUT $xc [expr {$yc - $half - 1.5}] m4

set top_half [expr {$cap_side / 2.0 - 0.2}]
rect metal6 [expr {$xi - 1.5}] [expr {$yc - 1.5}] [expr {$xc - $top_half + 1.0}] [expr {$yc + 1.5}]
square via5 $xi $yc 0.5
rect metal5 [expr {$xi - 1.0}] [expr {$yc - 1.0}] [expr {$xi + 1.0}] [expr {$yc + 1.0}]
square via4 $xi $yc 0.3
pin passives comp comp $xi $yc m4

# Feedback and cascode bias strings

# Units and fine segments in one row, the segments right of the units and in reverse
# order, so that bot9 comes back near the first lower unit. The cascode bias string
# follows in the same band under Cc. Each channel has a shared track for the inner
# nodes of each group (U, L, S for the segments and R for the bias string) and one
# track for every node that leaves a string.
set res_top_y [expr {$rz_y - 2.0}]
set lowest [stack res_top $res_top_y -1 {U L S R VSS T6 T4 T2 T0}]
set y_string [expr {$lowest - 1.0 - ($unit_l / 2.0 + 0.95)}]
set res_lowest [stack res_bottom [expr {$y_string - ($unit_l / 2.0 + 1.95)}] -1 {U L S R bot9 VSS VOUT CASG T7 T5 T3 T1}]

proc string_track {node group} {
    if {[regexp {^(VSS|VOUT|CASG|T[0-7]|bot9)$} $node]} { return $node }
    return $group
}

# a vertical resistor with a pin at each head
proc draw_resistor {cell l x y top_node bottom_node group} {
    place $cell $x $y
    set end [expr {$l / 2.0 + 0.28}]
    foreach sign {1 -1} node [list $top_node $bottom_node] chan {res_top res_bottom} {
        set near [expr {$y + $sign * ($end - 0.08)}]
        set far [expr {$y + $sign * ($end + 0.67)}]
        rect metal1 [expr {$x - 0.15}] [expr {min($near, $far)}] [expr {$x + 0.15}] [expr {max($near, $far)}]
        pin $chan [string_track $node $group] $node $x [expr {$y + $sign * ($end + 0.49)}]
    }
}

# stage k of a group runs from node k to node k + 1, entering at the bottom on even k
proc string_stage {cell l x y nodes k group} {
    set in [lindex $nodes $k]
    set out [lindex $nodes [expr {$k + 1}]]
    if {$k % 2} {
        draw_resistor $cell $l $x $y $in $out $group
    } else {
        draw_resistor $cell $l $x $y $out $in $group
    }
}

# a row of string units from x, one column a letter: d a dummy, any other letter the next unit
# of the string that nodes gives for it. Returns the last column's x.
proc unit_row {row x nodes} {
    global unit unit_l unit_pitch y_string count
    set column 0
    foreach letter [split $row ""] {
        set xc [expr {$x + $unit_pitch * $column}]
        if {$letter eq "d"} {
            draw_resistor $unit $unit_l $xc $y_string VSS VSS d
        } else {
            string_stage $unit $unit_l $xc $y_string [dict get $nodes $letter] $count($letter) $letter
            incr count($letter)
        }
        incr column
    }
    return $xc
}

set unit [device rhigh w 1 l $unit_l guard 0 bar 0 vias 0]
set segment [device rhigh w 2 l $segment_l guard 0 bar 0 vias 0]
array set count {U 0 L 0 R 0}
set x [unit_row $string_row [expr {$x0 + 4.0}] [dict create U $upper_nodes L $lower_nodes]]
set x_segments [expr {$x + 3.0 + $segment_pitch / 2.0}]
set segments [expr {[llength $segment_nodes] - 1}]
for {set k 0} {$k < $segments} {incr k} {
    set x [expr {$x_segments + $segment_pitch * ($segments - 1 - $k)}]
    string_stage $segment $segment_l $x $y_string $segment_nodes $k S
}
set string_right [expr {$x_segments + $segment_pitch * $segments}]

set x [unit_row $bias_string_row [expr {$string_right + 2.0}] [dict create R $bias_nodes]]
set string_right [expr {$x + 2.0}]

# substrate tie under the strings
set y_ptap3 [expr {$res_lowest - 1.2}]
tie ptapc [expr {$x0 + 0.5}] $string_right $y_ptap3
channel res_tie VSS [expr {$y_ptap3 - 1.0}]
pin res_tie VSS VSS [expr {$x0 + 0.8}] $y_ptap3

# Wiring

# Ports and nets with pins in more than one channel run on the spine, except the tap
# tree's nets. Their wire loads the feedback node, which lost 3 deg of phase margin at tt
# when they ran on the spine. Each of them joins its tracks on a Metal4 line of its own
# near its pins instead, and VFB and TAP are labelled on their Metal3 tracks.
set local_nets {VFB TAP PAIR0 PAIR1 PAIR2 PAIR3 QUAD0 QUAD1 T0 T1 T2 T3 T4 T5 T6 T7}
foreach chan [array names pins] {
    foreach entry $pins($chan) {
        lassign $entry track net x
        dict set channels_of($net) $chan 1
        lappend pin_x($net) $x
    }
}
set spine_nets {}
foreach net $ports {
    if {$net ni $local_nets} { lappend spine_nets $net }
}
set inner {}
foreach net [lsort -dictionary [array names channels_of]] {
    if {$net ni $ports && $net ni $local_nets && [dict size $channels_of($net)] > 1} { lappend inner $net }
}
lappend spine_nets {*}$inner
set labels {VFB TAP}

set crossings {}
foreach net $local_nets {
    set chans [dict keys $channels_of($net)]
    if {[llength $chans] < 2} continue
    set x [expr {([tcl::mathfunc::min {*}$pin_x($net)] + [tcl::mathfunc::max {*}$pin_x($net)]) / 2.0}]
    set moved 1
    while {$moved} {
        set moved 0
        foreach other $crossings {
            if {abs($x - $other) < 0.8} {
                set x [expr {$other + 0.9}]
                set moved 1
            }
        }
    }
    lappend crossings $x
    set ys [lmap chan $chans {set tracks($chan,$net)}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach chan $chans y $ys {
        pin $chan $net $net $x [expr {$y == $low ? $high : $low}] m4
    }
}
if {[spine_x [lindex $spine_nets end]] > $x0 - 1.0} {
    error "the spine's [llength $spine_nets] nets need more room than x0 = $x0 leaves"
}

draw_channels

draw_spine $inner

# Checks of the tables

foreach {row first second} {pair_row A B cascode_row C D bias_mirror_row P Q string_row U L} {
    set pattern [set $row]
    if {[centre $pattern $first] != [centre $pattern $second]} {
        error "$row has $first at [centre $pattern $first], $second at [centre $pattern $second]"
    }
}
foreach {letter want} {U 6 L 9 R 21} {
    if {$count($letter) != $want} { error "the string has $count($letter) units $letter, not $want" }
}
if {$segments != 10} { error "the string has $segments fine segments, not 10" }
check_end_dummies pair_row mirror_row string_row bias_string_row

# every MOS of the netlist drawn at its full width, the devices of our own subcircuits
# under their instance's name
proc check_all_widths {netlist_path top} {
    set file [open $netlist_path]
    set cell {}
    foreach line [split [read $file] \n] {
        if {[regexp -nocase {^\.subckt (\S+)} $line -> cell]} { set body($cell) {}; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cell {}; continue }
        if {$cell ne {}} { lappend body($cell) $line }
    }
    close $file
    set mos {^(x\w+) .* sg13_lv_[np]mos w=([0-9.]+)u}
    set wanted {}
    foreach line $body($top) {
        if {[regexp -nocase $mos $line -> name w]} {
            dict set wanted $name $w
            continue
        }
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        set sub [lindex $words end]
        if {![regexp -nocase {^x} $line] || ![info exists body($sub)]} continue
        foreach inside $body($sub) {
            if {[regexp -nocase $mos $inside -> name w]} { dict set wanted [lindex $words 0]/$name $w }
        }
    }
    dict for {name w} $wanted {
        set drawn [expr {[info exists ::drawn_w($name)] ? $::drawn_w($name) : 0.0}]
        if {abs($drawn - $w) > 1e-6} { error "$name is drawn $drawn um wide, not $w um" }
    }
    foreach name [array names ::drawn_w] {
        if {$name ne "dummy" && ![dict exists $wanted $name]} { error "$name is drawn but not in $netlist_path" }
    }
}
check_all_widths circuit/crabgap_buf1v0.spice crabgap_buf1v0

write_cell crabgap_buf1v0 $out

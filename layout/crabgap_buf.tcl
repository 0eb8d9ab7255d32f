# Layout of crabgap_buf, drawn by Magic from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/crabgap_buf.tcl

set out build/layout/crabgap_buf.gds

# Pattern tables

# Input pair, read left to right: A is a finger of xm1 (VFB), B of xm2 (VIN) and
# d a dummy with every terminal on VSS
set pair_row dABBAABBAd

# PMOS mirror: 3 is xm3, 4 is xm4 and d a dummy with every terminal on VDDA
set mirror_row d34d

# Output row: 6 is a finger of xm6, r of its replica xmrep, which sits at xm6's centroid
set output_row 66666rrrrr66666

# Bias row, all gates on IB: b is xmbias, t xmtail, s xmsink and n xmrepn
set bias_row btttsssssssssssssnnnnnnn

# device, gate, left pin, right pin, w, l, pitch
array set kind {
    A {xm1 VFB mirror tail 5 2 4}
    B {xm2 VIN stage1 tail 5 2 4}
    3 {xm3 mirror mirror VDDA 4 2 4}
    4 {xm4 mirror stage1 VDDA 4 2 4}
    6 {xm6 stage1 VREF VDDA 2 1 3}
    r {xmrep rep rep VDDA 2 1 3}
    b {xmbias IB IB VSS 2 2 3.5}
    t {xmtail IB tail tail_low 2 2 3.5}
    s {xmsink IB VREF sink_low 2 2 3.5}
    n {xmrepn IB rep_low VSS 2 2 3.5}
}
set dummy(nmos) {dummy VSS VSS VSS 5 2 4}
set dummy(pmos) {dummy VDDA VDDA VDDA 4 2 4}

# Switches, in the same form, one line to a finger
set pmos_switches {
    {xmzp PRE stage1 zfeed 2 0.13 3}
    {xmpu1 EN mirror VDDA 0.5 0.5 3}
    {xmpu2 EN stage1 VDDA 0.5 0.5 3}
    {xmholdp PRE_N comp rep 2 0.13 3}
    {xmpre3 PRE_N stage1 VDDA 1 0.13 3}
    {xmpre1 PRE_N top VDDA 2 0.13 3}
    {xmpass2 PRE_N mid VREF 4 0.13 3}
    {xmpass2 PRE_N mid VREF 4 0.13 3}
}
set nmos_switches {
    {xmzn PRE_N stage1 zfeed 2 0.13 3}
    {xmpd1 EN_N IB VSS 0.5 0.13 3}
    {xmpd2 EN tail_low VSS 2 0.13 3}
    {xmpd3 EN_N VREF VSS 1 0.13 3}
    {xmrepsw PRE rep rep_low 4 0.13 3}
    {xmholdn PRE comp rep 2 0.13 3}
    {xmsinkoff PRE_N sink_low VSS 5 0.13 3}
    {xmsinkoff PRE_N sink_low VSS 5 0.13 3}
    {xmpre2 PRE bottom VSS 1 0.13 3}
    {xmpre4 PRE_N bottom VSS 0.5 0.13 3}
    {xmpass1 PRE mid VREF 4 0.13 3}
}

# Nets on the vertical bus at the left edge, on Metal4
set ports {VDDA VSS VIN VFB VREF IB EN EN_N PRE PRE_N}
set inner {mirror stage1 tail tail_low sink_low zfeed comp rep rep_low top mid bottom}
set spine_nets [concat $ports $inner]

# Geometry, in um
set x0 27.0
set track_pitch 0.8
set cap_side 36
set rz_l 60
set rhigh_l 22
set rhigh_pitch 3.0

source layout/draw.tcl

load crabgap_buf -silent
set labels {}

# One MOS with its gate contact on top, which goes to the channel above. The left pin
# always goes down because a short gate's contact sits over it. The right pin goes up
# only when its net is in up.
proc mos_unit {type xc y entry above below {up {}}} {
    lassign $entry name gate left right w l
    place [mos $type $w $l top] $xc $y
    if {![info exists ::drawn_w($name)]} { set ::drawn_w($name) 0.0 }
    set ::drawn_w($name) [expr {$::drawn_w($name) + $w}]
    lassign [mos_pins $xc $y $w $l top] g d s
    pin $above $gate $gate {*}$g
    pin $below $left $left {*}$d
    pin [expr {$right in $up ? $above : $below}] $right $right {*}$s
}

proc mos_row {type x y entries above below {up {}}} {
    foreach entry $entries {
        set pitch [lindex $entry 6]
        mos_unit $type [expr {$x + $pitch / 2.0}] $y $entry $above $below $up
        set x [expr {$x + $pitch}]
    }
    return $x
}

# PMOS row: mirror, output stage and switches in one well

set y_pmos 0.0
set highest [stack pmos_above [expr {$y_pmos + 3.4}] 1 {VDDA mirror stage1 rep EN PRE PRE_N}]
stack pmos_below [expr {$y_pmos - 3.2}] -1 {VDDA mirror stage1 VREF rep zfeed comp top mid}

set x [expr {$x0 + 2.0}]
set x [mos_row sg13_lv_pmos $x $y_pmos [entries $mirror_row pmos] pmos_above pmos_below VDDA]
set x [expr {$x + 1.0}]
set x [mos_row sg13_lv_pmos $x $y_pmos [entries $output_row pmos] pmos_above pmos_below VDDA]
set x [expr {$x + 1.0}]
set x [mos_row sg13_lv_pmos $x $y_pmos $pmos_switches pmos_above pmos_below VDDA]
set pmos_right $x

set y_ntap [expr {$highest + 1.2}]
rect nwell $x0 [expr {$y_pmos - 2.8}] [expr {$pmos_right + 1.0}] [expr {$y_ntap + 1.0}]
tie ntapc [expr {$x0 + 0.5}] $pmos_right $y_ntap
pin pmos_above VDDA VDDA [expr {$x0 + 0.8}] $y_ntap

# NMOS row: input pair and switches

set y_nmos1 -19.2
stack nmos1_above -10.6 -1 {VSS VFB VIN PRE_N EN_N EN PRE}
set lowest [stack nmos1_below [expr {$y_nmos1 - 3.5}] -1 \
    {VSS mirror stage1 tail zfeed IB tail_low VREF rep rep_low comp sink_low bottom mid}]

set x [expr {$x0 + 2.0}]
set x [mos_row sg13_lv_nmos $x $y_nmos1 [entries $pair_row nmos] nmos1_above nmos1_below]
set x [expr {$x + 1.0}]
set x [mos_row sg13_lv_nmos $x $y_nmos1 $nmos_switches nmos1_above nmos1_below]
set nmos1_right $x

set y_ptap1 [expr {$lowest - 1.2}]
tie ptapc [expr {$x0 + 0.5}] $nmos1_right $y_ptap1
pin nmos1_below VSS VSS [expr {$x0 + 0.8}] $y_ptap1

# NMOS bias row

set y_nmos2 [expr {$y_ptap1 - 4.2}]
stack nmos2_above [expr {$y_ptap1 - 1.2}] -1 {IB}
set lowest [stack nmos2_below [expr {$y_nmos2 - 2.0}] -1 {IB VSS tail tail_low VREF sink_low rep_low}]

set x [expr {$x0 + 2.0}]
set x [mos_row sg13_lv_nmos $x $y_nmos2 [entries $bias_row nmos] nmos2_above nmos2_below]
set nmos2_right $x

set y_ptap2 [expr {$lowest - 1.2}]
tie ptapc [expr {$x0 + 0.5}] $nmos2_right $y_ptap2
pin nmos2_below VSS VSS [expr {$x0 + 0.8}] $y_ptap2

# Passives

# the channel runs along the bottom, with the zero resistor under it and the divider
# and Cc right of the rows

set y_passives [expr {$y_ptap2 - 1.2}]
set lowest [stack passives $y_passives -1 {comp zfeed VREF top bottom mid}]
set rows_right [expr {max($pmos_right, $nmos1_right, $nmos2_right)}]

# zero resistor, zfeed at the left end
set rz_y [expr {$lowest - 2.0}]
set rz_x [expr {$x0 + 2.0 + $rz_l / 2.0 + 0.7}]
place [device rppd w 1 l $rz_l guard 0 bar 0 vias 0] $rz_x $rz_y 90
foreach sign {-1 1} net {zfeed comp} {
    set pad [expr {$rz_x + $sign * ($rz_l / 2.0 + 0.28)}]
    set far [expr {$pad + $sign * 0.75}]
    rect metal1 [expr {min($pad, $far) - 0.08}] [expr {$rz_y - 0.2}] [expr {max($pad, $far) + 0.08}] [expr {$rz_y + 0.2}]
    pin passives $net $net [expr {$far - $sign * 0.13}] $rz_y
}

# divider halves side by side, joined at their upper ends (mid), which come down to
# the channel on a Metal2 line of their own
set rhigh [device rhigh w 1 l $rhigh_l guard 0 bar 0 vias 0]
set end [expr {$rhigh_l / 2.0 + 0.28}]
set y_rhigh [expr {$y_passives + 2.0 + $end}]
set x_rtop [expr {$rows_right + 4.0}]
set x_rbottom [expr {$x_rtop + $rhigh_pitch}]
foreach xr [list $x_rtop $x_rbottom] net {top bottom} {
    place $rhigh $xr $y_rhigh
    rect metal1 [expr {$xr - 0.15}] [expr {$y_rhigh - $end - 0.67}] [expr {$xr + 0.15}] [expr {$y_rhigh - $end + 0.08}]
    pin passives $net $net $xr [expr {$y_rhigh - $end - 0.49}]
}
set x_mid [expr {$x_rtop - 1.5}]
set y_joint [expr {$y_rhigh + $end}]
rect metal1 [expr {$x_mid - 0.15}] [expr {$y_joint - 0.2}] [expr {$x_rbottom + 0.15}] [expr {$y_joint + 0.2}]
pin passives mid mid $x_mid $y_joint

# Cc with its top plate (comp) out to the left on TopMetal1 and a tab of its bottom
# plate (VREF) below, both down to the channel on Metal4
set half [expr {$cap_side / 2.0 + 0.6}]
set xi [expr {$x_rbottom + 4.0}]
set xc [expr {$xi + 3.0 + $half}]
set yc [expr {$y_pmos + 8.0 - $half}]
place [device cap_cmim w $cap_side l $cap_side] $xc $yc

rect metal5 [expr {$xc - 0.5}] [expr {$yc - $half - 2.0}] [expr {$xc + 0.5}] [expr {$yc - $half}]
square via4 $xc [expr {$yc - $half - 1.5}] 0.3
pin passives VREF VREF $xc [expr {$yc - $half - 1.5}] m4

set top_half [expr {$cap_side / 2.0 - 0.2}]
rect metal6 [expr {$xi - 1.5}] [expr {$yc - 1.5}] [expr {$xc - $top_half + 1.0}] [expr {$yc + 1.5}]
square via5 $xi $yc 0.5
rect metal5 [expr {$xi - 1.0}] [expr {$yc - 1.0}] [expr {$xi + 1.0}] [expr {$yc + 1.0}]
square via4 $xi $yc 0.3
pin passives comp comp $xi $yc m4

# Wiring

draw_channels

draw_spine $inner

# Checks of the tables

if {[centre $pair_row A] != [centre $pair_row B]} {
    error "xm1 has its centroid at [centre $pair_row A], xm2 at [centre $pair_row B]"
}
if {[centre $output_row r] != [centre $output_row 6]} {
    error "xmrep has its centroid at [centre $output_row r], xm6 at [centre $output_row 6]"
}
check_end_dummies pair_row mirror_row
check_widths circuit/crabgap_buf.spice

write_cell crabgap_buf $out

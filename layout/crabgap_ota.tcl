# Layout of crabgap_ota, drawn by Magic from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/crabgap_ota.tcl

set out build/layout/crabgap_ota.gds

# Pattern tables

# Input pair, read left to right: A is a finger of XM1 (INP), B of XM2 (INN) and d a
# dummy with every terminal on VSS
set pair_row dABBAABBAd

# Mirror load: 3 is XM3, 4 is XM4 and d a dummy with every terminal on VDDA
set mirror_row d34d

# device, gate, left pin, right pin, w, l, pitch, gate side
array set kind {
    A {XM1 INP TAIL D1 5 2 4 top}
    B {XM2 INN TAIL OUT 5 2 4 top}
    3 {XM3 D1 D1 VDDA 3 6 8 bottom}
    4 {XM4 D1 OUT VDDA 3 6 8 bottom}
}
set dummy(nmos) {dummy VSS VSS VSS 5 2 4 top}
set dummy(pmos) {dummy VDDA VDDA VDDA 3 6 8 top}

# Switches and tail, in the same form, one line to a device
set pmos_switches {
    {XM8 EN OUT VDDA 1 0.13 3 top}
    {XM9 EN D1 VDDA 1 0.13 3 top}
}
set tail_row {
    {XM5 IB IB VSS 2 4 6 top}
    {XM6 IB TAILS VSS 2 4 6 top}
    {XM7 EN TAIL TAILS 2 0.13 3 top}
}

# Nets on the vertical bus at the left edge, on Metal4. EN_N reaches no device here and
# gets a labelled stub of its own.
set spine_nets {VDDA VSS INP INN OUT IB EN EN_N}

# Geometry, in um
set x0 12.0
set track_pitch 0.8

source layout/draw.tcl

load crabgap_ota -silent
set labels {}

# One MOS. A source or drain pin goes to the channel above when its net is in up, else
# below. A short gate with its contact on top sits over the left pin, which then always
# goes down.
proc mos_unit {type xc y entry above below up} {
    lassign $entry name gate left right w l pitch side
    place [mos $type $w $l $side] $xc $y
    if {![info exists ::drawn_w($name)]} { set ::drawn_w($name) 0.0 }
    set ::drawn_w($name) [expr {$::drawn_w($name) + $w}]
    lassign [mos_pins $xc $y $w $l $side] g d s
    pin [expr {$side eq "top" ? $above : $below}] $gate $gate {*}$g
    set left_up [expr {$left in $up && !($side eq "top" && $l < 1)}]
    pin [expr {$left_up ? $above : $below}] $left $left {*}$d
    pin [expr {$right in $up ? $above : $below}] $right $right {*}$s
}

proc mos_row {type x y entries above below up} {
    foreach entry $entries {
        set pitch [lindex $entry 6]
        mos_unit $type [expr {$x + $pitch / 2.0}] $y $entry $above $below $up
        set x [expr {$x + $pitch}]
    }
    return $x
}

# PMOS row: mirror load and power-down switches in one well. The mirror's gates come
# out at the bottom, so D1 stays in the middle channel.

set y_pmos 0.0
set highest [stack pmos_above [expr {$y_pmos + 3.4}] 1 {VDDA EN}]

set x [expr {$x0 + 2.0}]
set x [mos_row sg13_lv_pmos $x $y_pmos [entries $mirror_row pmos] pmos_above middle VDDA]
set x [expr {$x + 1.0}]
set x [mos_row sg13_lv_pmos $x $y_pmos $pmos_switches pmos_above middle VDDA]
set pmos_right $x

set y_ntap [expr {$highest + 1.2}]
rect nwell $x0 [expr {$y_pmos - 2.8}] [expr {$pmos_right + 1.0}] [expr {$y_ntap + 1.0}]
tie ntapc [expr {$x0 + 0.5}] $pmos_right $y_ntap
pin pmos_above VDDA VDDA [expr {$x0 + 0.8}] $y_ntap

# Middle channel: both rows' drains on D1 and OUT at the top, so that the PMOS stubs
# end above every NMOS gate track

set lowest [stack middle [expr {$y_pmos - 3.2}] -1 {D1 OUT INP INN VSS IB EN}]

# NMOS row: input pair, then the tail source

set y_nmos [expr {$lowest - 4.0}]
stack nmos_below [expr {$y_nmos - 3.5}] -1 {TAIL TAILS VSS IB}

set x [expr {$x0 + 2.0}]
set x [mos_row sg13_lv_nmos $x $y_nmos [entries $pair_row nmos] middle nmos_below {D1 OUT}]
set x [expr {$x + 1.0}]
set x [mos_row sg13_lv_nmos $x $y_nmos $tail_row middle nmos_below {}]
set nmos_right $x

set y_ptap [expr {$tracks(nmos_below,IB) - 1.2}]
tie ptapc [expr {$x0 + 0.5}] $nmos_right $y_ptap
pin nmos_below VSS VSS [expr {$x0 + 0.8}] $y_ptap

# Wiring

draw_channels

set spine_ends(EN_N) [list $tracks(middle,EN)]
draw_spine

# Checks of the tables

if {[centre $pair_row A] != [centre $pair_row B]} {
    error "XM1 has its centroid at [centre $pair_row A], XM2 at [centre $pair_row B]"
}
check_end_dummies pair_row mirror_row
check_widths circuit/crabgap_ota.spice

write_cell crabgap_ota $out

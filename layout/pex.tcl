# pex.tcl: the project's extracted netlist of a drawn leaf, for simulation.
#
# Usage: tclsh layout/pex.tcl MAGIC_NETLIST FLAT_EXT OUT
#
# MAGIC_NETLIST is the netlist that `signoff extract` writes from the drawn leaf
# (schematic port order and net names); FLAT_EXT is Magic's flat extraction of
# the same GDS (layout/flat_ext.tcl), whose labelled nodes carry their label.
# Two things change, nothing else:
#
# 1. Magic gives each rppd or rhigh resistor a body node that no device touches:
#    only coupling capacitors reach it, and the netlist ties it to ground through
#    1e15 Ohm. 285 such nodes made a transient run about twelve times slower
#    (doc/design_notes.rst, Extracted core runs ten times slower). Each body's
#    capacitance is moved, half and half, to the two terminals of its resistor,
#    which is how a lumped model of a distributed resistor carries it. Of a
#    capacitor between a body and one of its own terminals, the half that lands
#    on that terminal twice is split again: half across the resistor, half
#    dropped. Capacitors between the same two nodes are summed.
# 2. Each npn13G2 gets selft=0, as in the schematic (circuit/crabgap_core.spice).
# 3. An npn13G2 with every terminal on one net (the array's dummies) is left out. It
#    carries nothing, LVS drops it too, and its inner nodes, held only by junctions at
#    zero bias, left the operating point singular in some mismatch samples
#    (doc/design_notes.rst, Shorted npn dummies in the extracted core).
#
# Every input line is read; a line that fits no known form, a body that maps to
# no floating node, a label that is no net of the netlist, or a name that maps
# two ways stops the script with an error.

proc fail {msg} { puts stderr "pex.tcl: $msg"; exit 1 }

proc read_lines {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set text [read $f]
    close $f
    # join SPICE continuation lines
    set out {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Magic's node name a_X_Y# (internal units of 5 nm) as the netlist names it: net_X_Y in um
proc magic_to_net {name} {
    if {![regexp {^a_(n?)([0-9]+)_(n?)([0-9]+)#$} $name -> sx x sy y]} { return "" }
    set fx [string map {. _} [format %g [expr {$x / 200.0}]]]
    set fy [string map {. _} [format %g [expr {$y / 200.0}]]]
    return "net_${sx}${fx}_${sy}${fy}"
}

proc size_um {w l} { return [format "w=%.3f l=%.3f" $w $l] }

if {[llength $argv] != 3} { fail "usage: tclsh layout/pex.tcl MAGIC_NETLIST FLAT_EXT OUT" }
lassign $argv netlist flat_ext out

# --- resistor bodies and terminals, in Magic's names, from the flat .ext
set bodies {}
foreach line [read_lines $flat_ext] {
    if {![regexp {^device rsubckt (rppd|rhigh) } $line -> kind]} continue
    set quoted [regexp -all -inline {"[^"]*"} $line]
    if {[llength $quoted] != 4} { fail "$kind record with [llength $quoted] nodes: $line" }
    lassign [string map {\" ""} $quoted] sub body t1 t2
    if {![regexp { w=([0-9]+) l=([0-9]+) } $line -> w l]} { fail "$kind record with no w and l: $line" }
    # ext units of 5 nm, in um
    lappend bodies $body $t1 $t2 "$kind [size_um [expr {$w * 0.005}] [expr {$l * 0.005}]]"
}
if {![llength $bodies]} { fail "no rppd or rhigh record in $flat_ext" }

# --- Magic's names to the netlist's. A labelled node keeps its label, which must be
# a net of the netlist; an unnamed net that stays unnamed is a_X_Y# there and net_X_Y
# (in um) here. An unnamed net that the schematic names is found by elimination: a
# resistor of Magic's whose terminals, so far as they are known, fit one resistor of
# the netlist only.
set lines [read_lines $netlist]
array set known {}
foreach line $lines {
    if {[string match "X*" $line] || [string match "C*" $line]} {
        foreach t [lrange $line 1 end] {
            if {[string match "*=*" $t]} break
            set known($t) 1
        }
    }
}
foreach n [regexp -inline -all {\S+} [lindex [lsearch -inline -glob $lines ".subckt *"] 0]] { set known($n) 1 }

array set name {}
proc netname {m} {
    global name known
    if {[info exists name($m)]} { return $name($m) }
    # a node named only by a port of a flattened device cell (rppd_43PC49_0.R1) is unnamed
    if {[string first . $m] >= 0} { return "" }
    if {![regexp {^[aw]_n?[0-9]+_n?[0-9]+#$} $m]} {
        if {![info exists known($m)]} { fail "label $m of the flat .ext is no net of the netlist" }
        return $m
    }
    set n [magic_to_net $m]
    if {$n ne "" && [info exists known($n)]} { return $n }
    return ""
}

# resistors of the netlist: index -> {n1 n2 size}
set netres {}
foreach line $lines {
    if {[regexp {^(X\S+) (\S+) (\S+) \S+ (rppd|rhigh) (.*)$} $line -> inst n1 n2 kind params]} {
        if {![regexp {l=([0-9.e+-]+)([munp]?)\M} $params -> l lu] || ![regexp {w=([0-9.e+-]+)([munp]?)\M} $params -> w wu]} {
            fail "$kind line: $line"
        }
        set um {m 1e3 u 1 n 1e-3 p 1e-6 "" 1e6}
        lappend netres [list $n1 $n2 "$kind [size_um [expr {$w * [dict get $um $wu]}] [expr {$l * [dict get $um $lu]}]]"]
    }
}
if {[llength $netres] * 4 != [llength $bodies]} { fail "[llength $netres] resistors in $netlist against [expr {[llength $bodies] / 4}] in $flat_ext" }

# Magic's resistors with their kinds and sizes
set open {}
foreach {body t1 t2 size} $bodies { lappend open [list $body $t1 $t2 $size] }
set taken [lrepeat [llength $netres] 0]
array set resolved {}
for {set pass 0} {[llength $open]} {incr pass} {
    set still {}
    foreach r $open {
        lassign $r body t1 t2 size
        set a [netname $t1]
        set b [netname $t2]
        set fits {}
        set i 0
        foreach nr $netres {
            lassign $nr n1 n2 nsize
            if {![lindex $taken $i] && $nsize eq $size} {
                if {($a eq "" || $a eq $n1) && ($b eq "" || $b eq $n2) && ($a ne "" || $b ne "")} { lappend fits $i $n1 $n2 }
                if {$n1 ne $n2 && ($a eq "" || $a eq $n2) && ($b eq "" || $b eq $n1) && ($a ne "" || $b ne "")} { lappend fits $i $n2 $n1 }
            }
            incr i
        }
        set choices [lsort -unique [lmap {i x y} $fits {list $x $y}]]
        if {[llength $choices] == 1} {
            lassign [lindex $choices 0] x y
            if {$a eq ""} { set name($t1) $x }
            if {$b eq ""} { set name($t2) $y }
            lset taken [lindex $fits 0] 1
            set resolved($body) [list $x $y]
        } else {
            lappend still $r
        }
    }
    if {[llength $still] == [llength $open]} {
        fail "[llength $still] resistors of $flat_ext fit no single resistor of $netlist, as [lindex $still 0]"
    }
    set open $still
}

# --- floating body nodes of the netlist (tied to ground by Rfloat)
array set floating {}
foreach line $lines {
    if {[regexp {^Rfloat\S*\s+(\S+)\s+0\s+1e15\s*$} $line -> n]} { set floating($n) 1 }
}
array set share {}
foreach {body t1 t2 size} $bodies {
    set n [magic_to_net $body]
    if {$n eq "" || ![info exists floating($n)]} { fail "body $body is not a floating node of $netlist" }
    lassign $resolved($body) x y
    set share($n) [list $x 0.5 $y 0.5]
    unset floating($n)
}
if {[array size floating]} { fail "floating nodes with no resistor body: [lsort [array names floating]]" }

proc spread {n} {
    global share
    if {[info exists share($n)]} { return $share($n) }
    return [list $n 1.0]
}

# --- rewrite
array set cap {}
set caporder {}
set body_lines {}
set moved 0.0
set dropped 0.0
set across 0.0
set shorted 0
set total 0.0
foreach line $lines {
    if {$line eq ""} continue
    if {[string match "Rfloat*" $line]} continue
    if {[string match "C*" $line]} {
        if {[llength $line] != 4} { fail "capacitor line: $line" }
        lassign $line cname a b value
        if {![string is double -strict $value]} { fail "capacitor value: $line" }
        set total [expr {$total + $value}]
        if {![info exists share($a)] && ![info exists share($b)]} {
            lappend body_lines $line
            continue
        }
        set moved [expr {$moved + $value}]
        foreach {na wa} [spread $a] {
            foreach {nb wb} [spread $b] {
                set v [expr {$value * $wa * $wb}]
                if {$na eq $nb} {
                    # a body and its own terminal: half of this share lies across the resistor
                    set own {}
                    if {[info exists share($a)] && ![info exists share($b)] && $b eq $na} { set own $a }
                    if {[info exists share($b)] && ![info exists share($a)] && $a eq $na} { set own $b }
                    if {$own ne {}} {
                        set key [lsort [list [lindex $share($own) 0] [lindex $share($own) 2]]]
                        if {![info exists cap($key)]} { set cap($key) 0.0; lappend caporder $key }
                        set cap($key) [expr {$cap($key) + $v / 2.0}]
                        set across [expr {$across + $v / 2.0}]
                        set v [expr {$v / 2.0}]
                    }
                    set dropped [expr {$dropped + $v}]
                    continue
                }
                set key [lsort [list $na $nb]]
                if {![info exists cap($key)]} { set cap($key) 0.0; lappend caporder $key }
                set cap($key) [expr {$cap($key) + $v}]
            }
        }
        continue
    }
    if {[regexp {^X\S+ .* npn13g2 } "$line "]} {
        if {[regexp {selft=} $line]} { fail "npn line already has selft: $line" }
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) npn13g2 } "$line " -> c b e s] && $c eq $b && $b eq $e && $e eq $s} {
            incr shorted
            continue
        }
        lappend body_lines "$line selft=0"
        continue
    }
    if {[regexp {^(X|\.subckt|\.ends|\*)} $line]} { lappend body_lines $line; continue }
    fail "unknown line: $line"
}

if {[catch {open $out w} f]} { fail "cannot write $out" }
puts $f "* The project's extracted netlist for simulation."
puts $f "* Generated by layout/pex.tcl from [file tail $netlist] (signoff extract, Magic) and"
puts $f "* Magic's flat extraction [file tail $flat_ext]: resistor body capacitance moved half to each"
puts $f "* terminal; npn13G2 selft=0; npn13G2 with every terminal on one net left out ($shorted)."
puts $f [format "* capacitance read %.4g F, of which %.4g F on resistor bodies; %.4g F put across resistors and %.4g F dropped (body to own terminal)" \
    $total $moved $across $dropped]
set i 0
foreach line $body_lines {
    if {[string match ".ends*" $line]} {
        foreach key $caporder {
            puts $f [format "Cb%d %s %s %.6g" $i [lindex $key 0] [lindex $key 1] $cap($key)]
            incr i
        }
    }
    puts $f $line
}
close $f
puts [format "pex: %d resistor bodies, %.4g F of %.4g F moved, %.4g F across resistors, %.4g F dropped, %d body capacitors, %d shorted npn left out, wrote %s" \
    [expr {[llength $bodies] / 4}] $moved $total $across $dropped $i $shorted $out]

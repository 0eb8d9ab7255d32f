# Tests of layout/pex.tcl on a two-resistor case (tests/cases/pex/good): the
# bodies' capacitance lands on the right terminals, and each kind of input that
# it cannot read stops it with an error

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout pex.tcl]
set good [file join $here cases pex good]
set work [file join $root build tests pex]

file delete -force $work
file mkdir $work

# Magic's flat extraction records of the case's resistors, typed out from resistors.txt
proc ext_file {source target} {
    set channel [open $source]
    set lines {"tech ihp-sg13g2" "scale 1000 1 0.5"}
    foreach line [split [read $channel] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        lassign $line x y w l substrate body t1 t2
        lappend lines [format {device rsubckt rppd %d %d %d %d w=%d l=%d "%s" "%s" 0 0 "%s" %d 34400,972 "%s" %d 34400,972} \
            $x $y [expr {$x + 1}] [expr {$y + 1}] $w $l $substrate $body $t1 $w $t2 $w]
    }
    close $channel
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
}

# A copy of the good case in its own folder, with one file's text replaced
proc make_case {name {file ""} {map {}}} {
    set dir [file join $::work $name]
    file mkdir $dir
    file copy -force [file join $::good netlist.spice] $dir
    ext_file [file join $::good resistors.txt] [file join $dir flat.ext]
    if {$file ne ""} {
        set channel [open [file join $dir $file]]
        set text [read $channel]
        close $channel
        set channel [open [file join $dir $file] w]
        puts -nonewline $channel [string map $map $text]
        close $channel
    }
    return $dir
}

# exit status and output of pex.tcl on a case folder
proc run_pex {dir} {
    set status [catch {
        exec [info nameofexecutable] $::script [file join $dir netlist.spice] [file join $dir flat.ext] \
            [file join $dir out.spice] 2>@1
    } output]
    return [list $status $output]
}

proc out_lines {dir} {
    set channel [open [file join $dir out.spice]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

test good-1 {the good case runs and reports what it moved} -body {
    set dir [make_case good]
    lassign [run_pex $dir] status output
    list $status [regexp {2 resistor bodies, 4e-15 F of 7e-15 F moved, 2.5e-16 F across resistors, 7.5e-16 F dropped, 5 body capacitors, 1 shorted npn left out} $output]
} -result {0 1}

test good-2 {each body's capacitance goes half to each terminal of its own resistor, and a quarter of a body-to-own-terminal capacitor across it} -body {
    set caps {}
    foreach line [out_lines [file join $work good]] {
        if {[string match "Cb*" $line]} { lappend caps [lsort [lrange $line 1 2]] [lindex $line 3] }
    }
    lsort -stride 2 $caps
} -result {{A B} 5e-16 {A MID} 5e-16 {A net_2_n1} 1.25e-15 {B net_2_n1} 5e-16 {MID net_2_n1} 5e-16}

test good-3 {no body node or Rfloat is left, other capacitors stay, the npn gets selft=0, the shorted npn goes} -body {
    set lines [out_lines [file join $work good]]
    list [llength [lsearch -all -regexp $lines {net_1_n1|net_3_n1|Rfloat}]] \
        [lsearch -inline $lines "Cw2 *"] [lsearch -inline $lines "X2 *"] [lsearch -inline $lines "X3 *"]
} -result {0 {Cw2 A B 3e-15} {X2 MID B VSS VSS npn13g2 nx=1 selft=0} {}}

test fail-missing-ext {a missing flat.ext stops it} -body {
    set dir [make_case missing_ext]
    file delete [file join $dir flat.ext]
    lassign [run_pex $dir] status output
    list $status [string match "*cannot read*flat.ext*" $output]
} -result {1 1}

test fail-garbled-record {an rppd record without its four nodes stops it} -body {
    set dir [make_case garbled flat.ext {{"w_1000_n200#" 400} {w_1000_n200# 400}}]
    lassign [run_pex $dir] status output
    list $status [string match "*rppd record with 3 nodes*" $output]
} -result {1 1}

test fail-unknown-line {a netlist line of no known form stops it} -body {
    set dir [make_case unknown netlist.spice {{.ends top} "L1 A B 1n\n.ends top"}]
    lassign [run_pex $dir] status output
    list $status [string match "*unknown line: L1 A B 1n*" $output]
} -result {1 1}

test fail-extra-floating {a floating node that is no resistor's body stops it} -body {
    set dir [make_case extra netlist.spice {{.ends top} "Rfloat2 net_9_n9 0 1e15\n.ends top"}]
    lassign [run_pex $dir] status output
    list $status [string match "*floating nodes with no resistor body: net_9_n9*" $output]
} -result {1 1}

test fail-no-fit {a resistor that fits none of the netlist stops it} -body {
    set dir [make_case nofit netlist.spice {{X1 net_2_n1 MID VSS rppd l=18u} {X1 net_2_n1 MID VSS rppd l=36u}}]
    lassign [run_pex $dir] status output
    list $status [string match "*fit no single resistor*" $output]
} -result {1 1}

test fail-unlabelled {a label of the flat extraction that is no net of the netlist stops it} -body {
    set dir [make_case unlabelled flat.ext {{"A"} {"AX"}}]
    lassign [run_pex $dir] status output
    list $status [string match "*label AX of the flat .ext is no net of the netlist*" $output]
} -result {1 1}

test device-port-name {a node named by a device cell's own port is taken as unnamed} -body {
    set dir [make_case device_port flat.ext {{"w_1000_n200#"} {"rppd_43PC49_1.R2"}}]
    lassign [run_pex $dir] status output
    list $status [regexp {5 body capacitors} $output]
} -result {0 1}

cleanupTests

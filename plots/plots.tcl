# Generator of the datasheet's plots, doc/plots/*.png (make plots).
#
# Usage: tclsh plots/plots.tcl MODEL_RECORDS
#
# Runs the decks of plots/crabgap_plots.toml through `signoff sim` (tc curves of both outputs
# and psrr curves at tt, ss_cold and ff_hot, the first wake at tt), then gnuplot. MODEL_RECORDS is the folder
# of make model-records, whose vref_temperature_CORNER.csv give the model's curves.

proc fail {message} { puts stderr "plots: $message"; exit 1 }

set root [pwd]
set config plots/crabgap_plots.toml
set runs [file join $root build plots]
set out [file join $root doc plots]
set corners {tt ss_cold ff_hot}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

if {[llength $argv] != 1} { fail "usage: tclsh plots/plots.tcl MODEL_RECORDS" }
set model_dir [lindex $argv 0]
if {[catch {exec gnuplot --version}]} { fail "gnuplot is not installed (make plots installs gnuplot-nox)" }

# one bench at one corner, in its own folder; returns the path of the data file it wrote
proc run_bench {bench corner} {
    global signoff config runs
    set folder [file join $runs $bench.$corner]
    if {[catch {exec $signoff sim -j 1 --out $folder $config $bench --corner $corner 2>@1} log]} {
        fail "signoff sim $bench at $corner failed:\n$log"
    }
    set data [file join $folder spec $bench $corner $bench.dat]
    if {![file exists $data] || [file size $data] == 0} { fail "$bench at $corner wrote no $bench.dat" }
    puts [lindex [split [string trim $log] \n] 0]
    return $data
}

# whitespace columns of a wrdata file, checked for numbers
proc read_columns {path count} {
    set channel [open $path]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} { fail "$path: line of [llength $fields] fields: $line" }
        foreach field $fields {
            if {![string is double -strict $field]} { fail "$path: not a number: $field" }
        }
        lappend rows $fields
    }
    close $channel
    if {![llength $rows]} { fail "$path is empty" }
    return $rows
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

file delete -force $runs
file mkdir $runs $out

# transistor curves
foreach corner $corners {
    set rows {}
    foreach row [read_columns [run_bench tc_curve $corner] 2] { lappend rows [lrange $row 0 1] }
    write_rows [file join $runs tc.$corner.txt] $rows

    set rows {}
    foreach row [read_columns [run_bench tc1v0_curve $corner] 2] { lappend rows [lrange $row 0 1] }
    write_rows [file join $runs tc1v0.$corner.txt] $rows

    set rows {}
    foreach row [read_columns [run_bench psrr_curve $corner] 2] { lappend rows [lrange $row 0 1] }
    write_rows [file join $runs psrr.$corner.txt] $rows
}

# wrdata writes a time column before each vector: time VREF time KICK time PRE time READY
# time VREF1V0
set rows {}
foreach row [read_columns [run_bench wake_curve tt] 10] {
    lassign $row t vref - kick - pre - ready - vref1v0
    lappend rows [list [expr {$t * 1e6}] $vref $kick $pre $ready $vref1v0]
}
write_rows [file join $runs wake.tt.txt] $rows

# model curves
foreach corner $corners {
    set path [file join $model_dir vref_temperature_$corner.csv]
    if {![file readable $path]} { fail "cannot read the model's curve $path" }
    set channel [open $path]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[string match "#*" $line] || $line eq "temp_c,vref_mv"} continue
        set fields [split $line ,]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            fail "$path: line $line"
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 2} { fail "$path holds no curve" }
    write_rows [file join $runs model.$corner.txt] $rows
}

# gnuplot
set script [file join $runs plots.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 640,400 font 'sans,10'
set grid
set key top left maxrows 2

set output '[file join $out vref_temperature.png]'
set yrange \[593.5:602.5\]
set xlabel 'Temperature (C)'
set ylabel 'VREF (mV), mid code'
set title 'VREF against temperature: extracted leaves (lines) and model (points)'
plot \\"
set parts {}
set colour {tt 1 ss_cold 2 ff_hot 3}
foreach corner $corners {
    lappend parts "  '[file join $runs tc.$corner.txt]' using 1:2 with lines lc [dict get $colour $corner] lw 2 title '$corner' noenhanced"
    lappend parts "  '[file join $runs model.$corner.txt]' using 1:2 with points lc [dict get $colour $corner] pt 6 title '$corner model' noenhanced"
}
puts $channel [join $parts ", \\\n"]
puts $channel "
set output '[file join $out vref1v0_temperature.png]'
set autoscale y
set xlabel 'Temperature (C)'
set ylabel 'VREF1V0 (mV), mid codes'
set title 'VREF1V0 against temperature, EN1V0 at 1, extracted leaves'
plot \\"
set parts {}
foreach corner $corners {
    lappend parts "  '[file join $runs tc1v0.$corner.txt]' using 1:2 with lines lc [dict get $colour $corner] lw 2 title '$corner' noenhanced"
}
puts $channel [join $parts ", \\\n"]
puts $channel "
set output '[file join $out psrr.png]'
set autoscale y
set logscale x
set format x '10^{%L}'
set xlabel 'Frequency (Hz)'
set ylabel 'PSRR (dB), 5 pF on VREF'
set title 'Supply rejection at VREF, mid code, extracted leaves'
set key top right
plot \\"
set parts {}
foreach corner $corners {
    lappend parts "  '[file join $runs psrr.$corner.txt]' using 1:2 with lines lc [dict get $colour $corner] lw 2 title '$corner' noenhanced"
}
puts $channel [join $parts ", \\\n"]
puts $channel "
unset logscale x
set format x '%g'
set output '[file join $out wake.png]'
set xlabel 'Time (us), PD falls at 1 us'
set ylabel 'V'
set title 'Wake-up at tt with EN1V0 at 1: whole macro, sequencer on transistors, extracted leaves'
set key top left
set yrange \[-0.05:1.3\]
plot '[file join $runs wake.tt.txt]' using 1:2 with lines lw 2 title 'VREF', \\
  '' using 1:3 with lines title 'KICK', \\
  '' using 1:4 with lines title 'PRE', \\
  '' using 1:5 with lines title 'READY', \\
  '' using 1:6 with lines lw 2 title 'VREF1V0'
"
close $channel
if {[catch {exec gnuplot $script 2>@1} log]} { fail "gnuplot: $log" }
foreach png {vref_temperature.png vref1v0_temperature.png psrr.png wake.png} {
    if {![file exists [file join $out $png]]} { fail "gnuplot wrote no $png" }
}
puts "plots: wrote doc/plots/vref_temperature.png, vref1v0_temperature.png, psrr.png and wake.png"

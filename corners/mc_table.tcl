# Worst, mean and sigma of the mismatch runs that make mc leaves under build/mc

namespace eval mc {
    variable samples 300

    # bench, figure, which end is worse, limit of the locked row
    variable figures {
        tc   box_ppm  max {at most 120 (tc_box_mismatch)}
        trim error_pct max {at most 0.4 (trimmed_error_mismatch)}
        psrr psrr_db  min {at least 40 (psrr_10k)}
        trim1v0 error_pct max {at most 0.5 (vref1v0_level_mismatch)}
    }
}

proc mc::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last value printed under the name; a deck prints each figure once
proc mc::figure {path name} {
    set value {}
    foreach line [split [read_file $path] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> number] && [string is double -strict $number]} {
            set value $number
        }
    }
    return $value
}

# A trim run leaves command.log, a deck run.log
proc mc::sample_logs {folder bench} {
    set logs {}
    foreach run [glob -nocomplain -type d -directory [file join $folder $bench spec $bench] *_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $run -> seed]} {
            continue
        }
        foreach name {run.log command.log} {
            set log [file join $run $name]
            if {[file exists $log]} {
                lappend logs $seed $log
                break
            }
        }
        if {![dict exists $logs $seed]} {
            lappend logs $seed {}
        }
    }
    return $logs
}

proc mc::summary {folder bench} {
    variable figures
    variable samples
    foreach {name figure worse limit} $figures {
        if {$name eq $bench} {
            break
        }
    }
    if {$name ne $bench} {
        error "no figure is listed for bench $bench"
    }

    set values {}
    set missing {}
    foreach {seed log} [sample_logs $folder $bench] {
        set value [expr {$log eq {} ? {} : [figure $log $figure]}]
        if {$value eq {}} {
            lappend missing $seed
        } else {
            lappend values $value
        }
    }
    set count [llength $values]

    # a short or broken run is reported, never averaged over what is left
    set problems {}
    if {$count + [llength $missing] != $samples} {
        lappend problems "[expr {$count + [llength $missing]}] sample folders, not $samples"
    }
    if {[llength $missing]} {
        lappend problems "no $figure in sample [join [lsort -integer $missing] {, }]"
    }
    if {$count < 2} {
        return [list $bench $figure $count {} {} {} $limit [join [linsert $problems 0 "too few values"] "; "]]
    }

    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set worst [tcl::mathfunc::$worse {*}$values]
    return [list $bench $figure $count $worst $mean $sigma $limit [join $problems "; "]]
}

proc mc::main {folder benches} {
    set failed 0
    set csv [open [file join $folder summary.csv] w]
    puts $csv "bench,figure,samples,worst,mean,sigma,limit,problems"
    puts [format "%-6s %-10s %7s %10s %10s %10s  %s" bench figure samples worst mean sigma limit]
    foreach bench $benches {
        lassign [summary $folder $bench] name figure count worst mean sigma limit problems
        set shown {}
        foreach number [list $worst $mean $sigma] {
            lappend shown [expr {$number eq {} ? "none" : [format %.4g $number]}]
        }
        puts $csv [join [list $name $figure $count {*}$shown "\"$limit\"" "\"$problems\""] ,]
        puts [format "%-6s %-10s %7d %10s %10s %10s  %s" $name $figure $count {*}$shown $limit]
        if {$problems ne {}} {
            puts "  $bench: $problems"
            set failed 1
        }
    }
    close $csv
    puts "written to [file join $folder summary.csv]"
    return $failed
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh corners/mc_table.tcl FOLDER BENCH..."
        exit 1
    }
    exit [mc::main [lindex $argv 0] [lrange $argv 1 end]]
}

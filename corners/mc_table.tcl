# Worst, mean and sigma of the mismatch runs that make mc leaves under build/mc

namespace eval mc {
    variable samples 300
    # seeds 1 to 30 are the samples that CI runs
    variable ci_samples 30

    # bench, figure, which end is worse, limit of the locked row
    variable figures {
        tc   box_ppm      max {at most 120 (tc_box_mismatch)}
        trim error_pct    max {at most 0.4 (trimmed_error_mismatch)}
        trim error1v0_pct max {at most 0.5 (vref1v0_level_mismatch)}
        psrr psrr_db      min {at least 40 (psrr_10k)}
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

# The figures listed for a bench, each as figure, worse end and limit
proc mc::bench_figures {bench} {
    variable figures
    set result {}
    foreach {name figure worse limit} $figures {
        if {$name eq $bench} {
            lappend result [list $figure $worse $limit]
        }
    }
    if {![llength $result]} {
        error "no figure is listed for bench $bench"
    }
    return $result
}

# Worst value of a dict of seeds and values, and its seed. A tie goes to the lower seed.
proc mc::worst_of {values worse} {
    set worst {}
    set worst_seed {}
    foreach seed [lsort -integer [dict keys $values]] {
        set value [dict get $values $seed]
        if {$worst eq {} || [tcl::mathfunc::$worse $value $worst] != $worst} {
            set worst $value
            set worst_seed $seed
        }
    }
    return [list $worst $worst_seed]
}

# bench, figure, count, worst, its sample, mean, sigma, worst of CI's samples, its sample,
# limit and problems
proc mc::summary {folder bench figure} {
    variable samples
    variable ci_samples
    set row {}
    foreach entry [bench_figures $bench] {
        if {[lindex $entry 0] eq $figure} {
            set row $entry
        }
    }
    if {$row eq {}} {
        error "no figure $figure is listed for bench $bench"
    }
    lassign $row figure worse limit

    set values [dict create]
    set missing {}
    foreach {seed log} [sample_logs $folder $bench] {
        set value [expr {$log eq {} ? {} : [figure $log $figure]}]
        if {$value eq {}} {
            lappend missing $seed
        } else {
            dict set values $seed $value
        }
    }
    set count [dict size $values]

    # a short or broken run is reported, never averaged over what is left
    set problems {}
    if {$count + [llength $missing] != $samples} {
        lappend problems "[expr {$count + [llength $missing]}] sample folders, not $samples"
    }
    if {[llength $missing]} {
        lappend problems "no $figure in sample [join [lsort -integer $missing] {, }]"
    }
    if {$count < 2} {
        return [list $bench $figure $count {} {} {} {} {} {} $limit [join [linsert $problems 0 "too few values"] "; "]]
    }

    set numbers [dict values $values]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / $count}]
    set squares 0.0
    foreach value $numbers {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    lassign [worst_of $values $worse] worst worst_seed
    lassign [worst_of [dict filter $values script {seed value} {expr {$seed <= $ci_samples}}] $worse] \
        ci_worst ci_seed
    return [list $bench $figure $count $worst $worst_seed $mean $sigma $ci_worst $ci_seed $limit \
        [join $problems "; "]]
}

proc mc::shown {number {seed {}}} {
    if {$number eq {}} {
        return none
    }
    set text [format %.4g $number]
    if {$seed ne {}} {
        append text " ($seed)"
    }
    return $text
}

proc mc::main {folder benches} {
    variable ci_samples
    set failed 0
    set csv [open [file join $folder summary.csv] w]
    puts $csv "bench,figure,samples,worst,worst_sample,mean,sigma,ci_worst,ci_worst_sample,limit,problems"
    set layout "%-6s %-12s %7s %16s %10s %10s %16s  %s"
    puts [format $layout bench figure samples "worst (sample)" mean sigma "first $ci_samples" limit]
    foreach bench $benches {
        foreach entry [bench_figures $bench] {
            lassign [summary $folder $bench [lindex $entry 0]] \
                name figure count worst worst_seed mean sigma ci_worst ci_seed limit problems
            set numbers {}
            foreach number [list $worst $mean $sigma $ci_worst] {
                lappend numbers [expr {$number eq {} ? "none" : [format %.4g $number]}]
            }
            puts $csv [join [list $name $figure $count [lindex $numbers 0] $worst_seed \
                {*}[lrange $numbers 1 end-1] [lindex $numbers end] $ci_seed "\"$limit\"" "\"$problems\""] ,]
            puts [format $layout $name $figure $count [shown $worst $worst_seed] [shown $mean] \
                [shown $sigma] [shown $ci_worst $ci_seed] $limit]
            if {$problems ne {}} {
                puts "  $bench $figure: $problems"
                set failed 1
            }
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

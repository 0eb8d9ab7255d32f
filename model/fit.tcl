# Parameter fit of the real-number model (model/crabgap_model.sv) from block simulations

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable zero_c 273.15
    variable area_ratio 8.0
}

proc fit::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc fit::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    variable zero_c
    return [expr {$boltzmann * ($temp_c + $zero_c) / $charge}]
}

# Figures that a deck prints as "name = value". Every name asked for must be there once,
# as a plain number; an ngspice error or a line that looks like a figure and does not
# parse stops the fit.
proc fit::parse_figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|singular matrix} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        if {[catch {number [string trim $value]} number]} {
            error "figure $name: $number"
        }
        dict set found $name $number
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name missing"
        }
    }
    return $found
}

# Least squares by the normal equations, solved by Gaussian elimination with partial
# pivoting. rows holds one list of regressors per observation. Each column is scaled to a
# largest entry of 1 first, since regressors such as time in seconds and a constant
# differ by many decades.
proc fit::least_squares {rows values} {
    if {[llength $rows] != [llength $values]} {
        error "[llength $rows] rows against [llength $values] values"
    }
    if {![llength $rows]} {
        error "no observations"
    }
    set unknowns [llength [lindex $rows 0]]
    if {[llength $rows] < $unknowns} {
        error "[llength $rows] observations for $unknowns unknowns"
    }
    set scales {}
    for {set j 0} {$j < $unknowns} {incr j} {
        set largest 0.0
        foreach row $rows {
            if {[llength $row] != $unknowns} {
                error "rows of unequal length"
            }
            set largest [expr {max($largest, abs(double([lindex $row $j])))}]
        }
        if {$largest == 0} {
            error "singular fit: regressor $j is zero throughout"
        }
        lappend scales $largest
    }
    set scaled {}
    foreach row $rows {
        set line {}
        foreach entry $row scale $scales {
            lappend line [expr {double($entry) / $scale}]
        }
        lappend scaled $line
    }
    set rows $scaled

    # normal equations, augmented with the right-hand side
    set matrix {}
    for {set i 0} {$i < $unknowns} {incr i} {
        set line {}
        for {set j 0} {$j < $unknowns} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # elimination
    set scale 0.0
    foreach line $matrix {
        foreach entry [lrange $line 0 end-1] {
            set scale [expr {max($scale, abs($entry))}]
        }
    }
    for {set col 0} {$col < $unknowns} {incr col} {
        set pivot $col
        for {set i [expr {$col + 1}]} {$i < $unknowns} {incr i} {
            if {abs([lindex $matrix $i $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $col]) <= 1e-12 * $scale} {
            error "singular fit: the regressors are not independent"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set top [lindex $matrix $col]
        for {set i [expr {$col + 1}]} {$i < $unknowns} {incr i} {
            set line [lindex $matrix $i]
            set factor [expr {[lindex $line $col] / [lindex $top $col]}]
            for {set j $col} {$j <= $unknowns} {incr j} {
                lset line $j [expr {[lindex $line $j] - $factor * [lindex $top $j]}]
            }
            lset matrix $i $line
        }
    }

    # back substitution
    set result [lrepeat $unknowns 0.0]
    for {set i [expr {$unknowns - 1}]} {$i >= 0} {incr i -1} {
        set line [lindex $matrix $i]
        set sum [lindex $line end]
        for {set j [expr {$i + 1}]} {$j < $unknowns} {incr j} {
            set sum [expr {$sum - [lindex $line $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $line $i]}]
    }
    set unscaled {}
    foreach entry $result scale $scales {
        lappend unscaled [expr {double($entry) / $scale}]
    }
    return $unscaled
}

# VBE1(T) = ref + slope (T - Tref) - curvature VT ln(T/Tref), the kit's bipolar form
proc fit::vbe1 {temps values tref} {
    variable zero_c
    set rows {}
    foreach temp $temps {
        set ratio [expr {($temp + $zero_c) / ($tref + $zero_c)}]
        lappend rows [list 1.0 [expr {$temp - $tref}] [expr {-[thermal_voltage $temp] * log($ratio)}]]
    }
    return [least_squares $rows $values]
}

proc fit::vbe1_at {parameters temp tref} {
    variable zero_c
    lassign $parameters ref slope curvature
    set ratio [expr {($temp + $zero_c) / ($tref + $zero_c)}]
    return [expr {$ref + $slope * ($temp - $tref) - $curvature * [thermal_voltage $temp] * log($ratio)}]
}

# dVBE(T) = (factor + slope (T - Tref)) VT ln(8)
proc fit::dvbe {temps values tref} {
    variable area_ratio
    set rows {}
    foreach temp $temps {
        set ideal [expr {[thermal_voltage $temp] * log($area_ratio)}]
        lappend rows [list $ideal [expr {$ideal * ($temp - $tref)}]]
    }
    return [least_squares $rows $values]
}

proc fit::dvbe_at {parameters temp tref} {
    variable area_ratio
    lassign $parameters factor slope
    return [expr {($factor + $slope * ($temp - $tref)) * [thermal_voltage $temp] * log($area_ratio)}]
}

# offset(T) = a + b (T - Tref) + c (T - Tref)^2
proc fit::quadratic {temps values tref} {
    set rows {}
    foreach temp $temps {
        set delta [expr {$temp - $tref}]
        lappend rows [list 1.0 $delta [expr {$delta * $delta}]]
    }
    return [least_squares $rows $values]
}

proc fit::quadratic_at {parameters temp tref} {
    lassign $parameters constant slope curvature
    set delta [expr {$temp - $tref}]
    return [expr {$constant + $slope * $delta + $curvature * $delta * $delta}]
}

proc fit::mean {values} {
    set rows {}
    foreach value $values {
        lappend rows {1.0}
    }
    return [lindex [least_squares $rows $values] 0]
}

# Tap gain against code: ratio = 1 + step (code - nominal)
proc fit::tap_step {codes ratios nominal} {
    set rows {}
    set offsets {}
    foreach code $codes ratio $ratios {
        lappend rows [list [expr {double($code - $nominal)}]]
        lappend offsets [expr {$ratio - 1.0}]
    }
    return [lindex [least_squares $rows $offsets] 0]
}

# Worst distance between two curves on the same points, in mV, with the point it is at.
# A tie keeps the first point.
proc fit::worst_error {points model transistors} {
    if {![llength $points]} {
        error "no points to compare"
    }
    if {[llength $points] != [llength $model] || [llength $points] != [llength $transistors]} {
        error "[llength $points] points, [llength $model] model and [llength $transistors] transistor values"
    }
    set worst -1.0
    set at {}
    foreach point $points a $model b $transistors {
        set distance [expr {1e3 * abs($a - $b)}]
        if {$distance > $worst} {
            set worst $distance
            set at $point
        }
    }
    return [list $worst $at]
}

# Box TC over a curve, ppm/C
proc fit::box_ppm {temps values nominal} {
    if {[llength $temps] < 2 || [llength $temps] != [llength $values]} {
        error "box TC needs two or more points"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    return [expr {($high - $low) / $nominal / $span * 1e6}]
}

# Waveform helpers. A waveform is a flat list of time and value pairs.

# First time after start at which the waveform crosses level in the given direction
proc fit::crossing {wave level direction start} {
    set previous {}
    foreach {time value} $wave {
        if {$time < $start} {
            continue
        }
        if {$previous ne {}} {
            lassign $previous t0 v0
            set up [expr {$v0 < $level && $value >= $level}]
            set down [expr {$v0 > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                if {$value == $v0} {
                    return $time
                }
                return [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    error "no $direction through $level after $start"
}

# Value of a wave at a time inside it, between its two nearest samples
proc fit::value_at {wave time} {
    set previous {}
    foreach {t value} $wave {
        if {$t >= $time} {
            if {$previous eq {}} {
                if {$t == $time} {
                    return $value
                }
                break
            }
            lassign $previous t0 v0
            if {$t == $t0} {
                return $value
            }
            return [expr {$v0 + ($value - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $value]
    }
    error "no sample around $time"
}

# First-order time constant from the 50 % and 90 % points of a step from start towards
# final, beginning at time begin
proc fit::step_tau {wave start final begin} {
    set half [expr {$start + 0.5 * ($final - $start)}]
    set ninety [expr {$start + 0.9 * ($final - $start)}]
    set direction [expr {$final > $start ? "rise" : "fall"}]
    set t50 [crossing $wave $half $direction $begin]
    set t90 [crossing $wave $ninety $direction $t50]
    if {$t90 <= $t50} {
        error "step has no width"
    }
    return [expr {($t90 - $t50) / log(5.0)}]
}

# Time constant of a tail settling on final: least squares of ln|v - final| against time.
# The tail is the last unbroken run of samples before end that stay farther than low
# (relative) on one side of final, taken from its largest distance on, so that an
# overshoot and its recovery are left out. Of it, the samples within high are used.
proc fit::tail_tau {wave final begin end low high} {
    set samples {}
    foreach {time value} $wave {
        if {$time >= $begin && $time <= $end} {
            lappend samples [list $time [expr {abs($value - $final) / abs($final)}] [expr {$value > $final}]]
        }
    }
    set last [llength $samples]
    while {$last > 0 && [lindex $samples [expr {$last - 1}] 1] <= $low} {
        incr last -1
    }
    if {!$last} {
        error "no samples farther than $low of final"
    }
    set side [lindex $samples [expr {$last - 1}] 2]
    set first [expr {$last - 1}]
    while {$first > 0 && [lindex $samples [expr {$first - 1}] 1] > $low
            && [lindex $samples [expr {$first - 1}] 2] == $side} {
        incr first -1
    }
    set stretch [lrange $samples $first [expr {$last - 1}]]
    set peak 0
    for {set i 1} {$i < [llength $stretch]} {incr i} {
        if {[lindex $stretch $i 1] > [lindex $stretch $peak 1]} {
            set peak $i
        }
    }
    set rows {}
    set logs {}
    foreach sample [lrange $stretch $peak end] {
        lassign $sample time distance
        if {$distance <= $high} {
            lappend rows [list 1.0 $time]
            lappend logs [expr {log($distance)}]
        }
    }
    if {[llength $rows] < 3} {
        error "tail has [llength $rows] samples between $low and $high of final"
    }
    set slope [lindex [least_squares $rows $logs] 1]
    if {$slope >= 0} {
        error "tail does not settle"
    }
    return [expr {-1.0 / $slope}]
}

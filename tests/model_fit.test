# Tests of the model fit (model/fit.tcl) and the model bench's own steps, on synthetic
# data with known answers; the last group runs the model in Icarus

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project bench model.tcl]
set cases [file join $here cases model]

proc case_text {name} {
    return [model::read_file [file join $::cases $name]]
}

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {abs($a - $b) > 1e-6 * max(1.0, abs($a))} {
            return 0
        }
    }
    return 1
}}}

customMatch close {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($value - $actual) <= $tolerance}
}}}

# least squares
test lsq-1 {exact line} -body {
    fit::least_squares {{1 0} {1 1} {1 2} {1 3}} {2 5 8 11}
} -match near -result {2 3}
test lsq-2 {falling line keeps its sign} -body {
    fit::least_squares {{1 0} {1 1} {1 2}} {4 2 0}
} -match near -result {4 -2}
test lsq-3 {three unknowns, exact} -body {
    fit::least_squares {{1 -1 1} {1 0 0} {1 1 1} {1 2 4}} {6 3 2 3}
} -match near -result {3 -2 1}
test lsq-4 {noisy points give the mean line} -body {
    fit::least_squares {{1 0} {1 0} {1 1} {1 1}} {0.9 1.1 2.9 3.1}
} -match near -result {1 2}
test lsq-5 {regressors of many decades apart} -body {
    fit::least_squares {{1 1e-6} {1 2e-6} {1 3e-6}} {1.5 2.5 3.5}
} -match near -result {0.5 1e6}
test lsq-6 {dependent columns} -body {
    fit::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {singular fit*}
test lsq-7 {too few observations} -body {
    fit::least_squares {{1 0 0} {1 1 1}} {1 2}
} -returnCodes error -match glob -result {2 observations for 3 unknowns}
test lsq-8 {rows and values of unequal count} -body {
    fit::least_squares {{1 0} {1 1}} {1 2 3}
} -returnCodes error -match glob -result {2 rows against 3 values}
test lsq-9 {no observations} -body {
    fit::least_squares {} {}
} -returnCodes error -result {no observations}
test lsq-10 {a zero regressor} -body {
    fit::least_squares {{1 0} {1 0} {1 0}} {1 2 3}
} -returnCodes error -match glob -result {singular fit*}

# the bandgap's forms: fit, then evaluate
set temps {0 27 85}
set vbe_known {0.63 -1.2e-3 3.5}
set vbe_values {}
foreach temp $temps {
    lappend vbe_values [fit::vbe1_at $vbe_known $temp 27]
}
test vbe1-1 {VBE1 parameters come back} -body {
    fit::vbe1 $temps $vbe_values 27
} -match near -result $vbe_known
test vbe1-2 {curvature term at 85 C, by hand} -body {
    # 0.63 - 1.2e-3 * 58 - 3.5 * VT(85 C) * ln(358.15 / 300.15)
    fit::vbe1_at $vbe_known 85 27
} -match close -result {0.5413161 1e-6}
test vbe1-3 {the reference temperature gives the reference value} -body {
    fit::vbe1_at $vbe_known 27 27
} -match near -result 0.63

test dvbe-1 {ideal pair: kT/q ln 8} -body {
    fit::dvbe_at {1.0 0.0} 27 27
} -match close -result {0.0537846 1e-6}
set dvbe_values {}
foreach temp $temps {
    lappend dvbe_values [fit::dvbe_at {1.02 1.7e-4} $temp 27]
}
test dvbe-2 {factor and slope come back} -body {
    fit::dvbe $temps $dvbe_values 27
} -match near -result {1.02 1.7e-4}
test dvbe-3 {twice the voltage is twice the factor} -body {
    set doubled {}
    foreach value $dvbe_values {
        lappend doubled [expr {2 * $value}]
    }
    fit::dvbe $temps $doubled 27
} -match near -result {2.04 3.4e-4}

test quadratic-1 {offset parameters come back} -body {
    set values {}
    foreach temp {0 27 55 85} {
        lappend values [fit::quadratic_at {-1.9e-3 9.8e-6 5e-8} $temp 27]
    }
    fit::quadratic {0 27 55 85} $values 27
} -match near -result {-1.9e-3 9.8e-6 5e-8}

test mean-1 {mean} -body {
    fit::mean {4.2 4.4 4.6}
} -match near -result 4.4

test tap-1 {tap step of the string} -body {
    set codes {}
    set ratios {}
    for {set k 0} {$k < 32} {incr k} {
        lappend codes $k
        lappend ratios [expr {(48 + $k / 4.0) / 52.0}]
    }
    fit::tap_step $codes $ratios 16
} -match near -result [expr {1 / 208.0}]
test tap-2 {a string read the wrong way round gives a negative step} -body {
    fit::tap_step {0 16 31} {1.1 1.0 0.9} 16
} -match close -result {-0.00645 1e-5}

# worst distance, in both orders
test worst-1 {largest distance last} -body {
    fit::worst_error {0 5 10} {0.6 0.6 0.6} {0.6001 0.6002 0.6009}
} -match near -result {0.9 10}
test worst-2 {largest distance first} -body {
    fit::worst_error {0 5 10} {0.6 0.6 0.6} {0.6009 0.6002 0.6001}
} -match near -result {0.9 0}
test worst-3 {model and transistors swapped give the same answer} -body {
    fit::worst_error {0 5 10} {0.6009 0.6002 0.6001} {0.6 0.6 0.6}
} -match near -result {0.9 0}
test worst-4 {model below the transistors counts too} -body {
    fit::worst_error {0 5 10} {0.5995 0.6 0.6} {0.6 0.6003 0.6}
} -match near -result {0.5 0}
test worst-5 {no points} -body {
    fit::worst_error {} {} {}
} -returnCodes error -result {no points to compare}
test worst-6 {a missing transistor point} -body {
    fit::worst_error {0 5 10} {0.6 0.6 0.6} {0.6 0.6}
} -returnCodes error -match glob -result {3 points, 3 model and 2 transistor values}

test box-1 {box TC, either slope} -body {
    list [fit::box_ppm {0 85} {0.6 0.6051} 0.6] [fit::box_ppm {0 85} {0.6051 0.6} 0.6]
} -match near -result {100 100}
test box-2 {one point} -body {
    fit::box_ppm {27} {0.6} 0.6
} -returnCodes error -match glob -result {box TC needs*}

# figures printed by ngspice
test figures-1 {good log} -body {
    dict values [fit::parse_figures [case_text core_good.log] {core_va_t0 core_ua_t0 core_va_t27 core_ua_t27}]
} -match near -result {0.6666660123 17.0961 0.62785 17.6722}
test figures-2 {figure missing} -body {
    fit::parse_figures [case_text core_missing.log] {core_va_t0 core_ua_t0 core_va_t27 core_ua_t27}
} -returnCodes error -result {figure core_ua_t27 missing}
test figures-3 {garbled number} -body {
    fit::parse_figures [case_text core_garbled.log] {core_va_t0 core_ua_t0 core_va_t27 core_ua_t27}
} -returnCodes error -match glob -result {figure core_va_t27: not a number*}
test figures-4 {nan} -body {
    fit::parse_figures [case_text core_nan.log] {core_va_t0 core_ua_t0 core_va_t27 core_ua_t27}
} -returnCodes error -match glob -result {figure core_ua_t0: not a number*}
test figures-5 {printed twice} -body {
    fit::parse_figures [case_text core_twice.log] {core_va_t0 core_ua_t0 core_va_t27 core_ua_t27}
} -returnCodes error -result {figure core_va_t0 printed twice}
test figures-6 {ngspice error} -body {
    fit::parse_figures [case_text core_error.log] {core_va_t0 core_ua_t0 core_va_t27 core_ua_t27}
} -returnCodes error -match glob -result {ngspice: Error: no such vector*}
test figures-7 {empty log} -body {
    fit::parse_figures [case_text core_empty.log] {core_va_t0}
} -returnCodes error -result {figure core_va_t0 missing}
test figures-8 {missing file} -body {
    case_text core_absent.log
} -returnCodes error -match glob -result {cannot read*}

test running-1 {dead core} -body {
    model::check_running {core_ua_t0 17.1 core_ua_t27 0.02} core_ua_
} -returnCodes error -match glob -result {core not running (core_ua_t27*}
test running-2 {running core} -body {
    model::check_running {core_ua_t0 17.1 core_ua_t27 17.6} core_ua_
} -result {}

# waveforms
test waves-1 {good file} -body {
    lassign [model::read_waves [file join $cases waves_good.dat]] vref alive enable
    list [expr {[llength $vref] / 2}] [lindex $vref end-1] [lindex $alive end]
} -match near -result {401 4e-6 1.2}
test waves-2 {too short} -body {
    model::read_waves [file join $cases waves_short.dat]
} -returnCodes error -match glob -result {waves_short.dat holds 10 samples}
test waves-3 {garbled line} -body {
    model::read_waves [file join $cases waves_garbled.dat]
} -returnCodes error -match glob -result {waves_garbled.dat: unparsed line*}
test waves-4 {nan} -body {
    model::read_waves [file join $cases waves_nan.dat]
} -returnCodes error -match glob -result {waves_nan.dat: not a number*}
test waves-5 {missing file} -body {
    model::read_waves [file join $cases waves_absent.dat]
} -returnCodes error -match glob -result {cannot read*}

lassign [model::read_waves [file join $cases waves_good.dat]] vref alive enable
test crossing-1 {ALIVE 400 ns after EN} -body {
    expr {[fit::crossing $alive 0.6 rise 0] - [fit::crossing $enable 0.6 rise 0]}
} -match close -result {400e-9 1e-12}
test crossing-2 {no fall} -body {
    fit::crossing $enable 0.6 fall 0
} -returnCodes error -match glob -result {no fall through 0.6*}
test step-1 {time constant of the rise} -body {
    fit::step_tau $vref 0.0 0.6 0
} -match close -result {300e-9 3e-9}
test step-2 {the step starts where the wave stands} -body {
    set wave {0 0.0 1e-6 0.44 2e-6 0.66}
    lmap time {0.5e-6 1e-6 0} {format %.6f [fit::value_at $wave $time]}
} -result {0.220000 0.440000 0.000000}
test step-3 {no sample around the time} -body {
    fit::value_at {0 0.0 1e-6 0.44} 2e-6
} -returnCodes error -result {no sample around 2e-6}
test tail-1 {time constant of the tail} -body {
    fit::tail_tau $vref 0.6 1e-6 4e-6 5e-4 1e-2
} -match close -result {300e-9 1e-11}
test tail-2 {tail from above, after an undershoot} -body {
    set wave {}
    for {set i 0} {$i <= 300} {incr i} {
        set time [expr {$i * 10e-9}]
        set value [expr {$i < 20 ? 0.58 : 0.6 + 0.005 * exp(-$time / 500e-9)}]
        lappend wave $time $value
    }
    fit::tail_tau $wave 0.6 0 3e-6 5e-4 1e-2
} -match close -result {500e-9 1e-11}
test tail-3 {a ringing tail has too few samples on its last side} -body {
    set wave {}
    for {set i 0} {$i <= 300} {incr i} {
        set time [expr {$i * 10e-9}]
        lappend wave $time [expr {0.6 + 0.005 * exp(-$time / 500e-9) * cos($time / 5e-9)}]
    }
    fit::tail_tau $wave 0.6 0 3e-6 5e-4 1e-2
} -returnCodes error -match glob -result {tail has * samples*}
test tail-5 {a hump after a near crossing is left out} -body {
    set wave {}
    for {set i 0} {$i <= 300} {incr i} {
        set time [expr {$i * 10e-9}]
        if {$i < 10} {
            set value [expr {0.6 + 0.0002 * $i}]
        } elseif {$i < 20} {
            set value 0.60005
        } else {
            set value [expr {0.6 + 0.004 * exp(-($time - 200e-9) / 350e-9)}]
        }
        lappend wave $time $value
    }
    fit::tail_tau $wave 0.6 0 3e-6 5e-4 1e-2
} -match close -result {350e-9 1e-11}
test tail-4 {a distance that grows after its first peak} -body {
    set wave {0 0.6036}
    for {set i 1} {$i <= 100} {incr i} {
        set time [expr {$i * 10e-9}]
        lappend wave $time [expr {0.6 + 0.0004 * exp($time / 1e-6)}]
    }
    fit::tail_tau $wave 0.6 0 1e-6 5e-4 1e-2
} -returnCodes error -result {tail does not settle}

# parameters from synthetic block figures, then the same DC value back
proc synthetic_blocks {} {
    set known {vbe {0.63 -1.2e-3 3.5} dvbe {1.02 1.7e-4} ota1 {-4e-5 -3e-7 0} ota2 {-1.9e-3 1e-5 5e-8}
        buffer {3e-5 2e-6 1e-8} buffer1v0 {2e-5 -1e-6 5e-9} fine_step 1.25e-3
        r1 28000 r2 210000 r3 121000}
    set cases {}
    set core {}
    set ladder {}
    set buffer {}
    foreach temp {0 27 85} {
        lappend cases t$temp $temp 1.2
    }
    lappend cases v1p14 27 1.14 v1p32 27 1.32
    foreach {label temp supply} $cases {
        set va [fit::vbe1_at [dict get $known vbe] $temp 27]
        set dvbe [fit::dvbe_at [dict get $known dvbe] $temp 27]
        set vb [expr {$va + [fit::quadratic_at [dict get $known ota1] $temp 27]}]
        set vc [expr {$va + [fit::quadratic_at [dict get $known ota2] $temp 27]}]
        set current [expr {($vb - $va + $dvbe) / [dict get $known r1] + $vc / [dict get $known r2]}]
        # 0.2 mV more at 1.32 V than at 1.14 V
        set t16 [expr {[dict get $known r3] * $current + ($supply - 1.2) * 1e-3}]
        dict set core core_va_$label $va
        dict set core core_ve2_$label [expr {$va - $dvbe}]
        dict set core core_vb_$label $vb
        dict set core core_vc_$label $vc
        dict set core core_t16_$label $t16
        dict set buffer buffer_offset_$label [fit::quadratic_at [dict get $known buffer] $temp 27]
        dict set buffer buffer1v0_out_$label [expr {5.0 / 3.0 * $t16 + [fit::quadratic_at [dict get $known buffer1v0] $temp 27]}]
    }
    set t16 [dict get $core core_t16_t27]
    foreach fine {0 7} {
        dict set buffer buffer1v0_code$fine [expr {5.0 / 3.0 * (1 + [dict get $known fine_step] * ($fine - 4)) * $t16
            + [lindex [dict get $known buffer1v0] 0]}]
    }
    foreach temp {0 27 85} {
        dict set ladder ladder_r1_t$temp [dict get $known r1]
        dict set ladder ladder_r2_t$temp [dict get $known r2]
        dict set ladder ladder_r3_t$temp [dict get $known r3]
        for {set k 0} {$k < 32} {incr k} {
            dict set ladder ladder_tap${k}_t$temp [expr {(48 + $k / 4.0) / 52.0}]
        }
    }
    return [list $core $ladder $buffer]
}
lassign [synthetic_blocks] block_core block_ladder block_buffer
set fitted [model::parameters 1.2 $block_core $block_ladder $block_buffer]

test parameters-1 {ratios: R3/R1 and R3/R2 not swapped} -body {
    list [dict get $fitted R3_R1] [dict get $fitted R3_R2]
} -match near -result [list [expr {121000 / 28000.0}] [expr {121000 / 210000.0}]]
test parameters-2 {npn pair} -body {
    dict values [dict filter $fitted key VBE1_* DVBE_*]
} -match near -result {0.63 -1.2e-3 3.5 1.02 1.7e-4}
test parameters-3 {offsets keep their signs} -body {
    list [dict get $fitted OTA1_OFFSET] [dict get $fitted OTA2_OFFSET] [dict get $fitted BUF_OFFSET]
} -match near -result {-4e-5 -1.9e-3 3e-5}
test parameters-4 {line and tap step} -body {
    list [dict get $fitted LINE] [dict get $fitted TAP_STEP]
} -match near -result [list 1e-3 [expr {1 / 208.0}]]
test parameters-5 {DC value against the blocks at 85 C} -body {
    set expected [expr {[dict get $block_core core_t16_t85] + [dict get $block_buffer buffer_offset_t85]}]
    expr {[model::dc_value $fitted 85 1.2 16] - $expected}
} -match close -result {0 1e-9}
test parameters-5b {second output: gain, fine step and offset} -body {
    list [dict get $fitted GAIN1V0] [dict get $fitted FINE_STEP] [dict get $fitted BUF1V0_OFFSET] \
        [dict get $fitted BUF1V0_OFFSET_SLOPE]
} -match near -result [list [expr {5 / 3.0}] 1.25e-3 2e-5 -1e-6]
test parameters-5c {VREF1V0 against the blocks at 0 C} -body {
    set expected [dict get $block_buffer buffer1v0_out_t0]
    expr {[model::dc_value1v0 $fitted 0 1.2 16 4] - $expected}
} -match close -result {0 1e-9}
test parameters-6 {a missing block figure} -body {
    model::parameters 1.2 [dict remove $block_core core_vc_t27] $block_ladder $block_buffer
} -returnCodes error -match glob -result {key "core_vc_t27" not known*}

# the model in Icarus, with the parameters fitted above
set icarus_dir [makeDirectory model_icarus]
foreach {name value} {ALIVE_DELAY_NS 400 PRE_TAU_NS 100 SETTLE_TAU_NS 300 OFF_TAU_NS 10} {
    dict set fitted $name $value
}
model::write_parameters $fitted [file join $icarus_dir crabgap_model_params.svh]

test icarus-1 {model VREF against the fit's own DC value} -body {
    set points {{0 1.2 16} {85 1.2 16} {27 1.32 16} {27 1.2 0} {27 1.2 31}}
    set values [model::model_points $icarus_dir $points]
    set worst 0.0
    foreach point $points value $values {
        lassign $point temp supply code
        set worst [expr {max($worst, abs($value - [model::dc_value $fitted $temp $supply $code]))}]
    }
    set worst
} -match close -result {0 1e-8}
test icarus-1b {model VREF1V0 against the fit's own DC value} -body {
    set points {{0 1.2 16} {85 1.2 16} {27 1.2 0}}
    model::model_points $icarus_dir $points values1v0
    set worst 0.0
    foreach point $points value $values1v0 {
        lassign $point temp supply code
        set worst [expr {max($worst, abs($value - [model::dc_value1v0 $fitted $temp $supply $code 4]))}]
    }
    set worst
} -match close -result {0 1e-8}
test icarus-2 {code 31 is above code 0} -body {
    lassign [model::model_points $icarus_dir {{27 1.2 0} {27 1.2 31}}] low high
    expr {$high - $low > 0.08}
} -result 1
test icarus-3 {wake: READY once, VREF near its DC value then} -body {
    set output [model::icarus $icarus_dir +wake]
    set ready_at {}
    set vref_at {}
    foreach line [split $output \n] {
        if {[regexp {^wave (\S+) (\S+) 1$} $line -> time vref] && $ready_at eq {}} {
            set ready_at $time
            set vref_at $vref
        }
    }
    list [expr {$ready_at > 1000 && $ready_at < 7000}] \
        [expr {abs($vref_at - [model::dc_value $fitted 27 1.2 16]) < 0.003}]
} -result {1 1}
test icarus-4 {missing parameter file} -body {
    model::icarus [makeDirectory model_icarus_empty] +wake
} -returnCodes error -match glob -result {iverilog failed*}

cleanupTests

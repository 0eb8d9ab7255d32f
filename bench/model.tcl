# Fit of the real-number model from block simulations, and its check against the
# transistors, run by signoff once per corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]

namespace eval model {
    variable root [pwd]
    variable fit_temps {0 27 85}
    variable tref 27
    variable line_supplies {1.14 1.32}
    variable taps 32
    variable nominal_tap 16
    variable target 0.6

    # second output: 15 rhigh units and 10 fine segments, 6 units and 4 segments above
    # the tap at the nominal fine code, which the model takes as exact
    variable gain1v0 [expr {5.0 / 3.0}]
    variable fine_codes 8
    variable target1v0 1.0
    variable min_core_ua 5
    variable step_ns 1.0

    # sequencer timing at 10 MHz, us: EN, KICK after two synchroniser cycles for four
    # cycles, PRE for eight, EN low again once the tail has settled
    variable en_us 0.5
    variable kick_us {0.7 1.1}
    variable pre_us {1.1 1.9}
    variable off_us 5.5
    variable stop_us 6.2

    # tail of the settling used for its time constant, relative to the final value
    variable tail_low 5e-4
    variable tail_high 1e-2
}

proc model::taps {} {
    variable taps
    set names {}
    for {set k 0} {$k < $taps} {incr k} {
        lappend names T$k
    }
    return $names
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model::header {title} {
    global env
    return [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
}

# ngspice's notes go to its standard error, so they never split a printed line
proc model::simulate {name lines figures} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    write_file $deck "[join $lines \n]\n.end\n"
    if {[catch {exec ngspice -b $deck > $log 2> $log.err} message]} {
        error "ngspice failed on $name, see $log: $message"
    }
    set text [read_file $log]
    append text \n [read_file $log.err]
    return [fit::parse_figures $text $figures]
}

proc model::print_lines {names} {
    set lines {}
    foreach name $names {
        lappend lines "print $name"
    }
    return $lines
}

# Core, both OTAs and the start-up at their levels after READY. IB_BUF feeds a copy of
# the buffer's bias diode through a 0 V source that measures it; the taps are unloaded,
# since the trim switches draw no DC current.
proc model::core {vdd} {
    variable fit_temps
    variable tref
    variable line_supplies
    set lines [header "Crabgap model fit: core, OTAs and start-up over temperature"]
    lappend lines \
        "Vdd VDDA 0 $vdd" "Ven EN 0 $vdd" "Venn EN_N 0 0" "Vkick KICK 0 0" "Vkickn KICK_N 0 $vdd" \
        "XCORE VDDA 0 EN EN_N GP GC GCZ GCAS VA VB VC IB_OTA1 IB_OTA2 IB_BUF IB_DET IB_REP [taps] crabgap_core" \
        "XOTA1 VDDA 0 VB VA GP IB_OTA1 EN EN_N crabgap_ota" \
        "XOTA2 VDDA 0 VC VA GC IB_OTA2 EN EN_N crabgap_ota" \
        "XSTART VDDA 0 EN EN_N KICK KICK_N GP GCZ GCAS IB_DET IB_REP ALIVE crabgap_startup" \
        "Vib IB_BUF IB_LOAD 0" \
        "XMBIAS IB_LOAD IB_LOAD 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u" \
        ".nodeset v(GP)=[expr {$vdd - 0.49}] v(GC)=[expr {$vdd - 0.49}] v(GCZ)=[expr {$vdd - 0.49}] v(GCAS)=[expr {$vdd - 0.63}]" \
        ".nodeset v(VA)=0.63 v(VB)=0.63 v(VC)=0.63 v(T31)=0.64" \
        ".option method=gear reltol=1e-4" \
        ".control" "set numdgt=10"

    set cases {}
    foreach temp $fit_temps {
        lappend cases t$temp $temp $vdd
    }
    foreach supply $line_supplies {
        lappend cases v[string map {. p} $supply] $tref $supply
    }
    set figures {}
    foreach {label temp supply} $cases {
        lappend lines "option temp=$temp" \
            "alter vdd dc=$supply" "alter ven dc=$supply" "alter vkickn dc=$supply" "op"
        set names {}
        foreach {name expression} {
            va v(VA) vb v(VB) vc v(VC) ve2 v(xcore.ve2) t16 v(T16) t31 v(T31)
            ib i(Vib) ua -i(Vdd)*1e6
        } {
            lappend lines "let core_${name}_$label = $expression"
            lappend names core_${name}_$label
        }
        lappend lines {*}[print_lines $names]
        lappend figures {*}$names
    }
    lappend lines ".endc"
    set result [simulate core $lines $figures]
    check_running $result core_ua_
    return [list $cases $result]
}

proc model::check_running {result prefix} {
    variable min_core_ua
    dict for {name value} $result {
        if {[string match $prefix* $name] && $value < $min_core_ua} {
            error "core not running ($name = [format %.3g $value] uA)"
        }
    }
}

# The ladder alone: every PMOS of the core held off, VB, VC and T31 forced to the values
# the running core gave them, so each resistor sits at its own operating voltage
proc model::ladder {vdd core} {
    variable fit_temps
    variable taps
    set lines [header "Crabgap model fit: R1, R2 and the R3 string"]
    lappend lines \
        "Vdd VDDA 0 $vdd" "Ven EN 0 $vdd" "Venn EN_N 0 0" \
        "XLADDER VDDA 0 EN EN_N VDDA VDDA VDDA VDDA VA VB VC 0 0 0 0 0 [taps] crabgap_core" \
        "Vfb VB 0 0.6" "Vfc VC 0 0.6" "Vft T31 0 0.6" \
        ".control" "set numdgt=10"
    set figures {}
    foreach temp $fit_temps {
        set label t$temp
        lappend lines "option temp=$temp" \
            "alter vfb dc=[dict get $core core_vb_$label]" \
            "alter vfc dc=[dict get $core core_vc_$label]" \
            "alter vft dc=[dict get $core core_t31_$label]" "op"
        set names {}
        foreach {name expression} {
            r1 (v(VB)-v(xladder.ve2))/(-i(Vfb))
            r2 v(VC)/(-i(Vfc))
            r3 v(T16)/(-i(Vft))
        } {
            lappend lines "let ladder_${name}_$label = $expression"
            lappend names ladder_${name}_$label
        }
        for {set k 0} {$k < $taps} {incr k} {
            lappend lines "let ladder_tap${k}_$label = v(T$k)/v(T16)"
            lappend names ladder_tap${k}_$label
        }
        lappend lines {*}[print_lines $names]
        lappend figures {*}$names
    }
    lappend lines ".endc"
    return [simulate ladder $lines $figures]
}

# Both buffers alone, their input at the core's tap and their bias at the core's IB_BUF
# current, the second at fine codes 4, 0 and 7
proc model::buffer {vdd cases core} {
    variable tref
    set lines [header "Crabgap model fit: output buffer offsets"]
    lappend lines \
        "Vdd VDDA 0 $vdd" "Ven EN 0 $vdd" "Venn EN_N 0 0" "Vpre PRE 0 0" "Vpren PRE_N 0 $vdd" \
        "Vin VIN 0 0.6" "Iib VDDA IB 1u" \
        "Vf0 F0 0 0" "Vf1 F1 0 0" "Vf2 F2 0 $vdd" \
        "XBUF VDDA 0 VIN VREF VREF IB EN EN_N PRE PRE_N crabgap_buf" \
        "XBUF1V0 VDDA 0 VIN TAP1V0 TAP1V0 VREF1V0 IB EN EN_N F0 F1 F2 crabgap_buf1v0" \
        "CL VREF 0 5p" "CL1V0 VREF1V0 0 5p" \
        ".nodeset v(VREF)=0.6 v(VREF1V0)=1.0 v(TAP1V0)=0.6" \
        ".option method=gear reltol=1e-4 rshunt=1e12" \
        ".control" "set numdgt=10"
    set figures {}
    foreach {label temp supply} $cases {
        lappend lines "option temp=$temp" \
            "alter vdd dc=$supply" "alter ven dc=$supply" "alter vpren dc=$supply" "alter vf2 dc=$supply" \
            "alter vin dc=[dict get $core core_t16_$label]" \
            "alter iib dc=[dict get $core core_ib_$label]" "op" \
            "let buffer_offset_$label = v(VREF)-v(VIN)" \
            "let buffer1v0_out_$label = v(VREF1V0)"
        lappend lines "print buffer_offset_$label" "print buffer1v0_out_$label"
        lappend figures buffer_offset_$label buffer1v0_out_$label
    }

    # fine codes 0 and 7 at the reference temperature and the corner's supply
    set label t$tref
    lappend lines "option temp=$tref" \
        "alter vdd dc=$vdd" "alter ven dc=$vdd" "alter vpren dc=$vdd" \
        "alter vin dc=[dict get $core core_t16_$label]" \
        "alter iib dc=[dict get $core core_ib_$label]" \
        "alter vf2 dc=0" "op" "let buffer1v0_code0 = v(VREF1V0)" "print buffer1v0_code0" \
        "alter vf0 dc=$vdd" "alter vf1 dc=$vdd" "alter vf2 dc=$vdd" "op" "let buffer1v0_code7 = v(VREF1V0)" \
        "print buffer1v0_code7"
    lappend figures buffer1v0_code0 buffer1v0_code7
    lappend lines ".endc"
    return [simulate buffer $lines $figures]
}

# Whole analog part, one wake with the sequencer's timing from ideal control sources
proc model::wake {} {
    global env
    variable root
    variable en_us
    variable kick_us
    variable pre_us
    variable off_us
    variable stop_us
    set lines [header "Crabgap model fit: wake of the analog part"]
    lassign $kick_us kick_on kick_off
    lassign $pre_us pre_on pre_off
    set edge 0.001
    lappend lines ".include [file join $root circuit crabgap_analog.spice]" \
        ".option method=gear reltol=1e-4 abstol=1e-11" \
        "VSUPPLY VDDA 0 {vdd}" \
        "VEN en_drive 0 pwl(0 0 ${en_us}u 0 [expr {$en_us + $edge}]u {vddd} ${off_us}u {vddd} [expr {$off_us + $edge}]u 0)" \
        "REN en_drive EN_IN 1k" \
        "VKICK kick_drive 0 pwl(0 0 ${kick_on}u 0 [expr {$kick_on + $edge}]u {vddd} ${kick_off}u {vddd} [expr {$kick_off + $edge}]u 0)" \
        "RKICK kick_drive KICK_IN 1k" \
        "VPRE pre_drive 0 pwl(0 0 ${pre_on}u 0 [expr {$pre_on + $edge}]u {vddd} ${pre_off}u {vddd} [expr {$pre_off + $edge}]u 0)" \
        "RPRE pre_drive PRE_IN 1k" \
        "Vlow low 0 0" "Rt0 low t0 1k" "Rt1 low t1 1k" "Rt2 low t2 1k" "Rt3 low t3 1k" "Rt4 en_drive t4 1k" \
        "Rf0 low f0 1k" "Rf1 low f1 1k" "Rf2 en_drive f2 1k" "Ren1v0 low en1v0 1k" \
        "XANALOG VDDA 0 EN_IN KICK_IN PRE_IN t0 t1 t2 t3 t4 VREF ALIVE en1v0 f0 f1 f2 VREF1V0 crabgap_analog" \
        "CLOAD VREF 0 5p" "CLOAD1V0 VREF1V0 0 5p" "CALIVE ALIVE 0 10f" \
        ".control" "set numdgt=10" \
        "save v(VREF) v(ALIVE) v(xanalog.EN) i(VSUPPLY)" \
        "tran 2n ${stop_us}u 0 20n" \
        "let idd = -i(VSUPPLY)*1e6" \
        "meas tran wake_average avg idd from=[expr {$off_us - 0.5}]u to=${off_us}u" \
        "let wake_ua = wake_average" "print wake_ua" \
        "wrdata [file join $env(SIGNOFF_DIR) wake.dat] v(VREF) v(ALIVE) v(xanalog.EN)" \
        ".endc"
    set result [simulate wake $lines {wake_ua}]
    check_running $result wake_ua

    return [read_waves [file join $env(SIGNOFF_DIR) wake.dat]]
}

# wrdata writes time and value for each vector: VREF, ALIVE and EN here
proc model::read_waves {path} {
    set vref {}
    set alive {}
    set enable {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "[file tail $path]: unparsed line '$line'"
        }
        set numbers {}
        foreach field $fields {
            if {[catch {fit::number $field} number]} {
                error "[file tail $path]: $number"
            }
            lappend numbers $number
        }
        lassign $numbers time value - alive_value - enable_value
        lappend vref $time $value
        lappend alive $time $alive_value
        lappend enable $time $enable_value
    }
    if {[llength $vref] < 40} {
        error "[file tail $path] holds [expr {[llength $vref] / 2}] samples"
    }
    return [list $vref $alive $enable]
}

# Whole analog part at mid code as bench/tc.sp drives it: temperature at the corner's
# supply, then supply at the corner's temperature
proc model::transistors {} {
    variable root
    set lines [header "Crabgap model check: VREF of the transistors"]
    lappend lines ".param en1v0=0" ".include [file join $root bench analog_rig.inc]" \
        ".control" "set numdgt=10" "save v(VREF) i(Vdd)"
    set figures {}
    lappend lines "dc temp 0 85 5" "let tc_ua = vecmin(-i(Vdd)*1e6)" "print tc_ua"
    lappend figures tc_ua
    for {set i 0} {$i < 18} {incr i} {
        lappend lines "let tc_vref_$i = v(VREF)\[$i\]"
        lappend figures tc_vref_$i
    }
    lappend lines {*}[print_lines [lrange $figures 1 end]]
    set supply_names {}
    lappend lines "dc Vdd 1.14 1.32 0.06" "let line_ua = vecmin(-i(Vdd)*1e6)" "print line_ua"
    lappend figures line_ua
    for {set i 0} {$i < 4} {incr i} {
        lappend lines "let line_vref_$i = v(VREF)\[$i\]"
        lappend supply_names line_vref_$i
    }
    lappend lines {*}[print_lines $supply_names] ".endc"
    lappend figures {*}$supply_names
    set result [simulate transistors $lines $figures]
    check_running $result tc_ua
    check_running $result line_ua
    return $result
}

# VREF1V0 of the whole analog part over temperature, as bench/tc1v0.sp drives it
proc model::transistors1v0 {} {
    variable root
    set lines [header "Crabgap model check: VREF1V0 of the transistors"]
    lappend lines ".param en1v0=1" ".include [file join $root bench analog_rig.inc]" \
        ".control" "set numdgt=10" "save v(VREF1V0) i(Vdd)"
    set figures {}
    lappend lines "dc temp 0 85 5" "let tc1v0_ua = vecmin(-i(Vdd)*1e6)" "print tc1v0_ua"
    lappend figures tc1v0_ua
    for {set i 0} {$i < 18} {incr i} {
        lappend lines "let tc_vref1v0_$i = v(VREF1V0)\[$i\]"
        lappend figures tc_vref1v0_$i
    }
    lappend lines {*}[print_lines [lrange $figures 1 end]] ".endc"
    set result [simulate transistors1v0 $lines $figures]
    check_running $result tc1v0_ua
    return $result
}

# Parameters from the block figures
proc model::parameters {vdd core ladder buffer} {
    variable fit_temps
    variable tref
    variable line_supplies
    variable nominal_tap
    variable taps

    set vbe1 {}
    set dvbe {}
    set ota1 {}
    set ota2 {}
    set offset {}
    set r3_r1 {}
    set r3_r2 {}
    foreach temp $fit_temps {
        set label t$temp
        set va [dict get $core core_va_$label]
        lappend vbe1 $va
        lappend dvbe [expr {$va - [dict get $core core_ve2_$label]}]
        lappend ota1 [expr {[dict get $core core_vb_$label] - $va}]
        lappend ota2 [expr {[dict get $core core_vc_$label] - $va}]
        lappend offset [dict get $buffer buffer_offset_$label]
        set r3 [expr {double([dict get $ladder ladder_r3_$label])}]
        lappend r3_r1 [expr {$r3 / [dict get $ladder ladder_r1_$label]}]
        lappend r3_r2 [expr {$r3 / [dict get $ladder ladder_r2_$label]}]
    }

    set codes {}
    set ratios {}
    for {set k 0} {$k < $taps} {incr k} {
        lappend codes $k
        lappend ratios [dict get $ladder ladder_tap${k}_t$tref]
    }

    set p [dict create T_REF_C $tref VDDA_REF $vdd]
    lassign [fit::vbe1 $fit_temps $vbe1 $tref] ref slope curvature
    dict set p VBE1_REF $ref
    dict set p VBE1_SLOPE $slope
    dict set p VBE1_CURVATURE $curvature
    lassign [fit::dvbe $fit_temps $dvbe $tref] factor slope
    dict set p DVBE_FACTOR $factor
    dict set p DVBE_SLOPE $slope
    # second buffer: what the nominal gain leaves over goes into its offset, at the output
    variable gain1v0
    variable fine_codes
    set offset1v0 {}
    foreach temp $fit_temps {
        set label t$temp
        lappend offset1v0 [expr {[dict get $buffer buffer1v0_out_$label] - $gain1v0 * [dict get $core core_t16_$label]}]
    }
    dict set p GAIN1V0 $gain1v0
    dict set p FINE_STEP [expr {([dict get $buffer buffer1v0_code7] - [dict get $buffer buffer1v0_code0])
        / (($fine_codes - 1) * $gain1v0 * [dict get $core core_t16_t$tref])}]

    foreach {name values} [list OTA1_OFFSET $ota1 OTA2_OFFSET $ota2 BUF_OFFSET $offset BUF1V0_OFFSET $offset1v0] {
        lassign [fit::quadratic $fit_temps $values $tref] constant slope curvature
        dict set p $name $constant
        dict set p ${name}_SLOPE $slope
        dict set p ${name}_CURVATURE $curvature
    }
    dict set p R3_R1 [fit::mean $r3_r1]
    dict set p R3_R2 [fit::mean $r3_r2]
    dict set p TAP_STEP [fit::tap_step $codes $ratios $nominal_tap]

    # line: VREF of the chain at the two supplies, at the reference temperature
    set levels {}
    foreach supply $line_supplies {
        set label v[string map {. p} $supply]
        lappend levels [expr {[dict get $core core_t16_$label] + [dict get $buffer buffer_offset_$label]}]
    }
    lassign $line_supplies low high
    lassign $levels at_low at_high
    dict set p LINE [expr {($at_high - $at_low) / ($high - $low)}]
    return $p
}

# The model's DC value, as crabgap_model.sv computes it, for the wake's final value
proc model::dc_value {p temp supply code} {
    set tref [dict get $p T_REF_C]
    set vbe1 [fit::vbe1_at [list [dict get $p VBE1_REF] [dict get $p VBE1_SLOPE] [dict get $p VBE1_CURVATURE]] $temp $tref]
    set dvbe [fit::dvbe_at [list [dict get $p DVBE_FACTOR] [dict get $p DVBE_SLOPE]] $temp $tref]
    foreach name {OTA1_OFFSET OTA2_OFFSET BUF_OFFSET} {
        set $name [fit::quadratic_at [list [dict get $p $name] [dict get $p ${name}_SLOPE] \
            [dict get $p ${name}_CURVATURE]] $temp $tref]
    }
    variable nominal_tap
    set gain [expr {1.0 + [dict get $p TAP_STEP] * ($code - $nominal_tap)}]
    return [expr {$gain * ([dict get $p R3_R1] * ($dvbe + $OTA1_OFFSET) + [dict get $p R3_R2] * ($vbe1 + $OTA2_OFFSET))
        + $BUF_OFFSET + [dict get $p LINE] * ($supply - [dict get $p VDDA_REF])}]
}

# VREF1V0 as crabgap_model.sv computes it: the tap, ahead of the main buffer's offset, times
# the second buffer's gain at the fine code, plus its own offset
proc model::dc_value1v0 {p temp supply code fine} {
    set tref [dict get $p T_REF_C]
    set offset [fit::quadratic_at [list [dict get $p BUF_OFFSET] [dict get $p BUF_OFFSET_SLOPE] \
        [dict get $p BUF_OFFSET_CURVATURE]] $temp $tref]
    set offset1v0 [fit::quadratic_at [list [dict get $p BUF1V0_OFFSET] [dict get $p BUF1V0_OFFSET_SLOPE] \
        [dict get $p BUF1V0_OFFSET_CURVATURE]] $temp $tref]
    set gain [expr {[dict get $p GAIN1V0] * (1.0 + [dict get $p FINE_STEP] * ($fine - 4))}]
    return [expr {$gain * ([dc_value $p $temp $supply $code] - $offset) + $offset1v0}]
}

proc model::wake_parameters {p waves vdd temp} {
    variable en_us
    variable pre_us
    variable off_us
    variable nominal_tap
    variable tail_low
    variable tail_high
    lassign $waves vref alive enable
    set half [expr {$vdd / 2.0}]
    set en_at [fit::crossing $enable $half rise 0]
    set alive_at [fit::crossing $alive $half rise $en_at]
    dict set p ALIVE_DELAY_NS [expr {1e9 * ($alive_at - $en_at)}]

    lassign $pre_us pre_on pre_off
    # PRE takes VREF from where it stands: at ff_hot the buffer has already followed VTAP to
    # 0.44 V by then, since the GC preset lets the core start within the kick
    set pre_at [expr {$pre_on * 1e-6}]
    set pre_start [fit::value_at $vref $pre_at]
    dict set p PRE_TAU_NS [expr {1e9 * [fit::step_tau $vref $pre_start $half $pre_at]}]

    # settling after PRE falls
    set final [dc_value $p $temp $vdd $nominal_tap]
    dict set p SETTLE_TAU_NS [expr {1e9 * [fit::tail_tau $vref $final [expr {$pre_off * 1e-6}] \
        [expr {$off_us * 1e-6}] $tail_low $tail_high]}]

    set off_at [fit::crossing $enable $half fall [expr {$off_us * 1e-6 - 1e-7}]]
    dict set p OFF_TAU_NS [expr {1e9 * [fit::step_tau $vref $final 0.0 $off_at]}]
    return $p
}

proc model::write_parameters {p path} {
    variable step_ns
    set entries {}
    foreach name [lsort [dict keys $p]] {
        lappend entries ".$name\([format %.10g [dict get $p $name]])"
    }
    lappend entries ".STEP_NS([format %.10g $step_ns])"
    set text "// Written by bench/model.tcl from the block simulations of one corner\n"
    append text "`define CRABGAP_MODEL_PARAMS \\\n  [join $entries ", \\\n  "]\n"
    write_file $path $text
}

# Icarus on the sequencer's RTL and the kit's std-cell models
proc model::icarus {dir arguments} {
    global env
    variable root
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set binary [file join $dir crabgap_model_tb.vvp]
    file delete $binary
    if {[catch {exec iverilog -g2012 -I $dir -o $binary \
            [file join $root model crabgap_model_tb.sv] [file join $root model crabgap_model.sv] \
            [file join $root rtl crabgap_seq.sv] [file join $cells sg13g2_udp.v] \
            [file join $cells sg13g2_stdcell.v] 2>@1} message]} {
        if {![file exists $binary]} {
            error "iverilog failed: $message"
        }
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} {
        error "vvp failed: $output"
    }
    if {[regexp -line {^error: .*$} $output line]} {
        error "model bench: $line"
    }
    return $output
}

# VREF of the model at each point (temperature, supply, code), and VREF1V0 into the list
# named by second if one is given
proc model::model_points {dir points {second {}}} {
    if {$second ne {}} {
        upvar 1 $second values1v0
    }
    set values1v0 {}
    set text {}
    foreach point $points {
        append text [join $point " "] \n
    }
    set file [file join $dir model_points.txt]
    write_file $file $text
    set output [icarus $dir [list +points=$file]]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^vref } $line]} {
            if {![regexp {^vref ([0-9]+) \S+ \S+ \S+ (\S+)$} $line -> index value]} {
                error "model: unparsed line '$line'"
            }
            if {$index != [llength $values]} {
                error "model: point $index out of order"
            }
            lappend values [fit::number $value]
        } elseif {[regexp {^vref1v0 } $line]} {
            if {![regexp {^vref1v0 ([0-9]+) (\S+)$} $line -> index value]} {
                error "model: unparsed line '$line'"
            }
            if {$index != [llength $values1v0]} {
                error "model: point $index of VREF1V0 out of order"
            }
            lappend values1v0 [fit::number $value]
        }
    }
    if {[llength $values] != [llength $points] || [llength $values1v0] != [llength $points]} {
        error "model gave [llength $values] and [llength $values1v0] of [llength $points] points"
    }
    return $values
}

proc model::main {} {
    global env
    variable root
    variable nominal_tap
    variable target
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SPICE_USERINIT_DIR PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set dir $env(SIGNOFF_DIR)
    set vdd [fit::number $env(SIGNOFF_VDD)]
    set temp [fit::number $env(SIGNOFF_TEMP)]
    cd $dir

    lassign [core $vdd] cases core
    set ladder [ladder $vdd $core]
    set buffer [buffer $vdd $cases $core]
    set p [parameters $vdd $core $ladder $buffer]
    set p [wake_parameters $p [wake] $vdd $temp]
    write_parameters $p [file join $dir crabgap_model_params.svh]

    set transistors [transistors]
    set transistors1v0 [transistors1v0]
    set temps {}
    set points {}
    set measured {}
    set measured1v0 {}
    for {set i 0} {$i < 18} {incr i} {
        lappend temps [expr {5 * $i}]
        lappend points [list [expr {5 * $i}] $vdd $nominal_tap]
        lappend measured [dict get $transistors tc_vref_$i]
        lappend measured1v0 [dict get $transistors1v0 tc_vref1v0_$i]
    }
    set supplies {1.14 1.2 1.26 1.32}
    set line_measured {}
    foreach supply $supplies i {0 1 2 3} {
        lappend points [list $temp $supply $nominal_tap]
        lappend line_measured [dict get $transistors line_vref_$i]
    }
    set values [model_points $dir $points values1v0]
    set model_tc [lrange $values 0 17]
    set model_tc1v0 [lrange $values1v0 0 17]
    set model_line [lrange $values 18 end]

    lassign [fit::worst_error $temps $model_tc $measured] err_mv err_temp
    lassign [fit::worst_error $supplies $model_line $line_measured] line_err_mv line_err_vdd
    lassign [fit::worst_error $temps $model_tc1v0 $measured1v0] err1v0_mv err1v0_temp

    foreach {figure name} {
        r3_r1 R3_R1 r3_r2 R3_R2 tap_step TAP_STEP dvbe_factor DVBE_FACTOR
        vbe1_ref_v VBE1_REF vbe1_slope_mv VBE1_SLOPE ota2_offset_mv OTA2_OFFSET
        buf_offset_mv BUF_OFFSET line_mv_per_v LINE
        fine_step FINE_STEP buf1v0_offset_mv BUF1V0_OFFSET
    } {
        set value [dict get $p $name]
        if {[string match *_mv* $figure]} {
            set value [expr {1e3 * $value}]
        }
        puts "$figure = [format %.6g $value]"
    }
    foreach name {ALIVE_DELAY_NS PRE_TAU_NS SETTLE_TAU_NS OFF_TAU_NS} {
        puts "[string tolower $name] = [format %.4g [dict get $p $name]]"
    }
    puts "box_ppm = [format %.4f [fit::box_ppm $temps $model_tc $target]]"
    puts "transistor_box_ppm = [format %.4f [fit::box_ppm $temps $measured $target]]"
    variable target1v0
    puts "box1v0_ppm = [format %.4f [fit::box_ppm $temps $model_tc1v0 $target1v0]]"
    puts "transistor_box1v0_ppm = [format %.4f [fit::box_ppm $temps $measured1v0 $target1v0]]"
    puts "err1v0_mv = [format %.4f $err1v0_mv]"
    puts "line_err_mv = [format %.4f $line_err_mv]"
    puts "err_temp_c = $err_temp"
    puts "err_mv = [format %.4f $err_mv]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}

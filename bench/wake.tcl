# Wake bench: the whole macro with the sequencer on transistors, run by signoff once per
# corner and sample. One transient holds a power-down with EN1V0 at 1, a wake with both
# outputs, a short power-down in which EN1V0 falls, and a wake with VREF alone. Each wake is
# judged against the running value of crabgap_analog in its own mode, from an operating
# point that a deck of its own computes first.

namespace eval wake {
    variable root [pwd]
    variable analog circuit/crabgap_analog.spice
    variable trim_code 16

    # timeline, us. The first power-down starts from its operating point, so three clock
    # periods before PD falls give its currents.
    variable pd_fall_1 0.5
    variable pd_rise 6.0
    variable en1v0_fall 6.5
    variable pd_fall_2 7.0
    variable stop 12.5
    variable window 0.5
    variable pd_window 0.3

    # transient step and its limit, ns
    variable step_ns 2
    variable max_step_ns 2

    # running core, for the operating point and the end of each wake
    variable min_core_ua 10
    variable min_vref1v0 0.9

    variable running_figures {core_on_ua core_off_ua vref_on vref_off vref1v0_on t16_on t16_off vc_on gc_on gc_off}
}

proc wake::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc wake::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wake::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures printed as "name = number", each name once. A line that reports an ngspice
# error or a failed measure stops the bench, and so does a wanted name that is missing.
proc wake::parse_log {text wanted} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|meas.*fail|no such vector|out of interval} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name printed twice"
        }
        dict set found $name [number $value]
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "$name missing"
        }
    }
    return $found
}

proc wake::code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "no such code: '$code'"
    }
    set bits {}
    for {set i 0} {$i < 5} {incr i} {
        lappend bits [expr {($code >> $i) & 1}]
    }
    return $bits
}

# Code pins through 1 kOhm from the sequencer's supply: TRIM at the code, TRIM1V0 at 4
proc wake::code_sources {code} {
    set lines {}
    foreach bit [code_bits $code] i {0 1 2 3 4} {
        lappend lines "Vt$i t${i}_src 0 [expr {$bit ? "{vddd}" : 0}]" "Rt$i t${i}_src t$i 1k"
    }
    lappend lines "Vlow low 0 0" "Rf0 low f0 1k" "Rf1 low f1 1k" "Rf2 vddd f2 1k"
    return $lines
}

proc wake::options {} {
    # KLU ran the wake 28% faster than the default solver with the same figures to five
    # digits. vntol 1e-7 and rshunt 1e12 (0.6 pA at 0.6 V on each node): without them the
    # runs at codes 0 and 31 stopped on "timestep too small" at a clock edge or at an npn as
    # the core started (doc/design_notes.rst, Trim codes 0 and 31 at ss_cold and ff_hot).
    return ".option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-7 klu rshunt=1e12"
}

# crabgap_analog with its controls held as the sequencer holds them after READY, at both
# levels of EN1V0 in turn. print keeps ten digits where echo keeps six.
proc wake::running_deck {code header netlist analog} {
    set lines [list "Crabgap wake: running operating point of crabgap_analog at code $code" \
        ".include $header" ".include $netlist" ".include $analog"]
    lappend lines "Vdda vdda 0 {vdd}" "Vddd vddd 0 {vddd}" \
        "Ven en_src 0 {vddd}" "Ren en_src en 1k" "Rkick low kick 1k" "Rpre low pre 1k" \
        "Ven1v0 en1v0_src 0 {vddd}" "Ren1v0 en1v0_src en1v0 1k"
    lappend lines {*}[code_sources $code]
    lappend lines "XREF vdda 0 en kick pre t0 t1 t2 t3 t4 VREF ALIVE en1v0 f0 f1 f2 VREF1V0 crabgap_analog" \
        "CL VREF 0 5p" "CL1V0 VREF1V0 0 5p"
    lappend lines ".nodeset v(xref.GP)={vdd-0.49} v(xref.GC)={vdd-0.49} v(xref.GCZ)={vdd-0.49} v(xref.GCAS)={vdd-0.63}" \
        ".nodeset v(xref.VA)=0.63 v(xref.VB)=0.63 v(xref.VC)=0.63 v(xref.T31)=0.64 v(VREF)=0.6 v(xref.VTAP)=0.6" \
        ".nodeset v(VREF1V0)=1 v(xref.TAP1V0)=0.6"
    lappend lines [options]
    lappend lines ".control" \
        "op" \
        "let core_on_ua = -i(Vdda)*1e6" "let vref_on = v(VREF)" "let vref1v0_on = v(VREF1V0)" \
        "let t16_on = v(xref.T16)" "let vc_on = v(xref.VC)" "let gc_on = v(xref.GC)" \
        "print core_on_ua vref_on vref1v0_on t16_on vc_on gc_on" \
        "alter Ven1v0 dc = 0" \
        "op" \
        "let core_off_ua = -i(Vdda)*1e6" "let vref_off = v(VREF)" "let t16_off = v(xref.T16)" \
        "let gc_off = v(xref.GC)" \
        "print core_off_ua vref_off t16_off gc_off" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

proc wake::check_running {running} {
    variable min_core_ua
    variable min_vref1v0
    foreach mode {on off} {
        set current [dict get $running core_${mode}_ua]
        if {$current < $min_core_ua} {
            error "core not running at the operating point with EN1V0 $mode: VDDA [format %.3g $current] uA"
        }
    }
    set vout [dict get $running vref1v0_on]
    if {$vout < $min_vref1v0} {
        error "second output not running at the operating point: VREF1V0 [format %.1f [expr {1e3 * $vout}]] mV"
    }
}

# The figures that the transient deck prints, in the order it prints them
proc wake::figures {} {
    return {
        pd_na seq_pd_ua core_ua on_both_ua on_ua seq_ua
        vc_over_mv t16_over_pct pre_vref_mv pre_error_pct end_error_pct alive_pd_v
        gc_kick_1_mv gc_kick_2_mv dip_1_pct dip_2_pct fall_1_pct fall_2_pct dip_pct
        final1v0_mv peak1v0_mv end_error1v0_pct settle1v0_us ready_error1v0_pct
        settle_1_us settle_2_us ready_1_us ready_2_us final_mv core_settle_us peak_vref_mv
        settle_us ready_us ready_error_pct vref_mv
    }
}

proc wake::transient_deck {code running seq stdcells header netlist analog crabgap} {
    variable pd_fall_1
    variable pd_rise
    variable en1v0_fall
    variable pd_fall_2
    variable stop
    variable window
    variable pd_window
    variable step_ns
    variable max_step_ns
    set edge 0.001

    set lines [list "Crabgap wake: two wakes of the whole macro at code $code" \
        ".include $header" ".include $netlist" ".include $stdcells" ".include $analog" \
        ".include $crabgap" ".include $seq"]

    # sources through a real impedance, with real edges
    set pd "0 {vddd} ${pd_fall_1}u {vddd} [expr {$pd_fall_1 + $edge}]u 0 ${pd_rise}u 0\
        [expr {$pd_rise + $edge}]u {vddd} ${pd_fall_2}u {vddd} [expr {$pd_fall_2 + $edge}]u 0"
    lappend lines "Vdda vdda 0 {vdd}" "Vddd vddd 0 {vddd}" \
        "Vclk clk_src 0 pulse(0 {vddd} 24n 1n 1n 49n 100n)" "Rclk clk_src clk 1k" \
        "Vpd pd_src 0 pwl($pd)" "Rpd pd_src pd 1k" \
        "Ven1v0 en1v0_src 0 pwl(0 {vddd} ${en1v0_fall}u {vddd} [expr {$en1v0_fall + $edge}]u 0)" \
        "Ren1v0 en1v0_src en1v0 1k" \
        "CW_pd pd 0 20f  ; estimate, PD route" "CW_clk clk 0 20f  ; estimate, CLK route"
    lappend lines {*}[code_sources $code]
    lappend lines "XDUT vdda vddd 0 pd clk t0 t1 t2 t3 t4 VREF READY en1v0 f0 f1 f2 VREF1V0 crabgap" \
        "CL VREF 0 5p" "CL1V0 VREF1V0 0 5p" "CR READY 0 10f"
    lappend lines [options]

    # windows at the end of each wake and of the first power-down
    set end_1 "from=[expr {$pd_rise - $window}]u to=${pd_rise}u"
    set end_2 "from=[expr {$stop - $window}]u to=${stop}u"
    set pd_span "from=[expr {$pd_fall_1 - $pd_window}]u to=${pd_fall_1}u"
    set alive_1 [expr {$pd_rise - 0.1}]u
    set alive_2 [expr {$stop - 0.1}]u
    set wake_1 "from=${pd_fall_1}u to=${pd_rise}u"
    set wake_2 "from=${pd_fall_2}u to=${stop}u"

    set control [string map [list \
        @VREF_ON@ [dict get $running vref_on] @VREF_OFF@ [dict get $running vref_off] \
        @T16_ON@ [dict get $running t16_on] @T16_OFF@ [dict get $running t16_off] \
        @VC_ON@ [dict get $running vc_on] @VREF1V0_ON@ [dict get $running vref1v0_on] \
        @GC_ON@ [dict get $running gc_on] @GC_OFF@ [dict get $running gc_off] \
        @STEP@ ${step_ns}n @STOP@ ${stop}u @MAX_STEP@ ${max_step_ns}n \
        @END_1@ $end_1 @END_2@ $end_2 @PD_WINDOW@ $pd_span @ALIVE_1@ $alive_1 @ALIVE_2@ $alive_2 \
        @WAKE_1@ $wake_1 @WAKE_2@ $wake_2 @PD_FALL_1@ ${pd_fall_1}u @PD_FALL_2@ ${pd_fall_2}u \
        @READY_BY_1@ [expr {($pd_rise - $window) * 1e-6}] @READY_BY_2@ [expr {($stop - $window) * 1e-6}] \
        @PD_RISE@ ${pd_rise}u @PD_GAP@ "from=[expr {$pd_rise + 0.1}]u to=${pd_fall_2}u"] {
.control
save v(VREF) v(VREF1V0) v(READY) v(xdut.xanalog.T16) v(xdut.ALIVE) v(xdut.xanalog.PRE)
save v(xdut.xanalog.VC) v(xdut.xanalog.GC) v(xdut.xanalog.KICK) v(vdda) i(Vdda) i(Vddd)
tran @STEP@ @STOP@ 0 @MAX_STEP@

* running values: wake 1 with both outputs, wake 2 with VREF alone
let final_1 = @VREF_ON@
let final_2 = @VREF_OFF@
let core_final_1 = @T16_ON@
let core_final_2 = @T16_OFF@
let final1v0 = @VREF1V0_ON@
let err_1 = abs(v(VREF) - final_1)
let err_2 = abs(v(VREF) - final_2)
let core_err_1 = abs(v(xdut.xanalog.T16) - core_final_1)
let core_err_2 = abs(v(xdut.xanalog.T16) - core_final_2)
let err1v0 = abs(v(VREF1V0) - final1v0)
let band_1 = 0.005*final_1
let band_2 = 0.005*final_2
let core_band_1 = 0.002*core_final_1
let core_band_2 = 0.002*core_final_2
let band1v0 = 0.005*final1v0
let idda = -i(Vdda)
let iddd = -i(Vddd)

* power-down with EN1V0 at 1 and the clock running
meas tran pd_a avg idda @PD_WINDOW@
meas tran pd_d avg iddd @PD_WINDOW@
let pd_na = pd_a*1e9
let seq_pd_ua = pd_d*1e6
echo "pd_na = $&pd_na"
echo "seq_pd_ua = $&seq_pd_ua"

* dead core: no figure (DR-4)
meas tran core_a_1 avg idda @END_1@
meas tran core_d_1 avg iddd @END_1@
meas tran core_a_2 avg idda @END_2@
meas tran core_d_2 avg iddd @END_2@
meas tran alive_1 find v(xdut.ALIVE) at=@ALIVE_1@
meas tran alive_2 find v(xdut.ALIVE) at=@ALIVE_2@
let core_ua_1 = core_a_1*1e6
let core_ua = core_a_2*1e6
echo "core_ua = $&core_ua"
if core_ua_1 < 10 | core_ua < 10 | alive_1 < 0.6 | alive_2 < 0.6
  echo "wake: core not running at the end of a wake"
  quit 1
end

* supply currents, READY high and the sequencer's clock gated
meas tran ready_at_1 when v(READY)=0.6 rise=1
meas tran ready_at_2 when v(READY)=0.6 rise=2
let on_both_ua = (core_a_1 + core_d_1)*1e6
let on_ua = (core_a_2 + core_d_2)*1e6
let seq_ua = core_d_2*1e6
echo "on_both_ua = $&on_both_ua"
echo "on_ua = $&on_ua"
echo "seq_ua = $&seq_ua"

* first wake, PD falls, both outputs
meas tran vref_ready_1 find v(VREF) at=ready_at_1
meas tran left_1 when err_1=band_1 cross=last @WAKE_1@
meas tran core_left_1 when core_err_1=core_band_1 cross=last @WAKE_1@
meas tran err_end_1 avg err_1 @END_1@
meas tran core_err_end_1 avg core_err_1 @END_1@
meas tran vref_end_1 avg v(VREF) @END_1@
meas tran peak_1 max v(VREF) @WAKE_1@

* second wake, after a short power-down in which EN1V0 falls, VREF alone
meas tran vref_ready_2 find v(VREF) at=ready_at_2
meas tran left_2 when err_2=band_2 cross=last @WAKE_2@
meas tran core_left_2 when core_err_2=core_band_2 cross=last @WAKE_2@
meas tran err_end_2 avg err_2 @END_2@
meas tran core_err_end_2 avg core_err_2 @END_2@
meas tran vref_end_2 avg v(VREF) @END_2@
meas tran peak_2 max v(VREF) @WAKE_2@

* RV-10: VC and T16 over their running values in the first wake once KICK has ended
let half = v(vdda)[0]/2
meas tran pre_rise_1 when v(xdut.xanalog.PRE)=half rise=1
let after_kick = pre_rise_1
meas tran vc_peak_1 max v(xdut.xanalog.VC) from=$&after_kick to=@PD_RISE@
meas tran t16_peak_1 max v(xdut.xanalog.T16) from=$&after_kick to=@PD_RISE@
let vc_over_mv = 1000*(vc_peak_1 - @VC_ON@)
let t16_over_pct = 100*(t16_peak_1 - core_final_1)/core_final_1
echo "vc_over_mv = $&vc_over_mv"
echo "t16_over_pct = $&t16_over_pct"

* RV-5: PRE alone sets VREF, so just before PRE falls VREF must sit at VDDA/2
meas tran pre_fall_1 when v(xdut.xanalog.PRE)=half fall=1
meas tran pre_fall_2 when v(xdut.xanalog.PRE)=half fall=2
let pre_at_1 = pre_fall_1 - 5n
let pre_at_2 = pre_fall_2 - 5n
meas tran vref_pre_1 find v(VREF) at=$&pre_at_1
meas tran vref_pre_2 find v(VREF) at=$&pre_at_2
let pre_error_pct = 100*max(abs(vref_pre_1 - half), abs(vref_pre_2 - half))/half
let pre_vref_mv = 1000*vref_pre_1
if abs(vref_pre_2 - half) > abs(vref_pre_1 - half)
  let pre_vref_mv = 1000*vref_pre_2
end
echo "pre_vref_mv = $&pre_vref_mv"
echo "pre_error_pct = $&pre_error_pct"

* RV-19: GC against its running value as KICK ends, and how far VREF falls below its
* running value once PRE has let go of it
meas tran kick_fall_1 when v(xdut.xanalog.KICK)=half fall=1
meas tran kick_fall_2 when v(xdut.xanalog.KICK)=half fall=2
let kick_at_1 = kick_fall_1
let kick_at_2 = kick_fall_2
meas tran gc_kick_1 find v(xdut.xanalog.GC) at=$&kick_at_1
meas tran gc_kick_2 find v(xdut.xanalog.GC) at=$&kick_at_2
let gc_kick_1_mv = 1000*(gc_kick_1 - @GC_ON@)
let gc_kick_2_mv = 1000*(gc_kick_2 - @GC_OFF@)
echo "gc_kick_1_mv = $&gc_kick_1_mv"
echo "gc_kick_2_mv = $&gc_kick_2_mv"
let pre_end_1 = pre_fall_1
let pre_end_2 = pre_fall_2
meas tran vref_low_1 min v(VREF) from=$&pre_end_1 to=@PD_RISE@
meas tran vref_low_2 min v(VREF) from=$&pre_end_2 to=@STOP@
let dip_1_pct = 100*(final_1 - vref_low_1)/final_1
let dip_2_pct = 100*(final_2 - vref_low_2)/final_2
echo "dip_1_pct = $&dip_1_pct"
echo "dip_2_pct = $&dip_2_pct"
* the part of it that comes after PRE, below the level that PRE left
let fall_1_pct = 100*(vref_pre_1 - vref_low_1)/final_1
let fall_2_pct = 100*(vref_pre_2 - vref_low_2)/final_2
echo "fall_1_pct = $&fall_1_pct"
echo "fall_2_pct = $&fall_2_pct"
* a wake that never falls below its running value has no dip
let dip_pct = max(0, max(dip_1_pct, dip_2_pct))
echo "dip_pct = $&dip_pct"

* SR-1: distance from the running value at the end of each wake, worse of the two
let end_error_pct = 100*max(err_end_1/final_1, err_end_2/final_2)
echo "end_error_pct = $&end_error_pct"

* SR-2: ALIVE during the power-down between the wakes
meas tran alive_pd max v(xdut.ALIVE) @PD_GAP@
let alive_pd_v = alive_pd
echo "alive_pd_v = $&alive_pd_v"

* second output, first wake
meas tran vout_ready find v(VREF1V0) at=ready_at_1
meas tran err1v0_end avg err1v0 @END_1@
meas tran left1v0 when err1v0=band1v0 cross=last @WAKE_1@
meas tran peak1v0 max v(VREF1V0) @WAKE_1@
let final1v0_mv = 1000*final1v0
let peak1v0_mv = 1000*peak1v0
let end_error1v0_pct = 100*err1v0_end/final1v0
echo "final1v0_mv = $&final1v0_mv"
echo "peak1v0_mv = $&peak1v0_mv"
echo "end_error1v0_pct = $&end_error1v0_pct"

* a wake still outside its band at the end has not settled within the run
if err_end_1 > band_1 | err_end_2 > band_2 | err1v0_end > band1v0
  echo "wake: VREF or VREF1V0 not settled by the end of a wake"
  quit 1
end
if core_err_end_1 > core_band_1 | core_err_end_2 > core_band_2
  echo "wake: the core not settled by the end of a wake"
  quit 1
end
if ready_at_1 > @READY_BY_1@ | ready_at_2 > @READY_BY_2@
  echo "wake: READY rose after the start of a current window"
  quit 1
end

let settle1v0_us = (left1v0 - @PD_FALL_1@)*1e6
let ready_error1v0_pct = 100*abs(vout_ready - final1v0)/final1v0
echo "settle1v0_us = $&settle1v0_us"
echo "ready_error1v0_pct = $&ready_error1v0_pct"

let settle_1 = (left_1 - @PD_FALL_1@)*1e6
let settle_2 = (left_2 - @PD_FALL_2@)*1e6
let core_settle_1 = (core_left_1 - @PD_FALL_1@)*1e6
let core_settle_2 = (core_left_2 - @PD_FALL_2@)*1e6
let ready_1 = (ready_at_1 - @PD_FALL_1@)*1e6
let ready_2 = (ready_at_2 - @PD_FALL_2@)*1e6
let ready_error_1 = 100*abs(vref_ready_1 - final_1)/final_1
let ready_error_2 = 100*abs(vref_ready_2 - final_2)/final_2
echo "settle_1_us = $&settle_1"
echo "settle_2_us = $&settle_2"
echo "ready_1_us = $&ready_1"
echo "ready_2_us = $&ready_2"

* worse of the two wakes
let settle_us = max(settle_1, settle_2)
let ready_us = max(ready_1, ready_2)
let ready_error_pct = max(ready_error_1, ready_error_2)
let core_settle_us = max(core_settle_1, core_settle_2)
let peak_vref_mv = 1000*max(peak_1, peak_2)
let vref_mv = 1000*vref_end_1
if abs(vref_end_2 - 0.6) > abs(vref_end_1 - 0.6)
  let vref_mv = 1000*vref_end_2
end
let final_mv = 1000*final_2
echo "final_mv = $&final_mv"
echo "core_settle_us = $&core_settle_us"
echo "peak_vref_mv = $&peak_vref_mv"
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ready_error_pct = $&ready_error_pct"
echo "vref_mv = $&vref_mv"
rusage
.endc
.end
}]
    return "[join $lines \n]\n$control"
}

# Writes NAME.sp in the run folder and runs ngspice on it; its output goes to NAME.log.
# A run that quits with an error still leaves its log for the reader.
proc wake::run {name text wanted} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    write_file $deck $text
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        set said [regexp -all -inline -line {^wake: .*$} [read_file $log]]
        error "ngspice failed on $name, see $log: [join [list {*}$said $message] {; }]"
    }
    return [parse_log [read_file $log] $wanted]
}

proc wake::setup {} {
    global env
    variable root
    variable trim_code
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    # a crossing may set the code as a corner parameter
    if {[info exists env(SIGNOFF_TRIM_CODE)] && $env(SIGNOFF_TRIM_CODE) ne {}} {
        set trim_code [expr {int([number $env(SIGNOFF_TRIM_CODE)])}]
    }
    code_bits $trim_code
    set root [pwd]
}

proc wake::paths {} {
    global env
    variable root
    variable analog
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set seq [file join $root build crabgap_seq.spice]
    foreach path [list $stdcells $seq] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    return [list $seq $stdcells $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $root $analog] [file join $root circuit crabgap.spice]]
}

proc wake::main {} {
    variable trim_code
    variable running_figures
    setup
    lassign [paths] seq stdcells header netlist analog crabgap

    set running [run wake_running [running_deck $trim_code $header $netlist $analog] $running_figures]
    dict for {name value} $running {
        puts "running $name: $value"
    }
    check_running $running

    set deck [transient_deck $trim_code $running $seq $stdcells $header $netlist $analog $crabgap]
    set result [run wake_transient $deck [figures]]
    foreach name [figures] {
        puts "$name = [dict get $result $name]"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {wake::main} message]} {
        puts stderr "wake: $message"
        exit 1
    }
}

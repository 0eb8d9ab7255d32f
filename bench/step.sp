Crabgap step: both buffers' inputs stepped from the running VTAP, 10 mV up and back, 100 mV down and back, 5 pF on each output

* controls at their levels after READY (EN high, KICK and PRE low), codes 16 and 4, EN1V0 at 1,
* each through 1 kOhm and re-driven on VDDA as in crabgap_analog
Vdd vdda 0 {vdd}
Ven en_src 0 {vdd}
Vlow low 0 0
Rin_en en_src en_in 1k
Rin_kick low kick_in 1k
Rin_pre low pre_in 1k
Rin_en1v0 en_src en1v0_in 1k
Rt0 low trim0 1k
Rt1 low trim1 1k
Rt2 low trim2 1k
Rt3 low trim3 1k
Rt4 en_src trim4 1k
Rf0 low fine0 1k
Rf1 low fine1 1k
Rf2 en_src fine2 1k

XMEN1P en_n en_in vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN1N en_n en_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN2P en en_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEN2N en en_n 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKI1P kick_n kick_in vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKI1N kick_n kick_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKI2P kick kick_n vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKI2N kick kick_n 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR1P pre_n pre_in vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR1N pre_n pre_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR2P pre pre_n vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2N pre pre_n 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMON1P on1v0_n en1v0_in vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON1N on1v0_n en1v0_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMON2P on1v0 on1v0_n vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON2N on1v0 on1v0_n 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* core, OTAs, start-up and trim as in crabgap_analog
XCORE vdda 0 en en_n GP GC GCZ GCAS VA VB VC IB_OTA1 IB_OTA2 IB_BUF IB_DET IB_REP
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 crabgap_core
XOTA1 vdda 0 VB VA GP IB_OTA1 en en_n crabgap_ota
XOTA2 vdda 0 VC VA GC IB_OTA2 en en_n crabgap_ota
XSTART vdda 0 en en_n kick kick_n GP GCZ GCAS IB_DET IB_REP ALIVE crabgap_startup
XTRIM vdda 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ VTAP trim0 trim1 trim2 trim3 trim4 crabgap_trim
CW_EN en 0 30f
CW_VTAP VTAP 0 10f

* both buffers on IB_BUF, their inputs cut from VTAP and driven together
XBUF vdda 0 VIN VREF VREF IB_BUF en en_n pre pre_n crabgap_buf
XBUF1V0 vdda 0 VIN TAP1V0 TAP1V0 VREF1V0 IB_BUF on1v0 on1v0_n fine0 fine1 fine2 crabgap_buf1v0
CL VREF 0 5p
CL1V0 VREF1V0 0 5p

* Each level is held long enough that every edge settles within 80% of it. The control block
* sets vin0 to the operating point's VTAP before the transient.
.param vin0=0.6 lead=0.2u hold=1.5u small=10m big=100m edge=10n
.csparam lead={lead} hold={hold}
Vstep step_src 0 pwl(0 {vin0} {lead} {vin0} {lead+edge} {vin0+small}
+ {lead+hold} {vin0+small} {lead+hold+edge} {vin0}
+ {lead+2*hold} {vin0} {lead+2*hold+edge} {vin0-big}
+ {lead+3*hold} {vin0-big} {lead+3*hold+edge} {vin0})
Rstep step_src VIN 1k

* the self-biased core also has a zero-current state, so start the solver near the running one
.nodeset v(GP)={vdd-0.49} v(GC)={vdd-0.49} v(GCZ)={vdd-0.49} v(GCAS)={vdd-0.63}
.nodeset v(VA)=0.65 v(VB)=0.65 v(VC)=0.65 v(T31)=0.64 v(VTAP)=0.6 v(VREF)=0.6
.nodeset v(VREF1V0)=1 v(TAP1V0)=0.6
.option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 klu

.control
let stop = lead + 4*hold
save v(VIN) v(VTAP) v(VREF) v(VREF1V0) i(Vdd)

* running point
op
let core_ua = -i(Vdd)*1e6
echo "core_ua = $&core_ua"
if core_ua < 5
  echo "step: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
let vtap = v(VTAP)
let vtap_mv = 1000*vtap
echo "vtap_mv = $&vtap_mv"

* the steps, from the running VTAP
alterparam vin0 = $&vtap
reset
* 2 ns step limit: with 5 ns the ringing edges read up to 4 points more overshoot than at
* reltol=1e-5, and with 10 ns up to 6
tran 2n $&stop 0 2n
rusage trantime traniter tranpoints

* a core that died during the run voids every edge
let supply_ua = -i(Vdd)*1e6
let t_tail = stop - hold/5
let run_core_ua = -1
meas tran run_core_ua avg supply_ua from=$&t_tail to=$&stop
if run_core_ua < 5
  echo "step: core not running at the end of the transient"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end

* Overshoot is the furthest excursion past the edge's own final value, in % of its change,
* and zero for an edge that never passes it.
* Settling is the last exit from 0.5% of that change, timed from the start of the input edge.
let out_1v0 = v(VREF1V0)
let out_vref = v(VREF)
foreach output 1v0 vref
  let k = 0
  foreach edge up down big_down big_up
    let t_edge = lead + k*hold
    let t_last = lead + (k + 1)*hold - 5n
    let t_check = t_edge + 0.8*hold
    set name = {$edge}_{$output}
    let initial_$name = -1
    let final_$name = -1
    meas tran initial_$name find out_$output at=$&t_edge
    meas tran final_$name find out_$output at=$&t_last
    let initial = initial_$name
    let final = final_$name
    if initial = -1 | final = -1
      echo "error: no level around the $edge edge of $output"
      quit 1
    end
    let change = final - initial
    let deviation = (out_$output - final)/change
    let band = abs(deviation)
    let peak_$name = -1e3
    let exit_$name = -1
    let late_$name = 1e3
    meas tran peak_$name max deviation from=$&t_edge to=$&t_last
    meas tran exit_$name when band=5e-3 cross=last from=$&t_edge to=$&t_last
    meas tran late_$name max band from=$&t_check to=$&t_last
    let peak = peak_$name
    let exit = exit_$name
    let late = late_$name
    if peak = -1e3 | exit = -1 | late = 1e3
      echo "error: a measure failed on the $edge edge of $output"
      quit 1
    end
    if late > 5e-3
      echo "error: the $edge edge of $output is not settled within 80% of its hold"
      quit 1
    end
    let change_mv = 1000*change
    let os_pct = 100*max(0, peak)
    let settle_us = 1e6*(exit - t_edge)
    let os_{$edge}_{$output}_pct = os_pct
    echo "change_{$edge}_{$output}_mv = $&change_mv"
    echo "os_{$edge}_{$output}_pct = $&os_pct"
    echo "settle_{$edge}_{$output}_us = $&settle_us"
    let k = k + 1
  end
end

let overshoot1v0_pct = max(os_up_1v0_pct, os_down_1v0_pct)
echo "overshoot1v0_pct = $&overshoot1v0_pct"
.endc

.end

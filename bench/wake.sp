Crabgap wake: two wake-ups of the whole macro with the sequencer on transistors
* PD falls at 1 us, rises at 7 us for a 1 us gap, and falls again at 8 us. Each wake is
* judged against the running DC operating point of a second crabgap_analog at the same
* corner, supply and code (XREF, with its controls held at their levels after READY), so a
* slow tail cannot pass by being compared with the end of its own short run.
.param en1v0=0
.include bench/wake.inc

.control
save v(VREF) v(READY) v(VREF_REF) v(xdut.xanalog.T16) v(xref.T16) v(xdut.ALIVE) v(xdut.xanalog.PRE) v(vdda) i(Vdda)
save v(xdut.xanalog.VC) v(xref.VC)
tran 2n 14u
let final = v(VREF_REF)[0]
let core_final = v(xref.T16)[0]
let band = 0.005*final
let core_band = 0.002*core_final
let err = abs(v(VREF) - final)
let core_err = abs(v(xdut.xanalog.T16) - core_final)
let idd = -i(Vdda)*1e6

* dead core: no figure (DR-4)
meas tran core_ua_1 avg idd from=6.5u to=7u
meas tran core_ua_2 avg idd from=13.5u to=14u
meas tran alive_1 find v(xdut.ALIVE) at=6.9u
meas tran alive_2 find v(xdut.ALIVE) at=13.9u
echo "core_ua = $&core_ua_1"
if core_ua_1 < 10 | core_ua_2 < 10 | alive_1 < 0.6 | alive_2 < 0.6
  echo "wake: core not running at the end of a wake"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end

* first wake, PD falls at 1 us
meas tran ready_at_1 when v(READY)=0.6 rise=1
meas tran vref_ready_1 find v(VREF) at=ready_at_1
meas tran left_1 when err=band cross=last from=1u to=7u
meas tran core_left_1 when core_err=core_band cross=last from=1u to=7u
meas tran err_end_1 avg err from=6.5u to=7u
meas tran core_err_end_1 avg core_err from=6.5u to=7u
meas tran vref_end_1 avg v(VREF) from=6.5u to=7u
meas tran peak_1 max v(VREF) from=1u to=7u

* second wake, after a 1 us power-down, PD falls at 8 us
meas tran ready_at_2 when v(READY)=0.6 rise=2
meas tran vref_ready_2 find v(VREF) at=ready_at_2
meas tran left_2 when err=band cross=last from=8u to=14u
meas tran core_left_2 when core_err=core_band cross=last from=8u to=14u
meas tran err_end_2 avg err from=13.5u to=14u
meas tran core_err_end_2 avg core_err from=13.5u to=14u
meas tran vref_end_2 avg v(VREF) from=13.5u to=14u
meas tran peak_2 max v(VREF) from=8u to=14u

* RV-10: overshoot of the CTAT loop node VC and of T16 over their running values in the
* first wake, once KICK has ended (PRE rises), since the kick itself lifts both for a while
let half_dd = v(vdda)[0]/2
meas tran pre_rise_1 when v(xdut.xanalog.PRE)=half_dd rise=1
let after_kick = pre_rise_1
meas tran vc_peak_1 max v(xdut.xanalog.VC) from=$&after_kick to=7u
meas tran t16_peak_1 max v(xdut.xanalog.T16) from=$&after_kick to=7u
let vc_over_mv = 1000*(vc_peak_1 - v(xref.VC)[0])
let t16_over_pct = 100*(t16_peak_1 - core_final)/core_final
echo "vc_over_mv = $&vc_over_mv"
echo "t16_over_pct = $&t16_over_pct"

* RV-5: PRE alone sets VREF, so just before PRE falls VREF must sit at the divider's VDDA/2
let half = v(vdda)[0]/2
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

* SR-1: distance from the running DC value at the end of each wake, worse of the two
let end_error_pct = 100*max(err_end_1, err_end_2)/final
echo "end_error_pct = $&end_error_pct"

* SR-2: ALIVE during the power-down between the wakes (EN low from 7 us)
meas tran alive_pd max v(xdut.ALIVE) from=7.1u to=8u
let alive_pd_v = alive_pd
echo "alive_pd_v = $&alive_pd_v"

* a wake still outside its band at the end has not settled within the run
if err_end_1 > band | err_end_2 > band | core_err_end_1 > core_band | core_err_end_2 > core_band
  echo "wake: VREF or the core not settled by the end of a wake"
  echo "no row figure: a wake that has not settled has no settle time"
  quit 0
end

let settle_1 = (left_1 - 1u)*1e6
let settle_2 = (left_2 - 8u)*1e6
let core_settle_1 = (core_left_1 - 1u)*1e6
let core_settle_2 = (core_left_2 - 8u)*1e6
let ready_1 = (ready_at_1 - 1u)*1e6
let ready_2 = (ready_at_2 - 8u)*1e6
let ready_error_1 = 100*abs(vref_ready_1 - final)/final
let ready_error_2 = 100*abs(vref_ready_2 - final)/final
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
let final_mv = 1000*final
echo "final_mv = $&final_mv"
echo "core_settle_us = $&core_settle_us"
echo "peak_vref_mv = $&peak_vref_mv"
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ready_error_pct = $&ready_error_pct"
echo "vref_mv = $&vref_mv"
.endc
.end

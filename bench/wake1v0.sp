Crabgap wake1v0: the second output in two wake-ups of the whole macro, EN1V0 held at 1
* The same two wakes as bench/wake.sp with EN1V0 at 1, so the sequencer has latched it
* before each wake. VREF1V0 is judged against the running DC value of the second output of
* XREF, and the supply current with both outputs is taken at the end of the first wake.
.param en1v0=1
.include bench/wake.inc

.control
save v(VREF) v(VREF1V0) v(READY) v(VREF_REF) v(VREF1V0_REF) v(xdut.ALIVE) i(Vdda) i(Vddd)
tran 2n 14u
let final = v(VREF1V0_REF)[0]
let band = 0.005*final
let err = abs(v(VREF1V0) - final)
let idd = -i(Vdda)*1e6
let iddd = -i(Vddd)*1e6

* dead core: no figure (DR-4)
meas tran core_ua_1 avg idd from=6.5u to=7u
meas tran core_ua_2 avg idd from=13.5u to=14u
meas tran alive_1 find v(xdut.ALIVE) at=6.9u
meas tran alive_2 find v(xdut.ALIVE) at=13.9u
echo "core_ua = $&core_ua_1"
if core_ua_1 < 10 | core_ua_2 < 10 | alive_1 < 0.6 | alive_2 < 0.6
  echo "wake1v0: core not running at the end of a wake"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
if final < 0.9
  echo "wake1v0: the reference's second output is at $&final V"
  echo "no row figure while the second output is off"
  quit 0
end

* supply current with both outputs, READY high and the sequencer's clock gated
meas tran ready_at_1 when v(READY)=0.6 rise=1
meas tran ready_at_2 when v(READY)=0.6 rise=2
meas tran digital_ua avg iddd from=6.5u to=7u
if ready_at_1 > 6.5u
  echo "wake1v0: READY rose after the start of the current window"
  echo "no row figure: the current window must follow READY"
  quit 0
end
let on_both_ua = core_ua_1 + digital_ua
echo "on_both_ua = $&on_both_ua"

* VREF1V0 at READY and at the end of each wake
meas tran vout_ready_1 find v(VREF1V0) at=ready_at_1
meas tran vout_ready_2 find v(VREF1V0) at=ready_at_2
meas tran err_end_1 avg err from=6.5u to=7u
meas tran err_end_2 avg err from=13.5u to=14u
meas tran left_1 when err=band cross=last from=1u to=7u
meas tran left_2 when err=band cross=last from=8u to=14u
meas tran peak_1 max v(VREF1V0) from=1u to=7u
meas tran peak_2 max v(VREF1V0) from=8u to=14u
let final_mv = 1000*final
echo "final_mv = $&final_mv"
let peak_mv = 1000*max(peak_1, peak_2)
echo "peak_mv = $&peak_mv"
let end_error_pct = 100*max(err_end_1, err_end_2)/final
echo "end_error_pct = $&end_error_pct"
if err_end_1 > band | err_end_2 > band
  echo "wake1v0: VREF1V0 not settled by the end of a wake"
  echo "no row figure: a wake that has not settled has no settle time"
  quit 0
end
let settle_1 = (left_1 - 1u)*1e6
let settle_2 = (left_2 - 8u)*1e6
let settle_us = max(settle_1, settle_2)
echo "settle_1_us = $&settle_1"
echo "settle_2_us = $&settle_2"
echo "settle_us = $&settle_us"
let ready_error_1 = 100*abs(vout_ready_1 - final)/final
let ready_error_2 = 100*abs(vout_ready_2 - final)/final
echo "ready_error_1_pct = $&ready_error_1"
echo "ready_error_2_pct = $&ready_error_2"
let ready_error_pct = max(ready_error_1, ready_error_2)
echo "ready_error_pct = $&ready_error_pct"
.endc
.end

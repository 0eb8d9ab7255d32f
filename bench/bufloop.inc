
.include bench/loop_rig.inc
.param v_ptat=0 i_ptat=0 v_ctat=0 i_ctat=0 v_buf=0 i_buf=0

.control
op
let core_ua = -i(Vdd)*1e6
echo "core_ua = $&core_ua"
if core_ua < 5
  echo "bufloop: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
let error_mv = (v(VREF) - v(VTAP))*1e3
echo "error_mv = $&error_mv"

* a follower more than 20 mV off has a broken operating point
if abs(error_mv) > 20
  echo "error: VREF is $&error_mv mV from VIN at the operating point"
  quit 1
end

* voltage injection, then current injection
alterparam v_buf=1
reset
ac dec 40 1 1g
let tv = -v(VREF)/v(VFB)
set voltage_plot = $curplot
alterparam v_buf=0
alterparam i_buf=1
reset
ac dec 40 1 1g
let forward = -i(Vx3)
let ti = (1 - forward)/forward
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let last = length(loop_db) - 1
let dc_gain_db = loop_db[0]
let dc_phase = loop_phase[0]
echo "dc_gain_db = $&dc_gain_db"

* no margin is printed unless the loop is negative feedback and crosses 0 dB
if abs(dc_phase) > 10
  echo "error: loop phase at 1 Hz is $&dc_phase deg, not near 0"
  quit 1
end
if dc_gain_db <= 0
  echo "error: loop gain is below 0 dB at 1 Hz"
  quit 1
end
if loop_db[last] >= 0
  echo "error: loop gain never falls through 0 dB"
  quit 1
end

meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_at_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end

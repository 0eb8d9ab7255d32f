
.include bench/loop_rig.inc
.param v_ptat=0 i_ptat=0 v_ctat=0 i_ctat=0 v_buf=0 i_buf=0 v_1v0=0 i_1v0=0 en1v0=1

.control
op
let core_ua = -i(Vdd)*1e6
echo "core_ua = $&core_ua"
if core_ua < 5
  echo "bufloop1v0: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
let error_mv = (v(VREF1V0) - 5/3*v(VTAP))*1e3
echo "error_mv = $&error_mv"

* a gain of 5/3 more than 20 mV off has a broken operating point
if abs(error_mv) > 20
  echo "error: VREF1V0 is $&error_mv mV from 5/3 VIN at the operating point"
  quit 1
end

set voltage_source = v_1v0
set current_source = i_1v0
set probe = Vx4
set driven = TAP1V0
set probed = VFB1V0
.include bench/loopgain.inc
.endc

.end


.include bench/loop_rig.inc
.param v_ptat=0 i_ptat=0 v_ctat=0 i_ctat=0 v_buf=0 i_buf=0 v_1v0=0 i_1v0=0 en1v0=0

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

set voltage_source = v_buf
set current_source = i_buf
set probe = Vx3
set driven = VREF
set probed = VFB
.include bench/loopgain.inc
.endc

.end

Crabgap line1v0: VREF1V0 change from 1.14 to 1.32 V at 27 C
.param en1v0=1
.include bench/analog_rig.inc

.control
save v(VREF1V0) i(Vdd)
dc Vdd 1.14 1.32 0.01
let icore_min = vecmin(-i(Vdd)*1e6)
echo "core_ua = $&icore_min"
if icore_min < 5
  echo "line1v0: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
let vout_min = vecmin(v(VREF1V0))
if vout_min < 0.9
  echo "line1v0: VREF1V0 is off or far from 1 V: $&vout_min V"
  echo "no row figure while the second output is off"
  quit 0
end
let delta_mv = 1000*(vecmax(v(VREF1V0)) - vecmin(v(VREF1V0)))
echo "delta_mv = $&delta_mv"
.endc
.end

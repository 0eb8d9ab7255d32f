Crabgap line: VREF change from 1.14 to 1.32 V at 27 C
.param en1v0=0
.include bench/analog_rig.inc

.control
save v(VREF) i(Vdd)
dc Vdd 1.14 1.32 0.01
let icore_min = vecmin(-i(Vdd)*1e6)
echo "core_ua = $&icore_min"
if icore_min < 5
  echo "line: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
let delta_mv = 1000*(vecmax(v(VREF)) - vecmin(v(VREF)))
echo "delta_mv = $&delta_mv"
.endc
.end

Crabgap tc1v0: box temperature coefficient of VREF1V0 over 0 to 85 C at mid codes
.param en1v0=1
.include bench/analog_rig.inc

.control
save v(VREF) v(VREF1V0) i(Vdd)
dc temp 0 85 5
let icore_min = vecmin(-i(Vdd)*1e6)
echo "core_ua = $&icore_min"
if icore_min < 5
  echo "tc1v0: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
let vout_min = vecmin(v(VREF1V0))
if vout_min < 0.9
  echo "tc1v0: VREF1V0 is off or far from 1 V: $&vout_min V"
  echo "no row figure while the second output is off"
  quit 0
end

let vref1v0_0c_mv = 1000*v(VREF1V0)[0]
let vref1v0_85c_mv = 1000*v(VREF1V0)[17]
let gain_27c = v(VREF1V0)[5]/v(VREF)[5]
let box_ppm = (vecmax(v(VREF1V0)) - vecmin(v(VREF1V0)))/1.0/85*1e6
echo "vref1v0_0c_mv = $&vref1v0_0c_mv"
echo "vref1v0_85c_mv = $&vref1v0_85c_mv"
echo "gain_27c = $&gain_27c"
echo "box_ppm = $&box_ppm"
.endc
.end

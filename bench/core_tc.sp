Crabgap core tc: box temperature coefficient of VREF over 0 to 85 C at mid code, core drawn
* The configuration of the drawn core lists only crabgap_core, so the other leaves come from here.
.include circuit/crabgap_ota.spice
.include circuit/crabgap_startup.spice
.include circuit/crabgap_trim.spice
.include circuit/crabgap_buf.spice
.include circuit/crabgap_buf1v0.spice
.param en1v0=0
.include bench/analog_rig.inc

.control
save v(VREF) i(Vdd) v(xdut.VB) v(xdut.xcore.VE2) v(xdut.VC) v(xdut.T31)
dc temp 0 85 5
let icore = -i(Vdd)*1e6
let icore_min = vecmin(icore)
echo "core_ua = $&icore_min"
if icore_min < 5
  echo "tc: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end

* DR-2: output copies against the legs, as in bench/tc.sp
let legs = (v(xdut.VB) - v(xdut.xcore.VE2))/12 + v(xdut.VC)/94
let ratio = v(xdut.T31)/57.75/legs
let copy_ratio_0c = ratio[0]
let copy_ratio_85c = ratio[17]
echo "copy_ratio_0c = $&copy_ratio_0c"
echo "copy_ratio_85c = $&copy_ratio_85c"

let vref_0c_mv = 1000*v(VREF)[0]
let vref_85c_mv = 1000*v(VREF)[17]
let box_ppm = (vecmax(v(VREF)) - vecmin(v(VREF)))/0.6/85*1e6
echo "vref_0c_mv = $&vref_0c_mv"
echo "vref_85c_mv = $&vref_85c_mv"
echo "box_ppm = $&box_ppm"
.endc
.end

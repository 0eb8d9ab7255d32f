Crabgap noise: VREF noise from 10 Hz to 100 kHz, estimated from .noise
.param en1v0=0
.include bench/analog_rig.inc

.control
op
let icore = -i(Vdd)*1e6
echo "core_ua = $&icore"
if icore < 5
  echo "noise: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
noise v(VREF) Vdd dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end

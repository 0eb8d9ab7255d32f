Crabgap tc curve: VREF against temperature at mid code, written for the datasheet plot
.param en1v0=0
.include bench/analog_rig.inc

.control
save v(VREF) i(Vdd)
dc temp 0 85 1
let icore = -i(Vdd)*1e6
let icore_min = vecmin(icore)
echo "core_ua = $&icore_min"
let vref_mv = 1000*v(VREF)
wrdata tc_curve.dat vref_mv
.endc
.end

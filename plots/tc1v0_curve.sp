Crabgap tc1v0 curve: VREF1V0 against temperature at mid codes, written for the datasheet plot
.param en1v0=1
.include bench/analog_rig.inc

.control
save v(VREF1V0) i(Vdd)
dc temp 0 85 1
let icore = -i(Vdd)*1e6
let icore_min = vecmin(icore)
echo "core_ua = $&icore_min"
let vref1v0_mv = 1000*v(VREF1V0)
wrdata tc1v0_curve.dat vref1v0_mv
.endc
.end

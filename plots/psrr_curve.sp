Crabgap psrr curve: supply rejection at VREF from 100 Hz to 10 MHz, 5 pF load
.param en1v0=0
.include bench/analog_rig.inc

.control
op
let icore = -i(Vdd)*1e6
echo "core_ua = $&icore"
ac dec 20 100 10meg
let rejection = -vdb(VREF)
wrdata psrr_curve.dat rejection
.endc
.end

Crabgap psrr1v0: supply rejection at VREF1V0 at 10 kHz, 5 pF load
.param en1v0=1
.include bench/analog_rig.inc

.control
op
let icore = -i(Vdd)*1e6
echo "core_ua = $&icore"
if icore < 5
  echo "psrr1v0: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
let vout = v(VREF1V0)
if vout < 0.9
  echo "psrr1v0: VREF1V0 is off or far from 1 V: $&vout V"
  echo "no row figure while the second output is off"
  quit 0
end
ac dec 20 100 10meg
let rejection = -vdb(VREF1V0)
meas ac psrr_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
.endc
.end

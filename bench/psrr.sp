Crabgap psrr: supply rejection at VREF at 10 kHz, 5 pF load
.param en1v0=0
.include bench/analog_rig.inc

.control
op
let icore = -i(Vdd)*1e6
echo "core_ua = $&icore"
if icore < 5
  echo "psrr: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
ac dec 20 100 10meg
let rejection = -vdb(VREF)
meas ac psrr_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
.endc
.end

Crabgap core loops: phase margins of the PTAT and CTAT loops

.include bench/loop_rig.inc
.param ac_ptat=1 ac_ctat=0 ac_buf=0

.control
op
let icore = -i(Vdd)*1e6
echo "core_ua = $&icore"
if icore < 5
  echo "coreloop: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
ac dec 40 1k 1g
let tp = -v(VB)/v(INP1)
let tpdb = vdb(tp)
meas ac ptat_ugf when tpdb=0 fall=1
let tpph = 180/PI*cph(tp)
meas ac ptat_phase find tpph at=ptat_ugf
let ptat_pm = 180 + ptat_phase
let ptat_ugf_mhz = ptat_ugf/1e6
echo "ptat_pm_deg = $&ptat_pm"
echo "ptat_ugf_mhz = $&ptat_ugf_mhz"
alterparam ac_ptat=0
alterparam ac_ctat=1
reset
op
ac dec 40 1k 1g
let tc = -v(VC)/v(INP2)
let tcdb = vdb(tc)
meas ac ctat_ugf when tcdb=0 fall=1
let tcph = 180/PI*cph(tc)
meas ac ctat_phase find tcph at=ctat_ugf
let ctat_pm = 180 + ctat_phase
let ctat_ugf_mhz = ctat_ugf/1e6
echo "ctat_pm_deg = $&ctat_pm"
echo "ctat_ugf_mhz = $&ctat_ugf_mhz"
.endc
.end


.include bench/loop_rig.inc
.param v_ptat=0 i_ptat=0 v_ctat=0 i_ctat=0 v_buf=0 i_buf=0 v_1v0=0 i_1v0=0 en1v0=0

.control
op
let icore = -i(Vdd)*1e6
echo "core_ua = $&icore"
if icore < 5
  echo "coreloop: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end

* PTAT loop at OTA1's output: voltage injection, then current injection
alterparam v_ptat=1
reset
ac dec 40 1 1g
let tv = -v(GPO)/v(GP)
set ptat_voltage = $curplot
alterparam v_ptat=0
alterparam i_ptat=1
reset
ac dec 40 1 1g
let forward = -i(Vx1)
let ti = (1 - forward)/forward
let tv = {$ptat_voltage}.tv
let tp = (tv*ti - 1)/(tv + ti + 2)
let tpdb = db(tp)
let tpph = 180/PI*cph(tp)
let ptat_dc_db = tpdb[0]
let ptat_dc_phase = tpph[0]
echo "ptat_dc_db = $&ptat_dc_db"
if abs(ptat_dc_phase) > 10 | ptat_dc_db <= 0
  echo "error: PTAT loop is not negative feedback above 0 dB at 1 Hz (phase $&ptat_dc_phase deg)"
  quit 1
end
meas ac ptat_ugf when tpdb=0 fall=1
meas ac ptat_phase find tpph at=ptat_ugf
let ptat_pm = 180 + ptat_phase
let ptat_ugf_mhz = ptat_ugf/1e6
echo "ptat_pm_deg = $&ptat_pm"
echo "ptat_ugf_mhz = $&ptat_ugf_mhz"

* CTAT loop at OTA2's input, the same way
alterparam i_ptat=0
alterparam v_ctat=1
reset
ac dec 40 1 1g
let tv = -v(VC)/v(INP2)
set ctat_voltage = $curplot
alterparam v_ctat=0
alterparam i_ctat=1
reset
ac dec 40 1 1g
let forward = -i(Vx2)
let ti = (1 - forward)/forward
let tv = {$ctat_voltage}.tv
let tc = (tv*ti - 1)/(tv + ti + 2)
let tcdb = db(tc)
let tcph = 180/PI*cph(tc)
let ctat_dc_db = tcdb[0]
let ctat_dc_phase = tcph[0]
echo "ctat_dc_db = $&ctat_dc_db"
if abs(ctat_dc_phase) > 10 | ctat_dc_db <= 0
  echo "error: CTAT loop is not negative feedback above 0 dB at 1 Hz (phase $&ctat_dc_phase deg)"
  quit 1
end
meas ac ctat_ugf when tcdb=0 fall=1
meas ac ctat_phase find tcph at=ctat_ugf
let ctat_pm = 180 + ctat_phase
let ctat_ugf_mhz = ctat_ugf/1e6
echo "ctat_pm_deg = $&ctat_pm"
echo "ctat_ugf_mhz = $&ctat_ugf_mhz"
.endc
.end

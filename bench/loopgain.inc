* Loop gain and phase margin by double injection, inside a .control block that has set
* voltage_source and current_source (the AC parameters), probe (the series source), and
* driven and probed (the nodes on either side of it)
* voltage injection, then current injection
alterparam $voltage_source=1
reset
ac dec 40 1 1g
let tv = -v($driven)/v($probed)
set voltage_plot = $curplot
alterparam $voltage_source=0
alterparam $current_source=1
reset
ac dec 40 1 1g
let forward = -i($probe)
let ti = (1 - forward)/forward
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let last = length(loop_db) - 1
let dc_gain_db = loop_db[0]
let dc_phase = loop_phase[0]
echo "dc_gain_db = $&dc_gain_db"

* no margin is printed unless the loop is negative feedback and crosses 0 dB
if abs(dc_phase) > 10
  echo "error: loop phase at 1 Hz is $&dc_phase deg, not near 0"
  quit 1
end
if dc_gain_db <= 0
  echo "error: loop gain is below 0 dB at 1 Hz"
  quit 1
end
if loop_db[last] >= 0
  echo "error: loop gain never falls through 0 dB"
  quit 1
end

meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_at_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

Crabgap tc_split: box temperature coefficient at mid code, controls driven from VDDD
.include circuit/crabgap_analog.spice

* as analog_rig.inc, but EN and TRIM4 come from the sequencer's supply
Vdd vdda 0 DC {vdd} AC 1
Ven en_src 0 {vddd}
Rin_en en_src en 1k
Vlow low 0 0
Rin_kick low kick 1k
Rin_pre low pre 1k
Rt0 low t0 1k
Rt1 low t1 1k
Rt2 low t2 1k
Rt3 low t3 1k
Rt4 en_src t4 1k
Rf0 low f0 1k
Rf1 low f1 1k
Rf2 en_src f2 1k
XDUT vdda 0 en kick pre t0 t1 t2 t3 t4 VREF ALIVE low f0 f1 f2 VREF1V0 crabgap_analog
CL VREF 0 5p
CL1V0 VREF1V0 0 5p

.nodeset v(xdut.GP)={vdd-0.49} v(xdut.GC)={vdd-0.49} v(xdut.GCZ)={vdd-0.49} v(xdut.GCAS)={vdd-0.63}
.nodeset v(xdut.VA)=0.65 v(xdut.VB)=0.65 v(xdut.VC)=0.65 v(xdut.T31)=0.64 v(VREF)=0.6 v(xdut.VTAP)=0.6
* rshunt 1e12 (0.6 pA at 0.6 V on each node) keeps the operating point of mismatch samples
* whose inner nodes gmin stepping left singular (doc/design_notes.rst)
.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(VREF) i(Vdd) v(vdda) v(xdut.EN) v(xdut.EN_N)
dc temp 0 85 5
let icore = -i(Vdd)*1e6
let icore_min = vecmin(icore)
let icore_max = vecmax(icore)
echo "core_ua = $&icore_min"
echo "core_max_ua = $&icore_max"
if icore_min < 5
  echo "tc_split: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end

* the re-driven controls must reach the VDDA rails
let en_low_v = vecmax(v(vdda) - v(xdut.EN))
let en_n_high_v = vecmax(v(xdut.EN_N))
echo "en_drop_v = $&en_low_v"
echo "en_n_max_v = $&en_n_high_v"

let vref_0c_mv = 1000*v(VREF)[0]
let vref_85c_mv = 1000*v(VREF)[17]
let box_ppm = (vecmax(v(VREF)) - vecmin(v(VREF)))/0.6/85*1e6
echo "vref_0c_mv = $&vref_0c_mv"
echo "vref_85c_mv = $&vref_85c_mv"
echo "box_ppm = $&box_ppm"
.endc
.end

* crabgap_analog as the DC, AC and noise benches drive it: controls at their levels
* after READY (EN high, KICK and PRE low), mid codes 16 and 4, all through 1 kOhm, 5 pF on
* each output. The deck sets en1v0 to 1 for the second output's benches, else to 0.
.include circuit/crabgap_analog.spice

Vdd vdda 0 DC {vdd} AC 1
Ven en_src 0 {vdd}
Rin_en en_src en 1k
Vlow low 0 0
Rin_kick low kick 1k
Rin_pre low pre 1k
Rt0 low t0 1k
Rt1 low t1 1k
Rt2 low t2 1k
Rt3 low t3 1k
Rt4 en_src t4 1k
Ven1v0 en1v0_src 0 {en1v0*vdd}
Rin_en1v0 en1v0_src en1v0 1k
Rf0 low f0 1k
Rf1 low f1 1k
Rf2 en_src f2 1k
XDUT vdda 0 en kick pre t0 t1 t2 t3 t4 VREF ALIVE en1v0 f0 f1 f2 VREF1V0 crabgap_analog
CL VREF 0 5p
CL1V0 VREF1V0 0 5p

* the self-biased core also has a zero-current state, so start the solver near the running one
.nodeset v(xdut.GP)={vdd-0.49} v(xdut.GC)={vdd-0.49} v(xdut.GCZ)={vdd-0.49} v(xdut.GCAS)={vdd-0.63}
.nodeset v(xdut.VA)=0.65 v(xdut.VB)=0.65 v(xdut.VC)=0.65 v(xdut.T31)=0.64 v(VREF)=0.6 v(xdut.VTAP)=0.6
.nodeset v(VREF1V0)={en1v0} v(xdut.TAP1V0)={0.6*en1v0}
* rshunt 1e12 (0.6 pA at 0.6 V on each node) keeps the operating point of mismatch samples
* whose inner nodes gmin stepping left singular (doc/design_notes.rst)
.option method=gear reltol=1e-4 rshunt=1e12

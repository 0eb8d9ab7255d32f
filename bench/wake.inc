* The whole macro woken twice beside a running crabgap_analog; the deck sets en1v0.
.include circuit/crabgap_analog.spice
.include circuit/crabgap.spice
.include build/crabgap_seq.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk_src 0 pulse(0 {vddd} 24n 1n 1n 49n 100n)
Rclk clk_src clk 1k
Vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 7u 0 7.001u {vddd} 8u {vddd} 8.001u 0)
Rpd pd_src pd 1k
CW_pd pd 0 20f  ; estimate, PD route
CW_clk clk 0 20f  ; estimate, CLK route
* trim code, 16 unless a run sets trim_code
.param trim_code=16
Vlow low 0 0
Vt0 t0_src 0 {vddd*(trim_code - 2*floor(trim_code/2))}
Vt1 t1_src 0 {vddd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vt2 t2_src 0 {vddd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vt3 t3_src 0 {vddd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Vt4 t4_src 0 {vddd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
* second output, on where the deck sets en1v0 to 1, fine code 4
Ven1v0 en1v0_src 0 {en1v0*vddd}
Ren1v0 en1v0_src en1v0 1k
Rf0 low f0 1k
Rf1 low f1 1k
Rf2 vddd f2 1k
XDUT vdda vddd 0 pd clk t0 t1 t2 t3 t4 VREF READY en1v0 f0 f1 f2 VREF1V0 crabgap
CL VREF 0 5p
CL1V0 VREF1V0 0 5p
CR READY 0 10f

* reference: the same analog part, running
Vdda_ref vdda_ref 0 {vdd}
Rref_en vdda_ref ref_en_in 1k
Rref_kick low ref_kick 1k
Rref_pre low ref_pre 1k
Vref_en1v0 ref_en1v0_src 0 {en1v0*vdd}
Rref_en1v0 ref_en1v0_src ref_en1v0 1k
XREF vdda_ref 0 ref_en_in ref_kick ref_pre t0 t1 t2 t3 t4 VREF_REF ALIVE_REF ref_en1v0 f0 f1 f2 VREF1V0_REF
+ crabgap_analog
CLR VREF_REF 0 5p
CLR1V0 VREF1V0_REF 0 5p
.nodeset v(xref.GP)={vdd-0.49} v(xref.GC)={vdd-0.49} v(xref.GCZ)={vdd-0.49} v(xref.GCAS)={vdd-0.63}
.nodeset v(xref.VA)=0.63 v(xref.VB)=0.63 v(xref.VC)=0.63 v(xref.T31)=0.64 v(VREF_REF)=0.6 v(xref.VTAP)=0.6
.nodeset v(VREF1V0_REF)={en1v0} v(xref.TAP1V0)={0.6*en1v0}

* KLU ran this bench 28% faster than the default solver with the same figures to five digits.
* vntol 1e-7 and rshunt 1e12 (0.6 pA at 0.6 V on each node): without them the runs at codes 0
* and 31 stopped on "timestep too small" at a clock edge or at an npn as the core started
* (doc/design_notes.rst, Trim codes 0 and 31 at ss_cold and ff_hot).
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-7 klu rshunt=1e12

Crabgap wake curve: the first wake of the whole macro with EN1V0 at 1, both outputs and the sequencer outputs written for the datasheet plot
.include circuit/crabgap_analog.spice
.include circuit/crabgap.spice
.include build/crabgap_seq.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk_src 0 pulse(0 {vddd} 24n 1n 1n 49n 100n)
Rclk clk_src clk 1k
Vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
Rpd pd_src pd 1k
CW_pd pd 0 20f  ; estimate, PD route
CW_clk clk 0 20f  ; estimate, CLK route
Ven1v0 en1v0_src 0 {vddd}
Ren1v0 en1v0_src en1v0 1k

* codes 16 and 4
Vlow low 0 0
Rt0 low t0 1k
Rt1 low t1 1k
Rt2 low t2 1k
Rt3 low t3 1k
Rt4 vddd t4 1k
Rf0 low f0 1k
Rf1 low f1 1k
Rf2 vddd f2 1k

XDUT vdda vddd 0 pd clk t0 t1 t2 t3 t4 VREF READY en1v0 f0 f1 f2 VREF1V0 crabgap
CL VREF 0 5p
CL1V0 VREF1V0 0 5p
CR READY 0 10f

* the wake bench's options (bench/wake.tcl)
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-7 klu rshunt=1e12

.control
save v(VREF) v(VREF1V0) v(READY) v(xdut.KICK) v(xdut.PRE) v(xdut.ALIVE)
tran 2n 6u
let ready_v = v(READY)
meas tran ready_at when ready_v=0.6 rise=1
wrdata wake_curve.dat v(VREF) v(xdut.KICK) v(xdut.PRE) v(READY) v(VREF1V0)
.endc
.end

Crabgap wake curve: the first wake of the whole macro with EN1V0 at 1, both outputs and the sequencer outputs written for the datasheet plot
.param en1v0=1
.include bench/wake.inc

.control
save v(VREF) v(VREF1V0) v(READY) v(xdut.KICK) v(xdut.PRE) v(xdut.ALIVE)
tran 2n 6u
let ready_v = v(READY)
meas tran ready_at when ready_v=0.6 rise=1
wrdata wake_curve.dat v(VREF) v(xdut.KICK) v(xdut.PRE) v(READY) v(VREF1V0)
.endc
.end

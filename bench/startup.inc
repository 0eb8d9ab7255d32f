.include circuit/crabgap_analog.spice
.include circuit/crabgap.spice
.include build/crabgap_seq.spice

* every node starts at zero (uic); PD follows VDDD up, so it is high while the supplies ramp
Vdda vdda 0 pwl(0 0 5u {vdd})
Vddd vddd 0 pwl(0 0 5u {vddd})
Vpd pd_src 0 pwl(0 0 5u {vddd} 6u {vddd} 6.001u 0)
Rpd pd_src pd 1k
Vlow low 0 0
Rclk low clk 1k
Rt0 low t0 1k
Rt1 low t1 1k
Rt2 low t2 1k
Rt3 low t3 1k
Rt4 vddd t4 1k
Rf0 low f0 1k
Rf1 low f1 1k
Rf2 vddd f2 1k
XDUT vdda vddd 0 pd clk t0 t1 t2 t3 t4 VREF READY low f0 f1 f2 VREF1V0 crabgap
CL VREF 0 5p
CL1V0 VREF1V0 0 5p
CR READY 0 10f

* rshunt 1e12 as in the wake deck: with the npn dummies left out of the extracted core, ss_cold
* stopped again on "timestep too small" at an npn of Q2 as the core turned on
.option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12
.control
save v(VREF) v(xdut.ALIVE) v(xdut.KICK) i(Vdda)
* 10 ns step limit: without it the drawn start-up block stopped on "timestep too small" at ss_cold
* as the core turned on, while small changes of its wiring passed (doc/design_notes.rst)
tran 20n 26u 0 10n uic
let ia = -i(Vdda)*1e6
meas tran core_ua avg ia from=25.5u to=26u
meas tran kick_max max v(xdut.KICK) from=6u to=26u
meas tran alive_end find v(xdut.ALIVE) at=26u
echo "core_ua = $&core_ua"
echo "kick_max_v = $&kick_max"
if core_ua < 10 | alive_end < 0.6
  echo "startup: core not running 20 us after PD fell"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
meas tran vref_end find v(VREF) at=26u
let vref_mv = 1000*vref_end
echo "vref_mv = $&vref_mv"
.endc
.end

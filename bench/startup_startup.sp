Crabgap start-up: VREF 20 us after PD falls with no clock, start-up block drawn
* The configuration lists only this block, so the other leaves come from here (the core as drawn).
.include build/layout/crabgap_core.pex.spice
.include circuit/crabgap_ota.spice
.include circuit/crabgap_trim.spice
.include circuit/crabgap_buf.spice
.include circuit/crabgap_buf1v0.spice
.include circuit/crabgap_analog.spice

* With no clock the sequencer only inverts PD and holds KICK and PRE in reset, so its outputs
* are sources here and its transistors are left out. bench/startup.sp keeps the whole macro.

* supplies from 0 V, every node at zero (uic)
Vdda vdda 0 pwl(0 0 5u {vdd})
Vddd vddd 0 pwl(0 0 5u {vddd})

* sequencer outputs: EN_IN is PD inverted (PD follows VDDD up and falls at 6 us)
Ven en_src 0 pwl(0 0 6u 0 6.001u {vddd})
Ren en_src en_in 1k
Vlow low 0 0
Rkick low kick_in 1k
Rpre low pre_in 1k
Ren1v0 low en1v0_in 1k

* codes 16 and 4
Rt0 low t0 1k
Rt1 low t1 1k
Rt2 low t2 1k
Rt3 low t3 1k
Rt4 vddd t4 1k
Rf0 low f0 1k
Rf1 low f1 1k
Rf2 vddd f2 1k

XDUT vdda 0 en_in kick_in pre_in t0 t1 t2 t3 t4 VREF alive en1v0_in f0 f1 f2 VREF1V0 crabgap_analog
CW_ALIVE alive 0 10f  ; estimate, as in crabgap
CL VREF 0 5p
CL1V0 VREF1V0 0 5p

* rshunt 1e12 as in the wake deck: with the npn dummies left out of the extracted core, ss_cold
* stopped on "timestep too small" at an npn of Q2 as the core turned on
.option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12
.control
save v(VREF) v(alive) v(xdut.KICK) i(Vdda)
* 10 ns step limit: without it the drawn start-up block stopped on "timestep too small" at
* ss_cold as the core turned on (doc/design_notes.rst)
tran 20n 26u 0 10n uic
let ia = -i(Vdda)*1e6
meas tran core_ua avg ia from=25.5u to=26u
meas tran kick_max max v(xdut.KICK) from=6u to=26u
meas tran alive_end find v(alive) at=26u
echo "core_ua = $&core_ua"

* KICK as the start-up block sees it, after the VDDA re-driver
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

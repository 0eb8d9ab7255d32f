Crabgap startup_forced: supply ramp from 0 V with KICK and PRE held high from the start, no clock
.include circuit/crabgap_analog.spice
.include build/crabgap_seq.spice

* The sequencer gives EN from PD as in crabgap, but its KICK and PRE outputs are left open.
* KICK_IN and PRE_IN are held high from VDDD through 1 kOhm for the whole run, as if both
* flops were stuck set with neither PD nor the clock to clear them. PRE then hands VREF to
* the precharge divider (VDDA/2), so the core is judged at its mid tap T16, the buffer's input.
Vdda vdda 0 pwl(0 0 5u {vdd})
Vddd vddd 0 pwl(0 0 5u {vddd})
Vpd pd_src 0 pwl(0 0 5u {vddd} 6u {vddd} 6.001u 0)
Rpd pd_src pd 1k
Vlow low 0 0
Rclk low clk 1k
Rkick vddd kick_in 1k
Rpre vddd pre_in 1k
Rt0 low t0 1k
Rt1 low t1 1k
Rt2 low t2 1k
Rt3 low t3 1k
Rt4 vddd t4 1k
Rf0 low f0 1k
Rf1 low f1 1k
Rf2 vddd f2 1k
XSEQ clk pd alive low en kick_seq pre_seq ready en1v0_on vddd 0 crabgap_seq
XDUT vdda 0 en kick_in pre_in t0 t1 t2 t3 t4 VREF alive en1v0_on f0 f1 f2 VREF1V0 crabgap_analog
CW_ALIVE alive 0 10f  ; estimate, as in crabgap
CL VREF 0 5p
CL1V0 VREF1V0 0 5p
CR ready 0 10f

.option method=gear reltol=1e-4 abstol=1e-11
.control
save v(VREF) v(alive) v(xdut.KICK) v(xdut.PRE) v(xdut.T16) i(Vdda)
tran 20n 26u uic
let ia = -i(Vdda)*1e6
meas tran core_ua avg ia from=25.5u to=26u
meas tran alive_end find v(alive) at=26u
meas tran kick_end find v(xdut.KICK) at=26u
meas tran pre_end find v(xdut.PRE) at=26u
meas tran tap_end find v(xdut.T16) at=26u
meas tran vref_end find v(VREF) at=26u
meas tran vref_peak max v(VREF) from=0 to=26u
let tap_mv = 1000*tap_end
let vref_20us_mv = 1000*vref_end
let peak_vref_mv = 1000*vref_peak
echo "core_ua = $&core_ua"
echo "alive_v = $&alive_end"
echo "kick_v = $&kick_end"
echo "pre_v = $&pre_end"
echo "vref_20us_mv = $&vref_20us_mv"
echo "peak_vref_mv = $&peak_vref_mv"
if core_ua < 10 | alive_end < 0.6
  echo "startup_forced: core not running 20 us after PD fell"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
echo "tap_mv = $&tap_mv"
.endc
.end

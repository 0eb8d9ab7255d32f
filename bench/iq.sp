Crabgap iq: supply currents in power-down and when enabled, from one transient
.include circuit/crabgap_analog.spice
.include circuit/crabgap.spice
.include build/crabgap_seq.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk_src 0 pulse(0 {vddd} 24n 1n 1n 49n 100n)
Rclk clk_src clk 1k
Vpd pd_src 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
Rpd pd_src pd 1k
CW_pd pd 0 20f  ; estimate, PD route
CW_clk clk 0 20f  ; estimate, CLK route
Vlow low 0 0
Rt0 low t0 1k
Rt1 low t1 1k
Rt2 low t2 1k
Rt3 low t3 1k
Rt4 vddd t4 1k
* EN1V0 at 1 through the power-down, where supply_current_pd is judged, and at 0 before
* PD falls, since supply_current_on is judged with the second output off
Ven1v0 en1v0_src 0 pwl(0 {vddd} 1.85u {vddd} 1.851u 0)
Ren1v0 en1v0_src en1v0 1k
Rf0 low f0 1k
Rf1 low f1 1k
Rf2 vddd f2 1k
XDUT vdda vddd 0 pd clk t0 t1 t2 t3 t4 VREF READY en1v0 f0 f1 f2 VREF1V0 crabgap
CL VREF 0 5p
CL1V0 VREF1V0 0 5p
CR READY 0 10f

.option method=gear reltol=1e-4 abstol=1e-11
.control
save v(READY) v(xdut.ALIVE) i(Vdda) i(Vddd)
tran 2n 9u
let ia = -i(Vdda)
let id = -i(Vddd)
meas tran pd_a avg ia from=1u to=1.8u
meas tran on_a avg ia from=8u to=9u
meas tran on_d avg id from=8u to=9u
meas tran alive_end find v(xdut.ALIVE) at=8.9u
let core_ua = on_a*1e6
echo "core_ua = $&core_ua"
if core_ua < 10 | alive_end < 0.6
  echo "iq: core not running"
  echo "no row figure while the core is not running (DR-4)"
  quit 0
end
meas tran ready_at when v(READY)=0.6 rise=1
if ready_at > 8u
  echo "iq: READY rose after the start of the on-current window"
  echo "no row figure: the on-current window must follow READY"
  quit 0
end
let pd_na = pd_a*1e9
let seq_ua = on_d*1e6
let on_ua = (on_a + on_d)*1e6
echo "seq_ua = $&seq_ua"
echo "pd_na = $&pd_na"
echo "on_ua = $&on_ua"
.endc
.end

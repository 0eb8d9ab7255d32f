crabgap_buf wake with precharge, then a 20 mV input step

* power-down until 1 us, PRE from 1.6 to 2.4 us, VIN step at 5 us
vdda vdda 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 1k
venn en_n_source 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
renn en_n_source en_n 1k
vpre pre_source 0 pwl(0 0 1.6u 0 1.61u {vdd} 2.4u {vdd} 2.41u 0)
rpre pre_source pre 1k
vpren pre_n_source 0 pwl(0 {vdd} 1.6u {vdd} 1.61u 0 2.4u 0 2.41u {vdd})
rpren pre_n_source pre_n 1k

* trim tap stand-in, low in power-down and rising with the core
vin vin_source 0 pwl(0 0 1u 0 2u 0.6 5u 0.6 5.01u 0.62)
rin vin_source vin 10k

* stand-in for the core's 1 uA PTAT copy, zero while EN is low
ibias 0 ib pwl(0 0 1u 0 1.5u 1u)

xbuf vdda 0 vin vref vref ib en en_n pre pre_n crabgap_buf
cload vref 0 5p

* tight reltol because the step is judged to 0.1 mV
.option method=gear reltol=1e-5
.tran 2n 7u

.control
run
let supply = -i(vdda)
meas tran pd_current avg supply from=0.2u to=0.95u
meas tran on_current avg supply from=6.5u to=6.95u
meas tran vref_pre_end find v(vref) at=2.4u
meas tran vref_before_step find v(vref) at=4.95u
meas tran vref_final find v(vref) at=6.95u

* last exits from 0.5% of VREF (wake) and 0.5% of the step
let wake_error = abs(v(vref) - vref_before_step)
meas tran wake_exit when wake_error=3e-3 cross=last from=1u to=4.95u
let step_error = abs(v(vref) - vref_final)
meas tran step_exit when step_error=0.1e-3 cross=last from=5u to=6.95u

let pd_na = pd_current*1e9
let on_ua = on_current*1e6
let pre_mv = vref_pre_end*1e3
let pre_error_mv = (vref_pre_end - vref_before_step)*1e3
let wake_settle_us = (wake_exit - 1u)*1e6
let step_settle_us = (step_exit - 5u)*1e6
echo "pd_na = $&pd_na"
echo "on_ua = $&on_ua"
echo "pre_mv = $&pre_mv"
echo "pre_error_mv = $&pre_error_mv"
echo "wake_settle_us = $&wake_settle_us"
echo "step_settle_us = $&step_settle_us"
.endc

.end

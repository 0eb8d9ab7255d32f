Trim selector settling, leakage and code map
* An rppd string with an ideal current source stands in for the core's R3.
.param istring=5u

VDDA vdda 0 {vdd}
ISTR vdda T31 dc {istring} pwl(0 0 200n 0 210n {istring})

* string, 0.92 R3 below T0 then 31 steps of 0.005 R3
XRB1 T0 S1 0 rppd w=0.5u l=26.9u
XRB2 S1 S2 0 rppd w=0.5u l=26.9u
XRB3 S2 S3 0 rppd w=0.5u l=26.9u
XRB4 S3 S4 0 rppd w=0.5u l=26.9u
XRB5 S4 S5 0 rppd w=0.5u l=26.9u
XRB6 S5 S6 0 rppd w=0.5u l=26.9u
XRB7 S6 S7 0 rppd w=0.5u l=26.9u
XRB8 S7 0 0 rppd w=0.5u l=26.9u
XR1 T1 T0 0 rppd w=0.5u l=0.906u
XR2 T2 T1 0 rppd w=0.5u l=0.906u
XR3 T3 T2 0 rppd w=0.5u l=0.906u
XR4 T4 T3 0 rppd w=0.5u l=0.906u
XR5 T5 T4 0 rppd w=0.5u l=0.906u
XR6 T6 T5 0 rppd w=0.5u l=0.906u
XR7 T7 T6 0 rppd w=0.5u l=0.906u
XR8 T8 T7 0 rppd w=0.5u l=0.906u
XR9 T9 T8 0 rppd w=0.5u l=0.906u
XR10 T10 T9 0 rppd w=0.5u l=0.906u
XR11 T11 T10 0 rppd w=0.5u l=0.906u
XR12 T12 T11 0 rppd w=0.5u l=0.906u
XR13 T13 T12 0 rppd w=0.5u l=0.906u
XR14 T14 T13 0 rppd w=0.5u l=0.906u
XR15 T15 T14 0 rppd w=0.5u l=0.906u
XR16 T16 T15 0 rppd w=0.5u l=0.906u
XR17 T17 T16 0 rppd w=0.5u l=0.906u
XR18 T18 T17 0 rppd w=0.5u l=0.906u
XR19 T19 T18 0 rppd w=0.5u l=0.906u
XR20 T20 T19 0 rppd w=0.5u l=0.906u
XR21 T21 T20 0 rppd w=0.5u l=0.906u
XR22 T22 T21 0 rppd w=0.5u l=0.906u
XR23 T23 T22 0 rppd w=0.5u l=0.906u
XR24 T24 T23 0 rppd w=0.5u l=0.906u
XR25 T25 T24 0 rppd w=0.5u l=0.906u
XR26 T26 T25 0 rppd w=0.5u l=0.906u
XR27 T27 T26 0 rppd w=0.5u l=0.906u
XR28 T28 T27 0 rppd w=0.5u l=0.906u
XR29 T29 T28 0 rppd w=0.5u l=0.906u
XR30 T30 T29 0 rppd w=0.5u l=0.906u
XR31 T31 T30 0 rppd w=0.5u l=0.906u

* tap routing from the core, estimate
CW0 T0 0 2f
CW1 T1 0 2f
CW2 T2 0 2f
CW3 T3 0 2f
CW4 T4 0 2f
CW5 T5 0 2f
CW6 T6 0 2f
CW7 T7 0 2f
CW8 T8 0 2f
CW9 T9 0 2f
CW10 T10 0 2f
CW11 T11 0 2f
CW12 T12 0 2f
CW13 T13 0 2f
CW14 T14 0 2f
CW15 T15 0 2f
CW16 T16 0 2f
CW17 T17 0 2f
CW18 T18 0 2f
CW19 T19 0 2f
CW20 T20 0 2f
CW21 T21 0 2f
CW22 T22 0 2f
CW23 T23 0 2f
CW24 T24 0 2f
CW25 T25 0 2f
CW26 T26 0 2f
CW27 T27 0 2f
CW28 T28 0 2f
CW29 T29 0 2f
CW30 T30 0 2f
CW31 T31 0 2f

* code bits from the VDDD domain, through 1 kOhm, set from the control loop
VHIGH high 0 {vddd}
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
RB0 b0 TRIM0 1k
RB1 b1 TRIM1 1k
RB2 b2 TRIM2 1k
RB3 b3 TRIM3 1k
RB4 b4 TRIM4 1k

* selector on the string, own supply branch, buffer gate as load
VQ vdda vq 0
XDUT vq 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 crabgap_trim
CGATE VTAP 0 50f

* second selector, every tap stepped through the source impedance of T31 (1.075 R3)
VSTEP vs 0 pwl(0 0 210n 0 211n 0.6)
RS0 vs U0 129k
RS1 vs U1 129k
RS2 vs U2 129k
RS3 vs U3 129k
RS4 vs U4 129k
RS5 vs U5 129k
RS6 vs U6 129k
RS7 vs U7 129k
RS8 vs U8 129k
RS9 vs U9 129k
RS10 vs U10 129k
RS11 vs U11 129k
RS12 vs U12 129k
RS13 vs U13 129k
RS14 vs U14 129k
RS15 vs U15 129k
RS16 vs U16 129k
RS17 vs U17 129k
RS18 vs U18 129k
RS19 vs U19 129k
RS20 vs U20 129k
RS21 vs U21 129k
RS22 vs U22 129k
RS23 vs U23 129k
RS24 vs U24 129k
RS25 vs U25 129k
RS26 vs U26 129k
RS27 vs U27 129k
RS28 vs U28 129k
RS29 vs U29 129k
RS30 vs U30 129k
RS31 vs U31 129k
XSTEP vdda 0 U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 crabgap_trim
CSTEP VOUT 0 50f

.option method=gear reltol=1e-4
.control
* accumulators live in the const plot, so they must exist before the first analysis
let high = 0
let wrong = 0
let leak = 0
let settle = 0
let lag = 0
let iq_pd = 0
let iq = 0
let shift = 0

op
let const.high = v(high)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $code
  let bit0 = const.high*(code-2*floor(code/2))
  let bit1 = const.high*(floor(code/2)-2*floor(code/4))
  let bit2 = const.high*(floor(code/4)-2*floor(code/8))
  let bit3 = const.high*(floor(code/8)-2*floor(code/16))
  let bit4 = const.high*(floor(code/16)-2*floor(code/32))
  alter VB0 dc = $&bit0
  alter VB1 dc = $&bit1
  alter VB2 dc = $&bit2
  alter VB3 dc = $&bit3
  alter VB4 dc = $&bit4
  op
  let error = abs(v(VTAP)-v(T$code))
  let const.wrong = const.wrong + (error gt 1e-4)
  let const.leak = max(const.leak, error*1e6)
end
echo "wrong_codes = $&const.wrong"
echo "leak_uv = $&const.leak"

foreach code 0 16 31
  let code = $code
  let bit0 = const.high*(code-2*floor(code/2))
  let bit1 = const.high*(floor(code/2)-2*floor(code/4))
  let bit2 = const.high*(floor(code/4)-2*floor(code/8))
  let bit3 = const.high*(floor(code/8)-2*floor(code/16))
  let bit4 = const.high*(floor(code/16)-2*floor(code/32))
  alter VB0 dc = $&bit0
  alter VB1 dc = $&bit1
  alter VB2 dc = $&bit2
  alter VB3 dc = $&bit3
  alter VB4 dc = $&bit4
  let step = 0.552+0.003*code
  alter @VSTEP[pwl] = [ 0 0 210n 0 211n $&step ]
  tran 0.5n 0.8u
  let target = 0.552+0.003*$code
  let last = length(time)-1
  let out_error = abs(v(VOUT)/v(VOUT)[last]-1)
  let tap_error = abs(v(T$code)/v(T$code)[last]-1)
  let vtap_error = abs(v(VTAP)/v(VTAP)[last]-1)
  meas tran t_out when out_error=1e-3 cross=last
  meas tran t_tap when tap_error=1e-3 cross=last
  meas tran t_vtap when vtap_error=1e-3 cross=last
  meas tran supply_off find i(VQ) at=190n
  meas tran supply_on find i(VQ) at=0.8u
  let settle_here = (t_out-211n)*1e9
  let lag_here = (t_vtap-t_tap)*1e9
  let final = v(VOUT)[last]
  let shift_here = abs(final-target)*1e6
  echo "code $code out $&final settle_ns $&settle_here lag_ns $&lag_here iq_pd $&supply_off iq $&supply_on"
  let const.shift = max(const.shift, shift_here)
  let const.settle = max(const.settle, settle_here)
  let const.lag = max(const.lag, lag_here)
  let const.iq_pd = max(const.iq_pd, abs(supply_off)*1e9)
  let const.iq = max(const.iq, abs(supply_on)*1e9)
end
echo "settle_ns = $&const.settle"
echo "lag_ns = $&const.lag"
echo "iq_pd_na = $&const.iq_pd"
echo "iq_na = $&const.iq"
echo "shift_uv = $&const.shift"
.endc
.end

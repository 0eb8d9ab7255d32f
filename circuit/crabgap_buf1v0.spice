* Crabgap second output buffer: two-stage Miller amplifier in a gain of 5/3, with a fine tap on its feedback string

* Logic NMOS stay at minimum length because a longer lv NMOS leaks more at ff_hot. Logic PMOS get L = 0.5 um.
.subckt crabgap_buf1v0_inv A Y VDDA VSS lp=0.5u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; minimum, static load
XP Y A VDDA VDDA sg13_lv_pmos w=0.15u l={lp} ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; long for leakage
.ends crabgap_buf1v0_inv

.subckt crabgap_buf1v0_tgate A B ON ON_N VDDA VSS
XN A ON B VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; three in series, still small against the string's 120 kOhm
XP A ON_N B VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; carries 0.6 V at ss_cold, where the NMOS is near threshold
.ends crabgap_buf1v0_tgate

.subckt crabgap_buf1v0 VDDA VSS VIN VFB TAP VOUT IB EN EN_N TRIM0 TRIM1 TRIM2

* bias, IB passed on only while EN is 1 so the main buffer keeps its own
xmibn IB EN IBL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ gate line only, no DC current
xmibp IB EN_N IBL VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ same as xmibn
xmtail tail IBL tail_low VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ 2 units, 2 uA
xmsink VOUT IBL VSS VSS sg13_lv_nmos w=14u l=2u ng=7 as=6.72p ad=6.72p ps=28.96u pd=28.96u $ 7 units give 9.5 uA at a 1 V drain

* input pair, cascodes and mirror
xm1 drain1 VFB tail VSS sg13_lv_nmos w=20u l=2u ng=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ as crabgap_buf's pair, weak inversion, 40 um2 for about 1 mV offset sigma
xm2 drain2 VIN tail VSS sg13_lv_nmos w=20u l=2u ng=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ same as xm1
* The lv NMOS gives an intrinsic gain near 30 in weak inversion, which left the loop gain near 56 dB,
* so the pair is cascoded. Their gates take CASG from the bias below.
xm1c mirror CASG drain1 VSS sg13_lv_nmos w=80u l=1u ng=8 as=38.4p ad=38.4p ps=160.96u pd=160.96u $ wide for a low VGS, leaves xm1 144 mV at ss_cold
xm2c stage1 CASG drain2 VSS sg13_lv_nmos w=80u l=1u ng=8 as=38.4p ad=38.4p ps=160.96u pd=160.96u $ same as xm1c
* Cc feeds drain2, so a fast rise of VOUT pushes Cc's current into it. With the pair's 1 uA alone
* there, a 100 mV input step cut xm2c off and the output rang down to 0.91 V at tt. Each cascode
* therefore carries about 0.6 uA more than its input device. These sinks and xmcb1 return
* through xmpd2, since on their own the cascodes and xmcb1 leaked 22 nA in power-down at ff_hot.
xmx1 drain1 IBL tail_low VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ 0.57 uA at tt, 64 um2 for offset
xmx2 drain2 IBL tail_low VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ same as xmx1
xm3 mirror mirror VDDA VDDA sg13_lv_pmos w=24u l=4u ng=4 as=11.52p ad=11.52p ps=48.96u pd=48.96u $ 96 um2, since it carries the cascodes' extra current into the offset
xm4 stage1 mirror VDDA VDDA sg13_lv_pmos w=24u l=4u ng=4 as=11.52p ad=11.52p ps=48.96u pd=48.96u $ same as xm3

* output stage
xm6 VOUT stage1 VDDA VDDA sg13_lv_pmos w=80u l=1u ng=10 as=38.4p ad=38.4p ps=160.96u pd=160.96u $ weak inversion, saturated at 140 mV; 1 um long for 12 nA off at ff_hot
* Cc returns to the cascode's source rather than to stage1, which keeps xm6's gate on the mirror
* and removes the right-half-plane zero. PSRR at 10 kHz rose from 42 to 61 dB at ss_hot.
xrz drain2 comp VSS rppd w=1u l=20u b=0 $ 5.2 kOhm, worth 3 deg at ss_cold
xcc comp VOUT cap_cmim w=36u l=36u $ 1.9 pF, for 65 deg or more into 5 pF at every corner

* feedback string, 6 units above the fine section and 9 below
xrt1 VOUT top1 VSS rhigh w=1u l=22u b=0 $ 33 kOhm unit, about 2 uA through the string
xrt2 top1 top2 VSS rhigh w=1u l=22u b=0
xrt3 top2 top3 VSS rhigh w=1u l=22u b=0
xrt4 top3 top4 VSS rhigh w=1u l=22u b=0
xrt5 top4 top5 VSS rhigh w=1u l=22u b=0
xrt6 top5 T7 VSS rhigh w=1u l=22u b=0
xrs7 T7 T6 VSS rhigh w=2u l=0.94u b=0 $ about 690 Ohm, 0.23% of VOUT a step, since 30 mismatch samples needed 0.35% sd of fine trim
xrs6 T6 T5 VSS rhigh w=2u l=0.94u b=0
xrs5 T5 T4 VSS rhigh w=2u l=0.94u b=0
xrs4 T4 T3 VSS rhigh w=2u l=0.94u b=0
xrs3 T3 T2 VSS rhigh w=2u l=0.94u b=0
xrs2 T2 T1 VSS rhigh w=2u l=0.94u b=0
xrs1 T1 T0 VSS rhigh w=2u l=0.94u b=0
xrs0 T0 seg2 VSS rhigh w=2u l=0.94u b=0 $ three below T0, so T3 gives exactly 5/3
xrsb2 seg2 seg1 VSS rhigh w=2u l=0.94u b=0
xrsb1 seg1 bot9 VSS rhigh w=2u l=0.94u b=0
xrb9 bot9 bot8 VSS rhigh w=1u l=22u b=0
xrb8 bot8 bot7 VSS rhigh w=1u l=22u b=0
xrb7 bot7 bot6 VSS rhigh w=1u l=22u b=0
xrb6 bot6 bot5 VSS rhigh w=1u l=22u b=0
xrb5 bot5 bot4 VSS rhigh w=1u l=22u b=0
xrb4 bot4 bot3 VSS rhigh w=1u l=22u b=0
xrb3 bot3 bot2 VSS rhigh w=1u l=22u b=0
xrb2 bot2 bot1 VSS rhigh w=1u l=22u b=0
xrb1 bot1 VSS VSS rhigh w=1u l=22u b=0

* trim bits re-driven on VDDA. The input PMOS is 2 um long because a bit high from a
* lower VDDD leaves it at VSG = 0.18 V.
xin0 TRIM0 BIT0_N VDDA VSS crabgap_buf1v0_inv lp=2u
xin1 TRIM1 BIT1_N VDDA VSS crabgap_buf1v0_inv lp=2u
xin2 TRIM2 BIT2_N VDDA VSS crabgap_buf1v0_inv lp=2u
xbit0 BIT0_N BIT0 VDDA VSS crabgap_buf1v0_inv
xbit1 BIT1_N BIT1 VDDA VSS crabgap_buf1v0_inv
xbit2 BIT2_N BIT2 VDDA VSS crabgap_buf1v0_inv

* tap tree, code k selects T(7-k)
xsel0 T0 PAIR0 BIT0 BIT0_N VDDA VSS crabgap_buf1v0_tgate
xsel1 T1 PAIR0 BIT0_N BIT0 VDDA VSS crabgap_buf1v0_tgate
xsel2 T2 PAIR1 BIT0 BIT0_N VDDA VSS crabgap_buf1v0_tgate
xsel3 T3 PAIR1 BIT0_N BIT0 VDDA VSS crabgap_buf1v0_tgate
xsel4 T4 PAIR2 BIT0 BIT0_N VDDA VSS crabgap_buf1v0_tgate
xsel5 T5 PAIR2 BIT0_N BIT0 VDDA VSS crabgap_buf1v0_tgate
xsel6 T6 PAIR3 BIT0 BIT0_N VDDA VSS crabgap_buf1v0_tgate
xsel7 T7 PAIR3 BIT0_N BIT0 VDDA VSS crabgap_buf1v0_tgate
xquad0 PAIR0 QUAD0 BIT1 BIT1_N VDDA VSS crabgap_buf1v0_tgate
xquad1 PAIR1 QUAD0 BIT1_N BIT1 VDDA VSS crabgap_buf1v0_tgate
xquad2 PAIR2 QUAD1 BIT1 BIT1_N VDDA VSS crabgap_buf1v0_tgate
xquad3 PAIR3 QUAD1 BIT1_N BIT1 VDDA VSS crabgap_buf1v0_tgate
xhalf0 QUAD0 TAP BIT2 BIT2_N VDDA VSS crabgap_buf1v0_tgate
xhalf1 QUAD1 TAP BIT2_N BIT2 VDDA VSS crabgap_buf1v0_tgate

* power-down
xmpu1 mirror EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ holds a gate line only
xmpu2 stage1 EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ holds a gate line only
* With the tail cut, the pair's sources sank to 0.18 V and xm2's channel drew 0.54 nA of gate current
* from VTAP at ff_hot, which moved VREF's box TC by 0.7 ppm/C. Pulling the tail to VDDA leaves xm2
* at a few pA.
xmpu4 tail EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ holds a node only
xmpd1 IBL EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ minimum L leaks least here at ff and 85 C
xmpd2 tail_low EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ about 1 mV at 3.7 uA
xmpd3 VOUT EN_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ empties 5 pF and Cc in tens of ns

* cascode bias
* CASG must sit between about 0.64 V (the pair at its saturation edge under VIN) and 0.83 V (the
* cascodes at theirs under the mirror at ss_cold). A copy of IB into an rhigh string gives 0.72 to
* 0.75 V at the three corners and 0.65 to 0.81 V at the crossings. The gates used to follow VTAP
* through a switch, whose off leakage moved VREF at ff_hot, and each step of VIN reached VOUT
* through the cascodes and Cc.
xmcb1 pbias IBL tail_low VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ half a unit
xmcb2 pbias pbias VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ long for matching with xmcb3
xmcb3 CASG pbias VDDA VDDA sg13_lv_pmos w=4u l=2u ng=2 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ twice xmcb2, about 1.1 uA into the string
xrc1 CASG rc1 VSS rhigh w=1u l=22u b=0 $ 21 units of 33 kOhm put CASG near 0.74 V
xrc2 rc1 rc2 VSS rhigh w=1u l=22u b=0
xrc3 rc2 rc3 VSS rhigh w=1u l=22u b=0
xrc4 rc3 rc4 VSS rhigh w=1u l=22u b=0
xrc5 rc4 rc5 VSS rhigh w=1u l=22u b=0
xrc6 rc5 rc6 VSS rhigh w=1u l=22u b=0
xrc7 rc6 rc7 VSS rhigh w=1u l=22u b=0
xrc8 rc7 rc8 VSS rhigh w=1u l=22u b=0
xrc9 rc8 rc9 VSS rhigh w=1u l=22u b=0
xrc10 rc9 rc10 VSS rhigh w=1u l=22u b=0
xrc11 rc10 rc11 VSS rhigh w=1u l=22u b=0
xrc12 rc11 rc12 VSS rhigh w=1u l=22u b=0
xrc13 rc12 rc13 VSS rhigh w=1u l=22u b=0
xrc14 rc13 rc14 VSS rhigh w=1u l=22u b=0
xrc15 rc14 rc15 VSS rhigh w=1u l=22u b=0
xrc16 rc15 rc16 VSS rhigh w=1u l=22u b=0
xrc17 rc16 rc17 VSS rhigh w=1u l=22u b=0
xrc18 rc17 rc18 VSS rhigh w=1u l=22u b=0
xrc19 rc18 rc19 VSS rhigh w=1u l=22u b=0
xrc20 rc19 rc20 VSS rhigh w=1u l=22u b=0
xrc21 rc20 VSS VSS rhigh w=1u l=22u b=0
xmpu3 pbias EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ holds a gate line only
xmcaspd CASG EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ cascodes off in power-down

.ends crabgap_buf1v0

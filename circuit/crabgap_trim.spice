* crabgap_trim: one of 32 R3 string taps onto VTAP, two switches deep

* Logic NMOS stay at minimum length because a longer SG13G2 lv NMOS leaks more at ff_hot
* (0.15 um wide: 0.53 nA at L = 0.13 um, 5.5 nA at 0.5 um). Logic PMOS get L = 0.5 um, six times less leakage.

.subckt crabgap_trim_tgate A B ON ON_N VDDA VSS
XN A ON B VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 1u: the string's 110 to 130 kOhm dominates, wider only adds load
XP A ON_N B VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 1u: carries 0.6 V at ss_cold, where the NMOS is near threshold
.ends crabgap_trim_tgate

.subckt crabgap_trim_inv A Y VDDA VSS lp=0.5u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; minimum, static load
XP Y A VDDA VDDA sg13_lv_pmos w=0.15u l={lp} ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; long for leakage
.ends crabgap_trim_inv

.subckt crabgap_trim_nand2 A B Y VDDA VSS
XN1 Y A MID VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; minimum, static load
XN2 MID B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; minimum, static load
XP1 Y A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; long for leakage
XP2 Y B VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; long for leakage
.ends crabgap_trim_nand2

.subckt crabgap_trim_nand3 A B C Y VDDA VSS
XN1 Y A MID1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; minimum, static load
XN2 MID1 B MID2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; minimum, static load
XN3 MID2 C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; minimum, static load
XP1 Y A VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; long for leakage
XP2 Y B VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; long for leakage
XP3 Y C VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.072p ad=0.072p ps=1.26u pd=1.26u ; long for leakage
.ends crabgap_trim_nand3

.subckt crabgap_trim VDDA VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* bits re-driven on VDDA. The input PMOS is 2 um long because a TRIM high from a
* lower VDDD leaves it at VSG = 0.18 V.
Xin0 TRIM0 BIT0_N VDDA VSS crabgap_trim_inv lp=2u
Xin1 TRIM1 BIT1_N VDDA VSS crabgap_trim_inv lp=2u
Xin2 TRIM2 BIT2_N VDDA VSS crabgap_trim_inv lp=2u
Xin3 TRIM3 BIT3_N VDDA VSS crabgap_trim_inv lp=2u
Xin4 TRIM4 BIT4_N VDDA VSS crabgap_trim_inv lp=2u
Xbit0 BIT0_N BIT0 VDDA VSS crabgap_trim_inv
Xbit1 BIT1_N BIT1 VDDA VSS crabgap_trim_inv
Xbit2 BIT2_N BIT2 VDDA VSS crabgap_trim_inv
Xbit3 BIT3_N BIT3 VDDA VSS crabgap_trim_inv
Xbit4 BIT4_N BIT4 VDDA VSS crabgap_trim_inv

* fine select, TRIM2..TRIM0
Xfine0 BIT2_N BIT1_N BIT0_N FINE0_N VDDA VSS crabgap_trim_nand3
Xfine1 BIT2_N BIT1_N BIT0 FINE1_N VDDA VSS crabgap_trim_nand3
Xfine2 BIT2_N BIT1 BIT0_N FINE2_N VDDA VSS crabgap_trim_nand3
Xfine3 BIT2_N BIT1 BIT0 FINE3_N VDDA VSS crabgap_trim_nand3
Xfine4 BIT2 BIT1_N BIT0_N FINE4_N VDDA VSS crabgap_trim_nand3
Xfine5 BIT2 BIT1_N BIT0 FINE5_N VDDA VSS crabgap_trim_nand3
Xfine6 BIT2 BIT1 BIT0_N FINE6_N VDDA VSS crabgap_trim_nand3
Xfine7 BIT2 BIT1 BIT0 FINE7_N VDDA VSS crabgap_trim_nand3
Xfine0_inv FINE0_N FINE0 VDDA VSS crabgap_trim_inv
Xfine1_inv FINE1_N FINE1 VDDA VSS crabgap_trim_inv
Xfine2_inv FINE2_N FINE2 VDDA VSS crabgap_trim_inv
Xfine3_inv FINE3_N FINE3 VDDA VSS crabgap_trim_inv
Xfine4_inv FINE4_N FINE4 VDDA VSS crabgap_trim_inv
Xfine5_inv FINE5_N FINE5 VDDA VSS crabgap_trim_inv
Xfine6_inv FINE6_N FINE6 VDDA VSS crabgap_trim_inv
Xfine7_inv FINE7_N FINE7 VDDA VSS crabgap_trim_inv

* coarse select, TRIM4..TRIM3
Xcoarse0 BIT4_N BIT3_N COARSE0_N VDDA VSS crabgap_trim_nand2
Xcoarse1 BIT4_N BIT3 COARSE1_N VDDA VSS crabgap_trim_nand2
Xcoarse2 BIT4 BIT3_N COARSE2_N VDDA VSS crabgap_trim_nand2
Xcoarse3 BIT4 BIT3 COARSE3_N VDDA VSS crabgap_trim_nand2
Xcoarse0_inv COARSE0_N COARSE0 VDDA VSS crabgap_trim_inv
Xcoarse1_inv COARSE1_N COARSE1 VDDA VSS crabgap_trim_inv
Xcoarse2_inv COARSE2_N COARSE2 VDDA VSS crabgap_trim_inv
Xcoarse3_inv COARSE3_N COARSE3 VDDA VSS crabgap_trim_inv

* tap switches
Xtap0 T0 GROUP0 FINE0 FINE0_N VDDA VSS crabgap_trim_tgate
Xtap1 T1 GROUP0 FINE1 FINE1_N VDDA VSS crabgap_trim_tgate
Xtap2 T2 GROUP0 FINE2 FINE2_N VDDA VSS crabgap_trim_tgate
Xtap3 T3 GROUP0 FINE3 FINE3_N VDDA VSS crabgap_trim_tgate
Xtap4 T4 GROUP0 FINE4 FINE4_N VDDA VSS crabgap_trim_tgate
Xtap5 T5 GROUP0 FINE5 FINE5_N VDDA VSS crabgap_trim_tgate
Xtap6 T6 GROUP0 FINE6 FINE6_N VDDA VSS crabgap_trim_tgate
Xtap7 T7 GROUP0 FINE7 FINE7_N VDDA VSS crabgap_trim_tgate
Xtap8 T8 GROUP1 FINE0 FINE0_N VDDA VSS crabgap_trim_tgate
Xtap9 T9 GROUP1 FINE1 FINE1_N VDDA VSS crabgap_trim_tgate
Xtap10 T10 GROUP1 FINE2 FINE2_N VDDA VSS crabgap_trim_tgate
Xtap11 T11 GROUP1 FINE3 FINE3_N VDDA VSS crabgap_trim_tgate
Xtap12 T12 GROUP1 FINE4 FINE4_N VDDA VSS crabgap_trim_tgate
Xtap13 T13 GROUP1 FINE5 FINE5_N VDDA VSS crabgap_trim_tgate
Xtap14 T14 GROUP1 FINE6 FINE6_N VDDA VSS crabgap_trim_tgate
Xtap15 T15 GROUP1 FINE7 FINE7_N VDDA VSS crabgap_trim_tgate
Xtap16 T16 GROUP2 FINE0 FINE0_N VDDA VSS crabgap_trim_tgate
Xtap17 T17 GROUP2 FINE1 FINE1_N VDDA VSS crabgap_trim_tgate
Xtap18 T18 GROUP2 FINE2 FINE2_N VDDA VSS crabgap_trim_tgate
Xtap19 T19 GROUP2 FINE3 FINE3_N VDDA VSS crabgap_trim_tgate
Xtap20 T20 GROUP2 FINE4 FINE4_N VDDA VSS crabgap_trim_tgate
Xtap21 T21 GROUP2 FINE5 FINE5_N VDDA VSS crabgap_trim_tgate
Xtap22 T22 GROUP2 FINE6 FINE6_N VDDA VSS crabgap_trim_tgate
Xtap23 T23 GROUP2 FINE7 FINE7_N VDDA VSS crabgap_trim_tgate
Xtap24 T24 GROUP3 FINE0 FINE0_N VDDA VSS crabgap_trim_tgate
Xtap25 T25 GROUP3 FINE1 FINE1_N VDDA VSS crabgap_trim_tgate
Xtap26 T26 GROUP3 FINE2 FINE2_N VDDA VSS crabgap_trim_tgate
Xtap27 T27 GROUP3 FINE3 FINE3_N VDDA VSS crabgap_trim_tgate
Xtap28 T28 GROUP3 FINE4 FINE4_N VDDA VSS crabgap_trim_tgate
Xtap29 T29 GROUP3 FINE5 FINE5_N VDDA VSS crabgap_trim_tgate
Xtap30 T30 GROUP3 FINE6 FINE6_N VDDA VSS crabgap_trim_tgate
Xtap31 T31 GROUP3 FINE7 FINE7_N VDDA VSS crabgap_trim_tgate

* group switches
Xgroup0 GROUP0 VTAP COARSE0 COARSE0_N VDDA VSS crabgap_trim_tgate
Xgroup1 GROUP1 VTAP COARSE1 COARSE1_N VDDA VSS crabgap_trim_tgate
Xgroup2 GROUP2 VTAP COARSE2 COARSE2_N VDDA VSS crabgap_trim_tgate
Xgroup3 GROUP3 VTAP COARSE3 COARSE3_N VDDA VSS crabgap_trim_tgate

.ends crabgap_trim

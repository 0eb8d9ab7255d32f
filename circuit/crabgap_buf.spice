* Crabgap output buffer: two-stage Miller follower with the VREF precharge divider

.subckt crabgap_buf VDDA VSS VIN VFB VREF IB EN EN_N PRE PRE_N

* bias
xmbias IB IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ sink unit, long for output resistance
xmtail tail IB tail_low VSS sg13_lv_nmos w=6u l=2u ng=3 as=2.88p ad=2.88p ps=12.96u pd=12.96u $ 3 units, 3 uA
* 13 units rather than 15: at 0.6 V drain each unit carries about 15% more than the diode
xmsink VREF IB sink_low VSS sg13_lv_nmos w=26u l=2u ng=13 as=12.48p ad=12.48p ps=52.96u pd=52.96u $ 15 uA

* input pair and mirror
xm1 mirror VFB tail VSS sg13_lv_nmos w=20u l=2u ng=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ weak inversion at 0.55 V input, 40 um2 for about 1 mV offset sigma
xm2 stage1 VIN tail VSS sg13_lv_nmos w=20u l=2u ng=4 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ same as xm1
xm3 mirror mirror VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ 1.5 uA, 8 um2 for offset
xm4 stage1 mirror VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ same as xm3

* output stage
xm6 VREF stage1 VDDA VDDA sg13_lv_pmos w=20u l=1u ng=10 as=9.6p ad=9.6p ps=40.96u pd=40.96u $ ten times the mirror's W/L for 15 uA, short for gm into 5 pF
xmzn stage1 PRE_N zfeed VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ opens the Miller path while PRE is high
xmzp stage1 PRE zfeed VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ a few kOhm in series with xrz
xrz zfeed comp VSS rppd w=1u l=60u b=0 $ 16 kOhm, zero near the output pole
xcc comp VREF cap_cmim w=36u l=36u $ 1.9 pF, about 3 MHz unity gain with the pair's gm

* power-down
xmpu1 mirror EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ holds a gate line only
xmpu2 stage1 EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ holds a gate line only
xmpd1 IB EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ minimum L leaks least here at ff and 85 C
* the tail switch only stacks a third device under the pair, to cut its power-down leakage
xmpd2 tail_low EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ a few mV at 3 uA
xmpd3 VREF EN_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ empties 5 pF in tens of ns

* Output stage held off while PRE is high, so the divider alone sets VREF. The Miller
* capacitor is meanwhile cut from stage1 and held between VREF and a replica of xm6's
* running gate voltage. Left charged to VDDA - VREF, it made stage1 slew half a volt
* through it when PRE fell, and the kick took VREF down to 0.22 V at ss_cold.
xmrep rep rep VDDA VDDA sg13_lv_pmos w=10u l=1u ng=5 as=4.8p ad=4.8p ps=20.96u pd=20.96u $ density of xm6
xmrepn rep_low IB VSS VSS sg13_lv_nmos w=14u l=2u ng=7 as=6.72p ad=6.72p ps=28.96u pd=28.96u $ 7 sink units, about 8 uA, above what Cc takes while VREF rises
xmrepsw rep PRE rep_low VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ replica on only while PRE is high
xmholdn comp PRE rep VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ holds the Miller plate at the replica
xmholdp comp PRE_N rep VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmpre3 stage1 PRE_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ beats the 3 uA first stage
xmsinkoff sink_low PRE_N VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.4p ad=2.4p ps=12.96u pd=12.96u $ about 1 mV at 15 uA

* precharge divider
xmpre1 top PRE_N VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u $ small against 30 kOhm
xrtop top mid VSS rhigh w=1u l=22u b=0 $ 30 kOhm, so 15 kOhm Thevenin into 5 pF and Cc, 20 uA while PRE is high
xrbottom mid bottom VSS rhigh w=1u l=22u b=0 $ same as xrtop
xmpre2 bottom PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u $ small against 30 kOhm
* With both end switches and the pass gates off, the string floated on leakage and
* left the DC solver without a solution (tc, tt sample 22). It rests at VSS instead.
xmpre4 bottom PRE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u $ minimum, carries leakage only
xmpass1 mid PRE VREF VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u $ passes 0.6 V at 1.14 V supply with xmpass2
xmpass2 mid PRE_N VREF VDDA sg13_lv_pmos w=8u l=0.13u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u $ twice xmpass1 for the weaker PMOS

.ends crabgap_buf

* crabgap_analog: core, two OTAs, start-up, trim and both buffers, with controls re-driven on VDDA
.subckt crabgap_analog VDDA VSS EN_IN KICK_IN PRE_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ALIVE
+ EN1V0_IN F0 F1 F2 VREF1V0

* controls re-driven by VDDA inverters, so unequal supplies never leave a switch half on
XMEN1P EN_N EN_IN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN1N EN_N EN_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN2P EN EN_N VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives every EN gate
XMEN2N EN EN_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKI1P KICK_N KICK_IN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKI1N KICK_N KICK_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKI2P KICK KICK_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKI2N KICK KICK_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR1P PRE_N PRE_IN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR1N PRE_N PRE_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR2P PRE PRE_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2N PRE PRE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMON1P ON1V0_N EN1V0_IN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON1N ON1V0_N EN1V0_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMON2P ON1V0 ON1V0_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON2N ON1V0 ON1V0_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* blocks
XCORE VDDA VSS EN EN_N GP GC GCZ GCAS VA VB VC IB_OTA1 IB_OTA2 IB_BUF IB_DET IB_REP
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 crabgap_core
XOTA1 VDDA VSS VB VA GP IB_OTA1 EN EN_N crabgap_ota
XOTA2 VDDA VSS VC VA GC IB_OTA2 EN EN_N crabgap_ota
XSTART VDDA VSS EN EN_N KICK KICK_N GP GCZ GCAS IB_DET IB_REP ALIVE crabgap_startup
XTRIM VDDA VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 crabgap_trim
XBUF VDDA VSS VTAP VREF VREF IB_BUF EN EN_N PRE PRE_N crabgap_buf
XBUF1V0 VDDA VSS VTAP TAP1V0 TAP1V0 VREF1V0 IB_BUF ON1V0 ON1V0_N F0 F1 F2 crabgap_buf1v0

CW_EN EN VSS 30f  ; estimate, EN spans every block
CW_VTAP VTAP VSS 10f  ; estimate
.ends crabgap_analog

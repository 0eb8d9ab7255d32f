* crabgap_startup: own trickle bias, detector on a PTAT copy, bounded kick, GC preset, ALIVE
.subckt crabgap_startup VDDA VSS EN EN_N KICK KICK_N GP GC GCAS IB_DET IB_REP ALIVE

* trickle bias from VDDA, on only while EN is high
XMT1 TRK EN_N VDDA VDDA sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long and narrow, tens of nA
XMT2 TRK TRK VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; trickle diode; every mirror on TRK is small in area, so TRK settles in tens of ns

* detector: the 0.5 uA PTAT copy against a sink near half of it
XMD1 IB_DET TRK VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.26p ad=0.26p ps=2.18u pd=2.18u  ; sink, 1.5x trickle: 0.21 uA, under half the copy at every corner and supply
XMD2 IB_DET EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; clears the detector in power-down, so every wake starts with ALIVE low

* DET_N, then ALIVE = EN and detector high, then ALIVE_N
XMI1P DET_N IB_DET VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long-ish, low through-current near the trip point
XMI1N DET_N IB_DET VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMA1P ALIVE_X DET_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR, series PMOS
XMA2P ALIVE EN_N ALIVE_X VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA1N ALIVE DET_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMA2N ALIVE EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI2P ALIVE_N ALIVE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2N ALIVE_N ALIVE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* slow pull on GP while the core is not alive, with or without a clock
XMG1 GP ALIVE_N GPS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; switch
XMG2 GPS TRK VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 4x trickle

* kick: bounded sink on GP while KICK is high and ALIVE low
XMK1 GP KICK GK1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch
XMK2 GK1 ALIVE_N GK2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch
XMK3 GK2 TRK VSS VSS sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; about 40x trickle, a few uA

* the cascode line is pulled low during the kick, since its own 0.5 uA bias would take
* about a microsecond to bring it down; with the gates low the cascodes act as switches
XMKC1 GCAS KICK GKC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch
XMKC2 GKC ALIVE_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch

* GC preset through a replica diode. Until ALIVE rises, a trickle copy slews GC down from VDDA,
* because the PTAT copy appears only once GP has fallen. From ALIVE on, the 20x PTAT copy alone
* feeds the diode, so GC lands on the replica's level, within about 20 mV of its running level
* at every corner. The PTAT share is gated by KICK alone: an ALIVE gate would end it as it starts.
* KICK held high on a running core holds GC within 8 mV of its own level, the trickle share off.
XMR1 IB_REP IB_REP VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes the 0.5 uA copy; small gate, so the mirror is up within the kick
XMR2 PREP IB_REP GR1 VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 20x; at L=4 the 0.5 uA copy charged the gates too slowly for the kick at ss_cold
XMR3 GR1 KICK VSS VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; switch
XMR8 GR8 TRK VSS VSS sg13_lv_nmos w=30u l=0.5u ng=6 as=10.2p ad=10.2p ps=60.68u pd=60.68u  ; about 240x trickle by W/L; a larger gate slows TRK and so the GP kick
XMR9 GR9 ALIVE_N GR8 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch, ends the trickle share
XMR10 PREP KICK GR9 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch; narrow, since at w=10 its leakage added 22 nA in power-down at ff_hot
XMR5 PREP PREP VDDA VDDA sg13_lv_pmos w=19u l=0.5u ng=4 as=6.46p ad=6.46p ps=38.68u pd=38.68u  ; replica; fed by the PTAT copy alone it sits 15, 21 and -7 mV from GC's running level at tt, ss_cold and ff_hot
XMR6 GC KICK_N PREP VDDA sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; switch
.ends crabgap_startup

* Crabgap's leaves wired as in crabgap_analog, with the three loops opened for AC:
* each is closed at DC through a large inductor and driven in AC through a large
* capacitor (PTAT loop at OTA1's input, CTAT loop at OTA2's input, buffer at VFB).
* Controls at their levels after READY, mid code 16, 5 pF on VREF.

Vdd vdda 0 {vdd}
Ven en_src 0 {vdd}
Rin_en en_src en_in 1k
Vlow low 0 0
XINV1P en_n en_in vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINV1N en_n en_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINV2P en en_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINV2N en en_n 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCORE vdda 0 en en_n GP GC GCZ GCAS VA VB VC IB_OTA1 IB_OTA2 IB_BUF IB_DET IB_REP
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 crabgap_core
XOTA1 vdda 0 INP1 VA GP IB_OTA1 en en_n crabgap_ota
XOTA2 vdda 0 INP2 VA GC IB_OTA2 en en_n crabgap_ota
XSTART vdda 0 en en_n low en_in GP GCZ GCAS IB_DET IB_REP ALIVE crabgap_startup
XTRIM vdda 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ VTAP low low low low en_in crabgap_trim
XBUF vdda 0 VTAP VFB VREF IB_BUF en en_n low en_in crabgap_buf
CL VREF 0 5p

LB1 VB INP1 1G
CB1 INP1 AC1 1
V1 AC1 0 DC 0 AC {ac_ptat}
LB2 VC INP2 1G
CB2 INP2 AC2 1
V2 AC2 0 DC 0 AC {ac_ctat}
LB3 VREF VFB 1G
CB3 VFB AC3 1
V3 AC3 0 DC 0 AC {ac_buf}

.nodeset v(GP)={vdd-0.49} v(GC)={vdd-0.49} v(GCZ)={vdd-0.49} v(GCAS)={vdd-0.63}
.nodeset v(VA)=0.63 v(VB)=0.63 v(VC)=0.63 v(T31)=0.64 v(VREF)=0.6 v(VTAP)=0.6
.option method=gear reltol=1e-4

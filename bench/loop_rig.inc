* Crabgap's leaves wired as in crabgap_analog, with a probe in each of the three loops
* (PTAT loop at OTA1's output, CTAT loop at OTA2's input, each buffer at its amplifier's
* inverting input). The second output is on only where the deck sets en1v0 to 1. The loop gain
* comes from Middlebrook's double injection, T = (Tv*Ti - 1)/(Tv + Ti + 2), so the
* node keeps the load of both sides. The PTAT loop is opened at GP, the one node that
* both of its paths pass through: VB to OTA1's positive input and VA to its negative.
* Controls at their levels after READY, mid codes 16 and 4, 5 pF on each output.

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
XOTA1 vdda 0 VB VA GPO IB_OTA1 en en_n crabgap_ota
XOTA2 vdda 0 INP2 VA GC IB_OTA2 en en_n crabgap_ota
XSTART vdda 0 en en_n low en_in GP GCZ GCAS IB_DET IB_REP ALIVE crabgap_startup
XTRIM vdda 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ VTAP low low low low en_in crabgap_trim
XBUF vdda 0 VTAP VFB VREF IB_BUF en en_n low en_in crabgap_buf
CL VREF 0 5p
XBUF1V0 vdda 0 VTAP VFB1V0 TAP1V0 VREF1V0 IB_BUF on1v0 on1v0_n low low en_in crabgap_buf1v0
CL1V0 VREF1V0 0 5p
Von1v0 on1v0 0 {en1v0*vdd}
Von1v0_n on1v0_n 0 {(1 - en1v0)*vdd}

* loop breaks: a 0 V source in each loop wire keeps the loop closed at DC and both
* sides loaded; AC drives it in series (voltage) or beside it (current)
Vx1 GP GPO DC 0 AC {v_ptat}
Ix1 0 GPO DC 0 AC {i_ptat}
Vx2 INP2 VC DC 0 AC {v_ctat}
Ix2 0 VC DC 0 AC {i_ctat}
Vx3 VFB VREF DC 0 AC {v_buf}
Ix3 0 VREF DC 0 AC {i_buf}
Vx4 VFB1V0 TAP1V0 DC 0 AC {v_1v0}
Ix4 0 TAP1V0 DC 0 AC {i_1v0}

.nodeset v(GP)={vdd-0.49} v(GC)={vdd-0.49} v(GCZ)={vdd-0.49} v(GCAS)={vdd-0.63}
.nodeset v(VA)=0.63 v(VB)=0.63 v(VC)=0.63 v(T31)=0.64 v(VREF)=0.6 v(VTAP)=0.6
.nodeset v(VREF1V0)={en1v0} v(TAP1V0)={0.6*en1v0}
.option method=gear reltol=1e-4

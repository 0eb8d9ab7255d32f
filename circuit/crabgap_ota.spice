* crabgap_ota: five-transistor OTA, NMOS inputs, used for both core loops
* OUT rises with INP (the input on the diode-connected side of the load).
.subckt crabgap_ota VDDA VSS INP INN OUT IB EN EN_N

* input pair
XM1 D1 INP TAIL VSS sg13_lv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 40 um2, offset sigma near 0.5 mV, weak inversion for gm
XM2 OUT INN TAIL VSS sg13_lv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; matches XM1

* PMOS mirror load
XM3 D1 D1 VDDA VDDA sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 18 um2; at 0.5 uA it has the density of a core unit at 1 uA, so D1 sits at GP and OTA1 has no systematic offset
XM4 OUT D1 VDDA VDDA sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; matches XM3

* tail from the core's PTAT copy
XM5 IB IB VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; diode for the 1 uA copy
XM6 TAILS IB VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail, 1:1
XM7 TAIL EN TAILS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail cut in power-down, small drop

* power-down: both gate lines to VDDA
XM8 OUT EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls the core's gate line off
XM9 D1 EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls the load's gate line off
.ends crabgap_ota

* CKV buffer
.subckt ckv_buffer VDD VSS INP INN CKV CKVB

* Couple and self-bias the positive side
XCP INP BIASP cap_cmim w=6u l=6u $ 55 fF, about eight times the slicer input
XRP BIASP SLICEP VSS rppd w=0.5u l=38u $ 20 kOhm, high-pass corner near 130 MHz
XN1 SLICEP BIASP VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ enough gain at 3.7 GHz at ss, light tank load
XP1 SLICEP BIASP VDD VDD sg13_lv_pmos w=3u l=0.13u $ twice the NMOS in every stage, so the trip points match at ss

* Mirror it on the negative side
XCN INN BIASN cap_cmim w=6u l=6u $ same as XCP
XRN BIASN SLICEN VSS rppd w=0.5u l=38u $ same as XRP
XN1N SLICEN BIASN VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ same as XN1
XP1N SLICEN BIASN VDD VDD sg13_lv_pmos w=3u l=0.13u $ same as XP1

* Square up each side at a fan-out of two, the most that still swings rail to rail at ss
XN2 SQ1 SLICEP VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ as light as the slicer's own load
XP2 SQ1 SLICEP VDD VDD sg13_lv_pmos w=3u l=0.13u
XN3 SQ2 SQ1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u
XP3 SQ2 SQ1 VDD VDD sg13_lv_pmos w=7u l=0.13u
XN2N SQ1N SLICEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ same as XN2
XP2N SQ1N SLICEN VDD VDD sg13_lv_pmos w=3u l=0.13u
XN3N SQ2N SQ1N VSS VSS sg13_lv_nmos w=3.5u l=0.13u $ same as XN3
XP3N SQ2N SQ1N VDD VDD sg13_lv_pmos w=7u l=0.13u

* Drive the true and complement clocks from opposite tank sides, so that CKVB does not lag
* CKV by an inverter. Each carries about 25 um of flop gates and 15 fF of wire.
XN4 CKV SQ2 VSS VSS sg13_lv_nmos w=8u l=0.13u
XP4 CKV SQ2 VDD VDD sg13_lv_pmos w=16u l=0.13u
XN4N CKVB SQ2N VSS VSS sg13_lv_nmos w=8u l=0.13u $ same as XN4
XP4N CKVB SQ2N VDD VDD sg13_lv_pmos w=16u l=0.13u

.ends ckv_buffer

* CKV buffer
.subckt ckv_buffer VDD VSS INP INN CKV

* Couple and self-bias the positive side
XCP INP BIASP cap_cmim w=6u l=6u $ 55 fF, about eight times the slicer input
XRP BIASP SLICEP VSS rppd w=0.5u l=38u $ 20 kOhm, high-pass corner near 130 MHz
XN1 SLICEP BIASP VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ enough gain at 3.7 GHz at ss, light tank load
XP1 SLICEP BIASP VDD VDD sg13_lv_pmos w=3u l=0.13u $ twice the NMOS in every stage, so the trip points match at ss

* Mirror the load on the negative side
XCN INN BIASN cap_cmim w=6u l=6u $ same as XCP
XRN BIASN SLICEN VSS rppd w=0.5u l=38u $ same as XRP
XN1N SLICEN BIASN VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ same as XN1
XP1N SLICEN BIASN VDD VDD sg13_lv_pmos w=3u l=0.13u $ same as XP1

* Square up and drive the clock load
XN2 SQUARE SLICEP VSS VSS sg13_lv_nmos w=2u l=0.13u $ drives the output stage at a fan-out of two
XP2 SQUARE SLICEP VDD VDD sg13_lv_pmos w=4u l=0.13u $ fan-out of two
XN3 CKV SQUARE VSS VSS sg13_lv_nmos w=4u l=0.13u $ 35 fF of flop gates and wire in 55 ps at ss
XP3 CKV SQUARE VDD VDD sg13_lv_pmos w=8u l=0.13u $ same edge both ways

.ends ckv_buffer

* CKV buffer
.subckt ckv_buffer VDD VSS INP INN CKV CKVB

* Bias the preamplifier gates
XRREF VDD VB VSS rppd w=0.5u l=25u $ 13 kOhm, about 45 uA into XNREF
XNREF VB VB VSS VSS sg13_lv_nmos w=2u l=0.13u $ a quarter of XNAP, so each preamplifier side draws about 0.2 mA

* Amplify the tank swing on the CKV side. Five inversions from here to CKV, so the
* CKV side takes INN and CKV stays in phase with INP.
XCGP INN GATEP cap_cmim w=8.5u l=8.5u $ 110 fF, about eight times the preamplifier gate
XRGP GATEP VB VSS rppd w=0.5u l=38u $ 20 kOhm, high-pass corner near 70 MHz
XNAP AMPP GATEP VSS VSS sg13_lv_nmos w=8u l=0.13u $ current-biased, so it keeps its gain at ss cold, where a self-biased inverter sits near threshold and the first slicer never toggled
XRLP VDD AMPP VSS rppd w=0.5u l=4.5u $ 2.4 kOhm, lifts 0.45 V peak to peak at the gate to 0.8 V at ss

* Couple and self-bias the slicer
XCP AMPP BIASP cap_cmim w=7u l=7u $ 75 fF, about eight times the slicer input
XRP BIASP SLICEP VSS rppd w=0.5u l=38u $ 20 kOhm
XN0P SLICEP BIASP VSS VSS sg13_lv_nmos w=2u l=0.13u
XP0P SLICEP BIASP VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the NMOS in every stage, so the trip points match at ss

* Square up at a fan-out under two
XN1P S2P SLICEP VSS VSS sg13_lv_nmos w=3u l=0.13u
XP1P S2P SLICEP VDD VDD sg13_lv_pmos w=6u l=0.13u
XRFP SLICEP S2P VSS rppd w=0.5u l=38u $ 20 kOhm across the stage limits its DC gain, without which the loop deck's operating point did not converge
XN2P S3P S2P VSS VSS sg13_lv_nmos w=5u l=0.13u
XP2P S3P S2P VDD VDD sg13_lv_pmos w=10u l=0.13u
XRF2P S2P S3P VSS rppd w=0.5u l=38u $ same as XRFP
XN3P CKV S3P VSS VSS sg13_lv_nmos w=8u l=0.13u $ CKV carries about 40 fF of retime gates and wire at ss
XP3P CKV S3P VDD VDD sg13_lv_pmos w=16u l=0.13u

* Mirror it on the CKVB side
XCGN INP GATEN cap_cmim w=8.5u l=8.5u $ same as XCGP
XRGN GATEN VB VSS rppd w=0.5u l=38u $ same as XRGP
XNAN AMPN GATEN VSS VSS sg13_lv_nmos w=8u l=0.13u $ same as XNAP
XRLN VDD AMPN VSS rppd w=0.5u l=4.5u $ same as XRLP
XCN AMPN BIASN cap_cmim w=7u l=7u $ same as XCP
XRN BIASN SLICEN VSS rppd w=0.5u l=38u $ same as XRP
XN0N SLICEN BIASN VSS VSS sg13_lv_nmos w=2u l=0.13u
XP0N SLICEN BIASN VDD VDD sg13_lv_pmos w=4u l=0.13u
XN1N S2N SLICEN VSS VSS sg13_lv_nmos w=3u l=0.13u
XP1N S2N SLICEN VDD VDD sg13_lv_pmos w=6u l=0.13u
XRFN SLICEN S2N VSS rppd w=0.5u l=38u $ same as XRFP
XN2N S3N S2N VSS VSS sg13_lv_nmos w=5u l=0.13u
XP2N S3N S2N VDD VDD sg13_lv_pmos w=10u l=0.13u
XRF2N S2N S3N VSS rppd w=0.5u l=38u $ same as XRFP
XN3N CKVB S3N VSS VSS sg13_lv_nmos w=8u l=0.13u $ CKVB carries about 75 fF with the counter, but a larger driver loaded S3N and cut CKVB to 0.4 to 0.9 V at ss
XP3N CKVB S3N VDD VDD sg13_lv_pmos w=16u l=0.13u

* Cross-couple the third stages
* Each side drifts in duty at ss, since its stages are DC-coupled to the slicer. These weak
* inverters hold S3P and S3N complementary, which keeps CKV within 4 % of 50 % duty at tt,
* ss and ff, with CKVB falling within 6 ps of the CKV rise at ss. At 1.5u/3u, under a third of the
* 5u/10u stage, they did not latch at any corner tried, but on a 4u/8u stage they held their
* state at ss cold.
XXNA S3N S3P VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XXPA S3N S3P VDD VDD sg13_lv_pmos w=3u l=0.13u
XXNB S3P S3N VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XXPB S3P S3N VDD VDD sg13_lv_pmos w=3u l=0.13u

.ends ckv_buffer

* Bias reference
.subckt bias VDD VSS EN VBP VBN

* Form the beta multiplier
XM1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u $ the VBN reference device, 50 uA
XM2 VBP VBN SOURCE VSS sg13_lv_nmos w=32u l=1u ng=16 $ 16 times XM1, so the resistor sees a large VGS difference
XR SOURCE VSS VSS rppd w=0.5u l=10.2u $ sets 50 uA at tt, and its corners offset the mobility drift
XM3 VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u $ the VBP reference device, 50 uA
XM4 VBN VBP VDD VDD sg13_lv_pmos w=8u l=1u $ mirrors XM3 into XM1

* Start the loop while VBN sits low
XSL START ENB VDD VDD sg13_lv_pmos w=0.3u l=8u $ weak load, under 1 uA
XSN START VBN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ outruns the load once VBN reaches a threshold
XSK VBP START VBN VSS sg13_lv_nmos w=1u l=0.5u $ pulls VBP down into the zero-current loop

* Boost the VBP branch for the first microsecond
* Alone, the 50 uA loop takes about 8 us to charge the 80 pF on VBP. Fifteen copies of XM2, XR and XM3
* join it through XSW at the same current density, so VBP settles sixteen times faster at the same
* operating point, and XSW then opens while it carries only the copies' small difference current.
XM2B BOOSTED GATEN SOURCEB VSS sg13_lv_nmos w=32u l=1u ng=16 m=15 $ copies of XM2
XRB SOURCEB VSS VSS rppd w=0.5u l=10.2u m=15 $ copies of XR, as parallel strips so their end resistance scales too
XM3B BOOSTED GATEP VDD VDD sg13_lv_pmos w=8u l=1u m=15 $ copies of XM3
XSW VBP BOOST BOOSTED VSS sg13_lv_nmos w=4u l=0.13u $ small, so its channel charge moves VBP by microvolts

* Hold the copies' gates on VBP and VBN during the boost
* Once XSW is open the copies' drain swings to VDD, and through their gate-drain capacitance that step
* moved the tail current by 0.6 % when the gates stayed on VBP and VBN. The gates are therefore cut off
* after XSW opens, and weak devices then turn the copies off.
XGNN GATEN COPIES VBN VSS sg13_lv_nmos w=1u l=0.13u $ small, since it only settles the copies' gate charge
XGNP GATEN COPIESB VBN VDD sg13_lv_pmos w=2u l=0.13u $ twice XGNN, so the pair passes VBN near mid-rail
XGND GATEN COPIESB VSS VSS sg13_lv_nmos w=0.3u l=4u $ weak, so an overlap with the gate switches draws no charge from VBN
XGPN GATEP COPIES VBP VSS sg13_lv_nmos w=1u l=0.13u $ as XGNN
XGPP GATEP COPIESB VBP VDD sg13_lv_pmos w=2u l=0.13u $ as XGNP
XGPU GATEP COPIES VDD VDD sg13_lv_pmos w=0.3u l=4u $ weak, as XGND

* Time the boost from the reference current
XMT TIMER VBP VDD VDD sg13_lv_pmos w=0.8u l=1u $ a tenth of XM3, so the timer runs once the loop carries its current
XCT TIMER VSS cap_cmim w=70u l=70u $ ends the boost 1.1 to 1.3 us after EN, 0.3 to 0.4 us after the tail is within 0.3 %
XTR TIMER ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ clears the timer while disabled

* Open XSW as TIMER passes mid-rail
XB1N BOOST1 TIMER VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverters, three for a sharp edge from the slow ramp
XB1P BOOST1 TIMER VDD VDD sg13_lv_pmos w=1u l=0.13u
XB2N BOOST2 BOOST1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB2P BOOST2 BOOST1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XB3N BOOST BOOST2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB3P BOOST BOOST2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* Cut off the copies' gates about 0.1 us later
XC1N COPIES1 TIMER VSS VSS sg13_lv_nmos w=0.3u l=1u $ weak against XC1P, so it switches at a higher TIMER than XB1N
XC1P COPIES1 TIMER VDD VDD sg13_lv_pmos w=2u l=0.13u
XC2N COPIES2 COPIES1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverters, as the BOOST chain
XC2P COPIES2 COPIES1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC3N COPIES COPIES2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC3P COPIES COPIES2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC4N COPIESB COPIES VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC4P COPIESB COPIES VDD VDD sg13_lv_pmos w=1u l=0.13u

* Hold everything off while EN is low
XEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter for EN
XEP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice XEN
XOP VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds the PMOS mirrors off while disabled
XON VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds the NMOS mirrors off while disabled
XOS START ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the start-up quiet while disabled

* Decouple the outputs
XCP VBP VDD cap_cmim w=230u l=230u $ 80 pF, so VBP follows VDD within 1 % at 10 MHz and the DCO tail holds its gate-source voltage
XCN VBN VSS cap_cmim w=25u l=25u $ about 1 pF

.ends bias

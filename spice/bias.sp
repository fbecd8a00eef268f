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

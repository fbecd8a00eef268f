* CML divide-by-2
.subckt divider VDD VSS VBN INP INN IP IN QP QN

* clock bias
* 27 uA divider to 0.71 of VDD, low enough that the clock pair stays in saturation at ff, 105 C and 1.14 V
xrtop VDD cb VSS rppd w=0.5u l=25u
xrbot1 cb cbm VSS rppd w=0.5u l=30u
xrbot2 cbm VSS VSS rppd w=0.5u l=30u
* 10 pF puts a pole near 1.8 MHz on the bias, which follows VDD, so a 10 MHz ripple does not move the clock
* gates' capacitance on the tank. At 150 fF the divider pushed the DCO by about -3 MHz/V.
xccb cb VSS cap_cmim w=81.5u l=81.5u
* 21 kOhm puts the high-pass corner near 50 MHz
xrbp cb ckp VSS rppd w=0.5u l=40u
xrbn cb ckn VSS rppd w=0.5u l=40u

* input coupling
* 150 fF passes about 70 % of the tank swing into the clock gates
xccp INP ckp cap_cmim w=10u l=10u
xccn INN ckn cap_cmim w=10u l=10u
* 2 fF of gate wiring a side
xwcp ckp VSS cparasitic c=2f
xwcn ckn VSS cparasitic c=2f

* master latch, I output
* 1.4 mA tail, 32 times the VBN reference
xmt mt VBN VSS VSS sg13_lv_nmos w=64u l=1u ng=8
* clock pair balances tail headroom against its load on the tank
xmc1 ms ckp mt VSS sg13_lv_nmos w=16u l=0.13u ng=8
xmc2 ml ckn mt VSS sg13_lv_nmos w=16u l=0.13u ng=8
* wide data and latch pairs keep VGS low over the stack
xmd1 IN QN ms VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmd2 IP QP ms VSS sg13_lv_nmos w=16u l=0.13u ng=4
xml1 IN IP ml VSS sg13_lv_nmos w=16u l=0.13u ng=4
xml2 IP IN ml VSS sg13_lv_nmos w=16u l=0.13u ng=4
* 400 Ohm loads give 0.45 V swing, enough for latch gain above one
xmrp VDD IP VSS rppd w=4u l=6u
xmrn VDD IN VSS rppd w=4u l=6u

* slave latch, Q output
* same sizes as the master
xst st VBN VSS VSS sg13_lv_nmos w=64u l=1u ng=8
xsc1 ss ckn st VSS sg13_lv_nmos w=16u l=0.13u ng=8
xsc2 sl ckp st VSS sg13_lv_nmos w=16u l=0.13u ng=8
xsd1 QN IP ss VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsd2 QP IN ss VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsl1 QN QP sl VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsl2 QP QN sl VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsrp VDD QP VSS rppd w=4u l=6u
xsrn VDD QN VSS rppd w=4u l=6u

* dummy load on Q
* gate area of the LO buffer's input pair, so I and Q see equal loads
xqp VSS QP VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
xqn VSS QN VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8

* wire to the dummy pair, 4 fF a side
xwq1 QP VSS cparasitic c=4f
xwq2 QN VSS cparasitic c=4f
.ends

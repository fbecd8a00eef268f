* CML LO buffer
.subckt lo_buffer VDD VSS VBN INP INN OUTP OUTN
* 3 mA tail, 60 times the VBN reference
xt tail VBN VSS VSS sg13_lv_nmos w=120u l=1u ng=16
* wide pair switches fully on the divider's 0.45 V swing
xp OUTN INP tail VSS sg13_lv_nmos w=32u l=0.13u ng=8
xn OUTP INN tail VSS sg13_lv_nmos w=32u l=0.13u ng=8
* 150 Ohm loads set 35 ps into 200 fF
xrp VDD OUTP VSS rppd w=4u l=2u
xrn VDD OUTN VSS rppd w=4u l=2u
.ends

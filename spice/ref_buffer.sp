* Reference clock squarer
.subckt ref_buffer VDD VSS XTAL FREF

* crystal mean
* 40 kOhm and 1 pF put the corner at 4 MHz, 30 times below the crystal
xrmean XTAL mean VSS rppd w=0.5u l=77u
xcmean mean VSS cap_cmim w=26u l=26u

* first stage, crystal against its mean
* wide pair in weak inversion sits on the crystal's 0.6 V common mode
xm1 a1 XTAL s1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
xm2 b1 mean s1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
* 1.2 kOhm tail sets about 100 uA from the crystal level, not from VDD
xrt1 s1 VSS VSS rppd w=1u l=4.4u
* 5.8 kOhm loads give a gain near 3
xra1 VDD a1 VSS rppd w=0.5u l=11u
xrb1 VDD b1 VSS rppd w=0.5u l=11u

* second stage
* pair sized for 0.3 V of input swing
xm3 a2 b1 s2 VSS sg13_lv_nmos w=4u l=0.13u
xm4 b2 a1 s2 VSS sg13_lv_nmos w=4u l=0.13u
* 60 uA tail, gate on the crystal mean so the current does not follow VDD
xmt2 s2 mean t2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
xrt2 t2 VSS VSS rppd w=1u l=4.4u
* same loads as the first stage
xra2 VDD a2 VSS rppd w=0.5u l=11u
xrb2 VDD b2 VSS rppd w=0.5u l=11u

* latch stage
* pair sized for 0.3 V of input swing
xm5 d5 a2 s3 VSS sg13_lv_nmos w=4u l=0.13u
xm6 x b2 s3 VSS sg13_lv_nmos w=4u l=0.13u
* 75 uA tail
xmt3 s3 mean t3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
xrt3 t3 VSS VSS rppd w=1u l=2.9u
* The weak cross-coupled loads set the positive supply push of x, which cancels the
* negative push of the inverters below. Keep their width and the tail together.
xm7 x d5 VDD VDD sg13_lv_pmos w=1u l=0.13u
xm8 d5 x VDD VDD sg13_lv_pmos w=1u l=0.13u

* output inverters, copied in the counter bench and the two TDC pushing decks (change all together)
* taper of three from x into about 45 fF of FREF load
xi1n o1 x VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xi1p o1 x VDD VDD sg13_lv_pmos w=2.2u l=0.13u
xi2n o2 o1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xi2p o2 o1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* final inverter near a kit inv_16 for a 20 to 80 % edge under 40 ps at ss
xi3n FREF o2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8
xi3p FREF o2 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=8

* 1 fF of wire from the latch to the first inverter
xwx x VSS cparasitic c=1f
.ends

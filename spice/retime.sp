* FREF retime flops
* Static master-slave flops are used because FREF is asynchronous to CKV. Their latches
* regenerate, so an input that lands on the CKV edge only delays CKR. A TSPC flop holds a
* half-discharged node for a whole phase instead and sends runt pulses to the counter and the TDC.
* Clocked inverters rather than pass gates take the inputs, so the flop does not depend on the
* strength of the FREF driver, and the slave drives CKR through one inverter to keep the
* clock-to-output well under half a DCO period.
.subckt retime_master d ckv ckvb mb vdd vss
* master input, clocked inverter open while CKV is low, 0.8u/1.6u stacks
xpm1 m1 d vdd vdd sg13_lv_pmos w=4u l=0.13u
xpm2 m ckv m1 vdd sg13_lv_pmos w=4u l=0.13u
xnm2 m ckvb m2 vss sg13_lv_nmos w=1.6u l=0.13u
xnm1 m2 d vss vss sg13_lv_nmos w=1.6u l=0.13u
* master inverter 0.6u/1.2u drives the slave input and the keeper
xpa mb m vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xna mb m vss vss sg13_lv_nmos w=1.2u l=0.13u
* Keeper closed while CKV is high, as strong as the input (0.4u/0.8u stacks) so that an input
* caught on the edge regenerates in tens of picoseconds. It never fights the input because
* only one of the two is open at a time.
xpk1 k1 mb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpk2 m ckvb k1 vdd sg13_lv_pmos w=2u l=0.13u
xnk2 m ckv k2 vss sg13_lv_nmos w=0.8u l=0.13u
xnk1 k2 mb vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends retime_master

* The slave is its own cell so that the TDC can copy CKR's launch path for its start edge.
.subckt retime_slave mb ckv ckvb q vdd vss
* Slave input, clocked inverter open while CKV is high. The 1.5u NMOS stack switches on with
* CKV itself and sets the rising CKR edge, so it is made strong. The PMOS side switches on with
* CKVB and only sets the falling edge, 1.2u.
xps1 s1 mb vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xps2 sl ckvb s1 vdd sg13_lv_pmos w=3.6u l=0.13u
xns2 sl ckv s2 vss sg13_lv_nmos w=2u l=0.13u
xns1 s2 mb vss vss sg13_lv_nmos w=2u l=0.13u
* output inverter 2u/4u drives about 25 fF of capture clocks, TDC select and flop inputs
xpo q sl vdd vdd sg13_lv_pmos w=4u l=0.13u
xno q sl vss vss sg13_lv_nmos w=2u l=0.13u
xcq q vss cparasitic c=3f
* keeper closed while CKV is low, 0.3u/0.6u stacks
xpl1 l1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpl2 sl ckv l1 vdd sg13_lv_pmos w=1.2u l=0.13u
xnl2 sl ckvb l2 vss sg13_lv_nmos w=0.6u l=0.13u
xnl1 l2 q vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends retime_slave

.subckt retime_flop d ckv ckvb q vdd vss
xmaster d ckv ckvb mb vdd vss retime_master
xslave mb ckv ckvb q vdd vss retime_slave
.ends retime_flop

.subckt retime VDD VSS FREF CKV CKVB CKR CKR2
* Take FREF in a synchronising flop first. An edge caught in its aperture then has a
* whole DCO period to resolve before the CKR flop takes it, so CKR is always a clean
* CKV edge, one period after the edge that took FREF.
xsync FREF CKV CKVB sync VDD VSS retime_flop
xckr sync CKV CKVB CKR VDD VSS retime_flop
xckr2 CKR CKV CKVB CKR2 VDD VSS retime_flop

* Load CKR2 like CKR, which also drives the CKR2 flop and the five counter capture clocks,
* so that CKR2 - CKR is one DCO period. Dummy gates of 8.4 um in all.
xpl load CKR2 VDD VDD sg13_lv_pmos w=5.6u l=0.13u
xnl load CKR2 VSS VSS sg13_lv_nmos w=2.8u l=0.13u
.ends retime

* FREF retime flops
* Static master-slave flops are used because FREF is asynchronous to CKV. Their latches
* regenerate, so an input that lands on the CKV edge only delays CKR. A TSPC flop holds a
* half-discharged node for a whole phase instead and sends runt pulses to the counter and the TDC.
* The slave is its own cell so that the TDC can copy CKR's launch path for its start edge.
.subckt retime_slave mb ckv ckvb q vdd vss
* Slave input, clocked inverter open while CKV is high. The 3u NMOS stack switches on with
* CKV itself and sets the rising CKR edge. The 3.6u PMOS stack sets the falling edge, which
* stalled near half supply at ss with 1.2u.
xps1 s1 mb vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xps2 sl ckvb s1 vdd sg13_lv_pmos w=3.6u l=0.13u
xns2 sl ckv s2 vss sg13_lv_nmos w=3u l=0.13u
xns1 s2 mb vss vss sg13_lv_nmos w=3u l=0.13u
* output inverter 3u/6u drives about 35 fF of capture clocks, TDC select and flop inputs
xpo q sl vdd vdd sg13_lv_pmos w=6u l=0.13u
xno q sl vss vss sg13_lv_nmos w=3u l=0.13u
xcq q vss cparasitic c=3f
* keeper closed while CKV is low, 0.6u/1.2u stacks
xpl1 l1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpl2 sl ckv l1 vdd sg13_lv_pmos w=1.2u l=0.13u
xnl2 sl ckvb l2 vss sg13_lv_nmos w=0.6u l=0.13u
xnl1 l2 q vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends retime_slave

.subckt retime_sync_flop d ckv ckvb q vdd vss
* Pass gate open while CKV is low, 1.5u/3u so that FREF writes m early in the phase
xnt m ckvb d vss sg13_lv_nmos w=1.5u l=0.13u
xpt m ckv d vdd sg13_lv_pmos w=3u l=0.13u

* Latch loop, closed while CKV is high. Both inverters are as strong as the pass gate so that a
* FREF edge in the aperture resolves in tens of picoseconds. Each is skewed towards the edge that
* follows a rising FREF (mb falling, f rising), which is the one that launches CKR.
xpa mb m vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xna mb m vss vss sg13_lv_nmos w=1.5u l=0.13u
xpf f mb vdd vdd sg13_lv_pmos w=4u l=0.13u
xnf f mb vss vss sg13_lv_nmos w=1.5u l=0.13u
xnk m ckv f vss sg13_lv_nmos w=1.2u l=0.13u
xpk m ckvb f vdd sg13_lv_pmos w=2.4u l=0.13u

* Slave pass gate from f, open while CKV is high. A clocked inverter here rose through a PMOS
* stack and took the whole CKV-high phase at ss, so the CKR flop's master got sync too late.
xns s ckv f vss sg13_lv_nmos w=2u l=0.13u
xps s ckvb f vdd sg13_lv_pmos w=4u l=0.13u

* Output 2.5u/3u, strong NMOS for the falling sync edge into the CKR flop's 2u/4u pass gate
xpq q s vdd vdd sg13_lv_pmos w=3u l=0.13u
xnq q s vss vss sg13_lv_nmos w=2.5u l=0.13u

* keeper closed while CKV is low
xpl1 l1 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpl2 s ckv l1 vdd sg13_lv_pmos w=0.6u l=0.13u
xnl2 s ckvb l2 vss sg13_lv_nmos w=0.3u l=0.13u
xnl1 l2 q vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends retime_sync_flop

.subckt retime_ckr_master d ckv ckvb mb vdd vss
* Master of the CKR and CKR2 flops. The whole write must fit the CKV-low phase at ss, so the
* pass gate is 2u/4u and the inverter is skewed to 0.8u/3.2u, which lets mb rise before m has
* fallen to half supply. A falling sync edge up to about 125 ps after its CKV edge at ss and
* 3.68 GHz still launches CKR on time.
xnt m ckvb d vss sg13_lv_nmos w=2u l=0.13u
xpt m ckv d vdd sg13_lv_pmos w=4u l=0.13u
xpa mb m vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xna mb m vss vss sg13_lv_nmos w=0.8u l=0.13u
* weak feedback, 0.3u/0.6u. At 0.6u/1.2u a marginal write resolved later, not sooner.
xpf f mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnf f mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk m ckv f vss sg13_lv_nmos w=0.3u l=0.13u
xpk m ckvb f vdd sg13_lv_pmos w=0.6u l=0.13u
.ends retime_ckr_master

.subckt retime VDD VSS FREF CKV CKVB CKR CKR2
* Take FREF in a synchronising flop first. An edge caught in its aperture then has a
* whole DCO period to resolve before the CKR flop takes it, so CKR is always a clean
* CKV edge, one period after the edge that took FREF. Each of these flops inverts, so sync
* is FREF inverted and CKR follows FREF.
xsync FREF CKV CKVB sync VDD VSS retime_sync_flop
xckrm sync CKV CKVB ckrmb VDD VSS retime_ckr_master
xckrs ckrmb CKV CKVB CKR VDD VSS retime_slave

* CKR2 is CKR one DCO period later. CKR comes about 110 ps after its CKV edge at ss, 1.14 V and
* -40 C, so the inverter and the CKR2 master must write ckr2mb in the rest of that period.
* Inverter 1.5u/3u, skewed for the falling ckrb that follows a rising CKR: 3u NMOS for the
* edge that counts, and 4.5 um of gate on CKR, as the TDC's start replica carries. ckrb rises
* after FREF has fallen, with nanoseconds to spare.
xpi ckrb CKR VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xni ckrb CKR VSS VSS sg13_lv_nmos w=3u l=0.13u
* The CKR flop's own master, with its 2u/4u pass gate and skewed inverter, then writes
* ckr2mb about 35 ps before the next CKV edge there.
xckr2m ckrb CKV CKVB ckr2mb VDD VSS retime_ckr_master
xckr2s ckr2mb CKV CKVB CKR2 VDD VSS retime_slave

* Load CKR2 like CKR, which also drives the CKR2 inverter and the five counter capture clocks,
* so that CKR2 - CKR is one DCO period. Dummy gates of 10.5 um in all.
xpl load CKR2 VDD VDD sg13_lv_pmos w=7u l=0.13u
xnl load CKR2 VSS VSS sg13_lv_nmos w=3.5u l=0.13u
.ends retime

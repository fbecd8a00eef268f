* Johnson counter with capture register
.subckt counter_zero d clk qb rst rstb vdd vss
* input latch: three 1.6u series pull-ups, the first one opened by reset, raise n1 within a CKV high phase at ss
xpr x0 rst vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xp1 x d x0 vdd sg13_lv_pmos w=1.6u l=0.13u
xp2 n1 clk x vdd sg13_lv_pmos w=1.6u l=0.13u
* 0.3u pull-down only has to beat the clocked stack
xn1 n1 d vss vss sg13_lv_nmos w=0.3u l=0.13u
* reset holds n1 low, minimum size against an open latch
xnr n1 rst vss vss sg13_lv_nmos w=0.15u l=0.13u

* Precharge n2 with 0.8u. At 0.4u it reached only 0.75 V within one CKV high phase at ss.
xp3 n2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* 2u stack discharges n2 before the previous flop output can move, 100 ps at ss with 0.6u
xn3 n2 n1 y vss sg13_lv_nmos w=2u l=0.13u
xn4 y clk vss vss sg13_lv_nmos w=2u l=0.13u
* reset holds n2 high while n1 is low, so nothing fights it
xpr2 n2 rstb vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Output latch: 1.6u pull-up settles the next flop input within a CKV phase at ss. The output
* floats once CKVB falls, so the 1u stack must pull it near VSS within the CKVB-high phase. At
* 0.6u it stalled near 0.45 V at ss and the next flop missed the count. A held-high output now
* dips to about 0.75 V while n2 falls at each evaluation.
xp5 qb n2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn5 qb clk z vss sg13_lv_nmos w=1u l=0.13u
xn6 z n2 vss vss sg13_lv_nmos w=1u l=0.13u
* reset pulls qb low against nothing, minimum size
xnr3 qb rst vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends counter_zero

.subckt counter_one d clk qb rstb vdd vss
* input latch: 1.2u series pull-ups raise n1 within a CKV high phase at ss
xp1 x d vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 n1 clk x vdd sg13_lv_pmos w=1.2u l=0.13u
* 0.5u pull-down in series with the reset switch acts like the 0.3u of the other flops
xn1 n1 d xr vss sg13_lv_nmos w=0.5u l=0.13u
xnr xr rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
* reset holds n1 high, minimum size against a cut pull-down
xpr n1 rstb vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Precharge n2 with 0.8u. At 0.4u it reached only 0.75 V within one CKV high phase at ss.
xp3 n2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* 2u stack discharges n2 before the previous flop output can move, 100 ps at ss with 0.6u
xn3 n2 n1 y vss sg13_lv_nmos w=2u l=0.13u
xn4 y clk vss vss sg13_lv_nmos w=2u l=0.13u

* Output latch: 1.6u pull-up settles the next flop input within a CKV phase at ss. The output
* floats once CKVB falls, so the 1u stack must pull it near VSS within the CKVB-high phase. At
* 0.6u it stalled near 0.45 V at ss and the next flop missed the count. A held-high output now
* dips to about 0.75 V while n2 falls at each evaluation.
xp5 qb n2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn5 qb clk z vss sg13_lv_nmos w=1u l=0.13u
xn6 z n2 vss vss sg13_lv_nmos w=1u l=0.13u
* reset pulls qb high, which n2 low leaves unopposed
xpr3 qb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends counter_one

.subckt counter_capture d clk qb vdd vss
* minimum flop: the data has been stable for half a DCO period at the capture
xp1 x d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp2 n1 clk x vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 n1 d vss vss sg13_lv_nmos w=0.2u l=0.13u
xp3 n2 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn3 n2 n1 y vss sg13_lv_nmos w=0.3u l=0.13u
xn4 y clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xp5 qb n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn5 qb clk z vss sg13_lv_nmos w=0.3u l=0.13u
xn6 z n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends counter_capture

.subckt counter VDD VSS CKVB CKR RSTB J4 J3 J2 J1 J0
* Clock the flops from the buffer's CKVB, so that the count changes without a local inverter's
* delay after the falling CKV edge.
xck CKVB VSS cparasitic c=4f

* invert RSTB, 0.3u/0.6u for three small reset gates
xpr rst RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnr rst RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Every flop inverts, so the stored bits alternate in polarity (o0 = J0, o1 = !J1, and so on)
* and the ring of five inversions gives J0 = !J4 without an extra inverter.
xb0 o4 CKVB o0 rst RSTB VDD VSS counter_zero
xb1 o0 CKVB o1 RSTB VDD VSS counter_one
xb2 o1 CKVB o2 rst RSTB VDD VSS counter_zero
xb3 o2 CKVB o3 RSTB VDD VSS counter_one
xb4 o3 CKVB o4 rst RSTB VDD VSS counter_zero

* restore the polarity of the even bits, minimum inverters
xpi0 i0 o0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xni0 i0 o0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpi2 i2 o2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xni2 i2 o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpi4 i4 o4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xni4 i4 o4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Capture straight on CKR: a buffer would push the capture past the count change that follows
* the next falling CKV edge when the retime flop is slow (ss) or resolving.
xj0 i0 CKR J0 VDD VSS counter_capture
xj1 o1 CKR J1 VDD VSS counter_capture
xj2 i2 CKR J2 VDD VSS counter_capture
xj3 o3 CKR J3 VDD VSS counter_capture
xj4 i4 CKR J4 VDD VSS counter_capture
.ends counter

* Crevo loop, transistor blocks with the logic in co-simulation
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ANALOG@
* KLU finds no diagonal element for the node sets below on some nodes, so rshunt gives every node one
* (1e15 Ohm, far below any device's conductance)
.options method=trap klu rshunt=1e15

vsupply vdd 0 {vdd}

* crystal through 1 kOhm
vxtal xs 0 sin(0.6 0.4 120meg 0 0 0)
xrx xs xtal 0 rppd w=1u l=3.7u

* static controls through kit cells
vens ens 0 {vdd}
xen en ens vdd 0 sg13g2_buf_1
vcals cals 0 0
xcal cal cals vdd 0 sg13g2_buf_1

* counter reset released after 2 ns
vrsts rsts 0 pwl(0 0 2n 0 2.03n {vdd})
xrst rstb rsts vdd 0 sg13g2_buf_1

* logic reset released between reference edges
vlrst lrsts 0 pwl(0 0 @RESET_RELEASE@ 0 '@RESET_RELEASE@+30p' {vdd})
xlrst rst_n lrsts vdd 0 sg13g2_buf_1

* analog blocks
xana vdd 0 en xtal rstb cal
+ cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0
+ fref ckv ckr j4 j3 j2 j1 j0
+ @D_NODES@
+ lop lon tp tn dither1 dither0 crevo_analog

* LO load, 200 fF a side
xclop lop 0 cap_cmim w=11.5u l=11.5u
xclon lon 0 cap_cmim w=11.5u l=11.5u

* logic inputs, each a flop's pin and its wire
@D_LOADS@
xwj4 j4 0 cparasitic c=3f
xwj3 j3 0 cparasitic c=3f
xwj2 j2 0 cparasitic c=3f
xwj1 j1 0 cparasitic c=3f
xwj0 j0 0 cparasitic c=3f
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
abridge_in [fref rst_n j4 j3 j2 j1 j0 @D_NODES@]
+ [fref_l rst_n_l j4_l j3_l j2_l j1_l j0_l @D_LOGIC@] to_logic

* logic
acore [fref_l rst_n_l j4_l j3_l j2_l j1_l j0_l @D_LOGIC@]
+ [cb4_d cb3_d cb2_d cb1_d cb0_d ab3_d ab2_d ab1_d ab0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d locked_d pe11_d pe10_d pe9_d pe8_d pe7_d pe6_d pe5_d pe4_d pe3_d pe2_d pe1_d pe0_d td1_d td0_d] crevo
.model crevo d_cosim simulation="./crevo_cosim.so" delay=10p

* logic outputs back to levels, then through kit buffers into the bank drivers
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
abridge_out [cb4_d cb3_d cb2_d cb1_d cb0_d ab3_d ab2_d ab1_d ab0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d locked_d pe11_d pe10_d pe9_d pe8_d pe7_d pe6_d pe5_d pe4_d pe3_d pe2_d pe1_d pe0_d td1_d td0_d]
+ [cb4_a cb3_a cb2_a cb1_a cb0_a ab3_a ab2_a ab1_a ab0_a tb5_a tb4_a tb3_a tb2_a tb1_a tb0_a locked pe11 pe10 pe9 pe8 pe7 pe6 pe5 pe4 pe3 pe2 pe1 pe0 td1_a td0_a] to_level
xdrvcb4 cb4 cb4_a vdd 0 sg13g2_buf_1
xdrvcb3 cb3 cb3_a vdd 0 sg13g2_buf_1
xdrvcb2 cb2 cb2_a vdd 0 sg13g2_buf_1
xdrvcb1 cb1 cb1_a vdd 0 sg13g2_buf_1
xdrvcb0 cb0 cb0_a vdd 0 sg13g2_buf_1
xdrvab3 ab3 ab3_a vdd 0 sg13g2_buf_1
xdrvab2 ab2 ab2_a vdd 0 sg13g2_buf_1
xdrvab1 ab1 ab1_a vdd 0 sg13g2_buf_1
xdrvab0 ab0 ab0_a vdd 0 sg13g2_buf_1
xdrvtb5 tb5 tb5_a vdd 0 sg13g2_buf_1
xdrvtb4 tb4 tb4_a vdd 0 sg13g2_buf_1
xdrvtb3 tb3 tb3_a vdd 0 sg13g2_buf_1
xdrvtb2 tb2 tb2_a vdd 0 sg13g2_buf_1
xdrvtb1 tb1 tb1_a vdd 0 sg13g2_buf_1
xdrvtb0 tb0 tb0_a vdd 0 sg13g2_buf_1
xdrvtd1 dither1 td1_a vdd 0 sg13g2_buf_1
xdrvtd0 dither0 td0_a vdd 0 sg13g2_buf_1

* start the tank near its common mode with a small kick
.ic v(tp)=0.5 v(tn)=0.4

* Hold the bank inputs at their preset levels through the operating point. The
* logic's bridges give half a supply until their first event, and a coarse
* switch left half on at time zero takes about 60 ns to settle through its
* bias resistor, which would still be pulling the DCO during the run.
@IC_CODES@

* TDC line rail at the level that the short TDC deck settles to, not at VDD from the operating point
@TDC_RAIL_IC@

* Start the operating point from the deck's own DC solution. At ff the
* transient's operating point fails from scratch, while a plain op converges.
@NODESETS@

.control
* XSPICE devices tighten trtol from 7 to 1 for the whole circuit. Keep 7, as in the
* preset decks, which takes a quarter less CPU for about 0.04 % of tank frequency.
set xtrtol=7
save v(fref) v(ckv) v(ckr) v(j4) v(j3) v(j2) v(j1) v(j0) v(locked) i(vsupply) v(pe11) v(pe10) v(pe9) v(pe8) v(pe7) v(pe6) v(pe5) v(pe4) v(pe3) v(pe2) v(pe1) v(pe0) v(tb5) v(tb4) v(tb3) v(tb2) v(tb1) v(tb0)
tran @STEP@ @STOP@
wrdata loop_waves.txt v(fref) v(ckv) v(ckr) v(j4) v(j3) v(j2) v(j1) v(j0) v(locked) i(vsupply) v(pe11) v(pe10) v(pe9) v(pe8) v(pe7) v(pe6) v(pe5) v(pe4) v(pe3) v(pe2) v(pe1) v(pe0) v(tb5) v(tb4) v(tb3) v(tb2) v(tb1) v(tb0)
rusage totcputime
.endc
.end

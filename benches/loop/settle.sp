* Crevo settling run, behavioural DCO and counter around the transistor phase detector
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
* KLU solves these decks about a tenth faster than the default solver
.options method=trap klu

vsupply vdd 0 {vdd}

* crystal through 1 kOhm
vxtal xs 0 sin(0.6 0.4 120meg 0 0 0)
xrx xs xtal 0 rppd w=1u l=3.7u

* static controls through kit cells
vcals cals 0 0
xcal cal cals vdd 0 sg13g2_buf_1
vrsts rsts 0 pwl(0 0 2n 0 2.03n {vdd})
xrst rstb rsts vdd 0 sg13g2_buf_1
vlrst lrsts 0 pwl(0 0 @RESET_RELEASE@ 0 '@RESET_RELEASE@+30p' {vdd})
xlrst rst_n lrsts vdd 0 sg13g2_buf_1

* transistor phase detector, wired as in crevo_analog
xref vdd 0 xtal fref ref_buffer
xret vdd 0 fref ckv ckvb ckr ckr2 retime
xtdc vdd 0 fref ckr ckr2 cal
+ @D_NODES@ dither1 dither0 tdc
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f
xwfref fref 0 cparasitic c=10f
xwckr ckr 0 cparasitic c=10f
xwckr2 ckr2 0 cparasitic c=5f
@D_LOADS@

* TDC line rail at the level that the short TDC deck settles to, not at VDD from the operating point
@TDC_RAIL_IC@

* behavioural DCO fitted at this corner: the tuning codes set the frequency
* offset, its integral is the phase, and the tank voltages drive the transistor
* ckv_buffer, whose CKV and CKVB the retime flops need rail to rail and aligned
btune dfreq 0 v='@KTRK@*(32*v(tb5)+16*v(tb4)+8*v(tb3)+4*v(tb2)+2*v(tb1)+v(tb0))/{vdd} - @KTRK@*@TRACK_MID@ + @KACQ@*(8*v(ab3)+4*v(ab2)+2*v(ab1)+v(ab0))/{vdd} - @KACQ@*@ACQ0@'
aphase dfreq phase integrate
.model integrate int(in_offset=0 gain=1 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1e-9 out_ic=0)
btp tp 0 v='0.55+0.4*sin(2*pi*(@F0@*time+v(phase)))'
btn tn 0 v='0.55-0.4*sin(2*pi*(@F0@*time+v(phase)))'
xckv vdd 0 tp tn ckv ckvb ckv_buffer
* counter clock pins
xwcnt ckvb 0 cparasitic c=10f

* behavioural Johnson counter on falling CKV, captured by CKR
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
abridge_ck [ckv ckr rstb fref rst_n @D_NODES@] [ckv_l ckr_l rstb_l fref_l rst_n_l @D_LOGIC@] to_logic
.model flip d_inverter rise_delay=1p fall_delay=1p
ackvb ckv_l ckvb_l flip
arst rstb_l clear_l flip
* The count flops change as long after the falling CKV edge as the TSPC counter's
* latest bit, timed at this corner by the counter deck.
.model johnson d_dff clk_delay=@COUNT_DELAY@ set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0
.model capture d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0
ac0 c4n_l ckvb_l null clear_l c0_l c0n_l johnson
ac1 c0_l ckvb_l null clear_l c1_l c1n_l johnson
ac2 c1_l ckvb_l null clear_l c2_l c2n_l johnson
ac3 c2_l ckvb_l null clear_l c3_l c3n_l johnson
ac4 c3_l ckvb_l null clear_l c4_l c4n_l johnson
ak0 c0_l ckr_l null null j0_l j0n_l capture
ak1 c1_l ckr_l null null j1_l j1n_l capture
ak2 c2_l ckr_l null null j2_l j2n_l capture
ak3 c3_l ckr_l null null j3_l j3n_l capture
ak4 c4_l ckr_l null null j4_l j4n_l capture

* logic
acore [fref_l rst_n_l j4_l j3_l j2_l j1_l j0_l @D_LOGIC@]
+ [cb4_d cb3_d cb2_d cb1_d cb0_d ab3_d ab2_d ab1_d ab0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d locked_d pe11_d pe10_d pe9_d pe8_d pe7_d pe6_d pe5_d pe4_d pe3_d pe2_d pe1_d pe0_d td1_d td0_d] crevo
.model crevo d_cosim simulation="./crevo_cosim.so" delay=10p

* logic outputs back to levels through the bank drivers' kit buffers
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
abridge_out [cb4_d cb3_d cb2_d cb1_d cb0_d ab3_d ab2_d ab1_d ab0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d locked_d pe11_d pe10_d pe9_d pe8_d pe7_d pe6_d pe5_d pe4_d pe3_d pe2_d pe1_d pe0_d td1_d td0_d j4_l j3_l j2_l j1_l j0_l]
+ [cb4_a cb3_a cb2_a cb1_a cb0_a ab3_a ab2_a ab1_a ab0_a tb5_a tb4_a tb3_a tb2_a tb1_a tb0_a locked pe11 pe10 pe9 pe8 pe7 pe6 pe5 pe4 pe3 pe2 pe1 pe0 td1_a td0_a j4 j3 j2 j1 j0] to_level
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

.control
* The d_cosim device tightens trtol from 7 to 1 for the whole circuit. Keep 7, as in the
* check deck and every TDC bench, which halves the run.
set xtrtol=7
save v(fref) v(ckv) v(ckr) v(j4) v(j3) v(j2) v(j1) v(j0) v(locked) i(vsupply) v(pe11) v(pe10) v(pe9) v(pe8) v(pe7) v(pe6) v(pe5) v(pe4) v(pe3) v(pe2) v(pe1) v(pe0) v(tb5) v(tb4) v(tb3) v(tb2) v(tb1) v(tb0)
tran @STEP@ @STOP@
wrdata settle_waves.txt v(fref) v(ckv) v(ckr) v(j4) v(j3) v(j2) v(j1) v(j0) v(locked) i(vsupply) v(pe11) v(pe10) v(pe9) v(pe8) v(pe7) v(pe6) v(pe5) v(pe4) v(pe3) v(pe2) v(pe1) v(pe0) v(tb5) v(tb4) v(tb3) v(tb2) v(tb1) v(tb0)
rusage totcputime
.endc
.end

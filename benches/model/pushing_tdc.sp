* Crevo delay pushing of the TDC's start and stop paths and its step under supply ripple
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
* KLU solves these decks about a tenth faster than the default solver
.options method=trap klu

* supply with the ripple on every block
.param ripple=@RIPPLE_V@
vsupply vdd 0 sin({vdd} {ripple} @RIPPLE_HZ@ 0 0 @RIPPLE_PHASE@)

* FREF pulses at 120 MHz, over one whole ripple period, through copies of the reference buffer's
* last two inverters (4u/6u, then 12u/18u), whose edge sets the start replica's delay and its
* pushing, as in the check deck.
vfref fref_src 0 pwl(
+ @FREF_PWL@)
xi2n o2 fref_src 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xi2p o2 fref_src vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xi3n fref o2 0 0 sg13_lv_nmos w=12u l=0.13u ng=8
xi3p fref o2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=8
xwfref fref 0 cparasitic c=10f

* Stands in for the ckv_buffer's output stage. CKV carries about 30 fF of retime and counter
* inputs, and a kit buffer's slow edges leave the retime flops too short a clock phase.
.subckt pushing_predriver a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends pushing_predriver
.subckt pushing_driver a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=16u l=0.13u
xn y a vss vss sg13_lv_nmos w=8u l=0.13u
.ends pushing_driver

* CKV at FCW 30 in bursts around each FREF edge, four edges ahead of each rising one, so that the
* TDC idles between pairs
vckv ckv_src 0 pwl(
+ @CKV_PWL@)
xckv1 ckv_src ckv_b vdd 0 pushing_predriver
xckv2 ckv_b ckv vdd 0 pushing_driver
xwckv ckv 0 cparasitic c=15f

* CKVB from the inverted source through the same drivers, as the ckv_buffer gives the pair
bckvb ckvb_src 0 v={vdd} - v(ckv_src)
xckvb1 ckvb_src ckvb_b vdd 0 pushing_predriver
xckvb2 ckvb_b ckvb vdd 0 pushing_driver
xwckvb ckvb 0 cparasitic c=15f

* retime, counter and TDC as in the loop, CAL low
vrstb rstb_src 0 {vdd}
xrstb rstb rstb_src vdd 0 sg13g2_buf_1
vcal cal_src 0 0
xcal cal cal_src vdd 0 sg13g2_buf_1
xretime vdd 0 fref ckv ckvb ckr ckr2 retime
xwckr ckr 0 cparasitic c=10f
xwckr2 ckr2 0 cparasitic c=5f
xcounter vdd 0 ckvb ckr rstb j4 j3 j2 j1 j0 counter
xwj4 j4 0 cparasitic c=3f
xwj3 j3 0 cparasitic c=3f
xwj2 j2 0 cparasitic c=3f
xwj1 j1 0 cparasitic c=3f
xwj0 j0 0 cparasitic c=3f
* start dither off, as in the tdc bench
xtdc vdd 0 fref ckr ckr2 cal
+ @D_NODES@ 0 0 tdc
@D_LOADS@

* TDC line rail from its settled level under these pairs
@TDC_RAIL_IC@

.control
@TDC_RAIL_SETTLING@save v(vdd) v(fref) v(ckv) v(ckr) v(xtdc.s0) v(xtdc.p0) v(xtdc.s20) v(xtdc.p20)
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata tdc_waves.txt v(vdd) v(fref) v(ckv) v(ckr) v(xtdc.s0) v(xtdc.p0) v(xtdc.s20) v(xtdc.p20)
.endc
.end

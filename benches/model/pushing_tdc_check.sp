* Crevo TDC interval pushing by a second method: the same pairs with the ripple and without it
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
* KLU solves these decks about a tenth faster than the default solver
.options method=trap klu

* supply with the ripple on every block; the run without it sets ripple to 0
.param ripple=@RIPPLE_V@
vsupply vdd 0 sin({vdd} {ripple} @RIPPLE_HZ@ 0 0 @RIPPLE_PHASE@)

* FREF at 120 MHz, half high as the reference buffer squares the crystal, through copies of the
* reference buffer's last two inverters (4u/6u, then 12u/18u) into 10 fF of wire, as in crevo_analog
vfref fref_src 0 pwl(
+ @FREF_PWL@)
xi2n o2 fref_src 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xi2p o2 fref_src vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xi3n fref o2 0 0 sg13_lv_nmos w=12u l=0.13u ng=8
xi3p fref o2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=8
xwfref fref 0 cparasitic c=10f

* CKV and CKVB run without a break at FCW 30, each through two inverters on VDD (4u/2u, then
* 16u/8u) into 15 fF of wire, as the pushing deck drives its CKV bursts
.subckt check_driver a y vdd vss
xp1 b a vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1 b a vss vss sg13_lv_nmos w=2u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=16u l=0.13u
xn2 y b vss vss sg13_lv_nmos w=8u l=0.13u
.ends check_driver
vckv ckv_src 0 pulse(0 {vdd} @CKV_DELAY@ @EDGE@ @EDGE@ @CKV_HIGH@ @T_DCO@)
xckv ckv_src ckv vdd 0 check_driver
xwckv ckv 0 cparasitic c=15f
bckvb ckvb_src 0 v={vdd} - v(ckv_src)
xckvb ckvb_src ckvb vdd 0 check_driver
xwckvb ckvb 0 cparasitic c=15f

* retime, counter and TDC with crevo_analog's wire loads and the logic's register inputs, CAL low, start dither off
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
xtdc vdd 0 fref ckr ckr2 cal
+ @D_NODES@ 0 0 tdc
@D_LOADS@

* TDC line rail from its settled level under these pairs
@TDC_RAIL_IC@

.control
@TDC_RAIL_SETTLING@save v(vdd) v(fref) v(ckv) v(ckr) v(xtdc.s0) v(xtdc.p0) v(xtdc.s20) v(xtdc.p20)
alterparam ripple=0
reset
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata tdc_check_still.txt v(vdd) v(fref) v(ckv) v(ckr) v(xtdc.s0) v(xtdc.p0) v(xtdc.s20) v(xtdc.p20)
alterparam ripple=@RIPPLE_V@
reset
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata tdc_check_ripple.txt v(vdd) v(fref) v(ckv) v(ckr) v(xtdc.s0) v(xtdc.p0) v(xtdc.s20) v(xtdc.p20)
.endc
.end

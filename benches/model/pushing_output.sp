* Crevo delay pushing of the reference buffer, CKV buffer, divider and LO buffer under supply ripple
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
* KLU solves these decks about a tenth faster than the default solver
.options method=trap klu

* supply with the ripple on every block
vsupply vdd 0 sin({vdd} @RIPPLE_V@ @RIPPLE_HZ@)
xbias vdd 0 vdd vbp vbn bias

* crystal through 1 kOhm into the reference buffer, loaded as in the loop
vcrystal crystal 0 sin(0.6 0.4 @F_REF@)
xrsource crystal xtal 0 rppd w=0.5u l=1.67u
xref vdd 0 xtal fref ref_buffer
xwfref fref 0 cparasitic c=10f
xlf1 lf1 fref vdd 0 sg13g2_inv_4
xlf2 lf2 fref vdd 0 sg13g2_inv_2

* tank-like drive at FCW 30, 0.4 V a side about the tank's common mode as in the phase
* detector sweep; the CKV buffer does not toggle at ss on the 0.2 V of the LO buffer bench
vtankp tp 0 sin(0.55 0.4 @F_DCO@)
vtankn tn 0 sin(0.55 -0.4 @F_DCO@)
xrsp tp inp 0 rppd w=10u l=0.7u
xrsn tn inn 0 rppd w=10u l=0.7u

* CKV buffer into the retime and counter clock pins
xckv vdd 0 inp inn ckv ckvb ckv_buffer
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f
xl1 l1 ckv vdd 0 sg13g2_inv_4
xl2 l2 ckvb vdd 0 sg13g2_inv_4

* divider into the LO buffer and its 200 fF a side
xdiv vdd 0 vbn inp inn ip in qp qn divider
xwip ip 0 cparasitic c=5f
xwin in 0 cparasitic c=5f
xlo vdd 0 vbn ip in lop lon lo_buffer
xclp lop 0 cap_cmim w=11.5u l=11.5u
xcln lon 0 cap_cmim w=11.5u l=11.5u
.ic v(ip)=1.1 v(in)=0.9

.control
save v(vdd) v(fref) v(ckv) v(ip) v(in) v(lop) v(lon)
tran @STEP@ @STOP@ 0 @STEP@
wrdata output_waves.txt v(vdd) v(fref) v(ckv) v(ip) v(in) v(lop) v(lon)
.endc
.end

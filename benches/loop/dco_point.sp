* Crevo DCO at one code, with the loads of the loop
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
* KLU solves these decks about a tenth faster than the default solver
.options method=trap klu

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias and oscillator, with VBP raised by VBP_SHIFT to cut the tail current
xbias vdd 0 en vbp_bias vbn bias
vshift vbp vbp_bias @VBP_SHIFT@
xdco vdd 0 vbp tp tn cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 dco_core
xcoil tp tn coil

* tank loads as in the loop
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xdiv vdd 0 vbn tp tn ip in qp qn divider
xlo vdd 0 vbn ip in lop lon lo_buffer
xcklo lop 0 cap_cmim w=11.5u l=11.5u
xcklon lon 0 cap_cmim w=11.5u l=11.5u
* Stand in for the retime and counter clock inputs, about 20 fF on each clock. The
* real cells moved the frequency by under 0.1 MHz at ss and doubled the deck's CPU.
xl1 l1 ckv vdd 0 sg13g2_inv_4
xl2 l2 ckvb vdd 0 sg13g2_inv_4

* Give these nets the wire loads of crevo_analog. The 4 fF a side on the tank
* lower the frequency by about 2 MHz, so the check run's codes depend on them.
xwtp tp 0 cparasitic c=4f
xwtn tn 0 cparasitic c=4f
xwip ip 0 cparasitic c=5f
xwin in 0 cparasitic c=5f
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f

* bank codes through kit buffers
@CODES@

* start the tank near its common mode with a small kick
.ic v(tp)=0.5 v(tn)=0.4

.control
tran @STEP@ @STOP@
meas tran t_first when v(ckv)={vdd/2} rise=@FIRST@
meas tran t_last when v(ckv)={vdd/2} rise=@LAST@
let f_ghz = (@LAST@ - @FIRST@) / (t_last - t_first) / 1e9
print f_ghz
.endc
.end

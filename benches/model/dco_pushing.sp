* Crevo DCO at mid band under a supply ripple
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @SPLIT@
.options method=trap

* steady and rippled supplies
vsteady vdd 0 {vdd}
vripple ripple 0 sin({vdd} @AMPLITUDE@ @FREQUENCY@)
ven en 0 {vdd}

* bias, oscillator and coil
xbias @BIAS@ 0 en vbp vbn bias
xdco @CORE@ @RAIL@ 0 vbp tp tn cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 dco_core_split
xcoil tp tn coil

* tank loads as in the loop
xckv @LOADS@ 0 tp tn ckv ckvb ckv_buffer
xdiv @LOADS@ 0 vbn tp tn ip in qp qn divider
xlo @LOADS@ 0 vbn ip in lop lon lo_buffer
xcklo lop 0 cap_cmim w=11.5u l=11.5u
xcklon lon 0 cap_cmim w=11.5u l=11.5u
xl1 l1 ckv @LOADS@ 0 sg13g2_inv_4
xl2 l2 ckvb @LOADS@ 0 sg13g2_inv_4

* bank codes, held steady so that only the core pushes through its drivers
@CODES@

* start the tank near its common mode with a small kick
.ic v(tp)=0.5 v(tn)=0.4

.control
save v(tp) v(tn)
tran @STEP@ @STOP@ 0 @STEP@
let swing = v(tp) - v(tn)
wrdata @WAVES@ swing
rusage totcputime
.endc
.end

* Crevo DCO start-up for the noise estimate
.include @HEADER@
.include @NETLIST@
.options method=trap

* Supply, bias and oscillator
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vhigh high 0 {vdd}
xbias vdd 0 en vbp vbn bias
xdco vdd 0 vbp tp tn cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 dco_core
xcoil tp tn coil

* Hold the band code through resistors
@CODES@

* Start the tank near its common mode with a small differential
.ic v(tp)=0.5 v(tn)=0.4
.save v(tp) v(tn)

.control
tran @STEP@ @STOP@ 0 @STEP@
wrdata startup_waves.txt v(tp) v(tn)
.endc
.end

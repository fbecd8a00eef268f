* Crevo DCO noise at bias points of the cycle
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

* Hold the tank at one phase of the cycle
* The sense resistors are noiseless and far below the tank's impedance, so the noise across each
* is its node's short-circuit noise current times the resistance.
vholdp holdp 0 dc 0.5 ac 1
vholdn holdn 0 dc 0.4
rsensep holdp tp @SENSE@ noisy=0
rsensen holdn tn @SENSE@ noisy=0

.control
@POINTS@
.endc
.end

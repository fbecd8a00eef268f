* Crevo DCO charge kicks for the impulse sensitivity
.include @HEADER@
.include @NETLIST@
.options method=trap

* Supply both copies
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vhigh high 0 {vdd}

* Keep one copy unkicked as the reference
xbias_a vdd 0 en vbp_a vbn_a bias
xdco_a vdd 0 vbp_a tp_a tn_a cb4_a cb3_a cb2_a cb1_a cb0_a ab3_a ab2_a ab1_a ab0_a tb5_a tb4_a tb3_a tb2_a tb1_a tb0_a dco_core
xcoil_a tp_a tn_a coil
@CODES_A@

* Build a second copy to kick
xbias_b vdd 0 en vbp_b vbn_b bias
xdco_b vdd 0 vbp_b tp_b tn_b cb4_b cb3_b cb2_b cb1_b cb0_b ab3_b ab2_b ab1_b ab0_b tb5_b tb4_b tb3_b tb2_b tb1_b tb0_b dco_core
xcoil_b tp_b tn_b coil
@CODES_B@

* Kick TP of the second copy
* Both copies share one time grid, so the integration error of the grid cancels in their phase difference.
ikick 0 tp_b pwl(@KICKS@)

* Refine the grid around each kick
* This zero source only places breakpoints, one every fiftieth of a cycle from a quarter cycle before
* each kick to a cycle after it. ngspice restarts its step small after each breakpoint, which gives
* over 200 steps a cycle there, and the script checks the count.
vgrid grid 0 pwl(@GRID@)

.ic v(tp_a)=0.5 v(tn_a)=0.4 v(tp_b)=0.5 v(tn_b)=0.4
.save v(tp_a) v(tn_a) v(tp_b) v(tn_b)

.control
tran @STEP@ @STOP@ 0 @STEP@
wrdata kicks_waves.txt v(tp_a) v(tn_a) v(tp_b) v(tn_b)
.endc
.end

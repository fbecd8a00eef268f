* Crevo bias and DCO tail started from EN
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.options method=trap klu

vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 @EN_TIME@ 0 @EN_DONE@ {vdd})

* bias and oscillator
xbias vdd 0 en vbp vbn bias
xdco vdd 0 vbp tp tn cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 dco_core
xcoil tp tn coil

* Hold the tank still, which leaves the DC operating point as it is
* A running tank needs picosecond steps (0.3 us of it took 5.5 CPU-minutes), so the DCO's frequency
* at each VBP comes from the point decks instead.
rstill tp tn 50

* Load VBN with the divider and lo_buffer tails
* Their latches would oscillate on a still tank and slow the deck, so only the tail devices are placed.
xdivm vdd vbn 0 0 sg13_lv_nmos w=64u l=1u ng=8
xdivs vdd vbn 0 0 sg13_lv_nmos w=64u l=1u ng=8
xlot vdd vbn 0 0 sg13_lv_nmos w=120u l=1u ng=16

* bank codes through kit buffers
@CODES@

.control
tran @STEP@ @STOP@ 0 @STEP@
wrdata startup_vbp.txt v(vbp)
.endc
.end

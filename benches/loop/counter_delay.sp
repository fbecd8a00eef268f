* Crevo counter delay after the falling CKV edge
.include @HEADER@
.include @NETLIST@
.options method=trap klu

vsupply vdd 0 {vdd}

* tank at the loop's frequency, 0.4 V a side
vtp tp 0 sin(0.55 0.4 @FREQ@ 0 0 0)
vtn tn 0 sin(0.55 0.4 @FREQ@ 0 0 180)
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f

* counter released after 1 ns, capture clock held low
vrstb rstb 0 pwl(0 0 1n 0 1.03n {vdd})
vckr ckr 0 0
xcnt vdd 0 ckvb ckr rstb j4 j3 j2 j1 j0 counter

.control
tran 1p @STOP@ 0 2p
wrdata counter_delay_waves.txt v(ckv) v(xcnt.i0) v(xcnt.o1) v(xcnt.i2) v(xcnt.o3) v(xcnt.i4)
.endc
.end

* Crevo counter delay after the falling CKV edge
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.options method=trap klu
.param tank_run=1 tank_amplitude=0.4 tank_mean=0.55 coil_r=@COIL_R@

vsupply vdd 0 {vdd}

.if (tank_run == 1)
* DCO, bias and coil with the loop's tank loads, at the preset code nearest the loop's frequency
xbias vdd 0 vdd vbp vbn bias
xdco vdd 0 vbp tp tn cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 dco_core
xcoil tp tn coil
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xdiv vdd 0 vbn tp tn ip in qp qn divider
xlo vdd 0 vbn ip in lop lon lo_buffer
xcklo lop 0 cap_cmim w=11.5u l=11.5u
xcklon lon 0 cap_cmim w=11.5u l=11.5u
xl1 l1 ckv vdd 0 sg13g2_inv_4
xl2 l2 ckvb vdd 0 sg13g2_inv_4
xwtp tp 0 cparasitic c=4f
xwtn tn 0 cparasitic c=4f
xwip ip 0 cparasitic c=5f
xwin in 0 cparasitic c=5f
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f
@CODES@
.ic v(tp)=0.5 v(tn)=0.4
.tran @DCO_STEP@ 16n
.save v(vdd) v(tp) v(tn) v(ckv)
.else

* tank sines at the short run's amplitude, through the coil's winding resistance
vtp tps 0 sin({tank_mean} {tank_amplitude} @FREQ@ 0 0 0)
vtn tns 0 sin({tank_mean} {tank_amplitude} @FREQ@ 0 0 180)
rtp tps tp {coil_r}
rtn tns tn {coil_r}
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f

* counter released after 1 ns, capture clock held low
vrstb rstb 0 pwl(0 0 1n 0 1.03n {vdd})
vckr ckr 0 0
xcnt vdd 0 ckvb ckr rstb j4 j3 j2 j1 j0 counter
.tran 1p @STOP@ 0 2p
.save v(ckv) v(xcnt.i0) v(xcnt.o1) v(xcnt.i2) v(xcnt.o3) v(xcnt.i4)
.endif

.control
* measure the tank and set the drive from it
run
meas tran tp_top max v(tp) from=12n to=16n
meas tran tp_bottom min v(tp) from=12n to=16n
meas tran tn_top max v(tn) from=12n to=16n
meas tran tn_bottom min v(tn) from=12n to=16n
let tank_amplitude_v = (tp_top - tp_bottom + tn_top - tn_bottom) / 4
let tank_mean_v = (tp_top + tp_bottom + tn_top + tn_bottom) / 4
print tank_amplitude_v tank_mean_v
alterparam tank_run=0
alterparam tank_amplitude=$&tank_amplitude_v
alterparam tank_mean=$&tank_mean_v
reset

* counter
run
wrdata counter_delay_waves.txt v(ckv) v(xcnt.i0) v(xcnt.o1) v(xcnt.i2) v(xcnt.o3) v(xcnt.i4)
.endc
.end

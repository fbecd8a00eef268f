* Counter captures at 3.68 GHz

.param period=271.74p fref_period=3.3316n fref_start=3n release=2.19n captures=14
.param tank_run=1 tank_amplitude=0.4 tank_mean=0.55 coil_r=2.262
.csparam period={period} fref_period={fref_period} fref_start={fref_start} captures={captures}
.options method=trap

.subckt counter_bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends counter_bench_inv

* A copy of the reference buffer's three output inverters, 1.5u/2.2u, 4u/6u and 12u/18u, so
* that FREF reaches the retime's pass gate with the edge that the top level gives it. The whole
* ref_buffer would need microseconds for its crystal mean to settle. Change both together.
.subckt counter_bench_fref a y vdd vss
xi1n o1 a vss vss sg13_lv_nmos w=1.5u l=0.13u
xi1p o1 a vdd vdd sg13_lv_pmos w=2.2u l=0.13u
xi2n o2 o1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xi2p o2 o1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xi3n y o2 vss vss sg13_lv_nmos w=12u l=0.13u ng=8
xi3p y o2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=8
.ends counter_bench_fref

* The TDC's inputs on CKR and CKR2 with CAL high, as in the tdc cell: the start-off inverter on
* CKR, the pass-gate muxes (CKR's on in the start mux and off in the stop mux, CKR2's on in the
* stop mux) and the 0.4u/0.8u mux buffers behind them. The whole tdc cell would add its 66 stages
* and its rail to a one-minute deck. Change both together.
.subckt counter_bench_tdc_inputs ckr ckr2 vdd vss
xpo off ckr vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xno off ckr vss vss sg13_lv_nmos w=0.6u l=0.13u
xnbs ms vdd ckr vss sg13_lv_nmos w=0.4u l=0.13u
xpbs ms vss ckr vdd sg13_lv_pmos w=0.4u l=0.13u
xnap mp vss ckr vss sg13_lv_nmos w=0.4u l=0.13u
xpap mp vdd ckr vdd sg13_lv_pmos w=0.4u l=0.13u
xnbp mp vdd ckr2 vss sg13_lv_nmos w=0.4u l=0.13u
xpbp mp vss ckr2 vdd sg13_lv_pmos w=0.4u l=0.13u
xpms si ms vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnms si ms vss vss sg13_lv_nmos w=0.4u l=0.13u
xpmp pi mp vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnmp pi mp vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends counter_bench_tdc_inputs

vdd vdd 0 {vdd}

.if (tank_run == 1)
* DCO, bias and coil with the loop's tank loads, at a code near 3.68 GHz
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
.if (vdd < 1.17)
vcb4s cb4s 0 {vdd}
xdrvcb4 cb4 cb4s vdd 0 sg13g2_buf_1
vcb3s cb3s 0 0
xdrvcb3 cb3 cb3s vdd 0 sg13g2_buf_1
vcb2s cb2s 0 {vdd}
xdrvcb2 cb2 cb2s vdd 0 sg13g2_buf_1
vcb1s cb1s 0 0
xdrvcb1 cb1 cb1s vdd 0 sg13g2_buf_1
vcb0s cb0s 0 0
xdrvcb0 cb0 cb0s vdd 0 sg13g2_buf_1
vab3s ab3s 0 {vdd}
xdrvab3 ab3 ab3s vdd 0 sg13g2_buf_1
vab2s ab2s 0 0
xdrvab2 ab2 ab2s vdd 0 sg13g2_buf_1
vab1s ab1s 0 0
xdrvab1 ab1 ab1s vdd 0 sg13g2_buf_1
vab0s ab0s 0 0
xdrvab0 ab0 ab0s vdd 0 sg13g2_buf_1
vtb5s tb5s 0 {vdd}
xdrvtb5 tb5 tb5s vdd 0 sg13g2_buf_1
vtb4s tb4s 0 0
xdrvtb4 tb4 tb4s vdd 0 sg13g2_buf_1
vtb3s tb3s 0 0
xdrvtb3 tb3 tb3s vdd 0 sg13g2_buf_1
vtb2s tb2s 0 0
xdrvtb2 tb2 tb2s vdd 0 sg13g2_buf_1
vtb1s tb1s 0 0
xdrvtb1 tb1 tb1s vdd 0 sg13g2_buf_1
vtb0s tb0s 0 0
xdrvtb0 tb0 tb0s vdd 0 sg13g2_buf_1
.elseif (vdd > 1.23)
vcb4s cb4s 0 {vdd}
xdrvcb4 cb4 cb4s vdd 0 sg13g2_buf_1
vcb3s cb3s 0 0
xdrvcb3 cb3 cb3s vdd 0 sg13g2_buf_1
vcb2s cb2s 0 0
xdrvcb2 cb2 cb2s vdd 0 sg13g2_buf_1
vcb1s cb1s 0 0
xdrvcb1 cb1 cb1s vdd 0 sg13g2_buf_1
vcb0s cb0s 0 0
xdrvcb0 cb0 cb0s vdd 0 sg13g2_buf_1
vab3s ab3s 0 {vdd}
xdrvab3 ab3 ab3s vdd 0 sg13g2_buf_1
vab2s ab2s 0 0
xdrvab2 ab2 ab2s vdd 0 sg13g2_buf_1
vab1s ab1s 0 0
xdrvab1 ab1 ab1s vdd 0 sg13g2_buf_1
vab0s ab0s 0 0
xdrvab0 ab0 ab0s vdd 0 sg13g2_buf_1
vtb5s tb5s 0 {vdd}
xdrvtb5 tb5 tb5s vdd 0 sg13g2_buf_1
vtb4s tb4s 0 0
xdrvtb4 tb4 tb4s vdd 0 sg13g2_buf_1
vtb3s tb3s 0 0
xdrvtb3 tb3 tb3s vdd 0 sg13g2_buf_1
vtb2s tb2s 0 0
xdrvtb2 tb2 tb2s vdd 0 sg13g2_buf_1
vtb1s tb1s 0 0
xdrvtb1 tb1 tb1s vdd 0 sg13g2_buf_1
vtb0s tb0s 0 0
xdrvtb0 tb0 tb0s vdd 0 sg13g2_buf_1
.else
vcb4s cb4s 0 {vdd}
xdrvcb4 cb4 cb4s vdd 0 sg13g2_buf_1
vcb3s cb3s 0 0
xdrvcb3 cb3 cb3s vdd 0 sg13g2_buf_1
vcb2s cb2s 0 0
xdrvcb2 cb2 cb2s vdd 0 sg13g2_buf_1
vcb1s cb1s 0 {vdd}
xdrvcb1 cb1 cb1s vdd 0 sg13g2_buf_1
vcb0s cb0s 0 0
xdrvcb0 cb0 cb0s vdd 0 sg13g2_buf_1
vab3s ab3s 0 {vdd}
xdrvab3 ab3 ab3s vdd 0 sg13g2_buf_1
vab2s ab2s 0 0
xdrvab2 ab2 ab2s vdd 0 sg13g2_buf_1
vab1s ab1s 0 0
xdrvab1 ab1 ab1s vdd 0 sg13g2_buf_1
vab0s ab0s 0 0
xdrvab0 ab0 ab0s vdd 0 sg13g2_buf_1
vtb5s tb5s 0 {vdd}
xdrvtb5 tb5 tb5s vdd 0 sg13g2_buf_1
vtb4s tb4s 0 0
xdrvtb4 tb4 tb4s vdd 0 sg13g2_buf_1
vtb3s tb3s 0 0
xdrvtb3 tb3 tb3s vdd 0 sg13g2_buf_1
vtb2s tb2s 0 0
xdrvtb2 tb2 tb2s vdd 0 sg13g2_buf_1
vtb1s tb1s 0 0
xdrvtb1 tb1 tb1s vdd 0 sg13g2_buf_1
vtb0s tb0s 0 0
xdrvtb0 tb0 tb0s vdd 0 sg13g2_buf_1
.endif
.ic v(tp)=0.5 v(tn)=0.4
.tran 5.4p 16n
.save v(vdd) v(tp) v(tn) v(ckv)
.else
* tank sines at the short run's amplitude, through the coil's winding resistance
vtp tps 0 sin({tank_mean} {tank_amplitude} {1/period} 0 0 0)
vtn tns 0 sin({tank_mean} {tank_amplitude} {1/period} 0 0 180)
rtp tps tp {coil_r}
rtn tns tn {coil_r}
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f

* FREF with 25 ps edges walks over CKV by 0.26 of a period each cycle. The source falls at
* fref_start, and the three inverters below make FREF rise there.
vfref fref_src 0 pulse({vdd} 0 {fref_start} 25p 25p {fref_period/2-25e-12} {fref_period})
vrstb rstb_src 0 pwl(0 0 {release} 0 {release+25e-12} {vdd})

* drive FREF through the reference buffer's output inverters and RSTB through small inverters
xfref fref_src fref vdd 0 counter_bench_fref
xwfref fref 0 cparasitic c=10f
xrstb1 rstb_src rstb_b vdd 0 counter_bench_inv
xrstb2 rstb_b rstb vdd 0 counter_bench_inv

xretime vdd 0 fref ckv ckvb ckr ckr2 retime
xcounter vdd 0 ckvb ckr rstb j4 j3 j2 j1 j0 counter

* CKR and CKR2 wires to the TDC and counter, as in crevo_analog, the TDC's inputs and the logic
* register inputs
xwckr ckr 0 cparasitic c=10f
xwckr2 ckr2 0 cparasitic c=5f
xtdc ckr ckr2 vdd 0 counter_bench_tdc_inputs
xc4 j4 0 cparasitic c=3f
xc3 j3 0 cparasitic c=3f
xc2 j2 0 cparasitic c=3f
xc1 j1 0 cparasitic c=3f
xc0 j0 0 cparasitic c=3f

.save v(vdd) v(ckv) v(fref) v(ckr) v(ckr2) v(rstb) v(j4) v(j3) v(j2) v(j1) v(j0)
.tran 1p 51n 0 5p
.endif

.control
* measure the tank and set the drive from it
run
let half = v(vdd)[0] / 2
meas tran dco_first when v(ckv)=$&half rise=25
meas tran dco_last when v(ckv)=$&half rise=45
meas tran tp_top max v(tp) from=12n to=16n
meas tran tp_bottom min v(tp) from=12n to=16n
meas tran tn_top max v(tn) from=12n to=16n
meas tran tn_bottom min v(tn) from=12n to=16n
let dco_f_ghz = 20 / (dco_last - dco_first) / 1e9
let tank_amplitude_v = (tp_top - tp_bottom + tn_top - tn_bottom) / 4
let tank_mean_v = (tp_top + tp_bottom + tn_top + tn_bottom) / 4
print dco_f_ghz tank_amplitude_v tank_mean_v
alterparam tank_run=0
alterparam tank_amplitude=$&tank_amplitude_v
alterparam tank_mean=$&tank_mean_v
reset

* captures
run
linearize
let h = 0.5*v(vdd)[0]
let dt = time[1] - time[0]
let last = length(time) - 1

* mark every CKV edge
let above = v(ckv) gt h
let falls = (above[0,last-1] - above[1,last]) gt 0.5
let rises = (above[1,last] - above[0,last-1]) gt 0.5
let position = vector(last)
let ckr_above = v(ckr) gt h
let ckr_rises = (ckr_above[1,last] - ckr_above[0,last-1]) gt 0.5
let released = floor(mean(v(rstb) lt h)*length(time) + 0.5)
let ckr2_above = v(ckr2) gt h
let ckr2_rises = (ckr2_above[1,last] - ckr2_above[0,last-1]) gt 0.5

* The counter misses the first falling CKV edge after the asynchronous reset release when the
* release comes less than about 250 ps ahead of it (ss), so every capture is judged against the
* first one.
let count_errors = 0
let ckr2_min = 100
let ckr2_max = 0
let anchored = 0
let offset = 0
let n = 0
while n < captures
  * Find the one rising CKR edge within 1 ns of FREF. The synchronising flop puts it one to
  * two DCO periods and a clock-to-output after FREF.
  let window0 = floor((fref_start + n*fref_period)/dt)
  let window1 = window0 + floor(1e-9/dt)
  let ckr_edges = floor(mean(ckr_rises[window0,window1])*(window1 - window0 + 1) + 0.5)
  let rise = 1 + floor(mean(ckr_rises[window0,window1]*position[window0,window1])*(window1 - window0 + 1) + 0.5)

  * Count a missing or doubled CKR edge as an error, since no launching edge can be found
  if ckr_edges ne 1
    let count_errors = count_errors + 1
    echo capture $&n has $&ckr_edges CKR edges
    * nor a CKR2 delay, so both CKR2 figures are set where no limit passes (0 and 3 periods)
    let ckr2_min = 0
    let ckr2_max = 3
  else
    * The count refers to the rising CKV edge that launched CKR, the last one at least 40 ps earlier.
    let late = rise - floor(40e-12/dt)
    let early = late - floor(period/dt) + 1
    let launch = floor(mean(rises[early,late]*position[early,late])*(late - early + 1) + 0.5)
    let edges = floor(mean(falls[released,launch])*(launch - released + 1) + 0.5)
    let expected = edges - 10*floor(edges/10 + 0.001)

    * decode the capture a nanosecond later
    let sample = rise + floor(1e-9/dt)
    let ones = (v(j0)[sample] gt h) + (v(j1)[sample] gt h) + (v(j2)[sample] gt h) + (v(j3)[sample] gt h) + (v(j4)[sample] gt h)
    let count = ones
    if v(j4)[sample] gt h
      let count = 10 - ones
    end
    if anchored eq 0
      let offset = count - expected + 10
      let anchored = 1
    end
    let slip = count - expected - offset + 20
    if slip - 10*floor(slip/10 + 0.001) ne 0
      let count_errors = count_errors + 1
    end
    echo capture $&n count $&count expected $&expected

    * CKR2 - CKR in DCO periods, from the one rising CKR2 edge within three periods after CKR.
    * The CKR2 flop should take the CKV edge after CKR's. No edge there, or more than one, is
    * read as three periods, which no limit passes.
    let late2 = rise + floor(3*period/dt)
    let ckr2_edges = floor(mean(ckr2_rises[rise,late2])*(late2 - rise + 1) + 0.5)
    let ckr2_periods = 3
    if ckr2_edges eq 1
      let rise2 = 1 + floor(mean(ckr2_rises[rise,late2]*position[rise,late2])*(late2 - rise + 1) + 0.5)
      let ckr2_periods = (rise2 - rise)*dt/period
    else
      echo capture $&n has $&ckr2_edges CKR2 edges within three DCO periods of CKR
    end
    echo capture $&n CKR2 - CKR $&ckr2_periods DCO periods
    if ckr2_periods lt ckr2_min
      let ckr2_min = ckr2_periods
    end
    if ckr2_periods gt ckr2_max
      let ckr2_max = ckr2_periods
    end
  end
  let n = n + 1
end
print count_errors
let ckr2_periods_min = ckr2_min
let ckr2_periods_max = ckr2_max
print ckr2_periods_min ckr2_periods_max
.endc
.end

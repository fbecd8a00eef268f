* Counter captures at 3.68 GHz

.param period=271.74p fref_period=3.3316n fref_start=3n release=2.19n captures=14
.csparam period={period} fref_period={fref_period} fref_start={fref_start} captures={captures}
.options method=trap

.subckt counter_bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends counter_bench_inv

* Stands in for the reference buffer's output stage. The retime flop takes FREF through a pass
* gate, so a weak driver would slow its master.
.subckt counter_bench_driver a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u
xn y a vss vss sg13_lv_nmos w=4u l=0.13u
.ends counter_bench_driver

vdd vdd 0 {vdd}

* tank at 3.68 GHz, 0.4 V a side, through the ckv_buffer
vtp tp 0 sin(0.55 0.4 {1/period} 0 0 0)
vtn tn 0 sin(0.55 0.4 {1/period} 0 0 180)
xckv vdd 0 tp tn ckv ckvb ckv_buffer
xwckv ckv 0 cparasitic c=15f
xwckvb ckvb 0 cparasitic c=15f

* FREF with 25 ps edges walks over CKV by 0.26 of a period each cycle
vfref fref_src 0 pulse(0 {vdd} {fref_start} 25p 25p {fref_period/2-25e-12} {fref_period})
vrstb rstb_src 0 pwl(0 0 {release} 0 {release+25e-12} {vdd})

* drive FREF and RSTB through kit inverters
xfref1 fref_src fref_b vdd 0 counter_bench_inv
xfref2 fref_b fref vdd 0 counter_bench_driver
xwfref fref 0 cparasitic c=10f
xrstb1 rstb_src rstb_b vdd 0 counter_bench_inv
xrstb2 rstb_b rstb vdd 0 counter_bench_inv

xretime vdd 0 fref ckv ckvb ckr ckr2 retime
xcounter vdd 0 ckvb ckr rstb j4 j3 j2 j1 j0 counter

* TDC select inputs and logic register inputs
xtdc_ckr ckr tdc_ckr vdd 0 counter_bench_inv
xtdc_ckr2 ckr2 tdc_ckr2 vdd 0 counter_bench_inv
xc4 j4 0 cparasitic c=3f
xc3 j3 0 cparasitic c=3f
xc2 j2 0 cparasitic c=3f
xc1 j1 0 cparasitic c=3f
xc0 j0 0 cparasitic c=3f

.save v(vdd) v(ckv) v(fref) v(ckr) v(rstb) v(j4) v(j3) v(j2) v(j1) v(j0)
.tran 1p 51n 0 5p

.control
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

* The counter misses the first falling CKV edge after the asynchronous reset release when the
* release comes less than about 250 ps ahead of it (ss), so every capture is judged against the
* first one.
let count_errors = 0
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
  end
  let n = n + 1
end
print count_errors
.endc
.end

Crevo divider toggling at 3.68 GHz
.param fin=3.68g
.param amplitude=0.2
.param common=0.55
.csparam fin={fin}
.options method=trap

* supply and bias
vsupply vdd 0 {vdd}
vsense vdd vdd_div 0
xbias vdd 0 vdd vbp vbn bias

* tank-like drive, 0.8 V pp differential
vtankp tp 0 sin({common} {amplitude} {fin})
vtankn tn 0 sin({common} {-amplitude} {fin})
xrsp tp inp 0 rppd w=10u l=0.7u
xrsn tn inn 0 rppd w=10u l=0.7u

* divider with its LO buffer and LO load
xdut vdd_div 0 vbn inp inn ip in qp qn divider
* wire from the divider to the LO buffer
xwip ip 0 cparasitic c=5f
xwin in 0 cparasitic c=5f
xlo vdd 0 vbn ip in outp outn lo_buffer
xclp outp 0 cap_cmim w=11.5u l=11.5u
xcln outn 0 cap_cmim w=11.5u l=11.5u

* start from one latched state, because the balanced state is an exact solution
.ic v(ip)=1.1 v(in)=0.9

.control
tran 1p 10n 0 5p

* count output rises after start-up
let start = 3e-9
let last = length(time) - 1
let prev = last - 1
let divided = v(ip) - v(in)
let rising = (divided[1,last] gt 0.05) * (divided[0,prev] le 0.05) * (time[1,last] gt start)
let rises = mean(rising) * length(rising)

* check every rise lands on a whole number of output periods
let ok = 0
if rises ge 12
  meas tran tfirst when divided=0.05 rise=1 from=3e-9
  let worst = 0
  let k = 2
  let kmax = rises - 1
  while k le kmax
    meas tran tk when divided=0.05 rise=$&k from=3e-9
    let cycles = (tk - tfirst) * fin / 2
    let error = abs(cycles - floor(cycles + 0.5))
    if error gt worst
      let worst = error
    end
    let k = k + 1
  end
  meas tran tlast when divided=0.05 rise=$&kmax from=3e-9
  meas tran idiv avg i(vsense) from=$&tfirst to=$&tlast
  meas tran swing pp divided from=$&tfirst to=$&tlast
  if worst lt 0.05
    let ok = 1
  end
  let current = idiv * 1000
  let swing_mv = swing * 1000
  echo div_current_ma = $&current
  echo div_swing_mv = $&swing_mv
end
echo div_ok = $&ok
.endc
.end

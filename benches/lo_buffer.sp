Crevo lo_buffer swing, power and supply pushing
.param dvdd=0
.param fin=3.68g
.csparam vnominal={vdd}
.options method=trap

* supply and bias
vsupply vdd 0 {vdd+dvdd}
vsense vdd vdd_lo 0
xbias vdd 0 vdd vbp vbn bias

* divider from a tank-like drive
vtankp tp 0 sin(0.55 0.2 {fin})
vtankn tn 0 sin(0.55 -0.2 {fin})
xrsp tp inp 0 rppd w=10u l=0.7u
xrsn tn inn 0 rppd w=10u l=0.7u
xdiv vdd 0 vbn inp inn ip in qp qn divider
* wire from the divider to the LO buffer
xwip ip 0 cparasitic c=5f
xwin in 0 cparasitic c=5f
.ic v(ip)=1.1 v(in)=0.9

* buffer into the LO load
xdut vdd_lo 0 vbn ip in outp outn lo_buffer
xclp outp 0 cap_cmim w=11.5u l=11.5u
xcln outn 0 cap_cmim w=11.5u l=11.5u

.control
foreach delta 0 0.03 -0.03
  alterparam dvdd = $delta
  reset
  tran 1p 9n 0 5p
  let divided = v(ip) - v(in)
  let lo = v(outp) - v(outn)

  * average the delay over eight edges after start-up
  let total = 0
  let k = 1
  while k le 8
    meas tran tin when divided=0 cross=$&k from=3e-9
    meas tran tout when lo=0 cross=1 from=$&tin
    let total = total + tout - tin
    let k = k + 1
  end
  let delay = total / 8

  if $delta eq 0
    meas tran tstart when divided=0 cross=1 from=3e-9
    meas tran tstop when divided=0 cross=9 from=3e-9
    meas tran ilo avg i(vsense) from=$&tstart to=$&tstop
    meas tran swing pp lo from=$&tstart to=$&tstop
    let power_mw = ilo * vnominal * 1000
    let swing_mv = swing * 1000
    echo lo_swing_mv = $&swing_mv
    echo lo_power_mw = $&power_mw
    set delay_nominal = $&delay
  end
  if $delta gt 0
    set delay_high = $&delay
  end
  if $delta lt 0
    set delay_low = $&delay
  end
end

let push = ($delay_high - $delay_low) / 0.06 * 1e12
echo lo_delay_push_ps_per_v = $&push
.endc
.end

Crevo ref_buffer edge, duty and supply pushing
.param dvdd=0
.csparam vnominal={vdd}
.options method=trap

* supply
vsupply vdd 0 {vdd+dvdd}
vsense vdd vdd_ref 0

* crystal oscillator through 1 kOhm
vcrystal crystal 0 sin(0.6 0.4 120meg)
xrsource crystal xtal 0 rppd w=0.5u l=1.67u
xdut vdd_ref 0 xtal fref ref_buffer
* wire to the retime flop, TDC and logic
xwire fref 0 cparasitic c=10f

* retime data input, TDC start mux and logic bridge, about 30 fF
xload1n load1 fref 0 0 sg13_lv_nmos w=2u l=0.13u
xload1p load1 fref vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xload2n load2 fref 0 0 sg13_lv_nmos w=2u l=0.13u
xload2p load2 fref vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xload3n load3 fref 0 0 sg13_lv_nmos w=2u l=0.13u
xload3p load3 fref vdd vdd sg13_lv_pmos w=3.5u l=0.13u

.control
foreach delta 0 0.03 -0.03
  alterparam dvdd = $delta
  reset
  tran 1p 34n 0 5p
  let supply = vnominal + $delta
  let half = supply / 2
  let low = supply * 0.2
  let high = supply * 0.8

  * average three cycles after start-up
  let delay = 0
  let rise = 0
  let duty = 0
  let k = 1
  while k le 3
    meas tran tin when v(crystal)=0.6 rise=$&k from=5e-9
    meas tran tout when v(fref)=$&half rise=1 from=$&tin
    meas tran tlow when v(fref)=$&low rise=1 from=$&tin
    meas tran thigh when v(fref)=$&high rise=1 from=$&tin
    meas tran tfall when v(fref)=$&half fall=1 from=$&tout
    let delay = delay + (tout - tin) / 3
    let rise = rise + (thigh - tlow) / 3
    let duty = duty + (tfall - tout) * 120e6 / 3
    let k = k + 1
  end

  if $delta eq 0
    let rise_ps = rise * 1e12
    echo fref_rise_ps = $&rise_ps
    echo fref_duty = $&duty
  end
  if $delta gt 0
    set delay_high = $&delay
  end
  if $delta lt 0
    set delay_low = $&delay
  end
end

let push = ($delay_high - $delay_low) / 0.06 * 1e12
echo fref_delay_push_ps_per_v = $&push
.endc
.end

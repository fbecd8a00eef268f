DCO bench: band ends, band overlap, start-up margin and core power

* Supply the core from its own source
VDD vdd 0 {vdd}
VCORE vcore 0 {vdd}

* Bias the blocks
XREN vdd en 0 rppd w=0.5u l=2u
XBIAS vdd 0 en vbp vbn bias

* Build the oscillator
XCORE vcore 0 vbp tp tn cb4 cb3 cb2 cb1 cb0 ab3 ab2 ab1 ab0 tb5 tb4 tb3 tb2 tb1 tb0 dco_core
XCOIL tp tn coil

* Load CKV and CKVB like the retime and counter flops
XCKV vdd 0 tp tn ckv ckvb ckv_buffer
XLOAD1 load1 ckv vdd 0 sg13g2_inv_4
XLOAD2 load2 ckvb vdd 0 sg13g2_inv_4
XWIRE ckv 0 cparasitic c=5f
XWIREB ckvb 0 cparasitic c=5f

* Load the tank with the divider
XDIV vdd 0 vbn tp tn divip divin divqp divqn divider
XWIP divip 0 cparasitic c=5f
XWIN divin 0 cparasitic c=5f

* Feed the band codes through resistors into the core's drivers
VCB4 cb4s 0 0
VCB3 cb3s 0 0
VCB2 cb2s 0 0
VCB1 cb1s 0 0
VCB0 cb0s 0 0
VAB3 ab3s 0 0
VAB2 ab2s 0 0
VAB1 ab1s 0 0
VAB0 ab0s 0 0
VTB5 tb5s 0 0
VTB4 tb4s 0 0
VTB3 tb3s 0 0
VTB2 tb2s 0 0
VTB1 tb1s 0 0
VTB0 tb0s 0 0
XRCB4 cb4s cb4 0 rppd w=0.5u l=2u
XRCB3 cb3s cb3 0 rppd w=0.5u l=2u
XRCB2 cb2s cb2 0 rppd w=0.5u l=2u
XRCB1 cb1s cb1 0 rppd w=0.5u l=2u
XRCB0 cb0s cb0 0 rppd w=0.5u l=2u
XRAB3 ab3s ab3 0 rppd w=0.5u l=2u
XRAB2 ab2s ab2 0 rppd w=0.5u l=2u
XRAB1 ab1s ab1 0 rppd w=0.5u l=2u
XRAB0 ab0s ab0 0 rppd w=0.5u l=2u
XRTB5 tb5s tb5 0 rppd w=0.5u l=2u
XRTB4 tb4s tb4 0 rppd w=0.5u l=2u
XRTB3 tb3s tb3 0 rppd w=0.5u l=2u
XRTB2 tb2s tb2 0 rppd w=0.5u l=2u
XRTB1 tb1s tb1 0 rppd w=0.5u l=2u
XRTB0 tb0s tb0 0 rppd w=0.5u l=2u

* Probe the tank for the start-up margin
IAC tp tn dc 0 ac 1

* Start every transient near its steady swing
* The small differential preset makes the coil carry about the peak current of the steady swing at
* the operating point, so each run starts at a zero crossing with the AC-coupled nodes at their mean.
.ic v(tp)=0.5 v(tn)=0.4
.options method=trap noinit

.control
let vsup = @vdd[dc]

* Measure the start-up margin in the lowest band, all fine capacitance on
* Gm is the mean gm of the two pairs. The tank loss is the real part of the probe admittance plus Gm,
* so the core's own output conductance counts as loss.
alter vcb4 dc = 0
alter vcb3 dc = 0
alter vcb2 dc = 0
alter vcb1 dc = 0
alter vcb0 dc = 0
alter vab3 dc = 0
alter vab2 dc = 0
alter vab1 dc = 0
alter vab0 dc = 0
alter vtb5 dc = 0
alter vtb4 dc = 0
alter vtb3 dc = 0
alter vtb2 dc = 0
alter vtb1 dc = 0
alter vtb0 dc = 0
ac lin 401 2.5g 5g
let gm_core = (@n.xcore.xmn1.nsg13_lv_nmos[gm] + @n.xcore.xmp1.nsg13_lv_pmos[gm])/2
let y_real = real(-1/(v(tp)-v(tn)))
let y_imag = imag(-1/(v(tp)-v(tn)))
meas ac f_low when y_imag=0
meas ac g_low find y_real at=f_low
setplot const
let margin_low = ac1.gm_core/(ac1.gm_core + ac1.g_low)
destroy ac1

* Measure it again in the highest band, all fine capacitance off
alter vcb4 dc = vsup
alter vcb3 dc = vsup
alter vcb2 dc = vsup
alter vcb1 dc = vsup
alter vcb0 dc = vsup
alter vab3 dc = vsup
alter vab2 dc = vsup
alter vab1 dc = vsup
alter vab0 dc = vsup
alter vtb5 dc = vsup
alter vtb4 dc = vsup
alter vtb3 dc = vsup
alter vtb2 dc = vsup
alter vtb1 dc = vsup
alter vtb0 dc = vsup
ac lin 401 2.5g 5g
let gm_core = (@n.xcore.xmn1.nsg13_lv_nmos[gm] + @n.xcore.xmp1.nsg13_lv_pmos[gm])/2
let y_real = real(-1/(v(tp)-v(tn)))
let y_imag = imag(-1/(v(tp)-v(tn)))
meas ac f_high when y_imag=0
meas ac g_high find y_real at=f_high
setplot const
let margin_high = ac1.gm_core/(ac1.gm_core + ac1.g_high)
destroy ac1

* Sweep the coarse bands at both fine ends
let f_bottom = vector(32)*0
let f_top = vector(32)*0
let band = 0
while band < 32
  let bit4 = vsup*(floor(band/16) - 2*floor(band/32))
  let bit3 = vsup*(floor(band/8) - 2*floor(band/16))
  let bit2 = vsup*(floor(band/4) - 2*floor(band/8))
  let bit1 = vsup*(floor(band/2) - 2*floor(band/4))
  let bit0 = vsup*(band - 2*floor(band/2))
  alter vcb4 dc = $&bit4
  alter vcb3 dc = $&bit3
  alter vcb2 dc = $&bit2
  alter vcb1 dc = $&bit1
  alter vcb0 dc = $&bit0
  let fine = 0
  while fine < 2
    let level = vsup*fine
    alter vab3 dc = $&level
    alter vab2 dc = $&level
    alter vab1 dc = $&level
    alter vab0 dc = $&level
    alter vtb5 dc = $&level
    alter vtb4 dc = $&level
    alter vtb3 dc = $&level
    alter vtb2 dc = $&level
    alter vtb1 dc = $&level
    alter vtb0 dc = $&level
    tran 5p 2.45n 0 5p
    let swing = v(tp)-v(tn)
    meas tran cross_first when swing=0 rise=1 td=0.75n
    meas tran cross_last when swing=0 rise=5 td=0.75n
    setplot const
    if fine = 0
      let f_bottom[band] = 4/(tran1.cross_last - tran1.cross_first)
    else
      let f_top[band] = 4/(tran1.cross_last - tran1.cross_first)
    end
    destroy tran1
    let fine = fine + 1
  end
  echo band $&band done
  let band = band + 1
end

* Pick the band nearest 3.6 GHz at mid fine codes
let f_middle = (f_bottom + f_top)/2
let distance = abs(f_middle - 3.6e9)
let power_band = 0
let band = 1
while band < 32
  if distance[band] < distance[power_band]
    let power_band = band
  end
  let band = band + 1
end

* Measure core power and CKV duty there
let band = power_band
let bit4 = vsup*(floor(band/16) - 2*floor(band/32))
let bit3 = vsup*(floor(band/8) - 2*floor(band/16))
let bit2 = vsup*(floor(band/4) - 2*floor(band/8))
let bit1 = vsup*(floor(band/2) - 2*floor(band/4))
let bit0 = vsup*(band - 2*floor(band/2))
alter vcb4 dc = $&bit4
alter vcb3 dc = $&bit3
alter vcb2 dc = $&bit2
alter vcb1 dc = $&bit1
alter vcb0 dc = $&bit0
alter vab3 dc = vsup
alter vab2 dc = 0
alter vab1 dc = 0
alter vab0 dc = 0
alter vtb5 dc = vsup
alter vtb4 dc = 0
alter vtb3 dc = 0
alter vtb2 dc = 0
alter vtb1 dc = 0
alter vtb0 dc = 0
let half = vsup/2
tran 5p 5.5n 0 5p
let swing = v(tp)-v(tn)
meas tran cross_first when swing=0 rise=1 td=2.5n
meas tran cross_last when swing=0 rise=9 td=2.5n
meas tran core_current avg i(vcore) from=cross_first to=cross_last
meas tran ckv_rise when v(ckv)=$&half rise=1 td=2.5n
meas tran ckv_fall when v(ckv)=$&half fall=1 td=ckv_rise
meas tran ckv_next when v(ckv)=$&half rise=2 td=2.5n
setplot const

* Report
let fmin_ghz = f_bottom[0]/1e9
let fmax_ghz = f_top[31]/1e9
let overlap_mhz = vecmin(f_top[0,30] - f_bottom[1,31])/1e6
let startup_margin = margin_low
if margin_high < margin_low
  let startup_margin = margin_high
end
let core_power_mw = -tran1.core_current*vsup*1e3
let power_freq_ghz = 8/(tran1.cross_last - tran1.cross_first)/1e9
let ckv_duty = (tran1.ckv_fall - tran1.ckv_rise)/(tran1.ckv_next - tran1.ckv_rise)
print f_bottom f_top
print margin_low margin_high power_band
print fmin_ghz fmax_ghz overlap_mhz startup_margin core_power_mw power_freq_ghz ckv_duty
.endc

.end

#!/usr/bin/env python3
"""Write benches/tdc_sweep.sp, the TDC's quarter-step ramp."""
import pathlib

STAGES = 66
# Ramp pairs are written for the smallest increment (ff), and each corner runs its own count.
MAX_PAIRS = 240
# FREF stays high for the interval plus FREF_HIGH, so that the replica has turned the start
# pulse off before FREF falls at ss, and CKR falls CKR_LATE after FREF. The fixed pairs are
# FIXED_GAP apart, and the ramp's gap is set by corner in the deck.
FREF_HIGH = 520
CKR_LATE = 60
FIXED_GAP = 2200
EDGE = 20
# FREF to CKR at the sources ahead of the interval, about the replica's clock-to-output
LAUNCH = 130
# one pair to settle the lines, then two with CAL = 1
FIRST = 1000
WARM_X = 400
CAL_X = 300
PERIOD_PS = 278


def pulse(start, width):
    """PWL corners of one pulse; start and width are expressions in seconds."""
    return (f'{{{start}}}', f'{{{start}+{EDGE}p}}', f'{{{start}+{EDGE}p+{width}}}',
            f'{{{start}+{2 * EDGE}p+{width}}}')


def source(name, node, pulses):
    lines = [f'v{name} {node} 0 pwl(', '+ 0 0']
    for a, b, c, d in pulses:
        lines.append(f'+ {a} 0 {b} {{vdd}} {c} {{vdd}} {d} 0')
    lines[-1] += ')'
    return '\n'.join(lines)


def main():
    print('tdc_sweep: writing the sources')
    fixed = [(FIRST, WARM_X, 'warm')]
    t = FIRST + WARM_X + FIXED_GAP
    for _ in range(2):
        fixed.append((t, CAL_X, 'cal'))
        t += CAL_X + FIXED_GAP
    tramp = t

    fref, ckr, ckr2, stops = [], [], [], []
    for t0, x, kind in fixed:
        stop = t0 + LAUNCH + x
        stops.append(f'{stop}p')
        fref.append(pulse(f'{t0}p', f'{x + FREF_HIGH}p'))
        ckr.append(pulse(f'{stop}p', f'{FREF_HIGH + CKR_LATE - LAUNCH}p'))
        if kind == 'cal':
            ckr2.append(pulse(f'{stop + PERIOD_PS}p', '300p'))
    for n in range(MAX_PAIRS):
        start = f'tramp+{n}*(xlo+gap)+inc*{n * (n - 1) // 2}'
        fref.append(pulse(start, f'xlo+inc*{n}+{FREF_HIGH}p'))
        ckr.append(pulse(f'{start}+launch+xlo+inc*{n}', f'{FREF_HIGH + CKR_LATE}p-launch'))
    cal_on = FIRST + WARM_X + FIXED_GAP - 200
    cal_off = tramp - 200

    dports = ' '.join(f'd{k}' for k in range(STAGES - 1, -1, -1))
    dloads = '\n'.join(f'xc{k} d{k} 0 cparasitic c=3f' for k in range(STAGES))
    dsave = ' '.join(f'v(d{k})' for k in range(STAGES))
    psave = ' '.join(f'v(xtdc.p{k})' for k in range(STAGES))
    stages = ' '.join(str(k) for k in range(STAGES))
    fixed_stops = '\n'.join(f'let stop_src[{i}] = {s}' for i, s in enumerate(stops))

    text = TEMPLATE % dict(
        launch=LAUNCH, tramp=tramp, fixed=len(fixed), last=STAGES - 1,
        fref=source('fref', 'fref_src', fref), ckr=source('ckr', 'ckr_src', ckr),
        ckr2=source('ckr2', 'ckr2_src', ckr2),
        cal=(f'vcal cal_src 0 pwl(0 {{vdd}} {cal_on}p {{vdd}} {cal_on + EDGE}p 0 '
             f'{cal_off}p 0 {cal_off + EDGE}p {{vdd}})'),
        dports=dports, dloads=dloads, dsave=dsave, psave=psave, stages=stages,
        fixed_stops=fixed_stops, max_pairs=MAX_PAIRS, stage_count=STAGES)
    path = pathlib.Path(__file__).with_name('tdc_sweep.sp')
    path.write_text(text)
    print(f'tdc_sweep: wrote {path}, {len(fixed)} fixed pairs and up to {MAX_PAIRS} ramp pairs')


TEMPLATE = r"""* TDC step, range and missing codes from one input ramp
* Written by benches/tdc_sweep.py; edit the script and run it again.

* Keep the increment under a quarter of the corner's step (about 17, 11 and 7 ps at ss, tt, ff).
* The stop of each pair runs faster than the start pulse of the pair ahead and would catch it
* near the end of the line, so the gap between pairs grows with the step, about 80 steps plus
* the time the start pulse outlasts the stop.
.param inc={vdd < 1.17 ? 4p : (vdd > 1.23 ? 1.7p : 2.7p)}
.param gap={vdd < 1.17 ? 2100p : (vdd > 1.23 ? 720p : 1150p)}
.param xlo=225p xhi=615p
.param npairs={floor((xhi - xlo)/inc + 0.5) + 1}
.param launch=%(launch)dp tramp=%(tramp)dp
.param tend={tramp + npairs*(xlo + gap) + inc*npairs*(npairs - 1)/2 + 6n}
.csparam inc={inc} xlo={xlo} npairs={npairs} gap={gap} launch={launch} tramp={tramp}
.options method=trap

.subckt tdc_bench_inv a y vdd vss wp=1u wn=0.5u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tdc_bench_inv

vdd vdd 0 {vdd}
* the TDC on its own supply, for its power
vddt vddt 0 {vdd}

* One pair settles the lines, two pairs with CAL = 1 put CKR2 one period after CKR, and the ramp
* follows. Each ramp pair's interval grows by inc, and the next pair starts a gap after it.
%(fref)s
%(ckr)s
%(ckr2)s
%(cal)s

* FREF like the reference buffer's output, with the retime flop input and wire on it
xfrefa fref_src fref_b vdd 0 tdc_bench_inv wp=3u wn=2u
xfrefb fref_b fref vdd 0 tdc_bench_inv wp=18u wn=12u
xlfref fref lfref vdd 0 tdc_bench_inv wp=1.6u wn=0.8u
xcfref fref 0 cparasitic c=10f

* CKR and CKR2 like the retime slave's output inverter
xckra ckr_src ckr_b vdd 0 tdc_bench_inv
xckrb ckr_b ckr vdd 0 tdc_bench_inv wp=4u wn=2u
xckr2a ckr2_src ckr2_b vdd 0 tdc_bench_inv
xckr2b ckr2_b ckr2 vdd 0 tdc_bench_inv wp=4u wn=2u
xcal cal_src cal vdd 0 tdc_bench_inv

* CKR2 flop input, five counter capture clocks and wire on CKR, the retime dummy load on CKR2
xlckr ckr lckr vdd 0 tdc_bench_inv wp=4.6u wn=3.8u
xcckr ckr 0 cparasitic c=10f
xlckr2 ckr2 lckr2 vdd 0 tdc_bench_inv wp=5.6u wn=2.8u
xcckr2 ckr2 0 cparasitic c=5f

xtdc vddt 0 fref ckr ckr2 cal %(dports)s tdc

* logic register inputs and routing
%(dloads)s

.save v(vdd) v(fref) v(ckr) v(ckr2) v(xtdc.start) i(vddt) %(dsave)s %(psave)s
.tran 2p {tend} 0 10p

.control
echo tdc bench: running the ramp
run
let h = 0.5*v(vdd)[0]
let fixed = %(fixed)d
let npairs = floor(npairs + 0.5)
let total = fixed + npairs

* time the stop line on the warm-up pair
meas tran first_stop when v(xtdc.p0)=$&h cross=1
meas tran last_stop when v(xtdc.p%(last)d)=$&h cross=1
meas tran warm_ckr when v(ckr)=$&h rise=1
let line_fast = (last_stop - first_stop)/%(last)d

* interval at the pins, CKR less the replica's start edge, on the first ramp pair
meas tran ramp_start when v(xtdc.start)=$&h rise=1 from=$&tramp
meas tran ramp_ckr when v(ckr)=$&h rise=1 from=$&tramp
let offset = ramp_ckr - ramp_start - xlo

* CKR2 less CKR on the last pair with CAL = 1
meas tran cal_ckr when v(ckr)=$&h rise=$&fixed
meas tran cal_ckr2 when v(ckr2)=$&h rise=2
let cal_interval_ps = 1e12*(cal_ckr2 - cal_ckr)

* TDC energy over the ramp, less its leakage, at one pair a 120 MHz cycle
let ramp_end = tramp + npairs*(xlo + gap) + inc*npairs*(npairs - 1)/2
meas tran charge integ i(vddt) from=$&tramp to=$&ramp_end
meas tran leak avg i(vddt) from=0.5n to=0.9n
let pair_energy = -v(vdd)[0]*(charge - leak*(ramp_end - tramp))/npairs
let power_mw = 1e3*(pair_energy*120e6 - leak*v(vdd)[0])

* source times of each pair's stop edge
let stop_src = vector(total + 1)
%(fixed_stops)s
let n = 0
while n le npairs
  let stop_src[fixed + n] = tramp + n*(xlo + gap) + inc*n*(n - 1)/2 + launch + xlo + inc*n
  let n = n + 1
end
let head = first_stop - stop_src[0]

* find where the stop reaches each stage on the pair nearest 2 x 284 ps, and keep its time
let n568 = floor((568p - offset - xlo)/inc + 0.5)
let p568 = fixed + n568
let t568 = tramp + n568*(xlo + gap) + inc*n568*(n568 - 1)/2
meas tran fref568 when v(fref)=$&h rise=1 from=$&t568

* Read each flop midway between its stop edge and the next pair's, and count the ones, which
* tolerates bubbles.
echo tdc bench: reading the codes
let keep = vector(9)
let keep[0] = fixed
let keep[1] = npairs
let keep[2] = inc
let keep[3] = xlo
let keep[4] = offset
let keep[5] = line_fast
let keep[6] = head
let keep[7] = p568
let keep[8] = h
let stops = stop_src
linearize %(dsave)s
let fixed = tran1.keep[0]
let npairs = floor(tran1.keep[1] + 0.5)
let inc = tran1.keep[2]
let xlo = tran1.keep[3]
let offset = tran1.keep[4]
let line_fast = tran1.keep[5]
let head = tran1.keep[6]
let p568 = tran1.keep[7]
let h = tran1.keep[8]
let stop_src = tran1.stops
let total = fixed + npairs
let dt = time[1] - time[0]
let last_index = length(time) - 1
let code = vector(total)
let n = 0
while n < total
  let c = 0
  let read0 = stop_src[n] + head + 0.5*(stop_src[n + 1] - stop_src[n])
  foreach k %(stages)s
    let index = floor((read0 + $k*line_fast - time[0])/dt + 0.5)
    let index = index - (index - last_index)*(index gt last_index)
    let c = c + (v(d$k)[index] gt h)
  end
  let code[n] = c
  let n = n + 1
end
let cal_code = code[fixed - 1]

* Widths of the ramp codes. The first ramp pair follows the pairs with CAL = 1 and is left out.
let count = vector(%(stage_count)d + 1)*0
let lowest = %(stage_count)d
let highest = 0
let n = 1
while n < npairs
  let c = code[fixed + n]
  let interval_ps = 1e12*(xlo + offset + n*inc)
  echo pair $&n interval_ps $&interval_ps code $&c
  let count[c] = count[c] + 1
  if c < lowest
    let lowest = c
  end
  if c > highest
    let highest = c
  end
  let n = n + 1
end
let occur = 0
let missing_codes = 0
let width_sum = 0
let c = lowest + 1
while c < highest
  if count[c] > 0
    let occur = occur + 1
    let width_sum = width_sum + count[c]*inc
  else
    let missing_codes = missing_codes + 1
  end
  let c = c + 1
end
let step_ps = 1e12*width_sum/occur

* longest run of unsaturated codes that never falls
let best = 0
let run_start = 1
let n = 2
while n < npairs
  let c = code[fixed + n]
  let ok = (c ge code[fixed + n - 1])*(c gt 0)*(c lt %(stage_count)d)
  if ok < 0.5
    let run_start = n
  end
  let span = n - run_start
  if span > best
    let best = span
  end
  let n = n + 1
end
let range_ps = 1e12*best*inc

* highest code at 3.52 GHz and the time from FREF until the stop reaches that stage
let code_3g52 = code[p568]
let k568 = code_3g52
let keep2 = vector(6)
let keep2[0] = step_ps
let keep2[1] = range_ps
let keep2[2] = missing_codes
let keep2[3] = cal_code
let keep2[4] = code_3g52
let keep2[5] = k568
setplot tran1
let step_ps = tran2.keep2[0]
let range_ps = tran2.keep2[1]
let missing_codes = tran2.keep2[2]
let cal_code = tran2.keep2[3]
let code_3g52 = tran2.keep2[4]
let k568 = tran2.keep2[5]
meas tran ckr568 when v(ckr)=$&h rise=1 from=$&fref568
meas tran p0_568 when v(xtdc.p0)=$&h cross=1 from=$&ckr568
let near = p0_568 + (k568 - 2)*line_fast*(k568 gt 2)
meas tran stop568 when v(xtdc.p$&k568)=$&h cross=1 from=$&near
let stop_time_ns = 1e9*(stop568 - fref568)

echo tdc bench: offset $&offset line_fast $&line_fast head $&head
echo tdc bench: cal_interval_ps $&cal_interval_ps
print step_ps
print range_ps
print missing_codes
print cal_code
print code_3g52
print power_mw
print stop_time_ns
.endc
.end
"""

if __name__ == '__main__':
    main()

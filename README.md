# Crevo

Crevo is a fractional-N all-digital PLL that makes the 1.8 GHz local oscillator of a cellular transceiver. It is hard IP on IHP SG13G2 at 1.2 V ± 5 %, from −40 to 105 °C. A 120 MHz crystal reference and a frequency command word (FCW) of 29.33 to 30.67 set an LC DCO at FCW × 120 MHz, 3.52 to 3.68 GHz, and a CML divide-by-2 gives the 1.76 to 1.84 GHz LO. With slow transistors at 1.14 V and −40 °C the counter miscounts near the top of the range, so lock there is not assured (row crossing_counter_count in `signoff/pending`). The phase detector is a two-line vernier TDC for the fraction of a DCO cycle and a TSPC Johnson counter for whole cycles. Every analog block is a hand-written ngspice subcircuit on the kit's devices, and the loop logic is synthesisable SystemVerilog that runs in the transistor loop through ngspice's d_cosim.

```
 XTAL ─► ref_buffer ── FREF ──┬──────────────────► tdc (start) ── D[65:0] ──┐
                              ├──► retime ◄── CKV, CKVB    ▲                │
                              │      ├── CKR, CKR2 ────────┘                │
                              │      └── CKR ──► counter ◄── CKVB ─ J[4:0] ─┤
                              └────────────────────────────────────────────► crevo_core
                                                                             (logic, FREF clock)
 bias ── VBP, VBN ─► dco_core ══ TP, TN ══ coil                              │
                       │  ╚══► ckv_buffer ── CKV, CKVB to retime, counter    │
                       │  ╚══► divider ── I ──► lo_buffer ──► LO             │
                       └────────── CB[4:0] AB[3:0] TB[5:0] ◄─────────────────┘
```

## Results

Every figure below comes from the schematic (transistor netlists with the kit's junction areas and estimated wire loads), from `signoff run` in the clean-clone run of `.ci/run` at commit bbbc541 (CI below), over tt, ss and ff (tt is 1.2 V and 27 °C, ss 1.14 V and 105 °C, ff 1.26 V and -40 °C). Where a row covers several corners, the worst is given, as `signoff run` reports it. Each block bench's and loop bench's figure of that run equals the one that the clean-clone run of commit ec4a2bf gave. The model bench's figures moved, because its TDC pushing deck now runs CKV ahead of each FREF edge and FREF through the reference buffer's inverters. Nothing here is from an extracted layout. The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| DCO lowest frequency, lowest band with all fine capacitance on | 3.335 GHz (worst, ff) | at most 3.52 GHz | CI, bench dco |
| DCO highest frequency, highest band with all fine capacitance off | 3.997 GHz (worst, ss) | at least 3.68 GHz | same |
| Smallest overlap of adjacent coarse bands | 40.1 MHz (worst, ss) | at least 1 MHz | same |
| Start-up margin, core Gm over tank loss | 1.59 (worst, ss) | at least 1.5 | same |
| DCO core power at 3.6 GHz | 2.06 mW (tt) | at most 6 mW | same |
| DCO phase noise at 1 MHz from 3.6 GHz, ISF and .noise estimate | -112.06 dBc/Hz (worst, ff) | at most -108 dBc/Hz | CI, bench dco_noise |
| TDC step, fitted over twelve pairs | 12.50, 18.63 and 8.40 ps at tt, ss and ff | at most 20 ps | CI, bench tdc |
| TDC monotonic range | 400 ps (worst) | at least 290 ps | same |
| TDC step and range, 8 mismatch samples at tt | 13.29 ps, 500 ps (worst) | as above | same, samples |
| TDC step, mean width of the codes over the loop's interval, half-step ramp | 12.55, 18.11 and 8.25 ps at tt, ss and ff | at most 20 ps | CI, bench tdc_ramp |
| TDC missing codes over the loop's interval | 0 at tt, ss and ff | 0 | same |
| Counter errors at 3.68 GHz, driven at the tank's own amplitude | 0 at tt, ss and ff | 0 | CI, bench counter |
| CKR2 after CKR at 3.68 GHz, retime loaded as in the top level | 0.983 to 0.986, 0.975 to 0.979 and 0.986 to 0.990 DCO periods at tt, ss and ff | 0.9 to 1.1 periods | same |
| Phase detector, largest distance of the decoded phase from a unit-slope line | 7.87 ps at tt, 12.67 ps at ss (3.52 GHz), 8.28 ps at ff (3.68 GHz) | at most 20 ps | CI, bench phase_detector |
| Phase detector count errors | 0 at tt, ss and ff | 0 | same |
| TDC stage outputs between 20 and 80 % of VDD at the falling FREF edge, summed over the sweep | 36 at tt, 22 at ss, 21 at ff over 73, 73 and 70 positions (not met) | 0 | same |
| Divider toggling at half of 3.68 GHz | at every corner | required | CI, bench divider |
| Reference buffer delay against VDD | 53.6 ps/V (worst, ff) | within 100 ps/V | CI, bench ref_buffer |
| LO buffer delay against VDD | -12.2 ps/V (worst, ss) | within 15 ps/V | CI, bench lo_buffer |
| Lock flag at the end of the run | 1 at tt, ss and ff | 1 | CI, bench loop, settling run |
| RMS phase error over the last 10 reference cycles, from the FREF and CKV edges | 1.49, 2.49 and 1.53 ps at tt, ss and ff | at most 20 ps | CI, bench loop, settling run |
| Captures that differ from the CKV edges counted in the waveform | 0 at tt, ss and ff | 0 | CI, bench loop, check run |
| Sign of the first DCO correction | 1 at tt, ss and ff | 1 | same |
| Model against transistors on the phase step | 4.7, 9.3 and 13.2 % at tt, ss and ff | at most 20 % | CI, bench loop, settling run |
| Supply power of every transistor block, loop running | 13.15 mW (tt) | at most 90 mW | same |
| DCO frequency modulation under 20 mV, 10 MHz on VDD at mid band | -4.82, -2.55 and -6.79 MHz/V at tt, ss and ff | within 7 MHz/V | CI, bench dco_push |
| Logic bench failures and reset unknowns | 0 and 0 | 0 | CI, bench logic |

The C++ model's figures come from the model bench in the CI run, on parameters that the bench measures on the schematic at each corner, the TDC noise included (an estimate from .noise of the stages, 1.18, 1.62 and 0.87 ps rms at tt, ss and ff), and the DCO's start after enable, which the bench measures from a start deck of the bias and point decks of the DCO. Each is the worst of nine FCWs.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Random jitter, 10 kHz to 40 MHz at 1.8 GHz, estimate from simulated sensitivities and device noise | 0.54, 0.74 and 0.57 ps rms at tt, ss and ff | at most 1.5 ps | CI, bench model |
| Bandwidth after gain calibration, FCW 30.1 | 788.3 to 800.6 kHz | 560 to 1040 kHz | same |
| Phase margin | 72.9° (worst, ff) | at least 45° | same |
| Deterministic jitter, 20 mV peak at 10 MHz on VDD | 2.09, 1.34 and 2.76 ps pp at tt, ss and ff | at most 3 ps pp | CI, bench model |
| TDC stop path less start path under that ripple, pushing deck against a check deck with CKV running | 1.1 % apart at ss (570.5 and 564.2 ps/V) | at most 10 % | CI, bench tdc_push |
| Lock time from enable, DCO started on its measured start | 13.80 µs (worst, ff) | at most 20 µs | same |
| DCO within 1 MHz of its settled frequency after enable | 0.75, 0.80 and 0.59 µs at tt, ss and ff | at most 2 µs (BIAS_WAIT) | same |

The CI run took 5378 s and 509.4 CPU-minutes on 8 cores, against the 180 CPU-minutes budgeted, with 1822 s to spare of CI's 7200 s (item ci_cpu in `signoff/pending`). Its spec group took 4629 s and its faults group 576 s, on a machine that ran the loop bench's unchanged decks in 38.2 to 52.8 CPU-minutes a corner, against 53.2 to 74.5 in the run of commit ec4a2bf (6647 s and 700.9 CPU-minutes). It ended in SIGNOFF OPEN: every row that it missed is in `signoff/pending`, and each of the three planted faults failed its row. Each bench's minutes in it, from `make bench-cpu`, are CPU where the bench prints its own CPU, with a deck taken from another bench's run (see the guide, Decks shared within a sign-off run) counted where it ran, and wall time of a run on a loaded core where the bench prints none:

| Bench | tt | ss | ff | Samples | Total | Measure |
|---|---|---|---|---|---|---|
| loop | 40.7 | 38.2 | 52.8 | | 131.7 | CPU |
| tdc_ramp, tdc_ramp_ff | 29.8 | 23.7 | 41.1 | | 94.6 | wall |
| model | 25.6 | 24.3 | 27.3 | | 77.3 | CPU |
| tdc | 7.7 | 8.1 | 5.7 | 45.2 (8 at tt) | 66.8 | wall |
| phase_detector | 20.0 | 18.7 | 27.0 | | 65.7 | wall |
| dco | 6.9 | 7.2 | 7.3 | | 21.4 | wall |
| tdc_push | | 19.0 | | | 19.0 | CPU |
| dco_noise | 2.8 | 2.7 | 3.1 | | 8.6 | CPU |
| counter, logic, ref_buffer, lo_buffer, divider, dco_push, loop_check | | | | | 4.9 | wall and CPU |

The faults rerun the tdc bench and the dco_push bench at every corner and the logic bench on their patched copies, which this table leaves out.

The [Crevo user guide](doc/guide.md) describes the blocks, the benches, the logic and the model, with the runs behind each figure. The design review, the design failures and the crossings have their own pages in `doc/`.

## Use

You need the chip machine's tools on PATH: ngspice 45 with d_cosim and vlnggen, Verilator 5, Icarus Verilog, Yosys, OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `signoff` is a sign-off tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make setup` | Installs the Debian and Python packages (into `build/venv`) and checks that the tools and the kit are present |
| `make test` | Builds the logic and the model, runs the model's and the unit tests and the behavioural loop test, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

# Crevo

Crevo is a fractional-N all-digital PLL that makes the 1.8 GHz local oscillator of a cellular transceiver. It is hard IP on IHP SG13G2 at 1.2 V ± 5 %, from −40 to 105 °C. A 120 MHz crystal reference and a frequency command word (FCW) of 29.33 to 30.67 set an LC DCO at FCW × 120 MHz, 3.52 to 3.68 GHz, and a CML divide-by-2 gives the 1.76 to 1.84 GHz LO. The phase detector is a two-line vernier TDC for the fraction of a DCO cycle and a TSPC Johnson counter for whole cycles. Every analog block is a hand-written ngspice subcircuit on the kit's devices, and the loop logic is synthesisable SystemVerilog that runs in the transistor loop through ngspice's d_cosim.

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

Every figure below comes from the schematic (transistor netlists with the kit's junction areas and estimated wire loads), from `signoff run` in the clean-clone run of `.ci/run` on 22 December 2026 (1649 s and 135 CPU-minutes on 8 cores), over the corners named beside it (tt is 1.2 V and 27 °C, ss 1.14 V and 105 °C, ff 1.26 V and -40 °C). The TDC rows are the exception: they come from `signoff sim` runs of the tdc bench's quarter-step ramp on the same netlist, after that CI run. Where a row covers several corners the worst one is given, as `signoff run` reports it. Nothing here is from an extracted layout or from the C++ model, which is not built yet. The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| DCO lowest frequency, lowest band with all fine capacitance on | 3.327 GHz (worst, ff) | at most 3.52 GHz | bench dco, tt ss ff |
| DCO highest frequency, highest band with all fine capacitance off | 3.956 GHz (worst, ss) | at least 3.68 GHz | same |
| Smallest overlap of adjacent coarse bands | 32.9 MHz (worst, ss) | at least 1 MHz | same |
| Start-up margin, core Gm over tank loss | 1.81 (worst, ss) | at least 1.5 | same |
| DCO core power at 3.6 GHz | 4.60 mW (tt) | at most 6 mW | same |
| TDC step, mean width of the codes over the loop's interval | 12.3 ps (tt), 17.2 ps (ss), 8.147 ps (ff) | at most 20 ps | `signoff sim signoff/crevo.toml tdc_ramp --corner tt` (and ss, ff), branch h7-pd, with the retime changes' start replica |
| TDC monotonic range, the ramp's whole span | 423.4 ps (tt), 417.1 ps (ss), 368.5 ps (ff) | at least 290 ps | same |
| TDC missing codes over the loop's interval | 0 at tt, ss and ff | 0 | same |
| TDC step, range and missing codes, 8 mismatch samples | 12.30 to 13.27 ps, 365.4 ps, 0 missing in 7 samples and 1 in sample 7 (not met) | as above | bench tdc, 8 seeded samples at tt |
| Counter errors at 3.68 GHz, each capture against the first | 0 of 14 at tt, ss and ff | 0 | `signoff sim signoff/crevo.toml counter --corner tt` (and ss, ff), branch h7-pd |
| Phase detector, largest distance of the decoded phase from a unit-slope line | 12.1 ps (ff), 19.55 ps (tt), 145.1 ps at ss (not met) | at most 20 ps | `signoff sim signoff/crevo.toml phase_detector --corner tt` (and ss, ff), branch h7-pd |
| Phase detector captures that differ from the CKV edges counted in the waveform | 0 of 108 at tt, ss and ff | 0 | same |
| Divider toggling at half of 3.68 GHz | at every corner | required | bench divider, tt ss ff |
| Reference buffer delay against VDD | -7.8 to 53.6 ps/V | within 100 ps/V | bench ref_buffer, tt ss ff |
| LO buffer delay against VDD | -12.3 to -2.2 ps/V | within 15 ps/V | bench lo_buffer, tt ss ff |
| Lock flag at the end of the run | 1 at ss (branch h7-pd); 1 at tt and ff in the CI run, before the retime, counter and ckv_buffer changes | 1 | bench loop, settling run |
| RMS phase error over the last 10 reference cycles, from the FREF and CKV edges | 1.00 ps (ss, branch h7-pd); 0.44 ps (tt) and 0.86 ps (ff) in the CI run | at most 20 ps | same, settling run |
| Captures that differ from the CKV edges counted in the waveform | 0 of 8 at tt, ss and ff | 0 | bench loop, check run |
| Sign of the first DCO correction | 1 at tt, ss and ff | 1 | same, check run |
| Supply power of every transistor block, loop running | 13.6 mW (tt) | at most 90 mW | same, check run |
| CPU time a reference cycle, every block in transistors | 91 to 97 s | no limit | bench loop, check run, tt ss ff |
| CPU of the loop bench a corner | 30 to 39 minutes | no limit | bench loop, tt ss ff |

The transistor loop is run in the specification's two-run form, because the whole loop in transistors costs about 85 to 95 s of CPU a reference cycle, so 40 cycles would take over an hour at a corner. Both runs start at FCW 30.1, so FREF crosses a CKV edge every ten cycles, at the tracking code that the short DCO decks fit for lock, with a phase error of 0.15 DCO cycle in the settling run and 0.1 cycle in the check run. The settling run keeps the reference buffer, ckv_buffer, retime block and TDC in transistors for 40 reference cycles. Its DCO is behavioural and fitted at the corner from the short DCO decks, and it drives the ckv_buffer with tank voltages, because the retime flops need CKV and CKVB rail to rail and aligned, which a kit buffer does not give at ss. Its counter is behavioural, with the clock-to-output of the transistor counter's latest bit, which a short counter deck measures at each corner (177.9 ps at ss). The CML divider is left out, since it lies outside the loop and its tank load is in the fit. The check run puts every analog block in transistors for ten reference cycles. The lock flag and the residual come from the settling run, the count, the sign of the correction and the power from the check run. The residual is taken from the FREF and CKV edges about its own mean, because the flop and buffer delays shift the lock point, and the logic's own phase error is printed beside it as `phe_residual_ps`.

At ss (`signoff sim signoff/crevo.toml loop --corner ss`, branch h7-pd) the loop locks with a 1.00 ps edge residual, the tracking code settles at 35 against 35.82 from the fit, and the check run counts all 8 captures right. The run cost 34.2 CPU-minutes (14.6 settling, 13.8 check, 5.8 for the short decks). That run had the synchronising master's first feedback (0.4u/0.8u), and the loop has not been run at tt and ff since the retime, counter and ckv_buffer changes.

![Lock transient](doc/plots/lock_transient.png)

The plot shows, by reference cycle of the settling run at tt, the phase error that the logic computes, the phase error taken from the FREF and CKV edges, and the tracking code. `make plots` makes it from the output of `make loop` (it was made from the tt settling run of the CI run named above).

Two benches measure the TDC. The tdc bench (`benches/tdc_pairs.sp`) fits the step over twelve pairs across one to two DCO periods and takes the monotonic range, at the corners and in the 8 mismatch samples. It is the same deck from which the loop bench takes its TDC step. The tdc_ramp bench ramps FREF to CKR in increments of at most a quarter of the TDC step over the interval that the loop presents, which is one to two DCO periods at 3.52 to 3.68 GHz plus the replica's clock-to-output, with two steps and 40 ps to spare at each end, because the replica's delay moves with the time since its data input last changed (203 ps at ss and 142 ps at tt in the ramp). It takes the step as the mean width of the codes that occur between the ramp's end codes, counts the codes missing there, and reads one DCO period with CAL = 1 (26, 18 and 38 codes at tt, ss and ff). The deck picks its sources by the supply, with increments of 2.9, 4.3 and 1.95 ps at tt, ss and ff, so a run at another supply takes the nearest corner's ramp. The post script fails the run when the ramp does not cover the interval at the pins, and it gives no missing-code count when the increment exceeds a quarter of the step it measured. Pairs follow each other closely, so a code is read only up to its first run of three zeros, below the stages where the stop overtakes the previous pair's start pulse. A ramp costs about 6.7, 5.3 and 8.4 CPU-minutes at tt, ss and ff, so CI runs it at the three corners only, and `make tdc-samples` runs it in the 8 mismatch samples outside CI.

The phase_detector bench (`benches/phase_detector.sp`, written by `benches/phase_detector.py --write`) sweeps FREF against CKV through the whole phase detector: the reference buffer, the ckv_buffer driven by a 3.6 GHz sine of 0.4 V a side, the retime block, the counter and the TDC, wired and loaded as in `crevo_analog`. One transient holds the whole sweep, one reference cycle a position, with 11, 8 and 7 DCO periods a cycle at ss, tt and ff so that FREF stays high until the start pulse has ended and low until CKR has fallen. The crystal crossing moves over 1.3 DCO periods centred on the corner's switch, the position at which CKR moves to the next CKV edge, in steps of 5 ps and of 2 ps within 55 ps of it. The post script decodes each capture as the logic does: the Johnson count less the TDC's ones times the step, with the step fitted over the sweep as the period refinement would fit it. It prints `inl_ps`, the largest distance of the decoded phase from the measured FREF edge after removing the mean, and `count_errors`, the captures that differ from the CKV edges counted between launching edges, including FREF edges without one CKR edge. It fails the run when a switch lies closer than 40 ps to a coarse step. A run costs 7.3, 8.5 and 9.6 CPU-minutes at tt, ss and ff, over the 4 CPU-minutes that the bench was meant to cost. The plot shows the run at tt: the TDC code and the FREF to CKR interval against the crystal crossing, and the decoded phase less FREF below. The single point at -19.5 ps lies 1 ps before the switch, where the synchronising flop resolves late and CKR comes 27 ps late. `make plots` makes it from a `signoff run` output, and `build/venv/bin/python doc/plots/phase_detector.py OUT doc/plots/phase_detector.png` from the `--out` folder OUT of a `signoff sim` run.

![Phase detector transfer at tt](doc/plots/phase_detector.png)

At ss the sweep counts every capture right but decodes up to 145 ps off. Over about 6 ps of FREF positions at the switch the synchronising flop resolves late, CKR comes up to 53 ps late and the TDC reads a longer interval than the count expects. Away from the switch the TDC's codes 15 and 16 are about 29 and 33 ps wide against a 17.4 ps mean step and code 19 never occurs, which alone puts the decoded phase up to 39 ps off. Both are listed in `signoff/pending`.

## Use

You need the chip machine's tools on PATH: ngspice 45 with d_cosim and vlnggen, Verilator 5, Icarus Verilog, Yosys, OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Each of these two commands does its own set-up on a fresh machine (Debian and Python packages into `build/venv`):

| Command | What it does |
|---|---|
| `make loop` | Runs the loop bench at tt (`signoff sim signoff/crevo.toml loop --corner tt`) and prints its figures, in about 30 minutes on two cores |
| `make test` | Builds the logic, runs the unit tests and the behavioural loop test, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

Other targets are `make unit`, `make logic`, `make logic-bench`, `make signoff`, `make plots` and `make crossings`, which runs each block's shortest bench at the crossings of `benches/crossings.toml`. `.ci/run` prints its own wall and CPU time, which must stay within 180 CPU-minutes.

## Loop logic

`crevo_top` is the top of the logic. It runs on the falling FREF edge, takes the TDC word and the Johnson capture, and drives the bank codes, the TDC's CAL pin, the bias enable and the counter reset. Its settings and results sit in an APB-style register block in the FREF domain. `crevo_core` is the loop alone, with its settings as module inputs, and is what the transistor loop bench co-simulates.

After `enable` is set in closed-loop mode, the sequencer steps through these states, whose numbers are read in STATUS:

| State | Number | What happens |
|---|---|---|
| IDLE | 0 | Disabled, or free run |
| BIAS | 1 | `bias_en` is asserted and the counter held in reset for BIAS_WAIT cycles |
| BAND | 2 | Successive approximation on the coarse bank with the acquisition bank at code 8 and the tracking bank at 32. Each step settles 8 cycles and counts the phase drift over 32. The result is then measured at acquisition code 8 and at the acquisition rail on the side of the residual |
| TDC_CAL | 3 | `tdc_cal` is asserted and the CKR to CKR2 reading is averaged over 64 cycles, which gives INV_PERIOD |
| GAIN_CAL | 4 | With the loop open, the drift over 64 cycles is measured at tracking codes 16 and 48 and at acquisition code 9. The differences give DCO_GAIN and ACQ_STEP, so the band residual cancels |
| ACQUIRE | 5 | The acquisition bank steps one code at a time until the drift over 16 cycles is within half an acquisition step |
| TRACK | 6 | The reference accumulator is aligned, and the PI filter drives the tracking bank, first with gear one for the LOCK gear cycles and then with gear two |
| ERROR | 7 | The codes are frozen and STATUS gives the cause. Clear `enable` to leave it |

Lock is flagged after the LOCK count of consecutive cycles with the phase error within 1/16 cycle and the tracking word off its rails. It is lost after 4 cycles beyond 1/4 cycle, or at a tracking rail, which also sets the sticky `lock_lost` bit. A FCW write in TRACK is fed forward into the tracking word as ΔFCW times DCO_GAIN in the same cycle in which the reference accumulator takes it. If the tracking word would then leave the bank, the sequencer goes back to BAND and repeats both calibrations. When the tracking code reaches 56 or falls to 7, the acquisition bank steps one code towards it and the tracking word is offset by the measured ACQ_STEP equivalent, which follows slow drift of the DCO with temperature. The TDC period is refined in TRACK, because a constant CKR to CKR2 code can leave it a step or more wrong. With the loop closed the TDC word follows R_R - R_V, which the refiner recovers each cycle as the phase error less the word times INV_PERIOD. The count unwraps the word at each CKV crossing, so the fit needs no wrap handling of its own. Over windows of 4096 cycles the refiner fits the TDC word against that difference by least squares, and the slope is the period in TDC steps. The loop follows a wrong period's error pattern wherever that pattern is slow, which it is within about 1/256 of an integer FCW, and the word then takes the shape that the present estimate predicts. The fit therefore adds the DCO's own phase, summed from the tracking word over DCO_GAIN against the word at the window start, and it removes a linear trend in time, which takes out the error of that starting word. At a fraction that repeats within a few cycles (30.1, 30.25, 30.5) the reference edge visits only that many places, and a fit on a noiseless quantiser can be 2 to 7 % off. The first three windows after each start therefore add a triangle of one TDC step to the reference accumulator, up over half a window and down over the other half. The loop follows it, so the LO phase moves by up to one step (about 12 ps at the DCO) during those 100 µs, and the DCO edge sweeps the quantiser. The refinement starts again after every lock, FCW write, re-centring step and hold, and the dither runs again each time. Later windows run without the dither and are taken only when R_R - R_V has visited all 64 bins of a cycle, which a short-repeat fraction never does. A window is dropped when its detrended spread is below 1/32 cycle², when a sum leaves its range, or when the result lies more than 1/4 away from INV_PERIOD. The refinement also runs before the first lock of each stay in TRACK, because a TDC_CAL figure 11 % off (as on the plant fitted at tt, whose CAL path is 34 ps longer than its FREF path) keeps the fractional error above the lock window at some FCWs. That run opens with one dithered window of 512 cycles, whose result is loaded about 8 µs after TRACK begins, within the 10 µs lock timeout. Its dither delayed the cold start's lock on the typical plant from 9.87 to 11.78 µs. The refinement runs only while FCW lies at least 1/2048 from an integer, so that the reference edge crosses the DCO period at least twice a window. Closer than that the TDC_CAL figure stays.

Hold mode freezes the codes and the filter in TRACK. On leaving hold the reference accumulator is aligned to the measured phase, so the loop resumes with the phase error near zero. Free run sets the codes from BANDS with the bias on and no loop. With `stored` set, the sequencer goes from BIAS straight to TRACK with the codes in BANDS and the period and gain in their registers, as a fast relock.

ERROR is entered with these causes:

| Cause | Meaning |
|---|---|
| 1 | FCW outside 88/3 to 92/3 (29.33 to 30.67), flagged at once without a search |
| 2 | Band search ended on code 0 with the DCO still too fast |
| 3 | Band search ended on code 31 with the DCO still too slow |
| 4 | The band's residual is beyond the acquisition bank's reach on its side of code 8 |
| 5 | Gain calibration found no positive drift difference |
| 6 | Acquisition needed a code beyond 0 or 15 |
| 7 | No lock within 1200 cycles (10 µs) of the start of ACQUIRE |

### Register map

Addresses are byte addresses of 32-bit registers. A transfer takes a setup cycle and an access cycle, `pready` is always high, and `pslverr` is asserted for an unmapped address or a write to a read-only register. Every register and state flop is reset by `rst_n`.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | [0] enable, [2:1] mode (0 closed loop, 1 free run, 2 hold, 3 acts as closed loop), [3] stored, start from the calibration registers, [4] recentre, thermal re-centring on, [5] refine, period refinement on | 0x30 |
| 0x04 | FCW | RW | [29:0] frequency command word, Q6.24 | 0x1E000000 (30.0) |
| 0x08 | GAINS | RW | Shifts of the loop gains as 2^-n: [3:0] gear one α, [7:4] gear one ρ, [11:8] gear two α, [15:12] gear two ρ | 0xC583 |
| 0x0C | LOCK | RW | [7:0] lock count in cycles, [31:16] gear cycles (0 stays in gear one) | 0x00400040 |
| 0x10 | BIAS_WAIT | RW | [15:0] cycles of BIAS | 240 (2 µs) |
| 0x14 | STATUS | RO, bit 4 W1C | [2:0] state, [3] locked, [4] lock lost, [5] error, [10:8] error cause | 0 |
| 0x18 | INV_PERIOD | RW | [15:0] TDC step over the DCO period, Q0.16, written by TDC_CAL and the refinement | 2949 (0.045) |
| 0x1C | DCO_GAIN | RW | [19:0] f_R over the tracking bank's gain, in tracking codes per DCO cycle a reference cycle, Q12.8, written by GAIN_CAL | 0x33400 (820) |
| 0x20 | BANDS | RW | [4:0] coarse code, written by BAND, [11:8] acquisition code, written by ACQUIRE, [29:16] tracking word at TRACK entry and in free run, Q6.8 | 0x20000810 |
| 0x24 | ACQ_STEP | RW | [15:0] one acquisition code in tracking codes, Q8.8, [31:16] one acquisition code in DCO cycles a reference cycle, Q0.16, both written by GAIN_CAL | 0x08F61D00 |
| 0x28 | CODES | RO | [4:0] coarse, [11:8] acquisition and [21:16] tracking code now driven | 0x00200810 |
| 0x2C | PHASE_ERROR | RO | Last phase error in DCO cycles, Q4.16, sign-extended | 0 |

### Logic bench

The command bench `logic` (also `make logic-bench`) builds `crevo_top` with Verilator around `crevo::Model` on the model's typical plant and runs the cases below, each printed with pass or fail as it runs. It then builds the reset test with Icarus, which holds `rst_n` low for four FREF cycles, releases it and reads every register over the bus. The bench prints `failures = N`, the failed checks, and the reset test prints `reset_unknowns = N`, the unknown bits on the outputs and in the read data. Both must be 0, and a build or run that ends without its count exits non-zero. The figures below come from a run of the bench on this tree's RTL, before the cases tdc_cal_offset and tt_plant_30.65 were added, and from a run of those two cases alone.

| Case | What must hold | Result |
|---|---|---|
| cold_start | Enable at FCW 30.1 and lock within 20 µs through every state, DCO gain within 10 % of the plant's, lock kept for 20 µs | Lock after 11.78 µs, DCO gain 0.8 % off with a band residual of +14.2 MHz |
| calibration_fails_low, calibration_fails_high | With the band curve scaled by 1.15 or 0.88, ERROR with cause 2 or 3 and the search on code 0 or 31 | Both flagged |
| acquisition_headroom | With the acquisition step cut to 1 MHz, ERROR with cause 4 for the band residual of about 14 MHz | Flagged on coarse 17 |
| lock_timeout | With 14 ps of TDC noise, ERROR with cause 7 10 µs after ACQUIRE begins | Flagged after 10.01 µs |
| fcw_out_of_range | FCW 30.8, 29.2, 30.68 and 29.32 flagged with cause 1 before the bias or the search starts, 30.66 and 29.34 not | As required |
| fcw_steps | FCW steps of +4, -4, -4 and +4 MHz while locked keep the lock flag | Largest phase error 0.09 cycle |
| fcw_beyond_tracking | FCW 29.5 to 30.5 and back runs BAND, TDC_CAL and GAIN_CAL again and relocks within 20 µs | Relock after 7.11 and 6.51 µs |
| hold | Tracking code frozen in hold, phase error within 1/16 cycle after it | 0.022 cycle, after 0.11 cycle of drift in hold |
| fref_delay | A 0.1-cycle FREF delay lowers the phase error by 0.04 to 0.16 cycle, and by 0.07 to 0.13 on average of four | -0.117 cycle on average |
| integrator_hold | With re-centring off and the DCO 8 MHz slow, the integrator does not move while the word is clamped and pushed, and the lock flag drops | 319 samples at the rail, integrator unmoved |
| tdc_cal_offset | With a CAL path 34 ps longer than the FREF path, lock at FCW 30.65 within 20 µs and the period refined to within 1 % | Lock after 13.58 µs, -11.1 % after TDC_CAL, +0.04 % after 17000 cycles |
| tt_plant_30.65 | The same on the plant that the model bench fitted at tt (`tests/cases/logic/plant_tt.params`), which never locked without the refinement before lock | Lock after 15.94 µs, -10.7 % after TDC_CAL, +0.18 % after 17000 cycles |
| tdc_period_FCW_noise, tdc_period_FCW_quiet | A 22.97-step period, which TDC_CAL reads as 24.0 steps, refined in TRACK to within 1 % with the plant's noise on and off, or kept at TDC_CAL's figure within 1/2048 of an integer FCW, with the lock flag kept throughout | See the table below |
| thermal_drift | A 10 MHz fall of the DCO over 50 µs steps the acquisition bank up at least twice with the lock kept and the tracking code off its rails | Acquisition 11 to 13, tracking 25 to 56 |
| free_run | Codes and bias from the registers, dithered tracking code averaging 40.5 | As required |
| stored_relock | Relock from the stored calibration with no search or calibration | Lock after 2.02 µs |

The period cases run 17000 cycles after lock, and 240000 cycles within 1/256 of an integer FCW, where every window after the dithered ones is taken. The errors are those of INV_PERIOD against the plant's step over its period, and the largest phase error over a case was 0.116 cycle.

| FCW | Noise on | Noise off | Updates | Limit |
|---|---|---|---|---|
| 30.1 | -0.11 % | -0.25 % | 4 | 1 % |
| 30.25 | -0.11 % | -0.04 % | 4 | 1 % |
| 30.5 | -0.01 % | +0.03 % | 4 | 1 % |
| 30.0137 | -0.01 % | -0.11 % | 4 | 1 % |
| 30.1037 | -0.04 % | -0.08 % | 4 and 5 | 1 % |
| 29.4 | -0.23 % | -0.15 % | 4 | 1 % |
| 30.6 | -0.21 % | -0.18 % | 4 | 1 % |
| 29.6667 | -0.08 % | -0.64 % | 4 | 1 % |
| 30.004 | -0.17 % | -0.11 % | 4 | 1 % |
| 30.002 | -0.11 % (+0.28 % after 17000 cycles) | -0.15 % (-0.11 %) | 59 | 1 % |
| 29.999 | +0.20 % (+0.27 %) | -0.08 % (-0.08 %) | 58 | 1 % |
| 29.9995 | +0.62 % (-0.08 %) | -0.04 % (-0.01 %) | 58 | 1 % |
| 30.0002 | -4.32 % | -4.32 % | 0 | TDC_CAL figure kept |

Apart from the refiner's own dither, the plant's TDC noise (0.5 ps, 0.04 step) is the only dither in the noise-on runs, and it is far too small to matter. The TDC_CAL figure stays within 1/2048 of an integer FCW. On the typical plant, where TDC_CAL is 5.4 % off, a run of crevo_core at FCW 30.0002 gave 4.67 ps rms of jitter (10 kHz to 40 MHz) and a spur of -31.0 dBc at 24 kHz with the TDC_CAL figure, against 1.93 ps and -71.5 dBc with the plant's true period.

The plant has no input for a temperature drift, so the thermal_drift and integrator_hold cases move the DCO against the reference by ramping the reference delay at the same relative rate, which the logic cannot tell apart from a moving DCO. The planted fault `tests/faults/band_search_inverted.patch` inverts the band search comparison, and with it the bench gave 45 failed checks in 38 of its 40 cases, on this tree before the refinement before lock and the last two cases were added.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `crevo_analog.sp`, which only wires them with the coil |
| `rtl/` | The loop logic (`crevo_core` and its modules) and the d_cosim wrapper |
| `benches/` | Block decks for signoff, the generators of the TDC ramp, of the phase detector sweep and of the loop's short TDC deck, the d_cosim build script with a smoke deck that is run by hand (not in CI), and the loop bench in `benches/loop/` |
| `signoff/` | `crevo.toml`, the exact copy of the specification's limits, and `pending` |
| `tests/` | Unit tests of the loop and TDC benches' measurements, and the behavioural loop test of the logic |
| `doc/` | The design review table, the design failures, and plots with their generators |

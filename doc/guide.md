# Crevo user guide

Crevo locks an LC DCO at FCW × 120 MHz (3.52 to 3.68 GHz) to a 120 MHz crystal reference. The reference buffer squares the crystal sine into FREF. The retime block takes FREF on a DCO edge and gives CKR, a clean CKV edge one DCO period after the edge that took FREF, and CKR2 one period later. The vernier TDC measures the fraction of a DCO period from FREF to CKR (or, with CAL set, from CKR to CKR2), and the TSPC Johnson counter, captured by CKR, counts whole periods. The logic in `crevo_top` runs on FREF, forms the phase error from the counter, the TDC word and the reference accumulator, and drives the DCO's coarse, acquisition and tracking banks. The CML divider and the LO buffer give the 1.8 GHz LO. The results table in the README gives the sign-off figures, and this guide describes how each block and bench works and which run each further figure comes from.

Every figure here is from the schematic, and each names its run. "The CI run" is the clean-clone run of `.ci/run` at commit 994ef11 that the README's results table names, and a figure from an older tree names its command and commit. The filtered TDC rail, the tank drive of the phase detector and counter decks, the measured TDC noise and the loop bench's decks in series came after that run. Their figures come from `signoff sim` runs of the bench named beside each, at the corner given, and where such a change moves a figure of the CI run, the CI figure is given with its commit. The design failures record how each block got where it is.

## DCO

![DCO bands at tt, ss and ff](plots/tuning_curves.png)

The tuning curves come from `signoff sim signoff/crevo.toml dco --corner tt --samples 0 -j 1` (and ss and ff) on commit df7e548, drawn by `doc/plots/tuning_curves.py`, which `make plots` runs on the output of a `signoff run`.

The core draws 1.7 mA from a 4 um PMOS tail whose gate is VBP, and VBP is decoupled to VDD by 80 pF, so the tail's gate follows the ripple within 1 %. The varactor and coarse-switch drivers run from a quiet rail inside dco_core (40 kOhm and 40 pF, a pole near 100 kHz), and the divider's clock bias carries 10 pF. The tank swings about 0.26 V a side at ss, so the CKV buffer amplifies it in a current-biased NMOS stage before its self-biased slicer, and weak cross-coupled inverters on its third stages hold CKV and CKVB complementary. The dco bench gives a CKV duty of 49.5 % at tt and 53.2 % at ss with it (`signoff sim signoff/crevo.toml dco --corner tt`, ss likewise, on commit 7f4a2fc). The planted fault `tests/faults/vbp_decap_to_vss.patch` returns the VBP decoupling to VSS, and its fault entry in `signoff/crevo.toml` requires row dco_push, on the dco_push bench, to fail. On a patched copy `signoff sim signoff/crevo.toml dco_push` gave -360.80, -221.75 and -465.67 MHz/V at tt, ss and ff. The specification asks that one circuit fault move a row that the model computes, such as supply_jitter, and that is listed in `signoff/pending` (fault_model_row), because the fault would then rerun the whole model bench at every corner within CI's time. On a patched copy, `signoff sim signoff/crevo.toml model --corner ss` gave a DCO pushing of -222.9 MHz/V against 7 MHz/V and a supply jitter of 44.9 ps pp against 3 ps pp. In the clean-clone CI run of commit 431e2c2 the patched copy's model bench gave -360.8, -221.8 and -465.7 MHz/V at tt, ss and ff, and at ff one ripple run lost lock, so that run gave no supply jitter figure.

### Bias and start-up

The bias is a beta multiplier with 50 µA in each branch at tt, and its VBP carries the 80 pF to VDD. On its own current the loop charges that capacitor slowly, and with the first cut the DCO came within 1 MHz of its settled frequency only 6.7 to 8.2 µs after EN, well after BAND begins. For its first microsecond, fifteen copies of the VBP branch (XM2, XR and XM3) therefore join the loop through one switch at the same current density, so VBP settles sixteen times faster at an unchanged operating point. A timer charged by a tenth of the reference current ends the boost 1.1 to 1.3 µs after EN. The switch opens first, while it carries only the copies' difference current, and the copies' gates are cut off about 0.1 µs later, before the copies' drain swings. The boost draws about 0.8 mA while it runs and nothing afterwards, and the settled bias is the first cut's.

The model bench measures the start at each corner (`benches/model/startup.py`). Its start deck runs the bias, the DCO core and the coil from EN for 16 µs, with the tank held still by 50 Ω across it and VBN loaded by the tail devices of the divider and the LO buffer. A running tank needs picosecond steps (0.3 µs of one took 5.5 CPU-minutes at tt), so five point decks of the DCO with its loop loads and VBP raised by 2 to 32 mV give its frequency at each VBP, and the bench joins the two. This holds because VBP moves over hundreds of nanoseconds while the tank's amplitude settles within tens. The DCO counts as running once VBP is within 32 mV of its settled level, about 80 % of the tail current. The curve of its frequency offset against time after EN, kept within 2 ppm, goes into `model.params` as `dco_start_<k>_us` and `dco_start_<k>_ppm`, and the plant starts the DCO on it. The bench prints `dco_settle_us`, the time from EN until the DCO stays within 1 MHz (a quarter of an acquisition code) of its settled frequency. Row dco_settle holds it to BIAS_WAIT's reset value of 2 µs, after which BAND begins.

| Figure | tt | ss | ff |
|---|---|---|---|
| DCO running, VBP within 32 mV | 0.506 µs | 0.603 µs | 0.376 µs |
| Within 1 MHz (`dco_settle_us`) | 0.752 µs | 0.799 µs | 0.588 µs |
| The same with the first cut's bias | 8.190 µs | 7.633 µs | 6.676 µs |
| Offset with VBP 32 mV high | +4378 ppm | +2665 ppm | +5615 ppm |

These come from `signoff sim signoff/crevo.toml model --corner tt,ss,ff -j 3` on commit 5ea9961, and the first cut's from the same command on commit 327f135. A lower tail current raises the frequency, so the DCO approaches from above.

### Supply pushing

The DCO's supply pushing is measured as frequency modulation under a 20 mV, 10 MHz sine on VDD (`benches/model/dco_pushing.py`, deck `benches/model/dco_pushing.sp`). The deck holds the bias, the DCO at mid band (coarse 16, acquisition 8, tracking 32), the coil and the loop's tank loads, and runs a reference without ripple and up to three rippled cases for one ripple period each: everything rippled, the core and bias alone, and the quiet rail of the bank drivers alone. Each rippled run is fitted against the reference edge by edge, so the slow settling of VBP and the quiet rail after the start drops out. The model bench runs the reference and the case with everything rippled, one deck at a time, for the model's parameters. The dco_push bench (`benches/model/dco_pushing.py --bench`, with the model bench's cells) runs the same two decks and prints `dco_push_mhz_per_v` for row dco_push, and in a sign-off run whichever of the two benches comes second takes the other's runs of them (see Decks shared within a sign-off run). The split into the core and bias (`dco_core_push_mhz_per_v`) and the bank drivers (`dco_drivers_push_mhz_per_v`) runs outside the bench. You run it with `make pushing-split CORNER=ss` on the corner folder of a model bench run (`MODEL_RUN`, `build/signoff/crevo` unless you set it). In the clean-clone CI run of commit f98eae4 the total gave -4.82, -2.55 and -6.79 MHz/V at tt, ss and ff against 7 MHz/V, where the run of commit 75f496d, before the bias's boost, gave -5.03, -2.17 and -6.67 MHz/V. The pushing table of the Model section gives the split from an earlier CI run, when the model bench still ran it.

### Phase noise estimate

ngspice has no periodic noise analysis, so the dco_noise bench (`benches/dco_noise/dco_noise.py`) estimates the DCO's phase noise from the impulse sensitivity function (ISF) of the tank nodes and the device noise at bias points of the cycle, after the linear time-variant model of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators", IEEE Journal of Solid-State Circuits, 1998). Every figure it prints is an estimate, and it says so. It simulates the core, the coil and the bias block at band code 16, 8, 32 (coarse, acquisition, tracking), which runs near 3.6 GHz at tt, without the ckv_buffer and divider on the tank. The result is scaled to 3.6 GHz by 20 log(3.6 GHz / f).

The bench makes three ngspice runs a corner:

1. A start-up run of one DCO from the usual small preset, 12 ns at 50 steps a cycle. It gives the period, and it fails when the differential amplitude still moves by more than 0.5 % over the last 10 cycles (raise `STARTUP_NS` then).
2. A kick run of two copies of the DCO in one transient. The second copy gets 24 triangular charge kicks of 4 fC into TP, each 2 % of a cycle wide, 5 cycles and 1/24 of a cycle apart, so the kicks step through the cycle. Both copies share one time grid, so the integration error of the grid cancels in their phase difference. Breakpoints every 1/50 cycle, from a quarter cycle before each kick to a cycle after it, make ngspice take at least 200 steps a cycle there (the bench checks this and prints `steps_per_cycle`). The phase that each kick leaves is read from the zero crossings of TP - TN of both copies over the two cycles before the next kick, and the run fails when the phase still moves there by more than a quarter of the rms step.
3. A .noise run at 16 bias points over one cycle of the unkicked copy. TP and TN are held at that phase's voltages through noiseless 0.1 Ω sense resistors, and the noise across them gives the short-circuit noise current of TP, of TN and of their difference, at 1 MHz and at the oscillation frequency. Every other node finds its own operating point.

The phase sensitivity h (radians per coulomb, the ISF over q_max) of TN is that of TP half a cycle later. With one-sided densities S at the oscillation frequency, the white part is

    L_white(Δf) = mean over the cycle of [h_P² S_P + h_N² S_N + 2 h_P h_N Re S_PN] / (2 (2π Δf)²)

which is Γ_rms² (i_n²/Δf) / (2 q_max² Δω²) for a single source. The common-mode noise at 1 MHz above its white level is added through the mean of (h_P + h_N)/2, taken as one source that is coherent over the cycle, as the tail current's own noise is. Leeson's expression is printed beside it with the coil's own Q (ωL/R of the coil model), the signal power A²/(2R_p) of the differential amplitude A over the coil's parallel resistance R_p = QωL, and a noise factor equal to the cycle's mean differential noise density over 4kT/R_p. Leeson's figure leaves out flicker and the common-mode path, so it should sit near the white part.

| Corner | Frequency | pn_1m_dbc | White part | Low-frequency part | Leeson | Q, power, noise factor | ISF rms | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 3.660 GHz | -113.1 dBc/Hz | -115.6 | -116.8 | -117.0 | 10.17, 0.70 mW, 5.3 | 0.80 | 1.97 min |
| ss | 3.617 GHz | -114.7 dBc/Hz | -115.8 | -121.2 | -116.4 | 10.05, 0.62 mW, 4.2 | 0.75 | 1.33 min |
| ff | 3.708 GHz | -112.1 dBc/Hz | -115.3 | -114.9 | -117.4 | 10.30, 0.62 mW, 5.8 | 0.83 | 1.48 min |

These come from `signoff sim signoff/crevo.toml dco_noise --corner tt --samples 0 -j 1` (and ss and ff) on the schematic of commit 75411a3, with the 1.7 mA tail and the 80 pF VBP decoupling. The CI run gives the same worst figure, -112.1 dBc/Hz. The limit is -108 dBc/Hz, met at every corner. The white part agrees with Leeson's expression within 0.6 to 2.1 dB. The low-frequency part is noise of the bias block near 1 MHz, mirrored 34 to 1 into the tail, which moves the frequency through the tank's amplitude-to-frequency conversion. With the first cut's 1 pF VBP decoupling the estimate missed the limit (see the design failures), and the 80 pF that the pushing needs now filters it with the mirror's own resistance. A resistor ahead of the 80 pF would add bias settling to the start-up, so none is used.

## TDC

The TDC is a vernier of two inverter lines with 66 stages, started by FREF through a replica of CKR's launch path and stopped by CKR. The lines, their heads, the mux buffers and the stage flops run from a rail that is filtered inside tdc (node `vline`), 166 Ohm of rppd into 380 pF of MOS gate at tt, with its pole at 2.4 to 2.7 MHz over the corners. The start replica, the start chain, the start pair (the two inverters that delay the start line by about 45 ps), the dither loads and the CAL select stay on VDD. The filter keeps the 10 MHz ripple off the line delays, whose difference is the step. The start path's parts on VDD push against the CKV buffer's delay and more than cancel it at every corner (see Pushing decks).

At one pair a reference cycle the rail settles 30 to 35 mV below VDD (0.18, 0.16 and 0.20 mA at tt, ss and ff). The drop follows the pair rate, so every TDC bench sends one pair a reference cycle, or sets the rail to the level of its own pairs. An operating point draws no switching current, so the rail starts at VDD and takes about 30 reference cycles to settle (a time constant of about 63 ns at tt). Every deck that holds the TDC therefore runs a short transient from the operating point, samples the rail just before three pairs, extrapolates its settled level from the geometric decay through the samples and sets that level with `.ic` (through `alterparam` and `reset`) before the main run. The loop bench takes the level from its short TDC deck and gives it to its settling and check decks.

The stage flops do not regenerate. Read at the falling FREF edge, where the logic registers the word, some stage outputs still sit between 20 and 80 % of VDD, which row pd_midrail counts (see Phase detector). Three regenerating flops were tried and none was kept (see the design failures, section TDC, retime and counter).

### Step and range

The tdc bench (`benches/tdc_pairs.sp`) settles the rail, sends a warm-up pair and twelve pairs across one to two DCO periods plus the replica's clock-to-output, one a reference cycle with FREF high for half of it, and then one pair with CAL = 1. It reads every code at the falling FREF edge, as the logic does, fits the step and takes the monotonic range. Its start dither pins are tied low. The short run that settles the rail takes a 40 ps maximum step, as the model bench's copy does, so both decks start their pairs from the same rail level.

| Figure | tt | ss | ff |
|---|---|---|---|
| Step | 12.50 ps | 18.63 ps | 8.403 ps |
| Monotonic range | 500 ps | 400 ps | 400 ps |

These come from the tdc bench in the clean-clone run of `.ci/run` at commit ec4a2bf, with the rail's 380 pF and the start pair on VDD. In its 8 mismatch samples at tt the step is 11.62 to 13.29 ps and the range 500 to 550 ps (`signoff sim signoff/crevo.toml tdc --corner tt --samples 8` runs the same). A run took 7.1 to 8.5 minutes there on a loaded core.

The model bench takes its TDC figures from a copy of the deck (`tdc_pairs.deck_text(dither=True)`) with three more pairs at CAL = 0 after the CAL pair, with the dither word at 0, DITHER0 alone and DITHER1 alone, whose FREF to start-chain delays give each bit's start delay. The loop bench takes its step from the deck without those pairs, which leave the step as it is. The start chain stays on VDD while the step follows the rail, and the dither loads were not re-trimmed for the rail, so the two bits delay the start by 0.277 and 0.465 of a step at tt, 0.203 and 0.425 at ss and 0.300 and 0.475 at ff (`signoff sim signoff/crevo.toml model --corner tt`, and ss and ff, on commit 3d1b200). One change of the loads would move every corner alike.

### Half-step ramp

The tdc_ramp bench ramps FREF to CKR in increments of 6.0, 8.5 and 4.0 ps at tt, ss and ff, at most half the step, over the interval that the loop presents. That interval is one to two DCO periods at 3.52 to 3.68 GHz plus the replica's clock-to-output, and the ramp adds two steps and 40 ps at each end, because the replica's delay moves with the time since its data input last changed. The deck picks its sources by the supply, so a run at another supply takes the nearest corner's ramp. The ramp settles the rail, sends one pair a reference cycle with FREF high for half of it, and reads every code at the falling FREF edge. A code is read up to its first run of three zeros, as the logic counts it.

The post script takes the step as the mean width of the codes that occur between the ramp's end codes, counts the codes missing there, and reads one DCO period with CAL = 1. It prints `undecided_outputs`, the stage outputs between 20 and 80 % of VDD at the read, summed over the ramp. It fails the run when the ramp does not cover the interval at the pins, and it gives no missing-code count when the increment exceeds half the step that it measured. A half-step ramp reads every code that is at least half a step wide, so a narrower code counts as missing. The script also prints `fewest_hits`, the fewest ramp pairs that read any code between the end codes, and names that code and its neighbours' hits, so that a code close to missing shows.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code width (`step_ps`) | 12.55 ps | 17.74 ps | 8.167 ps |
| Missing codes | 0 | 0 | 0 |
| Fewest pairs that read a code (`fewest_hits`) | 2, code 8 | 1, code 1 | 1, code 28 |
| Monotonic range (`range_ps`) | 426 ps | 416.5 ps | 400 ps |
| Undecided outputs, over the pairs of the ramp | 22 in 72 | 20 in 54 | 34 in 103 |
| Minutes of a run | 19.5 | 16.3 | 26.8 |

The tt and ff figures come from `signoff sim signoff/crevo.toml tdc_ramp --corner tt,ss,ff -j 3`, and the ss figures from `signoff sim signoff/crevo.toml tdc_ramp --corner ss` with the 8.5 ps increment. The minutes are each run's wall time as `make bench-cpu` measures it, about its CPU since one ngspice process runs a corner. The quarter-step ramp took 28.8, 21.5 and 40.4 minutes and read 12.55, 18.0 and 8.208 ps. The ss ramp first used 9.0 ps, half its expected step, and read a step of exactly 18.0 ps, so one pair fewer in the inner codes would have stopped the missing-code count. At ss code 1 and at ff code 28 are read by one pair, against 2 and 3 for their neighbours, so each is narrower than two increments. At ff the codes stay below 66 up to 680.6 ps at the pins, 34 ps above the loop's interval with its two spare steps. One pair a reference cycle makes the ramp about three times as costly as with the closely spaced pairs that it used before the rail, so CI runs it at the three corners only, and `make tdc-samples` runs it in the 8 mismatch samples at tt outside CI. In `signoff/crevo.toml` the ff run, the longest, is bench tdc_ramp_ff (rows tdc_missing_ff and tdc_code_width_ff), the same deck, script and limits as bench tdc_ramp at tt and ss, so that signoff starts it before the project's other benches.

In the 8 mismatch samples at tt (`make tdc-samples`, on commit fb63a4e) the ramp reads steps of 12.0 to 14.28 ps, and in 6 of the 8 samples one code gets no pair, between neighbours read 2 to 4 times, so that code is narrower than half a step. The nominal run and samples 1 and 5 read every code. CI runs the ramp at the three corners only, and the samples' missing codes are listed in `signoff/pending`.

## Phase detector

The phase_detector bench (`benches/phase_detector.sp`, written by `benches/phase_detector.py --write`) sweeps FREF against CKV through the whole phase detector: the reference buffer, the ckv_buffer, the retime block, the counter and the TDC, wired and loaded as in `crevo_analog`. The ckv_buffer is driven as the tank drives it. The deck first runs the DCO core, bias and coil with the loop's tank loads for 16 ns at a code near the sweep's frequency and takes the swing a side and the common mode over the last 4 ns. It then drives the ckv_buffer at that amplitude and common mode through the coil's 2.262 Ohm winding resistance, set by `alterparam` and `reset` within the same ngspice run. It settles the TDC rail over its first crystal crossings, as the other TDC decks do.

One transient holds the whole sweep, one reference cycle a position. The crystal stays high for half a 120 MHz period, as in the loop, so a cycle lasts 19 to 21 DCO periods. The reference buffer compares the crystal with its own mean, which the unequal halves raise, so FREF falls 3.3 to 3.7 ns after it rises, against about 4.2 ns in the loop. The crystal crossing moves over 1.3 DCO periods centred on the corner's switch, the position at which CKR moves to the next CKV edge, in steps of 6 ps and of 4 ps within 55 ps of it, 73 positions at 3.52 GHz and 70 at 3.68 GHz. The fine step stays below the TDC step at every corner, whose smallest is 8.3 ps at ff. The switch positions come from sweeps of the reference buffer, ckv_buffer and retime alone (`benches/phase_detector.py --write-switch`), which put the switch within 8 ps of the whole detector. The bench sweeps at the end of the DCO range that gives the larger INL at each corner, 3.52 GHz at tt and ss and 3.68 GHz at ff.

The post script reads the TDC word and the Johnson count at the falling FREF edge, where the logic registers them, after checking that the stop edge has passed two stages beyond the code. It decodes each capture as the logic does, as the Johnson count less the TDC's ones times the step, with the step fitted over the sweep as the period refinement would fit it. It fails the run when a switch lies closer than 40 ps to a coarse step, and it prints these figures:

| Figure | Meaning | Row |
|---|---|---|
| `inl_ps` | Largest distance of the decoded phase from the measured FREF edge, after removing the mean | pd_inl, at most 20 ps |
| `count_errors` | Captures that differ from the CKV edges counted between launching edges, including FREF edges without one CKR edge | pd_count, 0 |
| `midrail_bits` | TDC stage outputs between 20 and 80 % of VDD at the falling FREF edge, summed over the sweep | pd_midrail, 0 |

| Corner | DCO end | `inl_ps` | `count_errors` | `midrail_bits` | CPU |
|---|---|---|---|---|---|
| tt | 3.52 GHz | 8.67 ps | 0 | 38 (not met) | 12.2 min |
| ss | 3.52 GHz | 12.28 ps | 0 | 23 (not met) | 11.1 min |
| ff | 3.68 GHz | 8.90 ps | 0 | 20 (not met) | 17.2 min |

These come from `signoff sim signoff/crevo.toml phase_detector --corner tt,ss,ff -j 3` on commit 4dcaecf, with the three corners side by side on three free cores. The minutes are each run's wall time by `scripts/bench_cpu.py`, since ngspice 45 prints no CPU time for `rusage totcputime`. Each ngspice process had a core to itself, so its wall time is its CPU. The same deck with the earlier 5 and 2 ps steps (106 to 108 positions) took 18.5 CPU-minutes at tt by `/usr/bin/time` (the deck of the commit before, run by hand with `ngspice -b`) and gave the clean-clone CI run's 9.13 ps and 56 midrail bits. `midrail_bits` is a sum over the positions, so with a third fewer positions it falls by about a third, while the rate a position is 0.52, 0.32 and 0.29 at tt, ss and ff against 0.52, 0.29 and 0.29 before. At ff the INL rose from the clean-clone CI run's 7.62 ps to 8.90 ps, and no run of the earlier sweep at ff on this tree was made to compare the positions. Earlier runs before the TDC's filtered rail was merged gave, at the other end of the range, 7.76, 11.14 and 8.01 ps at tt, ss and ff, with no count error (see the design failures, section TDC, retime and counter).

Row pd_midrail is not met and is listed in `signoff/pending`. About a third of the captures leave one stage output between the rails at the read, and a few at ss leave two, because the stage flops do not regenerate (see TDC).

The plot shows the tt sweep at 3.52 GHz from the table: the TDC code and the FREF to CKR interval against the crystal crossing, and the decoded phase less FREF below. `make plots` makes it from a `signoff run` output, and `build/venv/bin/python doc/plots/phase_detector.py OUT doc/plots/phase_detector.png` from the `--out` folder OUT of a `signoff sim` run.

![Phase detector transfer at tt](plots/phase_detector.png)

The counter bench and the loop bench's counter-delay deck take the same tank drive from a short DCO run. The counter bench wires the retime and the counter as `crevo_analog` does: FREF through a copy of the reference buffer's three output inverters, the wire loads on CKV, CKVB, FREF, CKR and CKR2, and the TDC's inputs on CKR and CKR2 with CAL high. Over 14 captures at 3.68 GHz it counts the captures that differ from the CKV edges counted in the waveform (row counter_count), and it times CKR2 after CKR in DCO periods (rows ckr2_lag_min and ckr2_lag_max, 0.9 to 1.1), because CKR to CKR2 is the one-period interval that TDC_CAL reads. It counts no error and gives 0.983 to 0.986, 0.975 to 0.979 and 0.986 to 0.990 periods at tt, ss and ff (`signoff sim signoff/crevo.toml counter --corner tt,ss,ff` on commit 3ed07fa), in about a CPU-minute a run. `make crossings` runs it at twelve more corners (see the crossings page). The counter-delay deck runs the tank at the preset code nearest 3.612 GHz and times the latest count bit at 98.8, 151.6 and 72.5 ps at tt, ss and ff. These delays come from that deck run on one preset deck of the same code at each corner, not from a whole loop bench run.

## Loop logic

`crevo_top` is the top of the logic. It runs on the falling FREF edge, takes the TDC word and the Johnson capture, and drives the bank codes, the TDC's CAL pin, the bias enable and the counter reset. Its settings and results sit in an APB-style register block in the FREF domain. `crevo_core` is the loop alone, with its settings as module inputs, and is what the transistor loop bench co-simulates.

After `enable` is set in closed-loop mode, the sequencer steps through these states, whose numbers are read in STATUS:

| State | Number | What happens |
|---|---|---|
| IDLE | 0 | Disabled, or free run |
| BIAS | 1 | `bias_en` is asserted and the counter held in reset for BIAS_WAIT cycles. At its reset value of 2 µs the DCO is within 1 MHz of its settled frequency with 1.2 µs to spare at every corner (see Bias and start-up) |
| BAND | 2 | Successive approximation on the coarse bank with the acquisition bank at code 8 and the tracking bank at 32. Each step settles 8 cycles and counts the phase drift over 32. The result is then measured at acquisition code 8 and at the acquisition rail on the side of the residual |
| TDC_CAL | 3 | `tdc_cal` is asserted and the CKR to CKR2 reading is averaged over 16 cycles, which gives a first INV_PERIOD. With `refine` set, CAL then goes low and an open-loop sweep of 512 cycles sets INV_PERIOD (see below) |
| GAIN_CAL | 4 | With the loop open, the drift over 64 cycles is measured at tracking codes 16 and 48 and at acquisition code 9. The differences give DCO_GAIN and ACQ_STEP, so the band residual cancels |
| ACQUIRE | 5 | The acquisition bank starts at the code that GAIN_CAL's drifts predict and steps one code at a time until the drift over 16 cycles is within half an acquisition step. When the drift changes sign after a step, the nearer of the last two codes is kept |
| TRACK | 6 | The reference accumulator is aligned, the tracking word starts at mid word offset by ACQUIRE's last drift times DCO_GAIN (or at the stored word on the stored path), and the PI filter drives the tracking bank, first with gear one for the LOCK gear cycles and then with gear two |
| ERROR | 7 | The codes are frozen and STATUS gives the cause. Clear `enable` to leave it |

Lock is flagged after the LOCK count of consecutive cycles with the phase error within 1/16 cycle and the tracking word off its rails. The detector is held clear while the loop does not run in TRACK or `enable` is low, so the flag is set only while the loop runs and no earlier lock shows at a new entry to TRACK. It is lost after 4 cycles beyond 1/4 cycle, or at a tracking rail, which also sets the sticky `lock_lost` bit. A FCW write in TRACK waits while an acquisition step is pending, so a re-centring step and a FCW step never add past the bank's rail. It is then fed forward into the tracking word as ΔFCW times DCO_GAIN in the same cycle in which the reference accumulator takes it. If the tracking word would then leave the bank, the sequencer goes back to BAND and repeats both calibrations. When the tracking code reaches 56 or falls to 7, the acquisition bank steps one code towards it and the tracking word is offset by the measured ACQ_STEP equivalent, which follows slow drift of the DCO with temperature.

CAL = 1 reads nearly the same CKR to CKR2 interval every cycle, so its figure is one code of about 23 a period and can be a step or more wrong. With `refine` set, TDC_CAL therefore sweeps the DCO edge across the quantiser in open loop after that reading. The DCO stays at the band search's codes, and its frequency F (in DCO cycles a reference cycle) is taken from the phase drift over 32 cycles with CAL low. When F lies within 1/32 of an integer, or so near a fraction p/q with q up to 23 that a window would visit fewer than 24 of the 64 bins of a period, the acquisition bank moves two codes away from the nearest integer and the drift is measured again, at most twice. The reference accumulator then advances by F instead of FCW, so the phase error stays within its modulo while the DCO edge moves through the period, and the refiner fits one window of 512 cycles, as described below for TRACK, from the counter and the reference accumulator. During the window the start dither word comes from a 9-bit pseudo-random sequence instead of the count, because a count repeats with the DCO's places whenever four cycles move the DCO edge by a simple fraction of a period, and the error of the dither loads then biases the fit. The fit gives the period at F, which can lie 30 MHz or more from FCW times FREF, so it is scaled by 1 - (F - FCW)/30, which is within 0.02 % of FCW/F over the FCW range. The result is taken when the window visited at least 24 bins and lies within 1/4 of the CAL = 1 figure, and otherwise the CAL = 1 figure stays. The sweep adds about 4.7 µs to TDC_CAL. On the plant that the model bench fitted at tt, `crevo_chip figures` locked after 13.4 to 15.9 µs over the bench's FCWs, against 9.1 to 13.3 µs before the sweep (model bench at tt on commit db3381c).

ACQUIRE does not start at acquisition code 8. GAIN_CAL has already measured the drift over 64 cycles at tracking codes 16 and 48, and their mean is the drift at mid word. Divided by the drift of one acquisition code and rounded, it gives the number of codes to move, at most 7 each way. ACQUIRE then usually needs one measurement. Its last drift, times DCO_GAIN, offsets the tracking word at TRACK entry, so the first gear starts within a few tracking codes of the right frequency instead of up to half an acquisition step off. A target close to half a step between two codes reads outside the threshold from both, and the bank would move between them until the lock timeout (FCW 29.5 on the ss plant did this). When the drift changes sign after a step, ACQUIRE therefore keeps whichever of the two codes gave the smaller drift.

The TDC period is also refined in TRACK. With the loop closed the TDC word follows R_R - R_V, which the refiner recovers each cycle as the phase error less the word times INV_PERIOD. The count unwraps the word at each CKV crossing, so the fit needs no wrap handling of its own. Over windows of 4096 cycles the refiner fits the TDC word against that difference by least squares, and the slope is the period in TDC steps. The loop follows a wrong period's error pattern wherever that pattern is slow, which it is within about 1/256 of an integer FCW, and the word then takes the shape that the present estimate predicts. The fit therefore adds the DCO's own phase, summed from the tracking word over DCO_GAIN against the word at the window start, and it removes a linear trend in time, which takes out the error of that starting word. At a fraction that repeats within a few cycles (30.1, 30.25, 30.5) the reference edge visits only that many places, and a fit on a noiseless quantiser can be several percent off. The first three windows after each start therefore add a triangle of one TDC step to the reference accumulator, up over half a window and down over the other half. The loop follows it, so the LO phase moves by up to one step (about 12 ps at the DCO) during those 100 µs, and the DCO edge sweeps the quantiser. The refinement starts again after every lock, FCW write, re-centring step and hold, and the dither runs again each time, except after a sweep that was taken. Then the dithered windows wait for the first FCW write or re-centring step, because the swept figure is closer than what they give at a short-repeat fraction (see the design failures, section Logic and co-simulation). Later windows run without the dither and are taken only when R_R - R_V has visited all 64 bins of a cycle, which a short-repeat fraction never does. A window is dropped when its detrended spread is below 1/32 cycle², when a sum leaves its range, or when the result lies more than 1/4 away from INV_PERIOD. When no sweep was taken, the refinement also runs before the first lock of each stay in TRACK, because a TDC_CAL figure 11 % off (as on the plant fitted at tt, whose CAL path is 34 ps longer than its FREF path) keeps the fractional error above the lock window at some FCWs. That run opens with one dithered window of 512 cycles, whose result is loaded about 8 µs after TRACK begins, within the 10 µs lock timeout. Its dither delayed the cold start's lock on the typical plant from 9.87 to 11.78 µs (logic bench case cold_start on commit 0a02a66). The refinement in TRACK runs only while FCW lies at least 1/2048 from an integer, so that the reference edge crosses the DCO period at least twice a window. Closer than that the swept figure stays.

At an integer FCW the reference edge sits at the same place in the DCO period every cycle, so the TDC word stands still while the DCO phase wanders within one step, and the loop cannot see that wander. The start dither breaks this dead zone. A two-bit word counts FREF cycles and drives the TDC's DITHER1 and DITHER0 pins, which switch loads onto the FREF start chain and delay the start by about 0, 1/4, 2/4 and 3/4 of a step (the measured delays are given under TDC). The pattern repeats at FREF/4 (30 MHz), far above the loop bandwidth, so the loop filter averages it and nothing is subtracted from the phase error. Its mean only moves the lock point. The refinement adds the word back to the TDC word in quarter steps before its fit, and the dither is held at 0 while the refinement dithers the reference phase, because at a fraction of 1/4 or 1/2 the two patterns repeat together and the quantiser no longer averages out of the fit. The word runs in every mode while `tdc_dither` is set, and is held at 0 when it is cleared. CAL = 1 readings do not see it, since the loads sit ahead of the CAL select. In TRACK it is also held at 0 until the first lock of the stay. At ss one TDC step (18 ps, 0.065 cycle) is more than the lock window of 1/16 cycle, so any dither position that reads one code off would restart the lock count (see the design failures, section Logic and co-simulation).

A TDC code counts the whole steps in its interval, so the true interval lies between the code and the next one, half a step above the code on average. `crevo_top` adds half a step (INV_PERIOD / 2) to the phase detector's error before the loop filter, the lock detector and the calibrations see it. Without it, the DCO edge near an integer FCW rests inside one step, where the error reads 0, until the residual frequency carries it across an edge, where the error reads a whole step. At ss that step is outside the lock window, so the loop rested at the edge of the step and the lock count restarted at each crossing. With the half step the two sides read ±0.5 step, both inside the window. Only the lock point moves, by half a step. `crevo_core`, which the loop bench co-simulates, reads the codes without it.

Hold mode keeps the coarse and acquisition codes and the filter's integral word. The filter runs on a zero error and the sigma-delta keeps dithering the tracking bank at that word, so the DCO stays at the locked mean frequency. Codes freeze only in ERROR. On leaving hold the reference accumulator is aligned to the measured phase, so the loop resumes with the phase error near zero. Free run sets the codes from BANDS with the bias on and no loop. With `stored` set, the sequencer goes from BIAS straight to TRACK with the codes in BANDS and the period and gain in their registers, as a fast relock.

ERROR is entered with these causes:

| Cause | Meaning |
|---|---|
| 1 | FCW outside 88/3 to 92/3 (29.33 to 30.67), flagged at once without a search |
| 2 | Band search ended on code 0 with the DCO still too fast |
| 3 | Band search ended on code 31 with the DCO still too slow |
| 4 | The band's residual is beyond the acquisition bank's reach on its side of code 8 |
| 5 | A GAIN_CAL drift span below a quarter of nominal (40920 for tracking codes 16 to 48, 36704 for one acquisition code, over 64 cycles), or a gain quotient out of range |
| 6 | Acquisition needed a code beyond 0 or 15 |
| 7 | No lock within 1200 cycles (10 µs) of the start of ACQUIRE |

### Register map

Addresses are byte addresses of 32-bit registers. A transfer takes a setup cycle and an access cycle, `pready` is always high, and `pslverr` is asserted for an unmapped address or a write to a read-only register. Every register and state flop is reset by `rst_n`.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | [0] enable, [2:1] mode (0 closed loop, 1 free run, 2 hold, 3 acts as closed loop), [3] stored, start from the calibration registers, [4] recentre, thermal re-centring on, [5] refine, period sweep in TDC_CAL and refinement in TRACK on, [6] tdc_dither, start dither of the TDC on | 0x70 |
| 0x04 | FCW | RW | [29:0] frequency command word, Q6.24 | 0x1E000000 (30.0) |
| 0x08 | GAINS | RW | Shifts of the loop gains as 2^-n: [3:0] gear one α, [7:4] gear one ρ, [11:8] gear two α, [15:12] gear two ρ | 0xC583 |
| 0x0C | LOCK | RW | [7:0] lock count in cycles, [31:16] gear cycles (0 stays in gear one) | 0x00400040 |
| 0x10 | BIAS_WAIT | RW | [15:0] cycles of BIAS, at least the DCO's settling of 0.8 µs | 240 (2 µs) |
| 0x14 | STATUS | RO, bit 4 W1C | [2:0] state, [3] locked, [4] lock lost, [5] error, [10:8] error cause | 0 |
| 0x18 | INV_PERIOD | RW | [15:0] TDC step over the DCO period, Q0.16, written by TDC_CAL and the refinement | 2949 (0.045) |
| 0x1C | DCO_GAIN | RW | [19:0] f_R over the tracking bank's gain, in tracking codes per DCO cycle a reference cycle, Q12.8, written by GAIN_CAL | 0x33400 (820) |
| 0x20 | BANDS | RW | [4:0] coarse code, written by BAND, [11:8] acquisition code, written by ACQUIRE, [29:16] tracking word at TRACK entry and in free run, Q6.8 | 0x20000810 |
| 0x24 | ACQ_STEP | RW | [15:0] one acquisition code in tracking codes, Q8.8, [31:16] one acquisition code in DCO cycles a reference cycle, Q0.16, both written by GAIN_CAL | 0x08F61D00 |
| 0x28 | CODES | RO | [4:0] coarse, [11:8] acquisition and [21:16] tracking code now driven | 0x00200810 |
| 0x2C | PHASE_ERROR | RO | Last phase error in DCO cycles, Q4.16, sign-extended | 0 |

### Logic bench

The command bench `logic` (also `make logic-bench`) builds `crevo_top` with Verilator around `crevo::Model` on the model's typical plant and runs the cases below, each printed with pass or fail as it runs. It then builds the reset test with Icarus, which holds `rst_n` low for four FREF cycles, releases it and reads every register over the bus. The bench prints `failures = N`, the failed checks, and the reset test prints `reset_unknowns = N`, the unknown bits on the outputs and in the read data. Both must be 0, and a build or run that ends without its count exits non-zero. The results below come from `bash benches/logic/logic.sh` on commit 1ef8306, whose typical plant starts the DCO on the start curve that the model bench measured at tt (see Bias and start-up).

| Case | What must hold | Result |
|---|---|---|
| cold_start | Enable at FCW 30.1 and lock within 20 µs through every state, DCO gain within 10 % of the plant's, lock kept for 20 µs | Lock after 13.80 µs, DCO gain 1.4 % off with a band residual of +14.2 MHz |
| calibration_fails_low, calibration_fails_high | With the band curve scaled by 1.15 or 0.88, ERROR with cause 2 or 3 and the search on code 0 or 31 | Both flagged |
| acquisition_headroom | With the acquisition step cut to 1 MHz, ERROR with cause 4 for the band residual of about 14 MHz | Flagged on coarse 17 |
| lock_timeout | With 14 ps of TDC noise, ERROR with cause 7 10 µs after ACQUIRE begins | Flagged after 10.01 µs |
| fcw_out_of_range | FCW 30.8, 29.2, 30.68 and 29.32 flagged with cause 1 before the bias or the search starts, 30.66 and 29.34 not | As required |
| fcw_steps | FCW steps of +4, -4, -4 and +4 MHz while locked keep the lock flag | Largest phase error 0.091 cycle |
| fcw_beyond_tracking | FCW 29.5 to 30.5 and back runs BAND, TDC_CAL and GAIN_CAL again and relocks within 20 µs, counted only after the lock count of good samples in TRACK, and no lock flag shows before it | Relock after 11.45 µs both ways |
| hold | Mean tracking code over 512 cycles of hold within 0.1 code of the locked mean word, phase error within 1/16 cycle after it | 41.734 against 41.739 (-0.2 ppm), 0.060 cycle after |
| fref_delay | A 0.1-cycle FREF delay lowers the phase error by 0.04 to 0.16 cycle, and by 0.07 to 0.13 on average of four | -0.095 cycle on average |
| integrator_hold | With re-centring off and the DCO 8 MHz slow, the integrator does not move while the word is clamped and pushed, and the lock flag drops | 315 samples at the rail, integrator unmoved |
| tdc_cal_offset | With a CAL path 34 ps longer than the FREF path, lock at FCW 30.65 within 20 µs and the period refined to within 1 % | Lock after 13.49 µs, +0.31 % after TDC_CAL and after 17000 cycles |
| tt_plant_30.65 | The same on the plant that the model bench fitted at tt (`tests/cases/logic/plant_tt.params`), which never locked with the CAL = 1 figure alone | Lock after 13.46 µs, -0.03 % after TDC_CAL and after 17000 cycles |
| tt_plant_FCW_noise, tt_plant_FCW_quiet | Cold start at FCW 30.0002 and 30.0 on the same plant, whose CAL = 1 reading is 8 % off, with its noise on and off, lock within 20 µs, kept for 17000 cycles, and the period then within 0.64 % | Lock after 13.80 µs, -0.11 to +0.14 % |
| ss_plant_FCW_noise, ss_plant_FCW_quiet | Cold start at FCW 29.5, 30.0 and 30.5 on the plant that the model bench fitted at ss (`tests/cases/logic/plant_ss.params`), with the model bench's seed and its noise on and off, under the same checks. One TDC step there is more than the lock window. Before ACQUIRE kept the nearer code, 29.5 and quiet 30.5 never locked | Lock after 13.46 to 13.66 µs, -0.28 to +0.56 % |
| tdc_period_FCW_noise, tdc_period_FCW_quiet | A 22.97-step period, which the CAL = 1 reading puts at 24.0 steps, within 0.64 % after TDC_CAL and after the refinement in TRACK with the plant's noise on and off, kept at the swept figure within 1/2048 of an integer FCW, and the lock flag kept throughout | See the table below |
| thermal_drift | A 10 MHz fall of the DCO over 50 µs steps the acquisition bank up at least twice with the lock kept and the tracking code off its rails | Acquisition 11 to 13, tracking 25 to 56 |
| free_run | Codes and bias from the registers, dithered tracking code averaging 40.5 | As required |
| stored_relock | Relock from the stored calibration with no search or calibration, counted after the lock count of good samples in TRACK | Relock after 2.85 µs |
| tdc_dither | The start dither is on after reset, its word counts FREF cycles, and it is held at 0 when `tdc_dither` is cleared | As required |
| weak_tracking_bank | With the tracking bank at a sixth of its gain (24.6 kHz a code), GAIN_CAL ends in ERROR with cause 5 and ACQUIRE is not run | Flagged |
| recentre_fcw_write_14, recentre_fcw_write_1 | A FCW write in the cycle after a re-centring step at acquisition code 14 or 1 waits for the step, and the acquisition code never wraps | Code moved by at most 1 in TRACK, band search run, lock after 11.46 µs |
| free_run_to_closed_loop_0.0, _40.5, _63.0 | After free run with a stored tracking word of 0, 40.5 or 63, closed loop starts TRACK from mid word after the band search | Preset 32.00, DCO within 0.26 MHz at TRACK entry, lock after 13.80 µs |
| (unknown name) | The bench given a case name that it does not know fails and names it | `FAIL: no case named ...` and failures = 1 |

The table below comes from the same run. The period cases run 17000 cycles after lock, and 240000 cycles within 1/256 of an integer FCW, where every window without the dither is taken. Each cell gives the error of INV_PERIOD against the plant's step over its period after TDC_CAL, after 17000 cycles where the case runs longer, and at the end. The updates are those in TRACK, and the largest phase error over a case was 0.092 cycle.

| FCW | Noise on | Noise off | Updates |
|---|---|---|---|
| 30.1 | -0.22 %, -0.22 % | -0.22 %, -0.22 % | 0 |
| 30.25 | +0.14 %, +0.14 % | -0.03 %, -0.03 % | 0 |
| 30.5 | -0.08 %, -0.08 % | +0.03 %, +0.03 % | 0 |
| 30.0137 | -0.36 %, -0.04 % | -0.29 %, -0.05 % | 4 |
| 30.1037 | -0.21 %, +0.03 % | -0.21 %, -0.04 % | 4 |
| 29.4 | -0.14 %, -0.14 % | -0.04 %, -0.04 % | 0 |
| 30.6 | +0.07 %, +0.07 % | +0.07 %, +0.07 % | 0 |
| 29.6667 | +0.09 %, +0.09 % | +0.29 %, +0.29 % | 0 |
| 30.004 | -0.36 %, -0.08 % | -0.33 %, -0.01 % | 4 |
| 30.002 | -0.36 %, -0.19 %, -0.08 % | -0.33 %, -0.01 %, -0.04 % | 58 |
| 29.999 | -0.28 %, -0.11 %, -0.25 % | -0.25 %, -0.00 %, -0.04 % | 58 |
| 29.9995 | -0.28 %, -0.24 %, -0.35 % | -0.24 %, -0.03 %, +0.00 % | 58 |
| 30.0002 | -0.28 %, -0.28 %, -0.28 % | -0.32 %, -0.32 %, -0.32 % | 0 |
| 30.0 | -0.29 %, -0.29 %, -0.29 % | -0.31 %, -0.31 %, -0.31 % | 0 |

The sweep's figure rests on 512 quantised readings, so its error is mostly random.

With the plant's true period the loop shows what a wrong period costs near an integer FCW. The model bench's plant at tt (`model.params` of `signoff sim signoff/crevo.toml model --corner tt` on commit db3381c, whose CAL = 1 reading is 8 % off) gives at FCW 30.0002 0.544 ps rms (10 kHz to 40 MHz) and a fractional spur of -55.2 dBc at 24 kHz with the swept figure, which is 0.32 % off in that run (`crevo_chip figures model.params fcws=30.0002,30.0`), against 0.469 ps and -93.4 dBc with the true period (the same with `true_period=1`).

The plant has no input for a temperature drift, so the thermal_drift and integrator_hold cases move the DCO against the reference by ramping the reference delay at the same relative rate, which the logic cannot tell apart from a moving DCO. The planted fault `tests/faults/band_search_inverted.patch` inverts the band search comparison, and on a copy of commit 3d4a02c with the patch applied, `bash benches/logic/logic.sh` gave 69 failed checks in 58 of its 61 cases. Its fault entry in `signoff/crevo.toml` requires row logic_bench to fail.

## Transistor loop

The transistor loop is run in the specification's two-run form, because the whole loop in transistors costs about 2 CPU-minutes a reference cycle, so the settling run's 35 cycles would take over an hour at a corner. Both runs start at FCW 30.1, so FREF crosses a CKV edge every ten cycles, at the tracking code that the short DCO decks fit for lock, with a phase error of 0.15 DCO cycle in the settling run and 0.1 cycle in the check run. The settling run keeps the reference buffer, ckv_buffer, retime block and TDC in transistors for 32 reference cycles after two of reset. The lock flag rises 18.6 to 21.6 cycles after the release at tt, ss and ff, so the last ten cycles, over which the residual is taken, come after it. Its DCO is behavioural and fitted at the corner from the short DCO decks, and it drives the ckv_buffer with tank voltages, because the retime flops need CKV and CKVB rail to rail and aligned, which a kit buffer does not give at ss. Its counter is behavioural, with the clock-to-output of the transistor counter's latest bit, which a short counter deck measures at each corner with the tank drive of the phase detector bench (see Phase detector). The CML divider is left out, since it lies outside the loop and its tank load is in the fit. The short DCO decks time CKV rises 30 to 46 and carry every wire load of `crevo_analog.sp` on the tank, the divider outputs, CKV and CKVB, because the 4 fF a side on the tank alone lowers the frequency by about 2 MHz, and two kit inverters stand in for the retime and counter clock inputs. The short TDC deck is the model bench's copy of the tdc bench's deck, with its three dither pairs, and gives the step and the settled level of the TDC rail, which the settling and check decks set with `.ic`. The check run puts every analog block in transistors for twelve reference cycles, with the logic released after four. The lock flag and the residual come from the settling run, the count, the sign of the correction and the power from the check run. The residual is taken from the FREF and CKV edges about its own mean, because the flop and buffer delays shift the lock point, and the logic's own phase error is printed beside it as `phe_residual_ps`.

In the clean-clone CI run of commit ec4a2bf the loop locks at tt, ss and ff with 1.49, 2.49 and 1.53 ps of edge residual and counts every capture right. The check run releases the logic after four reference cycles, because the transistor tank's frequency still rises for the first few cycles after the operating point. Before the first correction its DCO runs 0.58, -0.34 and 0.51 MHz from the short decks' fit at tt, ss and ff (`check_fit_error_mhz`), and the first correction reduces the phase error at every corner. The model agrees with the settling run within 4.72, 9.25 and 13.22 % at tt, ss and ff. In that run a corner cost 53.2 to 74.5 CPU-minutes (settling run 23.2 to 39.4 at trtol 7, check run 23.2 to 27.6, short decks 6.3 to 7.6), on a machine whose decks took about twice as long as in the run of commit 431e2c2 (the model bench 36.7 to 41.8 CPU-minutes a corner against 19.0 to 21.1). The settling run at ff costs most, because its devices take more Newton iterations a time point there. The settling decks of the CI run of commit 1e7f72c, run by hand with `ngspice -b` for their first 40 ns, took 1.4 times the load time at ff that they took at tt, at about the same number of time points. The check deck solves with KLU, and the settling run takes trtol 7 like the check deck and the TDC benches, which halved its CPU (see the design failures). The logic's own phase error carries the TDC start dither's quarter steps, so `phe_residual_ps` reads about 10 ps there.

The bench runs its decks one after another, because the `-j` of `signoff run` alone sets how many ngspice processes run, so its wall time at a corner is about its CPU. In a `signoff run` the loop_check bench (`benches/loop/loop.py --check`) runs the same short decks and the same two check decks in a slot of its own, and within one sign-off run a deck that another bench has run, or is running, is taken from that bench's run and not run again (`benches/loop/shared_decks.py`, see Decks shared within a sign-off run). So whichever of the two benches comes to a corner's check run first runs it, and the other takes its files. The loop_check bench starts after the longest sweeps (see Commands), and in the CI run of commit ec4a2bf the loop bench had started every check run by then, so loop_check waited for it and took its files. Rows lock_count, lock_sign and power_blocks judge the loop bench's copy, and stretch row check_run prints the loop_check bench's count. `signoff sim signoff/crevo.toml loop` on its own still runs every deck itself. One run at tt (`signoff sim signoff/crevo.toml loop --corner tt`, before the filtered TDC rail was merged) took 27.0 CPU-minutes in 27.2 minutes (short decks 3.61, settling run 13.69, check run 9.67), with the loop locked, no count error, a 1.271 ps residual and `model_error_pct` 8.29 %. To rerun the short decks alone, for example after a change to a preset or a block deck, you use `make loop-blocks CORNER=ss`, which runs `benches/loop/blocks.toml` outside CI.

![Lock transient](plots/lock_transient.png)

The plot shows, by reference cycle of the settling run at tt, the phase error that the logic computes, the phase error taken from the FREF and CKV edges, and the tracking code. `make plots` draws it from the loop bench's output of a `signoff run` (`build/signoff/crevo`). The plot here was drawn from the settling run of `signoff sim signoff/crevo.toml loop --corner tt` on commit df7e548.

## Model

The C++ model in `model/` runs the Verilated logic around an event-driven plant, one reference cycle a step. The plant holds the DCO as band curves (1/f² linear in each bank code) with FM pushing, white FM noise and its start after `bias_en` (see Bias and start-up), the TDC as a step, a zero offset, noise and the start delay of each dither bit, the Johnson counter and the retime flops, and the supply sensitivities of the reference, CKV and output paths. Its parameters come from the block decks that the model bench runs at the same corner, and are written to `model.params` in the bench's output folder. The bench runs its decks one at a time and has no stand-in figures, so a missing deck, module or block figure stops it with a message that names what is missing. A model figure whose runs did not lock or lost lock is named and left unprinted, so its row fails for want of a value while the block figures stand. Two tools are built by `make model`:

| Tool | Logic | Use |
|---|---|---|
| `crevo_chip figures PARAMS` | `crevo_top` | The model bench's figures, from a cold start through every calibration. It also prints the spur at each FCW's fractional frequency, and `true_period=1` writes the plant's own period into INV_PERIOD at lock, with the refinement off, for comparison |
| `crevo_loop settle PARAMS` | `crevo_core` | The transistor settling run's start, cycle by cycle, for the comparison in the loop bench |

`make model-test` runs the noise library's known-answer tests (Welch spectrum, integrated jitter, tone phasor, spur level and the impulse-sensitivity expression) and the plant's tests of the DCO start curve (phase against a fine numerical integral, start time, hold after the last point, and the refusal of a malformed curve).

### Figures

These come from the model bench in the CI run of commit 994ef11, on the schematic, with the DCO's pushing from `benches/model/dco_pushing.py` and its phase noise from the dco_noise estimate, both run by the bench at the same corner. That run came before the filtered TDC rail and the TDC noise estimate, and its model carried a constant TDC noise of 1 ps rms. The deterministic jitter with the rail is given below the table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Random jitter, 10 kHz to 40 MHz at 1.8 GHz, worst FCW (estimate from simulated sensitivities and device noise) | 0.469 ps at 30.1 | 0.636 ps at 30.084 | 0.438 ps at 30.084 | at most 1.5 ps |
| Random jitter at FCW 30.0 | 0.438 ps | 0.541 ps | 0.404 ps | |
| Bandwidth, -3 dB of the closed loop at FCW 30.1 | 781.4 kHz | 826.5 kHz | 799.2 kHz | 560 to 1040 kHz |
| Phase margin of G = H/(1-H) | 73.3° | 73.1° | 72.8° | at least 45° |
| Deterministic jitter, 20 mV peak at 10 MHz, worst FCW | 1.85 ps pp at 30.1 | 3.22 ps pp at 30.084 (not met) | 2.79 ps pp at 30.084 | at most 3 ps pp |
| Deterministic jitter at FCW 30.084 | 1.55 ps pp | 3.22 ps pp | 2.79 ps pp | |
| Lock time from enable, worst FCW | 13.88 µs | 13.67 µs | 13.81 µs | at most 20 µs |
| Lock time from enable at FCW 30.1 | 13.47 µs | 13.47 µs | 13.81 µs | |
| Reference spur | -254.9 dBc | -256.9 dBc | -251.0 dBc | at most -45 dBc (stretch) |
| CPU of the decks and of the model | 15.0 and 0.33 min | 13.4 and 0.35 min | 16.1 and 0.36 min | |

Without the TDC's start dither (see Loop logic) the TDC word stands still at an integer FCW while the DCO wanders within one step, and the jitter at FCW 30.0 was several times that of the other FCWs (see the design failures, section C++ model and pushing deck). With it the bench measures each bit's start delay in its TDC deck and FCW 30.0 gives 0.438 ps rms at tt.

In the CI run the deterministic jitter was met at tt and ff and missed at ss. Its largest part at FCW 30.084 is the 80 kHz beat of the 10 MHz ripple against the 10.08 MHz fraction, which falls inside the loop bandwidth. The beat came from the TDC step's supply pushing, -143 %/V at ss against -32 %/V at tt, which scales the TDC's reading of the fractional sawtooth with the ripple. With that pushing set to zero in the ss `model.params` of the model bench on commit ff5b9e3, `crevo_chip figures` gave 0.94 ps pp (see the design failures, section C++ model and pushing deck).

The TDC lines run from the filtered rail (see TDC), the pushing deck fits the TDC's pushing with its lag behind the ripple (see Pushing decks), and the plant starts the DCO on the measured start (see Bias and start-up). The model bench gives these figures, each the worst of the nine FCWs (`signoff sim signoff/crevo.toml model --corner tt`, and ss and ff likewise, on commit bbbc541):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Random jitter, 10 kHz to 40 MHz at 1.8 GHz | 0.537 ps | 0.736 ps | 0.570 ps | at most 1.5 ps |
| Bandwidth at FCW 30.1 | 788.3 kHz | 800.6 kHz | 797.3 kHz | 560 to 1040 kHz |
| Phase margin | 73.06° | 73.12° | 72.87° | at least 45° |
| Deterministic jitter, 20 mV peak at 10 MHz | 2.087 ps pp at 30.1 | 1.344 ps pp at 30.65 | 2.763 ps pp at 30.084 | at most 3 ps pp |
| Lock time from enable | 13.67 µs | 13.67 µs | 13.80 µs | at most 20 µs |
| DCO within 1 MHz after enable | 0.752 µs | 0.799 µs | 0.588 µs | at most 2 µs |
| TDC noise, estimate | 1.18 ps rms | 1.62 ps rms | 0.87 ps rms | |

The measured start sets the DCO's phase against FREF, and with it the noiseless calibrations that the ripple runs start from. On each corner's parameter file of those runs, with the whole start curve moved later by 1, 3, 7, 13, 21 and 34 ns, `crevo_chip figures` gave 1.77 to 2.18 ps pp at tt, 1.34 to 1.69 at ss and 2.69 to 2.75 at ff. With the check deck's four TDC figures (see Pushing decks) written into the same files in place of the pushing deck's, it gave 1.73 to 2.18 ps pp at tt, 1.29 to 1.65 at ss and 2.42 to 2.49 at ff with the bench's start and the same six moved starts. Two TDC figures weigh most on the deterministic jitter: the step's supply pushing, which scales the TDC's reading of the fractional sawtooth with the ripple, and the stop path less the start path, which opposes the CKV buffer's delay pushing at the TDC's input (see Pushing decks and the design failures, section TDC, retime and counter).

TDC_CAL sweeps the DCO edge across the TDC in open loop (see Loop logic), so INV_PERIOD is right near an integer FCW as well, and the lock time includes that sweep.

The reference spur is numerically nil, because the model holds no coupling of FREF or of the logic's switching into the DCO. It shows only that the code updates add no tone at the reference frequency.

### TDC noise

The plant's TDC noise is an estimate, and the bench prints it as one. ngspice has no periodic noise analysis, so `benches/model/tdc_noise.py` treats each stage as the dco_noise bench treats the tank. A transient of the netlist's own stage subcircuits, a rising-edge and a falling-edge stage on each line, gives each stage's edge. Each stage is then held, input and output, at 8 points of that edge, from where its output leaves the rail by 2 % of the supply to its mid-supply crossing, where the stage flop decides. At each point `.noise` gives the output's short-circuit noise current, at 1 GHz for the white part and at 1 MHz for the flicker excess. The node starts the edge with kT/C, and the noise current charges it further up to the crossing. The collected charge over the node's capacitance (the output current over the slew rate) is a voltage, and the slew rate turns it into time. The variances of the stages that an interval crosses on both lines are summed, and the start and stop paths are added once, as 10 and 4 gates at the worst stage's jitter, which should err high. The bench takes the longest interval of a locked loop, two DCO periods at FCW 29.35, and prints the sum as `tdc_noise_ps`.

| Jitter, ps rms | tt | ss | ff |
|---|---|---|---|
| Rising-edge stage, start line | 0.1728 | 0.2777 | 0.1075 |
| Rising-edge stage, stop line | 0.0765 | 0.1228 | 0.0480 |
| Falling-edge stage, start line | 0.1291 | 0.2246 | 0.0763 |
| Falling-edge stage, stop line | 0.0603 | 0.1016 | 0.0366 |
| `tdc_noise_ps`, longest locked interval | 1.194 | 1.615 | 0.882 |

These come from `signoff sim signoff/crevo.toml model --corner tt` (and ss and ff). The deck holds the stages at VDD, about 30 mV above the filtered rail.

### How the figures are made

Every run starts from reset with a fixed seed, writes FCW and sets `enable` in closed loop with `tdc_dither` on, so the sequencer goes through BIAS, BAND, TDC_CAL, GAIN_CAL, ACQUIRE and TRACK as on the chip. The FCWs are 29.35, 29.5, 29.75, 30.0, 30.084, 30.1, 30.25, 30.5 and 30.65, and each figure is the worst of them. A run that does not lock within 40 µs of enable, or drops the lock flag during a record, withholds the lock time, jitter and ripple figures, so that their rows fail.

| Figure | Run |
|---|---|
| lock_time_us | Cycles from the `enable` write to the lock flag, with DCO, TDC and reference noise on, and the DCO started on the corner's start curve, every register but FCW and CONTROL at its reset value (BIAS_WAIT 2 µs) |
| rj_ps | The same run, 20480 cycles after lock, once the period refinement's three dithered windows have passed. The DCO phase is sampled four times a reference cycle for 2^18 cycles (2.18 ms, 21.8 periods of 10 kHz), and the time error against an ideal FCW × 120 MHz clock goes through a Welch spectrum with 2^18-sample Hann segments (546 µs, 5.5 periods of 10 kHz, 1.8 kHz bins), integrated from 10 kHz to 40 MHz |
| bw_khz, pm_deg | At FCW 30.1 with noise off, the reference edges are delayed by a 0.1-cycle sine at 25 frequencies from 50 kHz to 5 MHz. H is the DCO's delay over the reference's at each frequency, bw_khz is where H falls through -3 dB, and pm_deg is the margin of G = H/(1-H) where its gain crosses 1 |
| dj_pp_ps | Two identical noiseless runs, locked and past the dither. The ripple is switched on in one of them, and after 2000 cycles the difference of their output time errors over 2^17 cycles (1.09 ms, 87 beats of the 30.084 fraction against the ripple), plus the divider and LO buffer delay change, is taken apart into its tones at the ripple and its harmonic, each moved by up to twice the fractional frequency and by up to twice the reference. Twice the sum of their amplitudes bounds the peak-to-peak of the part that the ripple sets. The bench prints the peak-to-peak of the whole difference beside it (`ripple_difference_pp_ps`) |
| ref_spur_dbc | The sideband at 120 MHz in the output phase of the run without ripple |

### Pushing decks

`benches/model/pushing.py` runs two short decks with 20 mV peak at 10 MHz on VDD, one at a time, and fits each edge delay against the supply at that edge. The output deck drives a tank-like sine of 0.4 V a side at 3.6 GHz, through the coil's series resistance, into the CKV buffer and into the divider with the LO buffer and its 200 fF, with the reference buffer on a 120 MHz crystal sine through 1 kOhm. It waits 30 ns and fits over two ripple periods, with a linear drift beside the supply. The TDC deck runs retime, counter and TDC on FREF pulses at 120 MHz, through copies of the reference buffer's last two inverters, and CKV bursts, so that the TDC idles between pairs, over twelve pairs that cover one ripple period. Four CKV edges run ahead of each rising FREF edge, and the first edge after FREF comes 0.6 of a period after it at the source, which puts FREF at the synchronising flop about 0.7 of a period ahead of that edge, so that the edges that take FREF and launch CKR come from drivers and flops that are already switching, as they are behind the running DCO (see the design failures, section C++ model and pushing deck). Before its run the deck settles the TDC rail under its own pairs without the ripple and sets it with `.ic`, as the other TDC decks do, so the rail sits at its level in the loop. The deck gives the start path (FREF to the start line's head), the stop path (the CKV edge that launches CKR, to the stop line's head), the retime flop's delay and the step from stages 0 to 20. The DCO's own pushing comes from `benches/model/dco_pushing.py` (see DCO).

| Figure | tt | ss | ff |
|---|---|---|---|
| DCO, all together, MHz/V | -5.0 | -2.2 | -6.7 |
| DCO core and bias, MHz/V | -4.6 | -1.3 | -6.7 |
| DCO bank drivers and quiet rail, MHz/V | 0.7 | -1.2 | -0.2 |
| Reference buffer, ps/V | 72.3 | 38.7 | 109.5 |
| CKV buffer, ps/V | -233.9 | -314.0 | -172.2 |
| Divider, ps/V | -8.3 | -2.1 | -4.7 |
| LO buffer, ps/V | -3.9 | -10.6 | -3.9 |
| CPU of the delay decks, min | 2.07 | 1.86 | 2.49 |

These come from the model bench in the clean-clone CI run of commit 154a68f, when the bench still ran the DCO's split. In the model bench runs of commit bbbc541 the DCO's total reads -4.82, -2.55 and -6.79 MHz/V. The TDC's figures, which have changed since with the filtered rail and the pushing deck, are given below.

Behind the filtered rail the lines' delays lag the ripple, so the deck fits the step and the interval to a cosine and a sine at 10 MHz over its twelve pairs, and the model bench writes each pushing with its lag (`tdc_step_push_lag_deg`, `tdc_interval_push_lag_deg`) into the parameter file. The plant delays the ripple that each sees by that lag.

The tdc_push bench (`benches/model/pushing.py --check`) measures the stop path less the start path a second way, in a check deck (`benches/model/pushing_tdc_check.sp`). There CKV and CKVB run without a break at FCW 30, FREF is half high and comes through the same copies of the reference buffer's last two inverters, the retime, counter and TDC carry the loads of `crevo_analog.sp`, and the same twelve pairs run once without the ripple and once with it from the same rail level. The bench fits the difference of the two runs pair by pair, so the rail's settling drops out, and prints the pushing deck's figure beside it with their difference over the check deck's figure (`tdc_interval_push_agreement_pct`). Row tdc_push_agreement requires at most 10 % at ss, where the two methods once parted by a factor of two (see the design failures, section C++ model and pushing deck). Both decks share the FREF inverters, the CKV drivers and the CKV edge's place after FREF, so the row tests the bursts against a running CKV and the single fit against the subtracted runs. The check deck takes 16 to 20 CPU-minutes a corner, so the row holds ss alone. Within a sign-off run the bench takes the model bench's run of the pushing deck, or runs it first for both (see Decks shared within a sign-off run). These are the two decks' figures at each corner, the pushing deck's from the model bench and its waves, and the check deck's from the same deck as the bench's, run by hand on the same netlists (`signoff sim signoff/crevo.toml model --corner tt`, ss and ff likewise, on commit bbbc541):

| Figure | tt | ss | ff |
|---|---|---|---|
| Stop path less start path, pushing deck, ps/V (lag) | 300.9 (-1.8°) | 570.5 (-1.8°) | 195.8 (-1.2°) |
| Stop path less start path, check deck, ps/V (lag) | 302.7 (-1.7°) | 564.2 (-1.3°) | 228.5 (-3.8°) |
| Their difference over the check deck's figure | 0.6 % | 1.1 % | 14.3 % |
| Start path, FREF to the start line's head, pushing and check decks, ps/V | -573.0, -572.7 | -1018.9, -1021.0 | -364.0, -395.6 |
| Stop path, launching CKV edge to the stop line's head, ps/V | -272.4, -270.2 | -448.8, -456.9 | -168.3, -167.5 |
| CKR flop, launching CKV edge to CKR, ps/V | -123.2, -121.0 | -202.2, -198.3 | -76.8, -76.0 |
| Step, pushing deck, %/V (lag) | -30.5 (61.8°) | +37.2 (-60.2°) | +40.7 (-31.4°) |
| Step, check deck, %/V (lag) | -28.3 (58.1°) | -37.1 (77.1°) | +36.1 (-26.2°) |
| CKV buffer, output deck, ps/V | -233.9 | -314.0 | -172.5 |

The two decks lie 0.6 and 1.1 % apart at tt and ss. At ff they stand 14 % apart, mostly in the start path, whose whole swing over the ripple is about 15 ps there. Both decks take a 20 ps maximum time step. At 10 ps, run by hand at ff, the pushing deck reads 184.4 ps/V and the check deck 194.0 ps/V (4.9 % apart), and the step 18.2 %/V leading the ripple by 57.0° and 20.2 %/V leading by 52.4°, so at ff the figures that the model takes still move with the time step. The decks were not run at 10 ps at tt or ss. At ss the step's fits have the same size and lie 43° apart in phase. Both stay open in `signoff/pending` (tdc_push_ff and tdc_step_push_ss). The start path's parts on VDD more than cancel the CKV buffer's pushing at every corner, so the TDC's input pushes by about +67, +257 and +23 ps/V at tt, ss and ff.

#### TDC pushing by part

`benches/model/pushing_parts.py` splits the TDC figures by part. You run it outside the bench with `make pushing-parts CORNER=tt` on the corner folder of a model bench run (`MODEL_RUN`, as for `make pushing-split`), one deck at a time. It runs the bench's TDC deck with the inner nodes of both paths saved and fits each part's delay against the supply as the bench does. It then sweeps a start edge against a stop edge into stage 0 and the two stages after it, at the corner's supply and 50 mV either side, and finds the latest start edge that each stage flop still reads as early. A flop accepts a later start at a lower supply, so its acceptance adds to the interval pushing at the stage that decides the code. The bench's deck times the line heads and leaves this part out.

| Part, delay pushing in ps/V | tt | ss | ff |
|---|---|---|---|
| Start replica (FREF to start) | -121.9 | -208.5 | -65.0 |
| Start delay chain, fd1 to fd4 | -252.8 | -368.5 | -162.3 |
| Start mux and buffer | -111.0 | -230.3 | -56.9 |
| Start pair sx1 and sx2 | -106.6 | -145.6 | -53.2 |
| Start line head | 19.3 | -66.0 | -26.5 |
| CKR slave (launching CKV edge to CKR) | -123.2 | -202.1 | -76.8 |
| Stop mux and buffer | -144.8 | -207.0 | -92.2 |
| Stop line head | -4.2 | -39.6 | 0.7 |
| Stop path less start path | 300.7 | 570.2 | 195.7 |
| Rising-edge flop acceptance (35.97, 50.55 and 26.16 ps) | -69.3 | -111.7 | -39.7 |
| Falling-edge flop acceptance (25.06, 34.87 and 17.91 ps) | -44.2 | -70.5 | -33.0 |
| CKV buffer, output deck | -233.9 | -314.0 | -172.5 |
| CKV buffer, paths and mean flop acceptance together | 10.1 | 165.1 | -13.2 |

These come from `benches/model/pushing_parts.py`, run by hand on the corner folders of model bench runs with the TDC pushing deck of commit bbbc541. Each part is an in-phase slope over the twelve pairs at a 20 ps time step, and the path totals match the bench's fits with their lag within 0.4 ps/V. The delay chain and the mux buffers give most of the pushing. The start path's parts on VDD more than cancel the CKV buffer's at every corner, so the model's TDC input carries +67, +257 and +23 ps/V at tt, ss and ff, and with the flops' acceptance the chain from the tank to the deciding flop pushes by +10, +165 and -13 ps/V. A reading of 30 codes moves with the step's pushing as much as with 104, 183 and 91 ps/V of interval pushing at tt, ss and ff, so the net pushing at the TDC's input outweighs the step's only at ss. The deterministic jitter meets its row at every corner with these figures (see Model).

### Agreement with the transistors

The loop bench runs `crevo_loop settle` on the settling run's own start (FCW 30.1, preset codes, tracking preset, INV_PERIOD, DCO gain, 0.15-cycle phase offset, lock count 8 and the reset release at 1.75 cycles), on a plant made from its preset decks and its TDC deck. The model takes the transistor run's FREF edges, which come earlier over the run while the reference buffer settles, and starts its DCO where the transistor run's FREF meets CKV, so that the TDC reads the same interval in the first cycle. The plant's TDC reads from FREF to the CKV edge that launches CKR, so its zero is the TDC deck's zero less the median delay from a launching CKV edge to its CKR edge in the settling run. Each run's response is its phase error from the FREF and CKV edges, from the sample that aligns the reference phase to the end, taken about its own mean over the last ten cycles. `model_error_pct` is the RMS of the model's response less the transistors', over the RMS of the transistors' response, in percent.

The clean-clone CI run of commit ec4a2bf gives 4.72, 9.25 and 13.22 % at tt, ss and ff, against the specification's 20 %. The design failures (section C++ model and pushing deck) record how the start and the FREF edges brought the comparison there.

## Commands

You set up a fresh machine with `make setup` and run the whole check with `make test`, as the README describes. These targets serve while you work:

| Command | What it does |
|---|---|
| `make build` | Builds the model, the behavioural loop test and the d_cosim library of the logic |
| `make unit` | Runs the unit tests of the benches' measurements |
| `make logic` | Runs the behavioural loop test of the logic |
| `make logic-bench` | Runs the logic bench and prints its output with no verdict. Its figures are judged by `signoff run` alone |
| `make signoff` | Runs `signoff run` on each configuration in `signoff/`, prints each bench's minutes and then `signoff/pending` |
| `make loop` | Runs the loop bench at tt (`signoff sim signoff/crevo.toml loop --corner tt`) and prints its figures, in about an hour, since its decks run one after another (57.7 minutes in the CI run of commit ec4a2bf) |
| `make loop-blocks CORNER=ss` | Runs the loop bench's short decks alone at a corner (preset, TDC and counter-delay decks), outside CI |
| `make bench-cpu` | Prints each bench's minutes a corner from the last `signoff run` (`build/signoff/crevo`), as CPU where the bench prints its CPU and as wall time where it does not |
| `make tdc-samples` | Runs the half-step TDC ramp in the 8 mismatch samples at tt, outside CI |
| `make pushing-split CORNER=ss` | Splits the DCO's pushing into the core and bias and the bank drivers, on a model bench run's corner folder (`MODEL_RUN`, `build/signoff/crevo` by default) |
| `make pushing-parts CORNER=ss` | Splits the TDC's pushing by part on the same folder |
| `make crossings` | Runs each block's shortest bench at the crossings of `benches/crossings.toml`, outside CI |
| `make plots` | Draws the plots in `doc/plots/` from the output of a `signoff run` |

### Decks shared within a sign-off run

Several command benches run the same deck at the same corner: the model and loop benches the short TDC deck, the model and dco_noise benches the three DCO noise decks, the model and dco_push benches the two DCO pushing decks, the model and tdc_push benches the TDC pushing deck (the dco_noise, dco_push, tdc_push and loop_check benches carry the model bench's cells for this), and the loop and loop_check benches every deck up to and including the check run. ngspice gives the same output for the same deck and the same included files, so `benches/loop/shared_decks.py` runs each such deck once in a `signoff run`. The first bench to ask for a deck runs it in its own folder and publishes the files that the run wrote, under `shared_decks/` in the sign-off run's folder. A bench that asks later takes a copy and counts no CPU for it, and a bench that asks while the run goes on waits for it. Its folder then holds its own deck text beside the copied files, and a `NAME.shared` file names the folder of the run. The key of a deck is its name and text, with every included file (the corner's header, the netlist, the standard cells) and the d_cosim parameters that the logic beside a loop deck was built from, taken by content, so another corner, seed, netlist or logic is another deck. Every bench still runs one ngspice process at a time, so `signoff run -j $(nproc)` still bounds the processes. A run that fails is not published, and a bench outside a sign-off run's folder, such as `make pushing-split`, runs every deck itself.

`.ci/run` runs `make test` and prints its own wall and CPU time, which must stay within 180 CPU-minutes. signoff starts the benches in the order of the first row that names each one, the specification's rows first, so `signoff/crevo.toml` lists the project's own rows with the longest runs ahead: the ramp at ff, the phase detector sweep, the tdc_push bench at ss and the ramp at tt and ss, then the loop_check and dco_push benches. The clean-clone CI run of commit bbbc541 took 5378 s and 509.4 CPU-minutes (spec group 4629 s, faults group 576 s), within CI's 7200 s but far past the budget, and item ci_cpu stays in `signoff/pending` until the budget holds. The README gives each bench's share.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `crevo_analog.sp`, which only wires them with the coil |
| `rtl/` | The loop logic (`crevo_top`, `crevo_core` and their modules) and the d_cosim wrapper |
| `model/` | The C++ model: plant, noise library and its tests, and the `crevo_chip` and `crevo_loop` tools |
| `benches/` | Block decks for signoff, the generators of the TDC ramp, of the phase detector sweep and of the loop's short TDC deck, the d_cosim build script with a smoke deck that is run by hand (not in CI), the loop bench in `benches/loop/`, the logic bench in `benches/logic/`, the model bench with its pushing decks and TDC noise deck, the splits of the DCO and TDC pushing that run as make targets, and the model comparison in `benches/model/`, and the DCO phase noise estimate with its three decks in `benches/dco_noise/` |
| `scripts/` | The setup, test and sign-off scripts, and the table of each bench's minutes |
| `signoff/` | `crevo.toml`, the exact copies of the specification's limits, and `pending` |
| `tests/` | Unit tests of the benches' measurements, the behavioural loop test and the logic bench's cases, planted faults, and test inputs |
| `doc/` | This guide, the design review table, the design failures, the crossings, and plots with their generators |

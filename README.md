# Crevo

Crevo is a fractional-N all-digital PLL that makes the 1.8 GHz local oscillator of a cellular transceiver. It is hard IP on IHP SG13G2 at 1.2 V ± 5 %, from −40 to 105 °C. A 120 MHz crystal reference and a frequency command word (FCW) of 29.33 to 30.67 set an LC DCO at FCW × 120 MHz, 3.52 to 3.68 GHz, and a CML divide-by-2 gives the 1.76 to 1.84 GHz LO. The phase detector is a two-line vernier TDC for the fraction of a DCO cycle and a TSPC Johnson counter for whole cycles. Every analog block is a hand-written ngspice subcircuit on the kit's devices, and the loop logic is synthesisable SystemVerilog that runs in the transistor loop through ngspice's d_cosim.

```
 XTAL ─► ref_buffer ── FREF ──┬──────────────────► tdc (start) ── D[65:0] ──┐
                              ├──► retime ◄── CKV          ▲                │
                              │      ├── CKR, CKR2 ────────┘                │
                              │      └── CKR ──► counter ◄── CKV ── J[4:0] ─┤
                              └────────────────────────────────────────────► crevo_core
                                                                             (logic, FREF clock)
 bias ── VBP, VBN ─► dco_core ══ TP, TN ══ coil                              │
                       │  ╚══► ckv_buffer ── CKV to retime and counter       │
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
| TDC step, mean width of the codes over the loop's interval | 12.43 ps (tt), 18.02 ps (ss), 8.085 ps (ff) | at most 20 ps | bench tdc, tt ss ff |
| TDC monotonic range, the ramp's whole span | 365.4 ps (tt), 382.7 ps (ss), 347.1 ps (ff) | at least 290 ps | same |
| TDC missing codes over the loop's interval | 0 at tt, ss and ff | 0 | same |
| TDC step, range and missing codes, 8 mismatch samples | 12.30 to 13.27 ps, 365.4 ps, 0 missing in 7 samples and 1 in sample 7 (not met) | as above | bench tdc, 8 seeded samples at tt |
| Counter errors at 3.68 GHz | 0 at tt and ff, 14 of 14 at ss (not met) | 0 | bench counter, tt ss ff |
| Divider toggling at half of 3.68 GHz | at every corner | required | bench divider, tt ss ff |
| Reference buffer delay against VDD | -7.8 to 53.6 ps/V | within 100 ps/V | bench ref_buffer, tt ss ff |
| LO buffer delay against VDD | -12.3 to -2.2 ps/V | within 15 ps/V | bench lo_buffer, tt ss ff |
| Lock flag at the end of the run | 1 at tt and ff, 0 at ss (not met) | 1 | bench loop, settling run |
| RMS phase error over the last 10 reference cycles, from the FREF and CKV edges | 0.44 ps (tt), 0.86 ps (ff), 17.9 ps (ss, unlocked) | at most 20 ps | same, settling run |
| Captures that differ from the CKV edges counted in the waveform | 0 of 8 at tt, ss and ff | 0 | bench loop, check run |
| Sign of the first DCO correction | 1 at tt, ss and ff | 1 | same, check run |
| Supply power of every transistor block, loop running | 13.6 mW (tt) | at most 90 mW | same, check run |
| CPU time a reference cycle, every block in transistors | 91 to 97 s | no limit | bench loop, check run, tt ss ff |
| CPU of the loop bench a corner | 30 to 39 minutes | no limit | bench loop, tt ss ff |

The transistor loop is run in the specification's two-run form, because the whole loop in transistors costs about 95 s of CPU a reference cycle, so 40 cycles would take over an hour at a corner. Both runs start at FCW 30.1, so FREF crosses a CKV edge every ten cycles, at the tracking code that the short DCO decks fit for lock, with a phase error of 0.15 DCO cycle in the settling run and 0.1 cycle in the check run. The settling run keeps the reference buffer, retime block and TDC in transistors for 40 reference cycles, with the DCO behavioural and fitted at the corner from the short DCO decks, the counter behavioural with a 120 ps clock-to-output (still to be refitted at each corner), and the CML divider left out, since it lies outside the loop and its tank load is in the fit. The check run puts every analog block in transistors for ten reference cycles. The lock flag and the residual come from the settling run, the count, the sign of the correction and the power from the check run. The residual is taken from the FREF and CKV edges about its own mean, because the flop and buffer delays shift the lock point, and the logic's own phase error is printed beside it as `phe_residual_ps`.

At ss the loop does not lock. CKR stays high through the whole settling run, with its sharp behavioural CKV, so the captured count and the TDC word stand still, the logic's phase error grows by 0.1 cycle every reference cycle and the tracking bank goes to its rail. The edge residual of 17.9 ps there is the slow drift of a DCO held at its rail, not a lock. The counter bench at ss shows the same missing CKR edges, while the check run at ss, with the ckv_buffer's slower CKV, captured all 8 counts right. The retime flops are the first cut's static flops, and they do not finish a transition within one 136 ps phase at ss.

![Lock transient](doc/plots/lock_transient.png)

The plot shows, by reference cycle of the settling run at tt, the phase error that the logic computes, the phase error taken from the FREF and CKV edges, and the tracking code. `make plots` makes it from the output of `make loop` (it was made from the tt settling run of the CI run named above).

The tdc bench ramps FREF to CKR in increments of at most a quarter of the TDC step over the interval that the loop presents, which is one to two DCO periods at 3.52 to 3.68 GHz plus the replica's clock-to-output, with two steps to spare at each end. It takes the step as the mean width of the codes that occur between the ramp's end codes, counts the codes missing there, and reads one DCO period with CAL = 1 (26, 18 and 38 codes at tt, ss and ff). The deck picks its sources by the supply, with increments of 2.9, 4.3 and 1.95 ps at tt, ss and ff, so a run at another supply takes the nearest corner's ramp. The post script fails the run when the ramp does not cover the interval at the pins, and it gives no missing-code count when the increment exceeds a quarter of the step it measured. Pairs follow each other closely, so a code is read only up to its first run of three zeros, below the stages where the stop overtakes the previous pair's start pulse. A run costs about 6.9, 5.8 and 8.8 CPU-minutes at tt, ss and ff. That is about half of what the former quarter-step sweep (`make tdc-sweep`) cost, so the sweep is retired, but it is several times the 1.5 CPU-minutes planned for the bench, and `doc/failures.md` gives the reasons. The loop bench takes its TDC step from a shorter deck, `benches/tdc_pairs.sp`, which fits the step over twelve pairs.

## Use

You need the chip machine's tools on PATH: ngspice 45 with d_cosim and vlnggen, Verilator 5, Icarus Verilog, Yosys, OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Each of these two commands does its own set-up on a fresh machine (Debian and Python packages into `build/venv`):

| Command | What it does |
|---|---|
| `make loop` | Runs the loop bench at tt (`signoff sim signoff/crevo.toml loop --corner tt`) and prints its figures, in about 30 minutes on two cores |
| `make test` | Builds the logic, runs the unit tests and the behavioural loop test, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

Other targets are `make unit`, `make logic`, `make signoff` and `make plots`. `.ci/run` prints its own wall and CPU time, which must stay within 180 CPU-minutes.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `crevo_analog.sp`, which only wires them with the coil |
| `rtl/` | The loop logic (`crevo_core` and its modules) and the d_cosim wrapper |
| `benches/` | Block decks for signoff, the generators of the TDC ramp and of the loop's short TDC deck, the d_cosim build script with a smoke deck that is run by hand (not in CI), and the loop bench in `benches/loop/` |
| `signoff/` | `crevo.toml`, the exact copy of the specification's limits, and `pending` |
| `tests/` | Unit tests of the loop and TDC benches' measurements, and the behavioural loop test of the logic |
| `doc/` | The design review table, the design failures, and plots with their generators |

# Crevo

Crevo is a fractional-N all-digital PLL that makes the 1.8 GHz local oscillator of a cellular transceiver. It is hard IP on IHP SG13G2 at 1.2 V ± 5 %, from −40 to 105 °C. A 120 MHz crystal reference and a frequency command word (FCW) of 29.33 to 30.67 set an LC DCO at FCW × 120 MHz, 3.52 to 3.68 GHz, and a CML divide-by-2 gives the 1.76 to 1.84 GHz LO. The phase detector is a two-line vernier TDC for the fraction of a DCO cycle and a TSPC Johnson counter for whole cycles. Every analog block is a hand-written ngspice subcircuit on the kit's devices, and the loop logic is synthesisable SystemVerilog that runs in the transistor loop through ngspice's d_cosim.

```
 XTAL ─► ref_buffer ── FREF ──┬──────────────────► tdc (start) ── D[39:0] ──┐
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

Every figure below comes from the schematic (transistor netlists with the kit's junction areas and estimated wire loads), from the run of `make test` named beside it, over the corners named there (tt is 1.2 V and 27 °C, ss 1.14 V and 105 °C, ff 1.26 V and -40 °C). Where a row covers several corners the worst one is given, as `signoff run` reports it. Nothing here is from an extracted layout or from the C++ model, which is not built yet. The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| DCO lowest frequency, lowest band with all fine capacitance on | 3.327 GHz (worst, ff) | at most 3.52 GHz | `signoff run`, bench dco, tt ss ff |
| DCO highest frequency, highest band with all fine capacitance off | 3.956 GHz (worst, ss) | at least 3.68 GHz | same |
| Smallest overlap of adjacent coarse bands | 32.9 MHz (worst, ss) | at least 1 MHz | same |
| Start-up margin, core Gm over tank loss | 1.81 (worst, ss) | at least 1.5 | same |
| DCO core power at 3.6 GHz | 4.60 mW (tt) | at most 6 mW | same |
| TDC step | 18.87 ps (worst, ss) | at most 20 ps | `signoff run`, bench tdc, tt ss ff |
| TDC range | 310 ps (worst, ff) | at least 290 ps | same |
| TDC step and range, 8 mismatch samples | 12.87 ps and 456.7 ps (worst, tt) | as above | same, 8 seeded samples at tt |
| Counter errors at 3.68 GHz | 0 at tt and ff, 4 at ss (not met) | 0 | `signoff run`, bench counter |
| Divider toggling at half of 3.68 GHz | at every corner | required | `signoff run`, bench divider |
| Reference buffer delay against VDD | -7.8 to 53.6 ps/V | within 100 ps/V | `signoff run`, bench ref_buffer |
| LO buffer delay against VDD | -12.3 to -2.2 ps/V | within 15 ps/V | `signoff run`, bench lo_buffer |
| Lock flag at the end of the run | 0 (not met) | 1 | `signoff run`, bench loop at tt, settling run |
| RMS phase error over the last 10 reference cycles | 26.1 ps (not met) | at most 20 ps | same, settling run |
| Captures that differ from the CKV edges counted in the waveform | 2 of 9 captures (not met) | 0 | same, check run |
| Sign of the first DCO correction | 1 | 1 | same, check run |
| Supply power of every transistor block, loop running | 13.5 mW | at most 90 mW | same, check run |
| CPU time a reference cycle, every block in transistors | about 90 s | no limit | same, check run |

The transistor loop is run in the specification's two-run form, because the whole loop in transistors costs about 90 s of CPU a reference cycle, so 48 cycles would take well over the 30 minutes allowed at a corner. The settling run keeps the reference buffer, retime flop and TDC in transistors, with the DCO behavioural and fitted at the corner from the short DCO decks, the counter behavioural with a 120 ps clock-to-output (longer than the TSPC counter's 75 to 80 ps at tt, still to be refitted), and the CML divider left out, since it lies outside the loop and its tank load is in the fit. The check run puts every analog block in transistors for ten reference cycles, started at the tracking code that the fit gives for lock. The lock flag and the residual come from the settling run, the count, the sign of the correction and the power from the check run. The settling run does not yet bring the lock flag up within its 48 cycles: the first correction drives the tracking bank to its rail for about 28 cycles, and the phase error is still coming down at the end of the run, as the plot shows.

![Lock transient](doc/plots/lock_transient.png)

The plot shows the phase error that the logic computes and the tracking code, by reference cycle, in the settling run at tt. `make plots` makes it from the output of `make loop`.

## Use

You need the chip machine's tools on PATH: ngspice 45 with d_cosim and vlnggen, Verilator 5, Icarus Verilog, Yosys, OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Each of these two commands does its own set-up on a fresh machine (Debian and Python packages into `build/venv`):

| Command | What it does |
|---|---|
| `make loop` | Runs the loop bench at tt (`signoff sim signoff/crevo.toml loop --corner tt`) and prints its figures, in about 25 minutes on two cores |
| `make test` | Builds the logic, runs the unit tests and the behavioural loop test, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

Other targets are `make unit`, `make logic`, `make signoff` and `make plots`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `crevo_analog.sp`, which only wires them with the coil |
| `rtl/` | The loop logic (`crevo_core` and its modules) and the d_cosim wrapper |
| `benches/` | Block decks for signoff, the d_cosim build script with a smoke deck that is run by hand (not in CI), and the loop bench in `benches/loop/` |
| `signoff/` | `crevo.toml`, the exact copy of the specification's limits, and `pending` |
| `tests/` | Unit tests of the loop bench's measurements and the behavioural loop test of the logic |
| `doc/` | The design review table, the design failures, and plots with their generators |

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

Every figure below comes from the schematic (transistor netlists with the kit's junction areas and estimated wire loads) at the typical corner (tt, 1.2 V, 27 °C), from the run named beside it. Nothing here is from an extracted layout or from the C++ model, which is not built yet. The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
@RESULTS@

The transistor loop is run in the specification's two-run form, because the whole loop in transistors costs about @CPU_CYCLE@ s of CPU a reference cycle, so 48 cycles would take well over the 30 minutes allowed at a corner. The settling run keeps the reference buffer, retime flop and TDC in transistors, with the DCO, CML divider and counter behavioural and fitted at the corner from the short DCO decks. The check run puts every analog block in transistors for ten reference cycles, started at the tracking code that the fit gives for lock. The lock flag and the residual come from the settling run, the count, the sign of the correction and the power from the check run.

![Lock transient](doc/plots/lock_transient.png)

The plot is made by `make plots` from the settling run of `make loop`.

## Use

You need the chip machine's tools on PATH: ngspice 45 with d_cosim and vlnggen, Verilator 5, Icarus Verilog, Yosys, OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Each of these two commands does its own set-up on a fresh machine (Debian and Python packages into `build/venv`):

| Command | What it does |
|---|---|
| `make loop` | Runs the loop bench at tt (`signoff sim signoff/crevo.toml loop --corner tt`) and prints its figures, in about 30 minutes |
| `make test` | Builds the logic, runs the unit tests and the behavioural loop test, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

Other targets are `make unit`, `make logic`, `make signoff` and `make plots`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `crevo_analog.sp`, which only wires them with the coil |
| `rtl/` | The loop logic (`crevo_core` and its modules) and the d_cosim wrapper |
| `benches/` | Block decks for signoff, the d_cosim build script, and the loop bench in `benches/loop/` |
| `signoff/` | `crevo.toml`, the exact copy of the specification's limits, and `pending` |
| `tests/` | Unit tests of the loop bench's measurements and the behavioural loop test of the logic |
| `doc/` | The design review table, the design failures, and plots with their generators |

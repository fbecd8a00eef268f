# Design failures

Each entry is a failure met while building Crevo, with its cause and the fix that was kept.

## DCO core and bias

**Tail out of saturation.** At 2 mA a side the NMOS and PMOS pairs need 1.2 to 1.4 V between them, so a 4 mA tail could not stay saturated at 1.14 V. The pairs were widened (NMOS 140 um at 0.2 um for a lower threshold, PMOS 240 um with its body on the tail). The tail now runs starved at the operating point, which still gives 13 mS of Gm at ss, and the core draws 3.1 to 3.8 mA while oscillating.

**Start-up margin of exactly 1.5 at ss.** With 100 um and 200 um pairs the margin was 1.50, because the pairs' own output conductance loads the tank by 0.7 mS. The larger pairs and 16 um coarse switch units raised it to 1.81.

**Preset amplitude overloaded the coil.** Starting the tank at its swing peak (0.95 V and 0 V) put 420 mA through the coil's 2.26 Ohm at the operating point. Transients overshot, read up to 12 % low and stopped with "timestep too small" at ff. Every deck now starts the tank with 0.1 V of differential at its common mode, so the coil current starts near its steady value.

**Varactor banks not binary.** The kit's RF MOS model lengthens devices of fewer than three fingers by 40 nm and adds a fixed width to every device, so acquisition code 7 to 8 stepped down by 1 MHz and the one-finger tracking unit gave 275 kHz. The small bits were rebuilt as differences of multi-finger devices switched in opposite senses, and the acquisition bits were trimmed in the running oscillator.

**CKV buffer not rail to rail at ss.** The first buffer swung 0.05 to 0.76 V with 34 % duty and 1.5 mW of crowbar current. A 1.5 um by 3 um slicer with PMOS twice the NMOS width in every stage fixed it. A cross-coupled slicer tried on the way divided the clock by two at ss and was dropped.

**Tail mirror short.** Twenty-micron fingers gave 3.5 mA from the 8 um reference. Eighty fingers of 8 um match the reference's geometry and give 4 mA.

**Band transient too short.** At ff the last edge of the lowest band fell outside the run. The band transients are now 2.45 ns long, with the first edge taken after 0.75 ns.

**Parameter named ln.** A subcircuit parameter called `ln` collides with ngspice's logarithm function and was renamed.

## CML divider, LO buffer and reference buffer

**Divider held in balance.** A divider driven symmetrically from a symmetric start never toggles, because the balanced state is an exact solution. Every deck with a divider now sets a small initial difference on its I outputs.

**Divider tails in triode.** With the clock gates biased at 0.8 V, the tails had 0.12 V across them and the latch gain was below one. The clock bias was raised to about 0.95 V, the pairs were widened and the loads set to 400 Ohm for a 0.45 V swing.

**Reference buffer starved.** A self-biased rail-to-rail amplifier sat at the crystal's 0.6 V common mode with a 0.5 V threshold, drew 26 uW and pushed by -1.5 ns/V. It was replaced by resistor-loaded NMOS stages whose tails follow the crystal's mean, not VDD.

**Inverter pushing in the reference buffer.** In this kit an inverter pushes by about -1.6 ps/V for every picosecond of its delay, so three output inverters alone gave -200 ps/V. A weak cross-coupled PMOS stage with positive pushing now drives them and cancels most of it. Its sizes and the inverters' are tied together, because a larger last inverter moved ss back to -100 ps/V.

**Control-language measures.** `meas` would not take `v(ip,in)` or vector names in `from=`. The differences are built with `let`, and times are passed as `$&name`.

## Logic and co-simulation

**Keyword names.** `small` and `large` are SystemVerilog strength keywords and broke the parse. They were renamed.

**Stock d_cosim shim and wide vectors.** ngspice's Verilator shim sets input bits with an `int` shift, which is wrong above bit 30. The 47-bit input lost FREF and RST_N and the logic never ran. The build script patches a private copy of the shim to 64-bit shifts and keeps the Verilator context alive after set-up.

**vlnggen reports success after a failed build.** The build script checks for the library and its port lists itself.

**Comparisons in the control language.** `>` in a `let` line is an output redirect, so the smoke deck uses `gt`, `ge`, `le` and `eq`.

**Test read the next sample.** The behavioural loop test read the combinational tracking word after the clock edge, which already belonged to the next sample, and the gear check failed until the word was read before the edge.

## Loop

**The whole transistor loop is too slow for one run.** With every block in transistors the LC tank and the CKV edges hold ngspice near 150 time points a DCO cycle, and about 1000 PSP devices cost 108 s of CPU a reference cycle. Forty-eight cycles would take about 90 minutes at a corner. The loop bench therefore uses the two-run form of the specification: a settling run with a behavioural DCO, counter and divider fitted at the corner around the transistor reference buffer, retime and TDC, and a short check run with every block in transistors started at the settled codes.

**Preset frequency taken before the bias settled.** The first short DCO decks measured the frequency 2 to 5 ns after the kick, while the tail node was still moving, and read 6 MHz below the frequency at 40 ns. The DCO in the loop also starts 10 ns late, as the bias comes up. The preset decks now measure between DCO cycles 36 and 56, and the correction check takes its "before" frequency over the two reference cycles ahead of the first correction.

**Kit flops as a counter at 3.6 GHz.** A first loop run used kit D flip-flops as a stand-in counter while the TSPC counter was being designed. They miscounted on every capture at 3.6 GHz, so the phase error jumped by whole cycles and saturated. The TSPC counter of the architecture replaced them.

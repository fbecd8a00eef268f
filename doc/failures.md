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

**Phase noise missed through the tail's low-frequency noise.** The dco_noise estimate gave -105.7 dBc/Hz at tt and -98.3 dBc/Hz at ff against the -108 dBc/Hz limit, while its white part alone is -118.6 and -116.9 dBc/Hz. Noise of the bias block near 1 MHz reaches VBP with only the 1 pF decoupling capacitor and the mirror's 1/gm to filter it, and the 80 to 1 tail mirror puts it into the tank, where the amplitude-to-frequency conversion (about -13 MHz/mA of common-mode current at tt, twice that at ff) turns it into phase noise. The fix belongs in the core or the bias block, a low-pass filter on the tail's gate with its corner well below 1 MHz, and it is not made yet. The same bench on a copy of the schematic netlist with the tail's gate fed through an rhigh resistor (0.5 um by 340 um, about 1 MOhm) and decoupled to VDD by a 60 um by 60 um cap_cmim gave -117.5 dBc/Hz at tt and -114.3 dBc/Hz at ff, with the low-frequency part at -125.0 and -118.2 dBc/Hz.

**Noise analysis aborted without an AC source.** `.noise` stops with "ac input not found" when its input source has no AC value, although the input-referred figure is not used. The hold source of TP carries `ac 1`.

**Phase steps read 2 % off from straight-line crossings.** The two copies drift apart by up to 8 mrad over the kick run, and a straight line between two points at 50 points a cycle moves a crossing by about h²/6 of that offset (h the step in radians), which came to 2 % of the rms phase step. The crossings now come from a cubic through the four nearest points, which a synthetic sine in the unit tests recovers within 0.2 %.

**Kick run too long for the CPU budget.** Thirty-two kicks six cycles apart took 1.9 CPU-minutes for the kick run alone at tt. The phase settles within about two cycles of a kick, so 24 kicks five cycles apart serve, and the bench takes 1.5 to 1.7 CPU-minutes a corner.

**Supply pushing through a tail in triode.** The first cut pushed by −173 MHz/V at tt. Its 4 mA tail had 0.28 V across it, so its current followed VDD, and the varactor and switch drivers ran from VDD. The drivers now run from a quiet rail inside dco_core (40 kOhm and 40 pF), and the tail is a 4 um PMOS at 1.7 mA with its gate on VBP.

**VBP short of VDD at 10 MHz.** With 10 pF from VBP to VDD, VBP followed only 96 % of the ripple at tt and 98 % with 40 pF at ss, and the missing part set the tail current moving. The tail's gate-drain overlap to a tail node that holds still, and the beta multiplier, pull VBP towards VSS. The decoupling is now 80 pF, and VBP follows within 1 %. A larger capacitor gave no more.

**Divider pushing the DCO.** The divider's clock bias is a resistor divider from VDD with 150 fF on it, so the ripple moved the clock gates' capacitance on the tank and gave −4 MHz/V at tt. The bias capacitor is now 10 pF (a pole near 1.8 MHz), which leaves −0.7 MHz/V.

**Wide pairs convert amplitude into frequency.** Pairs 2.5 times the first cut left the tail saturated at ss, but the oscillator then moved by −90 MHz/mA of tail current against −43 MHz/mA with 1.5 times, so tt pushed by −9 MHz/V. The pairs are now 1.75 times the first cut.

**Tail capacitor of 20 pF.** A 20 pF tail capacitor to VSS took about 10 ns to settle after the start, and the DCO pushed by −12 to −13 MHz/V at ss against −1.2 MHz/V with 1.9 pF. The tail capacitor is now 1.9 pF to VSS. A tail capacitor of nanofarads, which would filter the tail current at 10 MHz, can't be shown in simulation with MOS capacitors, because the kit's transistor models give about 0.86 fF per micron of gate width whatever the length (about 0.5 fF/um² for a 100 um² device), and in cap_cmim it would take over a square millimetre.

**Quiet rail droops.** The banks draw about 2 uA from the quiet rail while the tank swings, so the rail falls about 6 mV in the first 100 ns from its operating point and would settle near 90 mV below VDD through the 1.6 us pole. Every deck starts from the operating point and runs under 110 ns, so each sees the rail within 10 mV of VDD.

**CKV buffer starved by a small swing.** With the tail at 1.7 mA the DCO meets the pushing limit at every corner, but at ss the smaller tank swing leaves CKV between 0.39 and 1.15 V with 68 % duty in the steady state, where the first cut reached both rails with 51 %. At 2.2 mA CKV swings from 0.06 to 1.16 V with 55 % duty, but the tail loses its headroom and the DCO pushes by −8.9, −13.0 and −10.0 MHz/V at tt, ss and ff. The tail stays at 1.7 mA, and the CKV buffer was given more gain instead, as the next entries describe.

**Inverter chain out of gain at ss.** A scratch deck of the DCO at the check run's codes with the real retime and counter on CKV and CKVB showed the cause at ss. The tank swings 0.26 V a side, the 1.5u slicer gives 0.63 V peak to peak, and each following stage passes it on at a gain near one, so CKV peaks at 0.91 V and CKVB at 0.68 V with CKVB 52 ps early. At ss cold the tank swings 0.20 V a side and CKV stays high. A self-biased inverter sits near the threshold of both devices at 1.14 V there, so the fix is a current-biased stage ahead of the slicer.

**Longer inverter chains drifted.** A fourth squaring stage (3u slicer, then 3u, 5u, 9u and 16u) reached both rails with 50 % duty at ss, but stayed stuck at ss cold, and other tapers of the same length gave 26 to 80 % duty at ss. Every stage is DC-coupled to the slicer and its gain at 3.6 GHz is near one while its DC gain is about ten, so a small shift of each stage's mean saturates a later one. A second self-biased slicer mid-chain gave 77 % duty at ss cold. The buffer now has an NMOS preamplifier, current-biased from a local reference and loaded by 2.4 kOhm, ahead of the slicer, and weak cross-coupled inverters on the third stages, which hold the two sides complementary and so near 50 % duty.

**Cross-coupled pair latched and larger CKVB driver.** The 1.5u/3u cross-coupled pair on 4u/8u stages held its state at ss cold, so the pair now sits on the 5u/10u stages, under a third of their width. CKVB carries about 75 fF against 40 fF on CKV, but a 12u or 13u CKVB driver loaded S3N and cut CKVB to 0.4 to 0.9 V at ss, so both drivers stay 8u/16u.

**Pushing fit biased by the start.** Fitted alone, the frequency of a run without ripple showed 5 to 13 MHz/V of apparent pushing, because VBP, the tail and the quiet rail are still settling. The pushing deck now fits each rippled run against a run without ripple from the same start, in which that settling is the same. Half a ripple period was not enough (up to 3 MHz/V apart between halves), and a looser time-step tolerance (trtol of 20 to 100) stopped the start with "timestep too small", so every run covers one ripple period with the default tolerances.

**DCO still starting when the band search began.** The sequencer holds `bias_en` low while `enable` is low, and BAND begins 2 µs after enable (BIAS_WAIT's reset value). The beta multiplier charged the 80 pF on VBP with its own 50 µA, and with the model bench's start deck the DCO came within 1 MHz of its settled frequency only 8.19, 7.63 and 6.68 µs after EN at tt, ss and ff (`signoff sim signoff/crevo.toml model --corner tt,ss,ff -j 3` on commit 327f135). The plant had started the DCO at full frequency a fixed 1 µs after `bias_en`, a figure that no deck measured, so the model bench's lock time had assumed a settled bias. Fed the measured start, `crevo_chip figures` locked at none of the nine FCWs at tt, ss or ff, and the bench stopped without its loop figures. With the settled bias the logic needs 11.5 to 11.8 µs after BIAS, so a longer BIAS_WAIT alone would have left no margin on the 20 µs row. Fifteen copies of the VBP branch now join the loop for its first microsecond, and the DCO is within 1 MHz after 0.75, 0.80 and 0.59 µs (the same command on commit 5ea9961). Three boost circuits failed on the way, in a deck of the bias with the DCO's tail and the VBN tails. A switch on each copy's drain turned off unevenly and drove the tail current to 133 % as the boost ended. A switch in the copies' resistor path added enough resistance to hold the boosted loop at 60 % of its current. Copies whose gates stayed on VBP and VBN moved the tail by 0.6 % through their gate-drain capacitance when their drain swung at the boost's end.

**Start deck with a running tank.** A transient of the bias and the oscillating DCO at tt took 5.5 CPU-minutes for 0.3 µs, and a start deck would need over a microsecond at each corner. The start deck therefore holds the tank still and takes the DCO's frequency at each VBP from point decks (see the guide, section Bias and start-up). A full transient at tt from EN to 1.1 µs (16 CPU-minutes, run once outside the bench, at 20 steps a DCO cycle) agrees with the bench's start curve within 160 ppm from 0.5 µs on, each against its own settled frequency, and comes within 1 MHz at 0.76 µs against the curve's 0.75 µs. It oscillates from about 0.3 µs, 0.2 µs before the curve counts the DCO as running, which is long before BAND. With a still tank the CKV buffer's slicers oscillated by themselves, so the start deck leaves them out.

**Supply jitter at ss with the measured start.** With the DCO started on the measured curve, the model bench gave 3.41 ps pp at ss at FCW 30.1 (the same command on commit 5ea9961), against 2.42 ps pp in the clean-clone CI run of commit 75f496d with the assumed start. The start's physics does not reach the calibrations, since the curve is within 2 ppm of the settled frequency before BAND, but the start time sets the DCO's phase against FREF, and with it the noiseless calibration runs' DCO_GAIN and INV_PERIOD. The same ss parameters with the whole curve moved later by 1, 3, 7, 13, 21 and 34 ns gave 1.99 to 2.80 ps pp, and with a plain start at 0.6, 0.8, 1.0, 1.2 and 1.5 µs 2.32 to 2.70 ps pp, so the bench's curve lands on a poor calibration (bandwidth 839.8 kHz against 783 to 815 kHz in the other starts). At tt the figure stayed at 2.91 to 2.96 ps pp over every moved start. Row supply_jitter rested on the TDC step's supply pushing (see the section C++ model and pushing deck), which was lowered next (see the step pushing behind the 190 pF rail, section TDC, retime and counter). Because the row now fails without the fault, the clean-clone CI run of commit f98eae4 ended in SIGNOFF FAIL on the faults check, which refuses a fault aimed at a failing row. The VBP decoupling fault now names row dco_push, which measures the pushing that the fault causes.

## CML divider, LO buffer and reference buffer

**Divider held in balance.** A divider driven symmetrically from a symmetric start never toggles, because the balanced state is an exact solution. Every deck with a divider now sets a small initial difference on its I outputs.

**Divider tails in triode.** With the clock gates biased at 0.8 V, the tails had 0.12 V across them and the latch gain was below one. The clock bias was raised to about 0.95 V, the pairs were widened and the loads set to 400 Ohm for a 0.45 V swing.

**Divider stalled at ff, 105 C and 1.14 V.** The crossings run of the divider bench found it balanced there, with 4 mV between I and IN. The clock bias at 0.8 of VDD put the clock gates at 0.91 V, so the clock pair had 0.22 V across it and stayed in triode and never steered the tail. The top resistor of the bias divider went from 15 to 25 um, which sets the clock gates at 0.71 of VDD, and the divider now toggles at tt, ss, ff and the four crossings. The swing with slow transistors and fast passives is the lowest, 259 mV differential.

**Reference buffer starved.** A self-biased rail-to-rail amplifier sat at the crystal's 0.6 V common mode with a 0.5 V threshold, drew 26 uW and pushed by -1.5 ns/V. It was replaced by resistor-loaded NMOS stages whose tails follow the crystal's mean, not VDD.

**Inverter pushing in the reference buffer.** In this kit an inverter pushes by about -1.6 ps/V for every picosecond of its delay, so three output inverters alone gave -200 ps/V. A weak cross-coupled PMOS stage with positive pushing now drives them and cancels most of it. Its sizes and the inverters' are tied together, because a larger last inverter moved ss back to -100 ps/V.

**Reference buffer pushing with slow transistors and fast passives.** The crossings run of the ref_buffer bench gave 297.75 ps/V at ss_fast_passives, against -100 to 100 ps/V, while the other three crossings gave -7.4 to 41.5 ps/V. The fast rppd tail resistors raise the latch stage's tail current, and the 1 um cross-coupled PMOS loads then lift x only to 0.70 V, so the inverters below switch late and steeply with VDD. Three changes were each run at the four crossings and none held the pushing within 100 ps/V at all of them: cross-coupled PMOS loads of 1.5 um, the latch tail resistor lengthened from 2.9 to 4.4 um, and the second stage's load resistors lengthened from 11 to 14 and to 16 um. The buffer stays as it is, and the miss is listed in the crossings record.

**Control-language measures.** `meas` would not take `v(ip,in)` or vector names in `from=`. The differences are built with `let`, and times are passed as `$&name`.

## TDC, retime and counter

**Two-inverter vernier stages too slow.** Stages of two inverters (about 70 ps each) made the stop line too slow to finish before the falling FREF edge. Every stage is now one inverter, so the edges alternate, and even stages use rising-edge flops while odd stages use falling-edge flops.

**Start pulses caught by the next stop.** In the bench's train of edge pairs the next stop edge caught the previous start pulse on the slow line, and the codes stuck near 30. Each start pulse now ends 150 ps after its stop edge, and pairs are 1.45 ns apart.

**Zero interval read as four codes.** The TDC flops accept a start edge up to about 45 ps after the stop edge, so CAL = 1 read 4 codes off. Two inverters in the start line after the select mux move the zero back.

**Step spread wider than the gate-delay spread.** The ss to ff step ratio is about 2.4, which leaves a narrow window for the typical step. The fast line was trimmed to 0.72 um by 1.44 um, which leaves 5.6 % of margin at ss and 6.9 % at ff.

**Counter outputs late at ss.** The TSPC outputs did not settle within a CKV phase at ss. The output stacks were strengthened to 1 um with 1.2 um pull-ups.

**Capture on the next count.** A buffer on CKR moved the capture onto the next count change. The capture flops are clocked from CKR directly.

**TSPC retime flop.** When FREF landed on the CKV edge, a TSPC retime flop held a half-discharged node for a whole phase, sent runt pulses to the counter and TDC, and its clock-to-output ran from 67 to 211 ps. A sense-amplifier flop tried next was too slow to precharge at ss. The retime flop is a static master-slave flop of clocked inverters, with keepers as strong as the inputs.

**Late CKR2.** The second retime flop first sampled CKR too late (283 ps after it). CKR now comes from the slave through a single inverter, and CKR2 carries a dummy load equal to CKR's.

**One retime flop left a flat part in the phase detector.** With FREF taken straight into the CKR flop, CKR followed FREF through the flop for about 80 ps of each DCO period, and the settling run at FCW 30.0 locked into that flat part with the tracking bank on its rail. A synchronising flop, a copy of the same static flop, now takes FREF first, and the CKR flop takes its output one CKV period later. At tt the counter bench finds CKR a clean 86 to 89 ps after its launching CKV edge at every FREF position of its sweep.

**Falling retime edges a period late.** The flops' falling outputs come through the PMOS side, which waits for the local inverted clock, so at tt the synchronising flop's falling output misses the CKR flop's set-up and CKR falls about one period later than it rises after FREF. Only the rising CKR and CKR2 edges carry timing, so the loop is not affected, but the counter bench, which took CKR to be low again when the next FREF rose 1.7 ns later, read 13 wrong captures at tt. The bench now finds the one rising CKR edge within 1 ns of each FREF edge and runs FREF every 3.33 ns.

**Retime and counter at ss.** At ss the counter bench found no rising CKR edge within 1 ns of FREF in any of its 14 captures, and in the loop bench's settling run at ss, with a sharp behavioural CKV, CKR stayed high for all 40 cycles. The FREF sweep at ss, with CKV from the ckv_buffer driven by a 0.4 V sine a side, gave CKV swinging only 0.10 to 1.04 V with edges of about 100 ps and the local inverted clock 48 ps behind it. The fix was a rail-to-rail ckv_buffer with a CKVB output, pass-gate masters in the retime flops and stronger counter flops, each described below.

**Retime clocks through two local inverters.** A synchronising flop whose true clock came through two local inverters saw it about 100 ps after CKV at ss. Its master did not finish writing inside the CKV-low phase and sat near half supply for most of a cycle, so the attempt was dropped.

**PMOS stacks in the retime latches at ss.** At ss a 1 um device carries 228 uA (NMOS) and 117 uA (PMOS) at half supply, and two PMOS in series carry 58 uA. Clocked inverters whose PMOS stack had to finish a transition within one phase did not, and in one attempt the synchronising slave never reached either rail.

**Ratioed differential retime latches.** Latches written by a clocked NMOS pair against cross-coupled inverters stalled near 0.4 V while the cross-coupled devices were as wide as the write pair, because the latch trips low when its NMOS and PMOS are equal. With 0.6 um and 0.3 um cross-coupled devices under a 2 um tail they switch, and the FREF sweep at ss gave a clean CKR 107 ps after its edge. The latch behind the local inverted clock opened about 50 ps late, though, so the synchronising flop's clock-to-output grew from 100 to 183 ps over 50 ps of FREF positions, CKR fell a cycle late, and the counter bench counted 11, 6 and 4 errors at ss, tt and ff. These latches were not kept.

**Master output lost at the CKV edge.** A master written through a PMOS stack on CKV and held by a keeper whose PMOS half closes on the local inverted clock was still rising at the CKV edge at ss. For the first 48 ps of the CKV-high phase nothing held it up, and it fell back, so CKR launched a cycle late or not at all. A weak unclocked NMOS half in the keeper did not cure it, so the output must settle well before the edge.

**Retime slave clocked through its own inverters.** Launching CKR from two inverters inside the slave gave the masters about 50 ps more time, and the FREF sweep at ss gave CKR 226 to 234 ps after its launching CKV edge at all FREF positions but one. That is later than the count change after the next falling CKV edge, so the counter bench counted 13, 7 and 3 errors at ss, tt and ff, and the two inverters would also add supply pushing that the TDC's start replica does not see. The slave was not changed.

**CKV buffer sinusoidal at ss.** Squaring stages at a fan-out of three (3u/6u, then 8u/16u into the clock load) never reached the rails at ss and 3.68 GHz. Every node of the chain moved as a sine with transitions of about 100 ps, and CKV swung 0.35 to 1.16 V. Each side now has three stages at a fan-out of about two (1.5u/3u, 3.5u/7u, 8u/16u), and CKV and CKVB come from opposite tank sides instead of CKVB from a local inverter. At ss CKV swings rail to rail with a 43 ps 20 to 80 % rise, a 50 % duty and CKVB within 5 ps of it, for 1.4 mW.

**Clocked-inverter masters too slow at ss.** With the new clocks the static flops of clocked inverters toggled at ss, but a master written through 4u PMOS and 1.6u NMOS stacks still took about 160 ps from the falling CKV edge to its output, so the CKR flop took the synchronising flop's output one period late, and the falling synchronising output stalled near half supply for a whole phase. The masters now take their input through a 1u/2u pass gate, with a feedback a third of the forward path.

**Pass-gate master and a weak driver.** The counter bench drove FREF through a 1u/0.5u inverter, which could not write the synchronising master through its pass gate within a phase at ss, so FREF to CKR reached 960 ps and some captures had no CKR edge within 1 ns. The bench now drives FREF with an 8u/4u inverter, close to the reference buffer's output stage.

**Late CKR2.** The flops invert, so the CKR2 flop takes CKR through an inverter. A 0.5u/1u inverter left the CKR2 master half written at the CKV edge at ss, and CKR2 came two periods after CKR. Taking the CKR2 slave from the pass-gate node instead loaded that node with the slave's 5.6 um of gates and was no better. A 1.5u/3u inverter and a CKR slave with a 3u NMOS stack and a 3u/6u output stage give CKR2 one period after CKR at ss.

**Slow synchronising output.** With the CKR slave's heavier output stage in the synchronising flop too, its falling output came 224 ps after the capturing edge at ss and missed the CKR flop's set-up. The synchronising flop has its own slave with a 1u/2u output stage, since it drives only the CKR flop's pass gate, and its clock-to-output is 114 ps at ss.

**TSPC counter slow and glitching at ss.** Clocked from the buffer's CKVB, the 0.4u precharge reached only 0.75 V within one CKV-high phase at ss, the 0.6u evaluation stack took 100 ps, and the 1u output stack pulled each output down by up to 0.6 V at every evaluation before n2 had fallen. The precharge is now 0.8u, the evaluation stack 2u, the output pull-up 1.6u and the output stack 0.6u. The latest count bit then changes 178 ps after the falling CKV edge at ss and the outputs no longer glitch at tt.

**First count after reset lost at ss.** The counter needs more than one DCO period to recover from its asynchronous reset at ss, so the first falling CKV edge after the release was not counted and every capture read one less than the edges counted from the release. The loop aligns its reference accumulator to the measured phase, so a constant offset has no effect there. The counter bench now judges each capture against the first one, as the loop bench does. The waveforms later showed that the third and sixth falling edges after the release were lost, by the stalled falling outputs of the next entry.

**Falling count bits stalled at ss.** The counter bench counted 13 errors at ss (`signoff sim signoff/crevo.toml counter --corner ss` on the tree before commit fd73a61), and the same deck with the flops' inner nodes saved showed why. A TSPC output falls through its output stack only while CKVB is high, and it floats once CKVB falls. With the 0.6u stack a falling output reached only 0.35 to 0.47 V within the 125 ps CKVB-high phase at ss and stayed there, so the next flop's input stack, gated by that level, charged n1 to only about 0.7 V by the next edge. The two counter_zero flops fed by counter_one outputs (bits 2 and 4) then each missed their first toggle after the release, because the reset had left their inner stack node near 0.24 V instead of the 0.5 V it keeps while counting. Capture 0 came between the two lost edges, so every later capture read one count less than it. With the tank source at 0.26 V a side, the check run's swing, the same deck lost 6 edges in 30 at ss while counting. Both flop types now have 1u output stacks. A falling output then holds 0.13 to 0.18 V at ss (0.16 to 0.21 V at 0.26 V a side), n1 reaches at least 1.23 V while counting, and no edge after the first is lost at 0.4 or 0.26 V a side at ss and ss_cold. The cost is a dip of a held-high output to 0.80 V at ss, 0.77 V at tt and 0.72 V at ff_hot_low at each evaluation, against 0.85 to 1.00 V before, and 174 uA in the counter at tt against 150 uA (scratch decks, not kept). The counter bench counts 0 errors at tt, ss and ff and at the four crossings, the phase_detector bench gives 12.54 ps and 0 count errors at ss and 9.02 ps and 0 at ff, and the loop's short counter deck times the latest bit at 149.3 ps at ss (143.7 ps before), 100.3 ps at tt and 74.1 ps at ff (the counter, crossings, phase_detector and loop benches on commit fd73a61).

**Output stacks of 0.8u and 1.2u.** A 0.8u stack met the counter bench at ss, but a falling output still held up to 0.34 V with the tank at 0.26 V a side, and at 0.2 V a side the deck lost 2 edges at ss where the 1u stack lost none. A 1.2u stack let held-high outputs dip to 0.73 V at ss. Neither was kept.

**CKVB short of the rail at 0.2 V a side.** At ss_cold with the tank source at 0.2 V a side, CKVB peaks at 0.95 V with a CKVB-high phase of 105 to 113 ps, and the counter loses edges with every output stack tried (0.8u, 1u and 1.2u). CKV still swings rail to rail there, so the CKVB side of the ckv_buffer is the limit. The counter bench now drives the tank's own swing, 0.21 V a side at ss_cold, and counts 13 errors there at 3.68 GHz and none at 3.52 GHz (see the crossings page); the miss is listed. At the same crossing, with the retime, counter, divider and LO buffer loaded as in crevo_analog, the counter also miscounts in every reference cycle in coarse band 19 below 3.68 GHz (codes 19/6/32 and 19/7/32), on this tree and on the tree before the retime and bias changes, while band 18 near 3.68 GHz counts right. CKVB peaks about 0.12 V below VDD in the failing states and about 0.09 V below in the passing ones, so the miss follows the tank's swing more than the frequency. The counter bench's own code (band 20) does not show it, and the README and the crossings page now say that lock near the top of the range is not assured there.

**Release close to a CKV edge.** Over 12 release times across one period at ss, the first falling CKV edge is counted when the reset release comes at least 251 ps ahead of it and missed from 243 ps. Near that boundary the first toggle came up to 245 ps late, and the next flop took it one edge later, so the count ends one edge behind, as if the first edge had been missed, and no illegal word was read.

**Crystal started off its mean.** The phase detector bench drives the reference buffer with a sine whose phase follows a PWL, and the first deck started it 0.2 cycle into its period. The buffer's 40 ns mean filter then started at 0.22 V instead of 0.6 V and FREF stayed low for the first 40 ns. The crystal phase now starts at a whole cycle, where the sine sits at its mean.

**Two stop edges in the line at ss.** The stop line takes about 3.4 ns to reach its last stage at ss, longer than the bench's reference cycle, so the first edge at the last stage after a CKR edge belonged to the previous one and the bench read each flop at a quarter of its true stage delay. Each CKR edge is now matched with its own edge at the last stage by their order.

**FREF too short for the start replica.** With a crystal of equal halves and nine DCO periods a cycle at ss, CKR fell up to 1.0 ns after FREF fell, so the start-off inverter was still low when FREF rose and the replica launched the start edge from CKR's fall instead. The code stood at 17 over 130 ps of the sweep. Each corner now has its own cycle (10, 8 and 7 DCO periods at ss, tt and ff) and crystal high time, so FREF stays high until the start pulse has ended and low until CKR has fallen, with 100 ps to spare.

**Phase detector at ss.** Five attempts at pd_inl at ss, each a sweep of the phase_detector deck at ss. With the first synchronising master (feedback 0.4u/0.8u), a 3 ps sweep across the switch gave CKR 172 ps after its launching edge 1 ps before the switch, against 127 ps elsewhere, and a decoded phase 191 ps off with 2 wrong counts. With the feedback as strong as the forward path, a 6 ps sweep still gave CKR 228 ps after its edge 3 ps before the switch. The full sweep (108 positions) then counted every capture right but gave 145.1 ps, from two FREF positions within 4 ps of the switch where CKR came 17 and 53 ps late, and from the TDC, whose codes 15 and 16 were about 29 and 33 ps wide while code 19 never occurred. With the faster synchronising and CKR flops described below, CKR came 112.4 to 113.6 ps after its launching edge at every position, the switch included, but the sweep gave 48.61 ps, because code 13 now spanned 58 ps of interval. That stretch followed the FREF position, not the code, and came from the start replica's slow data input (see below). With a 1.2u/0.6u start-off inverter the sweep gives 14.39 ps at ss and 8.59 ps at tt (`signoff sim signoff/crevo.toml phase_detector --corner ss` and `--corner tt` on commit 7f1a6d5).

**Synchronising and CKR masters too slow at ss.** In a scratch sweep of the retime cell alone at ss and 3.68 GHz (ckv_buffer driven by 0.4 V tank sines, FREF from an 8u/4u driver, 7 ps steps), every pass-gate write took most of a CKV phase. The synchronising master's m rose in about 70 ps once the pass gate opened, its slave's PMOS stack took another 80 ps, and its output fell about 123 ps after the capturing edge. The CKR master then took about 137 ps to write, more than the CKV-low phase, so a sync edge later than about 125 ps after its edge missed the CKR flop or left it half written. That left only about 10 ps for the synchronising latch to resolve. The slave of the synchronising flop is now a 2u/4u pass gate from the latch loop's f node into a 2.5u/3u output inverter, the loop inverters are skewed towards the edges that follow a rising FREF, and the CKR flop has its own master with a 2u/4u pass gate and a 0.8u/3.2u inverter. The same sweep gives a 95 ps clock-to-output and a CKR flop that tolerates sync up to about 128 ps after its edge, and the set-up of the synchronising flop fell from about 105 to about 67 ps at ss with the reference buffer's FREF. A 0.5 ps sweep at 3.68 GHz found CKR late by more than 5 ps over about 1.5 ps of FREF positions. A stronger CKR feedback (0.6u/1.2u) widened that window. A sense-amplifier synchronising flop with a NAND latch never resolved within a CKV-high phase at ss, a synchronising flop with an input inverter had a longer set-up (132 ps), and a clocked-inverter slave with a strong keeper gave a 63 ps clock-to-output but added about 9 um of clock gates, after which CKR came 130 ps after its edge and the CKR2 flop stopped toggling. None of these was kept.

**Start replica's data input slow at ss.** The replica takes CKR inverted as its data, through an inverter that drives the replica's 6.6 um input stack. At 0.3u/0.15u that inverter needs about 0.5 ns to charge the stack at ss, by its current. In the phase detector sweep at ss, CKR falls only 0.25 to 0.45 ns before the next FREF edge, and by an amount that follows the FREF position, so the start edge moved by up to about 40 ps over part of the period and one TDC code spanned 58 ps. A 100 ns cut of the same deck with a 10 ps time step gave the same codes, so the time step was not the cause, and the same cut with a 1.2u/0.6u inverter read codes 14 to 20 in steps of 5 to 25 ps of interval. The inverter is now 1.2u/0.6u and the start load carries the same extra gate width. In the loop, FREF stays low for about 4 ns, so this margin only shows in the sweep's short reference cycles.

**Ramp short of the loop's interval after the replica change.** The start replica copies the CKR slave, whose stacks were widened for ss, and the quarter-step ramp at ss then spanned 369.5 to 756.5 ps at the pins against the 440.5 to 805.8 ps that the loop presents. With its delay raised to the measured 205 ps and 60 ps more FREF high time, the replica took 277 ps, because FREF then fell closer to the next pair and the replica's data input had less time to settle. The ramp keeps its FREF timing and spares 40 ps at each end, and reads 0 missing codes at tt and ss.

**Ramp placed for the old replica delay.** With the 1.2u/0.6u start-off inverter the replica's data input settles before each pair, and its delay in the ramp fell from 203 to 131 ps at ss and from 142 to 94 ps at tt, and is 68 ps at ff. The loop's interval moved down with it, so the ramp at ss (400.1 to 847.3 ps at the pins against 366.3 to 736.0 ps needed) and at ff (325.0 against 323.1 ps at the low end) no longer covered it and the bench gave no figures. The ramp is placed with the new delays.

**Codes in pairs.** The 40-stage TDC read mostly even codes above code 20 at tt. Ramps of 1 ps over a 16-stage section of the lines showed odd codes about 2 ps wide and even codes about 21 ps wide at tt, with the same pattern at ss and ff. Two causes added up. The falling-edge flop, with a 0.5u PMOS evaluation stack, took a start edge about 5 ps later than the rising-edge flop, and the stages whose outputs fall added about 6 ps less vernier difference than the ones whose outputs rise. The evaluation stack is now 0.8u and the slow line's PMOS 0.46u, and the same section read odd and even codes within about 1.5 ps of each other at all three corners. Widening the input devices of either flop had hardly moved the decision point.

**Replica of the CKR slave not in the tdc netlist.** The tdc netlist is built from the tdc cell's own file alone, so an instance of retime_slave stopped the bench with "the schematic of tdc has no .subckt retime_slave". The replica is a device-for-device copy named tdc_start_slave, which must follow retime_slave.

**Start pulse that outlives FREF.** The replica's data input must turn the start pulse off while FREF is still high. If it changes after FREF has fallen, the slave keeps the start line high and the next FREF edge launches nothing. The data input is CKR inverted, which falls inside the FREF-high half at every interval and rises again only after FREF has fallen. The bench holds FREF high for the interval plus 520 ps for the same reason.

**RC start offset spread more than the step.** An RC of rppd and MIM (8 kOhm, 25 fF) was put in the start line to move code zero up with less spread over the corners than inverters. Its slow edge made the receiving inverter take 110 ps at tt, and the ramp put code zero at 336 ps at tt and near 475 ps at ss, so every interval below 470 ps read 0 at ss. Plain inverters replaced it.

**Stop late for the logic register at ff.** With only two inverters ahead of the start line, code zero sat near -30 ps at tt, so 3.52 GHz read up to code 73 at ff and the stop reached that stage 2.65 ns after the rising FREF edge, 1.52 ns before the falling one. Four more minimum inverters move code zero up by about 100 ps at tt.

**Next stop catching the previous start pulse in the bench.** The stop line is faster, so the stop of one pair catches the start pulse of the pair ahead after (pair spacing less the time the start pulse outlasts the stop) divided by the step stages. With 1 ns between pairs at ss this happened near stage 72, and the codes read 9 to 1 for intervals whose true code was 0. After the start chain grew, a 1.7 ns gap at ss still left codes stuck at 14 to 15 from 244 to 412 ps. The bench now spaces the pairs by about 84 steps plus that overlap at each corner (1.15, 2.1 and 0.72 ns after the interval at tt, ss and ff). In the loop, pairs are 8.33 ns apart and this can't happen.

**Cost of the ramp bench.** The 80-stage TDC costs about 3.3 CPU-seconds per nanosecond of transient. A 30 ps maximum time step halved the cost of a short-line ramp but moved code widths by up to 15 ps, so the bench keeps 10 ps. With quarter-step increments over 225 to 615 ps and the pair spacing above, a run takes about 17 CPU-minutes at tt, 16 at ss and 19 at ff, well over the 2.5 CPU-minutes wanted for CI.


**Eighty TDC stages cost too much CPU.** At 80 stages the TDC was about three quarters of the transistors in both loop runs, the loop bench at ff took about 60 CPU-minutes, and CI would have passed 180 CPU-minutes. With the start delay the highest code at 3.52 GHz at ff is 63, so the line was cut to 66 stages, which keeps two steps to spare at the top.

**Start delay after the select.** The six inverters that move code zero up sat after the CAL select, so CAL = 1 read one period less the delay (16 codes at tt for 278 ps) and TDC_CAL would have normalised by the wrong period. Four of them now sit ahead of the select, on the FREF path only, and the quarter-step sweep reads one period as 24 codes at tt.

**Pairs crowded in the CI ramp.** The first quarter-step ramp for CI spaced the pairs evenly, 1.15 ns apart at tt, and held FREF high for 200 ps after CKR. The replica ends the start pulse only 270 to 310 ps after CKR at tt (380 ps at ss, 200 ps at ff), through the start-off inverter and the slave's data path, so FREF fell first, the replica's delay drifted from 75 to 103 ps along the ramp and one pair lost its start edge. The start pulse also stays in the slow line long after its pair, so the next stop overtook it from stage 49, and the stages below read a mean code width of 10.6 ps against 12.2 ps. FREF now stays high for 340, 460 and 250 ps after CKR at tt, ss and ff, each FREF edge comes a fixed gap after the previous CKR edge, so that every pair finds the replica and the lines exactly as long after the previous pair, and a code is read only up to the first run of three zeros, below the stages where the stop meets the previous start pulse. A lead pair after the CAL = 1 pair is not read, because it read one code high there.

**Coarser time step for the ramp.** On 40 pairs at tt, a 20 ps maximum time step moved 7 codes by one against 10 ps, and a relative tolerance of 1e-2 changed nothing further and did not lower the 4.2 Newton iterations a time point. Raising vntol to 1 mV and abstol to 1 nA cut the iterations by 12 % and left every code as it was, so the ramp keeps 10 ps and takes those two tolerances.

**Parameters inside .if.** A `.param` inside an `.if` branch is not conditional in ngspice, and the last branch's value holds, so the first ramp at ff stopped at the end time of tt. The ramp's end time is one conditional expression on the `.tran` line.

**Increment against the step at ss.** The ramp at ss first used 4.5 ps increments, and the step read 17.79 ps, so the increment was more than a quarter step and the bench gave no missing-code count. The increments are now 4.3 ps at ss and 2.9 ps at tt, which leaves a few percent for the mismatch samples.

**Missing code in a mismatch sample.** The quarter-step ramp read no missing code at tt, ss and ff, but mismatch sample 7 never read code 20: stages 19 and 20 switched between the same two ramp pairs, 2.9 ps apart. A scratch ramp of 0.5 ps increments over 514 to 532 ps on the same sample (same CAL code and replica delay) read 19 up to 520.4 ps and 21 from 520.9 ps, so code 20 is missing or narrower than 0.5 ps. In that sample the odd codes 11, 13 and 15 were 23 to 26 ps wide and the even codes 12 and 14 about 6 ps, which looks like the pairing of codes that the 40-stage line showed, brought back by mismatch. The analysis and the fix follow in the next two entries.

**Code widths under mismatch.** Before the fix, the quarter-step ramp in the 8 mismatch samples at tt (`signoff sim signoff/crevo.toml tdc_ramp --corner tt --samples 8` on the tree before commit d699913) never read code 23 in sample 2, and read code 19 of sample 7 over one ramp pair only. Over codes 10 to 39 of the 8 samples the widths had a mean of 12.5 ps and 4.1 ps rms, once the 2.9 ps increment is taken out, against a mean of 12.35 ps without mismatch, and 27 of 245 codes were narrower than 6 ps. A flop's decision offset enters the widths of its two codes with opposite signs, while a stage's own vernier difference enters one width only. Neighbouring widths were correlated by -0.29, so the two causes weighed about the same.

A scratch deck of 16 copies of a five-stage section of the lines, each pair swept in 2 ps steps at tt, gave 1.6 to 2.3 ps rms of decision offset a flop and 1.5 to 2.5 ps rms of vernier difference a stage. The devices were then left nominal except for one group at a time (8 copies each):

| Mismatch on | Rising-edge flops | Falling-edge flops | Vernier difference a stage |
|---|---|---|---|
| Flop data inputs | 1.7 to 2.1 ps | 0.9 to 1.0 ps | 0.1 to 0.2 ps |
| Flop clock inputs and evaluation stack | 1.0 to 1.7 ps | 1.1 ps | under 0.3 ps |
| Both lines | 0.4 to 0.6 ps | 0.6 to 0.9 ps | 1.4 to 2.0 ps |

The rising-edge flop decides by a race between n1, which its 0.2u input NMOS pulls down, and n2 discharging, and that NMOS has about 24 mV of threshold sigma. Of the lines, the falling stages spread most, because the slow line's 0.2u NMOS drives their edge. Sample 7 shows the lines' part. Its slow-line NMOS in stage 19 drew -61 mV (-2.8 sigma), which shortened that stage's falling delay and narrowed codes 19 and 20 together, and the rising-edge flop of stage 20 added -22 mV on its input NMOS and -47 mV on its latch NMOS. In sample 2 the rising-edge flop of stage 22 drew beyond two sigma on three devices (evaluation NMOS xn4 -54 mV, latch NMOS xn6 +51 mV, output NMOS xn7 -68 mV), so no single device stands out there. The figures come from the kit's parameter listing of each sample's deck, and no run moved one device alone. Odd codes were wider than even ones in 6 of the 8 samples, by 2.6 ps on average against 1.5 ps without mismatch. That difference was not analysed further.

**Doubled TDC stages.** Every width in the stages, the flops and the last-stage loads is now twice the first, except the slow-line NMOS described below, and the wire estimates of the line nodes are 0.5 fF. Doubling alone did not keep the delays. Scratch decks of the whole TDC gave a step of 13.35 ps at tt and 19.19 ps at ss with the slow line at 0.145u and a 0.4u NMOS, where the first sizes gave 12.04 and 18.08 ps in the same deck. A 0.42u slow-line NMOS brought the falling stages' vernier difference to the rising ones' (12.79 against 12.74 ps at tt) and the step to 12.76, 18.15 and 9.05 ps at tt, ss and ff. The same 8 samples (run samples2) then read every code. Their widths had a mean of 13.5 ps and 3.1 ps rms against 13.40 ps without mismatch, and 6 of 224 codes were narrower than 6 ps. Each code's deviation from the nominal width followed its deviation before the change with a slope of 0.69 and a correlation of 0.87, close to the 0.71 that halving the threshold and mobility variance predicts, so the width-independent length mismatch plays a small part. The narrowest codes were code 23 of sample 2 and code 40 of sample 5, at one ramp pair each, so the margin is thin. At the corners the ramp gives steps of 13.28, 18.32 and 9.115 ps at tt, ss and ff with no missing code (`signoff sim signoff/crevo.toml tdc_ramp --corner tt`, and ss and ff, on commit acb81f9), the tdc bench gives 13.35, 18.37 and 9.066 ps with ranges of 550, 450 and 450 ps, and the phase detector sweep at ss gives 14.45 ps with no count error. Doubling again, or longer deciding devices in the flops, would widen the margin, at the cost of more load on the line heads, whose stop side already arrives 24 ps later at tt than with the first sizes.

**Doubled TDC stages taken back.** The clean-clone CI run with the doubled stages (2020 s, 219.0 CPU-minutes) gave the TDC step -180 and -191 %/V of supply pushing at tt and ss in the model bench's pushing deck, against -28 and -139 %/V with the first sizes, and the ripple figure rose to 4.60 ps pp at tt and 4.26 ps pp at ss, each at FCW 30.084, where the 80 kHz beat of the ripple against the fraction is 1.7 to 1.8 ps. The same tt parameter file with only the step's pushing set back to -28.1 %/V gave 1.81 ps pp, so the step's pushing alone moved the row. At ff the pushing deck's TDC stopped at its operating point ("Transient op failed, timestep too small"), so the model bench gave no figure, and the phase_detector bench at ff did not finish within its time-out. The model comparison at tt read 21.12 %. The stages and flops went back to their first sizes, so the missing code of the mismatch samples is back. The step pushes because both lines' stage delays push alike and the step is their difference. A slow line whose extra delay comes from an element that does not push with VDD, with deciding devices sized for mismatch, would serve both, and was not attempted.

**Phase detector over its time-out in CI.** In the clean-clone CI runs of commit 994ef11 and of the doubled stages before it, the phase_detector bench at ss and ff ran past its 14-minute time-out, while the loop, model, ramp and sample benches ran beside it on 8 cores, so pd_inl and pd_count had no figure there, and signoff ran it again with a longer time-out. Its own CPU is 6 to 9 minutes, and on a 2-core machine it shares a core with the loop bench's second run, so its time is now 22 minutes and the ramp's 20.

**Cost of the CI ramp.** The ramp was meant to cost at most 1.5 CPU-minutes a run. Each pair must keep FREF high through its interval and until the replica has ended the start pulse, and every pair must find the lines as long after the previous one, so a pair takes its interval plus 490 ps at tt (650 ps at ss, 390 ps at ff). Quarter-step increments over the loop's interval then give 127, 91 and 179 pairs and 136, 119 and 165 ns of transient at tt, ss and ff. ngspice takes a time point about every 8 ps, held there by the 10 ps maximum step that the codes need, with about four Newton iterations a point, and the load of the TDC's devices takes about 6 ms an iteration. A run therefore costs 6.9, 5.8 and 8.8 CPU-minutes at tt, ss and ff, against 15 to 19 for the retired sweep. Closer pairs shift the codes (see the crowded pairs above) and a coarser time step moves them, so no cheaper ramp was found. With its 8 mismatch samples and the equal-lines fault at three corners, the tdc bench takes about 98 CPU-minutes of CI against about 18 for the short deck, which takes CI past 180 CPU-minutes. This is listed in `signoff/pending`.

**ngspice note inside a printed figure.** The dco_noise bench at tt failed with no noise density for bias point 5, because ngspice's note on dynamic gmin stepping, written to its error stream, landed in the middle of an echoed density line in the shared log. Every bench script that runs ngspice through the loop bench's runner now keeps the error stream in its own file, which is still searched for errors.

**No range under the equal-lines fault at ff.** With both lines equal, every pair at ff read all 66 codes, and the tdc bench's post script stopped on "no TDC code lies inside the line" instead of giving a figure, so the planted fault left tdc_range without a value rather than failing it. A line whose every code sits at an end now reads as a range of zero. In a faults run on a patched copy (`signoff run --only faults`, stopped once the patched copy's benches had finished) the patched tdc bench printed range_ps = 0, 100 and 0 at tt, ss and ff.

**Phase detector switch moved by the CKV buffer.** The phase_detector bench places its fine steps around each corner's switch, which the retime change had set with the first CKV buffer. With the preamplified buffer the CI run found the switch at 290 ps at ss and 42 ps at ff, against 268 and 26 ps in the bench, outside the fine part of the sweep, and the post script stopped without a figure at both. The two switch positions were moved to the measured ones, and the bench then gave pd_inl 12.42 ps at ss and 9.48 ps at ff with no count error (`signoff sim signoff/crevo.toml phase_detector --corner ss --samples 0 -j 1`, and ff).

**Counter at ss with the preamplified CKV buffer.** In the CI run after the CKV buffer gained its preamplifier, the counter bench read 13 count errors at ss (0 at tt and ff), with its tank-like drive of 0.4 V a side. The loop's check run at ss, with the transistor tank at about 0.26 V a side, counted every capture right. The cause is not analysed yet and the row is listed in `signoff/pending`.

**Regenerating stage flops (open).** Three ways of making the stage flops regenerate were tried in scratch decks of one flop of each kind and of a 12-stage section of the lines, with the flops' input stages and clock-side devices unchanged. In the 12-stage section at tt the present flops left 24 outputs between 20 and 80 % of VDD 1 ns after their clock edge in 230 pairs. A latch on the evaluation node, an inverter of that node driving a keeper towards its precharge level and a helper that finishes the evaluation, delayed the decision. With a keeper of even eight minimum devices in series, the rising-edge flop still took start edges up to 50 ps after its clock and the falling-edge flop up to 96 ps at tt, against 12 and 16 ps for the present flops, because the inverter's load and the keeper slow the evaluation node in its first tens of picoseconds. The helper alone kept the two flops matched (20 and 20 ps at tt, 28 and 26 ps at ss, 14 and 14 ps at ff), but it regenerates in one direction only, and in the section at ss the falling-edge flops still held their outputs between 20 and 80 % of VDD for more than 1 ns over about 4.5 ps of interval at each of their codes (25 outputs in 101 pairs). Inverters that moved the helper's threshold towards the precharge level gave odd and even code widths of 3.4 and 27.9 ps at ss. A weak latch on the output node, preset at every clock edge by the output's own glitch, gave bubbles in the section at ss. The present flops were kept, so the flops still do not regenerate. Every TDC bench now reads the codes at the falling FREF edge, and the ramp prints how many stage outputs are undecided there (undecided_outputs).

**Filtered rail for the TDC lines.** Under the ripple the step pushed by -139 %/V at ss, because both lines' delays follow VDD, and row supply_jitter read 3.22 ps pp there. The lines, their heads and the stage flops now run from a rail inside tdc, 166 Ohm of rppd into 190 pF of MOS gate at tt, while the start replica, the start chain, the dither loads and the CAL select stay on VDD. The pole lies at 4.8 to 5.4 MHz over the corners. At one pair a reference cycle the rail settles 30, 29 and 30 mV below VDD at tt, ss and ff (0.18, 0.16 and 0.20 mA), and the step is 12.36, 19.11 and 8.333 ps with ranges of 500, 400 and 400 ps (`signoff sim signoff/crevo.toml tdc --corner tt`, and ss and ff), so the lines kept their sizes. The 8 mismatch samples at tt give steps of 11.96 to 13.75 ps and ranges of 500 to 550 ps (`signoff sim signoff/crevo.toml tdc --corner tt --samples 8`). The model bench gives 2.228, 2.858 and 2.556 ps pp for supply_jitter and -5.03, -2.17 and -6.67 MHz/V for dco_push at tt, ss and ff (`signoff sim signoff/crevo.toml model --corner tt`, and ss and ff), so the row is met at ss but short of the 2.7 ps pp aimed for there (see the pushing deck's step below). The rail's drop follows the pair rate: at the pushing deck's 3 ns spacing it settles 71 mV below VDD at ss. Every TDC bench therefore sends one pair a reference cycle, or sets the rail to the level of its own pairs, and the tdc bench now takes 3.5 CPU-minutes a run against 1.2. The equal-lines fault applies unchanged and gives range_ps = 100 at ss on a patched copy (`signoff sim signoff/crevo.toml tdc --corner ss`). The dither loads were not re-trimmed. The start chain stays on VDD while the step follows the rail, so the dither delays are 0.280 and 0.483 of a step at tt, 0.196 and 0.411 at ss and 0.316 and 0.498 at ff in the same model bench runs, and one change of the loads moves every corner alike.

**Step pushing behind the 190 pF rail at ss.** With the DCO started on its measured start, row supply_jitter read 3.102 ps pp at ss in the clean-clone CI run of commit 431e2c2 (2.777 at tt, 2.298 at ff), with the step pushing by -47.1 %/V lagging the ripple by 65°. Doubling the rail's gate to 380 pF (16 × 24 pF, a pole of 2.4 to 2.7 MHz) alone gave 2.854, 2.746 and 2.746 ps pp at tt, ss and ff (`signoff sim signoff/crevo.toml model --corner ss`, and tt and ff, on a tree with only that change), with the step at +20.5 %/V and a lag of -80.0° at ss. But the stop path less the start path fell to 262.0, 132.2 and 170.3 ps/V at tt, ss and ff, against 278.0 ps/V at ss on the 190 pF rail, because the start pair, the two inverters that only the start path has, followed the ripple less. The start path then cancelled less of the CKV buffer's -233.9, -314.0 and -172.5 ps/V, and on the ss parameter file with the start curve moved later by 1, 3, 7, 13, 21 and 34 ns `crevo_chip figures` gave 2.33 to 3.33 ps pp. In the 13 ns file, setting the CKV buffer's pushing to zero gave 1.98 ps pp, the interval pushing 3.96 and the step's pushing 3.40, so at this level the net pushing at the TDC's input weighs more than the step's. The doubled capacitance alone was not kept. The start pair now runs from VDD, as the start chain does, and on commit 3d1b200, before the pushing deck's fix (see section C++ model and pushing deck), the stop path less the start path read 322.1, 275.4 and 203.2 ps/V with the step at +29.6, +23.7 and +39.3 %/V. The model bench then gives 2.139, 2.049 and 2.653 ps pp at tt, ss and ff (the same commands on commit 3d1b200), and the start moved by the same six amounts gives 1.87 to 2.30, 2.02 to 2.40 and 2.60 to 2.63 ps pp. The ff figure rose from 2.298 to 2.653 ps pp. The tdc bench gives steps of 12.50 and 18.63 ps at tt and ss with ranges of 500 and 400 ps (`signoff sim signoff/crevo.toml tdc --corner tt --samples 0`, and ss, on commit 3d1b200), and its run at tt took 426.6 CPU-seconds against 426.7 on the tree before.

**Ramp at the reference rate.** With the rail, the ramp's earlier pairs, one every 0.9 to 1.3 ns, would draw several times the loop's current and sink the rail far below its level in the loop, and the logic reads the word half a reference cycle after FREF rises, which those pairs did not wait for. The ramp now sends one pair a reference cycle with FREF high for half of it, settles the rail first, and reads every code at the falling FREF edge. It gives steps of 12.55, 18.0 and 8.208 ps with no missing code, and 33, 30 and 58 stage outputs between 20 and 80 % of VDD at the read over 143, 101 and 205 pairs, at tt, ss and ff (`signoff sim signoff/crevo.toml tdc_ramp --corner tt`, and ss and ff). At ff the codes stay below 66 up to 683 ps at the pins, 37 ps above the loop's interval with its two spare steps. A run now takes 28.8, 21.5 and 40.4 CPU-minutes at tt, ss and ff, against 6.9, 5.8 and 8.8 before, which takes CI further past its CPU budget.

**Half-step ramp at 9.0 ps at ss.** To halve the ramp's pairs, its increments were raised to half the expected step, 6.0, 9.0 and 4.0 ps at tt, ss and ff. At ss the ramp read a step of exactly 18.0 ps, where an increment of more than half the step stops the missing-code count, and the same ramp at 8.5 ps read 17.74 ps, which 9.0 ps would have exceeded. The ss ramp now takes 8.5 ps (`signoff sim signoff/crevo.toml tdc_ramp --corner tt,ss,ff -j 3`, then `--corner ss`).

**Tank drive stronger than the tank.** The phase_detector, counter and counter-delay decks drove the ckv_buffer from ideal sines of 0.4 V a side about 0.55 V, while the tank swings about 0.26 V a side at ss. Each of these decks now starts with a 16 ns run of the DCO core, bias and coil with the loop's tank loads at a code near its own frequency, takes the swing a side and the common mode over its last 4 ns, and then drives the ckv_buffer at that amplitude and common mode through the coil's 2.262 Ohm winding resistance, set by `alterparam` and `reset` inside the same ngspice run. The short runs of the phase_detector bench gave these tanks:

| Corner | 3.52 GHz end | 3.68 GHz end |
|---|---|---|
| tt | 0.265 V about 0.303 V (code 10, 8 at 3.508 GHz) | 0.284 V about 0.307 V (code 18, 8 at 3.676 GHz) |
| ss | 0.246 V about 0.314 V (code 12, 8 at 3.498 GHz) | 0.273 V about 0.314 V (code 20, 8 at 3.688 GHz) |
| ff | 0.252 V about 0.284 V (code 8, 8 at 3.528 GHz) | 0.268 V about 0.288 V (code 16, 8 at 3.679 GHz) |

With this drive at 3.68 GHz the counter bench counts 0 errors at tt, ss and ff (`signoff sim signoff/crevo.toml counter --corner tt`, ss and ff), each run under 1 CPU-minute. The loop's counter delay deck takes the preset code nearest 3.612 GHz from the loop bench's own preset decks, runs that tank (0.275, 0.260 and 0.259 V a side at tt, ss and ff) and times the latest count bit at 98.8, 151.6 and 72.5 ps, against 100.3, 149.3 and 74.1 ps with the 0.4 V drive. These come from that function run on one preset deck of the same code at each corner, not from a whole loop bench run.

**Codes read before the logic reads them.** The phase_detector bench read each TDC flop 0.4 ns after its own stop edge, while the logic registers the word and the count at the falling FREF edge. The sweep's crystal was high for only 1.0, 1.53 and 0.95 ns at tt, ss and ff, so at the longer intervals FREF fell before the stop edge reached the code boundary, and a read at that edge would have taken stages left over from the previous capture. The crystal now stays high for half a 120 MHz period, each reference cycle lasts 19 to 21 DCO periods, and the bench reads the word and the count at the falling FREF edge, after checking that the stop edge has passed two stages beyond the code. The reference buffer compares the crystal with its own mean, which the unequal halves raise, so FREF falls 3.3 to 3.7 ns after it rises, against about 4.2 ns in the loop. A crystal held high about 1.5 ns longer would close that gap, for about a quarter more CPU, and was not run. A sweep now costs 13.3, 12.3 and 19.4 CPU-minutes at tt, ss and ff, against 6.3, 7.2 and 9.3 before.

**Stage outputs between the rails at the logic's instant.** Read at the falling FREF edge, the present stage flops leave one stage output between 20 and 80 % of VDD in about a third of the captures (two outputs in a few at ss), so row pd_midrail misses until the stage flops regenerate. The sums over the sweep are 28 at tt, 40 at ss and 39 at ff at 3.52 GHz, and 28, 37 and 30 at 3.68 GHz.

**Worst end of the DCO range.** With the tank drive and the read above, the phase detector sweep gave these figures at the two ends of the range (the 3.52 GHz runs are `signoff sim signoff/crevo.toml phase_detector --corner tt`, ss and ff with that end at every corner, and the 3.68 GHz runs are the deck that `benches/phase_detector.py --write-end high` writes, run through `signoff sim` as the same bench):

| Corner | INL at 3.52 GHz | INL at 3.68 GHz | Count errors |
|---|---|---|---|
| tt | 7.97 ps | 7.76 ps | 0 at both ends |
| ss | 12.86 ps | 11.14 ps | 0 at both ends |
| ff | 8.01 ps | 8.83 ps | 0 at both ends |

The bench therefore sweeps at 3.52 GHz at tt and ss and at 3.68 GHz at ff.

**Codes narrower than half a step in the mismatch samples.** The half-step ramp in the 8 mismatch samples at tt (`signoff sim signoff/crevo.toml tdc_ramp --corner tt --samples 8`, as `make tdc-samples`, on commit fb63a4e) read no pair for one code in 6 of the 8 samples: code 11 of sample 2, 31 of sample 3, 8 of sample 4, 31 of sample 6, 15 of sample 7 and 30 of sample 8. Their neighbours were read 2 to 4 times at the 6 ps increment, so each of those codes is narrower than half a step, and the three codes together span about three steps. The nominal run and samples 1 and 5 read every code, and the steps were 12.0 to 14.28 ps. The earlier quarter-step samples, with closely spaced pairs and no filtered rail, missed one code in one sample. The spread comes from the stage flops' decision offsets and the lines' stage differences, about a third of a step rms in the earlier samples. This is not cured, and it is listed in `signoff/pending`.

**Switch moved with the tank drive.** With the tank's own amplitude and common mode and the longer crystal high time, CKR moves to the next CKV edge at -85, 306 and -82 ps at tt, ss and ff at 3.52 GHz and at -104, 208 and -100 ps at 3.68 GHz, against 14, 290 and 42 ps at 3.6 GHz before. The switch positions in the script come from sweeps of the reference buffer, ckv_buffer and retime alone (`benches/phase_detector.py --write-switch`, read with `--switch`), which cost about 3 CPU-minutes each and put the switch within 8 ps of the whole detector.

**Sweep ending before the last stop edge.** At ss the run ends 4.8 ns after the last crystal crossing, before the stop edge of the last capture reaches stage 65, so the first ss sweep stopped without figures. A capture whose stop edge does not reach the last stage now takes the previous capture's stage delay.

**CKR2 two periods after CKR at ss_cold.** With slow transistors at 1.14 V and -40 °C, CKR comes about 110 ps after its CKV edge. The 3u/1.5u inverter then took 54 ps to bring ckrb down, and the CKR2 master, a 1u/2u pass gate and a 1.2u/2.4u inverter, another 96 ps to raise its output, 10 ps before the next CKV edge, so the slave took the edge after it. CKR2 came 1.97 to 2.96 periods after CKR in the counter bench at 3.68 GHz, and 1.06 to 1.12 at ss. With CAL high the TDC then reads two periods, and TDC_CAL's first INV_PERIOD comes out near half the true one. The sign-off corners did not show it, since ss is hot, and no bench timed CKR2 from the retime: the tdc bench's CAL pair takes CKR2 from a source of its own. The counter bench now times CKR2 after CKR (rows ckr2_lag_min and ckr2_lag_max) with the retime loaded as in `crevo_analog`. The CKR2 flop now has the CKR flop's master, whose 2u/4u pass gate and 0.8u/3.2u inverter are skewed for this edge, and the inverter before it is 1.5u/3u, skewed for the falling ckrb, with the same 4.5 um of gate on CKR. The master alone, in a scratch copy of the ss_cold deck, gave 1.06 to 1.96 periods. With both, ckr2mb rises about 35 ps before the edge, and CKR2 follows CKR by 0.975 to 0.990 periods at tt, ss and ff and 0.979 to 1.016 at the twelve crossings that `make crossings` runs it at (the counter bench at the sign-off corners and at those crossings, on commit 3ed07fa).

## Logic and co-simulation

**Keyword names.** `small` and `large` are SystemVerilog strength keywords and broke the parse. They were renamed.

**Stock d_cosim shim and wide vectors.** ngspice's Verilator shim sets input bits with an `int` shift, which is wrong above bit 30. The 47-bit input lost FREF and RST_N and the logic never ran. The build script patches a private copy of the shim to 64-bit shifts and keeps the Verilator context alive after set-up.

**Wide TDC word in the co-simulation.** With the TDC at 80 stages, and still at 66, the logic's input vector has more than 64 bits (87, now 73), which Verilator keeps as an array of 32-bit words, and vlnggen then lists the port with a fifth macro argument. The patched shim failed to compile. Its bit accesses now go through two small helpers that handle both forms, and its macros take the extra argument. The smoke deck checks the decoded count and TDC word through the wide vector.

**vlnggen reports success after a failed build.** The build script checks for the library and its port lists itself.

**Comparisons in the control language.** `>` in a `let` line is an output redirect, so the smoke deck uses `gt`, `ge`, `le` and `eq`.

**Test read the next sample.** The behavioural loop test read the combinational tracking word after the clock edge, which already belonged to the next sample, and the gear check failed until the word was read before the edge.

**FCW steps sent back to the band search.** In the first run of the logic bench a +4 MHz FCW step while locked at 30.1 went back to BAND and dropped the lock flag for 950 cycles, and so did two of the three steps after it. The feed-forward went into the tracking word alone, and acquisition leaves that word up to half an acquisition step (about 14 codes) off mid code, so the word at code 42 had only 21 codes (3.1 MHz) above it. The feed-forward now also moves up to three acquisition codes, with the tracking word offset by their measured equivalent, whenever the word would leave codes 8 to 55, and it goes back to BAND only beyond that. The four 4 MHz steps of the case now keep the lock flag, with a largest phase error of 0.09 cycle.

**Frequency after a relock read in one cycle.** The case that moves FCW from 29.5 to 30.5 first compared the DCO frequency in the cycle of the lock flag with the target and read 1.12 MHz off, which was the first gear's kick and the dither of that cycle. The check now averages the DCO over the 240 cycles after the lock flag, which gives 0.05 MHz.

**TDC_CAL's result read before it was written.** The period case first read INV_PERIOD in the first cycle of GAIN_CAL, one cycle before the register takes TDC_CAL's result, and printed the reset value as the calibrated period. It now reads the register in ACQUIRE.

**Period refinement from the jump at each crossing.** The first refinement took one period from every cycle in which the reference crossed a DCO edge, as the jump of the TDC word less the ordinary step. At a crossing the reference edge can only sit within one cycle's travel of the word, so the rounding did not average out. The bench case at FCW 30.1037 with a 22.97-step period ended 1.23 % off, and a numerical check of the same estimator on an ideal quantiser gave -0.7 % at FCW 30.1037, +2.4 % at 30.25 and -3.7 % at 30.0137. The refinement now sums the word's travel from one code change to another between crossings over 512 cycles and divides it by those cycles and by the distance of FCW from the nearest integer, so that each stretch starts and ends on a code boundary. The case ends 0.04 % off at 30.1037. At a fraction that repeats within a few cycles and without noise the reference visits only that many positions, and the same numerical check still gives -2.0 % at 30.1 and -4.2 % at 30.25.

**Period refinement by word travel at short-repeat fractions.** The travel estimator left a noiseless ideal quantiser -2.0 % off at FCW 30.1 and -4.2 % at 30.25, because the reference edge visits only as many places as the fraction's repeat length. A least-squares slope of the TDC word against R_R - R_V replaced it. A numerical check of that fit on the same quantiser still gave up to 2.3 % at 30.1, 4.9 % at 30.25, 6.6 % at 30.5 and 3.3 % at 30.04 (25 values), and the plant's TDC noise of 0.5 ps is far too small to dither it. The first three windows after each start therefore add a one-step triangle to the reference accumulator, which the loop follows, and later windows are taken only when R_R - R_V has visited all 64 bins of a cycle. The bench then gave 0.08 to 0.32 % at the seven FCWs of the review with the plant's noise on and off.

**Slow refinement near an integer FCW.** Within 1/256 of an integer the error pattern of a wrong period repeats below about 470 kHz, and the loop follows most of it, so the TDC word takes the shape that the present estimate predicts and each window takes only part of the error off. With the plain fit, FCW 30.002 went from -4.3 % to -2.1 % after 17000 cycles and to -0.6 % after 240000, and 29.999 went to -3.7 % and -1.48 %, which failed its 1 % limit. A least-squares fit outside the logic, on the samples of a noiseless bench run at 29.999, against R_R - R_V plus the DCO's own phase summed from the tracking word over DCO_GAIN, gave 22.98 steps for a 22.97-step period in the first window, where the plain fit gave 23.97. The refiner now adds that phase, taken against the word at the window start, and removes a linear trend in time, which takes out the error of that starting word. Both cases at 29.999 then ended within 0.3 %, and the refinement runs down to 1/2048 of an integer.

**Signed range checks read as unsigned.** The first build of the corrected fit flagged every window out of range. Its range checks compared an arithmetic shift of a signed sum with `'0` and `'1`, which are unsigned, so the shift was evaluated as a logical one and every negative sum failed. The checks now compare with the integers 0 and -1.

**Slow wander from the travel refinement.** A model run of crevo_top at FCW 30.1 (typical plant, noise off) with the travel refinement showed the output time error wandering as a square wave of about 8 ps with a period of about 1800 cycles, 6.8 ps rms against 0.26 ps with the refinement off. With the least-squares refinement, in scratch runs on the typical plant with a 22.97-step period and noise off, the time error was 3.3 to 5.2 ps rms during the three dithered windows (the triangle is 12 ps peak to peak) and 0.15 ps rms in each window after them at 30.1, 0.19 ps at 30.1037 and 0.65 ps at 29.999, where every window is taken.

**No lock at FCW 30.65 on the plant fitted at tt.** On that plant the CAL path is 34 ps longer than the FREF path, TDC_CAL read a 22.2-step period as 25.0 steps, and the fractional error at FCW 30.65 (about 0.07 cycle) kept the lock detector from counting, so the sequencer raised ERROR with cause 7 at 18.2 µs. The refinement ran only while locked, and its result would also have been dropped, because it lay 12.5 % from INV_PERIOD against a sanity window of 1/8. The refinement now also runs before the first lock of each stay in TRACK, opening with one dithered window of 512 cycles, and a result is taken within 1/4 of INV_PERIOD. The case tt_plant_30.65 locks after 15.94 µs and ends 0.18 % off. The dither of that first window delayed the cold start's lock on the typical plant at FCW 30.1 from 9.87 to 11.78 µs.

**Start dither taken for slope by the period refinement.** With the TDC start dither counting FREF cycles, the logic bench's period cases at FCW 30.25 and 30.5 ended 3.5 to 4.5 % and 2.3 % off, against 0.04 % and 0.03 % without it. The dither repeats every four cycles, as R_R - R_V does at those fractions, so the least-squares fit read the dither's quarter steps as a change of slope. The refiner now sums the TDC word in quarter steps with the dither word added back, which left 30.25 at +1.53 % without noise, because the dither and the reference phase still move together and the quantiser's error at each of the four places no longer averages. The dither is now also held at 0 while the refinement dithers the reference phase, and every period case lands between -0.21 % and +0.34 %.

**Sweep window of 512 cycles with a one-bit solver.** The first open-loop sweep in TDC_CAL fitted one window of 512 cycles and solved it with the refiner's one-bit-a-cycle multiplier, and TDC_CAL then took 955 cycles. The cold start at FCW 30.1 locked after 18.14 µs against 11.78 µs, and tdc_cal_offset after 23.65 µs, over its 20 µs limit (logic bench cases cold_start and tdc_cal_offset). The solver now takes 13 bits a cycle, every division two bits a cycle, the CAL = 1 reading is averaged over 16 cycles, the frequency scaling is a product instead of a division, and a swept figure skips the dithered window before lock, which brings the cold start to 16.16 µs.

**Sweep rejected for its bins.** The sweep first asked, as the plain TRACK windows do, that R_R - R_V visit all 64 bins of a cycle. On the plant fitted at tt the band search leaves the DCO at 30.525 times FREF at FCW 30.65, whose places repeat every 40 cycles, and on the model bench's plant at 29.92 and 29.96 (25 places), so two or three windows were dropped and the lock came after 20.25 µs (a scratch tool, not kept). Asking for every second bin still dropped 25 places. A window is now taken when it visits at least 24 of the 64 bins, and a check of the drift-measured frequency against fractions with denominators up to 23 moves the acquisition bank before the window runs, so a window is seldom wasted.

**Swept figure pulled off by the dithered windows in TRACK.** With the sweep in place and the TRACK refinement unchanged, the dithered windows after lock moved tdc_period_30.1000_quiet from +0.10 % after TDC_CAL to -0.71 %, and 29.6667 to -0.58 % (logic bench). The windows settle on a closed-loop figure that depends on where they start, and at a short-repeat fraction no plain window replaces it. After a sweep the dithered windows now wait for the next FCW write or re-centring step. A first version of that rule still ran the dithered window of 512 cycles at lock, because the lock and the first-lock flag change in the same cycle, and it moved 30.0137 to +0.94 %.

**Sweep biased by the counting start dither.** Cold starts on the model bench's plant at tt with its band points scaled in 40 steps from 0.995 to 1.005, so that the sweep met 40 DCO frequencies, gave up to 1.3 % after TDC_CAL with a window of 256 cycles and 1.0 % with 512 (a scratch study, not kept). At 30.13 times FREF, four cycles move the DCO edge by about half a period, so each start dither value met the same places in the period, and the plant's dither delays of 0.29 and 0.49 steps against the assumed 1/4 and 1/2 left a residual that followed the places. Holding the dither at 0 made it worse, up to 1.3 % with 256 cycles and 1.1 % with 512 with the noise on. The sweep now drives the dither word from a 9-bit pseudo-random sequence, which gave at most 0.59 % at 512 cycles, and with the check of the places at most 0.42 %.

**Sweep window of 256 cycles.** One window of 256 cycles kept the lock time 2.1 µs shorter, but its quantisation error is 0.27 % rms, and the scaled-plant study above gave up to 0.98 % with the scrambled dither. The window is 512 cycles at every FCW.

**No lock at FCW 29.5 on the ss plant.** With the sweep in TDC_CAL, `crevo_chip figures` on the model bench's `model.params` at ss gave no lock at FCW 29.5 with the noise on and off, and none at 30.5 without noise. The sweep itself was within 0.5 % at both. At 29.5 the target lay close to half an acquisition step between codes 12 and 13 (29.481 and 29.519 times FREF), the drift over 16 cycles read beyond half a step from both, and ACQUIRE moved between them until the lock timeout. ACQUIRE now keeps the nearer of the last two codes when the drift changes sign after a step.

**Lock count at ss restarted by one-code readings.** With that fix alone, every FCW locked at ss with seed 1, but after up to 18.08 µs (FCW 30.0 without noise), 17.56 µs at 29.5 and 16.48 µs at 30.5, against 13.3 to 14.5 µs at tt and ff (a scratch harness, not kept). At ss one TDC step is 0.065 cycle, more than the lock window of 1/16 cycle, so every sample that reads one code off restarts the count of 64. At 30.5 the start dither's four positions met the two places of the fraction, and the loop hunted for microseconds between patterns that held one such sample. These figures already include holding the dither at 0 in TRACK until the first lock, without which 30.5 without noise reached the timeout.

**Slow last step of the lock at an integer FCW.** ACQUIRE left the DCO up to half an acquisition step off (about 15 tracking codes at ss), and at FCW 30.0 the readings were 0 or one code. The tracking word now starts offset by ACQUIRE's last drift times DCO_GAIN, which took 30.0 to 15.64 and 17.43 µs with and without noise, and ACQUIRE starts at the code that GAIN_CAL's drifts predict, which brought every FCW at ss to at most 14.07 µs with seed 1. Over 16 seeds, though, FCW 30.0 still locked after 15.5 to 18.5 µs in most runs. The loop rested at the edge of the step in which a code reads 0, and each crossing to the code below gave one sample outside the window. Two changes helped without curing it. A drift over 64 cycles in ACQUIRE (0.4 µs more at every FCW) took the 16 seeds to at most 16.94 µs with noise and 19.68 µs without. That outlier had changed gear on a sample that read one code off, and the gear change took gear one's proportional kick of about 6 codes into the integral, so changing gear only on a sample inside the lock window took it to 14.40 µs. Both were dropped once the codes were read at their middle, half a step above the lower edge, which makes the two sides of an edge read ±0.5 step, both inside the window. With that, the 16-cycle drift and the unchanged gear change, every FCW from 29.35 to 30.5 locked after 13.46 to 13.80 µs over 10 seeds at tt, ss and ff. Without the dither held until lock, one of 8 seeds at FCW 30.5 without noise still ran into the timeout at ss, so the hold stays.

**Half-step reading outside the phase detector (open).** The half-step reading is added in crevo_top after phase_detector, and crevo_core, which the loop bench co-simulates, does not have it, so the loop bench's logic locks half a TDC step from the chip logic's lock point. Moving the half step into phase_detector would serve both, but it changes the loop bench's runs, so it waits for a run of the loop bench at every corner.

**Logic bench case that missed the failure.** The first ss cold starts in the logic bench used the seed of the tt cases (25), with which the previous logic locked at 29.5 and 30.5 after 15.6 to 17.4 µs. With the model bench's seed (1) the previous logic fails the cases at 29.5 with and without noise and at 30.5 without, as the model bench did, so the ss cases take seed 1.

**False lock flag at a new entry to TRACK.** The lock flag was the lock detector's output gated by the TRACK state, and the detector was cleared only by a registered pulse in TRACK's first step. After any earlier lock the flag read 1 for the first two cycles of a new stay, with the loop still open. In the logic bench the case stored_relock saw the flag 2.02 µs after enable, the stored relock time that the logic bench's table gave, and the true relock, the first flag after 64 samples within 1/16 cycle in TRACK, came at 2.83 µs. fcw_beyond_tracking saw the same pulse at 10.88 µs against a true relock at 11.46 µs. The detector is now held clear whenever the loop does not run in TRACK or enable is low, and the flag is reported only while the loop runs. The same pulse no longer drops the first running sample, so a cold start locks one cycle earlier (13.81 to 13.80 µs in cold_start). The bench counts a lock only after 64 good samples in TRACK. Its first version also counted a flag held through the detector's four-sample loss count as early, which the case recentre_fcw_write_14 showed, so it counts the flag's rise.

**Frozen tracking code in hold.** Hold froze the sigma-delta, so the tracking code stayed on the last dithered code with that sample's proportional kick. In the logic bench's hold case the locked mean word was 41.729 and the code in hold stayed at 42, which put the DCO 11.1 ppm above the locked mean. In hold the filter now runs on a zero error, so its integral stays as the loop left it and is its whole output, and the sigma-delta keeps dithering that word. It is frozen only in ERROR. The case now gives a mean code of 41.715 against 41.728 (-0.5 ppm).

**Gain clamped on a weak tracking bank.** GAIN_CAL flagged only a span of zero or less and clamped the quotients. The case weak_tracking_bank, whose tracking step is a sixth of the typical one (24.6 kHz), passed GAIN_CAL with the gain clamped and ended in ERROR with the lock timeout (cause 7) instead of the gain cause. GAIN_CAL now ends in ERROR with cause 5 when a span is below a quarter of the one that the reset DCO_GAIN or ACQ_STEP implies, or when a quotient saturates.

**FCW write after a re-centring step.** A re-centring step left an acquisition step pending, and a FCW write in the next cycle checked its own shift against the code before that step. In the cases recentre_fcw_write_14 and recentre_fcw_write_1 (a 6 MHz step written in the cycle after the re-centring step) the acquisition code went from 15 to 0 and from 0 to 15, and the DCO ended 67 MHz off with no relock. A FCW write now waits while an acquisition step is pending. Both cases then go back to BAND, since the bank has no code left on that side, and relock after 11.46 µs.

**TRACK started from the stored word after a band search.** TRACK's first step preset the tracking word from BANDS on every path. After free run with a stored word of 0, 40.5 or 63 the case free_run_to_closed_loop started TRACK at that word, with the DCO 4.97 MHz below, 1.37 MHz above or 3.14 MHz above FCW 30.1. TRACK now keeps the preset of the path taken, mid word after a band search and the stored word on the stored path, and the DCO starts within 0.26 MHz.

**Unknown case name passed.** The logic bench given a case name that chose no case ran nothing and printed `failures = 0`. It now names each such name as a failure.

## Loop

**The whole transistor loop is too slow for one run.** With every block in transistors the LC tank and the CKV edges hold ngspice near 150 time points a DCO cycle, and about 1000 PSP devices cost 108 s of CPU a reference cycle. Forty-eight cycles would take about 90 minutes at a corner. The loop bench therefore uses the two-run form of the specification: a settling run with a behavioural DCO, counter and divider fitted at the corner around the transistor reference buffer, retime and TDC, and a short check run with every block in transistors started at the settled codes.

**Preset frequency taken before the bias settled.** The first short DCO decks measured the frequency 2 to 5 ns after the kick, while the tail node was still moving, and read 6 MHz below the frequency at 40 ns. The DCO in the loop also starts 10 ns late, as the bias comes up. The preset decks now measure between DCO cycles 30 and 50 of a 70-cycle run, which also leaves the lowest bands at ss enough edges, and the correction check takes its "before" frequency over the two reference cycles ahead of the first correction.

**Kit flops as a counter at 3.6 GHz.** A first loop run used kit D flip-flops as a stand-in counter while the TSPC counter was being designed. They miscounted on every capture at 3.6 GHz, so the phase error jumped by whole cycles and saturated. The TSPC counter of the architecture replaced them.

**XSPICE flip-flops late by 1 ns.** The behavioural counter of the settling run was built from XSPICE `d_dff` models with a 30 ps clock delay, but their output rise and fall delays default to 1 ns. At 3.6 GHz the Johnson counter then advanced once every four DCO cycles, so the captured count jumped by 6 to 8 each reference cycle and the phase error saturated. The model now sets every delay explicitly.

**Bank inputs at half supply at time zero.** The logic's dac bridges give half a supply until their first event, so the operating point of the check run had every bank switch half on. The coarse switches' bias then settled for about 60 ns through their 20 kOhm resistors, the DCO crept up by several MHz during the run, and the tracking bank sat on its rail. The check deck now holds the bank inputs at their preset levels through the operating point.

**Retime flop missed in one loop run.** One loop run took an intermediate retime flop with a two-inverter output buffer, and CKR came 400 to 550 ps after FREF. The run was repeated with the finished flop.

**Behavioural counter faster than the transistor one.** With a 30 ps clock-to-output the behavioural counter changed before a CKR that the retime flop had delayed near its aperture, and the settling run miscounted four captures. The count flops now change 120 ps after the falling CKV edge. That value came from a scratch deck of the counter alone that timed the wrong bit. The loop bench now times the transistor counter's latest bit on a short deck at each corner (177.9 ps at ss) and gives that delay to the behavioural flops.

**Count reference taken at CKR.** The loop bench first counted the falling CKV edges up to each CKR edge. When FREF lands near the retime aperture, CKR comes after the falling edge that follows its launching edge, and the bench then counted one edge that the counter correctly leaves out, so a right count read as three errors in nine captures. The bench now counts the falling edges before the rising CKV edge that launched each CKR edge, taken as the last one at least 40 ps before it.

**Operating point of the whole transistor deck.** The check deck's operating point fails at one extreme corner, with gmin and source stepping both failing: at ss with the first preset codes, and at ff once the preset decks ran longer and moved the codes. At ff the transient's operating point fails even with no initial condition at all, and with the dac bridges starting low, while a plain `op` of the same deck converges by gmin stepping. The check run therefore solves `op` first and starts the transient from node sets of that solution, which converges at once.

**First-gear kick filled the tracking bank.** With alpha = 2^-2 the proportional step for the 0.15-cycle start error asked for 31 tracking codes, the whole headroom above mid code, and the integrator went on integrating while the normaliser clamped the word. The settling run at tt sat on code 63 for 28 cycles and overshot by 55 ps. The integrator now holds while the word is clamped at the rail that the error pushes towards, and the first gear is alpha = 2^-3 with rho = 2^-8 (still critically damped), whose proportional step for 0.15 cycle is 15.4 codes at the tt tracking step. The behavioural loop test drives the word into its rail and checks that the integrator does not move.

**Preset frequency error in the settling run.** Started at mid tracking code, the settling run inherits the band search's residual, up to half an acquisition step (about 2 MHz). In the behavioural loop test a 2 MHz preset error at FCW 30.1 left the lock flag low after 48 cycles with the new first gear. The settling run now starts at the tracking code that the preset decks fit for lock, like the check run, so both runs start near lock with the 0.15-cycle phase error. Presets 1 MHz off stay as cases of the behavioural loop test.

**Power window longer than the check run.** The loop bench averaged the power over the last ten FREF edges, and the check run, cut to ten reference cycles, has only nine usable edges, so the analysis failed with an index error after all three corners had run. The power is now averaged over the last ten edges or all but the first of a shorter run.

**KLU and node sets.** KLU cannot add the diagonal element that a node set needs on some nodes, and the check deck then stopped with "out of memory". The check deck kept the default solver for a while. With `rshunt=1e15` ngspice makes a diagonal element for every node before KLU binds the matrix, at 1e-15 S to ground, so the check deck now uses KLU with its node sets.

**XSPICE devices tighten the time step.** Any XSPICE device drops trtol from 7 to 1 for the whole circuit, and the check deck then took about 165 time points a DCO cycle. `set xtrtol=7` keeps the analog default, as in the preset decks, and cut the CPU of a 30 ns window by 26 % while the tank frequency moved by 0.04 %. The settling run keeps trtol at 1, because the larger tolerance moves its figures (see the settling run at trtol 7 below).

**Shorter settling run.** To cut CPU, the settling run was tried with 30 reference cycles instead of 40 and a limit of 12 time steps a DCO cycle instead of 20 (loop bench at tt). Its CPU fell only by the share of the cycles (23.4 CPU-minutes on a loaded machine against 24.2), because the transistor edges and not the step limit set the time step. The residual rose from 0.79 to 2.44 ps and model_error_pct from 18.73 to 19.85 %, since the last ten cycles then include the end of the settling, so both were put back.

**First correction judged on the tank's start.** With the preamplified CKV buffer the check run's correction_sign read 0 at tt, ss and ff, against 1 at tt and ff before. The transistor DCO starts about 3.5 MHz below FCW times 120 MHz after the operating point and its frequency still rose by about 2 MHz over the first three reference cycles at a fixed code, so the phase error was still growing three cycles after the first correction and turned at cycle 5 instead of 4. The check run now releases the logic after four reference cycles instead of two. At tt (loop bench on commit 154a68f) it then read correction_sign 1, 0 of 10 captures wrong and model_error_pct 14.54 %, for about 2.4 CPU-minutes more a corner. In the CI run it read 1 at tt and ff but still 0 at ss, where the DCO runs 2.4 MHz below FCW times 120 MHz at the fitted code and the phase error turns only at cycle 8 (open).

**Preset search by interpolation.** To cut the loop bench's short DCO decks from ten or twelve to about six a corner, the binary searches for the coarse and acquisition codes were to give way to an interpolation between two codes and a check of the two codes around the target, which finds the same presets. The model comparison, however, fits its band table from every point that the search ran. On the settling run of the loop bench at tt (`signoff sim signoff/crevo.toml loop --corner tt` on commit e5ec8c1), the comparison run again with 7 or 5 of the 10 points gave model_error_pct 11.50 % against 14.54 %, so the search stays as it is.

**Settling run at trtol 7.** The settling deck that the loop bench wrote at tt, run again with `set xtrtol=7` as in the check deck, took 11.35 CPU-minutes against 22.39. At trtol 1 ngspice rejects about a third of the time points that it tries (2502 rejected and 4738 accepted in the first five reference cycles), and at trtol 7 it rejects 7 and accepts 3073, close to the 20-step limit on a DCO cycle. The CKV edges moved by up to 1.3 ps and FREF by 0.4 ps in those five cycles, the TDC read one code apart at cycle 5, and the loop then took another path and settled one TDC step away. The residual went from 0.677 to 1.190 ps, phe_residual_ps from 11.43 to 9.23 ps and model_error_pct from 14.54 to 7.99 %. The same deck with the default solver in place of KLU gave the figures of the KLU run to the last digit (in 28.3 CPU-minutes), so the move comes from the looser tolerance and not from round-off. The settling decks rebuilt at ss and ff from the bench's own preset, TDC and counter decks took 12.1 and 17.1 CPU-minutes at trtol 7 and gave a residual of 2.21 and 0.98 ps and model_error_pct 21.21 and 9.11 %, against 2.22 and 1.05 ps and 21.32 and 5.79 % in the CI run at trtol 1. The trtol of 1 came only from the d_cosim device, while the check deck, the preset decks and every TDC bench that sets the step and the codes run at the analog default of 7, so the settling run now takes xtrtol 7 as well. Its figures are those of a run whose TDC reads one code apart in the fifth cycle, and every one stays within its row at the three corners. Node tolerances of 1 mV and 1 nA at trtol 1 cut the Newton iterations of the first five cycles by only 7.5 % and moved CKV edges by up to 0.3 ps, so they were not taken further.

**Looser node tolerances in the check deck.** With vntol 1 mV and abstol 1 nA, as in the TDC benches, beside KLU, the check deck took about a tenth fewer Newton iterations (10072 against 11243 in a 12.5 ns window at tt) and read the same count, sign and power at tt and ss (13.051 and 10.210 mW). At ff the logic took another tracking code after the first correction (3.61296 against 3.61319 GHz after it) and the power read 14.707 against 14.709 mW, while KLU alone left it at 14.709 mW, so the check deck keeps the default tolerances.

**Short DCO decks without the wire loads.** The check run at ss ran about 2 MHz below the frequency that the short DCO decks fitted for its tracking code. Scratch decks of the DCO at the ss check run's codes (coarse 16, acquisition 12, tracking 40), run for 60 ns, split the cause. With the two inv_4 stand-ins the CKV edges over periods 30 to 50 read 3.6121 GHz, and with the retime, counter and every wire load of crevo_analog they read 3.6103 GHz, while the tank of that deck ran at 3.6098 GHz from 30 to 34 ns, where the check run takes its frequency before the first correction. The 4 fF a side on the tank and the 5 fF on the divider outputs alone lowered the tank by 2.0 MHz. The retime and counter cells with the CKV and CKVB wires moved it by under 0.1 MHz against the inverters, but doubled the deck's CPU (29 against 15 CPU-seconds), so the deck keeps the inverters and now carries every wire load of crevo_analog on its nets. At coarse 17, acquisition 11 and tracking 32 the full loads lowered the frequency by 1.9 MHz at tt and 1.7 MHz at ff, and the inverters with the wire loads matched them within 0.05 MHz. The tank still rises by about 0.7 MHz from the decks' window to the check run's, while the ckv_buffer's delay settles over the decks' window at ss and makes the CKV edges there read about 1 MHz above the tank, so the decks' window was kept. A check run by hand at ss from the new presets (coarse 16, acquisition 13, tracking 22) ran 0.14 MHz below the fit, read correction_sign 1 and counted 0 of 10 captures wrong.

**Model's TDC zero taken at CKR.** The comparison wrote the TDC deck's zero, an interval from FREF to CKR, into the plant, whose TDC reads from FREF to the CKV edge that launches CKR, and it placed the model's DCO so that its launching edge fell where the transistor run's CKR did. The plant launches at most two periods and its 20 ps set-up after FREF, so the transistor run's FREF to CKR intervals above that (466 to 726 ps at ss) wrapped one period down in the model, and those from 574 to 607 ps read below the zero of 330 ps and were clipped at code zero, in about one cycle of ten. The comparison now takes CKR's delay from its launching CKV edge in the settling run itself (105.9 ps at ss, the median over the run), subtracts it from the plant's zero, and starts the model's DCO from the transistor run's interval to the launching edge. On the same settling run at ss the error fell from 21.32 to 8.23 %. The plant's set-up was also raised to 75 ps, where the transistor run's intervals to the launching edge begin (1.30 to 2.24 periods), which gave 10.60 %, so the set-up stays at 20 ps.

**Comparison at ff after the new presets.** With the wire loads in the short decks the loop bench gave model_error_pct 8.15, 6.04 and 10.25 % at tt, ss and ff, against 14.54, 21.32 and 5.79 % in the CI run before. The previous comparison on the same three settling runs gives 8.60, 15.88 and 11.42 %, so the rise at ff comes with the settling run's new start (coarse 12, acquisition 10, tracking 32.79) and not with the TDC zero, which lowers the error at every corner. The ff figure was not analysed further. The ff settling run also took 38.97 CPU-minutes, against at most 32 in the CI run, for a reason not analysed.

**Cheaper preset decks.** The loop bench's short decks took 4.07 CPU-minutes at tt and 3.72 at ss (`make loop-blocks`, and with `CORNER=ss`), of which the ten DCO preset decks took about 2.4 and the TDC deck 1.7 at tt. A preset deck (coarse 15, acquisition 9, tracking 32 at tt) run again with a limit of 30 time steps a DCO cycle instead of 40 took the same CPU (13.8 against 14.1 s), because ngspice takes about 64 points a cycle for the CKV edges whatever the limit, and the same deck without the LO buffer and its load also took the same. A tracking fit from the mid code and code 48 alone would save a deck, but the bank is curved (174 and 188 kHz a code below and above the mid code at tt), so the fitted step would move by 4 %. An earlier window reads the tank high, because it still drifts down by about 0.03 MHz a cycle after rise 30, so rises 26 to 46 read 0.15 to 0.24 MHz above rises 30 to 50. The decks now time rises 30 to 46 and stop after 51 periods instead of 58, which still reaches rise 46 down to 3.3 GHz. The short decks then took 3.67 and 3.30 CPU-minutes at tt and ss, with the same preset codes, the preset offset 0.03 and 0.10 MHz higher, the tracking step 0.09 and 0.26 % larger, the acquisition step 0.6 and 0.8 % smaller, and the TDC step and counter delay unchanged. The TDC deck then dropped the model bench's three start dither pairs, which come after the ramp, and gave the same step to the last digit (12.0675 ps at tt and 18.0723 ps at ss), so the short decks took 3.19 and 3.05 CPU-minutes.

**Model comparison without the dither pairs.** Taking the loop bench's TDC step from the deck without the three dither pairs saved about 0.5 CPU-minutes a corner, but the model comparison reads each dither bit's start delay from the same deck, and in the clean-clone CI run of commit 2e64d42 it printed no model_error_pct at any corner ("the TDC deck gives no start delay for dither bit 0"), so row model_agreement had no figure. The deck keeps the dither pairs again.

**Loop decks side by side.** The loop bench ran its settling and check decks at once, so `signoff run -j 8` could start eleven ngspice processes on eight cores, and the phase_detector bench ran past its time-out beside it (see the TDC section). The bench now runs every deck one after another, and `signoff run -j $(nproc)` alone sets how many processes run. Its wall time at a corner is then its CPU: `signoff sim signoff/crevo.toml loop --corner tt` took 27.0 CPU-minutes (short decks 3.61, settling run 13.69, check run 9.67) in 27.2 minutes, with the loop locked, no count error, a 1.271 ps residual and model_error_pct 8.29 %. The loop bench therefore sets CI's wall time on eight cores, at about one corner's CPU after its start.

## C++ model and pushing deck

**crevo_loop hung after its first FCW.** The model bench timed out in `crevo_loop figures` after its 4 minutes, which looked like 30 s or more a FCW. The tool had in fact stopped on a mutex after the first FCW. Verilator erases a model's scopes from the thread's current context, which is the context built last, and the two loops of one FCW were destroyed in the reverse order of their construction, so the first one locked the freed context of the second. Each `CoreLoop` and `Model` now makes its own context current before it destroys its model. The figures at seven FCWs then took 3 s of CPU.

**Jitter at an integer FCW.** At FCW 30.0 the reference edge sits at the same place in the DCO period every cycle, so the TDC word stands still while the DCO phase wanders within one TDC step, and the loop corrects it only once it crosses a code. The model gives 2.43 ps rms at 30.0 on the tt plant against 0.46 to 0.65 ps at eight other FCWs. A plant run with the TDC interval offset each reference cycle by ((cycle mod 4) - 1.5)/4 of a step, with nothing subtracted in the logic, gave 0.445 ps at 30.0 and 0.46 to 0.48 ps at the other FCWs (a two-level dither of a quarter step each way gave 0.708 ps), because the pattern sits at 30 MHz, far above the loop bandwidth. The TDC's start dither is built that way.

**Pushing deck with every block running.** The first pushing deck ran the tank drive, CKV buffer, divider, LO buffer, retime, counter and TDC together for 220 ns and saved every node. It used 12 CPU-minutes and 1.3 GB before it was stopped. The deck was split in two. The output deck keeps the continuous tank drive for the CKV buffer, divider and LO buffer, and the TDC deck sends CKV in short bursts after each FREF edge, so the TDC idles between pairs, and both decks save only the vectors that are measured.

**Retime flops ignored CKV bursts from a kit buffer.** A `sg13g2_buf_4` driving the retime and counter clocks gave CKV edges of about 60 ps that peaked at 1.08 V, and CKR stayed high through the whole run. A second try with pulses 25 ps short of half a period left CKR stuck as well, because the static flops' falling transitions need the whole phase. The deck now drives CKV with the counter bench's 4 um and 16 um inverters at 50 % duty.

**TDC figures depend on the time step.** With a 40 ps time step the TDC deck gave 92.6 ps/V for the interval and -150 %/V for the step, against 144.5 ps/V and -76.9 %/V with 10 ps and 145.7 ps/V and -79.6 %/V with 20 ps. The deck runs at 20 ps.

**Reference buffer read 274 ps/V.** The first output deck took one ripple period after 10 ns, while the reference buffer's self-bias was still settling, and the drift in FREF's delay leaked into the fit. The deck now waits 30 ns, takes two ripple periods and fits a linear drift beside the supply, which gave 72 ps/V at tt.

**CKV buffer idle at ss on a 0.2 V drive.** The output deck first drove the tank nodes with 0.2 V a side, as the LO buffer bench does, and at ss the CKV buffer gave two edges in 230 ns. The deck now drives 0.4 V a side, as the phase detector sweep does, which is closer to the tank's own swing.

**TDC zero taken from CKR instead of its launching CKV edge.** The plant reads the TDC from FREF to the CKV edge that launches CKR, and the model bench gave it the TDC deck's zero, which is an interval from FREF to CKR. At ss, where the retime flop takes about twice as long, the model's TDC then read below code zero for part of each period, and the cold start failed at six of nine FCWs. The bench now takes the retime flop's delay from the pushing bench's TDC deck (99.8 ps at tt, 70.5 ps at ff) out of the zero. At ss the same deck now gives 114.5 ps (see the model bench at ss below).

**Model against the settling run.** The first comparison started the model's DCO at a random phase and ran its FREF edges on the ideal clock, and gave 37.4 % at tt. The transistor run's response was 0.2045 cycle at alignment against 0.162 in the model, one TDC step apart, and it moved a cycle later. Starting the model's DCO where the transistor run's FREF meets CKV gave 23.3 %. The reference buffer in the settling run is still settling and its FREF edges come 4, 3 and 2.7 ps early in the first cycles and 21.8 ps early by the end, which the loop follows. With those edges fed to the model as reference delays the comparison gives 15.4 %.

**Model bench over its time.** With the pushing decks in, the model bench took 4.3 to 4.9 minutes of wall time at tt and ff on two cores, over its 4-minute time-out, and a first tt run was cut off. Its time is now 7 minutes.

**Kit-buffer CKV in the settling run at ss.** With pass-gate retime masters, the settling run at ss still ended unlocked with the tracking code on its rail (edge residual 23.1 ps), and CKR rose once in 40 cycles. Its behavioural CKV and CKVB came through two kit buf_4 cells, which reached only 1.04 V at ss into the retime clock load, and the pass gates need both clocks rail to rail and aligned. The behavioural DCO now drives the transistor ckv_buffer with tank voltages, and the run locks at ss with a 1.00 ps residual. The ckv_buffer added 4.7 CPU-minutes to the settling run at ss.

**Check run at ss with the smaller DCO tail.** After the DCO's tail went from 4 to 1.7 mA for the supply pushing, the loop bench at ss (`signoff sim signoff/crevo.toml loop --corner ss`) settled and locked in its settling run (1.36 ps edge residual), but in the check run, with the transistor DCO driving the ckv_buffer, CKR rose once, 3.4 DCO periods after the first FREF edge, and never fell again, so the bench stopped with no captures to count. CKV itself swung from 0 to 1.12 V. The same check run with the 4 mA tail had counted 8 of 8 captures right. The tank swing at ss is now smaller than the 0.4 V a side on which the ckv_buffer and the retime flops were sized, and CKVB or the synchronising flop is the likely cause, though neither was probed (the check run saves CKV and CKR only). A scratch deck of the same DCO and loads showed CKV peaking at 0.91 V and CKVB at 0.68 V at ss, so the ckv_buffer was given a preamplifier (see the CKV buffer entries under the DCO core). With it the check run at ss counted 8 of 8 captures right, with CKV from −0.05 to 1.20 V at 48 % duty (`signoff sim signoff/crevo.toml loop --corner ss` on commit 9ee0d41).

**Loop deck's operating point with the new CKV buffer.** The first loop run at ss with the preamplified buffer stopped at the check run's operating point ("Transient op failed, timestep too small"), after gmin and source stepping failed. Every buffer tried whose stage widths differed from the first cut failed there, even a plain inverter chain, while the first cut converged in 10 CPU-seconds. Each DC-coupled inverter sits at its trip point with a DC gain of about ten, and small differences of threshold with width make the chain's DC solution very steep. A 20 kOhm resistor across each of the second and third stages limits their DC gain, and the operating point now converges in 10 CPU-seconds.

**First correction judged while the DCO still settles (open).** With the preamplified CKV buffer the check run gives correction_sign 0 at tt and ss (`signoff sim signoff/crevo.toml loop --corner tt`, ss likewise, on commit d0ad25b), where the first buffer gave 1 at tt. At both corners the transistor DCO starts about 3.5 MHz below FCW times 120 MHz and rises by about 2 MHz over the first three reference cycles at a fixed tracking code, as it did with the first buffer. The loop raises the tracking code by 9 to 10 codes at the first correction and the phase error turns, but one cycle later than before (cycle 5 against cycle 4 at tt), so it is still growing three cycles after the correction, where the bench judges the sign. The settling run's comparison also moved from 18.73 to 20.12 % at tt. Neither was analysed further.

**Model bench at ss.** The pushing bench's TDC deck at ss read FREF to CKR over 2.83 to 3.80 DCO periods. The synchronising master was still being written at the CKV edge, and its slave left sync near half supply into the CKV-low phase, so CKR launched one or two edges late depending on the ripple. With the faster retime flops a scratch run of the same deck gave a steady 2.76 periods, one edge later than the deck aims for, because FREF behind the deck's kit inv_2 rose in about 150 ps into the retime and TDC inputs and came only 110 ps ahead of the first CKV edge. With an inv_8 standing in for the reference buffer's 12u/18u output stage, FREF lands 154 ps ahead, and the deck reads FREF to CKR as 535.9 ps at ss (1.93 periods), with CKR 114.5 ps after its launching edge (`signoff sim signoff/crevo.toml model --corner ss` on commit 3007ce9). That run still gave no jitter or lock figures, because the deck's step read 30.73 ps and -6208 %/V and every ripple run of the model lost lock. At ss the previous pair's falling stop edge passes stage 20 just after the next stop edge leaves stage 0, and the deck took it for the stop. Each edge at stage 20 is now matched in direction to its own edge at stage 0. On the same waves this gives 15.40 ps and -170.7 %/V at ss, and it leaves the tt and ff figures of the earlier runs as they were.

**Crossings run of the TDC in its samples.** The first crossings target ran the tdc bench with its 8 mismatch samples at each crossing, 36 runs where four were meant. It now passes `--samples 0`.

**Coarser time step in the DCO pushing deck.** To cut CPU, the pushing deck was run with 30 time steps a DCO cycle instead of 40, and with KLU (model bench at tt). Its four runs took 4.91 CPU-minutes against 5.53, but the phase residual of the fit rose from 0.079 to 0.145 mcycle rms and the figures moved by up to 0.8 MHz/V (total -2.82 against -2.98, core -4.52 against -5.17, drivers -0.41 against +0.36), so the deck keeps 40 steps.

**Ripple figure with the TDC interval pushing lowered.** Before a cancellation of the TDC's start path was drawn, crevo_chip was run on the model parameters of the model bench at tt, ss and ff (`signoff sim signoff/crevo.toml model --corner tt`, ss and ff likewise, on commit be7835e, which gave 4.61, 7.59 and 6.51 ps pp) with the pushing figures changed by hand in model.params. No interval pushing meets the 3 ps row at all three corners. With the interval pushing at zero, the row read 6.09, 10.97 and 5.68 ps pp, and with the interval pushing set against the CKV buffer's (net zero at the TDC input) it read 4.31, 7.69 and 6.51 ps pp. The figure does not follow the size of the pushing. With every pushing figure scaled by 0.1 it read 4.64, 10.52 and 2.39 ps pp, and with 0.01 it read 2.49, 3.04 and 2.60 ps pp. With every other figure at zero, 1 ps/V of interval pushing alone gave 2.48 ps pp at tt and 3.22 ps pp at ss, and 0.01 ps/V alone gave 1.60 ps pp at tt. The two noiseless runs that the figure compares each hold the loop's own limit cycle within a TDC step. Once the ripple moves one TDC code, the rippled run follows a different cycle, and the peak-to-peak difference is then set by those cycles. The start path was therefore left as it is, and the row needs a different measurement or a finer loop before a circuit can meet it.

**Ripple-synchronous part of the difference.** To find what the pushing itself adds, a copy of crevo_chip that is not in the repository folded each FCW's difference over the 10 MHz ripple period (48 bins of 2^15 cycles) and gave the peak-to-peak of the mean. On the bench's parameters this part is 0.55 to 1.17 ps pp at tt, 0.44 to 1.12 ps at ss and 0.68 to 1.17 ps at ff. With the model's noise on in both runs from one seed, the DCO's pushing alone gives 0.94 ps at tt, the output path's -12.2 ps/V gives 0.49 ps at tt, and the TDC input's net +94 ps/V gives 0.09 to 0.31 ps at ss (0.71 ps at FCW 30.25, whose 4-cycle pattern aliases into the fold). Without noise the DCO's pushing alone gives 1.18 to 1.33 ps at ff. With the TDC interval pushing at zero and noise on, the part rose to 1.48 to 1.94 ps at tt and 1.20 to 1.30 ps at ff, because the CKV buffer's pushing is then left alone. At ff the step's pushing of -92 %/V alone gave 6.81 ps pp at FCW 30.084 in the bench's figure and 0.66 to 1.21 ps in the fold. The peak-to-peak of the same difference with noise on does not follow the pushing either. It read 5.65 and 9.62 ps pp at tt and ss on the bench's parameters, and 3.15 and 4.47 ps pp with every pushing figure scaled by 0.01. At ss the step's -139 %/V is the largest TDC term in the fold, 0.53 to 1.66 ps alone with noise on.

**Ripple figure taken from its tones.** The peak-to-peak of the whole difference (above) is set by the two noiseless runs drifting onto different limit cycles, which the ripple starts but does not set, so the figure read 1.60 ps pp at tt for 0.01 ps/V of interval pushing alone. crevo_chip now takes the difference apart into its tones at the ripple (and its harmonic) moved by the fractional frequency and the reference, and twice the sum of their amplitudes is the figure. On the model bench's parameter files of commit ff5b9e3 (model runs at tt, ss and ff, 2^17-cycle records) it gave 2.10, 3.36 and 2.83 ps pp at FCW 30.1, 30.084 and 30.084, against 6.4 to 8.6 ps pp for the whole difference. At ss the largest tone is the 80 kHz beat of the ripple against the 30.084 fraction, 1.36 ps, and it stays 1.27 ps with a record four times shorter, so it is not noise in the bin. With the TDC step's pushing set to zero in the parameter file it falls to 0.135 ps and the figure to 0.94 ps pp, while the interval pushing lowered by the flops' acceptance (408 to 317 ps/V) leaves it at 3.21 ps pp. The step pushes by -139 %/V at ss because both lines' stage delays push alike, so the step's share of the fraction moves with the ripple and multiplies the fractional sawtooth. Meeting the row at ss needed vernier lines whose delay difference does not push with VDD at 10 MHz, and the filtered line rail (section TDC, retime and counter) is the fix kept.

**TDC noise from stages held at their trip point.** A first version of the TDC noise deck held each stage's input at DC where its output sat at 30 to 70 % of VDD, integrated the output noise of .noise from 100 kHz to 100 GHz and divided it by the edge's slew rate. At tt it gave 0.33 and 0.31 ps a stage on the start line (rising and falling edges) and 0.13 and 0.14 ps on the stop line, and 2.25 ps for an interval that reads code 30. A stage held at its trip point amplifies its own noise with its whole DC gain (about 20), which a passing edge does only for its transition, and the integral followed both ends of the band, with flicker up to about 100 MHz and a flat tail above 100 GHz from the kit's series resistances. The deck now holds each stage's input and output at points of an edge run, as the dco_noise bench holds the tank, and takes kT/C at the start of the edge plus the short-circuit noise current charged onto the node up to its mid-supply crossing. At tt this gives 0.17 and 0.13 ps a stage on the start line and 0.08 and 0.06 ps on the stop line, of which the flicker excess at 1 MHz makes 3 to 13 % of the variance.

**Shorter DCO band-point runs.** To cut the model bench's CPU, the five DCO band-point decks were run for 40 periods with the frequency taken over rises 20 to 35, against 60 periods and rises 30 to 50, on the tt netlist of the model bench. The five decks took about 25 CPU-seconds less. Every point read 0.4 to 0.9 MHz higher, because the tank still settles over the earlier window, while the tracking and acquisition gains stayed within 0.1 MHz. crevo_chip on the bench's tt parameters with only those points changed gave dj_pp_ps 1.60 against 1.85 ps, lock_time_us 13.67 against 13.88 and bw_khz 786.4 against 781.4. The supply jitter moved by 8 % of its limit for a saving of about 4 % of the bench's CPU, so the decks keep 60 periods.

**TDC step pushing behind the filtered rail.** The pushing deck fits one slope of the step against VDD over ten pairs 3 ns apart, a third of the ripple period around its rising zero crossing. The TDC's filtered rail lags the ripple by about 65° at 10 MHz, and its start from the .ic carries a small transient of the ripple through the same window, so that slope no longer measures the step's modulation. At ss the deck gave +28.4 %/V, where the DC pushing of about -180 %/V and the pole predict about 77 %/V lagging by 65°, whose in-phase part is about -33 %/V. crevo_chip on the ss parameter file of `signoff sim signoff/crevo.toml model --corner ss`, with only that figure changed, gave 2.72 ps pp at 0 %/V, 1.98 at -33, 2.69 at -77, 3.31 at +77 and 3.32 at -139 %/V, against 2.858 ps pp at +28.4. The row holds at ss for each of these values except the two largest, but the deck needs an in-phase and quadrature fit over a whole ripple period, and the model the phase of the step's pushing, before the figure can be trusted to 0.1 ps.

**Pushing deck over a whole ripple period.** The TDC pushing deck now sends twelve pairs at 120 MHz, which cover one ripple period and draw the loop's current from the line rail, and it fits the step and the interval to a cosine and a sine at 10 MHz. The model delays each by its fitted lag. At ss the first such run missed FREF at the synchronising flop for the two pairs at the ripple's trough, where FREF came 0.55 of a DCO period ahead of the first CKV edge of its burst, so CKR came one edge later and the step of those pairs read 8 % long. The bursts then started 0.7 of a period after FREF, and every pair launched on the same edge (they have since gained four lead edges, see Pushing deck's CKV bursts at ss). `signoff sim signoff/crevo.toml model --corner ss` then gave a step pushing of -49.9 %/V lagging the ripple by 64.0°, close to the rail filter's 63° at 10 MHz, and an interval pushing of 278.0 ps/V lagging by 15.7°. The in-phase fits alone read -21.9 %/V and 267.6 ps/V. Row supply_jitter read 2.42 ps pp at ss against 2.88 with the in-phase slope. The deck's TDC run takes 5.5 CPU-minutes at ss against 2.3 for the shorter one.

**Supply jitter at tt on the fit with its lag.** In the clean-clone CI run of commit 75f496d the whole-period fit gave the step -47.8 %/V lagging by 64.1° at tt, -49.9 %/V lagging by 64.0° at ss and +27.7 %/V leading by 44.8° at ff, where the in-phase slope of the shorter deck had read +18.7 %/V at tt. Row supply_jitter read 2.9956, 2.42 and 2.25 ps pp at tt, ss and ff, so tt now sits 0.004 ps inside its 3 ps limit at FCW 30.084, against 1.74 ps pp before. The row is met at every corner, but at tt with no margin, and the step's pushing behind the rail is what a TDC change would have to lower first.

**Cheaper model bench decks that were not kept.** To cut the model bench's CPU, several changes were tried on hand-run copies of its decks. A save list of only the vectors that the TDC deck reads left its CPU where it was (290 against 305 CPU-seconds on a loaded machine, most of it from the shorter tail that was kept), because ngspice steps that deck at its 13.8 ps maximum step almost throughout (11072 time points over 143.7 ns). A 60 ps maximum step in the pushing TDC deck's settling run did not lower its CPU either, since the CKV bursts set its time step there. KLU in the DCO pushing decks at ss gave no gain. The DCO pushing fit, taken on the waves of the base runs over a shorter window, gave -5.02 MHz/V at tt for 85 ns against -5.03 for the whole 105 ns, but -1.00 to -1.57 MHz/V at ss against -2.17, because the offset term then no longer separates from the ripple's sine, so the runs keep one whole ripple period.

**One lost lock withheld every loop figure.** On the copy with the VBP decoupling fault at ff, one supply ripple run of crevo_chip lost lock at FCW 30.084, and crevo_chip then gave no lock time, jitter or ripple figure at all. The model bench stopped with exit 1 on the missing figures, so the fault's row dco_push, which had read -465.7 MHz/V, had no value at ff, and the faults check of the clean-clone CI run of commit 5abd3bb found no row that went from pass to fail. crevo_chip now withholds only the figures whose own runs failed (lock time and random jitter, the ripple's jitter, the reference spur), and the bench names them and prints the rest. On the same faulted ff parameters it gives every figure but dj_pp_ps, and a faulted copy run at tt, ss and ff gave dco_push -360.8, -221.8 and -465.7 MHz/V with no stop (commit 7c659f2, `signoff run` of that one fault, stopped after its three model runs).

**Pushing deck's CKV bursts at ss.** The TDC pushing deck gave the stop path less the start path 322.1, 275.4 and 203.2 ps/V at tt, ss and ff (model bench runs of commit 3d1b200), and the model took these. A second deck, of the tdc with the CKR slave alone and its data set ahead of CKV, which is not in the project, had given 355, 524 and 229 ps/V, so the two methods parted by a factor of 1.9 at ss. Split by part at ss (`pushing_parts.py`'s path deck on commit e273a4d), the pushing deck's start path pushed by -1032 ps/V and its stop mux by -237 ps/V, as in that deck (-1033 and -235 ps/V), but its CKR slave by -481 ps/V against -204.

The pushing deck started each CKV burst at the edge that takes FREF. In that deck at ss with a DC supply of 1.12 V, the first edge of a burst came through the CKV drivers 14 ps later than the burst's later edges and stayed high 125.6 ps, where a running CKV stays high 152 ps. The synchronising flop's slave therefore closed 6.6 ps after sync crossed half supply, the CKR master wrote its output after the next edge, and CKR launched one edge late. At 1.16 V the master wrote 58 ps ahead of the launching edge. Under the ripple the CKR flop's delay thus followed the supply through the master's write (its output 6 to 58 ps ahead of the launching edge, CKR 110.6 to 133.8 ps after it), which the running DCO does not do.

With four CKV edges ahead of each rising FREF edge, the same DC run at 1.12 V gives the master's output 40.3 ps ahead of the launching edge, as a deck with CKV running does (40.5 ps), and the interval read 336.6, 610.5 and 154.1 ps/V at tt, ss and ff. A check deck with CKV running, FREF half high through copies of the reference buffer's last two inverters, and the rippled run taken less one without ripple gave 302.7, 564.2 and 228.5 ps/V on the same netlists. The stop path and the CKR flop agreed within 7 % at every corner, and the start path within 6.3 % at tt and 3.7 % at ss, but at ff it read -317 ps/V against -396. Its FREF came through kit inverters (an inv_2, then an inv_8), whose edge sets the start replica's delay. With FREF through the same copies of the reference buffer's inverters, and CKV 0.6 of a period after FREF at the source so that FREF still reaches the synchronising flop about 0.7 of a period ahead of its edge, the pushing deck reads 300.9, 570.5 and 195.8 ps/V at tt, ss and ff. That is 0.6 and 1.1 % from the check deck at tt and ss and 14 % below it at ff, where the start path's whole swing over the ripple is about 15 ps. At ff both decks move with their 20 ps maximum time step. At 10 ps they read 184.4 and 194.0 ps/V, and the step 18.2 and 20.2 %/V against 40.7 and 36.1 at 20 ps. They were not run at 10 ps at tt or ss. The step's fits agree within 13 % and 6° at tt and ff and lie 43° apart in phase at ss.

With the reference buffer's inverters the deck's operating point at ff fails ("Transient op failed") at some levels of the rail's .ic and converges at others. It converges at the level that the deck's own settling run gives, 1.2326 V, and failed at 1.2329 V, the level that a run with FREF half high gave. With the kit inverters it converged at every level tried. itl1, gminsteps, srcsteps, a .nodeset and rshunt did not clear the failing level. FREF therefore stays 1.5 ns high, and a change to the deck or the netlist can stop the model bench at ff until this is mended.

Rows tdc_push_agreement (ss) and supply_jitter hold, and tdc_push_ff and tdc_step_push_ss stay in the pending list. Row supply_jitter reads 2.087, 1.344 and 2.763 ps pp at tt, ss and ff, against 2.139, 2.049 and 2.653 before (`signoff sim signoff/crevo.toml model --corner tt`, ss and ff likewise, on commit bbbc541).

## CI

**CI past its 120 minutes.** The landing run of the commits after 2e64d42 did not finish within CI's 7200 s. Its output shows that the model bench at tt ran past its 20-minute time-out beside the other benches, which the same bench had met here in 13 to 15 CPU-minutes. The same tree had taken 6142 s and 438.8 CPU-minutes in a clean-clone run here. Each bench's time-out is now about twice its CPU, the ramp takes half a step (19.5, 16.3 and 26.8 CPU-minutes at tt, ss and ff against 28.8, 21.5 and 40.4), and the phase detector sweep takes 6 ps steps with 4 ps near the counter's switch (12.2, 11.1 and 17.2 against 18.5 at tt, 12.3 and 19.4), while the pushing deck over a whole ripple period added about 3 CPU-minutes to every model bench run. The clean-clone run of commit 75f496d then took 4937 s and 397.4 CPU-minutes. Its faults group took 1737 s, because signoff gives each of the three faults two of the 8 cores, so the VBP fault runs the model bench at tt and ss and then at ff.

**CI past its 7200 s on slower machines.** The landing run of commit 5d5ed39 did not finish within CI's 7200 s, and was still in the spec group when it stopped. In the clean-clone run of commit af22b36, on a machine whose decks ran about 1.8 times slower than in the run of commit 431e2c2 (the tdc bench took 8.0 to 8.9 minutes a run against about 4.2), the spec group alone took 6044 s. There the loop bench at ff ran its decks in series for 84.1 minutes and started 16 minutes in, and the VBP fault then reran the whole model bench, 35 to 39 CPU-minutes a corner, at tt and ss and then at ff. Two cheaper time steps were tried first on the tdc bench's deck at tt, run by hand with `ngspice -b` on that run's deck. A 27.6 ps maximum step instead of 13.8 ps read a step of 12.2 ps against 12.5 ps, in 380 s against 542 s. No maximum step, with trtol 1, read 12.71 ps and a 550 ps range in 566 s. So the TDC decks keep 13.8 ps. Saving only the 67 vectors that the deck reads took 585 s against 597 s. The fix keeps every deck as it was. Row dco_push moved to a dco_push bench that runs the model bench's two DCO pushing decks, so the VBP fault reruns those alone. On a patched copy the bench gave -360.80, -221.75 and -465.67 MHz/V at tt, ss and ff, as the model bench did in the CI run of commit 431e2c2, and -4.82 MHz/V at tt unpatched (`signoff sim signoff/crevo.toml dco_push`). The loop's check run got a sign-off slot of its own (bench loop_check), beside the settling run, and a deck that two benches of one sign-off run both run is run once and copied (`benches/loop/shared_decks.py`): the short TDC deck of the model and loop benches, the DCO noise and pushing decks, and the loop's short and check decks. In the first clean-clone run with them no deck was shared, because signoff heads each bench's netlist with a comment that names the bench, so the netlists' contents differed; the key now leaves whole-line comments out. The clean-clone run of commit 1e7f72c then gave every figure of the run of commit af22b36 and caught the three faults, in 8343 s and 788.6 CPU-minutes, still past CI's 7200 s on that machine, whose tdc bench took 9.6 to 10.1 minutes a run: the spec group took 7015 s, ended by the ramp at ff, which started after the model benches had ended, and the faults group 1076 s. The commit after it starts the ramp at ff first among the project's benches and the dco_push bench before the model bench comes to its pushing decks.

**CI past its 7200 s in the faults group.** The landing run of commit 454d44b, whose ramp at ff started first among the project's benches, printed its spec and goals groups and was stopped in the faults group. Three cuts were tried. Nine pairs instead of twelve in the short TDC deck, 69 ps apart, read steps of 12.45, 18.69 and 8.333 ps at tt, ss and ff against 12.50, 18.63 and 8.403 ps, but its settled rail moved by 22 mV at ff, because the third rail sample, taken after a second pair at 319 ps instead of 300 ps, moved by 0.2 mV and the extrapolation over three samples one cycle apart magnifies that. With the first two pairs kept at 250 and 300 ps the rail matched again, and the steps read 12.58, 18.35 and 8.375 ps. The loop bench at ss then gave model_error_pct 28.3 % against a limit of 20. Recomputed by hand on that settling run, with the DCO points read back from its plant file, the comparison gave 32.7 % with the nine-pair step and 13.6 % with the twelve-pair step, and the zero offset alone changed nothing, so the comparison follows the fitted step closely and the deck keeps its twelve pairs. The tdc bench's deck now settles its rail with the 40 ps maximum step of the model bench's copy. Its samples before the fourth pair then equal that copy's, and the bench read the same step and range as before at tt, ss and ff (`signoff sim signoff/crevo.toml tdc --corner tt`, and ss and ff, on commit 8637652) in 446 to 473 s a run with three runs at once, where the earlier deck took 519 s at tt with eight. The settling run of the loop bench now stops after 32 reference cycles, since the lock flag rose 18.6 to 21.6 cycles after release at every corner. The settling runs of the clean-clone CI run of commit 1e7f72c, cut at that length, gave residuals of 1.49, 2.49 and 1.53 ps and model_error_pct 4.72, 9.25 and 13.22 % at tt, ss and ff, against 0.955, 1.794 and 1.121 ps and 4.89, 9.83 and 13.05 % over 40 cycles. An earlier try at 30 cycles had put the end of the settling into the last ten cycles (see the entry Shorter settling run, section Loop). An estimate that starts the benches in signoff's order on eight slots, with that run's minutes less the two cuts above, put the spec group at about 97 minutes with the ramp at ff, the phase detector sweep and the ramp at tt and ss first among the project's benches, against about 113 with the earlier order, so they now lead. In that run the model bench at ff and the phase detector bench at ff had also come within 4 minutes of their 45-minute time-outs, which are now 90. The clean-clone CI run of commit ec4a2bf then took 6647 s and 700.9 CPU-minutes, with the spec group in 5538 s against 7015 s in the run of commit 1e7f72c and the faults group in 834 s. The settling run gave the figures of the cut runs above, and every other figure was as before. Its unchanged decks ran at about the speed of that run's (the ramp at ff took 59.3 minutes against 62.3, the model bench 36.7 to 41.8 CPU-minutes a corner against 38.9 to 41.9), so the order gave most of the gain, while the tdc bench's runs took 7.1 to 8.5 minutes against 9.6 to 10.1. From about minute 77 of its spec group only four of the eight cores were busy, on the ramp at tt and ss, the phase detector at ff and the loop bench's check run at ff, and fewer from minute 86. The loop_check bench waited for the loop bench's check runs and took their files at every corner.

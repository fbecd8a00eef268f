Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the
specification and the plan only, worked concrete cases by hand and with a
phase-domain model of the loop, and ran no circuit simulation. Each finding
below is a case that failed on the plan as first written. The plan was changed
for every one of them, and no limit was eased. The last column names the
sign-off row or bench that now covers the case. A row still listed in
``signoff/pending`` covers a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the phase error written as R_R - R_V - eps, a DCO 0.15 cycle
       behind at FCW 30.0 read as -0.15 cycle, so the loop slowed the DCO
       further and never locked.
     - blocker
     - The detector computes R_R - R_V + eps, with eps the delay from FREF
       to CKR in DCO cycles.
     - ``loop.correction_sign`` (row lock_sign) from the waveform of the
       transistor loop, and the behavioural loop test in ``tests/logic``.
       The logic bench case fref_delay (row logic_bench), where a 0.1-cycle
       FREF delay must lower the phase error by 0.1 cycle.
   * - R2
     - Counter and retime flop on the same rising CKV edge, so the capture
       sampled a Johnson bit while it changed and the count differed
       between bits at ss and 3.68 GHz.
     - major
     - The counter is clocked on the falling CKV edge, so every captured bit
       has been stable for about half a DCO period.
     - ``loop.count_errors`` (row lock_count), and the counter bench at
       3.68 GHz (row counter_count).
   * - R3
     - Normalising the TDC by the distance between edges needed FREF to walk
       across CKV. With the DCO parked at 3.600 GHz and FCW 30.1 every sample
       read a half period of 120 ps against 138.9 ps, a gain error of
       -13.6 %.
     - major
     - The TDC is a start-stop vernier from FREF to CKR, and its CAL input
       selects CKR to CKR2, exactly one DCO period.
     - ``tdc.step_ps`` and ``tdc.range_ps`` at every corner. The TDC_CAL
       state of the sequencer, with logic bench cases cold_start and
       tdc_period_* (row logic_bench).
   * - R4
     - A divider DC-coupled to the tank sat at one NMOS V_GS of common mode
       (about 0.54 V at ss), which left its tail no headroom.
     - major
     - The divider is AC-coupled through cap_cmim with an rppd bias near
       0.8 V, and the coupling counts in the tank's fixed load.
     - The divider bench at 3.68 GHz (row divider_toggle), and the dco
       bench, which loads the tank with the divider input.
   * - R5
     - In the 750 kHz gear a 48-cycle transistor run covers only 0.75/wn.
       At ss with a 20 ps TDC step the lock flag came late or never, and
       never with a preset 50 kHz off.
     - major
     - The transistor run stays in the first tracking gear, which flags
       lock near cycle 30 with presets up to 1 MHz off. The gear was first
       alpha = 2^-2, rho = 2^-6, and is now alpha = 2^-3, rho = 2^-8
       (finding L4).
     - ``loop.locked`` (rows lock_typical and lock) and
       ``loop.residual_ps`` (row lock_residual).
   * - R6
     - Gain calibration from one open-loop step took K_DCO from one drift.
       A +15 MHz band residual made K_DCO 3.3 times too large, and a -10 MHz
       residual reversed the loop's sign.
     - blocker
     - The drift is measured at tracking codes 16 and 48, and K_DCO comes
       from the difference, so the residual cancels.
     - Logic bench case cold_start (row logic_bench), with a band residual
       of +14.2 MHz and the DCO gain checked against the plant. Row
       bandwidth is pending on the model bench.
   * - R7
     - The band search raised ERROR only above a 60 MHz residual. With the
       top band at 3.64 GHz and FCW 30.67 a 40.4 MHz residual passed, the
       acquisition bank could not reach it, and the sequencer hung.
     - major
     - ERROR when the search ends on code 0 or 31 still pointing outward,
       or when the residual exceeds the acquisition headroom on its side.
       ACQUIRE times out after 10 us.
     - Logic bench cases calibration_fails_low, calibration_fails_high,
       acquisition_headroom and lock_timeout (row logic_bench).
   * - R8
     - A FCW step above about 1.3 MHz at the DCO held the phase error above
       1/4 cycle for more than 4 cycles and dropped the lock flag.
     - major
     - The FCW change is fed forward into the tuning word in the cycle in
       which R_R takes the new FCW.
     - Logic bench case fcw_steps (row logic_bench).
   * - R9
     - The CPU budget counted one run, while the loop bench repeats the
       block decks, mismatch and faults add runs, and a free-running TDC
       line held the time step near 1 to 3 ps.
     - blocker
     - One edge pair per reference cycle in the TDC, short block decks
       inside the loop bench, long sweeps as make targets, and a CI budget
       of 240 CPU-minutes, since cut to 180 (finding L8).
     - The loop bench prints its CPU time per reference cycle
       (``loop.cpu_s_per_cycle``), and ``.ci/run`` prints its own duration
       and CPU time.
   * - R10
     - A single-ended reference buffer on a 1 V pp sine moved its edge by
       53 ps pp under the 10 MHz ripple, which alone took the supply jitter
       to 6.8 ps pp against 3 ps.
     - major
     - The reference buffer slices the crystal sine against its own mean,
       and the pushing deck measures ref_buffer, ckv_buffer and TDC against
       VDD.
     - The ref_buffer bench (row fref_push). Row supply_jitter is pending
       until the model exists.
   * - R11
     - Thirty-two samples span 31 intervals, so the step rule allowed a range
       of 282 ps at ff against 290 ps.
     - major
     - Forty stages (39 intervals) with a typical step near 12.5 ps.
     - ``tdc.step_ps`` and ``tdc.range_ps`` at every corner, plain and with
       8 mismatch samples.

Second review
-------------

A second reading of the plan against the specification gave the cases below.
Nothing was simulated for them, and none could be yet, because each rests on a
part that is not built (sequencer, band search, calibrations, C++ model or the
drawn core). Each holds for the plan as written, so each stands as an item in
``signoff/pending`` that carries the rule into the part when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Locked at FCW 29.5 and moved to 30.5, both legal. The 120 MHz change
       exceeds the tracking bank, ACQUIRE moves only the acquisition bank
       (about 30 MHz each way), it rests at a rail, and the plan raises ERROR
       instead of relocking.
     - major
     - A change past the acquisition bank's headroom goes back to the band
       search with that bank re-centred and the calibrations repeated.
     - Logic bench case fcw_beyond_tracking, 29.5 to 30.5 and back (row
       logic_bench).
   * - S2
     - Locked at -40 °C, the die warms to 105 °C. A 1 % drift of the 0.8 pF
       fixed load moves the DCO by about 7 MHz, past the tracking bank's
       range, and nothing re-centres it.
     - major
     - Near a tracking rail the acquisition bank steps one code and the
       tracking word is offset by its measured equivalent.
     - Logic bench case thermal_drift, a 10 MHz drift against the reference
       (row logic_bench).
   * - S3
     - At FCW exactly 30 the reference phase stays an integer, one TDC code
       covers a whole step and the DCO runs free inside it, which would give
       about 2.5 ps rms at the permitted phase noise.
     - major
     - Report rj_ps from time-domain model runs at the worst FCW, 30.0
       included, and add a known start-delay dither if the run misses.
     - Pending item integer_fcw_dead_zone.
   * - S4
     - At FCW 30.084 the TDC sawtooth beats with the 10 MHz supply ripple at
       80 kHz, inside the loop bandwidth, and adds about 2.1 ps pp.
     - major
     - Report dj_pp_ps at the worst FCW, fractions within the bandwidth
       of 10 MHz included.
     - Pending item ripple_beat_fcw.
   * - S5
     - CKR to CKR2 is a constant interval, so 64 samples of TDC_CAL give one
       code and the period can be wrong by a whole step (5 % at ss), which
       puts a 120 kHz sawtooth of about 4 ps rms on the output.
     - major
     - Refine the period in TRACK or dither the calibration interval, and
       check the normalisation at near-integer FCW in the model.
     - Logic bench cases tdc_period_* at fourteen FCWs, tt_plant_* at
       FCW 30.0002 and 30.0 and ss_plant_* at FCW 29.5, 30.0 and 30.5, with
       the plant's noise on and off (row logic_bench). Within 1/2048 of an
       integer FCW the period comes from the open-loop sweep in TDC_CAL.
   * - S6
     - No bench puts the extracted DCO core back in the loop, so a bank that
       adds 0.2 pF in layout can drop the top band below 3.68 GHz while
       every schematic row passes.
     - major
     - An analog configuration for dco_core, and every row rerun at ss with
       the extracted core in the loop.
     - Pending item dco_layout.

Review of the first loop
------------------------

The first transistor cut of every block and the loop bench were read at their
first landing, together with two measurements at tt: FREF swept against a
3.6 GHz CKV through the retime flop, counter and TDC (90 points), and VDD moved
by 20 mV around the DCO at mid band with each supply pin split out. The changed
plan was then read once more and worked by arithmetic (Q1 to Q5). Each case
below failed on the first cut or on the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With one retime flop, CKR followed FREF through the flop for about
       38 ps before each CKV edge and 43 ps after it, so about 80 ps of each
       278 ps period was flat in the phase detector. At FCW 30.0 the
       settling run locked into the flat part and sat on the tracking rail.
     - blocker
     - A synchronising flop ahead of the CKR flop, so CKR is a clean CKV
       edge one period after the edge that took FREF. The TDC covers the
       longer FREF to CKR interval. At ss the synchronising flop is still
       too slow (finding Q1).
     - ``loop.count_errors`` and ``loop.locked`` at FCW 30.1, where FREF
       crosses a CKV edge every ten cycles, and the phase_detector bench
       (rows pd_inl and pd_count) at every corner, both met at tt, ss and
       ff.
   * - L2
     - The TDC's codes moved in pairs at tt, so it resolved about 24.6 ps
       while the bench's regression printed 12.3 ps.
     - major
     - Both edge polarities of the lines add the same vernier difference.
       The bench takes the step as the mean width of the codes that occur
       and counts missing codes.
     - ``tdc_ramp.step_ps`` and ``tdc_ramp.missing_codes`` from the
       quarter-step ramp at every corner (rows tdc_code_width and
       tdc_missing). The ramp in the 8 mismatch samples runs outside CI
       (``make tdc-samples``) for its CPU, where one sample misses one
       code, and is listed in ``signoff/pending``.
   * - L3
     - The DCO pushed by -173 MHz/V at tt against 7 MHz/V: a tail in triode
       and varactor drivers whose high level is VDD.
     - major
     - Tail in saturation at ss, varactor drivers on a quiet rail filtered
       inside dco_core, less amplitude-to-frequency conversion.
     - ``dco_pushing.measure`` in the model bench at every corner (total,
       core and drivers, row dco_push), which feeds ``model.dj_pp_ps``
       (row supply_jitter, met at tt and ff and pending at ss on the TDC
       step's pushing).
   * - L4
     - The first gear's proportional step for the 0.15-cycle start error
       asked for the whole tracking headroom, and the integrator kept
       integrating while the word was clamped, so the code sat at its rail
       for 28 cycles and then overshot.
     - major
     - The integrator holds while the word is clamped at the rail that the
       error pushes towards, and the first gear is alpha = 2^-3,
       rho = 2^-8, whose proportional step for 0.15 cycle is 15.4 of the
       31 codes of headroom at tt (147 kHz a code) and 12.8 at ff. At ss
       (127 kHz a code) it is 17.8, just over half. Alpha = 2^-4 would keep
       it under half at ss, but the behavioural loop test then misses lock
       with presets 1 MHz off, so alpha = 2^-3 was kept.
     - The behavioural loop test in ``tests/logic`` (rail case and the
       first-step check), logic bench case integrator_hold (row
       logic_bench), and ``loop.locked`` and ``loop.residual_ps``.
   * - L5
     - The loop bench's residual was the logic's own phase error, which
       reads small inside a flat part of the phase detector.
     - major
     - The residual is taken from the FREF and CKV edges of the waveform,
       about its mean, with the logic's error printed beside it
       (``loop.phe_residual_ps``).
     - ``loop.residual_ps`` (row lock_residual).
   * - L6
     - The whole-transistor check deck's operating point failed at ff, and
       at ss the CKR2 flop missed set-up at 3.68 GHz.
     - major
     - The check deck starts from node sets, and every retime flop keeps
       set-up slack at 3.68 GHz at ss.
     - ``loop.count_errors`` at every corner and the counter bench (row
       counter_count).
   * - L7
     - The planted fault "tail decoupling returned to VSS" would not move
       the supply jitter, because the tail node is far stiffer than the
       capacitor at 10 MHz.
     - minor
     - The circuit fault that must move a model row is the bias block's
       VBP decoupling returned to VSS.
     - The patch ``tests/faults/vbp_decap_to_vss.patch`` moves the DCO's
       pushing from -5.1 to -366 MHz/V at tt, measured before the
       ckv_buffer gained its CKVB output. Its fault entry waits in
       ``signoff/pending`` until row supply_jitter is met at every corner
       without it.
   * - L8
     - CI took 168 CPU-minutes, about 85 minutes on a 2-core machine before
       the model, logic, flow and layout runs are added.
     - major
     - CI stays within 180 CPU-minutes and ``.ci/run`` prints its CPU time.
     - The CPU line that ``.ci/run`` prints.
   * - Q1
     - The synchronising flop's clock-to-output near its aperture at ss
       lands in the CKR flop's aperture at 3.68 GHz, so CKR follows FREF
       again over part of the period.
     - blocker
     - A regenerative synchronising flop whose clock-to-output near the
       aperture plus the CKR flop's set-up stays under 272 ps at ss outside
       a window much narrower than a TDC step.
     - The counter bench (row counter_count) and ``loop.count_errors`` at
       every corner, with CKV and CKVB rail to rail from the ckv_buffer and
       pass-gate masters in the retime flops, and the phase_detector bench
       (rows pd_inl and pd_count) at every corner.
   * - Q2
     - FREF to CKR now spans one to two DCO periods, which forty stages at
       the ff step cannot cover.
     - blocker
     - Sixty-six stages, with FREF entering the start line through a copy
       of CKR's launch path and four inverters ahead of the select, so that
       the highest code at 3.52 GHz at ff (63) keeps two steps to spare.
     - ``tdc.range_ps`` and ``tdc.step_ps`` at every corner, from a ramp
       that covers one to two DCO periods plus the replica's delay with two
       steps to spare, and the loop bench's TDC codes.
   * - Q3
     - A plain inverter chain in the start path pushes by about -1.6 ps/V for
       each picosecond of delay, about 0.6 ps pp of supply jitter through
       the loop.
     - major
     - The start path copies the CKR flop's slave and its load, so the
       clock-to-output and its pushing cancel.
     - The TDC interval's pushing from the model bench's pushing deck,
       which feeds row supply_jitter. It reads 327, 408 and 225 ps/V at
       tt, ss and ff and opposes the CKV buffer's, so the path from the
       tank to the deciding flops pushes by 36, 3 and 17 ps/V. The row
       is set at ss by the TDC step's own pushing, -139 %/V, whose 80 kHz
       beat against the 30.084 fraction passes the loop, and stays
       pending there.
   * - Q4
     - A filtered rail and a decoupled gate pass DC, so a pushing deck that
       steps VDD reports the wrong pushing.
     - major
     - Pushing is measured as frequency modulation under the 20 mV, 10 MHz
       ripple, with the quiet rail's pole at 150 kHz or below.
     - ``dco_pushing.measure`` in the model bench, which compares each
       rippled run with a steady one edge by edge.
   * - Q5
     - A single 48-cycle transistor run takes 72 to 86 CPU-minutes a corner.
     - major
     - The loop bench keeps the two-run form only, and CI stays within
       180 CPU-minutes.
     - The CPU figures of the loop bench and ``.ci/run``.

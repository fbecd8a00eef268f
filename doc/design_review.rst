Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the
specification and the plan only, worked concrete cases by hand and with a
phase-domain model of the loop, and ran no circuit simulation. Each finding
below is a case that failed on the plan as first written. The plan was changed
for every one of them, and no limit was eased. The last column names the
sign-off row or bench that now covers the case. A row still listed in
``signoff/pending`` is not met yet or covers a part that is not built yet.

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
       of +14.2 MHz and the DCO gain checked against the plant, and
       ``model.bw_khz`` (row bandwidth) at every corner, met with 781.4 to
       826.5 kHz in the CI run of commit 994ef11.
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
     - The ref_buffer bench (row fref_push), met with 53.6 ps/V at worst in
       the CI run of commit 994ef11, and ``model.dj_pp_ps`` (row
       supply_jitter), which the model bench feeds with the reference
       buffer's, CKV buffer's and TDC's measured pushing at each corner. That
       row is met at tt, ss and ff in the model bench runs with the filtered
       TDC rail (finding C2).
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
Nothing was simulated for them, because each rested on a part that was not
built then (sequencer, band search, calibrations, C++ model or the drawn
core). Each now names the case or row that covers it, and the drawn core
stays in ``signoff/pending``.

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
     - The TDC's start dither, and ``model.rj_ps`` (row jitter) at the worst
       of nine FCWs, 30.0 included, met at every corner in the CI run of
       commit 994ef11 (0.44, 0.54 and 0.40 ps at FCW 30.0 at tt, ss and
       ff).
   * - S4
     - At FCW 30.084 the TDC sawtooth beats with the 10 MHz supply ripple at
       80 kHz, inside the loop bandwidth, and adds about 2.1 ps pp.
     - major
     - Report dj_pp_ps at the worst FCW, fractions within the bandwidth
       of 10 MHz included.
     - ``model.dj_pp_ps`` (row supply_jitter) at the worst of nine FCWs,
       30.084 included. With the filtered TDC rail the row is met at every
       corner in the model bench runs, 2.858 ps pp at ss (findings C2 and
       D1).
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
       half-step ramp at every corner (rows tdc_code_width and
       tdc_missing). The ramp in the 8 mismatch samples runs outside CI
       (``make tdc-samples``) for its CPU, where one sample misses one
       code, and is listed in ``signoff/pending``.
   * - L3
     - The DCO pushed by -173 MHz/V at tt against 7 MHz/V: a tail in triode
       and varactor drivers whose high level is VDD.
     - major
     - Tail in saturation at ss, varactor drivers on a quiet rail filtered
       inside dco_core, less amplitude-to-frequency conversion.
     - ``dco_pushing.measure`` in the model bench at every corner (the
       total, row dco_push), which feeds ``model.dj_pp_ps`` (row
       supply_jitter, met at every corner with the filtered TDC rail). The
       split into core and drivers runs outside the bench as
       ``make pushing-split``.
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
     - The patch ``tests/faults/vbp_decap_to_vss.patch``, whose fault
       entry must fail row dco_push (row supply_jitter until that row was
       missed at ss without the fault). On a patched copy the model bench
       at ss gave a DCO pushing of -222.9 MHz/V and 44.9 ps pp against
       3 ps pp.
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
       was set at ss by the TDC step's own pushing, -139 %/V, whose 80 kHz
       beat against the 30.084 fraction passes the loop. With the filtered
       TDC rail the row is met at every corner (finding C2).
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

Review of the logic, model and corners
--------------------------------------

The design was read again once the logic, the model and the corners had
landed: the changed netlists, the benches, the model bench's parameter writer,
the sign-off configuration, CI and the pending list, with the lock transient,
phase detector and tuning-curve plots. Three cases were measured for it once
each, outside CI: the phase_detector bench at ss with the DCO at 3.52 and
3.68 GHz, the loop bench at one more channel at ss and at ff, and the DCO's
frequency modulation under the 10 MHz ripple at the band ends. Both loop
channels locked and met every loop row. The plan was then read by one more
reviewer, who worked cases by arithmetic (D1 to D4). The last column says
whether each case is now met, done, not met or open, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The model's TDC noise was a constant 1 ps rms that no deck measured,
       printed as a plain figure, and rj_ps rested on it. Stand-in pushing
       and DCO noise figures for missing benches would have given passing
       figures with a deck missing.
     - major
     - Each stage's delay jitter comes from .noise of both lines at their
       switching points, summed over the stages that an interval crosses and
       fed to the model at each corner. No stand-in remains, so a missing
       deck or figure stops the bench.
     - Met. ``model.rj_ps`` (row jitter) takes the TDC noise that the model
       bench estimates from .noise at points of each stage's edge
       (``model.tdc_noise_ps``, 1.194, 1.615 and 0.882 ps at tt, ss and
       ff), and the bench labels it an estimate. The stand-ins are removed,
       and the unit tests in ``tests/unit/test_model_bench.py`` stop the
       bench on a missing deck, module or figure.
   * - C2
     - Row supply_jitter read 3.22 ps pp at ss at FCW 30.084. The 80 kHz
       beat of the ripple against the fraction passes through the TDC step's
       pushing (-139 %/V at ss), because both lines' stages push alike. With
       that pushing at zero the figure is 0.94 ps pp.
     - major
     - The lines and their flops run from a rail filtered or regulated
       inside tdc, which cuts the step's modulation at 10 MHz by 2 or more at
       ss while the ss step stays within 20 ps.
     - Met. The rail is 166 Ohm into 380 pF at tt, and the start pair runs
       from VDD, so the start path still opposes the CKV buffer's pushing
       (E3). ``model.dj_pp_ps`` (row supply_jitter) reads 2.087, 1.344 and 2.763 ps pp
       at tt, ss and ff in the model bench runs of commit bbbc541, and
       2.75 ps pp at most with the start moved by 1 to 34 ns (E5).
       The pushing deck fits the step and the interval in phase and
       quadrature over one ripple period, and the model carries their lag.
   * - C3
     - The TDC stage flops did not regenerate. At ss about a fifth of the
       phase detector captures left the boundary stage between 20 and 80 %
       of VDD, and reading 1.2 ns later changed the code at 12 to 18 of 108
       positions, while the logic's input register samples at the falling
       FREF edge.
     - major
     - Stage flops that regenerate to a rail within 1 ns at ss, and every
       bench reads the codes at the logic's sampling instant.
     - Not met. The flops do not regenerate, and the three designs tried
       were not kept. Every TDC bench now reads the codes at the falling
       FREF edge. ``phase_detector.midrail_bits`` (row pd_midrail, 28, 40
       and 30 at tt, ss and ff) is listed in ``signoff/pending``, and the
       ramp prints ``undecided_outputs``.
   * - C4
     - At ss the phase detector's INL rose towards the low end of the range
       (18.94 ps at 3.52 GHz against 12.54 ps at 3.6 GHz), set by one
       position just after the switch, where a boundary bit read one code
       low.
     - major
     - With C3 and the codes decoded at the logic's instant, and the bench
       run at the end of the range that is worst at each corner.
     - Done. The bench sweeps at 3.52 GHz at tt and ss and at 3.68 GHz at
       ff, and ``phase_detector.inl_ps`` (row pd_inl) read 7.97, 12.86 and
       8.83 ps there in the runs before the filtered TDC rail.
   * - C5
     - The phase_detector, counter and counter-delay decks drove the
       ckv_buffer from an ideal 0.4 V-a-side sine, while the tank swings
       about 0.26 V a side at ss, so three rows were judged on a stronger
       input than the chip gives.
     - major
     - The ckv_buffer is driven through the coil's series resistance at the
       tank's own amplitude, measured in the same bench at that corner.
     - Done. The phase_detector and counter benches and the loop's
       counter-delay deck drive the ckv_buffer from a short DCO run at the
       corner (rows pd_inl, pd_count, pd_midrail and counter_count).
   * - C6
     - The records named machine folders and a work session, cited a
       harness that is not in the repository, and disagreed with each other
       (model_error_pct at tt, the phase detector at ss). S3, S4, R6 and R10
       in this table pointed at pending items that no longer existed.
     - major
     - Every figure in the README and the user guide names the project
       command and the commit it ran on. Figures from harnesses outside the
       repository are gone from both, the disagreeing figures are those of
       the CI run of commit 994ef11, and this table names what covers each
       finding.
     - Done. The records name the command and the commit or corner of
       each figure.
   * - C7
     - The phase detector's decode and measurement (rows pd_inl and
       pd_count), the loop's power (a current of the wrong sign would have
       passed the 90 mW row) and the model comparison (row
       model_agreement) had no known-answer tests.
     - major
     - Short tests with known answers, tight enough to catch a factor of 2
       and a swapped sign, with a missing or garbled input that must fail.
       The loop's power is measured by ``loopwave.supply_power``, which
       refuses a negative, missing or garbled figure.
     - Done. ``tests/unit/test_phase_detector.py``, ``test_loopwave.py``
       and ``test_agreement.py``.
   * - C8
     - ``make logic-bench`` in the test script grepped for failures = 0 and
       reset_unknowns = 0, a second judge of two sign-off rows, and ran the
       logic bench twice.
     - minor
     - The test script no longer runs it, and ``make logic-bench`` only
       runs the bench and prints its output. The logic bench runs under
       signoff alone.
     - Done. ``.ci/run`` (rows logic_bench and logic_reset), and
       ``make logic-bench`` prints the bench with no verdict.
   * - C9
     - Row fref_push missed at the crossing ss_fast_passives (297.8 ps/V
       against 100 ps/V), recorded in the crossings but not in the pending
       list.
     - minor
     - Listed. Three recorded changes did not hold the row at all four
       crossings, and the three sign-off corners meet it.
     - Listed. ``signoff/pending`` (crossing_fref_push).
   * - C10
     - CI took 219 CPU-minutes and 36 minutes on 8 cores, against 180
       CPU-minutes and the specification's 30-minute aim. Eight jobs, two of
       which run two decks each, put 11 ngspice processes on 8 cores, and
       the phase_detector bench ran past its time-out.
     - major
     - No more ngspice processes than cores, longest benches first,
       diagnostics as make targets, and cheaper short decks in the loop and
       model benches.
     - Partly. Every bench runs its decks in series,
       ``signoff run -j $(nproc)`` sets how many ngspice processes run, and
       the benches start in the order of the rows that name them, and each
       bench's time-out is about twice its CPU. The clean-clone CI run of
       commit 75f496d took 4937 s and 397.4 CPU-minutes, and
       ``signoff/pending`` keeps ci_cpu until the budget holds.
   * - D1
     - The ss step of 18.1 ps leaves 1.9 ps of margin, which allows the TDC
       rail at most about 75 mV below VDD at -139 %/V. A regulator needs at
       least 0.1 V of dropout (about 20.6 ps), and an RC filter with its pole
       at or below 5.8 MHz reads about 20.0 ps at ss.
     - major
     - An RC of rppd into MOS capacitance, sized on the TDC current and the
       step pushing measured at the rail's own level, with the lines resized
       so that the ss step stays near 19 ps with the drop.
     - Done. The rail (166 Ohm into 380 pF at tt) is sized on the measured
       TDC current, and the lines kept their sizes, since the rail settles
       only 30 to 35 mV below VDD. ``tdc.step_ps`` (row tdc_step) reads
       18.63 ps at ss (tdc bench on commit 3d1b200), and
       ``model.dj_pp_ps`` (row supply_jitter) is met.
   * - D2
     - A regenerating stage flop loads the lines. 0.15 to 0.25 fF more on a
       slow-line node uses the whole ss margin, and 0.8 fF more on a
       fast-line node gives 6.6 to 7.3 ps at ff, so 66 stages span only 435
       to 482 ps and codes saturate over part of each period.
     - major
     - Regeneration behind the flop's first stage, with the D-side input
       devices kept and the clock-side load matched, then the step re-fitted
       at every corner, the stages recounted and the dither loads
       re-trimmed.
     - Not reached, since no regenerating flop was kept (C3). The rows
       that would cover it are tdc_step, tdc_range, tdc_missing and
       pd_inl.
   * - D3
     - An operating point draws no switching current, so every bench starts
       with the filtered rail at VDD, and it settles over about 15 reference
       cycles. A bench that restarts per position reads the step about 9.5 %
       low at ss, and the check run lies wholly inside the transient.
     - major
     - ``.ic`` on the rail at its settled level, measured by a short TDC
       deck of the same bench at that corner.
     - Done. Every TDC deck settles the rail in a short run and sets it
       with ``.ic``: the tdc, tdc_ramp, phase_detector, model and loop
       benches.
   * - D4
     - CI could not reach 180 CPU-minutes. It took 219, the VBP fault reruns
       the model bench at every corner, and the drawn core adds 15 to 45,
       which makes 234 to 264 CPU-minutes, 117 to 132 minutes on 2 cores.
     - major
     - Diagnostics as make targets, cheaper short decks, a CPU table per
       bench, and the budget kept as an open item with its figure.
     - Open. ``signoff/pending`` (ci_cpu), the CPU time that ``.ci/run``
       prints, and ``make bench-cpu``, whose table from the CI run of
       commit 75f496d is in the README.

Review of the logic at mode changes
-----------------------------------

The landed logic was read for faults at register writes, limits and errors,
with each finding checked against the lines it names. M1 and M2 were also run
once on the model around the landed logic, and M6 was met while doing so.
Every case is now met in the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The lock flag was the lock detector gated by the TRACK state, and the
       detector was cleared one registered cycle into TRACK. After any
       earlier lock it read 1 for two FREF cycles on entry to TRACK with the
       loop still open, and the stored relock of 2.02 us was that false
       pulse. A copy of the logic bench showed the real relock at about
       2.83 us.
     - major
     - Lock is reported only while the loop runs after TRACK's clearing
       step, and the detector is cleared whenever enable is low or the
       sequencer leaves TRACK.
     - Met. Logic bench cases stored_relock and fcw_beyond_tracking, which
       count a lock only after the lock count of good samples in TRACK (row
       logic_bench).
   * - M2
     - Hold froze the sigma-delta, so the tracking code stayed on one of
       floor(word) and floor(word)+1 with that sample's proportional kick.
       At tt on six channels the mean DCO frequency over 512 cycles of hold
       sat 9 to 63 ppm below the locked mean.
     - major
     - The integral word is registered while the filter runs and feeds a
       running sigma-delta in hold. The sigma-delta freezes only in ERROR.
     - Met. Logic bench case hold, which checks the mean code in hold
       against the locked mean word (row logic_bench).
   * - M3
     - GAIN_CAL flagged only a span of zero or less and clamped the
       quotients. A weak or stuck tracking bit, or TDC noise on a small span,
       gave a positive span of a few thousand, and the gain clamped at five
       times its default with no ERROR.
     - major
     - ERROR with the gain cause when a span is below a quarter of nominal
       or a quotient saturates.
     - Met. Logic bench case weak_tracking_bank, which must end in ERROR
       with the gain cause (row logic_bench).
   * - M4
     - A FCW write in the cycle after a re-centring step checked its shift
       against the old code, so 14 + 1 + 1 wrapped the 4-bit acquisition
       code to 0 (and 1 - 1 - 1 to 15), a jump of about 70 MHz, loss of lock
       and about 8 us of re-centring.
     - minor
     - A FCW write is held while an acquisition step is pending.
     - Met. Logic bench cases recentre_fcw_write_14 and
       recentre_fcw_write_1 (row logic_bench).
   * - M5
     - TRACK's first step preset the tracking word from the stored value on
       every path, so after a full search a stored word of 40.5 started
       TRACK about 1.3 MHz off, and 0 or 63 about 5 MHz off against a rail.
     - minor
     - The stored word presets TRACK only on the stored path.
     - Met. Logic bench cases free_run_to_closed_loop_0.0, _40.5 and _63.0
       (row logic_bench).
   * - M6
     - The logic bench, given a case name that it did not know, ran no case
       and printed failures = 0.
     - minor
     - An unknown case name is an error that prints failures = 1 and names
       the case.
     - Met. The logic bench run with an unknown case name fails and names
       it (row logic_bench).

Defects found in use
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The DCO came within 1 MHz of its settled frequency 6.7 to 8.2 us
       after enable, after BAND began.
     - major
     - Boost copies of the VBP branch for the first microsecond.
     - Rows dco_settle and lock_time, fed the measured start.
   * - E2
     - CKR2 came two DCO periods after CKR at ss, 1.14 V and -40 °C,
       so TDC_CAL read half the period.
     - major
     - CKR2 flop with the CKR master and a skewed inverter.
     - Rows ckr2_lag_min and ckr2_lag_max, counter bench and crossings.
   * - E3
     - Supply jitter 3.10 ps pp at ss, through the TDC step's supply
       pushing.
     - major
     - 380 pF on the line rail; start pair on VDD, opposing the CKV
       buffer's pushing.
     - Row supply_jitter.
   * - E4
     - CI ran past 7200 s: the VBP fault reran the model bench at every
       corner, and the loop's check run followed its settling run.
     - major
     - Row dco_push on its own bench; decks shared within a run; the
       longest benches started first; a 32-cycle settling run.
     - CI's printed time; ci_cpu and fault_model_row pending.
   * - E5
     - The TDC pushing deck read 275 ps/V at ss, its CKV bursts beginning
       at the FREF-taking edge.
     - major
     - Lead CKV edges before each FREF edge, and reference-buffer FREF
       inverters.
     - Row tdc_push_agreement (ss), with tdc_push_ff and tdc_step_push_ss
       pending.

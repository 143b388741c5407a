Design review
=============

The plan was reviewed against the specification before design work, and a second
reading of the plan added three cases (P1 to P3). The first loop was then reviewed
(L1 to L9), and so was the plan for the logic and the model (M1 to M5). A third review
read the landed design with the drawn ring (N1 to N9; the rows below carry all nine,
and N8 is still open). A fourth review read the settled loop (Q1 to Q8); the rows below
carry Q1 to Q3, Q5 and Q8 (Q8 partly mended, the rest open), and Q4, Q6 and Q7 stand in signoff/pending until
they are built. A fifth review read the 1 MHz loop and the settled verdict (S1 to S5);
the rows below carry S3 and S4, and S1, S2 and S5 stand in signoff/pending. Each row gives
the failing case, its severity, the fix that the design carries, and the test or run
that covers it. A run named as not built yet, or a finding still open, stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss the extracted ring may run at 0.45 of the schematic, so a schematic aimed
       at 1.25 GHz misses 1.0 GHz. At ff the fastest band runs near 2.5 GHz, above what
       a static first divider cell counts.
     - blocker
     - Wire-loaded schematic aimed at 1.3 GHz at ss at the window top, a current-range
       bit for headroom, a TSPC first cell rated to the ring's highest frequency.
     - ring bench at tt, ss and ff (range_high, and f_max_ghz printed); divider bench
       at f_max at ff, held by the goal on divider.count_errors. The ring is drawn
       (layout/ring.py) and every goasc bench runs its extracted netlist: top band
       1.534, 1.165 and 1.963 GHz at tt, ss and ff (1.125 GHz at ss -40 C), and the ring
       configuration's row range_high_extracted at -40 and 125 C at every corner
       (signoff/ring.toml, worst 1.126 GHz at ss -40 C), in the clean-clone CI run of
       commit 5089ced. The divider bench measures the ring's f_max at its own corner and
       counts every modulus at 1.1 times it (row divider_count).
   * - R2
     - ss with R +12 %, C +10 %, high Icp and Kvco / f of 0.45 gave 44 to 52 degrees.
     - blocker
     - Closed-loop bandwidth 1.0 MHz, Icp from vdd across an rppd matched to the filter
       R, detector delay in every margin.
     - phase_margin row of the model bench at tt, ss and ff, over every band, ratio and
       lock point, with the half-period delay; model_agreement on the loop bench.
   * - R3
     - A 5-bit bank over 3:1 has steps of 6 to 14 % at the top, and a sign-only search
       may stop one band off.
     - serious
     - 6-bit band code, every step at most 5 %, search ends on the nearer neighbour by
       a signed count.
     - band_overlap row of the ring bench at every corner, over every adjacent pair
       including the current-range step. The search case is in the logic bench, not
       built yet.
   * - R4
     - Bias drift of 0.3 to 0.8 %/K uses the window in 5 to 12 K.
     - serious
     - Ring drift within 0.1 %/K at a fixed code, vwin flags step the band in lock.
     - Ring bench prints drift_pct_per_k at codes 16 and 48 (own row ring_drift, at
       most 0.1 %/K, at tt, ss and ff); logic bench cases logic_drift_step and
       logic_drift_fold_up (the latter a listed miss, see signoff/pending).
   * - R5
     - At ss the top band reaches 1.0 GHz only above the preset voltage, so every code
       compares slow and calibration fails although the loop would lock.
     - serious
     - At an end code still off, close the loop and accept the band if vctrl settles
       inside the vwin taps; otherwise flag failure and wait.
     - Logic bench cases logic_end_low, logic_end_high and logic_cal_fail (the ring
       model too slow for the command).
   * - R6
     - The tile is clocked during search, relock and failure.
     - serious
     - Glitch-free gate after the clk_fb tap, open only in lock.
     - The buffer carries the gate and the duty bench measures through it. The logic
       bench asserts clk_en low whenever the loop is open, in every case.
   * - R7
     - At ss the detector's flip-flops overlap up and down for about 1.1 ns, so 60 ps
       needs the currents matched within 5.5 %.
     - serious
     - Replica branch whose amplifier sets the up source so that up equals down at the
       present vctrl.
     - pfdcp bench, vctrl stepped over the window, at tt, ss, ff and over 20 mismatch
       samples (static_phase_error and static_phase_error_mismatch).
   * - R8
     - Modulator ripple through C2 gave 2.4 to 3.3 ps at Kvco / f of 0.45.
     - serious
     - Lower crossover, Icp x R held, C2 kept at 1.8 pF or more. When the filter was
       resized for the slow process with fast passives (N9), C2 went to 1.23 pF to keep
       the pole three times above the highest crossover. The modulator's line stays
       within its 1.5 ps budget: 1.078 ps at Kvco / f of 0.45 (model bench at ss on the
       resized filter and the stronger boost).
     - period_jitter row of the model bench at ss, with the modulator's line printed on
       its own (jitter_modulator_ps).
   * - R9
     - The plan's run times came to 245 core-minutes.
     - serious
     - Faults on short benches, a precharged sensor, a loop bench that measures only
       what it needs.
     - .ci/run prints its wall time at the end of every run.
   * - R10
     - A peak detector reads 7 dB less reduction than an average-power one.
     - serious
     - Rows judge the average-power reading, the model prints both.
     - scripts/emi.py and tests/test_emi.py (ideal triangle 15.81 / 13.30 dB average
       power and 8.28 / 5.66 dB peak detector, a tone reads 0 dB, two tones, a garbled
       edge file fails); peak_reduction rows at tt, ss and ff, with the peak-detector
       reading printed beside them.
   * - P1
     - Duty trim runs while the gate still holds clk_out static, so the sensor sees no
       clock and the search runs to an end code.
     - serious
     - Trim after lock with the gate open and STATUS.locked still low, then assert
       locked.
     - Logic bench case logic_duty_trim, whose check that the trim moves only with the
       gate open and locked low passes; its check of the trimmed duty misses (the trim's
       range, pending row of logic_bench).
   * - P2
     - The ring was measured over 0.35 to 0.85 V while the logic accepts only vctrl
       between the vwin taps (0.40 and 0.80 V, 0.38 and 0.76 V at ss), so a passing
       range_high could still leave 1.0 GHz refused.
     - serious
     - The ring bench measures between the taps computed from the supply, less 25 mV
       for comparator offset and ripple.
     - ring bench at tt, ss and ff (range_low, range_high, band_overlap). The vwin
       offset is held by the vwin_offset bench with the real bias, 20 samples at tt
       (own row vwin_offset, at most 25 mV).
   * - P3
     - After a failed calibration a small command is ramped in place with the loop
       open, and a command during a search ends on a half-searched code.
     - serious
     - In-place ramps only from confirmed lock; any other accepted RATIO write restarts
       band search from its first step.
     - Logic bench cases logic_command_in_search, logic_command_in_ramp and
       logic_cal_fail.
   * - L1
     - A miscount in one of the first cycles of the transistor check reads locked with
       no miscount, because miscounts were counted only after the last bad edge.
     - serious
     - Miscounts are counted over every logged period, independent of the lock
       window, and any miscount clears locked.
     - tests/test_lockcheck.py (13 edges, hold of 8, a miscount in period 3 gives one
       miscount and locked 0); loop bench at tt, ss and ff.
   * - L2
     - The check started off the operating point of its ratio and judged only lagging
       errors, so a pump without a working down path would pass.
     - serious
     - The settling run and the check both run at 19.9 with the moduli varying. The
       check starts from the settled vctrl and filter node at the ratio then in force
       (19.9 less the settled triangle offset, the triangle held, since the co-simulated
       logic cannot be started mid-triangle), with the reference 0.5 ns ahead for half
       the check and about 0.8 ns behind for the rest; locked needs three judged cycles
       of each sign and no wrong sign.
     - Loop bench at tt, ss and ff prints check_judged_lead, check_judged_lag,
       check_wrong_lead and check_wrong_lag.
   * - L3
     - The gate's synchroniser could power up at 1 and pass one clk_out pulse while
       clk_en is low.
     - serious
     - The synchroniser's reset is driven by clk_en, which clears it only toward
       off.
     - gate_start bench at tt, ss and ff (own row gate_stray_edges, 0 edges); the
       fault buffer_sync_reset_tied_high puts the slip back and the row catches it (2
       edges at tt).
   * - L4
     - The loop decks kept the default 10 fC charge tolerance, which moves the pump's
       zero-charge skew by about 90 ps.
     - moderate
     - The loop decks set tighter tolerances than the default: the settling run now
       chgtol=1e-15 with KLU (feedback edges within 1.5 ps of chgtol=1e-18 and
       reltol=1e-4 over a whole ss run), the pfdcp deck the pump's own.
     - Settling run at ss on the ring of the time, default tolerances against the
       pfdcp ones: residual -61.3 and -57.3 ps at the end, largest 467 and 446 ps. The
       ten-cycle transistor check keeps the default tolerances for its CPU time; make
       loop_check_tolerances ran it at both from one settled state at tt and gave the
       same verdict, counts and judged cycles (doc/crossings.md, Check tolerances).
   * - L5
     - The wire-loaded ring reached 1.213 GHz at ss 125 C and 1.004 GHz at ss -40 C,
       too little headroom for the drawn ring.
     - serious
     - The ring's diode current comes from a branch whose current falls with
       temperature, in place of the beta multiplier's; wider stage sources and narrower
       switches. The filter was recomputed from the measured Kvco / f (0.218 to 0.42)
       and stays at 28 kOhm, 42 pF and 1.8 pF (worst margin 59.9 degrees with R within
       12 % and C within 10 %). It was resized later to 34.7 kOhm, 38.4 pF and 1.23 pF
       for the crossings of the passives (N9).
     - Ring bench: top band 1.369 GHz at ss 125 C and 1.322 GHz at ss -40 C
       (range_high_cold), largest band step 4.21 %, smallest overlap 3.90 % at ss, on
       the wire-loaded schematic before the ring was drawn. After layout: row
       range_high_extracted of signoff/ring.toml at -40 and 125 C at every corner on
       Magic's netlist (1.527 / 1.538, 1.126 / 1.166 and 1.964 / 1.960 GHz at tt, ss and
       ff), and the goasc ring bench on the extracted ring (1.125 GHz at ss -40 C,
       smallest overlap 3.38 % at ss), in the clean-clone CI run of commit 5089ced.
   * - L6
     - A 'tool:' row claimed that the divider and pump-enable benches could not run in
       CI.
     - moderate
     - Own rows in the sign-off configuration for divider.count_errors,
       cp_enable.vctrl_shift_mv and the vwin offset bench (20 samples); the tool row is
       removed.
     - Own rows divider_count, cp_enable_shift and vwin_offset in every CI run.
   * - L7
     - No lock run reached the triangle's turning points.
     - moderate
     - The model runs two whole triangle periods at every corner and asserts lock
       through the turning points.
     - Model bench at tt, ss and ff: spread runs of two whole triangle periods after
       lock, at 1.0 and 0.5 GHz, with lock asserted through the turning points and the
       largest residual printed; logic bench cases logic_end_low and logic_end_high
       (expect_judged over two periods).
   * - L8
     - The duty and divider benches took their band and frequency from a table keyed
       on the supply, and the duty bench ran out of cycles at ss -40 C.
     - moderate
     - The duty bench searches band and vctrl for 1.0 GHz from the ring's measured
       period at its corner, and the divider bench measures the ring's f_max at its
       corner and counts at 1.1 times it.
     - duty_cycle_cold (ss -40 C) and the duty and divider crossings in
       doc/crossings.md.
   * - L9
     - Static phase error under mismatch at ss -40 C reached 71.9 ps on the worst of 20
       samples.
     - serious
     - The detector's kit flops dominated (their clock-to-Q difference, 20 to 45 ps on
       the worst samples), so the detector is now two precharged flops of 2 um devices
       with a shared reset, and two of its output drivers are sized so that the pump's
       cold offset sits near 15 ps. Resizing the pump's steering pair, amplifier or up
       source had only moved the error to other corners (up to 310 ps at ss 125 C).
     - pfdcp at ss -40 C with 20 samples (signoff sim, schematic): 55.7 ps worst, 14.9 ps
       nominal; static_phase_error_cold (nominal) in CI; the crossings record.
   * - M1
     - A frequency command in lock applied as a step gave 6.2 ns of phase error and
       overshoot above the new top with the clock still valid.
     - serious
     - A write in confirmed lock is ramped in the fb_clk domain no faster than the
       triangle's slope, the triangle held at its top; a vwin flag during the ramp
       reruns the search with the output gated. With the band table (CTRL bit 3) a
       write that the table shows to leave the band is not ramped: the output is
       gated and the band comes from the table.
     - Logic bench cases logic_step_up (2.9 % up, the output never above the new
       top), logic_leave_band, logic_ramp_table (a write inside the band is still
       ramped with locked high) and logic_leave_band_table.
   * - M2
     - Search and drift steps across the fold at codes 31 and 32 land 10 to 19 % slow.
     - serious
     - Two rising searches, the half picked by one trial at code 32; drift steps stay
       inside their half, and a step across the fold reruns the search.
     - Logic bench cases logic_fold_ss_below, logic_fold_ss_above,
       logic_fold_ff_below, logic_fold_ff_above and logic_drift_fold_up (a listed miss,
       see signoff/pending), on band tables scaled to the ss and ff ring figures.
   * - M3
     - An end code accepted before the spread ran could gate and ungate the output
       every triangle period.
     - serious
     - End-code acceptance with the spread running for a whole triangle period; at an
       end code an incurable flag sets a status bit and leaves the output on.
     - Logic bench cases logic_end_low, logic_end_high and logic_end_flag, which
       run two triangle periods after lock and count gate changes.
   * - M4
     - A stopped reference froze the logic with clk_en and locked still high.
     - serious
     - A reference monitor in the fb_clk domain clears clk_en and locked and disables
       the pump within 8 fb_clk cycles; calibration reruns when the reference returns.
     - Logic bench case logic_ref_loss (clk_en, locked and the pump down within 8
       feedback cycles, vctrl held, relock when the reference returns); the fault
       logic_gate_after_reference_loss is caught by that case.
   * - M5
     - A comparison up to lock alone could not see the filter.
     - serious
     - The comparison runs over the whole settling run on the residual and takes the
       largest of the gap, the first-crossing difference and the settling difference.
     - Loop bench prints step_error_pct and its three parts at every corner, from
       scripts/step_compare.py (tests/test_step_compare.py): 12.3, 13.6 and 6.4 % at
       tt, ss and ff on the extracted ring in the clean-clone CI run of commit 5089ced
       (model_agreement). The circuit fault that
       moves a model row is not a [[fault]] yet (pending).
   * - N1
     - A RATIO write 14 us after search_running rises lands inside the trial at code 56;
       the restarted search's trial at code 32 takes that window's count, searches the
       lower half, ends on code 31 and fails calibration with vctrl at the rail. A write
       inside the table sweep stores a count begun under another code.
     - serious
     - The search counter is aborted whenever the search is disabled, and a trial opens
       its window only once the counter is idle, so each trial takes only a count that
       it started.
     - Logic bench cases logic_command_in_trial (the write inside the code-56 window,
       failed on the earlier RTL with calibration failed at 132 us) and
       logic_command_in_sweep (a write inside the table sweep, then a relock from the
       table); tb_band_search and tb_goasc_ctrl check every table count after a write
       inside the sweep and count window starts made while the counter is busy.
   * - N3
     - The model set C1 to the preset at once. The filter reaches C1 through R and the
       preset tap with a time constant near 1.7 us, so a relock from the top of the
       window releases C1 about 55 mV high and the ring restarts about 3 % fast.
     - moderate
     - The model bench measures the preset's time constant on the transistor filter at
       each corner (benches/model_preset.sp, lpf_preset_tau in the parameter table), and
       the model relaxes C1 with it while vctrl sits on the divider between the preset
       source and C1.
     - Logic bench case logic_relock_table_top (relock from 0.746 V in 4.60 us); the
       test of tb_preset_release holds the model's C1 and vctrl at release within 2 mV
       of the filter run (0.6914 against 0.6923 V for C1 at tt, schematic filter);
       tests of the fit in tests/test_measure_blocks.py.
   * - N4
     - The model asserted nothing, so a model that gated the clock in lock or ran the
       modulus out of range passed every case that did not look there.
     - serious
     - Immediate assertions in model/goasc_checks.sv beside goasc_ctrl (clk_en low
       while the pump is off, a search runs or the loop is open; STATUS.locked only with
       clk_en high; the spread and length of each whole triangle period in lock) and in
       the analog model (modulus 6 to 24 at the divider's load while the ring runs,
       vctrl inside the rails). The model runs count every assertion message as a
       failure.
     - Logic bench figure (logic_bench); the test patch
       assert_locked_without_clk_en, applied to a copy in tests/logic/test_model.py,
       fires the lock assertion on logic_start_1g00. Only five whole triangle periods
       in lock are judged over the bench's cases, since most cases end soon after lock.
   * - N6
     - With the ring slowing to 72 % over 120 us, acquisition stepped one code every
       12.7 us, since a step waited for whole lock windows, and logic_drift_fold_up did
       not lock within its 100 us.
     - moderate
     - In acquisition a vwin flag held once the loop has settled (STEP_CYCLES, 2 us,
       after the search or the last step) steps the band again without waiting for lock
       windows; the fold rule still holds.
     - Logic bench case logic_drift_fold_up as written, now locked 94.1 us after its
       search began; tb_goasc_ctrl's fast-drift test requires a step before lock.
   * - N7
     - fb_clk was constrained at 3.5 ns from a 2.5 GHz ring divided by 9. The built logic
       searches at modulus 16 and the extracted ring tops at 2.055 GHz at ff and
       1.186 GHz at ss, so one period was neither corner's worst case.
     - moderate
     - flow/constraint.sdc takes each corner's fastest fb_clk, the ring bench's f_max
       there with 10 % margin over the smallest modulus 6 (4.60 ns slow, 2.65 ns fast),
       ref_clk at 20 ns and m[4:0] as an output delay leaving 3 ns, with the derivation
       beside the numbers; OpenSTA loads one corner at a time on the routed design.
     - Flow bench rows logic_routing, logic_setup_slow, logic_hold_slow,
       logic_setup_fast and logic_hold_fast: 0 violations, setup 0.063 / 0.739 ns and
       hold 0.181 / 0.075 ns at the slow and fast corners (flow bench on this tree,
       routed design).
   * - N2
     - The duty trim ended on the largest code below 50 %: on the tt table code 7 gave
       49.34 % and code 8 50.01 %, and the search ended on 7. logic_duty_trim passed
       only because its shifted table put code 3 at 49.84 %.
     - moderate
     - Each first averaging node of the sensor leaks through 400 kOhm to a tap beside
       mid-supply, which raises the decision by 0.15 % of duty by a ratio of rppd
       resistors (0.15 % holds for the resistors at +-25 % and the capacitors at
       +-10 %). With the sensor's own offset, the decision sits at 50.38, 50.42, 50.17
       and 50.42 % at tt, ss, ss -40 C and ff (duty_decision bench), within 0.24 % of
       half a trim step at every corner, against 0.38 % before. The model's sensor
       decides at 50.38 %, and the duty bench reads each decision on a settled code as
       the logic does.
     - Logic bench case logic_duty_nearest (the unshifted tt table, trim 8 expected;
       it fails with a decision at 50.0 %) and the RTL testbench tb_duty_trim; duty
       rows at every corner: 50.06, 50.32 and 49.86 % at tt, ss and ff, 49.90 % at ss
       -40 C, and 48.89 to 51.40 % over 20 mismatch samples at tt (duty bench, extracted
       ring). Under mismatch the sensor's own random offset (0.61 % rms of trimmed duty)
       exceeds half a step, so the nearest code is reached in 8 of 20 samples; the
       trimmed duty is centred on 50 % (mean 49.96 %).
   * - N9
     - The passives were never crossed against the transistors, since signoff sim
       takes the res and cap corners with the process.
     - moderate
     - crossings/goasc_crossings.toml, a configuration of the project's own outside
       signoff/, adds the six crossings of res and cap at wcs and bcs with the tt, ss
       and ff process, each at its process's supply and temperature; make crossings
       runs them one at a time. The first run missed two rows at ss with the bcs
       passives: the phase margin was 52.56 degrees (zero at 164 kHz, ring gain
       0.107 GHz/V at the window top, crossover 256 kHz) and the band overlap 1.41 %
       (the upper half's bands spanned 5.1 to 5.7 % of the window against carry steps
       up to 3.9 %). The filter is now 34.7 kOhm, 38.4 pF and 1.23 pF (the longer R
       raises the crossover and lowers the zero), and the ring's boost resistor is
       11 kOhm in place of 27 kOhm with a wider first diode, which keeps the stages
       starved up to the window top.
     - doc/crossings.md: the model bench at the six crossings on both changes (worst
       margin 56.57 degrees at ff_wcs, 63.81 at ss_bcs) and the ring bench (3.76 % at
       ss_bcs, 3.13 % at -40 C, extracted ring); the model, pfdcp, vwin_offset, duty,
       ring and cp_enable benches of the first run.
   * - N5
     - The settling run stopped at 1.2 us with the residual still moving; at ss the hold
       of 35 cycles was the residual sweeping through the +-500 ps bound, and lock was
       judged about zero rather than about the tracking lag of 200 to 300 ps.
     - serious
     - The settling run's length comes from the model's step run (the cycle from which
       the model's residual settles, 20 % more and a hold of 50 cycles), and lock is
       judged on the run's own waves about the mean over the hold. The model and the
       transistors now start from the same 2 ns step as the detector sees it (the
       reference buffer's delay is measured), and the model's pump carries the replica
       amplifier's gain in lock, T / (T - overlap). The settling run takes a quarter of
       the time points at chgtol 1e-15 with KLU, feedback edges within 1.5 ps of the
       pump's tolerances.
     - Rows lock_every_corner, model_agreement and tracking_lag_agreement at tt, ss and
       ff (loop bench); the judgement's tests in tests/test_lockcheck.py (a sweep
       through the bound must fail, a 300 ps lag must pass, a short hold must fail).
   * - N8
     - CI took 197 CPU-minutes against 150 before the flow, and 317 with it.
     - serious
     - Open. Time found in benches that repeat work, with no corner, sample, figure or
       tolerance dropped: routing settings that halve the flow's detailed routing, the
       model bench's block measurements and noise budget reusing its own runs, the
       divider, pfdcp, ring, vwin_offset and duty benches simulating less repeated time;
       then the settling run at a quarter of its time points, the divider at 25 steps a
       clock cycle, the window comparator's ramp from 30 mV below each tap, and no
       plain-Newton iterations wasted at the duty and comparator benches' operating
       points. The longer settling run of N5 is paid for inside the loop bench. What is
       left is set by the tolerances and steps that the figures need, three attempts
       are recorded in doc/failures.md, and CI stays over its budget.
     - The CPU line that CI prints (signoff/pending row ci_time).
   * - Q1
     - The loop gain spread 3.6 to 1 over the window, the bands and the crossings, so the
       closed-loop bandwidth ran from 0.57 MHz (ss_bcs, band 52 at the top of the window)
       to 2.53 MHz (ff_wcs, band 32 at the bottom) against the specification's 1 MHz. The
       upper half's boost doubled Kvco/f at the bottom of the window, and at ss the
       upper half's stages leave starvation at the top.
     - serious
     - The boost resistor is 27 kOhm in place of 11 kOhm, so the upper half's Kvco/f
       comes down to the lower half's at the bottom of the window. Three quarters of
       icp_ref come from the beta multiplier, whose current rises at the slow hot corner
       and falls at the fast cold one, against the ring's Kvco/f; the rest is still vdd/3
       over Rref. R is 120 um (30.9 kOhm), which centres the bandwidth in 0.7 to
       1.4 MHz. phase_margin.py takes the pump's gain in lock, T / (T - overlap), and
       the ring's slope over 4 mV from the cubic through the nearest four table points.
       Five other means were tried and are recorded in doc/failures.md (section Loop
       gain over the window and the corners). The droop of the upper half at ss at the
       top of the window is left, and it holds both ends of the range.
     - Rows loop_bandwidth_min and loop_bandwidth_max at tt, ss and ff (model bench),
       with peaking and the reference spur printed beside them; the phase margin at the
       six crossings in doc/crossings.md; tests/test_phase_margin.py (a second-order
       loop's bandwidth in closed form, the gain in lock, the local slope of a curved
       band, the spur against its mismatch charge, extremes found in either order).
   * - Q3
     - model/params_tt.txt, the table that the logic bench runs on, predated the ring's
       boost, and nothing tied it to the circuits it was measured from.
     - moderate
     - The table is regenerated by scripts/goasc_bench.py model --write-table and carries
       a SHA-256 of the cells' netlists, the divider level, the drawing script, the
       finger merge and the six model decks; the measurement refuses a deck outside that
       list. With the regenerated table, two logic cases expected band numbers of the old
       table and now check that the band is next to the command on the table itself, and
       the reference-loss case reads the held value on the C1 node. The case that locks on
       code 32 below the fold starts 0.4 % above that band instead of 0.6 %.
     - tests/test_params_digest.py: the table in the tree matches its sources, and a
       copy with tests/cases/digest_ring_device.patch (a deliberate test bug that
       narrows the ring's first diode) fails the check.
   * - Q2
     - Lock was judged about the hold's own mean, so a residual drifting 0.9 ps a cycle to
       the end of a 100-cycle run passed, and the printed lag sat on the slow tail: the
       settling runs of the clean-clone CI of 9ffd796 printed -202.5, -282.9 and
       -142.4 ps at tt, ss and ff, where their asymptotes are -173.2, -236.7 and
       -120.8 ps.
     - moderate
     - scripts/lockcheck.py judges the hold about the asymptote L of a least-squares fit
       of L + A exp(-n / tau) over the hold, tau the slowest closed-loop time constant of
       the linear loop at the preset (model/phase_margin.py, slow_time_constant, from
       the pump and filter measured at the corner and the ring's Kvco at the preset):
       every 5-cycle mean within 50 ps of L and every cycle within half a VCO period for
       50 cycles or more to the end. tracking_lag_ps is L, and the model's lag is the same
       fit over the same cycles of its residual. A settling run that has not settled runs
       again 1.5 times longer, up to 400 cycles. A feedback edge after the last
       reference edge's half period is no longer paired with the edge before.
     - tests/test_lockcheck.py: the drifting residual fails (the mean rule passes it), an
       exponential tail to a 300 ps lag passes with its asymptote within 5 ps (the hold's
       mean 10 ps or more off), the sweep through the old bound still fails;
       tests/test_phase_margin.py: the slow time constant of a second-order loop against
       its closed form. Rows lock_every_corner and tracking_lag_agreement on the new rule
       in the clean-clone CI.
   * - Q5
     - make loop_full placed the first reference edge before the detector had seen the
       divider's first edges, so the loop slipped a cycle, and a fixed 4 us span at about
       4.4 CPU-seconds a nanosecond needed about 5 CPU-hours; the run had no verdict.
     - moderate
     - scripts/loop_full.py starts as the transistor check starts (first reference edge
       0.5 ns ahead of the third feedback edge, pump enabled 3 ns after it), and places
       the second reference edge in the run from the ring's measured period and the
       reference path's delay so that the detector sees the 2 ns step there. The waves are
       written every 200 ns, each checkpoint is judged by the lock rule of Q2 on a copy,
       and the run stops once it holds, with a cap of 4 us; LOOP_FULL_CORNER picks the
       corner. --compare sets a run beside the loop bench's settling run at the same
       corner on the step comparison of the model agreement row.
     - tests/test_loop_full.py (a checkpoint judged only once written, a stop only on a
       locked checkpoint, a run compared with its own settling table); the runs of Q8.
   * - Q8
     - The full transistor loop undershoots deeper than the settling run: on f19c53f it
       bottoms at -428, -563 and -421 ps at tt, ss and ff against the settling run's -332,
       -330 and -339 ps, and the step comparison of the model agreement row reads 20 to
       31 % between them at ss on the spans that both cover.
     - moderate
     - Partly mended. The ring in the running core ran 0.08, 0.15 and 0.06 % faster
       than the loop bench's fit, so the full loop started with a frequency step besides
       the phase step. Three causes were found and mended in the bench (loop_probe.sp,
       loop_bench.preset): the probe lacked the core's wire loads (0.04 % at ss), a
       probe could misread its first edge after td by up to 0.4 %, and the ring speeds
       up after its enable as the floating bottom plates of its off bank capacitors
       settle (0.10 % at ss over 600 ns). The fit now carries the wire loads, skips that
       edge, has a point on the step's overshoot side, and is scaled to the ring's
       frequency at the preset 600 ns after its enable. On e4c2cfe the full
       loop locks at tt, ss and ff and undershoots to -365.9, -337.0 and
       -415.5 ps against the settling run's -321.6, -317.2 and -338.6 ps; the
       run before the mend at ss undershot to -561.7 ps and had not locked at 4 us.
       The step comparison reads 13.4, 20.0 and 17.9 % between the two. What is left:
       at tt and ff the running core is still 0.04 and 0.06 % faster than the fit (at
       ff the whole core with vctrl forced from a source reads the fit, with the pump
       enabled or the reference running; with the logic running and vctrl on the filter
       it reads 0.056 % over it), and at ss the ring keeps creeping by about 0.024 % a
       microsecond after 600 ns, a third of the triangle's ramp, so the full loop holds
       a lag of -327 ps against the settling run's -232 ps. A defined level on the off
       plates (a weak pull on each while its switch is off, in the ring and its
       drawing) would remove the creep in the product too; it is not built. Design
       failures, section Full transistor loop against the settling run.
     - make loop_full at tt, ss and ff (LOOP_FULL_CORNER), one thread each, its --compare
       against the settling run at the same corner; signoff/pending row full_loop.
   * - S3
     - The bottom plate of a bank unit whose switch is off floats: it follows most of
       its stage's swing, goes below vss on every falling edge and is pumped through the
       switch's junction, so the ring speeds up 0.10 % over 600 ns at ss and creeps on,
       and the full transistor loop at ss held -326.5 ps against the settling run's
       -231.9 ps. Every band change starts the creep again.
     - serious
     - Mended. Each plate net has a pull, an nmos of 0.3 by 0.13 um gated by its band
       bit, that ties the plates to their own stage node while the bit is off; it
       conducts in the low part of each cycle, so the plate follows the node inside the
       rails and no junction turns on. A pull to a fixed mid-supply level was tried and
       rectified the swing (Design failures, section Bank plates held). Bits 0 to 2 have
       a lead unit of 1.3 or 1.18 units that makes up each plate net's fixed share, so
       the bank stays binary and the band overlap holds 3 % at every crossing, and the
       fixed capacitor is 34 fF so that the top band keeps 5 % over 1 GHz at ss -40 C.
       The ring is redrawn (159.6 by 70.8 um, DRC and LVS clean, signoff/ring.toml) and
       the typical table regenerated. The ring read within 0.0045 % from 30 ns to 10 us
       after its enable and after the band change in all four runs at ss and ff (make
       ring_hold on commit 4c620bd, one thread each, 200 periods a reading). The full
       transistor loop at ss on the new ring locks (first held at 3.58 us, confirmed at
       4.98 us) with an asymptote of -233.7 ps against the settling run's -231.8 ps
       (0.8 %) and an undershoot of -328.6 against -327.5 ps; at tt and ff its 4 us cap
       came before a confirmed lock (signoff/pending, full_loop).
     - make ring_hold (the ring read 30 ns and 10 us after its enable and 30 ns and
       10 us after a band change, 16 to 15 and 32 to 31, at ss and ff); the loop
       bench's ring_drift_pct at every corner in CI; make loop_full at ss;
       BENCHES=ring make crossings.
   * - S4
     - The lock rule passes a straight drift: with 5 ps of noise, lockcheck judged
       settled a drift of 0.6 ps a cycle over 60 cycles at tau 47, 0.5 ps a cycle over
       60 cycles at tau 61 and 0.5 ps a cycle over 100 cycles at tau 47 and 61. A drift
       of 0.5 ps a cycle is a frequency error of 25 ppm. make loop_full stopped at the
       first checkpoint at which the rule held, the shortest tail.
     - moderate
     - Partly mended. The tail also needs the slow fit's remainder at its last cycle,
       A exp(-n_end / tau), within 10 ps (lockcheck.REMAINDER_BAND), and the judgement
       prints it (tail_remainder_ps). make loop_full goes on for one tau after the first
       checkpoint at which the rule holds and judges again; the second judgement is the
       verdict. The whole tail's fit bends to follow a long line, so 0.5 ps a cycle
       over 100 cycles at tau 47 left 6.8 ps and passed; the remainder is now also
       taken from the same fit over the tail's last tau cycles, where it stays near
       0.6 slope x tau (14 ps there), and the larger of the two is judged. All four
       drifts fail. At ff's tau of 36.5 a drift of 0.5 ps a cycle moves 18 ps over
       one time constant, as a true tail with a 10 ps remainder does, and is not
       caught; signoff/pending row lock_rule_drift.
     - tests/test_lockcheck.py: each drift passes with the remainder set aside and
       fails on it (a drift at tau 36.5 kept as an expected failure), an
       exponential tail held for two time constants settles at tau 36.5, 47 and 61 with
       its asymptote within 10 ps, a residual or tau that is not finite fails;
       tests/test_loop_full.py (the second judgement one tau on, a cap before it is not
       lock); tests/test_loop_bench.py (a settling run that has not settled runs again
       1.5 times longer, up to 400 cycles).

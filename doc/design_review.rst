Design review
=============

The plan was reviewed against the specification before design work, and a second
reading of the plan added three cases (S1 to S3). Each row gives the failing case,
its severity, the fix that the design carries, and the run that covers it. A run
named as not built yet stands in signoff/pending until it exists.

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
       at f_max at ff, held by the goal on divider.count_errors. The extracted ring in
       the ring bench is not built yet.
   * - R2
     - ss with R +12 %, C +10 %, high Icp and Kvco / f of 0.45 gave 44 to 52 degrees.
     - blocker
     - Closed-loop bandwidth 1.0 MHz, Icp from vdd across an rppd matched to the filter
       R, detector delay in every margin.
     - phase_margin row of the model, not built yet (pending).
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
     - Drift printout of the ring bench and the logic bench's vwin case, not built yet
       (pending).
   * - R5
     - At ss the top band reaches 1.0 GHz only above the preset voltage, so every code
       compares slow and calibration fails although the loop would lock.
     - serious
     - At an end code still off, close the loop and accept the band if vctrl settles
       inside the vwin taps; otherwise flag failure and wait.
     - Logic bench cases at both range ends and the failing case, not built yet.
   * - R6
     - The tile is clocked during search, relock and failure.
     - serious
     - Glitch-free gate after the clk_fb tap, open only in lock.
     - The buffer carries the gate and the duty bench measures through it. The logic
       bench's assertion on clk_en is not built yet.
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
     - Lower crossover, Icp x R held, C2 kept at 1.8 pF or more.
     - period_jitter row with the modulator's line, not built yet.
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
     - Model's EMI script and its tests, not built yet.
   * - S1
     - Duty trim runs while the gate still holds clk_out static, so the sensor sees no
       clock and the search runs to an end code.
     - serious
     - Trim after lock with the gate open and STATUS.locked still low, then assert
       locked.
     - Logic bench with the sensor model behind the gate, not built yet (pending row
       duty_trim_after_lock).
   * - S2
     - The ring was measured over 0.35 to 0.85 V while the logic accepts only vctrl
       between the vwin taps (0.40 and 0.80 V, 0.38 and 0.76 V at ss), so a passing
       range_high could still leave 1.0 GHz refused.
     - serious
     - The ring bench measures between the taps computed from the supply, less 25 mV
       for comparator offset and ripple.
     - ring bench at tt, ss and ff (range_low, range_high, band_overlap). The vwin
       offset (largest 11.5 mV over 20 samples at tt, schematic) was measured by a
       design deck that is not yet a CI bench (pending row vwin_offset_bench).
   * - S3
     - After a failed calibration a small command is ramped in place with the loop
       open, and a command during a search ends on a half-searched code.
     - serious
     - In-place ramps only from confirmed lock; any other accepted RATIO write restarts
       band search from its first step.
     - Logic bench cases, not built yet (pending row command_outside_lock).

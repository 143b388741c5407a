# Design failures

Each entry is a failure met while building the loop, with its cause and the fix that stands.

## Loop bench and co-simulation

- **Second Icarus image refused.** A behavioural divider in its own `d_cosim` instance beside the modulator's stopped with "This VVP simulation has already run and can not be reused". An ngspice process holds one Icarus run. The behavioural divider now runs in the same image as the feedback-clock logic (`model/behavioural/divider_model.sv`).
- **Icarus and Verilator images in one process.** The same deck with the divider built by vlnggen (Verilator) and the logic in Icarus ended in a segmentation fault, while each ran alone. Fixed as above, with one Icarus image.
- **Feedback edge ahead of the first reference edge.** The behavioural divider gives an edge on the first oscillator edge, 1.2 ns into the run, so the detector took the next reference edge as the partner of the previous feedback edge and pulled vctrl down for 18 ns every cycle until it slipped. The ring is now enabled at 20 ns and the first reference edge is placed 2 ns ahead of the first feedback edge that a pump-off run shows.
- **Feedback edge during the logic's reset.** The fitted divider for the settling run still counted while the logic was held in reset, so its first edge came 0.5 ns into the run, ahead of every reference edge. The detector held dn for 18 ns, vctrl fell by 0.2 V and the loop slipped a cycle before a slow recovery. The divider model now holds its output low in reset.
- **Pump enabled out of a disabled operating point.** With the pump held off from the operating point until 1 ns before the first reference edge, vctrl fell by 50 mV over 0.4 us while the reference led, and the settling run needed 1.6 us to lock. With both source currents off, the replica amplifier had run to a rail and the up source was wrong until it recovered. The settling run now starts with the pump on, since its divider is quiet until the first reference edge; the pump's own fix is tracked with its enable bench.
- **Band search on a code that is not monotonic.** The ring's frequency falls by 10 to 19 % where the current-range bit rises (codes 31 to 32), so a single binary search over 0 to 63 can stop in the wrong half. The loop bench searches each half on its own and takes the nearest code.

- **Kit drivers missing under signoff.** The cells' netlist that signoff hands the loop bench holds only the kit cells that the blocks use, so the ring probe stopped on an unknown sg13g2_buf_4. The loop decks include the kit's standard-cell library after that netlist.
- **Transistor check aligned from another operating point.** The start run that places the check's reference used the preset vctrl and the check the settled one, so the divider's random first period differed and the reference met the wrong edge (2.2 ns instead of 0.3 ns). A second start run from the settled vctrl aligns the check.
- **Check judged no cycle.** With the pump enabled 1 ns before the first reference edge, the dn state left by the divider's first edges gave a 1 ns down pulse, and every later error stayed between 150 and 250 ps, under the 0.3 ns threshold, so no cycle was judged and locked read 0. The pump is now enabled 3 ns after that edge's reset, the reference leads by 0.5 ns, and cycles above 0.1 ns are judged.

## Logic

- **Modulus right after reset.** Launch 5 after reset would have used the integer part of n_mod's reset value plus y, clipped to 6. The modulus now holds round(ratio) for one edge more than the modulator's depth.
- **Step multiplier too slow for 3.5 ns.** The 29 x 24 product of the triangle step is built serially, one gain bit a cycle, and the offset is truncated to Q24 so no second carry chain sits before the n_mod register.
- **Bridge delay equal to the maximum step.** ngspice stopped with "timestep too small" whenever an XSPICE delay was a whole multiple of the transient's maximum step. Bridge delays are now 13, 17 and 47 ps.
- **Plusarg with an equals sign.** ngspice split the d_cosim line at the `=`, so the log name is passed as `+modulus_log+NAME`.

## Detector, pump and bias

- **Disabled bias leaked 4.5 uA.** The amplifier pair's wells sat on the tail node and forward-biased the gate node's drain junction. The wells are tied to vdd.
- **Net pump charge moved with the time step.** ngspice's default charge tolerance of 10 fC shifted the zero-charge skew by 90 ps. The pfdcp deck sets chgtol=1e-18 and reltol=1e-4.
- **Replica loop unstable, then too little gain.** A crossover near 400 MHz against a 10 MHz pole was fixed with a 2 pF dump capacitor, and the 18 to 46 mV dump-node offset that followed (4.9 % mismatch, 80 ps at 0.35 V) with high-gain drive of the up-source gate and 17 kOhm + 4 pF compensation.
- **PMOS input pair out of headroom at 0.35 V at ff.** The pair now works into its own diodes and mirrors (39 mV offset before).
- **Break-before-make in the steering pairs.** The pass-gate path was 8 ps faster than the inverter path, giving -0.6 fC a cycle (57 ps). Skewed final drivers keep both switches of a pair on through every edge.
- **Pump 7 % above its reference.** DIBL in the down source; it is 8 % narrower.
- **Overlap only 0.74 ns at ss.** The reset delay uses sg13g2_dlygate4sd3_1 (1.09 ns at ss).
- **Up to 57 ps over 20 samples.** Threshold spread of 0.13 um steering switches, about 1 ps per mV. The switches are 0.25 um long.
- **Detector flop latched at the operating point.** Some samples read 113 uA of up current. Every deck starts the detector's reset net at 0 V by `.ic`.
- **Dump capacitor shared charge with vctrl when disabled.** A pass gate cuts it off with en low.

## Ring

- **First cut three times too slow.** A 60 fF fixed capacitor a node and narrow devices gave 0.23 to 0.72 GHz. The fixed capacitor is smaller, and the current and switch widths larger.
- **No operating point with band5 high.** The drain of the parked diode half floated behind a series switch. Its gate is switched instead.
- **Kvco/f of 0.12 with band5 high.** The PMOS sources left saturation at double current. They are wider, and band5 adds its own vctrl branch.
- **Kvco/f from 0.17 at ss to 0.50 at ff.** Bias current and rppd both moved with the corner. Part of the fixed current now comes from a resistor.
- **Ring drift of 0.26 %/K.** The bias current rises with temperature. A vgs/R branch whose current falls with temperature brings it to 0.10 %/K at tt.
- **Overlap of -3.9 % at the band5 step at ff.** The current step was too large after the drift fix. The band5 current ratio is 1.97 and the bank units larger.
- **Ring bench took 14 CPU-minutes.** Each vctrl step needed 6 to 9 ns to settle. Every vctrl level now runs from its own operating point.

## Divider

- **TSPC nodes floating at the operating point.** qb and mb float while clk is low, and at ss -40 C gmin stepping failed. A weak keeper holds mb.
- **Second keeper too slow at ff.** A keeper on qb as well delayed q0, so the second cell's mod_out fell too late for the first cell at 3 GHz and 17 counted as 18. The qb keeper is gone, and out and the retiming clock sit behind a tap buffer that unloads mod1.
- **A run with no data passed the checker.** With no transient data meas returned 0, which slipped past checks of `< 0`. The checks are `<= 0`, and the counting pass must reproduce the warm-up edge or the deck prints 999 errors.

## Output buffer, sensor and vwin

- **First trim far off centre.** A weak pull-up with NMOS-switched loads gave 75 % at code 8 and 1.7 % a step. The trim stage was rebalanced, with transmission-gate loads that stay linear at ss.
- **Skewed driver offset.** The trim driver added +5.7 % at tt and +8.7 % at ss. A replica stage on the opposite phase cancels it.
- **Duty of clk_out and clk_out_b summing to 97.7 %.** Slow output rises shifted the sensor's threshold. The final stages have a beta of 2.6.
- **vwin offsets up to 31 mV.** Kickback on the taps and minimum-length latch devices. Long latch pairs, wide input pairs and a resistor-loaded preamplifier bring the largest of 20 samples to 11.5 mV.
- **StrongARM outputs loading the SR latch.** The state-dependent load gave 5 mV of offset and up to 23 mV of hysteresis. Equal inverters now sit between them.
- **No operating point at ss -40 C.** The off-state trim-load nodes floated. Each has a pull-down.

## Real-number model and logic bench

- **Filter read between events was stale.** The filter is integrated only when an event calls for it, so a check that read vctrl after 100 ns of pump current saw the value from before the pulse. Every reader of vctrl and the C1 node now brings the filter up to date first.
- **Residual swung by 45 ns over a triangle period.** During band search the divider runs at modulus 16 against a ratio near 20, so the modulator's accumulated error carries a large constant, and that constant times the period, which moves by 0.85 % over the triangle, was taken as phase error. The judged residual now counts the accumulated error from the start of the judged span and is read about its own mean.
- **Pump steps of 20 ps cost half the CPU time.** The same phase error to within 1 fs comes from 0.25 ns steps, since the pump current changes little over one pulse.
- **Unknown outputs on every cycle.** Icarus 13 returns 1 for $isunknown of a concatenation, so the X check fired on known values. The XOR reduction compared with 1'bx stands in.
- **String parsing in Icarus 13.** A case statement on string keys compared the wrong widths, and the "\r" escape is read as the letter r, which split every word at that letter. The parameter reader compares with if and else and matches whitespace by its byte value.
- **Register writes lost after reset.** A RATIO write in the first reference cycle after reset release fell inside the logic's reset synchroniser, so the run locked at the reset ratio of 20.0 instead of 10.0. The model waits 8 reference cycles after release, and every RATIO write is read back.
- **Reference lost at low ratios before lock.** With the monitor armed from the pump enable, the modulator's moduli of 6 to 13 at ratio 9.915 gave feedback periods of 15 and 23 ns, which sampled the reference's toggle flop twice on one level and raised ref_lost just after the loop closed, so band search restarted without end (logic_end_low). The monitor is now armed from the lock detector's frequency lock, where feedback edges sit half a reference period from every toggle.
- **Ramp judged before it ended.** The 2.9 % step-up case judged the spread while the ratio was still ramping and read 0.74 %. The case waits for STATUS.busy to fall before it judges a triangle period.

## Logic top (goasc_ctrl)

- **Band search ended on the farther code.** The search target was the ratio times 16 truncated to whole counts, so a sweep of 124 ratios over a band table with 4 % steps ended twice on the neighbour that was up to 1.4 counts (0.9 %) farther away. The target now keeps four fraction bits and the counts are compared in that fixed point.
- **Triangle step made from the old ratio.** The serial step product runs all the time, so a spread enabled within 48 fb_clk cycles of a jump of the ratio took a product that mixed both ratios, and the first period at 9.915 after 15.2 stepped 1.5 times the slope. The product now restarts while the spread is off.
- **Ramp end test on the ratio mux.** The ramp's test for its last step drove the 29-bit ratio mux through a fanout of 42, 5.4 ns against the 3.5 ns of fb_clk in a Yosys and OpenSTA estimate at the slow corner. The distance is now counted down a cycle ahead of the ratio, so the test drives two flops, and it compares 13 bits since a step stays under 2^13.
- **fb_clk paths over 3.5 ns in a flow probe.** The kit's stock flow, run to clock-tree synthesis at the slow corner, gave fb_clk a minimum period of 3.7 to 4.2 ns. The step gain bit came from a 24-entry lookup in front of the product adder, and the triangle's add or subtract mode and its phase compares drove about 80 flops through buffers. Both are now looked up or decoded a cycle ahead, and the same probe gives 3.37 to 3.49 ns.

## Noise budget

- **Noise analysis stopped on convergence.** `.noise` in a frozen ring deck ended with "Too many iterations without convergence" although `op` had converged. Its input source had no AC value, and the message does not say so. Every noise deck now names a quiet input source with `ac 1`.
- **Pump read 76 uA with up held on.** In a static up state the down source has nothing to draw from vdump, so the replica amplifier drove vgu to its rail. Icp and the overlap are read from a transient with real detector pulses, and the noise state with both sources steered to vctrl holds vgu at its idle value, as its 4 pF capacitor does through a 1 ns pulse.
- **Resistors missing from the ring's noise.** Whole devices were found by names without spaces, which dropped every rppd ("body 1/f noise" among its parts), and the ring read 0.2 dB quiet. A whole device is now a name that the names of its parts extend.
- **Buffer run 4.5 times slower with random currents.** A random value held for one time step put a breakpoint at every step. Each value is held for two steps at 100 steps a cycle, and the currents are 10 times the buffer's noise, so the interpolation error (0.05 ps) stays small.
- **Buffer delay near a whole period.** Pairing each clk_out edge with the last ring_out edge before it failed, because the delay from ring_out to clk_out is about 0.9 ns at 1.0 GHz. The pairing is fixed at the first edge, a quarter period back, and kept edge by edge.

## Ring headroom and drift

- **Top band 17 % slower cold than hot at ss.** At 1.14 V the top band reached 1.004 GHz at -40 C and 1.213 GHz at 125 C. The beta multiplier's 38 uA share of the diode current nearly doubles over the range, and at a fixed current the stages still run about 0.05 %/K faster when hot. The beta multiplier no longer feeds the diode. About four fifths of the diode current is now vgs/R from XRct, which falls with temperature.
- **Switch gates were most of each node's load.** Wider switches made the ring slower at every corner. Narrower switches (16 and 8 um) and wider sources (96 um, lower overdrive) raised the top band at ss -40 C by about 20 %.
- **Upper half drifted more than the lower half.** XMct_p mirrors the diode per finger, so its current doubled with band5 and XMct1 left weak inversion, which flattened the vgs/R current. A second half of XMct_p is parked by band5 like the second diode.
- **Drift of -0.19 %/K at ff with XMct1 four times wider.** Deep weak inversion made the vgs/R current fall too steeply. XMct1 stays at 4 um.
- **Kvco/f of 0.50 at code 32, ff 125 C,** with the boost branch made as strong as the vctrl branch, once the vctrl branches were a larger share of the upper half. The boost keeps its first device with a 27 kOhm resistor.
- **Steps of 4.8 % at the top of the lower half.** With the lighter switch gates one bank unit was a larger share of the fast codes. The fixed capacitor is 40 fF, and the largest step is 4.2 %.
- **Ring power of 1.54 mW at 1 GHz.** The copy branch that sets ngate carried 2.5 times the diode current while band5 was high. It now mirrors 8:1 into the stage sinks instead of 4:1.
- **Drift figures printed empty.** The drift runs' vectors were made in the last transient's plot, and destroy all deleted them, so the figures were blank while the deck still exited 0. They are now made before the first analysis, and the deck fails when a drift run gives no frequency.

## Loop bench repairs

- **Miscounts hidden by the lock window.** The lock judgement counted miscounts only after the last bad edge, and a miscount is itself a bad edge, so a locked run always read 0. Miscounts are now counted over every logged period, and any one clears locked.
- **Residual offset by the modulator's first launches.** At ratio 19.9 the logic launches the rounded ratio for its first five edges while the modulator's pipe fills, and their sum of 0.5 VCO periods stayed in the logged error, so a locked loop would read a residual 0.5 ns off. That sum is a phase step that the loop removes, and the residual now counts the modulator's error from the first launch after it, in the loop bench and in the step comparison alike.
- **Tight tolerances six times slower.** With chgtol=1e-18 and reltol=1e-4 the settling run took 243 CPU-seconds for 300 ns instead of 48, and the whole core 19 CPU-seconds a nanosecond instead of 2.9. The settling run keeps them. The whole-core deck keeps the defaults, because its ten cycles would take 80 CPU-minutes, and it judges only errors of 0.1 ns and more. At ss the settling run's static residual moved by only 4 ps between the two (-61.3 ps with the defaults, -57.3 ps with the tight tolerances).
- **Check aligned from a start run with other initial conditions.** A start run placed before the settling run used one vctrl for both filter nodes, while the check started from the settled vctrl and C1 voltage, 4 mV apart. The divider left the operating point in another state, its third edge came 2 ns later, and the check began with a 2.3 ns lead and slipped, judging no lagging cycle. The start run now follows the settling run with exactly the check's initial conditions, and the settling run takes the divider's delay from the model bench's divider deck.
- **Check's lag half unbalanced by the restart.** The check's logic starts from reset and launches the rounded ratio for four periods, so the feedback edges drift late and every early error leads. The reference steps halfway through by the lead, that drift and the wanted lag.
- **Circuits edited during a standalone run.** A standalone loop run included the cells from circuits/ at each deck, so a ring edited halfway through gave a fit and a check from two different rings. Standalone runs now copy the cells into the run folder at the start, as signoff does.

## Model bench

- **Block decks included themselves.** The decks include header.spice and netlist.spice, the names under which signoff writes its own header and netlist into the run folder, so the first bench run overwrote them with includes of themselves. The decks run in a subfolder of their own.
- **Sweep vectors lost between runs.** Vectors made in a `.control` loop after an analysis belong to that analysis's plot and go with `destroy all`, so the ring sweep lost its control levels after the first run. Every loop vector is made before the first analysis.
- **Block measurements over their CPU budget.** Ten ring codes at five levels took 160 s, and the divider's delay at 250 MHz over 140 ns took 110 s. The ring table comes from four codes of each half, and the divider runs at 500 MHz and modulus 6 over 56 ns (30 s).
- **Ring table fit near its limit at ss.** After the ring was resized, a straight line in the bank units missed a measured point by 1.44 % at ss against the 1.5 % limit, because the switches' resistance bends the period. Each half is now a quadratic in the units (0.37 % at ss).
- **Filter fit lost C1 when it was a thousand times too small.** The fit that was exact at 100 Hz and 10 MHz gave 20 MOhm and 17 pF, 865 % off the admittance. The fit is now linear least squares in R C1, C1 + C2 and R C1 C2, which gives C1 of 11 fF and a phase margin of -5.5 degrees at tt for that slip.
- **Two-tone test expected 3.01 dB.** Each tone is a 50 % gate whose 40 kHz lines fall inside the 120 kHz filter, so the reading is 3.98 dB. The test sums those lines.

## Detector and pump under mismatch, vwin offset bench

- **Static phase error of 71.9 ps under mismatch at ss -40 C.** Three of 20 samples were over 60 ps, all at vctrl 0.85 V. With mismatch switched off group by group on the worst samples, the detector's kit flops (clock-to-Q difference of XFU and XFD) moved the figure most, by 20 to 45 ps, ahead of the replica amplifier, the nmos steering pair and the bias. The groups do not add up sample by sample. Not fixed yet, because the flops have no size to change and every pump-side change below either missed or broke another corner.
- **Wider replica amplifier pair broke ss 125 C.** A 16 um nmos pair with a 2 um long up source at four times the area gave 62.2 ps on the worst cold sample (nominal 21.3 ps) and 47.3 ps on the worst tt sample, but 309.8 ps at ss 125 C and vctrl 0.85 V. The wider pair alone gives 270 ps there. The up source alone gives 25.5 ps at ss 125 C against 16.8 ps and still 62 to 65 ps on the worst cold samples. Both were withdrawn.
- **Larger steering switches upset the low end of the window.** Every nmos steering pair tried in place of 1 um by 0.25 um (2 by 0.5, 2 by 0.25, 1.5 by 0.25 and 1.4 by 0.35 um, and 2 by 0.25 um with doubled down drivers) raised the nominal at vctrl 0.35 V and ss -40 C from 20 ps to between 55 and 150 ps, and a 4 by 0.5 um pmos pair raised it to 146 ps.
- **vwin offset bench lost its thresholds.** ngspice drops the vectors of the operating point when a transient starts, so the bench keeps half the supply and both taps as variables.

## Output gate, duty and divider benches

- **Stray output pulse at ring start.** The gate's synchroniser had its reset tied high, so a flop that powered up set let the first ring edge through as one full clk_out pulse while clk_en was low (2 edges in the gate bench). clk_en now drives the flop's reset as well as its input, and the count is 0 at every corner.
- **Duty bench tuned from a table.** Band and vctrl came from a table keyed on the supply, tuned at ss 125 C and ff -40 C, and at ss -40 C the ring started far off and ran out of cycles. At tt the table had already gone stale (band 48 ran at 0.939 GHz). The bench now finds the band and vctrl for 1.0 GHz from the ring's measured period at its own corner.
- **Sensor precharge incomplete at ss -40 C.** The 1 um precharge switches sit near threshold at mid-supply, so after the 10 ns precharge the averages still held about 38 mV of their start, with clk_out static before the gate opened. The first decisions read 48.8 % as high and the trim ended at 47.1 %. The switches are 4 um wide, leaving about 1 mV.
- **duty_high read during regeneration.** At ss 125 C a 4.7 mV input took over a nanosecond to regenerate, both latch outputs dipped, and duty_high glitched low at the bench's read point 1.5 ns after the decision. The logic samples it on the next ref_clk edge, and the bench now reads it at 33 ns.
- **Duty read at 0.986 GHz at ff 125 C.** The search took the ring's period from 1 ns on, and the first cycle after the operating point runs up to 4 % fast, so the vctrl it chose gave 0.986 GHz in the trim runs. The period is now read after 2 ns.
- **Divider bench clocked from a table.** The input rate came from the supply (1.3, 2.0 or 3.0 GHz), not from the ring at the corner. The bench now measures the ring's highest frequency (top band, vctrl at vdd) and counts at 1.1 times it.

## Integration and CI

- **Loop fitted to a ring still starting.** The loop probe read the ring 10 ns after its enable, but the resized ring's mirrors start from off and take about 25 ns to settle at ss (821 MHz read at 10 ns, 1324 MHz settled, band 63 at vdd/2). The fitted oscillator had a false Kvco / f of 5.7 to 9.6 /V, the search took band 63 at ss, and the loop did not lock. The probe now reads after 30 ns.
- **Model allowed 10 feedback cycles for a lost reference.** The model's check of the reference monitor gave two cycles for the synchroniser over the 8 that the logic must meet. It now holds 8, and the logic meets it.
- **Open row left under a met figure.** model_agreement was listed in signoff/pending while the loop bench, once lock returned, met it at every corner (13.4, 15.6 and 6.5 %), and signoff failed the run on the stale row. The row is removed.
- **CPU time read in a pipe.** `times | tail` ran the builtin in a subshell, which has no children, so CI printed 0.0 CPU-minutes. The times are now written to a file by the shell itself.

## Detector on transistors

- **Transistor flops alone left the cold corner at 70.4 ps.** With the kit flops replaced by precharged flops of 2 um devices and the drivers unchanged, ss -40 C gave 32.2 ps nominal and 70.4 ps on the worst of 20 samples, 3 over 60 ps. Every worst sample drew more down charge than up at vctrl 0.85 V, so the spread sat on a one-sided offset. XUBP went from 1.2 to 0.6 um and XDNN from 0.8 to 1.2 um, which lengthens the up charge after reset and shortens the down charge. The cold nominal is now 14.9 ps and the worst sample 55.7 ps, at the cost of 35.1 ps nominal at ss 125 C (16.8 ps before).
- **Switching mismatch off by group moved the rest of the deck.** Setting mm_ok=0 on the detector's own devices in one sample changed the pump's up and down currents in the same run, because the kit draws its random values in netlist order. Single-sample group results are not an attribution. Compare the spread of 20 seeds per group instead.
- **A 1 ns maximum step moved pfdcp's figure by 11 ps.** At tt and vctrl 0.6 V the figure was 24.6 ps with a 1 ns maximum step, against 13.3 ps at 100 ps and 13.28 ps at 10 ps. The error sat in the quiet 8 ns after the aligned edges, where the net charge is a small difference of two pulse charges. The deck keeps the 100 ps step, ends at 45 ns once the leading fb pulse is read, and alters Vset in place, which saves about a fifth of its CPU time.
- **pfdcp's figure follows the step sequence by up to 2 ps.** Giving ref a PWL source and moving the skewed cycles earlier left the measured cycle's edges unchanged, yet moved the tt figure at vctrl 0.35 V from 0.7 to 2.6 ps and at 0.6 V from 13.3 to 14.2 ps. The sources and the first 45 ns of the stimulus are kept as they were, so the shorter run repeats the longer one's figures to 0.004 ps.
- **Looser tolerances move pfdcp's figure by tens of picoseconds.** With reltol=1e-3 the nominal figure went from 13.3 to 20.7 ps at tt, from 35.1 to 57.5 ps at ss and from 14.9 to 31.4 ps at ss -40 C. With chgtol=1e-17 as well it was 56.4, 35.1 and 54.3 ps. The benches keep chgtol=1e-18 and reltol=1e-4.
- **Detector edges set the CPU time of pfdcp and cp_enable.** Each aligned edge with its reset takes about 450 time points at these tolerances and each falling clock edge about 160, while a quiet nanosecond takes 10. pfdcp needs five detector events for each vctrl point, so it gained only a fifth. cp_enable's vctrl settles with R and C2 of the filter (about 50 ns) and then ramps with the aligned-edge charge, so its run now stops 13 cycles after release instead of 19 and its disabled run after 3 cycles instead of 10. The shift reads 0.02 to 0.04 mV lower than before.

## Relock from the table

- **Summed error of the short windows held to one count.** The first fast relock summed the errors of its 32-cycle windows and held the sum to one count. With the loop phase locked within 1.2 ns, the model at tt still counted 32, 33, 33, 33, 32, 32 and 31, because each window has its own edge ambiguity of one count, and the relock took 6.95 us. Three windows now need each error within one count and their sum within two.
- **Lock window from the locked state still open.** The lock counter kept counting the 128-cycle window that it had opened in lock after the detector was disabled, so the first short window of a relock started about 0.7 us into acquisition. The counter now closes an open window when the detector is disabled.
- **Table at the trial's resolution took 342 us.** Sweeping all 64 codes with the band search's own 256-cycle window put start-up with the table at about 360 us. The sweep now counts 128 cycles a code and stores the count doubled, so calibration with the table locks in about 196 us.
- **A table at every start-up quadrupled the start-up time.** The sweep of all 64 codes alone takes about 180 us, against about 47 us for the whole start-up with the band search, so every start-up case of the logic bench ran past its 60 us wait. The table is calibrated only when CTRL bit 3 is set, so a tile that does not need fast relocks keeps the short start-up.

## Loop bench and sequencer, second pass

- **A drifting ring locked with vctrl above the window.** In the logic bench's case at the fold, the ring model kept slowing while the loop acquired and trimmed after the search, so lock was declared at vctrl 0.828 V, above the 0.8 V threshold, and the drift step came only after. The sequencer now judges the vwin flags where lock would be declared (end of acquisition and end of trim) and takes the step with the output still gated.
- **The core check ran its first 75 ns twice.** A start run found the divider's third feedback edge, and the check repeated the same start from the same initial conditions to place its reference. The check now stops after the second edge and 13 ring periods, predicts the third from the ring's period and the priming modulus, moves the reference and the pump's enable there and resumes. At tt the reference's source edge came 0.0023 ns from where the start run had put it, and the bench checks the lead on the waves.


## Output buffer trim and duty bench time

- **Trim range off centre.** At tt, 50 % fell near code 4.4 of the 16 trim codes, so a buffer 3 % high could not be trimmed back. A larger load on the offset replica moved the centre but broke ss 125 C: with 14 units there and up to 15 on the trim node, neither weak pull-up reached full swing within a half period (the trim node swung 0.22 to 0.92 V at code 15) and the duty stopped rising above code 9. The weak PMOS also set the step, so ff spanned only 5 % while ss stepped up to 1.05 % a code. Every offset and trim node now switches its slow edge through an rppd resistor behind a wide device, the offset is split over two nodes and bit 3 has a node of its own. In the model bench 50 % falls near code 8.3 at tt, and the range is 44.7 to 54.2 % at tt, 42.7 to 54.2 % at ss and 46.9 to 54.5 % at ff, in steps of 0.37 to 0.85 %.
- **Sensor decision follows the clock's phase.** With code 9 held (50.5 %) at tt, band 43 and the same vctrl, the latch input read +9.2, +6.0 and -2.8 mV with ref moved by 0, 0.25 and 0.5 ns, against about 12 mV for each 1 % of duty. Integration starts from mid-supply on the falling edge of ref, and the partial first clock cycle carries weight in the two-pole average, so the clock's phase at that edge moves the decision by up to about 1 % of duty. The duty benches start the ring at different phases, which is why the one-run bench and the former one ended a trim step apart at ss. The sensor is unchanged and this is still open.
- **Duty bench spent its time on operating points.** Each of the eight trials started from its own operating point (about 3.4 s with the bias cell's gmin stepping) and ran 8 or 34 ns. The bench now runs one transient, stops at the end of each trial, alters the band, vctrl and trim sources and resumes, with the sensor deciding once a reference cycle as the logic has it. On the same loaded machine a run takes 57 to 67 CPU-seconds against 77 to 86 before. The four sensor decisions alone take 80 ns of the full circuit, about 32 s, so 30 s a run is out of reach with the ring, buffer and sensor all on transistors.
- **Ring period missed at the end of a trial.** In one mismatch sample meas did not find the last rising edge that the sample count had seen at the end of the data, and the bench stopped. The period is read from the edges before it.

## Divider bench time and the fast hot crossing

- **No operating point at ff, 1.14 V, 125 C.** The counting passes kept the ring in the deck, parked with its enable low, and the .ic that starts the ring still held its first stage at 0 V against the hold device that pulls that node to vdd when the ring is parked. After the first reset, gmin and source stepping both failed at ff 125 C, so the warm-up gave no out edge. The same deck without the .ic found its operating point by gmin stepping. The fault was in the bench, not in the divider. The ring is now built only for the run that measures it, and its .ic goes with it.
- **Divider bench took 13 to 18 CPU-minutes a corner.** The parked ring with its bias and output buffer made up about a quarter of the transistors at every step, the pulse clock's four breakpoints a cycle added a quarter more steps, and the warm-up ran 80 cycles at the full step. The counting passes now hold only the divider, its clock path and its loads, a sine drives the clock buffers, and the warm-up stops at 50 cycles unless the third out edge comes later. A corner takes 6 to 8 CPU-minutes. The sequence pass alone is about 350 clk cycles at 50 steps, with close to four Newton iterations a step over some 625 PSP transistors, so the bench stays above 3 minutes.
- **Coarse warm-up moved the first edges.** A warm-up at 10 steps a clk cycle left the divider's power-up state otherwise at ss, and its third out edge came 2 ns after the one the sequence pass found, so the sequence pass stopped. The warm-up keeps the sequence pass's step.

## Ring bench and model ring run time

- **Ring read while its mirrors still moved.** The ring bench and the model's ring deck read three periods from the first or second rising edge after the operating point. The mirrors move from the operating point to their running level with a time constant near 1.3 ns, so the fast codes read up to 0.6 % off a reading taken after 10 ns (at tt, code 48 at vlo 0.62 % slow and code 31 0.60 % fast), and f_high and f_max read 0.45 % low. Whether the count began on the first or the second edge depended on where the period estimate fell, which moved single codes by another 0.4 % (code 7 at vlo, tt). Both decks now step several codes in one run, wait 4 ns or two periods before the first reading and at least a period after every code step, and read one whole period. The ring bench is within 0.19 % of the 10 ns readings at the sampled codes at tt, ss and ss -40 C.
- **A code step disturbs the next period.** Right after a step the first whole period was up to 0.6 % off at tt and up to 1.2 % at ff for the model's larger steps, and the second was settled to 0.02 % for single-code steps but still 0.16 % off after 43 to 53 at ff. The ring bench waits one period and the model deck one and a half.
- **Model ring's upper half started with the wrong step.** The deck ran code 32 at its lowest level with the period of code 0, about twice its own, so that run had about 25 steps a cycle and read 2.9 % slow at ss. Every run now has at least 50 steps in its fastest period, or it is repeated with the measured periods.
- **Smallest band overlap at ss was overstated.** With settled readings overlap_min_pct at ss is 3.69 % instead of 3.90 %, still over the 3 % limit.
- **Ring power figure follows the reading nearest 1.0 GHz.** With settled readings the nearest window at tt is code 45 at vlo (0.9985 GHz, 1.246 mW) instead of code 40 at vhi (1.392 mW), so ring_power_mw moved by 10 % with no change in the ring.
- **Ring run time still over budget.** The stepped runs take the ring bench to 0.46 of its former iterations (0.42 of its CPU time, about 2.8 CPU-minutes a corner in CI) and the model ring to 0.67 (about 1.3 CPU-minutes), against budgets of 2.5 and 1. The 4 ns start of each run and the wait after each step are what remains, and shorter waits moved readings by 0.2 to 0.4 %.

## Ring layout and extraction

- **Stage nodes carried about 45 fF of wiring against 6 fF estimated.** The first drawing laid one TopMetal1 sheet over each capacitor array and ran the three stage-node tracks side by side in the channel between the nmos and pmos rows. Magic gave each stage node 44 to 48 fF of wiring: about 12 fF to the substrate, 9 to 10 fF to the bank bottom plates under the sheet, and 8 to 9 fF between the stage-node tracks themselves, which swing in opposite phase. The ring's top at ss -40 C fell to 1.080 GHz (ring configuration's bench), against 1.323 GHz on the wire-loaded schematic. Second drawing: TopMetal1 strips over the unit columns only, joined above the array, and an empty track on each side of every stage-node track: 43 to 45 fF, 1.104 GHz. Third: the left section's own nets moved onto the tracks left empty under the stages, which shortens the channel and every drop across it: 40 to 42 fF, 1.125 GHz at ss -40 C and 1.165 GHz at ss 125 C. The bank bottom-plate coupling stays (TopMetal1 must cross the plates' margins between units), and most of what remains is wire to the substrate and the n-well over the channel's height.
- **The extracted ring made the benches several times slower.** Magic gives every gate finger as a device of its own, 290 transistors against the schematic's 56, and the ring bench at tt took 563 s against about 170 s on the schematic. scripts/merge_fingers.py writes the same netlist with each transistor's parallel fingers as one device with a multiplier and the fingers' mean junction areas and perimeters; the ring configuration's bench gave the same top frequency to five digits on both netlists (1.12523 GHz at ss -40 C). One device of ng fingers with the summed areas and perimeters ran the ring 7 % faster and is not used.
- **The model's ring deck missed a reading on the slower ring.** Its period estimates still follow the schematic's shape along the codes, so one reading fell outside its window; the deck repeats such readings with longer estimates, but ngspice's 'Error: measure' line for the miss made the block measurement fail. The measurement script now accepts that message for the deck's two search measures alone.
- **Duty trim missed 48 % under mismatch on the extracted ring.** Sample 16 at tt ended at trim code 5, 47.81 %. The same sample with the reference moved by 0.25, 0.5 and 0.75 ns ended at codes 6, 8 and 6 (48.40, 49.85, 48.43 %): the sensor's phase dependence, open since the duty bench was merged into one run, decided it. Both nodes of each average restarted from mid-supply every cycle, so the partial clock cycle at the start of integration carried weight. A linear model of the two RC sections gave +-0.95 % of duty at 1 GHz for that scheme, and +-0.11 % with the first node left running and only the second precharged, with 8 % of the previous trim step left at the decision. The first node's precharge switches are gone. With them gone, sample 16 ends at codes 9, 9, 9 and 8 (50.41, 50.42, 50.41, 49.79 %) with the reference at 0, 0.25, 0.5 and 0.75 ns, and the 20 samples at tt span 49.14 to 50.41 % (duty bench, extracted ring).
- **The first clean-clone run on the extracted ring failed at ss.** The ring bench missed one reading at ss and repeated it, as its search does, but signoff voids a run on a failed measure that other lines use unless the bench lists it; the ring bench now lists t1 and best_end in may_fail. The model bench at ss, whose noise search now runs 18 ns a point for the slower ring, took over its 30 minutes of wall time with the machine loaded three times over (about 12 minutes on a quiet machine); it has 60, and the divider bench, which took 23 of its 30, has 45.
- **Benches timed for the faster schematic ring.** On the extracted ring the divider bench's count of the ring's rising edges over 3 ns found three at ss -40 C (1.16 GHz) and stopped; it counts over 5 ns. The noise budget's band search read 12 ns a point and found three edges of band 15 at ss; it reads 18 ns, four cycles of the slowest band. The ring configuration's first deck stepped 15 ps, under 50 steps a period above 1.3 GHz; it steps 8 ps.
- **The layout fault's build refused the fault.** Its build was make layout, which also extracts, and the extraction's own match stopped on the planted break, so signoff counted a failed build and no catch. The fault now builds with make gds, which only draws, and LVS catches it.

## Band search restarts and acquisition steps

- **A command inside a band trial took that trial's count.** With RATIO 20.0 and CTRL enable, the trials ran at codes 32, 48 and 56, and a RATIO write of 19.5 made 14 us after search_running rose landed 160 cycles into the window of code 56 (logic_command_in_trial, model on the tt table). The search counter's abort was tied low and the counter ignores a start while busy, so the restarted search's trial at code 32 took the old window's count, 341 against the 238 that code 32 gives. It read fast, the lower half was searched, the search ended on code 31, and STATUS.cal_failed was set at 132 us with vctrl at 1.20 V and the output gated. A RATIO write 61 us into the table sweep (logic_command_in_sweep) stored for code 0 the count of the open window, counted half at code 21 and half at code 0 (75 against the 58 that code 0 gives). No search at tt reaches code 0, so that case passed before the fix; the goasc_ctrl testbench, which checks every table count after a CTRL write inside the sweep, failed on it. The counter is now aborted whenever the search is disabled, and a trial opens its window only once the counter is idle, so the one count that it takes is its own.
- **Acquisition stepped slower than a drifting ring.** In logic_drift_fold_up (model, tt table) the ring slows to 72 % over 120 us from 52 us. The search reran at 90.9 us and ended on code 40 at 123.3 us, and from there a step came only once the lock detector had confirmed lock, four windows of 128 reference cycles after the 2 us step, so the band climbed one code every 12.7 us (41 at 134.1 us, 45 at 185.1 us). The case ran out at 191.0 us on code 45 with vctrl at 0.954 V and no lock. In acquisition a held vwin flag now steps the band once the loop has settled, STEP_CYCLES after the search or after the last step, without waiting for lock. Codes 41 to 48 followed at 129.8 to 172.3 us, one every 4.8 to 7.7 us, and lock came at 185.1 us, 94.1 us after the search began (the case allows 100). STEP_CYCLES (2 us) stays: after the step to code 34 at 80.2 us in logic_drift_step, once the ring had stopped drifting, vctrl fell from 0.826 to 0.766 V within 0.65 us and stayed within the triangle's swing of its new level from 1.2 us on, in line with the 1 MHz closed-loop bandwidth and the slower tail of the filter's zero.

## Preset in the model

- **C1 preset at once.** The model set the C1 node and vctrl to the preset as soon as preset_en rose, but the filter reaches C1 through R and the preset tap with a time constant of 1.70 us at tt, 2.15 us at ss and 1.34 us at ff (filter preset run, schematic filter). A table relock holds the preset for 0.80 us, so from a lock point of 0.748 V the filter releases C1 at 0.692 V and the ring restarts about 3 % fast, where the model had 0.597 V. The model now relaxes C1 with the measured time constant (lpf_preset_tau in the parameter table) and holds vctrl on the divider between the preset source and C1, and releases C1 at 0.691 V. The relock times moved by one reference cycle (4.61 to 4.59 us for the relock row's case, 4.62 to 4.60 us from 0.748 V), since 3 % is about one count of a 32-cycle window, which the confirmation allows.
- **Typical table behind the model's ring deck.** Regenerating the typical table with the circuits unchanged moved ring_band by up to 0.10 % (band 31 at 0.35 V, 712.2 to 711.5 MHz). The table had been written before the model ring deck's period shapes were changed for the extracted ring, and that deck's earlier version gives the old table to 1e-7. The model bench measures its own table on every run, so only the logic bench had used the stale one.
- **Preset deck stopped at once.** ngspice does not expand a `.param` inside `.control`, so `tran` with the stop time as a parameter was refused and the deck ran no transient. The stop time is written out.

## Logic's OpenROAD flow (flow/)

- **Setup repair built chains of buffers.** After the clock tree, the stock repair_timing's rebuffering put 30 sg13g2_buf_1 in series on fb_clk paths of the ramp, 4.2 ns at the slow corner, while its own estimate said the paths had improved: the design it wrote out timed 1 ns worse than the repair reported, and the global router's incremental pass after the next repair stopped on congestion (GRT-0116). The flow's repairs run without the buffer move (SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone); neither the chains nor the congestion came back.
- **fb_clk adders too slow at the slow corner.** With the flow's flat synthesis the 29-bit n_mod subtraction (ramp.ratio to triangle.n_mod) was 25 cells in series, 4.3 ns at the slow corner before any wire, and the routed design missed the 4.60 ns fb_clk by 1.03 ns there, on n_mod, the ramp's remaining count and distances, the triangle's product and offset and the modulator's sums. SWAP_ARITH_OPERATORS and OPENROAD_HIERARCHICAL, as the kit's gcd sets them, synthesise each operator as a module of its own with ABC's delay script: worst slack after placement went from -1.70 to -0.63 ns, and the routed design meets 4.60 ns with 0.36 ns to spare.
- **Icarus refused the kit's cell models.** iverilog stops on the cells' specify blocks ("ifnone with an edge-sensitive path is not supported"), and the flops read their pins through delayed_* nets that only a timing check drives. flow/gl_models.py writes a copy without specify blocks, with the pins read directly and 0.1 ns on each register's outputs, so that the zero-delay clock tree cannot let a register see its neighbour's new value on the same edge.
- **Operator instances kept no activity.** In the hierarchical netlist some operator instances are named like `feedback.modulator.next1\ALU_...`; Icarus writes that backslash into the VCD's scope as it is, and OpenSTA's VCD reader takes it as an escape, so 5,253 pins kept no activity from the VCD. flow/run.sh doubles backslashes in the VCD's scope lines, and the measurement fails unless every pin is annotated.
- **Drivers without parasitics.** OpenSTA found 116 to 158 drivers with no SPEF net: the clock tree's dummy loads (clkload*), whose outputs drive nothing. flow/sta.tcl counts only drivers that have loads, which must be none.
- **Detailed routing takes most of the run.** Of 77 CPU-minutes for the whole bench (31 minutes of wall time on three cores), the detailed router takes 64: pin access 6, three full passes of 11.5 to 13.3 CPU-minutes over 11,000 nets with 3,400, 1,000 and 860 violations after them (Metal2 shorts and spacing), 4 of repairs, and 11 more when three antenna diodes go in after routing and the router runs its pin access and repair passes again. The global router's stage takes 7, mostly its own pin access. A lower density (35 % utilisation, 0.45 placement density) left the first pass's violations at 4,300. The kit's gcd shows the same pattern at its size (119 violations on 430 nets after the first pass, 3 CPU-minutes of pin access, 9 CPU-minutes in all), so the cost is the router on this kit, and the bench stays far over a 10-minute budget.
- **Metal2 crowded in the first routing pass.** The cause of the 3,600 violations after the first pass was the global router's layer split. With 0.3 on every layer it put 52 % of its demand on Metal2 and 4 % on Metal4, but every pin's Via1 lands on Metal2 and the detailed router adds a wrong-way Metal2 jog on almost every net (10,900 of them after one pass), which the global router does not count. On the saved routing of 6e55f71, 0.7 on Metal2, 0.5 on Metal3 and 0.3 above gave 1,907 violations after the first pass against 3,596, with Metal2 shorts down from 1,204 to 219. In the full run the passes went 1,820, 290 and 254 to a clean design, against 3,596, 1,023 and 795. 0.85 and 0.7 moved the violations to Metal3 and Metal4 (2,041). A denser floorplan (55 % utilisation, 0.68 placement density) gave 2,083, 295 and 220 over the first three passes at the same CPU time a pass, so it was dropped. Most of what the first pass leaves are Metal2 same-net notches of 0.175 um beside those jogs, spread evenly over the die and over every cell type (0.07 to 0.28 a cell), so each of the next two passes still reroutes every worker and costs 4 to 6 CPU-minutes.
- **Pin access ran twice.** The global route stage runs the detailed router's pin access (5.5 CPU-minutes) and keeps the access points in its database, and the detailed router ran it again (7). The router now starts from the stored points (-no_pin_access), which gave the same 3,596 violations on the old routing. Antenna diodes that go in after detailed routing are new cells, so flow/post_route.tcl runs that repair with a rerun that does its own pin access. One thread instead of three takes the same CPU time for pin access (4.5 minutes), so the thread count is no lever.
- **The platform's tracks multiply pin access.** With the platform's own tracks (Metal2 at 0.42 um in x, off the 0.48 um site), pin access found 1,461 distinct instance placements against 84 on the cell grid and had not finished after 6 minutes on three threads; the kit's gcd shows the same (297 distinct of 399 cells, about 2 CPU-minutes for each pin access). The tracks stay on the cell grid.
- **A table without reset grew the design.** Every flop of the kit has a reset pin, so the table's 704 flops without their reset kept sg13g2_dfrbpq_1 with RESET_B tied high, and the flow's tie repair gave each pin a tie cell of its own: 759 sg13g2_tiehi and 11,716 cells against 10,957. The gate-level power run of that netlist also counted 1,533 modulus changes in its window against 1,787 for the design with the reset, which was not followed up. The table keeps its reset. Dropping the stored LSB saved no flop either, since synthesis had already removed the 64 constant ones.
- **A clock tree of sg13g2_buf_16.** Without a buffer list the clock tree used sg13g2_buf_16 alone (378 of them), which took 4.1 of the 9.2 mW of logic power. With sg13g2_buf_4 the routed design measures 6.6 mW and its worst skew after placement grows from 0.13 to 0.20 ns. The rest is mostly the flops' own clock power (4.7 mW at 50 MHz for 1,669 flops), which only clock gating removes.
- **A load reached through a diode's pin.** The detailed router connected reg_we and test_mode to their input buffers through the Metal1 pin of an antenna diode. The extraction does not follow a cell's pin metal, so OpenSTA listed those drivers as partially annotated, and flow/sta.tcl stopped on a port name in that list. It now reads the diode nets from the DEF (the Verilog netlist leaves the diodes out) and lists such loads apart; on a net without a diode they still count as drivers without parasitics.

## Logic flow CPU time

We ran the flow on one core on the design with the clock gates (11,100 cells) to see where its time goes. Global routing itself takes 5 s and ends without overflow, with Metal2 at 59 % of its derated tracks, so there are no congestion iterations to cut. The global route stage's 456 CPU-seconds are its pin access (334 s) and the repairs after it. The first detailed route takes 1,536 s: iteration 0 551 s, leaving 2,033 violations (Metal2 spacing 710, Metal2 shorts 249, 961 rechecks at worker edges, little above Metal2), then 493, 347 and 142 s for 326, 239 and 5. One net then fails its antenna check, and the diode that goes in makes the router run again, with its own pin access (399 s) and passes over every worker (the first of them 203 s, leaving 10 violations).

- **Antenna margin at global routing.** A second repair after the stock one, `repair_antennas -diode_only -ratio_margin 30`, found no net within 30 % of a limit, so the net that fails after detailed routing is far from its limit in the global routes and is pushed over by the detailed router's own wiring. It cost 31 s and was dropped.
- **Rerun without pin access.** With `-no_pin_access` on the rerun after the diode, OpenROAD aborted in the router's guide processing (an out-of-range frPinAccess index in GuideProcessor::coverPins), because a diode placed after detailed routing has no access points. Diodes placed in the global route stage do get them. The rerun keeps its own pin access.

## Duty trim rounding and the duty bench's decisions

- **The trim kept the largest code below the decision.** The model's sensor decided high above exactly 50 %, so on the committed tt table the search ended on code 7 (49.34 %) with code 8 at 50.01 %. The sensor now leaks each first node through 400 kOhm to a tap 1.5 % of vdd beyond mid-supply, which moves the decision up by a ratio of rppd resistors, and the model decides at 50.38 %, the sensor's decision at tt in the duty_decision bench.
- **The duty bench decided on a sensor still holding the previous code.** The bench set each trial code 9 ns after a decision, 11 ns before the next one, while the logic holds a code for 16 decisions. At ss -40 C with the former sensor, stepping from code 12 to code 10 at that point gave +4.1 mV at the latch input against -2.0 mV once settled, about a quarter of the 22.6 mV between the two codes. After trial 12, code 10 (49.94 %) read high, so the cold search ended on code 9 (49.07 %), and at ss 125 C on code 9 (49.56 %) instead of code 10 (50.31 %), though the settled sensor decided at 50.04 and 50.43 % there. The step set 1.5, 3 and 5 ns after the decision left 3, 8 and 12 % of the difference. The bench now reads each decision 2.5 ns after the edge, sets the next code at once and reads the decision again at 5 ns, where it must not have changed.
- **The sensor's own decision moves with temperature.** Settled on each code (two integrations, the second read), the former sensor decided at 50.28 % at tt, 50.43 % at ss 125 C, 50.04 % at ss -40 C and 50.08 % at ff -40 C, interpolated between neighbouring codes with about 0.1 % of scatter from the clock ripple at the decision. Half a trim step is 0.33, 0.38, 0.41 and 0.23 % there. The cause, somewhere in the averages of clk_out and clk_out_b, was not found. The offset resistors add 0.15 % by design (0.05 to 0.19 % read the same way), and the duty_decision bench now puts the decision at 50.38 % at tt, 50.42 % at ss, 50.17 % at ss -40 C and 50.42 % at ff, within 0.24 % of half a step at every corner against 0.38 % before. A reading moves by about 0.1 % between runs with the phase of the clock's ripple at the decision, and under mismatch the trimmed duty spreads by 0.61 % rms (20 samples at tt), mostly the sensor's, so there the search ends on the nearest code in 8 of 20 samples, and the trimmed duty is centred on 50 % (mean 49.96 %) where it sat half a step low.
- **The duty bench cannot take longer steps.** With steps of up to 50 ps in place of 20 ps, the band search ended on another vctrl and trim code 12 read 0.71 % low at tt. With 10 ps steps every trial code read 0.05 to 0.07 % higher than with 20 ps, so the bench keeps 20 ps. Its time goes into the ring at that step (about 51 points a nanosecond) for the band search and four reference cycles of trim.


## Passives against the process

- **Phase margin under 55 degrees at ss_bcs.** With the slow process at 1.14 V and 125 C and the bcs resistors and capacitors, the model bench gives 52.56 degrees, at band 51, a ratio of 19.73 and vctrl 0.76 V, the top of the window. The ring's gain there has flattened to 0.107 GHz/V and puts the crossover at 256 kHz, while the filter's bcs R and C1 (25.8 kOhm, 37.7 pF) lift the zero to 164 kHz, only 1.56 times below the crossover. The margin recomputed with the ss_wcs filter on the same ring and pump is 61.4 degrees, and with the ss_bcs filter on the ss_wcs ring and pump 55.8 degrees, so both shifts take part. The filter was resized for it (see Loop filter resized for the slow process with fast passives).

- **Phase margin under 55 degrees at ss_bcs.** With the slow process at 1.14 V and 125 C and the bcs resistors and capacitors, the model bench gives 52.56 degrees, at band 51, a ratio of 19.73 and vctrl 0.76 V, the top of the window. The ring's gain there has flattened to 0.107 GHz/V and puts the crossover at 256 kHz, while the filter's bcs R and C1 (25.8 kOhm, 37.7 pF) lift the zero to 164 kHz, only 1.56 times below the crossover. The margin recomputed with the ss_wcs filter on the same ring and pump is 61.4 degrees, and with the ss_bcs filter on the ss_wcs ring and pump 55.8 degrees, so both shifts take part. The ring's stronger boost (below) lifts the gain at the top of the window, and the margin is 57.83 degrees, at band 52, a ratio of 19.97 and vctrl 0.76 V.
- **Window comparator sample stopped at tt_wcs.** Under 20 mismatch samples at tt with the wcs passives, sample 19 stopped with "Timestep too small" at xvwin.ck_n at 446 ns, the instant the lower comparator decides, and gave no figure. The other 19 samples read 1.31 to 7.04 mV. The sample's deck run again by hand stops at the same instant, and reads 5.03 mV with typical passives and 5.15 mV at tt_wcs with Gear integration, so the trapezoidal rule fails at the latch's decision. The bench is unchanged in this tree.
- **Band overlap under 3 % at ss_bcs.** The ring bench at the slow process with the bcs passives read 1.41 % between codes 55 and 56 at 125 C (1.020 to 1.075 GHz and 1.060 to 1.117 GHz over the window) and 2.93 % at -40 C, against 3.38 % at ss_wcs. Nine pairs of the upper half were under 3 % at 125 C, not only 55 and 56 (59 and 60 read 1.72 %, 61 and 62 1.99 %, 62 and 63 2.61 %). The upper half's bands spanned only 5.1 to 5.7 % of the window there, against 7.3 to 8.2 % at ss_wcs and 8.0 to 8.8 % in the lower half. An operating point of the extracted ring gives a diode current 13 % higher at the top of the window than at the bottom, but at 4.9 times the diode current the stages were no longer starved at the top of the window, and the frequency rose only 5.3 %.
- **The bank's carries are heavy, but the bank alone cannot mend the overlap.** A fit of the measured periods to the five bits gives bit weights of 1, 2.22, 4.57, 9.42 and 18.84 times bit 0 in the upper half at ss_bcs (1, 2.19, 4.47, 9.15 and 18.3 at ss), because the low bits' bottom plates carry more parasitic capacitance a unit and keep more of their capacitance when off. The steps at the carries into bits 3, 2 and 1 were up to 3.9, 3.5 and 3.2 %, against 1.9 to 2.5 % for a bit-0 step. Computed from the measured tables, with no new simulation, bit 3 cut to its ideal weight gives 1.60 % (codes 47 and 48 then take the large step), and a fully binary bank gives 2.47 %, since a bit-0 step alone is 2.5 % at the top against the 5.1 % span. Scaling that binary bank down by a further 13 % raises the top to 2.73 % but leaves only 0.70 % between codes 31 and 32 at -40 C, where the two halves meet.
- **Fix: a stronger boost with a wider first diode.** XRboost is 11 kOhm instead of 27 kOhm, XMboost is 24 um and its switch 5 um, and XMdio_a takes 2.5 um from XMdio_b, so the upper half's stages run at 4.4 times the diode current instead of 4.9 and the lower half keeps the diodes' sum. The extracted ring then reads 3.76 % at ss_bcs (codes 23 and 24 of the lower half, which the change leaves alone; 4.09 % is the upper half's least) and 3.13 % at -40 C. f_max moved by -0.46 % at ss and +0.58 % at ff. The upper half's Kvco/f rose 1.4 to 1.5 times at every corner, to 0.429 to 0.480 /V at ff, over the 0.45 /V that the filter was planned for. The model bench on the changed ring gives phase margins of 61.89, 62.63 and 61.35 degrees at tt, ss and ff (64.2, 63.2 and 63.6 before), and 57.83 degrees at ss_bcs, where the margin had missed at 52.56. At ff_wcs the model bench stopped in its divider deck ("no fb_clk edge 3"), which holds no ring, so its margin (61.25 degrees before) was not measured. The ff loop gain rose 1.43 times, and the same factor at ff_wcs puts its margin near 56 degrees by arithmetic on the old crossover.
- **Metal3 notch on the pvco track.** With XMboost drawn with 10 and then 8 fingers, the pvco pad of XMboost_en came 0.47 and 0.58 um from a pmos row's pvco pad on the same track in channel C1, a notch under the 0.21 um of M3.b. XMboost has 6 fingers.


## Loop filter resized for the slow process with fast passives

- **Phase margin 52.56 degrees at ss_bcs.** The plan sized the filter for a ring gain of 0.20 to 0.45 /V of its frequency. At the slow process and 125 C the ring's gain flattens at the top of the window to 0.107 GHz/V near 1 GHz (about 0.11 /V), and the bcs passives shorten R C1 by a fifth. The crossover (256 kHz) then sat only 1.56 times above the zero (164 kHz). R was lengthened from 109 to 135 um at the same 1 um width as the bias cell's Rref, C1's side went from 167 to 160 um and C2's from 35 to 28 um (34.7 kOhm, 38.4 pF and 1.23 pF at tt). The model bench gives 59.34 degrees at ss_bcs and 65.42 to 67.22 degrees at the other crossings and at tt, ss and ff, and 62.57 degrees at ff_wcs by arithmetic on that run's block outputs. The jitter at ss rose from 1.147 to 1.213 ps rms. C2 is now below the 1.8 pF that the design review's fix for the modulator's ripple (R8) keeps, and the modulator's line at Kvco / f 0.45 rose from 0.722 to 1.092 ps against its 1.5 ps budget. Keeping C2 at 35 um (1.89 pF) with R at 125 um and C1 at 175 um gives a worst margin of 58.40 degrees (ff_wcs) by arithmetic on the first runs' tables with that filter fitted by the model's filter deck (no bench run). It takes 31,850 um2 of cap_cmim, and the model's pure step at tt settles by cycle 163, against 155 for the sizes chosen.
- **Model bench stops at ff_wcs in the divider deck.** model_divider.sp ends with "measure tout when(WHEN) : out of interval" at ff_wcs with either filter, so the bench prints no model row there. The deck has taken the second and third fb_clk edges of its 32 ns run since it was last changed, after the crossings' first runs, in which ff_wcs passed. A copy of the ff_wcs deck run by hand to 60 ns puts the first fb_clk edge at 8.67 ns and the third at 32.67 ns, just past the stop, so the run is too short at this crossing. The first edge can come up to a whole output period (12 ns) after the start, so the deck now runs 40 ns, and ff_wcs gives every model row.

## Block bench CPU time

- **Divider warm-up simulated twice.** The warm-up pass ran 50 clk cycles to find the third out edge, and the sequence pass ran the same start again with the words placed from that edge, so about 12 % of the bench's simulated time was a repeat. The counting run now stops on out's rising edges, writes the sequence into the modulus sources 1 ns after the third and resumes. At tt the third edge came at 13.571 ns in both decks and every count was right. At tt the counting takes 17,344 time points against 19,968 (13 % fewer, at the same four Newton iterations a point); the sequence itself is already one transient with the modulus changing every out period, and its 320 clk cycles at 50 steps remain.
- **A source altered in a stopped run sets no breakpoints.** ngspice arms a PWL source's next corner only when the run reaches the corner it had armed, so the words written after the stop are followed without breakpoints. With no breakpoint left in the run, trap's step-to-step ringing in the sampled clk current grew to about 0.4 mA by 95 ns, where the old deck's breakpoints had held it near 0.1 mA. Node voltages and edges did not move (clk to out 0.53871 and 0.53863 ns), but the input capacitance, taken by meas over a window whose ends fall inside steps, read 15.3 fF on the old grid and 8.6 fF on the new one. It is now summed over the whole steps inside the window, where the ringing cancels, and reads 15.9 fF on both grids.
- **Window comparator ramp simulated past its decision.** Each threshold's run went on to 0.85 us after its comparator had switched, at about 0.45 us. Each run now stops once its comparator has switched. The 20 samples at tt gave the same offsets to the last printed digit, in 0.60 of the CPU time.
- **Ring chunks run twice.** The vlo estimates of codes 24 to 31 and 56 to 63 came from a straight line through the chunk below, while the period bends down towards the top of each half, so the fastest code read 3 to 4.8 % faster than its estimate, under 50 steps a period, and the chunk ran again. The clean-clone run of commit 6e55f71 ran 25 transients for the 23 jobs at tt, ff and ss -40 C and 26 at ss. The first vhi chunk of the upper half took a ratio of 0.9 where ss has 0.925, so a reading missed its window at ss. Each chunk's estimates are now the mean of the straight line and a quadratic fitted to the whole chunk below, within 2.6 % at every corner's table, and vhi at code 32 takes code 31's ratio. At tt the bench ran 23 transients for its 23 jobs instead of 25 and 10 % fewer time points; f_high moved from 1.53424 to 1.53426 GHz, the smallest overlap from 5.446 to 5.453 %, the power from 1.420 to 1.423 mW and the drift from 0.004943 to 0.004946 %/K, since those readings now come from other steps.
- **pfdcp ran its lagging cycle's reset and the whole leading cycle for one current.** After the up current is read at 26.8 ns, the lagging cycle's reset, the falling edges and the leading cycle took 45 % of the time points of each 45 ns run. Each point's run now ends at 26.9 ns, and the down current comes from a run of its own with fb 2 ns ahead of the first ref edge, read over the same span after fb's edge, which ends before ref's edge. The net charge and the up current are unchanged to every printed digit; the down current, now read from the operating point rather than after three detector cycles, is 0.07 % higher at vdd/2 (9.934 to 9.941 uA at tt), which moves the figure from 13.292 to 13.282 ps. The deck takes 20 % fewer Newton iterations (40,145 to 31,984 at tt) despite five more operating points.
- **A source written back moved pfdcp's figure by 0.85 ps.** Writing fb's PWL back from the control section with the deck's own values gave corner times one or two bits off the netlist's (5n parses to 4.99999999999999928e-09 in the netlist and 5.00000000000000010e-09 in the control section), and the figure went from 13.292 to 14.136 ps at tt with the step sequence. The sweep's runs therefore never alter fb, and the down current's runs come after all of them.
- **Options are not applied on resume, and a stop before an earlier run's end is refused.** A reltol given to a stopped run does not change its steps after resume, so a run cannot loosen its tolerances after its figure's cycle. A stop condition set below the time at which an earlier run was stopped is refused as a breakpoint in the past, so pfdcp's runs end by their stop time rather than by a stop.


## Settling run length and lock about the tracking lag

- **Lock judged about zero on a run that had not settled.** The settling run stopped at 1.2 us, and locked asked for 35 cycles within half a VCO period of zero. At ss the residual was still falling through that window when the run ended, from +353 ps at 0.44 us to -476 ps at 1.14 us. The run now lasts until the model's residual has settled: the model's step run comes first, and the cycle from which its 5-cycle mean stays within 50 ps of its final value, 20 % more, and a hold of 50 cycles give the settling run's length (204 cycles at tt and 251 at ss in the trial runs on the former filter). The settling run is then judged on its own waves about its tracking lag, the mean residual over the hold.
- **The rule alone passes a short run at the undershoot.** Cut at 89 cycles, the model's tt residual passes the rule at its undershoot (a lag of -390 ps against -214 ps at the end of a 580-cycle run), because the trough stays within 50 ps for more than 50 cycles. The length therefore comes from the model's long run, never from the first hold that passes.
- **The settling run's share of CPU tripled.** At 0.6 to 0.9 CPU-seconds a nanosecond, the trial runs took about 49 CPU-minutes at tt and 58 at ss, against 15 to 17 for 1.2 us. An analog copy of the oscillator for the waves (a dac_bridge at the ring's rate) cost 4.4 % of the Newton iterations, so the oscillator's edges come from eprint of its digital node.
- **Time points at the reference's edges.** Over ten settled cycles of the trial's tt run the settling run took 1,935 time points a reference cycle. About 1,200 fell in the 2.5 ns about the reference's rising edge, where the detector, pump, window comparator and reference buffer switch, and about 600 about its falling edge (the buffer, the feedback clock's falling edge and the comparator's reset). Between the edges the 100 ps step limit gave 10 a nanosecond. None of the 397 oscillator events in 200 ns fell on an analog time point, so the digital oscillator costs no points of its own. From a 400 ns run at chgtol 1e-18 and reltol 1e-4 (2,122 points a cycle over its last ten cycles), the default reltol gave 1,023 points a cycle and chgtol 1e-15 with it 484, with feedback edges within 0.9 and 1.1 ps of the reference run and the filter's charge within 0.0003 and 0.003 fC a cycle. The defaults (chgtol 1e-14) gave 327 points and 2.9 ps; over the whole 204-cycle tt run they kept the feedback edges within 3.1 ps of the trial's and moved the tracking lag from -227.6 to -229.4 ps, with the same hold. Gear's second order took 26 % more points than trap. A step limit of 1 ns moved the edges by 5.4 ps, because the oscillator integrates its phase with the frequency at the end of each step. KLU took 9 % less CPU on the same points. At ss, over the whole 251-cycle trial run, chgtol 1e-15 kept the feedback edges within 1.5 ps of the trial's and the lag within 0.7 ps (-374.6 against -373.9 ps) with 111,665 time points against 479,365, and the defaults within 3.9 ps and 1.8 ps. The deck now runs at chgtol 1e-15 with the default reltol and KLU.
- **Model and transistors started from different steps.** The trial's step_error_pct of 135 % at tt came from two causes. The settling run placed the reference's source 2 ns ahead of the first feedback edge, but the reference reaches the detector through its buffer 135 ps later, so the transistors started from a 1.864 ns step and the model from 2 ns. The first-edge run now places a source edge after the first feedback edge and measures the reference path's delay, and the settling run leads by the step and that delay (1999.1 ps seen by the detector at tt).
- **The model's pump had no replica amplifier.** Both sources run into the dump node while their switches are off, and the replica amplifier moves the up source until the dump node takes no mean current, so I_up (T - t_up) = I_dn (T - t_dn) in a steady cycle. In lock this raises the pump's gain by T / (T - overlap), 3.2 % at tt, and after a long up pulse the next comparison's up current is higher still. In a pump run at tt with the filter held at 0.585 V, the charge a cycle rose by 10.25 to 10.43 uA a nanosecond of lead against the table's 9.88 uA, and by 10.6 to 11.8 uA a nanosecond of lag after earlier lags. The model's up source now takes the scale (T - t_dn) / (T - t_up) from the last comparison, which put every cycle of that run within 0.33 fC of the transistors' charge, where the table alone missed by up to 2.2 fC (10 %). With it and the same 1.864 ns step, the model met the trial's tt settling run to a gap of 1.4 % of the step, first crossings 0.4 % and settling times 0.1 % apart, and a tracking lag of -226.0 ps against -227.6 ps.
- **The loop bench stays above a fifth of CI's budget.** On the resized filter (R 34.7 kOhm, C1 38.4 pF, C2 1.23 pF) the settling runs last 167, 174 and 164 cycles at tt, ss and ff and take 662, 669 and 676 CPU-seconds, against about 2,900 for the trial's 204 cycles at tt. The whole bench took 2,129, 1,792 and 2,395 CPU-seconds (three corners at once on a machine loaded to about 12 of its 8 cores), of which the ten transistor cycles of the check take 1,164, 837 and 1,430, the ring probes 166 to 183 and the block measurements with the model's step run 109 to 123. The check, at the default tolerances and 50 steps a ring period, is now over half of the bench and keeps it above 20 CPU-minutes a corner. No change to it is in this tree.

## Block bench CPU time, second pass

- **Divider counted at 50 steps a clk cycle.** The counting run's maximum step of a fiftieth of a clk period set almost all of its 17,344 time points at tt. At 25 steps a cycle the run takes 8,681 points at 4.8 Newton iterations each instead of 4, 0.59 of the iterations and 0.62 of the CPU time, and every count is the same at tt, ss and ff (0 miscounts at 1.741, 1.305 and 2.260 GHz). The figures read at one edge moved, since the clk buffers' edges land about 5 ps later on the coarser grid: clk to out from 0.53863 to 0.54159 ns, the clk input capacitance from 15.935 to 15.906 fF and the power from 0.24189 to 0.24284 mW.
- **Window comparator ramp started 40 mV below each tap.** About ten clock cycles of each run came before any offset that the 25 mV limit allows. The ramp now starts 30 mV below each tap at the same 2 mV a cycle, and the operating point that only read the supply is gone. The readings moved by up to one ramp step (1.9 mV at vctrl), which is the bench's resolution: at tt -0.720 to -0.221 mV nominal, 6.916 to 7.384 mV in the worst sample and -0.718 to -2.115 mV in another.
- **Plain Newton spent 1,000 iterations on the duty bench's operating point.** itl1=1000 let plain Newton try that often before gmin stepping, and it never converged there. The bench now goes to gmin stepping at once (noopiter), which saves 4.5 % of its iterations with every figure unchanged at tt, ss, ss -40 C and ff.
- **noopiter moved a pfdcp point.** In pfdcp the same option saved 2 % of the iterations but moved the net charge at vctrl 0.85 V from 2.5 to 11.4 aC (0.24 to 1.11 ps of skew), because the operating point came by another path. pfdcp keeps its default. In vwin_offset the option given in control did not reach the runs after reset, and the deck gives it in its options line, which takes each operating point from 1,184 to 184 iterations with the same figures.
- **The duty bench's static drivers cost little.** Replacing the twelve kit buffers that hold the band, trim and enable inputs with their sources through 1 kOhm took a sixth of the deck's transistors but only 3 % of its CPU time, and moved every trial's duty by about -0.2 % at tt (code 8 from 50.065 to 49.869 %), since the drive of the trim inputs enters the buffer's edges. The kit buffers stay.
- **The seven block benches stay near 100 CPU-minutes.** From the clean-clone CI run's 117 CPU-minutes, the changes above take the divider to about 0.61, vwin_offset to about 0.65 and duty to about 0.96 of their time, about 101 in all, against a goal of 55. What is left is set by steps and tolerances that earlier passes found the figures need. The duty bench spends about 3,800 of its 5,112 time points at tt on four reference cycles of trim at 20 ps (50 ps moved code 12 by 0.71 %), and each of its 24 runs repeats them. pfdcp's detector edges take 9,695 points and 2,045 rejected ones at chgtol=1e-18 and reltol=1e-4, and its ten operating points 14 % of its iterations. The ring bench's 23 runs each start from an operating point (8 % of its iterations) and wait 4 ns or more for the mirrors (about a fifth of its points), and a shorter wait moved readings by 0.2 to 0.4 %. cp_enable's time goes into the detector's edges at the pump's tolerances, as in pfdcp, and gate_start holds a 10 ps step so that no pulse can fall between two samples.


## Logic's power in lock

The plan gives the logic 1.0 mW at 1.0 GHz. The flow bench's gate-level run in lock read 6.57 mW in CI (4.7 mW in the registers, 1.5 mW in the clock tree, 0.3 mW in the gates), because all 1,669 flops took the clock at 50 MHz and each sg13g2_dfrbpq_1 draws about 2.8 uW of its own clock power there. The table and the search registers hold still in lock, so we gated their clocks.

- **The kit's clock gate is on the don't-use list.** The platform keeps sg13g2_lgcp_1 out of the flow, so clock_gate is built of two cells it allows: sg13g2_dllrq_1, a latch open while the clock is low and reset with its domain, and sg13g2_and2_1. The latch holds the enable while the clock is high, so the AND cannot glitch. The cells are instantiated when SYNTHESIS is defined, which the flow's Yosys does; make rtl's synthesis check now defines it too and reads the cells from the typical Liberty as black boxes, and it still refuses any inferred latch. Simulation uses a behavioural latch and AND. CTS builds a tree of its own behind each AND (one clock net each), and OpenSTA infers the gating checks on each AND's enable pin (path group "gated clock") besides the latch's own setup check.
- **Registers behind a gate missed their reset in simulation.** A testbench that starts with rst_n low gives an always_ff block no negedge to wake on, and these registers used to take their reset at the first clock edge. Behind a gate held off in reset that edge never came, and the register and duty trim testbenches failed 5 checks (RATIO, CTRL and STATUS reset values, trim code 8, one done pulse). The behavioural gate now passes the clock while its reset is asserted. The cells stop the clock in reset, where their registers reset without one.
- **First attempt: the table and the search registers.** The table's 704 flops clock only on a sweep write, and the band search's other 70 registers only while a search runs, a command arrives or a pulse has to clear. In the flow bench (make flow on one core, 2,274 CPU-seconds) the routed design drew 4.03 mW in lock: 2.68 mW in the registers, 1.03 mW in the clock tree and 0.32 mW in the gates. It routed with no violation, with setup and hold slack of 0.475 and 0.160 ns at the slow corner and 0.975 and 0.056 ns at the fast. The gating checks' worst slack was 8.67 ns (setup) and 0.715 ns (hold) at the slow corner, and 9.44 and 0.300 ns at the fast. The design has 11,043 cells and 189,057 um2. Of the 4.03 mW, the triangle took 0.73, the modulator 0.49, the ratio ramp 0.47, the ratio crossing 0.26, the register file 0.18 and each frequency counter about 0.16 (OpenSTA per instance on the same activity), so the 1.0 mW stayed out of reach.
- **Second attempt: every register that holds still in lock.** Nine more gates stop the written registers (enable: a bus write), the duty trim (a trim running, a command or a pulse to clear), both sides of the ratio crossing (a word to send or a request to take), the ratio ramp's target and distances (a load or a ramp under way) and both sides of each frequency counter (a window open, its answer due or its count to hand over). The ramp's ratio and step stay on the free-running fb_clk, since the ratio starts the longest fb_clk paths. Each enable is exactly the condition under which the registers behind it change, and the logic's testbenches, the reset test and the logic bench's 29 cases pass unchanged. Of the 1,669 flops, 1,160 are now behind 11 gates. The flow bench (make flow on one core, 3,259 CPU-seconds) gave 2.81 mW in lock: 1.81 mW in the registers, 0.67 mW in the clock tree and 0.33 mW in the gates. It routed with no violation, with setup and hold slack of 0.329 and 0.119 ns at the slow corner and 0.513 and 0.049 ns at the fast, and the gating checks' worst slack was 1.191 and 0.555 ns at the slow corner and 0.854 and 0.235 ns at the fast. The worst setup path at the slow corner is the ratio crossing's enable into its latch, reported against the latch's opening edge with no borrowing, while the latch could borrow another 2.40 ns. The design has 11,118 cells and 190,069 um2.
- **What is left runs in lock.** Of the 2.81 mW, the triangle takes 0.72, the modulator 0.49 and the modulus register 0.09 (1.30 mW for 336 flops that must take every fb_clk edge with the spread on), the clock tree 0.67, the lock detector and its counter 0.22, the sequencer 0.14, the ramp's ratio and step 0.11 and the register file's read port and strobes 0.09 (OpenSTA per instance on the flow bench's activity). The modulator path alone is over 1.0 mW before its share of the tree, so no clock gating reaches the plan's figure with this kit's flops at 50 MHz. Meeting it would take a modulator and triangle with far fewer flops, or a lower fb_clk in lock, neither of which was tried.
- **The table was not made smaller.** With their clocks gated, the band search's registers, the table's 704 flops among them, draw 0.4 uW together in lock, so storing the relock's counts in fewer bits would save area but no power in lock. It was not tried.

## Full transistor loop

- **The detector started one cycle off.** The full transistor loop at tt (make loop_full, extracted ring, commit 132bf3e) placed the first reference edge 2 ns ahead of the divider's third feedback edge with the pump enabled 1 ns before it, as the loop bench's run with behavioural blocks does. The divider's first two edges come before any reference edge, so that reference edge only reset the detector's standing dn, and the third feedback edge then set dn for 18 ns until the next reference edge. vctrl fell from 0.60 to 0.36 V in 80 ns, the ring slowed to 929 MHz, the loop slipped a cycle near 0.17 us and was still pulling in at 0.54 us (ring at 987 MHz, vctrl 0.56 V, residual rising by 0.2 ns a cycle). The run therefore judges lock after a slip from an 18 ns error of the other sign, not from a 2 ns step. The transistor check avoids this because its third feedback edge comes within the detector's reset, 0.5 ns after the first reference edge. A fix to try for the next run is the check's start, with the reference then shifted so that its second edge leads the fourth feedback edge by 2 ns; it was not run here.
- **The check's start with a fixed shift gave a 1.80 ns step.** make loop_full now starts as the check starts (first reference edge 0.5 ns ahead of the third feedback edge, pump enabled 3 ns after it). A smoke run at tt (300 ns, f19c53f's parent tree) moved the reference by a shift computed from the nominal ratio, -1.40 ns, and the detector saw 0.35 ns at the first edge and 1.80 ns at the second: the reference path's buffer takes 0.15 ns of the lead, and the ring at the preset ran 0.26 % fast, so the priming period of 20 ring cycles ended 48 ps late instead of 100 ps. The deck now places the second reference edge in the run, from the ring's measured period, the priming modulus and the reference path's delay (measured by the settling run's first-edge deck), and the runs at tt and ss saw 2.022 and 1.989 ns at that edge.

## Lock about the hold's own mean (design review Q2)

- **A drifting residual passed, and the lag sat on the slow tail.** lockcheck took the final value as the mean of the tail that it judged, so a residual drifting 0.9 ps a cycle to the end of a 100-cycle run (90 ps, never settling) was judged settled, and the printed tracking lag was the mean of a tail still decaying with the loop's slow time constant. Refitted by hand with L + A exp(-n / tau), the settling runs of the clean-clone CI of 9ffd796 had asymptotes of -173.2, -236.7 and -120.8 ps at tt, ss and ff against printed lags (hold means) of -202.5, -282.9 and -142.4 ps. The model's lag was taken over the same cycles by the same mean, so tracking_lag_agreement could not see the bias. Cause: the final value of a loop whose slowest closed-loop pole sits near its zero (R C1 about 1.2 us, 60 cycles) is not reached within a 50-cycle hold, and a mean of the hold keeps a share of the tail. Fix: the hold is judged about the asymptote L of a least-squares fit of L + A exp(-n / tau) over the hold, tau the slowest closed-loop time constant of the linear loop at the preset (model/phase_margin.py, slow_time_constant: the quartic of 1 + L = 0 with the detector's half-period delay as a first-order Pade term; 46.7, 61.0 and 36.5 cycles at tt, ss and ff from the pump and filter at the corner). The 5-cycle means must lie within 50 ps of L for 50 cycles or more to the end. A residual that still drifts has its asymptote beyond the drift, so its early means fall outside the band and it fails; tracking_lag_ps is L, and the model's lag is the same fit over the same cycles of its own residual.
- **The settling run's length.** The model's step run sets the length as before (its first settled cycle on the new rule, 20 % more, and the hold); a settling run that has not settled by the rule runs again 1.5 times longer, up to 400 cycles, so the run lasts until the rule holds. In the hand runs of f19c53f at ss and ff (loop bench with --settle-only) no second run was needed: 191 and 174 cycles, holds from cycle 97 at both.
- **A run cut between a feedback edge and its reference edge.** The judgement paired each feedback edge with its nearest reference edge, so on waves that end just after a feedback edge that leads its reference edge, that edge was paired with the reference edge a period before and read about 20 ns. Feedback edges later than half a period after the last reference edge are now dropped; only the end is cut, so the log's indices still hold.

## Full transistor loop against the settling run (design review Q8)

- **The full loop undershoots deeper than the settling run at every corner.** make loop_full on f19c53f (started as the check starts, 2 ns step at the second reference edge, one thread a corner, stock ngspice) against the loop bench's settling runs of the same tree at the same corner (signoff sim at tt, loop bench --settle-only by hand at ss and ff), compared on the model agreement row's step comparison over the span that both runs cover: the full loop's residual bottoms at -428, -563 and -421 ps at tt, ss and ff against the settling run's -332, -330 and -339 ps, and the comparison reads 18.0, 29.8 and 16.7 % (spans of 1.38, 1.98 and 0.98 us on checkpoints of the runs), over the 20 % that the row allows at ss.
- **Cause: the ring in the running core is faster than its fit.** Counting ring edges against the time-average of the fitted frequency at the core's own vctrl waveform, the transistor ring runs 0.080 % (tt) and 0.06 % (ff) fast from the first cycles, and at ss 0.07 % fast at first, rising to 0.15 % by 0.13 us and staying there; the slope over the vctrl that the loop swept matches the fit within 1 %. The loop therefore starts with a frequency step of 0.6 to 1.5 MHz besides the phase step, which a linear loop at ss turns into about -290 ps of extra transient for 0.16 %. The settling run with its fitted oscillator shifted by those offsets and nothing else (a hand run of loop_bench's settling on the same preset) undershoots to -435, -547 and -408 ps, against the full loop's -428, -563 and -421, and the comparison falls to 13.2, 12.5 and 13.2 % on its gap (crossings 6.9, 3.3 and 6.7 %).
- **Where the offset comes from.** The loop bench's fit is taken from ring-alone decks 30 ns after the ring is enabled. At ss, band 61, vctrl 0.5786 V, the same deck reads 993.40 MHz at 30 ns, 993.78 at 70 ns, 994.21 at 300 ns and 994.41 at 600 ns, still rising; with the rppd's self-heating removed (thermal conductance raised in a copy of the kit's model) it reads the same at 300 ns, so it is not heating. The bottom plates of the bank capacitors whose switches are off float: in that run they rose by 126 mV in stages 1 and 3 and fell by 11 mV in stage 2 between 30 and 590 ns, still moving, and the switches' junction capacitance falls as they rise. The whole core with vctrl forced (pump off, reference parked, then with the reference and pump running) reads 994.22 to 994.28 MHz at 60 ns at the same vctrl, so the core's own context adds about 0.05 %.
- **A probe that misread an edge at its start.** The probes read four periods from the first clk_fb edge after 30 ns. Where a time step straddles that instant, ngspice's meas placed the edge 15 ps before it although the waves cross 11 ps after it (ss, band 61, 0.57 V: 987.9 MHz read, 991.6 MHz on the waves), so a probe could read up to 0.4 % slow; it showed as a slope of 0.78 /V between two fit points 6 mV apart. The probe now skips that edge. Other decks take edges after a td in the same way (ring_top.sp, loop_core.sp's ring period, the duty and divider decks); they were not checked.
- **Mend, on the bench's side.** The probe deck carries the core's wire loads (3 fF on ring_out, 8 fF on icp_ref and ibias_vco, 12 fF on ibias_aux): without them the ring read 0.04 % slower than in the whole core with vctrl forced (ss, band 61, 0.62 V). The fit gains a point 35 mV above the preset, where the step's overshoot takes vctrl (27 to 36 mV in the full loop); there the fit's chord read 0.05 % below the ring at ss. And one probe at the preset runs 600 ns and reads twenty periods there; the whole curve is scaled to pass through that frequency (ring_drift_pct: +0.014, +0.102 and +0.006 % at tt, ss and ff on e4c2cfe). The loop bench costs about a minute more a corner. A defined level on the off plates, which would also remove the creep after every band change in the product, was not built: it needs the ring's layout, extraction, tables and every bench again.
- **What the mend gives.** make loop_full on e4c2cfe (one thread a corner) against the loop bench's settling runs of the same tree: at ss the full loop locks, settled 0.68 us after the step, and undershoots to -337.0 ps against the settling run's -317.2 ps, where the fit before the mend gave -561.7 ps and no lock by the 4 us cap (run of 4249ab5 at ss); at tt it locks, settled 2.36 us after the step, with an asymptote of -172.0 ps against -166.6 ps and an undershoot of -365.9 against -321.6 ps; at ff it locks, settled 2.06 us after the step, with an asymptote of -119.2 ps against -122.7 ps and an undershoot of -415.5 against -338.6 ps. The comparison of the model agreement row reads 13.4, 20.0 and 17.9 % at tt, ss and ff over spans of 3.38, 1.78 and 3.18 us, against 20.5, 31.1 and 16.7 % on shorter spans before.
- **What is left.** With the mended fit the full loop's ring sits on the fit at ss at 0.3 us (0.003 %) and then creeps (below), but at tt and ff it still runs 0.04 and 0.06 % fast, evenly over the reference cycle. The whole core with vctrl forced reads the fit at ff (994.85 to 994.96 MHz at 0.6171 V from 100 to 600 ns, where the fit gives 995.0), and so it does with the pump enabled (994.86 to 995.11 MHz) and with the reference running (994.91 to 995.22 MHz; study decks outside the project, stock ngspice). The whole core with the logic running and vctrl held on the filter, the pump never enabled, reads 0.056 % over the fit at ff (0.1 to 0.5 us, vctrl 0.6177 V), so the offset comes with the moduli switching or with vctrl on the filter rather than a source; the two were not separated. The ring also keeps creeping at ss after 600 ns, by about 0.024 % a microsecond (0.003 to 0.032 % over the mended fit in the full loop's windows from 0.3 to 1.5 us), a third of the triangle's ramp of 0.068 % a microsecond, which the fit's 600 ns does not carry: the loop must pull vctrl down that much faster, so the full loop at ss holds a lag of -327 ps where the settling run's asymptote is -232 ps. At tt the creep is about 0.007 % a microsecond. A defined level on the off bank plates would remove it.

## Loop gain over the window and the corners

The closed-loop bandwidth ran from 0.77 MHz (ss, band 58 at the top of the window) to 2.39 MHz (ff, band 32 at the bottom) with the filter resized for the crossings, against 0.7 to 1.4 MHz. The loop gain goes as Icp R Kvco/f, and it spread 3.1 to 1 over the corners (model bench tables at tt, ss and ff on commit 3b26b7a's circuits, model/phase_margin.py). The lower half of the band code was not the problem: its Kvco/f stays within 0.24 to 0.33 /V over the window at every corner. The upper half's ran from 0.199 /V at ss at the top of the window to 0.553 /V at ff at the bottom, because the boost branch that is switched in with band5 doubles the slope where the stages are most starved, and at the slow hot corner the stages leave starvation at the top of the window.

We ran the candidates below on the extracted ring's netlist with the one change made in place, the bias block and the output buffer as schematics, at 20 mV pairs about each window end and the middle (a study deck outside the project, faster ngspice build). The figures are Kvco/f in /V at the bottom, middle and top of the window.

- **Enable switches in the way.** Moving XMvctl_en and XMboost_en to the source side of their branches gave 0.405, 0.339 and 0.222 at ss in band 32, against 0.410, 0.349 and 0.207 with them on the drain side. The headroom of the switches is not what flattens the top.
- **No boost.** Without the boost branch, band 32 at ss reads 0.223, 0.216 and 0.161 and band 63 0.203, 0.196 and 0.146, so the upper half's stages droop by a quarter from the middle to the top of the window at ss even without it, where the lower half droops by a tenth. At ff the same bands read 0.288 to 0.254. An operating point at ss shows XMvctl's transconductance falling only from 52 to 44 uA/V over the top of the window, so most of the droop is in the stages, which run at 4.4 times the diode current in the upper half.
- **Boost in both halves.** With XMboost_en tied to en, the lower half rose to 0.40 to 0.58 /V, above the upper half, because its stages are more starved. Rejected.
- **Knee in the boost.** A long boost device (4 um by 2 um, 2 kOhm) or a boost returned to a tap on XRfix at about 0.14 V starts the boost later in the window at ff, but at ss, where the threshold is lowest, it is on across the whole window, and band 32 still read 0.446, 0.463 and 0.327 (long device) and 0.346, 0.335 and 0.221 (tap with 5.5 kOhm). Neither removes the droop at ss, and the tap needs a resistor and a net that the drawing does not have.
- **A pump current that rises with vctrl.** An nmos of 0.5 by 3 um with its gate on vctrl beside the down source added 7 uA at tt and 11 uA at ff at 0.75 V, and almost nothing at the bottom of the window. It raised the largest bandwidth to 3.4 MHz at ff, since the fast cold corner gains most. Rejected.
- **Fix: a weaker boost and a pump current from the beta multiplier.** XRboost is 27 kOhm in place of 11 kOhm, which brings Kvco/f over every band and lock point to 0.258 to 0.356 /V at tt, 0.173 to 0.309 at ss and 0.280 to 0.406 at ff (model bench). Three quarters of icp_ref now come from the beta multiplier, whose current is 16 % higher at ss and 3 % lower at ff than at tt, while the vdd/3 share over Rref is 16 % lower at ss and 19 % higher at ff. Icp x R at vctrl 0.6 V is then 0.369 V at ss, 0.312 V at tt and 0.292 V at ff, 1.26 times as much at ss as at ff, where it was 0.90 times. With R shortened from 135 to 120 um (30.9 kOhm) the linear loop gives 0.756 to 1.323 MHz over tt, ss and ff (model bench), a spread of 1.75 to 1 in place of 3.1 to 1, and a phase margin of 66.0 degrees or more. We chose R from a sweep of R, C1 and C2 over the study's tables at the corners and four crossings, which kept C1 and C2 as they were. What is left is the droop at ss, which holds both ends of the range: band 59 at the top of the window and band 32 at the bottom.
- **The pump at ss runs closer to its headroom.** With three quarters of icp_ref from the beta multiplier the pump carries 10.7 uA at ss in place of 8.5 uA. The pfdcp bench's worst point is vctrl 0.85 V on 1.14 V, above the window's top (0.76 V), where the up source has 0.29 V left: its net charge there is 0.60 fC and the static phase error 54.8 ps, against 36.1 ps before, still under 60 ps; inside the window it is 30.7 ps or less (signoff sim pfdcp at ss, nominal). Under 20 mismatch samples at ss, which CI does not run (its samples run at tt), 10 samples read over 60 ps, up to 102.7 ps, where the tree before the change gives 12.4 to 71.8 ps with one sample over (signoff sim pfdcp at ss on commit 3b26b7a, by hand). A wider up source, or a smaller share from the beta multiplier, would give the headroom back; neither was tried. The cold end of ss, where the beta multiplier gives least, reads 27.6 ps.
- **The loop bench's lock point is not at 1 MHz.** At tt the loop bench locks in band 52 near vctrl 0.60 V, where the bandwidth is 1.19 MHz. Setting it to 1.0 MHz would take the slow corner's top of the window to 0.64 MHz, under the 0.7 MHz row, so the filter centres the whole range instead.

## Logic bench on the regenerated table

The typical table had been measured before the ring's boost was strengthened, and the logic bench's cases were written against it. On a table regenerated with that ring (boost 11 kOhm), seven of the 29 cases failed; on the table of the present ring (boost 27 kOhm, pump current from the beta multiplier, R 120 um), three did.

- **Band numbers of the old table.** logic_command_in_sweep and logic_command_in_trial expected bands 48 to 49 and 47 to 48, the codes next to 1.0 and 0.975 GHz on the old table. On the new one 1.0 GHz falls between codes 52 and 53 at the preset and 0.975 GHz between 51 and 52, and the relocks ended on 52 and 51. Both cases now take the codes next to the command from the table they run on (expect_band_near).
- **Held vctrl read inside a down pulse.** logic_ref_loss read vctrl at the first feedback edge one reference period after the last reference edge. On the table of the 11 kOhm boost that edge came 0.27 ns early, so it had already set the detector's down output, and vctrl read 0.4656 V with Idn R across the filter's resistor, against about 0.593 V before. The pump then stopped and vctrl held at 0.5609 V, yet the check read a move of 95 mV against its 50 mV. The model now takes the held value on the C1 node, which a pulse in flight moves by a few millivolts.
- **A fold case one count from the next band.** logic_drift_fold_down commands band 32's frequency at the preset times 1.006 and expects the search to end on 32. On the new table band 32 is 0.60 % below that ratio and band 33 0.90 % above it, and the search ended on 33. One count of the search's window (256 reference cycles at modulus 16) is about 0.45 % of the count, so the two are a count or two apart and the count's phase decides, as it did the other way on the old table. The case now commands 1.004 times band 32, where 32 is 0.40 % away and 33 1.1 %, and it passes with the search, the fold step and the relock that it was written for.
- **Drift and leave-band cases on the 11 kOhm boost.** With the strong boost each upper band spanned about 18 % of the window, so the 8 % speed-up of logic_drift_fold_down, the 7 % slow-down of logic_drift_step and the 10 % command of logic_leave_band left vctrl inside the window and raised no flag within the cases' time. With the 27 kOhm boost the bands span about 12 % and these cases pass unchanged.

- **A relock case written on band 17.** On the table of the ring with its plates held, lock at 10.0 comes on band 18, where logic_relock_table_top expected the band 17 of the tables before and ramped to that band's ratio at 0.75 V. Search was right, since band 18 is now the nearer code at the preset. The case now names the band by $band(10.0), the code that the bench works out from the case's own table by the search's rule (the half by code 32, then the nearest code in log frequency), which gives 17 on the old table and 18 on the new.

## Ring configuration's top-band deck

- **No tenth period at ss -40 C.** With the 27 kOhm boost the top band at ss -40 C runs at 1.062 GHz, and benches/ring_top.sp, which read ten periods from 6 ns in a 16 ns run, found no eleventh rising edge there ("measure t_b ... out of interval"), so range_high_extracted gave no value. The run is now 18 ns, which holds ten periods down to 0.9 GHz; the other five runs read the same frequencies as before.

## Bank plates held (design review S3)

- **A floating plate crept.** The bottom plate of a bank unit whose switch is off saw only the switch's junction, so it followed most of its stage's swing, went below vss on every falling edge and was pumped through the junction. At ss, band 31 (every unit off), vctrl at vdd/2, the ring read 623.39 MHz 30 ns after its enable, then +0.042 % at 300 ns, +0.063 % at 600 ns and +0.078 % at 1 us; the plates of stages 1 and 3 swung from -0.33 to +0.65 V at 30 ns and from -0.16 to +0.81 V at 1.1 us, those of stage 2 from 0 to 0.98 V. At ff, band 63, it read +0.037 % at 300 ns and +0.046 % at 450 ns. These and the runs below are study decks outside the project: the extracted ring's netlist with the new devices added in place, the bias and the output buffer as schematics, stock ngspice, 15 ps steps.
- **A pull to a fixed mid-supply level rectified the swing.** An nmos from each plate net to an ideal vdd/2, gated by its band bit, conducts hard while the plate is below the level and weakly above it, so the plate's mean rose until its low side barely reached the level. With a smallest device (0.15 by 0.13 um) the plates swung from 0.45 to 1.29 V at ss, above vdd, and the ring ran 5.3 % fast; with a 1 um channel 0.36 to 1.15 V and 1.7 % fast; with 4 um of channel its gate's capacitance slowed the ring by 17 %. A transmission gate of 1 um channels held 0.32 to 0.95 V but slowed the ring by 4 %, needs an n-well in the switch row, and still needs a mid-supply source. Each held the frequency from 30 to 300 ns.
- **Fix: each off plate tied to its own stage node.** XMpl, an nmos of 0.3 by 0.13 um per plate net gated by the band bit, conducts in the low part of each cycle and sets the plate to the node there, so the plate follows the node inside the rails and the unit carries no swing; at ss, band 31, the plates swing from 0.03 to 0.99 V and the ring reads the same frequency to six digits at 30 and 300 ns. Before the enable the plates of stages 1 and 3 wait near vdd less a threshold; the first cycles pull them down within a few nanoseconds. The pulls slow the top of each half by 1.2 % (ss, band 31) to 2.5 % (ff, band 63), through their gates and junctions.
- **The carries of the bank grew with the pulls.** Each plate net's own wiring, its switch's junction and now its pull add a fixed capacitance to the bit while it is off, so the bits weighed 1 : 2.4 : 5.1 : 10.7 : 21.5 in place of 1 : 2 : 4 : 8 : 16 (a least-squares fit of 1/f over each half, ring bench at ss_bcs), and the carry steps were two to three times the single-unit step. The least overlap at ss_bcs fell from 2.60 % to 2.25 % (codes 55 to 56). Smaller units (1.55 um in place of 1.7 um) gave only 2.55 % and raised f_low at ff to 0.458 GHz. One unit of each bit is now a lead unit of 1.95 um, 1.3 units, which makes up the bit's fixed share: the bits weigh 1 : 2.0 : 3.9 : 7.9 : 15.6 and the least overlap at ss_bcs is 3.19 % (codes 61 to 62, the top of the half), with f_low at ff 0.406 GHz and f_high at ss -40 C 1.037 GHz (ring bench on the netlist with the devices added in place).
- **The hold run ran out of memory, then read its own interpolation.** benches/ring_hold.sp first kept every node over its 20 us, about 9 GB a run, and one of four runs side by side was killed; it now keeps clk_fb alone. Its first readings took twenty periods, and at ff the code case (16 to 15) read 577.534 MHz 30 ns after the change and 577.701 MHz 10 us later, 0.029 % apart, while the same deck with the change at 0.5 us read 577.631 MHz at both. A study deck that kept the stage node and the plates read 577.7405 MHz within 0.0001 % from 30 ns to 2.9 us after the same change, with the plates, pvco, ngate and the V-to-I's nodes unchanged to 0.1 mV. Each edge is interpolated between time points of up to 20 ps, a few picoseconds off wherever the time grid falls, so twenty periods (35 ns) read up to about 0.03 % apart in one steady run. The deck now reads two hundred periods from each start.
- **A window read across the band change.** On that deck (commit 6d64090) the ss code case (band 16 at 0.397 GHz) read 396.645 MHz 30 ns after the enable and 396.813 MHz from 500 ns before the change, +0.042 %, while its reading after the change held to 1e-12 %. Two hundred periods at 0.397 GHz last 504 ns, so that window's last edges came after the change at 10.001 us. A study deck outside the project with the band held at 16 read 396.645 MHz from 30 ns to 5.8 us after the enable, within 0.0002 %, and the mended deck with the change at 0.8 us read -0.0001 % (scripts/ring_hold.py --change-us 0.8). The windows before the change and before the end now start 700 ns ahead, which holds two hundred periods down to 0.29 GHz, and a window that reaches the change or the end fails the run.

## Lock rule against a straight drift (design review S4)

- **The whole tail's remainder flattens on a long line.** The first mend judged the remainder A exp(-n_end / tau) of the fit of L + A exp(-n / tau) over the whole tail. Over a long tail the fit's exponential bends to follow a straight line and is flat by its end: a drift of 0.5 ps a cycle with 5 ps of noise left 6.8 ps over a 100-cycle run at tau 47 (tests/test_lockcheck.py, seed 3) and passed, and at ff's tau of 36.5 any tail of 50 cycles or more left under 10 ps for that slope.
- **Fix: the same fit over the tail's last tau cycles as well.** Over one time constant the exponential cannot bend away from the line, and its remainder is about 0.6 slope x tau: 14 ps for 0.5 ps a cycle at tau 47. On a true tail both fits estimate the same remainder. The rule takes the larger of the two (lockcheck.end_remainder). Over 100 noise seeds each (a study script outside the project on lockcheck's functions), the drifts of the review's cases passed 0 of 100 (0.5 ps a cycle over 100 cycles at tau 47: 1 of 100), where the whole tail's fit alone passed 100 of 100 at 0.5 ps over 100 cycles; exponential tails from 400 ps held for two time constants after the band passed 97, 99 and 100 of 100 at tau 36.5, 47 and 61, against 100 with the whole fit alone, and for 1.5 time constants (a true remainder of 11 ps) 16 to 61 of 100 against 27 to 69.
- **What is left.** At tau 36.5 a drift of 0.5 ps a cycle moves 18 ps over one time constant, as a true tail with a remainder of 10 ps does, so it passed 30 of 100 seeds over 100 cycles and 33 over 60; one time constant of waves cannot tell the two apart, and longer waves see only the whole fit, which the line bends. The test keeps that case as an expected failure (signoff/pending, lock_rule_drift).

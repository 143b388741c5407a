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

# GOASC datasheet

GOASC is a spread-spectrum clock generator for one processor tile on IHP SG13G2 with the 1.2 V core devices. A charge-pump PLL multiplies a 50 MHz reference to any frequency from 0.5 to 1.0 GHz. A third-order MASH 1-1-1 modulator drives a multi-modulus divider, and a 40 kHz triangle moves its fractional word down by 0.0085 times the divide ratio, so the output is spread down by 0.85 % at every frequency. The logic calibrates the oscillator's band, trims the output's duty cycle, gates the output until the loop is locked, and retunes the loop when the tile writes a new ratio.

Every figure below names the run that made it. Unless it says otherwise, it comes from the clean-clone CI run named at the end, on the schematic of each block with estimated wire loads and on the extracted netlist of the drawn ring. Model figures come from the real-number model, whose parameters the model bench measures on the transistors at the same corner.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.2 | 1.26 | V |
| junction temperature | -40 | 25 | 125 | C |
| reference frequency | | 50 | | MHz |
| ratio N (RATIO, Q5.24) | 9.915 | | 20.0 | |
| output load, each of clk_out and clk_out_b | | 200 | | fF |

The corners are typical (tt, 1.2 V, 25 C), slow (ss with the slow resistors and capacitors, 1.14 V, 125 C) and fast (ff with the fast passives, 1.26 V, -40 C). The slow process at -40 C is checked as well, since the ring runs slowest there at 1.14 V.

## Pins

The IP is two parts: goasc_core, the analog blocks (`circuits/goasc_core.spice`), and goasc_ctrl, the logic (`rtl/goasc_ctrl.sv`). The tile connects these pins; the rest join the two parts.

| pin | part | direction | function |
|---|---|---|---|
| vdd, vss | core | supply | 1.2 V core supply |
| ref_clk | core, ctrl | in | 50 MHz reference |
| clk_out, clk_out_b | core | out | the tile's clock and its complement, gated by clk_en |
| rst_n | ctrl | in | asynchronous reset, released synchronously to each clock |
| test_mode | ctrl | in | makes BAND and TRIM writable |
| reg_we, reg_addr[2:0], reg_wdata[31:0] | ctrl | in | register write port on ref_clk |
| reg_rdata[31:0] | ctrl | out | register read data |
| locked | ctrl | out | the tile's clock-valid, equal to STATUS.locked |

| internal net | from | to | function |
|---|---|---|---|
| bias_en, preset_en, cp_en, ring_en, clk_en | ctrl | core | bias, filter preset, pump, ring and output gate enables |
| band[5:0], trim[3:0] | ctrl | core | ring band code, buffer duty trim |
| m[4:0] | ctrl | core | divider modulus, 6 to 24, launched on fb_clk |
| fb_clk | core | ctrl | divided clock, clocks the triangle, modulator and modulus |
| vctrl_low, vctrl_high | core | ctrl | vctrl below vdd/3 or above 2 vdd/3 (window comparators) |
| duty_high | core | ctrl | output duty cycle above 50 % (duty sensor) |

## Registers

| register | address | bits | meaning |
|---|---|---|---|
| RATIO | 0 | 28:0 | commanded ratio, Q5.24; a write outside 9.915 to 20.0 is refused, changes nothing and sets STATUS.write_refused |
| CTRL | 1 | 3:0 | enable, spread enable, integer mode, band table; any write restarts calibration |
| STATUS | 2 | 7:0 | locked, busy, calibration failed, search running, drift step, write refused, end flag, reference lost |
| BAND | 3 | 5:0 | band code in force, writable in test mode |
| TRIM | 4 | 3:0 | duty trim in force, writable in test mode |

## Operation

After CTRL.enable is written, the logic enables the bias for 2 us, presets vctrl to vdd/2, searches the band with the pump off, releases the preset and closes the loop with the spread running. Once the loop holds lock over its count windows, the output gate opens and the duty trim runs with STATUS.locked still low; STATUS.locked then rises. clk_en is low whenever the loop is not in its internal lock, so the tile never sees a clock edge from an unlocked loop.

The band search picks the half of the band code with one trial at code 32, because the ring's frequency falls by 10 to 19 % where the current-range bit rises, and then searches that half on signed counts of the feedback clock against the reference. With CTRL.band_table set, calibration first counts every code into a table, which later relocks read instead of searching.

A RATIO write in lock is ramped in place with the loop closed, no faster than the triangle's slope, and the output stays on. A write whose count is more than an eighth away from the band in force is not ramped: the output is gated, the band is read from the table, vctrl is preset and lock is confirmed again. In lock, a window-comparator flag steps the band one code toward the centre of its half. A stopped reference clears clk_en and STATUS.locked and turns the pump off within 8 feedback cycles, so vctrl holds; calibration reruns when the reference returns.

## Characteristics

Each row of the specification at every corner. The margin column is the least distance from the limit over the corners and samples of the row. "Extracted ring" means the ring is the extracted netlist of the drawn ring and every other block its schematic with estimated wire loads. Model rows come from the real-number model with parameters that the model bench measures on those netlists at the same corner.

| parameter | tt | ss | ff | limit | margin | from | run |
|---|---|---|---|---|---|---|---|
| lowest band at the low end of the vctrl window (GHz) | 0.340 | 0.276 | 0.413 | at most 0.49 | 0.077 | extracted ring | ring bench |
| highest band at the high end of the vctrl window (GHz) | 1.412 | 1.091 (1.051 at -40 C) | 1.786 | at least 1.0 | 0.051 | extracted ring | ring bench |
| smallest overlap of adjacent bands (%) | 5.98 | 4.86 | 7.68 | at least 3 | 1.86 | extracted ring | ring bench |
| ring drift at a fixed code (%/K) | 0.007 | 0.027 | 0.040 | at most 0.1 | 0.060 | extracted ring | ring bench |
| down-spread at 1.0 GHz (%) | 0.851 | 0.851 | 0.849 | 0.75 to 0.95 | 0.099 | model | model bench |
| down-spread at 0.5 GHz (%) | 0.867 | 0.865 | 0.867 | 0.75 to 0.95 | 0.083 | model | model bench |
| peak reduction at 1.0 GHz, power spectrum in 120 kHz (dB) | 16.08 | 16.08 | 16.07 | at least 12 | 4.07 | model | model bench |
| peak reduction at 0.5 GHz, power spectrum in 120 kHz (dB) | 13.52 | 13.52 | 13.50 | at least 10 | 3.50 | model | model bench |
| peak reduction at 1.0 / 0.5 GHz, peak detector in 120 kHz (dB) | 8.53 / 5.96 | 8.49 / 5.92 | 8.54 / 6.00 | none | | model | model bench |
| duty cycle after trim at 1.0 GHz (%) | 50.02 | 50.27 (49.87 at -40 C) | 49.93 | 48 to 52 | 1.73 | extracted ring | duty bench |
| duty cycle after trim, 20 mismatch samples (%) | 49.27 to 50.98 | | | 48 to 52 | 1.02 | extracted ring | duty bench, 20 samples at tt |
| static phase error, integer mode, no trim (ps) | 12.9 | 54.8 (27.6 at -40 C) | 10.7 | under 60 | 5.2 | schematic | pfdcp bench |
| static phase error, 20 mismatch samples (ps) | 9.0 to 43.7 | 12.0 to 102.7 | | under 60 | not met at ss (10 of 20 over) | schematic | pfdcp bench, 20 samples at tt and at ss |
| phase margin, worst band, ratio and lock point (deg) | 67.0 | 66.0 (65.6 at -40 C) | 66.6 (no figure at 125 C) | at least 55 | 10.6; not measured at ff 125 C | model of the extracted ring | model bench, linear loop from the measured blocks |
| closed-loop bandwidth, least over every band, lock point and ratio (MHz) | 0.945 | 0.762 (0.499 at -40 C) | 0.993 (no figure at 125 C) | at least 0.7 | 0.062 at the corners; not met at ss -40 C, not measured at ff 125 C | model of the extracted ring | model bench, linear loop from the measured blocks |
| closed-loop bandwidth, largest over every band, lock point and ratio (MHz) | 1.256 | 1.327 (0.708 at -40 C) | 1.307 (no figure at 125 C) | at most 1.4 | 0.073; not measured at ff 125 C | model of the extracted ring | model bench, linear loop from the measured blocks |
| period jitter at 1.0 GHz (ps rms, estimate) | | 1.443 | | under 4 | 2.557 | estimate on the extracted ring | model bench, noise budget |
| power of the analog blocks at 1.0 GHz (mW) | 2.93 | | | under 12 | 9.07 | extracted ring | loop bench, ten transistor cycles |
| relock from 0.5 to 1.0 GHz, band table (us) | 4.59 | 4.59 | 4.59 | 5 (stretch) | 0.41 | model | model bench |
| closed loop locked | 1 | 1 | 1 | 1 | | extracted ring | loop bench, settling run and ten transistor cycles |
| model against transistors on a 2 ns phase step (%) | 2.29 | 4.62 | 8.90 | within 20 | 11.10 | model and extracted ring | loop bench |
| tracking lag, settling run / model (ps) | -174.1 / -165.9 | -231.8 / -207.3 | -124.2 / -119.9 | within 20 % of each other | 9.44 % | model and extracted ring | loop bench |
| remainder at the end of the settling run, the larger of the two fits (ps) | -7.6 | -6.0 | -7.2 | within 10 | 2.4 | extracted ring | loop bench, settling run |
| ring frequency 600 ns after its enable against 30 ns, at the preset (%) | +0.021 | +0.012 | -0.003 | near zero | | extracted ring | loop bench, ring probe |
| closed-loop bandwidth at the loop bench's lock point (MHz) | 1.19 (band 52, 0.60 V) | 1.15 (band 61, 0.59 V) | 1.27 (band 40, 0.62 V) | 1.0 nominal | | model of the extracted ring before its plates were held | model/phase_margin.py on the model bench's table at each corner, ratio 19.9, outside CI |
| peaking of the closed loop, largest (dB) | 1.25 | 1.24 | 1.43 | none | | model of the extracted ring | model bench, linear loop |
| reference spur, largest, estimate (dBc) | -79.8 | -78.1 | -79.4 | none | | model of the extracted ring | model bench, the pump's mismatch charge in the overlap through the filter |

The two peak-reduction readings differ by definition. The specification's row is the time-averaged power spectrum of the output through a Gaussian filter of 120 kHz at -3 dB, against the unmodulated clock, as an average-power detector reads it. The peak detector reading is the largest instantaneous power at that filter's output, which resolves the triangle's turning points and reads about 7.5 dB less.

The closed-loop rows come from two runs, as the specification allows: a settling run with the oscillator and divider fitted to their benches and every other block on transistors, which lasts until the residual phase error has settled and is judged about the asymptote of its slow tail (a fit of L + A exp(-n / tau) over a hold of 50 cycles or more, tau the slowest closed-loop time constant of the linear loop at the corner), and ten reference cycles of the whole core on transistors started from its end. The tracking lag is that asymptote, the lag that the triangle's ramp leaves, about (C1 + C2) dV/dt Tref / Icp.

The closed-loop bandwidth is the frequency at which |L / (1 + L)| falls to 1 / sqrt(2), with L = Icp Kvco Z(s) exp(-s Tref / 2) / (N s), Icp the mean of the pump's up and down currents times its gain in lock T / (T - overlap), and Kvco the ring's slope over 4 mV at the lock point. The least and largest are taken over every band, lock point between the window thresholds and ratio that the band can hold. The range at tt, ss and ff is 0.762 to 1.327 MHz, and the slow corner holds both ends: band 60 at the top of the window, where the upper half's stages are no longer starved, and band 32 at the bottom. At the loop bench's lock point the bandwidth was 1.15 to 1.27 MHz on the ring before its plates were held (by hand), above the nominal 1 MHz, because the filter centres the whole range rather than that point (`signoff/pending`, loop_bandwidth_nominal). The reference spur is an estimate: the charge that the pump's up and down mismatch leaves in the overlap each cycle, as a narrow pulse through the filter, frequency-modulates the ring.

### Period jitter by source

The jitter at 1.0 GHz is an estimate. The ring's line comes from .noise at frozen points of its cycle weighted by its impulse sensitivity function, and the other sources pass through the closed loop. The specification states it at ss, which the model bench runs. The modulator's line is highest at ff, where the loop's gain at the 1.0 GHz lock point is largest (Kvco/f 0.364 /V against 0.251 at ss), so the budget is given there too, from `scripts/noise_budget.py --corner ff` by hand outside CI, on the ring before its plates were held (commit 4af488f).

| source | ss, ps rms (model bench) | ff, ps rms (by hand) | budget |
|---|---|---|---|
| ring, thermal and flicker | 0.788 | 0.748 | 2.0 |
| MASH quantization through the loop | 0.794 (1.367 at Kvco / f of 0.45) | 1.329 (1.651 at Kvco / f of 0.45) | 1.5 |
| charge pump, filter and reference | 0.021 | 0.023 | 0.8 |
| output buffer | 0.912 | 0.245 | 0.5 |
| total, root sum of squares | 1.443 | 1.545 | 2.7, under 4.0 |

![Phase noise by source](phase_noise.png)

### Power at 1.0 GHz, typical corner

| part | mW | run |
|---|---|---|
| analog blocks (bias, detector, pump, filter, window comparators, ring, divider, buffer, sensor) | 2.93 | loop bench, ten transistor cycles, extracted ring |
| logic, registers / clock tree / gates | 1.81 / 0.67 / 0.33 (flow bench run of commit 1c01c36, OpenSTA by group) | flow bench, gate-level activity of the routed logic in lock |
| logic, total | 2.81 | flow bench |

The analog blocks are measured together as the core's supply current, so their split by block is not given.

### Crossings

The passives were crossed against the process at six crossings (res and cap at wcs and bcs against tt, ss and ff). On the loop of the held gain the worst phase margin there is 61.67 degrees at ss_bcs, and C2's pole stays 3.8 times above the highest crossover. Two crossings leave the corners' bandwidth range, ss_bcs at the top of the window (0.557 MHz) and ff_wcs in band 32 (1.427 MHz) (model bench outside CI on the ring before its plates were held, doc/crossings.md). On the ring with its plates held the band overlap is 3.19 % or more at every crossing, 3.19 % at ss_bcs the least (3.82 % at -40 C), and f_high 1.051 GHz or more (ring bench outside CI, BENCHES=ring make crossings on commit 978456a). The slow and cold, fast and hot, and typical crossings at both temperature ends are recorded there too.

### Full transistor loop

`make loop_full` runs the whole core on transistors (extracted ring) with the logic in d_cosim from the loop bench's preset, started as the transistor check starts and given the 2 ns step at its second reference edge, and goes on one slow time constant after the lock rule first holds to judge again, or to 4 us, one thread a corner; on this machine's stock ngspice it costs 1.5 to 2.6 CPU-seconds a simulated nanosecond. The runs of commit e4c2cfe, against the loop bench's settling run of the same tree at the same corner (the README's section on the full transistor loop):

| corner | full loop | undershoot, full / settling (ps) | asymptote, full / settling (ps) | step comparison over the span both cover | CPU of the core run (s) |
|---|---|---|---|---|---|
| tt | locked, settled 2.36 us after the step, every count right | -365.9 / -321.6 | -172.0 / -166.6 | 13.4 % over 3.38 us | 7324 |
| ss | locked, settled 0.68 us after the step, every count right | -337.0 / -317.2 | -326.5 / -231.9 | 20.0 % over 1.78 us | 2804 |
| ff | locked, settled 2.06 us after the step, every count right | -415.5 / -338.6 | -119.2 / -122.7 | 17.9 % over 3.18 us | 8360 |

The loop bench's fit of the ring was mended for them: the probe carries the core's wire loads, skips a first edge that ngspice's meas could misplace, has a point on the step's overshoot side, and the curve is scaled to the ring 600 ns after its enable, since the bottom plates of the off bank capacitors float and speed the ring up as they settle. Before the mend the run at ss undershot to -561.7 ps and had not locked by the cap. On the ring with its bank plates held (circuits of commit 6d64090, one thread a corner) the full loop at ss locks: the rule first held 3.58 us after the first reference edge and held again at 4.98 us, settled 1.90 us after the step, asymptote -233.7 ps against the settling run's -231.8 ps (0.8 %), undershoot -328.6 against -327.5 ps, step comparison 14.0 % over 4.98 us, every count right, 8,033 CPU-seconds (cap 6.5 us). At tt the rule first held at 3.78 us (asymptote -166.7 ps against -174.1 ps, 4.3 %) but the 4 us cap came 0.32 us later, short of the one time constant that confirms a lock, so it is not locked by the rule (undershoot -353.0 against -328.0 ps, 9,778 CPU-seconds); at ff the rule first held at 3.58 us (asymptote -117.4 ps against -124.2 ps, 5.5 %) and the cap came 0.52 us later, short of one time constant, so it is not locked by the rule either, and it undershoots to -414.9 against -339.5 ps (step comparison 23.4 %, 11,999 CPU-seconds) (`signoff/pending`, full_loop).

### Ring frequency after enable and band change

`make ring_hold` reads the extracted ring at vctrl = vdd/2, two hundred periods at a time, 30 ns and 10 us after its enable and 30 ns and 10 us after a band change (runs outside CI). Every pair is within 0.01 % (the runs of commit 4c620bd, one thread each, four side by side beside three full-loop runs):

| corner | band change | 30 ns after enable (MHz) | 10 us after enable (MHz) | hold (%) | 30 ns after change (MHz) | 10 us after change (MHz) | hold (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ff | 16 to 15 | 591.464 | 591.466 | +0.0003 | 577.634 | 577.634 | +0.0000 | 5061 |
| ff | 32 to 31 | 868.014 | 868.018 | +0.0004 | 899.928 | 899.888 | -0.0045 | 5469 |
| ss | 16 to 15 | 396.645 | 396.644 | -0.0001 | 388.448 | 388.455 | +0.0019 | 4689 |
| ss | 32 to 31 | 519.397 | 519.397 | +0.0000 | 617.303 | 617.284 | -0.0031 | 4928 |

### Plots

![Tuning curves](tuning_curve.png)

![Lock transient](lock_transient.png)

![Ring layout](ring_layout.png)

## Area

| part | area | run |
|---|---|---|
| ring, drawn | 159.6 x 70.8 um, 11,295 um2 | make layout, KLayout script |
| goasc_ctrl, routed | 11118 cells, 190069 um2 of cells | flow bench |
| loop filter, C1 and C2 | 26,384 um2 of cap_cmim (C1 160 x 160 um, C2 28 x 28 um) | circuits/lpf.spice |

The other analog blocks are schematics and are not drawn yet.

## Integration

- The reference must be present before CTRL.enable is written. A reference that stops later gates the output within 8 feedback cycles.
- The tile must treat `locked` as its clock-valid. It falls with clk_en whenever the loop leaves lock or the reference stops.
- A RATIO write in lock is the normal way to change frequency. A write outside 9.915 to 20.0 is refused and flagged.
- The band table is taken once at calibration. After a large temperature change a relock may need drift steps, and a CTRL write takes the table again.

## Open items

The items not met, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run. The logic draws 2.81 mW (flow bench, routed design in lock) against the 1.0 mW planned for it, because the triangle, the modulator and the modulus register take every feedback-clock edge in lock. The full transistor loop (make loop_full) at ss on the ring with its plates held holds the settling run's lag within 2.2 %, but the 4 us cap leaves no room for the lock rule's second judgement there; tt and ff were not run again on this ring. CI took 159.6 CPU-minutes on this machine while five runs outside CI shared it, over its 150, so the budget stays open. The bandwidth at the loop bench's lock point is 1.15 to 1.27 MHz against the nominal 1 MHz, and at the slow process with the fast passives the bandwidth at the top of the window (0.557 MHz, on the ring before its plates were held) falls short of what the corners meet. The loop's bandwidth at ss -40 C (0.499 MHz) and at ff 125 C (no figure), and the detector under mismatch at ss (102.7 ps), wait for the pump current code set at calibration.

The figures above come from the clean-clone CI run of commit b919ea6 (the same figures, row for row, as the run of e96392d, but for the settling run's remainder under the lock rule of 4466ea9), which ended with SIGNOFF OPEN on the goasc configuration (every row met but the five locked rows that stand in `signoff/pending`: the detector under mismatch at ss, the least bandwidth at ss -40 C and the three loop rows at ff 125 C) and SIGNOFF PASS on the ring's, unless a row names another run. Its ring is the ring with its bank plates held. The tuning curve is drawn from the ring table at tt of the run of e96392d, the lock transient from its tt settling run, and the phase noise from its model bench's noise budget at ss; the run of b919ea6 gives the same ring figures and the same settling run at tt.

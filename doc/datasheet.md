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
| lowest band at the low end of the vctrl window (GHz) | 0.344 | 0.279 | 0.419 | at most 0.49 | 0.071 | extracted ring | ring bench |
| highest band at the high end of the vctrl window (GHz) | 1.515 | 1.152 (1.102 at -40 C) | 1.948 | at least 1.0 | 0.102 | extracted ring | ring bench |
| smallest overlap of adjacent bands (%) | 5.46 | 4.50 | 7.06 | at least 3 | 1.50 | extracted ring | ring bench |
| ring drift at a fixed code (%/K) | 0.017 | 0.031 | 0.039 | at most 0.1 | 0.061 | extracted ring | ring bench |
| down-spread at 1.0 GHz (%) | 0.847 | 0.851 | 0.845 | 0.75 to 0.95 | 0.095 | model | model bench |
| down-spread at 0.5 GHz (%) | 0.867 | 0.865 | 0.868 | 0.75 to 0.95 | 0.082 | model | model bench |
| peak reduction at 1.0 GHz, power spectrum in 120 kHz (dB) | 15.94 | 16.04 | 15.93 | at least 12 | 3.93 | model | model bench |
| peak reduction at 0.5 GHz, power spectrum in 120 kHz (dB) | 13.51 | 13.52 | 13.47 | at least 10 | 3.47 | model | model bench |
| peak reduction at 1.0 / 0.5 GHz, peak detector in 120 kHz (dB) | 8.48 / 5.93 | 8.47 / 5.91 | 8.54 / 5.94 | none | | model | model bench |
| duty cycle after trim at 1.0 GHz (%) | 50.05 | 50.30 (49.88 at -40 C) | 49.85 | 48 to 52 | 1.70 | extracted ring | duty bench |
| duty cycle after trim, 20 mismatch samples (%) | 48.89 to 51.20 | | | 48 to 52 | 0.80 | extracted ring | duty bench, 20 samples at tt |
| static phase error, integer mode, no trim (ps) | 14.6 | 36.1 (16.4 at -40 C) | 7.9 | under 60 | 23.9 | schematic | pfdcp bench |
| static phase error, 20 mismatch samples (ps) | 9.6 to 36.2 | | | under 60 | 23.8 | schematic | pfdcp bench, 20 samples at tt |
| phase margin, worst band, ratio and lock point (deg) | 63.4 | 64.3 | 62.7 | at least 55 | 7.7 | model of the extracted ring | model bench, linear loop from the measured blocks |
| period jitter at 1.0 GHz (ps rms, estimate) | | 1.374 | | under 4 | 2.626 | estimate on the extracted ring | model bench, noise budget |
| power of the analog blocks at 1.0 GHz (mW) | 2.97 | | | under 12 | 9.03 | extracted ring | loop bench, ten transistor cycles |
| relock from 0.5 to 1.0 GHz, band table (us) | 4.57 | 4.59 | 4.59 | 5 (stretch) | 0.41 | model | model bench |
| closed loop locked | 1 | 1 | 1 | 1 | | extracted ring | loop bench, settling run and ten transistor cycles |
| model against transistors on a 2 ns phase step (%) | 2.72 | 5.34 | 4.73 | within 20 | 14.66 | model and extracted ring | loop bench |
| tracking lag, settling run / model (ps) | -168.8 / -170.4 | -251.9 / -241.1 | -108.0 / -108.4 | within 20 % of each other | 15.72 % | model and extracted ring | loop bench |
| closed-loop bandwidth at the loop bench's lock point (MHz) | 1.68 | 1.24 | 2.16 | 1.0 planned | | linear loop | model/loop_linear.py on the settled vctrl's pump current (model bench table), the loop bench's Kvco / f (0.410, 0.330, 0.481) and the fitted filter, ratio 19.9, outside CI (arithmetic on the runs of commit 9a221d8) |

The two peak-reduction readings differ by definition. The specification's row is the time-averaged power spectrum of the output through a Gaussian filter of 120 kHz at -3 dB, against the unmodulated clock, as an average-power detector reads it. The peak detector reading is the largest instantaneous power at that filter's output, which resolves the triangle's turning points and reads about 7.5 dB less.

The closed-loop rows come from two runs, as the specification allows: a settling run with the oscillator and divider fitted to their benches and every other block on transistors, which lasts until the residual phase error has settled and is judged about its own mean over a hold of 50 cycles or more, and ten reference cycles of the whole core on transistors started from its end. The tracking lag is the mean residual over the hold, the lag that the triangle's ramp leaves, about (C1 + C2) dV/dt Tref / Icp. The closed-loop bandwidth at the lock point is above the 1.0 MHz of the specification's loop, because the ring's stronger boost raised Kvco / f at the loop bench's bands (0.41 at tt in band 50) and the resized filter's R raised the crossover; the phase margin holds at every corner and crossing, and the difference stands in `signoff/pending`.

### Period jitter by source

The jitter at 1.0 GHz at ss is an estimate. The ring's line comes from .noise at frozen points of its cycle weighted by its impulse sensitivity function, and the other sources pass through the closed loop.

| source | ps rms |
|---|---|
| ring, thermal and flicker | 0.676 |
| MASH quantization through the loop | 0.787 (1.078 at Kvco / f of 0.45) |
| charge pump, filter and reference | 0.026 |
| output buffer | 0.900 |
| total, root sum of squares | 1.374 |

![Phase noise by source](phase_noise.png)

### Power at 1.0 GHz, typical corner

| part | mW | run |
|---|---|---|
| analog blocks (bias, detector, pump, filter, window comparators, ring, divider, buffer, sensor) | 2.97 | loop bench, ten transistor cycles, extracted ring |
| logic, registers / clock tree / gates | 1.81 / 0.67 / 0.33 (flow bench run of commit 1c01c36, OpenSTA by group) | flow bench, gate-level activity of the routed logic in lock |
| logic, total | 2.81 | flow bench |

The analog blocks are measured together as the core's supply current, so their split by block is not given.

### Crossings

The passives were crossed against the process at six crossings (res and cap at wcs and bcs against tt, ss and ff). The worst phase margin there is 56.57 degrees at ff_wcs and the least band overlap 3.76 % at ss_bcs (3.13 % at -40 C), both met (model and ring benches outside CI, doc/crossings.md). The slow and cold, fast and hot, and typical crossings at both temperature ends are recorded there too.

### Plots

![Tuning curves](tuning_curve.png)

![Lock transient](lock_transient.png)

![Ring layout](ring_layout.png)

## Area

| part | area | run |
|---|---|---|
| ring, drawn | 159.6 x 66.8 um, 10,656 um2 | make layout, KLayout script |
| goasc_ctrl, routed | 11118 cells, 190069 um2 of cells | flow bench |
| loop filter, C1 and C2 | 26,384 um2 of cap_cmim (C1 160 x 160 um, C2 28 x 28 um) | circuits/lpf.spice |

The other analog blocks are schematics and are not drawn yet.

## Integration

- The reference must be present before CTRL.enable is written. A reference that stops later gates the output within 8 feedback cycles.
- The tile must treat `locked` as its clock-valid. It falls with clk_en whenever the loop leaves lock or the reference stops.
- A RATIO write in lock is the normal way to change frequency. A write outside 9.915 to 20.0 is refused and flagged.
- The band table is taken once at calibration. After a large temperature change a relock may need drift steps, and a CTRL write takes the table again.

## Open items

The items not met, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run. The logic draws 2.81 mW (flow bench, routed design in lock) against the 1.0 mW planned for it, because the triangle, the modulator and the modulus register take every feedback-clock edge in lock. The full transistor loop at tt (make loop_full) has not run to its end, and CI spends more than its 150 CPU-minutes.

The figures above come from the clean-clone CI run of commit b3ad763, which ended with SIGNOFF PASS, unless a row names another run.

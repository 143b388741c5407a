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

| parameter | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest band at the low end of the vctrl window (GHz) | 0.345 | 0.279 | 0.420 | at most 0.49 | ring bench, extracted ring |
| highest band at the high end of the vctrl window (GHz) | 1.534 | 1.165 (1.125 at -40 C) | 1.963 | at least 1.0 | ring bench, extracted ring |
| smallest overlap of adjacent bands (%) | 5.45 | 3.38 | 7.04 | at least 3 | ring bench, extracted ring |
| down-spread at 1.0 / 0.5 GHz (%) | 0.853 / 0.863 | 0.857 / 0.861 | 0.851 / 0.863 | 0.75 to 0.95 | model bench |
| peak reduction at 1.0 / 0.5 GHz, power spectrum in 120 kHz (dB) | 16.23 / 13.63 | 16.29 / 13.62 | 16.12 / 13.56 | at least 12 / 10 | model bench |
| peak reduction at 1.0 / 0.5 GHz, peak detector in 120 kHz (dB) | 8.54 / 5.96 | 8.43 / 5.93 | 8.62 / 5.97 | none | model bench |
| duty cycle after trim at 1.0 GHz (%) | 50.06 | 50.32 (49.90 at -40 C) | 49.86 | 48 to 52 | duty bench, extracted ring |
| duty cycle after trim, 20 mismatch samples (%) | 48.89 to 51.40 | | | 48 to 52 | duty bench, extracted ring |
| static phase error, integer mode, no trim (ps) | 13.3 | 35.1 (14.9 at -40 C) | 7.9 | under 60 | pfdcp bench, schematic |
| static phase error, 20 mismatch samples (ps) | up to 36.8 | | | under 60 | pfdcp bench, schematic |
| phase margin, worst band, ratio and lock point (deg) | 64.2 | 63.2 | 63.6 | at least 55 | model bench, linear loop from the measured blocks |
| period jitter at 1.0 GHz (ps rms, estimate) | | 1.147 | | under 4 | model bench, noise budget |
| relock from 0.5 to 1.0 GHz, band table (us) | 4.59 | 4.59 | 4.59 | 5 (stretch) | model bench |
| closed loop locked | 1 | 1 | 1 | 1 | loop bench, settling run and ten transistor cycles |
| model against transistors on a 2 ns phase step (%) | 12.3 | 13.6 | 6.4 | within 20 | loop bench |
| power of the analog blocks at 1.0 GHz (mW) | 3.00 | | | under 12 | loop bench, ten transistor cycles |
| power of the logic at 1.0 GHz (mW) | 6.57 | | | 1.0 planned | flow bench, gate-level activity of the routed logic |

The two peak-reduction readings differ by definition. The specification's row is the time-averaged power spectrum of the output through a Gaussian filter of 120 kHz at -3 dB, against the unmodulated clock, as an average-power detector reads it. The peak detector reading is the largest instantaneous power at that filter's output, which resolves the triangle's turning points and reads about 7.5 dB less.

The jitter is an estimate. It sums the ring's noise from .noise at frozen points of its cycle weighted by its impulse sensitivity function, the modulator's quantization through the loop, the pump, filter and reference, and the output buffer.

The closed-loop row comes from two runs, as the specification allows: a settling run with the oscillator and divider fitted to their benches and every other block on transistors, and ten reference cycles of the whole core on transistors started from its end. The settling run stops at 1.2 us, before its residual has settled at every corner, so the tracking lag of the triangle's ramp is not given here yet (about 210 ps at tt by (C1 + C2) dV/dt = Icp t / Tref).

## Area

| part | area | run |
|---|---|---|
| ring, drawn | 157.8 x 66.8 um, 10,539 um2 | ring configuration, KLayout script |
| goasc_ctrl, routed | 11,054 cells, 188,458 um2 of cells in a die 654 um square | flow bench |

The other analog blocks are schematics and are not drawn yet.

## Integration

- The reference must be present before CTRL.enable is written. A reference that stops later gates the output within 8 feedback cycles.
- The tile must treat `locked` as its clock-valid. It falls with clk_en whenever the loop leaves lock or the reference stops.
- A RATIO write in lock is the normal way to change frequency. A write outside 9.915 to 20.0 is refused and flagged.
- The band table is taken once at calibration. After a large temperature change a relock may need drift steps, and a CTRL write takes the table again.

## Open items

The items not met, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run. The passives' crossings (doc/crossings.md) miss the phase margin (52.56 degrees, model bench) and the band overlap (1.41 %, ring bench, extracted ring) at the slow process with the fast resistors and capacitors, in the crossings' run of make crossings. The logic draws 6.57 mW (flow bench, routed design) against the 1.0 mW planned for it, since every flop is clocked at 50 MHz.

The figures above come from the clean-clone CI run of commit f85b890, which ended with SIGNOFF PASS, unless a row names another run.

# Crossings

The corners in CI put the slow process with the low supply at 125 C and the fast process with the high supply at -40 C. The crossings below are the other ends that the specification's ranges allow. Each block's bench runs at them under `make crossings`, which calls `signoff sim` once for each line and collects the figures in `build/crossings/summary.txt`. The ring is the extracted ring as drawn (layout/ring.py), and every other block the schematic with estimated wire loads. The ring lines come from `BENCHES=ring make crossings` on commit 978456a, the ring with its bank plates held; the duty and divider lines from `BENCHES="ring duty divider" make crossings` after the ring was first drawn and the duty sensor changed; the detector and window-comparator lines come from the earlier whole run, whose blocks and benches these changes do not touch. The slow and cold corner (ss, 1.14 V, -40 C) of the ring, duty and detector benches is also held in CI by the rows range_high_cold, duty_cycle_cold and static_phase_error_cold.

## Results

| bench | crossing | figure | limit | result |
|---|---|---|---|---|
| ring | ss, 1.14 V, -40 C | f_low 0.268 GHz, f_high 1.051 GHz, overlap 3.97 %, f_max 1.088 GHz, drift 0.027 %/K | 0.49, 1.0, 3 %, 0.1 %/K | met |
| ring | ff, 1.14 V, 125 C | f_low 0.384 GHz, f_high 1.632 GHz, overlap 8.08 %, f_max 1.683 GHz, Kvco/f up to 0.399 /V, drift 0.012 %/K | as above | met |
| ring | tt, 1.2 V, -40 C | f_low 0.338 GHz, f_high 1.401 GHz, overlap 5.73 %, f_max 1.462 GHz | as above | met |
| ring | tt, 1.2 V, 125 C | f_low 0.332 GHz, f_high 1.419 GHz, overlap 7.41 %, f_max 1.465 GHz | as above | met |
| pfdcp | ss, 1.14 V, -40 C, nominal | 14.9 ps | under 60 ps | met |
| pfdcp | ss, 1.14 V, -40 C, 20 samples | 6.3 to 55.7 ps | under 60 ps | met |
| pfdcp | ff, 1.14 V, 125 C | 31.3 ps | under 60 ps | met |
| pfdcp | tt, 1.2 V, -40 C | 8.1 ps | under 60 ps | met |
| pfdcp | tt, 1.2 V, 125 C | 24.3 ps | under 60 ps | met |
| duty | ss, 1.14 V, -40 C | 49.07 % | 48 to 52 % | met |
| duty | ff, 1.14 V, 125 C | 50.08 % | 48 to 52 % | met |
| duty | tt, 1.2 V, -40 C | 50.22 % | 48 to 52 % | met |
| duty | tt, 1.2 V, 125 C | 50.03 % | 48 to 52 % | met |
| divider | ss, 1.14 V, -40 C | 0 miscounts at 1.275 GHz (1.1 times the ring's f_max of 1.159 GHz) | 0 miscounts | met |
| divider | ff, 1.14 V, 125 C | 0 miscounts at 2.001 GHz (1.1 times the ring's f_max of 1.819 GHz) | 0 miscounts | met |
| vwin_offset | ss, 1.14 V, -40 C | 0.61 mV | 25 mV | met |
| vwin_offset | ff, 1.14 V, 125 C | 1.16 mV | 25 mV | met |

## Passives against the process

The corners in CI tie the passives to the process: typical resistors and capacitors with tt, the wcs models with ss and the bcs models with ff. The crossings configuration (crossings/goasc_crossings.toml) includes the project's own configuration and adds six corners that cross them. Each is named PROCESS_SPREAD and puts res, cap and hbt at wcs or bcs against the tt, ss or ff process, at that process's supply and temperature in CI (1.2 V and 25 C, 1.14 V and 125 C, 1.26 V and -40 C). No block holds a bipolar, so hbt plays no part. The cap corner also moves the estimated wire loads, since the kit's cparasitic follows it. Two of the six, ss_wcs and ff_bcs, are the corners ss and ff of CI under another name, and they run here again so that every row below comes from the same tree. The configuration is kept outside signoff/ so CI does not run it. `make crossings` runs its lines after the temperature crossings, one simulation at a time, and `CORNERS="ss_bcs" BENCHES="model" make crossings` picks lines.

The passives enter the filter (rppd for R, cmim for C1 and C2), the ring (rppd degeneration and cmim band capacitors), the bias cell's Rref, which sets the pump current, the pump's compensation, the window comparator's ladder, and the duty sensor's averaging RC with the buffer's trim stages. The model bench fits the filter at each crossing and computes the phase margin from the fitted R, C1 and C2 with the pump current and the ring's gain measured at the same crossing. Its noise budget runs only at the corner named ss, so the period-jitter row is not measured at any crossing, and signoff sim ends every model run with exit status 1 for that row alone. The other rows of the model bench (spread and peak reduction at 1.0 and 0.5 GHz, relock) were judged too and were met at all six crossings.

The runs below were made on commit 3aeb643 (tree ff6d3d3), by `CORNERS="tt_wcs tt_bcs ss_wcs ss_bcs ff_wcs ff_bcs" BENCHES="model pfdcp vwin_offset duty ring cp_enable" bash scripts/crossings.sh`, one at a time on one core. The ring is the extracted ring and every other block the schematic. The figures of the filter are fitted on the schematic filter.

### Ring with its bank plates held

The ring now ties each off bank plate to its own stage node, gives bits 0 to 2 a larger lead unit so that the bank stays binary with the plates' own wiring, and has a 34 fF fixed capacitor in place of 40 fF (Design failures, section Bank plates held). Its bench ran at every ring line of `make crossings`, `BENCHES=ring JOBS=2 bash scripts/crossings.sh` on commit 978456a, two runs at a time on the stock ngspice, on the extracted ring as drawn and with the bias and output buffer as schematics.

| crossing | f_low (GHz) | f_high (GHz) | overlap (%) | f_max (GHz) | drift (%/K) | Kvco/f at vdd/2 (1/V) | at -40 C: f_high (GHz), overlap (%) | result | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_wcs | 0.293 | 1.296 | 5.99 | 1.351 | 0.008 | 0.286 to 0.352 | 1.283, 5.57 | met | 259 |
| tt_bcs | 0.400 | 1.544 | 5.97 | 1.593 | 0.009 | 0.265 to 0.309 | 1.534, 5.77 | met | 239 |
| ss_wcs (CI's ss) | 0.276 | 1.091 | 4.86 | 1.116 | 0.027 | 0.250 to 0.286 | 1.051, 3.97 | met | 231 |
| ss_bcs | 0.375 | 1.254 | 3.19 | 1.270 | 0.047 | 0.187 to 0.256 | 1.207, 3.82 | met | 229 |
| ff_wcs | 0.300 | 1.471 | 7.93 | 1.565 | 0.064 | 0.326 to 0.401 | (ff runs at -40 C) | met | 222 |
| ff_bcs (CI's ff) | 0.413 | 1.786 | 7.68 | 1.881 | 0.040 | 0.303 to 0.371 | (ff runs at -40 C) | met | 247 |
| tt, 1.2 V, -40 C | 0.338 | 1.401 | 5.73 | 1.462 | 0.007 | 0.267 to 0.334 | | met | 107 |
| tt, 1.2 V, 125 C | 0.332 | 1.419 | 7.41 | 1.465 | 0.007 | 0.298 to 0.341 | | met | 103 |
| ff, 1.14 V, 125 C | 0.384 | 1.632 | 8.08 | 1.683 | 0.012 | 0.330 to 0.399 | | met | 123 |
| ss, 1.14 V, -40 C | 0.268 | 1.051 | 3.97 | 1.088 | 0.027 | 0.234 to 0.262 | | met | 127 |

The band overlap is met at every crossing, 3.19 % at ss_bcs the least (codes 61 to 62, at the top of the upper half, where the total capacitance is least and each step largest). With the plates held but no lead units it read 2.25 % there, because each plate net's fixed share made the carries up to three times the single step. What is left of the carries comes from the coupling between neighbouring bits' bottom plates, which loads the node only while one of the two is on. The model bench was not run at the crossings on this ring, so the bandwidth and margin below are those of the ring before it.

### Loop of the held gain

The ring's boost resistor is now 27 kOhm, three quarters of the pump's reference current come from the beta multiplier, and R is 120 um long (Design failures, section Loop gain over the window and the corners). The model bench ran at the four crossings that CI does not reach, `CORNERS="tt_wcs tt_bcs ss_bcs ff_wcs" BENCHES="model ring" JOBS=4 bash scripts/crossings.sh` with the faster ngspice build, four runs at a time on 8 cores. ss_wcs and ff_bcs are CI's ss and ff, whose figures come from the model bench in this tree (0.756 to 1.323 MHz and 66.0 degrees at ss, 0.947 to 1.306 MHz and 66.4 degrees at ff). The bandwidth columns are the closed-loop -3 dB frequency, least and largest over every band, lock point in the window and ratio.

| crossing | R (kOhm) | C1 (pF) | C2 (pF) | Kvco/f (1/V) | phase margin (deg) | least bandwidth (MHz) | largest bandwidth (MHz) | peaking (dB) | reference spur (dBc, estimate) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_wcs | 33.97 | 42.28 | 1.345 | 0.267 to 0.375 | 66.12 | 0.959 (band 31, 0.40 V) | 1.331 (band 32, 0.51 V) | 1.08 | -81.8 | 268 |
| tt_bcs | 27.80 | 34.60 | 1.111 | 0.246 to 0.333 | 66.13 | 0.881 (band 31, 0.40 V) | 1.175 (band 32, 0.49 V) | 1.55 | -78.0 | 245 |
| ss_bcs | 28.36 | 34.61 | 1.122 | 0.116 to 0.255 | 61.67 | 0.557 (band 53, 0.76 V) | 1.147 (band 13, 0.57 V) | 2.15 | -76.2 | 256 |
| ff_wcs | 33.66 | 42.28 | 1.342 | 0.297 to 0.436 | 65.66 | 0.994 (band 31, 0.42 V) | 1.427 (band 32, 0.55 V) | 1.06 | -83.7 | 272 |

The phase margin holds at every crossing, 61.67 degrees at ss_bcs the least, and C2's pole (3.50 MHz at ss the lowest) stays 3.8 times above the highest crossover (0.910 MHz at ff_wcs). The spread, peak reduction and relock rows were met at all four (0.849 to 0.853 % and 16.03 to 16.24 dB at 1.0 GHz, 0.865 to 0.869 % and 13.50 to 13.52 dB at 0.5 GHz, relock 4.59 us). The bandwidth leaves 0.7 to 1.4 MHz at two crossings. At ss_bcs the upper half's Kvco/f falls to 0.116 /V at the top of the window (band 53, 0.76 V), where the stages of the slow hot corner are no longer starved and the bcs resistors give the V-to-I more current, and at ff_wcs band 32 reaches 1.427 MHz. The gain is therefore held within about +-30 % at tt, ss and ff but not at these two crossings, and crossings_check in signoff/pending carries it.

The ring bench at the same four crossings, on the extracted ring with the 27 kOhm boost (the same run):

| crossing | f_low (GHz) | f_high (GHz) | overlap (%) | f_max (GHz) | drift (%/K) | at -40 C: f_high (GHz), overlap (%) | result | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_wcs | 0.296 | 1.308 | 5.71 | 1.364 | 0.007 | 1.295, 5.24 | met | 510 |
| tt_bcs | 0.406 | 1.571 | 5.22 | 1.621 | 0.010 | 1.560, 4.96 | met | 518 |
| ss_bcs | 0.380 | 1.274 | 2.60 | 1.292 | 0.047 | 1.226, 3.13 | overlap missed | 525 |
| ff_wcs | 0.303 | 1.487 | 7.59 | 1.582 | 0.063 | (ff runs at -40 C) | met | 540 |

The weaker boost gives back part of what the stronger one had bought at ss_bcs: the least overlap there is 2.60 % between codes 55 and 56 and 2.71 % between 59 and 60 (3.11 % between 61 and 62), against 3.76 % with the 11 kOhm boost, and it is met at -40 C (3.13 %). The carry steps of the bank in the upper half (Design failures, section Passives against the process) are what the narrower span of each band no longer covers. We kept the weaker boost, because the 11 kOhm boost puts the largest bandwidth at 2.39 MHz at ff and misses the locked bandwidth rows at the corners, while this crossing's overlap is not a row of CI. It stands in signoff/pending (crossings_check).

### Phase margin and the filter, first loop

The filter and the ring were both changed after the runs above, because ss_bcs missed the margin and the band overlap there. The filter is now R 135 um long at 1 um width, C1 160 by 160 um and C2 28 by 28 um (34.74 kOhm, 38.44 pF and 1.229 pF in the typical table), and the ring's boost branch is stronger (circuits/ring.spice, boost resistor 11 kOhm in place of 27 kOhm), which raises the upper half's gain. The rows below come from the model bench on both changes together (commit da29ab2 with the divider deck's 40 ns run of b18deb1), run with `signoff sim crossings/goasc_crossings.toml model --corner CROSSING -j 1` two or three at a time. ss_wcs and ff_bcs give the same figures as CI's ss and ff.

| crossing | R (kOhm) | C1 (pF) | C2 (pF) | zero (kHz) | phase margin (deg) | band, ratio, vctrl (V) | crossover (MHz) | limit | result | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_wcs | 38.20 | 42.28 | 1.346 | 99 | 60.50 | 32, 11.49, 0.40 | 1.193 | at least 55 | met | 330 |
| tt_bcs | 31.27 | 34.60 | 1.112 | 147 | 65.53 | 32, 15.14, 0.40 | 1.074 | at least 55 | met | 306 |
| ss_wcs | 38.97 | 42.30 | 1.354 | 97 | 64.30 | 32, 10.16, 0.38 | 0.915 | at least 55 | met | 284 |
| ss_bcs | 31.90 | 34.61 | 1.123 | 144 | 63.81 | 52, 19.97, 0.76 | 0.402 | at least 55 | met | 317 |
| ff_wcs | 37.86 | 42.28 | 1.343 | 99 | 56.57 | 32, 12.50, 0.42 | 1.457 | at least 55 | met | 338 |
| ff_bcs | 30.99 | 34.60 | 1.108 | 148 | 62.73 | 32, 16.74, 0.42 | 1.386 | at least 55 | met | 318 |

The spread, peak reduction and relock rows were met at every crossing. With the first filter and ring (R 28.06 kOhm, C1 41.88 pF, C2 1.889 pF at tt) ss_bcs gave 52.56 degrees at the top of the window (vctrl 0.76 V) and a ratio near 20. There the ring's gain had flattened to 0.107 GHz/V, so the crossover fell to 256 kHz while the bcs passives lifted the zero to 164 kHz, only 1.56 times below it. The longer R raises the crossover and lowers the zero together, and the stronger boost keeps the ring's gain at the top of the window, so at ss_bcs the crossover is now 2.8 times the zero. The worst point has moved to the bottom of the window in band 32, where the stronger boost raises the gain most: at ff_wcs the crossover reaches 1.46 MHz against a pole near 3.2 MHz, and the margin is 56.57 degrees, the least of the six. The filter alone gave 59.34 degrees at ss_bcs and 62.57 degrees at ff_wcs (the latter computed from the run's tables, since the divider deck then stopped there), and the ring alone 57.83 degrees at ss_bcs.

C2 is 1.23 pF, under the 1.8 pF that the design review's ripple finding (R8) asked for. The modulator's line of the jitter budget at Kvco / f of 0.45, which that finding budgets at 1.5 ps, is 1.078 ps with both changes (model bench at ss, 1.374 ps in all against 4). The cap_cmim area of C1 and C2 is 26,384 um2, against 29,114 um2 before. A larger C1 alone also gives the margin (58.0 and 60.1 degrees at ss_bcs for sides of 190 and 200 um, computed from the first ss_bcs run's table), but it lowers the zero, lengthens the tail of the step response and adds to the tracking lag.

We compared the model's step runs (model/run_model.py step, band 48, vctrl 0.632 V, ratio 19.9, 2 ns step, 12 us) on the tt table with each filter. The first and new sizes use the tables of the model bench runs at tt before and after the change, and the two larger C1 use the first run's table with the candidate filter fitted by the model's own filter deck (an AC run, no bench). The figure is the cycle from which the 5-cycle mean of the residual stays within 50 ps of its final value.

| filter at tt | spread off: settled at cycle | spread on: settled at cycle | spread on: tracking lag (ps) |
|---|---|---|---|
| first sizes (109, 167, 35 um) | 152 | 128 | -212 |
| new sizes (135, 160, 28 um) | 155 | 111 | -194 |
| C1 side 190 um | 175 | 115 | -271 |
| C1 side 200 um | 183 | 68 | -299 |

Without the spread the new filter settles three cycles later than the first one, and the larger C1 takes 20 to 28 cycles more. With the spread the 200 um C1 reaches its larger lag sooner, but at ss its lag is -503 ps, past the loop bench's lock bound of half a VCO period (500 ps), against -328 ps with the new sizes and -356 ps with the first ones.

### Block benches

Each bench runs nominal. signoff sim also runs a bench's -40 C row at every corner it is given, so the detector and duty lines carry a second figure at -40 C at the same supply (at ff, which is already at -40 C, it is the same run). The window comparator was also run under its 20 mismatch samples at tt_wcs, by `signoff sim crossings/goasc_crossings.toml vwin_offset --corner tt_wcs -j 1` on the same blocks and benches before that commit.

| bench | crossing | figure | limit | result | CPU (s) |
|---|---|---|---|---|---|
| pfdcp | tt_wcs | 12.6 ps (15.4 ps at -40 C), Icp 9.19 uA | under 60 ps | met | 119 |
| pfdcp | tt_bcs | 14.1 ps (9.1 ps at -40 C), Icp 10.93 uA | under 60 ps | met | 94 |
| pfdcp | ss_wcs | 35.1 ps (14.9 ps at -40 C), Icp 8.44 uA | under 60 ps | met | 100 |
| pfdcp | ss_bcs | 46.3 ps (13.9 ps at -40 C), Icp 10.00 uA | under 60 ps | met | 114 |
| pfdcp | ff_wcs | 12.5 ps, Icp 9.99 uA | under 60 ps | met | 110 |
| pfdcp | ff_bcs | 7.9 ps, Icp 11.92 uA | under 60 ps | met | 105 |
| vwin_offset | tt_wcs | 0.61 mV | 25 mV | met | 34 |
| vwin_offset | tt_bcs | 1.06 mV | 25 mV | met | 30 |
| vwin_offset | ss_wcs | 0.58 mV | 25 mV | met | 38 |
| vwin_offset | ss_bcs | 1.09 mV | 25 mV | met | 40 |
| vwin_offset | ff_wcs | 0.62 mV | 25 mV | met | 38 |
| vwin_offset | ff_bcs | 1.05 mV | 25 mV | met | 33 |
| vwin_offset | tt_wcs, 20 samples | 1.31 to 7.04 mV on 19 samples, sample 19 gave no figure (ngspice stopped) | 25 mV, every sample | not met | 498 |
| duty | tt_wcs | 50.06 % (50.22 % at -40 C), trim code 9 | 48 to 52 % | met | 184 |
| duty | tt_bcs | 50.01 % (50.08 % at -40 C), trim code 7 | 48 to 52 % | met | 187 |
| duty | ss_wcs | 49.56 % (49.07 % at -40 C), trim code 9 | 48 to 52 % | met | 182 |
| duty | ss_bcs | 50.08 % (49.62 % at -40 C), trim code 7 | 48 to 52 % | met | 168 |
| duty | ff_wcs | 49.31 %, trim code 7 | 48 to 52 % | met | 159 |
| duty | ff_bcs | 49.85 %, trim code 6 | 48 to 52 % | met | 185 |
| ring | tt_wcs | f_low 0.296 GHz, f_high 1.408 GHz, overlap 5.69 %, f_max 1.460 GHz, drift 0.007 %/K; at -40 C f_high 1.398 GHz, overlap 5.23 % | 0.49, 1.0, 3 %, 0.1 %/K | met | 476 |
| ring | tt_bcs | f_low 0.406 GHz, f_high 1.675 GHz, overlap 5.21 %, f_max 1.719 GHz, drift 0.010 %/K; at -40 C f_high 1.670 GHz, overlap 4.93 % | as above | met | 538 |
| ring | ss_wcs | f_low 0.279 GHz, f_high 1.165 GHz, overlap 3.38 %, f_max 1.186 GHz, drift 0.028 %/K; at -40 C f_high 1.125 GHz, overlap 3.48 % | as above | met | 622 |
| ring | ss_bcs | f_low 0.380 GHz, f_high 1.328 GHz, overlap 1.41 % (codes 55 and 56), f_max 1.343 GHz, drift 0.047 %/K; at -40 C f_high 1.289 GHz, overlap 2.93 % | as above | not met (overlap) | 554 |
| ring | ff_wcs | f_low 0.303 GHz, f_high 1.615 GHz, overlap 7.59 %, f_max 1.708 GHz, drift 0.064 %/K | as above | met | 524 |
| ring | ff_bcs | f_low 0.420 GHz, f_high 1.963 GHz, overlap 7.04 %, f_max 2.055 GHz, drift 0.039 %/K | as above | met | 558 |
| cp_enable | tt_wcs | 0.19 mV | within 3 mV | met | 58 |
| cp_enable | tt_bcs | 0.21 mV | within 3 mV | met | 56 |
| cp_enable | ss_wcs | 0.41 mV | within 3 mV | met | 60 |
| cp_enable | ss_bcs | 0.42 mV | within 3 mV | met | 61 |
| cp_enable | ff_wcs | 0.08 mV | within 3 mV | met | 69 |
| cp_enable | ff_bcs | 0.11 mV | within 3 mV | met | 69 |

## Check tolerances

The loop bench's ten transistor cycles run at ngspice's default charge tolerance, because the pump's own tolerances (chgtol 1e-18, reltol 1e-4) cost about eight times the CPU there. `make loop_check_tolerances` settles the loop once at tt and runs the check from that state twice in parallel, at each setting. Its one run, on commit bd98df5 (the first filter and ring, and the 1.2 us settling run), gave the same verdict at both:

| check | miscounts | lead cycles judged / wrong | lag cycles judged / wrong | divider delay (ps) | power (mW) | verdict | CPU (s) |
|---|---|---|---|---|---|---|---|
| default tolerances | 0 | 4 / 0 | 6 / 0 | 541.6 | 2.9992 | 1 | 1,122 |
| pump's tolerances | 0 | 4 / 0 | 6 / 0 | 540.1 | 2.9991 | 1 | 8,940 |

## Open

- The detector under mismatch at ss -40 C holds 55.7 ps on its worst sample, 4.3 ps inside the limit. Its two output drivers trade this corner against ss 125 C (35.1 ps nominal there), so the margin cannot be moved to the cold corner without spending the hot one.
- The divider bench first failed at ss, 1.14 V, -40 C on the extracted ring: it read the ring's highest frequency from the rising edges of 3 ns, which held only three edges at 1.16 GHz. It now counts them over 5 ns.
- The divider bench's earlier failure at ff, 1.14 V, 125 C was the bench's own: its counting passes kept the parked ring with the initial condition that starts it, against the ring's hold device. The ring now sits only in the run that measures it.
- The slow process with the bcs passives (ss_bcs) missed the ring's band overlap at 1.41 % against 3 % (2.93 % at -40 C) with the first ring. The upper half's bands spanned only 5.1 to 5.7 % of the window there, because the stages stop being current-starved near the top of the window, while the bank's carries step by up to 3.9 %. No change of the bank alone reaches 3 % (1.60 % with bit 3 at its ideal weight, 2.47 % with a binary bank and 2.73 % with a binary bank 13 % smaller, computed from the measured table). The stronger boost branch gives 3.76 % (3.13 % at -40 C), and its figures at the crossings are in the ring rows below.
- The model bench stopped at ff_wcs in its divider deck ("measure tout when(WHEN) : out of interval"), because the deck's 32 ns run ended before the third fb_clk edge (32.67 ns there). The deck now runs 40 ns (commit b18deb1), which holds the third edge at any power-up state, and ff_wcs gives every model row.
- The detector, duty, window comparator and enable benches at the crossings ran on the first filter and ring. Only pfdcp, whose deck holds the filter, was run again with the new filter, at tt alone and before the ring changed: 14.65 ps nominal (13.28 ps with the first sizes), 9.62 to 36.16 ps over 20 mismatch samples (10.07 to 36.83 ps) and 8.24 ps at -40 C (8.07 ps), all under 60 ps.
- The period-jitter row is not measured at any crossing, because the model bench runs its noise budget only at the corner named ss.
- Sample 19 of the window comparator's 20 mismatch samples at tt_wcs gave no figure: ngspice stopped with "Timestep too small" at xvwin.ck_n at 446 ns, the instant the lower comparator decides. CI's 20 samples at tt all give a figure. The sample's own deck, run again by hand outside signoff, stops at the same instant. With typical passives it reads 5.03 mV, and at tt_wcs with Gear integration in place of the trapezoidal rule it reads 5.15 mV, so the stop is the integration at the latch's decision and not a comparator that fails to switch. These two runs are a diagnosis only and stand in for no row, and the bench is unchanged.
- Not run at the passive crossings: the mismatch samples of the detector, duty and window comparator benches (except the window comparator's at tt_wcs), and the loop, divider and gate_start benches.

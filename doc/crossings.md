# Crossings

The corners in CI put the slow process with the low supply at 125 C and the fast process with the high supply at -40 C. The crossings below are the other ends that the specification's ranges allow. We ran each block's bench at them with `make crossings`, which calls `signoff sim` once for each line and collects the figures in `build/crossings/summary.txt`. Every figure is from the schematic with estimated wire loads, in the run of `make crossings` on the tree of this commit, unless a line says otherwise. The slow and cold corner (ss, 1.14 V, -40 C) of the ring, duty and detector benches is also held in CI by the rows range_high_cold, duty_cycle_cold and static_phase_error_cold.

## Results

| bench | crossing | figure | limit | result |
|---|---|---|---|---|
| ring | ss, 1.14 V, -40 C | f_low 0.297 GHz, f_high 1.322 GHz, overlap 4.15 %, f_max 1.360 GHz, drift 0.029 %/K | 0.49, 1.0, 3 %, 0.1 %/K | met |
| ring | ff, 1.14 V, 125 C | f_low 0.430 GHz, f_high 2.090 GHz, overlap 6.48 %, f_max 2.150 GHz, Kvco/f up to 0.408 /V, drift 0.013 %/K | as above | met |
| ring | tt, 1.2 V, -40 C | f_low 0.377 GHz, f_high 1.790 GHz, overlap 5.34 %, f_max 1.856 GHz | as above | met |
| ring | tt, 1.2 V, 125 C | f_low 0.369 GHz, f_high 1.805 GHz, overlap 6.14 %, f_max 1.857 GHz | as above | met |
| pfdcp | ss, 1.14 V, -40 C, nominal | 30.5 ps | under 60 ps | met |
| pfdcp | ss, 1.14 V, -40 C, 20 samples | 11.8 to 71.9 ps, 3 of 20 samples over 60 ps (worst sample 20) | under 60 ps | missed |
| pfdcp | ff, 1.14 V, 125 C | 18.8 ps | under 60 ps | met |
| pfdcp | tt, 1.2 V, -40 C | 19.9 ps | under 60 ps | met |
| pfdcp | tt, 1.2 V, 125 C | 13.8 ps | under 60 ps | met |
| duty | ss, 1.14 V, -40 C | 49.74 % | 48 to 52 % | met |
| duty | ff, 1.14 V, 125 C | 50.42 % | 48 to 52 % | met |
| duty | tt, 1.2 V, -40 C | 50.30 % | 48 to 52 % | met |
| duty | tt, 1.2 V, 125 C | 51.06 % | 48 to 52 % | met |
| divider | ss, 1.14 V, -40 C | 0 miscounts at 1.498 GHz (1.1 times the ring's f_max of 1.362 GHz) | 0 miscounts | met |
| divider | ff, 1.14 V, 125 C | no figure: the deck's operating point failed ("timestep too small" after gmin and source stepping), so the warm-up gave no divider edge | 0 miscounts | failed to run |
| vwin_offset | ss, 1.14 V, -40 C | 0.61 mV | 25 mV | met |
| vwin_offset | ff, 1.14 V, 125 C | 1.16 mV | 25 mV | met |

## Open

- The detector under mismatch at ss -40 C misses 60 ps (signoff/pending, static_phase_error_mismatch_cold). Switching mismatch off one device group at a time showed the kit flops of the detector to dominate through their clock-to-Q difference. Resizing the pump's steering pair, its replica amplifier or its up source moved the error to other corners, up to 310 ps at ss 125 C, so those changes were reverted.
- The divider bench does not find an operating point at ff, 1.14 V, 125 C. The same deck runs at ff -40 C in CI.
- The passives against the transistors (res and cap corners crossed with the process) were not run, because `signoff sim` takes them with the corner and has no option to cross them.

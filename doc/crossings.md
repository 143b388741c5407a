# Crossings

The corners in CI put the slow process with the low supply at 125 C and the fast process with the high supply at -40 C. The crossings below are the other ends that the specification's ranges allow. Each block's bench runs at them under `make crossings`, which calls `signoff sim` once for each line and collects the figures in `build/crossings/summary.txt`. The ring is the extracted ring as drawn (layout/ring.py), and every other block the schematic with estimated wire loads. The ring, duty and divider lines come from `BENCHES="ring duty divider" make crossings` on the tree of this commit, after the ring was drawn and the duty sensor changed; the detector and window-comparator lines come from the earlier whole run, whose blocks and benches these changes do not touch. The slow and cold corner (ss, 1.14 V, -40 C) of the ring, duty and detector benches is also held in CI by the rows range_high_cold, duty_cycle_cold and static_phase_error_cold.

## Results

| bench | crossing | figure | limit | result |
|---|---|---|---|---|
| ring | ss, 1.14 V, -40 C | f_low 0.272 GHz, f_high 1.125 GHz, overlap 3.48 %, f_max 1.158 GHz, drift 0.028 %/K | 0.49, 1.0, 3 %, 0.1 %/K | met |
| ring | ff, 1.14 V, 125 C | f_low 0.390 GHz, f_high 1.774 GHz, overlap 6.39 %, f_max 1.820 GHz, Kvco/f up to 0.398 /V, drift 0.012 %/K | as above | met |
| ring | tt, 1.2 V, -40 C | f_low 0.343 GHz, f_high 1.526 GHz, overlap 5.09 %, f_max 1.584 GHz | as above | met |
| ring | tt, 1.2 V, 125 C | f_low 0.337 GHz, f_high 1.537 GHz, overlap 5.91 %, f_max 1.578 GHz | as above | met |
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

## Open

- The detector under mismatch at ss -40 C holds 55.7 ps on its worst sample, 4.3 ps inside the limit. Its two output drivers trade this corner against ss 125 C (35.1 ps nominal there), so the margin cannot be moved to the cold corner without spending the hot one.
- The divider bench first failed at ss, 1.14 V, -40 C on the extracted ring: it read the ring's highest frequency from the rising edges of 3 ns, which held only three edges at 1.16 GHz. It now counts them over 5 ns.
- The divider bench's earlier failure at ff, 1.14 V, 125 C was the bench's own: its counting passes kept the parked ring with the initial condition that starts it, against the ring's hold device. The ring now sits only in the run that measures it.
- The passives against the transistors (res and cap corners crossed with the process) were not run, because `signoff sim` takes them with the corner and has no option to cross them.

# GOASC

GOASC is a spread-spectrum clock generator for one tile of a many-core processor, on IHP SG13G2 with the 1.2 V core devices. A charge-pump PLL multiplies a 50 MHz reference to 0.5 to 1.0 GHz. A third-order MASH 1-1-1 modulator drives a multi-modulus divider, and a 40 kHz triangle moves its fractional word down by 0.0085 times the divide ratio, so the down-spread is 0.85 % at every output frequency. The analog blocks are hand-written SPICE subcircuits in `circuits/`, the logic is SystemVerilog in `rtl/`, and the closed loop is simulated on transistors in ngspice with the logic running in Icarus through XSPICE `d_cosim`.

```
 ref_clk ──► PFD ──up/dn──► CP ──► LPF ──vctrl──┬──► RING ──► BUFFER + GATE ──► clk_out (200 fF)
  50 MHz      ▲              ▲ icp   ▲ preset    │     ▲ band[5:0]  │ trim[3:0]  │ clk_en
              │              │       │           ▼     │            ▼            ▼
              └── fb_clk ◄── DIVIDER ◄──clk_fb── VWIN  │       DUTY SENSOR ──► duty_high
                               ▲ m[4:0] 6..24     └──► vctrl_low, vctrl_high
            BIAS: beta multiplier, and icp from a vdd/rppd reference matched to the filter R
            LOGIC (goasc_ctrl): registers, sequencer, band search, duty trim, lock and reference
                   monitors, ratio ramp, spread triangle, MASH 1-1-1 and modulus
```

## Getting started

```
make setup loop
make test
```

The first command installs the Debian packages that the scripts import, builds the logic for co-simulation, draws and extracts the ring (`make layout`) and runs the closed loop on transistors at the typical corner. The second runs the project's own tests (the logic's Icarus testbenches, the model's block tests and the measurement scripts). CI runs `.ci/run`, which does both and then `signoff run` on each configuration: `signoff/goasc.toml` (every bench, the model, the loop and the logic) and `signoff/ring.toml` (the drawn ring's DRC, LVS, extraction and its extracted top row).

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: it runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and `d_cosim` | every bench and the closed loop |
| Icarus Verilog 13 | the logic's testbenches, and the logic inside the loop through `d_cosim` (`ivlng`) |
| Verilator 5 and Yosys | lint and a synthesis check of goasc_ctrl in `make rtl` |
| IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT` | device models, rppd, cap_cmim, cparasitic, the standard cells, and the parameterised cells and DRC deck in KLayout |
| KLayout 0.30 (the `klayout` module of `$PYTHON_EXE`) | draws the ring from the kit's parameterised cells (`layout/ring.py`) and its picture |
| Magic and Netgen, through signoff | the ring's extraction and LVS |
| OpenROAD-flow-scripts under `$FLOW_HOME`, OpenROAD and OpenSTA | goasc_ctrl from RTL to a routed layout on the kit's standard cells (`flow/run.sh`), its timing at each corner and its power |
| Python 3 with NumPy, pytest and Matplotlib (Debian packages) | loop bench driver, lock judgement, plots |

## Results

The ring is the drawn ring (`layout/ring.py`), extracted by Magic through signoff with its wiring capacitance, in every bench, model measurement and loop run below; every other block is its schematic with estimated wire loads. "extracted ring" in the last column marks each figure that the drawn ring enters. Unless a row says otherwise, a figure is that of `.ci/run` in a clean clone (CI) on the circuits, benches, logic and model of this commit. Model figures come from the real-number model with parameters that the model bench measures on the transistors at the same corner. The clean-clone run of commit b919ea6 gave every figure below (SIGNOFF OPEN on goasc with only the five pending locked rows failing, SIGNOFF PASS on the ring, 226 tests passed and one expected failure). Its figures are those of the run of e96392d, the first on the ring with its bank plates held, row for row, but for the settling run's remainder, which the lock rule of 4466ea9 takes as the larger of two fits. It took 40.3 minutes on 8 cores and 186.2 CPU-minutes, with one one-thread run outside CI beside it for its first 32 minutes (the loop bench 75.7 CPU-minutes); the run of e96392d took 41 minutes and 159.6 CPU-minutes while five one-thread runs outside CI shared it (the loop bench 61.2 CPU-minutes, the flow bench 23.0, the model bench 17.6 with its two new temperature ends); the run of commit 3375792 took 147.9 with two such runs beside it and that of bdefe2d 124.4 on the idle machine. The datasheet (doc/datasheet.md) gives each row with its margin, the tracking lag and bandwidth at each corner, the jitter and power by source, and the crossings.

| figure | tt | ss (125 C, 1.14 V) | ff (-40 C, 1.26 V) | limit | run |
|---|---|---|---|---|---|
| lowest band at the low window end (GHz) | 0.340 | 0.276 | 0.413 | at most 0.49 | ring bench, extracted ring |
| highest band at the high window end (GHz) | 1.412 | 1.091 (1.051 at -40 C) | 1.786 | at least 1.0 | ring bench, extracted ring |
| smallest overlap of adjacent bands (%) | 5.98 | 4.86 | 7.68 | at least 3 | ring bench, extracted ring |
| ring drift at codes 16 and 48 (%/K) | 0.007 | 0.027 | 0.040 | at most 0.1 | ring bench, extracted ring |
| highest ring frequency, top band, vctrl at vdd (GHz) | 1.465 | 1.116 | 1.881 | counted by the divider | ring bench, extracted ring |
| Kvco / f at vdd/2 (1/V) | 0.276 to 0.331 | 0.250 to 0.286 | 0.303 to 0.371 | 0.20 to 0.45 planned | ring bench, extracted ring |
| ring frequency 600 ns after its enable against 30 ns, at the loop's preset (%) | +0.021 | +0.012 | -0.003 | near zero | loop bench, ring probe, extracted ring |
| divider miscounts, every modulus at 1.1 times the ring's f_max | 0 | 0 | 0 | 0 | divider bench, extracted ring for f_max |
| static phase error, worst over the window (ps) | 12.9 | 54.8 (27.6 at -40 C) | 10.7 | under 60 | pfdcp bench, schematic |
| static phase error, worst of 20 mismatch samples (ps) | 43.7 | 102.7 (10 of 20 over 60) | | under 60 | pfdcp bench, 20 samples at tt and at ss, schematic; ss not met, signoff/pending |
| duty cycle after trim at 1.0 GHz (%) | 50.02 | 50.27 (49.87 at -40 C) | 49.93 | 50 +- 2 | duty bench, extracted ring |
| duty cycle after trim, 20 mismatch samples (%) | 49.27 to 50.98 | | | 50 +- 2 | duty bench, 20 samples at tt, extracted ring |
| clk_out edges while clk_en is low, synchroniser set at start | 0 | 0 | 0 | 0 | gate_start bench, extracted ring |
| vctrl step when the pump leaves disable (mV) | 0.24 | 0.61 | 0.10 | within 3 | cp_enable bench, schematic |
| window comparator offset, worst of 20 samples (mV) | 5.61 | | | within 25 | vwin_offset bench, 20 samples at tt, schematic |
| down-spread at 1.0 / 0.5 GHz (%) | 0.851 / 0.867 | 0.851 / 0.865 | 0.849 / 0.867 | 0.75 to 0.95 | model bench, model of the extracted ring |
| peak reduction at 1.0 / 0.5 GHz, average power in 120 kHz (dB) | 16.08 / 13.52 | 16.08 / 13.52 | 16.07 / 13.50 | at least 12 / 10 | model bench, model of the extracted ring |
| peak reduction at 1.0 / 0.5 GHz, peak detector (dB) | 8.53 / 5.96 | 8.49 / 5.92 | 8.54 / 6.00 | printed beside it | model bench, model of the extracted ring |
| phase margin, worst band, ratio and lock point (deg) | 67.0 | 66.0 (65.6 at -40 C) | 66.6 (none at 125 C) | at least 55 | model bench, linear loop from the measured blocks, extracted ring's Kvco |
| closed-loop bandwidth, least / largest over every band, lock point and ratio (MHz) | 0.945 / 1.256 | 0.762 / 1.327 (0.499 / 0.708 at -40 C) | 0.993 / 1.307 (none at 125 C) | at least 0.7 / at most 1.4 | model bench, linear loop from the measured blocks, extracted ring's Kvco; ss -40 C and ff 125 C not met, signoff/pending |
| peaking of the closed loop, largest (dB) / reference spur, estimate (dBc) | 1.25 / -79.8 | 1.24 / -78.1 | 1.43 / -79.4 | printed | model bench, linear loop |
| period jitter at 1.0 GHz (ps rms, estimate) | | 1.443 | | under 4 | model bench, noise budget on the extracted ring (estimate) |
| relock from 0.5 to 1.0 GHz with the band table (us) | 4.59 | 4.59 | 4.59 | 5, stretch | model bench, model of the extracted ring |
| closed loop locked (settling run and ten transistor cycles) | 1 (held from 2.06 us, 88 cycles) | 1 (1.94 us, 154 cycles) | 1 (1.94 us, 77 cycles) | locked | loop bench, two runs: oscillator fitted to the extracted ring, then the whole core with the extracted ring |
| remainder at the end of the settling run, the larger of the two fits (ps) | -7.6 | -6.0 | -7.2 | within 10 | loop bench, settling run |
| tracking lag, settling run / model (ps) | -174.1 / -165.9 | -231.8 / -207.3 | -124.2 / -119.9 | within 20 % | loop bench, model and settling run |
| model against the settling run on a 2 ns phase step (%) | 2.29 | 4.62 | 8.90 | within 20 | loop bench, model and settling run |
| power of the analog blocks at 1.0 GHz (mW) | 2.93 | | | under 12 | loop bench, ten transistor cycles, extracted ring |
| logic bench failures (29 cases, assertion messages counted) | 0 | | | 0 | logic bench, model around the RTL with the typical table of the extracted ring |
| outputs unknown after reset | 0 | | | 0 | reset test, Icarus |
| routing violations of goasc_ctrl | 0 | | | 0 | flow bench, routed design |
| setup / hold slack, slow corner alone (ns) | 0.329 / 0.119 | | | at least 0 | flow bench, routed design, OpenSTA with the slow Liberty and SPEF |
| setup / hold slack, fast corner alone (ns) | 0.513 / 0.049 | | | at least 0 | flow bench, routed design, OpenSTA with the fast Liberty and SPEF |
| logic power at 1.0 GHz (mW) | 2.81 | | | printed, see below | flow bench, gate-level activity of the routed design in lock |

The loop's gain is Icp R Kvco/f, and the closed-loop bandwidth follows it. Two changes hold it within about +-28 % over every band, lock point and ratio at tt, ss and ff. The ring's boost branch, which band5 switches in for the upper half, has a 27 kOhm resistor, so the upper half's Kvco/f starts the window near the lower half's instead of twice it. Three quarters of the pump's reference current come from the beta multiplier, whose current is 16 % higher at ss (125 C) and 3 % lower at ff (-40 C) than at tt (an operating point of the schematic bias cell, by hand), against the ring's Kvco/f, which does the opposite; the other quarter is vdd/3 over Rref, as before. The filter's R is 120 um (30.9 kOhm), with C1 and C2 unchanged, which puts the bandwidth between 0.762 and 1.327 MHz over the three corners and the phase margin at 66.0 degrees or more (model bench, model of the extracted ring). At the temperature ends that the corners do not pair the share works the wrong way: at ss -40 C the least bandwidth is 0.499 MHz, and at ff 125 C the model bench stops on its filter fit before any loop figure; both stand in signoff/pending for the pump current code set at calibration. The range is set by the slow corner alone: in the upper half at ss the stages leave starvation at the top of the window, and Kvco/f falls from 0.309 to 0.173 /V across it (Design failures, section Loop gain over the window and the corners). At the loop bench's lock point at tt (band 52, vctrl 0.60 V) the bandwidth is 1.19 MHz (model/phase_margin.py's linear loop on the model bench's tt table, model of the extracted ring, by hand), above the specification's 1 MHz, because setting it there would put the slow corner's top of the window under 0.7 MHz. The model bench also prints the largest peaking and an estimate of the reference spur, from the charge that the pump's up and down mismatch leaves in the overlap each cycle.

The period-jitter estimate at ss splits into the ring (0.788 ps), the modulator's quantization through the loop (0.794 ps, 1.367 ps at Kvco / f of 0.45), the pump, filter and reference (0.021 ps) and the buffer (0.912 ps), 1.443 ps in all, with the extracted ring in the noise runs. It comes from .noise at 12 frozen points of the ring's cycle weighted by its impulse sensitivity function, which 24 charge kicks of 4 fC in one transient give, and the other sources through the closed loop. The modulator's line is highest at ff, where the loop's gain at 1.0 GHz is largest: `scripts/noise_budget.py --corner ff` (by hand, outside CI, on the ring before its plates were held) gives the ring 0.748 ps, the modulator 1.329 ps, the pump, filter and reference 0.023 ps and the buffer 0.245 ps, 1.545 ps in all, and at tt 0.811, 1.012, 0.023 and 0.463 ps, 1.377 ps. The modulator's line stays inside its 1.5 ps budget at every corner, and the buffer's line at ss is over its 0.5 ps share while the total keeps a wide margin.

The two peak-reduction readings differ by design. The rows judge the time-averaged power spectrum of the output through a Gaussian filter of 120 kHz at -3 dB against the unmodulated clock. The peak detector reading is the largest instantaneous power of the same filter's output in time, which resolves the triangle's turning points and reads about 7.5 dB less.

The closed loop on transistors costs about 35 ms of CPU a time point, so the loop bench uses the two runs that the specification allows. The settling run keeps the detector, pump, filter, bias and vwin on transistors, with the oscillator as an XSPICE `d_osc` fitted to the ring at the same corner (the window's ends, vdd/2 and three points about the lock point, one of them on the step's overshoot side, each read 30 ns after the ring's enable in a deck that carries the core's wire loads; the whole curve is then scaled to the ring's frequency at the preset 600 ns after its enable, printed as ring_drift_pct; it stays near zero now that the off bank plates are tied to their stage nodes, where it read up to 0.1 % at ss while they floated) and the divider counting in Icarus with the delay of the transistor divider. It starts from a 2 ns phase step as the detector sees it (the reference buffer's delay is measured first) at a ratio of 19.9 with the spread on. Its length comes from the model's step run at the same corner: the cycle from which the model's residual settles, 20 % more, and a hold of 50 reference cycles; a settling run that has not settled by then runs again 1.5 times longer, up to 400 cycles. The settling run is judged on its own waves. Its residual (the phase error less the modulator's logged accumulated error) settles to the tracking lag that the triangle's ramp leaves along the slow tail of the loop's slowest closed-loop pole, which sits near the filter's zero, so the final value is the asymptote L of a fit of L + A exp(-n / tau) over the hold, with tau that pole's time constant in the linear loop at the preset (`model/phase_margin.py`, from the pump and filter measured at the corner; 46.7, 61.0 and 36.5 reference cycles at tt, ss and ff). `locked` is 1 only if the residual's 5-cycle mean stays within 50 ps of L for at least 50 cycles to the end, every cycle of the hold lies within half a VCO period of L, the remainder at the last cycle, A exp(-n_end / tau), is within 10 ps both by the fit over the hold and by the same fit over the hold's last tau cycles (the larger is printed as tail_remainder_ps), every count is right, and the ten-cycle check counts right in every cycle and corrects the right way in at least three judged cycles of each sign. A residual that still drifts has its asymptote beyond the drift, or leaves a remainder at its end, and fails: over a 100-cycle hold at tt's tau a straight drift of 0.5 ps a cycle leaves 7 ps in the whole hold's fit, which flattens by its end, and about 14 ps in the fit over the last 47 cycles. At ff's tau of 36.5 such a drift moves 18 ps over one time constant, as a true tail with a 10 ps remainder does, and is not caught (signoff/pending, lock_rule_drift). L is the tracking lag, and the bench prints it beside the model's asymptote fitted over the same cycles (row tracking_lag_agreement). The settling run uses a charge tolerance of 1 fC with the default relative tolerance and KLU, which puts the feedback edges within 1.5 ps of the pump's own tolerances at a quarter of the time points (Design failures, section Settling run length and lock about the tracking lag). The second run is the whole core on transistors for ten reference cycles, started from the settled vctrl and filter node at the ratio then in force, with the reference 0.5 ns ahead for half the cycles and about 0.8 ns behind for the rest. The run places its own reference: it stops once it has the divider's second logged edge, predicts the third from the ring's period, and moves the reference and the pump's enable there before it resumes.

The model's pump carries the replica amplifier's effect: the amplifier sets the up source so that the dump node takes no mean current, which raises the pump's gain in lock by T / (T - overlap), about 3 % at tt. Without it the model's lag sat 7 % above the transistors' and its undershoot deeper.

![Lock transient](doc/lock_transient.png)

`make loop_full` (LOOP_FULL_CORNER=tt, ss or ff) runs the closed loop with every block on transistors (the core with the extracted ring) and the triangle, modulator and modulus in Icarus through `d_cosim`, from the loop bench's preset at a ratio of 19.9 with the spread on. It starts as the transistor check starts: the first reference edge leads the third feedback edge by 0.5 ns, the pump is enabled 3 ns after it, and the second reference edge is placed in the run, from the ring's measured period and the reference path's delay, so that the detector sees the 2 ns step there (2.021, 1.879 and 2.059 ns at tt, ss and ff in the runs below; the ring's period is read early in the run, while the ring is still speeding up). The waves are written every 200 ns and each checkpoint is judged by the lock rule above. Once the rule holds, the run goes on for one slow time constant tau and is judged again on the longer waves, and that second judgement is the verdict; if it does not hold there, the first lock is dropped and the run goes on, and a run that reaches 4 us before a second judgement holds is not locked. It is a one-off run outside CI, one thread a corner, at the core deck's default tolerances and 50 steps a ring period. On the stock ngspice it cost 3.2 to 5.4 CPU-seconds a simulated nanosecond at tt, ss and ff on the machine of the session before this one and 1.5 to 2.6 on this one, so a run to lock takes about 1 to 5 CPU-hours. `scripts/loop_full.py --corner C --compare FOLDER` sets a run beside the loop bench's settling run at the same corner, on the step comparison of the model agreement row over the span that both cover.

The runs of commit e4c2cfe (the fit mended as below), one thread a corner, started together at 15:18 UTC and shared the machine with a clean-clone CI run for 34 minutes, against the loop bench's settling runs of the same tree at the same corner (signoff sim at tt, `scripts/loop_bench.py --settle-only` by hand at ss and ff; the same figures as the clean-clone CI run of 3375792):

| corner | full loop: verdict | undershoot (ps) | asymptote (ps) | counts wrong | CPU of its core run (s) | settling run: verdict, hold from | undershoot (ps) | asymptote (ps) | step comparison, full loop against settling run, over the span both cover |
|---|---|---|---|---|---|---|---|---|---|
| tt | locked: settled 2.36 us after the step, held 52 cycles, stopped at 3.38 us | -365.9 | -172.0 | 0 | 7324 | locked from 2.06 us (191 cycles) | -321.6 | -166.6 | 13.4 % over 3.38 us |
| ss | locked: settled 0.68 us after the step, held 56 cycles, stopped at 1.78 us | -337.0 | -326.5 | 0 | 2804 | locked from 1.84 us (167 cycles) | -317.2 | -231.9 | 20.0 % over 1.78 us (the crossing part; gap 12.1 %) |
| ff | locked: settled 2.06 us after the step, held 57 cycles, stopped at 3.18 us | -415.5 | -119.2 | 0 | 8360 | locked from 1.94 us (174 cycles) | -338.6 | -122.7 | 17.9 % over 3.18 us |

On the ring with its bank plates held (circuits of commit 6d64090, one thread a corner, ss with a cap of 6.5 us and tt and ff with 4 us, beside four hold runs and two loop bench runs), the full loop at ss locks and agrees with the settling run. Its rule first held at the checkpoint 3.58 us after the first reference edge and held again 1.40 us later, at 4.98 us: settled 1.90 us after the step, held 155 cycles to the end, asymptote -233.7 ps against the settling run's -231.8 ps (0.8 %), undershoot -328.6 against -327.5 ps, the fit's remainder -5.1 ps, every count right, and the step comparison of the model agreement row 14.0 % over the 4.98 us that both cover (`--compare` on the settling run of `signoff sim signoff/goasc.toml loop --corner ss` on commit 4466ea9). The core run took 8,033 CPU-seconds. The run judged its checkpoints with the rule before the fit over the last tau cycles was added; judged again with it (`--judge`, and on its waves cut at each checkpoint) it holds at 3.58 us and at 4.98 us with the same asymptote, though not at 4.38 us, where the larger remainder read -12.9 ps. The earlier run of commit 978456a at ss stopped at its second judgement (2.98 us, remainder -18.5 ps, asymptote -236.8 ps) within a 4 us cap. At tt the rule first held at 3.78 us (settled 2.28 us after the step, asymptote -166.7 ps against the settling run's -174.1 ps, 4.3 %, remainder -8.7 ps) and held at 3.98 us, but the run reached its 4 us cap 0.32 us after the first lock, short of one time constant (0.94 us), and the last waves read a remainder of -10.01 ps, so it is not locked by the rule; its undershoot is -353.0 ps against the settling run's -328.0 ps, every count right, 9,778 CPU-seconds. At ff the rule first held at 3.58 us (settled 2.06 us after the step, asymptote -117.4 ps against the settling run's -124.2 ps, 5.5 %) and held at 3.78 and 3.98 us, but the cap came 0.52 us after the first lock, short of one time constant (0.72 us), so it is not locked by the rule, though its last waves hold with a remainder of -7.7 ps and an asymptote of -112.8 ps; it still undershoots deeper than the settling run, -414.9 against -339.5 ps, as on the ring before the mend, and the step comparison reads 23.4 % over 3.46 us (14.2 % at tt over 3.80 us; `--compare` against the settling runs of the clean-clone CI run of b919ea6), every count right, 11,999 CPU-seconds. Beside them, the run of commit 4249ab5 at ss, on the fit before the mend, ran to the cap: not locked 4.09 us after the step, undershoot -561.7 ps, last 5-cycle mean -264.8 ps, 6,055 CPU-seconds. On the stock ngspice of this machine the core run costs 1.5 to 2.6 CPU-seconds a simulated nanosecond (about half of what the machine of the session before needed).

The fit of the ring was the cause of most of the difference (Design failures, section Full transistor loop against the settling run). Before the mend the ring in the running core ran 0.08, 0.15 and 0.06 % faster than the fit at tt, ss and ff, so the full loop started with a frequency step besides the phase step: the probe lacked the core's wire loads, could misread its first edge by up to 0.4 %, and read the ring 30 ns after its enable, while the floating bottom plates of its off bank capacitors still settle and speed it up (0.10 % at ss over 600 ns). The probe now carries the wire loads and skips that edge, the fit has a point on the step's overshoot side, and the curve is scaled to the ring's frequency at the preset 600 ns after its enable. The undershoot at ss now agrees within 20 ps. Two differences are left and stand in `signoff/pending` (row full_loop, design review Q8). At tt and ff the running core is still 0.04 and 0.06 % faster than the fit, so the full loop undershoots 44 and 77 ps deeper, while the asymptotes agree within 6 ps; at ff the whole core with vctrl forced from a source reads the fit, with the pump enabled or the reference running (study decks outside the project), but the whole core with the logic running and vctrl held on the filter (pump never enabled) reads 0.056 % over it at ff, so the offset comes with the modulus switching or with vctrl on the filter, which were not separated. At ss the ring keeps creeping after 600 ns, by about 0.024 % a microsecond from 0.3 to 1.5 us in the full loop, a third of the triangle's ramp, so the full loop holds a lag of -327 ps where the settling run's asymptote is -232 ps (41 % apart, against the 20 % that the model's lag is allowed). The off bank plates are now tied to their stage nodes, which removed the creep (above and Design failures, section Bank plates held).

## Ring layout

![Ring layout](doc/ring_layout.png)

The ring is drawn by `layout/ring.py`, a short KLayout script that places the kit's parameterised cells (sg13_lv_nmos and sg13_lv_pmos, cap_cmim, rppd, ptap1 and ntap1) and seven of the kit's inverters, wires them on Metal1 to TopMetal1 and labels the ports; the picture above comes from the same script (`make plots`). Along the bottom lie the four rppd resistors; above them the nmos row, a channel of Metal3 tracks, the pmos row under its n-well tap, a second channel, and the row of bank switches with the decode inverters at its left end. Each stage has its own column: source, switch and load copy in the pmos row, sink and switch in the nmos row, above its switches a row of five plate pulls, one for each bit, and above them the 34 fF capacitor with the unit capacitors of its bank, their top plates joined by TopMetal1 strips over the unit columns. Each pull ties its bit's bottom plates to the stage node while the bit is off, through the TopMetal1 strip of the nearest column; bits 0 to 2 each have one larger lead unit, which makes up the fixed capacitance that each plate net's own wiring, switch and pull add while the bit is off, so the bank's steps stay binary. The V-to-I, diodes and temperature balance sit at the left end. Every stage node has a track on either side that is empty under the stages.

The drawn ring is 159.6 by 70.8 um, 11,295 um2 (`make layout`). Magic extracts 698 fF of wiring capacitance in all, 44.7 to 47.0 fF on each stage node (`signoff run signoff/ring.toml`, pex; capacitance only); before the plate pulls and their band lines it was 580 fF and 40 to 42 fF. DRC with the kit's deck finds no error and LVS matches the schematic, whose wire-load estimates are gone now that the extraction gives them. The wire loads of the schematic had put 6 fF on each stage node; the drawn node carries about seven times that, and the ring's top at ss -40 C went from 1.323 GHz (wire-loaded schematic, ring bench) to 1.080 GHz in the first drawing, 1.104 GHz in the second and 1.125 GHz in the third (extracted, `signoff sim signoff/ring.toml ring --corner ss --at temp=-40,125`) (Design failures, section Ring layout and extraction). The weaker boost took it to 1.062 GHz; the plate pulls and their band lines to 1.009 GHz, and the 34 fF fixed capacitor in place of 40 fF back to 1.054 GHz (signoff run signoff/ring.toml on 978456a). Every goasc bench and the loop simulate this extracted netlist with each transistor's fingers given as one device with a multiplier (`scripts/merge_fingers.py`), which gave the same top frequency to five digits as Magic's netlist and takes a fifth of the device evaluations.

The ring's frequency is held after its enable and after a band change, since every off bank plate follows its own stage node. `make ring_hold` runs benches/ring_hold.sp on the extracted ring at ss and ff, with the bias and output buffer as in the loop bench's ring probe and vctrl at vdd/2: it reads two hundred periods of clk_fb from 30 ns after the enable and from 700 ns before 10 us, then changes the band code (16 to 15, which switches fifteen units out and sixteen in, and the fold 32 to 31, which switches every unit out) and reads again from 30 ns after the change and from 700 ns before 10 us after it; a window that reaches the change or the end fails the run. Every pair is within 0.01 % (the runs of commit 4c620bd, one thread each, four side by side beside three full-loop runs):

| corner | band change | 30 ns after enable (MHz) | 10 us after enable (MHz) | hold (%) | 30 ns after change (MHz) | 10 us after change (MHz) | hold (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ff | 16 to 15 | 591.464 | 591.466 | +0.0003 | 577.634 | 577.634 | +0.0000 | 5061 |
| ff | 32 to 31 | 868.014 | 868.018 | +0.0004 | 899.928 | 899.888 | -0.0045 | 5469 |
| ss | 16 to 15 | 396.645 | 396.644 | -0.0001 | 388.448 | 388.455 | +0.0019 | 4689 |
| ss | 32 to 31 | 519.397 | 519.397 | +0.0000 | 617.303 | 617.284 | -0.0031 | 4928 |

![Tuning curves](doc/tuning_curve.png)

![Phase noise by source](doc/phase_noise.png)

The crossings (slow and cold, fast and hot at low supply, typical at both temperature ends, and the res and cap corners against each process) are recorded in doc/crossings.md. The passives' crossings come from a configuration of their own, `crossings/goasc_crossings.toml`, which `make crossings` runs outside CI. The first run missed the phase margin (52.56 degrees) and the band overlap (1.41 %) at the slow process with the fast passives, and a stronger boost (11 kOhm) mended both. The loop of the held gain (boost 27 kOhm, pump current mostly from the beta multiplier, R 120 um) keeps the phase margin at 61.67 degrees or more at the six crossings, but gives back part of the overlap at ss_bcs (2.60 %, 3.13 % at -40 C), and its bandwidth there runs from 0.557 MHz (ss_bcs) to 1.427 MHz (ff_wcs), model and ring benches outside CI. Rows not met yet, and every part of the specification not built yet, are listed with their reasons in `signoff/pending`, which CI prints at the end of every run.

## Logic

goasc_ctrl is the logic top in `rtl/`. Its registers sit on ref_clk behind a plain synchronous write and read port, and the triangle, modulator, modulus, ratio ramp and reference monitor run on fb_clk.

| register | address | bits | meaning |
|---|---|---|---|
| RATIO | 0 | 28:0 | commanded ratio, Q5.24; a write outside 9.915 to 20.0 is refused, changes nothing and sets STATUS.write_refused |
| CTRL | 1 | 3:0 | enable, spread enable, integer mode, band table; any write restarts calibration |
| STATUS | 2 | 7:0 | locked, busy, calibration failed, search running, drift step, write refused, end flag, reference lost |
| BAND | 3 | 5:0 | band code in force, writable in test mode |
| TRIM | 4 | 3:0 | duty trim in force, writable in test mode |

Start-up runs bias enable (2 us), preset of vctrl, band search with the pump off, lock with the spread running, duty trim with the gate open and STATUS.locked still low, then STATUS.locked. The band search picks the half of the code by one trial at code 32 and searches that half by a signed count of 256 reference cycles, ending on the nearer of the last two codes. clk_en is low whenever the loop is not in its internal lock. In lock, a vwin flag steps the band toward the centre inside its half, a RATIO write is ramped at 0.84 of the triangle's slope, and a stopped reference gates the output and the pump within 8 feedback cycles.

The duty trim is a binary search of the buffer's 4-bit trim on the sensor's duty_high decision, with each code held for 16 decisions. The sensor decides high about 0.15 % of duty above 50 %, by a leak of each first averaging node through 400 kOhm to a tap beside mid-supply, so that the search ends on the code nearest 50 % rather than the largest code below it. With the sensor's own offset the decision sits at 50.38, 50.42, 50.17 and 50.42 % at tt, ss, ss -40 C and ff (duty_decision bench, by hand, extracted ring), within 0.24 % of half a trim step, and the model's sensor decides at 50.38 %.

A RATIO or CTRL write during the band search or the table sweep restarts the search from its first trial. The search counter's open window is aborted whenever the search stops, and a trial opens its window only once the counter is idle, so every trial judges a count that it started itself. While the loop acquires, a vwin flag held 2 us after the search or after the last step (the loop's settling) steps the band again without waiting for whole lock windows, so acquisition keeps up with a ring that is still drifting.

The model around goasc_ctrl (`model/`) carries immediate assertions, which the logic bench counts as failures: the modulus stays within 6 to 24 wherever the divider takes it with the ring running, vctrl stays inside the rails, clk_en is low while the pump is off, a search runs or the loop is open, STATUS.locked is high only with clk_en high, and each whole triangle period in steady lock spans exactly 1250 feedback cycles with a spread of 0.85 +- 0.1 %. The model presets the filter as the transistors do: C1 relaxes to the preset through R and the preset tap with the time constant that the model bench measures on the filter at the corner (1.67 us at tt, 2.11 us at ss and 1.31 us at ff in the CI run of 4af488f, filter preset run on the schematic filter).

With CTRL.band table set, calibration first counts every band code at the preset voltage (about 200 us in the model instead of about 47 us) and searches the stored counts. A later RATIO write whose count is more than an eighth away from the band in force cannot be held by that band, so it is not ramped: the output is gated, the band is taken from the table, vctrl is preset, lock is confirmed over three windows of 32 reference cycles and the duty is trimmed again. A write nearer the band is ramped as before, and a ramp that raises a vwin flag also takes its band from the table. This gives the relock from 0.5 to 1.0 GHz in under 5 us. The table is not refreshed in lock, so after a large temperature change a relock may need drift steps, and a CTRL write recalibrates it.

## Logic layout

`flow/run.sh` (`make flow`, and the flow bench of the goasc configuration) takes goasc_ctrl from `rtl/` through the kit's stock OpenROAD-flow-scripts on ihp-sg13g2, with the slow and fast Liberty in every stage, a 5 % derate on cells and nets, the kit's clock-tree settings (leaves of 8 sinks, a buffer every 100 um from the root) and routing tracks on the cells' grid. Its output stays under build/flow/ and is never committed. Each wide operator is synthesised as a module of its own with ABC's delay script (SWAP_ARITH_OPERATORS, as the kit's own example sets it), because the flat synthesis left the 29-bit and 40-bit adders of the fb_clk domain 1 ns over the slow corner's period (Design failures, section Logic's OpenROAD flow).

The routed design is then timed by OpenSTA with one corner loaded at a time, its own Liberty, the SPEF of the flow's last stage and that corner's fb_clk period. The fastest fb_clk at a corner is the ring's highest frequency there (ring bench, extracted ring, top band with vctrl at vdd) with 10 % margin, divided by the smallest modulus 6.

| clock | slow corner (1.08 V, 125 C) | fast corner (1.32 V, -40 C) | from |
|---|---|---|---|
| fb_clk | 4.60 ns | 2.65 ns | 6 / (1.1 x 1.186 GHz) and 6 / (1.1 x 2.055 GHz) |
| ref_clk | 20 ns | 20 ns | 50 MHz reference |
| m[4:0] to the divider | 3 ns after fb_clk | 3 ns after fb_clk | the divider's window for the next modulus |

In the flow bench's run in CI, goasc_ctrl is 11118 cells (190069 um2 of cells), 1,669 of them flops, 704 in the band table, and it routes with no violation. The slack rows above come from that run. The global router keeps Metal2 and Metal3 freer than the upper layers (0.7 and 0.5 against 0.3), since every pin's via lands on Metal2 and the detailed router adds a Metal2 jog on almost every net, and the detailed router reuses the pin access of the global route stage. Its first pass then leaves about 2,000 violations instead of 3,600, and the flow bench took 34 to 43 CPU-minutes instead of 62 to 77, most of them still in detailed routing (Design failures, section Logic's OpenROAD flow). With the clock gates it took 54 CPU-minutes in the CI run of b3ad763 and 44 in that of 4af488f, about a third of its detailed routing spent on one antenna diode that reruns pin access after routing (Design failures, section Logic flow CPU time).

The logic's power comes from a gate-level run of the routed netlist in Icarus (`flow/tb_power.sv`) on a copy of the kit's cell models without their timing checks. It writes RATIO 20.0 and CTRL with the spread on, and dumps one triangle period in lock with both clocks at 50 MHz and the modulator running. OpenSTA reads that activity with the typical Liberty and the SPEF (zero-delay activity, so glitches are not counted). Every register that holds still in lock is clocked through a gate of two kit cells, an sg13g2_dllrq_1 latch that is open while the clock is low and an sg13g2_and2_1 (`rtl/clock_gate.sv`), because the kit's own clock-gate cell is on the platform's don't-use list: the band table and the search, the written registers, the duty trim, the ratio crossing and the ramp's target, and the frequency counters, 1,160 of the 1,669 flops behind 11 gates. The clock-tree synthesis builds a tree behind each gate, and OpenSTA checks each gate's enable (path group "gated clock") besides the latch's own setup. The clock tree is built of sg13g2_buf_4, which took it from 4.1 mW with the sg13g2_buf_16 that the tool chose alone. The 2.81 mW of the flow bench in CI are 1.81 mW in the registers, 0.67 mW in the clock tree and 0.33 mW in the gates in the flow bench's run of commit 1c01c36 on one core (OpenSTA by group, with the same logic), and with the analog blocks' 2.91 mW the clock generator draws about 5.7 mW, under the specification's 12 mW. What is left runs on every fb_clk edge in lock: the triangle, the modulator and the modulus register take 1.30 mW (336 flops) and the clock tree 0.67 mW, so the 1.0 mW that the plan gave the logic is out of reach with these flops, and it stands in `signoff/pending` with the three attempts (Design failures, section Logic's power in lock).


## Planted faults

Each fault is a slip that a designer could make, kept as a patch in `tests/faults/` that signoff applies to a copy of the project. Each must fail its row or test, which passes without it.

| fault | slip | caught by |
|---|---|---|
| buffer_sync_reset_tied_high | the output gate's synchroniser with its reset tied high, so a flop that powers up set passes a pulse | gate_stray_edges (gate_start bench) |
| lpf_c1_length_from_c2 | C1 of the filter given C2's side as its length (6.7 pF in place of 38.4 pF) | phase_margin_typical, the phase margin row held at tt (36.15 degrees against 55, model bench at tt on a patched copy) |
| logic_gate_after_reference_loss | the output gate no longer follows the reference monitor, so clk_en stays high after the reference stops | logic bench case logic_ref_loss |
| ring_stage_top_via_missing | the cut between each stage node and its capacitor bar left out of the drawing script | the ring configuration's LVS |

## Files

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, plus the levels `divider.spice` and `goasc_core.spice` |
| layout/ | `ring.py`, the script that draws the ring from the kit's cells into build/layout/ring.gds (never committed) |
| benches/ | ngspice decks of the block benches |
| rtl/ | goasc_ctrl and its modules, and the `d_cosim` wrapper of the feedback-clock logic |
| scripts/ | model and loop bench driver, block measurements, lock judgement, step comparison, EMI and noise scripts, RTL build, crossings, plots |
| model/ | real-number model of the loop around goasc_ctrl, its driver, the phase-margin script, the typical corner's parameter table, and the behavioural blocks used to close the loop before the transistors |
| flow/ | the logic's flow script, its settings and SDC, timing at each corner, and the gate-level power run |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | tests of the measurement scripts, the logic's testbenches and reset test, the logic bench and its cases, and the planted faults |
| doc/ | design review, failures, crossings, plots |
| crossings/ | the configuration of the passives' crossings, run by `make crossings` outside CI |
| doc/datasheet.md | the datasheet |

# GOASC

GOASC is a spread-spectrum clock generator for one tile of a many-core processor, on IHP SG13G2 with the 1.2 V core devices. A charge-pump PLL multiplies a 50 MHz reference to 0.5 to 1.0 GHz. A third-order MASH 1-1-1 modulator drives a multi-modulus divider, and a 40 kHz triangle moves its fractional word down by 0.0085 times the divide ratio, so the down-spread is 0.85 % at every output frequency. The analog blocks are hand-written SPICE subcircuits in `circuits/`, the logic is SystemVerilog in `rtl/`, and the closed loop is simulated on transistors in ngspice with the logic running in Icarus through XSPICE `d_cosim`.

```
 ref_clk ──► PFD ──up/dn──► CP ──► LPF ──vctrl──┬──► RING ──► BUFFER + GATE ──► clk_out (200 fF)
  50 MHz      ▲              ▲ icp   ▲ preset    │     ▲ band[5:0]  │ trim[3:0]  │ clk_en
              │              │       │           ▼     │            ▼            ▼
              └── fb_clk ◄── DIVIDER ◄──clk_fb── VWIN  │       DUTY SENSOR ──► duty_high
                               ▲ m[4:0] 6..24     └──► vctrl_low, vctrl_high
            BIAS: beta multiplier, and icp from a vdd/rppd reference matched to the filter R
            LOGIC: spread triangle, MASH 1-1-1 and modulus (built); sequencer and calibration (not yet)
```

## Getting started

```
make setup loop
make test
```

The first command installs the Debian packages that the scripts import, builds the logic for co-simulation and runs the closed loop on transistors at the typical corner. The second runs the project's own tests (the logic's Icarus testbenches and the measurement scripts). CI runs `.ci/run`, which does both and then `signoff run signoff/goasc.toml`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: it runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and `d_cosim` | every bench and the closed loop |
| Icarus Verilog 13 | the logic's testbenches, and the logic inside the loop through `d_cosim` (`ivlng`) |
| IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT` | device models, rppd, cap_cmim, cparasitic and the standard cells |
| Python 3 with NumPy, pytest and Matplotlib (Debian packages) | loop bench driver, lock judgement, plots |

## Results

Every figure below comes from a simulation of the schematic with estimated wire loads, since no block is drawn or extracted yet. The ring, pfdcp and duty figures are those of `signoff run signoff/goasc.toml` in a clean clone (the same figures as the design runs of `signoff sim`). The divider and cp_enable figures come from `make divider` and `make cp_enable` runs during design, because signoff runs only the benches that a specification row names. The loop figures come from the loop bench run at each corner by `scripts/loop_bench.py`, the same script that signoff runs.

| figure | tt | ss (125 C, 1.14 V) | ff (-40 C, 1.26 V) | limit | run |
|---|---|---|---|---|---|
| lowest band at the low window end (GHz) | 0.346 | 0.307 | 0.402 | at most 0.49 | ring bench, schematic |
| highest band at the high window end (GHz) | 1.484 | 1.213 | 1.783 | at least 1.0 | ring bench, schematic |
| smallest overlap of adjacent bands (%) | 8.06 | 3.96 | 10.97 | at least 3 | ring bench, schematic |
| highest ring frequency, top band, vctrl at vdd (GHz) | 1.531 | 1.232 | 1.872 | counted by the divider | ring bench, schematic |
| Kvco / f (1/V) | 0.318 to 0.349 | 0.215 to 0.300 | 0.366 to 0.406 | 0.20 to 0.45 planned | ring bench, schematic |
| static phase error, worst over vctrl 0.35 to 0.85 V (ps) | 12.0 | 16.8 | 16.6 | under 60 | pfdcp bench, schematic |
| static phase error, worst of 20 mismatch samples (ps) | 54.1 | | | under 60 | pfdcp bench, 20 samples at tt, schematic |
| duty cycle after trim at 1.0 GHz (%) | 49.81 | 50.54 | 50.30 | 50 +- 2 | duty bench (ring, buffer, sensor), schematic |
| duty cycle after trim, 20 mismatch samples (%) | 49.12 to 51.00 | | | 50 +- 2 | duty bench, 20 samples at tt, schematic |
| divider miscounts over 29 moduli from 4 to 31 | 0 at 2.0 GHz | 0 at 1.3 GHz | 0 at 3.0 GHz | 0 | divider bench, schematic |
| vctrl step when the pump leaves disable (mV) | 0.08 | 0.25 | 0.02 | within 3 | cp_enable bench at vctrl 0.6 V, schematic |
| closed loop: lock from a 2 ns phase error, ratio 20.0, spread on | locked 1 (settle lock 0.22 us, residual -165 ps at the end; check: 0 miscounts, 0 wrong of 10 judged) | locked 1 (settle lock 0.32 us, residual -330 ps at the end; check: 0 miscounts, 0 wrong of 10 judged) | not finished before this commit (settling run locked earlier) | locked | loop bench, two runs (below), schematic |
| power of the analog blocks at 1.0 GHz (mW) | 2.9046 | | | under 12 | loop bench, ten transistor cycles in lock, schematic |

The closed loop on transistors at 1.0 GHz costs about 35 ms of CPU a time point in ngspice, about 2.5 hours for the 4 us settling run, so the loop bench uses the two runs that the specification allows in its place. The settling run keeps the detector, pump, filter, bias and vwin on transistors, with the oscillator as an XSPICE `d_osc` fitted to the ring at the same corner and band (seven vctrl points across the window) and the divider counting in Icarus with the delay measured on the transistor divider. It starts 2 ns behind the reference and runs 4 us with the spread on. The second run is the whole core on transistors for ten reference cycles, started from the settled vctrl with the reference 0.5 ns ahead and the pump enabled 3 ns after the first reference edge (the divider's first period after power-up is random, and the detector must be cleared by that edge first). It must show the divider's count equal to the logged modulus in every cycle and, in every cycle whose phase error exceeds 0.1 ns (above the 60 ps static error), a vctrl step of the sign that corrects it. The logic starts from reset in this run, so its modulus is still the rounded ratio for the ten cycles; the modulator's varying moduli are counted by the divider bench and act in the settling run. `locked` is 1 only if both hold and the settling run keeps its residual phase error (the phase error less the modulator's logged accumulated error) within half a VCO period for at least 50 reference cycles to the end. The triangle's frequency ramp leaves a tracking lag in that residual (about 170 ps at tt and 280 ps at ss).

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curve.png)

The spread, peak reduction, phase margin, period jitter and relock rows need the real-number model, which is not built yet. The logic's sequencer, band search and its OpenROAD flow are not built yet either.

Rows not met yet, and every part of the specification not built yet, are listed with their reasons in `signoff/pending`, which CI prints at the end of every run.

## Files

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, plus the levels `divider.spice` and `goasc_core.spice` |
| benches/ | ngspice decks of the block benches |
| rtl/ | triangle, modulator and modulus logic, and its `d_cosim` wrapper |
| scripts/ | loop bench driver, lock judgement, RTL build, plots |
| model/ | linear loop script and the behavioural blocks used to close the loop before the transistors |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | tests of the measurement scripts and the logic |
| doc/ | design review, failures, plots |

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

RESULTS_TABLE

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

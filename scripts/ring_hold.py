"""The ring's frequency held from 30 ns to 10 us after its enable and after a band change.

One run a corner and case, on the extracted ring with the bias and the output buffer as in the
loop bench's ring probe (benches/ring_hold.sp). The code case steps from 16 to 15, which switches
sixteen units in and fifteen out; the fold case steps from 32 to 31, which switches every unit out.
"""

import argparse
import sys
from pathlib import Path

import loop_bench

ROOT = Path.cwd()
CASES = {"code": (16, 15), "fold": (32, 31)}
CHANGE = 10e-6                        # s after the enable, and the span after the change
HOLD_PCT = 0.01                       # largest change of frequency between two readings


def band_parameters(prefix, code):
    return ".param " + " ".join(f"{prefix}{bit}={(code >> bit) & 1}" for bit in range(6))


def hold_figures(output):
    """The figures that the deck prints, and the larger of its two holds against HOLD_PCT."""
    names = ["enable_hz", "before_change_hz", "after_change_hz", "end_hz", "hold_enable_pct", "hold_change_pct"]
    figures = {name: loop_bench.printed(output, name) for name in names}
    worst = max(abs(figures["hold_enable_pct"]), abs(figures["hold_change_pct"]))
    figures["held"] = int(worst <= HOLD_PCT)
    return figures


def run(corner, case, change):
    run_folder = ROOT / "build/ring_hold" / f"{corner}_{case}"
    loop_bench.standalone(corner, [], run_folder=run_folder)
    first, second = CASES[case]
    vctrl = loop_bench.vdd() / 2
    lines = loop_bench.includes(core=False) + [
        band_parameters("first", first), band_parameters("second", second),
        loop_bench.parameters(vctrl=vctrl, change=change)]
    output = loop_bench.ngspice("ring_hold", "hold.inc", lines, "hold.log")
    figures = hold_figures(output)
    report = [f"corner = {corner}", f"case = {case}", f"codes = {first} to {second}", f"vctrl = {vctrl:.4g}",
              f"cpu_s = {loop_bench.cpu_seconds():.0f}"]
    report += [f"{name} = {value:.7g}" for name, value in figures.items()]
    (run_folder / "result.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report), flush=True)
    return 0 if figures["held"] else 1


def main(argv):
    parser = argparse.ArgumentParser(description="the ring's frequency held after its enable and a band change")
    parser.add_argument("--corner", default="ss", choices=sorted(loop_bench.CORNERS))
    parser.add_argument("--case", default="code", choices=sorted(CASES))
    parser.add_argument("--change-us", type=float, default=CHANGE * 1e6, help="time of the change after the enable")
    arguments = parser.parse_args(argv[1:])
    try:
        return run(arguments.corner, arguments.case, arguments.change_us * 1e-6)
    except loop_bench.BenchError as error:
        sys.exit(f"ring_hold: {error}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))

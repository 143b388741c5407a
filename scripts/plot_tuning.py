import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/signoff/goasc.sim.ring/spec/ring/tt/ring_table.txt"
OUTPUT = ROOT / "doc/tuning_curve.png"


def main(argv):
    table = Path(argv[1]) if len(argv) > 1 else TABLE
    output = Path(argv[2]) if len(argv) > 2 else OUTPUT
    if not table.is_file():
        sys.exit(f"plot_tuning: no table at {table}, run the ring bench at tt first")
    rows = numpy.loadtxt(table, skiprows=1, ndmin=2)
    if rows.shape[1] != 3 or len(rows) == 0:
        sys.exit(f"plot_tuning: {table} does not hold band and two frequencies")

    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    for column, label in ((1, "vlo"), (2, "vhi")):
        axes.plot(rows[:, 0], rows[:, column], ".-", markersize=3, linewidth=0.8, label=label)
    axes.axhline(0.49, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(1.0, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("band code (band5 is the MSB)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning at tt, extracted ring (layout/ring.py)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv)

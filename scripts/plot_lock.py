"""Lock transient from a loop bench run folder: vctrl and the residual phase error."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockcheck  # noqa: E402


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: plot_lock.py RUN_FOLDER WAVES TITLE OUTPUT_PNG")
    folder, waves, title, output = Path(argv[1]), argv[2], argv[3], Path(argv[4])
    columns = lockcheck.read_wrdata(folder / waves, ["time", "v(vctrl)"])
    table = numpy.loadtxt(folder / "lock.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 3:
        sys.exit(f"plot_lock: {folder / 'lock.csv'} needs time, phase error and modulator columns")
    residual = table[:, 1] - table[:, 2]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(columns["time"] * 1e6, columns["v(vctrl)"], linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=9)
    upper.grid(alpha=0.3)
    lower.plot(table[:, 0] * 1e6, residual * 1e12, ".", markersize=2)
    lower.set_ylim(-1000, 4000)
    # hold about the tracking lag, with half the nominal VCO period as its bound and the run's
    # own slow time constant, as the loop bench printed it
    printed = re.findall(r"^slow_tau_cycles = (\S+)", (folder / "command.log").read_text(), re.MULTILINE)
    if not printed:
        sys.exit(f"plot_lock: {folder / 'command.log'} prints no slow_tau_cycles")
    first, lag = lockcheck.settled_tail(residual, 0.5 * 20e-9 / 19.9, 50, float(printed[-1]))
    if first is not None:
        hold = [table[first, 0] * 1e6, table[-1, 0] * 1e6]
        lower.fill_between(hold, lag * 1e12 - 50, lag * 1e12 + 50, color="tab:green", alpha=0.3,
                           label=f"hold from {hold[0]:.2f} us, asymptote {lag * 1e12:.0f} ps +-50 ps")
    lower.set_ylabel("residual phase error (ps)")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv)

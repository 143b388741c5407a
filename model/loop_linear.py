"""Linear charge-pump loop with the detector's sampling delay."""

import math
import sys

import numpy

REF_HZ = 50e6


def open_loop(frequency, icp, kvco, ratio, r, c1, c2):
    """Open-loop gain at frequency (Hz); kvco in Hz/V, the delay is half a reference period."""
    s = 2j * math.pi * frequency
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return icp * kvco * impedance / (ratio * s) * numpy.exp(-s / (2 * REF_HZ))


def margins(icp, kvco, ratio, r, c1, c2):
    """Crossover (Hz), phase margin (deg) and closed-loop -3 dB bandwidth (Hz)."""
    frequency = numpy.logspace(3, 8, 20001)
    gain = open_loop(frequency, icp, kvco, ratio, r, c1, c2)
    crossing = numpy.nonzero(numpy.abs(gain) < 1)[0][0]
    margin = 180 + math.degrees(numpy.angle(gain[crossing]))
    closed = numpy.abs(gain / (1 + gain))
    bandwidth = frequency[numpy.nonzero(closed < 1 / math.sqrt(2))[0][0]]
    return frequency[crossing], margin, bandwidth


def main(argv):
    icp, kvco_per_f, f_out, ratio, r, c1, c2 = (float(value) for value in argv[1:8])
    crossover, margin, bandwidth = margins(icp, kvco_per_f * f_out, ratio, r, c1, c2)
    print(f"crossover_mhz = {crossover / 1e6:.4g}")
    print(f"phase_margin_deg = {margin:.4g}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4g}")


if __name__ == "__main__":
    main(sys.argv)

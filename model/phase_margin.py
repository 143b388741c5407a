"""Phase margin of the linear loop with the detector's half-period delay, over every band and ratio."""

import math
import sys
from pathlib import Path

import numpy

RATIO_HIGH = 20.0
# The lowest command less the 0.85 % down-spread is the lowest ratio the loop runs at.
RATIO_LOW = 9.915 * (1 - 0.0085)
LOCK_POINTS = 41                      # vctrl points from vwin_low to vwin_high


class MarginError(Exception):
    pass


def open_loop(frequency, icp, kvco, ratio, r, c1, c2, ref_period):
    """L(s) = Icp Kvco Z(s) exp(-s Tref/2) / (N s), Kvco in Hz/V."""
    s = 2j * math.pi * frequency
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance * numpy.exp(-s * ref_period / 2) / (ratio * s)


def phase(frequency, r, c1, c2, ref_period):
    """arg L in degrees, unwrapped: two integrators, the zero, the pole and the delay."""
    omega = 2 * math.pi * frequency
    series = c1 * c2 / (c1 + c2)
    return math.degrees(-math.pi + math.atan(omega * r * c1) - math.atan(omega * r * series) - omega * ref_period / 2)


def crossover(icp, kvco, ratio, r, c1, c2, ref_period):
    """Frequency where |L| = 1, by bisection on a log scale; |L| falls monotonically."""
    gain = lambda frequency: abs(open_loop(frequency, icp, kvco, ratio, r, c1, c2, ref_period))
    low, high = 1.0, 1e11
    if not gain(low) > 1 > gain(high):
        raise MarginError(f"|L| does not cross 1 between {low} Hz and {high} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def margin(icp, kvco, ratio, r, c1, c2, ref_period):
    """Phase margin in degrees and the crossover in Hz."""
    for name, value in (("Icp", icp), ("Kvco", kvco), ("N", ratio), ("R", r), ("C1", c1), ("C2", c2)):
        if not (math.isfinite(value) and value > 0):
            raise MarginError(f"{name} = {value} is not a positive number")
    frequency = crossover(icp, kvco, ratio, r, c1, c2, ref_period)
    return 180 + phase(frequency, r, c1, c2, ref_period), frequency


def worst_margin(params, points=LOCK_POINTS):
    """Least margin over every band, every lock point from vwin_low to vwin_high, and every
    ratio that the point gives inside the range. Icp is the mean of up and down there and
    Kvco the local slope of the band."""
    levels = numpy.asarray(params["ring_vctrl"], dtype=float)
    table = numpy.asarray(params["ring_band"], dtype=float)
    ref_period = params["ref_period"]
    vctrls = numpy.linspace(params["vwin_low"], params["vwin_high"], points)
    if vctrls[0] < levels[0] - 1e-9 or vctrls[-1] > levels[-1] + 1e-9:
        raise MarginError("the window reaches outside the ring table's vctrl points")
    currents = (numpy.interp(vctrls, params["cp_vctrl"], params["cp_up"])
                + numpy.interp(vctrls, params["cp_vctrl"], params["cp_dn"])) / 2
    worst = None
    for band, frequencies in enumerate(table):
        slopes = numpy.interp(vctrls, levels, numpy.gradient(frequencies, levels))
        ratios = numpy.interp(vctrls, levels, frequencies) * ref_period
        for vctrl, icp, kvco, ratio in zip(vctrls, currents, slopes, ratios):
            if not RATIO_LOW <= ratio <= RATIO_HIGH:
                continue
            degrees, frequency = margin(icp, kvco, ratio, params["lpf_r"], params["lpf_c1"],
                                        params["lpf_c2"], ref_period)
            if worst is None or degrees < worst[0]:
                worst = (degrees, band, ratio, vctrl, frequency)
    if worst is None:
        raise MarginError(f"no band holds a ratio from {RATIO_LOW:.3f} to {RATIO_HIGH} inside the window")
    return worst


def main(argv):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import measure_blocks

    if len(argv) != 2:
        sys.exit("usage: phase_margin.py PARAMETER_FILE")
    try:
        params = measure_blocks.read_parameters(argv[1])
        degrees, band, ratio, vctrl, frequency = worst_margin(params)
    except (measure_blocks.MeasureError, MarginError) as error:
        sys.exit(f"phase margin: {error}")
    print(f"phase_margin_min_deg = {degrees:.2f}")
    print(f"phase_margin_band = {band}")
    print(f"phase_margin_ratio = {ratio:.4f}")
    print(f"phase_margin_vctrl = {vctrl:.4f}")
    print(f"phase_margin_crossover_mhz = {frequency / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

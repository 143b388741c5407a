"""Linear loop over every band, lock point and ratio: phase margin, closed-loop bandwidth, peaking and reference spur."""

import math
import sys
from pathlib import Path

import numpy

RATIO_HIGH = 20.0
# The lowest command less the 0.85 % down-spread is the lowest ratio the loop runs at.
RATIO_LOW = 9.915 * (1 - 0.0085)
LOCK_POINTS = 41                      # vctrl points from vwin_low to vwin_high
SLOPE_SPAN = 4e-3                     # V, the local Kvco is the ring's slope over this span
BANDWIDTH_GRID = numpy.logspace(3, 9, 241)


class MarginError(Exception):
    pass


def impedance(frequency, r, c1, c2):
    """Z(s) of the filter: R in series with C1, both across C2."""
    s = 2j * math.pi * numpy.asarray(frequency)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(frequency, icp, kvco, ratio, r, c1, c2, ref_period):
    """L(s) = Icp Kvco Z(s) exp(-s Tref/2) / (N s), Kvco in Hz/V."""
    s = 2j * math.pi * numpy.asarray(frequency)
    return icp * kvco * impedance(frequency, r, c1, c2) * numpy.exp(-s * ref_period / 2) / (ratio * s)


def phase(frequency, r, c1, c2, ref_period):
    """arg L in degrees, unwrapped: two integrators, the zero, the pole and the delay."""
    omega = 2 * math.pi * frequency
    series = c1 * c2 / (c1 + c2)
    return math.degrees(-math.pi + math.atan(omega * r * c1) - math.atan(omega * r * series) - omega * ref_period / 2)


def check_values(icp, kvco, ratio, r, c1, c2):
    for name, value in (("Icp", icp), ("Kvco", kvco), ("N", ratio), ("R", r), ("C1", c1), ("C2", c2)):
        if not (math.isfinite(value) and value > 0):
            raise MarginError(f"{name} = {value} is not a positive number")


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
    check_values(icp, kvco, ratio, r, c1, c2)
    frequency = crossover(icp, kvco, ratio, r, c1, c2, ref_period)
    return 180 + phase(frequency, r, c1, c2, ref_period), frequency


def closed_loop(frequency, icp, kvco, ratio, r, c1, c2, ref_period):
    gain = open_loop(frequency, icp, kvco, ratio, r, c1, c2, ref_period)
    return numpy.abs(gain / (1 + gain))


def bandwidth(icp, kvco, ratio, r, c1, c2, ref_period):
    """Closed-loop -3 dB frequency in Hz and the peaking in dB.

    |H| starts at 1, peaks and falls; the -3 dB point is where it last crosses 1/sqrt(2),
    bracketed on a log grid and then bisected.
    """
    check_values(icp, kvco, ratio, r, c1, c2)
    response = closed_loop(BANDWIDTH_GRID, icp, kvco, ratio, r, c1, c2, ref_period)
    above = numpy.nonzero(response >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] + 1 >= len(BANDWIDTH_GRID):
        raise MarginError("the closed loop does not fall through -3 dB inside 1 kHz to 1 GHz")
    low, high = BANDWIDTH_GRID[above[-1]], BANDWIDTH_GRID[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if closed_loop(middle, icp, kvco, ratio, r, c1, c2, ref_period) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    peak = max(float(numpy.max(response)), 1.0)
    return math.sqrt(low * high), 20 * math.log10(peak)


def slow_time_constant(icp, kvco, ratio, r, c1, c2, ref_period):
    """The closed loop's slowest time constant in seconds, from the poles of L / (1 + L).

    With the detector's half-period delay as a first-order Pade term, 1 + L = 0 reads
    N (C1 + C2) s^2 (1 + s tp) (1 + s T/4) + Icp Kvco (1 + s tz) (1 - s T/4) = 0, tz = R C1 and
    tp = R C1 C2 / (C1 + C2). Its slowest root sits near the zero when the zero is well below
    crossover, and a settling residual's tail decays with it.
    """
    check_values(icp, kvco, ratio, r, c1, c2)
    total, zero, pole, delay = c1 + c2, r * c1, r * c1 * c2 / (c1 + c2), ref_period / 4
    gain = icp * kvco
    loop = numpy.polymul([ratio * total, 0.0, 0.0], numpy.polymul([pole, 1.0], [delay, 1.0]))
    drive = gain * numpy.polymul([zero, 1.0], [-delay, 1.0])
    roots = numpy.roots(numpy.polyadd(loop, drive))
    if numpy.any(roots.real >= 0):
        raise MarginError(f"the closed loop has a pole in the right half plane: {roots}")
    return float(1 / numpy.min(-roots.real))


def reference_spur(icp_up, icp_dn, overlap, kvco, r, c1, c2, ref_period):
    """Sideband at the reference offset in dBc, an estimate.

    In lock the pump's two sources run together for the overlap and the mismatch leaves
    overlap |Idn - Iup| of charge a cycle. As a narrow pulse its fundamental is 2 q / Tref,
    the filter turns that into a ripple at f_ref, and the ripple frequency-modulates the ring
    with index Kvco V / f_ref, half of which lands in each sideband.
    """
    f_ref = 1 / ref_period
    charge = overlap * abs(icp_dn - icp_up)
    ripple = 2 * charge / ref_period * abs(impedance(f_ref, r, c1, c2))
    sideband = kvco * ripple / (2 * f_ref)
    return 20 * math.log10(max(sideband, 1e-15))


# LOCK POINTS

def lock_gain(params):
    """The replica amplifier holds the dump node's mean current at zero, which lifts the
    pump's gain in lock by T / (T - overlap)."""
    ref_period, overlap = params["ref_period"], params["pfd_overlap"]
    if not 0 < overlap < ref_period / 2:
        raise MarginError(f"pfd_overlap = {overlap} is outside 0 to half a reference period")
    return ref_period / (ref_period - overlap)


def ring_curve(levels, frequencies, vctrl):
    """Frequency at vctrl and the local slope over SLOPE_SPAN, from the cubic through the
    four table points nearest vctrl."""
    nearest = numpy.argsort(numpy.abs(levels - vctrl), kind="stable")[:4]
    nearest.sort()
    centre = levels[nearest].mean()
    curve = numpy.polyfit(levels[nearest] - centre, frequencies[nearest], min(3, len(nearest) - 1))
    frequency = float(numpy.polyval(curve, vctrl - centre))
    upper = numpy.polyval(curve, vctrl + SLOPE_SPAN / 2 - centre)
    lower = numpy.polyval(curve, vctrl - SLOPE_SPAN / 2 - centre)
    return frequency, float(upper - lower) / SLOPE_SPAN


def lock_points(params, points=LOCK_POINTS):
    """Every band, lock point from vwin_low to vwin_high and ratio inside the range:
    (band, vctrl, Iup, Idn, Kvco, ratio), the pump's currents with their gain in lock."""
    levels = numpy.asarray(params["ring_vctrl"], dtype=float)
    table = numpy.asarray(params["ring_band"], dtype=float)
    vctrls = numpy.linspace(params["vwin_low"], params["vwin_high"], points)
    if vctrls[0] < levels[0] - 1e-9 or vctrls[-1] > levels[-1] + 1e-9:
        raise MarginError("the window reaches outside the ring table's vctrl points")
    gain = lock_gain(params)
    ups = numpy.interp(vctrls, params["cp_vctrl"], params["cp_up"]) * gain
    downs = numpy.interp(vctrls, params["cp_vctrl"], params["cp_dn"]) * gain
    found = []
    for band, frequencies in enumerate(table):
        for vctrl, up, down in zip(vctrls, ups, downs):
            frequency, kvco = ring_curve(levels, frequencies, vctrl)
            ratio = frequency * params["ref_period"]
            if RATIO_LOW <= ratio <= RATIO_HIGH:
                found.append((band, float(vctrl), float(up), float(down), kvco, ratio))
    if not found:
        raise MarginError(f"no band holds a ratio from {RATIO_LOW:.3f} to {RATIO_HIGH} inside the window")
    return found


def worst_margin(params, points=LOCK_POINTS):
    """Least margin over every lock point: (degrees, band, ratio, vctrl, crossover). Icp is the
    mean of up and down there with the gain in lock, and Kvco the local slope of the band."""
    worst = None
    for band, vctrl, up, down, kvco, ratio in lock_points(params, points):
        degrees, frequency = margin((up + down) / 2, kvco, ratio, params["lpf_r"], params["lpf_c1"],
                                    params["lpf_c2"], params["ref_period"])
        if worst is None or degrees < worst[0]:
            worst = (degrees, band, ratio, vctrl, frequency)
    return worst


def loop_figures(params, points=LOCK_POINTS):
    """Worst phase margin, least and largest closed-loop bandwidth, largest peaking and
    reference spur over every lock point, each with where it falls."""
    filter_values = (params["lpf_r"], params["lpf_c1"], params["lpf_c2"], params["ref_period"])
    rows = []
    for band, vctrl, up, down, kvco, ratio in lock_points(params, points):
        icp = (up + down) / 2
        degrees, frequency = margin(icp, kvco, ratio, *filter_values)
        width, peaking = bandwidth(icp, kvco, ratio, *filter_values)
        spur = reference_spur(up, down, params["pfd_overlap"], kvco, *filter_values)
        rows.append((band, vctrl, ratio, degrees, frequency, width, peaking, spur, kvco / (ratio / params["ref_period"])))
    rows = numpy.array(rows)

    def at(index, name):
        band, vctrl, ratio = rows[index, :3]
        return {f"{name}_band": int(band), f"{name}_vctrl": float(vctrl), f"{name}_ratio": float(ratio)}

    worst, narrow, wide = int(numpy.argmin(rows[:, 3])), int(numpy.argmin(rows[:, 5])), int(numpy.argmax(rows[:, 5]))
    figures = {"phase_margin_min_deg": float(rows[worst, 3]), "phase_margin_crossover_mhz": float(rows[worst, 4]) / 1e6}
    figures.update(at(worst, "phase_margin"))
    figures.update({"loop_bandwidth_min_mhz": float(rows[narrow, 5]) / 1e6,
                    "loop_bandwidth_max_mhz": float(rows[wide, 5]) / 1e6})
    figures.update(at(narrow, "loop_bandwidth_min"))
    figures.update(at(wide, "loop_bandwidth_max"))
    figures.update({"crossover_min_mhz": float(rows[:, 4].min()) / 1e6, "crossover_max_mhz": float(rows[:, 4].max()) / 1e6,
                    "peaking_max_db": float(rows[:, 6].max()), "reference_spur_max_dbc": float(rows[:, 7].max()),
                    "kvco_per_f_min": float(rows[:, 8].min()), "kvco_per_f_max": float(rows[:, 8].max())})
    return figures


def main(argv):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import measure_blocks

    if len(argv) != 2:
        sys.exit("usage: phase_margin.py PARAMETER_FILE")
    try:
        params = measure_blocks.read_parameters(argv[1])
        figures = loop_figures(params)
    except (measure_blocks.MeasureError, MarginError) as error:
        sys.exit(f"phase margin: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

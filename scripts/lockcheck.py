"""Lock judgement of a closed-loop transient from its edges and the modulator's log."""

import argparse
import math
import sys

import numpy


class MeasurementError(Exception):
    pass


# INPUT FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has a row of another length than its header")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from error
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time falls between two rows")
    return {name: table[:, header.index(name)] for name in names}


def read_modulus_log(path):
    """Moduli and the running sum of (modulus - n_mod) in VCO cycles, one fb_clk edge a line."""
    cycles, moduli, accumulated = [], [], []
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError("three fields expected")
            cycle, modulus, error_q24 = int(fields[0]), int(fields[1]), int(fields[2])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number} is garbled: {line.strip()!r}") from error
        cycles.append(cycle)
        moduli.append(modulus)
        accumulated.append(error_q24 / 2**24)
    if not cycles:
        raise MeasurementError(f"{path} holds no cycle")
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise MeasurementError(f"{path} skips or repeats a cycle")
    return numpy.array(moduli), numpy.array(accumulated)


def read_event_edges(path):
    """Rising edges of one digital node from an ngspice eprint listing: time, then a value such as 1s."""
    times, levels = [], []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for line in lines:
        fields = line.split()
        if len(fields) != 2 or not fields[0][:1].isdigit():
            continue
        if fields[1][:1] not in "01Uu" or fields[1][1:] not in ("s", "r", "z", "u", "S", "R", "Z", "U", ""):
            raise MeasurementError(f"{path} has an event that is not a logic value: {line.strip()!r}")
        try:
            times.append(float(fields[0]))
        except ValueError as error:
            raise MeasurementError(f"{path} has a garbled time: {line.strip()!r}") from error
        levels.append(fields[1][0])
    if len(times) < 2:
        raise MeasurementError(f"{path} holds no events")
    times = numpy.array(times)
    if numpy.any(numpy.diff(times) < 0):
        raise MeasurementError(f"{path}: time falls between two events")
    rising = [k for k in range(1, len(levels)) if levels[k] == "1" and levels[k - 1] == "0"]
    return times[rising]


def ratio_in_force(log, slope, cycles=25):
    """The fractional ratio that the last logged launches belong to, from the log alone.

    Over a window the moduli less the growth of the accumulated sum average the n_mod samples
    that they belong to, which sit half a window back on a ramp of `slope` a cycle.
    """
    moduli, accumulated = read_modulus_log(log)
    if len(moduli) < cycles + 1:
        raise MeasurementError(f"{log} holds {len(moduli)} cycles, fewer than the {cycles + 1} needed")
    mean = numpy.mean(moduli[-cycles:]) - (accumulated[-1] - accumulated[-cycles - 1]) / cycles
    return float(mean + slope * (cycles - 1) / 2)


# EDGES

def rising_edges(time, value, threshold):
    """Interpolated times at which value crosses threshold upward."""
    above = value >= threshold
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


# JUDGEMENT

AVERAGE_CYCLES = 5
SETTLE_BAND = 50e-12                  # s, the 5-cycle mean about the final value
REMAINDER_BAND = 10e-12               # s, the fit's slow term left at the tail's last cycle


def tail_fit(tail, tau):
    """L and the remainder A exp(-n_end / tau) of the least-squares fit of L + A exp(-n / tau) to
    the tail, n counted from its first cycle and n_end its last."""
    cycle = numpy.arange(len(tail))
    basis = numpy.column_stack([numpy.ones(len(tail)), numpy.exp(-cycle / tau)])
    (final, amplitude), *_ = numpy.linalg.lstsq(basis, tail, rcond=None)
    return float(final), float(amplitude * basis[-1, 1])


def end_remainder(tail, tau):
    """The remainder at the tail's last cycle by two fits of L + A exp(-n / tau), over the whole
    tail and over its last tau cycles, whichever is larger. Over a long tail a straight drift is
    fitted by an exponential that has flattened by the end (0.5 ps a cycle over 96 cycles leaves
    6.8 ps at tau 47), where over one time constant the fit keeps the drift's slope and leaves
    about 14 ps; on a true tail both fits find the same remainder."""
    _, whole = tail_fit(tail, tau)
    _, last = tail_fit(tail[-min(len(tail), round(tau)):], tau)
    return whole if abs(whole) >= abs(last) else last


def asymptote(tail, tau):
    """L of the fit of L + A exp(-n / tau) to the tail (see tail_fit)."""
    return tail_fit(tail, tau)[0]


def lowest_mean(residual, average=AVERAGE_CYCLES):
    """The lowest 5-cycle mean of a residual: the undershoot of a loop that settles to a lag."""
    residual = numpy.asarray(residual, dtype=float)
    if len(residual) < average:
        raise MeasurementError(f"{len(residual)} cycles, too few for a {average}-cycle mean")
    return float(numpy.min(numpy.convolve(residual, numpy.ones(average) / average, mode="valid")))


def settled_tail(residual, bound, hold_cycles, tau, band=SETTLE_BAND, average=AVERAGE_CYCLES,
                 remainder_band=REMAINDER_BAND):
    """First cycle of the longest tail over which the residual has settled, and its final value.

    The final value is the asymptote of the tail's slow decay: L of a fit of L + A exp(-n / tau)
    over the tail, tau in cycles the linear loop's slow closed-loop time constant. Over the tail
    every 5-cycle mean (the cycle and the four before it) lies within band of L and every cycle
    within bound of it, the remainder A exp(-n / tau) at the tail's last cycle is within
    remainder_band by the fit over the tail and by the fit over its last tau cycles
    (end_remainder), and the tail holds hold_cycles or more. A residual that drifts fast has its
    asymptote beyond the drift, so its early means fall outside the band. A slower drift can keep
    its means inside the band, and is caught by the remainder instead: a straight drift of 0.5 ps
    a cycle leaves 12 ps over 60 cycles at tau 47 by the whole tail's fit, but only 7 ps over 100,
    where the fit over the last 47 cycles leaves about 14 ps. None and the asymptote of the last
    hold_cycles when no tail qualifies.
    """
    residual = numpy.asarray(residual, dtype=float)
    count = len(residual)
    if count < hold_cycles + average:
        raise MeasurementError(f"{count} cycles, too few for a hold of {hold_cycles}")
    if not numpy.all(numpy.isfinite(residual)):
        raise MeasurementError("the residual holds a value that is not finite")
    if not (math.isfinite(tau) and tau > 0):
        raise MeasurementError(f"the slow time constant {tau} is not a positive number of cycles")
    means = numpy.convolve(residual, numpy.ones(average) / average, mode="valid")
    for first in range(average - 1, count - hold_cycles + 1):
        final, _ = tail_fit(residual[first:], tau)
        if abs(end_remainder(residual[first:], tau)) <= remainder_band and \
                numpy.all(numpy.abs(means[first - average + 1:] - final) <= band) and \
                numpy.all(numpy.abs(residual[first:] - final) <= bound):
            return first, final
    return None, asymptote(residual[-hold_cycles:], tau)


def judge(ref_edges, fb_edges, vco_edges, moduli, accumulated, latency, hold_cycles, tau, priming=0,
          band=SETTLE_BAND):
    """Residual phase error after the modulator's own error, and the divider's counts.

    Period k of fb_clk counts the modulus launched at edge k - latency. The phase error
    pe[k] = t_fb[k] - t_ref[k] moves by (M - n_mod) VCO periods a cycle, so the residual
    pe[k] - T_vco * accumulated[k - 1 - latency] is the loop's own error, which settles to
    the tracking lag. tau is the linear loop's slow time constant in reference cycles, for the
    asymptote that the hold is judged about and the remainder that its fits leave at the last
    cycle (end_remainder; tail_remainder_ps, over the last hold_cycles when no tail has settled).

    The first `priming` launches are the rounded ratio while the modulator's pipe fills. At a
    fractional ratio their sum is a phase step that the loop removes, not modulator error, so
    the sum is taken from the first launch after them.
    """
    if len(ref_edges) < hold_cycles + 2 or len(fb_edges) < hold_cycles + 2:
        raise MeasurementError(f"too few edges: {len(ref_edges)} reference, {len(fb_edges)} feedback")
    if len(vco_edges) < 2:
        raise MeasurementError("no oscillator edges")

    # nearest reference edge to each feedback edge
    # A run cut between a feedback edge and the reference edge that it leads would pair that
    # edge with the reference edge a period earlier, so edges past the last reference edge's
    # half period are dropped; only the end is cut, so the log's indices still hold.
    ref_period = numpy.median(numpy.diff(ref_edges))
    fb_edges = fb_edges[fb_edges <= ref_edges[-1] + ref_period / 2]
    if len(fb_edges) < hold_cycles + 2:
        raise MeasurementError(f"too few feedback edges up to the last reference edge: {len(fb_edges)}")
    nearest = numpy.clip(numpy.searchsorted(ref_edges, fb_edges), 1, len(ref_edges) - 1)
    left, right = ref_edges[nearest - 1], ref_edges[nearest]
    phase_error = fb_edges - numpy.where(fb_edges - left < right - fb_edges, left, right)

    # divider counts against the log
    counts = numpy.diff(numpy.searchsorted(vco_edges, fb_edges))
    launched = numpy.arange(len(counts)) - latency
    known = (launched >= 0) & (launched < len(moduli))
    expected = numpy.where(known, moduli[numpy.clip(launched, 0, len(moduli) - 1)], -1)
    count_wrong = numpy.append(known & (counts != expected), False)

    # residual after the modulator's accumulated error
    half = len(counts) // 2
    vco_period = ref_period * len(counts[half:]) / numpy.sum(counts[half:])
    if not 0 <= priming < len(accumulated):
        raise MeasurementError(f"the log holds {len(accumulated)} cycles, not more than the {priming} of priming")
    modulator = accumulated - (accumulated[priming - 1] if priming else 0.0)
    modulator[:priming] = 0.0
    previous = numpy.arange(len(fb_edges)) - 1 - latency
    inside = (previous >= 0) & (previous < len(accumulated))
    offset = numpy.where(inside, modulator[numpy.clip(previous, 0, len(accumulated) - 1)], 0.0)
    residual = phase_error - vco_period * offset

    # hold about the tracking lag, the residual's asymptote, to the end
    # Miscounts are counted over every logged period, because a miscount before the hold is
    # as wrong as one inside it.
    first, lag = settled_tail(residual, vco_period / 2, hold_cycles, tau, band)
    count_errors = int(numpy.sum(count_wrong))
    settled = first is not None
    remainder = end_remainder(residual[first if settled else -hold_cycles:], tau)
    locked = settled and count_errors == 0
    held = len(fb_edges) - first if settled else 0
    trace = {"time": fb_edges, "phase_error": phase_error, "residual": residual}
    return trace, {
        "locked": int(locked),
        "lock_time_us": fb_edges[first] * 1e6 if settled else math.nan,
        "held_cycles": int(held),
        "hold_start": int(first) if settled else -1,
        "tracking_lag_ps": lag * 1e12,
        "tail_remainder_ps": remainder * 1e12,
        "residual_max_ps": float(numpy.max(numpy.abs(residual[first if settled else 0:] - lag))) * 1e12,
        "count_errors": count_errors,
        "vco_period_ps": vco_period * 1e12,
        "tau_cycles": float(tau),
        "cycles": len(fb_edges),
    }


def measure(waves, log, latency, hold_cycles, tau, reset_time, priming=0, vco_events=None):
    """Judge a wrdata file against the log; feedback edges before the logic's reset are not logged.

    The oscillator's edges come from the waves' clk_fb column, or from an eprint listing of
    a digital oscillator.
    """
    columns = read_wrdata(waves, ["time", "v(ref_clk)", "v(fb_clk)"] + ([] if vco_events else ["clk_fb"]))
    moduli, accumulated = read_modulus_log(log)
    time = columns["time"]
    threshold = numpy.max(columns["v(ref_clk)"]) / 2
    fb_edges = rising_edges(time, columns["v(fb_clk)"], threshold)
    if vco_events:
        vco_edges = read_event_edges(vco_events)
    else:
        vco_edges = rising_edges(time, columns["clk_fb"], threshold)
    return judge(
        rising_edges(time, columns["v(ref_clk)"], threshold),
        fb_edges[fb_edges > reset_time],
        vco_edges, moduli, accumulated, latency, hold_cycles, tau, priming)


def main(argv):
    parser = argparse.ArgumentParser(description="lock from a closed-loop transient")
    parser.add_argument("waves")
    parser.add_argument("log")
    parser.add_argument("--latency", type=int, required=True)
    parser.add_argument("--hold", type=int, required=True)
    parser.add_argument("--tau", type=float, required=True, help="slow closed-loop time constant in reference cycles")
    parser.add_argument("--reset-ns", type=float, required=True)
    parser.add_argument("--priming", type=int, default=0, help="launches of the rounded ratio after reset")
    parser.add_argument("--vco-events", help="eprint listing of a digital oscillator, for waves without clk_fb")
    arguments = parser.parse_args(argv[1:])
    try:
        _, result = measure(arguments.waves, arguments.log, arguments.latency, arguments.hold,
                            arguments.tau, arguments.reset_ns * 1e-9, arguments.priming, arguments.vco_events)
    except MeasurementError as error:
        sys.exit(f"lockcheck: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

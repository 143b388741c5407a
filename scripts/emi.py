"""Spread and fundamental peak reduction from the output's rising-edge times."""

import argparse
import math
import sys

import numpy

TRIANGLE_PERIOD = 25e-6               # 1250 fb_clk cycles at 50 MHz
FREQUENCY_WINDOW = 0.5e-6             # 25 reference cycles
RBW = 120e3                           # Gaussian filter, -3 dB full width
SAMPLE_RATE = 100e6                   # phase samples, far above the 8.5 MHz swing
OFFSET_STEP = 5e3                     # filter centre steps
SPAN = 0.01                           # filter centres within 1 % of the mean frequency


class EmiError(Exception):
    pass


# EDGES

def read_edges(path):
    """Rising-edge times in seconds, one a line; '#' lines are comments."""
    times = []
    try:
        with open(path) as source:
            for number, line in enumerate(source, 1):
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                try:
                    times.append(float(text))
                except ValueError:
                    raise EmiError(f"{path}:{number}: not a time: {text!r}") from None
    except OSError as error:
        raise EmiError(f"cannot read {path}: {error}") from None
    return check_edges(numpy.array(times), str(path))


def check_edges(edges, name="edges"):
    if len(edges) < 100:
        raise EmiError(f"{name}: {len(edges)} edges are too few")
    if not numpy.all(numpy.isfinite(edges)):
        raise EmiError(f"{name}: an edge time is not finite")
    if numpy.any(numpy.diff(edges) <= 0):
        raise EmiError(f"{name}: edge times do not rise")
    return edges


def whole_periods(edges, count=2, period=TRIANGLE_PERIOD):
    """The edges of the last `count` whole triangle periods."""
    if edges[-1] - edges[0] < count * period:
        raise EmiError(f"the edges span {(edges[-1] - edges[0]) * 1e6:.2f} us, under {count} triangle periods")
    return edges[edges >= edges[-1] - count * period]


# SPREAD

def window_frequencies(edges, window=FREQUENCY_WINDOW):
    """Mean frequency over consecutive windows, from the first to the last edge inside each."""
    starts = numpy.arange(edges[0], edges[-1] - window + 1e-15, window)
    frequencies = []
    for start in starts:
        inside = edges[(edges >= start) & (edges < start + window)]
        if len(inside) < 3:
            raise EmiError(f"{len(inside)} edges in the window at {start * 1e6:.3f} us")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return numpy.array(frequencies)


def spread_pct(edges, f_command, window=FREQUENCY_WINDOW):
    """(f_cmd - f_bottom) / f_cmd in percent, f averaged over the windows."""
    if not f_command > 0:
        raise EmiError(f"commanded frequency {f_command} is not positive")
    frequencies = window_frequencies(edges, window)
    return 100 * (f_command - frequencies.min()) / f_command, frequencies


# SPECTRUM

def baseband(edges, sample_rate=SAMPLE_RATE):
    """exp(j phi) with the mean frequency taken off, sampled evenly over the edges' span.

    The phase rises by 2 pi an edge and is linear between edges. Taking off the mean
    frequency of a span of whole triangle periods leaves a periodic signal, so circular
    filtering over the record has no seam.
    """
    span = edges[-1] - edges[0]
    count = int(span * sample_rate)
    times = edges[0] + numpy.arange(count) * span / count
    cycles = numpy.interp(times, edges, numpy.arange(len(edges), dtype=float))
    mean_frequency = (len(edges) - 1) / span
    phase = 2 * math.pi * (cycles - mean_frequency * (times - edges[0]))
    return numpy.exp(1j * phase), span / count, mean_frequency


def gaussian_power(offset, rbw=RBW):
    """Power response of the resolution filter, -3 dB at half the bandwidth."""
    return numpy.exp(-math.log(2) * (offset / (rbw / 2)) ** 2)


def filtered_power(signal, step, half_span, rbw=RBW, offset_step=OFFSET_STEP):
    """Average and largest instantaneous power of the filter's output at every centre
    within half_span of the mean frequency. A unit tone reads 1 in both.
    """
    count = len(signal)
    spectrum = numpy.fft.fft(signal) / count
    bins = numpy.fft.fftfreq(count, step)
    centres = numpy.arange(-half_span, half_span + offset_step / 2, offset_step)
    average = numpy.empty(len(centres))
    peak = numpy.empty(len(centres))
    power = numpy.abs(spectrum) ** 2
    for index, centre in enumerate(centres):
        response = gaussian_power(bins - centre, rbw)
        average[index] = numpy.sum(power * response)
        output = numpy.fft.ifft(spectrum * numpy.sqrt(response)) * count
        peak[index] = numpy.max(numpy.abs(output) ** 2)
    return centres, average, peak


def peak_reduction(edges, rbw=RBW):
    """Peak reduction in dB against an unmodulated clock: average-power and peak-detector readings."""
    signal, step, mean_frequency = baseband(edges)
    _, average, peak = filtered_power(signal, step, SPAN * mean_frequency, rbw)
    return -10 * math.log10(average.max()), -10 * math.log10(peak.max()), mean_frequency


# COMMAND LINE

def figures(edges_path, f_command, tag, periods=2):
    edges = whole_periods(read_edges(edges_path), periods)
    spread, _ = spread_pct(edges, f_command)
    average_db, peak_db, _ = peak_reduction(edges)
    return {f"spread_{tag}_pct": spread, f"peak_reduction_{tag}_db": average_db,
            f"peak_detector_{tag}_db": peak_db}


def main(argv):
    parser = argparse.ArgumentParser(description="spread and peak reduction from output edge times")
    parser.add_argument("edges", help="rising-edge times in seconds, one a line")
    parser.add_argument("--f-command", type=float, required=True, help="commanded frequency, Hz")
    parser.add_argument("--tag", default="1g0", help="name part of the figures")
    parser.add_argument("--periods", type=int, default=2, help="whole triangle periods at the end of the file")
    arguments = parser.parse_args(argv[1:])
    try:
        found = figures(arguments.edges, arguments.f_command, arguments.tag, arguments.periods)
    except EmiError as error:
        sys.exit(f"emi: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

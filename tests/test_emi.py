import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import emi  # noqa: E402

DEPTH = 0.0085


def edges_of(frequency, duration, step=1e-9):
    """Rising edges of a clock whose frequency follows frequency(t)."""
    times = numpy.arange(0, duration + step / 2, step / 8)
    values = frequency(times)
    cycles = numpy.concatenate([[0], numpy.cumsum((values[1:] + values[:-1]) / 2 * numpy.diff(times))])
    return numpy.interp(numpy.arange(1, int(cycles[-1])), cycles, times)


def triangle(f_command, depth=DEPTH, sign=-1, start=0.0):
    """f_command moved by depth along a 40 kHz triangle, down for sign -1 and up for +1."""
    def frequency(times):
        position = (times / emi.TRIANGLE_PERIOD + start) % 1.0
        return f_command * (1 + sign * depth * (1 - numpy.abs(2 * position - 1)))
    return frequency


# The ideal triangle's readings are those of the architecture's section on the model and
# noise budget: 15.8 and 13.3 dB average power, about 8.3 and 5.7 dB peak detector.
@pytest.mark.parametrize("f_command, average, peak", [(1.0e9, 15.8, 8.3), (0.5e9, 13.3, 5.7)])
def test_ideal_triangle_reads_the_known_reduction(f_command, average, peak):
    edges = edges_of(triangle(f_command), 2 * emi.TRIANGLE_PERIOD, 1 / f_command)
    average_db, peak_db, _ = emi.peak_reduction(edges)
    assert average_db == pytest.approx(average, abs=0.1)
    assert peak_db == pytest.approx(peak, abs=0.1)


def test_half_the_depth_reads_less_reduction():
    full = edges_of(triangle(1e9), 2 * emi.TRIANGLE_PERIOD)
    half = edges_of(triangle(1e9, DEPTH / 2), 2 * emi.TRIANGLE_PERIOD)
    assert emi.peak_reduction(half)[0] < emi.peak_reduction(full)[0] - 2.5


def test_unmodulated_tone_reads_zero():
    edges = edges_of(lambda times: numpy.full_like(times, 1e9), 2 * emi.TRIANGLE_PERIOD)
    average_db, peak_db, mean = emi.peak_reduction(edges)
    assert average_db == pytest.approx(0, abs=0.01)
    assert peak_db == pytest.approx(0, abs=0.01)
    assert mean == pytest.approx(1e9, rel=1e-9)


def test_two_tones_read_the_gated_line_sum():
    # 12.5 us at 1.0000 GHz, then 12.5 us at 1.0048 GHz. The jump is a whole number of cycles
    # a dwell, so each tone is a coherent 50 % gate whose 40 kHz lines c_k = sin(pi k/2)/(pi k)
    # fall into the filter with weight 2^-(k 40/60)^2.
    def frequency(times):
        return numpy.where((times % emi.TRIANGLE_PERIOD) < emi.TRIANGLE_PERIOD / 2, 1.0e9, 1.0048e9)
    edges = edges_of(frequency, 2 * emi.TRIANGLE_PERIOD)
    average_db, peak_db, _ = emi.peak_reduction(edges)
    lines = [0.25] + [2 * (math.sin(math.pi * k / 2) / (math.pi * k)) ** 2 * 2 ** -((k * 40 / 60) ** 2)
                      for k in range(1, 40)]
    assert average_db == pytest.approx(-10 * math.log10(sum(lines)), abs=0.02)
    assert average_db == pytest.approx(3.976, abs=0.02)
    assert 0 < peak_db < 1.0


def test_sinusoidal_phase_modulation_reads_the_largest_bessel_line():
    # phi = 1.5 sin(2 pi 1 MHz t) puts J1(1.5)^2 = 0.3113 into the largest line.
    times = numpy.arange(0, 2 * emi.TRIANGLE_PERIOD, 1e-9 / 16)
    cycles = 1e9 * times + 1.5 / (2 * math.pi) * numpy.sin(2 * math.pi * 1e6 * times)
    edges = numpy.interp(numpy.arange(1, int(cycles[-1])), cycles, times)
    average_db, _, _ = emi.peak_reduction(edges)
    assert average_db == pytest.approx(-10 * math.log10(0.5579365 ** 2), abs=0.05)


def test_down_spread_reads_its_depth_and_other_spreads_fail():
    period = 2 * emi.TRIANGLE_PERIOD
    down, _ = emi.spread_pct(edges_of(triangle(1e9), period), 1e9)
    up, _ = emi.spread_pct(edges_of(triangle(1e9, sign=1), period), 1e9)
    centre, _ = emi.spread_pct(edges_of(triangle(1.00425e9), period), 1e9)
    # Averaging over 0.5 us takes up to 2 % of the depth off at the turning point.
    assert down == pytest.approx(100 * DEPTH, rel=0.025)
    assert up < 0.05
    assert centre == pytest.approx(100 * DEPTH / 2, abs=0.03)


def test_spread_is_measured_from_the_command_not_from_the_top():
    edges = edges_of(triangle(0.99e9), 2 * emi.TRIANGLE_PERIOD)
    spread, _ = emi.spread_pct(edges, 1e9)
    assert spread == pytest.approx(100 * (1 - 0.99 * (1 - DEPTH)), abs=0.03)


def test_whole_periods_keeps_the_last_ones_and_refuses_less():
    edges = edges_of(triangle(1e9), 3.6 * emi.TRIANGLE_PERIOD)
    kept = emi.whole_periods(edges)
    assert kept[-1] - kept[0] == pytest.approx(2 * emi.TRIANGLE_PERIOD, abs=2e-9)
    assert kept[-1] == edges[-1]
    kept = emi.whole_periods(edges, 3)
    assert kept[-1] - kept[0] == pytest.approx(3 * emi.TRIANGLE_PERIOD, abs=2e-9)
    with pytest.raises(emi.EmiError):
        emi.whole_periods(edges_of(triangle(1e9), 1.9 * emi.TRIANGLE_PERIOD))


def test_garbled_or_missing_edge_files_fail(tmp_path):
    good = edges_of(triangle(1e9), 2 * emi.TRIANGLE_PERIOD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(f"{edge:.6e}" for edge in good[:500]) + "\n1.2e-6x\n")
    with pytest.raises(emi.EmiError):
        emi.read_edges(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join(f"{edge:.6e}" for edge in good[500::-1]) + "\n")
    with pytest.raises(emi.EmiError):
        emi.read_edges(backwards)
    with pytest.raises(emi.EmiError):
        emi.read_edges(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(emi.EmiError):
        emi.read_edges(empty)


def test_command_line_fails_on_a_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9\nnan\n")
    with pytest.raises(SystemExit) as stop:
        emi.main(["emi.py", str(garbled), "--f-command", "1e9"])
    assert stop.value.code != 0


def test_edges_written_to_seven_digits_read_the_same():
    # The model writes edge times as %.6e, a 0.1 ns grid at 50 to 100 us.
    edges = edges_of(triangle(1e9), 2 * emi.TRIANGLE_PERIOD) + 46e-6
    rounded = numpy.array([float(f"{edge:.6e}") for edge in edges])
    assert emi.peak_reduction(rounded)[0] == pytest.approx(emi.peak_reduction(edges)[0], abs=0.03)
    assert emi.spread_pct(rounded, 1e9)[0] == pytest.approx(emi.spread_pct(edges, 1e9)[0], abs=0.005)

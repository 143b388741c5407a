import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_budget  # noqa: E402

F0 = 1e9
SI_PI = 1.8519370519824663            # sine integral at pi


def linear_grid(points=200001):
    return numpy.linspace(0, F0 / 2, points)


# JITTER INTEGRAL

def test_white_phase_noise_matches_closed_form():
    level = 1e-14
    frequency = linear_grid()
    jitter = noise_budget.period_jitter(frequency, numpy.full_like(frequency, level), F0)
    assert jitter == pytest.approx(math.sqrt(level / (4 * math.pi**2 * F0)), rel=1e-4)


def test_free_running_spectrum_matches_closed_form():
    # S = c / f^2 integrates to c (Si(pi) - 2 / pi) / (pi f0^3).
    level = 1e4
    frequency = linear_grid()[1:]
    jitter = noise_budget.period_jitter(frequency, level / frequency**2, F0)
    expected = math.sqrt(level * (SI_PI - 2 / math.pi) / (math.pi * F0**3))
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_twice_the_spectrum_gives_root_two_the_jitter():
    frequency = linear_grid(2001)
    spectrum = 1e-14 * (1 + frequency / F0)
    single = noise_budget.period_jitter(frequency, spectrum, F0)
    double = noise_budget.period_jitter(frequency, 2 * spectrum, F0)
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_spectrum_past_half_f0_fails():
    frequency = numpy.linspace(0, F0, 11)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.period_jitter(frequency, numpy.ones(11), F0)


@pytest.mark.parametrize("bad", [numpy.nan, -1.0])
def test_garbled_spectrum_fails(bad):
    frequency = linear_grid(11)
    spectrum = numpy.ones(11)
    spectrum[4] = bad
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.period_jitter(frequency, spectrum, F0)


# MODULATOR THROUGH THE LOOP

def filter_pump(icp=10e-6):
    frequency = numpy.geomspace(1e3, 1e9, 241)
    s = 2j * math.pi * frequency
    r, c1, c2 = 28e3, 42e-12, 1.8e-12
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    return {"z_frequency": frequency, "z": z, "icp": icp}


def test_modulator_in_band_matches_the_textbook_form():
    pump = filter_pump()
    kvco = 0.3e9
    frequency = numpy.array([1e5, 1e6, 5e6, 2e7])
    spectrum = noise_budget.modulator_spectrum(frequency, pump["icp"], kvco, pump, F0)
    gain = noise_budget.open_loop(frequency, pump["icp"], kvco, noise_budget.impedance(frequency, pump))
    shaping = (2 * numpy.sin(math.pi * frequency / noise_budget.REF_HZ)) ** 4
    one_sided = 2 * (2 * math.pi) ** 2 / (12 * noise_budget.REF_HZ) * shaping * numpy.abs(gain / (1 + gain)) ** 2
    assert spectrum == pytest.approx(one_sided, rel=1e-3)


def test_modulator_images_vanish_at_reference_harmonics():
    pump = filter_pump()
    peak, null = noise_budget.modulator_spectrum(numpy.array([75e6, 100e6]), 10e-6, 0.3e9, pump, F0)
    assert null < 1e-6 * peak


# PHASE STEPS FROM EDGES

def kicked_edges(advance):
    period = 1e-9
    rises = numpy.arange(40) * period
    rises[20:] -= advance
    falls = rises + 0.45 * period
    return period, rises, falls


def test_earlier_edges_give_a_positive_step():
    period, rises, falls = kicked_edges(10e-12)
    fitted, steps, residual = noise_budget.phase_steps(rises, falls, [(0.5e-9, 19.6e-9), (20.5e-9, 40e-9)])
    assert fitted == pytest.approx(period, rel=1e-9)
    assert steps[0] == pytest.approx(2 * math.pi * 0.01, rel=1e-6)
    assert residual < 1e-15


def test_later_edges_give_a_negative_step():
    _, rises, falls = kicked_edges(-10e-12)
    _, steps, _ = noise_budget.phase_steps(rises, falls, [(0.5e-9, 19.6e-9), (20.5e-9, 40e-9)])
    assert steps[0] == pytest.approx(-2 * math.pi * 0.01, rel=1e-6)


def test_window_without_edges_fails():
    _, rises, falls = kicked_edges(0)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.phase_steps(rises, falls, [(0.5e-9, 19.6e-9), (50e-9, 60e-9)])


def test_isf_wraps_around_the_cycle():
    phase = numpy.array([0.1, 0.5, 0.9])
    gamma = numpy.array([1.0, -1.0, 3.0])
    assert noise_budget.isf_at(numpy.array([0.0, 1.0]), phase, gamma) == pytest.approx([2.0, 2.0])


# NOISE SPECTRA

def test_gated_pump_noise_scales_white_by_duty_and_flicker_by_its_square():
    frequency = numpy.geomspace(1e3, 1e8, 26)
    white, flicker = 1e-24, 1e-21 * 1e3 / frequency
    pump = {"overlap": 2e-9, "noise_frequency": frequency, "pump_on": white + flicker,
            "pump_idle": numpy.zeros(26), "filter": numpy.zeros(26)}
    duty = 0.1
    result = noise_budget.pump_current_noise(frequency, pump)
    floor = flicker[-1]
    expected = duty * (white + floor) + duty**2 * (flicker - floor)
    assert result == pytest.approx(expected, rel=1e-6)


def test_flicker_beyond_the_last_point_falls_as_one_over_f():
    source = numpy.geomspace(1e3, 1e6, 16)
    values = 1e-20 * 1e3 / source + 1e-30
    result = noise_budget.onto_grid(numpy.array([1e7]), source, values)
    assert result[0] == pytest.approx(1e-30 + (values[-1] - 1e-30) / 10, rel=1e-3)


# INPUT FILES

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xring.xmps1.nsg13_lv_pmos\tvoltage^2-density
\t2\tonoise_n.xring.xmps1.nsg13_lv_pmos_flicker\tvoltage^2-density
\t3\tonoise_n.xring.xrdeg.nr1_body 1/f noise\tvoltage^2-density
Values:
 0\t1.0e3
\t2.0e-20
\t1.0e-20
\t0.0
 1\t1.0e4
\t3.0e-21
\t1.0e-21
\t0.0
"""


def test_rawfile_gives_whole_devices_only(tmp_path):
    path = tmp_path / "frozen_s1.raw"
    path.write_text(RAW)
    spectra = noise_budget.device_spectra(noise_budget.read_raw(path), ("xring.",))
    assert list(spectra) == ["xring.xmps1"]
    assert spectra["xring.xmps1"] == pytest.approx([2.0e-20, 3.0e-21])


def test_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "frozen_s1.raw"
    path.write_text(RAW.replace("3.0e-21", "3.0e-2x"))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_raw(path)


def test_short_rawfile_fails(tmp_path):
    path = tmp_path / "frozen_s1.raw"
    path.write_text(RAW.rsplit("\t1.0e-21", 1)[0])
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_raw(path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_raw(tmp_path / "frozen_s1.raw")


def test_rawfile_without_the_devices_fails(tmp_path):
    path = tmp_path / "frozen_s1.raw"
    path.write_text(RAW)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.device_spectra(noise_budget.read_raw(path), ("xcp.",))


def test_wave_file_without_a_column_fails(tmp_path):
    path = tmp_path / "ring_waves.txt"
    path.write_text("time v(ring_out)\n0 0\n1e-12 0.1\n")
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_columns(path, ["time", "v(xring.n1)"])


def test_missing_environment_fails():
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.budget({"SIGNOFF_HEADER": "header.spice"})


# BAND SEARCH FROM THE RING TABLE

def ring_table():
    levels = numpy.array([0.33, 0.45, 0.57, 0.69, 0.81])
    bands = numpy.array([[0.40e9 + 0.02e9 * code + 0.2e9 * level for level in levels] for code in range(64)])
    return levels, bands


def test_table_band_is_nearest_at_half_the_supply():
    band, expected = noise_budget.table_band(ring_table(), 1.14)
    assert band == 24
    assert expected == pytest.approx(0.994e9)


def test_search_starts_from_the_table_band(tmp_path, monkeypatch):
    runs = []

    def ring(folder, band, vctrl, supply, gate=False):
        runs.append((band, round(vctrl, 4)))
        return 0.40e9 + 0.02e9 * band + 0.2e9 * vctrl

    monkeypatch.setattr(noise_budget, "ring_frequency", ring)
    band, vctrl, frequency, kvco = noise_budget.search(tmp_path, 1.14, ring_table())
    assert runs[0] == (24, 0.57)
    assert all(run[0] == 24 for run in runs)
    assert band == 24 and frequency == pytest.approx(1e9, rel=2e-3)
    assert kvco == pytest.approx(0.2e9)


def test_search_refuses_a_table_that_the_ring_disagrees_with(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_budget, "ring_frequency", lambda folder, band, vctrl, supply, gate=False: 0.97e9)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.search(tmp_path, 1.14, ring_table())


# BUFFER

def test_buffer_delay_pairs_each_output_with_its_input():
    inputs = numpy.arange(20) * 1e-9
    outputs = inputs[2:] + 0.3e-9
    assert noise_budget.buffer_delays(inputs, outputs, 1e-9) == pytest.approx(numpy.full(18, 0.3e-9))


def test_buffer_delay_near_a_period_keeps_its_pairing():
    inputs = numpy.arange(20) * 1e-9
    outputs = inputs[2:] + 0.99e-9 + numpy.tile([0.02e-9, -0.02e-9], 9)
    delays = noise_budget.buffer_delays(inputs, outputs, 1e-9)
    assert delays == pytest.approx(0.99e-9 + numpy.tile([0.02e-9, -0.02e-9], 9))


def test_buffer_output_with_an_extra_edge_fails():
    inputs = numpy.arange(20) * 1e-9
    outputs = numpy.sort(numpy.concatenate([inputs[2:] + 0.3e-9, [10.6e-9]]))
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.buffer_delays(inputs, outputs, 1e-9)


def test_buffer_with_too_few_edges_fails():
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.buffer_delays(numpy.arange(5) * 1e-9, numpy.arange(5) * 1e-9 + 0.3e-9, 1e-9)


def test_white_delay_noise_gives_root_two_period_jitter():
    random = numpy.random.default_rng(7)
    spread = 1e-12 * noise_budget.BUFFER_NOISE_GAIN
    delays = 0.3e-9 + random.normal(0, spread, 200000)
    assert noise_budget.buffer_period_jitter(delays) == pytest.approx(math.sqrt(2) * 1e-12, rel=0.01)


def test_random_current_is_sized_from_the_one_sided_density():
    line = noise_budget.buffer_sources({"n1": 2e-23}, 5e-12)
    sigma = float(line.split()[-2])
    assert sigma == pytest.approx(noise_budget.BUFFER_NOISE_GAIN * math.sqrt(2e-23 / 1e-11), rel=1e-5)
    assert "xbuffer.n1" in line

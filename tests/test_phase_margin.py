import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure_blocks  # noqa: E402
import phase_margin  # noqa: E402

R, C1, C2 = 28e3, 42e-12, 1.8e-12
REF_PERIOD = 20e-9


def type_two_case(icp=10e-6, ratio=20.0):
    """Kvco that puts the crossover at the geometric mean of the zero and the pole, where the
    filter's lead is atan((b - 1) / (2 sqrt b)) with b = (C1 + C2) / C2."""
    b = (C1 + C2) / C2
    series = C1 * C2 / (C1 + C2)
    omega = 1 / (R * math.sqrt(C1 * series))
    kvco = ratio * omega ** 2 * (C1 + C2) / (icp * math.sqrt(b))
    lead = math.degrees(math.atan((b - 1) / (2 * math.sqrt(b))))
    return kvco, omega / (2 * math.pi), lead - math.degrees(omega * REF_PERIOD / 2)


def test_type_two_loop_gives_its_closed_form_margin():
    kvco, crossover, expected = type_two_case()
    degrees, frequency = phase_margin.margin(10e-6, kvco, 20.0, R, C1, C2, REF_PERIOD)
    assert frequency == pytest.approx(crossover, rel=1e-6)
    assert degrees == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(67.08 - 360 * crossover * REF_PERIOD / 2, abs=0.01)


def test_delay_costs_half_a_reference_period_of_phase():
    kvco, crossover, _ = type_two_case()
    with_delay, _ = phase_margin.margin(10e-6, kvco, 20.0, R, C1, C2, REF_PERIOD)
    without, _ = phase_margin.margin(10e-6, kvco, 20.0, R, C1, C2, 1e-15)
    assert without - with_delay == pytest.approx(180 * crossover * REF_PERIOD, abs=0.01)


def test_twice_the_gain_is_not_the_same_loop():
    kvco, crossover, expected = type_two_case()
    degrees, frequency = phase_margin.margin(20e-6, kvco, 20.0, R, C1, C2, REF_PERIOD)
    assert frequency > 1.5 * crossover
    assert degrees < expected - 5
    same, _ = phase_margin.margin(20e-6, kvco, 40.0, R, C1, C2, REF_PERIOD)
    assert same == pytest.approx(expected, abs=0.01)


def test_c1_off_by_a_unit_prefix_fails_the_margin():
    kvco, _, _ = type_two_case()
    degrees, _ = phase_margin.margin(10e-6, kvco, 20.0, R, C1 * 1e-3, C2, REF_PERIOD)
    assert degrees < 55


def test_non_positive_values_fail():
    with pytest.raises(phase_margin.MarginError):
        phase_margin.margin(10e-6, -3e8, 20.0, R, C1, C2, REF_PERIOD)
    with pytest.raises(phase_margin.MarginError):
        phase_margin.margin(10e-6, 3e8, 20.0, R, float("nan"), C2, REF_PERIOD)


# WORST OVER BANDS AND LOCK POINTS

def parameters(bands):
    """A window of 0.4 to 0.8 V and bands linear in vctrl, each (f at 0.6 V, Kvco)."""
    levels = numpy.array([0.35, 0.475, 0.6, 0.725, 0.85])
    table = numpy.full((64, len(levels)), 0.0)
    for code in range(64):
        centre, slope = bands[code % len(bands)] if code < len(bands) else (100e6 * (1 + code / 64), 30e6)
        table[code] = centre + slope * (levels - 0.6)
    return {"corner": "tt", "vdd": 1.2, "ref_period": REF_PERIOD, "vwin_low": 0.4, "vwin_high": 0.8,
            "preset": 0.6, "ring_vctrl": levels, "ring_band": table,
            "cp_vctrl": numpy.array([0.3, 0.6, 0.9]), "cp_up": numpy.full(3, 10e-6), "cp_dn": numpy.full(3, 10e-6),
            "pfd_overlap": 0.75e-9, "lpf_r": R, "lpf_c1": C1, "lpf_c2": C2, "lpf_preset_tau": 1.7e-6,
            "divider_delay": 0.5e-9, "duty_trim": numpy.linspace(47, 56, 16)}


def test_worst_band_is_found_in_either_order():
    gentle, steep = (1.0e9, 0.30e9), (0.99e9, 0.45e9)
    first = phase_margin.worst_margin(parameters([gentle, steep]))
    second = phase_margin.worst_margin(parameters([steep, gentle]))
    assert first[0] == pytest.approx(second[0], abs=1e-9)
    assert (first[1], second[1]) == (1, 0)


def test_icp_is_the_mean_of_up_and_down():
    kvco, _, _ = type_two_case()
    params = parameters([(1.0e9, kvco)])
    params["cp_up"] = numpy.full(3, 5e-6)
    params["cp_dn"] = numpy.full(3, 15e-6)
    degrees, band, ratio, vctrl, _ = phase_margin.worst_margin(params)
    assert band == 0
    assert ratio == pytest.approx(1e9 * REF_PERIOD * (1 + kvco * (vctrl - 0.6) / 1e9), rel=1e-9)
    in_lock = 10e-6 * REF_PERIOD / (REF_PERIOD - params["pfd_overlap"])
    mean, _ = phase_margin.margin(in_lock, kvco, ratio, R, C1, C2, REF_PERIOD)
    assert degrees == pytest.approx(mean, abs=1e-6)
    for wrong in (5e-6, 10e-6, 15e-6, 20e-6):
        assert abs(phase_margin.margin(wrong, kvco, ratio, R, C1, C2, REF_PERIOD)[0] - degrees) > 0.1


def test_ratios_outside_the_range_are_left_out():
    params = parameters([(1.3e9, 0.4e9)])
    with pytest.raises(phase_margin.MarginError):
        phase_margin.worst_margin(params)


def test_window_outside_the_table_fails():
    params = parameters([(1.0e9, 0.3e9)])
    params["vwin_high"] = 0.9
    with pytest.raises(phase_margin.MarginError):
        phase_margin.worst_margin(params)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    text = measure_blocks.format_parameters(parameters([(1.0e9, 0.3e9)]), "# test table")
    path.write_text(text.replace("lpf_c1 ", "lpf_c1 4.2e-11x #"))
    with pytest.raises(SystemExit) as stop:
        phase_margin.main(["phase_margin.py", str(path)])
    assert stop.value.code != 0
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("lpf_r")))
    with pytest.raises(SystemExit):
        phase_margin.main(["phase_margin.py", str(path)])
    with pytest.raises(SystemExit):
        phase_margin.main(["phase_margin.py", str(tmp_path / "missing.txt")])


# GAIN IN LOCK AND LOCAL SLOPE

def test_lock_gain_is_period_over_period_less_overlap():
    params = parameters([(1.0e9, 0.3e9)])
    assert phase_margin.lock_gain(params) == pytest.approx(20 / 19.25, rel=1e-12)
    params["pfd_overlap"] = 0.0
    with pytest.raises(phase_margin.MarginError):
        phase_margin.lock_gain(params)
    params["pfd_overlap"] = 12e-9
    with pytest.raises(phase_margin.MarginError):
        phase_margin.lock_gain(params)


def test_local_slope_follows_a_curved_band():
    levels = numpy.array([0.35, 0.475, 0.6, 0.725, 0.85])
    curve = lambda v: 1e9 * (1 + 0.5 * (v - 0.6) - 0.4 * (v - 0.6) ** 2)
    for vctrl in (0.4, 0.6, 0.8):
        frequency, slope = phase_margin.ring_curve(levels, curve(levels), vctrl)
        assert frequency == pytest.approx(curve(vctrl), rel=1e-9)
        assert slope == pytest.approx(1e9 * (0.5 - 0.8 * (vctrl - 0.6)), rel=1e-6)
    _, top = phase_margin.ring_curve(levels, curve(levels), 0.8)
    _, bottom = phase_margin.ring_curve(levels, curve(levels), 0.4)
    assert bottom / top == pytest.approx(0.66 / 0.34, rel=1e-6)


# CLOSED-LOOP BANDWIDTH, PEAKING AND SPUR

def second_order_bandwidth(icp, kvco, ratio):
    """-3 dB frequency of the type-two loop without C2 or delay, from its natural frequency and damping."""
    omega = math.sqrt(icp * kvco / (ratio * C1))
    zeta = R / 2 * math.sqrt(icp * kvco * C1 / ratio)
    x = 1 + 2 * zeta ** 2
    return omega * math.sqrt(x + math.sqrt(x ** 2 + 1)) / (2 * math.pi)


def test_bandwidth_of_a_second_order_loop():
    for icp in (5e-6, 10e-6, 20e-6):
        width, peaking = phase_margin.bandwidth(icp, 0.3e9, 20.0, R, C1, 1e-19, 1e-15)
        assert width == pytest.approx(second_order_bandwidth(icp, 0.3e9, 20.0), rel=1e-4)
        assert 0 < peaking < 3
    narrow, _ = phase_margin.bandwidth(5e-6, 0.3e9, 20.0, R, C1, C2, REF_PERIOD)
    wide, _ = phase_margin.bandwidth(10e-6, 0.3e9, 20.0, R, C1, C2, REF_PERIOD)
    assert 1.5 < wide / narrow < 2.1


def test_less_margin_peaks_more():
    kvco, _, _ = type_two_case()
    _, gentle = phase_margin.bandwidth(10e-6, kvco, 20.0, R, C1, C2, REF_PERIOD)
    _, sharp = phase_margin.bandwidth(10e-6, kvco, 20.0, R, C1 * 1e-2, C2, REF_PERIOD)
    assert sharp > gentle + 3


def test_spur_follows_the_mismatch_charge():
    base = phase_margin.reference_spur(10e-6, 10.1e-6, 0.6e-9, 0.4e9, R, C1, C2, REF_PERIOD)
    swapped = phase_margin.reference_spur(10.1e-6, 10e-6, 0.6e-9, 0.4e9, R, C1, C2, REF_PERIOD)
    double = phase_margin.reference_spur(10e-6, 10.2e-6, 0.6e-9, 0.4e9, R, C1, C2, REF_PERIOD)
    assert swapped == pytest.approx(base, abs=1e-9)
    assert double - base == pytest.approx(20 * math.log10(2), abs=1e-6)
    charge = 0.6e-9 * 0.1e-6
    s = 2j * math.pi * 50e6
    impedance = abs((1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2))))
    expected = 20 * math.log10(0.4e9 * 2 * charge / REF_PERIOD * impedance / (2 * 50e6))
    assert base == pytest.approx(expected, abs=1e-9)
    assert -110 < base < -60


def test_loop_figures_find_the_extremes_in_either_order():
    gentle, steep = (1.0e9, 0.25e9), (0.99e9, 0.5e9)
    first = phase_margin.loop_figures(parameters([gentle, steep]))
    second = phase_margin.loop_figures(parameters([steep, gentle]))
    assert first["loop_bandwidth_max_mhz"] == pytest.approx(second["loop_bandwidth_max_mhz"], rel=1e-9)
    assert first["loop_bandwidth_min_mhz"] == pytest.approx(second["loop_bandwidth_min_mhz"], rel=1e-9)
    assert (first["loop_bandwidth_max_band"], second["loop_bandwidth_max_band"]) == (1, 0)
    assert first["loop_bandwidth_max_mhz"] > 1.5 * first["loop_bandwidth_min_mhz"]
    assert first["phase_margin_min_deg"] == pytest.approx(phase_margin.worst_margin(parameters([gentle, steep]))[0])


def test_slow_time_constant_of_a_second_order_loop():
    # With C2 and the delay made negligible, 1 + L = 0 is N C s^2 + Icp Kvco (1 + s R C) = 0,
    # whose slower root is (a - sqrt(a^2 - 4 b)) / 2 with a = Icp Kvco R / N, b = Icp Kvco / (N C).
    icp, kvco, ratio, r, c = 10e-6, 300e6, 19.9, 30e3, 40e-12
    a, b = icp * kvco * r / ratio, icp * kvco / (ratio * c)
    slow = (a - math.sqrt(a * a - 4 * b)) / 2
    tau = phase_margin.slow_time_constant(icp, kvco, ratio, r, c, 1e-18, 1e-15)
    assert tau == pytest.approx(1 / slow, rel=1e-4)

    # the slow pole lies above the zero and nears it as the gain rises
    low = phase_margin.slow_time_constant(icp, kvco, ratio, r, c, 1.2e-12, 20e-9)
    high = phase_margin.slow_time_constant(4 * icp, kvco, ratio, r, c, 1.2e-12, 20e-9)
    assert low < high < r * c
    with pytest.raises(phase_margin.MarginError):
        phase_margin.slow_time_constant(icp, kvco, ratio, r, -c, 1.2e-12, 20e-9)

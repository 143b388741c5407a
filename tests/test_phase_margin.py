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
    mean, _ = phase_margin.margin(10e-6, kvco, ratio, R, C1, C2, REF_PERIOD)
    assert degrees == pytest.approx(mean, abs=1e-6)
    for wrong in (5e-6, 15e-6, 20e-6):
        assert abs(phase_margin.margin(wrong, kvco, ratio, R, C1, C2, REF_PERIOD)[0] - degrees) > 1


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

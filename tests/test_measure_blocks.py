import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure_blocks  # noqa: E402

LEVELS = numpy.array([0.35, 0.475, 0.6, 0.725, 0.85])


def ring_period(code, vctrl):
    """A ring whose period is linear in the units switched in, with twice the current in the upper half."""
    units = 31 - code % 32
    current = (1.0 if code < 32 else 1.8) * (1 + 0.35 * (vctrl - 0.6))
    return (0.7e-9 + units * 0.045e-9) / current


def ring_rows(codes=measure_blocks.RING_CODES):
    return numpy.array([[code, level, 1 / ring_period(code, level)] for code in codes for level in LEVELS])


def test_ring_fit_rebuilds_every_code():
    levels, table, worst = measure_blocks.fit_ring(ring_rows())
    expected = numpy.array([[1 / ring_period(code, level) for level in LEVELS] for code in range(64)])
    assert numpy.allclose(levels, LEVELS)
    assert numpy.allclose(table, expected, rtol=1e-9)
    assert worst < 1e-6
    assert table[32, 0] < table[31, 0]


def test_ring_fit_follows_a_bend_and_reports_a_point_off_it():
    bend = ring_rows()
    units = 31 - bend[:, 0] % 32
    bend[:, 2] = 1 / (1 / bend[:, 2] + 1e-13 * units ** 2)
    levels, table, worst = measure_blocks.fit_ring(bend)
    assert worst < 1e-6
    assert table[5, 2] == pytest.approx(1 / (ring_period(5, 0.6) + 1e-13 * 26 ** 2), rel=1e-9)
    rows = ring_rows()
    rows[(rows[:, 0] == 11) & (rows[:, 1] == 0.6), 2] *= 1.04
    _, _, worst = measure_blocks.fit_ring(rows)
    assert 0.5 < worst < 4


def test_ring_fit_refuses_a_broken_grid():
    rows = ring_rows()
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_ring(rows[:-1])
    rows[3, 2] = -rows[3, 2]
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_ring(rows)
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_ring(ring_rows((0, 21, 31, 32, 43, 53, 63)))


def test_band_for_picks_the_vctrl_nearest_the_middle():
    levels, table, _ = measure_blocks.fit_ring(ring_rows())
    band, vctrl = measure_blocks.band_for(levels, table, 1.0e9)
    assert table[band, 0] <= 1.0e9 <= table[band, -1]
    for code in range(64):
        if table[code, 0] <= 1.0e9 <= table[code, -1]:
            assert abs(vctrl - 0.6) <= abs(numpy.interp(1.0e9, table[code], levels) - 0.6) + 1e-12
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.band_for(levels, table, 5e9)


def admittance(frequency, r, c1, c2):
    s = 2j * math.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_fit_recovers_r_c1_c2():
    frequency = numpy.logspace(2, 7, 51)
    r, c1, c2, worst = measure_blocks.fit_filter(frequency, admittance(frequency, 28e3, 42e-12, 1.8e-12))
    assert r == pytest.approx(28e3, rel=1e-6)
    assert c1 == pytest.approx(42e-12, rel=1e-6)
    assert c2 == pytest.approx(1.8e-12, rel=1e-6)
    assert worst < 1e-4


def test_filter_fit_follows_a_capacitor_off_by_a_unit_prefix():
    frequency = numpy.logspace(2, 7, 51)
    _, c1, c2, _ = measure_blocks.fit_filter(frequency, admittance(frequency, 28e3, 42e-15, 1.8e-12))
    assert c1 == pytest.approx(42e-15, rel=1e-3)
    assert c2 == pytest.approx(1.8e-12, rel=1e-3)


def test_filter_fit_refuses_what_is_not_an_rc_network():
    frequency = numpy.logspace(2, 7, 51)
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_filter(frequency, -admittance(frequency, 28e3, 42e-12, 1.8e-12))
    inductor = 1 / (2j * math.pi * frequency * 1e-6) + 1e-6
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_filter(frequency, inductor)


PRESET_R, PRESET_C1, PRESET_TAU, PRESET_LEVEL = 28e3, 42e-12, 1.7e-6, 0.6


def preset_run(tau=PRESET_TAU, start=0.8, end=8e-6):
    """C1 node and vctrl of a preset through a source resistance, from 10 ns before preset_en."""
    time = numpy.linspace(-10e-9, end, 1601)
    after = numpy.clip(time, 0, None)
    v1 = PRESET_LEVEL + (start - PRESET_LEVEL) * numpy.exp(-after / tau)
    vctrl = numpy.where(time < 0, start, PRESET_LEVEL + (v1 - PRESET_LEVEL) * (1 - PRESET_R * PRESET_C1 / tau))
    return time, v1, vctrl


def test_preset_fit_gives_the_time_constant_from_either_side():
    for start in (0.8, 0.4):
        tau, miss = measure_blocks.fit_preset(*preset_run(start=start), PRESET_LEVEL, PRESET_R, PRESET_C1)
        assert tau == pytest.approx(PRESET_TAU, rel=1e-3)
        assert miss < 0.1
    tau, _ = measure_blocks.fit_preset(*preset_run(tau=2 * PRESET_TAU, end=16e-6), PRESET_LEVEL, PRESET_R, PRESET_C1)
    assert tau == pytest.approx(2 * PRESET_TAU, rel=1e-3)


def test_preset_fit_reports_a_vctrl_off_the_divider():
    time, v1, vctrl = preset_run()
    _, miss = measure_blocks.fit_preset(time, v1, numpy.where(time < 0, vctrl, v1), PRESET_LEVEL, PRESET_R, PRESET_C1)
    assert miss > 40
    _, miss = measure_blocks.fit_preset(time, v1, vctrl, PRESET_LEVEL + 0.02, PRESET_R, PRESET_C1)
    assert miss > measure_blocks.PRESET_FIT_LIMIT


def test_preset_fit_refuses_what_does_not_settle():
    time, v1, vctrl = preset_run()
    away = PRESET_LEVEL + 0.2 * numpy.exp(numpy.clip(time, 0, None) / 5e-6)
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_preset(time, away, vctrl, PRESET_LEVEL, PRESET_R, PRESET_C1)
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_preset(*preset_run(end=3e-6), PRESET_LEVEL, PRESET_R, PRESET_C1)
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_preset(*preset_run(start=0.6), PRESET_LEVEL, PRESET_R, PRESET_C1)
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_preset(*preset_run(tau=1.0e-6), PRESET_LEVEL, PRESET_R, PRESET_C1)
    v1[800] = float("nan")
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.fit_preset(time, v1, vctrl, PRESET_LEVEL, PRESET_R, PRESET_C1)


def write_preset(path, time, v1, vctrl, enable=None):
    if enable is None:
        enable = numpy.where(time < 0, 0.0, 1.2)
    rows = [f"{t:.10e} {e:.6f} {a:.10e} {b:.10e}" for t, e, a, b in zip(time + 20e-9, enable, v1, vctrl)]
    path.write_text("time v(preset_en) v(xlpf.nzero) v(vctrl)\n" + "\n".join(rows) + "\n")


def test_preset_file_is_read_from_the_rise_of_preset_en(tmp_path):
    path = tmp_path / "model_preset.txt"
    write_preset(path, *preset_run())
    tau, miss = measure_blocks.read_preset(path, 1.2, PRESET_LEVEL, PRESET_R, PRESET_C1)
    assert tau == pytest.approx(PRESET_TAU, rel=1e-3) and miss < 1


def test_garbled_or_missing_preset_file_fails(tmp_path):
    path = tmp_path / "model_preset.txt"
    time, v1, vctrl = preset_run()
    write_preset(path, time, v1, vctrl, enable=numpy.zeros(len(time)))
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_preset(path, 1.2, PRESET_LEVEL, PRESET_R, PRESET_C1)
    write_preset(path, time, v1, vctrl)
    path.write_text(path.read_text().replace("e-06 ", "e-06x ", 1))
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_preset(path, 1.2, PRESET_LEVEL, PRESET_R, PRESET_C1)
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_preset(tmp_path / "missing.txt", 1.2, PRESET_LEVEL, PRESET_R, PRESET_C1)


def parameters():
    _, table, _ = measure_blocks.fit_ring(ring_rows())
    return {"corner": "tt", "vdd": 1.2, "ref_period": 20e-9, "vwin_low": 0.4, "vwin_high": 0.8, "preset": 0.6,
            "ring_vctrl": LEVELS, "ring_band": table, "cp_vctrl": numpy.array([0.3, 0.45, 0.6, 0.75, 0.9]),
            "cp_up": numpy.array([8.9, 9.8, 10.0, 10.1, 10.2]) * 1e-6,
            "cp_dn": numpy.array([8.7, 9.6, 9.9, 10.2, 10.3]) * 1e-6,
            "pfd_overlap": 0.756e-9, "lpf_r": 28.05e3, "lpf_c1": 41.9e-12, "lpf_c2": 1.89e-12,
            "lpf_preset_tau": 1.7e-6, "divider_delay": 549e-12, "duty_trim": numpy.linspace(47.6, 56.1, 16)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(measure_blocks.format_parameters(parameters(), "# test table"))
    text = path.read_text().splitlines()
    assert text[0] == "# test table" and text[1] == "corner tt"
    assert sum(line.startswith("ring_band ") for line in text) == 64
    back = measure_blocks.read_parameters(path)
    assert back["corner"] == "tt"
    assert numpy.allclose(back["ring_band"], parameters()["ring_band"], rtol=1e-7)
    assert back["lpf_c1"] == pytest.approx(41.9e-12)
    assert back["cp_dn"][0] == pytest.approx(8.7e-6)


@pytest.mark.parametrize("damage", [
    lambda lines: [line for line in lines if not line.startswith("lpf_c2")],
    lambda lines: [line for line in lines if not line.startswith("ring_band 17 ")],
    lambda lines: lines + ["lpf_r 28e3"],
    lambda lines: [line.replace("divider_delay 5", "divider_delay x5") for line in lines],
    lambda lines: [line + " 1e-6" if line.startswith("cp_up") else line for line in lines],
    lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("duty_trim") else line for line in lines],
    lambda lines: lines + ["unknown_key 1"],
    lambda lines: [line for line in lines if not line.startswith("lpf_preset_tau")],
    lambda lines: [line.replace("lpf_preset_tau 1.7", "lpf_preset_tau 0.7") for line in lines],
])
def test_damaged_parameter_file_fails(tmp_path, damage):
    lines = measure_blocks.format_parameters(parameters(), "# test table").splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_parameters(tmp_path / "missing.txt")


def test_measured_tables_must_be_whole(tmp_path):
    path = tmp_path / "model_pump.txt"
    path.write_text("vctrl_v up_a down_a overlap_s\n0.3 8.9e-06 8.7e-06\n")
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.table(path, 4)
    path.write_text("vctrl_v up_a down_a overlap_s\n")
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.table(path, 4)


def test_pump_currents_must_be_positive(tmp_path):
    path = tmp_path / "model_pump.txt"
    rows = ["0.3 8.9e-06 8.7e-06 7.6e-10", "0.6 1.0e-05 9.9e-06 7.5e-10", "0.9 1.02e-05 1.03e-05 7.5e-10"]
    path.write_text("vctrl_v up_a down_a overlap_s\n" + "\n".join(rows) + "\n")
    vctrl, up, down, overlap = measure_blocks.read_pump(path)
    assert up[1] == pytest.approx(1.0e-5) and down[1] == pytest.approx(9.9e-6)
    assert overlap == pytest.approx(7.5e-10)
    path.write_text("vctrl_v up_a down_a overlap_s\n" + "\n".join(rows).replace("9.9e-06", "-9.9e-06") + "\n")
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_pump(path)


def test_divider_period_must_match_its_modulus(tmp_path):
    path = tmp_path / "model_divider.txt"
    path.write_text("divider_delay 5.49e-10\ndivider_period 1.2e-08\n")
    assert measure_blocks.read_divider(path) == pytest.approx(5.49e-10)
    path.write_text("divider_delay 5.49e-10\ndivider_period 2.4e-08\n")
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_divider(path)
    path.write_text("divider_delay 2.5e-09\ndivider_period 1.2e-08\n")
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_divider(path)


def test_duty_is_interpolated_between_measured_trims(tmp_path):
    path = tmp_path / "model_duty.txt"
    rows = [f"{trim} {47.6 + 0.5 * trim} 9.5e8" for trim in measure_blocks.DUTY_TRIMS]
    path.write_text("trim duty_pct freq_hz\n" + "\n".join(rows) + "\n")
    duty, frequency = measure_blocks.read_duty(path)
    assert len(duty) == 16 and duty[1] == pytest.approx(48.1) and duty[15] == pytest.approx(55.1)
    path.write_text("trim duty_pct freq_hz\n" + "\n".join(rows[:-1]) + "\n")
    with pytest.raises(measure_blocks.MeasureError):
        measure_blocks.read_duty(path)


def test_a_missed_search_measure_is_no_failure():
    output = "best_end = 1e-9\nError: measure  best_end  when(WHEN) : out of interval\nmodel ring: done\n"
    assert not measure_blocks.unexpected_error("model_ring", output)


def test_any_other_error_fails():
    assert measure_blocks.unexpected_error("model_ring", "Error: unknown subckt: xring\n")
    assert measure_blocks.unexpected_error("model_pump", "Error: measure  best_end  when(WHEN) : out of interval\n")

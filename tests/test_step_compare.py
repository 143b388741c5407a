import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import step_compare  # noqa: E402

REF_PERIOD = 20e-9
VCO_PERIOD = 1e-9


def response(time, stretch=1.0, offset=0.0):
    """Underdamped recovery from the 2 ns step to a -150 ps lag."""
    t = (time - 40e-9) / stretch
    decay = 2.15e-9 * numpy.exp(-t / 0.3e-6) * numpy.cos(2 * numpy.pi * t / 1.6e-6)
    return decay - 150e-12 + offset


def cycles(stop=3e-6):
    return 40e-9 + REF_PERIOD * numpy.arange(int(stop / REF_PERIOD))


def modulator(count, seed=5):
    return numpy.random.default_rng(seed).integers(-3, 4, count).cumsum() * 0.1


def model_sum(count, seed=9):
    """The model's logged sum: nothing, then the priming launches, then the modulator."""
    priming = numpy.concatenate([[0.0], 0.1 * numpy.arange(1, step_compare.PRIMING + 1)])
    return numpy.concatenate([priming, priming[-1] + modulator(count - len(priming), seed)])


def write_settle(path, time, residual):
    accumulated = modulator(len(time))
    with open(path, "w") as table:
        table.write(step_compare.SETTLE_HEADER + "\n")
        for t, r, a in zip(time, residual, accumulated):
            table.write(f"{t:.9e},{r + a * VCO_PERIOD:.9e},{a * VCO_PERIOD:.9e}\n")
    return path


def write_model(path, time, residual, sign=1):
    accumulated = model_sum(len(time))
    own = accumulated - accumulated[step_compare.PRIMING + 1]
    own[:step_compare.PRIMING + 1] = 0.0
    with open(path, "w") as log:
        log.write(step_compare.MODEL_HEADER + "\n")
        for t, r, a, o in zip(time, residual, accumulated, own):
            log.write(f"{t:.6e} {-sign * (r + o * VCO_PERIOD):.6e} {a:.6f} 0.6 20\n")
    return path


def test_identical_curves_agree():
    time = cycles()
    parts, ours, theirs = step_compare.compare((time, response(time)), (time, response(time)))
    assert parts == {"gap": 0, "crossing": 0, "settling": 0}
    assert ours["final"] == pytest.approx(-150e-12, abs=5e-12)


def test_model_files_carry_the_residual_through(tmp_path):
    time = cycles()
    settle = step_compare.read_settle(write_settle(tmp_path / "lock.csv", time, response(time)))
    model = step_compare.read_model(write_model(tmp_path / "cycles.txt", time, response(time)), VCO_PERIOD)
    assert numpy.allclose(settle[1], response(time), atol=1e-15)
    assert numpy.allclose(model[1], response(time), atol=2e-15)
    parts, _, _ = step_compare.compare(settle, model)
    assert max(parts.values()) < 1e-4


def test_model_sign_is_turned():
    time = cycles()
    parts, _, _ = step_compare.compare((time, response(time)), (time, -response(time)))
    assert parts["gap"] > 1.5


def test_offset_shows_in_the_gap_only():
    time = cycles()
    parts, _, theirs = step_compare.compare((time, response(time)), (time, response(time, offset=100e-12)))
    assert parts["gap"] == pytest.approx(0.05, abs=1e-6)
    assert parts["crossing"] == pytest.approx(0, abs=1e-6)
    assert parts["settling"] == pytest.approx(0, abs=1e-6)
    assert theirs["final"] == pytest.approx(-50e-12, abs=5e-12)


def test_slower_model_gives_its_share_of_the_settling_run():
    time = cycles(stop=4e-6)
    parts, ours, theirs = step_compare.compare((time, response(time)), (time, response(time, stretch=1.25)))
    assert theirs["crossing"] / ours["crossing"] == pytest.approx(1.25, abs=0.01)
    assert parts["crossing"] == pytest.approx(0.25, abs=0.01)
    assert parts["settling"] == pytest.approx(0.25, abs=0.01)


def test_swapped_runs_give_another_share():
    time = cycles(stop=4e-6)
    parts, _, _ = step_compare.compare((time, response(time, stretch=1.25)), (time, response(time)))
    assert parts["crossing"] == pytest.approx(0.20, abs=0.01)


def test_swapped_files_are_refused(tmp_path):
    time = cycles()
    settle = write_settle(tmp_path / "lock.csv", time, response(time))
    model = write_model(tmp_path / "cycles.txt", time, response(time))
    with pytest.raises(step_compare.MeasurementError):
        step_compare.read_settle(model)
    with pytest.raises(step_compare.MeasurementError):
        step_compare.read_model(settle, VCO_PERIOD)


def test_short_model_run_is_refused():
    time = cycles()
    with pytest.raises(step_compare.MeasurementError):
        step_compare.compare((time, response(time)), (time[:100], response(time[:100])))


def test_run_without_the_step_is_refused():
    time = cycles()
    with pytest.raises(step_compare.MeasurementError):
        step_compare.compare((time, response(time) * 0.2), (time, response(time)))


def test_garbled_and_missing_input_fail(tmp_path):
    time = cycles()
    path = write_settle(tmp_path / "lock.csv", time, response(time))
    lines = path.read_text().splitlines()
    for broken in (lines[:1] + [lines[1].replace("e", "x", 1)] + lines[2:],
                   lines[:1] + [lines[1].rsplit(",", 1)[0]] + lines[2:],
                   lines[:1] + [lines[3], lines[2]] + lines[4:],
                   lines[:1]):
        bad = tmp_path / "bad.csv"
        bad.write_text("\n".join(broken) + "\n")
        with pytest.raises(step_compare.MeasurementError):
            step_compare.read_settle(bad)
    with pytest.raises(step_compare.MeasurementError):
        step_compare.read_model(tmp_path / "absent.txt", VCO_PERIOD)


def test_command_prints_every_part_or_fails(tmp_path):
    time = cycles()
    settle = write_settle(tmp_path / "lock.csv", time, response(time))
    model = write_model(tmp_path / "cycles.txt", time, response(time, stretch=1.1))
    script = Path(step_compare.__file__)
    run = subprocess.run([sys.executable, str(script), "--settle", str(settle), "--model", str(model),
                          "--vco-period", str(VCO_PERIOD)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for name in ("step_gap_pct", "step_crossing_pct", "step_settling_pct", "settle_crossing_us", "model_settling_us"):
        assert f"{name} = " in run.stdout
    error = float(run.stdout.split("step_error_pct = ")[1].split()[0])
    assert error == pytest.approx(10, abs=1.5)
    run = subprocess.run([sys.executable, str(script), "--settle", str(model), "--model", str(settle),
                          "--vco-period", str(VCO_PERIOD)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "step_error_pct" not in run.stdout

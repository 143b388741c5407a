import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import lockcheck  # noqa: E402
import loop_full  # noqa: E402

BOUND = 500e-12                       # half of a 1 ns VCO period
CYCLES = 200
TAU = 30.0                            # cycles, the slow time constant of these residuals


def settling(lag=300e-12, kick=2e-9, tau=30, noise=10e-12, cycles=CYCLES):
    random = numpy.random.default_rng(7)
    cycle = numpy.arange(cycles)
    return lag + (kick - lag) * numpy.exp(-cycle / tau) + noise * random.standard_normal(cycles)


def test_settled_residual_holds_about_its_lag():
    residual = settling()
    first, lag = lockcheck.settled_tail(residual, BOUND, loop_full.HOLD_CYCLES, TAU)
    assert lag == pytest.approx(lockcheck.asymptote(residual[first:], TAU))

    # The hold starts where the decay of 1.7 ns is near 50 ps, and the fit finds the lag
    # under the tail that the hold's mean would keep (about 14 ps).
    assert 90 <= first <= 115
    assert lag == pytest.approx(300e-12, abs=5e-12)
    assert numpy.mean(residual[first:]) - 300e-12 > 8e-12


def test_residual_sweeping_through_the_bound_has_not_settled():
    residual = numpy.linspace(400e-12, -450e-12, CYCLES)
    first, lag = lockcheck.settled_tail(residual, BOUND, loop_full.HOLD_CYCLES, TAU)
    assert first is None
    assert lag == pytest.approx(lockcheck.asymptote(residual[-50:], TAU))


def test_hold_shorter_than_fifty_cycles_has_not_settled():
    residual = numpy.concatenate([numpy.full(CYCLES - 40, 600e-12), numpy.full(40, 300e-12)])
    first, _ = lockcheck.settled_tail(residual, BOUND, loop_full.HOLD_CYCLES, TAU)
    assert first is None


def test_one_cycle_outside_the_bound_starts_the_hold_after_it():
    residual = settling()
    residual[150] += 600e-12
    first, lag = lockcheck.settled_tail(residual, BOUND, loop_full.HOLD_CYCLES, TAU)
    assert first is None or first > 150
    residual = settling(cycles=300)
    residual[150] += 600e-12
    first, _ = lockcheck.settled_tail(residual, BOUND, loop_full.HOLD_CYCLES, TAU)
    assert first is not None and first > 150


def test_garbled_residual_fails():
    residual = settling()
    residual[120] = numpy.nan
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.settled_tail(residual, BOUND, loop_full.HOLD_CYCLES, TAU)
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.settled_tail(settling(cycles=40), BOUND, loop_full.HOLD_CYCLES, TAU)


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "core.txt").write_text(" time v(ref_clk) v(fb_clk) clk_fb v(vctrl)\n0 0 0 0 0.6\n1e-9 1.2 x 0 0.6\n")
    (tmp_path / "core_modulus.log").write_text("1 20 0\n")
    with pytest.raises(lockcheck.MeasurementError):
        loop_full.judge(tmp_path, TAU)


def write_run(folder, lag=250e-12, kick=2e-9, tau=0.4e-6, cycles=200, wrong_count=None):
    """Waves and modulus log of a loop whose own error decays from kick to lag."""
    ratio, latency, priming, vco_period = 19.9, 1, 5, 20e-9 / 19.9
    phase, moduli = 0.0, []
    for k in range(cycles):
        modulus = 20 if k < priming else int(numpy.floor(ratio + phase + 0.5))
        phase += ratio - modulus if k >= priming else 0.0
        moduli.append(modulus)
    moduli = numpy.array(moduli)
    accumulated = numpy.cumsum(moduli - ratio)
    modulator = accumulated - accumulated[priming - 1]
    modulator[:priming] = 0.0

    used = numpy.concatenate([numpy.full(latency, 20), moduli])[:cycles]
    start = numpy.concatenate([[5], 5 + numpy.cumsum(used)])
    ideal = 3e-9 + numpy.arange(start[-1] + 30) * vco_period
    vco = ideal + kick * numpy.exp(-ideal / tau)
    feedback = vco[start] + 150e-12
    previous = numpy.arange(len(feedback)) - 1 - latency
    offset = numpy.where(previous >= 0, modulator[numpy.clip(previous, 0, None)], 0.0)
    last = ideal[start][-1] + 150e-12 - vco_period * offset[-1] - lag
    reference = last - 20e-9 * (len(feedback) - 1 - numpy.arange(len(feedback) + 1))

    # square waves sampled 1 ps either side of every edge
    edges = {"v(ref_clk)": reference, "v(fb_clk)": feedback, "clk_fb": vco}
    widths = {"v(ref_clk)": 10e-9, "v(fb_clk)": 4e-9, "clk_fb": vco_period / 2}
    times = numpy.unique(numpy.concatenate([numpy.concatenate([t - 1e-12, t + 1e-12, t + widths[name] - 1e-12,
                                                               t + widths[name] + 1e-12]) for name, t in edges.items()]))
    times = times[times > 0]
    columns = {}
    for name, rising in edges.items():
        index = numpy.searchsorted(rising, times, side="right") - 1
        high = (index >= 0) & (times < rising[numpy.clip(index, 0, None)] + widths[name])
        columns[name] = numpy.where(high, 1.2, 0.0)
    columns["v(vctrl)"] = 0.6 + 0.01 * times / times[-1]
    names = ["v(ref_clk)", "v(fb_clk)", "clk_fb", "v(vctrl)"]
    rows = [" time " + " ".join(names)]
    rows += [f"{t:.12e} " + " ".join(f"{columns[name][k]:.6e}" for name in names) for k, t in enumerate(times)]
    (folder / "core.txt").write_text("\n".join(rows) + "\n")

    logged = moduli.copy()
    if wrong_count is not None:
        logged[wrong_count] += 1
    q24 = numpy.round(accumulated * 2**24).astype(int)
    (folder / "core_modulus.log").write_text("".join(f"{k + 1} {m} {a}\n" for k, (m, a) in enumerate(zip(logged, q24))))
    return reference[loop_full.STEP_EDGE]


def test_judged_run_settles_at_its_lag(tmp_path):
    step = write_run(tmp_path)
    result = loop_full.judge(tmp_path, TAU)
    assert result["locked"] == 1
    assert result["count_errors"] == 0
    assert result["tracking_lag_ps"] == pytest.approx(250, abs=25)
    assert result["vco_period_ps"] == pytest.approx(20e3 / 19.9, rel=1e-3)
    assert result["step_reference_ns"] == pytest.approx(step * 1e9, abs=0.01)
    assert 0 < result["settle_time_us"] < 3
    assert result["vctrl_final"] == pytest.approx(0.61, abs=1e-3)
    assert result["verdict"].startswith("locked")


def test_judged_run_that_is_still_moving_is_not_locked(tmp_path):
    write_run(tmp_path, tau=4e-6)
    result = loop_full.judge(tmp_path, TAU)
    assert result["settled"] == 0
    assert result["locked"] == 0
    assert "has not settled" in result["verdict"]


def test_miscount_fails_a_settled_run(tmp_path):
    write_run(tmp_path, wrong_count=120)
    result = loop_full.judge(tmp_path, TAU)
    assert result["count_errors"] >= 1
    assert result["locked"] == 0


def test_watch_stops_a_run_one_time_constant_after_its_first_lock(tmp_path):
    write_run(tmp_path, tau=4e-6)
    watch = loop_full.Watch(tmp_path, {"corner": "tt"}, TAU)
    assert watch() is False                       # a new file may still be written
    assert watch() is False                       # unchanged, judged: still moving
    assert "locked = 0" in (tmp_path / "result_checkpoint.txt").read_text()
    assert watch.first is None

    # first locked checkpoint: kept, and the run goes on
    write_run(tmp_path)
    assert watch() is False
    assert watch() is False
    assert "locked = 1" in (tmp_path / "result_checkpoint.txt").read_text()
    assert watch.first["locked"] == 1
    first_ns = watch.first["judged_ns"]

    # 20 cycles (400 ns) later is short of one time constant (600 ns)
    write_run(tmp_path, cycles=220)
    assert watch() is False
    assert watch() is False
    assert watch.first["judged_ns"] == first_ns

    # 40 cycles later: judged again, and the run stops there
    write_run(tmp_path, cycles=240)
    assert watch() is False
    assert watch() is True
    checkpoint = (tmp_path / "result_checkpoint.txt").read_text()
    assert "locked = 1" in checkpoint
    assert (tmp_path / "core_judged.txt").read_text() == (tmp_path / "core.txt").read_text()
    second = loop_full.judge(tmp_path, TAU, "core_judged.txt")
    assert second["judged_ns"] - first_ns == pytest.approx(800, abs=1)


def test_watch_goes_on_when_the_second_judgement_is_not_locked(tmp_path):
    watch = loop_full.Watch(tmp_path, {"corner": "tt"}, TAU)
    write_run(tmp_path)
    assert watch() is False
    assert watch() is False
    assert watch.first["locked"] == 1

    # one time constant later the waves no longer hold: the first lock is dropped
    write_run(tmp_path, cycles=240, tau=4e-6)
    assert watch() is False
    assert watch() is False
    assert "locked = 0" in (tmp_path / "result_checkpoint.txt").read_text()
    assert watch.first is None


def test_second_judgement_is_the_verdict(tmp_path):
    write_run(tmp_path)
    first = loop_full.judge(tmp_path, TAU)
    write_run(tmp_path, cycles=240)
    later = loop_full.judge(tmp_path, TAU)
    assert first["locked"] == later["locked"] == 1
    assert abs(later["tail_remainder_ps"]) <= 10

    result = loop_full.confirmed(later, first, TAU)
    assert result["locked"] == 1
    assert result["verdict"] == later["verdict"]
    assert result["first_locked"] == 1
    assert result["first_judged_ns"] == first["judged_ns"]
    assert result["first_tracking_lag_ps"] == first["tracking_lag_ps"]
    assert result["after_first_lock_ns"] == pytest.approx(800, abs=1)

    # the longer waves decide, also against a first lock
    moving = dict(later, locked=0, settled=0, verdict="not locked: the residual has not settled")
    result = loop_full.confirmed(moving, first, TAU)
    assert result["locked"] == 0
    assert result["first_locked"] == 1


def test_a_lock_the_cap_leaves_unconfirmed_is_not_lock(tmp_path):
    write_run(tmp_path)
    first = loop_full.judge(tmp_path, TAU)
    write_run(tmp_path, cycles=220)
    later = loop_full.judge(tmp_path, TAU)
    result = loop_full.confirmed(later, first, TAU)
    assert later["locked"] == 1
    assert result["locked"] == 0
    assert "short of one slow time constant" in result["verdict"]

    # locked only on the waves at the cap, with no checkpoint before it
    result = loop_full.confirmed(later, None, TAU)
    assert result["locked"] == 0
    assert result["after_first_lock_ns"] == 0


def test_a_run_that_never_locked_has_no_first_judgement(tmp_path):
    write_run(tmp_path, tau=4e-6)
    final = loop_full.judge(tmp_path, TAU)
    result = loop_full.confirmed(final, None, TAU)
    assert result["locked"] == 0
    assert not any(name.startswith("first_") for name in result)
    assert numpy.isnan(result["after_first_lock_ns"])


def test_a_run_compared_with_its_own_settling_table_agrees(tmp_path):
    write_run(tmp_path, tau=0.3e-6)
    (tmp_path / "run.json").write_text('{"corner": "tt", "ratio": 19.9, "tau_cycles": 30.0}')
    trace, _ = lockcheck.measure(tmp_path / "core.txt", tmp_path / "core_modulus.log", 1, 50, TAU, 2.1e-9, 5)
    settle = tmp_path / "settle"
    settle.mkdir()
    start = loop_full.STEP_EDGE                   # the feedback edge of the step's reference edge
    rows = [f"{t:.9e},{e:.9e},{e - r:.9e}" for t, e, r in
            zip(trace["time"][start:], trace["phase_error"][start:], trace["residual"][start:])]
    (settle / "lock.csv").write_text("time_s,fb_minus_ref_s,modulator_s\n" + "\n".join(rows) + "\n")
    assert loop_full.compare_settling(tmp_path, settle) == 0
    found = dict(line.split(" = ") for line in (tmp_path / "result_compare.txt").read_text().splitlines())
    assert float(found["step_error_pct"]) < 0.1
    assert float(found["full_undershoot_ps"]) == pytest.approx(float(found["settle_undershoot_ps"]))

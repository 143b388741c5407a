import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import lockcheck  # noqa: E402

RATIO = 19.83
VCO_PERIOD = 1.0e-9
REF_PERIOD = RATIO * VCO_PERIOD
# The kick decays in 15 cycles, faster than the slow time constant that the fit takes, so the
# fitted asymptote of a 200-cycle run sits this far from the static error.
KICK_LEFT_PS = -4.8
TAU = 47.0                            # cycles, the linear loop's slow time constant at tt


def mash111(fraction, cycles):
    """Third-order MASH output, the same structure as the RTL, in floating point."""
    first = second = third = 0.0
    carry2_old = carry3_old = carry3_older = 0
    out = []
    for _ in range(cycles):
        first += fraction
        carry1 = int(first >= 1.0)
        first -= carry1
        second += first
        carry2 = int(second >= 1.0)
        second -= carry2
        third += second
        carry3 = int(third >= 1.0)
        third -= carry3
        out.append(carry1 + carry2 - carry2_old + carry3 - 2 * carry3_old + carry3_older)
        carry2_old, carry3_older, carry3_old = carry2, carry3_old, carry3
    return numpy.array(out)


def make_run(cycles=200, latency=1, static=30e-12, kick=2e-9, settle=0.3e-6, delay=150e-12, priming=0, excess=None):
    """Edges of a loop whose own phase error decays from kick to static, or follows excess(t) about it."""
    moduli = 19 + mash111(RATIO - 19, cycles)
    moduli[:priming] = round(RATIO)
    accumulated = numpy.cumsum(moduli - RATIO)
    modulator = accumulated - (accumulated[priming - 1] if priming else 0.0)
    modulator[:priming] = 0.0

    # oscillator edge index that starts each feedback period
    used = numpy.concatenate([numpy.full(latency, 20), moduli])[:cycles]
    start = numpy.concatenate([[5], 5 + numpy.cumsum(used)])
    vco_index = numpy.arange(start[-1] + 40)
    vco_ideal = 3e-9 + vco_index * VCO_PERIOD
    if excess is None:
        vco_edges = vco_ideal + kick * numpy.exp(-vco_ideal / settle)
    else:
        vco_edges = vco_ideal + excess(vco_ideal)
    fb_edges = vco_edges[start] + delay

    # ideal reference placed so that the loop's own error ends at static
    ideal_fb = vco_ideal[start] + delay
    previous = numpy.arange(len(fb_edges)) - 1 - latency
    offset = numpy.where(previous >= 0, modulator[numpy.clip(previous, 0, None)], 0.0)
    ref0 = ideal_fb[-1] - VCO_PERIOD * offset[-1] - static
    ref_edges = ref0 - REF_PERIOD * (len(fb_edges) - 1 - numpy.arange(len(fb_edges) + 2))
    q24 = numpy.round(accumulated * 2**24).astype(int)
    return ref_edges, fb_edges, vco_edges, moduli, q24 / 2**24


def test_settling_loop_is_locked_with_its_offset():
    ref, fb, vco, moduli, accumulated = make_run()
    _, result = lockcheck.judge(ref, fb, vco, moduli, accumulated, latency=1, hold_cycles=50, tau=TAU)
    assert result["locked"] == 1
    assert result["count_errors"] == 0
    assert result["tracking_lag_ps"] == pytest.approx(30 + KICK_LEFT_PS, abs=1)
    assert result["vco_period_ps"] == pytest.approx(1000, rel=1e-3)

    # The 5-cycle mean, centred two cycles back, comes within 50 ps of the lag once the
    # kick has fallen to about 50 ps, at 0.3 us * ln(2000 / 50).
    expected = 3e-9 + 0.3e-6 * math.log(2000 / 50) + 2 * REF_PERIOD
    assert result["lock_time_us"] == pytest.approx(expected * 1e6, abs=2 * REF_PERIOD * 1e6)


def test_offset_sign_follows_the_feedback_edge():
    ref, fb, vco, moduli, accumulated = make_run(static=-45e-12)
    _, result = lockcheck.judge(ref, fb, vco, moduli, accumulated, latency=1, hold_cycles=50, tau=TAU)
    assert result["tracking_lag_ps"] == pytest.approx(-45 + KICK_LEFT_PS, abs=1)


def test_modulator_error_must_be_subtracted_with_its_sign():
    ref, fb, vco, moduli, accumulated = make_run()
    assert numpy.ptp(accumulated) > 1.5
    _, flipped = lockcheck.judge(ref, fb, vco, moduli, -accumulated, latency=1, hold_cycles=50, tau=TAU)
    assert flipped["locked"] == 0
    assert flipped["residual_max_ps"] > 1000


def test_priming_launches_stay_in_the_residual():
    ref, fb, vco, moduli, accumulated = make_run(priming=5)
    assert list(moduli[:5]) == [20] * 5
    _, result = lockcheck.judge(ref, fb, vco, moduli, accumulated, latency=1, hold_cycles=50, tau=TAU, priming=5)
    assert result["locked"] == 1
    assert result["tracking_lag_ps"] == pytest.approx(30 + KICK_LEFT_PS, abs=1)

    # without it the five launches of 20 at 19.83 read as 0.85 VCO periods of lag
    _, ignored = lockcheck.judge(ref, fb, vco, moduli, accumulated, latency=1, hold_cycles=50, tau=TAU)
    assert ignored["tracking_lag_ps"] == pytest.approx(30 - 850 + KICK_LEFT_PS, abs=3)


def test_ratio_in_force_follows_the_ramp(tmp_path):
    # first-order modulator on a falling ratio, each launch logged against its own sample
    slope = -19.9 * 0.0085 / 625
    cycles = 180
    ratio = 19.9 + slope * numpy.maximum(numpy.arange(cycles) - 25, 0)
    phase, moduli = 0.0, []
    for target in ratio:
        modulus = int(numpy.floor(target + phase + 0.5))
        phase += target - modulus
        moduli.append(modulus)
    accumulated = numpy.round(numpy.cumsum(numpy.array(moduli) - ratio) * 2**24).astype(int)
    log = tmp_path / "modulus.log"
    log.write_text("".join(f"{k + 1} {m} {a}\n" for k, (m, a) in enumerate(zip(moduli, accumulated))))
    assert lockcheck.ratio_in_force(log, slope) == pytest.approx(ratio[-1], abs=2e-4)

    # the half window of ramp is 3.2e-3 here, so a lost or doubled slope term shows
    assert abs(lockcheck.ratio_in_force(log, 0.0) - ratio[-1]) > 3e-3
    assert abs(lockcheck.ratio_in_force(log, 2 * slope) - ratio[-1]) > 3e-3
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.ratio_in_force(log, slope, cycles=cycles)


# SETTLING RULE

def old_rule_holds(residual, bound=500e-12, hold=35):
    """The earlier judgement: the last hold cycles within bound of zero."""
    return bool(numpy.all(numpy.abs(residual[-hold:]) <= bound))


def test_lock_at_a_300_ps_lag():
    trace, result = lockcheck.judge(*make_run(static=-300e-12), latency=1, hold_cycles=50, tau=TAU)
    assert result["locked"] == 1
    assert result["tracking_lag_ps"] == pytest.approx(-300 + KICK_LEFT_PS, abs=1)
    assert result["held_cycles"] >= 50
    assert result["residual_max_ps"] < 60


def test_a_sweep_through_the_bound_is_not_lock():
    # The residual still falls 5 ps a cycle at the end, through the old +-500 ps window.
    sweep = lambda t: 500e-12 - 250e-12 * t / 1e-6
    trace, result = lockcheck.judge(*make_run(static=0.0, excess=sweep), latency=1, hold_cycles=50, tau=TAU)
    assert old_rule_holds(trace["residual"])
    assert result["locked"] == 0
    assert result["held_cycles"] == 0
    assert math.isnan(result["lock_time_us"])


def test_a_slow_tail_through_the_bound_is_not_lock():
    # An overshoot whose slow tail is still 150 ps from the lag when the run ends.
    tail = lambda t: 2e-9 * numpy.exp(-t / 0.15e-6) - 900e-12 * numpy.exp(-t / 1.5e-6)
    trace, result = lockcheck.judge(*make_run(cycles=120, static=-200e-12, excess=tail), latency=1,
                                    hold_cycles=50, tau=TAU)
    assert old_rule_holds(trace["residual"])
    assert result["locked"] == 0


def mean_rule_holds(residual, hold=50, band=50e-12):
    """The earlier judgement: the last hold cycles' 5-cycle means within band of their own mean."""
    tail = residual[-hold - 4:]
    means = numpy.convolve(tail, numpy.ones(5) / 5, mode="valid")
    return bool(numpy.all(numpy.abs(means - numpy.mean(tail[4:])) <= band))


def test_a_residual_still_drifting_is_not_lock():
    # 0.9 ps a cycle to the end of a 100-cycle run: 90 ps that never settle, which a hold
    # judged about its own mean took for lock
    drift = lambda t: -0.9e-12 * t / REF_PERIOD
    trace, result = lockcheck.judge(*make_run(cycles=100, static=-200e-12, kick=0.0, excess=drift), latency=1,
                                    hold_cycles=50, tau=TAU)
    assert mean_rule_holds(trace["residual"])
    assert numpy.ptp(trace["residual"][1:]) == pytest.approx(90e-12, abs=3e-12)
    assert result["locked"] == 0
    assert result["held_cycles"] == 0

    # the same drift at the slow pole of a loop whose zero is 67 cycles fails as well
    first, _ = lockcheck.settled_tail(trace["residual"], 500e-12, 50, 67.0)
    assert first is None


def drift(slope, cycles, flat=4, lag=-200e-12, seed=3):
    """Residual that sits at lag with 5 ps of noise for flat cycles, then drifts slope a cycle for cycles more."""
    random = numpy.random.default_rng(seed)
    line = -slope * numpy.concatenate([numpy.zeros(flat), numpy.arange(1, cycles + 1)])
    return lag + line + 5e-12 * random.standard_normal(flat + cycles)


DRIFTS = [
    pytest.param(0.6e-12, 60, 47.0, id="0.6ps-60-tau47"),
    pytest.param(0.5e-12, 60, 47.0, id="0.5ps-60-tau47"),
    pytest.param(0.5e-12, 60, 61.0, id="0.5ps-60-tau61"),
    # A straight line over a tail of 96 cycles leaves only 7 ps in the whole tail's fit at tau
    # 47; the fit over its last 47 cycles leaves about 14 ps.
    pytest.param(0.5e-12, 100, 47.0, id="0.5ps-100-tau47"),
    pytest.param(0.5e-12, 100, 61.0, id="0.5ps-100-tau61"),
    # At ff's tau of 36.5 a drift of 0.5 ps a cycle is 18 ps over one time constant, about what
    # a true tail with a remainder of 10 ps moves, so neither fit tells them apart.
    pytest.param(0.5e-12, 100, 36.5, id="0.5ps-100-tau36.5",
                 marks=pytest.mark.xfail(strict=True, reason="a drift that one time constant cannot tell from a tail")),
]


@pytest.mark.parametrize("slope, cycles, tau", DRIFTS)
def test_a_slow_drift_leaves_a_remainder(slope, cycles, tau):
    residual = drift(slope, cycles)

    # every condition but the remainder holds, so the band and bound alone take it for settled
    first, _ = lockcheck.settled_tail(residual, 500e-12, 50, tau, remainder_band=math.inf)
    assert first is not None
    assert abs(lockcheck.end_remainder(residual[first:], tau)) > lockcheck.REMAINDER_BAND

    first, _ = lockcheck.settled_tail(residual, 500e-12, 50, tau)
    assert first is None


@pytest.mark.parametrize("tau", [36.5, 47.0, 61.0])
def test_an_exponential_tail_held_for_two_time_constants_settles(tau):
    # The 5-cycle mean, centred two cycles back, enters the band where the tail is 50 ps,
    # and the run goes on for two time constants after that, leaving about 7 ps.
    lag, start = -200e-12, 400e-12
    entry = math.ceil(tau * math.log(start / lockcheck.SETTLE_BAND)) + 2
    cycle = numpy.arange(entry + round(2 * tau))
    random = numpy.random.default_rng(11)
    residual = lag + start * numpy.exp(-cycle / tau) + 5e-12 * random.standard_normal(len(cycle))
    first, final = lockcheck.settled_tail(residual, 500e-12, 50, tau)
    assert first is not None
    assert len(residual) - first >= 2 * tau - 3
    assert final == pytest.approx(lag, abs=10e-12)
    assert abs(lockcheck.end_remainder(residual[first:], tau)) <= lockcheck.REMAINDER_BAND


def test_garbled_residual_still_fails():
    residual = drift(0.0, 100)
    for bad in (numpy.nan, numpy.inf):
        garbled = residual.copy()
        garbled[80] = bad
        with pytest.raises(lockcheck.MeasurementError):
            lockcheck.settled_tail(garbled, 500e-12, 50, TAU)
    for tau in (0.0, -TAU, numpy.nan):
        with pytest.raises(lockcheck.MeasurementError):
            lockcheck.settled_tail(residual, 500e-12, 50, tau)


def test_an_exponential_tail_settles_at_its_asymptote():
    # a fast overshoot and a slow tail at the loop's time constant, to a 300 ps lag
    slow = TAU * REF_PERIOD
    tail = lambda t: 2e-9 * numpy.exp(-t / 0.15e-6) + 200e-12 * numpy.exp(-t / slow)
    trace, result = lockcheck.judge(*make_run(cycles=150, static=-300e-12, kick=0.0, excess=tail), latency=1,
                                    hold_cycles=50, tau=TAU)
    assert result["locked"] == 1
    assert result["held_cycles"] >= 50
    assert result["tracking_lag_ps"] == pytest.approx(-300, abs=5)
    assert abs(result["tail_remainder_ps"]) <= 10

    # the mean over the same hold sits on the tail, well off the asymptote
    hold = trace["residual"][result["hold_start"]:]
    assert numpy.mean(hold) * 1e12 > -300 + 10


def test_a_hold_shorter_than_50_cycles_is_not_lock():
    # settled from about cycle 60 on, so 40 cycles to the end
    trace, short = lockcheck.judge(*make_run(cycles=100, static=-300e-12), latency=1, hold_cycles=50, tau=TAU)
    assert short["locked"] == 0
    _, longer = lockcheck.judge(*make_run(cycles=120, static=-300e-12), latency=1, hold_cycles=50, tau=TAU)
    assert longer["locked"] == 1
    assert short["held_cycles"] == 0

    # The kick's 15-cycle decay is still 30 ps at cycle 63, and the slow fit reads it as a
    # remainder of just over 10 ps at the end, so the hold starts a few cycles after the band allows.
    assert 50 <= longer["held_cycles"] <= 60
    assert abs(longer["tail_remainder_ps"]) <= 10


def test_one_cycle_beyond_half_a_vco_period_breaks_lock():
    residual = numpy.full(120, -300e-12)
    assert lockcheck.settled_tail(residual, 500e-12, 50, TAU) == (4, pytest.approx(-300e-12))
    residual[100] += 560e-12
    first, _ = lockcheck.settled_tail(residual, 500e-12, 50, TAU, band=200e-12)
    assert first is None


def test_a_late_miscount_breaks_lock():
    ref, fb, vco, moduli, accumulated = make_run()
    wrong = moduli.copy()
    wrong[180] += 1
    _, result = lockcheck.judge(ref, fb, vco, wrong, accumulated, latency=1, hold_cycles=50, tau=TAU)
    assert result["locked"] == 0
    assert result["count_errors"] == 1


def test_an_early_miscount_is_counted_outside_the_lock_window():
    ref, fb, vco, moduli, accumulated = make_run(cycles=12, kick=0.0)
    assert len(fb) == 13
    _, clean = lockcheck.judge(ref, fb, vco, moduli, accumulated, latency=1, hold_cycles=8, tau=TAU)
    assert clean["locked"] == 1
    assert clean["count_errors"] == 0

    # period 3 runs from edge 2 to edge 3 and counts the modulus launched at edge 1
    wrong = moduli.copy()
    wrong[1] += 1
    _, result = lockcheck.judge(ref, fb, vco, wrong, accumulated, latency=1, hold_cycles=8, tau=TAU)
    assert result["held_cycles"] >= 8
    assert result["count_errors"] == 1
    assert result["locked"] == 0


def test_wrong_latency_is_seen_in_the_counts():
    ref, fb, vco, moduli, accumulated = make_run(latency=1)
    _, result = lockcheck.judge(ref, fb, vco, moduli, accumulated, latency=0, hold_cycles=50, tau=TAU)
    assert result["locked"] == 0
    assert result["count_errors"] > 50


def test_too_short_a_run_cannot_be_judged():
    ref, fb, vco, moduli, accumulated = make_run(cycles=30)
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.judge(ref, fb, vco, moduli, accumulated, latency=1, hold_cycles=50, tau=TAU)


def test_rising_edges_only_and_interpolated():
    time = numpy.linspace(0, 10e-9, 10001)
    value = 1.2 * ((time % 2e-9) < 0.6e-9)
    value = numpy.convolve(value, numpy.ones(21) / 21, mode="same")
    edges = lockcheck.rising_edges(time, value, 0.6)
    assert len(edges) == 4
    assert numpy.allclose(numpy.diff(edges), 2e-9, atol=2e-12)
    assert edges[0] == pytest.approx(2e-9, abs=5e-12)


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_reader(tmp_path):
    good = write(tmp_path / "good.txt", "time v(ref_clk) v(fb_clk) v(clk_fb)\n0 0 0 0\n1e-9 1.2 0 1.2\n")
    columns = lockcheck.read_wrdata(good, ["time", "v(fb_clk)"])
    assert list(columns["time"]) == [0, 1e-9]
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.read_wrdata(tmp_path / "absent.txt", ["time"])
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.read_wrdata(good, ["time", "v(vctrl)"])
    garbled = write(tmp_path / "garbled.txt", "time v(ref_clk)\n0 0\n1e-9 1.2x\n")
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.read_wrdata(garbled, ["time"])
    short = write(tmp_path / "short.txt", "time v(ref_clk)\n0 0\n1e-9\n")
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.read_wrdata(short, ["time"])
    backwards = write(tmp_path / "backwards.txt", "time v(ref_clk)\n1e-9 0\n0 1.2\n")
    with pytest.raises(lockcheck.MeasurementError):
        lockcheck.read_wrdata(backwards, ["time"])


def test_modulus_log_reader(tmp_path):
    good = write(tmp_path / "good.log", "0 20 0\n1 19 -2818572\n")
    moduli, accumulated = lockcheck.read_modulus_log(good)
    assert list(moduli) == [20, 19]
    assert accumulated[1] == pytest.approx(-0.168, abs=1e-6)
    for text in ("0 20 0\n1 19\n", "0 20 0\n2 19 5\n", "0 twenty 0\n", ""):
        with pytest.raises(lockcheck.MeasurementError):
            lockcheck.read_modulus_log(write(tmp_path / "bad.log", text))


def test_event_listing_reader(tmp_path):
    listing = write(tmp_path / "vco.txt", "\n**** Results Data ****\n\nTime or Step\nvco_d\n\n\n"
                    "0.000000000000e+00    0u\n5.025125196239e-10    1s\n1.005025038028e-09    0s\n"
                    "1.507731920927e-09    1s\n2.009928387980e-09    0s\n")
    edges = lockcheck.read_event_edges(listing)
    assert list(edges) == pytest.approx([5.025125196239e-10, 1.507731920927e-09])
    for text in ("", "vco_d\n", "0.0 0s\n1e-9 1x\n", "1e-9 0s\n0.5e-9 1s\n"):
        with pytest.raises(lockcheck.MeasurementError):
            lockcheck.read_event_edges(write(tmp_path / "bad.txt", text))


def test_waves_with_oscillator_events(tmp_path):
    ref, fb, vco, moduli, accumulated = make_run()
    # 10 ns pulses with 1 ps edges, so each crossing lies 0.5 ps after its edge
    corners = lambda edges: numpy.sort(numpy.concatenate([edges, edges + 1e-12, edges + 10e-9, edges + 10.001e-9]))
    time = numpy.unique(numpy.concatenate([corners(ref), corners(fb)]))
    level = lambda edges: numpy.interp(time, corners(edges), numpy.tile([0.0, 1.2, 1.2, 0.0], len(edges)))
    waves = tmp_path / "settle.txt"
    with open(waves, "w") as handle:
        handle.write("time v(ref_clk) v(fb_clk)\n")
        for row in zip(time, level(ref), level(fb)):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    events = tmp_path / "vco.txt"
    events.write_text("".join(f"{edge:.15e} 1s\n{edge + 0.5e-9:.15e} 0s\n" for edge in numpy.concatenate([[0.0], vco])))
    log = tmp_path / "modulus.log"
    log.write_text("".join(f"{k + 1} {m} {round(a * 2**24)}\n" for k, (m, a) in enumerate(zip(moduli, accumulated))))
    _, result = lockcheck.measure(waves, log, 1, 50, TAU, 0.0, vco_events=events)
    _, direct = lockcheck.judge(ref, fb, vco, moduli, accumulated, latency=1, hold_cycles=50, tau=TAU)
    assert result["locked"] == 1
    assert result["count_errors"] == 0
    assert result["tracking_lag_ps"] == pytest.approx(direct["tracking_lag_ps"], abs=0.01)


def test_command_fails_on_missing_input(tmp_path):
    script = Path(lockcheck.__file__)
    arguments = ["--latency", "1", "--hold", "50", "--tau", "47", "--reset-ns", "2"]
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "none.txt"), str(tmp_path / "none.log")] + arguments,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "locked" not in run.stdout

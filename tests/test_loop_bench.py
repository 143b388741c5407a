import math
import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import lockcheck  # noqa: E402
import loop_bench  # noqa: E402


# BAND SEARCH

def geometric(step, fold):
    """Bands rising by step a code in each half, the upper half fold times the lower at code 31."""
    codes = numpy.arange(64)
    lower = 0.37e9 * step ** codes
    upper = lower[31] * fold * step ** (codes - 32)
    return numpy.where(codes < 32, lower, upper)


def uneven(seed):
    """Bands whose steps spread from 1 % to 4 %, with a fold of 0.8 to 0.9."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(1.01, 1.04, 64)
    lower = 0.37e9 * numpy.cumprod(steps[:32])
    upper = lower[31] * generator.uniform(0.8, 0.9) * numpy.cumprod(numpy.concatenate([[1.0], steps[33:]]))
    return numpy.concatenate([lower, upper])


def bisection_answer(table, target):
    """The band that the former bisection took: first code at or above the target in the half
    that code 32 picks, its last code if none, and the nearer of it and the code below."""
    half = range(0, 32) if table[32] >= target else range(33, 64)
    first = next((code for code in half if table[code] >= target), half[-1])
    return min((code for code in (first, first - 1) if code >= 0), key=lambda code: abs(table[code] - target))


def search(table, target):
    probed = []

    def probe(code):
        assert code not in probed, f"code {code} probed twice"
        probed.append(code)
        return float(table[code])

    band, measured = loop_bench.band_search(probe, target)
    assert set(measured) == set(probed)
    assert all(measured[code] == table[code] for code in measured)
    return band, probed


@pytest.mark.parametrize("table", [geometric(1.02423, 0.85), geometric(1.03, 0.9), geometric(1.018, 0.8)],
                         ids=["typical", "steep", "shallow"])
def test_search_ends_where_the_bisection_did(table):
    for target in numpy.geomspace(table.min() * 0.98, table.max() * 1.02, 400):
        band, _ = search(table, target)
        assert band == bisection_answer(table, target), f"target {target / 1e6:.2f} MHz"


@pytest.mark.parametrize("seed", range(6))
def test_uneven_steps_still_give_the_bisection_answer(seed):
    table = uneven(seed)
    for target in numpy.geomspace(table.min() * 0.98, table.max() * 1.02, 300):
        band, _ = search(table, target)
        assert band == bisection_answer(table, target), f"seed {seed}, target {target / 1e6:.2f} MHz"


def test_geometric_bands_take_few_probes():
    table = geometric(1.02423, 0.85)
    counts = [len(search(table, target)[1]) for target in numpy.geomspace(table.min(), table.max(), 200)]
    assert max(counts) <= 5
    assert numpy.mean(counts) < 4.5


# PRESET

def test_preset_scales_the_curve_to_the_drifted_ring(monkeypatch):
    """A ring whose frequency rises 0.1 % after the early reading: the fit carries the rise, and
    the preset is where the drifted ring reaches the target, not where the early one does."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    table = geometric(1.02423, 0.85)
    slope = 0.3                                   # Kvco / f, per volt, about vdd / 2
    drift = 1.001

    def ring(band, vctrl, late=0.0):
        early = float(table[band]) * (1 + slope * (vctrl - 0.6))
        return early * drift if late else early

    monkeypatch.setattr(loop_bench, "ring_frequency", ring)
    band, vctrl, kvco, (controls, frequencies), found = loop_bench.preset()
    assert found == pytest.approx(drift)
    assert numpy.interp(vctrl, controls, frequencies) == pytest.approx(loop_bench.TARGET_HZ, rel=1e-9)
    early_preset = 0.6 + (loop_bench.TARGET_HZ / table[band] - 1) / slope
    assert vctrl == pytest.approx(early_preset - (drift - 1) / slope / (1 + slope * (early_preset - 0.6)) / drift,
                                  abs=2e-4)
    assert kvco / loop_bench.TARGET_HZ == pytest.approx(slope * table[band] * drift / loop_bench.TARGET_HZ, rel=1e-6)
    # the step's overshoot side is inside the fitted points, so the oscillator does not extrapolate there
    assert any(abs(v - (early_preset + 0.035)) < 0.006 for v in controls)


# SETTLING RUN LENGTH

def test_a_settling_run_with_a_slow_remainder_runs_again_longer(monkeypatch, capsys):
    """A tail of 400 ps at tau 47 has its 5-cycle mean in the band from about cycle 100, but
    leaves more than 10 ps of its fit at the end of a 160-cycle run, so the run goes again
    1.5 times longer and settles there."""
    tau = 47.0
    curve = -170e-12 + 400e-12 * numpy.exp(-numpy.arange(loop_bench.SETTLE_CAP) / tau)
    bound = 0.5 * loop_bench.REF_PERIOD / loop_bench.RATIO
    runs = []

    def settle(fit, vctrl, delay, first, reference_delay, cycles, slow):
        runs.append(cycles)
        residual = curve[:cycles]
        start, lag = lockcheck.settled_tail(residual, bound, loop_bench.HOLD_CYCLES, slow)
        remainder = lockcheck.end_remainder(residual[start if start is not None else -loop_bench.HOLD_CYCLES:], slow)
        settled = {"locked": int(start is not None), "hold_start": -1 if start is None else start,
                   "tracking_lag_ps": lag * 1e12, "tail_remainder_ps": remainder * 1e12}
        return settled, 0.6, 0.6, loop_bench.RATIO

    monkeypatch.setattr(loop_bench, "divider_delay", lambda: 0.0)
    monkeypatch.setattr(loop_bench, "model_step", lambda *arguments: tau)
    monkeypatch.setattr(loop_bench, "settle_cycles", lambda vco_period, slow: (92, 160))
    monkeypatch.setattr(loop_bench, "first_edge", lambda fit, vctrl, delay: (0.0, 0.0))
    monkeypatch.setattr(loop_bench, "settle", settle)

    # the band and bound alone pass the first run
    assert lockcheck.settled_tail(curve[:160], bound, loop_bench.HOLD_CYCLES, tau, remainder_band=math.inf)[0]

    settled, state, figures = loop_bench.settling(32, 0.6, 1e8, None)
    assert runs == [160, 240]
    assert figures["settle_runs"] == 2
    assert figures["settle_run_cycles"] == 240
    assert settled["locked"] == 1
    assert abs(settled["tail_remainder_ps"]) <= 10

    loop_bench.show_settled(32, 0.6, settled, state, figures)
    assert re.search(r"^settle_tail_remainder_ps = \S+$", capsys.readouterr().out, re.MULTILINE)


def test_a_settling_run_that_never_settles_stops_at_the_cap(monkeypatch):
    runs = []

    def settle(fit, vctrl, delay, first, reference_delay, cycles, slow):
        runs.append(cycles)
        return {"locked": 0, "hold_start": -1}, 0.6, 0.6, loop_bench.RATIO

    monkeypatch.setattr(loop_bench, "divider_delay", lambda: 0.0)
    monkeypatch.setattr(loop_bench, "model_step", lambda *arguments: 47.0)
    monkeypatch.setattr(loop_bench, "settle_cycles", lambda vco_period, slow: (150, 230))
    monkeypatch.setattr(loop_bench, "first_edge", lambda fit, vctrl, delay: (0.0, 0.0))
    monkeypatch.setattr(loop_bench, "settle", settle)
    settled, _, figures = loop_bench.settling(32, 0.6, 1e8, None)
    assert runs == [230, 345, loop_bench.SETTLE_CAP]
    assert settled["locked"] == 0
    assert figures["settle_runs"] == 3

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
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

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_linear  # noqa: E402

FILTER = dict(r=28e3, c1=42e-12, c2=1.8e-12)


def test_margin_matches_the_closed_form_at_crossover():
    crossover, margin, _ = loop_linear.margins(10e-6, 0.30 * 1e9, 20, **FILTER)
    zero = 1 / (2 * math.pi * FILTER["r"] * FILTER["c1"])
    series = FILTER["c1"] * FILTER["c2"] / (FILTER["c1"] + FILTER["c2"])
    pole = 1 / (2 * math.pi * FILTER["r"] * series)
    delay = 360 * crossover / (2 * loop_linear.REF_HZ)
    expected = math.degrees(math.atan(crossover / zero) - math.atan(crossover / pole)) - delay
    assert margin == pytest.approx(expected, abs=0.1)
    assert crossover == pytest.approx(0.64e6, rel=0.05)


def test_more_gain_moves_crossover_up():
    low, _, _ = loop_linear.margins(10e-6, 0.20 * 1e9, 20, **FILTER)
    high, _, _ = loop_linear.margins(10e-6, 0.45 * 1e9, 20, **FILTER)
    assert high > 1.5 * low


def test_gain_falls_with_the_ratio():
    gain_10 = abs(loop_linear.open_loop(1e6, 10e-6, 0.3e9, 10, **FILTER))
    gain_20 = abs(loop_linear.open_loop(1e6, 10e-6, 0.3e9, 20, **FILTER))
    assert gain_10 == pytest.approx(2 * gain_20, rel=1e-9)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loop_bench  # noqa: E402
import ring_hold  # noqa: E402


def output(enable_pct, change_pct):
    return "\n".join([
        "enable_hz = 6.1e+08", "before_change_hz = 6.2e+08", "after_change_hz = 6.3e+08",
        "end_hz = 6.4e+08", f"hold_enable_pct = {enable_pct}", f"hold_change_pct = {change_pct}",
        "ring hold: done"])


# FIGURES

def test_held_within_the_limit():
    figures = ring_hold.hold_figures(output(0.004, -0.009))
    assert figures["held"] == 1
    assert figures["after_change_hz"] == pytest.approx(6.3e8)


@pytest.mark.parametrize("enable_pct, change_pct", [(0.02, 0.001), (0.001, -0.02)])
def test_either_hold_over_the_limit_fails(enable_pct, change_pct):
    assert ring_hold.hold_figures(output(enable_pct, change_pct))["held"] == 0


def test_missing_figure_fails():
    text = output(0.0, 0.0).replace("hold_change_pct", "hold_change")
    with pytest.raises(loop_bench.BenchError):
        ring_hold.hold_figures(text)


# BAND CODES

def test_band_parameters_in_bit_order():
    assert ring_hold.band_parameters("first", 16) == \
        ".param first0=0 first1=0 first2=0 first3=0 first4=1 first5=0"
    assert ring_hold.band_parameters("second", 31) == \
        ".param second0=1 second1=1 second2=1 second3=1 second4=1 second5=0"

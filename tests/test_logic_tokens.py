import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import run  # noqa: E402


def table(fold=0.85, step=1.03):
    """Two halves rising by step a code, the upper half starting fold times the lower's top."""
    rows = [("preset", ["0.6"]), ("ring_vctrl", ["0.4", "0.8"])]
    for code in range(64):
        base = 0.35e9 * step ** code if code < 32 else 0.35e9 * step ** 31 * fold * step ** (code - 32)
        rows.append(("ring_band", [str(code), f"{base * 0.9:.6e}", f"{base * 1.1:.6e}"]))
    return rows


def test_nearest_band_in_the_lower_half():
    rows = table()
    code = run.nearest_band(rows, 0.35e9 * 1.03 ** 10 / run.REF_HZ)
    assert code == 10


def test_nearest_band_in_the_upper_half_when_code_32_is_slow():
    rows = table()
    target = 0.35e9 * 1.03 ** 31 * 0.85 * 1.03 ** 20
    assert run.nearest_band(rows, target / run.REF_HZ) == 52


@pytest.mark.parametrize("share, expected", [(0.4, 10), (0.6, 11)])
def test_nearer_of_two_codes_in_log_frequency(share, expected):
    rows = table()
    target = 0.35e9 * 1.03 ** (10 + share)
    assert run.nearest_band(rows, target / run.REF_HZ) == expected


def test_band_token_in_a_case(tmp_path):
    case = tmp_path / "logic_token.txt"
    case.write_text("expect_band $band(4.0)\nratio $ratio($band(4.0),0.6)\n")
    rows = table()
    _, script = run.prepare(case, rows, tmp_path)
    code = run.nearest_band(rows, 4.0)
    assert f"expect_band {code}\n" in script
    assert "$" not in script

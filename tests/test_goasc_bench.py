import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import goasc_bench  # noqa: E402


def test_model_bench_fails_when_its_netlist_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert goasc_bench.main(["goasc_bench.py", "model"]) == 1
    printed = capsys.readouterr()
    assert "phase_margin_min_deg" not in printed.out
    assert "model bench: block measurement" in printed.err

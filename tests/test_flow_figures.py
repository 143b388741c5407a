"""Known answers of scripts/flow_figures.py on hand-written report snippets (tests/cases/flow)."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402
import gl_models  # noqa: E402


@pytest.fixture
def reports(tmp_path):
    for case in CASES.iterdir():
        shutil.copy(case, tmp_path / case.name)
    return tmp_path


def run(reports, capsys, **changes):
    files = {
        "--drc": "route_drc.rpt", "--route-log": "route.log", "--final-log": "final.log",
        "--sta-slow": "sta_slow.rpt", "--sta-fast": "sta_fast.rpt", "--power": "power.rpt",
    }
    files.update(changes)
    argv = []
    for option, name in files.items():
        argv += [option, str(reports / name)]
    status = flow_figures.main(argv + ["--cpu-s", "612.5"])
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    return status, figures, printed.err


def test_known_answers(reports, capsys):
    status, figures, _ = run(reports, capsys)
    assert status == 0
    assert figures == {
        "route_violations": "3",           # two DRC violations left, one antenna net
        "setup_slack_slow_ns": "-1.612",
        "hold_slack_slow_ns": "0.087",
        "setup_slack_fast_ns": "0.105",
        "hold_slack_fast_ns": "0.042",
        "power_mw": "5.9530",
        "cells": "10309",                  # 19309 less 9000 fill
        "area_um2": "189512.0",
        "cpu_s": "612.5",
    }


def test_clean_route_has_an_empty_report(reports, capsys):
    (reports / "route_drc.rpt").write_text("")
    log = (reports / "route.log").read_text()
    log = log.replace("Number of violations = 2.", "Number of violations = 0.")
    (reports / "route.log").write_text(log.replace("Found 1 net violations", "Found 0 net violations"))
    status, figures, _ = run(reports, capsys)
    assert status == 0 and figures["route_violations"] == "0"


@pytest.mark.parametrize("missing", ["route_drc.rpt", "route.log", "sta_slow.rpt", "sta_fast.rpt", "power.rpt"])
def test_missing_report_fails_without_figures(reports, capsys, missing):
    (reports / missing).unlink()
    status, figures, error = run(reports, capsys)
    assert status == 1 and figures == {}
    assert "cannot read" in error


def test_timing_report_without_a_slack_fails(reports, capsys):
    text = (reports / "sta_fast.rpt").read_text().replace("worst slack min 0.0423\n", "")
    (reports / "sta_fast.rpt").write_text(text)
    status, figures, error = run(reports, capsys)
    assert status == 1 and figures == {}
    assert "worst slack min" in error


def test_timing_report_of_the_wrong_corner_fails(reports, capsys):
    status, figures, error = run(reports, capsys, **{"--sta-slow": "sta_fast.rpt"})
    assert status == 1 and figures == {}
    assert "slow corner" in error


def test_unannotated_parasitics_fail(reports, capsys):
    text = (reports / "sta_slow.rpt").read_text()
    text = text.replace("with loads 0 ", "with loads 2 _01234_/Y _05678_/X")
    (reports / "sta_slow.rpt").write_text(text)
    status, _, error = run(reports, capsys)
    assert status == 1 and "2 drivers with loads have no parasitics" in error


def test_drc_report_that_disagrees_with_the_router_fails(reports, capsys):
    one = "".join((reports / "route_drc.rpt").read_text().splitlines(keepends=True)[:3])
    (reports / "route_drc.rpt").write_text(one)
    status, figures, error = run(reports, capsys)
    assert status == 1 and figures == {}
    assert "holds 1 violations, the router's last count is 2" in error


def test_garbled_drc_report_fails(reports, capsys):
    (reports / "route_drc.rpt").write_text("Segmentation fault (core dumped)\n")
    status, _, error = run(reports, capsys)
    assert status == 1 and "unexpected line" in error


def test_power_total_that_does_not_add_up_fails(reports, capsys):
    text = (reports / "power.rpt").read_text().replace("5.9530e-03 100.0%", "9.9530e-03 100.0%")
    (reports / "power.rpt").write_text(text)
    status, _, error = run(reports, capsys)
    assert status == 1 and "does not add up" in error


def test_power_without_activity_from_the_vcd_fails(reports, capsys):
    text = (reports / "power.rpt").read_text().replace("unannotated     0", "unannotated  5253")
    (reports / "power.rpt").write_text(text)
    status, _, error = run(reports, capsys)
    assert status == 1 and "5253 pins have no activity" in error


def test_cell_models_run_without_specify_and_with_late_registers():
    source = """module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	buf (Q, int_fwire_IQ);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
module sg13g2_buf_1 (X, A);
	output X;
	input A;
	buf (X, A);
endmodule
"""
    converted = gl_models.convert(source)
    assert "specify" not in converted and "delayed_" not in converted
    assert "ihp_dff_r (int_fwire_IQ, notifier, CLK, D," in converted
    assert "buf #0.1 (Q, int_fwire_IQ);" in converted
    assert "buf (X, A);" in converted

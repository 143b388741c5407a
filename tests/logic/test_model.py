import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests/logic"))
import run  # noqa: E402
import run_model  # noqa: E402

VCTRL_POINTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)


# TABLES

def table_lines(band_of, duty=lambda code: 44 + 0.75 * code, points=VCTRL_POINTS):
    lines = ["corner tt", "vdd 1.2", "ref_period 20e-9", "vwin_low 0.4", "vwin_high 0.8", "preset 0.6",
             "ring_vctrl " + " ".join(f"{v:g}" for v in points)]
    lines += [f"ring_band {code} " + " ".join(f"{band_of(code, v):.6e}" for v in points) for code in range(64)]
    lines += ["cp_vctrl 0.3 0.9", "cp_up 10e-6 10e-6", "cp_dn 10e-6 10e-6", "pfd_overlap 1.0e-9",
              "lpf_r 28e3", "lpf_c1 42e-12", "lpf_c2 1.8e-12", "lpf_preset_tau 1.7e-6",
              "divider_delay 300e-12",
              "duty_trim " + " ".join(f"{duty(code):.2f}" for code in range(16))]
    return lines


def typical_band(code, vctrl):
    """Geometric bands with Kvco / f of 0.335 /V and a 15 % drop at the fold, near the ring bench at tt."""
    step = 1.02423
    centre = 0.36998e9 * step ** (code if code < 32 else code - 1) * (0.85 if code >= 32 else 1.0)
    return centre * math.exp(0.335 * (vctrl - 0.6))


def linear_band(code, vctrl):
    return 0.5e9 + 0.04e9 * code + 0.2e9 * (vctrl - 0.6)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# BLOCKS

def test_blocks_give_their_known_answers(tmp_path):
    params = write(tmp_path / "blocks.params", table_lines(linear_band, points=(0.4, 0.5, 0.6, 0.7, 0.8)))
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", "tests/rtl", "-s", "tb_model_blocks",
                    "-o", str(image), "model/goasc_analog.sv", "tests/logic/tb_model_blocks.sv"],
                   cwd=ROOT, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, result.stdout + result.stderr
    assert summary[-1] == (str(int(summary[-1][0])), "0") and int(summary[-1][0]) >= 20, result.stdout
    assert run_model.assertion_messages(result.stdout) == []


# PRESET AT RELEASE
# Filter run: model_preset.sp at tt on the schematic filter from 0.7476 V, read 0.80 us after
# preset_en rises. Start and hold are those of the table relock in logic_relock_table_top.
RELEASE_START, RELEASE_HOLD_NS = 0.7476, 800
FILTER_AT_RELEASE = {"v1_release": 0.6911, "vctrl_release": 0.6246}


def test_preset_at_release_follows_the_filter_run(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_preset_release", "-o", str(image),
                    "model/goasc_analog.sv", "tests/logic/tb_preset_release.sv"],
                   cwd=ROOT, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={ROOT / 'model/params_tt.txt'}",
                             f"+start={RELEASE_START}", f"+hold_ns={RELEASE_HOLD_NS}"], capture_output=True, text=True)
    found = run_model.figures(result.stdout)
    for name, filter_value in FILTER_AT_RELEASE.items():
        assert name in found, result.stdout + result.stderr
        assert found[name] == pytest.approx(filter_value, abs=2e-3), f"{name}: model {found[name]}, filter {filter_value}"


# PARAMETER FILE

def broken(lines, fault):
    if fault == "missing key":
        return [line for line in lines if not line.startswith("lpf_c1")]
    if fault == "not a number":
        return [line.replace("vdd 1.2", "vdd 1.2x") for line in lines]
    if fault == "short band line":
        return [line.rsplit(" ", 1)[0] if line.startswith("ring_band 7 ") else line for line in lines]
    if fault == "missing band":
        return [line for line in lines if not line.startswith("ring_band 40 ")]
    if fault == "repeated key":
        return lines + ["preset 0.6"]
    if fault == "unknown key":
        return lines + ["lpf_c3 1e-12"]
    raise ValueError(fault)


@pytest.mark.parametrize("fault", ["missing key", "not a number", "short band line", "missing band",
                                   "repeated key", "unknown key"])
def test_garbled_parameter_file_stops_the_model(tmp_path, fault):
    params = write(tmp_path / "bad.params", broken(table_lines(typical_band), fault))
    with pytest.raises(run_model.ModelError):
        run_model.step_run(params, tmp_path, band=49, vctrl=0.6, run_us=0.5)


def test_missing_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(run_model.ModelError):
        run_model.step_run(tmp_path / "none.params", tmp_path, band=49, vctrl=0.6, run_us=0.5)


# LOOP RUNS

def test_step_run_settles_where_the_table_says(tmp_path):
    params = write(tmp_path / "tt.params", table_lines(typical_band))
    found = run_model.step_run(params, tmp_path, band=49, vctrl=0.6, ratio=19.9, run_us=4.0)
    assert found["modulus_errors"] == 0

    # The triangle has moved the ratio down by about 0.27 % at 4 us, so vctrl sits where
    # band 49 gives 19.9 x 50 MHz less that, with the table's Kvco / f of 0.335 /V.
    target = 19.9 * 50e6 * (1 - 0.0085 * (4.0 - 0.5) / 12.5)
    expected = 0.6 + math.log(target / typical_band(49, 0.6)) / 0.335
    assert found["final_vctrl"] == pytest.approx(expected, abs=0.02)

    rows = [line.split() for line in (tmp_path / "step_cycles.txt").read_text().splitlines()[1:]]
    assert 190 <= len(rows) <= 201
    first = float(rows[0][1])
    assert first == pytest.approx(-2.0e-9, abs=0.05e-9), "reference 2 ns ahead gives ref - fb of -2 ns"


def test_spread_run_reads_the_down_spread(tmp_path):
    params = write(tmp_path / "tt.params", table_lines(typical_band))
    found, failed = run_model.spread_run(params, tmp_path, ratio=20.0, periods=1)
    assert failed == []
    assert 0.80 <= found["spread_pct"] <= 0.90
    assert found["f_top_ghz"] <= 1.0005
    assert found["f_bottom_ghz"] == pytest.approx(1.0 - found["spread_pct"] / 100, abs=1e-6)


# CASE RUNNER

def test_table_transforms_hit_their_targets(tmp_path):
    rows = run.read_table(write(tmp_path / "tt.params", table_lines(typical_band)))
    pinned = run.transform(rows, ["pin", "0", "0.415", "491.54e6"])
    assert run.band_frequency(pinned, 0, 0.415) == pytest.approx(491.54e6, rel=1e-6)
    slow = run.transform(rows, ["ss"])
    low_tt, low_ss = run.RING_ENDS["tt"][0], run.RING_ENDS["ss"][0]
    ratio = run.band_frequency(slow, 0, 0.4) / run.band_frequency(rows, 0, 0.4)
    assert ratio == pytest.approx(low_ss / low_tt, rel=0.01)
    fast = run.transform(rows, ["ff"])
    assert run.band_frequency(fast, 63, 0.8) > run.band_frequency(rows, 63, 0.8) > run.band_frequency(slow, 63, 0.8)
    with pytest.raises(run.CaseError):
        run.transform(rows, ["nokit"])


def test_case_that_cannot_run_is_a_failure(tmp_path):
    rows = run.read_table(write(tmp_path / "tt.params", table_lines(typical_band)))
    case = tmp_path / "logic_garbled.txt"
    case.write_text("ratio 20.0\nctrl 1 1 0\nwait_for locked one 60\n")
    reasons, _ = run.run_case(case, rows, tmp_path)
    assert reasons

    case.write_text("ratio 20.0\nfly_to_the_moon\n")
    reasons, _ = run.run_case(case, rows, tmp_path)
    assert reasons


def test_bench_without_a_table_counts_every_case(tmp_path):
    result = subprocess.run([sys.executable, "tests/logic/run.py", "--params", str(tmp_path / "none.params"),
                             "logic_refused_write", "logic_duty_trim"],
                            cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert "failures = 2" in result.stdout, result.stdout + result.stderr


# ASSERTIONS

ASSERTION_LOG = """\
FAIL 12.000 us: band 3, 4 expected
ERROR: model/goasc_checks.sv:44: locked 1 with clk_en 0 at 47.120 us
       Time: 47120000000  Scope: goasc_model.assertions
ERROR: model/goasc_checks.sv:44: locked 1 with clk_en 0 at 47.140 us
       Time: 47140000000  Scope: goasc_model.assertions
ERROR: model/goasc_analog.sv:371: divider took modulus 25 at 50.002 us, 6 to 24 allowed
       Time: 50002000000  Scope: goasc_model.analog
end_us = 60.000
checks = 3
failures = 1
model/goasc_model.sv:740: $finish called at 60000000000 (1fs)
"""


def test_assertion_messages_are_counted():
    assert len(run_model.assertion_messages(ASSERTION_LOG)) == 3
    assert run_model.assertion_failures(ASSERTION_LOG) == [
        "assertion model/goasc_checks.sv:44: locked 1 with clk_en 0 at 47.120 us (2 times)",
        "assertion model/goasc_analog.sv:371: divider took modulus 25 at 50.002 us, 6 to 24 allowed"]


def test_clean_log_counts_no_assertion():
    clean = "\n".join(line for line in ASSERTION_LOG.splitlines() if "ERROR" not in line and "Scope" not in line)
    assert run_model.assertion_messages(clean) == []
    assert run_model.assertion_failures("") == []


@pytest.mark.parametrize("garbled", [
    "ERROR: model/goasc_checks.sv:44: locked 1 with clk_en 0\nend_us = 60.000\n",
    "ERROR: model/goasc_checks.sv:44: locked 1 with clk_en 0\n",
    "ERROR: model/goasc_checks.sv:44: two\nlines\n       Time: 1000  Scope: goasc_model.assertions\n",
    "       Time: 47120000000  Scope: goasc_model.assertions\n",
    "ERROR: lost its place\n       Time: 1000  Scope: goasc_model\n",
    "checks = 3\nSome ERROR in the middle\n",
])
def test_garbled_assertion_output_fails(garbled):
    with pytest.raises(run_model.ModelError):
        run_model.assertion_messages(garbled)


def test_step_run_fails_on_an_assertion(tmp_path, monkeypatch):
    log = "\n".join(["final_vctrl = 0.600000", "largest_residual_ps = 12.000", "modulus_errors = 0",
                     ASSERTION_LOG.splitlines()[5], ASSERTION_LOG.splitlines()[6]])
    monkeypatch.setattr(run_model, "build", lambda top, folder, defines=(): tmp_path / "image.vvp")
    monkeypatch.setattr(run_model, "run", lambda image, plusargs, folder, log_name: (log, 0.1))
    with pytest.raises(run_model.ModelError, match="divider took modulus 25"):
        run_model.step_run(tmp_path / "any.params", tmp_path, band=49, vctrl=0.6)


def test_script_run_counts_assertions_beside_its_checks(tmp_path, monkeypatch):
    monkeypatch.setattr(run_model, "run", lambda image, plusargs, folder, log_name: (ASSERTION_LOG, 0.1))
    run_model.BUILT[tmp_path] = tmp_path / "image.vvp"
    found, failed = run_model.script_run(tmp_path / "any.params", tmp_path, "probe", "ratio 20.0\n", 10)
    assert failed == ["12.000 us: band 3, 4 expected"] + run_model.assertion_failures(ASSERTION_LOG)

    monkeypatch.setattr(run_model, "run", lambda image, plusargs, folder, log_name:
                        (ASSERTION_LOG.replace("failures = 1", "failures = 2"), 0.1))
    found, failed = run_model.script_run(tmp_path / "any.params", tmp_path, "probe", "ratio 20.0\n", 10)
    assert "the model counted 2 failures and printed 1" in failed


def test_icarus_prints_the_form_that_is_parsed(tmp_path):
    source = write(tmp_path / "probe.sv", [
        "module probe;",
        "  logic flag;",
        "  initial begin",
        "    flag = 1'b0;",
        "    assert (flag) else $error(\"flag %b at the start\", flag);",
        "    assert (!flag) else $error(\"never printed\");",
        "    assert (flag);",
        "    $finish;",
        "  end",
        "endmodule"])
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "probe.vvp"), str(source)], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp")], capture_output=True, text=True)
    messages = run_model.assertion_messages(result.stdout + result.stderr)
    assert [(line, text) for _, line, text in messages] == [(5, "flag 0 at the start"), (7, "")]


# PLANTED FAULT
# The case runs once in a copy of the tree as it is, then again with the patch.

FAULT_CASE = "logic_start_1g00"


def test_planted_fault_fires_an_assertion(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "model", "tests/logic", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))

    def bench(folder):
        result = subprocess.run([sys.executable, "tests/logic/run.py", FAULT_CASE], cwd=tree, capture_output=True,
                                text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path / folder)})
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"case {FAULT_CASE} ")]
        assert len(lines) == 1, result.stdout + result.stderr
        return lines[0]

    assert bench("clean") == f"case {FAULT_CASE} pass"
    subprocess.run(["patch", "-p1", "-i", "tests/faults/assert_locked_without_clk_en.patch"], cwd=tree, check=True,
                   capture_output=True)
    result = bench("patched")
    assert result.startswith(f"case {FAULT_CASE} fail: ")
    assert re.search(r"assertion model/goasc_checks\.sv:\d+: locked 1 with clk_en 0 at ", result), result

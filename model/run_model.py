"""Build and run the real-number loop model in Icarus: phase step, spread, relock and scripted runs."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/goasc_analog.sv", "model/loop_monitor.sv", "model/goasc_checks.sv"]
TOPS = {"goasc_model": "model/goasc_model.sv", "goasc_step": "model/goasc_step.sv"}
TRIANGLE_US = 25.0                      # 1250 fb_clk cycles at 50 MHz
LOCK_TIMEOUT_US = 60.0
# Calibration with the table sweeps all 64 codes before the band search, about 200 us.
TABLE_LOCK_TIMEOUT_US = 260.0
RELOCK_TIMEOUT_US = 60.0
BUILT = {}                              # images compiled by this process, by folder
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# Icarus 13 prints a failed immediate assertion ($error, or $warning) as a severity
# line with the source's file and line, then a line with the time and scope.
ASSERTION = re.compile(r"^(ERROR|WARNING): ([^\s:]+):(\d+):(?: (.*))?$")
ASSERTION_SCOPE = re.compile(r"^\s+Time: \d+\s+Scope: \S+$")
ASSERTION_TRACE = re.compile(r"ERROR|WARNING|^\s+Time: |Scope: ")


class ModelError(Exception):
    pass


def rtl_sources():
    """Every logic file except the co-simulation wrapper."""
    return sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))


def build(top, folder, defines=()):
    """Compile one top with the model and the RTL; the model files come first for their timescale."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += MODEL_SOURCES + [TOPS[top]] + rtl_sources()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower() or "sorry" in line.lower()]
    if result.returncode != 0 or errors:
        raise ModelError(f"iverilog failed for {top}:\n{result.stderr[-3000:]}")
    return image


def run(image, plusargs, folder, log_name):
    """Run an image; any fatal message, a non-zero exit or a missing summary is an error."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", str(image)] + [f"+{arg}" for arg in plusargs],
                            cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0 or "FATAL" in output or "VVP ERROR" in output:
        raise ModelError(f"{image.name} stopped: {tail(output)}")
    if "$finish called" not in output:
        raise ModelError(f"{image.name} ended without its summary: {tail(output)}")
    return output, cpu


def tail(text, lines=12):
    return "\n".join(text.strip().splitlines()[-lines:])


def figures(output):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def failures_of(output):
    return [line[5:] for line in output.splitlines() if line.startswith("FAIL ")]


def assertion_messages(output):
    """(file, line, text) of every failed assertion; a line that looks like part of one and does not parse is an error."""
    messages = []
    lines = output.splitlines()
    index = 0
    while index < len(lines):
        match = ASSERTION.match(lines[index])
        if match:
            if index + 1 == len(lines) or not ASSERTION_SCOPE.match(lines[index + 1]):
                raise ModelError(f"assertion message without its time and scope: {lines[index]}")
            messages.append((match.group(2), int(match.group(3)), (match.group(4) or "").strip()))
            index += 2
            continue
        if ASSERTION_TRACE.search(lines[index]):
            raise ModelError(f"unparsed line in the model's output: {lines[index]}")
        index += 1
    return messages


def assertion_failures(output):
    """One failure reason for each assertion that fired, with its first message and how often it fired."""
    fired = {}
    for path, line, text in assertion_messages(output):
        first, times = fired.get((path, line), (text, 0))
        fired[(path, line)] = (first, times + 1)
    return [f"assertion {path}:{line}: {text}" + (f" ({times} times)" if times > 1 else "")
            for (path, line), (text, times) in fired.items()]


def need(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{what} printed no {', '.join(missing)}")


# RUNS

def step_run(params, folder, band, vctrl, ratio=19.9, phase_ns=2.0, run_us=4.0, spread=True):
    """Loop closed from a preset band and vctrl with the reference phase_ns ahead of the first feedback edge."""
    image = build("goasc_step", folder)
    output, cpu = run(image, [
        f"params={Path(params).resolve()}", f"ratio={ratio}", f"spread={int(spread)}", f"band={band}",
        f"vctrl={vctrl}", f"phase_ns={phase_ns}", f"run_us={run_us}",
        f"cycle_log={folder / 'step_cycles.txt'}", f"modulus_log={folder / 'step_modulus.log'}",
        f"edge_log={folder / 'step_edges.txt'}"], folder, "step.log")
    fired = assertion_failures(output)
    if fired:
        raise ModelError(f"the step run failed {len(fired)} assertions: {'; '.join(fired)}")
    found = figures(output)
    need(found, ["final_vctrl", "largest_residual_ps", "modulus_errors"], "the step run")
    found["cpu_s"] = cpu
    return found


def script_run(params, folder, name, script, run_us, edges=False):
    """A goasc_model run of a script; returns its figures and its failure reasons, assertions included."""
    if folder not in BUILT:
        BUILT[folder] = build("goasc_model", folder)
    image = BUILT[folder]
    script_path = folder / f"{name}.script"
    script_path.write_text(script)
    plusargs = [f"params={Path(params).resolve()}", f"script={script_path}", f"run_us={run_us}",
                f"cycle_log={folder / (name + '_cycles.txt')}"]
    if edges:
        plusargs.append(f"edge_log={folder / (name + '_edges.txt')}")
    output, cpu = run(image, plusargs, folder, f"{name}.log")
    found = figures(output)
    need(found, ["failures", "checks"], f"the {name} run")
    found["cpu_s"] = cpu
    failed = failures_of(output)
    if found["failures"] != len(failed):
        failed.append(f"the model counted {found['failures']:.0f} failures and printed {len(failed)}")
    return found, failed + assertion_failures(output)


def spread_run(params, folder, ratio, periods=2):
    """Cold start to lock, then whole triangle periods judged for lock, spread and residual."""
    script = "\n".join([
        f"ratio {ratio}",
        "ctrl 1 1 0",
        f"wait_for locked 1 {LOCK_TIMEOUT_US}",
        "wait 5",
        "judge on",
        f"wait {periods * TRIANGLE_US}",
        "judge off",
        "expect_judged",
        "expect_spread 0.75 0.95",
        ""])
    name = "spread_" + f"{ratio:.3f}".replace(".", "g")
    return script_run(params, folder, name, script, LOCK_TIMEOUT_US + periods * TRIANGLE_US + 40, edges=True)


def relock_run(params, folder):
    """Lock at 10.0 with the table calibrated, then a RATIO write of 20.0 timed to STATUS.locked at the new frequency."""
    script = "\n".join([
        "ratio 10.0",
        "ctrl 1 1 0 1",
        f"wait_for locked 1 {TABLE_LOCK_TIMEOUT_US}",
        "wait 5",
        "mark",
        "ratio 20.0",
        f"wait_lock_at {RELOCK_TIMEOUT_US}",
        "print_since_mark relock_us",
        ""])
    found, failed = script_run(params, folder, "relock", script, TABLE_LOCK_TIMEOUT_US + RELOCK_TIMEOUT_US + 20)
    return found, failed


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(description="runs of the real-number loop model")
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--out", default=str(ROOT / "build/model"), help="run folder")
    runs = parser.add_subparsers(dest="run", required=True)
    step = runs.add_parser("step", help="phase step from a preset band and vctrl")
    step.add_argument("--band", type=int, required=True)
    step.add_argument("--vctrl", type=float, required=True)
    step.add_argument("--ratio", type=float, default=19.9)
    step.add_argument("--phase-ns", type=float, default=2.0)
    step.add_argument("--run-us", type=float, default=4.0)
    step.add_argument("--no-spread", action="store_true")
    spread = runs.add_parser("spread", help="lock and whole triangle periods")
    spread.add_argument("--ratio", type=float, required=True)
    spread.add_argument("--periods", type=int, default=2)
    runs.add_parser("relock", help="0.5 to 1.0 GHz, write to STATUS.locked")
    arguments = parser.parse_args(argv[1:])

    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not Path(arguments.params).is_file():
            raise ModelError(f"no parameter file {arguments.params}")
        if arguments.run == "step":
            found = step_run(arguments.params, folder, arguments.band, arguments.vctrl, arguments.ratio,
                             arguments.phase_ns, arguments.run_us, not arguments.no_spread)
            failed = [] if found["modulus_errors"] == 0 else ["divider loads outside 6 to 24"]
        elif arguments.run == "spread":
            found, failed = spread_run(arguments.params, folder, arguments.ratio, arguments.periods)
        else:
            found, failed = relock_run(arguments.params, folder)
    except ModelError as error:
        sys.exit(f"run_model: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for reason in failed:
        print(f"model check failed: {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

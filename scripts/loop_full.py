"""Closed loop at tt with every block on transistors and the logic in d_cosim, judged for lock."""

import argparse
import json
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy

import lockcheck
import loop_bench

ROOT = Path.cwd()
FOLDER = ROOT / "build/loop_full"
CORNER = "tt"
SPAN_NS = 4000
PUMP_AFTER = -1e-9                    # pump enabled just ahead of the first reference edge
HOLD_CYCLES = 50
CHECKPOINT_POLL = 60                  # s between looks at the waves
STALE = ("core.txt", "core_modulus.log", "core.log", "run.json", "result.txt", "result_checkpoint.txt",
         "result_rejudged.txt")


# JUDGEMENT

def judge(run_folder):
    """Lock from the run's waves and modulus log, as the plan defines it for the settling run.

    Times are taken from the first reference edge, where the phase error is applied.
    """
    waves, log = run_folder / "core.txt", run_folder / "core_modulus.log"
    trace, counted = lockcheck.measure(waves, log, loop_bench.LATENCY, HOLD_CYCLES,
                                       loop_bench.RESET_TIME, loop_bench.PRIMING)
    columns = lockcheck.read_wrdata(waves, ["time", "v(ref_clk)", "v(vctrl)"])
    references = lockcheck.rising_edges(columns["time"], columns["v(ref_clk)"], numpy.max(columns["v(ref_clk)"]) / 2)
    step = references[0]
    run_length = columns["time"][-1] - step
    first = counted["hold_start"]
    settled = first >= 0
    locked = bool(counted["locked"])
    lag = counted["tracking_lag_ps"] * 1e-12

    # vctrl just ahead of the last reference edge, with the pump idle
    quiet = references[-1] - 0.5e-9
    result = {
        "locked": int(locked),
        "settled": int(settled),
        "settle_time_us": (trace["time"][first] - step) * 1e6 if settled else float("nan"),
        "held_cycles": counted["held_cycles"],
        "tracking_lag_ps": counted["tracking_lag_ps"],
        "residual_about_lag_max_ps": counted["residual_max_ps"] if settled else float("nan"),
        "residual_last_5_mean_ps": float(numpy.mean(trace["residual"][-lockcheck.AVERAGE_CYCLES:])) * 1e12,
        "count_errors": counted["count_errors"],
        "vco_period_ps": counted["vco_period_ps"],
        "feedback_cycles": len(trace["time"]),
        "vctrl_final": float(numpy.interp(quiet, columns["time"], columns["v(vctrl)"])),
        "first_reference_ns": step * 1e9,
        "judged_ns": run_length * 1e9,
        "time_points": len(columns["time"]),
    }
    if locked:
        words = (f"locked: the residual settled {result['settle_time_us']:.3f} us after the step to a tracking lag "
                 f"of {lag * 1e12:.0f} ps and held {result['held_cycles']} cycles to the end, every count right")
    elif settled:
        words = f"not locked: the residual settled, but {counted['count_errors']} counts were wrong"
    else:
        words = (f"not locked: the residual has not settled {run_length * 1e9:.0f} ns after the step (no tail of "
                 f"{HOLD_CYCLES} cycles or more holds its 5-cycle mean within {lockcheck.SETTLE_BAND * 1e12:.0f} ps of "
                 "its own mean and every cycle within half a VCO period of it)")
    result["verdict"] = words
    return result


def watch(values, done):
    """Judge each checkpoint of the waves once ngspice has finished writing it."""
    waves = FOLDER / "core.txt"
    judged, seen = None, None
    while not done.wait(CHECKPOINT_POLL):
        try:
            stamp = (waves.stat().st_mtime, waves.stat().st_size)
        except OSError:
            continue
        if stamp != seen:
            seen = stamp
            continue
        if stamp == judged:
            continue
        judged = stamp
        checkpoint = dict(values)
        try:
            checkpoint.update(judge(FOLDER))
        except lockcheck.MeasurementError as error:
            checkpoint.update(locked="not judged", verdict=f"not judged: {error}")
        checkpoint.update(cpu_s=loop_bench.cpu_seconds())
        write_result(FOLDER / "result_checkpoint.txt", checkpoint, show=False)


def write_result(path, values, show=True):
    lines = []
    for name, value in values.items():
        if isinstance(value, float):
            value = f"{value:.6g}"
        lines.append(f"{name} = {value}")
    path.write_text("\n".join(lines) + "\n")
    if show:
        print("\n".join(lines), flush=True)


# RUN

def run(span):
    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in STALE:
        (FOLDER / name).unlink(missing_ok=True)
    loop_bench.standalone(CORNER, [], run_folder=FOLDER)
    values = {"commit": commit + (" with local changes" if dirty else ""), "corner": CORNER,
              "span_ns": span * 1e9, "ratio": loop_bench.RATIO, "spread": 1,
              "phase_error_ns": loop_bench.PHASE_ERROR * 1e9}
    print(f"run_folder = {FOLDER}", flush=True)
    started = time.time()
    core_cpu = float("nan")
    try:
        band, vctrl, kvco, _ = loop_bench.preset()
        values.update(band=band, vctrl_preset=vctrl, kvco_per_f=kvco / loop_bench.TARGET_HZ)
        print(f"band = {band}\nvctrl_preset = {vctrl:.4f}", flush=True)
        (FOLDER / "run.json").write_text(json.dumps(values))
        loop_bench.core_image(loop_bench.RATIO, "core_modulus.log", spread=True)

        # Each checkpoint is judged as it comes, so a run stopped early still leaves a verdict.
        done = threading.Event()
        watcher = threading.Thread(target=watch, args=(dict(values), done), daemon=True)
        watcher.start()
        before = loop_bench.cpu_seconds()
        try:
            _, _, _, core_delay = loop_bench.core_run(band, vctrl, vctrl, loop_bench.PHASE_ERROR, PUMP_AFTER, 1,
                                                      0.0, span, loop_bench.RATIO)
        finally:
            done.set()
            watcher.join()
        core_cpu = loop_bench.cpu_seconds() - before
        values.update(core_divider_delay_ps=core_delay * 1e12)
        values.update(judge(FOLDER))
        status = 0
    except (loop_bench.BenchError, lockcheck.MeasurementError) as error:
        values.update(locked="not judged", verdict=f"not judged: {error}")
        status = 1
    values.update(cpu_core_run_s=core_cpu, cpu_s=loop_bench.cpu_seconds(), wall_s=time.time() - started)
    write_result(FOLDER / "result.txt", values)
    return status


def rejudge():
    """Judge the folder's waves again, for instance a checkpoint of a run that stopped early."""
    values = json.loads((FOLDER / "run.json").read_text())
    try:
        values.update(judge(FOLDER))
        status = 0
    except lockcheck.MeasurementError as error:
        values.update(locked="not judged", verdict=f"not judged: {error}")
        status = 1
    write_result(FOLDER / "result_rejudged.txt", values)
    return status


def main(argv):
    parser = argparse.ArgumentParser(description="the closed loop at tt with every block on transistors")
    parser.add_argument("--span-ns", type=float, default=SPAN_NS, help="simulated time after the first reference edge")
    parser.add_argument("--judge", action="store_true", help="judge the waves already in the run folder")
    arguments = parser.parse_args(argv[1:])
    return rejudge() if arguments.judge else run(arguments.span_ns * 1e-9)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Closed loop at one corner with every block on transistors and the logic in d_cosim, judged for lock.

The run starts as the loop bench's transistor check starts: the reference's first edge leads the
third feedback edge by the check's lead, the pump is enabled after that edge's reset, and the
reference then moves so that the detector sees the 2 ns step at its second edge (placed in the
run by the ring's measured period and the reference path's delay). Once the lock rule holds
on a checkpoint of its waves, the run goes on for one slow time constant (to the first checkpoint
at or past it) and is judged again on the longer waves; that second judgement is the verdict.
A run that reaches the cap before then is not locked.
"""

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

import lockcheck
import loop_bench
import step_compare

ROOT = Path.cwd()
SPAN_NS = 4000                        # cap, simulated time after the first reference edge
CHECKPOINT = 200e-9                   # the waves are written and judged this often
HOLD_CYCLES = loop_bench.HOLD_CYCLES
STEP_EDGE = 1                         # index of the reference edge that carries the step
FIRST_EDGE_DELAY = 0.5e-9             # divider delay for the first-edge run, which reads only the reference path
STALE = ("core.txt", "core_judged.txt", "core_modulus.log", "core.log", "run.json", "result.txt",
         "result_checkpoint.txt", "result_rejudged.txt")


def folder_of(corner):
    return ROOT / "build/loop_full" / corner


# JUDGEMENT

def judge(run_folder, tau, waves_name="core.txt"):
    """Lock from the run's waves and modulus log by the lock rule, times from the step's edge."""
    waves, log = run_folder / waves_name, run_folder / "core_modulus.log"
    trace, counted = lockcheck.measure(waves, log, loop_bench.LATENCY, HOLD_CYCLES, tau,
                                       loop_bench.RESET_TIME, loop_bench.PRIMING)
    columns = lockcheck.read_wrdata(waves, ["time", "v(ref_clk)", "v(vctrl)"])
    references = lockcheck.rising_edges(columns["time"], columns["v(ref_clk)"], numpy.max(columns["v(ref_clk)"]) / 2)
    if len(references) <= STEP_EDGE:
        raise lockcheck.MeasurementError(f"the waves hold {len(references)} reference edges, none with the step")
    step = references[STEP_EDGE]
    run_length = columns["time"][-1] - step
    first = counted["hold_start"]
    settled = first >= 0
    locked = bool(counted["locked"])
    lag = counted["tracking_lag_ps"] * 1e-12

    # the residual's 5-cycle means from the step on: their lowest is the undershoot
    after = trace["residual"][trace["time"] > step - loop_bench.REF_PERIOD / 2]
    at_step = numpy.argmin(numpy.abs(trace["time"] - step))

    # vctrl just ahead of the last reference edge, with the pump idle
    quiet = references[-1] - 0.5e-9
    result = {
        "locked": int(locked),
        "settled": int(settled),
        "settle_time_us": (trace["time"][first] - step) * 1e6 if settled else float("nan"),
        "held_cycles": counted["held_cycles"],
        "tracking_lag_ps": counted["tracking_lag_ps"],
        "tail_remainder_ps": counted["tail_remainder_ps"],
        "undershoot_ps": lockcheck.lowest_mean(after) * 1e12,
        "residual_about_lag_max_ps": counted["residual_max_ps"] if settled else float("nan"),
        "residual_last_5_mean_ps": float(numpy.mean(trace["residual"][-lockcheck.AVERAGE_CYCLES:])) * 1e12,
        "count_errors": counted["count_errors"],
        "vco_period_ps": counted["vco_period_ps"],
        "tau_cycles": tau,
        "feedback_cycles": len(trace["time"]),
        "vctrl_final": float(numpy.interp(quiet, columns["time"], columns["v(vctrl)"])),
        "step_reference_ns": step * 1e9,
        "step_ps": float(trace["phase_error"][at_step]) * 1e12,
        "judged_ns": run_length * 1e9,
        "time_points": len(columns["time"]),
    }
    if locked:
        words = (f"locked: the residual settled {result['settle_time_us']:.3f} us after the step to an asymptote "
                 f"of {lag * 1e12:.0f} ps and held {result['held_cycles']} cycles to the end, every count right")
    elif settled:
        words = f"not locked: the residual settled, but {counted['count_errors']} counts were wrong"
    else:
        words = (f"not locked: the residual has not settled {run_length * 1e9:.0f} ns after the step (no tail of "
                 f"{HOLD_CYCLES} cycles or more holds its 5-cycle mean within {lockcheck.SETTLE_BAND * 1e12:.0f} ps of "
                 f"the asymptote of its slow decay, tau {tau:.1f} cycles, every cycle within half a VCO period, and "
                 f"the remainder at the end within {lockcheck.REMAINDER_BAND * 1e12:.0f} ps by the fits over the tail and "
                 f"over its last tau cycles)")
    result["verdict"] = words
    return result


class Watch:
    """Asked while the run goes: judges each checkpoint of the waves once ngspice has finished
    writing it (the file unchanged over a poll), on a copy. The first locked judgement is kept,
    and the watch answers True at the first checkpoint one slow time constant past it if that
    checkpoint is locked too; if it is not, the first lock is dropped and the run goes on."""

    def __init__(self, run_folder, values, tau):
        self.folder, self.values, self.tau = run_folder, values, tau
        self.seen = self.judged = None
        self.first = None

    def __call__(self):
        waves = self.folder / "core.txt"
        try:
            stamp = (waves.stat().st_mtime, waves.stat().st_size)
        except OSError:
            return False
        if stamp != self.seen:
            self.seen = stamp
            return False
        if stamp == self.judged:
            return False
        shutil.copyfile(waves, self.folder / "core_judged.txt")
        if (waves.stat().st_mtime, waves.stat().st_size) != stamp:
            return False
        self.judged = stamp
        try:
            judged = judge(self.folder, self.tau, "core_judged.txt")
        except lockcheck.MeasurementError as error:
            judged = {"locked": "not judged", "verdict": f"not judged: {error}"}
        judged.update(cpu_s=loop_bench.cpu_seconds())
        write_result(self.folder / "result_checkpoint.txt", dict(self.values, **judged), show=False)
        if self.first is None:
            if judged["locked"] == 1:
                self.first = judged
            return False
        if "judged_ns" not in judged or judged["judged_ns"] < self.first["judged_ns"] + confirm_ns(self.tau):
            return False
        if judged["locked"] == 1:
            return True
        self.first = None
        return False


def confirm_ns(tau):
    """Simulated time from the first locked checkpoint to the second judgement."""
    return tau * loop_bench.REF_PERIOD * 1e9


def confirmed(final, first, tau):
    """The final judgement with the first locked one beside it under first_. A final judgement
    less than one slow time constant after the first lock is not locked, whatever it reads."""
    if first is None and final["locked"] == 1:
        first = final
    if first is None:
        return dict(final, after_first_lock_ns=float("nan"))
    result = dict(final)
    result.update({f"first_{name}": value for name, value in first.items()})
    after = final["judged_ns"] - first["judged_ns"]
    result["after_first_lock_ns"] = after
    if final["locked"] == 1 and after < confirm_ns(tau):
        result["locked"] = 0
        result["verdict"] = (f"not locked: the run ended {after:.0f} ns after its first locked checkpoint, short of "
                             f"one slow time constant ({confirm_ns(tau):.0f} ns) for the second judgement")
    return result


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

def run(corner, span):
    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    run_folder = folder_of(corner)
    run_folder.mkdir(parents=True, exist_ok=True)
    for name in STALE:
        (run_folder / name).unlink(missing_ok=True)
    loop_bench.standalone(corner, [], run_folder=run_folder)
    values = {"commit": commit + (" with local changes" if dirty else ""), "corner": corner,
              "cap_ns": span * 1e9, "ratio": loop_bench.RATIO, "spread": 1,
              "phase_error_ns": loop_bench.PHASE_ERROR * 1e9, "reference_lead_ns": loop_bench.CHECK_LEAD * 1e9}
    print(f"run_folder = {run_folder}", flush=True)
    started = time.time()
    core_cpu = float("nan")
    try:
        band, vctrl, kvco, fit, drift = loop_bench.preset()
        tau = loop_bench.measured_tau(vctrl, kvco)
        # the reference path's delay from its source to ref_clk, from the settling run's deck
        _, reference_delay = loop_bench.first_edge(fit, vctrl, FIRST_EDGE_DELAY)
        values.update(band=band, vctrl_preset=vctrl, kvco_per_f=kvco / loop_bench.TARGET_HZ,
                      ring_drift_pct=(drift - 1) * 100, tau_cycles=tau, reference_delay_ps=reference_delay * 1e12)
        print(f"band = {band}\nvctrl_preset = {vctrl:.4f}\ntau_cycles = {tau:.2f}", flush=True)
        (run_folder / "run.json").write_text(json.dumps(values))
        loop_bench.core_image(loop_bench.RATIO, "core_modulus.log", spread=True)

        watch = Watch(run_folder, values, tau)
        before = loop_bench.cpu_seconds()
        output, _, _, core_delay = loop_bench.core_run(
            band, vctrl, vctrl, loop_bench.CHECK_LEAD, loop_bench.PUMP_AFTER_REFERENCE, 1, 0.0, span,
            loop_bench.RATIO, checkpoint=CHECKPOINT, until=watch, step_lead=loop_bench.PHASE_ERROR,
            ref_delay=reference_delay)
        core_cpu = loop_bench.cpu_seconds() - before
        stopped = "stopped = 1" in output
        values.update(stopped_on_lock=int(stopped), core_divider_delay_ps=core_delay * 1e12)
        final = judge(run_folder, tau, "core_judged.txt" if stopped else "core.txt")
        values.update(confirmed(final, watch.first, tau))
        status = 0
    except (loop_bench.BenchError, lockcheck.MeasurementError) as error:
        values.update(locked="not judged", verdict=f"not judged: {error}")
        status = 1
    values.update(cpu_core_run_s=core_cpu, cpu_s=loop_bench.cpu_seconds(), wall_s=time.time() - started)
    write_result(run_folder / "result.txt", values)
    return status


def compare_settling(run_folder, settle_folder):
    """The full loop against the loop bench's settling run at the same corner, on the step
    comparison of the model agreement row, over the span that both runs cover.

    Both residuals start at the edge that carries the 2 ns step. The settling run's table is
    its lock.csv; its slow time constant is the full loop's, since both start from the same
    preset at the same corner.
    """
    values = json.loads((run_folder / "run.json").read_text())
    waves = "core_judged.txt" if (run_folder / "core_judged.txt").exists() else "core.txt"
    # only the trace is used here, so a checkpoint shorter than the hold compares too
    trace, _ = lockcheck.measure(run_folder / waves, run_folder / "core_modulus.log", loop_bench.LATENCY,
                                 3, values["tau_cycles"], loop_bench.RESET_TIME, loop_bench.PRIMING)
    columns = lockcheck.read_wrdata(run_folder / waves, ["time", "v(ref_clk)"])
    references = lockcheck.rising_edges(columns["time"], columns["v(ref_clk)"], numpy.max(columns["v(ref_clk)"]) / 2)
    at_step = int(numpy.argmin(numpy.abs(trace["time"] - references[STEP_EDGE])))
    full = (trace["time"][at_step:], trace["residual"][at_step:])
    settle = step_compare.read_settle(Path(settle_folder) / "lock.csv")
    span = min(full[0][-1] - full[0][0], settle[0][-1] - settle[0][0])
    settle = tuple(column[settle[0] - settle[0][0] <= span + 1e-12] for column in settle)
    parts, ours, theirs = step_compare.compare(settle, full)
    found = {"corner": values["corner"], "settle_folder": str(settle_folder), "span_us": span * 1e6}
    for line in step_compare.report(parts, ours, theirs).replace("model_", "full_").splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    found.update(settle_undershoot_ps=lockcheck.lowest_mean(settle[1]) * 1e12,
                 full_undershoot_ps=lockcheck.lowest_mean(full[1]) * 1e12)
    write_result(run_folder / "result_compare.txt", found)
    return 0


def rejudge(corner):
    """Judge the folder's waves again, for instance a checkpoint of a run that stopped early."""
    run_folder = folder_of(corner)
    values = json.loads((run_folder / "run.json").read_text())
    try:
        values.update(judge(run_folder, values["tau_cycles"]))
        status = 0
    except lockcheck.MeasurementError as error:
        values.update(locked="not judged", verdict=f"not judged: {error}")
        status = 1
    write_result(run_folder / "result_rejudged.txt", values)
    return status


def main(argv):
    parser = argparse.ArgumentParser(description="the closed loop at one corner with every block on transistors")
    parser.add_argument("--corner", default="tt", choices=sorted(loop_bench.CORNERS))
    parser.add_argument("--span-ns", type=float, default=SPAN_NS, help="cap on the simulated time after the first reference edge")
    parser.add_argument("--judge", action="store_true", help="judge the waves already in the run folder")
    parser.add_argument("--compare", metavar="SETTLE_FOLDER",
                        help="compare the run folder's waves with a loop bench settling run's lock.csv")
    arguments = parser.parse_args(argv[1:])
    if arguments.compare:
        try:
            return compare_settling(folder_of(arguments.corner), arguments.compare)
        except (lockcheck.MeasurementError, step_compare.MeasurementError) as error:
            sys.exit(f"loop_full: {error}")
    return rejudge(arguments.corner) if arguments.judge else run(arguments.corner, arguments.span_ns * 1e-9)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import argparse
import sys

import numpy

STEP = 2e-9                           # phase step at the start of both runs
AVERAGE_CYCLES = 5
SETTLE_BAND = 0.1                     # share of the step
PRIMING = 5                           # launches of the rounded ratio after reset
FINAL_SHARE = 0.1                     # last part of the span whose mean is the final value
SETTLE_HEADER = "time_s,fb_minus_ref_s,modulator_s"
MODEL_HEADER = "# time_s ref_minus_fb_s accumulated_vco_periods vctrl_v modulus"


class MeasurementError(Exception):
    pass


# INPUT FILES

def read_table(path, header, separator, columns):
    try:
        with open(path) as handle:
            first = handle.readline().strip()
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if first != header:
        raise MeasurementError(f"{path} does not start with '{header}' (found '{first}')")
    if len(lines) < 4 * AVERAGE_CYCLES:
        raise MeasurementError(f"{path} holds {len(lines)} cycles, too few to judge")
    try:
        table = numpy.array([[float(field) for field in line.split(separator)] for line in lines])
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != columns:
        raise MeasurementError(f"{path} has a row without {columns} fields")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise from row to row")
    return table


def read_settle(path):
    """Time and residual of the settling run's table, feedback edge less reference edge."""
    table = read_table(path, SETTLE_HEADER, ",", 3)
    return table[:, 0], table[:, 1] - table[:, 2]


def read_model(path, vco_period):
    """Time and residual of the model's cycle log, turned to the settling run's sign.

    A line carries the sum as it stood two edges back, so the launches of the rounded ratio
    while the modulator fills are all in it from line PRIMING + 2 on. Their sum is a phase
    step that the loop removes, as in the settling run, so it is taken off from there.
    """
    if not 0 < vco_period < 1e-8:
        raise MeasurementError(f"VCO period {vco_period} s is out of range")
    table = read_table(path, MODEL_HEADER, None, 5)
    accumulated = table[:, 2] - table[PRIMING + 1, 2]
    accumulated[:PRIMING + 1] = 0.0
    return table[:, 0], -table[:, 1] - vco_period * accumulated


# FEATURES

def smoothed(time, residual):
    window = numpy.ones(AVERAGE_CYCLES) / AVERAGE_CYCLES
    return numpy.convolve(time, window, mode="valid"), numpy.convolve(residual, window, mode="valid")


def crossing(time, values, level, start):
    """Interpolated time at which values first cross level from start's side."""
    side = numpy.sign(start - level)
    across = numpy.nonzero(numpy.sign(values - level) != side)[0]
    if len(across) == 0 or across[0] == 0:
        return None
    k = across[0]
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])


def features(time, residual, name):
    """Final value, first crossing of it and the time to stay within 10 % of the step."""
    if not 0.5 * STEP < abs(residual[0]) < 1.5 * STEP:
        raise MeasurementError(f"the {name} starts at {residual[0] * 1e9:.3f} ns, not from the 2 ns step")
    start = residual[0]
    time = time - time[0]
    time, residual = smoothed(time, residual)
    tail = time >= time[-1] * (1 - FINAL_SHARE)
    final = float(numpy.mean(residual[tail]))
    first = crossing(time, residual, final, start)
    if first is None:
        raise MeasurementError(f"the {name} never crosses its final value")
    outside = numpy.nonzero(numpy.abs(residual - final) > SETTLE_BAND * STEP)[0]
    if len(outside) == 0:
        settled = time[0]
    elif outside[-1] == len(residual) - 1:
        raise MeasurementError(f"the {name} is not within 10 % of the step at its end")
    else:
        k = outside[-1]
        level = final + numpy.sign(residual[k] - final) * SETTLE_BAND * STEP
        settled = time[k] + (level - residual[k]) * (time[k + 1] - time[k]) / (residual[k + 1] - residual[k])
    return {"time": time, "residual": residual, "final": final, "crossing": first, "settling": settled}


# COMPARISON

def compare(settle, model):
    """Shares by which the model misses the settling run, each against the settling run's own figure."""
    settle_time, settle_residual = settle
    model_time, model_residual = model
    span = settle_time[-1] - settle_time[0]
    if model_time[-1] - model_time[0] < span - 1e-12:
        raise MeasurementError(f"the model run covers {(model_time[-1] - model_time[0]) * 1e6:.3f} us, "
                               f"less than the settling run's {span * 1e6:.3f} us")
    inside = model_time - model_time[0] <= span + 1e-12
    ours = features(settle_time, settle_residual, "settling run")
    theirs = features(model_time[inside], model_residual[inside], "model run")
    gap = numpy.max(numpy.abs(numpy.interp(ours["time"], theirs["time"], theirs["residual"]) - ours["residual"]))
    parts = {
        "gap": gap / STEP,
        "crossing": abs(theirs["crossing"] - ours["crossing"]) / ours["crossing"],
        "settling": abs(theirs["settling"] - ours["settling"]) / ours["settling"],
    }
    return parts, ours, theirs


def report(parts, ours, theirs):
    lines = [
        f"step_gap_pct = {parts['gap'] * 100:.3f}",
        f"step_crossing_pct = {parts['crossing'] * 100:.3f}",
        f"step_settling_pct = {parts['settling'] * 100:.3f}",
    ]
    for run, found in (("settle", ours), ("model", theirs)):
        lines += [
            f"{run}_final_ps = {found['final'] * 1e12:.1f}",
            f"{run}_crossing_us = {found['crossing'] * 1e6:.4f}",
            f"{run}_settling_us = {found['settling'] * 1e6:.4f}",
        ]
    lines.append(f"step_error_pct = {max(parts.values()) * 100:.3f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="model against the settling run on a 2 ns phase step")
    parser.add_argument("--settle", required=True, help="the loop bench's lock.csv")
    parser.add_argument("--model", required=True, help="the model's cycle log")
    parser.add_argument("--vco-period", type=float, required=True, help="s, to turn the model's sum to time")
    arguments = parser.parse_args(argv[1:])
    try:
        parts, ours, theirs = compare(read_settle(arguments.settle), read_model(arguments.model, arguments.vco_period))
    except MeasurementError as error:
        sys.exit(f"step_compare: {error}")
    print(report(parts, ours, theirs))


if __name__ == "__main__":
    main(sys.argv)

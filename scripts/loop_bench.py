"""Closed loop at one corner: preset from the blocks, settling run, then ten cycles on transistors."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

import lockcheck
import measure_blocks
import step_compare

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "model"))
import phase_margin  # noqa: E402
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

REF_PERIOD = 20e-9
RATIO = 19.9
TARGET_HZ = RATIO / REF_PERIOD
PHASE_ERROR = 2e-9                    # reference leads the first feedback edge
TRIANGLE_SLOPE = 0.0085 / 625         # share of the ratio a cycle, down from the top
LATENCY = 1                           # periods from a modulus launch to its count
PRIMING = 5                           # launches of the rounded ratio while the modulator fills
# The settling run lasts until the model's residual has settled, stretched by the margin,
# and then the hold; lockcheck judges the run on its own waves.
HOLD_CYCLES = 50
SETTLE_MARGIN = 0.2                   # model_agreement allows the model 20 % on the settling time
SETTLE_CAP = 400                      # cycles, well inside the triangle's first half
SETTLE_STRETCH = 1.5                  # a settling run that has not settled runs again this much longer
MODEL_CYCLES = 580                    # the model's step run, inside the first half too
TRIANGLE_HALF = 600                   # logged cycles before the triangle turns, less margin
BEHAVIOURAL_SPAN = 4e-6               # the whole core with blocks behavioural
# The check and the behavioural runs judge counts, signs and a smoke verdict, not the settled
# asymptote, so they take the linear loop's slow time constant at tt (46.7 cycles on the
# clean-clone CI's tables) rather than measure the pump and filter again.
NOMINAL_TAU = 47.0
RESET_TIME = 2.1e-9                   # the logic leaves reset here and logs every edge after it
FIRST_EDGE_STOP = 12e-9               # the fitted divider gives its first edge 1 ns after reset
REFERENCE_PROBE = 8e-9                # source edge of the first-edge run, after the first feedback edge

RING_START = 5e-9
ALIGN_BOUND = 160e-9                  # the core run finds its third feedback edge within this
ALIGN_TOLERANCE = 50e-12              # on the reference's lead, well inside SIGN_THRESHOLD
CHECK_CYCLES = 10                     # half with the reference ahead, half behind
CHECK_LEAD = 0.5e-9                   # reference ahead at the check's first edge
CHECK_LAG = 0.8e-9                    # reference behind after its step
PUMP_AFTER_REFERENCE = 3e-9           # pump enable after the check's first reference edge
SIGN_THRESHOLD = 0.1e-9               # above the 60 ps static error, so the sign is the error's

BAND_STEP = 1.024                     # nominal ratio of neighbouring codes, for a search's first trial
WINDOW_MARGIN = 0.025                 # V inside the vwin thresholds for the fit's end points
BRACKET = (-0.02, 0.01, 0.035)        # V about the preset: the spread's side the wider, and the
                                      # step's overshoot, 27 to 36 mV in the full transistor loop
DRIFT_AGE = 600e-9                    # the ring's age at which the fit is scaled to its frequency

BLOCKS = ("bias", "pfd", "cp", "lpf", "vwin", "ring", "buffer", "sensor", "divider")
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", "tt", 1.2, 25),
    "ss": ("ss", "wcs", "wcs", "wcs", "ss", 1.14, 125),
    "ff": ("ff", "bcs", "bcs", "bcs", "ff", 1.26, -40),
}
DIVIDER_BEHAVIOURAL = False


class BenchError(Exception):
    pass


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


# DECKS

def includes(core=True):
    # The cells' netlist carries only the kit cells that the blocks use, so the kit's library
    # follows it for the drivers; its second copies of those cells are ignored.
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {STDCELLS}"]
    if core and not DIVIDER_BEHAVIOURAL:
        lines.append(f".include {ROOT / 'circuits/divider.spice'}")
    if core:
        lines.append(f".include {ROOT / 'circuits/goasc_core.spice'}")
    return lines


def band_bits(band):
    return ".param " + " ".join(f"band{bit}={(band >> bit) & 1}" for bit in range(6))


def parameters(**values):
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def ngspice(deck, include, lines, log, until=None, poll=20):
    """Copy a deck from benches/ beside its include file and run it in the run folder.

    until, when given, is asked every poll seconds while the run goes; once it answers True
    the run is stopped there, and its output so far is returned with the line stopped = 1.
    """
    run_folder = folder()
    shutil.copyfile(ROOT / "benches" / f"{deck}.sp", run_folder / f"{deck}.sp")
    (run_folder / include).write_text("\n".join([f"* written by scripts/loop_bench.py for benches/{deck}.sp"] + lines) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI / model}" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (run_folder / ".spiceinit").write_text("\n".join(init) + "\n")
    # The log is written while the run goes, so a long run's progress can be read from it.
    stopped = False
    with open(run_folder / log, "w") as handle:
        run = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=run_folder, stdout=handle, stderr=subprocess.STDOUT)
        while True:
            try:
                run.wait(timeout=poll if until else None)
                break
            except subprocess.TimeoutExpired:
                if until():
                    run.terminate()
                    run.wait()
                    stopped = True
                    break
    output = (run_folder / log).read_text(errors="replace").replace("\r", "\n")
    output = "\n".join(line for line in output.splitlines() if not line.startswith("Reference value"))
    if stopped:
        output += "\nstopped = 1\n"
    (run_folder / log).write_text(output)
    if (run.returncode != 0 and not stopped) or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}.sp; see {run_folder / log}")
    return output


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)", output, re.MULTILINE)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def edges_of(waves, column, after=0.0):
    columns = lockcheck.read_wrdata(waves, ["time", column])
    edges = lockcheck.rising_edges(columns["time"], columns[column], vdd() / 2)
    return edges[edges > after]


def build_image(name, top, sources, values):
    """Icarus image of the feedback-clock logic in the run folder; rtl/ supplies the modules."""
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(folder() / name),
               "-y", str(ROOT / "rtl"), "-Y", ".sv"]
    command += [f"-P{top}.{key}={value}" for key, value in values.items()]
    run = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {run.stderr.strip()}")


def q24(ratio):
    return int(round(ratio * 2**24))


def core_image(ratio, log, spread=False):
    build_image("core.vvp", "goasc_fb_cosim", [ROOT / "rtl/cosim/goasc_fb_cosim.sv"],
                {"RATIO": q24(ratio), "SPREAD": int(spread), "LOG_FILE": f'"{log}"'})


def settle_image():
    # The divider model instantiates the wrapper with its defaults, so a small top sets them.
    top = folder() / "settle_top.sv"
    top.write_text(f"""`timescale 1ns/1ps
module settle_top (
    input  wire [1:0] in,
    output wire [0:0] out
);
    divider_model core (.in(in), .out(out));
    defparam core.logic_under_test.RATIO    = 29'd{q24(RATIO)};
    defparam core.logic_under_test.SPREAD   = 1'b1;
    defparam core.logic_under_test.LOG_FILE = "settle_modulus.log";
endmodule
""")
    build_image("settle.vvp", "settle_top",
                [top, ROOT / "model/behavioural/divider_model.sv", ROOT / "rtl/cosim/goasc_fb_cosim.sv"], {})


# PRESET

def ring_frequency(band, vctrl, late=0.0):
    """The ring's frequency 30 ns after its enable, or with late, its frequency from then on."""
    output = ngspice("loop_probe", "probe.inc",
                     includes(core=False) + [band_bits(band), parameters(vctrl=vctrl, late=late)], "probe.log")
    return printed(output, "ring_late_hz" if late else "ring_hz")


def band_search(probe, target):
    """Band nearest the target, and every frequency probed on the way.

    The frequency falls where the current-range bit rises (codes 31 to 32), so one trial at
    code 32 picks the half. Inside a half the frequency rises with the code, nearly
    geometrically, so each trial goes where log f, drawn through the nearest probes on either
    side of the target, reaches it. A trial is always a code still open, so the search ends on
    the first code at or above the target as a bisection would; the nearer of it and the code
    below is taken.
    """
    measured = {32: probe(32)}
    half = range(0, 32) if measured[32] >= target else range(32, 64)
    low, high = (0, 31) if measured[32] >= target else (33, 63)
    while low < high:
        below = [code for code in measured if code in half and measured[code] < target]
        above = [code for code in measured if code in half and measured[code] >= target]
        if below and above:
            under, over = max(below), min(above)
            estimate = under + (over - under) * (math.log(target / measured[under])
                                                 / math.log(measured[over] / measured[under]))
        elif below:
            estimate = max(below) + math.log(target / measured[max(below)]) / math.log(BAND_STEP)
        elif above:
            estimate = min(above) - math.log(measured[min(above)] / target) / math.log(BAND_STEP)
        else:
            estimate = (low + high) / 2
        code = min(max(math.ceil(estimate), low), high)
        if code in measured:
            code -= 1
        measured[code] = probe(code)
        if measured[code] < target:
            low = min(code + 1, high)
        else:
            high = code
    for code in (low, low - 1):
        if code >= 0 and code not in measured:
            measured[code] = probe(code)
    band = min((code for code in (low, low - 1) if code >= 0), key=lambda code: abs(measured[code] - target))
    return band, measured


def preset():
    """Band nearest the target at vdd/2, the ring's curve there scaled to its drifted frequency,
    the preset vctrl, the slope there and the drift (the ring's late frequency at the preset over
    the curve's before scaling)."""
    middle = vdd() / 2
    band, measured = band_search(lambda code: ring_frequency(code, middle), TARGET_HZ)

    # Window ends for the transient, and two points close about the operating point, where
    # the fitted oscillator's straight segments must hold the ring's frequency best.
    ends = numpy.array([vdd() / 3 + WINDOW_MARGIN, middle, 2 * vdd() / 3 - WINDOW_MARGIN])
    curve = {middle: measured[band]}
    for v in (ends[0], ends[2]):
        curve[v] = ring_frequency(band, v)
    controls = numpy.array(sorted(curve))
    frequencies = numpy.array([curve[v] for v in controls])
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise BenchError(f"the ring's curve at band {band} does not rise with vctrl: {frequencies}")
    estimate = float(numpy.interp(TARGET_HZ, frequencies, controls))
    for offset in BRACKET:
        v = round(estimate + offset, 4)
        if all(abs(v - known) > 0.005 for known in curve):
            curve[v] = ring_frequency(band, v)
    controls = numpy.array(sorted(curve))
    frequencies = numpy.array([curve[v] for v in controls])
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise BenchError(f"the ring's curve at band {band} does not rise with vctrl: {frequencies}")

    # The probes read the ring 30 ns after its enable, and it then speeds up as the floating
    # plates of its off bank capacitors drift: by about 0.1 % at ss over 600 ns, where a running
    # loop's ring has long been. The whole curve is scaled to pass through the ring's frequency
    # at the preset DRIFT_AGE after its enable, read over twenty periods; the window is judged
    # on the scaled curve.
    vctrl = float(numpy.interp(TARGET_HZ, frequencies, controls))
    drift = ring_frequency(band, vctrl, late=DRIFT_AGE) / float(numpy.interp(vctrl, controls, frequencies))
    frequencies = frequencies * drift
    if not frequencies[0] < TARGET_HZ < frequencies[-1]:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e6:.1f} MHz inside the window")
    vctrl = float(numpy.interp(TARGET_HZ, frequencies, controls))
    near = numpy.argsort(numpy.abs(controls - vctrl))[:2]
    kvco = float(numpy.diff(frequencies[sorted(near)])[0] / numpy.diff(controls[sorted(near)])[0])
    return band, vctrl, kvco, (controls, frequencies), drift


# RUNS

def core_run(band, vctrl, nzero, ref_lead, pump_after, ref_count, ref_shift, span, ratio, options=(),
             checkpoint=500e-9, until=None, step_lead=0.0, ref_delay=0.0):
    """The whole core from the preset with the reference aligned in the run to the third
    feedback edge; the first reference edge and the pump's enable as placed. The waves are
    written every checkpoint, and until may stop the run between them (see ngspice). A
    step_lead places the moved reference by the ring's period measured in the run instead of
    ref_shift (see benches/loop_core.sp)."""
    stop = RING_START + ALIGN_BOUND + span
    lines = includes() + [band_bits(band), parameters(
        vctrl_start=vctrl, nzero_start=nzero, ring_on=RING_START, ref_lead=ref_lead, pump_after=pump_after,
        modulus=round(ratio), ref_count=ref_count, ref_shift=ref_shift, step_lead=step_lead, ref_delay=ref_delay,
        span=span, checkpoint=checkpoint, tstop=stop)] + list(options)
    output = ngspice("loop_core", "core.inc", lines, "core.log", until=until)
    return (output,) + core_alignment(output, ref_lead)


def core_alignment(output, ref_lead):
    """First reference edge, pump enable and the core's divider delay from a finished core run."""
    reference = printed(output, "ref_first")

    # The third edge was predicted from the ring's period, so the lead is checked on the waves.
    feedback = edges_of(folder() / "core.txt", "v(fb_clk)", after=RESET_TIME)
    ring = edges_of(folder() / "core.txt", "clk_fb")
    if len(feedback) < 3 or feedback[0] < RING_START:
        raise BenchError(f"the divider's first edges are wrong: {feedback[:3] * 1e9} ns")
    lead = feedback[2] - reference
    if abs(lead - ref_lead) > ALIGN_TOLERANCE:
        raise BenchError(f"the reference leads the third feedback edge by {lead * 1e12:.1f} ps, "
                         f"not {ref_lead * 1e12:.0f} ps")
    earlier = ring[ring < feedback[2]]
    if len(earlier) == 0:
        raise BenchError("no ring edge ahead of the feedback edge")
    return reference, printed(output, "pump_on"), feedback[2] - earlier[-1]


def oscillator_model(fit):
    controls, frequencies = fit
    return (".model oscillator d_osc cntl_array=[" + " ".join(f"{v:.5g}" for v in controls) + "] freq_array=["
            + " ".join(f"{f:.6g}" for f in frequencies) + "] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p")


def settle_deck(fit, vctrl, delay, ref_first, stop):
    lines = includes(core=False) + [oscillator_model(fit), parameters(vctrl_start=vctrl, ref_first=ref_first,
                                                                      divider_delay=delay, tstop=stop)]
    return ngspice("loop_settle", "settle.inc", lines, "settle.log")


def first_edge(fit, vctrl, delay):
    """The fitted divider's first feedback edge after reset, and the reference path's delay.

    The reference's source edge comes after that feedback edge, so it cannot move it, and
    ref_clk's crossing gives the delay from the source through its buffer to the detector.
    """
    settle_image()
    settle_deck(fit, vctrl, delay, REFERENCE_PROBE, FIRST_EDGE_STOP)
    first = edges_of(folder() / "settle.txt", "v(fb_clk)", after=RESET_TIME)
    reference = edges_of(folder() / "settle.txt", "v(ref_clk)")
    if len(first) == 0 or first[0] >= REFERENCE_PROBE:
        raise BenchError(f"the fitted divider gave no edge ahead of {REFERENCE_PROBE * 1e9:.0f} ns")
    if len(reference) != 1:
        raise BenchError(f"the first-edge run has {len(reference)} reference edges, not one")
    return first[0], reference[0] - REFERENCE_PROBE


def settle(fit, vctrl, delay, first, reference_delay, cycles, tau):
    """Behavioural oscillator and divider from the phase error, for cycles feedback periods.

    The source edge leads by the step and the reference path's delay, so the detector sees
    the step itself, as the model does.
    """
    # the deck takes the stop time to six digits, so it is rounded here first
    stop = float(f"{first + (cycles - 0.5) * REF_PERIOD:.6g}")
    settle_deck(fit, vctrl, delay, first - PHASE_ERROR - reference_delay, stop)
    return judge_settle(stop, tau)


def judge_settle(stop, tau):
    """Lock, lock.csv, the operating point and the ratio in force from the settling run's files."""
    waves, log, vco = folder() / "settle.txt", folder() / "settle_modulus.log", folder() / "settle_vco.txt"
    columns = lockcheck.read_wrdata(waves, ["time", "v(ref_clk)", "v(vctrl)", "v(xlpf.nzero)"])
    if columns["time"][-1] < stop * (1 - 1e-9):
        raise BenchError(f"the settling run stopped at {columns['time'][-1] * 1e6:.4f} us, not {stop * 1e6:.4f} us")
    moduli, _ = lockcheck.read_modulus_log(log)
    if len(moduli) > TRIANGLE_HALF:
        raise BenchError(f"the settling run logged {len(moduli)} cycles, past the triangle's first half")
    trace, result = lockcheck.measure(waves, log, LATENCY, HOLD_CYCLES, tau, RESET_TIME, PRIMING, vco_events=vco)
    result["step_ps"] = float(trace["phase_error"][0]) * 1e12
    result["undershoot_ps"] = lockcheck.lowest_mean(trace["residual"]) * 1e12
    with open(folder() / "lock.csv", "w") as table:
        table.write(step_compare.SETTLE_HEADER + "\n")
        for edge, error, residual in zip(trace["time"], trace["phase_error"], trace["residual"]):
            table.write(f"{edge:.6e},{error:.6e},{error - residual:.6e}\n")

    # operating point just ahead of the last reference edge, with the pump idle
    references = lockcheck.rising_edges(columns["time"], columns["v(ref_clk)"], vdd() / 2)
    quiet = references[-1] - 0.5e-9
    state = {name: float(numpy.interp(quiet, columns["time"], columns[name])) for name in ("v(vctrl)", "v(xlpf.nzero)")}
    ratio = lockcheck.ratio_in_force(log, -TRIANGLE_SLOPE * RATIO)
    return result, state["v(vctrl)"], state["v(xlpf.nzero)"], ratio


def check(band, vctrl, nzero, ratio, options=()):
    """Ten reference cycles on transistors from the settled point, reference ahead then behind.

    The pump acts on the raw phase error, modulator steps included, so in every cycle whose
    error is well clear of the static offset vctrl must step the way that error asks.
    """
    core_image(ratio, "core_modulus.log")
    ahead = CHECK_CYCLES // 2 + 1
    # The logic restarts with the rounded ratio for its first launches, so the feedback edges
    # fall behind by the difference each period until the modulator takes over. The step
    # moves the reference past that drift to the lag wanted.
    drift = (round(ratio) - ratio) / ratio * REF_PERIOD * (PRIMING - 1)
    shift = CHECK_LEAD + drift + CHECK_LAG
    span = (CHECK_CYCLES + 0.5) * REF_PERIOD + shift
    # Feedback edges from the divider's random first period leave the detector's dn set, and
    # the first reference edge clears it with a reset, so the pump starts after that reset.
    output, _, enable, core_delay = core_run(band, vctrl, nzero, CHECK_LEAD, PUMP_AFTER_REFERENCE, ahead, shift,
                                             span, ratio, options)
    shutil.copyfile(folder() / "core.txt", folder() / "check.txt")
    shutil.copyfile(folder() / "core_modulus.log", folder() / "check_modulus.log")
    return judge_check(output, enable, core_delay)


def judge_check(output, enable, core_delay):
    """Counts, the signs of the vctrl steps, power and the core's divider delay from check.txt."""
    trace, result = lockcheck.measure(folder() / "check.txt", folder() / "check_modulus.log", LATENCY, 3,
                                      NOMINAL_TAU, RESET_TIME, PRIMING)
    columns = lockcheck.read_wrdata(folder() / "check.txt", ["time", "v(vctrl)"])
    judged = {"lead": 0, "lag": 0}
    wrong = {"lead": 0, "lag": 0}
    for edge, error in zip(trace["time"], trace["phase_error"]):
        if edge < enable or abs(error) < SIGN_THRESHOLD:
            continue
        before = min(edge, edge - error) - 0.2e-9
        after = max(edge, edge - error) + 1.5e-9
        step = numpy.interp(after, columns["time"], columns["v(vctrl)"]) - numpy.interp(before, columns["time"], columns["v(vctrl)"])
        sign = "lead" if error > 0 else "lag"
        judged[sign] += 1
        wrong[sign] += int((error > 0) != (step > 0))
    return result["count_errors"], judged, wrong, printed(output, "core_power_w"), core_delay


# BLOCKS AND MODEL STEP

def blocks():
    """The model bench's block measurements, run in their own subfolder of the run folder."""
    try:
        import measure_blocks
    except ImportError as error:
        raise BenchError(f"the block measurements are missing: {error}") from None
    run_folder = folder() / "blocks"
    try:
        measure_blocks.prepare(run_folder)
    except measure_blocks.MeasureError as error:
        raise BenchError(f"block measurement: {error}") from None
    return measure_blocks, run_folder


def divider_delay():
    measure_blocks, run_folder = blocks()
    try:
        return measure_blocks.measure_divider(run_folder)
    except measure_blocks.MeasureError as error:
        raise BenchError(f"divider delay: {error}") from None


def model_step(band, vctrl, kvco, fit, delay):
    """The model's step run from the loop bench's band, vctrl and fit, MODEL_CYCLES long, and
    the linear loop's slow time constant in reference cycles at the preset.

    Pump, overlap, filter and divider delay come from the model bench's decks at this corner.
    The pump's current at the preset carries its gain in lock, T / (T - overlap).
    """
    try:
        import run_model
    except ImportError as error:
        raise BenchError(f"the model's runner is missing: {error}") from None

    measure_blocks, run_folder = blocks()
    try:
        cp_vctrl, cp_up, cp_dn, overlap = measure_blocks.measure_pump(run_folder)
        levels, (r, c1, c2), _ = measure_blocks.measure_filter(run_folder)
        preset_tau, _ = measure_blocks.measure_preset(run_folder, levels, r, c1)
    except measure_blocks.MeasureError as error:
        raise BenchError(f"block measurement for the model: {error}") from None
    controls, frequencies = fit
    spaced = lambda values, form: " ".join(format(float(value), form) for value in values)
    lines = [f"corner {os.environ.get('SIGNOFF_CORNER', 'tt')}", f"vdd {levels['vdd']:.6g}",
             f"ref_period {REF_PERIOD:.6g}", f"vwin_low {levels['vwin_low']:.6g}",
             f"vwin_high {levels['vwin_high']:.6g}", f"preset {levels['preset']:.6g}",
             f"ring_vctrl {spaced(controls, '.6g')}",
             "# Every code carries the band of the loop bench's fit, since a step run never leaves it."]
    lines += [f"ring_band {code} {spaced(frequencies, '.7e')}" for code in range(64)]
    lines += [f"cp_vctrl {spaced(cp_vctrl, '.6g')}", f"cp_up {spaced(cp_up, '.6e')}", f"cp_dn {spaced(cp_dn, '.6e')}",
              f"pfd_overlap {overlap:.6e}", f"lpf_r {r:.6e}", f"lpf_c1 {c1:.6e}", f"lpf_c2 {c2:.6e}",
              f"lpf_preset_tau {preset_tau:.6e}", f"divider_delay {delay:.6e}",
              "# A step run never trims the duty, so the table is flat.",
              "duty_trim " + " ".join(["50"] * 16)]
    table = folder() / "model_step.txt"
    table.write_text("\n".join(lines) + "\n")
    try:
        found = run_model.step_run(table, folder(), band, vctrl, ratio=RATIO, phase_ns=PHASE_ERROR * 1e9,
                                   run_us=(MODEL_CYCLES + 1) * REF_PERIOD * 1e6)
    except run_model.ModelError as error:
        raise BenchError(f"model step run: {error}") from None
    if found["modulus_errors"] != 0:
        raise BenchError(f"the model's step run counted {found['modulus_errors']:.0f} modulus errors")
    return slow_tau(vctrl, kvco, (cp_vctrl, cp_up, cp_dn, overlap), (r, c1, c2))


def slow_tau(vctrl, kvco, pump, filter_values):
    """The linear loop's slow closed-loop time constant in reference cycles at vctrl, from the
    pump's table, its overlap and the filter; the pump's current carries its gain in lock."""
    cp_vctrl, cp_up, cp_dn, overlap = pump
    icp = (abs(numpy.interp(vctrl, cp_vctrl, cp_up)) + abs(numpy.interp(vctrl, cp_vctrl, cp_dn))) / 2
    icp *= REF_PERIOD / (REF_PERIOD - overlap)
    try:
        tau = phase_margin.slow_time_constant(icp, kvco, RATIO, *filter_values, REF_PERIOD)
    except phase_margin.MarginError as error:
        raise BenchError(f"the linear loop at vctrl {vctrl:.4f} V: {error}") from None
    return tau / REF_PERIOD


def measured_tau(vctrl, kvco):
    """slow_tau from the model bench's pump and filter decks, run at this corner."""
    measure_blocks, run_folder = blocks()
    try:
        pump = measure_blocks.measure_pump(run_folder)
        _, filter_values, _ = measure_blocks.measure_filter(run_folder)
    except measure_blocks.MeasureError as error:
        raise BenchError(f"block measurement for the linear loop: {error}") from None
    return slow_tau(vctrl, kvco, pump, filter_values)


def model_residual(vco_period):
    time, residual = step_compare.read_model(folder() / "step_cycles.txt", vco_period)
    if len(residual) < MODEL_CYCLES:
        raise BenchError(f"the model's step run logged {len(residual)} cycles, not {MODEL_CYCLES}")
    return time[:MODEL_CYCLES], residual[:MODEL_CYCLES]


def settle_cycles(vco_period, tau):
    """Length of the settling run from the cycle at which the model's residual settles."""
    _, residual = model_residual(vco_period)
    first, _ = lockcheck.settled_tail(residual, vco_period / 2, HOLD_CYCLES, tau)
    if first is None:
        raise BenchError(f"the model's residual has not settled in {MODEL_CYCLES} cycles")
    return first, min(int(numpy.ceil(first * (1 + SETTLE_MARGIN))) + HOLD_CYCLES, SETTLE_CAP)


def model_lag(settled, residual):
    """The model's asymptote over the settling run's hold (its last HOLD_CYCLES unsettled),
    fitted as the settling run's is, with the same slow time constant."""
    end = settled["hold_start"] + settled["held_cycles"] if settled["hold_start"] >= 0 else settled["cycles"]
    start = settled["hold_start"] if settled["hold_start"] >= 0 else end - HOLD_CYCLES
    return lockcheck.asymptote(residual[start:end], settled["tau_cycles"])


# STANDALONE RUNS

def standalone(corner, behavioural, tag=None, run_folder=None):
    """Run folder, header and netlist for a run outside signoff, some core blocks behavioural."""
    global DIVIDER_BEHAVIOURAL
    unknown = set(behavioural) - set(BLOCKS)
    if unknown or corner not in CORNERS:
        sys.exit(f"loop bench: unknown corner {corner} or blocks {sorted(unknown)}")
    if tag is None:
        tag = "-".join(["behavioural"] + sorted(behavioural)) if behavioural else "transistors"
    if run_folder is None:
        run_folder = ROOT / "build/loop" / f"{corner}-{tag}"
    run_folder.mkdir(parents=True, exist_ok=True)
    mos, res, cap, hbt, dio, supply, temp = CORNERS[corner]
    models = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
    (run_folder / "header.spice").write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{mos}", f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}", f".lib {models}/cornerDIO.lib dio_{dio}",
        f".temp {temp}", f".param vdd={supply}", ""]))
    # The cells are copied, as signoff does, so that a circuit edited during the run's
    # hour cannot reach its later decks.
    sources = []
    for block in BLOCKS:
        if block == "divider":
            sources += [ROOT / "circuits" / f"{cell}.spice" for cell in ("div23_tspc", "div23")]
            continue
        if block not in behavioural:
            try:
                sources.append(measure_blocks.cell_source(block))
            except measure_blocks.MeasureError as error:
                sys.exit(f"loop bench: {error}")
            continue
        name = "others" if block in ("bias", "vwin", "sensor") else block
        if ROOT / "model/behavioural" / f"{name}.spice" not in sources:
            sources.append(ROOT / "model/behavioural" / f"{name}.spice")
    if "divider" in behavioural:
        sources.append(ROOT / "model/behavioural/divider.spice")
    parts = [f".include {STDCELLS}"] + [f"* {source}\n{source.read_text()}" for source in sources]
    (run_folder / "netlist.spice").write_text("\n".join(parts) + "\n")
    os.environ.update(SIGNOFF_DIR=str(run_folder), SIGNOFF_HEADER=str(run_folder / "header.spice"),
                      SIGNOFF_NETLIST=str(run_folder / "netlist.spice"), SIGNOFF_VDD=str(supply),
                      SIGNOFF_CORNER=corner, SIGNOFF_TEMP=str(temp))
    DIVIDER_BEHAVIOURAL = "divider" in behavioural


def behavioural_loop():
    """The whole core with some blocks behavioural, for closing the loop block by block."""
    band, vctrl = 32, vdd() / 2
    core_image(RATIO, "core_modulus.log")
    core_run(band, vctrl, vctrl, PHASE_ERROR, -1e-9, 1, 0.0, BEHAVIOURAL_SPAN, RATIO)
    _, result = lockcheck.measure(folder() / "core.txt", folder() / "core_modulus.log", LATENCY, HOLD_CYCLES,
                                  NOMINAL_TAU, RESET_TIME, PRIMING)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


# SETTLING

def cpu_seconds():
    cpu = os.times()
    return cpu.children_user + cpu.children_system + cpu.user + cpu.system


def settling(band, vctrl, kvco, fit):
    """The model's step run sets the settling run's length; the settling run from the step.

    A settling run whose residual has not settled by the lock rule runs again longer, up to
    SETTLE_CAP cycles, so the run lasts until the rule holds.
    """
    before = cpu_seconds()
    delay = divider_delay()
    tau = model_step(band, vctrl, kvco, fit, delay)
    model_first, cycles = settle_cycles(REF_PERIOD / RATIO, tau)
    started = cpu_seconds()
    first, reference_delay = first_edge(fit, vctrl, delay)
    runs = 0
    while True:
        runs += 1
        settled, vctrl_settled, nzero_settled, ratio = settle(fit, vctrl, delay, first, reference_delay, cycles, tau)
        if settled["hold_start"] >= 0 or cycles >= SETTLE_CAP:
            break
        cycles = min(SETTLE_CAP, int(numpy.ceil(cycles * SETTLE_STRETCH)))
    figures = {"divider_delay_ps": delay * 1e12, "reference_delay_ps": reference_delay * 1e12,
               "slow_tau_cycles": tau, "model_settle_cycle": model_first, "settle_run_cycles": cycles,
               "settle_runs": runs, "cpu_model_s": started - before, "cpu_settle_s": cpu_seconds() - started}
    return settled, {"vctrl": vctrl_settled, "nzero": nzero_settled, "ratio": ratio}, figures


def show_settled(band, vctrl, settled, state, figures):
    """The preset, the settling run's figures and the state that the check starts from."""
    print(f"band = {band}")
    print(f"vctrl_preset = {vctrl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in settled.items():
        if value == value:
            print(f"settle_{name} = {value:.6g}")
    print(f"vctrl_settled = {state['vctrl']:.4f}")
    print(f"nzero_settled = {state['nzero']:.4f}")
    print(f"check_ratio = {state['ratio']:.6f}", flush=True)


def compare_model(settled):
    """Step comparison and tracking lags, both over the settling run's cycles.

    The model's sum is turned to time with the settling run's VCO period.
    """
    vco_period = settled["vco_period_ps"] * 1e-12
    model_trace = model_residual(vco_period)
    compared = step_compare.compare(step_compare.read_settle(folder() / "lock.csv"), model_trace)
    model = model_lag(settled, model_trace[1])
    print(step_compare.report(*compared))
    lag = settled["tracking_lag_ps"] * 1e-12
    print(f"tracking_lag_ps = {lag * 1e12:.1f}")
    print(f"model_tracking_lag_ps = {model * 1e12:.1f}")
    print(f"tracking_lag_diff_pct = {abs(model - lag) / abs(lag) * 100:.2f}", flush=True)


def show_cpu(started):
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


# CHECK

def check_verdict(count_errors, judged, wrong):
    return int(count_errors == 0 and all(judged[sign] >= 3 and wrong[sign] == 0 for sign in judged))


def show_check(count_errors, judged, wrong, power, core_delay, prefix):
    """The check's counts and signs under prefix, and its verdict by check_verdict."""
    print(f"{prefix}count_errors = {count_errors}")
    for sign in ("lead", "lag"):
        print(f"{prefix}judged_{sign} = {judged[sign]}")
        print(f"{prefix}wrong_{sign} = {wrong[sign]}")
    print(f"core_divider_delay_ps = {core_delay * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.4f}")
    verdict = check_verdict(count_errors, judged, wrong)
    print(f"{prefix}verdict = {verdict}", flush=True)
    return verdict


# TOLERANCE CHECK
# The check runs at the default tolerances in CI. This one-off run repeats it at the pump's
# tolerances from the same settled state, both in parallel in their own folders.
TOLERANCES = {"default": [], "pump": [".options chgtol=1e-18 reltol=1e-4"]}


def check_from(state_path, tolerance):
    state = json.loads(Path(state_path).read_text())
    try:
        results = check(state["band"], state["vctrl"], state["nzero"], state["ratio"], TOLERANCES[tolerance])
    except (BenchError, lockcheck.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")
    show_check(*results, prefix="")
    print(f"cpu_s = {cpu_seconds():.1f}")


def tolerance_check():
    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    print(f"commit = {commit}{' with local changes' if dirty else ''}")
    print(f"corner = {os.environ['SIGNOFF_CORNER']}")
    print(f"run_folder = {folder()}", flush=True)
    try:
        band, vctrl, kvco, fit, drift = preset()
        settled, state, figures = settling(band, vctrl, kvco, fit)
    except (BenchError, lockcheck.MeasurementError, step_compare.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")
    show_settled(band, vctrl, settled, state, figures)
    state_path = folder() / "settled.json"
    state_path.write_text(json.dumps(dict(state, band=band)))

    runs = {}
    for tolerance in TOLERANCES:
        run_folder = folder() / f"check_{tolerance}"
        run_folder.mkdir(exist_ok=True)
        output = open(run_folder / "check.out", "w")
        runs[tolerance] = (subprocess.Popen(
            [sys.executable, str(Path(__file__).resolve()), "--check-from", str(state_path), "--tolerance", tolerance],
            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(run_folder)), stdout=output, stderr=subprocess.STDOUT),
            output, run_folder)
    failed = False
    for tolerance, (process, output, run_folder) in runs.items():
        process.wait()
        output.close()
        print(f"\n# check at the {tolerance} tolerances: {' '.join(TOLERANCES[tolerance]) or '.options method=trap'}")
        for line in (run_folder / "check.out").read_text().splitlines():
            print(f"{tolerance}_{line}" if " = " in line else line)
        if process.returncode != 0:
            print(f"{tolerance}_verdict = failed to run (exit {process.returncode})")
            failed = True
    if failed:
        sys.exit(1)


def option(arguments, name, default=None):
    return arguments[arguments.index(name) + 1] if name in arguments else default


def main():
    arguments = sys.argv[1:]
    if "--check-from" in arguments:
        check_from(option(arguments, "--check-from"), option(arguments, "--tolerance"))
        return
    corner = option(arguments, "--corner", "tt")
    if "--check-tolerances" in arguments:
        standalone(corner, [], f"{corner}-tolerances")
        tolerance_check()
        return
    if "SIGNOFF_NETLIST" not in os.environ:
        listed = option(arguments, "--behavioural")
        behavioural = [] if listed is None else list(BLOCKS) if listed == "all" else listed.split(",")
        standalone(corner, behavioural)
        if behavioural:
            try:
                behavioural_loop()
            except (BenchError, lockcheck.MeasurementError) as error:
                sys.exit(f"loop bench: {error}")
            return

    started = time.time()
    try:
        band, vctrl, kvco, fit, drift = preset()
        probes = cpu_seconds()
        settled, state, figures = settling(band, vctrl, kvco, fit)
        figures["cpu_probes_s"] = probes
        print(f"kvco_per_f = {kvco / TARGET_HZ:.4f}")
        print(f"ring_drift_pct = {(drift - 1) * 100:.4f}")
        if "--settle-only" in arguments:
            show_settled(band, vctrl, settled, state, figures)
            compare_model(settled)
            show_cpu(started)
            return
        before = cpu_seconds()
        results = check(band, state["vctrl"], state["nzero"], state["ratio"])
        figures["cpu_check_s"] = cpu_seconds() - before
    except (BenchError, lockcheck.MeasurementError, step_compare.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")

    show_settled(band, vctrl, settled, state, figures)
    verdict = show_check(*results, prefix="check_")
    print(f"locked = {int(settled['locked'] and verdict)}", flush=True)
    try:
        compare_model(settled)
    except (BenchError, step_compare.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")
    show_cpu(started)


if __name__ == "__main__":
    main()

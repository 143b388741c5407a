"""Closed loop at one corner: preset from the blocks, settling run, then ten cycles on transistors."""

import json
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
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

REF_PERIOD = 20e-9
RATIO = 19.9
TARGET_HZ = RATIO / REF_PERIOD
PHASE_ERROR = 2e-9                    # reference leads the first feedback edge
SETTLE_TIME = 1.2e-6                  # lock by 0.5 us still leaves the hold to the end
TRIANGLE_SLOPE = 0.0085 / 625         # share of the ratio a cycle, down from the top
LATENCY = 1                           # periods from a modulus launch to its count
PRIMING = 5                           # launches of the rounded ratio while the modulator fills
# The triangle's frequency ramp leaves a tracking lag of 170 ps at tt and about 280 ps at ss
# (lower Icp and Kvco), so lock holds the residual within half a VCO period.
LOCK_BOUND = 500e-12
HOLD_CYCLES = 35                      # twice the loop's settling time
RESET_TIME = 2.1e-9                   # the logic leaves reset here and logs every edge after it
FIRST_EDGE_STOP = 40e-9               # the fitted divider's first edge comes near 5 ns

RING_START = 5e-9
ALIGN_BOUND = 160e-9                  # the core run finds its third feedback edge within this
ALIGN_TOLERANCE = 50e-12              # on the reference's lead, well inside SIGN_THRESHOLD
CHECK_CYCLES = 10                     # half with the reference ahead, half behind
CHECK_LEAD = 0.5e-9                   # reference ahead at the check's first edge
CHECK_LAG = 0.8e-9                    # reference behind after its step
PUMP_AFTER_REFERENCE = 3e-9           # pump enable after the check's first reference edge
SIGN_THRESHOLD = 0.1e-9               # above the 60 ps static error, so the sign is the error's

WINDOW_MARGIN = 0.025                 # V inside the vwin thresholds for the fit's end points
BRACKET = (-0.02, 0.01)               # V about the preset, the spread's side the wider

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


def ngspice(deck, include, lines, log):
    """Copy a deck from benches/ beside its include file and run it in the run folder."""
    run_folder = folder()
    shutil.copyfile(ROOT / "benches" / f"{deck}.sp", run_folder / f"{deck}.sp")
    (run_folder / include).write_text("\n".join([f"* written by scripts/loop_bench.py for benches/{deck}.sp"] + lines) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI / model}" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (run_folder / ".spiceinit").write_text("\n".join(init) + "\n")
    # The log is written while the run goes, so a long run's progress can be read from it.
    with open(run_folder / log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=run_folder, stdout=handle, stderr=subprocess.STDOUT)
    output = (run_folder / log).read_text(errors="replace").replace("\r", "\n")
    output = "\n".join(line for line in output.splitlines() if not line.startswith("Reference value"))
    (run_folder / log).write_text(output)
    if run.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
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

def ring_frequency(band, vctrl):
    output = ngspice("loop_probe", "probe.inc", includes(core=False) + [band_bits(band), parameters(vctrl=vctrl)],
                     "probe.log")
    return printed(output, "ring_hz")


def preset():
    """Band nearest the target at vdd/2, the ring's curve there, and the preset vctrl.

    The frequency falls where the current-range bit rises (codes 31 to 32), so one trial at
    code 32 picks the half and a binary search inside it finds the first code at or above
    the target; the nearer of it and the code below is taken.
    """
    middle = vdd() / 2
    measured = {32: ring_frequency(32, middle)}
    low, high = (0, 31) if measured[32] >= TARGET_HZ else (33, 63)
    while low < high:
        band = (low + high) // 2
        measured[band] = ring_frequency(band, middle)
        if measured[band] < TARGET_HZ:
            low = band + 1
        else:
            high = band
    if low not in measured:
        measured[low] = ring_frequency(low, middle)
    below = low - 1
    if below >= 0 and below not in measured:
        measured[below] = ring_frequency(below, middle)
    band = min((code for code in (low, below) if code >= 0), key=lambda code: abs(measured[code] - TARGET_HZ))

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
    if not frequencies[0] < TARGET_HZ < frequencies[-1]:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e6:.1f} MHz inside the window")
    vctrl = float(numpy.interp(TARGET_HZ, frequencies, controls))
    near = numpy.argsort(numpy.abs(controls - vctrl))[:2]
    kvco = float(numpy.diff(frequencies[sorted(near)])[0] / numpy.diff(controls[sorted(near)])[0])
    return band, vctrl, kvco, (controls, frequencies)


# RUNS

def core_run(band, vctrl, nzero, ref_lead, pump_after, ref_count, ref_shift, span, ratio, options=()):
    """The whole core from the preset with the reference aligned in the run to the third
    feedback edge; the first reference edge and the pump's enable as placed."""
    stop = RING_START + ALIGN_BOUND + span
    lines = includes() + [band_bits(band), parameters(
        vctrl_start=vctrl, nzero_start=nzero, ring_on=RING_START, ref_lead=ref_lead, pump_after=pump_after,
        modulus=round(ratio), ref_count=ref_count, ref_shift=ref_shift, span=span, tstop=stop)] + list(options)
    output = ngspice("loop_core", "core.inc", lines, "core.log")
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
    return output, reference, printed(output, "pump_on"), feedback[2] - earlier[-1]


def settle(fit, vctrl, delay):
    """Behavioural oscillator and divider: find the first feedback edge, then settle from the phase error."""
    controls, frequencies = fit
    oscillator = (".model oscillator d_osc cntl_array=[" + " ".join(f"{v:.5g}" for v in controls) + "] freq_array=["
                  + " ".join(f"{f:.6g}" for f in frequencies) + "] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p")
    settle_image()

    def run(ref_first, stop):
        lines = includes(core=False) + [oscillator, parameters(vctrl_start=vctrl, ref_first=ref_first,
                                                                divider_delay=delay, tstop=stop)]
        return ngspice("loop_settle", "settle.inc", lines, "settle.log")

    run(1.0, FIRST_EDGE_STOP)
    first = edges_of(folder() / "settle.txt", "v(fb_clk)", after=RESET_TIME)
    if len(first) == 0:
        raise BenchError("the fitted divider gave no edge")
    run(first[0] - PHASE_ERROR, SETTLE_TIME)
    waves, log = folder() / "settle.txt", folder() / "settle_modulus.log"
    columns = lockcheck.read_wrdata(waves, ["time", "v(ref_clk)", "v(vctrl)", "v(xlpf.nzero)"])
    if columns["time"][-1] < 0.999 * SETTLE_TIME:
        raise BenchError(f"the settling run stopped at {columns['time'][-1] * 1e6:.3f} us")
    trace, result = lockcheck.measure(waves, log, LATENCY, LOCK_BOUND, HOLD_CYCLES, RESET_TIME, PRIMING)
    with open(folder() / "lock.csv", "w") as table:
        table.write(step_compare.SETTLE_HEADER + "\n")
        for edge, error, residual in zip(trace["time"], trace["phase_error"], trace["residual"]):
            table.write(f"{edge:.6e},{error:.6e},{error - residual:.6e}\n")

    # operating point just ahead of the last reference edge, with the pump idle
    references = lockcheck.rising_edges(columns["time"], columns["v(ref_clk)"], vdd() / 2)
    quiet = references[-1] - 0.5e-9
    state = {name: float(numpy.interp(quiet, columns["time"], columns[name])) for name in ("v(vctrl)", "v(xlpf.nzero)")}
    moduli, _ = lockcheck.read_modulus_log(log)
    if len(moduli) > 600:
        raise BenchError(f"the settling run logged {len(moduli)} cycles, past the triangle's first half")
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
    trace, result = lockcheck.measure(folder() / "check.txt", folder() / "check_modulus.log", LATENCY,
                                      10 * REF_PERIOD, 3, RESET_TIME, PRIMING)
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


def model_step(band, vctrl, fit, delay, vco_period):
    """The model's step run from the loop bench's band, vctrl and fit, against lock.csv.

    Pump, overlap, filter and divider delay come from the model bench's decks at this
    corner. None while the model has no step run.
    """
    if not (ROOT / "model/run_model.py").is_file():
        return None
    sys.path.insert(0, str(ROOT / "model"))
    import run_model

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
        run_model.step_run(table, folder(), band, vctrl, ratio=RATIO, phase_ns=PHASE_ERROR * 1e9,
                           run_us=SETTLE_TIME * 1e6 + 0.1)
    except run_model.ModelError as error:
        raise BenchError(f"model step run: {error}") from None
    return step_compare.compare(step_compare.read_settle(folder() / "lock.csv"),
                                step_compare.read_model(folder() / "step_cycles.txt", vco_period))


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
    core_run(band, vctrl, vctrl, PHASE_ERROR, -1e-9, 1, 0.0, SETTLE_TIME, RATIO)
    _, result = lockcheck.measure(folder() / "core.txt", folder() / "core_modulus.log", LATENCY, LOCK_BOUND,
                                  HOLD_CYCLES, RESET_TIME, PRIMING)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


# TOLERANCE CHECK
# The check runs at the default tolerances in CI. This one-off run repeats it at the pump's
# tolerances from the same settled state, both in parallel in their own folders.
TOLERANCES = {"default": [], "pump": [".options chgtol=1e-18 reltol=1e-4"]}


def check_verdict(count_errors, judged, wrong):
    return int(count_errors == 0 and all(judged[sign] >= 3 and wrong[sign] == 0 for sign in judged))


def check_from(state_path, tolerance):
    state = json.loads(Path(state_path).read_text())
    try:
        count_errors, judged, wrong, power, core_delay = check(state["band"], state["vctrl"], state["nzero"],
                                                               state["ratio"], TOLERANCES[tolerance])
    except (BenchError, lockcheck.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")
    print(f"count_errors = {count_errors}")
    for sign in ("lead", "lag"):
        print(f"judged_{sign} = {judged[sign]}")
        print(f"wrong_{sign} = {wrong[sign]}")
    print(f"core_divider_delay_ps = {core_delay * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"verdict = {check_verdict(count_errors, judged, wrong)}")
    cpu = os.times()
    print(f"cpu_s = {cpu.children_user + cpu.children_system + cpu.user + cpu.system:.1f}")


def tolerance_check():
    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    print(f"commit = {commit}{' with local changes' if dirty else ''}")
    print(f"corner = {os.environ['SIGNOFF_CORNER']}")
    print(f"run_folder = {folder()}", flush=True)
    try:
        band, vctrl, _, fit = preset()
        delay = divider_delay()
        settled, vctrl_settled, nzero_settled, ratio = settle(fit, vctrl, delay)
    except (BenchError, lockcheck.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")
    print(f"band = {band}")
    print(f"vctrl_preset = {vctrl:.4f}")
    print(f"vctrl_settled = {vctrl_settled:.4f}")
    print(f"nzero_settled = {nzero_settled:.4f}")
    for name, value in settled.items():
        if value == value:
            print(f"settle_{name} = {value:.6g}")
    print(f"check_ratio = {ratio:.6f}", flush=True)
    state = folder() / "settled.json"
    state.write_text(json.dumps({"band": band, "vctrl": vctrl_settled, "nzero": nzero_settled, "ratio": ratio}))

    runs = {}
    for tolerance in TOLERANCES:
        run_folder = folder() / f"check_{tolerance}"
        run_folder.mkdir(exist_ok=True)
        output = open(run_folder / "check.out", "w")
        runs[tolerance] = (subprocess.Popen(
            [sys.executable, str(Path(__file__).resolve()), "--check-from", str(state), "--tolerance", tolerance],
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


def main():
    arguments = sys.argv[1:]
    if "--check-from" in arguments:
        check_from(arguments[arguments.index("--check-from") + 1], arguments[arguments.index("--tolerance") + 1])
        return
    if "--check-tolerances" in arguments:
        corner = arguments[arguments.index("--corner") + 1] if "--corner" in arguments else "tt"
        standalone(corner, [], f"{corner}-tolerances")
        tolerance_check()
        return
    if "SIGNOFF_NETLIST" not in os.environ:
        arguments = sys.argv[1:]
        corner = arguments[arguments.index("--corner") + 1] if "--corner" in arguments else "tt"
        behavioural = []
        if "--behavioural" in arguments:
            listed = arguments[arguments.index("--behavioural") + 1]
            behavioural = list(BLOCKS) if listed == "all" else listed.split(",")
        standalone(corner, behavioural)
        if behavioural:
            try:
                behavioural_loop()
            except (BenchError, lockcheck.MeasurementError) as error:
                sys.exit(f"loop bench: {error}")
            return
    started = time.time()
    try:
        band, vctrl, kvco, fit = preset()
        delay = divider_delay()
        settled, vctrl_settled, nzero_settled, ratio = settle(fit, vctrl, delay)
        count_errors, judged, wrong, power, core_delay = check(band, vctrl_settled, nzero_settled, ratio)
    except (BenchError, lockcheck.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")

    signs = all(judged[sign] >= 3 and wrong[sign] == 0 for sign in judged)
    locked = int(settled["locked"] and count_errors == 0 and signs)
    print(f"band = {band}")
    print(f"vctrl_preset = {vctrl:.4f}")
    print(f"vctrl_settled = {vctrl_settled:.4f}")
    print(f"kvco_per_f = {kvco / TARGET_HZ:.4f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    print(f"core_divider_delay_ps = {core_delay * 1e12:.1f}")
    for name, value in settled.items():
        if value == value:
            print(f"settle_{name} = {value:.6g}")
    print(f"check_ratio = {ratio:.6f}")
    print(f"check_count_errors = {count_errors}")
    for sign in ("lead", "lag"):
        print(f"check_judged_{sign} = {judged[sign]}")
        print(f"check_wrong_{sign} = {wrong[sign]}")
    print(f"locked = {locked}")
    print(f"power_mw = {power * 1e3:.4f}", flush=True)

    # MODEL COMPARISON
    try:
        compared = model_step(band, vctrl, fit, delay, settled["vco_period_ps"] * 1e-12)
    except (BenchError, step_compare.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")
    if compared is None:
        print("loop bench: the model has no step run yet, so step_error_pct is not printed", file=sys.stderr)
    else:
        print(step_compare.report(*compared))
    cpu = os.times()
    print(f"cpu_s = {cpu.children_user + cpu.children_system + cpu.user + cpu.system:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()

"""Period jitter at 1.0 GHz by source, an estimate from simulated sensitivities and device noise."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

import measure_blocks

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

REF_HZ = 50e6
RATIO = 20
TARGET_HZ = 1.0e9
CELLS = ("bias", "pfd", "cp", "lpf", "vwin", "ring", "buffer", "sensor", "div23_tspc", "div23")
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", "tt", 1.2, 25),
    "ss": ("ss", "wcs", "wcs", "wcs", "ss", 1.14, 125),
    "ff": ("ff", "bcs", "bcs", "bcs", "ff", 1.26, -40),
}

# RING SEARCH
SEARCH_STEPS = 50                     # steps a 1.0 GHz cycle, for frequency
SEARCH_TIME = 18e-9                   # four cycles of the slowest band (0.27 GHz at ss, extracted) after the skip
SEARCH_SKIP = 3e-9                    # left out while the mirrors settle
TABLE_AGREEMENT = 0.01                # the ring table's frequency against the run at vdd/2

# CHARGE KICKS
KICK_STEPS = 200                      # steps a cycle for jitter
KICKS = 24
KICK_SPACING = 5                      # cycles from one kick to the next
KICK_SETTLE = 2                       # cycles after a kick before its phase is read
KICK_CHARGE = 4e-15                   # about 3 % of a stage node's swing charge
WARM_CYCLES = 4
BASE_CYCLES = 4
SEED = 20261
STEP_CURRENT = 2e-6                   # about 1 % of the diode current on pvco
STEP_CYCLES = 8

# FROZEN POINTS
FROZEN_POINTS = 12
HELD = ("s1", "s2", "s3", "sp", "sg")

# BUFFER PATH
# Nodes from ring_out to clk_out, each crossing in turn on the way to a rising clk_out edge.
PATH = {"ring_out": "ring_out", "n1": "xbuffer.n1", "clk_int": "xbuffer.clk_int", "net3": "xbuffer.xgate.net3",
        "gated": "xbuffer.gated", "gated_n": "xbuffer.gated_n", "held": "xbuffer.held", "coarse": "xbuffer.coarse",
        "coarse_n": "xbuffer.coarse_n", "slow": "xbuffer.slow",
        "rise": "xbuffer.rise", "pre_out": "xbuffer.pre_out", "clk_out": "clk_out"}
# The random currents are 10 times the buffer's noise, so that their jitter stands well above
# the edge interpolation error (0.05 ps at 100 steps a cycle). Gains of 3, 10 and 30 gave the
# same scaled jitter within 10 %.
BUFFER_NOISE_GAIN = 10
BUFFER_STEPS = 100
# A random value held for every time step put a breakpoint at each step and made the run
# 4.5 times slower, so each value is held for two steps (20 ps, within 1 dB of flat to 10 GHz).
BUFFER_HOLD_STEPS = 2
BUFFER_CYCLES = 32

# LOOP
# The reference's own phase noise is not simulated. A white floor of -150 dBc/Hz at 50 MHz
# is taken for it and for its kit buffer together.
REFERENCE_FLOOR_DBC = -150.0
BUDGET_KVCO_PER_F = 0.45              # the modulator's line is budgeted at this gain
LOWEST_HZ = 1e3                       # the weight 4 sin^2 makes the band below negligible
GRID_POINTS = 20001


class BudgetError(Exception):
    pass


# RUN FOLDER

def corner_files(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(
        f".include {header}\n.include {netlist}\n.include {STDCELLS}\n")
    init = ["set num_threads=1", "set ng_nomodcheck", f"set rndseed={SEED}"]
    init += [f"osdi {OSDI / model}" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def ngspice(folder, deck, point_name, point_text, outputs=()):
    """Copy a deck from benches/, write its point file beside it and run it in the folder."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    (folder / point_name).write_text(point_text)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{deck}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BudgetError(f"ngspice failed on {deck}; see {folder / (deck + '.log')}")
    return log


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)", output, re.MULTILINE)
    if not found:
        raise BudgetError(f"the run printed no {name}")
    return float(found[-1])


def read_raw(path):
    """Vectors of an ASCII rawfile of one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values = lines.index("Values:") + 1
        numbers = []
        for line in lines[values:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
        table = numpy.array(numbers).reshape(points, count)
    except (StopIteration, ValueError, IndexError) as error:
        raise BudgetError(f"{path} is not a readable rawfile: {error}") from error
    if not numpy.all(numpy.isfinite(table)):
        raise BudgetError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = numpy.array([line.split() for line in handle if line.strip()], dtype=float)
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing or table.ndim != 2 or len(table) < 2 or table.shape[1] != len(header):
        raise BudgetError(f"{path} lacks {missing or 'rows'} or has rows of another length")
    if not numpy.all(numpy.isfinite(table)):
        raise BudgetError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


def device_spectra(raw, prefixes):
    """Noise of each whole device under the given instance prefixes, from a noise1 rawfile."""
    names = {name for name in raw if re.match(r"onoise_\w\.\S+\.[^.]+$", name)}
    wholes = set()
    for name in names:
        head, tail = name.rsplit(".", 1)
        parts = tail.split("_")
        wholes.update(f"{head}.{'_'.join(parts[:cut])}" for cut in range(1, len(parts)))
    totals = {}
    for name in names & wholes:
        device = name.split(".", 1)[1].rsplit(".", 1)[0]
        if device.startswith(prefixes):
            totals[device] = raw[name]
    if not totals:
        raise BudgetError(f"no device noise under {prefixes} in the rawfile")
    return totals


# EDGES

def crossings(time_s, values, level, rising):
    sign = 1 if rising else -1
    above = sign * (values - level) > 0
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def waves(folder):
    columns = ["time", "v(xring.n1)", "v(xring.n2)", "v(xring.n3)", "v(xring.pvco)", "v(xring.ngate)"]
    columns += [f"v({node})" for node in PATH.values()]
    return read_columns(folder / "ring_waves.txt", columns)


# RING

def band_levels(band, supply):
    return "\n".join(f".param b{bit}={supply if (band >> bit) & 1 else 0}" for bit in range(6))


def quiet_sources(ring=True, buffer=True):
    lines = []
    if ring:
        lines += [f"Ikick{node} 0 xring.n{node} 0" for node in (1, 2, 3)]
        lines += ["Istep_pvco 0 xring.pvco 0", "Istep_ngate 0 xring.ngate 0"]
    if buffer:
        lines += [f"Ibuf_{name} 0 {node} 0" for name, node in PATH.items() if name != "ring_out"]
    return "\n".join(lines)


def ring_point(band, vctrl, supply, period, cycles, steps, sources=None, gate=False):
    return f"""{band_levels(band, supply)}
.param gate={supply if gate else 0}
.param vctl={vctrl:.6f}
.param tstep={period / steps:.6e}
.param tstop={cycles * period:.6e}
{quiet_sources() if sources is None else sources}
"""


def ring_frequency(folder, band, vctrl, supply, gate=False):
    period = 1 / TARGET_HZ
    ngspice(folder, "noise_ring.sp", "ring_point.spice",
            ring_point(band, vctrl, supply, period, SEARCH_TIME / period, SEARCH_STEPS, gate=gate), ["ring_waves.txt"])
    data = waves(folder)
    edges = crossings(data["time"], data["v(ring_out)"], supply / 2, True)
    edges = edges[edges > SEARCH_SKIP]
    if len(edges) < 4:
        raise BudgetError(f"the ring gave {len(edges)} edges at band {band}, vctrl {vctrl:.3f}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def table_band(table, supply):
    """Band nearest 1.0 GHz at vdd/2 in the ring table that the model bench measured, and its frequency there."""
    levels, frequencies = (numpy.asarray(values, dtype=float) for values in table)
    at_middle = numpy.array([numpy.interp(supply / 2, levels, row) for row in frequencies])
    band = int(numpy.argmin(numpy.abs(at_middle - TARGET_HZ)))
    return band, float(at_middle[band])


def bisect_bands(folder, supply):
    """Frequency at vdd/2 of the bands that a bisection for 1.0 GHz visits in each half of the code."""
    measured = {}
    for low, high in ((32, 63), (0, 31)):
        while low < high:
            band = (low + high) // 2
            measured[band] = ring_frequency(folder, band, supply / 2, supply)
            if measured[band] < TARGET_HZ:
                low = band + 1
            else:
                high = band
        if low not in measured:
            measured[low] = ring_frequency(folder, low, supply / 2, supply)
    return measured


def search(folder, supply, table=None):
    """Band nearest 1.0 GHz at vdd/2, then vctrl by secant steps.

    With the model bench's ring table the band comes from the table and one run confirms it;
    without it, a bisection in each half of the code finds it. The vctrl steps run with the
    output gate open, so the last run's waves hold the buffer's path as in lock.
    """
    middle = supply / 2
    if table is None:
        measured = bisect_bands(folder, supply)
    else:
        band, expected = table_band(table, supply)
        measured = {band: ring_frequency(folder, band, middle, supply)}
        if abs(measured[band] / expected - 1) > TABLE_AGREEMENT:
            raise BudgetError(f"band {band} runs at {measured[band] / 1e9:.4f} GHz at vdd/2, "
                              f"the ring table gives {expected / 1e9:.4f} GHz")
    band = min(measured, key=lambda code: abs(measured[code] - TARGET_HZ))

    points = [(middle, measured[band])]
    other = middle + (0.05 if measured[band] < TARGET_HZ else -0.05)
    points.append((other, ring_frequency(folder, band, other, supply, gate=True)))
    for _ in range(3):
        (v_a, f_a), (v_b, f_b) = points[-2], points[-1]
        if f_b == f_a:
            raise BudgetError(f"the ring does not tune at band {band}")
        vctrl = v_b + (TARGET_HZ - f_b) * (v_b - v_a) / (f_b - f_a)
        vctrl = min(max(vctrl, supply / 3), 2 * supply / 3)
        points.append((vctrl, ring_frequency(folder, band, vctrl, supply, gate=True)))
        if abs(points[-1][1] / TARGET_HZ - 1) < 2e-3:
            break
    # The last steps are too close for a slope, so Kvco is the fit over every point, about 50 mV.
    controls, frequencies = numpy.array(points).T
    kvco = numpy.polyfit(controls, frequencies, 1)[0]
    if abs(frequencies[-1] / TARGET_HZ - 1) > 0.01 or kvco <= 0:
        raise BudgetError(f"no vctrl within the window gives 1.0 GHz at band {band}: {points}")
    return band, float(controls[-1]), float(frequencies[-1]), float(kvco)


def kick_plan(period):
    """Kick times and nodes, each kick a stratified, seeded phase step further on."""
    random = numpy.random.default_rng(SEED)
    start = (WARM_CYCLES + BASE_CYCLES) * period
    offsets = (numpy.arange(KICKS) + random.uniform(0, 1, KICKS)) / KICKS
    times = start + numpy.arange(KICKS) * KICK_SPACING * period + offsets * period
    nodes = numpy.arange(KICKS) % 3 + 1
    return times, nodes


def kick_sources(period, times, nodes):
    step = period / KICK_STEPS
    height = KICK_CHARGE / (3 * step)                # rise, two flat steps and fall
    lines = []
    for node in (1, 2, 3):
        pwl = ["0 0"]
        for moment in times[nodes == node]:
            pwl += [f"{moment:.6e} 0", f"{moment + step:.6e} {height:.6e}",
                    f"{moment + 3 * step:.6e} {height:.6e}", f"{moment + 4 * step:.6e} 0"]
        lines.append(f"Ikick{node} 0 xring.n{node} pwl({' '.join(pwl)})")
    steps_at = times[-1] + KICK_SPACING * period
    pvco_end = steps_at + STEP_CYCLES * period
    ngate_end = pvco_end + STEP_CYCLES * period
    ramp = 2 * step
    lines.append(f"Istep_pvco 0 xring.pvco pwl(0 0 {steps_at:.6e} 0 {steps_at + ramp:.6e} {STEP_CURRENT} "
                 f"{pvco_end:.6e} {STEP_CURRENT} {pvco_end + ramp:.6e} 0)")
    lines.append(f"Istep_ngate 0 xring.ngate pwl(0 0 {pvco_end:.6e} 0 {pvco_end + ramp:.6e} {STEP_CURRENT} "
                 f"{ngate_end:.6e} {STEP_CURRENT} {ngate_end + ramp:.6e} 0)")
    return "\n".join(lines), (steps_at, pvco_end, ngate_end)


def fit_segments(rises, falls, windows):
    """Common period, rise-to-fall offset and one phase offset for each (start, stop) window."""
    rows, targets = [], []
    for kind, edges in ((0, rises), (1, falls)):
        for edge in edges:
            inside = [number for number, (start, stop) in enumerate(windows) if start < edge < stop]
            if not inside:
                continue
            count = numpy.searchsorted(rises, edge + 1e-15) - 1
            row = numpy.zeros(2 + len(windows))
            row[0] = count
            row[1] = kind
            row[2 + inside[0]] = 1
            rows.append(row)
            targets.append(edge)
    rows = numpy.array(rows)
    if len(rows) == 0 or numpy.any(rows[:, 2:].sum(axis=0) < 3):
        raise BudgetError("a window between kicks holds fewer than three edges")
    solution, _, rank, _ = numpy.linalg.lstsq(rows, numpy.array(targets), rcond=None)
    if rank < rows.shape[1]:
        raise BudgetError("the edge fit is singular")
    residual = rows @ solution - numpy.array(targets)
    return solution[0], solution[1], solution[2:], float(numpy.sqrt(numpy.mean(residual**2)))


def phase_steps(rises, falls, windows):
    """Period and the phase step (rad) from each window to the next; edges that come earlier
    give a positive step."""
    period, _, offsets, residual = fit_segments(rises, falls, windows)
    return period, -2 * math.pi * numpy.diff(offsets) / period, residual


def local_period(rises, start, stop):
    inside = rises[(rises > start) & (rises < stop)]
    if len(inside) < 4:
        raise BudgetError(f"fewer than four edges between {start:.3e} and {stop:.3e} s")
    count = numpy.arange(len(inside))
    return numpy.polyfit(count, inside, 1)[0]


def phase_of(moment, origin, period):
    return ((moment - origin) / period) % 1.0


def isf_run(folder, band, vctrl, supply, period):
    """Phase step per charge at each kick, tuning by current on pvco and ngate, and the cycle's points."""
    times, nodes = kick_plan(period)
    sources, (steps_at, pvco_end, ngate_end) = kick_sources(period, times, nodes)
    stop = ngate_end + period
    ngspice(folder, "noise_ring.sp", "ring_point.spice",
            ring_point(band, vctrl, supply, period, stop / period, KICK_STEPS, sources), ["ring_waves.txt"])
    data = waves(folder)
    level = supply / 2
    rises = crossings(data["time"], data["v(ring_out)"], level, True)
    falls = crossings(data["time"], data["v(ring_out)"], level, False)
    gaps = numpy.diff(rises[rises > WARM_CYCLES * period])
    if len(gaps) == 0 or gaps.max() > 1.5 * numpy.median(gaps) or gaps.min() < 0.5 * numpy.median(gaps):
        raise BudgetError("the ring missed or doubled an edge during the kicks")

    # PHASE STEPS
    centres = times + 2 * period / KICK_STEPS
    windows = [(WARM_CYCLES * period, times[0])]
    windows += [(centres[index] + KICK_SETTLE * period, (times[index + 1] if index + 1 < KICKS else steps_at))
                for index in range(KICKS)]
    fitted, shifts, residual = phase_steps(rises, falls, windows)
    gamma = shifts / KICK_CHARGE

    # NODE PHASES
    # Each node's own phase starts at its rising crossing in the clean cycle before the kicks.
    clean = rises[(rises > windows[0][0]) & (rises < times[0] - period)]
    if len(clean) < 2:
        raise BudgetError("no clean cycle before the first kick")
    origin = clean[-2]
    node_origin = {}
    for node in (1, 2, 3):
        node_rises = crossings(data["time"], data[f"v(xring.n{node})"], level, True)
        node_origin[node] = node_rises[node_rises > origin][0]
    kick_phase = numpy.array([phase_of(centre, node_origin[node], fitted) for centre, node in zip(centres, nodes)])

    # TUNING BY BIAS CURRENT
    pvco = local_period(rises, steps_at + 2 * period, pvco_end)
    ngate = local_period(rises, pvco_end + 2 * period, ngate_end)
    tuning = {"pvco": (1 / pvco - 1 / fitted) / STEP_CURRENT, "ngate": (1 / ngate - 1 / fitted) / STEP_CURRENT}

    # FROZEN POINTS
    moments = origin + numpy.arange(FROZEN_POINTS) / FROZEN_POINTS * fitted
    held = {name: numpy.interp(moments, data["time"], data[f"v(xring.{name})"])
            for name in ("n1", "n2", "n3", "pvco", "ngate")}
    frozen_phase = {node: phase_of(moments, node_origin[node], fitted) for node in (1, 2, 3)}
    return {"frequency": 1 / fitted, "phase": kick_phase, "gamma": gamma, "nodes": nodes, "residual": residual,
            "tuning": tuning, "held": held, "frozen_phase": frozen_phase}


def buffer_run(folder, band, vctrl, supply, period, white):
    """Period jitter that the buffer adds, from a run with random currents on its path alone.

    Each node keeps its mid-swing noise level over the whole cycle. Only noise near a crossing
    moves an edge, and a node at a rail is quieter, so this leans high.
    """
    hold = BUFFER_HOLD_STEPS * period / BUFFER_STEPS
    sources = quiet_sources(buffer=False) + "\n" + buffer_sources(white, hold)
    ngspice(folder, "noise_ring.sp", "ring_point.spice",
            ring_point(band, vctrl, supply, period, WARM_CYCLES + BUFFER_CYCLES, BUFFER_STEPS, sources, gate=True),
            ["ring_waves.txt"])
    data = waves(folder)
    level = supply / 2
    inputs = crossings(data["time"], data["v(ring_out)"], level, True)
    outputs = crossings(data["time"], data["v(clk_out)"], level, True)
    return buffer_period_jitter(buffer_delays(inputs, outputs[outputs > WARM_CYCLES * period], period))


def buffer_period_jitter(delays):
    """rms change of the buffer delay from one period to the next, scaled back to the buffer's own noise."""
    return float(numpy.std(numpy.diff(delays))) / BUFFER_NOISE_GAIN


def buffer_delays(inputs, outputs, period):
    """Delay from rising ring_out edges to rising clk_out edges, paired edge by edge from the first.

    The buffer's delay is near a whole period at 1.0 GHz, so the first output is paired with the
    last input a quarter period or more ahead of it, which keeps the jitter off the boundary.
    """
    if len(outputs) < 10:
        raise BudgetError(f"clk_out gave {len(outputs)} rising edges")
    first = numpy.searchsorted(inputs, outputs[0] - period / 4) - 1
    if first < 0 or first + len(outputs) > len(inputs):
        raise BudgetError("the clk_out edges have no ring_out edges of their own")
    delays = outputs - inputs[first:first + len(outputs)]
    if numpy.any(delays <= 0) or numpy.any(delays > 2 * period) or numpy.ptp(delays) > period / 4:
        raise BudgetError("clk_out lost or gained an edge against ring_out")
    return delays


def path_crossings(data, supply):
    """Path voltages at each node's mid-swing crossing on the way to one rising clk_out edge."""
    level = supply / 2
    moment = crossings(data["time"], data["v(ring_out)"], level, True)[-3]
    points = {}
    for order, (name, node) in enumerate(PATH.items()):
        found = crossings(data["time"], data[f"v({node})"], level, order % 2 == 0)
        later = found[found >= moment]
        if len(later) == 0:
            raise BudgetError(f"{name} does not cross after the previous path node")
        moment = later[0]
        points[name] = {other: float(numpy.interp(moment, data["time"], data[f"v({held})"]))
                        for other, held in PATH.items()}
    return points


def buffer_noise(folder, points):
    """White noise current (A^2/Hz) into each path node at its crossing, from the frozen buffer."""
    white = {}
    for name, voltages in points.items():
        if name == "ring_out":
            continue
        text = "".join(f".param v_{other}={value:.6f}\n" for other, value in voltages.items())
        text += f"Hsense sense 0 Vh_{name} 1\n"
        ngspice(folder, "noise_buffer_frozen.sp", "buffer_point.spice", text, ["buffer_noise.raw"])
        raw = read_raw(folder / "buffer_noise.raw")
        total = sum(device_spectra(raw, ("xbuffer.",)).values())
        white[name] = float(total.min())
    return white


def buffer_sources(white, hold):
    """Seeded random currents into the path nodes, each value held for hold seconds."""
    lines = []
    for name, level in white.items():
        sigma = BUFFER_NOISE_GAIN * math.sqrt(level / (2 * hold))
        lines.append(f"Ibuf_{name} 0 {PATH[name]} trrandom(2 {hold:.6e} 0 {sigma:.6e} 0)")
    return "\n".join(lines)


def isf_at(phases, kick_phase, gamma):
    """Periodic linear interpolation of the pooled stage ISF (rad per coulomb)."""
    order = numpy.argsort(kick_phase)
    x = numpy.concatenate([kick_phase[order] - 1, kick_phase[order], kick_phase[order] + 1])
    y = numpy.tile(gamma[order], 3)
    return numpy.interp(phases, x, y)


def frozen_noise(folder, band, vctrl, supply, held):
    """Per-device noise current spectra into each held node at each frozen point (A^2/Hz)."""
    points = []
    for index in range(FROZEN_POINTS):
        text = band_levels(band, supply) + f"\n.param vctl={vctrl:.6f}\n"
        text += "".join(f".param v{node}={held['n' + str(node)][index]:.6f}\n" for node in (1, 2, 3))
        text += f".param vp={held['pvco'][index]:.6f}\n.param vg={held['ngate'][index]:.6f}\n"
        ngspice(folder, "noise_ring_frozen.sp", "frozen_point.spice", text, [f"frozen_{name}.raw" for name in HELD])
        spectra = {}
        for name in HELD:
            raw = read_raw(folder / f"frozen_{name}.raw")
            spectra[name] = device_spectra(raw, ("xring.", "xbias."))
            spectra["frequency"] = raw["frequency"]
        points.append(spectra)
    return points


def split_flicker(spectra):
    """White floor and the excess above it, for spectra along the last axis."""
    white = spectra.min(axis=-1, keepdims=True)
    return white, numpy.clip(spectra - white, 0, None)


def onto_grid(frequency, source_frequency, values):
    """Log-log interpolation of a noise spectrum, its excess falling as 1/f past the last point."""
    white, excess = split_flicker(values)
    floor = 1e-60
    shaped = numpy.exp(numpy.interp(numpy.log(frequency), numpy.log(source_frequency), numpy.log(excess + floor)))
    beyond = frequency > source_frequency[-1]
    shaped[beyond] *= source_frequency[-1] / frequency[beyond]
    return white[0] + shaped


def ring_spectrum(frequency, isf, points):
    """Free-running one-sided phase noise of the ring (rad^2/Hz) by the impulse sensitivity method."""
    noise_frequency = points[0]["frequency"]

    # A stage device reaches only its own node, always with the same sign, so its flicker is
    # weighted by the signed mean of the ISF over the cycle and its white noise by the mean square.
    stage_white = 0.0
    stage_flicker = numpy.zeros_like(noise_frequency)
    for node in (1, 2, 3):
        name = f"s{node}"
        weight = isf_at(isf["frozen_phase"][node], isf["phase"], isf["gamma"])
        devices = set().union(*(point[name] for point in points))
        for device in devices:
            spectra = numpy.array([point[name].get(device, numpy.zeros_like(noise_frequency)) for point in points])
            white, excess = split_flicker(spectra)
            stage_white += numpy.mean(weight**2 * white[:, 0])
            stage_flicker += numpy.mean(weight[:, None] * numpy.sqrt(excess), axis=0) ** 2
    stage = onto_grid(frequency, noise_frequency, stage_white + stage_flicker) / (2 * math.pi * frequency) ** 2

    # Noise on pvco and ngate moves every stage together, so it is taken as tuning noise.
    lines = 0.0
    for name, key in (("sp", "pvco"), ("sg", "ngate")):
        total = numpy.mean([sum(point[name].values()) for point in points], axis=0)
        lines = lines + isf["tuning"][key] ** 2 * onto_grid(frequency, noise_frequency, total)
    return stage, lines / frequency**2


# PUMP AND FILTER

def pump_run(folder, vlock, params=None):
    """Overlap, currents, filter impedance and noise of the pump at the lock point.

    The model bench's pump measurement runs the same detector and pump transient at five vctrl
    points, so with its parameters the overlap (its median) and the currents (interpolated at
    vlock) come from there.
    """
    text = f".param vlock={vlock:.6f}\n"
    if params is None:
        log = ngspice(folder, "noise_pfd.sp", "pfd_point.spice", text)
        overlap, up, down = (printed(log, name) for name in ("overlap_s", "icp_up_a", "icp_dn_a"))
    else:
        overlap = float(params["pfd_overlap"])
        up = float(numpy.interp(vlock, params["cp_vctrl"], params["cp_up"]))
        down = float(numpy.interp(vlock, params["cp_vctrl"], params["cp_dn"]))
    ngspice(folder, "noise_pump.sp", "pump_point.spice", text, ["pump_z.txt", "pump_idle.raw", "pump_on.raw"])
    table = read_columns(folder / "pump_z.txt", ["frequency", "zre", "zim"])
    idle = read_raw(folder / "pump_idle.raw")
    on = read_raw(folder / "pump_on.raw")
    return {"overlap": overlap, "icp": (up + down) / 2, "icp_up": up, "icp_dn": down,
            "z_frequency": table["frequency"], "z": table["zre"] + 1j * table["zim"],
            "noise_frequency": idle["frequency"],
            "pump_idle": sum(device_spectra(idle, ("xcp.", "xbias.")).values()),
            "pump_on": sum(device_spectra(on, ("xcp.", "xbias.")).values()),
            "filter": sum(device_spectra(idle, ("xlpf.",)).values())}


def pump_current_noise(frequency, pump):
    """Noise current into vctrl (A^2/Hz): the sources only while both are steered there."""
    duty = pump["overlap"] * REF_HZ
    white, excess = split_flicker(pump["pump_on"])
    gated = duty * white + duty**2 * excess
    total = gated + (1 - duty) * pump["pump_idle"] + pump["filter"]
    return onto_grid(frequency, pump["noise_frequency"], total)


# LOOP

def impedance(frequency, pump):
    """Filter impedance seen by the pump, interpolated in magnitude and phase over log f."""
    log_f = numpy.log(pump["z_frequency"])
    magnitude = numpy.interp(numpy.log(frequency), log_f, numpy.log(numpy.abs(pump["z"])))
    angle = numpy.interp(numpy.log(frequency), log_f, numpy.unwrap(numpy.angle(pump["z"])))
    return numpy.exp(magnitude + 1j * angle)


def open_loop(frequency, icp, kvco, z):
    s = 2j * math.pi * frequency
    return icp * kvco * z * numpy.exp(-s / (2 * REF_HZ)) / (RATIO * s)


def modulator_spectrum(frequency, icp, kvco, pump, f0):
    """MASH 1-1-1 quantization at the output (rad^2/Hz, one-sided), with its images above fref/2.

    The pump turns the phase error into one charge a reference cycle, so the charge sequence's
    spectrum repeats every fref and reaches vctrl beyond fref / 2 as ripple.
    """
    alias = numpy.abs(frequency - REF_HZ * numpy.round(frequency / REF_HZ))
    alias = numpy.maximum(alias, LOWEST_HZ)
    error = 1 / (1 + open_loop(alias, icp, kvco, impedance(alias, pump)))
    shaping = (2 * numpy.sin(math.pi * alias / REF_HZ)) ** 4
    charge = icp**2 / f0**2 * shaping / 12 * numpy.abs(error) ** 2
    to_phase = impedance(frequency, pump) * kvco / (1j * frequency)
    return 2 * REF_HZ * charge * numpy.abs(to_phase) ** 2


def period_jitter(frequency, spectrum, f0):
    """rms period jitter (s) of a one-sided phase noise spectrum, integrated up to f0/2."""
    frequency = numpy.asarray(frequency, dtype=float)
    spectrum = numpy.asarray(spectrum, dtype=float)
    if frequency.shape != spectrum.shape or frequency.size < 2:
        raise BudgetError("the spectrum and its frequencies differ in length or are empty")
    if not numpy.all(numpy.isfinite(spectrum)) or numpy.any(spectrum < 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise BudgetError("the spectrum is not finite and positive on a rising frequency grid")
    if frequency[-1] > f0 / 2 * (1 + 1e-9):
        raise BudgetError("the spectrum runs past f0 / 2")
    weighted = spectrum * 4 * numpy.sin(math.pi * frequency / f0) ** 2
    return math.sqrt(numpy.trapezoid(weighted, frequency)) / (2 * math.pi * f0)


# BUDGET

def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def budget(environment, params=None):
    """Figures of the budget at the corner of a signoff command bench's environment.

    params are the model bench's block parameters at the same corner. Their ring table spares
    the band search its bisection, and their pump table the detector's transient.
    """
    started = time.time()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not environment.get(key):
            raise BudgetError(f"{key} is not set")
    supply = float(environment["SIGNOFF_VDD"])
    folder = Path(environment["SIGNOFF_DIR"]) / "noise"
    corner_files(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])

    spent = {"start": cpu_seconds()}
    table = None if params is None else (params["ring_vctrl"], params["ring_band"])
    band, vctrl, measured, kvco = search(folder, supply, table)
    spent["search"] = cpu_seconds()
    path = path_crossings(waves(folder), supply)
    white = buffer_noise(folder, path)
    buffer_jitter = buffer_run(folder, band, vctrl, supply, 1 / measured, white)
    spent["buffer"] = cpu_seconds()
    isf = isf_run(folder, band, vctrl, supply, 1 / measured)
    spent["kicks"] = cpu_seconds()
    points = frozen_noise(folder, band, vctrl, supply, isf["held"])
    spent["frozen"] = cpu_seconds()
    pump = pump_run(folder, vctrl, params)
    spent["pump"] = cpu_seconds()

    f0 = TARGET_HZ
    frequency = numpy.geomspace(LOWEST_HZ, f0 / 2, GRID_POINTS)
    z = impedance(frequency, pump)
    gain = open_loop(frequency, pump["icp"], kvco, z)
    closed = gain / (1 + gain)
    error = 1 / (1 + gain)
    stage, lines = ring_spectrum(frequency, isf, points)
    free_running = stage + lines
    to_phase = z * kvco / (1j * frequency)
    reference_floor = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)
    sources = {
        "ring": free_running * numpy.abs(error) ** 2,
        "modulator": modulator_spectrum(frequency, pump["icp"], kvco, pump, f0),
        "pump_filter_ref": (pump_current_noise(frequency, pump) * numpy.abs(to_phase * error) ** 2
                            + RATIO**2 * reference_floor * numpy.abs(closed) ** 2),
    }
    jitter = {name: period_jitter(frequency, spectrum, f0) for name, spectrum in sources.items()}
    jitter["buffer"] = buffer_jitter
    modulator_at_budget = modulator_spectrum(frequency, pump["icp"], BUDGET_KVCO_PER_F * f0, pump, f0)
    total = math.sqrt(sum(value**2 for value in jitter.values()))

    crossing = numpy.nonzero(numpy.abs(gain) < 1)[0][0]
    weight = isf_at(numpy.linspace(0, 1, 1000, endpoint=False), isf["phase"], isf["gamma"])
    one_mhz = numpy.argmin(numpy.abs(frequency - 1e6))
    corner = environment.get("SIGNOFF_CORNER", "?")
    header = [f"generated by scripts/noise_budget.py: estimate from .noise, the ring's ISF and the MASH "
              f"quantization through the linear loop, extracted ring with the other blocks as schematics, "
              f"corner {corner}",
              f"period_jitter_ps = {total * 1e12:.3f}, of which jitter_buffer_ps = {buffer_jitter * 1e12:.3f} "
              f"from a transient and not in these spectra",
              "frequency_hz ring_free_running ring modulator pump_filter_ref total"]
    columns = numpy.column_stack([frequency, free_running] + list(sources.values()) + [sum(sources.values())])
    numpy.savetxt(folder / "phase_noise.txt", columns, fmt="%.6e", header="\n".join(header), comments="# ")

    print(f"estimate: period jitter at 1.0 GHz from .noise, the ring's ISF by charge kicks, the buffer under "
          f"random currents sized by .noise and the MASH quantization through the linear loop, extracted "
          f"ring with the other blocks as schematics, corner {corner}")
    phases = dict(zip(list(spent)[1:], numpy.diff(list(spent.values()))))
    return {
        "noise_band": band,
        "noise_vctrl": vctrl,
        "noise_ring_f_ghz": isf["frequency"] / 1e9,
        "noise_kvco_per_f": kvco / measured,
        "noise_icp_ua": pump["icp"] * 1e6,
        "noise_overlap_ns": pump["overlap"] * 1e9,
        "noise_crossover_mhz": frequency[crossing] / 1e6,
        "noise_phase_margin_deg": 180 + math.degrees(numpy.angle(gain[crossing])),
        "noise_isf_rms_rad_per_pc": float(numpy.sqrt(numpy.mean(weight**2))) * 1e-12,
        "noise_isf_dc_rad_per_pc": float(numpy.mean(weight)) * 1e-12,
        "noise_kick_residual_ps": isf["residual"] * 1e12,
        "ring_pn_1mhz_dbc": 10 * math.log10(free_running[one_mhz] / 2),
        "jitter_ring_ps": jitter["ring"] * 1e12,
        "jitter_modulator_ps": jitter["modulator"] * 1e12,
        "jitter_pump_filter_ref_ps": jitter["pump_filter_ref"] * 1e12,
        "jitter_buffer_ps": jitter["buffer"] * 1e12,
        "jitter_modulator_kvco_045_ps": period_jitter(frequency, modulator_at_budget, f0) * 1e12,
        "period_jitter_ps": total * 1e12,
        **{f"noise_cpu_{name}_s": value for name, value in phases.items()},
        "noise_cpu_s": cpu_seconds() - spent["start"],
        "noise_wall_s": time.time() - started,
    }


# STANDALONE RUN

def standalone(corner, folder):
    """Header and netlist for a run outside signoff, as signoff writes them for the corner."""
    if corner not in CORNERS:
        raise BudgetError(f"unknown corner {corner}")
    mos, res, cap, hbt, dio, supply, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}", f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{res}", f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}", f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".temp {temp}", f".param vdd={supply}", ""]))
    try:
        sources = [measure_blocks.cell_source(cell) for cell in CELLS]
    except measure_blocks.MeasureError as error:
        raise BudgetError(str(error)) from None
    (folder / "netlist.spice").write_text("".join(f".include {source}\n" for source in sources))
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "netlist.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(supply), "SIGNOFF_CORNER": corner,
            "SIGNOFF_TEMP": str(temp)}


def main(arguments):
    environment = dict(os.environ)
    try:
        if "SIGNOFF_NETLIST" not in environment:
            corner = arguments[arguments.index("--corner") + 1] if "--corner" in arguments else "ss"
            folder = Path(arguments[arguments.index("--folder") + 1]) if "--folder" in arguments else ROOT / "build/noise" / corner
            environment = standalone(corner, folder)
        figures = budget(environment)
    except (BudgetError, OSError) as error:
        sys.exit(f"noise budget: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

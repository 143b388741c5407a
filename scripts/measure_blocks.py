"""Block measurements on transistors at one corner, and the model's parameter file."""

import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("bias", "pfd", "cp", "lpf", "vwin", "ring", "buffer", "sensor", "div23_tspc", "div23")
DECKS = ("model_ring", "model_pump", "model_filter", "model_preset", "model_divider", "model_duty")
DIGEST_MARK = "# sources sha256"
CORNERS = {
    "tt": ("tt", "typ", 1.2, 25),
    "ss": ("ss", "wcs", 1.14, 125),
    "ff": ("ff", "bcs", 1.26, -40),
}

REF_PERIOD = 20e-9
CODES = 64
HALF = 32
RING_CODES = (0, 11, 21, 31, 32, 43, 53, 63)
RING_LEVELS = 5
DUTY_TRIMS = (0, 3, 6, 9, 12, 15)
DIVIDER_INPUT = 500e6                  # model_divider.sp
DIVIDER_MODULUS = 6
DUTY_TARGET = 1.0e9
RING_FIT_LIMIT = 1.5                   # %, worst fit error at a measured point
FILTER_FIT_LIMIT = 5.0                 # %, worst admittance error over 100 Hz to 10 MHz
PRESET_SETTLE = 0.2e-6                 # s after preset_en, C2's fast share of the step has settled
PRESET_SPAN = 3.0                      # time constants that the preset run must cover
PRESET_POINTS = 400
PRESET_FIT_LIMIT = 3.0                 # %, worst miss of the model's C1 node or vctrl, of the step
SPACED_KEYS = ("ring_vctrl", "cp_vctrl", "cp_up", "cp_dn", "duty_trim")
SCALAR_KEYS = ("vdd", "ref_period", "vwin_low", "vwin_high", "preset", "pfd_overlap",
               "lpf_r", "lpf_c1", "lpf_c2", "lpf_preset_tau", "divider_delay")


class MeasureError(Exception):
    pass


# RUN FOLDER

def prepare(folder):
    """Includes for the decks: the corner's header, the cells, the kit's library and the divider level."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    # The kit's library follows the cells for the drivers the decks add; its second copies
    # of cells already defined are ignored.
    (folder / "header.spice").write_text(f".include {header}\n")
    (folder / "netlist.spice").write_text(
        f".include {netlist}\n.include {STDCELLS}\n.include {ROOT / 'circuits/divider.spice'}\n")
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI / model}" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


# The ring is drawn: a run outside signoff takes its extracted netlist, as signoff does, which
# make layout writes.
EXTRACTED = {"ring": ROOT / "build/extracted/ring_fingers.spice"}


def cell_source(cell):
    """The netlist of a block for a run outside signoff: the extracted one for a drawn block."""
    path = EXTRACTED.get(cell, ROOT / "circuits" / f"{cell}.spice")
    if not path.exists():
        raise MeasureError(f"{path} is missing; make layout writes it")
    return path


def standalone(corner, folder):
    """Header and netlist of one corner for a run outside signoff."""
    if corner not in CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    process, extreme, supply, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text("\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{extreme}", f".lib {MODELS}/cornerCAP.lib cap_{extreme}",
        f".lib {MODELS}/cornerHBT.lib hbt_{extreme}", f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {temp}", f".param vdd={supply}", ""]))
    (folder / "cells.spice").write_text("".join(f".include {cell_source(cell)}\n" for cell in CELLS))
    os.environ.update(SIGNOFF_HEADER=str(folder / "corner.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(supply),
                      SIGNOFF_TEMP=str(temp))


# Measures that a deck's own search expects to miss now and then: it retries those readings with
# longer estimates, so ngspice's message for them is no failure. Any other error is.
MAY_FAIL = {"model_ring": ("t1", "best_end")}


def unexpected_error(name, output):
    """True if ngspice printed an error other than a measure that the deck may miss."""
    for line in output.splitlines():
        if not re.match(r"\s*error", line, re.IGNORECASE):
            continue
        missed = re.match(r"\s*Error: measure\s+(\S+)\s", line)
        if not (missed and missed.group(1) in MAY_FAIL.get(name, ())):
            return True
    return False


def run_deck(name, folder, params=None):
    """Copy benches/NAME.sp into the folder with its .param lines set, run it and check its sentinel."""
    if name not in DECKS:
        raise MeasureError(f"{name}.sp is not in DECKS, so the parameter table's digest would miss it")
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for key, value in (params or {}).items():
        text, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"{name}.sp has no single .param {key}")
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    if run.returncode != 0 or unexpected_error(name, output):
        raise MeasureError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    if f"{name.replace('_', ' ')}: done" not in output:
        raise MeasureError(f"{name}.sp ended without its sentinel; see {folder / (name + '.log')}")
    return output


def table(path, columns):
    """Numeric rows under a header line, each with exactly `columns` values."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for line in lines[1:]:
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name}: not a number in {line!r}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: bad row {line!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path.name} has no rows")
    return numpy.array(rows)


def keyed(path):
    """'name value' lines."""
    values = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for line in lines:
        fields = line.split()
        try:
            values[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: bad line {line!r}") from None
    return values


# RING

def fit_ring(rows):
    """Frequency table of all 64 codes from the measured codes of each half.

    The period grows with the bank units switched in (31 less the low five bits), linearly but
    for a slight bend from the switches' resistance, so each half at each level is a quadratic
    in the units, fitted through its measured codes.
    Returns the levels, the table (codes x levels) and the worst fit error in percent.
    """
    levels = numpy.unique(rows[:, 1])
    codes = numpy.unique(rows[:, 0]).astype(int)
    if len(levels) < 2 or len(rows) != len(levels) * len(codes):
        raise MeasureError(f"ring rows do not form a grid: {len(rows)} rows, {len(codes)} codes, {len(levels)} levels")
    frequencies = numpy.zeros((CODES, len(levels)))
    worst = 0.0
    units = HALF - 1 - (numpy.arange(CODES) % HALF)
    for half in (0, 1):
        measured = codes[(codes >= HALF) == bool(half)]
        if len(measured) < 4:
            raise MeasureError(f"ring half {half} has {len(measured)} codes, at least 4 are needed")
        for column, level in enumerate(levels):
            periods = []
            for code in measured:
                match = rows[(rows[:, 0] == code) & (rows[:, 1] == level)]
                if len(match) != 1 or match[0, 2] <= 0:
                    raise MeasureError(f"no single positive ring frequency at code {code}, {level} V")
                periods.append(1 / match[0, 2])
            periods = numpy.array(periods)
            curve = numpy.polyfit(HALF - 1 - measured % HALF, periods, 2)
            fitted = numpy.polyval(curve, HALF - 1 - measured % HALF)
            worst = max(worst, float(numpy.max(numpy.abs(fitted / periods - 1))) * 100)
            rows_of_half = slice(half * HALF, (half + 1) * HALF)
            frequencies[rows_of_half, column] = 1 / numpy.polyval(curve, units[rows_of_half])
    if numpy.any(frequencies <= 0) or numpy.any(numpy.diff(frequencies, axis=1) <= 0):
        raise MeasureError("the fitted ring table does not rise with vctrl")
    return levels, frequencies, worst


def measure_ring(folder):
    run_deck("model_ring", folder)
    rows = table(folder / "model_ring.txt", 3)
    found = sorted(set(int(code) for code in rows[:, 0]))
    if found != sorted(RING_CODES) or len(numpy.unique(rows[:, 1])) != RING_LEVELS:
        raise MeasureError(f"model_ring.txt holds codes {found} at {len(numpy.unique(rows[:, 1]))} levels")
    return fit_ring(rows)


def band_for(levels, frequencies, target):
    """Band and vctrl that put the ring nearest the target, vctrl nearest the middle."""
    middle = (levels[0] + levels[-1]) / 2
    best = None
    for code in range(CODES):
        if not frequencies[code, 0] <= target <= frequencies[code, -1]:
            continue
        vctrl = float(numpy.interp(target, frequencies[code], levels))
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (code, vctrl)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz")
    return best


# PUMP, FILTER, DIVIDER, DUTY

def measure_pump(folder):
    run_deck("model_pump", folder)
    return read_pump(folder / "model_pump.txt")


def read_pump(path):
    """vctrl points, up and down currents, and the overlap (median over the points)."""
    rows = table(path, 4)
    if len(rows) < 3 or numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise MeasureError("model_pump.txt needs at least three rising vctrl points")
    if numpy.any(rows[:, 1:] <= 0):
        raise MeasureError("a pump current or the overlap is not positive; up and down may be swapped")
    return rows[:, 0], rows[:, 1], rows[:, 2], float(numpy.median(rows[:, 3]))


def fit_filter(frequency, admittance):
    """R, C1 and C2 of Y = s C2 + s C1 / (1 + s R C1), by linear least squares in relative error.

    Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in R C1, C1 + C2 and R C1 C2, so the
    fit has no start point to lose, even with C1 a thousand times too small.
    Returns R, C1, C2 and the worst relative error of the fit over every point.
    """
    s = 2j * math.pi * numpy.asarray(frequency)
    weight = 1 / numpy.abs(admittance)
    columns = numpy.column_stack([-s * admittance, s, s ** 2]) * weight[:, None]
    target = admittance * weight
    system = numpy.vstack([columns.real, columns.imag])
    scale = numpy.abs(system).max(axis=0)
    solution = numpy.linalg.lstsq(system / scale, numpy.concatenate([target.real, target.imag]), rcond=None)[0]
    time_constant, total, product = solution / scale
    c2 = product / time_constant
    c1 = total - c2
    r = time_constant / c1
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"filter fit is not an RC network: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    model = s * c2 + s * c1 / (1 + s * r * c1)
    worst = float(numpy.max(numpy.abs(model - admittance) / numpy.abs(admittance))) * 100
    return r, c1, c2, worst


def measure_filter(folder):
    run_deck("model_filter", folder)
    levels = keyed(folder / "model_filter.txt")
    for key in ("vdd", "preset", "vwin_low", "vwin_high"):
        if key not in levels:
            raise MeasureError(f"model_filter.txt has no {key}")
    rows = table(folder / "model_filter_ac.txt", 3)
    r, c1, c2, worst = fit_filter(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    return levels, (r, c1, c2), worst


def fit_preset(time, v1, vctrl, preset, r, c1):
    """Time constant of the preset on the C1 node, and the model's worst miss in percent of the step.

    time starts at the rise of preset_en. On a uniform grid an exponential obeys
    v[k+1] = a v[k] + b with a = exp(-step / tau), so the fit is linear and needs no final level.
    The model takes vctrl on the divider between the preset source and C1, at 1 - R C1 / tau of
    the C1 node's distance from the preset, and starts both nodes from the C1 node at the rise.
    """
    time, v1, vctrl = (numpy.asarray(values, dtype=float) for values in (time, v1, vctrl))
    if not (time.ndim == 1 and time.shape == v1.shape == vctrl.shape and len(time) >= 10):
        raise MeasureError("the preset run needs time, C1 node and vctrl of equal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(v1)) and numpy.all(numpy.isfinite(vctrl))):
        raise MeasureError("the preset run holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0) or time[0] > 0 or time[-1] <= PRESET_SETTLE:
        raise MeasureError("the preset run's time does not rise from the preset's start past its settling")
    grid = numpy.linspace(PRESET_SETTLE, time[-1], PRESET_POINTS)
    level = numpy.interp(grid, time, v1)
    rate, offset = numpy.linalg.lstsq(numpy.column_stack([level[:-1], numpy.ones(len(level) - 1)]),
                                      level[1:], rcond=None)[0]
    if not 0 < rate < 1:
        raise MeasureError(f"the C1 node does not settle under the preset (step ratio {rate:.6g})")
    tau = -(grid[1] - grid[0]) / math.log(rate)
    if time[-1] < PRESET_SPAN * tau:
        raise MeasureError(f"the preset run covers {time[-1] / tau:.2f} time constants, {PRESET_SPAN} are needed")
    if tau <= r * c1:
        raise MeasureError(f"the preset's time constant {tau:.4g} s is not above R C1 {r * c1:.4g} s")

    start = float(numpy.interp(0.0, time, v1))
    step = start - preset
    if abs(step) < 1e-3:
        raise MeasureError(f"the C1 node starts {step * 1e3:.3f} mV from the preset, too near to fit")
    judged = time >= PRESET_SETTLE
    model_v1 = preset + step * numpy.exp(-time[judged] / tau)
    model_vctrl = preset + (model_v1 - preset) * (1 - r * c1 / tau)
    miss = max(numpy.max(numpy.abs(model_v1 - v1[judged])), numpy.max(numpy.abs(model_vctrl - vctrl[judged])))
    return float(tau), float(miss / abs(step)) * 100


def measure_preset(folder, levels, r, c1):
    """The preset from both filter nodes at vwin_high, the lock point at the top of the window."""
    run_deck("model_preset", folder, {"vstart": f"{levels['vwin_high']:.4f}"})
    return read_preset(folder / "model_preset.txt", levels["vdd"], levels["preset"], r, c1)


def read_preset(path, vdd, preset, r, c1):
    """Time, preset_en, C1 node and vctrl rows to the time constant and the model's miss."""
    rows = table(path, 4)
    high = numpy.nonzero(rows[:, 1] > vdd / 2)[0]
    if len(high) == 0 or high[0] == 0 or not numpy.all(rows[high[0]:, 1] > vdd / 2):
        raise MeasureError(f"{path.name}: preset_en does not rise once and stay high")
    edge = high[0]
    before, after = rows[edge - 1], rows[edge]
    rise = before[0] + (vdd / 2 - before[1]) * (after[0] - before[0]) / (after[1] - before[1])
    kept = rows[edge - 1:]
    return fit_preset(kept[:, 0] - rise, kept[:, 2], kept[:, 3], preset, r, c1)


def measure_divider(folder):
    run_deck("model_divider", folder)
    return read_divider(folder / "model_divider.txt")


def read_divider(path):
    values = keyed(path)
    expected = DIVIDER_MODULUS / DIVIDER_INPUT
    if abs(values.get("divider_period", 0) / expected - 1) > 0.01:
        raise MeasureError(f"the divider's period is {values.get('divider_period')} s, not {expected} s")
    delay = values.get("divider_delay", -1)
    if not 0 < delay < 1 / DIVIDER_INPUT:
        raise MeasureError(f"divider delay {delay} s is outside one input period")
    return delay


def measure_duty(folder, band, vctrl):
    run_deck("model_duty", folder, {"band": band, "vctrl_set": f"{vctrl:.4f}"})
    return read_duty(folder / "model_duty.txt")


def read_duty(path):
    """Duty of every trim code, interpolated between the measured codes, and the frequency."""
    rows = table(path, 3)
    if [int(trim) for trim in rows[:, 0]] != list(DUTY_TRIMS):
        raise MeasureError(f"model_duty.txt holds trims {list(rows[:, 0])}")
    if numpy.any((rows[:, 1] <= 0) | (rows[:, 1] >= 100)):
        raise MeasureError("a duty cycle lies outside 0 to 100 %")
    return numpy.interp(numpy.arange(16), rows[:, 0], rows[:, 1]), float(numpy.mean(rows[:, 2]))


# PARAMETER FILE

def measure_all(folder, corner):
    """Every block at the corner: the parameter set and the figures that judge the fits.

    The decks run in their own subfolder, because signoff's header and netlist sit in the
    run folder under the names that the decks include.
    """
    folder = folder / "blocks"
    prepare(folder)
    levels, frequencies, ring_error = measure_ring(folder)
    cp_vctrl, cp_up, cp_dn, overlap = measure_pump(folder)
    filter_levels, (r, c1, c2), filter_error = measure_filter(folder)
    preset_tau, preset_error = measure_preset(folder, filter_levels, r, c1)
    delay = measure_divider(folder)
    band, vctrl = band_for(levels, frequencies, DUTY_TARGET)
    duty, duty_frequency = measure_duty(folder, band, vctrl)
    params = {
        "corner": corner, "vdd": filter_levels["vdd"], "ref_period": REF_PERIOD,
        "vwin_low": filter_levels["vwin_low"], "vwin_high": filter_levels["vwin_high"],
        "preset": filter_levels["preset"], "ring_vctrl": levels, "ring_band": frequencies,
        "cp_vctrl": cp_vctrl, "cp_up": cp_up, "cp_dn": cp_dn, "pfd_overlap": overlap,
        "lpf_r": r, "lpf_c1": c1, "lpf_c2": c2, "lpf_preset_tau": preset_tau, "divider_delay": delay,
        "duty_trim": duty,
    }
    check_parameters(params)
    fits = {"ring_fit_error_pct": ring_error, "filter_fit_error_pct": filter_error,
            "preset_fit_error_pct": preset_error,
            "duty_band": band, "duty_vctrl": vctrl, "duty_frequency_ghz": duty_frequency / 1e9}
    if ring_error > RING_FIT_LIMIT:
        raise MeasureError(f"the ring table misses a measured point by {ring_error:.2f} %")
    if filter_error > FILTER_FIT_LIMIT:
        raise MeasureError(f"the filter fit misses the admittance by {filter_error:.2f} %")
    if preset_error > PRESET_FIT_LIMIT:
        raise MeasureError(f"the model's preset misses the filter run by {preset_error:.2f} % of the step")
    return params, fits


def check_parameters(params):
    missing = [key for key in ("corner",) + SCALAR_KEYS + SPACED_KEYS + ("ring_band",) if key not in params]
    if missing:
        raise MeasureError(f"parameters without {', '.join(missing)}")
    for key in SCALAR_KEYS:
        if not (math.isfinite(params[key]) and params[key] > 0):
            raise MeasureError(f"{key} = {params[key]} is not a positive number")
    band = numpy.asarray(params["ring_band"], dtype=float)
    levels = numpy.asarray(params["ring_vctrl"], dtype=float)
    if band.shape != (CODES, len(levels)) or not 2 <= len(levels) <= 16:
        raise MeasureError(f"ring_band is {band.shape} against {len(levels)} ring_vctrl points")
    for key in ("ring_vctrl", "cp_vctrl"):
        if numpy.any(numpy.diff(params[key]) <= 0):
            raise MeasureError(f"{key} does not rise")
    if len(params["cp_up"]) != len(params["cp_vctrl"]) or len(params["cp_dn"]) != len(params["cp_vctrl"]):
        raise MeasureError("cp_up and cp_dn must have one value for every cp_vctrl point")
    if len(params["duty_trim"]) != 16:
        raise MeasureError("duty_trim needs 16 values")
    for key in ("ring_vctrl", "cp_vctrl", "cp_up", "cp_dn", "duty_trim"):
        if not numpy.all(numpy.isfinite(params[key])) or numpy.any(numpy.asarray(params[key]) <= 0):
            raise MeasureError(f"{key} holds a value that is not a positive number")
    if not numpy.all(numpy.isfinite(band)) or numpy.any(band <= 0):
        raise MeasureError("ring_band holds a frequency that is not positive")
    if not params["vwin_low"] < params["preset"] < params["vwin_high"] < params["vdd"]:
        raise MeasureError("the window thresholds, preset and vdd are out of order")
    if params["lpf_preset_tau"] <= params["lpf_r"] * params["lpf_c1"]:
        raise MeasureError("lpf_preset_tau is not above R C1, so the preset source would have no resistance")


def spaced(values, form):
    return " ".join(format(float(value), form) for value in values)


def format_parameters(params, first_line, digest=None):
    lines = [first_line] + ([f"{DIGEST_MARK} {digest}"] if digest else []) + [f"corner {params['corner']}"]
    lines += [f"vdd {params['vdd']:.6g}", f"ref_period {params['ref_period']:.6g}",
              f"vwin_low {params['vwin_low']:.6g}", f"vwin_high {params['vwin_high']:.6g}",
              f"preset {params['preset']:.6g}", f"ring_vctrl {spaced(params['ring_vctrl'], '.6g')}"]
    lines += [f"ring_band {code} {spaced(params['ring_band'][code], '.7e')}" for code in range(CODES)]
    lines += [f"cp_vctrl {spaced(params['cp_vctrl'], '.6g')}", f"cp_up {spaced(params['cp_up'], '.6e')}",
              f"cp_dn {spaced(params['cp_dn'], '.6e')}", f"pfd_overlap {params['pfd_overlap']:.6e}",
              f"lpf_r {params['lpf_r']:.6e}", f"lpf_c1 {params['lpf_c1']:.6e}", f"lpf_c2 {params['lpf_c2']:.6e}",
              f"lpf_preset_tau {params['lpf_preset_tau']:.6e}", f"divider_delay {params['divider_delay']:.6e}", f"duty_trim {spaced(params['duty_trim'], '.4f')}"]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """The parameter file back into a dictionary; a missing, doubled or garbled key is an error."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    params, bands = {}, {}
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]
        if not values:
            raise MeasureError(f"{path}:{number}: {key} has no value")
        if key == "corner":
            params[key] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if key == "ring_band":
            code = int(numbers[0])
            if code != numbers[0] or code in bands or not 0 <= code < CODES:
                raise MeasureError(f"{path}:{number}: bad or repeated band code {values[0]}")
            bands[code] = numbers[1:]
        elif key in params:
            raise MeasureError(f"{path}:{number}: {key} appears twice")
        elif key in SCALAR_KEYS:
            if len(numbers) != 1:
                raise MeasureError(f"{path}:{number}: {key} takes one value")
            params[key] = numbers[0]
        elif key in SPACED_KEYS:
            params[key] = numpy.array(numbers)
        else:
            raise MeasureError(f"{path}:{number}: unknown key {key}")
    if sorted(bands) != list(range(CODES)):
        raise MeasureError(f"{path}: ring_band lines for {len(bands)} of {CODES} codes")
    widths = {len(values) for values in bands.values()}
    if len(widths) != 1:
        raise MeasureError(f"{path}: ring_band lines differ in length")
    params["ring_band"] = numpy.array([bands[code] for code in range(CODES)])
    check_parameters(params)
    return params


# SOURCE DIGEST

def digest_sources():
    """Files that the parameter table is measured from, relative to the project, in the digest's order."""
    return ([f"circuits/{cell}.spice" for cell in CELLS] + ["circuits/divider.spice", "layout/ring.py",
            "scripts/merge_fingers.py"] + [f"benches/{deck}.sp" for deck in DECKS])


def source_digest(root=ROOT, sources=None):
    """SHA-256 over each source's path, length and contents; a missing source is an error."""
    digest = hashlib.sha256()
    for name in digest_sources() if sources is None else sources:
        try:
            content = (Path(root) / name).read_bytes()
        except OSError as error:
            raise MeasureError(f"cannot read {name} for the digest: {error}") from None
        digest.update(f"{name}\0{len(content)}\0".encode() + content)
    return digest.hexdigest()


def table_digest(path):
    """The digest stamped in a parameter table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = [line[len(DIGEST_MARK):].strip() for line in lines if line.startswith(DIGEST_MARK)]
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} lines '{DIGEST_MARK} HEX', one is needed")
    if not re.fullmatch(r"[0-9a-f]{64}", found[0]):
        raise MeasureError(f"{path}: {found[0]!r} is not a SHA-256 digest")
    return found[0]


def check_digest(path, root=ROOT):
    """Raise unless the table's digest is that of the sources under root."""
    stamped, present = table_digest(path), source_digest(root)
    if stamped != present:
        corner = read_parameters(path)["corner"]
        shown = Path(path).resolve()
        shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
        raise MeasureError(
            f"{shown} was measured from other sources (digest {stamped[:12]}, sources {present[:12]}); regenerate "
            f"it in {ROOT}: /usr/bin/python3 scripts/goasc_bench.py model --corner {corner} --write-table {shown}")

"""Self-checking logic bench: goasc_ctrl around the real-number model, one script a case."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

CASES = ROOT / "tests/cases"
PARAMS = ROOT / "model/params_tt.txt"
REF_HZ = 50e6
RUN_BOUND_US = 400.0                    # a case still running here fails

# Ring bench figures (schematic) at both window ends: lowest band at the low end and
# highest band at the high end, at tt, ss and ff. The ss and ff band tables of the
# fold cases are the tt table scaled by these, interpolated in log frequency.
RING_ENDS = {"tt": (0.346e9, 1.484e9), "ss": (0.307e9, 1.213e9), "ff": (0.402e9, 1.783e9)}

RATIO_TOKEN = re.compile(r"\$ratio\((\d+),\s*([0-9.]+|preset)(?:,\s*([0-9.]+))?\)")
BAND_TOKEN = re.compile(r"\$band\(([0-9.]+)\)")


class CaseError(Exception):
    pass


# PARAMETER TABLE

def read_table(path):
    """Lines of a parameter file as (key, values) with comments dropped; the model checks the rest."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error}") from error
    rows = []
    for line in text.splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            rows.append((fields[0], fields[1:]))
    if not any(key == "ring_band" for key, _ in rows):
        raise CaseError(f"{path} holds no ring_band line")
    return rows


def values(rows, key):
    found = [row for name, row in rows if name == key]
    if len(found) != 1:
        raise CaseError(f"parameter {key} given {len(found)} times")
    try:
        return [float(value) for value in found[0]]
    except ValueError as error:
        raise CaseError(f"parameter {key}: {error}") from error


def band_frequency(rows, code, vctrl):
    """Frequency of one band at vctrl, linear between the table's points as in the model."""
    points = values(rows, "ring_vctrl")
    for name, row in rows:
        if name == "ring_band" and int(row[0]) == code:
            table = [float(value) for value in row[1:]]
            index = 0
            while index < len(points) - 2 and vctrl > points[index + 1]:
                index += 1
            slope = (table[index + 1] - table[index]) / (points[index + 1] - points[index])
            return table[index] + slope * (vctrl - points[index])
    raise CaseError(f"no ring_band {code}")


def nearest_band(rows, ratio):
    """The band that search gives a ratio at the preset: the half by code 32, then the code
    nearest in log frequency within that half."""
    preset = values(rows, "preset")[0]
    target = ratio * REF_HZ
    half = range(0, 32) if band_frequency(rows, 32, preset) >= target else range(32, 64)
    return min(half, key=lambda code: abs(math.log(band_frequency(rows, code, preset) / target)))


def scale_bands(rows, factor_of):
    scaled = []
    for name, row in rows:
        if name == "ring_band":
            row = [row[0]] + [f"{float(value) * factor_of(float(value)):.6e}" for value in row[1:]]
        scaled.append((name, row))
    return scaled


def corner_factor(corner):
    """Scale factor against frequency that takes the tt table to the corner's ring ends."""
    (low_tt, high_tt), (low, high) = RING_ENDS["tt"], RING_ENDS[corner]

    def factor(frequency):
        share = (math.log(frequency) - math.log(low_tt)) / (math.log(high_tt) - math.log(low_tt))
        share = min(max(share, 0.0), 1.0)
        return math.exp(math.log(low / low_tt) * (1 - share) + math.log(high / high_tt) * share)
    return factor


def transform(rows, directive):
    """One 'table' line of a case: a corner, a plain scale, a pinned band or a duty offset."""
    kind, arguments = directive[0], directive[1:]
    try:
        if kind == "tt" and not arguments:
            return rows
        if kind in ("ss", "ff") and not arguments:
            return scale_bands(rows, corner_factor(kind))
        if kind == "scale" and len(arguments) == 1:
            factor = float(arguments[0])
            return scale_bands(rows, lambda _: factor)
        if kind == "pin" and len(arguments) == 3:
            code, vctrl, frequency = int(arguments[0]), float(arguments[1]), float(arguments[2])
            factor = frequency / band_frequency(rows, code, vctrl)
            return scale_bands(rows, lambda _: factor)
        if kind == "duty" and len(arguments) == 1:
            offset = float(arguments[0])
            return [(name, [f"{float(value) + offset:.3f}" for value in row]) if name == "duty_trim" else (name, row)
                    for name, row in rows]
    except ValueError as error:
        raise CaseError(f"table {' '.join(directive)}: {error}") from error
    raise CaseError(f"unknown table line: table {' '.join(directive)}")


def write_table(rows, path, note):
    path.write_text(f"# {note}\n" + "".join(f"{name} {' '.join(row)}\n" for name, row in rows))


# CASES

def prepare(case, base_rows, folder):
    """Case file to a parameter table and a script.

    $ratio(CODE,VCTRL) is the ratio of that band at that vctrl (or at the table's preset),
    and $ratio(CODE,VCTRL,FACTOR) the same times FACTOR. $band(RATIO) is the band that search
    gives that ratio on the case's table, and may stand for CODE.
    """
    rows = base_rows
    script = []
    for line in case.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] == "table":
            rows = transform(rows, fields[1:])
        else:
            script.append(line)
    text = "\n".join(script) + "\n"

    def ratio(match):
        vctrl = values(rows, "preset")[0] if match.group(2) == "preset" else float(match.group(2))
        value = band_frequency(rows, int(match.group(1)), vctrl) / REF_HZ
        if match.group(3):
            value *= float(match.group(3))
        return f"{value:.6f}"
    text = BAND_TOKEN.sub(lambda match: str(nearest_band(rows, float(match.group(1)))), text)
    text = RATIO_TOKEN.sub(ratio, text)
    table = folder / f"{case.stem}.params"
    write_table(rows, table, f"band table of the logic case {case.stem}")
    return table, text


def run_case(case, base_rows, folder):
    """Failure reasons of one case; a case that cannot run is one failure."""
    try:
        table, script = prepare(case, base_rows, folder)
        found, failed = run_model.script_run(table, folder, case.stem, script, RUN_BOUND_US)
    except (CaseError, run_model.ModelError) as error:
        return [str(error).splitlines()[0] if str(error) else "case did not run"], 0.0
    reasons = list(failed)
    if found["checks"] == 0:
        reasons.append("no check ran")
    return reasons, found["cpu_s"]


def main(argv):
    parser = argparse.ArgumentParser(description="logic bench around the real-number model")
    parser.add_argument("--params", default=str(PARAMS), help="typical corner's parameter file")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any case fails")
    parser.add_argument("cases", nargs="*", help="case names (default: every logic_*.txt in tests/cases)")
    arguments = parser.parse_args(argv[1:])
    started = time.process_time()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = sorted(CASES.glob("logic_*.txt"))
    if arguments.cases:
        cases = [CASES / f"{name}.txt" for name in arguments.cases]
    if not cases:
        sys.exit("logic bench: no case in tests/cases")

    # The image is built once; a build failure stops the bench with no figure.
    try:
        run_model.BUILT[folder] = run_model.build("goasc_model", folder)
    except run_model.ModelError as error:
        sys.exit(f"logic bench: {error}")

    try:
        base_rows = read_table(arguments.params)
        base_error = None
    except CaseError as error:
        base_rows, base_error = None, str(error)

    failed_cases = 0
    cpu = 0.0
    for case in cases:
        if base_error:
            reasons, case_cpu = [base_error], 0.0
        elif not case.is_file():
            reasons, case_cpu = [f"no case file {case.name}"], 0.0
        else:
            reasons, case_cpu = run_case(case, base_rows, folder)
        cpu += case_cpu
        if reasons:
            failed_cases += 1
            print(f"case {case.stem} fail: {'; '.join(reasons)}")
        else:
            print(f"case {case.stem} pass")
        sys.stdout.flush()

    print(f"cases = {len(cases)}")
    print(f"failures = {failed_cases}")
    print(f"cpu_s = {cpu + time.process_time() - started:.1f}")
    return 1 if arguments.strict and failed_cases else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

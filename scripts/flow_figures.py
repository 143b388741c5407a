"""Figures of the logic's OpenROAD flow from its reports, as 'name = value' lines."""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path, what, may_be_empty=False):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{what}: cannot read {path}: {error.strerror}") from error
    if not text.strip() and not may_be_empty:
        raise ReportError(f"{what}: {path} is empty")
    return text


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{what}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} is not finite")
    return value


# ROUTING

def drc_violations(text):
    """Violations in the detailed router's DRC report: one 'violation type:' line each.

    The router writes the report after its last iteration; a clean design gives an empty
    report, which counts 0.
    """
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox|comment:|cellsToMove|\w+\s*=)", stripped):
            raise ReportError(f"DRC report: unexpected line '{stripped[:60]}'")
    return count


def route_summary(text):
    """(last DRC count the router logged, antenna net violations, design area um^2)."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line from the detailed router")
    antennas = re.findall(r"Found (\d+) net violations", text)
    if not antennas:
        raise ReportError("route log: no antenna check ('Found N net violations')")
    area = re.findall(rf"Design area ({NUMBER}) um\^2", text)
    if not area:
        raise ReportError("route log: no 'Design area' line")
    return int(counts[-1]), int(antennas[-1]), number(area[-1], "design area")


# TIMING

def worst_slack(text, side, what):
    """OpenSTA's 'worst slack max|min VALUE'; exactly one line of the side."""
    found = re.findall(rf"^worst slack {side} ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} 'worst slack {side}' lines, not one")
    return number(found[0], what)


def check_corner(text, corner, what):
    """The report must come from a session with that corner's Liberty and a routed SPEF."""
    if not re.search(rf"^corner {corner}$", text, re.M):
        raise ReportError(f"{what}: not a report of the {corner} corner")
    unannotated = re.search(r"^unannotated drivers with loads (\d+)", text, re.M)
    if not unannotated:
        raise ReportError(f"{what}: no count of drivers without parasitics")
    if int(unannotated.group(1)) > 0:
        raise ReportError(f"{what}: {unannotated.group(1)} drivers with loads have no parasitics")
    # Ports under set_max_delay alone are expected to lack an input or output delay.
    for problem in ("unclocked", "unconstrained endpoints", "combinational loop", "multiple clocks"):
        if problem in text.lower():
            raise ReportError(f"{what}: check_setup reports {problem}")


# POWER

def total_power_mw(text):
    """The Total row of OpenSTA's report_power, in watts, as milliwatts.

    Every pin's activity must come from the VCD (report_activity_annotation: unannotated 0).
    """
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not unannotated:
        raise ReportError("power report: no activity annotation count")
    if int(unannotated.group(1)) > 0:
        raise ReportError(f"power report: {unannotated.group(1)} pins have no activity from the VCD")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", text, re.M)
    if len(rows) != 1:
        raise ReportError(f"power report: {len(rows)} Total rows, not one")
    internal, switching, leakage, total = (number(value, "power") for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError("power report: the Total row does not add up")
    return total * 1e3


def cell_count(text):
    """Standard cells of the routed design less fill (report_cell_usage in the final log)."""
    block = text.rsplit("Cell type report:", 1)
    if len(block) != 2:
        raise ReportError("final log: no 'Cell type report'")
    total = re.search(rf"^\s*Total\s+(\d+)\s+{NUMBER}\s*$", block[1], re.M)
    if not total:
        raise ReportError("final log: the cell type report has no Total row")
    fill = re.search(rf"^\s*Fill cell\s+(\d+)\s+{NUMBER}\s*$", block[1], re.M)
    return int(total.group(1)) - (int(fill.group(1)) if fill else 0)


# MAIN

def figures(arguments):
    drc = drc_violations(read(arguments.drc, "DRC report", may_be_empty=True))
    logged, antennas, area = route_summary(read(arguments.route_log, "route log"))
    if drc != logged:
        raise ReportError(f"DRC report holds {drc} violations, the router's last count is {logged}")
    rows = {"route_violations": drc + antennas}
    for corner in ("slow", "fast"):
        path = getattr(arguments, f"sta_{corner}")
        text = read(path, f"{corner} timing report")
        check_corner(text, corner, f"{corner} timing report")
        rows[f"setup_slack_{corner}_ns"] = worst_slack(text, "max", f"{corner} timing report")
        rows[f"hold_slack_{corner}_ns"] = worst_slack(text, "min", f"{corner} timing report")
    rows["power_mw"] = total_power_mw(read(arguments.power, "power report"))
    if arguments.final_log:
        rows["cells"] = cell_count(read(arguments.final_log, "final log"))
    rows["area_um2"] = area
    if arguments.cpu_s is not None:
        rows["cpu_s"] = arguments.cpu_s
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--sta-slow", required=True)
    parser.add_argument("--sta-fast", required=True)
    parser.add_argument("--power", required=True)
    parser.add_argument("--final-log")
    parser.add_argument("--cpu-s", type=float)
    arguments = parser.parse_args(argv)
    try:
        rows = figures(arguments)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in rows.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name == "power_mw":
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.3f}" if name.endswith("_ns") else f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

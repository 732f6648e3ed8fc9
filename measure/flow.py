# =============================================================================
# flow.py    figures of the routed trim register
# =============================================================================

import math
import re
import sys
from pathlib import Path

USAGE = "usage: python3 -m measure.flow REPORT_FOLDER DRC_REPORT"

CORNERS = ("slow", "fast")
CLOCK = "load"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?INF"
MARKER = re.compile(r"^==== (.+)$")


class ReportError(ValueError):
    pass


def _number(text, path, number, line):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{path}:{number}: no constrained path: {line.strip()}")
    return value


def _unparsed(path, number, line):
    return ReportError(f"{path}:{number}: unparsed line: {line.strip()}")


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

def read_sections(path):
    """Lines under each '==== NAME' marker, as (line number, text) pairs."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read the report ({error.strerror})") from None

    sections, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\[(ERROR|WARNING)", line):
            raise ReportError(f"{path}:{number}: {line.strip()}")
        if match := MARKER.match(line):
            current = match.group(1)
            if current in sections:
                raise ReportError(f"{path}:{number}: section '{current}' given twice")
            sections[current] = []
        elif current is not None and line.strip():
            sections[current].append((number, line))
    return sections


def section(sections, name, path):
    if name not in sections:
        raise ReportError(f"{path}: no '{name}' section")
    if not sections[name]:
        raise ReportError(f"{path}: section '{name}' is empty")
    return sections[name]


def check_units(lines, path):
    units = {}
    for number, line in lines:
        match = re.match(r"^\s*(\w+) 1(\w+)$", line)
        if not match:
            raise _unparsed(path, number, line)
        units[match.group(1)] = match.group(2)
    if units.get("time") != "ns":
        raise ReportError(f"{path}: time unit is {units.get('time', 'not given')}, not ns")


def worst_slack(lines, side, path):
    if len(lines) != 1:
        number, line = lines[1]
        raise _unparsed(path, number, line)
    number, line = lines[0]
    match = re.match(rf"^worst slack {side} ({NUMBER})$", line.strip())
    if not match:
        raise _unparsed(path, number, line)
    return _number(match.group(1), path, number, line)


def antenna_violations(lines, path):
    found = {}
    for number, line in lines:
        match = re.match(r"^\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.$", line.strip())
        if not match:
            raise _unparsed(path, number, line)
        found[match.group(2)] = int(match.group(1))
    for kind in ("net", "pin"):
        if kind not in found:
            raise ReportError(f"{path}: check_antennas gave no count of {kind} violations")
    if (found["net"] == 0) != (found["pin"] == 0):
        raise ReportError(f"{path}: {found['net']} net but {found['pin']} pin violations")
    return found["pin"]


def power_total(lines, path):
    """Internal, switching, leakage and total power of the design, in W."""
    value = rf"({NUMBER})"
    total, watts = None, False
    for number, line in lines:
        text = line.strip()
        if re.match(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$", text) or re.match(r"^-+$", text):
            continue
        if re.match(r"^Power\s+Power\s+Power\s+Power \(Watts\)$", text):
            watts = True
            continue
        if re.match(r"^(\d+\.\d%\s*){3}$", text):
            continue
        match = re.match(rf"^(\w+)\s+{value}\s+{value}\s+{value}\s+{value}\s+\d+\.\d%$", text)
        if not match:
            raise _unparsed(path, number, line)
        if match.group(1) == "Total":
            total = [_number(match.group(k), path, number, line) for k in range(2, 6)]
    if not watts:
        raise ReportError(f"{path}: report_power gave no header in Watts")
    if total is None:
        raise ReportError(f"{path}: report_power gave no Total row")
    return dict(zip(("internal", "switching", "leakage", "total"), total))


def clock_period(lines, path):
    period = None
    for number, line in lines:
        text = line.strip()
        if re.match(r"^Clock\s+Period\s+Waveform$", text) or re.match(r"^-+$", text):
            continue
        match = re.match(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})$", text)
        if not match:
            raise _unparsed(path, number, line)
        if match.group(1) == CLOCK:
            period = _number(match.group(2), path, number, line)
    if period is None or not period > 0:
        raise ReportError(f"{path}: no period of clock {CLOCK}")
    return period


def drc_violations(path):
    """Violations in the detailed router's report; an empty report has none."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read the report ({error.strerror})") from None

    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if re.match(r"^violation type: \S.*$", entry):
            count += 1
        elif not (re.match(r"^srcs:", entry) or re.match(r"^bbox = .* on Layer \S+$", entry)):
            raise _unparsed(path, number, line)
    return count


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def flow_figures(folder, drc_report):
    folder = Path(folder)
    figures = []

    # slack at the slow and the fast Liberty
    slack = {}
    for corner in CORNERS:
        path = folder / f"{corner}.rpt"
        sections = read_sections(path)
        check_units(section(sections, "units", path), path)
        slack[corner] = {
            "setup": worst_slack(section(sections, "setup", path), "max", path),
            "hold": worst_slack(section(sections, "hold", path), "min", path),
        }
    for check in ("setup", "hold"):
        figures += [(f"{check}_slack_{corner}_ns", slack[corner][check]) for corner in CORNERS]

    # routing and antennas
    figures.append(("drc_violations", drc_violations(drc_report)))
    path = folder / "typical.rpt"
    sections = read_sections(path)
    check_units(section(sections, "units", path), path)
    figures.append(("antenna_violations", antenna_violations(section(sections, "antenna", path), path)))

    # leakage and load energy at tt
    leakage = power_total(section(sections, "leakage", path), path)["leakage"]
    figures.append(("leakage_nw", leakage * 1e9))
    period_ns = clock_period(section(sections, "load clock", path), path)
    held = power_total(section(sections, "load energy", path), path)
    figures.append(("load_energy_pj", (held["total"] - held["leakage"]) * period_ns * 1e3))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2

    # read everything before printing, so a failure prints no figure at all
    try:
        figures = flow_figures(*argv)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

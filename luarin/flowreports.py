# ==============================================================================
# flowreports.py        Figures read from the logic flow's own reports
# ==============================================================================
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup_slack_ns", "hold_slack_ns", "rstb_div_late_slack_ns", "rstb_div_early_slack_ns")
_CORNER_LINE = re.compile(r"^(\w+) (\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
_DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$", re.MULTILINE)
_CELL_ROW = re.compile(r"^  (\S.*?)\s{2,}(\d+)\s+(\d+(?:\.\d+)?)$")


class ReportError(ValueError):
    """A report missing, empty, or with a line that is not understood."""


def corner_slacks(text):
    """{(check, corner): slack in ns} from the flow's corner report (flow/sta_corners.tcl).

    Every non-blank line must be 'CHECK CORNER = NUMBER', and every check must be there at both corners.
    """
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = _CORNER_LINE.match(line.strip())
        if not m or m.group(1) not in CHECKS or m.group(2) not in CORNERS:
            raise ReportError(f"corner report: line not understood: {line.strip()!r}")
        key = (m.group(1), m.group(2))
        if key in found:
            raise ReportError(f"corner report: {key[0]} at {key[1]} given twice")
        found[key] = float(m.group(3))
    missing = [f"{c} at {k}" for c in CHECKS for k in CORNERS if (c, k) not in found]
    if missing:
        raise ReportError(f"corner report: missing {', '.join(missing)}")
    return found


def worst(slacks, check):
    """The worst (smallest) slack of a check over the two corners, and that corner."""
    corner = min(CORNERS, key=lambda k: slacks[(check, k)])
    return slacks[(check, corner)], corner


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: the last count of its log, checked against its DRC report.

    The router writes its report (empty when clean) and logs a count after every iteration; a log with no
    count, or a report whose entries disagree with the last count, is not understood.
    """
    counts = _DRT_COUNT.findall(route_log)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line")
    last = int(counts[-1])
    entries = len(_DRC_ENTRY.findall(drc_report))
    if entries != last:
        raise ReportError(f"route: the log's last count is {last} but the DRC report holds {entries} entries")
    return last


def design_area(report_log):
    """(area in um^2, utilisation in %) from the final report's 'Design area' line (the last one)."""
    found = _AREA.findall(report_log)
    if not found:
        raise ReportError("final report: no 'Design area' line")
    area, util = found[-1]
    return float(area), float(util)


def cell_usage(report_log):
    """{cell type: (count, area um^2)} from the final report's cell type table (the last one)."""
    start = report_log.rfind("Cell type report:")
    if start < 0:
        raise ReportError("final report: no cell type report")
    rows = {}
    for line in report_log[start:].splitlines()[1:]:
        m = _CELL_ROW.match(line)
        if not m:
            break
        rows[m.group(1).strip()] = (int(m.group(2)), float(m.group(3)))
    if "Total" not in rows:
        raise ReportError("final report: the cell type report has no Total row")
    return rows


def logic_cells(rows):
    """Cells that are neither fill nor tap: the design's own and the flow's buffers, inverters and ties."""
    physical = sum(rows.get(k, (0, 0))[0] for k in ("Fill cell", "Tap cell", "Endcap cell"))
    return rows["Total"][0] - physical

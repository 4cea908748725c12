# ==============================================================================
# flow.py               Flow bench: mdll_ctrl through ORFS asap7, slack and routing
# ==============================================================================
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import flowreports, spice  # noqa: E402

SCRIPT = ROOT / "flow" / "flow.sh"
FLOW_TIMEOUT_S = 1800
SUB = Path("asap7") / "mdll_ctrl" / "base"


def read(path):
    if not path.is_file():
        raise spice.SimulationError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    t_start = time.time()
    # a fresh flow in this run's folder; flow.sh empties it and holds a lock beside it while it runs
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work = base / "flow"
    log = base / "flow.log"
    env = dict(os.environ, NUM_CORES=os.environ.get("FLOW_CORES", "2"))
    with log.open("w") as out:
        try:
            proc = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                  env=env, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise spice.SimulationError(f"flow.sh timed out after {FLOW_TIMEOUT_S} s (log {log})")
    if proc.returncode != 0:
        tail = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()][-5:]
        raise spice.SimulationError(f"flow.sh exited {proc.returncode} (log {log}): " + " | ".join(tail))

    logs, reports = work / "logs" / SUB, work / "reports" / SUB
    try:
        slacks = flowreports.corner_slacks(read(reports / "7_corners.rpt"))
        violations = flowreports.route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        final = read(logs / "6_report.log")
        area, util = flowreports.design_area(final)
        cells = flowreports.logic_cells(flowreports.cell_usage(final))
    except flowreports.ReportError as exc:
        raise spice.SimulationError(str(exc))

    for check in flowreports.CHECKS:
        print("# " + ", ".join(f"{check} {k} {slacks[(check, k)]:.4f}" for k in flowreports.CORNERS),
              flush=True)
    setup, setup_at = flowreports.worst(slacks, "setup_slack_ns")
    hold, hold_at = flowreports.worst(slacks, "hold_slack_ns")
    print(f"# worst setup at {setup_at}, worst hold at {hold_at}; cells {cells} (fill and tap left out), "
          f"area {area:g} um^2, utilisation {util:g} %", flush=True)
    spice.emit("setup_slack_ns", setup, "{:.4f}")
    spice.emit("hold_slack_ns", hold, "{:.4f}")
    spice.emit("route_violations", violations, "{:d}")
    spice.emit("cells", cells, "{:d}")
    spice.emit("area_um2", area, "{:g}")
    spice.emit("util_pct", util, "{:g}")
    spice.emit_times(t_start)


if __name__ == "__main__":
    spice.bench_main(main, "flow")

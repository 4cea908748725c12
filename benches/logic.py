# ==============================================================================
# logic.py              Logic bench: mdll_ctrl around the model, reset test
# ==============================================================================
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from luarin import logicsim, spice  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
# the parameter package first: every block of the model imports it
MODEL = [ROOT / "model" / "mdll_params.sv"] + sorted(p for p in (ROOT / "model").glob("*.sv")
                                                     if p.name != "mdll_params.sv")
CASES = (
    "lock_n14", "lock_n16", "lock_n18",
    "ref_slow", "ref_fast", "ref_50mhz",
    "band_edge", "end_band_n14", "end_band_n18",
    "band_retry", "retry_two", "retry_exhausted", "pll_window", "pll_ceiling",
    "lo_dead_slow", "lo_dead_stop", "hi_stuck", "lo_stuck_mdll",
    "lol_relock", "period_two", "ndiv_write",
    "drift_trim_sat", "reset_mid_search",
)
WORKERS = 2             # Icarus is single-threaded: two cases at a time
CASE_TIMEOUT_S = 300


def compile_tb(out, top_files):
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "tb"), "-o", str(out)]
    cmd += [str(p) for p in top_files]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise spice.SimulationError(f"iverilog failed on {out.name}: {(proc.stderr or proc.stdout).strip()}")
    return proc.stderr


def run_case(vvp, workdir, name):
    log = workdir / f"{name}.log"
    cmd = ["vvp", "-n", str(vvp), f"+case={name}", f"+params={PARAMS}"]
    try:
        proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=CASE_TIMEOUT_S)
        text, status = proc.stdout + proc.stderr, proc.returncode
    except subprocess.TimeoutExpired as exc:
        text = (exc.stdout or b"").decode(errors="replace") + f"\ntimed out after {CASE_TIMEOUT_S} s\n"
        status = -1
    log.write_text(text)
    return logicsim.parse_case(name, text, status)


def main():
    t_start = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)

    logic_vvp = workdir / "logic_tb.vvp"
    reset_vvp = workdir / "reset_tb.vvp"
    compile_tb(logic_vvp, MODEL + RTL + [ROOT / "tb" / "logic_tb.sv"])
    compile_tb(reset_vvp, RTL + [ROOT / "tb" / "reset_tb.sv"])

    # reset test
    proc = subprocess.run(["vvp", "-n", str(reset_vvp)], cwd=workdir, capture_output=True, text=True,
                          timeout=CASE_TIMEOUT_S)
    (workdir / "reset.log").write_text(proc.stdout + proc.stderr)
    try:
        outputs, unknown, names = logicsim.parse_reset(proc.stdout)
    except ValueError as exc:
        raise spice.SimulationError(str(exc))
    if proc.returncode != 0:
        raise spice.SimulationError(f"reset test exited {proc.returncode}")
    print(f"# reset test: {unknown} of {outputs} outputs unknown after reset{': ' if names else ''}"
          f"{' '.join(names)}", flush=True)

    # cases
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda n: run_case(logic_vvp, workdir, n), CASES))
    for r in results:
        verdict = "PASS" if r.passed else "FAIL"
        print(f"# case {r.name}: {verdict}, {r.checks} checks, {r.failures} failed {r.notes}".rstrip(),
              flush=True)
        for why in r.reasons:
            print(f"#   {r.name}: {why}", flush=True)

    failed = [r.name for r in results if not r.passed]
    print(f"# failing cases: {', '.join(failed) if failed else 'none'}", flush=True)
    spice.emit("failures", sum(r.failures for r in results), "{:d}")
    spice.emit("cases", sum(1 for r in results if r.ran), "{:d}")
    spice.emit("reset_x_outputs", unknown, "{:d}")
    spice.emit_times(t_start)


if __name__ == "__main__":
    spice.bench_main(main, "logic")

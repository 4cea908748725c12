# ==============================================================================
# test_ramp_tb.py       Temperature ramp from the worst start
# ==============================================================================
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from luarin import modelfit as mf

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb" / "ramp_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_surface_tt.txt"
FAST_RATE = 2000.0              # C/ms: 18,000 reference cycles, room for the trim to follow

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)


# result lines

def test_both_result_lines_carry_every_key():
    lines = re.findall(r'"(RESULT ramp [^"]*)"', TB.read_text())
    assert len(lines) == 2
    for line in lines:
        keys = [p.split("=", 1)[0] for p in line.split()[2:]]
        assert set(model_bench.RAMP_KEYS) <= set(keys)


def test_ramp_figures_over_both_runs():
    runs = [dict(lock_us=0.97, edge_errors=0, phase_ps=7.8, trim_steps=24, trim_peak_ps=7.8),
            dict(lock_us=0.97, edge_errors=1, phase_ps=8.2, trim_steps=10, trim_peak_ps=8.1)]
    got = {name: value for name, value, _ in model_bench.ramp_figures(runs)}
    assert got == dict(ramp_edge_errors=1, ramp_phase_ps=8.2, ramp_trim_steps=10, ramp_trim_peak_ps=8.1)


def test_a_ramp_without_lock_has_no_figures():
    runs = [dict(lock_us=0.97, edge_errors=0, phase_ps=7.8, trim_steps=24, trim_peak_ps=7.8),
            dict(lock_us=-1, edge_errors=-1, phase_ps=-1, trim_steps=0, trim_peak_ps=-1)]
    assert model_bench.ramp_figures(runs) == []


# Icarus

@pytest.fixture(scope="module")
def ramp_vvp(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.skip("Icarus Verilog is not installed")
    out = tmp_path_factory.mktemp("ramp") / "ramp_tb.vvp"
    model_bench.compile_tb(out, TB)
    return out


def run_ramp(vvp, *args):
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+params={PARAMS}", "+ndiv=14", f"+rate={FAST_RATE}", *args],
                          cwd=vvp.parent, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout, mf.parse_results(proc.stdout, "ramp", model_bench.RAMP_KEYS)


def test_worst_start_steps_the_trim_within_the_rows(ramp_vvp):
    text, r = run_ramp(ramp_vvp)
    assert "CHECK FAIL" not in text
    assert r["failures"] == 0 and r["edge_errors"] == 0
    assert r["trim_steps"] >= 1
    assert 0 < r["trim_peak_ps"] <= r["phase_ps"] <= 20
    assert abs(r["drift_pct"]) == pytest.approx(6.5)
    # the drift pushes vctrl towards the side the residual already holds it on
    assert r["dir"] * r["residual_pct"] < 0
    assert 0 < r["trim_asked_pct"] < r["trim_reach_pct"]


def test_a_start_on_the_far_side_makes_no_step(ramp_vvp):
    # the residual on one side and the drift towards the other: the window alone covers the ramp
    _, slow_high = run_ramp(ramp_vvp, "+drift=slow", "+residual=high")
    _, slow_low = run_ramp(ramp_vvp, "+drift=slow", "+residual=low")
    assert slow_high["trim_steps"] >= 1 and slow_high["trim_high"] > 32
    assert slow_low["trim_steps"] == 0 and slow_low["trim_asked_pct"] < 0


def test_an_unknown_direction_is_refused(ramp_vvp):
    proc = subprocess.run(["vvp", "-n", str(ramp_vvp), f"+params={PARAMS}", "+ndiv=14", "+rate=50",
                           "+drift=sideways"], cwd=ramp_vvp.parent, capture_output=True, text=True, timeout=60)
    assert "+drift=sideways" in proc.stdout + proc.stderr
    assert "RESULT ramp" not in proc.stdout

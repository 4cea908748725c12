# ==============================================================================
# test_loop_model.py    The cycle model's pump table, R bypass and injection pull
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from luarin import measure

ROOT = Path(__file__).resolve().parents[1]
MODEL = [ROOT / "model" / "mdll_params.sv"] + sorted(p for p in (ROOT / "model").glob("*.sv")
                                                     if p.name != "mdll_params.sv")
T_REF = 4e-9
N = 14
F_BAND = 3.5e9                  # band 7 at vmid
KV = 0.8                        # (df/f) / V
I_CP = 50e-6
C1, C2 = 0.777e-12, 63e-15
STEP_AT = 30                    # compared edge of the 4 ps phase step
EDGES = 45

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("loop_model") / "loop_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "loop_tb", "-o", str(out)]
                   + [str(p) for p in MODEL + [ROOT / "tb" / "loop_tb.sv"]], check=True)
    return out


def run(vvp, tmp, extra=()):
    """e_k of the model from 10 ps off lock, a 4 ps phase step at STEP_AT (s)."""
    rows = [f"f_band_7 {F_BAND}", f"kv {KV}", "s_trim 0", "tc 0", "vdd 0.7", "vmid_frac 0.45", "vl_frac 0.3",
            "vh_frac 0.6", "hyst 0.005", f"i_cp {I_CP}", "cp_pll_div 6.5", "r1 50e3", f"c1 {C1}", f"c2 {C2}",
            "i_leak 0", "g_p 0", "pe_window 10e-12"] + list(extra)
    (tmp / "p.txt").write_text("\n".join(rows) + "\n")
    t0 = 1e-9
    edges = [t0 + k * T_REF + (4e-12 if k >= STEP_AT + 3 else 0.0) for k in range(EDGES)]
    (tmp / "e.txt").write_text("".join(f"{t:.12e}\n" for t in edges))
    v_lock = 0.315 + (N / (T_REF + 10e-12) / F_BAND - 1) / KV
    out = subprocess.run(["vvp", "-n", str(vvp), f"+params={tmp / 'p.txt'}", f"+edges={tmp / 'e.txt'}", f"+ndiv={N}",
                          "+band=7", "+trim=32", "+start_edge=2", f"+vstart={v_lock:.7f}", "+temp=25"],
                         capture_output=True, text=True, check=True).stdout
    return np.array([float(line.split()[2]) * 1e-12 for line in out.splitlines() if line.startswith("EK ")])


def fit(e):
    phase = np.zeros(len(e))
    phase[STEP_AT] = -4e-12
    return measure.loop_gains(e[5:STEP_AT + 10], phase[5:STEP_AT + 10], offset=True)


def g_c_held():
    """N I_cp K_VCO / (f_out^2 C_tot) at the lock point."""
    f_out = N / T_REF
    return N * I_CP * KV * F_BAND / f_out ** 2 / (C1 + C2)


def test_held_current_gives_the_hand_estimate(vvp, tmp_path):
    f = fit(run(vvp, tmp_path))
    assert f.g_c == pytest.approx(g_c_held(), rel=0.03)
    assert abs(f.g_p) < 0.005


def test_pump_table_sets_the_charge_per_error(vvp, tmp_path):
    # a table 1.2 times as steep as the held current, with the held current beyond its ends
    table = ["cpq_points 3", "cpq_e_0 -20e-12", "cpq_e_1 0", "cpq_e_2 20e-12",
             f"cpq_q_0 {-20e-12 * 1.2 * I_CP}", "cpq_q_1 0", f"cpq_q_2 {20e-12 * 1.2 * I_CP}"]
    f = fit(run(vvp, tmp_path, table))
    assert f.g_c == pytest.approx(1.2 * g_c_held(), rel=0.03)


def test_bypass_kick_is_a_one_cycle_correction(vvp, tmp_path):
    # the excess on C2 decays through R_byp into C1: its integral Q R C1^2 / C_tot^2 acts for one cycle
    r = 500.0
    f = fit(run(vvp, tmp_path, [f"r_byp {r}"]))
    ct = C1 + C2
    assert f.g_p == pytest.approx(g_c_held() * r * C1 ** 2 / (ct * T_REF), rel=0.1)
    assert f.g_c == pytest.approx(g_c_held(), rel=0.03)


def test_injection_pull_scales_the_seen_skew(vvp, tmp_path):
    plain = run(vvp, tmp_path)
    pulled = run(vvp, tmp_path, ["inj_a 0.1", "inj_b 0", "inj_g0 0"])
    # the phase step's edge: the PFD sees 1.1 times the ring's own gap
    assert pulled[STEP_AT] == pytest.approx(1.1 * plain[STEP_AT], rel=0.02)

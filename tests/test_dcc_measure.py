# ==============================================================================
# test_dcc_measure.py   dcc bench measurements on known signals
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from luarin import spice

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("dcc_bench", ROOT / "benches" / "dcc.py")
dcc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dcc)

VDD = 0.7
T = 250e-12
TR = 20e-12


def clock(duties, t0=50e-12, step=1e-12, tail=100e-12):
    """Trapezoid clock, one period T for each duty; samples on a grid through every breakpoint."""
    pts_t, pts_v = [0.0, t0], [0.0, 0.0]
    for k, d in enumerate(duties):
        r = t0 + k * T
        f = r + d * T
        pts_t += [r + TR, f, f + TR, r + T]
        pts_v += [VDD, VDD, 0.0, 0.0]
    t = np.round(np.arange(0.0, pts_t[-1] + tail, step) / step) * step
    return {"time": t, "ck_out": np.interp(t, pts_t, pts_v)}


# duty and its failures

def test_duty_known_value():
    w = clock([0.4] * 8)
    assert dcc.duty(w, VDD / 2, 0.0, w["time"][-1], "x") == pytest.approx(0.4, abs=1e-9)


def test_duty_tells_40_from_60():
    lo = dcc.duty(clock([0.4] * 8), VDD / 2, 0.0, 2e-9, "x")
    hi = dcc.duty(clock([0.6] * 8), VDD / 2, 0.0, 2e-9, "x")
    assert lo == pytest.approx(0.4, abs=1e-9) and hi == pytest.approx(0.6, abs=1e-9)


def test_stopped_clock_is_an_error():
    t = np.linspace(0.0, 2e-9, 2001)
    for level in (0.0, VDD):
        with pytest.raises(spice.SimulationError):
            dcc.duty({"time": t, "ck_out": np.full_like(t, level)}, VDD / 2, 0.0, 2e-9, "x")


def test_clock_stopping_inside_the_window_is_an_error():
    w = clock([0.5] * 2, tail=2e-9)
    with pytest.raises(spice.SimulationError):
        dcc.duty(w, VDD / 2, 0.6e-9, 2.0e-9, "x")


def test_nan_sample_is_an_error():
    w = clock([0.5] * 8)
    w["ck_out"][500] = np.nan
    with pytest.raises(spice.SimulationError):
        dcc.duty(w, VDD / 2, 0.0, w["time"][-1], "x")


def test_cycle_duties_follow_each_cycle():
    duties = [0.40, 0.45, 0.50, 0.55, 0.60]
    w = clock(duties)
    starts, per = dcc.cycle_duties(w, VDD / 2, 0.0, w["time"][-1], "x")
    np.testing.assert_allclose(per, duties[:-1], atol=1e-9)
    np.testing.assert_allclose(np.diff(starts), T, atol=1e-15)


# edges

def test_edge_10_90_of_a_trapezoid():
    w = clock([0.5] * 6)
    rise, fall = dcc.edge_10_90(w["time"], w["ck_out"], VDD)
    assert rise == pytest.approx(0.8 * TR, abs=1e-15)
    assert fall == pytest.approx(0.8 * TR, abs=1e-15)


def test_edge_10_90_picks_the_slower_edge():
    t = np.round(np.arange(0.0, 1.2e-9, 1e-12) / 1e-12) * 1e-12
    pts = [(0, 0), (100e-12, 0), (110e-12, VDD), (400e-12, VDD), (440e-12, 0), (600e-12, 0),
           (640e-12, VDD), (900e-12, VDD), (910e-12, 0)]
    v = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    rise, fall = dcc.edge_10_90(t, v, VDD)
    assert rise == pytest.approx(32e-12, abs=1e-15)
    assert fall == pytest.approx(32e-12, abs=1e-15)


def test_no_full_swing_edge_is_an_error():
    t = np.linspace(0.0, 1e-9, 1001)
    v = 0.35 + 0.1 * np.sin(2 * np.pi * t / 250e-12)
    with pytest.raises(spice.SimulationError):
        dcc.edge_10_90(t, v, VDD)


# rest points

def points(v_rest, d_rest, tau, d_per_v=2.4, vs=(0.39, 0.40)):
    """Two released points of a first-order loop resting at v_rest with duty d_rest."""
    return [{"v": v, "drift": -(v - v_rest) / tau, "duty": d_rest + d_per_v * (v - v_rest), "p": 2e-4 + v * 1e-4}
            for v in vs]


def run_of(steps):
    return {"points": [p for s in steps for p in s], "vbp": 0.33, "dmp": 0.35}


def test_rest_point_inside_the_presets():
    r = dcc.rest_points(1, 3.5, run_of([points(0.393, 0.497, 16e-9)] * 3))
    assert r["vc"][0] == pytest.approx(0.393, abs=1e-9)
    assert r["duty"][0] == pytest.approx(0.497, abs=1e-9)
    assert r["tau"][0] == pytest.approx(16e-9, rel=1e-9)
    assert r["p"][0] == pytest.approx(2e-4 + 0.393e-4, rel=1e-9)


def test_rest_point_either_side_of_50():
    lo = dcc.rest_points(1, 3.5, run_of([points(0.395, 0.492, 16e-9)] * 3))
    hi = dcc.rest_points(1, 3.5, run_of([points(0.395, 0.508, 16e-9)] * 3))
    assert lo["duty"][1] == pytest.approx(0.492, abs=1e-9)
    assert hi["duty"][1] == pytest.approx(0.508, abs=1e-9)


def test_rest_point_outside_the_presets_in_either_order():
    a = points(0.405, 0.503, 20e-9)
    r1 = dcc.rest_points(1, 4.5, run_of([a] * 3))
    r2 = dcc.rest_points(1, 4.5, run_of([a[::-1]] * 3))
    assert r1["duty"][2] == pytest.approx(0.503, abs=1e-9)
    assert r2["duty"][2] == pytest.approx(0.503, abs=1e-9)


def test_positive_loop_is_an_error():
    bad = points(0.395, 0.5, -16e-9)
    with pytest.raises(spice.SimulationError, match="positive"):
        dcc.rest_points(1, 3.5, run_of([bad] * 3))


def test_rest_point_far_from_the_presets_is_an_error():
    far = points(0.45, 0.5, 16e-9)
    with pytest.raises(spice.SimulationError):
        dcc.rest_points(1, 3.5, run_of([far] * 3))


# presets from the open-loop curve

def test_rest_point_guess_reads_the_curve():
    vc = np.array([0.30, 0.35, 0.40, 0.45])
    d = np.array([0.28, 0.39, 0.51, 0.63])
    assert dcc.rest_point_guess(vc, d, 0.40) == pytest.approx(0.35 + 0.05 * 11 / 12, abs=1e-9)
    assert dcc.rest_point_guess(vc, d, 0.50) == pytest.approx(0.35 + 0.05 * 1 / 12, abs=1e-9)


def test_rest_point_guess_off_the_curve_is_an_error():
    vc = np.array([0.30, 0.35, 0.40])
    d = np.array([0.45, np.nan, 0.55])
    with pytest.raises(spice.SimulationError):
        dcc.rest_point_guess(vc, d, 0.60)


def test_release_plan_holds_then_frees():
    plan = dcc.release_plan(T, [0.39, 0.31, 0.35])
    assert len(plan) == 2 * len(dcc.DUTY_STEPS)
    assert plan[0][3] == pytest.approx((dcc.HOLD + dcc.WARMUP) * T)
    for (_, _, _, _, t1), (_, _, t0, t_rel, t_end) in zip(plan[:-1], plan[1:]):
        assert t0 == pytest.approx(t1)
        assert t_rel - t0 == pytest.approx(dcc.HOLD * T)
        assert t_end - t_rel == pytest.approx(dcc.FREE * T)
    assert [p[1] for p in plan[:2]] == pytest.approx([0.39 - dcc.BRACKET_V, 0.39 + dcc.BRACKET_V])


def test_header_without_seed(tmp_path, monkeypatch):
    head = tmp_path / "header.spice"
    head.write_text("* tt\n.include models.pm\n.option seed=1 \n.option reltol=1e-3 seed=7\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(head))
    text = dcc.header_without_seed(tmp_path).read_text()
    assert "seed" not in text
    assert ".option reltol=1e-3" in text and ".param vdd=0.7" in text and ".include models.pm" in text


STEPPING = "Note: Starting source stepping\nWarning: singular matrix:  check node n.xbias.npum_1#di\n\n" \
           "Warning: source stepping failed\nNote: Transient op started\n"


def test_operating_point_by_transient_stands():
    log = STEPPING + "Note: Transient op finished successfully\n"
    assert spice.log_failures(dcc.OP_BY_TRANSIENT.sub("", log)) == []


def test_failed_transient_op_still_voids_the_run():
    log = STEPPING + "Error: Transient op failed, timestep too small\n"
    bad = spice.log_failures(dcc.OP_BY_TRANSIENT.sub("", log))
    assert any("singular matrix" in ln for ln in bad) and any("Transient op failed" in ln for ln in bad)


def test_singular_matrix_in_the_transient_voids_the_run():
    log = "Note: Transient op finished successfully\nWarning: singular matrix:  check node x\n"
    assert spice.log_failures(dcc.OP_BY_TRANSIENT.sub("", log))


# stimulus breakpoints

def breakpoints(line):
    """Times of a PWL source line."""
    nums = line.split("pwl(", 1)[1].rstrip(")\n").split()
    return np.array([float(x) for x in nums[0::2]])


def test_presets_keep_clear_of_clock_edges():
    period = 1e9 / 4.5e9 * 1e-9
    plan = dcc.release_plan(period, [0.38, 0.30, 0.34], start=dcc.ramp_start(period))
    clock = breakpoints(dcc.pwl_clock(period, [(d, t0, t1) for d, _, t0, _, t1 in plan]))
    presets = dcc.preset_sources(period, plan, True, (0.41, 0.34)).splitlines()
    for line in presets:
        t = breakpoints(line)
        assert np.all(np.diff(t) >= dcc.PRESET_EDGE_S - 1e-18)
        assert t[-1] < plan[-1][4] - period / 4                  # no breakpoint at the run's end
        near = np.min(np.abs(t[1:, None] - clock[None, 1:]), axis=1)
        assert np.all(near >= 5e-12)


def test_cal_steps_keep_clear_of_clock_edges():
    period = 1e-9 / 3.5
    dwell = dcc.CAL_DWELL * period
    levels = [(k * dwell, (k + 1) * dwell, v) for k, v in enumerate(dcc.CAL_VC)]
    t = breakpoints(dcc.pwl_levels("vvc", "vcont", levels, period))
    clock = breakpoints(dcc.pwl_clock(period, [(0.40, 0.0, dwell * len(dcc.CAL_VC))]))
    assert t[-1] < levels[-1][1]
    assert np.min(np.abs(t[1:, None] - clock[None, 1:])) >= 5e-12


def test_ramped_pass_sets_the_ramp_and_holds_the_bias_gates(tmp_path):
    text, plan = dcc.release_deck(tmp_path, 3.5, [0.38, 0.30, 0.34], "h.spice", "c.spice", 2, seeds=(1,),
                                  uic=True, bias=(0.41, 0.34))
    assert ".param ramp=1 " in text and "set uic = 1" in text
    assert plan[0][2] == pytest.approx(dcc.ramp_start(1e-9 / 3.5))
    presets = (tmp_path / "presets.inc").read_text()
    assert "vibp vibp 0 pwl(0.000000000e+00 0 2.000000000e-09 0.41)" in presets
    assert "vswb swb 0 pwl(" in presets


def test_pass_from_an_operating_point_keeps_the_supplies(tmp_path):
    text, plan = dcc.release_deck(tmp_path, 3.5, [0.38, 0.30, 0.34], "h.spice", "c.spice", 2, seeds=(1,))
    assert ".param ramp=0 " in text and plan[0][2] == 0.0
    assert "vswb swb 0 0" in (tmp_path / "presets.inc").read_text()


# recovery from a rail

def ladder(presets, v_rest, tau, stuck_rate, d_per_v=2.0):
    """Released points of a first-order loop whose pump saturates at stuck_rate (V/s) far from rest."""
    out = []
    for v in presets:
        rate = -(v - v_rest) / tau
        rate = float(np.clip(rate, -stuck_rate, stuck_rate))
        out.append({"v": v, "drift": rate, "duty": float(np.clip(0.5 + d_per_v * (v - v_rest), 0, 1))})
    return out


def test_recovery_time_of_a_saturating_loop():
    tau, rate, v_rest = 20e-9, 10e6, 0.40
    pts = ladder([0.05 * k for k in range(12)], v_rest, tau, rate)
    t, vr, dr = dcc.recovery_time(pts)
    # slew at 10 mV/ns to 0.2 V from rest, then exponential from 0.2 V to the 1 % band (5 mV from rest)
    # along the ladder's straight segments: compare with the same integral on a fine grid
    grid = np.linspace(0.0, v_rest - 0.005, 200001)
    exact = np.trapezoid(1.0 / np.interp(grid, [p["v"] for p in pts], [p["drift"] for p in pts]), grid) * 1e9
    assert vr == pytest.approx(v_rest, abs=1e-9) and dr == pytest.approx(0.5, abs=1e-9)
    assert t == pytest.approx(exact, rel=1e-2)
    assert 20.0 + 20.0 * np.log(0.2 / 0.005) * 0.5 < t < 20.0 + 20.0 * np.log(0.2 / 0.005) * 1.5


def test_recovery_from_the_top_rail():
    pts = ladder([0.7 - 0.05 * k for k in range(12)], 0.30, 15e-9, 8e6)
    t, vr, _ = dcc.recovery_time(pts)
    assert vr == pytest.approx(0.30, abs=1e-9) and t > 0


def test_recovery_stuck_at_the_rail_is_none():
    pts = ladder([0.05 * k for k in range(12)], 0.40, 20e-9, 10e6)
    pts[0]["drift"] = 0.0
    assert dcc.recovery_time(pts)[0] is None


def test_false_rest_point_far_from_50_is_none():
    pts = ladder([0.05 * k for k in range(12)], 0.40, 20e-9, 10e6)
    for p in pts[3:6]:
        p["drift"] = -1e6                          # vcont would settle near 0.12 V with ck_out held low
    t, vr, dr = dcc.recovery_time(pts)
    assert t is None and abs(dr - 0.5) > 0.05


def test_no_rest_point_on_the_ladder_is_none():
    pts = ladder([0.05 * k for k in range(6)], 0.60, 20e-9, 10e6)
    assert dcc.recovery_time(pts)[0] is None


def test_recovery_ladders_start_at_the_rails_and_pass_the_guess():
    (d_up, up), (d_down, down) = dcc.recovery_ladders(0.665, [0.365, 0.316, 0.34])
    assert (d_up, d_down) == (0.40, 0.60)
    assert up[0] == 0.0 and down[0] == 0.665
    assert up[-1] >= 0.365 + dcc.RECOVER_PAST_V - 1e-9 and down[-1] <= 0.316 - dcc.RECOVER_PAST_V + 1e-9
    assert np.all(np.diff(up) > 0) and np.all(np.diff(down) < 0)
    assert max(np.diff(up)) == pytest.approx(0.10) and min(np.diff(up)) == pytest.approx(0.05)

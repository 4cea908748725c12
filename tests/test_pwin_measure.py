# ==============================================================================
# test_pwin_measure.py  Phase window bench measurements on known flags
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from luarin import spice

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("pwin_bench", ROOT / "benches" / "pwin.py")
pwin = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pwin)

PS = 1e-12
VDD = 0.7


def sweep(early_at, late_at, skews=None):
    """Flags of an ideal window: pe_early below early_at, pe_late above late_at (ps)."""
    s = np.round(np.arange(-20.0, 20.25, 0.5), 3) if skews is None else np.asarray(skews, dtype=float)
    return s * PS, (s < early_at).astype(int), (s > late_at).astype(int)


# window_bounds

def test_known_bounds():
    lo, hi, wrong = pwin.window_bounds(*sweep(-9.8, 11.6))
    assert lo == pytest.approx(-9.75 * PS, abs=1e-18)
    assert hi == pytest.approx(11.75 * PS, abs=1e-18)
    assert wrong == 0


def test_unequal_bounds_in_both_orders():
    a = pwin.window_bounds(*sweep(-9.8, 11.6))
    b = pwin.window_bounds(*sweep(-11.6, 9.8))
    assert a[0] == pytest.approx(-9.75 * PS, abs=1e-18) and a[1] == pytest.approx(11.75 * PS, abs=1e-18)
    assert b[0] == pytest.approx(-11.75 * PS, abs=1e-18) and b[1] == pytest.approx(9.75 * PS, abs=1e-18)


def test_two_narrow_runs():
    skews = list(np.arange(-12.0, -7.9, 0.5)) + list(np.arange(9.0, 13.1, 0.5))
    lo, hi, wrong = pwin.window_bounds(*sweep(-9.8, 11.6, skews))
    assert (lo, hi, wrong) == (pytest.approx(-9.75 * PS, abs=1e-18), pytest.approx(11.75 * PS, abs=1e-18), 0)


def test_bound_outside_a_narrow_run_is_an_error():
    skews = list(np.arange(-12.0, -7.9, 0.5)) + list(np.arange(9.0, 13.1, 0.5))
    with pytest.raises(ValueError):
        pwin.window_bounds(*sweep(-7.0, 11.6, skews))


def test_wrong_flags_counted():
    s, e, l = sweep(-9.8, 11.6)
    e[s > 5 * PS] = 1                       # pe_early back on far past its bound
    l[np.argmin(np.abs(s - 15 * PS))] = 0   # one pe_late missing inside its run
    _, _, wrong = pwin.window_bounds(s, e, l)
    # each pe_early past its run, each cycle with both flags (pe_late's run less the missing one), the gap
    assert wrong == int(np.sum(s > 5 * PS)) + (int(np.sum(s > 11.6 * PS)) - 1) + 1


def test_window_never_crossed_is_an_error():
    s, e, l = sweep(-30.0, 11.6)
    with pytest.raises(ValueError):
        pwin.window_bounds(s, e, l)
    s, e, l = sweep(-9.8, 30.0)
    with pytest.raises(ValueError):
        pwin.window_bounds(s, e, l)


def test_garbled_input_is_an_error():
    s, e, l = sweep(-9.8, 11.6)
    with pytest.raises(ValueError):
        pwin.window_bounds(s[::-1], e, l)                       # skews falling
    with pytest.raises(ValueError):
        pwin.window_bounds(s, e[:-1], l)                        # lengths differ
    with pytest.raises(ValueError):
        pwin.window_bounds(s, e * 0.7, l)                       # levels, not flags
    bad = s.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        pwin.window_bounds(bad, e, l)


# cycle_reads on ideal waveforms

def waves(skews_ps, early, late, step=1e-12):
    """refg, fbg and flags for cycles of the bench's sweep length; each flag settles 30 ps after the later edge."""
    n = len(skews_ps)
    t = np.arange(0.0, (pwin.T0_PS + n * pwin.T_CYC_PS + 200.0) * PS, step)
    ref_t, fb_t = [0.0], [0.0]
    ref_v, fb_v = [0.0], [0.0]
    fe_t, fe_v, fl_t, fl_v = [0.0], [0.0], [0.0], [0.0]
    for k, s in enumerate(skews_ps):
        r = (pwin.T0_PS + k * pwin.T_CYC_PS) * PS
        f = r + s * PS
        ref_t += [r, r + 10 * PS, r + 100 * PS, r + 110 * PS]
        ref_v += [0.0, VDD, VDD, 0.0]
        fb_t += [f, f + 10 * PS, f + 100 * PS, f + 110 * PS]
        fb_v += [0.0, VDD, VDD, 0.0]
        ts = max(r, f) + 30 * PS
        fe_t += [ts, ts + 5 * PS]
        fe_v += [fe_v[-1], early[k] * VDD]
        fl_t += [ts, ts + 5 * PS]
        fl_v += [fl_v[-1], late[k] * VDD]
    return {"time": t, "refg": np.interp(t, ref_t, ref_v), "fbg": np.interp(t, fb_t, fb_v),
            "pe_early": np.interp(t, fe_t, fe_v), "pe_late": np.interp(t, fl_t, fl_v)}


def test_cycle_reads_known_values():
    skews = [-15.0, -3.0, 0.0, 4.0, 15.0]
    early, late = [1, 0, 0, 0, 0], [0, 0, 0, 0, 1]
    skew, e, l, settle = pwin.cycle_reads(waves(skews, early, late), VDD, len(skews))
    assert skew == pytest.approx(np.array(skews) * PS, abs=1e-15)
    assert list(e) == early and list(l) == late
    # a flag that moves crosses mid-swing 32.5 ps after the later edge's start, 27.5 ps after its own mid-swing
    assert settle == pytest.approx([27.5 * PS, 27.5 * PS, 0.0, 0.0, 27.5 * PS], abs=1e-15)


def test_cycle_reads_missing_edge_is_an_error():
    w = waves([0.0, 5.0, -5.0], [0, 0, 0], [0, 0, 0])
    with pytest.raises(spice.SimulationError):
        pwin.cycle_reads(w, VDD, 4)


def test_cycle_reads_unsettled_flag_is_an_error():
    w = waves([0.0, 5.0, -5.0], [0, 0, 0], [0, 0, 0])
    w["pe_late"] = np.full_like(w["time"], VDD / 2)
    with pytest.raises(spice.SimulationError):
        pwin.cycle_reads(w, VDD, 3)

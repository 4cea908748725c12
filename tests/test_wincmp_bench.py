# ==============================================================================
# test_wincmp_bench.py  Window comparator bench: sweep and trip points
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wincmp  # noqa: E402


def pwl_points(text):
    v = [float(x) for x in text.split()]
    return np.array(v[0::2]), np.array(v[1::2])


def test_sweep_times():
    # 60 ns start; 0.45 -> 0.65 vdd: 0.2 vdd fast and 0.036 vdd slow (100 + 336 ns at 0.7 V), a 50 ns turn
    pwl, starts, t_end = wincmp.sweep(0.7)
    assert starts["rise"] == pytest.approx(60e-9, rel=1e-9)
    assert starts["fall"] == pytest.approx(560.8e-9, rel=1e-9)
    assert starts["back"] == pytest.approx(1.5124e-6, rel=1e-9)
    assert t_end == pytest.approx(2.0132e-6, rel=1e-9)
    assert pwl.startswith("0 0 2e-08 0.315 6e-08 0.315 ")


def test_sweep_is_slow_wherever_a_flag_trips():
    vdd = 0.7
    t, v = pwl_points(wincmp.sweep(vdd)[0])
    taps = [(tap, leg_to > leg_from) for _, leg_from, leg_to, leg_taps in wincmp.LEGS for tap in leg_taps]
    assert sorted(tap for tap, _ in taps) == pytest.approx(
        [0.30 - wincmp.DELTA, 0.30 + wincmp.DELTA, 0.60 - wincmp.DELTA, 0.60 + wincmp.DELTA])
    for k in range(2, len(v) - 1):
        for tap, rising in taps:
            if (v[k + 1] > v[k]) == rising and min(v[k], v[k + 1]) < tap * vdd < max(v[k], v[k + 1]):
                assert abs(v[k + 1] - v[k]) / (t[k + 1] - t[k]) == pytest.approx(wincmp.SLOW, rel=1e-3)
                assert min(abs(v[k] - tap * vdd), abs(v[k + 1] - tap * vdd)) == pytest.approx(
                    wincmp.WIN * vdd, rel=1e-3)


def test_edges_interpolate_and_give_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    tc, dirs = wincmp.edges(t, v, 0.5)
    assert tc == pytest.approx([0.5, 2.5])
    assert list(dirs) == [1, -1]


def wave(vdd, lo_times, hi_times):
    """A sweep's waveform with each flag switching at the given (time, level) points."""
    t = np.linspace(0.0, 10.0, 1001)
    vctrl = 0.1 * t
    flags = {}
    for name, points in (("lo", lo_times), ("hi", hi_times)):
        y = np.full_like(t, points[0][1] * vdd)
        for tk, level in points[1:]:
            y[t >= tk] = level * vdd
        flags[name] = y
    return {"time": t, "vctrl": vctrl, **flags}


LEGS = {"rise": 1.0, "fall": 3.0, "back": 7.0}


def test_trips_read_each_flag_once_a_leg():
    vdd = 0.7
    w = wave(vdd, [(0, 0), (5.0, 1), (8.0, 0)], [(0, 0), (2.0, 1), (4.0, 0)])
    out, extra = wincmp.trips(w, vdd, LEGS, 10.0)
    assert extra == 0
    assert out["vhr"] == pytest.approx(0.1995, abs=2e-3)
    assert out["vhf"] == pytest.approx(0.3995, abs=2e-3)
    assert out["vlr"] == pytest.approx(0.4995, abs=2e-3)
    assert out["vlf"] == pytest.approx(0.7995, abs=2e-3)


def test_trips_flag_that_never_switches_reads_none():
    vdd = 0.7
    w = wave(vdd, [(0, 0)], [(0, 0), (2.0, 1), (4.0, 0)])
    out, extra = wincmp.trips(w, vdd, LEGS, 10.0)
    assert out["vlf"] is None and out["vlr"] is None
    assert out["vhr"] is not None and out["vhf"] is not None and extra == 0


def test_trips_count_chatter():
    vdd = 0.7
    w = wave(vdd, [(0, 0), (5.0, 1), (8.0, 0), (8.5, 1), (9.0, 0)], [(0, 0), (2.0, 1), (4.0, 0)])
    out, extra = wincmp.trips(w, vdd, LEGS, 10.0)
    assert extra == 2
    assert out["vlf"] == pytest.approx(0.7995, abs=2e-3)

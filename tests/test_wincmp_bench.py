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
    # 60 ns start; fall 0.45 -> 0.25 vdd at 2 mV/ns (70 ns) and a 50 ns turn: the up sweep starts at 180 ns
    pwl, t_up, t_dn, t_end = wincmp.sweep(0.7)
    assert t_up == pytest.approx(180e-9, rel=1e-9)
    assert t_dn == pytest.approx(1.0168e-6, rel=1e-9)
    assert t_end == pytest.approx(1.8536e-6, rel=1e-9)
    assert pwl.startswith("0 0 2e-08 0.315 6e-08 0.315 ")


def test_sweep_is_slow_at_each_tap_it_trips_at():
    vdd = 0.7
    t, v = pwl_points(wincmp.sweep(vdd)[0])
    rate = np.abs(np.diff(v)) / np.maximum(np.diff(t), 1e-30)
    for tap, rising in ((0.30 + wincmp.DELTA, True), (0.60 + wincmp.DELTA, True),
                        (0.60 - wincmp.DELTA, False), (0.30 - wincmp.DELTA, False)):
        for k in range(len(v) - 1):
            if (v[k + 1] > v[k]) == rising and min(v[k], v[k + 1]) < tap * vdd < max(v[k], v[k + 1]):
                if t[k] >= 180e-9:
                    assert rate[k] == pytest.approx(wincmp.SLOW, rel=1e-3)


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


def test_trips_read_each_flag_once_a_sweep():
    vdd = 0.7
    w = wave(vdd, [(0, 1), (2.0, 0), (8.0, 1)], [(0, 0), (4.0, 1), (6.0, 0)])
    out, extra = wincmp.trips(w, vdd, 1.0, 5.0, 10.0)
    assert extra == 0
    assert out["vlf"] == pytest.approx(0.1995, abs=2e-3)
    assert out["vhr"] == pytest.approx(0.3995, abs=2e-3)
    assert out["vhf"] == pytest.approx(0.5995, abs=2e-3)
    assert out["vlr"] == pytest.approx(0.7995, abs=2e-3)


def test_trips_flag_that_never_switches_reads_none():
    vdd = 0.7
    w = wave(vdd, [(0, 0)], [(0, 0), (4.0, 1), (6.0, 0)])
    out, extra = wincmp.trips(w, vdd, 1.0, 5.0, 10.0)
    assert out["vlf"] is None and out["vlr"] is None
    assert out["vhr"] is not None and extra == 0


def test_trips_count_chatter():
    vdd = 0.7
    w = wave(vdd, [(0, 1), (2.0, 0), (2.5, 1), (3.0, 0), (8.0, 1)], [(0, 0), (4.0, 1), (6.0, 0)])
    out, extra = wincmp.trips(w, vdd, 1.0, 5.0, 10.0)
    assert extra == 2
    assert out["vlf"] == pytest.approx(0.1995, abs=2e-3)

# ==============================================================================
# test_ring_walk.py     Ring bench walk measurements
# ==============================================================================
import numpy as np
import pytest

from luarin import ringwalk as rw

VDD = 0.7


def sine(period, t_end, step=1e-12, phase=0.0):
    t = np.arange(0.0, t_end, step)
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * t / period + phase))


# stimulus

def test_pwl_ramps_each_change():
    text = rw.pwl([0.0, 0.7, 0.7, 0.0], [0.0, 1e-9, 2e-9, 3e-9], 20e-12)
    assert text == "pwl(0 0 1e-09 0 1.02e-09 0.7 3e-09 0.7 3.02e-09 0)"


def test_pwl_refuses_bad_input():
    with pytest.raises(ValueError):
        rw.pwl([0.0, 0.7], [0.0], 20e-12)
    with pytest.raises(ValueError):
        rw.pwl([0.0, 0.7, 0.0], [0.0, 1e-9, 1.01e-9], 20e-12)


# edges

def test_rising_edges_of_a_sine_to_a_femtosecond():
    period = 257.634e-12
    t, v = sine(period, 3e-9)
    e = rw.rising_edges(t, v, VDD / 2)
    k = np.arange(1, e.size + 1)
    assert np.max(np.abs(e - k * period)) < 1e-15


def test_cubic_beats_linear_on_a_coarse_grid():
    period = 257.634e-12
    t, v = sine(period, 3e-9, step=5e-12)
    e = rw.rising_edges(t, v, VDD / 2)
    i = np.flatnonzero((v[:-1] < VDD / 2) & (v[1:] >= VDD / 2))
    lin = t[i] + (VDD / 2 - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    true = np.arange(1, e.size + 1) * period
    assert np.max(np.abs(e - true)) < np.max(np.abs(lin - true)) / 20


def test_falling_edges_are_not_rising():
    period = 250e-12
    t, v = sine(period, 2e-9)
    rise = rw.rising_edges(t, v, VDD / 2)
    fall = rw.rising_edges(t, VDD - v, VDD / 2)
    assert rise == pytest.approx(np.arange(1, rise.size + 1) * period, abs=1e-15)
    assert fall == pytest.approx((np.arange(fall.size) + 0.5) * period, abs=1e-15)


def test_rising_edges_refuse_garbled_waveforms():
    t, v = sine(250e-12, 1e-9)
    with pytest.raises(ValueError):
        rw.rising_edges(t[::-1], v, VDD / 2)
    v = v.copy()
    v[10] = np.nan
    with pytest.raises(ValueError):
        rw.rising_edges(t, v, VDD / 2)
    with pytest.raises(ValueError):
        rw.rising_edges(t[:5], v, VDD / 2)


# segments

def test_segment_frequency_of_a_frequency_step():
    t1, t2 = 250e-12, 200e-12
    edges = np.concatenate([np.arange(1, 9) * t1, 8 * t1 + np.arange(1, 11) * t2])
    first, last, n = rw.segment_window(edges, 8 * t1 + 1e-12, 8 * t1 + 10 * t2, skip=1, cycles=3)
    assert n == 8
    assert rw.frequency(first, last, n) == pytest.approx(1 / t2, rel=1e-12)
    first, last, n = rw.segment_window(edges, 0.0, 8 * t1, skip=0, cycles=3)
    assert rw.frequency(first, last, n) == pytest.approx(1 / t1, rel=1e-12)


def test_segment_with_too_few_cycles_fails():
    edges = np.arange(1, 5) * 250e-12
    with pytest.raises(ValueError):
        rw.segment_window(edges, 0.0, 1e-9, skip=2, cycles=2)
    with pytest.raises(ValueError):
        rw.segment_window(np.array([]), 0.0, 1e-9, skip=0, cycles=1)


def test_mean_over_window():
    t = np.linspace(0.0, 1e-9, 101)
    x = 2.0 + t / 1e-9
    assert rw.mean_over(t, x, 0.2e-9, 0.6e-9) == pytest.approx(2.4, rel=1e-12)
    assert rw.mean_over(t, np.full_like(t, -3e-5), 0.13e-9, 0.77e-9) == pytest.approx(-3e-5, rel=1e-12)


# figures

def test_overlap_of_known_bands():
    f_low = [1.0, 1.5, 2.5]
    f_high = [2.0, 3.0, 3.5]
    ov = rw.overlap_pct(f_low, f_high)
    # bands 0/1: 2.0 - 1.5 over span 1.0; bands 1/2: 3.0 - 2.5 over span 1.0 (narrower of 1.5 and 1.0)
    assert ov == pytest.approx([50.0, 50.0])
    ov = rw.overlap_pct([1.0, 2.2], [2.0, 3.2])
    assert ov == pytest.approx([-20.0])


def test_overlap_least_in_either_order():
    a = rw.overlap_pct([1.0, 1.9, 2.5], [2.0, 3.0, 3.4])
    b = rw.overlap_pct([1.0, 1.6, 2.8], [2.0, 3.0, 3.4])
    assert a.min() == pytest.approx(10.0) and a.argmin() == 0
    assert b.min() == pytest.approx(100 * 0.2 / 0.6) and b.argmin() == 1


def test_overlap_refuses_bad_bands():
    with pytest.raises(ValueError):
        rw.overlap_pct([1.0, 2.0], [2.0, 2.0])
    with pytest.raises(ValueError):
        rw.overlap_pct([1.0], [2.0])
    with pytest.raises(ValueError):
        rw.overlap_pct([1.0, 2.0], [2.0])


def test_steps_keep_their_sign():
    s = rw.steps_pct([100.0, 100.2, 100.1, 100.4])
    assert s == pytest.approx([0.2, -100 * 0.1 / 100.2, 100 * 0.3 / 100.1])
    assert s.min() < 0
    with pytest.raises(ValueError):
        rw.steps_pct([100.0])
    with pytest.raises(ValueError):
        rw.steps_pct([100.0, 0.0])


def test_trim_curve_recovers_a_quadratic():
    current = 68e-6 + 0.2e-6 * np.arange(64) + 1e-10 * np.arange(64) ** 2

    def f(i):
        return 3.7e9 + 2.1e13 * (i - 70e-6) - 4e16 * (i - 70e-6) ** 2

    measured = {c: f(current[c]) for c in (0, 32, 63)}
    assert rw.trim_curve(current, measured) == pytest.approx(f(current), rel=1e-12)


def test_trim_curve_needs_three_codes():
    current = 68e-6 + 0.2e-6 * np.arange(64)
    with pytest.raises(ValueError):
        rw.trim_curve(current, {0: 3.7e9, 63: 4.0e9})
    with pytest.raises(ValueError):
        rw.trim_curve(np.full(64, 70e-6), {0: 3.7e9, 32: 3.8e9, 63: 4.0e9})


def test_kvco_central_difference_and_sign():
    assert rw.kvco(3.96e9, 4.04e9, 0.01) == pytest.approx(4e9)
    assert rw.kvco(4.04e9, 3.96e9, 0.01) == pytest.approx(-4e9)
    with pytest.raises(ValueError):
        rw.kvco(3.96e9, 4.04e9, 0.0)


def test_spread_in_either_order():
    assert rw.spread([1.0, 4.0, 2.0]) == pytest.approx(4.0)
    assert rw.spread([4.0, 1.0, 2.0]) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        rw.spread([1.0, -2.0])
    with pytest.raises(ValueError):
        rw.spread([])
